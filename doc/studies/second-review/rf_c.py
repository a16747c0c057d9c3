# Wiring capacitance of RF in the extracted rect900_gb, by the net on the other side

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build/extracted/rect900_gb.spice"
COMMAND = "PYTHONPATH=src python3 doc/studies/second-review/rf_c.py"
DESIGN = ROOT / "designs/rect900_gb.json"

# Magic's sky130A coefficients for met3 over the substrate
AREA_AF_UM2 = 12.37
PERIMETER_AF_UM = 40.99
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", re.IGNORECASE)


def net(node):
    # Magic names the pieces of a net NET__...
    return node.split("__")[0]


def main():
    if not NETLIST.is_file():
        sys.exit(f"error: no {NETLIST.relative_to(ROOT)}; run signoff extract signoff/rect900.toml rect900_gb")
    totals = defaultdict(float)
    for number, line in enumerate(NETLIST.read_text().splitlines(), 1):
        if not line[:1] in "cC":
            continue
        match = CAP.match(line)
        if match is None:
            sys.exit(f"error: line {number} of {NETLIST.name} is no capacitor: {line!r}")
        first, second, value = net(match.group(1)), net(match.group(2)), float(match.group(3))
        totals[tuple(sorted((first, second)))] += value
    rf = {pair: value for pair, value in totals.items() if "RF" in pair}
    if not rf:
        sys.exit(f"error: {NETLIST.name} has no wiring capacitance on RF")

    print(f"wiring capacitance of RF in {NETLIST.relative_to(ROOT)} ({COMMAND})")
    for pair, value in sorted(rf.items(), key=lambda item: -item[1]):
        other = pair[0] if pair[1] == "RF" else pair[1]
        print(f"RF to {other}: {value * 1e15:.1f} fF")
    print(f"RF in all: {sum(rf.values()) * 1e15:.1f} fF")

    # hand estimate of RF to the substrate from the drawn RF met3
    area, perimeter = rf_met3()
    low, high = area * AREA_AF_UM2 * 1e-3, (area * AREA_AF_UM2 + perimeter * PERIMETER_AF_UM) * 1e-3
    print(f"RF met3 as drawn: {area:.0f} um2, {perimeter:.0f} um of edge; over the substrate "
          f"{low:.0f} fF from the area alone, {high:.0f} fF with every edge")


def rf_met3():
    import klayout.db as db

    from argrectsizer import design
    from argrectsizer.layout import assembly, tech

    built = design.load(DESIGN)
    layout, _, floorplan, shapes, _ = assembly.draw(built)
    region = db.Region()
    for metal, box in shapes["RF"]:
        if metal == "met3":
            region.insert(db.DBox(*box).to_itype(layout.dbu))

    # bottom plates of the coupling capacitors
    grow = tech.MET3_OVER_CAPM
    for capacitor in built.capacitors:
        if capacitor.bottom == "RF":
            x0 = floorplan.stages[capacitor.stage - 1]["cap_x"][0]
            y0 = floorplan.caps["cc"][0]
            plate = db.DBox(x0 - grow, y0 - grow, x0 + capacitor.w_um + grow, y0 + capacitor.l_um + grow)
            region.insert(plate.to_itype(layout.dbu))
    region.merge()
    if region.is_empty():
        sys.exit("error: no RF met3 in the drawn layout")
    return region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu


if __name__ == "__main__":
    main()

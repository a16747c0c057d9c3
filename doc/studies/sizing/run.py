# rect900 sizing inside the 150 um core, schematic with the kit's MIM models

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, netlist  # noqa: E402
from argrectsizer.layout.placer import footprint  # noqa: E402

BUILD = ROOT / "build" / "studies" / "sizing"
HERE = Path(__file__).resolve().parent
SIDE_UM = 148.0
FINGER_UM = 5.0
POINTS = (("ss", -40.0), ("ss", 27.0))
COLUMNS = ("name", "stages", "w_um", "fingers", "l_um", "stacked", "cc_share", "cc_w_um", "cc_l_um", "cs_l_um",
           "cc_pf", "cs_pf", "width_um", "height_um", "vout_ss_m40", "vout_ss_27", "pce_ss_27", "pin_ss_27_uw")

# first pass: stages, device W in fingers of 5 um, share of the capacitor height given to Cc, stacked MIM
FIRST = [(stages, w_um, round(w_um / FINGER_UM), share, True) for stages in (6, 7, 8) for w_um in (20.0, 30.0, 40.0)
         for share in (0.4, 0.5, 0.6)]
FIRST += [(6, 40.0, 8, 0.5, False), (7, 30.0, 6, 0.5, False), (8, 20.0, 4, 0.5, False)]

# second pass: wider devices in taller fingers, which take plate height instead of row width
SECOND = [(stages, fingers * finger_um, fingers, 0.5, True) for stages, fingers in ((5, 8), (6, 8), (7, 6))
          for finger_um in (7.5, 10.0, 12.5)]
# third pass: seven stages of still wider devices, and six of the widest
THIRD = [(7, 6 * finger_um, 6, 0.5, True) for finger_um in (15.0, 17.5, 20.0)]
THIRD += [(7, 100.0, 8, 0.5, True), (6, 120.0, 8, 0.5, True), (6, 140.0, 8, 0.5, True)]
# fourth pass: more fingers, the Cc share at seven stages, and eight stages of wide devices
FOURTH = [(7, 100.0, 10, 0.5, True), (7, 100.02, 12, 0.5, True), (7, 125.0, 10, 0.5, True),
          (7, 100.0, 8, 0.4, True), (7, 100.0, 8, 0.6, True), (8, 80.0, 8, 0.5, True), (8, 100.0, 8, 0.5, True)]
PASSES = {"first": FIRST, "second": SECOND, "third": THIRD, "fourth": FOURTH}


def sized(stages, w_um, fingers, cc, cs, variant="gb"):
    request = {"load": "400k", "cload": "10p", "vout": 1.2, "freq": 900e6,
               "variant": "gate-bulk" if variant == "gb" else "traditional", "stages": stages}
    return design.build(f"study_{variant}", variant, stages, {"m1": w_um, "m2": w_um}, {"m1": 0.15, "m2": 0.15},
                        {"m1": fingers, "m2": fingers}, cc, cs, request=request)


def fit(stages, w_um, fingers, share):
    """Widest capacitors whose row fits the square, then the height split between Cc and Cs."""
    width = 60.0
    while footprint(sized(stages, w_um, fingers, (width, 10.0), (width, 10.0)))[0] > SIDE_UM:
        width = round(width - 0.1, 2)

    # total plate height on a 0.1 um step, then split by share
    total = 20.0
    while True:
        trial = round(total + 0.1, 2)
        cc = round(trial * share, 1)
        if footprint(sized(stages, w_um, fingers, (width, cc), (width, round(trial - cc, 1))))[1] > SIDE_UM:
            break
        total = trial
    cc = round(total * share, 1)
    built = sized(stages, w_um, fingers, (width, cc), (width, round(total - cc, 1)))
    return built, fingers


def stack(text):
    """A cap_mim_m3_2 on the same plate over every cap_mim_m3_1, top plate on the bottom net."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        words = line.split()
        if len(words) >= 4 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            lines.append(f"{words[0]}_m5 {words[2]} {words[1]} sky130_fd_pr__cap_mim_m3_2 {' '.join(words[4:])}")
    return "\n".join(lines) + "\n"


def one(candidate, workers_note=print):
    stages, w_um, fingers, share, stacked = candidate
    built, fingers = fit(stages, w_um, fingers, share)
    name = f"n{stages}_w{w_um:g}_f{fingers}_cc{share:g}_{'stacked' if stacked else 'single'}"
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.render(built)
    path = folder / "study_gb.spice"
    path.write_text(stack(text) if stacked else text)

    # VOUT at ss -40 C, PCE at ss 27 C
    figures = {}
    for corner_name, temp in POINTS:
        corner = corners.corner(corner_name, temp)
        result = bench.run_steady(built, path, corner, folder / f"{corner_name}_{temp:g}C")
        figures[temp] = result
    cc, cs = built.capacitors[0], built.capacitors[1]
    density = 2.0 * (2 if stacked else 1)
    width, height = footprint(built)
    row = {"name": name, "stages": stages, "w_um": w_um, "fingers": fingers, "l_um": 0.15, "stacked": stacked,
           "cc_share": share, "cc_w_um": cc.w_um, "cc_l_um": cc.l_um, "cs_l_um": cs.l_um,
           "cc_pf": round(cc.w_um * cc.l_um * density / 1000, 3), "cs_pf": round(cs.w_um * cs.l_um * density / 1000, 3),
           "width_um": width, "height_um": height, "vout_ss_m40": round(figures[-40.0].vout, 4),
           "vout_ss_27": round(figures[27.0].vout, 4), "pce_ss_27": round(figures[27.0].pce, 2),
           "pin_ss_27_uw": round(figures[27.0].pin_uw, 3)}
    workers_note(f"done {name}: VOUT ss -40 C {row['vout_ss_m40']} V, PCE ss 27 C {row['pce_ss_27']} %")
    return row


def main():
    parser = argparse.ArgumentParser(description="rect900 sizing study")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--pass", dest="which", choices=tuple(PASSES), default="first")
    options = parser.parse_args()
    grid = PASSES[options.which]
    results = HERE / f"{options.which}.csv"
    print(f"{len(grid)} candidates, {len(POINTS)} steady runs each", flush=True)
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        rows = list(pool.map(lambda candidate: one(candidate, lambda text: print(text, flush=True)), grid))
    with results.open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {results}")


if __name__ == "__main__":
    main()

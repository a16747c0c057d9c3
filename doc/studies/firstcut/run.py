"""First cut against the reference: steady at tt 27 C on the schematic and on the reduced extracted netlist.

With --corners, the first cut's extracted netlist at the points where rows vout and pce are worst instead.

Study script, not project code. It runs the tool's own steady bench (argrectsizer.bench.run_steady, with the
well junctions on the body terminals of the netlist that it simulates), four ngspice runs at once, each in its
own folder under build/studies/firstcut/, and writes doc/studies/firstcut/steady.csv.
Run from the project root after make build/reduced/size_firstcut_gb.spice build/reduced/rect900_gb.spice.
"""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from argrectsizer import bench, corners, design

OUT = Path("build/studies/firstcut")
POINTS = [("tt", 27.0)]
EXTRA = [("fs", -40.0), ("ss", -40.0), ("fs", 27.0), ("ss", 27.0)]


def jobs(extra):
    if extra:
        return [("size_firstcut_gb", "designs/sizes/size_firstcut_gb.json", "extracted",
                 "build/reduced/size_firstcut_gb.spice", corner, temp) for corner, temp in EXTRA]
    found = []
    for name, source in (("size_firstcut_gb", "designs/sizes/size_firstcut_gb.json"),
                         ("rect900_gb", "designs/rect900_gb.json")):
        for view, netlist in (("schematic", f"build/netlist/{name}.spice"), ("extracted", f"build/reduced/{name}.spice")):
            for corner, temp in POINTS:
                found.append((name, source, view, netlist, corner, temp))
    return found


def one(job):
    name, source, view, netlist, corner, temp = job
    folder = OUT / f"{name}_{view}_{corner}_{temp:g}"
    row = bench.run_steady(design.load(source), netlist, corners.corner(corner, temp), folder)
    print(f"{name} {view} {corner} {temp:g} C: VOUT {row.vout:.4f} V, PCE {row.pce:.2f} %", flush=True)
    return job, row


def main():
    extra = "--corners" in sys.argv
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(one, jobs(extra)))
    path = Path(__file__).with_name("steady.csv" if not extra else "steady-corners.csv")
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["cell", "view", *bench.COLUMNS])
        for (name, _, view, *_), row in results:
            writer.writerow([name, view, *bench.row_values(row).values()])
    print(f"wrote {path}")


if __name__ == "__main__":
    main()

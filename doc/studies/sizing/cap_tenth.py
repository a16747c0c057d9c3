"""VOUT of the reference with cap_tenth applied, before sign-off"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, optimize  # noqa: E402

BUILD = ROOT / "build" / "studies" / "cap-tenth"
GRID_UM = 0.005
POINTS = ("fs:-40", "ss:-40")


def faulted(built):
    # cut the height of cc2 to a tenth on the drawing grid, as tests/faults/make_cap_tenth.py does
    record = design.to_dict(built)
    record["name"] = f"{built.name}_ct"
    capacitor = next(item for item in record["capacitors"] if item["name"] == "cc2")
    capacitor["l_um"] = round(round(capacitor["l_um"] / 10 / GRID_UM) * GRID_UM, 3)
    return design.from_dict(record)


def main():
    parser = argparse.ArgumentParser(description="cap_tenth on the extracted reference")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--points", nargs="*", default=list(POINTS))
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "cap_tenth.csv"))
    options = parser.parse_args()

    # draw, extract and reduce the faulted copy
    built = faulted(design.load(ROOT / options.design))
    print(f"drawing and extracting {built.name}", flush=True)
    netlist = optimize.prepare(built, BUILD / built.name, "extracted")

    # run steady at each point
    def one(point):
        name, temp = point.split(":")
        corner = corners.corner(name, float(temp))
        row = bench.run_steady(built, netlist, corner, BUILD / built.name / f"steady_{name}_{temp}C")
        print(f"{built.name} {name} {temp} C: VOUT {row.vout:.4f} V, PCE {row.pce:.2f} %", flush=True)
        return {"corner": name, "temp_c": temp, "vout_v": f"{row.vout:.4f}", "pce_pct": f"{row.pce:.2f}"}

    with ThreadPoolExecutor(max_workers=len(options.points)) as pool:
        rows = list(pool.map(one, options.points))
    with open(options.out, "w", newline="") as file:
        writer = csv.DictWriter(file, rows[0].keys())
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()

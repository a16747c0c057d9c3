# input power of rect900_gb against the band: the steady bench at 27 C with the request's band moved, nothing
# else changed, and the input admittance at the fundamental from the same record

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice, power  # noqa: E402
from argrectsizer.request import Request  # noqa: E402

BUILD = ROOT / "build" / "studies" / "band"
HERE = Path(__file__).resolve().parent
BANDS = ("450meg", "900meg", "1.65g", "2.4g")
POINTS = ("tt:27", "fs:27", "ss:27")
COLUMNS = ("band_hz", "corner", "temp_c", "vout_v", "pin_uw", "pce_pct", "load_ua", "pump_uw", "extra_uw",
           "cin_pf", "gin_us", "wall_s")


def main():
    parser = argparse.ArgumentParser(description="input power against the band")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--bands", nargs="*", default=list(BANDS))
    parser.add_argument("--points", nargs="*", default=list(POINTS))
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    options = parser.parse_args()
    built = design.load(ROOT / options.design)
    netlist = (ROOT / "build" / "reduced" / f"{built.name}.spice").resolve()
    jobs = [(band, point) for band in options.bands for point in options.points]
    print(f"running {len(jobs)} steady runs on {netlist}, {options.workers} at once", flush=True)
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        futures = [pool.submit(one, built, netlist, band, point) for band, point in jobs]
        rows = [future.result() for future in futures]
    with (HERE / "pin.csv").open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return 0


def one(built, netlist, band, point):
    moved = design.from_dict(design.to_dict(built))
    moved.request = dict(moved.request, freq=band)
    request = Request.from_dict(moved.request)
    name, _, temp = point.partition(":")
    corner = corners.corner(name, float(temp))
    folder = BUILD / f"{band}_{name}_{temp}"
    row = bench.run_steady(moved, netlist, corner, folder)

    # the fundamental of the input current against the source: Y = -I1 / V1 (irf is the source's current)
    window = power.read_window(folder / power.WINDOW_FILE)
    record = power.read_record(folder / power.RECORD_FILE)
    v1, i1 = power.phasors(record.time, record.vrf, record.irf, window.start, window.stop, window.freq)
    admittance = -i1 / v1
    omega = 2 * math.pi * request.freq

    # the power that the chain's pumping takes with every diode dropping nothing: the load current through
    # 2n peaks of the amplitude
    load_ua = 1e6 * row.vout / request.load
    pump_uw = load_ua * 2 * moved.stages * request.amplitude
    print(f"{band} {name} {temp} C: VOUT {row.vout:.4f} V, Pin {row.pin_uw:.3f} uW, PCE {row.pce:.2f} %, "
          f"Cin {1e12 * admittance.imag / omega:.3f} pF, Gin {1e6 * admittance.real:.3f} uS", flush=True)
    return {"band_hz": f"{request.freq:.4g}", "corner": name, "temp_c": temp, "vout_v": f"{row.vout:.4f}",
            "pin_uw": f"{row.pin_uw:.3f}", "pce_pct": f"{row.pce:.2f}", "load_ua": f"{load_ua:.4f}",
            "pump_uw": f"{pump_uw:.3f}", "extra_uw": f"{row.pin_uw - pump_uw:.3f}",
            "cin_pf": f"{1e12 * admittance.imag / omega:.4f}", "gin_us": f"{1e6 * admittance.real:.4f}",
            "wall_s": f"{row.wall_s:.1f}"}


if __name__ == "__main__":
    raise SystemExit(main())

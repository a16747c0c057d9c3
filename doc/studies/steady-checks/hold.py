# held current at the VOUT of a run from zero, with VOUT held through 1 mOhm and through 1 kOhm

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import corners, design, ngspice, simulation  # noqa: E402

BUILD = ROOT / "build" / "studies" / "steady-checks"
COMPARISON = Path(__file__).resolve().parent / "comparison.csv"
FREQ = 900e6
PERIODS = 18000
LOAD = 400e3


def deck(cell, netlist, corner, vout, hold_ohm):
    period = 1 / FREQ
    start, stop = (PERIODS - 270) * period, PERIODS * period

    # set the source so that VOUT sits at the run from zero once the load current flows
    source = vout - vout / LOAD * hold_ohm
    lines = [f"* hold {cell} through {hold_ohm:g} Ohm at {vout} V", corners.header(corner, "hold").rstrip("\n"),
             f'.include "{netlist}"', simulation.options(),
             f"vrf rf 0 sin(0 0.65 {FREQ:g})", f"xdut rf vout 0 {cell}", "cload vout 0 10p",
             f"vhold held 0 dc {source:.9g}", f"rhold held vout {hold_ohm:g}",
             ".control", "set num_threads=1", "set numdgt=10",
             f"tran {period / 20:.9g} {stop:.9g} 0 {period / 20:.9g} uic",
             f"meas tran held avg i(vhold) from={start:.9g} to={stop:.9g}",
             f"meas tran level avg v(vout) from={start:.9g} to={stop:.9g}",
             f"meas tran ripple pp v(vout) from={start:.9g} to={stop:.9g}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="held current through a stiff and a DC-only hold")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    options = parser.parse_args()
    built = design.load(ROOT / options.design)
    netlist = (ROOT / "build" / "reduced" / f"{built.name}.spice").resolve()
    with COMPARISON.open() as file:
        points = [(row["corner"], float(row["temp_c"]), float(row["zero_vout_v"])) for row in csv.DictReader(file)]

    def one(job):
        name, temp, vout, hold_ohm = job
        corner = corners.corner(name, temp)
        folder = BUILD / built.name / f"hold_{name}_{temp:g}_{hold_ohm:g}"
        result = ngspice.run(deck(built.name, netlist, corner, vout, hold_ohm), folder, usage=())
        held, measured = result.figure("held"), result.figure("level")
        excess = 100 * (held / (measured / LOAD) - 1)
        return (f"{name} {temp:g} C through {hold_ohm:g} Ohm: VOUT {measured:.5f} V, ripple "
                f"{1e3 * result.figure('ripple'):.2f} mV, held {1e6 * held:.4f} uA, {excess:+.2f} % of VOUT / load")

    jobs = [(name, temp, vout, hold_ohm) for name, temp, vout in points for hold_ohm in (1e-3, 1e3)]
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        for line in pool.map(one, jobs):
            print(line, flush=True)


if __name__ == "__main__":
    raise SystemExit(main())

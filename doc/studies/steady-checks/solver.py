# steady bench with KLU and with ngspice's default solver at the same points

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice, power, simulation  # noqa: E402

BUILD = ROOT / "build" / "studies" / "steady-checks"


def main():
    parser = argparse.ArgumentParser(description="steady bench on both solvers")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--points", nargs="+", default=["fs:-40", "tt:27"])
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    options = parser.parse_args()
    built = design.load(ROOT / options.design)
    netlist = (ROOT / "build" / "reduced" / f"{built.name}.spice").resolve()
    out = BUILD / built.name

    def one(job):
        point, solver = job
        name, _, temp = point.partition(":")
        corner = corners.corner(name, float(temp))
        deck = bench.steady(built, corners.header(corner, "steady") + f'.include "{netlist}"\n')

        # drop KLU from this deck alone
        if solver == "default":
            deck = deck.replace(simulation.options(), f".options method={simulation.METHOD}")
        folder = out / f"solver_{name}_{temp}_{solver}"
        result = ngspice.run(deck, folder, figures=("vout",), usage=())
        measured = power.measure(folder)
        windows = len(re.findall(r"^held window", (folder / "run.log").read_text(), re.M))
        return (f"{point} {solver}: VOUT {result.figure('vout'):.6f} V, PCE {measured.pce_pct:.4f} %, "
                f"{windows} windows, {result.wall_s:.1f} s")

    jobs = [(point, solver) for point in options.points for solver in ("klu", "default")]
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        for line in pool.map(one, jobs):
            print(line, flush=True)


if __name__ == "__main__":
    raise SystemExit(main())

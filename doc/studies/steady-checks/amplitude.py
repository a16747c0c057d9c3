# steady bench of both reference cells at input amplitudes where VOUT stays near or below 1.2 V

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice  # noqa: E402

BUILD = ROOT / "build" / "studies" / "steady-checks"
RUNS = (("rect900_gb", 0.45), ("rect900_trad", 0.55), ("rect900_trad", 0.65))


def main():
    parser = argparse.ArgumentParser(description="steady bench at other input amplitudes, tt 27 C")
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    options = parser.parse_args()

    def one(run):
        cell, amplitude = run
        built = design.load(ROOT / "designs" / f"{cell}.json")
        netlist = (ROOT / "build" / "reduced" / f"{cell}.spice").resolve()

        # the deck takes its amplitude from the design's request
        built.request = {**built.request, "amplitude": amplitude}
        deck = bench.steady(built, corners.header(corners.corner("tt", 27), "amplitude") + f'.include "{netlist}"\n')
        folder = BUILD / cell / f"amplitude_{amplitude:g}"
        result = ngspice.run(deck, folder, usage=())
        windows = len(re.findall(r"^held window", (folder / "run.log").read_text(), re.M))
        vout = result.figures.get("vout")
        text = f"VOUT {vout:.4f} V" if isinstance(vout, float) else "no VOUT"
        return f"{cell} at {amplitude:g} V: {text} after {windows} windows, {result.wall_s:.1f} s"

    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        for line in pool.map(one, RUNS):
            print(line, flush=True)


if __name__ == "__main__":
    raise SystemExit(main())

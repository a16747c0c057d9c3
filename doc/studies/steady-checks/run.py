# steady bench against a long run from zero, and its input power at half the step

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice  # noqa: E402

BUILD = ROOT / "build" / "studies" / "steady-checks"
FROM_ZERO_PERIODS = 54000
HELD_LIMIT_MV = 5.0
STEP_LIMIT = 0.005


def main():
    parser = argparse.ArgumentParser(description="steady bench checks")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--netlist", default=None)
    parser.add_argument("--held-point", default="ss:-40")
    parser.add_argument("--step-point", default="ss:27")
    options = parser.parse_args()
    built = design.load(ROOT / options.design)
    netlist = Path(options.netlist or ROOT / "build" / "reduced" / f"{built.name}.spice")
    held_corner = corners.corner(*_point(options.held_point))
    step_corner = corners.corner(*_point(options.step_point))
    out = BUILD / built.name

    # run the four at once: held, from zero, T/20 and T/40
    def held():
        return bench.run_steady(built, netlist, held_corner, out / "held")

    def zero():
        header = corners.header(held_corner, "from zero") + f'.include "{netlist.resolve()}"\n'
        return run_deck(bench.from_zero(built, FROM_ZERO_PERIODS, header), out / "zero")

    def twenty():
        return bench.run_steady(built, netlist, step_corner, out / "t20")

    def forty():
        # Halve the step for this run alone by rendering the deck at 40 steps a period
        deck = bench.steady(built, corners.header(step_corner, "steady at T/40") + f'.include "{netlist.resolve()}"\n')
        step = bench.step(built_freq(built))
        halved = deck.replace(f"let step = {step:.9g}\n", f"let step = {step / 2:.9g}\n")
        if halved == deck:
            raise SystemExit("steady-checks: the step line of the deck was not found")
        return run_deck(halved, out / "t40")

    print(f"running held, from zero ({FROM_ZERO_PERIODS} periods), T/20 and T/40 on {netlist}", flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(job) for job in (held, zero, twenty, forty)]
        held_row, zero_run, t20, t40 = [job.result() for job in jobs]

    difference_mv = 1000 * (held_row.vout - zero_run["vout"])
    moved = (t40["pin_uw"] - t20.pin_uw) / t20.pin_uw
    print(f"held at {held_corner.name} {held_corner.temp:g} C: VOUT {held_row.vout:.4f} V in {held_row.wall_s:.1f} s")
    print(f"from zero, {FROM_ZERO_PERIODS} periods: VOUT {zero_run['vout']:.4f} V, PCE {zero_run['pce']:.3f} % "
          f"in {zero_run['wall_s']:.1f} s; held PCE {held_row.pce:.3f} %")
    print(f"held less from zero: {difference_mv:+.2f} mV (limit {HELD_LIMIT_MV:g} mV)")
    print(f"input power at {step_corner.name} {step_corner.temp:g} C: T/20 {t20.pin_uw:.4f} uW, "
          f"T/40 {t40['pin_uw']:.4f} uW, moved {100 * moved:+.3f} % (limit {100 * STEP_LIMIT:g} %)")
    print(f"PCE at T/20 {t20.pce:.3f} %, at T/40 {t40['pce']:.3f} %")
    passed = abs(difference_mv) <= HELD_LIMIT_MV and abs(moved) <= STEP_LIMIT
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


def built_freq(built):
    from argrectsizer.request import Request
    return Request.from_dict(built.request).freq


def run_deck(deck, folder):
    from argrectsizer import power
    result = ngspice.run(deck, folder, figures=("vout",), usage=())
    measured = power.measure(folder)
    return {"vout": result.figure("vout"), "pin_uw": measured.pin_w * 1e6, "pce": measured.pce_pct,
            "wall_s": result.wall_s}


def _point(text):
    name, _, temp = text.partition(":")
    return name, float(temp)


if __name__ == "__main__":
    raise SystemExit(main())

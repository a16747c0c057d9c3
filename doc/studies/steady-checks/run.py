# steady bench against runs from zero, and its input power at half the step

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice, power, simulation, wells  # noqa: E402
from argrectsizer.request import Request  # noqa: E402

BUILD = ROOT / "build" / "studies" / "steady-checks"
POINTS = ("tt:27", "fs:-40", "fs:27", "ff:85")
# from zero: at least 200 windows (60 us), then until two windows agree within 0.2 mV, at most 400 windows
# (120 us); a window is bench.window_periods of the design's band, so the counts cover the same time in any band
LEAST_WINDOWS = 200
MOST_WINDOWS = 400
VOUT_LIMIT_MV = 2.0
PCE_LIMIT = 0.1
STEP_LIMIT = 0.005
COLUMNS = ("corner", "temp_c", "held_vout_v", "zero_vout_v", "vout_mv", "held_pce", "zero_pce", "pce_points",
           "held_pw_fwd_mv", "zero_pw_fwd_mv", "held_pw_fwd_ua", "zero_pw_fwd_ua", "held_windows", "held_s", "zero_s")


def main():
    parser = argparse.ArgumentParser(description="steady bench checks")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--netlist", default=None)
    parser.add_argument("--points", nargs="*", default=list(POINTS))
    parser.add_argument("--step-point", default=None, help="also run T/20 against T/40 at CORNER:TEMP")
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    parser.add_argument("--label", default="comparison", help="name of the table written in the run folder")
    parser.add_argument("--band", default=None, help="move the request's band to FREQ, nothing else changed")
    options = parser.parse_args()
    built = design.load(ROOT / options.design)
    netlist = Path(options.netlist or ROOT / "build" / "reduced" / f"{built.name}.spice").resolve()
    out = BUILD / built.name
    if options.band:
        built.request = dict(built.request, freq=options.band)
        out = BUILD / f"{built.name}_{options.band}"

    # every held run and every run from zero, four at once
    jobs = []
    for point in options.points:
        corner = corners.corner(*_point(point))
        jobs.append(("held", corner, lambda corner=corner: held(built, netlist, corner, out)))
        jobs.append(("zero", corner, lambda corner=corner: zero(built, netlist, corner, out)))
    if options.step_point:
        corner = corners.corner(*_point(options.step_point))
        if options.step_point not in options.points:
            jobs.append(("held", corner, lambda: held(built, netlist, corner, out)))
        jobs.append(("t40", corner, lambda: forty(built, netlist, corner, out)))
    print(f"running {len(jobs)} runs on {netlist}, {options.workers} at once", flush=True)
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        done = [(kind, corner, pool.submit(job)) for kind, corner, job in jobs]
        results = {(kind, corner.name, corner.temp): future.result() for kind, corner, future in done}

    # compare each point
    rows, passed = [], True
    for point in options.points:
        name, temp = _point(point)
        steady, settled = results[("held", name, temp)], results[("zero", name, temp)]
        vout_mv = 1000 * (steady.vout - settled["vout"])
        points = steady.pce - settled["pce"]
        passed &= abs(vout_mv) <= VOUT_LIMIT_MV and abs(points) <= PCE_LIMIT
        rows.append({"corner": name, "temp_c": f"{temp:g}", "held_vout_v": f"{steady.vout:.5f}",
                     "zero_vout_v": f"{settled['vout']:.5f}", "vout_mv": f"{vout_mv:+.2f}",
                     "held_pce": f"{steady.pce:.3f}", "zero_pce": f"{settled['pce']:.3f}",
                     "pce_points": f"{points:+.3f}", "held_pw_fwd_mv": _text(steady.pw_fwd_mv, 1),
                     "zero_pw_fwd_mv": _text(settled["pw_fwd_mv"], 1), "held_pw_fwd_ua": _text(steady.pw_fwd_ua, 6),
                     "zero_pw_fwd_ua": _text(settled["pw_fwd_ua"], 6), "held_windows": str(steady.windows),
                     "held_s": f"{steady.wall_s:.1f}", "zero_s": f"{settled['wall_s']:.1f}"})
        print(f"{name} {temp:g} C: held {steady.vout:.5f} V {steady.pce:.3f} % in {steady.windows} windows, "
              f"from zero {settled['vout']:.5f} V {settled['pce']:.3f} %, {vout_mv:+.2f} mV {points:+.3f} points",
              flush=True)
    if rows:
        with (out / f"{options.label}.csv").open("w", newline="") as file:
            writer = csv.DictWriter(file, COLUMNS)
            writer.writeheader()
            writer.writerows(rows)

    # input power at half the step
    if options.step_point:
        name, temp = _point(options.step_point)
        steady, halved = results[("held", name, temp)], results[("t40", name, temp)]
        moved = (halved["pin_uw"] - steady.pin_uw) / steady.pin_uw
        passed &= abs(moved) <= STEP_LIMIT
        print(f"input power at {name} {temp:g} C: T/20 {steady.pin_uw:.4f} uW, T/40 {halved['pin_uw']:.4f} uW, "
              f"moved {100 * moved:+.3f} % (limit {100 * STEP_LIMIT:g} %)")
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


class Held:
    def __init__(self, row, windows):
        self.vout, self.pce, self.pin_uw, self.wall_s, self.windows = row.vout, row.pce, row.pin_uw, row.wall_s, windows
        self.pw_fwd_mv, self.pw_fwd_ua = row.pw_fwd_mv, row.pw_fwd_ua


def _text(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def held(built, netlist, corner, out):
    folder = out / f"held_{corner.name}_{corner.temp:g}"
    row = bench.run_steady(built, netlist, corner, folder)
    log = (folder / "run.log").read_text()
    return Held(row, sum(line.startswith("held window") for line in log.splitlines()))


def zero(built, netlist, corner, out):
    header = corners.header(corner, "from zero") + f'.include "{netlist}"\n'
    window = bench.window_periods(Request.from_dict(built.request).freq)
    deck = bench.from_zero(built, MOST_WINDOWS * window, header, least=LEAST_WINDOWS * window, netlist=netlist)
    return run_deck(deck, out / f"zero_{corner.name}_{corner.temp:g}", built, netlist)


def forty(built, netlist, corner, out):
    # halve the step for this run alone by rendering the deck at 40 steps a period
    deck = bench.steady(built, corners.header(corner, "steady at T/40") + f'.include "{netlist}"\n', netlist=netlist)
    step = simulation.step(Request.from_dict(built.request).freq)
    halved = deck.replace(f"let step = {step:.9g}\n", f"let step = {step / 2:.9g}\n")
    if halved == deck:
        raise SystemExit("steady-checks: the step line of the deck was not found")
    return run_deck(halved, out / f"t40_{corner.name}_{corner.temp:g}", built, netlist)


def run_deck(deck, folder, built, netlist):
    result = ngspice.run(deck, folder, figures=("vout",), usage=())
    measured = power.measure(folder)
    found = {"vout": result.figure("vout"), "pin_uw": measured.pin_w * 1e6, "pce": measured.pce_pct,
             "wall_s": result.wall_s, "pw_fwd_mv": None, "pw_fwd_ua": None}

    # well figures of a cell with a deep n-well, from the same run
    if wells.junctions(built):
        figures = wells.measure(folder, netlist, deck="deck.sp")
        found.update(pw_fwd_mv=figures.bias_mv, pw_fwd_ua=figures.current_ua)
    return found


def _point(text):
    name, _, temp = text.partition(":")
    return name, float(temp)


if __name__ == "__main__":
    raise SystemExit(main())

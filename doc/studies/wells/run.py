# rect900 steady runs with and without the well junctions

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice, power, wells  # noqa: E402

BUILD = ROOT / "build" / "studies" / "wells"
POINTS = ("ss:-40", "fs:-40", "tt:27", "ff:85")
COLUMNS = ("corner", "temp_c", "vout_v", "plain_vout_v", "vout_mv", "pce", "plain_pce", "pce_points", "pw_fwd_mv",
           "pw_fwd_ua", "pw_avg_ua", "windows", "plain_windows", "run_s", "plain_run_s", "window_s", "plain_window_s")


def windows(folder):
    return len(re.findall(r"^held window", (folder / "run.log").read_text(), re.M))


def with_junctions(built, netlist, corner, out):
    folder = out / f"wells_{corner.name}_{corner.temp:g}"
    row = bench.run_steady(built, netlist, corner, folder)
    return row, windows(folder)


def without_junctions(built, netlist, corner, out):
    # The same deck without its junction lines: the template writes them only for a cell with a deep n-well
    folder = out / f"plain_{corner.name}_{corner.temp:g}"
    header = corners.header(corner, f"steady {built.name} without junctions") + f'.include "{netlist}"\n'
    deck = bench.steady(replace(built, variant="trad"), header)
    if wells.junction_lines(deck):
        raise SystemExit("wells study: the plain deck still holds junction lines")
    result = ngspice.run(deck, folder, figures=("vout",), usage=())
    measured = power.measure(folder)
    return {"vout": result.figure("vout"), "pce": measured.pce_pct, "wall_s": result.wall_s}, windows(folder)


def with_drawn_perimeter(built, netlist, corner, out):
    # the junction lines with the drawn perimeter on the kit card, as the plan first had them
    folder = out / f"drawn_{corner.name}_{corner.temp:g}"
    header = corners.header(corner, f"steady {built.name} with the drawn perimeter") + f'.include "{netlist}"\n'
    deck = bench.steady(built, header, netlist=netlist)
    for junction in wells.junctions(built):
        if junction.model == wells.WELL_MODEL:
            folded = wells.element(junction).split(" area=")[1]
            deck = deck.replace(f" area={folded}", f" area={junction.area_um2:g} pj={junction.perimeter_um:g}")
    if " pj=0" in deck:
        raise SystemExit("wells study: a junction line kept its folded area")
    try:
        result = ngspice.run(deck, folder, figures=("vout",), usage=())
    except ngspice.NgspiceError as error:
        return {"vout": None, "error": str(error).split(": ", 1)[-1][:160], "wall_s": None}
    return {"vout": result.figure("vout"), "error": "", "wall_s": result.wall_s}


def drawn(built, netlist, points, out, workers):
    print(f"running {len(points)} steady runs with the drawn perimeter, {workers} at once", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {corner: pool.submit(with_drawn_perimeter, built, netlist, corner, out) for corner in points}
        for corner, run in runs.items():
            found = run.result()
            state = f"VOUT {found['vout']:.5f} V" if found["vout"] is not None else f"stopped: {found['error']}"
            print(f"{corner.name} {corner.temp:g} C with the drawn perimeter: {state}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description="steady runs with and without the well junctions")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--netlist", default=None)
    parser.add_argument("--points", nargs="*", default=list(POINTS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--drawn", action="store_true", help="only run the decks with the drawn perimeter on the card")
    options = parser.parse_args()
    built = design.load(ROOT / options.design)
    netlist = Path(options.netlist or ROOT / "build" / "reduced" / f"{built.name}.spice").resolve()
    out = BUILD / built.name
    points = [corners.corner(name, float(temp)) for name, _, temp in (point.partition(":") for point in options.points)]
    if options.drawn:
        return drawn(built, netlist, points, out, options.workers)

    # both runs of every point, on one thread each
    print(f"running {2 * len(points)} steady runs on {netlist}, {options.workers} at once", flush=True)
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        held = {corner: pool.submit(with_junctions, built, netlist, corner, out) for corner in points}
        plain = {corner: pool.submit(without_junctions, built, netlist, corner, out) for corner in points}
        results = {corner: (held[corner].result(), plain[corner].result()) for corner in points}

    rows = []
    for corner, ((row, count), (bare, bare_count)) in results.items():
        vout_mv = 1000 * (row.vout - bare["vout"])
        rows.append({"corner": corner.name, "temp_c": f"{corner.temp:g}", "vout_v": f"{row.vout:.5f}",
                     "plain_vout_v": f"{bare['vout']:.5f}", "vout_mv": f"{vout_mv:+.1f}", "pce": f"{row.pce:.3f}",
                     "plain_pce": f"{bare['pce']:.3f}", "pce_points": f"{row.pce - bare['pce']:+.3f}",
                     "pw_fwd_mv": f"{row.pw_fwd_mv:.1f}", "pw_fwd_ua": f"{row.pw_fwd_ua:.6f}",
                     "pw_avg_ua": f"{row.pw_avg_ua:.6f}", "windows": str(count),
                     "plain_windows": str(bare_count), "run_s": f"{row.wall_s:.1f}",
                     "plain_run_s": f"{bare['wall_s']:.1f}", "window_s": f"{row.wall_s / count:.3f}",
                     "plain_window_s": f"{bare['wall_s'] / bare_count:.3f}"})
        print(f"{corner.name} {corner.temp:g} C: {row.vout:.5f} V and {row.pce:.3f} % with the junctions, "
              f"{bare['vout']:.5f} V and {bare['pce']:.3f} % without ({vout_mv:+.1f} mV); "
              f"{row.wall_s / count:.2f} s against {bare['wall_s'] / bare_count:.2f} s a window", flush=True)
    out.mkdir(parents=True, exist_ok=True)
    with (out / "with-without.csv").open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {out / 'with-without.csv'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

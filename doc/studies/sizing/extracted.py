# rect900 sizing on the extracted and reduced layout, at the worst corners of rows vout and pce

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, netlist, reduce  # noqa: E402
from argrectsizer.layout.assembly import build as draw  # noqa: E402
from argrectsizer.layout.placer import footprint  # noqa: E402

BUILD = ROOT / "build" / "studies" / "sizing-extracted"
HERE = Path(__file__).resolve().parent
SIDE_UM = 148.0
VOUT_POINTS = (("ss", -40.0), ("fs", -40.0))
PCE_POINTS = (("ss", 27.0), ("fs", 27.0))
COLUMNS = ("name", "stages", "w_um", "fingers", "cc_w_um", "cc_l_um", "width_um", "height_um",
           "vout_ss_m40", "vout_fs_m40", "pce_ss_27", "pce_fs_27", "pin_fs_27_uw", "wiring_ff")

# stages, W, fingers of about 5 um (one of 2.5 um); every capacitor stacked, Cc and Cs of equal size
GRID = [(5, 80.0, 16), (6, 40.0, 8), (6, 60.0, 12), (6, 80.0, 16), (7, 40.0, 8), (7, 60.0, 12), (7, 80.0, 16),
        (7, 100.0, 20), (7, 60.0, 24), (8, 40.0, 8), (8, 60.0, 12)]

# wider fingers where 5 um fingers leave no room for the capacitors
GRID += [(7, 72.0, 12), (8, 56.0, 8), (8, 60.0, 10)]


def sized(name, stages, w_um, fingers, cap):
    request = {"load": "400k", "cload": "10p", "vout": 1.2, "freq": 900e6, "variant": "gate-bulk", "stages": stages}
    return design.build(name, "gb", stages, {"m1": w_um, "m2": w_um}, {"m1": 0.15, "m2": 0.15},
                        {"m1": fingers, "m2": fingers}, cap, cap, request=request, stacked={"cc": True, "cs": True})


def fit(name, stages, w_um, fingers):
    """Widest, then tallest equal capacitors whose cell fits the square, on a 0.1 um step; None if none fits."""
    width = 60.0
    while footprint(sized(name, stages, w_um, fingers, (width, 10.0)))[0] > SIDE_UM:
        width = round(width - 0.1, 2)
        if width < design.STACKED_SIDE_MIN_UM:
            return None
    height = 100.0
    while footprint(sized(name, stages, w_um, fingers, (width, height)))[1] > SIDE_UM:
        height = round(height - 0.1, 2)
    return sized(name, stages, w_um, fingers, (width, height))


def extract(built, folder):
    """Layout, schematic, Magic's R+C netlist and its reduction, in the study's own folder."""
    gds, schematic = folder / f"{built.name}.gds", folder / f"{built.name}.spice"
    layout, _ = draw(built)
    layout.write(str(gds))
    schematic.write_text(netlist.render(built))
    config = folder / "extract.toml"
    config.write_text("\n".join([
        'include = "signoff/rect900.limits.toml"', f'name = "{built.name}"', "[library]",
        f'cells = ["{built.name}"]', f'layout = "{gds.relative_to(ROOT)}"',
        f'schematic = "{schematic.relative_to(ROOT)}"', "[[cell]]", f'name = "{built.name}"',
        'ports = "RF VOUT VSS"', 'parasitics = "rc"']) + "\n")
    subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), built.name], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    reduced = folder / f"{built.name}.reduced.spice"
    if reduce.main([str(ROOT / "build/extracted" / f"{built.name}.spice"), str(schematic), "-o", str(reduced)]) != 0:
        raise SystemExit(f"sizing: {built.name} could not be reduced")
    return reduced


def wiring_ff(reduced):
    total = 0.0
    for line in reduced.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and not words[0].lower().startswith("c "):
            text = words[3].lower()
            scale = {"f": 1.0, "p": 1e3, "a": 1e-3}.get(text[-1], None)
            total += float(text[:-1]) * scale if scale else float(text) * 1e15
    return round(total, 1)


def done(folder):
    return all((folder / f"{name}_{temp:g}C" / "steady.rf").is_file() for name, temp in VOUT_POINTS + PCE_POINTS)


def kept(run, corner):
    from argrectsizer import ngspice, power
    figures, _ = ngspice.parse((run / "run.log").read_text())
    measured = power.measure(run)
    return bench.Steady(corner.name, corner.temp, figures["vout"], figures["drift_mv"], measured.pin_w * 1e6,
                        measured.pin_fft_w * 1e6, measured.pce_pct, 0.0)


def one(candidate):
    stages, w_um, fingers = candidate
    name = f"study_n{stages}_w{w_um:g}_f{fingers}"
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    built = fit(name, stages, w_um, fingers)
    if built is None:
        print(f"skip {name}: the devices alone are wider than the core", flush=True)
        return {"name": name, "stages": stages, "w_um": w_um, "fingers": fingers, "cc_w_um": "no fit"}
    print(f"start {name}: Cc = Cs = {built.capacitors[0].w_um} x {built.capacitors[0].l_um} um", flush=True)
    reduced = folder / f"{built.name}.reduced.spice"
    if not done(folder):
        reduced = extract(built, folder)

    # the worst corners of rows vout and pce, kept from an earlier run of the same candidate
    figures = {}
    for corner_name, temp in VOUT_POINTS + PCE_POINTS:
        corner = corners.corner(corner_name, temp)
        run = folder / f"{corner_name}_{temp:g}C"
        figures[corner_name, temp] = kept(run, corner) if done(folder) else bench.run_steady(built, reduced, corner, run)
    width, height = footprint(built)
    row = {"name": name, "stages": stages, "w_um": w_um, "fingers": fingers, "cc_w_um": built.capacitors[0].w_um,
           "cc_l_um": built.capacitors[0].l_um, "width_um": width, "height_um": height,
           "vout_ss_m40": round(figures["ss", -40.0].vout, 4), "vout_fs_m40": round(figures["fs", -40.0].vout, 4),
           "pce_ss_27": round(figures["ss", 27.0].pce, 2), "pce_fs_27": round(figures["fs", 27.0].pce, 2),
           "pin_fs_27_uw": round(figures["fs", 27.0].pin_uw, 2), "wiring_ff": wiring_ff(reduced)}
    print(f"done {name}: VOUT {row['vout_ss_m40']} V at ss -40 C and {row['vout_fs_m40']} V at fs -40 C, "
          f"PCE {row['pce_ss_27']} % at ss and {row['pce_fs_27']} % at fs", flush=True)
    return row


def main():
    parser = argparse.ArgumentParser(description="rect900 sizing on the extracted layout")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(HERE / "extracted.csv"))
    parser.add_argument("--only", nargs="*", help="candidate names to run, for example n7_w100_f10")
    options = parser.parse_args()
    grid = [item for item in GRID if not options.only or f"n{item[0]}_w{item[1]:g}_f{item[2]}" in options.only]
    print(f"{len(grid)} candidates, {len(VOUT_POINTS + PCE_POINTS)} steady runs each", flush=True)
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        rows = list(pool.map(one, grid))
    with open(options.out, "w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()

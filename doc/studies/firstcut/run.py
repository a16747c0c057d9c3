"""First cut against the reference: steady at tt 27 C on the schematic and on the reduced extracted netlist.

With --corners, the first cut's extracted netlist at the points where rows vout and pce are worst instead.
With --traditional, the traditional first cut of the same request (build/firstcut/cut_traditional.json, written by
argrectsizer size --variant traditional) on its schematic at tt 27 C, which tests the chain threshold of a chain
with every body on VSS. With --zero-traditional, the same cell from zero, which its 16 stages need. With --widths, the first cut's W
halved and doubled on its schematic at tt and fs 27 C, two runs at once.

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
    if extra == "traditional":
        return [("cut_traditional", "build/firstcut/cut_traditional.json", "schematic",
                 "build/firstcut/netlist/cut_traditional.spice", "tt", 27.0)]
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


def zero_traditional():
    """The traditional first cut from zero at tt 27 C, because its 16 stages settle too slowly for the held run."""
    from argrectsizer import ngspice

    built = design.load("build/firstcut/cut_traditional.json")
    netlist = Path("build/firstcut/netlist/cut_traditional.spice").resolve()
    header = corners.header(corners.corner("tt", 27.0), "from zero") + f'.include "{netlist}"\n'
    deck = bench.from_zero(built, 400 * bench.WINDOW_PERIODS, header, least=100 * bench.WINDOW_PERIODS, settle_mv=0.1)
    result = ngspice.run(deck, OUT / "cut_traditional_schematic_zero_tt_27", usage=())
    log = (result.folder / "run.log").read_text()
    windows = [line.split() for line in log.splitlines() if line.startswith("zero window ")]
    path = Path(__file__).with_name("zero-traditional.csv")
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["window", "end_us", "vout_v"])
        for words in windows:
            writer.writerow([words[2], f"{float(words[5]) * 1e6:.2f}", words[8]])
    print(f"cut_traditional schematic tt 27 C from zero: VOUT {result.figure('vout'):.4f} V after {len(windows)} "
          f"windows; wrote {path}", flush=True)


def widths():
    """The first cut's W halved and doubled (6 and 24 fingers) at tt and fs 27 C on the schematic, capacitors kept."""
    from argrectsizer import netlist

    cut = design.load("designs/sizes/size_firstcut_gb.json")
    jobs = []
    for scale in (0.5, 1.0, 2.0):
        record = design.to_dict(cut)
        record["name"] = f"firstcut_w{scale:g}".replace(".", "p")
        # scale the finger count, so that the fingers keep their width
        for device in record["devices"]:
            device["w_um"] = round(device["w_um"] * scale, 6)
            device["fingers"] = round(device["fingers"] * scale)
        built = design.from_dict(record)
        path = OUT / "widths" / f"{built.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist.render(built))
        jobs += [(built, path, corner) for corner in ("tt", "fs")]

    def run(job):
        built, path, corner = job
        row = bench.run_steady(built, path, corners.corner(corner, 27.0), OUT / "widths" / f"{built.name}_{corner}")
        print(f"{built.name} schematic {corner} 27 C: VOUT {row.vout:.4f} V, PCE {row.pce:.2f} %", flush=True)
        return built, row

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, jobs))
    path = Path(__file__).with_name("steady-widths.csv")
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["cell", "w_um", *bench.COLUMNS])
        for built, row in results:
            writer.writerow([built.name, f"{built.devices[0].w_um:g}", *bench.row_values(row).values()])
    print(f"wrote {path}")


def main():
    if "--widths" in sys.argv:
        widths()
        return
    if "--zero-traditional" in sys.argv:
        zero_traditional()
        return
    extra = "corners" if "--corners" in sys.argv else "traditional" if "--traditional" in sys.argv else None
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(one, jobs(extra)))
    path = Path(__file__).with_name(f"steady-{extra}.csv" if extra else "steady.csv")
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["cell", "view", *bench.COLUMNS])
        for (name, _, view, *_), row in results:
            writer.writerow([name, view, *bench.row_values(row).values()])
    print(f"wrote {path}")


if __name__ == "__main__":
    main()

"""Reduced against extracted netlist"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, ngspice, simulation
from .corners import CornerError
from .ngspice import NgspiceError
from .request import format_value

FREQ = 900e6
AMPLITUDE = 0.65
LOAD = "400k"
CLOAD = "10p"
PERIODS = 900
AVERAGE_FROM = 810
LIMIT_MV = 3.0
PORTS = ("rf", "vout", "vss")
NETLISTS = {"schematic": "build/netlist/{cell}.spice", "magic": "build/extracted/{cell}.spice",
            "magic-klu": "build/extracted/{cell}.spice", "reduced": "build/reduced/{cell}.spice"}
MAGIC = ("magic", "magic-klu")
COLUMNS = ("cell", "corner", "temp_c", "view", "vout_v", "tran_s", "wall_s", "equations", "timepoints")
USAGE = {"tran_s": "Transient analysis time", "equations": "Circuit Equations", "timepoints": "Transient timepoints"}


class CompareError(Exception):
    """A comparison that can't be made, in one line."""


@dataclass
class Verdict:
    cell: str
    passed: bool
    worst: tuple = None
    missing: list = field(default_factory=list)
    limit_mv: float = LIMIT_MV

    def __str__(self):
        word = "PASS" if self.passed else "FAIL"
        if self.missing:
            more = f" (and {len(self.missing) - 1} more)" if len(self.missing) > 1 else ""
            return f"{word} {self.cell}: {self.missing[0]}{more}"
        corner, temp, view, difference = self.worst
        return (f"{word} {self.cell}: worst point {corner} {temp:g} C, reduced differs from {view} "
                f"by {difference * 1e3:+.3f} mV (limit {self.limit_mv:g} mV)")


def parse_point(text):
    corner, _, temp = text.partition(":")
    if not re.fullmatch(r"\w[\w.+-]*", corner):
        raise CompareError(f"point {text!r}: expected CORNER:TEMP, for example tt:27")
    if not temp:
        return corner, None
    try:
        value = float(temp)
    except ValueError:
        raise CompareError(f"point {text!r}: temperature {temp!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"point {text!r}: temperature {temp!r} is not a number")
    return corner, value


def check_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: missing")

    # join continuation lines and find the cell's ports
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise CompareError(f"{path}: no .subckt {cell}")
    ports = tuple(word.lower() for word in match[1].split() if "=" not in word)
    if ports != PORTS:
        raise CompareError(f"{path}: .subckt {cell} has ports {' '.join(ports)}, expected RF VOUT VSS")


def deck(cell, view, netlist, corner):
    period = 1 / FREQ
    step = simulation.step(FREQ)
    # the magic view keeps ngspice's default solver, so that KLU can be priced against it
    options = f".options method={simulation.METHOD}" if view == "magic" else simulation.options()
    lines = [corners.header(corner, f"compare {cell} {view}").rstrip("\n"),
             f'.include "{Path(netlist).resolve()}"',
             options,
             f"vrf rf 0 sin(0 {AMPLITUDE:g} {format_value(FREQ)})",
             f"xdut rf vout 0 {cell}",
             f"rload vout 0 {LOAD}",
             f"cload vout 0 {CLOAD}",
             ".control",
             "set num_threads=1",
             "save v(vout)",
             f"tran {step:.9g} {PERIODS * period:.9g} 0 {step:.9g}",
             f"meas tran vout avg v(vout) from={AVERAGE_FROM * period:.9g} to={PERIODS * period:.9g}",
             "rusage all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def _number(row, key, index):
    if key not in row or row[key] is None:
        raise CompareError(f"results row {index}: {key} missing")
    text = row[key]
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(f"results row {index}: {key} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"results row {index}: {key} = {text!r} is not a number")
    return value


def judge(rows, cell, points, limit_mv=LIMIT_MV):
    if rows is None:
        raise CompareError("results missing")
    points = [(corner, float(temp)) for corner, temp in points]
    if not points:
        raise CompareError("no points to compare")

    # index the runs by point and view
    runs = {}
    for index, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            raise CompareError(f"results row {index}: expected a table of columns")
        for key in ("cell", "corner", "view"):
            if not row.get(key):
                raise CompareError(f"results row {index}: {key} missing")
        if row["view"] not in NETLISTS:
            raise CompareError(f"results row {index}: view {row['view']!r} is not one of {', '.join(NETLISTS)}")
        key = (row["corner"], _number(row, "temp_c", index), row["view"])
        vout = _number(row, "vout_v", index)
        if row["cell"] != cell:
            continue
        if key in runs:
            raise CompareError(f"results row {index}: {cell} {key[0]} {key[1]:g} C {key[2]} given twice")
        runs[key] = vout

    # pair every Magic run of a point with its reduced run
    differences, missing = [], []
    for corner, temp in points:
        magic = [view for view in MAGIC if (corner, temp, view) in runs]
        if not magic:
            missing.append(f"no Magic run at {corner} {temp:g} C")
        if (corner, temp, "reduced") not in runs:
            missing.append(f"no reduced run at {corner} {temp:g} C")
            continue
        for view in magic:
            differences.append((corner, temp, view, runs[corner, temp, "reduced"] - runs[corner, temp, view]))

    # Round to the nanovolt before the limit, so that a difference of exactly 3 mV between two floats passes
    worst = max(differences, key=lambda item: abs(item[3]), default=None)
    passed = not missing and worst is not None and round(abs(worst[3]) * 1e3, 6) <= limit_mv
    return Verdict(cell, passed, worst, missing, limit_mv)


def write_results(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.10g}" if isinstance(value, float) else value for key, value in row.items()})


def read_results(path):
    path = Path(path)
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise CompareError(f"{path}: columns {','.join(reader.fieldnames or ())}, expected {','.join(COLUMNS)}")
            rows = list(reader)
    except FileNotFoundError:
        raise CompareError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"{path}: {error}") from None
    for index, row in enumerate(rows, 1):
        if None in row or None in row.values():
            raise CompareError(f"{path}: row {index} does not have {len(COLUMNS)} columns")
    return rows


def table(rows):
    heads = ("cell", "corner", "temp (C)", "view", "VOUT (V)", "tran (s)", "wall (s)", "equations", "timepoints")
    lines = [(row["cell"], row["corner"], f"{row['temp_c']:g}", row["view"], f"{row['vout_v']:.4f}",
              f"{row['tran_s']:.2f}", f"{row['wall_s']:.1f}", str(row["equations"]), str(row["timepoints"]))
             for row in rows]
    widths = [max(len(item) for item in column) for column in zip(heads, *lines)]
    return "\n".join("  ".join(item.rjust(width) if index > 3 else item.ljust(width)
                               for index, (item, width) in enumerate(zip(line, widths))).rstrip()
                     for line in (heads, *lines))


def compare(cell, points, views, workers, out, limits):
    out = Path(out)

    # resolve the points and check the netlists before any run
    resolved = []
    for text in points:
        name, temp = parse_point(text)
        resolved.append(corners.corner(name, temp, limits))
    resolved = list(dict.fromkeys(resolved))
    netlists = {view: Path(NETLISTS[view].format(cell=cell)) for view in views}
    for path in dict.fromkeys(netlists.values()):
        check_netlist(path, cell)

    # write one deck per point and view
    jobs, keys = [], []
    for corner in resolved:
        for view in views:
            name = f"{cell} {corner.name} {corner.temp:g} C {view}"
            folder = out / f"{cell}_{corner.name}_{corner.temp:g}C_{view}"
            jobs.append(ngspice.Job(name, deck(cell, view, netlists[view], corner), folder, ("vout",)))
            keys.append((corner, view))
    results_path = out / "results.csv"
    results_path.unlink(missing_ok=True)
    results = ngspice.run_all(jobs, workers)

    # collect the figures
    rows = []
    for (corner, view), result in zip(keys, results):
        if view == "magic-klu" and "Using KLU" not in (result.folder / "run.log").read_text(errors="replace"):
            raise CompareError(f"{result.folder}/run.log: the magic-klu run did not use KLU")
        row = {"cell": cell, "corner": corner.name, "temp_c": corner.temp, "view": view,
               "vout_v": result.figure("vout"), "wall_s": result.wall_s}
        row.update({key: result.use(name) for key, name in USAGE.items()})
        row["equations"], row["timepoints"] = int(row["equations"]), int(row["timepoints"])
        rows.append({key: row[key] for key in COLUMNS})
    write_results(results_path, rows)
    print(table(rows), flush=True)
    print(f"results in {results_path}", flush=True)

    # judge what was written
    return judge(read_results(results_path), cell, [(corner.name, corner.temp) for corner in resolved])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m argrectsizer.compare",
                                     description="Compare VOUT of the reduced netlist with Magic's extracted netlist.")
    parser.add_argument("--cell", required=True, help="cell name, for example rect900_gb")
    parser.add_argument("--point", nargs="+", default=["tt:27"], metavar="CORNER:TEMP",
                        help="corners and temperatures, for example tt:27 ss:-40 ff:85 (default tt:27)")
    parser.add_argument("--views", nargs="+", default=["magic-klu", "reduced"], choices=tuple(NETLISTS),
                        help="runs to make (default magic-klu reduced)")
    parser.add_argument("--workers", type=int, default=ngspice.default_workers(),
                        help="ngspice runs at once (default %(default)s)")
    parser.add_argument("--out", default="build/compare", help="folder of the runs and results.csv")
    parser.add_argument("--limits", default=str(corners.LIMITS), help="limits file holding the corners")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error(f"--workers: {options.workers} is below 1")

    try:
        verdict = compare(options.cell, options.point, list(dict.fromkeys(options.views)), options.workers,
                          options.out, options.limits)
    except (CompareError, CornerError, NgspiceError) as error:
        print(f"compare: {error}", file=sys.stderr, flush=True)
        return 1
    except Exception as error:
        # A crash must never read as a pass, so it ends the run like a failed comparison
        print(f"compare: internal error, {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    print(verdict, flush=True)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())

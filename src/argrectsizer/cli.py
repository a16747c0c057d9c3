"""Command line"""

import argparse
import importlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

from . import __version__, design as designs, netlist
from .bench import BenchError
from .corners import CornerError
from .design import DesignError
from .ngspice import NgspiceError
from .request import RequestError

LATER = ("size", "views")


class Refusal(Exception):
    """An error that ends the command with one line and status 2."""


def project_root():
    here = Path.cwd().resolve()
    for folder in (here, *here.parents, Path(__file__).resolve().parents[2]):
        if (folder / "pyproject.toml").is_file() and (folder / "src" / "argrectsizer").is_dir():
            return folder
    raise Refusal(f"signoff: no argrectsizer project found at or above {here}")


def layout_module():
    # Import on demand so that the other subcommands work without the layout generator
    try:
        return importlib.import_module("argrectsizer.layout.assembly")
    except ModuleNotFoundError as error:
        if not (error.name or "").startswith("argrectsizer.layout"):
            raise
        raise Refusal(f"layout: the layout generator is not available ({error.name} is missing)") from None


def outputs(out, name):
    out = Path(out)
    return {"netlist": out / "netlist" / f"{name}.spice", "gds": out / "gds" / f"{name}.gds",
            "pins": out / "pins" / f"{name}.json"}


def run_netlist(arguments):
    design = designs.load(arguments.design)
    text = netlist.render(design, arguments.design)
    path = outputs(arguments.out, design.name)["netlist"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
    return 0


def run_layout(arguments):
    # check and draw everything before the first folder is made
    design = designs.load(arguments.design)
    text = netlist.render(design, arguments.design)
    assembly = layout_module()
    layout, pins = assembly.build(design)

    # write the GDS, the schematic and the pin map
    paths = outputs(arguments.out, design.name)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(paths["gds"]))
    paths["netlist"].write_text(text)
    paths["pins"].write_text(json.dumps(pins, indent=2) + "\n")
    for key in ("netlist", "gds", "pins"):
        print(f"wrote {paths[key]}")
    print(f"core {pins['width_um']:g} um wide and {pins['height_um']:g} um high")
    return 0


def run_bench(arguments):
    from . import bench, corners, wells

    design = designs.load(arguments.design)

    netlist_path = Path(arguments.netlist or f"build/reduced/{design.name}.spice")

    # write the sign-off deck alone, once its junction lines are found in the netlist that it will simulate
    if arguments.decks:
        # only a cell with a deep n-well has junction lines, which land on the body terminals of the netlist
        wells_netlist = None
        if wells.junctions(design):
            if not netlist_path.is_file():
                raise BenchError(f"{netlist_path}: missing, and the deck's junctions land on its body terminals")
            wells_netlist = netlist_path
        deck = bench.steady(design, source=arguments.design, netlist=wells_netlist)
        bench.check_junctions(deck, design, netlist_path)
        folder = Path(arguments.decks)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "steady.sp"
        path.write_text(deck)
        print(f"wrote {path}")
        return 0

    # run steady at every corner and temperature on the tool's own decks
    points = [corners.corner(name, temp) for name in arguments.corners for temp in arguments.temps]
    rows = bench.run_points(design, netlist_path, points, Path(arguments.out) / design.name, arguments.workers)
    table = bench.table(rows)
    out = Path(arguments.out) / design.name
    (out / "steady.md").write_text(table + "\n")
    bench.write_csv(out / "steady.csv", rows)
    print(table)
    print(f"wrote {out / 'steady.csv'} and {out / 'steady.md'}")
    return 0


def run_signoff(arguments):
    command = shutil.which("signoff")
    if command is None:
        raise Refusal("signoff: the signoff command is not on PATH")
    root = project_root()
    if not (root / arguments.config).is_file():
        raise Refusal(f"signoff: no config {arguments.config} in {root}")
    return subprocess.run([command, "run", arguments.config], cwd=root).returncode


def run_later(arguments):
    print(f"argrectsizer: {arguments.command} is not part of release {__version__}", file=sys.stderr)
    return 2


def parser():
    top = argparse.ArgumentParser(prog="argrectsizer", description="Dickson RF rectifiers on SKY130")
    top.add_argument("--version", action="version", version=f"argrectsizer {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    layout = commands.add_parser("layout", help="write the schematic, GDS and pin map of a design")
    layout.add_argument("design", metavar="DESIGN")
    layout.add_argument("--out", default="build")
    layout.set_defaults(run=run_layout)

    schematic = commands.add_parser("netlist", help="write the schematic netlist of a design")
    schematic.add_argument("design", metavar="DESIGN")
    schematic.add_argument("--out", default="build")
    schematic.set_defaults(run=run_netlist)

    steady = commands.add_parser("bench", help="run the steady bench of a design, or write its sign-off deck")
    steady.add_argument("design", metavar="DESIGN")
    steady.add_argument("--decks", metavar="FOLDER", help="only write the sign-off deck into FOLDER")
    steady.add_argument("--netlist", help="netlist of the cell, which the deck's junction nodes are held to "
                                          "(default build/reduced/NAME.spice)")
    steady.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"])
    steady.add_argument("--temps", nargs="+", type=float, default=[-40.0, 27.0, 85.0])
    steady.add_argument("--workers", type=int, default=None)
    steady.add_argument("--out", default="build/bench")
    steady.set_defaults(run=run_bench)

    signoff = commands.add_parser("signoff", help="run the signoff flow from the project root")
    signoff.add_argument("--config", default="signoff/rect900.toml")
    signoff.set_defaults(run=run_signoff)

    for name in LATER:
        later = commands.add_parser(name, help="not part of this release", add_help=False)
        later.set_defaults(run=run_later)
    return top


def main(argv=None):
    # let the subcommands of later releases take any arguments
    top = parser()
    arguments, rest = top.parse_known_args(argv)
    if rest and arguments.command not in LATER:
        top.error(f"unrecognized arguments: {' '.join(rest)}")

    try:
        return arguments.run(arguments)
    except (DesignError, RequestError, Refusal) as error:
        print(f"argrectsizer: {error}", file=sys.stderr)
        return 2
    except (BenchError, CornerError, NgspiceError) as error:
        print(f"argrectsizer: {error}", file=sys.stderr)
        return 1

"""Command line"""

import argparse
import importlib
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

from . import __version__, design as designs, netlist
from .bench import BenchError
from .corners import CornerError
from .design import DesignError
from .firstcut import SIDE_UM, FirstCutError
from .ngspice import NgspiceError
from .optimize import StudyError
from .request import PCE_PCT, SIDE_UM as SIDE_LIMIT_UM, RequestError

LATER = ("views",)

# the square that size fills lies this far inside the request's side
SIDE_MARGIN_UM = SIDE_LIMIT_UM - SIDE_UM

# options whose value is a comma list that may start with a minus sign
LISTS = ("--corners", "--temps")


class Refusal(Exception):
    """An error that ends the command with one line and status 2."""


class Parser(argparse.ArgumentParser):
    """argparse with its errors in one line, as every other refusal of the tool."""

    def error(self, message):
        self.exit(2, f"argrectsizer: {message} (see {self.prog} -h)\n")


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


def beside(gds):
    """The schematic and pin map written beside a GDS that layout -o names."""
    gds = Path(gds)
    if gds.suffix != ".gds":
        raise Refusal(f"-o: {gds} does not end in .gds")
    if gds.is_dir():
        raise Refusal(f"-o: {gds} is a folder")
    if not gds.parent.is_dir():
        raise Refusal(f"-o: folder {gds.parent} does not exist")
    return {"netlist": gds.with_suffix(".spice"), "gds": gds, "pins": gds.with_suffix(".pins.json")}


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
    paths = beside(arguments.gds) if arguments.gds else outputs(arguments.out, design.name)
    if Path(arguments.design).resolve() in {path.resolve() for path in paths.values()}:
        option = f"-o: {arguments.gds}" if arguments.gds else f"--out: {arguments.out}"
        raise Refusal(f"{option} would write over the design file {arguments.design}")
    text = netlist.render(design, arguments.design)
    assembly = layout_module()
    layout, pins = assembly.build(design)

    # write the GDS, the schematic and the pin map
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(paths["gds"]))
    paths["netlist"].write_text(text)
    paths["pins"].write_text(json.dumps(pins, indent=2) + "\n")
    for key in ("netlist", "gds", "pins"):
        print(f"wrote {paths[key]}")
    print(f"core {pins['width_um']:g} um wide and {pins['height_um']:g} um high")
    return 0


def entries(text, option):
    """The entries of a comma list, such as tt,ss or -40,27,85; an empty entry is refused."""
    items = [item.strip() for item in text.split(",")]
    for index, item in enumerate(items, 1):
        if not item:
            raise Refusal(f"{option}: entry {index} of {text!r} is empty")
    return items


def corner_names(text):
    from . import corners

    known = corners.load()
    names = list(dict.fromkeys(entries(text, "--corners")))
    for name in names:
        if name not in known:
            raise Refusal(f"--corners: {name!r} is no corner of the limits (known: {', '.join(known)})")
    return names


def temperatures(text):
    from .corners import TEMP_RANGE_C

    low, high = TEMP_RANGE_C
    values = []
    for item in entries(text, "--temps"):
        try:
            value = float(item)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Refusal(f"--temps: {item!r} in {text!r} is not a temperature in C")
        if not low <= value <= high:
            raise Refusal(f"--temps: {item!r} in {text!r} lies outside {low:g} to {high:g} C, the range that the "
                          f"tool runs the kit's models in")
        values.append(value)
    return list(dict.fromkeys(values))


def band_design(design, text):
    """The design with its request's band moved to text, and the suffix of its deck (24 for 2.4 GHz): the GHz in
    digits without the point. The request's own check judges the band."""
    import copy

    from .request import Request, format_value, parse_value

    moved = copy.deepcopy(design)
    moved.request = dict(moved.request, freq=format_value(parse_value(text, "--band")))
    try:
        freq = Request.from_dict(moved.request).freq
    except RequestError as error:
        raise Refusal(f"--band: {text!r}: {error}") from None
    suffix = f"{freq / 1e9:g}".replace(".", "")
    if not suffix.isdigit():
        raise Refusal(f"--band: {text!r} gives no deck name of GHz digits (steady{suffix}.sp)")
    return moved, suffix


def bands(design, arguments):
    """Each --band as its moved design by deck name, refused before any deck is written or run."""
    texts = arguments.band or ()
    for name in ("band", "twin"):
        if getattr(arguments, name) and not arguments.decks:
            raise Refusal(f"--{name}: only writes a deck, so it needs --decks")
    moved = {}
    for text in texts:
        design_at, suffix = band_design(design, text)
        if f"steady{suffix}" in moved:
            raise Refusal(f"--band: {text!r} gives steady{suffix}.sp again")
        moved[f"steady{suffix}"] = (text, design_at)
    return moved


def run_bench(arguments):
    from . import bench, corners, wells

    design = designs.load(arguments.design)
    names = corner_names(arguments.corners)
    temps = temperatures(arguments.temps)
    moved = bands(design, arguments)
    if arguments.workers is not None and arguments.workers < 1:
        raise Refusal(f"workers: {arguments.workers} is below 1")

    # a given netlist, else the reduced netlist of make reduced, else the design's schematic
    default = Path(f"build/reduced/{design.name}.spice")
    netlist_path = Path(arguments.netlist) if arguments.netlist else default
    kind = "extracted"
    if not arguments.netlist and not default.is_file() and not arguments.decks:
        kind = "schematic"
    elif netlist_path.is_file():
        kind = bench.netlist_kind(netlist_path)
        try:
            bench.check_source(design, netlist_path)
        except BenchError as error:
            raise Refusal(str(error)) from None

    # write the sign-off deck alone, once its junction lines are found in the netlist that it will simulate
    if arguments.decks:
        # only a cell with a deep n-well has junction lines, which land on the body terminals of the netlist
        wells_netlist = None
        if wells.junctions(design):
            if not netlist_path.is_file():
                raise BenchError(f"{netlist_path}: missing, and the deck's junctions land on its body terminals")
            wells_netlist = netlist_path
        decks = {"steady": bench.steady(design, source=arguments.design, netlist=wells_netlist),
                 "tran": bench.tran(design, source=arguments.design, netlist=wells_netlist)}
        for deck in decks.values():
            bench.check_junctions(deck, design, netlist_path)

        # the sense deck of row margin, with the traditional twin of equal size
        if arguments.twin:
            twin = designs.load(arguments.twin)
            decks["sense"] = bench.sense(design, twin, source=f"{arguments.design} and {arguments.twin}",
                                         netlists={design.name: wells_netlist} if wells_netlist else None)
            bench.check_sense_junctions(decks["sense"], design, netlist_path)
            try:
                bench.same_size(design, twin)
            except BenchError as error:
                print(f"argrectsizer: warning: {error}, so the sense deck runs nothing and row margin fails",
                      file=sys.stderr)

        # the steady deck again in each other band, with the band as its only change
        for name, (text, design_at) in moved.items():
            decks[name] = bench.steady(design_at, source=f"{arguments.design} at {text} Hz", netlist=wells_netlist)
            bench.check_junctions(decks[name], design_at, netlist_path)
        folder = Path(arguments.decks)
        folder.mkdir(parents=True, exist_ok=True)
        for name, deck in decks.items():
            path = folder / f"{name}.sp"
            path.write_text(deck)
            print(f"wrote {path}")
        return 0

    # run steady at every corner and temperature on the tool's own decks
    out = Path(arguments.out) / design.name
    out.mkdir(parents=True, exist_ok=True)
    if kind == "schematic":
        netlist_path = netlist.write(design, out / f"{design.name}.schematic.spice", arguments.design)
        print(f"no {default}, so the bench runs the schematic {netlist_path}")
    points = [corners.corner(name, temp) for name in names for temp in temps]
    rows = bench.run_points(design, netlist_path, points, out, arguments.workers, kind)
    table = bench.table(rows, f"steady bench of {design.name} on its {kind} netlist {netlist_path}")
    (out / "steady.md").write_text(table + "\n")
    bench.write_csv(out / "steady.csv", rows)
    print(table)
    print(f"wrote {out / 'steady.csv'} and {out / 'steady.md'}")
    return 0


def run_size(arguments):
    from . import corners, firstcut
    from .request import Request, parse_value

    # check the whole request and the output before the first run
    request = Request(load=arguments.load, vout=arguments.vout, freq=arguments.freq, cload=arguments.cload,
                      amplitude=arguments.amplitude, variant=arguments.variant, stages=arguments.stages,
                      pce=arguments.pce, side=arguments.side)
    out = Path(arguments.out)
    if out.suffix != ".json":
        raise Refusal(f"out: {out} does not end in .json")
    if not out.parent.is_dir():
        raise Refusal(f"out: folder {out.parent} does not exist")
    if out.is_dir():
        raise Refusal(f"out: {out} is a folder")
    name = arguments.name or out.stem
    if not designs.NAME.fullmatch(name):
        raise Refusal(f"name: {name!r} is not a SPICE identifier (letters, digits and _, not starting with a digit)")
    # the cell fills a square a little inside the rows width and height, as the reference does
    side = request.side - SIDE_MARGIN_UM
    if side <= 0:
        raise Refusal(f"side: {arguments.side!r} leaves no square inside the {SIDE_MARGIN_UM:g} um margin")
    limits = Path(arguments.limits) if arguments.limits else corners.LIMITS
    if not limits.is_file():
        raise Refusal(f"limits: no file {limits}")
    # the study holds --pce at every temperature of row pce
    try:
        pce_temps = corners.row_temperatures("pce", limits)
    except CornerError as error:
        raise Refusal(f"limits: {error}") from None
    if arguments.workers is not None and arguments.workers < 1:
        raise Refusal(f"workers: {arguments.workers} is below 1")

    if not 0 <= arguments.seed < 2 ** 32:
        raise Refusal(f"seed: {arguments.seed} is not a whole number from 0 to 2**32 - 1")
    for option in ("trials", "batch"):
        if getattr(arguments, option) < (0 if option == "trials" else 1):
            raise Refusal(f"{option}: {getattr(arguments, option)} is below {0 if option == 'trials' else 1}")
    guard = parse_value(arguments.guard, "guard")
    if guard < 0:
        raise Refusal(f"guard: {arguments.guard!r} must be a voltage of at least 0 V")
    study = Path(arguments.study) if arguments.study else Path("build/study") / name
    if arguments.trials and (study / "journal.log").exists():
        raise Refusal(f"study: {study / 'journal.log'} holds a study already; remove {study} or give another --study")

    made = firstcut.cut(request, name, limits, side, arguments.runs, arguments.workers, command_line(arguments))
    print(firstcut.report(made, request))

    # an auto count with a corner point that no L reaches is written, then stops before any refinement
    stop = firstcut.stop_line(made, request)
    if stop or not arguments.trials:
        designs.save(made.design, out)
        print(f"wrote {out}")
        if stop:
            raise Refusal(stop)
        return 0
    return refine(arguments, request, made, name, limits, side, guard, study, out, pce_temps)


def refine(arguments, request, made, name, limits, side, guard, study, out, pce_temps):
    from . import firstcut, optimize

    study.mkdir(parents=True, exist_ok=True)
    designs.save(made.design, study / "firstcut.json")
    print(f"wrote the first cut to {study / 'firstcut.json'}")
    settings = optimize.Settings(name, request, request.short_variant,
                                 optimize.stage_range(made.n0, request.stages), side, limits,
                                 trials=arguments.trials, batch=arguments.batch, seed=arguments.seed,
                                 guard_v=guard, pce_points=optimize.slow_points(pce_temps),
                                 first=optimize.first_candidate(made))
    print(f"study of {arguments.trials} trials in batches of {arguments.batch}, seed {arguments.seed}, stages "
          f"{settings.stages[0]} to {settings.stages[1]}, in {study}")
    refined = optimize.refine(settings, study, firstcut.corner_points(limits), arguments.workers,
                              command_line(arguments), cache=study.parent / "cache")
    if refined.verified:
        table = optimize.verification_table(refined)
        (study / "verify.md").write_text(table + "\n")
        print(table)
    print(f"wrote {study / 'trials.csv'}; the study took {refined.cpu_s / 3600:.2f} CPU hours, "
          f"{refined.wall_s / 60:.1f} minutes on {refined.workers} workers")
    designs.save(refined.design, out)
    print(f"wrote {out}")
    if refined.stop:
        raise Refusal(refined.stop)
    return 0


def command_line(arguments):
    """The arguments of size that set the cut, as they would be typed."""
    from .request import parse_value

    words = [f"--load {arguments.load}", f"--vout {arguments.vout}", f"--freq {arguments.freq}",
             f"--cload {arguments.cload}", f"--amplitude {arguments.amplitude}", f"--variant {arguments.variant}",
             f"--stages {arguments.stages}"]
    if parse_value(arguments.side) != SIDE_LIMIT_UM:
        words.append(f"--side {arguments.side}")
    if parse_value(arguments.pce) != PCE_PCT:
        words.append(f"--pce {arguments.pce}")
    if arguments.limits:
        words.append(f"--limits {arguments.limits}")
    words += [f"--trials {arguments.trials}"]
    if arguments.trials:
        words += [f"--seed {arguments.seed}", f"--batch {arguments.batch}", f"--guard {arguments.guard}"]
    return " ".join(words)


def run_signoff(arguments):
    from . import retarget

    command = shutil.which("signoff")
    if command is None:
        raise Refusal("signoff: the signoff command is not on PATH")

    # a design of your own, judged against its own request
    if arguments.stem:
        try:
            return retarget.run(arguments.stem, arguments.only)
        except retarget.RetargetError as error:
            raise Refusal(str(error)) from None
    root = project_root()
    if not (root / arguments.config).is_file():
        raise Refusal(f"signoff: no config {arguments.config} in {root}")
    extra = ["--only", arguments.only] if arguments.only else []
    return subprocess.run([command, "run", arguments.config, *extra], cwd=root).returncode


def run_later(arguments):
    print(f"argrectsizer: {arguments.command} is not part of release {__version__}", file=sys.stderr)
    return 2


def parser():
    top = Parser(prog="argrectsizer", description="Dickson RF rectifiers on SKY130")
    top.add_argument("--version", action="version", version=f"argrectsizer {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    layout = commands.add_parser("layout", help="write the schematic, GDS and pin map of a design")
    layout.add_argument("design", metavar="DESIGN")
    where = layout.add_mutually_exclusive_group()
    where.add_argument("-o", dest="gds", metavar="FILE.gds",
                       help="the GDS to write, with FILE.spice and FILE.pins.json beside it")
    where.add_argument("--out", default="build", metavar="FOLDER",
                       help="write FOLDER/gds, FOLDER/netlist and FOLDER/pins instead (default build)")
    layout.set_defaults(run=run_layout)

    schematic = commands.add_parser("netlist", help="write the schematic netlist of a design")
    schematic.add_argument("design", metavar="DESIGN")
    schematic.add_argument("--out", default="build")
    schematic.set_defaults(run=run_netlist)

    steady = commands.add_parser("bench", help="run the steady bench of a design, or write its sign-off deck")
    steady.add_argument("design", metavar="DESIGN")
    steady.add_argument("--decks", metavar="FOLDER", help="only write the sign-off decks (steady, tran) into FOLDER")
    steady.add_argument("--band", action="append", metavar="FREQ",
                        help="with --decks, also write the steady deck at FREQ as steadyNN.sp, NN its GHz without "
                             "the point (2.4e9 gives steady24.sp); may be given more than once")
    steady.add_argument("--twin", metavar="DESIGN",
                        help="with --decks, also write the sense deck of DESIGN's traditional twin of equal size")
    steady.add_argument("--netlist", help="netlist of the cell, which the deck's junction nodes are held to "
                                          "(default build/reduced/NAME.spice)")
    steady.add_argument("--corners", default="tt,ss,ff,sf,fs", help="comma list of corners (default tt,ss,ff,sf,fs)")
    steady.add_argument("--temps", default="-40,27,85", help="comma list of temperatures in C (default -40,27,85)")
    steady.add_argument("--workers", type=int, default=None)
    steady.add_argument("--out", default="build/bench")
    steady.set_defaults(run=run_bench)

    size = commands.add_parser("size", help="size a request: first cut, then a study on the extracted layout")
    size.add_argument("--load", required=True, help="load resistance, such as 400k")
    size.add_argument("--vout", required=True, help="output voltage to reach, such as 1.2")
    size.add_argument("--freq", required=True, help="RF frequency, such as 900e6 or 900meg")
    size.add_argument("--cload", default="10p", help="load capacitance (default 10p)")
    size.add_argument("--amplitude", default="0.65", help="RF amplitude in V peak (default 0.65)")
    size.add_argument("--variant", default="gate-bulk", help="traditional, gate-bulk or dc-bulk (default gate-bulk)")
    size.add_argument("--stages", default="auto", help="stage count, or auto (default)")
    size.add_argument("-o", "--out", required=True, help="design file to write (.json); its folder must exist")
    size.add_argument("--name", help="cell name (default the output file's stem)")
    size.add_argument("--side", default=f"{SIDE_LIMIT_UM:g}",
                      help=f"most width and height of the core in um, rows width and height (default "
                           f"{SIDE_LIMIT_UM:g}); the cell fills a square {SIDE_MARGIN_UM:g} um smaller")
    size.add_argument("--pce", default=f"{PCE_PCT:g}",
                      help=f"least power conversion efficiency in %% at every corner and temperature of row pce, "
                           f"which the study holds at the slow corners (default {PCE_PCT:g})")
    size.add_argument("--limits", default=None,
                      help="limits file whose corners and row vout temperatures the cut checks "
                           "(default the packaged copy of rect900's)")
    size.add_argument("--runs", help="folder to keep the threshold runs in (default a temporary folder)")
    size.add_argument("--workers", type=int, default=None,
                      help="runs at once (default min(4, cores)); the trials do not depend on it")
    size.add_argument("--trials", type=int, default=120,
                      help="trials of the refinement study on the extracted layout (default 120; 0 writes the "
                           "first cut alone)")
    size.add_argument("--seed", type=int, default=1, help="seed of the study's sampler (default 1)")
    size.add_argument("--batch", type=int, default=4, help="trials asked for at once (default 4)")
    size.add_argument("--guard", default="20m", help="VOUT above the target that a trial must reach (default 20m)")
    size.add_argument("--study", help="folder of the study's journal, trials and table (default build/study/NAME)")
    size.set_defaults(run=run_size)

    signoff = commands.add_parser("signoff", help="sign off a design of your own against its request, or the "
                                                  "project's rect900 without STEM")
    signoff.add_argument("stem", nargs="?", metavar="STEM",
                         help="what layout -o STEM.gds wrote, beside the design file STEM.json of size")
    signoff.add_argument("--only", help="checks or groups for signoff run, with commas between them")
    signoff.add_argument("--config", default="signoff/rect900.toml",
                         help="the project's configuration, without STEM (default signoff/rect900.toml)")
    signoff.set_defaults(run=run_signoff)

    for name in LATER:
        later = commands.add_parser(name, help="not part of this release", add_help=False)
        later.set_defaults(run=run_later)
    return top


def option_words(top):
    """The long options that take a value, and every option word, of all subcommands."""
    valued, known = set(), set()
    for action in top._actions:
        for command in getattr(action, "choices", None) or {}:
            for option in action.choices[command]._actions:
                known.update(option.option_strings)
                if option.nargs != 0:
                    valued.update(word for word in option.option_strings if word.startswith("--"))
    return valued, known


def joined(argv, top=None):
    """The words of a command line with a value that starts with a minus sign joined to its option.

    argparse takes a word that starts with a minus sign for an option unless it looks like a plain number, so
    --temps -40,27,85 and --freq -9e8 would lose their values and end in the usage text. The word after
    --corners and --temps is always their value."""
    valued, known = option_words(top or parser())
    words, joined_words = list(argv), []
    while words:
        word = words.pop(0)
        if words and (word in LISTS or (word in valued and words[0].startswith("-") and words[0] not in known
                                        and words[0] != "--")):
            word = f"{word}={words.pop(0)}"
        joined_words.append(word)
    return joined_words


def main(argv=None):
    # let the subcommands of later releases take any arguments
    top = parser()
    arguments, rest = top.parse_known_args(joined(sys.argv[1:] if argv is None else argv, top))
    if rest and arguments.command not in LATER:
        top.error(f"unrecognized arguments: {' '.join(rest)}")

    try:
        return arguments.run(arguments)
    except (DesignError, RequestError, Refusal) as error:
        print(f"argrectsizer: {error}", file=sys.stderr)
        return 2
    except (BenchError, CornerError, NgspiceError, FirstCutError, StudyError) as error:
        print(f"argrectsizer: {error}", file=sys.stderr)
        return 1

"""Sign-off of a design of one's own"""

import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import __version__, bench, corners, design as designs, reduce, startup, wells
from .request import Request, RequestError

PORTS = "RF VOUT VSS"
# the p-well junction card of the junction lines lies outside the combined library
JUNCTION_CARD = "$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/" \
                "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice"

# rows of the reference limits that a design of one's own leaves out, and why
LEFT_OUT = {
    "margin": "it compares the design with a traditional twin of equal size, which a design of one's own lacks",
    "pce_tt": "a stretch row of the reference",
    "vout_24": "a stretch row in another band, which needs the 2.4 GHz benches",
    "pce_24": "a stretch row in another band, which needs the 2.4 GHz benches",
    "margin_24": "a stretch row in another band, which needs a traditional twin and the 2.4 GHz benches",
    "t90_24": "a stretch row in another band, which needs the 2.4 GHz benches",
}


class RetargetError(ValueError):
    """A stem that can't be signed off, in one line."""


@dataclass(frozen=True)
class Stem:
    """The files that size and layout -o wrote for a stem, and those that signoff STEM writes beside them."""

    path: Path

    def file(self, suffix):
        return self.path.parent / f"{self.path.name}{suffix}"

    @property
    def design(self):
        return self.file(".json")

    @property
    def gds(self):
        return self.file(".gds")

    @property
    def schematic(self):
        return self.file(".spice")

    @property
    def limits(self):
        return self.file(".limits.toml")

    @property
    def config(self):
        return self.file(".toml")

    @property
    def extracted(self):
        return self.file(".extracted")

    @property
    def reduced(self):
        return self.file(".reduced.spice")

    @property
    def benches(self):
        return self.file(".benches")

    @property
    def signoff(self):
        return self.file(".signoff")


def _number(value):
    return f"{value:.6g}"


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return str(int(value)) if float(value).is_integer() else _number(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml(item)}" for key, item in value.items()) + "}"
    raise RetargetError(f"limits: can't write {value!r}")


def rows(cell, request, benches, reference=corners.LIMITS):
    """The rows of a design's own limits and the rows left out with their reasons.

    The temperatures of rows vout and pce are those of the reference limits; a row whose bench is not in
    benches is left out."""
    temps = {name: [int(temp) if temp.is_integer() else temp for temp in corners.row_temperatures(name, reference)]
             for name in ("vout", "pce")}
    amplitude = f"{request.amplitude:g} V peak input"
    written = [
        ("steady", {"name": "vout", "figure": "steady.vout", "min": request.vout, "unit": "V", "cell": cell,
                    "about": f"output at {amplitude}", "at": {"temp": temps["vout"]}}),
        ("steady", {"name": "pce", "figure": "steady.pce", "min": request.pce, "unit": "%", "cell": cell,
                    "about": f"power conversion efficiency at {amplitude}", "at": {"temp": temps["pce"]}}),
        ("tran", {"name": "t90", "figure": "tran.t90_us", "max": startup.LIMIT_US, "unit": "us", "cell": cell,
                  "about": "time from zero to 90 % of the final output"}),
        (None, {"name": "width", "figure": f"{cell}.width_um", "max": request.side, "unit": "um",
                "about": "core width"}),
        (None, {"name": "height", "figure": f"{cell}.height_um", "max": request.side, "unit": "um",
                "about": "core height"}),
    ]
    kept = [row for bench_name, row in written if bench_name is None or bench_name in benches]
    left = [(row["name"], f"its bench {bench_name} is not in the configuration") for bench_name, row in written
            if bench_name is not None and bench_name not in benches]
    return kept, left + list(LEFT_OUT.items())


def limits_text(cell, request, benches, reference=corners.LIMITS):
    """A limits file of the design's own request: the reference's corners with the target as their vdd."""
    kept, left = rows(cell, request, benches, reference)
    lines = [f"# {cell}: {request.freq / 1e6:g} MHz sine of {request.amplitude:g} V peak at RF, "
             f"{request.load:g} Ohm in parallel with {request.cload:g} F on VOUT, written by argrectsizer "
             f"{__version__} signoff from the design file's request",
             'kind = "analog"', 'kit = "sky130"', ""]
    for corner in corners.load(reference).values():
        lines += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {_toml(request.vout)}", f"temp = {_toml(corner.temp)}"]
        if corner.res != "typical":
            lines += [f'res = "{corner.res}"', f'cap = "{corner.cap}"']
        lines.append("")
    for row in kept:
        lines.append("[[spec]]")
        lines += [f"{key} = {_toml(value)}" for key, value in row.items()]
        lines.append("")
    lines.append("# rows of the reference left out:")
    lines += [f"#   {name}: {reason}" for name, reason in left]
    return "\n".join(lines) + "\n"


CONFIG = """# {cell}: signed off against its own request, written by argrectsizer {version} signoff
include = "{limits}"
name = "{cell}"

# extraction runs with reduced="" so that Magic's netlist is written before the reduced one exists
[vars]
reduced = "{reduced}"

[library]
cells = ["{cell}"]
layout = "{gds}"
schematic = "{schematic}"
extracted = "$reduced"

[[cell]]
name = "{cell}"
ports = "{ports}"
parasitics = "rc"
"""


def config_text(stem, cell, decks, python=None):
    """The configuration of a stem, with paths relative to the stem's folder, from which signoff runs."""
    python = shlex.quote(python or sys.executable)
    name = stem.path.name
    text = CONFIG.format(cell=cell, version=__version__, limits=stem.limits.name, reduced=stem.reduced.name,
                         gds=stem.gds.name, schematic=stem.schematic.name, ports=PORTS)
    if "steady" in decks or "tran" in decks:
        text += f'\n[spice]\ninclude = ["{JUNCTION_CARD}"]\n'
    posts = {"steady": f'{python} -m argrectsizer.power "$SIGNOFF_DIR" && '
                       f'{python} -m argrectsizer.wells "$SIGNOFF_DIR"',
             "tran": f'{python} -m argrectsizer.startup "$SIGNOFF_DIR"'}
    for bench_name in decks:
        post = posts[bench_name].replace("\\", "\\\\").replace('"', '\\"')
        text += (f'\n[[bench]]\nname = "{bench_name}"\ndeck = "{name}.benches/{bench_name}.sp"\n'
                 f'post = "{post}"\n')
    return text


def check_stem(stem):
    """The design of a stem, after its design file, GDS and schematic are found and its request reads."""
    for path in (stem.design, stem.gds, stem.schematic):
        if not path.is_file():
            raise RetargetError(f"signoff: {path} is missing")
    built = designs.load(stem.design)
    try:
        request = Request.from_dict(built.request)
    except RequestError as error:
        raise RetargetError(f"signoff: {stem.design}: request: {error}") from None
    return built, request


def write(stem, built, request, decks=("steady", "tran"), python=None):
    """The limits file and the configuration of a stem; returns the rows left out with their reasons."""
    text = limits_text(built.name, request, decks)
    stem.limits.write_text(text)
    config = config_text(stem, built.name, decks, python)
    _, left = rows(built.name, request, decks)
    config += "\n# rows of the reference left out:\n" + "".join(f"#   {name}: {reason}\n" for name, reason in left)
    stem.config.write_text(config)
    return left


def extract(stem, built, report=print):
    """Magic's netlist of the stem's layout from signoff extract, and the reduced netlist beside it."""
    command = shutil.which("signoff")
    if command is None:
        raise RetargetError("signoff: the signoff command is not on PATH")
    folder = stem.path.parent
    report(f"extracting {built.name} with signoff extract")
    done = subprocess.run([command, "extract", "-D", "reduced=", "--out", stem.file(".extract").name, "--to",
                           stem.extracted.name, stem.config.name, built.name], cwd=folder,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace")
    extracted = stem.extracted / f"{built.name}.spice"
    if done.returncode != 0 or not extracted.is_file():
        last = (done.stdout.strip().splitlines() or ["no output"])[-1]
        raise RetargetError(f"signoff extract of {built.name}: exit {done.returncode} ({last.strip()})")
    try:
        reduce.write(extracted, stem.schematic, stem.reduced)
    except (reduce.ReduceError, ValueError) as error:
        raise RetargetError(f"reduce {built.name}: {error}") from None
    report(f"wrote {stem.reduced}")


def write_decks(stem, built, decks=("steady", "tran"), source=None):
    """The bench decks of the stem's design, with their junction lines on its reduced netlist."""
    stem.benches.mkdir(exist_ok=True)
    wells_netlist = stem.reduced if wells.junctions(built) else None
    makers = {"steady": bench.steady, "tran": bench.tran}
    for bench_name in decks:
        deck = makers[bench_name](built, source=source or str(stem.design), netlist=wells_netlist)
        try:
            bench.check_junctions(deck, built, stem.reduced)
        except bench.BenchError as error:
            raise RetargetError(str(error)) from None
        (stem.benches / f"{bench_name}.sp").write_text(deck)


def run(stem, only=None, report=print):
    """Write the stem's limits and configuration, extract, reduce and write its decks, then run signoff run on
    it from the stem's folder; returns signoff's exit code."""
    stem = Stem(Path(stem).resolve())
    built, request = check_stem(stem)
    left = write(stem, built, request)
    report(f"wrote {stem.limits} and {stem.config}")
    for name, reason in left:
        report(f"row {name} left out: {reason}")
    extract(stem, built, report)
    write_decks(stem, built)
    report(f"wrote the decks in {stem.benches}")
    command = [shutil.which("signoff") or "signoff", "run", stem.config.name, "--out", stem.signoff.name]
    if only:
        command += ["--only", only]
    return subprocess.run(command, cwd=stem.path.parent).returncode


def read_rows(path):
    """The [[spec]] rows of a limits file by name."""
    with Path(path).open("rb") as file:
        table = tomllib.load(file)
    return {row["name"]: row for row in table.get("spec", [])}

"""Bench decks"""

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import __version__, corners, ngspice, power, sense as search, startup, wells
from .design import digest
from .netlist import ENVIRONMENT, design_digest
from .request import Request, format_value
from .simulation import options, step

# held secant of steady, in windows of RF periods: 270 periods at 900 MHz, and as many more in a higher band as
# its periods are shorter, because the chain charges in about the same time in every band
WINDOW_PERIODS = 270
WINDOW_BAND_HZ = 900e6
MAX_WINDOWS = 100
LOAD_WINDOWS = 3
HOLD_OHM = 1e3
MAX_MOVE_V = 1.0
DRIFT_MV = 1.0

# settling of one held voltage, as fractions of the held current
SETTLE = 0.001
MAX_RATIO = 0.97
RELEASE = 0.005
SECANT = 0.003

# a held voltage beyond reach: the current still falls after this many windows, below this fraction of the target
STUCK_WINDOWS = 8
STUCK_FRACTION = 0.1

# first secant step, from the subthreshold slope of the diodes at 27 C
SUBTHRESHOLD_SLOPE = 1.2
THERMAL_VOLTAGE_V = 0.02585

# run from zero, settled when two windows agree
ZERO_SETTLE_MV = 0.2

# nets that a bench may name: the ports of the cell
PORTS = ("rf", "vout", "0")


class BenchError(ValueError):
    """A bench that can't be written or run, in one line."""


def _number(value):
    return f"{value:.9g}"


def window_periods(freq):
    """RF periods in a window of the held runs: 270 at 900 MHz, in proportion to the band, so that a window and
    a bound of windows cover the same charging of the chain in every band."""
    if isinstance(freq, bool) or not isinstance(freq, (int, float)) or not freq > 0 or freq == float("inf"):
        raise BenchError(f"freq: {freq!r} is not a frequency above 0 Hz")
    return max(1, round(WINDOW_PERIODS * freq / WINDOW_BAND_HZ))


def _common(design, header, source, netlist=None):
    request = Request.from_dict(design.request)
    try:
        junctions = wells.deck(design, netlist)
    except wells.WellError as error:
        raise BenchError(str(error)) from None
    return {"cell": design.name, "version": __version__, "source": source or f"designs/{design.name}.json",
            "header": (header or "").rstrip("\n"), "amplitude": _number(request.amplitude),
            "freq": _number(request.freq),
            "load": _number(request.load), "load_text": format_value(request.load) + "Ohm",
            "cload": _number(request.cload), "cload_text": format_value(request.cload) + "F",
            "options": options(), "step": _number(step(request.freq)), "window_periods": window_periods(request.freq),
            "wells": junctions}


def first_slope(design):
    """VOUT for each e-fold of held current, for the first secant step of steady.

    In subthreshold each of the 2 n diodes drops n_s kT/q more for each e-fold of current, at 27 C."""
    return 2 * design.stages * SUBTHRESHOLD_SLOPE * THERMAL_VOLTAGE_V


def _held(design):
    """The settings of the held secant that steady and tran share."""
    return {"max_windows": MAX_WINDOWS, "settle": _number(SETTLE), "max_ratio": _number(MAX_RATIO),
            "release": _number(RELEASE), "secant": _number(SECANT), "stuck_windows": STUCK_WINDOWS,
            "stuck_fraction": _number(STUCK_FRACTION), "hold_ohm": _number(HOLD_OHM),
            "hold_text": format_value(HOLD_OHM) + "Ohm", "first_slope_v": _number(first_slope(design)),
            "max_move": _number(MAX_MOVE_V)}


def steady(design, header=None, source=None, netlist=None):
    """The steady deck of one design; header and netlist come from signoff unless given.

    The netlist, when given, places each p-well junction on its device's body terminal."""
    return ENVIRONMENT.get_template("steady.sp.j2").render(
        **_common(design, header, source, netlist), **_held(design), load_windows=LOAD_WINDOWS,
        drift_mv=_number(DRIFT_MV))


def tran(design, header=None, source=None, netlist=None):
    """The tran deck of one design: its own held secant for the final VOUT, then a run from zero with the real
    load that stops once VOUT crosses 90 % of it, within the periods that cover row t90's 50 us."""
    return ENVIRONMENT.get_template("tran.sp.j2").render(
        **_common(design, header, source, netlist), **_held(design), fraction=_number(startup.FRACTION), percent=f"{startup.FRACTION * 100:g}",
        zero_periods=startup.limit_periods(Request.from_dict(design.request).freq),
        stop_past_mv=f"{startup.STOP_PAST_MV:g}", stop_past_v=_number(startup.STOP_PAST_MV / 1e3))


def same_size(first, second):
    """Fail unless two designs differ only in their variant and their body nets, as row margin needs."""
    from .design import to_dict

    def sizes(built):
        record = to_dict(built)
        for key in ("name", "variant", "notes", "tool_version", "tie_diode_um"):
            record.pop(key, None)
        record["request"] = {key: value for key, value in record["request"].items() if key != "variant"}
        for device in record["devices"]:
            device.pop("body", None)
            device.pop("tie", None)
        return record

    left, right = sizes(first), sizes(second)
    if left != right:
        keys = sorted(key for key in set(left) | set(right) if left.get(key) != right.get(key))
        raise BenchError(f"{first.name} and {second.name} differ in more than the variant and the body nets "
                         f"({', '.join(keys)})")


SENSE_KEYS = {"gb": search.GATE_BULK, "trad": search.TRADITIONAL}


def sense(gate_bulk, traditional, header=None, source=None, netlists=None):
    """The sense deck of a gate-bulk cell and its traditional twin: the amplitude at which each delivers the
    request's VOUT into its load with VOUT held there, bisected in one transient for both cells.

    netlists maps each cell name to its netlist, on whose body terminals the junction lines land. Twins that
    differ in more than the variant and the body nets get a deck that runs no analysis and says why, so the
    bench fails while a fault that resizes one cell for another row can still write the other decks."""
    try:
        same_size(gate_bulk, traditional)
        mismatch = None
    except BenchError as error:
        mismatch = str(error)
    netlists = netlists or {}
    cells = []
    for built, wanted in ((gate_bulk, "gb"), (traditional, "trad")):
        if built.variant != wanted:
            raise BenchError(f"{built.name}: variant {built.variant}, the sense bench needs {wanted} here")
        key = SENSE_KEYS[wanted]
        ports = {"RF": f"rf_{key}", "VOUT": f"vout_{key}", "VSS": "0"}
        try:
            junctions = wells.deck(built, netlists.get(built.name), instance=f"x{key}", ports=ports)
        except wells.WellError as error:
            raise BenchError(str(error)) from None
        cells.append({"name": built.name, "key": key, "wells": junctions})
    common = _common(gate_bulk, header, source)
    request = Request.from_dict(gate_bulk.request)
    target = request.vout / request.load
    return ENVIRONMENT.get_template("sense.sp.j2").render(
        **{name: common[name] for name in ("version", "header", "freq", "cload", "options", "step",
                                           "window_periods", "load_text")},
        source=source or f"designs/{gate_bulk.name}.json and designs/{traditional.name}.json", cells=cells,
        vout_text=f"{request.vout:g}", target=_number(target), hold_ohm=_number(HOLD_OHM),
        hold_text=format_value(HOLD_OHM) + "Ohm", hold_v=_number(request.vout - target * HOLD_OHM),
        low_v=_number(search.LOW_MV / 1000), low_mv=search.LOW_MV, high_mv=search.HIGH_MV, grid_mv=search.GRID_MV,
        max_windows=search.SEARCH_WINDOWS, step_windows=search.STEP_WINDOWS, settle=_number(SETTLE),
        max_ratio=_number(MAX_RATIO), mismatch=mismatch)


def check_sense_junctions(deck, gate_bulk, netlist):
    """Fail unless every junction node of the sense deck is an inner node of the gate-bulk cell's netlist."""
    if not wells.junctions(gate_bulk):
        return 0
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing, so the junction nodes of the deck can't be checked")
    key = SENSE_KEYS["gb"]
    try:
        return wells.check_nodes(deck, netlist, instance=f"x{key}",
                                 ports={"RF": f"rf_{key}", "VOUT": f"vout_{key}", "VSS": "0"})
    except wells.WellError as error:
        raise BenchError(str(error)) from None


def _windows(name, periods, least, window):
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < least * window or periods % window:
        raise BenchError(f"{name}: {periods!r} is not a whole number of {window}-period windows, at least {least}")
    return periods // window


def from_zero(design, periods, header=None, source=None, least=None, settle_mv=ZERO_SETTLE_MV, netlist=None):
    """A run from every node at 0 V with the real load, window by window until VOUT settles.

    The run stops once two successive window averages of VOUT agree within settle_mv, after at least least
    periods (two windows by default), and prints no vout if that has not happened within periods. Both are whole
    windows of the design's band. Its last window is written as steady writes it."""
    window = window_periods(Request.from_dict(design.request).freq)
    least = 2 * window if least is None else least
    max_windows = _windows("periods", periods, 2, window)
    min_windows = _windows("least", least, 2, window)
    if min_windows > max_windows:
        raise BenchError(f"least: {least} periods is longer than the run of {periods}")
    return ENVIRONMENT.get_template("zero.sp.j2").render(
        **_common(design, header, source, netlist), max_windows=max_windows, min_windows=min_windows,
        settle_mv=_number(settle_mv))


def check_junctions(deck, design, netlist):
    """Fail unless every junction node of a deck is an inner node of the netlist; a cell without wells has none."""
    if not wells.junctions(design):
        return 0
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing, so the junction nodes of the deck can't be checked")
    try:
        return wells.check_nodes(deck, netlist)
    except wells.WellError as error:
        raise BenchError(str(error)) from None


@dataclass
class Steady:
    corner: str
    temp: float
    vout: float
    drift_mv: float
    pin_uw: float
    pin_fft_uw: float
    pce: float
    wall_s: float
    pw_fwd_mv: float = None
    pw_fwd_ua: float = None
    pw_avg_ua: float = None
    netlist: str = "extracted"


def check_source(design, netlist):
    """Fail unless a netlist carries the hash of the design file as it stands."""
    try:
        found = design_digest(netlist)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if found is None:
        raise BenchError(f"{netlist}: carries no design hash, so it can't be matched to the design file of "
                         f"{design.name}; make it again (make reduced)")
    wanted = digest(design)
    if found != wanted:
        raise BenchError(f"{netlist}: made from another design file than {design.name}'s as it stands (design "
                         f"sha256 {found[:12]}, now {wanted[:12]}); make it again (make reduced)")


def netlist_kind(netlist):
    """schematic or extracted, from the title line that the tool wrote."""
    with Path(netlist).open(errors="replace") as file:
        title = file.readline()
    return "schematic" if " schematic," in title else "extracted"


def run_steady(design, netlist, corner, folder):
    """One steady run on the tool's own corner deck, judged as signoff judges it, with the request's target."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing")
    target = replace(corner, vdd=Request.from_dict(design.request).vout)
    header = corners.header(target, f"steady {design.name}") + f'.include "{netlist.resolve()}"\n'
    deck = steady(design, header, netlist=netlist)
    check_junctions(deck, design, netlist)
    result = ngspice.run(deck, folder, usage=())
    if "drift_mv" not in result.figures:
        raise BenchError(f"{folder}/run.log: no vout printed, the held current did not settle on VOUT / load "
                         f"within {MAX_WINDOWS} windows")
    if "vout" not in result.figures:
        raise BenchError(f"{folder}/run.log: no vout printed, VOUT moved by {result.figure('drift_mv'):.3f} mV "
                         f"between the last two windows")
    try:
        measured = power.measure(folder)
    except power.PowerError as error:
        raise BenchError(str(error)) from None
    row = Steady(corner.name, corner.temp, result.figure("vout"), result.figure("drift_mv"),
                 measured.pin_w * 1e6, measured.pin_fft_w * 1e6, measured.pce_pct, result.wall_s)

    # well figures of a cell with a deep n-well
    if wells.junctions(design):
        try:
            found = wells.measure(folder, netlist, deck="deck.sp")
        except wells.WellError as error:
            raise BenchError(str(error)) from None
        row.pw_fwd_mv, row.pw_fwd_ua, row.pw_avg_ua = found.bias_mv, found.current_ua, found.average_ua
    return row


@dataclass
class Tran:
    corner: str
    temp: float
    t90_us: float
    vfinal: float
    wall_s: float
    pw_fwd_mv: float = None
    pw_fwd_ua: float = None


def run_tran(design, netlist, corner, folder):
    """One tran run on the tool's own corner deck, with the request's target as the held start."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing")
    target = replace(corner, vdd=Request.from_dict(design.request).vout)
    header = corners.header(target, f"tran {design.name}") + f'.include "{netlist.resolve()}"\n'
    deck = tran(design, header, netlist=netlist)
    check_junctions(deck, design, netlist)
    result = ngspice.run(deck, folder, usage=())
    if "vfinal" not in result.figures:
        raise BenchError(f"{folder}/run.log: no vfinal printed, the held current did not settle on VOUT / load "
                         f"within {MAX_WINDOWS} windows")
    try:
        found = startup.measure(folder, deck="deck.sp", netlist=netlist)
    except startup.StartupError as error:
        raise BenchError(f"{folder}: {error}") from None
    row = Tran(corner.name, corner.temp, found.t90_us, result.figure("vfinal"), result.wall_s)
    if found.wells is not None:
        row.pw_fwd_mv, row.pw_fwd_ua = found.wells.bias_mv, found.wells.current_ua
    return row


def run_sense(gate_bulk, traditional, netlists, corner, folder):
    """One sense run on the tool's own corner deck; returns each cell's search by its key."""
    paths = {name: Path(path) for name, path in netlists.items()}
    for name in (gate_bulk.name, traditional.name):
        if name not in paths or not paths[name].is_file():
            raise BenchError(f"{paths.get(name, name)}: missing")
    target = replace(corner, vdd=Request.from_dict(gate_bulk.request).vout)
    header = corners.header(target, f"sense {gate_bulk.name} {traditional.name}") + "".join(
        f'.include "{path.resolve()}"\n' for path in paths.values())
    deck = sense(gate_bulk, traditional, header, netlists=paths)
    check_sense_junctions(deck, gate_bulk, paths[gate_bulk.name])
    ngspice.run(deck, folder, usage=())
    try:
        return search.measure(folder)
    except search.SenseError as error:
        raise BenchError(f"{folder}: {error}") from None


COLUMNS = ("netlist", "corner", "temp_c", "vout_v", "drift_mv", "pin_uw", "pin_fft_uw", "pce_pct", "pw_fwd_mv",
           "pw_fwd_ua", "pw_avg_ua", "wall_s")


def run_points(design, netlist, points, out, workers=None, kind="extracted"):
    """steady at every point, four runs at once by default, each in its own folder."""
    points = list(dict.fromkeys(points))
    if not points:
        raise BenchError("no corners to run")
    workers = ngspice.default_workers() if workers is None else workers
    if workers < 1:
        raise BenchError(f"workers: {workers} is below 1")

    def one(corner):
        folder = Path(out) / f"steady_{corner.name}_{corner.temp:g}C"
        ngspice.say(f"start steady {design.name} {corner.name} {corner.temp:g} C, {kind}")
        row = run_steady(design, netlist, corner, folder)
        row.netlist = kind
        ngspice.say(f"done steady {design.name} {corner.name} {corner.temp:g} C, {kind}: VOUT {row.vout:.4f} V, "
                    f"PCE {row.pce:.2f} % in {row.wall_s:.1f} s")
        return row

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, points))


def _optional(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def row_values(row):
    return {"netlist": row.netlist, "corner": row.corner, "temp_c": f"{row.temp:g}", "vout_v": f"{row.vout:.4f}",
            "drift_mv": f"{row.drift_mv:.3f}", "pin_uw": f"{row.pin_uw:.3f}", "pin_fft_uw": f"{row.pin_fft_uw:.3f}",
            "pce_pct": f"{row.pce:.2f}", "pw_fwd_mv": _optional(row.pw_fwd_mv, 1),
            "pw_fwd_ua": _optional(row.pw_fwd_ua, 6), "pw_avg_ua": _optional(row.pw_avg_ua, 6),
            "wall_s": f"{row.wall_s:.1f}"}


def table(rows, title=None):
    heads = ("corner", "temp (C)", "VOUT (V)", "drift (mV)", "Pin (uW)", "Pin FFT (uW)", "PCE (%)",
             "well bias (mV)", "well current (uA)", "well average (uA)", "run (s)")
    lines = ([title, ""] if title else []) + ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row in rows:
        values = row_values(row)
        del values["netlist"]
        lines.append("| " + " | ".join(values.values()) + " |")
    return "\n".join(lines)


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row_values(row))


PROBE = re.compile(r"\b([vi])\(([^)]*)\)", re.I)


def named_nets(deck):
    """Nets that a deck names on its element lines and in its probes, and the nets it precharges.

    The kit junctions of the generated well lines are left out, because check_junctions holds them to the netlist."""
    nets, probes, charged = set(), set(), set()
    junctions = {name.lower() for name, _ in wells.junction_lines(deck)}
    for line, words, control in wells.deck_lines(deck):
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            pass
        elif keyword in (".ic", ".nodeset"):
            charged.update(match[2].strip().lower() for match in PROBE.finditer(line))
        elif not control and keyword in junctions:
            continue
        elif not control and not keyword.startswith("."):
            # an instance names its nodes before its model or value
            if keyword[0] not in "vircx":
                raise BenchError(f"deck line {line.strip()!r}: element {words[0]} is not one a bench uses")
            count = len([word for word in words if "=" not in word]) - 2 if keyword[0] == "x" else 2
            nets.update(word.lower() for word in words[1:1 + count])
        if control or keyword.startswith("."):
            probes.update(match[2].strip().lower() for match in PROBE.finditer(line) if match[1].lower() == "v")
    return nets, probes, charged


def foreign_nets(deck, own=("held",)):
    """Nets of a deck that are neither a port of the cell, a node of the bench's own nor, in a probe, a junction node."""
    nets, probes, charged = named_nets(deck)
    allowed = set(PORTS) | set(own)
    junction_nodes = {item.lower() for _, nodes in wells.junction_lines(deck) for item in nodes}
    return sorted((nets - allowed) | (probes - allowed - junction_nodes) | (charged - allowed))

"""First cut from the paper's equations"""

import math
import re
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import __version__, corners, design as designs, ngspice
from .design import MODEL, DesignError
from .netlist import ENVIRONMENT
from .request import STAGES_MAX, RequestError, format_value
from .variants import LONG_NAMES

# Channel lengths of the first cut, from the kit's least to the 0.5 um that the sizing range reaches
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5)

# source-to-body voltages of the fit, forward (below 0) to reverse, beside the body on the gate
VSB_V = (-0.3, -0.15, 0.0, 0.15, 0.3, 0.6, 0.9, 1.2)

# device of the first pass, the reference's 8 fingers of 5 um; later passes use the device of the pass before
START = (5.0, 8)

# widest finger of the first cut, the reference's, which sets the height of the device band
FINGER_MAX_UM = 5.0

# passes of threshold runs and device choice before the cut is taken as it stands
PASSES = 3
SETTLED = 0.02

# 2 phi_s of the fit: a grid on which Vth0 and gamma are linear least squares
TWO_PHI_STEP = 0.001
TWO_PHI_MAX = 2.0

# The transfer sweep: drain at 50 mV, threshold by linear extrapolation at the largest gm
TRANSFER_VDS = 0.05
TRANSFER_STEP = 0.001
TRANSFER_MAX = 1.2

POINT = re.compile(r"point l=(\S+) vsb=(\S+) vgs=(\S*) vth=(\S*) gmid=(\S*)")

# side of the square that the first cut fills, 2 um inside the 150 um of rows width and height of rect900
SIDE_UM = 148.0
CAP_STEP_UM = 0.01
OVERRUN = 1.01


class FirstCutError(RuntimeError):
    """A first cut that can't be made, in one line that names the cause."""


@dataclass(frozen=True)
class Point:
    """One operating point: the device diode-connected at the load current."""

    l_um: float
    vsb: object        # a voltage, or "gate" for the body on the gate
    vgs: float
    vth: float
    gmid: float


@dataclass(frozen=True)
class Fit:
    """Vth0, gamma and phi_s of equation (3), with the fit's residual."""

    vth0: float
    gamma: float
    phi_s: float
    rms_mv: float
    max_mv: float

    def vth(self, vsb):
        return threshold(self.vth0, self.gamma, self.phi_s, vsb)


@dataclass
class Length:
    """The threshold model at one channel length."""

    l_um: float
    points: list
    fit: Fit

    @property
    def gate(self):
        return next(point for point in self.points if point.vsb == "gate")

    @property
    def zero(self):
        return next(point for point in self.points if point.vsb == 0.0)


@dataclass
class Choice:
    """L and stage count of equation (2) over the corner points of row vout.

    counts holds the least stage count of each L at each point (None where no count up to STAGES_MAX reaches
    the target), worst the count of each L over the points that some L reaches with the point that sets it, and
    sets the point that sets the chosen count, or with a given count the point of the highest chain threshold."""

    index: int
    l_um: float
    stages: int
    sets: int
    counts: dict
    worst: dict
    unreachable: list


@dataclass
class Cut:
    """The first cut and the figures behind it."""

    design: object
    length: Length
    choice: Choice
    vth_chain: float
    vout_eq2: float
    w_um: float
    fingers: int
    finger_um: float
    passes: int
    cell_um: tuple = ()
    lengths: list = field(default_factory=list)
    corners: list = field(default_factory=list)
    warnings: list = field(default_factory=list)
    cap_pf: float = 0.0
    unreachable: list = field(default_factory=list)
    models: list = field(default_factory=list)

    @property
    def n0(self):
        return self.choice.stages


def threshold(vth0, gamma, phi_s, vsb):
    """Equation (3) of Bulk Biased RF Energy Harvesting Dedicated to 900MHz/2.4GHz ISM Bands, section II.B.

    Vth = Vth0 + gamma (sqrt(2 phi_s + VSB) - sqrt(2 phi_s))
    """
    if not (phi_s > 0 and math.isfinite(vsb)):
        raise FirstCutError(f"equation (3): phi_s = {phi_s} and VSB = {vsb} must be a positive and a finite voltage")
    two_phi = 2 * phi_s
    if two_phi + vsb <= 0:
        raise FirstCutError(f"equation (3): 2 phi_s + VSB = {two_phi + vsb:.3f} V is not above 0")
    return vth0 + gamma * (math.sqrt(two_phi + vsb) - math.sqrt(two_phi))


def fit(points):
    """Vth0, gamma and phi_s of equation (3) by least squares over the points' own VSB."""
    data = [(-point.vgs if point.vsb == "gate" else point.vsb, point.vth) for point in points]
    if len(data) < 4:
        raise FirstCutError(f"fit: {len(data)} operating points, at least 4 are needed for three parameters")
    vsb = np.array([item[0] for item in data])
    vth = np.array([item[1] for item in data])
    if not (np.all(np.isfinite(vsb)) and np.all(np.isfinite(vth))):
        raise FirstCutError("fit: an operating point is not a finite number")
    best = None

    # each 2 phi_s gives a linear problem in Vth0 and gamma
    start = max(0.0, -vsb.min()) + TWO_PHI_STEP
    if start > TWO_PHI_MAX:
        raise FirstCutError(f"fit: a forward bias of {-vsb.min():.3f} V leaves no 2 phi_s up to {TWO_PHI_MAX:g} V")
    for two_phi in np.arange(start, TWO_PHI_MAX + TWO_PHI_STEP / 2, TWO_PHI_STEP):
        basis = np.column_stack([np.ones_like(vsb), np.sqrt(two_phi + vsb) - math.sqrt(two_phi)])
        (vth0, gamma), *_ = np.linalg.lstsq(basis, vth, rcond=None)
        error = basis @ np.array([vth0, gamma]) - vth
        score = float(error @ error)
        if best is None or score < best[0]:
            best = (score, vth0, gamma, two_phi, error)
    score, vth0, gamma, two_phi, error = best
    return Fit(float(vth0), float(gamma), float(two_phi / 2), 1e3 * math.sqrt(score / len(vsb)),
               1e3 * float(np.abs(error).max()))


def conducting_vsb(variant, stages, vout, gate_vsb):
    """Source-to-body voltage of each device of the chain while it conducts, M1 and M2 of each stage.

    A conducting device's source sits near its stage's DC level: M1 of stage k near v<k-1>, M2 near v<k>,
    with v<k> = k VOUT / n. The design file ties the bodies (design.body_net): traditional on VSS,
    gate-bulk on the gate, dc-bulk on v<k-1>. A body on the gate sits at -VGS, the gate_vsb of the
    operating point with the body on the gate.
    """
    step = vout / stages
    biases = []
    for stage in range(1, stages + 1):
        if variant == "trad":
            biases += [(stage - 1) * step, stage * step]
        elif variant == "gb":
            biases += [gate_vsb, gate_vsb]
        elif variant == "dc":
            # M1's body v<k-1> is its drain and gate; M2's source v<k> lies one stage above its body
            biases += [gate_vsb, step]
        else:
            raise DesignError(f"variant: unknown variant '{variant}'")
    return biases


def chain_threshold(length, variant, stages, vout):
    """Mean threshold of the chain's 2 n devices by equation (3)."""
    biases = conducting_vsb(variant, stages, vout, -length.gate.vgs)
    return sum(length.fit.vth(vsb) for vsb in biases) / len(biases)


def vout_eq2(amplitude, vth, stages):
    """Equation (2) of the same paper, section II.A: VOUT = 2 n (Vin - Vth)."""
    return 2 * stages * (amplitude - vth)


def least_stages(length, variant, amplitude, vout):
    """Smallest n at which equation (2) with the chain's threshold reaches vout, or None up to STAGES_MAX."""
    for stages in range(1, STAGES_MAX + 1):
        if vout_eq2(amplitude, chain_threshold(length, variant, stages, vout), stages) >= vout:
            return stages
    return None


def pick(table, variant, amplitude, vout, stages="auto"):
    """Choice of L and stage count from the threshold models at each corner point, table[point][length].

    With stages "auto", n0 of an L is the least count at which equation (2) reaches vout at every point that
    some L reaches, and the L with the least n0, then the shortest, is chosen. A point that no L reaches is
    listed as unreachable. With a given count, the L whose highest chain threshold over the points is least,
    then the shortest, is chosen. None where no L reaches any point under "auto"."""
    if not table or not table[0]:
        raise FirstCutError("row vout: no threshold models to choose from")
    lengths = [length.l_um for length in table[0]]
    for row in table:
        if [length.l_um for length in row] != lengths:
            raise FirstCutError("row vout: the threshold models of the corner points are not at the same lengths")
    points = range(len(table))

    def vth(point, index, count):
        return chain_threshold(table[point][index], variant, count, vout)

    # least count of each L at each point
    counts = {l_um: [least_stages(row[index], variant, amplitude, vout) for row in table]
              for index, l_um in enumerate(lengths)}
    unreachable = [point for point in points if all(counts[l_um][point] is None for l_um in lengths)]
    reachable = [point for point in points if point not in unreachable]

    # n0 of each L over the reachable points, set by the point with the highest count, then threshold
    worst = {}
    for index, l_um in enumerate(lengths):
        found = [counts[l_um][point] for point in reachable]
        if not reachable or None in found:
            worst[l_um] = (None, None)
            continue
        n0 = max(found)
        sets = max((point for point in reachable if counts[l_um][point] == n0),
                   key=lambda point: vth(point, index, n0))
        worst[l_um] = (n0, sets)

    if stages == "auto":
        candidates = [index for index, l_um in enumerate(lengths) if worst[l_um][0] is not None]
        if not reachable:
            return None
        if not candidates:
            raise FirstCutError("row vout: no single L reaches every corner point that some L reaches by equation (2)")
        index = min(candidates, key=lambda index: (worst[lengths[index]][0], lengths[index]))
        count, sets = worst[lengths[index]]
    else:
        def highest(index):
            return max(points, key=lambda point: vth(point, index, stages))

        index = min(range(len(lengths)),
                    key=lambda index: (round(vth(highest(index), index, stages), 6), lengths[index]))
        count, sets = stages, highest(index)
    return Choice(index, lengths[index], count, sets, counts, worst, unreachable)


def device_width(point, amplitude, w_um):
    """Width at which the device passes its conduction peak at a drop equal to its threshold.

    In weak inversion a diode-connected device that averages I under a sine of amplitude Vin peaks at
    I sqrt(2 pi Vin / (n Ut)) (the exponential's average over a cosine). Its current grows by e every n Ut
    of gate drive, n Ut = ID / gm at the operating point, so the width w_um of the operating point passes
    that peak at VGS = Vth when scaled by sqrt(2 pi Vin / (n Ut)) exp(-(Vth - VGS) / (n Ut)).
    """
    if not (point.gmid > 0 and math.isfinite(point.gmid)):
        raise FirstCutError(f"device width: gm/ID = {point.gmid} at L = {point.l_um:g} um is not above 0")
    n_ut = 1 / point.gmid
    return w_um * math.sqrt(2 * math.pi * amplitude / n_ut) * math.exp(-(point.vth - point.vgs) / n_ut)


def fingers_of(w_um):
    """Even finger count with fingers of at most FINGER_MAX_UM, and the finger width on the grid."""
    fingers = max(2, 2 * math.ceil(w_um / (2 * FINGER_MAX_UM)))
    finger = max(designs.FINGER_W_MIN_UM, math.ceil(round(w_um / fingers / designs.GRID_UM, 6)) * designs.GRID_UM)
    if fingers > designs.FINGERS_MAX:
        raise FirstCutError(f"device width: {w_um:.1f} um needs {fingers} fingers, above {designs.FINGERS_MAX}")
    return fingers, round(finger, 3)


# operating points


def deck(corner, current, finger, fingers, lengths):
    # the body source sits at -VSB against the grounded source
    biases = [(f"{vsb:g}", f"{-vsb:g}") for vsb in VSB_V]
    return ENVIRONMENT.get_template("threshold.sp.j2").render(
        model=MODEL, current=f"{current:.6g}", version=__version__, header=corners.header(corner, "threshold"),
        lengths=[f"{length:g}" for length in lengths], biases=biases, finger=f"{finger:g}", fingers=fingers)


def parse_points(text, lengths, where):
    """The operating points of a threshold run; a missing, repeated or garbled point fails."""
    if "threshold done" not in text:
        raise FirstCutError(f"{where}: the run did not reach its end")
    found = {}
    for line in text.splitlines():
        match = POINT.search(line)
        if not match:
            continue
        fields = [match[1], *match.group(3, 4, 5)] + ([] if match[2] == "gate" else [match[2]])
        if not all(ngspice.NUMBER.fullmatch(text) and math.isfinite(float(text)) for text in fields):
            raise FirstCutError(f"{where}: garbled operating point '{line.strip()}'")
        l_um = float(match[1])
        vsb = "gate" if match[2] == "gate" else float(match[2])
        values = [float(text) for text in match.group(3, 4, 5)]
        key = (round(l_um, 6), vsb)
        if key in found:
            raise FirstCutError(f"{where}: operating point at L = {l_um:g} um, VSB = {match[2]} given twice")
        found[key] = Point(l_um, vsb, *values)
    wanted = [(round(length, 6), vsb) for length in lengths for vsb in (*VSB_V, "gate")]
    for key in wanted:
        if key not in found:
            raise FirstCutError(f"{where}: operating point at L = {key[0]:g} um, VSB = {key[1]} missing")
    return [[found[(round(length, 6), vsb)] for vsb in (*VSB_V, "gate")] for length in lengths]


def _models(log, lengths):
    found = parse_points(Path(log).read_text(errors="replace"), lengths, log)
    return [Length(points[0].l_um, points, fit(points)) for points in found]


def model(corner, current, finger, fingers, lengths, folder):
    """Threshold model over L at one corner point, from one ngspice run in its own folder."""
    result = ngspice.run(deck(corner, current, finger, fingers, lengths), folder, usage=())
    return _models(result.folder / "run.log", lengths)


def thresholds(points, current, finger, fingers, lengths, folder, workers=None):
    """Threshold models over L at each corner point, table[point][length], one ngspice run a point."""
    jobs = [ngspice.Job(f"{point.name} {point.temp:g} C", deck(point, current, finger, fingers, lengths),
                        Path(folder) / f"{point.name}_temp_{point.temp:g}", usage=()) for point in points]
    ngspice.run_all(jobs, workers, report=lambda text: None)
    return [_models(Path(job.folder) / "run.log", lengths) for job in jobs]


def transfer_threshold(corner, length, finger, fingers, vsb, folder):
    """Threshold from a transfer sweep: VGS at the largest gm less ID / gm and half the drain voltage."""
    text = ENVIRONMENT.get_template("transfer.sp.j2").render(
        model=MODEL, version=__version__, header=corners.header(corner, "transfer"), finger=f"{finger:g}",
        fingers=fingers, length=f"{length:g}", vds=TRANSFER_VDS, vsb=f"{vsb:g}", body=f"{-vsb:g}",
        vmax=TRANSFER_MAX, vstep=TRANSFER_STEP)
    # clear the sweep of an earlier run, so that a run that stops early can't be read as this one
    sweep = Path(folder) / "transfer.txt"
    sweep.unlink(missing_ok=True)
    result = ngspice.run(text, folder, usage=())
    if "transfer done" not in (result.folder / "run.log").read_text(errors="replace"):
        raise FirstCutError(f"{result.folder / 'run.log'}: the transfer sweep did not reach its end")
    return extrapolated(sweep, TRANSFER_VDS)


def extrapolated(path, vds):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FirstCutError(f"{path}: can't read the transfer sweep ({error})") from None
    if data.shape[0] < 5 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise FirstCutError(f"{path}: the transfer sweep has no usable points")
    vgs, current = data[:, 0], data[:, 1]
    if np.any(np.diff(vgs) <= 0):
        raise FirstCutError(f"{path}: the gate voltages of the transfer sweep do not rise")
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if peak == 0 or peak == len(gm) - 1 or gm[peak] <= 0:
        raise FirstCutError(f"{path}: the largest gm lies at the edge of the sweep")
    return float(vgs[peak] - current[peak] / gm[peak] - vds / 2)


# the cut


def largest(low, high, test):
    """Largest value on the CAP_STEP_UM grid from low to high that passes test, or None where low fails."""
    steps_low, steps_high = round(low / CAP_STEP_UM), round(high / CAP_STEP_UM)
    if not test(steps_low * CAP_STEP_UM):
        return None
    if test(steps_high * CAP_STEP_UM):
        return round(steps_high * CAP_STEP_UM, 2)
    while steps_high - steps_low > 1:
        middle = (steps_low + steps_high) // 2
        if test(middle * CAP_STEP_UM):
            steps_low = middle
        else:
            steps_high = middle
    return round(steps_low * CAP_STEP_UM, 2)


def fill(build, side_um):
    """Widest, then tallest equal capacitors whose cell fits the square, bisected on CAP_STEP_UM.

    Where the devices alone are wider than the square, the capacitors fill the width that the devices take
    and the square's height, and the returned width of the cell tells the overrun.
    """
    from .layout.placer import footprint

    least = designs.STACKED_SIDE_MIN_UM
    # the capacitor columns may widen the devices' own width by OVERRUN before they set it
    cell_w = max(side_um, OVERRUN * footprint(build(least, least))[0])
    width = largest(least, cell_w, lambda width: footprint(build(width, least))[0] <= cell_w + 1e-9)
    height = largest(least, side_um, lambda height: footprint(build(width, height))[1] <= side_um + 1e-9)
    if height is None:
        raise FirstCutError(f"area: the devices and the least capacitors of the cut are higher than {side_um:g} um")
    return (width, height), footprint(build(width, height))


def corner_points(limits):
    """The corner points of row vout: each corner at each temperature of the row."""
    temps = corners.row_temperatures("vout", limits)
    return [replace(corner, temp=temp) for corner in corners.load(limits).values() for temp in temps]


def build_design(name, request, variant, stages, l_um, fingers, finger_um, caps, notes):
    w_um = round(fingers * finger_um, 6)
    record = request.to_dict()
    return designs.build(name, variant, stages, {"m1": w_um, "m2": w_um}, {"m1": l_um, "m2": l_um},
                         {"m1": fingers, "m2": fingers}, caps, caps, record, notes, stacked={"cc": True, "cs": True})


def cut(request, name, limits=corners.LIMITS, side_um=SIDE_UM, runs=None, workers=None, command=""):
    """The first cut of a request: threshold models at every corner point of row vout, stage count, L, W,
    fingers and capacitors."""
    variant = request.short_variant
    current = request.vout / request.load
    typical = corners.corner("tt", None, limits)
    points = corner_points(limits)
    with tempfile.TemporaryDirectory(prefix="argrectsizer-size-") as scratch:
        folder = Path(runs) if runs is not None else Path(scratch)
        return _cut(request, name, variant, current, typical, points, folder, side_um, workers, command)


def _cut(request, name, variant, current, typical, points, folder, side_um, workers, command):
    finger, fingers = START
    choice = judged = typical_row = None
    settled = False

    # the typical point sets the device width; run it too where row vout leaves it out
    runs = points if typical in points else [*points, typical]

    # thresholds at the device of the pass before, until the device stays the same
    for passes in range(1, PASSES + 1):
        table = thresholds(runs, current, finger, fingers, LENGTHS_UM, folder / f"pass{passes}", workers)
        judged, typical_row = table[:len(points)], table[runs.index(typical)]
        choice = pick(judged, variant, request.amplitude, request.vout, request.stages)
        if choice is None:
            least = min(chain_threshold(length, variant, STAGES_MAX, request.vout) for row in judged for length in row)
            raise RequestError(
                f"stages: no stage count up to {STAGES_MAX} reaches {request.vout:g} V by equation (2) at any corner "
                f"point of row vout; the least {request.variant} threshold is {least:.3f} V against the "
                f"{request.amplitude:g} V amplitude")
        chosen = typical_row[choice.index]
        own = chosen.zero if variant == "trad" else chosen.gate
        wanted = fingers_of(device_width(own, request.amplitude, finger * fingers))

        # the device of this pass stands once the next would be within SETTLED of it
        settled = wanted[0] == fingers and abs(wanted[1] - finger) <= SETTLED * finger
        if settled or passes == PASSES:
            break
        fingers, finger = wanted
    n0 = choice.stages
    warnings = []
    if not settled:
        # keep the device whose thresholds the cut used
        warnings.append(f"the device width still moved in the last of {PASSES} passes; the cut keeps {fingers} fingers "
                        f"of {finger:g} um, whose thresholds it used, where {wanted[0]} fingers of {wanted[1]:g} um "
                        f"were asked for")

    # equation (2) at every corner point of row vout, at the chosen L and device
    rows, unreachable = [], []
    for index, point in enumerate(points):
        length = judged[index][choice.index]
        vth, need, warning = judge_corner(point, length, request, n0)
        rows.append((point, vth, need, vout_eq2(request.amplitude, vth, n0)))
        if warning:
            warnings.append(warning)
        if index in choice.unreachable:
            least = min(chain_threshold(item, variant, n0, request.vout) for item in judged[index])
            unreachable.append((point, least, max(0.0, vout_eq2(request.amplitude, vth, n0))))
    worst_point, vth, _, worst_vout = rows[choice.sets]
    short = [row for row in rows if row[3] < request.vout]
    if request.stages != "auto" and short:
        warnings.append(f"equation (2) gives {worst_vout:.3f} V at {worst_point.name} {worst_point.temp:g} C at the "
                        f"{n0} stages asked for, below the {request.vout:g} V target, and falls short at {len(short)} "
                        f"of {len(rows)} corner points of row vout")

    # capacitors: equal and stacked, filling the square that the devices leave
    area_variant = "gb" if variant == "dc" else variant

    def trial(width, height):
        return build_design(name, _as_variant(request, area_variant), area_variant, n0, choice.l_um, fingers, finger,
                            (width, height), "")
    caps, cell = fill(trial, side_um)
    cap_pf = 2 * caps[0] * caps[1] * 2e-3
    if cell[0] > side_um + 1e-9:
        warnings.append(f"the cut is {cell[0]:g} um wide, above the {side_um:g} um side, because {n0} stages of "
                        f"devices take that width")

    made = Cut(None, chosen, choice, vth, worst_vout, fingers * finger, fingers, finger, passes, cell,
               typical_row, rows, warnings, cap_pf, unreachable, judged)
    text = notes(request, made, caps, side_um, command, area_variant != variant)
    made.design = build_design(name, request, variant, n0, choice.l_um, fingers, finger, caps, text)
    return made


def judge_corner(point, length, request, stages):
    """Chain threshold and stage count of equation (2) at a corner point, with a warning where Vin <= Vth."""
    vth = chain_threshold(length, request.short_variant, stages, request.vout)
    need = least_stages(length, request.short_variant, request.amplitude, request.vout)
    warning = None
    if request.amplitude <= vth:
        warning = (f"at {point.name} {point.temp:g} C the {request.variant} threshold {vth:.3f} V is at or above the "
                   f"{request.amplitude:g} V amplitude, so equation (2) gives no stage count there")
    return vth, need, warning


def stop_line(made, request):
    """The one-line stop of an auto stage count with corner points that no L reaches, or None."""
    if request.stages != "auto" or not made.unreachable:
        return None
    point, vth, _ = max(made.unreachable, key=lambda item: item[1])
    if vth >= request.amplitude:
        cause = (f"the least {request.variant} chain threshold {vth:.3f} V is at or above the "
                 f"{request.amplitude:g} V amplitude")
    else:
        cause = (f"the least {request.variant} chain threshold {vth:.3f} V lies so close to the "
                 f"{request.amplitude:g} V amplitude that no count up to {STAGES_MAX} reaches {request.vout:g} V")
    more = len(made.unreachable) - 1
    return (f"row vout: at {point.name} {point.temp:g} C {cause} for every L"
            + (f" (and at {more} more corner point{'s' if more > 1 else ''})" if more else "")
            + f"; the cut of {made.n0} stage{'s' if made.n0 > 1 else ''} is written with that shortfall in its notes, "
              f"set --stages to go on")


def _as_variant(request, variant):
    return replace(request, variant=LONG_NAMES[variant])


def notes(request, made, caps, side_um, command, twin):
    chosen, choice = made.length, made.choice
    point = made.corners[choice.sets][0]
    rule = ("least stage count at the worst corner point of row vout, then shortest L" if request.stages == "auto"
            else f"least chain threshold at the worst corner point of row vout at the {made.n0} stages asked for")
    parts = [
        f"Written by argrectsizer {__version__} size{(' ' + command) if command else ''}; do not edit by hand.",
        f"First cut from equations (2) and (3) of Bulk Biased RF Energy Harvesting Dedicated to 900MHz/2.4GHz ISM "
        f"Bands (sections II.A and II.B), with thresholds from the kit's operating points at the load current of "
        f"{request.vout / request.load * 1e6:.3g} uA at every corner point of row vout:",
        f"L = {chosen.l_um:g} um ({rule}); at tt 27 C Vth0 = {chosen.fit.vth0:.4f} V, "
        f"gamma = {chosen.fit.gamma:.4f} V^0.5, phi_s = {chosen.fit.phi_s:.4f} V (fit residual "
        f"{chosen.fit.rms_mv:.2f} mV rms).",
        f"The chain threshold is highest at {point.name} {point.temp:g} C, {made.vth_chain:.4f} V, where {made.n0} "
        f"stages give {made.vout_eq2:.3f} V by equation (2).",
        f"W = {made.w_um:g} um in {made.fingers} fingers of {made.finger_um:g} um, where the device passes its "
        f"conduction peak at tt 27 C at a drop equal to its threshold.",
        f"Cc = Cs = {caps[0]:g} x {caps[1]:g} um stacked ({made.cap_pf:.2f} pF at 2 fF/um2 a layer), the most that a "
        f"{side_um:g} um square leaves" + (", with the footprint of the gate-bulk twin, as the dc-bulk layout is "
                                           "not drawn yet." if twin else "."),
    ]
    for point, vth, shortfall in made.unreachable:
        parts.append(f"Shortfall: at {point.name} {point.temp:g} C no stage count reaches {request.vout:g} V for any "
                     f"L (least chain threshold {vth:.3f} V against the {request.amplitude:g} V amplitude), and "
                     f"equation (2) gives {shortfall:.3f} V there at {made.n0} stages.")
    parts += [f"Warning: {warning}." for warning in made.warnings]
    return " ".join(parts)


def paper_stages(length, amplitude, vout):
    """n of equation (2) with the threshold at VSB = 0, the body at the source, or None up to STAGES_MAX."""
    for stages in range(1, STAGES_MAX + 1):
        if vout_eq2(amplitude, length.zero.vth, stages) >= vout:
            return stages
    return None


def report(made, request):
    """The cut's figures as text: the threshold model over L, the corner points and the warnings."""
    choice, variant = made.choice, made.design.variant
    points = [row[0] for row in made.corners]
    lines = [f"first cut of {made.design.name}: {request.variant}, {format_value(request.vout)} V into "
             f"{format_value(request.load)}ohm at {format_value(request.freq)}Hz, {request.amplitude:g} V peak, "
             f"load current {request.vout / request.load * 1e6:.4g} uA",
             "",
             "threshold model at tt 27 C, equation (3) fitted to the operating points at the load current, and the "
             "stage count of each L at its worst corner point of row vout",
             f"{'L um':>6} {'Vth0 V':>8} {'gamma':>7} {'phi_s V':>8} {'rms mV':>7} {'max mV':>7} "
             f"{'VGS gate':>9} {'Vth gate':>9} {'n0':>4} {'worst point':>12} {'chain Vth':>10}"]
    for index, length in enumerate(made.lengths):
        count, sets = choice.worst[length.l_um]
        worst, chain = "none", "none"
        if sets is not None:
            worst = f"{points[sets].name} {points[sets].temp:g} C"
            chain = f"{chain_threshold(made.models[sets][index], variant, count, request.vout):.4f}"
        lines.append(f"{length.l_um:6g} {length.fit.vth0:8.4f} {length.fit.gamma:7.4f} {length.fit.phi_s:8.4f} "
                     f"{length.fit.rms_mv:7.2f} {length.fit.max_mv:7.2f} {length.gate.vgs:9.4f} {length.gate.vth:9.4f} "
                     f"{count if count is not None else 'none':>4} {worst:>12} {chain:>10}")
    lines += ["", f"chosen: {made.n0} stages at L = {made.length.l_um:g} um; at {points[choice.sets].name} "
                  f"{points[choice.sets].temp:g} C, the worst point, the chain threshold is {made.vth_chain:.4f} V and "
                  f"equation (2) gives {made.vout_eq2:.3f} V; W = {made.w_um:g} um in {made.fingers} fingers of "
                  f"{made.finger_um:g} um after {made.passes} passes; Cc = Cs = {made.cap_pf:.2f} pF stacked; "
                  f"cell {made.cell_um[0]:g} x {made.cell_um[1]:g} um"]
    if variant == "trad":
        paper = paper_stages(made.length, request.amplitude, request.vout)
        lines.append(f"with the body at the source (VSB = 0), as equation (2) is written for one device, n would be "
                     f"{paper if paper is not None else 'none'} at tt 27 C; the traditional chain ties every body "
                     f"to VSS")
    lines += ["", f"the chosen L at the corner points of row vout, {made.n0} stages",
              f"{'corner':>7} {'temp C':>7} {'chain Vth':>10} {'n by (2)':>9} {'VOUT (2)':>9}"]
    for index, (point, vth, need, vout) in enumerate(made.corners):
        mark = "  sets n0" if index == choice.sets and request.stages == "auto" else (
            "  worst" if index == choice.sets else "")
        # equation (2) goes below zero where the threshold lies above the amplitude, and the output stays at 0 V
        lines.append(f"{point.name:>7} {point.temp:7g} {vth:10.4f} {need if need is not None else 'none':>9} "
                     f"{max(0.0, vout):9.3f}{mark}")
    lines += [""] + [f"warning: {warning}" for warning in made.warnings]
    lines += [f"shortfall: at {point.name} {point.temp:g} C no L reaches {request.vout:g} V, least chain threshold "
              f"{vth:.3f} V" for point, vth, _ in made.unreachable]
    return "\n".join(lines).rstrip()

"""Refinement of size: an Optuna study on the extracted layout"""

import csv
import hashlib
import json
import math
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import __version__, bench, corners, design as designs, netlist, ngspice, wells
from .design import DesignError
from .firstcut import CAP_STEP_UM, largest

# the study, as the architecture's section Sizing sets it
SEED = 1
TRIALS = 120
BATCH = 4
GUARD_V = 0.02
FINALISTS = 5
JUNCTION_SHARE = 0.01
STAGE_REACH = 3
STAGES_LEAST = 2

# the points where the rows are worst: VOUT at -40 C and PCE at every temperature of its row, at the two slow
# corners
SLOW_CORNERS = ("fs", "ss")
VOUT_POINTS = (("fs", -40.0), ("ss", -40.0))
PCE_POINTS = (("fs", -40.0), ("ss", -40.0), ("fs", 27.0), ("ss", 27.0), ("fs", 85.0), ("ss", 85.0))
# where the review study found the largest junction current; run for the finalists only
JUNCTION_POINT = ("ff", 85.0)

# ranges of the sizes that the study draws, shared by role
L_RANGE_UM = (0.15, 0.6)
L_STEP_UM = 0.05
W_RANGE_UM = (10.0, 100.0)
FINGER_RANGE_UM = (0.5, 7.0)
SHARE_RANGE = (0.2, 0.8)
MIM_FF_UM2 = 2.0

# source files whose change makes a cached trial stale: all but those whose effect on a trial the design file's
# hash already carries, or that no trial runs
SOURCE_SUFFIXES = (".py", ".j2", ".toml")
NOT_RUN = ("cli.py", "firstcut.py", "compare.py", "checks")


class StudyError(RuntimeError):
    """A study that can't go on, in one line."""


class Unfit(ValueError):
    """A candidate that does not fit the footprint, rejected before any run."""


@dataclass(frozen=True)
class Candidate:
    """The sizes of one trial, as the sampler drew them and as they are drawn."""

    stages: int
    m1_w_um: float
    m1_l_um: float
    m1_finger_um: float
    m2_w_um: float
    m2_l_um: float
    m2_finger_um: float
    share: float
    cc_stacked: bool
    cs_stacked: bool

    @classmethod
    def from_params(cls, params):
        return cls(int(params["stages"]), params["m1_w_um"], params["m1_l_um"], params["m1_finger_um"],
                   params["m2_w_um"], params["m2_l_um"], params["m2_finger_um"], params["share"],
                   bool(params["cc_stacked"]), bool(params["cs_stacked"]))

    def params(self):
        return asdict(self)


@dataclass
class Verdict:
    """Objective and constraints of one trial; a constraint value above 0 is a violation.

    The constraints are in the units of their rows (V, %, um, um), and fractions holds each as a fraction of its
    limit, so that trials that miss different rows can be ranked."""

    objective: float
    worst_pce_point: str
    least_vout: float
    least_vout_point: str
    constraints: tuple
    feasible: bool
    fractions: tuple = ()

    @property
    def shortfall(self):
        """The largest constraint as a fraction of its limit; below 0 where every constraint is met."""
        return max(self.fractions)


@dataclass
class Record:
    """One trial of the study as the table prints it."""

    number: int
    name: str
    candidate: Candidate
    state: str = "rejected"
    reason: str = ""
    sizes: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    verdict: Verdict = None
    junction_ua: float = None
    cached: bool = False
    layout: str = ""

    @property
    def objective(self):
        return None if self.verdict is None else self.verdict.objective

    @property
    def feasible(self):
        return self.verdict is not None and self.verdict.feasible


def point_key(corner, temp):
    return f"{corner} {temp:g} C"


def worst(values, what):
    """(key, value) of the least value of a table; an empty table or a value that is not a number fails.

    Equal values keep the first key of the table."""
    if not values:
        raise StudyError(f"{what}: no figure to judge")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{what} at {key}: {value!r} is not a number")
    key = min(values, key=lambda item: values[item])
    return key, float(values[key])


def judge(vouts, pces, need_v, width_um, height_um, side_um, pce_min):
    """Worst PCE as the objective; VOUT at least need_v, PCE at least pce_min at every point and the core within
    side_um as the constraints."""
    pce_point, objective = worst(pces, "pce")
    vout_point, least = worst(vouts, "vout")
    for name, value in (("width", width_um), ("height", height_um), ("side", side_um), ("need", need_v),
                        ("pce_min", pce_min)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name}: {value!r} is not a number")
    constraints = (need_v - least, pce_min - objective, width_um - side_um, height_um - side_um)
    feasible = all(value <= 1e-9 for value in constraints)
    limits = (need_v, pce_min, side_um, side_um)
    fractions = tuple(value / abs(limit) if limit else value for value, limit in zip(constraints, limits, strict=True))
    return Verdict(objective, pce_point, least, vout_point, constraints, feasible, fractions)


def pick_winner(finalists, limit_ua):
    """The best finalist by the objective whose junction current meets limit_ua, else the least junction current.

    Returns the record and whether it met the rule; finalists come best first."""
    if not finalists:
        raise StudyError("winner: no feasible trial to choose from")
    for record in finalists:
        value = record.junction_ua
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"winner: trial {record.number} has no junction current ({value!r})")
    meeting = [record for record in finalists if record.junction_ua <= limit_ua]
    if meeting:
        return max(meeting, key=lambda record: (record.objective, -record.number)), True
    return min(finalists, key=lambda record: (record.junction_ua, -record.objective, record.number)), False


def finalists_of(records, count=FINALISTS):
    """The count best feasible trials by the objective, ties to the earlier trial."""
    feasible = [record for record in records if record.state == "complete" and record.feasible]
    return sorted(feasible, key=lambda record: (-record.objective, record.number))[:count]


def stage_range(n0, given):
    """Stage counts of the study: n0 - 3 to n0 + 3 (at least 2) with an auto count, the count asked for otherwise."""
    if given != "auto":
        return int(given), int(given)
    return max(STAGES_LEAST, n0 - STAGE_REACH), n0 + STAGE_REACH


def suggest(trial, stages):
    """Draw the sizes of one trial from the study's space."""
    params = {"stages": trial.suggest_int("stages", *stages)}
    for role in ("m1", "m2"):
        params[f"{role}_w_um"] = trial.suggest_float(f"{role}_w_um", *W_RANGE_UM, log=True)
        params[f"{role}_l_um"] = trial.suggest_float(f"{role}_l_um", *L_RANGE_UM, step=L_STEP_UM)
        params[f"{role}_finger_um"] = trial.suggest_float(f"{role}_finger_um", *FINGER_RANGE_UM)
    params["share"] = trial.suggest_float("share", *SHARE_RANGE)
    params["cc_stacked"] = trial.suggest_categorical("cc_stacked", [True, False])
    params["cs_stacked"] = trial.suggest_categorical("cs_stacked", [True, False])
    return Candidate.from_params(params)


def grid(value, step=designs.GRID_UM):
    return round(round(value / step) * step, 6)


def device(w_um, finger_um):
    """Even finger count and finger width on the grid nearest to W; the drawn W is their product."""
    finger = max(designs.FINGER_W_MIN_UM, grid(finger_um))
    fingers = max(2, 2 * round(w_um / (2 * finger)))
    if fingers > designs.FINGERS_MAX:
        raise Unfit(f"W = {w_um:.2f} um needs {fingers} fingers of {finger:g} um, above {designs.FINGERS_MAX}")
    return fingers, finger


def build(name, request, variant, candidate, side_um, notes=""):
    """The design of a candidate, with its capacitors filling the square that the devices leave.

    The plates of Cc and Cs share the widest width that fits, and split the tallest height that fits in the
    candidate's share. A candidate whose devices and least capacitors exceed the square is Unfit."""
    from .layout.placer import footprint

    sizes = {}
    for role in ("m1", "m2"):
        fingers, finger = device(getattr(candidate, f"{role}_w_um"), getattr(candidate, f"{role}_finger_um"))
        sizes[role] = (fingers, finger, round(fingers * finger, 6), grid(getattr(candidate, f"{role}_l_um")))
    stacked = {"cc": candidate.cc_stacked, "cs": candidate.cs_stacked}
    record = request.to_dict()

    def make(width, cc_l, cs_l, text=""):
        return designs.build(name, variant, candidate.stages, {role: sizes[role][2] for role in sizes},
                             {role: sizes[role][3] for role in sizes}, {role: sizes[role][0] for role in sizes},
                             (width, cc_l), (width, cs_l), record, text, stacked=stacked)

    least = designs.STACKED_SIDE_MIN_UM

    def split(total):
        cc_l = max(least, round(candidate.share * total / CAP_STEP_UM) * CAP_STEP_UM)
        return round(cc_l, 2), round(max(least, total - cc_l), 2)

    def fits(width, total):
        cell = footprint(make(width, *split(total)))
        return cell[0] <= side_um + 1e-9 and cell[1] <= side_um + 1e-9

    try:
        if not fits(least, 2 * least):
            cell = footprint(make(least, least, least))
            raise Unfit(f"{candidate.stages} stages with the least capacitors take {cell[0]:g} x {cell[1]:g} um, "
                        f"beyond the {side_um:g} um square")
        width = largest(least, side_um, lambda value: fits(value, 2 * least))
        total = largest(2 * least, 2 * side_um, lambda value: fits(width, value))
    except DesignError as error:
        raise Unfit(str(error)) from None
    built = make(width, *split(total), notes)
    cell = footprint(built)
    return built, {"m1_fingers": sizes["m1"][0], "m1_finger_um": sizes["m1"][1], "m1_w_um": sizes["m1"][2],
                   "m1_l_um": sizes["m1"][3], "m2_fingers": sizes["m2"][0], "m2_finger_um": sizes["m2"][1],
                   "m2_w_um": sizes["m2"][2], "m2_l_um": sizes["m2"][3],
                   "cap_w_um": width, "cc_l_um": split(total)[0], "cs_l_um": split(total)[1],
                   "cc_pf": capacitance(width, split(total)[0], candidate.cc_stacked),
                   "cs_pf": capacitance(width, split(total)[1], candidate.cs_stacked),
                   "width_um": cell[0], "height_um": cell[1]}


def capacitance(width, height, stacked):
    return round(width * height * MIM_FF_UM2 * (2 if stacked else 1) * 1e-3, 4)


# runs of one trial


def source_digest():
    """Hash of the package's own sources, so that a cached trial of other code is not reused."""
    root = Path(__file__).resolve().parent
    hasher = hashlib.sha256()
    for path in sorted(root.rglob("*")):
        if path.is_file() and path.suffix in SOURCE_SUFFIXES and not set(path.relative_to(root).parts) & set(NOT_RUN):
            hasher.update(str(path.relative_to(root)).encode())
            hasher.update(path.read_bytes())
    return hasher.hexdigest()


def cache_key(built, kind, points, code):
    text = json.dumps([designs.digest(built), kind, [point_key(*point) for point in points], code])
    return hashlib.sha256(text.encode()).hexdigest()[:24]


TRIAL_CONFIG = """# written by argrectsizer {version} size for one trial of its study
kind = "analog"
kit = "sky130"
name = "{cell}"

[library]
cells = ["{cell}"]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"

[[cell]]
name = "{cell}"
ports = "RF VOUT VSS"
parasitics = "rc"
"""


def trial_config(built, folder):
    config = Path(folder) / "trial.toml"
    config.write_text(TRIAL_CONFIG.format(version=__version__, cell=built.name, folder=Path(folder).resolve()))
    return config


def prepare(built, folder, kind):
    """The netlist that a trial's runs simulate: the schematic, or the layout drawn, extracted and reduced."""
    from . import reduce
    from .layout import assembly

    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    schematic = netlist.write(built, folder / f"{built.name}.spice", f"trial {built.name}")
    if kind == "schematic":
        return schematic
    layout, _ = assembly.build(built)
    layout.write(str(folder / f"{built.name}.gds"))
    command = shutil.which("signoff")
    if command is None:
        raise StudyError("signoff: not found on PATH, and the trials are extracted with signoff extract")
    config = trial_config(built, folder)
    done = subprocess.run([command, "extract", "-j", "1", "--out", str(folder / "signoff"), "--to",
                           str(folder / "extracted"), str(config), built.name], cwd=folder,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace")
    (folder / "extract.log").write_text(done.stdout)
    extracted = folder / "extracted" / f"{built.name}.spice"
    if done.returncode != 0 or not extracted.is_file():
        last = (done.stdout.strip().splitlines() or ["no output"])[-1]
        raise StudyError(f"signoff extract of {built.name}: exit {done.returncode} ({last.strip()})")
    reduced = folder / f"{built.name}.reduced.spice"
    try:
        reduce.write(extracted, schematic, reduced)
    except (reduce.ReduceError, ValueError) as error:
        raise StudyError(f"reduce {built.name}: {error}") from None
    return reduced


def trial_netlist(record, settings, folder):
    """The design of a trial and the netlist that its runs simulate, made again where its folder lacks it."""
    built, _ = build(record.name, settings.request, settings.variant, record.candidate, settings.side_um)
    trial = Path(folder) / "trials" / record.name
    path = trial / (f"{record.name}.reduced.spice" if settings.kind == "extracted" else f"{record.name}.spice")
    if not path.is_file():
        path = prepare(built, trial, settings.kind)
    return built, path, trial


def row_record(row):
    return {"vout": row.vout, "pce": row.pce, "pin_uw": row.pin_uw, "drift_mv": row.drift_mv,
            "pw_fwd_mv": row.pw_fwd_mv, "pw_fwd_ua": row.pw_fwd_ua, "pw_avg_ua": row.pw_avg_ua, "wall_s": row.wall_s}


def run_points(jobs, workers):
    """Run (built, netlist, corner, folder) jobs on workers threads; each gives its row or the error's line."""

    def one(job):
        built, path, corner, folder = job
        try:
            return row_record(bench.run_steady(built, path, corner, folder))
        except (bench.BenchError, ngspice.NgspiceError, OSError, ValueError) as error:
            return {"error": str(error)}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


# DRC and LVS of the finalists

LAYOUT_CHECKS = ("drc", "lvs")


def layout_verdict(built, folder):
    """The failing rules of signoff run --only drc,lvs on a trial's own configuration; empty when both pass.

    A run that can't be read, or a report without either check, fails the study."""
    from .layout import assembly

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds, schematic = folder / f"{built.name}.gds", folder / f"{built.name}.spice"
    if not schematic.is_file():
        netlist.write(built, schematic, f"trial {built.name}")
    if not gds.is_file():
        layout, _ = assembly.build(built)
        layout.write(str(gds))
    command = shutil.which("signoff")
    if command is None:
        raise StudyError("signoff: not found on PATH, and the finalists are judged with signoff run --only drc,lvs")
    out = folder / "drc_lvs"
    done = subprocess.run([command, "run", str(trial_config(built, folder)), "--only", ",".join(LAYOUT_CHECKS),
                           "-j", "1", "--out", str(out)], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "drc_lvs.log").write_text(done.stdout)
    if done.returncode not in (0, 1):
        last = (done.stdout.strip().splitlines() or ["no output"])[-1]
        raise StudyError(f"signoff run --only drc,lvs of {built.name}: exit {done.returncode} ({last.strip()})")
    return failing_rules(out / "report.json", built.name)


def failing_rules(path, cell):
    """The failing items of the drc and lvs checks of a report.json, as 'drc met1.3a'; empty when both pass."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: missing, so DRC and LVS of {cell} can't be judged") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: garbled report ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise StudyError(f"{path}: no checks in the report")
    failing = []
    for name in LAYOUT_CHECKS:
        check = checks.get(name)
        if not isinstance(check, dict) or "status" not in check:
            raise StudyError(f"{path}: no {name} check in the report")
        if check["status"] == "pass":
            continue
        if check["status"] != "fail":
            raise StudyError(f"{path}: {name} is {check['status']!r}, neither pass nor fail")
        items = check.get("items")
        if not isinstance(items, list):
            raise StudyError(f"{path}: {name} failed without its items")
        found = []
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise StudyError(f"{path}: {name} has an item that can't be read ({item!r})")
            if item.get("status") != "pass":
                rule = item["name"].removeprefix(f"{cell}/")
                found.append(f"{name} {rule}" if rule != cell else f"{name} ({item.get('text', 'no text')})")
        failing += found or [name]
    return failing


def screen(records, settings, folder, workers=1, report=ngspice.say, judge=None):
    """The best feasible trials that pass DRC and LVS, up to FINALISTS, and the ones dropped on the way.

    A dropped trial's place goes to the next best feasible trial, so a finalist is never a layout that fails."""
    if judge is None:
        def judge(record):
            built, _, trial = trial_netlist(record, settings, folder)
            return layout_verdict(built, trial)

    ranked = finalists_of(records, count=len(records))
    chosen, dropped, position = [], [], 0
    while len(chosen) < FINALISTS and position < len(ranked):
        wave = ranked[position:position + FINALISTS - len(chosen)]
        position += len(wave)
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            verdicts = list(pool.map(judge, wave))
        for record, failing in zip(wave, verdicts):
            if failing:
                record.layout = "fails " + ", ".join(failing)
                dropped.append(record)
                report(f"finalist {record.name}: dropped, {record.layout} in signoff run --only drc,lvs")
            else:
                record.layout = "clean"
                chosen.append(record)
                report(f"finalist {record.name}: drc and lvs pass")
    return chosen, dropped


# the study


@dataclass
class Settings:
    """Everything that sets the trials of a study; the same settings give the same trials on any core count."""

    name: str
    request: object
    variant: str
    stages: tuple
    side_um: float
    limits: Path
    trials: int = TRIALS
    batch: int = BATCH
    seed: int = SEED
    guard_v: float = GUARD_V
    kind: str = "extracted"
    vout_points: tuple = VOUT_POINTS
    pce_points: tuple = PCE_POINTS
    first: Candidate = None

    @property
    def points(self):
        return tuple(dict.fromkeys((*self.vout_points, *self.pce_points)))

    @property
    def need_v(self):
        return self.request.vout + self.guard_v


def slow_points(temps):
    """The slow corners at each temperature, as the study's points."""
    return tuple((corner, float(temp)) for temp in temps for corner in SLOW_CORNERS)


def trial_name(settings, number):
    return f"{settings.name}_t{number:04d}"


CONSTRAINTS = ("vout", "pce", "width", "height")


def _sampler(settings):
    import optuna

    return optuna.samplers.TPESampler(seed=settings.seed, multivariate=True)


def constrain(trial, fractions):
    """Hand the constraints to the sampler as fractions of their limits, so that a volt short and a point of PCE
    short weigh alike; a value above 0 is a violation."""
    for name, value in zip(CONSTRAINTS, fractions, strict=True):
        trial.set_constraint(name, value)


def run_study(settings, folder, workers=None, report=ngspice.say, cache=None):
    """Run the study in fixed batches and return its records in trial order.

    The study asks for a batch of trials, runs them in parallel on workers threads and tells Optuna the results
    in trial order, so the trials depend on the seed, the batch and the count, never on the worker count. A
    cache folder keeps the figures of each trial that ran to the end, keyed by its design file, points and the
    sources that its runs use, so that a study run again reuses them."""
    import optuna
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend
    from optuna.trial import TrialState

    for name, value, least in (("trials", settings.trials, 1), ("batch", settings.batch, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise StudyError(f"{name}: {value!r} is not a whole number of at least {least}")
    workers = ngspice.default_workers() if workers is None else workers
    if workers < 1:
        raise StudyError(f"workers: {workers} is below 1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    journal = folder / "journal.log"
    if journal.exists():
        raise StudyError(f"{journal}: a study is stored there already; remove the folder or give another --study")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = JournalStorage(JournalFileBackend(str(journal)))
    study = optuna.create_study(study_name=settings.name, storage=storage, direction="maximize",
                                sampler=_sampler(settings))
    if settings.first is not None:
        study.enqueue_trial(settings.first.params(), skip_if_exists=True)

    code = source_digest()
    cache = Path(cache) if cache is not None else None
    corner_of = {point: corners.corner(point[0], point[1], settings.limits) for point in settings.points}
    records = []
    for start in range(0, settings.trials, settings.batch):
        asked = [study.ask() for _ in range(min(settings.batch, settings.trials - start))]
        batch = [Record(trial.number, trial_name(settings, trial.number), suggest(trial, settings.stages))
                 for trial in asked]

        # draw each candidate, or reject it before any run
        built = {}
        for record in batch:
            try:
                built[record.number], record.sizes = build(record.name, settings.request, settings.variant,
                                                           record.candidate, settings.side_um)
            except Unfit as error:
                record.state, record.reason = "rejected", str(error)

        # reuse a cached trial, extract the others in parallel, then run all their points on one pool
        todo = [record for record in batch if record.number in built]
        keys = {record.number: cache_key(built[record.number], settings.kind, settings.points, code)
                for record in todo}
        for record in todo:
            path = cache / f"{keys[record.number]}.json" if cache is not None else None
            if path is not None and path.is_file():
                try:
                    record.points, record.cached = json.loads(path.read_text()), True
                except json.JSONDecodeError as error:
                    raise StudyError(f"{path}: garbled cached trial ({error}); remove it") from None
        fresh = [record for record in todo if not record.cached]

        def make(record):
            try:
                return prepare(built[record.number], folder / "trials" / record.name, settings.kind)
            except (StudyError, DesignError, OSError, ValueError, RuntimeError) as error:
                return error

        with ThreadPoolExecutor(max_workers=workers) as pool:
            made = dict(zip([record.number for record in fresh], pool.map(make, fresh)))
        jobs, owners = [], []
        for record in fresh:
            if isinstance(made[record.number], Exception):
                record.state, record.reason = "failed", str(made[record.number])
                continue
            for point in settings.points:
                jobs.append((built[record.number], made[record.number], corner_of[point],
                             folder / "trials" / record.name / f"steady_{point[0]}_{point[1]:g}C"))
                owners.append((record, point_key(*point)))
        for (record, key), row in zip(owners, run_points(jobs, workers)):
            record.points[key] = row

        # judge and tell, in trial order
        for trial, record in zip(asked, batch):
            if record.state == "rejected" and record.number not in built:
                constrain(trial, (1.0,) * len(CONSTRAINTS))
                trial.set_user_attr("reason", record.reason)
                study.tell(trial, state=TrialState.PRUNED)
                report(progress(record, settings))
                continue
            errors = [row["error"] for row in record.points.values() if "error" in row]
            if record.state != "failed" and errors:
                record.state, record.reason = "failed", errors[0]
            if record.state == "failed":
                trial.set_user_attr("reason", record.reason)
                study.tell(trial, state=TrialState.FAIL)
                report(progress(record, settings))
                continue
            try:
                record.verdict = judge({point_key(*point): record.points[point_key(*point)]["vout"]
                                        for point in settings.vout_points},
                                       {point_key(*point): record.points[point_key(*point)]["pce"]
                                        for point in settings.pce_points},
                                       settings.need_v, record.sizes["width_um"], record.sizes["height_um"],
                                       settings.side_um, settings.request.pce)
            except (StudyError, KeyError, TypeError) as error:
                record.state, record.reason = "failed", f"figures: {error}"
                trial.set_user_attr("reason", record.reason)
                study.tell(trial, state=TrialState.FAIL)
                report(progress(record, settings))
                continue
            record.state = "complete"
            if cache is not None and not record.cached:
                cache.mkdir(parents=True, exist_ok=True)
                (cache / f"{keys[record.number]}.json").write_text(json.dumps(record.points, indent=1) + "\n")
            constrain(trial, record.verdict.fractions)
            trial.set_user_attr("sizes", record.sizes)
            study.tell(trial, record.verdict.objective)
            report(progress(record, settings))
        records.extend(batch)
    return records


def progress(record, settings):
    candidate, sizes = record.candidate, record.sizes
    head = f"trial {record.number + 1}/{settings.trials} {record.name}: {candidate.stages} stages"
    if sizes:
        head += (f", M1 {sizes['m1_w_um']:g}/{sizes['m1_l_um']:g} um in {sizes['m1_fingers']}, "
                 f"M2 {sizes['m2_w_um']:g}/{sizes['m2_l_um']:g} um in {sizes['m2_fingers']}, "
                 f"Cc {sizes['cc_pf']:.2f} pF{' stacked' if candidate.cc_stacked else ''}, "
                 f"Cs {sizes['cs_pf']:.2f} pF{' stacked' if candidate.cs_stacked else ''}")
    if record.state != "complete":
        return f"{head}: {record.state}, {record.reason}"
    verdict = record.verdict
    return (f"{head}: least VOUT {verdict.least_vout:.4f} V at {verdict.least_vout_point}, worst PCE "
            f"{verdict.objective:.2f} % at {verdict.worst_pce_point}, "
            f"{'feasible' if verdict.feasible else 'infeasible'}{' (cached)' if record.cached else ''}")


COLUMNS = ("trial", "cell", "state", "stages", "m1_w_um", "m1_fingers", "m1_finger_um", "m1_l_um", "m2_w_um",
           "m2_fingers", "m2_finger_um", "m2_l_um", "share", "cc_pf", "cs_pf", "cc_stacked", "cs_stacked",
           "width_um", "height_um")


def table_columns(settings):
    columns = list(COLUMNS)
    for corner, temp in settings.points:
        columns += [f"vout {corner} {temp:g} C", f"pce {corner} {temp:g} C"]
    columns += ["pw_fwd_ua", "pw_avg_ua", "least_vout", "worst_pce", "feasible", "drc_lvs", "junction_ff85_ua",
                "reason"]
    return columns


def _cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def table_rows(records, settings):
    rows = []
    for record in records:
        sizes, candidate = record.sizes, record.candidate
        row = {"trial": record.number, "cell": record.name, "state": record.state, "stages": candidate.stages,
               "share": f"{candidate.share:.4f}", "cc_stacked": candidate.cc_stacked,
               "cs_stacked": candidate.cs_stacked, "reason": record.reason}
        for key in ("m1_w_um", "m1_fingers", "m1_finger_um", "m1_l_um", "m2_w_um", "m2_fingers", "m2_finger_um",
                    "m2_l_um", "cc_pf", "cs_pf", "width_um", "height_um"):
            row[key] = sizes.get(key, "")
        forward, average = [], []
        for corner, temp in settings.points:
            found = record.points.get(point_key(corner, temp), {})
            row[f"vout {corner} {temp:g} C"] = _cell(found.get("vout"), 4)
            row[f"pce {corner} {temp:g} C"] = _cell(found.get("pce"), 2)
            forward.append(found.get("pw_fwd_ua"))
            average.append(found.get("pw_avg_ua"))
        forward = [value for value in forward if value is not None]
        average = [value for value in average if value is not None]
        row["pw_fwd_ua"] = _cell(max(forward), 4) if forward else ""
        row["pw_avg_ua"] = _cell(max(average), 4) if average else ""
        row["least_vout"] = _cell(record.verdict.least_vout if record.verdict else None, 4)
        row["worst_pce"] = _cell(record.objective, 2)
        row["feasible"] = "" if record.verdict is None else ("yes" if record.feasible else "no")
        row["drc_lvs"] = record.layout
        row["junction_ff85_ua"] = _cell(record.junction_ua, 4)
        rows.append(row)
    return rows


def write_table(path, records, settings):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.DictWriter(file, table_columns(settings))
        writer.writeheader()
        writer.writerows(table_rows(records, settings))


def junction_figure(rows):
    """Largest forward junction current of a trial's runs in uA; a run without the figure fails."""
    values = {}
    for key, row in rows.items():
        value = row.get("pw_fwd_ua")
        if value is None:
            raise StudyError(f"{key}: no junction current in the run")
        values[key] = value
    key, least = worst({key: -value for key, value in values.items()}, "junction current")
    return key, -least


def finalise(records, settings, folder, workers=None, report=ngspice.say):
    """Judge the best feasible trials in DRC and LVS, run the junction point for the five best that pass and pick
    the winner by the 1 % rule. Returns the winner, the finalists, whether the winner met the rule and the trials
    dropped in DRC or LVS."""
    finalists, dropped = screen(records, settings, folder, workers or ngspice.default_workers(), report)
    if not finalists:
        return None, finalists, False, dropped
    point = corners.corner(*JUNCTION_POINT, settings.limits)
    key = point_key(*JUNCTION_POINT)
    jobs = []
    for record in finalists:
        built, path, trial = trial_netlist(record, settings, folder)
        jobs.append((built, path, point, trial / f"steady_{point.name}_{point.temp:g}C"))
    has_wells = bool(wells.junctions(jobs[0][0]))
    for record, row in zip(finalists, run_points(jobs, workers or ngspice.default_workers())):
        if "error" in row:
            raise StudyError(f"finalist {record.name} at {key}: {row['error']}")
        record.points[key] = row
        # a cell without a deep n-well has no well junction to judge
        record.junction_ua = junction_figure(record.points)[1] if has_wells else 0.0
        report(f"finalist {record.name}: worst PCE {record.objective:.2f} %, largest junction current "
               f"{record.junction_ua:.4f} uA over its points and {key}")
    limit_ua = JUNCTION_SHARE * settings.request.vout / settings.request.load * 1e6
    winner, met = pick_winner(finalists, limit_ua)
    return winner, finalists, met, dropped


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass
class Refined:
    """The outcome of a study: its records, finalists, winner, verification rows and the design to write."""

    settings: Settings
    records: list
    finalists: list
    winner: Record = None
    junction_met: bool = False
    dropped: list = field(default_factory=list)
    verified: dict = field(default_factory=dict)
    design: object = None
    cpu_s: float = 0.0
    wall_s: float = 0.0
    workers: int = 1
    stop: str = None


def verify(record, settings, corner_points, folder, workers, report=ngspice.say):
    """steady at every corner point of row vout on the winner's netlist, reusing the points that the study ran."""
    built, path, trial = trial_netlist(record, settings, folder)
    rows, jobs, keys = {}, [], []
    for point in corner_points:
        key = point_key(point.name, point.temp)
        if key in record.points:
            rows[key] = record.points[key]
            continue
        jobs.append((built, path, point, trial / f"steady_{point.name}_{point.temp:g}C"))
        keys.append(key)
    report(f"verify {record.name}: {len(jobs)} steady runs, {len(rows)} points from the study")
    for key, row in zip(keys, run_points(jobs, workers)):
        if "error" in row:
            raise StudyError(f"verify {record.name} at {key}: {row['error']}")
        rows[key] = row
    return {point_key(point.name, point.temp): rows[point_key(point.name, point.temp)] for point in corner_points}


def misses(rows, vout_min, pce_min, pce_temps):
    """Rows vout and pce where they miss at the points of rows keyed as 'fs -40 C', each as (row, the least figure
    and its point against the limit, the count of points missed); PCE is judged at the temperatures of pce_temps.

    A point key or figure that can't be read fails."""
    short = {"vout": {}, "pce": {}}
    for key, row in rows.items():
        parts = key.split()
        try:
            temp = float(parts[1])
        except (IndexError, ValueError):
            raise StudyError(f"point {key!r}: no temperature in its name") from None
        for name, limit in (("vout", vout_min), ("pce", pce_min)):
            value = row.get(name) if isinstance(row, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{name} at {key}: {value!r} is not a number")
            if value < limit and (name == "vout" or temp in pce_temps):
                short[name][key] = value
    found = []
    for name, unit, limit in (("vout", "V", vout_min), ("pce", "%", pce_min)):
        if short[name]:
            key, value = worst(short[name], name)
            figure = f"{value:.4f} V" if unit == "V" else f"{value:.2f} %"
            against = f"the {limit:g} V target" if unit == "V" else f"the {limit:g} % of row pce"
            found.append((name, f"{figure} at {key}, below {against},", len(short[name])))
    return found


def refine(settings, folder, corner_points, workers=None, command="", report=ngspice.say, cache=None):
    """The study, its finalists at the junction point, the winner and its check at every corner point."""
    workers = ngspice.default_workers() if workers is None else workers
    start_cpu, start = children_cpu_s(), time.monotonic()
    records = run_study(settings, folder, workers, report, cache)
    winner, finalists, met, dropped = finalise(records, settings, folder, workers, report)
    refined = Refined(settings, records, finalists, winner, met, dropped, workers=workers)
    if winner is None and dropped:
        write_table(Path(folder) / "trials.csv", records, settings)
        raise StudyError(f"every feasible trial of {settings.trials} fails DRC or LVS: "
                         + "; ".join(f"trial {record.number} {record.layout}" for record in dropped)
                         + f"; see {folder}/trials.csv")
    if winner is None:
        # no candidate met the constraints: the least short against its limits, then the best, then the first drawn
        done = [record for record in records if record.state == "complete"]
        if not done:
            raise StudyError(f"no trial of {settings.trials} ran to the end; see {folder}/trials.csv")
        best = min(done, key=lambda record: (record.verdict.shortfall, -record.objective, record.number))
        refined.winner = best
        # judge the written design in DRC and LVS too, so that its notes never hide a failing layout
        built, _, trial = trial_netlist(best, settings, folder)
        failing = layout_verdict(built, trial)
        best.layout = "fails " + ", ".join(failing) if failing else "clean"
        refined.stop = (f"no trial of {settings.trials} met the constraints; the least short, trial {best.number}, "
                        f"is written with {best.verdict.least_vout:.4f} V at {best.verdict.least_vout_point} "
                        f"against {settings.need_v:.3f} V and {best.verdict.objective:.2f} % at "
                        f"{best.verdict.worst_pce_point} against {settings.request.pce:g} %"
                        + (f", and its layout {best.layout} in signoff run --only drc,lvs" if failing else "")
                        + "; set --stages to try another count")
    else:
        refined.verified = verify(winner, settings, corner_points, folder, workers, report)
        found = misses(refined.verified, settings.request.vout, settings.request.pce,
                       {temp for _, temp in settings.pce_points})
        if found:
            refined.stop = f"the winner, trial {winner.number}, gives " + " and ".join(
                f"{text} at {count} of {len(refined.verified)} corner points of row {row}"
                for row, text, count in found)
    refined.cpu_s, refined.wall_s = children_cpu_s() - start_cpu, time.monotonic() - start
    write_table(Path(folder) / "trials.csv", records, settings)
    refined.design, _ = build(settings.name, settings.request, settings.variant, refined.winner.candidate,
                              settings.side_um, notes(refined, command))
    return refined


def notes(refined, command):
    settings, winner = refined.settings, refined.winner
    sizes, candidate = winner.sizes, winner.candidate
    done = [record for record in refined.records if record.state == "complete"]
    feasible = [record for record in done if record.feasible]
    parts = [
        f"Written by argrectsizer {__version__} size{(' ' + command) if command else ''}; do not edit by hand.",
        f"Refined by an Optuna study (TPE sampler, seed {settings.seed}, {settings.trials} trials in batches of "
        f"{settings.batch}) on the {settings.kind} netlist with the well junctions, at VOUT "
        f"{', '.join(point_key(*point) for point in settings.vout_points)} and PCE "
        f"{', '.join(point_key(*point) for point in settings.pce_points)}: {len(done)} trials ran, "
        f"{len(feasible)} met VOUT >= {settings.need_v:.3f} V ({settings.guard_v * 1e3:g} mV guard band) and PCE "
        f">= {settings.request.pce:g} % inside the {settings.side_um:g} um square, in {refined.cpu_s / 3600:.2f} CPU "
        f"hours on {refined.workers} workers.",
        f"Trial {winner.number} ({winner.name}) was chosen: {candidate.stages} stages, M1 W = {sizes['m1_w_um']:g} um "
        f"in {sizes['m1_fingers']} fingers at L = {sizes['m1_l_um']:g} um, M2 W = {sizes['m2_w_um']:g} um in "
        f"{sizes['m2_fingers']} fingers at L = {sizes['m2_l_um']:g} um, Cc = {sizes['cc_pf']:.2f} pF and "
        f"Cs = {sizes['cs_pf']:.2f} pF ({'stacked' if candidate.cc_stacked else 'single'} and "
        f"{'stacked' if candidate.cs_stacked else 'single'} MIM), cell {sizes['width_um']:g} x "
        f"{sizes['height_um']:g} um.",
    ]
    if winner.verdict is not None:
        parts.append(f"In the study its least VOUT was {winner.verdict.least_vout:.4f} V at "
                     f"{winner.verdict.least_vout_point} and its worst PCE {winner.verdict.objective:.2f} % at "
                     f"{winner.verdict.worst_pce_point}.")
    if refined.finalists:
        limit = JUNCTION_SHARE * settings.request.vout / settings.request.load * 1e9
        parts.append(f"Of the {len(refined.finalists)} best feasible trials run at {point_key(*JUNCTION_POINT)}, "
                     + (f"it is the best whose junction current meets 1 % of the load current ({limit:.0f} nA)"
                        if refined.junction_met else
                        f"none met 1 % of the load current ({limit:.0f} nA), so it is the one with the least "
                        f"junction current") + f", {winner.junction_ua:.4f} uA at the peak.")
    if refined.dropped:
        parts.append("Dropped before the junction point because signoff run --only drc,lvs failed: "
                     + "; ".join(f"trial {record.number} ({record.name}), {record.layout}"
                                 for record in refined.dropped) + ".")
    if refined.verified:
        key, least = worst({key: row["vout"] for key, row in refined.verified.items()}, "vout")
        pce_key, pce_least = worst({key: row["pce"] for key, row in refined.verified.items()}, "pce")
        parts.append(f"The steady bench at all {len(refined.verified)} corner points of row vout gave at least "
                     f"{least:.4f} V (at {key}) and a PCE of at least {pce_least:.2f} % (at {pce_key}).")
    if refined.stop:
        parts.append(f"Shortfall: {refined.stop}.")
    return " ".join(parts)


def verification_table(refined):
    lines = [f"steady bench of {refined.winner.name} on its {refined.settings.kind} netlist, every corner point of "
             f"row vout", "", "| point | VOUT (V) | PCE (%) | Pin (uW) | well current (uA) |", "|---|---|---|---|---|"]
    for key, row in refined.verified.items():
        lines.append(f"| {key} | {row['vout']:.4f} | {row['pce']:.2f} | {row['pin_uw']:.3f} | "
                     f"{_cell(row.get('pw_fwd_ua'), 4)} |")
    return "\n".join(lines)


def first_candidate(made):
    """The first cut as the study's first trial, where its sizes lie inside the study's ranges."""
    inside = (W_RANGE_UM[0] <= made.w_um <= W_RANGE_UM[1] and FINGER_RANGE_UM[0] <= made.finger_um <= FINGER_RANGE_UM[1]
              and L_RANGE_UM[0] <= made.length.l_um <= L_RANGE_UM[1])
    if not inside:
        return None
    l_um = round(L_RANGE_UM[0] + round((made.length.l_um - L_RANGE_UM[0]) / L_STEP_UM) * L_STEP_UM, 6)
    return Candidate(made.n0, made.w_um, l_um, made.finger_um, made.w_um, l_um, made.finger_um, 0.5, True, True)

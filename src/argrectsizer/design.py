"""Design file"""

import copy
import hashlib
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__
from .request import STAGES_MAX, Request, RequestError
from .variants import VARIANTS

ROLES = ("m1", "m2")
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
STACKED_CAP_MODEL = "sky130_fd_pr__cap_mim_m3_2"
TIE_DIODE = "sky130_fd_pr__diode_pd2nw_05v5"

DESIGN_KEYS = ("name", "tool_version", "variant", "stages", "request", "notes", "tie_diode_um", "devices", "capacitors")
DEVICE_KEYS = ("name", "role", "stage", "w_um", "l_um", "fingers", "drain", "source", "body", "outer", "tie")
CAPACITOR_KEYS = ("name", "stage", "top", "bottom", "w_um", "l_um", "stacked")
CAPACITOR_KINDS = ("cc", "cs")

# variants whose devices sit each in its own p-well, and the nets that such a body can be tied to instead
ISOLATED = ("gb", "dc")
TIES = ("source",)

# The name becomes the .subckt name and the stem of every output file
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# smallest drawn sizes
L_MIN_UM = 0.15
FINGER_W_MIN_UM = 0.42
CAP_SIDE_MIN_UM = 1.0
TIE_DIODE_MIN_UM = 0.5

# The met5 over a stacked capacitor is at least 1.6 um wide (met5.1) and stays inside its capm2,
# so a stacked capacitor needs more than the least capm side.
STACKED_SIDE_MIN_UM = 1.8

# largest counts and sides that the generator draws
FINGERS_MAX = 200
CAP_SIDE_MAX_UM = 1000.0
TIE_DIODE_MAX_UM = 20.0

# The upper edges of the nfet_01v8_lvt bins are exclusive, because ngspice takes a bin only for
# wmin <= w < wmax and lmin <= l < lmax, and stops with "could not find a valid modelname" otherwise.
# The continuous bins leave no gaps between 0.42 um and their top edges. The combined library that
# the benches and sign-off load ends at W = 1010 um and L = 20.2 um, the per-corner model files
# (libs.ref, loaded by libs.tech/ngspice) at 100 um for both, so the lower edge of the two applies.
FINGER_W_MAX_UM = 100.0
L_MAX_UM = 20.2

# Sizes are compared as the netlist writes them, to 6 decimals, because ngspice bins on that number
DIGITS = 6

# drawn sizes lie on the manufacturing grid (x.1b), or the layout would be off grid
GRID_UM = 0.005


def _on_grid(value):
    steps = value / GRID_UM
    return math.isfinite(steps) and abs(round(steps) * GRID_UM - value) < 1e-9


class DesignError(ValueError):
    """A design file that can't be used, named by its field."""


@dataclass
class Device:
    name: str
    role: str
    stage: int
    w_um: float
    l_um: float
    fingers: int
    drain: str
    source: str
    body: str
    # the terminal that gets the two end columns of diffusion
    outer: str = "drain"
    # "source" where the body leaves the variant's net for the device's own source
    tie: str = None

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@dataclass
class Capacitor:
    name: str
    stage: int
    top: str
    bottom: str
    w_um: float
    l_um: float
    # a cap_mim_m3_2 over the cap_mim_m3_1 on the same footprint, in parallel
    stacked: bool = False

    @property
    def kind(self):
        return self.name[:2]


@dataclass
class Design:
    name: str
    variant: str
    stages: int
    devices: list
    capacitors: list
    request: dict = field(default_factory=dict)
    notes: str = ""
    tool_version: str = __version__
    tie_diode_um: float = 1.0

    @property
    def isolated(self):
        return self.variant in ISOLATED

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    def capacitor(self, name):
        return next(capacitor for capacitor in self.capacitors if capacitor.name == name)

    def nets(self):
        found = ["RF", "VOUT", "VSS"]
        for device in self.devices:
            for net in (device.drain, device.source, device.body):
                if net not in found:
                    found.append(net)
        return found


def node(stage, stages):
    """Name of the output of stage (0 is the chain's input)."""
    if stage == 0:
        return "VSS"
    if stage == stages:
        return "VOUT"
    return f"v{stage}"


def body_net(variant, role, stage, stages):
    below, pump = node(stage - 1, stages), f"a{stage}"
    if variant == "trad":
        return "VSS"
    if variant == "gb":
        return below if role == "m1" else pump
    if variant == "dc":
        return below
    raise DesignError(f"variant: unknown variant '{variant}'")


def chain(role, stage, stages):
    """Drain, source and outer terminal of a device of the chain."""
    below, pump, above = node(stage - 1, stages), f"a{stage}", node(stage, stages)
    # keep the end columns off the pump node, which swings at RF
    if role == "m1":
        return below, pump, "drain"
    return pump, above, "source"


def plates(stage, stages):
    """Top and bottom plate of each capacitor of a stage."""
    return {f"cc{stage}": (f"a{stage}", "RF"), f"cs{stage}": (node(stage, stages), "VSS")}


def build(name, variant, stages, w_um, l_um, fingers, cc_um, cs_um, request, notes="", stacked=None):
    """A checked design with sizes shared by role: w_um, l_um, fingers as {role: value}, capacitors as (w, l).

    stacked gives {"cc": bool, "cs": bool}, and a kind left out is not stacked.
    """
    stacked = dict(stacked or {})
    unknown = sorted(str(kind) for kind in stacked if kind not in CAPACITOR_KINDS)
    if unknown:
        raise DesignError(f"stacked: {', '.join(unknown)} is no capacitor kind (expected cc, cs)")
    devices, capacitors = [], []
    for stage in range(1, stages + 1):
        for role in ROLES:
            drain, source, outer = chain(role, stage, stages)
            devices.append(Device(f"{role}_{stage}", role, stage, w_um[role], l_um[role], fingers[role],
                                  drain, source, body_net(variant, role, stage, stages), outer))
        for capacitor, (top, bottom) in plates(stage, stages).items():
            kind = capacitor[:2]
            sides = cc_um if kind == "cc" else cs_um
            capacitors.append(Capacitor(capacitor, stage, top, bottom, *sides, stacked.get(kind, False)))
    built = Design(name, variant, stages, devices, capacitors, request, notes)

    # Pass the design through the file checks, so that a design in memory is always one that loads
    return from_dict(to_dict(built))


def _show(value):
    if isinstance(value, dict):
        return "an object"
    if isinstance(value, list):
        return "a list"
    if value is None:
        return "null"
    if isinstance(value, bool):
        return "true" if value else "false"
    try:
        text = repr(value)
    except ValueError:
        return "a number too long to print"
    return text if len(text) <= 40 else f"{text[:37]}..."


def _key(key):
    return key if isinstance(key, str) and NAME.fullmatch(key) else repr(key)


def _known(record, keys, where, kind):
    for key in record:
        if key not in keys:
            raise DesignError(f"{where}.{_key(key)}: not a {kind} field (expected {', '.join(keys)})")


def _number(record, key, where, integer=False):
    if key not in record:
        raise DesignError(f"{where}.{key}: missing")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, int if integer else (int, float)):
        raise DesignError(f"{where}.{key}: expected {'a whole' if integer else 'a'} number, got {_show(value)}")
    try:
        finite = math.isfinite(value)
    except OverflowError:
        raise DesignError(f"{where}.{key}: number too large") from None
    if not finite:
        raise DesignError(f"{where}.{key}: {value} is not a finite number")
    return value


def _text(record, key, where, empty=False):
    if key not in record:
        raise DesignError(f"{where}.{key}: missing")
    value = record[key]
    if not isinstance(value, str):
        raise DesignError(f"{where}.{key}: expected text, got {_show(value)}")
    if not value and not empty:
        raise DesignError(f"{where}.{key}: empty")
    return value


def _list(record, key, stages):
    if key not in record:
        raise DesignError(f"{key}: missing")
    if not isinstance(record[key], list):
        raise DesignError(f"{key}: expected a list of {2 * stages} objects, got {_show(record[key])}")
    return record[key]


def _object(item, where):
    if not isinstance(item, dict):
        raise DesignError(f"{where}: expected an object, got {_show(item)}")
    return item


def _flag(record, key, where):
    if key not in record:
        return False
    value = record[key]
    if not isinstance(value, bool):
        raise DesignError(f"{where}.{key}: expected true or false, got {_show(value)}")
    return value


def _stage(item, where, stages):
    stage = _number(item, "stage", where, integer=True)
    if not 1 <= stage <= stages:
        raise DesignError(f"{where}.stage: must be within 1 to {stages}, got {stage}")
    return stage


def _once(name, index, seen, kind):
    if name in seen:
        raise DesignError(f"{kind}[{index}].name: {name} is given twice (also {kind}[{seen[name]}])")
    seen[name] = index


def _missing(seen, names, count, stages, kind):
    if len(seen) != 2 * stages:
        # the names are unique and valid, so the first absent one lies within the first count // 2 + 1 stages
        absent = next(name for name in names if name not in seen)
        raise DesignError(f"{kind}: {absent} missing, expected {2 * stages} {kind} for {stages} stages, got {count}")


def _device(item, where, variant, stages, seen, index):
    _known(item, DEVICE_KEYS, where, "device")

    # check the name, role and stage
    name = _text(item, "name", where)
    role = _text(item, "role", where)
    if role not in ROLES:
        raise DesignError(f"{where}.role: must be m1 or m2, got {role!r}")
    stage = _stage(item, where, stages)
    if name != f"{role}_{stage}":
        raise DesignError(f"{where}.name: {name!r} must be {role}_{stage}, the {role} of stage {stage}")
    _once(name, index, seen, "devices")

    # check the sizes
    w_um = _number(item, "w_um", where)
    l_um = _number(item, "l_um", where)
    fingers = _number(item, "fingers", where, integer=True)
    if not 2 <= fingers <= FINGERS_MAX:
        raise DesignError(f"{where}.fingers: must be within 2 to {FINGERS_MAX}, got {fingers}")
    if fingers % 2:
        raise DesignError(f"{where}.fingers: {fingers} is odd, but both end columns of diffusion must carry "
                          f"the outer terminal, which takes an even count")
    finger_um = round(w_um / fingers, DIGITS)
    if finger_um < FINGER_W_MIN_UM:
        raise DesignError(f"{where}.w_um: {finger_um:g} um a finger is below the lvt model's {FINGER_W_MIN_UM} um")
    if finger_um >= FINGER_W_MAX_UM:
        raise DesignError(f"{where}.w_um: {finger_um:g} um a finger has no lvt model bin, "
                          f"the bins end below {FINGER_W_MAX_UM:g} um")
    if not _on_grid(finger_um):
        raise DesignError(f"{where}.w_um: {w_um:g} um in {fingers} fingers gives {finger_um:g} um a finger, "
                          f"off the {GRID_UM} um grid")
    length_um = round(l_um, DIGITS)
    if not _on_grid(length_um):
        raise DesignError(f"{where}.l_um: {length_um:g} um is off the {GRID_UM} um grid")
    if length_um < L_MIN_UM:
        raise DesignError(f"{where}.l_um: {length_um:g} um is below the kit's {L_MIN_UM} um")
    if length_um >= L_MAX_UM:
        raise DesignError(f"{where}.l_um: {length_um:g} um has no lvt model bin, the bins end below {L_MAX_UM:g} um")

    # check the nets against the chain
    drain, source, outer = chain(role, stage, stages)
    for key, expected in (("drain", drain), ("source", source)):
        net = _text(item, key, where)
        if net != expected:
            raise DesignError(f"{where}.{key}: {net!r} must be {expected}, the {key} of {name} in the chain")
    body = _text(item, "body", where)
    tie = _tie(item, name, variant, source, body)
    expected = body_net(variant, role, stage, stages)
    if tie is None and body != expected:
        raise DesignError(f"devices[{name}].body: {body!r} must be {expected} in the {variant} variant")
    terminal = _text(item, "outer", where)
    if terminal != outer:
        raise DesignError(f"{where}.outer: {terminal!r} must be {outer}, to keep the end columns off the pump node a{stage}")
    return Device(name, role, stage, w_um, l_um, fingers, drain, source, body, outer, tie)


def _tie(item, name, variant, source, body):
    if "tie" not in item:
        return None
    value = item["tie"]
    if value not in TIES:
        raise DesignError(f"devices[{name}].tie: must be {' or '.join(TIES)}, got {_show(value)}")

    # allow a tie only where the device has a p-well of its own
    if variant not in ISOLATED:
        raise DesignError(f"devices[{name}].tie: the {variant} variant has every body on VSS in the substrate, "
                          f"leave the key out")
    if body != source:
        raise DesignError(f"devices[{name}].tie: {value} needs the body on the source {source}, got {body!r}")
    return value


def _capacitor(item, where, stages, seen, index):
    _known(item, CAPACITOR_KEYS, where, "capacitor")

    # check the name and stage
    name = _text(item, "name", where)
    stage = _stage(item, where, stages)
    nets = plates(stage, stages)
    if name not in nets:
        raise DesignError(f"{where}.name: {name!r} must be cc{stage} or cs{stage}, the capacitors of stage {stage}")
    _once(name, index, seen, "capacitors")

    # check the plates and sides
    for key, expected in zip(("top", "bottom"), nets[name]):
        net = _text(item, key, where)
        if net != expected:
            raise DesignError(f"{where}.{key}: {net!r} must be {expected}, the {key} plate of {name}")
    sides = []
    for key in ("w_um", "l_um"):
        side = _number(item, key, where)
        if round(side, DIGITS) < CAP_SIDE_MIN_UM:
            raise DesignError(f"{where}.{key}: {side:g} um is below the smallest capm side of {CAP_SIDE_MIN_UM:g} um")
        if side > CAP_SIDE_MAX_UM:
            raise DesignError(f"{where}.{key}: {side:g} um is above the largest capm side of {CAP_SIDE_MAX_UM:g} um")
        if not _on_grid(side):
            raise DesignError(f"{where}.{key}: {side:g} um is off the {GRID_UM} um grid")
        sides.append(side)

    # check the room for the met5 of a stacked capacitor
    stacked = _flag(item, "stacked", where)
    if stacked:
        for key, side in zip(("w_um", "l_um"), sides):
            if round(side, DIGITS) < STACKED_SIDE_MIN_UM:
                raise DesignError(f"{where}.{key}: {side:g} um is below {STACKED_SIDE_MIN_UM:g} um, "
                                  f"the smallest side of a stacked capacitor")
    return Capacitor(name, stage, *nets[name], *sides, stacked)


def _request(record, variant, stages):
    if "request" not in record:
        raise DesignError("request: missing")
    value = _object(record["request"], "request")
    try:
        request = Request.from_dict(value)
    except RequestError as error:
        raise DesignError("request." + " ".join(str(error).splitlines())) from None

    # match the design
    if request.short_variant != variant:
        raise DesignError(f"request.variant: {request.variant} is the {request.short_variant} variant, "
                          f"but the design is {variant}")
    if request.stages not in ("auto", stages):
        raise DesignError(f"request.stages: {request.stages} differs from the design's {stages} stages")
    return dict(value)


def _tie_diode(record, variant):
    if "tie_diode_um" not in record:
        return 1.0
    if variant == "trad":
        raise DesignError("design.tie_diode_um: the trad variant has no tie diode, leave the key out")
    side = _number(record, "tie_diode_um", "design")
    if side < TIE_DIODE_MIN_UM:
        raise DesignError(f"design.tie_diode_um: {side:g} um is below {TIE_DIODE_MIN_UM} um, "
                          f"the smallest tie diode that the layout draws")
    if side > TIE_DIODE_MAX_UM:
        raise DesignError(f"design.tie_diode_um: {side:g} um is above {TIE_DIODE_MAX_UM:g} um")
    if not _on_grid(side):
        raise DesignError(f"design.tie_diode_um: {side:g} um is off the {GRID_UM} um grid")
    return side


def from_dict(record):
    if not isinstance(record, dict):
        raise DesignError(f"design: expected an object, got {_show(record)}")
    _known(record, DESIGN_KEYS, "design", "design")

    # check the header
    name = _text(record, "name", "design")
    if not NAME.fullmatch(name):
        raise DesignError(f"design.name: {name!r} is not a SPICE identifier "
                          f"(letters, digits and _, not starting with a digit)")
    variant = _text(record, "variant", "design")
    if variant not in VARIANTS.values():
        raise DesignError(f"design.variant: must be one of {', '.join(VARIANTS.values())}, got {variant!r}")
    stages = _number(record, "stages", "design", integer=True)
    if not 1 <= stages <= STAGES_MAX:
        raise DesignError(f"design.stages: must be within 1 to {STAGES_MAX}, got {stages}")
    tool_version = _text(record, "tool_version", "design") if "tool_version" in record else __version__
    notes = _text(record, "notes", "design", empty=True) if "notes" in record else ""
    request = _request(record, variant, stages)
    tie_diode_um = _tie_diode(record, variant)

    # check the devices, one m1 and one m2 a stage
    seen = {}
    items = _list(record, "devices", stages)
    devices = [_device(_object(item, f"devices[{index}]"), f"devices[{index}]", variant, stages, seen, index)
               for index, item in enumerate(items)]
    names = (f"{role}_{stage}" for stage in range(1, stages + 1) for role in ROLES)
    _missing(seen, names, len(items), stages, "devices")

    # check the capacitors, one cc and one cs a stage
    seen = {}
    items = _list(record, "capacitors", stages)
    capacitors = [_capacitor(_object(item, f"capacitors[{index}]"), f"capacitors[{index}]", stages, seen, index)
                  for index, item in enumerate(items)]
    names = (name for stage in range(1, stages + 1) for name in (f"cc{stage}", f"cs{stage}"))
    _missing(seen, names, len(items), stages, "capacitors")

    return Design(name, variant, stages, devices, capacitors, request, notes, tool_version, tie_diode_um)


def load(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DesignError(f"design: no file {path}") from None
    except OSError as error:
        raise DesignError(f"design: can't read {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"design: {path} is not JSON ({error.msg} at line {error.lineno})") from None
    except UnicodeDecodeError:
        raise DesignError(f"design: {path} is not JSON (not UTF-8 text)") from None
    except RecursionError:
        raise DesignError(f"design: {path} is not JSON that can be read (nested too deeply)") from None
    except ValueError as error:
        raise DesignError(f"design: {path} is not JSON that can be read ({error})") from None
    return from_dict(record)


def to_dict(design):
    record = {
        "name": design.name,
        "tool_version": design.tool_version,
        "variant": design.variant,
        "stages": design.stages,
        "request": copy.deepcopy(design.request),
        "notes": design.notes,
    }

    # the trad variant has no tie diode
    if design.isolated:
        record["tie_diode_um"] = design.tie_diode_um
    record["devices"] = [_device_record(device) for device in design.devices]
    record["capacitors"] = [_capacitor_record(capacitor) for capacitor in design.capacitors]
    return record


def _device_record(device):
    # write tie only where it is set, so that every device without one reads back unchanged
    record = dict(vars(device))
    if record["tie"] is None:
        del record["tie"]
    return record


def _capacitor_record(capacitor):
    # write stacked only where it is set, so that files from before stacking read back unchanged
    record = dict(vars(capacitor))
    if not record["stacked"]:
        del record["stacked"]
    return record


def digest(design):
    """sha256 of the design's fields, which the schematic and the reduced netlist carry in their headers."""
    text = json.dumps(to_dict(design), sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def save(design, path):
    Path(path).write_text(json.dumps(to_dict(design), indent=2) + "\n")

"""Design file"""

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__

VARIANTS = {"gate-bulk": "gb", "traditional": "trad", "dc-bulk": "dc"}
ROLES = ("m1", "m2")
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
TIE_DIODE = "sky130_fd_pr__diode_pd2nw_05v5"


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
        return self.variant in ("gb", "dc")

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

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


def build(name, variant, stages, w_um, l_um, fingers, cc_um, cs_um, request=None, notes=""):
    """A design with sizes shared by role: w_um, l_um, fingers as {role: value}, capacitors as (w, l)."""
    devices, capacitors = [], []
    for stage in range(1, stages + 1):
        below, pump, above = node(stage - 1, stages), f"a{stage}", node(stage, stages)
        for role, drain, source in (("m1", below, pump), ("m2", pump, above)):
            # keep the end columns off the pump node, which swings at RF
            outer = "drain" if role == "m1" else "source"
            devices.append(Device(f"{role}_{stage}", role, stage, w_um[role], l_um[role], fingers[role],
                                  drain, source, body_net(variant, role, stage, stages), outer))
        capacitors.append(Capacitor(f"cc{stage}", stage, pump, "RF", *cc_um))
        capacitors.append(Capacitor(f"cs{stage}", stage, above, "VSS", *cs_um))
    return Design(name, variant, stages, devices, capacitors, request or {}, notes)


def _number(record, key, where, low=None, integer=False):
    if key not in record:
        raise DesignError(f"{where}.{key}: missing")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
        raise DesignError(f"{where}.{key}: expected a {'whole ' if integer else ''}number, got {value!r}")
    if low is not None and value <= low:
        raise DesignError(f"{where}.{key}: must be above {low}, got {value}")
    return value


def _text(record, key, where, choices=None):
    if key not in record or not isinstance(record[key], str) or not record[key]:
        raise DesignError(f"{where}.{key}: missing or not a name")
    if choices is not None and record[key] not in choices:
        raise DesignError(f"{where}.{key}: must be one of {', '.join(choices)}, got {record[key]!r}")
    return record[key]


def from_dict(record):
    if not isinstance(record, dict):
        raise DesignError("design: expected an object")
    name = _text(record, "name", "design")
    variant = _text(record, "variant", "design", ("gb", "trad", "dc"))
    stages = _number(record, "stages", "design", 0, integer=True)
    devices = []
    for at, item in enumerate(record.get("devices") or []):
        where = f"devices[{at}]"
        if not isinstance(item, dict):
            raise DesignError(f"{where}: expected an object")
        device = Device(_text(item, "name", where), _text(item, "role", where, ROLES), _number(item, "stage", where, 0, True),
                        _number(item, "w_um", where, 0), _number(item, "l_um", where, 0), _number(item, "fingers", where, 0, True),
                        _text(item, "drain", where), _text(item, "source", where), _text(item, "body", where),
                        item.get("outer", "drain"))
        if device.l_um < 0.15:
            raise DesignError(f"{where}.l_um: {device.l_um} is below the kit's 0.15 um")
        if device.finger_w_um < 0.42:
            raise DesignError(f"{where}.w_um: {device.finger_w_um:.3f} um a finger is below the lvt model's 0.42 um")
        if device.outer not in ("drain", "source"):
            raise DesignError(f"{where}.outer: must be drain or source, got {device.outer!r}")
        devices.append(device)
    if len(devices) != 2 * stages:
        raise DesignError(f"devices: expected {2 * stages} devices for {stages} stages, got {len(devices)}")
    capacitors = []
    for at, item in enumerate(record.get("capacitors") or []):
        where = f"capacitors[{at}]"
        if not isinstance(item, dict):
            raise DesignError(f"{where}: expected an object")
        capacitors.append(Capacitor(_text(item, "name", where), _number(item, "stage", where, 0, True), _text(item, "top", where),
                                    _text(item, "bottom", where), _number(item, "w_um", where, 0), _number(item, "l_um", where, 0)))
        if min(capacitors[-1].w_um, capacitors[-1].l_um) < 1.0:
            raise DesignError(f"{where}: capm sides must be at least 1 um")
    if len(capacitors) != 2 * stages:
        raise DesignError(f"capacitors: expected {2 * stages} capacitors for {stages} stages, got {len(capacitors)}")
    tie_diode_um = _number(record, "tie_diode_um", "design", 0) if "tie_diode_um" in record else 1.0
    if tie_diode_um < 0.5:
        raise DesignError(f"design.tie_diode_um: {tie_diode_um} um is below 0.5 um, the smallest tie diode that the layout draws")
    design = Design(name, variant, stages, devices, capacitors, record.get("request") or {}, record.get("notes", ""),
                    record.get("tool_version", __version__), tie_diode_um)
    chain = {"RF", "VOUT", "VSS"} | {net for device in devices for net in (device.drain, device.source)}
    for device in devices:
        if device.body not in chain:
            raise DesignError(f"devices[{device.name}].body: {device.body!r} is no net of the chain")
    return design


def load(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"design: no file {path}") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"design: {path} is not JSON ({error.msg} at line {error.lineno})") from None
    except UnicodeDecodeError:
        raise DesignError(f"design: {path} is not JSON (not UTF-8 text)") from None
    return from_dict(record)


def to_dict(design):
    return {
        "name": design.name,
        "tool_version": design.tool_version,
        "variant": design.variant,
        "stages": design.stages,
        "request": design.request,
        "notes": design.notes,
        "tie_diode_um": design.tie_diode_um,
        "devices": [vars(device) for device in design.devices],
        "capacitors": [vars(capacitor) for capacitor in design.capacitors],
    }


def save(design, path):
    Path(path).write_text(json.dumps(to_dict(design), indent=2) + "\n")

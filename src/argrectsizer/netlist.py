"""Schematic netlist"""

import re
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from . import __version__
from .design import CAP_MODEL, MODEL, STACKED_CAP_MODEL, TIE_DIODE, DesignError, digest, node
from .layout.tech import SD_LENGTH

# header line that ties a netlist to the design file it was made from
DIGEST_LINE = re.compile(r"\* design sha256 (\S*)\s*")
DIGEST = re.compile(r"[0-9a-f]{64}")

ENVIRONMENT = Environment(loader=PackageLoader("argrectsizer", "templates"), undefined=StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def junctions(device):
    """Areas (um^2) and perimeters (um) of drain and source as the fingers are drawn."""
    columns = range(device.fingers + 1)
    owner = {"outer": [column for column in columns if column % 2 == 0],
             "inner": [column for column in columns if column % 2 == 1]}
    geometry = {}
    for side, owned in owner.items():
        # The perimeter takes in the gate edges, because the kit's models set permod = 1 and Magic extracts it so
        area = len(owned) * SD_LENGTH * device.finger_w_um
        perimeter = len(owned) * 2 * (SD_LENGTH + device.finger_w_um)
        geometry[side] = (area, perimeter)
    inner = "source" if device.outer == "drain" else "drain"
    return {device.outer: geometry["outer"], inner: geometry["inner"]}


def chain_nets(stages):
    return {"RF", "VOUT", "VSS"} | {f"a{stage}" for stage in range(1, stages + 1)} | \
           {node(stage, stages) for stage in range(1, stages)}


def check_nets(design):
    nets = chain_nets(design.stages)
    for kind, items, terminals in (("devices", design.devices, ("drain", "source", "body")),
                                   ("capacitors", design.capacitors, ("top", "bottom"))):
        for item in items:
            for terminal in terminals:
                net = getattr(item, terminal)
                if net not in nets:
                    raise DesignError(f"{kind}[{item.name}].{terminal}: {net!r} is no net of the {design.stages}-stage chain")


def render(design, source=None):
    check_nets(design)
    # one finger's width and areas, with m as the finger count, as the extraction writes a device
    devices = []
    for device in design.devices:
        geometry = junctions(device)
        share = {terminal: tuple(value / device.fingers for value in values) for terminal, values in geometry.items()}
        devices.append({"name": device.name, "drain": device.drain, "source": device.source, "body": device.body,
                        "w": number(device.finger_w_um), "l": number(device.l_um), "fingers": device.fingers,
                        "ad": number(share["drain"][0]), "as_": number(share["source"][0]),
                        "pd": number(share["drain"][1]), "ps": number(share["source"][1])})
    capacitors = [{"name": capacitor.name, "top": capacitor.top, "bottom": capacitor.bottom,
                   "w": number(capacitor.w_um), "l": number(capacitor.l_um), "stacked": capacitor.stacked}
                  for capacitor in design.capacitors]

    # square tie diode of side tie_diode_um
    tie = None
    if design.isolated:
        tie = {"area": number(design.tie_diode_um ** 2), "perim": number(4 * design.tie_diode_um)}

    template = ENVIRONMENT.get_template("cell.spice.j2")
    return template.render(name=design.name, version=__version__, source=source or f"designs/{design.name}.json",
                           digest=digest(design),
                           model=MODEL, cap_model=CAP_MODEL, stacked_model=STACKED_CAP_MODEL, tie_model=TIE_DIODE,
                           devices=devices, capacitors=capacitors, tie=tie)


def digest_lines(text, where="netlist"):
    """The design hash lines of a netlist's comment header, checked; a garbled one fails."""
    found = []
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        match = DIGEST_LINE.fullmatch(line)
        if match:
            if not DIGEST.fullmatch(match[1]):
                raise ValueError(f"{where}: garbled design hash line {line.strip()!r}")
            found.append(line.strip())
    if len(found) > 1:
        raise ValueError(f"{where}: {len(found)} design hash lines, one at most")
    return found


def design_digest(path):
    """The design hash in a netlist's header, or None where it carries none."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: can't read ({error.strerror})") from None
    found = digest_lines(text, path)
    return found[0].split()[-1] if found else None


def write(design, path, source=None):
    text = render(design, source)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path

"""Well junctions of the benches"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import corners, power, reduce
from .layout.placer import plan

WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
SUBSTRATE_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2dn"
MODELS = (WELL_MODEL, SUBSTRATE_MODEL)


# The card scales its capacitance by two corner multipliers that only the per-corner libraries define.
# Tie them to the combined library's own p-well to deep n-well parameters, so that the junction has
# the capacitance of the combined library's pw2dn at every corner.
MULTIPLIERS = (
    (f"{WELL_MODEL.replace('_noresistor', '')}__ajunction_mult", "sw_pw_dnw_cj/3.8945e-4"),
    (f"{WELL_MODEL.replace('_noresistor', '')}__pjunction_mult", "sw_func_pw_dnw_cj"),
)

# ngspice (45) takes the sidewall charge above fc*php from the bottom's pb and mj, so the charge of a
# junction with a perimeter jumps there, by 0.8 fC at ss -40 C, and a run that crosses it stops on a too
# small time step. The perimeter is therefore folded into the area at the card's cjsw/cj, which keeps the
# zero-bias capacitance (doc/wells.rst).
SIDEWALL_UM = 3.743e-16 / 3.824e-16

# the deck's own names of the cell's ports
PORT_NODES = {"RF": "rf", "VOUT": "vout", "VSS": "0"}
PORT_PROBES = ("v(rf)", "v(vout)")

# files that the steady deck writes and the figures read
WELLS_FILE = "steady.wells"
BIAS_SUFFIX = "_v"
CURRENT_SUFFIX = "_i"


class WellError(ValueError):
    """A junction that can't be placed or a well figure that can't be measured, in one line."""


@dataclass(frozen=True)
class Junction:
    name: str
    anode: str
    cathode: str
    model: str
    area_um2: float
    perimeter_um: float


def _box(box):
    x0, y0, x1, y1 = box
    width, height = x1 - x0, y1 - y0
    return round(width * height, 6), round(2 * (width + height), 6)


def junctions(design):
    """Each p-well to the deep n-well, then the substrate to the deep n-well, as drawn; none without a deep n-well."""
    if not design.isolated:
        return []
    floorplan = plan(design)

    # each device's p-well is the hole in the n-well around its p+ ring, tied through the ring to its body
    found = []
    for placed in floorplan.placed:
        area, perimeter = _box(placed.ring("hole"))
        found.append(Junction(f"dpw_{placed.device.name}", placed.device.body, "VOUT", WELL_MODEL, area, perimeter))

    # the deep n-well is tied to VOUT, the substrate to VSS
    area, perimeter = _box(floorplan.dnwell)
    found.append(Junction("xsub", "VSS", "VOUT", SUBSTRATE_MODEL, area, perimeter))
    return found


def node(net, instance="xdut", ports=None):
    return (ports or PORT_NODES).get(net, f"{instance}.{net}")


def _number(value):
    return f"{value:.6g}"


def element(junction, instance="xdut", ports=None):
    nodes = (f"{junction.name} {node(junction.anode, instance, ports)} {node(junction.cathode, instance, ports)} "
             f"{junction.model}")
    if junction.model == WELL_MODEL:
        area = junction.area_um2 + SIDEWALL_UM * junction.perimeter_um
        return f"{nodes} area={_number(area)} pj=0"
    return f"{nodes} area={_number(junction.area_um2)} perim={_number(junction.perimeter_um)}"


def current(junction):
    """The junction's conduction current, without the current into its capacitance."""
    device = junction.name if junction.name[0] == "d" else f"d.{junction.name}.d{junction.model}"
    return f"@{device}[id] - @{device}[capcur]", (f"@{device}[id]", f"@{device}[capcur]")


def bias(junction, instance="xdut", ports=None):
    anode, cathode = node(junction.anode, instance, ports), node(junction.cathode, instance, ports)
    first = "0" if anode == "0" else f"v({anode})"
    second = "0" if cathode == "0" else f"v({cathode})"
    probes = tuple(f"v({name})" for name in (anode, cathode) if name != "0")
    return f"{first} - {second}", probes


def body_nodes(design, netlist):
    """Node of each device's body terminal in a cell's netlist, where its p-well meets its p+ ring."""
    try:
        cell = reduce.read(netlist)
    except reduce.ReduceError as error:
        raise WellError(str(error)) from None
    if cell.name.lower() != design.name.lower():
        raise WellError(f"{netlist}: holds cell {cell.name}, not {design.name}")
    instances = {element.name.lower(): element for element in cell.elements}
    found = {}
    for device in design.devices:
        element = instances.get(f"x{device.name}".lower())
        if element is None or len(element.nodes) != 4:
            raise WellError(f"{netlist}: no four-terminal instance X{device.name}")
        body = element.nodes[3]
        if reduce.net(body).lower() != device.body.lower():
            raise WellError(f"{netlist}: the body of X{device.name} is on net {reduce.net(body)}, "
                            f"the design file ties it to {device.body}")
        found[device.name] = body
    return found


def deck(design, netlist=None, instance="xdut", ports=None):
    """What a bench deck needs: parameter lines, element lines, and for each junction its bias and current.

    With a netlist, each p-well junction lands on its device's body terminal there; without one, on the node
    that carries the body net's own name. ports maps the cell's ports to the deck's nets where they are not
    rf, vout and 0."""
    found = junctions(design)
    if not found:
        return {"params": [], "elements": [], "junctions": [], "saves": []}
    if netlist is not None:
        bodies = body_nodes(design, netlist)
        found = [replace(junction, anode=bodies[junction.name[len("dpw_"):]]) if junction.model == WELL_MODEL
                 else junction for junction in found]
    saves = []
    rows = []
    for junction in found:
        bias_text, bias_probes = bias(junction, instance, ports)
        current_text, current_probes = current(junction)
        # the decks save the ports already
        saves += [probe for probe in bias_probes + current_probes if probe not in saves and probe not in PORT_PROBES]
        rows.append({"name": junction.name, "bias": bias_text, "current": current_text})
    return {"params": [f".param {name} = {{{value}}}" for name, value in MULTIPLIERS],
            "elements": [element(junction, instance, ports) for junction in found], "junctions": rows,
            "saves": saves}


# ---- junction lines of a deck and the nodes they name

def deck_lines(text):
    """(line, words, inside .control) of every line of a deck, continuations joined, comments and blanks left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    control = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        yield line, words, control


def junction_lines(text):
    """(name, nodes) of every element line of a deck that instantiates a kit junction model."""
    found = []
    for _, words, control in deck_lines(text):
        if not control and words[0][0].lower() in "dx":
            models = [index for index, word in enumerate(words) if word.lower() in MODELS]
            if models:
                found.append((words[0], words[1:models[0]]))
    return found


def dut(text, instance="xdut"):
    """Cell name of the instance in a deck."""
    for _, words, _ in deck_lines(text):
        if words[0].lower() == instance:
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                break
            return names[-1]
    raise WellError(f"deck: no instance {instance}")


def cell_nodes(path, cell):
    """Inner nodes of a cell's netlist, lower case, without its ports."""
    try:
        netlist = reduce.read(path)
    except reduce.ReduceError as error:
        raise WellError(str(error)) from None
    if netlist.name.lower() != cell.lower():
        raise WellError(f"{path}: holds cell {netlist.name}, not {cell}")
    nodes = {name.lower() for element in netlist.elements for name in element.nodes}
    return nodes - {port.lower() for port in netlist.ports}


def check_nodes(text, netlist, instance="xdut", ports=None):
    """Fail unless every inner node that a junction line names is a node of the simulated cell.

    ngspice leaves an element on a node that does not exist floating, without an error."""
    lines = junction_lines(text)
    if not lines:
        raise WellError("deck: no junction lines")
    inner = cell_nodes(netlist, dut(text, instance))
    prefix = f"{instance}."
    missing = []
    for name, nodes in lines:
        if len(nodes) != 2:
            raise WellError(f"deck: junction {name} has {len(nodes)} nodes, expected 2")
        for item in nodes:
            lowered = item.lower()
            if lowered in (ports or PORT_NODES).values():
                continue
            if not lowered.startswith(prefix) or lowered[len(prefix):] not in inner:
                missing.append(f"{name} {item}")
    if missing:
        raise WellError(f"{netlist}: junction nodes that are not inner nodes of the cell: {', '.join(missing)}")
    return len(lines)


def simulated_netlist(folder, text, instance="xdut"):
    """The included file of a run's deck that defines the instance's cell."""
    cell = dut(text, instance)
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.I | re.M)
    kit = str(corners.pdk_root())
    for line, words, _ in deck_lines(text):
        if len(words) >= 2 and words[0].lower() == ".include":
            path = Path(line.split(None, 1)[1].strip().strip("\"'"))
            path = path if path.is_absolute() else Path(folder) / path
            if str(path).startswith(kit) or not path.is_file():
                continue
            if pattern.search(path.read_text(errors="replace")):
                return path
    raise WellError(f"{folder}: no included netlist defines {cell}")


# ---- well figures of a run

@dataclass(frozen=True)
class Figures:
    bias_mv: float
    bias_junction: str
    current_ua: float
    current_junction: str
    average_ua: float
    average_junction: str


def read_wells(path, names):
    """Time and, for each junction, its bias and current over the recorded window."""
    path = Path(path)
    if not path.is_file():
        raise WellError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WellError(f"{path}: {max(len(lines) - 1, 0)} rows, at least 2 are needed")
    header = lines[0]
    wanted = ["time"] + [f"{name}{suffix}" for name in names for suffix in (BIAS_SUFFIX, CURRENT_SUFFIX)]
    lowered = [word.lower() for word in header]
    missing = [column for column in wanted if column.lower() not in lowered]
    if missing:
        raise WellError(f"{path}: no waveform {', '.join(missing)}")
    order = [lowered.index(column.lower()) for column in wanted]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise WellError(f"{path}: line {number}: {len(words)} values, expected {len(header)}")
        try:
            values = [float(words[index]) for index in order]
        except ValueError:
            raise WellError(f"{path}: line {number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WellError(f"{path}: line {number}: a value is not finite")
        rows.append(values)
    data = np.array(rows).T
    if np.any(np.diff(data[0]) <= 0):
        raise WellError(f"{path}: time does not increase")
    waves = {name: (data[1 + 2 * index], data[2 + 2 * index]) for index, name in enumerate(names)}
    return data[0], waves


def largest(values):
    """(name, value) of the greatest value; refuses an empty table and a value that is not a number."""
    if not values:
        raise WellError("no junction to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WellError(f"junction {name}: {value!r} is not a number")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def figures(time, waves, start, stop):
    """Largest forward bias (mV) and largest forward current (uA) of any junction at any instant of the window,
    and the largest current averaged over the window (uA)."""
    biases, currents, averages = {}, {}, {}
    for name, (bias_wave, current_wave) in waves.items():
        try:
            _, bias_clipped, current_clipped = power.clip(time, start, stop, bias_wave, current_wave)
            averages[name] = power.mean(time, current_wave, start, stop)
        except power.PowerError as error:
            raise WellError(f"junction {name}: {error}") from None
        biases[name] = float(np.max(bias_clipped))
        currents[name] = float(np.max(current_clipped))
    bias_name, bias_v = largest(biases)
    current_name, current_a = largest(currents)
    average_name, average_a = largest(averages)
    return Figures(bias_v * 1e3, bias_name, current_a * 1e6, current_name, average_a * 1e6, average_name)


def measure(folder, netlist=None, deck="run.sp"):
    """Well figures of one steady run folder, after its junction nodes are held to the simulated netlist.

    signoff writes the deck of a run as run.sp, the tool's own runs as deck.sp."""
    folder = Path(folder)
    deck_path = folder / deck
    if not deck_path.is_file():
        raise WellError(f"{deck_path}: missing")
    text = deck_path.read_text(errors="replace")
    netlist = Path(netlist) if netlist else simulated_netlist(folder, text)
    check_nodes(text, netlist)
    names = [name for name, _ in junction_lines(text)]
    try:
        window = power.read_window(folder / power.WINDOW_FILE)
    except power.PowerError as error:
        raise WellError(str(error)) from None
    time, waves = read_wells(folder / WELLS_FILE, names)
    return figures(time, waves, window.start, window.stop)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m argrectsizer.wells",
                                     description="Well figures of a steady run from its junction waveforms.")
    parser.add_argument("folder", help=f"run folder holding run.sp, {power.WINDOW_FILE} and {WELLS_FILE}")
    options = parser.parse_args(arguments)
    result = power.guarded("wells", WellError, lambda: measure(options.folder))
    if result is None:
        return 1

    print(f"wells: largest forward bias on {result.bias_junction}, largest forward current on "
          f"{result.current_junction}, largest average on {result.average_junction}")
    print(f"pw_fwd_mv = {result.bias_mv:.6g}")
    print(f"pw_fwd_ua = {result.current_ua:.6g}")
    print(f"pw_avg_ua = {result.average_ua:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

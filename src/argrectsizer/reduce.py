"""Reduced extracted netlist"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix, diags
from scipy.sparse.csgraph import connected_components, dijkstra
from scipy.sparse.linalg import splu

from . import __version__
from .netlist import digest_lines

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
TWO_TERMINAL = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|diode_\w+)$")
MOS_TERMINALS = ("d", "g", "s", "b")


class ReduceError(ValueError):
    """A netlist that the reduction can't use, named with its line."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = 0.0
    text: str = ""
    params: dict = field(default_factory=dict)
    line: int = 0


@dataclass
class Netlist:
    name: str
    ports: list
    elements: list
    path: str = ""

    def of(self, letter):
        return [element for element in self.elements if element.name[0].upper() == letter]


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    mantissa, suffix = match.groups()
    value = float(mantissa) * (SUFFIXES[suffix.lower()] if suffix else 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def net(node):
    """Schematic net of an extracted node: Magic names the pieces of net a1 a1__*."""
    return node.split("__", 1)[0]


def logical_lines(text, where):
    # join continuation lines, keeping the number of the first
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ReduceError(f"{where}:{number}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def parse_element(tokens, number, where):
    name = tokens[0]
    letter = name[0].upper()
    if letter in "RC":
        if len(tokens) != 4:
            raise ReduceError(f"{where}:{number}: {name} needs two nodes and a value, got {' '.join(tokens[1:])!r}")
        try:
            value = spice_number(tokens[3])
        except ValueError:
            raise ReduceError(f"{where}:{number}: {name} has no number as its value ({tokens[3]!r})") from None
        if value <= 0:
            raise ReduceError(f"{where}:{number}: {name} must have a value above zero, got {tokens[3]}")
        return Element(name, tokens[1:3], value=value, text=tokens[3], line=number)
    if letter == "X":
        words = [token for token in tokens[1:] if "=" not in token]
        settings = [token for token in tokens[1:] if "=" in token]
        if len(words) < 2 or tokens.index(words[-1]) != len(tokens) - len(settings) - 1:
            raise ReduceError(f"{where}:{number}: {name} has no model after its nodes")
        params = {}
        for setting in settings:
            key, _, text = setting.partition("=")
            try:
                params[key.lower()] = spice_number(text)
            except ValueError:
                raise ReduceError(f"{where}:{number}: {name} has no number in {setting!r}") from None
        model = words[-1]
        nodes = words[:-1]
        if TRANSISTOR.match(model):
            if len(nodes) != 4:
                raise ReduceError(f"{where}:{number}: transistor {name} needs 4 nodes, got {len(nodes)}")
            for key in ("w", "l"):
                if key not in params:
                    raise ReduceError(f"{where}:{number}: transistor {name} has no {key}")
        elif TWO_TERMINAL.match(model):
            if len(nodes) != 2:
                raise ReduceError(f"{where}:{number}: {model} {name} needs 2 nodes, got {len(nodes)}")
        else:
            raise ReduceError(f"{where}:{number}: {name} is a {model}, which the reduction does not know")
        return Element(name, nodes, model=model, params=params, text=" ".join(settings), line=number)
    raise ReduceError(f"{where}:{number}: element {name} is of a type that the reduction does not know ({letter})")


def parse(text, where="netlist"):
    name, ports, elements, ended = None, None, [], False
    for number, line in logical_lines(text, where):
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if name is not None:
                raise ReduceError(f"{where}:{number}: a second .subckt; the reduction takes one flat cell")
            if len(tokens) < 2:
                raise ReduceError(f"{where}:{number}: .subckt without a name")
            name, ports = tokens[1], tokens[2:]
        elif card == ".ends":
            if name is None or ended:
                raise ReduceError(f"{where}:{number}: .ends without its .subckt")
            ended = True
        elif card.startswith("."):
            raise ReduceError(f"{where}:{number}: {tokens[0]} is a card that the reduction does not know")
        elif name is None or ended:
            raise ReduceError(f"{where}:{number}: {tokens[0]} lies outside the .subckt")
        else:
            elements.append(parse_element(tokens, number, where))
    if name is None:
        raise ReduceError(f"{where}: no .subckt")
    if not ended:
        raise ReduceError(f"{where}: .subckt {name} has no .ends")
    return Netlist(name, ports, elements, where)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReduceError(f"{path}: no such netlist") from None
    except UnicodeDecodeError:
        raise ReduceError(f"{path}: not a text netlist") from None
    return parse(text, str(path))


class Groups:
    """Union of nodes that the reduction joins."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    fingers: list = field(default_factory=list)
    terminals: tuple = ()


def signature(model, nets):
    # a transistor is told apart by its gate, its channel ends in either order, and its body
    if TRANSISTOR.match(model):
        return (model, nets[1], tuple(sorted((nets[0], nets[2]))), nets[3])
    return (model, *nets)


def assign(schematic, extracted):
    """Every extracted device of the layout, given to the drawn device of the schematic that it belongs to."""
    devices, by_signature = [], {}
    for element in schematic.of("X"):
        device = Device(element.name[1:], element.model, element.nodes,
                        terminals=MOS_TERMINALS if TRANSISTOR.match(element.model) else ("1", "2"))
        key = signature(element.model, element.nodes)
        if key in by_signature:
            raise ReduceError(f"{schematic.path}: {by_signature[key].name} and {element.name[1:]} lie in parallel, "
                              "so their fingers can't be told apart")
        by_signature[key] = device
        devices.append(device)

    for element in extracted.of("X"):
        nets = [net(node) for node in element.nodes]
        device = by_signature.get(signature(element.model, nets))
        if device is None:
            raise ReduceError(f"{extracted.path}:{element.line}: {element.name} ({element.model} on "
                              f"{' '.join(nets)}) is no device of the schematic")
        if device.terminals != MOS_TERMINALS and device.fingers:
            raise ReduceError(f"{extracted.path}:{element.line}: {element.name} is a second copy of {device.name}")
        device.fingers.append(element)

    for device in devices:
        if not device.fingers:
            raise ReduceError(f"{extracted.path}: {device.name} of the schematic has no device in the extraction")
    return devices


def oriented(device, finger):
    """Nodes and areas of a finger with its channel ends in the schematic's order."""
    nodes, params = list(finger.nodes), dict(finger.params)
    if device.terminals == MOS_TERMINALS and net(nodes[0]) != device.nets[0]:
        nodes[0], nodes[2] = nodes[2], nodes[0]
        for first, second in (("ad", "as"), ("pd", "ps")):
            params[first], params[second] = finger.params.get(second), finger.params.get(first)
    return nodes, params


def number(value):
    return f"{value:.10g}"


def merged(device):
    """One instance for a drawn device: the fingers' width and length, m fingers and one finger's areas."""
    if device.terminals != MOS_TERMINALS:
        return device.fingers[0].text
    fingers = [oriented(device, finger)[1] for finger in device.fingers]
    for finger, params in zip(device.fingers, fingers):
        for key in ("ad", "as", "pd", "ps"):
            if key not in finger.params:
                raise ReduceError(f"{device.name}: finger {finger.name} has no {key}")
        for key in ("m", "nf"):
            if params.get(key, 1) != 1:
                raise ReduceError(f"{device.name}: finger {finger.name} has {key}={number(params[key])}, "
                                  "where the extraction writes one device a finger")
    for key in ("w", "l"):
        values = {finger[key] for finger in fingers}
        if max(values) - min(values) > 1e-9 * max(values):
            raise ReduceError(f"{device.name}: its fingers differ in {key} ({', '.join(number(value) for value in sorted(values))})")
    count = len(fingers)
    words = [f"w={number(fingers[0]['w'])}", f"l={number(fingers[0]['l'])}", f"m={count}"]
    for key in ("ad", "as", "pd", "ps"):
        values = [finger[key] for finger in fingers]
        words.append(f"{key}={number(sum(values) / count)}")
    return " ".join(words)


@dataclass
class Reduced:
    name: str
    ports: list
    devices: list
    resistors: list
    capacitors: list
    extracted_devices: int
    resistors_before: int

    def nodes(self):
        found = set(self.ports)
        for _, nodes, _, _ in self.devices:
            found.update(nodes)
        for _, first, second, _ in self.resistors + self.capacitors:
            found.update((first, second))
        return found

    def capacitance(self):
        return sum(value for _, _, _, value in self.capacitors)

    def summary(self):
        return (f"{len(self.devices)} devices from {self.extracted_devices} extracted, {len(self.resistors)} resistors "
                f"from {self.resistors_before}, {len(self.capacitors)} capacitors of {self.capacitance() * 1e15:.1f} fF, "
                f"{len(self.nodes())} nodes")


def check_cell(extracted, schematic):
    if extracted.name != schematic.name:
        raise ReduceError(f"{extracted.path}: cell {extracted.name} is not {schematic.name} of {schematic.path}")
    if extracted.ports != schematic.ports:
        raise ReduceError(f"{extracted.path}: ports {' '.join(extracted.ports)} differ from the schematic's "
                          f"{' '.join(schematic.ports)}")
    for element in schematic.elements:
        if element.name[0].upper() != "X":
            raise ReduceError(f"{schematic.path}:{element.line}: {element.name} is no kit device")

        # Magic names the pieces of net a1 a1__*, so a schematic net with __ in it would be read as two nets
        for node in element.nodes:
            if net(node) != node:
                raise ReduceError(f"{schematic.path}:{element.line}: net {node} of {element.name} holds __")
    every = {node for element in extracted.elements for node in element.nodes}
    for port in extracted.ports:
        if port not in every:
            raise ReduceError(f"{extracted.path}: port {port} reaches nothing in the cell")
    for element in extracted.of("R"):
        if net(element.nodes[0]) != net(element.nodes[1]):
            raise ReduceError(f"{extracted.path}:{element.line}: {element.name} joins nets {net(element.nodes[0])} "
                              f"and {net(element.nodes[1])}")
    return every


def schur(conductance, keep, drop):
    """Conductances among the kept nodes of one piece of wiring, exact at DC."""
    laplacian = diags(np.asarray(conductance.sum(axis=1)).ravel()) - conductance
    laplacian = laplacian.tocsr()
    reduced = laplacian[keep][:, keep].toarray()
    if drop:
        inner = splu(laplacian[drop][:, drop].tocsc())
        reduced -= laplacian[keep][:, drop].toarray() @ inner.solve(laplacian[drop][:, keep].toarray())
    return reduced


def reduce(extracted, schematic):
    """The extracted netlist with each net's resistors reduced at DC onto its kept nodes."""
    every = check_cell(extracted, schematic)
    devices = assign(schematic, extracted)

    # join every finger's terminal into one node for each terminal of its drawn device
    groups, labels = Groups(), {}
    for device in devices:
        for finger in device.fingers:
            nodes, _ = oriented(device, finger)
            for terminal, node in zip(device.terminals, nodes):
                label = f"{net(node)}__{device.name}_{terminal}"
                groups.join(labels.setdefault(label, node), node)

    # name the kept nodes: device terminals, then ports and nodes that carry their net's own name
    names = {}
    for label, node in sorted(labels.items()):
        names.setdefault(groups.find(node), label)
    for node in sorted(every):
        if node == net(node):
            names[groups.find(node)] = node
    for root in sorted(names, key=names.get):
        if net(root) not in names.values():
            names[root] = net(root)
    if len(set(names.values())) != len(names):
        raise ReduceError(f"{extracted.path}: two kept nodes would share one name")

    # conductance graph of the joined nodes, without the resistors inside a joined node
    roots = sorted({groups.find(node) for node in every})
    index = {root: position for position, root in enumerate(roots)}
    rows, columns, values = [], [], []
    for element in extracted.of("R"):
        first, second = (index[groups.find(node)] for node in element.nodes)
        if first != second:
            rows += [first, second]
            columns += [second, first]
            values += [1.0 / element.value] * 2
    size = len(roots)
    conductance = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
    resistance = conductance.copy()
    resistance.data = 1.0 / resistance.data

    # nearest kept node of every node, by the lowest series resistance
    kept = sorted(index[root] for root in names)
    _, _, source = dijkstra(resistance, directed=False, indices=kept, min_only=True, return_predecessors=True)
    for root in roots:
        if source[index[root]] < 0:
            raise ReduceError(f"{extracted.path}: node {root} of net {net(root)} reaches no device terminal or port")

    # reduce each piece of wiring onto its kept nodes
    resistors = []
    pieces, piece_of = connected_components(resistance, directed=False)
    kept_set = set(kept)
    for piece in range(pieces):
        members = [int(position) for position in np.flatnonzero(piece_of == piece)]
        local = {position: order for order, position in enumerate(members)}
        keep = [local[position] for position in members if position in kept_set]
        drop = [local[position] for position in members if position not in kept_set]
        reduced = schur(conductance[members][:, members], keep, drop)
        scale = np.abs(np.diag(reduced)).max() if keep else 0.0
        for first in range(len(keep)):
            for second in range(first + 1, len(keep)):
                value = -reduced[first, second]
                ends = sorted(names[roots[members[order]]] for order in (keep[first], keep[second]))
                if value > 1e-12 * scale:
                    resistors.append((ends[0], ends[1], 1.0 / value))
                elif value < -1e-9 * scale:
                    raise ReduceError(f"{extracted.path}: net {net(ends[0])} reduced to a negative resistor")
    resistors.sort(key=lambda item: (net(item[0]), item[0], item[1]))
    resistors = [(f"R{order}", first, second, value) for order, (first, second, value) in enumerate(resistors)]

    # move every capacitor onto the kept node nearest to each of its ends
    capacitors = []
    for element in extracted.of("C"):
        first, second = (names[roots[source[index[groups.find(node)]]]] for node in element.nodes)
        if first == second:
            raise ReduceError(f"{extracted.path}:{element.line}: both ends of {element.name} reach node {first}")
        capacitors.append((element.name, first, second, element.value))

    instances = []
    for device in devices:
        nodes, _ = oriented(device, device.fingers[0])
        instances.append((f"X{device.name}", [names[groups.find(node)] for node in nodes], device.model, merged(device)))
    return Reduced(extracted.name, list(extracted.ports), instances, resistors, capacitors,
                   sum(len(device.fingers) for device in devices), len(extracted.of("R")))


def render(reduced, sources="", kept=()):
    """The reduced netlist; kept holds header lines of the schematic that it carries on, such as the design hash."""
    lines = [f"* {reduced.name} reduced extracted netlist, generated by argrectsizer {__version__}"
             + (f" from {sources}" if sources else ""),
             *kept,
             f"* {reduced.summary()}",
             f".subckt {reduced.name} {' '.join(reduced.ports)}"]
    for name, nodes, model, settings in reduced.devices:
        lines.append(f"{name} {' '.join(nodes)} {model} {settings}")
    for name, first, second, value in reduced.resistors:
        lines.append(f"{name} {first} {second} {number(value)}")
    for name, first, second, value in reduced.capacitors:
        lines.append(f"{name} {first} {second} {number(value)}")
    lines.append(f".ends {reduced.name}")
    return "\n".join(lines) + "\n"


def nodes(path):
    """Every node of a netlist's cell, ports included."""
    netlist = read(path)
    found = set(netlist.ports)
    for element in netlist.elements:
        found.update(element.nodes)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m argrectsizer.reduce",
                                     description="reduce Magic's R+C netlist of a cell onto its device terminals")
    parser.add_argument("extracted", help="Magic's netlist (build/extracted/CELL.spice)")
    parser.add_argument("schematic", help="the cell's schematic (build/netlist/CELL.spice)")
    parser.add_argument("-o", "--out", required=True, help="the reduced netlist to write")
    arguments = parser.parse_args(argv)
    try:
        reduced = write(arguments.extracted, arguments.schematic, arguments.out)
    except (ReduceError, ValueError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 2
    print(f"wrote {arguments.out}: {reduced.summary()}")
    return 0


def write(extracted, schematic, out):
    """Reduce Magic's netlist of a cell against its schematic and write it to out; nothing is written on an error."""
    reduced = reduce(read(extracted), read(schematic))

    # carry the schematic's design hash on, so that a bench can tell a netlist of another design file
    kept = digest_lines(Path(schematic).read_text(), schematic)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(reduced, f"{extracted} and {schematic}", kept))
    return reduced


if __name__ == "__main__":
    sys.exit(main())

"""Capacitor plate check"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import read_layout, run
from ..layout import tech

PORTS = ("RF", "VOUT", "VSS")
BOTTOM_ONLY = ("RF", "VSS")
METALS = {"li": tech.LI, "met1": tech.MET1, "met2": tech.MET2, "met3": tech.MET3, "met4": tech.MET4}
CUTS = (("mcon", tech.MCON, "li", "met1"), ("via1", tech.VIA1, "met1", "met2"), ("via2", tech.VIA2, "met2", "met3"))


class PlateError(Exception):
    """A layout the check cannot judge, which counts as a failure."""


@dataclass
class Plate:
    """One merged capm and the nets around it, placed by its lower left corner in um."""

    x: float
    y: float
    cell: str
    top: object = None
    bottoms: list = field(default_factory=list)
    over: list = field(default_factory=list)
    top_name: str = ""
    bottom_names: list = field(default_factory=list)

    @property
    def name(self):
        where = f"capm at ({self.x:.3f}, {self.y:.3f}) um"
        return where if not self.cell else f"{where} in {self.cell}"


@dataclass
class Label:
    """A port label, at integer layout coordinates."""

    text: str
    metal: str
    x: int
    y: int
    net: object = None

    def name(self, dbu):
        return f"label {self.text} at ({self.x * dbu:.3f}, {self.y * dbu:.3f}) um"


def read(path):
    return read_layout(path, "plates", PlateError)


def top_cell(layout, source):
    tops = list(layout.top_cells())
    if not tops:
        raise PlateError(f"plates: {source}: no top cell")
    if len(tops) > 1:
        raise PlateError(f"plates: {source}: {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))})")
    return tops[0]


def flat_region(layout, top, pair):
    index = layout.find_layer(db.LayerInfo(*pair))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def port_texts(layout, top, pair):
    """Port labels drawn in the top cell itself on the label layer of one metal."""
    texts = db.Texts()
    index = layout.find_layer(db.LayerInfo(*tech.LABEL[pair]))
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in PORTS:
                texts.insert(shape.text)
    return texts


def capm_owners(layout, top):
    """(box, cell name) of every capm shape below or in the top cell."""
    owners = []
    index = layout.find_layer(db.LayerInfo(*tech.CAPM))
    if index is None:
        return owners
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        box = iterator.shape().bbox().transformed(iterator.trans())
        owners.append((box, iterator.cell().name))
        iterator.next()
    return owners


def extract(layout, top):
    """Nets of li to met4 and capm on the flattened top cell, with the port labels attached."""
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    layers = {}
    for name, pair in METALS.items():
        layers[name] = flat_region(layout, top, pair)
    layers["capm"] = flat_region(layout, top, tech.CAPM)
    for name, pair, _, _ in CUTS:
        layers[name] = flat_region(layout, top, pair)

    # split via3 at the capm edge, because a cut inside the capm reaches the top plate and one outside joins met3 to met4
    via3 = flat_region(layout, top, tech.VIA3)
    layers["via3 capm"] = via3 & layers["capm"]
    layers["via3"] = via3 - layers["capm"]

    # connect the stack from li to met4
    for name, region in layers.items():
        l2n.register(region, name)
    for name in list(METALS) + ["capm"]:
        l2n.connect(layers[name])
    for name, _, low, high in CUTS:
        l2n.connect(layers[low], layers[name])
        l2n.connect(layers[name], layers[high])
    l2n.connect(layers["met3"], layers["via3"])
    l2n.connect(layers["via3"], layers["met4"])
    l2n.connect(layers["capm"], layers["via3 capm"])
    l2n.connect(layers["via3 capm"], layers["met4"])

    # attach each metal's port labels to that metal alone
    texts = {}
    for name, pair in METALS.items():
        texts[name] = port_texts(layout, top, pair)
        l2n.register(texts[name], f"{name} label")
        l2n.connect(layers[name], texts[name])

    l2n.extract_netlist()
    return l2n, layers, texts


class Nets:
    """Extracted nets with their port labels and their capm, met3 and met4 shapes."""

    def __init__(self, layout, top):
        self.l2n, self.layers, self.texts = extract(layout, top)
        circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.labels, self.shapes = [], {}
        for metal, texts in self.texts.items():
            self.labels += [Label(text.string, metal, text.x, text.y) for text in texts.each()]
        for net in circuit.each_net() if circuit is not None else []:
            key = net.cluster_id
            for metal, texts in self.texts.items():
                for text in self.l2n.texts_of_net(net, self.l2n.layer_index(texts)).each():
                    for label in self.labels:
                        if (label.text, label.metal, label.x, label.y) == (text.string, metal, text.x, text.y):
                            label.net = key
            self.shapes[key] = {name: self.l2n.shapes_of_net(net, self.layers[name]) for name in ("capm", "met3", "met4")}

    def ports(self, key):
        return sorted({label.text for label in self.labels if label.net == key})

    def name(self, key):
        return "/".join(self.ports(key)) or f"net {key}"

    def over(self, layer, area):
        """Nets whose shapes on a layer share area with a region."""
        return [key for key, shapes in self.shapes.items() if not shapes[layer].overlapping(area).is_empty()]


def judge_plates(top, layout, nets, capms):
    """Plates with their nets, and the problems found at each."""
    dbu = layout.dbu
    owners = capm_owners(layout, top)
    plates, problems = [], []
    for polygon in sorted(capms.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        # name the capm by its corner and its cell
        box, area = polygon.bbox(), db.Region(polygon)
        cells = sorted({cell for owned, cell in owners if owned.overlaps(box) and cell != top.name})
        plate = Plate(box.left * dbu, box.bottom * dbu, ", ".join(cells))

        # take the one net of the merged capm, any other count ends the run as an internal error
        plate.top, = nets.over("capm", area)
        plate.bottoms = nets.over("met3", area)
        plate.over = nets.over("met4", area)
        plate.top_name = top_name = nets.name(plate.top)
        plate.bottom_names = [nets.name(key) for key in plate.bottoms]
        plates.append(plate)

        # report each rule it breaks
        prefix = f"plates: {top.name} {plate.name}:"
        if not plate.bottoms:
            problems.append(f"{prefix} no met3 under it, so it has no bottom plate")
        if plate.top in plate.bottoms:
            problems.append(f"{prefix} its top and bottom plates are one net ({top_name})")
        on = [port for port in BOTTOM_ONLY if port in nets.ports(plate.top)]
        if on:
            problems.append(f"{prefix} its top plate is on {' and '.join(on)}, which is only ever a bottom plate")
        for other in plate.over:
            if other != plate.top:
                problems.append(f"{prefix} met4 over it is on {nets.name(other)}, not on its top plate ({top_name})")

    # give every capacitor of the chain its own top-plate net, a pump node or a stage output
    shared = {}
    for plate in plates:
        shared.setdefault(plate.top, []).append(plate)
    for key, group in shared.items():
        if len(group) > 1:
            names = ", ".join(plate.name for plate in group[:-1]) + f" and {group[-1].name}"
            problems.append(f"plates: {top.name} {names}: their top plates are one net ({nets.name(key)})")
    return plates, problems


def judge_labels(top, layout, nets):
    """Problems of the port labels."""
    dbu = layout.dbu
    problems = []
    prefix = f"plates: {top.name}"

    # report missing, stray and split labels of each port
    for port in PORTS:
        mine = [label for label in nets.labels if label.text == port]
        if not mine:
            problems.append(f"{prefix}: port label {port} is missing from the top cell")
        for label in mine:
            if label.net is None:
                problems.append(f"{prefix} {label.name(dbu)}: the label lies on no {label.metal}")
        keys = sorted({label.net for label in mine if label.net is not None})
        if len(keys) > 1:
            problems.append(f"{prefix}: port {port} is labelled on {len(keys)} nets that do not meet"
                            f" ({', '.join(f'net {key}' for key in keys)})")

    # allow one port on a net at most
    for key in sorted(nets.shapes):
        merged = nets.ports(key)
        if len(merged) > 1:
            where = ", ".join(label.name(dbu) for label in nets.labels if label.net == key)
            problems.append(f"{prefix}: port labels {' and '.join(merged)} are on one net ({where})")
    return problems


def survey(layout, source="the layout"):
    """(top cell name, plates, problems) of a layout."""
    top = top_cell(layout, source)
    capms = flat_region(layout, top, tech.CAPM)
    capms.merge()
    if capms.is_empty():
        raise PlateError(f"plates: {source}: no capm in top cell {top.name}, so there is no capacitor to judge")
    nets = Nets(layout, top)
    plates, problems = judge_plates(top, layout, nets, capms)
    return top.name, plates, problems + judge_labels(top, layout, nets)


def check_layout(layout):
    """Problems of a layout, each a line that starts with 'plates:'."""
    return survey(layout)[2]


def check(path):
    return survey(read(path), path)[2]


def verdict(plates, problems):
    count = f"{len(plates)} capacitor" + ("s" if len(plates) > 1 else "")
    if problems:
        return f"{count}, {len(problems)} plate {'problem' if len(problems) == 1 else 'problems'}"
    return f"{count}, each plate and port on its own net"


def main(arguments=None):
    paths = sys.argv[1:] if arguments is None else list(arguments)
    return run(paths, "plates", read, survey, PlateError, verdict)


if __name__ == "__main__":
    raise SystemExit(main())

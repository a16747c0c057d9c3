"""Capacitor plate check"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import read_layout, run, top_cell
from ..layout import tech

PORTS = ("RF", "VOUT", "VSS")
BOTTOM_ONLY = ("RF", "VSS")
METALS = {"li": tech.LI, "met1": tech.MET1, "met2": tech.MET2, "met3": tech.MET3, "met4": tech.MET4, "met5": tech.MET5}
LABELLED = [name for name, pair in METALS.items() if pair in tech.LABEL]
CUTS = (("mcon", tech.MCON, "li", "met1"), ("via1", tech.VIA1, "met1", "met2"), ("via2", tech.VIA2, "met2", "met3"))


class PlateError(Exception):
    """A layout the check cannot judge, which counts as a failure."""


@dataclass
class Plate:
    """One merged capm or capm2 and the nets around it, placed by its lower left corner in um."""

    x: float
    y: float
    cell: str
    top: object = None
    bottoms: list = field(default_factory=list)
    over: list = field(default_factory=list)
    top_name: str = ""
    bottom_names: list = field(default_factory=list)
    kind: str = "capm"
    area: object = None

    @property
    def name(self):
        where = f"{self.kind} at ({self.x:.3f}, {self.y:.3f}) um"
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


def plate_owners(layout, top, pair):
    """(box, cell name) of every capm or capm2 shape below or in the top cell."""
    owners = []
    index = layout.find_layer(db.LayerInfo(*pair))
    if index is None:
        return owners
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        box = iterator.shape().bbox().transformed(iterator.trans())
        owners.append((box, iterator.cell().name))
        iterator.next()
    return owners


def extract(layout, top):
    """Nets of li to met5, capm and capm2 on the flattened top cell, with the port labels attached."""
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    layers = {}
    for name, pair in METALS.items():
        layers[name] = flat_region(layout, top, pair)
    layers["capm"] = flat_region(layout, top, tech.CAPM)
    layers["capm2"] = flat_region(layout, top, tech.CAPM2)
    for name, pair, _, _ in CUTS:
        layers[name] = flat_region(layout, top, pair)

    # Split via3 at the capm edge and via4 at the capm2 edge, because a cut inside the plate reaches the top
    # plate and one outside joins the metals above and below
    via3 = flat_region(layout, top, tech.VIA3)
    layers["via3 capm"] = via3 & layers["capm"]
    layers["via3"] = via3 - layers["capm"]
    via4 = flat_region(layout, top, tech.VIA4)
    layers["via4 capm2"] = via4 & layers["capm2"]
    layers["via4"] = via4 - layers["capm2"]

    # connect the stack from li to met5
    for name, region in layers.items():
        l2n.register(region, name)
    for name in list(METALS) + ["capm", "capm2"]:
        l2n.connect(layers[name])
    for name, _, low, high in CUTS:
        l2n.connect(layers[low], layers[name])
        l2n.connect(layers[name], layers[high])
    for cut, low, high, plate in (("via3", "met3", "met4", "capm"), ("via4", "met4", "met5", "capm2")):
        l2n.connect(layers[low], layers[cut])
        l2n.connect(layers[cut], layers[high])
        l2n.connect(layers[plate], layers[f"{cut} {plate}"])
        l2n.connect(layers[f"{cut} {plate}"], layers[high])

    # attach each metal's port labels to that metal alone
    texts = {}
    for name in LABELLED:
        pair = METALS[name]
        texts[name] = port_texts(layout, top, pair)
        l2n.register(texts[name], f"{name} label")
        l2n.connect(layers[name], texts[name])

    l2n.extract_netlist()
    return l2n, layers, texts


class Nets:
    """Extracted nets with their port labels and their plate and plate metal shapes."""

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
            self.shapes[key] = {name: self.l2n.shapes_of_net(net, self.layers[name])
                                for name in ("capm", "capm2", "met3", "met4", "met5")}

    def ports(self, key):
        return sorted({label.text for label in self.labels if label.net == key})

    def name(self, key):
        return "/".join(self.ports(key)) or f"net {key}"

    def over(self, layer, area):
        """Nets whose shapes on a layer share area with a region."""
        return [key for key, shapes in self.shapes.items() if not shapes[layer].overlapping(area).is_empty()]


def traced(top, layout, nets, plates, kind, below, above):
    """Each merged plate of one kind with its nets, and the problems found at each on its own."""
    dbu = layout.dbu
    owners = plate_owners(layout, top, tech.CAPM if kind == "capm" else tech.CAPM2)
    found, problems = [], []
    for polygon in sorted(plates.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        # name the plate by its corner and its cell
        box, area = polygon.bbox(), db.Region(polygon)
        cells = sorted({cell for owned, cell in owners if owned.overlaps(box) and cell != top.name})
        plate = Plate(box.left * dbu, box.bottom * dbu, ", ".join(cells), kind=kind, area=area)

        # take the one net of the merged plate, any other count ends the run as an internal error
        plate.top, = nets.over(kind, area)
        plate.bottoms = nets.over(below, area)
        plate.over = nets.over(above, area)
        plate.top_name = top_name = nets.name(plate.top)
        plate.bottom_names = [nets.name(key) for key in plate.bottoms]
        found.append(plate)

        # report each rule it breaks
        prefix = f"plates: {top.name} {plate.name}:"
        if not plate.bottoms:
            problems.append(f"{prefix} no {below} under it, so it has no bottom plate")
        if plate.top in plate.bottoms:
            problems.append(f"{prefix} its top and bottom plates are one net ({top_name})")
        on = [port for port in BOTTOM_ONLY if port in nets.ports(plate.top)]
        if on and kind == "capm":
            problems.append(f"{prefix} its top plate is on {' and '.join(on)}, which is only ever a bottom plate")
        for other in plate.over:
            if other != plate.top:
                problems.append(f"{prefix} {above} over it is on {nets.name(other)}, not on its top plate ({top_name})")
    return found, problems


def judge_plates(top, layout, nets, capms, capm2s):
    """Plates with their nets, and the problems found at each."""
    plates, problems = traced(top, layout, nets, capms, "capm", "met3", "met4")

    # give every capacitor of the chain its own top-plate net, a pump node or a stage output
    shared = {}
    for plate in plates:
        shared.setdefault(plate.top, []).append(plate)
    for key, group in shared.items():
        if len(group) > 1:
            names = ", ".join(plate.name for plate in group[:-1]) + f" and {group[-1].name}"
            problems.append(f"plates: {top.name} {names}: their top plates are one net ({nets.name(key)})")

    # Hold each capm2 to the capm under it. Its met4 is the capm's top plate and its own top plate the
    # capm's bottom plate, which makes the two capacitors parallel.
    stacked, found = traced(top, layout, nets, capm2s, "capm2", "met4", "met5")
    problems += found
    for plate in stacked:
        prefix = f"plates: {top.name} {plate.name}:"
        under = [capm for capm in plates if not capm.area.overlapping(plate.area).is_empty()]
        if not under:
            problems.append(f"{prefix} no capm under it, so it is stacked on no capacitor")
            continue
        if len(under) > 1:
            problems.append(f"{prefix} it lies over {len(under)} capms ({', '.join(capm.name for capm in under)})")
            continue
        capm, = under
        if capm.bottoms and plate.top not in capm.bottoms:
            problems.append(f"{prefix} its top plate is on {plate.top_name}, not on the bottom plate of the capm"
                            f" under it ({', '.join(capm.bottom_names)})")
        for other in plate.bottoms:
            if other != capm.top:
                problems.append(f"{prefix} met4 under it is on {nets.name(other)}, not on the top plate of the capm"
                                f" under it ({capm.top_name})")
    return plates + stacked, problems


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
    top = top_cell(layout, source, "plates", PlateError)
    capms = flat_region(layout, top, tech.CAPM)
    capms.merge()
    if capms.is_empty():
        raise PlateError(f"plates: {source}: no capm in top cell {top.name}, so there is no capacitor to judge")
    capm2s = flat_region(layout, top, tech.CAPM2)
    capm2s.merge()
    nets = Nets(layout, top)
    plates, problems = judge_plates(top, layout, nets, capms, capm2s)
    return top.name, plates, problems + judge_labels(top, layout, nets)


def check_layout(layout):
    """Problems of a layout, each a line that starts with 'plates:'."""
    return survey(layout)[2]


def check(path):
    return survey(read(path), path)[2]


def verdict(plates, problems):
    capms = [plate for plate in plates if plate.kind == "capm"]
    count = f"{len(capms)} capacitor" + ("s" if len(capms) > 1 else "")
    stacked = len(plates) - len(capms)
    if stacked:
        count += f", {stacked} stacked"
    if problems:
        return f"{count}, {len(problems)} plate {'problem' if len(problems) == 1 else 'problems'}"
    return f"{count}, each plate and port on its own net"


def main(arguments=None):
    paths = sys.argv[1:] if arguments is None else list(arguments)
    return run(paths, "plates", read, survey, PlateError, verdict)


if __name__ == "__main__":
    raise SystemExit(main())

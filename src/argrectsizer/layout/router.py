"""Fixed-track router of the stage row"""

from . import tech
from .placer import RING, reaches_met5, stacked_runs
from .primitives import MET5_INSET, cuts, snap, via_stack

METALS = {"met1": tech.MET1, "met2": tech.MET2, "met3": tech.MET3, "met4": tech.MET4, "met5": tech.MET5}

# Magic merges a cut array at its least spacing into one contact, which its resistance extraction joins
# to the metals at the array's middle. Long stacks are drawn as square pieces this far apart instead, so
# that the extracted netlist ties the metals where the cuts are.
PIECE_GAP = 0.4


class Wires:
    """Shapes drawn for each net, by metal name."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = {}

    def box(self, net, metal, x0, y0, x1, y1):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.canvas.box(METALS[metal], *box)
        self.shapes.setdefault(net, []).append((metal, box))

    def stack(self, net, box, low, high, inner=None, pieces=False):
        """Metal from level low to high over a box, with the cuts over an inner box or in square pieces of it."""
        for level in range(low, high + 1):
            self.box(net, f"met{level}", *box)
        inner = inner or box
        for part in (split(inner) if pieces else [inner]):
            via_stack(self.canvas, *part, low, high, metal=False)

    def via1(self, x0, y0, x1, y1):
        """Via1 cuts over the overlap of a met1 and a met2 shape, with the end enclosure on every side."""
        margin = tech.MET1_OVER_VIA1_END
        for x in cuts(x0, x1, tech.VIA1_SIZE, tech.VIA1_SPACE, margin if x1 - x0 >= 0.32 else (x1 - x0 - tech.VIA1_SIZE) / 2):
            for y in cuts(y0, y1, tech.VIA1_SIZE, tech.VIA1_SPACE, margin):
                self.canvas.box(tech.VIA1, x, y, x + tech.VIA1_SIZE, y + tech.VIA1_SIZE)


def split(box):
    """Square pieces of a long box, centred along it, each a piece gap from the next."""
    x0, y0, x1, y1 = box
    along = x1 - x0 >= y1 - y0
    start, stop, side = (x0, x1, y1 - y0) if along else (y0, y1, x1 - x0)
    if side <= 0 or stop - start <= side:
        return [box]
    count = int((stop - start + PIECE_GAP) // (side + PIECE_GAP))
    first = snap(start + (stop - start - count * side - (count - 1) * PIECE_GAP) / 2)
    parts = []
    for index in range(count):
        low = snap(first + index * (side + PIECE_GAP))
        parts.append((low, y0, snap(low + side), y1) if along else (x0, low, x1, snap(low + side)))
    return parts


def _segment(placed, ring, side):
    """(y0, y1) of the top or bottom side of a device's tap ring, in the cell."""
    _, y0, _, y1 = placed.ring(ring)
    return (snap(y1 - RING), y1) if side == "top" else (y0, snap(y0 + RING))


def _bridge(wires, net, left, right, ring):
    """Join the rings of two neighbouring devices in met1 along their top and bottom sides."""
    for side in ("top", "bottom"):
        # span both sides where the devices differ in height
        low = min(_segment(left, ring, side)[0], _segment(right, ring, side)[0])
        high = max(_segment(left, ring, side)[1], _segment(right, ring, side)[1])

        # A bridge over a wide gap between rings of very different height would be large met1, and Magic's
        # met1.3a then flags the shorter ring at its end, whose two pieces beside the bridge meet only at the
        # bridge's corner. Hold the bridge to the large-metal width from the shorter ring's side, so that it
        # meets the taller ring on its side column.
        if side == "top":
            high = min(high, low + tech.MET1_LARGE_WIDTH)
        else:
            low = max(low, high - tech.MET1_LARGE_WIDTH)
        wires.box(net, "met1", left.ring(ring)[2] - RING, low, right.ring(ring)[0] + RING, high)


def _tab(wires, net, capm, y0, y1):
    """A met3 tab from a bottom plate to its bus, as wide as the plate."""
    enclosure = tech.MET3_OVER_CAPM
    wires.box(net, "met3", capm[0] - enclosure, y0, capm[2] + enclosure, y1)


def _sheets(wires, floorplan):
    """One met5 sheet on the bottom net over each run of stacked capacitors in a row, joined to its bus."""
    design = floorplan.design
    for kind, net, bus in (("cc", "RF", floorplan.rf_bus), ("cs", "VSS", floorplan.vss_bus)):
        for run in stacked_runs(design, kind):
            boxes = [floorplan.capm[f"{kind}{stage}"] for stage in run]
            x0, x1 = boxes[0][0] + MET5_INSET, boxes[-1][2] - MET5_INSET

            # the storage sheet runs on over the VSS strap at the left end
            if kind == "cs" and run[0] == 1:
                x0 = floorplan.vss_strap[0]
            if bus[1] > boxes[0][3]:
                wires.box(net, "met5", x0, min(box[1] for box in boxes) + MET5_INSET, x1, bus[1])
            else:
                wires.box(net, "met5", x0, bus[3], x1, max(box[3] for box in boxes) - MET5_INSET)


def route(canvas, floorplan):
    """Draw every net of the row; returns {net: [(metal, box)]}."""
    design, wires = floorplan.design, Wires(canvas)

    # pump nodes: met2 join, met3 over the node's met2, met4 landing and strap up into the coupling capacitor
    for row in floorplan.stages:
        pump = row["m1"].device.source
        wires.box(pump, "met2", *row["pump_join"])
        wires.stack(pump, row["pump_span"], 2, 3)
        wires.stack(pump, row["pump_landing"], 3, 4)
        wires.box(pump, "met4", *row["pump_strap"])

        # stage output: met2 join to the next stage, the same stacks, strap down into the storage capacitor
        output = row["m2"].device.source
        wires.box(output, "met2", *row["output_join"])
        wires.stack(output, row["output_span"], 2, 3)
        wires.stack(output, row["output_landing"], 3, 4)
        wires.box(output, "met4", *row["output_strap"])

        # bottom plates: tabs to the RF bus above and the VSS bus below
        cc, cs = row["cc"], row["cs"]
        _tab(wires, "RF", cc, cc[3], floorplan.rf_bus[1])
        _tab(wires, "VSS", cs, floorplan.vss_bus[1], cs[1])

    # double both buses in met4 and met5, then lay a met5 sheet over each stacked row
    wires.stack("RF", floorplan.rf_bus, 3, 5, pieces=True)
    wires.stack("VSS", floorplan.vss_bus, 3, 5, pieces=True)
    _sheets(wires, floorplan)

    # double the VSS strap up from the bus the same way
    tower = floorplan.vss_tower
    x0, y0, x1, _ = floorplan.vss_strap
    wires.box("VSS", "met3", *floorplan.vss_strap)
    # Keep the strap's cuts a via4 space clear of the bus and the tower, because their own cut arrays are
    # centred on other boxes and would crowd those in the corners.
    space = tech.VIA4_SPACE
    wires.stack("VSS", (x0, y0, x1, tower[3]), 3, 5, inner=(x0, floorplan.vss_bus[3] + space, x1, tower[1] - space),
                pieces=True)

    # stack up over the VSS met2 of the track, and join the storage sheet to the top
    top_level = 5 if reaches_met5(tower) else 3
    wires.stack("VSS", tower, 2, top_level)
    if top_level == 5 and design.capacitor("cs1").stacked:
        wires.box("VSS", "met5", tower[0], floorplan.stages[0]["cs"][3] - MET5_INSET, tower[2], tower[1])
    wires.box("VSS", "met2", *floorplan.vss_pad)

    # substrate ring to VSS under the track
    bottom = floorplan.bottom_track
    ring_x0 = floorplan.band[0]
    wires.via1(ring_x0, bottom[0], ring_x0 + RING, bottom[1])

    if design.isolated:
        # tie diode anode to VSS, n+ rings to each other and to VOUT
        wires.via1(*floorplan.diode)
        for left, right in zip(floorplan.placed, floorplan.placed[1:]):
            _bridge(wires, "VOUT", left, right, "nring")
        last = floorplan.placed[-1]
        x1 = last.ring("nring")[2]
        wires.via1(x1 - RING, bottom[0], x1, bottom[1])
    else:
        # p+ rings are the substrate contact: join them and tie them to VSS through the first device
        for left, right in zip(floorplan.placed, floorplan.placed[1:]):
            _bridge(wires, "VSS", left, right, "pring")

    return wires.shapes


def labels(canvas, floorplan):
    """Port labels on metal in the top cell; returns the pin map."""
    bottom = floorplan.bottom_track
    rf_x0, rf_y0, rf_x1, rf_y1 = floorplan.rf_bus
    vss_x0, _, vss_x1, _ = floorplan.vss_tower
    out_x0, _, out_x1, _ = floorplan.stages[-1]["output_stack"]

    # VSS sits in the middle of its tower, where Magic joins each cut array of the tower to its metals
    pins = {
        "RF": (tech.MET3, "met3", (rf_x0 + rf_x1) / 2, (rf_y0 + rf_y1) / 2),
        "VSS": (tech.MET2, "met2", (vss_x0 + vss_x1) / 2, (bottom[0] + bottom[1]) / 2),
        "VOUT": (tech.MET2, "met2", (out_x0 + out_x1) / 2, (bottom[0] + bottom[1]) / 2),
    }
    found = {}
    for name, (pair, metal, x, y) in pins.items():
        canvas.label(pair, name, x, y)
        found[name] = {"layer": metal, "x": snap(x), "y": snap(y)}
    return found

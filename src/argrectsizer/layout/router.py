"""Fixed-track router of the stage row"""

from . import tech
from .placer import RING, STACK_INSET, TAB, strap_width
from .primitives import cuts, snap, via_stack

METALS = {"met1": tech.MET1, "met2": tech.MET2, "met3": tech.MET3, "met4": tech.MET4}


class Wires:
    """Shapes drawn for each net, by metal name."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = {}

    def box(self, net, metal, x0, y0, x1, y1):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.canvas.box(METALS[metal], *box)
        self.shapes.setdefault(net, []).append((metal, box))

    def stack(self, net, box, low, high):
        via_stack(self.canvas, *box, low, high)
        for level in range(low, high + 1):
            self.shapes.setdefault(net, []).append((f"met{level}", tuple(box)))

    def via1(self, x0, y0, x1, y1):
        """Via1 cuts over the overlap of a met1 and a met2 shape, with the end enclosure on every side."""
        margin = tech.MET1_OVER_VIA1_END
        for x in cuts(x0, x1, tech.VIA1_SIZE, tech.VIA1_SPACE, margin if x1 - x0 >= 0.32 else (x1 - x0 - tech.VIA1_SIZE) / 2):
            for y in cuts(y0, y1, tech.VIA1_SIZE, tech.VIA1_SPACE, margin):
                self.canvas.box(tech.VIA1, x, y, x + tech.VIA1_SIZE, y + tech.VIA1_SIZE)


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
        wires.box(net, "met1", left.ring(ring)[2] - RING, low, right.ring(ring)[0] + RING, high)


def _strap(wires, net, centre, capm, y0, y1):
    """A met4 strap at centre, no wider than the capm it lands on."""
    half = strap_width(capm[2] - capm[0]) / 2
    wires.box(net, "met4", centre - half, y0, centre + half, y1)


def _tab(wires, net, capm, y0, y1):
    """A met3 tab from a bottom plate to its bus, no wider than the plate."""
    half = min(TAB, capm[2] - capm[0] + 2 * tech.MET3_OVER_CAPM) / 2
    centre = (capm[0] + capm[2]) / 2
    wires.box(net, "met3", centre - half, y0, centre + half, y1)


def route(canvas, floorplan):
    """Draw every net of the row; returns {net: [(metal, box)]}."""
    design, wires = floorplan.design, Wires(canvas)
    bottom = floorplan.bottom_track

    # pump nodes: met2 join, stack to met4, strap up into the coupling capacitor's top plate
    for row in floorplan.stages:
        pump, cc = row["m1"].device.source, row["cc"]
        wires.box(pump, "met2", *row["pump_join"])
        wires.stack(pump, row["pump_stack"], 2, 4)
        _strap(wires, pump, row["pump"], cc, row["pump_stack"][1], cc[1] + min(1.0, cc[3] - cc[1]))

        # stage output: met2 join to the next stage, stack, strap down into the storage capacitor
        output, cs = row["m2"].device.source, row["cs"]
        wires.box(output, "met2", *row["output_join"])
        wires.stack(output, row["output_stack"], 2, 4)
        _strap(wires, output, row["output"], cs, cs[3] - min(1.0, cs[3] - cs[1]), row["output_stack"][3])

        # bottom plates: tabs to the RF bus above and the VSS bus below
        _tab(wires, "RF", cc, cc[3], floorplan.rf_bus[1])
        _tab(wires, "VSS", cs, floorplan.vss_bus[1], cs[1])
    wires.box("RF", "met3", *floorplan.rf_bus)
    wires.box("VSS", "met3", *floorplan.vss_bus)

    # VSS: strap up from the bus, stack to met2, track into the first device's drain bus
    wires.box("VSS", "met3", *floorplan.vss_strap)
    x0, _, x1, _ = floorplan.vss_strap
    wires.stack("VSS", (x0, snap(bottom[0] + STACK_INSET), x1, snap(bottom[1] - STACK_INSET)), 2, 3)
    wires.box("VSS", "met2", *floorplan.vss_pad)

    # substrate ring to VSS under the track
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
    vss_x0, _, vss_x1, _ = floorplan.vss_strap
    out_x0, _, out_x1, _ = floorplan.stages[-1]["output_stack"]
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

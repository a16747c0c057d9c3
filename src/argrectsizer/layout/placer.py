"""Floorplan of the stage row"""

import math
from dataclasses import dataclass, field

from ..design import DesignError
from . import tech
from .primitives import Nfet, snap

EDGE = 0.5                    # cell edge to the outermost shapes
STRAP = 2.0                   # width of met3 and met4 straps and via stacks
BUS = 2.0                     # width of the RF and VSS met3 buses
RING = tech.TAP_RING_WIDTH
RING_TO_NWELL = 0.5           # substrate ring to the n-well, above difftap.11
DIODE_INSET = 0.5             # tie diode inside the deep n-well edge
DIODE_TO_NTAP = 0.45          # tie diode to the first n+ ring, implants apart
DIODE_UNDER_TRACK = 0.2       # tie diode top below the top of the VSS track
STAGE_GAP = 0.5               # outline of one stage's M2 to the next stage's M1
STACK_INSET = 0.1             # via stack inside its met2 track
STRAP_INSET = 0.5             # met4 strap inside the capm that it lands on

# A bottom plate stays a plate space from foreign met3, and the plate spreads past the capm. The same
# clearance keeps the met4 along each bus, which ties the met5 sheets down to met3, a met4 plate space
# from every met4 plate.
CAPM_CLEARANCE = max(tech.PLATE_SPACE + tech.MET3_OVER_CAPM, tech.PLATE2_SPACE + tech.MET4_OVER_CAPM2)

# capm to capm of the neighbouring column in one row of capacitors
CAPM_PITCH_GAP = 2 * tech.MET3_OVER_CAPM + tech.PLATE_SPACE


@dataclass
class Placed:
    """A device with its origin in the cell and whether it is mirrored about its middle."""

    device: object
    nfet: Nfet
    x: float
    y: float
    mirrored: bool

    def shift(self, box):
        """A box in the device's own frame moved into the cell; mirrored devices flip about their middle."""
        x0, y0, x1, y1 = box
        if self.mirrored:
            middle = self.nfet.middle
            y0, y1 = 2 * middle - y1, 2 * middle - y0
        return (snap(self.x + x0), snap(self.y + y0), snap(self.x + x1), snap(self.y + y1))

    def ring(self, name):
        return self.shift(getattr(self.nfet, name))

    @property
    def bus_x(self):
        x0, _, x1, _ = self.ring("pring")
        return x0, x1


@dataclass
class Floorplan:
    design: object
    width: float
    height: float
    placed: list
    stages: list                    # per stage: dict of the stage's parts
    top_track: tuple                # y0, y1 of the met2 track that carries a<k>
    bottom_track: tuple             # y0, y1 of the met2 track that carries v<k-1> and v<k>
    band: tuple                     # x0, y0, x1, y1 of the outer substrate ring
    dnwell: tuple = None
    diode: tuple = None
    vss_strap: tuple = None
    vss_bus: tuple = None
    rf_bus: tuple = None
    vss_pad: tuple = None           # met2 from the VSS strap over the tie diode to the first device
    vss_tower: tuple = None         # via stack over the VSS met2 of the bottom track, from the edge to the first device
    capm: dict = field(default_factory=dict)   # capacitor name: capm box in the cell

    def device(self, name):
        return next(placed for placed in self.placed if placed.device.name == name)

    @property
    def core(self):
        return self.width, self.height


def nfet_of(device, isolated):
    return Nfet(device.finger_w_um, device.fingers, device.l_um, device.outer, isolated)


def _pair(m1, m2, x, middle):
    """M1 (mirrored, so that a<k> lies on the top track of both devices) and M2 to its right, from x."""
    one = Placed(m1.device, m1.nfet, x, snap(middle - m1.nfet.middle), True)
    two = Placed(m2.device, m2.nfet, snap(x + m1.nfet.outline[2] - m2.nfet.outline[0]), snap(middle - m2.nfet.middle), False)
    return one, two


def _centres(one, two):
    """Centres of the pump stack (between M1 and M2) and of the output stack (after M2)."""
    pump = (one.bus_x[1] + two.bus_x[0]) / 2
    outline_right = two.x + two.nfet.outline[2]
    next_bus = outline_right + STAGE_GAP + (two.nfet.pring[0] - two.nfet.outline[0])
    return snap(pump), snap((two.bus_x[1] + next_bus) / 2)


def plan(design):
    """Place the devices in one band between the storage row (below) and the coupling row (above)."""
    if design.variant not in ("gb", "trad"):
        raise DesignError(f"variant: the layout of variant {design.variant!r} is not drawn yet")
    isolated = design.isolated
    stages = design.stages
    devices = {device.name: device for device in design.devices}
    caps = {capacitor.name: capacitor for capacitor in design.capacitors}
    nfets = {name: nfet_of(device, isolated) for name, device in devices.items()}

    # rows of capacitors: storage capacitors hang from the band, coupling capacitors stand on it
    cs_h = max(caps[f"cs{stage}"].l_um for stage in range(1, stages + 1))
    cc_h = max(caps[f"cc{stage}"].l_um for stage in range(1, stages + 1))

    # band height from the device rings out to the substrate ring
    hole_low = min(nfet.hole[1] - nfet.middle for nfet in nfets.values())
    hole_high = max(nfet.hole[3] - nfet.middle for nfet in nfets.values())
    well_out = tech.DNWELL_OVER_HOLE + tech.NWELL_OVER_DNWELL + RING_TO_NWELL
    ring_low = hole_low - well_out - RING
    ring_high = hole_high + well_out + RING
    implant = tech.IMPLANT_OVER_TAP

    # vertical stack: VSS bus, storage row, band, coupling row, RF bus
    vss_bus = (EDGE, EDGE + BUS)
    cs_y0 = snap(vss_bus[1] + CAPM_CLEARANCE)
    cs_y1 = snap(cs_y0 + cs_h)
    band_middle = snap(cs_y1 + tech.MET3_OVER_CAPM + implant - ring_low)
    band_y0, band_y1 = snap(band_middle + ring_low), snap(band_middle + ring_high)
    cc_y0 = snap(band_y1 + implant + tech.MET3_OVER_CAPM)
    cc_y1 = snap(cc_y0 + cc_h)
    rf_bus = (snap(cc_y1 + CAPM_CLEARANCE), snap(cc_y1 + CAPM_CLEARANCE + BUS))
    height = snap(rf_bus[1] + EDGE)

    # left end with the substrate ring at the cell edge: wells, tie diode, then the first device
    left_span = RING + RING_TO_NWELL + tech.NWELL_OVER_DNWELL + DIODE_INSET + design.tie_diode_um + DIODE_TO_NTAP
    first = nfets["m1_1"]
    x = EDGE + left_span - first.nring[0]

    # stages left to right: each device pair as far left as its capacitors allow, and each capacitor as far
    # left as its row allows while it still covers the strap that comes down or up to it
    cap_x0 = snap(EDGE + STRAP + CAPM_CLEARANCE)
    unit = {name: Placed(devices[name], nfet, 0.0, 0.0, False) for name, nfet in nfets.items()}
    free = {"cc": cap_x0, "cs": cap_x0}
    rows = []
    for stage in range(1, stages + 1):
        cc, cs = caps[f"cc{stage}"], caps[f"cs{stage}"]
        one, two = _pair(unit[f"m1_{stage}"], unit[f"m2_{stage}"], 0.0, 0.0)
        pump, output = _centres(one, two)
        if rows:
            x = rows[-1]["outline_right"] + STAGE_GAP - one.nfet.outline[0]
        x = snap_up(max(x, free["cc"] + reach(cc.w_um) - pump, free["cs"] + reach(cs.w_um) - output))

        one, two = _pair(unit[f"m1_{stage}"], unit[f"m2_{stage}"], x, band_middle)
        pump, output = _centres(one, two)
        cc_x0 = snap_up(max(free["cc"], pump + reach(cc.w_um) - cc.w_um))
        cs_x0 = snap_up(max(free["cs"], output + reach(cs.w_um) - cs.w_um))
        row = {"stage": stage, "m1": one, "m2": two, "pump": pump, "output": output,
               "cc": (cc_x0, snap(cc_y0), snap(cc_x0 + cc.w_um), snap(cc_y0 + cc.l_um)),
               "cs": (cs_x0, snap(cs_y1 - cs.l_um), snap(cs_x0 + cs.w_um), cs_y1),
               "outline_right": snap(two.x + two.nfet.outline[2])}
        free = {"cc": snap(row["cc"][2] + CAPM_PITCH_GAP), "cs": snap(row["cs"][2] + CAPM_PITCH_GAP)}
        rows.append(row)
    placed = [item for row in rows for item in (row["m1"], row["m2"])]

    # the wells and the diode follow the first device where the capacitors pushed it right
    ring_x0 = snap(rows[0]["m1"].x + first.nring[0] - left_span)
    dnwell_x0 = snap(ring_x0 + RING + RING_TO_NWELL + tech.NWELL_OVER_DNWELL)
    diode_x0 = snap(dnwell_x0 + DIODE_INSET)
    diode_x1 = snap(diode_x0 + design.tie_diode_um)

    # tracks are the overlap of every device's bus
    top = (max(_bus(item, "top")[0] for item in placed), min(_bus(item, "top")[1] for item in placed))
    bottom = (max(_bus(item, "bottom")[0] for item in placed), min(_bus(item, "bottom")[1] for item in placed))

    # stacks: a<k> between the two devices of a stage, v<k> in the gap after M2
    for index, row in enumerate(rows):
        one, two = row["m1"], row["m2"]
        row["pump_join"] = (one.bus_x[1], top[0], two.bus_x[0], top[1])
        row["pump_stack"] = _stack(row["pump"], top)
        after = rows[index + 1]["m1"].bus_x[0] if index + 1 < len(rows) else row["pump_stack"][2]
        row["output_stack"] = _stack(row["output"], bottom)
        row["output_join"] = (two.bus_x[1], bottom[0], max(after, row["output_stack"][2]), bottom[1])

        # met3 over all the met2 of a<k> on the top track and of v<k> on the bottom track
        row["pump_span"] = _span(one.bus_x[0], two.bus_x[1], top)
        end = rows[index + 1]["m1"].bus_x[1] if index + 1 < len(rows) else row["output_join"][2]
        row["output_span"] = _span(two.bus_x[0], end, bottom)

    # Land the met4 of a<k> and v<k> across their whole spans where the tracks are tall enough, each held
    # back from the gap between the tracks. In a stacked row both are met4 plates under a capm2, which keep
    # cap2m.2b from each other. Short tracks keep one strap-wide stack per node instead.
    inset = max(STACK_INSET, (tech.PLATE2_SPACE - (top[0] - bottom[1])) / 2)
    least = tech.VIA3_SIZE + 2 * tech.MET3_OVER_VIA3_END
    wide = min(top[1] - STACK_INSET - top[0] - inset, bottom[1] - inset - bottom[0] - STACK_INSET) >= least - 1e-9
    for row in rows:
        cc, cs = row["cc"], row["cs"]
        cc_reach, cs_reach = cc[1] + min(1.0, cc[3] - cc[1]), cs[3] - min(1.0, cs[3] - cs[1])
        if wide:
            x0, x1 = strap_span(cc, row["pump_span"])
            row["pump_landing"] = (x0, snap(top[0] + inset), x1, row["pump_span"][3])
            row["pump_strap"] = (x0, row["pump_landing"][1], x1, cc_reach)
            x0, x1 = strap_span(cs, row["output_span"])
            row["output_landing"] = (x0, row["output_span"][1], x1, snap(bottom[1] - inset))
            row["output_strap"] = (x0, cs_reach, x1, row["output_landing"][3])
        else:
            half = strap_width(cc[2] - cc[0]) / 2
            row["pump_landing"] = row["pump_stack"]
            row["pump_strap"] = (snap(row["pump"] - half), row["pump_stack"][1], snap(row["pump"] + half), cc_reach)
            half = strap_width(cs[2] - cs[0]) / 2
            row["output_landing"] = row["output_stack"]
            row["output_strap"] = (snap(row["output"] - half), cs_reach, snap(row["output"] + half),
                                   row["output_stack"][3])

    # right end of the band
    dnwell_x1 = snap(max(item.ring("hole")[2] for item in placed) + tech.DNWELL_OVER_HOLE)
    ring_x1 = snap(dnwell_x1 + tech.NWELL_OVER_DNWELL + RING_TO_NWELL + RING)
    cap_right = max(max(row["cc"][2], row["cs"][2]) for row in rows)
    cc_right = max(row["cc"][2] for row in rows)
    width = snap(max(cap_right + tech.MET3_OVER_CAPM, ring_x1 + implant, rows[-1]["output_stack"][2]) + EDGE)

    hole_y0 = min(item.ring("hole")[1] for item in placed)
    hole_y1 = max(item.ring("hole")[3] for item in placed)
    dnwell = (dnwell_x0, snap(hole_y0 - tech.DNWELL_OVER_HOLE), dnwell_x1, snap(hole_y1 + tech.DNWELL_OVER_HOLE))

    # tie diode under the VSS track, inside the deep n-well
    diode_y1 = snap(bottom[1] - DIODE_UNDER_TRACK)
    diode = (diode_x0, snap(diode_y1 - design.tie_diode_um), diode_x1, diode_y1)
    if isolated and diode[1] < dnwell[1] + DIODE_INSET:
        room = snap(diode_y1 - dnwell[1] - DIODE_INSET)
        raise DesignError(f"tie_diode_um: a {design.tie_diode_um:g} um tie diode does not fit in the deep n-well under"
                          f" the VSS track (at most {room:g} um beside these devices)")
    vss_strap = (EDGE, vss_bus[0], EDGE + STRAP, bottom[1])
    pad_low = min(bottom[0], snap(diode[1] - tech.MET2_OVER_VIA1_END)) if isolated else bottom[0]
    vss_pad = (EDGE, pad_low, rows[0]["m1"].bus_x[0], bottom[1])
    vss_tower = _span(EDGE, rows[0]["m1"].bus_x[1], bottom)

    capm = {f"{kind}{row['stage']}": row[kind] for row in rows for kind in ("cc", "cs")}

    return Floorplan(design, width, height, placed, rows, top, bottom,
                     (ring_x0, band_y0, ring_x1, band_y1), dnwell if isolated else None, diode if isolated else None,
                     vss_strap, (EDGE, vss_bus[0], snap(cap_right + tech.MET3_OVER_CAPM), vss_bus[1]),
                     (snap(cap_x0 - tech.MET3_OVER_CAPM), rf_bus[0], snap(cc_right + tech.MET3_OVER_CAPM), rf_bus[1]),
                     vss_pad, vss_tower, capm)


def strap_width(capm_width):
    return min(STRAP, capm_width)


def strap_span(capm, span):
    """x0, x1 of a wide strap from a stack span into a capm, inside both."""
    return max(capm[0], span[0]), min(capm[2], span[2])


def stacked_runs(design, kind):
    """Runs of neighbouring stacked capacitors of one row, as lists of stage numbers."""
    runs, run = [], []
    for stage in range(1, design.stages + 1):
        if design.capacitor(f"{kind}{stage}").stacked:
            run.append(stage)
        elif run:
            runs.append(run)
            run = []
    return runs + [run] if run else runs


def reaches_met5(box):
    """True when a via stack over a box is tall and wide enough for via4 and met5."""
    least = max(tech.MET5_WIDTH, tech.VIA4_SIZE + 2 * tech.MET5_OVER_VIA4)
    return box[2] - box[0] >= least - 1e-9 and box[3] - box[1] >= least - 1e-9


def reach(capm_width):
    """Least distance from a strap's centre to the far edge of the capm that it lands on."""
    half = strap_width(capm_width) / 2
    return half + min(STRAP_INSET, capm_width / 2 - half)


def snap_up(value):
    return snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)


def _bus(item, side):
    """(y0, y1) of the device's met2 bus on the top or bottom track, in the cell."""
    spans = (getattr(item.nfet, name) for name in ("drain_bus", "source_bus"))
    boxes = sorted((item.shift((0, low, 1, high)) for low, high in spans), key=lambda box: box[1])
    box = boxes[1] if side == "top" else boxes[0]
    return box[1], box[3]


def _stack(centre, track):
    return (snap(centre - STRAP / 2), snap(track[0] + STACK_INSET), snap(centre + STRAP / 2), snap(track[1] - STACK_INSET))


def _span(x0, x1, track):
    return (snap(x0), snap(track[0] + STACK_INSET), snap(x1), snap(track[1] - STACK_INSET))


def footprint(design):
    """Width and height of the drawn cell in um, without drawing it."""
    return plan(design).core

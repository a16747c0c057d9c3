"""Floorplan of the stage row"""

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
TAB = 4.0                     # width of the met3 tab from a bottom plate to its bus

# a bottom plate stays a plate space from foreign met3, and the plate spreads past the capm
CAPM_CLEARANCE = tech.PLATE_SPACE + tech.MET3_OVER_CAPM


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
    caps: dict = field(default_factory=dict)

    def device(self, name):
        return next(placed for placed in self.placed if placed.device.name == name)


def nfet_of(device, isolated):
    return Nfet(device.finger_w_um, device.fingers, device.l_um, device.outer, isolated)


def plan(design):
    """Place the devices in one band between the storage row (below) and the coupling row (above)."""
    if design.variant not in ("gb", "trad"):
        raise DesignError(f"variant: the layout of variant {design.variant!r} is not drawn yet")
    isolated = design.isolated
    stages = design.stages
    nfets = {device.name: nfet_of(device, isolated) for device in design.devices}
    for device in design.devices:
        if device.outer != ("drain" if device.role == "m1" else "source"):
            raise DesignError(f"devices[{device.name}].outer: the placer keeps the end columns off the pump node")
    caps = {capacitor.name: capacitor for capacitor in design.capacitors}
    for stage in range(1, stages + 1):
        for name in (f"cc{stage}", f"cs{stage}"):
            if name not in caps:
                raise DesignError(f"capacitors: no {name}")
    check_chain(design)

    # capacitor columns
    cap_w = max(capacitor.w_um for capacitor in design.capacitors)
    pitch = snap(cap_w + 2 * tech.MET3_OVER_CAPM + tech.PLATE_SPACE)
    cap_x0 = snap(EDGE + STRAP + CAPM_CLEARANCE)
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

    # left end: substrate ring, wells, tie diode, then the first device
    ring_x0 = EDGE
    dnwell_x0 = snap(ring_x0 + RING + RING_TO_NWELL + tech.NWELL_OVER_DNWELL)
    diode_x0 = snap(dnwell_x0 + DIODE_INSET)
    diode_x1 = snap(diode_x0 + design.tie_diode_um)
    first = nfets[design.device("m1_1").name]
    x = snap(diode_x1 + DIODE_TO_NTAP - first.nring[0])

    # devices: M1 mirrored so that a<k> lies on the top track of both devices of a stage
    placed, rows = [], []
    for stage in range(1, stages + 1):
        m1, m2 = design.device(f"m1_{stage}"), design.device(f"m2_{stage}")
        one = Placed(m1, nfets[m1.name], x, snap(band_middle - nfets[m1.name].middle), True)
        x2 = snap(x + nfets[m1.name].outline[2] - nfets[m2.name].outline[0])
        two = Placed(m2, nfets[m2.name], x2, snap(band_middle - nfets[m2.name].middle), False)
        placed += [one, two]
        cap_left = snap(cap_x0 + (stage - 1) * pitch)
        rows.append({"stage": stage, "m1": one, "m2": two, "cap_x": (cap_left, snap(cap_left + cap_w))})
        x = snap(x + pitch)

    # tracks are the overlap of every device's bus
    top = (max(_bus(item, "top")[0] for item in placed), min(_bus(item, "top")[1] for item in placed))
    bottom = (max(_bus(item, "bottom")[0] for item in placed), min(_bus(item, "bottom")[1] for item in placed))

    # stacks: a<k> between the two devices of a stage, v<k> in the gap after M2
    for index, row in enumerate(rows):
        one, two, (cap_left, cap_right) = row["m1"], row["m2"], row["cap_x"]
        join = (one.bus_x[1], two.bus_x[0])
        centre = (join[0] + join[1]) / 2
        row["pump_join"] = (join[0], top[0], join[1], top[1])
        row["pump_stack"] = _stack(centre, top)
        after = rows[index + 1]["m1"].bus_x[0] if index + 1 < len(rows) else None
        gap_left = two.bus_x[1]

        # midway to where the next stage's input starts, also after the last stage
        centre = snap((gap_left + one.bus_x[0] + pitch) / 2)
        row["output_stack"] = _stack(centre, bottom)
        row["output_join"] = (gap_left, bottom[0], after if after is not None else row["output_stack"][2], bottom[1])
        for name in ("pump_stack", "output_stack"):
            stack = row[name]
            if stack[0] < cap_left + 1.0 or stack[2] > cap_right - 1.0:
                raise DesignError(f"layout: stage {row['stage']} {name.replace('_', ' ')} falls outside its capacitor column;"
                                  " widen the capacitors or narrow the devices")

    # right end of the band
    last = rows[-1]["m2"]
    dnwell_x1 = snap(max(placed_device.ring("hole")[2] for placed_device in placed) + tech.DNWELL_OVER_HOLE)
    ring_x1 = snap(dnwell_x1 + tech.NWELL_OVER_DNWELL + RING_TO_NWELL + RING)
    cap_right = rows[-1]["cap_x"][1]
    width = snap(max(cap_right + tech.MET3_OVER_CAPM, ring_x1 + implant, rows[-1]["output_stack"][2]) + EDGE)
    if last.ring("outline")[2] > ring_x1:
        raise DesignError("layout: placer lost the last device")

    hole_y0 = min(placed_device.ring("hole")[1] for placed_device in placed)
    hole_y1 = max(placed_device.ring("hole")[3] for placed_device in placed)
    dnwell = (dnwell_x0, snap(hole_y0 - tech.DNWELL_OVER_HOLE), dnwell_x1, snap(hole_y1 + tech.DNWELL_OVER_HOLE))
    diode_y0 = snap(bottom[0] + 0.2)
    diode = (diode_x0, diode_y0, diode_x1, snap(diode_y0 + design.tie_diode_um))
    if diode[3] > bottom[1] - 0.1:
        raise DesignError("tie_diode_um: the tie diode does not fit under the VSS track")

    return Floorplan(design, width, height, placed, rows, top, bottom,
                     (ring_x0, band_y0, ring_x1, band_y1), dnwell if isolated else None, diode if isolated else None,
                     (EDGE, vss_bus[0], EDGE + STRAP, bottom[1]), (EDGE, vss_bus[0], snap(cap_right + tech.MET3_OVER_CAPM), vss_bus[1]),
                     (snap(cap_x0 - tech.MET3_OVER_CAPM), rf_bus[0], snap(cap_right + tech.MET3_OVER_CAPM), rf_bus[1]),
                     {"cs": (cs_y0, cs_y1), "cc": (cc_y0, cc_y1), "pitch": pitch})


def check_chain(design):
    """Refuse, before anything is drawn, a chain that the fixed tracks would wire otherwise."""
    stages = design.stages
    for stage in range(1, stages + 1):
        one, two = design.device(f"m1_{stage}"), design.device(f"m2_{stage}")
        if one.source != two.drain:
            raise DesignError(f"devices[{one.name}].source: the row joins it to {two.name}'s drain {two.drain!r}")
        if stage < stages and design.device(f"m1_{stage + 1}").drain != two.source:
            raise DesignError(f"devices[{two.name}].source: the row joins it to the next stage's input")
    if design.device(f"m2_{stages}").source != "VOUT":
        raise DesignError("devices: the last stage must end on VOUT")
    if design.device("m1_1").drain != "VSS":
        raise DesignError("devices[m1_1].drain: the layout takes VSS from the first device's drain")
    for device in design.devices:
        if device.body != device.drain and (design.isolated or device.body != "VSS"):
            raise DesignError(f"devices[{device.name}].body: the layout ties a body only to its drain, or to VSS in trad")


def _bus(item, side):
    """(y0, y1) of the device's met2 bus on the top or bottom track, in the cell."""
    spans = (getattr(item.nfet, name) for name in ("drain_bus", "source_bus"))
    boxes = sorted((item.shift((0, low, 1, high)) for low, high in spans), key=lambda box: box[1])
    box = boxes[1] if side == "top" else boxes[0]
    return box[1], box[3]


def _stack(centre, track):
    inset = 0.1
    return (snap(centre - STRAP / 2), snap(track[0] + inset), snap(centre + STRAP / 2), snap(track[1] - inset))


def footprint(design):
    """Width and height of the drawn cell in um, without drawing it."""
    floorplan = plan(design)
    return floorplan.width, floorplan.height

"""Device primitives"""

import math
from dataclasses import dataclass

import klayout.db as db

from . import tech

SD = tech.SD_LENGTH

# met2 buses: half the gap between them, and the least height, which keeps a via stack on narrow fingers
BUS_OFF_MIDDLE = 0.15
BUS_MIN_HEIGHT = 0.8

# gate bars: their gap from the diffusion and their height, which holds a licon row 0.1 um in from each edge
BAR_GAP = 0.25
BAR_HEIGHT = 0.37
BAR_LICON_INSET = 0.1

# drain column vias stop a via space below the vias of the gate bar
GATE_VIA_CLEARANCE = 0.11

# Met5 over a capm2 stays this far inside it, because stacked neighbours in a row lie only a plate space
# and two enclosures apart, which is less than the met5 space.
MET5_INSET = round((tech.MET5_SPACE - tech.PLATE_SPACE) / 2 - tech.MET3_OVER_CAPM, 3)

# via4 onto a capm2, clear of its edge and inside the inset met5
CAPM2_VIA4_MARGIN = max(tech.CAPM2_OVER_VIA4, MET5_INSET + tech.MET5_OVER_VIA4)


def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


class Canvas:
    """A cell with layer lookup and micron boxes."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, x0, y0, x1, y1):
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        if right > left and top > bottom:
            self.cell.shapes(self.layer(pair)).insert(db.DBox(left, bottom, right, top))

    def ring(self, pair, outer, width):
        """A closed ring as one polygon with a hole; outer is (x0, y0, x1, y1)."""
        x0, y0, x1, y1 = map(snap, outer)
        width = snap(width)
        polygon = db.DPolygon(db.DBox(x0, y0, x1, y1))
        polygon.insert_hole(db.DBox(x0 + width, y0 + width, x1 - width, y1 - width))
        self.cell.shapes(self.layer(pair)).insert(polygon)

    def label(self, pair, text, x, y):
        self.cell.shapes(self.layer(tech.LABEL[pair])).insert(db.DText(text, snap(x), snap(y)))
        self.cell.shapes(self.layer(tech.PIN[pair])).insert(db.DBox(snap(x) - 0.05, snap(y) - 0.05, snap(x) + 0.05, snap(y) + 0.05))


def cuts(start, stop, size, space, margin=0.0):
    """Positions of the lower edges of as many cuts as fit in [start, stop], centred."""
    length = stop - start - 2 * margin
    count = int(math.floor((length - size) / (size + space) + 1e-9)) + 1
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first, low, high = snap(start + margin + (length - used) / 2), start + margin - 1e-9, stop - margin + 1e-9
    if first < low:
        first = round(first + tech.GRID, 3)
    if first + used > high:
        first = round(first - tech.GRID, 3)
    if first < low:
        return cuts(start, stop, size, space + 2 * tech.GRID, margin)[:count - 1]
    pitch = snap(size + space)
    return [round(first + index * pitch, 3) for index in range(count)]


def cut_array(canvas, pair, x0, y0, x1, y1, size, space):
    for x in cuts(x0, x1, size, space):
        for y in cuts(y0, y1, size, space):
            canvas.box(pair, x, y, x + size, y + size)


def via1_array(canvas, x0, y0, x1, y1):
    cut_array(canvas, tech.VIA1, x0, y0, x1, y1, tech.VIA1_SIZE, tech.VIA1_SPACE)


def via_stack(canvas, x0, y0, x1, y1, low, high, metal=True):
    """Cuts and landing metal between metal levels low and high (1 to 5) over one box."""
    metals = {1: tech.MET1, 2: tech.MET2, 3: tech.MET3, 4: tech.MET4, 5: tech.MET5}
    vias = {1: (tech.VIA1, tech.VIA1_SIZE, tech.VIA1_SPACE, tech.MET1_OVER_VIA1_END),
            2: (tech.VIA2, tech.VIA2_SIZE, tech.VIA2_SPACE, tech.MET2_OVER_VIA2_END),
            3: (tech.VIA3, tech.VIA3_SIZE, tech.VIA3_SPACE, tech.MET3_OVER_VIA3_END),
            4: (tech.VIA4, tech.VIA4_SIZE, tech.VIA4_SPACE, tech.MET5_OVER_VIA4)}
    for level in range(low, high + 1 if metal else low):
        canvas.box(metals[level], x0, y0, x1, y1)
    for level in range(low, high):
        pair, size, space, margin = vias[level]
        for x in cuts(x0, x1, size, space, margin):
            for y in cuts(y0, y1, size, space, margin):
                canvas.box(pair, x, y, x + size, y + size)


@dataclass
class TapRing:
    """A closed tap ring: outer box, its kind ("p" or "n")."""

    outer: tuple
    kind: str
    width: float = tech.TAP_RING_WIDTH

    def draw(self, canvas):
        x0, y0, x1, y1 = self.outer
        width = self.width
        implant = tech.PSDM if self.kind == "p" else tech.NSDM
        grow = tech.IMPLANT_OVER_TAP
        canvas.ring(tech.TAP, self.outer, width)
        canvas.ring(implant, (x0 - grow, y0 - grow, x1 + grow, y1 + grow), width + 2 * grow)

        # contacts along each side, clear of the corners
        inset = (width - tech.LICON_SIZE) / 2
        canvas.ring(tech.LI, (x0 + inset, y0 + inset, x1 - inset, y1 - inset), tech.LI_WIDTH)
        canvas.ring(tech.MET1, self.outer, width)
        corner = width + 0.12
        for pair, size, space in ((tech.LICON, tech.LICON_SIZE, tech.LICON_SPACE), (tech.MCON, tech.MCON_SIZE, tech.MCON_SPACE)):
            for x in cuts(x0 + corner, x1 - corner, size, space):
                canvas.box(pair, x, y0 + inset, x + size, y0 + inset + size)
                canvas.box(pair, x, y1 - inset - size, x + size, y1 - inset)
            for y in cuts(y0 + corner, y1 - corner, size, space):
                canvas.box(pair, x0 + inset, y, x0 + inset + size, y + size)
                canvas.box(pair, x1 - inset - size, y, x1 - inset, y + size)


@dataclass
class Nfet:
    """A multi-finger nfet_01v8_lvt with the gate bar and drain bus on top, the source bus below.

    Origin at the lower left corner of the diffusion. Columns of diffusion alternate between the outer
    terminal (the end columns) and the inner one.
    """

    finger_w: float
    fingers: int
    length: float
    outer: str = "drain"
    isolated: bool = True

    # clearances from the diffusion to the p+ ring, the ring to the hole in the n-well, the hole to the n+ ring
    ring_gap: float = 0.4
    well_gap: float = 0.2
    ntap_gap: float = 0.25
    cell_margin: float = 0.4

    @property
    def pitch(self):
        return self.length + SD

    @property
    def diff_width(self):
        return self.fingers * self.length + (self.fingers + 1) * SD

    def column_x(self, index):
        return index * self.pitch

    def terminal(self, index):
        inner = "source" if self.outer == "drain" else "drain"
        return self.outer if index % 2 == 0 else inner

    @property
    def bar(self):
        """Poly bar (y0, y1) above the diffusion."""
        bottom = self.finger_w + BAR_GAP
        return bottom, bottom + BAR_HEIGHT

    @property
    def lower_bar(self):
        """Poly bar (y0, y1) below the diffusion, which contacts the other end of every finger."""
        # A narrow finger's source column reaches below the diffusion for its via to the source bus, which
        # lies under the middle, so the lower bar and its met1 move down until one via fits.
        strip_low = tech.MET1_SPACE - (BAR_LICON_INSET - tech.MET1_OVER_MCON_END)
        via_top = strip_low + tech.MET1_OVER_VIA1_END + tech.VIA1_SIZE + tech.MET2_OVER_VIA1 + BUS_OFF_MIDDLE
        least = 2 * via_top - self.finger_w - BAR_GAP
        top = -max(BAR_GAP, snap(math.ceil(least / tech.GRID - 1e-6) * tech.GRID))
        return top - BAR_HEIGHT, top

    @property
    def pring(self):
        ring = tech.TAP_RING_WIDTH
        top = self.bar[1] + 0.3 + ring
        bottom = self.lower_bar[0] - 0.3 - ring
        gap = self.ring_gap + ring
        return (-gap, bottom, self.diff_width + gap, top)

    @property
    def hole(self):
        x0, y0, x1, y1 = self.pring
        return (x0 - self.well_gap, y0 - self.well_gap, x1 + self.well_gap, y1 + self.well_gap)

    @property
    def nring(self):
        x0, y0, x1, y1 = self.hole
        grow = self.ntap_gap + tech.TAP_RING_WIDTH
        return (x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    @property
    def outline(self):
        x0, y0, x1, y1 = self.nring
        return (x0 - self.cell_margin, y0 - self.cell_margin, x1 + self.cell_margin, y1 + self.cell_margin)

    @property
    def middle(self):
        return (self.outline[1] + self.outline[3]) / 2

    @property
    def drain_bus(self):
        """(y0, y1) of the met2 bus on the gate side; the source bus is its mirror about the middle."""
        low = self.middle + BUS_OFF_MIDDLE
        return low, max(self.bar[1] + 0.04, low + BUS_MIN_HEIGHT)

    @property
    def source_bus(self):
        low, high = self.drain_bus
        return 2 * self.middle - high, 2 * self.middle - low

    def draw(self, canvas, nwell_ring=True):
        width, finger_w = self.diff_width, self.finger_w
        canvas.box(tech.DIFF, 0, 0, width, finger_w)
        grow = tech.IMPLANT_OVER_DIFF
        canvas.box(tech.NSDM, -grow, -grow, width + grow, finger_w + grow)
        canvas.box(tech.LVTN, -tech.LVTN_OVER_GATE, -tech.LVTN_OVER_GATE, width + tech.LVTN_OVER_GATE,
                   finger_w + tech.LVTN_OVER_GATE)

        # gates and the bars that join them at both ends
        bar_bottom, bar_top = self.bar
        lower_bottom, lower_top = self.lower_bar
        for finger in range(self.fingers):
            x = self.column_x(finger) + SD
            canvas.box(tech.POLY, x, lower_bottom, x + self.length, bar_top)

        # contacts along each bar, up to met1
        li, met1 = tech.LI_OVER_LICON_END, tech.MET1_OVER_MCON_END
        licon_y = bar_bottom + BAR_LICON_INSET
        gate_met1 = (licon_y - met1, licon_y + tech.MCON_SIZE + met1)
        lower_licon_y = lower_top - BAR_LICON_INSET - tech.LICON_SIZE
        lower_met1 = (lower_licon_y - met1, lower_licon_y + tech.MCON_SIZE + met1)
        for (low, high), contact_y in (((bar_bottom, bar_top), licon_y), ((lower_bottom, lower_top), lower_licon_y)):
            self.draw_bar(canvas, low, high, contact_y)

        # source and drain columns
        drain_low, drain_high = self.drain_bus
        source_low, source_high = self.source_bus
        first_cut = tech.DIFF_OVER_LICON_END
        via = tech.MET1_OVER_VIA1_END
        for index in range(self.fingers + 1):
            x = self.column_x(index)
            centre = x + SD / 2
            left = centre - tech.LICON_SIZE / 2
            licons = cuts(first_cut, finger_w - first_cut, tech.LICON_SIZE, tech.LICON_SPACE)
            for y in licons:
                canvas.box(tech.LICON, left, y, left + tech.LICON_SIZE, y + tech.LICON_SIZE)
            li_low, li_high = licons[0] - li, licons[-1] + tech.LICON_SIZE + li
            canvas.box(tech.LI, left, li_low, left + tech.LI_WIDTH, li_high)
            mcons = cuts(li_low, li_high, tech.MCON_SIZE, tech.MCON_SPACE)
            for y in mcons:
                canvas.box(tech.MCON, left, y, left + tech.MCON_SIZE, y + tech.MCON_SIZE)
            strip_low, strip_high = mcons[0] - met1, mcons[-1] + tech.MCON_SIZE + met1

            # drain columns join both gate bars, which are their own net; source columns reach down to their
            # bus, a met1 space above the lower bar
            if self.terminal(index) == "drain":
                strip_low, strip_high = lower_met1[0], gate_met1[1]
                span = (max(drain_low + tech.MET2_OVER_VIA1, strip_low + via), gate_met1[0] - GATE_VIA_CLEARANCE)
            else:
                strip_low = min(strip_low, lower_met1[1] + tech.MET1_SPACE)
                span = (max(strip_low + via, source_low + tech.MET2_OVER_VIA1),
                        min(source_high - tech.MET2_OVER_VIA1, strip_high - via))
            canvas.box(tech.MET1, centre - 0.13, strip_low, centre + 0.13, strip_high)
            for y in cuts(*span, tech.VIA1_SIZE, tech.VIA1_SPACE):
                canvas.box(tech.VIA1, centre - tech.VIA1_SIZE / 2, y, centre + tech.VIA1_SIZE / 2, y + tech.VIA1_SIZE)

        # gate bar to the drain bus
        for x in cuts(SD, width - SD, tech.VIA1_SIZE, tech.VIA1_SPACE, 0.09):
            canvas.box(tech.VIA1, x, licon_y + 0.01, x + tech.VIA1_SIZE, licon_y + 0.01 + tech.VIA1_SIZE)

        # buses over the device
        ring_x0, _, ring_x1, _ = self.pring
        canvas.box(tech.MET2, ring_x0, drain_low, ring_x1, drain_high)
        canvas.box(tech.MET2, ring_x0, source_low, ring_x1, source_high)

        # rings
        TapRing(self.pring, "p").draw(canvas)
        if self.isolated and nwell_ring:
            TapRing(self.nring, "n").draw(canvas)

    def draw_bar(self, canvas, low, high, licon_y):
        """A poly bar across every finger from low to high, with a row of licon, li, mcon and met1."""
        width = self.diff_width
        canvas.box(tech.POLY, SD, low, width - SD, high)
        npc = tech.NPC_OVER_LICON
        canvas.box(tech.NPC, SD - npc, low, width - SD + npc, high)
        for x in cuts(SD, width - SD, tech.LICON_SIZE, tech.LICON_SPACE, tech.POLY_OVER_LICON):
            canvas.box(tech.LICON, x, licon_y, x + tech.LICON_SIZE, licon_y + tech.LICON_SIZE)
        li, met1 = tech.LI_OVER_LICON_END, tech.MET1_OVER_MCON_END
        canvas.box(tech.LI, SD, licon_y - li, width - SD, licon_y + tech.LICON_SIZE + li)
        for x in cuts(SD, width - SD, tech.MCON_SIZE, tech.MCON_SPACE, met1):
            canvas.box(tech.MCON, x, licon_y, x + tech.MCON_SIZE, licon_y + tech.MCON_SIZE)
        canvas.box(tech.MET1, SD - met1, licon_y - met1, width - SD + met1, licon_y + tech.MCON_SIZE + met1)

    def tie_body(self, canvas, terminal):
        """Via1 from both side columns of the p+ ring up to the met2 bus of the drain or the source."""
        x0, _, x1, _ = self.pring
        low, high = self.drain_bus if terminal == "drain" else self.source_bus
        via = tech.MET1_OVER_VIA1_END
        for left in (x0, x1 - tech.TAP_RING_WIDTH):
            for y in cuts(low + via, high - via, tech.VIA1_SIZE, tech.VIA1_SPACE):
                canvas.box(tech.VIA1, left + 0.07, y, left + 0.07 + tech.VIA1_SIZE, y + tech.VIA1_SIZE)


@dataclass
class TieDiode:
    """The p+ in n-well diode that puts the deep n-well's net under LVS. Origin at the diffusion's lower left."""

    side: float = 1.0

    def draw(self, canvas):
        side = self.side
        canvas.box(tech.DIFF, 0, 0, side, side)
        canvas.box(tech.DIODE, 0, 0, side, side)
        grow = tech.IMPLANT_OVER_DIFF
        canvas.box(tech.PSDM, -grow, -grow, side + grow, side + grow)
        inset = tech.LI_OVER_LICON_END + 0.02
        cut_array(canvas, tech.LICON, inset, inset, side - inset, side - inset, tech.LICON_SIZE, tech.LICON_SPACE)
        canvas.box(tech.LI, 0, 0, side, side)
        met1 = tech.MET1_OVER_MCON_END
        cut_array(canvas, tech.MCON, met1, met1, side - met1, side - met1, tech.MCON_SIZE, tech.MCON_SPACE)
        canvas.box(tech.MET1, 0, 0, side, side)


@dataclass
class Mim:
    """cap_mim_m3_1: met3 bottom plate, capm top plate, via3 to a met4 top electrode. Origin at the capm's lower left.

    A stacked one adds cap_mim_m3_2 on the same footprint: the met4 electrode is its bottom plate, and a capm2
    over it reaches met5 through via4.
    """

    width: float
    height: float
    via_pitch: float = 2.0
    stacked: bool = False

    def draw(self, canvas):
        width, height = self.width, self.height
        enclosure = tech.MET3_OVER_CAPM
        canvas.box(tech.MET3, -enclosure, -enclosure, width + enclosure, height + enclosure)
        canvas.box(tech.CAPM, 0, 0, width, height)
        grow = tech.MET4_OVER_CAPM2 if self.stacked else 0.0
        canvas.box(tech.MET4, -grow, -grow, width + grow, height + grow)
        margin = tech.CAPM_OVER_VIA3
        size = tech.VIA3_SIZE
        for x in cuts(margin, width - margin, size, self.via_pitch - size):
            for y in cuts(margin, height - margin, size, self.via_pitch - size):
                canvas.box(tech.VIA3, x, y, x + size, y + size)
        if self.stacked:
            self.draw_upper(canvas)

    def draw_upper(self, canvas):
        width, height = self.width, self.height
        canvas.box(tech.CAPM2, 0, 0, width, height)
        inset = MET5_INSET
        canvas.box(tech.MET5, inset, inset, width - inset, height - inset)
        margin, size = CAPM2_VIA4_MARGIN, tech.VIA4_SIZE
        for x in cuts(margin, width - margin, size, self.via_pitch - size):
            for y in cuts(margin, height - margin, size, self.via_pitch - size):
                canvas.box(tech.VIA4, x, y, x + size, y + size)

"""Top cell of a rectifier"""

import klayout.db as db

from . import tech
from .placer import plan
from .primitives import Canvas, Mim, TapRing, TieDiode
from .router import labels, route


def primitive_name(device, isolated):
    return f"{'nfet_iso' if isolated else 'nfet_sub'}_{device.name}"


def draw(design):
    """The layout of a design; returns (layout, top canvas, floorplan, routed shapes, pin map)."""
    floorplan = plan(design)
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, design.name)

    # devices, one cell each so that every ring can be told apart by its primitive
    for placed in floorplan.placed:
        device = placed.device
        canvas = Canvas(layout, primitive_name(device, design.isolated))
        placed.nfet.draw(canvas)
        # tie the p+ ring to the bus of the terminal that carries the body
        if device.body == device.drain:
            placed.nfet.tie_body(canvas, "drain")
        elif device.tie == "source":
            placed.nfet.tie_body(canvas, "source")
        mirror = db.DTrans.M0 if placed.mirrored else db.DTrans.R0
        shift = placed.y + (2 * placed.nfet.middle if placed.mirrored else 0)
        top.cell.insert(db.DCellInstArray(canvas.cell.cell_index(), db.DTrans(mirror, db.DVector(placed.x, shift))))

    # capacitors
    for capacitor in design.capacitors:
        canvas = Canvas(layout, f"mim_{capacitor.name}")
        Mim(capacitor.w_um, capacitor.l_um, stacked=capacitor.stacked).draw(canvas)
        x0, y0, _, _ = floorplan.capm[capacitor.name]
        top.cell.insert(db.DCellInstArray(canvas.cell.cell_index(), db.DTrans(db.DVector(x0, y0))))

    # wells and the tie diode
    if design.isolated:
        x0, y0, x1, y1 = floorplan.dnwell
        top.box(tech.DNWELL, x0, y0, x1, y1)
        grow = tech.NWELL_OVER_DNWELL
        well = db.Region(db.DBox(x0 - grow, y0 - grow, x1 + grow, y1 + grow).to_itype(layout.dbu))
        for placed in floorplan.placed:
            well -= db.Region(db.DBox(*placed.ring("hole")).to_itype(layout.dbu))
        top.cell.shapes(top.layer(tech.NWELL)).insert(well)
        diode = Canvas(layout, "pd2nw")
        TieDiode(design.tie_diode_um).draw(diode)
        top.cell.insert(db.DCellInstArray(diode.cell.cell_index(), db.DTrans(db.DVector(*floorplan.diode[:2]))))

    # substrate ring, wiring, ports, outline
    TapRing(floorplan.band, "p").draw(top)
    shapes = route(top, floorplan)
    pins = labels(top, floorplan)
    top.box(tech.BOUNDARY, 0, 0, floorplan.width, floorplan.height)
    return layout, top, floorplan, shapes, pins


def build(design):
    """The drawn layout and its pin map, nothing written yet."""
    layout, top, floorplan, shapes, pins = draw(design)
    return layout, {"cell": design.name, "width_um": floorplan.width, "height_um": floorplan.height, "ports": pins}

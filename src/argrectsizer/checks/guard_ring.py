"""Guard-ring check"""

import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import read_layout, run, top_cell
from ..layout import tech

PRIMITIVE = re.compile(r"^(nfet_iso|nfet_sub)_(.+)$")
WELLS = {tech.NWELL: "n-well", tech.DNWELL: "deep n-well"}
OPPOSITE = {"p+": "n+", "n+": "p+"}


class GuardRingError(Exception):
    """A layout the check cannot judge, which counts as a failure."""


@dataclass(frozen=True)
class Ring:
    name: str
    implant: tuple
    other: tuple
    on: tuple = ()
    off: tuple = ()
    around_previous: bool = False


# rings each primitive requires, innermost first
REQUIRED = {
    "nfet_iso": (Ring("p+ ring", tech.PSDM, tech.NSDM, on=(tech.DNWELL,), off=(tech.NWELL,)),
                 Ring("n+ ring", tech.NSDM, tech.PSDM, on=(tech.NWELL,), around_previous=True)),
    "nfet_sub": (Ring("p+ ring", tech.PSDM, tech.NSDM, off=(tech.NWELL, tech.DNWELL)),),
}


@dataclass
class Device:
    cell: str
    primitive: str
    placement: db.ICplxTrans
    outline: db.Box
    gates: list = field(default_factory=list)
    name: str = ""


class Flat:
    """Merged shapes of the top cell and everything below it, by layer."""

    def __init__(self, layout, top):
        self.layout, self.top, self.regions = layout, top, {}

    def __getitem__(self, pair):
        if pair not in self.regions:
            index = self.layout.find_layer(db.LayerInfo(*pair))
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.regions[pair] = region
        return self.regions[pair]


def read(path):
    return read_layout(path, "guard ring", GuardRingError)


def place_devices(top):
    """Every placement of a primitive cell below the top cell, keyed by cell and transformation."""
    devices = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        match = PRIMITIVE.match(cell.name)
        if match:
            placement = iterator.trans() * iterator.inst_trans()
            outline = cell.bbox().transformed(placement)
            devices[(cell.cell_index(), str(placement))] = Device(cell.name, match.group(1), placement, outline)
        iterator.next()

    # name a device by its cell, and by its origin where the cell is placed more than once
    counts = {}
    for device in devices.values():
        counts[device.cell] = counts.get(device.cell, 0) + 1
    for device in devices.values():
        device.name = device.cell
        if counts[device.cell] > 1:
            x, y = device.placement.disp.x, device.placement.disp.y
            device.name += f" at ({x * top.layout().dbu:.3f}, {y * top.layout().dbu:.3f})"
    return devices


def owner(iterator):
    """The innermost primitive placement on the shape's instance path, else the cell the shape is in."""
    placement, key = db.ICplxTrans(), None
    for element in iterator.path():
        placement = placement * element.specific_cplx_trans()
        cell = element.inst().cell
        if PRIMITIVE.match(cell.name):
            key = (cell.cell_index(), str(placement))
    if key is not None:
        return key
    return (iterator.cell_index(), None)


def shapes_by_owner(layout, top, pair):
    regions = {}
    index = layout.find_layer(db.LayerInfo(*pair))
    if index is None:
        return regions
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        polygon = iterator.shape().polygon
        if polygon is not None:
            regions.setdefault(owner(iterator), db.Region()).insert(polygon.transformed(iterator.trans()))
        iterator.next()
    return regions


def enclosing_hole(polygon, inside):
    """The hole of a tap polygon that contains every polygon of a region, or None."""
    for index in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(index)))
        if (inside - db.Region(hole)).is_empty():
            return hole
    return None


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def well_faults(ring, polygon, flat):
    faults = []
    region = db.Region(polygon)
    for well in ring.on:
        if not (region - flat[well]).is_empty():
            faults.append(f"the {ring.name} is not entirely on {WELLS[well]}")
    for well in ring.off:
        if not (region & flat[well]).is_empty():
            faults.append(f"the {ring.name} overlaps {WELLS[well]}")
    return faults


def contact_faults(ring, polygon, hole, flat):
    outer, inner = polygon.bbox(), hole.bbox()
    sides = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    bare = []
    for side, strip in sides.items():
        # follow licon on the tap, li over it, mcon on that li, met1 over the mcon
        part = db.Region(polygon) & db.Region(strip)
        licons = flat[tech.LICON].inside(part).inside(flat[tech.LI])
        mcons = flat[tech.MCON].inside(flat[tech.LI].interacting(licons)).inside(part).inside(flat[tech.MET1])
        if mcons.is_empty():
            bare.append(side)
    if not bare:
        return []
    if len(bare) == 1:
        return [f"the {ring.name} has no licon, li, mcon and met1 contact on its {bare[0]} side"]
    return [f"the {ring.name} has no licon, li, mcon and met1 contact on its {', '.join(bare[:-1])} and {bare[-1]} sides"]


def kind(ring):
    return ring.name.split()[0]


def find_ring(ring, device, gates, previous, flat):
    """The closed ring that meets every rule, and the faults found when there is none."""
    inside = db.Region(gates)
    if previous is not None:
        inside.insert(hull(previous))

    def closed(polygons, within=True):
        for polygon in polygons:
            if polygon.bbox().inside(device.outline) == within:
                hole = enclosing_hole(polygon, inside)
                if hole is not None:
                    yield polygon, hole

    # accept a closed ring of tap with this ring's implant alone
    typed = (flat[tech.TAP] & flat[ring.implant]) - flat[ring.other]
    first_faults = None
    for polygon, hole in closed(typed.each()):
        faults = well_faults(ring, polygon, flat) + contact_faults(ring, polygon, hole, flat)
        if not faults:
            return polygon, []
        first_faults = first_faults or faults
    if first_faults:
        return None, first_faults

    # report a closed tap ring in this one's place with another implant
    for polygon, hole in closed(flat[tech.TAP].each()):
        if not well_faults(ring, polygon, flat):
            if (db.Region(polygon) - flat[ring.other]).is_empty():
                found = f"{OPPOSITE[kind(ring)]} implant"
            else:
                found = f"no {kind(ring)} implant throughout"
            return None, [f"no closed {ring.name}, the closed tap ring in its place has {found}"]

    # tell a ring around too few gates, one that is not the device's own, an open one and a missing one apart
    if any(polygon.holes() and polygon.bbox().inside(device.outline) for polygon in typed.each()):
        return None, [f"the {ring.name} does not enclose every gate of the device"]
    outline = db.Region(device.outline)
    if not (typed & outline).is_empty():
        for polygon, hole in closed(typed.each(), within=False):
            if not (db.Region(polygon) & outline).is_empty():
                return None, [f"the {ring.name} reaches past the device outline, so it is not the device's own"]
        return None, [f"the {ring.name} is open, no {kind(ring)} tap in its outline closes around its gates"]
    return None, [f"no {ring.name} in its outline"]


def assign_gates(layout, top, devices, flat):
    """Give each gate to the primitive it is drawn in; returns the gates that have none."""
    gates = flat[tech.POLY] & flat[tech.DIFF]
    owners = {}
    for pair in (tech.POLY, tech.DIFF):
        for key, region in shapes_by_owner(layout, top, pair).items():
            owners.setdefault(key, db.Region()).insert(region)

    strays = {}
    for gate in gates.each():
        box, single = gate.bbox(), db.Region(gate)
        keys = sorted((key for key, region in owners.items()
                       if region.bbox().overlaps(box) and not region.overlapping(single).is_empty()),
                      key=lambda key: (key[0], key[1] or ""))
        if len(keys) == 1 and keys[0] in devices:
            devices[keys[0]].gates.append(gate)
        else:
            strays.setdefault(tuple(keys), []).append(gate)
    return gates, strays


def cell_name(layout, key, devices):
    if key in devices:
        return devices[key].name
    return layout.cell(key[0]).name


def survey(layout, source="the layout"):
    """(top cell name, number of devices, problems) of a layout."""
    top = top_cell(layout, source, "guard ring", GuardRingError)
    flat = Flat(layout, top)
    devices = place_devices(top)
    gates, strays = assign_gates(layout, top, devices, flat)
    if gates.is_empty():
        raise GuardRingError(f"guard ring: {source}: no transistor gate in top cell {top.name}")

    # report gates outside any primitive
    problems = []
    dbu = layout.dbu
    for keys, found in strays.items():
        names = [cell_name(layout, key, devices) for key in keys] or [top.name]
        instance = next((devices[key].name for key in keys if key in devices), names[0])
        centre = found[0].bbox().center()
        where = f"first at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"
        count = f"{len(found)} gate" + ("s" if len(found) > 1 else "")
        if len(names) == 1:
            problems.append(f"guard ring: {top.name} {names[0]}: {count} in no known primitive, so no ring can be"
                            f" required ({where})")
        else:
            problems.append(f"guard ring: {top.name} {instance}: {count} drawn across cells {', '.join(names[:-1])}"
                            f" and {names[-1]}, so no primitive owns them ({where})")

    # check the rings each device's primitive requires
    for device in sorted(devices.values(), key=lambda device: device.name):
        if not device.gates:
            problems.append(f"guard ring: {top.name} {device.name}: the {device.primitive} primitive has no gate")
            continue
        previous = None
        for ring in REQUIRED[device.primitive]:
            found, faults = find_ring(ring, device, device.gates, previous if ring.around_previous else None, flat)
            problems += [f"guard ring: {top.name} {device.name}: {fault}" for fault in faults]
            previous = found
    return top.name, len(devices), problems


def check_layout(layout):
    """Problems of a layout, each a line that starts with 'guard ring:'."""
    return survey(layout)[2]


def check(path):
    return survey(read(path), path)[2]


def verdict(count, problems):
    if problems:
        return f"{count} devices, {len(problems)} guard ring {'problem' if len(problems) == 1 else 'problems'}"
    return f"{count} devices, each ring closed and contacted"


def main(arguments=None):
    paths = sys.argv[1:] if arguments is None else list(arguments)
    return run(paths, "guard ring", read, survey, GuardRingError, verdict)


if __name__ == "__main__":
    raise SystemExit(main())

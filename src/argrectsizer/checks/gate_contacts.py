"""Gate contact check"""

import sys

import klayout.db as db

from . import read_layout, run, top_cell
from .guard_ring import Flat, assign_gates, cell_name, place_devices
from ..layout import tech


class GateContactError(Exception):
    """A layout the check cannot judge, which counts as a failure."""


def read(path):
    return read_layout(path, "gate contacts", GateContactError)


def end_strips(gate):
    """A one-unit strip outside each side of a gate's bounding box, by side name."""
    box = gate.bbox()
    return {
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
    }


def contacted(piece, flat):
    """True when a licon inside the piece of poly is covered by li that carries an mcon under met1."""
    licons = flat[tech.LICON].inside(db.Region(piece)).inside(flat[tech.LI])
    if licons.is_empty():
        return False
    lis = flat[tech.LI].interacting(licons)
    return not flat[tech.MCON].inside(lis).inside(flat[tech.MET1]).is_empty()


def survey(layout, source="the layout"):
    """(top cell name, number of gates, problems) of a layout."""
    top = top_cell(layout, source, "gate contacts", GateContactError)
    flat = Flat(layout, top)
    devices = place_devices(top)
    gates, strays = assign_gates(layout, top, devices, flat)
    if gates.is_empty():
        raise GateContactError(f"gate contacts: {source}: no transistor gate in top cell {top.name}")

    # name each gate by the primitive it is drawn in
    owners = {}
    for device in devices.values():
        for gate in device.gates:
            owners[str(gate)] = device.name
    for keys, found in strays.items():
        names = [cell_name(layout, key, devices) for key in keys] or [top.name]
        for gate in found:
            owners[str(gate)] = " and ".join(names)

    # judge every piece of poly off the diffusion once
    field = flat[tech.POLY] - flat[tech.DIFF]
    pieces = list(field.each())
    judged = {}

    problems = []
    dbu = layout.dbu
    for gate in sorted(gates.each(), key=lambda gate: (owners[str(gate)], gate.bbox().left, gate.bbox().bottom)):
        centre = gate.bbox().center()
        where = f"{top.name} {owners[str(gate)]}: finger at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"

        # find the poly that each end of the finger runs into
        ends = {}
        for side, strip in end_strips(gate).items():
            touching = [index for index, piece in enumerate(pieces) if piece.bbox().overlaps(strip)
                        and not db.Region(piece).overlapping(db.Region(strip)).is_empty()]
            if touching:
                ends[side] = touching
        if len(ends) < 2:
            sides = " and ".join(ends) or "no"
            problems.append(f"gate contacts: {where}: poly runs past the diffusion at {sides} end only")
            continue
        if len({index for found in ends.values() for index in found}) < sum(len(found) for found in ends.values()):
            problems.append(f"gate contacts: {where}: its ends are joined by one piece of poly, so a contact of"
                            f" its own at each end cannot be told apart")
            continue

        # every end needs its own contact up to met1
        for side, found in ends.items():
            for index in found:
                if index not in judged:
                    judged[index] = contacted(pieces[index], flat)
            if not any(judged[index] for index in found):
                problems.append(f"gate contacts: {where}: no licon, li, mcon and met1 contact on the poly past its"
                                f" {side} end")
    return top.name, gates.count(), problems


def check_layout(layout):
    """Problems of a layout, each a line that starts with 'gate contacts:'."""
    return survey(layout)[2]


def check(path):
    return survey(read(path), path)[2]


def verdict(count, problems):
    if problems:
        return f"{count} gates, {len(problems)} gate contact {'problem' if len(problems) == 1 else 'problems'}"
    return f"{count} gates, each contacted at both ends"


def main(arguments=None):
    paths = sys.argv[1:] if arguments is None else list(arguments)
    return run(paths, "gate contacts", read, survey, GateContactError, verdict)


if __name__ == "__main__":
    raise SystemExit(main())

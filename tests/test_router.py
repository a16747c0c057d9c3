"""Router and placer of the stage row"""

import copy
import math
from pathlib import Path

import klayout.db as db
import pytest

from argrectsizer import design
from argrectsizer.design import DesignError
from argrectsizer.layout import assembly, placer, router, tech
from argrectsizer.layout.primitives import MET5_INSET, Canvas, Nfet, snap

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = sorted(ROOT.glob("designs/*.json")) + sorted(ROOT.glob("designs/sizes/*.json"))
REQUEST = {"load": "400k", "vout": 1.2, "freq": 900e6, "variant": "gate-bulk"}


def load(variant):
    return design.load(ROOT / "designs" / f"rect900_{variant}.json")


def stacked(built, kinds=("cc", "cs")):
    """A copy of a design with the capacitors of the given kinds stacked."""
    record = design.to_dict(built)
    for item in record["capacitors"]:
        item["stacked"] = item["name"][:2] in kinds
    return design.from_dict(record)


def load_any(source):
    # a design file, or a reference design drawn with every capacitor stacked, or with none (suffix _flat)
    if isinstance(source, Path):
        return design.load(source)
    variant, _, flat = source.partition("_")
    return stacked(load(variant), () if flat else ("cc", "cs"))


def mixed(names):
    """The gb reference design with only the named capacitors stacked."""
    record = design.to_dict(load("gb"))
    for item in record["capacitors"]:
        item["stacked"] = item["name"] in names
    return design.from_dict(record)


def distance(first, second):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def overlap(first, second):
    """True when two boxes share area; boxes that only touch do not."""
    return min(first[2], second[2]) - max(first[0], second[0]) > 1e-9 and \
        min(first[3], second[3]) - max(first[1], second[1]) > 1e-9


def inside(inner, outer):
    return all(inner[index] >= outer[index] - 1e-9 for index in (0, 1)) and \
        all(inner[index] <= outer[index] + 1e-9 for index in (2, 3))


@pytest.fixture(scope="module", params=DESIGNS + ["gb", "trad", "gb_flat"],
                ids=lambda source: source.stem if isinstance(source, Path) else f"rect900_{source}")
def drawn(request):
    built = load_any(request.param)
    _, _, floorplan, shapes, _ = assembly.draw(built)
    return built, floorplan, shapes


def test_overlap_edges():
    # touching, just apart and just overlapping, in both orders
    one, two = (0, 0, 1, 1), (1, 0, 2, 1)
    assert not overlap(one, two) and not overlap(two, one)
    assert not overlap(one, (1.005, 0, 2, 1))
    assert overlap(one, (0.995, 0, 2, 1)) and overlap((0.995, 0, 2, 1), one)
    assert overlap(one, (0.2, 0.2, 0.4, 0.4))


def test_rf_clear_of_every_coupling_capm(drawn):
    # RF reaches over a coupling capm only in met5, and only over a stacked one
    built, floorplan, shapes = drawn
    rf = shapes.get("RF", [])
    assert rf, "the router drew no RF shape"
    assert {metal for metal, _ in rf} == {"met3", "met4", "met5"}
    for capacitor in built.capacitors:
        for metal, box in rf:
            if metal == "met5" and capacitor.stacked and capacitor.bottom == "RF":
                continue
            assert not overlap(box, floorplan.capm[capacitor.name]), f"RF {metal} {box} overlaps {capacitor.name}"


def test_met5_over_a_capacitor_carries_its_bottom_plate(drawn):
    built, floorplan, shapes = drawn
    for capacitor in built.capacitors:
        capm = floorplan.capm[capacitor.name]
        over = {net for net, items in shapes.items() for metal, box in items if metal == "met5" and overlap(box, capm)}
        assert over == ({capacitor.bottom} if capacitor.stacked else set()), f"met5 over {capacitor.name} carries {sorted(over)}"


def region(shapes, net, metal):
    """Merged shapes of one net on one metal, in nm."""
    boxes = [db.Box(*(round(value * 1000) for value in box)) for layer, box in shapes.get(net, []) if layer == metal]
    return db.Region(boxes).merged()


def nm(box, grow=0.0):
    return db.Region(db.Box(*(round(value * 1000) for value in (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow))))


def test_one_met5_sheet_per_bottom_net(drawn):
    # the met5 of RF and of VSS is one piece each, over its bus, with every stacked capm of its row under it
    built, floorplan, shapes = drawn
    for net, bus in (("RF", floorplan.rf_bus), ("VSS", floorplan.vss_bus)):
        sheet = region(shapes, net, "met5")
        assert sheet.count() == 1, f"{net} met5 is in {sheet.count()} pieces"
        assert (nm(bus) - sheet).is_empty(), f"{net} met5 leaves part of its bus bare"
        for capacitor in built.capacitors:
            if capacitor.stacked and capacitor.bottom == net:
                inner = nm(floorplan.capm[capacitor.name], -MET5_INSET)
                assert (inner - sheet).is_empty(), f"{net} met5 does not cover {capacitor.name}"


def test_vss_met5_reaches_the_port_end(drawn):
    # the strap carries met5 from the bus to the tower under the port, and a stacked storage row joins it there
    built, floorplan, shapes = drawn
    sheet = region(shapes, "VSS", "met5")
    x0, y0, x1, _ = floorplan.vss_strap
    tower = floorplan.vss_tower
    assert (nm((x0, y0, x1, tower[3])) - sheet).is_empty()
    if placer.reaches_met5(tower):
        assert (nm(tower) - sheet).is_empty()
        if built.capacitor("cs1").stacked:
            top = floorplan.capm["cs1"][3] - MET5_INSET
            assert (nm((tower[0], top, tower[2], tower[1])) - sheet).is_empty()


def test_routing_inside_the_core(drawn):
    # the wiring keeps the edge margin, so the footprint of the placer holds whatever the router adds
    _, floorplan, shapes = drawn
    core = (placer.EDGE, placer.EDGE, floorplan.width - placer.EDGE, floorplan.height - placer.EDGE)
    for net, items in shapes.items():
        for metal, box in items:
            assert inside(box, core), f"{net} {metal} {box} leaves the core"


def test_bus_met4_clear_of_every_plate(drawn):
    # met4 of RF and VSS keeps Magic's cap2m.11 space from every capm, stacked or not
    built, floorplan, shapes = drawn
    clearance = tech.PLATE2_SPACE + tech.MET4_OVER_CAPM2
    for net in ("RF", "VSS"):
        boxes = [box for metal, box in shapes.get(net, []) if metal == "met4"]
        assert boxes, f"no {net} met4"
        for box in boxes:
            for name, capm in floorplan.capm.items():
                assert distance(box, capm) >= clearance - 1e-9, f"{net} met4 {box} is within {clearance} um of {name}"


def test_plate_met4_of_two_nodes_apart(drawn):
    # met4 of the pump nodes and stage outputs, which is a capm2's bottom plate in a stacked row, keeps cap2m.2b
    built, floorplan, shapes = drawn
    plates = {net: [box for metal, box in items if metal == "met4"] for net, items in shapes.items()
              if net not in ("RF", "VSS")}
    nets = sorted(plates)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            for one in plates[first]:
                for two in plates[second]:
                    assert distance(one, two) >= tech.PLATE2_SPACE - 1e-9, f"{first} {one} and {second} {two}"


def test_node_met3_covers_its_track(drawn):
    # every pump node and stage output has met3 over all of its met2 on the track, where its via2 land
    _, floorplan, shapes = drawn
    for row in floorplan.stages:
        for net, name, track in ((row["m1"].device.source, "pump_span", floorplan.top_track),
                                 (row["m2"].device.source, "output_span", floorplan.bottom_track)):
            span = row[name]
            assert (nm(span) - region(shapes, net, "met3")).is_empty()
            assert span[1] >= track[0] and span[3] <= track[1]


def test_landings_inside_their_capm_column(drawn):
    # a wide landing is no wider than its span and its capm; a narrow one is the strap-wide stack
    _, floorplan, _ = drawn
    for row in floorplan.stages:
        for kind, landing, strap, span, stack in (("cc", "pump_landing", "pump_strap", "pump_span", "pump_stack"),
                                                  ("cs", "output_landing", "output_strap", "output_span", "output_stack")):
            capm = floorplan.capm[f"{kind}{row['stage']}"]
            if row[landing] == row[stack]:
                continue
            assert inside(row[landing], row[span])
            assert capm[0] - 1e-9 <= row[strap][0] and row[strap][2] <= capm[2] + 1e-9
            assert (row[strap][0], row[strap][2]) == (row[landing][0], row[landing][2])


def test_tabs_as_wide_as_their_plate(drawn):
    _, floorplan, shapes = drawn
    for net, kind in (("RF", "cc"), ("VSS", "cs")):
        tabs = [box for metal, box in shapes[net] if metal == "met3"]
        for row in floorplan.stages:
            x0, _, x1, _ = floorplan.capm[f"{kind}{row['stage']}"]
            grown = (round(x0 - tech.MET3_OVER_CAPM, 3), round(x1 + tech.MET3_OVER_CAPM, 3))
            assert any((box[0], box[2]) == grown for box in tabs), f"{kind}{row['stage']} has no full tab"


def test_met4_over_a_capacitor_carries_its_top_plate(drawn):
    built, floorplan, shapes = drawn
    for capacitor in built.capacitors:
        capm = floorplan.capm[capacitor.name]
        over = {net for net, items in shapes.items() for metal, box in items if metal == "met4" and overlap(box, capm)}
        assert over == {capacitor.top}, f"met4 over {capacitor.name} carries {sorted(over)}"


def test_capm_drawn_at_its_own_size(drawn):
    built, floorplan, _ = drawn
    for capacitor in built.capacitors:
        x0, y0, x1, y1 = floorplan.capm[capacitor.name]
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (capacitor.w_um, capacitor.l_um)


def test_capms_apart_in_each_row(drawn):
    # neighbours in one row keep both plate enclosures and the plate space between them
    built, floorplan, _ = drawn
    for kind in ("cc", "cs"):
        boxes = [floorplan.capm[f"{kind}{stage}"] for stage in range(1, built.stages + 1)]
        for left, right in zip(boxes, boxes[1:]):
            assert right[0] - left[2] >= placer.CAPM_PITCH_GAP - 1e-9, f"{kind} capms {left} and {right}"


def test_straps_land_inside_their_capm(drawn):
    _, floorplan, _ = drawn
    for row in floorplan.stages:
        for kind, centre in (("cc", row["pump"]), ("cs", row["output"])):
            x0, _, x1, _ = floorplan.capm[f"{kind}{row['stage']}"]
            half = placer.strap_width(x1 - x0) / 2
            assert x0 - 1e-9 <= centre - half and centre + half <= x1 + 1e-9, f"stage {row['stage']} {kind} strap"


def test_capms_clear_of_buses_and_strap(drawn):
    _, floorplan, _ = drawn
    clearance = tech.PLATE_SPACE + tech.MET3_OVER_CAPM
    for bus in (floorplan.rf_bus, floorplan.vss_bus, floorplan.vss_strap):
        grown = (bus[0] - clearance + 0.001, bus[1] - clearance + 0.001, bus[2] + clearance - 0.001, bus[3] + clearance - 0.001)
        for name, capm in floorplan.capm.items():
            assert not overlap(grown, capm), f"met3 {bus} is within {clearance} um of {name}"


def test_device_outlines_apart(drawn):
    _, floorplan, _ = drawn
    outlines = [placed.ring("outline") for placed in floorplan.placed]
    for left, right in zip(outlines, outlines[1:]):
        assert right[0] >= left[2] - 1e-9


def test_stacks_fit_a_via2_and_a_via3(drawn):
    _, floorplan, _ = drawn
    least = tech.VIA3_SIZE + 2 * tech.MET3_OVER_VIA3_END
    for row in floorplan.stages:
        for name in ("pump_stack", "output_stack"):
            x0, y0, x1, y1 = row[name]
            assert y1 - y0 >= least - 1e-9, f"stage {row['stage']} {name} is {y1 - y0:.3f} um high"


def test_tie_diode_under_vss_met2(drawn):
    built, floorplan, _ = drawn
    if built.isolated:
        assert inside(floorplan.diode, floorplan.vss_pad)
        assert inside(floorplan.diode, floorplan.dnwell)


def test_bus_stack_fits_the_bus():
    # the bus stack's cuts fit the bus height, and its met4 keeps the met4 plate space at the bus edge
    assert placer.BUS >= tech.VIA4_SIZE + 2 * tech.MET5_OVER_VIA4
    assert placer.BUS >= tech.MET5_WIDTH
    assert placer.BUS >= tech.VIA3_SIZE + 2 * tech.MET3_OVER_VIA3_END
    assert placer.CAPM_CLEARANCE >= tech.PLATE2_SPACE + tech.MET4_OVER_CAPM2


@pytest.mark.parametrize("box", [(0.0, 0.0, 100.0, 2.0), (0.5, 3.3, 2.5, 67.875), (0.0, 0.0, 3.0, 2.0)])
def test_split_into_square_pieces(box):
    parts = router.split(box)
    long_side = 0 if box[2] - box[0] >= box[3] - box[1] else 1
    side = min(box[2] - box[0], box[3] - box[1])
    assert parts and all(inside(part, box) for part in parts)
    if len(parts) > 1:
        assert all(math.isclose(part[2 + long_side] - part[long_side], side, abs_tol=0.006) for part in parts)
    for first, second in zip(parts, parts[1:]):
        assert second[long_side] - first[2 + long_side] >= router.PIECE_GAP - 0.006


def test_bus_cuts_apart_in_pieces():
    # Magic merges via3 cuts at most a via space apart into one contact, so each piece of a bus is its own
    layout, top, floorplan, _, _ = assembly.draw(load("gb"))
    x0, y0, x1, y1 = (round(value * 1000) for value in floorplan.rf_bus)
    cuts = db.Region(top.cell.begin_shapes_rec(layout.layer(*tech.VIA3))) & db.Region(db.Box(x0, y0, x1, y1))
    grow = round(tech.VIA3_SPACE * 1000 / 2)
    contacts = cuts.sized(grow).merged()
    assert contacts.count() == len(router.split(floorplan.rf_bus)) > 1


def test_vss_label_over_its_tower():
    *_, floorplan, _, pins = assembly.draw(load("gb"))
    tower = floorplan.vss_tower
    assert pins["VSS"]["x"] == snap((tower[0] + tower[2]) / 2)
    assert tower[1] <= pins["VSS"]["y"] <= tower[3]


def test_stacked_runs():
    built = mixed(("cc1", "cc2", "cc4", "cs3"))
    assert placer.stacked_runs(built, "cc") == [[1, 2], [4]]
    assert placer.stacked_runs(built, "cs") == [[3]]


def test_mixed_row_drawn_in_pieces():
    # met5 covers the stacked capacitors of a row and none of the others
    built = mixed(("cc1", "cc2", "cc4", "cs2"))
    _, _, floorplan, shapes, _ = assembly.draw(built)
    for capacitor in built.capacitors:
        capm = floorplan.capm[capacitor.name]
        over = {net for net, items in shapes.items() for metal, box in items if metal == "met5" and overlap(box, capm)}
        assert over == ({capacitor.bottom} if capacitor.stacked else set()), capacitor.name
    assert region(shapes, "RF", "met5").count() == 1


def test_met5_inset_keeps_the_met5_space():
    assert placer.CAPM_PITCH_GAP + 2 * MET5_INSET >= tech.MET5_SPACE - 1e-9
    assert design.STACKED_SIDE_MIN_UM - 2 * MET5_INSET >= tech.MET5_WIDTH


@pytest.mark.parametrize("variant", ["gb", "trad"])
@pytest.mark.parametrize("kinds", [("cc",), ("cs",), ("cc", "cs")])
def test_stacking_costs_no_area(variant, kinds):
    built = load(variant)
    assert placer.footprint(stacked(built, kinds)) == placer.footprint(built)


def test_narrowest_stacked_capacitors_drawn():
    built = design.build("narrow", "gb", 3, {"m1": 10, "m2": 10}, {"m1": 0.15, "m2": 0.15}, {"m1": 2, "m2": 2},
                         (1.8, 40.0), (1.8, 1.8), REQUEST, stacked={"cc": True, "cs": True})
    _, _, floorplan, shapes, _ = assembly.draw(built)
    for net in ("RF", "VSS"):
        widths = [round(box[2] - box[0], 3) for metal, box in shapes[net] if metal == "met5"]
        assert widths and min(widths) >= tech.MET5_WIDTH


def test_equal_footprint_inside_the_core():
    sizes = {variant: placer.footprint(load(variant)) for variant in ("gb", "trad")}
    assert sizes["gb"] == sizes["trad"]
    assert max(sizes["gb"]) <= tech.CORE_MAX_UM


def test_pins_on_metal():
    *_, pins = assembly.draw(load("gb"))
    assert {name: pin["layer"] for name, pin in pins.items()} == {"RF": "met3", "VSS": "met2", "VOUT": "met2"}


def test_dc_variant_refused():
    request = dict(REQUEST, variant="dc-bulk")
    built = design.build("rect900_dc", "dc", 6, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15}, {"m1": 8, "m2": 8},
                         (22.68, 64.0), (22.68, 64.0), request)
    with pytest.raises(DesignError, match="^variant: the layout of variant 'dc'"):
        placer.plan(built)


@pytest.mark.parametrize("cc, cs", [((5.0, 100.0), (40.0, 62.5)), ((40.0, 62.5), (5.0, 100.0)), ((1.0, 20.0), (1.0, 20.0))])
def test_unequal_and_narrow_capacitors_drawn(cc, cs):
    # both orders of unequal, and capms down to the least side, each reached at its own centre strip
    built = design.build("cells", "gb", 3, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15}, {"m1": 8, "m2": 8},
                         cc, cs, REQUEST)
    floorplan = placer.plan(built)
    for row in floorplan.stages:
        for kind, centre in (("cc", row["pump"]), ("cs", row["output"])):
            x0, _, x1, _ = floorplan.capm[f"{kind}{row['stage']}"]
            half = placer.strap_width(x1 - x0) / 2
            assert x0 - 1e-9 <= centre - half and centre + half <= x1 + 1e-9


def test_bridges_span_devices_of_unequal_height():
    # a taper from 5 um to 2 um fingers: the ring sides of neighbours no longer line up
    built = design.build("taper", "gb", 2, {"m1": 40, "m2": 16}, {"m1": 0.15, "m2": 0.15}, {"m1": 8, "m2": 8},
                         (20.0, 20.0), (20.0, 20.0), REQUEST)
    _, _, floorplan, shapes, _ = assembly.draw(built)
    bridges = [box for metal, box in shapes["VOUT"] if metal == "met1"]
    for left, right in zip(floorplan.placed, floorplan.placed[1:]):
        for ring in (left.ring("nring"), right.ring("nring")):
            for y0, y1 in ((ring[1], ring[1] + placer.RING), (ring[3] - placer.RING, ring[3])):
                assert any(box[1] <= y0 + 1e-9 and box[3] >= y1 - 1e-9 and box[0] < left.ring("nring")[2]
                           and box[2] > right.ring("nring")[0] for box in bridges), f"ring side {y0}..{y1} not bridged"


def test_body_on_source_refused_before_drawing():
    record = design.to_dict(load("gb"))
    record = copy.deepcopy(record)
    next(item for item in record["devices"] if item["name"] == "m2_3")["body"] = "v3"
    with pytest.raises(DesignError, match=r"^devices\[m2_3\]\.body: 'v3' must be a3"):
        design.from_dict(record)


def ring_landings(layout, placed):
    """Buses that the via1 on the left and on the right side column of a device's p+ ring land on."""
    nfet = placed.nfet
    cell = layout.cell(assembly.primitive_name(placed.device, True))
    vias = db.Region(cell.begin_shapes_rec(layout.layer(*tech.VIA1)))
    area = lambda box: db.Region(db.Box(*(round(value * 1000) for value in box)))
    x0, y0, x1, y1 = nfet.pring
    buses = {"drain": nfet.drain_bus, "source": nfet.source_bus}
    found = []
    for left in (x0, x1 - placer.RING):
        column = vias.inside(area((left, y0, left + placer.RING, y1)))
        landed = {terminal: column.inside(area((x0, low, x1, high))).count() for terminal, (low, high) in buses.items()}
        assert sum(landed.values()) == column.count(), f"{placed.device.name}: via1 on the ring off both buses"
        found.append({terminal for terminal, count in landed.items() if count})
    return found


@pytest.mark.parametrize("name", ["m1_1", "m2_3", "m2_5"])
def test_source_tie_lands_the_ring_on_the_source_bus(name):
    record = design.to_dict(load("gb"))
    device = next(item for item in record["devices"] if item["name"] == name)
    device.update(body=device["source"], tie="source")
    layout, _, floorplan, _, _ = assembly.draw(design.from_dict(record))

    # expect the tied device's ring on its source bus and every other ring on its drain bus
    for placed in floorplan.placed:
        expected = {"source"} if placed.device.name == name else {"drain"}
        assert ring_landings(layout, placed) == [expected, expected], placed.device.name


def vias_of(nfet):
    """Via1 boxes and met1 shapes of one drawn device, in its own frame, as klayout regions."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "device")
    nfet.draw(canvas)
    # copy the shapes out, because a region read through an iterator is empty once its layout is gone
    region = lambda pair: db.Region([polygon for polygon in db.Region(canvas.cell.begin_shapes_rec(layout.layer(*pair))).each()])
    return region(tech.VIA1), region(tech.MET1), region(tech.MET2)


def landed(nfet, vias, met1, index):
    """Via1 cuts inside the met1 strip of one diffusion column and inside that column's bus."""
    centre = nfet.column_x(index) + tech.SD_LENGTH / 2
    column = db.Region(db.Box(*(round(value * 1000) for value in (centre - 0.01, 0, centre + 0.01, nfet.finger_w))))
    strip = met1.interacting(column).merged()
    low, high = nfet.drain_bus if nfet.terminal(index) == "drain" else nfet.source_bus
    bus = db.Region(db.Box(*(round(value * 1000) for value in (nfet.pring[0], low, nfet.pring[2], high))))
    return vias.inside(strip).inside(bus)


@pytest.mark.parametrize("finger", [0.42, 0.85, 1.25, 1.7, 5.0])
@pytest.mark.parametrize("length", [0.15, 0.5])
def test_every_column_reaches_its_bus(finger, length):
    # each diffusion column's met1 strip joins its bus through a via1, directly or through the gate bar
    nfet = Nfet(finger, 4, length, "drain", True)
    vias, met1, _ = vias_of(nfet)
    for index in range(nfet.fingers + 1):
        assert not landed(nfet, vias, met1, index).is_empty(), f"column {index} has no via1 to its bus"


def test_column_check_sees_a_missing_via():
    # the same check on a device whose source column lost its vias must fail
    nfet = Nfet(0.42, 4, 0.15, "drain", True)
    vias, met1, _ = vias_of(nfet)
    assert not landed(nfet, vias, met1, 1).is_empty()
    stripped = vias - landed(nfet, vias, met1, 1)
    assert landed(nfet, stripped, met1, 1).is_empty()
    assert not landed(nfet, stripped, met1, 0).is_empty()

"""Router and placer of the stage row"""

import copy
from pathlib import Path

import klayout.db as db
import pytest

from argrectsizer import design
from argrectsizer.design import DesignError
from argrectsizer.layout import assembly, placer, tech
from argrectsizer.layout.primitives import Canvas, Nfet, snap

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = sorted(ROOT.glob("designs/*.json")) + sorted(ROOT.glob("designs/sizes/*.json"))
REQUEST = {"load": "400k", "vout": 1.2, "freq": 900e6, "variant": "gate-bulk"}


def load(variant):
    return design.load(ROOT / "designs" / f"rect900_{variant}.json")


def overlap(first, second):
    """True when two boxes share area; boxes that only touch do not."""
    return min(first[2], second[2]) - max(first[0], second[0]) > 1e-9 and \
        min(first[3], second[3]) - max(first[1], second[1]) > 1e-9


def inside(inner, outer):
    return all(inner[index] >= outer[index] - 1e-9 for index in (0, 1)) and \
        all(inner[index] <= outer[index] + 1e-9 for index in (2, 3))


@pytest.fixture(scope="module", params=DESIGNS, ids=lambda path: path.stem)
def drawn(request):
    built = design.load(request.param)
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
    built, floorplan, shapes = drawn
    rf = shapes.get("RF", [])
    assert rf, "the router drew no RF shape"
    assert {metal for metal, _ in rf} == {"met3"}
    for capacitor in built.capacitors:
        for metal, box in rf:
            assert not overlap(box, floorplan.capm[capacitor.name]), f"RF {metal} {box} overlaps {capacitor.name}"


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

"""Router and placer of the stage row"""

from pathlib import Path

import pytest

from argrectsizer import design
from argrectsizer.design import DesignError
from argrectsizer.layout import assembly, placer, tech
from argrectsizer.layout.primitives import snap

ROOT = Path(__file__).resolve().parents[1]


def load(variant):
    return design.load(ROOT / "designs" / f"rect900_{variant}.json")


def overlap(first, second):
    """True when two boxes share area; boxes that only touch do not."""
    return min(first[2], second[2]) - max(first[0], second[0]) > 1e-9 and \
        min(first[3], second[3]) - max(first[1], second[1]) > 1e-9


def capm_boxes(floorplan, kind):
    boxes = {}
    for capacitor in floorplan.design.capacitors:
        if capacitor.name.startswith(kind):
            left = floorplan.stages[capacitor.stage - 1]["cap_x"][0]
            bottom = floorplan.caps[kind][0]
            boxes[capacitor.name] = (left, bottom, snap(left + capacitor.w_um), snap(bottom + capacitor.l_um))
    return boxes


def test_overlap_edges():
    # touching, just apart and just overlapping, in both orders
    one, two = (0, 0, 1, 1), (1, 0, 2, 1)
    assert not overlap(one, two) and not overlap(two, one)
    assert not overlap(one, (1.005, 0, 2, 1))
    assert overlap(one, (0.995, 0, 2, 1)) and overlap((0.995, 0, 2, 1), one)
    assert overlap(one, (0.2, 0.2, 0.4, 0.4))


@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_rf_clear_of_every_coupling_capm(variant):
    _, _, floorplan, shapes, _ = assembly.draw(load(variant))
    rf = shapes.get("RF", [])
    assert rf, "the router drew no RF shape"
    assert {metal for metal, _ in rf} == {"met3"}
    for name, capm in capm_boxes(floorplan, "cc").items():
        for metal, box in rf:
            assert not overlap(box, capm), f"RF {metal} {box} overlaps the capm of {name}"


@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_met4_over_a_capacitor_carries_its_top_plate(variant):
    built = load(variant)
    _, _, floorplan, shapes, _ = assembly.draw(built)
    tops = {capacitor.name: capacitor.top for capacitor in built.capacitors}
    for kind in ("cc", "cs"):
        for name, capm in capm_boxes(floorplan, kind).items():
            over = {net for net, items in shapes.items() for metal, box in items if metal == "met4" and overlap(box, capm)}
            assert over == {tops[name]}, f"met4 over {name} carries {sorted(over)}"


def test_planted_rf_over_capm_is_found():
    # an RF strap dropped onto the first coupling capacitor must be seen by the same test
    _, _, floorplan, shapes, _ = assembly.draw(load("gb"))
    capm = capm_boxes(floorplan, "cc")["cc1"]
    planted = shapes["RF"] + [("met3", (capm[0] + 1, capm[3] - 0.5, capm[0] + 3, capm[3] + 2))]
    assert any(overlap(box, capm) for _, box in planted)


def test_equal_footprint_inside_the_core():
    sizes = {variant: placer.footprint(load(variant)) for variant in ("gb", "trad")}
    assert sizes["gb"] == sizes["trad"]
    assert max(sizes["gb"]) <= tech.CORE_MAX_UM


def test_cap_clearances():
    _, _, floorplan, shapes, _ = assembly.draw(load("gb"))
    capms = list(capm_boxes(floorplan, "cc").values()) + list(capm_boxes(floorplan, "cs").values())
    clearance = tech.PLATE_SPACE + tech.MET3_OVER_CAPM
    for bus in (floorplan.rf_bus, floorplan.vss_bus, floorplan.vss_strap):
        grown = (bus[0] - clearance + 0.001, bus[1] - clearance + 0.001, bus[2] + clearance - 0.001, bus[3] + clearance - 0.001)
        assert not any(overlap(grown, capm) for capm in capms), f"met3 {bus} is within {clearance} um of a capm"


def test_pins_on_metal():
    *_, pins = assembly.draw(load("gb"))
    assert {name: pin["layer"] for name, pin in pins.items()} == {"RF": "met3", "VSS": "met2", "VOUT": "met2"}


def test_dc_variant_refused():
    built = design.build("rect900_dc", "dc", 6, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15}, {"m1": 8, "m2": 8},
                         (22.68, 64.0), (22.68, 64.0))
    with pytest.raises(DesignError, match="variant"):
        placer.plan(built)


def test_narrow_capacitors_refused():
    built = design.build("rect900_gb", "gb", 6, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15}, {"m1": 8, "m2": 8},
                         (12.0, 64.0), (12.0, 64.0))
    with pytest.raises(DesignError, match="capacitor column"):
        placer.plan(built)


def test_body_on_source_refused():
    built = load("gb")
    built.device("m2_3").body = built.device("m2_3").source
    with pytest.raises(DesignError, match="m2_3"):
        assembly.draw(built)

"""Capacitor plate check"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from argrectsizer import design
from argrectsizer.checks import plates
from argrectsizer.checks.plates import PlateError
from argrectsizer.layout import assembly, placer, tech
from argrectsizer.layout.primitives import Canvas, via_stack

ROOT = Path(__file__).resolve().parents[1]


def load(variant):
    """A reference design as written, or with every capacitor stacked (gb_stacked) or none (gb_flat)."""
    variant, _, how = variant.partition("_")
    built = design.load(ROOT / "designs" / f"rect900_{variant}.json")
    if how:
        for capacitor in built.capacitors:
            capacitor.stacked = how == "stacked"
    return built


def counted(built):
    """The capacitor count that the command prints for a design."""
    stacked = sum(capacitor.stacked for capacitor in built.capacitors)
    return f"{len(built.capacitors)} capacitors" + (f", {stacked} stacked" if stacked else "")


def clean_line(variant):
    return f"rect900_{variant.partition('_')[0]}: {counted(load(variant))}, each plate and port on its own net"


def capms(layout):
    """Capm box in um of each capacitor, read back from its mim cell."""
    boxes = {}
    iterator = layout.top_cell().begin_shapes_rec(layout.layer(*tech.CAPM))
    while not iterator.at_end():
        boxes[iterator.cell().name.removeprefix("mim_")] = iterator.shape().dbbox().transformed(iterator.dtrans())
        iterator.next()
    return boxes


def where(box, name):
    return f"capm at ({box.left:.3f}, {box.bottom:.3f}) um in mim_{name}"


def written(layout, tmp_path, name="x.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def problems_of(path):
    problems = plates.check(path)
    for problem in problems:
        print(problem)
    return problems


class Clean(dict):
    """Both reference cells as drawn, each written once when a test first asks for it."""

    def __init__(self, folder):
        super().__init__()
        self.folder = folder

    def __missing__(self, variant):
        layout, *_ = assembly.draw(load(variant))
        self[variant] = written(layout, self.folder, f"rect900_{variant}.gds")
        return self[variant]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return Clean(tmp_path_factory.mktemp("plates"))


def planted(tmp_path, plant, variant="gb"):
    """Draw a reference cell, add a fault through its top canvas, write it and return the problems with the boxes."""
    built = load(variant)
    layout, top, floorplan, shapes, pins = assembly.draw(built)
    boxes = capms(layout)
    plant(layout, top, floorplan, built, boxes)
    return problems_of(written(layout, tmp_path)), boxes


def remove_label(layout, text):
    top = layout.top_cell()
    for pair in tech.LABEL.values():
        index = layout.find_layer(db.LayerInfo(*pair))
        if index is not None:
            for shape in [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == text]:
                top.shapes(index).erase(shape)


# reference cells

@pytest.mark.parametrize("variant", ["gb", "trad", "gb_flat", "trad_flat"])
def test_reference_cell_passes(clean, variant, capsys):
    assert plates.main([str(clean[variant])]) == 0
    out = capsys.readouterr().out
    assert out == clean_line(variant) + "\n"
    assert "plates:" not in out


@pytest.mark.parametrize("variant", ["gb_flat", "trad_flat"])
def test_plates_carry_the_design_nets(clean, variant):
    # the last storage capacitor's top plate is VOUT, and that alone is not a fault
    built = load(variant)
    layout = plates.read(clean[variant])
    boxes = capms(layout)
    name, found, problems = plates.survey(layout)
    assert problems == []
    by_cell = {plate.cell: plate for plate in found}
    assert set(by_cell) == {f"mim_{capacitor.name}" for capacitor in built.capacitors}
    for capacitor in built.capacitors:
        plate = by_cell[f"mim_{capacitor.name}"]
        assert (plate.x, plate.y) == pytest.approx((boxes[capacitor.name].left, boxes[capacitor.name].bottom))
        assert plate.bottom_names == [capacitor.bottom]
        if capacitor.top == "VOUT":
            assert plate.top_name == "VOUT"
        else:
            assert plate.top_name.startswith("net ")
        assert plate.over == [plate.top]
    assert by_cell[f"mim_cs{built.stages}"].top_name == "VOUT"
    assert len({plate.top for plate in found}) == len(found)


@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_stacked_reference_cell_passes(clean, variant, capsys):
    assert plates.main([str(clean[f"{variant}_stacked"])]) == 0
    assert capsys.readouterr().out == clean_line(f"{variant}_stacked") + "\n"


@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_stacked_plates_carry_the_design_nets(clean, variant):
    # each capm2 lies on its capm's top plate and carries its bottom net, RF or VSS
    built = load(f"{variant}_stacked")
    name, found, problems = plates.survey(plates.read(clean[f"{variant}_stacked"]))
    assert problems == []
    lower = {plate.cell: plate for plate in found if plate.kind == "capm"}
    upper = {plate.cell: plate for plate in found if plate.kind == "capm2"}
    assert set(upper) == set(lower) == {f"mim_{capacitor.name}" for capacitor in built.capacitors}
    for capacitor in built.capacitors:
        plate, under = upper[f"mim_{capacitor.name}"], lower[f"mim_{capacitor.name}"]
        assert (plate.x, plate.y) == (under.x, under.y)
        assert plate.top_name == capacitor.bottom
        assert plate.bottoms == [under.top]
        assert plate.over == [plate.top]


# faults planted through the top canvas

def rf_stack_onto_cc1(layout, top, floorplan, built, boxes):
    capm = boxes["cc1"]
    x0, y0, x1, y1 = floorplan.rf_bus
    centre = capm.center().x
    via_stack(top, centre - 1.0, y0, centre + 1.0, y1, 3, 4)
    top.box(tech.MET4, centre - 1.0, capm.top - 1.0, centre + 1.0, y1)


@pytest.mark.parametrize("variant", ["gb_flat", "trad_flat", "gb_stacked"])
def test_rf_via_stack_onto_a_coupling_top_plate(tmp_path, variant):
    problems, boxes = planted(tmp_path, rf_stack_onto_cc1, variant)
    prefix = f"plates: rect900_{variant.partition('_')[0]} {where(boxes['cc1'], 'cc1')}:"
    expected = [f"{prefix} its top and bottom plates are one net (RF)",
                f"{prefix} its top plate is on RF, which is only ever a bottom plate"]
    if variant.endswith("stacked"):
        expected.append(f"{prefix.replace('capm', 'capm2', 1)} its top and bottom plates are one net (RF)")
    assert problems == expected


def rf_around_to_storage(layout, top, floorplan, built, boxes):
    # out past the right edge of the cell and back in to the last storage plate, clear of everything else
    last = boxes[f"cs{built.stages}"]
    x0, y0, x1, y1 = floorplan.rf_bus
    outside = top.cell.dbbox().right + 2.0
    middle = last.center().y
    top.box(tech.MET3, x1 - 1.0, y0, outside + 1.0, y1)
    top.box(tech.MET3, outside, middle - 0.5, outside + 1.0, y1)
    top.box(tech.MET3, last.right + tech.MET3_OVER_CAPM - 1.0, middle - 0.5, outside + 1.0, middle + 0.5)


def test_rf_met3_onto_a_storage_bottom_plate(tmp_path):
    problems, _ = planted(tmp_path, rf_around_to_storage)
    assert len(problems) == 1
    assert re.fullmatch(r"plates: rect900_gb: port labels RF and VSS are on one net \(label \S+ at .* um, label \S+ at .* um\)",
                        problems[0])


def vout_over_last_coupling(layout, top, floorplan, built, boxes):
    cc, cs = boxes[f"cc{built.stages}"], boxes[f"cs{built.stages}"]
    left, right = max(cc.left, cs.left), min(cc.right, cs.right)
    assert right - left > 4.0, "the last coupling and storage capacitors no longer share a column"
    centre = (left + right) / 2
    top.box(tech.MET4, centre - 1.0, cs.center().y, centre + 1.0, cc.top)


def test_vout_met4_across_a_coupling_capacitor(tmp_path):
    problems, boxes = planted(tmp_path, vout_over_last_coupling, "gb_flat")
    assert len(problems) == 1
    last = load("gb").stages
    first, second = sorted((f"cc{last}", f"cs{last}"), key=lambda name: (boxes[name].left, boxes[name].bottom))
    assert problems[0] == (f"plates: rect900_gb {where(boxes[first], first)} and {where(boxes[second], second)}:"
                           f" their top plates are one net (VOUT)")


def cc2_without_via3(layout, top, floorplan, built, boxes):
    layout.cell("mim_cc2").shapes(layout.layer(*tech.VIA3)).clear()


def test_top_plate_without_via3(tmp_path):
    problems, boxes = planted(tmp_path, cc2_without_via3, "gb_flat")
    assert len(problems) == 1
    assert re.fullmatch(re.escape(f"plates: rect900_gb {where(boxes['cc2'], 'cc2')}: met4 over it is on ") +
                        r"net \d+, not on its top plate \(net \d+\)", problems[0])


def rf_bus_without_via4(layout, top, floorplan, built, boxes):
    # the RF sheet then hangs on no via stack and floats over every coupling capacitor
    x0, y0, x1, y1 = floorplan.rf_bus
    shapes = top.cell.shapes(top.layer(tech.VIA4))
    cuts = [shape for shape in shapes.each() if db.DBox(x0, y0, x1, y1).contains(shape.dbbox().center())]
    assert cuts, "the RF bus has no via4"
    for shape in cuts:
        shapes.erase(shape)


def test_sheet_left_floating(tmp_path):
    problems, boxes = planted(tmp_path, rf_bus_without_via4, "gb_stacked")
    coupling = sorted((name for name in boxes if name.startswith("cc")), key=lambda name: boxes[name].left)
    assert len(problems) == len(coupling)
    for name, problem in zip(coupling, problems):
        upper = where(boxes[name], name).replace("capm", "capm2", 1)
        assert re.fullmatch(re.escape(f"plates: rect900_gb {upper}: its top plate is on ") +
                            r"net \d+, not on the bottom plate of the capm under it \(RF\)", problem)


def cc3_upper_plate_without_via4(layout, top, floorplan, built, boxes):
    layout.cell("mim_cc3").shapes(layout.layer(*tech.VIA4)).clear()


def test_sheet_over_a_capm2_of_another_net(tmp_path):
    # the sheet still passes over the capm2 that lost its contacts, which is now a net of its own
    problems, boxes = planted(tmp_path, cc3_upper_plate_without_via4, "gb_stacked")
    upper = re.escape(f"plates: rect900_gb {where(boxes['cc3'], 'cc3').replace('capm', 'capm2', 1)}:")
    assert len(problems) == 2
    assert re.fullmatch(upper + r" met5 over it is on RF, not on its top plate \(net \d+\)", problems[0])
    assert re.fullmatch(upper + r" its top plate is on net \d+, not on the bottom plate of the capm under it \(RF\)",
                        problems[1])


def cc1_upper_plate_onto_its_pump_strap(layout, top, floorplan, built, boxes):
    # a via4 outside the capm2 lands on the pump strap below the capacitor, and met5 runs up into the capm2
    capm = boxes["cc1"]
    centre = floorplan.stages[0]["pump"]
    top.box(tech.VIA4, centre - 0.4, capm.bottom - 1.6, centre + 0.4, capm.bottom - 0.8)
    top.box(tech.MET5, centre - 0.8, capm.bottom - 2.0, centre + 0.8, capm.bottom + 1.0)


def test_upper_plate_shorted_to_the_pump_node(tmp_path):
    problems, boxes = planted(tmp_path, cc1_upper_plate_onto_its_pump_strap, "gb_stacked")
    prefix = f"plates: rect900_gb {where(boxes['cc1'], 'cc1')}:"
    upper = prefix.replace("capm", "capm2", 1)
    assert problems == [f"{prefix} its top and bottom plates are one net (RF)",
                        f"{prefix} its top plate is on RF, which is only ever a bottom plate",
                        f"{upper} its top and bottom plates are one net (RF)"]


# port labels

def test_missing_label(clean, tmp_path, capsys):
    layout = plates.read(clean["gb"])
    remove_label(layout, "VOUT")
    path = written(layout, tmp_path)
    assert problems_of(path) == ["plates: rect900_gb: port label VOUT is missing from the top cell"]
    assert plates.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"rect900_gb: {counted(load('gb'))}, 1 plate problem"


@pytest.mark.parametrize("past, lost", [(0.0, False), (0.005, True)])
def test_label_at_the_metal_edge(tmp_path, past, lost):
    built = load("gb")
    layout, top, floorplan, shapes, pins = assembly.draw(built)
    remove_label(layout, "RF")
    x0, y0, x1, y1 = floorplan.rf_bus
    x, y = (x0 + x1) / 2, y1 + past
    top.cell.shapes(top.layer(tech.LABEL[tech.MET3])).insert(db.DText("RF", x, y))
    problems = problems_of(written(layout, tmp_path))
    expected = [f"plates: rect900_gb label RF at ({x:.3f}, {y:.3f}) um: the label lies on no met3"]
    assert problems == (expected if lost else [])


# limits on a small capacitor of its own

def mini(plate=True):
    """One 10 um capacitor with RF on its bottom plate, VOUT on its top plate and VSS on a met1 island."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "mini")
    shift = 0.0 if plate else 30.0
    canvas.box(tech.MET3, shift - 0.14, -0.14, shift + 10.14, 10.14)
    canvas.label(tech.MET3, "RF", shift + 5.0, 5.0)
    canvas.box(tech.CAPM, 0.0, 0.0, 10.0, 10.0)
    canvas.box(tech.VIA3, 4.9, 4.9, 5.1, 5.1)
    canvas.box(tech.MET4, 2.0, 2.0, 8.0, 8.0)
    canvas.label(tech.MET4, "VOUT", 5.0, 5.0)
    canvas.box(tech.MET1, 20.0, 0.0, 22.0, 2.0)
    canvas.label(tech.MET1, "VSS", 21.0, 1.0)
    return layout, canvas


def mini_stacked():
    """The small capacitor with a capm2 over it, whose met5 reaches the RF plate through a stack beside it."""
    layout, canvas = mini()
    canvas.box(tech.MET4, -0.14, -0.14, 10.14, 10.14)
    canvas.box(tech.CAPM2, 0.0, 0.0, 10.0, 10.0)
    canvas.box(tech.VIA4, 4.6, 4.6, 5.4, 5.4)
    canvas.box(tech.MET3, 10.0, 4.0, 16.0, 6.0)
    via_stack(canvas, 14.0, 4.0, 16.0, 6.0, 3, 5)
    canvas.box(tech.MET5, 4.0, 4.0, 16.0, 6.0)
    return layout, canvas


def test_small_capacitor_passes(tmp_path, capsys):
    layout, _ = mini()
    path = written(layout, tmp_path)
    assert problems_of(path) == []
    assert plates.main([str(path)]) == 0
    assert capsys.readouterr().out == "mini: 1 capacitor, each plate and port on its own net\n"


@pytest.mark.parametrize("left, shorted", [(0.0, False), (-0.005, True)])
def test_via3_at_the_capm_edge(tmp_path, left, shorted):
    # a via3 cut inside the capm reaches the top plate, one that pokes out also reaches the met3 under it
    layout, canvas = mini()
    canvas.box(tech.VIA3, left, 4.9, left + 0.2, 5.1)
    canvas.box(tech.MET4, -0.1, 4.8, 2.0, 5.2)
    problems = problems_of(written(layout, tmp_path))
    prefix = "plates: mini capm at (0.000, 0.000) um:"
    expected = [f"{prefix} its top and bottom plates are one net (RF/VOUT)",
                f"{prefix} its top plate is on RF, which is only ever a bottom plate",
                "plates: mini: port labels RF and VOUT are on one net"
                " (label RF at (5.000, 5.000) um, label VOUT at (5.000, 5.000) um)"]
    assert problems == (expected if shorted else [])


@pytest.mark.parametrize("left, over", [(10.0, False), (9.995, True)])
def test_foreign_met4_at_the_capm_edge(tmp_path, left, over):
    layout, canvas = mini()
    canvas.box(tech.MET4, left, 4.0, 12.0, 6.0)
    problems = problems_of(written(layout, tmp_path))
    assert len(problems) == (1 if over else 0)
    if over:
        assert re.fullmatch(r"plates: mini capm at \(0\.000, 0\.000\) um: met4 over it is on net \d+,"
                            r" not on its top plate \(VOUT\)", problems[0])


def test_small_stacked_capacitor_passes(tmp_path, capsys):
    layout, _ = mini_stacked()
    path = written(layout, tmp_path)
    assert problems_of(path) == []
    assert plates.main([str(path)]) == 0
    assert capsys.readouterr().out == "mini: 1 capacitor, 1 stacked, each plate and port on its own net\n"


@pytest.mark.parametrize("left, shorted", [(0.0, False), (-0.005, True)])
def test_via4_at_the_capm2_edge(tmp_path, left, shorted):
    # a via4 cut that pokes out of the capm2 joins the met4 plate to met5, which carries RF
    layout, canvas = mini_stacked()
    canvas.box(tech.VIA4, left, 4.6, left + 0.8, 5.4)
    canvas.box(tech.MET5, -0.5, 4.0, 4.0, 6.0)
    problems = problems_of(written(layout, tmp_path))
    prefix = "plates: mini capm at (0.000, 0.000) um:"
    upper = "plates: mini capm2 at (0.000, 0.000) um:"
    expected = [f"{prefix} its top and bottom plates are one net (RF/VOUT)",
                f"{prefix} its top plate is on RF, which is only ever a bottom plate",
                f"{upper} its top and bottom plates are one net (RF/VOUT)",
                "plates: mini: port labels RF and VOUT are on one net"
                " (label RF at (5.000, 5.000) um, label VOUT at (5.000, 5.000) um)"]
    assert problems == (expected if shorted else [])


def test_foreign_met5_over_a_capm2(tmp_path):
    layout, canvas = mini_stacked()
    canvas.box(tech.MET5, 1.0, 7.0, 3.0, 9.0)
    problems = problems_of(written(layout, tmp_path))
    assert len(problems) == 1
    assert re.fullmatch(r"plates: mini capm2 at \(0\.000, 0\.000\) um: met5 over it is on net \d+,"
                        r" not on its top plate \(RF\)", problems[0])


def mini_pair(bottom):
    """The small stacked capacitor and a second one at x = 30 um, its bottom plate on RF or VSS, under one sheet."""
    layout, canvas = mini_stacked()
    canvas.box(tech.MET3, 29.86, -0.14, 40.14, 10.14)
    canvas.box(tech.CAPM, 30.0, 0.0, 40.0, 10.0)
    canvas.box(tech.VIA3, 34.9, 4.9, 35.1, 5.1)
    canvas.box(tech.MET4, 29.86, -0.14, 40.14, 10.14)
    canvas.box(tech.CAPM2, 30.0, 0.0, 40.0, 10.0)
    canvas.box(tech.VIA4, 34.6, 4.6, 35.4, 5.4)
    canvas.box(tech.MET5, 0.5, 0.5, 39.5, 9.5)
    if bottom == "RF":
        canvas.box(tech.MET3, 16.0, 4.0, 29.86, 6.0)
    else:
        # a tab out to the right and down to the VSS island in met1
        canvas.box(tech.MET3, 40.14, 0.0, 44.0, 2.0)
        via_stack(canvas, 42.0, 0.0, 44.0, 2.0, 1, 3)
        canvas.box(tech.MET1, 21.0, -1.0, 44.0, 0.5)
    return layout, canvas


def test_one_sheet_over_two_capacitors_of_one_bottom_net(tmp_path, capsys):
    layout, _ = mini_pair("RF")
    path = written(layout, tmp_path)
    assert problems_of(path) == []
    assert plates.main([str(path)]) == 0
    assert capsys.readouterr().out == "mini: 2 capacitors, 2 stacked, each plate and port on its own net\n"


def test_one_sheet_over_two_bottom_nets(tmp_path):
    # the sheet on RF reaches the capm2 of a storage capacitor, whose capm has its bottom plate on VSS
    layout, _ = mini_pair("VSS")
    assert problems_of(written(layout, tmp_path)) == [
        "plates: mini capm2 at (30.000, 0.000) um: its top plate is on RF, not on the bottom plate of the capm"
        " under it (VSS)"]


def test_capm2_off_its_bottom_net(tmp_path):
    # the stack beside the capacitor lost its via3, so met5 no longer reaches RF
    layout, canvas = mini_stacked()
    canvas.cell.shapes(canvas.layer(tech.VIA3)).clear()
    canvas.box(tech.VIA3, 4.9, 4.9, 5.1, 5.1)
    problems = problems_of(written(layout, tmp_path))
    assert len(problems) == 1
    assert re.fullmatch(r"plates: mini capm2 at \(0\.000, 0\.000\) um: its top plate is on net \d+,"
                        r" not on the bottom plate of the capm under it \(RF\)", problems[0])


def test_capm2_on_no_capacitor(tmp_path):
    layout, canvas = mini()
    canvas.box(tech.CAPM2, 30.0, 0.0, 32.0, 2.0)
    assert problems_of(written(layout, tmp_path)) == [
        "plates: mini capm2 at (30.000, 0.000) um: no met4 under it, so it has no bottom plate",
        "plates: mini capm2 at (30.000, 0.000) um: no capm under it, so it is stacked on no capacitor"]


def test_capm2_over_two_capms(tmp_path):
    # a second capacitor to the left, which the capm2 reaches over to
    layout, canvas = mini_stacked()
    canvas.box(tech.MET3, -22.14, -0.14, -11.86, 10.14)
    canvas.box(tech.CAPM, -22.0, 0.0, -12.0, 10.0)
    canvas.box(tech.CAPM2, -13.0, 7.0, 0.0, 9.0)
    problems = problems_of(written(layout, tmp_path))
    assert "plates: mini capm2 at (-13.000, 0.000) um: it lies over 2 capms (capm at (-22.000, 0.000) um," \
           " capm at (0.000, 0.000) um)" in problems


def test_capm_without_bottom_plate(tmp_path):
    layout, _ = mini(plate=False)
    assert problems_of(written(layout, tmp_path)) == [
        "plates: mini capm at (0.000, 0.000) um: no met3 under it, so it has no bottom plate"]


def test_top_plate_on_vss(tmp_path):
    layout, canvas = mini()
    canvas.box(tech.MET4, 7.0, 4.0, 25.0, 6.0)
    canvas.box(tech.VIA3, 20.0, 4.9, 20.2, 5.1)
    canvas.box(tech.MET3, 19.5, 0.5, 20.7, 5.5)
    via_stack(canvas, 19.5, 0.5, 20.7, 1.7, 1, 3)
    problems = problems_of(written(layout, tmp_path))
    assert "plates: mini capm at (0.000, 0.000) um: its top plate is on VSS, which is only ever a bottom plate" in problems
    assert len(problems) == 2
    assert problems[1].startswith("plates: mini: port labels VOUT and VSS are on one net")


@pytest.mark.parametrize("shift", [30.0, -30.0])
def test_two_capacitors_on_one_top_plate(tmp_path, shift):
    # the line lists both capms from the left, whichever side the second one is on
    layout, canvas = mini()
    canvas.box(tech.MET3, shift - 0.14, -0.14, shift + 10.14, 10.14)
    canvas.box(tech.CAPM, shift, 0.0, shift + 10.0, 10.0)
    canvas.box(tech.VIA3, shift + 4.9, 4.9, shift + 5.1, 5.1)
    canvas.box(tech.MET4, shift + 2.0, 2.0, shift + 8.0, 8.0)
    canvas.box(tech.MET4, 5.0, 4.0, shift + 5.0, 6.0)
    first, second = sorted((0.0, shift))
    assert problems_of(written(layout, tmp_path)) == [
        f"plates: mini capm at ({first:.3f}, 0.000) um and capm at ({second:.3f}, 0.000) um: their top plates are one net (VOUT)"]


def test_port_labelled_on_two_nets(tmp_path):
    layout, canvas = mini()
    canvas.box(tech.MET3, 30.0, 0.0, 32.0, 2.0)
    canvas.label(tech.MET3, "RF", 31.0, 1.0)
    problems = problems_of(written(layout, tmp_path))
    assert len(problems) == 1
    assert re.fullmatch(r"plates: mini: port RF is labelled on 2 nets that do not meet \(net \d+, net \d+\)", problems[0])


def test_labels_below_the_top_cell_do_not_count(tmp_path):
    layout, canvas = mini()
    remove_label(layout, "VSS")
    lower = Canvas(layout, "island")
    lower.box(tech.MET1, 0.0, 0.0, 2.0, 2.0)
    lower.label(tech.MET1, "VSS", 1.0, 1.0)
    canvas.cell.insert(db.DCellInstArray(lower.cell.cell_index(), db.DTrans(db.DVector(20.0, 0.0))))
    assert problems_of(written(layout, tmp_path)) == ["plates: mini: port label VSS is missing from the top cell"]


# layouts that cannot be judged

def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(PlateError, match="plates: .*absent.gds: no such file"):
        plates.check(path)
    assert plates.main([str(path)]) == 2
    assert "plates:" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02garbled", "half"])
def test_garbled_file(clean, tmp_path, capsys, content):
    if content == "half":
        whole = clean["gb"].read_bytes()
        content = whole[:len(whole) // 2]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(PlateError, match="plates: "):
        plates.check(path)
    assert plates.main([str(path)]) == 2
    assert "plates:" in capsys.readouterr().err


def test_layout_without_top_cell(tmp_path):
    path = written(db.Layout(), tmp_path, "empty.gds")
    with pytest.raises(PlateError, match="plates: .*empty.gds: no top cell"):
        plates.check(path)


def test_two_top_cells(tmp_path):
    layout, _ = mini()
    Canvas(layout, "loose").box(tech.MET1, 0.0, 0.0, 1.0, 1.0)
    path = written(layout, tmp_path)
    with pytest.raises(PlateError, match=r"plates: .*x.gds: 2 top cells \(loose, mini\)"):
        plates.check(path)
    assert plates.main([str(path)]) == 2


def test_layout_without_capm(tmp_path, capsys):
    layout, _ = mini()
    layout.top_cell().shapes(layout.layer(*tech.CAPM)).clear()
    path = written(layout, tmp_path)
    with pytest.raises(PlateError, match="plates: .*x.gds: no capm in top cell mini, so there is no capacitor to judge"):
        plates.check(path)
    assert plates.main([str(path)]) == 2
    assert capsys.readouterr().out == ""


# command line

def test_command_reports_each_file(clean, tmp_path, capsys):
    problems, boxes = planted(tmp_path, rf_stack_onto_cc1)
    faulty = tmp_path / "x.gds"
    capsys.readouterr()
    assert plates.main([str(clean["gb"]), str(faulty)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        clean_line("gb"),
        *problems,
        f"rect900_gb: {counted(load('gb'))}, {len(problems)} plate problems",
    ]
    assert plates.main([str(faulty), str(tmp_path / "absent.gds")]) == 2
    assert plates.main([]) == 2


def test_python_module(clean, tmp_path):
    problems, _ = planted(tmp_path, rf_stack_onto_cc1)
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    command = [sys.executable, "-m", "argrectsizer.checks.plates", str(clean["gb"]), str(tmp_path / "x.gds")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [clean_line("gb"), *problems,
                                          f"rect900_gb: {counted(load('gb'))}, {len(problems)} plate problems"]
    assert result.stderr == ""

"""Gate contact check"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from argrectsizer import design
from argrectsizer.checks import gate_contacts
from argrectsizer.checks.gate_contacts import GateContactError
from argrectsizer.layout import tech
from argrectsizer.layout.primitives import SD, Canvas, Nfet

ROOT = Path(__file__).resolve().parents[1]


def gates(variant):
    """Gate fingers of a reference design, one for each finger of each device."""
    return sum(device.fingers for device in design.load(ROOT / "designs" / f"rect900_{variant}.json").devices)


def area(layout, box):
    return db.Region(db.DBox(*box).to_itype(layout.dbu))


def delete_inside(layout, cell, box, pair):
    shapes = cell.shapes(layout.layer(*pair))
    region = area(layout, box)
    doomed = [shape for shape in shapes.each()
              if shape.polygon is not None and not db.Region(shape.polygon).inside(region).is_empty()]
    for shape in doomed:
        shapes.erase(shape)


def clip(layout, cell, pair, box):
    index = layout.layer(*pair)
    kept = db.Region(cell.shapes(index)) - area(layout, box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def lower_bar(floorplan, device):
    """The lower gate bar of a device as a box in its own cell, across the whole diffusion."""
    nfet = floorplan.device(device).nfet
    low, high = nfet.lower_bar
    return (0.0, low, nfet.diff_width, high)


def only_problems(layout, prefix, *words):
    problems = gate_contacts.check_layout(layout)
    print("\n".join(problems))
    assert problems, "the faulty layout passed"
    for problem in problems:
        assert problem.startswith(f"gate contacts: {prefix}"), problem
        for word in words:
            assert word in problem, problem
    return problems


# clean layouts, one of each primitive

@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_every_finger_reaches_metal_at_both_ends(drawn, variant, capsys):
    path, floorplan = drawn[variant]
    assert gate_contacts.check(path) == []
    assert gate_contacts.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert out == f"rect900_{variant}: {gates(variant)} gates, each contacted at both ends\n"
    assert "gate contacts" not in out


def test_upper_bar_alone_is_found(drawn):
    # the layout before the lower bar: every finger of one device loses its lower contact
    layout, floorplan = drawn.copy("gb")
    delete_inside(layout, layout.cell("nfet_iso_m2_3"), lower_bar(floorplan, "m2_3"), tech.LICON)
    problems = only_problems(layout, "rect900_gb nfet_iso_m2_3:", "no licon, li, mcon and met1 contact",
                             "past its bottom end")
    assert len(problems) == floorplan.device("m2_3").nfet.fingers


@pytest.mark.parametrize("variant, cell, device", [("gb", "nfet_iso_m2_3", "m2_3"), ("trad", "nfet_sub_m2_2", "m2_2")])
def test_one_finger_cut_from_its_lower_bar(drawn, variant, cell, device):
    # poly cut between the diffusion and the lower bar under the third finger only
    layout, floorplan = drawn.copy(variant)
    nfet = floorplan.device(device).nfet
    x = nfet.column_x(2) + SD
    clip(layout, layout.cell(cell), tech.POLY, (x - 0.05, nfet.lower_bar[1] + 0.05, x + nfet.length + 0.05, -0.1))
    problems = only_problems(layout, f"rect900_{variant} {cell}:", "past its bottom end")
    assert len(problems) == 1


def test_mirrored_device_loses_its_upper_contact(drawn):
    # M1 is mirrored, so its own upper bar lies at the bottom in the cell
    layout, floorplan = drawn.copy("gb")
    nfet = floorplan.device("m1_2").nfet
    low, high = nfet.bar
    delete_inside(layout, layout.cell("nfet_iso_m1_2"), (0.0, low, nfet.diff_width, high), tech.MCON)
    problems = only_problems(layout, "rect900_gb nfet_iso_m1_2:", "past its bottom end")
    assert len(problems) == nfet.fingers


# the bar's mcons do not line up with the drain strips of the reference's M1, so its met1 is needed too
@pytest.mark.parametrize("pair", [tech.LICON, tech.LI, tech.MCON, tech.MET1])
def test_each_layer_of_the_lower_contact(drawn, pair):
    layout, floorplan = drawn.copy("trad")
    delete_inside(layout, layout.cell("nfet_sub_m1_3"), lower_bar(floorplan, "m1_3"), pair)
    problems = only_problems(layout, "rect900_trad nfet_sub_m1_3:", "no licon, li, mcon and met1 contact")
    assert len(problems) == floorplan.device("m1_3").nfet.fingers


@pytest.mark.parametrize("past, passes", [(0.0, True), (tech.GRID, False)])
def test_licon_at_the_edge_of_the_bar(drawn, past, passes):
    # one licon left on the lower bar, flush with its left end or one grid step past it
    layout, floorplan = drawn.copy("gb")
    cell = layout.cell("nfet_iso_m2_2")
    nfet = floorplan.device("m2_2").nfet
    low, high = nfet.lower_bar
    delete_inside(layout, cell, lower_bar(floorplan, "m2_2"), tech.LICON)
    y = low + (high - low - tech.LICON_SIZE) / 2
    cell.shapes(layout.layer(*tech.LICON)).insert(db.DBox(SD - past, y, SD - past + tech.LICON_SIZE, y + tech.LICON_SIZE))
    if passes:
        assert gate_contacts.check_layout(layout) == []
    else:
        assert len(only_problems(layout, "rect900_gb nfet_iso_m2_2:", "past its bottom end")) == nfet.fingers


# gates that are not straight fingers

def test_poly_past_one_end_only(drawn):
    layout, floorplan = drawn.copy("gb")
    loose = layout.create_cell("loose")
    loose.shapes(layout.layer(*tech.DIFF)).insert(db.DBox(0.0, 0.0, 1.0, 0.5))
    loose.shapes(layout.layer(*tech.POLY)).insert(db.DBox(0.4, 0.0, 0.55, 0.8))
    layout.cell("rect900_gb").insert(db.DCellInstArray(loose.cell_index(), db.DTrans(db.DVector(-20.0, -20.0))))
    problems = only_problems(layout, "rect900_gb loose:", "at top end only")
    assert len(problems) == 1


def test_ends_joined_around_the_diffusion(drawn):
    layout, floorplan = drawn.copy("gb")
    loose = layout.create_cell("loop")
    loose.shapes(layout.layer(*tech.DIFF)).insert(db.DBox(0.0, 0.0, 1.0, 0.5))
    poly = db.Region(db.DBox(0.4, -0.5, 1.5, 1.0).to_itype(layout.dbu)) - area(layout, (0.55, -0.3, 1.3, 0.8))
    loose.shapes(layout.layer(*tech.POLY)).insert(poly)
    layout.cell("rect900_gb").insert(db.DCellInstArray(loose.cell_index(), db.DTrans(db.DVector(-20.0, -20.0))))
    problems = only_problems(layout, "rect900_gb loop:", "joined by one piece of poly")
    assert len(problems) == 1


# the lower bar of the primitive

@pytest.mark.parametrize("finger_w, gap", [(0.42, 0.41), (0.575, 0.255), (0.58, 0.25), (5.0, 0.25)])
def test_lower_bar_gap(finger_w, gap):
    # the bar moves down on fingers below 0.58 um, so that a source via fits over the bus
    nfet = Nfet(finger_w, 4, 0.15)
    assert nfet.lower_bar == pytest.approx((-gap - 0.37, -gap), abs=1e-9)
    assert nfet.bar[0] - finger_w == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("finger_w, outer", [(0.42, "drain"), (0.42, "source"), (0.575, "drain"), (5.0, "source")])
def test_every_source_column_has_a_via_on_its_bus(finger_w, outer):
    print(f"finger {finger_w} um, outer {outer}")
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "device")
    nfet = Nfet(finger_w, 4, 0.15, outer)
    nfet.draw(canvas)
    vias = db.Region(canvas.cell.shapes(layout.layer(*tech.VIA1)))
    low, high = nfet.source_bus
    for index in range(nfet.fingers + 1):
        if nfet.terminal(index) == "source":
            centre = nfet.column_x(index) + SD / 2
            column = area(layout, (centre - 0.13, low, centre + 0.13, high))
            assert not vias.inside(column).is_empty(), f"source column {index} has no via on its bus"


# files and the command line

def test_layout_without_transistor(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty").shapes(layout.layer(*tech.MET1)).insert(db.Box(0, 0, 100, 100))
    with pytest.raises(GateContactError, match="gate contacts: the layout: no transistor gate in top cell empty"):
        gate_contacts.check_layout(layout)


def test_layout_without_top_cell():
    with pytest.raises(GateContactError, match="gate contacts: the layout: no top cell"):
        gate_contacts.check_layout(db.Layout())


def test_two_top_cells(drawn):
    layout, floorplan = drawn.copy("gb")
    layout.create_cell("loose")
    with pytest.raises(GateContactError, match="gate contacts: the layout: 2 top cells"):
        gate_contacts.check_layout(layout)


def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(GateContactError, match="gate contacts: .*absent.gds: no such file"):
        gate_contacts.check(path)
    assert gate_contacts.main([str(path)]) == 2
    assert "gate contacts" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02garbled", "half"])
def test_garbled_file(drawn, tmp_path, capsys, content):
    if content == "half":
        whole = drawn["gb"][0].read_bytes()
        content = whole[:len(whole) // 2]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(GateContactError, match="gate contacts"):
        gate_contacts.check(path)
    assert gate_contacts.main([str(path)]) == 2
    assert "gate contacts" in capsys.readouterr().err


def test_command_reports_each_file(drawn, tmp_path, capsys):
    layout, floorplan = drawn.copy("gb")
    nfet = floorplan.device("m2_1").nfet
    x = nfet.column_x(0) + SD
    clip(layout, layout.cell("nfet_iso_m2_1"), tech.POLY, (x - 0.05, nfet.lower_bar[1] + 0.05, x + nfet.length + 0.05, -0.1))
    faulty = tmp_path / "rect900_gb.gds"
    layout.write(str(faulty))
    assert gate_contacts.main([str(drawn["trad"][0]), str(faulty)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"rect900_trad: {gates('trad')} gates, each contacted at both ends"
    assert lines[1].startswith("gate contacts: rect900_gb nfet_iso_m2_1: finger at (")
    assert lines[1].endswith(") um: no licon, li, mcon and met1 contact on the poly past its bottom end")
    assert lines[2:] == [f"rect900_gb: {gates('gb')} gates, 1 gate contact problem"]
    assert gate_contacts.main([str(drawn["gb"][0]), str(tmp_path / "absent.gds")]) == 2
    assert gate_contacts.main([]) == 2


def test_python_module(drawn, tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    command = [sys.executable, "-m", "argrectsizer.checks.gate_contacts", str(drawn["gb"][0]), str(tmp_path / "absent.gds")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == f"rect900_gb: {gates('gb')} gates, each contacted at both ends\n"
    assert "gate contacts" in result.stderr

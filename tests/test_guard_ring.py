"""Guard-ring check"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from argrectsizer import design
from argrectsizer.checks import guard_ring
from argrectsizer.checks.guard_ring import GuardRingError
from argrectsizer.layout import tech
from argrectsizer.layout.placer import RING
from argrectsizer.layout.primitives import Canvas, TapRing

ROOT = Path(__file__).resolve().parents[1]
# M1 and M2 of every stage of the reference
DEVICES = len(design.load(ROOT / "designs" / "rect900_gb.json").devices)
GROW = tech.IMPLANT_OVER_TAP


def nfet(floorplan, device):
    return floorplan.device(device).nfet


def region(layout, *boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.DBox(*box).to_itype(layout.dbu))
    return result


def band(layout, box, grow=GROW):
    """The area a tap ring and its implant take, in the device frame."""
    x0, y0, x1, y1 = box
    inner = (x0 + RING + grow, y0 + RING + grow, x1 - RING - grow, y1 - RING - grow)
    return region(layout, (x0 - grow, y0 - grow, x1 + grow, y1 + grow)) - region(layout, inner)


def delete_inside(layout, cell, area, layers=None):
    for index in layout.layer_indexes() if layers is None else [layout.layer(*pair) for pair in layers]:
        shapes = cell.shapes(index)
        doomed = [shape for shape in shapes.each()
                  if shape.polygon is not None and not db.Region(shape.polygon).inside(area).is_empty()]
        for shape in doomed:
            shapes.erase(shape)


def clip(layout, cell, pair, box):
    index = layout.layer(*pair)
    kept = db.Region(cell.shapes(index)) - region(layout, box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def remove_ring(layout, cell_name, ring):
    delete_inside(layout, layout.cell(cell_name), band(layout, ring))


def cut_gap(layout, cell_name, ring):
    """A 0.4 um gap across the left side of a ring's tap, at mid height."""
    x0, y0, x1, y1 = ring
    middle = (y0 + y1) / 2
    clip(layout, layout.cell(cell_name), tech.TAP, (x0 - 0.1, middle - 0.2, x0 + RING + 0.1, middle + 0.2))


def side_strips(ring):
    x0, y0, x1, y1 = ring
    return {
        "left": (x0, y0 + RING, x0 + RING, y1 - RING),
        "bottom": (x0 + RING, y0, x1 - RING, y0 + RING),
        "right": (x1 - RING, y0 + RING, x1, y1 - RING),
        "top": (x0 + RING, y1 - RING, x1 - RING, y1),
    }


def strip_contacts(layout, cell_name, ring, sides):
    strips = side_strips(ring)
    area = region(layout, *(strips[side] for side in sides))
    delete_inside(layout, layout.cell(cell_name), area, [tech.LICON])


def swap_implant(layout, cell_name, ring, old, new):
    cell = layout.cell(cell_name)
    area = band(layout, ring)
    moved = db.Region(cell.shapes(layout.layer(*old))).inside(area)
    delete_inside(layout, cell, area, [old])
    cell.shapes(layout.layer(*new)).insert(moved)


def add_gate(layout, cell, x, y, height=0.5, endcap=tech.POLY_ENDCAP):
    """Poly across a 1 um wide diffusion, at (x, y) um in the cell."""
    cell.shapes(layout.layer(*tech.DIFF)).insert(db.DBox(x, y, x + 1.0, y + height))
    cell.shapes(layout.layer(*tech.POLY)).insert(db.DBox(x + 0.4, y - endcap, x + 0.55, y + height + endcap))


def only_problems(layout, prefix, *words):
    problems = guard_ring.check_layout(layout)
    print("\n".join(problems))
    assert problems, "the faulty layout passed"
    for problem in problems:
        assert problem.startswith(f"guard ring: {prefix}"), problem
        for word in words:
            assert word in problem, problem
    return problems


# clean layouts

@pytest.mark.parametrize("variant", ["gb", "trad"])
def test_clean_layout_passes(drawn, variant, capsys):
    path, floorplan = drawn[variant]
    assert guard_ring.check(path) == []
    assert guard_ring.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert out == f"rect900_{variant}: {DEVICES} devices, each ring closed and contacted\n"

    # the planted fault is judged by the words 'guard ring', so a pass must not print them
    assert "guard ring" not in out


# each required ring removed or cut in turn

@pytest.mark.parametrize("variant, cell, device, ring, name", [
    ("gb", "nfet_iso_m2_3", "m2_3", "pring", "p+ ring"),
    # neighbouring n+ rings still tie the deep n-well, so extraction would not see this one missing
    ("gb", "nfet_iso_m2_3", "m2_3", "nring", "n+ ring"),
    # the outer substrate ring encloses the device but lies outside its outline
    ("trad", "nfet_sub_m1_3", "m1_3", "pring", "p+ ring"),
])
def test_ring_removed(drawn, variant, cell, device, ring, name):
    layout, floorplan = drawn.copy(variant)
    remove_ring(layout, cell, getattr(nfet(floorplan, device), ring))
    problems = only_problems(layout, f"rect900_{variant} {cell}:", name)
    assert problems == [f"guard ring: rect900_{variant} {cell}: no {name} in its outline"]


@pytest.mark.parametrize("variant, cell, device, ring, name", [
    ("gb", "nfet_iso_m1_2", "m1_2", "pring", "p+ ring"),
    ("gb", "nfet_iso_m2_3", "m2_3", "nring", "n+ ring"),
    ("trad", "nfet_sub_m2_2", "m2_2", "pring", "p+ ring"),
])
def test_ring_with_gap(drawn, variant, cell, device, ring, name):
    layout, floorplan = drawn.copy(variant)
    cut_gap(layout, cell, getattr(nfet(floorplan, device), ring))
    problems = only_problems(layout, f"rect900_{variant} {cell}:", name, "open")
    assert len(problems) == 1


# nfet_iso: implant, gate and outline

def test_iso_gap_in_p_implant(drawn):
    layout, floorplan = drawn.copy("gb")
    x0, y0, x1, y1 = nfet(floorplan, "m2_2").pring
    middle = (y0 + y1) / 2
    clip(layout, layout.cell("nfet_iso_m2_2"), tech.PSDM, (x0 - 0.2, middle - 0.2, x0 + RING + 0.2, middle + 0.2))
    problems = only_problems(layout, "rect900_gb nfet_iso_m2_2:", "p+ ring", "no p+ implant throughout")
    assert len(problems) == 1


def test_iso_gate_outside_p_ring(drawn):
    # a small gate in the 0.45 um between the p+ and n+ rings lies inside the n+ ring only
    layout, floorplan = drawn.copy("gb")
    device = nfet(floorplan, "m1_3")
    add_gate(layout, layout.cell("nfet_iso_m1_3"), device.diff_width / 2, device.pring[3] + 0.15, 0.15, 0.1)
    problems = only_problems(layout, "rect900_gb nfet_iso_m1_3:", "p+ ring", "does not enclose every gate")
    assert len(problems) == 1


@pytest.mark.parametrize("grow, passes", [(0.0, True), (0.2, False)])
def test_n_ring_tap_from_another_cell(drawn, grow, passes):
    # the cell keeps its n+ implant, so its outline stays put, and a ring just past that outline is not its own
    layout, floorplan = drawn.copy("gb")
    top = layout.top_cell()
    placed = floorplan.device("m2_3")
    delete_inside(layout, layout.cell("nfet_iso_m2_3"), band(layout, placed.nfet.nring), [tech.TAP])
    x0, y0, x1, y1 = placed.ring("nring")
    replacement = Canvas(layout, "replacement")
    TapRing((x0 - grow, y0 - grow, x1 + grow, y1 + grow), "n").draw(replacement)
    top.insert(db.CellInstArray(replacement.cell.cell_index(), db.Trans()))
    if passes:
        assert guard_ring.check_layout(layout) == []
    else:
        problems = only_problems(layout, "rect900_gb nfet_iso_m2_3:", "n+ ring", "past the device outline")
        assert len(problems) == 1


# contacts

@pytest.mark.parametrize("variant, cell, device, ring", [
    ("gb", "nfet_iso_m1_1", "m1_1", "pring"),
    ("gb", "nfet_iso_m1_1", "m1_1", "nring"),
    ("trad", "nfet_sub_m2_2", "m2_2", "pring"),
])
def test_ring_without_contacts(drawn, variant, cell, device, ring):
    layout, floorplan = drawn.copy(variant)
    strip_contacts(layout, cell, getattr(nfet(floorplan, device), ring), ["left", "bottom", "right", "top"])
    name = "p+ ring" if ring == "pring" else "n+ ring"
    problems = only_problems(layout, f"rect900_{variant} {cell}:", name, "left, bottom, right and top sides")
    assert len(problems) == 1


@pytest.mark.parametrize("pair", [tech.LICON, tech.LI, tech.MCON, tech.MET1])
def test_each_layer_of_the_contacts(drawn, pair):
    layout, floorplan = drawn.copy("gb")
    delete_inside(layout, layout.cell("nfet_iso_m2_1"), band(layout, nfet(floorplan, "m2_1").nring), [pair])
    problems = only_problems(layout, "rect900_gb nfet_iso_m2_1:", "n+ ring", "left, bottom, right and top sides")
    assert len(problems) == 1


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_three_sides_contacted(drawn, side):
    layout, floorplan = drawn.copy("gb")
    strip_contacts(layout, "nfet_iso_m2_2", nfet(floorplan, "m2_2").pring, [side])
    problems = only_problems(layout, "rect900_gb nfet_iso_m2_2:", "p+ ring")
    assert problems == [f"guard ring: rect900_gb nfet_iso_m2_2: the p+ ring has no licon, li, mcon and met1 contact"
                        f" on its {side} side"]


# implants and wells

def test_sub_n_ring_in_place_of_p_ring(drawn):
    layout, floorplan = drawn.copy("trad")
    swap_implant(layout, "nfet_sub_m1_3", nfet(floorplan, "m1_3").pring, tech.PSDM, tech.NSDM)
    problems = only_problems(layout, "rect900_trad nfet_sub_m1_3:", "p+ ring", "n+ implant")
    assert len(problems) == 1


def test_iso_n_ring_in_place_of_p_ring(drawn):
    layout, floorplan = drawn.copy("gb")
    swap_implant(layout, "nfet_iso_m1_3", nfet(floorplan, "m1_3").pring, tech.PSDM, tech.NSDM)
    problems = only_problems(layout, "rect900_gb nfet_iso_m1_3:", "p+ ring", "n+ implant")
    assert len(problems) == 1


def test_iso_p_ring_in_place_of_n_ring(drawn):
    layout, floorplan = drawn.copy("gb")
    swap_implant(layout, "nfet_iso_m2_1", nfet(floorplan, "m2_1").nring, tech.NSDM, tech.PSDM)
    problems = only_problems(layout, "rect900_gb nfet_iso_m2_1:", "n+ ring", "p+ implant")
    assert len(problems) == 1


def test_iso_p_ring_on_n_well(drawn):
    layout, floorplan = drawn.copy("gb")
    top = layout.top_cell()
    top.shapes(layout.layer(*tech.NWELL)).insert(db.DBox(*floorplan.device("m2_1").ring("hole")))
    problems = only_problems(layout, "rect900_gb nfet_iso_m2_1:", "p+ ring", "n-well")
    assert len(problems) == 1


def test_iso_without_deep_n_well(drawn):
    layout, floorplan = drawn.copy("gb")
    layout.top_cell().shapes(layout.layer(*tech.DNWELL)).clear()
    problems = guard_ring.check_layout(layout)
    assert len(problems) == DEVICES
    assert all(problem.endswith("the p+ ring is not entirely on deep n-well") for problem in problems)


def test_second_placement_off_the_wells(drawn):
    layout, floorplan = drawn.copy("gb")
    top = layout.top_cell()
    top.insert(db.DCellInstArray(layout.cell("nfet_iso_m1_1").cell_index(), db.DTrans(db.DVector(0.0, -40.0))))
    problems = only_problems(layout, "rect900_gb nfet_iso_m1_1 at (0.000, -40.000):")
    assert [problem.split(": ")[-1] for problem in problems] == [
        "the p+ ring is not entirely on deep n-well", "the n+ ring is not entirely on n-well"]


# gates

def test_gate_in_unknown_cell(drawn):
    layout, floorplan = drawn.copy("gb")
    top = layout.top_cell()
    stray = layout.create_cell("stray")
    add_gate(layout, stray, 0.0, 0.0)
    top.insert(db.DCellInstArray(stray.cell_index(), db.DTrans(db.DVector(-20.0, -20.0))))
    problems = only_problems(layout, "rect900_gb stray:", "no known primitive")
    assert len(problems) == 1


def test_gate_in_top_cell(drawn):
    layout, floorplan = drawn.copy("trad")
    add_gate(layout, layout.top_cell(), -20.0, -20.0)
    problems = only_problems(layout, "rect900_trad rect900_trad:", "no known primitive")
    assert len(problems) == 1


def test_poly_from_another_cell_over_a_device(drawn):
    layout, floorplan = drawn.copy("gb")
    # top-cell poly over the first source and drain column, clear of the device's own gates
    placed = floorplan.device("m1_1")
    box = placed.shift((0.07, -tech.POLY_ENDCAP, 0.22, placed.nfet.finger_w + tech.POLY_ENDCAP))
    layout.top_cell().shapes(layout.layer(*tech.POLY)).insert(db.DBox(*box))
    problems = only_problems(layout, "rect900_gb nfet_iso_m1_1:", "drawn across cells nfet_iso_m1_1 and rect900_gb")
    assert len(problems) == 1


def test_primitive_without_gate(drawn):
    layout, floorplan = drawn.copy("gb")
    layout.cell("nfet_iso_m2_2").shapes(layout.layer(*tech.POLY)).clear()
    problems = only_problems(layout, "rect900_gb nfet_iso_m2_2:", "no gate")
    assert len(problems) == 1


def test_layout_without_transistor(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("mim_only")
    top.shapes(layout.layer(*tech.MET3)).insert(db.DBox(0, 0, 10, 10))
    path = tmp_path / "mim_only.gds"
    layout.write(str(path))
    with pytest.raises(GuardRingError, match="guard ring: .*mim_only.gds: no transistor gate in top cell mim_only"):
        guard_ring.check(path)


def test_layout_without_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(GuardRingError, match="guard ring: .*empty.gds: no top cell"):
        guard_ring.check(path)


def test_two_top_cells(drawn):
    layout, floorplan = drawn.copy("gb")
    add_gate(layout, layout.create_cell("loose"), 0.0, 0.0)
    with pytest.raises(GuardRingError, match="guard ring: the layout: 2 top cells"):
        guard_ring.check_layout(layout)


# files and the command line

def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(GuardRingError, match="guard ring: .*absent.gds: no such file"):
        guard_ring.check(path)
    assert guard_ring.main([str(path)]) == 2
    assert "guard ring" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02garbled", "half"])
def test_garbled_file(drawn, tmp_path, capsys, content):
    if content == "half":
        whole = drawn["gb"][0].read_bytes()
        content = whole[:len(whole) // 2]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(GuardRingError, match="guard ring"):
        guard_ring.check(path)
    assert guard_ring.main([str(path)]) == 2
    assert "guard ring" in capsys.readouterr().err


def test_command_reports_each_file(drawn, tmp_path, capsys):
    layout, floorplan = drawn.copy("gb")
    remove_ring(layout, "nfet_iso_m2_3", nfet(floorplan, "m2_3").nring)
    faulty = tmp_path / "rect900_gb.gds"
    layout.write(str(faulty))
    assert guard_ring.main([str(drawn["trad"][0]), str(faulty)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"rect900_trad: {DEVICES} devices, each ring closed and contacted",
        "guard ring: rect900_gb nfet_iso_m2_3: no n+ ring in its outline",
        f"rect900_gb: {DEVICES} devices, 1 guard ring problem",
    ]
    assert guard_ring.main([str(drawn["gb"][0]), str(tmp_path / "absent.gds")]) == 2
    assert guard_ring.main([]) == 2


def test_python_module(drawn, tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    command = [sys.executable, "-m", "argrectsizer.checks.guard_ring", str(drawn["gb"][0]), str(tmp_path / "absent.gds")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == f"rect900_gb: {DEVICES} devices, each ring closed and contacted\n"
    assert "guard ring" in result.stderr

"""Large met1 of the drawn cells"""

from pathlib import Path

import klayout.db as db
import pytest

from argrectsizer import design
from argrectsizer.layout import assembly, tech

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = sorted(ROOT.glob("designs/*.json")) + sorted(ROOT.glob("designs/sizes/*.json"))
NARROW_M1 = ROOT / "designs" / "sizes" / "size_gb_n2_narrow_m1.json"
LARGE_UM = tech.MET1_LARGE_WIDTH


def met1_near_large(built):
    """Boxes of met1 that lie within the large-metal space of large met1 without being part of it."""
    layout, top, _, _, _ = assembly.draw(built)
    dbu = layout.dbu
    met1 = db.Region(top.cell.begin_shapes_rec(top.layer(tech.MET1))).merged()

    # large met1 as the KLayout deck finds it, then the met1 around it
    half = round(LARGE_UM / 2 / dbu)
    large = met1.sized(-half).sized(half) & met1
    near = (large.sized(round(tech.MET1_WIDE_SPACE / dbu)) - large) & met1
    return [polygon.bbox().to_dtype(dbu) for polygon in near.each()]


def test_narrow_m1_cell_holds_the_drawn_sizes():
    built = design.load(NARROW_M1)
    devices = {(device.role, device.fingers, device.w_um, device.l_um) for device in built.devices}
    plates = {(capacitor.kind, capacitor.w_um, capacitor.l_um, capacitor.stacked) for capacitor in built.capacitors}
    assert (built.variant, built.stages) == ("gb", 2)
    assert devices == {("m1", 16, 9.76, 0.5), ("m2", 2, 12.62, 0.45)}
    assert plates == {("cc", 71.02, 66.77, False), ("cs", 71.02, 59.45, True)}


def test_full_height_bridges_crowd_large_met1(monkeypatch):
    # bridges left at the full height of both ring sides are large, and the rings at their ends crowd them
    monkeypatch.setattr(tech, "MET1_LARGE_WIDTH", 1000.0)
    assert met1_near_large(design.load(NARROW_M1))


@pytest.mark.parametrize("path", DESIGNS, ids=lambda path: path.stem)
def test_no_met1_crowds_large_met1(path):
    assert met1_near_large(design.load(path)) == []

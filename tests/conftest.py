"""Shared fixtures"""

from pathlib import Path

import klayout.db as db
import pytest

from argrectsizer import design
from argrectsizer.layout import assembly

ROOT = Path(__file__).resolve().parents[1]


class References(dict):
    """GDS path and floorplan of each reference design by variant, with fresh copies to plant faults in."""

    def copy(self, variant):
        path, floorplan = self[variant]
        layout = db.Layout()
        layout.read(str(path))
        return layout, floorplan


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Clean layouts of both reference designs, one of each primitive, written once with their floorplans."""
    folder = tmp_path_factory.mktemp("references")
    layouts = References()
    for variant in ("gb", "trad"):
        built = design.load(ROOT / "designs" / f"rect900_{variant}.json")
        layout, top, floorplan, shapes, pins = assembly.draw(built)
        path = folder / f"rect900_{variant}.gds"
        layout.write(str(path))
        layouts[variant] = (path, floorplan)
    return layouts

"""Simulation settings shared by every deck"""

import re
from pathlib import Path

import pytest

from argrectsizer import bench, compare, corners, design, power, simulation

REFERENCE = "designs/rect900_gb.json"
SOURCES = Path(__file__).resolve().parents[1] / "src" / "argrectsizer"


def test_options_name_trap_and_klu():
    assert simulation.options() == ".options method=trap klu"
    assert simulation.step(900e6) == pytest.approx(1 / 900e6 / 20)


@pytest.mark.parametrize("deck", [
    lambda: bench.steady(design.load(REFERENCE)),
    lambda: bench.from_zero(design.load(REFERENCE), 2700),
    lambda: power.check_deck(["rload rf 0 10k"]),
    lambda: compare.deck("rect900_gb", "reduced", "cell.spice", corners.corner("tt")),
    lambda: compare.deck("rect900_gb", "magic-klu", "cell.spice", corners.corner("tt")),
], ids=["steady", "zero", "power-check", "compare-reduced", "compare-magic-klu"])
def test_every_deck_takes_the_shared_options(deck):
    lines = deck().splitlines()
    assert [line for line in lines if line.startswith(".options")] == [simulation.options()]


def test_only_the_default_solver_view_drops_klu():
    text = compare.deck("rect900_gb", "magic", "cell.spice", corners.corner("tt"))
    assert ".options method=trap" in text.splitlines() and "klu" not in text


def test_no_source_sets_its_own_method():
    # every integration method comes from simulation.py
    for path in sorted(SOURCES.rglob("*")):
        if path.suffix in (".py", ".j2") and path.name != "simulation.py":
            assert not re.search(r"method\s*=\s*(trap|gear)", path.read_text(), re.I), path

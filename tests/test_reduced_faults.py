"""Reduced netlists of the planted-fault copies"""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from argrectsizer import bench, design, reduce
from argrectsizer.netlist import chain_nets

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "rect900.toml"
FAULTS = tomllib.loads(CONFIG.read_text())["fault"]
CELLS = {name: design.load(ROOT / "designs" / f"{name}.json").stages for name in ("rect900_gb", "rect900_trad")}


def project_copy(folder, patch=None):
    # copy what the build reads, then plant the fault as signoff does; the spread of sizes is left out to save time
    for part in ("src", "designs", "signoff", "tests/faults"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info", "sizes"))
    for part in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / part, folder / part)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / patch)], cwd=folder, check=True)
    return folder


def make_reduced(folder):
    environment = dict(os.environ, PYTHON=sys.executable)
    print(f"make build reduced in {folder}", flush=True)
    return subprocess.run(["make", "build", "reduced"], cwd=folder, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("fault", [fault for fault in FAULTS if fault.get("fails") != "lvs"], ids=lambda fault: fault["name"])
def test_fault_that_keeps_lvs_reduces(tmp_path, fault):
    folder = project_copy(tmp_path, fault["patch"])
    result = make_reduced(folder)
    assert result.returncode == 0, result.stdout + result.stderr

    # every net of the schematic is a node that a bench can name
    for cell, stages in CELLS.items():
        nodes = reduce.nodes(folder / "build" / "reduced" / f"{cell}.spice")
        assert chain_nets(stages) <= nodes, f"{cell} lacks {sorted(chain_nets(stages) - nodes)}"

    # the faulted cell's sign-off deck puts every junction on a node of its reduced netlist
    environment = dict(os.environ, PYTHON=sys.executable)
    benches = subprocess.run(["make", "benches"], cwd=folder, env=environment, capture_output=True, text=True)
    assert benches.returncode == 0, benches.stdout + benches.stderr
    faulted = design.load(folder / "designs" / "rect900_gb.json")
    deck = (folder / "build" / "benches" / "steady.sp").read_text()
    # one junction for each device and one for the substrate
    assert bench.check_junctions(deck, faulted, folder / "build" / "reduced" / "rect900_gb.spice") == \
        2 * faulted.stages + 1
    tran = (folder / "build" / "benches" / "tran.sp").read_text()
    assert bench.check_junctions(tran, faulted, folder / "build" / "reduced" / "rect900_gb.spice") == \
        2 * faulted.stages + 1

    # the schematic carries the sizes, areas and perimeters that the extraction finds
    for cell in CELLS:
        schematic = {element.name[1:]: element.params
                     for element in reduce.read(folder / "build" / "netlist" / f"{cell}.spice").of("X")}
        extracted = {element.name[1:]: element.params
                     for element in reduce.read(folder / "build" / "reduced" / f"{cell}.spice").of("X")}
        assert extracted.keys() == schematic.keys()
        for name, params in extracted.items():
            assert params == pytest.approx(schematic[name], rel=1e-6), f"{cell} {name}"


@pytest.mark.parametrize("fault", [fault for fault in FAULTS if fault.get("fails") == "lvs"], ids=lambda fault: fault["name"])
def test_fault_that_breaks_lvs_is_not_reduced(tmp_path, fault):
    # signoff extract writes no netlist for a layout that does not match, so the fault keeps its plain build
    folder = project_copy(tmp_path, fault["patch"])
    result = make_reduced(folder)
    assert result.returncode != 0
    assert "does not match the schematic" in result.stdout + result.stderr
    assert "reduced" not in fault["build"]

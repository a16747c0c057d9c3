"""Command line"""

import json
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

from argrectsizer import design
from argrectsizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
CASES = ROOT / "tests" / "cases" / "designs"


@pytest.fixture
def design_file(tmp_path):
    request = {"load": "400k", "vout": 1.2, "freq": 900e6, "variant": "gate-bulk"}
    built = design.build("rect900_gb", "gb", 6, {"m1": 40, "m2": 40}, {"m1": 0.15, "m2": 0.15},
                         {"m1": 8, "m2": 8}, (23.0, 60.0), (23.0, 60.0), request)
    path = tmp_path / "rect900_gb.json"
    design.save(built, path)
    return path


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_bad_design_writes_nothing(tmp_path, design_file, capsys, command):
    record = json.loads(design_file.read_text())
    record["devices"][0]["fingers"] = 0
    design_file.write_text(json.dumps(record))
    out = tmp_path / "build"
    assert main([command, str(design_file), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("argrectsizer: devices[0].fingers: ")
    assert not out.exists()


def test_netlist(tmp_path, design_file, capsys):
    out = tmp_path / "build"
    assert main(["netlist", str(design_file), "--out", str(out)]) == 0
    written = out / "netlist" / "rect900_gb.spice"
    assert capsys.readouterr().out == f"wrote {written}\n"
    assert ".subckt rect900_gb RF VOUT VSS" in written.read_text()


def test_layout_with_stand_in_generator(tmp_path, design_file, capsys, monkeypatch):
    class StandIn:
        def write(self, gds_path):
            Path(gds_path).write_bytes(b"stand-in")

    def build(built):
        return StandIn(), {"cell": built.name, "width_um": 120.5, "height_um": 98.25,
                           "ports": {"RF": {"layer": "met3", "x": 0.0, "y": 1.0}}}

    monkeypatch.setitem(sys.modules, "argrectsizer.layout.assembly", types.SimpleNamespace(build=build))
    out = tmp_path / "build"
    assert main(["layout", str(design_file), "--out", str(out)]) == 0
    names = ["netlist/rect900_gb.spice", "gds/rect900_gb.gds", "pins/rect900_gb.json"]
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"wrote {out / name}" for name in names] + ["core 120.5 um wide and 98.25 um high"]
    assert json.loads((out / names[2]).read_text())["ports"]["RF"]["layer"] == "met3"


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("*.json")))
def test_bad_design_file_writes_nothing(tmp_path, capsys, case):
    # every case file is refused in one line, and no folder is made, also for names that point outside
    work = tmp_path / "work"
    work.mkdir()
    out = work / "build"
    assert main(["layout", str(CASES / case), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("argrectsizer: ")
    assert list(tmp_path.rglob("*")) == [work]


def test_placer_refusal_writes_nothing(tmp_path, capsys):
    # a 5 um tie diode has no room in the deep n-well beside 0.42 um fingers
    record = json.loads((ROOT / "designs" / "sizes" / "size_gb_n4_min_finger.json").read_text())
    record["tie_diode_um"] = 5.0
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    out = tmp_path / "build"
    assert main(["layout", str(path), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("argrectsizer: tie_diode_um: a 5 um tie diode does not fit")
    assert not out.exists()


def test_layout_prints_the_core(tmp_path, capsys):
    out = tmp_path / "build"
    assert main(["layout", str(ROOT / "designs" / "sizes" / "size_gb_n2_w10.json"), "--out", str(out)]) == 0
    pins = json.loads((out / "pins" / "size_gb_n2_w10.json").read_text())
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == f"core {pins['width_um']:g} um wide and {pins['height_um']:g} um high"
    assert 20 < pins["width_um"] < 150 and 20 < pins["height_um"] < 150


def test_layout_without_generator(tmp_path, design_file, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "argrectsizer.layout.assembly", None)
    out = tmp_path / "build"
    assert main(["layout", str(design_file), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("argrectsizer: layout: the layout generator is not available")
    assert not out.exists()


@pytest.mark.parametrize("command", ["views"])
def test_later_subcommands(capsys, command):
    assert main([command, "--load", "400k"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and command in error


def test_bench_writes_the_signoff_deck(tmp_path, capsys):
    # the schematic stands in for the reduced netlist: its inner nets are the junction nodes
    schematic = tmp_path / "rect900_gb.spice"
    assert main(["netlist", str(ROOT / "designs" / "rect900_gb.json"), "--out", str(tmp_path / "build")]) == 0
    shutil.copy(tmp_path / "build" / "netlist" / "rect900_gb.spice", schematic)
    capsys.readouterr()
    out = tmp_path / "benches"
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--decks", str(out),
                 "--netlist", str(schematic)]) == 0
    deck = (out / "steady.sp").read_text()
    assert deck.startswith("* steady: rect900_gb") and "xdut rf vout 0 rect900_gb" in deck
    assert "dpw_m2_8 xdut.a8 vout " in deck
    assert capsys.readouterr().out == f"wrote {out / 'steady.sp'}\n"


def test_bench_deck_of_a_cell_without_wells_needs_no_netlist(tmp_path, capsys):
    out = tmp_path / "benches"
    assert main(["bench", str(ROOT / "designs" / "rect900_trad.json"), "--decks", str(out),
                 "--netlist", str(tmp_path / "none.spice")]) == 0
    deck = (out / "steady.sp").read_text()
    assert "xdut rf vout 0 rect900_trad" in deck and "pw2dn_noresistor area" not in deck


def test_bench_deck_without_netlist_writes_nothing(tmp_path, capsys):
    out = tmp_path / "benches"
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--decks", str(out),
                 "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice: missing" in capsys.readouterr().err and not out.exists()


def test_bench_without_netlist(tmp_path, capsys):
    out = tmp_path / "runs"
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--netlist", str(tmp_path / "none.spice"),
                 "--corners", "tt", "--temps", "27", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "none.spice: missing" in error


def test_bench_of_a_refused_design_writes_nothing(tmp_path, capsys):
    out = tmp_path / "benches"
    assert main(["bench", str(CASES / "odd_fingers.json"), "--decks", str(out)]) == 2
    assert capsys.readouterr().err.startswith("argrectsizer: ") and not out.exists()


def test_signoff_without_command(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["signoff"]) == 2
    assert capsys.readouterr().err == "argrectsizer: signoff: the signoff command is not on PATH\n"


def test_python_module(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(SOURCE)}
    result = subprocess.run([sys.executable, "-m", "argrectsizer", "views"], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode == 2
    assert "not part of release" in result.stderr

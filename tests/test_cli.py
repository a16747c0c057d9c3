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
    last = design.load(ROOT / "designs" / "rect900_gb.json").stages
    assert f"dpw_m2_{last} xdut.a{last} vout " in deck
    tran = (out / "tran.sp").read_text()
    assert tran.startswith("* tran: rect900_gb") and f"dpw_m2_{last} xdut.a{last} vout " in tran
    assert capsys.readouterr().out == f"wrote {out / 'steady.sp'}\nwrote {out / 'tran.sp'}\n"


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


# bench as the README calls it


@pytest.fixture
def captured(monkeypatch):
    # stand in for the runs, keeping what bench asked for
    from argrectsizer import bench

    asked = {}

    def run_points(built, netlist, points, out, workers=None, kind="extracted"):
        asked.update(design=built.name, netlist=Path(netlist), points=points, kind=kind)
        return []

    monkeypatch.setattr(bench, "run_points", run_points)
    return asked


def test_bench_takes_the_readme_line(tmp_path, monkeypatch, captured, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--corners", "tt,ss,ff,sf,fs",
                 "--temps", "-40,27,85"]) == 0
    points = [(point.name, point.temp) for point in captured["points"]]
    assert points == [(name, temp) for name in ("tt", "ss", "ff", "sf", "fs") for temp in (-40.0, 27.0, 85.0)]
    assert captured["kind"] == "schematic"
    assert (tmp_path / "build" / "bench" / "rect900_gb" / "steady.md").read_text().startswith(
        "steady bench of rect900_gb on its schematic netlist")


@pytest.mark.parametrize("words, says", [
    (["--temps", "-40,,85"], "--temps: entry 2 of '-40,,85' is empty"),
    (["--temps", "cold"], "--temps: 'cold' in 'cold' is not a temperature in C"),
    (["--temps", "-40,nan"], "--temps: 'nan' in '-40,nan' is not a temperature in C"),
    (["--temps", ""], "--temps: entry 1 of '' is empty"),
    (["--corners", "tt,nokit"], "--corners: 'nokit' is no corner of the limits"),
    (["--corners", "tt,"], "--corners: entry 2 of 'tt,' is empty"),
    (["--workers", "0"], "workers: 0 is below 1"),
])
def test_bench_refuses_a_bad_list_in_one_line(tmp_path, monkeypatch, captured, capsys, words, says):
    monkeypatch.chdir(tmp_path)
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), *words]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"argrectsizer: {says}")
    assert captured == {} and list(tmp_path.iterdir()) == []


def test_option_values_that_start_with_a_minus_sign():
    from argrectsizer.cli import joined

    assert joined(["bench", "d.json", "--temps", "-40,27", "--corners", "tt"]) == \
        ["bench", "d.json", "--temps=-40,27", "--corners=tt"]
    assert joined(["bench", "d.json", "--temps=-40"]) == ["bench", "d.json", "--temps=-40"]
    assert joined(["bench", "--temps"]) == ["bench", "--temps"]


def reduced_stand_in(built, path):
    # the schematic with the title of a reduced netlist: the same nets, hash and body terminals
    text = netlist_text(built).replace(f"* {built.name} schematic,", f"* {built.name} reduced extracted netlist,", 1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def netlist_text(built):
    from argrectsizer import netlist
    return netlist.render(built)


def test_bench_takes_the_reduced_netlist_of_the_design(tmp_path, monkeypatch, captured):
    monkeypatch.chdir(tmp_path)
    built = design.load(ROOT / "designs" / "rect900_gb.json")
    reduced_stand_in(built, tmp_path / "build" / "reduced" / "rect900_gb.spice")
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--corners", "tt", "--temps", "27"]) == 0
    assert captured["kind"] == "extracted"
    assert captured["netlist"] == Path("build/reduced/rect900_gb.spice")


def test_bench_refuses_the_netlist_of_an_edited_capacitor(tmp_path, monkeypatch, captured, capsys):
    monkeypatch.chdir(tmp_path)
    built = design.load(ROOT / "designs" / "rect900_gb.json")
    reduced_stand_in(built, tmp_path / "build" / "reduced" / "rect900_gb.spice")

    # one Cc edited after its reduced netlist was made
    record = json.loads((ROOT / "designs" / "rect900_gb.json").read_text())
    record["capacitors"][0]["w_um"] = round(record["capacitors"][0]["w_um"] / 2, 2)
    edited = tmp_path / "rect900_gb.json"
    edited.write_text(json.dumps(record, indent=2))
    assert main(["bench", str(edited), "--corners", "tt", "--temps", "27"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("argrectsizer: build/reduced/rect900_gb.spice: made from another design file")
    assert captured == {} and not (tmp_path / "build" / "bench").exists()

    # the same refusal holds for the sign-off deck
    assert main(["bench", str(edited), "--decks", str(tmp_path / "decks"),
                 "--netlist", "build/reduced/rect900_gb.spice"]) == 2
    assert "made from another design file" in capsys.readouterr().err and not (tmp_path / "decks").exists()


# layout -o


def stand_in_generator(monkeypatch):
    class StandIn:
        def write(self, gds_path):
            Path(gds_path).write_bytes(b"stand-in")

    def build(built):
        return StandIn(), {"cell": built.name, "width_um": 120.5, "height_um": 98.25, "ports": {}}

    monkeypatch.setitem(sys.modules, "argrectsizer.layout.assembly", types.SimpleNamespace(build=build))


def test_layout_writes_beside_the_named_gds(tmp_path, monkeypatch, design_file, capsys):
    stand_in_generator(monkeypatch)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "out").mkdir()
    assert main(["layout", str(design_file), "-o", "out/r900.gds"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:3] == ["wrote out/r900.spice", "wrote out/r900.gds", "wrote out/r900.pins.json"]
    assert (tmp_path / "out" / "r900.gds").read_bytes() == b"stand-in"
    assert (tmp_path / "out" / "r900.spice").read_text().startswith("* rect900_gb schematic")
    assert json.loads((tmp_path / "out" / "r900.pins.json").read_text())["cell"] == "rect900_gb"


@pytest.mark.parametrize("target, says", [("r900.oas", "-o: r900.oas does not end in .gds"),
                                          ("missing/r900.gds", "-o: folder missing does not exist"),
                                          ("folder.gds", "-o: folder.gds is a folder"),
                                          ("rect900_gb.gds", "-o: rect900_gb.gds would write over the design file")])
def test_layout_refuses_a_bad_gds_path(tmp_path, monkeypatch, capsys, target, says):
    stand_in_generator(monkeypatch)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "folder.gds").mkdir()
    # a design file named as the schematic beside the GDS would be
    source = tmp_path / "rect900_gb.spice"
    shutil.copy(ROOT / "designs" / "rect900_gb.json", source)
    before = sorted(tmp_path.rglob("*"))
    assert main(["layout", source.name, "-o", target]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"argrectsizer: {says}")
    assert sorted(tmp_path.rglob("*")) == before


def test_layout_folder_form_refuses_to_write_over_the_design(tmp_path, monkeypatch, capsys):
    stand_in_generator(monkeypatch)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "netlist").mkdir()
    source = tmp_path / "netlist" / "rect900_gb.spice"
    shutil.copy(ROOT / "designs" / "rect900_gb.json", source)
    assert main(["layout", str(source), "--out", "."]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("argrectsizer: --out: . would write over the design file")
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["netlist", "rect900_gb.spice"]


# negative values and temperatures


@pytest.mark.parametrize("option, value, says", [
    ("--freq", "-9e8", "freq: '-9e8' must be above 0 Hz"),
    ("--load", "-400k", "load: '-400k' must be above 0 ohm"),
    ("--cload", "-1p", "cload: '-1p' must be at least 0 F"),
    ("--amplitude", "-0.65", "amplitude: '-0.65' must be above 0 V"),
    ("--seed", "-1", "seed: -1 is not a whole number"),
])
def test_size_refuses_a_negative_value_in_one_line(tmp_path, monkeypatch, capsys, option, value, says):
    monkeypatch.chdir(tmp_path)
    words = {"--load": "400k", "--vout": "1.2", "--freq": "900e6"}
    words[option] = value
    argv = ["size", *[word for pair in words.items() for word in pair], "-o", "out.json"]
    print("argrectsizer", " ".join(argv))
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"argrectsizer: {says}")
    assert list(tmp_path.iterdir()) == []


def test_a_value_that_looks_like_an_option_is_not_joined():
    from argrectsizer.cli import joined

    assert joined(["size", "--load", "-400k", "--freq", "-9e8"]) == ["size", "--load=-400k", "--freq=-9e8"]
    assert joined(["size", "--load", "--vout", "1.2"]) == ["size", "--load", "--vout", "1.2"]
    assert joined(["size", "--load", "-o", "x.json"]) == ["size", "--load", "-o", "x.json"]


def test_a_parser_error_is_one_line(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["size", "--load", "400k", "--vout", "1.2", "--freq", "9e8", "--trials", "-1e3", "-o", "x.json"])
    assert caught.value.code == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("argrectsizer: argument --trials: invalid int value")


@pytest.mark.parametrize("temps, accepted", [("-40", True), ("125", True), ("-40.001", False), ("125.001", False),
                                             ("-40,27,1e9", False)])
def test_bench_holds_temperatures_to_the_range_of_the_models(tmp_path, monkeypatch, captured, capsys, temps,
                                                             accepted):
    monkeypatch.chdir(tmp_path)
    code = main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--corners", "tt", "--temps", temps])
    if accepted:
        assert code == 0 and [point.temp for point in captured["points"]] == [float(temps)]
        return
    assert code == 2 and captured == {} and list(tmp_path.iterdir()) == []
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("argrectsizer: --temps: ")
    assert "outside -40 to 125 C" in error


# set-up


def test_make_test_makes_the_venv_where_it_is_missing(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    # a make of its own, as from a shell, even where make test runs this test
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    done = subprocess.run(["make", "--no-print-directory", "-n", "test"], cwd=tmp_path, capture_output=True,
                          text=True, env=environment)
    print(done.stdout)
    assert done.returncode == 0
    assert "-m venv .venv" in done.stdout and "pip install -q -e '.[test]'" in done.stdout
    assert done.stdout.strip().splitlines()[-1].endswith("/.venv/bin/python -m pytest -q tests")

    # a venv newer than pyproject.toml is kept
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / "installed").touch()
    again = subprocess.run(["make", "--no-print-directory", "-n", "test"], cwd=tmp_path, capture_output=True,
                           text=True, env=environment)
    assert "-m venv" not in again.stdout and "pytest" in again.stdout


def test_bench_writes_a_deck_in_each_band(tmp_path, capsys):
    schematic = tmp_path / "rect900_gb.spice"
    assert main(["netlist", str(ROOT / "designs" / "rect900_gb.json"), "--out", str(tmp_path / "build")]) == 0
    shutil.copy(tmp_path / "build" / "netlist" / "rect900_gb.spice", schematic)
    out = tmp_path / "benches"
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--decks", str(out), "--netlist", str(schematic),
                 "--band", "2.4e9", "--band", "2.45g"]) == 0
    assert "let window = 720*period" in (out / "steady24.sp").read_text()
    assert "let window = 735*period" in (out / "steady245.sp").read_text()
    assert "let window = 270*period" in (out / "steady.sp").read_text()


@pytest.mark.parametrize("band, words", [("-2.4e9", "above 0 Hz"), ("0", "above 0 Hz"), ("abc", "engineering unit"),
                                         ("1e30", "no deck name")])
def test_bench_refuses_a_band_in_one_line_before_any_deck(tmp_path, capsys, band, words):
    out = tmp_path / "benches"
    assert main(["bench", str(ROOT / "designs" / "rect900_trad.json"), "--decks", str(out), "--band", band]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "--band" in error and words in error and not out.exists()


def test_bench_refuses_two_bands_of_one_deck_name(tmp_path, capsys):
    out = tmp_path / "benches"
    assert main(["bench", str(ROOT / "designs" / "rect900_trad.json"), "--decks", str(out),
                 "--band", "2.4e9", "--band", "2.4g"]) == 2
    assert "steady24.sp again" in capsys.readouterr().err and not out.exists()


@pytest.mark.parametrize("option", [["--band", "2.4e9"], ["--twin", "designs/rect900_trad.json"]])
def test_bench_refuses_a_deck_option_without_decks(tmp_path, capsys, option):
    # without --decks the bench would run at the design's own band alone, so the option is refused, not dropped
    assert main(["bench", str(ROOT / "designs" / "rect900_gb.json"), "--corners", "tt", "--temps", "27",
                 "--out", str(tmp_path / "runs"), *option]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "needs --decks" in error and not (tmp_path / "runs").exists()

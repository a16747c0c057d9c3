"""signoff on a design of one's own"""

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from argrectsizer import corners, design, retarget
from argrectsizer.cli import main
from argrectsizer.request import Request

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "rect900.limits.toml"
REFERENCE = Request(load="400k", vout="1.2", freq="900e6")
OTHER = Request(load="600k", vout="1.5", freq="866e6", amplitude="0.7", pce="15", side="200")
needs_signoff = pytest.mark.skipif(shutil.which("signoff") is None, reason="needs signoff on PATH")


def limits_of(cell, request, benches=("steady", "tran")):
    return tomllib.loads(retarget.limits_text(cell, request, benches))


# one source of the rows


def test_the_reference_request_writes_the_rows_of_the_locked_limits():
    written = limits_of("rect900_gb", REFERENCE)
    locked = tomllib.loads(LOCKED.read_text())
    rows = {row["name"]: row for row in locked["spec"]}
    print("rows written:", ", ".join(row["name"] for row in written["spec"]))
    assert [row["name"] for row in written["spec"]] == ["vout", "pce", "t90", "width", "height"]
    for row in written["spec"]:
        assert row == rows[row["name"]], row["name"]
    assert written["corner"] == locked["corner"] and written["kind"] == locked["kind"] == "analog"


def test_the_rows_left_out_are_every_other_row_of_the_locked_limits():
    locked = {row["name"] for row in tomllib.loads(LOCKED.read_text())["spec"]}
    kept, left = retarget.rows("rect900_gb", REFERENCE, ("steady", "tran"))
    assert {row["name"] for row in kept} | {name for name, _ in left} == locked
    assert {row["name"] for row in kept} & {name for name, _ in left} == set()


def test_another_request_moves_the_target_efficiency_amplitude_and_side():
    written = limits_of("r866", OTHER)
    rows = {row["name"]: row for row in written["spec"]}
    assert {corner["vdd"] for corner in written["corner"]} == {1.5}
    assert [corner["name"] for corner in written["corner"]] == list(corners.load())
    assert rows["vout"]["min"] == 1.5 and rows["vout"]["about"] == "output at 0.7 V peak input"
    assert rows["vout"]["at"] == {"temp": [-40, 27, 85]} and rows["pce"]["at"] == {"temp": [-40, 27, 85]}
    assert rows["pce"]["min"] == 15 and rows["width"]["max"] == rows["height"]["max"] == 200
    assert rows["width"]["figure"] == "r866.width_um" and rows["t90"]["max"] == 50


@pytest.mark.parametrize("benches", [("steady", "tran"), ("steady",), ()])
def test_every_figure_names_a_bench_of_the_configuration(tmp_path, benches):
    stem = retarget.Stem(tmp_path / "r866")
    config = tomllib.loads(retarget.config_text(stem, "r866", benches))
    named = {bench["name"] for bench in config.get("bench", [])}
    assert named == set(benches)
    for row in limits_of("r866", OTHER, benches)["spec"]:
        source = row["figure"].split(".")[0]
        assert source in named or source == "r866", row
    names = [row["name"] for row in limits_of("r866", OTHER, benches)["spec"]]
    assert ("t90" in names) == ("tran" in benches)
    assert ("vout" in names) == ("pce" in names) == ("steady" in benches)


def test_post_scripts_call_the_tools_own_interpreter(tmp_path):
    text = retarget.config_text(retarget.Stem(tmp_path / "r866"), "r866", ("steady", "tran"))
    config = tomllib.loads(text)
    for bench in config["bench"]:
        assert "PYTHONPATH" not in bench["post"] and bench["post"].startswith(f"{sys.executable} -m argrectsizer.")
    assert "argrectsizer.power" in text and "argrectsizer.wells" in text and "argrectsizer.startup" in text


@needs_signoff
@pytest.mark.parametrize("request_, cell", [(REFERENCE, "rect900_gb"), (OTHER, "r866")])
def test_signoff_validate_takes_the_generated_files(tmp_path, request_, cell):
    stem = retarget.Stem(tmp_path / cell)
    built = design.load(ROOT / "designs" / "rect900_gb.json")
    built.name = cell
    retarget.write(stem, built, request_)
    for path in (stem.limits, stem.config):
        done = subprocess.run(["signoff", "validate", path.name], cwd=tmp_path, capture_output=True, text=True)
        print(done.stdout, done.stderr)
        assert done.returncode == 0 and "valid" in done.stdout


# refusals


def stem_files(folder, name="r2", record=None):
    folder.mkdir(parents=True, exist_ok=True)
    record = record or json.loads((ROOT / "designs" / "sizes" / "size_gb_n2_w10.json").read_text())
    record["name"] = name
    (folder / f"{name}.json").write_text(json.dumps(record, indent=2))
    for suffix in (".gds", ".spice"):
        (folder / f"{name}{suffix}").write_text("stand-in\n")
    return folder / name


@pytest.mark.parametrize("missing", [".json", ".gds", ".spice"])
def test_a_stem_without_one_of_its_files_is_refused_in_one_line(tmp_path, capsys, missing):
    stem = stem_files(tmp_path)
    (tmp_path / f"r2{missing}").unlink()
    assert main(["signoff", str(stem)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"argrectsizer: signoff: {tmp_path / 'r2'}{missing} is missing")
    assert not (tmp_path / "r2.toml").exists()


def test_a_garbled_design_file_is_refused_in_one_line(tmp_path, capsys):
    stem = stem_files(tmp_path)
    (tmp_path / "r2.json").write_text('{"name": "r2", "devices": [')
    assert main(["signoff", str(stem)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("argrectsizer: ")
    assert not (tmp_path / "r2.toml").exists()


def test_a_target_of_0_v_is_refused_in_one_line(tmp_path, capsys):
    record = json.loads((ROOT / "designs" / "sizes" / "size_gb_n2_w10.json").read_text())
    record["request"]["vout"] = 0
    stem = stem_files(tmp_path, record=record)
    assert main(["signoff", str(stem)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "request.vout: 0 must be above 0 V" in error
    assert not (tmp_path / "r2.toml").exists()


# the whole chain from a folder outside the checkout


@needs_signoff
def test_size_layout_and_signoff_of_a_request_outside_the_checkout(tmp_path):
    # the installed package alone, as a user outside the checkout has it
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}

    def run(*words, cwd=tmp_path):
        print("$", " ".join(words), flush=True)
        done = subprocess.run(list(words), cwd=cwd, capture_output=True, text=True, env=environment)
        print(done.stdout[-3000:], done.stderr[-2000:], flush=True)
        return done

    tool = [sys.executable, "-m", "argrectsizer"]
    assert run(*tool, "size", "--load", "600k", "--vout", "1.5", "--freq", "866e6", "--variant", "gate-bulk",
               "--stages", "auto", "--trials", "0", "-o", "r866.json").returncode == 0
    assert run(*tool, "layout", "r866.json", "-o", "r866.gds").returncode == 0
    done = run(*tool, "signoff", "r866", "--only", "drc,lvs,pex")
    assert done.returncode == 0 and done.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL r866")
    assert "PASS  drc" in done.stdout and "PASS  lvs" in done.stdout and "PASS  pex" in done.stdout
    limits = tomllib.loads((tmp_path / "r866.limits.toml").read_text())
    assert {corner["vdd"] for corner in limits["corner"]} == {1.5}

    # one corner of the steady bench, whose post scripts print the input power and the well figures
    done = run("signoff", "sim", "r866.toml", "steady", "--corner", "tt")
    assert done.returncode == 0
    assert "pin_uw=" in done.stdout and "pce=" in done.stdout and "pw_fwd_mv=" in done.stdout

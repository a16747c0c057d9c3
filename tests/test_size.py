"""size: the first cut of a request"""

import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from argrectsizer import corners, design, firstcut
from argrectsizer.cli import main
from argrectsizer.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "designs" / "sizes" / "size_firstcut_gb.json"
# --trials 0 stops size at the first cut, before the study on the extracted layout
REQUEST = ["--load", "400k", "--vout", "1.2", "--freq", "900e6", "--trials", "0"]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # the limits files of the cases are named from the project root
    monkeypatch.chdir(ROOT)


# refusals before any run


@pytest.mark.parametrize("arguments, field", [
    (["--load", "40x"], "load"),
    (["--load", "0"], "load"),
    (["--load", "-400k"], "load"),
    (["--vout", "inf"], "vout"),
    (["--vout", "nan"], "vout"),
    (["--freq", "0"], "freq"),
    (["--cload", "-1p"], "cload"),
    (["--amplitude", "0.9001"], "amplitude"),
    (["--amplitude", "0"], "amplitude"),
    (["--variant", "bulk"], "variant"),
    (["--stages", "33"], "stages"),
    (["--stages", "0"], "stages"),
    (["--stages", "2.5"], "stages"),
    (["--side", "0"], "side"),
    (["--side", "inf"], "side"),
    (["--name", "9cell"], "name"),
    (["--limits", "tests/cases/firstcut/nokit.toml"], "limits"),
    (["--limits", "tests/cases/corners/no_pce.limits.toml"], "limits"),
    (["--trials", "-1"], "trials"),
    (["--batch", "0"], "batch"),
    (["--guard", "-1m"], "guard"),
    (["--guard", "1x"], "guard"),
])
def test_bad_request_writes_nothing(tmp_path, capsys, arguments, field):
    out = tmp_path / "cut.json"
    values = dict(zip(REQUEST[::2], REQUEST[1::2]))
    values.update(zip(arguments[::2], arguments[1::2]))
    words = [f"{key}={value}" for key, value in values.items()]
    assert main(["size", *words, "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith(f"argrectsizer: {field}: ")
    assert list(tmp_path.iterdir()) == []


def test_a_study_folder_that_holds_a_journal_is_refused_before_any_run(tmp_path, capsys):
    study = tmp_path / "study"
    study.mkdir()
    (study / "journal.log").write_text("")
    out = tmp_path / "cut.json"
    assert main(["size", *REQUEST[:-2], "--trials", "4", "--study", str(study), "-o", str(out)]) == 2
    assert "holds a study already" in capsys.readouterr().err
    assert not out.exists() and [path.name for path in study.iterdir()] == ["journal.log"]


@pytest.mark.parametrize("out, says", [("missing/cut.json", "out: folder"), ("cut.txt", "out: "), (".", "out: ")])
def test_bad_output_path_writes_nothing(tmp_path, capsys, out, says):
    assert main(["size", *REQUEST, "-o", str(tmp_path / out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"argrectsizer: {says}")
    assert list(tmp_path.iterdir()) == []


@needs_ngspice
def test_target_beyond_the_stage_limit_writes_nothing(tmp_path, capsys):
    # at 0.3 V peak every threshold lies above the amplitude, so no stage count reaches 1.2 V
    out = tmp_path / "cut.json"
    assert main(["size", *REQUEST, "--amplitude", "0.3", "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("argrectsizer: stages: no stage count up to 32 reaches 1.2 V")
    assert list(tmp_path.iterdir()) == []


# the threshold model against a hand calculation and a second simulation


@needs_ngspice
def test_threshold_fit_against_hand_calculation_and_transfer_sweep(tmp_path):
    typical = corners.corner("tt")
    (length,) = firstcut.model(typical, 3e-6, 5.0, 8, [0.35], tmp_path / "model")
    print(f"fit at L = 0.35 um: {length.fit}")
    assert length.fit.rms_mv < 2

    # Hand calculation of the body term of equation (3) from the kit's card (nlowvt_model: ndep 1.7e17 cm-3,
    # toxe 4.148 nm in every bin): gamma = sqrt(2 q eps_si ndep) / Cox = 0.2854 V^0.5, 2 phi_F = 2 Ut
    # ln(ndep / ni) = 0.861 V with ni = 1e10 cm-3 at 300 K, so 0.6 V of source-to-body bias adds
    # 0.2854 (sqrt(1.461) - sqrt(0.861)) = 0.0801 V. BSIM4 bends the body term with k2 as well, so the
    # fitted term may differ by a few tens of percent, but a factor of two or a swapped sign fails.
    hand = 0.0801
    term = length.fit.vth(0.6) - length.fit.vth(0.0)
    assert 0.7 * hand < term < 1.4 * hand, f"body term {term:.4f} V against {hand} V by hand"
    assert length.fit.vth(-0.3) < length.fit.vth(0.0) < length.fit.vth(0.6)

    # second simulation: threshold by extrapolation from a transfer sweep at 50 mV drain
    swept = firstcut.transfer_threshold(typical, 0.35, 5.0, 8, 0.6, tmp_path / "transfer")
    at_zero = firstcut.transfer_threshold(typical, 0.35, 5.0, 8, 0.0, tmp_path / "transfer_zero")
    print(f"VSB 0.6 V: fit {length.fit.vth(0.6):.4f} V, transfer sweep {swept:.4f} V; VSB 0: {at_zero:.4f} V")
    assert abs(length.fit.vth(0.6) - swept) < 0.01
    assert swept - at_zero > 0.5 * term


# the first cut of the reference request and of each variant


@needs_ngspice
def test_reference_request_writes_the_committed_first_cut(tmp_path, capsys):
    out = tmp_path / "size_firstcut_gb.json"
    assert main(["size", *REQUEST, "--variant", "gate-bulk", "--stages", "auto", "-o", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert json.loads(out.read_text()) == json.loads(REFERENCE.read_text()), \
        "designs/sizes/size_firstcut_gb.json is not what size writes now: run make firstcut"
    assert "chosen: 5 stages at L = 0.5 um; at fs -40 C, the worst point" in printed

    # equation (2) reaches the target at every corner point of row vout, and one point sets n0
    rows = re.findall(r"^ +(tt|ss|ff|sf|fs) +(-?\d+) +\S+ +\S+ +(\S+)( +sets n0)?$", printed, re.M)
    assert len(rows) == 15 and all(float(vout) >= 1.2 for _, _, vout, _ in rows)
    assert [(corner, temp) for corner, temp, _, mark in rows if mark] == [("fs", "-40")]


@needs_ngspice
@pytest.mark.parametrize("variant, short, status", [("traditional", "trad", 2), ("dc-bulk", "dc", 0)])
def test_each_variant_gets_a_design_file(tmp_path, capsys, variant, short, status):
    # the traditional threshold lies above 0.65 V at -40 C, so an auto count stops after writing its cut
    out = tmp_path / f"cut_{short}.json"
    assert main(["size", *REQUEST, "--variant", variant, "-o", str(out)]) == status
    printed = capsys.readouterr()
    print(printed.out)
    built = design.load(out)
    assert built.variant == short and 1 <= built.stages <= 32
    assert {device.body for device in built.devices if device.role == "m2"} <= set(design.body_net(short, "m2", stage, built.stages) for stage in range(1, built.stages + 1))
    if status:
        assert printed.err.count("\n") == 1
        assert printed.err.startswith("argrectsizer: row vout: at fs -40 C the least traditional chain threshold")
        assert "Shortfall: at fs -40 C" in built.notes


@needs_ngspice
def test_size_layout_and_bench_outside_the_checkout(tmp_path):
    # the README's calls from a folder that holds nothing of the project
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}

    def run(*words):
        print("running argrectsizer " + " ".join(words), flush=True)
        result = subprocess.run([sys.executable, "-m", "argrectsizer", *words], cwd=tmp_path, env=environment,
                                capture_output=True, text=True)
        print(result.stdout[-2000:], result.stderr[-2000:])
        assert result.returncode == 0, result.stderr
        return result.stdout

    (tmp_path / "build").mkdir()
    run("size", *REQUEST, "--variant", "gate-bulk", "--stages", "auto", "-o", "build/r900.json")
    built = design.load(tmp_path / "build" / "r900.json")
    assert built.name == "r900" and built.stages == 5
    assert json.loads((tmp_path / "build" / "r900.json").read_text())["devices"] == \
        json.loads(REFERENCE.read_text())["devices"]

    printed = run("layout", "build/r900.json", "-o", "build/r900.gds")
    assert (tmp_path / "build" / "r900.gds").stat().st_size > 0
    schematic = (tmp_path / "build" / "r900.spice").read_text().splitlines()
    assert schematic[1] == f"* design sha256 {design.digest(built)}"
    pins = json.loads((tmp_path / "build" / "r900.pins.json").read_text())
    assert printed.splitlines()[-1] == f"core {pins['width_um']:g} um wide and {pins['height_um']:g} um high"

    printed = run("bench", "build/r900.json", "--corners", "tt", "--temps", "27", "--workers", "1")
    assert "steady bench of r900 on its schematic netlist" in printed
    assert "start steady r900 tt 27 C, schematic" in printed and "done steady r900 tt 27 C, schematic" in printed
    with (tmp_path / "build" / "bench" / "r900" / "steady.csv").open() as file:
        (row,) = list(csv.DictReader(file))
    assert (row["netlist"], row["corner"], row["temp_c"]) == ("schematic", "tt", "27")
    assert 1.2 < float(row["vout_v"]) < 2 * 5 * 0.65 and 20 < float(row["pce_pct"]) < 60
    assert (tmp_path / "build" / "bench" / "r900" / "r900.schematic.spice").is_file()


@needs_ngspice
def test_layout_refuses_a_dc_bulk_cut_in_one_line(tmp_path, capsys):
    out = tmp_path / "cut_dc.json"
    assert main(["size", *REQUEST, "--variant", "dc-bulk", "--stages", "5", "-o", str(out)]) == 0
    capsys.readouterr()
    assert main(["layout", str(out), "--out", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "dc" in error and "not drawn" in error
    assert not (tmp_path / "build").exists()




@needs_ngspice
def test_fixed_stage_count_below_the_target_is_written_with_a_warning(tmp_path, capsys):
    out = tmp_path / "cut_two.json"
    assert main(["size", *REQUEST, "--stages", "2", "-o", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert design.load(out).stages == 2
    assert "warning: equation (2) gives" in printed and "at the 2 stages asked for" in printed
    assert "at the 2 stages asked for" in design.load(out).notes


# the worst corner point of row vout, with threshold models that stand in for the runs

MILLIVOLT = 2 ** -10
SMALL_TARGET = ["--load", "400k", "--vout", f"{48 * MILLIVOLT}", "--freq", "900e6", "--amplitude", "0.75",
                "--trials", "0"]


def stand_in_thresholds(monkeypatch, slow_vth):
    # every corner point at 0.45 V but fs -40 C; the gate points sit 0.1 V below threshold, for a moderate width
    def thresholds(points, current, finger, fingers, lengths, folder, workers=None):
        table = []
        for point in points:
            vth = slow_vth if (point.name, point.temp) == ("fs", -40.0) else 0.45
            table.append([firstcut.Length(l_um, [firstcut.Point(l_um, 0.0, vth - 0.1, vth, 24.0),
                                                 firstcut.Point(l_um, "gate", vth - 0.1, vth, 24.0)],
                                          firstcut.Fit(vth, 0.0, 0.4, 0.0, 0.0)) for l_um in lengths])
        return table

    monkeypatch.setattr(firstcut, "thresholds", thresholds)


def test_threshold_just_below_the_amplitude_sets_the_count(tmp_path, monkeypatch, capsys):
    # 1 mV of drive at fs -40 C reaches 46.875 mV with 24 stages, which that point sets
    stand_in_thresholds(monkeypatch, 0.75 - MILLIVOLT)
    out = tmp_path / "cut.json"
    assert main(["size", *SMALL_TARGET, "-o", str(out)]) == 0
    printed = capsys.readouterr().out
    assert design.load(out).stages == 24
    assert re.search(r"fs +-40 +0\.7490 +24 +0\.047  sets n0", printed), printed


def test_threshold_just_above_the_amplitude_stops_an_auto_count(tmp_path, monkeypatch, capsys):
    # no count reaches fs -40 C: the cut of the other points is written with the shortfall, then size stops
    stand_in_thresholds(monkeypatch, 0.75 + MILLIVOLT)
    out = tmp_path / "cut.json"
    assert main(["size", *SMALL_TARGET, "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("argrectsizer: row vout: at fs -40 C the least gate-bulk chain threshold 0.751 V is at "
                            "or above the 0.75 V amplitude for every L; the cut of 1 stage is written")
    written = design.load(out)
    assert written.stages == 1 and "Shortfall: at fs -40 C no stage count reaches 0.046875 V" in written.notes


@pytest.mark.parametrize("offset, says", [
    (MILLIVOLT, "at fs -40 C the gate-bulk threshold 0.751 V is at or above the 0.75 V amplitude"),
    (-MILLIVOLT, "equation (2) gives 0.006 V at fs -40 C at the 3 stages asked for, below the 0.046875 V target"),
])
def test_a_given_count_warns_and_goes_on(tmp_path, monkeypatch, capsys, offset, says):
    stand_in_thresholds(monkeypatch, 0.75 + offset)
    out = tmp_path / "cut.json"
    assert main(["size", *SMALL_TARGET, "--stages", "3", "-o", str(out)]) == 0
    printed = capsys.readouterr().out
    assert f"warning: {says}" in printed
    assert design.load(out).stages == 3 and says in design.load(out).notes


@needs_ngspice
def test_transfer_sweep_does_not_read_an_older_sweep(tmp_path):
    # a sweep left in the folder must not stand in for a run whose deck fails (0.1 um fingers have no model bin)
    folder = tmp_path / "transfer"
    folder.mkdir()
    (folder / "transfer.txt").write_text("0.40 1e-7\n0.45 1e-6\n0.50 3e-6\n0.55 4e-6\n0.60 4.5e-6\n")
    with pytest.raises(NgspiceError, match="could not find a valid modelname") as caught:
        firstcut.transfer_threshold(corners.corner("tt"), 0.35, 0.1, 8, 0.0, folder)
    assert not (folder / "transfer.txt").exists()
    print(f"refused: {caught.value}")

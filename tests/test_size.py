"""size: the first cut of a request"""

import json
import math
import shutil
from pathlib import Path

import pytest

from argrectsizer import corners, design, firstcut
from argrectsizer.cli import main
from argrectsizer.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "designs" / "sizes" / "size_firstcut_gb.json"
REQUEST = ["--load", "400k", "--vout", "1.2", "--freq", "900e6"]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # size reads the limits file from the project root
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
    assert "chosen: 3 stages" in printed


@needs_ngspice
@pytest.mark.parametrize("variant, short", [("traditional", "trad"), ("dc-bulk", "dc")])
def test_each_variant_gets_a_design_file(tmp_path, capsys, variant, short):
    out = tmp_path / f"cut_{short}.json"
    assert main(["size", *REQUEST, "--variant", variant, "-o", str(out)]) == 0
    print(capsys.readouterr().out)
    built = design.load(out)
    assert built.variant == short and 1 <= built.stages <= 32
    assert {device.body for device in built.devices if device.role == "m2"} <= set(design.body_net(short, "m2", stage, built.stages) for stage in range(1, built.stages + 1))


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

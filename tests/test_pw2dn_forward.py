"""p-well junction forward sweep"""

import importlib.util
import math
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "studies" / "second-review" / "run.py"
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15


def load_study():
    spec = importlib.util.spec_from_file_location("second_review_run", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


def write_sweep(path, rows, header="v-sweep         forward"):
    lines = [f" {header} "] + [f" {volts:.8e}  {amps:.8e} " for volts, amps in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def rising(count=5):
    return [(0.3 + 0.001 * index, 1e-12 * 1.04 ** index) for index in range(count)]


def kit_parameters():
    """Model card of the junction, taken from the file that the tt section of the library includes."""
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt", study.LIBRARY.read_text(), re.MULTILINE | re.DOTALL)
    assert section, f"no tt section in {study.LIBRARY}"
    start = re.compile(rf"^\.subckt\s+{study.WELL_DIODE}\s", re.MULTILINE)
    for include in re.findall(r"^\.include\s+(\S+)", section.group(1), re.MULTILINE):
        text = (study.LIBRARY.parent / include).read_text()
        found = start.search(text)
        if found:
            card = text[found.start():text.index(".ends", found.start())]
            break
    else:
        pytest.fail(f"no file included by the tt section of {study.LIBRARY} defines {study.WELL_DIODE}")

    # read plain numbers only
    values = {}
    for name in ("js", "jsw", "n", "eg", "xti", "tref"):
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", card, re.MULTILINE | re.IGNORECASE)
        assert match, f"no plain value for {name} in the model of {study.WELL_DIODE}"
        values[name] = float(match.group(1))
    return values


def hand_current(volts, celsius, parameters, area, perimeter):
    """Ideal diode at the given temperature, saturation current scaled from the model's tref."""
    kelvin, nominal = celsius + KELVIN, parameters["tref"] + KELVIN
    emission = parameters["n"] * BOLTZMANN_OVER_Q * kelvin
    exponent = (kelvin / nominal - 1) * parameters["eg"] / emission
    exponent += parameters["xti"] / parameters["n"] * math.log(kelvin / nominal)
    saturation = (parameters["js"] * area + parameters["jsw"] * perimeter) * math.exp(exponent)
    return saturation * (math.exp(volts / emission) - 1)


def test_rising_sweep_passes(tmp_path):
    rows = rising()
    accepted = study.accept_sweep(write_sweep(tmp_path / "forward.txt", rows), len(rows))
    assert [value for row in accepted for value in row] == pytest.approx([value for row in rows for value in row])


@pytest.mark.parametrize("position", ["first", "last"])
def test_step_down_fails(tmp_path, position):
    rows = rising()
    low, high = (0, 1) if position == "first" else (-2, -1)
    rows[high] = (rows[high][0], rows[low][1] * 0.999)
    with pytest.raises(study.StudyError, match="does not rise"):
        study.accept_sweep(write_sweep(tmp_path / "forward.txt", rows), len(rows))


def test_flat_step_fails(tmp_path):
    rows = rising()
    rows[3] = (rows[3][0], rows[2][1])
    with pytest.raises(study.StudyError, match="does not rise"):
        study.accept_sweep(write_sweep(tmp_path / "forward.txt", rows), len(rows))


def test_falling_bias_fails(tmp_path):
    rows = rising()
    rows[2] = (rows[1][0], rows[2][1])
    with pytest.raises(study.StudyError, match="bias falls"):
        study.accept_sweep(write_sweep(tmp_path / "forward.txt", rows), len(rows))


@pytest.mark.parametrize("first", [0.0, -1e-15])
def test_no_forward_current_fails(tmp_path, first):
    rows = rising()
    rows[0] = (rows[0][0], first)
    with pytest.raises(study.StudyError, match="expected a forward current"):
        study.accept_sweep(write_sweep(tmp_path / "forward.txt", rows), len(rows))


@pytest.mark.parametrize("asked", [6, 4])
def test_wrong_point_count_fails(tmp_path, asked):
    with pytest.raises(study.StudyError, match=f"5 points where {asked} were asked"):
        study.accept_sweep(write_sweep(tmp_path / "forward.txt", rising()), asked)


def test_missing_output_fails(tmp_path):
    with pytest.raises(study.StudyError, match="wrote no sweep"):
        study.accept_sweep(tmp_path / "forward.txt", 5)


@pytest.mark.parametrize("text", [
    "",
    "Error: no such vector forward\n",
    " v-sweep forward \n 3.0e-01 1.0e-12 \n 3.01e-01 \n",
    " v-sweep forward \n 3.0e-01 1.0e-12 \n 3.01e-01 1.04e-1x \n",
    " v-sweep forward \n 3.0e-01 1.0e-12 \n 3.01e-01 nan \n",
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "forward.txt"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.accept_sweep(path, 2)


def test_missing_bias_point_fails():
    rows = [(millivolts / 1000, 1e-12 * millivolts) for millivolts in study.FORWARD_MV[1:]]
    with pytest.raises(study.StudyError, match=f"no single point at {study.FORWARD_MV[0]} mV"):
        study.pick_currents(rows, "sweep")


def test_tt_sweep_matches_hand_calculation(tmp_path):
    parameters = kit_parameters()
    area, perimeter = study.PWELL_AREA_UM2, study.PWELL_PERIMETER_UM
    found = study.forward_run("tt", 27, (area, perimeter), root=tmp_path)
    assert "set num_threads=1" in (tmp_path / "pw2dn-forward-tt-27c" / "deck.cir").read_text()

    expected = hand_current(0.5, 27, parameters, area, perimeter)
    print(f"500 mV at tt 27 C: ngspice {found[500]:.4g} A, hand calculation {expected:.4g} A")
    assert found[500] == pytest.approx(expected, rel=0.10)

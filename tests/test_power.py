"""Input power of a bench"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from argrectsizer import ngspice, power
from argrectsizer.power import PowerError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
GEAR = HERE / "cases" / "power" / "gear_t20.patch"
FREQ = 900e6
AMPLITUDE = 0.65
PERIOD = 1 / FREQ
LOADS = {"1p": ["c1 rf 0 1p"], "10k": ["r1 rf 0 10k"], "0.65p||15k": ["c1 rf 0 0.65p", "r1 rf 0 15k"]}
WINDOW = {"freq": "900000000", "start_period": "5", "periods": "20", "load_ohm": "400000"}


def reading(name, folder):
    # run one load through the check deck and read it with the sense check
    ngspice.run(power.check_deck(LOADS[name], FREQ, AMPLITUDE), folder, usage=())
    window = power.read_window(folder / power.WINDOW_FILE)
    record = power.read_record(folder / power.RECORD_FILE)
    samples = (record.time, record.vrf, record.irf, window.start, window.stop)
    pin_w = power.average(*samples)
    pin_fft_w = power.fundamental(*samples, window.freq)
    v1, i1 = power.phasors(*samples, window.freq)
    power.check_sense(pin_w, 0.5 * abs(v1) * abs(i1))
    return pin_w, pin_fft_w


def sine(harmonic=0.0, ohm=10e3, periods=30, seed=1):
    # steps of T/80 to T/40 at random, a resistive load and an optional second harmonic on v
    steps = np.random.default_rng(seed).uniform(PERIOD / 80, PERIOD / 40, size=periods * 80)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[: np.searchsorted(time, periods * PERIOD) + 1]
    phase = 2 * np.pi * FREQ * time
    second = AMPLITUDE * np.sqrt(harmonic / (1 - harmonic))
    v = AMPLITUDE * np.sin(phase) + second * np.sin(2 * phase)
    return time, v, -v / ohm


def write_window(folder, **values):
    text = "".join(f"{name} {value}\n" for name, value in {**WINDOW, **values}.items())
    (folder / power.WINDOW_FILE).write_text(text)


def write_record(folder, time, v, i, vout=None, names=power.COLUMNS):
    vout = np.full_like(time, 1.2) if vout is None else vout
    rows = [" ".join(f"{value: .10e}" for value in row) for row in zip(time, v, i, vout)]
    (folder / power.RECORD_FILE).write_text(" " + " ".join(names) + "\n" + "".join(f" {row}\n" for row in rows))


def bench(folder, harmonic=0.0, swapped=False):
    time, v, i = sine(harmonic)
    folder.mkdir(parents=True, exist_ok=True)
    write_window(folder)
    write_record(folder, time, v, -i if swapped else i)
    return folder


def test_lone_capacitor(tmp_path):
    pin_w, pin_fft_w = reading("1p", tmp_path)
    print(f"1p reads {pin_w * 1e6:.4g} uW, fundamental {pin_fft_w * 1e6:.4g} uW")
    assert abs(pin_w) < 0.1e-6
    assert abs(pin_fft_w) < 0.1e-6


@pytest.mark.parametrize("name, expected_w", [("10k", 0.65 ** 2 / 2 / 10e3), ("0.65p||15k", 0.65 ** 2 / 2 / 15e3)])
def test_resistive_load(tmp_path, name, expected_w):
    pin_w, pin_fft_w = reading(name, tmp_path)
    print(f"{name} reads {pin_w * 1e6:.4g} uW, fundamental {pin_fft_w * 1e6:.4g} uW")
    assert pin_w == pytest.approx(expected_w, rel=0.01)
    assert pin_fft_w == pytest.approx(pin_w, rel=0.02)
    assert power.measure(tmp_path).pin_w == pin_w


def test_hand_calculated_record(tmp_path):
    time, v, i = sine()
    start, stop = 5 * PERIOD, 25 * PERIOD
    expected_w = 0.65 ** 2 / 2 / 10e3
    assert power.average(time, v, i, start, stop) == pytest.approx(expected_w, rel=1e-3)
    assert power.fundamental(time, v, i, start, stop, FREQ) == pytest.approx(expected_w, rel=1e-3)

    # the same through the files, with VOUT held at 1.2 V into 400 kOhm
    result = power.measure(bench(tmp_path))
    assert result.pin_w == pytest.approx(expected_w, rel=1e-3)
    assert result.vout_v == pytest.approx(1.2)
    assert result.pout_w == pytest.approx(1.2 ** 2 / 400e3)
    assert result.pce_pct == pytest.approx(100 * 1.2 ** 2 / 400e3 / expected_w, rel=1e-3)


def test_swapped_current_sense(tmp_path):
    with pytest.raises(PowerError, match=r"steady\.rf: input power -21\.1\d* uW .* current sense irf is swapped$"):
        power.measure(bench(tmp_path, swapped=True))


@pytest.mark.parametrize("sign", [1, -1])
def test_capacitor_of_either_sign_passes_the_sense_check(sign):
    time, v, _ = sine()
    i = -sign * 1e-12 * np.gradient(v, time)
    start, stop = 5 * PERIOD, 25 * PERIOD
    v1, i1 = power.phasors(time, v, i, start, stop, FREQ)
    apparent_w = 0.5 * abs(v1) * abs(i1)
    for pin_w in (power.average(time, v, i, start, stop), power.fundamental(time, v, i, start, stop, FREQ)):
        assert abs(pin_w) < 1e-4 * apparent_w
        power.check_sense(pin_w, apparent_w)


@pytest.mark.parametrize("harmonic, passes", [(0.018, True), (0.025, False)])
def test_fundamental_against_average(tmp_path, harmonic, passes):
    # The harmonic's power shows in the average alone, a share of about harmonic of the whole
    bench(tmp_path, harmonic)
    if passes:
        result = power.measure(tmp_path)
        assert result.pin_fft_w == pytest.approx(result.pin_w * (1 - harmonic), rel=1e-3)
    else:
        with pytest.raises(PowerError, match=r"fundamental 21\.1\d* uW differs from the average 21\.6\d* uW by more than 2%"):
            power.measure(tmp_path)


def test_window_of_part_periods(tmp_path):
    write_window(tmp_path, periods="20.5")
    with pytest.raises(PowerError, match=r"steady\.window: line 3: periods '20\.5' is not an integer$"):
        power.read_window(tmp_path / power.WINDOW_FILE)
    time, v, i = sine()
    with pytest.raises(PowerError, match=r"window of 20\.5 periods is not a whole number of periods"):
        power.fundamental(time, v, i, 5 * PERIOD, 25.5 * PERIOD, FREQ)


@pytest.mark.parametrize("first, last", [(6, 30), (0, 24)])
def test_record_short_of_the_window(tmp_path, first, last):
    time, v, i = sine()
    keep = (time >= first * PERIOD) & (time <= last * PERIOD)
    write_window(tmp_path)
    write_record(tmp_path, time[keep], v[keep], i[keep])
    with pytest.raises(PowerError, match=r"steady\.rf: record runs from .* does not cover the window"):
        power.measure(tmp_path)


def replace_line(number, text):
    def edit(lines):
        lines[number] = text
        return lines
    return edit


@pytest.mark.parametrize("name, edit, message", [
    pytest.param("steady.window", None, r"missing", id="window missing"),
    pytest.param("steady.window", lambda lines: [], r"empty", id="window empty"),
    pytest.param("steady.window", replace_line(0, "freq 9e8x"), r"line 1: freq: '9e8x' is not a finite number",
                 id="window garbled"),
    pytest.param("steady.window", replace_line(0, "freq inf"), r"line 1: freq: 'inf' is not a finite number",
                 id="window infinite"),
    pytest.param("steady.window", replace_line(0, "start_period 5"), r"line 2: start_period given twice",
                 id="window duplicate"),
    pytest.param("steady.window", replace_line(0, "frequency 900000000"), r"line 1: unknown name 'frequency'",
                 id="window unknown"),
    pytest.param("steady.window", lambda lines: lines[1:], r"freq missing", id="window name missing"),
    pytest.param("steady.window", replace_line(3, "load_ohm 0"), r"load_ohm 0 is not positive", id="window zero load"),
    pytest.param("steady.rf", None, r"missing", id="record missing"),
    pytest.param("steady.rf", lambda lines: [""], r"empty", id="record empty"),
    pytest.param("steady.rf", replace_line(3, " 1.2.3e-10 0.1 0.1 1.2"),
                 r"line 4: time: '1\.2\.3e-10' is not a finite number", id="record garbled"),
    pytest.param("steady.rf", replace_line(3, " 1e-10 nan 0.1 1.2"), r"line 4: vrf: 'nan' is not a finite number",
                 id="record nan"),
    pytest.param("steady.rf", replace_line(0, " time vrf irf"),
                 r"line 1: columns time vrf irf, expected time vrf irf vout", id="record column missing"),
    pytest.param("steady.rf", replace_line(0, " time vrf i(vrf) vout"),
                 r"line 1: columns time vrf i\(vrf\) vout, expected time vrf irf vout", id="record column wrong"),
    pytest.param("steady.rf", replace_line(3, " 1e-10 0.1 0.1"), r"line 4: 3 values, expected 4", id="record short row"),
    pytest.param("steady.rf", replace_line(3, " 1e-15 0.1 0.1 1.2"), r"line 4: time does not increase",
                 id="record time backward"),
])
def test_bad_file(tmp_path, name, edit, message):
    path = bench(tmp_path) / name
    if edit is None:
        path.unlink()
    else:
        path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(PowerError, match=rf"^{tmp_path}/{name}: {message}$") as caught:
        power.measure(tmp_path)
    assert "\n" not in str(caught.value)


def command(folder):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    return subprocess.run([sys.executable, "-m", "argrectsizer.power", str(folder)], env=environment,
                          capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    done = command(bench(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["pin_uw", "pin_fft_uw", "pce"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert figures["pin_uw"] == pytest.approx(21.125, rel=1e-3)
    assert figures["pce"] == pytest.approx(100 * 1.2 ** 2 / 400e3 / 21.125e-6, rel=1e-3)


@pytest.mark.parametrize("break_folder", [lambda folder: (folder / power.RECORD_FILE).unlink(),
                                          lambda folder: shutil.rmtree(folder)], ids=["no record", "no folder"])
def test_command_fails_without_figures(tmp_path, break_folder):
    folder = bench(tmp_path / "run")
    break_folder(folder)
    done = command(folder)
    assert done.returncode == 1
    assert done.stdout.startswith("power: ") and len(done.stdout.splitlines()) == 1
    assert " = " not in done.stdout


def test_crash_is_a_failure(monkeypatch, capsys, tmp_path):
    def crash(folder):
        raise ZeroDivisionError("float division by zero")
    monkeypatch.setattr(power, "measure", crash)
    assert power.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == "power: internal error, ZeroDivisionError: float division by zero\n"


def test_gear_patch_breaks_the_bounds(tmp_path):
    # plant gear in a copy of the sources and read every load through it
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["patch", "-s", "-p1", "-i", str(GEAR)], cwd=copy, check=True)
    assert 'METHOD = "gear"' in (copy / "src" / "argrectsizer" / "simulation.py").read_text()
    environment = {**os.environ, "PYTHONPATH": str(copy / "src")}
    done = subprocess.run([sys.executable, __file__, str(tmp_path / "runs")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # check that the copy was the one read, then that the bounds above would fail
    lines = done.stdout.splitlines()
    assert lines[0] == f"module {copy / 'src' / 'argrectsizer' / 'power.py'}"
    readings = {name: float(pin_uw) for name, pin_uw, _ in (line.rsplit(" ", 2) for line in lines[1:])}
    print("under gear: " + ", ".join(f"{name} reads {pin_uw:.4g} uW" for name, pin_uw in readings.items()))
    assert readings.keys() == LOADS.keys()
    assert abs(readings["1p"]) > 0.1


if __name__ == "__main__":
    # read every load with whichever argrectsizer is first on the path
    print(f"module {power.__file__}", flush=True)
    for load in LOADS:
        pin_w, pin_fft_w = reading(load, Path(sys.argv[1]) / load)
        print(load, f"{pin_w * 1e6:.6g}", f"{pin_fft_w * 1e6:.6g}", flush=True)

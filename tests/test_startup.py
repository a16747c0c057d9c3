"""Start-up time of the tran bench"""

import math

import numpy as np
import pytest

from argrectsizer import startup
from argrectsizer.startup import Final, StartupError

FREQ = 900e6
# 45000 periods of 900 MHz are exactly 50 us
FINAL = Final(vfinal=1.8, fraction=0.9, freq=FREQ, periods=45000)
LEVEL = 1.62


def ramp(cross_s, stop_s, points=2001):
    """VOUT rising straight from 0 V through the level at cross_s."""
    time = np.linspace(0.0, stop_s, points)
    return time, LEVEL * time / cross_s


def test_limit_is_the_periods_that_cover_50_us():
    assert startup.limit_periods(900e6) == 45000
    assert startup.limit_periods(2.4e9) == 120000
    assert startup.limit_periods(1e6 + 1) == 51
    with pytest.raises(StartupError):
        startup.limit_periods(-9e8)


def test_a_crossing_just_before_50_us_is_the_figure():
    time, vout = ramp(49.999e-6, 50e-6)
    print(f"crossing at {startup.t90(time, vout, FINAL) * 1e6:.4f} us")
    assert startup.t90(time, vout, FINAL) == pytest.approx(49.999e-6, rel=1e-9)


def test_a_crossing_just_after_50_us_fails():
    time, vout = ramp(50.001e-6, 50.002e-6)
    with pytest.raises(StartupError, match="within 45000 periods"):
        startup.t90(time, vout, FINAL)


def test_the_crossing_is_linear_between_samples():
    assert startup.crossing([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], 1.62) == pytest.approx(1.62e-6)


def test_the_first_crossing_is_the_figure_after_a_dip():
    # VOUT crosses the level at 2 us, dips below it and crosses again at 4 us; t90 is the first crossing, because
    # row t90 asks when VOUT first reaches 90 % of its final value
    time = np.array([0.0, 2e-6, 3e-6, 4e-6, 5e-6])
    vout = np.array([0.0, LEVEL, LEVEL - 0.05, LEVEL, 1.8])
    assert startup.t90(time, vout, FINAL) == pytest.approx(2e-6)


@pytest.mark.parametrize("vfinal, crosses", [(1.8 / 0.9 * 0.9999, True), (1.8 / 0.9 * 1.0001, False)])
def test_a_final_value_just_below_and_above_the_level_reached(vfinal, crosses):
    # the run reaches 1.8 V at most, so a final value whose 90 % lies just above that has no crossing
    time = np.linspace(0, 10e-6, 101)
    vout = 1.8 * (1 - np.exp(-time / 1e-6))
    vout[-1] = 1.8
    final = Final(vfinal, 0.9, FREQ, 45000)
    if crosses:
        assert startup.t90(time, vout, final) <= 10e-6
    else:
        with pytest.raises(StartupError, match="never"):
            startup.t90(time, vout, final)


@pytest.mark.parametrize("time, vout", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1e-6], [0.0]),
    ([0.0, 1e-6, 1e-6], [0.0, 1.0, 2.0]),
    ([0.0, 2e-6, 1e-6], [0.0, 1.0, 2.0]),
    ([0.0, 1e-6], [0.0, math.nan]),
])
def test_a_garbled_waveform_fails(time, vout):
    with pytest.raises(StartupError):
        startup.crossing(time, vout, LEVEL)


# the files of a run


def write_run(folder, lines=None, final=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / startup.FINAL_FILE).write_text(final if final is not None else
                                             "vfinal 1.8\nfraction 0.9\nfreq 900000000\nperiods 45000\n")
    if lines is None:
        lines = [f" {t:.6e}  {v:.6e}" for t, v in ((0.0, 0.0), (1e-6, 1.0), (2e-6, 1.7))]
    (folder / startup.WAVE_FILE).write_text(" time v(vout)\n" + "\n".join(lines) + "\n")
    return folder


def test_the_post_script_prints_t90(tmp_path, capsys):
    assert startup.main([str(write_run(tmp_path / "run"))]) == 0
    printed = capsys.readouterr().out
    assert "t90_us = 1.88571" in printed


@pytest.mark.parametrize("final", ["", "vfinal 1.8\nfraction 0.9\nfreq 900000000\n",
                                   "vfinal x\nfraction 0.9\nfreq 900000000\nperiods 45000\n",
                                   "vfinal 1.8\nvfinal 1.8\nfraction 0.9\nfreq 900000000\nperiods 45000\n",
                                   "vfinal 1.8\nfraction 1.5\nfreq 900000000\nperiods 45000\n"])
def test_a_garbled_final_file_fails(tmp_path, capsys, final):
    assert startup.main([str(write_run(tmp_path / "run", final=final))]) == 1
    assert "t90_us" not in capsys.readouterr().out


@pytest.mark.parametrize("lines", [[], [" 0 0", " 1e-6 x"], [" 0 0 0", " 1e-6 1"]])
def test_a_garbled_waveform_file_fails(tmp_path, capsys, lines):
    assert startup.main([str(write_run(tmp_path / "run", lines=lines))]) == 1
    assert "t90_us" not in capsys.readouterr().out


def test_a_missing_waveform_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run")
    (folder / startup.WAVE_FILE).unlink()
    assert startup.main([str(folder)]) == 1
    assert "missing" in capsys.readouterr().out


def test_a_run_without_a_crossing_prints_no_t90(tmp_path, capsys):
    folder = write_run(tmp_path / "run", lines=[" 0 0", " 5e-05 1.6"])
    assert startup.main([str(folder)]) == 1
    printed = capsys.readouterr().out
    assert "t90_us" not in printed and "never 1.6200 V" in printed


# the comparison with a run to the end


def settling(tau, stop, settled=1.8, points=20001):
    time = np.linspace(0, stop, points)
    return time, settled * (1 - np.exp(-time / tau))


def test_agree_passes_a_run_that_matches():
    time, vout = settling(1e-6, 20e-6)
    own = startup.agree(math.log(10) * 1.0, 1.8, time, vout, 1.8)
    assert own == pytest.approx(math.log(10), rel=1e-3)


@pytest.mark.parametrize("vfinal, passes", [(1.8049, True), (1.8051, False), (1.7951, True), (1.7949, False)])
def test_agree_holds_vfinal_within_5_mv(vfinal, passes):
    time, vout = settling(1e-6, 20e-6)
    if passes:
        startup.agree(math.log(10), vfinal, time, vout, 1.8)
    else:
        with pytest.raises(StartupError, match="mV"):
            startup.agree(math.log(10), vfinal, time, vout, 1.8)


@pytest.mark.parametrize("share, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_agree_holds_the_crossing_within_2_percent(share, passes):
    time, vout = settling(1e-6, 20e-6)
    if passes:
        startup.agree(math.log(10) * share, 1.8, time, vout, 1.8)
    else:
        with pytest.raises(StartupError, match="2 %"):
            startup.agree(math.log(10) * share, 1.8, time, vout, 1.8)


def test_agree_needs_a_run_five_times_t90():
    time, vout = settling(1e-6, 11e-6)
    with pytest.raises(StartupError, match="under 5 times t90"):
        startup.agree(math.log(10), 1.8, time, vout, 1.8)

"""Settling rules of the steady and from-zero decks on a cell of known answer"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from argrectsizer import bench, corners, design, ngspice, power
from argrectsizer.bench import BenchError

SMALL = "designs/sizes/size_gb_n2_w10.json"
THEVENIN = Path(__file__).parent / "cases" / "steady" / "thevenin.spice"
BEYOND_REACH = Path(__file__).parent / "cases" / "steady" / "beyond_reach.spice"
VOUT = 2.0
PIN_UW = 0.65 ** 2 / 2 / 10e3 * 1e6


def synthetic():
    """The small design without its deep n-well, because the synthetic cells have no wells to put junctions on."""
    return replace(design.load(SMALL), variant="trad")


def windows(folder, word="held"):
    return len(re.findall(rf"^{word} window", (Path(folder) / "run.log").read_text(), re.M))


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    print("running steady on the Thevenin cell", flush=True)
    row = bench.run_steady(synthetic(), THEVENIN, corners.corner("tt", 27), folder)
    return row, folder


def test_held_run_finds_the_known_output(held):
    row, folder = held
    # the secant stops within 0.3 % of the 5 uA load current, 2 mV on the slope of 7.5 uA/V here
    assert row.vout == pytest.approx(VOUT, abs=2e-3)
    assert abs(row.drift_mv) <= bench.DRIFT_MV
    assert row.pin_uw == pytest.approx(PIN_UW, rel=2e-3)
    assert row.pce == pytest.approx(100 * row.vout ** 2 / 400e3 / (row.pin_uw * 1e-6), rel=1e-3)
    assert "Using KLU" in (folder / "run.log").read_text()


def test_held_run_extrapolates_the_slow_inner_node(held):
    # the inner node settles at about 0.7 a window, so the secant steps on extrapolated currents
    log = (held[1] / "run.log").read_text()
    ratios = [float(match) for match in re.findall(r"^extrapolated \S+ A at ratio (\S+)", log, re.M)]
    assert ratios and all(0.5 < ratio < bench.MAX_RATIO for ratio in ratios)


def test_held_run_one_window_short_of_its_need_prints_no_vout(held, tmp_path, monkeypatch):
    needed = windows(held[1])
    monkeypatch.setattr(bench, "MAX_WINDOWS", needed - 1)
    print(f"running steady on the Thevenin cell with {needed - 1} windows", flush=True)
    with pytest.raises(BenchError, match="no vout printed"):
        bench.run_steady(synthetic(), THEVENIN, corners.corner("tt", 27), tmp_path / "short")
    assert f"did not settle on VOUT / load within {needed - 1} windows" in (tmp_path / "short" / "run.log").read_text()


def test_held_run_at_its_need_prints_vout(held, tmp_path, monkeypatch):
    needed = windows(held[1])
    monkeypatch.setattr(bench, "MAX_WINDOWS", needed)
    row = bench.run_steady(synthetic(), THEVENIN, corners.corner("tt", 27), tmp_path / "exact")
    assert row.vout == pytest.approx(held[0].vout, abs=1e-6)


def at_band(freq):
    moved = synthetic()
    return replace(moved, request=dict(moved.request, freq=freq))


@pytest.fixture(scope="module")
def held24(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held24")
    print("running steady on the Thevenin cell at 2.4 GHz", flush=True)
    row = bench.run_steady(at_band("2.4g"), THEVENIN, corners.corner("tt", 27), folder)
    return row, folder


def test_held_run_at_2_4_ghz_takes_the_windows_of_900_mhz(held, held24):
    # the inner node settles in us, and a window of 720 periods at 2.4 GHz lasts as long as one of 270 at 900 MHz,
    # so the held run needs the same count of windows in both bands and finds the same VOUT
    assert "let window = 720*period" in (held24[1] / "deck.sp").read_text()
    assert abs(windows(held24[1]) - windows(held[1])) <= 1
    assert held24[0].vout == pytest.approx(VOUT, abs=2e-3)


def test_held_run_at_2_4_ghz_one_window_short_of_its_need_prints_no_vout(held24, tmp_path, monkeypatch):
    needed = windows(held24[1])
    monkeypatch.setattr(bench, "MAX_WINDOWS", needed - 1)
    print(f"running steady on the Thevenin cell at 2.4 GHz with {needed - 1} windows", flush=True)
    with pytest.raises(BenchError, match="no vout printed"):
        bench.run_steady(at_band("2.4g"), THEVENIN, corners.corner("tt", 27), tmp_path / "short")
    monkeypatch.setattr(bench, "MAX_WINDOWS", needed)
    row = bench.run_steady(at_band("2.4g"), THEVENIN, corners.corner("tt", 27), tmp_path / "exact")
    assert row.vout == pytest.approx(held24[0].vout, abs=1e-6)


def test_held_voltage_beyond_reach_steps_down(tmp_path):
    # held at 1.2 V the cell delivers a falling nA, which never settles by either rule
    print("running steady on a cell that can't reach 1.2 V", flush=True)
    row = bench.run_steady(synthetic(), BEYOND_REACH, corners.corner("tt", 27), tmp_path)
    log = (tmp_path / "run.log").read_text()
    assert "falling far below the target at 1.2 V" in log
    # the step down comes right after the last window of the rule
    assert f"held window {bench.STUCK_WINDOWS} at 1.2 V" in log
    assert f"held window {bench.STUCK_WINDOWS + 1} at 1.2 V" not in log
    assert row.vout == pytest.approx(1.2 * 400 / 1400, abs=1e-3)


@pytest.mark.parametrize("open_v, stuck", [(1.38, True), (1.43, False)])
def test_falling_current_steps_down_only_below_a_tenth_of_the_target(tmp_path, monkeypatch, open_v, stuck):
    # held at 1.2 V the current falls by about 1 % a window from 0.28 uA or 0.33 uA, against 0.3 uA
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f"* falling cell\n.subckt size_gb_n2_w10 RF VOUT VSS\nrin RF VSS 10k\n"
                       f"vopen open VSS exp({open_v + 0.1:g} {open_v:g} 0 30u 1 1)\nrout open VOUT 1meg\n.ends\n")
    monkeypatch.setattr(bench, "MAX_WINDOWS", bench.STUCK_WINDOWS + 2)
    try:
        bench.run_steady(synthetic(), netlist, corners.corner("tt", 27), tmp_path / "run")
    except BenchError:
        pass
    log = (tmp_path / "run" / "run.log").read_text()
    assert ("falling far below the target at 1.2 V" in log) == stuck
    assert (f"held window {bench.STUCK_WINDOWS + 1} at 1.2 V" in log) != stuck


def zero(tmp_path, periods, least):
    header = corners.header(corners.corner("tt", 27), "from zero") + f'.include "{THEVENIN.resolve()}"\n'
    deck = bench.from_zero(synthetic(), periods, header, least=least)
    return ngspice.run(deck, tmp_path, usage=())


def test_run_from_zero_stops_once_two_windows_agree(tmp_path):
    print("running the Thevenin cell from zero", flush=True)
    result = zero(tmp_path, 270 * 100, 270 * 2)
    log = (tmp_path / "run.log").read_text()
    averages = [float(match) for match in re.findall(r"^zero window \d+ ends at \S+ s: VOUT (\S+) V", log, re.M)]
    assert abs(averages[-1] - averages[-2]) <= bench.ZERO_SETTLE_MV * 1e-3
    assert all(abs(later - earlier) > bench.ZERO_SETTLE_MV * 1e-3 for earlier, later in zip(averages[:-2], averages[1:-1]))
    assert result.figure("vout") == pytest.approx(averages[-1], abs=1e-5)
    assert result.figure("vout") == pytest.approx(VOUT, abs=2e-3)
    assert power.measure(tmp_path).pin_w * 1e6 == pytest.approx(PIN_UW, rel=2e-3)


def test_run_from_zero_keeps_its_least_length(tmp_path):
    # two windows agree within 0.2 mV after about 60 windows here
    zero(tmp_path, 270 * 90, 270 * 80)
    assert windows(tmp_path, "zero") == 80


def test_run_from_zero_that_does_not_settle_prints_no_vout(tmp_path):
    result = zero(tmp_path, 270 * 3, 270 * 2)
    assert "vout" not in result.figures
    assert "VOUT did not settle within 3 windows" in (tmp_path / "run.log").read_text()

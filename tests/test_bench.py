"""Steady bench"""

import csv

import pytest

from argrectsizer import bench, corners, design, ngspice, wells
from argrectsizer import netlist as schematic
from argrectsizer.bench import BenchError

REFERENCE = "designs/rect900_gb.json"
SMALL = "designs/sizes/size_gb_n2_w10.json"


@pytest.fixture(scope="module")
def deck():
    return bench.steady(design.load(REFERENCE))


def test_deck_names_only_the_ports_and_its_junction_nodes(deck):
    nets, probes, charged = bench.named_nets(deck)
    assert nets == {"rf", "vout", "0", "held"}
    junction_nodes = {node for _, nodes in wells.junction_lines(deck) for node in nodes}
    assert probes <= {"rf", "vout", "held"} | junction_nodes and not charged
    assert bench.foreign_nets(deck) == []


@pytest.mark.parametrize("extra", ["* probe\n.control\nsave v(xdut.a3__cc3_1)\n.endc\n", ".ic v(xdut.v1)=0.5\n",
                                   ".nodeset v(a2)=0.3\n", "rprobe xdut.a1 0 1e12\n", "cextra vout a3 1f\n"])
def test_deck_naming_an_inner_net_fails(deck, extra):
    planted = deck.replace(".end\n", extra + ".end\n")
    assert bench.foreign_nets(planted) != []


def test_deck_with_an_unknown_element_fails(deck):
    with pytest.raises(BenchError, match="element"):
        bench.named_nets(deck.replace(".end\n", "d1 vout 0 dmod\n.end\n"))


def test_deck_settings(deck):
    lines = [line.strip() for line in deck.splitlines()]
    assert lines[0].startswith("* steady: rect900_gb")
    assert ".options method=trap klu" in lines
    # T/20 at 900 MHz, both as the print step and the largest step
    period = 1 / 900e6
    assert f"let step = {period / 20:.9g}" in lines
    # from every node at 0 V, never from an operating point
    assert "tran $&step $&limit 0 $&step uic" in lines
    assert f"let window = {bench.WINDOW_PERIODS}*period" in lines
    assert "vhold held 0 dc {vdd}" in lines and "rhold held vout 1000" in lines
    assert "cload vout 0 1e-11" in lines and "alter rload = 400000" in lines


def test_first_step_follows_the_stage_count():
    # 2 n diodes of 1.2 kT/q for each e-fold of current
    # the reference has 5 stages, so 10 diodes
    assert bench.first_slope(design.load(REFERENCE)) == pytest.approx(10 * 1.2 * 0.02585)
    assert bench.first_slope(design.load(SMALL)) == pytest.approx(4 * 1.2 * 0.02585)
    assert "let move = gap*0.3102" in bench.steady(design.load(REFERENCE))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.run_steady(design.load(SMALL), tmp_path / "none.spice", corners.corner("tt", 27), tmp_path / "run")


def test_unsettled_run_prints_no_vout(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(schematic.render(design.load(SMALL)))
    result = ngspice.Result(tmp_path, 0, 1.0, {"drift_mv": 2.5})
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **options: result)
    with pytest.raises(BenchError, match="no vout printed, VOUT moved by 2.500 mV"):
        bench.run_steady(design.load(SMALL), netlist, corners.corner("tt", 27), tmp_path / "run")


def test_held_run_on_a_small_cell(tmp_path):
    # two stages settle in a few windows; the chain of deck, power and figures is the one signoff runs
    small = design.load(SMALL)
    schematic = tmp_path / "cell.spice"
    from argrectsizer import netlist
    schematic.write_text(netlist.render(small))
    print("running steady on size_gb_n2_w10 at tt 27 C", flush=True)
    row = bench.run_steady(small, schematic, corners.corner("tt", 27), tmp_path / "run")
    assert abs(row.drift_mv) <= bench.DRIFT_MV
    assert 0.3 < row.vout < 4 * 0.65
    assert row.pin_fft_uw == pytest.approx(row.pin_uw, rel=0.02)
    assert row.pce == pytest.approx(100 * row.vout ** 2 / 400e3 / (row.pin_uw * 1e-6), rel=1e-3)

    # the table and the CSV carry the same figures
    bench.write_csv(tmp_path / "steady.csv", [row])
    with (tmp_path / "steady.csv").open() as file:
        written = list(csv.DictReader(file))
    assert written[0]["vout_v"] == f"{row.vout:.4f}" and f"{row.pce:.2f}" in bench.table([row])


def test_run_from_zero_names_only_the_ports():
    deck = bench.from_zero(design.load(REFERENCE), 54000, least=27000)
    assert bench.foreign_nets(deck, own=()) == []
    assert "tran $&step $&limit 0 $&step uic" in deck and "let limit = 200*window" in deck
    assert "let least = 100" in deck and "if abs(vavg - last) <= 0.2e-3" in deck
    assert "rload vout 0 400000" in deck and ".ic" not in deck and ".options method=trap klu" in deck


@pytest.mark.parametrize("periods", [539, 540 + 269, 1000.0, "54000", True, 270])
def test_run_from_zero_refuses_a_length(periods):
    with pytest.raises(BenchError, match="periods"):
        bench.from_zero(design.load(REFERENCE), periods)


def test_run_from_zero_refuses_a_least_past_its_length():
    bench.from_zero(design.load(REFERENCE), 2700, least=2700)
    with pytest.raises(BenchError, match="least: 2970 periods is longer than the run of 2700"):
        bench.from_zero(design.load(REFERENCE), 2700, least=2970)


# the request sets the runs


def with_request(path, **fields):
    built = design.load(path)
    built.request = {**built.request, **fields}
    return design.from_dict(design.to_dict(built))


def test_deck_takes_the_amplitude_and_frequency_of_the_request():
    deck = bench.steady(with_request(SMALL, amplitude="0.55", freq="2.4g", cload="5p", load="600k"))
    lines = [line.strip() for line in deck.splitlines()]
    assert f"vrf rf 0 sin(0 0.55 {2.4e9:.9g})" in lines
    assert f"let step = {1 / 2.4e9 / 20:.9g}" in lines
    assert "cload vout 0 5e-12" in lines and "alter rload = 600000" in lines
    assert "sin(0 0.65 " not in deck
    zero = bench.from_zero(with_request(SMALL, amplitude="0.55"), 540)
    assert "vrf rf 0 sin(0 0.55 900000000)" in zero


def test_own_run_holds_the_target_of_the_request(tmp_path, monkeypatch):
    # the tool's own corner deck starts the hold at the request's target, not at the limits file's vdd
    netlist = tmp_path / "cell.spice"
    netlist.write_text(schematic.render(design.load(SMALL)))
    decks = []

    def run(deck, folder, **options):
        decks.append(deck)
        raise ngspice.NgspiceError("stopped by the test")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.NgspiceError):
        bench.run_steady(with_request(SMALL, vout="1.5"), netlist, corners.corner("tt", 27), tmp_path / "run")
    assert "\n.param vdd=1.5\n" in decks[0] and ".param vdd=1.2" not in decks[0]


# the reduced netlist of the design file as it stands


def test_netlist_of_the_design_as_it_stands_passes(tmp_path):
    built = design.load(SMALL)
    path = schematic.write(built, tmp_path / "cell.spice")
    bench.check_source(built, path)


def test_netlist_of_an_edited_capacitor_is_refused(tmp_path):
    built = design.load(SMALL)
    path = schematic.write(built, tmp_path / "cell.spice")
    built.capacitor("cc1").w_um += 1.0
    with pytest.raises(BenchError, match=r"cell\.spice: made from another design file than size_gb_n2_w10's"):
        bench.check_source(built, path)


def test_netlist_without_a_hash_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(line for line in schematic.render(design.load(SMALL)).splitlines()
                              if not line.startswith("* design sha256")))
    with pytest.raises(BenchError, match="carries no design hash"):
        bench.check_source(design.load(SMALL), path)
    with pytest.raises(BenchError, match="can't read"):
        bench.check_source(design.load(SMALL), tmp_path / "none.spice")


# tran


def test_tran_deck_names_only_the_ports_and_its_junction_nodes():
    deck = bench.tran(design.load(REFERENCE))
    nets, probes, charged = bench.named_nets(deck)
    assert nets == {"rf", "vout", "0", "held"} and not charged
    assert bench.foreign_nets(deck) == []


def test_tran_deck_settings():
    deck = bench.tran(design.load(REFERENCE))
    lines = [line.strip() for line in deck.splitlines()]
    assert lines[0].startswith("* tran: rect900_gb from zero") and ".options method=trap klu" in lines
    # the held secant of steady first, then a run from zero with the real load that stops at 90 %
    assert "tran $&step $&limit 0 $&step uic" in lines and "tran $&step $&zero_limit 0 $&step uic" in lines
    assert "alter rhold = 1e15" in lines and "alter rload = 400000" in lines
    assert "let level = 0.9*vfinal" in lines and "let stop_level = level + 0.001" in lines
    assert "stop when v(vout) > $stop_level" in lines
    # 45000 periods of 900 MHz cover row t90's 50 us, and no initial condition sets an inner net
    assert "let zero_limit = 45000*period" in lines and ".ic" not in deck
    assert "print vfinal" in lines and "wrdata tran.vout v(vout)" in lines


def test_tran_prints_no_figure_without_a_final_value(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(schematic.render(design.load(SMALL)))
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **options: ngspice.Result(tmp_path, 0, 1.0, {}))
    with pytest.raises(BenchError, match="no vfinal printed"):
        bench.run_tran(design.load(SMALL), netlist, corners.corner("tt", 27), tmp_path / "run")


def test_tran_on_a_small_cell(tmp_path):
    # two stages on their schematic: the held final value, the run from zero and its crossing
    small = design.load(SMALL)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(schematic.render(small))
    print("running tran on size_gb_n2_w10 at tt 27 C", flush=True)
    row = bench.run_tran(small, netlist, corners.corner("tt", 27), tmp_path / "run")
    print(f"t90 {row.t90_us:.4f} us, vfinal {row.vfinal:.4f} V, wells {row.pw_fwd_mv} mV {row.pw_fwd_ua} uA")
    assert 0 < row.t90_us < 50 and 0.3 < row.vfinal < 4 * 0.65
    assert row.pw_fwd_mv is not None and row.pw_fwd_ua is not None

    # the run from zero started at 0 V and stopped just past the stop level, 1 mV above the level (to the six
    # printed digits of vfinal)
    from argrectsizer import startup
    time, vout = startup.read_wave(tmp_path / "run" / startup.WAVE_FILE)
    assert time[0] < 1 / 900e6 / 20 and abs(vout[0]) < 1e-3
    stop = 0.9 * row.vfinal + 1e-3
    assert vout[-1] >= stop - 1e-5 and vout[-2] < stop + 1e-5
    assert vout[-1] > 0.9 * row.vfinal


def test_the_stop_level_lies_past_the_level_of_the_post_script():
    # the clean-clone run of commit 1bd7c36 at tt 27 C: vfinal 1.8715852758 V, written as 1.87159; the deck stopped
    # at its level of 1.68443 (six digits of 1.68442675) at a last sample of 1.6844309502 V, below the post
    # script's 0.9 * 1.87159 = 1.684431 V, so t90 failed with no crossing
    from argrectsizer import startup

    def six(value):
        return float(f"{value:.6g}")

    vfinal = 1.8715852758
    post_level = 0.9 * six(vfinal)
    assert six(0.9 * vfinal) < post_level
    assert six(0.9 * vfinal + startup.STOP_PAST_MV / 1e3) > post_level
    # and for any final value of a cell, the stop level lies past the post script's level by most of the margin
    for vfinal in [0.3 + 0.0123457 * k for k in range(220)]:
        past = six(0.9 * vfinal + startup.STOP_PAST_MV / 1e3) - 0.9 * six(vfinal)
        assert 0.9 * startup.STOP_PAST_MV / 1e3 < past < 1.1 * startup.STOP_PAST_MV / 1e3


# windows in any band


@pytest.mark.parametrize("freq, periods", [(900e6, 270), (2.4e9, 720), (2.45e9, 735), (866e6, 260), (450e6, 135)])
def test_a_window_covers_the_same_time_in_every_band(freq, periods):
    assert bench.window_periods(freq) == periods
    # the bound of held windows covers 30 us in every band, to a period
    assert bench.MAX_WINDOWS * periods / freq == pytest.approx(bench.MAX_WINDOWS * 270 / 900e6, abs=1 / freq * 100)


@pytest.mark.parametrize("freq", [0, -2.4e9, float("inf"), float("nan"), "2.4g", True])
def test_a_window_of_no_band_is_refused(freq):
    with pytest.raises(BenchError, match="freq"):
        bench.window_periods(freq)


def band(built, freq):
    moved = design.from_dict(design.to_dict(built))
    moved.request = dict(moved.request, freq=freq)
    return moved


def test_the_steady_deck_at_2_4_ghz_carries_the_band_and_its_step():
    deck = bench.steady(band(design.load(REFERENCE), "2.4g"))
    lines = [line.strip() for line in deck.splitlines()]
    assert "vrf rf 0 sin(0 0.65 2.4e+09)" in lines and "let freq = 2.4e+09" in lines
    assert f"let step = {1 / 2.4e9 / 20:.9g}" in lines and "let window = 720*period" in lines
    assert "let limit = 103*window" in lines
    # the deck at 900 MHz keeps its window of 270 periods
    assert "let window = 270*period" in bench.steady(design.load(REFERENCE))


def test_a_run_from_zero_at_2_4_ghz_counts_its_windows_in_that_band():
    moved = band(design.load(REFERENCE), "2.4g")
    deck = bench.from_zero(moved, 200 * 720, least=100 * 720)
    assert "let limit = 200*window" in deck and "let least = 100" in deck and "let window = 720*period" in deck
    # one period past a whole window, and a bound just past the run, are refused
    with pytest.raises(BenchError, match="720-period windows"):
        bench.from_zero(moved, 200 * 720 + 1)
    with pytest.raises(BenchError, match="longer than the run"):
        bench.from_zero(moved, 100 * 720, least=101 * 720)


def test_held_run_at_2_4_ghz_settles_on_a_small_cell(tmp_path):
    # the two stages of the held run at 2.4 GHz, with its windows of 720 periods, reach a figure
    small = band(design.load(SMALL), "2.4g")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(schematic.render(small))
    print("running steady on size_gb_n2_w10 at 2.4 GHz, tt 27 C", flush=True)
    row = bench.run_steady(small, netlist, corners.corner("tt", 27), tmp_path / "run")
    windows = (tmp_path / "run" / "run.log").read_text().count("held window")
    print(f"VOUT {row.vout:.4f} V, PCE {row.pce:.2f} % after {windows} held windows")
    assert abs(row.drift_mv) <= bench.DRIFT_MV and 0.3 < row.vout < 4 * 0.65 and windows < bench.MAX_WINDOWS
    assert row.pin_fft_uw == pytest.approx(row.pin_uw, rel=0.02)

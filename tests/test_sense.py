"""Sense bench of row margin"""

import copy

import pytest

from argrectsizer import bench, design, sense
from argrectsizer.bench import BenchError
from argrectsizer.sense import SenseError

TARGET = 3e-6


def rising(crossing_mv, slope_a_mv=20e-9):
    """A held current that rises through the target at crossing_mv."""
    return lambda mv: TARGET + slope_a_mv * (mv - crossing_mv)


def falling(crossing_mv, slope_a_mv=20e-9):
    return lambda mv: TARGET - slope_a_mv * (mv - crossing_mv)


@pytest.mark.parametrize("curve", [rising, falling])
@pytest.mark.parametrize("crossing", [560.5, 713.2, 300.3, 899.7])
def test_the_final_bracket_holds_the_crossing(curve, crossing):
    found = sense.bisect(curve(crossing), 300, 900, TARGET)
    print(f"{curve.__name__} {crossing} mV: {found.low_mv} to {found.high_mv} mV in {len(found.steps)} steps")
    assert found.high_mv - found.low_mv == 1 and found.low_mv <= crossing <= found.high_mv
    assert found.steps[:2] == [(300, curve(crossing)(300)), (900, curve(crossing)(900))]


@pytest.mark.parametrize("curve", [rising, falling])
@pytest.mark.parametrize("crossing", [299.9, 900.1])
def test_a_crossing_just_outside_the_bracket_fails(curve, crossing):
    with pytest.raises(SenseError, match="no crossing between 300 and 900 mV"):
        sense.bisect(curve(crossing), 300, 900, TARGET)


def test_a_crossing_at_the_bracket_end_counts_as_inside():
    # a current exactly at the target counts as at or above it
    assert sense.bisect(rising(900.0), 300, 900, TARGET).high_mv == 900


def test_the_sense_of_the_comparison_follows_the_curve():
    # the same crossing is found on a rising and on a falling curve, never its mirror image
    up, down = sense.bisect(rising(612.4), 300, 900, TARGET), sense.bisect(falling(612.4), 300, 900, TARGET)
    assert (up.low_mv, up.high_mv) == (down.low_mv, down.high_mv) == (612, 613)


@pytest.mark.parametrize("gb, trad, margin", [(560.5, 713.5, 153.0), (713.5, 560.5, -153.0)])
def test_the_margin_is_trad_less_gb_in_either_order(gb, trad, margin):
    assert sense.margin_mv(gb, trad) == margin


@pytest.mark.parametrize("failure", ["raise", None, float("nan"), "3e-6"])
def test_a_failed_run_inside_the_search_fails_it(failure):
    def measure(mv):
        if mv == 450:
            if failure == "raise":
                raise SenseError("run at 450 mV: no held current printed")
            return failure
        return rising(560.5)(mv)

    with pytest.raises(SenseError, match="450 mV"):
        sense.bisect(measure, 300, 900, TARGET)


def test_a_curve_of_ten_volts_a_volt_off_the_grid_passes():
    # VOUT rises 10 mV for each mV of amplitude (5 stages), through 1.2 V at 0.4 mV past a grid point; the held
    # current at 1.2 V rises with it
    crossing = 561.4

    def vout(mv):
        return 1.2 + 10 * (mv - crossing) / 1000

    found = sense.bisect(lambda mv: TARGET * vout(mv) / 1.2, 300, 900, TARGET)
    assert (found.low_mv, found.high_mv) == (561, 562)
    print(f"VOUT at the ends: {vout(found.low_mv):.4f} V and {vout(found.high_mv):.4f} V")
    assert sense.straddles(vout(found.low_mv), vout(found.high_mv), 1.2)


@pytest.mark.parametrize("low, high, passes", [(1.196, 1.206, True), (1.2, 1.21, False), (1.19, 1.1999, False),
                                               (1.206, 1.196, False)])
def test_straddles_needs_the_lower_end_below_and_the_upper_at_or_above(low, high, passes):
    assert sense.straddles(low, high, 1.2) is passes


@pytest.mark.parametrize("low, high, grid", [(900, 300, 1), (300, 300, 1), (300.0, 900, 1), (300, 900, 0)])
def test_a_bad_bracket_is_refused(low, high, grid):
    with pytest.raises(SenseError):
        sense.bisect(rising(560.5), low, high, TARGET, grid)


# the deck's record, replayed


def record_of(curve, low=300, high=900):
    steps = []
    sense.bisect(lambda mv: steps.append((mv, curve(mv))) or curve(mv), low, high, TARGET)
    return steps


def test_a_replay_of_the_deck_gives_its_search():
    steps = record_of(rising(560.5))
    found = sense.replay(steps, 300, 900, TARGET)
    assert (found.low_mv, found.high_mv, found.middle_mv) == (560, 561, 560.5)


def test_a_replay_refuses_a_deck_that_searched_otherwise():
    steps = record_of(rising(560.5))
    moved = steps[:3] + [(steps[3][0] + 1, steps[3][1])] + steps[4:]
    with pytest.raises(SenseError, match="where the search asks for"):
        sense.replay(moved, 300, 900, TARGET)
    with pytest.raises(SenseError, match="record ends"):
        sense.replay(steps[:-1], 300, 900, TARGET)
    with pytest.raises(SenseError, match="past the end"):
        sense.replay(steps + [(560, TARGET)], 300, 900, TARGET)


def write_run(folder, record=None, settings=None):
    folder.mkdir(parents=True, exist_ok=True)
    if settings is None:
        settings = "low_mv 300\nhigh_mv 900\ngrid_mv 1\ntarget_a 3e-06\ncells gb trad\n"
    (folder / sense.SETTINGS_FILE).write_text(settings)
    if record is None:
        lines = [f"gb {mv} {value:.9g} 5" for mv, value in record_of(rising(560.5))]
        lines += [f"trad {mv} {value:.9g} 5" for mv, value in record_of(rising(713.5))]
        record = "cell amplitude_mv held_current_a windows\n" + "\n".join(lines) + "\n"
    (folder / sense.RECORD_FILE).write_text(record)
    return folder


def test_the_post_script_prints_both_amplitudes_and_the_margin(tmp_path, capsys):
    assert sense.main([str(write_run(tmp_path / "run"))]) == 0
    printed = capsys.readouterr().out
    assert "vin_gb_mv = 560.5" in printed and "vin_trad_mv = 713.5" in printed and "margin_mv = 153" in printed
    assert "vin_gb_low_mv = 560" in printed and "vin_gb_high_mv = 561" in printed


@pytest.mark.parametrize("record", [
    "",
    "cell amplitude_mv held_current_a windows\n",
    "cell amplitude_mv held_current_a windows\ngb 300 x 5\n",
    "cell amplitude_mv held_current_a windows\ngb 300.5 1e-9 5\n",
    "cell amplitude_mv held_current_a windows\nnokit 300 1e-9 5\n",
    "amplitude held\ngb 300 1e-9 5\n",
])
def test_a_garbled_or_short_record_fails_and_prints_no_figure(tmp_path, capsys, record):
    assert sense.main([str(write_run(tmp_path / "run", record=record))]) == 1
    assert "_mv =" not in capsys.readouterr().out


def test_a_cell_without_a_crossing_prints_no_figure(tmp_path, capsys):
    lines = [f"gb {mv} {value:.9g} 5" for mv, value in record_of(rising(560.5))]
    lines += ["trad 300 1e-10 5", "trad 900 2e-6 5"]
    record = "cell amplitude_mv held_current_a windows\n" + "\n".join(lines) + "\n"
    assert sense.main([str(write_run(tmp_path / "run", record=record))]) == 1
    printed = capsys.readouterr().out
    assert "trad: no crossing between 300 and 900 mV" in printed and "_mv =" not in printed


@pytest.mark.parametrize("settings", ["", "low_mv 300\nhigh_mv 900\ngrid_mv 1\ntarget_a 3e-06\n",
                                      "low_mv 300.5\nhigh_mv 900\ngrid_mv 1\ntarget_a 3e-06\ncells gb trad\n",
                                      "low_mv 300\nlow_mv 300\nhigh_mv 900\ngrid_mv 1\ntarget_a 3e-06\ncells gb\n"])
def test_garbled_settings_fail(tmp_path, capsys, settings):
    assert sense.main([str(write_run(tmp_path / "run", settings=settings))]) == 1


def test_a_missing_folder_fails(tmp_path, capsys):
    assert sense.main([str(tmp_path / "none")]) == 1


# the two cells of the deck


GB = "designs/rect900_gb.json"
TRAD = "designs/rect900_trad.json"


def test_the_reference_twins_are_of_equal_size():
    bench.same_size(design.load(GB), design.load(TRAD))


def test_cells_that_differ_in_a_size_are_refused():
    trad = design.load(TRAD)
    wider = copy.deepcopy(trad)
    wider.devices[0].w_um += 0.5
    with pytest.raises(BenchError, match="differ in more than the variant and the body nets"):
        bench.same_size(design.load(GB), wider)

    # the deck of unequal twins runs nothing and says why, so the bench fails and prints no figure
    taller = copy.deepcopy(trad)
    taller.capacitors[1].l_um += 0.5
    deck = bench.sense(design.load(GB), taller)
    assert "echo sense: rect900_gb and rect900_trad differ in more than the variant and the body nets " \
        "(capacitors)" in deck
    assert "tran " not in deck and "sense.record" not in deck and deck.rstrip().endswith(".end")


def test_a_body_moved_to_its_source_keeps_the_size():
    gb = design.load(GB)
    moved = copy.deepcopy(gb)
    moved.devices[-1].body = moved.devices[-1].source
    bench.same_size(moved, design.load(TRAD))


def test_the_deck_names_only_its_own_nets():
    deck = bench.sense(design.load(GB), design.load(TRAD))
    own = [f"{kind}_{key}" for kind in ("rf", "vout", "held") for key in ("gb", "trad")]
    nets, _, charged = bench.named_nets(deck)
    assert not charged and nets <= set(own) | {"0"}
    assert "vhold_gb held_gb 0 dc 1.197" in deck and "rhold_gb held_gb vout_gb 1000" in deck
    assert "alter @vrf_gb[sin] = [ 0 $&volts 900000000 ]" in deck and "tran $&step $&limit 0 $&step uic" in deck
    assert "xtrad rf_trad vout_trad 0 rect900_trad" in deck and ".ic" not in deck


def test_the_cells_must_be_gate_bulk_then_traditional():
    with pytest.raises(BenchError, match="variant"):
        bench.sense(design.load(TRAD), design.load(GB))


def test_the_decks_of_unequal_twins_are_written_with_a_warning(tmp_path, capsys):
    from argrectsizer.cli import main

    # a twin with a taller storage capacitor, and the schematic standing in for the reduced netlist
    wider = design.load(TRAD)
    wider.capacitors[1].l_um += 1.0
    twin = tmp_path / "rect900_trad.json"
    design.save(wider, twin)
    assert main(["netlist", GB, "--out", str(tmp_path / "build")]) == 0
    out = tmp_path / "benches"
    assert main(["bench", GB, "--decks", str(out), "--netlist", str(tmp_path / "build" / "netlist" / "rect900_gb.spice"),
                 "--twin", str(twin)]) == 0
    printed = capsys.readouterr()
    assert "warning: rect900_gb and rect900_trad differ in more than the variant and the body nets" in printed.err
    assert "echo sense: " in (out / "sense.sp").read_text() and (out / "steady.sp").is_file()

"""Refinement study of size"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from argrectsizer import bench, corners, optimize
from argrectsizer.optimize import Candidate, Record, StudyError, Unfit, Verdict
from argrectsizer.request import Request

REQUEST = Request(load="400k", vout="1.2", freq="900e6")
NEED = 1.22
SIDE = 148.0
PCE = 20.0

# a 5-stage size in the spirit of the first cut, and one whose devices alone are wider than the square
FITS = Candidate(5, 53.58, 0.5, 4.465, 40.0, 0.35, 5.0, 0.5, True, True)
TOO_WIDE = Candidate(8, 100.0, 0.15, 0.5, 100.0, 0.15, 0.5, 0.5, True, True)


def verdict(objective, feasible=True):
    return Verdict(objective, "fs 27 C", 1.3, "fs -40 C", (-0.1, -1.0, -1.0), feasible)


def record(number, objective, junction_ua=None, state="complete", feasible=True):
    found = Record(number, f"cell_t{number:04d}", FITS, state)
    found.verdict = verdict(objective, feasible) if objective is not None else None
    found.junction_ua = junction_ua
    return found


# the worst of a table of figures


@pytest.mark.parametrize("values, key", [({"fs 27 C": 20.1, "ss 27 C": 21.5}, "fs 27 C"),
                                         ({"ss 27 C": 21.5, "fs 27 C": 20.1}, "fs 27 C"),
                                         ({"fs 27 C": 21.5, "ss 27 C": 20.1}, "ss 27 C")])
def test_worst_is_the_least_in_either_order(values, key):
    assert optimize.worst(values, "pce") == (key, values[key])


def test_worst_of_equal_values_keeps_the_first():
    assert optimize.worst({"fs 27 C": 20.0, "ss 27 C": 20.0}, "pce")[0] == "fs 27 C"


@pytest.mark.parametrize("values", [{}, {"fs 27 C": math.nan}, {"fs 27 C": None}, {"fs 27 C": "20.1"},
                                    {"fs 27 C": True}, {"fs 27 C": 20.0, "ss 27 C": math.inf}])
def test_worst_refuses_a_missing_or_garbled_figure(values):
    with pytest.raises(StudyError):
        optimize.worst(values, "pce")


# constraints and objective


def judge(vouts=None, pces=None, width=147.0, height=147.0, pce_min=PCE):
    return optimize.judge(vouts or {"fs -40 C": 1.3, "ss -40 C": 1.4}, pces or {"fs 27 C": 20.5, "ss 27 C": 21.9},
                          NEED, width, height, SIDE, pce_min)


def test_objective_is_the_worst_pce():
    found = judge(pces={"ss 27 C": 21.9, "fs 27 C": 20.5})
    assert (found.objective, found.worst_pce_point) == (20.5, "fs 27 C")
    assert judge(pces={"fs 27 C": 22.0, "ss 27 C": 20.7}).worst_pce_point == "ss 27 C"


@pytest.mark.parametrize("vouts, point", [({"fs -40 C": 1.25, "ss -40 C": 1.4}, "fs -40 C"),
                                          ({"ss -40 C": 1.4, "fs -40 C": 1.25}, "fs -40 C"),
                                          ({"fs -40 C": 1.4, "ss -40 C": 1.25}, "ss -40 C")])
def test_least_vout_is_judged_in_either_order(vouts, point):
    found = judge(vouts=vouts)
    assert (found.least_vout, found.least_vout_point) == (1.25, point)


def test_vout_at_the_guard_band_is_feasible_and_just_below_is_not():
    assert judge(vouts={"fs -40 C": NEED, "ss -40 C": 1.4}).feasible
    below = judge(vouts={"fs -40 C": NEED - 1e-4, "ss -40 C": 1.4})
    assert not below.feasible
    assert below.constraints[0] == pytest.approx(1e-4)


def test_pce_at_the_limit_is_feasible_and_just_below_is_not():
    assert judge(pces={"fs -40 C": PCE, "fs 27 C": 21.0}).feasible
    below = judge(pces={"fs -40 C": PCE - 0.01, "fs 27 C": 21.0})
    assert not below.feasible
    assert below.constraints[1] == pytest.approx(0.01)
    assert below.shortfall == pytest.approx(0.01 / PCE)


@pytest.mark.parametrize("pces, point", [({"fs -40 C": 16.85, "fs 27 C": 21.05}, "fs -40 C"),
                                         ({"fs 27 C": 21.05, "fs -40 C": 16.85}, "fs -40 C"),
                                         ({"fs -40 C": 21.05, "fs 27 C": 16.85}, "fs 27 C")])
def test_pce_is_held_at_the_cold_point_in_either_order(pces, point):
    found = judge(pces=pces)
    assert (found.objective, found.worst_pce_point, found.feasible) == (16.85, point, False)
    assert found.constraints[1] == pytest.approx(PCE - 16.85)


@pytest.mark.parametrize("vout, pce, short", [(1.22 - 0.0122, 20.0, "vout"), (1.3, 20.0 - 0.4, "pce")])
def test_shortfall_is_the_share_of_the_limit_that_is_missed(vout, pce, short):
    # 12.2 mV below 1.22 V is 1 % of the target, 0.4 points below 20 % is 2 % of the row
    found = judge(vouts={"fs -40 C": vout}, pces={"fs -40 C": pce})
    assert found.shortfall == pytest.approx(0.01 if short == "vout" else 0.02)


def test_shortfall_weighs_each_row_against_its_own_limit():
    # 0.1 V below 1.22 V is 8.2 % short and a point below 20 % is 5 % short, though 0.1 < 1 in the rows' units
    vout_short = judge(vouts={"fs -40 C": NEED - 0.1}, pces={"fs -40 C": 21.0})
    pce_short = judge(vouts={"fs -40 C": 1.3}, pces={"fs -40 C": PCE - 1.0})
    assert vout_short.shortfall == pytest.approx(0.1 / NEED) and pce_short.shortfall == pytest.approx(1.0 / PCE)
    assert max(vout_short.constraints) < max(pce_short.constraints)
    assert pce_short.shortfall < vout_short.shortfall


def test_the_study_points_are_the_slow_corners_at_every_temperature_of_row_pce():
    temps = corners.row_temperatures("pce", corners.LIMITS)
    assert temps == [-40.0, 27.0, 85.0]
    assert optimize.slow_points(temps) == optimize.PCE_POINTS
    assert {point for point in optimize.PCE_POINTS} >= set(optimize.VOUT_POINTS)


@pytest.mark.parametrize("side", ["width", "height"])
def test_core_at_the_side_is_feasible_and_one_grid_step_past_is_not(side):
    assert judge(**{side: SIDE}).feasible
    past = judge(**{side: SIDE + 0.005})
    assert not past.feasible
    assert max(past.constraints) == pytest.approx(0.005)


@pytest.mark.parametrize("bad", [{"width": math.nan}, {"height": None}, {"pces": {"fs 27 C": math.nan}},
                                 {"vouts": {"fs -40 C": None}}, {"pce_min": None}, {"pce_min": math.inf}])
def test_judge_refuses_garbled_figures(bad):
    with pytest.raises(StudyError):
        judge(**bad)


# finalists and the winner


def test_finalists_leave_out_failed_rejected_and_infeasible_trials():
    records = [record(0, 25.0, state="failed"), record(1, None, state="rejected"), record(2, 30.0, feasible=False),
               record(3, 20.5), record(4, 21.0)]
    assert [found.number for found in optimize.finalists_of(records)] == [4, 3]


def test_finalists_are_the_five_best_with_ties_to_the_earlier_trial():
    records = [record(number, value) for number, value in enumerate([20.0, 21.0, 21.0, 19.0, 22.0, 20.5, 18.0])]
    assert [found.number for found in optimize.finalists_of(records)] == [4, 1, 2, 5, 0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_winner_is_the_best_that_meets_the_junction_rule(order):
    both = [record(0, 21.0, junction_ua=0.02), record(1, 20.5, junction_ua=0.01)]
    winner, met = optimize.pick_winner([both[index] for index in order], 0.03)
    assert (winner.number, met) == (0, True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_winner_skips_a_better_trial_past_the_junction_rule(order):
    both = [record(0, 21.0, junction_ua=0.031), record(1, 20.5, junction_ua=0.029)]
    winner, met = optimize.pick_winner([both[index] for index in order], 0.03)
    assert (winner.number, met) == (1, True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_winner_has_the_least_junction_current_where_none_meets_the_rule(order):
    both = [record(0, 21.0, junction_ua=0.5), record(1, 20.5, junction_ua=0.2)]
    winner, met = optimize.pick_winner([both[index] for index in order], 0.03)
    assert (winner.number, met) == (1, False)


@pytest.mark.parametrize("value", [None, math.nan, "0.01"])
def test_winner_refuses_a_missing_junction_current(value):
    with pytest.raises(StudyError):
        optimize.pick_winner([record(0, 21.0, junction_ua=value)], 0.03)


def test_winner_refuses_an_empty_list():
    with pytest.raises(StudyError):
        optimize.pick_winner([], 0.03)


def test_junction_figure_is_the_largest_and_a_run_without_it_fails():
    rows = {"fs 27 C": {"pw_fwd_ua": 0.01}, "ff 85 C": {"pw_fwd_ua": 0.4}, "ss 27 C": {"pw_fwd_ua": 0.02}}
    assert optimize.junction_figure(rows) == ("ff 85 C", 0.4)
    with pytest.raises(StudyError):
        optimize.junction_figure({"fs 27 C": {"pw_fwd_ua": 0.01}, "ss 27 C": {}})


# finalists judged in DRC and LVS


def screened(records, failing):
    lines = []
    chosen, dropped = optimize.screen(records, None, None, workers=2, report=lines.append,
                                      judge=lambda found: failing.get(found.number, []))
    return [found.number for found in chosen], [found.number for found in dropped], lines


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_best_trial_that_fails_drc_is_dropped_for_the_next(order):
    # trial 0 is the best and fails met1.3a; the sixth best takes its place
    values = [22.0, 21.5, 21.0, 20.9, 20.8, 20.7, 20.6]
    records = [record(number, value) for number, value in enumerate(values)]
    records[0], records[1] = [records[index] for index in order]
    chosen, dropped, lines = screened(records, {0: ["drc met1.3a"]})
    assert chosen == [1, 2, 3, 4, 5] and dropped == [0]
    assert records[order.index(0)].layout == "fails drc met1.3a"
    assert "finalist cell_t0000: dropped, fails drc met1.3a in signoff run --only drc,lvs" in lines


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_second_best_that_fails_drc_leaves_the_best_first(order):
    records = [record(0, 22.0), record(1, 21.5), record(2, 21.0)]
    records[0], records[1] = [records[index] for index in order]
    chosen, dropped, _ = screened(records, {1: ["drc met1.3a", "lvs (2 devices differ)"]})
    assert chosen == [0, 2] and dropped == [1]
    assert next(found for found in records if found.number == 1).layout == \
        "fails drc met1.3a, lvs (2 devices differ)"


def test_every_finalist_failing_leaves_no_finalist():
    records = [record(number, 22.0 - number) for number in range(3)]
    chosen, dropped, _ = screened(records, {number: ["drc met1.3a"] for number in range(3)})
    assert chosen == [] and dropped == [0, 1, 2]


def test_a_study_whose_every_feasible_trial_fails_drc_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(optimize.bench, "run_steady", lambda built, netlist, corner, folder: bench.Steady(
        corner.name, corner.temp, 1.3, 0.1, 40.0, 40.0, 21.0, 1.0, 100.0, 0.01, 0.001))
    monkeypatch.setattr(optimize, "layout_verdict", lambda built, folder: ["drc met1.3a"])
    with pytest.raises(StudyError, match="every feasible trial of 4 fails DRC or LVS: trial 0 fails drc met1.3a"):
        optimize.refine(quick_settings(), tmp_path, [corners.corner("tt", 27.0)], workers=1, report=lambda text: None)
    assert "fails drc met1.3a" in (tmp_path / "trials.csv").read_text()


def write_report(path, checks):
    path.write_text(json.dumps({"verdict": "FAIL", "checks": checks}))
    return path


PASS = {"status": "pass", "items": [{"name": "cell", "status": "pass", "text": "11 devices and 3 ports match"}]}


def test_failing_rules_name_each_failing_item(tmp_path):
    drc = {"status": "fail", "items": [{"name": "cell/met1.3a", "status": "fail", "text": "Magic: 4 of ..."},
                                       {"name": "cell/klayout", "status": "pass", "text": ""}]}
    lvs = {"status": "fail", "items": [{"name": "cell", "status": "fail", "text": "2 devices differ"}]}
    assert optimize.failing_rules(write_report(tmp_path / "r.json", {"drc": drc, "lvs": PASS}), "cell") == \
        ["drc met1.3a"]
    assert optimize.failing_rules(write_report(tmp_path / "r.json", {"drc": drc, "lvs": lvs}), "cell") == \
        ["drc met1.3a", "lvs (2 devices differ)"]
    assert optimize.failing_rules(write_report(tmp_path / "r.json", {"drc": PASS, "lvs": PASS}), "cell") == []


@pytest.mark.parametrize("checks", [
    {"lvs": PASS},
    {"drc": PASS},
    {"drc": {"items": []}, "lvs": PASS},
    {"drc": {"status": "n/a", "items": []}, "lvs": PASS},
    {"drc": {"status": "fail"}, "lvs": PASS},
    {"drc": {"status": "fail", "items": ["met1.3a"]}, "lvs": PASS},
    "drc",
])
def test_failing_rules_refuse_a_report_without_a_readable_check(tmp_path, checks):
    with pytest.raises(StudyError):
        optimize.failing_rules(write_report(tmp_path / "r.json", checks), "cell")


def test_failing_rules_refuse_a_missing_or_garbled_report(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        optimize.failing_rules(tmp_path / "none.json", "cell")
    (tmp_path / "r.json").write_text('{"checks": {"drc"')
    with pytest.raises(StudyError, match="garbled"):
        optimize.failing_rules(tmp_path / "r.json", "cell")


# the space of the study


@pytest.mark.parametrize("n0, given, wanted", [(5, "auto", (2, 8)), (4, "auto", (2, 7)), (2, "auto", (2, 5)),
                                               (9, "auto", (6, 12)), (5, 6, (6, 6))])
def test_stage_range(n0, given, wanted):
    assert optimize.stage_range(n0, given) == wanted


def test_a_candidate_fills_the_square_and_splits_it_by_its_share():
    built, sizes = optimize.build("cell_t0000", REQUEST, "gb", FITS, SIDE)
    assert sizes["width_um"] <= SIDE and sizes["height_um"] <= SIDE
    assert sizes["m1_fingers"] % 2 == 0 and sizes["m2_fingers"] % 2 == 0
    assert sizes["m1_w_um"] == pytest.approx(sizes["m1_fingers"] * sizes["m1_finger_um"])
    assert sizes["cc_l_um"] == pytest.approx(sizes["cs_l_um"], abs=0.011)

    # a plate one step wider, or both one step taller, leaves the square
    from argrectsizer.layout.placer import footprint
    from argrectsizer import design

    def remade(width, cc_l, cs_l):
        return footprint(design.build("cell_t0000", "gb", 5, {"m1": sizes["m1_w_um"], "m2": sizes["m2_w_um"]},
                                      {"m1": sizes["m1_l_um"], "m2": sizes["m2_l_um"]},
                                      {"m1": sizes["m1_fingers"], "m2": sizes["m2_fingers"]}, (width, cc_l),
                                      (width, cs_l), REQUEST.to_dict(), stacked={"cc": True, "cs": True}))

    assert remade(sizes["cap_w_um"], sizes["cc_l_um"], sizes["cs_l_um"]) == (sizes["width_um"], sizes["height_um"])
    assert remade(sizes["cap_w_um"] + 0.01, sizes["cc_l_um"], sizes["cs_l_um"])[0] > SIDE
    assert remade(sizes["cap_w_um"], sizes["cc_l_um"] + 0.01, sizes["cs_l_um"] + 0.01)[1] > SIDE

    skewed, skewed_sizes = optimize.build("cell_t0001", REQUEST, "gb", Candidate(**{**FITS.params(), "share": 0.7}),
                                          SIDE)
    assert skewed_sizes["cc_l_um"] > 2 * skewed_sizes["cs_l_um"]
    assert skewed_sizes["cc_pf"] == pytest.approx(skewed.capacitor("cc1").w_um * skewed.capacitor("cc1").l_um * 4e-3,
                                                  abs=1e-4)


def test_a_candidate_beyond_the_square_is_rejected_before_any_run():
    with pytest.raises(Unfit, match="beyond the 148 um square"):
        optimize.build("cell_t0000", REQUEST, "gb", TOO_WIDE, SIDE)


def test_single_mim_has_half_the_capacitance_of_stacked():
    assert optimize.capacitance(10.0, 10.0, False) == pytest.approx(0.2)
    assert optimize.capacitance(10.0, 10.0, True) == pytest.approx(0.4)


def test_trials_never_share_a_cell_name():
    settings = optimize.Settings("rect900_gb", REQUEST, "gb", (2, 8), SIDE, corners.LIMITS)
    names = [optimize.trial_name(settings, number) for number in range(10000)]
    assert len(set(names)) == len(names)
    assert "rect900_gb" not in names


def test_first_cut_outside_the_ranges_is_not_enqueued():
    class Cut:
        n0, w_um, finger_um = 5, 53.58, 4.465

        class length:
            l_um = 0.5

    assert optimize.first_candidate(Cut()).m1_l_um == 0.5
    Cut.w_um = 120.0
    assert optimize.first_candidate(Cut()) is None


# short studies without the simulator


def fake_row(vout=1.3, pce=20.5):
    return bench.Steady("fs", 27.0, vout, 0.1, 40.0, 40.0, pce, 1.0, 100.0, 0.01, 0.001)


def quick_settings(trials=4, batch=2):
    return optimize.Settings("quick", REQUEST, "gb", (2, 3), SIDE, corners.LIMITS, trials=trials, batch=batch,
                             kind="schematic", vout_points=(("tt", 27.0),), pce_points=(("tt", 27.0),))


def test_a_trial_whose_run_fails_is_a_failed_trial_and_never_the_best(tmp_path, monkeypatch):
    def steady(built, netlist, corner, folder):
        # the first trial's run breaks, with the best figures that the others could not beat
        if built.name.endswith("t0000"):
            raise bench.BenchError(f"{folder}/run.log: no vout printed")
        return fake_row(pce=20.0 + int(built.name[-1]) / 10)

    monkeypatch.setattr(optimize.bench, "run_steady", steady)
    records = optimize.run_study(quick_settings(), tmp_path / "study", workers=1, report=lambda text: None)
    assert records[0].state == "failed" and "no vout printed" in records[0].reason
    # the third draw of seed 1 is too wide for the square
    assert records[2].state == "rejected"
    assert [found.number for found in optimize.finalists_of(records)] == [3, 1]


def test_a_study_in_a_folder_that_holds_one_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(optimize.bench, "run_steady", lambda *arguments: fake_row())
    optimize.run_study(quick_settings(trials=1, batch=1), tmp_path, workers=1, report=lambda text: None)
    assert (tmp_path / "journal.log").is_file()
    with pytest.raises(StudyError, match="stored there already"):
        optimize.run_study(quick_settings(trials=1, batch=1), tmp_path, workers=1, report=lambda text: None)


@pytest.mark.parametrize("field, value", [("trials", 0), ("batch", 0), ("trials", 1.5)])
def test_a_study_with_no_trials_or_batch_is_refused(tmp_path, field, value):
    settings = quick_settings()
    setattr(settings, field, value)
    with pytest.raises(StudyError):
        optimize.run_study(settings, tmp_path, workers=1, report=lambda text: None)


# a short study on the schematic, as CI runs it


def trials_of(records):
    return [(found.number, found.state, found.candidate, found.sizes.get("cc_pf"),
             {key: (row.get("vout"), row.get("pce")) for key, row in found.points.items()}) for found in records]


def test_the_same_seed_gives_the_same_trials_on_one_and_two_workers(tmp_path):
    lines = []
    one = optimize.run_study(quick_settings(), tmp_path / "one", workers=1, report=lines.append)
    two = optimize.run_study(quick_settings(), tmp_path / "two", workers=2, report=lines.append)
    assert trials_of(one) == trials_of(two)
    assert [found.state for found in one].count("complete") >= 2
    assert len(lines) == 8 and all(line.startswith("trial ") for line in lines)


def test_a_garbled_cached_trial_fails(tmp_path, monkeypatch):
    # run one trial into the cache, garble its entry, then run the same study again
    monkeypatch.setattr(optimize.bench, "run_steady", lambda *arguments: fake_row())
    cache = tmp_path / "cache"
    optimize.run_study(quick_settings(trials=1, batch=1), tmp_path / "first", workers=1, report=lambda text: None,
                       cache=cache)
    (entry,) = cache.iterdir()
    entry.write_text("{not json")
    with pytest.raises(StudyError, match="garbled cached trial"):
        optimize.run_study(quick_settings(trials=1, batch=1), tmp_path / "second", workers=1,
                           report=lambda text: None, cache=cache)


def test_a_cached_trial_gives_the_same_record(tmp_path, monkeypatch):
    monkeypatch.setattr(optimize.bench, "run_steady", lambda *arguments: fake_row(pce=21.3))
    cache = tmp_path / "cache"
    first = optimize.run_study(quick_settings(trials=2, batch=2), tmp_path / "first", workers=1,
                               report=lambda text: None, cache=cache)
    monkeypatch.setattr(optimize.bench, "run_steady", lambda *arguments: pytest.fail("a cached trial ran again"))
    again = optimize.run_study(quick_settings(trials=2, batch=2), tmp_path / "second", workers=1,
                               report=lambda text: None, cache=cache)
    assert trials_of(first) == trials_of(again) and all(found.cached for found in again)


# the whole refinement without the simulator


def test_refine_checks_the_winner_at_every_corner_point(tmp_path, monkeypatch):
    # every run meets the constraints; the junction current grows with the trial number
    def steady(built, netlist, corner, folder):
        return bench.Steady(corner.name, corner.temp, 1.3, 0.1, 40.0, 40.0, 20.0 + int(built.name[-1]) / 10, 1.0,
                            100.0, 0.02 * (1 + int(built.name[-1])), 0.001)

    monkeypatch.setattr(optimize.bench, "run_steady", steady)
    monkeypatch.setattr(optimize, "layout_verdict", lambda built, folder: [])
    points = [corners.corner(name, temp) for name in ("tt", "fs") for temp in (-40.0, 27.0)]
    refined = optimize.refine(quick_settings(), tmp_path, points, workers=1, command="--trials 4",
                              report=lambda text: None)

    # trial 0 is the only finalist within 30 nA, so it wins over the better trials 3 and 1
    assert [found.number for found in refined.finalists] == [3, 1, 0]
    assert (refined.winner.number, refined.junction_met) == (0, True)
    assert list(refined.verified) == ["tt -40 C", "tt 27 C", "fs -40 C", "fs 27 C"]
    assert refined.stop is None and refined.design.name == "quick"
    assert "Trial 0 (quick_t0000) was chosen" in refined.design.notes
    assert (tmp_path / "trials.csv").read_text().count("\n") == 5


def test_refine_names_a_finalist_dropped_in_drc_in_the_notes(tmp_path, monkeypatch):
    def steady(built, netlist, corner, folder):
        return bench.Steady(corner.name, corner.temp, 1.3, 0.1, 40.0, 40.0, 20.0 + int(built.name[-1]) / 10, 1.0,
                            100.0, 0.01, 0.001)

    monkeypatch.setattr(optimize.bench, "run_steady", steady)
    monkeypatch.setattr(optimize, "layout_verdict",
                        lambda built, folder: ["drc met1.3a"] if built.name.endswith("t0003") else [])
    refined = optimize.refine(quick_settings(), tmp_path, [corners.corner("tt", 27.0)], workers=1,
                              report=lambda text: None)
    assert [found.number for found in refined.finalists] == [1, 0] and refined.winner.number == 1
    assert "trial 3 (quick_t0003), fails drc met1.3a" in refined.design.notes


def test_refine_without_a_feasible_trial_writes_the_least_short_and_names_stages(tmp_path, monkeypatch):
    def steady(built, netlist, corner, folder):
        return bench.Steady(corner.name, corner.temp, 1.0 + int(built.name[-1]) / 100, 0.1, 40.0, 40.0, 20.0, 1.0,
                            100.0, 0.01, 0.001)

    monkeypatch.setattr(optimize.bench, "run_steady", steady)
    monkeypatch.setattr(optimize, "layout_verdict", lambda built, folder: ["drc met1.3a"])
    refined = optimize.refine(quick_settings(), tmp_path, [corners.corner("tt", 27.0)], workers=1,
                              report=lambda text: None)
    assert refined.winner.number == 3 and not refined.verified
    assert "its layout fails drc met1.3a" in refined.stop
    assert "no trial of 4 met the constraints" in refined.stop and "--stages" in refined.stop
    assert "Shortfall: no trial of 4" in refined.design.notes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_refine_without_a_feasible_trial_writes_the_least_short_against_each_limit(tmp_path, monkeypatch, order):
    # one trial 0.1 V short of VOUT (8.2 %), one a point short of PCE (5 %), two further off
    figures = [(NEED - 0.1, 21.0), (1.3, PCE - 1.0), (1.0, 21.0), (1.3, 18.0)]
    figures[0], figures[1] = figures[order[0]], figures[order[1]]

    def steady(built, netlist, corner, folder):
        vout, pce = figures[int(built.name[-1])]
        return bench.Steady(corner.name, corner.temp, vout, 0.1, 40.0, 40.0, pce, 1.0, 100.0, 0.01, 0.001)

    monkeypatch.setattr(optimize.bench, "run_steady", steady)
    monkeypatch.setattr(optimize, "layout_verdict", lambda built, folder: [])
    refined = optimize.refine(quick_settings(), tmp_path, [corners.corner("tt", 27.0)], workers=1,
                              report=lambda text: None)
    assert refined.winner.number == order.index(1) and not refined.verified
    assert "written with 1.3000 V at tt 27 C against 1.220 V and 19.00 % at tt 27 C against 20 %" in refined.stop


# one real DRC run through the finalist step

# the draw of the sizing study's space that failed Magic's met1.3a before the generator was mended
NARROW_M1 = Candidate(2, 9.76, 0.5, 0.61, 12.62, 0.45, 6.31, 0.529, False, True)
UNDO_FIX = Path(__file__).resolve().parent / "cases" / "patches" / "undo_met1_spacing.patch"
FINALIST_STEP = """
import sys
from argrectsizer import corners, optimize
from argrectsizer.optimize import Candidate, Record
from argrectsizer.request import Request

candidate = Candidate(*{candidate!r})
settings = optimize.Settings("draw", Request(load="400k", vout="1.2", freq="900meg"), "gb", (2, 2), 148.0,
                             corners.LIMITS, kind="schematic")
record = Record(0, "draw_t0000", candidate, "complete")
record.verdict = optimize.Verdict(21.0, "fs 27 C", 1.3, "fs -40 C", (-0.1, -1.0, -1.0), True)
chosen, dropped = optimize.screen([record], settings, sys.argv[1], workers=1)
print("chosen", [found.name for found in chosen], "dropped", [(found.name, found.layout) for found in dropped])
"""


@pytest.mark.skipif(shutil.which("signoff") is None or shutil.which("patch") is None,
                    reason="needs signoff and patch on PATH")
@pytest.mark.parametrize("patched", [True, False])
def test_the_finalist_step_drops_a_layout_that_fails_met1_3a(tmp_path, patched):
    # a copy of the sources, with the deliberate test bug that undoes the generator's met1.3a fix
    root = Path(__file__).resolve().parents[1]
    copy = tmp_path / "copy"
    shutil.copytree(root / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        done = subprocess.run(["patch", "-p1", "-i", str(UNDO_FIX)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    script = FINALIST_STEP.format(candidate=tuple(NARROW_M1.params().values()))
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "study")], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(copy / "src")}, timeout=600)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    if patched:
        assert "dropped [('draw_t0000', 'fails drc met1.3a')]" in done.stdout
        assert "finalist draw_t0000: dropped, fails drc met1.3a in signoff run --only drc,lvs" in done.stdout
    else:
        assert "chosen ['draw_t0000'] dropped []" in done.stdout


# rows vout and pce at the winner's corner points


def rows(**points):
    return {key.replace("_", " ").replace("m", "-") + " C": {"vout": vout, "pce": pce}
            for key, (vout, pce) in points.items()}


def test_misses_at_the_limits_are_none_and_just_below_are_named():
    assert optimize.misses(rows(fs_m40=(1.2, 20.0), ss_m40=(1.3, 22.0)), 1.2, 20.0, {-40.0}) == []
    found = optimize.misses(rows(fs_m40=(1.2 - 1e-4, 20.0 - 1e-3), ss_m40=(1.3, 22.0)), 1.2, 20.0, {-40.0})
    assert [(row, count) for row, _, count in found] == [("vout", 1), ("pce", 1)]
    assert "1.1999 V at fs -40 C, below the 1.2 V target" in found[0][1]
    assert "20.00 % at fs -40 C, below the 20 % of row pce" in found[1][1]


def test_pce_is_judged_only_at_the_temperatures_of_its_row():
    assert optimize.misses(rows(fs_m40=(1.3, 16.85), fs_27=(1.6, 21.05)), 1.2, 20.0, {27.0}) == []
    assert optimize.misses(rows(fs_m40=(1.3, 16.85), fs_27=(1.6, 21.05)), 1.2, 20.0, {-40.0, 27.0})[0][2] == 1


@pytest.mark.parametrize("order", [("fs_m40", "ss_m40"), ("ss_m40", "fs_m40")])
def test_misses_name_the_least_point_in_either_order(order):
    figures = {"fs_m40": (1.3232, 16.85), "ss_m40": (1.3729, 18.10)}
    found = optimize.misses(rows(**{key: figures[key] for key in order}), 1.2, 20.0, {-40.0})
    assert found == [("pce", "16.85 % at fs -40 C, below the 20 % of row pce,", 2)]


@pytest.mark.parametrize("bad", [{"fs -40 C": {"vout": 1.3}}, {"fs -40 C": {"vout": 1.3, "pce": math.nan}},
                                 {"fs -40 C": {"vout": None, "pce": 21.0}}, {"fs C": {"vout": 1.3, "pce": 21.0}},
                                 {"fs -40 C": None}])
def test_misses_refuse_a_missing_or_garbled_figure(bad):
    with pytest.raises(StudyError):
        optimize.misses(bad, 1.2, 20.0, {-40.0})


def test_refine_stops_where_the_winner_misses_row_pce_at_a_point_the_study_did_not_run(tmp_path, monkeypatch):
    # every trial meets its tt points; fs -40 C, which only the check at every corner point runs, reads 19 %
    def steady(built, netlist, corner, folder):
        pce = 19.0 if (corner.name, corner.temp) == ("fs", -40.0) else 21.0
        return bench.Steady(corner.name, corner.temp, 1.3, 0.1, 40.0, 40.0, pce, 1.0, 100.0, 0.01, 0.001)

    monkeypatch.setattr(optimize.bench, "run_steady", steady)
    monkeypatch.setattr(optimize, "layout_verdict", lambda built, folder: [])
    settings = optimize.Settings("quick", REQUEST, "gb", (2, 3), SIDE, corners.LIMITS, trials=4, batch=2,
                                 kind="schematic", vout_points=(("tt", -40.0),),
                                 pce_points=(("tt", -40.0), ("tt", 27.0)))
    points = [corners.corner(name, temp) for name in ("tt", "fs") for temp in (-40.0, 27.0)]
    refined = optimize.refine(settings, tmp_path, points, workers=1, report=lambda text: None)
    assert refined.verified and refined.stop == (
        f"the winner, trial {refined.winner.number}, gives 19.00 % at fs -40 C, below the 20 % of row pce, at 1 of 4 "
        f"corner points of row pce")
    assert "Shortfall: the winner" in refined.design.notes

"""First cut from equations (2) and (3)"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from argrectsizer import firstcut
from argrectsizer.design import DesignError
from argrectsizer.firstcut import (Fit, FirstCutError, Length, Point, conducting_vsb, device_width, extrapolated,
                                   fingers_of, fit, least_stages, parse_points, pick, threshold, vout_eq2)

HERE = Path(__file__).resolve().parent
LOG = HERE / "cases" / "firstcut" / "threshold.log"

# Table I at 900 MHz of Bulk Biased RF Energy Harvesting Dedicated to 900MHz/2.4GHz ISM Bands
PAPER_VOUT = 1.2
PAPER_LOAD = 400e3
PAPER_STAGES = 3


def points_of(vth0, gamma, phi_s, gate_vgs=0.38, l_um=0.35):
    points = [Point(l_um, vsb, 0.4, threshold(vth0, gamma, phi_s, vsb), 24.0) for vsb in firstcut.VSB_V]
    return points + [Point(l_um, "gate", gate_vgs, threshold(vth0, gamma, phi_s, -gate_vgs), 24.0)]


def flat(l_um, vth):
    # a length whose threshold does not move with VSB, so every chain threshold equals vth
    points = [Point(l_um, 0.0, 0.4, vth, 24.0), Point(l_um, "gate", 0.4, vth, 24.0)]
    return Length(l_um, points, Fit(vth, 0.0, 0.4, 0.0, 0.0))


# equation (3)

def test_threshold_by_hand():
    # 0.5 + 0.4 (sqrt(0.8 + 0.6) - sqrt(0.8)) = 0.5 + 0.4 (1.183216 - 0.894427)
    assert threshold(0.5, 0.4, 0.4, 0.6) == pytest.approx(0.61552, abs=1e-5)

    # 0.5 + 0.4 (sqrt(0.8 - 0.3) - sqrt(0.8)) = 0.5 + 0.4 (0.707107 - 0.894427)
    assert threshold(0.5, 0.4, 0.4, -0.3) == pytest.approx(0.42507, abs=1e-5)
    assert threshold(0.5, 0.4, 0.4, 0.0) == 0.5


@pytest.mark.parametrize("vsb", [-0.8, -0.9])
def test_threshold_refuses_a_root_at_or_below_zero(vsb):
    threshold(0.5, 0.4, 0.4, -0.7999)
    with pytest.raises(FirstCutError, match=r"^equation \(3\): 2 phi_s \+ VSB"):
        threshold(0.5, 0.4, 0.4, vsb)


@pytest.mark.parametrize("phi_s, vsb", [(-0.4, 0.6), (0.0, 0.6), (0.4, math.nan), (math.nan, 0.6)])
def test_threshold_refuses_a_negative_surface_potential_or_a_garbled_bias(phi_s, vsb):
    with pytest.raises(FirstCutError, match=r"^equation \(3\): phi_s"):
        threshold(0.5, 0.4, phi_s, vsb)


# fit of equation (3)

def test_fit_recovers_the_model():
    # 2 phi_s = 0.8246 V lies between points of the fit's 1 mV grid
    result = fit(points_of(0.48, 0.45, 0.4123))
    print(f"fit: Vth0 {result.vth0:.4f} V, gamma {result.gamma:.4f}, phi_s {result.phi_s:.4f} V, "
          f"{result.rms_mv:.4f} mV rms")
    assert result.vth0 == pytest.approx(0.48, abs=1e-3)
    assert result.gamma == pytest.approx(0.45, rel=0.03)
    assert result.phi_s == pytest.approx(0.4123, rel=0.03)
    assert result.rms_mv < 0.1


def test_fit_needs_four_points():
    points = points_of(0.48, 0.45, 0.42)
    fit(points[:4])
    with pytest.raises(FirstCutError, match=r"^fit: 3 operating points"):
        fit(points[:3])


@pytest.mark.parametrize("bad", [Point(0.35, 0.3, 0.4, math.nan, 24.0), Point(0.35, "gate", math.inf, 0.4, 24.0)])
def test_fit_refuses_a_non_finite_point(bad):
    with pytest.raises(FirstCutError, match=r"^fit: .*not a finite number"):
        fit(points_of(0.48, 0.45, 0.42)[:-1] + [bad])


def test_fit_refuses_a_gate_point_beyond_the_grid():
    points = points_of(0.48, 0.45, 0.42)[:-1] + [Point(0.35, "gate", 2.5, 0.4, 24.0)]
    with pytest.raises(FirstCutError, match=r"^fit: a forward bias of 2.500 V"):
        fit(points)


def test_fit_reports_the_noise():
    noise = np.random.default_rng(7).normal(0.0, 2e-3, len(firstcut.VSB_V) + 1)
    points = [Point(point.l_um, point.vsb, point.vgs, point.vth + error, point.gmid)
              for point, error in zip(points_of(0.48, 0.45, 0.42), noise)]
    result = fit(points)
    print(f"fit to 2 mV of noise: {result.rms_mv:.2f} mV rms, {result.max_mv:.2f} mV at most")
    assert 0.5 < result.rms_mv < 4.0
    assert result.max_mv >= result.rms_mv


# bias of the conducting devices

@pytest.mark.parametrize("variant, expected", [("trad", [0.0, 0.4, 0.4, 0.8, 0.8, 1.2]),
                                               ("gb", [-0.38] * 6),
                                               ("dc", [-0.38, 0.4] * 3)])
def test_conducting_vsb(variant, expected):
    assert conducting_vsb(variant, 3, 1.2, -0.38) == pytest.approx(expected)


def test_conducting_vsb_refuses_an_unknown_variant():
    with pytest.raises(DesignError, match=r"^variant: .*'gate-bulk'"):
        conducting_vsb("gate-bulk", 3, 1.2, -0.38)


# stage count and length

@pytest.mark.parametrize("vth, stages", [(0.5, 3), (0.5 + 1e-9, 4), (0.7265625, 32), (0.7265625 + 1e-9, None)])
def test_least_stages_at_the_limit(vth, stages):
    # 0.75 V, 0.5 V and 1.5 V are exact in binary, so 2 x 3 x (0.75 - 0.5) gives 1.5 V exactly
    assert vout_eq2(0.75, 0.5, 3) == 1.5
    assert least_stages(flat(0.35, vth), "gb", 0.75, 1.5) == stages


@pytest.mark.parametrize("reverse", [False, True])
def test_fewest_stages_beat_the_shorter_length(reverse):
    # 0.15 um needs 4 stages at 0.55 V, 0.5 um needs 3 at 0.45 V
    lengths = [flat(0.15, 0.55), flat(0.5, 0.45)]
    choice = pick([lengths[::-1] if reverse else lengths], "gb", 0.75, 1.5)
    assert (choice.l_um, choice.stages) == (0.5, 3)
    assert choice.counts == {0.15: [4], 0.5: [3]} and choice.unreachable == []


@pytest.mark.parametrize("reverse", [False, True])
def test_shorter_length_breaks_a_tie_in_stages(reverse):
    # both need 3 stages, and the longer one has the lower threshold
    lengths = [flat(0.18, 0.45), flat(0.35, 0.40)]
    choice = pick([lengths[::-1] if reverse else lengths], "gb", 0.75, 1.5)
    assert (choice.l_um, choice.stages) == (0.18, 3)


def test_no_reachable_length():
    assert pick([[flat(0.15, 0.8), flat(0.5, 0.76)]], "gb", 0.75, 1.5) is None


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("low, high, expected", [(flat(0.5, 0.45), flat(0.15, 0.55), 0.5),
                                                 (flat(0.18, 0.45), flat(0.35, 0.45), 0.18)])
def test_fixed_stages_take_the_least_threshold(low, high, expected, reverse):
    lengths = [high, low][::-1] if reverse else [high, low]
    choice = pick([lengths], "gb", 0.75, 1.5, stages=5)
    assert (choice.l_um, choice.stages) == (expected, 5)
    assert choice.counts == {length.l_um: [least_stages(length, "gb", 0.75, 1.5)] for length in lengths}


# the worst corner point of row vout


def grid(*rows):
    # one row a corner point, one flat length a column
    return [[flat(l_um, vth) for l_um, vth in row] for row in rows]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_highest_threshold_sets_the_count(reverse):
    # the warm point needs 3 stages, the cold one 4; the cold one sets n0 in either order
    warm, cold = [(0.5, 0.45)], [(0.5, 0.52)]
    table = grid(*([cold, warm] if reverse else [warm, cold]))
    choice = pick(table, "gb", 0.75, 1.5)
    assert choice.stages == 4
    assert choice.sets == (0 if reverse else 1)
    assert choice.worst == {0.5: (4, choice.sets)}


@pytest.mark.parametrize("reverse", [False, True])
def test_the_length_is_chosen_at_the_worst_point(reverse):
    # at the typical point 0.15 um needs 3 stages and 0.5 um 4, but at the slow point 0.15 um needs 6 and 0.5 um 5
    typical = [(0.15, 0.45), (0.5, 0.52)]
    slow = [(0.15, 0.63), (0.5, 0.6)]
    table = grid(*([slow, typical] if reverse else [typical, slow]))
    choice = pick(table, "gb", 0.75, 1.5)
    assert (choice.l_um, choice.stages) == (0.5, 5)
    assert choice.worst[0.15][0] == 7 and choice.worst[0.5][0] == 5


@pytest.mark.parametrize("vth, stages", [(0.5299, 5), (0.5301, 6)])
def test_a_point_just_past_the_count_takes_one_more_stage(vth, stages):
    # 2 x 5 x (0.65 - 0.53) = 1.2 V: 0.1 mV above that threshold, five stages fall short and a sixth reaches
    choice = pick(grid([(0.5, 0.44)], [(0.5, vth)]), "gb", 0.65, 1.2)
    assert choice.stages == stages and choice.sets == 1
    assert vout_eq2(0.65, vth, stages) >= 1.2 > vout_eq2(0.65, vth, stages - 1)


# about 1 mV, exact in binary like 0.75 V, so that 2 x 24 x 2^-10 V gives the target exactly
MILLIVOLT = 2 ** -10


@pytest.mark.parametrize("offset, reached", [(-MILLIVOLT, True), (MILLIVOLT, False)])
def test_a_threshold_beside_the_amplitude(offset, reached):
    # 1 mV of drive reaches 46.875 mV at 24 stages; 1 mV above the amplitude no count reaches it
    choice = pick(grid([(0.5, 0.4)], [(0.5, 0.75 + offset)]), "gb", 0.75, 48 * MILLIVOLT)
    if reached:
        assert (choice.stages, choice.sets, choice.unreachable) == (24, 1, [])
    else:
        assert (choice.stages, choice.sets, choice.unreachable) == (1, 0, [1])


def test_a_length_that_misses_a_reachable_point_is_not_chosen():
    # 0.15 um needs fewer stages at the first point but no count reaches the second, which 0.5 um reaches
    choice = pick(grid([(0.15, 0.4), (0.5, 0.6)], [(0.15, 0.76), (0.5, 0.7)]), "gb", 0.75, 1.5)
    assert choice.worst[0.15] == (None, None) and (choice.l_um, choice.stages) == (0.5, 15)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_given_count_takes_the_least_worst_threshold(reverse):
    # 0.15 um is better at the warm point, 0.5 um at the cold one, where both are worst
    warm, cold = [(0.15, 0.40), (0.5, 0.45)], [(0.15, 0.56), (0.5, 0.54)]
    table = grid(*([cold, warm] if reverse else [warm, cold]))
    choice = pick(table, "gb", 0.75, 1.5, stages=4)
    assert (choice.l_um, choice.stages, choice.sets) == (0.5, 4, 0 if reverse else 1)


def test_models_at_other_lengths_fail():
    with pytest.raises(FirstCutError, match="not at the same lengths"):
        pick(grid([(0.15, 0.4), (0.5, 0.4)], [(0.18, 0.4), (0.5, 0.4)]), "gb", 0.75, 1.5)
    with pytest.raises(FirstCutError, match="no threshold models"):
        pick([], "gb", 0.75, 1.5)


# device width and fingers

def test_device_width_by_hand():
    # 40 um x sqrt(2 pi 0.65 x 25) x exp(-(0.45 - 0.40) x 25) = 40 x 10.10454 x 0.286505
    point = Point(0.35, "gate", 0.40, 0.45, 25.0)
    assert device_width(point, 0.65, 40.0) == pytest.approx(115.800, rel=1e-5)


@pytest.mark.parametrize("gmid", [0.0, math.nan, math.inf])
def test_device_width_refuses_a_bad_gm_over_id(gmid):
    with pytest.raises(FirstCutError, match=r"^device width: gm/ID"):
        device_width(Point(0.35, "gate", 0.40, 0.45, gmid), 0.65, 40.0)


@pytest.mark.parametrize("w_um, expected", [(10.0, (2, 5.0)), (10.01, (4, 2.505)), (0.5, (2, 0.42)),
                                            (0.85, (2, 0.425)), (1000.0, (200, 5.0))])
def test_fingers_of(w_um, expected):
    assert fingers_of(w_um) == expected


def test_fingers_of_refuses_too_many_fingers():
    with pytest.raises(FirstCutError, match=r"^device width: .*202 fingers, above 200"):
        fingers_of(1000.01)


# threshold log

LINE_GATE = "point l=0.35 vsb=gate vgs=0.3063 vth=0.3963 gmid=25.7\n"


def test_log_parses():
    (points,) = parse_points(LOG.read_text(), [0.35], LOG)
    assert [point.vsb for point in points] == [*firstcut.VSB_V, "gate"]
    assert points[2] == Point(0.35, 0.0, 0.39, 0.48, 24.8)

    # the log was written from Vth0 = 0.48 V, gamma = 0.45 and phi_s = 0.42 V, rounded to 0.1 mV
    result = fit(points)
    assert result.gamma == pytest.approx(0.45, rel=0.03)
    assert result.phi_s == pytest.approx(0.42, rel=0.03)
    assert result.rms_mv < 0.1


@pytest.mark.parametrize("old, new, cause", [
    ("point l=0.35 vsb=0.6 vgs=0.5176 vth=0.6076 gmid=23.5\n", "", "VSB = 0.6 missing"),
    (LINE_GATE, LINE_GATE * 2, "VSB = gate given twice"),
    ("vth=0.4800", "vth=nan", "garbled"),
    ("vth=0.4800", "vth=", "garbled"),
    ("threshold done", "", "did not reach its end"),
])
def test_log_refusals(old, new, cause):
    text = LOG.read_text()
    assert old in text
    with pytest.raises(FirstCutError, match=rf"^{re.escape(str(LOG))}: .*{cause}"):
        parse_points(text.replace(old, new), [0.35], LOG)


def test_log_without_a_length():
    with pytest.raises(FirstCutError, match=r"L = 0.5 um, VSB = -0.3 missing"):
        parse_points(LOG.read_text(), [0.35, 0.5], LOG)


@pytest.mark.parametrize("old, new", [("l=0.35 vsb=0.15", "l=0.3S vsb=0.15"), ("vsb=0.15", "vsb=0.1S")])
def test_log_refuses_a_garbled_length_or_bias(old, new):
    with pytest.raises(FirstCutError, match=rf"^{re.escape(str(LOG))}: "):
        parse_points(LOG.read_text().replace(old, new), [0.35], LOG)


# transfer sweep

def transfer(vgs, vth):
    # triode current at TRANSFER_VDS, onset smoothed over 30 mV, mobility falling 10 % a volt
    drive = 0.03 * np.log1p(np.exp((vgs - vth - firstcut.TRANSFER_VDS / 2) / 0.03))
    return 1e-4 * firstcut.TRANSFER_VDS * drive / (1 + 0.1 * drive)


@pytest.mark.parametrize("vth", [0.3, 0.45, 0.55])
def test_extrapolated_threshold(tmp_path, vth):
    vgs = np.arange(0.0, firstcut.TRANSFER_MAX + firstcut.TRANSFER_STEP / 2, firstcut.TRANSFER_STEP)
    np.savetxt(tmp_path / "transfer.txt", np.column_stack([vgs, transfer(vgs, vth)]))

    # The tangent at the gm peak of this curve lands about 3.5 mV below vth, because of the smoothed onset
    found = extrapolated(tmp_path / "transfer.txt", firstcut.TRANSFER_VDS)
    print(f"transfer: {found:.4f} V against {vth} V")
    assert found == pytest.approx(vth, abs=0.005)


# gm peaks at 0.50 V: 0.50 - 3 uA / 30 uS - 25 mV = 0.375 V
FIVE = "0.40 1e-7\n0.45 1e-6\n0.50 3e-6\n0.55 4e-6\n0.60 4.5e-6\n"


def test_five_rows_are_enough(tmp_path):
    (tmp_path / "transfer.txt").write_text(FIVE)
    assert extrapolated(tmp_path / "transfer.txt", 0.05) == pytest.approx(0.375)


@pytest.mark.parametrize("text, cause", [
    (FIVE.replace("0.60 4.5e-6\n", ""), "no usable points"),
    (FIVE.replace("3e-6", "nan"), "no usable points"),
    (FIVE.replace("3e-6", "3e-6x"), "can't read"),
    (FIVE.replace("0.45 1e-6\n0.50 3e-6", "0.50 3e-6\n0.45 1e-6"), "do not rise"),
    (FIVE.replace("0.50 3e-6", "0.45 3e-6"), "do not rise"),
    ("0.40 1e-7\n0.45 2e-7\n0.50 4e-7\n0.55 8e-7\n0.60 1.6e-6\n", "at the edge"),
    ("0.40 1e-6\n0.45 2e-6\n0.50 2.5e-6\n0.55 2.75e-6\n0.60 2.8e-6\n", "at the edge"),
    (None, "can't read"),
], ids=["four rows", "nan", "garbled", "swapped", "repeated", "gm rising", "gm falling", "missing"])
def test_extrapolated_refusals(tmp_path, text, cause):
    path = tmp_path / "transfer.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FirstCutError, match=rf"^{re.escape(str(path))}: .*{cause}"):
        extrapolated(path, 0.05)


# figures of the paper

@pytest.mark.parametrize("row, dbm, percent", [("gate-bulk", -21.3, 48), ("DC bulk-biased", -20.9, 44)])
def test_table_one_efficiency(row, dbm, percent):
    """Bulk Biased RF Energy Harvesting Dedicated to 900MHz/2.4GHz ISM Bands, section III and Table I.

    Table I gives P_in to 0.1 dB and the efficiency to whole percent, so a row recomputes within 1 point.
    """
    power = PAPER_VOUT ** 2 / PAPER_LOAD
    assert power == pytest.approx(3.6e-6)

    efficiency = 100 * power / (1e-3 * 10 ** (dbm / 10))
    print(f"{row}: {efficiency:.1f} % at {dbm} dBm, Table I gives {percent} %")
    assert efficiency == pytest.approx(percent, abs=1.0)


def test_table_one_traditional_row_is_only_compared():
    """The traditional row of Table I (41 % at -20.4 dBm) recomputes to 39.5 % from 3.6 uW.

    That is more than the 1 point that the rounding of the table allows, so the row is compared, not matched.
    """
    efficiency = 100 * PAPER_VOUT ** 2 / PAPER_LOAD / (1e-3 * 10 ** (-20.4 / 10))
    print(f"traditional: {efficiency:.1f} % at -20.4 dBm, Table I gives 41 %")
    assert efficiency == pytest.approx(39.5, abs=0.05)
    assert abs(efficiency - 41) > 1, "the traditional row of Table I is expected to disagree with 3.6 uW / P_in"


@pytest.mark.parametrize("row, vin, vth", [("traditional", 0.505, 0.305), ("bulk-biased", 0.420, 0.220),
                                           ("DC bulk-biased", 0.450, 0.250)])
def test_table_one_thresholds_by_equation_two(row, vin, vth):
    """Input voltages of Table I at 900 MHz through equation (2), section II.A, for 1.2 V from three stages."""
    assert vin - PAPER_VOUT / (2 * PAPER_STAGES) == pytest.approx(vth, abs=1e-9)
    assert vout_eq2(vin, vth, PAPER_STAGES) == pytest.approx(PAPER_VOUT, abs=1e-9)


# corner points of the cut (design review D3)

@pytest.mark.parametrize("vth, says", [(0.6499, False), (0.65, True), (0.69, True)])
def test_corner_at_or_above_the_amplitude_is_named(vth, says):
    from argrectsizer.corners import Corner
    from argrectsizer.request import Request

    request = Request(load="400k", vout=1.2, freq="900meg", amplitude=0.65)
    point = Corner("ss", "ss", 1.2, -40.0)
    chain, need, warning = firstcut.judge_corner(point, flat(0.5, vth), request, 3)
    assert chain == pytest.approx(vth)
    assert (warning is not None) == says
    if says:
        assert need is None and warning.startswith("at ss -40 C the gate-bulk threshold")
    else:
        # 0.1 mV of drive needs 6000 stages, beyond the limit, yet the cut at tt stands
        assert need is None and warning is None


def test_slow_corner_sets_the_count_where_the_typical_point_needs_fewer():
    from argrectsizer.corners import Corner
    from argrectsizer.request import Request

    # tt reaches 1.2 V at 3 stages, ss -40 C with a higher threshold at 5, and the cut takes 5
    request = Request(load="400k", vout=1.2, freq="900meg", amplitude=0.65)
    choice = pick(grid([(0.5, 0.44)], [(0.5, 0.52)]), "gb", 0.65, 1.2)
    assert (choice.stages, choice.sets) == (5, 1)
    _, need, warning = firstcut.judge_corner(Corner("ss", "ss", 1.2, -40.0), flat(0.5, 0.52), request, choice.stages)
    assert need == 5 and warning is None


def test_points_that_no_single_length_reaches_together_fail():
    # 0.15 um reaches only the first point and 0.5 um only the second
    with pytest.raises(FirstCutError, match="no single L reaches every corner point"):
        pick(grid([(0.15, 0.4), (0.5, 0.76)], [(0.15, 0.76), (0.5, 0.4)]), "gb", 0.75, 1.5)

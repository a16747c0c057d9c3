"""Reduced against extracted netlist"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from argrectsizer import compare, corners
from argrectsizer.compare import CompareError

HERE = Path(__file__).parent
CASES = HERE / "cases" / "compare"
LIMITS = HERE.parent / "signoff" / "rect900.limits.toml"
POINTS = [("tt", 27), ("ss", -40)]


def row(corner, temp, view, vout, cell="rect900_gb"):
    return {"cell": cell, "corner": corner, "temp_c": str(temp), "view": view, "vout_v": str(vout)}


def runs(reduced_tt, reduced_ss, magic=1.2, view="magic-klu"):
    return [row("tt", 27, view, magic), row("tt", 27, "reduced", reduced_tt),
            row("ss", -40, view, magic), row("ss", -40, "reduced", reduced_ss)]


@pytest.mark.parametrize("difference_mv, passed", [(2.999, True), (3.0, True), (3.001, False), (-2.999, True),
                                                   (-3.0, True), (-3.001, False)])
def test_limit(difference_mv, passed):
    verdict = compare.judge(runs(1.2 + difference_mv / 1e3, 1.2), "rect900_gb", POINTS)
    assert verdict.passed is passed
    assert verdict.worst[:3] == ("tt", 27, "magic-klu")
    assert f"by {difference_mv:+.3f} mV" in str(verdict)
    assert str(verdict).startswith("PASS" if passed else "FAIL")


def test_exactly_3_mv_from_csv_text():
    rows = [row("tt", 27, "magic", "1.200"), row("tt", 27, "reduced", "1.203")]
    assert compare.judge(rows, "rect900_gb", [("tt", 27)]).passed


@pytest.mark.parametrize("tt, ss, worst", [(1.201, 1.202, "ss"), (1.202, 1.201, "tt"), (1.199, 1.2015, "ss"),
                                           (1.1985, 1.201, "tt"), (1.2015, 1.198, "ss"), (1.196, 1.2039, "tt")])
def test_worst_point(tt, ss, worst):
    verdict = compare.judge(runs(tt, ss), "rect900_gb", POINTS)
    assert verdict.worst[0] == worst
    expected = max(tt - 1.2, ss - 1.2, key=abs)
    assert verdict.worst[3] == pytest.approx(expected)
    assert verdict.passed is (abs(expected) <= 3e-3)


def test_both_magic_runs_are_compared():
    rows = runs(1.2, 1.2) + [row("tt", 27, "magic", 1.196)]
    verdict = compare.judge(rows, "rect900_gb", POINTS)
    assert verdict.worst[:3] == ("tt", 27, "magic") and not verdict.passed


def test_schematic_and_other_cells_are_left_out():
    rows = runs(1.2, 1.2) + [row("tt", 27, "schematic", 1.3), row("tt", 27, "reduced", 1.0, cell="rect900_trad")]
    assert compare.judge(rows, "rect900_gb", POINTS).passed


@pytest.mark.parametrize("drop, message", [(("ss", "reduced"), "no reduced run at ss -40 C"),
                                           (("tt", "magic-klu"), "no Magic run at tt 27 C")])
def test_missing_run(drop, message):
    rows = [item for item in runs(1.2, 1.2) if (item["corner"], item["view"]) != drop]
    verdict = compare.judge(rows, "rect900_gb", POINTS)
    assert not verdict.passed
    assert str(verdict) == f"FAIL rect900_gb: {message}"


def test_no_rows_fails():
    assert not compare.judge([], "rect900_gb", POINTS).passed
    with pytest.raises(CompareError, match=r"^results missing$"):
        compare.judge(None, "rect900_gb", POINTS)
    with pytest.raises(CompareError, match=r"^no points"):
        compare.judge(runs(1.2, 1.2), "rect900_gb", [])


@pytest.mark.parametrize("change, pattern", [({"vout_v": "1.2x"}, r"row 2: vout_v = '1.2x' is not a number"),
                                             ({"vout_v": ""}, r"row 2: vout_v = '' is not a number"),
                                             ({"vout_v": "nan"}, r"row 2: vout_v = 'nan' is not a number"),
                                             ({"vout_v": None}, r"row 2: vout_v missing"),
                                             ({"temp_c": "warm"}, r"row 2: temp_c = 'warm'"),
                                             ({"view": "layout"}, r"row 2: view 'layout' is not one of"),
                                             ({"corner": ""}, r"row 2: corner missing"),
                                             ({"view": "magic-klu"}, r"row 2: rect900_gb tt 27 C magic-klu given twice")])
def test_garbled_rows(change, pattern):
    rows = runs(1.2, 1.2)
    rows[1] = {**rows[1], **change}
    with pytest.raises(CompareError, match=pattern):
        compare.judge(rows, "rect900_gb", POINTS)


def test_results_file_round_trip(tmp_path):
    rows = [{"cell": "rect900_gb", "corner": "tt", "temp_c": 27.0, "view": view, "vout_v": vout, "tran_s": 1.5,
             "wall_s": 2.0, "equations": 995, "timepoints": 18315} for view, vout in (("magic-klu", 1.2), ("reduced", 1.2021))]
    compare.write_results(tmp_path / "results.csv", rows)
    verdict = compare.judge(compare.read_results(tmp_path / "results.csv"), "rect900_gb", [("tt", 27)])
    assert verdict.passed and verdict.worst[3] == pytest.approx(2.1e-3)


HEADER = ",".join(compare.COLUMNS) + "\n"


@pytest.mark.parametrize("text, pattern", [(None, r"results\.csv: missing$"),
                                           ("cell,corner,vout\nrect900_gb,tt,1.2\n", r"results\.csv: columns "),
                                           (HEADER + "rect900_gb,tt,27,reduced,1.2\n", r"row 1 does not have 9 columns"),
                                           ("", r"results\.csv: columns")])
def test_garbled_or_missing_results_file(tmp_path, text, pattern):
    path = tmp_path / "results.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CompareError, match=pattern):
        compare.read_results(path)


@pytest.mark.parametrize("text, value", [("tt:27", ("tt", 27.0)), ("ss:-40", ("ss", -40.0)), ("ff", ("ff", None))])
def test_points(text, value):
    assert compare.parse_point(text) == value


@pytest.mark.parametrize("text", ["tt:warm", ":27", "tt:nan"])
def test_garbled_point(text):
    with pytest.raises(CompareError, match=r"^point "):
        compare.parse_point(text)


def test_deck_lengths_are_counts_of_periods(tmp_path):
    corner = corners.corner("tt", path=LIMITS)
    text = compare.deck("rect900_gb", "magic-klu", tmp_path / "cell.spice", corner)
    assert text.startswith("* compare rect900_gb magic-klu at tt, 1.2 V, 27 C\n")
    assert "\n.options method=trap klu\n" in text
    assert "\nvrf rf 0 sin(0 0.65 900meg)\nxdut rf vout 0 rect900_gb\nrload vout 0 400k\ncload vout 0 10p\n" in text
    assert "\ntran 5.55555556e-11 1e-06 0 5.55555556e-11\n" in text
    assert "\nmeas tran vout avg v(vout) from=9e-07 to=1e-06\n" in text
    assert "uic" not in text
    assert "klu" not in compare.deck("rect900_gb", "magic", tmp_path / "cell.spice", corner)


def test_netlist_checks(tmp_path):
    with pytest.raises(CompareError, match=r"cell\.spice: missing$"):
        compare.check_netlist(tmp_path / "cell.spice", "tinyrect")
    (tmp_path / "cell.spice").write_text(".subckt tinyrect VOUT RF VSS\n.ends\n")
    with pytest.raises(CompareError, match=r"has ports vout rf vss, expected RF VOUT VSS"):
        compare.check_netlist(tmp_path / "cell.spice", "tinyrect")
    with pytest.raises(CompareError, match=r"no \.subckt other"):
        compare.check_netlist(tmp_path / "cell.spice", "other")
    compare.check_netlist(CASES / "tinyrect.extracted.spice", "tinyrect")


def command(folder, reduced, *extra):
    for view, name in (("extracted", "tinyrect.extracted.spice"), ("reduced", reduced)):
        if name:
            (folder / "build" / view).mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, folder / "build" / view / "tinyrect.spice")
    environment = {**os.environ, "PYTHONPATH": str(HERE.parent / "src")}
    done = subprocess.run([sys.executable, "-m", "argrectsizer.compare", "--cell", "tinyrect", "--point", "tt:27",
                           "ff:85", "--workers", "2", "--limits", str(LIMITS), *extra],
                          cwd=folder, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_command_passes_a_matching_pair(tmp_path):
    done = command(tmp_path, "tinyrect.reduced.spice")
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1].startswith("PASS tinyrect: worst point ")
    rows = compare.read_results(tmp_path / "build" / "compare" / "results.csv")
    assert [(item["corner"], item["view"]) for item in rows] == [("tt", "magic-klu"), ("tt", "reduced"),
                                                                 ("ff", "magic-klu"), ("ff", "reduced")]
    assert all(0.1 < float(item["vout_v"]) < 1 for item in rows)


def test_command_fails_a_pair_that_differs(tmp_path):
    done = command(tmp_path, "tinyrect.off.spice")
    assert done.returncode == 1
    verdict = done.stdout.splitlines()[-1]
    assert verdict.startswith("FAIL tinyrect: worst point ") and verdict.endswith(" mV (limit 3 mV)")
    assert abs(float(verdict.split(" by ")[1].split()[0])) > 3


def test_command_fails_without_the_reduced_netlist(tmp_path):
    done = command(tmp_path, None)
    assert done.returncode == 1
    assert done.stderr.strip() == "compare: build/reduced/tinyrect.spice: missing"
    assert "PASS" not in done.stdout


def test_command_fails_without_a_reduced_run(tmp_path):
    done = command(tmp_path, "tinyrect.reduced.spice", "--views", "magic")
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "FAIL tinyrect: no reduced run at tt 27 C (and 1 more)"

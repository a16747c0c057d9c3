"""Rows vout and pce of the reference at every point of the limits"""

import csv
import tomllib
from pathlib import Path

import pytest

from argrectsizer import corners, optimize

FIGURES = Path(__file__).resolve().parent / "cases" / "signoff" / "rect900_gb.steady.csv"


def limit(row):
    table = tomllib.loads(corners.LIMITS.read_text())
    return next(entry["min"] for entry in table["spec"] if entry["name"] == row)


def figures():
    with FIGURES.open() as file:
        lines = [line for line in file if not line.startswith("#")]
    return {optimize.point_key(row["corner"], float(row["temp_c"])): {"vout": float(row["vout_v"]),
                                                                      "pce": float(row["pce_pct"])}
            for row in csv.DictReader(lines)}


def test_the_figures_cover_every_point_of_row_vout():
    points = {optimize.point_key(name, temp) for name in corners.load()
              for temp in corners.row_temperatures("vout")}
    assert set(figures()) == points and len(points) == 15


@pytest.mark.xfail(strict=True, reason="listed miss: row pce at -40 C reads 18.10 % at ss and 16.85 % at fs against "
                                       "20 % (signoff/pending rect900:spec:pce)")
def test_the_reference_meets_rows_vout_and_pce_at_every_point():
    found = optimize.misses(figures(), limit("vout"), limit("pce"), set(corners.row_temperatures("pce")))
    print(found)
    assert found == []


def test_the_miss_at_minus_40_c_is_what_the_check_reports():
    found = optimize.misses(figures(), limit("vout"), limit("pce"), set(corners.row_temperatures("pce")))
    assert found == [("pce", "16.85 % at fs -40 C, below the 20 % of row pce,", 2)]

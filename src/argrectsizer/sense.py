"""Input amplitude of the sense bench"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import power

SETTINGS_FILE = "sense.settings"
RECORD_FILE = "sense.record"
SETTING_NAMES = ("low_mv", "high_mv", "grid_mv", "target_a", "cells")

# the bracket of the search: the kit rates each diode for 1.8 V, about twice the amplitude
LOW_MV = 300
HIGH_MV = 900
GRID_MV = 1
# windows that one amplitude may take to settle, and the whole search
STEP_WINDOWS = 60
SEARCH_WINDOWS = 600

# the two cells that row margin compares, by their key in the deck
GATE_BULK = "gb"
TRADITIONAL = "trad"


class SenseError(ValueError):
    """A search that can't give an amplitude, in one line."""


@dataclass
class Search:
    """The steps of one bisection and its final bracket, in mV and A."""

    low_mv: int
    high_mv: int
    steps: list = field(default_factory=list)

    @property
    def middle_mv(self):
        return (self.low_mv + self.high_mv) / 2


def bisect(measure, low_mv=LOW_MV, high_mv=HIGH_MV, target=3e-6, grid_mv=GRID_MV):
    """Bisect on a grid of grid_mv for the amplitude where measure(mv) crosses target.

    Both ends are measured first, and the sense of the crossing is taken from them, so a current that rises and
    one that falls with the amplitude are both found. A bracket whose ends lie on the same side of the target,
    and a measurement that fails or is not a number, fail the search."""
    for name, value in (("low_mv", low_mv), ("high_mv", high_mv), ("grid_mv", grid_mv)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise SenseError(f"{name}: {value!r} is not a whole number of mV")
    if grid_mv < 1 or high_mv - low_mv < grid_mv:
        raise SenseError(f"bracket {low_mv} to {high_mv} mV is narrower than the grid of {grid_mv} mV")
    if not (isinstance(target, (int, float)) and math.isfinite(target)):
        raise SenseError(f"target: {target!r} is not a number")
    search = Search(low_mv, high_mv)

    def above(mv):
        value = measure(mv)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SenseError(f"the run at {mv} mV gave no held current ({value!r})")
        search.steps.append((mv, float(value)))
        return value >= target

    low_above = above(low_mv)
    if above(high_mv) == low_above:
        side = "above" if low_above else "below"
        raise SenseError(f"no crossing between {low_mv} and {high_mv} mV: the held current is {side} "
                         f"{target:.4g} A at both ends")
    while search.high_mv - search.low_mv > grid_mv:
        middle = (search.low_mv + search.high_mv) // 2
        if above(middle) == low_above:
            search.low_mv = middle
        else:
            search.high_mv = middle
    return search


def replay(recorded, low_mv, high_mv, target, grid_mv=GRID_MV):
    """The bisection of a deck, taken again from the currents that the deck recorded.

    The deck must have measured exactly the amplitudes that the bisection asks for, in that order."""
    queue = list(recorded)

    def measure(mv):
        if not queue:
            raise SenseError(f"the deck's record ends where the search asks for {mv} mV")
        found_mv, value = queue.pop(0)
        if found_mv != mv:
            raise SenseError(f"the deck measured {found_mv} mV where the search asks for {mv} mV")
        return value

    search = bisect(measure, low_mv, high_mv, target, grid_mv)
    if queue:
        raise SenseError(f"the deck's record holds {len(queue)} steps past the end of the search")
    return search


def margin_mv(vin_gb_mv, vin_trad_mv):
    """The amplitude that the gate-bulk cell saves against the traditional one, trad less gb."""
    return vin_trad_mv - vin_gb_mv


def straddles(low_vout, high_vout, target):
    """Steady runs at the two ends of the final bracket fall on either side of the target: below at the
    lower end, at or above it at the upper end."""
    return low_vout < target <= high_vout


# files of a run


def _lines(path):
    try:
        return power._lines(path)
    except power.PowerError as error:
        raise SenseError(str(error)) from None


def _number(text, path, where):
    try:
        return power._number(text, path, where)
    except power.PowerError as error:
        raise SenseError(str(error)) from None


def read_settings(path):
    found = {}
    for number, words in _lines(path):
        if not words or words[0] not in SETTING_NAMES or words[0] in found:
            raise SenseError(f"{path}: line {number}: expected each of {', '.join(SETTING_NAMES)} once")
        if words[0] == "cells":
            if len(words) < 2:
                raise SenseError(f"{path}: line {number}: no cells")
            found["cells"] = words[1:]
            continue
        if len(words) != 2:
            raise SenseError(f"{path}: line {number}: expected a name and a number")
        found[words[0]] = _number(words[1], path, f"line {number}")
    missing = [name for name in SETTING_NAMES if name not in found]
    if missing:
        raise SenseError(f"{path}: {', '.join(missing)} missing")
    for name in ("low_mv", "high_mv", "grid_mv"):
        if found[name] != int(found[name]):
            raise SenseError(f"{path}: {name} = {found[name]} is not a whole number of mV")
        found[name] = int(found[name])
    return found


def read_record(path, cells):
    """Each cell's steps as (mV, A), in the order that the deck measured them."""
    lines = _lines(path)
    if [word.lower() for word in lines[0][1]] != ["cell", "amplitude_mv", "held_current_a", "windows"]:
        raise SenseError(f"{path}: expected the header cell amplitude_mv held_current_a windows")
    steps = {cell: [] for cell in cells}
    for number, words in lines[1:]:
        if len(words) != 4 or words[0] not in steps:
            raise SenseError(f"{path}: line {number}: expected a cell of {', '.join(cells)} and three numbers")
        mv = _number(words[1], path, f"line {number}")
        if mv != int(mv):
            raise SenseError(f"{path}: line {number}: {words[1]} is not a whole number of mV")
        steps[words[0]].append((int(mv), _number(words[2], path, f"line {number}")))
    return steps


def measure(folder):
    """Each cell's search from a sense run folder, replayed from what its deck recorded."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SenseError(f"{folder}: no such folder")
    settings = read_settings(folder / SETTINGS_FILE)
    recorded = read_record(folder / RECORD_FILE, settings["cells"])
    found = {}
    for cell in settings["cells"]:
        try:
            found[cell] = replay(recorded[cell], settings["low_mv"], settings["high_mv"], settings["target_a"],
                                 settings["grid_mv"])
        except SenseError as error:
            raise SenseError(f"{cell}: {error}") from None
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m argrectsizer.sense",
                                     description="Input amplitudes and margin of a sense run from its record.")
    parser.add_argument("folder", help=f"run folder holding {SETTINGS_FILE} and {RECORD_FILE}")
    options = parser.parse_args(arguments)
    found = power.guarded("sense", SenseError, lambda: measure(options.folder))
    if found is None:
        return 1

    for cell, search in found.items():
        print(f"sense: {cell} crosses between {search.low_mv} and {search.high_mv} mV after {len(search.steps)} "
              f"steps")
        print(f"vin_{cell}_mv = {search.middle_mv:.6g}")
        print(f"vin_{cell}_low_mv = {search.low_mv}")
        print(f"vin_{cell}_high_mv = {search.high_mv}")
    if GATE_BULK in found and TRADITIONAL in found:
        print(f"margin_mv = {margin_mv(found[GATE_BULK].middle_mv, found[TRADITIONAL].middle_mv):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

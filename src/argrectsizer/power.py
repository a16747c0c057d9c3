"""Input power of a bench"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline

from . import simulation
from .netlist import ENVIRONMENT

WINDOW_FILE = "steady.window"
RECORD_FILE = "steady.rf"
WINDOW_NAMES = ("freq", "start_period", "periods", "load_ohm")
COLUMNS = ("time", "vrf", "irf", "vout")
POINTS_PER_PERIOD = 64
SENSE_FRACTION = 1e-4
AGREEMENT = 0.02
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")


class PowerError(ValueError):
    """An input power that can't be measured or trusted, in one line."""


@dataclass(frozen=True)
class Window:
    freq: float
    start_period: int
    periods: int
    load_ohm: float

    @property
    def start(self):
        return self.start_period / self.freq

    @property
    def stop(self):
        return (self.start_period + self.periods) / self.freq


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    vrf: np.ndarray
    irf: np.ndarray
    vout: np.ndarray


@dataclass(frozen=True)
class Power:
    pin_w: float
    pin_fft_w: float
    vout_v: float
    pout_w: float
    pce_pct: float


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise PowerError(f"{path}: empty")
    return lines


def _number(text, path, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise PowerError(f"{path}: {where}: {text!r} is not a finite number")
    return float(text)


def read_window(path):
    values = {}
    for number, words in _lines(path):
        if len(words) != 2:
            raise PowerError(f"{path}: line {number}: expected a name and a value, found {len(words)} words")
        name, text = words
        if name not in WINDOW_NAMES:
            raise PowerError(f"{path}: line {number}: unknown name {name!r}")
        if name in values:
            raise PowerError(f"{path}: line {number}: {name} given twice")

        # The window must hold a whole number of periods, so the counts are refused unless written as integers
        if name in ("start_period", "periods"):
            if not INTEGER.fullmatch(text):
                raise PowerError(f"{path}: line {number}: {name} {text!r} is not an integer")
            values[name] = int(text)
        else:
            values[name] = _number(text, path, f"line {number}: {name}")

    missing = [name for name in WINDOW_NAMES if name not in values]
    if missing:
        raise PowerError(f"{path}: {', '.join(missing)} missing")

    # check the ranges
    for name in ("freq", "load_ohm"):
        if values[name] <= 0:
            raise PowerError(f"{path}: {name} {values[name]:g} is not positive")
    if values["start_period"] < 0:
        raise PowerError(f"{path}: start_period {values['start_period']} is negative")
    if values["periods"] < 1:
        raise PowerError(f"{path}: periods {values['periods']} is below 1")
    return Window(**values)


def read_record(path):
    lines = _lines(path)

    # match the columns by name
    number, names = lines[0]
    if sorted(names) != sorted(COLUMNS):
        raise PowerError(f"{path}: line {number}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    order = [names.index(name) for name in COLUMNS]

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise PowerError(f"{path}: line {number}: {len(words)} values, expected {len(names)}")
        rows.append([_number(words[index], path, f"line {number}: {names[index]}") for index in order])
    if len(rows) < 2:
        raise PowerError(f"{path}: {len(rows)} rows, at least 2 are needed")

    data = np.array(rows).T
    backward = np.flatnonzero(np.diff(data[0]) <= 0)
    if backward.size:
        raise PowerError(f"{path}: line {lines[backward[0] + 2][0]}: time does not increase")
    return Record(*data)


def check_cover(time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise PowerError(f"record runs from {time[0]:.9g} s to {time[-1]:.9g} s and does not cover "
                         f"the window from {start:.9g} s to {stop:.9g} s")


def whole_periods(start, stop, freq):
    periods = (stop - start) * freq
    count = round(periods)
    if count < 1 or abs(periods - count) > 1e-6 * max(count, 1):
        raise PowerError(f"window of {periods:.9g} periods is not a whole number of periods")
    return count


def clip(time, start, stop, *series):
    time = np.asarray(time, dtype=float)
    check_cover(time, start, stop)
    inside = (time > start) & (time < stop)
    clipped = [np.concatenate(([start], time[inside], [stop]))]
    for values in series:
        values = np.asarray(values, dtype=float)
        ends = np.interp([start, stop], time, values)
        clipped.append(np.concatenate((ends[:1], values[inside], ends[1:])))
    return clipped


def mean(time, values, start, stop):
    grid, values = clip(time, start, stop, values)
    return float(trapezoid(values, grid) / (stop - start))


def average(time, v, i, start, stop):
    grid, v, i = clip(time, start, stop, v, i)
    return float(trapezoid(-v * i, grid) / (stop - start))


def phasors(time, v, i, start, stop, freq):
    periods = whole_periods(start, stop, freq)
    check_cover(np.asarray(time, dtype=float), start, stop)

    # resample one point short of the window end, so the FFT sees whole periods
    count = POINTS_PER_PERIOD * periods
    grid = start + (stop - start) * np.arange(count) / count
    v1 = np.fft.rfft(CubicSpline(time, v)(grid))[periods] * 2 / count
    i1 = np.fft.rfft(CubicSpline(time, i)(grid))[periods] * 2 / count
    return v1, i1


def fundamental(time, v, i, start, stop, freq):
    v1, i1 = phasors(time, v, i, start, stop, freq)
    return float(-0.5 * (v1 * np.conj(i1)).real)


def check_sense(pin_w, apparent_w, name="input power"):
    if pin_w < -SENSE_FRACTION * apparent_w:
        raise PowerError(f"{name} {pin_w * 1e6:.6g} uW is negative against an apparent power of "
                         f"{apparent_w * 1e6:.6g} uW, so the current sense irf is swapped")


def measure(folder):
    folder = Path(folder)
    window = read_window(folder / WINDOW_FILE)
    path = folder / RECORD_FILE
    record = read_record(path)
    start, stop = window.start, window.stop

    # Name the record in the errors of the array checks, because those don't know the file
    try:
        pin_w = average(record.time, record.vrf, record.irf, start, stop)
        v1, i1 = phasors(record.time, record.vrf, record.irf, start, stop, window.freq)
        pin_fft_w = float(-0.5 * (v1 * np.conj(i1)).real)
        apparent_w = float(0.5 * abs(v1) * abs(i1))
        check_sense(pin_w, apparent_w, "input power")
        check_sense(pin_fft_w, apparent_w, "input power of the fundamental")
        vout_v = mean(record.time, record.vout, start, stop)
    except PowerError as error:
        raise PowerError(f"{path}: {error}") from None

    # compare the two readings
    if pin_w <= 0:
        raise PowerError(f"{path}: input power {pin_w * 1e6:.6g} uW is not positive, so there is no efficiency")
    if abs(pin_fft_w - pin_w) > AGREEMENT * pin_w:
        raise PowerError(f"{path}: input power of the fundamental {pin_fft_w * 1e6:.6g} uW differs from the "
                         f"average {pin_w * 1e6:.6g} uW by more than {AGREEMENT:.0%}")

    pout_w = vout_v ** 2 / window.load_ohm
    return Power(pin_w, pin_fft_w, vout_v, pout_w, 100 * pout_w / pin_w)


def _text(value):
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def check_deck(load_lines, freq=900e6, amplitude=0.65, periods=10, start_period=20, load_ohm=400e3, vout="v(rf)"):
    template = ENVIRONMENT.get_template("power_check.sp.j2")
    return template.render(load_lines=list(load_lines), freq=_text(freq), amplitude=_text(amplitude),
                           periods=int(periods), start_period=int(start_period), load_ohm=_text(load_ohm),
                           vout=vout, options=simulation.options(), step=repr(simulation.step(freq)),
                           stop=repr((start_period + periods + 1) / freq), window_file=WINDOW_FILE,
                           record_file=RECORD_FILE)


def guarded(name, errors, work):
    """The result of a post script's work, or None after one line that says why it failed."""
    try:
        return work()
    except errors as error:
        print(f"{name}: {error}", flush=True)
    except Exception as error:
        # A crash must never read as a pass, so it ends the run like a failed check
        print(f"{name}: internal error, {type(error).__name__}: {error}", flush=True)
    return None


def _measure_folder(folder):
    if not Path(folder).is_dir():
        raise PowerError(f"{folder}: no such folder")
    return measure(folder)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m argrectsizer.power",
                                     description="Input power and efficiency of a steady bench from its waveforms.")
    parser.add_argument("folder", help=f"run folder holding {WINDOW_FILE} and {RECORD_FILE}")
    options = parser.parse_args(arguments)
    result = guarded("power", PowerError, lambda: _measure_folder(options.folder))
    if result is None:
        return 1

    print(f"pin_uw = {result.pin_w * 1e6:.6g}")
    print(f"pin_fft_uw = {result.pin_fft_w * 1e6:.6g}")
    print(f"pce = {result.pce_pct:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

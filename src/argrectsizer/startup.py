"""Start-up time of the tran bench"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import power, wells

FINAL_FILE = "tran.final"
WAVE_FILE = "tran.vout"
WELLS_FILE = "tran.wells"
FINAL_NAMES = ("vfinal", "fraction", "freq", "periods")

# row t90: VOUT must reach 90 % of its final value within 50 us
FRACTION = 0.9
LIMIT_US = 50.0
# the run from zero stops this far past the level, far more than the six printed digits of vfinal and of the
# level can move it (5 uV at 3 V)
STOP_PAST_MV = 1.0

# the comparison with a run from zero to the end
AGREE_MV = 5.0
AGREE_SHARE = 0.02
LENGTH_TIMES = 5


class StartupError(ValueError):
    """A start-up time that can't be measured, in one line."""


@dataclass(frozen=True)
class Final:
    vfinal: float
    fraction: float
    freq: float
    periods: int

    @property
    def level(self):
        return self.fraction * self.vfinal

    @property
    def limit_s(self):
        return self.periods / self.freq


def limit_periods(freq, limit_us=LIMIT_US):
    """The whole RF periods of the run from zero: the fewest that cover limit_us."""
    if not (isinstance(freq, (int, float)) and math.isfinite(freq) and freq > 0):
        raise StartupError(f"freq: {freq!r} is not a frequency above 0 Hz")
    return math.ceil(limit_us * 1e-6 * freq - 1e-9)


def crossing(time, vout, level):
    """First time at which vout reaches level, linear between samples; None where it never does.

    A waveform that crosses, dips below and crosses again gives its first crossing."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or len(time) < 2:
        raise StartupError(f"waveform: {len(np.atleast_1d(time))} times and {len(np.atleast_1d(vout))} values, "
                           f"at least 2 of each and as many of one as of the other are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))) or not math.isfinite(level):
        raise StartupError("waveform: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise StartupError("waveform: time does not increase")
    above = np.nonzero(vout >= level)[0]
    if not len(above):
        return None
    index = int(above[0])
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], vout[index - 1], vout[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def t90(time, vout, final):
    """The time to final.level in s; fails where VOUT does not reach it within the run's limit."""
    found = crossing(time, vout, final.level)
    if found is None or found > final.limit_s * (1 + 1e-12):
        reached = float(np.max(vout))
        raise StartupError(f"VOUT reached {reached:.4f} V, never {final.level:.4f} V ({final.fraction * 100:g} % "
                           f"of {final.vfinal:.4f} V), within {final.periods} periods ({final.limit_s * 1e6:g} us)")
    return found


def _lines(path):
    try:
        return power._lines(path)
    except power.PowerError as error:
        raise StartupError(str(error)) from None


def read_final(path):
    """vfinal, fraction, freq and periods from the file that the tran deck writes."""
    lines = _lines(path)
    found = {}
    for number, words in lines:
        if len(words) != 2 or words[0] not in FINAL_NAMES:
            raise StartupError(f"{path}: line {number}: expected one of {', '.join(FINAL_NAMES)} and a number")
        if words[0] in found:
            raise StartupError(f"{path}: line {number}: {words[0]} given twice")
        try:
            found[words[0]] = power._number(words[1], path, f"line {number}")
        except power.PowerError as error:
            raise StartupError(str(error)) from None
    missing = [name for name in FINAL_NAMES if name not in found]
    if missing:
        raise StartupError(f"{path}: {', '.join(missing)} missing")
    if found["vfinal"] <= 0 or not 0 < found["fraction"] < 1 or found["freq"] <= 0 or found["periods"] < 1 \
            or found["periods"] != int(found["periods"]):
        raise StartupError(f"{path}: values out of range ({found})")
    return Final(found["vfinal"], found["fraction"], found["freq"], int(found["periods"]))


def read_wave(path):
    """Time and VOUT as wrdata wrote them, one scale and a vector name line."""
    lines = _lines(path)
    header = [word.lower() for word in lines[0][1]]
    if header[:1] != ["time"] or "v(vout)" not in header and "vout" not in header:
        raise StartupError(f"{path}: expected a header of time and v(vout), found {' '.join(lines[0][1])!r}")
    column = header.index("v(vout)") if "v(vout)" in header else header.index("vout")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise StartupError(f"{path}: line {number}: {len(words)} values, expected {len(header)}")
        try:
            rows.append((power._number(words[0], path, f"line {number}"),
                         power._number(words[column], path, f"line {number}")))
        except power.PowerError as error:
            raise StartupError(str(error)) from None
    if len(rows) < 2:
        raise StartupError(f"{path}: {len(rows)} rows, at least 2 are needed")
    data = np.array(rows).T
    return data[0], data[1]


@dataclass(frozen=True)
class Startup:
    t90_us: float
    vfinal: float
    end_us: float
    wells: object = None


def measure(folder, deck="run.sp", netlist=None):
    """t90 of one tran run folder, and the well figures of its start-up where the deck has junctions.

    signoff writes the deck of a run as run.sp, the tool's own runs as deck.sp with the netlist given."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StartupError(f"{folder}: no such folder")
    final = read_final(folder / FINAL_FILE)
    time, vout = read_wave(folder / WAVE_FILE)
    found = t90(time, vout, final)

    # well figures over the whole run from zero
    deck_path = folder / deck
    figures = None
    if deck_path.is_file():
        text = deck_path.read_text(errors="replace")
        names = [name for name, _ in wells.junction_lines(text)]
        if names:
            try:
                wells.check_nodes(text, netlist or wells.simulated_netlist(folder, text))
                well_time, waves = wells.read_wells(folder / WELLS_FILE, names)
                figures = wells.figures(well_time, waves, float(well_time[0]), float(well_time[-1]))
            except wells.WellError as error:
                raise StartupError(str(error)) from None
    elif deck != "run.sp":
        raise StartupError(f"{deck_path}: missing")
    return Startup(found * 1e6, final.vfinal, float(time[-1]) * 1e6, figures)


def agree(t90_us, vfinal, full_time, full_vout, settled):
    """Hold the tran bench to a run from zero to the end: its own 90 % crossing within 2 % of t90_us, its
    settled VOUT within 5 mV of vfinal, and at least five times t90 long. Returns the run's crossing in us."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (t90_us, vfinal, settled)):
        raise StartupError("agree: t90, vfinal and the settled VOUT must be numbers")
    own = crossing(full_time, full_vout, FRACTION * settled)
    if own is None:
        raise StartupError(f"the run to the end never reaches {FRACTION * settled:.4f} V")
    own_us = own * 1e6
    length_us = float(np.asarray(full_time)[-1]) * 1e6
    if length_us < LENGTH_TIMES * t90_us:
        raise StartupError(f"the run to the end is {length_us:.3f} us long, under {LENGTH_TIMES} times t90 "
                           f"({LENGTH_TIMES * t90_us:.3f} us)")
    if abs(settled - vfinal) * 1e3 > AGREE_MV:
        raise StartupError(f"the run to the end settles at {settled:.4f} V, {abs(settled - vfinal) * 1e3:.2f} mV "
                           f"from the held secant's {vfinal:.4f} V (at most {AGREE_MV:g} mV)")
    if abs(own_us - t90_us) > AGREE_SHARE * t90_us:
        raise StartupError(f"the run to the end crosses 90 % at {own_us:.4f} us against t90 {t90_us:.4f} us, "
                           f"more than {AGREE_SHARE * 100:g} % apart")
    return own_us


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m argrectsizer.startup",
                                     description="Start-up time of a tran run from its VOUT waveform.")
    parser.add_argument("folder", help=f"run folder holding {FINAL_FILE} and {WAVE_FILE}")
    options = parser.parse_args(arguments)
    result = power.guarded("startup", StartupError, lambda: measure(options.folder))
    if result is None:
        return 1

    print(f"startup: VOUT crossed {FRACTION * 100:g} % of {result.vfinal:.6g} V after {result.t90_us:.6g} us")
    print(f"t90_us = {result.t90_us:.6g}")
    if result.wells is not None:
        print(f"startup: largest forward bias on {result.wells.bias_junction}, largest forward current on "
              f"{result.wells.current_junction}")
        print(f"pw_fwd_mv = {result.wells.bias_mv:.6g}")
        print(f"pw_fwd_ua = {result.wells.current_ua:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

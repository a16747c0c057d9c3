# charge of one p-well junction against its bias, drawn and folded, where ngspice switches to its forward formula

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import corners, design, ngspice, wells  # noqa: E402

BUILD = ROOT / "build" / "studies" / "wells"
RAMP_V = (-1.0, 0.8)
RAMP_S = 1e-6
STEP_S = 1e-9
FC = 0.5
PHP_V, TPHP = 0.5348, 0.001675


def deck(corner, area, perimeter):
    lines = [f"* p-well junction charge at {corner}", corners.header(corner).rstrip("\n"),
             *wells.deck(design.load(ROOT / "designs" / "rect900_gb.json"))["params"],
             f"vramp a 0 pwl(0 {RAMP_V[0]} {RAMP_S:g} {RAMP_V[1]})",
             f"dj a 0 {wells.WELL_MODEL} area={area:g} pj={perimeter:g}",
             ".options method=trap", ".control", "set num_threads=1", "save time v(a) @dj[charge] @dj[cd]",
             f"tran {STEP_S:g} {RAMP_S:g} 0 {STEP_S:g}", "set wr_singlescale", "wrdata charge.txt v(a) @dj[charge] @dj[cd]",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def largest_jump(folder):
    data = np.loadtxt(folder / "charge.txt")
    volts, charge, capacitance = data[:, 1], data[:, 2], data[:, 3]

    # the charge step between samples against the one that the model's own capacitance predicts
    steps = np.diff(charge)
    expected = 0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(volts)
    inside = volts[1:] > RAMP_V[0] + 0.05
    excess = np.where(inside, np.abs(steps - expected), 0)
    index = int(np.argmax(excess))
    return volts[index + 1], excess[index]


def main():
    parser = argparse.ArgumentParser(description="charge of one p-well junction against its bias")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=-40)
    options = parser.parse_args()
    corner = corners.corner(options.corner, options.temp)
    junction = wells.junctions(design.load(ROOT / "designs" / "rect900_gb.json"))[0]
    folded = junction.area_um2 + wells.SIDEWALL_UM * junction.perimeter_um
    print(f"sidewall switches to its forward formula at fc*php = {FC * (PHP_V - TPHP * (options.temp - 27)):.4f} V")
    for label, area, perimeter in (("drawn", junction.area_um2, junction.perimeter_um), ("folded", folded, 0)):
        folder = BUILD / f"charge_{label}_{corner.name}_{corner.temp:g}"
        ngspice.run(deck(corner, area, perimeter), folder, usage=())
        volts, jump = largest_jump(folder)
        print(f"{label} ({area:g} um2, {perimeter:g} um): largest charge step beyond the slope "
              f"{jump * 1e15:.3f} fC at {volts:.4f} V", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

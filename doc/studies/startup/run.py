# tran bench against a run from zero to the end, and a hand estimate of t90 from held currents

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice, startup  # noqa: E402
from argrectsizer.netlist import ENVIRONMENT  # noqa: E402
from argrectsizer.request import Request  # noqa: E402

BUILD = ROOT / "build" / "studies" / "startup"
HERE = Path(__file__).resolve().parent
# from zero: at least five times t90, then until two windows agree within 0.2 mV, at most 400 windows
MOST_WINDOWS = 400
# held VOUT of the hand estimate, as shares of the final VOUT
SHARES = (0.3, 0.6, 0.9)
MIM_FF_UM2 = 2.0
SETTLED = re.compile(r"^settled at VOUT (\S+) V: (\S+) A", re.M)


def main():
    parser = argparse.ArgumentParser(description="tran bench checks")
    parser.add_argument("--design", default="designs/rect900_gb.json")
    parser.add_argument("--point", default="tt:27")
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    options = parser.parse_args()
    built = design.load(ROOT / options.design)
    netlist = (ROOT / "build" / "reduced" / f"{built.name}.spice").resolve()
    name, _, temp = options.point.partition(":")
    corner = corners.corner(name, float(temp))
    out = BUILD / built.name
    request = Request.from_dict(built.request)

    # the bench itself, for t90 and the final VOUT
    print(f"tran at {name} {temp} C on {netlist}", flush=True)
    row = bench.run_tran(built, netlist, corner, out / f"tran_{name}_{temp}")
    print(f"tran: t90 {row.t90_us:.4f} us, vfinal {row.vfinal:.5f} V in {row.wall_s:.1f} s", flush=True)

    # the run to the end and the held currents, four at once
    window_s = bench.WINDOW_PERIODS / request.freq
    least = math.ceil(startup.LENGTH_TIMES * row.t90_us * 1e-6 / window_s) + 1
    jobs = [lambda: to_end(built, netlist, corner, out, least)]
    jobs += [lambda share=share: held(built, netlist, corner, out, share * row.vfinal) for share in SHARES]
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        results = [future.result() for future in [pool.submit(job) for job in jobs]]
    (time, vout, settled, end_s), currents = results[0], results[1:]

    # the comparison of the tran bench with the run to the end
    own_us = startup.agree(row.t90_us, row.vfinal, time, vout, settled)
    print(f"to the end: {time[-1] * 1e6:.2f} us in {end_s:.1f} s, settled {settled:.5f} V "
          f"({1000 * (settled - row.vfinal):+.3f} mV from vfinal), 90 % crossing {own_us:.4f} us "
          f"({100 * (own_us - row.t90_us) / row.t90_us:+.3f} % from t90)", flush=True)

    # hand estimate: the load and the capacitors of the chain charged by the held current less the load's
    estimate = hand(built, request, row.vfinal, currents)
    print(f"hand estimate: C = {estimate['c_pf']:.2f} pF, held current {estimate['i0_ua']:.2f} uA at 0 V on the "
          f"parabola, t90 {estimate['t90_us']:.3f} us against {row.t90_us:.3f} us "
          f"(ratio {estimate['t90_us'] / row.t90_us:.2f})", flush=True)

    rows = [{"what": "tran bench", "value": f"{row.t90_us:.4f}", "unit": "us", "note": f"vfinal {row.vfinal:.5f} V, "
             f"{row.wall_s:.1f} s"},
            {"what": "run to the end, 90 % crossing", "value": f"{own_us:.4f}", "unit": "us",
             "note": f"{time[-1] * 1e6:.2f} us long, settled {settled:.5f} V, {end_s:.1f} s"},
            {"what": "settled less vfinal", "value": f"{1000 * (settled - row.vfinal):+.3f}", "unit": "mV",
             "note": "at most 5 mV apart"},
            {"what": "crossing less t90", "value": f"{100 * (own_us - row.t90_us) / row.t90_us:+.3f}", "unit": "%",
             "note": "at most 2 % apart"}]
    for (vout_held, current) in currents:
        rows.append({"what": f"held current at {vout_held:.4f} V", "value": f"{current * 1e6:.4f}", "unit": "uA",
                     "note": f"load takes {vout_held / request.load * 1e6:.4f} uA"})
    rows += [{"what": "capacitance charged", "value": f"{estimate['c_pf']:.2f}", "unit": "pF",
              "note": estimate["parts"]},
             {"what": "hand estimate of t90", "value": f"{estimate['t90_us']:.3f}", "unit": "us",
              "note": f"{estimate['t90_us'] / row.t90_us:.2f} times the bench"}]
    path = HERE / f"{built.name}_{name}_{temp}.csv"
    with path.open("w", newline="") as file:
        writer = csv.DictWriter(file, ("what", "value", "unit", "note"))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)}")
    return 0


def to_end(built, netlist, corner, out, least):
    header = corners.header(corner, "from zero to the end") + f'.include "{netlist}"\n'
    deck = bench.from_zero(built, MOST_WINDOWS * bench.WINDOW_PERIODS, header,
                           least=least * bench.WINDOW_PERIODS, netlist=netlist)
    folder = out / f"zero_{corner.name}_{corner.temp:g}"
    result = ngspice.run(deck, folder, figures=("vout",), usage=())
    time, vout = startup.read_wave(folder / "zero.vout")
    return time, vout, result.figure("vout"), result.wall_s


def held(built, netlist, corner, out, vout):
    # the steady deck with a secant tolerance that accepts the first settled window at the held start
    target = replace(corner, vdd=vout)
    header = corners.header(target, f"held at {vout:.4f} V") + f'.include "{netlist}"\n'
    settings = {**bench._held(built), "secant": "1e9"}
    deck = ENVIRONMENT.get_template("steady.sp.j2").render(
        **bench._common(built, header, None, netlist), **settings, load_windows=1, drift_mv="1e9")
    folder = out / f"held_{corner.name}_{corner.temp:g}_{vout:.4f}"
    ngspice.run(deck, folder, usage=())
    found = SETTLED.findall((folder / "run.log").read_text())
    if not found:
        raise SystemExit(f"{folder}/run.log: no settled held current")
    print(f"held at {vout:.4f} V: {float(found[-1][1]) * 1e6:.4f} uA", flush=True)
    return float(found[-1][0]), float(found[-1][1])


def hand(built, request, vfinal, currents):
    """t90 of C dV/dt = I(V) - V / R, with I(V) the parabola through the three held currents.

    Each stage k ends with its storage capacitor at k/n of VOUT and its coupling capacitor at about (k - 1/2)/n
    of VOUT on average, so the chain stores the energy of sum C (share)^2 at VOUT, which adds to the load's."""
    n = built.stages
    stored = {"cload": request.cload * 1e12, "cs": 0.0, "cc": 0.0}
    for capacitor in built.capacitors:
        value = capacitor.w_um * capacitor.l_um * MIM_FF_UM2 * (2 if capacitor.stacked else 1) * 1e-3
        if capacitor.name.startswith("cs"):
            stored["cs"] += value * (capacitor.stage / n) ** 2
        else:
            stored["cc"] += value * ((capacitor.stage - 0.5) / n) ** 2
    c_pf = sum(stored.values())

    # the parabola through the held currents, extrapolated below the lowest, and the time to 90 % on a fine grid
    (v1, i1), (v2, i2), (v3, i3) = sorted(currents)

    def held_a(volts):
        return (i1 * (volts - v2) * (volts - v3) / ((v1 - v2) * (v1 - v3))
                + i2 * (volts - v1) * (volts - v3) / ((v2 - v1) * (v2 - v3))
                + i3 * (volts - v1) * (volts - v2) / ((v3 - v1) * (v3 - v2)))

    level, steps = startup.FRACTION * vfinal, 2000
    t90_s = 0.0
    for index in range(steps):
        middle = (index + 0.5) * level / steps
        net = held_a(middle) - middle / request.load
        if net <= 0:
            raise SystemExit(f"hand estimate: no net current at {middle:.4f} V")
        t90_s += c_pf * 1e-12 * (level / steps) / net
    parts = (f"load {stored['cload']:.2f}, storage {stored['cs']:.2f}, coupling {stored['cc']:.2f} pF "
             f"at {MIM_FF_UM2:g} fF/um2")
    return {"c_pf": c_pf, "i0_ua": held_a(0.0) * 1e6, "t90_us": t90_s * 1e6, "parts": parts}


if __name__ == "__main__":
    raise SystemExit(main())

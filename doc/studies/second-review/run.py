# rect900 second-review studies

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "studies" / "second-review"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python3 doc/studies/second-review/run.py"

# chain
STAGES = 6
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
WIDTH_UM, LENGTH_UM, FINGERS = 40, 0.15, 8
CAP_W_UM, CAP_L_UM = 22.68, 64
JUNCTIONS = {
    "m1": "ad=7.25 as=5.8 pd=12.9 ps=2.32",
    "m2": "ad=5.8 as=7.25 pd=2.32 ps=12.9",
}

# source and load
FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.65
LOAD_OHM = 400e3
LOAD_F = 10e-12

# run length in RF periods
PERIODS = 27000
WINDOW = 900
SETTLED_V = 1e-3

# p-well of one device as drawn: the hole in the n-well, 5.59 x 7.33 um
PWELL_AREA_UM2 = 40.97
PWELL_PERIMETER_UM = 25.84

# units check bias and frequency
UNITS_BIAS_V = 1.2
UNITS_FREQUENCY = 1e6

RUNS = [
    # name, corner, temperature, p-well junction
    ("gb-tt-27c", "tt", 27, False),
    ("gb-tt-27c-pw2dn", "tt", 27, True),
    ("gb-ss-m40c", "ss", -40, False),
    ("gb-ss-m40c-pw2dn", "ss", -40, True),
    ("gb-ff-m40c", "ff", -40, False),
    ("gb-ff-27c", "ff", 27, False),
    ("gb-ff-85c", "ff", 85, False),
]
PAIRS = [("gb-tt-27c", "gb-tt-27c-pw2dn"), ("gb-ss-m40c", "gb-ss-m40c-pw2dn")]
HIGHEST = ["gb-ff-m40c", "gb-ff-27c", "gb-ff-85c", "gb-tt-27c"]

TRAN_MEASURES = ("vout_prev", "vout_last", "pin", "pce") + tuple(f"over_a{stage}" for stage in range(1, STAGES + 1))

# The runs with pw2dn stopped on a too small time step at the trap defaults; these options
# let the tt run finish and are used on every run so that the pairs compare alike.
OPTIONS = "method=trap itl4=100 gmin=1e-10"
UNITS_MEASURES = ("c_base", "c_area", "c_perim")

# forward bias of one p-well junction, around the peaks that the pump nodes reach above VOUT
FORWARD_MV = (300, 350, 400, 450, 490, 500, 550, 600)
FORWARD_STEP_MV = 1
FORWARD_POINTS = (FORWARD_MV[-1] - FORWARD_MV[0]) // FORWARD_STEP_MV + 1
FORWARD_CORNERS = (("tt", 27), ("ss", -40), ("ff", 85))
FORWARD_DATA = "forward.txt"
VOUT_TARGET = 1.2

# Read the junction's own current, not the source's. The kit's rs (about 20 pOhm at this
# area) makes the source current the difference of two node terms near 2e10 A, so it moves
# in steps of 2^-18 A. Keep gmin, which ngspice adds to the junction current, and abstol
# far below the 1e-15 A that the sweep reads at ss -40 C.
FORWARD_OPTIONS = "abstol=1e-18 reltol=1e-6 gmin=1e-18"
JUNCTION_CURRENT = f"@d.xfwd.d{WELL_DIODE}[id]"

# The kit's spinit asks for hsa so that w is the total width over nf fingers.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set rndseed=1
set num_threads=1
"""


class StudyError(RuntimeError):
    pass


def node(stage):
    if stage == 0:
        return "0"
    return "vout" if stage == STAGES else f"v{stage}"


def seconds(periods):
    return f"{periods * PERIOD:.9e}"


def header(title, corner, temperature):
    return [f"* {title}", f".lib {LIBRARY} {corner}", f".temp {temperature}"]


def chain(pwell):
    lines = []
    for stage in range(1, STAGES + 1):
        below, pump, above = node(stage - 1), f"a{stage}", node(stage)

        # gb ties M1's body to v<k-1> and M2's body to a<k>
        for role, drain, source in (("m1", below, pump), ("m2", pump, above)):
            lines.append(f"x{role}_{stage} {drain} {drain} {source} {drain} {MODEL} "
                         f"w={WIDTH_UM} l={LENGTH_UM} nf={FINGERS} {JUNCTIONS[role]}")
            if pwell:
                area, perimeter = pwell
                lines.append(f"xpw_{role}_{stage} {drain} vout {WELL_DIODE} area={area:g} perim={perimeter:g}")

        lines.append(f"xcc{stage} {pump} rf {CAP_MODEL} w={CAP_W_UM} l={CAP_L_UM}")
        lines.append(f"xcs{stage} {above} 0 {CAP_MODEL} w={CAP_W_UM} l={CAP_L_UM}")
    return lines


def tran_deck(name, corner, temperature, pwell):
    junction = f"pw2dn {pwell[0]:g} um2 {pwell[1]:g} um per device" if pwell else "no p-well junction"
    lines = header(f"rect900 gb {corner} {temperature} C, {junction}", corner, temperature)
    lines += [f".options {OPTIONS}", "", f"vrf rf 0 sin(0 {AMPLITUDE} {FREQUENCY:g})", ""]
    lines += chain(pwell)
    lines += ["", f"rload vout 0 {LOAD_OHM:g}", f"cload vout 0 {LOAD_F:g}", ""]

    step = seconds(1 / 20)
    last, previous = PERIODS - WINDOW, PERIODS - 2 * WINDOW
    lines += [
        ".control",
        "set num_threads=1",
        "save v(vout) v(rf) i(vrf) " + " ".join(f"v(a{stage})" for stage in range(1, STAGES + 1)),
        f"tran {step} {seconds(PERIODS)} 0 {step}",
        f"meas tran vout_prev avg v(vout) from={seconds(previous)} to={seconds(last)}",
        f"meas tran vout_last avg v(vout) from={seconds(last)} to={seconds(PERIODS)}",
        "let rf_power = -v(rf)*i(vrf)",
        f"meas tran pin avg rf_power from={seconds(last)} to={seconds(PERIODS)}",
        f"let pce = vout_last^2/{LOAD_OHM:g}/pin",
    ]

    # how far each pump node, the p-well of its M2, rises above VOUT
    for stage in range(1, STAGES + 1):
        lines += [f"let over{stage} = v(a{stage}) - v(vout)",
                  f"meas tran over_a{stage} max over{stage} from={seconds(last)} to={seconds(PERIODS)}"]
    lines += [
        "print " + " ".join(TRAN_MEASURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def units_deck(pwell):
    area, perimeter = pwell
    lines = header("pw2dn area and perimeter units", "tt", 27)
    lines.append("")

    # base diode, then double area, then double perimeter
    for label, scale_area, scale_perimeter in (("base", 1, 1), ("area", 2, 1), ("perim", 1, 2)):
        lines.append(f"v{label} cathode_{label} 0 dc {UNITS_BIAS_V} ac 1")
        lines.append(f"x{label} 0 cathode_{label} {WELL_DIODE} area={area * scale_area:g} perim={perimeter * scale_perimeter:g}")

    omega = 2 * math.pi * UNITS_FREQUENCY
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {UNITS_FREQUENCY:g} {UNITS_FREQUENCY:g}"]
    lines += [f"let c_{label} = -imag(i(v{label}))/{omega:.9e}" for label in ("base", "area", "perim")]
    lines += ["print c_base c_area c_perim", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def forward_deck(pwell, corner, temperature):
    area, perimeter = pwell
    lines = header(f"pw2dn forward current, {corner} {temperature} C", corner, temperature)
    lines += [f".options {FORWARD_OPTIONS}", "", "vfwd anode 0 dc 0",
              f"xfwd anode 0 {WELL_DIODE} area={area:g} perim={perimeter:g}", ""]
    low, high, step = (millivolts / 1000 for millivolts in (FORWARD_MV[0], FORWARD_MV[-1], FORWARD_STEP_MV))
    lines += [
        ".control",
        "set num_threads=1",
        f"save {JUNCTION_CURRENT}",
        f"dc vfwd {low:g} {high:g} {step:g}",
        f"let forward = {JUNCTION_CURRENT}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {FORWARD_DATA} forward",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text, names, where):
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\b", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no value for {', '.join(missing)} in ngspice.log")
    return {name: found[name] for name in names}


def simulate(name, deck, names, tolerate=False, root=BUILD):
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.cir").write_text(deck)
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)

    print(f"{name}: started", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.cir"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    elapsed = time.monotonic() - start
    if not log.exists():
        raise StudyError(f"{name}: ngspice wrote no log (exit {result.returncode})")
    if result.returncode != 0 and not tolerate:
        raise StudyError(f"{name}: ngspice exit {result.returncode}, see {log}")
    text = log.read_text(errors="replace")
    stopped = re.search(r"Timestep too small; time = (\S+)", text)
    if stopped and not tolerate:
        raise StudyError(f"{name}: ngspice stopped at {stopped.group(1)} s on a too small time step")
    if stopped:
        print(f"{name}: did not converge, stopped at {stopped.group(1)} s after {elapsed:.0f} s", flush=True)
        return {"converged": False, "stopped_s": float(stopped.group(1).rstrip(",")), "seconds": round(elapsed, 1)}
    values = parse(text, names, name)
    print(f"{name}: done in {elapsed:.0f} s", flush=True)
    return values | {"seconds": round(elapsed, 1)}


def units(pwell):
    values = simulate("pw2dn-units", units_deck(pwell), UNITS_MEASURES)
    area_f = (values["c_area"] - values["c_base"]) / pwell[0]
    perimeter_f = (values["c_perim"] - values["c_base"]) / pwell[1]

    # both readings in fF per um2 and fF per um
    readings = {
        "um": {"area_ff_um2": area_f * 1e15, "perim_ff_um": perimeter_f * 1e15},
        "m": {"area_ff_um2": area_f * 1e15 * 1e-12, "perim_ff_um": perimeter_f * 1e15 * 1e-6},
    }
    picked = [unit for unit, reading in readings.items() if 0.01 <= reading["area_ff_um2"] <= 1.0]
    if picked != ["um"]:
        raise StudyError(f"pw2dn-units: expected only the um reading near 0.1 fF/um2, got {readings}")
    print(f"pw2dn-units: {readings['um']['area_ff_um2']:.3f} fF/um2 and {readings['um']['perim_ff_um']:.3f} fF/um "
          f"at {UNITS_BIAS_V} V reverse, so area is in um2 and perim in um", flush=True)
    return values | {"readings": readings, "unit": picked[0]}


def accept_sweep(path, points):
    if not path.exists():
        raise StudyError(f"{path}: ngspice wrote no sweep")
    lines = path.read_text(errors="replace").split("\n")
    if lines[0].split() != ["v-sweep", "forward"]:
        raise StudyError(f"{path}: not a forward sweep, first line {lines[0][:60]!r}")

    # read volts and amps
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            row = ()
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise StudyError(f"{path}:{number}: unparsed line {line[:60]!r}")
        rows.append(row)

    # refuse a short, long or non-monotonic sweep
    if len(rows) != points:
        raise StudyError(f"{path}: {len(rows)} points where {points} were asked")
    if rows[0][1] <= 0:
        raise StudyError(f"{path}: {rows[0][1]:g} A at {rows[0][0]:g} V, expected a forward current")
    for (volts_before, amps_before), (volts, amps) in zip(rows, rows[1:]):
        if volts <= volts_before:
            raise StudyError(f"{path}: bias falls from {volts_before:g} V to {volts:g} V")
        if amps <= amps_before:
            raise StudyError(f"{path}: current does not rise from {volts_before:g} V to {volts:g} V "
                             f"({amps_before:g} A, then {amps:g} A)")
    return rows


def pick_currents(rows, where):
    found = {}
    for millivolts in FORWARD_MV:
        near = [amps for volts, amps in rows if abs(volts * 1000 - millivolts) < FORWARD_STEP_MV / 10]
        if len(near) != 1:
            raise StudyError(f"{where}: no single point at {millivolts} mV")
        found[millivolts] = near[0]
    return found


def label(corner, temperature):
    sign = "m" if temperature < 0 else ""
    return f"{corner}-{sign}{abs(temperature)}c"


def forward_run(corner, temperature, pwell, root=BUILD):
    name = f"pw2dn-forward-{label(corner, temperature)}"
    data = root / name / FORWARD_DATA
    data.unlink(missing_ok=True)
    simulate(name, forward_deck(pwell, corner, temperature), (), root=root)
    return pick_currents(accept_sweep(data, FORWARD_POINTS), name)


def current_text(amps):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(amps) >= scale:
            return f"{amps / scale:.3g} {unit}"
    return f"{amps / 1e-15:.3g} fA"


def forward(pwell, root=BUILD):
    results = {}
    for corner, temperature in FORWARD_CORNERS:
        results[label(corner, temperature)] = forward_run(corner, temperature, pwell, root)

    # table, then the 490 mV current against the load current
    load = VOUT_TARGET / LOAD_OHM
    print(f"\npw2dn forward current of one junction, {pwell[0]:g} um2 and {pwell[1]:g} um")
    print("| corner | " + " | ".join(f"{millivolts} mV" for millivolts in FORWARD_MV) + " |")
    print("| --- " * (len(FORWARD_MV) + 1) + "|")
    for name, found in results.items():
        print(f"| {name} | " + " | ".join(current_text(found[millivolts]) for millivolts in FORWARD_MV) + " |")
    for name, found in results.items():
        print(f"{name}: {current_text(found[490])} at 490 mV is {found[490] / load * 100:.3g} % of the "
              f"{current_text(load)} load current")
    return {name: {str(millivolts): amps for millivolts, amps in found.items()} for name, found in results.items()}


def transient(run, pwell):
    name, corner, temperature, junction = run
    values = simulate(name, tran_deck(name, corner, temperature, pwell if junction else None), TRAN_MEASURES, True)
    if not values.get("converged", True):
        return values | {"corner": corner, "temperature": temperature, "pw2dn": junction}
    drift = values["vout_last"] - values["vout_prev"]
    values |= {"corner": corner, "temperature": temperature, "pw2dn": junction,
               "drift_mv": drift * 1e3, "settled": abs(drift) <= SETTLED_V}
    state = "settled" if values["settled"] else "UNSETTLED"
    print(f"{name}: VOUT {values['vout_last']:.4f} V, Pin {values['pin'] * 1e6:.2f} uW, "
          f"PCE {values['pce'] * 100:.2f} %, {state} ({drift * 1e3:+.2f} mV), "
          f"a5 and a6 peak {values['over_a5'] * 1e3:.0f} and {values['over_a6'] * 1e3:.0f} mV above VOUT", flush=True)
    values["converged"] = True
    return values


def report(results):
    print(f"\nresults ({COMMAND}, folders in {BUILD.relative_to(ROOT)})")
    print("| run | VOUT (V) | previous window (V) | settled | Pin (uW) | PCE (%) | a5 - VOUT (mV) | a6 - VOUT (mV) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for name, *_ in RUNS:
        values = results[name]
        if not values["converged"]:
            print(f"| {name} | did not converge (stopped at {values['stopped_s'] * 1e6:.2f} us) | | | | | | |")
            continue
        settled = "yes" if values["settled"] else f"no ({values['drift_mv']:+.2f} mV)"
        print(f"| {name} | {values['vout_last']:.4f} | {values['vout_prev']:.4f} | {settled} | "
              f"{values['pin'] * 1e6:.2f} | {values['pce'] * 100:.2f} | {values['over_a5'] * 1e3:.0f} | "
              f"{values['over_a6'] * 1e3:.0f} |")

    print()
    for plain, junction in PAIRS:
        if not (results[plain]["converged"] and results[junction]["converged"]):
            print(f"VOUT drop from {plain} to {junction}: not known, a run did not converge")
            continue
        drop = (results[plain]["vout_last"] - results[junction]["vout_last"]) * 1e3
        results[junction]["drop_mv"] = drop
        print(f"VOUT drop from {plain} to {junction}: {drop:.1f} mV")

    converged = [name for name in HIGHEST if results[name]["converged"]]
    if len(converged) < len(HIGHEST):
        raise StudyError(f"the highest VOUT needs every run of {', '.join(HIGHEST)}")
    best = max(converged, key=lambda name: results[name]["vout_last"])
    print(f"highest VOUT of {', '.join(HIGHEST)}: {results[best]['vout_last']:.4f} V in {best}")
    return best


def main():
    parser = argparse.ArgumentParser(description="rect900 second-review studies")
    parser.add_argument("--pwell-area", type=float, default=PWELL_AREA_UM2, help="p-well area of one device (um2)")
    parser.add_argument("--pwell-perimeter", type=float, default=PWELL_PERIMETER_UM, help="p-well perimeter (um)")
    parser.add_argument("--forward", action="store_true", help="run only the forward sweeps of one p-well junction")
    arguments = parser.parse_args()
    pwell = (arguments.pwell_area, arguments.pwell_perimeter)
    if min(pwell) <= 0:
        raise StudyError(f"p-well area and perimeter must be positive, got {pwell}")
    if not LIBRARY.exists():
        raise StudyError(f"no model library at {LIBRARY}")

    BUILD.mkdir(parents=True, exist_ok=True)
    results = {"pwell": {"area_um2": pwell[0], "perimeter_um": pwell[1]}}

    # forward sweeps alone
    if arguments.forward:
        results["pw2dn-forward"] = forward(pwell)
        (BUILD / "forward.json").write_text(json.dumps(results, indent=2) + "\n")
        print(f"wrote {(BUILD / 'forward.json').relative_to(ROOT)}")
        return

    results["pw2dn-units"] = units(pwell)
    results["pw2dn-forward"] = forward(pwell)

    # at most two ngspice processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {run[0]: pool.submit(transient, run, pwell) for run in RUNS}
        for name, future in futures.items():
            results[name] = future.result()

    results["highest"] = report(results)
    (BUILD / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    print(f"wrote {(BUILD / 'results.json').relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"error: {error}")

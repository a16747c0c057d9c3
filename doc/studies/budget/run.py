# rect900 transient cost, schematic against extracted netlist

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "studies" / "budget"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python3 doc/studies/budget/run.py"
CELL = "rect900_gb"
NETLISTS = {"schematic": ROOT / "build/netlist" / f"{CELL}.spice", "extracted": ROOT / "build/extracted" / f"{CELL}.spice"}

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
PERIODS = 1800
AMPLITUDE = 0.65

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1\nset num_threads=1\n"


def deck(view, netlist):
    step = PERIOD / 20
    stop = PERIODS * PERIOD
    return "\n".join([
        f"* {CELL} {view}, 2 us transient at tt 27 C",
        f".lib {LIBRARY} tt",
        f".include {netlist}",
        ".temp 27",
        ".options method=trap",
        f"vrf rf 0 sin(0 {AMPLITUDE} {FREQUENCY:g})",
        f"xdut rf vout 0 {CELL}",
        "rload vout 0 400k",
        "cload vout 0 10p",
        ".control",
        "set num_threads=1",
        "save v(vout) v(rf) i(vrf)",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"meas tran vout_end avg v(vout) from={stop - 90 * PERIOD:.6e} to={stop:.6e}",
        "print vout_end",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def run(view, netlist):
    if not netlist.is_file():
        sys.exit(f"error: no {view} netlist {netlist.relative_to(ROOT)}")
    folder = BUILD / view
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.cir").write_text(deck(view, netlist))
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    print(f"{view}: started", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.cir"], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    text = log.read_text(errors="replace") if log.exists() else ""
    match = re.search(r"^vout_end\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    analysis = re.search(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if result.returncode != 0 or match is None or analysis is None:
        sys.exit(f"error: {view} run failed (exit {result.returncode}), see {log.relative_to(ROOT)}")
    transient = float(analysis.group(1))
    print(f"{view}: {elapsed:.1f} s in all, {transient:.1f} s of transient analysis, "
          f"VOUT at 2 us {float(match.group(1)):.4f} V", flush=True)
    return elapsed, transient


def main():
    if not LIBRARY.exists():
        sys.exit(f"error: no model library at {LIBRARY}")

    # one run at a time so that both see the same machine
    times = {view: run(view, netlist) for view, netlist in NETLISTS.items()}
    whole = times["extracted"][0] / times["schematic"][0]
    analysis = times["extracted"][1] / times["schematic"][1]
    print(f"extracted / schematic: {whole:.2f} in all, {analysis:.2f} in the transient analysis ({COMMAND})")


if __name__ == "__main__":
    main()

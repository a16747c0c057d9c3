# row pce at -40 C: where the input power of rect900_gb goes at fs -40 C, and sizes and layouts that try to lift
# its PCE there

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, ngspice, optimize, power  # noqa: E402
from argrectsizer.request import Request  # noqa: E402

BUILD = ROOT / "build" / "studies" / "pce-cold"
HERE = Path(__file__).resolve().parent
COLUMNS = ("case", "lever", "corner", "temp_c", "vout_v", "pce_pct", "pin_uw", "run_s")

# the reference's sizes (trial 118 of the sizing study) as a candidate of the study's space
REFERENCE = optimize.Candidate(5, 83.84, 0.45, 5.24, 41.3, 0.35, 4.13, 0.5061, True, True)

# sizes past the study's L range and with M1 and M2 split apart, at fingers that fit the square
PROBES = {
    "n5_l08": optimize.Candidate(5, 60.0, 0.8, 7.0, 30.0, 0.6, 7.0, 0.5, True, True),
    "n5_l06": optimize.Candidate(5, 84.0, 0.6, 7.0, 41.0, 0.6, 7.0, 0.5, True, True),
    "n4_l08": optimize.Candidate(4, 100.0, 0.8, 7.0, 50.0, 0.6, 7.0, 0.5, True, True),
    "n4_l10": optimize.Candidate(4, 60.0, 1.0, 7.0, 30.0, 1.0, 7.0, 0.5, True, True),
    "n4_w100": optimize.Candidate(4, 100.0, 0.45, 5.0, 50.0, 0.35, 5.0, 0.5, True, True),
    "n5_w100": optimize.Candidate(5, 100.0, 0.45, 7.0, 70.0, 0.35, 7.0, 0.5, True, True),
    "n5_m1_wide": optimize.Candidate(5, 120.0, 0.45, 7.0, 30.0, 0.35, 5.0, 0.5, True, True),
    "n5_m2_small": optimize.Candidate(5, 84.0, 0.45, 5.24, 20.0, 0.35, 5.0, 0.5, True, True),
    "n5_m2_wide": optimize.Candidate(5, 84.0, 0.45, 5.24, 60.0, 0.35, 6.0, 0.5, True, True),
}

# resistors of the reduced netlist scaled by 0.001, by the net or terminal that they touch
SCALED = {"all": r"", "rf": r"^RF\b", "vss": r"^VSS\b", "pump": r"^a\d", "output": r"^(v\d|VOUT)\b"}

REQUEST = Request(load="400k", vout="1.2", freq="900e6")
RING_STRAP = HERE / "ring_strap.patch"


def scaled(netlist, pattern, factor, out):
    """A copy of a reduced netlist with every resistor that touches a node matching pattern scaled."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Rr" and re.search(pattern, words[1] + " " + words[2]):
            words[3] = f"{float(words[3]) * factor:.6g}"
            line = " ".join(words)
        lines.append(line)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def bodies_tied(netlist, out):
    """A copy whose every body terminal is tied to its net's own node by 10 mOhm, with its other resistors gone,
    as a body contact at every finger would give at best."""
    lines = Path(netlist).read_text().splitlines()
    body = re.compile(r"^\w+__m[12]_\d+_b$")
    kept = [line for line in lines
            if not (line[:1] in "Rr" and any(body.match(word) for word in line.split()[1:3]))]
    nodes = sorted({word for line in lines for word in line.split()[1:5] if body.match(word)})
    end = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    kept[end:end] = [f"Rtied{index} {node} {node.split('__')[0]} 0.01" for index, node in enumerate(nodes)]
    Path(out).write_text("\n".join(kept) + "\n")
    return Path(out)


def run(built, netlist, corner, folder, edit=None):
    """One steady run as bench.run_steady runs it, with an optional edit of the deck's text."""
    target = replace(corner, vdd=REQUEST.vout)
    header = corners.header(target, f"steady {built.name}") + f'.include "{Path(netlist).resolve()}"\n'
    deck = bench.steady(built, header, netlist=netlist)
    if edit:
        deck = edit(deck)
    result = ngspice.run(deck, folder, usage=())
    measured = power.measure(folder)
    return {"vout_v": result.figure("vout"), "pce_pct": measured.pce_pct, "pin_uw": measured.pin_w * 1e6,
            "run_s": result.wall_s}


def m2_wells_on_the_pump_node(deck):
    """The p-well junction of each M2 on its pump node's own node instead of its body terminal."""
    return re.sub(r"^(dpw_m2_\d+ )xdut\.(a\d+)__m2_\d+_b", r"\1xdut.\2", deck, flags=re.M)


def prepared(name, candidate, folder):
    built, _ = optimize.build(name, REQUEST, "gb", candidate, 148.0)
    return built, optimize.prepare(built, folder, "extracted")


def strapped(folder):
    """The reference's sizes drawn by a copy of the generator with the ring strap patch, in its own process."""
    copy_root = folder / "copy"
    if copy_root.exists():
        shutil.rmtree(copy_root)
    shutil.copytree(ROOT / "src", copy_root / "src", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(RING_STRAP)], cwd=copy_root, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"ring strap patch: {done.stdout}{done.stderr}")
    script = ("import sys; from argrectsizer import optimize; from argrectsizer.request import Request; "
              f"built, _ = optimize.build('strap', Request(load='400k', vout='1.2', freq='900e6'), 'gb', "
              f"optimize.Candidate(*{tuple(REFERENCE.params().values())!r}), 148.0); "
              f"print(optimize.prepare(built, sys.argv[1], 'extracted')); "
              f"print('drc and lvs:', optimize.layout_verdict(built, sys.argv[1]) or 'pass')")
    done = subprocess.run([sys.executable, "-c", script, str(folder / "strap")], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(copy_root / "src")})
    print(done.stdout.strip())
    if done.returncode or "drc and lvs: pass" not in done.stdout:
        raise SystemExit(f"ring strap layout: {done.stdout}{done.stderr}")
    built, _ = optimize.build("strap", REQUEST, "gb", REFERENCE, 148.0)
    return built, folder / "strap" / "strap.reduced.spice"


def main():
    parser = argparse.ArgumentParser(description="row pce at -40 C: losses and attempts")
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    parser.add_argument("--corner", default="fs")
    parser.add_argument("--temp", type=float, default=-40.0)
    options = parser.parse_args()
    corner = corners.corner(options.corner, options.temp)
    BUILD.mkdir(parents=True, exist_ok=True)

    # draw and reduce every layout first
    reference, netlist = prepared("ref118", REFERENCE, BUILD / "ref118")
    jobs = [("reference", "none", reference, netlist, None)]
    for name, pattern in SCALED.items():
        jobs.append((f"resistors_{name}", f"resistors touching {name} x 0.001", reference,
                     scaled(netlist, pattern, 0.001, BUILD / "ref118" / f"scaled_{name}.spice"), None))
    jobs.append(("m2_wells_on_pump", "M2 p-well junction on the pump node", reference, netlist,
                 m2_wells_on_the_pump_node))
    jobs.append(("bodies_tied", "every body tied to its net by 10 mOhm", reference,
                 bodies_tied(netlist, BUILD / "ref118" / "bodies_tied.spice"), None))
    built, path = strapped(BUILD)
    jobs.append(("ring_strap", "near side of each p+ ring strapped to its bus", built, path, None))
    for name, candidate in PROBES.items():
        try:
            built, path = prepared(name, candidate, BUILD / name)
        except optimize.Unfit as error:
            print(f"{name}: {error}")
            continue
        jobs.append((name, "size", built, path, None))

    def one(job):
        case, lever, built, path, edit = job
        row = run(built, path, corner, BUILD / case / f"steady_{corner.name}_{corner.temp:g}C", edit)
        print(f"{case}: VOUT {row['vout_v']:.4f} V, PCE {row['pce_pct']:.2f} %, Pin {row['pin_uw']:.2f} uW",
              flush=True)
        return {"case": case, "lever": lever, "corner": corner.name, "temp_c": f"{corner.temp:g}",
                "vout_v": f"{row['vout_v']:.4f}", "pce_pct": f"{row['pce_pct']:.2f}",
                "pin_uw": f"{row['pin_uw']:.2f}", "run_s": f"{row['run_s']:.1f}"}

    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        rows = list(pool.map(one, jobs))
    with (HERE / f"{corner.name}{corner.temp:g}.csv").open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())

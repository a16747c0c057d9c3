# Random draws from the sizing study's space through the layout checks

import argparse
import csv
import json
import math
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import design  # noqa: E402
from argrectsizer.layout import tech  # noqa: E402
from argrectsizer.layout.placer import RING, plan  # noqa: E402
from argrectsizer.optimize import (FINGER_RANGE_UM, L_RANGE_UM, L_STEP_UM, SHARE_RANGE, W_RANGE_UM,  # noqa: E402
                                   Candidate, Unfit, build)
from argrectsizer.request import Request  # noqa: E402

HERE = Path(__file__).resolve().parent
SIDE_UM = 148.0
STAGES = (2, 8)
VARIANTS = {"gb": "gate-bulk", "trad": "traditional"}
# seed: designs drawn
SEEDS = {20261225: 12, 1225: 24, 7919: 24}
# at most four layouts, checks or sign-off cores at a time
WORKERS = 4
CHECKS = ("guard_ring", "plates", "gate_contacts")
COLUMNS = ("name", "seed", "variant", "stages", "m1", "m2", "cap_w_um", "cc_l_um", "cs_l_um", "stacked",
           "width_um", "height_um", "held_bridges") + CHECKS + ("drc", "lvs")


def draw(rng):
    """One candidate and variant, drawn as the study's sampler draws them."""
    steps = round((L_RANGE_UM[1] - L_RANGE_UM[0]) / L_STEP_UM)
    values = {"stages": rng.randint(*STAGES)}
    for role in ("m1", "m2"):
        values[f"{role}_w_um"] = math.exp(rng.uniform(math.log(W_RANGE_UM[0]), math.log(W_RANGE_UM[1])))
        values[f"{role}_l_um"] = round(L_RANGE_UM[0] + rng.randint(0, steps) * L_STEP_UM, 6)
        values[f"{role}_finger_um"] = rng.uniform(*FINGER_RANGE_UM)
    values["share"] = rng.uniform(*SHARE_RANGE)
    values["cc_stacked"] = rng.choice((True, False))
    values["cs_stacked"] = rng.choice((True, False))
    return Candidate.from_params(values), rng.choice(tuple(VARIANTS))


def designs(seed, count):
    """count designs of one seed; a candidate that does not fit the square is drawn again."""
    rng = random.Random(seed)
    built, redrawn = [], 0
    while len(built) < count:
        candidate, variant = draw(rng)
        name = f"draw{seed}_{len(built) + 1:02d}_{variant}"
        request = Request(load="400k", vout="1.2", freq="900meg", variant=VARIANTS[variant])
        try:
            item, sizes = build(name, request, variant, candidate, SIDE_UM, notes=f"random draw seed {seed}")
        except Unfit:
            redrawn += 1
            continue
        built.append((item, sizes, candidate))
    return built, redrawn


def held_bridges(item):
    """Neighbouring devices whose ring bridges are held to the large-metal width, being taller without it."""
    ring = "nring" if item.isolated else "pring"
    placed = plan(item).placed
    count = 0

    # rings share the band's middle, so the top bridge stands for both
    for left, right in zip(placed, placed[1:]):
        tops = (left.ring(ring)[3], right.ring(ring)[3])
        if max(tops) - (min(tops) - RING) > tech.MET1_LARGE_WIDTH + 1e-9:
            count += 1
    return count


def row(seed, item, sizes, candidate):
    stacked = "+".join(kind for kind in ("cc", "cs") if getattr(candidate, f"{kind}_stacked")) or "none"
    return {"name": item.name, "seed": seed, "variant": item.variant, "stages": item.stages,
            "m1": f"{sizes['m1_fingers']}x{sizes['m1_finger_um']:g}/{sizes['m1_l_um']:g}",
            "m2": f"{sizes['m2_fingers']}x{sizes['m2_finger_um']:g}/{sizes['m2_l_um']:g}",
            "cap_w_um": sizes["cap_w_um"], "cc_l_um": sizes["cc_l_um"], "cs_l_um": sizes["cs_l_um"],
            "stacked": stacked, "width_um": sizes["width_um"], "height_um": sizes["height_um"],
            "held_bridges": held_bridges(item)}


def run(command):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)


def lay_out(path, gds):
    result = run([sys.executable, "-m", "argrectsizer", "layout", str(path), "-o", str(gds)])
    if result.returncode != 0:
        sys.exit(f"error: layout of {path.name} failed: {result.stderr.strip()}")


def own_check(check, gds):
    result = run([sys.executable, "-m", f"argrectsizer.checks.{check}", str(gds)])
    return "pass" if result.returncode == 0 else "fail: " + (result.stdout + result.stderr).strip().splitlines()[0]


def config(names, folder):
    lines = ['kind = "analog"', 'kit = "sky130"', 'name = "random_draw"', "", "[library]",
             "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
             f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/gds/{{cell}}.spice"']
    for name in names:
        lines += ["", "[[cell]]", f'name = "{name}"', 'ports = "RF VOUT VSS"', 'parasitics = "rc"']
    return "\n".join(lines) + "\n"


def signoff(names, folder):
    """DRC and LVS verdict of each cell from one sign-off run over all of them."""
    path = folder / "random_draw.toml"
    path.write_text(config(names, folder))
    out = folder / "signoff"
    print(f"signoff: drc and lvs of {len(names)} cells", flush=True)
    subprocess.run(["signoff", "run", "-j", str(WORKERS), str(path), "--only", "drc,lvs", "--out", str(out)],
                   cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    report = json.loads((out / "report.json").read_text())
    verdicts = {name: {"drc": "pass", "lvs": "pass"} for name in names}
    for check in ("drc", "lvs"):
        entry = report["checks"].get(check)
        if entry is None:
            sys.exit(f"error: the sign-off report has no {check}, see {out}")
        for item in entry["items"]:
            cell, _, rule = item["name"].partition("/")
            if cell in verdicts and item["status"] != "pass" and verdicts[cell][check] == "pass":
                verdicts[cell][check] = f"fail: {rule or item['text']}"
    return verdicts


def main():
    parser = argparse.ArgumentParser(description="random draws of the sizing study's space through the layout checks")
    parser.add_argument("--work", type=Path, default=Path("/tmp/random-draw"), help="folder for designs, GDS and logs")
    arguments = parser.parse_args()
    folder = arguments.work.resolve()
    (folder / "designs").mkdir(parents=True, exist_ok=True)
    (folder / "gds").mkdir(parents=True, exist_ok=True)

    # draw and write the designs
    rows, redraws = [], {}
    for seed, count in SEEDS.items():
        built, redraws[seed] = designs(seed, count)
        print(f"seed {seed}: {count} designs, {redraws[seed]} candidates drawn again as Unfit", flush=True)
        for item, sizes, candidate in built:
            design.save(item, folder / "designs" / f"{item.name}.json")
            rows.append(row(seed, item, sizes, candidate))
    names = [entry["name"] for entry in rows]

    # lay out every design
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda name: lay_out(folder / "designs" / f"{name}.json", folder / "gds" / f"{name}.gds"), names))
    print(f"layout: {len(names)} cells drawn", flush=True)

    # run the own checks, one GDS at a time
    for check in CHECKS:
        with ThreadPoolExecutor(WORKERS) as pool:
            verdicts = list(pool.map(lambda name: own_check(check, folder / "gds" / f"{name}.gds"), names))
        for entry, verdict in zip(rows, verdicts):
            entry[check] = verdict
        print(f"{check}: {sum(verdict == 'pass' for verdict in verdicts)} of {len(names)} pass", flush=True)

    # run DRC and LVS over all the cells at once
    verdicts = signoff(names, folder)
    for entry in rows:
        entry.update(verdicts[entry["name"]])

    # write the table and the counts
    with open(HERE / "draws.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    lines = ["seed      designs  redrawn     held  " + "  ".join(f"{check:>13}" for check in CHECKS + ("drc", "lvs"))]
    for seed, count in SEEDS.items():
        mine = [entry for entry in rows if entry["seed"] == seed]
        passed = [sum(entry[check] == "pass" for entry in mine) for check in CHECKS + ("drc", "lvs")]
        held = sum(entry["held_bridges"] > 0 for entry in mine)
        lines.append(f"{seed:<9} {count:>7}  {redraws[seed]:>7}  {held:>7}  "
                     + "  ".join(f"{value:>13}" for value in passed))
    failures = [f"{entry['name']}: {check} {entry[check]}" for entry in rows for check in CHECKS + ("drc", "lvs")
                if entry[check] != "pass"]
    text = "\n".join(lines + [""] + (failures or ["every design passes every check"])) + "\n"
    (HERE / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

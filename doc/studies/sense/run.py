# sense bench: steady runs at the ends of its final bracket, a hand estimate of the margin, and the candidates
# of the bulk_to_source fault

import argparse
import copy
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from argrectsizer import bench, corners, design, firstcut, netlist, ngspice, sense  # noqa: E402
from argrectsizer.request import Request, format_value  # noqa: E402

BUILD = ROOT / "build" / "studies" / "sense"
HERE = Path(__file__).resolve().parent


def at_amplitude(built, millivolts):
    """The design with its request's amplitude moved, and nothing else."""
    moved = copy.deepcopy(built)
    moved.request = dict(moved.request, amplitude=format_value(millivolts / 1000))
    return moved


def bracket(options):
    """steady with the real load at both ends of the final bracket of the sense bench's gate-bulk search."""
    built = design.load(ROOT / "designs" / "rect900_gb.json")
    reduced = ROOT / "build" / "reduced" / f"{built.name}.spice"
    corner = corners.corner("tt", 27.0)
    ends = (options.low, options.low + 1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda mv: bench.run_steady(at_amplitude(built, mv), reduced, corner,
                                                         BUILD / f"bracket_{mv}"), ends))
    target = Request.from_dict(built.request).vout
    for mv, row in zip(ends, rows):
        print(f"{built.name} at {mv} mV: VOUT {row.vout:.5f} V, PCE {row.pce:.2f} % in {row.wall_s:.1f} s")
    passed = sense.straddles(rows[0].vout, rows[1].vout, target)
    with (HERE / "bracket.csv").open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("cell", "amplitude_mv", "vout_v", "pce_pct", "run_s"))
        for mv, row in zip(ends, rows):
            writer.writerow((built.name, mv, f"{row.vout:.5f}", f"{row.pce:.3f}", f"{row.wall_s:.1f}"))
    print(f"slope {1000 * (rows[1].vout - rows[0].vout):.2f} mV of VOUT for 1 mV of amplitude; "
          f"{'the ends straddle' if passed else 'the ends do not straddle'} {target:g} V")
    return 0 if passed else 1


def hand(options):
    """Equation (2) solved for the amplitude, Vin = VOUT / 2n + Vth, with the chain thresholds of both variants
    at the reference's devices at tt 27 C, fitted by the first cut's own threshold runs."""
    built = design.load(ROOT / "designs" / "rect900_gb.json")
    request = Request.from_dict(built.request)
    current = request.vout / request.load
    corner = corners.corner("tt", 27.0)
    roles = {}
    for device in built.devices:
        roles.setdefault(device.role, device)

    # one threshold run for each role's device, at its own L
    models = {}
    for role, device in roles.items():
        finger = round(device.w_um / device.fingers, 4)
        length = firstcut.model(corner, current, finger, device.fingers, [device.l_um], BUILD / f"threshold_{role}")[0]
        models[role] = length
        print(f"{role}: {device.fingers} fingers of {finger:g} um at L = {device.l_um:g} um: Vth0 "
              f"{length.fit.vth0:.4f} V, gamma {length.fit.gamma:.4f}, phi_s {length.fit.phi_s:.4f} V, VGS with the "
              f"body on the gate {length.gate.vgs:.4f} V")

    # each device's threshold at its conducting source-to-body voltage, averaged over the chain
    rows, found = [], {}
    for variant in ("gb", "trad"):
        biases = {}
        for role, length in models.items():
            biases[role] = firstcut.conducting_vsb(variant, built.stages, request.vout, -length.gate.vgs)
        values = []
        for index, device in enumerate(built.devices):
            vsb = biases[device.role][index]
            values.append(models[device.role].fit.vth(vsb))
        vth = sum(values) / len(values)
        vin = request.vout / (2 * built.stages) + vth
        found[variant] = vin
        rows.append((variant, f"{vth:.4f}", f"{1000 * vin:.1f}"))
        print(f"{variant}: chain threshold {vth:.4f} V, amplitude for {request.vout:g} V by equation (2) "
              f"{1000 * vin:.1f} mV")
    margin = 1000 * (found["trad"] - found["gb"])
    print(f"margin by equation (2): {margin:.1f} mV")
    with (HERE / "hand.csv").open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("variant", "chain_vth_v", "vin_mv"))
        writer.writerows(rows)
        writer.writerow(("margin", "", f"{margin:.1f}"))
    return 0


def candidates(options):
    """steady on the schematic with the junctions at tt 27 C and the given amplitude, for the clean gate-bulk
    cell and for each device in turn with its body on its own source."""
    built = at_amplitude(design.load(ROOT / "designs" / "rect900_gb.json"), options.amplitude)
    corner = corners.corner("tt", 27.0)
    jobs = [("clean", built)]
    for device in built.devices:
        moved = copy.deepcopy(built)
        target = next(item for item in moved.devices if item.name == device.name)
        target.body, target.tie = target.source, "source"
        jobs.append((device.name, design.from_dict(design.to_dict(moved))))

    def run(job):
        name, item = job
        folder = BUILD / f"candidate_{name}"
        schematic = netlist.write(item, folder / f"{item.name}.spice", f"candidate {name}")
        row = bench.run_steady(item, schematic, corner, folder / "steady")
        print(f"{name}: VOUT {row.vout:.5f} V, PCE {row.pce:.2f} % in {row.wall_s:.1f} s", flush=True)
        return row

    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        rows = list(pool.map(run, jobs))
    clean = rows[0].vout
    with (HERE / "candidates.csv").open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("body_on_source", "vout_v", "drop_mv", "pce_pct", "run_s"))
        for (name, _), row in zip(jobs, rows):
            writer.writerow((name, f"{row.vout:.5f}", f"{1000 * (clean - row.vout):.2f}", f"{row.pce:.3f}",
                             f"{row.wall_s:.1f}"))
    worst = max(zip(jobs[1:], rows[1:]), key=lambda pair: clean - pair[1].vout)
    print(f"the body that matters most: {worst[0][0]}, VOUT {1000 * (clean - worst[1].vout):.2f} mV below clean")
    return 0


def main():
    parser = argparse.ArgumentParser(description="sense bench checks")
    commands = parser.add_subparsers(dest="command", required=True)
    ends = commands.add_parser("bracket", help="steady at the two ends of the final bracket of vin_gb_mv")
    ends.add_argument("--low", type=int, required=True, help="lower end of the final bracket in mV")
    commands.add_parser("hand", help="the margin by equation (2)")
    moved = commands.add_parser("candidates", help="each gate-bulk device with its body on its source")
    moved.add_argument("--amplitude", type=float, default=561, help="amplitude in mV (default 561)")
    moved.add_argument("--workers", type=int, default=2)
    options = parser.parse_args()
    return {"bracket": bracket, "hand": hand, "candidates": candidates}[options.command](options)


if __name__ == "__main__":
    raise SystemExit(main())

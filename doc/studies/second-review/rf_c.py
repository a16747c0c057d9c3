# Wiring capacitance of RF in the extracted rect900_gb, by the net on the other side

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build/extracted/rect900_gb.spice"
COMMAND = "python3 doc/studies/second-review/rf_c.py"
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", re.IGNORECASE)


def net(node):
    # Magic names the pieces of a net NET__...
    return node.split("__")[0]


def main():
    if not NETLIST.is_file():
        sys.exit(f"error: no {NETLIST.relative_to(ROOT)}; run signoff extract signoff/rect900.toml rect900_gb")
    totals = defaultdict(float)
    for number, line in enumerate(NETLIST.read_text().splitlines(), 1):
        if not line[:1] in "cC":
            continue
        match = CAP.match(line)
        if match is None:
            sys.exit(f"error: line {number} of {NETLIST.name} is no capacitor: {line!r}")
        first, second, value = net(match.group(1)), net(match.group(2)), float(match.group(3))
        totals[tuple(sorted((first, second)))] += value
    rf = {pair: value for pair, value in totals.items() if "RF" in pair}
    if not rf:
        sys.exit(f"error: {NETLIST.name} has no wiring capacitance on RF")

    print(f"wiring capacitance of RF in {NETLIST.relative_to(ROOT)} ({COMMAND})")
    for pair, value in sorted(rf.items(), key=lambda item: -item[1]):
        other = pair[0] if pair[1] == "RF" else pair[1]
        print(f"RF to {other}: {value * 1e15:.1f} fF")
    print(f"RF in all: {sum(rf.values()) * 1e15:.1f} fF")


if __name__ == "__main__":
    main()

"""Gate resistance of each device in a reduced netlist"""

import sys

import numpy as np


def read(path):
    resistors, devices = [], {}
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("R"):
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0].startswith("Xm"):
            devices[words[0][1:]] = words[1:5]
    return resistors, devices


def resistance(resistors, start, end):
    """DC resistance between two nodes of the resistor network."""
    if start == end:
        return 0.0
    nodes = sorted({node for resistor in resistors for node in resistor[:2]})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for one, two, value in resistors:
        i, j = index[one], index[two]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    # ground the end node and drive 1 A into the start node
    kept = [position for position in range(len(nodes)) if position != index[end]]
    current = np.zeros(len(kept))
    current[kept.index(index[start])] = 1.0
    voltages = np.linalg.solve(conductance[np.ix_(kept, kept)], current)
    return voltages[kept.index(index[start])]


def main(path):
    resistors, devices = read(path)
    print(f"gate to drain resistance of each device in {path}")
    for name, (drain, gate, source, body) in sorted(devices.items()):
        print(f"{name:6s} {resistance(resistors, gate, drain):8.1f} Ohm")


if __name__ == "__main__":
    main(sys.argv[1])

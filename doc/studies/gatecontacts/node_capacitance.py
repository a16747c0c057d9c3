"""Wiring capacitance on each net of two reduced netlists"""

import collections
import sys


def net(node):
    return node.split("__")[0]


def read(path):
    """Total capacitance in fF that touches each net, from the C lines of a netlist."""
    totals = collections.Counter()
    for line in open(path):
        words = line.split()
        if words and words[0].startswith("C"):
            value = float(words[3]) * 1e15
            one, two = net(words[1]), net(words[2])
            totals[one] += value
            if two != one:
                totals[two] += value
    return totals


def main(before, after):
    first, second = read(before), read(after)
    print(f"net       before fF  after fF   change")
    for name in sorted(set(first) | set(second)):
        print(f"{name:8s} {first[name]:9.2f} {second[name]:9.2f} {second[name] - first[name]:8.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:3])

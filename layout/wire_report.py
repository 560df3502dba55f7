#!/usr/bin/env python3
"""Wiring capacitance of the core's RF nets, from the extracted netlist."""

import argparse
import collections
import sys

RF_NETS = ["rf_in", "b1", "c2", "p1", "p2", "m1", "m2", "b", "c4", "rf_out"]


def read_capacitors(path):
    pairs = collections.defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            # Magic writes its wiring capacitors as Cw<n> net net value
            if len(words) < 4 or not words[0].lower().startswith("c"):
                continue
            first, second, value = words[1], words[2], words[3]
            farads = float(value)
            pairs[(first, second)] += farads
            pairs[(second, first)] += farads
    return pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/bitra_core.spice")
    parser.add_argument("--threshold", type=float, default=1.0, help="fF")
    options = parser.parse_args()

    pairs = read_capacitors(options.netlist)
    by_net = collections.defaultdict(dict)
    for (first, second), farads in pairs.items():
        by_net[first][second] = farads * 1e15

    print(f"{'net':8} {'total':>7} {'vss':>7}  other nets above {options.threshold:g} fF")
    for net in RF_NETS:
        loads = by_net.get(net, {})
        total = sum(loads.values())
        to_vss = loads.get("vss", 0.0)
        others = sorted(((value, name) for name, value in loads.items()
                         if name != "vss" and value > options.threshold), reverse=True)
        listed = ", ".join(f"{name} {value:.1f}" for value, name in others)
        print(f"{net:8} {total:7.1f} {to_vss:7.1f}  {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

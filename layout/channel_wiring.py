#!/usr/bin/env python3
# ============================================================================
# channel_wiring.py       wire loads of the nets between the cells
# ============================================================================
"""Prints the IN-to-VINT coupling and the wire capacitance of the nets between
cells: the channel's extraction less the sum of each cell's own extraction.

Usage: channel_wiring.py CHANNEL.spice CELL_FOLDER
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETS = ["IN", "VINT", "DET", "OUT", "RSTS", "IBAMP", "IBBUF", "IBLIM"]
GROUND = "VSS"
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "": 1.0}


def value(word):
    match = re.fullmatch(r"([-+0-9.e]+)([fap]?)", word.lower())
    return float(match[1]) * SCALE[match[2]]


def capacitors(path):
    pairs = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and not words[0].lower().startswith("cw_"):
            a, b = sorted((words[1].upper(), words[2].upper()))
            pairs[a, b] += value(words[3])
    return pairs


def instances():
    """cell -> {port: channel net} from the channel's SPICE and the cells' LVS ports."""
    found = {}
    for line in (ROOT / "netlist/ctia_channel.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            cell, nets = words[-1], words[1:-1]
            text = (ROOT / f"build/lvs/{cell}.spice").read_text()
            ports = re.search(r"^\*\*\.subckt\s+\S+\s+(.*)$", text, re.M)[1].split()
            found[cell] = (words[0].upper(), {port.upper(): net.upper() for port, net in zip(ports, nets)})
    return found


def main(argv):
    channel = capacitors(argv[1])
    folder = Path(argv[2])
    own = defaultdict(float)
    for cell, (instance, ports) in instances().items():
        for (a, b), c in capacitors(folder / f"{cell}.flat.spice").items():
            # inner nodes take the instance's prefix, as in the flat channel
            a, b = (ports.get(n, n if n == GROUND else f"{instance}_{n}") for n in (a, b))
            own[tuple(sorted((a, b)))] += c

    def ground(caps, net):
        return caps.get(tuple(sorted((net, GROUND))), 0.0)

    def total(caps, net):
        return sum(c for pair, c in caps.items() if net in pair and pair[0] != pair[1])

    coupling = channel.get(("IN", "VINT"), 0.0)
    bank = own.get(("IN", "VINT"), 0.0)
    print(f"IN-VINT coupling: channel {coupling * 1e15:.3f} fF, cells' own {bank * 1e15:.3f} fF, "
          f"added by the channel {(coupling - bank) * 1e15:.3f} fF (plan 0.5 fF)")
    estimates = {}
    for line in (ROOT / "netlist/channel_loads.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cw_") and words[2] == "0":
            estimates[words[1].upper()] = value(words[3])
    print(f"{'net':6s} {'estimate':>9s} {'to VSS':>9s} {'cells':>9s} {'added':>9s} {'all':>9s} {'cells':>9s} {'added':>9s}  (fF)")
    for net in NETS:
        g, go = ground(channel, net), ground(own, net)
        t, to = total(channel, net), total(own, net)
        print(f"{net:6s} {estimates.get(net, 0) * 1e15:9.2f} {g * 1e15:9.2f} {go * 1e15:9.2f} {(g - go) * 1e15:9.2f} "
              f"{t * 1e15:9.2f} {to * 1e15:9.2f} {(t - to) * 1e15:9.2f}")
    print("largest couplings of IN in the channel:")
    for pair, c in sorted(((p, c) for p, c in channel.items() if "IN" in p), key=lambda item: -item[1])[:8]:
        print(f"  {pair[0]:10s} {pair[1]:10s} {c * 1e15:8.3f} fF (cells' own {own.get(pair, 0) * 1e15:.3f})")


if __name__ == "__main__":
    main(sys.argv)

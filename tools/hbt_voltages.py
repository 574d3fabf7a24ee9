# ----------------------------------------------------------------------
# hbt_voltages.py
# Largest junction voltages of every HBT in a run
# ----------------------------------------------------------------------
"""Largest terminal voltage of any npn13G2 in a run."""

import argparse
import array
import math
import os
import re
import sys

import netlist


class VoltageError(Exception):
    pass


def hbt_terminals(top, cells, device="npn13g2"):
    """[(path, collector, base, emitter)] of every HBT of the netlist."""
    found = []
    for path, nodes, _ in netlist.leaf_devices(top, cells, device):
        if len(nodes) < 3:
            raise VoltageError(f"{path} has {len(nodes)} nets, not collector, base and emitter")
        found.append((path, nodes[0], nodes[1], nodes[2]))
    return found


# ----------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------
def read_raw(path):
    """{vector name: values} of a real binary or ASCII raw file of one plot."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise VoltageError(f"cannot read {path}: {error.strerror}") from None
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise VoltageError(f"{path} is not a raw file")
    header = data[:at].decode("ascii", "replace")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags):\s*(.*)$", header))
    if "complex" in fields.get("Flags", "") or "No. Variables" not in fields or "No. Points" not in fields:
        raise VoltageError(f"{path}: the header is not that of one real plot")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:")[-1])
    if len(names) != count or points < 2:
        raise VoltageError(f"{path}: {len(names)} variable names for {count}, {points} points")
    body = data[at + len(marker):]
    if marker == b"Binary:\n":
        if len(body) < 8 * count * points:
            raise VoltageError(f"{path} ends before its {points} points")
        values = array.array("d")
        values.frombytes(body[:8 * count * points])
        if sys.byteorder != "little":
            values.byteswap()
    else:
        words = body.split()
        try:
            values = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError:
            raise VoltageError(f"{path}: a value is not a number") from None
        if len(values) < count * points:
            raise VoltageError(f"{path} ends before its {points} points")
    vectors = {}
    for index, name in enumerate(names):
        key = name.lower()
        key = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        vectors[key] = values[index:count * points:count]
    return vectors


# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------
def largest_voltage(devices, vectors):
    """(volts, device, pair) of the largest terminal-pair voltage of any device."""
    if not devices:
        raise VoltageError("the netlist holds no npn13G2")
    length = len(vectors["time"])

    def node(name):
        if name == "0":
            return [0.0] * length
        try:
            values = vectors[name]
        except KeyError:
            raise VoltageError(f"the run saved no voltage of node {name}") from None
        if not all(map(math.isfinite, values)):
            raise VoltageError(f"a voltage of node {name} is not finite")
        return values

    worst = (-1.0, "", "")
    for path, collector, base, emitter in devices:
        terminals = {"c": node(collector), "b": node(base), "e": node(emitter)}
        for pair in ("be", "bc", "ce"):
            first, second = terminals[pair[0]], terminals[pair[1]]
            peak = max(abs(one - two) for one, two in zip(first, second))
            if peak > worst[0]:
                worst = (peak, path, pair)
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file that the deck wrote, in SIGNOFF_DIR unless absolute")
    parser.add_argument("--netlist", action="append", default=None,
                        help="netlist files (default: run.sp and cells.spice of the run)")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    netlists = options.netlist or ["run.sp", "cells.spice"]
    netlists = [path if os.path.isabs(path) else os.path.join(folder, path) for path in netlists]
    raw = options.raw if os.path.isabs(options.raw) else os.path.join(folder, options.raw)
    try:
        devices = hbt_terminals(*netlist.read_netlists(netlists))
        volts, device, pair = largest_voltage(devices, read_raw(raw))
    except (VoltageError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"largest HBT voltage: V{pair} of {device}, over {len(devices)} devices")
    print(f"vhbt_max_v = {volts:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

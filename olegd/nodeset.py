"""Nodesets from a converged operating point, for later analyses of the same circuit."""

import math
import re

from olegd import rawfile

# element letters whose branch current is an unknown of its own
VOLTAGE_ELEMENTS = ("v", "e", "h", "l")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(\S+)\s+(\S+)")


class NodesetError(ValueError):
    pass


def node_voltages(path):
    """Voltage of every plain node of an operating-point rawfile, in file order."""
    try:
        plotname, vectors = rawfile.read(path)
    except rawfile.RawfileError as error:
        raise NodesetError(f"{path}: {error}") from None
    if plotname.strip().lower() != "operating point":
        raise NodesetError(f"{path} holds '{plotname}', not an operating point")

    voltages = {}
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        if len(values) != 1:
            raise NodesetError(f"{path} has {len(values)} points, not one")
        value = float(values[0].real)
        if not math.isfinite(value):
            raise NodesetError(f"{path}: {name} is {value}")
        voltages[name[2:-1]] = value
    if not voltages:
        raise NodesetError(f"{path} has no node voltages")
    return voltages


def source_terminals(listing):
    """Nodes of voltage sources, controlled voltage sources and inductors in an ngspice 'listing e'."""
    nodes = set()
    for line in listing.splitlines():
        match = LISTING_LINE.match(line)
        if match and match.group(1)[0].lower() in VOLTAGE_ELEMENTS:
            nodes.update(node.lower() for node in match.group(2, 3))
    nodes.discard("0")
    if not nodes:
        raise NodesetError("the listing names no voltage source")
    return nodes


def nodeset_lines(voltages, terminals, leave_out=()):
    """One .nodeset line for each node that is on no voltage source and matches no leave_out pattern.

    ngspice holds a nodeset node by replacing its row. On a voltage source's terminal that leaves the
    source's current as the difference of two held values, and Newton no longer converges.
    """
    patterns = [re.compile(pattern) for pattern in leave_out]
    lines = []
    for node, value in voltages.items():
        if node in terminals or any(pattern.search(node) for pattern in patterns):
            continue
        lines.append(f".nodeset v({node})={value:.15g}")
    if not lines:
        raise NodesetError("every node was left out")
    return lines


def write(raw_path, listing_path, out_path, leave_out=()):
    """Writes the nodesets of raw_path to out_path and returns how many there are."""
    with open(listing_path) as handle:
        terminals = source_terminals(handle.read())
    lines = nodeset_lines(node_voltages(raw_path), terminals, leave_out)
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(lines)

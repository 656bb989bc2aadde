import argparse
import math
import sys
from pathlib import Path

import numpy as np

# A parasitic resistor is dropped when the rest of its net joins its two ends through at most RATIO
# of its own resistance, so that no path through it carries more than about RATIO of the current.
# Magic's resistance extraction meshes large nets (VSS above all) with resistors of 10 kohm to 1e15 ohm
# beside paths of a few ohm, and those resistors set most of the LU fill-in of every transient.
RATIO = 1e-3

# every device terminal's resistance to its net's reference node must stay within this of Magic's
TERMINAL_TOLERANCE = 5e-3


class ReduceError(ValueError):
    pass


class InputError(ReduceError):
    pass


def parse(text, source="the netlist"):
    """Lines of a flat extracted subcircuit, with the parasitic resistors as (line index, a, b, ohm)."""
    lines = text.splitlines()
    # signoff extract returns the configured netlist where one is set, which must not be reduced again
    if not any(line.startswith("*") and "extracted by Magic" in line for line in lines[:3]):
        raise InputError(f"{source} does not begin with Magic's '* CELL, extracted by Magic' line")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise InputError(f"{source} holds no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise InputError(f"{source} holds no .ends line")
    resistors = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0][0] in "Rr":
            continue
        if len(words) != 4:
            raise InputError(f"{source}: line {index + 1} is not 'Rname a b ohm': {line.strip()!r}")
        try:
            ohm = float(words[3])
        except ValueError:
            raise InputError(f"{source}: line {index + 1}: {words[3]!r} is not a resistance") from None
        if not math.isfinite(ohm) or ohm <= 0:
            raise InputError(f"{source}: line {index + 1}: {words[3]!r} is not a positive finite resistance")
        resistors.append((index, words[1], words[2], ohm))
    return lines, resistors


def terminals(lines):
    """Nodes that a device or a port of the subcircuit reaches."""
    found = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] in "RrCc":
            continue
        if words[0].lower() == ".subckt":
            found.update(words[2:])
        elif words[0][0] in "Xx":
            found.update(word for word in words[1:] if "=" not in word)
    return found


def nets(resistors):
    """The resistors grouped into the nets that they join."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, a, b, _ in resistors:
        parent[root(a)] = root(b)
    groups = {}
    for resistor in resistors:
        groups.setdefault(root(resistor[1]), []).append(resistor)
    return list(groups.values())


def laplacian(resistors, index):
    matrix = np.zeros((len(index), len(index)))
    for _, a, b, ohm in resistors:
        i, j, g = index[a], index[b], 1 / ohm
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    return matrix


def prune(resistors, ratio=RATIO):
    """Indices of the resistors of one net that its other paths bypass within ratio, largest first.

    The pseudo-inverse of the net's conductance matrix follows each removal by a rank-one update,
    and a resistor that is the only path between its ends is kept whatever its value.
    """
    nodes = sorted({node for _, a, b, _ in resistors for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    inverse = np.linalg.pinv(laplacian(resistors, index), hermitian=True)
    dropped = []
    for line, a, b, ohm in sorted(resistors, key=lambda resistor: (-resistor[3], resistor[0])):
        if a == b:
            dropped.append(line)
            continue
        g = 1 / ohm
        direction = np.zeros(len(nodes))
        direction[index[a]], direction[index[b]] = 1, -1
        column = inverse @ direction
        through = float(direction @ column)
        if g * through >= 1 - 1e-9:
            continue
        rest = 1 / (1 / through - g)
        if rest * g <= ratio:
            inverse += g * np.outer(column, column) / (1 - g * through)
            dropped.append(line)
    return dropped


def terminal_resistances(resistors, reached):
    """Resistance from each reached node of each net to that net's first reached node."""
    found = {}
    for net in nets(resistors):
        nodes = sorted({node for _, a, b, _ in net for node in (a, b)})
        ends = [node for node in nodes if node in reached]
        if len(ends) < 2:
            continue
        index = {node: number for number, node in enumerate(nodes)}
        matrix = laplacian(net, index)
        keep = [number for number in range(len(nodes)) if number != index[ends[0]]]
        inverse = np.linalg.inv(matrix[np.ix_(keep, keep)])
        position = {number: place for place, number in enumerate(keep)}
        for node in ends[1:]:
            found[(ends[0], node)] = float(inverse[position[index[node]], position[index[node]]])
    return found


def worst_change(before, after):
    """The largest relative change of a terminal resistance, with its pair of nodes."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise ReduceError(f"the reduction joins or splits nets: {missing[0][0]} to {missing[0][1]}")
    worst, where = 0.0, None
    for pair, ohm in before.items():
        change = abs(after[pair] - ohm) / ohm
        if change > worst:
            worst, where = change, pair
    return worst, where


def reduce(text, source="the netlist", ratio=RATIO, tolerance=TERMINAL_TOLERANCE):
    """The netlist without the bypassed resistors, and a line that says what was done."""
    lines, resistors = parse(text, source)
    dropped = set()
    for net in nets(resistors):
        dropped.update(prune(net, ratio))
    kept = [resistor for resistor in resistors if resistor[0] not in dropped]
    reached = terminals(lines)
    worst, where = worst_change(terminal_resistances(resistors, reached), terminal_resistances(kept, reached))
    if worst > tolerance:
        raise ReduceError(f"the resistance from {where[0]} to {where[1]} moves by {100 * worst:.3g}%, "
                          f"more than the {100 * tolerance:g}% allowed")
    summary = (f"{len(dropped)} of {len(resistors)} parasitic resistors dropped, each bypassed within "
               f"{ratio:g} of its value by the rest of its net; every device terminal's resistance to its net "
               f"moves by at most {100 * worst:.3f}%; devices and capacitors as extracted")
    body = [line for number, line in enumerate(lines) if number not in dropped]
    return "\n".join([f"* reduced by irismixsizer reduce from {source}: {summary}", *body, ""]), summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="irismixsizer reduce",
                                     description="drop the bypassed parasitic resistors of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"irismixsizer reduce: cannot read {args.netlist} ({getattr(error, 'strerror', None) or error})",
              file=sys.stderr)
        return 2
    try:
        reduced, summary = reduce(text, args.netlist)
    except ReduceError as error:
        print(f"irismixsizer reduce: {error}", file=sys.stderr)
        return 2 if isinstance(error, InputError) else 1
    try:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(reduced)
    except OSError as error:
        print(f"irismixsizer reduce: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import solve_triangular

# A parasitic resistor is dropped when the rest of its net joins its two ends through at most RATIO
# of its own resistance, so that no path through it carries more than about RATIO of the current.
# Magic's resistance extraction meshes large nets (VSS above all) with resistors of 10 kohm to 1e15 ohm
# beside paths of a few ohm, and those resistors set most of the LU fill-in of every transient.
RATIO = 1e-3

# the resistance between any two device terminals of a net must stay within this of Magic's
TERMINAL_TOLERANCE = 5e-3

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
         "mil": 25.4e-6}
SCALED = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])", re.IGNORECASE)


HEADER = "* reduced by irismixsizer reduce"
DIGEST = re.compile(r"\(sha256 ([0-9a-f]{64})\)")


class ReduceError(ValueError):
    pass


class InputError(ReduceError):
    pass


def number(word):
    """A SPICE value, with or without a scale suffix (1m is a milliohm, 1meg a megohm)."""
    try:
        return float(word)
    except ValueError:
        pass
    match = SCALED.fullmatch(word)
    if match is None:
        raise ValueError(word)
    return float(match[1]) * SCALE[match[2].lower()]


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
            ohm = number(words[3])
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


def anchors(lines):
    """Nodes that hold a device terminal, a port or a capacitor, which must keep a resistive path to their net."""
    found = terminals(lines)
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0][0] in "Cc":
            found.update(words[1:3])
    return found


def components(resistors):
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, a, b, _ in resistors:
        parent[root(a)] = root(b)
    return root


def nets(resistors):
    """The resistors grouped into the nets that they join."""
    root = components(resistors)
    groups = {}
    for resistor in resistors:
        groups.setdefault(root(resistor[1]), []).append(resistor)
    return list(groups.values())


def conductances(resistors, index):
    """Symmetric matrix of the conductance joining each pair of nodes, with a zero diagonal."""
    matrix = np.zeros((len(index), len(index)))
    for _, a, b, ohm in resistors:
        if a != b:
            matrix[index[a], index[b]] += 1 / ohm
            matrix[index[b], index[a]] += 1 / ohm
    return matrix


# Both solvers below eliminate nodes star-to-mesh on the conductances alone and take each pivot as the
# sum of the conductances that leave the node. Every step then adds, multiplies or divides positive
# numbers, so the result keeps its relative accuracy with 1 mohm beside 1e15 ohm, where a pivot formed
# by subtraction, or a pseudo-inverse, loses the large resistors in rounding.

def joined(matrix, first, second):
    """Conductance between two nodes of a network with every other node eliminated; 0 where none joins them."""
    order = [node for node in range(len(matrix)) if node not in (first, second)] + [first, second]
    work = matrix[np.ix_(order, order)]
    for step in range(len(order) - 2):
        row = work[step, step + 1:]
        total = row.sum()
        if total > 0:
            work[step + 1:, step + 1:] += np.outer(row, row) / total
    return float(work[-2, -1])


def grounded_diagonal(matrix, ground):
    """Resistance from every node to the ground node: the diagonal of the grounded network's inverse."""
    order = [node for node in range(len(matrix)) if node != ground]
    work = matrix[np.ix_(order, order)]
    to_ground = matrix[order, ground].copy()
    size = len(order)
    lower = np.eye(size)
    pivots = np.empty(size)
    for step in range(size):
        row = work[step, step + 1:]
        pivot = to_ground[step] + row.sum()
        if pivot <= 0:
            raise ReduceError("a node has no resistive path to the rest of its net")
        pivots[step] = pivot
        lower[step + 1:, step] = -row / pivot
        work[step + 1:, step + 1:] += np.outer(row, row) / pivot
        to_ground[step + 1:] += row * (to_ground[step] / pivot)
    # the inverse factor has no negative entry, so the substitution only adds
    inverse = solve_triangular(lower, np.eye(size), lower=True, unit_diagonal=True)
    diagonal = np.empty(len(matrix))
    diagonal[order] = (inverse ** 2 / pivots[:, None]).sum(axis=0)
    diagonal[ground] = 0.0
    return diagonal


def prune(resistors, ratio=RATIO):
    """Indices of the resistors of one net that its other paths bypass within ratio, largest first.

    Each decision solves the net as it stands after the earlier drops, without the resistor in question,
    so a resistor that is the only path between its ends sees no bypass and is kept whatever its value.
    """
    nodes = sorted({node for _, a, b, _ in resistors for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = conductances(resistors, index)
    parallel = {}
    for line, a, b, ohm in resistors:
        parallel.setdefault(frozenset((a, b)), {})[line] = 1 / ohm
    dropped = []
    for line, a, b, ohm in sorted(resistors, key=lambda resistor: (-resistor[3], resistor[0])):
        if a == b:
            dropped.append(line)
            continue
        i, j = index[a], index[b]
        group = parallel[frozenset((a, b))]
        # the other resistors across the same two nodes, summed afresh so no subtraction enters
        others = sum(g for other, g in group.items() if other != line)
        matrix[i, j] = matrix[j, i] = others
        bypass = joined(matrix, i, j)
        if bypass * ratio * ohm >= 1:
            del group[line]
            dropped.append(line)
        else:
            matrix[i, j] = matrix[j, i] = others + 1 / ohm
    return dropped


def terminal_resistances(resistors, reached):
    """Resistance between every pair of reached nodes of each net, keyed by the pair in sorted order."""
    found = {}
    for net in nets(resistors):
        nodes = sorted({node for _, a, b, _ in net for node in (a, b)})
        ends = [node for node in nodes if node in reached]
        if len(ends) < 2:
            continue
        index = {node: number for number, node in enumerate(nodes)}
        matrix = conductances(net, index)
        for place, ground in enumerate(ends[:-1]):
            diagonal = grounded_diagonal(matrix, index[ground])
            for node in ends[place + 1:]:
                found[(ground, node)] = float(diagonal[index[node]])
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


def stranded(resistors, kept, held):
    """Held nodes of a net of resistors that the kept resistors no longer join to the rest of that net."""
    root = components(kept)
    found = []
    for net in nets(resistors):
        groups = {}
        for node in sorted({node for _, a, b, _ in net for node in (a, b)} & held):
            groups.setdefault(root(node), []).append(node)
        if len(groups) > 1:
            # the group with most held nodes stands for the net, the first of equals on a tie
            largest = max(groups.values(), key=len)
            found += sorted(node for group in groups.values() if group is not largest for node in group)
    return found


def gds_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise InputError(f"cannot read the layout {path} ({error.strerror})") from None


def circuit_lines(text):
    """The lines of a netlist that are neither blank nor comments, as signoff copies it into each run."""
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def named_layout(text):
    """The sha256 of the GDS that the first line of a reduced netlist names, or None."""
    first = text.split("\n", 1)[0]
    named = DIGEST.search(first) if first.startswith(HEADER) else None
    return named[1] if named else None


def check_source(reduced, gds):
    """Stop unless the reduced netlist's first line names the SHA-256 of this layout."""
    try:
        with open(reduced) as file:
            first = file.readline()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the reduced netlist {reduced} "
                         f"({getattr(error, 'strerror', None) or error}); run make reduced") from None
    named = named_layout(first)
    if named is None:
        raise InputError(f"{reduced} names no layout by its sha256 on its first line; run make reduced")
    digest = gds_digest(gds)
    if named != digest:
        raise ReduceError(f"{reduced} was reduced from another layout than {gds} (sha256 {named[:12]}, "
                          f"the layout {digest[:12]}); run make reduced")


def reduce(text, source="the netlist", ratio=RATIO, tolerance=TERMINAL_TOLERANCE, gds=None):
    """The netlist without the bypassed resistors, and a line that says what was done.

    gds names the layout that Magic extracted, whose SHA-256 the first line then carries.
    """
    lines, resistors = parse(text, source)
    dropped = set()
    for net in nets(resistors):
        dropped.update(prune(net, ratio))
    kept = [resistor for resistor in resistors if resistor[0] not in dropped]
    cut = stranded(resistors, kept, anchors(lines))
    if cut:
        raise ReduceError(f"the reduction leaves {cut[0]} without a resistive path to its net")
    reached = terminals(lines)
    before = terminal_resistances(resistors, reached)
    worst, where = worst_change(before, terminal_resistances(kept, reached))
    if worst > tolerance:
        raise ReduceError(f"the resistance from {where[0]} to {where[1]} moves by {100 * worst:.3g}%, "
                          f"more than the {100 * tolerance:g}% allowed")
    summary = (f"{len(dropped)} of {len(resistors)} parasitic resistors dropped, each bypassed within "
               f"{ratio:g} of its value by the rest of its net; the resistance between any two device terminals "
               f"of a net ({len(before)} pairs) moves by at most {100 * worst:.3f}%")
    if where is not None:
        summary += f" ({where[0]} to {where[1]})"
    summary += "; devices and capacitors as extracted"
    origin = source if gds is None else f"{source} of {gds} (sha256 {gds_digest(gds)})"
    body = [line for number, line in enumerate(lines) if number not in dropped]
    return "\n".join([f"{HEADER} from {origin}: {summary}", *body, ""]), summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="irismixsizer reduce",
                                     description="drop the bypassed parasitic resistors of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--gds", required=True, help="the layout that Magic extracted, named by its hash in the header")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"irismixsizer reduce: cannot read {args.netlist} ({getattr(error, 'strerror', None) or error})",
              file=sys.stderr)
        return 2
    try:
        reduced, summary = reduce(text, args.netlist, gds=args.gds)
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

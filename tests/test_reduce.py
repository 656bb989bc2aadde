import hashlib
import subprocess
import sys
from pathlib import Path

import mpmath
import numpy as np
import pytest

from irismixsizer import reduce
from irismixsizer.reduce import ReduceError

ROOT = Path(__file__).resolve().parent.parent


def netlist(*resistors, devices=("X1 a n2 VSS sg13_lv_nmos w=1u l=1u", "X2 b n2 VSS sg13_lv_nmos w=1u l=1u"),
            capacitors=("C0 a VSS 1e-15",)):
    lines = ["* cell, extracted by Magic", ".subckt cell a b VSS", *devices]
    lines += [f"R{number} {a} {b} {ohm!r}" for number, (a, b, ohm) in enumerate(resistors)]
    lines += [*capacitors, ".ends cell", ""]
    return "\n".join(lines)


def resistors_of(text):
    return sorted((line.split()[1], line.split()[2], float(line.split()[3]))
                  for line in text.splitlines() if line.startswith("R"))


# the bypass limit

@pytest.mark.parametrize("parallel, dropped", [(1001.0, True), (999.0, False)])
def test_a_resistor_just_past_the_limit_is_dropped_and_one_just_inside_is_kept(parallel, dropped):
    text, _ = reduce.reduce(netlist(("a", "b", 1.0), ("a", "b", parallel)))
    assert (("a", "b", parallel) not in resistors_of(text)) == dropped
    assert ("a", "b", 1.0) in resistors_of(text)


def test_the_only_path_between_its_ends_is_kept_whatever_its_value():
    text, summary = reduce.reduce(netlist(("a", "b", 1e15)))
    assert resistors_of(text) == [("a", "b", 1e15)]
    assert summary.startswith("0 of 1 ")


@pytest.mark.parametrize("order", [(1e6, 2e6), (2e6, 1e6)])
def test_two_bypassed_resistors_go_in_either_order(order):
    text, _ = reduce.reduce(netlist(("a", "b", 1.0), ("a", "b", order[0]), ("a", "b", order[1])))
    assert resistors_of(text) == [("a", "b", 1.0)]


def test_two_equal_resistors_both_stay():
    text, _ = reduce.reduce(netlist(("a", "b", 1e6), ("a", "b", 1e6)))
    assert resistors_of(text) == [("a", "b", 1e6), ("a", "b", 1e6)]


def test_a_path_through_several_resistors_counts_as_the_bypass():
    text, _ = reduce.reduce(netlist(("a", "m", 0.4), ("m", "b", 0.5), ("a", "b", 1000.0)))
    assert ("a", "b", 1000.0) not in resistors_of(text)
    text, _ = reduce.reduce(netlist(("a", "m", 0.5), ("m", "b", 0.6), ("a", "b", 1000.0)))
    assert ("a", "b", 1000.0) in resistors_of(text)


def test_devices_capacitors_and_comments_stay_as_they_are():
    source = netlist(("a", "b", 1.0), ("a", "b", 1e9))
    text, _ = reduce.reduce(source, "in.spice")
    assert text.splitlines()[0].startswith("* reduced by irismixsizer reduce from in.spice: 1 of 2 ")
    assert [line for line in text.splitlines()[1:] if not line.startswith("R")] == \
        [line for line in source.splitlines() if not line.startswith("R")]


def test_nets_are_pruned_apart():
    text, summary = reduce.reduce(netlist(("a", "p", 1.0), ("a", "p", 1e9), ("b", "q", 2.0), ("b", "q", 3e9),
                                          devices=("X1 p q VSS sg13_lv_nmos w=1u l=1u",
                                                   "X2 a b VSS sg13_lv_nmos w=1u l=1u")))
    assert resistors_of(text) == [("a", "p", 1.0), ("b", "q", 2.0)]
    assert summary.startswith("2 of 4 ")


# the terminal check

def test_terminal_change_just_past_the_tolerance_fails():
    source = netlist(("a", "b", 1.0), ("a", "b", 1000.0 / 6))
    with pytest.raises(ReduceError, match="moves by 0.6"):
        reduce.reduce(source, ratio=0.01)
    reduce.reduce(source, ratio=0.01, tolerance=0.0061)


@pytest.mark.parametrize("before, after, worst", [({("a", "b"): 100.0, ("a", "c"): 10.0},
                                                   {("a", "b"): 100.2, ("a", "c"): 10.1}, ("a", "c")),
                                                  ({("a", "b"): 100.0, ("a", "c"): 10.0},
                                                   {("a", "b"): 101.1, ("a", "c"): 9.99}, ("a", "b"))])
def test_worst_change_picks_the_largest_in_either_place(before, after, worst):
    assert reduce.worst_change(before, after)[1] == worst


def test_worst_change_is_a_magnitude():
    assert reduce.worst_change({("a", "b"): 100.0}, {("a", "b"): 98.0})[0] == pytest.approx(0.02)
    assert reduce.worst_change({("a", "b"): 100.0}, {("a", "b"): 102.0})[0] == pytest.approx(0.02)


def test_a_split_net_fails():
    with pytest.raises(ReduceError, match="joins or splits nets"):
        reduce.worst_change({("a", "b"): 1.0}, {})


# inputs

@pytest.mark.parametrize("line, message", [("R9 a b", "is not 'Rname a b ohm'"),
                                           ("R9 a b 1k2", "'1k2' is not a resistance"),
                                           ("R9 a b -1", "not a positive finite resistance"),
                                           ("R9 a b 0", "not a positive finite resistance"),
                                           ("R9 a b nan", "not a positive finite resistance")])
def test_a_garbled_resistor_fails_with_its_line(line, message):
    source = netlist(("a", "b", 1.0)).replace(".ends", f"{line}\n.ends")
    with pytest.raises(ReduceError, match=message) as raised:
        reduce.reduce(source, "in.spice")
    assert "in.spice: line 7" in str(raised.value)


@pytest.mark.parametrize("text, message", [("", "extracted by Magic"),
                                           ("* bhmix, extracted by the project\n.subckt cell a\n.ends\n",
                                            "extracted by Magic"),
                                           ("* cell, extracted by Magic\n", "no .subckt"),
                                           ("* cell, extracted by Magic\n.subckt cell a\nR1 a b 1\n", "no .ends")])
def test_a_netlist_without_its_subcircuit_fails(text, message):
    with pytest.raises(ReduceError, match=message):
        reduce.reduce(text)


def test_command_writes_the_reduced_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist(("a", "b", 1.0), ("a", "b", 1e9)))
    layout = tmp_path / "cell.gds"
    layout.write_bytes(b"drawn")
    done = subprocess.run([sys.executable, "-m", "irismixsizer.cli", "reduce", str(source), "--gds", str(layout),
                           "--out", str(tmp_path / "out" / "cell.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "1 of 2 parasitic resistors dropped" in done.stdout
    assert resistors_of((tmp_path / "out" / "cell.spice").read_text()) == [("a", "b", 1.0)]


@pytest.mark.parametrize("case, status, message", [("absent", 2, "cannot read"), ("garbled", 2, "is not a resistance"),
                                                   ("unwritable", 1, "cannot write"),
                                                   ("no layout", 2, "cannot read the layout")])
def test_command_fails_in_one_line(tmp_path, case, status, message):
    source = tmp_path / "in.spice"
    source.write_text(netlist(("a", "b", 1.0)).replace(".ends", "R9 a b 1k2\n.ends") if case == "garbled"
                      else netlist(("a", "b", 1.0)))
    if case == "absent":
        source.unlink()
    blocker = tmp_path / "file"
    blocker.write_text("")
    out = blocker / "cell.spice" if case == "unwritable" else tmp_path / "cell.spice"
    layout = tmp_path / "cell.gds"
    if case != "no layout":
        layout.write_bytes(b"drawn")
    done = subprocess.run([sys.executable, "-m", "irismixsizer.reduce", str(source), "--gds", str(layout),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == status
    assert done.stderr.startswith("irismixsizer reduce: ") and message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1




# every pair of terminals, against an independent solution

def exact_resistances(resistors, ends):
    """Resistance between every pair of ends, solved in 60 digits by mpmath with the second end grounded."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    found = {}
    with mpmath.workdps(60):
        full = mpmath.zeros(len(nodes), len(nodes))
        for a, b, ohm in resistors:
            if a != b:
                g = 1 / mpmath.mpf(ohm)
                i, j = index[a], index[b]
                full[i, i] += g
                full[j, j] += g
                full[i, j] -= g
                full[j, i] -= g
        for place, ground in enumerate(ends):
            keep = [number for number in range(len(nodes)) if number != index[ground]]
            inverse = mpmath.inverse(mpmath.matrix([[full[i, j] for j in keep] for i in keep]))
            for other in ends[place + 1:]:
                at = keep.index(index[other])
                found[tuple(sorted((ground, other)))] = float(inverse[at, at])
    return found


def worst_exact(before, after, ends):
    reference, reduced = exact_resistances(before, ends), exact_resistances(after, ends)
    return max(abs(reduced[pair] / ohm - 1) for pair, ohm in reference.items())


THREE_TERMINALS = [("a", "p", 100.0), ("p", "q", 1.0), *[("p", "q", 1100.0)] * 8]


@pytest.mark.parametrize("tolerance, fails", [(0.0072, True), (0.0073, False)])
def test_the_guard_compares_every_pair_of_terminals(tolerance, fails):
    # each 1100 ohm resistor is bypassed within 0.1% by the 1 ohm one, but all eight together move R(p, q)
    source = netlist(*THREE_TERMINALS, devices=("X1 a p q sg13_lv_nmos w=1u l=1u",))
    assert worst_exact(THREE_TERMINALS, THREE_TERMINALS[:2], ["a", "p", "q"]) == pytest.approx(0.00727, abs=1e-5)
    if fails:
        with pytest.raises(ReduceError, match=r"from p to q moves by 0\.727%"):
            reduce.reduce(source, tolerance=tolerance)
    else:
        text, summary = reduce.reduce(source, tolerance=tolerance)
        assert resistors_of(text) == [("a", "p", 100.0), ("p", "q", 1.0)]
        assert "(3 pairs) moves by at most 0.727% (p to q)" in summary


def mesh(seed=7, count=24, across_from=4):
    """A chain of 1 mohm to 5 ohm with a mesh of 10 kohm (10 ** across_from) to 1e15 ohm across it, as Magic
    extracts VSS, and a branch of sole paths to a capacitor."""
    generator = np.random.default_rng(seed)
    nodes = [f"n{number}" for number in range(count)]
    chain = [(nodes[number], nodes[number + 1], float(f"{10 ** generator.uniform(-3, 0.7):.6g}"))
             for number in range(count - 1)]
    across = [(nodes[i], nodes[j], float(f"{10 ** generator.uniform(across_from, 15):.6g}"))
              for i, j in generator.integers(0, count, size=(4 * count, 2)) if i != j]
    branch = [(nodes[count // 2], "leaf", 1e12), ("leaf", "tip", 1e13)]
    return nodes, chain, across, branch


def test_a_meshed_net_keeps_every_terminal_pair_by_an_independent_solution():
    nodes, chain, across, branch = mesh()
    ends = nodes[::3]
    devices = [f"X{number} {node} g VSS sg13_lv_nmos w=1u l=1u" for number, node in enumerate(ends)]
    text, summary = reduce.reduce(netlist(*chain, *across, *branch, devices=devices,
                                          capacitors=("C0 tip VSS 1e-15",)))
    kept = resistors_of(text)
    assert set(chain) | set(branch) <= set(kept)
    assert len(kept) < len(chain) + len(branch) + 0.2 * len(across)
    worst = worst_exact(chain + across + branch, kept, ends)
    assert worst <= reduce.TERMINAL_TOLERANCE
    assert f"moves by at most {100 * worst:.3f}%" in summary


def test_terminal_resistances_match_an_independent_solution_over_the_range():
    nodes, chain, across, branch = mesh(seed=11, count=16)
    ends = [*nodes[::2], "tip"]
    resistors = [(number, a, b, ohm) for number, (a, b, ohm) in enumerate(chain + across + branch)]
    found = reduce.terminal_resistances(resistors, set(ends))
    exact = exact_resistances(chain + across + branch, ends)
    assert set(found) == set(exact)
    for pair, ohm in exact.items():
        assert found[pair] == pytest.approx(ohm, rel=1e-9), pair


@pytest.mark.parametrize("ratio", [1e-3, 1e-2, 3e-2, 1e-1, 3e-1])
def test_the_guard_stops_exactly_where_an_independent_solution_moves_past_the_tolerance(ratio):
    nodes, chain, across, branch = mesh(seed=3, count=16, across_from=0)
    ends = nodes[::3]
    resistors = [(number, a, b, ohm) for number, (a, b, ohm) in enumerate(chain + across + branch)]
    dropped = set()
    for net in reduce.nets(resistors):
        dropped.update(reduce.prune(net, ratio))
    kept = [(a, b, ohm) for number, a, b, ohm in resistors if number not in dropped]
    moved = worst_exact(chain + across + branch, kept, ends) > reduce.TERMINAL_TOLERANCE
    devices = [f"X{number} {node} g VSS sg13_lv_nmos w=1u l=1u" for number, node in enumerate(ends)]
    source = netlist(*chain, *across, *branch, devices=devices, capacitors=("C0 tip VSS 1e-15",))
    if moved:
        with pytest.raises(ReduceError, match="moves by"):
            reduce.reduce(source, ratio=ratio)
    else:
        reduce.reduce(source, ratio=ratio)


def test_the_mesh_cases_reach_both_sides_of_the_tolerance():
    nodes, chain, across, branch = mesh(seed=3, count=16, across_from=0)
    ends = nodes[::3]
    resistors = [(number, a, b, ohm) for number, (a, b, ohm) in enumerate(chain + across + branch)]
    moves = []
    for ratio in (1e-3, 3e-1):
        dropped = set(reduce.prune(resistors, ratio))
        kept = [(a, b, ohm) for number, a, b, ohm in resistors if number not in dropped]
        moves.append(worst_exact(chain + across + branch, kept, ends))
    assert moves[0] <= reduce.TERMINAL_TOLERANCE < moves[1]


# sole paths and exact decisions from 1 mohm to 1e15 ohm

@pytest.mark.parametrize("resistors", [[("a", "b", 1e-3), ("b", "c", 1e12)],
                                       [("a", "b", 1e-3), ("b", "m", 1e13), ("m", "c", 1e13)],
                                       [("a", "b", 1.1e-3), ("b", "c", 8.9e14)],
                                       [("a", "b", 1e-3), ("b", "c", 1e15), ("a", "c2", 1e-3), ("c2", "c", 1e15)]],
                         ids=["1e12", "two 1e13 in series", "8.9e14", "two 1e15 in parallel"])
def test_a_sole_path_to_a_capacitor_is_kept(resistors):
    text, _ = reduce.reduce(netlist(*resistors, capacitors=("C0 c VSS 1e-15",)))
    assert resistors_of(text) == sorted(resistors)


@pytest.mark.parametrize("bypass, dropped", [(9.9e11, True), (1.01e12, False)])
def test_a_bypass_decision_is_exact_across_the_range(bypass, dropped):
    # 1e15 ohm is dropped when 1 mohm and the bypass join its ends within 0.1% of it
    resistors = [("a", "x", 1e-3), ("x", "b", bypass), ("a", "b", 1e15)]
    text, _ = reduce.reduce(netlist(*resistors))
    assert (("a", "b", 1e15) not in resistors_of(text)) == dropped
    assert {("a", "x", 1e-3), ("x", "b", bypass)} <= set(resistors_of(text))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_both_solvers_match_60_digits_from_1_mohm_to_1e15_ohm(seed):
    generator = np.random.default_rng(seed)
    nodes = [f"n{number}" for number in range(12)]
    values = lambda count: [float(10 ** exponent) for exponent in generator.uniform(-3, 15, count)]
    resistors = [(nodes[number], nodes[number + 1], ohm) for number, ohm in enumerate(values(11))]
    resistors += [(nodes[i], nodes[j], ohm) for (i, j), ohm in zip(generator.integers(0, 12, size=(14, 2)), values(14))
                  if i != j]
    index = {node: number for number, node in enumerate(nodes)}
    matrix = reduce.conductances([(0, a, b, ohm) for a, b, ohm in resistors], index)
    exact = exact_resistances(resistors, nodes)
    diagonal = reduce.grounded_diagonal(matrix, 0)
    for node in nodes[1:]:
        assert diagonal[index[node]] == pytest.approx(exact[("n0", node)], rel=1e-9)
    for first, second in [("n0", "n11"), ("n3", "n7"), ("n5", "n6")]:
        pair = tuple(sorted((first, second)))
        assert 1 / reduce.joined(matrix, index[first], index[second]) == pytest.approx(exact[pair], rel=1e-9)


def test_joined_is_zero_between_nodes_that_nothing_joins():
    index = {"a": 0, "b": 1, "c": 2, "d": 3}
    matrix = reduce.conductances([(0, "a", "b", 1.0), (1, "c", "d", 1e-3)], index)
    assert reduce.joined(matrix, 0, 2) == 0.0
    with pytest.raises(ReduceError, match="no resistive path"):
        reduce.grounded_diagonal(matrix, 0)


@pytest.mark.parametrize("kept, held, cut", [([0, 1, 2], "acd", []), ([0, 1], "acd", ["d"]), ([1, 2], "acd", ["a"]),
                                            ([0, 2], "abcd", ["c", "d"]), ([0, 2], "abd", ["d"]),
                                            ([0, 2], "bcd", ["b"])])
def test_a_held_node_cut_from_its_net_is_named(kept, held, cut):
    resistors = [(0, "a", "b", 1.0), (1, "b", "c", 2.0), (2, "c", "d", 3.0)]
    found = reduce.stranded(resistors, [resistor for resistor in resistors if resistor[0] in kept], set(held))
    assert found == cut


def test_a_node_with_only_a_capacitor_counts_as_held():
    lines = ["* cell, extracted by Magic", ".subckt cell a VSS", "X1 a g VSS sg13_lv_nmos w=1u l=1u",
             "C5 z VSS 1e-15", ".ends cell"]
    assert {"z", "a", "g", "VSS"} <= reduce.anchors(lines)
    assert "z" not in reduce.terminals(lines)


# values as signoff and Magic write them

@pytest.mark.parametrize("word, ohm", [("1f", 1e-15), ("1p", 1e-12), ("1n", 1e-9), ("1u", 1e-6), ("1m", 1e-3),
                                       ("1M", 1e-3), ("1k", 1e3), ("1K", 1e3), ("1meg", 1e6), ("1MEG", 1e6),
                                       ("1g", 1e9), ("1t", 1e12), ("1mil", 25.4e-6), ("2.5e-3k", 2.5),
                                       (".5m", 5e-4), ("893253000000000", 8.93253e14), ("1.14656e-3", 1.14656e-3)])
def test_every_scale_suffix_is_read(word, ohm):
    source = netlist(("a", "b", 1.0)).replace(".ends", f"R9 a b {word}\n.ends")
    _, resistors = reduce.parse(source)
    assert resistors[-1][3] == pytest.approx(ohm, rel=1e-12)


@pytest.mark.parametrize("word", ["1x", "m", "1e", "1kohm", "k1", "1..2"])
def test_an_unknown_suffix_is_refused(word):
    source = netlist(("a", "b", 1.0)).replace(".ends", f"R9 a b {word}\n.ends")
    with pytest.raises(ReduceError, match="is not a resistance"):
        reduce.parse(source)


# the layout that the netlist came from

def test_the_first_line_names_the_layout_by_its_hash(tmp_path):
    layout = tmp_path / "cell.gds"
    layout.write_bytes(b"drawn")
    text, _ = reduce.reduce(netlist(("a", "b", 1.0)), "in.spice", gds=str(layout))
    assert text.splitlines()[0].startswith(f"* reduced by irismixsizer reduce from in.spice of {layout} (sha256 "
                                           f"{hashlib.sha256(b'drawn').hexdigest()}): 0 of 1 ")


@pytest.mark.parametrize("case, message", [("same", None), ("redrawn", "was reduced from another layout"),
                                           ("no hash", "names no layout by its sha256"),
                                           ("magic", "names no layout by its sha256"),
                                           ("no netlist", "cannot read the reduced netlist"),
                                           ("no layout", "cannot read the layout")])
def test_a_netlist_of_another_layout_is_refused(tmp_path, case, message):
    layout = tmp_path / "cell.gds"
    layout.write_bytes(b"drawn")
    reduced = tmp_path / "reduced.spice"
    text, _ = reduce.reduce(netlist(("a", "b", 1.0)), "in.spice", gds=str(layout))
    if case == "no hash":
        text, _ = reduce.reduce(netlist(("a", "b", 1.0)), "in.spice")
    elif case == "magic":
        text = netlist(("a", "b", 1.0))
    if case != "no netlist":
        reduced.write_text(text)
    if case == "redrawn":
        layout.write_bytes(b"drawn again")
    elif case == "no layout":
        layout.unlink()
    if message is None:
        reduce.check_source(reduced, layout)
    else:
        with pytest.raises(ReduceError, match=message):
            reduce.check_source(reduced, layout)

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from irismixsizer import reduce
from irismixsizer.reduce import ReduceError

ROOT = Path(__file__).resolve().parent.parent


def netlist(*resistors, devices=("X1 a n2 VSS sg13_lv_nmos w=1u l=1u", "X2 b n2 VSS sg13_lv_nmos w=1u l=1u")):
    lines = ["* cell, extracted by Magic", ".subckt cell a b VSS", *devices]
    lines += [f"R{number} {a} {b} {ohm:g}" for number, (a, b, ohm) in enumerate(resistors)]
    lines += ["C0 a VSS 1e-15", ".ends cell", ""]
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
    done = subprocess.run([sys.executable, "-m", "irismixsizer.cli", "reduce", str(source), "--out",
                           str(tmp_path / "out" / "cell.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "1 of 2 parasitic resistors dropped" in done.stdout
    assert resistors_of((tmp_path / "out" / "cell.spice").read_text()) == [("a", "b", 1.0)]


@pytest.mark.parametrize("case, status, message", [("absent", 2, "cannot read"), ("garbled", 2, "is not a resistance"),
                                                   ("unwritable", 1, "cannot write")])
def test_command_fails_in_one_line(tmp_path, case, status, message):
    source = tmp_path / "in.spice"
    source.write_text(netlist(("a", "b", 1.0)).replace(".ends", "R9 a b 1k2\n.ends") if case == "garbled"
                      else netlist(("a", "b", 1.0)))
    if case == "absent":
        source.unlink()
    blocker = tmp_path / "file"
    blocker.write_text("")
    out = blocker / "cell.spice" if case == "unwritable" else tmp_path / "cell.spice"
    done = subprocess.run([sys.executable, "-m", "irismixsizer.reduce", str(source), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == status
    assert done.stderr.startswith("irismixsizer reduce: ") and message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


def test_a_meshed_net_keeps_its_terminal_resistances():
    # a chain of low resistors with a mesh of high ones across it, as Magic extracts VSS
    generator = np.random.default_rng(7)
    nodes = [f"n{number}" for number in range(40)]
    chain = [(nodes[number], nodes[number + 1], float(f"{generator.uniform(0.1, 5):g}")) for number in range(39)]
    mesh = [(nodes[i], nodes[j], float(f"{10 ** generator.uniform(4, 11):g}"))
            for i, j in generator.integers(0, 40, size=(200, 2)) if i != j]
    devices = [f"X{number} {node} g VSS sg13_lv_nmos w=1u l=1u" for number, node in enumerate(nodes[::3])]
    source = netlist(*chain, *mesh, devices=devices)
    text, summary = reduce.reduce(source)
    assert set(chain) <= set(resistors_of(text))
    assert int(summary.split()[0]) > 0.8 * len(mesh)
    lines, kept = reduce.parse(text)
    _, original = reduce.parse(source)
    reached = reduce.terminals(lines)
    worst, _ = reduce.worst_change(reduce.terminal_resistances(original, reached),
                                   reduce.terminal_resistances(kept, reached))
    assert worst <= reduce.TERMINAL_TOLERANCE

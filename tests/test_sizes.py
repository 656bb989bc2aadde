import copy
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from irismixsizer import cli, measure, netlist, noise_engine, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "bhmix.sizes.toml"
CASES = ROOT / "tests" / "cases"


def design():
    return tomllib.loads(SIZES.read_text())


def test_design_sizes_pass():
    assert sizes.load(SIZES)["pair"]["units"] == 32


@pytest.mark.parametrize("case, message", [
    ("missing_load_width.toml", "load.w_um is missing"),
    ("garbled_load_width.toml", "load.w_um = '2u' is not a number"),
])
def test_bad_case_stops_the_render(tmp_path, capsys, case, message):
    with pytest.raises(sizes.SizesError, match=message):
        netlist.render(CASES / case, tmp_path)
    assert not list(tmp_path.rglob("*.sp*"))
    assert cli.main(["netlist", str(CASES / case), "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[pair\nunits = 32\n")
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        sizes.load(path)


@pytest.mark.parametrize("section, key, good, bad", [
    ("lo", "cap_w_um", 72.965, 72.97),
    ("vb", "decap_w_um", 72.965, 72.97),
    ("pair", "nx", 10, 11),
    ("bias", "ratio", 10, 11),
    ("bias", "ratio", 2, 1),
    ("load", "w_um", 0.5, 0.49),
    ("pair", "le_um", 0.9, 0.91),
    ("tail", "finger_w_um", 10.0, 10.01),
    ("vb", "pass_finger_w_um", 10.0, 10.01),
])
def test_kit_limits_just_inside_and_just_past(section, key, good, bad):
    data = design()
    data[section][key] = good
    sizes.check(copy.deepcopy(data))
    data[section][key] = bad
    with pytest.raises(sizes.SizesError, match=f"{section}.{key}"):
        sizes.check(data)


@pytest.mark.parametrize("key, value, message", [
    ("l_um", 0.0, "must be positive"), ("l_um", -2.0, "must be positive"), ("l_um", float("nan"), "must be positive"),
    ("fingers", 0, "must be positive"), ("fingers", True, "is not a number"), ("fingers", 2.5, "whole number"),
])
def test_bad_values(key, value, message):
    data = design()
    data["tail"][key] = value
    with pytest.raises(sizes.SizesError, match=message):
        sizes.check(data)


def test_unknown_key_and_section():
    data = design()
    data["tail"]["width"] = 3.0
    with pytest.raises(sizes.SizesError, match="unknown key width"):
        sizes.check(data)
    data = design()
    data["dac"] = {}
    with pytest.raises(sizes.SizesError, match="unknown section dac"):
        sizes.check(data)


def test_rows_must_divide_the_array():
    data = design()
    data["pair"]["rows"] = 3
    with pytest.raises(sizes.SizesError, match="fill pair.rows"):
        sizes.check(data)


def test_undefined_template_value_stops_the_render(tmp_path, monkeypatch):
    original = netlist.context

    def without_bench(values, path):
        result = original(values, path)
        del result["bench"]
        return result

    monkeypatch.setattr(netlist, "context", without_bench)
    with pytest.raises(sizes.SizesError, match="bench"):
        netlist.render(SIZES, tmp_path)


@pytest.mark.parametrize("section", ["tail", "bleeder"])
def test_mirror_ratio_must_be_whole(section):
    data = design()
    data[section]["ref_w_um"] = 9.0
    with pytest.raises(sizes.SizesError, match="whole mirror ratio"):
        sizes.check(data)


# a bad input on the command line gives one line that names it

def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "irismixsizer.cli", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    assert "Traceback" not in done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    return done.returncode, lines[0]


@pytest.mark.parametrize("command", ["check", "netlist"])
def test_a_latin1_sizes_file_is_named(tmp_path, command):
    case = CASES / "latin1_made_by.toml"
    extra = ["--out", tmp_path] if command == "netlist" else []
    code, line = run(command, case, *extra)
    assert code == 2
    assert str(case) in line and "not UTF-8" in line and "line 2" in line
    assert not list(tmp_path.rglob("*.sp*"))


def test_the_latin1_case_differs_only_in_its_encoding():
    text = (CASES / "latin1_made_by.toml").read_bytes().decode("latin-1")
    assert sizes.check(tomllib.loads(text))["made_by"] == "first cut, r\u00e9vision 2"


def test_an_out_path_that_is_a_file_is_named(tmp_path):
    target = tmp_path / "build"
    target.write_text("")
    code, line = run("netlist", SIZES, "--out", target)
    assert code == 2
    assert f"{target}: the output folder is a file" in line


def test_an_out_path_that_cannot_be_made_is_named(tmp_path):
    (tmp_path / "file").write_text("")
    target = tmp_path / "file" / "build"
    code, line = run("netlist", SIZES, "--out", target)
    assert code == 2
    assert str(target) in line and "cannot write" in line and "Not a directory" in line


def test_an_out_path_that_refuses_writes_is_named(tmp_path, monkeypatch, capsys):
    def refuse(self, *arguments, **options):
        raise PermissionError(13, "Permission denied", str(self))

    monkeypatch.setattr(Path, "write_text", refuse)
    assert cli.main(["netlist", str(SIZES), "--out", str(tmp_path / "build")]) == 2
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1
    assert f"{tmp_path / 'build'}: cannot write" in err and "Permission denied" in err


# kit and bench ranges: (section, key, low, high, changes that keep the other rules met at each end)

RANGES = [
    ("pair", "units", 2, 32, {}),
    ("pair", "rows", 1, 4, {}),
    ("pair", "nx", 1, 10, {}),
    ("pair", "le_um", 0.9, 0.9, {}),
    ("pair", "we_um", 0.07, 0.07, {}),
    ("load", "w_um", 0.5, 1000.0, {}),
    ("load", "l_um", 0.5, 1000.0, {}),
    ("bleeder", "fingers", 1, 100, {}),
    ("bleeder", "finger_w_um", 0.15, 10.0, {"ref_w_um": None}),
    ("bleeder", "l_um", 0.13, 10.0, {}),
    ("bleeder", "ref_w_um", 0.15, 10.0, {"finger_w_um": None}),
    ("bleeder", "res_unit_w_um", 0.5, 1000.0, {"fingers": 1}),
    ("bleeder", "res_l_um", 0.5, 1000.0, {}),
    ("tail", "fingers", 1, 100, {}),
    ("tail", "finger_w_um", 0.15, 10.0, {"ref_w_um": None}),
    ("tail", "l_um", 0.13, 10.0, {}),
    ("tail", "ref_w_um", 0.15, 10.0, {"finger_w_um": None}),
    ("tail", "res_unit_w_um", 0.5, 1000.0, {"fingers": 1}),
    ("tail", "res_l_um", 0.5, 1000.0, {}),
    ("lo", "cap_units", 1, 16, {}),
    ("lo", "cap_w_um", 1.145, 72.965, {}),
    ("lo", "rt_w_um", 0.5, 1000.0, {}),
    ("lo", "rt_l_um", 0.5, 1000.0, {}),
    ("rf", "bias_w_um", 0.5, 1000.0, {}),
    ("rf", "bias_l_um", 0.5, 1000.0, {}),
    ("bias", "ratio", 2, 10, {}),
    ("bias", "ref_w_um", 0.5, 1000.0, {}),
    ("bias", "ref_l_um", 0.5, 1000.0, {}),
    ("bias", "mirror_w_um", 0.15, 10.0, {}),
    ("bias", "mirror_l_um", 0.13, 10.0, {}),
    ("bias", "tail_ref_mult", 1, 100, {}),
    ("vb", "target_w_um", 0.5, 1000.0, {}),
    ("vb", "target_l_um", 0.5, 1000.0, {}),
    ("vb", "amp_tail_mult", 1, 100, {}),
    ("vb", "pair_fingers", 1, 100, {}),
    ("vb", "pair_finger_w_um", 0.15, 10.0, {}),
    ("vb", "pair_l_um", 0.13, 10.0, {}),
    ("vb", "pass_fingers", 1, 100, {}),
    ("vb", "pass_finger_w_um", 0.15, 10.0, {}),
    ("vb", "pass_l_um", 0.13, 10.0, {}),
    ("vb", "decap_units", 2, 32, {}),
    ("vb", "decap_w_um", 1.145, 72.965, {}),
    ("bench", "lo_amplitude_v", 0.002, 2 / 10 ** (3 / 20), {}),
    ("bench", "rf_amplitude_v", 1e-6, 2.0, {}),
]


def test_every_key_has_a_range_under_test():
    assert {(section, key) for section, key, *_ in RANGES} == {(section, key) for section, keys in sizes.SCHEMA.items()
                                                               for key in keys}


def ends(case):
    section, key, low, high, changes = case
    whole = isinstance(low, int)
    below = low - 1 if whole else low * (1 - 1e-3)
    above = high + 1 if whole else high * (1 + 1e-3)
    return [(low, below), (high, above)]


@pytest.mark.parametrize("case", RANGES, ids=[f"{section}.{key}" for section, key, *_ in RANGES])
def test_each_range_just_inside_and_just_past_both_ends(case):
    section, key, _, _, changes = case
    for inside, past in ends(case):
        data = design()
        for other, value in changes.items():
            data[section][other] = inside if value is None else value
        data[section][key] = inside
        sizes.check(copy.deepcopy(data))
        data[section][key] = past
        with pytest.raises(sizes.SizesError, match=rf"{section}\.{key} = "):
            sizes.check(data)


@pytest.mark.parametrize("section, key, value", [("tail", "l_um", 0.01), ("bleeder", "l_um", 0.01),
                                                 ("bench", "lo_amplitude_v", 65.0)])
def test_the_issue_examples_fail_with_key_value_and_range(tmp_path, section, key, value):
    head, tail = SIZES.read_text().split(f"[{section}]\n")
    tail = tail.replace(f"{key} = {design()[section][key]!r}", f"{key} = {value!r}", 1)
    text = f"{head}[{section}]\n{tail}"
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    assert tomllib.loads(text)[section][key] == value
    low, high = sizes.SCHEMA[section][key][1]
    code, line = run("check", path)
    assert code == 2
    assert f"{section}.{key} = {value!r} is outside {low:g} to {high:g}" in line


def test_bench_ranges_follow_the_noise_floor_and_the_lo_steps():
    assert sizes.LO_AMPLITUDE[0] == 2 * noise_engine.LO_FLOOR
    assert sizes.LO_AMPLITUDE[1] * 10 ** (max(measure.LO_STEPS_DB) / 20) / 2 == pytest.approx(sizes.BVEBO)
    assert design()["bench"]["lo_amplitude_v"] == 0.70 and design()["bench"]["rf_amplitude_v"] == 0.002


@pytest.mark.parametrize("decap_w_um, fails", [(47.09, False), (47.10, True)])
def test_total_mim_area_just_inside_and_just_past(decap_w_um, fails):
    data = design()
    data["lo"].update(cap_units=16, cap_w_um=72.965)
    data["vb"].update(decap_units=2, decap_w_um=decap_w_um)
    if fails:
        with pytest.raises(sizes.SizesError, match="MIM.gR"):
            sizes.check(data)
    else:
        sizes.check(data)


@pytest.mark.parametrize("section, unit, fails", [("tail", 31.25, False), ("tail", 31.26, True),
                                                  ("bleeder", 1000 / 22, False), ("bleeder", 45.46, True)])
def test_drawn_source_resistor_width_just_inside_and_just_past(section, unit, fails):
    data = design()
    data[section]["res_unit_w_um"] = unit
    if fails:
        with pytest.raises(sizes.SizesError, match=rf"{section}\.res_unit_w_um times the mirror ratio"):
            sizes.check(data)
    else:
        sizes.check(data)


@pytest.mark.parametrize("units, fails", [(4, False), (5, True)])
def test_vb_decoupling_splits_evenly(units, fails):
    data = design()
    data["vb"]["decap_units"] = units
    if fails:
        with pytest.raises(sizes.SizesError, match="vb.decap_units = 5 must be even"):
            sizes.check(data)
    else:
        sizes.check(data)

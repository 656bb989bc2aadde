import copy
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from irismixsizer import cli, netlist, sizes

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
    ("lo", "cap_w_um", 73.0, 73.1),
    ("vb", "decap_w_um", 73.0, 73.1),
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
    data["pair"]["rows"] = 5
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

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from irismixsizer import measure, probe_steps
from irismixsizer.probe_steps import ProbeError, Result, Variant

CASES = Path(__file__).parent / "cases" / "probe_steps"
ROOT = Path(__file__).parent.parent
LINEARIZE = probe_steps.VARIANTS["conversion_linearize_24p4"]
TRAN = "tran 1.220703125e-11 2.25e-07 0 2.44140625e-11"

# the synthetic run: 40 mV at 10 MHz from 10 mV at 2.41 GHz, and 0.05 mV of offset
RF_PEAK = 0.01
OUTPUT_PEAK = 0.04
OFFSET = 5e-5


# deck edits

def test_the_committed_benches_are_edited_on_their_tran_line_only():
    text = (ROOT / "benches" / "conversion.sp").read_text()
    spline = probe_steps.edit_deck(text, probe_steps.VARIANTS["conversion_spline_36p6"]).splitlines()
    linear = probe_steps.edit_deck(text, LINEARIZE).splitlines()
    original = text.splitlines()
    changed = [(old, new) for old, new in zip(original, spline) if old != new]
    assert changed == [("tran 2.44140625e-11 2.25e-07", "tran 3.662109375e-11 2.25e-07")]
    assert len(spline) == len(original)
    assert linear[linear.index("linearize") + 1].startswith("wrdata conversion.txt")
    linear.remove("linearize")
    assert [(old, new) for old, new in zip(original, linear) if old != new] == [
        ("tran 2.44140625e-11 2.25e-07", TRAN)]


def test_the_two_tone_deck_keeps_its_stop_time():
    text = (ROOT / "benches" / "twotone.sp").read_text()
    edited = probe_steps.edit_deck(text, probe_steps.VARIANTS["twotone_spline_36p6"])
    assert "\ntran 3.662109375e-11 3.75e-07\n" in edited


@pytest.mark.parametrize("case, count", [("no_tran.sp", 0), ("two_tran.sp", 2)])
def test_a_deck_without_exactly_one_tran_line_fails(case, count):
    text = (CASES / case).read_text()
    with pytest.raises(ProbeError, match=f"the deck holds {count} tran lines, exactly one is needed"):
        probe_steps.edit_deck(text, LINEARIZE)


def test_a_linearize_edit_needs_one_wrdata_line():
    text = (CASES / "deck.sp").read_text().replace("wrdata", "print")
    with pytest.raises(ProbeError, match="holds 0 wrdata lines"):
        probe_steps.edit_deck(text, LINEARIZE)
    probe_steps.edit_deck(text, probe_steps.VARIANTS["conversion_spline_24p4"])


def test_a_tran_line_with_more_fields_fails():
    text = (CASES / "deck.sp").read_text().replace("tran 2.44140625e-11 2.25e-07", TRAN)
    with pytest.raises(ProbeError, match="is not 'tran STEP STOP'"):
        probe_steps.edit_deck(text, LINEARIZE)


def test_the_views_hold_the_committed_cell_and_benches(tmp_path):
    deck = probe_steps.make_views(LINEARIZE, tmp_path / "views", root=ROOT)
    assert (tmp_path / "views" / "cells" / "bhmix.spice").read_text() == (ROOT / "cells" / "bhmix.spice").read_text()
    assert sorted(path.name for path in (tmp_path / "views" / "benches").iterdir()) == sorted(
        path.name for path in (ROOT / "benches").glob("*.sp"))
    assert TRAN in deck.read_text().splitlines()
    assert (tmp_path / "views" / "benches" / "twotone.sp").read_text() == (ROOT / "benches" / "twotone.sp").read_text()


def test_the_makefile_runs_every_variant_and_no_other():
    found = subprocess.run(["make", "-s", "--no-print-directory", "--eval", "show-probe: ; @echo $(PROBE_VARIANTS)",
                            "show-probe"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert found.stdout.split() == list(probe_steps.VARIANTS)


def test_variant_names_and_steps():
    steps = sorted({round(variant.step * 1e12, 4) for variant in probe_steps.VARIANTS.values()})
    assert steps == [12.207, 18.3105, 24.4141, 36.6211, 48.8281]
    assert probe_steps.VARIANTS["conversion_spline_18p3"].step == 1.5 * measure.TIME_STEP
    assert [name for name in probe_steps.VARIANTS if name.startswith("twotone")] == [
        "twotone_spline_24p4", "twotone_spline_36p6"]


# run folders

def synthetic_waveform(path):
    time = np.arange(18433) * measure.TIME_STEP
    rf = RF_PEAK * (np.cos(2 * np.pi * measure.CONVERSION_RF * time) + np.cos(2 * np.pi * measure.FLATNESS_RF * time))
    output = (OUTPUT_PEAK * (np.cos(2 * np.pi * measure.CONVERSION_BASEBAND * time)
                             + np.cos(2 * np.pi * measure.FLATNESS_BASEBAND * time)) + OFFSET)
    lo = 1.0 + 0.112 * np.cos(2 * np.pi * measure.LO_FREQUENCY * time)
    vdss = 0.14 + 0.002 * np.cos(2 * np.pi * measure.LO_FREQUENCY * time)
    vds = 0.18 + 0.02 * np.cos(4 * np.pi * measure.LO_FREQUENCY * time)
    data = np.column_stack([time, 0.6 + output / 2, 0.6 - output / 2, 0.8 + rf / 2, 0.8 - rf / 2, lo,
                            vds, vdss, vds, vdss])
    np.savetxt(path, data, fmt="%.9e", comments="",
               header="time v(outp) v(outn) v(rfp) v(rfn) v(xdut.loa) vds_tail_a vdss_tail_a vds_tail_b vdss_tail_b")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    typ = folder / "spec" / "conversion" / "typ"
    synthetic_waveform(typ / "conversion.txt")
    os.utime(typ / "run.log.cmd", (1000.0, 1000.0))
    os.utime(typ / "run.log", (1042.5, 1042.5))
    return folder


def read(folder, variant=LINEARIZE, tran=TRAN):
    return probe_steps.read_run(variant, folder, tran, probe_steps.body(CASES / "reduced.spice"))


def test_a_good_run_is_read(run):
    result = read(run)
    assert result.figures == pytest.approx({"gain_db": 20 * np.log10(OUTPUT_PEAK / RF_PEAK),
                                            "output_offset_mv": OFFSET * 1e3}, abs=1e-6)
    assert result.wall_seconds == pytest.approx(42.5)
    assert result.widest_step == pytest.approx(measure.TIME_STEP)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(ProbeError, match="holds no conversion run at typ"):
        read(tmp_path / "absent")


def typ(run):
    return run / "spec" / "conversion" / "typ"


def test_a_garbled_waveform_fails(run):
    path = typ(run) / "conversion.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ProbeError, match=re.escape(str(path))):
        read(run)


def test_a_missing_waveform_fails(run):
    (typ(run) / "conversion.txt").unlink()
    with pytest.raises(ProbeError, match="conversion.txt: cannot read its time scale"):
        read(run)


def test_a_run_of_another_deck_fails(run):
    with pytest.raises(ProbeError, match="the tran line is"):
        read(run, tran="tran 1.220703125e-11 2.25e-07 0 1.8310546875e-11")


def test_a_linearize_run_without_linearize_fails(run):
    path = typ(run) / "run.sp"
    path.write_text(path.read_text().replace("linearize\n", ""))
    with pytest.raises(ProbeError, match="one linearize line just before wrdata"):
        read(run)


def test_a_spline_run_with_linearize_fails(run):
    spline = Variant("conversion", "spline", measure.TIME_STEP)
    with pytest.raises(ProbeError, match="no linearize line"):
        read(run, variant=spline)


def test_a_run_of_the_schematic_fails(run):
    shutil.copy(CASES / "schematic.spice", typ(run) / "cells.spice")
    with pytest.raises(ProbeError, match="the netlist simulated is not the reduced netlist"):
        read(run)


def test_an_ngspice_error_fails(run):
    with open(typ(run) / "run.log", "a") as log:
        log.write("Error: no such vector v(xdut.loa)\n")
    os.utime(typ(run) / "run.log", (1042.5, 1042.5))
    with pytest.raises(ProbeError, match="ngspice reported 'Error: no such vector"):
        read(run)


def test_a_waveform_off_the_grid_fails_as_linearize(run):
    path = typ(run) / "conversion.txt"
    lines = path.read_text().splitlines()
    words = lines[100].split()
    words[0] = f"{float(words[0]) + 0.3 * measure.TIME_STEP:.9e}"
    lines[100] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ProbeError, match="so linearize did not run"):
        read(run)


def test_a_post_that_printed_another_figure_fails(run):
    path = typ(run) / "post.log"
    path.write_text(path.read_text().replace("gain_db = 12.0412", "gain_db = 12.0413"))
    with pytest.raises(ProbeError, match="the bench printed gain_db = 12.0413, the probe reads 12.0412"):
        read(run)


def test_a_post_without_the_figure_fails(run):
    path = typ(run) / "post.log"
    path.write_text("flatness_db = 0.0000\n")
    with pytest.raises(ProbeError, match="prints no gain_db, output_offset_mv"):
        read(run)


def test_a_spline_step_above_the_benches_needs_the_posts_refusal(run):
    wide = Variant("conversion", "spline", 3 * measure.TIME_STEP)
    tran = "tran 3.662109375e-11 2.25e-07"
    path = typ(run) / "run.sp"
    path.write_text(path.read_text().replace(TRAN, tran).replace("linearize\n", ""))
    with pytest.raises(ProbeError, match="the bench's post did not refuse a step of 36.62 ps"):
        read(run, variant=wide, tran=tran)
    (typ(run) / "post.log").write_text(f"measure conversion: x.txt: the solver stepped 36.62 ps after 1 ns, "
                                       f"{probe_steps.REFUSAL}\n")
    assert read(run, variant=wide, tran=tran).figures["gain_db"] == pytest.approx(12.0412, abs=1e-4)


def test_a_linearize_step_above_the_benches_is_checked_against_the_post(run):
    wide = Variant("conversion", "linearize", 3 * measure.TIME_STEP)
    tran = "tran 1.220703125e-11 2.25e-07 0 3.662109375e-11"
    path = typ(run) / "run.sp"
    path.write_text(path.read_text().replace(TRAN, tran))
    assert read(run, variant=wide, tran=tran).figures["gain_db"] == pytest.approx(12.0412, abs=1e-4)
    post = typ(run) / "post.log"
    post.write_text(post.read_text().replace("output_offset_mv = 0.0500", "output_offset_mv = 0.0600"))
    with pytest.raises(ProbeError, match="the bench printed output_offset_mv = 0.06, the probe reads 0.0500"):
        read(run, variant=wide, tran=tran)


def test_the_wall_time_needs_both_files(run):
    (typ(run) / "run.log.cmd").unlink()
    with pytest.raises(ProbeError, match="no ngspice command file or log"):
        read(run)


def test_a_log_older_than_its_command_fails(run):
    os.utime(typ(run) / "run.log", (900.0, 900.0))
    with pytest.raises(ProbeError, match="run.log was last written before run.log.cmd"):
        read(run)


@pytest.mark.parametrize("time", [[0.0, 1.0, 3.0], [0.0, 2.0, 3.0]])
def test_the_widest_step_is_found_in_either_order(time):
    assert probe_steps.widest_step(time) == 2.0


# the collection and the document

def result(name, gain):
    variant = probe_steps.VARIANTS[name]
    figures = {"iip3_dbm": gain} if variant.bench == "twotone" else {"gain_db": gain, "output_offset_mv": 0.02}
    return Result(variant, figures, variant.step, 60.0)


@pytest.mark.parametrize("names", [list(probe_steps.VARIANTS), list(reversed(probe_steps.VARIANTS))])
def test_the_rows_come_in_step_order_whichever_order_they_are_read(names):
    conversion, twotone = probe_steps.tables([result(name, 12.0 + index) for index, name in enumerate(names)])
    steps = [float(row.split(" | ")[0].strip("| ").removesuffix(" ps")) for row in conversion[2:]]
    methods = [row.split(" | ")[1] for row in conversion[2:]]
    assert steps == sorted(steps) and len(steps) == 10
    assert methods == ["cubic spline", "linearize"] * 5
    assert [row.split(" | ")[0] for row in twotone[2:]] == ["| 24.4 ps", "| 36.6 ps"]


def test_the_closing_line_gives_the_moves_from_24_to_36_ps():
    results = [result(name, 0.0) for name in probe_steps.VARIANTS]
    results = [r._replace(figures={**r.figures, probe_steps.FIGURES[r.variant.bench][0]: value})
               for r, value in ((r, {"conversion_spline_24p4": 12.05, "conversion_spline_36p6": 12.07,
                                     "twotone_spline_24p4": 1.0, "twotone_spline_36p6": 0.75}.get(r.variant.name, 0.0))
                                for r in results)]
    assert probe_steps.closing_line(results) == ("From a largest step of 24.4 ps to one of 36.6 ps, gain_db moves by "
                                                 "+0.0200 dB and iip3_dbm by -0.2500 dB at typ.")


def test_the_collection_needs_every_variant_and_no_other(tmp_path):
    with pytest.raises(ProbeError, match="does not exist or is not a folder"):
        probe_steps.collect(tmp_path / "absent", CASES / "reduced.spice")
    (tmp_path / "conversion_spline_24p4").mkdir()
    with pytest.raises(ProbeError, match="holds no run of conversion_spline_12p2, conversion_spline_18p3"):
        probe_steps.collect(tmp_path, CASES / "reduced.spice")
    (tmp_path / "conversion_spline_99p9").mkdir()
    with pytest.raises(ProbeError, match="holds folders of no variant: conversion_spline_99p9"):
        probe_steps.collect(tmp_path, CASES / "reduced.spice")


def test_the_reduction_header_names_the_layout(tmp_path):
    header = probe_steps.reduction_header(CASES / "reduced.spice", CASES / "layout.txt")
    assert header.startswith("reduced by irismixsizer reduce from extracted.spice of layout.txt (sha256 ")
    other = tmp_path / "other.txt"
    other.write_text("another layout\n")
    with pytest.raises(ProbeError, match="is the reduction of another layout"):
        probe_steps.reduction_header(CASES / "reduced.spice", other)
    with pytest.raises(ProbeError, match="names no reduction of a GDS"):
        probe_steps.reduction_header(CASES / "schematic.spice", other)
    with pytest.raises(ProbeError, match="cannot read"):
        probe_steps.reduction_header(tmp_path / "absent.spice", other)


LOAD = "jobs 3\ncores 3\nmachine 8\nbefore 3.16 3.19 1.87\nafter 6.02 4.50 2.80\n"


@pytest.mark.parametrize("text, message", [
    (LOAD.replace("after 6.02 4.50 2.80\n", ""), "needs one line each"),
    (LOAD.replace("jobs 3", "jobs three"), "jobs 'three' is not a count"),
    (LOAD.replace("3.16 3.19 1.87", "3.16 3.19"), "before '3.16 3.19' is not three load averages"),
    (LOAD + "cores\n", "needs one line each"),
])
def test_a_garbled_load_file_fails(tmp_path, text, message):
    (tmp_path / "load.txt").write_text(text)
    with pytest.raises(ProbeError, match=message):
        probe_steps.read_load(tmp_path / "load.txt")


def test_the_load_file_is_read(tmp_path):
    (tmp_path / "load.txt").write_text(LOAD)
    assert probe_steps.read_load(tmp_path / "load.txt")["before"] == "3.16 3.19 1.87"


def test_the_command_fails_with_one_line(tmp_path, capsys):
    (tmp_path / "load.txt").write_text(LOAD)
    code = probe_steps.main(["report", str(tmp_path), "--reduced", str(CASES / "reduced.spice"),
                             "--gds", str(CASES / "layout.txt"), "--out", str(tmp_path / "out.md")])
    err = capsys.readouterr().err
    assert code == 1 and err.startswith("probe_steps: ") and err.count("\n") == 1
    assert "holds no run of" in err
    assert not (tmp_path / "out.md").exists()


def test_the_command_fails_with_one_line_on_a_missing_folder(tmp_path, capsys):
    code = probe_steps.main(["report", str(tmp_path / "absent"), "--reduced", str(CASES / "reduced.spice"),
                             "--gds", str(CASES / "layout.txt"), "--out", str(tmp_path / "out.md")])
    err = capsys.readouterr().err
    assert code == 1 and err.startswith("probe_steps: ") and err.count("\n") == 1

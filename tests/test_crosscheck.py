import math

import numpy as np
import pytest

from irismixsizer import crosscheck, frozen
from irismixsizer.crosscheck import CrosscheckError
from irismixsizer.frozen import FrozenError


def envelope(a0, a2, a4, count=frozen.PHASES):
    theta = frozen.phases(count)
    return a0 + a2 * np.cos(2 * theta) + a4 * np.cos(4 * theta)


@pytest.mark.parametrize("a2", [3.0, -3.0])
def test_conversion_gain_is_half_the_cos_2theta_term(a2):
    assert frozen.conversion_gain(envelope(1.5, a2, 0.7)) == pytest.approx(abs(a2) / 2, rel=1e-12)


def test_conversion_gain_ignores_the_mean_and_the_fourth_harmonic():
    assert frozen.conversion_gain(envelope(5.0, 0.0, 2.0)) == pytest.approx(0.0, abs=1e-12)


def test_conversion_gain_of_a_switching_envelope():
    # a gain that is +1 for |cos θ| > 1/√2 and -1 elsewhere has a cos 2θ term of 4/π
    theta = frozen.phases(4096)
    gains = np.where(np.abs(np.cos(theta)) > 1 / math.sqrt(2), 1.0, -1.0)
    assert frozen.conversion_gain(gains) == pytest.approx(2 / math.pi, rel=1e-3)


@pytest.mark.parametrize("gains", [[1.0, 2.0, 3.0], [1.0, float("nan"), 2.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_conversion_gain_rejects_bad_envelopes(gains):
    with pytest.raises(FrozenError):
        frozen.conversion_gain(gains)


@pytest.mark.parametrize("count", [3, 0, True, 4.0])
def test_phases_need_a_whole_count_of_four_or_more(count):
    with pytest.raises(FrozenError, match="phases"):
        frozen.phases(count)


def test_parse_static_reads_complex_gains():
    text = "\n".join(f"static {k} {k + 0.5:.3e} {-k:.3e}" for k in range(4)) + "\nother line\n"
    assert crosscheck.parse_static(text, 4) == [complex(k + 0.5, -k) for k in range(4)]


@pytest.mark.parametrize("text, message", [
    ("static 0 1.0 0.0\nstatic 1 1.0 0.0\nstatic 2 1.0 0.0\n", "3 of 4 phases"),
    ("static 0 1.0 0.0\nstatic 1 1.0 0.0\nstatic 2 1.0 0.0\nstatic 3 one 0.0\n", "cannot read"),
    ("static 0 1.0\nstatic 1 1.0 0.0\nstatic 2 1.0 0.0\nstatic 3 1.0 0.0\n", "cannot read"),
    ("", "0 of 4 phases"),
])
def test_parse_static_rejects_missing_and_garbled_lines(text, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.parse_static(text, 4)


@pytest.mark.parametrize("first, second", [(11.0, 10.0), (10.0, 11.0)])
def test_verdict_at_the_tolerance_in_both_orders(first, second):
    assert crosscheck.verdict(first, second, 1.0)[1] == "within"
    assert crosscheck.verdict(first, second, 0.999)[1] == "MISS"


def test_static_deck_freezes_both_lo_bases(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* run\n.lib models tt\n.param vdd=1.2\n.include cells.spice\nvdd vdd 0 {vdd}\n.end\n")
    deck = crosscheck.static_deck(run, 0.1, 4)
    assert deck.startswith("* run\n.lib models tt\n.param vdd=1.2\n.include cells.spice\n")
    assert deck.count("ac lin 1 1e+07 1e+07") == 4
    levels = [0.1 * math.cos(theta) for theta in frozen.phases(4)]
    for level in levels:
        assert f"alter vsa dc = {level:.9g}" in deck and f"alter vsb dc = {level:.9g}" in deck
    assert "lsa nsa xdut.loa 1" in deck and "vsa nsa xdut.vb dc 0" in deck


def test_static_deck_needs_the_cell_include(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* run\n.lib models tt\n")
    with pytest.raises(CrosscheckError, match="cells.spice"):
        crosscheck.static_deck(run, 0.1)


def test_missing_run_fails(tmp_path, capsys):
    assert crosscheck.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "out.md")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_run_without_its_start_up_file_fails(tmp_path, capsys):
    (tmp_path / "spec" / "conversion" / "typ").mkdir(parents=True)
    (tmp_path / "spec" / "conversion" / "typ" / "conversion.txt").write_text("time\n")
    assert crosscheck.main(["--run", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    assert ".spiceinit does not exist" in capsys.readouterr().err


def test_printed_reads_the_named_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("nf_dsb_db = 13.5\nsignal_gain_db = 11.2\nstatic_gain_db = 12.0\nnoise: other\n")
    assert crosscheck.printed(log, ("signal_gain_db", "static_gain_db")) == {"signal_gain_db": 11.2,
                                                                            "static_gain_db": 12.0}


@pytest.mark.parametrize("text, message", [("nf_dsb_db = 13.5\n", "prints no signal_gain_db"),
                                           ("signal_gain_db = high\n", "cannot read"),
                                           ("signal_gain_db = nan\n", "not a finite")])
def test_printed_rejects_missing_and_garbled_figures(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.printed(log, ("signal_gain_db",))


def test_printed_needs_the_log(tmp_path):
    with pytest.raises(CrosscheckError, match="does not exist"):
        crosscheck.printed(tmp_path / "none.log", ("signal_gain_db",))


@pytest.mark.parametrize("first, second", [(11.2, 11.0), (11.0, 11.2)])
def test_signal_gain_verdict_just_past_its_tolerance_in_both_orders(first, second):
    assert crosscheck.verdict(first, second, crosscheck.SIGNAL_TOLERANCE_DB + 1e-9)[1] == "within"
    assert crosscheck.verdict(first, second + (0.001 if second > first else -0.001),
                              crosscheck.SIGNAL_TOLERANCE_DB)[1] == "MISS"


def test_every_corner_by_default(tmp_path, capsys):
    (tmp_path / "spec" / "conversion" / "typ").mkdir(parents=True)
    (tmp_path / "spec" / "conversion" / "typ" / "conversion.txt").write_text("time\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ng_nomodcheck\n")
    assert crosscheck.main(["--run", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    assert "no conversion.txt for slow, fast, slow_lowres, fast_highres" in capsys.readouterr().err


def test_the_command_line_takes_every_corner_by_default(monkeypatch):
    from irismixsizer import cli
    seen = []
    monkeypatch.setattr(crosscheck, "main", lambda argv: seen.append(argv) or 0)
    assert cli.main(["crosscheck"]) == 0
    assert seen[0][seen[0].index("--corners") + 1].split(",") == list(crosscheck.CORNERS)


def test_a_run_of_other_views_writes_no_document(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bhmix.spice").write_text("* cell\n")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "report.json").write_text('{"inputs": {"cells/bhmix.spice": "00"}}')
    monkeypatch.setattr(crosscheck, "report", lambda run, wanted: (["| typ | gain_db |"], 0))
    assert crosscheck.main(["--run", "run", "--out", "out.md"]) == 1
    assert "other files than the tree's: cells/bhmix.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()

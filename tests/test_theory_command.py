import contextlib
import io
import re

import pytest

from irismixsizer import cli


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = cli.main(["theory", "--figures", str(folder)])
    return status, printed.getvalue(), folder


def test_command_passes(run):
    assert run[0] == 0


def test_gain_peak_is_printed(run):
    found = re.search(r"alpha\s+(\d\.\d+)\s+(\d\.\d+)", run[1])
    assert abs(float(found.group(1)) - 1.93) < 0.01
    assert abs(float(found.group(2)) - 1.93) < 0.01
    assert re.search(r"LO amplitude\s+100\.\d mV", run[1])


def test_examples_are_printed_beside_published_values(run):
    assert re.search(r"2 V_T\s+312\s+published\s+311\.77", run[1])
    assert re.search(r"2 V_T\s+312\s+two-tone\s+486\.66", run[1])
    assert re.search(r"dBm into 50 ohm\s+34\.2\s+published\s+34\.197", run[1])
    assert re.search(r"2 V_T\s+0\.0127\s+published\s+0\.012718", run[1])
    assert re.search(r"mV\s+0\.66\s+published\s+0\.66133", run[1])


def test_iip3_convention_is_named(run):
    assert "by the published form with the peak voltage taken into 25 ohm" in run[1]


def test_timings_are_printed(run):
    assert re.search(r"two-tone IIP3, alpha = 2\s+[\d.]+ us\s+\d+ us\s+\d+", run[1])
    assert re.search(r"run time [\d.]+ s", run[1])


def test_files_name_their_run(run):
    folder = run[2]
    names = sorted(path.name for path in folder.iterdir())
    assert names == sorted(["fig2_conversion_gain.png", "fig3_iip3.png", "fig4_iip2.png", "fig5_self_mixing.png",
                            "fig7_noise_density.png", "fig8_envelopes.png", "fig9_folded_noise.png",
                            "fig10_noise_figure.png", "theory_examples.csv", "theory_curves.csv"])
    for name in ("theory_examples.csv", "theory_curves.csv"):
        first = (folder / name).read_text().splitlines()[0]
        assert first.startswith(f"# made by `irismixsizer theory --figures {folder}` on ")
        assert first.endswith("irismixsizer 0.1.0")
    for path in folder.glob("*.png"):
        data = path.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"made by `irismixsizer theory --figures {folder}` on ".encode() in data
        assert path.stat().st_size < 120_000

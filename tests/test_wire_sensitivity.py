import re
from pathlib import Path

import pytest

from irismixsizer import wire_sensitivity as sensitivity

CASE = Path(__file__).parent / 'cases' / 'wire_sensitivity' / 'pairs.spice'


def instances(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith('X')}


def resistors(text):
    return [line.split()[1:] for line in text.splitlines() if line.startswith('Rsensitivity')]


def test_one_resistor_for_each_unit():
    text, units = sensitivity.rewrite(CASE.read_text(), 'e', 14.0, 'unit')
    assert units == 5
    devices = instances(text)
    assert devices['X1'][2] == 'ea_wire0' and devices['X4'][2] == 'eb_wire3'
    assert devices['X6'] == ['VDD', 'vb', 'er', 'VSS'] and devices['X7'] == ['VSS'] * 4
    assert ['ea', 'ea_wire0', '14'] in resistors(text) and len(resistors(text)) == 5


def test_one_resistor_for_each_net_inside_the_cell():
    text, units = sensitivity.rewrite(CASE.read_text(), 'b', 2.0, 'common')
    assert units == 5
    assert sorted(resistors(text)) == [['RFN', 'RFN_wire', '2'], ['RFP', 'RFP_wire', '2'],
                                       ['loa', 'loa_wire', '2'], ['lob', 'lob_wire', '2']]
    assert instances(text)['X5'][1] == 'loa_wire'
    lines = text.splitlines()
    assert lines.index('.ends') > max(i for i, line in enumerate(lines) if line.startswith('Rsensitivity'))


def test_collector_terminal():
    text, _ = sensitivity.rewrite(CASE.read_text(), 'c', 20.0, 'unit')
    assert instances(text)['X2'][0] == 'OUTN_wire1'


def test_no_pair_unit():
    text = re.sub(r'(loa|lob|RFP|RFN)', 'vb', CASE.read_text())
    with pytest.raises(sensitivity.SensitivityError, match='no npn13G2 unit'):
        sensitivity.rewrite(text, 'b', 2.0, 'unit')


@pytest.mark.parametrize('text', ['x:1:unit', 'b:abc:unit', 'b:-1:unit', 'b:0:unit', 'b:nan:common', 'b:1:both', 'b:1'])
def test_garbled_case(text):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.parse_case(text)


def test_case_forms():
    assert sensitivity.parse_case('ref') is None
    assert sensitivity.parse_case('e:14:unit') == ('e', 14.0, 'unit')


def test_missing_figure(tmp_path):
    path = tmp_path / 'bench.txt'
    path.write_text('nf_dsb_db = 15.6\n')
    with pytest.raises(sensitivity.SensitivityError, match='signal_gain_db'):
        sensitivity.read_figures(path)


def test_garbled_figure(tmp_path):
    path = tmp_path / 'bench.txt'
    path.write_text('nf_dsb_db = 15.6x\nsignal_gain_db = 10.4\n')
    with pytest.raises(sensitivity.SensitivityError, match='cannot read'):
        sensitivity.read_figures(path)


def test_figures_read(tmp_path):
    path = tmp_path / 'bench.txt'
    path.write_text('nf_dsb_db = 15.6\nshare_pairs_pct = 40\nsignal_gain_db = 10.4\n')
    assert sensitivity.read_figures(path) == {'nf_dsb_db': 15.6, 'signal_gain_db': 10.4}


def test_missing_run(tmp_path, capsys):
    assert sensitivity.main(['--run', str(tmp_path / 'none'), 'ref', 'b:2:common']) == 1
    assert 'is missing' in capsys.readouterr().err


def test_reference_required(tmp_path, capsys):
    assert sensitivity.main(['--run', str(tmp_path), 'b:2:common']) == 1
    assert 'must include ref' in capsys.readouterr().err

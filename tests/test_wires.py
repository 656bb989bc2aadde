import hashlib
import os
import re
import tomllib
from pathlib import Path

import pytest

import klayout.db as db
from irismixsizer import wires

ROOT = Path(__file__).resolve().parents[1]
M1, M2, M3 = 0.110, 0.088, 0.088
VIA = 9.0

# stand-ins for the kit's PCell cells, with the same names, pin layers and pin shapes as the SG13_dev
# npn13G2 (Nx=1, le=0.9u), rppd (w=2u) and nmos cells; the check reads no more of them than that
NPN_PINS = {'C': db.Box(-925, 1010, 925, 1250), 'B': db.Box(-975, -1260, 975, -1020)}
NPN_EMITTER = db.Box(-745, -785, 745, 770)
RPPD_ENDS = [db.Box(20, -430, 1980, -130), db.Box(20, 7930, 1980, 8230)]



def budgets():
    config = tomllib.loads((ROOT / 'signoff' / 'bhmix.toml').read_text())
    return {row['figure'].split('.')[1]: row['max'] for row in config['spec']
            if row['figure'].startswith('wires.')}


BASE_BUDGET = budgets()['wire_loa_ohm']


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('bhmix')
        self.cells = {}

    def layer(self, number, datatype=0):
        return self.layout.layer(number, datatype)

    def box(self, spec, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer(*spec)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2),
                                                                  max(y1, y2)))

    def npn(self, x, y):
        self.top.insert(db.CellInstArray(self.npn_cell().cell_index(), db.Trans(x, y)))

    def npn_cell(self):
        if 'npn' not in self.cells:
            cell = self.layout.create_cell('npn13G2')
            for letter, pin in NPN_PINS.items():
                cell.shapes(self.layer(8)).insert(pin)
                cell.shapes(self.layer(8, 2)).insert(pin)
                cell.shapes(self.layer(63)).insert(db.Text(letter, db.Trans(pin.center())))
            cell.shapes(self.layer(8)).insert(db.Box(-350, -785, 350, 770))
            for vx in (-300, 110):
                for vy in (-720, -310, 100, 510):
                    cell.shapes(self.layer(19)).insert(db.Box(vx, vy, vx + 190, vy + 190))
            cell.shapes(self.layer(10)).insert(db.Box(-925, -785, 925, 770))
            cell.shapes(self.layer(10, 2)).insert(NPN_EMITTER)
            cell.shapes(self.layer(63)).insert(db.Text('E', db.Trans(db.Point(0, -7))))
            self.cells['npn'] = cell
        return self.cells['npn']

    def rppd(self, x, y):
        if 'rppd' not in self.cells:
            cell = self.layout.create_cell('rppd')
            for end in RPPD_ENDS:
                cell.shapes(self.layer(8)).insert(end)
                cell.shapes(self.layer(8, 2)).insert(end)
            self.cells['rppd'] = cell
        self.top.insert(db.CellInstArray(self.cells['rppd'].cell_index(), db.Trans(x, y)))

    def nmos(self, x, y):
        if 'nmos' not in self.cells:
            cell = self.layout.create_cell('nmos$1')
            for left in (70, 1450, 2830):
                cell.shapes(self.layer(8)).insert(db.Box(left, 0, left + 160, 10000))
            self.cells['nmos'] = cell
        self.top.insert(db.CellInstArray(self.cells['nmos'].cell_index(), db.Trans(x, y)))

    def via(self, number, x, y, size=190):
        self.box((number, 0), x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, net, number, x, y, pin=None):
        self.top.shapes(self.layer(number, 25)).insert(db.Text(net, db.Trans(x, y)))
        if pin is not None:
            self.top.shapes(self.layer(number, 2)).insert(pin)

    def write(self, path):
        self.layout.write(str(path))
        return path


def base_strap(drawing, x, y, length, left=True):
    """An npn13G2 whose base pin ends a Metal1 bar of the pin's height, which starts at x."""
    pin = NPN_PINS['B']
    side = -1 if left else 1
    centre = x + side * (length + pin.width() // 2)
    drawing.box((8, 0), x, y + pin.bottom, x + side * length, y + pin.top)
    drawing.npn(centre, y)


def strap_net(tmp_path, lengths, name='strap.gds'):
    """RT's upper end with bars of the given lengths to npn13G2 bases, right of it and then left of it."""
    drawing = Drawing()
    drawing.rppd(0, 0)
    end = RPPD_ENDS[1]
    y = end.bottom + 30 - NPN_PINS['B'].bottom
    for length, left in zip(lengths, (False, True)):
        base_strap(drawing, end.right if not left else end.left, y, length, left)
    drawing.label('LOA', 8, end.center().x, end.center().y)
    return drawing.write(tmp_path / name)


def bar_ohm(length, width=240, sheet=M1):
    return length / width * sheet


def run_cli(args, capsys):
    status = wires.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r'^(\w+) = (\S+)$', text, re.M)}


def test_hand_calculation_with_vias(tmp_path, capsys):
    drawing = Drawing()
    drawing.rppd(0, 0)
    end = RPPD_ENDS[1]
    first, second, third = 52150, 102150, 105125
    drawing.box((8, 0), end.right, end.bottom, first + 150, end.top)
    drawing.via(19, first, end.center().y)
    drawing.box((10, 0), first - 150, end.bottom, second + 355, end.top)
    y = end.bottom + 30 - NPN_PINS['B'].bottom
    for x in (second - 205, second + 205):
        drawing.via(19, x, end.center().y)
    drawing.box((8, 0), second - 355, y + NPN_PINS['B'].bottom, third - 975, y + NPN_PINS['B'].top)
    drawing.npn(third, y)
    drawing.label('LOA', 10, (first + second) // 2, end.center().y)
    path = drawing.write(tmp_path / 'hand.gds')

    hand = ((first - end.right) / 300 * M1 + VIA + (second - first) / 300 * M2 + VIA / 2
            + (third - 975 - second) / 240 * M1)
    status, out, err = run_cli([path, '--nets', 'LOA'], capsys)
    assert status == 0, err
    assert figures(out) == pytest.approx({'wire_loa_ohm': hand, 'wire_loa_targets': 1}, rel=0.01)


@pytest.mark.parametrize('factor', [1.02, 0.98])
def test_strap_at_the_budget(tmp_path, capsys, factor):
    limit = BASE_BUDGET
    length = round(limit * factor / M1 * 240)
    status, out, err = run_cli([strap_net(tmp_path, [length]), '--nets', 'LOA'], capsys)
    assert status == 0, err
    value = figures(out)['wire_loa_ohm']
    assert value == pytest.approx(bar_ohm(length), rel=0.005)
    assert (value > limit) == (factor > 1)


@pytest.mark.parametrize('lengths', [(8000, 3000), (3000, 8000)])
def test_worst_target_in_either_order(tmp_path, lengths):
    [result] = wires.run(strap_net(tmp_path, lengths), ['LOA'])
    assert result.targets == 2
    assert result.ohm == pytest.approx(bar_ohm(max(lengths)), rel=0.005)
    assert result.best == pytest.approx(bar_ohm(min(lengths)), rel=0.005)


def test_port_to_base(tmp_path):
    drawing = Drawing()
    pin = NPN_PINS['B']
    drawing.box((8, 0), 0, pin.bottom, 1000, pin.top)
    base_strap(drawing, 1000, 0, 5000, left=False)
    drawing.label('RFP', 8, 500, pin.center().y, db.Box(0, pin.bottom, 1000, pin.top))
    [result] = wires.run(drawing.write(tmp_path / 'port.gds'), ['RFP'])
    assert result.ohm == pytest.approx(bar_ohm(5000), rel=0.005)


def test_tail_drain_to_emitters(tmp_path):
    # the middle strip of the nmos is its drain, taken up on Metal2 to a bar that ends on two emitters
    drawing = Drawing()
    drawing.nmos(0, 0)
    x, y, top = 1530, 10250, 20000
    drawing.box((8, 0), x - 150, 9900, x + 150, 10400)
    drawing.via(19, x, y)
    drawing.box((10, 0), x - 150, y - 150, x + 150, top)
    near, far = x + 3000, x - 8000
    drawing.box((10, 0), far + 925, top - 150, near - 925, top + 150)
    drawing.npn(near, top)
    drawing.npn(far, top)
    drawing.label('EA', 10, x, 15000)
    [result] = wires.run(drawing.write(tmp_path / 'tail.gds'), ['EA'])
    assert (result.targets, result.sources) == (2, 1)
    riser = VIA + (top - y) / 300 * M2
    assert result.best == pytest.approx(riser + (near - 745 - x) / 300 * M2, rel=0.02)
    assert result.ohm == pytest.approx(riser + (x - far - 745) / 300 * M2, rel=0.02)


def test_missing_gds(tmp_path, capsys):
    status, _, err = run_cli([tmp_path / 'none.gds'], capsys)
    assert status == 1 and 'cannot read' in err


def test_empty_file(tmp_path, capsys):
    path = tmp_path / 'empty.gds'
    path.write_bytes(b'')
    status, _, err = run_cli([path], capsys)
    assert status == 1 and err.startswith('wires: error:')


def test_empty_layout(tmp_path, capsys):
    status, _, err = run_cli([Drawing().write(tmp_path / 'blank.gds')], capsys)
    assert status == 1 and 'no Metal1' in err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(bytes(range(256)) * 8)
    status, _, err = run_cli([path], capsys)
    assert status == 1 and 'cannot read' in err


def test_truncated_gds(tmp_path, capsys):
    whole = strap_net(tmp_path, [3000]).read_bytes()
    path = tmp_path / 'cut.gds'
    path.write_bytes(whole[:len(whole) // 2])
    status, _, err = run_cli([path, '--nets', 'LOA'], capsys)
    assert status == 1 and 'cannot read' in err


def test_missing_source(tmp_path, capsys):
    drawing = Drawing()
    base_strap(drawing, 0, 0, 3000, left=False)
    drawing.box((8, 0), -1000, NPN_PINS['B'].bottom, 0, NPN_PINS['B'].top)
    drawing.label('LOA', 8, -500, NPN_PINS['B'].center().y)
    status, out, err = run_cli([drawing.write(tmp_path / 'no_rt.gds'), '--nets', 'LOA'], capsys)
    assert status == 1 and 'no rppd end on the net LOA' in err and out == ''


def test_missing_label(tmp_path, capsys):
    status, out, err = run_cli([strap_net(tmp_path, [3000]), '--nets', 'RFP'], capsys)
    assert status == 1 and 'no label RFP' in err and out == ''


def test_open_base(tmp_path, capsys):
    drawing = Drawing()
    drawing.rppd(0, 0)
    end = RPPD_ENDS[1]
    y = end.bottom + 30 - NPN_PINS['B'].bottom
    base_strap(drawing, end.right, y, 3000, left=False)
    base_strap(drawing, end.left - 200, y, 3000, left=True)
    drawing.label('LOA', 8, end.center().x, end.center().y)
    status, out, err = run_cli([drawing.write(tmp_path / 'open.gds'), '--nets', 'LOA'], capsys)
    assert status == 1 and 'open: the npn13G2 base' in err and out == ''


def test_via_of_unknown_size(tmp_path, capsys):
    drawing = Drawing()
    drawing.rppd(0, 0)
    end = RPPD_ENDS[1]
    drawing.box((10, 0), end.left, end.bottom, end.right, end.top)
    drawing.via(19, end.center().x, end.center().y, size=260)
    drawing.label('LOA', 8, end.center().x, end.center().y)
    status, _, err = run_cli([drawing.write(tmp_path / 'via.gds'), '--nets', 'LOA'], capsys)
    assert status == 1 and 'Via1' in err and '0.19 um' in err


def test_pin_without_role(tmp_path, capsys):
    drawing = Drawing()
    drawing.npn(0, 0)
    drawing.box((8, 0), 0, 3000, 200, 3200)
    drawing.box((8, 2), 0, 3000, 200, 3200, cell=drawing.cells['npn'])
    drawing.box((19, 0), 5000, 5000, 5190, 5190)
    drawing.box((10, 0), 5000, 5000, 5190, 5190)
    status, _, err = run_cli([drawing.write(tmp_path / 'role.gds')], capsys)
    assert status == 1 and 'C, B, E' in err


def test_kit_values():
    """The values equal the typical ones in the kit's Magic extraction rules, metal6 and 7 being the top metals."""
    tech = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2' / 'libs.tech' / 'magic' / 'ihp-sg13g2-extract.tech'
    text = tech.read_text()
    typical = text[text.index('\nvariants (),(lvs)\n') + 1:]
    typical = typical[:typical.index('\nvariants ')]
    sheets = {int(n): int(v) / 1000 for n, v in re.findall(r'resist \(allm(\d)\)/metal\d\s+(\d+)', typical)}
    vias = {int(n): int(v) / 1000 for n, v in re.findall(r'contact via(\d)\s+(\d+)', typical)}
    assert [sheet for _, sheet in wires.CONDUCTORS.values()] == [sheets[n] for n in range(1, 8)]
    assert [via[3] for via in wires.VIAS.values()] == [vias[n] for n in range(1, 7)]


def test_units_inside_a_turned_row_cell(tmp_path):
    # the same bar, with the npn13G2 inside a mirrored row cell, so its pins come through two instances
    drawing = Drawing()
    drawing.rppd(0, 0)
    end = RPPD_ENDS[1]
    y = end.bottom + 30 - NPN_PINS['B'].bottom
    length = 6000
    drawing.box((8, 0), end.right, y + NPN_PINS['B'].bottom, end.right + length, y + NPN_PINS['B'].top)
    row = drawing.layout.create_cell('row')
    row.insert(db.CellInstArray(drawing.npn_cell().cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    drawing.top.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.R180, end.right + length + 975, y)))
    drawing.label('LOA', 8, end.center().x, end.center().y)
    [result] = wires.run(drawing.write(tmp_path / 'row.gds'), ['LOA'])
    assert result.ohm == pytest.approx(bar_ohm(length), rel=0.005)


NETLIST = """* two units
.subckt bhmix VDD VSS LOA
x1 OUT LOA E VSS npn13G2 Nx=1 le=0.9u we=0.07u
x2 OUT LOA__2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends bhmix
"""


@pytest.mark.parametrize('count', [2, 1])
def test_netlist_count(tmp_path, capsys, count):
    netlist = tmp_path / 'bhmix.spice'
    netlist.write_text(NETLIST if count == 2 else NETLIST.replace('LOA__2', 'VB'))
    status, out, err = run_cli([strap_net(tmp_path, [3000, 5000]), '--nets', 'LOA', '--netlist', netlist], capsys)
    if count == 2:
        assert status == 0, err
        assert figures(out)['wire_loa_targets'] == 2
    else:
        assert status == 1 and 'the netlist' in err and out == ''


@pytest.mark.parametrize('text', [None, '* nothing here\n', NETLIST.replace('bhmix', 'other')])
def test_missing_or_garbled_netlist(tmp_path, capsys, text):
    netlist = tmp_path / 'bhmix.spice'
    if text is not None:
        netlist.write_text(text)
    status, out, err = run_cli([strap_net(tmp_path, [3000]), '--nets', 'LOA', '--netlist', netlist], capsys)
    assert status == 1 and 'netlist' in err and out == ''


def test_missing_via_layer(tmp_path, capsys):
    drawing = Drawing()
    drawing.rppd(0, 0)
    drawing.box((10, 0), 0, 0, 1000, 1000)
    drawing.label('LOA', 8, 1000, 8080)
    status, _, err = run_cli([drawing.write(tmp_path / 'novia.gds'), '--nets', 'LOA'], capsys)
    assert status == 1 and 'no Via1' in err


def test_every_net_has_a_row():
    rows = budgets()
    assert sorted(rows) == sorted(f'wire_{net.lower()}_ohm' for net, _, _ in wires.NETS)
    assert all(value > 0 for value in rows.values())


@pytest.mark.parametrize('case', ['same', 'redrawn', 'unnamed', 'absent'])
def test_a_reduced_netlist_of_another_layout_stops_the_check(tmp_path, capsys, case):
    gds = strap_net(tmp_path, [3000])
    digest = hashlib.sha256(Path(gds).read_bytes()).hexdigest()
    reduced = tmp_path / 'reduced.spice'
    if case != 'absent':
        named = f' of {gds} (sha256 {"0" * 64 if case == "redrawn" else digest})' if case != 'unnamed' else ''
        reduced.write_text(f'* reduced by irismixsizer reduce from bhmix.spice{named}: 0 of 1 dropped\n')
    status, out, err = run_cli([gds, '--nets', 'LOA', '--reduced', reduced], capsys)
    if case == 'same':
        assert status == 0, err
        assert figures(out)['wire_loa_targets'] == 1
    else:
        assert status == 1 and out == '' and 'run make reduced' in err

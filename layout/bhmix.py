import re

import pya

LAYERS = {
    'activ': (1, 0), 'gatpoly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0), 'substrate': (40, 0),
    'metal1': (8, 0), 'via1': (19, 0), 'metal2': (10, 0), 'via2': (29, 0), 'metal3': (30, 0), 'via3': (49, 0),
    'metal4': (50, 0), 'via4': (66, 0), 'metal5': (67, 0), 'topvia1': (125, 0), 'topmetal1': (126, 0),
}
METALS = ['metal1', 'metal2', 'metal3', 'metal4', 'metal5', 'topmetal1']
VIAS = {'metal1': 'via1', 'metal2': 'via2', 'metal3': 'via3', 'metal4': 'via4', 'metal5': 'topvia1'}
PIN, TEXT = 2, 25

PROBED_NETS = ['VB', 'LOA', 'LOB', 'EA', 'EB', 'DA', 'DB', 'SBP', 'SBN', 'NTAIL', 'NBL', 'PB', 'NB1', 'ER', 'VTG',
               'NAMP', 'PG']

# rows from the bottom up; a device that no row names joins the first row of its kind
FLOOR = [
    ('cap', ['xcvb_1', 'xcvb_2', 'xcvb_3', 'xcvb_4']),
    ('cap', ['xca_0', 'xca_1', 'xcvb_0', 'xcb_1', 'xcb_0']),
    ('res', ['xrtg', 'xrref', 'xrbr']),
    ('res', ['xrda', 'xrbp', 'xrta', 'xrfp', 'xrdr', 'xrdrep', 'xrfn', 'xrtb', 'xrbn', 'xrdb']),
    ('nmos', ['xmta', 'xmn1', 'xmn2', 'xmc2', 'xmcd', 'xms2', 'xms1', 'xqr', 'xmtr', 'xmn3', 'xmtrep', 'xmel',
              'xms', 'xmn4', 'xmtb']),
    ('core', None),
    ('pmos', ['xmbp', 'xmp1', 'xmp2', 'xmp7', 'xms3', 'xmp3', 'xmblr', 'xmp5', 'xmp4', 'xmea1', 'xmea2', 'xmp6',
              'xmpass', 'xmbn']),
]
KINDS = {'cap': 'cap_cmim', 'res': 'rppd', 'nmos': 'sg13_lv_nmos', 'pmos': 'sg13_lv_pmos'}
GAPS = {'cap': 3000, 'pmos': 2000}
CORE_LOADS = ['xrlp', 'xrln']

SUPPLIES = ['VSS', 'VDD']
MIRRORED = [('LOA', 'LOB'), ('EA', 'EB'), ('OUTP', 'OUTN'), ('RFP', 'RFN'), ('DA', 'DB'), ('SBP', 'SBN')]
# channel tracks from the bottom up; VSS keeps the LO bases away from the RF bases
TRACK_ORDER = ['RFP', 'RFN', 'VSS', 'LOA', 'LOB', 'EA', 'EB', 'OUTP', 'OUTN']
TRACK_WIDTHS = {'VDD': 1.0, 'VSS': 1.0, 'OUTP': 0.6, 'OUTN': 0.6, 'EA': 0.6, 'EB': 0.6, 'LOA': 0.6, 'LOB': 0.6,
                'LO': 0.6, 'RFP': 0.6, 'RFN': 0.6, 'VB': 0.6}
TRUNK_WIDTHS = {'VDD': 2.0, 'VSS': 2.0}
RING_WIDTH = 1000


def nm(value):
    return int(round(value * 1000))


def micron(text):
    scale = {'u': 1.0, 'n': 1e-3, 'p': 1e-6, 'm': 1e3}
    match = re.fullmatch(r'([-+0-9.eE]+)([unpm]?)', text.strip())
    if not match:
        raise ValueError(f'cannot read the size {text}')
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_netlist(path):
    lines = []
    for raw in open(path):
        line = raw.split('$')[0].strip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line:
            lines.append(line)
    devices, ports, inside = {}, None, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == '.subckt' and words[1] == 'bhmix':
            ports, inside = words[2:], True
        elif head == '.ends':
            inside = False
        elif inside and head.startswith('x'):
            params = dict(word.split('=', 1) for word in words[1:] if '=' in word)
            nodes = [word for word in words[1:] if '=' not in word]
            devices[words[0]] = {'name': words[0], 'nets': nodes[:-1], 'model': nodes[-1], 'params': params}
    if ports is None:
        raise ValueError(f'no subckt bhmix in {path}')
    return ports, devices


class Canvas:
    def rect(self, layer, x1, y1, x2, y2):
        self.add(layer, pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, x, y):
        self.rect('metal1', x - 145, y - 145, x + 145, y + 145)
        self.rect('via1', x - 95, y - 95, x + 95, y + 95)
        self.rect('metal2', x - 145, y - 145, x + 145, y + 145)


class Part(Canvas):
    def __init__(self, name):
        self.name = name
        self.cells = []
        self.shapes = []
        self.pins = []
        self.x = 0
        self.y = 0
        self.mirror = False

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def pin(self, net, x, y):
        self.pins.append((net, x, y))

    def bbox(self):
        box = pya.Box()
        for cell, trans in self.cells:
            box += cell.bbox().transformed(trans)
        for _, shape in self.shapes:
            box += shape
        return box

    def trans(self):
        return pya.Trans(2 if self.mirror else 0, self.mirror, self.x, self.y)

    def placed_box(self):
        return self.bbox().transformed(self.trans())

    def placed_pins(self):
        trans = self.trans()
        return [(net, trans * pya.Point(x, y)) for net, x, y in self.pins]


class Block(Canvas):
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.segments = {}

    def layer(self, name, datatype=None):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose if datatype is None else datatype)

    def add(self, layer, shape, datatype=None):
        self.top.shapes(self.layer(layer, datatype)).insert(shape)

    def draw(self, part):
        trans = part.trans()
        for cell, local in part.cells:
            self.top.insert(pya.CellInstArray(cell.cell_index(), trans * local))
        for layer, box in part.shapes:
            self.add(layer, box.transformed(trans))


def via_array(canvas, via, box):
    size, pitch, margin = (420, 840, 100) if via == 'topvia1' else (190, 480, 50)
    inner = box.enlarged(-margin, -margin)
    columns = max(1, (inner.width() - size) // pitch + 1)
    rows = max(1, (inner.height() - size) // pitch + 1)
    x0 = inner.center().x - (columns - 1) * pitch // 2
    y0 = inner.center().y - (rows - 1) * pitch // 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            canvas.rect(via, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def stack(canvas, box, low, high):
    layers = METALS[METALS.index(low):METALS.index(high) + 1]
    for layer in layers:
        canvas.add(layer, box)
    for layer in layers[:-1]:
        via_array(canvas, VIAS[layer], box)


def pcell(layout, name, params):
    cell = layout.create_cell(name, 'SG13_dev', params)
    if cell is None:
        raise ValueError(f'SG13_dev has no {name}')
    return cell


def boxes_of(layout, cell, layer, datatype):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def npn_part(layout, device):
    params = device['params']
    cell = pcell(layout, 'npn13G2', {'Nx': int(params['Nx']), 'le': params['le'], 'we': params['we']})
    part = Part(device['name'])
    part.cells.append((cell, pya.Trans()))
    collector_net, base_net, emitter_net = device['nets'][:3]
    strips = boxes_of(layout, cell, 8, PIN)
    collector = max(strips, key=lambda box: box.center().y)
    base = min(strips, key=lambda box: box.center().y)
    for strip, net, side in ((collector, collector_net, 1), (base, base_net, -1)):
        edge = strip.right if side > 0 else strip.left
        column = edge + side * 550
        y = strip.center().y
        part.rect('metal1', edge - side * 100, y - 145, column + side * 145, y + 145)
        part.via1(column, y)
        part.pin(net, column, y)
    emitter = boxes_of(layout, cell, 10, PIN)[0]
    y = emitter.top - 145
    part.rect('metal2', -145, y - 145, 145, y + 145)
    part.pin(emitter_net, 0, y)
    return part


def tap(layout, part, kind, x, height, net):
    cell = pcell(layout, kind, {'w': '1u', 'l': f'{height / 1000:.3f}u'})
    part.cells.append((cell, pya.Trans(x, 0)))
    column, y = x + 500, height - 345
    part.via1(column, y)
    part.pin(net, column, y)


def mos_part(layout, device):
    params = device['params']
    kind = 'nmos' if 'nmos' in device['model'] else 'pmos'
    cell = pcell(layout, kind, {'w': params['w'], 'l': params['l'], 'ng': int(params['ng'])})
    part = Part(device['name'])
    part.cells.append((cell, pya.Trans()))
    drain, gate, source, _ = device['nets']
    active = pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox()
    finger = active.height()
    strips = [box for box in boxes_of(layout, cell, 8, 0) if box.height() >= finger]
    gates = boxes_of(layout, cell, 5, 0)
    for index, strip in enumerate(strips):
        x = strip.center().x
        part.via1(x, finger - 145)
        part.rect('metal1', x - 145, finger - 340, x + 145, finger)
        part.pin(source if index % 2 == 0 else drain, x, finger - 145)

    # gate fingers joined by a poly bar above the channel
    column = active.right + 750
    bar = finger + 380
    part.rect('gatpoly', gates[0].left - 100, finger + 180, column + 250, finger + 580)
    for x in [box.center().x for box in gates] + [column]:
        part.rect('cont', x - 80, bar - 80, x + 80, bar + 80)
    part.rect('metal1', gates[0].center().x - 130, bar - 145, column + 145, bar + 145)
    part.via1(column, bar)
    part.pin(gate, column, bar)

    # body ties at both ends, within the latch-up distance of every finger
    kind_of_tap, net = ('ptap1', 'VSS') if kind == 'nmos' else ('ntap1', 'VDD')
    height = max(finger, 1000)
    tap(layout, part, kind_of_tap, active.left - 1600, height, net)
    tap(layout, part, kind_of_tap, column + 850, height, net)
    if kind == 'pmos':
        part.rect('nwell', active.left - 1910, -310, column + 2160, height + 310)
    return part


def res_part(layout, device):
    params = device['params']
    width, length = micron(params['w']), micron(params['l'])
    cell = pcell(layout, 'rppd', {'w': params['w'], 'l': params['l'], 'b': int(params.get('b', 0))})
    part = Part(device['name'])
    turned = length > width or width < 1.2
    trans = pya.Trans(1, False, 0, 0) if turned else pya.Trans()
    part.cells.append((cell, trans))
    ends = sorted(boxes_of(layout, cell, 8, PIN), key=lambda box: box.center().y)
    for index, (end, net) in enumerate(zip(ends, device['nets'][:2])):
        box = end.transformed(trans)
        if turned:
            x, y = box.center().x, box.top - 145
        else:
            x, y = (box.left + 300 if index == 0 else box.right - 300), box.center().y
        part.via1(x, y)
        part.pin(net, x, y)
    return part


def cap_part(layout, device):
    params = device['params']
    cell = pcell(layout, 'cmim', {'w': params['w'], 'l': params['l']})
    part = Part(device['name'])
    part.cells.append((cell, pya.Trans()))
    plus, minus = device['nets'][:2]
    plate = pya.Region(cell.begin_shapes_rec(layout.layer(36, 0))).bbox()
    y = plate.top + 2000

    # top plate out on TopMetal1, down through an island of Metal5 clear of the bottom plate
    x = plate.left + plate.width() // 4 // 10 * 10
    part.rect('topmetal1', x - 1000, plate.top - 500, x + 1000, y + 1000)
    part.rect('topvia1', x - 210, y - 210, x + 210, y + 210)
    stack(part, pya.Box(x - 600, y - 600, x + 600, y + 600), 'metal2', 'metal5')
    part.pin(plus, x, y)

    x = plate.right - plate.width() // 4 // 10 * 10
    part.rect('metal5', x - 600, plate.top, x + 600, y + 600)
    stack(part, pya.Box(x - 600, y - 600, x + 600, y + 600), 'metal2', 'metal5')
    part.pin(minus, x, y)
    return part


MAKERS = {'npn13G2': npn_part, 'sg13_lv_nmos': mos_part, 'sg13_lv_pmos': mos_part, 'rppd': res_part,
          'cap_cmim': cap_part}


def core_rows(layout, devices):
    units = {key: sorted((name for name in devices if re.fullmatch(rf'{key}_\d+', name)),
                         key=lambda name: int(name.rsplit('_', 1)[1]))
             for key in ('xqa1', 'xqa2', 'xqb1', 'xqb2', 'xqd')}
    rows = len(units['xqd']) // 4
    if rows == 0 or len(units['xqd']) != 4 * rows:
        raise ValueError('the dummies must be four for each row of the two pairs')
    count = (len(units['xqa1']) + len(units['xqa2'])) // rows
    if count % 2 or any(len(units[key]) != rows * count // 2 for key in ('xqa1', 'xqa2', 'xqb1', 'xqb2')):
        raise ValueError(f'the pair units do not fill {rows} rows of each pair in ABBA order')

    # ABBA over BAAB, a dummy at each end, pair b the mirror image of pair a
    dummies = iter(units['xqd'])
    pools = {key: iter(names) for key, names in units.items()}
    halves = []
    for row in range(rows):
        for pair, mirror in (('a', False), ('b', True)):
            order = [next(dummies)]
            for index in range(count):
                first = (index % 4 in (0, 3)) == (row % 2 == 0)
                order.append(next(pools[f'xq{pair}{1 if first else 2}']))
            order.append(next(dummies))
            halves.append([(slot, mirror, npn_part(layout, devices[name])) for slot, name in enumerate(order)])
    pitch = max(part.bbox().width() for half in halves for _, _, part in half) + 400
    for half in halves:
        for slot, mirror, part in half:
            offset = 3000 + pitch // 2 + (count + 1 - slot) * pitch
            part.x = offset if mirror else -offset
            part.mirror = mirror
    result = [[part for half in halves[index:index + 2] for _, _, part in half] for index in range(0, len(halves), 2)]

    loads = [res_part(layout, devices[name]) for name in CORE_LOADS if name in devices]
    for index, part in enumerate(loads):
        part.mirror = index % 2 == 1
        part.x = (2000 + part.bbox().right) * (1 if part.mirror else -1)
    return result + ([loads] if loads else [])


def place_row(parts, gap):
    widths = [part.bbox().width() for part in parts]
    x = -(sum(widths) + gap * (len(parts) - 1)) // 2
    for part, width in zip(parts, widths):
        box = part.bbox()
        part.mirror = 2 * x + width > 0
        part.x = (x + box.right if part.mirror else x - box.left) // 10 * 10
        x += width + gap


def floor(layout, devices):
    for device in devices.values():
        if device['model'] not in MAKERS:
            raise ValueError(f'{device["name"]}: no generator for {device["model"]}')
    core = core_rows(layout, devices)
    used = {part.name for row in core for part in row}
    named = {name for _, names in FLOOR if names for name in names}
    rows = []
    for kind, names in FLOOR:
        if kind == 'core':
            rows += [('core', row) for row in core]
            continue
        names = [name for name in names if name in devices and name not in used]
        names += [name for name, device in devices.items()
                  if name not in used and name not in named and device['model'] == KINDS[kind]]
        used.update(names)
        parts = [MAKERS[devices[name]['model']](layout, devices[name]) for name in names]
        if parts:
            place_row(parts, GAPS.get(kind, 1500))
            rows.append((kind, parts))
    missing = [name for name in devices if name not in used]
    if missing:
        raise ValueError(f'no place for {", ".join(missing)}')
    return rows


def plan_trunks(rows):
    core = pya.Box()
    for kind, parts in rows:
        if kind == 'core':
            for part in parts:
                core += part.placed_box()
    edge = max(max(max(-part.placed_box().left, part.placed_box().right) for part in parts) for _, parts in rows)
    edge = max(edge, -core.left + 1000 + RING_WIDTH, core.right + 1000 + RING_WIDTH) + 3000
    sides = {-1: -edge, 1: edge}
    trunks = {}

    def add(net, side):
        width = nm(TRUNK_WIDTHS.get(net, 0.6))
        trunks.setdefault(net, []).append([sides[side] + side * width // 2, width, []])
        sides[side] += side * (width + 600)

    rows_of = {}
    for index, (_, parts) in enumerate(rows):
        for part in parts:
            for net, point in part.placed_pins():
                rows_of.setdefault(net, {}).setdefault(index, []).append(point.x)
    joined = [net for net in sorted(rows_of) if len(rows_of[net]) > 1]
    for net in SUPPLIES:
        if net in joined:
            add(net, -1)
            add(net, 1)
    for first, second in MIRRORED:
        if first in joined and second in joined:
            add(first, -1)
            add(second, 1)
    for net in joined:
        if net not in trunks:
            xs = [x for points in rows_of[net].values() for x in points]
            add(net, -1 if sum(xs) < 0 else 1)
    return trunks, core


def channel(block, pins, trunks, bottom, flip):
    nets = {}
    for net, point in pins:
        nets.setdefault(net, []).append(point)
    spans = {}
    for net, points in nets.items():
        xs = [point.x for point in points] + [trunk[0] for trunk in trunks.get(net, [])]
        if len(xs) > 1:
            spans[net] = (min(xs) - 300, max(xs) + 300)

    # a mirrored pair shares one track where it can, so that both see the same neighbours, and
    # otherwise takes two tracks next to each other in an order that alternates from row to row
    def rank(net):
        return TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER)

    keys = {}
    for first, second in MIRRORED:
        if first in spans and second in spans:
            left = min(spans[first][0], spans[second][0])
            if spans[first][1] + 500 <= spans[second][0] or spans[second][1] + 500 <= spans[first][0]:
                keys[(first, second)] = (rank(first), left, 0)
            else:
                for order, net in enumerate((second, first) if flip else (first, second)):
                    keys[(net,)] = (rank(first), left, order)
    for net in spans:
        if not any(net in item for item in keys):
            keys[(net,)] = (rank(net), spans[net][0], 0)
    tracks = []
    for item in sorted(keys, key=keys.get):
        for track in tracks:
            if all(spans[net][1] + 500 <= left or right + 500 <= spans[net][0]
                   for net in item for left, right in track['spans']):
                break
        else:
            track = {'nets': [], 'spans': []}
            tracks.append(track)
        track['nets'] += item
        track['spans'] += [spans[net] for net in item]

    y = bottom
    level = {}
    for track in tracks:
        width = nm(max(TRACK_WIDTHS.get(net, 0.3) for net in track['nets']))
        for net in track['nets']:
            level[net] = (y + width // 2, width)
        y += width + 450
    for net, (left, right) in spans.items():
        middle, width = level[net]
        segment = pya.Box(left, middle - width // 2, right, middle + width // 2)
        block.add('metal3', segment)
        block.segments.setdefault(net, []).append(segment)
        for x, trunk_width, levels in trunks.get(net, []):
            joint = pya.Box(x - trunk_width // 2, segment.bottom, x + trunk_width // 2, segment.top)
            block.add('metal3', joint)
            via_array(block, 'via3', joint)
            levels.append(middle)
    for net, point in pins:
        if net in spans:
            middle = level[net][0]
            block.rect('metal2', point.x - 145, point.y - 145, point.x + 145, middle + 145)
            block.rect('metal3', point.x - 145, middle - 145, point.x + 145, middle + 145)
            block.rect('via2', point.x - 95, middle - 95, point.x + 95, middle + 95)
    return y


def stack_rows(block, rows, trunks, core):
    y = 0
    bottom = None
    ring = None
    for index, (kind, parts) in enumerate(rows + [(None, [])]):
        if kind == 'core' and bottom is None:
            bottom = y
            y += RING_WIDTH + 1000
        if kind != 'core' and bottom is not None and ring is None:
            ring = pya.Box(core.left - 1000, bottom + RING_WIDTH, core.right + 1000, y + 400)
            y = ring.top + RING_WIDTH + 1000
        if not parts:
            continue
        base = min(part.bbox().bottom for part in parts)
        for part in parts:
            part.y = y - base
            block.draw(part)
        pins = [pin for part in parts for pin in part.placed_pins()]
        head = max(part.placed_box().top for part in parts)
        y = channel(block, pins, trunks, head + 700, index % 2 == 1) + 700
    for group in trunks.values():
        for x, width, levels in group:
            block.rect('metal4', x - width // 2, min(levels) - 600, x + width // 2, max(levels) + 600)
    return ring


def guard_ring(block, inner, trunks):
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    shape = pya.Region(outer) - pya.Region(inner)
    for name in ('activ', 'substrate', 'metal1'):
        block.add(name, shape)
    block.add('psd', pya.Region(outer.enlarged(30, 30)) - pya.Region(inner.enlarged(-30, -30)))
    pitch, half, middle = 500, 80, RING_WIDTH // 2
    for y in (outer.bottom + middle, outer.top - middle):
        for x in range(outer.left + middle, outer.right - middle + 1, pitch):
            block.rect('cont', x - half, y - half, x + half, y + half)
    for x in (outer.left + middle, outer.right - middle):
        for y in range(outer.bottom + middle + pitch, outer.top - middle - pitch + 1, pitch):
            block.rect('cont', x - half, y - half, x + half, y + half)

    # first-metal bridges at the level of the bottom side, where no channel runs, to both VSS trunks
    for x, width, _ in trunks['VSS']:
        reach = inner.left if x < inner.left else inner.right
        block.rect('metal1', x - width // 2, outer.bottom, reach, inner.bottom)
        block.rect('metal1', x + width // 2, outer.bottom, reach, inner.bottom)
        stack(block, pya.Box(x - width // 2, outer.bottom, x + width // 2, inner.bottom), 'metal1', 'metal4')


def label(block, net, port):
    segments = block.segments.get(net)
    if not segments:
        raise ValueError(f'the net {net} has no track to carry its label')
    segment = max(segments, key=lambda box: box.width())
    point = pya.Point(segment.center().x // 10 * 10, segment.center().y)
    text = pya.Text(net, pya.Trans(point.x, point.y))
    if port:
        block.add('metal3', pya.Box(point.x - 500, segment.bottom, point.x + 500, segment.top), PIN)
        block.add('metal3', text, PIN)
    block.add('metal3', text, TEXT)


def build(netlist_path, out_path):
    ports, devices = read_netlist(netlist_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    block = Block(layout, layout.create_cell('bhmix'))

    rows = floor(layout, devices)
    trunks, core = plan_trunks(rows)
    ring = stack_rows(block, rows, trunks, core)
    guard_ring(block, ring, trunks)

    # ports on pin and text layers, since Magic reads the one and the kit's LVS deck the other
    for net in ports:
        label(block, net, True)
    nets = {net for device in devices.values() for net in device['nets']}
    for net in PROBED_NETS:
        if net in nets:
            label(block, net, False)
    layout.write(out_path)


build(netlist, out)

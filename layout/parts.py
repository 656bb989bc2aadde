import re

import pya

LAYERS = {
    'activ': (1, 0), 'gatpoly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0), 'substrate': (40, 0),
    'metal1': (8, 0), 'via1': (19, 0), 'metal2': (10, 0), 'via2': (29, 0), 'metal3': (30, 0), 'via3': (49, 0),
    'metal4': (50, 0), 'via4': (66, 0), 'metal5': (67, 0), 'topvia1': (125, 0), 'topmetal1': (126, 0),
    'topvia2': (133, 0), 'topmetal2': (134, 0),
}
METALS = ['metal1', 'metal2', 'metal3', 'metal4', 'metal5', 'topmetal1', 'topmetal2']
VIAS = {'metal1': 'via1', 'metal2': 'via2', 'metal3': 'via3', 'metal4': 'via4', 'metal5': 'topvia1',
        'topmetal1': 'topvia2'}
PIN, TEXT = 2, 25

# cut size, pitches across and along, and the metal margin around an array. Arrays of more than three rows
# and columns need the wider spacing in one direction only (V1.b1, Vn.b1); the narrow one lets Magic merge
# each row of cuts into one contact, which keeps its resistance extraction short.
CUTS = {'via1': (190, 410, 480, 50), 'via2': (190, 410, 480, 50), 'via3': (190, 410, 480, 50),
        'via4': (190, 410, 480, 50), 'topvia1': (420, 840, 840, 420), 'topvia2': (900, 1960, 1960, 500)}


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


def box(x1, y1, x2, y2):
    return pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Canvas:
    def rect(self, layer, x1, y1, x2, y2):
        self.add(layer, box(x1, y1, x2, y2))

    def via1(self, x, y):
        self.rect('metal1', x - 145, y - 145, x + 145, y + 145)
        self.rect('via1', x - 95, y - 95, x + 95, y + 95)
        self.rect('metal2', x - 145, y - 145, x + 145, y + 145)

    def vias(self, via, area):
        size, across, along, margin = CUTS[via]
        inner = area.enlarged(-margin, -margin)
        slack = 5 if min(inner.width(), inner.height()) >= size + 10 else 0
        inner = inner.enlarged(-slack, -slack)
        if inner.width() < size or inner.height() < size:
            raise ValueError(f'no room for {via} in {area}')
        columns = (inner.width() - size) // across + 1
        rows = (inner.height() - size) // along + 1
        x0 = round((inner.center().x - (columns - 1) * across / 2) / 5) * 5
        y0 = round((inner.center().y - (rows - 1) * along / 2) / 5) * 5
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * across, y0 + row * along
                self.rect(via, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        return columns * rows

    def stack(self, area, low, high, skip=()):
        layers = METALS[METALS.index(low):METALS.index(high) + 1]
        for layer in layers:
            self.add(layer, area)
        for layer in layers[:-1]:
            if layer not in skip:
                self.vias(VIAS[layer], area)


class Part(Canvas):
    def __init__(self, name):
        self.name = name
        self.cells = []
        self.shapes = []
        self.pins = []
        self.labels = []
        self.x = 0
        self.y = 0
        self.mirror = False
        self.flip = False

    def add(self, layer, shape):
        self.shapes.append((layer, shape))

    def pin(self, net, x, y):
        self.pins.append((net, x, y))

    def label(self, net, layer, area):
        self.labels.append((net, layer, area))

    def merge(self, other, trans):
        for cell, local in other.cells:
            self.cells.append((cell, trans * local))
        for layer, shape in other.shapes:
            self.shapes.append((layer, shape.transformed(trans)))
        for net, x, y in other.pins:
            point = trans * pya.Point(x, y)
            self.pins.append((net, point.x, point.y))
        for net, layer, area in other.labels:
            self.labels.append((net, layer, area.transformed(trans)))

    def bbox(self):
        extent = pya.Box()
        for cell, trans in self.cells:
            extent += cell.bbox().transformed(trans)
        for _, shape in self.shapes:
            extent += shape
        return extent

    def trans(self):
        if self.mirror and self.flip:
            return pya.Trans(2, False, self.x, self.y)
        if self.mirror:
            return pya.Trans(2, True, self.x, self.y)
        return pya.Trans(0, self.flip, self.x, self.y)

    def placed_box(self):
        return self.bbox().transformed(self.trans())

    def placed_pins(self):
        trans = self.trans()
        return [(net, trans * pya.Point(x, y)) for net, x, y in self.pins]


class Block(Canvas):
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def layer(self, name, datatype=None):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose if datatype is None else datatype)

    def add(self, layer, shape, datatype=None):
        self.top.shapes(self.layer(layer, datatype)).insert(shape)

    def draw(self, part):
        trans = part.trans()
        for cell, local in part.cells:
            self.top.insert(pya.CellInstArray(cell.cell_index(), trans * local))
        for layer, shape in part.shapes:
            self.add(layer, shape.transformed(trans))
        for net, layer, area in part.labels:
            self.text(net, layer, area.transformed(trans), False)

    def text(self, net, layer, area, port):
        point = pya.Point(area.center().x // 10 * 10, area.center().y // 10 * 10)
        text = pya.Text(net, pya.Trans(point.x, point.y))
        if port:
            self.add(layer, area, PIN)
            self.add(layer, text, PIN)
        self.add(layer, text, TEXT)


def pcell(layout, name, params):
    cell = layout.create_cell(name, 'SG13_dev', params)
    if cell is None:
        raise ValueError(f'SG13_dev has no {name}')
    return cell


def boxes_of(layout, cell, layer, datatype):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda area: (area.left, area.bottom))


def npn_part(layout, device):
    params = device['params']
    cell = pcell(layout, 'npn13G2', {'Nx': int(params['Nx']), 'le': params['le'], 'we': params['we']})
    part = Part(device['name'])
    part.cells.append((cell, pya.Trans()))
    collector_net, base_net, emitter_net = device['nets'][:3]
    strips = boxes_of(layout, cell, 8, PIN)
    collector = max(strips, key=lambda area: area.center().y)
    base = min(strips, key=lambda area: area.center().y)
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


def npn_unit(layout, device, dummy=False):
    """One unit of the pair array, origin at the emitter; base plate to the left, collector plate to the right."""
    params = device['params']
    cell = pcell(layout, 'npn13G2', {'Nx': int(params['Nx']), 'le': params['le'], 'we': params['we']})
    part = Part(device['name'])
    part.cells.append((cell, pya.Trans()))
    strips = boxes_of(layout, cell, 8, PIN)
    collector = max(strips, key=lambda area: area.center().y)
    base = min(strips, key=lambda area: area.center().y)
    emitter = boxes_of(layout, cell, 10, 0)[0]

    # first-metal plates from the strips out to the spines
    part.rect('metal1', -2800, base.bottom - 1340, base.right, base.top)
    part.rect('metal1', collector.left, collector.bottom, 2800, collector.top + 1550)
    if dummy:
        part.rect('metal2', -2800, emitter.bottom, emitter.left, emitter.top)
        part.vias('via1', box(-2800, emitter.bottom, -1600, emitter.top))
        return part
    for area, cuts in ((box(-2800, base.bottom - 1340, base.right, emitter.bottom - 315), (-1000, base.right)),
                       (box(collector.left, emitter.top + 330, 2800, collector.top + 1550), (collector.left, 1300))):
        part.add('metal2', area)
        part.vias('via1', box(cuts[0], area.bottom, cuts[1], area.top))
    part.vias('via2', box(-500, emitter.bottom, 500, emitter.top))
    return part


def tap(layout, part, kind, x, height, net):
    cell = pcell(layout, kind, {'w': '1u', 'l': f'{height / 1000:.3f}u'})
    part.cells.append((cell, pya.Trans(x, 0)))
    column, y = x + 500, height - 345
    part.via1(column, y)
    part.pin(net, column, y)


def mos_part(layout, device, leg=False):
    """A MOS with its gate bar on top. As a leg, the drain fingers are strapped on the top bus and the
    source fingers on the bottom bus (a single finger keeps its source on widened first metal)."""
    params = device['params']
    kind = 'nmos' if 'nmos' in device['model'] else 'pmos'
    fingers = int(params['ng'])
    cell = pcell(layout, kind, {'w': params['w'], 'l': params['l'], 'ng': fingers})
    part = Part(device['name'])
    part.cells.append((cell, pya.Trans()))
    drain, gate, source, _ = device['nets']
    active = pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox()
    finger = active.height()
    strips = [area for area in boxes_of(layout, cell, 8, 0) if area.height() >= finger]
    gates = boxes_of(layout, cell, 5, 0)
    part.buses = {}
    for index, strip in enumerate(strips):
        x = strip.center().x
        net = source if index % 2 == 0 else drain
        if not leg:
            part.via1(x, finger - 145)
            part.rect('metal1', x - 145, finger - 340, x + 145, finger)
            part.pin(net, x, finger - 145)
        elif net == drain:
            pad = box(x - 145, finger - 1250, x + 145, finger)
            part.add('metal1', pad)
            part.vias('via1', pad)
            part.buses.setdefault('drain', pya.Box())
            part.buses['drain'] += pad
        elif fingers > 1:
            pad = box(x - 145, 0, x + 145, 1250)
            part.add('metal1', pad)
            part.vias('via1', pad)
            part.buses.setdefault('source', pya.Box())
            part.buses['source'] += pad
    if leg:
        top = part.buses['drain']
        part.add('metal2', top)
        part.pin(drain, top.center().x, top.center().y)
        if fingers == 1:
            part.buses['source'] = box(strips[0].left - 800, 0, strips[0].right, finger)
            part.add('metal1', part.buses['source'])
        else:
            part.add('metal2', part.buses['source'])

    # gate fingers joined by a poly bar above the channel
    column = active.right + 750
    bar = finger + 380
    part.rect('gatpoly', gates[0].left - 100, finger + 180, column + 250, finger + 580)
    for x in [area.center().x for area in gates] + [column]:
        part.rect('cont', x - 80, bar - 80, x + 80, bar + 80)
    part.rect('metal1', gates[0].center().x - 130, bar - 145, column + 145, bar + 145)
    part.via1(column, bar)
    part.pin(gate, column, bar)

    # body ties within the latch-up distance of every finger; a single-finger leg keeps its left side for the source
    kind_of_tap, net = ('ptap1', 'VSS') if kind == 'nmos' else ('ntap1', 'VDD')
    height = max(finger, 1000)
    left = active.left - (3000 if leg and fingers == 1 else 1600)
    tap(layout, part, kind_of_tap, left, height, net)
    tap(layout, part, kind_of_tap, column + 850, height, net)
    if kind == 'pmos':
        part.rect('nwell', left - 310, -310, column + 2160, height + 310)
    part.active = active
    part.finger = finger
    return part


def res_part(layout, device, turned=None, pins=True):
    params = device['params']
    width, length = micron(params['w']), micron(params['l'])
    cell = pcell(layout, 'rppd', {'w': params['w'], 'l': params['l'], 'b': int(params.get('b', 0))})
    part = Part(device['name'])
    if turned is None:
        turned = length > width or width < 1.2
    trans = pya.Trans(1, False, 0, 0) if turned else pya.Trans()
    part.cells.append((cell, trans))
    ends = sorted(boxes_of(layout, cell, 8, PIN), key=lambda area: area.center().y)
    part.ends = []
    for index, (end, net) in enumerate(zip(ends, device['nets'][:2])):
        area = end.transformed(trans)
        part.ends.append((net, area))
        if not pins:
            continue
        if turned:
            x, y = area.center().x, area.top - 145
        else:
            x, y = (area.left + 300 if index == 0 else area.right - 300), area.center().y
        part.via1(x, y)
        part.pin(net, x, y)
    return part


def bar_pad(part, area, outward, depth=1000):
    """First metal grown out of a resistor's contact bar and covered with second metal through vias."""
    if outward == 'up':
        pad = box(area.left, area.bottom, area.right, area.top + depth)
    elif outward == 'down':
        pad = box(area.left, area.top, area.right, area.bottom - depth)
    elif outward == 'left':
        pad = box(area.left - depth, area.bottom, area.right, area.top)
    else:
        pad = box(area.left, area.bottom, area.right + depth, area.top)
    part.add('metal1', pad)
    part.add('metal2', pad)
    part.vias('via1', pad)
    return pad


def leg_part(layout, mos, res, name=None):
    """A MOS above its source resistor, drawn as an NMOS leg (drain on top); the PMOS rows flip it."""
    part = Part(name or mos['name'])
    transistor = mos_part(layout, mos, leg=True)
    part.merge(transistor, pya.Trans())
    source = mos['nets'][2]
    turned = micron(res['params']['l']) > 20
    resistor = res_part(layout, res, turned=turned, pins=False)
    near = [area for net, area in resistor.ends if net == source][0]
    far, far_net = [(area, net) for net, area in resistor.ends if net != source][0]

    # the source end must face the transistor (top) or, on a long resistor laid flat, the left
    if (near.center().x > far.center().x) if turned else (near.center().y < far.center().y):
        turn = pya.Trans(2, False, 0, 0)
        turned_part = Part(resistor.name)
        turned_part.merge(resistor, turn)
        near, far = near.transformed(turn), far.transformed(turn)
        resistor = turned_part
    bottom = transistor.bbox().bottom - 900 - resistor.bbox().top
    bus = transistor.buses['source']
    if turned:
        x = bus.left - near.left
    else:
        x = bus.center().x - near.center().x
    x = x // 10 * 10
    move = pya.Trans(x, bottom)
    part.merge(resistor, move)
    near, far = near.transformed(move), far.transformed(move)
    if int(mos['params']['ng']) == 1:
        part.rect('metal1', bus.left, near.bottom, bus.right, bus.bottom + 10)
        part.rect('metal1', near.left, near.bottom, near.right, near.top)
        strap = box(bus.left, near.bottom, bus.right, bus.top)
    elif turned:
        pad = box(near.left - 1200, near.bottom - 1500, near.right, near.top + 300)
        part.add('metal1', pad)
        part.add('metal2', pad)
        part.vias('via1', pad)
        strap = box(pad.left, pad.bottom, pad.right, bus.top)
        part.add('metal2', strap)

        # a long source bus is doubled on Metal3 towards the resistor at its end
        for area in (bus, box(strap.left, bus.bottom, strap.right, bus.top)):
            part.add('metal3', area)
        part.vias('via2', bus)
    else:
        pad = bar_pad(part, near, 'up', depth=700)
        strap = box(min(pad.left, bus.left), pad.bottom, max(pad.right, bus.right), bus.top)
        part.add('metal2', strap)
    part.strap = strap
    part.ground = bar_pad(part, far, 'right' if turned else 'down', depth=1500 if turned else 700)
    part.ground_net = far_net
    part.drain = transistor.buses['drain']
    part.source_net = source
    part.finger = transistor.finger
    return part


def cap_part(layout, device):
    """A MIM unit; the kit's cell carries its top plate on TopMetal1 and its bottom plate on Metal5."""
    params = device['params']
    cell = pcell(layout, 'cmim', {'w': params['w'], 'l': params['l']})
    part = Part(device['name'])
    part.cells.append((cell, pya.Trans()))
    part.plate = pya.Region(cell.begin_shapes_rec(layout.layer(36, 0))).bbox()
    return part

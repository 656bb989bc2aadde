import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import (Block, Part, box, cap_part, leg_part, mos_part, npn_part, npn_unit,  # noqa: E402
                   read_netlist, res_part)

PROBED_NETS = ['VB', 'LOA', 'LOB', 'EA', 'EB', 'DA', 'DB', 'SBP', 'SBN', 'NTAIL', 'NBL', 'PB', 'NB1', 'ER', 'VTG',
               'NAMP', 'PG']

# pair array: columns of one transistor each, four rows high. The left half runs from the axis outwards;
# the right half is its mirror image with the pairs swapped, so that every transistor has its centroid
# on the axis and all four have the same second moment.
UNIT_PITCH = 7100
ROW_PITCH = 7520
HALF_ROW = ['a1', 'b1', 'a2', 'b2', 'b2', 'a2', 'b1', 'a1', 'a2', 'b2', 'a1', 'b1', 'b1', 'a1', 'b2', 'a2']
SWAP = {'a1': 'b1', 'b1': 'a1', 'a2': 'b2', 'b2': 'a2'}

# spines of a column in the unit's frame (base to the left, collector to the right), and bus widths. Only the
# base spine is stacked to the top: the collector and emitter spines carry microamperes and stay on one or two
# layers, which keeps their coupling to the base small.
BASE_SPINE = (-3100, -1300)
BASE_TOP = (-3900, 1100)
COLLECTOR_SPINE = (1600, 2200)
EMITTER_SPINE = (-500, 500)
ARRAY_BUS = 6000
INPUT_BUS = 14000
LO_BUS = 8000
VB_BUS = 8000
SUPPLY_BUS = 10000
STRAP = 4000
RING_WIDTH = 1000

# rows of the bias circuit; the middle groups sit on the axis, mirrored about it, and the flanks run outwards
TAILS = [('xmta', 'xrda'), ('xmbs', 'xrbs'), ('xmtr', 'xrdr'), ('xmvs', 'xrvs'), ('xmtb', 'xrdb')]
NMOS_LEFT = ['xqn2', 'xrref', 'xqn1', 'xrfp']
NMOS_RIGHT = ['xms2', 'xms1', ('xmtrep', 'xrdrep'), 'xqr', 'xmel', 'xms', 'xrfn']
BLEEDERS = [('xmbp', 'xrbp', 'xrlp'), ('xmblr', 'xrbr', None), ('xmbn', 'xrbn', 'xrln')]
PMOS_LEFT = ['xmp3', 'xms3', 'xmp2', 'xmp1']
PMOS_RIGHT = ['xmp5', 'xmp4', 'xmea1', 'xmea2', 'xmp6', 'xmpass']
RESISTORS = ['xrtg']

SUPPLIES = ['VSS', 'VDD']
MIRRORED = [('LOA', 'LOB'), ('EA', 'EB'), ('OUTP', 'OUTN'), ('RFP', 'RFN'), ('DA', 'DB'), ('SBP', 'SBN')]
TRACK_WIDTHS = {'VDD': 1.0, 'VSS': 1.0, 'VB': 0.6}
TRUNK_WIDTHS = {'VDD': 2.0, 'VSS': 2.0}


def nm(value):
    return int(round(value * 1000))


def make(layout, devices, name):
    device = devices[name]
    if device['model'] == 'npn13G2':
        return npn_part(layout, device)
    if device['model'] == 'rppd':
        return res_part(layout, device)
    return mos_part(layout, device)


# pair array

def columns():
    left = [HALF_ROW[16 - k] for k in range(1, 17)]
    right = [SWAP[HALF_ROW[k - 17]] for k in range(17, 33)]
    keys = ['dummy'] + left + right + ['dummy']
    return [((2 * k - len(keys) + 1) * UNIT_PITCH // 2, key) for k, key in enumerate(keys)]


def units_of(devices, rows):
    pools = {}
    for key in ('a1', 'a2', 'b1', 'b2', 'd'):
        names = sorted((name for name in devices if re.fullmatch(rf'xq{key}_\d+', name)),
                       key=lambda name: int(name.rsplit('_', 1)[1]))
        pools[key] = names
    for key in ('a1', 'a2', 'b1', 'b2'):
        if len(pools[key]) != 8 * rows:
            raise ValueError(f'xq{key} has {len(pools[key])} units, the array holds {8 * rows}')
    if len(pools['d']) != 2 * rows:
        raise ValueError(f'the array needs {2 * rows} dummies, one at each end of every row')
    return {key: iter(names) for key, names in pools.items()}


class Array:
    def __init__(self, layout, devices, rows=4):
        self.rows = rows
        self.columns = columns()
        pools = units_of(devices, rows)
        self.units = []
        for x, key in self.columns:
            for row in range(rows):
                name = next(pools['d' if key == 'dummy' else key])
                unit = npn_unit(layout, devices[name], dummy=key == 'dummy')
                unit.x, unit.y, unit.mirror = x, row * ROW_PITCH, x > 0
                self.units.append(unit)
        self.nets = {}
        for key in ('a1', 'a2', 'b1', 'b2'):
            collector, base, emitter = devices[f'xq{key}_0']['nets'][:3]
            self.nets[key] = {'c': collector, 'b': base, 'e': emitter}
        self.bottom = -3530
        self.top = (rows - 1) * ROW_PITCH + 3780 + 200
        self.left = self.columns[1][0] - UNIT_PITCH // 2
        self.right = self.columns[-2][0] + UNIT_PITCH // 2

    def span(self, x, mirror, pair, y1, y2):
        a, b = pair
        if mirror:
            a, b = -b, -a
        return box(x + a, y1, x + b, y2)

    def draw(self, block, buses, ring):
        for unit in self.units:
            block.draw(unit)
        for x, key in self.columns:
            mirror = x > 0
            if key == 'dummy':
                for pair in (BASE_SPINE, COLLECTOR_SPINE):
                    block.add('metal1', self.span(x, mirror, pair, ring.bottom, ring.top))
                continue
            nets = self.nets[key]
            spine = self.span(x, mirror, BASE_SPINE, self.bottom, self.top)
            block.stack(spine, 'metal1', 'metal5')
            block.add('topmetal1', self.span(x, mirror, BASE_TOP, self.bottom, self.top))
            block.vias('topvia1', spine.enlarged(320, 0))
            block.stack(self.span(x, mirror, COLLECTOR_SPINE, self.bottom, self.top), 'metal1', 'metal2')
            block.add('metal3', self.span(x, mirror, EMITTER_SPINE, self.bottom, self.top))

            # collectors up to their bus on second metal
            bus = buses[nets['c']]
            riser = self.span(x, mirror, COLLECTOR_SPINE, self.top - 1000, bus.top)
            block.add('metal2', riser)
            block.vias('via2', riser & bus)

            # emitters down to their bus on second metal, below the bottom row's base plates
            bus = buses[nets['e']]
            block.vias('via2', self.span(x, mirror, EMITTER_SPINE, self.bottom, -2950))
            block.add('metal2', self.span(x, mirror, EMITTER_SPINE, bus.bottom, -2950))
            block.vias('via2', self.span(x, mirror, EMITTER_SPINE, bus.bottom, bus.top))

            # bases out on the upper metals: the lo side up, the rf side down
            bus = buses[nets['b']]
            if bus.bottom > self.top:
                lower = self.span(x, mirror, BASE_SPINE, self.top - 1000, buses['band_top'])
                cuts = self.span(x, mirror, BASE_SPINE, self.top + 800, buses['band_top'])
                upper = self.span(x, mirror, BASE_TOP, self.top - 1000, bus.top)
            else:
                lower = self.span(x, mirror, BASE_SPINE, buses['band_bottom'], self.bottom + 1000)
                cuts = self.span(x, mirror, BASE_SPINE, buses['band_bottom'], self.bottom - 800)
                upper = self.span(x, mirror, BASE_TOP, bus.bottom, self.bottom + 1000)
            block.add('metal4', lower)
            block.add('metal5', lower)
            block.vias('via4', cuts)
            block.vias('topvia1', cuts.enlarged(320, 0))
            block.add('topmetal1', upper)
            block.vias('topvia2', upper & bus)

    def slot(self, x, band):
        """Centre of the free second-metal slot between two columns nearest to x, in the collector or emitter band."""
        best = None
        for (left, _), (right, _) in zip(self.columns[1:-2], self.columns[2:-1]):
            if band == 'emitter':
                centre = (left + right) // 2
            elif left < 0 and right < 0:
                centre = left + 5750
            elif left > 0:
                centre = right - 5750
            else:
                continue
            if best is None or abs(centre - x) < abs(best - x):
                best = centre
        return best


def guard_ring(block, inner):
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
    return outer


# bias rows and their channels

def bleeder_cell(layout, devices, mos, res, load):
    if load is None:
        return leg_part(layout, devices[mos], devices[res])
    part = leg_part(layout, devices[mos], devices[res])
    resistor = res_part(layout, devices[load], turned=False, pins=False)
    ends = dict((net, area) for net, area in resistor.ends)
    drain_net = devices[mos]['nets'][0]
    x = part.bbox().left - 1500 - resistor.bbox().right
    y = part.finger + 600 - resistor.bbox().top
    move = pya.Trans(x // 10 * 10, y // 10 * 10)
    part.merge(resistor, move)
    top = ends[drain_net].transformed(move)
    bottom = [area for net, area in resistor.ends if net != drain_net][0].transformed(move)
    pad = part.add_pad = box(top.left, top.bottom, top.right, top.top + 700)
    for layer in ('metal1', 'metal2', 'metal3'):
        part.add(layer, pad)
    part.vias('via1', pad)
    part.vias('via2', pad)
    jumper = box(pad.left, pad.bottom, part.drain.left + 1500, pad.top)
    part.add('metal3', jumper)
    part.add('metal3', box(part.drain.left, min(pad.bottom, part.drain.bottom), part.drain.left + 1500,
                           max(pad.top, part.drain.top)))
    part.vias('via2', box(part.drain.left, part.drain.bottom, part.drain.left + 1500, part.drain.top))
    low = box(bottom.left, bottom.top, bottom.right, bottom.bottom - 700)
    part.add('metal1', low)
    part.add('metal2', low)
    part.vias('via1', low)
    part.load_ground = box(low.left, part.ground.bottom, low.right, low.top)
    part.add('metal2', part.load_ground)
    return part


def build_row(layout, devices, left, middle, right, maker, gap=1500):
    """Places the middle group symmetrically about the axis and the flanks outwards from it."""
    centre = [maker(item) for item in middle]
    widths = [part.bbox().width() for part in centre]
    x = -(sum(widths) + gap * (len(centre) - 1)) // 2
    for part, width in zip(centre, widths):
        area = part.bbox()
        part.mirror = 2 * x + width > 0
        part.x = (x + area.right if part.mirror else x - area.left) // 10 * 10
        if abs(2 * x + width) < 20:
            part.mirror = False
            part.x = (x - area.left) // 10 * 10
        x += width + gap
    parts = list(centre)
    edge = -x + gap
    for item in left:
        part = maker(item)
        area = part.bbox()
        part.x = (edge - gap - area.right) // 10 * 10
        edge = part.x + area.left
        parts.insert(0, part)
    edge = x - gap
    for item in right:
        part = maker(item)
        area = part.bbox()
        part.mirror = True
        part.x = (edge + gap + area.right) // 10 * 10
        edge = part.x - area.left
        parts.append(part)
    return parts


def plan_channel(pins, trunks):
    nets = {}
    for net, x in pins:
        nets.setdefault(net, []).append(x)
    spans = {}
    for net, xs in nets.items():
        xs = xs + [trunk[0] for trunk in trunks.get(net, [])]
        if len(xs) > 1:
            spans[net] = (min(xs) - 300, max(xs) + 300)

    # a mirrored pair of nets takes neighbouring tracks
    keys = {}
    for first, second in MIRRORED:
        if first in spans and second in spans:
            for order, net in enumerate((first, second)):
                keys[(net,)] = (0, min(spans[first][0], spans[second][0]), order)
    for net in spans:
        if (net,) not in keys:
            keys[(net,)] = (1, spans[net][0], 0)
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
    y = 0
    levels = {}
    for track in tracks:
        width = nm(max(TRACK_WIDTHS.get(net, 0.3) for net in track['nets']))
        for net in track['nets']:
            levels[net] = (y + width // 2, width)
        y += width + 450
    return {'spans': spans, 'levels': levels, 'height': max(y - 450, 0)}


def draw_channel(block, plan, pins, trunks, bottom, segments):
    for net, (left, right) in plan['spans'].items():
        middle, width = plan['levels'][net]
        middle += bottom
        segment = box(left, middle - width // 2, right, middle + width // 2)
        block.add('metal3', segment)
        segments.setdefault(net, []).append(segment)
        for x, trunk_width, levels in trunks.get(net, []):
            joint = box(x - trunk_width // 2, segment.bottom, x + trunk_width // 2, segment.top)
            block.add('metal3', joint)
            block.vias('via3', joint)
            levels.append(middle)
    for net, point in pins:
        if net in plan['spans']:
            middle = plan['levels'][net][0] + bottom
            block.rect('metal2', point.x - 145, min(point.y, middle) - 145, point.x + 145, max(point.y, middle) + 145)
            block.rect('metal3', point.x - 145, middle - 145, point.x + 145, middle + 145)
            block.rect('via2', point.x - 95, middle - 95, point.x + 95, middle + 95)


def plan_trunks(channels, edge):
    sides = {-1: -edge, 1: edge}
    trunks = {}

    def add(net, side):
        width = nm(TRUNK_WIDTHS.get(net, 0.6))
        trunks.setdefault(net, []).append([sides[side] + side * width // 2, width, []])
        sides[side] += side * (width + 600)

    where = {}
    for index, pins in enumerate(channels):
        for net, x in pins:
            where.setdefault(net, {}).setdefault(index, []).append(x)
    joined = [net for net in sorted(where) if len(where[net]) > 1]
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
            xs = [x for points in where[net].values() for x in points]
            add(net, -1 if sum(xs) < 0 else 1)
    return trunks, max(-sides[-1], sides[1])


# side clusters: lo coupling, rt and the local vb decoupling


def stack_caps(caps, right, top):
    """places the MIM units in a column below top with their right edges at right; returns the plates' box"""
    for cap in caps:
        area = cap.bbox()
        cap.x, cap.y = right - area.right, top - cap.plate.top
        top = cap.y + area.bottom - 1200 - (area.top - cap.plate.top)
    column = pya.Box()
    for cap in caps:
        column += cap.plate.transformed(pya.Trans(cap.x, cap.y))
    return column


class Cluster:
    """The lo coupling of one pair at the array's edge, drawn for the left side and mirrored for the right."""

    def __init__(self, layout, devices, caps, rt, decaps, side):
        self.side = side
        self.caps = [cap_part(layout, devices[name]) for name in caps]
        self.decaps = [cap_part(layout, devices[name]) for name in decaps]
        self.rt = res_part(layout, devices[rt], turned=True, pins=False)

    def place(self, inner, lo_bottom, vb_top, bus):
        """inner: x of the column's inner M5 edge on the left side; lo_bottom: bottom of the lo bus."""
        self.shapes = Part('cluster')
        column = self.column = stack_caps(self.caps, inner, lo_bottom - 1000)
        shapes = self.shapes

        # top plates joined and tied to the lo base bus, bottom plates out to the lo bus
        shapes.add('topmetal1', box(column.left + 10000, column.bottom + 1000, column.right - 10000, column.top - 1000))
        shapes.add('metal5', box(column.left + 10000, column.bottom, column.right - 10000, column.top))
        tab = box(column.left + 10000, column.top, column.right - 10000, column.top + 6000)
        shapes.add('metal5', tab)
        self.lo_tab = box(tab.left, column.top + 2400, tab.right, tab.top)
        shapes.add('topmetal1', self.lo_tab)
        shapes.vias('topvia1', self.lo_tab)
        self.base_plate = box(column.left + 1000, column.bottom + 1000, column.right - 1000, column.top - 1000)

        # rt beside the column at the level of the base bus, its vb end to the left
        rt = self.rt
        ends = dict(rt.ends)
        lo_net = [net for net, _ in rt.ends if net != 'VB'][0]
        lo_bar, vb_bar = ends[lo_net], ends['VB']
        rt.x = column.left - 600 - 1500 - (lo_bar.right + 3500)
        rt.y = bus.center().y - lo_bar.center().y
        move = pya.Trans(rt.x, rt.y)
        lo_bar, vb_bar = lo_bar.transformed(move), vb_bar.transformed(move)
        lo_pad = box(lo_bar.left, lo_bar.bottom, lo_bar.right + 3500, lo_bar.top)
        vb_pad = box(vb_bar.left - 3500, vb_bar.bottom, vb_bar.right, vb_bar.top)
        for pad, inward in ((lo_pad, 1), (vb_pad, -1)):
            shapes.stack(pad, 'metal1', 'metal5')
            if inward > 0:
                top_metal = box(pad.left + 1300, pad.bottom, column.left + 2000, pad.top)
                shapes.vias('topvia1', box(pad.left + 1300, pad.bottom, pad.right + 320, pad.top))
            else:
                top_metal = box(pad.left - 3000, pad.bottom, pad.right - 1300, pad.top)
                shapes.vias('topvia1', box(pad.left - 320, pad.bottom, pad.right - 1300, pad.top))
            shapes.add('topmetal1', top_metal)
        self.rt_pads = (lo_pad, vb_pad)

        # decoupling column at the vb end of rt, its top plate up into the vb bus
        decaps = self.decap_column = stack_caps(self.decaps, vb_pad.left - 1500, vb_top - 1000)
        shapes.add('topmetal1', box(decaps.left + 1000, decaps.bottom + 1000, decaps.right - 1000, vb_top))
        shapes.add('topmetal1', box(decaps.right - 3000, vb_pad.bottom, vb_pad.left, vb_pad.top))
        self.ground = box(decaps.center().x - 10000, decaps.bottom - 600, decaps.center().x + 10000, decaps.top)
        shapes.add('metal5', self.ground)
        self.left = decaps.left - 600

    def parts(self):
        return self.caps + self.decaps + [self.rt, self.shapes]

    def draw(self, block):
        for part in self.parts():
            if self.side > 0:
                part.x, part.mirror = -part.x, True
            block.draw(part)
            if self.side > 0:
                part.x, part.mirror = -part.x, False

    def flip(self, area):
        if self.side > 0:
            return box(-area.right, area.bottom, -area.left, area.top)
        return area


# top level

def build(netlist_path, out_path):
    ports, devices = read_netlist(netlist_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    block = Block(layout, layout.create_cell('bhmix'))
    used = set()

    def use(*names):
        for name in names:
            if name is not None:
                if name not in devices:
                    raise ValueError(f'the floorplan names {name}, which the netlist lacks')
                used.add(name)

    # pair array and its buses
    array = Array(layout, devices)
    used.update(unit.name for unit in array.units)
    y = array.top + 600
    buses = {}
    for net in ('OUTP', 'OUTN'):
        buses[net] = box(array.left, y, array.right, y + ARRAY_BUS)
        y += ARRAY_BUS + 600
    collector_top = y
    y = array.bottom - 600
    for net in ('EA', 'EB'):
        buses[net] = box(array.left, y - ARRAY_BUS, array.right, y)
        y -= ARRAY_BUS + 600
    emitter_bottom = y
    ring_inner = box(columns()[0][0] - 3350 - 1500, emitter_bottom - 900, columns()[-1][0] + 3350 + 1500,
                     collector_top + 900)
    ring = ring_inner.enlarged(RING_WIDTH, RING_WIDTH)
    buses['band_top'] = collector_top
    buses['band_bottom'] = emitter_bottom

    # base buses on TopMetal2, lo above the array and rf below
    y = ring.top + 3000
    for net in ('LOA', 'LOB'):
        buses[net] = box(array.left, y, array.right, y + INPUT_BUS)
        y += INPUT_BUS + 5000
    lo_bottom = y
    lo_top = y + LO_BUS
    vb_bottom = lo_top + 3000
    vb_top = vb_bottom + VB_BUS
    y = ring.bottom - 3000
    for net in ('RFP', 'RFN'):
        buses[net] = box(array.left, y - INPUT_BUS, array.right, y)
        y -= INPUT_BUS + 5000
    rf_bottom = y + 5000

    # lo coupling clusters
    caps = sorted((name for name in devices if devices[name]['model'] == 'cap_cmim'))
    decaps = [name for name in caps if name.startswith('xcvb_')]
    if len(decaps) % 2:
        raise ValueError('the vb decoupling must split evenly between the two rt ends')
    half = len(decaps) // 2
    clusters = [Cluster(layout, devices, [n for n in caps if n.startswith('xca_')], 'xrta', decaps[:half], -1),
                Cluster(layout, devices, [n for n in caps if n.startswith('xcb_')], 'xrtb', decaps[half:], 1)]
    for cluster in clusters:
        bus = buses['LOA']
        cluster.place(ring.left - 4000, lo_bottom, vb_top, bus)
        use(*(part.name for part in cluster.caps + cluster.decaps), cluster.rt.name)
    left_cluster = clusters[0]
    buses['LOA'] = box(left_cluster.column.left + 1000, buses['LOA'].bottom, array.right, buses['LOA'].top)
    buses['LOB'] = box(array.left, buses['LOB'].bottom, -left_cluster.column.left - 1000, buses['LOB'].top)
    buses['LO'] = box(left_cluster.lo_tab.left, lo_bottom, -left_cluster.lo_tab.left, lo_top)
    buses['VB'] = box(left_cluster.decap_column.left + 1000, vb_bottom, -left_cluster.decap_column.left - 1000, vb_top)

    # bias rows
    def nmos_maker(item):
        if isinstance(item, tuple):
            use(*item)
            return leg_part(layout, devices[item[0]], devices[item[1]])
        use(item)
        return make(layout, devices, item)

    def pmos_maker(item):
        if isinstance(item, tuple) and len(item) == 3:
            use(*item)
            return bleeder_cell(layout, devices, *item)
        return nmos_maker(item)

    nmos = build_row(layout, devices, NMOS_LEFT, TAILS, NMOS_RIGHT, nmos_maker)
    pmos = build_row(layout, devices, PMOS_LEFT, BLEEDERS, PMOS_RIGHT, pmos_maker, gap=3000)
    resistors = build_row(layout, devices, [], RESISTORS, [], nmos_maker)
    for part in pmos:
        part.flip = True
    tails = {part.name: part for part in nmos if part.name in ('xmta', 'xmtb')}
    bleeders = {part.name: part for part in pmos if part.name in ('xmbp', 'xmbn')}
    for part in list(tails.values()) + list(bleeders.values()):
        part.pins = [pin for pin in part.pins if pin[0] not in ('EA', 'EB', 'OUTP', 'OUTN')]
    missing = [name for name in devices if name not in used]
    if missing:
        raise ValueError(f'no place for {", ".join(missing)}')

    # taps where the channels meet the custom wiring
    rf_tap = columns()[0][0] - 1850
    buses['RFP'] = box(rf_tap - 2500, buses['RFP'].bottom, array.right, buses['RFP'].top)
    buses['RFN'] = box(array.left, buses['RFN'].bottom, -rf_tap + 2500, buses['RFN'].top)

    def xs(parts):
        return [(net, point.x) for part in parts for net, point in part.placed_pins()]

    def free(pins, wanted):
        for step in range(200):
            for x in (wanted - step * 100, wanted + step * 100):
                if all(abs(x - other) > 1500 for _, other in pins):
                    return x
        raise ValueError(f'no free place for a tap near {wanted}')

    ring_taps = [-12 * UNIT_PITCH, 12 * UNIT_PITCH]
    nmos_taps = [('RFP', rf_tap), ('RFN', -rf_tap)] + [('VSS', free(xs(nmos), x)) for x in ring_taps]
    pmos_taps = [('VB', free(xs(pmos), 0))] + [('VSS', free(xs(pmos), x)) for x in ring_taps]

    channels = [xs(resistors), xs(nmos) + nmos_taps, xs(pmos) + pmos_taps]
    extent = max(max(abs(part.placed_box().left), abs(part.placed_box().right)) for part in nmos + pmos + resistors)
    edge = max(extent, -left_cluster.left, -ring.left) + 3000
    trunks, outer = plan_trunks(channels, edge)
    plans = [plan_channel(pins, trunks) for pins in channels]

    # rows from the bottom: vss bus, resistor row, nmos row, rf buses, core, lo buses, vb, pmos row, vdd bus
    nmos_channel = rf_bottom - 3000 - plans[1]['height']
    nmos_height = max(part.bbox().height() for part in nmos)
    nmos_bottom = nmos_channel - 700 - nmos_height
    for part in nmos:
        part.y = nmos_bottom - part.bbox().bottom
    resistor_channel = nmos_bottom - 3000 - plans[0]['height']
    resistor_height = max(part.bbox().height() for part in resistors)
    resistor_bottom = resistor_channel - 700 - resistor_height
    for part in resistors:
        part.y = resistor_bottom - part.bbox().bottom
    vss = box(-outer - 2000, resistor_bottom - 1500 - SUPPLY_BUS, outer + 2000, resistor_bottom - 1500)
    pmos_channel = vb_top + 3000
    pmos_bottom = pmos_channel + plans[2]['height'] + 700
    for part in pmos:
        part.y = pmos_bottom + part.bbox().top
    pmos_top = max(part.placed_box().top for part in pmos)
    vdd = box(-outer - 2000, pmos_top + 1500, outer + 2000, pmos_top + 1500 + SUPPLY_BUS)

    # draw
    for part in nmos + pmos + resistors:
        block.draw(part)
    for cluster in clusters:
        cluster.draw(block)
    array.draw(block, buses, ring_inner)
    guard_ring(block, ring_inner)
    segments = {}
    tap_points = [
        [],
        [(net, pya.Point(x, nmos_channel + plans[1]['height'] + 1000)) for net, x in nmos_taps],
        [(net, pya.Point(x, pmos_channel - 1000)) for net, x in pmos_taps],
    ]
    for index, (plan, parts, bottom) in enumerate(zip(plans, (resistors, nmos, pmos),
                                                      (resistor_channel, nmos_channel, pmos_channel))):
        pins = [pin for part in parts for pin in part.placed_pins()] + tap_points[index]
        draw_channel(block, plan, pins, trunks, bottom, segments)
    for net, group in trunks.items():
        for x, width, levels in group:
            low, high = min(levels) - 600, max(levels) + 600
            if net == 'VSS':
                low = vss.bottom
            if net == 'VDD':
                high = vdd.top
            block.rect('metal4', x - width // 2, low, x + width // 2, high)

    # supply buses, the layers joined in short blocks of cuts
    for bus in (vss, vdd):
        block.stack(bus, 'metal2', 'metal5', skip=('metal2', 'metal3', 'metal4'))
        for x in range(bus.left + 2000, bus.right - 4000, 20000):
            block.stack(box(x, bus.bottom, x + 3000, bus.top), 'metal2', 'metal5')

    # array buses
    for net in ('OUTP', 'OUTN', 'EA', 'EB'):
        block.add('metal3', buses[net])
    for net in ('LOA', 'LOB', 'RFP', 'RFN', 'LO'):
        block.add('topmetal2', buses[net])
    block.add('topmetal1', buses['VB'])

    # lo clusters onto the base buses, the lo bus and the vb bus
    for cluster in clusters:
        plate = cluster.flip(cluster.base_plate)
        net = 'LOA' if cluster.side < 0 else 'LOB'
        block.vias('topvia2', plate & buses[net])
        block.vias('topvia2', cluster.flip(cluster.lo_tab))
        block.add('metal5', box(cluster.flip(cluster.ground).left, vss.bottom, cluster.flip(cluster.ground).right,
                                cluster.flip(cluster.ground).top))

    # rf taps from the channel up to the rf buses, vb tap down to the vb bus, ring taps
    for net, point in tap_points[1]:
        if net in ('RFP', 'RFN'):
            bus = buses[net]
            block.rect('metal2', point.x - 145, point.y - 145, point.x + 145, bus.top)
            block.stack(box(point.x - 1500, bus.bottom + 1000, point.x + 1500, bus.top - 1000), 'metal2',
                        'topmetal2')
        else:
            block.rect('metal2', point.x - 145, point.y - 145, point.x + 145, ring.bottom + RING_WIDTH // 2 + 145)
            block.via1(point.x, ring.bottom + RING_WIDTH // 2)
    for net, point in tap_points[2]:
        if net == 'VB':
            block.rect('metal2', point.x - 145, buses['VB'].bottom, point.x + 145, point.y + 145)
            block.stack(box(point.x - 1500, buses['VB'].bottom + 1000, point.x + 1500, buses['VB'].top - 1000),
                        'metal2', 'topmetal1')
        else:
            block.rect('metal2', point.x - 145, ring.top - RING_WIDTH // 2 - 145, point.x + 145, point.y + 145)
            block.via1(point.x, ring.top - RING_WIDTH // 2)

    # tails: drain up to the emitter bus, source resistor down to the vss bus
    for name, part in tails.items():
        trans = part.trans()
        drain = part.drain.transformed(trans)
        net = devices[name]['nets'][0]
        x = array.slot(drain.center().x, 'emitter')
        strap = box(x - STRAP // 2, drain.bottom, x + STRAP // 2, buses[net].top)
        if strap.left < drain.left or strap.right > drain.right:
            raise ValueError(f'{name}: the emitter strap at {x} misses the drain bus {drain}')
        block.add('metal2', strap)
        block.vias('via2', strap & buses[net])

    # the resistor ends drop to the vss bus on Metal4 below the row, clear of the resistor row's stubs
    for part in nmos:
        if hasattr(part, 'ground'):
            ground = part.ground.transformed(part.trans())
            step = box(ground.left, nmos_bottom - 2000, ground.right, nmos_bottom - 500)
            block.add('metal2', box(ground.left, step.bottom, ground.right, ground.top))
            block.stack(step, 'metal2', 'metal4')
            block.add('metal4', box(ground.left, vss.top - 1000, ground.right, step.top))

    # bleeders: drain down to the collector bus, resistors up to the vdd bus
    for name, part in bleeders.items():
        trans = part.trans()
        drain = part.drain.transformed(trans)
        net = devices[name]['nets'][0]
        x = array.slot(drain.center().x, 'collector')
        strap = box(x - STRAP // 2, buses[net].bottom, x + STRAP // 2, drain.top)
        if strap.left < drain.left or strap.right > drain.right:
            raise ValueError(f'{name}: the collector strap at {x} misses the drain bus {drain}')
        block.add('metal2', strap)
        block.vias('via2', strap & buses[net])
    for part in pmos:
        for attribute in ('ground', 'load_ground'):
            if hasattr(part, attribute):
                ground = getattr(part, attribute).transformed(part.trans())
                block.add('metal2', box(ground.left, ground.bottom, ground.right, vdd.bottom + 1000))

    # ports on pin and text layers, since Magic reads the one and the kit's LVS deck the other
    def middle(area, width=2000):
        return box(area.center().x - width // 2, area.bottom, area.center().x + width // 2, area.top)

    port_shapes = {
        'VDD': ('metal3', middle(vdd)), 'VSS': ('metal3', middle(vss)), 'LO': ('topmetal2', middle(buses['LO'])),
        'RFP': ('topmetal2', box(buses['RFP'].left, buses['RFP'].bottom, buses['RFP'].left + 2000, buses['RFP'].top)),
        'RFN': ('topmetal2', box(buses['RFN'].right - 2000, buses['RFN'].bottom, buses['RFN'].right, buses['RFN'].top)),
        'OUTP': ('metal3', middle(buses['OUTP'])), 'OUTN': ('metal3', middle(buses['OUTN'])),
    }
    for net in ports:
        if net not in port_shapes:
            raise ValueError(f'the port {net} has no shape to carry its label')
        layer, area = port_shapes[net]
        block.text(net, layer, area, True)

    probed = {
        'VB': ('topmetal1', middle(buses['VB'])), 'LOA': ('topmetal2', middle(buses['LOA'])),
        'LOB': ('topmetal2', middle(buses['LOB'])), 'EA': ('metal3', middle(buses['EA'])),
        'EB': ('metal3', middle(buses['EB'])),
    }
    for part in nmos + pmos:
        if hasattr(part, 'strap'):
            probed.setdefault(part.source_net, ('metal2', part.strap.transformed(part.trans())))
    nets = {net for device in devices.values() for net in device['nets']}
    for net in PROBED_NETS:
        if net not in nets:
            continue
        if net in probed:
            layer, area = probed[net]
        elif net in segments:
            layer, area = 'metal3', max(segments[net], key=lambda segment: segment.width())
        else:
            raise ValueError(f'the probed net {net} has no shape to carry its label')
        block.text(net, layer, area, False)
    off_grid = off_grid_layers(layout, block.top)
    if off_grid:
        raise ValueError(f'shapes off the 5 nm grid on {", ".join(off_grid)}')
    layout.write(out_path)


def off_grid_layers(layout, top):
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            if polygon is not None and any(point.x % 5 or point.y % 5 for point in polygon.each_point_hull()):
                found.append(str(layout.get_info(index)))
                break
    return found


# a netlist or floorplan that cannot be drawn ends the run in one line, without KLayout's stack
try:
    build(netlist, out)  # noqa: F821
except ValueError as error:
    sys.stderr.write(f'layout/bhmix.py: {error}\n')
    sys.exit(1)

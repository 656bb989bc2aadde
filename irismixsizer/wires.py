import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

import klayout.db as db

from . import reduce

# target sheet resistance in ohm per square, SG13G2 Process Specification, section 2.13
CONDUCTORS = {
    'Metal1': ((8, 0), 0.110),
    'Metal2': ((10, 0), 0.088),
    'Metal3': ((30, 0), 0.088),
    'Metal4': ((50, 0), 0.088),
    'Metal5': ((67, 0), 0.088),
    'TopMetal1': ((126, 0), 0.018),
    'TopMetal2': ((134, 0), 0.011),
}

# target resistance of one via in ohm (Process Specification, section 2.14) and the one width in um
# that the layout rules allow for it (SG13G2 Layout Rules, V1.a, Vn.a, TV1.a, TV2.a)
VIAS = {
    'Via1': ((19, 0), 'Metal1', 'Metal2', 9.0, 0.19),
    'Via2': ((29, 0), 'Metal2', 'Metal3', 9.0, 0.19),
    'Via3': ((49, 0), 'Metal3', 'Metal4', 9.0, 0.19),
    'Via4': ((66, 0), 'Metal4', 'Metal5', 9.0, 0.19),
    'TopVia1': ((125, 0), 'Metal5', 'TopMetal1', 2.2, 0.42),
    'TopVia2': ((133, 0), 'TopMetal1', 'TopMetal2', 1.1, 0.90),
}

PIN, TEXT = 2, 25
DEVICE_TEXT = (63, 0)
REQUIRED = ['Metal1', 'Via1', 'Metal2']
CELL = 0.5
DEVICE_CELL = re.compile(r'(npn13G2|rppd|nmos)(\$\d+)?')
ROLES = {'C': 'collector', 'B': 'base', 'E': 'emitter'}

# net, where the path starts, the HBT terminal where it ends
NETS = [
    ('LOA', 'rppd', 'B'), ('LOB', 'rppd', 'B'),
    ('RFP', 'port', 'B'), ('RFN', 'port', 'B'),
    ('EA', 'nmos', 'E'), ('EB', 'nmos', 'E'),
    ('OUTP', 'rppd', 'C'), ('OUTN', 'rppd', 'C'),
]
SOURCES = {'rppd': 'rppd end', 'nmos': 'nmos drain', 'port': 'port label'}


class WireError(Exception):
    pass


@dataclass
class Terminal:
    kind: str
    role: str
    layer: str
    polygons: list
    where: db.Point
    net: int = None


@dataclass
class Result:
    net: str
    ohm: float
    targets: int
    sources: int
    worst: str
    best: float


def microns(point, dbu):
    return f'({point.x * dbu:.2f}, {point.y * dbu:.2f}) um'


def inner_point(polygon):
    if polygon.is_box():
        return polygon.bbox().center()
    return next(iter(polygon.decompose_trapezoids())).bbox().center()


def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise WireError(f'cannot read {path}: {message}')
    tops = [cell for cell in layout.top_cells()]
    if not tops:
        raise WireError(f'{path} holds no cell')
    if len(tops) > 1:
        names = ', '.join(sorted(cell.name for cell in tops))
        raise WireError(f'{path} has {len(tops)} top cells ({names}), expected one')
    return layout, tops[0]


def layer_index(layout, spec):
    return layout.find_layer(spec[0], spec[1])


def check_layers(layout, top):
    for name in REQUIRED:
        spec = CONDUCTORS[name][0] if name in CONDUCTORS else VIAS[name][0]
        index = layer_index(layout, spec)
        if index is None or top.begin_shapes_rec(index).at_end():
            raise WireError(f'the layout has no {name} ({spec[0]}/{spec[1]})')


def check_vias(layout, top, dbu):
    for name, (spec, _, _, _, width) in VIAS.items():
        index = layer_index(layout, spec)
        if index is None:
            continue
        size = int(round(width / dbu))
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != size or box.height() != size:
                raise WireError(f'{name} at {microns(box.center(), dbu)} is {box.width() * dbu:.3f} x '
                                f'{box.height() * dbu:.3f} um; the kit gives a resistance for {width} um vias only')


def device_terminals(layout, top):
    """Pins of the kit's npn13G2, rppd and nmos cells, in top-cell coordinates."""
    kinds = {}
    for cell in layout.each_cell():
        match = DEVICE_CELL.fullmatch(cell.name)
        if match:
            kinds[cell.cell_index()] = match.group(1)
    if not kinds:
        return []

    # shapes are gathered for the outermost device instance on their path, also from its subcells
    instances = {}
    for spec in (CONDUCTORS['Metal1'][0], (8, PIN), (10, PIN), DEVICE_TEXT):
        index = layer_index(layout, spec)
        if index is None:
            continue
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            key = []
            for element in iterator.path():
                key.append((element.cell_inst().cell_index, str(element.specific_cplx_trans())))
                if element.cell_inst().cell_index in kinds:
                    entry = instances.setdefault(tuple(key), {'kind': kinds[element.cell_inst().cell_index]})
                    shape = iterator.shape()
                    if shape.is_text():
                        text = shape.text.transformed(iterator.trans())
                        placed = (text.string, db.Point(text.x, text.y))
                    else:
                        placed = shape.polygon.transformed(iterator.trans())
                    entry.setdefault(spec, []).append(placed)
                    break
            iterator.next()

    terminals = []
    for entry in instances.values():
        kind = entry['kind']
        if kind == 'npn13G2':
            letters = [item for item in entry.get(DEVICE_TEXT, []) if isinstance(item, tuple)]
            for spec, layer in (((8, PIN), 'Metal1'), ((10, PIN), 'Metal2')):
                for polygon in entry.get(spec, []):
                    role = [text for text, point in letters if text in ROLES and polygon.inside(point)]
                    if len(role) != 1:
                        raise WireError(f'npn13G2 pin on {layer} at {microns(polygon.bbox().center(), layout.dbu)} '
                                        f'carries {len(role)} of the C, B, E texts, expected one')
                    terminals.append(Terminal('npn13G2', role[0], layer, [polygon], polygon.bbox().center()))
        elif kind == 'rppd':
            for polygon in entry.get((8, PIN), []):
                terminals.append(Terminal('rppd', 'end', 'Metal1', [polygon], polygon.bbox().center()))
        else:
            for polygon in db.Region(entry.get(CONDUCTORS['Metal1'][0], [])).merged().each():
                terminals.append(Terminal('nmos', 'sd', 'Metal1', [polygon], polygon.bbox().center()))
    return terminals


def labels(layout, top):
    """Texts of the top cell on the metal layers, with the pin shape under each where there is one."""
    found = {}
    numbers = {spec[0]: name for name, (spec, _) in CONDUCTORS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in numbers or info.datatype not in (0, PIN, TEXT):
            continue
        layer = numbers[info.layer]
        pins = layer_index(layout, (info.layer, PIN))
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            polygons = []
            if pins is not None:
                polygons = [pin.polygon for pin in top.shapes(pins).each_touching(db.Box(point, point))
                            if pin.is_polygon() or pin.is_box() or pin.is_path()]
            found.setdefault(shape.text_string, []).append(Terminal('port', 'label', layer, polygons, point))
    return found


class Connectivity:
    def __init__(self, layout, top):
        self.flat = db.Layout()
        self.flat.dbu = layout.dbu
        cell = self.flat.create_cell('flat')
        self.indexes = {}
        for name, spec in [(name, value[0]) for name, value in CONDUCTORS.items()] + \
                          [(name, value[0]) for name, value in VIAS.items()]:
            target = self.flat.layer(*spec)
            source = layer_index(layout, spec)
            if source is not None:
                cell.shapes(target).insert(db.Region(top.begin_shapes_rec(source)))
            self.indexes[name] = target
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, cell, []))
        self.regions = {name: self.l2n.make_layer(index, name) for name, index in self.indexes.items()}
        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        for name, (_, bottom, upper, _, _) in VIAS.items():
            self.l2n.connect(self.regions[name])
            self.l2n.connect(self.regions[bottom], self.regions[name])
            self.l2n.connect(self.regions[name], self.regions[upper])
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.regions[layer], point)

    def shapes(self, net):
        return {name: self.l2n.shapes_of_net(net, self.regions[name], True).merged()
                for name in self.regions}


class Grid:
    """One piece of metal cut into rectangles on a tensor grid, refined to at most CELL."""

    def __init__(self, polygon, cuts, dbu, name):
        if not polygon.is_rectilinear():
            raise WireError(f'{name} at {microns(polygon.bbox().center(), dbu)} is not rectilinear; the check '
                            f'handles Manhattan shapes only')
        rectangles = [part.bbox() for part in db.Region(polygon).decompose_trapezoids_to_region().each()]
        self.box = polygon.bbox()
        cuts = [cut & self.box for cut in cuts if cut.overlaps(self.box)]
        xs = {edge for box in rectangles + cuts for edge in (box.left, box.right)}
        ys = {edge for box in rectangles + cuts for edge in (box.bottom, box.top)}
        step = int(round(CELL / dbu))
        self.x = refine(sorted(xs), step)
        self.y = refine(sorted(ys), step)
        self.dx = np.diff(self.x).astype(float)
        self.dy = np.diff(self.y).astype(float)
        self.metal = np.zeros((len(self.dx), len(self.dy)), dtype=bool)
        self.port = np.zeros_like(self.metal)
        for box in rectangles:
            columns, rows = self.span(box)
            self.metal[columns, rows] = True

    def span(self, box):
        box = box & self.box
        return (slice(np.searchsorted(self.x, box.left), np.searchsorted(self.x, box.right)),
                slice(np.searchsorted(self.y, box.bottom), np.searchsorted(self.y, box.top)))

    def cells(self, box, port=False):
        """Metal cells inside the box, with their areas; a port's cells are marked as such."""
        if not box.overlaps(self.box):
            return np.array([], dtype=np.int64), np.array([])
        columns, rows = self.span(box)
        inside = self.metal[columns, rows]
        if port:
            self.port[columns, rows] |= inside
        area = np.outer(self.dx[columns], self.dy[rows])
        ids = self.ids[columns, rows]
        return ids[inside], area[inside]

    def cell_at(self, point):
        column = np.searchsorted(self.x, point.x, side='right') - 1
        row = np.searchsorted(self.y, point.y, side='right') - 1
        if 0 <= column < len(self.dx) and 0 <= row < len(self.dy) and self.metal[column, row]:
            self.port[column, row] = True
            return np.array([self.ids[column, row]])
        return np.array([], dtype=np.int64)

    def number(self, first):
        self.ids = np.full(self.metal.shape, -1, dtype=np.int64)
        count = int(self.metal.sum())
        self.ids[self.metal] = np.arange(first, first + count)
        return first + count

    def conductances(self, sheet):
        """Two-point flux between neighbouring metal cells; a terminal's cells count no length."""
        half_x = np.where(self.port, 0.0, self.dx[:, None] / 2)
        half_y = np.where(self.port, 0.0, self.dy[None, :] / 2)
        pairs = []
        columns, rows = np.nonzero(self.metal[:-1, :] & self.metal[1:, :])
        pairs.append((self.ids[columns, rows], self.ids[columns + 1, rows], self.dy[rows] / sheet,
                      half_x[columns, rows] + half_x[columns + 1, rows]))
        columns, rows = np.nonzero(self.metal[:, :-1] & self.metal[:, 1:])
        pairs.append((self.ids[columns, rows], self.ids[columns, rows + 1], self.dx[columns] / sheet,
                      half_y[columns, rows] + half_y[columns, rows + 1]))
        return pairs


class Layer:
    """The grids of one conductor layer of a net, one for each piece of merged metal."""

    def __init__(self, name, region, cuts, dbu):
        self.grids = [Grid(polygon, cuts, dbu, name) for polygon in region.each()]

    def number(self, first):
        for grid in self.grids:
            first = grid.number(first)
        return first

    def cells(self, box, port=False):
        found = [grid.cells(box, port) for grid in self.grids]
        return np.concatenate([ids for ids, _ in found]), np.concatenate([areas for _, areas in found])

    def cell_at(self, point):
        return np.concatenate([grid.cell_at(point) for grid in self.grids])

    def conductances(self, sheet):
        return [pair for grid in self.grids for pair in grid.conductances(sheet)]


def refine(edges, step):
    lines = [edges[0]]
    for edge in edges[1:]:
        count = -(-(edge - lines[-1]) // step)
        start = lines[-1]
        lines += [start + (edge - start) * k // count for k in range(1, count)] + [edge]
    return np.array(lines, dtype=np.int64)


def port_boxes(terminal, dbu):
    boxes = []
    for polygon in terminal.polygons:
        if polygon.is_box():
            boxes.append(polygon.bbox())
        elif polygon.is_rectilinear():
            boxes += [part.bbox() for part in db.Region(polygon).decompose_trapezoids_to_region().each()]
        else:
            raise WireError(f'the {describe(terminal)} pin at {microns(terminal.where, dbu)} is not rectilinear')
    return boxes


def path_resistance(shapes, source, targets, dbu):
    """Resistance from the source, one node, to each target, with the other targets left open."""
    terminals = [source] + targets
    vias = {name: [polygon.bbox() for polygon in shapes[name].each()] for name in VIAS}
    grids, first = {}, 0
    for name, (_, sheet) in CONDUCTORS.items():
        if shapes[name].is_empty():
            continue
        cuts = [box for via, (_, bottom, upper, _, _) in VIAS.items() if name in (bottom, upper) for box in vias[via]]
        cuts += [box for terminal in terminals if terminal.layer == name for box in port_boxes(terminal, dbu)]
        grids[name] = Layer(name, shapes[name], cuts, dbu)
        first = grids[name].number(first)

    # the cells of a terminal are one node
    nodes = first + sum(len(vias[name]) for name in VIAS)
    merged = np.arange(nodes) + len(terminals)
    for number, terminal in enumerate(terminals):
        grid = grids.get(terminal.layer)
        found = []
        if grid is not None:
            boxes = port_boxes(terminal, dbu)
            found = [grid.cells(box, port=True)[0] for box in boxes] if boxes else [grid.cell_at(terminal.where)]
        found = np.concatenate(found) if found else np.array([], dtype=int)
        if not len(found):
            raise WireError(f'the {describe(terminal)} at {microns(terminal.where, dbu)} lies off its net')
        if np.any(merged[found] < len(terminals)):
            raise WireError(f'the {describe(terminal)} at {microns(terminal.where, dbu)} overlaps another terminal')
        merged[found] = number

    a, b, g = [], [], []
    for name, grid in grids.items():
        for left, right, width, length in grid.conductances(CONDUCTORS[name][1]):
            joined = length == 0
            if np.any(merged[left[joined]] != merged[right[joined]]):
                raise WireError(f'two terminals touch on {name}')
            a.append(left[~joined])
            b.append(right[~joined])
            g.append(width[~joined] / length[~joined])

    # a via is two halves of its resistance to a node of its own, shared over the cells it covers
    node = first
    for name, (_, bottom, upper, ohm, _) in VIAS.items():
        for box in vias[name]:
            area = float(box.area())
            for layer in (bottom, upper):
                if layer in grids:
                    ids, areas = grids[layer].cells(box)
                    a.append(ids)
                    b.append(np.full(len(ids), node))
                    g.append(areas / area * 2.0 / ohm)
            node += 1

    a, b, g = merged[np.concatenate(a)], merged[np.concatenate(b)], np.concatenate(g)
    keep = a != b
    a, b, g = a[keep], b[keep], g[keep]
    size = nodes + len(terminals)
    laplacian = coo_matrix((np.concatenate([g, g, -g, -g]),
                            (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                           shape=(size, size)).tocsc()

    _, component = connected_components(laplacian != 0, directed=False)
    for number, terminal in enumerate(targets, 1):
        if component[number] != component[0]:
            raise WireError(f'open: the {describe(terminal)} at {microns(terminal.where, dbu)} has no path to '
                            f'the {describe(source)}')

    # source grounded, unit current into each target in turn
    keep = np.flatnonzero(component == component[0])[1:]
    solver = splu(laplacian[keep][:, keep].tocsc())
    position = np.full(size, -1)
    position[keep] = np.arange(len(keep))
    ohms = []
    for number in range(1, len(targets) + 1):
        unit = np.zeros(len(keep))
        unit[position[number]] = 1.0
        ohms.append(float(solver.solve(unit)[position[number]]))
    return np.array(ohms)


def describe(terminal):
    if terminal.kind == 'npn13G2':
        return f'npn13G2 {ROLES[terminal.role]}'
    return SOURCES.get(terminal.kind, terminal.kind)


def assign_nets(connectivity, terminals, labelled, dbu):
    for terminal in terminals:
        found = connectivity.net_at(terminal.layer, inner_point(terminal.polygons[0]))
        if found is None:
            raise WireError(f'the {describe(terminal)} pin at {microns(terminal.where, dbu)} has no '
                            f'{terminal.layer} under it')
        terminal.net = found.cluster_id
    for texts in labelled.values():
        for text in texts:
            found = connectivity.net_at(text.layer, text.where)
            text.net = found.cluster_id if found is not None else None


def check_open_pins(terminals, labelled, roles, dbu):
    """An npn13G2 pin must share its metal with a label, another kind of device or another kind of pin."""
    anchors = {}
    for terminal in terminals:
        anchors.setdefault(terminal.net, set()).add(terminal.role if terminal.kind == 'npn13G2' else terminal.kind)
    for texts in labelled.values():
        for text in texts:
            anchors.setdefault(text.net, set()).add('label')
    for terminal in terminals:
        if terminal.kind == 'npn13G2' and terminal.role in roles and anchors[terminal.net] == {terminal.role}:
            raise WireError(f'open: the {describe(terminal)} at {microns(terminal.where, dbu)} is wired to '
                            f'no label and no other device')


def check_net(connectivity, terminals, labelled, net, start, role, dbu):
    texts = labelled.get(net, [])
    if not texts:
        raise WireError(f'no label {net} in the top cell')
    for text in texts:
        if text.net is None:
            raise WireError(f'the label {net} at {microns(text.where, dbu)} on {text.layer} touches no metal')
    clusters = {text.net for text in texts}
    if len(clusters) > 1:
        raise WireError(f'the labels {net} sit on {len(clusters)} separate pieces of metal')
    cluster = clusters.pop()
    shapes = connectivity.shapes(connectivity.l2n.netlist().top_circuits()[0].net_by_cluster_id(cluster))

    if start == 'port':
        pinned = [text for text in texts if text.polygons]
        if pinned:
            pinned = [text for text in pinned if text.layer == pinned[0].layer]
            polygons = list(db.Region([p for text in pinned for p in text.polygons]).merged().each())
            source = Terminal('port', 'label', pinned[0].layer, polygons, pinned[0].where)
        else:
            source = Terminal('port', 'label', texts[0].layer, [], texts[0].where)
        sources = 1
    else:
        found = [terminal for terminal in terminals if terminal.kind == start and terminal.net == cluster]
        if not found:
            raise WireError(f'no {SOURCES[start]} on the net {net}')
        source = Terminal(start, found[0].role, 'Metal1', [p for terminal in found for p in terminal.polygons],
                          found[0].where)
        sources = len(found)
    targets = [terminal for terminal in terminals
               if terminal.kind == 'npn13G2' and terminal.role == role and terminal.net == cluster]
    if not targets:
        raise WireError(f'no npn13G2 {ROLES[role]} on the net {net}')

    ohms = path_resistance(shapes, source, targets, dbu)
    if not np.all(np.isfinite(ohms)) or not np.all(ohms > 0):
        raise WireError(f'{net}: the network gave a resistance that is not positive')
    worst = int(np.argmax(ohms))
    return Result(net, float(ohms[worst]), len(targets), sources, microns(targets[worst].where, dbu),
                  float(ohms.min()))


def netlist_counts(path, cell):
    """npn13G2 pins of each net in the cell's subcircuit, Magic's NET__n pieces counted with NET."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WireError(f'cannot read the netlist {path}: {error.strerror}')
    lines = []
    for raw in text.splitlines():
        line = raw.split('$')[0].strip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line and not line.startswith('*'):
            lines.append(line)
    counts, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == '.subckt':
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif head == '.ends':
            inside = False
        elif inside and head.startswith('x'):
            model = next((index for index, word in enumerate(words) if word.lower() == 'npn13g2'), None)
            if model is None or model < 4:
                continue
            params = dict(word.lower().split('=', 1) for word in words[model + 1:] if '=' in word)
            try:
                multiplier = int(float(params.get('m', '1')))
            except ValueError:
                raise WireError(f'the netlist {path} has an unread m= on {words[0]}')
            for role, node in zip('CBE', words[1:4]):
                net = re.sub(r'__\d+$', '', node).upper()
                counts[(net, role)] = counts.get((net, role), 0) + multiplier
    if not found:
        raise WireError(f'the netlist {path} has no subcircuit {cell}')
    return counts


def run(path, chosen, netlist=None):
    layout, top = read_gds(path)
    dbu = layout.dbu
    check_layers(layout, top)
    check_vias(layout, top, dbu)
    terminals = device_terminals(layout, top)
    if not any(terminal.kind == 'npn13G2' for terminal in terminals):
        raise WireError(f'{path} holds no npn13G2 cell')
    labelled = labels(layout, top)
    connectivity = Connectivity(layout, top)
    assign_nets(connectivity, terminals, labelled, dbu)
    check_open_pins(terminals, labelled, {role for net, _, role in NETS if net in chosen}, dbu)
    results = [check_net(connectivity, terminals, labelled, net, start, role, dbu)
               for net, start, role in NETS if net in chosen]
    if netlist is not None:
        counts = netlist_counts(netlist, top.name)
        for result, (net, _, role) in zip(results, [item for item in NETS if item[0] in chosen]):
            expected = counts.get((net, role), 0)
            if result.targets != expected:
                raise WireError(f'{net}: the GDS wires {result.targets} npn13G2 {ROLES[role]}s to the net, '
                                f'the netlist {netlist} {expected}')
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m irismixsizer.wires',
                                     description='worst wire resistance of the HBT nets of bhmix, from the GDS')
    parser.add_argument('gds')
    parser.add_argument('--nets', default=','.join(net for net, _, _ in NETS),
                        help='comma-separated nets to check (default: all eight)')
    parser.add_argument('--netlist', help='a netlist of the same cell, whose npn13G2 pins on each net the GDS '
                                          'must reach, one for one')
    parser.add_argument('--reduced', help='the reduced netlist that signoff simulates, whose first line must name '
                                           'this GDS by its sha256')
    parser.add_argument('-v', '--verbose', action='store_true', help='print where the worst target sits')
    args = parser.parse_args(argv)
    chosen = [net.strip().upper() for net in args.nets.split(',') if net.strip()]
    unknown = sorted(set(chosen) - {net for net, _, _ in NETS})
    if unknown or not chosen:
        print(f'wires: error: unknown net {", ".join(unknown) or "(none)"}', file=sys.stderr)
        return 2
    try:
        if args.reduced is not None:
            reduce.check_source(args.reduced, args.gds)
        results = run(args.gds, chosen, args.netlist)
    except (WireError, reduce.ReduceError) as error:
        print(f'wires: error: {error}', file=sys.stderr)
        return 1
    for result in results:
        name = result.net.lower()
        print(f'wire_{name}_ohm = {result.ohm:.4g}')
        print(f'wire_{name}_targets = {result.targets}')
        if args.verbose:
            print(f'# {result.net}: {result.sources} source pieces, nearest target {result.best:.4g} ohm, '
                  f'farthest at {result.worst}')
    return 0


if __name__ == '__main__':
    sys.exit(main())

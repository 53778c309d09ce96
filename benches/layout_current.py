# DC current flow in a drawn net

import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

# GDS layers of the kit
DRAWN = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
}
LABELLED = {"li": 67, "m1": 68, "m2": 69, "m3": 70, "m4": 71, "m5": 72}

# Conductors and the cuts between them, bottom up
CONDUCTORS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {"mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"),
        "via3": ("m3", "m4"), "via4": ("m4", "m5")}

# Sheet resistance in ohm/sq and cut resistance in ohm, from the kit's technology LEF
SHEET = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
CUT_RESISTANCE = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


class LayoutError(Exception):
    pass


# Ends of a path

@dataclass(frozen=True)
class Label:
    """Pin label of the top cell itself; its points are held at one potential.

    With near, only the pin of that name closest to the pin named near.
    """
    name: str
    near: str = ""


@dataclass(frozen=True)
class Point:
    """A point on a conductor, in um of the top cell."""
    layer: str
    x: float
    y: float


@dataclass(frozen=True)
class Fingers:
    """Source and drain strips of transistor fingers on the net, sharing the current by width."""
    kind: str = ""
    gate: object = None
    other: object = None


@dataclass(frozen=True)
class Heads:
    """Poly resistor heads on the net, sharing the current equally."""


@dataclass(frozen=True)
class Gates:
    """Gate contacts of the fingers gated by the net (sense points only, they carry no current)."""


@dataclass(frozen=True)
class Across:
    """The net on the far side of the fingers that touch another net, named for the report."""
    name: str
    net: object
    kind: str = ""
    gate: object = None


def describe(spec):
    if isinstance(spec, str):
        return spec
    if isinstance(spec, Across):
        return spec.name
    if isinstance(spec, Label):
        return f"label {spec.name}" + (f" nearest {spec.near}" if spec.near else "")
    if isinstance(spec, Point):
        return f"{spec.layer} at ({spec.x:g}, {spec.y:g})"
    if isinstance(spec, Fingers):
        words = [spec.kind or "finger"] + ["strips"]
        if spec.gate is not None:
            words.append(f"gated by {describe(spec.gate)}")
        if spec.other is not None:
            words.append(f"to {describe(spec.other)}")
        return " ".join(words)
    if isinstance(spec, Heads):
        return "resistor heads"
    if isinstance(spec, Gates):
        return "gate contacts"
    return repr(spec)


# Extracted connectivity of one cell

class Cell:
    def __init__(self, path, name):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: cannot read: {error}") from None
        top = self.layout.cell(name)
        if top is None:
            raise LayoutError(f"{path}: no cell {name}")
        self.name = name
        self.dbu = self.layout.dbu
        # Keep the top cell's own labels apart, because a block's labels inside a parent are no pins
        self.pins = self._texts(top)
        top.flatten(-1, True)
        self.top = top

        # Connect the conductors
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        l2n.threads = 1
        raw = {key: l2n.make_polygon_layer(self.layout.layer(*number), key) for key, number in DRAWN.items()}
        self.layers = dict(raw)
        self.layers["sd"] = raw["diff"] - raw["poly"]
        self.layers["poly_wire"] = raw["poly"] - raw["poly_res"]
        self.layers["via3_plate"] = raw["via3"] & raw["capm"]
        self.layers["via3_wire"] = raw["via3"] - raw["capm"]
        for key in ("sd", "poly_wire", "via3_plate", "via3_wire"):
            l2n.register(self.layers[key], key)
        for key in ("sd", "tap", "poly_wire", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3",
                    "via3_wire", "via3_plate", "capm", "m4", "via4", "m5"):
            l2n.connect(self.layers[key])
        for lower, upper in [("sd", "licon"), ("tap", "licon"), ("poly_wire", "licon"), ("licon", "li"),
                             ("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"),
                             ("via2", "m3"), ("m3", "via3_wire"), ("via3_wire", "m4"), ("capm", "via3_plate"),
                             ("via3_plate", "m4"), ("m4", "via4"), ("via4", "m5")]:
            l2n.connect(self.layers[lower], self.layers[upper])

        # Name the nets from every label, the blocks' included
        self.labels = self._texts(top)
        for layer, number in LABELLED.items():
            for purpose in (5, 16):
                index = self.layout.find_layer(number, purpose)
                if index is not None:
                    l2n.connect(self.layers[layer], l2n.make_text_layer(index, f"{layer}_{purpose}"))
        l2n.extract_netlist()
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(name)
        self._fingers = None

    def _texts(self, top):
        found = []
        for layer, number in LABELLED.items():
            for purpose in (5, 16):
                index = self.layout.find_layer(number, purpose)
                if index is None:
                    continue
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        found.append((shape.text_string, layer, shape.text_dpos.x, shape.text_dpos.y))
        return found

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))

    def net(self, spec):
        """Find a net from a label name, a point or an Across."""
        if isinstance(spec, str):
            places = [(layer, x, y) for text, layer, x, y in self.labels if text == spec]
            if not places:
                raise LayoutError(f"{self.name}: no label {spec}")
            nets = [self.probe(layer, x, y) for layer, x, y in places]
            if None in nets:
                raise LayoutError(f"{self.name}: label {spec} sits on no {places[0][0]} shape")
            if len({net.cluster_id for net in nets}) > 1:
                raise LayoutError(f"{self.name}: the labels {spec} sit on separate nets")
            return nets[0]
        if isinstance(spec, Point):
            net = self.probe(spec.layer, spec.x, spec.y)
            if net is None:
                raise LayoutError(f"{self.name}: no {spec.layer} shape at ({spec.x:g}, {spec.y:g})")
            return net
        if isinstance(spec, Across):
            near = self.net(spec.net)
            far = {finger.sides[1 - side] for finger in self.fingers(spec.kind, spec.gate)
                   for side in (0, 1) if finger.sides[side] == near.cluster_id}
            far.discard(near.cluster_id)
            far.discard(None)
            if len(far) != 1:
                raise LayoutError(f"{self.name}: {describe(spec)} gives {len(far)} nets, not one")
            return self.circuit.net_by_cluster_id(far.pop())
        raise LayoutError(f"unknown net {spec!r}")

    def region(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def fingers(self, kind="", gate=None):
        if self._fingers is None:
            self._fingers = self._find_fingers()
        gate_id = None if gate is None else self.net(gate).cluster_id
        return [finger for finger in self._fingers
                if (not kind or finger.kind == kind) and (gate_id is None or finger.gate == gate_id)]

    def _find_fingers(self):
        channels = self.layers["diff"] & self.layers["poly"]
        wells = self.layers["nwell"]
        found = []
        for polygon in channels.each():
            centre = polygon.bbox().center()
            gate = self.l2n.probe_net(self.layers["poly_wire"], centre)
            kind = "pfet" if not wells.interacting(db.Region(polygon)).is_empty() else "nfet"
            sides, widths, pieces = [], [], []
            for edge in polygon.each_edge():
                # The hull runs clockwise, so the far side of an edge lies to its left
                middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
                step_x = edge.p2.y - edge.p1.y
                step_y = edge.p1.x - edge.p2.x
                length = math.hypot(step_x, step_y)
                outside = db.Point(middle.x - round(2 * step_x / length), middle.y - round(2 * step_y / length))
                net = self.l2n.probe_net(self.layers["sd"], outside)
                if net is not None:
                    sides.append(net.cluster_id)
                    widths.append(edge.length() * self.dbu)
                    pieces.append(outside)
            if len(sides) != 2:
                continue
            found.append(Finger(kind, None if gate is None else gate.cluster_id, tuple(sides),
                                min(widths), tuple(pieces)))
        return found


@dataclass
class Finger:
    kind: str
    gate: object
    sides: tuple
    width: float
    pieces: tuple


# Grid of one net

@dataclass
class Grid:
    pitch: float
    origin: tuple
    shape: tuple
    masks: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)
    pieces: dict = field(default_factory=dict)
    piece_boxes: dict = field(default_factory=dict)
    index: dict = field(default_factory=dict)
    count: int = 0


def fill(array, polygon, value, grid):
    """Mark the grid cells whose centres lie inside a trapezoid."""
    box = polygon.bbox()
    pitch, (origin_x, origin_y) = grid.pitch, grid.origin
    row_low = max(0, math.ceil((box.bottom - origin_y) / pitch - 0.5))
    row_high = min(array.shape[0] - 1, math.ceil((box.top - origin_y) / pitch - 0.5) - 1)
    points = [(point.x, point.y) for point in polygon.each_point()]
    for row in range(row_low, row_high + 1):
        y = origin_y + (row + 0.5) * pitch
        crossings = []
        for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
            if (y1 <= y < y2) or (y2 <= y < y1):
                crossings.append(x1 + (y - y1) * (x2 - x1) / (y2 - y1))
        crossings.sort()
        for left, right in zip(crossings[0::2], crossings[1::2]):
            column_low = max(0, math.ceil((left - origin_x) / pitch - 0.5))
            column_high = min(array.shape[1] - 1, math.ceil((right - origin_x) / pitch - 0.5) - 1)
            if column_high >= column_low:
                array[row, column_low:column_high + 1] = value


def build_grid(cell, net, pitch_um):
    regions = {layer: cell.region(net, layer).merged() for layer in CONDUCTORS}
    box = db.Box()
    for region in regions.values():
        box += region.bbox()
    if box.empty():
        raise LayoutError(f"{cell.name}: net {net.expanded_name()} has no conductor")
    pitch = round(pitch_um / cell.dbu)
    origin = (box.left - pitch, box.bottom - pitch)
    shape = (math.ceil(box.height() / pitch) + 3, math.ceil(box.width() / pitch) + 3)
    grid = Grid(pitch, origin, shape)
    next_piece = 0
    for layer, region in regions.items():
        shapes = numpy.zeros(shape, dtype=numpy.int32)
        pieces = numpy.full(shape, -1, dtype=numpy.int64)
        for number, polygon in enumerate(region.each(), start=1):
            for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                fill(shapes, trapezoid, number, grid)
                fill(pieces, trapezoid, next_piece, grid)
                grid.piece_boxes[next_piece] = (layer, trapezoid.bbox(), number)
                next_piece += 1
        mask = shapes > 0
        if not mask.any():
            continue
        grid.masks[layer] = mask
        grid.shapes[layer] = shapes
        grid.pieces[layer] = pieces
        index = numpy.full(shape, -1, dtype=numpy.int64)
        index[mask] = numpy.arange(grid.count, grid.count + int(mask.sum()))
        grid.count += int(mask.sum())
        grid.index[layer] = index
    return grid


def cell_of(grid, x, y):
    return (math.floor((y - grid.origin[1]) / grid.pitch), math.floor((x - grid.origin[0]) / grid.pitch))


def node_at(grid, layer, x, y, reach=2):
    """Node of the grid cell at a point, or of the nearest filled cell within reach."""
    if layer not in grid.index:
        return None
    row, column = cell_of(grid, x, y)
    index = grid.index[layer]
    best = None
    for d_row in range(-reach, reach + 1):
        for d_column in range(-reach, reach + 1):
            r, c = row + d_row, column + d_column
            if 0 <= r < index.shape[0] and 0 <= c < index.shape[1] and index[r, c] >= 0:
                distance = d_row * d_row + d_column * d_column
                if best is None or distance < best[0]:
                    best = (distance, int(index[r, c]))
    return None if best is None else best[1]


# Injection points of the ends

def _same(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def terminals(cell, net, end):
    """Points of an end on the net, as (layer, x, y, weight) with weights summing to 1."""
    licon = cell.region(net, "licon")
    if isinstance(end, Label):
        places = [(layer, x / cell.dbu, y / cell.dbu) for text, layer, x, y in cell.pins if text == end.name]
        places = [place for place in places
                  if _same(cell.probe(place[0], place[1] * cell.dbu, place[2] * cell.dbu), net)]
        if not places:
            raise LayoutError(f"{cell.name}: no label {end.name} on net {net.expanded_name()}")
        if end.near:
            others = [(x / cell.dbu, y / cell.dbu) for text, layer, x, y in cell.pins if text == end.near]
            if not others:
                raise LayoutError(f"{cell.name}: no label {end.near}")
            places = [min(places, key=lambda place: min(math.hypot(place[1] - x, place[2] - y) for x, y in others))]
        return [(layer, x, y, 1.0 / len(places)) for layer, x, y in places]
    if isinstance(end, Point):
        return [(end.layer, end.x / cell.dbu, end.y / cell.dbu, 1.0)]
    if isinstance(end, Fingers):
        other = None if end.other is None else cell.net(end.other).cluster_id
        own = net.cluster_id
        weights = {}
        for finger in cell.fingers(end.kind, end.gate):
            if own not in finger.sides or finger.sides[0] == finger.sides[1]:
                continue
            side = finger.sides.index(own)
            if other is not None and finger.sides[1 - side] != other:
                continue
            point = finger.pieces[side]
            weights[(point.x, point.y)] = weights.get((point.x, point.y), 0.0) + finger.width
        if not weights:
            raise LayoutError(f"{cell.name}: no {describe(end)} on net {net.expanded_name()}")
        total = sum(weights.values())
        found = []
        strips = cell.region(net, "sd")
        for (x, y), width in weights.items():
            piece = strips.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            cuts = list(licon.inside(piece).each())
            if not cuts:
                raise LayoutError(f"{cell.name}: a strip at ({x * cell.dbu:g}, {y * cell.dbu:g}) has no contact")
            for cut in cuts:
                centre = cut.bbox().center()
                found.append(("li", centre.x, centre.y, width / total / len(cuts)))
        return found
    if isinstance(end, (Heads, Gates)):
        poly = cell.region(net, "poly_wire")
        if isinstance(end, Heads):
            pieces = poly.interacting(cell.layers["poly_res"].sized(1))
        else:
            pieces = poly.interacting(cell.layers["diff"])
        pieces = list(pieces.each())
        if not pieces:
            raise LayoutError(f"{cell.name}: no {describe(end)} on net {net.expanded_name()}")
        found = []
        for piece in pieces:
            cuts = list(licon.inside(db.Region(piece)).each())
            if not cuts:
                raise LayoutError(f"{cell.name}: a poly piece at {piece.bbox().center()} has no contact")
            for cut in cuts:
                centre = cut.bbox().center()
                found.append(("li", centre.x, centre.y, 1.0 / len(pieces) / len(cuts)))
        return found
    raise LayoutError(f"unknown end {end!r}")


def nodes_of(grid, points, what):
    found = []
    for layer, x, y, weight in points:
        node = node_at(grid, layer, x, y)
        if node is None:
            raise LayoutError(f"{what}: no {layer} under ({x * 0.001:g}, {y * 0.001:g})")
        found.append((node, weight))
    return found


# Solution

@dataclass
class Flow:
    grid: Grid
    potential: numpy.ndarray
    cuts: list
    pieces: list


def solve(cell, net, feeds, sink, pitch_um=0.05):
    """Potential of the net with currents (mA) fed at the feeds and taken out at the sink.

    feeds is a list of (end, current); a Label or Point sink is held at 0 V, any other
    sink takes the sum of the feeds in its own shares.
    """
    grid = build_grid(cell, net, pitch_um)
    rows, columns, values = [], [], []

    # Join neighbouring cells of each conductor
    for layer, index in grid.index.items():
        conductance = 1.0 / SHEET[layer]
        for first, second in ((index[:, :-1], index[:, 1:]), (index[:-1, :], index[1:, :])):
            both = (first >= 0) & (second >= 0)
            rows.append(first[both])
            columns.append(second[both])
            values.append(numpy.full(int(both.sum()), conductance))

    # Join the layers through every cut
    cut_list = []
    for cut, (lower, upper) in CUTS.items():
        if lower not in grid.index or upper not in grid.index:
            continue
        # A via3 on a MIM top plate joins the plate, not met3
        for polygon in cell.region(net, "via3_wire" if cut == "via3" else cut).each():
            centre = polygon.bbox().center()
            low = node_at(grid, lower, centre.x, centre.y, reach=1)
            high = node_at(grid, upper, centre.x, centre.y, reach=1)
            if low is None or high is None:
                continue
            row, column = cell_of(grid, centre.x, centre.y)
            shape_low = grid.shapes[lower][min(max(row, 0), grid.shape[0] - 1), min(max(column, 0), grid.shape[1] - 1)]
            shape_high = grid.shapes[upper][min(max(row, 0), grid.shape[0] - 1), min(max(column, 0), grid.shape[1] - 1)]
            cut_list.append((cut, low, high, shape_low, shape_high, centre))
            rows.append(numpy.array([low]))
            columns.append(numpy.array([high]))
            values.append(numpy.array([1.0 / CUT_RESISTANCE[cut]]))

    rows = numpy.concatenate(rows) if rows else numpy.zeros(0, dtype=numpy.int64)
    columns = numpy.concatenate(columns) if columns else numpy.zeros(0, dtype=numpy.int64)
    values = numpy.concatenate(values) if values else numpy.zeros(0)
    count = grid.count
    off = scipy.sparse.coo_matrix((values, (rows, columns)), shape=(count, count)).tocsr()
    off = off + off.T
    matrix = scipy.sparse.diags(numpy.asarray(off.sum(axis=1)).ravel()) - off

    # Feed the currents in amperes
    injected = numpy.zeros(count)
    total = 0.0
    for end, current in feeds:
        for node, weight in nodes_of(grid, terminals(cell, net, end), f"{cell.name} {describe(end)}"):
            injected[node] += current * 1e-3 * weight
        total += current
    sink_nodes = nodes_of(grid, terminals(cell, net, sink), f"{cell.name} {describe(sink)}")
    if isinstance(sink, (Label, Point)):
        held = sorted({node for node, weight in sink_nodes})
    else:
        for node, weight in sink_nodes:
            injected[node] -= total * 1e-3 * weight
        held = [sink_nodes[0][0]]

    # Keep the part of the net that the ends reach
    reached = scipy.sparse.csgraph.connected_components(off, directed=False)[1]
    held_parts = {reached[node] for node in held}
    fed_parts = set(reached[numpy.nonzero(injected)[0]])
    if len(held_parts | fed_parts) > 1:
        raise LayoutError(f"{cell.name} {net.expanded_name()}: the ends lie on {len(held_parts | fed_parts)} "
                          f"separate pieces of the net")
    keep = reached == reached[held[0]]
    free = keep.copy()
    free[held] = False
    potential = numpy.zeros(count)
    if free.any():
        reduced = matrix[free][:, free].tocsc()
        potential[free] = scipy.sparse.linalg.spsolve(reduced, injected[free])
    if not numpy.all(numpy.isfinite(potential)):
        raise LayoutError(f"{cell.name} {net.expanded_name()}: the solution is not finite")

    # Current of every cut, upwards
    cuts = [(cut, (potential[low] - potential[high]) / CUT_RESISTANCE[cut] * 1e3, shape_low, shape_high, centre)
            for cut, low, high, shape_low, shape_high, centre in cut_list]
    return Flow(grid, potential, cuts, piece_currents(grid, potential))


def piece_currents(grid, potential):
    """Largest current across any section of each piece, in mA, for both directions."""
    result = []
    for layer, index in grid.index.items():
        conductance = 1.0 / SHEET[layer]
        pieces = grid.pieces[layer]
        value = numpy.zeros(index.shape)
        value[index >= 0] = potential[index[index >= 0]]
        found = {}
        for axis in (1, 0):
            if axis == 1:
                first, second = (slice(None), slice(None, -1)), (slice(None), slice(1, None))
            else:
                first, second = (slice(None, -1), slice(None)), (slice(1, None), slice(None))
            both = (index[first] >= 0) & (index[second] >= 0)
            current = (value[first] - value[second]) * conductance * 1e3
            line = numpy.indices(both.shape)[axis][both]
            flowing = current[both]

            # An edge between two pieces counts in the sections of both
            owner_first = pieces[first][both]
            owner_second = pieces[second][both]
            apart = owner_first != owner_second
            owners = numpy.concatenate([owner_first, owner_second[apart]])
            lines = numpy.concatenate([line, line[apart]])
            flows = numpy.concatenate([flowing, flowing[apart]])
            span = index.shape[axis] + 1
            unique, inverse = numpy.unique(owners * span + lines, return_inverse=True)
            sums = numpy.abs(numpy.bincount(inverse, weights=flows))
            for piece, total in zip(unique // span, sums):
                key = (int(piece), axis)
                found[key] = max(found.get(key, 0.0), float(total))
        for (piece, axis), current in found.items():
            layer_name, box, shape = grid.piece_boxes[piece]
            result.append((layer_name, piece, axis, current, box, shape))
    return result


def potential_of(cell, net, flow, end):
    """Mean and extremes of the potential over an end's points, in V."""
    values = [flow.potential[node] for node, weight in nodes_of(flow.grid, terminals(cell, net, end), describe(end))]
    return sum(values) / len(values), min(values), max(values)

"""Grid maze router between placed primitives"""

import dataclasses
import heapq
import math

import klayout.db as db
import numpy as np

from .. import tech
from . import base

CUT_LAYERS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
STACK_METALS = tech.METALS[:6]
# the cut of a Via1 to Via4 with its enclosure on both metals
CUT_PAD_UM = tech.VIAS["Via2"]["size"] + 2 * tech.VIA_ENCLOSURE_UM
# stack pads are kept above the minimum metal area (M2.d to M5.d, 0.144 um2)
SMALLEST_PAD_UM = 0.4
SPACE_UM = 0.3
# Metal5 pads pass the 10 um wide MIM bottom plates, which ask 0.6 um (M5.f)
SPACE_BY_LAYER_UM = {"Metal5": 0.6}
STEP_COST = 1.0
ACROSS_COST = 4.0
VIA_COST = 6.0
MARGIN_UM = 25.0
# gaps within one net narrower than this are filled
NOTCH_UM = 0.25
# stack spots tried for one pin, nearest to its point first
ACCESS_TRIES = 400


class RouteError(RuntimeError):
    """A net that cannot be joined: a pin with no legal access, or no free path."""


@dataclasses.dataclass
class Pin:
    """A point on a net's metal, in the top cell's coordinates (um)."""
    layer: str
    x: float
    y: float
    name: str = ""


@dataclasses.dataclass
class Net:
    name: str
    pins: list
    width: float = 0.5


def port(layout, instance, label, layer):
    """The pin under a port label of a placed child, moved to the top cell."""
    child = layout.cell(instance.cell_index)
    found = [shape.dtext for shape in child.shapes(base.layer(layout, layer + ".text")).each() if shape.dtext.string == label]
    if len(found) != 1:
        raise RouteError(f"{child.name} has {len(found)} labels {label} on {layer}, expected one")
    point = instance.dcplx_trans * db.DPoint(found[0].x, found[0].y)
    return Pin(layer, point.x, point.y, f"{child.name}.{label}")


def _boxes(region):
    """A Manhattan region as boxes (dbu)."""
    for polygon in region.each():
        if polygon.is_box():
            yield polygon.bbox()
        else:
            for piece in polygon.decompose_trapezoids():
                yield piece.bbox()


class Grid:
    """Nodes on a square pitch over an area, with a boolean raster of any region."""

    def __init__(self, area, pitch):
        self.left, self.bottom = base.snap(area[0]), base.snap(area[1])
        self.pitch = pitch
        self.columns = int((area[2] - self.left) / pitch) + 1
        self.rows = int((area[3] - self.bottom) / pitch) + 1

    def x(self, column):
        return round(self.left + column * self.pitch, 4)

    def y(self, row):
        return round(self.bottom + row * self.pitch, 4)

    def cover(self, region, grow_um, dbu):
        """Nodes inside or on the edge of any box of region grown by grow_um."""
        raster = np.zeros((self.columns, self.rows), dtype=bool)
        for item in _boxes(region):
            left, bottom = item.left * dbu - grow_um, item.bottom * dbu - grow_um
            right, top = item.right * dbu + grow_um, item.top * dbu + grow_um
            first = max(0, math.ceil((left - self.left) / self.pitch - 1e-6))
            last = min(self.columns - 1, math.floor((right - self.left) / self.pitch + 1e-6))
            low = max(0, math.ceil((bottom - self.bottom) / self.pitch - 1e-6))
            high = min(self.rows - 1, math.floor((top - self.bottom) / self.pitch + 1e-6))
            if first <= last and low <= high:
                raster[first:last + 1, low:high + 1] = True
        return raster


class Router:
    """Joins nets on two routing metals, the lower one run horizontally and the upper one vertically.

    Every shape already drawn on the stack metals is an obstacle to every net but its own, and each
    routed net becomes one for the next. A net's own metal is found by following metal and vias from
    each pin's point through the flattened layout.
    """

    def __init__(self, layout, cell, area, layers=("Metal3", "Metal4"), pitch=0.5):
        self.layout, self.cell, self.layers = layout, cell, list(layers)
        self.dbu = layout.dbu
        self.grid = Grid(area, pitch)
        self.drawn = {}
        # a region (database units) that the wires of the nets routed meanwhile keep out of
        self.fence = db.Region()
        self.refresh()

    def refresh(self):
        """Read the cell's metal and cuts again, flattened."""
        self.regions = {name: db.Region(self.cell.begin_shapes_rec(base.layer(self.layout, name))) for name in STACK_METALS + CUT_LAYERS}
        self.merged = {name: self.regions[name].merged() for name in STACK_METALS}

    # connectivity through metal and vias
    def metal(self, pins):
        """The metal joined to the pins on every stack layer, as merged regions."""
        found = {name: db.Region() for name in STACK_METALS}
        merged = self.merged
        for pin in pins:
            if pin.layer not in found:
                raise RouteError(f"pin {pin.name or pin} is on {pin.layer}, which the router does not follow")
            hit = merged[pin.layer].interacting(self.point(pin))
            if hit.is_empty():
                raise RouteError(f"pin {pin.name or pin} at ({pin.x:g}, {pin.y:g}) has no {pin.layer} under it")
            found[pin.layer] += hit
        while True:
            before = sum(region.count() for region in found.values())
            for lower, upper, cut in zip(STACK_METALS, STACK_METALS[1:], CUT_LAYERS):
                cuts = self.regions[cut].interacting(found[lower]) + self.regions[cut].interacting(found[upper])
                if not cuts.is_empty():
                    found[lower] = (found[lower] + merged[lower].interacting(cuts)).merged()
                    found[upper] = (found[upper] + merged[upper].interacting(cuts)).merged()
            if sum(region.count() for region in found.values()) == before:
                return found

    def blocked(self, own, layer, half_width):
        """Nodes where a wire or pad of half_width would come too close to another net."""
        others = self.merged[layer] - own[layer]
        found = self.grid.cover(others, half_width + SPACE_BY_LAYER_UM.get(layer, SPACE_UM), self.dbu)
        if not self.fence.is_empty():
            found |= self.grid.cover(self.fence, half_width, self.dbu)
        return found

    # pin access
    def access(self, net, pin, own, blocked):
        """Start nodes of a pin: its own metal on a routing layer, or a via stack from its layer."""
        half = net.width / 2
        starts = {}
        pin_region = self.metal([pin])
        for index, layer in enumerate(self.layers):
            inside = self.grid.cover(pin_region[layer], 0.0, self.dbu) & ~blocked[layer, half]
            for column, row in zip(*np.nonzero(inside)):
                starts[(index, column, row)] = (0.0, None)
        if starts or pin.layer in self.layers:
            return starts
        if pin.layer not in STACK_METALS[:5]:
            raise RouteError(f"net {net.name}: pin {pin.name or pin} is on {pin.layer}; draw it down to Metal5 or below first")

        # stacks whose lowest cut lies inside the pin's own polygon and whose pads clear every other net
        below = tech.METALS.index(pin.layer) < tech.METALS.index(self.layers[0])
        target_index = 0 if below else len(self.layers) - 1
        route_layer = self.layers[target_index]
        low, high = sorted((tech.METALS.index(pin.layer), tech.METALS.index(route_layer)))
        padded = [name for name in tech.METALS[low:high + 1] if name != pin.layer]
        polygon = self.merged[pin.layer].interacting(self.point(pin))
        others = {name: self.merged[name] - own[name] for name in padded}
        landing = polygon.sized(-round(CUT_PAD_UM / 2 / self.dbu))
        near = self.grid.cover(landing, self.grid.pitch, self.dbu) & ~blocked[route_layer, half]
        nodes = sorted(zip(*np.nonzero(near)), key=lambda node: abs(self.grid.x(node[0]) - pin.x) + abs(self.grid.y(node[1]) - pin.y))
        for pad in sorted({max(SMALLEST_PAD_UM, min(net.width, 2.0)), SMALLEST_PAD_UM}, reverse=True):
            # cut squares from the pad's size down to one cut, each with the spots where it lies on the pin
            sizes = [round(pad - 0.1 * step, 3) for step in range(int((pad - CUT_PAD_UM) / 0.1 + 1e-6) + 1)] + [CUT_PAD_UM]
            spots = [(size, [item.to_dtype(self.dbu) for item in _boxes(polygon.sized(-round(size / 2 / self.dbu)))]) for size in sizes]
            for column, row in nodes[:ACCESS_TRIES]:
                x, y = self.grid.x(column), self.grid.y(row)
                for size, boxes in spots:
                    points = [db.DPoint(base.snap(min(max(x, item.left), item.right)), base.snap(min(max(y, item.bottom), item.top)))
                              for item in boxes]
                    points = [point for point in points if abs(point.x - x) <= self.grid.pitch + 1e-6 and abs(point.y - y) <= self.grid.pitch + 1e-6]
                    if points:
                        centre = min(points, key=lambda point: abs(point.x - x) + abs(point.y - y))
                        break
                else:
                    continue
                square = db.DBox(centre.x - pad / 2, centre.y - pad / 2, centre.x + pad / 2, centre.y + pad / 2)
                jog = square + db.DBox(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
                if any(self.crowded(others[name], jog if name == route_layer else square, name) for name in padded):
                    continue
                starts.setdefault((target_index, column, row), (VIA_COST * (high - low), (pin, pad, size, centre)))
            if len(starts):
                break
        return starts

    def point(self, pin):
        x, y = round(pin.x / self.dbu), round(pin.y / self.dbu)
        return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))

    def crowded(self, others, square, layer):
        space = SPACE_BY_LAYER_UM.get(layer, SPACE_UM)
        probe = db.Region(square.enlarged(space - 1e-3, space - 1e-3).to_itype(self.dbu))
        return not others.interacting(probe).is_empty()

    # search
    def search(self, net, sources, targets, blocked):
        grid = self.grid
        tree = set(targets)
        low_x = min(key[1] for key in tree) - MARGIN_UM / grid.pitch
        high_x = max(key[1] for key in tree) + MARGIN_UM / grid.pitch
        low_y = min(key[2] for key in tree) - MARGIN_UM / grid.pitch
        high_y = max(key[2] for key in tree) + MARGIN_UM / grid.pitch
        for window in ((low_x, low_y, high_x, high_y), None):
            found = self._astar(net, sources, tree, blocked, window)
            if found:
                return found
        raise RouteError(f"net {net.name}: no free path on {' and '.join(self.layers)} between "
                         f"{len(sources)} start and {len(tree)} end nodes")

    def _astar(self, net, sources, tree, blocked, window):
        grid = self.grid
        spans = [min(key[1] for key in tree), min(key[2] for key in tree), max(key[1] for key in tree), max(key[2] for key in tree)]
        if window is not None:
            window = (min(window[0], *(key[1] for key in sources)), min(window[1], *(key[2] for key in sources)),
                      max(window[2], *(key[1] for key in sources)), max(window[3], *(key[2] for key in sources)))
        rasters = [blocked[layer, net.width / 2] for layer in self.layers]

        def estimate(node):
            dx = max(spans[0] - node[1], 0, node[1] - spans[2])
            dy = max(spans[1] - node[2], 0, node[2] - spans[3])
            return (dx + dy) * STEP_COST

        best, parent, queue = {}, {}, []
        for node, (cost, _) in sources.items():
            best[node] = cost
            parent[node] = None
            heapq.heappush(queue, (cost + estimate(node), cost, node))
        while queue:
            _, cost, node = heapq.heappop(queue)
            if cost > best.get(node, math.inf):
                continue
            if node in tree:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]
            index, column, row = node
            steps = [((index, column + 1, row), 0), ((index, column - 1, row), 0), ((index, column, row + 1), 1),
                     ((index, column, row - 1), 1)]
            moves = [(following, STEP_COST if axis == index % 2 else ACROSS_COST) for following, axis in steps]
            moves += [((other, column, row), VIA_COST) for other in range(len(self.layers)) if other != index]
            for following, step in moves:
                layer, x, y = following
                if not (0 <= x < grid.columns and 0 <= y < grid.rows) or rasters[layer][x, y]:
                    continue
                if window is not None and not (window[0] <= x <= window[2] and window[1] <= y <= window[3]):
                    continue
                total = cost + step
                if total < best.get(following, math.inf):
                    best[following] = total
                    parent[following] = node
                    heapq.heappush(queue, (total + estimate(following), total, following))
        return None

    # drawing
    def draw(self, net, path, stacks):
        grid, half = self.grid, net.width / 2
        shapes = []
        runs, start = [], 0
        for position in range(1, len(path) + 1):
            if position == len(path) or path[position][0] != path[start][0]:
                runs.append(path[start:position])
                start = position
        for run in runs:
            layer = self.layers[run[0][0]]
            corners = [run[0]]
            for previous, node, following in zip(run, run[1:], run[2:]):
                if (node[1] - previous[1], node[2] - previous[2]) != (following[1] - node[1], following[2] - node[2]):
                    corners.append(node)
            corners.append(run[-1])
            for first, second in zip(corners, corners[1:] or corners):
                left, right = sorted((grid.x(first[1]), grid.x(second[1])))
                bottom, top = sorted((grid.y(first[2]), grid.y(second[2])))
                shapes.append((layer, float(left - half), float(bottom - half), float(right + half), float(top + half)))
        for previous, node in zip(path, path[1:]):
            if previous[0] != node[0]:
                upper = max(self.layers[previous[0]], self.layers[node[0]], key=tech.METALS.index)
                x, y = float(grid.x(node[1])), float(grid.y(node[2]))
                shapes.append((tech.VIA_BELOW[upper], x - half, y - half, x + half, y + half))
        for node in {path[0], path[-1]}:
            if node in stacks and stacks[node][1] is not None:
                shapes += self.stack(node, *stacks[node][1])
        placed = {name: db.Region() for name in CUT_LAYERS}
        for name, *box in shapes:
            if name in tech.VIAS:
                placed[name] += self.cuts(name, box, placed[name])
            else:
                base.box(self.layout, self.cell, name, *box)
        self.refresh()

        # fill the notches that a wire leaves against its own net's metal (M2.b to M5.b)
        own = self.metal(net.pins)
        for name in {shape[0] for shape in shapes if shape[0] in STACK_METALS}:
            drawn = db.Region()
            for layer, *box in shapes:
                if layer == name:
                    drawn.insert(db.DBox(*box).to_itype(self.dbu))
            grow = round(NOTCH_UM / 2 / self.dbu)
            fill = own[name].sized(grow).sized(-grow) - own[name]
            fill = fill.interacting(drawn.sized(grow))
            clash = fill.sized(round(SPACE_UM / self.dbu)).interacting(self.merged[name] - own[name])
            self.cell.shapes(base.layer(self.layout, name)).insert(fill - clash)
        self.refresh()
        self.drawn.setdefault(net.name, []).extend(shapes)

    def cuts(self, name, box, placed):
        """A via array in box, less the cuts that would stand too close to cuts already there.

        Only the net's own cuts can be that close, and its metal on both sides already touches them.
        """
        rule = tech.VIAS[name]
        inset = rule["enclosure"]
        scratch = self.layout.create_cell("route_cuts")
        base.via_array(self.layout, scratch, name, box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
        new = db.Region(scratch.shapes(base.layer(self.layout, name)))
        self.layout.delete_cell(scratch.cell_index())
        near = (self.regions[name] + placed).sized(round(rule["array_space"] / self.dbu) - 1)
        keep = new.not_interacting(near)
        self.cell.shapes(base.layer(self.layout, name)).insert(keep)
        return keep

    def stack(self, node, pin, pad, size, centre):
        """Pads and cuts from the pin's layer to the node's routing layer; the lowest cut stays inside the pin."""
        x, y = self.grid.x(node[1]), self.grid.y(node[2])
        route_layer = self.layers[node[0]]
        low, high = sorted((tech.METALS.index(pin.layer), tech.METALS.index(route_layer)))
        square = db.DBox(centre.x - pad / 2, centre.y - pad / 2, centre.x + pad / 2, centre.y + pad / 2)
        shapes = []
        for index in range(low, high + 1):
            name = tech.METALS[index]
            if name == route_layer:
                jog = square + db.DBox(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
                shapes.append((name, jog.left, jog.bottom, jog.right, jog.top))
            elif name != pin.layer:
                shapes.append((name, square.left, square.bottom, square.right, square.top))
            if index > low:
                box = square
                if pin.layer in (name, tech.METALS[index - 1]):
                    box = db.DBox(centre.x - size / 2, centre.y - size / 2, centre.x + size / 2, centre.y + size / 2)
                shapes.append((tech.VIA_BELOW[name], box.left, box.bottom, box.right, box.top))
        return shapes

    def route(self, net):
        """Join every pin of the net. Raises RouteError when a pin has no access or no path is free."""
        print(f"route: {net.name}, {len(net.pins)} pins, {net.width:g} um", flush=True)
        if net.width < 0.5 or not tech.on_grid(net.width / 2):
            raise RouteError(f"net {net.name}: width {net.width} must be at least 0.5 um and a multiple of 10 nm")
        if len(net.pins) < 2:
            raise RouteError(f"net {net.name}: needs at least two pins")
        own = self.metal(net.pins)
        blocked = {(layer, net.width / 2): self.blocked(own, layer, net.width / 2) for layer in self.layers}
        accesses = []
        for pin in net.pins:
            starts = self.access(net, pin, own, blocked)
            if not starts:
                raise RouteError(f"net {net.name}: pin {pin.name or pin} at ({pin.x:g}, {pin.y:g}) on {pin.layer} cannot be "
                                 f"reached: every spot on its metal is within {SPACE_UM:g} um of another net on the way up")
            accesses.append(starts)

        # grow a tree from the first pin, always joining the pin nearest to it
        tree = dict(accesses[0])
        waiting = list(range(1, len(accesses)))
        while waiting:
            def distance(number):
                return min(abs(key[1] - other[1]) + abs(key[2] - other[2])
                           for key in list(accesses[number])[::max(1, len(accesses[number]) // 50)]
                           for other in list(tree)[::max(1, len(tree) // 50)])
            number = min(waiting, key=distance)
            waiting.remove(number)
            sources = accesses[number]
            if any(sources[node][1] is None and tree[node][1] is None for node in set(sources) & set(tree)):
                continue
            path = self.search(net, sources, tree, blocked)
            stacks = {path[0]: sources[path[0]]}
            if path[-1] in tree and tree[path[-1]][1] is not None:
                stacks[path[-1]] = tree[path[-1]]
            self.draw(net, path, stacks)

            # keep the joined metal as the tree; a second stack beside a used one could break the cut spacing
            tree = {node: entry for node, entry in tree.items() if entry[1] is None}
            for node in path:
                tree[node] = (0.0, None)
            for node in sources:
                if sources[node][1] is None:
                    tree[node] = (0.0, None)
        return self.drawn.get(net.name, [])


def route(layout, cell, nets, area, layers=("Metal3", "Metal4"), pitch=0.5):
    """Route the nets in order into cell; returns the router, whose drawn holds each net's shapes."""
    router = Router(layout, cell, area, layers, pitch)
    for net in nets:
        router.route(net)
    return router

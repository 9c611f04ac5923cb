"""Wiring resistance of drawn metal"""

import math
import pathlib

import klayout.db as db
import klayout.pex as pex
import numpy

from . import bench, tech


class WiringError(bench.BenchError):
    """A layout whose wiring can't be extracted: a missing file, cell or label, or an open net."""


CONDUCTORS = tech.METALS
# cut layer, metal below, metal above
VIAS = [(tech.VIA_BELOW[above], below, above) for below, above in zip(tech.METALS, tech.METALS[1:])]

# Sheet resistance (ohm per square) and resistance of one drawn cut (ohm), by wiring corner. They are
# the kit's Magic extraction rules, libs.tech/magic/ihp-sg13g2-extract.tech, whose "resist" and "contact"
# lines give milliohm for the variants (), (hrhc) and (lrhc). The typical values are the same as RPSQ
# and RPV in the kit's stack, libs.tech/parasitics/itf/sg13g2_typ.itf.
SHEET_OHM = {
    "typical": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011},
    "high": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "TopMetal1": 0.021, "TopMetal2": 0.015},
    "low": {"Metal1": 0.085, "Metal2": 0.073, "Metal3": 0.073, "Metal4": 0.073, "Metal5": 0.073, "TopMetal1": 0.015, "TopMetal2": 0.007},
}
CUT_OHM = {
    "typical": {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1},
    "high": {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2},
    "low": {"Via1": 5.0, "Via2": 5.0, "Via3": 5.0, "Via4": 5.0, "TopVia1": 1.0, "TopVia2": 0.5},
}
# The extractor takes ohm um2, so a cut of the drawn size (the AREA of each via in the ITF stack) gets
# exactly the resistance above.
CUT_UM = {via: rule["size"] for via, rule in tech.VIAS.items()}

# The wiring corner follows the kit's resistor corner (cornerRES.lib), with high metal at wcs and low
# metal at bcs. The kit gives no temperature coefficient for its metals, so none is applied.
RES_CORNER = {"typ": "typical", "wcs": "high", "bcs": "low"}


def corner(res):
    """The wiring corner for a kit resistor corner such as SIGNOFF_RES.

    signoff sets typ at a corner that names no res. Unset or empty is taken as typical too, for a bench run
    outside signoff, and any other word fails.
    """
    if res is None or res == "":
        return "typical"
    if res not in RES_CORNER:
        raise WiringError(f"resistor corner {res!r} is none of {', '.join(RES_CORNER)}")
    return RES_CORNER[res]


def read(path, name=None):
    """A GDS file and its top cell, or the named cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"layout {path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise WiringError(f"{path} holds {len(tops)} top cells, expected one")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise WiringError(f"{path} holds no cell {name}")
    return layout, cell


def _layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def geometry(layout, cell):
    """{layer name: merged region} of every conductor and via, flattened."""
    found = {}
    for name in CONDUCTORS + [via for via, _, _ in VIAS]:
        found[name] = db.Region(cell.begin_shapes_rec(_layer(layout, name))).merged()
    return found


def labels(layout, cell):
    """{text: (metal, point in dbu)} of the labels on every metal's text and pin layers in the cell itself."""
    found = {}
    for metal in CONDUCTORS:
        for purpose in (".text", ".pin"):
            for shape in cell.shapes(_layer(layout, metal + purpose)).each(db.Shapes.STexts):
                text = shape.text
                place = (metal, db.Point(text.x, text.y))
                if text.string in found and found[text.string] != place:
                    raise WiringError(f"{cell.name}: label {text.string} is placed more than once")
                found[text.string] = place
    return found


def pin_points(layout, cell, names):
    """{name: (metal, point)} of the labels of the named pins. A missing label or one off its metal fails."""
    found, shapes, points = labels(layout, cell), geometry(layout, cell), {}
    for name in names:
        if name not in found:
            raise WiringError(f"{cell.name}: no label {name} on any metal")
        metal, point = found[name]
        if not shapes[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1))):
            raise WiringError(f"{cell.name}: label {name} at {point.to_dtype(layout.dbu)} is not on {metal}")
        points[name] = (metal, point)
    return points


def extraction_tech(wiring="typical"):
    """The conductors and vias of the stack for klayout.pex, each layer under its index in CONDUCTORS + VIAS."""
    if wiring not in SHEET_OHM:
        raise WiringError(f"no wiring corner {wiring}: {', '.join(SHEET_OHM)}")
    index = layer_index()
    stack = pex.RExtractorTech()
    for name in CONDUCTORS:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index[name]
        conductor.resistance = SHEET_OHM[wiring][name]
        # Tesselation gives negative elements around point ports, so squares are counted instead.
        conductor.algorithm = pex.Algorithm.SquareCounting
        stack.add_conductor(conductor)
    for cut, below, above in VIAS:
        via = pex.RExtractorTechVia()
        via.cut_layer = index[cut]
        via.bottom_conductor = index[below]
        via.top_conductor = index[above]
        via.resistance = CUT_OHM[wiring][cut] * CUT_UM[cut] ** 2
        stack.add_via(via)
    return stack


def layer_index():
    return {name: number for number, name in enumerate(CONDUCTORS + [via for via, _, _ in VIAS])}


class Network:
    """Resistors between ports and inner nodes. Ports that the extractor joins without resistance share a node."""

    def __init__(self, resistors, nodes):
        self.resistors = resistors
        self.nodes = nodes
        self._parent = {}
        for a, b, _ in resistors:
            self._parent[self._root(a)] = self._root(b)

    def _root(self, node):
        self._parent.setdefault(node, node)
        while self._parent[node] != node:
            self._parent[node] = self._parent[self._parent[node]]
            node = self._parent[node]
        return node

    def node(self, port):
        """The node that a port sits on."""
        return self.nodes[port]

    def joined(self, first, second):
        """Whether two ports are connected through the network."""
        return self._root(self.nodes[first]) == self._root(self.nodes[second])

    def ohms(self, first, second):
        """Resistance between two ports, every other port open."""
        if not self.joined(first, second):
            raise WiringError(f"ports {first} and {second} are not connected")
        start, end = self.nodes[first], self.nodes[second]
        if start == end:
            return 0.0
        nodes = sorted({node for resistor in self.resistors for node in resistor[:2] if self._root(node) == self._root(start)}, key=str)
        number = {node: index for index, node in enumerate(nodes)}
        conductance = numpy.zeros((len(nodes), len(nodes)))
        for a, b, ohm in self.resistors:
            if a in number:
                i, j = number[a], number[b]
                conductance[i, i] += 1 / ohm
                conductance[j, j] += 1 / ohm
                conductance[i, j] -= 1 / ohm
                conductance[j, i] -= 1 / ohm

        # ground the end, drive 1 A into the start
        keep = [index for index in range(len(nodes)) if index != number[end]]
        current = numpy.zeros(len(keep))
        current[keep.index(number[start])] = 1.0
        volts = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current)
        return float(volts[keep.index(number[start])])


def extract(layout, shapes, polygon_ports, vertex_ports, wiring="typical"):
    """Resistor network of the shapes between the ports.

    The shapes are regions by layer name, and each port maps a key to a metal and a polygon or a point in
    dbu. Inner nodes are named ("inner", number).
    """
    index = layer_index()
    geometry_by_index = {index[name]: region for name, region in shapes.items() if not region.is_empty()}
    polygons, points = {}, {}
    polygon_keys, point_keys = {}, {}
    for key, (metal, polygon) in polygon_ports.items():
        polygons.setdefault(index[metal], []).append(polygon)
        polygon_keys.setdefault(index[metal], []).append(key)
    for key, (metal, point) in vertex_ports.items():
        points.setdefault(index[metal], []).append(point)
        point_keys.setdefault(index[metal], []).append(key)
    network = pex.RNetExtractor(layout.dbu).extract(extraction_tech(wiring), geometry_by_index, points, polygons)

    names = {}
    for node in network.each_node():
        kind = node.type()
        if kind == pex.RNodeType.PolygonPort:
            names[node.object_id()] = polygon_keys[node.layer()][node.port_index()]
        elif kind == pex.RNodeType.VertexPort:
            names[node.object_id()] = point_keys[node.layer()][node.port_index()]
        else:
            names[node.object_id()] = ("inner", len(names))

    resistors, shorts = [], []
    for element in network.each_element():
        a, b, ohm = names[element.a().object_id()], names[element.b().object_id()], element.resistance()
        if not math.isfinite(ohm) or ohm < 0:
            raise WiringError(f"extraction gave {ohm} ohm between {a} and {b}")
        (shorts if ohm == 0 else resistors).append((a, b, ohm))
    return _merged(resistors, shorts, {**polygon_ports, **vertex_ports})


def _merged(resistors, shorts, ports):
    """The network with shorted nodes joined, each under the first port among them."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    order = {key: number for number, key in enumerate(ports)}
    for a, b, _ in shorts:
        first, second = sorted((root(a), root(b)), key=lambda node: order.get(node, len(order)))
        if first != second:
            parent[second] = first
    kept = [(root(a), root(b), ohm) for a, b, ohm in resistors if root(a) != root(b)]
    return Network(kept, {key: root(key) for key in ports})

"""Cross-section field solve"""

import math
import os
import pathlib
import re
import time
from typing import NamedTuple

import klayout.db as db
import numpy as np
import scipy.sparse.linalg
import skfem
from skfem.helpers import dot, grad

from .checks import rules
from .checks.layout import Cell
from .checks.report import CheckError

EPSILON_0 = 8.8541878128e-12
KIT_STACK = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
METALS = rules.METALS

# Neumann boundaries this far past the outermost conductor and above the highest one. Couplings of a
# few fF between lines 4 um to 8 um apart still moved by 1 % when both went from 50 um to 100 um,
# and move by 0.3 % from 100 um to 200 um.
SIDE_MARGIN_UM = 100.0
TOP_MARGIN_UM = 100.0

# Grid lines are EDGE_UM apart at a conductor edge and grow by GROWTH of the distance from it, up
# to LARGEST_UM. Halving all three moves the couplings of the shield cells by less than 1 %.
EDGE_UM = 0.02
GROWTH = 0.25
LARGEST_UM = 2.0

# coordinates closer than this are one grid line
TOLERANCE_UM = 1e-6

STATEMENT = re.compile(r"\s*(?:TECHNOLOGY\s*=\s*(?P<technology>\S+)"
                       r"|(?P<kind>DIELECTRIC|CONDUCTOR|VIA)\s+(?P<name>[A-Za-z_]\w*)\s*\{(?P<fields>[^{}]*)\})")
FIELD = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


class CrossSectionError(Exception):
    """A stack, layout or cut that the solve cannot judge."""


class Layer(NamedTuple):
    name: str
    bottom: float
    top: float
    permittivity: float


class Conductor(NamedTuple):
    """A conductor at the cut: its net, its metal, and its bottom and top in the layout's y (um)."""

    net: str
    metal: str
    bottom: float
    top: float


class Stack:
    """Planar dielectric layers and the heights of the metals above the substrate surface (um)."""

    def __init__(self, layers, metals, source=""):
        self.layers = list(layers)
        self.metals = dict(metals)
        self.source = source
        if not self.layers:
            raise CrossSectionError(f"{source}: no dielectric above the substrate")
        for below, above in zip(self.layers, self.layers[1:]):
            if abs(below.top - above.bottom) > TOLERANCE_UM:
                raise CrossSectionError(f"{source}: {below.name} ends at {below.top} um but {above.name} starts at {above.bottom} um")

    @classmethod
    def read(cls, path):
        """The stack of an ITF file: layers listed top to bottom, each conductor at the bottom of the
        dielectric listed directly above it."""
        path = pathlib.Path(path)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CrossSectionError(f"{path}: cannot read the stack ({error})") from None
        statements = _statements(path, text)

        # stack the layers from the bottom
        height, listed, conductors = 0.0, [], {}
        for index in range(len(statements) - 1, -1, -1):
            kind, name, fields, line = statements[index]
            if kind == "DIELECTRIC":
                thickness = _number(path, line, name, fields, "THICKNESS")
                permittivity = _number(path, line, name, fields, "ER")
                listed.append(Layer(name, round(height, 9), round(height + thickness, 9), permittivity))
                height += thickness
            elif kind == "CONDUCTOR":
                above = statements[index - 1][0] if index > 0 else None
                if above != "DIELECTRIC":
                    raise CrossSectionError(f"{path}:{line}: conductor {name} has no dielectric listed directly above it")
                if name in conductors:
                    raise CrossSectionError(f"{path}:{line}: conductor {name} is listed twice")
                thickness = _number(path, line, name, fields, "THICKNESS")
                conductors[name] = (round(height, 9), round(height + thickness, 9), fields.get("LAYER_TYPE", ""))
        if not listed:
            raise CrossSectionError(f"{path}: no DIELECTRIC in the stack")

        # Trench lies below the silicon surface, so the surface and its ground plane go at the bottom of
        # the dielectric that holds the diffusion (fox), and Trench is dropped with the substrate. fox,
        # nitride and dummyOx are kept as planar layers, with Activ and GatPoly left out. Metal1 then sits
        # 0.04 um above its place in the kit's 2.5D view, which leaves the nitride out, and every higher
        # metal lands where that view has it.
        diffusion = [bottom for bottom, _, kind in conductors.values() if kind.upper() == "DIFFUSION"]
        surface = min(diffusion) if diffusion else 0.0
        layers = [Layer(layer.name, round(max(layer.bottom - surface, 0.0), 9), round(layer.top - surface, 9), layer.permittivity)
                  for layer in listed if layer.top > surface + TOLERANCE_UM]
        metals = {name: (round(bottom - surface, 9), round(top - surface, 9))
                  for name, (bottom, top, _) in conductors.items() if bottom >= surface - TOLERANCE_UM}
        return cls(layers, metals, str(path))

    @property
    def top(self):
        return self.layers[-1].top

    def permittivity(self, heights):
        """Relative permittivity at each height, the top layer carried on above the stack."""
        tops = np.array([layer.top for layer in self.layers[:-1]])
        values = np.array([layer.permittivity for layer in self.layers])
        return values[np.searchsorted(tops, heights, side="right")]

    def interfaces(self):
        return [layer.top for layer in self.layers[:-1]]

    def metal(self, name):
        if name not in self.metals:
            raise CrossSectionError(f"{self.source}: the stack has no conductor {name}")
        return self.metals[name]


def kit_stack():
    """The typical stack of the kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CrossSectionError("PDK_ROOT is not set, so the kit's stack cannot be read")
    return Stack.read(pathlib.Path(root) / KIT_STACK)


def _statements(path, text):
    """(kind, name, fields, line) of every statement, comments ($ to the end of a line) removed."""
    text = re.sub(r"\$[^\n]*", "", text)
    found, position = [], 0
    while text[position:].strip():
        match = STATEMENT.match(text, position)
        start = len(text) - len(text[position:].lstrip())
        line = text.count("\n", 0, start) + 1
        if match is None:
            raise CrossSectionError(f"{path}:{line}: cannot read '{text[start:].splitlines()[0][:60]}'")
        if match.group("kind"):
            fields = match.group("fields")
            if FIELD.sub("", fields).strip():
                raise CrossSectionError(f"{path}:{line}: cannot read the fields of {match.group('name')}: '{fields.strip()}'")
            pairs = {key.upper(): value for key, value in FIELD.findall(fields)}
            found.append((match.group("kind"), match.group("name"), pairs, line))
        position = match.end()
    return found


def _number(path, line, name, fields, key):
    if key not in fields:
        raise CrossSectionError(f"{path}:{line}: {name} has no {key}")
    try:
        value = float(fields[key])
    except ValueError:
        raise CrossSectionError(f"{path}:{line}: {name} {key}={fields[key]} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise CrossSectionError(f"{path}:{line}: {name} {key}={fields[key]} must be above 0")
    return value


# cross-section of a layout

def cross_section(path, cut, nets):
    """Conductors on Metal1 to TopMetal2 that the line x = cut (um) crosses, for the nets that carry the
    labels in nets. Touching pieces of one net on one metal are merged."""
    try:
        cell = Cell(path)
        traced = {net: cell.nets(net) for net in nets}
    except CheckError as error:
        raise CrossSectionError(str(error)) from None
    unlabelled = [net for net, found in traced.items() if not found]
    if unlabelled:
        raise CrossSectionError(f"{path}: no net carries the label {', '.join(unlabelled)}")

    # take a window two database units wide around the cut
    x = cell.to_dbu(cut)
    extent = cell.extent()
    window = db.Region(db.Box(x - 1, extent.bottom - 1, x + 1, extent.top + 1))

    conductors = []
    for metal in METALS:
        claimed = db.Region()
        for net, found in traced.items():
            pieces = (cell.net_region(found, metal) & window).merged()
            claimed += pieces
            for piece in pieces.each():
                box = piece.bbox()
                conductors.append(Conductor(net, metal, cell.um(box.bottom), cell.um(box.top)))

        # refuse metal that belongs to none of the nets
        loose = (cell.region(metal) & window) - claimed
        if not loose.is_empty():
            places = ", ".join(f"{cell.um(piece.bbox().bottom):.3f} to {cell.um(piece.bbox().top):.3f}" for piece in loose.each())
            raise CrossSectionError(f"{path}: {metal} at x = {cut:g} um, y = {places} um is on none of the nets {', '.join(nets)}; "
                                    "a floating or unknown conductor cannot be judged")

    missed = [net for net in nets if not any(conductor.net == net for conductor in conductors)]
    if missed:
        raise CrossSectionError(f"{path}: the cut at x = {cut:g} um crosses no metal of {', '.join(missed)}")
    _check_apart(conductors, path)
    return conductors


def _check_apart(conductors, source, heights=None):
    """Refuse conductors of two nets that touch or overlap, on one metal or, given the metals' heights, on any."""
    for index, first in enumerate(conductors):
        for second in conductors[index + 1:]:
            if heights is None:
                stacked = first.metal == second.metal
            else:
                (first_low, first_high), (second_low, second_high) = heights[first.metal], heights[second.metal]
                stacked = second_low <= first_high + TOLERANCE_UM and first_low <= second_high + TOLERANCE_UM
            beside = second.bottom <= first.top + TOLERANCE_UM and first.bottom <= second.top + TOLERANCE_UM
            if first.net != second.net and stacked and beside:
                where = first.metal if first.metal == second.metal else f"{first.metal} and {second.metal}"
                raise CrossSectionError(f"{source}: {first.net} and {second.net} overlap on {where} "
                                        f"from y = {max(first.bottom, second.bottom):.3f} um")


# field solve

class Capacitance:
    """Maxwell capacitance matrix per unit length (F/m) between nets, the substrate plane on ground."""

    def __init__(self, nets, matrix, ground):
        self.nets, self.matrix, self.ground = tuple(nets), matrix, ground

    def index(self, net):
        if net not in self.nets:
            raise CrossSectionError(f"no net {net} in the solve, which has {', '.join(self.nets)}")
        return self.nets.index(net)

    def between(self, first, second):
        """Mutual capacitance per unit length from first to second, as a positive number."""
        if first == second:
            raise CrossSectionError(f"a mutual capacitance needs two nets, not {first} twice")
        return -float(self.matrix[self.index(first), self.index(second)])

    def to_ground(self, net):
        return self.between(net, self.ground)


def axis(stops, refine, edge=EDGE_UM, growth=GROWTH, largest=LARGEST_UM):
    """Grid coordinates through every stop, EDGE_UM apart at each refine point and growing by growth of
    the distance from the nearest one, at most largest apart."""
    stops = np.unique(np.round(np.asarray(stops, dtype=float) / TOLERANCE_UM) * TOLERANCE_UM)
    refine = np.asarray(sorted(refine), dtype=float)

    def step(place):
        distance = np.min(np.abs(refine - place)) if refine.size else math.inf
        return min(largest, edge + growth * distance)

    # march through each span, then stretch the points to end on the next stop
    points = [stops[0]]
    for start, end in zip(stops, stops[1:]):
        marched = [start]
        while marched[-1] < end - TOLERANCE_UM:
            marched.append(marched[-1] + step(marched[-1]))
        if len(marched) > 2 and marched[-1] - end > end - marched[-2]:
            marched.pop()
        scale = (end - start) / (marched[-1] - start)
        points += [start + (place - start) * scale for place in marched[1:]]
    return np.array(points)


def solve(conductors, stack, ground, side_margin=SIDE_MARGIN_UM, top_margin=TOP_MARGIN_UM, mesh_scale=1.0, verbose=False):
    """Capacitance per unit length between the nets of the conductors, the substrate surface (y from the
    side margins, height 0) belonging to the net ground. The sides and the top are Neumann boundaries."""
    started = time.perf_counter()
    conductors = list(conductors)
    if not conductors:
        raise CrossSectionError("no conductor to solve")
    for conductor in conductors:
        if not conductor.top > conductor.bottom:
            raise CrossSectionError(f"{conductor.net} on {conductor.metal} has no width ({conductor.bottom} to {conductor.top} um)")
    heights = {conductor.metal: stack.metal(conductor.metal) for conductor in conductors}
    for metal, (bottom, _) in heights.items():
        if bottom <= TOLERANCE_UM:
            raise CrossSectionError(f"{metal} is not above the substrate surface in {stack.source}")
    _check_apart(conductors, "the cross-section", heights)
    nets = list(dict.fromkeys(conductor.net for conductor in conductors))
    if ground not in nets:
        nets.append(ground)

    # lay the grid through every conductor edge and layer interface
    left = min(conductor.bottom for conductor in conductors) - side_margin
    right = max(conductor.top for conductor in conductors) + side_margin
    roof = max(stack.top, max(top for _, top in heights.values()) + top_margin)
    edges_y = [place for conductor in conductors for place in (conductor.bottom, conductor.top)]
    edges_z = sorted({place for pair in heights.values() for place in pair})
    sizes = dict(edge=EDGE_UM * mesh_scale, growth=GROWTH * mesh_scale, largest=LARGEST_UM * mesh_scale)
    across = axis([left, right] + edges_y, edges_y, **sizes)
    up = axis([0.0, roof] + edges_z + [place for place in stack.interfaces() if place < roof], edges_z, **sizes)
    mesh = skfem.MeshTri.init_tensor(across, up)

    # assemble with the permittivity of each triangle's layer
    basis = skfem.Basis(mesh, skfem.ElementTriP1())
    centres = mesh.p[1, mesh.t].mean(axis=0)
    permittivity = basis.with_element(skfem.ElementTriP0()).interpolate(stack.permittivity(centres))
    stiffness = _laplace.assemble(basis, permittivity=permittivity).tocsr()

    # hold every conductor's nodes, and the surface's on ground
    y, z = mesh.p
    owner = np.full(mesh.p.shape[1], -1)
    owner[z <= TOLERANCE_UM] = nets.index(ground)
    for conductor in conductors:
        bottom, top = heights[conductor.metal]
        inside = ((y >= conductor.bottom - TOLERANCE_UM) & (y <= conductor.top + TOLERANCE_UM)
                  & (z >= bottom - TOLERANCE_UM) & (z <= top + TOLERANCE_UM))
        owner[inside] = nets.index(conductor.net)
    fixed = owner >= 0
    free = ~fixed

    # factor once, solve for each net at 1 V, and take its charges from the reaction K phi at the held nodes
    factor = scipy.sparse.linalg.splu(stiffness[free][:, free].tocsc())
    coupled = stiffness[free][:, fixed]
    matrix = np.zeros((len(nets), len(nets)))
    for column in range(len(nets)):
        potential = np.zeros(mesh.p.shape[1])
        potential[owner == column] = 1.0
        potential[free] = factor.solve(-(coupled @ potential[fixed]))
        reaction = stiffness @ potential
        matrix[:, column] = [reaction[owner == row].sum() for row in range(len(nets))]
    matrix *= EPSILON_0

    if verbose:
        print(f"cross-section: {len(across)} x {len(up)} grid, {free.sum()} free nodes, {len(conductors)} conductors, "
              f"{left:.2f} to {right:.2f} um across, 0 to {roof:.2f} um up, {time.perf_counter() - started:.2f} s")
    return Capacitance(nets, matrix, ground)


@skfem.BilinearForm
def _laplace(u, v, w):
    return w.permittivity * dot(grad(u), grad(v))


class Coupling(NamedTuple):
    """Capacitances of a line of some length (F)."""

    between: float
    first_to_ground: float
    second_to_ground: float


def coupling(path, length, first, second, ground="VSS", cut=None, stack=None, verbose=False):
    """Coupling between two nets and from each to ground over length (um), solved at the cut (um,
    the middle of a line drawn from x = 0 when not given) and taken as uniform along the line."""
    cut = length / 2 if cut is None else cut
    stack = kit_stack() if stack is None else stack
    found = solve(cross_section(path, cut, [first, second, ground]), stack, ground, verbose=verbose)
    metres = length * 1e-6
    return Coupling(found.between(first, second) * metres, found.to_ground(first) * metres, found.to_ground(second) * metres)

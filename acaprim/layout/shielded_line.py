"""Shielded signal line"""

import klayout.db as db

from .. import params, spice, tech
from . import base

LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1")
MIN_WIDTH_UM = {"Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
# Mn.b, Mn.e (a line over 0.39 um, run over 1 um), Mn.f (a line over 10 um, run over 10 um), TM1.b
SPACE_UM = {"Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
WIDE_SPACE_UM = 0.24
WIDE_UM = 0.39
VERY_WIDE_SPACE_UM = 0.6
VERY_WIDE_UM = 10.0
# Slt.c: wider metal needs slits, so the plane and the cover stay below it
PLANE_MAX_UM = 30.0
MIN_LENGTH_UM = 2.0

AGGRESSOR_SPACE_UM = 2.0
FENCE_PITCH_UM = 2.0
TIE_UM = 0.78
# the far tie reaches this far past the highest strap, beyond the ptap1's Metal1 inset
TIE_OVER_UM = 0.3
# stack pads keep Mn.d (0.144 um2) on the intermediate metals
PAD_UM = 0.39

# Each line ends on the drain of an off NMOS (gate, source and body on VSS), whose junction also
# discharges the line in processing. It gives LVS the device that signoff needs in an analog cell,
# and the far end a node of its own in the extracted netlist. The kit's dantenna would do the same,
# but Magic's resistance extraction crashes on it.
LOAD_WIDTH_UM = 0.5
LOAD_LENGTH_UM = 0.13
LOAD_MODEL = "sg13_lv_nmos"
LOAD_GAP_UM = 0.3
# gate contact below the channel: Cnt.d, Cnt.e, Gat.d
GATE_CONTACT_UM = 0.16
GATE_POLY_OVER_UM = 0.07
GATE_CONTACT_DROP_UM = 0.26
METAL1_ENDCAP_UM = 0.05


def cover_metal(layer):
    return tech.METALS[tech.METALS.index(layer) + 1]


def fence_width(layer):
    """Narrowest side line that holds the fence cuts below and above it with their enclosures."""
    vias = [tech.VIAS[tech.VIA_BELOW[layer]], tech.VIAS[tech.VIA_BELOW[cover_metal(layer)]]]
    return max([MIN_WIDTH_UM[layer]] + [base.snap(via["size"] + 2 * via["enclosure"]) for via in vias])


def least_gap(layer, width, shield_width, length):
    if layer == "TopMetal1":
        return SPACE_UM[layer]
    widest = max(width, shield_width)
    if widest > VERY_WIDE_UM and length > VERY_WIDE_UM:
        return VERY_WIDE_SPACE_UM
    if widest > WIDE_UM and length > 1.0:
        return WIDE_SPACE_UM
    return SPACE_UM[layer]


def check(layer, width, length, gap, shield_width, aggressor, shield):
    if layer == "Metal2":
        raise params.ParameterError("layer", layer, "has no metal two layers below for the plane; use Metal3 to TopMetal1")
    params.choice("layer", layer, LAYERS)
    params.length("width", width, MIN_WIDTH_UM[layer])
    params.length("length", length, MIN_LENGTH_UM)
    shield_width = fence_width(layer) if shield_width is None else shield_width
    params.length("shield_width", shield_width, fence_width(layer))
    params.length("gap", gap, least_gap(layer, width, shield_width, length))
    for name, value in (("aggressor", aggressor), ("shield", shield)):
        if not isinstance(value, bool):
            raise params.ParameterError(name, value, "must be True or False")
    plane = 2 * shield_width + 2 * gap + width
    if plane > PLANE_MAX_UM + 1e-9:
        raise params.ParameterError("width", width, f"the plane and cover (width + 2 gap + 2 shield_width) are {plane:g} um, at most {PLANE_MAX_UM:g} um (Slt.c)")
    return shield_width


def rows(width, gap, shield_width, aggressor=False):
    """Bottom and top of each line across the cell: the low side line, the signal A, the high side
    line and the aggressor AGG."""
    signal = (shield_width + gap, shield_width + gap + width)
    found = {"low": (0.0, shield_width), "A": signal, "high": (signal[1] + gap, signal[1] + gap + shield_width)}
    if aggressor:
        outer = found["high"][1] + AGGRESSOR_SPACE_UM
        found["AGG"] = (outer, outer + width)
    return found


def schematic(name, layer, width, length, gap, shield_width=None, aggressor=False, shield=True):
    shield_width = check(layer, width, length, gap, shield_width, aggressor, shield)
    ports = ["A", "VSS"] + (["AGG"] if aggressor else [])
    comment = (f"shielded_line {layer} width={width:g} length={length:g} gap={gap:g} shield_width={shield_width:g}"
               + " aggressor" * aggressor + " no shield" * (not shield))
    circuit = spice.Subcircuit(name, ports, comment=comment)
    size = f"w={spice.number(LOAD_WIDTH_UM)} l={spice.number(LOAD_LENGTH_UM)} ng=1"
    circuit.add(f"XM1 A VSS VSS VSS {LOAD_MODEL} {size}")
    if aggressor:
        circuit.add(f"XM2 AGG VSS VSS VSS {LOAD_MODEL} {size}")
    if shield:
        circuit.lists = {"shielded": [{"net": "A", "layer": layer, "ground": "VSS", "cover": cover_metal(layer)}]}
    return circuit, shield_width


def shielded_line(layout, name, layer, width, length, gap, shield_width=None, aggressor=False, shield=True):
    """A straight line on layer between grounded side lines, over a plane two metals below and under a
    cover one metal above, with via fences from the side lines to both, and substrate ties under both
    ends of the plane.

    With aggressor, a line of the same width runs AGGRESSOR_SPACE_UM outside the high side line. Without
    shield, the side lines, the strips under them and the fences are left out, and A is not listed as
    shielded. That bare line is the reference for the isolation bench's hand check.
    """
    circuit, shield_width = schematic(name, layer, width, length, gap, shield_width, aggressor, shield)
    top = layout.create_cell(name)
    index = tech.METALS.index(layer)
    middle, plane = tech.METALS[index - 1], tech.METALS[index - 2]
    found = rows(width, gap, shield_width, aggressor)
    lines = {port: found[port] for port in ("A", "AGG") if port in found}
    height = found["high"][1]

    # draw the lines, the plane, and the side lines with their strips and fences
    for low, high in lines.values():
        base.box(layout, top, layer, 0.0, low, length, high)
    base.box(layout, top, plane, 0.0, 0.0, length, height)
    if shield:
        cover = cover_metal(layer)
        base.box(layout, top, cover, 0.0, 0.0, length, height)
        for side in ("low", "high"):
            low, high = found[side]
            base.box(layout, top, layer, 0.0, low, length, high)
            base.box(layout, top, middle, 0.0, low, length, high)
            _fence(layout, top, [tech.VIA_BELOW[layer], tech.VIA_BELOW[middle], tech.VIA_BELOW[cover]], length, low, high)

    # drop each line onto its load past the far end
    load = _load(layout)
    reach = max(_drop(layout, top, layer, middle, length, low, high, load) for low, high in lines.values())

    # tie both ends of the plane to the substrate; the far tie also takes the loads' straps
    _tie(layout, top, plane, 0.0, height)
    _tie(layout, top, plane, length - TIE_UM, max(height, base.snap(reach + TIE_OVER_UM)))

    # label every port at the near end
    x = base.snap(min(1.0, length / 4))
    for port, (low, high) in lines.items():
        base.label(layout, top, layer, port, x, base.snap((low + high) / 2))
    if shield:
        base.label(layout, top, layer, "VSS", x, base.snap(sum(found["low"]) / 2))
    else:
        base.label(layout, top, plane, "VSS", x, base.snap(height / 2))
    return top, circuit


def _fence(layout, top, vias, length, low, high):
    """Columns of cuts of every via in vias along a side line, on FENCE_PITCH_UM."""
    edge = max(tech.VIAS[via]["enclosure"] + tech.VIAS[via]["size"] / 2 for via in vias)
    count = int((length - 2 * edge) / FENCE_PITCH_UM + 1e-6) + 1
    first = (length - (count - 1) * FENCE_PITCH_UM) / 2
    for number in range(count):
        centre = first + number * FENCE_PITCH_UM
        for via in vias:
            rule = tech.VIAS[via]
            left = base.snap(centre - rule["size"] / 2)
            base.via_array(layout, top, via, left, low + rule["enclosure"], left + rule["size"], high - rule["enclosure"])


def _tie(layout, top, plane, left, span):
    """A ptap1 under the plane, joined from Metal1 up to the plane's metal."""
    tie = base.kit_cell(layout, "ptap1", {"w": f"{TIE_UM}u", "l": f"{span}u"})
    base.place(top, tie, left, 0.0)
    metal = db.Region(tie.begin_shapes_rec(base.layer(layout, "Metal1"))).bbox().to_dtype(layout.dbu).moved(left, 0.0)
    if plane != "Metal1":
        base.stack(layout, top, "Metal1", plane, metal.left, metal.bottom, metal.right, metal.top)


def _load(layout):
    """The load's PCell and its parts in the PCell's own coordinates: source and drain strips, gate,
    Activ, the gate contact to draw and the stack pad on the drain."""
    device = base.kit_cell(layout, "nmos", {"w": f"{LOAD_WIDTH_UM}u", "l": f"{LOAD_LENGTH_UM}u", "ng": 1})
    strips = sorted((shape.dbox for shape in device.shapes(base.layer(layout, "Metal1")).each()), key=lambda found: found.left)
    gates = [shape.dbox for shape in device.shapes(base.layer(layout, "GatPoly")).each()]
    if len(strips) != 2 or len(gates) != 1:
        raise RuntimeError("nmos PCell: expected two Metal1 strips and one gate")
    activ = db.Region(device.begin_shapes_rec(base.layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)
    left = base.snap(gates[0].center().x - GATE_CONTACT_UM / 2)
    top = activ.bottom - GATE_CONTACT_DROP_UM
    pad_left, pad_bottom = base.snap(strips[1].center().x - PAD_UM / 2), base.snap(activ.center().y - PAD_UM / 2)
    return {"cell": device, "source": strips[0], "gate": gates[0], "activ": activ,
            "contact": db.DBox(left, top - GATE_CONTACT_UM, left + GATE_CONTACT_UM, top),
            "pad": db.DBox(pad_left, pad_bottom, pad_left + PAD_UM, pad_bottom + PAD_UM)}


def _drop(layout, top, layer, middle, length, low, high, load):
    """The line's far end: cuts to the metal below, a strip on that metal past the plane, and a stack
    down to the drain of the load, whose source and gate are strapped in Metal1 to the far tie. Returns
    the top of the strap."""
    rule = tech.VIAS[tech.VIA_BELOW[layer]]
    side = min(rule["enclosure"], (high - low - rule["size"]) / 2)
    right = length - rule["enclosure"]
    base.via_array(layout, top, tech.VIA_BELOW[layer], right - rule["size"], low + side, right, high - side)

    # place the load with its drain pad on the line's centre
    origin_x = length + LOAD_GAP_UM - load["activ"].left
    origin_y = base.snap((low + high) / 2 - load["pad"].center().y)
    base.place(top, load["cell"], origin_x, origin_y)
    pad = load["pad"].moved(origin_x, origin_y)
    base.box(layout, top, middle, right - rule["size"] - rule["enclosure"], low, pad.right, high)
    base.stack(layout, top, "Metal1", middle, pad.left, pad.bottom, pad.right, pad.top)

    # contact the gate below the channel and strap it with the source to the far tie
    gate, contact = load["gate"].moved(origin_x, origin_y), load["contact"].moved(origin_x, origin_y)
    over, cap = GATE_POLY_OVER_UM, METAL1_ENDCAP_UM
    base.box(layout, top, "GatPoly", gate.left, contact.bottom - over, gate.right, gate.bottom)
    base.box(layout, top, "GatPoly", contact.left - over, contact.bottom - over, contact.right + over, contact.top + over)
    base.box(layout, top, "Cont", contact.left, contact.bottom, contact.right, contact.top)
    source = load["source"].moved(origin_x, origin_y)
    base.box(layout, top, "Metal1", source.left, contact.bottom - cap, contact.right + cap, contact.top + cap)
    base.box(layout, top, "Metal1", length - TIE_UM / 2, contact.bottom - cap, source.right, source.top)
    return source.top

"""Substrate and well guard rings"""

import math
import numbers
import re

import klayout.db as db

from .. import params, spice, tech
from . import base

KINDS = ("ptap", "ntap")

# contact row: Cnt.a, Cnt.b, Cnt.c
CONTACT_UM = 0.16
CONTACT_SPACE_UM = 0.18
CONTACT_PITCH_UM = CONTACT_UM + CONTACT_SPACE_UM
CONTACT_INSET_UM = 0.07
# Cnt.b1 asks for 0.2 um in arrays over 4 x 4, so a wide ring keeps to 4 rows
CONTACT_ROWS_MAX = 4
MIN_WIDTH_UM = CONTACT_UM + 2 * CONTACT_INSET_UM
# LU.c1 and LU.d1 allow 6 um of tie beyond the outer contact row
MAX_WIDTH_UM = 10.0

# implant and well around the ring: pSD.c1 and the kit's ntap1 (NW_e)
PSD_OVER_UM = 0.03
NWELL_OVER_UM = 0.24
# holes: pSD.b and pSD.l, NW.b, Act.b and Act.e
PSD_NOTCH_UM = 0.31
PSD_HOLE_AREA_UM2 = 0.25
NWELL_NOTCH_UM = 0.62
ACTIV_HOLE_AREA_UM2 = 0.15

# signoff's LVS refuses an analog cell without a device, so the standalone ring holds the kit's antenna
# diode. Its substrate or well side reaches the ring's port only through the ring, so LVS also proves
# that the ring is a tie. The diode's Metal1 grows by M1.c1 around its contacts.
DIODE_UM = 0.78
DIODE_GAP_UM = 0.3
DIODE_METAL_GROW_UM = 0.05
DIODE_PORT = "D"
DEFAULT_NET = {"ptap": "VSS", "ntap": "VDD"}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise params.ParameterError(name, value, "must be four finite coordinates in um")
    if not tech.on_grid(value):
        raise params.ParameterError(name, value, f"must lie on the {tech.GRID_UM * 1000:g} nm grid")
    return float(value)


def check_ring(box, width, kind, filled=False):
    """The ring's own limits. Returns the box as four floats."""
    params.choice("kind", kind, KINDS)
    params.length("width", width, MIN_WIDTH_UM)
    if width > MAX_WIDTH_UM + 1e-9:
        raise params.ParameterError("width", width, f"must be at most {MAX_WIDTH_UM:g} um (LU.c1, LU.d1)")
    if not isinstance(filled, bool):
        raise params.ParameterError("filled", filled, "must be True or False")
    if isinstance(box, (str, bytes)) or not hasattr(box, "__len__") or len(box) != 4:
        raise params.ParameterError("box", box, "must be (left, bottom, right, top) in um")
    left, bottom, right, top = (_number("box", value) for value in box)
    inner_width, inner_height = right - left, top - bottom
    least = minimum_box(kind, filled)
    if min(inner_width, inner_height) < least - 1e-9:
        raise params.ParameterError("box", box, f"a {kind} ring needs a box of at least {least:g} um each way")
    if kind == "ptap" and (inner_width - 2 * PSD_OVER_UM) * (inner_height - 2 * PSD_OVER_UM) < PSD_HOLE_AREA_UM2 - 1e-9:
        raise params.ParameterError("box", box, f"the pSD hole must be at least {PSD_HOLE_AREA_UM2:g} um2 (pSD.l)")
    if inner_width * inner_height < ACTIV_HOLE_AREA_UM2 - 1e-9:
        raise params.ParameterError("box", box, f"the Activ hole must be at least {ACTIV_HOLE_AREA_UM2:g} um2 (Act.e)")
    return left, bottom, right, top


def minimum_box(kind, filled=False):
    if kind == "ptap":
        return PSD_NOTCH_UM + 2 * PSD_OVER_UM
    if filled:
        return tech.ACTIV_SPACE_UM
    return NWELL_NOTCH_UM + 2 * NWELL_OVER_UM


def _rows(width):
    return min(CONTACT_ROWS_MAX, int((width - 2 * CONTACT_INSET_UM + CONTACT_SPACE_UM) / CONTACT_PITCH_UM + 1e-6))


def _run(low, high):
    """Starts of the contacts that fit between low and high on the contact pitch, centred on the grid."""
    if high - low < CONTACT_UM - 1e-9:
        return []
    count = int((high - low - CONTACT_UM) / CONTACT_PITCH_UM + 1e-6) + 1
    start = base.snap((low + high - (count - 1) * CONTACT_PITCH_UM - CONTACT_UM) / 2)
    return [start + index * CONTACT_PITCH_UM for index in range(count)]


def ring(layout, cell, box, width=MIN_WIDTH_UM, kind="ptap", filled=False):
    """A closed tie ring around box (left, bottom, right, top in um), drawn into cell.

    Returns the outer edge of the ring's Activ and Metal1 as (left, bottom, right, top), and the four
    Metal1 rectangles, bottom, top, left and right. pSD reaches PSD_OVER_UM beyond both edges of a ptap
    ring, and NWell NWELL_OVER_UM beyond an ntap ring (over the whole box when filled).
    """
    left, bottom, right, top = check_ring(box, width, kind, filled)
    outer = tuple(base.snap(value) for value in (left - width, bottom - width, right + width, top + width))
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]

    # draw Activ and Metal1 on the same four rectangles
    for side in sides:
        base.box(layout, cell, "Activ", *side)
        base.box(layout, cell, "Metal1", *side)

    # cover the ring with its implant or well
    if kind == "ptap":
        _frame(layout, cell, "pSD", outer, (left, bottom, right, top), PSD_OVER_UM)
    elif filled:
        grow = NWELL_OVER_UM
        base.box(layout, cell, "NWell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    else:
        _frame(layout, cell, "NWell", outer, (left, bottom, right, top), NWELL_OVER_UM)

    # run the contact rows around the whole loop
    rows = _rows(width)
    band = rows * CONTACT_UM + (rows - 1) * CONTACT_SPACE_UM
    margin = base.snap((width - band) / 2)
    tracks = [margin + row * CONTACT_PITCH_UM for row in range(rows)]
    for offset in tracks:
        for x in _run(outer[0] + margin, outer[2] - margin):
            base.box(layout, cell, "Cont", x, outer[1] + offset, x + CONTACT_UM, outer[1] + offset + CONTACT_UM)
            base.box(layout, cell, "Cont", x, outer[3] - offset - CONTACT_UM, x + CONTACT_UM, outer[3] - offset)
    low = outer[1] + tracks[-1] + CONTACT_UM + CONTACT_SPACE_UM
    high = outer[3] - tracks[-1] - CONTACT_UM - CONTACT_SPACE_UM
    for offset in tracks:
        for y in _run(low, high):
            base.box(layout, cell, "Cont", outer[0] + offset, y, outer[0] + offset + CONTACT_UM, y + CONTACT_UM)
            base.box(layout, cell, "Cont", outer[2] - offset - CONTACT_UM, y, outer[2] - offset, y + CONTACT_UM)
    return outer, sides


def _frame(layout, cell, name, outer, inner, grow):
    """A rectangular frame from inner shrunk by grow to outer grown by grow."""
    left, bottom, right, top = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
    hole = (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
    base.box(layout, cell, name, left, bottom, right, hole[1])
    base.box(layout, cell, name, left, hole[3], right, top)
    base.box(layout, cell, name, left, hole[1], hole[0], hole[3])
    base.box(layout, cell, name, hole[2], hole[1], right, hole[3])


def check(box_width, box_height, width, kind, net, diode):
    params.choice("kind", kind, KINDS)
    params.length("box_width", box_width)
    params.length("box_height", box_height)
    params.length("width", width, MIN_WIDTH_UM)
    if not isinstance(diode, bool):
        raise params.ParameterError("diode", diode, "must be True or False")
    if not diode:
        raise params.ParameterError("diode", diode, "a ring drawn as its own cell must hold the antenna diode, because "
                                    "signoff's LVS refuses a cell without a device. Use ring() to draw a ring without "
                                    "a device inside another cell")
    if net is not None and (not isinstance(net, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", net) or net.upper() == DIODE_PORT):
        raise params.ParameterError("net", net, f"must be a plain net name other than {DIODE_PORT}")
    least = DIODE_UM + 2 * DIODE_GAP_UM
    for name, value in (("box_width", box_width), ("box_height", box_height)):
        if value < least - 1e-9:
            raise params.ParameterError(name, value, f"must be at least {least:g} um to hold the diode")
    check_ring((0.0, 0.0, box_width, box_height), width, kind, filled=kind == "ntap")
    return net or DEFAULT_NET[kind]


def schematic(name, box_width, box_height, width, kind="ptap", net=None, diode=True):
    net = check(box_width, box_height, width, kind, net, diode)
    circuit = spice.Subcircuit(name, [net, DIODE_PORT], comment=f"guard_ring {kind} box={box_width}x{box_height} width={width}")
    size = f"w={spice.number(DIODE_UM)} l={spice.number(DIODE_UM)}"
    if kind == "ptap":
        circuit.add(f"XD1 {net} {DIODE_PORT} dantenna {size}")
        circuit.lists = {"guarded": [{"devices": "dantenna", "ring": "ptap"}]}
    else:
        circuit.add(f"XD1 {DIODE_PORT} {net} dpantenna {size}")
        circuit.lists = {"guarded": [{"devices": "dpantenna", "ring": "ntap"}]}
    return circuit, net


def guard_ring(layout, name, box_width, box_height, width, kind="ptap", net=None, diode=True):
    """A ring around one antenna diode. An ntap ring's NWell covers the box."""
    circuit, net = schematic(name, box_width, box_height, width, kind, net, diode)
    top = layout.create_cell(name)
    _, metal = ring(layout, top, (0.0, 0.0, box_width, box_height), width, kind, filled=kind == "ntap")

    # place the diode in the lower left corner of the box
    device = base.kit_cell(layout, "dantenna" if kind == "ptap" else "dpantenna", {"w": f"{DIODE_UM}u", "l": f"{DIODE_UM}u"})
    pad = db.Region(device.begin_shapes_rec(base.layer(layout, "Metal1"))).bbox().to_dtype(layout.dbu)
    base.place(top, device, DIODE_GAP_UM, DIODE_GAP_UM)
    grow = DIODE_METAL_GROW_UM
    pad = pad.moved(DIODE_GAP_UM, DIODE_GAP_UM)
    base.box(layout, top, "Metal1", pad.left - grow, pad.bottom - grow, pad.right + grow, pad.top + grow)
    base.label(layout, top, "Metal1", DIODE_PORT, pad.center().x, pad.center().y)

    # label the rail on the bottom side
    bottom = metal[0]
    base.label(layout, top, "Metal1", net, base.snap((bottom[0] + bottom[2]) / 2), base.snap((bottom[1] + bottom[3]) / 2))
    return top, circuit

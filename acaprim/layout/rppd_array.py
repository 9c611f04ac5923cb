"""rppd segment array"""

import klayout.db as db

from .. import params, spice, tech
from . import base

# space between neighbouring resistor bodies
BODY_GAP_UM = 0.9
TIE_GAP_UM = 0.6
TIE_WIDTH_UM = 0.78
STRAP_GAP_UM = 0.4
STRAP_HEIGHT_UM = 0.3


def check(width, segments, ohms=None, length=None, connection="series", dummies=1):
    params.length("width", width, tech.RPPD_MIN_WIDTH_UM)
    params.integer("segments", segments, 1)
    params.choice("connection", connection, ("series", "parallel"))
    params.integer("dummies", dummies, 0)
    if (ohms is None) == (length is None):
        raise params.ParameterError("ohms", ohms, "give either ohms or length, not both")
    if length is None:
        params.positive("ohms", ohms)
        share = ohms / segments if connection == "series" else ohms * segments
        length = tech.rppd_segment_length(width, share)
        if not length >= tech.RPPD_MIN_LENGTH_UM:
            least = tech.rppd_segment_sized_ohm(width, tech.RPPD_MIN_LENGTH_UM)
            least = least * segments if connection == "series" else least / segments
            raise params.ParameterError("ohms", ohms, f"needs segments shorter than the kit's {tech.RPPD_MIN_LENGTH_UM} um; at least {least:.1f} ohm here")
    return params.length("length", length, tech.RPPD_MIN_LENGTH_UM)


def typical_ohms(width, length, segments, connection, extracted=True):
    """Typical array resistance after extraction, or as the schematic simulates it, without the Metal1 joints."""
    one = (tech.rppd_segment_extracted_ohm if extracted else tech.rppd_segment_ohm)(width, length)
    return one * segments if connection == "series" else one / segments


def schematic(name, width, segments, ohms=None, length=None, connection="series", dummies=1):
    length = check(width, segments, ohms, length, connection, dummies)
    value = typical_ohms(width, length, segments, connection)
    drawn = typical_ohms(width, length, segments, connection, extracted=False)
    circuit = spice.Subcircuit(name, ["A", "B", "VSS"],
                               comment=f"rppd_array w={width} l={length} segments={segments} {connection} dummies={dummies}, "
                                       f"typical {drawn:.2f} ohm in the schematic, {value:.2f} ohm extracted")
    size = f"w={spice.number(width)} l={spice.number(length)} b=0"
    for index in range(1, segments + 1):
        if connection == "parallel":
            ends = "A B"
        else:
            ends = ("A" if index == 1 else f"n{index - 1}") + " " + ("B" if index == segments else f"n{index}")
        circuit.add(f"XR{index} {ends} VSS rppd {size}")
    for index in range(1, 2 * dummies + 1):
        circuit.add(f"XD{index} VSS VSS VSS rppd {size}")
    return circuit, length, value


def rppd_array(layout, name, width, segments, ohms=None, length=None, connection="series", dummies=1):
    """Straight segments side by side, joined in Metal1, with end dummies and a substrate tie tied to VSS."""
    circuit, length, _ = schematic(name, width, segments, ohms, length, connection, dummies)
    top = layout.create_cell(name)
    segment = base.kit_cell(layout, "rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0})
    heads = sorted((shape.dbox for shape in segment.shapes(base.layer(layout, "Metal1")).each()), key=lambda found: found.bottom)
    if len(heads) != 2:
        raise RuntimeError("rppd PCell: expected two Metal1 heads")
    low, high = heads
    pitch = base.snap(width + BODY_GAP_UM)

    # segments and dummies
    total = segments + 2 * dummies
    origins = [index * pitch for index in range(total)]
    for x in origins:
        base.place(top, segment, x, 0)
    active = origins[dummies:dummies + segments]
    dummy = origins[:dummies] + origins[dummies + segments:]

    # joints: series alternate between the two ends, parallel join every end
    if connection == "series":
        for index, (x, following) in enumerate(zip(active, active[1:])):
            head = high if index % 2 == 0 else low
            base.box(layout, top, "Metal1", x + head.left, head.bottom, following + head.right, head.top)
        far = high if segments % 2 else low
        ends = {"A": (active[0], low), "B": (active[-1], far)}
    else:
        for head in (low, high):
            base.box(layout, top, "Metal1", active[0] + head.left, head.bottom, active[-1] + head.right, head.top)
        ends = {"A": (active[0], low), "B": (active[0], high)}

    # VSS straps beyond both heads, with a tab from each dummy head
    below = low.bottom - STRAP_GAP_UM
    above = high.top + STRAP_GAP_UM
    for x in dummy:
        base.box(layout, top, "Metal1", x + low.left, below - 0.01, x + low.right, low.bottom + 0.01)
        base.box(layout, top, "Metal1", x + high.left, high.top - 0.01, x + high.right, above + 0.01)

    # substrate tie left of the row, joined to both straps
    bounds = db.Region(segment.begin_shapes_rec(base.layer(layout, "pSD"))).bbox().to_dtype(layout.dbu)
    tie_left = base.snap(origins[0] + bounds.left - TIE_GAP_UM - TIE_WIDTH_UM)
    tie_bottom = base.snap(below - STRAP_HEIGHT_UM)
    tie = base.kit_cell(layout, "ptap1", {"w": f"{TIE_WIDTH_UM}u", "l": f"{base.snap(above + STRAP_HEIGHT_UM - tie_bottom)}u"})
    base.place(top, tie, tie_left, tie_bottom)
    rail = db.Region(tie.begin_shapes_rec(base.layer(layout, "Metal1"))).bbox().to_dtype(layout.dbu).moved(tie_left, tie_bottom)
    right = origins[-1] + low.right
    base.box(layout, top, "Metal1", rail.left, below - STRAP_HEIGHT_UM, right, below)
    base.box(layout, top, "Metal1", rail.left, above, right, above + STRAP_HEIGHT_UM)

    for port, (x, head) in ends.items():
        base.label(layout, top, "Metal1", port, x + head.center().x, head.center().y)
    base.label(layout, top, "Metal1", "VSS", rail.center().x, rail.center().y)
    return top, circuit

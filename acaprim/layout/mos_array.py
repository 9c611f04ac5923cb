"""Strapped MOS array for large devices"""

import math

import klayout.db as db

from .. import params, spice, tech
from . import base, guard_ring, mos_mirror

MAX_ROWS = 20
MAX_COLUMNS = 20
MAX_MILLIAMPS = 100.0

# Maximum DC currents for 11 years at 105 C (SG13G2 process specification, 2.15). The PCells draw
# 0.16 um source and drain strips, which fall under the fixed Metal1 limit.
STRIP_MAX_MA = 0.36
METAL1_MA_PER_UM = 1.0
# Metal2 to Metal5, over 0.3 um wide
METAL_MA_PER_UM = 2.0
VIA_MA = 0.4

UNIT_GAP_UM = 0.5
TRACK_UM = mos_mirror.TRACK_UM
# room between the gate track and the drain rail above it
DRAIN_GAP_UM = 0.3
ROW_GAP_UM = 0.5
RAIL_MIN_UM = 2.0
TRUNK_MIN_UM = 2.0
GATE_TRUNK_UM = 1.0
TRUNK_GAP_UM = 0.6
TRUNK_METALS = ("Metal3", "Metal4")


def check(flavour, polarity, width, length, fingers, columns, rows, milliamps):
    """The device, and the current that one source or drain strip carries at full load."""
    # the mirror's device limits; its unit order is not used here
    device, _ = mos_mirror.check(flavour, polarity, width, length, fingers, 1, None, 0)
    params.integer("columns", columns, 1, MAX_COLUMNS)
    params.integer("rows", rows, 1, MAX_ROWS)
    params.positive("milliamps", milliamps)
    if milliamps > MAX_MILLIAMPS:
        raise params.ParameterError("milliamps", milliamps, f"must be at most {MAX_MILLIAMPS:g} mA")

    # an inner strip feeds the fingers on both of its sides from one end
    strip = 2 * milliamps / (fingers * columns * rows)
    if strip > STRIP_MAX_MA + 1e-9:
        most = STRIP_MAX_MA * fingers * columns * rows / 2
        raise params.ParameterError("milliamps", milliamps, f"puts {strip:.3f} mA on a 0.16 um Metal1 strip, above the "
                                    f"{STRIP_MAX_MA:g} mA of the kit; at most {most:.3g} mA with {fingers * columns * rows} fingers")
    return device, strip


def ports(polarity):
    return ["D", "G", "S", "VSS"] if polarity == "nmos" else ["D", "G", "S"]


def schematic(name, flavour, polarity, width, length, fingers, columns=1, rows=1, milliamps=1.0):
    device, strip = check(flavour, polarity, width, length, fingers, columns, rows, milliamps)
    bulk = "VSS" if polarity == "nmos" else "S"
    total = width * fingers * columns * rows
    comment = (f"mos_array {flavour} {polarity} w={width:g} l={length:g} fingers={fingers} columns={columns} rows={rows} "
               f"total_w={total:g} milliamps={milliamps:g} strip_ma={strip:.3f} bulk={bulk}")
    circuit = spice.Subcircuit(name, ports(polarity), comment=comment)
    size = f"w={spice.number(width * fingers)} l={spice.number(length)} ng={fingers}"
    for index in range(1, columns * rows + 1):
        circuit.add(f"XM{index} D G S {bulk} {device['model']} {size}")
    circuit.lists = {"guarded": [{"devices": device["pcell"], "ring": "ptap" if polarity == "nmos" else "ntap"}]}
    return circuit, device


def rail_height(milliamps, rows):
    """A row's Metal1 and Metal2 rail, which carries that row's whole current at the trunk."""
    return max(RAIL_MIN_UM, _up(milliamps / rows / (METAL1_MA_PER_UM + METAL_MA_PER_UM)))


def trunk_width(milliamps):
    return max(TRUNK_MIN_UM, _up(milliamps / (2 * METAL_MA_PER_UM)))


def _up(value_um):
    return math.ceil(value_um / tech.GRID_UM - 1e-6) * tech.GRID_UM


def _down(value_um):
    return math.floor(value_um / tech.GRID_UM + 1e-6) * tech.GRID_UM


def _vias(layout, cell, via, box):
    """A via array inside box, inset by its enclosure. Returns the number of cuts."""
    inset = tech.VIAS[via]["enclosure"]
    return base.via_array(layout, cell, via, box.left + inset, box.bottom + inset, box.right - inset, box.top - inset)


def _row(layout, top, unit, x_origins, y0, rail, polarity):
    """One row of units at height y0: gates on a Metal2 track above, drains on a rail above that,
    sources on a rail below and the bulk tie under the source rail. Returns the row's shapes in um."""
    activ, strips, gates = unit["activ"], unit["strips"], unit["gates"]
    sources, drains = strips[0::2], strips[1::2]
    strip_bottom = y0 + min(strip.bottom for strip in strips)
    strip_top = y0 + max(strip.top for strip in strips)
    left, right = x_origins[0] + activ.left, x_origins[-1] + activ.right
    bars = []

    # heights of the gate contacts, the gate track and both rails
    gate_y = _up(max(strip_top + tech.METAL_SPACE_UM["Metal1"] + mos_mirror.PAD_UM / 2,
                     y0 + activ.top + mos_mirror.CONT_POLY_TO_ACTIV_UM + mos_mirror.CONT_UM / 2))
    drain_bottom = _up(gate_y + TRACK_UM / 2 + DRAIN_GAP_UM)
    drain_top = drain_bottom + rail
    source_top = _down(strip_bottom - tech.METAL_SPACE_UM["Metal1"])
    source_bottom = source_top - rail

    for x in x_origins:
        # join the unit's gates above it and contact them over the source strips
        bar = db.DBox(x + min(gates[0].left, sources[0].center().x - mos_mirror.BAR_UM / 2), gate_y - mos_mirror.BAR_UM / 2,
                      x + max(gates[-1].right, sources[-1].center().x + mos_mirror.BAR_UM / 2), gate_y + mos_mirror.BAR_UM / 2)
        bars.append(bar)
        base.box(layout, top, "GatPoly", bar.left, bar.bottom, bar.right, bar.top)
        for gate in gates:
            base.box(layout, top, "GatPoly", x + gate.left, y0 + activ.top, x + gate.right, gate_y)
        for strip in sources:
            middle = x + strip.center().x
            mos_mirror._square(layout, top, "Cont", middle, gate_y, mos_mirror.CONT_UM)
            pad_bottom = gate_y - mos_mirror.PAD_UM / 2
            base.box(layout, top, "Metal1", middle - mos_mirror.PAD_UM / 2, pad_bottom, middle + mos_mirror.PAD_UM / 2,
                     pad_bottom + mos_mirror.PAD_HEIGHT_UM)
            mos_mirror._square(layout, top, "Via1", middle, gate_y, mos_mirror.VIA1_UM)

        # drains up past the gate track into the drain rail, sources down into the source rail
        for strip in drains:
            middle = x + strip.center().x
            base.box(layout, top, "Metal1", middle - mos_mirror.PAD_UM / 2, y0 + strip.top, middle + mos_mirror.PAD_UM / 2,
                     drain_bottom + tech.GRID_UM)
        for strip in sources:
            base.box(layout, top, "Metal1", x + strip.left, source_top - tech.GRID_UM, x + strip.right, y0 + strip.bottom)

    # bulk tie under the source rail, on S for a pmos row
    tie_name = "ptap1" if polarity == "nmos" else "ntap1"
    tie_height = mos_mirror.TIE_HEIGHT_UM[tie_name]
    tie_bottom = source_bottom - mos_mirror.TIE_GAP_UM - tie_height
    tie = base.kit_cell(layout, tie_name, {"w": spice.number(right - left), "l": spice.number(tie_height)})
    base.place(top, tie, left, tie_bottom)
    tie_metal = mos_mirror._extent(layout, tie, tech.LAYERS["Metal1"]).moved(left, tie_bottom)
    tie_activ = mos_mirror._extent(layout, tie, tech.LAYERS["Activ"]).moved(left, tie_bottom)
    tie_well = mos_mirror._extent(layout, tie, tech.LAYERS["NWell"])
    if polarity == "pmos":
        base.box(layout, top, "Metal1", tie_metal.left, tie_metal.top - tech.GRID_UM, tie_metal.right, source_bottom + tech.GRID_UM)

    return dict(y=y0, left=left, right=right, gate_y=gate_y, drain=(drain_bottom, drain_top), source=(source_bottom, source_top),
                bars=bars, tie_metal=tie_metal, tie_activ=tie_activ,
                tie_well=None if tie_well is None else tie_well.moved(left, tie_bottom), bottom=tie_bottom)


def ring_box(cell):
    return cell.dbbox().enlarged(mos_mirror.RING_MARGIN_UM, mos_mirror.RING_MARGIN_UM)


def mos_array(layout, name, flavour, polarity, width, length, fingers, columns=1, rows=1, milliamps=1.0):
    """Rows of equal units with gates, drains and sources strapped to three vertical trunks, each row
    with its own bulk tie, inside a guard ring."""
    circuit, device = schematic(name, flavour, polarity, width, length, fingers, columns, rows, milliamps)
    top = layout.create_cell(name)
    size = {"w": spice.number(width * fingers), "l": spice.number(length), "ng": fingers}
    variant = base.kit_cell(layout, device["pcell"], size)
    unit = mos_mirror._unit(layout, variant, fingers)
    activ = unit["activ"]
    rail = rail_height(milliamps, rows)
    trunk = trunk_width(milliamps)

    # place the rows bottom up, each clear of the drain rail below it
    pitch = base.snap(activ.width() + UNIT_GAP_UM)
    x_origins = [index * pitch for index in range(columns)]
    drawn, y0 = [], 0.0
    for _ in range(rows):
        for x in x_origins:
            base.place(top, variant, x, y0)
        found = _row(layout, top, unit, x_origins, y0, rail, polarity)
        drawn.append(found)
        y0 = base.snap(y0 + found["drain"][1] + ROW_GAP_UM - found["bottom"])
    left, right = drawn[0]["left"], drawn[0]["right"]
    centre = base.snap((left + right) / 2)

    # trunks: gate and source left of the rows, drain right of them
    source_trunk = db.DBox(left - TRUNK_GAP_UM - trunk, drawn[0]["source"][0], left - TRUNK_GAP_UM, drawn[-1]["source"][1])
    gate_left = source_trunk.left - TRUNK_GAP_UM - GATE_TRUNK_UM
    gate_trunk = db.DBox(gate_left, drawn[0]["gate_y"] - TRACK_UM / 2, gate_left + GATE_TRUNK_UM, drawn[-1]["gate_y"] + TRACK_UM / 2)
    drain_trunk = db.DBox(right + TRUNK_GAP_UM, drawn[0]["drain"][0], right + TRUNK_GAP_UM + trunk, drawn[-1]["drain"][1])
    for box in (source_trunk, drain_trunk):
        base.stack(layout, top, TRUNK_METALS[0], TRUNK_METALS[1], box.left, box.bottom, box.right, box.top)
    base.box(layout, top, "Metal3", gate_trunk.left, gate_trunk.bottom, gate_trunk.right, gate_trunk.top)

    # rails and gate tracks of every row, run out to their trunks
    for found in drawn:
        source = db.DBox(source_trunk.left, found["source"][0], right, found["source"][1])
        drain = db.DBox(left, found["drain"][0], drain_trunk.right, found["drain"][1])
        track = db.DBox(gate_trunk.left, found["gate_y"] - TRACK_UM / 2, right, found["gate_y"] + TRACK_UM / 2)
        for box in (source, drain):
            base.stack(layout, top, "Metal1", "Metal2", box.left, box.bottom, box.right, box.top)
        base.box(layout, top, "Metal2", track.left, track.bottom, track.right, track.top)
        cuts = [_vias(layout, top, "Via2", source & source_trunk), _vias(layout, top, "Via2", drain & drain_trunk)]
        _vias(layout, top, "Via2", track & gate_trunk)
        if min(cuts) * VIA_MA < milliamps / rows - 1e-9:
            raise RuntimeError(f"{name}: {min(cuts)} Via2 cuts cannot carry a row's {milliamps / rows:.2f} mA")

    # one well, implant and thick-oxide box over the rows, so that no notch is left between them
    bounds = mos_mirror._bounds
    bars = bounds([bar for found in drawn for bar in found["bars"]])
    ends = [(x, found["y"]) for x in (x_origins[0], x_origins[-1]) for found in drawn]
    placed = {key: bounds([unit[key].moved(x, y) for x, y in ends]) if unit[key] is not None else None
              for key in ("activ", "nwell", "oxide")}
    tie_activ = bounds([found["tie_activ"] for found in drawn])
    grow = mos_mirror.THICK_OXIDE_ACTIV_UM
    if flavour == "sg13_hv":
        oxide = bounds([placed["oxide"], placed["activ"].enlarged(grow, grow), tie_activ.enlarged(grow, grow),
                        bars.enlarged(mos_mirror.THICK_OXIDE_POLY_UM, mos_mirror.THICK_OXIDE_POLY_UM)])
    if polarity == "pmos":
        margin = mos_mirror.NWELL_ENCLOSURE_UM[flavour]
        well = bounds([placed["nwell"], tie_activ.enlarged(margin, margin)] + [found["tie_well"] for found in drawn])
        if flavour == "sg13_hv":
            # pmosHV draws its well and thick oxide as one box; keep them one here too
            well = oxide = bounds([well, oxide])
        base.box(layout, top, "NWell", well.left, well.bottom, well.right, well.top)
        for found in drawn:
            row_bars = bounds(found["bars"]).enlarged(mos_mirror.PSD_OVER_BAR_UM, mos_mirror.PSD_OVER_BAR_UM)
            implant = bounds([unit["psd"].moved(x_origins[0], found["y"]), unit["psd"].moved(x_origins[-1], found["y"]), row_bars])
            base.box(layout, top, "pSD", implant.left, implant.bottom, implant.right, implant.top)
    if flavour == "sg13_hv":
        top.shapes(layout.layer(*mos_mirror.THICK_OXIDE)).insert(oxide)

    # label the trunks and the substrate
    for text, metal, trunk_box in (("S", TRUNK_METALS[1], source_trunk), ("D", TRUNK_METALS[1], drain_trunk), ("G", "Metal3", gate_trunk)):
        base.label(layout, top, metal, text, base.snap(trunk_box.center().x), base.snap(trunk_box.center().y))
    if polarity == "nmos":
        base.label(layout, top, "Metal1", "VSS", centre, drawn[0]["tie_metal"].center().y)

    # guard ring around everything, joined to every row's tie at both ends
    box = ring_box(top)
    inside = tuple(base.snap(value) for value in (box.left, box.bottom, box.right, box.top))
    guard_ring.ring(layout, top, inside, mos_mirror.RING_WIDTH_UM, "ptap" if polarity == "nmos" else "ntap", filled=polarity == "pmos")
    for found in drawn:
        metal = found["tie_metal"]
        base.box(layout, top, "Metal1", inside[0] - tech.GRID_UM, metal.bottom, metal.left + tech.GRID_UM, metal.top)
        base.box(layout, top, "Metal1", metal.right - tech.GRID_UM, metal.bottom, inside[2] + tech.GRID_UM, metal.top)
    circuit.comment += f" ring_box={inside[0]:g},{inside[1]:g},{inside[2]:g},{inside[3]:g}"
    return top, circuit


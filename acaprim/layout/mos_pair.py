"""Common-centroid MOS group on one source"""

import klayout.db as db

from .. import params, spice, tech
from . import base, guard_ring, mos_mirror

LETTERS = "ABCDEF"
GATE_CHOICES = ("own", "common")
# Own gates take two tracks a device and a common gate one track in all, so a common gate allows more devices.
MOST_DEVICES = {"own": 4, "common": 6}
MAX_UNITS = 64
DUMMY = "x"

TRACK_UM = mos_mirror.TRACK_UM
TRACK_SPACE_UM = mos_mirror.TRACK_SPACE_UM
RAIL_UM = 2.0
# The source rail is labelled on its top metal in the middle, so that no unit sits far from S on Metal1.
RAIL_TOP = "Metal3"


def check_units(units, gates="own"):
    """Unit counts of the devices A, B, ... in that order."""
    most = MOST_DEVICES[params.choice("gates", gates, GATE_CHOICES)]
    if isinstance(units, (str, bytes)) or not hasattr(units, "__len__") or not 2 <= len(units) <= most:
        raise params.ParameterError("units", units, f"must list the unit count of each of 2 to {most} devices "
                                    f"with {gates} gates")
    counts = [params.integer("units", count, 1) for count in units]
    if sum(counts) > MAX_UNITS:
        raise params.ParameterError("units", units, f"must add up to at most {MAX_UNITS} units")
    if sum(count % 2 for count in counts) > 1:
        raise params.ParameterError("units", units, "can have an odd count for one device at most, which then takes the "
                                    "middle of the row; double every count to place the others about the centre")
    return counts


def centroid_order(units):
    """A symmetric unit order that spreads each device evenly over either half of the row.

    Each half takes half of every device's units, placed by the fraction of its own count that they
    complete. A device with an odd count gives its last unit to the middle.
    """
    counts = check_units(units, "common")
    keyed = [((index + 0.5) / (count // 2), letter_index, LETTERS[letter_index])
             for letter_index, count in enumerate(counts) for index in range(count // 2)]
    half = "".join(letter for _, _, letter in sorted(keyed))
    middle = "".join(LETTERS[index] for index, count in enumerate(counts) if count % 2)
    return half + middle + half[::-1]


def check_order(order, counts):
    """A given order: the devices' letters only, each as often as its unit count, and symmetric."""
    letters = LETTERS[:len(counts)]
    if not isinstance(order, str) or not order or set(order) - set(letters):
        raise params.ParameterError("order", order, f"must be a string of the letters {letters}")
    found = [order.count(letter) for letter in letters]
    if found != counts:
        raise params.ParameterError("order", order, f"must hold {', '.join(f'{count} {letter}' for letter, count in zip(letters, counts))}")
    if order != order[::-1]:
        raise params.ParameterError("order", order, "must be symmetric about the row's centre (read the same from both ends)")
    return order


def check(flavour, polarity, width, length, fingers, units, order, dummies, gates="own"):
    # the mirror's device limits; its unit order is not used here
    device, _ = mos_mirror.check(flavour, polarity, width, length, fingers, 1, None, 0)
    counts = check_units(units, gates)
    order = centroid_order(counts) if order is None else check_order(order, counts)
    params.integer("dummies", dummies, 0)
    return device, counts, order


def ports(count, polarity, gates="own"):
    if gates == "common":
        names = [f"D{letter}" for letter in LETTERS[:count]] + ["G"]
    else:
        names = [f"{terminal}{letter}" for letter in LETTERS[:count] for terminal in ("D", "G")]
    return names + (["S", "VSS"] if polarity == "nmos" else ["S"])


def gate_net(letter, gates):
    return "G" if gates == "common" else f"G{letter}"


def schematic(name, flavour, polarity, width, length, fingers, units, order=None, dummies=1, gates="own"):
    device, counts, order = check(flavour, polarity, width, length, fingers, units, order, dummies, gates)
    bulk = "VSS" if polarity == "nmos" else "S"
    size = f"w={spice.number(width * fingers)} l={spice.number(length)} ng={fingers}"
    ratio = ":".join(str(count) for count in counts)
    comment = (f"mos_pair {flavour} {polarity} w={width:g} l={length:g} fingers={fingers} units={ratio} "
               f"order={order} dummies={dummies} bulk={bulk}" + (" gates=common" if gates == "common" else ""))
    circuit = spice.Subcircuit(name, ports(len(counts), polarity, gates), comment=comment)

    # units in row order, then the dummies
    seen = {letter: 0 for letter in LETTERS}
    for letter in order:
        seen[letter] += 1
        circuit.add(f"XM{letter}{seen[letter]} D{letter} {gate_net(letter, gates)} S {bulk} {device['model']} {size}")
    for index in range(1, 2 * dummies + 1):
        circuit.add(f"XD{index} S S S {bulk} {device['model']} {size}")

    circuit.lists = {"guarded": [{"devices": device["pcell"], "ring": "ptap" if polarity == "nmos" else "ntap"}]}
    return circuit, device, counts, order


def track_heights(gate_y, count, gates="own"):
    """Metal2 tracks above the row: every device's gate (one for a common gate), then every device's drain."""
    pitch = TRACK_UM + TRACK_SPACE_UM
    gate_count = 1 if gates == "common" else count
    return ([gate_y + index * pitch for index in range(gate_count)],
            [gate_y + (gate_count + index) * pitch for index in range(count)])


def ring_box(cell):
    return cell.dbbox().enlarged(mos_mirror.RING_MARGIN_UM, mos_mirror.RING_MARGIN_UM)


def mos_pair(layout, name, flavour, polarity, width, length, fingers, units, order=None, dummies=1, gates="own"):
    """Units of every device and end dummies in one row, each device's gates (or the common gate) and drains
    on their own Metal2 tracks above the row, every source on one rail below it."""
    circuit, device, counts, order = schematic(name, flavour, polarity, width, length, fingers, units, order, dummies, gates)
    common = gates == "common"
    top = layout.create_cell(name)
    size = {"w": spice.number(width * fingers), "l": spice.number(length), "ng": fingers}
    variant = base.kit_cell(layout, device["pcell"], size)
    unit = mos_mirror._unit(layout, variant, fingers)
    activ, strips, gates = unit["activ"], unit["strips"], unit["gates"]
    sources, drains = strips[0::2], strips[1::2]
    strip_bottom = min(strip.bottom for strip in strips)
    strip_top = max(strip.top for strip in strips)
    pad = mos_mirror.PAD_UM

    # place the units and dummies
    pitch = base.snap(activ.width() + mos_mirror.UNIT_GAP_UM)
    letters = DUMMY * dummies + order + DUMMY * dummies
    origins = [index * pitch for index in range(len(letters))]
    for x in origins:
        base.place(top, variant, x, 0)
    active = [(x, letter) for x, letter in zip(origins, letters) if letter != DUMMY]
    left, right = origins[0] + activ.left, origins[-1] + activ.right
    centre = base.snap((left + right) / 2)

    # heights of the gate contacts, the tracks and the rail
    gate_y = mos_mirror._up(max(strip_top + tech.METAL_SPACE_UM["Metal1"] + pad / 2,
                                activ.top + mos_mirror.CONT_POLY_TO_ACTIV_UM + mos_mirror.CONT_UM / 2))
    gate_tracks, drain_tracks = track_heights(gate_y, len(counts), "common" if common else "own")
    rail_top = mos_mirror._down(strip_bottom - tech.METAL_SPACE_UM["Metal1"])
    rail_bottom = rail_top - RAIL_UM
    bars = []

    for x, letter in active:
        device_index = LETTERS.index(letter)
        gate_track, drain_track = gate_tracks[0 if common else device_index], drain_tracks[device_index]

        # join the unit's gates above the row and contact them over the source strips
        bar = db.DBox(x + min(gates[0].left, sources[0].center().x - mos_mirror.BAR_UM / 2), gate_y - mos_mirror.BAR_UM / 2,
                      x + max(gates[-1].right, sources[-1].center().x + mos_mirror.BAR_UM / 2), gate_y + mos_mirror.BAR_UM / 2)
        bars.append(bar)
        base.box(layout, top, "GatPoly", bar.left, bar.bottom, bar.right, bar.top)
        for gate in gates:
            base.box(layout, top, "GatPoly", x + gate.left, activ.top, x + gate.right, gate_y)

        # run a riser from each gate contact up to the device's gate track
        for strip in sources:
            middle = x + strip.center().x
            mos_mirror._square(layout, top, "Cont", middle, gate_y, mos_mirror.CONT_UM)
            pad_bottom = gate_y - pad / 2
            riser_top = max(pad_bottom + mos_mirror.PAD_HEIGHT_UM, gate_track + pad / 2)
            base.box(layout, top, "Metal1", middle - pad / 2, pad_bottom, middle + pad / 2, riser_top)
            mos_mirror._square(layout, top, "Via1", middle, gate_track, mos_mirror.VIA1_UM)

        # run every drain up past the gate tracks to the device's drain track
        for strip in drains:
            middle = x + strip.center().x
            base.box(layout, top, "Metal1", middle - pad / 2, strip.top, middle + pad / 2, drain_track + pad / 2)
            mos_mirror._square(layout, top, "Via1", middle, drain_track, mos_mirror.VIA1_UM)

        # take the sources down to the rail
        for strip in sources:
            base.box(layout, top, "Metal1", x + strip.left, rail_top - tech.GRID_UM, x + strip.right, strip.bottom)

    # draw the tracks over the active units
    first, last = active[0][0] + activ.left, active[-1][0] + activ.right
    for y in gate_tracks + drain_tracks:
        base.box(layout, top, "Metal2", first, y - TRACK_UM / 2, last, y + TRACK_UM / 2)

    # tie the dummies to the rail: gates joined and contacted below the row, every strip run down
    dummy_y = rail_top - mos_mirror.METAL1_CONT_ENDCAP_UM - mos_mirror.CONT_UM / 2
    for x, letter in zip(origins, letters):
        if letter != DUMMY:
            continue
        bar = db.DBox(x + min(gates[0].left, strips[0].center().x - mos_mirror.BAR_UM / 2), dummy_y - mos_mirror.BAR_UM / 2,
                      x + max(gates[-1].right, strips[-1].center().x + mos_mirror.BAR_UM / 2), dummy_y + mos_mirror.BAR_UM / 2)
        bars.append(bar)
        base.box(layout, top, "GatPoly", bar.left, bar.bottom, bar.right, bar.top)
        for gate in gates:
            base.box(layout, top, "GatPoly", x + gate.left, dummy_y, x + gate.right, activ.bottom)
        for strip in strips:
            mos_mirror._square(layout, top, "Cont", x + strip.center().x, dummy_y, mos_mirror.CONT_UM)
            base.box(layout, top, "Metal1", x + strip.left, rail_top - tech.GRID_UM, x + strip.right, strip.bottom)

    # stack the source rail under the row
    base.stack(layout, top, "Metal1", RAIL_TOP, left, rail_bottom, right, rail_top)

    # tie the bulk along the row, the substrate to its own port or the n-well to the source rail
    tie_name = "ptap1" if polarity == "nmos" else "ntap1"
    tie_height = mos_mirror.TIE_HEIGHT_UM[tie_name]
    tie_bottom = rail_bottom - mos_mirror.TIE_GAP_UM - tie_height
    tie = base.kit_cell(layout, tie_name, {"w": spice.number(right - left), "l": spice.number(tie_height)})
    base.place(top, tie, left, tie_bottom)
    tie_metal = mos_mirror._extent(layout, tie, tech.LAYERS["Metal1"]).moved(left, tie_bottom)
    tie_activ = mos_mirror._extent(layout, tie, tech.LAYERS["Activ"]).moved(left, tie_bottom)
    if polarity == "pmos":
        base.box(layout, top, "Metal1", tie_metal.left, tie_metal.top - tech.GRID_UM, tie_metal.right, rail_bottom + tech.GRID_UM)

    # cover the row with one well, implant and oxide box, so that no notch is left between units
    bounds = mos_mirror._bounds
    placed = {key: bounds([unit[key].moved(x, 0) for x in (origins[0], origins[-1])]) if unit[key] is not None else None
              for key in ("activ", "nwell", "psd", "oxide")}
    bar_outline = bounds(bars)
    if flavour == "sg13_hv":
        grow = mos_mirror.THICK_OXIDE_ACTIV_UM
        oxide = bounds([placed["oxide"], placed["activ"].enlarged(grow, grow), tie_activ.enlarged(grow, grow),
                        bar_outline.enlarged(mos_mirror.THICK_OXIDE_POLY_UM, mos_mirror.THICK_OXIDE_POLY_UM)])
    if polarity == "pmos":
        margin = mos_mirror.NWELL_ENCLOSURE_UM[flavour]
        well = bounds([placed["nwell"], mos_mirror._extent(layout, tie, tech.LAYERS["NWell"]).moved(left, tie_bottom),
                       tie_activ.enlarged(margin, margin)])
        if flavour == "sg13_hv":
            # pmosHV draws its well and thick oxide as one box; keep them one here too
            well = oxide = bounds([well, oxide])
        base.box(layout, top, "NWell", well.left, well.bottom, well.right, well.top)
        implant = bounds([placed["psd"], bar_outline.enlarged(mos_mirror.PSD_OVER_BAR_UM, mos_mirror.PSD_OVER_BAR_UM)])
        base.box(layout, top, "pSD", implant.left, implant.bottom, implant.right, implant.top)
    if flavour == "sg13_hv":
        top.shapes(layout.layer(*mos_mirror.THICK_OXIDE)).insert(oxide)

    # label the ports, and write the unit order as text for the reader
    for index, letter in enumerate(LETTERS[:len(counts)]):
        if not common:
            base.label(layout, top, "Metal2", f"G{letter}", centre, gate_tracks[index])
        base.label(layout, top, "Metal2", f"D{letter}", centre, drain_tracks[index])
    if common:
        base.label(layout, top, "Metal2", "G", centre, gate_tracks[0])
    base.label(layout, top, RAIL_TOP, "S", centre, (rail_bottom + rail_top) / 2)
    if polarity == "nmos":
        base.label(layout, top, "Metal1", "VSS", centre, tie_metal.center().y)
    top.shapes(layout.layer(*mos_mirror.TEXT)).insert(db.DText(f"order={order}", centre, activ.center().y))

    # guard ring around everything, joined to the bulk tie at both ends of the row
    box = ring_box(top)
    inside = tuple(base.snap(value) for value in (box.left, box.bottom, box.right, box.top))
    guard_ring.ring(layout, top, inside, mos_mirror.RING_WIDTH_UM, "ptap" if polarity == "nmos" else "ntap", filled=polarity == "pmos")
    base.box(layout, top, "Metal1", inside[0] - tech.GRID_UM, tie_metal.bottom, tie_metal.left + tech.GRID_UM, tie_metal.top)
    base.box(layout, top, "Metal1", tie_metal.right - tech.GRID_UM, tie_metal.bottom, inside[2] + tech.GRID_UM, tie_metal.top)
    circuit.comment += f" ring_box={inside[0]:g},{inside[1]:g},{inside[2]:g},{inside[3]:g}"
    return top, circuit

"""Wideband regulator placed from primitives and routed"""

import collections
import dataclasses
import importlib
import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import spice, tech  # noqa: E402
from acaprim.amp import regulator as regulator_netlist  # noqa: E402
from acaprim.layout import base, guard_ring, route  # noqa: E402
from acaprim.sizes import array as array_sizes  # noqa: E402
from acaprim.sizes import pair as pair_sizes  # noqa: E402

CELL = "wideband_regulator"
PREFIX = "reg_"

# placement
CHANNEL_UM = 5.0
RING_WIDTH_UM = 1.5

# LVS's tolerance on merged sizes
TOLERANCE = 0.01

# terminals of each kit device before its model name
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "npn13G2": 4, "rppd": 3, "cap_cmim": 2}

# Currents that the single MOS arrays' straps are sized for. XMF carries the sink's 0.4 mA, more than two fingers
# can carry on their 0.16 um strips (0.36 mA a strip), so it is drawn as four fingers of 5 um.
SINGLE_MILLIAMPS = {"XMN1": 0.1, "XMN2": 0.1, "XMST": 0.1, "XMK": 0.05, "XMF": 0.7, "XMTS": 0.1}
SINGLE_FINGERS = {"XMF": 4}

Pin = collections.namedtuple("Pin", "instance port layer x y")


@dataclasses.dataclass
class Group:
    name: str
    generator: str
    parameters: dict
    ports: dict
    devices: list


class LayoutError(ValueError):
    """The netlist holds a device or group that the placement cannot draw."""


# netlist reading

def device_lines(text, name=CELL):
    """Device lines of one subcircuit of a netlist."""
    lines = []
    inside = False
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise LayoutError(f"no devices in subcircuit {name}")
    return lines


def parse(line):
    """(name, nets, model, sizes) of one kit device line, lengths in um."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word in TERMINALS]
    if len(models) != 1 or not words[0].upper().startswith("X"):
        raise LayoutError(f"not a kit device line: {line!r}")
    model = models[0]
    nets = tuple(words[1:model])
    if len(nets) != TERMINALS[words[model]]:
        raise LayoutError(f"{words[0]}: {words[model]} takes {TERMINALS[words[model]]} terminals, found {len(nets)}")
    sizes = {}
    for word in words[model + 1:]:
        key, _, value = word.partition("=")
        if not value:
            raise LayoutError(f"{words[0]}: garbled parameter {word!r}")
        sizes[key.lower()] = _value(words[0], value)
    return words[0], nets, words[model], sizes


def _value(name, text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        raise LayoutError(f"{name}: garbled value {text!r}")
    return float(match.group(1))


def _devices(text):
    return {parsed[0]: parsed for parsed in map(parse, device_lines(text))}


# device groups

def _take(devices, names):
    missing = [name for name in names if name not in devices]
    if missing:
        raise LayoutError(f"the regulator has no {', '.join(missing)}")
    return [devices[name] for name in names]


def _matching(devices, pattern):
    return sorted((name for name in devices if re.fullmatch(pattern, name)), key=lambda name: int(re.sub(r"\D", "", name) or 0))


def _same_size(found, what):
    sizes = {(model, sizes["w"], sizes["l"], sizes.get("ng", 1)) for _, _, model, sizes in found}
    if len(sizes) != 1:
        raise LayoutError(f"{what}: the devices differ in size {sorted(sizes)}")
    return sizes.pop()


def _halves(width, fingers):
    """Finger width and fingers of a unit that is half of a device: half its fingers, or halved fingers of one."""
    fingers = int(fingers)
    if fingers % 2 == 0:
        return width / fingers, fingers // 2
    return width / fingers / 2, fingers


def _pmos_units(devices):
    """The hv PMOS units on gate P from VCC, one device for each drain, in halves of a unit."""
    names = ["XMR1", "XMR2", *_matching(devices, r"XMB\d+"), "XMBR", "XMR3"]
    found = _take(devices, names)
    model, width, length, fingers = _same_size(found, "PMOS units")
    drains = []
    for _, (drain, gate, source, bulk), _, _ in found:
        if (gate, source, bulk) != ("P", "VCC", "VCC"):
            raise LayoutError(f"PMOS units: expected gate P, source and bulk VCC, found {gate} {source} {bulk}")
        if drain not in drains:
            drains.append(drain)
    counts = tuple(2 * sum(1 for _, nets, _, _ in found if nets[0] == drain) for drain in drains)
    letters = "ABCDEF"[:len(drains)]
    ports = {f"D{letter}": drain for letter, drain in zip(letters, drains)} | {"G": "P", "S": "VCC"}
    finger, unit_fingers = _halves(width, fingers)
    parameters = dict(flavour=model[:7], polarity="pmos", width=finger, length=length, fingers=unit_fingers, units=counts, gates="common")
    return Group(PREFIX + "pmos_units", "mos_pair", parameters, ports, names)


def _bias_mirror(devices):
    """NB's diode, the tail units and the follower's sink units as one common-gate row, the diode in its middle."""
    tails, sinks = _matching(devices, r"XMT\d+"), _matching(devices, r"XMFS\d+")
    names = ["XMBD", *tails, *sinks]
    found = _take(devices, names)
    model, width, length, fingers = _same_size(found, "bias mirror")
    wanted = [("NB", "NB", "VSS", "VSS")] + [("T", "NB", "VSS", "VSS")] * len(tails) + [("FS", "NB", "VSS", "VSS")] * len(sinks)
    if [nets for _, nets, _, _ in found] != wanted:
        raise LayoutError("bias mirror: expected XMBD as NB's diode, every XMT from T and every XMFS from FS to VSS")
    parameters = dict(flavour=model[:7], polarity="nmos", width=width / fingers, length=length, fingers=int(fingers),
                      units=(1, len(tails), len(sinks)), gates="common")
    ports = {"DA": "NB", "DB": "T", "DC": "FS", "G": "NB", "S": "VSS", "VSS": "VSS"}
    return Group(PREFIX + "bias_mirror", "mos_pair", parameters, ports, names)


def _error_amplifier(devices):
    names = ["XME1", "XME2", "XMTR"]
    ports = {}
    for letter, (_, (drain, gate, source, bulk), _, _) in zip("ABC", _take(devices, names)):
        ports |= {f"D{letter}": drain, f"G{letter}": gate, "S": source, "VSS": bulk}
    return Group(PREFIX + "error_amplifier", "mos_pair", dict(pair_sizes.MOS_PAIRS["pair_hvn_ea"]), ports, names)


def _pass_device(devices):
    (_, (drain, gate, source, bulk), _, _), = _take(devices, ["XMP"])
    if bulk != source:
        raise LayoutError("XMP: the array ties its n-well to the source")
    return Group(PREFIX + "pass", "mos_array", dict(array_sizes.MOS_ARRAYS["pass_hvp_w900"]), {"D": drain, "G": gate, "S": source}, ["XMP"])


def _ota(devices):
    """The slow OTA's input pair on TS and its PMOS mirror load, each device in two halves."""
    pair = _take(devices, ["XMS1", "XMS2"])
    model, width, length, fingers = _same_size(pair, "OTA pair")
    ports = {}
    for letter, (_, (drain, gate, source, bulk), _, _) in zip("AB", pair):
        ports |= {f"D{letter}": drain, f"G{letter}": gate, "S": source, "VSS": bulk}
    finger, unit_fingers = _halves(width, fingers)
    inputs = Group(PREFIX + "ota_pair", "mos_pair", dict(flavour=model[:7], polarity="nmos", width=finger, length=length,
                                                          fingers=unit_fingers, units=(2, 2)), ports, ["XMS1", "XMS2"])

    load = _take(devices, ["XMS3", "XMS4"])
    model, width, length, fingers = _same_size(load, "OTA load")
    (_, reference, _, _), (_, output, _, _) = load
    if reference[0] != reference[1] or output[1] != reference[0] or reference[2:] != output[2:]:
        raise LayoutError("OTA load: expected XMS3 as the diode of a mirror into XMS4")
    finger, unit_fingers = _halves(width, fingers)
    mirror = Group(PREFIX + "ota_load", "mos_mirror", dict(flavour=model[:7], polarity="pmos", width=finger, length=length,
                                                            fingers=unit_fingers, ratio=1),
                   {"REF": reference[0], "OUT": output[0], "S": reference[2]}, ["XMS3", "XMS4"])
    return [inputs, mirror]


def _singles(devices):
    groups = []
    for name in SINGLE_MILLIAMPS:
        (_, (drain, gate, source, bulk), model, sizes), = _take(devices, [name])
        fingers = SINGLE_FINGERS.get(name, int(sizes.get("ng", 1)))
        polarity = model[8:]
        if polarity == "pmos" and bulk != source or polarity == "nmos" and bulk != "VSS":
            raise LayoutError(f"{name}: a mos_array ties an nmos bulk to VSS and a pmos bulk to its source")
        ports = {"D": drain, "G": gate, "S": source} | ({"VSS": "VSS"} if polarity == "nmos" else {})
        parameters = dict(flavour=model[:7], polarity=polarity, width=sizes["w"] / fingers, length=sizes["l"], fingers=fingers,
                          milliamps=SINGLE_MILLIAMPS[name])
        groups.append(Group(PREFIX + name[1:].lower(), "mos_array", parameters, ports, [name]))
    return groups


def _npn(devices):
    groups = []
    for cell, names in (("q_ref", ["XQR"]), ("q_mult", ["XQV1", "XQV2"]), ("q_follower", ["XQF"]), ("q_clamp", ["XQC"])):
        found = _take(devices, names)
        nx = {sizes.get("nx") for _, _, _, sizes in found}
        if len(nx) != 1 or any(nets[3] != "VSS" for _, nets, _, _ in found):
            raise LayoutError(f"{', '.join(names)}: an npn_array holds devices of one Nx over VSS")
        if len(found) == 1:
            collector, base_net, emitter, _ = found[0][1]
            ports, terminals = {"C": collector, "B": base_net, "E": emitter, "VSS": "VSS"}, "parallel"
        else:
            ports, terminals = {"VSS": "VSS"}, "separate"
            for index, (_, nets, _, _) in enumerate(found, start=1):
                ports |= {f"C{index}": nets[0], f"B{index}": nets[1], f"E{index}": nets[2]}
        groups.append(Group(PREFIX + cell, "npn_array", dict(count=len(found), nx=int(nx.pop()), terminals=terminals), ports, names))
    return groups


# every rppd of the regulator by its name in acaprim.amp.parts, and its two ends
RESISTORS = [("RREF", "S", "VSS"), ("RK", "VCC", "K"), ("RA1", "VS", "VB1"), ("RB1", "VB1", "VM"), ("RA2", "VM", "VB2"),
             ("RB2", "VB2", "VSS"), ("RSS", "VS", "VR"), ("RA", "VCC", "NA"), ("RB", "VCC", "EO"),
             ("RPU", "FC", "PG"), ("RFC", "VCC", "FC")]


def _chain(devices, name, plus, minus):
    """The series segments of one resistor from plus to minus, in order."""
    inner = re.compile(rf"{name}_\d+")
    segments = [devices[found] for found in _matching(devices, rf"X{name}\d+")
                if devices[found][2] == "rppd" and all(net in (plus, minus) or inner.fullmatch(net) for net in devices[found][1][:2])]
    ordered, at = [], plus
    while at != minus:
        step = [segment for segment in segments if segment not in ordered and segment[1][0] == at]
        if len(step) != 1:
            raise LayoutError(f"{name}: no single series chain of segments from {plus} to {minus}")
        ordered.append(step[0])
        at = step[0][1][1]
    if len(ordered) != len(segments):
        raise LayoutError(f"{name}: segments off the chain from {plus} to {minus}")
    return ordered


def _resistors(devices):
    groups = []
    for name, plus, minus in RESISTORS:
        chain = _chain(devices, name, plus, minus)
        sizes = {(found[3]["w"], found[3]["l"], found[3].get("b", 0)) for found in chain}
        bulks = {found[1][2] for found in chain}
        if len(sizes) != 1 or bulks != {"VSS"}:
            raise LayoutError(f"{name}: an rppd_array draws equal straight segments over VSS")
        width, length, bend = sizes.pop()
        if bend:
            raise LayoutError(f"{name}: bent segments (b = {bend:g})")
        groups.append(Group(PREFIX + name.lower(), "rppd_array", dict(width=width, segments=len(chain), length=length),
                            {"A": plus, "B": minus, "VSS": "VSS"}, [found[0] for found in chain]))
    return groups


def _capacitors(devices):
    groups = []
    for name in ("CSS", "CI", "CREG"):
        found = [devices[item] for item in _matching(devices, rf"X{name}\d+")]
        if not found:
            raise LayoutError(f"the regulator has no {name}")
        nets = {item[1] for item in found}
        sides = {(item[3]["w"], item[3]["l"]) for item in found}
        if len(nets) != 1 or len(sides) != 1:
            raise LayoutError(f"{name}: a cmim_array draws equal units between two nets")
        width, height = sides.pop()
        if width != height:
            raise LayoutError(f"{name}: a cmim_array draws square units, not {width:g} x {height:g} um")
        rows = max(divisor for divisor in range(1, math.isqrt(len(found)) + 1) if len(found) % divisor == 0)
        plus, minus = nets.pop()
        groups.append(Group(PREFIX + name.lower(), "cmim_array", dict(rows=rows, columns=len(found) // rows, unit=width),
                            {"PLUS": plus, "MINUS": minus}, [item[0] for item in found]))
    return groups


def groups(regulator=None, text=None):
    """The device groups of the regulator's netlist, each as one primitive cell."""
    devices = _devices(text or regulator_netlist.netlist(regulator))
    found = [_pmos_units(devices), _bias_mirror(devices), _error_amplifier(devices), _pass_device(devices), *_ota(devices),
             *_singles(devices), *_npn(devices), *_resistors(devices), *_capacitors(devices)]
    covered = collections.Counter(name for group in found for name in group.devices)
    twice = sorted(name for name, count in covered.items() if count > 1)
    left = sorted(set(devices) - set(covered))
    if twice or left:
        raise LayoutError(f"devices in two groups: {twice}; devices in none: {left}")
    return {group.name: group for group in found}


# Placement: the outer list is a column, stacked bottom up, of rows, placed left to right, of columns and so on.
# VREG leaves at the lower right, beside the pass device and the decoupling, and the reference sits at the upper left.
FLOORPLAN = [
    ["creg", [["pass"], ["rpu", "rfc", "mf"]]],
    [
        # reference, start-up, bias and the slow OTA
        [["bias_mirror", "ota_pair", "ota_load"], ["pmos_units"], ["rk", "rref", "q_ref", "mn1", "mn2", "mst", "mk", "mts"]],
        # multipliers and soft start
        [["rss", "ra1", "rb1", "ra2", "rb2", "q_mult"], ["css", "ci"]],
        # pass gate follower, the error amplifier and its loads
        [["q_follower", "q_clamp"], ["ra", "rb"], ["error_amplifier"]],
    ],
]


def floorplan_names(item=FLOORPLAN):
    if isinstance(item, str):
        return [PREFIX + item]
    return [name for part in item for name in floorplan_names(part)]


def _pack(item, sizes, channel, depth=0):
    """Width, height and the lower left corner of every cell in item, relative to the item's own corner."""
    if isinstance(item, str):
        width, height = sizes[PREFIX + item]
        return width, height, {PREFIX + item: (0.0, 0.0)}
    spots, along, across = {}, 0.0, 0.0
    for part in item:
        width, height, inner = _pack(part, sizes, channel, depth + 1)
        for name, (x, y) in inner.items():
            spots[name] = (x, y + along) if depth % 2 == 0 else (x + along, y)
        along += (height if depth % 2 == 0 else width) + channel
        across = max(across, width if depth % 2 == 0 else height)
    along -= channel
    return (across, along, spots) if depth % 2 == 0 else (along, across, spots)


def _layout_groups(layout, found):
    cells, circuits = {}, {}
    for name, group in found.items():
        generator = getattr(importlib.import_module(f"acaprim.layout.{group.generator}"), group.generator)
        cells[name], circuits[name] = generator(layout, name, **group.parameters)
    return cells, circuits


def _placements(cells, channel):
    """Lower left corner of every cell's box."""
    sizes = {name: (cell.dbbox().width(), cell.dbbox().height()) for name, cell in cells.items()}
    _, _, spots = _pack(FLOORPLAN, sizes, channel)
    return {name: (base.snap(x), base.snap(y)) for name, (x, y) in spots.items()}


def _pins(layout, child, x, y, name):
    """Every port label of a placed child cell, in the top cell's coordinates."""
    found = {}
    for metal in tech.METALS:
        for shape in child.shapes(base.layer(layout, metal + ".text")).each():
            if shape.is_text():
                point = shape.dtext.position()
                found[shape.text_string] = Pin(name, shape.text_string, metal, base.snap(point.x + x), base.snap(point.y + y))
    return found


def _flatten(group, circuit):
    """The group's devices with its ports on the regulator's nets and its own nets prefixed with its name."""
    lines = []
    for line in circuit.lines:
        name, nets, model, _ = parse(line)
        words = line.split()
        mapped = [group.ports[net] if net in group.ports else f"{group.name}_{net}" for net in nets]
        lines.append(" ".join([f"X{group.name}_{name[1:]}", *mapped, *words[1 + len(nets):]]))
    return lines


def regulator_placement(layout, regulator=None, channel=CHANNEL_UM):
    """The regulator's primitive cells placed in one cell with a ptap ring on VSS around them.

    Returns the cell, the pins that each net must join, and the subcircuit of every drawn device."""
    top, nets, circuit, _, _ = _place(layout, regulator, channel, (channel,) * 4)
    return top, nets, circuit


def _place(layout, regulator, channel, margins):
    """The placed cell, its nets' pins, the drawn subcircuit, every instance's box and the ring's inner box.

    margins are the room left, inside the ring, on the left, bottom, right and top of the instances."""
    found = groups(regulator)
    placed = floorplan_names()
    if len(placed) != len(set(placed)) or set(placed) != set(found):
        raise LayoutError(f"the floorplan must place every group once: {sorted(placed)} against {sorted(found)}")
    top = layout.create_cell(CELL)
    cells, circuits = _layout_groups(layout, found)

    # place every group by the lower left corner of its box
    nets = collections.defaultdict(list)
    boxes = {}
    for name, (x, y) in _placements(cells, channel).items():
        child = cells[name]
        origin = child.dbbox().p1
        base.place(top, child, x - origin.x, y - origin.y)
        boxes[name] = child.dbbox().moved(x - origin.x, y - origin.y)
        pins = _pins(layout, child, x - origin.x, y - origin.y, name)
        for port, net in found[name].ports.items():
            if port not in pins:
                raise LayoutError(f"{name}: no label for port {port}")
            nets[net].append(pins[port])

    # ring the whole regulator on VSS
    hull = top.dbbox()
    inside = db.DBox(hull.left - margins[0], hull.bottom - margins[1], hull.right + margins[2], hull.top + margins[3])
    box = tuple(base.snap(value) for value in (inside.left, inside.bottom, inside.right, inside.top))
    _, sides = guard_ring.ring(layout, top, box, RING_WIDTH_UM, "ptap")
    bottom = sides[0]
    nets["VSS"].append(Pin("ring", "VSS", "Metal1", base.snap((bottom[0] + bottom[2]) / 2), base.snap((bottom[1] + bottom[3]) / 2)))

    return top, dict(nets), _circuit(found, circuits), boxes, db.DBox(*box)


def _circuit(found, circuits):
    circuit = spice.Subcircuit(CELL, list(regulator_netlist.PORTS), comment=f"{CELL} placed from {len(found)} primitives")
    for name, group in found.items():
        for line in _flatten(group, circuits[name]):
            circuit.add(line)
    guarded = [entry for name in found for entry in circuits[name].lists.get("guarded", [])]
    circuit.lists = {"guarded": [entry for index, entry in enumerate(guarded) if entry not in guarded[:index]]}
    return circuit


def schematic(regulator=None, text=None):
    """The subcircuit that regulator_placement draws, from the generators' schematics alone (no kit needed)."""
    found = groups(regulator, text)
    circuits = {}
    for name, group in found.items():
        written = importlib.import_module(f"acaprim.layout.{group.generator}").schematic(name, **group.parameters)
        circuits[name] = written[0] if isinstance(written, tuple) else written
    return _circuit(found, circuits)


# merged comparison, as LVS merges

def _shorted(model, nets):
    """A dummy: both ends of a resistor or capacitor, or the three terminals of a MOS or HBT, on one net."""
    if model in ("rppd", "cap_cmim"):
        return nets[0] == nets[1]
    return len(set(nets[:3])) == 1


def _series(resistors, fixed):
    """Join rppd segments of one width and bulk in series through nets that touch nothing else."""
    resistors = [list(item) for item in resistors]
    joined = True
    while joined:
        joined = False
        touches = collections.Counter(net for nets, _, _ in resistors for net in nets[:2])
        for first, other in ((first, other) for first in resistors for other in resistors if first is not other):
            shared = [net for net in set(first[0][:2]) & set(other[0][:2]) if net not in fixed and touches[net] == 2]
            if not shared or first[1] != other[1] or first[0][2] != other[0][2] or first[0][:2] == other[0][:2]:
                continue
            net = shared[0]
            ends = [end for end in first[0][:2] if end != net] + [end for end in other[0][:2] if end != net]
            first[0] = (ends[0], ends[1], first[0][2])
            first[2] += other[2]
            resistors.remove(other)
            joined = True
            break
    return resistors


def merged(lines, ports=regulator_netlist.PORTS):
    """{device key: size} after shorted dummies are dropped, series rppd joined and parallel devices merged.

    A MOS is keyed by its model, drain and source, gate, bulk and length and sized by its width, an npn13G2 by its
    nets and Nx and counted, a cap_cmim by its nets with its area and perimeter, and an rppd by its ends, bulk and
    width and sized by its length (parallel segments of one width as the length of one equal resistor)."""
    found, resistors, others = collections.defaultdict(float), [], collections.Counter()
    for name, nets, model, sizes in map(parse, lines):
        if _shorted(model, nets):
            continue
        if model == "rppd":
            resistors.append((nets, sizes["w"], sizes["l"]))
            others[nets[2]] += 1
            continue
        others.update(nets)
        if model == "cap_cmim":
            found[("cap_cmim", nets, "area")] += sizes["w"] * sizes["l"]
            found[("cap_cmim", nets, "perimeter")] += 2 * (sizes["w"] + sizes["l"])
        elif model == "npn13G2":
            found[("npn13G2", nets, sizes.get("nx", 1))] += 1
        else:
            drain, gate, source, bulk = nets
            found[(model, tuple(sorted((drain, source))), gate, bulk, sizes["l"])] += sizes["w"]

    for nets, width, length in _series(resistors, set(ports) | set(others)):
        key = ("rppd", tuple(sorted(nets[:2])), nets[2], width)
        found[key] = 1.0 / (1.0 / found[key] + 1.0 / length) if key in found else length
    return dict(found)


def compare(drawn, schematic, tolerance=TOLERANCE):
    """Differences between two lists of device lines after merging, empty when they match."""
    ours, theirs = merged(drawn), merged(schematic)
    differences = []
    for key in sorted(set(ours) | set(theirs), key=str):
        if key not in ours:
            differences.append(f"missing in the layout: {key} = {theirs[key]:g}")
        elif key not in theirs:
            differences.append(f"extra in the layout: {key} = {ours[key]:g}")
        elif abs(ours[key] - theirs[key]) > tolerance * abs(theirs[key]):
            differences.append(f"size differs: {key} drawn {ours[key]:g}, netlist {theirs[key]:g}")
    return differences


# routing

# room inside the ring for the port pads, left, bottom, right and top of the instances
PORT_MARGINS_UM = (CHANNEL_UM, 14.0, 14.0, CHANNEL_UM)
PAD_UM = 4.0
# VCC and VREG carry the pass device's 15 mA at 2 mA/um on Metal3 and Metal4
SUPPLY_PAD_UM = 8.0
PAD_INSET_UM = 1.0
# Metal3 to TopMetal1 stack beside a MIM array, clear of its Metal5 plate (M5.f)
CAP_STACK_UM = 2.5
CAP_STACK_SPACE_UM = 0.7
CAP_TAB_OVERLAP_UM = 1.0
# CREG's top plates reach the pass device's drain trunk on TopMetal1, over the pass device
DECOUPLING_STRAP_UM = 20.0
# Metal2 and Metal3 over an rppd head, reaching this far beyond it
STRAP_REACH_UM = 1.5
STRAP_MIN_UM = 1.0
# Metal2 tabs that bring an npn array's base or collector out of its emitter plate's shadow
TAB_REACH_UM = 3.0
TAB_WIDTH_UM = 3.0
# Track pins of one matched group are spread along x, so that their via stacks stand apart
TRACK_PIN_PITCH_UM = 3.0
# Metal3 bars with a row of Via2 cuts over the tracks that carry the tail's or the follower's sink current,
# because a router's stack puts a single cut (0.4 mA) on a 0.6 um track
BAR_UM = 3.0
BARRED = (("error_amplifier", "DA"), ("error_amplifier", "DC"), ("bias_mirror", "DB"), ("bias_mirror", "DC"))
# the sense tap sits on CREG's upper edge, in the channel beside the follower
SENSE_GAP_OF = ("reg_q_mult", "reg_q_follower")

# Route widths at 2 mA/um: the follower's 0.4 mA sink and the error amplifier's 0.6 mA tail take 1 um, the rest
# carries tens of uA. VCC's branches carry at most the loads' 1.2 mA; its 15 mA reaches the pass device on a strap.
WIDTH_UM = {"signal": 0.5, "milliamp": 1.0}
MILLIAMP_NETS = ("PG", "FC", "FS", "NA", "T", "VCC")


class Metals:
    """Merged metal of the flattened cell, read once a layer."""

    def __init__(self, layout, top):
        self.layout, self.top, self.found = layout, top, {}

    def region(self, layer):
        if layer not in self.found:
            self.found[layer] = db.Region(self.top.begin_shapes_rec(base.layer(self.layout, layer))).merged()
        return self.found[layer]

    def box(self, layer, x, y):
        """The box of the merged polygon under a point."""
        point = db.DPoint(x, y).to_itype(self.layout.dbu)
        hits = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in self.region(layer).each() if polygon.inside(point)]
        if not hits:
            raise LayoutError(f"no {layer} under ({x:g}, {y:g})")
        return min(hits, key=lambda found: found.area())


def _stack_metals(layout, top, lowest, highest, metal_box, via_box):
    """Metal boxes from lowest to highest, joined by via arrays in via_box only."""
    names = tech.METALS[tech.METALS.index(lowest):tech.METALS.index(highest) + 1]
    for number, name in enumerate(names):
        base.box(layout, top, name, metal_box.left, metal_box.bottom, metal_box.right, metal_box.top)
        if number:
            via = tech.VIA_BELOW[name]
            inset = tech.VIAS[via]["enclosure"]
            base.via_array(layout, top, via, via_box.left + inset, via_box.bottom + inset, via_box.right - inset, via_box.top - inset)


def _head_strap(layout, top, head, outward):
    """Metal2 and Metal3 over an rppd head, reaching beyond it away from the body. Returns its box."""
    left, right = head.left, head.right
    if right - left < STRAP_MIN_UM:
        middle = (left + right) / 2
        left, right = base.snap(middle - STRAP_MIN_UM / 2), base.snap(middle + STRAP_MIN_UM / 2)
    if outward > 0:
        strap = db.DBox(left, head.bottom, right, head.top + STRAP_REACH_UM)
    else:
        strap = db.DBox(left, head.bottom - STRAP_REACH_UM, right, head.top)
    inset = tech.VIA_ENCLOSURE_UM
    base.via_array(layout, top, "Via1", head.left + inset, head.bottom + inset, head.right - inset, head.top - inset)
    base.stack(layout, top, "Metal2", "Metal3", strap.left, strap.bottom, strap.right, strap.top)
    return strap


def _cap_stack(layout, top, metals, array, side, along):
    """A Metal3 to TopMetal1 stack beside a MIM array's Metal5 plate, on side ("bottom", "top" or "right") at
    along (x or y), with a TopMetal1 tab from the nearest top plate. Returns the stack's box."""
    plate = metals.box("Metal5", array.center().x, array.center().y)
    half, space, reach = CAP_STACK_UM / 2, CAP_STACK_SPACE_UM, CAP_STACK_UM
    if side == "bottom":
        stack = db.DBox(along - half, plate.bottom - space - reach, along + half, plate.bottom - space)
        strip = db.DBox(stack.left, stack.bottom, stack.right, plate.top)
    elif side == "top":
        stack = db.DBox(along - half, plate.top + space, along + half, plate.top + space + reach)
        strip = db.DBox(stack.left, plate.bottom, stack.right, stack.top)
    elif side == "right":
        stack = db.DBox(plate.right + space, along - half, plate.right + space + reach, along + half)
        strip = db.DBox(plate.left, stack.bottom, stack.right, stack.top)
    else:
        raise LayoutError(f"no side {side!r} for a MIM stack")
    hit = (metals.region("TopMetal1") & db.Region(strip.to_itype(layout.dbu))).bbox().to_dtype(layout.dbu)
    if hit.empty():
        raise LayoutError(f"no top plate beside the stack at {stack}")
    overlap = CAP_TAB_OVERLAP_UM
    tab = {"bottom": db.DBox(stack.left, stack.bottom, stack.right, hit.bottom + overlap),
           "top": db.DBox(stack.left, hit.top - overlap, stack.right, stack.top),
           "right": db.DBox(hit.right - overlap, stack.bottom, stack.right, stack.top)}[side]
    base.box(layout, top, "TopMetal1", tab.left, tab.bottom, tab.right, tab.top)
    base.stack(layout, top, "Metal3", "TopMetal1", stack.left, stack.bottom, stack.right, stack.top)
    return stack


def _npn_tab(layout, top, metals, instance, pin, outward):
    """A Metal2 tab from a joined collector (outward 1) or base (outward -1) plate past the array's edge.
    Returns the router's pin near its end."""
    return _tab(layout, top, metals.box("Metal2", pin.x, pin.y), instance, outward, pin)


def _reach(router, net, pin):
    """The pin moved onto a routing layer, through the via stack that the router would take to it."""
    if pin.layer in router.layers:
        return pin
    own = router.metal(net.pins)
    half = net.width / 2
    blocked = {(layer, half): router.blocked(own, layer, half) for layer in router.layers}
    starts = router.access(net, pin, own, blocked)
    if not starts:
        raise route.RouteError(f"net {net.name}: pin {pin.name} on {pin.layer} cannot be reached")
    node, entry = min(starts.items(), key=lambda item: item[1][0])
    router.draw(net, [node], {node: entry})
    grid = router.grid
    return route.Pin(router.layers[node[0]], grid.x(node[1]), grid.y(node[2]), pin.name)


def _npn_boxes(layout, top, name):
    """The Activ box of every device in a placed npn array, in the top cell."""
    placed = next(item for item in top.each_inst() if layout.cell(item.cell_index).name == name)
    child = layout.cell(placed.cell_index)
    found = []
    for device in child.each_inst():
        cell = layout.cell(device.cell_index)
        box = db.Region(cell.begin_shapes_rec(base.layer(layout, "Activ"))).bbox()
        found.append(box.transformed(placed.cplx_trans * device.cplx_trans).to_dtype(layout.dbu))
    return found


def _npn_single(layout, top, metals, name, instance, collector, base_pin, emitter):
    """Collector and base of one device of a separate npn array brought out on Metal2 as the joined array does,
    then past the array's edge on tabs. Returns the collector's and the base's pins."""
    device = next(box for box in _npn_boxes(layout, top, name) if box.contains(db.DPoint(collector.x, collector.y)))
    inset = tech.VIA_ENCLOSURE_UM
    strip = metals.box("Metal1", collector.x, collector.y)
    plate = db.DBox(strip.left, strip.bottom, strip.right, device.top)
    base.stack(layout, top, "Metal1", "Metal2", plate.left, plate.bottom, plate.right, plate.top)
    found = [_tab(layout, top, plate, instance, 1, collector)]

    strip = metals.box("Metal1", base_pin.x, base_pin.y)
    below = base.snap(metals.box("Metal2", emitter.x, emitter.y).bottom - tech.METAL_WIDE_SPACE_UM["Metal2"])
    base.box(layout, top, "Metal1", strip.left, device.bottom, strip.right, strip.top)
    plate = db.DBox(strip.left, device.bottom, strip.right, below)
    base.box(layout, top, "Metal2", plate.left, plate.bottom, plate.right, plate.top)
    base.via_array(layout, top, "Via1", plate.left + inset, plate.bottom + inset, plate.right - inset, plate.top - inset)
    found.append(_tab(layout, top, plate, instance, -1, base_pin))
    return found


def _tab(layout, top, plate, instance, outward, pin):
    edge = instance.top + TAB_REACH_UM if outward > 0 else instance.bottom - TAB_REACH_UM
    middle = plate.center().x
    tab = db.DBox(base.snap(middle - TAB_WIDTH_UM / 2), base.snap(min(edge, plate.bottom)), base.snap(middle + TAB_WIDTH_UM / 2),
                  base.snap(max(edge, plate.top)))
    base.box(layout, top, "Metal2", tab.left, tab.bottom, tab.right, tab.top)
    return route.Pin("Metal2", base.snap(middle), base.snap(edge - outward * TAB_REACH_UM / 3), f"{pin.instance}.{pin.port} tab")


def _pad(layout, top, name, box):
    base.box(layout, top, "Metal4", box.left, box.bottom, box.right, box.top)
    base.label(layout, top, "Metal4", name, base.snap(box.center().x), base.snap(box.center().y))
    return route.Pin("Metal4", base.snap(box.center().x), base.snap(box.center().y), f"port {name}")


def _square(x, y, side):
    return db.DBox(base.snap(x - side / 2), base.snap(y - side / 2), base.snap(x + side / 2), base.snap(y + side / 2))


def netlist_circuit(regulator=None, lists=None):
    """The regulator's subcircuit as acaprim.amp.regulator writes it, which the routed cell is compared to."""
    circuit = spice.Subcircuit(CELL, list(regulator_netlist.PORTS), comment=f"{CELL} layout; devices as acaprim.amp.regulator writes them")
    for line in device_lines(regulator_netlist.netlist(regulator)):
        circuit.add(" ".join(line.split()))
    circuit.lists = lists or {}
    return circuit


def regulator_layout(layout, regulator=None):
    """The placed regulator routed, with its ports on Metal4 pads; returns the cell and its subcircuit.

    VREG and NBIAS leave on the right, which faces the core, and VCC, VSS and VSSR at the bottom."""
    top, nets, drawn, boxes, inside = _place(layout, regulator, CHANNEL_UM, PORT_MARGINS_UM)
    circuit = netlist_circuit(regulator, drawn.lists)
    metals = Metals(layout, top)
    found = {(pin.instance, pin.port): pin for pins in nets.values() for pin in pins}

    # spread each matched group's Metal2 track pins along its tracks
    for name, group in groups(regulator).items():
        if group.generator not in ("mos_pair", "mos_mirror"):
            continue
        tracks = sorted((item for item in found.values() if item.instance == name and item.layer == "Metal2"), key=lambda item: item.y)
        for index, item in enumerate(tracks):
            track = metals.box("Metal2", item.x, item.y)
            x = item.x + (index - (len(tracks) - 1) / 2) * TRACK_PIN_PITCH_UM
            x = min(max(x, track.left + 1.0), track.right - 1.0)
            found[(item.instance, item.port)] = item._replace(x=base.snap(x))
    nets = {net: [found[(item.instance, item.port)] for item in items] for net, items in nets.items()}

    def pin(instance, port, layer=None):
        if (PREFIX + instance, port) in heads:
            return heads[(PREFIX + instance, port)]
        item = found[(PREFIX + instance, port)]
        return route.Pin(layer or item.layer, item.x, item.y, f"{item.instance}.{item.port}")

    # strap every rppd head
    heads = {}
    for name, _, _ in RESISTORS:
        instance = PREFIX + name.lower()
        for port in ("A", "B"):
            item = found[(instance, port)]
            head = metals.box("Metal1", item.x, item.y)
            strap = _head_strap(layout, top, head, 1 if head.center().y > boxes[instance].center().y else -1)
            heads[(instance, port)] = route.Pin("Metal3", base.snap(strap.center().x), base.snap(strap.center().y), f"{instance}.{port}")

    # bring the joined npn arrays' collectors up and bases down on Metal2
    for name in ("q_follower", "q_clamp", "q_ref"):
        instance = PREFIX + name
        for port, outward in (("C", 1), ("B", -1)):
            heads[(instance, port)] = _npn_tab(layout, top, metals, boxes[instance], found[(instance, port)], outward)
    instance = PREFIX + "q_mult"
    for index in (1, 2):
        pins = [found[(instance, f"{terminal}{index}")] for terminal in "CBE"]
        heads[(instance, f"C{index}")], heads[(instance, f"B{index}")] = _npn_single(layout, top, metals, instance, boxes[instance], *pins)

    # bars over the tail current's tracks
    for name, port in BARRED:
        item = found[(PREFIX + name, port)]
        track = metals.box("Metal2", item.x, item.y)
        bar = db.DBox(max(track.left, base.snap(item.x - BAR_UM / 2)), track.bottom, min(track.right, base.snap(item.x + BAR_UM / 2)), track.top)
        _stack_metals(layout, top, "Metal2", "Metal3", bar, bar)
        heads[(PREFIX + name, port)] = route.Pin("Metal3", item.x, base.snap(bar.center().y), f"{PREFIX}{name}.{port} bar")

    # MIM top plates down to Metal3: CSS below, CI on its right, CREG's sense tap on its upper edge
    css = _cap_stack(layout, top, metals, boxes["reg_css"], "bottom", base.snap(boxes["reg_css"].left + CAP_STACK_UM))
    ci = _cap_stack(layout, top, metals, boxes["reg_ci"], "right", base.snap(boxes["reg_ci"].center().y))
    gap = (boxes[SENSE_GAP_OF[0]].right + boxes[SENSE_GAP_OF[1]].left) / 2
    sense = _cap_stack(layout, top, metals, boxes["reg_creg"], "top", base.snap(gap))
    stacks = {name: route.Pin("Metal3", base.snap(box.center().x), base.snap(box.center().y), f"{name} stack")
              for name, box in (("css", css), ("ci", ci), ("sense", sense))}

    # VREG pad on the right, strapped to the pass device's drain trunk
    metals = Metals(layout, top)
    drain_pin, source_pin = found[("reg_pass", "D")], found[("reg_pass", "S")]
    drain = metals.box("Metal4", drain_pin.x, drain_pin.y)
    source = metals.box("Metal4", source_pin.x, source_pin.y)
    right = inside.right - PAD_INSET_UM
    vreg = _square(right - SUPPLY_PAD_UM / 2, drain.center().y, SUPPLY_PAD_UM)
    _stack_metals(layout, top, "Metal3", "Metal4", db.DBox(drain.left, vreg.bottom, vreg.right, vreg.top), vreg)
    pads = {"VREG": _pad(layout, top, "VREG", vreg)}

    # VCC pad at the bottom, strapped to the source trunk
    bottom = inside.bottom + PAD_INSET_UM
    vcc = db.DBox(source.left, bottom, source.left + SUPPLY_PAD_UM, bottom + SUPPLY_PAD_UM)
    _stack_metals(layout, top, "Metal3", "Metal4", db.DBox(vcc.left, vcc.bottom, vcc.right, source.bottom + CAP_TAB_OVERLAP_UM), vcc)
    pads["VCC"] = _pad(layout, top, "VCC", vcc)

    # VSS pad in the lower right corner, on the ring
    vss = db.DBox(right - PAD_UM, bottom, right, bottom + PAD_UM)
    ring = db.DBox(vss.left, inside.bottom - RING_WIDTH_UM, vss.right, inside.bottom)
    _stack_metals(layout, top, "Metal1", "Metal4", ring, ring)
    base.box(layout, top, "Metal4", vss.left, ring.bottom, vss.right, vss.top)
    pads["VSS"] = _pad(layout, top, "VSS", vss)

    # VSSR pad below CREG's bottom plate, on Metal4 under its edge
    plate = metals.box("Metal5", boxes["reg_creg"].center().x, boxes["reg_creg"].center().y)
    x = base.snap(plate.left + 2 * SUPPLY_PAD_UM)
    vssr = db.DBox(x - PAD_UM / 2, bottom, x + PAD_UM / 2, bottom + PAD_UM)
    under = db.DBox(vssr.left, plate.bottom, vssr.right, plate.bottom + PAD_UM / 2)
    base.box(layout, top, "Metal4", vssr.left, vssr.bottom, vssr.right, under.top)
    inset = tech.VIAS["Via4"]["enclosure"]
    base.via_array(layout, top, "Via4", under.left + inset, under.bottom + inset, under.right - inset, under.top - inset)
    pads["VSSR"] = _pad(layout, top, "VSSR", vssr)

    # NBIAS pad on the right, between the follower's sink and the row above
    middle = (boxes["reg_mf"].top + boxes["reg_q_clamp"].bottom) / 2
    pads["NBIAS"] = _pad(layout, top, "NBIAS", _square(right - PAD_UM / 2, middle, PAD_UM))

    # route: the groups' own nets first, while their tracks are free, then the sense branch, while CREG is not yet
    # joined to the pass device, then the current paths
    Net = route.Net
    signal, milliamp = WIDTH_UM["signal"], WIDTH_UM["milliamp"]
    done = {"VREG", "PG", "FS", "FC", "NA", "EO", "T", "VCC", "VSS", "VSSR", "NBIAS"}
    stacked = {("reg_css", "PLUS"): stacks["css"], ("reg_ci", "PLUS"): stacks["ci"]}
    routed = []
    for net, items in nets.items():
        if net not in done:
            pins = [heads.get((item.instance, item.port)) or stacked.get((item.instance, item.port))
                    or route.Pin(item.layer, item.x, item.y, f"{item.instance}.{item.port}") for item in items]
            routed.append(Net(net, pins, signal))
    routed += [
        Net("NBIAS", [pin("pmos_units", "DC"), pads["NBIAS"]], signal),
        Net("VREG", [stacks["sense"], pin("error_amplifier", "GA"), pin("ota_pair", "GA")], signal),
        Net("NA", [pin("error_amplifier", "DA"), pin("error_amplifier", "DC"), heads[("reg_ra", "B")]], milliamp),
        Net("EO", [pin("error_amplifier", "DB"), heads[("reg_rb", "B")], pin("q_follower", "B"), pin("q_clamp", "E")], signal),
        Net("T", [pin("error_amplifier", "S"), pin("bias_mirror", "DB")], milliamp),
        Net("PG", [pin("pass", "G"), pin("q_follower", "E"), pin("mf", "D"), heads[("reg_rpu", "B")]], milliamp),
        Net("FS", [pin("mf", "S"), pin("bias_mirror", "DC")], milliamp),
        Net("FC", [pin("q_follower", "C"), heads[("reg_rfc", "B")], heads[("reg_rpu", "A")]], milliamp),
        Net("VCC", [route.Pin("Metal4", source_pin.x, source_pin.y, "reg_pass.S"), heads[("reg_rfc", "A")],
                    pin("q_clamp", "C"), pin("q_clamp", "B"), heads[("reg_ra", "A")], heads[("reg_rb", "A")],
                    pin("ota_load", "S", "Metal4"), pin("pmos_units", "S"), heads[("reg_rk", "A")]], milliamp),
        Net("VSS", [pads["VSS"], pin("bias_mirror", "S")], milliamp),
    ]

    # every other VSS pin to the nearest point of the ring
    width = RING_WIDTH_UM
    edges = (inside.left - width / 2, inside.bottom - width / 2, inside.right + width / 2, inside.top + width / 2)

    def ring_pin(x, y):
        choices = [(x, edges[1]), (x, edges[3]), (edges[0], y), (edges[2], y)]
        spot = min(choices, key=lambda point: abs(point[0] - x) + abs(point[1] - y))
        return route.Pin("Metal1", base.snap(spot[0]), base.snap(spot[1]), "ring")

    own = {("reg_bias_mirror", "S"), ("ring", "VSS")}
    for item in nets["VSS"]:
        if (item.instance, item.port) in own:
            continue
        start = heads.get((item.instance, item.port)) or route.Pin(item.layer, item.x, item.y, f"{item.instance}.{item.port}")
        routed.append(Net("VSS", [start, ring_pin(item.x, item.y)], signal))

    # Every pin is brought up to a routing layer before any net is routed, because a net routed first
    # would otherwise run over the tracks of a group whose pins are not reached yet.
    router = route.Router(layout, top, (inside.left, inside.bottom, inside.right, inside.top))
    reached = [route.Net(net.name, [_reach(router, net, item) for item in net.pins], net.width) for net in routed]

    # VSS keeps out from under CREG, whose bottom plate is VSSR, so that the two returns couple as little as they can
    creg = db.Region(boxes["reg_creg"].to_itype(layout.dbu))
    for net in reached:
        router.fence = creg if net.name == "VSS" else db.Region()
        router.route(net)
    router.fence = db.Region()

    # CREG's top plates to the drain trunk on TopMetal1, with a stack down onto the trunk
    metals = Metals(layout, top)
    low = base.snap(max(drain.bottom, drain.center().y - DECOUPLING_STRAP_UM / 2))
    high = base.snap(min(drain.top, drain.center().y + DECOUPLING_STRAP_UM / 2))
    strip = db.DBox(boxes["reg_creg"].center().x, low, boxes["reg_creg"].right, high)
    plates = (metals.region("TopMetal1") & db.Region(strip.to_itype(layout.dbu))).bbox().to_dtype(layout.dbu)
    base.box(layout, top, "TopMetal1", plates.right - CAP_TAB_OVERLAP_UM, low, drain.right, high)
    base.stack(layout, top, "Metal4", "TopMetal1", drain.left, low, drain.right, high)
    return top, circuit


def write(folder, regulator=None):
    """Build the routed regulator into folder/gds, folder/spice and folder/checks."""
    layout = base.new_layout()
    cell, circuit = regulator_layout(layout, regulator)
    base.write_cell(layout, cell, circuit, folder)
    box = cell.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um written to {folder}", flush=True)
    return cell, circuit


if __name__ == "__main__":
    # klayout -zz -rd out=FOLDER -r acaprim/amp/regulator_layout.py
    write(globals().get("out") or ROOT / "build")

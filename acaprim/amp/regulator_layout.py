"""Wideband regulator placed from primitives"""

import collections
import dataclasses
import importlib
import math
import re

from acaprim import spice, tech
from acaprim.amp import regulator as regulator_netlist
from acaprim.layout import base, guard_ring
from acaprim.sizes import array as array_sizes
from acaprim.sizes import pair as pair_sizes

CELL = "wideband_regulator"
PREFIX = "reg_"

# placement
CHANNEL_UM = 5.0
RING_WIDTH_UM = 1.5

# LVS's tolerance on merged sizes
TOLERANCE = 0.01

# terminals of each kit device before its model name
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "npn13G2": 4, "rppd": 3, "cap_cmim": 2}

# Currents that the single MOS arrays' straps are sized for. XMF sinks about 0.5 mA, more than two fingers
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
    tails = _matching(devices, r"XMT\d+")
    names = ["XMBD", *tails]
    found = _take(devices, names)
    model, width, length, fingers = _same_size(found, "bias mirror")
    reference, outputs = found[0], found[1:]
    if reference[1] != ("NB", "NB", "VSS", "VSS") or any(nets != ("T", "NB", "VSS", "VSS") for _, nets, _, _ in outputs):
        raise LayoutError("bias mirror: expected XMBD as NB's diode and every XMT from T to VSS")
    parameters = dict(flavour=model[:7], polarity="nmos", width=width / fingers, length=length, fingers=int(fingers),
                      ratio=len(outputs))
    return Group(PREFIX + "bias_mirror", "mos_mirror", parameters, {"REF": "NB", "OUT": "T", "S": "VSS", "VSS": "VSS"}, names)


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
             ("RB2", "VB2", "VSS"), ("RSS", "VS", "VR"), ("RFS", "FS", "VSS"), ("RA", "VCC", "NA"), ("RB", "VCC", "EO"),
             ("RPU", "VCC", "PG"), ("RFC", "VCC", "FC")]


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
    ["creg", [["pass"], ["rpu", "rfc", "mf", "rfs"]]],
    [
        # reference, start-up, bias and the slow OTA
        [["bias_mirror", "mts", "ota_pair", "ota_load"], ["pmos_units"], ["rk", "rref", "q_ref", "mn1", "mn2", "mst", "mk"]],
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
    found = groups(regulator)
    placed = floorplan_names()
    if len(placed) != len(set(placed)) or set(placed) != set(found):
        raise LayoutError(f"the floorplan must place every group once: {sorted(placed)} against {sorted(found)}")
    top = layout.create_cell(CELL)
    cells, circuits = _layout_groups(layout, found)

    # place every group by the lower left corner of its box
    nets = collections.defaultdict(list)
    for name, (x, y) in _placements(cells, channel).items():
        child = cells[name]
        origin = child.dbbox().p1
        base.place(top, child, x - origin.x, y - origin.y)
        pins = _pins(layout, child, x - origin.x, y - origin.y, name)
        for port, net in found[name].ports.items():
            if port not in pins:
                raise LayoutError(f"{name}: no label for port {port}")
            nets[net].append(pins[port])

    # ring the whole regulator on VSS
    inside = top.dbbox().enlarged(channel, channel)
    box = tuple(base.snap(value) for value in (inside.left, inside.bottom, inside.right, inside.top))
    _, sides = guard_ring.ring(layout, top, box, RING_WIDTH_UM, "ptap")
    bottom = sides[0]
    nets["VSS"].append(Pin("ring", "VSS", "Metal1", base.snap((bottom[0] + bottom[2]) / 2), base.snap((bottom[1] + bottom[3]) / 2)))

    return top, dict(nets), _circuit(found, circuits)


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

"""Layout of the wideband amplifier core"""

import collections
import json
import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import spice, tech  # noqa: E402
from acaprim.amp import parts  # noqa: E402
from acaprim.layout import base, cmim_array, guard_ring, route  # noqa: E402
from acaprim.layout import mos_array as mos_array_module, mos_mirror as mos_mirror_module  # noqa: E402
from acaprim.layout import npn_array as npn_array_module, rppd_array as rppd_array_module  # noqa: E402
from acaprim.layout.mos_array import mos_array  # noqa: E402
from acaprim.layout.mos_mirror import DEVICES as MOS_DEVICES, mos_mirror  # noqa: E402
from acaprim.layout.mos_pair import mos_pair  # noqa: E402
from acaprim.layout.npn_array import npn_array  # noqa: E402
from acaprim.layout.rppd_array import rppd_array  # noqa: E402

NAME = "wideband_core"
GAP_UM = 8.0
# Q1's collector and Q2's base meet on a Metal2 bridge across the two guard rings
STACK_GAP_UM = 2.0
# Metal2 tabs that bring a base or collector out of the emitter plate's shadow
TAB_REACH_UM = 3.0
TAB_WIDTH_UM = 3.0
# Metal2 and Metal3 over an rppd head, reaching this far beyond it
STRAP_REACH_UM = 1.5
STRAP_MIN_UM = 1.0
# the sink's output track is strapped on Metal3, 5 mA each way from the tap near the middle
DRAIN_STRAP_UM = 2.5
# Metal3 to TopMetal1 stack below a MIM array's top plate, clear of its Metal5 plate (M5.f)
CAP_STACK_UM = 2.5
CAP_STACK_SPACE_UM = 0.7
CAP_TAB_OVERLAP_UM = 1.0
# Q1's emitter reaches RE1's heads over a Metal5 sheet, and RE1's ground heads reach the core's VSS port over a
# TopMetal1 spine that runs down over the sink to the core's edge. Routed on 3 um of Metal3 and Metal4, the emitter
# net held 3.5 ohm and the ground path from RE1 to the VSS pad 3.8 to 9.1 ohm, in series with RE1's 9.5 ohm: S21 at tt
# fell from 13.84 dB (capacitance only) to 12.14 dB (design review L1).
SPINE_WIDTH_UM = 20.0
SPINE_PAD_UM = 6.0
RING_MARGIN_UM = 4.0
RING_WIDTH_UM = 2.0
PORT_PAD_UM = 4.0

# the start-up switch's own parts sit closer together than the RF path's
STARTUP_GAP_UM = 5.0
# XMI stands this far below RF, so that its drain reaches IN at RF's far head in a few um
SWITCH_GAP_UM = 2.0
# XMI conducts only while VREG rises. Its array is sized for 0.7 mA, the most its four 0.16 um strips
# carry as DC, and the start-up transient may exceed that.
SWITCH_MILLIAMPS = 0.7
STARTUP_RESISTORS = ("RDT", "RDB", "RDE", "RZ", "RI")
RF_PATH = ("q1", "q2", "rf", "rl", "re1", "rp", "rc2")
# clear of the rppd straps, which reach 1.5 um beyond their cells
FENCE_MARGIN_UM = 3.0

# Route widths (um) at 2 mA/um on Metal3 and Metal4 (process specification, 2.15), for the sizing's
# worst corner: 5.6 mA in Q1, 5.2 mA in Q2, 1.8 mA of level shift and 7.0 mA in the sink.
WIDTH = {"signal": 0.5, "shift": 1.2, "C1": 3.0, "C2": 3.0, "CB2": 4.0, "OUT": 4.0, "VREG": 3.0, "VSS": 3.0, "sink": 4.0, "switch": 1.0}


class LayoutError(ValueError):
    """A netlist line that the core's primitives cannot draw as written."""


def _value(line, key):
    return float(re.search(rf"\b{key}=([0-9.eE+-]+)u", line).group(1))


def _instances(text):
    """Every instance line of the netlist as its name, nets, model and sizes."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nets[:-1], nets[-1], sizes)
    return found


def _micron(sizes, key):
    value = sizes.get(key, "")
    if not value.endswith("u"):
        raise LayoutError(f"size {key}={value!r} is not in um")
    return float(value[:-1])


def _chain(instances, name):
    """The rppd segments X{name}1, X{name}2 and so on as one series rppd_array, with its end nets."""
    numbered = {}
    for key in instances:
        match = re.fullmatch(rf"X{name}(\d+)", key)
        if match:
            numbered[int(match.group(1))] = instances[key]
    if sorted(numbered) != list(range(1, len(numbered) + 1)) or not numbered:
        raise LayoutError(f"{name}: expected segments X{name}1 to X{name}N, found {sorted(numbered)}")
    segments = [numbered[index] for index in sorted(numbered)]
    sizes = {(_micron(found[2], "w"), _micron(found[2], "l")) for found in segments}
    if {found[1] for found in segments} != {"rppd"} or len(sizes) != 1:
        raise LayoutError(f"{name}: rppd_array draws equal rppd segments only")
    if any(found[0][2] != "VSS" for found in segments):
        raise LayoutError(f"{name}: rppd_array ties every segment's bulk to VSS")
    for first, second in zip(segments, segments[1:]):
        if first[0][1] != second[0][0]:
            raise LayoutError(f"{name}: segments are not joined in series")
    (width, length), = sizes
    parameters = dict(width=width, segments=len(segments), length=length, connection="series")
    return dict(parameters=parameters, ports={"A": segments[0][0][0], "B": segments[-1][0][1]})


def _model(model):
    flavour, polarity = model[:7], model[8:]
    if (flavour, polarity) not in MOS_DEVICES:
        raise LayoutError(f"{model} is no MOS that the primitives draw")
    return flavour, polarity


def _merged(lines, ports=None):
    """Devices as LVS compares them: shorted dummies dropped, parallel MOS widths added and rppd segments counted by size."""
    ports = ports or {}
    found = collections.Counter()
    for line in lines:
        words = line.split()
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nets = [ports.get(word, word) for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        if len(set(nets[:-1])) == 1:
            continue
        if model.startswith("sg13_"):
            drain, gate, source, bulk = nets
            found[model, frozenset((drain, source)), gate, bulk, _micron(sizes, "l")] += round(_micron(sizes, "w"), 6)
        elif model == "rppd":
            found[model, _micron(sizes, "w"), _micron(sizes, "l")] += 1
        else:
            found[model, tuple(nets), tuple(sorted(sizes.items()))] += 1
    return found


def _check_drawn(found, instances):
    """Compare every start-up primitive's own schematic with the netlist lines that it stands for."""
    schematics = {
        "xqd": (lambda parameters: npn_array_module.schematic("xqd", **parameters), ["XQD"]),
        "mirror": (lambda parameters: mos_mirror_module.schematic("mirror", **parameters)[0], ["XMD", "XMZ"]),
        "xmi": (lambda parameters: mos_array_module.schematic("xmi", **parameters)[0], ["XMI"]),
    }
    for name in STARTUP_RESISTORS:
        members = [key for key in instances if re.fullmatch(rf"X{name}\d+", key)]
        schematics[name.lower()] = (lambda parameters: rppd_array_module.schematic("r", **parameters)[0], members)
    for name, (draw, members) in schematics.items():
        entry = found[name]
        drawn = _merged(draw(entry["parameters"]).lines, entry["ports"] | {"VSS": "VSS"})
        wanted = _merged(" ".join([key, *instances[key][0], instances[key][1], *(f"{size}={value}" for size, value in instances[key][2].items())])
                         for key in members)
        if drawn != wanted:
            raise LayoutError(f"{name}: the primitive draws {dict(drawn)}, the netlist has {dict(wanted)}")


def startup_devices(text):
    """The start-up switch's primitives, each checked against its lines of the netlist."""
    instances = _instances(text)
    missing = [name for name in ("XQD", "XMD", "XMZ", "XMI") if name not in instances]
    if missing:
        raise LayoutError(f"the netlist has no {', '.join(missing)}")
    found = {name.lower(): _chain(instances, name) for name in STARTUP_RESISTORS}

    # detector
    nets, model, sizes = instances["XQD"]
    if model != "npn13G2" or set(sizes) != {"Nx"}:
        raise LayoutError(f"XQD: expected an npn13G2 with Nx only, found {model} {sizes}")
    found["xqd"] = dict(parameters=dict(count=1, nx=int(sizes["Nx"])), ports={"C": nets[0], "B": nets[1], "E": nets[2], "VSS": nets[3]})

    # 1:1 mirror drawn ABBA, so each side is two units of half the width
    (reference, gate, source, bulk), model, sizes = instances["XMD"]
    (output, copy_gate, copy_source, copy_bulk), copy_model, copy_sizes = instances["XMZ"]
    if not (reference == gate == copy_gate and source == bulk == copy_source == copy_bulk and model == copy_model):
        raise LayoutError("XMD and XMZ: expected a diode and its copy with sources and bulks on one net")
    if sizes != copy_sizes:
        raise LayoutError(f"XMD and XMZ: sizes differ, {sizes} and {copy_sizes}")
    flavour, polarity = _model(model)
    fingers = int(sizes["ng"])
    width = round(_micron(sizes, "w") / fingers / 2, 6)
    found["mirror"] = dict(parameters=dict(flavour=flavour, polarity=polarity, width=width, length=_micron(sizes, "l"), fingers=fingers, ratio=1),
                           ports={"REF": reference, "OUT": output, "S": source})

    # switch
    (drain, gate, source, bulk), model, sizes = instances["XMI"]
    flavour, polarity = _model(model)
    if polarity != "pmos" or bulk != source:
        raise LayoutError(f"XMI: a mos_array ties a pmos bulk to its source ({source}), not to {bulk}")
    fingers = int(sizes["ng"])
    width = round(_micron(sizes, "w") / fingers, 6)
    found["xmi"] = dict(parameters=dict(flavour=flavour, polarity=polarity, width=width, length=_micron(sizes, "l"), fingers=fingers,
                                        milliamps=SWITCH_MILLIAMPS),
                        ports={"D": drain, "G": gate, "S": source})
    _check_drawn(found, instances)
    return found


def plan(result):
    """Every primitive's parameters and the core's netlist, as plain data.

    The sizing needs SciPy, which KLayout's own Python lacks, so the plan is made under python3 and
    handed to the layout as JSON.
    """
    from acaprim.amp import core
    netlist = core.netlist(result)
    return {"devices": devices(result), "startup": startup_devices(netlist), "netlist": netlist}


def devices(result):
    """The parameters of every primitive, from the sizing result."""
    from acaprim.amp import sizing
    targets = result.targets
    resistors = dict(result.resistors)
    resistors["RG"] = sizing.resistor("RG", targets.rg_ohm, targets.widths_um["RG"])
    found = {"q1": dict(count=1, nx=targets.q1_nx), "q2": dict(count=1, nx=targets.q2_nx)}
    for name, resistor in resistors.items():
        lengths = resistor.segments
        if len(set(lengths)) != 1:
            raise ValueError(f"{name}: rppd_array draws equal segments only, not {lengths}")
        found[name.lower()] = dict(width=resistor.width_um, segments=len(lengths), length=lengths[0], connection=resistor.connection)
    for name, farads in (("cb2", targets.cb2_farads), ("cg", targets.cg_farads)):
        lines = parts.cmim(name.upper(), "P", "M", farads)
        found[name] = dict(count=len(lines), unit=_value(lines[0], "w"))
    unit = sizing.SINK_UNIT
    found["sink"] = dict(ratio=result.mirror_ratio, width=unit["width_um"] / unit["fingers"], length=unit["length_um"], fingers=unit["fingers"])
    return found


def schematic(text):
    """The core's subcircuit as the amplifier simulates it, from the netlist text."""
    body = text[text.index(".subckt"):].splitlines()
    circuit = spice.Subcircuit(NAME, body[0].split()[2:], comment="wideband_core layout; devices as acaprim.amp.core writes them")
    for line in body[1:]:
        if line.startswith(".ends"):
            break
        circuit.add(line)
    circuit.lists = {"guarded": [{"devices": "npn13G2", "ring": "ptap"}, {"devices": "nmos", "ring": "ptap"},
                                 {"devices": "pmosHV", "ring": "ntap"}]}
    return circuit


class Floor:
    """Instances placed by their bounding boxes."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.instances = {}

    def put(self, name, cell, left, bottom, mirror=False, flip=False):
        """Place a cell with its box's lower left corner at (left, bottom), mirrored about x, flipped about y or both."""
        turn = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0, (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}
        rotation = turn[mirror, flip]
        box = db.DTrans(rotation, db.DVector()) * cell.dbbox()
        trans = db.DTrans(rotation, db.DVector(left - box.left, bottom - box.bottom))
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.instances[name] = instance
        return instance

    def box(self, name):
        return self.instances[name].dbbox()

    def pin(self, name, label, layer):
        return route.port(self.layout, self.instances[name], label, layer)

    def metal(self, name, layer, x, y):
        """The merged polygon's box of a child's metal under a point given in the top cell."""
        instance = self.instances[name]
        child = self.layout.cell(instance.cell_index)
        region = db.Region(child.begin_shapes_rec(base.layer(self.layout, layer))).merged().transformed(instance.cplx_trans)
        point = db.DPoint(x, y).to_itype(self.layout.dbu)
        hits = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each() if polygon.bbox().contains(point)]
        if not hits:
            raise RuntimeError(f"{child.name}: no {layer} under ({x:g}, {y:g})")
        return min(hits, key=lambda found: found.area())


def _strap(layout, top, head, outward):
    """Metal2 and Metal3 over an rppd head joint, reaching beyond it away from the body. Returns its box."""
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


def core_layout(layout, result):
    """Draw wideband_core from a sizing result or its plan; returns the cell and its subcircuit."""
    design = result if isinstance(result, dict) else plan(result)
    found = design["devices"]
    circuit = schematic(design["netlist"])
    top = layout.create_cell(NAME)
    floor = Floor(layout, top)

    # draw the primitives
    cells = {
        "q1": npn_array(layout, f"{NAME}_q1", **found["q1"])[0],
        "q2": npn_array(layout, f"{NAME}_q2", **found["q2"])[0],
    }
    for name in ("rf", "rl", "re1", "rp", "rc2", "rg"):
        cells[name] = rppd_array(layout, f"{NAME}_{name}", **found[name])[0]
    # CB2 as a near-square grid and one row of the units left over
    count, unit = found["cb2"]["count"], found["cb2"]["unit"]
    columns = math.ceil(math.sqrt(count))
    grids = {"cb2a": (count // columns, columns, unit), "cg": (1, found["cg"]["count"], found["cg"]["unit"])}
    if count % columns:
        grids["cb2b"] = (1, count % columns, unit)
    for name, (rows, columns, side) in grids.items():
        cells[name] = cmim_array.cmim_array(layout, f"{NAME}_{name}", rows=rows, columns=columns, unit=side)[0]
    sink = found["sink"]
    # a 1:N group with one reference unit is drawn 1:(N - 1) with one more output unit of its own when N is odd,
    # because the group can centre one odd count only
    paired = sink["ratio"] - sink["ratio"] % 2
    unit_size = dict(flavour="sg13_lv", polarity="nmos", width=sink["width"], length=sink["length"], fingers=sink["fingers"])
    cells["sink"] = mos_pair(layout, f"{NAME}_sink", units=(1, paired), **unit_size)[0]
    if sink["ratio"] % 2:
        cells["unit"] = mos_array(layout, f"{NAME}_sink_unit", milliamps=0.1, **unit_size)[0]

    # draw the start-up switch
    startup = design["startup"]
    for name in (name.lower() for name in STARTUP_RESISTORS):
        cells[name] = rppd_array(layout, f"{NAME}_{name}", **startup[name]["parameters"])[0]
    cells["xqd"] = npn_array(layout, f"{NAME}_xqd", **startup["xqd"]["parameters"])[0]
    cells["mirror"] = mos_mirror(layout, f"{NAME}_mirror", **startup["mirror"]["parameters"])[0]
    cells["xmi"] = mos_array(layout, f"{NAME}_xmi", **startup["xmi"]["parameters"])[0]

    # place the sink row at the bottom
    size = {name: cell.dbbox() for name, cell in cells.items()}
    floor.put("sink", cells["sink"], 0, 0)
    right = floor.box("sink").right
    if "unit" in cells:
        floor.put("unit", cells["unit"], right + GAP_UM, 0)
        right = floor.box("unit").right
    floor.put("rg", cells["rg"], right + GAP_UM, 0)
    floor.put("cg", cells["cg"], floor.box("rg").right + GAP_UM, 0)

    # stack RE1, Q1 and Q2 over the sink's middle, with RF and RP at the sides
    centre = floor.box("sink").center().x
    row = max(floor.box(name).top for name in ("sink", "rg")) + GAP_UM
    floor.put("re1", cells["re1"], base.snap(centre - size["re1"].width() / 2), row, mirror=True)
    row = floor.box("re1").top + GAP_UM
    floor.put("q1", cells["q1"], base.snap(centre - size["q1"].width() / 2), row)
    floor.put("q2", cells["q2"], base.snap(centre - size["q2"].width() / 2), floor.box("q1").top + STACK_GAP_UM)
    floor.put("rf", cells["rf"], floor.box("q1").right + GAP_UM, base.snap(floor.box("q1").center().y), mirror=True)
    floor.put("rp", cells["rp"], floor.box("q1").left - GAP_UM - size["rp"].width(), floor.box("q1").bottom, mirror=True)

    # RL and RC2 above Q2, the MIM arrays on top
    row = floor.box("q2").top + GAP_UM
    floor.put("rc2", cells["rc2"], base.snap(centre - size["rc2"].width() / 2), row, mirror=True)
    floor.put("rl", cells["rl"], floor.box("rc2").left - GAP_UM - size["rl"].width(), row)
    row = max(floor.box("rc2").top, floor.box("rl").top) + GAP_UM + CAP_STACK_UM + CAP_STACK_SPACE_UM
    floor.put("cb2a", cells["cb2a"], 0, row)
    if "cb2b" in cells:
        floor.put("cb2b", cells["cb2b"], floor.box("cb2a").right + GAP_UM, row)

    # XMI under RF with its drain trunk below RF's far head, and RI beside its source trunk
    floor.put("xmi", cells["xmi"], 0, base.snap(floor.box("rf").bottom - SWITCH_GAP_UM - size["xmi"].height()), flip=True)
    far_head = floor.pin("rf", "B", "Metal1")
    drain = floor.pin("xmi", "D", "Metal4")
    floor.instances["xmi"].transform(db.DTrans(db.DVector(base.snap(far_head.x - drain.x), 0)))
    floor.put("ri", cells["ri"], floor.box("xmi").right + STARTUP_GAP_UM, base.snap(floor.box("xmi").center().y - size["ri"].height() / 2))

    # the detector right of CG: the resistors in one row, XQD and the mirror over them
    left = floor.box("cg").right + GAP_UM
    for name, mirror in (("rz", True), ("rdt", False), ("rdb", True), ("rde", True)):
        floor.put(name, cells[name], left, 0, mirror=mirror)
        left = floor.box(name).right + STARTUP_GAP_UM
    row = max(floor.box(name).top for name in ("rz", "rdt", "rdb", "rde")) + STARTUP_GAP_UM
    floor.put("mirror", cells["mirror"], floor.box("rz").left, row)
    floor.put("xqd", cells["xqd"], floor.box("mirror").right + STARTUP_GAP_UM, row)

    # bring Q1's and Q2's bases and collectors out of their emitter plates on Metal2
    pins = {}
    q1, q2 = floor.pin("q1", "C", "Metal1"), floor.pin("q2", "B", "Metal1")
    collector = floor.metal("q1", "Metal2", q1.x, q1.y)
    base_plate = floor.metal("q2", "Metal2", q2.x, q2.y)
    bridge = db.DBox(max(collector.left, base_plate.left), collector.bottom, min(collector.right, base_plate.right), base_plate.top)
    base.box(layout, top, "Metal2", bridge.left, bridge.bottom, bridge.right, bridge.top)
    middle = (floor.box("q1").top + floor.box("q2").bottom) / 2
    pins["C1"] = route.Pin("Metal2", base.snap(bridge.center().x), base.snap(middle), "C1 bridge")
    for name, label, sign, net in (("q1", "B", -1, "IN"), ("q2", "C", 1, "C2"), ("xqd", "B", -1, "xqd.B"), ("xqd", "C", 1, "xqd.C")):
        point = floor.pin(name, label, "Metal1")
        plate = floor.metal(name, "Metal2", point.x, point.y)
        ring = floor.box(name)
        edge = ring.bottom - TAB_REACH_UM if sign < 0 else ring.top + TAB_REACH_UM
        tab = db.DBox(plate.center().x - TAB_WIDTH_UM / 2, min(edge, plate.top), plate.center().x + TAB_WIDTH_UM / 2, max(edge, plate.bottom))
        base.box(layout, top, "Metal2", base.snap(tab.left), base.snap(tab.bottom), base.snap(tab.right), base.snap(tab.top))
        pins[net] = route.Pin("Metal2", base.snap(tab.center().x), base.snap(edge - sign * TAB_REACH_UM / 3), f"{name}.{label} tab")

    # strap every rppd head that a route lands on
    straps = {}
    for name in ("rf", "rl", "re1", "rp", "rc2", "rg") + tuple(name.lower() for name in STARTUP_RESISTORS):
        for label in ("A", "B"):
            point = floor.pin(name, label, "Metal1")
            head = floor.metal(name, "Metal1", point.x, point.y)
            body = floor.box(name).center().y
            strap = _strap(layout, top, head, 1 if head.center().y > body else -1)
            straps[f"{name}.{label}"] = strap
            pins[f"{name}.{label}"] = route.Pin("Metal3", base.snap(strap.center().x), base.snap(strap.center().y), f"{name}.{label}")

    # strap the sink's output track on Metal3
    point = floor.pin("sink", "DB", "Metal2")
    track = floor.metal("sink", "Metal2", point.x, point.y)
    inset = tech.VIA_ENCLOSURE_UM
    base.via_array(layout, top, "Via2", track.left + inset, track.bottom + inset, track.right - inset, track.top - inset)
    base.box(layout, top, "Metal3", track.left, track.bottom, track.right, track.bottom + DRAIN_STRAP_UM)
    pins["sink.DB"] = route.Pin("Metal3", base.snap(track.center().x), base.snap(track.bottom + DRAIN_STRAP_UM / 2), "sink.DB strap")

    # take each MIM array's top plate down to Metal3 below its lowest row, at the column nearest the active part
    for name in ("cb2a", "cb2b", "cg"):
        if name not in floor.instances:
            continue
        plus = floor.pin(name, "PLUS", "TopMetal1")
        minus = floor.pin(name, "MINUS", "Metal5")
        plate = floor.metal(name, "Metal5", minus.x, minus.y)
        _, columns, side = grids[name]
        pitch = cmim_array.grid(side + cmim_array.GAP_UM)
        column = min(range(columns), key=lambda index: abs(plus.x + index * pitch - centre))
        x = plus.x + column * pitch
        plates = floor.metal(name, "TopMetal1", x, plus.y)
        half = CAP_STACK_UM / 2
        if name == "cg":
            stack = db.DBox(x - half, plate.top + CAP_STACK_SPACE_UM, x + half, plate.top + CAP_STACK_SPACE_UM + CAP_STACK_UM)
            base.box(layout, top, "TopMetal1", stack.left, plates.top - CAP_TAB_OVERLAP_UM, stack.right, stack.top)
        else:
            stack = db.DBox(x - half, plate.bottom - CAP_STACK_SPACE_UM - CAP_STACK_UM, x + half, plate.bottom - CAP_STACK_SPACE_UM)
            base.box(layout, top, "TopMetal1", stack.left, stack.bottom, stack.right, plates.bottom + CAP_TAB_OVERLAP_UM)
        base.stack(layout, top, "Metal3", "TopMetal1", stack.left, stack.bottom, stack.right, stack.top)
        pins[f"{name}.PLUS"] = route.Pin("Metal3", base.snap(stack.center().x), base.snap(stack.center().y), f"{name}.PLUS")
        pins[f"{name}.MINUS"] = minus

    # ptap ring around the whole core on VSS
    hull = db.DBox()
    for instance in floor.instances.values():
        hull += instance.dbbox()
    hull = hull.enlarged(RING_MARGIN_UM, RING_MARGIN_UM)
    inside = tuple(base.snap(value) for value in (hull.left, hull.bottom, hull.right, hull.top))
    guard_ring.ring(layout, top, inside, RING_WIDTH_UM, "ptap")

    # Q1's emitter plate to RE1's emitter heads on a Metal5 sheet over the gap between them
    emitter_strap, ground_strap = straps["re1.A"], straps["re1.B"]
    if emitter_strap.center().y < ground_strap.center().y:
        raise LayoutError("RE1: the emitter heads must face Q1, above the ground heads")
    q1e = floor.pin("q1", "E", "Metal5")
    plate = floor.metal("q1", "Metal5", q1e.x, q1e.y)
    base.stack(layout, top, "Metal3", "Metal5", emitter_strap.left, emitter_strap.bottom, emitter_strap.right, emitter_strap.top)
    base.box(layout, top, "Metal5", emitter_strap.left, emitter_strap.bottom, emitter_strap.right, plate.bottom)
    base.box(layout, top, "Metal5", plate.left, emitter_strap.top, plate.right, plate.top)

    # RE1's ground heads to the core's bottom edge on a TopMetal1 spine, with the VSS port on it between the sink and RE1
    base.stack(layout, top, "Metal3", "TopMetal1", ground_strap.left, ground_strap.bottom, ground_strap.right, ground_strap.top)
    spine_x = base.snap(ground_strap.center().x)
    half = SPINE_WIDTH_UM / 2
    spine_bottom = inside[1] - RING_WIDTH_UM
    base.box(layout, top, "TopMetal1", spine_x - half, spine_bottom, spine_x + half, ground_strap.top)
    spine_y = base.snap((floor.box("sink").top + floor.box("re1").bottom) / 2)
    pad = SPINE_PAD_UM / 2
    base.stack(layout, top, "Metal4", "TopMetal1", spine_x - pad, spine_y - pad, spine_x + pad, spine_y + pad)
    base.stack(layout, top, "Metal1", "TopMetal1", spine_x - half, spine_bottom, spine_x + half, inside[1])

    # port pads on Metal4 inside the ring; the ring's Metal1 is too narrow for the core's ground current
    pad = PORT_PAD_UM / 2
    edge = inside[0] + pad + 1.0
    ports = {
        "IN": (edge, pins["IN"].y),
        "VREG": (edge, base.snap(floor.box("rl").center().y)),
        "NBIAS": (edge, base.snap(floor.box("sink").center().y)),
        "OUT": (base.snap(floor.box("rf").right + GAP_UM), base.snap(floor.box("rf").center().y)),
    }
    for name, (x, y) in ports.items():
        base.box(layout, top, "Metal4", x - pad, y - pad, x + pad, y + pad)
        base.label(layout, top, "Metal4", name, x, y)
        pins[f"port.{name}"] = route.Pin("Metal4", x, y, f"port {name}")
    ports["VSS"] = (spine_x, spine_y)
    base.label(layout, top, "Metal4", "VSS", spine_x, spine_y)
    pins["port.VSS"] = route.Pin("Metal4", spine_x, spine_y, "port VSS")

    def ring_pin(x, y):
        """The point of the ring's Metal1 nearest to (x, y)."""
        middle = RING_WIDTH_UM / 2
        choices = [(x, inside[1] - middle), (x, inside[3] + middle), (inside[0] - middle, y), (inside[2] + middle, y)]
        spot = min(choices, key=lambda point: abs(point[0] - x) + abs(point[1] - y))
        spot = (min(max(spot[0], inside[0] - middle), inside[2] + middle), min(max(spot[1], inside[1] - middle), inside[3] + middle))
        return route.Pin("Metal1", base.snap(spot[0]), base.snap(spot[1]), "core ring")

    # route the nets, the bandwidth-setting ones first
    pin = floor.pin
    q2e = pin("q2", "E", "Metal5")
    Net = route.Net
    nets = [
        Net("C1", [pins["rl.B"], pins["C1"]], WIDTH["C1"]),
        Net("IN", [pins["IN"], pins["rf.B"], pins["rp.B"]], WIDTH["shift"]),
        Net("OUT", [q2e, pins["sink.DB"]], WIDTH["OUT"]),
        Net("OUT", [q2e, pins["rf.A"]], WIDTH["shift"]),
        Net("C2", [pins["C2"], pins["rc2.B"]], WIDTH["C2"]),
        Net("C2", [pins["C2"]] + [pins[f"{name}.PLUS"] for name in ("cb2a", "cb2b") if f"{name}.PLUS" in pins], WIDTH["CB2"]),
        Net("VREG", [pins["port.VREG"], pins["rl.A"]], WIDTH["VREG"]),
        Net("VREG", [pins["port.VREG"], pins["rc2.A"]], WIDTH["VREG"]),
        Net("VREG", [pins["port.VREG"], pins["rp.A"]], WIDTH["shift"]),
        Net("IN", [pins["port.IN"], pins["IN"]], WIDTH["signal"]),
        Net("OUT", [pins["port.OUT"], pins["rf.A"]], WIDTH["signal"]),
        Net("VSS", [pin("sink", "S", "Metal3"), pins["port.VSS"]], WIDTH["sink"]),
        Net("NBIAS", [pin("sink", "DA", "Metal2"), pin("sink", "GA", "Metal2"), pins["rg.A"], pins["port.NBIAS"]], WIDTH["signal"]),
        Net("NG", [pin("sink", "GB", "Metal2"), pins["rg.B"], pins["cg.PLUS"]], WIDTH["signal"]),
    ]
    if "unit" in floor.instances:
        nets += [
            Net("OUT", [pin("unit", "D", "Metal4"), pins["sink.DB"]], WIDTH["signal"]),
            Net("NG", [pin("unit", "G", "Metal3"), pin("sink", "GB", "Metal2")], WIDTH["signal"]),
            Net("VSS", [pin("unit", "S", "Metal4"), pin("sink", "S", "Metal3")], WIDTH["signal"]),
        ]

    # the start-up switch, joined to the core's VREG where it is nearest
    layers = {"xqd": {"E": "Metal5", "VSS": "Metal1"}, "mirror": {"REF": "Metal2", "OUT": "Metal2", "S": "TopMetal1"},
              "xmi": {"D": "Metal4", "G": "Metal3", "S": "Metal4"}}
    joined, ground = {}, []
    for name, entry in startup.items():
        for label, net in entry["ports"].items():
            if f"{name}.{label}" in pins:
                found = pins[f"{name}.{label}"]
            else:
                point = pin(name, label, layers[name][label])
                # the mirror's rail is stacked, and the router reaches it on Metal3
                found = route.Pin("Metal3", point.x, point.y, point.name) if point.layer == "TopMetal1" else point
            if net == "VSS":
                ground.append(found)
            else:
                joined.setdefault(net, []).append(found)
    if len(joined.get("IN", [])) != 1 or "VREG" not in joined or set(joined) & {"OUT", "C1", "C2", "E1", "NBIAS", "NG"}:
        raise LayoutError(f"start-up switch: expected XMI's drain alone on IN, a VREG pin and no RF net, found {sorted(joined)}")
    nets.insert(2, Net("IN", joined.pop("IN") + [pins["rf.B"]], WIDTH["signal"]))
    switch = [Net("VREG", [pins["rc2.A"]] + joined.pop("VREG"), WIDTH["switch"]), Net("IS", joined.pop("IS"), WIDTH["switch"])]
    switch += [Net(net, found, WIDTH["signal"]) for net, found in joined.items()]
    switch += [Net("VSS", [found, ring_pin(found.x, found.y)], 1.0) for found in ground]
    grounded = ("q1", "q2", "rf", "rl", "re1", "rp", "rc2", "rg", "sink", "unit") + tuple(name.lower() for name in STARTUP_RESISTORS)
    ground = [pin(name, "VSS", "Metal1") for name in grounded if name in floor.instances]
    ground += [pins[f"{name}.MINUS"] for name in ("cb2a", "cb2b", "cg") if f"{name}.MINUS" in pins]
    area = (inside[0], inside[1], inside[2], inside[3])
    route.route(layout, top, nets, area)

    # keep the start-up switch's wires off the RF path and its straps, and off OUT between RF and its pad,
    # leaving XMI open to them
    fence = db.DBox()
    for name in RF_PATH:
        fence += floor.box(name)
    pad = db.DBox(*ports["OUT"], *ports["OUT"]).enlarged(PORT_PAD_UM / 2, PORT_PAD_UM / 2)
    output = db.DBox(fence.right, floor.box("rf").bottom, pad.right, fence.top)
    keep_out = db.Region()
    for box in (fence, output):
        keep_out.insert(box.enlarged(FENCE_MARGIN_UM, FENCE_MARGIN_UM).to_itype(layout.dbu))
    keep_out -= db.Region(floor.box("xmi").to_itype(layout.dbu))
    router = route.Router(layout, top, area)
    router.fence = keep_out
    for net in switch:
        router.route(net)
    route.route(layout, top, [Net("VSS", [found, ring_pin(found.x, found.y)], 1.0) for found in ground], area)
    return top, circuit


def write(folder, design):
    """Build the core into folder/gds, folder/spice and folder/checks, as acaprim/build.py does for a primitive."""
    layout = base.new_layout()
    cell, circuit = core_layout(layout, design)
    base.write_cell(layout, cell, circuit, folder)
    box = cell.dbbox()
    print(f"{NAME}: {box.width():.2f} x {box.height():.2f} um written to {folder}", flush=True)
    return cell, circuit


if __name__ == "__main__":
    given = globals()
    if isinstance(given.get("design"), str):
        # klayout -zz -rd design=PLAN.json -rd out=FOLDER -r acaprim/amp/layout.py
        write(given.get("out") or ROOT / "build", json.loads(pathlib.Path(given["design"]).read_text()))
    else:
        # python3 -m acaprim.amp.layout PLAN.json
        from acaprim.amp import sizing
        if len(sys.argv) != 2:
            raise SystemExit("usage: python3 -m acaprim.amp.layout PLAN.json")
        pathlib.Path(sys.argv[1]).write_text(json.dumps(plan(sizing.size()), indent=1) + "\n")
        print(f"plan of {NAME} written to {sys.argv[1]}")

"""Layout of the wideband amplifier"""

import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import spice, tech  # noqa: E402
from acaprim.amp import layout as core_layout  # noqa: E402
from acaprim.amp import regulator_layout  # noqa: E402
from acaprim.layout import base, guard_ring, route  # noqa: E402

NAME = "wideband_amp"
PORTS = ["IN", "OUT", "VCC", "VSS", "VSSR"]
GAP_UM = 30.0
MARGIN_UM = 14.0
RING_WIDTH_UM = 2.0
# pads stand this far inside the ring
PAD_CLEAR_UM = 1.5
PAD_SPACE_UM = 3.0

# Widths (um) at 2 mA/um on Metal3 and Metal4 for 15 mA on VCC, VREG and VSS. IN and OUT are kept to a
# few ohms in series with the 50 ohm ports, and VSSR well below the 3 ohm of CREG at 1 GHz.
WIDTH = {"IN": 2.0, "OUT": 2.0, "VCC": 7.5, "VREG": 7.5, "VSS": 7.5, "VSSR": 4.0, "NBIAS": 0.5, "ring": 2.0}
PAD_UM = {"IN": 4.0, "OUT": 4.0, "VCC": 8.0, "VSS": 8.0, "VSSR": 5.0}

# the MIM dielectric and the cut from a MIM's top plate, which tech.LAYERS does not list
MIM_LAYER = (36, 0)
VMIM_LAYER = (129, 0)
CREG_CELL = regulator_layout.PREFIX + "creg"
# the VSS pad's TopMetal1 reaches this far into the core, onto its spine
VSS_OVERLAP_UM = 2.0
# VSSR's metal may overlap VSS metal on another layer by this much, ring crossings and pads included
VSSR_OVER_VSS_UM2 = 100.0


def amp_layout(layout, plan):
    """Draw wideband_amp from the core's plan; returns the cell and its subcircuit."""
    top = layout.create_cell(NAME)
    core, core_circuit = core_layout.core_layout(layout, plan)
    reg, reg_circuit = regulator_layout.regulator_layout(layout)

    # place the regulator on the left and the core, its RF ports facing the regulator, on the right
    reg_box, core_box = reg.dbbox(), core.dbbox()
    reg_instance = top.insert(db.DCellInstArray(reg.cell_index(), db.DTrans(db.DVector(-reg_box.left, -reg_box.bottom))))
    shift = db.DVector(base.snap(reg_box.width() + GAP_UM - core_box.left), -core_box.bottom)
    core_instance = top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(shift)))
    placed = {"core": core_instance.dbbox(), "reg": reg_instance.dbbox()}

    # find every child port in the top cell
    pins = {}
    for label in ("IN", "OUT", "VREG", "VSS", "NBIAS"):
        pins[f"core.{label}"] = route.port(layout, core_instance, label, "Metal4")
    for label in ("VCC", "VREG", "VSS", "VSSR", "NBIAS"):
        pins[f"reg.{label}"] = route.port(layout, reg_instance, label, "Metal4")

    # ring both on VSS
    hull = placed["core"] + placed["reg"]
    inside = tuple(base.snap(value) for value in (hull.left - MARGIN_UM, hull.bottom - MARGIN_UM, hull.right + MARGIN_UM,
                                                  hull.top + MARGIN_UM))
    guard_ring.ring(layout, top, inside, RING_WIDTH_UM, "ptap")

    # put IN, OUT and VSS on the bottom edge below their pins, and VCC and VSSR on the edge nearest theirs
    def spot(name, x, y, side):
        offset = PAD_CLEAR_UM + PAD_UM[name] / 2
        places = {"bottom": (x, inside[1] + offset), "top": (x, inside[3] - offset), "left": (inside[0] + offset, y)}
        return side, base.snap(places[side][0]), base.snap(places[side][1])

    def nearest(name):
        pin = pins[f"reg.{name}"]
        x = min(max(pin.x, inside[0] + PAD_UM[name]), placed["reg"].right - PAD_UM[name])
        distances = {"bottom": pin.y - inside[1], "top": inside[3] - pin.y, "left": pin.x - inside[0]}
        return spot(name, x, pin.y, min(distances, key=distances.get))

    gap = (placed["reg"].right, placed["core"].left)
    spots = {
        "IN": spot("IN", gap[0] + 0.75 * (gap[1] - gap[0]), 0, "bottom"),
        "OUT": spot("OUT", pins["core.OUT"].x, 0, "bottom"),
        "VSS": spot("VSS", pins["core.VSS"].x, 0, "bottom"),
        "VCC": nearest("VCC"),
        "VSSR": nearest("VSSR"),
    }

    # push the regulator's pads apart, away from the core and down the left edge
    for side, axis in (("bottom", 1), ("top", 1), ("left", 2)):
        previous = None
        for name in sorted((name for name in spots if spots[name][0] == side), key=lambda name: -spots[name][axis]):
            if previous is not None:
                limit = spots[previous][axis] - (PAD_UM[previous] + PAD_UM[name]) / 2 - PAD_SPACE_UM
                if spots[name][axis] > limit:
                    moved = list(spots[name])
                    moved[axis] = base.snap(limit)
                    spots[name] = tuple(moved)
            previous = name
    spots = {name: (x, y) for name, (_, x, y) in spots.items()}
    for name, (x, y) in spots.items():
        half = PAD_UM[name] / 2
        base.box(layout, top, "Metal4", x - half, y - half, x + half, y + half)
        base.label(layout, top, "Metal4", name, x, y)
        pins[f"port.{name}"] = route.Pin("Metal4", x, y, f"port {name}")
    ring_pin = route.Pin("Metal1", spots["VSS"][0], base.snap(inside[1] - RING_WIDTH_UM / 2), "amp ring")

    # the VSS pad stands under the core's TopMetal1 spine and joins it straight up on TopMetal1
    x, y = spots["VSS"]
    half, core_pin = PAD_UM["VSS"] / 2, pins["core.VSS"]
    if abs(core_pin.x - x) > 1e-6:
        raise ValueError(f"the VSS pad at x = {x} is not under the core's VSS port at x = {core_pin.x}")
    base.stack(layout, top, "Metal4", "TopMetal1", x - half, y - half, x + half, y + half)
    base.box(layout, top, "TopMetal1", x - half, y - half, x + half, placed["core"].bottom + VSS_OVERLAP_UM)

    # route the RF ports first, then the supplies
    Net = route.Net
    nets = [
        Net("IN", [pins["core.IN"], pins["port.IN"]], WIDTH["IN"]),
        Net("OUT", [pins["core.OUT"], pins["port.OUT"]], WIDTH["OUT"]),
        Net("VREG", [pins["reg.VREG"], pins["core.VREG"]], WIDTH["VREG"]),
        Net("VCC", [pins["reg.VCC"], pins["port.VCC"]], WIDTH["VCC"]),
        Net("VSSR", [pins["reg.VSSR"], pins["port.VSSR"]], WIDTH["VSSR"]),
        Net("VSS", [pins["port.VSS"], pins["reg.VSS"]], WIDTH["VSS"]),
        Net("VSS", [pins["port.VSS"], ring_pin], WIDTH["ring"]),
        Net("NBIAS", [pins["reg.NBIAS"], pins["core.NBIAS"]], WIDTH["NBIAS"]),
    ]
    router = route.route(layout, top, nets, inside)
    for name, shapes in router.drawn.items():
        length = sum(max(right - left, top_edge - bottom_edge) for layer, left, bottom_edge, right, top_edge in shapes if layer in route.STACK_METALS)
        print(f"{NAME}: {name}, {length:.1f} um of drawn shapes", flush=True)

    circuit = spice.Subcircuit(NAME, PORTS, comment=f"{NAME} layout; the netlist is written by acaprim.amp.cell")
    circuit.add(f"Xcore IN OUT VREG VSS NBIAS {core_circuit.name}")
    circuit.add(f"Xreg VCC VREG VSS VSSR NBIAS {reg_circuit.name}")
    guarded = core_circuit.lists.get("guarded", []) + reg_circuit.lists.get("guarded", [])
    circuit.lists = {"guarded": [entry for index, entry in enumerate(guarded) if entry not in guarded[:index]]}
    return top, circuit


# the regulator's return

def trace(layout, top):
    """Nets of the flattened cell from contacts through every metal and via, named by the labels on each metal."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {"Cont": extraction.make_layer(base.layer(layout, "Cont"), "Cont")}
    extraction.connect(layers["Cont"])
    previous = layers["Cont"]
    for metal in tech.METALS:
        layers[metal] = extraction.make_layer(base.layer(layout, metal), metal)
        extraction.connect(layers[metal])
        if metal != "Metal1":
            via = layers[tech.VIA_BELOW[metal]] = extraction.make_layer(base.layer(layout, tech.VIA_BELOW[metal]), tech.VIA_BELOW[metal])
            extraction.connect(via)
            extraction.connect(previous, via)
            previous = via
        extraction.connect(previous, layers[metal])
        labels = extraction.make_text_layer(base.layer(layout, metal + ".text"), metal + ".text")
        extraction.connect(layers[metal], labels)
        previous = layers[metal]
    extraction.extract_netlist()
    return extraction, layers


def return_faults(path):
    """What joins VSSR to anything but CREG's bottom plate and its own pad, and VSSR's overlap with VSS metal (um2).

    Raises ValueError when the file cannot be read or carries no VSSR or VSS label.
    """
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({str(error).split(' in Layout.read')[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    extraction, layers = trace(layout, top)
    circuit = extraction.netlist().circuit_by_name(top.name)
    nets = {name: [net for net in circuit.each_net() if name in net.name.split(",")] for name in ("VSSR", "VSS")}
    for name, found in nets.items():
        if not found:
            raise ValueError(f"{path}: no net labelled {name}")

    def shapes(name, layer):
        region = db.Region()
        for net in nets[name]:
            region += extraction.shapes_of_net(net, layers[layer], True)
        return region.merged()

    def spot(region):
        centre = region.bbox().center()
        return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"

    # check the labels and pieces
    faults = []
    others = sorted({part for net in nets["VSSR"] for part in net.name.split(",")} - {"VSSR"})
    if others:
        faults.append(f"VSSR is joined to {', '.join(others)}")
    if len(nets["VSSR"]) > 1:
        faults.append(f"VSSR is drawn in {len(nets['VSSR'])} pieces")

    # find ties and device terminals
    contacts = shapes("VSSR", "Cont")
    if not contacts.is_empty():
        faults.append(f"VSSR reaches Activ or poly through {contacts.count()} contacts around {spot(contacts)}")

    # check both plates of every MIM on VSSR
    mim_layer = layout.layer(*MIM_LAYER)
    creg = db.Region()
    instances = db.RecursiveInstanceIterator(layout, top)
    while not instances.at_end():
        if instances.inst_cell().name == CREG_CELL:
            creg += db.Region(instances.inst_cell().begin_shapes_rec(mim_layer)).transformed(instances.trans() * instances.inst_trans())
        instances.next()
    below = db.Region(top.begin_shapes_rec(mim_layer)) & shapes("VSSR", "Metal5")
    if (below & creg).is_empty():
        faults.append(f"VSSR is the bottom plate of no MIM in {CREG_CELL}")
    foreign = below - creg
    if not foreign.is_empty():
        faults.append(f"VSSR is the bottom plate of a MIM outside {CREG_CELL} around {spot(foreign)}")
    upper = shapes("VSSR", "TopMetal1") & db.Region(top.begin_shapes_rec(layout.layer(*VMIM_LAYER)))
    if not upper.is_empty():
        faults.append(f"VSSR is the top plate of a MIM around {spot(upper)}")

    # measure the overlap with VSS metal on any layer
    metals = {name: db.Region() for name in nets}
    for name in nets:
        for metal in tech.METALS:
            metals[name] += shapes(name, metal)
    over = metals["VSSR"].merged() & metals["VSS"].merged()
    area = over.area() * layout.dbu ** 2
    if area > VSSR_OVER_VSS_UM2:
        faults.append(f"VSSR overlaps VSS metal over {area:.2f} um2, more than {VSSR_OVER_VSS_UM2:g} um2, around {spot(over)}")
    return faults, area


def write(folder, plan):
    """Build the amplifier into folder/gds and its check list into folder/checks."""
    layout = base.new_layout()
    cell, circuit = amp_layout(layout, plan)
    # the amplifier's netlist is written by acaprim.amp.cell, so only the GDS and the check list are written here
    gds = base.write_cell(layout, cell, circuit, folder, netlist=False)

    # report a return that reaches anything but CREG and its pad; tests/test_amp_top.py fails on it
    faults, area = return_faults(gds)
    print(f"{NAME}: VSSR overlaps VSS metal over {area:.2f} um2", flush=True)
    for fault in faults:
        print(f"{NAME}: VSSR fault: {fault}", flush=True)
    box = cell.dbbox()
    print(f"{NAME}: {box.width():.2f} x {box.height():.2f} um written to {folder}", flush=True)
    return cell, circuit


def main(arguments):
    """Size the core under python3, then draw the amplifier under KLayout with the kit's PCells."""
    if arguments[:1] != ["--out"] or len(arguments) != 2:
        raise SystemExit("usage: python3 -m acaprim.amp.amp_layout --out FOLDER")
    out = pathlib.Path(arguments[1]).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not pathlib.Path(pdk_root, "ihp-sg13g2").is_dir():
        raise SystemExit("PDK_ROOT does not hold ihp-sg13g2")
    from acaprim.amp import sizing

    # Give KLayout a TMPDIR of its own, because the kit's PCell library writes fixed file names there.
    scratch = pathlib.Path(tempfile.mkdtemp(prefix="acaprim_amp_"))
    try:
        plan = scratch / "plan.json"
        plan.write_text(json.dumps(core_layout.plan(sizing.size())))
        print(f"{NAME}: plan of the core written, drawing under KLayout", flush=True)
        environment = os.environ | {"KLAYOUT_PATH": f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", "PDK": "ihp-sg13g2", "TMPDIR": str(scratch)}
        done = subprocess.run([os.environ.get("KLAYOUT", "klayout"), "-zz", "-rd", f"design={plan}", "-rd", f"out={out}",
                               "-r", str(pathlib.Path(__file__).resolve())], env=environment)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return done.returncode


if __name__ == "__main__":
    given = globals()
    if isinstance(given.get("design"), str):
        # klayout -zz -rd design=PLAN.json -rd out=FOLDER -r acaprim/amp/amp_layout.py
        write(given.get("out") or ROOT / "build", json.loads(pathlib.Path(given["design"]).read_text()))
    else:
        sys.exit(main(sys.argv[1:]))

"""Regulator placed from primitives and routed: device groups, merged comparison, placement, ports, own checks and the kit's DRC and LVS"""

import collections
import json
import os
import pathlib
import re
import subprocess
import tempfile
import tomllib

import klayout.db as db
import pytest

from acaprim import tech
from acaprim.amp import regulator, regulator_layout
from conftest import ROOT, Early, run_klayout
from readback import Readback

CASES = ROOT / "tests/cases/regulator_layout_edits.toml"
# a placement this tight puts neighbouring guard rings closer than the kit allows
TIGHT_CHANNEL_UM = 0.1


# The own checks, the kit's DRC and LVS of the whole amplifier, which holds this cell, run in CI on build/
# (make checks and signoff/amplifier_layout.toml), so they are not repeated here.

def netlist_lines():
    return regulator_layout.device_lines(regulator.netlist())


def edited(lines, case):
    """A changed copy of the netlist's device lines."""
    replaced = {line.split()[0]: line for line in case.get("replace", [])}
    removed = set(case.get("remove", []))
    names = {line.split()[0] for line in lines}
    unknown = (removed | set(replaced)) - names
    if unknown:
        raise ValueError(f"{case['name']}: the netlist has no {sorted(unknown)}")
    kept = [replaced.get(line.split()[0], line) for line in lines if line.split()[0] not in removed]
    return kept + case.get("add", [])


# device groups

def test_every_device_in_one_group():
    lines = netlist_lines()
    groups = regulator_layout.groups()
    covered = collections.Counter(name for group in groups.values() for name in group.devices)
    print(f"{len(lines)} device lines in {len(groups)} groups")
    for group in groups.values():
        print(f"  {group.name}: {group.generator} {group.parameters} covers {' '.join(group.devices)}")
    assert sorted(covered) == sorted(line.split()[0] for line in lines)
    assert set(covered.values()) == {1}


def test_group_refuses_an_unknown_device():
    text = regulator.netlist().replace(".ends", "XMZ Z Z VSS VSS sg13_hv_nmos w=1u l=1u ng=1\n.ends")
    with pytest.raises(regulator_layout.LayoutError, match="devices in none: \\['XMZ'\\]"):
        regulator_layout.groups(text=text)
    print("a device outside every group is refused")


def test_bias_row_holds_diode_tails_and_sinks():
    group = regulator_layout.groups()["reg_bias_mirror"]
    print(f"{group.name}: {group.generator} units {group.parameters['units']}, ports {group.ports}")
    assert group.generator == "mos_pair" and group.parameters["gates"] == "common"
    assert group.parameters["units"] == (1, 12, 8)
    assert group.ports == {"DA": "NB", "DB": "T", "DC": "FS", "G": "NB", "S": "VSS", "VSS": "VSS"}


@pytest.mark.parametrize("old, new, message", [
    ("XMFS3 FS NB VSS", "XMFS3 T NB VSS", "every XMFS from FS"),
    ("XMFS3 FS NB VSS VSS sg13_hv_nmos w=10u", "XMFS3 FS NB VSS VSS sg13_hv_nmos w=12u", "differ in size"),
    ("XMBD NB NB VSS", "XMBD NB VR VSS", "XMBD as NB's diode"),
])
def test_bias_row_refuses_a_stray_unit(old, new, message):
    text = regulator.netlist()
    assert old in text
    with pytest.raises(regulator_layout.LayoutError, match=message):
        regulator_layout.groups(text=text.replace(old, new))
    print(f"{new!r} is refused")


def test_floorplan_places_every_group_once():
    names = regulator_layout.floorplan_names()
    print(f"floorplan: {len(names)} cells")
    assert sorted(names) == sorted(regulator_layout.groups())


def test_drawn_equals_netlist():
    drawn = regulator_layout.schematic()
    differences = regulator_layout.compare(drawn.lines, netlist_lines())
    merged = regulator_layout.merged(netlist_lines())
    print(f"{len(drawn.lines)} drawn devices against {len(netlist_lines())} netlist lines, {len(merged)} merged entries")
    for difference in differences:
        print(f"  {difference}")
    assert differences == []


def test_drawn_holds_every_dummy():
    """The drawn subcircuit keeps the primitives' dummies, every one shorted, so that LVS drops them."""
    drawn = regulator_layout.schematic()
    dummies = [regulator_layout.parse(line) for line in drawn.lines if re.search(r"_D\d+$", line.split()[0])]
    print(f"{len(dummies)} dummies drawn, for example {dummies[0][0]} on {dummies[0][1]}")
    assert dummies and all(regulator_layout._shorted(model, nets) for _, nets, model, _ in dummies)


@pytest.mark.parametrize("case", tomllib.loads(CASES.read_text())["case"], ids=lambda case: case["name"])
def test_changed_netlist(case):
    drawn = regulator_layout.schematic().lines
    differences = regulator_layout.compare(drawn, edited(netlist_lines(), case))
    print(f"{case['name']}: {differences or 'matches'}")
    if case["expect"]:
        assert any(difference.startswith(case["expect"]) for difference in differences)
    else:
        assert differences == []


@pytest.mark.parametrize("line", ["XMP VREG PG VCC sg13_hv_pmos w=900u l=0.4u ng=90", "XMP VREG PG VCC VCC sg13_hv_pmos w=9x0u l=0.4u",
                                  "XMP VREG PG VCC VCC sg13_hv_pmos w l=0.4u", "XMP VREG PG VCC VCC nfet w=1u l=1u",
                                  "MP VREG PG VCC VCC sg13_hv_pmos w=900u l=0.4u"])
def test_garbled_line(line):
    lines = [item for item in netlist_lines() if not item.startswith("XMP ")] + [line]
    with pytest.raises(regulator_layout.LayoutError) as raised:
        regulator_layout.compare(regulator_layout.schematic().lines, lines)
    print(f"{line!r}: {raised.value}")


def test_empty_netlist():
    with pytest.raises(regulator_layout.LayoutError, match="no devices"):
        regulator_layout.device_lines(".subckt other A\n.ends\n")
    print("a netlist without the regulator is refused")


def test_series_joint_only_through_a_bare_net():
    """Segments join through a net that touches nothing else, never through a port or a net that a device also uses."""
    lines = ["XR1 VS N1 VSS rppd w=1u l=10u b=0", "XR2 N1 VR VSS rppd w=1u l=10u b=0",
             "XR3 VR N2 VSS rppd w=1u l=10u b=0", "XR4 N2 VSS VSS rppd w=1u l=10u b=0", "XC1 N2 VSS cap_cmim w=5u l=5u"]
    found = regulator_layout.merged(lines, ports=["VS", "VR", "VSS"])
    print(found)
    assert found[("rppd", ("VR", "VS"), "VSS", 1.0)] == pytest.approx(20.0)
    assert found[("rppd", ("N2", "VR"), "VSS", 1.0)] == pytest.approx(10.0)
    assert found[("rppd", ("N2", "VSS"), "VSS", 1.0)] == pytest.approx(10.0)


# placement

def gaps(boxes):
    """The smallest space between any two of the named boxes, and that pair; negative where they overlap."""
    least = (float("inf"), None)
    names = sorted(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            one, other = boxes[first], boxes[second]
            across = max(other.left - one.right, one.left - other.right)
            along = max(other.bottom - one.top, one.bottom - other.top)
            least = min(least, (max(across, along), (first, second)))
    return least


@pytest.mark.parametrize("offset, fits", [(0.0, True), (-0.011, False), (-6.0, False)])
def test_gaps(offset, fits):
    """Two boxes 5 um apart, moved closer by offset, in both orders."""
    for first, second in (("a", "b"), ("b", "a")):
        boxes = {first: db.DBox(0, 0, 10, 10), second: db.DBox(15 + offset, 2, 20, 8)}
        space, pair = gaps(boxes)
        print(f"offset {offset}: {space:.3f} um between {pair}")
        assert (space >= regulator_layout.CHANNEL_UM - 1e-6) == fits


DRIVER = """import json, pathlib, sys
sys.path.insert(0, {root!r})
from acaprim.layout import base
from acaprim.amp import regulator_layout
out = pathlib.Path({out!r})
for name, channel in (("placed", regulator_layout.CHANNEL_UM), ("tight", {tight})):
    print(f"build: {{name}}", flush=True)
    layout = base.new_layout()
    cell, nets, circuit = regulator_layout.regulator_placement(layout, channel=channel)
    folder = out / name
    (folder / "build/gds").mkdir(parents=True)
    (folder / "build/spice").mkdir(parents=True)
    layout.write(str(folder / "build/gds/wideband_regulator.gds"))
    (folder / "build/spice/wideband_regulator.spice").write_text(circuit.text())
    (folder / "nets.json").write_text(json.dumps({{net: [pin._asdict() for pin in pins] for net, pins in nets.items()}}))
"""

CONFIGURATION = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["wideband_regulator"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
"""


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """The placed regulator and a tightly placed one, each in a scratch project of its own."""
    out = tmp_path_factory.mktemp("regulator")
    driver = out / "driver.py"
    driver.write_text(DRIVER.format(root=str(ROOT), out=str(out), tight=TIGHT_CHANNEL_UM))
    print(run_klayout(driver, "placement"))
    return out


@pytest.fixture(scope="module")
def readback(placed):
    return Readback(placed / "placed/build/gds/wideband_regulator.gds")


def instance_boxes(readback):
    return {child.cell.name: child.dbbox() for child in readback.top.each_inst()}


def test_built_circuit(placed):
    text = (placed / "placed/build/spice/wideband_regulator.spice").read_text()
    print(text.split("\n")[0])
    assert text == regulator_layout.schematic().text()


def test_no_overlap(readback):
    boxes = instance_boxes(readback)
    space, pair = gaps(boxes)
    whole = readback.top.dbbox()
    print(f"{len(boxes)} instances, least space {space:.3f} um between {pair}; regulator {whole.width():.2f} x {whole.height():.2f} um")
    assert len(boxes) == len(regulator_layout.groups())
    assert space >= regulator_layout.CHANNEL_UM - 1e-6


def test_ring_around_everything(readback):
    """The top cell's own Metal1 is the VSS ring, and it encloses every instance with the channel to spare."""
    rings = [shape.dbox for shape in readback.top.shapes(readback.layout.layer(*tech.LAYERS["Metal1"])).each()]
    outer = db.DBox()
    for side in rings:
        outer += side
    inner = db.DBox()
    for box in instance_boxes(readback).values():
        inner += box
    print(f"ring {outer}, instances {inner}")
    assert len(rings) == 4
    width = regulator_layout.RING_WIDTH_UM
    assert outer.enlarged(-width - regulator_layout.CHANNEL_UM, -width - regulator_layout.CHANNEL_UM).contains(inner.p1)
    assert outer.enlarged(-width - regulator_layout.CHANNEL_UM + 0.01, -width - regulator_layout.CHANNEL_UM + 0.01).contains(inner.p2)
    assert readback.net("Metal1", db.DPoint(outer.center().x, outer.bottom + width / 2)) is not None


def test_pins(placed, readback):
    """Every net of the regulator has its pins, every pin is a label of its instance on its metal, and every port
    of every instance is on exactly one net."""
    nets = json.loads((placed / "placed/nets.json").read_text())
    # the joints of a resistor's segments stay inside its array
    joints = re.compile("|".join(rf"{name}_\d+" for name, _, _ in regulator_layout.RESISTORS))
    wanted = {net for line in netlist_lines() for net in regulator_layout.parse(line)[1] if not joints.fullmatch(net)}
    print(f"nets: {', '.join(f'{net} {len(pins)}' for net, pins in sorted(nets.items()))}")
    assert set(nets) == wanted
    assert set(regulator.PORTS) <= set(nets)

    boxes = instance_boxes(readback)
    seen = collections.Counter()
    for net, pins in nets.items():
        for pin in pins:
            seen[(pin["instance"], pin["port"])] += 1
            if pin["instance"] == "ring":
                assert net == "VSS" and pin["layer"] == "Metal1"
                continue
            point = db.DPoint(pin["x"], pin["y"])
            assert boxes[pin["instance"]].contains(point), f"{net}: {pin} lies outside its instance"
            child = readback.layout.cell(pin["instance"])
            labels = {shape.text_string: shape.dtext.position() for shape in
                      child.shapes(readback.layout.layer(*tech.LAYERS[pin["layer"] + ".text"])).each() if shape.is_text()}
            assert pin["port"] in labels, f"{net}: {pin} has no label in its cell"
    groups = regulator_layout.groups()
    for name, group in groups.items():
        for port in group.ports:
            assert seen[(name, port)] == 1, f"{name}.{port} is on {seen[(name, port)]} nets"
    assert all(pin["port"] != "VSS" for net, pins in nets.items() if net != "VSS" for pin in pins)


def test_decoupling_apart_from_vss(readback):
    """CREG holds no tie, ring or dummy, so nothing of it reaches VSS or the substrate."""
    creg = readback.layout.cell("reg_creg")
    activ = db.Region(creg.begin_shapes_rec(readback.layout.layer(*tech.LAYERS["Activ"])))
    ports = sorted({shape.text_string for metal in tech.METALS
                    for shape in creg.shapes(readback.layout.layer(*tech.LAYERS[metal + ".text"])).each() if shape.is_text()})
    print(f"reg_creg: ports {ports}, Activ shapes {activ.count()}")
    assert ports == ["MINUS", "PLUS"] and activ.is_empty()
    assert regulator_layout.groups()["reg_creg"].ports == {"PLUS": "VREG", "MINUS": "VSSR"}


def drc(folder):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff/regulator.toml").write_text(CONFIGURATION)
    return subprocess.Popen(["signoff", "run", "signoff/regulator.toml", "--only", "drc"], cwd=folder, env=os.environ,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def drc_status(folder, run):
    output, _ = run.communicate(timeout=600)
    print(output.strip())
    report = folder / "build/signoff/regulator/report.json"
    if not report.exists():
        pytest.fail(f"signoff wrote no report in {folder}")
    return json.loads(report.read_text())["checks"]["drc"]["status"]


def test_kit_drc(placed):
    """The placed regulator is clean in the kit's deck with no wiring, and the tight one is not."""
    runs = {name: drc(placed / name) for name in ("placed", "tight")}
    found = {name: drc_status(placed / name, run) for name, run in runs.items()}
    print(f"drc: {found}")
    assert found == {"placed": "pass", "tight": "fail"}


# routing helpers

def plate_cell():
    """A Metal5 plate with a TopMetal1 plate inside it, as a MIM array draws them."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("plate")
    top.shapes(layout.layer(*tech.LAYERS["Metal5"])).insert(db.DBox(0, 0, 20, 20))
    top.shapes(layout.layer(*tech.LAYERS["TopMetal1"])).insert(db.DBox(0.6, 0.6, 19.4, 19.4))
    return layout, top


@pytest.mark.parametrize("side", ["bottom", "top", "right"])
def test_cap_stack_clears_the_plate(side):
    layout, top = plate_cell()
    stack = regulator_layout._cap_stack(layout, top, regulator_layout.Metals(layout, top), db.DBox(0, 0, 20, 20), side, 10.0)
    plate = db.DBox(0, 0, 20, 20)
    space = max(stack.bottom - plate.top, plate.bottom - stack.top, stack.left - plate.right)
    print(f"{side}: stack {stack}, {space:.2f} um from the plate")
    assert space == pytest.approx(regulator_layout.CAP_STACK_SPACE_UM)
    tab = db.Region(top.shapes(layout.layer(*tech.LAYERS["TopMetal1"]))).merged()
    assert tab.count() == 1


def test_cap_stack_unknown_side():
    layout, top = plate_cell()
    with pytest.raises(regulator_layout.LayoutError, match="no side"):
        regulator_layout._cap_stack(layout, top, regulator_layout.Metals(layout, top), db.DBox(0, 0, 20, 20), "left", 10.0)
    print("a stack on an unknown side is refused")


def test_metal_box_without_metal():
    layout, top = plate_cell()
    metals = regulator_layout.Metals(layout, top)
    print(f"Metal5 under (10, 10): {metals.box('Metal5', 10, 10)}")
    with pytest.raises(regulator_layout.LayoutError, match="no Metal5"):
        metals.box("Metal5", 20.01, 10)
    with pytest.raises(regulator_layout.LayoutError, match="no Metal3"):
        metals.box("Metal3", 10, 10)


# the routed regulator

ROUTED_DRIVER = """import sys
sys.path.insert(0, {root!r})
from acaprim.amp import regulator_layout
regulator_layout.write({out!r})
"""


EARLY = None


def start_early():
    out = pathlib.Path(tempfile.mkdtemp(prefix="acaprim_routed_test_"))
    driver = out / "driver.py"
    driver.write_text(ROUTED_DRIVER.format(root=str(ROOT), out=str(out / "build")))
    return Early(["klayout", "-zz", "-r", str(driver)], "routing", out)


@pytest.fixture(scope="module")
def routed():
    """The routed regulator built into a scratch project of its own."""
    build = EARLY or start_early()
    print(f"waiting for the routed wideband_regulator in {build.folder}, started when the tests were collected")
    print(build.wait().strip().split("\n")[-1])
    return build.folder


@pytest.fixture(scope="module")
def routed_back(routed):
    return Readback(routed / "build/gds/wideband_regulator.gds")


def test_routed_ports(routed_back):
    """Every port is labelled once on a Metal4 pad, and each label reads back as its own net."""
    labels = {text: (metal, position) for text, metal, position in routed_back.labels()}
    print(f"labels: {sorted(labels)}")
    assert len(routed_back.labels()) == len(regulator.PORTS)
    assert sorted(labels) == sorted(regulator.PORTS)
    for text, (metal, position) in labels.items():
        net = routed_back.net(metal, position)
        print(f"  {text} on {metal} at {position}: net {net}")
        assert metal == "Metal4" and routed_back.on_metal(metal, position)
        assert net == text


def test_routed_ports_at_the_edges(routed_back):
    """VREG and NBIAS face the core on the right, VCC, VSS and VSSR leave at the bottom."""
    whole = routed_back.top.dbbox()
    labels = {text: position for text, _, position in routed_back.labels()}
    reach = max(regulator_layout.PORT_MARGINS_UM)
    for name in ("VREG", "NBIAS"):
        print(f"{name}: {whole.right - labels[name].x:.2f} um from the right edge")
        assert whole.right - labels[name].x < reach
    for name in ("VCC", "VSS", "VSSR"):
        print(f"{name}: {labels[name].y - whole.bottom:.2f} um from the bottom edge")
        assert labels[name].y - whole.bottom < reach


def test_vssr_only_on_the_decoupling(routed_back):
    """VSSR holds CREG's plate and its pad alone: no metal below Metal4, so no tie, and nothing outside CREG but the pad."""
    position = next(point for text, _, point in routed_back.labels() if text == "VSSR")
    net = routed_back.netlist.probe_net(routed_back.layers["Metal4"], position)
    creg = next(child.dbbox() for child in routed_back.top.each_inst() if child.cell.name == "reg_creg")
    outside = db.Region()
    for metal in tech.METALS:
        shapes = routed_back.netlist.shapes_of_net(net, routed_back.layers[metal], True)
        print(f"  VSSR on {metal}: {shapes.count()} shapes")
        if metal in ("Metal1", "Metal2", "Metal3"):
            assert shapes.is_empty()
        outside += shapes - db.Region(creg.to_itype(tech.DBU_UM))
    pad = outside.bbox().to_dtype(tech.DBU_UM)
    print(f"VSSR outside CREG: {pad}")
    assert pad.top <= creg.bottom + 1e-6 and pad.width() <= regulator_layout.PAD_UM + 1e-6


def test_routed_circuit(routed):
    text = (routed / "build/spice/wideband_regulator.spice").read_text()
    print(text.split("\n")[1])
    assert text.split("\n")[1] == f".subckt wideband_regulator {' '.join(regulator.PORTS)}"
    assert regulator_layout.compare(regulator_layout.device_lines(text), netlist_lines()) == []
    lists = json.loads((routed / "build/checks/wideband_regulator.json").read_text())
    assert {entry["devices"] for entry in lists["guarded"]} == {"pmosHV", "nmosHV", "npn13G2"}



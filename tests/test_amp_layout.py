"""Router cases and the amplifier core's layout read back"""

import json
import pathlib
import sys
import tempfile

import klayout.db as db
import pytest

from acaprim import params, tech
from acaprim.amp import core as amp_core
from acaprim.amp import layout as amp_layout
from acaprim.amp import sizing
from acaprim.layout import route
from conftest import ROOT, Early
from readback import Readback

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import amp_layout_router as cases  # noqa: E402

PORTS = ["IN", "OUT", "VREG", "VSS", "NBIAS"]
STARTUP = (ROOT / "tests" / "cases" / "amp_layout_startup.sp").read_text()


# The own checks, the kit's DRC and LVS of the whole amplifier, which holds this cell, run in CI on build/
# (make checks and signoff/amplifier_layout.toml), so they are not repeated here.

def routed(case, folder):
    """Route a case, write it and read it back with every metal traced."""
    layout, top, nets, obstacle, area = case()
    router = route.route(layout, top, nets, area)
    path = folder / f"{top.name}.gds"
    layout.write(str(path))
    return router, nets, obstacle, Readback(path)


def drawn(router, net, layers=("Metal2", "Metal3", "Metal4")):
    region = db.Region()
    for name, *box in router.drawn[net]:
        if name in layers:
            region.insert(db.DBox(*box).to_itype(tech.DBU_UM))
    return region.merged()


def point(pin):
    return db.DPoint(pin.x, pin.y)


# router

def test_detour(tmp_path):
    print("one net around a wall on Metal2 to Metal4")
    router, nets, wall, back = routed(cases.detour, tmp_path)
    first, second = nets[0].pins
    print(f"  pins on nets {back.net('Metal1', point(first))} and {back.net('Metal1', point(second))}")
    assert back.net("Metal1", point(first)) == back.net("Metal1", point(second)) is not None
    wire = drawn(router, "A")
    wall_region = db.Region(wall.to_itype(tech.DBU_UM))
    gap = wire.separation_check(wall_region, round(route.SPACE_UM / tech.DBU_UM))
    print(f"  {wire.count()} wire polygons, {gap.count()} closer than {route.SPACE_UM} um to the wall")
    assert (wire & wall_region).is_empty() and gap.count() == 0
    assert wire.bbox().top * tech.DBU_UM > wall.top


def test_fence(tmp_path):
    # the detour's only way round its wall is over the top; a fence there closes it, one below it is kept clear
    layout, top, nets, wall, area = cases.detour()
    router = route.Router(layout, top, area)
    router.fence = db.Region(db.DBox(9, 8, 11, 15).to_itype(layout.dbu))
    print("a fence over the only gap")
    with pytest.raises(route.RouteError):
        router.route(nets[0])
    layout, top, nets, wall, area = cases.detour()
    router = route.Router(layout, top, area)
    fence = db.Region(db.DBox(2, -10, 18, -3).to_itype(layout.dbu))
    router.fence = fence
    router.route(nets[0])
    wire = drawn(router, "A")
    print(f"a fence below the pads: {(wire & fence).count()} wire polygons inside it")
    assert (wire & fence).is_empty()


def test_crossing_nets(tmp_path):
    print("two nets whose straight paths cross")
    router, nets, _, back = routed(cases.crossing, tmp_path)
    found = {net.name: {back.net("Metal1", point(pin)) for pin in net.pins} for net in nets}
    print(f"  nets read back: {found}")
    assert len(found["A"]) == 1 and len(found["B"]) == 1 and found["A"] != found["B"]
    for layer in ("Metal2", "Metal3", "Metal4"):
        first, second = drawn(router, "A", (layer,)), drawn(router, "B", (layer,))
        gap = first.separation_check(second, round(route.SPACE_UM / tech.DBU_UM))
        print(f"  {layer}: {gap.count()} places closer than {route.SPACE_UM} um")
        assert (first & second).is_empty() and gap.count() == 0


def test_widest_cuts_in_a_wide_net(tmp_path):
    print("a 1 um net takes more than one cut at each via")
    router, _, _, _ = routed(cases.detour, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "detour.gds"))
    cuts = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS["Via3"])))
    boxes = [box for name, *box in router.drawn["A"] if name == "Via3"]
    print(f"  {cuts.count()} Via3 cuts in {len(boxes)} vias")
    assert boxes and cuts.count() >= 4 * len(boxes)
    for name in ("Via1", "Via2", "Via3"):
        cuts = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
        close = cuts.space_check(round(tech.VIAS[name]["space"] / tech.DBU_UM))
        print(f"  {name}: {cuts.count()} cuts, {close.count()} pairs closer than {tech.VIAS[name]['space']} um")
        assert close.count() == 0


def test_buried_pin_fails(tmp_path):
    print("a pin covered by another net's Metal2")
    with pytest.raises(route.RouteError, match="cannot be reached") as raised:
        routed(cases.buried, tmp_path)
    print(f"  {raised.value}")


def test_walled_pin_fails(tmp_path):
    print("a pin inside a closed wall on both routing layers")
    with pytest.raises(route.RouteError, match="no free path") as raised:
        routed(cases.walled, tmp_path)
    print(f"  {raised.value}")


@pytest.mark.parametrize("width, good", [(0.5, True), (0.49, False), (0.505, False)])
def test_width_limit(width, good):
    print(f"net width {width} um")
    layout, top, nets, _, area = cases.crossing()
    nets[0].width = width
    if good:
        route.route(layout, top, nets[:1], area)
        return
    with pytest.raises(route.RouteError, match="width") as raised:
        route.route(layout, top, nets[:1], area)
    print(f"  {raised.value}")


@pytest.mark.parametrize("pin", [route.Pin("Metal1", 10.0, 10.0, "off the pads"), route.Pin("GatPoly", 1.0, 1.0, "poly"),
                                 route.Pin("TopMetal2", 1.0, 1.0, "top metal")])
def test_garbled_pin_fails(pin):
    print(f"pin {pin}")
    layout, top, nets, _, area = cases.crossing()
    nets[0].pins[1] = pin
    with pytest.raises(route.RouteError) as raised:
        route.route(layout, top, nets[:1], area)
    print(f"  {raised.value}")


def test_single_pin_fails():
    layout, top, nets, _, area = cases.crossing()
    with pytest.raises(route.RouteError, match="two pins"):
        route.route(layout, top, [route.Net("A", nets[0].pins[:1])], area)


# the start-up switch's primitives

def test_startup_devices():
    print("start-up switch read from its netlist lines")
    found = amp_layout.startup_devices(STARTUP)
    for name, entry in found.items():
        print(f"  {name}: {entry['parameters']} on {entry['ports']}")
    assert found["mirror"]["parameters"] == dict(flavour="sg13_hv", polarity="pmos", width=2.0, length=1.0, fingers=1, ratio=1)
    assert found["mirror"]["ports"] == {"REF": "DC", "OUT": "Z", "S": "VREG"}
    assert (found["xmi"]["parameters"]["width"], found["xmi"]["parameters"]["fingers"]) == (10.0, 4)
    assert found["xmi"]["ports"] == {"D": "IN", "G": "Z", "S": "IS"}
    assert found["rz"]["parameters"]["segments"] == 10 and found["rz"]["ports"] == {"A": "Z", "B": "VSS"}
    assert found["xqd"]["parameters"] == {"count": 1, "nx": 1}


def test_startup_of_the_core_is_drawable():
    print("the start-up switch as acaprim.amp.core writes it")
    found = amp_layout.startup_devices("\n".join(amp_core.startup()))
    print(f"  {sorted(found)}")
    assert found["xmi"]["ports"]["S"] == "IS"


@pytest.mark.parametrize("old, new, message", [
    ("XMD DC DC VREG VREG sg13_hv_pmos w=4u", "XMD DC DC VREG VREG sg13_hv_pmos w=4.2u", "sizes differ"),
    ("XMZ Z DC VREG VREG sg13_hv_pmos w=4u", "XMZ Z DC VREG VREG sg13_hv_pmos w=4.2u", "sizes differ"),
    ("XMZ Z DC VREG VREG", "XMZ Z Z VREG VREG", "diode and its copy"),
    ("XMI IN Z IS IS", "XMI IN Z IS VREG", "bulk to its source"),
    ("XRZ3 ", "XRZ13 ", "segments XRZ1 to XRZN"),
    ("XRDB2 RDB_1 VSS VSS rppd w=0.5u", "XRDB2 RDB_1 VSS VSS rppd w=0.6u", "equal rppd segments"),
    ("XRDT2 RDT_1 RDT_2", "XRDT2 RDT_9 RDT_2", "series"),
    ("XQD DC DB DE VSS npn13G2 Nx=1", "XQD DC DB DE VSS npn13G2 Nx=1 le=1u", "Nx only"),
    ("XMI IN Z IS IS", "XMX IN Z IS IS", "no XMI"),
    ("l=0.4u", "l=0.4", "not in um"),
])
def test_startup_mismatch_fails(old, new, message):
    print(f"netlist with {new!r} for {old!r}")
    assert old in STARTUP
    with pytest.raises(amp_layout.LayoutError, match=message) as raised:
        amp_layout.startup_devices(STARTUP.replace(old, new, 1))
    print(f"  {raised.value}")


@pytest.mark.parametrize("width, good", [("40u", True), ("40.04u", False)])
def test_switch_finger_limit(width, good):
    print(f"XMI w={width} in 4 fingers, at most 10 um each")
    text = STARTUP.replace("XMI IN Z IS IS sg13_hv_pmos w=40u", f"XMI IN Z IS IS sg13_hv_pmos w={width}")
    if good:
        assert amp_layout.startup_devices(text)["xmi"]["parameters"]["width"] == float(width[:-1]) / 4
        return
    with pytest.raises(params.ParameterError) as raised:
        amp_layout.startup_devices(text)
    print(f"  {raised.value}")


@pytest.mark.parametrize("name, key, value", [("mirror", "width", 4.0), ("mirror", "fingers", 2), ("xmi", "length", 0.45),
                                              ("rz", "segments", 9), ("xqd", "nx", 2)])
def test_drawn_against_netlist(name, key, value):
    print(f"{name} drawn with {key}={value}")
    instances = amp_layout._instances(STARTUP)
    found = amp_layout.startup_devices(STARTUP)
    found[name]["parameters"][key] = value
    with pytest.raises(amp_layout.LayoutError, match=f"{name}: the primitive draws") as raised:
        amp_layout._check_drawn(found, instances)
    print(f"  {raised.value}")


# the core

EARLY = None


def start_early():
    folder = pathlib.Path(tempfile.mkdtemp(prefix="acaprim_core_test_"))
    design = amp_layout.plan(sizing.size())
    plan = folder / "plan.json"
    plan.write_text(json.dumps(design))
    build = Early(["klayout", "-zz", "-rd", f"design={plan}", "-rd", f"out={folder}", "-r", str(ROOT / "acaprim/amp/layout.py")],
                  "core build", folder)
    build.design = design
    return build


@pytest.fixture(scope="module")
def core():
    build = EARLY or start_early()
    print(f"waiting for the build of wideband_core into {build.folder}, started when the tests were collected")
    build.wait()
    return build.folder, build.design


def test_core_ports(core):
    folder, _ = core
    back = Readback(folder / "gds" / "wideband_core.gds")
    labels = {text: (metal, position) for text, metal, position in back.labels()}
    print(f"labels: {sorted(labels)}")
    assert sorted(labels) == sorted(PORTS)
    for text, (metal, position) in labels.items():
        assert back.on_metal(metal, position), f"{text} is not on {metal}"
        assert back.net(metal, position) == text
    spice = (folder / "spice" / "wideband_core.spice").read_text()
    assert f".subckt wideband_core {' '.join(['IN', 'OUT', 'VREG', 'VSS', 'NBIAS'])}" in spice


def test_core_devices(core):
    folder, design = core
    layout = db.Layout()
    layout.read(str(folder / "gds" / "wideband_core.gds"))
    counts = {}
    for instance in layout.top_cell().each_inst():
        child = layout.cell(instance.cell_index)
        for found in child.each_inst():
            kind = layout.cell(found.cell_index).basic_name()
            counts[kind] = counts.get(kind, 0) + found.size()
    found, startup = design["devices"], design["startup"]
    rppd = sum(item["segments"] + 2 for name, item in found.items() if name in ("rf", "rl", "re1", "rp", "rc2", "rg"))
    rppd += sum(startup[name.lower()]["parameters"]["segments"] + 2 for name in amp_layout.STARTUP_RESISTORS)
    expected = {"npn13G2": 9, "rppd": rppd, "cmim": found["cb2"]["count"] + found["cg"]["count"], "nmos": found["sink"]["ratio"] + 1 + 2,
                "pmosHV": 4 + 2 + 1}
    print(f"devices drawn {counts}, expected {expected}")
    for kind, count in expected.items():
        assert counts.get(kind) == count
    lines = [line for line in (folder / "spice" / "wideband_core.spice").read_text().splitlines() if line.startswith("X")]
    assert lines == [line for line in design["netlist"].splitlines() if line.startswith("X")]


def test_core_plan_needs_netlist():
    print("a plan without its netlist")
    design = {"devices": {}}
    with pytest.raises(KeyError):
        amp_layout.core_layout(db.Layout(), design)

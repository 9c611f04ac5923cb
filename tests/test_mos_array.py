"""Strapped MOS array: parameters, current limits, layout read back and the own checks"""

import json
import math

import klayout.db as db
import pytest

from acaprim import bench, tech
from acaprim.amp.regulator import Regulator
from acaprim.checks import check_file, guard
from acaprim.checks.layout import Cell, read_lists
from acaprim.layout import mos_array, mos_mirror
from acaprim.params import ParameterError
from acaprim.sizes import array as table
from conftest import ROOT, build_cells, run_klayout
from readback import Readback

GOOD = dict(flavour="sg13_lv", polarity="nmos", width=1.0, length=0.5, fingers=4, columns=2, rows=2, milliamps=1.0)

# cells drawn only for these tests, beside the signed-off sizes
EXTRA = {
    # one row whose rail must grow past its 2 um least height
    "array_test_lvp": dict(flavour="sg13_lv", polarity="pmos", width=2.0, length=0.13, fingers=20, columns=2, rows=1, milliamps=7.0),
    "array_test_hvn": dict(flavour="sg13_hv", polarity="nmos", width=2.0, length=0.45, fingers=3, columns=2, rows=3, milliamps=2.0),
}
CELLS = {**table.MOS_ARRAYS, **EXTRA}
DEFAULTS = dict(columns=1, rows=1, milliamps=1.0)

BAD = [
    ("flavour", "sg13_mv"), ("flavour", None),
    ("polarity", "cmos"), ("polarity", "PMOS"),
    ("width", 0.145), ("width", 10.005), ("width", 1.0012), ("width", 0.155), ("width", math.nan), ("width", "1u"),
    ("length", 0.125), ("length", 10.005), ("length", 0.5012), ("length", math.inf),
    ("fingers", 0), ("fingers", 101), ("fingers", 1.5), ("fingers", True),
    ("columns", 0), ("columns", 21), ("columns", 2.5), ("columns", "2"),
    ("rows", 0), ("rows", 21), ("rows", -1), ("rows", math.nan),
    ("milliamps", 0.0), ("milliamps", -1.0), ("milliamps", 100.01), ("milliamps", math.nan), ("milliamps", math.inf),
    ("milliamps", "1m"), ("milliamps", True),
]


# parameters

@pytest.mark.parametrize("name, value", BAD)
def test_rejects(name, value):
    print(f"mos_array {name} = {value!r}")
    with pytest.raises(ParameterError) as raised:
        mos_array.schematic("array_test", **(GOOD | {name: value}))
    print(f"  {raised.value}")
    assert raised.value.name == name


@pytest.mark.parametrize("fingers, columns, rows", [(1, 1, 1), (10, 3, 3), (7, 2, 5)])
def test_strip_current_limit(fingers, columns, rows):
    """An inner strip carries twice a finger's share; 0.36 mA is the most on a 0.16 um Metal1 line."""
    most = mos_array.STRIP_MAX_MA * fingers * columns * rows / 2
    changes = dict(fingers=fingers, columns=columns, rows=rows)
    circuit, _ = mos_array.schematic("array_test", **(GOOD | changes | {"milliamps": most}))
    print(f"{fingers} x {columns} x {rows} fingers: {most:.4g} mA accepted, {circuit.comment.split('strip_ma=')[1].split()[0]} mA a strip")
    with pytest.raises(ParameterError) as raised:
        mos_array.schematic("array_test", **(GOOD | changes | {"milliamps": most * 1.001}))
    print(f"  {raised.value}")
    assert raised.value.name == "milliamps" and "0.36 mA" in str(raised.value)


def test_schematic_fingers_of_20um_refused():
    """The amplifier writes XMP as 45 fingers of 20 um, which the array cannot draw."""
    with pytest.raises(ParameterError) as raised:
        mos_array.schematic("array_test", flavour="sg13_hv", polarity="pmos", width=20.0, length=0.4, fingers=15, columns=1, rows=3,
                            milliamps=10.0)
    print(raised.value)
    assert raised.value.name == "width"


def test_legal_edges():
    edges = [dict(width=0.15, length=0.13, fingers=1, columns=1, rows=1, milliamps=0.18), dict(width=10.0, length=10.0, fingers=100),
             dict(columns=20, rows=20, milliamps=100.0), dict(flavour="sg13_hv", polarity="pmos", width=0.3, length=0.4)]
    for changes in edges:
        circuit, device = mos_array.schematic("array_test", **(GOOD | changes))
        print(f"legal: {changes}, {len(circuit.lines)} units of {device['model']}")
        assert len(circuit.lines) == (GOOD | changes)["columns"] * (GOOD | changes)["rows"]


def test_rail_and_trunk_sizes():
    print(f"10 mA in 3 rows: rail {mos_array.rail_height(10.0, 3):g} um, trunk {mos_array.trunk_width(10.0):g} um; "
          f"50 mA in 2 rows: rail {mos_array.rail_height(50.0, 2):g} um, trunk {mos_array.trunk_width(50.0):g} um")
    assert mos_array.rail_height(10.0, 3) == mos_array.RAIL_MIN_UM
    assert mos_array.trunk_width(10.0) == pytest.approx(2.5)
    # Metal1 and Metal2 carry 3 mA per um of rail, Metal3 and Metal4 4 mA per um of trunk
    assert mos_array.rail_height(50.0, 2) == pytest.approx(8.335)
    assert mos_array.trunk_width(50.0) == pytest.approx(12.5)


def test_needs_kit_outside_klayout():
    print("mos_array outside klayout stops at the first kit PCell")
    with pytest.raises(RuntimeError, match="PCell library"):
        mos_array.mos_array(db.Layout(), "array_test", **GOOD)


def test_pass_device_against_the_regulator():
    """pass_hvp_w900 holds exactly the width and length of the regulator's XMP."""
    regulator = Regulator()
    parameters = table.MOS_ARRAYS["pass_hvp_w900"]
    circuit, device = mos_array.schematic("pass_hvp_w900", **parameters)
    total = sum(float(line.split("w=")[1].split("u")[0]) for line in circuit.lines)
    print(f"pass_hvp_w900: {total:g} um of {device['model']} at l = {parameters['length']:g} um; the regulator's XMP "
          f"{regulator.pass_width_um:g} um at {regulator.pass_length_um:g} um")
    assert device["model"] == "sg13_hv_pmos"
    assert total == pytest.approx(regulator.pass_width_um)
    assert parameters["length"] == pytest.approx(regulator.pass_length_um)
    assert parameters["milliamps"] >= 10.0


# layouts read back

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The signed-off arrays and the test cells, built from source into a fresh folder."""
    out = build_cells(tmp_path_factory.mktemp("arrays"), ",".join(table.MOS_ARRAYS))
    (out / "extra.json").write_text(json.dumps(EXTRA))
    driver = out / "extra.py"
    driver.write_text("\n".join([
        "import json, pathlib, sys",
        f"sys.path.insert(0, {str(ROOT)!r})",
        "from acaprim.layout import base",
        "from acaprim.layout.mos_array import mos_array",
        f"out = pathlib.Path({str(out)!r})",
        "for name, parameters in json.loads((out / 'extra.json').read_text()).items():",
        "    print(f'build: {name}', flush=True)",
        "    layout = base.new_layout()",
        "    cell, circuit = mos_array(layout, name, **parameters)",
        "    layout.write(str(out / 'gds' / f'{name}.gds'))",
        "    (out / 'spice' / f'{name}.spice').write_text(circuit.text())",
        "    (out / 'checks' / f'{name}.json').write_text(json.dumps(circuit.lists))",
        ""]))
    print(run_klayout(driver, "test cells"))
    return out


@pytest.fixture(scope="module")
def readback(drawn):
    found = {}

    def read(name):
        if name not in found:
            found[name] = Readback(drawn / "gds" / f"{name}.gds", poly=True)
        return found[name]
    return read


def devices(cell, name):
    """(x, y, gate net, drain nets, source nets, finger widths, finger lengths) of every unit."""
    parameters = DEFAULTS | CELLS[name]
    device = mos_mirror.DEVICES[(parameters["flavour"], parameters["polarity"])]
    found = []
    for child in cell.instances(device["pcell"]):
        strips, gates = cell.boxes(child.cell, "Metal1"), cell.boxes(child.cell, "GatPoly")
        activ = max(cell.boxes(child.cell, "Activ"), key=lambda box: box.area())
        place = child.dcplx_trans
        found.append((place.disp.x, place.disp.y,
                      {cell.net("GatPoly", place * box.center()) for box in gates},
                      {cell.net("Metal1", place * box.center()) for box in strips[1::2]},
                      {cell.net("Metal1", place * box.center()) for box in strips[0::2]},
                      [round(activ.height(), 4)] * len(gates), [round(box.width(), 4) for box in gates]))
    return found


def schematic_width(drawn, name):
    """Total channel width and the lengths of the devices in the cell's subcircuit."""
    _, lines = bench.subcircuits((drawn / "spice" / f"{name}.spice").read_text())[name]
    sizes = [dict(part.split("=") for part in line.split() if "=" in part) for line in lines]
    return sum(float(size["w"].rstrip("u")) for size in sizes), {float(size["l"].rstrip("u")) for size in sizes}


@pytest.mark.parametrize("name", list(CELLS))
def test_devices_read_back(drawn, readback, name):
    parameters = DEFAULTS | CELLS[name]
    cell = readback(name)
    found = devices(cell, name)
    widths = [width for unit in found for width in unit[5]]
    lengths = {length for unit in found for length in unit[6]}
    rows = sorted({round(unit[1], 3) for unit in found})
    print(f"{name}: {len(found)} units in {len(rows)} rows, {len(widths)} fingers, {sum(widths):g} um at l = {sorted(lengths)}")
    assert len(found) == parameters["columns"] * parameters["rows"]
    assert len(rows) == parameters["rows"]
    assert len(widths) == parameters["fingers"] * parameters["columns"] * parameters["rows"]
    assert set(widths) == {parameters["width"]} and lengths == {parameters["length"]}
    total, schematic_lengths = schematic_width(drawn, name)
    print(f"  schematic: {total:g} um at l = {sorted(schematic_lengths)}")
    assert sum(widths) == pytest.approx(total) and schematic_lengths == lengths
    for x, y, gate, drains, sources, *_ in found:
        print(f"  unit at ({x:.3f}, {y:.3f}): gate on {gate}, drains on {drains}, sources on {sources}")
        assert gate == {"G"} and drains == {"D"} and sources == {"S"}


@pytest.mark.parametrize("name", list(CELLS))
def test_ties_read_back(readback, name):
    """Every row has its own bulk tie: the substrate on VSS, or the n-well on S."""
    parameters = DEFAULTS | CELLS[name]
    cell = readback(name)
    ties = cell.instances("ptap1" if parameters["polarity"] == "nmos" else "ntap1")
    nets = []
    for tie in ties:
        metal = max(cell.boxes(tie.cell, "Metal1"), key=lambda box: box.area())
        nets.append(cell.net("Metal1", tie.dcplx_trans * metal.center()))
    print(f"{name}: {len(ties)} ties on {nets}")
    assert len(ties) == parameters["rows"]
    assert set(nets) == {"VSS" if parameters["polarity"] == "nmos" else "S"}


@pytest.mark.parametrize("name", list(CELLS))
def test_labels_read_back(drawn, readback, name):
    cell = readback(name)
    ports, _ = bench.subcircuits((drawn / "spice" / f"{name}.spice").read_text())[name]
    labels = cell.labels()
    print(f"{name}: ports {ports}, labels {[(text, metal) for text, metal, _ in labels]}")
    assert sorted(text for text, _, _ in labels) == sorted(ports)
    for text, metal, point in labels:
        assert cell.on_metal(metal, point), f"{name}: label {text} at {point} is not on {metal}"
        assert cell.net(metal, point) == text


@pytest.mark.parametrize("name", list(CELLS))
def test_trunks_carry_the_current(readback, name):
    """The D and S trunks are at least as wide as the current needs on Metal3 and Metal4."""
    parameters = DEFAULTS | CELLS[name]
    cell = readback(name)
    need = parameters["milliamps"] / (2 * mos_array.METAL_MA_PER_UM)
    for port in ("D", "S"):
        (point,) = [point for text, metal, point in cell.labels() if text == port]
        for metal in mos_array.TRUNK_METALS:
            region = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[metal])))
            spot = db.Region(db.DBox(point, point).enlarged(0.001, 0.001).to_itype(cell.layout.dbu))
            trunk = region.interacting(spot).merged().bbox().to_dtype(cell.layout.dbu)
            print(f"{name}: {port} trunk on {metal} {trunk.width():.3f} um wide, {need:.3f} um needed")
            assert trunk.width() >= need - 1e-6 and trunk.width() >= mos_array.TRUNK_MIN_UM - 1e-6


@pytest.mark.parametrize("name", list(CELLS))
def test_guard_list_and_ring(drawn, readback, name):
    parameters = DEFAULTS | CELLS[name]
    device = mos_mirror.DEVICES[(parameters["flavour"], parameters["polarity"])]
    lists = json.loads((drawn / "checks" / f"{name}.json").read_text())
    ring = "ptap" if parameters["polarity"] == "nmos" else "ntap"
    print(f"{name}: {lists}")
    assert lists == {"guarded": [{"devices": device["pcell"], "ring": ring}]}

    # the ring's Metal1 is the ring box grown by the ring's width, and every device stands inside it
    cell = readback(name)
    title = (drawn / "spice" / f"{name}.spice").read_text().split("\n")[0]
    box = [float(value) for value in title.split("ring_box=")[1].split()[0].split(",")]
    metal = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS["Metal1"]))).bbox().to_dtype(cell.layout.dbu)
    width = mos_mirror.RING_WIDTH_UM
    print(f"  Metal1 {metal}, ring box {box}")
    assert [metal.left, metal.bottom, metal.right, metal.top] == pytest.approx([box[0] - width, box[1] - width, box[2] + width, box[3] + width], abs=1e-6)
    for child in cell.top.each_inst():
        if child.cell.name.startswith(device["pcell"]):
            placed = child.dbbox()
            assert box[0] < placed.left and box[1] < placed.bottom and placed.right < box[2] and placed.top < box[3]


@pytest.mark.parametrize("name", list(CELLS))
def test_ring_closed(drawn, name):
    cell = Cell(drawn / "gds" / f"{name}.gds")
    results = guard.check(cell, read_lists(drawn / "checks" / f"{name}.json")["guarded"])
    for result in results:
        print(result.line(name))
        for violation in result.violations:
            print(violation.line(name))
    assert len(results) == 1 and "ring closed" in results[0].summary and not results[0].violations


# The signed-off sizes take every own check in tests/test_checks.py, where LU.b alone takes 25 s on pair_hvn_ea.
@pytest.mark.parametrize("name", list(EXTRA))
def test_own_checks(drawn, name):
    _, results = check_file(drawn / "gds" / f"{name}.gds", drawn / "checks")
    for result in results:
        print(result.line(name))
        for violation in result.violations:
            print(violation.line(name))
    assert sum(len(result.violations) for result in results) == 0

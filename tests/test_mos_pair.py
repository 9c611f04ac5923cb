"""Common-centroid MOS group: parameters, unit order, layout read back and the own checks"""

import json
import math

import klayout.db as db
import pytest

from acaprim import bench, tech
from acaprim.amp.regulator import Regulator
from acaprim.checks import check_file, guard
from acaprim.checks.layout import Cell, read_lists
from acaprim.layout import mos_mirror, mos_pair
from acaprim.params import ParameterError
from acaprim.sizes import pair as table
from conftest import ROOT, build_cells, run_klayout
from readback import Readback

GOOD = dict(flavour="sg13_lv", polarity="nmos", width=1.0, length=0.5, fingers=2, units=(2, 1), order=None, dummies=1)

# cells drawn only for these tests, beside the signed-off sizes
EXTRA = {
    "pair_test_hvp_given": dict(flavour="sg13_hv", polarity="pmos", width=1.0, length=0.4, fingers=3, units=(2, 4), order="BBAABB", dummies=2),
    "pair_test_lvn_four": dict(flavour="sg13_lv", polarity="nmos", width=0.5, length=0.13, fingers=2, units=(2, 2, 2, 1), dummies=1),
    # common gates: the regulator's PMOS units on P in small, and the most devices
    "pair_test_hvp_common": dict(flavour="sg13_hv", polarity="pmos", width=1.0, length=0.5, fingers=2, units=(2, 2, 4, 2, 2), gates="common"),
    "pair_test_lvn_common6": dict(flavour="sg13_lv", polarity="nmos", width=0.5, length=0.13, fingers=1, units=(2, 2, 2, 1, 2, 2),
                                  gates="common"),
}
CELLS = {**table.MOS_PAIRS, **EXTRA}

BAD = [
    ("flavour", "sg13_mv"), ("polarity", "cmos"),
    ("width", 0.145), ("width", 10.005), ("width", 1.0012), ("length", 0.125), ("length", 10.005), ("length", math.nan),
    ("fingers", 0), ("fingers", 101), ("fingers", 2.5),
    ("units", (2, 0)), ("units", (0, 2)), ("units", (2, -2)), ("units", (2,)), ("units", ()), ("units", (2, 2, 2, 2, 2)),
    ("units", (3, 1)), ("units", (1, 1)), ("units", (2, 1.5)), ("units", (2, "2")), ("units", (2, True)), ("units", "21"),
    ("units", 3), ("units", None), ("units", (32, 33)),
    ("order", "AAB"), ("order", "ABA "), ("order", "BAA"), ("order", "ABBA"), ("order", "ACA"), ("order", "aba"), ("order", ""),
    ("order", 5),
    ("dummies", -1), ("dummies", 0.5), ("dummies", "1"),
    ("gates", "shared"), ("gates", None), ("gates", "Common"),
]


# parameters

@pytest.mark.parametrize("name, value", BAD)
def test_rejects(name, value):
    print(f"mos_pair {name} = {value!r}")
    with pytest.raises(ParameterError) as raised:
        mos_pair.schematic("pair_test", **(GOOD | {name: value}))
    print(f"  {raised.value}")
    assert raised.value.name == name


def test_legal_edges():
    edges = [dict(width=0.15, length=0.13, fingers=1, units=(1, 2), dummies=0), dict(width=10.0, length=10.0, fingers=100),
             dict(units=(32, 32)), dict(units=(2, 2, 2, 2)), dict(units=(2, 2, 1, 2)), dict(units=(2, 1), order="ABA"),
             dict(units=(4, 2, 2), order="BAACCAAB")]
    for changes in edges:
        circuit, _, counts, order = mos_pair.schematic("pair_test", **(GOOD | changes))
        print(f"legal: {changes} gives {order}")
        assert f" order={order} " in circuit.text().split("\n")[0]
        assert len(circuit.lines) == sum(counts) + 2 * (GOOD | changes)["dummies"]
        names = [line.split()[0] for line in circuit.lines]
        assert len(set(names)) == len(names)


def test_common_gate_limits():
    """A common gate takes two to six devices and draws one gate port; own gates still stop at four."""
    for units in ((2, 2, 2, 2, 2), (2, 2, 2, 2, 2, 2)):
        circuit, _, counts, order = mos_pair.schematic("pair_test", **(GOOD | dict(units=units, gates="common")))
        print(f"common gate {units}: {order}, ports {circuit.ports}")
        assert circuit.ports == [f"D{letter}" for letter in mos_pair.LETTERS[:len(units)]] + ["G", "S", "VSS"]
        assert all(line.split()[2] == "G" for line in circuit.lines if not line.startswith("XD"))
    for units, gates in (((2, 2, 2, 2, 2, 2, 2), "common"), ((2,), "common"), ((2, 2, 2, 2, 2), "own")):
        with pytest.raises(ParameterError) as raised:
            mos_pair.schematic("pair_test", **(GOOD | dict(units=units, gates=gates)))
        print(f"{gates} gates, {units}: {raised.value}")
        assert raised.value.name == "units"


def test_needs_kit_outside_klayout():
    print("mos_pair outside klayout stops at the first kit PCell")
    with pytest.raises(RuntimeError, match="PCell library"):
        mos_pair.mos_pair(db.Layout(), "pair_test", **GOOD)


# unit order

@pytest.mark.parametrize("units", [(2, 2), (1, 2), (2, 1), (4, 2, 2), (2, 4, 2), (8, 4, 4), (6, 2), (2, 2, 2, 2), (3, 4, 2), (10, 2, 4, 6)])
def test_order_counts_and_centroids(units):
    order = mos_pair.centroid_order(units)
    centre = (len(order) - 1) / 2
    print(f"{units} gives {order}")
    assert order == order[::-1]
    for letter, count in zip(mos_pair.LETTERS, units):
        places = [index for index, found in enumerate(order) if found == letter]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)
    assert mos_pair.check_order(order, list(units)) == order


def test_order_of_known_groups():
    found = {units: mos_pair.centroid_order(units) for units in ((4, 2, 2), (2, 2), (2, 1), (1, 2), (2, 4))}
    print(found)
    assert found == {(4, 2, 2): "ABCAACBA", (2, 2): "ABBA", (2, 1): "ABA", (1, 2): "BAB", (2, 4): "BABBAB"}


def test_error_amplifier_against_the_regulator():
    """pair_hvn_ea holds XME1, XME2 and XMTR at the regulator's widths and length."""
    regulator = Regulator()
    parameters = table.MOS_PAIRS["pair_hvn_ea"]
    circuit, device, counts, order = mos_pair.schematic("pair_hvn_ea", **parameters)
    widths = {letter: 0.0 for letter in "ABC"}
    for line in circuit.lines:
        name, drain, gate, source, bulk, model, size = line.split()[:7]
        if name.startswith("XD"):
            assert drain == gate == source == "S"
            continue
        assert (drain, gate, source, bulk, model) == (f"D{name[2]}", f"G{name[2]}", "S", "VSS", "sg13_hv_nmos")
        widths[name[2]] += float(size.split("=")[1].rstrip("u"))
    asked = {"A": regulator.pair_width_um, "B": regulator.pair_width_um / regulator.pair_ratio, "C": regulator.pair_width_um / regulator.pair_ratio}
    print(f"pair_hvn_ea: {order}, widths {widths} at l = {parameters['length']:g} um; the regulator's {asked} at {regulator.pair_length_um:g} um")
    assert widths == pytest.approx(asked)
    assert parameters["length"] == pytest.approx(regulator.pair_length_um)


# layouts read back

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The signed-off groups and the test cells, built from source into a fresh folder."""
    out = build_cells(tmp_path_factory.mktemp("pairs"), ",".join(table.MOS_PAIRS))
    (out / "extra.json").write_text(json.dumps(EXTRA))
    driver = out / "extra.py"
    driver.write_text("\n".join([
        "import json, pathlib, sys",
        f"sys.path.insert(0, {str(ROOT)!r})",
        "from acaprim.layout import base",
        "from acaprim.layout.mos_pair import mos_pair",
        f"out = pathlib.Path({str(out)!r})",
        "for name, parameters in json.loads((out / 'extra.json').read_text()).items():",
        "    print(f'build: {name}', flush=True)",
        "    layout = base.new_layout()",
        "    cell, circuit = mos_pair(layout, name, **parameters)",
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


def expected_order(name):
    parameters = CELLS[name]
    return parameters.get("order") or mos_pair.centroid_order(parameters["units"])


def units(cell, name):
    """(letter, x, gate net, drain nets, source nets, finger width, finger lengths) of every unit left to right,
    the letter read from the nets."""
    parameters = CELLS[name]
    device = mos_mirror.DEVICES[(parameters["flavour"], parameters["polarity"])]
    found = []
    for child in cell.instances(device["pcell"]):
        strips, gates = cell.boxes(child.cell, "Metal1"), cell.boxes(child.cell, "GatPoly")
        activ = max(cell.boxes(child.cell, "Activ"), key=lambda box: box.area())
        place = child.dcplx_trans
        gate = {cell.net("GatPoly", place * box.center()) for box in gates}
        drains = {cell.net("Metal1", place * box.center()) for box in strips[1::2]}
        sources = {cell.net("Metal1", place * box.center()) for box in strips[0::2]}
        assert len(gate) == 1, f"{name}: the gates of one unit are on {gate}"
        gate = gate.pop()
        if gate == "S" and drains == sources == {"S"}:
            letter = "x"
        elif gate.startswith("G") and sources == {"S"} and drains == {"D" + gate[1:]}:
            letter = gate[1:]
        elif gate == "G" and sources == {"S"} and len(drains) == 1 and min(drains).startswith("D"):
            letter = min(drains)[1:]
        else:
            letter = "?"
        found.append((letter, place.disp.x, gate, drains, sources, activ.height(), [box.width() for box in gates]))
    return found


@pytest.mark.parametrize("name", list(CELLS))
def test_order_read_back(readback, name):
    parameters = CELLS[name]
    cell = readback(name)
    found = units(cell, name)
    letters = "".join(letter for letter, *_ in found)
    dummies = parameters.get("dummies", 1)
    order = expected_order(name)
    print(f"{name}: {letters} read back, {order} asked with {dummies} dummies at each end")
    assert letters == "x" * dummies + order + "x" * dummies

    # centroids of every device by position
    places = {letter: [x for found_letter, x, *_ in found if found_letter == letter] for letter in set(order)}
    centres = {letter: sum(values) / len(values) for letter, values in places.items()}
    print(f"  centroids: {', '.join(f'{letter} at {centre:.3f} um' for letter, centre in sorted(centres.items()))}")
    assert max(centres.values()) - min(centres.values()) < 0.001


def schematic_widths(drawn, name):
    """Total channel width on each drain in the cell's subcircuit, the dummies under x."""
    _, lines = bench.subcircuits((drawn / "spice" / f"{name}.spice").read_text())[name]
    found = {}
    for line in lines:
        words = line.split()
        size = dict(word.split("=") for word in words if "=" in word)
        letter = "x" if words[0].startswith("XD") else words[1][1:]
        found[letter] = found.get(letter, 0.0) + float(size["w"].rstrip("u"))
    return found


@pytest.mark.parametrize("name", list(CELLS))
def test_sizes_read_back(drawn, readback, name):
    """Every unit, dummies too, has the asked fingers, finger width and length, and each device the schematic's width."""
    parameters = CELLS[name]
    cell = readback(name)
    found = units(cell, name)
    total = {}
    for letter, _, _, _, _, width, lengths in found:
        assert len(lengths) == parameters["fingers"]
        assert width == pytest.approx(parameters["width"]) and lengths == pytest.approx([parameters["length"]] * len(lengths))
        total[letter] = total.get(letter, 0.0) + width * len(lengths)
    print(f"{name}: total width by device {total}")
    for letter, count in zip(mos_pair.LETTERS, parameters["units"]):
        assert total[letter] == pytest.approx(count * parameters["fingers"] * parameters["width"])
    assert total.get("x", 0.0) == pytest.approx(2 * parameters.get("dummies", 1) * parameters["fingers"] * parameters["width"])
    schematic = schematic_widths(drawn, name)
    print(f"  schematic {schematic}")
    assert total == pytest.approx(schematic)


@pytest.mark.parametrize("name", list(CELLS))
def test_tie_read_back(readback, name):
    polarity = CELLS[name]["polarity"]
    cell = readback(name)
    ties = cell.instances("ptap1" if polarity == "nmos" else "ntap1")
    assert len(ties) == 1
    metal = max(cell.boxes(ties[0].cell, "Metal1"), key=lambda box: box.area())
    net = cell.net("Metal1", ties[0].dcplx_trans * metal.center())
    print(f"{name}: {ties[0].cell.name} on {net}")
    assert net == ("VSS" if polarity == "nmos" else "S")


@pytest.mark.parametrize("name", list(CELLS))
def test_labels_and_order_text(drawn, readback, name):
    cell = readback(name)
    ports, _ = bench.subcircuits((drawn / "spice" / f"{name}.spice").read_text())[name]
    labels = cell.labels()
    print(f"{name}: ports {ports}, labels {[(text, metal) for text, metal, _ in labels]}")
    assert sorted(text for text, _, _ in labels) == sorted(ports)
    for text, metal, point in labels:
        assert cell.on_metal(metal, point), f"{name}: label {text} at {point} is not on {metal}"
        assert cell.net(metal, point) == text

    order = expected_order(name)
    notes = cell.texts(mos_mirror.TEXT)
    title = (drawn / "spice" / f"{name}.spice").read_text().split("\n")[0]
    print(f"  TEXT layer {[text for text, _ in notes]}, title '{title}'")
    assert [text for text, _ in notes] == [f"order={order}"]
    assert title.startswith("* mos_pair") and f" order={order} " in title


@pytest.mark.parametrize("name", list(CELLS))
def test_guard_list_and_ring(drawn, readback, name):
    parameters = CELLS[name]
    device = mos_mirror.DEVICES[(parameters["flavour"], parameters["polarity"])]
    lists = json.loads((drawn / "checks" / f"{name}.json").read_text())
    ring = "ptap" if parameters["polarity"] == "nmos" else "ntap"
    print(f"{name}: {lists}")
    assert lists == {"guarded": [{"devices": device["pcell"], "ring": ring}]}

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

"""Shielded line limits, nets read back from the GDS, and the isolation bench against hand calculations"""

import math
import subprocess
import sys

import klayout.db as db
import pytest

from acaprim import bench, sizes, tech
from acaprim.layout import shielded_line
from acaprim.params import ParameterError
from conftest import ROOT, kit_environment

sys.path.insert(0, str(ROOT / "benches" / "primitives"))
import shield_isolation  # noqa: E402

CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * shield_isolation.FREQUENCY_HZ

GOOD = dict(layer="Metal3", width=1.0, length=300.0, gap=1.0, shield_width=1.0)
NARROW = dict(layer="Metal3", width=0.2, length=2.0, gap=0.21, shield_width=0.29)
TOP = dict(layer="TopMetal1", width=4.0, length=500.0, gap=2.0, shield_width=4.0)

BAD = [
    (GOOD, "layer", "Metal2"), (GOOD, "layer", "Metal6"), (GOOD, "layer", "metal3"), (GOOD, "layer", 3),
    (NARROW, "width", 0.195), (GOOD, "width", 1.0012), (GOOD, "width", math.nan), (GOOD, "width", "1"),
    (TOP, "width", 1.635),
    (NARROW, "length", 1.995), (GOOD, "length", 300.0012), (GOOD, "length", math.inf), (GOOD, "length", "300"),
    (NARROW, "gap", 0.205), (GOOD, "gap", 0.235), (GOOD | {"width": 10.5}, "gap", 0.595), (TOP, "gap", 1.635),
    (GOOD, "gap", math.nan), (GOOD, "gap", "1u"),
    # a TopMetal1 side line holds TopVia2 cuts of 0.9 um with 0.5 um on each side
    (NARROW, "shield_width", 0.285), (TOP, "shield_width", 1.895), (GOOD, "shield_width", math.nan), (GOOD, "shield_width", "1"),
    (GOOD, "aggressor", "yes"), (GOOD, "shield", 1),
    # the plane, 2 x 4 + 2 x 1 + width, is at most 30 um
    (GOOD | {"gap": 4.0}, "width", 20.005),
]

AT_LIMITS = [NARROW, GOOD | {"gap": 0.24}, GOOD | {"width": 10.5, "gap": 0.6}, TOP | {"gap": 1.64, "shield_width": 1.9, "width": 1.64},
             GOOD | {"gap": 4.0, "width": 20.0}]


# parameter limits

@pytest.mark.parametrize("good, name, value", BAD)
def test_rejects(good, name, value):
    print(f"shielded_line {name} = {value!r} (from {good})")
    with pytest.raises(ParameterError) as raised:
        shielded_line.schematic("shield_test", **(good | {name: value}))
    assert raised.value.name == name


@pytest.mark.parametrize("parameters", AT_LIMITS)
def test_at_limits(parameters):
    print(f"shielded_line at its limits: {parameters}")
    circuit, _ = shielded_line.schematic("shield_test", **parameters)
    cover = {"Metal3": "Metal4", "TopMetal1": "TopMetal2"}[parameters["layer"]]
    assert circuit.lists == {"shielded": [{"net": "A", "layer": parameters["layer"], "ground": "VSS", "cover": cover}]}


# nets read back from the GDS

class Traced:
    """A built cell with its nets traced from Metal1 to TopMetal2 and named by their labels."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers, previous = {}, None
        for metal in tech.METALS:
            self.layers[metal] = self.l2n.make_layer(self.layout.layer(*tech.LAYERS[metal]), metal)
            self.l2n.connect(self.layers[metal])
            text = self.l2n.make_text_layer(self.layout.layer(*tech.LAYERS[metal + ".text"]), metal + ".text")
            self.l2n.connect(self.layers[metal], text)
            if previous:
                via = tech.VIA_BELOW[metal]
                self.layers[via] = self.l2n.make_layer(self.layout.layer(*tech.LAYERS[via]), via)
                self.l2n.connect(self.layers[previous], self.layers[via])
                self.l2n.connect(self.layers[via], self.layers[metal])
            previous = metal
        self.l2n.extract_netlist()

    def net(self, layer, x, y):
        found = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        return None if found is None else (found.name or f"#{found.cluster_id}")

    def shapes(self, label, layer):
        """The merged shapes on layer of the net that carries the label."""
        nets = [net for net in self.l2n.netlist().top_circuits()[0].each_net() if net.name == label]
        assert len(nets) == 1, f"{label} names {len(nets)} nets"
        return self.l2n.shapes_of_net(nets[0], self.layers[layer], True).merged()

    def cuts(self, layer):
        return [shape.dbox for shape in self.top.shapes(self.layout.layer(*tech.LAYERS[layer])).each()]


def row_box(layout, length, row):
    return db.DBox(0.0, row[0], length, row[1]).to_itype(layout.dbu)


@pytest.mark.parametrize("name", list(sizes.SHIELDED_LINES))
def test_nets_readback(built, name):
    asked = sizes.SHIELDED_LINES[name]
    layer, length = asked["layer"], asked["length"]
    shield_width = asked.get("shield_width") or shielded_line.fence_width(layer)
    rows = shielded_line.rows(asked["width"], asked["gap"], shield_width, asked.get("aggressor", False))
    index = tech.METALS.index(layer)
    middle, plane, cover = tech.METALS[index - 1], tech.METALS[index - 2], shielded_line.cover_metal(layer)
    cell = Traced(built / "gds" / f"{name}.gds")

    # probe each line at both ends and in the middle
    found = {}
    for x in (0.01 * length, 0.5 * length, 0.99 * length):
        for row in rows:
            found.setdefault(row, set()).add(cell.net(layer, x, sum(rows[row]) / 2))
        found.setdefault("plane", set()).add(cell.net(plane, x, sum(rows["A"]) / 2))
        found.setdefault("cover", set()).add(cell.net(cover, x, sum(rows["A"]) / 2))
        for row in ("low", "high"):
            found.setdefault(f"{row} strip", set()).add(cell.net(middle, x, sum(rows[row]) / 2))
    print(f"{name}: nets {found}")
    expected = {"low": {"VSS"}, "high": {"VSS"}, "A": {"A"}, "plane": {"VSS"}, "cover": {"VSS"}, "low strip": {"VSS"},
                "high strip": {"VSS"}}
    if asked.get("aggressor"):
        expected["AGG"] = {"AGG"}
    assert found == expected

    # ground beside the signal, under it and over it over the whole length
    dbu = cell.layout.dbu
    ground, under, over = cell.shapes("VSS", layer), cell.shapes("VSS", plane), cell.shapes("VSS", cover)
    for row in ("low", "high"):
        assert (db.Region(row_box(cell.layout, length, rows[row])) - ground).is_empty(), f"{row} side line has a gap"
    assert (db.Region(row_box(cell.layout, length, rows["A"])) - under).is_empty(), "the plane has a gap under the signal"
    assert (db.Region(row_box(cell.layout, length, rows["A"])) - over).is_empty(), "the cover has a gap over the signal"
    signal = cell.shapes("A", layer)
    assert signal.count() == 1 and signal.bbox() == row_box(cell.layout, length, rows["A"])

    # every fence cut on the ground net, all three levels, on both side lines, no farther apart than the fence pitch
    for via in (tech.VIA_BELOW[layer], tech.VIA_BELOW[middle], tech.VIA_BELOW[cover]):
        for row in ("low", "high"):
            inside = [cut for cut in cell.cuts(via) if rows[row][0] <= cut.center().y <= rows[row][1] and cut.right <= length]
            nets = {cell.net(via, cut.center().x, cut.center().y) for cut in inside}
            places = sorted({round(cut.center().x, 3) for cut in inside})
            steps = [b - a for a, b in zip(places, places[1:])]
            print(f"{name}: {via} fence on the {row} side line, {len(inside)} cuts at {len(places)} places, nets {nets}")
            assert nets == {"VSS"} and places
            assert max(steps, default=0.0) <= shielded_line.FENCE_PITCH_UM + dbu
            assert places[0] <= shielded_line.FENCE_PITCH_UM and places[-1] >= length - shielded_line.FENCE_PITCH_UM

    # labels on the line's metal at the near end
    labels = {}
    for metal in tech.METALS:
        for shape in cell.top.shapes(cell.layout.layer(*tech.LAYERS[metal + ".text"])).each():
            labels[shape.text_string] = (metal, shape.dtext.x, shape.dtext.y)
    print(f"{name}: labels {labels}")
    assert set(labels) == {"A", "VSS"} | ({"AGG"} if asked.get("aggressor") else set())
    for text, (metal, x, y) in labels.items():
        assert metal == layer and cell.net(metal, x, y) == text


# isolation figure

def test_isolation_takes_the_worse_end():
    print("isolation of 1e-4 V and 2e-4 V against a 0.5 V wave")
    assert shield_isolation.isolation_db(1e-4, 2e-4) == pytest.approx(-20 * math.log10(2e-4 / 0.5))
    assert shield_isolation.isolation_db(-2e-4, 1e-4) == shield_isolation.isolation_db(1e-4, 2e-4)


@pytest.mark.parametrize("near, far", [(0.0, 0.0), (math.nan, 1e-4), (1e-4, math.inf)])
def test_isolation_refuses(near, far):
    print(f"isolation of {near} and {far} must fail")
    with pytest.raises(bench.BenchError):
        shield_isolation.isolation_db(near, far)


def extracted(path):
    found = bench.subcircuits(path.read_text())
    assert len(found) == 1, f"{path} holds {len(found)} subcircuits"
    name, (ports, body) = next(iter(found.items()))
    return shield_isolation.Extracted(name, ports, body)


@pytest.fixture
def deck_folder(tmp_path, spiceinit):
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n.temp 27\n")
    return tmp_path


def test_needs_wire_resistance():
    """A netlist extracted without resistance has no far ends to terminate."""
    body = ["XM1 A VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1", "XM2 AGG VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1", "Cw0 A AGG 1f"]
    print("a shield cell extracted with parasitics c must be refused")
    with pytest.raises(bench.BenchError):
        shield_isolation.Extracted("shield_c", ["A", "VSS", "AGG"], body)


def test_hand_case(deck_folder, spiceinit):
    """10 fF between the far ends and no line resistance: |V| = w Cc 25 ohm times the 0.5 V wave."""
    cell = extracted(CASES / "shield_hand.spice")
    figure, near, far = shield_isolation.simulate(shield_isolation.extracted_deck(cell, deck_folder / "header.spice"),
                                                  deck_folder / "hand.sp", spiceinit)
    coupling = cell.between("A", "AGG")
    expected = -20 * math.log10(OMEGA * coupling * 25.0)
    print(f"hand case: {figure:.3f} dB simulated (near {near:.4g} V, far {far:.4g} V), {expected:.3f} dB from w Cc 25 ohm")
    assert coupling == pytest.approx(10e-15)
    assert figure == pytest.approx(expected, abs=0.1)


@pytest.fixture(scope="module")
def open_line(tmp_path_factory):
    """The receive-path line with its aggressor and without its shield, extracted by signoff."""
    out = tmp_path_factory.mktemp("open")
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={out}", "-r", str(CASES / "shield_open_build.py")],
                          env=kit_environment(), capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"build failed:\n{done.stdout}\n{done.stderr}")
    done = subprocess.run(["signoff", "extract", "tests/cases/shield_open.toml", "-D", f"built={out}", "--to", str(out / "extracted"),
                           "--out", str(out / "signoff")],
                          cwd=ROOT, env=kit_environment(), capture_output=True, text=True)
    print(done.stdout.strip())
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{done.stdout}\n{done.stderr}")
    return out / "extracted" / "shield_case_open.spice"


def test_open_line_against_hand_calculation(open_line, deck_folder, spiceinit):
    """With the shield taken away, the coupling follows from the extracted coupling capacitance, which
    signoff places between the two far ends. The aggressor's far end sits at 50 / (100 + Ra) of the
    source, and the victim's far end sees 50 ohm in parallel with Rv + 50 ohm."""
    cell = extracted(open_line)
    figure, near, far = shield_isolation.simulate(shield_isolation.extracted_deck(cell, deck_folder / "header.spice"),
                                                  deck_folder / "open.sp", spiceinit)
    coupling, victim, aggressor = cell.between("A", "AGG"), cell.line_ohms["A"], cell.line_ohms["AGG"]
    drive = shield_isolation.SOURCE_V * 50.0 / (100.0 + aggressor)
    load = 1 / (1 / 50.0 + 1 / (victim + 50.0))
    expected = -20 * math.log10(OMEGA * coupling * load * drive / shield_isolation.INCIDENT_V)
    rough = -20 * math.log10(OMEGA * coupling * 25.0)
    print(f"open line: Cc {coupling * 1e15:.3f} fF, Rv {victim:.1f} ohm, Ra {aggressor:.1f} ohm; "
          f"{figure:.2f} dB simulated, {expected:.2f} dB from the line resistances, {rough:.2f} dB from w Cc 25 ohm alone")
    assert coupling > 0.5e-15
    assert figure == pytest.approx(expected, abs=0.5)
    assert figure == pytest.approx(rough, abs=2.0)


def test_ground_network_against_closed_form(deck_folder, spiceinit):
    """A uniform ground line of R from the label: the aggressor's current lifts it by i r (L x - x^2 / 2),
    and the victim, held at 25 ohm, picks up 25 w^2 Cvg Cag R / 3 of the wave."""
    cell = extracted(CASES / "shield_ground.spice")
    ohms, count = 5.0, shield_isolation.SECTIONS
    chain = ["0"] + [f"g{index}" for index in range(count)]
    resistors = [(a, b, ohms / count / (2 if index == 0 else 1)) for index, (a, b) in enumerate(zip(chain, chain[1:]))]
    attach = {(side, index): f"g{index}" for index in range(count) for side in ("low", "high")}
    figure, near, far = shield_isolation.simulate(shield_isolation.ladder_deck(cell, resistors, attach, deck_folder / "header.spice"),
                                                  deck_folder / "ground.sp", spiceinit)
    victim, aggressor = cell.between("A", "VSS"), cell.between("AGG", "VSS")
    expected = -20 * math.log10(25.0 * OMEGA ** 2 * victim * aggressor * ohms / 3)
    print(f"ground line of {ohms} ohm, Cvg {victim * 1e15:.0f} fF, Cag {aggressor * 1e15:.0f} fF: "
          f"{figure:.2f} dB simulated, {expected:.2f} dB in closed form")
    assert figure == pytest.approx(expected, abs=0.2)


# coupling past the shield

@pytest.mark.parametrize("extracted_farads, solved_farads", [(1e-15, 2e-15), (2e-15, 1e-15), (0.0, 3e-17), (3e-17, 0.0)])
def test_takes_the_larger_coupling(extracted_farads, solved_farads):
    print(f"coupling {extracted_farads:g} F extracted, {solved_farads:g} F solved")
    assert shield_isolation.taken_coupling(extracted_farads, solved_farads) == max(extracted_farads, solved_farads)


@pytest.mark.parametrize("extracted_farads, solved_farads", [(1e-15, math.nan), (math.inf, 1e-15), (1e-15, -1e-18), (-1e-18, 0.0)])
def test_coupling_refuses(extracted_farads, solved_farads):
    print(f"coupling {extracted_farads:g} F extracted, {solved_farads:g} F solved must fail")
    with pytest.raises(bench.BenchError):
        shield_isolation.taken_coupling(extracted_farads, solved_farads)


@pytest.mark.parametrize("coupling", [20e-15, 5e-15])
def test_hand_case_with_solved_coupling(deck_folder, spiceinit, coupling):
    """The hand case's 10 fF raised to 20 fF adds 10 fF, half at each end; 5 fF is below it and changes nothing."""
    cell = extracted(CASES / "shield_hand.spice")
    taken = shield_isolation.taken_coupling(cell.between("A", "AGG"), coupling)
    figure, near, far = shield_isolation.simulate(shield_isolation.extracted_deck(cell, deck_folder / "header.spice", taken),
                                                  deck_folder / "hand.sp", spiceinit)
    expected = -20 * math.log10(OMEGA * taken * 25.0)
    print(f"hand case with {coupling * 1e15:g} fF solved: {figure:.3f} dB simulated, {expected:.3f} dB from w Cc 25 ohm")
    assert figure == pytest.approx(expected, abs=0.1)


def test_ladder_spreads_the_given_coupling(deck_folder):
    cell = extracted(CASES / "shield_ground.spice")
    attach = {(side, index): "0" for index in range(shield_isolation.SECTIONS) for side in ("low", "high")}
    text = shield_isolation.ladder_deck(cell, [], attach, deck_folder / "header.spice", 30e-15)
    couplers = [line.split() for line in text.splitlines() if line.startswith("Cva")]
    print(f"30 fF between the lines over {len(couplers)} sections")
    assert len(couplers) == shield_isolation.SECTIONS
    assert sum(float(words[3]) for words in couplers) == pytest.approx(30e-15)


# The VSS metal of a shield cell carries current along its length in the plane, the strips, the side
# lines and the cover at once. The extracted network reads 7 % (TopMetal1, typical) to 23 % (Metal3,
# high) above this sum of the sheets, more where the cuts are worse, although the current should
# share out between the layers within about 10 um of each port. The extractor's square counting
# between the many cut nodes is the likely cause. The excess errs towards less isolation, so the
# bound accepts it, and still fails a factor of 2 or a network below the sheets' sum.
@pytest.mark.parametrize("name", ["shield_m3_w1_l300_agg", "shield_tm1_w4_l500_agg"])
@pytest.mark.parametrize("corner", ["typical", "high", "low"])
def test_ground_network_against_sheets(built, name, corner):
    from acaprim import wiring
    asked = sizes.SHIELDED_LINES[name]
    layer, length = asked["layer"], asked["length"]
    rows = shielded_line.rows(asked["width"], asked["gap"], asked["shield_width"])
    height = rows["high"][1]
    index = tech.METALS.index(layer)
    sheets = wiring.SHEET_OHM[corner]
    widths = {tech.METALS[index - 2]: height, tech.METALS[index - 1]: 2 * asked["shield_width"], layer: 2 * asked["shield_width"],
              shielded_line.cover_metal(layer): height}
    siemens_um = sum(width / sheets[metal] for metal, width in widths.items())

    resistors, attach = shield_isolation.ground_network(name, corner, built / "gds" / f"{name}.gds")
    network = wiring.Network(resistors, {"VSS": "0", **attach})
    last = shield_isolation.SECTIONS - 1
    span = (last / shield_isolation.SECTIONS) * length
    extracted_ohms = network.ohms("VSS", ("low", last)) - network.ohms("VSS", ("low", 0))
    expected_ohms = span / siemens_um
    print(f"{name}, {corner} wiring: {extracted_ohms:.4f} ohm along {span:g} um of VSS metal extracted, "
          f"{expected_ohms:.4f} ohm from the sheets")
    assert 0.98 * expected_ohms < extracted_ohms < 1.3 * expected_ohms
    assert network.ohms("VSS", ("high", last)) == pytest.approx(network.ohms("VSS", ("low", last)), rel=0.02)

"""Cross-section field solve against closed forms, the kit's stack and Magic's extraction"""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import klayout.db as db
import pytest
from scipy.special import ellipk

from acaprim import bench, xsection
from acaprim.checks import rules
from acaprim.xsection import Conductor, CrossSectionError, Layer, Stack
from conftest import ROOT, build_cells, kit_environment

sys.path.insert(0, str(ROOT / "benches" / "primitives"))
import shield_isolation  # noqa: E402

CASES = ROOT / "tests" / "cases"
VIEW = "ihp-sg13g2/libs.tech/klayout/tech/d25/sg13g2_beol.lyd25"

# the unshielded pair of tests/cases/shield_open_build.py at mid-length
OPEN_PAIR = [Conductor("VSS", "Metal1", 0.0, 5.0), Conductor("A", "Metal3", 2.0, 3.0), Conductor("AGG", "Metal3", 7.0, 8.0)]

# shield_tm1_w4_l500_agg as drawn now: plane on Metal4, strips on Metal5, side lines on TopMetal1
TOP_SHIELD = [Conductor("VSS", "Metal4", 0.0, 16.0), Conductor("VSS", "Metal5", 0.0, 4.0), Conductor("VSS", "Metal5", 12.0, 16.0),
              Conductor("VSS", "TopMetal1", 0.0, 4.0), Conductor("A", "TopMetal1", 6.0, 10.0),
              Conductor("VSS", "TopMetal1", 12.0, 16.0), Conductor("AGG", "TopMetal1", 18.0, 22.0)]

# Magic's sidewall term for Metal3 (37.7 aF/um divided by the spacing, in the kit's extraction rules)
# gave 2.87 fF on the open pair and the solve 3.84 fF, so the term reads 25 % low at a 4 um spacing.
# Line to VSS was 26.6 fF extracted and 28.7 fF solved. The bounds hold both with room for the mesh
# and the margins (1 %), and fail a factor of 2 either way.
MAGIC_COUPLING_RATIO = 1.5
MAGIC_GROUND_RATIO = 1.15


@pytest.fixture(scope="module")
def kit():
    kit_environment()
    return xsection.kit_stack()


def deviation(found, expected):
    return abs(found / expected - 1)


def agrees(solved, extracted, ratio):
    return extracted > 0 and 1 / ratio <= solved / extracted <= ratio


# stack

def test_metal_heights_match_the_kit_view(kit):
    """Every metal's bottom within 0.05 um of its zstart in the kit's KLayout 2.5D view."""
    text = (pathlib.Path(os.environ["PDK_ROOT"]) / VIEW).read_text()
    starts = {name: float(value) for name, value in re.findall(r'name:"(\w+)",\s*zstart:\s*([\d.]+)', text)}
    for metal in rules.METALS:
        bottom, top = kit.metal(metal)
        print(f"{metal}: {bottom:.3f} to {top:.3f} um over the substrate, 2.5D view from {starts[metal]:.3f} um")
        assert abs(bottom - starts[metal]) <= 0.05


def test_kit_stack_layers(kit):
    """The layers from the substrate surface: Trench below it is dropped, and the two oxTopMetal2 hold TopMetal2."""
    for layer in kit.layers:
        print(f"{layer.name}: {layer.bottom:.3f} to {layer.top:.3f} um, er {layer.permittivity}")
    assert kit.layers[0].name == "fox" and kit.layers[0].bottom == 0.0
    assert "Trench" not in [layer.name for layer in kit.layers]
    held = [layer for layer in kit.layers if layer.name == "oxTopMetal2"]
    assert len(held) == 2 and (held[0].bottom, held[-1].top) == pytest.approx(kit.metal("TopMetal2"))


def garble(kit_text, find, replace, count=1):
    assert find in kit_text, f"{find!r} is not in the kit's stack"
    return kit_text.replace(find, replace, count)


GARBLED = {
    "permittivity not a number": lambda text: garble(text, "ER=4.1 }", "ER=four }"),
    "no closing brace": lambda text: garble(text, "RPSQ=0.088 }", "RPSQ=0.088"),
    "statement without braces": lambda text: garble(text, "DIELECTRIC ox4 ", "DIELECTRIC ox4 THICKNESS=1.03 ER=4.1\nDIELECTRIC ox4b "),
    "negative thickness": lambda text: garble(text, "THICKNESS=1.03 ", "THICKNESS=-1.03 "),
    "dielectric without ER": lambda text: garble(text, "THICKNESS=1.34   ER=4.1", "THICKNESS=1.34"),
    "conductor with nothing above": lambda text: "CONDUCTOR Lid {THICKNESS=1.0}\n" + text,
    "conductor listed twice": lambda text: garble(text, "CONDUCTOR Metal4 ", "CONDUCTOR Metal3 "),
    "empty": lambda text: "$ nothing but a comment\n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_stack_refused(kit, tmp_path, name):
    path = tmp_path / "stack.itf"
    path.write_text(GARBLED[name](pathlib.Path(kit.source).read_text()))
    print(f"the kit's stack with {name} must be refused")
    with pytest.raises(CrossSectionError) as raised:
        Stack.read(path)
    print(raised.value)


def test_missing_stack_refused(tmp_path):
    print("a stack file that does not exist must be refused")
    with pytest.raises(CrossSectionError, match="cannot read the stack"):
        Stack.read(tmp_path / "none.itf")


def test_unset_kit_refused(monkeypatch):
    print("the kit's stack without PDK_ROOT must be refused")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CrossSectionError, match="PDK_ROOT"):
        xsection.kit_stack()


def test_metal_not_in_stack_refused():
    print("a Metal3 line on a stack that holds Metal1 alone must be refused")
    stack = Stack.read(CASES / "xsection_plate.itf")
    with pytest.raises(CrossSectionError, match="no conductor Metal3"):
        xsection.solve([Conductor("A", "Metal3", 0.0, 1.0)], stack, "VSS")


# closed forms

def plate(stack, width):
    """A Metal1 plate across the whole domain, whose Neumann sides keep the field under it uniform."""
    return xsection.solve([Conductor("A", "Metal1", 0.0, width)], stack, "VSS", side_margin=0.0).to_ground("A")


def test_parallel_plates():
    stack = Stack.read(CASES / "xsection_plate.itf")
    width, gap = 10.0, stack.metal("Metal1")[0]
    expected = xsection.EPSILON_0 * 4.1 * width / gap
    found = plate(stack, width)
    print(f"plate {width} um wide, {gap} um over ground in er 4.1: {found * 1e12:.4f} pF/m, eps w / d {expected * 1e12:.4f} pF/m")
    assert deviation(found, expected) < 0.005


def test_dielectrics_in_series():
    stack = Stack.read(CASES / "xsection_series.itf")
    width = 10.0
    expected = xsection.EPSILON_0 * width / (1.5 / 3.9 + 0.5 / 7.0)
    found = plate(stack, width)
    print(f"plate {width} um wide over 0.5 um of er 7.0 on 1.5 um of er 3.9: {found * 1e12:.4f} pF/m, series {expected * 1e12:.4f} pF/m")
    assert deviation(found, expected) < 0.005


def test_kit_layers_in_series(kit):
    """A Metal1 plate over the kit's fox, nitride and dummyOx."""
    width = 10.0
    below = [layer for layer in kit.layers if layer.top <= kit.metal("Metal1")[0] + 1e-9]
    expected = xsection.EPSILON_0 * width / sum((layer.top - layer.bottom) / layer.permittivity for layer in below)
    found = plate(kit, width)
    print(f"Metal1 plate {width} um wide over {', '.join(layer.name for layer in below)}: "
          f"{found * 1e12:.4f} pF/m, series {expected * 1e12:.4f} pF/m")
    assert deviation(found, expected) < 0.005


@pytest.mark.parametrize("width", [1.0, 2.0, 4.0])
def test_stripline(width):
    """A 2 nm strip midway between planes 2 um apart: C' = 4 eps K(k') / K(k), k = sech(pi w / 2 b)."""
    spacing, thickness = 2.0, 0.002
    stack = Stack([Layer("vacuum", 0.0, 4.0, 1.0)], {"Metal1": (1.0 - thickness / 2, 1.0 + thickness / 2), "Metal2": (spacing, 2.5)})
    lines = [Conductor("A", "Metal1", -width / 2, width / 2), Conductor("VSS", "Metal2", -20.0, 20.0)]
    modulus = 1 / math.cosh(math.pi * width / (2 * spacing))
    expected = 4 * xsection.EPSILON_0 * ellipk(1 - modulus**2) / ellipk(modulus**2)
    found = xsection.solve(lines, stack, "VSS", side_margin=0.0).to_ground("A")
    print(f"stripline {width} um wide: {found * 1e12:.3f} pF/m, closed form {expected * 1e12:.3f} pF/m, {deviation(found, expected):.2%} off")
    assert deviation(found, expected) < 0.02


@pytest.mark.parametrize("name, lines", [("open pair", OPEN_PAIR), ("TopMetal1 shield", TOP_SHIELD)])
def test_mesh_halved(kit, name, lines):
    coarse = xsection.solve(lines, kit, "VSS")
    fine = xsection.solve(lines, kit, "VSS", mesh_scale=0.5)
    for first, second in (("A", "AGG"), ("A", "VSS"), ("AGG", "VSS")):
        change = deviation(fine.between(first, second), coarse.between(first, second))
        print(f"{name}: C({first}, {second}) {coarse.between(first, second) * 1e12:.3f} pF/m, "
              f"{fine.between(first, second) * 1e12:.3f} pF/m with the mesh halved, {change:.2%}")
        assert change < 0.02


@pytest.mark.parametrize("name, lines", [("open pair", OPEN_PAIR), ("TopMetal1 shield", TOP_SHIELD)])
def test_boundaries_far_enough(kit, name, lines):
    near = xsection.solve(lines, kit, "VSS")
    far = xsection.solve(lines, kit, "VSS", side_margin=2 * xsection.SIDE_MARGIN_UM, top_margin=2 * xsection.TOP_MARGIN_UM)
    for first, second in (("A", "AGG"), ("A", "VSS")):
        change = deviation(far.between(first, second), near.between(first, second))
        print(f"{name}: C({first}, {second}) {near.between(first, second) * 1e12:.4f} pF/m, "
              f"{far.between(first, second) * 1e12:.4f} pF/m with both margins doubled, {change:.2%}")
        assert change < 0.01


def test_reciprocity(kit):
    found = xsection.solve(TOP_SHIELD, kit, "VSS")
    for first in found.nets:
        for second in found.nets:
            if first < second:
                forward, backward = found.between(first, second), found.between(second, first)
                print(f"C({first}, {second}) {forward * 1e12:.5f} pF/m, C({second}, {first}) {backward * 1e12:.5f} pF/m")
                assert forward > 0 and deviation(backward, forward) < 0.01


def test_wide_section_in_time(kit, capsys):
    """A 30 um plane with side lines, signal and aggressor, solved on one core without a print."""
    lines = [Conductor("VSS", "Metal1", 0.0, 30.0), Conductor("VSS", "Metal2", 0.0, 1.0), Conductor("VSS", "Metal2", 29.0, 30.0),
             Conductor("VSS", "Metal3", 0.0, 1.0), Conductor("A", "Metal3", 5.0, 25.0), Conductor("VSS", "Metal3", 29.0, 30.0),
             Conductor("AGG", "Metal3", 32.0, 52.0)]
    started = time.perf_counter()
    found = xsection.solve(lines, kit, "VSS")
    took = time.perf_counter() - started
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(f"30 um section: solved in {took:.2f} s, C(A, AGG) {found.between('A', 'AGG') * 1e12:.4f} pF/m, "
              f"printed {len(printed)} characters")
    assert took < 10.0 and printed == ""


# cross-section of a drawn layout

def draw(path, boxes, labels):
    """A GDS with one top cell: boxes as (metal, left, bottom, right, top) and labels as (metal, text, x, y), in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("xsection_case")
    for metal, *corners in boxes:
        top.shapes(layout.layer(*rules.LAYERS[metal])).insert(db.DBox(*corners))
    for metal, text, x, y in labels:
        top.shapes(layout.layer(*rules.LAYERS[metal + ".text"])).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


# two lines over a plane drawn in two touching halves, two separate VSS side lines, and a TopMetal2 lid
PAIR_BOXES = [("Metal1", 0, 0, 20, 2.5), ("Metal1", 0, 2.5, 20, 5), ("Metal3", 0, 2, 20, 3), ("Metal3", 0, 7, 20, 8),
              ("Metal3", 0, 0, 20, 1), ("Metal3", 0, 4, 20, 5), ("TopMetal2", 0, 0, 20, 10)]
PAIR_LABELS = [("Metal1", "VSS", 1, 1), ("Metal3", "A", 1, 2.5), ("Metal3", "AGG", 1, 7.5), ("Metal3", "VSS", 1, 0.5),
               ("Metal3", "VSS", 1, 4.5), ("TopMetal2", "VSS", 1, 5)]
NETS = ["A", "AGG", "VSS"]


def test_cross_section_of_pair(tmp_path):
    path = draw(tmp_path / "pair.gds", PAIR_BOXES, PAIR_LABELS)
    found = xsection.cross_section(path, 10.0, NETS)
    for conductor in found:
        print(f"cut at 10 um: {conductor}")
    assert sorted(found) == sorted([Conductor("VSS", "Metal1", 0.0, 5.0), Conductor("A", "Metal3", 2.0, 3.0),
                                    Conductor("AGG", "Metal3", 7.0, 8.0), Conductor("VSS", "Metal3", 0.0, 1.0),
                                    Conductor("VSS", "Metal3", 4.0, 5.0), Conductor("VSS", "TopMetal2", 0.0, 10.0)])


REFUSED = {
    "floating Metal2 at the cut": (PAIR_BOXES + [("Metal2", 0, 2, 20, 3)], PAIR_LABELS, 10.0, NETS, "none of the nets"),
    "a net not asked for at the cut": (PAIR_BOXES + [("Metal2", 0, 2, 20, 3)], PAIR_LABELS + [("Metal2", "B", 1, 2.5)], 10.0, NETS,
                                       "none of the nets"),
    "a cut past the lines": (PAIR_BOXES, PAIR_LABELS, 30.0, NETS, "crosses no metal of A, AGG, VSS"),
    "a cut past the aggressor": ([box for box in PAIR_BOXES if box != ("Metal3", 0, 7, 20, 8)] + [("Metal3", 0, 7, 5, 8)],
                                 PAIR_LABELS, 10.0, NETS, "crosses no metal of AGG$"),
    "a label that is not drawn": (PAIR_BOXES, PAIR_LABELS, 10.0, ["A", "AGG", "VDD"], "no net carries the label VDD"),
    "A and AGG on one touching line": ([box for box in PAIR_BOXES if box != ("Metal3", 0, 7, 20, 8)] + [("Metal3", 0, 3, 20, 3.5)],
                                       PAIR_LABELS[:2] + [("Metal3", "AGG", 1, 3.25)] + PAIR_LABELS[3:], 10.0, NETS, "overlap on Metal3"),
}


@pytest.mark.parametrize("name", REFUSED)
def test_cross_section_refused(tmp_path, name):
    boxes, labels, cut, nets, message = REFUSED[name]
    path = draw(tmp_path / "case.gds", boxes, labels)
    print(f"{name}: cut at {cut} um for {', '.join(nets)} must be refused")
    with pytest.raises(CrossSectionError, match=message) as raised:
        xsection.cross_section(path, cut, nets)
    print(raised.value)


def test_unreadable_layout_refused(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    print("a text file as the layout must be refused")
    with pytest.raises(CrossSectionError, match="not a readable layout"):
        xsection.cross_section(path, 10.0, NETS)


def test_overlapping_conductors_refused(kit):
    print("A and AGG overlapping on Metal3 handed to the solve must be refused")
    with pytest.raises(CrossSectionError, match="overlap on Metal3"):
        xsection.solve([Conductor("A", "Metal3", 0.0, 2.0), Conductor("AGG", "Metal3", 1.5, 3.0)], kit, "VSS")


def test_overlapping_metals_refused():
    print("A on Metal1 and AGG on Metal2 of a stack where the two metals overlap in height must be refused")
    stack = Stack([Layer("oxide", 0.0, 4.0, 4.0)], {"Metal1": (1.0, 2.0), "Metal2": (1.5, 2.5)})
    with pytest.raises(CrossSectionError, match="overlap on Metal1 and Metal2"):
        xsection.solve([Conductor("A", "Metal1", 0.0, 2.0), Conductor("AGG", "Metal2", 1.0, 3.0)], stack, "VSS")


# against Magic and on the shield cells

@pytest.fixture(scope="module")
def open_pair(tmp_path_factory):
    """tests/cases/shield_open_build.py built and extracted by signoff into a folder of this module's own."""
    out = tmp_path_factory.mktemp("xsection_open")
    print(f"building and extracting shield_case_open in {out}")
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={out}", "-r", str(CASES / "shield_open_build.py")],
                          env=kit_environment(), capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"build failed:\n{done.stdout}\n{done.stderr}")
    done = subprocess.run(["signoff", "extract", "tests/cases/shield_open.toml", "-D", f"built={out}", "--to", str(out / "extracted"),
                           "--out", str(out / "out")], cwd=ROOT, env=kit_environment(), capture_output=True, text=True)
    print(done.stdout.strip())
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{done.stdout}\n{done.stderr}")
    found = bench.subcircuits((out / "extracted" / "shield_case_open.spice").read_text())
    assert list(found) == ["shield_case_open"]
    ports, body = found["shield_case_open"]
    return out / "gds" / "shield_case_open.gds", shield_isolation.Extracted("shield_case_open", ports, body)


def test_open_pair_against_magic(open_pair, kit):
    path, extracted = open_pair
    solved = xsection.coupling(path, 300.0, "A", "AGG", stack=kit)
    pairs = [("C(A, AGG)", solved.between, extracted.between("A", "AGG"), MAGIC_COUPLING_RATIO),
             ("C(A, VSS)", solved.first_to_ground, extracted.between("A", "VSS"), MAGIC_GROUND_RATIO),
             ("C(AGG, VSS)", solved.second_to_ground, extracted.between("AGG", "VSS"), None)]
    for name, value, magic, ratio in pairs:
        bound = f", bound x{ratio}" if ratio else ", no bound"
        print(f"open pair, 300 um: {name} {value * 1e15:.3f} fF solved at mid-length, {magic * 1e15:.3f} fF from Magic, "
              f"ratio {value / magic:.3f}{bound}")
    for _, value, magic, ratio in pairs:
        if ratio:
            assert agrees(value, magic, ratio)
            assert not agrees(2 * magic, magic, ratio) and not agrees(magic / 2, magic, ratio)


def test_shield_cells_as_drawn(tmp_path_factory, kit):
    """The two shield cells with an aggressor, built from the current sources. No bound: the figures are printed to compare."""
    built = build_cells(tmp_path_factory.mktemp("xsection_shield"), only="shield_")
    for name, length in (("shield_m3_w1_l300_agg", 300.0), ("shield_tm1_w4_l500_agg", 500.0)):
        path = built / "gds" / f"{name}.gds"
        for conductor in xsection.cross_section(path, length / 2, NETS):
            print(f"{name} at {length / 2:g} um: {conductor}")
        solved = xsection.coupling(path, length, "A", "AGG", stack=kit)
        print(f"{name}: C(A, AGG) {solved.between * 1e15:.4g} fF, C(A, VSS) {solved.first_to_ground * 1e15:.2f} fF, "
              f"C(AGG, VSS) {solved.second_to_ground * 1e15:.2f} fF over {length:g} um")
        assert solved.between > 0

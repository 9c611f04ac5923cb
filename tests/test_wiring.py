"""Wiring corners, sheet and cut resistance"""

import os
import pathlib
import re

import klayout.db as db
import pytest

from acaprim import tech, wiring

KIT = pathlib.Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech")
EXTRACT_RULES = KIT / "magic" / "ihp-sg13g2-extract.tech"
RESISTOR_CORNERS = KIT / "ngspice" / "models" / "cornerRES.lib"
TYPICAL_STACK = KIT / "parasitics" / "itf" / "sg13g2_typ.itf"

# Magic's names for the layers of the stack
MAGIC_METALS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
                "metal6": "TopMetal1", "metal7": "TopMetal2"}
MAGIC_VIAS = {"via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "via5": "TopVia1", "via6": "TopVia2"}
VARIANTS = {"typical": "", "high": "hrhc", "low": "lrhc"}


def kit_file(path):
    if not path.is_file():
        pytest.fail(f"{path} does not exist: PDK_ROOT must hold ihp-sg13g2")
    return path.read_text(errors="replace")


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def box(layout, left, bottom, right, top):
    return db.DBox(left, bottom, right, top).to_itype(layout.dbu)


@pytest.fixture(scope="module")
def magic_rules():
    """{variant: {"resist": {layer: ohm per square}, "contact": {via: ohm per cut}}} from the kit's extract section,
    which gives milliohm."""
    found = {variant: {"resist": {}, "contact": {}} for variant in VARIANTS.values()}
    current, inside = [], False
    for line in kit_file(EXTRACT_RULES).splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "extract":
            inside = True
        elif inside and words[0] == "end":
            break
        elif inside and words[0] == "variants":
            current = re.findall(r"\(([^)]*)\)", " ".join(words[1:]))
        elif inside and words[0] == "resist" and "/" in words[1]:
            plane = words[1].rsplit("/", 1)[1]
            for variant in set(current) & set(found):
                found[variant]["resist"][MAGIC_METALS.get(plane, plane)] = int(words[2]) / 1000
        elif inside and words[0] == "contact" and words[1] in MAGIC_VIAS:
            for variant in set(current) & set(found):
                found[variant]["contact"][MAGIC_VIAS[words[1]]] = int(words[2]) / 1000
    for variant, values in found.items():
        if not values["resist"] or not values["contact"]:
            pytest.fail(f"{EXTRACT_RULES}: no resist or contact lines read for the variant ({variant})")
    return found


# corner map

@pytest.mark.parametrize("res, expected", [("wcs", "high"), ("bcs", "low"), ("typ", "typical"),
                                           (None, "typical"), ("", "typical")])
def test_corner_of_each_resistor_corner(res, expected):
    print(f"SIGNOFF_RES {res!r}: {wiring.corner(res)} wiring, {expected} expected")
    assert wiring.corner(res) == expected


@pytest.mark.parametrize("res", ["tt", "high", "typical", "WCS", "wcs ", "wc", "res_wcs"])
def test_corner_refuses_other_words(res):
    print(f"SIGNOFF_RES {res!r} must fail")
    with pytest.raises(wiring.WiringError, match=re.escape(repr(res))):
        wiring.corner(res)


def section_sheet(text, section):
    """rsh_rppd of one .LIB section of cornerRES.lib."""
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if body is None:
        pytest.fail(f"{RESISTOR_CORNERS} has no section {section}")
    return float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", body[1])[1])


@pytest.mark.parametrize("res", ["wcs", "bcs"])
def test_corner_follows_the_kit_resistors(res):
    # the metal must move the same way as the kit's rppd sheet between res_typ and the corner
    text = kit_file(RESISTOR_CORNERS)
    rise = section_sheet(text, f"res_{res}") - section_sheet(text, "res_typ")
    wired = wiring.corner(res)
    print(f"{res}: rppd sheet {rise:+.1f} ohm against res_typ, {wired} wiring")
    assert rise != 0
    for table in (wiring.SHEET_OHM, wiring.CUT_OHM):
        for layer, typical in table["typical"].items():
            assert (table[wired][layer] - typical) * rise > 0, f"{layer} at {wired}"


# table against the kit

def test_table_holds_every_layer():
    vias = [via for via, _, _ in wiring.VIAS]
    print(f"corners {list(wiring.SHEET_OHM)}, conductors {wiring.CONDUCTORS}, vias {vias}")
    assert set(wiring.SHEET_OHM) == set(VARIANTS) and set(wiring.CUT_OHM) == set(VARIANTS)
    for wiring_corner in VARIANTS:
        assert set(wiring.SHEET_OHM[wiring_corner]) == set(wiring.CONDUCTORS)
        assert set(wiring.CUT_OHM[wiring_corner]) == set(vias)


@pytest.mark.parametrize("wiring_corner", VARIANTS)
def test_table_against_magic_rules(magic_rules, wiring_corner):
    rules = magic_rules[VARIANTS[wiring_corner]]
    for metal in wiring.CONDUCTORS:
        print(f"{wiring_corner} {metal}: {wiring.SHEET_OHM[wiring_corner][metal]} ohm/sq in wiring.py, "
              f"{rules['resist'].get(metal)} in ({VARIANTS[wiring_corner]})")
        assert wiring.SHEET_OHM[wiring_corner][metal] == pytest.approx(rules["resist"][metal], rel=1e-12)
    for via, _, _ in wiring.VIAS:
        print(f"{wiring_corner} {via}: {wiring.CUT_OHM[wiring_corner][via]} ohm a cut in wiring.py, "
              f"{rules['contact'].get(via)} in ({VARIANTS[wiring_corner]})")
        assert wiring.CUT_OHM[wiring_corner][via] == pytest.approx(rules["contact"][via], rel=1e-12)


def test_typical_table_against_the_stack():
    text = kit_file(TYPICAL_STACK)
    for metal in wiring.CONDUCTORS:
        sheet = float(re.search(rf"^CONDUCTOR\s+{metal}\s.*RPSQ=([0-9.]+)", text, re.M)[1])
        print(f"{metal}: RPSQ {sheet}, {wiring.SHEET_OHM['typical'][metal]} in wiring.py")
        assert wiring.SHEET_OHM["typical"][metal] == pytest.approx(sheet, rel=1e-12)
    for via, _, _ in wiring.VIAS:
        found = re.search(rf"^VIA\s+{via}\s.*AREA=([0-9.]+)\s+RPV=([0-9.]+)", text, re.M)
        print(f"{via}: AREA {found[1]} um2 and RPV {found[2]}, {wiring.CUT_UM[via] ** 2:.4f} um2 and "
              f"{wiring.CUT_OHM['typical'][via]} in wiring.py")
        assert wiring.CUT_UM[via] ** 2 == pytest.approx(float(found[1]), rel=1e-9)
        assert wiring.CUT_OHM["typical"][via] == pytest.approx(float(found[2]), rel=1e-12)


# extraction against sheet times squares and cuts in parallel

@pytest.mark.parametrize("wiring_corner", VARIANTS)
@pytest.mark.parametrize("metal", wiring.CONDUCTORS)
def test_strip_of_ten_squares(magic_rules, wiring_corner, metal):
    layout = new_layout()
    length, width, end = 20.0, 2.0, 0.01
    strip = db.Region(box(layout, 0, 0, length, width))
    ports = {"west": (metal, db.Polygon(box(layout, 0, 0, end, width))),
             "east": (metal, db.Polygon(box(layout, length - end, 0, length, width)))}
    ohms = wiring.extract(layout, {metal: strip}, ports, {}, wiring_corner).ohms("west", "east")
    expected = magic_rules[VARIANTS[wiring_corner]]["resist"][metal] * length / width
    print(f"{metal} {length} x {width} um at {wiring_corner}: {ohms:.5f} ohm extracted, "
          f"{expected:.5f} ohm from 10 squares of the kit's sheet")
    assert ohms == pytest.approx(expected, rel=1e-3)


def via_stack(layout, vias, count):
    """Plates of every metal joined by count cuts of each via, centred on one line 1 um apart."""
    size = max(tech.VIAS[via]["size"] + 2 * tech.VIAS[via]["enclosure"] for via in vias)
    plate = box(layout, 0, 0, size + count - 1, size)
    shapes = {}
    for via in vias:
        cut = tech.VIAS[via]["size"]
        shapes[via] = db.Region()
        for index in range(count):
            centre = size / 2 + index
            shapes[via].insert(box(layout, centre - cut / 2, size / 2 - cut / 2, centre + cut / 2, size / 2 + cut / 2))
    metals = {metal for via, below, above in wiring.VIAS if via in vias for metal in (below, above)}
    shapes.update({metal: db.Region(plate) for metal in metals})
    return shapes, plate


@pytest.mark.parametrize("wiring_corner", VARIANTS)
@pytest.mark.parametrize("via, below, above", wiring.VIAS)
def test_one_cut(magic_rules, wiring_corner, via, below, above):
    layout = new_layout()
    shapes, plate = via_stack(layout, [via], 1)
    ports = {"below": (below, db.Polygon(plate)), "above": (above, db.Polygon(plate))}
    ohms = wiring.extract(layout, shapes, ports, {}, wiring_corner).ohms("below", "above")
    expected = magic_rules[VARIANTS[wiring_corner]]["contact"][via]
    print(f"one {via} cut at {wiring_corner}: {ohms:.5f} ohm extracted, {expected} ohm in the kit's contact line")
    assert ohms == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("wiring_corner", VARIANTS)
def test_stack_of_two_cuts_each(magic_rules, wiring_corner):
    layout = new_layout()
    vias = [via for via, _, _ in wiring.VIAS]
    shapes, plate = via_stack(layout, vias, 2)
    bottom, top = wiring.CONDUCTORS[0], wiring.CONDUCTORS[-1]
    ports = {"bottom": (bottom, db.Polygon(plate)), "top": (top, db.Polygon(plate))}
    ohms = wiring.extract(layout, shapes, ports, {}, wiring_corner).ohms("bottom", "top")
    cuts = magic_rules[VARIANTS[wiring_corner]]["contact"]
    expected = sum(cuts[via] / 2 for via in vias)
    print(f"{bottom} to {top} at {wiring_corner}, two cuts of each via: {ohms:.4f} ohm extracted, "
          f"{expected:.4f} ohm from the kit's contact lines")
    assert ohms == pytest.approx(expected, rel=0.01)

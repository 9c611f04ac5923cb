"""Guard ring limits and layout read back from the GDS"""

import math

import klayout.db as db
import pytest

from acaprim import sizes, tech
from acaprim.layout import base, guard_ring
from acaprim.params import ParameterError

GOOD = dict(box_width=2.0, box_height=2.0, width=0.3, kind="ptap")

BAD = [
    ("box_width", 1.375), ("box_width", 1.382), ("box_width", "2"), ("box_width", math.nan), ("box_width", True),
    ("box_height", 1.375), ("box_height", math.inf), ("box_height", "2u"),
    ("width", 0.295), ("width", 10.005), ("width", 0.3012), ("width", "0.3"), ("width", math.nan),
    ("kind", "ptapx"), ("kind", None),
    ("net", "D"), ("net", "1VSS"), ("net", 5), ("net", "V SS"),
    ("diode", "yes"), ("diode", 1),
]

# box, width, kind, filled: each just past one of the ring's own limits
RING_BAD = [
    ("box", ((0.0, 0.0, 0.365, 2.0), 0.3, "ptap", False)),
    ("box", ((0.0, 0.0, 0.4, 0.6), 0.3, "ptap", False)),
    ("box", ((0.0, 0.0, 0.555, 0.555), 0.3, "ptap", False)),
    ("box", ((0.0, 0.0, 1.095, 2.0), 0.3, "ntap", False)),
    ("box", ((0.0, 0.0, 0.205, 2.0), 0.3, "ntap", True)),
    ("box", ((0.0, 0.0, 0.35, 0.4), 0.3, "ntap", True)),
    ("box", ((0.0, 0.0, 0.385, 0.385), 0.3, "ntap", True)),
    ("box", ((0.0, 0.0, math.nan, 2.0), 0.3, "ptap", False)),
    ("box", ((0.0, 0.0, 2.0012, 2.0), 0.3, "ptap", False)),
    ("box", ("0 0 2 2", 0.3, "ptap", False)),
    ("box", ((0.0, 0.0, 2.0), 0.3, "ptap", False)),
    ("width", ((0.0, 0.0, 2.0, 2.0), 0.295, "ptap", False)),
    ("width", ((0.0, 0.0, 2.0, 2.0), 10.005, "ptap", False)),
    ("width", ((0.0, 0.0, 2.0, 2.0), "0.3", "ptap", False)),
    ("kind", ((0.0, 0.0, 2.0, 2.0), 0.3, "ptp", False)),
    ("filled", ((0.0, 0.0, 2.0, 2.0), 0.3, "ntap", "no")),
]

# the same limits from the good side
RING_GOOD = [
    ((0.0, 0.0, 0.56, 0.56), 0.3, "ptap", False),
    ((0.0, 0.0, 0.37, 0.87), 0.3, "ptap", False),
    ((0.0, 0.0, 1.1, 1.1), 0.3, "ntap", False),
    ((0.0, 0.0, 0.39, 0.39), 0.3, "ntap", True),
    ((0.0, 0.0, 2.0, 2.0), 10.0, "ptap", False),
]


# parameter limits

@pytest.mark.parametrize("name, value", BAD)
def test_guard_ring_rejects(name, value):
    print(f"guard_ring {name} = {value!r}")
    with pytest.raises(ParameterError) as raised:
        guard_ring.schematic("ring_test", **(GOOD | {name: value}))
    assert raised.value.name == name


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_cell_without_diode_refused(kind):
    print(f"guard_ring {kind} without its diode must fail before anything is drawn, and name ring()")
    with pytest.raises(ParameterError, match=r"ring\(\)") as raised:
        guard_ring.schematic("ring_test", 2.0, 2.0, 0.3, kind, diode=False)
    assert raised.value.name == "diode"
    layout = base.new_layout()
    with pytest.raises(ParameterError, match=r"ring\(\)"):
        guard_ring.guard_ring(layout, "ring_test", 2.0, 2.0, 0.3, kind, diode=False)
    assert layout.cells() == 0


def test_diode_box_limit():
    least = guard_ring.DIODE_UM + 2 * guard_ring.DIODE_GAP_UM
    print(f"guard_ring with its diode: box {least} um passes")
    circuit, net = guard_ring.schematic("ring_test", least, least, 0.3)
    assert net == "VSS" and circuit.ports == ["VSS", "D"]


@pytest.mark.parametrize("name, arguments", RING_BAD)
def test_ring_rejects(name, arguments):
    box, width, kind, filled = arguments
    print(f"ring box={box!r} width={width!r} kind={kind!r} filled={filled!r}, {name} must fail")
    layout = base.new_layout()
    with pytest.raises(ParameterError) as raised:
        guard_ring.ring(layout, layout.create_cell("ring_test"), box, width, kind, filled)
    assert raised.value.name == name


@pytest.mark.parametrize("arguments", RING_GOOD)
def test_ring_at_its_limits(arguments):
    box, width, kind, filled = arguments
    print(f"ring box={box} width={width} {kind} filled={filled}")
    layout = base.new_layout()
    top = layout.create_cell("ring_test")
    guard_ring.ring(layout, top, box, width, kind, filled)
    found = closed(Rings(layout, top, box, kind))
    assert all(found.values()), found


# reading a ring back

class Rings:
    """The ring layers of a cell, split into the ring around box and what lies inside it."""

    def __init__(self, layout, top, box, kind):
        self.layout, self.top, self.kind = layout, top, kind
        self.box = db.DBox(*box).to_itype(layout.dbu)

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*tech.LAYERS[name]))).merged()

    def ring(self, name):
        """The merged polygons of the layer that do not lie inside the box."""
        return self.region(name).not_inside(db.Region(self.box))


def encircles(region, box):
    """Whether the region is one polygon with one hole, and that hole holds the box's centre."""
    polygons = list(region.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return False
    return db.Polygon(list(polygons[0].each_point_hole(0))).inside(box.center())


def closed(rings):
    """{layer: whether it closes around the box} for the ring's Activ, implant, contacts and Metal1."""
    found = {"Activ": encircles(rings.ring("Activ"), rings.box), "Metal1": encircles(rings.ring("Metal1"), rings.box)}
    if rings.kind == "ptap":
        found["pSD"] = encircles(rings.ring("pSD"), rings.box) and (rings.ring("Activ") - rings.region("pSD")).is_empty()
    else:
        found["NWell"] = (rings.ring("Activ") - rings.region("NWell")).is_empty()
        found["NWell"] &= (db.Region(rings.box) - rings.region("NWell")).is_empty() or encircles(rings.ring("NWell"), rings.box)
    # grow each contact by just over half the pitch: a missing contact leaves a gap that stays open
    grow = round((guard_ring.CONTACT_PITCH_UM / 2 + 0.01) / rings.layout.dbu)
    contacts = rings.region("Cont").not_inside(db.Region(rings.box))
    found["Cont"] = encircles(contacts.sized(grow).merged(), rings.box) and (contacts - rings.ring("Metal1")).is_empty()
    return found


def test_gaps_are_found():
    """Each layer's gap is caught by the same reading that passes the built rings."""
    box = (0.0, 0.0, 3.0, 2.0)
    for layer in ("Activ", "Metal1", "pSD", "Cont"):
        layout = base.new_layout()
        top = layout.create_cell("ring_gap")
        guard_ring.ring(layout, top, box, 0.3, "ptap")
        shapes = top.shapes(layout.layer(*tech.LAYERS[layer]))
        # take out the left side, or one contact half way up it
        if layer == "Cont":
            victim = min(shapes.each(), key=lambda shape: abs(shape.dbox.center().x + 0.15) + abs(shape.dbox.center().y - 1.0))
        else:
            victim = min((shape for shape in shapes.each() if shape.dbox.height() > shape.dbox.width()), key=lambda shape: shape.dbox.center().x)
        shapes.erase(victim)
        found = closed(Rings(layout, top, box, "ptap"))
        print(f"ring with one {layer} piece taken out: {found}")
        assert found[layer] is False


def labels(layout, top):
    found = {}
    for metal in tech.METALS:
        for shape in top.shapes(layout.layer(*tech.LAYERS[metal + ".text"])).each():
            if shape.is_text():
                found[shape.text_string] = (metal, shape.dtext.position())
    return found


@pytest.mark.parametrize("name", list(sizes.GUARD_RINGS))
def test_ring_readback(built, name):
    asked = sizes.GUARD_RINGS[name]
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    box = (0.0, 0.0, asked["box_width"], asked["box_height"])
    rings = Rings(layout, top, box, asked["kind"])
    found = closed(rings)
    print(f"{name}: closed {found}")
    assert all(found.values())

    # the ring's outer edge lies one width beyond the box
    width = asked["width"]
    assert rings.ring("Activ").bbox() == db.DBox(-width, -width, box[2] + width, box[3] + width).to_itype(layout.dbu)

    # labels: the rail on the ring's Metal1, D on the diode's, and nothing else
    net = guard_ring.DEFAULT_NET[asked["kind"]]
    placed = labels(layout, top)
    print(f"{name}: labels {placed}")
    assert set(placed) == {net, guard_ring.DIODE_PORT}
    ring_metal, inner_metal = rings.ring("Metal1"), rings.region("Metal1").inside(db.Region(rings.box))
    for text, inside in ((net, ring_metal), (guard_ring.DIODE_PORT, inner_metal)):
        metal, point = placed[text]
        spot = db.Region(db.DBox(point, point).enlarged(0.001, 0.001).to_itype(layout.dbu))
        assert metal == "Metal1" and not (inside & spot).is_empty(), f"{text} is not on its Metal1"

    # one kit diode inside the ring
    devices = [child.cell.name for child in top.each_inst()]
    assert len(devices) == 1 and devices[0].startswith("dantenna" if asked["kind"] == "ptap" else "dpantenna")

"""Small routing cases for tests/test_amp_layout.py, drawn without the kit"""

import klayout.db as db

from acaprim.layout import base, route


def _pads(layout, top, name, places, layer="Metal1", size=2.0):
    """One pad cell with a label, placed at each (x, y); returns its pins in order."""
    pad = layout.create_cell(name)
    base.box(layout, pad, layer, 0, 0, size, size)
    base.label(layout, pad, layer, "P", size / 2, size / 2)
    pins = []
    for x, y in places:
        instance = top.insert(db.DCellInstArray(pad.cell_index(), db.DTrans(db.DVector(x, y))))
        pins.append(route.port(layout, instance, "P", layer))
    return pins


def detour():
    """Two Metal1 pads with a wall across every routing layer between them, open at the top."""
    layout = base.new_layout()
    top = layout.create_cell("detour")
    pins = _pads(layout, top, "pad", [(0, 0), (20, 0)])
    wall = db.DBox(9, -10, 11, 8)
    for metal in ("Metal2", "Metal3", "Metal4"):
        base.box(layout, top, metal, wall.left, wall.bottom, wall.right, wall.top)
    return layout, top, [route.Net("A", pins, 1.0)], wall, (-5, -10, 25, 15)


def crossing():
    """Two nets whose straight paths cross, on pads at the corners of a square."""
    layout = base.new_layout()
    top = layout.create_cell("crossing")
    pins = _pads(layout, top, "pad", [(0, 0), (20, 20), (20, 0), (0, 20)])
    nets = [route.Net("A", pins[:2], 0.5), route.Net("B", pins[2:], 0.5)]
    return layout, top, nets, None, (-5, -5, 25, 25)


def buried():
    """A pad whose every spot lies under another net's Metal2."""
    layout = base.new_layout()
    top = layout.create_cell("buried")
    pins = _pads(layout, top, "pad", [(0, 0), (20, 0)])
    cover = db.DBox(-1, -1, 3, 3)
    base.box(layout, top, "Metal2", cover.left, cover.bottom, cover.right, cover.top)
    return layout, top, [route.Net("A", pins, 0.5)], cover, (-5, -5, 25, 10)


def walled():
    """A pad inside a closed ring of Metal3 and Metal4, so that no path leaves it."""
    layout = base.new_layout()
    top = layout.create_cell("walled")
    pins = _pads(layout, top, "pad", [(0, 0), (20, 0)])
    ring = db.Region(db.DBox(-4, -4, 6, 6).to_itype(layout.dbu)) - db.Region(db.DBox(-3, -3, 5, 5).to_itype(layout.dbu))
    for metal in ("Metal3", "Metal4"):
        top.shapes(base.layer(layout, metal)).insert(ring)
    return layout, top, [route.Net("A", pins, 0.5)], ring, (-8, -8, 25, 10)

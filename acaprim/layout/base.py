"""Shapes, vias, labels and kit PCells on a klayout.db layout."""

import json
import pathlib

import klayout.db as db

from .. import tech

KIT_LIBRARY = "SG13_dev"


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def box(layout, cell, name, left, bottom, right, top):
    cell.shapes(layer(layout, name)).insert(db.DBox(left, bottom, right, top))


def label(layout, cell, metal, text, x, y):
    """A port label on the metal's text layer."""
    cell.shapes(layer(layout, metal + ".text")).insert(db.DText(text, x, y))


def via_array(layout, cell, via, left, bottom, right, top):
    """As many cuts as fit in the box, centred. Arrays over 3 x 3 take the wider array spacing."""
    rule = tech.VIAS[via]
    size = rule["size"]
    if right - left < size - 1e-6 or top - bottom < size - 1e-6:
        raise ValueError(f"no room for a {via} in ({left}, {bottom}; {right}, {top})")
    for space in (rule["space"], rule["array_space"]):
        pitch = size + space
        columns = int((right - left - size) / pitch + 1e-6) + 1
        rows = int((top - bottom - size) / pitch + 1e-6) + 1
        if columns <= 3 or rows <= 3:
            break
    x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
    y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(layout, cell, via, x, y, x + size, y + size)
    return columns * rows


def stack(layout, cell, lowest, highest, left, bottom, right, top):
    """The same box on every metal from lowest to highest, joined by via arrays inset by their enclosure."""
    names = tech.METALS[tech.METALS.index(lowest):tech.METALS.index(highest) + 1]
    for number, name in enumerate(names):
        box(layout, cell, name, left, bottom, right, top)
        if number:
            via = tech.VIA_BELOW[name]
            inset = tech.VIAS[via]["enclosure"]
            via_array(layout, cell, via, left + inset, bottom + inset, right - inset, top - inset)


def snap(value_um):
    return round(value_um / tech.GRID_UM) * tech.GRID_UM


def kit_cell(layout, device, parameters):
    """A variant of one of the kit's PCells. Needs klayout with KLAYOUT_PATH on the kit's folder."""
    if db.Library.library_by_name(KIT_LIBRARY) is None:
        raise RuntimeError(f"the kit's PCell library {KIT_LIBRARY} is not loaded: run under klayout -zz with KLAYOUT_PATH set")
    cell = layout.create_cell(device, KIT_LIBRARY, parameters)
    if cell is None:
        raise RuntimeError(f"{KIT_LIBRARY} has no PCell {device}")
    return cell


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def write_cell(layout, cell, circuit, folder, netlist=True):
    """The cell's GDS, its subcircuit (unless another writer owns it) and the own checks' list, under folder/gds,
    folder/spice and folder/checks. Returns the GDS path."""
    folder = pathlib.Path(folder)
    kinds = ("gds", "spice", "checks") if netlist else ("gds", "checks")
    for kind in kinds:
        (folder / kind).mkdir(parents=True, exist_ok=True)
    gds = folder / "gds" / f"{cell.name}.gds"
    layout.write(str(gds))
    if netlist:
        (folder / "spice" / f"{cell.name}.spice").write_text(circuit.text())
    (folder / "checks" / f"{cell.name}.json").write_text(json.dumps(circuit.lists, indent=1) + "\n")
    return gds

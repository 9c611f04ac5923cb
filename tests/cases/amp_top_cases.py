"""Small return and ring cases for tests/test_amp_top.py, drawn without the kit"""

import klayout.db as db

from acaprim.amp import amp_layout
from acaprim.layout import base, guard_ring

# the VSSR strip runs along y 8 to 12 from CREG's plate to its pad at the right end
STRIP = (16.0, 8.0, 120.0, 12.0)
PAD = (116.0, 8.0, 120.0, 12.0)
TIE_LEFT_UM = 25.0
FAULTS = ("tie", "joined", "foreign", "top_plate", "no_creg", "unlabelled", "no_ground")


def _mim(layout, top, name, x, y, tab=False):
    """A 20 um MIM unit in a cell of its own: Metal5 plate, MIM and a TopMetal1 top plate on Vmim."""
    unit = layout.create_cell(name)
    base.box(layout, unit, "Metal5", 0, 0, 20, 20)
    unit.shapes(layout.layer(*amp_layout.MIM_LAYER)).insert(db.DBox(1, 1, 19, 19))
    unit.shapes(layout.layer(*amp_layout.VMIM_LAYER)).insert(db.DBox(9, 9, 11, 11))
    base.box(layout, unit, "TopMetal1", 2, 2, 26 if tab else 18, 18)
    base.place(top, unit, x, y)


def vssr(fault="", over_um2=6.0):
    """CREG's plate joined to a VSSR pad on Metal4, across a VSS tie strip that it overlaps by over_um2.

    fault adds one fault: a tie under the pad, a link to VSS, a second MIM's bottom or top plate on VSSR,
    CREG's cell under another name, or a missing label."""
    if fault and fault not in FAULTS:
        raise ValueError(f"no case {fault!r}")
    layout = base.new_layout()
    top = layout.create_cell(f"vssr_{fault or 'clean'}")
    _mim(layout, top, "other_cap" if fault == "no_creg" else amp_layout.CREG_CELL, 0, 0)

    # join the plate to the VSSR pad
    base.stack(layout, top, "Metal4", "Metal5", 16, 8, 20, 12)
    base.box(layout, top, "Metal4", *STRIP)
    if fault != "unlabelled":
        base.label(layout, top, "Metal4", "VSSR", (PAD[0] + PAD[2]) / 2, (PAD[1] + PAD[3]) / 2)

    # cross a VSS tie strip, contacted clear of the crossing
    right = base.snap(TIE_LEFT_UM + over_um2 / (STRIP[3] - STRIP[1]))
    base.box(layout, top, "Activ", TIE_LEFT_UM, 0, right, 30)
    base.box(layout, top, "Metal1", TIE_LEFT_UM, 0, right, 30)
    middle = base.snap((TIE_LEFT_UM + right) / 2)
    base.box(layout, top, "Cont", middle - 0.08, 25, middle + 0.08, 25.16)
    if fault != "no_ground":
        base.label(layout, top, "Metal1", "VSS", middle, 28)

    # add the fault
    if fault == "tie":
        base.stack(layout, top, "Metal1", "Metal4", *PAD)
        base.box(layout, top, "Activ", *PAD)
        base.box(layout, top, "Cont", PAD[0] + 1, PAD[1] + 1, PAD[0] + 1.16, PAD[1] + 1.16)
    elif fault == "joined":
        base.stack(layout, top, "Metal1", "Metal4", TIE_LEFT_UM, 18, right, 22)
        base.box(layout, top, "Metal4", TIE_LEFT_UM, 12, right, 18)
    elif fault == "foreign":
        _mim(layout, top, "core_cap", 124, 0)
        base.box(layout, top, "Metal4", PAD[2], 8, 128, 12)
        base.stack(layout, top, "Metal4", "Metal5", 124, 8, 128, 12)
    elif fault == "top_plate":
        _mim(layout, top, "core_cap", 124, 0, tab=True)
        base.box(layout, top, "Metal4", PAD[2], 8, 150, 12)
        base.stack(layout, top, "Metal4", "TopMetal1", 146, 8, 150, 12)
    return layout, top


def ring(gap_um=0.0):
    """Two blocks inside a ptap ring, its bottom side cut by a gap of gap_um."""
    layout = base.new_layout()
    top = layout.create_cell("ring_gap" if gap_um else "ring_closed")
    for name, x in (("left_block", 0.0), ("right_block", 30.0)):
        block = layout.create_cell(name)
        base.box(layout, block, "Activ", 0, 0, 20, 10)
        base.place(top, block, x, 0)
    guard_ring.ring(layout, top, (-5.0, -5.0, 55.0, 15.0), 2.0, "ptap")
    if gap_um:
        cut = db.Region(db.DBox(20 - gap_um / 2, -20, 20 + gap_um / 2, -1).to_itype(layout.dbu))
        for name in ("Activ", "Metal1", "pSD", "Cont"):
            index = base.layer(layout, name)
            kept = db.Region(top.shapes(index)) - cut
            top.shapes(index).clear()
            top.shapes(index).insert(kept)
    return layout, top

"""Small layouts for the own layout checks"""

import json
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from acaprim.checks import rules  # noqa: E402

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


class Drawing:
    """One case cell, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.lists = {}

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*rules.LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*rules.LAYERS[metal + ".text"])).insert(db.DText(text, x, y))

    def write(self, folder):
        self.layout.write(str(folder / f"{self.top.name}.gds"))
        (folder / f"{self.top.name}.json").write_text(json.dumps(self.lists, indent=1) + "\n")


# LU.b

def tie(drawing, left, bottom, right, top):
    """A contacted P+ substrate tie."""
    drawing.box("Activ", left, bottom, right, top)
    drawing.box("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    drawing.box("Metal1", left, bottom, right, top)
    x, y = (left + right) / 2, (bottom + top) / 2
    drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def n_plus(drawing, left, bottom, right, top):
    drawing.box("Activ", left, bottom, right, top)


def lu_straight(name, far):
    """N+ to the right of a tie; its far edge is `far` from the tie's edge."""
    drawing = Drawing(name)
    tie(drawing, -1.0, -1.0, 0.0, 1.0)
    n_plus(drawing, far - 4.0, -0.5, far, 0.5)
    return drawing


def lu_diagonal(name, far):
    """N+ up and right of a tie's corner; its far corner is `far` from that corner along a 3-4-5 diagonal."""
    drawing = Drawing(name)
    tie(drawing, -1.0, -1.0, 0.0, 0.0)
    x, y = 0.6 * far, 0.8 * far
    n_plus(drawing, x - 2.0, y - 2.0, x, y)
    return drawing


@case
def lu_straight_19p99():
    return lu_straight("lu_straight_19p99", 19.99)


@case
def lu_straight_20p01():
    return lu_straight("lu_straight_20p01", 20.01)


@case
def lu_diagonal_19p99():
    return lu_diagonal("lu_diagonal_19p99", 19.99)


@case
def lu_diagonal_20p01():
    return lu_diagonal("lu_diagonal_20p01", 20.01)


def lu_two(name, left, right):
    """N+ on both sides of one tie, reaching `left` and `right` um from it."""
    drawing = Drawing(name)
    tie(drawing, -0.5, -1.0, 0.5, 1.0)
    n_plus(drawing, -0.5 - left, -0.5, -0.5 - left + 4.0, 0.5)
    n_plus(drawing, 0.5 + right - 4.0, -0.5, 0.5 + right, 0.5)
    return drawing


@case
def lu_worst_left():
    return lu_two("lu_worst_left", 21.0, 20.5)


@case
def lu_worst_right():
    return lu_two("lu_worst_right", 20.5, 21.0)


@case
def lu_between_ties():
    """N+ between two ties 30 um apart: the farthest point is midway, 15 um from both."""
    drawing = Drawing("lu_between_ties")
    tie(drawing, -1.0, -1.0, 0.0, 1.0)
    tie(drawing, 30.0, -1.0, 31.0, 1.0)
    n_plus(drawing, 1.0, -0.5, 29.0, 0.5)
    return drawing


@case
def lu_uncontacted_tie():
    """P+ Activ without a contact is no tie."""
    drawing = Drawing("lu_uncontacted_tie")
    drawing.box("Activ", -1.0, -1.0, 0.0, 1.0)
    drawing.box("pSD", -1.03, -1.03, 0.03, 1.03)
    n_plus(drawing, 1.0, -0.5, 2.0, 0.5)
    return drawing


@case
def lu_in_nwell():
    """Activ without pSD inside an NWell is an N-well tie, not N+ in the substrate."""
    drawing = Drawing("lu_in_nwell")
    tie(drawing, -1.0, -1.0, 0.0, 1.0)
    drawing.box("NWell", 39.0, -2.0, 44.0, 2.0)
    n_plus(drawing, 40.0, -0.5, 43.0, 0.5)
    return drawing


@case
def lu_in_pwell_block():
    """Activ without pSD under the PWell block is not in the substrate, however far it lies from the tie."""
    drawing = Drawing("lu_in_pwell_block")
    tie(drawing, -1.0, -1.0, 0.0, 1.0)
    drawing.box("PWell.block", 20.0, -2.0, 26.0, 2.0)
    n_plus(drawing, 21.0, -0.5, 25.0, 0.5)
    return drawing


@case
def lu_under_nsd_block():
    """Activ under the nSD block gets no N+ implant, so it is no N+ region."""
    drawing = Drawing("lu_under_nsd_block")
    tie(drawing, -1.0, -1.0, 0.0, 1.0)
    drawing.box("nSD.block", 20.8, -0.7, 25.2, 0.7)
    n_plus(drawing, 21.0, -0.5, 25.0, 0.5)
    return drawing


@case
def lu_tie_in_pwell_block():
    """A contacted P+ tie under the PWell block ties no substrate, so N+ 1 um from it has no tie."""
    drawing = Drawing("lu_tie_in_pwell_block")
    tie(drawing, -1.0, -1.0, 0.0, 1.0)
    drawing.box("PWell.block", -2.0, -2.0, 0.5, 2.0)
    n_plus(drawing, 1.0, -0.5, 2.0, 0.5)
    return drawing


# wide-metal spacing

def spacing_pair(name, layer, width, space, run, length, neighbour_width):
    """A line of the given width and length, and a neighbour at `space` beside it over `run`."""
    drawing = Drawing(name)
    drawing.box(layer, 0.0, 0.0, width, length)
    start = (length - run) / 2
    drawing.box(layer, width + space, start, width + space + neighbour_width, start + run)
    return drawing


def spacing_cases(prefix, layer, wide, narrow, space, run, length, neighbour_width, narrow_space):
    """Just past the limits on both sides, and exactly on them: space, run and width.

    A space equal to the rule's passes, and a run equal to the rule's is not yet long enough, as in the kit.

    The narrow case puts two lines of the narrow width closer than the limit but apart by more than
    the plain spacing rule, so that only the missing width keeps them clean."""
    below, above = round(space - 0.001, 3), round(space + 0.001, 3)
    long_run, short_run = round(run + 0.01, 3), round(run - 0.01, 3)
    return {
        f"{prefix}_space_below": (layer, wide, below, long_run, length, neighbour_width),
        f"{prefix}_space_at": (layer, wide, space, long_run, length, neighbour_width),
        f"{prefix}_space_above": (layer, wide, above, long_run, length, neighbour_width),
        f"{prefix}_run_at": (layer, wide, below, run, length, neighbour_width),
        f"{prefix}_short_run": (layer, wide, below, short_run, length, neighbour_width),
        f"{prefix}_narrow": (layer, narrow, narrow_space, long_run, length, narrow),
    }


SPACING = {}
SPACING.update(spacing_cases("m1e", "Metal1", 0.31, 0.29, 0.22, 1.0, 3.0, 0.2, 0.2))
for metal in rules.LOWER_METALS:
    SPACING.update(spacing_cases(f"mne_{metal.lower()}", metal, 0.40, 0.38, 0.24, 1.0, 3.0, 0.2, 0.22))
for metal in ["Metal1"] + rules.LOWER_METALS:
    SPACING.update(spacing_cases(f"wide10_{metal.lower()}", metal, 10.01, 9.99, 0.6, 10.0, 14.0, 0.3, 0.5))
SPACING.update(spacing_cases("tm2br", "TopMetal2", 5.01, 4.99, 5.0, 50.0, 60.0, 2.0, 4.0))


def spacing_case(name):
    return lambda: spacing_pair(name, *SPACING[name])


for name in SPACING:
    CASES[name] = spacing_case(name)


def spacing_two(name, near_left, near_right):
    """A 0.31 um Metal1 line with neighbours on both sides, each over a 1.01 um run."""
    drawing = Drawing(name)
    drawing.box("Metal1", 0.0, 0.0, 0.31, 4.0)
    drawing.box("Metal1", -near_left - 0.2, 0.5, -near_left, 1.51)
    drawing.box("Metal1", 0.31 + near_right, 2.0, 0.31 + near_right + 0.2, 3.01)
    return drawing


@case
def m1e_worst_left():
    return spacing_two("m1e_worst_left", 0.20, 0.21)


@case
def m1e_worst_right():
    return spacing_two("m1e_worst_right", 0.21, 0.20)


# guard rings

RING_INNER = (-2.0, -2.0, 3.0, 4.0)
RING_WIDTH = 0.6


def ring_sides(inner, width, gap=None):
    """Four boxes around inner, overlapping at the corners; gap=(low, high) cuts the right side."""
    left, bottom, right, top = inner
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [
        (outer[0], outer[1], left, outer[3]),
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
    ]
    if gap is None:
        sides.append((right, outer[1], outer[2], outer[3]))
    else:
        sides.append((right, outer[1], outer[2], gap[0]))
        sides.append((right, gap[1], outer[2], outer[3]))
    return sides


def inset(inner, amount):
    return (inner[0] + amount, inner[1] + amount, inner[2] - amount, inner[3] - amount)


SIDES = ("left", "bottom", "right", "top")


def guard_ring(drawing, kind, gap_layer=None, sides=SIDES, few=None, bare_top=False, shift=0.0):
    """A tie ring of RING_WIDTH around RING_INNER moved right by shift, with an optional 0.01 um gap in one of its layers.

    few maps a side to the number of contacts kept on it, from its middle. With bare_top the top side's
    Metal1 keeps to the outer third of the ring, so that it stays closed but covers none of its contacts."""
    gap = (1.0, 1.01)
    inner_box = (RING_INNER[0] + shift, RING_INNER[1], RING_INNER[2] + shift, RING_INNER[3])
    implant = "pSD" if kind == "ptap" else "NWell"
    enclosure = 0.03 if kind == "ptap" else 0.31
    layers = {
        "Activ": (inner_box, RING_WIDTH),
        implant: (inset(inner_box, enclosure), RING_WIDTH + 2 * enclosure),
        "Metal1": (inner_box, RING_WIDTH),
    }
    for layer, (inner, width) in layers.items():
        for side in ring_sides(inner, width, gap if layer == gap_layer else None):
            if layer == "Metal1" and bare_top and side[1] == inner[3]:
                side = (side[0], side[3] - RING_WIDTH / 3, side[2], side[3])
            drawing.box(layer, *side)

    # place contacts along the middle of each side, clear of the gap
    left, bottom, right, top = inner_box
    middle = RING_WIDTH / 2
    lines = {
        "left": [(left - middle, y) for y in _steps(bottom - middle, top + middle)],
        "right": [(right + middle, y) for y in _steps(bottom - middle, top + middle) if not 0.8 < y < 1.2],
        "bottom": [(x, bottom - middle) for x in _steps(left + 0.4, right - 0.4)],
        "top": [(x, top + middle) for x in _steps(left + 0.4, right - 0.4)],
    }
    for side in sides:
        line = lines[side]
        if few and side in few:
            start = len(line) // 2 - few[side] // 2
            line = line[start:start + few[side]]
        for x, y in line:
            drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def _steps(low, high, pitch=0.5):
    count = int((high - low) / pitch) + 1
    return [round(low + index * pitch, 3) for index in range(count)]


def device(drawing, kind, shifts=(0.0,)):
    """A stand-in kit device cell, placed once for each shift: nmos_case in the substrate, or pmos_case in its own NWell."""
    name = "nmos_case" if kind == "ptap" else "pmos_case"
    cell = drawing.layout.create_cell(name)
    drawing.box("Activ", 0.0, 0.0, 1.0, 2.0, cell)
    drawing.box("GatPoly", 0.4, -0.2, 0.6, 2.2, cell)
    if kind == "ntap":
        drawing.box("pSD", -0.1, -0.1, 1.1, 2.1, cell)
        drawing.box("NWell", -0.3, -0.3, 1.3, 2.3, cell)
    for shift in shifts:
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift, 0.0)))
    return name.split("_")[0]


def guard_case(name, kind, gap_layer=None, ring=True, prefix=None, sides=SIDES, few=None, bare_top=False, metal=()):
    """One device in one ring, with top-level Metal1 boxes (left, bottom, right, top) such as wires over the device."""
    drawing = Drawing(name)
    found = device(drawing, kind)
    if ring:
        guard_ring(drawing, kind, gap_layer, sides, few, bare_top)
    for box in metal:
        drawing.box("Metal1", *box)
    drawing.lists = {"guarded": [{"devices": prefix or found, "ring": kind}]}
    return drawing


# Metal1 over the device (0, 0, 1, 2), a strap from it to the gapped right side below the gap, and a box across the gap
OVER_DEVICE = (-0.2, -0.2, 1.2, 2.2)
STRAP_BELOW_GAP = (1.0, 0.0, 3.3, 0.5)
ACROSS_GAP = (-0.2, -0.2, 3.6, 2.2)

GUARD = {
    "guard_ptap_closed": dict(kind="ptap"),
    "guard_ptap_gap_activ": dict(kind="ptap", gap_layer="Activ"),
    "guard_ptap_gap_psd": dict(kind="ptap", gap_layer="pSD"),
    "guard_ptap_gap_metal1": dict(kind="ptap", gap_layer="Metal1"),
    "guard_ptap_no_ring": dict(kind="ptap", ring=False),
    "guard_ptap_no_top_contacts": dict(kind="ptap", sides=("left", "bottom", "right")),
    "guard_ntap_closed": dict(kind="ntap"),
    "guard_ntap_gap_activ": dict(kind="ntap", gap_layer="Activ"),
    "guard_ntap_gap_nwell": dict(kind="ntap", gap_layer="NWell"),
    "guard_ntap_gap_metal1": dict(kind="ntap", gap_layer="Metal1"),
    "guard_missing_prefix": dict(kind="ptap", prefix="pmosHV"),
    "guard_ptap_metal1_over_device": dict(kind="ptap", metal=[OVER_DEVICE]),
    "guard_ptap_gap_metal1_over_device": dict(kind="ptap", gap_layer="Metal1", metal=[OVER_DEVICE]),
    "guard_ptap_gap_metal1_strap": dict(kind="ptap", gap_layer="Metal1", metal=[OVER_DEVICE, STRAP_BELOW_GAP]),
    "guard_ptap_gap_metal1_bridged": dict(kind="ptap", gap_layer="Metal1", metal=[ACROSS_GAP]),
    "guard_ptap_few_left": dict(kind="ptap", few={"left": 2, "top": 3}),
    "guard_ptap_few_top": dict(kind="ptap", few={"left": 3, "top": 2}),
    "guard_ptap_top_contacts_bare": dict(kind="ptap", bare_top=True),
}


TWO_RING_PITCH = 10.0


def two_rings(name, few_in):
    """Two nmos_case devices, each in a ptap ring of its own. The ring numbered few_in keeps 2 contacts on its left side."""
    drawing = Drawing(name)
    shifts = (0.0, TWO_RING_PITCH)
    found = device(drawing, "ptap", shifts)
    for index, shift in enumerate(shifts):
        guard_ring(drawing, "ptap", few={"left": 2} if index == few_in else None, shift=shift)
    drawing.lists = {"guarded": [{"devices": found, "ring": "ptap"}]}
    return drawing


@case
def guard_two_rings_few_first():
    return two_rings("guard_two_rings_few_first", 0)


@case
def guard_two_rings_few_second():
    return two_rings("guard_two_rings_few_second", 1)


def guard_builder(name):
    return lambda: guard_case(name, **GUARD[name])


for name in GUARD:
    CASES[name] = guard_builder(name)


# shields

SIGNAL_LENGTH = 20.0
SIGNAL_WIDTH = 0.5
SHIELD_GAP = 0.5
SHIELD_WIDTH = 1.0


def shield_case(name, side_gap=False, plane_gap=False, cover_gap=False, cover=True, foreign=False, between=False,
                net="SIG", ground="VSS", upper_gap=SHIELD_GAP, width=SIGNAL_WIDTH):
    """A Metal3 line between Metal3 ground lines, over a Metal1 ground plane and under a Metal4 cover;
    gaps cut 1 um from the middle."""
    drawing = Drawing(name)
    middle = SIGNAL_LENGTH / 2
    cut = (middle - 0.5, middle + 0.5)
    drawing.box("Metal3", 0.0, 0.0, SIGNAL_LENGTH, width)
    drawing.label("Metal3", "SIG", middle, width / 2)

    # draw the side shields, the upper one cut or on another net
    low = -SHIELD_GAP - SHIELD_WIDTH, -SHIELD_GAP
    high = width + upper_gap, width + upper_gap + SHIELD_WIDTH
    drawing.box("Metal3", 0.0, low[0], SIGNAL_LENGTH, low[1])
    drawing.label("Metal3", "VSS", 1.0, sum(low) / 2)
    upper = [(0.0, cut[0]), (cut[1], SIGNAL_LENGTH)] if side_gap else [(0.0, SIGNAL_LENGTH)]
    for left, right in upper:
        drawing.box("Metal3", left, high[0], right, high[1])
        drawing.label("Metal3", "OTHER" if foreign else "VSS", left + 1.0, sum(high) / 2)

    # put a foreign line between the signal and the upper shield
    if between:
        drawing.box("Metal3", 0.0, width + 0.21, SIGNAL_LENGTH, width + 0.41)
        drawing.label("Metal3", "OTHER", 1.0, width + 0.31)

    # draw the plane two layers below and the cover one layer above
    plane = [(-1.0, cut[0]), (cut[1], SIGNAL_LENGTH + 1.0)] if plane_gap else [(-1.0, SIGNAL_LENGTH + 1.0)]
    for left, right in plane:
        drawing.box("Metal1", left, low[0] - 1.0, right, high[1] + 1.0)
        drawing.label("Metal1", "VSS", left + 0.5, 0.0)
    if cover:
        lid = [(-1.0, cut[0]), (cut[1], SIGNAL_LENGTH + 1.0)] if cover_gap else [(-1.0, SIGNAL_LENGTH + 1.0)]
        for left, right in lid:
            drawing.box("Metal4", left, low[0] - 1.0, right, high[1] + 1.0)
            drawing.label("Metal4", "VSS", left + 0.5, 0.0)
    drawing.lists = {"shielded": [{"net": net, "layer": "Metal3", "ground": ground, "cover": "Metal4"}]}
    return drawing


SHIELD = {
    "shield_complete": dict(),
    "shield_side_gap": dict(side_gap=True),
    "shield_plane_gap": dict(plane_gap=True),
    "shield_cover_gap": dict(cover_gap=True),
    "shield_no_cover": dict(cover=False),
    "shield_foreign_side": dict(foreign=True),
    "shield_foreign_between": dict(between=True),
    # the upper shield at the check's reach, 2 um, and just beyond it
    "shield_side_at_reach": dict(upper_gap=2.0),
    "shield_side_beyond_reach": dict(upper_gap=2.01),
    # a 3 um line reaches as far as its width, past the 2 um reach
    "shield_wide_at_reach": dict(width=3.0, upper_gap=3.0),
    "shield_wide_beyond_reach": dict(width=3.0, upper_gap=3.01),
    "shield_missing_net": dict(net="NOPE"),
    "shield_missing_ground": dict(ground="GND"),
}


def shield_builder(name):
    return lambda: shield_case(name, **SHIELD[name])


for name in SHIELD:
    CASES[name] = shield_builder(name)


def write(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in CASES.items():
        drawing = build()
        assert drawing.top.name == name, (drawing.top.name, name)
        drawing.write(folder)
        print(f"make_check_cases: {name}", flush=True)
    return list(CASES)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_check_cases.py FOLDER")
    write(sys.argv[1])

"""Shields: ground beside, below and above listed nets"""

import klayout.db as db

from . import rules
from .report import CheckError, Result, Violation


def line_width(region):
    """Narrowest width of the line, from the inside distances between its own edges."""
    box = region.bbox()
    reach = max(box.width(), box.height()) + 1
    found = region.width_check(reach, False, db.Region.Projection)
    return min((pair.distance() for pair in found.each()), default=0)


def facing(signal, shield, others, reach):
    """The parts of the signal's edges that face the shield at most reach away, with no other metal between."""
    found = signal.separation_check(shield + others, reach + 1, False, db.Region.Projection, None, None, None, True)
    shield_edges = shield.edges()
    covered = db.Edges()
    for pair in found.each():
        if not (db.Edges([pair.second]) & shield_edges).is_empty():
            covered.insert(pair.first)
    return covered.merged()


def check_entry(cell, entry):
    label, metal, ground, cover_metal = entry["net"], entry["layer"], entry["ground"], entry["cover"]
    name = f"{label} on {metal}"
    signal_nets = cell.nets(label)
    if not signal_nets:
        raise CheckError(f"{cell.name}: no net labelled {label!r} in the layout")
    ground_nets = cell.nets(ground)
    if not ground_nets:
        raise CheckError(f"{cell.name}: no ground net labelled {ground!r} in the layout")
    level = rules.METALS.index(metal)
    if level < rules.SHIELD_PLANE_DEPTH:
        raise CheckError(f"{cell.name}: {metal} has no metal {rules.SHIELD_PLANE_DEPTH} layers below it for a ground plane")
    plane_metal = rules.METALS[level - rules.SHIELD_PLANE_DEPTH]
    signal = cell.net_region(signal_nets, metal)
    if signal.is_empty():
        raise CheckError(f"{cell.name}: net {label!r} has no {metal}")

    shield = cell.net_region(ground_nets, metal)
    plane = cell.net_region(ground_nets, plane_metal)
    cover = cell.net_region(ground_nets, cover_metal)
    others = cell.region(metal) - signal - shield
    violations = []

    # find ground beside every side, taking the edges no longer than the line's width as its ends
    width = line_width(signal)
    reach = max(cell.to_dbu(rules.SHIELD_REACH_UM), width)
    edges = signal.edges().with_length(width + 1, None, False)
    open_sides = (edges - facing(signal, shield, others, reach)).merged()
    for piece in open_sides.each():
        x, y = cell.centre(piece.bbox())
        violations.append(Violation("shield", x, y, f"{name}: {cell.um(piece.length()):.3f} um of its side without "
                                                    f"{ground} on {metal} within {cell.um(reach):.3f} um"))

    # find the ground plane under and the cover over the whole line
    bare = {}
    for kind, where, region in (("plane", plane_metal, plane), ("cover", cover_metal, cover)):
        bare[kind] = (signal - region).merged()
        for piece in bare[kind].each():
            x, y = cell.centre(piece.bbox())
            box = piece.bbox()
            violations.append(Violation("shield", x, y, f"{name}: {cell.um(box.width()):.3f} x {cell.um(box.height()):.3f} um "
                                                        f"of it without a {ground} {kind} on {where}"))

    length = cell.um(edges.length())
    missing = cell.um(open_sides.length())
    summary = (f"{length:.3f} um of sides, {missing:.3f} um without {ground} beside, "
               f"{cell.um(bare['plane'].area() * cell.dbu):.3f} um2 without a {ground} plane on {plane_metal}, "
               f"{cell.um(bare['cover'].area() * cell.dbu):.3f} um2 without a {ground} cover on {cover_metal}")
    return Result("shield", summary, name, worst=missing, violations=violations)


def check(cell, shielded):
    if not shielded:
        return [Result("shield", "nothing listed")]
    return [check_entry(cell, entry) for entry in shielded]

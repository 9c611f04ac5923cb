"""Guard rings: listed devices inside closed tie rings"""

import klayout.db as db

from .report import CheckError, Result, Violation

# closings tried, in um, to find where an open ring is broken; a wider break is reported as no ring
GAP_SEARCH_UM = (0.01, 0.05, 0.1)
MARGIN_UM = 1.0
SIDES = ("left", "bottom", "right", "top")


def devices(cell, prefix):
    """(cell index, cell name, core box in the top cell) of every instance whose cell name starts with prefix.

    The core is the device's Activ, or its whole cell where it has none, because a PCell's outline
    can reach over the ring that guards it (an NWell or implant border)."""
    found = []
    activ = cell.layer_index("Activ")
    instances = db.RecursiveInstanceIterator(cell.layout, cell.top)
    for _ in instances.each():
        child = instances.inst_cell()
        if child.name.startswith(prefix):
            core = child.bbox(activ) if activ is not None else db.Box()
            if core.empty():
                core = child.bbox()
            found.append((child.cell_index(), child.name, (instances.trans() * instances.inst_trans()) * core))
    return found


def ring_layers(cell, kind, skip):
    """The ring's own layers, drawn outside the guarded devices, and the tie that they make."""
    activ = cell.region("Activ", skip)
    if kind == "ptap":
        implant = ("pSD", cell.region("pSD", skip))
        tie = (activ & implant[1]) - cell.region("NWell") - cell.region("PWell.block")
    else:
        implant = ("NWell", cell.region("NWell", skip))
        tie = (activ & implant[1]) - cell.region("pSD") - cell.region("nSD.block")
    return {"Activ": activ, implant[0]: implant[1], "Metal1": cell.region("Metal1", skip), f"{kind} Activ": tie.merged()}


def enclosed(cell, region, area):
    """Whether the region closes around the area, so that no path from outside reaches it without crossing the region."""
    margin = cell.to_dbu(MARGIN_UM)
    outline = (cell.extent() + area.bbox()).enlarged(margin, margin)
    frame = db.Region(outline) - db.Region(outline.enlarged(-margin // 2, -margin // 2))
    outside = (db.Region(outline) - region).merged().interacting(frame)
    return (outside & area).is_empty()


def ring_around(region, box):
    """The innermost polygon of the region with a hole around the box centre, and that hole."""
    centre = box.center()
    around = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if inner.inside(centre):
                around.append((polygon.bbox().area(), polygon, inner))
    if not around:
        return None, None
    _, polygon, inner = min(around, key=lambda found: found[0])
    return polygon, inner


def inside_tie(cell, tie, box):
    """The tie ring around the box, the hole that holds the box, and whether the tie closes without help.

    A tie broken by no more than the gap search's widest closing is closed up to find its hole.
    Returns None for the ring and hole where no hole holds the whole box."""
    for size_um in (0.0,) + GAP_SEARCH_UM:
        size = cell.to_dbu(size_um)
        closed = tie.sized(size).sized(-size).merged() if size else tie
        ring, hole = ring_around(closed, box)
        if hole is not None and (db.Region(box) - db.Region(hole)).is_empty():
            return ring, hole, size == 0
    return None, None, False


def gap(cell, region, box, inside):
    """Where a ring is broken: the largest piece that the smallest closing able to shut it around the inside fills in."""
    for size_um in GAP_SEARCH_UM:
        size = cell.to_dbu(size_um)
        closed = region.sized(size).sized(-size).merged()
        if enclosed(cell, closed, inside):
            ring, _ = ring_around(closed, box)
            filled = closed - region
            if ring is not None:
                filled &= db.Region(ring)
            pieces = sorted(filled.each(), key=lambda piece: -piece.area())
            if pieces:
                return pieces[0].bbox(), size_um
    return None, None


def contacts(cell, ring, hole, skip):
    """Contacts under Metal1 along each side of the ring, corners left out: (count, side box) for left, bottom, right and top."""
    cuts = cell.region("Cont", skip) & db.Region(ring) & cell.region("Metal1", skip)
    outer, inner = ring.bbox(), hole.bbox()
    sides = [
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
        db.Box(inner.left, inner.top, inner.right, outer.top),
    ]
    return [(cuts.interacting(db.Region(side)).count(), side) for side in sides]


def judge(cell, layers, kind, name, box, skip):
    """The violation of one device, or None, and the fewest contacts on a side of its ring."""
    x, y = cell.centre(box)
    where = f"{name} at ({x:.3f}, {y:.3f})"

    # find the inside of the tie ring, because a layer that only covers the device closes no ring
    tie = f"{kind} Activ"
    ring, hole, tie_closed = inside_tie(cell, layers[tie], box)
    inside = db.Region(hole) if hole is not None else db.Region(box)

    # check that every layer of the ring closes around that inside
    open_layers = [layer for layer, region in layers.items()
                   if not (tie_closed if layer == tie else enclosed(cell, region, inside))]
    if open_layers:
        breaks = []
        for layer in open_layers:
            place, size = gap(cell, layers[layer], box, inside)
            if place is not None:
                breaks.append((cell.centre(place), layer, size))
        if not breaks:
            return Violation("guard", x, y, f"{where}: no closed {kind} ring on {', '.join(open_layers)}"), None
        (gap_x, gap_y), layer, size = breaks[0]
        return Violation("guard", gap_x, gap_y, f"{where}: {kind} ring open on {', '.join(open_layers)}, "
                                                f"a break below {2 * size:.2f} um on {layer} here"), None

    # count the contacts on each side of the tie ring
    counts = contacts(cell, ring, hole, skip)
    bare = [(side, place) for side, (count, place) in zip(SIDES, counts) if count == 0]
    fewest = min(count for count, _ in counts)
    if bare:
        side_x, side_y = cell.centre(bare[0][1])
        return Violation("guard", side_x, side_y, f"{where}: no contact under Metal1 on the "
                                                  f"{' and '.join(side for side, _ in bare)} side of its {kind} ring"), fewest
    return None, fewest


def check_entry(cell, entry, skip):
    prefix, kind = entry["devices"], entry["ring"]
    found = devices(cell, prefix)
    if not found:
        raise CheckError(f"{cell.name}: no device cell starting with {prefix!r} in the layout")
    layers = ring_layers(cell, kind, skip)
    violations = []
    least = None
    for _, name, box in found:
        violation, fewest = judge(cell, layers, kind, name, box, skip)
        if violation is not None:
            violations.append(violation)
        if fewest is not None:
            least = fewest if least is None else min(least, fewest)

    plural = "s" if len(found) != 1 else ""
    if violations:
        summary = f"{len(found)} device{plural}, {len(violations)} not in a closed {kind} ring with contacts on every side"
    else:
        summary = f"{len(found)} device{plural} in a {kind} ring closed on {', '.join(layers)}"
    if least is not None:
        summary += f", at least {least} contacts a side"
    return Result("guard", summary, prefix, violations=violations)


def check(cell, guarded):
    if not guarded:
        return [Result("guard", "nothing listed")]
    # leave every listed device out of the ring layers, so that a device's own ring does not count
    skip = set()
    for entry in guarded:
        skip.update(index for index, _, _ in devices(cell, entry["devices"]))
    return [check_entry(cell, entry, skip) for entry in guarded]

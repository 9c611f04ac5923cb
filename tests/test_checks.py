"""Own layout checks on small cases and on the built cells"""

import math
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import numpy
import pytest

from acaprim import sizes
from acaprim.checks import CheckError, check_file, latchup

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAKER = ROOT / "tests/cases/make_check_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Every case written by make_check_cases.py into a fresh folder."""
    folder = tmp_path_factory.mktemp("check_cases")
    done = subprocess.run([sys.executable, str(MAKER), str(folder)], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"make_check_cases.py failed:\n{done.stdout}\n{done.stderr}")
    print(f"wrote {len(list(folder.glob('*.gds')))} check cases into {folder}")
    return folder


def run(cases, name):
    _, results = check_file(cases / f"{name}.gds", cases)
    for result in results:
        if not result.idle:
            print(result.line(name))
        for violation in result.violations:
            print(violation.line(name))
    return results


def select(results, check, subject=None):
    found = [result for result in results if result.check == check and (subject is None or result.subject == subject)]
    assert len(found) == 1, f"expected one {check} {subject or ''} result, got {len(found)}"
    return found[0]


def count(results):
    return sum(len(result.violations) for result in results)


def command(*arguments):
    done = subprocess.run([sys.executable, "-m", "acaprim.checks", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


# LU.b

LATCHUP = {
    "lu_straight_19p99": (0, 19.99),
    "lu_straight_20p01": (1, 20.01),
    "lu_diagonal_19p99": (0, 19.99),
    "lu_diagonal_20p01": (1, 20.01),
    "lu_between_ties": (0, 15.0),
    "lu_in_nwell": (0, 0.0),
    "lu_uncontacted_tie": (1, math.inf),
    "lu_in_pwell_block": (0, 0.0),
    "lu_under_nsd_block": (0, 0.0),
    "lu_tie_in_pwell_block": (1, math.inf),
}


@pytest.mark.parametrize("name", LATCHUP)
def test_latchup_limit(cases, name):
    violations, farthest = LATCHUP[name]
    print(f"{name}: expect {violations} LU.b violations, farthest {farthest} um")
    results = run(cases, name)
    result = select(results, "lu_b")
    assert len(result.violations) == violations
    assert count(results) == violations
    assert result.worst == pytest.approx(farthest, abs=0.0005)


def test_latchup_worst_in_both_orders(cases):
    for name in ("lu_worst_left", "lu_worst_right"):
        print(f"{name}: N+ at 21.0 and 20.5 um from one tie")
        result = select(run(cases, name), "lu_b")
        assert result.worst == pytest.approx(21.0, abs=0.0005)
        assert sorted(round(float(violation.text.split()[2]), 3) for violation in result.violations) == [20.5, 21.0]


def test_latchup_search_against_sampling():
    """The trapezoid search against a dense grid on an L-shaped N+ region between two ties."""
    region = db.Region(db.Polygon([db.Point(*point) for point in
                                   [(0, 0), (0, 9000), (3000, 9000), (3000, 2500), (11000, 2500), (11000, 0)]]))
    ties = db.Region(db.Box(-2000, -1500, -1000, 500)) + db.Region(db.Box(14000, 6000, 15000, 7000))
    edges = latchup._edge_array(ties)
    polygon = next(region.each())
    found, point = latchup.farthest_point(polygon, edges)
    grid = numpy.array([(x, y) for x in range(0, 11001, 25) for y in range(0, 9001, 25)
                        if polygon.inside(db.Point(x, y))], dtype=float)
    sampled = latchup._distances(grid, edges).min(axis=1).max()
    print(f"search {found:.2f} nm at {point}, grid {sampled:.2f} nm")
    assert sampled - 0.1 <= found <= sampled + 25 * math.sqrt(2) / 2 + 0.1


# wide-metal spacing

SPACING = [("m1e", "M1.e Metal1", 0.22)]
SPACING += [(f"mne_{metal}", f"Mn.e {metal.capitalize()}", 0.24) for metal in ("metal2", "metal3", "metal4", "metal5")]
SPACING += [("wide10_metal1", "M1.f Metal1", 0.6)]
SPACING += [(f"wide10_{metal}", f"Mn.f {metal.capitalize()}", 0.6) for metal in ("metal2", "metal3", "metal4", "metal5")]
SPACING += [("tm2br", "TM2.bR TopMetal2", 5.0)]


@pytest.mark.parametrize("prefix, subject, space", SPACING, ids=[prefix for prefix, _, _ in SPACING])
def test_spacing_limits(cases, prefix, subject, space):
    # check just below the space over a run just above the limit
    print(f"{prefix}: {subject} at {space - 0.001:.3f} um over a long run")
    results = run(cases, f"{prefix}_space_below")
    result = select(results, "wide_space", subject)
    assert len(result.violations) == 1 and count(results) == 1
    assert result.worst == pytest.approx(space - 0.001, abs=1e-6)

    # check exactly on the space, which passes as in the kit
    print(f"{prefix}: {subject} at exactly {space} um")
    results = run(cases, f"{prefix}_space_at")
    assert count(results) == 0
    assert select(results, "wide_space", subject).worst == pytest.approx(space, abs=1e-6)

    # check just above the space
    print(f"{prefix}: {subject} at {space + 0.001:.3f} um")
    results = run(cases, f"{prefix}_space_above")
    assert count(results) == 0
    assert select(results, "wide_space", subject).worst == pytest.approx(space + 0.001, abs=1e-6)

    # check a run exactly as long as the rule's, which is not yet longer than it
    print(f"{prefix}: {subject} at {space - 0.001:.3f} um over a run exactly on the limit")
    results = run(cases, f"{prefix}_run_at")
    assert count(results) == 0
    assert select(results, "wide_space", subject).worst is None

    # check a run just too short
    print(f"{prefix}: {subject} at {space - 0.001:.3f} um over a short run")
    results = run(cases, f"{prefix}_short_run")
    assert count(results) == 0
    assert select(results, "wide_space", subject).worst is None

    # check lines just too narrow for the rule
    print(f"{prefix}: lines too narrow for {subject}")
    results = run(cases, f"{prefix}_narrow")
    assert count(results) == 0
    assert select(results, "wide_space", subject).idle


def test_spacing_worst_in_both_orders(cases):
    for name in ("m1e_worst_left", "m1e_worst_right"):
        print(f"{name}: neighbours at 0.20 and 0.21 um")
        result = select(run(cases, name), "wide_space", "M1.e Metal1")
        assert result.worst == pytest.approx(0.2, abs=1e-6)
        assert len(result.violations) == 2
        assert result.violations[0].text.startswith("0.200 um")


# guard rings

GUARD = {
    "guard_ptap_closed": None,
    "guard_ptap_gap_activ": "ptap ring open on Activ, ptap Activ, a break below 0.02 um on Activ",
    "guard_ptap_gap_psd": "ptap ring open on pSD, ptap Activ, a break below 0.02 um on pSD",
    "guard_ptap_gap_metal1": "ptap ring open on Metal1, a break below 0.02 um on Metal1",
    "guard_ptap_no_ring": "no closed ptap ring on Activ, pSD, Metal1, ptap Activ",
    "guard_ptap_no_top_contacts": "no contact under Metal1 on the top side",
    "guard_ntap_closed": None,
    "guard_ntap_gap_activ": "ntap ring open on Activ, ntap Activ, a break below 0.02 um on Activ",
    "guard_ntap_gap_nwell": "ntap ring open on NWell, ntap Activ, a break below 0.02 um on NWell",
    "guard_ntap_gap_metal1": "ntap ring open on Metal1, a break below 0.02 um on Metal1",
    # Metal1 over the device closes no ring, unless it joins the ring across the gap
    "guard_ptap_metal1_over_device": None,
    "guard_ptap_gap_metal1_over_device": "ptap ring open on Metal1, a break below 0.02 um on Metal1",
    "guard_ptap_gap_metal1_strap": "ptap ring open on Metal1, a break below 0.02 um on Metal1",
    "guard_ptap_gap_metal1_bridged": None,
    "guard_ptap_top_contacts_bare": "no contact under Metal1 on the top side",
}


@pytest.mark.parametrize("name", GUARD)
def test_guard_ring(cases, name):
    expected = GUARD[name]
    print(f"{name}: expect {expected or 'a closed ring with contacts on every side'}")
    result = select(run(cases, name), "guard")
    if expected is None:
        assert result.violations == []
        return
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert expected in violation.text
    if "break" in expected:
        assert (violation.x, violation.y) == pytest.approx((3.3, 1.005), abs=0.001)


@pytest.mark.parametrize("name, fewest", [
    ("guard_ptap_closed", 9),
    ("guard_ptap_few_left", 2),
    ("guard_ptap_few_top", 2),
    ("guard_two_rings_few_first", 2),
    ("guard_two_rings_few_second", 2),
])
def test_guard_fewest_contacts(cases, name, fewest):
    print(f"{name}: expect at least {fewest} contacts a side")
    result = select(run(cases, name), "guard")
    assert result.violations == []
    assert result.summary.endswith(f", at least {fewest} contacts a side")


# shields

SHIELD = {
    "shield_complete": (0, 0.0),
    "shield_side_gap": (1, 1.0),
    "shield_plane_gap": (1, 0.0),
    "shield_cover_gap": (1, 0.0),
    "shield_no_cover": (1, 0.0),
    "shield_foreign_side": (1, 20.0),
    "shield_foreign_between": (1, 20.0),
    "shield_side_at_reach": (0, 0.0),
    "shield_side_beyond_reach": (1, 20.0),
    "shield_wide_at_reach": (0, 0.0),
    "shield_wide_beyond_reach": (1, 20.0),
}


@pytest.mark.parametrize("name", SHIELD)
def test_shield(cases, name):
    violations, missing = SHIELD[name]
    print(f"{name}: expect {violations} violations, {missing} um of side without ground")
    result = select(run(cases, name), "shield")
    assert len(result.violations) == violations
    assert result.worst == pytest.approx(missing, abs=1e-6)
    if name in ("shield_plane_gap", "shield_cover_gap"):
        kind, metal = ("plane", "Metal1") if name == "shield_plane_gap" else ("cover", "Metal4")
        assert (result.violations[0].x, result.violations[0].y) == pytest.approx((10.0, 0.25))
        assert f"1.000 x 0.500 um of it without a VSS {kind} on {metal}" in result.violations[0].text
    if name == "shield_no_cover":
        assert "20.000 x 0.500 um of it without a VSS cover on Metal4" in result.violations[0].text


# inputs that cannot be judged

@pytest.mark.parametrize("name, words", [
    ("guard_missing_prefix", "'pmosHV'"),
    ("shield_missing_net", "'NOPE'"),
    ("shield_missing_ground", "'GND'"),
])
def test_list_names_what_is_not_there(cases, name, words):
    print(f"{name}: the list names {words}")
    with pytest.raises(CheckError, match=words):
        check_file(cases / f"{name}.gds", cases)
    done = command("--lists", cases, cases / f"{name}.gds")
    assert done.returncode == 2
    assert f"{name}: NOT CHECKED" in done.stdout


def test_missing_gds(cases, tmp_path):
    print("a GDS that does not exist")
    done = command("--lists", cases, tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stdout


def test_garbled_gds(cases, tmp_path):
    print("random bytes and a truncated GDS")
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 8)
    whole = (cases / "lu_straight_19p99.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    for path in (noise, truncated):
        done = command("--lists", cases, path)
        assert done.returncode == 2
        assert "not a readable layout" in done.stdout


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ('{"guarded": [', "not JSON"),
    ('[]', "expected an object"),
    ('{"guarded": [{"devices": "nmos"}]}', "exactly the keys"),
    ('{"guarded": [{"devices": "nmos", "ring": "nokit"}]}', "is not one of"),
    ('{"shielded": [{"net": "SIG", "layer": "Metal9", "ground": "VSS", "cover": "Metal4"}]}', "is not one of"),
    ('{"shielded": [{"net": "SIG", "layer": "Metal3", "ground": "VSS"}]}', "exactly the keys"),
    ('{"shielded": [{"net": "SIG", "layer": "Metal3", "ground": "VSS", "cover": "Metal7"}]}', "is not one of"),
    ('{"shielded": [{"net": "SIG", "layer": "Metal3", "ground": "VSS", "cover": "Metal3"}]}', "does not lie above"),
    ('{"guard": []}', "unknown keys"),
], ids=["missing", "garbled", "not_an_object", "missing_key", "bad_ring", "bad_layer", "no_cover_key", "bad_cover", "cover_not_above", "unknown_key"])
def test_bad_list(cases, tmp_path, text, words):
    print(f"list {text!r}")
    shutil.copy(cases / "guard_ptap_closed.gds", tmp_path)
    if text is not None:
        (tmp_path / "guard_ptap_closed.json").write_text(text)
    with pytest.raises(CheckError, match=words):
        check_file(tmp_path / "guard_ptap_closed.gds", tmp_path)
    done = command("--lists", tmp_path, tmp_path / "guard_ptap_closed.gds")
    assert done.returncode == 2


def test_command_verdicts(cases):
    print("a clean case, then a clean case with one that violates")
    assert command("--lists", cases, cases / "lu_straight_19p99.gds").returncode == 0
    done = command("--lists", cases, cases / "lu_straight_19p99.gds", cases / "lu_straight_20p01.gds")
    assert done.returncode == 1
    assert "lu_straight_20p01: VIOLATION LU.b at (20.010, -0.500) um" in done.stdout
    assert "checks: 2 cells, 1 passed, 1 failed, 0 could not be checked" in done.stdout


def test_command_error_wins(cases, tmp_path):
    print("a cell that violates, then one that is missing")
    done = command("--lists", cases, cases / "lu_straight_20p01.gds", tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "checks: 2 cells, 0 passed, 1 failed, 1 could not be checked" in done.stdout

    print("a cell that violates and has no list")
    shutil.copy(cases / "lu_straight_20p01.gds", tmp_path)
    done = command("--lists", tmp_path, tmp_path / "lu_straight_20p01.gds")
    assert done.returncode == 2
    assert "lu_straight_20p01: VIOLATION LU.b" in done.stdout
    assert "lu_straight_20p01: NOT CHECKED, 1 error, 1 violation" in done.stdout


# the built cells

@pytest.mark.parametrize("name", sizes.cells())
def test_built_cell(built, name):
    print(f"{name}: own checks on the built cell")
    _, results = check_file(built / "gds" / f"{name}.gds", built / "checks")
    for result in results:
        if not result.idle:
            print(result.line(name))
        for violation in result.violations:
            print(violation.line(name))
    assert count(results) == 0

"""rppd resistance from the generator against ngspice and the bench's figure"""

import os
import subprocess
import sys
import tomllib

import pytest

from acaprim import bench, sizes, tech
from acaprim.layout import rppd_array
from conftest import ROOT, build_cells, kit_environment, ngspice

sys.path.insert(0, str(ROOT / "benches" / "primitives"))
import rppd_value  # noqa: E402

CASES = ROOT / "tests" / "cases"


def segment_deck(width, length, postsim):
    """One segment on the kit's card; an extracted one gets Magic's cut resistance at each head."""
    cuts = tech.RPPD_CUT_OHM / tech.rppd_head_cuts(width)
    if postsim:
        ends = [f"XR1 h1 h2 0 rppd w={width}u l={length}u b=0 postsim=1", f"RC1 a h1 {cuts}", f"RC2 h2 0 {cuts}"]
    else:
        ends = [f"XR1 a 0 0 rppd w={width}u l={length}u b=0"]
    return "\n".join([
        "rppd segment against the model card",
        ".lib cornerRES.lib res_typ",
        *ends,
        "V1 a 0 0.05",
        ".control", "op", "let ohms = 0.05/(-i(V1))", "print ohms", ".endc", ".end", ""])


def test_segment_against_kit_model(tmp_path, spiceinit):
    """One 2 x 10 um segment, by the generator's formula and by the kit's model card."""
    simulated = bench.one(bench.printed(ngspice(segment_deck(2.0, 10.0, False), tmp_path, spiceinit)), "ohms")
    computed = tech.rppd_segment_ohm(2.0, 10.0)
    print(f"2 x 10 um rppd: {computed:.2f} ohm computed, {simulated:.2f} ohm simulated")
    assert abs(computed - simulated) / simulated < 0.01


@pytest.mark.parametrize("width", [0.5, 1.0, 2.0, 4.0])
def test_extracted_segment_against_kit_model(tmp_path, spiceinit, width):
    """A 1 um segment with postsim=1 and one resistor for each head's cuts, as Magic writes it."""
    simulated = bench.one(bench.printed(ngspice(segment_deck(width, 1.0, True), tmp_path, spiceinit)), "ohms")
    computed = tech.rppd_segment_extracted_ohm(width, 1.0)
    print(f"{width} x 1 um rppd after extraction: {computed:.3f} ohm computed, {simulated:.3f} ohm simulated")
    assert computed == pytest.approx(simulated, rel=1e-3)


def test_heads_of_both_views():
    # 70 ohm a head in the schematic; 61 ohm after postsim plus one 15 ohm cut
    print("0.5 um head: schematic, extracted and the mean that the length is sized to")
    assert tech.rppd_head_ohm(0.5, extracted=False) == pytest.approx(70.0)
    assert tech.rppd_head_ohm(0.5, extracted=True) == pytest.approx(76.0)
    assert tech.rppd_segment_sized_ohm(0.5, 0.0) == pytest.approx(146.0)
    assert tech.rppd_segment_extracted_ohm(0.5, 1.0) - tech.rppd_segment_ohm(0.5, 1.0) == pytest.approx(12.0)


def test_array_sums_segments():
    series = rppd_array.typical_ohms(1.0, 5.0, 4, "series")
    parallel = rppd_array.typical_ohms(1.0, 5.0, 4, "parallel")
    one = tech.rppd_segment_extracted_ohm(1.0, 5.0)
    print(f"segment {one:.2f} ohm, four in series {series:.2f}, four in parallel {parallel:.2f}")
    assert series == pytest.approx(4 * one) and parallel == pytest.approx(one / 4)


def test_length_meets_asked_value():
    for width, ohms in ((0.5, 410.0), (2.0, 155.0), (1.0, 3125.0), (4.0, 400.0)):
        length = tech.rppd_segment_length(width, ohms)
        mean = tech.rppd_segment_sized_ohm(width, length)
        views = (tech.rppd_segment_ohm(width, length), tech.rppd_segment_extracted_ohm(width, length))
        # the length is rounded to the 5 nm grid, so the mean may miss by half a grid step
        step = tech.GRID_UM * tech.RPPD_SHEET_OHM / (width + tech.RPPD_WIDTH_BIAS_UM)
        print(f"w {width} um, {ohms} ohm asked: l {length:.3f} um gives {mean:.2f} ohm, "
              f"{views[0]:.2f} in the schematic and {views[1]:.2f} extracted")
        assert abs(mean - ohms) <= step / 2 + 1e-9
        assert views[0] < mean < views[1]


@pytest.mark.parametrize("name", list(sizes.RPPD_ARRAYS))
def test_schematic_view_of_each_size(tmp_path, spiceinit, name):
    """Each size's schematic on the kit's card, against the generator's figure and the asked value."""
    circuit, length, _ = rppd_array.schematic(name, **sizes.RPPD_ARRAYS[name])
    (tmp_path / "cell.spice").write_text(circuit.text())
    deck = "\n".join([
        f"{name} schematic on the kit's card",
        ".lib cornerRES.lib res_typ", f'.include "{tmp_path / "cell.spice"}"',
        f"X1 a 0 0 {name}", "V1 a 0 0.1",
        ".control", "op", "let ohms = 0.1/(-i(V1))", "print ohms", ".endc", ".end", ""])
    simulated = bench.one(bench.printed(ngspice(deck, tmp_path, spiceinit)), "ohms")
    parameters = {"dummies": 1, "connection": "series"} | sizes.RPPD_ARRAYS[name]
    computed = rppd_array.typical_ohms(parameters["width"], length, parameters["segments"], parameters["connection"], extracted=False)
    asked = parameters["ohms"]
    print(f"{name}: l {length} um, {simulated:.2f} ohm simulated, {computed:.2f} ohm computed, {asked:g} ohm asked")
    assert simulated == pytest.approx(computed, rel=1e-3)
    assert rppd_value.error_pct(simulated, asked) <= 2.0


def test_head_cuts():
    # contact bar of w - 0.14 um, 0.16 um cuts on a 0.34 um pitch
    assert [tech.rppd_head_cuts(width) for width in (0.5, 1.0, 2.0, 4.0)] == [1, 3, 6, 11]


def test_error_figure():
    print("error figure: 2 % either side, and a bad asked value")
    assert rppd_value.error_pct(102.0, 100.0) == pytest.approx(2.0)
    assert rppd_value.error_pct(98.0, 100.0) == pytest.approx(2.0)
    assert rppd_value.error_pct(102.01, 100.0) > 2.0 > rppd_value.error_pct(101.99, 100.0)
    for asked in (0.0, -100.0, float("nan")):
        with pytest.raises(bench.BenchError):
            rppd_value.error_pct(100.0, asked)


@pytest.mark.parametrize("extracted, schematic, worst, view", [
    (101.0, 98.5, 1.5, "schematic"),
    (98.5, 101.0, 1.5, "extracted"),
    (102.01, 99.0, 2.01, "extracted"),
    (99.0, 97.99, 2.01, "schematic"),
])
def test_worst_of_both_views(extracted, schematic, worst, view):
    print(f"extracted {extracted}, schematic {schematic} against 100 ohm: {worst} % from the {view} view")
    error, found = rppd_value.worst_error({"extracted": extracted, "schematic": schematic}, 100.0)
    assert error == pytest.approx(worst) and found == view


def test_worst_needs_both_views():
    print("worst error with one view missing")
    for measured in ({"extracted": 100.0}, {"schematic": 100.0}, {}):
        with pytest.raises(bench.BenchError):
            rppd_value.worst_error(measured, 100.0)


def ideal_views(folder, extracted, schematic):
    """Both views of rppd_410r_w0p5 as plain resistors, in the files that measure reads."""
    (folder / "spice").mkdir()
    (folder / "header.spice").write_text("* no models: the cells below hold plain resistors\n")
    (folder / "cells.spice").write_text(f".subckt rppd_410r_w0p5 A B VSS\nR1 A B {extracted}\n.ends\n")
    (folder / "spice" / "rppd_410r_w0p5.spice").write_text(f".subckt rppd_410r_w0p5 A B VSS\nR1 A B {schematic}\n.ends\n")
    return {"dir": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice"}


@pytest.mark.parametrize("extracted, schematic, view", [(418.3, 405.0, "extracted"), (405.0, 418.3, "schematic")])
def test_measure_takes_the_worse_view(tmp_path, spiceinit, extracted, schematic, view):
    """Plain resistors 2.02 % and 1.22 % from 410 ohm, each way round."""
    files = ideal_views(tmp_path, extracted, schematic)
    [(name, measured, asked, error, found)] = rppd_value.measure(files, tmp_path / "spice", spiceinit)
    assert measured == pytest.approx({"extracted": extracted, "schematic": schematic})
    assert found == view and error == pytest.approx(100 * 8.3 / 410) and error > 2.0


def test_missing_schematic_fails(tmp_path, spiceinit):
    print("rppd bench with no schematic of the cell")
    files = ideal_views(tmp_path, 410.0, 410.0)
    (tmp_path / "spice" / "rppd_410r_w0p5.spice").unlink()
    with pytest.raises(bench.BenchError, match="can't be read"):
        rppd_value.measure(files, tmp_path / "spice", spiceinit)


def test_unreadable_schematic_fails(tmp_path, spiceinit):
    print("rppd bench with a folder, binary bytes, another cell and a bad device in place of the schematic")
    files = ideal_views(tmp_path, 410.0, 410.0)
    schematic = tmp_path / "spice" / "rppd_410r_w0p5.spice"
    schematic.unlink()
    schematic.mkdir()
    with pytest.raises(bench.BenchError, match="can't be read"):
        rppd_value.measure(files, tmp_path / "spice", spiceinit)
    schematic.rmdir()
    schematic.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(bench.BenchError, match="can't be read"):
        rppd_value.measure(files, tmp_path / "spice", spiceinit)
    schematic.write_text(".subckt rppd_nokit A B VSS\nR1 A B 410\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subcircuit rppd_410r_w0p5"):
        rppd_value.measure(files, tmp_path / "spice", spiceinit)
    schematic.write_text(".subckt rppd_410r_w0p5 A B VSS\nXR1 A B VSS rppd_nokit w=1u l=1u\n.ends\n")
    with pytest.raises(bench.BenchError, match="ngspice"):
        rppd_value.measure(files, tmp_path / "spice", spiceinit)


def test_schematic_path_matches_configuration():
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    bench_cells = next(entry["cell"] for entry in configuration["bench"] if entry["name"] == "rppd")
    print(f"signoff reads schematics from {configuration['library']['schematic']}, the bench from {rppd_value.SCHEMATICS}")
    assert configuration["library"]["schematic"] == f"{rppd_value.SCHEMATICS}/{{cell}}.spice"
    assert rppd_value.ROOT == ROOT
    assert sorted(bench_cells) == sorted(sizes.RPPD_ARRAYS)


@pytest.fixture(scope="module")
def extracted_views(tmp_path_factory):
    """Every rppd size built from source and extracted by signoff."""
    out = build_cells(tmp_path_factory.mktemp("rppd"), "rppd_")
    done = subprocess.run(["signoff", "extract", "tests/cases/rppd_views.toml", "-D", f"built={out}", "--to", str(out / "extracted"),
                           "--out", str(out / "signoff"), "-j", "2"], cwd=ROOT, env=kit_environment(), capture_output=True, text=True)
    print(done.stdout.strip())
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{done.stdout}\n{done.stderr}")
    netlist = out / "cells.spice"
    netlist.write_text("".join((out / "extracted" / f"{name}.spice").read_text() for name in sizes.RPPD_ARRAYS))
    (out / "header.spice").write_text(".lib cornerRES.lib res_typ\n")
    return {"dir": out, "header": out / "header.spice", "netlist": netlist}


def test_both_views_of_every_size(extracted_views, spiceinit):
    """Both views within 2 %, each near the generator's own figure for it."""
    rows = rppd_value.measure(extracted_views, extracted_views["dir"] / "spice", spiceinit)
    assert [row[0] for row in rows] == list(sizes.RPPD_ARRAYS)
    for name, measured, asked, error, view in rows:
        parameters = {"dummies": 1, "connection": "series"} | sizes.RPPD_ARRAYS[name]
        length = rppd_array.check(**parameters)
        computed = {view: rppd_array.typical_ohms(parameters["width"], length, parameters["segments"], parameters["connection"],
                                                  extracted=view == "extracted") for view in rppd_value.VIEWS}
        print(f"{name}: computed {computed['extracted']:.2f} ohm extracted and {computed['schematic']:.2f} ohm in the schematic")
        # the extracted arrays add their Metal1 joints, which the formula leaves out
        assert measured["schematic"] == pytest.approx(computed["schematic"], rel=1e-3)
        assert measured["extracted"] == pytest.approx(computed["extracted"], rel=6e-3)
        assert error <= 2.0


def test_bench_without_signoff_fails(tmp_path):
    print("rppd bench run outside signoff")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/primitives/rppd_value.py")], capture_output=True, text=True, env=environment)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def signoff_environment(folder):
    (folder / "header.spice").write_text("* empty\n")
    (folder / "cells.spice").write_text(".subckt rppd_nokit A B VSS\nR1 A B 100\n.ends\n")
    return kit_environment() | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(folder / "cells.spice")}


def test_bench_with_unknown_cell_fails(tmp_path):
    print("rppd bench given a netlist with a cell that has no asked value")
    done = subprocess.run([sys.executable, str(ROOT / "benches/primitives/rppd_value.py")], capture_output=True, text=True,
                          env=signoff_environment(tmp_path), cwd=ROOT)
    assert done.returncode != 0 and "rppd_nokit" in done.stderr


def test_bench_outside_the_root_fails(tmp_path):
    print("rppd bench started outside the project's root")
    done = subprocess.run([sys.executable, str(ROOT / "benches/primitives/rppd_value.py")], capture_output=True, text=True,
                          env=signoff_environment(tmp_path), cwd=tmp_path)
    assert done.returncode != 0 and "project's root" in done.stderr and "r_error_pct" not in done.stdout


def test_printed_values_must_be_single():
    assert bench.one(bench.printed("ohms0 = 1.5e+02\n"), "ohms0") == 150.0
    for text in ("", "ohms0 = 1\nohms0 = 2\n", "ohms0 = nan\n", "ohms0 = 12abc\n"):
        with pytest.raises(bench.BenchError):
            bench.one(bench.printed(text), "ohms0")

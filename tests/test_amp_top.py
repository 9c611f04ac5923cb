"""The amplifier's top cell: ports, the regulator's return, the ring and the own checks"""

import pathlib
import sys
import tempfile

import klayout.db as db
import pytest

from acaprim.amp import amp_layout
from acaprim.layout import base
from conftest import ROOT, Early
from readback import Readback

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import amp_top_cases as cases  # noqa: E402


# The own checks, the kit's DRC and LVS of the whole amplifier, which holds this cell, run in CI on build/
# (make checks and signoff/amplifier_layout.toml), so they are not repeated here.

def ring_faults(layout, top):
    """Layers of the top cell's own ptap ring that do not make one closed loop around every child."""
    faults = []
    children = [instance.dbbox() for instance in top.each_inst()]
    for name in ("Activ", "Metal1", "pSD"):
        loops = [polygon for polygon in db.Region(top.shapes(base.layer(layout, name))).merged().each() if polygon.holes() == 1]
        if len(loops) != 1:
            faults.append(f"{name}: {len(loops)} closed loops, expected one")
            continue
        hole = db.Polygon(list(loops[0].each_point_hole(0))).to_dtype(layout.dbu).bbox()
        outside = [box for box in children if not hole.contains(box.p1) or not hole.contains(box.p2)]
        if outside:
            faults.append(f"{name}: {len(outside)} children reach out of the loop")
    return faults


# the return and ring checks on small cases

@pytest.mark.parametrize("over_um2, good", [(6.0, True), (amp_layout.VSSR_OVER_VSS_UM2 - 0.04, True),
                                            (amp_layout.VSSR_OVER_VSS_UM2 + 0.04, False)])
def test_return_over_ground(tmp_path, over_um2, good):
    print(f"VSSR over {over_um2:g} um2 of VSS metal")
    layout, top = cases.vssr(over_um2=over_um2)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    faults, area = amp_layout.return_faults(path)
    print(f"  {area:.2f} um2, faults {faults}")
    assert area == pytest.approx(over_um2, abs=1e-6)
    assert (faults == []) == good


@pytest.mark.parametrize("fault, message", [("tie", "contacts"), ("joined", "joined to VSS"), ("foreign", "outside reg_creg"),
                                            ("top_plate", "top plate"), ("no_creg", "no MIM in reg_creg")])
def test_return_faults(tmp_path, fault, message):
    print(f"VSSR with the fault {fault}")
    layout, top = cases.vssr(fault)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    faults, _ = amp_layout.return_faults(path)
    print(f"  {faults}")
    assert any(message in found for found in faults)


@pytest.mark.parametrize("fault", ["unlabelled", "no_ground"])
def test_return_needs_labels(tmp_path, fault):
    layout, _ = cases.vssr(fault)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no net labelled") as raised:
        amp_layout.return_faults(path)
    print(f"{fault}: {raised.value}")


def test_return_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(ValueError, match="not a readable layout") as raised:
        amp_layout.return_faults(path)
    print(raised.value)
    with pytest.raises(ValueError):
        amp_layout.return_faults(tmp_path / "missing.gds")


@pytest.mark.parametrize("gap_um, good", [(0.0, True), (0.01, False), (1.0, False)])
def test_ring_cases(gap_um, good):
    print(f"ring with a gap of {gap_um} um")
    layout, top = cases.ring(gap_um)
    faults = ring_faults(layout, top)
    print(f"  {faults}")
    assert (faults == []) == good


# the built amplifier

EARLY = None


def start_early():
    folder = pathlib.Path(tempfile.mkdtemp(prefix="acaprim_amp_test_"))
    return Early([sys.executable, "-m", "acaprim.amp.amp_layout", "--out", str(folder)], "amplifier build", folder)


@pytest.fixture(scope="module")
def amp():
    build = EARLY or start_early()
    print(f"waiting for the build of wideband_amp into {build.folder}, started when the tests were collected")
    print(build.wait()[-2000:])
    return build.folder


def test_labels_on_metal(amp):
    back = Readback(amp / "gds" / "wideband_amp.gds")
    labels = back.labels()
    print(f"labels in the top cell: {[(text, metal) for text, metal, _ in labels]}")
    assert sorted(text for text, _, _ in labels) == sorted(amp_layout.PORTS)
    for text, metal, point in labels:
        assert back.on_metal(metal, point), f"{text} is not on {metal}"


def test_each_port_its_own_net(amp):
    back = Readback(amp / "gds" / "wideband_amp.gds")
    nets = {text: back.net(metal, point) for text, metal, point in back.labels()}
    print(f"nets under the labels: {nets}")
    assert all(net == text for text, net in nets.items())


def test_return_built(amp):
    faults, area = amp_layout.return_faults(amp / "gds" / "wideband_amp.gds")
    print(f"VSSR over VSS metal: {area:.2f} um2; faults {faults}")
    assert faults == []


def test_ring_closed(amp):
    layout = db.Layout()
    layout.read(str(amp / "gds" / "wideband_amp.gds"))
    faults = ring_faults(layout, layout.top_cell())
    print(f"ring faults: {faults}")
    assert faults == []




def _core_child(layout, top, suffix):
    """The placed box of the core's child wideband_core_SUFFIX, in the top cell."""
    core = next(instance for instance in top.each_inst() if instance.cell.name == "wideband_core")
    child = next(instance for instance in core.cell.each_inst() if instance.cell.name == f"wideband_core_{suffix}")
    return child.dbbox().transformed(core.dcplx_trans)


def test_emitter_sheet_and_ground_spine(amp):
    layout = db.Layout()
    layout.read(str(amp / "gds" / "wideband_amp.gds"))
    top = layout.top_cell()
    q1, re1 = _core_child(layout, top, "q1"), _core_child(layout, top, "re1")

    # Q1's emitter plate and RE1's emitter heads on one Metal5 polygon as wide as RE1's active heads
    metal5 = db.Region(top.begin_shapes_rec(base.layer(layout, "Metal5"))).merged()
    plate = metal5.interacting(db.Region(db.DBox(q1.center().x - 0.1, q1.center().y - 0.1, q1.center().x + 0.1, q1.center().y + 0.1).to_itype(layout.dbu)))
    assert plate.count() == 1
    sheet = plate.bbox().to_dtype(layout.dbu)
    print(f"Q1 {q1}, RE1 {re1}, emitter Metal5 {sheet}")
    assert sheet.bottom < re1.top and sheet.width() > 0.6 * re1.width()

    # the VSS pad under RE1, joined to RE1's ground heads on one TopMetal1 polygon
    back = Readback(amp / "gds" / "wideband_amp.gds")
    (point,) = [point for text, _, point in back.labels() if text == "VSS"]
    top_metal = db.Region(top.begin_shapes_rec(base.layer(layout, "TopMetal1"))).merged()
    probe = db.Region(db.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1).to_itype(layout.dbu))
    spine = top_metal.interacting(probe)
    assert spine.count() == 1
    reach = spine.bbox().to_dtype(layout.dbu)
    print(f"VSS label at ({point.x:.2f}, {point.y:.2f}), its TopMetal1 {reach}")
    assert re1.left < point.x < re1.right
    assert reach.top > re1.bottom

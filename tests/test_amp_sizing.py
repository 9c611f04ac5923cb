"""Amplifier core sizing, its model cards and its netlist"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import pytest
from scipy import optimize

from acaprim import bench
from acaprim.amp import card, core, sizing
from acaprim.rf import hybrid
from conftest import ROOT, ngspice

CASES = ROOT / "tests" / "cases"
CELSIUS = (-20, 27, 85)

# bounds against ngspice, each well inside a factor of 2
GM_BOUND = 0.05
IC_BOUND = 0.05
VCE_BOUND = 0.03
S21_BOUND_DB = 1.0
VBE_BOUND = 0.010
RPPD_BOUND = 0.002


@pytest.fixture(scope="module")
def sized():
    result = sizing.size()
    print(sizing.table(result))
    return result


# card reader

def test_card_against_typed_constants():
    npn = card.read_hbt("typ").npn(4)
    print(f"card at Nx = 4: re {npn['re']} ohm, rbx {npn['rbx']} ohm, rbi {npn['rbi']} ohm, ikf {npn['ikf']} A; "
          f"hybrid.py: {hybrid.NPN13G2_RE}, {hybrid.NPN13G2_RBX}, {hybrid.NPN13G2_RBI}, {hybrid.NPN13G2_IKF}")
    assert npn["re"] == pytest.approx(hybrid.NPN13G2_RE)
    assert npn["rbx"] == pytest.approx(hybrid.NPN13G2_RBX)
    assert npn["rbi"] == pytest.approx(hybrid.NPN13G2_RBI)
    assert npn["ikf"] == pytest.approx(hybrid.NPN13G2_IKF)
    for nx in (1, 4, 10):
        npn, typed = card.read_hbt("typ").npn(nx), hybrid.npn13g2_card(nx)
        print(f"Nx = {nx}: re {npn['re']:.4f} / {typed['re']:.4f}, rb {npn.rb:.4f} / {typed['rb']:.4f}, "
              f"ikf {npn['ikf']:.5f} / {typed['ikf']:.5f}")
        assert (npn["re"], npn.rb, npn["ikf"]) == pytest.approx((typed["re"], typed["rb"], typed["ikf"]))


def test_card_corners_scale_the_card():
    typical, worst, best = (card.read_hbt(corner).npn(4) for corner in ("typ", "wcs", "bcs"))
    print(f"is at Nx 4: typ {typical['is']:.4g}, wcs {worst['is']:.4g}, bcs {best['is']:.4g}; "
          f"re {typical['re']:.3f}, {worst['re']:.3f}, {best['re']:.3f}")
    assert worst["is"] == pytest.approx(0.74 * typical["is"]) and best["is"] == pytest.approx(1.26 * typical["is"])
    assert worst["re"] == pytest.approx(1.27 * typical["re"]) and best["re"] == pytest.approx(0.73 * typical["re"])
    assert worst["nf"] == typical["nf"] == best["nf"]


def test_rppd_corners_from_the_card():
    sheets = {corner: card.read_rppd(corner).sheet_ohm for corner in ("typ", "wcs", "bcs")}
    values = card.read_rppd("typ").values
    print(f"rppd sheet {sheets}, temperature terms {values}")
    assert sheets == {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
    assert values["tc1"] == pytest.approx(170e-6) and values["tc1rc"] == pytest.approx(-950e-6)


@pytest.mark.parametrize("text, names, value", [
    ("'0.009*(Nx*0.25)'", {"Nx": 4}, 0.009),
    ("'6.93E+00*(4/Nx)**0.95*vbic_rbx'", {"Nx": 1, "vbic_rbx": 1.0}, 6.93 * 4 ** 0.95),
    ("-2**2", {}, -4.0),
    ("'.00E-04*(Nx*0.25)'", {"Nx": 4}, 0.0),
])
def test_evaluator_arithmetic(text, names, value):
    assert card.evaluate(text, names) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("'__import__(\"os\").getpid()'", "Call"),
    ("'Nx.real'", "Attribute"),
    ("'1/(Nx-4)'", "fails"),
    ("'unknown*2'", "not defined"),
    ("'2*(Nx'", "cannot parse"),
    ("'Nx if Nx else 1'", "IfExp"),
    ("'10.0**400'", "fails"),
])
def test_evaluator_refuses(text, message):
    with pytest.raises(card.CardError, match=message) as caught:
        card.evaluate(text, {"Nx": 4})
    print(f"{text}: {caught.value}")


def test_missing_card_file(tmp_path):
    with pytest.raises(card.CardError, match="does not exist") as caught:
        card.read_hbt("typ", card_file=tmp_path / "nokit_hbt.lib")
    print(caught.value)


@pytest.mark.parametrize("name, message", [
    ("amp_sizing_card_no_ikf.lib", "no parameter ikf"),
    ("amp_sizing_card_garbled_re.lib", "cannot parse"),
    ("amp_sizing_card_call.lib", "Call"),
])
def test_faulty_card_refused(name, message):
    with pytest.raises(card.CardError, match=message) as caught:
        card.read_hbt("typ", card_file=CASES / name)
    print(f"{name}: {caught.value}")


def test_unknown_corner_and_section(tmp_path):
    with pytest.raises(card.CardError, match="not one of"):
        card.read_hbt("nokit")
    corner_file = tmp_path / "cornerHBT.lib"
    corner_file.write_text(".LIB hbt_typ\n.param vbic_is = 1.0\n.ENDL hbt_typ\n")
    with pytest.raises(card.CardError, match="has no section hbt_wcs"):
        card.read_hbt("wcs", corner_file=corner_file)
    with pytest.raises(card.CardError, match="vbic_re, which is not defined"):
        card.read_hbt("typ", corner_file=corner_file)
    with pytest.raises(card.CardError, match="outside"):
        card.read_hbt("typ").npn(11)


# Vbe and rppd against the kit's models

@pytest.fixture(scope="module")
def kit_points(tmp_path_factory, spiceinit):
    folder = tmp_path_factory.mktemp("amp_sizing_vbe")
    print(f"running amp_sizing_vbe.sp in {folder}")
    return bench.printed(ngspice((CASES / "amp_sizing_vbe.sp").read_text(), folder, spiceinit))


@pytest.mark.parametrize("index, celsius", list(enumerate(CELSIUS)))
def test_vbe_against_ngspice(kit_points, index, celsius):
    hbt = card.read_hbt("typ")
    for label, npn, current, vce in (("four", hbt.npn(4), "ic_four", "vce_four"), ("one", hbt.npn(1), "ic_one", None)):
        simulated = kit_points[f"vbe_{label}"][index]
        amps = kit_points[current][index]
        point = npn.point(amps, celsius, kit_points[vce][index] if vce else simulated)
        print(f"Nx {npn.nx} at {1e3 * amps:.4f} mA, {celsius:+d} C: card {point.vbe:.4f} V "
              f"(self-heating {point.rise_kelvin:.2f} K), ngspice {simulated:.4f} V, "
              f"bound {1e3 * VBE_BOUND:.0f} mV")
        assert abs(point.vbe - simulated) < VBE_BOUND


@pytest.mark.parametrize("index, celsius", list(enumerate(CELSIUS)))
def test_rppd_temperature_against_ngspice(kit_points, index, celsius):
    predicted = card.read_rppd("wcs").segment_ohm(2.0, 4.0, celsius)
    simulated = kit_points["rppd_ohm"][index]
    print(f"rppd w 2 l 4 at res_wcs, {celsius:+d} C: card {predicted:.3f} ohm, ngspice {simulated:.3f} ohm")
    assert abs(predicted / simulated - 1) < RPPD_BOUND


# sized core against ngspice at tt

@pytest.fixture(scope="module")
def core_tt(tmp_path_factory, spiceinit, sized):
    folder = tmp_path_factory.mktemp("amp_sizing_core_tt")
    (folder / "core.spice").write_text(core.netlist(sized))
    deck = (CASES / "amp_sizing_core_tt.sp").read_text()
    deck = deck.replace("{vreg}", f"{sized.vreg:.6f}").replace("{nbias}", f"{sized.nbias_amps:.6e}")
    print(f"running amp_sizing_core_tt.sp in {folder}: VREG {sized.vreg:.4f} V, NBIAS {1e6 * sized.nbias_amps:.2f} uA")
    return bench.printed(ngspice(deck, folder, spiceinit))


@pytest.mark.parametrize("label, field, name, bound, relative", [
    ("gm of Q1 (S)", "gm1", "gm_q1", GM_BOUND, True),
    ("Ic of Q1 (A)", "ic1", "ic_q1", IC_BOUND, True),
    ("Ic of Q2 (A)", "ic2", "ic_q2", IC_BOUND, True),
    ("Vce of Q1 (V)", "vce1", "vce_q1", VCE_BOUND, False),
    ("Vce of Q2 (V)", "vce2", "vce_q2", VCE_BOUND, False),
    ("OUT (V)", "out", "v_out", VCE_BOUND, False),
    ("S21 at 1 GHz (dB)", "s21_db", "s21_db", S21_BOUND_DB, False),
])
def test_core_against_ngspice(core_tt, sized, label, field, name, bound, relative):
    predicted, simulated = getattr(sized.prediction("tt"), field), bench.one(core_tt, name)
    error = abs(predicted / simulated - 1) if relative else abs(predicted - simulated)
    print(f"{label}: predicted {predicted:.5g}, ngspice {simulated:.5g}, "
          f"{'relative ' if relative else ''}difference {error:.4g} against {bound}")
    assert error < bound


def test_core_supply_and_match(core_tt, sized):
    tt = sized.prediction("tt")
    print(f"supply from VREG: predicted {1e3 * tt.supply_amps:.3f} mA, ngspice {1e3 * bench.one(core_tt, 'i_vreg'):.3f} mA; "
          f"S11 at 1 GHz: ngspice {bench.one(core_tt, 's11_db'):.2f} dB, quasi-static prediction {tt.s11_db:.2f} dB")
    assert abs(tt.supply_amps / bench.one(core_tt, "i_vreg") - 1) < IC_BOUND
    assert bench.one(core_tt, "s11_db") < -15


# start-up switch into IN

@pytest.mark.parametrize("share, on", [(0.74, True), (0.95, False), (1.0, False)])
def test_startup_switch(tmp_path, spiceinit, sized, share, on):
    vreg = share * sized.vreg
    (tmp_path / "core.spice").write_text(core.netlist(sized))
    deck = (CASES / "amp_startup_switch.sp").read_text()
    deck = deck.replace("{vreg}", f"{vreg:.6f}").replace("{nbias}", f"{sized.nbias_amps:.6e}")
    amps = bench.one(bench.printed(ngspice(deck, tmp_path, spiceinit)), "i_startup")
    print(f"VREG {vreg:.4f} V ({share:.0%} of {sized.vreg:.4f} V): start-up switch carries {1e6 * amps:.4g} uA into IN")
    assert amps > 100e-6 if on else amps < 10e-9


# netlist

def test_netlist_contract(sized):
    text = core.netlist(sized)
    found = bench.subcircuits(text)
    print(text)
    ports, body = found["wideband_core"]
    assert ports == ["IN", "OUT", "VREG", "VSS", "NBIAS"]
    models = set()
    for line in body:
        words = line.split()
        assert words[0][0].upper() == "X", f"ideal element in the core: {line}"
        assert not any(word.lower().startswith("m=") for word in words), line
        models.add(words[-1] if "=" not in words[-1] else next(word for word in words if "=" not in word
                                                              and word in ("npn13G2", "rppd", "cap_cmim",
                                                                           "sg13_lv_nmos", "sg13_hv_pmos")))
    assert {"npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos"} <= models
    names = [line.split()[0] for line in body]
    for prefix in ("XQ1", "XQ2", "XRE1", "XRL", "XRF", "XRP", "XRC2", "XCB2", "XMR", "XMS", "XRG", "XCG", "XQD", "XMI"):
        assert any(name.startswith(prefix) for name in names), prefix
    units = sum(int(re.search(r"ng=(\d+)", line)[1]) for line in body if line.startswith("XMS"))
    assert units == sized.mirror_ratio * sizing.SINK_UNIT["fingers"]


def test_resistor_segments():
    low = sizing.resistor("RE1", 6.0, 10.0)
    high = sizing.resistor("RF", 330.0, 4.0)
    print(f"6 ohm: {len(low.segments)} {low.connection} of l = {low.segments[0]} um; "
          f"330 ohm: {len(high.segments)} {high.connection} of l = {high.segments[0]} um")
    assert low.connection == "parallel" and len(low.segments) > 1
    assert high.connection == "series"
    for item in (low, high):
        assert all(length >= sizing.SHORTEST_SEGMENT_UM for length in item.segments)
        assert item.ohm(card.read_rppd("typ"), 27.0) == pytest.approx(item.asked_ohm, abs=2.0)
    with pytest.raises(sizing.SizingError):
        sizing.resistor("RX", -1.0, 2.0)


# limits

def worst(result, field, device_nx=None):
    """(value, corner) of the largest figure over the corners."""
    if device_nx:
        device, nx = device_nx
        return max((prediction.ma_per_emitter(device, nx), prediction.corner) for prediction in result.predictions)
    return max((getattr(prediction, field), prediction.corner) for prediction in result.predictions)


def boundary(change, measure, limit, low, high):
    """The target value at which the measured figure crosses its limit."""
    return optimize.brentq(lambda value: measure(sizing.design(change(value))) - limit, low, high, xtol=1e-5)


def test_limits_read_from_the_file(sized):
    print(f"limits {sized.limits}")
    assert sized.limits == {"hbt_vce": 1.4, "hbt_current": 3.0}
    assert [prediction.corner for prediction in sized.predictions] == ["tt", "wcs_cold", "wcs_hot", "bcs_cold",
                                                                       "bcs_hot"]


def test_vce_just_past_and_inside():
    # VREG rises as the shift falls, so that RE1 keeps its drop; the rail's headroom is not under test here
    def change(shift):
        return sizing.Targets(shift_per_vbe=shift, vreg_per_vbe=3.05 - shift, dropout=0.1)

    edge = boundary(change, lambda result: worst(result, "vce1")[0], 1.4, 0.4, 0.6)
    print(f"Q1's Vce reaches 1.4 V with a level shift of {edge:.5f} Vbe")
    inside = sizing.size(change(edge + 0.002))
    print(f"shift {edge + 0.002:.5f}: largest Vce1 {worst(inside, 'vce1')[0]:.4f} V at {worst(inside, 'vce1')[1]}")
    past = sizing.design(change(edge - 0.002))
    value, corner = worst(past, "vce1")
    with pytest.raises(sizing.SizingError) as caught:
        sizing.check(past)
    print(f"shift {edge - 0.002:.5f}: {caught.value}")
    assert "Q1 Vce" in str(caught.value) and corner in str(caught.value) and f"{value:.4f}" in str(caught.value)


def test_current_just_past_and_inside():
    # Q2 of Nx 2 carries its current with less Vbe than Nx 1 would, and a higher VREG keeps RE1 drawable
    def change(milliamps):
        return sizing.Targets(q2_nx=2, q2_ma_per_emitter=milliamps, vreg_per_vbe=2.6, dropout=0.1)

    edge = boundary(change, lambda result: worst(result, None, ("Q2", 2))[0], 3.0, 2.0, 3.0)
    print(f"Q2 (Nx 2) reaches 3 mA per emitter with a target of {edge:.5f} mA at tt")
    inside = sizing.size(change(edge - 0.005))
    print(f"target {edge - 0.005:.5f} mA: largest {worst(inside, None, ('Q2', 2))}")
    past = sizing.design(change(edge + 0.005))
    value, corner = worst(past, None, ("Q2", 2))
    with pytest.raises(sizing.SizingError) as caught:
        sizing.check(past)
    print(f"target {edge + 0.005:.5f} mA: {caught.value}")
    assert "Q2 collector current" in str(caught.value) and corner in str(caught.value)
    assert f"{value:.4f}" in str(caught.value)


def reordered(result, order):
    return dataclasses.replace(result, predictions=[result.prediction(name) for name in order])


@pytest.mark.parametrize("field, target, message", [
    ("out", "out_floor", "OUT of"),
    ("vreg", "dropout", "VREG of"),
])
def test_floor_and_dropout_checks(sized, field, target, message):
    if field == "out":
        ranked = sorted((prediction.out, prediction.corner) for prediction in sized.predictions)
    else:
        ranked = sorted((prediction.vcc - prediction.vreg, prediction.corner) for prediction in sized.predictions)
    (value, corner), following = ranked[0], ranked[1][0]
    # step past the least corner only, short of the next one
    step = min(0.001, (following - value) / 2)
    past, inside = value + step, value - step
    # the check scans the corners in either order and names the failing one
    for order in (["tt", "wcs_cold", "wcs_hot", "bcs_cold", "bcs_hot"], ["bcs_hot", "bcs_cold", "wcs_hot", "wcs_cold", "tt"]):
        result = reordered(sized, order)
        sizing.check(dataclasses.replace(result, targets=dataclasses.replace(sized.targets, **{target: inside})))
        with pytest.raises(sizing.SizingError, match=message) as caught:
            sizing.check(dataclasses.replace(result, targets=dataclasses.replace(sized.targets, **{target: past})))
        print(f"{target} {past:.4f}: {caught.value}")
        assert corner in str(caught.value)


def test_worst_corner_named_in_both_orders(sized):
    """Two corners past the limit: the check names one that is past, whichever order they come in."""
    hot = dataclasses.replace(sized.prediction("wcs_hot"), vce1=1.45)
    cold = dataclasses.replace(sized.prediction("bcs_cold"), vce1=1.41)
    for predictions in ([hot, cold], [cold, hot]):
        with pytest.raises(sizing.SizingError) as caught:
            sizing.check(dataclasses.replace(sized, predictions=predictions))
        print(caught.value)
        assert predictions[0].corner in str(caught.value) and f"{predictions[0].vce1:.4f}" in str(caught.value)


def test_missing_and_garbled_limits(tmp_path):
    with pytest.raises(sizing.SizingError, match="does not exist"):
        sizing.read_limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(sizing.SizingError):
        sizing.read_limits(garbled)
    text = (ROOT / "signoff/receive_path.limits.toml").read_text()
    no_row = tmp_path / "no_row.toml"
    no_row.write_text(text.replace('name = "hbt_current"', 'name = "hbt_current_gone"'))
    with pytest.raises(sizing.SizingError, match="hbt_current"):
        sizing.read_limits(no_row)


def test_unreachable_gain():
    with pytest.raises(sizing.SizingError, match="cannot be reached") as caught:
        sizing.design(sizing.Targets(s21_db=30.0))
    print(caught.value)


# command

def test_command_prints_the_table():
    done = subprocess.run([sys.executable, "-m", "acaprim.amp.sizing"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    for word in ("RF", "RL", "RE1", "RP", "RC2", "tt", "wcs_cold", "wcs_hot", "bcs_cold", "bcs_hot", "S21 dB"):
        assert word in done.stdout


def test_command_fails_without_the_kit():
    environment = os.environ | {"PDK_ROOT": str(pathlib.Path("/nonexistent/nokit"))}
    done = subprocess.run([sys.executable, "-m", "acaprim.amp.sizing"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    print(done.returncode, done.stderr.strip())
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_guide_listing_is_current(tmp_path):
    # doc/wideband_amp.spice is the guide's listing of the netlist that acaprim.amp.cell writes from the sizing
    written = tmp_path / "wideband_amp.spice"
    from acaprim.amp import cell
    cell.write(written)
    listing = ROOT / "doc" / "wideband_amp.spice"
    print(f"{listing} against a fresh {written}")
    assert listing.read_text() == written.read_text(), "write it again: python3 -m acaprim.amp.cell --write doc/wideband_amp.spice"

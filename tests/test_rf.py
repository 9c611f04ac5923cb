"""RF figures of merit, their readers and their command"""

import importlib
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest
import skrf

from acaprim import bench, rf
from acaprim.rf import __main__ as command
from acaprim.rf import hybrid, noise
from conftest import ROOT, ngspice

CASES = ROOT / "tests" / "cases"
HBT_CARD = pathlib.Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib")


def run_case(name, folder, spiceinit):
    """Run a deck from tests/cases in folder and return what it printed."""
    print(f"running {name} in {folder}")
    return bench.printed(ngspice((CASES / name).read_text(), folder, spiceinit))


@pytest.fixture(scope="module")
def pad_sp(tmp_path_factory, spiceinit):
    folder = tmp_path_factory.mktemp("rf_pad_sp")
    run_case("rf_pad_sp.sp", folder, spiceinit)
    return folder


@pytest.fixture(scope="module")
def gain_sp(tmp_path_factory, spiceinit):
    folder = tmp_path_factory.mktemp("rf_gain_sp")
    run_case("rf_gain_sp.sp", folder, spiceinit)
    return folder / "rf_gain.s2p"


@pytest.fixture(scope="module")
def pad_noise(tmp_path_factory, spiceinit):
    folder = tmp_path_factory.mktemp("rf_pad_noise")
    run_case("rf_pad_noise.sp", folder, spiceinit)
    return folder


@pytest.fixture(scope="module")
def npn_gm(tmp_path_factory, spiceinit):
    values = run_case("rf_npn_gm.sp", tmp_path_factory.mktemp("rf_npn_gm"), spiceinit)
    names = ("ic_q", "ib_q", "gm_q", "rise_k", "gm_ac")
    return [{name: values[name][index] for name in names} for index in range(2)]


def two_port(frequency, s, path="synthetic"):
    return rf.SParameters(pathlib.Path(path), np.asarray(frequency, dtype=float), np.asarray(s, dtype=complex), 50.0)


def coupled(couplings):
    """Matched two-ports with S21 = 2 and S12 = x/2, so that K = (1 + x^2) / 2x and |det S| = x."""
    s = np.zeros((len(couplings), 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0
    s[:, 0, 1] = np.asarray(couplings) / 2
    return s


def write_touchstone(path, frequency, s, form="RI", unit="Hz"):
    scale = {"Hz": 1.0, "MHz": 1e6, "GHz": 1e9}[unit]
    lines = ["! known active two-port", f"# {unit} S {form} R 50"]
    for f, matrix in zip(frequency, s):
        words = [repr(float(f) / scale)]
        for value in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            if form == "RI":
                pair = (value.real, value.imag)
            elif form == "MA":
                pair = (abs(value), math.degrees(np.angle(value)))
            else:
                pair = (20 * math.log10(abs(value)), math.degrees(np.angle(value)))
            words += [repr(float(number)) for number in pair]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def known_active(frequency):
    """A stage with a 4.5 GHz pole, weak capacitive feedback and frequency-dependent match."""
    jf = 1j * frequency
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = -5.0 / (1 + jf / 4.5e9)
    s[:, 0, 1] = 0.04 * (jf / 8e9) / (1 + jf / 8e9)
    s[:, 0, 0] = 0.1 + 0.4 * (jf / 12e9) / (1 + jf / 12e9)
    s[:, 1, 1] = -0.2 + 0.3 * (jf / 6e9) / (1 + jf / 20e9)
    return s


def figures_of(arguments):
    """Run the command; return (exit status, printed figures, stderr)."""
    done = subprocess.run([sys.executable, "-m", "acaprim.rf", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    print(f"acaprim.rf {' '.join(map(str, arguments))} -> {done.returncode}: {done.stdout.strip()}",
          done.stderr.strip())
    return done.returncode, bench.printed(done.stdout), done.stderr


# lecture's worked example, section 3.5

def test_worked_example_post_layout():
    # eq. 25 uses OIP3 = 7.03 dBm, while Table 1 lists a post-layout OIP3 of 6.16 dBm; this reproduces eq. 25
    floor = rf.noise_floor_dbm(14.5e9, 3.6, 14.3)
    dynamic = rf.dynamic_range_db(-1.5, floor)
    spurious = rf.sfdr_db(7.03, floor)
    from_table = rf.sfdr_db(6.16, floor)
    print(f"post-layout: Pn {floor:.3f} dBm (eq. 23: -54.46), DR {dynamic:.3f} dB (eq. 24: 52.96), "
          f"SFDR {spurious:.3f} dB (eq. 25: 41)")
    print(f"eq. 25 takes OIP3 = 7.03 dBm; Table 1's post-layout OIP3 of 6.16 dBm would give SFDR {from_table:.2f} dB")
    assert floor == pytest.approx(-54.46, abs=0.005)
    assert dynamic == pytest.approx(52.96, abs=0.005)
    assert spurious == pytest.approx(41.0, abs=0.01)


def test_table_1_pre_layout():
    # Table 1 gives Pn, OP1dB and OIP3; B = 20.2 GHz and S21 = 15.7 dB are from section 2.3, and the
    # lecture does not print the NF behind Pn, so 3.2 dB is the value that Pn implies
    dynamic = rf.dynamic_range_db(-0.7, -52.02)
    spurious = rf.sfdr_db(7.77, -52.02)
    floor = rf.noise_floor_dbm(20.2e9, 3.2, 15.7)
    print(f"pre-layout: DR {dynamic:.3f} dB (Table 1: 51.32), SFDR {spurious:.3f} dB (Table 1: 39.86), "
          f"Pn {floor:.3f} dBm from B = 20.2 GHz, G = 15.7 dB and an inferred NF of 3.2 dB (Table 1: -52.02)")
    assert dynamic == pytest.approx(51.32, abs=0.005)
    assert spurious == pytest.approx(39.86, abs=0.005)
    assert floor == pytest.approx(-52.02, abs=0.005)


@pytest.mark.parametrize("equation, low, high, expected", [
    ("eq. 21, section 2.2", (0.866, 2.382), (0.866 + 30.81e-3, 3.158), 25.19),
    ("eq. 22, section 3.1", (0.0, 2.428), (44.07e-3, 3.128), 15.88)])
def test_dc_gain_from_cursors(equation, low, high, expected):
    gain = rf.dc_gain(low, high)
    print(f"{equation}: A = {gain:.3f} (lecture {expected})")
    assert gain == pytest.approx(expected, abs=0.005)
    assert rf.dc_gain(high, low) == pytest.approx(gain)


def test_dc_gain_on_a_curve():
    x = np.linspace(0.8, 1.0, 201)
    y = 3.3 - 25.0 * np.clip(x - 0.87, 0.0, 0.03)
    gain = rf.dc_gain_between(x, y, 0.875, 0.895)
    print(f"curve with a slope of -25 between 0.87 and 0.90 V: {gain:.4f}, and read backwards the same")
    assert gain == pytest.approx(-25.0)
    assert rf.dc_gain_between(x[::-1], y[::-1], 0.875, 0.895) == pytest.approx(-25.0)
    for low, high in ((0.79, 0.9), (0.9, 1.0 + 1e-9), (0.9, 0.9)):
        print(f"cursors at {low} and {high} V must fail")
        with pytest.raises(rf.MeasurementError):
            rf.dc_gain_between(x, y, low, high)


# definitions of section 1.1

def test_s_parameter_db():
    values = rf.db(np.array([0.5, 2.0, 1j]))
    print(f"eq. 7: |0.5|, |2|, |j| in dB: {values}")
    assert values == pytest.approx([-6.0206, 6.0206, 0.0], abs=1e-4)
    with pytest.raises(rf.MeasurementError):
        rf.db(0.0)
    with pytest.raises(rf.MeasurementError):
        rf.db(np.array([0.5, np.nan]))


def test_noise_factor_forms():
    gain, noise_in, added = 20.0, 1e-12, 3e-11
    direct = rf.factor_from_added(added, gain, noise_in)
    from_snr = rf.factor_from_snr(1e-6, noise_in, gain * 1e-6, gain * noise_in + added)
    print(f"eq. 9 gives F = {direct:.4f}, eq. 8 gives {from_snr:.4f}, NF {rf.figure_db(direct):.3f} dB")
    assert direct == pytest.approx(2.5) and from_snr == pytest.approx(direct)
    assert rf.figure_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    assert rf.figure_db(1.0) == 0.0
    with pytest.raises(rf.MeasurementError):
        rf.figure_db(0.999)


def test_harmonic_distortion_both_forms():
    # fundamental at -25 dBV, second and third harmonics at -52 and -62 dBV (section 3.4)
    rms = 10 ** (np.array([-25.0, -52.0, -62.0]) / 20)
    total, fundamental = rf.harmonic_distortion(rms), rf.harmonic_distortion(rms, "fundamental")
    print(f"section 3.4 spectrum: k_h {100 * total:.4f} % of the whole signal, {100 * fundamental:.4f} % of U1")
    assert fundamental == pytest.approx(math.hypot(10 ** (-52 / 20), 10 ** (-62 / 20)) / 10 ** (-25 / 20), rel=1e-12)
    assert total == pytest.approx(fundamental / math.sqrt(1 + fundamental ** 2), rel=1e-12)
    assert abs(total - fundamental) / fundamental < 0.005

    heavy = [1.0, 0.5, 0.3]
    print(f"heavy distortion: {rf.harmonic_distortion(heavy):.4f} of the whole signal, "
          f"{rf.harmonic_distortion(heavy, 'fundamental'):.4f} of U1")
    assert rf.harmonic_distortion(heavy, "fundamental") > 1.1 * rf.harmonic_distortion(heavy)
    for bad in ([1.0], [0.0, 0.1], [1.0, -0.1], [1.0, np.nan]):
        with pytest.raises(rf.MeasurementError):
            rf.harmonic_distortion(bad)


@pytest.mark.parametrize("coefficients, order", [((2, -1), 3), ((-1, 2), 3), ((1, 1), 2), ((3, -2), 5), ((1, 0), 1)])
def test_intermodulation_order(coefficients, order):
    print(f"{coefficients[0]} f1 {coefficients[1]:+d} f2 is of order {order}")
    assert rf.intermodulation_order(*coefficients) == order


def test_intermodulation_order_refuses_fractions():
    with pytest.raises(rf.MeasurementError):
        rf.intermodulation_order(2, 0.5)


def test_rollett_k_written_out():
    s = np.array([[0.3, 0.05j], [4.0, -0.2]], dtype=complex)
    delta = 0.3 * -0.2 - 0.05j * 4.0
    expected = (1 + abs(delta) ** 2 - 0.09 - 0.04) / (2 * abs(0.05j * 4.0))
    print(f"eqs. 15 and 16: K {rf.rollett_k(s):.6f} (from the written-out formula {expected:.6f}), |D| {abs(rf.determinant(s)):.6f}")
    assert rf.determinant(s) == pytest.approx(delta)
    assert rf.rollett_k(s) == pytest.approx(expected)
    with pytest.raises(rf.MeasurementError):
        rf.rollett_k(np.array([[0.3, 0.0], [4.0, -0.2]]))


# bandwidth, section 1.1.2

def test_bandwidth_interpolates_in_log_frequency():
    width = rf.bandwidth([1e9, 2e9, 4e9], [0.0, 0.0, -6.0])
    print(f"gain falls from 0 to -6 dB between 2 and 4 GHz: edge at {width / 1e9:.4f} GHz, expected {math.sqrt(8):.4f}")
    assert width == pytest.approx(math.sqrt(8) * 1e9)


@pytest.mark.parametrize("order, gain", [
    ("larger peak late", [10.0, 9.5, 11.0, 9.5, 9.0, 7.0, 5.0]),
    ("larger peak early", [11.0, 9.5, 10.0, 9.5, 9.0, 7.0, 5.0])])
def test_bandwidth_from_the_maximum(order, gain):
    frequency = np.arange(1, 8) * 1e9
    width = rf.bandwidth(frequency, gain)
    print(f"{order}: edge {width / 1e9:.4f} GHz from the 11 dB peak (the 10 dB peak would give 6 GHz)")
    assert width == pytest.approx(math.sqrt(30) * 1e9)


@pytest.mark.parametrize("drop, reached", [(2.99, False), (3.01, True)])
def test_bandwidth_just_past_the_limit(drop, reached):
    frequency, gain = [1e9, 2e9, 3e9], [0.0, -1.0, -drop]
    print(f"gain ends {drop} dB below its maximum: an edge is {'found' if reached else 'refused'}")
    if reached:
        assert rf.bandwidth(frequency, gain) < 3e9
    else:
        with pytest.raises(rf.MeasurementError, match="never falls"):
            rf.bandwidth(frequency, gain)


def test_bandwidth_lower_edge():
    frequency, gain = [1e8, 1e9, 1e10, 1e11], [-6.0, 0.0, 0.0, -6.0]
    lower, upper = rf.band_edges(frequency, gain, from_dc=False)
    print(f"band-pass: edges {lower:.4g} and {upper:.4g} Hz")
    assert lower == pytest.approx(10 ** 8.5) and upper == pytest.approx(10 ** 10.5)
    with pytest.raises(rf.MeasurementError):
        rf.band_edges([1e9, 1e10, 1e11], [0.0, 0.0, -6.0], from_dc=False)
    assert rf.band_edges([1e9, 1e10, 1e11], [0.0, 0.0, -6.0])[0] == 0.0


@pytest.mark.parametrize("case, gain, expected", [
    ("last point on the mark", [0.0, -1.0, -3.0], 3e9),
    ("point on the mark, then a rise, then a fall", [0.0, -3.0, -1.0, -6.0], 2e9)])
def test_upper_edge_on_a_sweep_point(case, gain, expected):
    frequency = np.arange(1, len(gain) + 1) * 1e9
    width = rf.bandwidth(frequency, gain)
    print(f"{case}, gain {gain} dB: edge at {width / 1e9:.6f} GHz, the point on the mark at {expected / 1e9:.0f} GHz")
    assert width == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("case, gain, expected", [
    ("first point on the mark", [-3.0, -1.0, 0.0, -6.0], 1e9),
    ("point on the mark, then a rise, then a fall", [-6.0, -1.0, -3.0, 0.0, -6.0], 3e9)])
def test_lower_edge_on_a_sweep_point(case, gain, expected):
    frequency = np.arange(1, len(gain) + 1) * 1e9
    lower, _ = rf.band_edges(frequency, gain, from_dc=False)
    print(f"{case}, gain {gain} dB: lower edge at {lower / 1e9:.6f} GHz, the point on the mark at {expected / 1e9:.0f} GHz")
    assert lower == pytest.approx(expected, rel=1e-12)


# worst values over a band, in both orders

@pytest.mark.parametrize("order, couplings, where", [
    ("deeper dip late", [0.2, 0.5, 0.2, 0.2, 0.6, 0.2], 5e9),
    ("deeper dip early", [0.2, 0.6, 0.2, 0.2, 0.5, 0.2], 2e9)])
def test_k_min_and_det_max_both_orders(order, couplings, where):
    data = two_port(np.arange(1, 7) * 1e9, coupled(couplings))
    k, k_at = rf.k_min(data, 1e9, 6e9)
    det, det_at = rf.det_max(data, 1e9, 6e9)
    print(f"{order}: K min {k:.4f} at {k_at:.3g} Hz, |det S| max {det:.4f} at {det_at:.3g} Hz")
    assert k == pytest.approx((1 + 0.36) / 1.2) and k_at == where
    assert det == pytest.approx(0.6) and det_at == where


@pytest.mark.parametrize("order, couplings, where", [
    ("deeper dip on the upper edge", [0.9, 0.5, 0.2, 0.2, 0.6, 0.9], 5e9),
    ("deeper dip on the lower edge", [0.9, 0.6, 0.2, 0.2, 0.5, 0.9], 2e9)])
def test_k_min_and_det_max_on_the_band_edges(order, couplings, where):
    data = two_port(np.arange(1, 7) * 1e9, coupled(couplings))
    k, k_at = rf.k_min(data, 2e9, 5e9)
    det, det_at = rf.det_max(data, 2e9, 5e9)
    print(f"{order}, band 2 to 5 GHz: K min {k:.4f} at {k_at:.3g} Hz, |det S| max {det:.4f} at {det_at:.3g} Hz "
          f"(deeper dips at 1 and 6 GHz lie outside)")
    assert k == pytest.approx((1 + 0.36) / 1.2) and k_at == where
    assert det == pytest.approx(0.6) and det_at == where


def test_k_min_keeps_to_the_band():
    data = two_port(np.arange(1, 7) * 1e9, coupled([0.2, 0.5, 0.2, 0.2, 0.2, 0.9]))
    k, where = rf.k_min(data, 1e9, 5e9)
    print(f"a deeper dip at 6 GHz lies outside a band to 5 GHz: K min {k:.4f} at {where:.3g} Hz")
    assert where == 2e9


@pytest.mark.parametrize("order, levels, where", [
    ("larger late", [-20.0, -12.0, -20.0, -10.0, -20.0, -3.0], 4e9),
    ("larger early", [-20.0, -10.0, -20.0, -12.0, -20.0, -3.0], 2e9)])
def test_s11_max_both_orders(order, levels, where):
    s = coupled([0.2] * 6)
    s[:, 0, 0] = 10 ** (np.asarray(levels) / 20)
    value, found = rf.s11_max_db(two_port(np.arange(1, 7) * 1e9, s), 5e9)
    print(f"{order}: S11 max {value:.2f} dB at {found:.3g} Hz up to 5 GHz (the -3 dB at 6 GHz is outside)")
    assert value == pytest.approx(-10.0) and found == where


@pytest.mark.parametrize("order, densities, where", [
    ("larger late", [1.0, 2.0, 1.0, 3.0, 1.0], 4e9),
    ("larger early", [1.0, 3.0, 1.0, 2.0, 1.0], 2e9)])
def test_nf_max_both_orders(order, densities, where):
    table = rf.Table(pathlib.Path("synthetic"), np.arange(1, 6) * 1e9, [np.asarray(densities) * 1e-9], ["inoise"])
    value, found = rf.nf_max(table, 1e9, 5e9, 50.0)
    expected = 10 * math.log10(1 + 9e-18 / noise.source_density(50.0))
    print(f"{order}: NF max {value:.3f} dB at {found:.3g} Hz")
    assert value == pytest.approx(expected) and found == where


# never extrapolated

def test_s21_outside_the_sweep_fails():
    frequency = np.array([1e9, 2e9, 4e9])
    data = two_port(frequency, coupled([0.1, 0.1, 0.1]) * np.array([1, 1, 0.5])[:, None, None])
    print(f"sweep 1 to 4 GHz: S21 at 4 GHz {rf.s21_db_at(data, 4e9):.3f} dB, at 3 GHz {rf.s21_db_at(data, 3e9):.3f} dB")
    assert rf.s21_db_at(data, 4e9) == pytest.approx(0.0, abs=1e-12)
    assert rf.s21_db_at(data, 4e9 * (1 + 1e-7)) == rf.s21_db_at(data, 4e9)
    assert rf.s21_db_at(data, 3e9) == pytest.approx(6.0206 - 6.0206 * math.log(1.5) / math.log(2), abs=1e-4)
    for frequency in (4e9 * (1 + 1e-5), 1e9 * (1 - 1e-5), 0.5e9, 10e9):
        print(f"S21 at {frequency:.8g} Hz must fail")
        with pytest.raises(rf.MeasurementError, match="outside the sweep"):
            rf.s21_db_at(data, frequency)


def test_band_outside_the_sweep_fails():
    data = two_port(np.arange(1, 7) * 1e9, coupled([0.2] * 6))
    for low, high in ((0.9e9, 6e9), (1e9, 6.01e9), (5e9, 2e9)):
        print(f"K band from {low:.4g} to {high:.4g} Hz must fail")
        with pytest.raises(rf.MeasurementError):
            rf.k_min(data, low, high)


# Touchstone and wrdata from ngspice

def test_touchstone_as_ngspice_writes_it(pad_sp):
    data = rf.read_touchstone(pad_sp / "rf_pad.s2p")
    header = [line for line in (pad_sp / "rf_pad.s2p").read_text().splitlines() if line.startswith("#")]
    table = rf.read_wrdata(pad_sp / "rf_pad_sp.txt")
    print(f"wrs2p option line {header}, {len(data.frequency)} points, S21 at 1 GHz {rf.s21_db_at(data, 1e9):.4f} dB")
    assert header == ["# Hz S RI R 50"] and data.reference_ohms == 50.0
    assert data.frequency[0] == 1e9 and data.frequency[-1] == 40e9 and len(data.frequency) == 40
    assert table.names == ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]

    # wrs2p prints 7 digits, wrdata 9, so they agree to the coarser one
    for name in ("S11", "S21", "S12", "S22"):
        vector = table.vector(f"S_{name[1]}_{name[2]}")
        difference = np.max(np.abs(vector - data.parameter(name)))
        print(f"{name}: largest difference between wrs2p and wrdata {difference:.2e}")
        assert difference < 1e-6
    assert np.array_equal(table.scale, data.frequency)

    # a pad of 10 dB loss at low frequency
    assert rf.s21_db_at(data, 1e9) == pytest.approx(-10.0, abs=0.1)
    network = skrf.Network(str(pad_sp / "rf_pad.s2p"))
    assert np.max(np.abs(network.s - data.s)) < 1e-12


@pytest.mark.parametrize("form, unit", [("RI", "Hz"), ("MA", "MHz"), ("DB", "GHz")])
def test_k_and_det_against_scikit_rf(tmp_path, form, unit):
    frequency = np.geomspace(1e8, 2e10, 41)
    path = write_touchstone(tmp_path / f"active_{form}.s2p", frequency, known_active(frequency), form, unit)
    data = rf.read_touchstone(path)
    network = skrf.Network(str(path))
    k_error = np.max(np.abs(rf.rollett_k(data.s) - network.stability) / network.stability)
    det_error = np.max(np.abs(np.abs(rf.determinant(data.s)) - np.abs(np.linalg.det(network.s))))
    print(f"{form} in {unit}: K {rf.k_min(data, 1e8, 2e10)[0]:.4f} min, relative K error {k_error:.1e}, "
          f"|det S| error {det_error:.1e}")
    assert np.allclose(data.frequency, network.f, rtol=1e-12)
    assert k_error < 1e-9 and det_error < 1e-9


def test_k_and_det_of_ngspice_against_scikit_rf(gain_sp):
    data = rf.read_touchstone(gain_sp)
    network = skrf.Network(str(gain_sp))
    k_error = np.max(np.abs(rf.rollett_k(data.s) - network.stability) / network.stability)
    det_error = np.max(np.abs(np.abs(rf.determinant(data.s)) - np.abs(np.linalg.det(network.s))))
    k, where = rf.k_min(data, 0.1e9, 40e9)
    print(f"ngspice sp of the ideal gain stage: K min {k:.4f} at {where:.4g} Hz, relative K error {k_error:.1e}, "
          f"|det S| error {det_error:.1e}")
    assert k_error < 1e-9 and det_error < 1e-9


def test_bandwidth_of_ngspice_gain_stage(gain_sp):
    data = rf.read_touchstone(gain_sp)
    gain = rf.db(data.parameter("S21"))
    width = rf.s21_bandwidth(data)
    print(f"ideal gain stage: S21 {gain.max():.3f} dB at most, -3 dB bandwidth {width / 1e9:.3f} GHz")
    assert rf.s21_db_at(data, width) == pytest.approx(gain.max() - 3.0, abs=0.01)


# failures of both readers

TOUCHSTONE = "! two-port\n# GHz S RI R 50\n1 0.1 0 2 0 0.01 0 0.2 0\n2 0.1 0 1.5 0 0.01 0 0.2 0\n"
WRDATA = " 1.0e+09  2.0e-09  1.0e+09  3.0e-09 \n 2.0e+09  2.5e-09  2.0e+09  3.5e-09 \n\n"
BROKEN = {
    "empty": lambda text: "",
    "blank": lambda text: "\n  \n",
    "truncated": lambda text: text.rstrip().rsplit(" ", 1)[0] + "\n",
    "nan": lambda text: text.replace("0.2 0\n2", "nan 0\n2").replace("3.0e-09", "nan"),
    "garbled": lambda text: text.replace("1.5", "1.5x").replace("2.5e-09", "2.5e-O9"),
}


@pytest.mark.parametrize("reader", ["touchstone", "wrdata"])
@pytest.mark.parametrize("fault", ["missing", *BROKEN])
def test_reader_refuses(tmp_path, reader, fault):
    path = tmp_path / f"{fault}.{'s2p' if reader == 'touchstone' else 'txt'}"
    text = TOUCHSTONE if reader == "touchstone" else WRDATA
    read = rf.read_touchstone if reader == "touchstone" else rf.read_wrdata
    if fault != "missing":
        path.write_text(BROKEN[fault](text))
    assert fault == "missing" or path.read_text() != text
    with pytest.raises(rf.MeasurementError) as caught:
        read(path)
    print(f"{reader}, {fault}: {caught.value}")
    assert str(path) in str(caught.value)


def test_readers_accept_the_sound_files(tmp_path):
    (tmp_path / "good.s2p").write_text(TOUCHSTONE)
    (tmp_path / "good.txt").write_text(WRDATA)
    data = rf.read_touchstone(tmp_path / "good.s2p")
    table = rf.read_wrdata(tmp_path / "good.txt")
    print(f"sound files: {len(data.frequency)} Touchstone points, {len(table.vectors)} wrdata vectors")
    assert data.frequency.tolist() == [1e9, 2e9] and data.s[1, 1, 0] == 1.5
    assert table.vector("2").tolist() == [3e-9, 3.5e-9]
    complex_table = rf.read_wrdata(tmp_path / "good.txt", complex_values=False)
    assert len(complex_table.vectors) == 2


@pytest.mark.parametrize("fault, text", [
    ("no option line", "1 0.1 0 2 0 0.01 0 0.2 0\n"),
    ("Y-parameters", "# GHz Y RI R 50\n1 0.1 0 2 0 0.01 0 0.2 0\n"),
    ("option line only", "! nothing\n# GHz S RI R 50\n"),
    ("row too long", "# GHz S RI R 50\n1 0.1 0 2 0 0.01 0 0.2 0 7\n"),
    ("falling frequency", "# GHz S RI R 50\n2 0.1 0 2 0 0.01 0 0.2 0\n1 0.1 0 2 0 0.01 0 0.2 0\n"),
    ("0 Hz", "# GHz S RI R 50\n0 0.1 0 2 0 0.01 0 0.2 0\n1 0.1 0 2 0 0.01 0 0.2 0\n")])
def test_touchstone_refuses(tmp_path, fault, text):
    path = tmp_path / "case.s2p"
    path.write_text(text)
    with pytest.raises(rf.MeasurementError) as caught:
        rf.read_touchstone(path)
    print(f"Touchstone, {fault}: {caught.value}")


ROW = "1 0.1 0 2 0 0.01 0 0.2 0\n"


@pytest.mark.parametrize("line, unit, form, ohms", [
    ("# Hz S RI R 50", 1.0, "ri", 50.0),
    ("# GHz S RI R 50 ! as wrs2p writes it", 1e9, "ri", 50.0),
    ("#MHz S DB R 75", 1e6, "db", 75.0),
    ("# khz s ma r 50.0", 1e3, "ma", 50.0),
    ("# R 25 RI S Hz", 1.0, "ri", 25.0),
    ("# Hz", 1.0, "ma", 50.0),
    ("#", 1e9, "ma", 50.0)])
def test_touchstone_option_line_forms(tmp_path, line, unit, form, ohms):
    path = tmp_path / "case.s2p"
    path.write_text(f"{line}\n{ROW}")
    data = rf.read_touchstone(path)
    s21 = {"ri": 2.0, "ma": 2.0, "db": 10 ** (2 / 20)}[form]
    print(f"'{line}': {data.frequency[0]:g} Hz, S21 {data.s[0, 1, 0]:.4f}, R {data.reference_ohms} ohm")
    assert data.frequency[0] == unit and data.reference_ohms == ohms
    assert data.s[0, 1, 0] == pytest.approx(s21, rel=1e-12)


@pytest.mark.parametrize("fault, line, message", [
    ("unknown word last", "# GHz S RI R 50 X", "'x' is not Touchstone"),
    ("unknown word first", "# FOO GHz S RI R 50", "'foo' is not Touchstone"),
    ("misspelt format", "# GHz S RE R 50", "'re' is not Touchstone"),
    ("misspelt unit", "# GHZZ S RI R 50", "'ghzz' is not Touchstone"),
    ("R joined to its value", "# GHz S RI R50", "'r50' is not Touchstone"),
    ("R without a value", "# GHz S RI R", "R is not followed"),
    ("R not a number", "# GHz S RI R fifty", "'fifty' is not a number"),
    ("R of 0", "# GHz S RI R 0", "not above 0"),
    ("two units", "# GHz MHz S RI R 50", "frequency unit twice"),
    ("two formats", "# GHz S RI MA R 50", "format twice"),
    ("two parameters", "# GHz S S RI R 50", "parameter twice"),
    ("two references", "# GHz S RI R 50 R 75", "reference resistance twice")])
def test_touchstone_refuses_a_garbled_option_line(tmp_path, fault, line, message):
    path = tmp_path / "case.s2p"
    path.write_text(f"! two-port\n{line}\n{ROW}")
    with pytest.raises(rf.MeasurementError, match=message) as caught:
        rf.read_touchstone(path)
    print(f"option line, {fault}: {caught.value}")
    assert f"{path} line 2" in str(caught.value)


@pytest.mark.parametrize("fault, text, complex_values", [
    ("second sweep", " 1 2 \n 2 3 \n\n 1 2 \n", None),
    ("scales differ", " 1 2 1 5 \n 2 3 2.5 6 \n", None),
    ("odd columns", " 1 2 3 \n 2 3 4 \n", False),
    ("header against complex flag", " frequency a a \n 1 2 3 \n", False),
    ("header only", " frequency a \n", None)])
def test_wrdata_refuses(tmp_path, fault, text, complex_values):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(rf.MeasurementError) as caught:
        rf.read_wrdata(path, complex_values)
    print(f"wrdata, {fault}: {caught.value}")
    assert str(path) in str(caught.value)


def test_wrdata_complex_without_header(tmp_path):
    path = tmp_path / "complex.txt"
    path.write_text(" 1 0.5 -0.5 1 2 0 \n 2 0.25 0.25 2 1 1 \n")
    table = rf.read_wrdata(path, complex_values=True)
    print(f"two complex vectors: {table.vectors}")
    assert table.vector("1").tolist() == [0.5 - 0.5j, 0.25 + 0.25j] and table.vector("2").tolist() == [2, 1 + 1j]


# noise figure from .noise

def test_nf_of_a_matched_pad(pad_noise):
    # with the pad at 290 K its NF equals its loss; at 27 C only the pad warms, since the source is held at 290 K
    cold = rf.read_wrdata(pad_noise / "rf_pad_noise_290k.txt")
    warm = rf.read_wrdata(pad_noise / "rf_pad_noise_300k.txt")
    total = rf.read_wrdata(pad_noise / "rf_pad_noise_total_290k.txt")
    at_290 = rf.nf_at(cold, 5e9, 50.0)
    at_300 = rf.nf_at(warm, 5e9, 50.0, "inoise_spectrum")
    worst, where = rf.nf_max(warm, 1e7, 1e10, 50.0)
    average = rf.nf_total(total, 50.0, 1e10 - 1e7, "inoise_total")
    expected_warm = 10 * math.log10(1 + 9 * 300.15 / 290)
    print(f"10 dB pad: NF {at_290:.4f} dB at 290 K, {at_300:.4f} dB at 27 C (expected {expected_warm:.4f}), "
          f"largest {worst:.4f} dB at {where:.3g} Hz, from inoise_total {average:.4f} dB")
    assert at_290 == pytest.approx(10.0, abs=0.01)
    assert at_300 == pytest.approx(expected_warm, abs=0.01)
    assert average == pytest.approx(10.0, abs=0.02)
    with pytest.raises(rf.MeasurementError, match="outside the sweep"):
        rf.nf_at(cold, 10e9 * 1.001, 50.0)


def test_nf_from_output_noise():
    source = noise.source_density(50.0)
    factor = rf.factor_from_output_noise(np.sqrt(3 * source) * 2.0, 2.0, 50.0)
    print(f"output noise of 3 x 4kT0R through a gain of 2: F = {float(factor[0]):.4f}")
    assert factor == pytest.approx(4.0)
    with pytest.raises(rf.MeasurementError):
        rf.factor_from_output_noise([1e-9], [0.0], 50.0)
    with pytest.raises(rf.MeasurementError):
        rf.factor_from_input_noise([1e-9], 0.0)


# hybrid-pi elements, eq. 17

def card_value(name, text):
    """(coefficient, exponent) of a card line 'name = coefficient*(4/Nx)**exponent...' or of ikf."""
    if name == "ikf":
        match = re.search(r"^\+\s*ikf\s*=\s*'([-+0-9.Ee]+)\*\(Nx\*0\.25\)'", text, re.M)
        return float(match[1]), -1.0
    match = re.search(rf"^\+\s*{name}\s*=\s*'([-+0-9.Ee]+)\*\(4/Nx\)\*\*([0-9.]+)\*vbic_\w+'", text, re.M)
    return float(match[1]), float(match[2])


def test_card_terms_match_the_kit():
    text = HBT_CARD.read_text(errors="replace")
    text = text[text.index(".subckt npn13G2 "):text.index(".ends npn13G2")]
    terms = {name: card_value(name, text) for name in ("re", "rbx", "rbi", "ikf")}
    print(f"npn13G2 card at Nx = 4: {terms}")
    for nx in (1, 4, 10):
        card = hybrid.npn13g2_card(nx)
        scale = {name: (4 / nx) ** exponent for name, (_, exponent) in terms.items()}
        print(f"Nx = {nx}: re {card['re']:.3f} ohm, rb {card['rb']:.3f} ohm, ikf {1e3 * card['ikf']:.2f} mA")
        assert card["re"] == pytest.approx(terms["re"][0] * scale["re"])
        assert card["rb"] == pytest.approx(terms["rbx"][0] * scale["rbx"] + terms["rbi"][0] * scale["rbi"])
        assert card["ikf"] == pytest.approx(terms["ikf"][0] * scale["ikf"])


# Listed miss: at 4.5 mA the card's ikf of 9 mA cuts gm by about a quarter, so the form with re alone
# reads about 17 % above the simulated terminal gm. The knee term below brings it within 2 %.
@pytest.mark.xfail(strict=True, reason="miss: eq. 17 with re alone is about 17 % above ngspice at 4.5 mA (high injection)")
def test_gm_against_npn13g2_with_re(npn_gm):
    point, card = npn_gm[0], hybrid.npn13g2_card(4)
    plain = rf.transconductance(point["ic_q"])
    with_re = rf.transconductance(point["ic_q"], emitter_ohms=card["re"])
    beta = point["ic_q"] / point["ib_q"]
    with_rb = rf.transconductance(point["ic_q"], emitter_ohms=card["re"], base_ohms=card["rb"], beta=beta)
    print(f"Ic {1e3 * point['ic_q']:.3f} mA at 27 C (self-heating {point['rise_k']:.1f} K): "
          f"gm {plain:.4f} S plain, {with_re:.4f} S with re = {card['re']} ohm, {with_rb:.4f} S with rb too")
    print(f"simulated: intrinsic @q[gm] {point['gm_q']:.4f} S, terminal ratio at 1 GHz {point['gm_ac']:.4f} S; "
          f"with re the form is {100 * (with_re / point['gm_ac'] - 1):+.1f} % off")
    assert abs(with_re / point["gm_ac"] - 1) < 0.10


@pytest.mark.parametrize("index", [0, 1], ids=["4.5 mA", "6.5 mA"])
def test_gm_against_npn13g2_with_re_and_knee(npn_gm, index):
    point, card = npn_gm[index], hybrid.npn13g2_card(4)
    intrinsic = rf.transconductance(point["ic_q"], knee_amps=card["ikf"])
    terminal = rf.transconductance(point["ic_q"], emitter_ohms=card["re"], knee_amps=card["ikf"])
    print(f"Ic {1e3 * point['ic_q']:.3f} mA, with the card's ikf of {1e3 * card['ikf']:.1f} mA: intrinsic "
          f"{intrinsic:.4f} S against @q[gm] {point['gm_q']:.4f} S, with re {terminal:.4f} S against "
          f"{point['gm_ac']:.4f} S ({100 * (terminal / point['gm_ac'] - 1):+.1f} %)")
    assert abs(terminal / point["gm_ac"] - 1) < 0.10
    assert abs(intrinsic / point["gm_q"] - 1) < 0.10


def test_gm_forms_at_plan_point():
    card = hybrid.npn13g2_card(4)
    plain = rf.transconductance(6.5e-3)
    with_re = rf.transconductance(6.5e-3, emitter_ohms=card["re"])
    print(f"6.5 mA: re {card['re']} ohm, gm {plain:.4f} S plain, {with_re:.4f} S with re")
    assert card["re"] == pytest.approx(7.13)
    assert plain == pytest.approx(0.25, rel=0.02) and with_re == pytest.approx(0.09, rel=0.02)


def test_other_hybrid_elements():
    gm = rf.transconductance(4.5e-3)
    beta = 500.0
    print(f"r_pi {rf.r_pi(beta, gm):.1f} ohm, C_pi {1e15 * rf.c_pi(gm, 300e9):.2f} fF, "
          f"C_mu {1e15 * rf.c_mu(2e-15, -1.0, 0.558, 0.12):.3f} fF, r_o {rf.r_o(189, 4.5e-3) / 1e3:.1f} kohm")
    assert rf.r_pi(beta, gm) == pytest.approx(rf.r_pi_from_base(4.5e-3 / beta))
    assert rf.c_pi(gm, 300e9) == pytest.approx(gm * 1 / (2 * math.pi * 300e9))
    assert rf.c_mu(2e-15, 0.0, 0.558, 0.12) == pytest.approx(2e-15)
    assert rf.c_mu(2e-15, -1.0, 0.558, 0.12) < 2e-15
    assert rf.r_o(189, 4.5e-3) == pytest.approx(42000)
    with pytest.raises(rf.MeasurementError):
        rf.c_mu(2e-15, 0.6, 0.558, 0.12)
    with pytest.raises(rf.MeasurementError):
        rf.transconductance(1e-3, base_ohms=30.0)
    with pytest.raises(rf.MeasurementError):
        rf.transconductance(0.0)


# command

def test_command_figures(pad_sp, gain_sp, pad_noise, tmp_path):
    pad = pad_sp / "rf_pad.s2p"
    curve = tmp_path / "dc.txt"
    curve.write_text("".join(f" {x:.6e} {3.3 - 25 * min(max(x - 0.87, 0), 0.03):.6e}\n"
                             for x in np.linspace(0.8, 1.0, 201)))
    gain = rf.read_touchstone(gain_sp)
    cases = [
        (["s21", pad, "--at", 1e9, "--name", "s21_1g_db"], "s21_1g_db", rf.s21_db_at(rf.read_touchstone(pad), 1e9)),
        (["bandwidth", gain_sp], "bw3db_ghz", rf.s21_bandwidth(gain) / 1e9),
        (["kmin", gain_sp, "--from", 0.1e9, "--to", 40e9], "k_min", rf.k_min(gain, 0.1e9, 40e9)[0]),
        (["detmax", gain_sp, "--from", 0.1e9, "--to", 40e9], "det_max", rf.det_max(gain, 0.1e9, 40e9)[0]),
        (["s11max", gain_sp, "--to", 8e9], "s11_max_db", rf.s11_max_db(gain, 8e9)[0]),
        (["nf", pad_noise / "rf_pad_noise_290k.txt", "--source", 50, "--at", 5e9], "nf_db", 10.0),
        (["nf", pad_noise / "rf_pad_noise_300k.txt", "--source", 50, "--from", 1e7, "--to", 1e10,
          "--name", "nf_max_db"], "nf_max_db", 10 * math.log10(1 + 9 * 300.15 / 290)),
        (["nftotal", pad_noise / "rf_pad_noise_total_290k.txt", "--source", 50, "--bandwidth", 1e10 - 1e7,
          "--vector", "inoise_total"], "nf_db", 10.0),
        (["dcgain", curve, "--from", 0.875, "--to", 0.895], "dc_gain", -25.0)]
    for arguments, name, expected in cases:
        status, printed, _ = figures_of(arguments)
        assert status == 0 and list(printed) == [name]
        assert bench.one(printed, name) == pytest.approx(expected, rel=1e-5, abs=0.01)


def test_command_failures(pad_sp, pad_noise, tmp_path):
    pad = pad_sp / "rf_pad.s2p"
    truncated = tmp_path / "truncated.s2p"
    truncated.write_text(pad.read_text().rstrip().rsplit(" ", 2)[0] + "\n")
    flat = tmp_path / "flat.s2p"
    flat.write_text("# GHz S RI R 50\n" + "".join(f"{f} 0.1 0 2 0 0.01 0 0.2 0\n" for f in range(1, 41)))
    cases = [
        (["s21", pad, "--at", 41e9], str(pad)),
        (["s21", tmp_path / "absent.s2p", "--at", 1e9], "absent.s2p"),
        (["s21", truncated, "--at", 1e9], "truncated.s2p"),
        (["bandwidth", flat], "flat.s2p"),
        (["kmin", pad, "--from", 0.5e9, "--to", 40e9], str(pad)),
        (["nf", pad_noise / "rf_pad_noise_290k.txt", "--source", 50], "--at"),
        (["nf", pad_noise / "rf_pad_noise_290k.txt", "--source", 50, "--at", 20e9], "rf_pad_noise_290k.txt")]
    for arguments, named in cases:
        status, printed, error = figures_of(arguments)
        assert status == 1 and not printed and named in error
    status, printed, _ = figures_of(["s21", pad])
    assert status == 2 and not printed


def test_command_tone_figures(tmp_path):
    tones = importlib.import_module("acaprim.rf.tones")
    f1, f2 = 1.0e9, 1.1e9
    time = np.arange(20001) * 1e-12
    voltage = (0.1 * np.sin(2 * np.pi * f1 * time) + 0.1 * np.sin(2 * np.pi * f2 * time)
               + 1e-3 * np.sin(2 * np.pi * (2 * f1 - f2) * time) + 2e-3 * np.sin(2 * np.pi * (2 * f2 - f1) * time))
    run = tmp_path / "twotone.txt"
    run.write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, voltage)))

    # the worse side: -10 dBm fundamentals against the 2 mV product at 2 f2 - f1
    expected = -10.0 + (-10.0 - 10 * math.log10(2e-3 ** 2 / 100 / 1e-3)) / 2
    direct = tones.two_tone(time, voltage, (10e-9, 20e-9), 50.0, f1, f2, -20.0).intercept
    status, printed, _ = figures_of(["tones", run, "--f1", f1, "--f2", f2, "--window", 10e-9, 20e-9,
                                     "--input-dbm", -20.0])
    print(f"two tones: OIP3 {direct.oip3_dbm:.4f} dBm from acaprim.rf.tones, {expected:.4f} dBm from the tone amplitudes")
    assert status == 0 and list(printed) == ["oip3_dbm", "iip3_dbm"]
    assert bench.one(printed, "oip3_dbm") == pytest.approx(direct.oip3_dbm, abs=1e-4)
    assert bench.one(printed, "oip3_dbm") == pytest.approx(expected, abs=0.01)
    assert bench.one(printed, "iip3_dbm") == pytest.approx(direct.iip3_dbm, abs=1e-4)

    # a sweep that compresses softly above -10 dBm input
    inputs = np.arange(-30.0, 1.0, 1.0)
    outputs = inputs + 12.0 - 10 * np.log10(1 + 10 ** ((inputs + 10.0) / 10))
    sweep = tmp_path / "compress.txt"
    sweep.write_text("".join(f" {x:.6f} {y:.9f}\n" for x, y in zip(inputs, outputs)))
    direct = tones.op1db(np.column_stack([inputs, outputs]))
    status, printed, _ = figures_of(["compress", sweep])
    print(f"compression: OP1dB {direct.output_dbm:.4f} dBm from acaprim.rf.tones")
    assert status == 0 and bench.one(printed, "op1db_dbm") == pytest.approx(direct.output_dbm, abs=1e-4)


def test_command_without_tones(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "acaprim.rf.tones", None)
    status = command.main(["tones", "run.txt", "--f1", "1e9", "--f2", "1.1e9", "--window", "0", "1e-8"])
    error = capsys.readouterr().err
    print(f"without tones.py: status {status}, {error.strip()}")
    assert status == 1 and "tones.py" in error

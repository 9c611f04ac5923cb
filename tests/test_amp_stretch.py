"""Amplifier compression and two-tone benches"""

import importlib.util
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from acaprim import bench
from acaprim import corners as limit_corners
from acaprim.rf import tones
from conftest import ROOT, kit_environment

CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "amp"
CUBIC = CASES / "amp_stretch_cubic.spice"
# the tt header as signoff writes it, from the kit under PDK_ROOT
HEADER = limit_corners.header(limit_corners.read(ROOT / "signoff" / "receive_path.limits.toml")[0])
OHMS = 50.0


def load(name):
    spec = importlib.util.spec_from_file_location(f"amp_stretch_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


compress = load("compress")
twotone = load("twotone")


# environment

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    from acaprim.amp import cell
    path = tmp_path_factory.mktemp("amp_netlist") / "wideband_amp.spice"
    cell.write(path)
    print(f"netlist: written by acaprim.amp.cell.write to {path}")
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("amp_header") / "tt.spice"
    path.write_text(HEADER)
    return path


def run_bench(name, netlist, header, folder, vdd="2.5"):
    """(exit code, output, figures) of one bench under a signoff-like environment."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = kit_environment() | {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1", "SIGNOFF_VDD12": "1.2"}
    print(f"running {name} on {netlist.name} in {folder}")
    done = subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output)
    return done.returncode, output, bench.printed(done.stdout)


# runs on the amplifier at tt

# far wider than the specification, they catch a dead or broken measurement
RANGES = {"compress": {"op1db_dbm": (-20, 10)}, "twotone": {"oip3_dbm": (-10, 25), "iip3_dbm": (-25, 10)}}


@pytest.mark.parametrize("name", ["compress", "twotone"])
def test_bench_at_tt(name, netlist, header, tmp_path):
    code, output, figures = run_bench(name, netlist, header, tmp_path)
    assert code == 0, output
    assert set(figures) == set(RANGES[name]), f"{name} printed {sorted(figures)}"
    for figure, (low, high) in RANGES[name].items():
        value = bench.one(figures, figure)
        print(f"{name}.{figure} = {value:.6g}, sane from {low} to {high}")
        assert low <= value <= high
    if name == "compress":
        assert len(re.findall(r"^compress: .* dBm in, .* dBm out, gain", output, re.M)) == len(compress.LEVELS_DBM)
    else:
        assert len(re.findall(r"^twotone: .* side, OIP3", output, re.M)) == 2


# cubic stand-in

def stand_in(folder, a3=None, through=None, reference=None):
    """The cubic stand-in, with a3, the element between the cubic and OUT, or the reference resistor replaced."""
    text = CUBIC.read_text()
    swaps = []
    if a3 is not None:
        swaps.append((".param cubic_a1=4 cubic_a3=-400", f".param cubic_a1=4 cubic_a3={a3:g}"))
    if through is not None:
        swaps.append(("RTHROUGH CORE OUT 1m", through))
    if reference is not None:
        swaps.append(("RREF P VSSR 40k", reference))
    for old, new in swaps:
        assert text.count(old) == 1, f"{CUBIC.name} lacks '{old}'"
        text = text.replace(old, new)
    path = folder / "stand_in.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def stand_in_values():
    """a1, a3 and the resistors of the stand-in, read from its file."""
    text = CUBIC.read_text()
    a1, a3 = (float(value) for value in re.search(r"cubic_a1=(\S+) cubic_a3=(\S+)", text).groups())
    assert re.search(r"^RIN IN VSS 50$", text, re.M) and re.search(r"^RDC OUT VSS 100k$", text, re.M)
    return a1, a3, 50.0, 100e3


def series_resonator(frequency, henry=30e-9):
    """Lines of a series LC between the cubic and OUT, resonant at frequency."""
    farads = 1 / ((2 * math.pi * frequency) ** 2 * henry)
    return f"LTHROUGH CORE MID {henry:g}\nCTHROUGH MID OUT {farads:.9g}", (henry, farads)


def through_ohms(frequency, element):
    if element is None:
        return 1e-3
    henry, farads = element
    omega = 2 * math.pi * frequency
    return 1j * omega * henry + 1 / (1j * omega * farads)


def ratios(frequency, block, element):
    """(v(IN) / source, v(load) / cubic) at a frequency, from the stand-in's and the bench's ideal elements."""
    _, _, rin, rdc = stand_in_values()
    capacitor = 1 / (2j * math.pi * frequency * block)
    into = rin / (OHMS + capacitor + rin)
    branch = OHMS + capacitor
    shunt = 1 / (1 / rdc + 1 / branch)
    out = shunt / (through_ohms(frequency, element) + shunt) * OHMS / branch
    return abs(into), abs(out)


def two_tone_by_hand(element):
    """{frequency: output dBm} of the stand-in in the two-tone bench: a1 x + a3 x^3 of two tones."""
    a1, a3, _, _ = stand_in_values()
    f1, f2 = twotone.F1, twotone.F2
    source = twotone.source_amplitude(twotone.TONE_DBM)
    x1 = source * ratios(f1, twotone.BLOCK_FARADS, element)[0]
    x2 = source * ratios(f2, twotone.BLOCK_FARADS, element)[0]
    cubic = {f1: a1 * x1 + a3 * x1 * (0.75 * x1**2 + 1.5 * x2**2), f2: a1 * x2 + a3 * x2 * (0.75 * x2**2 + 1.5 * x1**2),
             2 * f1 - f2: 0.75 * a3 * x1**2 * x2, 2 * f2 - f1: 0.75 * a3 * x1 * x2**2}
    return {frequency: tones.dbm(abs(value) * ratios(frequency, twotone.BLOCK_FARADS, element)[1], OHMS)
            for frequency, value in cubic.items()}


def side_oip3(fundamental, product):
    return fundamental + (fundamental - product) / 2


# a series resonator below the tones tilts the response down across them, one above tilts it up
TILTS = {"flat": None, "falling": 0.87e9, "rising": 1.15e9}


@pytest.mark.parametrize("tilt", TILTS)
def test_two_tone_against_hand_calculation(tilt, header, tmp_path):
    through, element = (None, None) if TILTS[tilt] is None else series_resonator(TILTS[tilt])
    code, output, figures = run_bench("twotone", stand_in(tmp_path, through=through), header, tmp_path / "run")
    assert code == 0, output

    # compare every power with its own frequency. Resampling ngspice's steps reads the products about 0.03 dB low, and
    # the trapezoidal rule moves the resonator's response by about 0.01 dB.
    expected = two_tone_by_hand(element)
    printed = {round(float(frequency) * 1e9): float(power)
               for power, frequency in re.findall(r"^twotone:\s+(\S+) dBm at (\S+) GHz", output, re.M)}
    assert set(printed) == {round(frequency) for frequency in expected}
    for frequency, power in expected.items():
        print(f"{tilt}: {printed[round(frequency)]:.3f} dBm at {frequency / 1e9:.2f} GHz, {power:.3f} dBm by hand")
        tolerance = 0.02 if frequency in (twotone.F1, twotone.F2) else 0.05
        assert printed[round(frequency)] == pytest.approx(power, abs=tolerance)

    # judge the worse side: the smaller tone against the larger product
    f1, f2 = twotone.F1, twotone.F2
    lower, upper = expected[2 * f1 - f2], expected[2 * f2 - f1]
    fundamental, product = min(expected[f1], expected[f2]), max(lower, upper)
    worse = side_oip3(fundamental, product)
    better = side_oip3(max(expected[f1], expected[f2]), min(lower, upper))
    found = bench.one(figures, "oip3_dbm")
    print(f"{tilt}: OIP3 {found:.3f} dBm, {worse:.3f} dBm by hand on the worse side, {better:.3f} dBm on the better")
    assert found == pytest.approx(worse, abs=0.05)
    assert bench.one(figures, "iip3_dbm") == pytest.approx(twotone.TONE_DBM + (fundamental - product) / 2, abs=0.05)
    if tilt == "flat":
        assert expected[f1] == pytest.approx(expected[f2], abs=0.01)
    else:
        assert better - worse > 1.0
        assert (upper > lower) == (tilt == "rising")


def test_compression_against_hand_calculation(header, tmp_path):
    code, output, figures = run_bench("compress", stand_in(tmp_path), header, tmp_path / "run")
    assert code == 0, output

    # the 1 dB point of a1 x + a3 x^3 lies at x = sqrt(0.145 |a1/a3|) on IN
    a1, a3, _, _ = stand_in_values()
    level = math.sqrt(0.145 * abs(a1 / a3))
    into, out = ratios(compress.TONE_HZ, compress.BLOCK_FARADS, None)
    expected_in = tones.dbm(level / into / 2, OHMS)
    expected_out = tones.dbm(a1 * level * 10 ** (-1 / 20) * out, OHMS)
    found_in = float(re.search(r"1 dB point at (\S+) dBm in", output)[1])
    found_out = bench.one(figures, "op1db_dbm")
    print(f"cubic: 1 dB point at {found_in:.3f} dBm in and {found_out:.3f} dBm out, "
          f"{expected_in:.3f} and {expected_out:.3f} dBm by hand")
    assert found_in == pytest.approx(expected_in, abs=0.05)
    assert found_out == pytest.approx(expected_out, abs=0.05)


def test_sweep_that_never_compresses_fails(header, tmp_path):
    code, output, figures = run_bench("compress", stand_in(tmp_path, a3=0), header, tmp_path / "run")
    assert code != 0
    assert "never compresses" in output
    assert not figures


@pytest.mark.parametrize("name", ["compress", "twotone"])
def test_dead_reference_fails(name, header, tmp_path):
    broken = stand_in(tmp_path, reference="RREF P VSSR 40meg")
    code, output, figures = run_bench(name, broken, header, tmp_path / "run")
    assert code != 0
    assert "reference is dead" in output
    assert not figures


# broken inputs

def undefined_width(text):
    return text.replace("rppd w=", "rppd w={wgarbled} l0=", 1)


def no_amplifier(text):
    return text.replace(".subckt wideband_amp", ".subckt wideband_amplifier", 1)


GARBLES = {"undefined parameter": undefined_width, "no wideband_amp": no_amplifier}


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("name", ["compress", "twotone"])
def test_garbled_netlist_fails(name, garble, netlist, header, tmp_path):
    broken = tmp_path / "garbled.spice"
    broken.write_text(GARBLES[garble](netlist.read_text()))
    assert broken.read_text() != netlist.read_text()
    code, output, figures = run_bench(name, broken, header, tmp_path / "run")
    assert code != 0
    assert not figures


@pytest.mark.parametrize("name", ["compress", "twotone"])
def test_failed_transient_fails(name, header, tmp_path):
    # a node with no solution from 5 ns on stops the transient after an operating point that converges
    stuck = "RTHROUGH CORE OUT 1m\nRSTUCK STUCK VSS 1\nBSTUCK STUCK VSS I = time > 5e-9 ? (v(STUCK) > 0 ? 1 : -1) : 0"
    code, output, figures = run_bench(name, stand_in(tmp_path, through=stuck), header, tmp_path / "run")
    assert code != 0
    assert "ngspice exited" in output
    assert not figures
    log = (tmp_path / "run" / f"{name}.ngspice.log").read_text()
    assert "op0 = " in log and "Timestep too small" in log


# drive and measurement, without ngspice

@pytest.mark.parametrize("segment, whole", [(10e-9, True), (2e-9, True), (10.05e-9, False), (1e-9, False)])
def test_segments_hold_whole_periods(segment, whole):
    print(f"segment of {segment:g} s at {compress.TONE_HZ:g} Hz: whole {whole}")
    if whole:
        assert len(compress.drive_lines(segment=segment)) == len(compress.LEVELS_DBM)
    else:
        with pytest.raises(bench.BenchError, match="whole number"):
            compress.drive_lines(segment=segment)


@pytest.mark.parametrize("levels", [(-40, -37, -37), (-37, -40, -34)])
def test_levels_that_do_not_rise_fail(levels):
    print(f"levels {levels} must fail")
    with pytest.raises(bench.BenchError, match="do not rise"):
        compress.drive_lines(levels=levels)


def stepped_cubic(levels, a1=4.0, a3=-400.0, points_per_period=100):
    """time and a1 x + a3 x^3 for the bench's stepped drive on a matched input, without blocks."""
    segment, frequency = compress.SEGMENT, compress.TONE_HZ
    time = np.arange(round(len(levels) * segment * frequency * points_per_period) + 1) / (frequency * points_per_period)
    index = np.minimum((time / segment).astype(int), len(levels) - 1)
    amplitude = np.array([compress.source_amplitude(level) / 2 for level in levels])[index]
    drive = amplitude * np.sin(2 * math.pi * frequency * time)
    return time, a1 * drive + a3 * drive**3


def test_drive_chain_sums_to_each_level():
    levels = compress.LEVELS_DBM
    lines = compress.drive_lines()
    amplitudes = np.cumsum([float(line.split("sin(")[1].split()[1]) for line in lines])
    delays = [float(line.split("sin(")[1].split()[3].rstrip(")")) for line in lines]
    for level, amplitude in zip(levels, amplitudes):
        assert tones.dbm(amplitude / 2, OHMS) == pytest.approx(level, abs=1e-6)
    assert delays == pytest.approx([index * compress.SEGMENT for index in range(len(levels))])
    assert lines[-1].split()[1] == "sig" and lines[0].split()[2] == "0"
    print(f"{len(lines)} steps from {levels[0]} to {levels[-1]} dBm, each {compress.SEGMENT:g} s")


def test_sweep_reads_each_segment():
    time, voltage = stepped_cubic(compress.LEVELS_DBM)
    points = compress.sweep(time, voltage)
    found = tones.op1db(points)
    level = math.sqrt(0.145 * 4.0 / 400.0)
    expected = tones.dbm(4.0 * level * 10 ** (-1 / 20), OHMS)
    print(f"stepped cubic: OP1dB {found.output_dbm:.3f} dBm, {expected:.3f} dBm by hand")
    assert [point[0] for point in points] == list(compress.LEVELS_DBM)
    assert found.gain_db == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert found.output_dbm == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("first, second, lower, upper", [(0.5, 0.4, 2e-3, 1e-3), (0.4, 0.5, 1e-3, 2e-3)])
def test_measure_reports_the_worse_side(first, second, lower, upper, capsys):
    f1, f2 = twotone.F1, twotone.F2
    start, stop = twotone.WINDOW
    time = np.linspace(start, stop, 40001)
    voltage = sum(amplitude * np.cos(2 * math.pi * frequency * time)
                  for frequency, amplitude in ((f1, first), (f2, second), (2 * f1 - f2, lower), (2 * f2 - f1, upper)))
    found = twotone.measure(time, voltage)
    printed = capsys.readouterr().out
    print(printed)
    worse = side_oip3(tones.dbm(0.4, OHMS), tones.dbm(2e-3, OHMS))
    sides = {name: float(value) for name, value in re.findall(r"(lower|upper) side, OIP3 (\S+) dBm", printed)}
    assert found.intercept.oip3_dbm == pytest.approx(worse, abs=1e-6)
    assert sides["lower"] == pytest.approx(side_oip3(tones.dbm(first, OHMS), tones.dbm(lower, OHMS)), abs=1e-3)
    assert sides["upper"] == pytest.approx(side_oip3(tones.dbm(second, OHMS), tones.dbm(upper, OHMS)), abs=1e-3)

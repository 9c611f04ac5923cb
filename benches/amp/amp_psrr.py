"""Wideband amplifier supply rejection on bond wires"""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402
from acaprim.rf import readers, sparams, sweep, tones  # noqa: E402

WIRE_HENRY = 1e-9
WIRE_OHM = 0.1
# the substrate between die VSS and die VSSR, and the low value that shows the margin
LINK_OHM = 100.0
LOW_LINK_OHM = 10.0
# The wells on VCC and the wiring couple die VCC to die VSS. Nothing in the schematic holds that capacitance, so the
# bench adds the whole 0.3 pF that the layout is allowed, and shows the rejection without it as well.
WELL_FARADS = 0.3e-12
NO_WELL_FARADS = 1e-18
AC_SWEEP = "dec 20 1k 1g"
LOW, HIGH = 1e3, 1e9
GAIN_AT = 1e9
# one tone on VCC, on exact bins of a 100 ns window that starts once the source has settled
TONE_HZ = 0.97e9
TONE_VOLTS = 0.02
WINDOW = (20e-9, 120e-9)
TONE_STEP = 10e-12
Q2 = "xdut.xcore.xq2"


def rejection_db(ripple, output):
    """20 log10 |ripple / output| at each point."""
    ripple = sweep.finite_array(ripple, "ripple")
    output = sweep.finite_array(output, "output")
    if ripple.size != output.size:
        raise BenchError(f"{ripple.size} ripple values for {output.size} output values")
    if np.any(np.abs(ripple) == 0):
        raise BenchError("a ripple of 0 has no rejection")
    return -sparams.db(output / ripple)


def least_rejection(frequency, ripple, output, low=LOW, high=HIGH):
    """(smallest rejection in dB from low to high, its frequency)."""
    frequency = sweep.frequencies(frequency, "rejection frequency")
    rejection = np.atleast_1d(rejection_db(ripple, output))
    if rejection.size != frequency.size:
        raise BenchError(f"{rejection.size} rejection values for {frequency.size} frequencies")
    chosen = sweep.band(frequency, low, high, "rejection")
    return sweep.least(frequency[chosen], rejection[chosen])


def tone_rejection_db(time, ripple, output, frequency=TONE_HZ, window=WINDOW):
    """Rejection of one coherent tone from the ripple's spectrum to the output's."""
    amplitudes = []
    for name, values in (("ripple", ripple), ("output", output)):
        found = tones.spectrum(time, values, window, benchkit.PORT_OHMS, [frequency])
        amplitude = float(found.amplitude[found.bin(frequency)])
        if not amplitude > 0:
            raise BenchError(f"the {name} holds no tone at {frequency:.6g} Hz")
        amplitudes.append(amplitude)
    return 20 * math.log10(amplitudes[0] / amplitudes[1]), amplitudes


def deck_lines(link_ohm=LINK_OHM):
    wire = f"{WIRE_HENRY:g}"
    return [f"Vboard board_vcc 0 dc {{vdd}} ac 1 sin({{vdd}} {TONE_VOLTS:g} {TONE_HZ:g})",
            "* bond wires and the substrate link",
            f"Lwire_vcc board_vcc wire_vcc {wire}", f"Rwire_vcc wire_vcc VCC {WIRE_OHM:g}",
            f"Lwire_vss VSS wire_vss {wire}", f"Rwire_vss wire_vss 0 {WIRE_OHM:g}",
            f"Lwire_vssr VSSR wire_vssr {wire}", f"Rwire_vssr wire_vssr 0 {WIRE_OHM:g}",
            f"Rlink VSS VSSR {link_ohm:g}",
            f"Cwell VCC VSS {WELL_FARADS:g}",
            "* RF source and load on board ground",
            *benchkit.terminations()]


def main():
    dut = benchkit.dut()
    setup, found, typical = dut.setup, dut.devices, dut.typical
    reference = dut.reference
    collector = benchkit.device_named(found, Q2, "hbt").current

    # run the ripple with each link, S21 on the same set-up, then one tone
    control = [*benchkit.op_control([reference, collector]),
               f"ac {AC_SWEEP}", "wrdata psrr_ac.txt v(board_vcc) v(load)",
               f"alter rlink = {LOW_LINK_OHM:g}", f"ac {AC_SWEEP}", "wrdata psrr_ac_low.txt v(board_vcc) v(load)",
               f"alter rlink = {LINK_OHM:g}", f"alter cwell = {NO_WELL_FARADS:g}", f"ac {AC_SWEEP}",
               "wrdata psrr_ac_nowell.txt v(board_vcc) v(load)", f"alter cwell = {WELL_FARADS:g}",
               "alter @vboard[acmag] = 0", "alter @vsig[acmag] = 1",
               f"ac lin 1 {GAIN_AT:g} {GAIN_AT:g}", "wrdata psrr_s21.txt v(sig) v(load)",
               "set filetype=binary", "save v(board_vcc) v(load)",
               # the trapezoidal rule stopped at the tone's first picosecond (timestep too small at tt and wcs_cold), and
               # with Q1 on Nx 10 so did Gear at wcs_cold under the default 10 Newton iterations a time point
               "option method=gear itl4=200",
               f"tran {TONE_STEP:g} {WINDOW[1]:g} 0 {TONE_STEP:g}", "write psrr_tone.raw v(board_vcc) v(load)"]
    title = "amp_psrr: ripple on the board's VCC to OUT, on bond wires"
    output = benchkit.simulate(setup, "amp_psrr", benchkit.deck(setup, title, deck_lines(), control, klu=False))
    values = benchkit.op_values(output, [reference, collector])
    benchkit.check_reference(values[reference], typical)

    # find the least rejection over the band
    results = {}
    cases = (("psrr_ac.txt", LINK_OHM, "0.3 pF"), ("psrr_ac_low.txt", LOW_LINK_OHM, "0.3 pF"),
             ("psrr_ac_nowell.txt", "nowell", "no"))
    for name, key, well in cases:
        table = readers.read_wrdata(setup.folder / name)
        results[key] = least_rejection(table.scale, table.vector("v(board_vcc)"), table.vector("v(load)"))
        link = LINK_OHM if key == "nowell" else key
        print(f"amp_psrr: {link:g} ohm link, {well} capacitance from VCC to VSS, least rejection "
              f"{results[key][0]:.3f} dB at {results[key][1]:.4g} Hz", flush=True)

    # measure the tone
    raw = benchkit.read_raw(setup.folder / "psrr_tone.raw")
    time = benchkit.raw_vector(raw, "time", "psrr_tone.raw")
    tone, (ripple, out) = tone_rejection_db(time, benchkit.raw_vector(raw, "v(board_vcc)", "psrr_tone.raw"),
                                            benchkit.raw_vector(raw, "v(load)", "psrr_tone.raw"))
    print(f"amp_psrr: tone at {TONE_HZ / 1e9:g} GHz, {1e3 * ripple:.4g} mV on the board's VCC, "
          f"{1e6 * out:.4g} uV at OUT", flush=True)

    # read the gain of the packaged set-up
    table = readers.read_wrdata(setup.folder / "psrr_s21.txt")
    s21 = sparams.db(2 * table.vector("v(load)") / table.vector("v(sig)"))

    bench.figure("ac_min_db", results[LINK_OHM][0])
    bench.figure("tone_db", tone)
    bench.figure("ac_min_10ohm_db", results[LOW_LINK_OHM][0])
    bench.figure("i_q2_ma", 1e3 * values[collector])
    bench.figure("s21_1g_db", float(np.atleast_1d(s21)[0]))


if __name__ == "__main__":
    bench.main("amp_psrr", main)

"""Wideband amplifier two-tone intercept at 1 GHz"""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.rf import tones  # noqa: E402

F1, F2 = 0.99e9, 1.01e9
# Each tone has -35 dBm available, 16 dB below the input 1 dB point at tt, where IM3 rose 3.2 dB per dB from -40 to
# -30 dBm. Lower levels leave IM3 so small that a reltol of 1e-4 moved OIP3 by 0.14 dB at -40 dBm.
TONE_DBM = -35.0
# a 100 ns window holds whole periods of both tones and both products, after 20 ns of settling
WINDOW = (20e-9, 120e-9)
STEP = 1 / (100 * (2 * F2 - F1))
# The RF ports keep the sp bench's 1 uF blocks, because the tones barely shift the bias. At tt, 10 nF blocks read
# the same OIP3 within 0.01 dB. Smaller blocks were worse: 1 nF read 0.06 dB high, since its start-up transient
# (100 ns) leaks into the IM3 bins, and 50 pF read 0.2 dB low, since it is 160 ohm at the 20 MHz beat.
BLOCK_FARADS = benchkit.BLOCK_FARADS
RAW = "twotone.raw"


def source_amplitude(power_dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return 2 * math.sqrt(2 * benchkit.PORT_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def deck_lines():
    ohms, amplitude = f"{benchkit.PORT_OHMS:g}", source_amplitude(TONE_DBM)
    return [*benchkit.supplies(),
            "* two tones in series behind one 50 ohm source, 50 ohm load",
            f"Vtone1 tone1 0 dc 0 sin(0 {amplitude:.9g} {F1:g})",
            f"Vtone2 sig tone1 dc 0 sin(0 {amplitude:.9g} {F2:g})",
            f"Rsig sig src {ohms}", f"Cblock_in src IN {BLOCK_FARADS:g}", f"Cblock_out OUT load {BLOCK_FARADS:g}",
            f"Rload load 0 {ohms}"]


def measure(time, voltage, window=WINDOW, input_dbm=TONE_DBM):
    """The two-tone result of the load voltage, with each side's own intercept printed beside the verdict."""
    found = tones.two_tone(time, voltage, window, benchkit.PORT_OHMS, F1, F2, input_dbm=input_dbm)
    powers = {F1: found.f1_dbm, F2: found.f2_dbm, 2 * F1 - F2: found.lower_dbm, 2 * F2 - F1: found.upper_dbm}
    for frequency, power in powers.items():
        print(f"twotone: {power:8.3f} dBm at {frequency / 1e9:.2f} GHz", flush=True)

    # pair each product with the tone beside it
    sides = (("lower", found.f1_dbm, found.lower_dbm), ("upper", found.f2_dbm, found.upper_dbm))
    for name, fundamental, product in sides:
        side = tones.intercept((fundamental, fundamental), (product, product), input_dbm)
        print(f"twotone: {name} side, OIP3 {side.oip3_dbm:.3f} dBm and IIP3 {side.iip3_dbm:.3f} dBm", flush=True)
    return found


def main():
    dut = benchkit.dut()
    setup, typical = dut.setup, dut.typical
    reference = dut.reference

    # run the operating point and both tones in one deck
    control = [*benchkit.op_control([reference]), "set filetype=binary", "save v(load)",
               f"tran {STEP:.4g} {WINDOW[1]:g} 0 {STEP:.4g}", f"write {RAW} v(load)"]
    title = f"twotone: {F1 / 1e9:g} and {F2 / 1e9:g} GHz at {TONE_DBM:g} dBm each"
    output = benchkit.run_deck(setup, "twotone", title, deck_lines(), control)
    benchkit.check_reference(benchkit.op_values(output, [reference])[reference], typical)

    # measure on the worse side
    raw = benchkit.read_raw(setup.folder / RAW)
    found = measure(benchkit.raw_vector(raw, "time", RAW), benchkit.raw_vector(raw, "v(load)", RAW))
    bench.figure("oip3_dbm", found.intercept.oip3_dbm)
    bench.figure("iip3_dbm", found.intercept.iip3_dbm)


if __name__ == "__main__":
    bench.main("twotone", main)

"""Wideband amplifier compression at 1 GHz"""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402
from acaprim.rf import tones  # noqa: E402

TONE_HZ = 1e9
# available input power of each point, in 1 dB steps wherever a corner may reach its 1 dB point
LEVELS_DBM = (-40, -37, -34, -31, -28, -26, -24, *range(-23, -9), -8, -6)
# each level holds for a segment of whole periods, and the second half of the segment is measured
SEGMENT = 10e-9
STEP = 1 / (100 * TONE_HZ)
# The RF ports are blocked by 50 pF (3.2 ohm at 1 GHz), not the board's 1 uF. The drive shifts the DC level at IN,
# and 50 pF recharges through the input's bias within a segment, where 1 uF would take most of a millisecond.
# Segments of 20 ns moved OP1dB by 0.03 dB at tt.
BLOCK_FARADS = 50e-12
RAW = "compress.raw"


def source_amplitude(power_dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return 2 * math.sqrt(2 * benchkit.PORT_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def windows(levels=LEVELS_DBM, segment=SEGMENT):
    """The measured second half of each level's segment."""
    return [((index + 0.5) * segment, (index + 1) * segment) for index in range(len(levels))]


def drive_lines(levels=LEVELS_DBM, frequency=TONE_HZ, segment=SEGMENT):
    """A chain of delayed sine sources whose sum steps to each level at the start of its segment, on node sig."""
    periods = frequency * segment
    if abs(periods - round(periods)) > 1e-9 * periods or round(periods) < 2:
        raise BenchError(f"a segment of {segment:g} s holds {periods:.6g} periods of {frequency:g} Hz, "
                         "not a whole number of at least 2")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError(f"the levels {levels} do not rise")

    # add each step in phase, since every segment starts on a whole period
    lines, below, previous = [], "0", 0.0
    for index, level in enumerate(levels):
        amplitude = source_amplitude(level)
        top = "sig" if index == len(levels) - 1 else f"drive{index}"
        lines.append(f"Vstep{index} {top} {below} dc 0 sin(0 {amplitude - previous:.9g} {frequency:g} "
                     f"{index * segment:g})")
        below, previous = top, amplitude
    return lines


def deck_lines():
    ohms = f"{benchkit.PORT_OHMS:g}"
    return [*benchkit.supplies(),
            "* stepped drive from a 50 ohm source, 50 ohm load",
            *drive_lines(), f"Rsig sig src {ohms}",
            f"Cblock_in src IN {BLOCK_FARADS:g}", f"Cblock_out OUT load {BLOCK_FARADS:g}", f"Rload load 0 {ohms}"]


def sweep(time, voltage, levels=LEVELS_DBM, segment=SEGMENT, frequency=TONE_HZ):
    """(input dBm, output dBm) of each level, the output read at the fundamental in its own window."""
    points = []
    for level, window in zip(levels, windows(levels, segment)):
        output = tones.tone_power(time, voltage, window, benchkit.PORT_OHMS, frequency)
        print(f"compress: {level:6.1f} dBm in, {output:7.3f} dBm out, gain {output - level:7.3f} dB", flush=True)
        points.append((float(level), output))
    return points


def main():
    dut = benchkit.dut()
    setup, typical = dut.setup, dut.typical
    reference = dut.reference

    # run the operating point and the stepped drive in one deck
    stop = len(LEVELS_DBM) * SEGMENT
    control = [*benchkit.op_control([reference]), "set filetype=binary", "save v(load)",
               f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"write {RAW} v(load)"]
    title = f"compress: {TONE_HZ / 1e9:g} GHz drive stepped from {LEVELS_DBM[0]} to {LEVELS_DBM[-1]} dBm"
    output = benchkit.run_deck(setup, "compress", title, deck_lines(), control)
    benchkit.check_reference(benchkit.op_values(output, [reference])[reference], typical)

    # measure every level and find the 1 dB point
    raw = benchkit.read_raw(setup.folder / RAW)
    time = benchkit.raw_vector(raw, "time", RAW)
    found = tones.op1db(sweep(time, benchkit.raw_vector(raw, "v(load)", RAW)))
    print(f"compress: small-signal gain {found.gain_db:.3f} dB, 1 dB point at {found.input_dbm:.3f} dBm in",
          flush=True)
    bench.figure("op1db_dbm", found.output_dbm)


if __name__ == "__main__":
    bench.main("compress", main)

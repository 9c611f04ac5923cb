"""Wideband amplifier S-parameters"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402
from acaprim.rf import readers, sparams, sweep  # noqa: E402

LOW, HIGH = 10e6, 40e9
MATCH_HIGH = 8e9
GAIN_AT = 1e9
# Both sweeps stop at 100 GHz, on the decade grid, because only then do sp and ac place their points alike.
SWEEP = "dec 40 10meg 100g"
TOUCHSTONE = "sp.s2p"
TERMINATED = "sp_ac.txt"


def crosscheck_db(frequency, s21, vout, low=LOW, high=HIGH):
    """(largest |S21 - 2 Vout/Vs| in dB from low to high, its frequency), the source at 1 V."""
    frequency = sweep.frequencies(frequency, "cross-check frequency")
    s21 = sweep.finite_array(s21, "S21")
    vout = sweep.finite_array(vout, "terminated output")
    if not frequency.size == s21.size == vout.size:
        raise BenchError(f"{frequency.size} frequencies for {s21.size} S21 values and {vout.size} output values")
    chosen = sweep.band(frequency, low, high, "cross-check")
    difference = np.abs(sparams.db(s21[chosen]) - sparams.db(2 * vout[chosen]))
    return sweep.greatest(frequency[chosen], difference)


def deck_lines():
    lines = [*benchkit.supplies(),
             "* sp ports through DC blocks",
             "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50", f"Cport1 port1 IN {benchkit.BLOCK_FARADS:g}",
             "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50", f"Cport2 OUT port2 {benchkit.BLOCK_FARADS:g}",
             "* a second copy between a 50 ohm source and a 50 ohm load",
             f"Xcheck INx OUTx VCC VSS VSSR {benchkit.CELL}", *benchkit.terminations("x", "dc 0 ac 1")]
    return lines


def main():
    dut = benchkit.dut()
    setup, typical = dut.setup, dut.typical
    reference = dut.reference

    # run the operating point, sp and the terminated ac in one deck
    control = [*benchkit.op_control([reference]), f"sp {SWEEP}", "let Rbase = 50", f"wrs2p {TOUCHSTONE}",
               f"ac {SWEEP}", f"wrdata {TERMINATED} v(loadx)"]
    output = benchkit.run_deck(setup, "sp", "sp: wideband amplifier between 50 ohm ports", deck_lines(), control)
    benchkit.check_reference(benchkit.op_values(output, [reference])[reference], typical)

    # read both runs on one grid
    data = readers.read_touchstone(setup.folder / TOUCHSTONE)
    table = readers.read_wrdata(setup.folder / TERMINATED)
    if table.scale.size != data.frequency.size or not np.allclose(table.scale, data.frequency, rtol=1e-6):
        raise BenchError("the sp and ac sweeps have different frequencies")
    if not np.any(np.abs(data.frequency / GAIN_AT - 1) < 1e-6):
        raise BenchError(f"the sp sweep has no point at {GAIN_AT:g} Hz")
    print(f"sp: {data.frequency.size} points from {data.frequency[0]:.4g} to {data.frequency[-1]:.4g} Hz", flush=True)

    # measure gain and bandwidth from the gain maximum
    s21 = data.parameter("S21")
    gain = sparams.db(s21)
    peak = int(np.argmax(gain))
    print(f"sp: S21 peaks at {gain[peak]:.3f} dB at {data.frequency[peak] / 1e9:.4g} GHz", flush=True)
    bench.figure("s21_1g_db", sparams.s21_db_at(data, GAIN_AT))
    # A gain that never falls 3 dB below its peak within the sweep (an open feedback path, for one) has no
    # bandwidth. The figure is then left out, so that its row fails on a missing value while the others are judged.
    try:
        bandwidth = sparams.s21_bandwidth(data)
    except sweep.MeasurementError as error:
        print(f"sp: no bandwidth, so bw3db_ghz is not printed: {error}", flush=True)
    else:
        bench.figure("bw3db_ghz", bandwidth / 1e9)

    # compare S21 with 2 Vout/Vs of the terminated copy
    worst, where = crosscheck_db(data.frequency, s21, table.vector("v(loadx)"))
    print(f"sp: S21 and 2 Vout/Vs differ most at {where / 1e9:.4g} GHz", flush=True)
    bench.figure("s21_xcheck_db", worst)

    # check stability and input match
    k, k_at = sparams.k_min(data, LOW, HIGH)
    det, det_at = sparams.det_max(data, LOW, HIGH)
    s11, s11_at = sparams.s11_max_db(data, MATCH_HIGH, LOW)
    print(f"sp: K least at {k_at / 1e9:.4g} GHz, |det S| largest at {det_at / 1e9:.4g} GHz, "
          f"S11 largest at {s11_at / 1e9:.4g} GHz", flush=True)
    bench.figure("k_min", k)
    bench.figure("det_max", det)
    bench.figure("s11_max_8g_db", s11)


if __name__ == "__main__":
    bench.main("sp", main)

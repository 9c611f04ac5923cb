"""Wideband amplifier start-up on VCC ramps"""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402

VCC_MARK = 0.95
SETTLE_BAND = 0.02
SETTLE_RAMP = "ramp_10ns"


def samples(time, values, what):
    """time and values as finite arrays of one length, time rising strictly."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise BenchError(f"{what}: {time.shape} time points for {values.shape} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError(f"{what} holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{what}: time does not rise strictly")
    return time, values


def crossing_time(time, values, level, index):
    """The time between samples index and index + 1 where values pass level, interpolated linearly."""
    low, high = values[index], values[index + 1]
    if high == low:
        return time[index + 1]
    share = min(max((level - low) / (high - low), 0.0), 1.0)
    return time[index] + share * (time[index + 1] - time[index])


def settle_time(time, vcc, current, target, vdd, band=SETTLE_BAND, mark=VCC_MARK):
    """Seconds from VCC first reaching mark * vdd to the current entering, for good, band * |target| around target."""
    time, vcc = samples(time, vcc, "VCC")
    _, current = samples(time, current, "supply current")
    target, vdd = float(target), float(vdd)
    if not (math.isfinite(target) and target != 0):
        raise BenchError(f"operating-point current {target} A gives no settling band")
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"vdd of {vdd} V gives no VCC mark")

    # find VCC at its mark
    above = np.nonzero(vcc >= mark * vdd)[0]
    if not above.size:
        raise BenchError(f"VCC never reaches {mark:.0%} of {vdd} V")
    first = above[0]
    start = time[0] if first == 0 else crossing_time(time, vcc, mark * vdd, first - 1)

    # find the last sample outside the band after the mark
    limit = band * abs(target)
    outside = np.nonzero((np.abs(current - target) > limit) & (time >= start))[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise BenchError(f"the supply current ends at {1e3 * current[-1]:.4g} mA, outside {band:.0%} of its "
                         f"operating-point {1e3 * target:.4g} mA")
    edge = target + math.copysign(limit, current[last] - target)
    return max(crossing_time(time, current, edge, last) - start, 0.0)


def op_ratio(end, op, what="value"):
    """A value at the end of a ramp against its operating-point value."""
    end, op = float(end), float(op)
    if not (math.isfinite(end) and math.isfinite(op)) or op == 0:
        raise BenchError(f"{what}: {end} at the end of the ramp against {op} at the operating point")
    return end / op


def main():
    dut = benchkit.dut()
    setup, found, typical = dut.setup, dut.devices, dut.typical
    vectors = benchkit.ramp_vectors(found)

    # check the operating point before the ramps
    ops = benchkit.operating_point(setup, "startup_op", vectors)
    ops = {vector.lower(): value for vector, value in ops.items()}
    ops["reference"] = benchkit.reference_total(ops, found)
    benchkit.check_reference(ops["reference"], typical)
    ramps = benchkit.shared_ramps(setup, found, ops, "startup")
    for waveforms in ramps.values():
        waveforms["reference"] = benchkit.reference_total(waveforms, found)

    # compare each ramp's end with the operating point
    watched = {"reference current": ("reference", 1.0), "VREG": ("v(xdut.vreg)", 1.0), "supply current": ("i(vvcc)", -1.0)}
    for name, *_ in benchkit.RAMPS:
        waveforms = ramps[name]
        for what, (vector, sign) in watched.items():
            ratio = op_ratio(waveforms[vector][-1], ops[vector], f"{what} on {name}")
            print(f"{name}: {what} ends at {sign * waveforms[vector][-1]:.6g}, operating point {sign * ops[vector]:.6g}",
                  flush=True)
            bench.figure("op_ratio", ratio)

    # time the supply current into its band on the fast ramp
    waveforms = ramps[SETTLE_RAMP]
    settle = settle_time(waveforms["time"], waveforms["v(vcc)"], -waveforms["i(vvcc)"], -ops["i(vvcc)"], setup.vdd)
    print(f"{SETTLE_RAMP}: supply current within {SETTLE_BAND:.0%} of {-1e3 * ops['i(vvcc)']:.4g} mA "
          f"{1e9 * settle:.4g} ns after VCC reaches {VCC_MARK:.0%}", flush=True)
    bench.figure("settle_ns", 1e9 * settle)


if __name__ == "__main__":
    bench.main("startup", main)

"""Wideband amplifier safe operating area"""

import itertools
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402

OP = "the operating point"


def finite_values(values, what):
    """values as a 1-D float array, refused when empty or not finite."""
    array = np.atleast_1d(np.asarray(values, dtype=float))
    if array.ndim != 1 or not array.size:
        raise BenchError(f"{what} holds no values")
    if not np.all(np.isfinite(array)):
        raise BenchError(f"{what} holds values that are not finite")
    return array


def voltage(voltages, node, what):
    """A node's voltage, or its waveform, from {node: value}; ground is 0."""
    if node == "0":
        return 0.0
    if node not in voltages:
        raise BenchError(f"{what}: no voltage of {node}")
    return voltages[node]


def largest_difference(terminals, what):
    """(largest |V(a) - V(b)| over every pair of terminals and every sample, (a, b), sample index).

    terminals maps a terminal's name to its voltage or waveform; all waveforms have one length.
    """
    if len(terminals) < 2:
        raise BenchError(f"{what}: {len(terminals)} terminals give no pair")
    arrays = {name: finite_values(value, f"{what} terminal {name}") for name, value in terminals.items()}
    length = max(array.size for array in arrays.values())
    if any(array.size not in (1, length) for array in arrays.values()):
        raise BenchError(f"{what}: terminal waveforms of different lengths")
    best = None
    for first, second in itertools.combinations(arrays, 2):
        difference = np.abs(np.broadcast_to(arrays[first] - arrays[second], (length,)))
        index = int(np.argmax(difference))
        if best is None or difference[index] > best[0]:
            best = (float(difference[index]), (first, second), index)
    return best


def per_emitter_ma(collector_amps, emitters):
    """Collector current per emitter in mA."""
    amps = finite_values(collector_amps, "collector current")[0]
    if not (isinstance(emitters, int) and emitters >= 1):
        raise BenchError(f"{emitters} emitters")
    return 1e3 * abs(amps) / emitters


def density_ma_per_um(amps, width_um):
    """Current per um of width in mA/um."""
    amps = finite_values(amps, "rppd current")[0]
    width_um = float(width_um)
    if not (math.isfinite(width_um) and width_um > 0):
        raise BenchError(f"rppd width of {width_um} um")
    return 1e3 * abs(amps) / width_um


def greatest(values, what):
    """(name, value) of the largest of {name: value}; the first wins a tie."""
    if not values:
        raise BenchError(f"no {what} to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{what} of {name} is {value}")
    name = max(values, key=values.get)
    return name, values[name]


def least(values, what):
    """(name, value) of the smallest of {name: value}; the first wins a tie."""
    name, value = greatest({key: -value for key, value in values.items()}, what)
    return name, -value


def short(path):
    return path.removeprefix("xdut.").upper()


def node_values(values):
    """{node: value} from {v(node): value}."""
    return {name[2:-1]: value for name, value in values.items() if name.startswith("v(") and name.endswith(")")}


def main():
    dut = benchkit.dut()
    setup, found, typical = dut.setup, dut.devices, dut.typical
    hbts = [device for device in found if device.kind == "hbt"]
    lvs = [device for device in found if device.kind == "lv"]
    resistors = [device for device in found if device.kind == "rppd"]
    if not hbts or not resistors:
        raise BenchError(f"the netlist holds {len(hbts)} npn13G2 and {len(resistors)} rppd")
    print(f"soa: {len(hbts)} npn13G2, {len(lvs)} sg13_lv devices, {len(resistors)} rppd segments", flush=True)

    # read the operating point, the reference first
    vectors = benchkit.ramp_vectors(found) + [device.current for device in hbts + resistors]
    ops = {vector.lower(): value for vector, value in benchkit.operating_point(setup, "soa_op", vectors).items()}
    reference = benchkit.reference_total(ops, found)
    ratio = benchkit.reference_ratio(reference, typical)
    bench.figure("ref_ratio", ratio)
    benchkit.check_reference(reference, typical)
    quiescent = node_values(ops)
    ramps = benchkit.shared_ramps(setup, found, ops, "soa")
    sweeps = {name: (waveforms["time"], node_values(waveforms)) for name, waveforms in ramps.items()}

    # find each HBT's Vce, quiescent and over both ramps
    quiet_vce, peak_vce = {}, {}
    print("soa: npn13G2 Vce (quiescent; largest over both ramps)", flush=True)
    for device in hbts:
        collector, _, emitter = device.nets[:3]
        quiet_vce[device.path] = float(voltage(quiescent, collector, device.path) - voltage(quiescent, emitter, device.path))
        peak, where = quiet_vce[device.path], OP
        for name, (time, nodes) in sweeps.items():
            vce = finite_values(voltage(nodes, collector, device.path) - voltage(nodes, emitter, device.path),
                                f"{device.path} Vce on {name}")
            index = int(np.argmax(vce))
            if vce[index] > peak:
                peak, where = float(vce[index]), f"{name} at {1e6 * time[index]:.4g} us"
        peak_vce[device.path] = peak
        print(f"  {short(device.path):14s} Nx {device.emitters}  {quiet_vce[device.path]:.4f} V;  {peak:.4f} V at {where}",
              flush=True)

    # find each sg13_lv device's largest terminal difference
    lv_peak = {}
    print("soa: sg13_lv largest difference between two terminals", flush=True)
    for device in lvs:
        names = benchkit.KIT_TERMINALS[device.model]
        terminals = {name: voltage(quiescent, net, device.path) for name, net in zip(names, device.nets)}
        value, pair, _ = largest_difference(terminals, device.path)
        where = OP
        for ramp, (time, nodes) in sweeps.items():
            terminals = {name: voltage(nodes, net, device.path) for name, net in zip(names, device.nets)}
            found_value, found_pair, index = largest_difference(terminals, f"{device.path} on {ramp}")
            if found_value > value:
                value, pair, where = found_value, found_pair, f"{ramp} at {1e6 * time[index]:.4g} us"
        lv_peak[device.path] = value
        print(f"  {short(device.path):14s} {device.model}  {value:.4f} V from {pair[0]} to {pair[1]} at {where}",
              flush=True)

    # scale the quiescent currents
    per_emitter = {device.path: per_emitter_ma(ops[device.current.lower()], device.emitters) for device in hbts}
    density = {device.path: density_ma_per_um(ops[device.current.lower()], device.width_um) for device in resistors}

    # report the worst of each
    name, value = greatest(peak_vce, "HBT Vce")
    print(f"soa: largest Vce in {short(name)}", flush=True)
    bench.figure("vce_max_v", value)
    # a diode-connected HBT sits at its Vbe by construction, so only the others bound the smallest Vce
    amplifying = {device.path: quiet_vce[device.path] for device in hbts if device.nets[0] != device.nets[1]}
    name, value = least(amplifying, "quiescent Vce of an HBT that is not diode-connected")
    print(f"soa: smallest quiescent Vce in {short(name)}, diode-connected HBTs left out", flush=True)
    bench.figure("vce_min_v", value)
    name, value = greatest(lv_peak, "sg13_lv terminal difference")
    print(f"soa: largest sg13_lv terminal difference in {short(name)}", flush=True)
    bench.figure("lv_max_v", value)
    name, value = greatest(per_emitter, "collector current per emitter")
    print(f"soa: largest current per emitter in {short(name)}", flush=True)
    bench.figure("ic_per_emitter_ma", value)
    name, value = greatest(density, "rppd current density")
    print(f"soa: largest rppd current density in {short(name)}", flush=True)
    bench.figure("rppd_ma_per_um", value)


if __name__ == "__main__":
    bench.main("soa", main)

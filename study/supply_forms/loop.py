#!/usr/bin/env python3
"""Regulator loop gain and load step"""

import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402
from acaprim.rf import readers  # noqa: E402

REGULATOR = "wideband_regulator"
SENSE_GATES = ("XME1", "XMS1")
OPEN_CELL = "wideband_amp_loop"
OPEN_DUT = f"Xdut IN OUT VCC VSS VSSR VREG VSENSE {OPEN_CELL}"
# the break: VSENSE follows VREG at DC through the inductor, the source drives it through the capacitor above
BREAK_HENRY = 1e9
INJECT_FARADS = 1.0
SWEEP = "dec 40 1k 100g"
GAIN_TABLE = "loop_gain.txt"
# load step on VREG
STEP_AMPS = 1e-3
STEP_RISE = 100e-12
STEP_AT = 5e-9
STEP_TIME = 1e-6
STEP_PRINT = 10e-12
STEP_TABLE = "load_step.txt"
SETTLE_BAND = 0.02


# netlist with the sense opened

def open_netlist(text):
    """A copy of the netlist whose error and offset amplifiers sense VSENSE, with VREG and VSENSE as ports."""
    cells = bench.subcircuits(text)
    if REGULATOR not in cells or benchkit.CELL not in cells:
        raise BenchError(f"the netlist holds no {REGULATOR} and {benchkit.CELL} to open")
    lines, inside, patched = [], None, []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1]
            if inside == REGULATOR:
                line = f"{line} VSENSE"
            elif inside == benchkit.CELL:
                line = f".subckt {OPEN_CELL} {' '.join(words[2:])} VREG VSENSE"
        elif keyword == ".ends":
            inside = None
        elif inside == REGULATOR and words and words[0].upper() in SENSE_GATES:
            if len(words) < 3 or words[2].upper() != "VREG":
                raise BenchError(f"{words[0]} does not have its gate on VREG: '{line.strip()}'")
            words[2] = "VSENSE"
            line = " ".join(words)
            patched.append(words[0].upper())
        elif inside == benchkit.CELL and words and words[-1] == REGULATOR:
            if "VREG" not in [word.upper() for word in words[1:-1]]:
                raise BenchError(f"the regulator instance '{line.strip()}' does not reach VREG")
            line = " ".join([*words[:-1], "VSENSE", words[-1]])
        lines.append(line)
    if sorted(patched) != sorted(SENSE_GATES):
        raise BenchError(f"opened {', '.join(patched) or 'no gate'}, not {', '.join(SENSE_GATES)}")
    return "* the regulator's sense opened for a loop-gain measurement; a bench copy, not a cell\n" + \
        "\n".join(lines) + "\n"


def deck(setup, netlist, title, lines, control):
    text = [title, f'.include "{setup.header}"', f'.include "{netlist}"', benchkit.GMIN_OPTION, "", OPEN_DUT,
            *benchkit.supplies(),
            *benchkit.terminations(), *lines, "", ".control", "set wr_vecnames", *control, ".endc", ".end", ""]
    return "\n".join(text)


# loop-gain margins

def crossing(x, y, index, level):
    """x where y passes level between samples index and index + 1, linear in y."""
    low, high = y[index], y[index + 1]
    share = 0.5 if high == low else (level - low) / (high - low)
    return x[index] + share * (x[index + 1] - x[index])


def wrap_degrees(angle):
    """An angle in degrees, wrapped to (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def margins(frequency, gain):
    """(phase margin in degrees, unity-gain frequency, lowest gain margin in dB, its frequency) of a loop gain T.

    T is positive at DC for negative feedback. Every crossing of |T| = 1 is judged and the least phase margin is
    kept. The gain margin is -20 log |T| at every crossing of the phase through -180 degrees, the lowest kept, so
    a crossing below the unity-gain frequency shows as a negative margin. Where the phase never gets there, it is
    -20 log |T| at the top of the sweep and its frequency is None.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise BenchError(f"{frequency.shape} frequencies for {gain.shape} loop-gain values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise BenchError("the loop gain holds values that are not finite, or frequencies that do not rise")
    if np.any(gain == 0):
        raise BenchError("the loop gain is 0 at some frequency")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(wrap_degrees(phase[0])) > 90:
        raise BenchError(f"the loop gain's phase at {frequency[0]:.4g} Hz is {wrap_degrees(phase[0]):.1f} degrees: "
                         "the feedback is not negative there")
    logf = np.log10(frequency)

    # phase margin at each unity-gain crossing
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        if level[index] == 0 and index > 0:
            continue
        where = crossing(logf, level, index, 0.0)
        angle = np.interp(where, logf[index:index + 2], phase[index:index + 2])
        found.append((float(wrap_degrees(angle + 180.0)), float(10 ** where)))
    if not found:
        raise BenchError(f"|T| never crosses 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz "
                         f"({level.min():.1f} to {level.max():.1f} dB)")
    pm, ugf = min(found)

    # gain margin at each phase crossing of -180 degrees
    lag = phase + 180.0
    turns = np.floor(lag / 360.0)
    gains = []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        where = crossing(logf, lag, index, 360.0 * max(turns[index], turns[index + 1]))
        gains.append((-float(np.interp(where, logf[index:index + 2], level[index:index + 2])), float(10 ** where)))
    if gains:
        gm, gm_at = min(gains)
    else:
        gm, gm_at = -float(level[-1]), None
    return pm, ugf, gm, gm_at


def read_loop_gain(path):
    """(frequency, T) from the wrdata table of v(vreg) and v(vsense)."""
    table = readers.read_wrdata(path)
    vreg, vsense = table.vector("v(vreg)"), table.vector("v(vsense)")
    if not (np.iscomplexobj(vreg) and np.iscomplexobj(vsense)):
        raise BenchError(f"{path} holds no complex ac data")
    if np.any(np.abs(vsense) == 0):
        raise BenchError(f"{path}: the injected VSENSE is 0 at some frequency")
    return table.scale, -vreg / vsense


# load step

def step_response(time, voltage, start, band=SETTLE_BAND):
    """(overshoot in %, ringing periods, settling time after start) of a rail's response to a load step.

    Every value is taken against the settled rail, the mean of the last twentieth of the record. The slow
    offset path returns the rail to its set point, so the response is a droop that recovers rather than a step,
    and the rail before the step counts as part of the record. The overshoot is the largest swing past the
    settled value on the far side from the largest departure, against that departure. The rail has settled
    once it stays within band of the largest departure, which must happen in the first three quarters of the
    record, and the ringing periods are half the crossings of the settled value before then.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 10:
        raise BenchError(f"{time.shape} time points for {voltage.shape} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) <= 0):
        raise BenchError("the step response holds values that are not finite, or times that do not rise")
    before = time < start
    after = time >= start
    if not before.any() or after.sum() < 10:
        raise BenchError(f"the record does not hold both sides of the step at {start:g} s")

    # departures from the settled rail, the rail before the step first
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    final = float(np.mean(voltage[tail]))
    moments = np.concatenate([[start], time[after]])
    departure = np.concatenate([[voltage[before][-1]], voltage[after]]) - final
    largest = int(np.argmax(np.abs(departure)))
    if abs(departure[largest]) < 1e-9:
        raise BenchError("the load step does not move the rail")
    side = math.copysign(1.0, departure[largest])
    overshoot = max(0.0, 100 * float(np.max(-side * departure[largest:])) / abs(departure[largest]))

    # settling, then the crossings of the settled value before it
    outside = np.nonzero(np.abs(departure) > band * abs(departure[largest]))[0]
    last = int(outside[-1])
    if moments[last] > start + 0.75 * (time[-1] - start):
        raise BenchError(f"the rail has not settled within {band:.0%} of its largest departure in the first three "
                         "quarters of the record")
    settle = float(moments[last] - start)
    signs = np.sign(departure[largest:last + 1])
    crossings = int(np.count_nonzero(signs[:-1] * signs[1:] < 0))
    return overshoot, crossings / 2, settle


def main():
    setup = benchkit.setup()
    text = setup.netlist.read_text()
    found = benchkit.devices(text)
    typical = benchkit.reference_amps(text)
    reference = benchkit.reference_current(found)
    netlist = setup.folder / "loop_netlist.spice"
    netlist.write_text(open_netlist(text))

    # loop gain through the opened sense
    lines = [f"Lbreak VREG VSENSE {BREAK_HENRY:g}", f"Cinject VSENSE inject {INJECT_FARADS:g}",
             "Vinject inject 0 dc 0 ac 1"]
    control = [*benchkit.op_control([reference, "v(vreg)"]), f"ac {SWEEP}", f"wrdata {GAIN_TABLE} v(vreg) v(vsense)"]
    output = benchkit.simulate(setup, "loop_gain", deck(setup, netlist, "loop: regulator loop gain, sense opened",
                                                        lines, control))
    values = benchkit.op_values(output, [reference, "v(vreg)"])
    benchkit.check_reference(values[reference], typical)
    print(f"loop: VREG {values['v(vreg)']:.4f} V with the sense opened", flush=True)
    frequency, gain = read_loop_gain(setup.folder / GAIN_TABLE)
    print(f"loop: |T| {20 * math.log10(abs(gain[0])):.2f} dB at {frequency[0]:.4g} Hz", flush=True)
    pm, ugf, gm, gm_at = margins(frequency, gain)
    where = f"at {gm_at / 1e6:.4g} MHz" if gm_at else f"at the top of the sweep, {frequency[-1] / 1e9:.4g} GHz, " \
                                                     "with no phase crossing"
    print(f"loop: gain margin {gm:.2f} dB {where}", flush=True)
    bench.figure("pm_deg", pm)
    bench.figure("ugf_mhz", ugf / 1e6)
    bench.figure("gm_db", gm)

    # load step on the closed loop
    pulse = f"pulse(0 {STEP_AMPS:g} {STEP_AT:g} {STEP_RISE:g} {STEP_RISE:g} 1 2)"
    lines = ["Vclose VSENSE VREG dc 0", f"Iload VREG 0 {pulse}"]
    # Gear integration, because the trapezoidal rule stopped on a too-small time step at 8.7 ns with no step applied
    control = ["option method=gear", f"tran {STEP_PRINT:g} {STEP_AT + STEP_TIME:g} 0 {STEP_PRINT:g}", f"wrdata {STEP_TABLE} v(vreg)"]
    benchkit.simulate(setup, "load_step", deck(setup, netlist, "loop: 1 mA load step on VREG", lines, control))
    table = readers.read_wrdata(setup.folder / STEP_TABLE)
    overshoot, periods, settle = step_response(table.scale, table.vector("v(vreg)"), STEP_AT)
    rail = table.vector("v(vreg)")
    droop = float(np.max(np.abs(rail[table.scale >= STEP_AT] - rail[table.scale < STEP_AT][-1])))
    print(f"loop: VREG settles within {SETTLE_BAND:.0%} of its largest departure {1e9 * settle:.3g} ns after the step", flush=True)
    bench.figure("step_droop_mv", 1e3 * droop)
    bench.figure("step_overshoot_pct", overshoot)
    bench.figure("step_ring_periods", periods)


if __name__ == "__main__":
    bench.main("loop", main)

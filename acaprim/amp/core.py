"""Netlist of the wideband amplifier core"""

import dataclasses
import math

from acaprim.amp import parts, sizing

PORTS = ["IN", "OUT", "VREG", "VSS", "NBIAS"]


@dataclasses.dataclass
class StartUp:
    # VREG at which the switch opens, in Vbe of the detector XQD; VREG itself settles at 2.5 Vbe
    threshold_per_vbe: float = 2.35
    divider_ohm: float = 40e3
    detector_emitter_ohm: float = 5e3
    gate_pulldown_ohm: float = 200e3
    source_ohm: float = 300.0


def mirror(result):
    """The sink's reference unit XMR and its copies XMS, as many fingers as the ratio asks."""
    unit = sizing.SINK_UNIT
    size = f"l={unit['length_um']:g}u"
    lines = [f"XMR NBIAS NBIAS VSS VSS sg13_lv_nmos w={unit['width_um']:g}u {size} ng={unit['fingers']}"]
    remaining, index = result.mirror_ratio, 0
    while remaining:
        units = min(remaining, sizing.SINK_UNITS_PER_INSTANCE)
        index += 1
        lines.append(f"XMS{index} OUT NG VSS VSS sg13_lv_nmos w={units * unit['width_um']:g}u {size} "
                     f"ng={units * unit['fingers']}")
        remaining -= units
    return lines


def startup(values=None):
    """hv PMOS switch from VREG into IN, closed until VREG reaches threshold_per_vbe times the Vbe of XQD."""
    values = values or StartUp()
    lines = []
    add = lines.extend

    # compare VREG with a multiple of a Vbe
    add(parts.rppd("RDT", "VREG", "DB", (values.threshold_per_vbe - 1) * values.divider_ohm, 0.5))
    add(parts.rppd("RDB", "DB", "VSS", values.divider_ohm, 0.5))
    add(["XQD DC DB DE VSS npn13G2 Nx=1"])
    add(parts.rppd("RDE", "DE", "VSS", values.detector_emitter_ohm, 0.5))

    # The detector's collector sits on a PMOS diode, so that its Vce stays a Vgs below VREG while it is off.
    add(["XMD DC DC VREG VREG sg13_hv_pmos w=4u l=1u ng=1",
         "XMZ Z DC VREG VREG sg13_hv_pmos w=4u l=1u ng=1"])
    add(parts.rppd("RZ", "Z", "VSS", values.gate_pulldown_ohm, 0.5))

    # Only the switch's drain is on IN. Its source resistor stays off the input, where it would add noise.
    add(parts.rppd("RI", "VREG", "IS", values.source_ohm, 1.0))
    add(["XMI IN Z IS IS sg13_hv_pmos w=40u l=0.4u ng=4"])
    return lines


def netlist(result):
    """The wideband_core subcircuit written from a sizing result."""
    targets, resistors = result.targets, result.resistors
    lines = [f"* wideband_core: S21 {result.predictions[0].s21_db:.2f} dB, Ic1 {1e3 * result.predictions[0].ic1:.3f} mA, "
             f"sink {1e3 * result.sink_amps:.3f} mA, NBIAS {1e6 * result.nbias_amps:.2f} uA, "
             f"VREG {result.vreg:.4f} V at tt",
             f".subckt wideband_core {' '.join(PORTS)}"]
    add = lines.extend

    # gain stage and follower
    add([f"XQ1 C1 IN E1 VSS npn13G2 Nx={targets.q1_nx}", f"XQ2 C2 C1 OUT VSS npn13G2 Nx={targets.q2_nx}"])
    add(resistors["RE1"].lines("E1", "VSS"))
    add(resistors["RL"].lines("VREG", "C1"))
    add(resistors["RF"].lines("OUT", "IN"))
    add(resistors["RP"].lines("VREG", "IN"))
    add(resistors["RC2"].lines("VREG", "C2"))
    add(parts.cmim("CB2", "C2", "VSS", targets.cb2_farads))

    # sink mirror with a low-pass on its gate
    add(mirror(result))
    add(sizing.resistor("RG", targets.rg_ohm, targets.widths_um["RG"]).lines("NBIAS", "NG"))
    add(parts.cmim("CG", "NG", "VSS", targets.cg_farads))

    # While VREG rises, Q1 stays off until IN reaches a Vbe, and its collector follows VREG past 1.4 V. The
    # start-up switch pulls IN up meanwhile and opens before VREG settles.
    add(startup())
    lines.append(".ends wideband_core")
    text = "\n".join(lines) + "\n"
    if " m=" in text or not math.isfinite(result.vreg):
        raise sizing.SizingError("the core netlist holds an m= multiplier or an unsized value")
    return text


def main():
    print(netlist(sizing.size()), end="")


if __name__ == "__main__":
    main()

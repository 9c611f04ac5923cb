"""Netlist of the wideband amplifier core"""

import math

from acaprim.amp import parts, sizing

PORTS = ["IN", "OUT", "VREG", "VSS", "NBIAS"]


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
    lines.append(".ends wideband_core")
    text = "\n".join(lines) + "\n"
    if " m=" in text or not math.isfinite(result.vreg):
        raise sizing.SizingError("the core netlist holds an m= multiplier or an unsized value")
    return text


def main():
    print(netlist(sizing.size()), end="")


if __name__ == "__main__":
    main()

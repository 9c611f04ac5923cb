"""Filtered supply rail, the alternative to the regulator"""

import dataclasses

from acaprim.amp import parts, regulator

PORTS = regulator.PORTS


@dataclasses.dataclass
class Filtered(regulator.Reference):
    # series rppd from VCC and the rail's cap_cmim; the core's own ripple cancellation does the rest
    series_ohm: float = 53.0
    series_width_um: float = 10.0


def netlist(filtered=None):
    """The wideband_filtered subcircuit: the same reference and bias as the regulator, and no loop."""
    f = filtered or Filtered()
    lines = [f"* reference_amps {f.reference_amps:g}", f".subckt wideband_filtered {' '.join(PORTS)}"]
    lines.extend(regulator.reference(f))
    lines.extend(parts.rppd_parallel("RS", "VCC", "VREG", f.series_ohm, f.series_width_um, 4))
    lines.extend(parts.cmim("CREG", "VREG", "VSSR", f.decoupling_farads))
    lines.append(".ends")
    return "\n".join(lines) + "\n"

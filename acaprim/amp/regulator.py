"""Local regulated rail of the wideband amplifier"""

import dataclasses

from acaprim.amp import parts

PORTS = ["VCC", "VREG", "VSS", "VSSR", "NBIAS"]


@dataclasses.dataclass
class Reference:
    # Vbe/R reference, its start-up, and the core's sink reference on NBIAS
    reference_amps: float = 50e-6
    reference_ohm: float = 15400.0
    startup_ohm: float = 500e3
    nbias_amps: float = 100e-6
    # the rail's decoupling to VSSR
    decoupling_farads: float = 50e-12


@dataclasses.dataclass
class Regulator(Reference):
    # VR = vreg_per_vbe * Vbe from two stacked Vbe multipliers, ramped by the soft-start filter
    vreg_per_vbe: float = 2.5
    multiplier_ohm: float = 40e3
    softstart_ohm: float = 40e3
    softstart_farads: float = 2e-12
    # error amplifier's tail, a copy of the reference current
    tail_amps: float = 0.6e-3
    # follower sink, a copy of the reference current
    follower_amps: float = 0.4e-3
    # fast error amplifier: unequal halves, a resistive load to VCC
    pair_width_um: float = 400.0
    pair_ratio: float = 2.0
    pair_length_um: float = 0.45
    load_ohm: float = 2400.0
    idle_load_ohm: float = 300.0
    # pass device and its gate
    pass_width_um: float = 900.0
    pass_length_um: float = 0.4
    # 10 um fingers, as the primitive pass_hvp_w900 draws them
    pass_fingers: int = 90
    gate_pullup_ohm: float = 20e3
    follower_collector_ohm: float = 800.0
    # slow offset path
    integrator_farads: float = 1e-12


REFERENCE_AMPS = Reference().reference_amps


def mirror_count(amps, unit_amps):
    count = round(amps / unit_amps)
    if count < 1 or abs(count * unit_amps - amps) > 1e-3 * amps:
        raise ValueError(f"{amps} A is not a whole multiple of the {unit_amps} A mirror unit")
    return count


def fingers(width_um, finger_um=10.0):
    return max(1, round(width_um / finger_um))


UNIT_PMOS = "sg13_hv_pmos w=80u l=2u ng=8"
UNIT_NMOS = "sg13_hv_nmos w=10u l=1u ng=2"
FOLLOWER_NMOS = "sg13_hv_nmos w=20u l=0.5u ng=2"


def reference(r):
    """Vbe/R reference with its start-up, the core's sink reference on NBIAS, and the hv NMOS bias diode NB."""
    lines = []
    add = lines.extend
    unit_pmos, unit_nmos, follower_nmos = UNIT_PMOS, UNIT_NMOS, FOLLOWER_NMOS

    # Vbe/R reference: matched source followers put the HBT's Vbe across RREF
    add([f"XMR1 P P VCC VCC {unit_pmos}",
         f"XMR2 G P VCC VCC {unit_pmos}",
         f"XMN1 P G S VSS {follower_nmos}",
         f"XMN2 G G D VSS {follower_nmos}",
         "XQR D D VSS VSS npn13G2 Nx=1"])
    add(parts.rppd("RREF", "S", "VSS", r.reference_ohm, 1.0))

    # pull the PMOS gate down until the bias mirror conducts
    add(["XMST P K VSS VSS sg13_hv_nmos w=1u l=1u ng=1",
         "XMK K NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1"])
    add(parts.rppd("RK", "VCC", "K", r.startup_ohm, 0.5))

    # bias copies: the core's sink reference, then the hv NMOS mirror
    for index in range(mirror_count(r.nbias_amps, r.reference_amps)):
        add([f"XMB{index + 1} NBIAS P VCC VCC {unit_pmos}"])
    add([f"XMBR NB P VCC VCC {unit_pmos}", f"XMBD NB NB VSS VSS {unit_nmos}"])
    return lines


def netlist(regulator=None):
    """The wideband_regulator subcircuit."""
    r = regulator or Regulator()
    lines = [f"* reference_amps {r.reference_amps:g}", f".subckt wideband_regulator {' '.join(PORTS)}"]
    add = lines.extend
    unit_pmos, unit_nmos = UNIT_PMOS, UNIT_NMOS
    add(reference(r))

    # VR from two stacked Vbe multipliers, low-pass filtered for the soft start
    ratio = r.vreg_per_vbe / 2 - 1
    add([f"XMR3 VS P VCC VCC {unit_pmos}",
         "XQV1 VS VB1 VM VSS npn13G2 Nx=1",
         "XQV2 VM VB2 VSS VSS npn13G2 Nx=1"])
    add(parts.rppd("RA1", "VS", "VB1", ratio * r.multiplier_ohm, 0.5))
    add(parts.rppd("RB1", "VB1", "VM", r.multiplier_ohm, 0.5))
    add(parts.rppd("RA2", "VM", "VB2", ratio * r.multiplier_ohm, 0.5))
    add(parts.rppd("RB2", "VB2", "VSS", r.multiplier_ohm, 0.5))
    add(parts.rppd("RSS", "VS", "VR", r.softstart_ohm, 0.5))
    add(parts.cmim("CSS", "VR", "VSS", r.softstart_farads))

    # tail and slow-path sinks
    for index in range(mirror_count(r.tail_amps, r.reference_amps)):
        add([f"XMT{index + 1} T NB VSS VSS {unit_nmos}"])

    # The follower's sink is a copy of the reference current under an hv NMOS driven from VR, so the pass gate
    # stays on its pull-up until the soft start has brought VR up. Unlike a source resistor, the copy keeps its
    # current with the pass gate near VSS in dropout, and that current through RFC holds the follower's Vce.
    # four 5 um fingers, as drawn, because two fingers cannot carry the sink's current on their strips
    add(["XMF PG VR FS VSS sg13_hv_nmos w=20u l=0.5u ng=4"])
    for index in range(mirror_count(r.follower_amps, r.reference_amps)):
        add([f"XMFS{index + 1} FS NB VSS VSS {unit_nmos}"])
    add(["XMTS TS NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1"])

    # Fast error amplifier: unequal halves, so that the output half runs at a small current and a small
    # drop with the most transconductance per volt. The slow path steers tail current past it.
    wide = f"sg13_hv_nmos w={r.pair_width_um:g}u l={r.pair_length_um:g}u ng={fingers(r.pair_width_um)}"
    narrow = f"sg13_hv_nmos w={r.pair_width_um / r.pair_ratio:g}u l={r.pair_length_um:g}u " \
             f"ng={fingers(r.pair_width_um / r.pair_ratio)}"
    add([f"XME1 NA VREG T VSS {wide}", f"XME2 EO VR T VSS {narrow}", f"XMTR NA SO T VSS {narrow}"])
    add(parts.rppd("RA", "VCC", "NA", r.idle_load_ohm, 2.0))
    add(parts.rppd("RB", "VCC", "EO", r.load_ohm, 2.0))

    # slow offset path: an integrating OTA on the steering gate
    add(["XMS1 SM VREG TS VSS sg13_hv_nmos w=8u l=4u ng=2",
         "XMS2 SO VR TS VSS sg13_hv_nmos w=8u l=4u ng=2",
         "XMS3 SM SM VCC VCC sg13_hv_pmos w=8u l=4u ng=2",
         "XMS4 SO SM VCC VCC sg13_hv_pmos w=8u l=4u ng=2"])
    add(parts.cmim("CI", "SO", "VSS", r.integrator_farads))

    # Pass device, its follower, and the pull-up that holds it off until the bias is up. The pull-up returns
    # through RFC, so that it lowers the follower's collector also while the follower is cut off.
    add(["XQF FC EO PG VSS npn13G2 Nx=8",
         f"XMP VREG PG VCC VCC sg13_hv_pmos w={r.pass_width_um:g}u l={r.pass_length_um:g}u ng={r.pass_fingers}"])
    add(parts.rppd("RPU", "FC", "PG", r.gate_pullup_ohm, 0.5))

    # While the rail is in dropout on a slow ramp, the error amplifier pulls the pass gate far below VCC. A diode
    # across the load bounds that swing to one Vbe, and the sink's current in the collector resistor keeps the
    # follower's Vce within 1.4 V.
    add(["XQC VCC VCC EO VSS npn13G2 Nx=1"])
    add(parts.rppd("RFC", "VCC", "FC", r.follower_collector_ohm, 1.0))
    add(parts.cmim("CREG", "VREG", "VSSR", r.decoupling_farads))
    lines.append(".ends")
    return "\n".join(lines) + "\n"

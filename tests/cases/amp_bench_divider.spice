* Resistive stand-in for wideband_amp, for a hand check of the supply-rejection bench
* Ideal resistors are used so that the rejection has a closed form. VREG follows VCC through RFEED,
* and OUT is a divider from VREG to die VSS with a weak path to IN. XMR1, XQ2, XMN and XRN only give
* the benches a reference current, a follower current and one device of each kind that soa reads.
* reference_amps 4e-05
.subckt wideband_amp IN OUT VCC VSS VSSR
Xcore IN OUT VREG VSS NBIAS divider_core
Xreg VCC VREG VSS VSSR NBIAS divider_supply
.ends
.subckt divider_core IN OUT VREG VSS NBIAS
RTOP VREG OUT 1k
RBOTTOM OUT VSS 1k
RIN IN VSS 50
RCOUPLE IN OUT 10k
XRN VREG NBIAS VSS rppd w=1u l=20u b=0
XMN NBIAS NBIAS VSS VSS sg13_lv_nmos w=20u l=1u ng=2
XQ2 VREG NBIAS VSS VSS npn13G2 Nx=1
.ends
.subckt divider_supply VCC VREG VSS VSSR NBIAS
RFEED VCC VREG 1
XMR1 P P VCC VCC sg13_hv_pmos w=10u l=1u ng=2
RREF P VSSR 40k
.ends

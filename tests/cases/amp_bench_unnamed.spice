* Flat stand-in for the extraction of a layout that fails LVS, for the benches' device reading: only the ports keep
* their names, and inner nets are named by their place, as Magic names them. The reference's diode (two fingers on
* net_19_49) drives three mirrored copies; the other diode (net_108_88) drives one.
.subckt wideband_amp IN OUT VCC VSS VSSR
X0 net_19_49__a_1t1 net_19_49 VCC__label3xt1 VCC sg13_hv_pmos w=10u l=2u
X1 VCC__label3xt2 net_19_49__a_1t2 net_19_49__a_1t3 VCC sg13_hv_pmos w=10u l=2u
X2 net_21_83 net_19_49 VCC VCC sg13_hv_pmos w=10u l=2u
X3 net_63_11 net_19_49 VCC VCC sg13_hv_pmos w=10u l=2u
X4 VCC net_19_49 net_42_47 VCC sg13_hv_pmos w=10u l=2u
X5 net_108_88 net_108_88 VCC VCC sg13_hv_pmos w=8u l=4u
X6 net_114_06 net_108_88 VCC VCC sg13_hv_pmos w=8u l=4u
X7 OUT net_5_5 VSS VSS sg13_lv_nmos w=5u l=0.5u
.ends

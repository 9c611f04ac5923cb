* Flat stand-in for an extracted wideband_amp, for the benches' device reading
* Nets and devices are named as Magic and signoff name them: a net's pieces carry __ suffixes and the devices are
* numbered, apart from an npn13G2 drawn as one device, which keeps its path, and either end of a finger may be its drain.
.subckt wideband_amp IN OUT VCC VSS VSSR
X0 xreg_p__a_10_20t1 xreg_p xreg_d VCC__label3xt1 sg13_hv_pmos w=10u l=2u
X1 xreg_p__a_10_20t2 xreg_p__a_10_20t3 VCC__label3xt2 VCC sg13_hv_pmos w=10u l=2u
X2 xreg_p__a_10_20t4 xreg_p VCC VCC sg13_hv_pmos w=10u l=2u
X3 xreg_sm xreg_sm VCC VCC sg13_hv_pmos w=8u l=4u
X4 OUT xcore_ng VSS VSS sg13_lv_nmos w=5u l=0.5u
Xcore_XQ2 xcore_c2 xcore_c1 OUT VSS npn13g2 nx=4
X5 xreg_p__a_10_20t4 xreg_p VCC__label3xt3 VCC sg13_hv_pmos w=10u l=2u
X6 VCC__label3xt4 xreg_p xreg_p__a_10_20t5 VCC sg13_hv_pmos w=10u l=2u
.ends

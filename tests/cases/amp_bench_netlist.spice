* wideband amplifier, first cut for bench development (not sized)
.subckt wideband_amp IN OUT VCC VSS VSSR
Xcore IN OUT VREG VSS NBIAS wideband_core
Xreg VCC VREG VSS VSSR NBIAS wideband_regulator
.ends
.subckt wideband_core IN OUT VREG VSS NBIAS
XQ1 C1 IN E1 VSS npn13G2 Nx=4
XRE1 E1 VSS VSS rppd w=10u l=0.5u b=0
XRE2 E1 VSS VSS rppd w=10u l=0.5u b=0
XRE3 E1 VSS VSS rppd w=10u l=0.5u b=0
XRE4 E1 VSS VSS rppd w=10u l=0.5u b=0
XRL1 VREG C1 VSS rppd w=4u l=2.81u b=0
XRF1 OUT IN VSS rppd w=4u l=4.51u b=0
XRP1 VREG IN VSS rppd w=2u l=4.37u b=0
XQ2 C2 C1 OUT VSS npn13G2 Nx=4
XRC1 VREG C2 VSS rppd w=4u l=2.04u b=0
XCB1 C2 VSS cap_cmim w=57.68u l=57.68u
XCB2 C2 VSS cap_cmim w=57.68u l=57.68u
XMS OUT NG VSS VSS sg13_lv_nmos w=124u l=0.5u ng=62
XMR NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XRG1 NBIAS NG VSS rppd w=0.5u l=19.405u b=0
XCG1 NG VSS cap_cmim w=36.46u l=36.46u
.ends
* reference_amps 5e-05
.subckt wideband_regulator VCC VREG VSS VSSR NBIAS
XMR1 P P VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XMR2 G P VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XMN1 P G S VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMN2 G G D VSS sg13_hv_nmos w=20u l=0.5u ng=2
XQR D D VSS VSS npn13G2 Nx=1
XRREF1 S RREF_1 VSS rppd w=1u l=29.695u b=0
XRREF2 RREF_1 VSS VSS rppd w=1u l=29.695u b=0
XRST1 VCC RST_1 VSS rppd w=0.5u l=39.095u b=0
XRST2 RST_1 RST_2 VSS rppd w=0.5u l=39.095u b=0
XRST3 RST_2 RST_3 VSS rppd w=0.5u l=39.095u b=0
XRST4 RST_3 RST_4 VSS rppd w=0.5u l=39.095u b=0
XRST5 RST_4 RST_5 VSS rppd w=0.5u l=39.095u b=0
XRST6 RST_5 RST_6 VSS rppd w=0.5u l=39.095u b=0
XRST7 RST_6 RST_7 VSS rppd w=0.5u l=39.095u b=0
XRST8 RST_7 RST_8 VSS rppd w=0.5u l=39.095u b=0
XRST9 RST_8 RST_9 VSS rppd w=0.5u l=39.095u b=0
XRST10 RST_9 RST_10 VSS rppd w=0.5u l=39.095u b=0
XRST11 RST_10 RST_11 VSS rppd w=0.5u l=39.095u b=0
XRST12 RST_11 RST_12 VSS rppd w=0.5u l=39.095u b=0
XRST13 RST_12 RST_13 VSS rppd w=0.5u l=39.095u b=0
XRST14 RST_13 RST_14 VSS rppd w=0.5u l=39.095u b=0
XRST15 RST_14 RST_15 VSS rppd w=0.5u l=39.095u b=0
XRST16 RST_15 RST_16 VSS rppd w=0.5u l=39.095u b=0
XRST17 RST_16 RST_17 VSS rppd w=0.5u l=39.095u b=0
XRST18 RST_17 RST_18 VSS rppd w=0.5u l=39.095u b=0
XRST19 RST_18 RST_19 VSS rppd w=0.5u l=39.095u b=0
XRST20 RST_19 G VSS rppd w=0.5u l=39.095u b=0
XMR3 VR P VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XR21 VR R2_1 VSS rppd w=1u l=37.19u b=0
XR22 R2_1 R2_2 VSS rppd w=1u l=37.19u b=0
XR23 R2_2 R2_3 VSS rppd w=1u l=37.19u b=0
XR24 R2_3 VSS VSS rppd w=1u l=37.19u b=0
XCSS1 VR VSS cap_cmim w=36.46u l=36.46u
XMB1 NBIAS P VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XMB2 NBIAS P VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XMBR NB P VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XMBD NB NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT1 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT2 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT3 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT4 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT5 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT6 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT7 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT8 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT9 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT10 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT11 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT12 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT13 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT14 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT15 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT16 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT17 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT18 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT19 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMT20 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF1 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF2 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF3 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF4 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF5 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF6 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF7 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF8 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF9 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMF10 PG NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMTS TS NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XME1 NA VREG T VSS sg13_hv_nmos w=200u l=0.45u ng=20
XME2 EO VR T VSS sg13_hv_nmos w=200u l=0.45u ng=20
XRA1 VCC NA VSS rppd w=2u l=13.655u b=0
XRB1 VCC EO VSS rppd w=2u l=13.655u b=0
XMBL EO SO VCC VCC sg13_hv_pmos w=200u l=0.5u ng=20
XMS1 SO VREG TS VSS sg13_hv_nmos w=4u l=1u ng=1
XMS2 SM VR TS VSS sg13_hv_nmos w=4u l=1u ng=1
XMS3 SM SM VCC VCC sg13_hv_pmos w=4u l=1u ng=1
XMS4 SO SM VCC VCC sg13_hv_pmos w=4u l=1u ng=1
XCI1 SO VCC cap_cmim w=57.68u l=57.68u
XQF VCC EO PG VSS npn13G2 Nx=1
XMP VREG PG VCC VCC sg13_hv_pmos w=1600u l=0.4u ng=80
XRPU1 VCC PG VSS rppd w=0.5u l=39.095u b=0
XCREG1 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG2 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG3 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG4 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG5 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG6 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG7 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG8 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG9 VREG VSSR cap_cmim w=57.68u l=57.68u
XCREG10 VREG VSSR cap_cmim w=57.68u l=57.68u
.ends

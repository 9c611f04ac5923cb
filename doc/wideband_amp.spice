* wideband_amp, supply form regulated; written by acaprim.amp.cell
.subckt wideband_amp IN OUT VCC VSS VSSR
Xcore IN OUT VREG VSS NBIAS wideband_core
Xreg VCC VREG VSS VSSR NBIAS wideband_regulator
.ends
* wideband_core: S21 14.79 dB, Ic1 5.509 mA, sink 5.851 mA, NBIAS 103.73 uA, VREG 1.8929 V at tt
.subckt wideband_core IN OUT VREG VSS NBIAS
XQ1 C1 IN E1 VSS npn13G2 Nx=10
XQ2 C2 C1 OUT VSS npn13G2 Nx=4
XRE11 E1 VSS VSS rppd w=10u l=1.04u b=0
XRE12 E1 VSS VSS rppd w=10u l=1.04u b=0
XRE13 E1 VSS VSS rppd w=10u l=1.04u b=0
XRE14 E1 VSS VSS rppd w=10u l=1.04u b=0
XRE15 E1 VSS VSS rppd w=10u l=1.04u b=0
XRL1 VREG C1 VSS rppd w=8u l=3.29u b=0
XRF1 OUT RF_1 VSS rppd w=4u l=2.44u b=0
XRF2 RF_1 IN VSS rppd w=4u l=2.44u b=0
XRP1 VREG IN VSS rppd w=4u l=10.475u b=0
XRC21 VREG C2 VSS rppd w=8u l=2.905u b=0
XCB21 C2 VSS cap_cmim w=59.86u l=59.86u
XCB22 C2 VSS cap_cmim w=59.86u l=59.86u
XCB23 C2 VSS cap_cmim w=59.86u l=59.86u
XCB24 C2 VSS cap_cmim w=59.86u l=59.86u
XCB25 C2 VSS cap_cmim w=59.86u l=59.86u
XCB26 C2 VSS cap_cmim w=59.86u l=59.86u
XCB27 C2 VSS cap_cmim w=59.86u l=59.86u
XCB28 C2 VSS cap_cmim w=59.86u l=59.86u
XCB29 C2 VSS cap_cmim w=59.86u l=59.86u
XCB210 C2 VSS cap_cmim w=59.86u l=59.86u
XCB211 C2 VSS cap_cmim w=59.86u l=59.86u
XCB212 C2 VSS cap_cmim w=59.86u l=59.86u
XCB213 C2 VSS cap_cmim w=59.86u l=59.86u
XMR NBIAS NBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMS1 OUT NG VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20
XMS2 OUT NG VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20
XMS3 OUT NG VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20
XMS4 OUT NG VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20
XMS5 OUT NG VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20
XMS6 OUT NG VSS VSS sg13_lv_nmos w=80u l=0.5u ng=16
XRG1 NBIAS NG VSS rppd w=0.5u l=19.405u b=0
XCG1 NG VSS cap_cmim w=36.46u l=36.46u
XRDT1 VREG RDT_1 VSS rppd w=0.5u l=35.16u b=0
XRDT2 RDT_1 RDT_2 VSS rppd w=0.5u l=35.16u b=0
XRDT3 RDT_2 DB VSS rppd w=0.5u l=35.16u b=0
XRDB1 DB RDB_1 VSS rppd w=0.5u l=39.095u b=0
XRDB2 RDB_1 VSS VSS rppd w=0.5u l=39.095u b=0
XQD DC DB DE VSS npn13G2 Nx=1
XRDE1 DE VSS VSS rppd w=0.5u l=9.56u b=0
XMD DC DC VREG VREG sg13_hv_pmos w=4u l=1u ng=1
XMZ Z DC VREG VREG sg13_hv_pmos w=4u l=1u ng=1
XRZ1 Z RZ_1 VSS rppd w=0.5u l=39.095u b=0
XRZ2 RZ_1 RZ_2 VSS rppd w=0.5u l=39.095u b=0
XRZ3 RZ_2 RZ_3 VSS rppd w=0.5u l=39.095u b=0
XRZ4 RZ_3 RZ_4 VSS rppd w=0.5u l=39.095u b=0
XRZ5 RZ_4 RZ_5 VSS rppd w=0.5u l=39.095u b=0
XRZ6 RZ_5 RZ_6 VSS rppd w=0.5u l=39.095u b=0
XRZ7 RZ_6 RZ_7 VSS rppd w=0.5u l=39.095u b=0
XRZ8 RZ_7 RZ_8 VSS rppd w=0.5u l=39.095u b=0
XRZ9 RZ_8 RZ_9 VSS rppd w=0.5u l=39.095u b=0
XRZ10 RZ_9 VSS VSS rppd w=0.5u l=39.095u b=0
XRI1 VREG IS VSS rppd w=1u l=0.895u b=0
XMI IN Z IS IS sg13_hv_pmos w=40u l=0.4u ng=4
.ends wideband_core
* reference_amps 5e-05
.subckt wideband_regulator VCC VREG VSS VSSR NBIAS
XMR1 P P VCC VCC sg13_hv_pmos w=80u l=2u ng=8
XMR2 G P VCC VCC sg13_hv_pmos w=80u l=2u ng=8
XMN1 P G S VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMN2 G G D VSS sg13_hv_nmos w=20u l=0.5u ng=2
XQR D D VSS VSS npn13G2 Nx=1
XRREF1 S RREF_1 VSS rppd w=1u l=29.695u b=0
XRREF2 RREF_1 VSS VSS rppd w=1u l=29.695u b=0
XMST P K VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMK K NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XRK1 VCC RK_1 VSS rppd w=0.5u l=39.095u b=0
XRK2 RK_1 RK_2 VSS rppd w=0.5u l=39.095u b=0
XRK3 RK_2 RK_3 VSS rppd w=0.5u l=39.095u b=0
XRK4 RK_3 RK_4 VSS rppd w=0.5u l=39.095u b=0
XRK5 RK_4 RK_5 VSS rppd w=0.5u l=39.095u b=0
XRK6 RK_5 RK_6 VSS rppd w=0.5u l=39.095u b=0
XRK7 RK_6 RK_7 VSS rppd w=0.5u l=39.095u b=0
XRK8 RK_7 RK_8 VSS rppd w=0.5u l=39.095u b=0
XRK9 RK_8 RK_9 VSS rppd w=0.5u l=39.095u b=0
XRK10 RK_9 RK_10 VSS rppd w=0.5u l=39.095u b=0
XRK11 RK_10 RK_11 VSS rppd w=0.5u l=39.095u b=0
XRK12 RK_11 RK_12 VSS rppd w=0.5u l=39.095u b=0
XRK13 RK_12 RK_13 VSS rppd w=0.5u l=39.095u b=0
XRK14 RK_13 RK_14 VSS rppd w=0.5u l=39.095u b=0
XRK15 RK_14 RK_15 VSS rppd w=0.5u l=39.095u b=0
XRK16 RK_15 RK_16 VSS rppd w=0.5u l=39.095u b=0
XRK17 RK_16 RK_17 VSS rppd w=0.5u l=39.095u b=0
XRK18 RK_17 RK_18 VSS rppd w=0.5u l=39.095u b=0
XRK19 RK_18 RK_19 VSS rppd w=0.5u l=39.095u b=0
XRK20 RK_19 RK_20 VSS rppd w=0.5u l=39.095u b=0
XRK21 RK_20 RK_21 VSS rppd w=0.5u l=39.095u b=0
XRK22 RK_21 RK_22 VSS rppd w=0.5u l=39.095u b=0
XRK23 RK_22 RK_23 VSS rppd w=0.5u l=39.095u b=0
XRK24 RK_23 RK_24 VSS rppd w=0.5u l=39.095u b=0
XRK25 RK_24 K VSS rppd w=0.5u l=39.095u b=0
XMB1 NBIAS P VCC VCC sg13_hv_pmos w=80u l=2u ng=8
XMB2 NBIAS P VCC VCC sg13_hv_pmos w=80u l=2u ng=8
XMBR NB P VCC VCC sg13_hv_pmos w=80u l=2u ng=8
XMBD NB NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMR3 VS P VCC VCC sg13_hv_pmos w=80u l=2u ng=8
XQV1 VS VB1 VM VSS npn13G2 Nx=1
XQV2 VM VB2 VSS VSS npn13G2 Nx=1
XRA11 VS VB1 VSS rppd w=0.5u l=19.405u b=0
XRB11 VB1 RB1_1 VSS rppd w=0.5u l=39.095u b=0
XRB12 RB1_1 VM VSS rppd w=0.5u l=39.095u b=0
XRA21 VM VB2 VSS rppd w=0.5u l=19.405u b=0
XRB21 VB2 RB2_1 VSS rppd w=0.5u l=39.095u b=0
XRB22 RB2_1 VSS VSS rppd w=0.5u l=39.095u b=0
XRSS1 VS RSS_1 VSS rppd w=0.5u l=39.095u b=0
XRSS2 RSS_1 VR VSS rppd w=0.5u l=39.095u b=0
XCSS1 VR VSS cap_cmim w=36.46u l=36.46u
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
XMF PG VR FS VSS sg13_hv_nmos w=20u l=0.5u ng=4
XMFS1 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMFS2 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMFS3 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMFS4 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMFS5 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMFS6 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMFS7 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMFS8 FS NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMTS TS NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XME1 NA VREG T VSS sg13_hv_nmos w=400u l=0.45u ng=40
XME2 EO VR T VSS sg13_hv_nmos w=200u l=0.45u ng=20
XMTR NA SO T VSS sg13_hv_nmos w=200u l=0.45u ng=20
XRA1 VCC NA VSS rppd w=2u l=2.05u b=0
XRB1 VCC EO VSS rppd w=2u l=18.3u b=0
XMS1 SM VREG TS VSS sg13_hv_nmos w=8u l=4u ng=2
XMS2 SO VR TS VSS sg13_hv_nmos w=8u l=4u ng=2
XMS3 SM SM VCC VCC sg13_hv_pmos w=8u l=4u ng=2
XMS4 SO SM VCC VCC sg13_hv_pmos w=8u l=4u ng=2
XCI1 SO VSS cap_cmim w=25.765u l=25.765u
XQF FC EO PG VSS npn13G2 Nx=8
XMP VREG PG VCC VCC sg13_hv_pmos w=900u l=0.4u ng=90
XRPU1 FC PG VSS rppd w=0.5u l=39.095u b=0
XQC VCC VCC EO VSS npn13G2 Nx=1
XRFC1 VCC FC VSS rppd w=1u l=2.84u b=0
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

* wideband_core start-up switch as core_layout draws it, XMI's bulk on its source
.subckt wideband_core_startup IN VREG VSS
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
.ends wideband_core_startup

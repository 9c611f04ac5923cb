# Changed copies of the regulator's netlist, each held against the placed regulator.
# remove drops lines by device name, replace swaps a device's line, add appends lines.
# expect is the start of the difference that compare() must report, or "" where the copy must still match.

[[case]]
name = "device missing from the netlist"
remove = ["XMST"]
expect = "extra in the layout"

[[case]]
name = "device missing from the layout"
add = ["XQX VS VS VSS VSS npn13G2 Nx=1"]
expect = "missing in the layout"

[[case]]
name = "one tail unit less"
remove = ["XMT12"]
expect = "size differs"

[[case]]
name = "one follower sink unit less"
remove = ["XMFS8"]
expect = "size differs"

[[case]]
name = "follower sink unit on the tail"
replace = ["XMFS8 T NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2"]
expect = "size differs"

[[case]]
name = "follower sink back on a resistor"
remove = ["XMFS1", "XMFS2", "XMFS3", "XMFS4", "XMFS5", "XMFS6", "XMFS7", "XMFS8"]
add = ["XRFS1 FS VSS VSS rppd w=1u l=10u b=0"]
expect = "extra in the layout"

[[case]]
name = "pull-up back on VCC"
replace = ["XRPU1 VCC PG VSS rppd w=0.5u l=39.095u b=0"]
expect = "extra in the layout"

[[case]]
name = "pull-up 1.1 % longer"
replace = ["XRPU1 FC PG VSS rppd w=0.5u l=39.525u b=0"]
expect = "size differs"

[[case]]
name = "one PMOS unit more"
add = ["XMB3 NBIAS P VCC VCC sg13_hv_pmos w=80u l=2u ng=8"]
expect = "size differs"

[[case]]
name = "gate on the other net"
replace = ["XME2 EO VREG T VSS sg13_hv_nmos w=200u l=0.45u ng=20"]
expect = "missing in the layout"

[[case]]
name = "pass device 1.1 % wider"
replace = ["XMP VREG PG VCC VCC sg13_hv_pmos w=910u l=0.4u ng=90"]
expect = "size differs"

[[case]]
name = "pass device 1.1 % narrower"
replace = ["XMP VREG PG VCC VCC sg13_hv_pmos w=890u l=0.4u ng=90"]
expect = "size differs"

[[case]]
name = "pass device 0.9 % wider"
replace = ["XMP VREG PG VCC VCC sg13_hv_pmos w=908u l=0.4u ng=90"]
expect = ""

[[case]]
name = "other length"
replace = ["XMP VREG PG VCC VCC sg13_hv_pmos w=900u l=0.45u ng=90"]
expect = "missing in the layout"

[[case]]
name = "RREF 1.1 % longer"
replace = ["XRREF2 RREF_1 VSS VSS rppd w=1u l=30.35u b=0"]
expect = "size differs"

[[case]]
name = "RREF 0.9 % longer"
replace = ["XRREF2 RREF_1 VSS VSS rppd w=1u l=30.22u b=0"]
expect = ""

[[case]]
name = "RK one segment short"
remove = ["XRK25"]
replace = ["XRK24 RK_23 K VSS rppd w=0.5u l=39.095u b=0"]
expect = "size differs"

[[case]]
name = "RK in other segments of the same length"
remove = ["XRK25", "XRK24"]
replace = ["XRK23 RK_22 K VSS rppd w=0.5u l=117.285u b=0"]
expect = ""

[[case]]
name = "CREG one unit less"
remove = ["XCREG10"]
expect = "size differs"

[[case]]
name = "CREG on VSS"
replace = ["XCREG1 VREG VSS cap_cmim w=57.68u l=57.68u"]
expect = "missing in the layout"

[[case]]
name = "follower Nx 4"
replace = ["XQF FC EO PG VSS npn13G2 Nx=4"]
expect = "missing in the layout"

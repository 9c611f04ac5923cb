amp_sizing_vbe: npn13G2 Nx 4 at 4.4 mA and Nx 1 at 100 uA from emitter current sources, and one rppd, at -20, 27 and 85 C
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_wcs

* Nx 4 with its collector held near Vce 1.2 V
Vc4 c4 0 0.32
Vb4 b4 0 0
I4 e4 0 4.4m
XQ4 c4 b4 e4 sub npn13G2 Nx=4

* Nx 1 with its collector on its base
Vc1 c1 0 0
Vb1 b1 0 0
I1 e1 0 100u
XQ1 c1 b1 e1 sub npn13G2 Nx=1
Vsub sub 0 -2

* rppd at the worst-case sheet
Vr r 0 1
XR r 0 0 rppd w=2u l=4u b=0

.control
foreach celsius -20 27 85
  option temp = $celsius
  op
  let vbe_four = -v(e4)
  let vce_four = v(c4) - v(e4)
  let ic_four = -i(Vc4)
  let vbe_one = -v(e1)
  let ic_one = -i(Vc1)
  let rppd_ohm = -1 / i(Vr)
  print vbe_four vce_four ic_four vbe_one ic_one rppd_ohm
end
.endc
.end

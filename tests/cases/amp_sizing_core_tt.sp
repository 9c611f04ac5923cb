amp_sizing_core_tt: wideband_core on an ideal VREG and NBIAS current, operating point and S-parameters at 1 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.include core.spice

* ideal rail and sink reference, ports behind DC blocks
Vvreg vreg 0 {vreg}
Inbias 0 nbias {nbias}
Xcore in out vreg 0 nbias wideband_core
Cin p1 in 1
Cout p2 out 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50

* The @q values are copied into vectors because a printed name must begin with a letter.
.control
op
let gm_q1 = @q.xcore.xq1.qnpn13g2[gm]
let ic_q1 = @q.xcore.xq1.qnpn13g2[ic]
let ic_q2 = @q.xcore.xq2.qnpn13g2[ic]
let vce_q1 = v(xcore.c1) - v(xcore.e1)
let vce_q2 = v(xcore.c2) - v(out)
let v_out = v(out)
let i_vreg = -i(Vvreg)
print gm_q1 ic_q1 ic_q2 vce_q1 vce_q2 v_out i_vreg
sp lin 1 1g 1g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
print s21_db s11_db
.endc
.end

amp_startup_switch: wideband_core on an ideal VREG of {vreg} V, current of the start-up switch into IN
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.include core.spice

Vvreg vreg 0 {vreg}
Inbias 0 nbias {nbias}
Xcore in out vreg 0 nbias wideband_core

.control
op
let i_startup = abs(@n.xcore.xmi.nsg13_hv_pmos[ids])
print i_startup
.endc
.end

MetroLinear bias reference testbench, supply ramp

* SUPPLY
VSUP supply 0 pwl(0 0 1u {vdd})
RSUP supply vdd 1

* REFERENCE UNDER TEST
* The output ports carry only their own replicas and decoupling here.
XDUT vdd 0 vcm vpg vlo vfol vbp vbg vbn mlm_bias

* WORKING POINT
* A second copy on a steady supply is started by nodeset, so the settling check
* compares against this corner's own working currents even when start-up is broken.
VHELD held 0 {vdd}
XHELD held 0 hvcm hvpg hvlo hvfol hvbp hvbg hvbn mlm_bias
.nodeset v(xheld.ngm)=0.36 v(xheld.ncas)=0.57 v(xheld.pgm)={vdd-0.55}

* TEST RESISTOR
XRT rtest 0 0 rppd w=1u l=3.62u b=0
VRT rtest 0 1

.save vsup#branch vrt#branch
.save @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xmpq.nsg13_lv_pmos[ids] @n.xdut.xmnq.nsg13_lv_nmos[ids]
.save @n.xheld.xm1.nsg13_lv_nmos[ids] @n.xheld.xmpq.nsg13_lv_pmos[ids] @n.xheld.xmnq.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 2n 5u 0 5n

* CURRENTS
let igm = abs(@n.xdut.xm1.nsg13_lv_nmos[ids])
let iqp = abs(@n.xdut.xmpq.nsg13_lv_pmos[ids])
let iqn = abs(@n.xdut.xmnq.nsg13_lv_nmos[ids])
let igm_held = abs(@n.xheld.xm1.nsg13_lv_nmos[ids])
let iqp_held = abs(@n.xheld.xmpq.nsg13_lv_pmos[ids])
let iqn_held = abs(@n.xheld.xmnq.nsg13_lv_nmos[ids])

* SETTLING
let err_gm = abs(igm / igm_held - 1)
let err_qp = abs(iqp / iqp_held - 1)
let err_qn = abs(iqn / iqn_held - 1)
let err_q = (err_qp gt err_qn) * err_qp + (err_qp le err_qn) * err_qn
let err = (err_gm gt err_q) * err_gm + (err_gm le err_q) * err_q
let settle = 1e6 * vecmax((err gt 0.05) * time)

* A working copy below 5 uA means nodeset failed. The settling figure is then
* set to 1000 us so that it can never pass.
let held_min = vecmin(igm_held)
let held_q_min = vecmin(iqp_held)
let held_ok = (held_min gt 5e-6) * (held_q_min gt 5e-6)
let settle_us = held_ok * settle + (1 - held_ok) * 1000

* FIGURES
let last = length(time) - 1
let igm_ua = 1e6 * igm[last]
let iq_ua = 1e6 * iqp[last]
let iq_nmos_ua = 1e6 * iqn[last]
let igm_held_ua = 1e6 * igm_held[last]
let iq_held_ua = 1e6 * iqp_held[last]
let r_test_ohm = 1 / abs(vrt#branch[last])
let iq_drop_v = iq_ua * 1e-6 * r_test_ohm
let supply_ua = 1e6 * abs(vsup#branch[last])
print igm_ua iq_ua iq_nmos_ua igm_held_ua iq_held_ua r_test_ohm iq_drop_v supply_ua held_ok settle_us
.endc

.end

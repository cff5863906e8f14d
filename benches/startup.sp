MetroLinear mixer bias start-up, from a 1 us supply ramp and from the zero-current state at full supply

.include ../ip/mixer.spice

* zs = 0 ramps the supply from 0 V; zs = 1 holds it at vdd and forces the zero state.
.param zs=0

* SUPPLY
VSUP supply 0 pwl(0 {vdd*zs} 1u {vdd})
RSUP supply vdd 1

* DUT
* LO and RF sources at rest, each 50 ohm per side on its common-mode pin.
XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer
RLOP vlo lop 50
RLON vlo lon 50
RRFP vcm rfp 50
RRFN vcm rfn 50
RLP ifp 0 5k
CLP ifp 0 1p
RLN ifn 0 5k
CLN ifn 0 1p

* ZERO STATE
* The operating point is solved with the reference loop held off, and the hold is
* released at t = 0. With zs = 0 these are the levels of an unpowered circuit anyway.
.ic v(xdut.xbias.ngm)=0 v(xdut.xbias.ncas)=0 v(xdut.xbias.pgm)={vdd*zs}

* WORKING COPY
* A second mixer on a steady supply, started by nodeset, gives this corner's own
* working currents, so a reference stuck at zero can never match them.
VHELD held 0 {vdd}
XHELD held 0 hrfp hrfn hlop hlon hifp hifn hvcm hvlo mlm_mixer
RHLOP hvlo hlop 50
RHLON hvlo hlon 50
RHRFP hvcm hrfp 50
RHRFN hvcm hrfn 50
RHLP hifp 0 5k
CHLP hifp 0 1p
RHLN hifn 0 5k
CHLN hifn 0 1p
.nodeset v(xheld.xbias.ngm)=0.36 v(xheld.xbias.ncas)=0.57 v(xheld.xbias.pgm)={vdd-0.55}

.save @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] @n.xheld.xbias.xm1.nsg13_lv_nmos[ids]
* The drawn blocks' devices are renumbered after extraction, so MN is read at its VCM
* replica XMNR, which sets its gate, and the output sources at their mirror diode XMBR,
* which shares their gate.
.save @n.xdut.xbias.xmnr.nsg13_lv_nmos[ids] @n.xheld.xbias.xmnr.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmbr.nsg13_lv_pmos[ids] @n.xheld.xbias.xmbr.nsg13_lv_pmos[ids]
.save @n.xdut.xbuf.xmsp.nsg13_lv_pmos[ids] @n.xheld.xbuf.xmsp.nsg13_lv_pmos[ids]

.control
let runs = 0
while runs lt 2
  tran 2n 5u 0 4n

* ERRORS
  let reference = abs(@n.xdut.xbias.xm1.nsg13_lv_nmos[ids] / @n.xheld.xbias.xm1.nsg13_lv_nmos[ids] - 1)
  let main_pair = abs(@n.xdut.xbias.xmnr.nsg13_lv_nmos[ids] / @n.xheld.xbias.xmnr.nsg13_lv_nmos[ids] - 1)
  let sources = abs(@n.xdut.xbias.xmbr.nsg13_lv_pmos[ids] / @n.xheld.xbias.xmbr.nsg13_lv_pmos[ids] - 1)
  let buffer = abs(@n.xdut.xbuf.xmsp.nsg13_lv_pmos[ids] / @n.xheld.xbuf.xmsp.nsg13_lv_pmos[ids] - 1)
  let late = vecmax((reference gt 0.05) * time)
  let late = (vecmax((main_pair gt 0.05) * time) gt late) ? vecmax((main_pair gt 0.05) * time) : late
  let late = (vecmax((sources gt 0.05) * time) gt late) ? vecmax((sources gt 0.05) * time) : late
  let late = (vecmax((buffer gt 0.05) * time) gt late) ? vecmax((buffer gt 0.05) * time) : late

* A working copy that never reached its currents voids the run.
  let working = (vecmin(abs(@n.xheld.xbias.xm1.nsg13_lv_nmos[ids])) gt 5e-6) * (vecmin(abs(@n.xheld.xbias.xmnr.nsg13_lv_nmos[ids])) gt 20e-6)
  let settle = working * 1e6 * late + (1 - working) * 1000
  if runs = 0
    set ramp_us = "$&settle"
    alterparam zs=1
    reset
  else
    set zero_us = "$&settle"
  end
  let runs = runs + 1
end
let settle_us = $ramp_us
let zero_settle_us = $zero_us
print settle_us zero_settle_us
.endc

.end

MetroLinear multiplier core testbench, conversion gain from the driving gates

.param vrf=0.02

* SUPPLY
VDD vdd 0 {vdd}

* REFERENCE
* A diode like the bias block's XMBR sets the output sources, and its gate also feeds the
* replica currents below, so every stand-in follows one resistor over the corners.
XMBR vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 ; three output source fingers, so the sources carry 30 times
XRBP vbp 0 0 rppd w=1u l=106u b=0 ; about 27 uA at tt, so the sources carry about 0.8 mA
XCBP vbp vdd cap_cmim w=36u l=36u

* RF DRIVE
* A copy of the transconductor pair and its termination sinks the node currents. The gates
* sit on a diode replica of MN at 1/24, and each is driven from 50 ohm.
XMCS vg vbp vdd vdd sg13_lv_pmos w=108u l=0.5u ng=12 ; about 99 uA at tt, so MN carries about 2.1 mA
XMG vg vg 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XCG vg 0 cap_cmim w=58u l=58u ; 5 pF, a low impedance for the termination return
VRFP rfp_src vg sin(0 {vrf} 2.4G)
VRFN rfn_src vg sin(0 {-vrf} 2.4G)
RRFP rfp_src gp 50
RRFN rfn_src gn 50
XRTP gp vg 0 rppd w=8u l=1.27u b=0
XRTN gn vg 0 rppd w=8u l=1.27u b=0
XMNP ia gp 0 0 sg13_lv_nmos w=96u l=0.13u ng=24
XMNN ib gn 0 0 sg13_lv_nmos w=96u l=0.13u ng=24

* LO AND FOLLOWER GATES
* Switch and follower replicas stand on one resistor that copies the level of A and B,
* as in the bias block.
XRA alevel 0 0 rppd w=1u l=17u b=0
XMLS vlo vbp vdd vdd sg13_lv_pmos w=69u l=0.5u ng=9 ; about 62 uA at tt
XMLR vlo vlo alevel 0 sg13_lv_nmos w=8u l=0.2u ng=2 ; switch at 1/16
XMFS vfol vbp vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=3 ; about 7 uA at tt
XMFR vfol vfol alevel 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; follower at 1/4
XCLO vlo 0 cap_cmim w=36u l=36u
XCFL vfol 0 cap_cmim w=26u l=26u

* LO
* 0 dBm differential from 100 ohm, riding on the replica level. The block's own
* termination halves it at the gates.
VLOP lop_src vlo sin(0 0.4472 2.3G)
VLON lon_src vlo sin(0 -0.4472 2.3G)
RLOP lop_src lop 50
RLON lon_src lon 50

* DUT AND IF LOAD
* The load is the IF buffer's input network: its coupling MIM and gate resistor.
XDUT ia ib lop lon outp outn vfol vbp vlo vdd 0 mlm_multiplier
XCIP outp ifp cap_cmim w=36u l=36u
XRIP ifp 0 0 rppd w=1u l=16u b=0
XCIN outn ifn cap_cmim w=36u l=36u
XRIN ifn 0 0 rppd w=1u l=16u b=0

.save v(outp) v(outn) v(gp) v(gn) v(ia) v(ib) v(vdd) v(vlo) v(vfol) v(vbp) v(vg)
.save @n.xmnp.nsg13_lv_nmos[ids] @n.xmbr.nsg13_lv_pmos[ids]

.control
set num_threads=1
set missing = 0

* RECORD
* The window is 40 ns from 50 ns: four IF periods, whole LO and RF periods, and more
* than five time constants of the load's coupling.
tran 5p 90n 50n 5p
linearize v(outp) v(outn) v(gp) v(gn) v(ia) v(ib) v(vdd) v(vlo) v(vfol) v(vbp) v(vg) @n.xmnp.nsg13_lv_nmos[ids] @n.xmbr.nsg13_lv_pmos[ids]
let npts = length(time)
if npts lt 8001
  echo "error: the record is short"
  let count = $missing + 1
  set missing = "$&count"
end

* Trapezoidal weights make the sums exact over whole periods of every tone.
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts - 1] = 0.5
let norm = npts / (npts - 1)
let tr = time - 50n
let vout_d = v(outp) - v(outn)
let vin_d = v(gp) - v(gn)
let re_if = 2 * norm * mean(weight * vout_d * cos(2 * pi * 100e6 * tr))
let im_if = 2 * norm * mean(weight * vout_d * sin(2 * pi * 100e6 * tr))
let re_rf = 2 * norm * mean(weight * vin_d * cos(2 * pi * 2.4e9 * tr))
let im_rf = 2 * norm * mean(weight * vin_d * sin(2 * pi * 2.4e9 * tr))
let if_mv = 1e3 * sqrt(re_if^2 + im_if^2)
let rf_mv = 1e3 * sqrt(re_rf^2 + im_rf^2)
let gain_db = 20 * log10(if_mv / rf_mv)
print gain_db if_mv rf_mv

* LEVELS
let drop_p = norm * mean(weight * (v(vdd) - v(outp)))
let drop_n = norm * mean(weight * (v(vdd) - v(outn)))
let load_drop_mv = 1e3 * (drop_p + drop_n) / 2
let node_a_mv = 1e3 * norm * mean(weight * v(ia))
let node_b_mv = 1e3 * norm * mean(weight * v(ib))
let out_cm = (v(outp) + v(outn)) / 2
let first_half = tr lt 20n
let second_half = tr ge 20n
let out_cm_drift_mv = 1e3 * (mean(second_half * out_cm) / mean(second_half) - mean(first_half * out_cm) / mean(first_half))
let vlo_v = mean(v(vlo))
let vfol_v = mean(v(vfol))
let vbp_v = mean(v(vbp))
let vg_v = mean(v(vg))
let mn_ma = 1e3 * mean(@n.xmnp.nsg13_lv_nmos[ids])
let reference_ua = 1e6 * abs(mean(@n.xmbr.nsg13_lv_pmos[ids]))
print load_drop_mv node_a_mv node_b_mv out_cm_drift_mv vlo_v vfol_v vbp_v vg_v mn_ma reference_ua

echo "measures_missing = $missing"
.endc

.end

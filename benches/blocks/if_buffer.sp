MetroLinear IF buffer testbench

* SUPPLY
VDD vdd 0 {vdd}

* CORE OUTPUTS
* Two IF tones of 0.1 V per side ride on the core level, with the LO ripple on top. They give
* 0.08 V per tone at the outputs.
* The 4.6 GHz ripple is common to both sides and the 2.3 GHz ripple is opposite.
VTP1 tp1 cmstep dc 0.85 ac 0.5 sin(0 0.1 100e6)
VTP2 tp2 tp1 sin(0 0.1 125e6)
VRP1 tp3 tp2 sin(0 0.1 4.6e9)
VRP2 tp4 tp3 sin(0 0.03 2.3e9)
RSP tp4 inp 350
CIP inp 0 0.1p

VTN1 tn1 cmstep dc 0.85 ac 0.5 180 sin(0 -0.1 100e6)
VTN2 tn2 tn1 sin(0 -0.1 125e6)
VRN1 tn3 tn2 sin(0 0.1 4.6e9)
VRN2 tn4 tn3 sin(0 -0.03 2.3e9)
RSN tn4 inn 350
CIN inn 0 0.1p

* CORE LEVEL STEP
* Held at zero until the last transient.
VSTEP cmstep 0 dc 0 pulse(0 0 1n 1n 1n 1 2)

* BIAS
* The bias sources have their own supply, so that supply_ma is the buffer's alone.
VBIAS vddbias 0 {vdd}

* VBN is the diode voltage of the reference NMOS at 25 uA.
IREF vddbias vbnref 25u
XMREF vbnref vbnref 0 0 sg13_lv_nmos w=4u l=1u ng=2
RBN vbnref vbn 5k

* VBG is the target level plus the gate-source voltage of an NMOS replica of XMT at 25 uA.
VLEVEL level 0 0.47
IGREF vddbias vbgref 25u
XMGREF vbgref vbgref level 0 sg13_lv_nmos w=40u l=1u ng=8
RBG vbgref vbg 5k

* BUFFER AND LOAD
XDUT inp inn outp outn vbg vbn vdd 0 mlm_if_buffer
RLP outp 0 5k
CLP outp 0 1p
RLN outn 0 5k
CLN outn 0 1p

.control
set num_threads=1
set missing = 0

* OPERATING POINT
op
let vbg_v = v(vbg)
let vbn_v = v(vbn)
let gate_dc = v(xdut.gp)
let offset_mv = 1e3 * (v(outp) - v(outn))
print vbg_v vbn_v gate_dc offset_mv

* SMALL SIGNAL
ac dec 40 1e6 1e9
let gain_d = (v(outp) - v(outn)) / (v(inp) - v(inn))
let abuf = mag(gain_d)
let phase_deg = 180 / pi * cph(gain_d)
let acore = mag((v(outp) - v(outn)) / (v(tp4) - v(tn4)))
let follower = mag((v(outp) - v(outn)) / (v(xdut.gp) - v(xdut.gn)))
let coupling = mag((v(xdut.gp) - v(xdut.gn)) / (v(inp) - v(inn)))
let abuf_75m = -1
let abuf_150m = -1
let acore_150m = -1
let follower_150m = -1
let coupling_150m = -1
let corner_hz = -1
meas ac abuf_75m find abuf at=75e6
meas ac abuf_150m find abuf at=150e6
meas ac acore_150m find acore at=150e6
meas ac follower_150m find follower at=150e6
meas ac coupling_150m find coupling at=150e6
meas ac corner_hz when phase_deg=45
let found = (abuf_75m gt 0) + (abuf_150m gt 0) + (acore_150m gt 0) + (follower_150m gt 0) + (coupling_150m gt 0) + (corner_hz gt 0)
if found lt 6
  echo "error: an AC measure found no value"
  let count = $missing + 6 - found
  set missing = "$&count"
else
  let flat_db = 20 * log10(abuf_75m / abuf_150m)
  let tau_ns = 1e9 / (2 * pi * corner_hz)
  let hp_loss_75m_db = 10 * log10(1 + (corner_hz / 75e6)^2)
  print flat_db tau_ns hp_loss_75m_db
end

* TWO-TONE RECORD
* The record is one 25 MHz beat period from 60 ns, more than five coupling time constants.
save v(outp) v(outn) v(vdd) i(VDD) @n.xdut.xmfp.nsg13_lv_pmos[vdss] @n.xdut.xmfn.nsg13_lv_pmos[vdss] @n.xdut.xmsp.nsg13_lv_pmos[vdss] @n.xdut.xmsn.nsg13_lv_pmos[vdss]
tran 5p 100n 60n 5p
linearize v(outp) v(outn) v(vdd) i(VDD) @n.xdut.xmfp.nsg13_lv_pmos[vdss] @n.xdut.xmfn.nsg13_lv_pmos[vdss] @n.xdut.xmsp.nsg13_lv_pmos[vdss] @n.xdut.xmsn.nsg13_lv_pmos[vdss]
let npts = length(time)
if npts lt 8001
  echo "error: the two-tone record is short"
  let count = $missing + 1
  set missing = "$&count"
end

* Trapezoidal weights make the sums exact over one period of every tone.
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts - 1] = 0.5
let norm = npts / (npts - 1)
let tr = time - 60n
let vout_d = v(outp) - v(outn)

let re100 = 2 * norm * mean(weight * vout_d * cos(2 * pi * 100e6 * tr))
let im100 = 2 * norm * mean(weight * vout_d * sin(2 * pi * 100e6 * tr))
let re125 = 2 * norm * mean(weight * vout_d * cos(2 * pi * 125e6 * tr))
let im125 = 2 * norm * mean(weight * vout_d * sin(2 * pi * 125e6 * tr))
let re75 = 2 * norm * mean(weight * vout_d * cos(2 * pi * 75e6 * tr))
let im75 = 2 * norm * mean(weight * vout_d * sin(2 * pi * 75e6 * tr))
let re150 = 2 * norm * mean(weight * vout_d * cos(2 * pi * 150e6 * tr))
let im150 = 2 * norm * mean(weight * vout_d * sin(2 * pi * 150e6 * tr))
let tone_100m = sqrt(re100^2 + im100^2)
let tone_125m = sqrt(re125^2 + im125^2)
let im3_75m = sqrt(re75^2 + im75^2)
let im3_150m = sqrt(re150^2 + im150^2)
let tone_low = tone_100m
if tone_125m lt tone_low
  let tone_low = tone_125m
end
let im3_high = im3_75m
if im3_150m gt im3_high
  let im3_high = im3_150m
end
let im3_rej_db = 20 * log10(tone_low / im3_high)
print tone_100m tone_125m im3_75m im3_150m im3_rej_db

* LEVELS AND MARGINS
* A margin is the least drain-source voltage less the model's saturation voltage over the record.
let out_dc_p = norm * mean(weight * v(outp))
let out_dc_n = norm * mean(weight * v(outn))
let supply_ma = -1e3 * norm * mean(weight * i(VDD))
let out_peak_p = vecmax(v(outp)) - out_dc_p
let out_peak_n = vecmax(v(outn)) - out_dc_n
let margin_fol_p = vecmin(v(outp) - @n.xdut.xmfp.nsg13_lv_pmos[vdss])
let margin_fol_n = vecmin(v(outn) - @n.xdut.xmfn.nsg13_lv_pmos[vdss])
let margin_src_p = vecmin(v(vdd) - v(outp) - @n.xdut.xmsp.nsg13_lv_pmos[vdss])
let margin_src_n = vecmin(v(vdd) - v(outn) - @n.xdut.xmsn.nsg13_lv_pmos[vdss])
print out_dc_p out_dc_n supply_ma out_peak_p out_peak_n margin_fol_p margin_fol_n margin_src_p margin_src_n

let out_cm = (v(outp) + v(outn)) / 2
let first_half = tr lt 20n
let second_half = tr ge 20n
let cm_drift_mv = 1e3 * (mean(second_half * out_cm) / mean(second_half) - mean(first_half * out_cm) / mean(first_half))
print cm_drift_mv

* COMMON-MODE STEP
* The core level steps by 0.2 V at 100 ns, as when the LO starts. The output common mode is
* compared over one beat period before the step and one beat period from 50 ns after it.
alter @VSTEP[pulse] = [ 0 0.2 100n 1n 1n 1 2 ]
save v(outp) v(outn) v(inp) v(inn)
tran 5p 190n 60n 5p
linearize v(outp) v(outn) v(inp) v(inn)
let out_cm = (v(outp) + v(outn)) / 2
let core_cm = (v(inp) + v(inn)) / 2
let before = time lt 100n
let after = time ge 150n
let step_in = mean(after * core_cm) / mean(after) - mean(before * core_cm) / mean(before)
let step_out = mean(after * out_cm) / mean(after) - mean(before * out_cm) / mean(before)
if (step_in gt 0.19) * (step_in lt 0.21)
  let cm_step_residual_pct = 100 * step_out / step_in
  print cm_step_residual_pct
else
  echo "error: the common-mode step was not seen at the inputs"
  let count = $missing + 1
  set missing = "$&count"
end

echo "measures_missing = $missing"
.endc

.end

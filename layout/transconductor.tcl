# SIZES (um)
set mn_w 96.0          ;# XMNP, XMNN total width
set mn_l 0.13
set mn_ng 24
set mp_w 96.0          ;# XMPP, XMPN total width
set mp_l 0.13
set mp_ng 24
set rt_w 8.0           ;# XRTP, XRTN, 50 ohm termination
set rt_l 1.27
set rb_w 1.0           ;# XRP, XRN, branch resistor R
set rb_l 20.0
set rl_w 0.5           ;# XRLP, XRLN, branch lift, one strip each
set rl_l 15.0

# DC WIDTHS (um)
set node_bus 1.5       ;# IA and IB on Metal4, doubled on Metal5 where they carry 2.9 mA

set out build/layout
set gap 1.0            ;# diffusion gap between units of a row

# GENERATOR GEOMETRY
# The kit's MOS generator, with one top gate contact, puts the diffusion centre 0.095 um
# below the cell origin and the fingers at a pitch of L + 0.38 um. Its source and drain
# vias span W - 0.56 um about that centre. A partial via coverage anchors them at the
# bottom (+) or the top (-) of each finger, so an M2 strap across the unit picks up one
# terminal only. The coverage is chosen to leave 0.3 um between the two straps.
proc coverage {fw} { return [expr {min(30, int(100 * ($fw - 0.95) / 2 / ($fw - 0.37)))}] }

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {type x y {half 0.2}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# M3 from an M2 strap at y1 to an M4 bus at y2. The via2 is kept 0.3 um high, so that it
# stays inside the narrowest strap.
proc riser {x y1 y2 {half 0.25}} {
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.25}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.25}]
    rect via2 [expr {$x - $half}] [expr {$y1 - 0.15}] [expr {$x + $half}] [expr {$y1 + 0.15}]
    rect via3 [expr {$x - $half}] [expr {$y2 - 0.25}] [expr {$x + $half}] [expr {$y2 + 0.25}]
}

# An MN drain riser carries half a unit, 0.73 mA, so it gets 0.8 um of M3 and 2 x 3 cuts
# in each via.
proc drain_riser {x y1 y2} {
    rect m3 [expr {$x - 0.4}] [expr {min($y1, $y2) - 0.6}] [expr {$x + 0.4}] [expr {max($y1, $y2) + 0.6}]
    rect via2 [expr {$x - 0.35}] [expr {$y1 - 0.555}] [expr {$x + 0.35}] [expr {$y1 + 0.555}]
    rect via3 [expr {$x - 0.35}] [expr {$y2 - 0.555}] [expr {$x + 0.35}] [expr {$y2 + 0.555}]
}

proc bus {layer x1 x2 span} {
    rect $layer $x1 [lindex $span 0] $x2 [lindex $span 1]
}

proc tag {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    select area label
    port make
    select clear
}

proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.15}] [expr {$x2 - 0.1}] [expr {$y2 - 0.15}]
    rect m1 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m2 $x1 $y1 $x2 $y2
}

set cells 0
proc generate {device args} {
    global cells
    box values 0 0 0 0
    magic::gencell sg13g2::$device gen[incr cells] {*}$args
    set def [instance list celldef gen$cells]
    select cell gen$cells
    delete
    return $def
}

proc place {def x y {turn {}}} {
    box values 0 0 0 0
    getcell $def {*}$turn child 0 0 parent [grid $x]um [grid $y]um
}

# Edges of the bottom via band, the top via band and the gate bar of a unit placed at y
proc bands {y fw} {
    set centre [expr {$y - 0.095}]
    set span [expr {($fw - 0.56) / 2}]
    set height [expr {max(0.19, [coverage $fw] / 100.0 * ($fw - 0.37))}]
    return [list \
        [expr {$centre - $span - 0.045}] [expr {$centre - $span + $height + 0.045}] \
        [expr {$centre + $span - $height - 0.045}] [expr {$centre + $span + 0.045}] \
        [expr {$centre + $fw / 2 + 0.12}] [expr {$centre + $fw / 2 + 0.32}]]
}

# M2 over a unit's gate bar, wide enough to swallow the via pads of its gate contacts
proc gatebar {x1 x2 g0 g1} {
    rect m2 $x1 [expr {$g0 - 0.05}] $x2 [expr {$g1 + 0.05}]
}

proc mid {low high} { return [expr {($low + $high) / 2}] }

# Centres of the units of a row, left to right
proc row {x0 widths} {
    global gap
    set centres {}
    set x $x0
    foreach width $widths {
        lappend centres [expr {$x + $width / 2}]
        set x [expr {$x + $width + $gap}]
    }
    return $centres
}

cellname create mlm_transconductor
load mlm_transconductor

# DEVICES
set mn_fw [expr {$mn_w / $mn_ng}]
set mp_fw [expr {$mp_w / $mp_ng}]
set mn_nf [expr {$mn_ng / 2}]
set mp_nf [expr {$mp_ng / 2}]
set mn_pitch [expr {$mn_l + 0.38}]
set mp_pitch [expr {$mp_l + 0.38}]
set mos {guard 0 topc 1 botc 0 conn_gates 1 viagate 100}

# MN keeps its sources at the bottom (to VSS), MP keeps its drains at the bottom (to A and B).
set mn_vias [list viasrc +[coverage $mn_fw] viadrn -[coverage $mn_fw]]
set mp_vias [list viasrc -[coverage $mp_fw] viadrn +[coverage $mp_fw]]
set mn_unit [generate sg13_lv_nmos w $mn_fw l $mn_l nf $mn_nf {*}$mos {*}$mn_vias]
set mn_dummy [generate sg13_lv_nmos w $mn_fw l $mn_l nf 2 {*}$mos {*}$mn_vias]
set mp_unit [generate sg13_lv_pmos w $mp_fw l $mp_l nf $mp_nf {*}$mos {*}$mp_vias]
set mp_dummy [generate sg13_lv_pmos w $mp_fw l $mp_l nf 2 {*}$mos {*}$mp_vias]
set rt [generate rppd w $rt_w l $rt_l bar 0 guard 0]
set rb [generate rppd w $rb_w l $rb_l bar 0 guard 0]
set rl [generate rppd w $rl_w l $rl_l bar 0 guard 0]

set mn_half [expr {$mn_nf * $mn_pitch / 2 + 0.15}]
set mn_dummy_half [expr {$mn_pitch + 0.15}]
set mp_half [expr {$mp_nf * $mp_pitch / 2 + 0.15}]
set mp_dummy_half [expr {$mp_pitch + 0.15}]

# FLOORPLAN
# Resistors on the left, then the MP row over the MN row, both centred on one axis.
# Channel C1 between the rows carries the gate and drain buses on M4, channel C2 above
# MP carries the source buses. Risers are M3.
set rt_x [expr {0.5 + $rt_w / 2 + 0.2}]
set rp_x [expr {$rt_x + $rt_w / 2 + 0.2 + 0.6 + $rb_w / 2 + 0.2}]
set rn_x [expr {$rp_x + $rb_w + 0.4 + 0.6}]
set x0 [expr {$rn_x + $rb_w / 2 + 0.2 + 1.6}]
set mp_widths [list [expr {2 * $mp_dummy_half}] {*}[lrepeat 4 [expr {2 * $mp_half}]] [expr {2 * $mp_dummy_half}]]
set mp_x [row $x0 $mp_widths]
set axis [mid [lindex $mp_x 0] [lindex $mp_x end]]
set mn_widths [list [expr {2 * $mn_dummy_half}] {*}[lrepeat 4 [expr {2 * $mn_half}]] [expr {2 * $mn_dummy_half}]]
set mn_span [expr {[::tcl::mathop::+ {*}$mn_widths] + 5 * $gap}]
set mn_x [row [expr {$axis - $mn_span / 2}] $mn_widths]
set right [expr {[lindex $mp_x end] + $mp_dummy_half + 3.0}]

# Heights from the bottom: VSS rail, MN row, C1 buses, MP row, n-well tie, C2 buses, and
# the two strips of the branch lift at a 2 um pitch.
# IA and IB lie on either side of the gate buses, so each runs beside the gate of its own
# side only and the crossed gate-drain couplings stay equal and small.
set mn_y [expr {2.8 + $mn_fw / 2 + 0.095}]
lassign [bands $mn_y $mn_fw] mn_s0 mn_s1 mn_d0 mn_d1 mn_g0 mn_g1
set bus_ia [list [expr {$mn_g1 + 0.4}] [expr {$mn_g1 + 0.4 + $node_bus}]]
set bus_rfp [list [expr {[lindex $bus_ia 1] + 0.4}] [expr {[lindex $bus_ia 1] + 1.0}]]
set bus_rfn [list [expr {[lindex $bus_rfp 1] + 0.5}] [expr {[lindex $bus_rfp 1] + 1.1}]]
set bus_ib [list [expr {[lindex $bus_rfn 1] + 0.4}] [expr {[lindex $bus_rfn 1] + 0.4 + $node_bus}]]
set bus_ibp [list [expr {[lindex $bus_ib 1] + 0.4}] [expr {[lindex $bus_ib 1] + 0.9}]]
set bus_iap [list [expr {[lindex $bus_ibp 1] + 0.4}] [expr {[lindex $bus_ibp 1] + 0.9}]]
set mp_y [expr {[lindex $bus_iap 1] + 0.7 + $mp_fw / 2 + 0.095}]
lassign [bands $mp_y $mp_fw] mp_d0 mp_d1 mp_s0 mp_s1 mp_g0 mp_g1
set tie [list [expr {$mp_g1 + 0.4}] [expr {$mp_g1 + 1.0}]]
set bus_sp [list [expr {[lindex $tie 1] + 0.5}] [expr {[lindex $tie 1] + 1.0}]]
set bus_sn [list [expr {[lindex $tie 1] + 1.4}] [expr {[lindex $tie 1] + 1.9}]]
set lift_y [lmap k {0 1} {expr {[lindex $bus_sn 1] + 1.4 + 2.0 * $k}}]
set top [expr {[lindex $lift_y end] + 2.0}]

# MN ROW
# XMNP (P) and XMNN (N) as ABBA, with a shorted dummy at each end.
foreach x $mn_x side {dummy P N N P dummy} {
    if {$side eq "dummy"} {
        place $mn_dummy $x $mn_y
        rect m2 [expr {$x - $mn_dummy_half}] $mn_d0 [expr {$x + $mn_dummy_half}] $mn_d1
        gatebar [expr {$x - $mn_pitch}] [expr {$x + $mn_pitch}] $mn_g0 $mn_g1
        rect m3 [expr {$x - 0.25}] [mid $mn_s0 $mn_s1] [expr {$x + 0.25}] [mid $mn_g0 $mn_g1]
        foreach y [list [mid $mn_s0 $mn_s1] [mid $mn_d0 $mn_d1] [mid $mn_g0 $mn_g1]] { via via2 $x $y 0.15 }
        continue
    }
    place $mn_unit $x $mn_y
    rect m2 [expr {$x - $mn_half}] $mn_d0 [expr {$x + $mn_half}] $mn_d1
    gatebar [expr {$x - $mn_half + 0.15}] [expr {$x + $mn_half - 0.15}] $mn_g0 $mn_g1
    set gate [expr {$side eq "P" ? $bus_rfp : $bus_rfn}]
    set drain [expr {$side eq "P" ? $bus_ia : $bus_ib}]
    riser $x [mid $mn_g0 $mn_g1] [mid {*}$gate] 0.15
    foreach sign {-1 1} {
        drain_riser [expr {$x + $sign * 0.55 * $mn_half}] [mid $mn_d0 $mn_d1] [mid {*}$drain]
    }
}

# Sources to the rail, through one M2 plate under the whole row that runs on to the VSS
# pin. The 5.8 mA of both sides needs more than its 3.9 um, so an M3 plate over it,
# joined by a strip of via2, takes half.
set mn_left [expr {[lindex $mn_x 0] - $mn_dummy_half}]
set mn_right [expr {[lindex $mn_x end] + $mn_dummy_half}]
rect m2 $mn_left 0.3 $right $mn_s1
rect m3 $mn_left 0.3 $right $mn_s1
rect via2 [expr {$mn_left + 0.3}] 1.2 [expr {$right - 0.3}] 2.31
tap psd psc 0.5 0.4 $right 1.0

# MP ROW
# XMPN (N) outside and XMPP (P) inside, so both rows drain into IA at the ends and into IB
# in the middle. The dummies are tied to VDD.
foreach x $mp_x side {dummy N P P N dummy} {
    if {$side eq "dummy"} {
        place $mp_dummy $x $mp_y
        rect m2 [expr {$x - $mp_dummy_half}] $mp_d0 [expr {$x + $mp_dummy_half}] $mp_d1
        rect m2 [expr {$x - $mp_dummy_half}] $mp_s0 [expr {$x + $mp_dummy_half}] $mp_s1
        gatebar [expr {$x - $mp_pitch}] [expr {$x + $mp_pitch}] $mp_g0 $mp_g1
        rect m3 [expr {$x - 0.25}] [mid $mp_d0 $mp_d1] [expr {$x + 0.25}] [mid {*}$tie]
        foreach y [list [mid $mp_d0 $mp_d1] [mid $mp_s0 $mp_s1] [mid $mp_g0 $mp_g1] [mid {*}$tie]] { via via2 $x $y 0.15 }
        continue
    }
    place $mp_unit $x $mp_y
    rect m2 [expr {$x - $mp_half}] $mp_d0 [expr {$x + $mp_half}] $mp_d1
    rect m2 [expr {$x - $mp_half}] $mp_s0 [expr {$x + $mp_half}] $mp_s1
    set drain [expr {$side eq "P" ? $bus_ibp : $bus_iap}] ;# crossed, the RFP side feeds IB
    set source [expr {$side eq "P" ? $bus_sp : $bus_sn}]
    foreach sign {-1 1} {
        riser [expr {$x + $sign * 0.55 * $mp_half}] [mid $mp_d0 $mp_d1] [mid {*}$drain] 0.35
        riser [expr {$x + $sign * 0.2 * $mp_half}] [mid $mp_s0 $mp_s1] [mid {*}$source]
    }
}

# Gates of the four units joined on M2, taken up to the VPG pin on M3.
gatebar [expr {[lindex $mp_x 1] - $mp_half + 0.15}] [expr {[lindex $mp_x 4] + $mp_half - 0.15}] $mp_g0 $mp_g1
rect m3 [expr {$axis - 0.25}] [mid $mp_g0 $mp_g1] [expr {$axis + 0.25}] $top
via via2 $axis [mid $mp_g0 $mp_g1] 0.15

# N-well and its tie to VDD
set mp_left [expr {[lindex $mp_x 0] - $mp_dummy_half}]
set mp_right [expr {[lindex $mp_x end] + $mp_dummy_half}]
rect nwell [expr {$mp_left - 0.6}] [expr {$mp_y - 0.095 - $mp_fw / 2 - 0.6}] [expr {$mp_right + 0.6}] [expr {[lindex $tie 1] + 0.5}]
tap nsd nsc $mp_left [lindex $tie 0] $mp_right [lindex $tie 1]

# RESISTORS
# The terminations are mirrored about their shared VCM end, the RF ends face the buses.
set rt_pad [expr {$rt_l / 2 + 0.24}]
set rb_pad [expr {$rb_l / 2 + 0.24}]
set rtp_y [expr {[mid {*}$bus_rfp] - $rt_pad}]
set rtn_y [expr {[mid {*}$bus_rfn] + $rt_pad}]
place $rt $rt_x $rtp_y
place $rt $rt_x $rtn_y
set rb_y [expr {[mid {*}$bus_rfp] + $rb_pad}]
place $rb $rp_x $rb_y
place $rb $rn_x $rb_y

# VCM joins the two outer ends on M3.
set vcm_x [expr {$rt_x - $rt_w / 2 + 0.6}]
rect m3 [expr {$vcm_x - 0.3}] [expr {$rtp_y - $rt_pad - 0.2}] [expr {$vcm_x + 0.3}] [expr {$rtn_y + $rt_pad + 0.2}]
via via2 $vcm_x [expr {$rtp_y - $rt_pad}] 0.15
via via2 $vcm_x [expr {$rtn_y + $rt_pad}] 0.15

# RF ends of the terminations and branch resistors onto the gate buses.
set rf_x [expr {$rt_x + $rt_w / 2 - 0.6}]
riser $rf_x [mid {*}$bus_rfp] [mid {*}$bus_rfp] 0.15
riser $rf_x [mid {*}$bus_rfn] [mid {*}$bus_rfn] 0.15
riser $rp_x [expr {$rb_y - $rb_pad}] [mid {*}$bus_rfp] 0.15
riser $rn_x [expr {$rb_y - $rb_pad}] [mid {*}$bus_rfn] 0.15
riser $rp_x [expr {$rb_y + $rb_pad}] [mid {*}$bus_sp] 0.15
riser $rn_x [expr {$rb_y + $rb_pad}] [mid {*}$bus_sn] 0.15

# BRANCH LIFT
# One strip per side, so the lift has no inner node: an inner node between two rppd strips
# left the DC operating point singular at slow_cold. SP and SN drop onto their buses at the
# left ends. The right ends are joined on M1 and M2, and VDD comes back over the strips on
# M2, under the VPG pin, and down to the n-well tie at the left on M3. The narrow strips'
# own end pads are below the Metal2 area rule, so each end gets a larger pad.
set rl_head [expr {$rl_l / 2 + 0.24}]
set lift_left [expr {$mp_left + 3.6}]
set lift_right [expr {$lift_left + 2 * $rl_head}]
foreach y $lift_y { place $rl [mid $lift_left $lift_right] $y 90 }
lassign $lift_y lp ln
set vdd_y [expr {$ln + 1.2}]
foreach x [list $lift_left $lift_right] {
    foreach y $lift_y { rect m2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}] }
}

rect m1 [expr {$lift_right - 0.145}] $lp [expr {$lift_right + 0.145}] $ln
rect m2 [expr {$lift_right - 0.15}] $ln [expr {$lift_right + 0.15}] [expr {$vdd_y + 0.15}]
rect m2 [expr {$lift_left - 1.75}] [expr {$vdd_y - 0.15}] [expr {$lift_right + 0.15}] [expr {$vdd_y + 0.15}]
rect m3 [expr {$lift_left - 1.75}] [expr {[mid {*}$tie] - 0.25}] [expr {$lift_left - 1.45}] [expr {$vdd_y + 0.25}]
via via2 [expr {$lift_left - 1.6}] $vdd_y 0.15
via via2 [expr {$lift_left - 1.6}] [mid {*}$tie] 0.15

riser $lift_left $lp [mid {*}$bus_sp] 0.15
rect m2 [expr {$lift_left - 0.95}] [expr {$ln - 0.15}] $lift_left [expr {$ln + 0.15}]
riser [expr {$lift_left - 0.8}] $ln [mid {*}$bus_sn] 0.15

# BUSES
set gate_end [expr {[lindex $mn_x end-1] + 0.6}]
set mp_end [expr {[lindex $mp_x end-1] + 0.55 * $mp_half + 0.6}]
bus m4 0.5 $gate_end $bus_rfp
bus m4 0.5 $gate_end $bus_rfn
bus m4 [expr {$rp_x - 0.4}] $mp_end $bus_sp
bus m4 [expr {$rn_x - 0.4}] $mp_end $bus_sn
foreach span [list $bus_ia $bus_ib $bus_ibp $bus_iap] {
    bus m4 [expr {$mp_left - 1.5}] $right $span
}

# Each node carries 1.45 mA past its first MN unit and 2.9 mA past its second. Both are
# doubled on M5 over the same track from the first IB unit on, so that the two straps are
# alike.
set strap_left [expr {[lindex $mn_x 2] - 0.55 * $mn_half - 0.5}]
foreach span [list $bus_ia $bus_ib] {
    bus m5 $strap_left $right $span
    rect via4 [expr {$strap_left + 0.3}] [expr {[mid {*}$span] - 0.35}] [expr {$right - 0.3}] [expr {[mid {*}$span] + 0.35}]
}

# The MP drain buses join the MN drain buses just beyond each end of the MP row.
foreach x [list [expr {$mp_left - 1.0}] [expr {$mp_right + 1.0}]] {
    rect m3 [expr {$x - 0.25}] [lindex $bus_ia 0] [expr {$x + 0.25}] [lindex $bus_iap 1]
    via via3 $x [mid {*}$bus_ia] 0.25
    via via3 $x [mid {*}$bus_iap] 0.25
    rect m4 [expr {$x - 0.4}] [lindex $bus_ib 0] [expr {$x + 0.4}] [lindex $bus_ibp 1]
}

# PINS
# In the order of the schematic's ports.
pin RFP m4 0.5 [lindex $bus_rfp 0] 1.5 [lindex $bus_rfp 1]
pin RFN m4 0.5 [lindex $bus_rfn 0] 1.5 [lindex $bus_rfn 1]
pin IA m4 [expr {$right - 0.6}] [lindex $bus_ia 0] $right [lindex $bus_ia 1]
pin IB m4 [expr {$right - 0.6}] [lindex $bus_ib 0] $right [lindex $bus_ib 1]
pin VCM m3 [expr {$vcm_x - 0.3}] [expr {$rtp_y - 0.3}] [expr {$vcm_x + 0.3}] [expr {$rtp_y + 0.3}]
pin VPG m3 [expr {$axis - 0.25}] [expr {$top - 0.5}] [expr {$axis + 0.25}] $top
pin VDD m2 [expr {$mp_right - 0.6}] [lindex $tie 0] $mp_right [lindex $tie 1]
pin VSS m2 [expr {$right - 0.6}] 0.4 $right 1.0

# SP and SN are probed on the extracted block, so they keep their names.
tag SP m4 [expr {$mp_end - 0.6}] [lindex $bus_sp 0] $mp_end [lindex $bus_sp 1]
tag SN m4 [expr {$mp_end - 0.6}] [lindex $bus_sn 0] $mp_end [lindex $bus_sn 1]

# OUTPUT
file mkdir $out
gds write $out/mlm_transconductor.magic.gds
quit -noprompt

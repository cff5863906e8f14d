# SIZES
# A device is drawn as equal units, one unit per pattern letter. Units keep the
# generator's own contacts, and the rows are joined on Metal3 lanes and Metal4 trunks.
set quad_unit     {w 4 l 0.2 nf 8}     ;# XM1..XM4, 128u/0.2u ng=32, four units each
set source_unit   {w 10 l 0.5 nf 15}   ;# XMOP, XMON, 900u/0.5u ng=90, six units each
set follower_unit {w 2 l 0.13 nf 1}    ;# XMFA, XMFB, 4u/0.13u ng=2, two units each
set load_unit     {w 1 l 1.67}         ;# XR0P, XR0N, 2u/1.67u, two 1u strips in parallel each
set termination   {w 8 l 1.58}         ;# XRLOP, XRLON, 60 ohm each
set filter_unit   {w 36 l 36}          ;# XCOP, XCON, 2 pF

# PATTERNS
# Unit nets are {even strips, odd strips, gate}. The odd strips are the inner ones, so
# nodes A and B take them to keep their diffusion small.
set quad_top      {1 2 2 1 2 1 1 2}
set quad_bottom   {4 3 3 4 3 4 4 3}
set quad_nets     {1 {OUTP IA LOP} 2 {OUTN IA LON} 3 {OUTP IB LON} 4 {OUTN IB LOP}}
set source_rows   {{P N N P} {N P P N} {P N N P}}
set source_nets   {P {VDD OUTP VBP} N {VDD OUTN VBP}}
set followers     {A B B A}
set follower_nets {A {VDD IA VFOL} B {VDD IB VFOL}}
set loads         {D P N N P D}
set load_nets     {D VDD P OUTP N OUTN}

# SPACING
set unit_gap 0.3
set row_gap 0.5
set source_gap 1.4   ;# between source rows, with a well tie in the middle
set lane_width 0.3
set lane_pitch 0.7
set reach 0.65       ;# gate or resistor pad to its nearest channel lane
set pad_inset 0.15   ;# pad centre inside the device box
set load_pitch 2.0
set plate_gap 1.0    ;# output landings to the capacitor plates
set trunk_x {IA -1.0 IB 1.0 VDD 0}   ;# IA and IB near the middle, where all their rows reach

# DC WIDTHS
set quad_lanes {OUTP 1.5 OUTN 1.5}                 ;# 1.45 mA per switch
set quad_pitch 1.6
set node_strap 3.0                                 ;# IA and IB on M5 at the port, 2.9 mA
set source_lanes {OUTP 1.5 VDD 1.5 OUTN 1.5}       ;# 1.4 mA per output source, a third in each row
set source_pitch 2.0
set out_lane 1.6                                   ;# 1.5 mA per load
set rail_width 3.2                                 ;# VDD, 5.8 mA on M3 and again on M4
set load_tab 1.0                                   ;# 0.75 mA per load strip
set trunk_width {IA 0.3 IB 0.3 VDD 3.2 OUTP 3.2 OUTN 3.2}
set follower_trunk 0.8                             ;# VDD below the sources

# HELPERS
set lanes {}

# Coordinates are in um, snapped to the 5 nm grid.
proc place {x1 y1 x2 y2} {
    set values {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum [expr {round($v * 200) / 200.0}]]
    }
    box values {*}$values
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {kind x y {half 0.1} {height 0.1}} {
    place [expr {$x - $half}] [expr {$y - $height}] [expr {$x + $half}] [expr {$y + $height}]
    units internal
    sg13g2::${kind}_draw
    units microns
}

# Lanes are painted last, once the trunks that they must reach are known.
# A fixed lane keeps its length and takes only the trunks that cross it.
proc lane {net y x1 x2 {width {}} {fixed 0}} {
    global lanes lane_width
    if {$width eq ""} {
        set width $lane_width
    }
    lappend lanes [list $net $y $x1 $x2 $width $fixed]
}

proc stub {x y1 y2 {half 0.1}} {
    rect m2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    via via2 $x $y2 $half
}

# A generated cell placed with its centre at x, y
proc centred {device name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    lassign [box values] x1 y1 x2 y2
    select cell $name
    move w [expr {($x2 - $x1) / 2.0}]um
    move s [expr {($y2 - $y1) / 2.0}]um
    select clear
}

proc channel {y nets x1 x2 {pitch {}} {widths {}}} {
    global lane_pitch
    if {$pitch eq ""} {
        set pitch $lane_pitch
    }
    set result {}
    set k 0
    foreach net $nets {
        set lane_y [expr {$y - $k * $pitch}]
        lane $net $lane_y $x1 $x2 [expr {[dict exists $widths $net] ? [dict get $widths $net] : ""}]
        dict set result $net $lane_y
        incr k
    }
    return $result
}

# Via coverage of a strip, so that its Metal2 reaches its own lane and stays short of
# the others. The generator's via column is w - 0.36 long while l < 0.42 (w - 0.15
# above), and a via of 0.63 or more gives the strip its minimum Metal2 area (M2.d).
proc coverage {w l offset} {
    set column [expr {$w - ($l < 0.42 ? 0.36 : 0.15)}]
    set length [expr {abs($offset) < 0.01 ? 0.63 : max(0.63, $column / 2.0 - abs($offset) + 0.1)}]
    set share [expr {int(ceil(100 * $length / $column))}]
    if {abs($offset) < 0.01} {
        return $share
    } elseif {$offset > 0} {
        return -$share
    }
    return +$share
}

# One row of MOS units, bottom edge at y and centred on x = 0, with its lanes listed
# from the top.
proc mos_row {name device size pattern nets lane_order y {lane_pitch {}} {widths {}}} {
    global unit_gap pad_inset
    if {$lane_pitch eq ""} {
        set lane_pitch $::lane_pitch
    }
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set pitch [expr {$l + 0.38}]
    set lane_top [expr {([llength $lane_order] - 1) * $lane_pitch / 2.0}]
    set options {}
    dict for {letter unit_nets} $nets {
        lassign $unit_nets even odd
        set even_offset [expr {$lane_top - [lsearch $lane_order $even] * $lane_pitch}]
        set odd_offset [expr {$lane_top - [lsearch $lane_order $odd] * $lane_pitch}]
        dict set options $letter [list guard 0 conn_gates [expr {$nf > 1}] {*}$size \
            viadrn [coverage $w $l $even_offset] viasrc [coverage $w $l $odd_offset]]
    }

    set count [llength $pattern]
    set gates {}
    set centres {}
    set i 0
    foreach letter $pattern {
        if {$i == 0} {
            box values 0 ${y}um 0 ${y}um
            magic::gencell sg13g2::$device ${name}_0 {*}[dict get $options $letter]
            lassign [box values] x1 y1 x2 y2
            set width [expr {$x2 - $x1}]
            set left [expr {-($count * $width + ($count - 1) * $unit_gap) / 2.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
            set lane_y [channel [expr {$cy + $lane_top}] $lane_order $left [expr {-$left}] $lane_pitch $widths]
            select cell ${name}_0
            move e ${left}um
            select clear
        } else {
            set x [expr {$left + $i * ($width + $unit_gap)}]
            box values ${x}um ${y}um ${x}um ${y}um
            magic::gencell sg13g2::$device ${name}_$i {*}[dict get $options $letter]
        }
        set cx [expr {$left + $i * ($width + $unit_gap) + $width / 2.0}]
        lappend centres $cx
        lassign [dict get $nets $letter] even odd gate
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $odd : $even}]
            via via2 [expr {$cx + ($strip - $nf / 2.0) * $pitch}] [dict get $lane_y $net]
        }

        # The stub meets the gate nearest the unit centre. A lone gate pad is below
        # the Metal2 minimum area (M2.d), so it is widened.
        set gx [expr {$cx + (($nf - 1) / 2 + 0.5 - $nf / 2.0) * $pitch}]
        lappend gates [list $gate $gx]
        if {$nf == 1} {
            foreach pad [list [expr {$y1 + $pad_inset}] [expr {$y2 - $pad_inset}]] {
                rect m2 [expr {$gx - 0.26}] [expr {$pad - 0.145}] [expr {$gx + 0.26}] [expr {$pad + 0.145}]
            }
        }
        incr i
    }
    return [list box [list $left $y1 [expr {-$left}] $y2] gates $gates lanes $lane_y \
                 centres $centres top [expr {$y2 - $pad_inset}] bottom [expr {$y1 + $pad_inset}]]
}

# A port is labelled on the end of its lane.
proc port_at {name y end} {
    global lanes
    foreach item $lanes {
        lassign $item net lane_y x1 x2
        if {$net eq $name && abs($lane_y - $y) < 0.001} {
            set x [expr {$end eq "left" ? $x1 : $x2 - 0.3}]
            box values ${x}um [expr {$y - 0.15}]um [expr {$x + 0.3}]um [expr {$y + 0.15}]um
            label $name c m3
            port make
            return
        }
    }
    error "no lane for port $name"
}

# A load end at y, with a tab beyond it on side (1 up, -1 down) and Metal2 on to the lane
# at target. Each end carries 0.75 mA, more than the two via1 cuts of the generator's
# head can take, so the tab adds four.
proc load_end {x y side target} {
    global load_tab
    set back [expr {$y - $side * 0.145}]
    set tab [expr {$y + $side * 1.05}]
    set cut_near [expr {$y + $side * 0.3}]
    set cut_far [expr {$y + $side * 1.0}]
    set pad [expr {$y - $side * 0.185}]
    set far [expr {$target eq "" ? $tab : $target + $side * 0.6}]
    set half [expr {$load_tab / 2.0}]
    rect m1 [expr {$x - 0.48}] [expr {min($back, $tab)}] [expr {$x + 0.48}] [expr {max($back, $tab)}]
    rect via1 [expr {$x - 0.35}] [expr {min($cut_near, $cut_far)}] [expr {$x + 0.35}] [expr {max($cut_near, $cut_far)}]
    rect m2 [expr {$x - $half}] [expr {min($pad, $far)}] [expr {$x + $half}] [expr {max($pad, $far)}]
    if {$target ne ""} {
        via via2 $x $target 0.35 0.555
    }
}

proc gate_stubs {row side channel} {
    foreach gate [dict get $row gates] {
        lassign $gate net x
        stub $x [dict get $row $side] [dict get $channel $net]
    }
}

# CELL
load mlm_multiplier -silent
box values 0 0 0 0

# QUAD
# Both rows face one LO channel. Each phase has short stubs from one row and long ones
# from the other, so LOP and LON carry the same metal.
set q2 [mos_row q2 sg13_lv_nmos $quad_unit $quad_bottom $quad_nets {OUTN IB OUTP} 0 \
    $quad_pitch $quad_lanes]
lassign [dict get $q2 box] quad_left - quad_right
set trunk_reach [expr {0.4 + [dict get $trunk_width OUTP] / 2.0}]
dict set trunk_x OUTP [expr {$quad_left - $trunk_reach}]
dict set trunk_x OUTN [expr {$quad_right + $trunk_reach}]
set lo_y [expr {[dict get $q2 top] + $reach + $lane_pitch}]
set rlo_half [expr {[dict get $termination w] / 2.0 + 0.2}]
set rlo_x [expr {$quad_left - 2 * $trunk_reach - 0.6 - $rlo_half}]
set tap_x [expr {$rlo_x - $rlo_half - 0.6}]
set port_left [expr {$tap_x - 1.3}]
set lo [channel $lo_y {LOP LON} $port_left $quad_right]
set y [expr {$lo_y + $reach - $pad_inset}]
set q1 [mos_row q1 sg13_lv_nmos $quad_unit $quad_top $quad_nets {OUTP IA OUTN} $y \
    $quad_pitch $quad_lanes]
gate_stubs $q2 top $lo
gate_stubs $q1 bottom $lo

# NODE STRAPS
# IA and IB gather 2.9 mA each towards their ports, and carry it on M5. Under the strap
# the M3 lane is cut into one piece per unit, stacked up at the unit centre, so that no
# piece carries more than half a unit. The strap widens by one unit's share at each stack.
set quad_pitch_x [expr {[dict get $quad_unit l] + 0.38}]
set piece [expr {([dict get $quad_unit nf] / 2 - 1) * $quad_pitch_x + 0.15}]
set node_ends {}
foreach {row net} [list $q1 IA $q2 IB] {
    set y [dict get $row lanes $net]
    set kept {}
    foreach item $lanes {
        lassign $item lane_net lane_y
        if {$lane_net ne $net || abs($lane_y - $y) > 0.001} {
            lappend kept $item
        }
    }
    set lanes $kept
    set centres [dict get $row centres]
    foreach x $centres {
        lane $net $y [expr {$x - $piece}] [expr {$x + $piece}] {} 1
        rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        via via3 $x $y 0.35 0.35
        via via4 $x $y 0.35 0.35
    }
    set strap_right [lindex [dict get $row box] 2]
    set count [llength $centres]
    for {set k 0} {$k < $count} {incr k} {
        set x1 [expr {[lindex $centres $k] - 0.4}]
        set x2 [expr {$k + 1 < $count ? [lindex $centres $k+1] : $strap_right}]
        set half [expr {max(0.4, ($k + 1) * $node_strap / $count / 2)}]
        rect m5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    dict set node_ends $net [list $strap_right $y]
}

# LO TERMINATION
# The halves stand beyond the OUTP trunk, XRLOP above the LO channel and XRLON below it,
# mirrored so that each meets its own lane through the same length of Metal2. The centre
# tap joins their outer ends on a Metal2 strap at the left, which crosses both lanes alike,
# and VLO leaves it on a lane of its own.
set rlo_pad [expr {[dict get $termination l] / 2.0 + 0.24}]
set half [expr {[dict get $termination w] / 2.0 - 0.2}]
set lop_y [dict get $lo LOP]
set lon_y [dict get $lo LON]
set upper_y [expr {$lop_y + $reach + $rlo_pad}]
set lower_y [expr {$lon_y - $reach - $rlo_pad}]
centred rppd r_lop $rlo_x $upper_y guard 0 bar 0 {*}$termination
centred rppd r_lon $rlo_x $lower_y guard 0 bar 0 {*}$termination
stub $rlo_x [expr {$upper_y - $rlo_pad}] $lop_y $half
stub $rlo_x [expr {$lower_y + $rlo_pad}] $lon_y $half

set tap_top [expr {$upper_y + $rlo_pad}]
set tap_bottom [expr {$lower_y - $rlo_pad}]
foreach pad_y [list $tap_top $tap_bottom] {
    rect m2 [expr {$tap_x - 0.3}] [expr {$pad_y - 0.185}] $rlo_x [expr {$pad_y + 0.185}]
}
rect m2 [expr {$tap_x - 0.3}] [expr {$tap_bottom - 0.185}] [expr {$tap_x + 0.3}] [expr {$tap_top + 0.185}]
via via2 $tap_x $tap_bottom
lane VLO $tap_bottom $port_left [expr {$tap_x + 0.3}]

# FOLLOWERS AND SOURCES
# Their gates face one channel, with VBP on the lane next to the sources. The source rows
# stand one above the other, and each row's gates meet the top gate pads of the row below.
# An n-well tie between two rows keeps every PMOS within 20 um of a tie (LU.a). It stays on
# Metal1 under the gate stubs, and is stacked up to the VDD trunk on the axis, where no
# stub runs.
set y [expr {[lindex [dict get $q1 box] 3] + $row_gap}]
set fol [mos_row fol sg13_lv_nmos $follower_unit $followers $follower_nets {IA VDD IB} $y]
set bias_y [expr {[dict get $fol top] + $reach + $lane_pitch}]
set y [expr {$bias_y + $reach - $pad_inset}]
set src_rows {}
foreach pattern $source_rows {
    set row [mos_row src[llength $src_rows] sg13_lv_pmos $source_unit $pattern $source_nets \
        {OUTP VDD OUTN} $y $source_pitch $source_lanes]
    if {[llength $src_rows] > 0} {
        set below [lindex $src_rows end]
        foreach gate [dict get $row gates] {
            set x [lindex $gate 1]
            rect m2 [expr {$x - 0.1}] [dict get $below top] [expr {$x + 0.1}] [dict get $row bottom]
        }
        lassign [dict get $below box] tx1 - tx2 ty
        set ty [expr {$ty + $source_gap / 2.0}]
        set tx1 [expr {$tx1 + 0.4}]
        set tx2 [expr {$tx2 - 0.4}]
        rect nsc $tx1 [expr {$ty - 0.08}] $tx2 [expr {$ty + 0.08}]
        rect nsd [expr {$tx1 - 0.07}] [expr {$ty - 0.15}] [expr {$tx2 + 0.07}] [expr {$ty + 0.15}]
        rect m1 [expr {$tx1 - 0.05}] [expr {$ty - 0.15}] [expr {$tx2 + 0.05}] [expr {$ty + 0.15}]
        foreach layer {via1 via2 via3} {
            rect $layer -0.5 [expr {$ty - 0.1}] 0.5 [expr {$ty + 0.1}]
        }
        rect m2 -0.55 [expr {$ty - 0.15}] 0.55 [expr {$ty + 0.15}]
        rect m3 -0.55 [expr {$ty - 0.15}] 0.55 [expr {$ty + 0.15}]
    }
    lappend src_rows $row
    set y [expr {[lindex [dict get $row box] 3] + $source_gap}]
}
set src [lindex $src_rows 0]
set bias [channel $bias_y {VBP VFOL} $port_left [lindex [dict get $src box] 2]]
gate_stubs $fol top $bias
gate_stubs $src bottom $bias
lassign [dict get $src box] sx1 sy1
lassign [dict get [lindex $src_rows end] box] - - sx2 sy2

# N-WELL TIE
# A stacked rail up to Metal3, which the VDD trunk meets.
set tap_y [expr {$sy2 + 0.6}]
set tx1 [expr {$sx1 + 0.4}]
set tx2 [expr {$sx2 - 0.4}]
rect nsc $tx1 [expr {$tap_y - 0.08}] $tx2 [expr {$tap_y + 0.08}]
rect nsd [expr {$tx1 - 0.07}] [expr {$tap_y - 0.15}] [expr {$tx2 + 0.07}] [expr {$tap_y + 0.15}]
rect m1 [expr {$tx1 - 0.05}] [expr {$tap_y - 0.15}] [expr {$tx2 + 0.05}] [expr {$tap_y + 0.15}]
rect via1 $tx1 [expr {$tap_y - 0.1}] $tx2 [expr {$tap_y + 0.1}]
rect m2 [expr {$tx1 - 0.05}] [expr {$tap_y - 0.15}] [expr {$tx2 + 0.05}] [expr {$tap_y + 0.15}]
rect via2 $tx1 [expr {$tap_y - 0.1}] $tx2 [expr {$tap_y + 0.1}]
lane VDD $tap_y [expr {$tx1 - 0.05}] [expr {$tx2 + 0.05}]
rect nwell $sx1 $sy1 $sx2 [expr {$tap_y + 0.15 + 0.31}]

# LOADS
# Resistors stand between the VDD rail above and the output lanes below. Dummies
# have both ends on VDD.
set out_pitch [expr {$out_lane + 0.4}]
set out_y [expr {$tap_y + 0.45 + $out_lane / 2.0 + $out_pitch}]
set load_left [expr {-([llength $loads] - 1) * $load_pitch / 2.0}]
set outs [channel $out_y {OUTP OUTN} [expr {$load_left - 1.0}] [expr {-$load_left + 1.0}] \
    $out_pitch [list OUTP $out_lane OUTN $out_lane]]
set head [expr {[dict get $load_unit l] / 2.0 + 0.24}]
set load_y [expr {$out_y + 1.75 + $head}]
set rail_y [expr {$load_y + $head + 1.7}]
set i 0
foreach letter $loads {
    set x [expr {$load_left + $i * $load_pitch}]
    centred rppd r_$i $x $load_y guard 0 bar 0 {*}$load_unit
    set net [dict get $load_nets $letter]
    load_end $x [expr {$load_y + $head}] 1 $rail_y
    if {$net eq "VDD"} {
        load_end $x [expr {$load_y - $head}] -1 {}
        rect m2 [expr {$x - 0.15}] [expr {$load_y - $head}] [expr {$x + 0.15}] [expr {$load_y + $head}]
    } else {
        load_end $x [expr {$load_y - $head}] -1 [dict get $outs $net]
    }
    incr i
}

# The rail is doubled on M4, so that it carries the sources' and the loads' 5.8 mA.
set rail_x [expr {-$load_left + 1.0}]
lane VDD $rail_y [expr {-$rail_x}] $rail_x $rail_width
rect m4 [expr {-$rail_x}] [expr {$rail_y - $rail_width / 2.0}] $rail_x [expr {$rail_y + $rail_width / 2.0}]
via via3 0 $rail_y [expr {$rail_x - 0.3}] 0.555

# OUTPUT FILTER
# The bottom plates are joined on the axis into one VSS plate, with the top plates
# kept the TopMetal1 space apart. Each top plate comes down to its output trunk through
# a TopMetal1 tab and a landing below the plates. Magic's generator clips a plate side to
# 30 um, a limit of its own that the kit's PCell (up to 8 pF) does not have, so it is
# raised to the drawn size.
set land_y [expr {$rail_y + $rail_width / 2.0 + 1.0}]
set plate_half [expr {[dict get $filter_unit w] / 2.0 + 0.6}]
set plate_y [expr {$land_y + 0.5 + $plate_gap + $plate_half}]
rect m5 -0.5 [expr {$plate_y - $plate_half}] 0.5 [expr {$plate_y + $plate_half}]
set trunk_ends {}
foreach {net side} {OUTP -1 OUTN 1} {
    centred cap_cmim c_$net [expr {$side * ($plate_half + 0.1)}] $plate_y {*}$filter_unit \
        wmax [dict get $filter_unit w] lmax [dict get $filter_unit l]
    set x [dict get $trunk_x $net]
    rect m5 [expr {$x - 0.5}] [expr {$land_y - 0.5}] [expr {$x + 0.5}] [expr {$land_y + 0.5}]
    via via4 $x $land_y
    via via5 $x $land_y 0.31 0.31
    rect m6 [expr {$x - 0.82}] [expr {$land_y - 0.82}] [expr {$x + 0.82}] [expr {$plate_y - $plate_half + 1.5}]
    dict set trunk_ends $net $land_y
}

# TRUNKS AND LANES
# A lane reaches the trunks of its net, and a trunk drops a via array on every lane of its
# net. The VDD trunk stays narrow below the sources, where only the followers draw on it.
set vdd_floor [expr {[dict get $src lanes VDD] - [dict get $source_lanes VDD] / 2.0}]
foreach {net x} $trunk_x {
    set wide [dict get $trunk_width $net]
    set ys {}
    if {[dict exists $trunk_ends $net]} {
        lappend ys [dict get $trunk_ends $net]
    }
    set index 0
    foreach item $lanes {
        lassign $item lane_net y x1 x2 width fixed
        if {$lane_net eq $net && (!$fixed || ($x > $x1 && $x < $x2))} {
            set trunk [expr {$net eq "VDD" && $y < $vdd_floor ? $follower_trunk : $wide}]
            set span [expr {$fixed ? 0 : max(0.5, $trunk / 2.0)}]
            lset lanes $index [list $net $y [expr {min($x1, $x - $span)}] [expr {max($x2, $x + $span)}] $width $fixed]
            via via3 $x $y [expr {max(0.1, ($trunk - 0.3) / 2.0)}] [expr {max(0.1, min(0.555, ($width - 0.3) / 2.0))}]
            lappend ys $y
        }
        incr index
    }
    set end [expr {$wide > 1.0 ? 0.7 : 0.15}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - $end}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $end}]
    if {$net eq "VDD"} {
        rect m4 [expr {$x - $follower_trunk / 2.0}] $low [expr {$x + $follower_trunk / 2.0}] $vdd_floor
        set low $vdd_floor
    }
    rect m4 [expr {$x - $wide / 2.0}] $low [expr {$x + $wide / 2.0}] $high
}
foreach item $lanes {
    lassign $item net y x1 x2 width
    rect m3 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# SUBSTRATE TIE
select top cell
lassign [box values] x1 y1 x2 y2
set ring_x [expr {$x1 - 1.0}]
set ring_y [expr {$y1 - 1.0}]
set ring_top [expr {$y2 + 1.0}]
box values ${ring_x}um ${ring_y}um [expr {$x2 + 1.0}]um ${ring_top}um
sg13g2::subconn_guard_draw

# The VSS plate is stacked down to the top of the ring every few microns.
for {set x [expr {-$plate_half * 2 + 2.0}]} {$x < $plate_half * 2 - 1.0} {set x [expr {$x + 4.0}]} {
    rect m5 [expr {$x - 0.5}] [expr {$plate_y + $plate_half - 0.5}] [expr {$x + 0.5}] [expr {$ring_top + 0.3}]
    foreach layer {m1 m2 m3 m4} {
        rect $layer [expr {$x - 0.3}] [expr {$ring_top - 0.3}] [expr {$x + 0.3}] [expr {$ring_top + 0.3}]
    }
    foreach kind {via1 via2 via3 via4} {
        via $kind $x $ring_top
    }
}

# PORTS
# In the schematic's order. IA and IB are taken off the ends of their M5 straps.
foreach net {IA IB} {
    lassign [dict get $node_ends $net] x y
    box values [expr {$x - 0.3}]um [expr {$y - 0.15}]um ${x}um [expr {$y + 0.15}]um
    label $net c m5
    port make
}
port_at LOP [dict get $lo LOP] left
port_at LON [dict get $lo LON] left
port_at OUTP [dict get $outs OUTP] left
port_at OUTN [dict get $outs OUTN] right
port_at VFOL [dict get $bias VFOL] left
port_at VBP [dict get $bias VBP] left
port_at VLO $tap_bottom left
port_at VDD $rail_y right
box values [expr {$ring_x + 1.0}]um [expr {$ring_y - 0.08}]um [expr {$ring_x + 1.3}]um [expr {$ring_y + 0.08}]um
label VSS c m1
port make

# OUTPUT
gds write mlm_multiplier
quit -noprompt

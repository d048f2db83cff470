set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
source [file join $root layout common.tcl]

namespace eval ::bolsiz::inbuf {
    namespace import ::bolsiz::layout::*
    variable trunk_pitch 240
    variable trunk_width 80
}

proc ::bolsiz::inbuf::size {sizes args} {
    return [::bolsiz::sizes::get $sizes {*}$args]
}

proc ::bolsiz::inbuf::pick {sizes path pattern} {
    set model [size $sizes {*}$path model]
    if {![string match nfet_01v8* $model]} {
        fail "[join $path { }] model: only thin-oxide n-channel devices are drawn in rows, not $model"
    }
    return [island $model [size $sizes {*}$path w] [size $sizes {*}$path l] $pattern]
}

# one finger with every terminal on VSS
proc ::bolsiz::inbuf::dummy {sizes path} {
    return [pick $sizes $path [fingers VSS [list [list VSS VSS 1]]]]
}

# widen a lane segment so that it reaches x
proc ::bolsiz::inbuf::stretch {lanes key x} {
    lassign [dict get $lanes $key] y x1 x2
    hline m2 $y [expr {min($x1, $x - 40)}] [expr {max($x2, $x + 40)}] $::bolsiz::layout::lane_width
    return $y
}

# resistor cells side by side with their lower pads at y; each end drops or
# rises on metal1 to a metal2 lane of its net
proc ::bolsiz::inbuf::resistors {cells y below above} {
    set um ::bolsiz::layout::units
    set lanes {}
    set taps {}
    set x1 [dict get [lindex $cells 0] x]
    set last [lindex $cells end]
    set x2 [expr {[dict get $last x] + [dict get $last width]}]
    foreach cell $cells {
        set name [dict get $cell name]
        lassign [dict get $cell box] bx1 by1 bx2 by2
        lassign [dict get $cell metal] mx1 my1 mx2 my2
        set x [dict get $cell x]
        box values $x $y $x $y
        getcell $name
        set centre [expr {$x - $bx1 + ($mx1 + $mx2) / 2}]
        set low [expr {$y - $by1 + $my1}]
        set high [expr {$y - $by1 + $my2}]
        set half [expr {min(60, ($mx2 - $mx1) / 2)}]
        foreach end {low high} net [list [dict get $cell low] [dict get $cell high]] list [list $below $above] sign {-1 1} {
            set index [lsearch -exact $list $net]
            if {$index < 0} {
                fail "resistor net $net has no lane"
            }
            set edge [set $end]
            set ly [expr {$edge + $sign * ([$um 0.8] + $index * $::bolsiz::layout::lane_pitch)}]
            set pad [expr {$edge - $sign * 60}]
            rect m1 [expr {$centre - $half}] [expr {min($pad, $ly)}] [expr {$centre + $half}] [expr {max($pad, $ly)}]
            via 1 $centre $ly
            dict lappend taps $net [list $ly $centre]
        }
    }
    foreach net [lsort -unique [concat $below $above]] {
        if {![dict exists $taps $net]} continue
        set points [dict get $taps $net]
        set xs [lmap point $points {lindex $point 1}]
        foreach ly [lsort -unique [lmap point $points {lindex $point 0}]] {
            set lx1 [expr {min($x1, [tcl::mathfunc::min {*}$xs] - 40)}]
            set lx2 [expr {max($x2, [tcl::mathfunc::max {*}$xs] + 40)}]
            hline m2 $ly $lx1 $lx2 $::bolsiz::layout::lane_width
            dict lappend lanes [list stripe $net] $ly $lx1 $lx2
        }
    }
    return $lanes
}

proc ::bolsiz::inbuf::resistor_cell {model length low high} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model l $length nx 1 m 1 guard 0]
    lassign [measure $name {m1}] box drawn metal
    return [dict create name $name box $box metal $metal low $low high $high \
        width [expr {[lindex $box 2] - [lindex $box 0]}] height [expr {[lindex $box 3] - [lindex $box 1]}]]
}

proc ::bolsiz::inbuf::place_row {cells gap} {
    set total 0
    foreach cell $cells {
        incr total [expr {[dict get $cell width] + $gap}]
    }
    set x [expr {-($total - $gap) / 2}]
    set placed {}
    foreach cell $cells {
        dict set cell x $x
        lappend placed $cell
        incr x [expr {[dict get $cell width] + $gap}]
    }
    return $placed
}

proc ::bolsiz::inbuf::draw {sizes} {
    set um ::bolsiz::layout::units
    variable trunk_pitch
    variable trunk_width

    # sizes
    set pair_m [size $sizes inbuf pair m]
    if {$pair_m % 4 != 0} {
        fail "inbuf pair m = $pair_m: the common-centroid array needs a multiple of 4"
    }
    set quarter [expr {$pair_m / 4}]
    set tail_units [size $sizes inbuf tail_units]
    set tail_low [expr {$tail_units / 2}]
    set tail_high [expr {$tail_units - $tail_low}]
    set bias_units [size $sizes inbuf bias_units]
    set branch_m [size $sizes comp pair m]
    set branch_units [size $sizes comp tail_units]
    set switch_m [size $sizes comp switch m]
    foreach name {sense_cap shunt_cap} {
        if {[size $sizes comp $name model] ne "cap_mim_m3_1"} {
            fail "comp $name model: only cap_mim_m3_1 is drawn"
        }
    }
    set sense_units [size $sizes comp sense_cap m]
    set shunt_units [size $sizes comp shunt_cap m]
    if {[size $sizes comp sense_cap w] != [size $sizes comp shunt_cap w] || [size $sizes comp sense_cap l] != [size $sizes comp shunt_cap l]} {
        fail "comp sense_cap and shunt_cap must be units of one size"
    }

    # row 1 and 2: tail sinks, interleaved
    set tail {inbuf tail}
    set rows {}
    foreach count [list $tail_high $tail_low] {
        set sinks [pick $sizes $tail [fingers VSS [list [list S1 IBIAS $count] [list S2 IBIAS $count]]]]
        lappend rows [dict create islands [spread [list [dummy $sizes $tail] $sinks [dummy $sizes $tail]] [list [$um 0.6] [$um 0.6]]] \
            dir 1 pad {IBIAS VSS} stripe {VSS S1 S2}]
    }

    # row 3: branch tails and the bias diode
    set sinks [pick $sizes $tail [fingers VSS [list [list T1 IBIAS $branch_units] [list T2 IBIAS $branch_units]]]]
    set diode [pick $sizes $tail [fingers VSS [list [list IBIAS IBIAS $bias_units]]]]
    lappend rows [dict create islands [spread [list [dummy $sizes $tail] $sinks $diode [dummy $sizes $tail]] [list [$um 0.6] [$um 1.2] [$um 0.6]]] \
        dir 1 pad {IBIAS VSS} stripe {VSS T1 T2 IBIAS}]

    # row 4: steering switches and the inverter's n-channel device
    set steer_1 [pick $sizes {comp switch} [fingers T1 [list [list C1 COMPEN $switch_m] [list D1 COMPENB $switch_m]]]]
    set steer_2 [pick $sizes {comp switch} [fingers T2 [list [list C2 COMPEN $switch_m] [list D2 COMPENB $switch_m]]]]
    set inverter [island nfet_01v8 1 0.15 [fingers VSS [list [list COMPENB COMPEN 1]]]]
    lappend rows [dict create islands [spread [list $steer_1 $steer_2 $inverter] [list [$um 2.0] [$um 2.0]]] \
        dir 1 pad {COMPEN COMPENB} stripe {VSS T1 T2 {C1 C2} {D1 D2} COMPENB VDDA}]

    # row 5: dummy pairs that take the branch tails with COMPEN low
    set branch {comp pair}
    set idle_1 [pick $sizes $branch [fingers D1 [list [list OUTN INP $branch_m] [list OUTP INP $branch_m]]]]
    set idle_2 [pick $sizes $branch [fingers D2 [list [list OUTP INN $branch_m] [list OUTN INN $branch_m]]]]
    lappend rows [dict create islands [spread [list [dummy $sizes $branch] $idle_1 $idle_2 [dummy $sizes $branch]] [list [$um 0.6] [$um 1.2] [$um 0.6]]] \
        dir 1 pad {{INP INN} VSS} stripe {VSS {D1 D2} OUTN OUTP}]

    # row 6: branch pairs
    set sense_1 [pick $sizes $branch [fingers C1 [list [list OUTN GA1 $branch_m] [list OUTP GB1 $branch_m]]]]
    set sense_2 [pick $sizes $branch [fingers C2 [list [list OUTP GA2 $branch_m] [list OUTN GB2 $branch_m]]]]
    lappend rows [dict create islands [spread [list [dummy $sizes $branch] $sense_1 $sense_2 [dummy $sizes $branch]] [list [$um 0.6] [$um 1.2] [$um 0.6]]] \
        dir 1 pad {{GA1 GA2} {GB1 GB2} VSS} stripe {VSS {C1 C2} OUTN OUTP}]

    # rows 7 and 8: input pair, ABBA over BAAB
    set pair {inbuf pair}
    set side_a [pick $sizes $pair [fingers S1 [list [list OUTN INP $quarter]]]]
    set side_b [pick $sizes $pair [fingers S2 [list [list OUTP INN $quarter]]]]
    foreach order [list [list $side_a $side_b $side_b $side_a] [list $side_b $side_a $side_a $side_b]] {
        set islands [concat [list [dummy $sizes $pair]] $order [list [dummy $sizes $pair]]]
        lappend rows [dict create islands [spread $islands [list [$um 0.6] [$um 0.6] [$um 0.6] [$um 0.6] [$um 0.6]]] \
            dir 1 pad {INP INN VSS} stripe {VSS S1 S2 OUTN OUTP}]
    }

    # load and degeneration resistors, interdigitated, with dummy strips
    set load_model [size $sizes plan source_resistor model]
    set load_length [size $sizes plan source_resistor l]
    set source_model [size $sizes inbuf degeneration model]
    set source_length [size $sizes inbuf degeneration l]
    set poly [list \
        [resistor_cell $load_model $load_length VSS VSS] \
        [resistor_cell $load_model $load_length OUTN VDDA] \
        [resistor_cell $source_model $source_length S1 X] \
        [resistor_cell $source_model $source_length S2 X] \
        [resistor_cell $load_model $load_length OUTP VDDA] \
        [resistor_cell $load_model $load_length VSS VSS]]
    set poly [place_row $poly [$um 1.0]]
    set poly_below {OUTN S1 S2 OUTP VSS}
    set poly_above {VDDA X VSS}

    # gate bias resistors of the branch pairs
    set bias_model [size $sizes comp sense_resistor model]
    set bias_length [size $sizes comp sense_resistor l]
    set bias [list \
        [resistor_cell $bias_model $bias_length INP GA1] \
        [resistor_cell $bias_model $bias_length INP GB1] \
        [resistor_cell $bias_model $bias_length INN GB2] \
        [resistor_cell $bias_model $bias_length INN GA2]]
    set bias [place_row $bias [$um 2.0]]
    set bias_below {INP INN}
    set bias_above {GA1 GB1 GA2 GB2}

    # capacitor units: one row a group, the shunts of both sides in one row
    set cap_w [size $sizes comp sense_cap w]
    set cap_l [size $sizes comp sense_cap l]
    # the top plate contact leaves a 2 um band of each unit free for a via4,
    # because Magic refuses a via4 that overlaps the contact of another cell,
    # and the gencell's metal4 tab beyond the plate belongs to the lower plate
    set cap_width [expr {$cap_w - 0.4}]
    if {$cap_width < 3.0} {
        fail "comp sense_cap w = $cap_w leaves no room for the strap via (at least 3.4 um)"
    }
    set coverage [expr {100.0 * ($cap_width - 2.0) / $cap_width}]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1 ccov +$coverage]
    lassign [measure $cap {mimcap mimcc m3}] cap_box cap_drawn cap_plate cap_contact cap_bottom
    set cap_pitch_x [expr {[lindex $cap_drawn 2] - [lindex $cap_drawn 0] + [$um 1.2]}]
    set cap_pitch_y [expr {[lindex $cap_drawn 3] - [lindex $cap_drawn 1] + [$um 1.6]}]
    set groups [list \
        [list [list GB1 S1 $sense_units]] \
        [list [list GA1 INP $sense_units]] \
        [list [list GA1 VSS $shunt_units] [list GA2 VSS $shunt_units]] \
        [list [list GA2 INN $sense_units]] \
        [list [list GB2 S2 $sense_units]]]
    set columns 0
    foreach group $groups {
        set count 0
        foreach part $group {
            incr count [lindex $part 2]
        }
        set columns [expr {max($columns, $count + [llength $group] - 1)}]
    }
    set array_width [expr {$columns * $cap_pitch_x - [$um 1.2]}]
    set array_height [expr {[llength $groups] * $cap_pitch_y - [$um 1.6]}]

    # heights
    set gap [$um 1.2]
    set y [$um 2.0]
    set placed {}
    foreach row $rows {
        lassign [reach [dict get $row islands] [dict get $row pad] [dict get $row stripe]] pad above below
        set y [expr {$y + $below}]
        dict set row y $y
        lappend placed $row
        set y [expr {$y + $above + $gap}]
    }
    set poly_y [expr {$y + [$um 0.8] + [llength $poly_below] * $::bolsiz::layout::lane_pitch}]
    set poly_height [dict get [lindex $poly 0] height]
    set y [expr {$poly_y + $poly_height + [$um 0.8] + [llength $poly_above] * $::bolsiz::layout::lane_pitch + $gap}]
    set bias_y [expr {$y + [$um 0.8] + [llength $bias_below] * $::bolsiz::layout::lane_pitch}]
    set bias_height [dict get [lindex $bias 0] height]
    set y [expr {$bias_y + $bias_height + [$um 0.8] + [llength $bias_above] * $::bolsiz::layout::lane_pitch + $gap}]
    set array_bottom [expr {$y + [$um 1.0]}]
    set array_top [expr {$array_bottom + $array_height}]
    set top [expr {$array_top + [$um 2.0]}]

    # rows
    set all_lanes {}
    foreach row $placed {
        lappend all_lanes [row [dict get $row islands] [dict get $row y] [dict get $row dir] [dict get $row pad] [dict get $row stripe]]
    }
    lappend all_lanes [resistors $poly $poly_y $poly_below $poly_above]
    lappend all_lanes [resistors $bias $bias_y $bias_below $bias_above]

    # core width
    set core [expr {$array_width / 2}]
    foreach row $placed {
        lassign [extent [dict get $row islands]] left right
        set core [expr {max($core, -$left + [$um 1.2], $right + [$um 1.2])}]
    }
    foreach cells [list $poly $bias] {
        set first [lindex $cells 0]
        set last [lindex $cells end]
        set core [expr {max($core, -[dict get $first x], [dict get $last x] + [dict get $last width])}]
    }

    # the inverter's p-channel device, beside row 4, in its own n-well ring
    set row_4 [lindex $placed 3]
    set lanes_4 [lindex $all_lanes 3]
    lassign [extent [dict get $row_4 islands]] left_4 right_4
    set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 full_metal 1]
    lassign [measure $pmos {pdiff m1 nwell}] p_box p_drawn p_diff p_metal p_well
    set p_x [expr {$right_4 + [$um 3.0] - [lindex $p_well 0] + [lindex $p_box 0]}]
    set p_y [expr {[dict get $row_4 y] - [lindex $p_diff 1] + [lindex $p_box 1]}]
    box values $p_x $p_y $p_x $p_y
    getcell $pmos
    set shift_x [expr {$p_x - [lindex $p_box 0]}]
    set shift_y [expr {$p_y - [lindex $p_box 1]}]
    set core [expr {max($core, [lindex $p_well 2] + $shift_x + [$um 1.0])}]

    # stripes: source on the left to VDDA, drain on the right to COMPENB;
    # the gate pad rises to the COMPEN lane, and the n-tap ring reaches VDDA
    lassign $p_diff dx1 dy1 dx2 dy2
    set diff_bottom [expr {$dy1 + $shift_y}]
    set source_x [expr {$dx1 + $shift_x + 30}]
    set drain_x [expr {$dx2 + $shift_x - 30}]
    # the source drops half a micron to the left of its stripe, so that the
    # drain's via pad clears it
    set jog_x [expr {$source_x - 100}]
    rect m1 [expr {$jog_x - 23}] $diff_bottom [expr {$source_x + 23}] [expr {$diff_bottom + 100}]
    foreach x [list $jog_x $drain_x] net {VDDA COMPENB} {
        set ly [stretch $lanes_4 [list stripe $net] $x]
        rect m1 [expr {$x - 23}] [expr {$ly - 26}] [expr {$x + 23}] [expr {$diff_bottom + 100}]
        via 1 $x $ly
    }
    set gate_x [expr {($dx1 + $dx2) / 2 + $shift_x}]
    set ly [stretch $lanes_4 {gate COMPEN} $gate_x]
    rect m1 [expr {$gate_x - 29}] [expr {[lindex $p_metal 3] + $shift_y - 40}] [expr {$gate_x + 29}] [expr {$ly + 26}]
    via 1 $gate_x $ly
    set tap_x [expr {[lindex $p_well 2] + $shift_x - 53}]
    set tap_y [expr {($dy1 + $dy2) / 2 + $shift_y}]
    box values [expr {$tap_x - 17}] [expr {$tap_y - 17}] [expr {$tap_x + 17}] [expr {$tap_y + 17}]
    sky130::mcon_draw
    set ly [stretch $lanes_4 {stripe VDDA} $tap_x]
    rect m1 [expr {$tap_x - 23}] [expr {$ly - 26}] [expr {$tap_x + 23}] [expr {$tap_y + 23}]
    via 1 $tap_x $ly

    # side channels of metal3 trunks, one a net
    set left_nets {OUTN S1 INP GA1 GB1 C1 D1 T1 IBIAS}
    set right_nets {OUTP S2 INN GA2 GB2 C2 D2 T2 COMPEN COMPENB VDDA}
    set channel [expr {$core + [$um 2.0]}]
    set trunks {}
    foreach nets [list $left_nets $right_nets] sign {-1 1} {
        set k 0
        foreach net $nets {
            dict set trunks $net [expr {$sign * ($channel + $k * $trunk_pitch)}]
            incr k
        }
    }
    set outer [expr {$channel + max([llength $left_nets], [llength $right_nets]) * $trunk_pitch + [$um 1.5]}]
    set ring_width [$um 1.0]
    set ring_x [expr {$outer + $ring_width / 2}]

    # capacitor array, centred: a metal3 sheet under each group's units with
    # a metal2 strap to the lower net through via2s beside each plate, and a
    # metal5 strap over the units' via4s to the upper net
    lassign $cap_drawn cx1 cy1 cx2 cy2
    lassign $cap_box fx1 fy1 fx2 fy2
    lassign $cap_plate px1 py1 px2 py2
    set band_inner [lindex $cap_contact 2]
    set band_outer [expr {$px2 - 40}]
    set margin [expr {($px2 + $cx2) / 2}]
    set array_left [expr {-$array_width / 2}]
    set cap_taps {}
    set r 0
    foreach group $groups {
        set row_y [expr {$array_bottom + $r * $cap_pitch_y}]
        set column 0
        foreach part $group {
            lassign $part top_net bottom_net count
            set first_x [expr {$array_left + $column * $cap_pitch_x}]
            set plate_y [expr {$row_y + ($py1 + $py2) / 2 - $fy1}]
            set strap_y [expr {$plate_y + [$um 2.0]}]
            set bottom_y [expr {$plate_y - [$um 2.0]}]
            for {set k 0} {$k < $count} {incr k} {
                set ux [expr {$array_left + ($column + $k) * $cap_pitch_x}]
                box values $ux $row_y $ux $row_y
                getcell $cap
                set left_band [expr {$ux + $band_inner - $fx1}]
                set right_band [expr {$ux + $band_outer - $fx1}]
                rect m4 [expr {$left_band - 20}] [expr {$strap_y - 150}] $right_band [expr {$strap_y + 150}]
                via 4 [expr {($left_band + $right_band) / 2}] $strap_y
                via 2 [expr {$ux + $margin - $fx1}] $bottom_y
            }
            set last_x [expr {$array_left + ($column + $count) * $cap_pitch_x - [$um 1.2]}]
            set sheet_y1 [expr {$row_y + [lindex $cap_bottom 1] - $fy1}]
            set sheet_y2 [expr {$row_y + [lindex $cap_bottom 3] - $fy1}]
            rect m3 $first_x $sheet_y1 $last_x $sheet_y2
            hline m5 $strap_y $first_x $last_x [$um 1.6]
            dict lappend cap_taps $top_net [list m5 $strap_y $first_x $last_x]
            hline m2 $bottom_y $first_x $last_x $::bolsiz::layout::lane_width
            dict lappend cap_taps $bottom_net [list m2 $bottom_y $first_x $last_x]
            incr column [expr {$count + 1}]
        }
        incr r
    }

    # lanes and array straps reach their trunks
    set spans {}
    foreach lanes $all_lanes {
        dict for {key value} $lanes {
            lassign $key kind net
            if {$net eq "VSS" || $net eq "X"} continue
            if {![dict exists $trunks $net]} {
                fail "net $net has no trunk"
            }
            set x [dict get $trunks $net]
            foreach {ly lx1 lx2} $value {
                hline m2 $ly [expr {min($lx1, $x - 40)}] [expr {max($lx2, $x + 40)}] $::bolsiz::layout::lane_width
                via 2 $x $ly
                dict lappend spans $net $ly
            }
        }
    }
    dict for {net straps} $cap_taps {
        if {$net eq "VSS"} continue
        set x [dict get $trunks $net]
        foreach strap $straps {
            lassign $strap layer sy sx1 sx2
            if {$layer eq "m5"} {
                hline m5 $sy [expr {min($sx1, $x - [$um 0.8])}] [expr {max($sx2, $x + [$um 0.8])}] [$um 1.6]
                via 4 $x $sy
                set low [expr {$sy - [$um 1.2]}]
                rect m4 [expr {$x - 60}] $low [expr {$x + 60}] $sy
                via 3 $x [expr {$low + 40}]
                set sy [expr {$low + 40}]
            } else {
                hline m2 $sy [expr {min($sx1, $x - 40)}] [expr {max($sx2, $x + 40)}] $::bolsiz::layout::lane_width
                via 2 $x $sy
            }
            dict lappend spans $net $sy
        }
    }
    dict for {net ys} $spans {
        set x [dict get $trunks $net]
        vline m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 60}] [expr {[tcl::mathfunc::max {*}$ys] + 60}] $trunk_width
    }

    # VSS lanes and straps reach the ring on metal2
    foreach lanes $all_lanes {
        foreach key {{stripe VSS} {gate VSS}} {
            if {![dict exists $lanes $key]} continue
            foreach {ly lx1 lx2} [dict get $lanes $key] {
                hline m2 $ly [expr {-$ring_x - 40}] [expr {$ring_x + 40}] $::bolsiz::layout::lane_width
                foreach side {-1 1} {
                    via 1 [expr {$side * $ring_x}] $ly
                }
            }
        }
    }
    foreach strap [dict get $cap_taps VSS] {
        lassign $strap layer sy
        hline m2 $sy [expr {-$ring_x - 40}] [expr {$ring_x + 40}] $::bolsiz::layout::lane_width
        foreach side {-1 1} {
            via 1 [expr {$side * $ring_x}] $sy
        }
    }

    # guard ring around the whole buffer
    set x1 [expr {-$outer - $ring_width}]
    set x2 [expr {$outer + $ring_width}]
    guard_ring $x1 0 $x2 [expr {$top + $ring_width}] $ring_width

    # ports on the trunks, names on the inner nets
    set index 0
    pin VSS m1 $x1 0 [expr {$x1 + $ring_width}] $ring_width [incr index]
    foreach net {VDDA INP INN OUTP OUTN COMPEN IBIAS} {
        set x [dict get $trunks $net]
        set ys [dict get $spans $net]
        set ly [lindex $ys 0]
        pin $net m3 [expr {$x - 30}] [expr {$ly - 30}] [expr {$x + 30}] [expr {$ly + 30}] [incr index]
    }
    foreach net {S1 S2 C1 C2 D1 D2 T1 T2 GA1 GB1 GA2 GB2 COMPENB} {
        set x [dict get $trunks $net]
        set ly [lindex [dict get $spans $net] 0]
        box values [expr {$x - 30}] [expr {$ly - 30}] [expr {$x + 30}] [expr {$ly + 30}]
        label $net c m3
    }
    set poly_lanes [lindex $all_lanes end-1]
    lassign [dict get $poly_lanes {stripe X}] ly lx1 lx2
    box values [expr {$lx1 + 40}] [expr {$ly - 30}] [expr {$lx1 + 100}] [expr {$ly + 30}]
    label X c m2

    return [list [expr {$x2 - $x1}] [expr {$top + $ring_width}]]
}

if {[catch {
    set sizes [::bolsiz::sizes::load [::bolsiz::sizes::path $root]]
    drc off
    snap internal
    cellname create tha_inbuf
    load tha_inbuf
    set ::bolsiz::layout::top tha_inbuf
    lassign [::bolsiz::inbuf::draw $sizes] width height
    gds write tha_inbuf
    puts "tha_inbuf: [expr {$width / 200.0}] um x [expr {$height / 200.0}] um"
} message]} {
    puts stderr "tha_inbuf: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

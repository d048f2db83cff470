set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
source [file join $root layout common.tcl]

namespace eval ::bolsiz::sampler {
    namespace import ::bolsiz::layout::*
}

proc ::bolsiz::sampler::size {sizes args} {
    return [::bolsiz::sizes::get $sizes sampler {*}$args]
}

proc ::bolsiz::sampler::nmos {sizes name} {
    set model [size $sizes $name model]
    if {![string match nfet_* $model]} {
        fail "sampler $name model: only n-channel devices are drawn, not $model"
    }
    if {[string match *nvt $model] && $name ni {follower replica}} {
        fail "sampler $name model: thick-oxide devices are drawn only in the follower row, not $model"
    }
    return $model
}

proc ::bolsiz::sampler::pick {sizes name pattern} {
    return [island [nmos $sizes $name] [size $sizes $name w] [size $sizes $name l] $pattern]
}

proc ::bolsiz::sampler::mirrored {pattern} {
    lassign $pattern stripes gates
    return [list [lreverse $stripes] [lreverse $gates]]
}

# widen a lane segment so that it reaches x
proc ::bolsiz::sampler::stretch {lanes key x} {
    lassign [dict get $lanes $key] y x1 x2
    hline m2 $y [expr {min($x1, $x - 40)}] [expr {max($x2, $x + 40)}] $::bolsiz::layout::lane_width
    return $y
}

proc ::bolsiz::sampler::draw {sizes} {
    set um ::bolsiz::layout::units

    # devices
    foreach name {follower replica track_switch steer hold_switch} {
        set m($name) [size $sizes $name m]
    }
    set bias_units [size $sizes bias_units]
    set track_units [size $sizes track_units]
    set hold_units [size $sizes hold_units]
    set res_model [size $sizes hold_resistor model]
    set res_length [size $sizes hold_resistor l]
    set cap_model [size $sizes hold_cap model]
    if {$cap_model ne "cap_mim_m3_1"} {
        fail "sampler hold_cap model: only cap_mim_m3_1 is drawn, not $cap_model"
    }
    set cap_w [size $sizes hold_cap w]
    set cap_l [size $sizes hold_cap l]
    set cap_m [size $sizes hold_cap m]

    # row A: hold sinks and bias diode
    set hold_sinks [pick $sizes sink [fingers VSS [list [list XHP IBIAS $hold_units] [list XHN IBIAS $hold_units]]]]
    set diode [pick $sizes sink [fingers VSS [list [list IBIAS IBIAS $bias_units]]]]
    set row_a [spread [list $hold_sinks $diode] [list [$um 1.2]]]
    set lanes_a_pad {IBIAS}
    set lanes_a_stripe {VSS XHP XHN IBIAS}

    # row B: track switches and hold switches, mirrored about the centre
    set switch_p [pick $sizes track_switch [fingers INP [list [list GP PHIT $m(track_switch)]]]]
    set switch_n [pick $sizes track_switch [mirrored [fingers INN [list [list GN PHIT $m(track_switch)]]]]]
    set hold_p [pick $sizes hold_switch [fingers XHP [list [list GP PHIH $m(hold_switch)]]]]
    set hold_n [pick $sizes hold_switch [mirrored [fingers XHN [list [list GN PHIH $m(hold_switch)]]]]]
    set row_b [spread [list $switch_p $hold_p $hold_n $switch_n] [list [$um 2.0] [$um 6.0] [$um 2.0]]]
    set lanes_b_pad {PHIT PHIH}
    set lanes_b_stripe {VSS {XHP XHN} {INP INN} {GP GN}}

    # row C: followers interleaved, replicas at the ends, all thick oxide
    set followers [pick $sizes follower [fingers VDDA [list [list HP GP $m(follower)] [list HN GN $m(follower)]]]]
    set replica_p [pick $sizes replica [fingers HP [list [list HP GN $m(replica)]]]]
    set replica_n [pick $sizes replica [fingers HN [list [list HN GP $m(replica)]]]]
    set row_c [spread [list $replica_p $followers $replica_n] [list [$um 1.2] [$um 1.2]]]
    set lanes_c_pad {GP GN}
    set lanes_c_stripe {VDDA HP HN VSS}

    # row D: steering pairs and track sinks, gate contacts facing down
    set steer_p [pick $sizes steer [fingers XSP [list [list VDDA PHITB $m(steer)] [list HP PHIT $m(steer)]]]]
    set steer_n [pick $sizes steer [mirrored [fingers XSN [list [list VDDA PHITB $m(steer)] [list HN PHIT $m(steer)]]]]]
    set sinks [pick $sizes sink [fingers VSS [list [list XSP IBIAS $track_units] [list XSN IBIAS $track_units]]]]
    set row_d [spread [list $steer_p $sinks $steer_n] [list [$um 2.0] [$um 2.0]]]
    set lanes_d_pad {IBIAS VSS PHIT PHITB}
    set lanes_d_stripe {XSP XSN VSS VDDA {HP HN}}

    # hold resistor and hold capacitor units
    set resistor [magic::gencell_makecell sky130::sky130_fd_pr__$res_model l $res_length nx 1 m 1 guard 0]
    lassign [measure $resistor {m1}] res_box res_drawn res_metal
    # the top plate contact leaves a 2 um band of each unit free, because
    # Magic refuses a via4 that overlaps or abuts the contact of another cell
    set cap_width [expr {$cap_w - 0.4}]
    if {$cap_width < 3.0} {
        fail "sampler hold_cap w = $cap_w leaves no room for the strap via (at least 3.4 um)"
    }
    set coverage [expr {100.0 * ($cap_width - 2.0) / $cap_width}]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1 ccov +$coverage]
    lassign [measure $cap {mimcap mimcc}] cap_box cap_drawn cap_plate cap_contact

    # heights
    lassign [reach $row_a $lanes_a_pad $lanes_a_stripe] pad_a above_a below_a
    lassign [reach $row_b $lanes_b_pad $lanes_b_stripe] pad_b above_b below_b
    lassign [reach $row_c $lanes_c_pad $lanes_c_stripe] pad_c above_c below_c
    lassign [reach $row_d $lanes_d_pad $lanes_d_stripe] pad_d above_d below_d
    set gap [$um 2.0]
    set lane_gap [$um 0.4]

    # capacitor array
    lassign [centroid $cap_m] cap_rows cap_columns cap_places
    lassign $cap_drawn cx1 cy1 cx2 cy2
    lassign $cap_box fx1 fy1 fx2 fy2
    lassign $cap_plate px1 py1 px2 py2
    set plate_half [expr {($py2 - $py1) / 2 - 39}]
    if {$plate_half < [$um 2.2]} {
        fail "sampler hold_cap l = $cap_l is too short for the two metal5 straps over each unit (at least 4.8 um)"
    }
    set cap_pitch_x [expr {$cx2 - $cx1 + [$um 1.2]}]
    set cap_pitch_y [expr {max($cy2 - $cy1 + [$um 1.2], [$um 6.4])}]
    set array_width [expr {$cap_columns * $cap_pitch_x - [$um 1.2]}]
    set array_height [expr {$cap_rows * $cap_pitch_y - [$um 1.2]}]
    set array_half [expr {$array_width / 2}]

    # stack from the bottom up
    set y_d [expr {$gap + $above_d}]
    set array_bottom [expr {$y_d + $below_d + $gap}]
    set array_top [expr {$array_bottom + $array_height}]
    set y_c [expr {$array_top + $gap + $below_c}]
    set y_b [expr {$y_c + $above_c + $lane_gap + $below_b}]
    set y_a [expr {$y_b + $above_b + $lane_gap + $below_a}]
    set res_bottom $y_b
    set res_top [expr {$res_bottom + [lindex $res_box 3] - [lindex $res_box 1]}]
    set top [expr {max($y_a + $above_a, $res_top) + $gap}]

    # resistors sit outside rows A and B, with their lower ends on G
    set res_half [expr {([lindex $res_box 2] - [lindex $res_box 0]) / 2}]
    set res_x [expr {min([lindex [extent $row_a] 0], [lindex [extent $row_b] 0]) - $gap - $res_half}]

    # side columns beside the array: H on metal4, VDDA on metal3
    set h_trunk [expr {$array_half + [$um 1.0] + [$um 0.8]}]
    set vdda_trunk [expr {$h_trunk + [$um 0.8] + [$um 1.0] + [$um 0.4]}]

    set core 0
    foreach row [list $row_a $row_b $row_c $row_d] {
        lassign [extent $row] left right
        set core [expr {max($core, -$left, $right)}]
    }
    set core [expr {max($core + [$um 1.0], -$res_x + $res_half + [$um 1.5], $vdda_trunk + [$um 0.4])}]

    # a grounded metal3 line runs between the bias and clock trunks
    set ibias_trunk [expr {$core + [$um 1.0]}]
    set shield [expr {$ibias_trunk + [$um 1.5]}]
    set phit_trunk [expr {$shield + [$um 1.5]}]
    set ring_inner [expr {$phit_trunk + [$um 1.0]}]

    # rows
    set lanes_a [row $row_a $y_a 1 $lanes_a_pad $lanes_a_stripe]
    set lanes_b [row $row_b $y_b 1 $lanes_b_pad $lanes_b_stripe]
    set lanes_c [row $row_c $y_c 1 $lanes_c_pad $lanes_c_stripe]
    set lanes_d [row $row_d $y_d -1 $lanes_d_pad $lanes_d_stripe]

    # hold resistors: lower end to G, upper end back down to IN on metal1
    set return_offset [expr {$res_half + [$um 0.5]}]
    foreach side {1 -1} g {GP GN} in {INP INN} {
        set x [expr {$side * $res_x}]
        box values [expr {$x - $res_half}] $res_bottom [expr {$x - $res_half}] $res_bottom
        getcell $resistor
        set offset [expr {$res_bottom - [lindex $res_box 1]}]
        set low [expr {[lindex $res_metal 1] + $offset}]
        set high [expr {[lindex $res_metal 3] + $offset}]

        set gy [stretch $lanes_b [list stripe $g] $x]
        vline m1 $x [expr {$low + 20}] [expr {$gy - 26}] 50
        via 1 $x $gy

        set rx [expr {$x + $side * $return_offset}]
        set iy [stretch $lanes_b [list stripe $in] $rx]
        rect m1 [expr {min($x - 25, $rx - 30)}] [expr {$high - 60}] [expr {max($x + 25, $rx + 30)}] $high
        vline m1 $rx $high [expr {$iy - 26}] 60
        via 1 $rx $iy
    }

    # G lanes of rows B and C are joined in the gaps beside the followers
    lassign [extent [lrange $row_c 0 0]] mxp_left mxp_right
    set jump [expr {$mxp_right + [$um 0.6]}]
    foreach sign {1 -1} g {GP GN} {
        set x [expr {$sign * $jump}]
        set lower [stretch $lanes_c [list gate $g] $x]
        set upper [stretch $lanes_b [list stripe $g] $x]
        via 2 $x $lower
        via 2 $x $upper
        vline m3 $x $lower $upper 60
    }

    # XH lanes of rows A and B are joined beside the hold switches
    set hold_left [dict get [lindex $row_b 1] x]
    foreach side {1 -1} xh {XHP XHN} {
        set x [expr {$side * ($hold_left - [$um 1.0])}]
        set lower [stretch $lanes_b [list stripe $xh] $x]
        set upper [stretch $lanes_a [list stripe $xh] $x]
        via 2 $x $lower
        via 2 $x $upper
        vline m3 $x $lower $upper 60
    }

    # capacitor units, a metal3 sheet joining their lower plates, and two
    # metal5 straps over each row carrying HP and HN to the side trunks
    set unit_x0 [expr {-$array_half - $cx1}]
    set unit_y0 [expr {$array_bottom - $cy1}]
    foreach place $cap_places {
        lassign $place r c side
        set ux [expr {$unit_x0 + $c * $cap_pitch_x}]
        set uy [expr {$unit_y0 + $r * $cap_pitch_y}]
        set left_edge [expr {$ux + $cx1}]
        set plate_y [expr {$uy + ($py1 + $py2) / 2}]
        set strap_y [expr {$plate_y + ($side ? 1 : -1) * [$um 1.6]}]
        set band_inner [lindex $cap_contact 2]
        set band_outer [expr {$px2 - 40}]

        # left half mirrored, so the lower plate contacts face outward
        if {2 * $c + 1 < $cap_columns} {
            set origin [expr {$left_edge + $cx2}]
            box values [expr {$origin - $fx2}] [expr {$uy + $fy1}] [expr {$origin - $fx2}] [expr {$uy + $fy1}]
            getcell $cap h
            set band_left [expr {$origin - $band_outer}]
            set band_right [expr {$origin - $band_inner}]
            rect m4 $band_left [expr {$strap_y - 150}] [expr {$band_right + 20}] [expr {$strap_y + 150}]
        } else {
            box values [expr {$ux + $fx1}] [expr {$uy + $fy1}] [expr {$ux + $fx1}] [expr {$uy + $fy1}]
            getcell $cap
            set band_left [expr {$ux + $band_inner}]
            set band_right [expr {$ux + $band_outer}]
            rect m4 [expr {$band_left - 20}] [expr {$strap_y - 150}] $band_right [expr {$strap_y + 150}]
        }
        via 4 [expr {($band_left + $band_right) / 2}] $strap_y
    }
    rect m3 [expr {-$array_half}] [expr {$array_bottom - [$um 1.0]}] [expr {-$array_half + $array_width}] [expr {$array_top + [$um 1.0]}]
    for {set r 0} {$r < $cap_rows} {incr r} {
        set plate_y [expr {$unit_y0 + $r * $cap_pitch_y + ($py1 + $py2) / 2}]
        foreach side {0 1} {
            set strap_y [expr {$plate_y + ($side ? 1 : -1) * [$um 1.6]}]
            if {$side == 0} {
                hline m5 $strap_y [expr {-$h_trunk - [$um 0.8]}] [expr {$array_half}] [$um 1.6]
                via 4 [expr {-$h_trunk}] $strap_y
            } else {
                hline m5 $strap_y [expr {-$array_half}] [expr {$h_trunk + [$um 0.8]}] [$um 1.6]
                via 4 $h_trunk $strap_y
            }
        }
    }

    # H and VDDA trunks between the two channels that face the array
    foreach side {-1 1} h {HP HN} {
        set x [expr {$side * $h_trunk}]
        set low [stretch $lanes_d [list stripe $h] $x]
        set high [stretch $lanes_c [list stripe $h] $x]
        vline m4 $x [expr {$low - 50}] [expr {$high + 50}] [$um 1.6]
        stack $x $low 1
        stack $x $high -1
    }
    foreach side {-1 1} {
        set x [expr {$side * $vdda_trunk}]
        set low [stretch $lanes_d {stripe VDDA} $x]
        set high [stretch $lanes_c {stripe VDDA} $x]
        vline m3 $x [expr {$low - 50}] [expr {$high + 50}] [$um 0.8]
        via 2 $x $low
        via 2 $x $high
    }

    # clock and bias trunks at both edges
    set taps_phit [list [list $lanes_d {gate PHIT}] [list $lanes_b {gate PHIT}]]
    set taps_ibias [list [list $lanes_d {gate IBIAS}] [list $lanes_a {stripe IBIAS}] [list $lanes_a {gate IBIAS}]]
    foreach trunk [list $phit_trunk $ibias_trunk] taps [list $taps_phit $taps_ibias] {
        foreach side {-1 1} {
            set x [expr {$side * $trunk}]
            set ys {}
            foreach tap $taps {
                lassign $tap lanes key
                set y [stretch $lanes $key $x]
                via 2 $x $y
                lappend ys $y
            }
            vline m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 50}] [expr {[tcl::mathfunc::max {*}$ys] + 50}] [$um 0.6]
        }
    }

    # guard ring
    set ring_width [$um 1.0]
    set x1 [expr {-$ring_inner - $ring_width}]
    set x2 [expr {$ring_inner + $ring_width}]
    set y1 [expr {-$ring_width}]
    set y2 [expr {$top + $ring_width}]
    guard_ring $x1 $y1 $x2 $y2 $ring_width

    # VSS lanes and the array's lower plates reach the ring on metal2
    set ring_x [expr {$ring_inner + $ring_width / 2}]
    set grounds {}
    foreach lanes [list $lanes_a $lanes_b $lanes_c $lanes_d $lanes_d] key {{stripe VSS} {stripe VSS} {stripe VSS} {stripe VSS} {gate VSS}} {
        foreach side {-1 1} {
            set y [stretch $lanes $key [expr {$side * $ring_x}]]
            via 1 [expr {$side * $ring_x}] $y
        }
        lappend grounds $y
    }
    foreach y [list [expr {$array_bottom - [$um 0.5]}] [expr {$array_top + [$um 0.5]}]] {
        hline m2 $y [expr {-$ring_x - 40}] [expr {$ring_x + 40}] [$um 0.5]
        foreach side {-1 1} {
            via 1 [expr {$side * $ring_x}] $y
        }
        for {set x [expr {-$array_half + [$um 0.5]}]} {$x < $array_half - [$um 0.5]} {incr x [$um 1.0]} {
            via 2 $x $y
        }
        lappend grounds $y
    }
    foreach side {-1 1} {
        set x [expr {$side * $shield}]
        foreach y $grounds {
            via 2 $x $y
        }
        foreach end [list $y1 $y2] inward {1 -1} {
            set y [expr {$end + $inward * $ring_width / 2}]
            set inside [expr {$y + $inward * 120}]
            vline m2 $x [expr {$y - 40 * $inward}] [expr {$inside + 40 * $inward}] 80
            via 1 $x $y
            via 2 $x $inside
        }
        vline m3 $x [expr {$y1 + $ring_width / 2 + 120}] [expr {$y2 - $ring_width / 2 - 120}] [$um 0.4]
    }

    # ports
    set index 0
    pin VSS m1 $x1 $y1 [expr {$x1 + $ring_width}] [expr {$y1 + $ring_width}] [incr index]
    foreach side {-1 1} h {HP HN} {
        set x [expr {$side * $h_trunk}]
        set y [expr {($array_bottom + $array_top) / 2}]
        pin $h m4 [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}] [incr index]
    }
    set y [expr {($array_bottom + $array_top) / 2}]
    pin VDDA m3 [expr {-$vdda_trunk - 40}] [expr {$y - 40}] [expr {-$vdda_trunk + 40}] [expr {$y + 40}] [incr index]
    foreach name {PHIT IBIAS} x [list $phit_trunk $ibias_trunk] {
        pin $name m3 [expr {-$x - 30}] [expr {$y - 30}] [expr {-$x + 30}] [expr {$y + 30}] [incr index]
    }
    foreach name {INP INN} {
        lassign [dict get $lanes_b [list stripe $name]] ly lx1 lx2
        pin $name m2 $lx1 [expr {$ly - 40}] [expr {$lx1 + 80}] [expr {$ly + 40}] [incr index]
    }
    lassign [dict get $lanes_b {gate PHIH}] ly lx1 lx2
    pin PHIH m2 $lx1 [expr {$ly - 40}] [expr {$lx1 + 80}] [expr {$ly + 40}] [incr index]
    lassign [dict get $lanes_d {gate PHITB}] ly lx1 lx2
    pin PHITB m2 $lx1 [expr {$ly - 40}] [expr {$lx1 + 80}] [expr {$ly + 40}] [incr index]

    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

if {[catch {
    set sizes [::bolsiz::sizes::load [::bolsiz::sizes::path $root]]
    drc off
    snap internal
    cellname create tha_sampler
    load tha_sampler
    set ::bolsiz::layout::top tha_sampler
    lassign [::bolsiz::sampler::draw $sizes] width height
    gds write tha_sampler
    puts "tha_sampler: [expr {$width / 200.0}] um x [expr {$height / 200.0}] um"
} message]} {
    puts stderr "tha_sampler: $message"
    exit 1
}
exit 0

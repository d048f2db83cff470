set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
source [file join $root layout common.tcl]

namespace eval ::bolsiz::outbuf {
    namespace import ::bolsiz::layout::*
    variable trunk_pitch 240
    variable trunk_width 80
}

proc ::bolsiz::outbuf::size {sizes args} {
    return [::bolsiz::sizes::get $sizes outbuf {*}$args]
}

# model, w, l and finger pattern of one island
proc ::bolsiz::outbuf::part {sizes name pattern} {
    set model [::bolsiz::sizes::mosfet $sizes [list outbuf $name] 0]
    if {$name eq "follower"} {
        if {$model ne "nfet_03v3_nvt"} {
            fail "outbuf follower model: the follower row is drawn with nfet_03v3_nvt, not $model"
        }
    } elseif {![string match nfet_01v8* $model]} {
        fail "outbuf $name model: only thin-oxide n-channel devices are drawn in the sink rows, not $model"
    }
    return [list $model [size $sizes $name w] [size $sizes $name l] $pattern]
}

# one finger with every terminal on VSS
proc ::bolsiz::outbuf::dummy {sizes name} {
    return [part $sizes $name [fingers VSS [list [list VSS VSS 1]]]]
}

# device rows from the bottom up: islands, gaps between them, and the gate
# and stripe lanes
proc ::bolsiz::outbuf::device_rows {sizes} {
    set um ::bolsiz::layout::units
    set follower_m [::bolsiz::sizes::count $sizes {outbuf follower m} 1 256]
    set sink_units [::bolsiz::sizes::count $sizes {outbuf sink_units} 3 256]
    set bias_units [::bolsiz::sizes::count $sizes {outbuf bias_units} 1 64]
    set trim_units [::bolsiz::sizes::count $sizes {outbuf trim_units} 2 64]
    set rows {}

    # rows 1 to 3: a third of the sinks each, interleaved; the trim outputs
    # split over rows 1 and 2, the bias diode in row 2, the trim diodes in row 3
    set thirds [list [expr {($sink_units + 2) / 3}] [expr {($sink_units + 1) / 3}] [expr {$sink_units / 3}]]
    set halves [list [expr {($trim_units + 1) / 2}] [expr {$trim_units / 2}]]
    foreach count $thirds index {0 1 2} {
        set parts [list [dummy $sizes sink] [part $sizes sink [fingers VSS [list [list OUTP IBIAS $count] [list OUTN IBIAS $count]]]]]
        set pad {IBIAS VSS}
        set stripe {VSS OUTP OUTN}
        if {$index < 2} {
            set half [lindex $halves $index]
            lappend parts [part $sizes sink [fingers VSS [list [list OUTP OFFP $half] [list OUTN OFFN $half]]]]
            set pad {IBIAS OFFP OFFN VSS}
        }
        if {$index == 1} {
            lappend parts [part $sizes sink [fingers VSS [list [list IBIAS IBIAS $bias_units]]]]
            lappend stripe IBIAS
        }
        if {$index == 2} {
            lappend parts [part $sizes sink [fingers VSS [list [list OFFP OFFP $bias_units] [list OFFN OFFN $bias_units]]]]
            set pad {IBIAS OFFP OFFN VSS}
            lappend stripe OFFP OFFN
        }
        lappend parts [dummy $sizes sink]
        set gaps [concat [list [$um 0.6]] [lrepeat [expr {[llength $parts] - 3}] [$um 1.2]] [list [$um 0.6]]]
        lappend rows [dict create parts $parts gaps $gaps pad $pad stripe $stripe]
    }

    # row 4: followers interleaved, thick oxide
    set followers [part $sizes follower [fingers VDDA [list [list OUTP INP $follower_m] [list OUTN INN $follower_m]]]]
    lappend rows [dict create parts [list [dummy $sizes follower] $followers [dummy $sizes follower]] \
        gaps [list [$um 0.6] [$um 0.6]] pad {INP INN VSS} stripe {VSS VDDA OUTP OUTN}]
    return $rows
}

proc ::bolsiz::outbuf::draw {sizes} {
    set um ::bolsiz::layout::units
    variable trunk_pitch
    variable trunk_width

    # sizes
    set cap_model [size $sizes load_cap model]
    if {$cap_model ne "cap_mim_m3_1"} {
        fail "outbuf load_cap model: only cap_mim_m3_1 is drawn, not $cap_model"
    }
    set cap_w [::bolsiz::sizes::number $sizes {outbuf load_cap w} 2 30]
    set cap_l [::bolsiz::sizes::number $sizes {outbuf load_cap l} 2 30]
    set cap_m [::bolsiz::sizes::count $sizes {outbuf load_cap m} 1 64]

    set rows {}
    foreach row [device_rows $sizes] {
        set islands [lmap part [dict get $row parts] {island {*}$part}]
        lappend rows [dict create islands [spread $islands [dict get $row gaps]] \
            pad [dict get $row pad] stripe [dict get $row stripe]]
    }

    # capacitor unit; the top plate contact leaves a 2 um band of each unit
    # free, because Magic refuses a via4 that overlaps the contact of another cell
    set cap_width [expr {$cap_w - 0.4}]
    if {$cap_width < 3.0} {
        fail "outbuf load_cap w = $cap_w leaves no room for the strap via (at least 3.4 um)"
    }
    set coverage [expr {100.0 * ($cap_width - 2.0) / $cap_width}]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1 ccov +$coverage]
    lassign [measure $cap {mimcap mimcc}] cap_box cap_drawn cap_plate cap_contact
    lassign [centroid $cap_m] cap_rows cap_columns cap_places
    lassign $cap_drawn cx1 cy1 cx2 cy2
    lassign $cap_box fx1 fy1 fx2 fy2
    lassign $cap_plate px1 py1 px2 py2
    if {($py2 - $py1) / 2 - 39 < [$um 2.2]} {
        fail "outbuf load_cap l = $cap_l is too short for the two metal5 straps over each unit (at least 4.8 um)"
    }
    set cap_pitch_x [expr {$cx2 - $cx1 + [$um 1.2]}]
    set cap_pitch_y [expr {max($cy2 - $cy1 + [$um 1.2], [$um 6.4])}]
    set array_width [expr {$cap_columns * $cap_pitch_x - [$um 1.2]}]
    set array_height [expr {$cap_rows * $cap_pitch_y - [$um 1.2]}]
    set array_half [expr {$array_width / 2}]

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
    set array_bottom [expr {$y + [$um 0.8]}]
    set array_top [expr {$array_bottom + $array_height}]
    set top [expr {$array_top + [$um 2.0]}]

    # rows
    set all_lanes {}
    foreach row $placed {
        lappend all_lanes [row [dict get $row islands] [dict get $row y] 1 [dict get $row pad] [dict get $row stripe]]
    }

    # side channels of metal3 trunks: inputs and bias on the left, outputs
    # and the supply on the right, each list from the core outward
    set core [expr {$array_half + [$um 1.0]}]
    foreach row $placed {
        lassign [extent [dict get $row islands]] left right
        set core [expr {max($core, -$left + [$um 1.2], $right + [$um 1.2])}]
    }
    set left_nets {IBIAS OFFP OFFN INN INP}
    set right_nets {VDDA OUTN OUTP}
    set channel [expr {$core + [$um 1.5]}]
    set trunks {}
    foreach nets [list $left_nets $right_nets] sign {-1 1} {
        set k 0
        foreach net $nets {
            dict set trunks $net [expr {$sign * ($channel + $k * $trunk_pitch)}]
            incr k
        }
    }
    set outer [expr {$channel + ([llength $left_nets] - 1) * $trunk_pitch + [$um 1.5]}]
    set ring_width [$um 1.0]
    set ring_x [expr {$outer + $ring_width / 2}]

    # capacitor units over a metal3 sheet on VSS, and two metal5 straps over
    # each row that carry OUTP and OUTN to the right channel
    set unit_x0 [expr {-$array_half - $cx1}]
    set unit_y0 [expr {$array_bottom - $cy1}]
    set band_inner [lindex $cap_contact 2]
    set band_outer [expr {$px2 - 40}]
    foreach place $cap_places {
        lassign $place r c side
        set ux [expr {$unit_x0 + $c * $cap_pitch_x}]
        set uy [expr {$unit_y0 + $r * $cap_pitch_y}]
        set left_edge [expr {$ux + $cx1}]
        set plate_y [expr {$uy + ($py1 + $py2) / 2}]
        set strap_y [expr {$plate_y + ($side ? 1 : -1) * [$um 1.6]}]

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
    rect m3 [expr {-$array_half}] [expr {$array_bottom - [$um 1.0]}] [expr {$array_half}] [expr {$array_top + [$um 1.0]}]
    set spans {}
    for {set r 0} {$r < $cap_rows} {incr r} {
        set plate_y [expr {$unit_y0 + $r * $cap_pitch_y + ($py1 + $py2) / 2}]
        foreach side {0 1} net {OUTP OUTN} {
            set strap_y [expr {$plate_y + ($side ? 1 : -1) * [$um 1.6]}]
            set x [dict get $trunks $net]
            hline m5 $strap_y [expr {-$array_half}] [expr {$x + [$um 0.8]}] [$um 1.6]
            via 4 $x $strap_y
            set low [expr {$strap_y - [$um 1.2]}]
            rect m4 [expr {$x - 60}] $low [expr {$x + 60}] $strap_y
            via 3 $x [expr {$low + 40}]
            dict lappend spans $net [expr {$low + 40}]
        }
    }

    # lanes reach their trunks
    foreach lanes $all_lanes {
        dict for {key value} $lanes {
            lassign $key kind net
            if {$net eq "VSS"} continue
            if {![dict exists $trunks $net]} {
                fail "net $net has no trunk"
            }
            set x [dict get $trunks $net]
            lassign $value ly lx1 lx2
            hline m2 $ly [expr {min($lx1, $x - 40)}] [expr {max($lx2, $x + 40)}] $::bolsiz::layout::lane_width
            via 2 $x $ly
            dict lappend spans $net $ly
        }
    }

    # VSS lanes and the array's lower plates reach the ring on metal2
    set grounds {}
    foreach lanes $all_lanes {
        foreach key {{stripe VSS} {gate VSS}} {
            if {[dict exists $lanes $key]} {
                lappend grounds [lindex [dict get $lanes $key] 0]
            }
        }
    }
    foreach ly $grounds {
        hline m2 $ly [expr {-$ring_x - 40}] [expr {$ring_x + 40}] $::bolsiz::layout::lane_width
        foreach side {-1 1} {
            via 1 [expr {$side * $ring_x}] $ly
        }
    }
    foreach ly [list [expr {$array_bottom - [$um 0.5]}] [expr {$array_top + [$um 0.5]}]] {
        hline m2 $ly [expr {-$ring_x - 40}] [expr {$ring_x + 40}] [$um 0.5]
        foreach side {-1 1} {
            via 1 [expr {$side * $ring_x}] $ly
        }
        for {set x [expr {-$array_half + [$um 0.5]}]} {$x < $array_half - [$um 0.5]} {incr x [$um 1.0]} {
            via 2 $x $ly
        }
    }

    # trunks; the bias, trim and supply trunks run down over the ring to
    # the lower edge, where the top cell meets them
    set bottom_nets {IBIAS OFFP OFFN VDDA}
    dict for {net ys} $spans {
        set x [dict get $trunks $net]
        set low [expr {$net in $bottom_nets ? 0 : [tcl::mathfunc::min {*}$ys] - 60}]
        vline m3 $x $low [expr {[tcl::mathfunc::max {*}$ys] + 60}] $trunk_width
    }

    # guard ring around the whole buffer
    set x1 [expr {-$outer - $ring_width}]
    set x2 [expr {$outer + $ring_width}]
    guard_ring $x1 0 $x2 [expr {$top + $ring_width}] $ring_width

    # ports
    set index 0
    ring_tap 0 [expr {$ring_width / 2}]
    pin VDDA m3 [expr {[dict get $trunks VDDA] - 40}] 0 [expr {[dict get $trunks VDDA] + 40}] 80 [incr index]
    pin VSS m3 20 [expr {$ring_width / 2 - 40}] 100 [expr {$ring_width / 2 + 40}] [incr index]
    foreach net {INP INN OUTP OUTN} {
        set x [dict get $trunks $net]
        set ys [dict get $spans $net]
        set ly [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        pin $net m3 [expr {$x - 40}] [expr {$ly - 40}] [expr {$x + 40}] [expr {$ly + 40}] [incr index]
    }
    foreach net {IBIAS OFFP OFFN} {
        set x [dict get $trunks $net]
        pin $net m3 [expr {$x - 40}] 0 [expr {$x + 40}] 80 [incr index]
    }

    return [list [expr {$x2 - $x1}] [expr {$top + $ring_width}]]
}

# outside Magic the file only defines the procedures above
if {![llength [info commands ::magic::gds]]} {
    return
}

if {[catch {
    set sizes [::bolsiz::sizes::load [::bolsiz::sizes::path $root]]
    drc off
    snap internal
    cellname create tha_outbuf
    load tha_outbuf
    set ::bolsiz::layout::top tha_outbuf
    lassign [::bolsiz::outbuf::draw $sizes] width height
    gds write tha_outbuf
    puts "tha_outbuf: [expr {$width / 200.0}] um x [expr {$height / 200.0}] um"
} message]} {
    puts stderr "tha_outbuf: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

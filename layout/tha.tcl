set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]

namespace eval ::bolsiz::top {
    namespace import ::bolsiz::layout::*
    variable cells {tha_inbuf tha_sampler tha_outbuf tha_bias}
    variable wire 80
    variable strap 320
}

# the kit names a generated device after its parameters, so a device cell
# that two blocks share is read once and kept
proc ::bolsiz::top::read_blocks {folder} {
    variable cells
    set found {}
    foreach cell $cells {
        set path [file join $folder $cell.gds]
        if {![file readable $path]} {
            fail "no layout $path"
        }
        gds read $path
        if {$cell ni [cellname list allcells]} {
            fail "$path holds no cell $cell"
        }
    }
    foreach cell $cells {
        dict set found $cell [dict create ports [ports $cell]]
    }
    return $found
}

proc ::bolsiz::top::place_block {blocks cell name x y flip} {
    set block [dict get $blocks $cell]
    dict set block instance [instance $name $cell $x $y $flip]
    return $block
}

# a block's port label, mapped into the top cell: {level x y}
proc ::bolsiz::top::pad {block name} {
    if {![dict exists $block ports $name]} {
        fail "[dict get $block instance cell] has no port $name"
    }
    lassign [dict get $block ports $name] level x1 y1 x2 y2
    return [list $level {*}[map [dict get $block instance] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]]
}

proc ::bolsiz::top::size {block} {
    lassign [dict get $block box] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# vias from a port's level up to metal4
proc ::bolsiz::top::lift {level px py} {
    climb $level 4 $px $py
    # a via2 under a via3 leaves less metal3 than the minimum area
    if {$level < 3} {
        rect m3 [expr {$px - 50}] [expr {$py - 50}] [expr {$px + 50}] [expr {$py + 50}]
    }
}

# metal4 run from a port at px py to x
proc ::bolsiz::top::tap {level px py x} {
    variable wire
    lift $level $px $py
    hline m4 $py [expr {min($px, $x) - $wire / 2}] [expr {max($px, $x) + $wire / 2}] $wire
}

# metal3 from a port at px py straight down to y
proc ::bolsiz::top::drop {level px py y {landed 1}} {
    variable wire
    climb $level 3 $px $py
    vline m3 $px [expr {$y - $wire / 2}] [expr {$py + $wire / 2}] $wire
    if {$landed} {
        via 3 $px $y
    }
    return $px
}

# metal3 column at x between two metal4 runs
proc ::bolsiz::top::column {x y1 y2} {
    variable wire
    vline m3 $x [expr {min($y1, $y2) - $wire / 2}] [expr {max($y1, $y2) + $wire / 2}] $wire
    via 3 $x $y1
    via 3 $x $y2
}

# metal5 riser at x between two metal4 runs
proc ::bolsiz::top::riser {x y1 y2} {
    variable strap
    vline m5 $x [expr {min($y1, $y2) - 160}] [expr {max($y1, $y2) + 160}] $strap
    via 4 $x $y1
    via 4 $x $y2
}

proc ::bolsiz::top::draw {blocks} {
    set um ::bolsiz::layout::units
    variable wire
    variable strap
    variable cells
    foreach cell $cells {
        lassign [measure $cell {}] box
        dict set blocks $cell box $box
        lassign [size [dict get $blocks $cell]] width($cell) height($cell)
    }

    # hold straps of the sampler's top capacitor row, in the sampler's own
    # coordinates; HP and HN both leave to the right
    set hp_local [dict get $blocks tha_sampler ports HP]
    set hn_local [dict get $blocks tha_sampler ports HN]
    set hp_strap {}
    set hn_strap {}
    foreach rect [joined [shapes tha_sampler m5 [file join [pwd] tha_sampler_m5]]] {
        lassign $rect x1 y1 x2 y2
        if {$x1 < [lindex $hp_local 1] && ($hp_strap eq "" || $y1 > [lindex $hp_strap 1])} {
            set hp_strap $rect
        }
        if {$x2 > [lindex $hn_local 3] && ($hn_strap eq "" || $y1 > [lindex $hn_strap 1])} {
            set hn_strap $rect
        }
    }
    if {$hp_strap eq "" || $hn_strap eq ""} {
        fail "tha_sampler has no metal5 strap on HP and HN"
    }
    set sampler_bottom [lindex [dict get $blocks tha_sampler box] 1]
    set hp_rise [expr {([lindex $hp_strap 1] + [lindex $hp_strap 3]) / 2 - $sampler_bottom}]

    # output buffer beside the sampler with its INP pad level with the HP
    # strap, both above the channel of bias runs
    lassign [dict get $blocks tha_outbuf ports INP] level x1 y1 x2 y2
    set outbuf_bottom [lindex [dict get $blocks tha_outbuf box] 1]
    set inp_rise [expr {($y1 + $y2) / 2 - $outbuf_bottom}]
    set channel [$um 6.0]
    set gap [$um 4.0]
    set h_gap [$um 6.0]
    set sampler_y [expr {$channel + [$um 2.0] + max(0, $inp_rise - $hp_rise)}]
    set inbuf_y [expr {$sampler_y + $height(tha_sampler) + $gap}]
    set outbuf_x [expr {$width(tha_sampler) / 2 + $h_gap}]
    set outbuf_y [expr {$sampler_y + $hp_rise - $inp_rise}]

    set sampler [place_block $blocks tha_sampler xsampler [expr {-$width(tha_sampler) / 2}] $sampler_y none]
    set inbuf [place_block $blocks tha_inbuf xinbuf [expr {-$width(tha_inbuf) / 2}] $inbuf_y h]
    set outbuf [place_block $blocks tha_outbuf xoutbuf $outbuf_x $outbuf_y none]

    # bias block turned upright beside the input buffer, above the buffer's
    # runs to the right edge, with its pads facing right
    set low $inbuf_y
    foreach name {INP IBIAS} {
        lassign [pad $inbuf $name] level x y
        set low [expr {max($low, $y)}]
    }
    set bias [place_block $blocks tha_bias xbias [expr {$width(tha_inbuf) / 2 + [$um 4.0]}] [expr {$low + [$um 3.0]}] 90h]
    lassign [outline [dict get $bias instance]] bias_x1 bias_y1 bias_x2 bias_y2

    # channels beside the blocks
    set left_vdda [expr {-$width(tha_inbuf) / 2 - [$um 2.0]}]
    set left_ibias [expr {$left_vdda - [$um 1.2]}]
    set left_edge [expr {$left_ibias - [$um 2.0]}]
    set columns {IB_INBUF IB_SAMPLER IB_OUTBUF VDDA}
    set right_column [expr {max($outbuf_x + $width(tha_outbuf), $bias_x2) + [$um 2.0]}]
    foreach net $columns {
        set column($net) [expr {$right_column + [lsearch $columns $net] * [$um 1.2]}]
    }
    set right_edge [expr {$column([lindex $columns end]) + [$um 2.0]}]
    set top [expr {max($inbuf_y + $height(tha_inbuf), $bias_y2)}]
    set labels {}
    set ports {}

    # buffer outputs over the buffer's lower rows and straight down into the
    # sampler inputs
    foreach from {OUTP OUTN} to {INP INN} net {BP BN} {
        lassign [pad $sampler $to] level ix iy
        tap $level $ix $iy $ix
        lassign [pad $inbuf $from] level ox oy
        tap $level $ox $oy $ix
        riser $ix $oy $iy
        dict set labels $net [list m5 $ix [expr {$inbuf_y - $gap / 2}]]
    }

    # hold nodes: strap extensions, then metal4 into the buffer inputs
    set hold_x [expr {$width(tha_sampler) / 2 + $h_gap / 2}]
    set ends {}
    foreach net {HP HN} rect [list $hp_strap $hn_strap] {
        lassign [map [dict get $sampler instance] [lindex $rect 2] [lindex $rect 1]] x2 y1
        lassign [map [dict get $sampler instance] [lindex $rect 2] [lindex $rect 3]] x2 y2
        rect m5 [expr {$x2 - $strap}] $y1 [expr {$hold_x + $strap / 2}] $y2
        via 4 $hold_x [expr {($y1 + $y2) / 2}]
        dict set ends $net [expr {($y1 + $y2) / 2}]
        dict set labels $net [list m5 [expr {($x2 + $hold_x) / 2}] [expr {($y1 + $y2) / 2}]]
    }

    # the hold straps cross the sampler's clock trunk on its right side, so
    # a metal4 plate tied to the sampler's ring lies between them; the trunk
    # mirrors the labelled one on the left
    lassign [pad $sampler PHIT] level phit_x
    lassign [outline [dict get $sampler instance]] sx1 sy1 sx2 sy2
    set trunk_x [expr {$sx1 + $sx2 - $phit_x}]
    set hp_y [dict get $ends HP]
    set hn_y [dict get $ends HN]
    set found 0
    foreach rect [shapes tha_sampler m3 [file join [pwd] tha_sampler_m3]] {
        lassign [map [dict get $sampler instance] [lindex $rect 0] [lindex $rect 1]] x1 y1
        lassign [map [dict get $sampler instance] [lindex $rect 2] [lindex $rect 3]] x2 y2
        if {$x1 <= $trunk_x && $x2 >= $trunk_x && $y1 <= min($hp_y, $hn_y) && $y2 >= max($hp_y, $hn_y)} {
            set found 1
        }
    }
    if {!$found} {
        fail "tha_sampler has no PHIT trunk under the hold straps on its right side"
    }
    rect m4 [expr {$trunk_x - [$um 0.6]}] [expr {min($hp_y, $hn_y) - [$um 1.2]}] $sx2 [expr {max($hp_y, $hn_y) + [$um 1.2]}]
    set middle [expr {($hp_y + $hn_y) / 2}]
    climb 1 4 [expr {$sx2 - 100}] $middle
    rect m3 [expr {$sx2 - 150}] [expr {$middle - 50}] [expr {$sx2 - 50}] [expr {$middle + 50}]

    lassign [pad $outbuf INP] level x y
    tap $level $x $y $hold_x
    lassign [pad $outbuf INN] level x y
    climb $level 4 $x $y
    vline m4 $x [expr {$y - $wire / 2}] [expr {$hn_y + $wire / 2}] $wire
    hline m4 $hn_y $hold_x [expr {$x + $wire / 2}] $wire

    # sampler clocks leave at the left edge
    lassign [pad $sampler PHIT] level x y
    tap $level $x $y $left_edge
    dict set ports PHIT [list m4 $left_edge $y]
    lassign [pad $sampler PHITB] level x y
    tap $level $x $y $left_edge
    dict set ports PHITB [list m4 $left_edge $y]

    # PHIH rises over the sampler's top row and leaves through the gap under
    # the input buffer, so it passes over neither hold resistor
    lassign [pad $sampler PHIH] level x y
    set above [expr {$inbuf_y - $gap / 2}]
    lift $level $x $y
    vline m4 $x [expr {$y - $wire / 2}] [expr {$above + $wire / 2}] $wire
    hline m4 $above $left_edge [expr {$x + $wire / 2}] $wire
    dict set ports PHIH [list m4 $left_edge $above]

    # buffer inputs, control and outputs
    foreach name {INP INN COMPEN} {
        lassign [pad $inbuf $name] level x y
        set edge [expr {$x < 0 ? $left_edge : $right_edge}]
        tap $level $x $y $edge
        dict set ports $name [list m4 $edge $y]
    }
    foreach name {OUTP OUTN} {
        lassign [pad $outbuf $name] level x y
        tap $level $x $y $right_edge
        dict set ports $name [list m4 $right_edge $y]
    }

    # bias pads run right to their columns, which come down beside the
    # output buffer into the channel under it
    foreach net $columns {
        lassign [pad $bias $net] level x y
        tap $level $x $y $column($net)
        set start($net) $y
    }
    lassign [pad $bias IBIAS] level x y
    tap $level $x $y $right_edge
    dict set ports IBIAS [list m4 $right_edge $y]

    set tracks {IB_OUTBUF IB_SAMPLER VDDA}
    set bottom [expr {$channel - ([llength $tracks] + 2) * [$um 1.2]}]
    foreach net $tracks {
        set track($net) [expr {$channel - ([lsearch $tracks $net] + 1) * [$um 1.2]}]
        column $column($net) $start($net) $track($net)
        set reach($net) [list $column($net)]
    }
    foreach name {IBIAS VDDA} net {IB_OUTBUF VDDA} {
        lassign [pad $outbuf $name] level x y
        lappend reach($net) [drop $level $x $y $track($net)]
    }
    foreach name {OFFP OFFN} {
        lassign [pad $outbuf $name] level x y
        drop $level $x $y $bottom 0
        dict set ports $name [list m3 $x $bottom]
    }

    # the sampler's bias and the supply rise on the left
    lassign [pad $sampler IBIAS] level x y
    set y [expr {$y + [$um 6.0]}]
    tap $level $x $y $left_ibias
    column $left_ibias $track(IB_SAMPLER) $y
    lappend reach(IB_SAMPLER) $left_ibias

    lassign [pad $inbuf IBIAS] level x y
    tap $level $x $y $column(IB_INBUF)
    column $column(IB_INBUF) $start(IB_INBUF) $y
    dict set labels IB_INBUF [list m3 $column(IB_INBUF) [expr {($y + $start(IB_INBUF)) / 2}]]

    lassign [pad $sampler VDDA] level x y
    set y [expr {$y - [$um 4.0]}]
    tap $level $x $y $left_vdda
    lassign [pad $inbuf VDDA] level x inbuf_vdda
    tap $level $x $inbuf_vdda $left_vdda
    column $left_vdda $track(VDDA) $inbuf_vdda
    via 3 $left_vdda $y
    lappend reach(VDDA) $left_vdda
    dict set ports VDDA [list m4 [expr {$left_vdda + [$um 1.0]}] $inbuf_vdda]

    foreach net $tracks {
        set xs $reach($net)
        hline m4 $track($net) [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2}] [expr {[tcl::mathfunc::max {*}$xs] + $wire / 2}] $wire
        if {$net ne "VDDA"} {
            dict set labels $net [list m4 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}] $track($net)]
        }
    }

    # outer ring, and every block's own ring strapped to it on metal1
    set ring_width [$um 1.0]
    set x1 [expr {$left_edge - [$um 2.0] - $ring_width}]
    set x2 [expr {$right_edge + [$um 2.0] + $ring_width}]
    set y1 [expr {$bottom - [$um 2.0] - $ring_width}]
    set y2 [expr {$top + [$um 2.0] + $ring_width}]
    guard_ring $x1 $y1 $x2 $y2 $ring_width
    set inner_left [expr {$x1 + $ring_width / 2}]
    set inner_right [expr {$x2 - $ring_width / 2}]
    foreach block [list $sampler $inbuf] {
        lassign [outline [dict get $block instance]] bx1 by1 bx2 by2
        set y [expr {($by1 + $by2) / 2}]
        hline m1 $y $inner_left [expr {$bx1 + $ring_width / 2}] $ring_width
    }
    lassign [outline [dict get $outbuf instance]] bx1 by1 bx2 by2
    hline m1 [expr {($by1 + $by2) / 2}] [expr {$bx2 - $ring_width / 2}] $inner_right $ring_width
    hline m1 [expr {($bias_y1 + $bias_y2) / 2}] [expr {$bias_x2 - $ring_width / 2}] $inner_right $ring_width

    # ports in schematic order, then names of the inner nets
    set index 0
    foreach name {VDDA VSS INP INN OUTP OUTN PHIT PHITB PHIH COMPEN IBIAS OFFP OFFN} {
        incr index
        if {$name eq "VSS"} {
            pin VSS m1 $x1 $y1 [expr {$x1 + $ring_width}] [expr {$y1 + $ring_width}] $index
            continue
        }
        lassign [dict get $ports $name] layer x y
        pin $name $layer [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}] $index
    }
    dict for {net place} $labels {
        lassign $place layer x y
        box values [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
        label $net c $layer
    }
    return [list $x1 $y1 $x2 $y2]
}

if {[catch {
    drc off
    snap internal
    set blocks [::bolsiz::top::read_blocks [pwd]]
    cellname create tha
    load tha
    set ::bolsiz::layout::top tha
    lassign [::bolsiz::top::draw $blocks] x1 y1 x2 y2
    gds write tha
    puts "tha: [expr {($x2 - $x1) / 200.0}] um x [expr {($y2 - $y1) / 200.0}] um"
} message]} {
    puts stderr "tha: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

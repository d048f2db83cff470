set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
source [file join $root layout common.tcl]

namespace eval ::bolsiz::top {
    namespace import ::bolsiz::layout::*
    variable blocks {tha_inbuf tha_sampler}
    variable wire 80
    variable strap 320
}

proc ::bolsiz::top::read_blocks {folder} {
    variable blocks
    set found {}
    foreach cell $blocks {
        set path [file join $folder $cell.gds]
        if {![file readable $path]} {
            fail "no layout $path"
        }
        gds read $path
        if {$cell ni [cellname list allcells]} {
            fail "$path holds no cell $cell"
        }
    }
    foreach cell $blocks {
        dict set found $cell [dict create ports [ports $cell]]
    }
    return $found
}

proc ::bolsiz::top::place_block {blocks cell name x y flip} {
    set block [dict get $blocks $cell]
    dict set block instance [instance $name $cell $x $y $flip]
    return $block
}

# bounding boxes of groups of touching rectangles
proc ::bolsiz::top::bars {rects} {
    set groups $rects
    set joined 1
    while {$joined} {
        set joined 0
        set next {}
        foreach rect $groups {
            lassign $rect x1 y1 x2 y2
            set merged 0
            for {set k 0} {$k < [llength $next]} {incr k} {
                lassign [lindex $next $k] a b c d
                if {$x1 <= $c && $a <= $x2 && $y1 <= $d && $b <= $y2} {
                    lset next $k [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
                    set merged 1
                    set joined 1
                    break
                }
            }
            if {!$merged} {
                lappend next $rect
            }
        }
        set groups $next
    }
    return $groups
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

# metal4 run from a port at px py to x, climbing from the port's level
proc ::bolsiz::top::tap {level px py x} {
    variable wire
    climb $level 4 $px $py
    # a via2 under a via3 leaves less metal3 than the minimum area
    if {$level < 3} {
        rect m3 [expr {$px - 50}] [expr {$py - 50}] [expr {$px + 50}] [expr {$py + 50}]
    }
    hline m4 $py [expr {min($px, $x) - $wire / 2}] [expr {max($px, $x) + $wire / 2}] $wire
}

# metal5 riser at x between two metal4 runs
proc ::bolsiz::top::riser {x y1 y2} {
    variable strap
    vline m5 $x [expr {min($y1, $y2) - 160}] [expr {max($y1, $y2) + 160}] $strap
    via 4 $x $y1
    via 4 $x $y2
}

proc ::bolsiz::top::draw {sizes blocks} {
    set um ::bolsiz::layout::units
    variable wire
    variable strap

    # sampler in the middle, input buffer above it, mirrored so that its
    # outputs face the sampler inputs of the same side
    lassign [measure tha_sampler {}] box
    dict set blocks tha_sampler box $box
    lassign [measure tha_inbuf {}] box
    dict set blocks tha_inbuf box $box
    lassign [size [dict get $blocks tha_sampler]] sampler_w sampler_h
    lassign [size [dict get $blocks tha_inbuf]] inbuf_w inbuf_h
    set gap [$um 4.0]
    set sampler [place_block $blocks tha_sampler xsampler [expr {-$sampler_w / 2}] 0 none]
    set inbuf [place_block $blocks tha_inbuf xinbuf [expr {-$inbuf_w / 2}] [expr {$sampler_h + $gap}] h]

    # risers of the signal path just outside the input buffer
    set riser_x [expr {$inbuf_w / 2 + [$um 2.5]}]
    set channel_x [expr {$riser_x + [$um 3.0]}]
    set edge_x [expr {$channel_x + [$um 6.0]}]

    # buffer outputs down to the sampler inputs, one side each
    set labels {}
    foreach side {-1 1} from {OUTP OUTN} to {INP INN} net {BP BN} {
        set x [expr {$side * $riser_x}]
        lassign [pad $inbuf $from] level ox oy
        tap $level $ox $oy $x
        lassign [pad $sampler $to] level ix iy
        tap $level $ix $iy $x
        riser $x $oy $iy
        dict set labels $net [list m5 $x [expr {($oy + $iy) / 2}]]
    }

    # hold nodes leave on the top metal5 straps of the array, both to the right
    set straps [bars [shapes tha_sampler m5 [file join [pwd] tha_sampler_m5]]]
    lassign [pad $sampler HP] level hp_x hp_y
    lassign [pad $sampler HN] level hn_x hn_y
    set hp_strap {}
    set hn_strap {}
    foreach rect $straps {
        lassign [map [dict get $sampler instance] [lindex $rect 0] [lindex $rect 1]] x1 y1
        lassign [map [dict get $sampler instance] [lindex $rect 2] [lindex $rect 3]] x2 y2
        set rect [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        if {[lindex $rect 0] < $hp_x && ($hp_strap eq "" || [lindex $rect 1] > [lindex $hp_strap 1])} {
            set hp_strap $rect
        }
        if {[lindex $rect 2] > $hn_x && ($hn_strap eq "" || [lindex $rect 1] > [lindex $hn_strap 1])} {
            set hn_strap $rect
        }
    }
    if {$hp_strap eq "" || $hn_strap eq ""} {
        fail "tha_sampler has no metal5 strap on HP and HN"
    }
    set h_end [expr {$sampler_w / 2 + [$um 3.0]}]
    foreach net {HP HN} rect [list $hp_strap $hn_strap] {
        lassign $rect x1 y1 x2 y2
        rect m5 [expr {$x2 - $strap}] $y1 $h_end $y2
        dict set labels $net [list m5 [expr {$h_end - $strap / 2}] [expr {($y1 + $y2) / 2}]]
    }

    # sampler ports on its left side, each run at its own height
    set trunk_left [expr {-$sampler_w / 2}]
    lassign [pad $sampler PHIT] level phit_x phit_y
    lassign [pad $sampler IBIAS] level ibias_x ibias_y
    lassign [pad $sampler VDDA] level vdda_x vdda_y
    set runs {}
    lappend runs PHIT [list $level $phit_x $phit_y]
    lappend runs IB_SAMPLER [list $level $ibias_x [expr {$ibias_y + [$um 6.0]}]]
    lappend runs VDDA [list $level $vdda_x [expr {$vdda_y - [$um 4.0]}]]
    lappend runs PHITB [pad $sampler PHITB]
    lappend runs PHIH [pad $sampler PHIH]
    set ends {}
    foreach {net point} $runs {
        lassign $point level x y
        tap $level $x $y [expr {-$edge_x}]
        dict set ends $net [list [expr {-$edge_x}] $y]
    }

    # input buffer ports: inputs and controls to the edges
    foreach name {INP INN COMPEN VDDA IBIAS} {
        lassign [pad $inbuf $name] level x y
        set end [expr {$x < 0 ? -$edge_x : $edge_x}]
        tap $level $x $y $end
        dict set ends [expr {$name eq "IBIAS" ? "IB_INBUF" : "$name"}] [list $end $y]
    }

    return [list $ends $labels [list [expr {-$edge_x}] 0 $edge_x [expr {$sampler_h + $gap + $inbuf_h}]]]
}

if {[catch {
    set sizes [::bolsiz::sizes::load [::bolsiz::sizes::path $root]]
    set folder [pwd]
    if {[info exists env(BOLSIZ_LAYOUTS)]} {
        set folder $env(BOLSIZ_LAYOUTS)
    }
    drc off
    snap internal
    set blocks [::bolsiz::top::read_blocks $folder]
    cellname create tha
    load tha
    set ::bolsiz::layout::top tha
    lassign [::bolsiz::top::draw $sizes $blocks] ends labels area
    lassign $area x1 y1 x2 y2
    gds write tha
    puts "tha: [expr {($x2 - $x1) / 200.0}] um x [expr {($y2 - $y1) / 200.0}] um"
} message]} {
    puts stderr "tha: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

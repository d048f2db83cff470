package require Tcl 8.6

# Magic's sky130A grid is 5 nm, and every coordinate here is in those units
namespace eval ::bolsiz::layout {
    namespace export *
    variable top {}
    variable devices {}

    # lanes are metal2 tracks beside a device row
    variable lane_width 80
    variable lane_pitch 160
    variable lane_clearance 140
}

proc ::bolsiz::layout::units {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc ::bolsiz::layout::fail {message} {
    return -code error -errorcode {BOLSIZ LAYOUT} "layout: $message"
}

# finger pattern of one diffusion island
#
# every finger has one stripe on the common net and one on its owner's net;
# with two owners the owner stripes alternate, which gives the fingers the
# order A B B A A B B A, and both owners need the same count.
proc ::bolsiz::layout::fingers {common owners} {
    set stripes {}
    set gates {}
    if {[llength $owners] == 1} {
        lassign [lindex $owners 0] net gate count
        for {set i 0} {$i <= $count} {incr i} {
            lappend stripes [expr {$i % 2 ? $net : $common}]
        }
        return [list $stripes [lrepeat $count $gate]]
    }
    if {[llength $owners] != 2} {
        fail "an island takes one or two owners, not [llength $owners]"
    }
    lassign $owners first second
    lassign $first net_a gate_a count_a
    lassign $second net_b gate_b count_b
    if {$count_a != $count_b} {
        fail "interleaved $net_a and $net_b need equal counts, not $count_a and $count_b"
    }
    for {set i 0} {$i <= $count_a} {incr i} {
        if {$i > 0} {
            lappend stripes $common
        }
        lappend stripes [expr {$i % 2 ? $net_b : $net_a}]
    }
    for {set k 0} {$k < 2 * $count_a} {incr k} {
        set owner [expr {($k + $k % 2) / 2}]
        lappend gates [expr {$owner % 2 ? $gate_b : $gate_a}]
    }
    return [list $stripes $gates]
}

# common-centroid places of two sides of count units each: {row column side}
#
# row pairs are stacked until the array is no more than about twice as wide
# as it is high, and in each pair the second row is the complement of the
# first, so every column holds one unit of each side
proc ::bolsiz::layout::centroid {count} {
    set pairs 1
    for {set p 1} {2 * $p * $p <= $count} {incr p} {
        if {$count % $p == 0} {
            set pairs $p
        }
    }
    set columns [expr {$count / $pairs}]
    set places {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        for {set column 0} {$column < $columns} {incr column} {
            set side [expr {(($column + 1) / 2 + $pair) % 2}]
            lappend places [list [expr {2 * $pair}] $column $side]
            lappend places [list [expr {2 * $pair + 1}] $column [expr {1 - $side}]]
        }
    }
    return [list [expr {2 * $pairs}] $columns $places]
}

# painting

proc ::bolsiz::layout::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc ::bolsiz::layout::hline {layer y x1 x2 width} {
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y - $half + $width}]
}

proc ::bolsiz::layout::vline {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x - $half + $width}] $y2
}

# via centred on x y, drawn by the kit's procedure with its enclosures
proc ::bolsiz::layout::via {level x y} {
    set half [dict get {1 26 2 28 3 32 4 118} $level]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# metal2 lane up to a metal4 trunk; via3 sits beside via2, toward dir
proc ::bolsiz::layout::stack {x y dir} {
    set shifted [expr {$y + $dir * 120}]
    rect m3 [expr {$x - 50}] [expr {min($y, $shifted) - 50}] [expr {$x + 50}] [expr {max($y, $shifted) + 50}]
    via 2 $x $y
    via 3 $x $shifted
}

proc ::bolsiz::layout::pin {name layer x1 y1 x2 y2 index} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make $index
}

# p+ tap ring tied through li and metal1, with a line of tap contacts
# along its outer edge and one of metal1 contacts along its inner edge
proc ::bolsiz::layout::guard_ring {x1 y1 x2 y2 width} {
    set inner_x1 [expr {$x1 + $width}]
    set inner_y1 [expr {$y1 + $width}]
    set inner_x2 [expr {$x2 - $width}]
    set inner_y2 [expr {$y2 - $width}]
    foreach band [list \
            [list $x1 $y1 $x2 $inner_y1] [list $x1 $inner_y2 $x2 $y2] \
            [list $x1 $y1 $inner_x1 $y2] [list $inner_x2 $y1 $x2 $y2]] {
        foreach layer {psd li m1} {
            rect $layer {*}$band
        }
    }

    set inset 60
    set tap_low [expr {$y1 + $inset}]
    set tap_high [expr {$y2 - $inset}]
    foreach line [list \
            [list [expr {$x1 + $inset}] $tap_low [expr {$x2 - $inset}] [expr {$tap_low + 34}]] \
            [list [expr {$x1 + $inset}] [expr {$tap_high - 34}] [expr {$x2 - $inset}] $tap_high] \
            [list [expr {$x1 + $inset}] $tap_low [expr {$x1 + $inset + 34}] $tap_high] \
            [list [expr {$x2 - $inset - 34}] $tap_low [expr {$x2 - $inset}] $tap_high]] {
        rect psc {*}$line
    }

    set mcon_low [expr {$inner_y1 - $inset - 34}]
    set mcon_high [expr {$inner_y2 + $inset + 34}]
    set mx1 [expr {$inner_x1 - $inset - 34}]
    set mx2 [expr {$inner_x2 + $inset + 34}]
    foreach line [list \
            [list $mx1 $mcon_low $mx2 [expr {$mcon_low + 34}]] \
            [list $mx1 [expr {$mcon_high - 34}] $mx2 $mcon_high] \
            [list $mx1 $mcon_low [expr {$mx1 + 34}] $mcon_high] \
            [list [expr {$mx2 - 34}] $mcon_low $mx2 $mcon_high]] {
        rect mcon {*}$line
    }
}

# generated cells

# box that getcell places by, and bounding boxes of some layers
#
# getcell aligns a cell's FIXED_BBOX where it has one (the capacitor does),
# and that box is smaller than the cell's drawn extent
proc ::bolsiz::layout::measure {cell types} {
    variable top
    load $cell
    select top cell
    set drawn [box values]
    if {[catch {property FIXED_BBOX} fixed] || [llength $fixed] != 4} {
        set fixed $drawn
    }
    set result [list $fixed $drawn]
    foreach type $types {
        select clear
        select area $type
        lappend result [select bbox]
    }
    select clear
    load $top
    return $result
}

# transistor of nf fingers with every gate contact on one side
#
# the kit's generator staggers the gate contacts of short fingers between the
# two sides; min_allc 0 keeps them on one side, and min_effl widens the finger
# pitch so that neighbouring contacts keep the poly spacing
proc ::bolsiz::layout::mosfet {model w l nf} {
    variable devices
    set key [list $model $w $l $nf]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set parameters [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 min_allc 0]
    if {$l < 0.26} {
        lappend parameters min_effl 0.26
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    set diffusion [expr {[string match *nvt $model] ? "mvndiff" : "ndiff"}]
    lassign [measure $name [list $diffusion m1]] whole drawn diff metal
    lassign $diff x1 y1 x2 y2
    set span [expr {$x2 - $x1 - 58}]
    if {$span % $nf != 0} {
        fail "$model fingers of l = $l do not fall on the grid"
    }
    set device [dict create name $name model $model bbox $whole diff $diff \
        pitch [expr {$span / $nf}] pad [expr {[lindex $metal 3] - $y1}] height [expr {$y2 - $y1}]]
    dict set devices $key $device
    return $device
}

# place a transistor with its diffusion starting at x and its stripe edge at y;
# dir 1 puts the gate contacts above that edge and -1 below it
proc ::bolsiz::layout::place {device x y dir} {
    lassign [dict get $device bbox] bx1 by1 bx2 by2
    lassign [dict get $device diff] dx1 dy1 dx2 dy2
    set px [expr {$x - $dx1 + $bx1}]
    if {$dir > 0} {
        set py [expr {$y - $dy1 + $by1}]
        box values $px $py $px $py
        getcell [dict get $device name]
    } else {
        set py [expr {$y - $by2 + $dy1}]
        box values $px $py $px $py
        getcell [dict get $device name] v
    }
}

# device rows

# island: dict of model w l stripes gates, and x once placed
proc ::bolsiz::layout::island {model w l pattern} {
    lassign $pattern stripes gates
    set device [mosfet $model $w $l [llength $gates]]
    return [dict create device $device stripes $stripes gates $gates \
        width [expr {[lindex [dict get $device diff] 2] - [lindex [dict get $device diff] 0]}]]
}

proc ::bolsiz::layout::lane_index {lanes net} {
    for {set k 0} {$k < [llength $lanes]} {incr k} {
        if {$net in [lindex $lanes $k]} {
            return $k
        }
    }
    fail "net $net has no lane"
}

# distance from the stripe edge to the far side of the gate lanes, and to
# the far side of the stripe lanes
proc ::bolsiz::layout::reach {islands padlanes stripelanes} {
    variable lane_width
    variable lane_pitch
    variable lane_clearance
    set pad 0
    foreach island $islands {
        set pad [expr {max($pad, [dict get $island device pad])}]
    }
    set above $pad
    if {[llength $padlanes]} {
        set above [expr {$pad + $lane_clearance + ([llength $padlanes] - 1) * $lane_pitch + $lane_width / 2}]
    }
    set below 0
    if {[llength $stripelanes]} {
        set below [expr {$lane_clearance + ([llength $stripelanes] - 1) * $lane_pitch + $lane_width / 2}]
    }
    return [list $pad $above $below]
}

# row of islands whose stripe edges lie at y, with a metal1 stub from each
# gate contact to its lane on the gate side and from each stripe to its lane
# on the other side; returns {gate|stripe net} -> {y x1 x2} of every lane
proc ::bolsiz::layout::row {islands y dir padlanes stripelanes} {
    variable lane_width
    variable lane_pitch
    variable lane_clearance
    lassign [reach $islands $padlanes $stripelanes] pad
    set taps {}

    foreach island $islands {
        set device [dict get $island device]
        set x [dict get $island x]
        set pitch [dict get $device pitch]
        place $device $x $y $dir

        set k 0
        foreach net [dict get $island stripes] {
            set sx [expr {$x + 29 + $k * $pitch}]
            set index [lane_index $stripelanes $net]
            set ly [expr {$y - $dir * ($lane_clearance + $index * $lane_pitch)}]
            rect m1 [expr {$sx - 23}] [expr {$y + $dir * 10}] [expr {$sx + 23}] [expr {$ly - $dir * 26}]
            via 1 $sx $ly
            dict lappend taps [list stripe $net] [list $ly $sx]
            incr k
        }

        set k 0
        set contact [expr {[dict get $device pad] - 46}]
        foreach net [dict get $island gates] {
            set gx [expr {$x + 29 + $k * $pitch + $pitch / 2}]
            set index [lane_index $padlanes $net]
            set ly [expr {$y + $dir * ($pad + $lane_clearance + $index * $lane_pitch)}]
            rect m1 [expr {$gx - 26}] [expr {$y + $dir * $contact}] [expr {$gx + 26}] [expr {$ly + $dir * 26}]
            via 1 $gx $ly
            dict lappend taps [list gate $net] [list $ly $gx]
            incr k
        }
    }

    # substrate tap along the stripe edge, tied at both ends to the VSS lane
    lassign [extent $islands] left right
    if {[string match *nvt [dict get [lindex $islands 0] device model]]} {
        lassign {100 200 mvpsd mvpsc} near far diffusion contact
    } else {
        lassign {80 180 psd psc} near far diffusion contact
    }
    set inner [expr {$y - $dir * $near}]
    set outer [expr {$y - $dir * $far}]
    set middle [expr {($inner + $outer) / 2}]
    rect $diffusion [expr {$left - 100}] $inner [expr {$right + 100}] $outer
    rect li [expr {$left - 100}] $inner [expr {$right + 100}] $outer
    rect $contact [expr {$left - 80}] [expr {$middle - 17}] [expr {$right + 80}] [expr {$middle + 17}]
    set index [lane_index $stripelanes VSS]
    set ly [expr {$y - $dir * ($lane_clearance + $index * $lane_pitch)}]
    foreach x [list [expr {$left - 200}] [expr {$right + 200}]] {
        rect li [expr {$x - 60}] $inner [expr {$x + 60}] $outer
        box values [expr {$x - 17}] [expr {$middle - 17}] [expr {$x + 17}] [expr {$middle + 17}]
        sky130::mcon_draw
        rect m1 [expr {$x - 23}] $middle [expr {$x + 23}] [expr {$ly - $dir * 26}]
        via 1 $x $ly
        dict lappend taps [list stripe VSS] [list $ly $x]
    }

    set lanes {}
    dict for {key points} $taps {
        set xs [lmap point $points {lindex $point 1}]
        set ly [lindex $points 0 0]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        hline m2 $ly $x1 $x2 $lane_width
        dict set lanes $key [list $ly $x1 $x2]
    }

    # a lane that nothing in the row taps is left to the caller, as a shield
    foreach side {gate stripe} list [list $padlanes $stripelanes] {
        for {set k 0} {$k < [llength $list]} {incr k} {
            foreach net [lindex $list $k] {
                if {![dict exists $lanes [list $side $net]]} {
                    set offset [expr {$side eq "gate" ? $pad + $lane_clearance + $k * $lane_pitch : -$lane_clearance - $k * $lane_pitch}]
                    dict set lanes [list $side $net] [list [expr {$y + $dir * $offset}] $left $right]
                }
            }
        }
    }
    return $lanes
}

# x of each island when they are laid left to right, centred on zero
proc ::bolsiz::layout::spread {islands gaps} {
    set total 0
    foreach island $islands gap [concat [list 0] $gaps] {
        incr total [expr {[dict get $island width] + $gap}]
    }
    set x [expr {-$total / 2}]
    set placed {}
    foreach island $islands gap [concat [list 0] $gaps] {
        incr x $gap
        dict set island x $x
        lappend placed $island
        incr x [dict get $island width]
    }
    return $placed
}

proc ::bolsiz::layout::extent {islands} {
    set first [lindex $islands 0]
    set last [lindex $islands end]
    return [list [dict get $first x] [expr {[dict get $last x] + [dict get $last width]}]]
}

# p-channel devices

# transistor like mosfet, measured on its p diffusion, with the top of its
# own n-well above the diffusion edge as well
proc ::bolsiz::layout::pmosfet {model w l nf} {
    variable devices
    set key [list $model $w $l $nf]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set parameters [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 min_allc 0]
    if {$l < 0.26} {
        lappend parameters min_effl 0.26
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    lassign [measure $name {pdiff m1 nwell}] whole drawn diff metal well
    lassign $diff x1 y1 x2 y2
    set span [expr {$x2 - $x1 - 58}]
    if {$span % $nf != 0} {
        fail "$model fingers of l = $l do not fall on the grid"
    }
    set device [dict create name $name model $model bbox $whole diff $diff \
        pitch [expr {$span / $nf}] pad [expr {[lindex $metal 3] - $y1}] height [expr {$y2 - $y1}] \
        well [expr {[lindex $well 3] - $y1}]]
    dict set devices $key $device
    return $device
}

proc ::bolsiz::layout::pisland {model w l pattern} {
    lassign $pattern stripes gates
    set device [pmosfet $model $w $l [llength $gates]]
    return [dict create device $device stripes $stripes gates $gates \
        width [expr {[lindex [dict get $device diff] 2] - [lindex [dict get $device diff] 0]}]]
}

# row of p-channel islands in one n-well, wired as by row; the n-tap runs
# along the stripe edge and is tied at both ends to the VDDA stripe lane
proc ::bolsiz::layout::well_row {islands y dir padlanes stripelanes} {
    variable lane_width
    variable lane_pitch
    variable lane_clearance
    lassign [reach $islands $padlanes $stripelanes] pad
    set taps {}
    set well_top 0

    foreach island $islands {
        set device [dict get $island device]
        set x [dict get $island x]
        set pitch [dict get $device pitch]
        set well_top [expr {max($well_top, [dict get $device well])}]
        place $device $x $y $dir

        set k 0
        foreach net [dict get $island stripes] {
            set sx [expr {$x + 29 + $k * $pitch}]
            set index [lane_index $stripelanes $net]
            set ly [expr {$y - $dir * ($lane_clearance + $index * $lane_pitch)}]
            rect m1 [expr {$sx - 23}] [expr {$y + $dir * 10}] [expr {$sx + 23}] [expr {$ly - $dir * 26}]
            via 1 $sx $ly
            dict lappend taps [list stripe $net] [list $ly $sx]
            incr k
        }

        set k 0
        set contact [expr {[dict get $device pad] - 46}]
        foreach net [dict get $island gates] {
            set gx [expr {$x + 29 + $k * $pitch + $pitch / 2}]
            set index [lane_index $padlanes $net]
            set ly [expr {$y + $dir * ($pad + $lane_clearance + $index * $lane_pitch)}]
            rect m1 [expr {$gx - 26}] [expr {$y + $dir * $contact}] [expr {$gx + 26}] [expr {$ly + $dir * 26}]
            via 1 $gx $ly
            dict lappend taps [list gate $net] [list $ly $gx]
            incr k
        }
    }

    # n-tap and the well over the row and the tap
    lassign [extent $islands] left right
    set inner [expr {$y - $dir * 80}]
    set outer [expr {$y - $dir * 180}]
    set middle [expr {($inner + $outer) / 2}]
    rect nsd [expr {$left - 100}] $inner [expr {$right + 100}] $outer
    rect li [expr {$left - 100}] $inner [expr {$right + 100}] $outer
    rect nsc [expr {$left - 80}] [expr {$middle - 17}] [expr {$right + 80}] [expr {$middle + 17}]
    rect nwell [expr {$left - 140}] [expr {$outer - $dir * 40}] [expr {$right + 140}] [expr {$y + $dir * $well_top}]
    set index [lane_index $stripelanes VDDA]
    set ly [expr {$y - $dir * ($lane_clearance + $index * $lane_pitch)}]
    rect li [expr {$left - 260}] $inner [expr {$right + 260}] $outer
    foreach x [list [expr {$left - 200}] [expr {$right + 200}]] {
        box values [expr {$x - 17}] [expr {$middle - 17}] [expr {$x + 17}] [expr {$middle + 17}]
        sky130::mcon_draw
        rect m1 [expr {$x - 23}] $middle [expr {$x + 23}] [expr {$ly - $dir * 26}]
        via 1 $x $ly
        dict lappend taps [list stripe VDDA] [list $ly $x]
    }

    set lanes {}
    dict for {key points} $taps {
        set xs [lmap point $points {lindex $point 1}]
        set ly [lindex $points 0 0]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        hline m2 $ly $x1 $x2 $lane_width
        dict set lanes $key [list $ly $x1 $x2]
    }
    return $lanes
}

# m3 pad on the ring's metal1 at x y, through a metal2 bridge, for a VSS port
proc ::bolsiz::layout::ring_tap {x y} {
    via 1 [expr {$x - 60}] $y
    rect m2 [expr {$x - 100}] [expr {$y - 40}] [expr {$x + 100}] [expr {$y + 40}]
    via 2 [expr {$x + 60}] $y
    rect m3 $x [expr {$y - 60}] [expr {$x + 120}] [expr {$y + 60}]
}

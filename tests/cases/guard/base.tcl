source [file join [file dirname [info script]] .. .. .. layout common.tcl]

# the standard case is one nfet at the origin in a ring from -4 um to 5 um
# across and -4 um to 5.5 um up, 1 um wide, labelled VSS at its lower left
# corner
namespace eval ::guardcase {
    variable ring {-800 -800 1000 1100 200}
}

proc ::guardcase::start {name} {
    cellname create $name
    load $name
    set ::bolsiz::layout::top $name
}

proc ::guardcase::device {x y} {
    ::bolsiz::layout::place [::bolsiz::layout::mosfet nfet_01v8 1 0.15 1] $x $y 1
}

proc ::guardcase::ring {} {
    variable ring
    ::bolsiz::layout::guard_ring {*}$ring
}

proc ::guardcase::label {name x1 y1 x2 y2} {
    ::bolsiz::layout::pin $name m1 $x1 $y1 $x2 $y2 1
}

proc ::guardcase::standard {} {
    device 0 0
    ring
    label VSS -800 -800 -600 -600
}

proc ::guardcase::clear {types x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $types
}

proc ::guardcase::fill {types x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach type [split $types ,] {
        paint $type
    }
}

# tap contacts of one side as single cuts 0.5 um apart, except for a space
# of long units next to the end of the side named by from
proc ::guardcase::cuts {x long from} {
    lassign {-600 900 34 100} low high size space
    if {$from eq "bottom"} {
        set y $low
        set step 1
    } else {
        set y [expr {$high - $size}]
        set step -1
    }
    set gap $long
    while {$y >= $low && $y + $size <= $high} {
        fill psc $x $y [expr {$x + $size}] [expr {$y + $size}]
        incr y [expr {$step * ($size + $gap)}]
        set gap $space
    }
}

# a block of its own with one transistor, ringed unless told bare, with a
# gap of one contact pitch in the left band when told gap, and with 1.05 um
# (sparse) or 0.95 um (dense) without a tap contact low on the left side;
# its VSS label stays inside it
proc ::guardcase::block {name args} {
    set parent $::bolsiz::layout::top
    cellname create $name
    load $name
    set ::bolsiz::layout::top $name
    device 0 0
    if {"bare" ni $args} {
        ring
    }
    if {"gap" in $args} {
        clear psd,psc -800 300 -600 368
    }
    foreach spacing {sparse dense} long {210 190} {
        if {$spacing in $args} {
            clear psc -800 -800 -600 1100
            fill psd,li -800 -800 -600 1100
            cuts -740 $long bottom
        }
    }
    label VSS -800 -800 -600 -600
    load $parent
    set ::bolsiz::layout::top $parent
}

proc ::guardcase::put {name instance x y} {
    box values $x $y $x $y
    getcell $name
    identify $instance
    select clear
}

# two blocks side by side, xa from 0 to 9 um and xb from 13 um to 22 um,
# in an outer ring from -4 um to 26 um across and -4 um to 13.5 um up
proc ::guardcase::pair {case args} {
    block ${case}_a
    block ${case}_b {*}$args
    put ${case}_a xa 0 0
    put ${case}_b xb 2600 0
}

proc ::guardcase::outer {} {
    ::bolsiz::layout::guard_ring -800 -800 5200 2700 200
    label VSS -800 -800 -600 -600
}

# metal1 from the outer ring's band to a block's ring
proc ::guardcase::strap {side} {
    if {$side eq "a"} {
        ::bolsiz::layout::hline m1 950 -700 100 200
    } else {
        ::bolsiz::layout::hline m1 950 4300 5100 200
    }
}

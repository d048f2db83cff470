package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners study} {
    source [file join $root lib bolsiz $library.tcl]
}
set work [file join $root build tests sampler_bench]
file delete -force $work
file mkdir $work

# the sampler deck around the stand-in cell, at tt
proc bench {name params} {
    set channel [open [file join $::root benches sampler.sp] r]
    set lines [split [read $channel] \n]
    close $channel

    # the stand-in's known values are set about the first-cut level and load
    set lines [lmap line $lines {regsub {^\.param level=.*$} $line {.param level=0.85 swing=0.2 ibias=20u r2len=2.3}}]
    set standin [file join $::root tests cases sampler_standin.spice]
    set deck [linsert $lines 1 ".param $params" ".include $standin"]
    set folder [file join $::work $name]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set result [::bolsiz::study::run_corner $path tt $folder $::env(PDK_ROOT) $::root]
    } finally {
        cd $here
    }
    return $result
}

proc figure {result name} {
    return [lindex [dict get $result $name] end]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "near" : "$value, not $expected"}
}

# R2 of the bench at tt, one strip from its own operating point, over the
# number of strips that the bench puts in parallel
proc load_resistance {} {
    set path [file join $::work load.sp]
    set channel [open $path w]
    puts $channel "planned buffer load at tt\n.option scale=1e-6\nV1 a 0 0.85\nX1 a b 0 sky130_fd_pr__res_high_po_2p85 l=2.3\nI1 b 0 100u\n.control\nop\nlet r2 = (v(a)-v(b))/100u\nprint r2\n.endc\n.end"
    close $channel
    set strip [lindex [dict get [::bolsiz::study::run_corner $path tt $::work $::env(PDK_ROOT) $::root] r2] 0]
    set channel [open [file join $::root benches sampler.sp] r]
    set text [read $channel]
    close $channel
    regexp {\.subckt buffer_load[^\n]*\n(.*?)\.ends} $text -> body
    return [expr {$strip/[llength [split [string trim $body] \n]]}]
}

set base "r12=5000 ih_p=100u ih_n=120u leak_p=0.2u leak_n=0 leak_step=0.2u"
set swapped "r12=5000 ih_p=120u ih_n=100u leak_p=0.2u leak_n=0 leak_step=0.2u"
set first [bench base $base]
set second [bench swapped $swapped]
set r2 [load_resistance]
set held 1.02e-12

test bench-1.1 {track switch ratio with a 1.8 V gate: 50 to 150 ohm over the swing} -body {
    near [figure $first sg_ron_ratio_18] 3.0 0.03
} -result near

test bench-1.2 {largest track switch resistance with a 1.8 V gate} -body {
    near [figure $first sg_ron_max_18_ohm] 150 0.02
} -result near

test bench-1.3 {track switch with a 1.2 V gate is flat at 5 kohm} -body {
    list [near [figure $first sg_ron_ratio_12] 1.0 0.01] [near [figure $first sg_ron_min_12_kohm] 5.0 0.01]
} -result {near near}

test bench-1.4 {a 1 Mohm switch at 1.2 V is resolved} -body {
    set result [bench resolved "r12=1e6 ih_p=100u ih_n=120u leak_p=0.2u leak_n=0 leak_step=0.2u"]
    near [figure $result sg_ron_min_12_kohm] 1000 0.05
} -result near

test bench-1.5 {a switch that is off at 1.2 V reads the floor of 10^4 R_G} -body {
    set result [bench floored "r12=1e12 ih_p=100u ih_n=120u leak_p=0.2u leak_n=0 leak_step=0.2u"]
    near [figure $result sg_ron_min_12_kohm] [expr {1e4 * 13e3 / 1000}] 0.01
} -result near

test bench-2.1 {buffer step takes the larger side when N is larger} -body {
    near [figure $first buffer_step_mv] [expr {120e-6 * $r2 * 1000}] 0.02
} -result near

test bench-2.2 {buffer step takes the larger side when P is larger} -body {
    near [figure $second buffer_step_mv] [expr {120e-6 * $r2 * 1000}] 0.02
} -result near

test bench-3.1 {hold settle: 0.2 uA on HP for 2.4 ns} -body {
    near [figure $first hold_settle_mv] [expr {0.2e-6 * 2.4e-9 / $held * 1000}] 0.03
} -result near

test bench-3.2 {hold droop with the step: the leak doubles at the peak} -body {
    near [figure $first hold_droop_mv] [expr {0.4e-6 * 2.4e-9 / $held * 1000}] 0.03
} -result near

test bench-3.3 {hold step is the difference of the two phases} -body {
    near [figure $first hold_step_mv] [expr {0.2e-6 * 2.4e-9 / $held * 1000}] 0.05
} -result near

test bench-3.4 {hold leak over the last nanosecond} -body {
    near [figure $first hold_leak_mv] [expr {0.4e-6 * 1e-9 / $held * 1000}] 0.03
} -result near

test bench-4.1 {a cell without the gate node stops the bench} -body {
    set path [file join $work nogate.spice]
    set channel [open [file join $root tests cases sampler_standin.spice] r]
    set text [string map {GP GX} [read $channel]]
    close $channel
    set channel [open $path w]
    puts $channel $text
    close $channel
    set saved [file join $root tests cases sampler_standin.spice]
    set channel [open [file join $root benches sampler.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [linsert $lines 1 ".param $base" ".include $path"]
    file mkdir [file join $work nogate]
    set channel [open [file join $work nogate deck.sp] w]
    puts $channel [join $deck \n]
    close $channel
    ::bolsiz::study::run_corner [file join $work nogate deck.sp] tt [file join $work nogate] $::env(PDK_ROOT) $root
} -returnCodes error -match glob -result {study: ngspice reported at tt: *}

cleanupTests

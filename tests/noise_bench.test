package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners study sizes} {
    source [file join $root lib bolsiz $library.tcl]
}
set work [file join $root build tests noise_bench]
file delete -force $work
file mkdir $work
set deck [file join $root benches noise.sp]
set boltzmann 1.380649e-23

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# the noise deck around the stand-in at tt, then its post step
proc bench {name {changes {}} {deck_changes {}}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set standin [string map $changes [read_text [file join $::root tests cases noise_standin.spice]]]
    write_text [file join $folder cell.spice] $standin
    set lines [split [string map $deck_changes [read_text $::deck]] \n]
    set path [file join $folder deck.sp]
    write_text $path [join [linsert $lines 1 ".include [file join $folder cell.spice]"] \n]
    set here [pwd]
    cd $folder
    try {
        ::bolsiz::study::run_corner $path tt $folder $::env(PDK_ROOT) $::root
    } finally {
        cd $here
    }
    set output [exec python3 [file join $::root benches noise_post.py] --folder $folder]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc within {value expected tolerance} {
    expr {abs($value/$expected - 1) <= $tolerance ? "within" : "$value, not $expected"}
}

# kT/C by hand at 27 C: each hold node carries 1 pF and the 10 fF coupling in
# series with the 100 fF gate, each output 0.5 pF; a pole at 158 MHz leaves
# 0.1% of the power below 1 kHz and above 100 GHz
set kelvin 300.15
set hold_cap [expr {1e-12 + 10e-15*100e-15/110e-15}]
set track_hand [expr {sqrt(2*$boltzmann*$kelvin/$hold_cap)}]
set output_hand [expr {sqrt(2*$boltzmann*$kelvin/0.5e-12)}]
set pole [expr {2*acos(-1)*96.875e6*1e3*$hold_cap}]
set gain_hand [expr {0.5/sqrt(1 + $pole*$pole)*0.8}]
set standin [bench standin]

test noise-1.1 {hold-node noise of an RC stand-in against 2kT/C by hand} -body {
    within [expr {[dict get $standin track_h_uv]*1e-6}] $track_hand 0.01
} -result within

test noise-1.2 {output noise in hold with H pinned against 2kT/C by hand} -body {
    within [expr {[dict get $standin output_uv]*1e-6}] $output_hand 0.01
} -result within

test noise-1.3 {held noise: the hold-node noise through the hold gain, and the output's} -body {
    set hand [expr {sqrt(0.64*$track_hand*$track_hand + $output_hand*$output_hand)}]
    within [expr {[dict get $standin hold_noise_uv]*1e-6}] $hand 0.01
} -result within

test noise-1.4 {input-referred noise over the gain at the input frequency} -body {
    set hand [expr {[dict get $standin hold_noise_uv]/$gain_hand}]
    within [dict get $standin input_noise_uv] $hand 0.01
} -result within

# the hold node kept by a large resistor, so the gate's charge step stays
# where it lands: 0.2 fC on 100 fF plus 10 fF in series with 1 pF
set kept [bench kept {{RHP dp hp 1k} {RHP dp hp 1t} {RHN dn hn 1k} {RHN dn hn 1t}}]

test noise-2.1 {gate capacitance from the charge step} -body {
    within [dict get $kept gate_cap_ff] [expr {100 + 10*1000/1010.0}] 0.01
} -result within

test noise-2.2 {gate-to-hold transfer of the charge step} -body {
    within [dict get $kept gate_transfer] [expr {10/1010.0}] 0.01
} -result within

test noise-2.3 {gate term: the transfer times the frozen 2kT/C of the gate, through the hold gain} -body {
    set cap [expr {[dict get $kept gate_cap_ff]*1e-15}]
    set hand [expr {0.8*[dict get $kept gate_transfer]*sqrt(2*$boltzmann*$kelvin/$cap)*1e6}]
    within [dict get $kept gate_term_uv] $hand 0.01
} -result within

test noise-2.4 {a charge step of the wrong sign fails the post step} -body {
    bench reversed {} {{IQ 0 xdut.xsampler.gp} {IQ xdut.xsampler.gp 0}}
} -returnCodes error -match glob -result {*the charge step moved GP by -*, not upwards*}

cleanupTests

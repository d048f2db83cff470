package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners study sizes} {
    source [file join $root lib bolsiz $library.tcl]
}
set work [file join $root build tests feedthrough_bench]
file delete -force $work
file mkdir $work
set fin 96.875e6
set deck [file join $root benches feedthrough.sp]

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

# the feedthrough deck around a cell, at tt; the deck prints no figure of its
# own, so only that complaint of the runner is let through, and only when the
# record was written
proc bench {name cell} {
    set folder [file join $::work $name]
    file mkdir $folder
    set lines [split [read_text $::deck] \n]
    set path [file join $folder deck.sp]
    write_text $path [join [linsert $lines 1 ".include $cell"] \n]
    set here [pwd]
    cd $folder
    try {
        ::bolsiz::study::run_corner $path tt $folder $::env(PDK_ROOT) $::root
    } trap {BOLSIZ STUDY} {message} {
        if {![string match "*printed no figure*" $message] || ![file exists [file join $folder feedthrough.txt]]} {
            error $message
        }
    } finally {
        cd $here
    }
    return $folder
}

proc post {args} {
    set command [list python3 [file join $::root benches feedthrough_post.py] --fin $::fin {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# record of the stand-in, run once; variants are written from it
proc record {} {
    set path [file join $::work standin feedthrough.txt]
    if {![file exists $path]} {
        bench standin [file join $::root tests cases feedthrough_tha_standin.spice]
    }
    return $path
}

proc rewrite {name script} {
    set lines [split [string trimright [read_text [record]] \n] \n]
    set lines [apply [list lines $script] $lines]
    set path [file join $::work $name]
    write_text $path [join $lines \n]
    return $path
}

# hand values of the stand-in: the switch charges C_H and C_C in track while
# C_C couples the input straight across; in hold only the divider is left
proc hand {} {
    set omega [expr {2 * acos(-1) * $::fin}]
    set ron 200.0
    set chold 1e-12
    set ccouple 20e-15
    set gain 0.8
    set input 0.2
    set track [expr {$gain * hypot(1, $omega * $ron * $ccouple) / hypot(1, $omega * $ron * ($chold + $ccouple))}]
    set hold [expr {$gain * $ccouple / ($ccouple + $chold)}]
    return [dict create track_mv [expr {1000 * $input * $track}] hold_mv [expr {1000 * $input * $hold}] \
        gain $track db [expr {20 * log10($hold / $track)}]]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "within" : "$value, not $expected"}
}

set expected [hand]

test feedthrough-1.1 {feedthrough of the stand-in agrees with the hand value} -body {
    set figures [post --data [record]]
    set error [expr {abs([dict get $figures feedthrough_db] - [dict get $expected db])}]
    expr {$error < 0.1 ? "agrees" : "off by $error dB"}
} -result agrees

test feedthrough-1.2 {the hand value is near -34 dB and the track term moves it by 0.07 dB} -body {
    list [expr {round([dict get $expected db])}] [format %.2f [expr {[dict get $expected db] - 20 * log10(20.0 / 1020)}]]
} -result {-34 0.07}

test feedthrough-1.3 {track and hold tones agree with the hand values, so they are not swapped} -body {
    set figures [post --data [record]]
    list [within [dict get $figures track_tone_mv] [dict get $expected track_mv] 0.005] \
        [within [dict get $figures hold_tone_mv] [dict get $expected hold_mv] 0.01] \
        [within [dict get $figures track_gain] [dict get $expected gain] 0.005]
} -result {within within within}

# the deck against the plan and the top cell

proc deck_params {} {
    set params [dict create]
    foreach line [split [read_text $::deck] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set params $name $value
        }
    }
    return $params
}

set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
set params [deck_params]

test feedthrough-2.1 {deck amplitude is half the per-side swing of the plan} -body {
    expr {[dict get $params amp] == [dict get $sizes plan swing_pp] / 2.0}
} -result 1

test feedthrough-2.2 {deck bias current and input frequency} -body {
    list [expr {[string trimright [dict get $params ibias] u] == [dict get $sizes plan ibias]}] \
        [expr {[dict get $params fin] == $fin}]
} -result {1 1}

test feedthrough-2.3 {deck connects tha in its netlist port order} -body {
    set netlist [file join $root build tests netlist]
    file mkdir $netlist [file join $::env(HOME) .xschem]
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl {set lvs_netlist 1; set top_subckt 1; set undo_type memory} \
        -o $netlist -N tha.spice [file join $root xschem tha.sch] >& [file join $netlist tha.log]
    regexp -line {^\.subckt tha (.*)$} [read_text [file join $netlist tha.spice]] -> ports
    regexp -line -nocase {^XDUT (.*) tha$} [read_text $deck] -> nodes
    list [llength $ports] [expr {[string tolower $ports] eq [lreplace $nodes 0 1 vdda vss]}]
} -result {13 1}

# a broken cell or record must stop the bench

test feedthrough-3.1 {a cell file without tha stops the run} -body {
    set path [file join $work notha.spice]
    write_text $path [string map {".subckt tha " ".subckt thb "} [read_text [file join $root tests cases feedthrough_tha_standin.spice]]]
    bench notha $path
} -returnCodes error -match glob -result {study: ngspice *}

test feedthrough-3.2 {missing data file fails} -body {
    post --data [file join $work no_such_record.txt]
} -returnCodes error -match glob -result {*no data file*}

test feedthrough-3.3 {garbled output value fails and names its line} -body {
    set path [rewrite garbled.txt {
        set out [lrange $lines 0 1999]
        lappend out [join [lreplace [lindex $lines 2000] 1 1 5.4x1e-01] " "]
        return [concat $out [lrange $lines 2001 end]]
    }]
    post --data $path
} -returnCodes error -match glob -result {*line 2001 is not numeric*}

test feedthrough-3.4 {a record without v(outn) fails} -body {
    set path [rewrite no_outn.txt {
        lmap line $lines {join [lreplace $line 2 2] " "}
    }]
    post --data $path
} -returnCodes error -match regexp -result {(?n)has no column v\(outn\)$}

test feedthrough-3.5 {a record cut off mid-line fails} -body {
    set path [rewrite cut.txt {
        set out [lrange $lines 0 2999]
        lappend out [join [lrange [lindex $lines 3000] 0 2] " "]
        return $out
    }]
    post --data $path
} -returnCodes error -match glob -result {*line 3001 has 3 fields, not 6*}

test feedthrough-3.6 {value that is not finite fails} -body {
    set path [rewrite nan.txt {
        set out [lrange $lines 0 99]
        lappend out [join [lreplace [lindex $lines 100] 1 1 nan] " "]
        return [concat $out [lrange $lines 101 end]]
    }]
    post --data $path
} -returnCodes error -match glob -result {*not finite*}

test feedthrough-3.7 {a time that does not rise fails} -body {
    set path [rewrite backwards.txt {
        set out [lrange $lines 0 500]
        lappend out [lindex $lines 499]
        return [concat $out [lrange $lines 502 end]]
    }]
    post --data $path
} -returnCodes error -match glob -result {*time that does not rise*}

test feedthrough-3.8 {no SIGNOFF_DIR and no record named fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        post
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test feedthrough-3.9 {the record is taken from SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file dirname [record]]
    try {
        set figures [post]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    expr {abs([dict get $figures feedthrough_db] - [dict get $expected db]) < 0.1}
} -result 1

# the sampling edge and the windows about it

proc phase_at {lines script} {
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        lappend out [join [lreplace $line 3 3 [apply [list time $script] $time]] " "]
    }
    return $out
}

test feedthrough-4.1 {track phase that never falls fails} -body {
    set path [rewrite stuck.txt {phase_at $lines {return 1.8}}]
    post --data $path
} -returnCodes error -match glob -result {*never switches*}

test feedthrough-4.2 {a second falling edge fails} -body {
    set path [rewrite twice.txt {
        phase_at $lines {expr {$time < 27.0e-9 || ($time > 40e-9 && $time < 41e-9) ? 1.8 : 0}}
    }]
    post --data $path
} -returnCodes error -match glob -result {*falls 2 times, not once*}

# the hold window ends 3 ns plus two input periods after the edge
proc hold_end {} {
    expr {27.025e-9 + 3e-9 + 2 / $::fin}
}

# record up to a given time
proc ending {name stop} {
    return [rewrite $name [string map [list @stop@ $stop] {
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            if {[lindex $line 0] > @stop@} break
            lappend out $line
        }
        return $out
    }]]
}

test feedthrough-4.3 {a record that ends 20 ps after the hold window is read} -body {
    dict exists [post --data [ending long_enough.txt [expr {[hold_end] + 20e-12}]]] feedthrough_db
} -result 1

test feedthrough-4.4 {a record that ends 20 ps before the hold window ends fails} -body {
    post --data [ending short.txt [expr {[hold_end] - 20e-12}]]
} -returnCodes error -match glob -result {*lies outside the run*}

# records whose input tone has a given amplitude on each side
proc inputs {name amplitude} {
    return [rewrite $name [string map [list @amplitude@ $amplitude] {
        set omega [expr {2 * acos(-1) * 96.875e6}]
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set time [lindex $line 0]
            set input [expr {@amplitude@ * sin($omega * $time)}]
            lappend out [join [lreplace $line 4 5 [format %.12e [expr {1.0 + $input}]] [format %.12e [expr {1.0 - $input}]]] " "]
        }
        return $out
    }]]
}

test feedthrough-5.1 {inputs of 1.2 uV differential are read} -body {
    dict exists [post --data [inputs small_input.txt 0.6e-6]] track_gain
} -result 1

test feedthrough-5.2 {inputs of 0.8 uV differential are taken as no tone and fail} -body {
    post --data [inputs tiny_input.txt 0.4e-6]
} -returnCodes error -match glob -result {*no tone at fin on the inputs in track*}

cleanupTests

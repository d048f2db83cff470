package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests inbuf_post]
file delete -force $work
file mkdir $work
set fin 96.875e6
set fclk 200e6

proc post {folder args} {
    set command [list python3 [file join $::root benches inbuf_post.py] --fin $::fin --fclk $::fclk \
        --samples 64 --periods 96 --common-modes 0.95 1.05 --folder $folder {*}$args]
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

# one run as the deck writes it, with rows only at the track phase's corners
# and at the middle of its fall, where the signals are exact; the periods
# before settled carry the early harmonic
proc record {path options} {
    set defaults {cycles 31 periods 96 gain 0.6 harmonic 0 spur 0 level 0.87
        m1p 0.3 m1n 0.3 tailp 0.06 tailn 0.06 settled 0}
    set option [dict merge $defaults $options]
    if {![dict exists $option early]} {
        dict set option early [dict get $option harmonic]
    }
    set omega [expr {2*acos(-1)*[dict get $option cycles]*$::fclk/64}]
    set period [expr {1/$::fclk}]
    set lines [list "time v(phit) v(inp) v(inn) v(outp) v(outn) m1p m1n tailp tailn"]
    for {set index 0} {$index < [dict get $option periods]} {incr index} {
        set start [expr {40e-9 + $index*$period}]
        set harmonic [dict get $option [expr {$index < [dict get $option settled] ? "early" : "harmonic"}]]
        foreach offset {0 100e-12 150e-12 2.5e-9 2.525e-9 2.55e-9} phase {0 0 1.8 1.8 0.9 0} {
            set time [expr {$start + $offset}]
            set input [expr {0.1*(sin($omega*$time) + [dict get $option spur]*sin(3*$omega*$time))}]
            set output [expr {[dict get $option gain]*($input + 0.1*$harmonic*sin(3*$omega*$time))}]
            lappend lines [format "%.12e %g %.12e %.12e %.12e %.12e %g %g %g %g" $time $phase \
                [expr {0.95 + $input}] [expr {0.95 - $input}] \
                [expr {[dict get $option level] + $output}] [expr {[dict get $option level] - $output}] \
                [dict get $option m1p] [dict get $option m1n] [dict get $option tailp] [dict get $option tailn]]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# four runs, each with its own options over the common ones
proc runs {name {common {}} {on950 {}} {on1050 {}} {off950 {}} {off1050 {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    foreach file {on_0.95 on_1.05 off_0.95 off_1.05} options [list $on950 $on1050 $off950 $off1050] {
        record [file join $folder inbuf_$file.txt] [dict merge $common $options]
    }
    return $folder
}

proc decibels {value} {
    expr {pow(10, -$value/20.0)}
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "within" : "$value, not $expected"}
}

proc rewrite {folder file script} {
    set path [file join $folder $file]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

cd $work

# hand values

test inbuf-1.1 {a third harmonic at -60 dB reads as 60.0 dB} -body {
    set figures [post [runs hand [list harmonic [decibels 60]]]]
    within [dict get $figures sfdr_db] 60.0 0.1
} -result within

test inbuf-1.2 {the gain written in comes back} -body {
    set figures [post [runs gain {gain 0.63 harmonic 0.001}]]
    within [dict get $figures gain] 0.63 1e-6
} -result within

test inbuf-1.3 {a second harmonic at -70 dB is the largest spur when the third is lower} -body {
    set folder [runs even [list harmonic [decibels 80]]]
    foreach file {on_0.95 on_1.05} {
        rewrite $folder inbuf_$file.txt {
            set out [list [lindex $lines 0]]
            foreach line [lrange $lines 1 end] {
                lassign $line time phit inp inn outp outn
                set half [expr {0.06*pow(10, -70/20.0)*cos(2*2*acos(-1)*96.875e6*$time)}]
                lappend out [join [lreplace $line 4 5 [expr {$outp + $half}] [expr {$outn - $half}]] " "]
            }
            return $out
        }
    }
    within [dict get [post $folder] sfdr_db] 70.0 0.1
} -result within

test inbuf-1.4 {an even spur common to both outputs is not seen} -body {
    set folder [runs common [list harmonic [decibels 60]]]
    rewrite $folder inbuf_on_0.95.txt {
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            lassign $line time phit inp inn outp outn
            set extra [expr {0.01*cos(2*2*acos(-1)*96.875e6*$time)}]
            lappend out [join [lreplace $line 4 5 [expr {$outp + $extra}] [expr {$outn + $extra}]] " "]
        }
        return $out
    }
    within [dict get [post $folder] sfdr_db] 60.0 0.1
} -result within

# the lower of the two common modes, in both orders

test inbuf-2.1 {compensation on: the lower SFDR is at 1.05 V} -body {
    set figures [post [runs on_high {} [list harmonic [decibels 60]] [list harmonic [decibels 55]] \
        [list harmonic [decibels 50]] [list harmonic [decibels 50]]]]
    list [format %.1f [dict get $figures sfdr_on_950_db]] [format %.1f [dict get $figures sfdr_on_1050_db]] \
        [format %.1f [dict get $figures sfdr_db]]
} -result {60.0 55.0 55.0}

test inbuf-2.2 {compensation on: the lower SFDR is at 0.95 V} -body {
    set figures [post [runs on_low {} [list harmonic [decibels 55]] [list harmonic [decibels 60]] \
        [list harmonic [decibels 50]] [list harmonic [decibels 50]]]]
    list [format %.1f [dict get $figures sfdr_on_950_db]] [format %.1f [dict get $figures sfdr_on_1050_db]] \
        [format %.1f [dict get $figures sfdr_db]]
} -result {55.0 60.0 55.0}

test inbuf-2.3 {compensation off: the lower SFDR is at 1.05 V} -body {
    set figures [post [runs off_high {} [list harmonic [decibels 60]] [list harmonic [decibels 60]] \
        [list harmonic [decibels 54]] [list harmonic [decibels 51]]]]
    format %.1f [dict get $figures sfdr_off_db]
} -result 51.0

test inbuf-2.4 {compensation off: the lower SFDR is at 0.95 V} -body {
    set figures [post [runs off_low {} [list harmonic [decibels 60]] [list harmonic [decibels 60]] \
        [list harmonic [decibels 51]] [list harmonic [decibels 54]]]]
    format %.1f [dict get $figures sfdr_off_db]
} -result 51.0

test inbuf-2.5 {the compensation gain is the difference of the two lower figures, not of one common mode} -body {
    set figures [post [runs comp_gain {} [list harmonic [decibels 60]] [list harmonic [decibels 55]] \
        [list harmonic [decibels 52]] [list harmonic [decibels 58]]]]
    list [format %.1f [dict get $figures comp_gain_db]] \
        [within [dict get $figures comp_gain_db] [expr {[dict get $figures sfdr_db] - [dict get $figures sfdr_off_db]}] 1e-3]
} -result {3.0 within}

test inbuf-2.6 {the gain is read where the SFDR with compensation is lower, at 1.05 V} -body {
    set figures [post [runs gain_high {} [list gain 0.6 harmonic [decibels 60]] [list gain 0.5 harmonic [decibels 55]] \
        [list gain 0.7 harmonic [decibels 40]] [list gain 0.7 harmonic [decibels 40]]]]
    list [format %.3f [dict get $figures gain]] [format %.3f [dict get $figures gain_on_950]] [format %.3f [dict get $figures gain_off_1050]]
} -result {0.500 0.600 0.700}

test inbuf-2.7 {the gain is read where the SFDR with compensation is lower, at 0.95 V} -body {
    set figures [post [runs gain_low {} [list gain 0.6 harmonic [decibels 55]] [list gain 0.5 harmonic [decibels 60]] \
        [list gain 0.7 harmonic [decibels 40]] [list gain 0.7 harmonic [decibels 40]]]]
    format %.3f [dict get $figures gain]
} -result 0.600

test inbuf-2.8 {the level is the mean over the four runs} -body {
    set figures [post [runs level {harmonic 0.001} {level 0.86} {level 0.88} {level 0.85} {level 0.89}]]
    format %.4f [dict get $figures level_v]
} -result 0.8700

# least margins, over both devices and all four runs

test inbuf-3.1 {M1 margin: the least is on M2 in one run} -body {
    set figures [post [runs m1_second {harmonic 0.001} {} {m1n 0.15} {m1p 0.2} {}]]
    format %.1f [dict get $figures m1_margin_mv]
} -result 150.0

test inbuf-3.2 {M1 margin: the least is on M1 in another run} -body {
    set figures [post [runs m1_first {harmonic 0.001} {} {m1n 0.2} {m1p 0.15} {}]]
    format %.1f [dict get $figures m1_margin_mv]
} -result 150.0

test inbuf-3.3 {tail margin: the least is on MT1 in the last run} -body {
    set figures [post [runs tail_first {harmonic 0.001} {tailn 0.04} {} {} {tailp 0.03}]]
    format %.1f [dict get $figures tail_margin_mv]
} -result 30.0

test inbuf-3.4 {tail margin: the least is on MT2 in the first run} -body {
    set figures [post [runs tail_second {harmonic 0.001} {tailn 0.03} {} {} {tailp 0.04}]]
    format %.1f [dict get $figures tail_margin_mv]
} -result 30.0

test inbuf-3.5 {a negative margin is printed as it is} -body {
    set figures [post [runs negative {harmonic 0.001} {} {} {m1p -0.02} {}]]
    format %.1f [dict get $figures m1_margin_mv]
} -result -20.0

test inbuf-3.6 {a dip on a single row is found} -body {
    set folder [runs dip {harmonic 0.001}]
    rewrite $folder inbuf_off_1.05.txt {
        lreplace $lines 200 200 [join [lreplace [lindex $lines 200] 9 9 0.011] " "]
    }
    format %.1f [dict get [post $folder] tail_margin_mv]
} -result 11.0

# record length and coherence

test inbuf-4.1 {a record of 95 sampling instants fails} -body {
    post [runs short {harmonic 0.001} {} {} {periods 95} {}]
} -returnCodes error -match glob -result {*inbuf_off_0.95.txt holds 95 sampling instants, not 96*}

test inbuf-4.2 {a record of 97 sampling instants fails} -body {
    post [runs long {harmonic 0.001} {periods 97} {} {} {}]
} -returnCodes error -match glob -result {*inbuf_on_0.95.txt holds 97 sampling instants, not 96*}

test inbuf-4.3 {a tone a quarter bin off fails} -body {
    post [runs off_bin {harmonic 0.001 cycles 31.25}]
} -returnCodes error -match glob -result {*the input in *inbuf_on_0.95.txt is * dB pure, less than 80 dB*}

test inbuf-4.4 {an input spur at -80.5 dB is accepted} -body {
    set figures [post [runs spur_below [list harmonic 0.001 spur [decibels 80.5]]]]
    dict exists $figures sfdr_db
} -result 1

test inbuf-4.5 {an input spur at -79.5 dB fails} -body {
    post [runs spur_above [list harmonic 0.001 spur [decibels 79.5]]]
} -returnCodes error -match glob -result {*is 79.5 dB pure, less than 80 dB*}

test inbuf-4.6 {an output whose largest bin is not the tone's fails} -body {
    post [runs output_off_bin {harmonic 0.001} {} {} {harmonic 1.5} {}]
} -returnCodes error -match glob -result {*the output tone in *inbuf_off_0.95.txt is on bin 29, not 31*}

test inbuf-4.7 {an input frequency 2e-9 cycles past a whole number fails} -body {
    set ::fin [expr {(31 + 2e-9)*$fclk/64}]
    try {
        post [runs fraction {harmonic 0.001}]
    } finally {
        set ::fin 96.875e6
    }
} -returnCodes error -match glob -result {*64 samples hold 31.000000002 input cycles, not a whole number*}

test inbuf-4.8 {an input frequency 0.5e-9 cycles past a whole number is taken as whole} -body {
    set ::fin [expr {(31 + 0.5e-9)*$fclk/64}]
    try {
        dict exists [post [runs whole {harmonic 0.001}]] sfdr_db
    } finally {
        set ::fin 96.875e6
    }
} -result 1

test inbuf-4.9 {a tone on the Nyquist bin fails} -body {
    set ::fin 100e6
    try {
        post [runs nyquist {harmonic 0.001}]
    } finally {
        set ::fin 96.875e6
    }
} -returnCodes error -match glob -result {*bin 32 of 64 samples is not coherent*}

test inbuf-4.10 {a tone whose samples repeat within the record fails} -body {
    set ::fin 93.75e6
    try {
        post [runs repeating {harmonic 0.001}]
    } finally {
        set ::fin 96.875e6
    }
} -returnCodes error -match glob -result {*bin 30 of 64 samples is not coherent*}

# settling, from two windows of the same record

test inbuf-6.1 {windows that differ by 0.18 dB are taken as settled, and the later one is reported} -body {
    set figures [post [runs settled_near [list periods 128 settled 64 early [decibels 55.18] harmonic [decibels 55]]] --periods 128]
    format %.2f [dict get $figures sfdr_db]
} -result 55.00

test inbuf-6.2 {windows that differ by 0.22 dB fail} -body {
    post [runs settled_far {periods 128 harmonic 0.001} {} {} {} [list settled 64 early [decibels 55.22] harmonic [decibels 55]]] --periods 128
} -returnCodes error -match glob -result {*the SFDR in *inbuf_off_1.05.txt moves from 55.22 to 55 dB over the record, more than 0.2 dB, so the run has not settled*}

test inbuf-6.3 {a harmonic that falls 0.22 dB as the run settles fails as well} -body {
    post [runs settled_rising {periods 128 harmonic 0.001} [list settled 64 early [decibels 54.78] harmonic [decibels 55]]] --periods 128
} -returnCodes error -match glob -result {*moves from 54.78 to 55 dB over the record*}

test inbuf-6.4 {overlapping windows see a change in the first periods} -body {
    post [runs settled_overlap [list settled 16 early [decibels 50] harmonic [decibels 60]]]
} -returnCodes error -match glob -result {*so the run has not settled*}

test inbuf-6.5 {a record no longer than one window fails} -body {
    post [runs one_window {harmonic 0.001 periods 64}] --periods 64
} -returnCodes error -match glob -result {*a record of 64 periods leaves no earlier window of 64 samples*}

# missing and garbled records

test inbuf-5.1 {a missing run fails} -body {
    set folder [runs missing {harmonic 0.001}]
    file delete [file join $folder inbuf_off_1.05.txt]
    post $folder
} -returnCodes error -match glob -result {*no data file *inbuf_off_1.05.txt*}

test inbuf-5.2 {a garbled value fails and names its line} -body {
    set folder [runs garbled {harmonic 0.001}]
    rewrite $folder inbuf_on_1.05.txt {
        lreplace $lines 100 100 [join [lreplace [lindex $lines 100] 4 4 8.7x1e-01] " "]
    }
    post $folder
} -returnCodes error -match glob -result {*inbuf_on_1.05.txt line 101 is not numeric*}

test inbuf-5.3 {a line cut short fails and names its line} -body {
    set folder [runs cut {harmonic 0.001}]
    rewrite $folder inbuf_on_0.95.txt {
        lreplace $lines 50 50 [join [lrange [lindex $lines 50] 0 5] " "]
    }
    post $folder
} -returnCodes error -match glob -result {*inbuf_on_0.95.txt line 51 has 6 fields, not 10*}

test inbuf-5.4 {a missing column fails} -body {
    set folder [runs no_margin {harmonic 0.001}]
    rewrite $folder inbuf_off_0.95.txt {
        lmap line $lines {join [lrange $line 0 8] " "}
    }
    post $folder
} -returnCodes error -match glob -result {*inbuf_off_0.95.txt has no column tailn*}

test inbuf-5.5 {a value that is not finite fails} -body {
    set folder [runs nan {harmonic 0.001}]
    rewrite $folder inbuf_on_0.95.txt {
        lreplace $lines 30 30 [join [lreplace [lindex $lines 30] 6 6 nan] " "]
    }
    post $folder
} -returnCodes error -match glob -result {*not finite*}

test inbuf-5.6 {a time that does not rise fails} -body {
    set folder [runs repeated {harmonic 0.001}]
    rewrite $folder inbuf_off_1.05.txt {
        linsert $lines 20 [lindex $lines 20]
    }
    post $folder
} -returnCodes error -match glob -result {*inbuf_off_1.05.txt has a time that does not rise*}

test inbuf-5.7 {a track phase that never switches fails} -body {
    set folder [runs stuck {harmonic 0.001}]
    rewrite $folder inbuf_on_1.05.txt {
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            lappend out [join [lreplace $line 1 1 1.8] " "]
        }
        return $out
    }
    post $folder
} -returnCodes error -match glob -result {*the track phase in *inbuf_on_1.05.txt never switches*}

test inbuf-5.8 {an empty record fails} -body {
    set folder [runs empty {harmonic 0.001}]
    rewrite $folder inbuf_on_0.95.txt {
        lrange $lines 0 0
    }
    post $folder
} -returnCodes error -match glob -result {*inbuf_on_0.95.txt holds 0 rows*}

test inbuf-5.9 {no SIGNOFF_DIR and no folder named fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        exec python3 [file join $root benches inbuf_post.py] --fin $fin --fclk $fclk --samples 64 --periods 96 --common-modes 0.95 1.05 2>@1
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test inbuf-5.10 {the folder comes from SIGNOFF_DIR when none is named} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [runs from_environment [list harmonic [decibels 60]]]
    try {
        set output [exec python3 [file join $root benches inbuf_post.py] --fin $fin --fclk $fclk --samples 64 --periods 96 --common-modes 0.95 1.05]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    regexp -line {^sfdr_db = (\S+)$} $output -> value
    within $value 60.0 0.1
} -result within

cleanupTests

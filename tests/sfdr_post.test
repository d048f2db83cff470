package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests sfdr_post]
file delete -force $work
file mkdir $work
set fin 96.875e6
set fclk 200e6

proc post {folder args} {
    set command [list python3 [file join $::root benches sfdr_post.py] --fin $::fin --fclk $::fclk \
        --samples 64 --common-modes 0.95 1.05 --folder $folder {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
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

proc decibels {value} {
    expr {pow(10, -$value/20.0)}
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "within" : "$value, not $expected"}
}

# one common mode as the deck writes it, with the samples taken at the end of
# each hold phase and the figure of the deck's own FFT (by default the hand
# value of the harmonic, which is the third over the fundamental)
proc record {folder label options} {
    set defaults {samples 64 cycles 31 input_cycles {} input_spur 0 harmonic 0.001 spacing 5e-9 ngspice {}}
    set option [dict merge $defaults $options]
    set cycles [dict get $option cycles]
    set input_cycles [dict get $option input_cycles]
    if {$input_cycles eq ""} {
        set input_cycles $cycles
    }
    set lines [list "time input output"]
    for {set index 0} {$index < [dict get $option samples]} {incr index} {
        set time [expr {40.1e-9 + $index*[dict get $option spacing]}]
        set phase [expr {2*acos(-1)*$index/64.0}]
        set input [expr {0.2*(sin($input_cycles*$phase) + [dict get $option input_spur]*sin(3*$input_cycles*$phase))}]
        set output [expr {0.15*(sin($cycles*$phase) + [dict get $option harmonic]*sin(3*$cycles*$phase))}]
        lappend lines [format "%.10e %.10e %.10e" $time $input $output]
    }
    file mkdir $folder
    set channel [open [file join $folder sfdr_$label.txt] w]
    puts $channel [join $lines \n]
    close $channel

    set ngspice [dict get $option ngspice]
    if {$ngspice eq ""} {
        set ngspice [expr {-20*log10([dict get $option harmonic])}]
    }
    set channel [open [file join $folder sfdr_ngspice_$label.txt] w]
    puts $channel [format "sfdr_db = %.10e" $ngspice]
    close $channel
}

proc runs {name {low {}} {high {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    record $folder 950 $low
    record $folder 1050 $high
    return $folder
}

proc rewrite {path script} {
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

test sfdr-post-1.1 {a third harmonic at -60 dB reads as 60.0 dB} -body {
    set figures [post [runs hand [list harmonic [decibels 60]]]]
    list [within [dict get $figures numpy_sfdr_950_db] 60.0 1e-6] [within [dict get $figures fft_diff_db] 0 1e-6]
} -result {within within}

test sfdr-post-1.2 {a second harmonic above the third is the spur} -body {
    set folder [runs even [list harmonic [decibels 80]] [list harmonic [decibels 80]]]
    rewrite [file join $folder sfdr_950.txt] {
        set out [list [lindex $lines 0]]
        set index 0
        foreach line [lrange $lines 1 end] {
            lassign $line time input output
            set extra [expr {0.15*[decibels 70]*sin(2*31*2*acos(-1)*$index/64.0)}]
            lappend out [format "%s %s %.10e" $time $input [expr {$output + $extra}]]
            incr index
        }
        return $out
    }
    within [dict get [post $folder] numpy_sfdr_950_db] 70.0 1e-6
} -result within

# agreement, on both sides of the 0.1 dB row, and the larger of the two
# common modes in both orders

test sfdr-post-2.1 {the deck's figure 0.09 dB high gives 0.09 dB} -body {
    set figures [post [runs under [list harmonic [decibels 60] ngspice 60.09] [list harmonic [decibels 62]]]]
    format %.4f [dict get $figures fft_diff_db]
} -result 0.0900

test sfdr-post-2.2 {the deck's figure 0.11 dB low gives 0.11 dB} -body {
    set figures [post [runs over [list harmonic [decibels 60] ngspice 59.89] [list harmonic [decibels 62]]]]
    format %.4f [dict get $figures fft_diff_db]
} -result 0.1100

test sfdr-post-2.3 {the larger difference is at 0.95 V} -body {
    set figures [post [runs diff_low [list harmonic [decibels 60] ngspice 60.11] \
        [list harmonic [decibels 62] ngspice 62.05]]]
    list [format %.4f [dict get $figures fft_diff_950_db]] [format %.4f [dict get $figures fft_diff_1050_db]] \
        [format %.4f [dict get $figures fft_diff_db]]
} -result {0.1100 0.0500 0.1100}

test sfdr-post-2.4 {the larger difference is at 1.05 V} -body {
    set figures [post [runs diff_high [list harmonic [decibels 60] ngspice 60.05] \
        [list harmonic [decibels 62] ngspice 61.89]]]
    list [format %.4f [dict get $figures fft_diff_950_db]] [format %.4f [dict get $figures fft_diff_1050_db]] \
        [format %.4f [dict get $figures fft_diff_db]]
} -result {0.0500 0.1100 0.1100}

test sfdr-post-2.5 {the lower numpy SFDR is at 0.95 V} -body {
    set figures [post [runs low_first [list harmonic [decibels 55]] [list harmonic [decibels 61]]]]
    format %.3f [dict get $figures numpy_sfdr_db]
} -result 55.000

test sfdr-post-2.6 {the lower numpy SFDR is at 1.05 V} -body {
    set figures [post [runs low_second [list harmonic [decibels 61]] [list harmonic [decibels 55]]]]
    format %.3f [dict get $figures numpy_sfdr_db]
} -result 55.000

# records that must be refused, and those just inside each tolerance

test sfdr-post-3.1 {63 samples fail} -body {
    post [runs short {} {samples 63}]
} -returnCodes error -match glob -result {*sfdr_1050.txt holds 63 samples, not 64}

test sfdr-post-3.2 {65 samples fail} -body {
    post [runs long {samples 65}]
} -returnCodes error -match glob -result {*sfdr_950.txt holds 65 samples, not 64}

test sfdr-post-3.3 {samples 5.01 ns apart fail} -body {
    post [runs spacing {spacing 5.01e-9}]
} -returnCodes error -match glob -result {*sample spacing of 5.01e-09 s, not 5e-09 s}

test sfdr-post-3.4 {one sample out of step fails} -body {
    set folder [runs step]
    rewrite [file join $folder sfdr_1050.txt] {
        lset lines 20 [lreplace [lindex $lines 20] 0 0 1.401e-07]
        return $lines
    }
    post $folder
} -returnCodes error -match glob -result {*sfdr_1050.txt has a sample spacing of *}

test sfdr-post-3.5 {an input off its bin fails} -body {
    post [runs noncoherent {} {input_cycles 31.2}]
} -returnCodes error -match glob -result {*the input in *sfdr_1050.txt is * dB pure, less than 80 dB}

test sfdr-post-3.6 {an input spur at -79 dB fails} -body {
    post [runs spur_over [list input_spur [decibels 79]]]
} -returnCodes error -match glob -result {*the input in *sfdr_950.txt is 79 dB pure, less than 80 dB}

test sfdr-post-3.7 {an input spur at -81 dB passes} -body {
    format %.1f [dict get [post [runs spur_under [list input_spur [decibels 81]]]] numpy_sfdr_db]
} -result 60.0

test sfdr-post-3.8 {samples 5.00001 ns apart fail} -body {
    post [runs spacing_over {} {spacing 5.00001e-9}]
} -returnCodes error -match glob -result {*sfdr_1050.txt has a sample spacing of 5.00001e-09 s, not 5e-09 s}

test sfdr-post-3.9 {samples 5.0000025 ns apart pass} -body {
    format %.1f [dict get [post [runs spacing_under {} {spacing 5.0000025e-9}]] numpy_sfdr_db]
} -result 60.0

test sfdr-post-3.10 {a frequency 2e-9 cycles off a whole number fails} -body {
    post [runs fin_near] --fin 96875000.00625
} -returnCodes error -match glob -result {*64 samples hold 31.000000002 input cycles, not a whole number}

test sfdr-post-3.11 {a frequency that is not a whole number of cycles fails} -body {
    post [runs fin] --fin 97e6
} -returnCodes error -match glob -result {*64 samples hold 31.04 input cycles, not a whole number}

test sfdr-post-3.12 {an input and output on another bin fail} -body {
    post [runs other_bin {cycles 29}]
} -returnCodes error -match glob -result {*the input tone in *sfdr_950.txt is on bin 29, not 31}

test sfdr-post-3.13 {a missing sample file fails} -body {
    set folder [runs missing]
    file delete [file join $folder sfdr_1050.txt]
    post $folder
} -returnCodes error -match glob -result {*no data file *sfdr_1050.txt}

test sfdr-post-3.14 {a missing ngspice figure fails} -body {
    set folder [runs missing_figure]
    file delete [file join $folder sfdr_ngspice_950.txt]
    post $folder
} -returnCodes error -match glob -result {*no ngspice figure file *sfdr_ngspice_950.txt}

test sfdr-post-3.15 {a garbled sample line fails} -body {
    set folder [runs garbled]
    rewrite [file join $folder sfdr_950.txt] {
        lset lines 30 [string map {e- x-} [lindex $lines 30]]
        return $lines
    }
    post $folder
} -returnCodes error -match glob -result {*sfdr_950.txt line 31 is not numeric}

test sfdr-post-3.16 {a cut sample line fails} -body {
    set folder [runs cut]
    rewrite [file join $folder sfdr_1050.txt] {
        lset lines 12 [lrange [lindex $lines 12] 0 1]
        return $lines
    }
    post $folder
} -returnCodes error -match glob -result {*sfdr_1050.txt line 13 has 2 fields, not 3}

test sfdr-post-3.17 {a garbled ngspice figure fails} -body {
    set folder [runs garbled_figure]
    rewrite [file join $folder sfdr_ngspice_1050.txt] {
        return [list "sfdr_db = 6.2e+0l"]
    }
    post $folder
} -returnCodes error -match glob -result {*sfdr_ngspice_1050.txt holds '6.2e+0l', not a number}

test sfdr-post-3.18 {an ngspice figure under another name fails} -body {
    set folder [runs renamed_figure]
    rewrite [file join $folder sfdr_ngspice_950.txt] {
        return [list "fundamental = 1.5e-01"]
    }
    post $folder
} -returnCodes error -match glob -result {*sfdr_ngspice_950.txt does not read 'sfdr_db = VALUE'}

test sfdr-post-3.19 {an empty ngspice figure file fails} -body {
    set folder [runs empty_figure]
    close [open [file join $folder sfdr_ngspice_950.txt] w]
    post $folder
} -returnCodes error -match glob -result {*sfdr_ngspice_950.txt holds 0 lines, not one}

test sfdr-post-3.20 {a run folder that is not given fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec python3 [file join $::root benches sfdr_post.py] --fin $::fin --fclk $::fclk \
        --samples 64 --common-modes 0.95 1.05 2>@1} output]
    array set ::env $saved
    list $code [lindex [split $output \n] 0]
} -result {1 {sfdr_post: SIGNOFF_DIR is not set}}

cleanupTests

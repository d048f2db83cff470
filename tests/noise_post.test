package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests noise_post]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

proc post {folder} {
    set command [list python3 [file join $::root benches noise_post.py] --folder $folder]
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

proc within {value expected tolerance} {
    expr {abs($value/$expected - 1) <= $tolerance ? "within" : "$value, not $expected"}
}

# one-pole spectrum: white density over the pole, 20 points a decade from
# 1 kHz to 100 GHz; its power is density^2 pole (atan(stop/pole) - atan(start/pole))
proc spectrum {path density pole {start 1e3} {stop 1e11}} {
    set lines [list " frequency         onoise_spectrum  "]
    set count [expr {int(round(20*log10($stop/$start)))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$start*pow(10, $index/20.0)}]
        set value [expr {$density/sqrt(1 + pow($frequency/$pole, 2))}]
        lappend lines [format " %.10e  %.10e " $frequency $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc power {density pole {start 1e3} {stop 1e11}} {
    expr {$density*$density*$pole*(atan($stop/$pole) - atan($start/$pole))}
}

# a folder as the deck leaves it; options override the figures and spectra
proc folder {name args} {
    set options [dict merge {track_density 1e-8 track_pole 1e8 hold_density 2e-8 hold_pole 2e8
        kelvin 398.15 held_p 0.5 held_n 0.5 gate_step 1e-3 held_step 4e-5 gate_charge 2e-16
        track_gain 0.5 hold_gain 0.8 track_ngspice {} hold_ngspice {} drop {} extra {}} $args]
    set path [file join $::work $name]
    file delete -force $path
    file mkdir $path
    spectrum [file join $path noise_track.txt] [dict get $options track_density] [dict get $options track_pole]
    spectrum [file join $path noise_hold.txt] [dict get $options hold_density] [dict get $options hold_pole]
    foreach kind {track hold} {
        if {[dict get $options ${kind}_ngspice] eq ""} {
            dict set options ${kind}_ngspice [expr {sqrt([power [dict get $options ${kind}_density] [dict get $options ${kind}_pole]])}]
        }
    }
    set lines {}
    foreach name {kelvin held_p held_n gate_step held_step gate_charge track_gain track_ngspice hold_gain hold_ngspice} {
        if {$name ni [dict get $options drop]} {
            lappend lines "$name = [dict get $options $name]"
        }
    }
    set channel [open [file join $path noise_figures.txt] w]
    puts $channel [join [concat $lines [dict get $options extra]] \n]
    close $channel
    return $path
}

# the sum by hand: 1e-8 V/rtHz over 100 MHz and 2e-8 over 200 MHz, the gate's
# 2kT/C of 200 fF through 4%, the track and gate terms through the hold gain
set track [expr {sqrt([power 1e-8 1e8])}]
set hold [expr {sqrt([power 2e-8 2e8])}]
set gate [expr {0.04*sqrt(2*1.380649e-23*398.15/200e-15)}]
set hand [expr {sqrt(0.64*($track*$track + $gate*$gate) + $hold*$hold)}]

test noise-post-1.1 {held noise from the two integrals and the gate term} -body {
    set figures [post [folder plain]]
    list [within [dict get $figures hold_noise_uv] [expr {1e6*$hand}] 1e-3] \
        [within [dict get $figures track_h_uv] [expr {1e6*$track}] 1e-3] \
        [within [dict get $figures output_uv] [expr {1e6*$hold}] 1e-3] \
        [within [dict get $figures gate_term_uv] [expr {1e6*0.8*$gate}] 1e-3] \
        [within [dict get $figures gate_cap_ff] 200 1e-6] \
        [within [dict get $figures input_noise_uv] [expr {1e6*$hand/0.4}] 1e-3]
} -result {within within within within within within}

test noise-post-1.2 {a held step of either sign counts alike} -body {
    within [dict get [post [folder negative held_step -4e-5]] gate_term_uv] [expr {1e6*0.8*$gate}] 1e-3
} -result within

# the top decade's share of a one-pole spectrum is about 1.8 pole/(pi 1e10)
# once the pole is far below 10 GHz, so a pole near 1.75 GHz puts it at 10%
proc top_share {pole} {
    set all [expr {atan(1e11/$pole) - atan(1e3/$pole)}]
    expr {(atan(1e11/$pole) - atan(1e10/$pole))/$all}
}

test noise-post-2.1 {a band whose top decade holds just under 10% passes} -body {
    set figures [post [folder under track_pole 1.7e9]]
    list [expr {[top_share 1.7e9] < 0.1}] [expr {[dict get $figures top_share_pct] < 10}]
} -result {1 1}

test noise-post-2.2 {a band whose top decade holds just over 10% fails} -body {
    list [expr {[top_share 1.8e9] > 0.1}] [catch {post [folder over track_pole 1.8e9]} message] $message
} -match glob -result {1 1 *noise_track.txt holds 10.*% of its noise power in its top decade*}

test noise-post-2.3 {the larger top-decade share is reported, in either spectrum} -body {
    set first [dict get [post [folder first track_pole 1.2e9 hold_pole 3e8]] top_share_pct]
    set second [dict get [post [folder second track_pole 3e8 hold_pole 1.2e9]] top_share_pct]
    list [within $first $second 1e-6] [within $first [expr {100*[top_share 1.2e9]}] 0.02]
} -result {within within}

test noise-post-3.1 {own integral 1.9% off ngspice's passes} -body {
    dict exists [post [folder near track_ngspice [expr {$track/1.019}]]] hold_noise_uv
} -result 1

test noise-post-3.2 {own integral 2.1% above ngspice's fails} -body {
    post [folder above track_ngspice [expr {$track/1.021}]]
} -returnCodes error -match glob -result {*the track noise integrates to *against ngspice's*}

test noise-post-3.3 {own integral 2.1% below ngspice's fails} -body {
    post [folder below hold_ngspice [expr {$hold*1.021}]]
} -returnCodes error -match glob -result {*the hold noise integrates to *against ngspice's*}

test noise-post-4.1 {a missing figures file fails} -body {
    set path [folder nofigures]
    file delete [file join $path noise_figures.txt]
    post $path
} -returnCodes error -match glob -result {*no figures file*}

test noise-post-4.2 {a missing figure fails} -body {
    post [folder nogain drop hold_gain]
} -returnCodes error -match glob -result {*has no hold_gain*}

test noise-post-4.3 {a garbled line fails} -body {
    post [folder garbled extra {{hold_gain = 0.8x}}]
} -returnCodes error -match glob -result {*is not 'name = number'*}

test noise-post-4.4 {a figure given twice fails} -body {
    post [folder twice extra {{kelvin = 300}}]
} -returnCodes error -match glob -result {*gives kelvin twice*}

test noise-post-4.5 {a missing spectrum fails} -body {
    set path [folder nospectrum]
    file delete [file join $path noise_hold.txt]
    post $path
} -returnCodes error -match glob -result {*no data file*noise_hold.txt*}

test noise-post-4.6 {a spectrum that starts above 1 kHz fails} -body {
    set path [folder late]
    spectrum [file join $path noise_track.txt] 1e-8 1e8 1.1e3
    post $path
} -returnCodes error -match glob -result {*starts at 1100 Hz, above 1000 Hz*}

test noise-post-4.7 {a spectrum that ends below 100 GHz fails} -body {
    set path [folder early]
    spectrum [file join $path noise_hold.txt] 2e-8 2e8 1e3 5e10
    post $path
} -returnCodes error -match glob -result {*ends at 5.0*e+10 Hz, below 1e+11 Hz*}

test noise-post-4.8 {a negative density fails} -body {
    post [folder negativedensity track_density -1e-8]
} -returnCodes error -match glob -result {*negative noise density*}

test noise-post-4.9 {a charge step that does not raise the gate fails} -body {
    post [folder flat gate_step 0]
} -returnCodes error -match glob -result {*moved GP by 0 V, not upwards*}

test noise-post-4.10 {a hold gain of zero fails} -body {
    post [folder nogainvalue hold_gain 0]
} -returnCodes error -match glob -result {*hold_gain is 0*}

test noise-post-4.11 {a non-finite figure fails} -body {
    post [folder infinite extra {} kelvin inf]
} -returnCodes error -match glob -result {*}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners study sizes} {
    source [file join $root lib bolsiz $library.tcl]
}
set work [file join $root build tests supply_bench]
file delete -force $work
file mkdir $work
set deck [file join $root benches supply.sp]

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

# the supply deck around the stand-in, with more lines in its tha, at tt
proc bench {name {extra {}} {cell supply_standin.spice}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set standin [read_text [file join $::root tests cases $cell]]
    set standin [string map [list ".ends" "[join $extra \n]\n.ends"] $standin]
    write_text [file join $folder cell.spice] $standin
    set lines [split [read_text $::deck] \n]
    set path [file join $folder deck.sp]
    write_text $path [join [linsert $lines 1 ".include [file join $folder cell.spice]"] \n]
    set here [pwd]
    cd $folder
    try {
        set result [::bolsiz::study::run_corner $path tt $folder $::env(PDK_ROOT) $::root]
    } finally {
        cd $here
    }
    return [lindex [dict get $result idda_ma] end]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "within" : "$value, not $expected"}
}

# the resistor's 1.2 mA and the hold-phase current over the share of the
# period under PHIH, whose ramps add one edge to its flat top
proc seconds {value} {
    set scale {n 1e-9 p 1e-12}
    regexp {^([0-9.]+)([np])$} $value -> number suffix
    expr {$number * [dict get $scale $suffix]}
}

set params [deck_params]
set tclk [seconds [dict get $params tclk]]
set duty [expr {($tclk / 2 - [seconds [dict get $params gap]]) / $tclk}]
set standin [expr {1.2 + 0.1 * 1.8 * $duty}]

test supply-1.1 {stand-in current: 1.2 mA and the hold phase at 0.48 of the period} -body {
    list [format %.2f $duty] [within [bench standin] $standin 0.001]
} -result {0.48 within}

# 1 mA pulses near the edges of the 40 to 60 ns window

test supply-1.2 {a pulse that ends 20 ps before the window is not counted} -body {
    within [bench before_start {"IW VDDA VSS pulse(0 1m 39n 1p 1p 0.98n 1)"}] $standin 0.001
} -result within

test supply-1.3 {a pulse that starts 20 ps into the window is counted} -body {
    within [bench after_start {"IW VDDA VSS pulse(0 1m 40.02n 1p 1p 0.96n 1)"}] [expr {$standin + 0.96 / 20}] 0.001
} -result within

test supply-1.4 {a pulse that ends 20 ps before the window ends is counted} -body {
    within [bench before_stop {"IW VDDA VSS pulse(0 1m 59.02n 1p 1p 0.96n 1)"}] [expr {$standin + 0.96 / 20}] 0.001
} -result within

test supply-1.5 {current into VDDA reads negative} -body {
    within [bench returned {"IW VSS VDDA 2m"}] [expr {$standin - 2}] 0.001
} -result within

test supply-1.6 {a cell file without tha stops the run} -body {
    write_text [file join $work thb.spice] [string map {".subckt tha " ".subckt thb "} [read_text [file join $root tests cases supply_standin.spice]]]
    bench notha {} ../../build/tests/supply_bench/thb.spice
} -returnCodes error -match glob -result {study: ngspice *}

# designed VDDA current from the sizes, in uA, by block: each sink unit carries
# the block's bias current over its diode units, the hold sinks only under PHIH,
# and the bias block feeds its three outputs and its own PMOS diode
proc hand {sizes duty} {
    set ibias [dict get $sizes plan ibias]
    set unit [expr {double($ibias) / [dict get $sizes inbuf bias_units]}]
    dict set terms input_tails [expr {2 * [dict get $sizes inbuf tail_units] * $unit}]
    dict set terms branch_tails [expr {2 * [dict get $sizes comp tail_units] * $unit}]
    set unit [expr {double($ibias) / [dict get $sizes sampler bias_units]}]
    dict set terms track_sinks [expr {2 * [dict get $sizes sampler track_units] * $unit}]
    dict set terms hold_sinks [expr {2 * [dict get $sizes sampler hold_units] * $unit * $duty}]
    set unit [expr {double($ibias) / [dict get $sizes outbuf bias_units]}]
    dict set terms output_sinks [expr {2 * [dict get $sizes outbuf sink_units] * $unit}]
    dict set terms bias [expr {4 * $ibias}]
    return $terms
}

proc total {terms} {
    tcl::mathop::+ {*}[dict values $terms]
}

# idda_ma of a recorded run log; a missing, garbled or doubled figure fails
proc measured {path} {
    set found [regexp -all -inline -line {^idda_ma = (\S+)$} [read_text $path]]
    if {[llength $found] != 2} {
        error "$path holds [expr {[llength $found] / 2}] idda_ma lines, not one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$path has idda_ma = $value"
    }
    return [expr {$value * 1000}]
}

# mirrors run at other drain voltages than their diodes, and the hold sink
# leaves saturation with G at its floor, so the bench reads 8% under the sum
set tolerance 0.1
proc agrees {measured terms} {
    set ratio [expr {$measured / [total $terms]}]
    expr {abs($ratio - 1) <= $::tolerance ? "agrees" : [format "ratio %.3f" $ratio]}
}

set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
set terms [hand $sizes $duty]
# run log of signoff sim signoff/tha.toml supply --schematic --corner tt at commit c4f9a73
set recorded [file join $root tests cases supply_tha_tt.txt]

test supply-2.1 {hand sum of the sizes is 3675 uA} -body {
    format %.0f [total $terms]
} -result 3675

test supply-2.2 {the bench at tt agrees with the hand sum} -body {
    agrees [measured $recorded] $terms
} -result agrees

test supply-2.3 {the bench at tt reads 3381 uA} -body {
    format %.0f [measured $recorded]
} -result 3381

test supply-2.4 {a bench that read half or twice the current would not agree} -body {
    list [agrees [expr {[measured $recorded] / 2}] $terms] [agrees [expr {[measured $recorded] * 2}] $terms]
} -result {{ratio 0.460} {ratio 1.840}}

test supply-2.5 {a circuit without the output sinks or the track sinks would not agree} -body {
    set value [measured $recorded]
    list [agrees [expr {$value - [dict get $terms output_sinks]}] $terms] \
        [agrees [expr {$value - [dict get $terms track_sinks]}] $terms]
} -result {{ratio 0.708} {ratio 0.708}}

test supply-2.6 {a hand sum without the output sinks or the input tails would not agree} -body {
    set value [measured $recorded]
    list [agrees $value [dict remove $terms output_sinks]] [agrees $value [dict remove $terms input_tails]]
} -result {{ratio 1.168} {ratio 1.614}}

test supply-3.1 {missing run log fails} -body {
    measured [file join $work no_such.log]
} -returnCodes error -match glob -result {couldn't open *}

test supply-3.2 {garbled figure fails} -body {
    set path [file join $work garbled.log]
    write_text $path [string map {"idda_ma = 3.38" "idda_ma = 3.x8"} [read_text $recorded]]
    measured $path
} -returnCodes error -match glob -result {*has idda_ma = 3.x8*}

test supply-3.3 {a log without the figure fails} -body {
    set path [file join $work nofigure.log]
    write_text $path [regsub -all -line {^idda_ma = .*$} [read_text $recorded] {}]
    measured $path
} -returnCodes error -match glob -result {*holds 0 idda_ma lines, not one}

# the deck against the plan

test supply-4.1 {deck amplitude is half the per-side swing and the bias current is the plan's} -body {
    list [expr {[dict get $params amp] == [dict get $sizes plan swing_pp] / 2.0}] \
        [expr {[string trimright [dict get $params ibias] u] == [dict get $sizes plan ibias]}]
} -result {1 1}

test supply-4.2 {the average spans four whole clock periods after eight} -body {
    list [dict get $params settle] [dict get $params periods] [regexp {start=\{settle\*tclk\} stop=\{\(settle\+periods\)\*tclk\}} [read_text $deck]]
} -result {8 4 1}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners study sizes limits spec} {
    source [file join $root lib bolsiz $library.tcl]
}
set work [file join $root build tests offset_bench]
file delete -force $work
file mkdir $work
set standin [file join $root tests cases offset_standin.spice]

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

# the stand-in with some of its parameters changed
proc cell {name values} {
    set text [read_text $::standin]
    dict for {key value} $values {
        if {![regsub -line "(\[ +\])$key=\\S+" $text "\\1$key=$value" text]} {
            error "the stand-in has no parameter $key"
        }
    }
    set path [file join $::work $name.spice]
    write_text $path $text
    return $path
}

# a deck of benches/ around a cell file, at tt; the last value of each figure
proc bench {deck name cell} {
    set folder [file join $::work $deck $name]
    file mkdir $folder
    set lines [split [read_text [file join $::root benches $deck.sp]] \n]
    set path [file join $folder deck.sp]
    write_text $path [join [linsert $lines 1 ".include $cell"] \n]
    set here [pwd]
    cd $folder
    try {
        set result [::bolsiz::study::run_corner $path tt $folder $::env(PDK_ROOT) $::root]
    } finally {
        cd $here
    }
    set figures [dict create]
    dict for {key values} $result {
        dict set figures $key [lindex $values end]
    }
    return $figures
}

proc offset {name values} {
    bench offset $name [cell $name $values]
}

proc trim {name values} {
    bench offset_trim $name [cell $name $values]
}

# the deck's own complaint in the log of a run that must fail
proc refusal {deck name values} {
    if {![catch {bench $deck $name [cell $name $values]} message]} {
        error "the run printed its figures"
    }
    if {![string match "study: ngspice failed at tt*" $message]} {
        error $message
    }
    set log [read_text [file join $::work $deck $name tt.log]]
    if {![regexp -line {^error: .*$} $log line]} {
        error "no complaint of the deck in its log"
    }
    return $line
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "within" : "$value, not $expected"}
}

# figures of both decks by hand from the stand-in

test offset-1.1 {2 mV of held output at a gain of 0.45 is 4.444 mV at the input} -body {
    set figures [offset plain {}]
    list [within [dict get $figures offset_mv] [expr {2.0 / 0.45}] 0.01] \
        [within [dict get $figures gain] 0.45 0.01] [within [dict get $figures output_mv] 2 0.01]
} -result {within within within}

test offset-1.2 {a negative held output gives a negative offset} -body {
    within [dict get [offset negative {offset_out -2m}] offset_mv] [expr {-2.0 / 0.45}] 0.01
} -result within

test offset-1.3 {3 mV at a gain of 0.8 is 3.75 mV, so the output is divided by the gain} -body {
    within [dict get [offset gain08 {gain 0.8 offset_out 3m}] offset_mv] 3.75 0.01
} -result within

test offset-1.4 {an offset ahead of the sampler is the input buffer's share} -body {
    set figures [offset buffer {offset_in 1m offset_out 0}]
    list [within [dict get $figures offset_mv] 1 0.01] [within [dict get $figures inbuf_mv] 1 0.01] \
        [expr {abs([dict get $figures sampler_mv]) < 1e-6}] [expr {abs([dict get $figures outbuf_mv]) < 1e-6}]
} -result {within within 1 1}

test offset-1.5 {an offset after the hold node is the output buffer's share} -body {
    set figures [offset output {}]
    list [expr {abs([dict get $figures inbuf_mv]) < 1e-6}] [within [dict get $figures outbuf_mv] [expr {2.0 / 0.45}] 0.01]
} -result {1 within}

# the gain and the settling must be met before a figure is printed

test offset-2.1 {an output that does not follow the input fails} -body {
    refusal offset flat {gain 0}
} -result {error: the held output does not follow the input (gain 0)}

test offset-2.2 {the flat output's run prints no offset} -body {
    regexp -line {^offset_mv} [read_text [file join $work offset flat tt.log]]
} -result 0

test offset-2.3 {an inverted output fails} -body {
    refusal offset inverted {gain -0.45}
} -match glob -result {error: the held output does not follow the input (gain -0.45*)}

test offset-2.4 {a gain just under the least of 0.1 fails} -body {
    refusal offset low_gain {gain 0.099}
} -match glob -result {error: the held output does not follow the input (gain 0.099*)}

test offset-2.5 {a gain just over the least of 0.1 is referred} -body {
    within [dict get [offset least_gain {gain 0.101}] offset_mv] [expr {2.0 / 0.101}] 0.01
} -result within

# an output ramp moves the offset by ramp tclk / gain between hold phases
proc ramp {drift_mv} {
    expr {$drift_mv * 1e-3 * 0.45 / 5e-9}
}

test offset-2.6 {an offset that moves by 0.0021 mV between the last two hold phases fails} -body {
    refusal offset drifting [list ramp [ramp 0.0021]]
} -match glob -result {error: the offset moved by 0.002* mV between the last two hold phases}

test offset-2.7 {an offset that moves by 0.0019 mV is printed with its drift} -body {
    within [dict get [offset settled [list ramp [ramp 0.0019]]] drift_mv] 0.0019 0.01
} -result within

test offset-3.1 {a cell file without tha stops the run} -body {
    set path [file join $work thb.spice]
    write_text $path [string map {".subckt tha " ".subckt thb "} [read_text $standin]]
    bench offset notha $path
} -returnCodes error -match glob -result {study: ngspice *}

test offset-3.2 {a stand-in parameter that does not exist is refused} -body {
    cell misspelt {gian 0.5}
} -returnCodes error -result {the stand-in has no parameter gian}

# trim

set shift [expr {0.1 * 20e-6 * 10e3}]

test trim-1.1 {20 mV of shift on each output at a gain of 0.45 is 44.44 mV at the input, both positive} -body {
    set figures [trim plain {}]
    set hand [expr {1e3 * $shift / 0.45}]
    list [within [dict get $figures trim_p_mv] $hand 0.01] [within [dict get $figures trim_n_mv] $hand 0.01] \
        [within [dict get $figures range_mv] $hand 0.01] [within [dict get $figures gain] 0.45 0.01]
} -result {within within within within}

test trim-1.2 {a trim pin that raises its own output reads negative} -body {
    set figures [trim raising {sense_n -0.1}]
    list [within [dict get $figures trim_n_mv] [expr {-1e3 * $shift / 0.45}] 0.01] \
        [within [dict get $figures trim_p_mv] [expr {1e3 * $shift / 0.45}] 0.01]
} -result {within within}

test trim-1.3 {a swapped P trim device reads negative and so does the range} -body {
    set figures [trim swapped_p {swap_p 1}]
    list [within [dict get $figures trim_p_mv] [expr {-1e3 * $shift / 0.45}] 0.01] \
        [within [dict get $figures range_mv] [expr {-1e3 * $shift / 0.45}] 0.01]
} -result {within within}

test trim-1.4 {a swapped N trim device reads negative} -body {
    within [dict get [trim swapped_n {swap_n 1}] trim_n_mv] [expr {-1e3 * $shift / 0.45}] 0.01
} -result within

test trim-1.5 {the range is the smaller shift when N is smaller} -body {
    within [dict get [trim smaller_n {sense_n 0.08}] range_mv] [expr {1e3 * 0.08 * 0.2 / 0.45}] 0.01
} -result within

test trim-1.6 {the range is the smaller shift when P is smaller} -body {
    within [dict get [trim smaller_p {sense_p 0.08}] range_mv] [expr {1e3 * 0.08 * 0.2 / 0.45}] 0.01
} -result within

test trim-1.7 {an output that does not follow the input fails} -body {
    refusal offset_trim flat {gain 0}
} -result {error: the held output does not follow the input (gain 0)}

# a gain that rises by creep a second moves each trim figure between the
# last two hold phases; creep for a given move, by bisection
proc creep {drift_mv} {
    set last 30.1e-9
    set before 25.1e-9
    set low 0.0
    set high 1e6
    for {set step 0} {$step < 100} {incr step} {
        set creep [expr {($low + $high) / 2}]
        set move [expr {1e3 * $::shift * (1 / (0.45 * (1 + $creep * $before)) - 1 / (0.45 * (1 + $creep * $last)))}]
        if {$move > $drift_mv} {
            set high $creep
        } else {
            set low $creep
        }
    }
    return $creep
}

test trim-1.8 {trim figures that move by 0.0105 mV with the gain of the hold phase before fail} -body {
    refusal offset_trim creeping [list creep [creep 0.0105]]
} -match glob -result {error: a trim figure moved by 0.010* mV with the gain of the hold phase before the last}

test trim-1.9 {trim figures that move by 0.0095 mV are printed} -body {
    within [dict get [trim creeping_less [list creep [creep 0.0095]]] drift_mv] 0.0095 0.02
} -result within

test trim-1.10 {a cell file without tha stops the run} -body {
    bench offset_trim notha [file join $work thb.spice]
} -returnCodes error -match glob -result {study: ngspice *}

# the row offset_trim against its bound

set limits [::bolsiz::limits::load [file join $root signoff tha.toml]]
set locked [::bolsiz::limits::load [file join $root signoff tha.limits.toml]]
set spec [::bolsiz::spec::load [file join $root specs tha.tcl] $root]

proc meets {figures} {
    expr {[dict get $figures range_mv] >= [::bolsiz::limits::bound $::limits offset_trim min] ? "met" : "missed"}
}

test trim-2.1 {the bound is trim_range times the offset limit} -body {
    set range [::bolsiz::spec::lookup $spec {design trim_range}]
    set limit [::bolsiz::limits::bound $locked offset max]
    expr {[::bolsiz::limits::bound $limits offset_trim min] == $range * $limit}
} -result 1

test trim-2.2 {the row judges the range of the trim bench} -body {
    set row [::bolsiz::limits::row $limits offset_trim]
    list [dict get $row figure] [dict get $row unit] [dict get $row cell] [dict exists $row max]
} -result {offset_trim.range_mv mV tha 0}

# sense for an input-referred range at the stand-in's gain
proc sense {range_mv} {
    expr {$range_mv * 1e-3 * 0.45 / 0.2}
}

test trim-2.3 {a range of 29.9 mV misses the row} -body {
    meets [trim short [list sense_p [sense 29.9] sense_n [sense 35]]]
} -result missed

test trim-2.4 {a range of 30.1 mV meets the row} -body {
    meets [trim long [list sense_p [sense 35] sense_n [sense 30.1]]]
} -result met

test trim-2.5 {a swapped device misses the row} -body {
    meets [trim swapped_row {swap_n 1}]
} -result missed

test trim-2.6 {a limits file without the row fails} -body {
    ::bolsiz::limits::bound [::bolsiz::limits::parse "\[\[spec\]\]\nname = \"offset\"\nmax = 10\n"] offset_trim min
} -returnCodes error -result {limits: no row offset_trim}

# the decks against the specification and the plan

proc deck_params {deck} {
    set params [dict create]
    foreach line [split [read_text [file join $::root benches $deck.sp]] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set params $name $value
        }
    }
    return $params
}

test decks-1.1 {both decks take the input common mode of the specification} -body {
    set common [::bolsiz::spec::lookup $spec {input common_mode}]
    list [expr {[dict get [deck_params offset] cm] == $common}] [expr {[dict get [deck_params offset_trim] cm] == $common}]
} -result {1 1}

test decks-1.2 {the trim current and the bias current are the plan's} -body {
    set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
    set params [deck_params offset_trim]
    list [expr {[string trimright [dict get $params itrim] u] == [dict get $sizes plan ibias]}] \
        [expr {[string trimright [dict get $params ibias] u] == [dict get $sizes plan ibias]}]
} -result {1 1}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]

set work [file join $root build tests bias_bench]
file delete -force $work
file mkdir $work
set deck [file join $root benches bias.sp]

proc post {folder args} {
    set command [list python3 [file join $::root benches bias_post.py] --ibias 20e-6 --folder $folder {*}$args]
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

# one run as the deck writes it, every 10 ns over 6 us: VDDA ramps to 1.2 V
# over 1 us, the reference is on from the start or from on_us, and each
# output rises as final * (1 - exp(-t / tau)) from the later of the two;
# an output's step moves it by step_pct from the end value until step_us
proc record {path options} {
    set defaults {on_us 0 tau_us 0.1 inbuf 20e-6 sampler 20e-6 outbuf 20e-6 drift_pct 0
        step_output {} step_pct 0 step_us 0 reference 20e-6 supply 1.2}
    set option [dict merge $defaults $options]
    set lines [list "time v(vdda) i(vmb) i(vmi) i(vms) i(vmo)"]
    set since [expr {max(1.0, [dict get $option on_us])}]
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {$k * 0.01}]
        set vdda [expr {[dict get $option supply] * min($t, 1.0)}]
        set reference [expr {$t >= [dict get $option on_us] ? [dict get $option reference] : 0.0}]
        set row [list [format %.6e [expr {$t * 1e-6}]] [format %.9e $vdda] [format %.9e $reference]]
        foreach name {inbuf sampler outbuf} {
            set final [dict get $option $name]
            if {$t < $since} {
                set value 0.0
            } else {
                set value [expr {$final * (1 - exp(-($t - $since) / [dict get $option tau_us]))}]
            }
            if {$name eq [dict get $option step_output] && $t >= $since && $t < [dict get $option step_us]} {
                set value [expr {$final * (1 + [dict get $option step_pct] / 100.0)}]
            }
            set value [expr {$value * (1 + [dict get $option drift_pct] / 100.0 * max(0, $t - 5.4) / 0.6)}]
            lappend row [format %.9e $value]
        }
        lappend lines [join $row " "]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc runs {name {early {}} {late {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    record [file join $folder bias_early.txt] $early
    record [file join $folder bias_late.txt] [dict merge {on_us 2} $late]
    return $folder
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "within" : "$value, not $expected"}
}

proc refused {folder pattern} {
    if {![catch {post $folder} output]} {
        return "passed: $output"
    }
    return [expr {[string match $pattern $output] ? "fails" : $output}]
}

proc deck_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck_params {path} {
    set params [dict create]
    foreach line [split [deck_text $path] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set params $name $value
        }
    }
    return $params
}

# hand values

test bias-1.1 {a first-order rise enters the 1% band after tau ln(100)} -body {
    set figures [post [runs hand {tau_us 0.2} {tau_us 0.05}]]
    within [dict get $figures start_early_us] [expr {0.2 * log(100)}] 0.002
} -result within

test bias-1.2 {the late run counts from the reference turning on, not from the ramp} -body {
    set figures [post [runs late_count {tau_us 0.05} {tau_us 0.1 on_us 3}]]
    within [dict get $figures start_late_us] [expr {0.1 * log(100)}] 0.002
} -result within

test bias-1.3 {an output at 19 uA is 5% off, read as a magnitude} -body {
    set figures [post [runs low {outbuf 19e-6} {outbuf 19e-6}]]
    list [within [dict get $figures error_pct] 5.0 1e-6] [within [dict get $figures error_outbuf_early_pct] -5.0 1e-6] \
        [within [dict get $figures i_outbuf_late_ua] 19.0 1e-6]
} -result {within within within}

test bias-1.4 {an output that steps to its end value settles within one sample} -body {
    set folder [runs flat {tau_us 1e-6} {tau_us 1e-6}]
    within [dict get [post $folder] start_us] 0 0.011
} -result within

# the limits of the script

test bias-2.1 {an output held just past 1% off until 2.5 us counts as unsettled there} -body {
    set figures [post [runs band_out {tau_us 1e-6 step_output sampler step_pct 1.01 step_us 2.5} {tau_us 1e-6}]]
    within [dict get $figures start_early_us] 1.5 0.011
} -result within

test bias-2.2 {the same output just inside 1% is settled from the start} -body {
    set figures [post [runs band_in {tau_us 1e-6 step_output sampler step_pct 0.99 step_us 2.5} {tau_us 1e-6}]]
    within [dict get $figures start_early_us] 0 0.011
} -result within

test bias-2.3 {a drift just past 0.1% over the last tenth fails} -body {
    refused [runs drift_out {drift_pct 0.11}] {*has not settled*}
} -result fails

test bias-2.4 {a drift just inside 0.1% passes} -body {
    dict exists [post [runs drift_in {drift_pct 0.09}]] start_us
} -result 1

test bias-2.5 {a reference just past 0.1% off 20 uA fails} -body {
    refused [runs reference_off {reference 20.021e-6}] {*the reference*not 2e-05 A*}
} -result fails

# the worst pick, in both orders

test bias-3.1 {the larger error is taken, high output first} -body {
    set figures [post [runs worst_high {inbuf 21.2e-6 outbuf 19.5e-6} {inbuf 21.2e-6 outbuf 19.5e-6}]]
    within [dict get $figures error_pct] 6.0 1e-6
} -result within

test bias-3.2 {the larger error is taken, low output first} -body {
    set figures [post [runs worst_low {inbuf 20.5e-6 outbuf 18.6e-6} {inbuf 20.5e-6 outbuf 18.6e-6}]]
    within [dict get $figures error_pct] 7.0 1e-6
} -result within

test bias-3.3 {the slower order sets start_us, late slower} -body {
    set figures [post [runs slow_late {tau_us 0.05} {tau_us 0.15}]]
    within [dict get $figures start_us] [expr {0.15 * log(100)}] 0.002
} -result within

test bias-3.4 {the slower order sets start_us, early slower} -body {
    set figures [post [runs slow_early {tau_us 0.15} {tau_us 0.05}]]
    within [dict get $figures start_us] [expr {0.15 * log(100)}] 0.002
} -result within

test bias-3.5 {the larger error of either run is taken} -body {
    set figures [post [runs worst_run {sampler 20.4e-6} {sampler 18.8e-6}]]
    within [dict get $figures error_pct] 6.0 1e-6
} -result within

# missing and garbled data

test bias-4.1 {a missing run fails} -body {
    set folder [runs one_run]
    file delete [file join $folder bias_late.txt]
    refused $folder {*no data file*bias_late.txt*}
} -result fails

test bias-4.2 {a garbled record fails} -body {
    set folder [runs garbled]
    file copy -force [file join $root tests cases bias_garbled.txt] [file join $folder bias_early.txt]
    refused $folder {*is not numeric*}
} -result fails

test bias-4.3 {a record without the reference column fails} -body {
    set folder [runs no_column]
    set path [file join $folder bias_early.txt]
    set text [deck_text $path]
    set channel [open $path w]
    puts -nonewline $channel [string map {i(vmb) i(vmx)} $text]
    close $channel
    refused $folder {*has no column i(vmb)*}
} -result fails

test bias-4.4 {a supply that never ramps fails} -body {
    refused [runs no_supply {supply 0}] {*v(vdda)*not above zero*}
} -result fails

test bias-4.5 {an output that stays at zero fails} -body {
    refused [runs dead {outbuf 0}] {*outbuf output*not above zero*}
} -result fails

test bias-4.6 {a run without SIGNOFF_DIR or a folder fails} -body {
    set status [catch {exec env -u SIGNOFF_DIR python3 [file join $root benches bias_post.py] --ibias 20e-6 2>@1} output]
    list $status [string match *SIGNOFF_DIR* $output]
} -result {1 1}

# the deck against the sizes

set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
set params [deck_params $deck]

test bias-5.1 {each load diode is its block's bias diode} -body {
    set wrong {}
    foreach prefix {inbuf sampler outbuf} unit {{inbuf tail} {sampler sink} {outbuf sink}} units {{inbuf bias_units} {sampler bias_units} {outbuf bias_units}} {
        foreach key {w l} {
            if {[dict get $params $prefix$key] != [::bolsiz::sizes::get $sizes {*}$unit $key]} {
                lappend wrong $prefix$key
            }
        }
        if {[dict get $params ${prefix}m] != [::bolsiz::sizes::get $sizes {*}$units]} {
            lappend wrong ${prefix}m
        }
    }
    set wrong
} -result {}

test bias-5.2 {the deck's reference is the plan's, and the post script's too} -body {
    set signoff [deck_text [file join $root signoff tha.toml]]
    regexp {bias_post.py --ibias (\S+)"} $signoff -> posted
    list [expr {[string trimright [dict get $params ibias] u] == [dict get $sizes plan ibias]}] \
        [expr {abs($posted - [dict get $sizes plan ibias] * 1e-6) < 1e-12}]
} -result {1 1}

test bias-5.3 {the deck connects the cell in its schematic port order} -body {
    set folder [file join $work netlist]
    file mkdir $folder [file join $::env(HOME) .xschem]
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl {set lvs_netlist 1; set top_subckt 1; set undo_type memory} \
        -o $folder -N tha_bias.spice [file join $root xschem tha_bias.sch] >& [file join $folder tha_bias.log]
    regexp -line {^\.subckt tha_bias (.*)$} [deck_text [file join $folder tha_bias.spice]] -> ports
    regexp -line {^XDUT (.*) tha_bias$} [deck_text $deck] -> nodes
    expr {[string tolower $ports] eq [string tolower $nodes]}
} -result 1

cleanupTests

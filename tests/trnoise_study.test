package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
set work [file join $root build tests trnoise_study]
file delete -force $work
file mkdir $work
set script [file join $root benches study trnoise.py]
set deck [file join $root benches study trnoise.sp]

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc helper {folder args} {
    if {[catch {exec python3 $::script --folder $folder {*}$args 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return -code error $output
    }
    return $output
}

# a few lines of Python against the helper's own functions
proc python {code} {
    set prelude "import sys\nsys.path.insert(0, '[file join $::root benches study]')\nimport trnoise\n"
    exec python3 -c "$prelude$code" 2>@1
}

proc within {value expected tolerance} {
    expr {abs($value/$expected - 1) <= $tolerance ? "within" : "$value, not $expected"}
}

# the lines ngspice prints for each device: a MOSFET's element with its
# channel and flicker parts, or a resistor's body and head
proc device_lines {prefix device value flicker} {
    if {[string match *.xr* $device]} {
        set lines {}
        foreach part {rbody rhead} {
            set element "${prefix}_r.$device.$part"
            lappend lines "$element = [expr {$value/sqrt(2)}]" "${element}_thermal = [expr {$value/sqrt(2)}]" \
                "${element}_1overf = 0"
        }
        return $lines
    }
    set element "$prefix.m.$device.msky130_fd_pr__nfet_01v8"
    return [list "$element = $value" "$element.id = [expr {sqrt($value*$value - $flicker*$flicker)}]" \
        "$element.1overf = $flicker" "$element.rd = 0"]
}

# devices as {device value flicker}; the total is their sum unless given
proc noise_file {path prefix devices {total {}}} {
    set lines {}
    set power 0.0
    foreach {device value flicker} $devices {
        lappend lines {*}[device_lines $prefix $device $value $flicker]
        set power [expr {$power + $value*$value}]
    }
    if {$total eq ""} {
        set total [expr {sqrt($power)}]
    }
    set name [expr {$prefix eq "onoise_total" ? "onoise_total" : "onoise_spectrum"}]
    write_lines $path [linsert $lines 0 "inoise_total = 1" "$name = $total"]
}

# output density of a device at a spot: white density S through the transfer
# z, and flicker f
proc spot {density transfer {flicker 0}} {
    list [expr {sqrt($density*$transfer*$transfer + $flicker*$flicker)}] $flicker
}

# a folder as the deck leaves it before the size step: in track the sinks and
# the tail carry 50%, 30% and 15% of 1e-8 V^2 and a resistor 5%, in hold the
# output sink carries 92% and the follower 8%; powers in V^2, flicker in V
proc folder {name args} {
    set options [dict merge {
        track {xdut.xsampler.xmsp 0.5e-8 1e-5 xdut.xsampler.xmsn 0.3e-8 0 xdut.xinbuf.xmt1 0.15e-8 0 xdut.xinbuf.xr1a[0].x0 0.05e-8 0}
        hold {xdut.xoutbuf.xmsp 0.92e-8 0 xdut.xoutbuf.xmfp 0.08e-8 0}
        track_total {} hold_total {}
        densities {sampler_msp 1e-22 sampler_msn 2e-22 inbuf_mt1 4e-22 outbuf_msp 3e-22 outbuf_mfp 1e-22}
        transfers {sampler_msp {200 100} sampler_msn {100 50} inbuf_mt1 {50 20} outbuf_msp {300 250} outbuf_mfp {100 90}}
        hold_transfers {}
        low_flicker 1e-9 hold_gain 0.8
    } $args]
    set path [file join $::work $name]
    file delete -force $path
    file mkdir $path
    foreach {key value} {track track hold hold} {
        set devices {}
        foreach {device power flicker} [dict get $options $key] {
            lappend devices $device [expr {sqrt($power)}] $flicker
        }
        noise_file [file join $path trnoise_${key}_summary.txt] onoise_total $devices [dict get $options ${key}_total]
    }
    write_lines [file join $path trnoise_hold_gain.txt] [list "hold_gain = [dict get $options hold_gain]"]
    foreach mode {track hold} {
        set transfers [dict get $options transfers]
        if {$mode eq "hold" && [dict get $options hold_transfers] ne ""} {
            set transfers [dict get $options hold_transfers]
        }
        set lines {}
        foreach {source pair} $transfers {
            lappend lines "$source [lindex $pair 0] [lindex $pair 1]"
        }
        write_lines [file join $path trnoise_${mode}_transfers.txt] $lines
        foreach {spot index flicker} [list low 0 [dict get $options low_flicker] high 1 0] {
            set devices {}
            dict for {source density} [dict get $options densities] {
                if {![dict exists $transfers $source]} continue
                regexp {^([a-z0-9]+)_([a-z0-9]+)$} $source -> block device
                set transfer [lindex [dict get $transfers $source] $index]
                lappend devices xdut.x$block.x$device {*}[spot $density $transfer $flicker]
            }
            noise_file [file join $path trnoise_${mode}_$spot.txt] onoise $devices
        }
    }
    return $path
}

proc amplitudes {path} {
    set values [dict create]
    set names {}
    set section ""
    foreach line [split [read_text [file join $path trnoise_amplitudes.raw]] \n] {
        if {[regexp {^\t\d+\ta_(\w+)\tnotype$} $line -> name]} {
            lappend names $name
        } elseif {$line eq "Values:"} {
            set section values
        } elseif {$section eq "values" && [regexp {^(?: 0)?\t(\S+)$} $line -> value]} {
            dict set values [lindex $names [dict size $values]] $value
        }
    }
    return $values
}

# source sizing

test trnoise-1.1 {a known density gives the amplitude sqrt(S/(2 step))} -body {
    within [python {print(trnoise.amplitude(2e-22, 10e-12))}] [expr {sqrt(1e-11)}] 1e-12
} -result within

test trnoise-1.2 {a negative density has no amplitude} -body {
    python {
try:
    trnoise.amplitude(-1e-22, 10e-12)
except trnoise.StudyError as error:
    print(error)
}
} -match glob -result {no amplitude for a density of -1e-22*}

test trnoise-1.3 {the sized folder: each picked source's amplitude, the unpicked at zero} -body {
    set path [folder plain]
    helper $path size --step 10e-12
    set values [amplitudes $path]
    list [within [dict get $values sampler_msp] [expr {sqrt(1e-22/2e-11)}] 1e-6] \
        [within [dict get $values sampler_msn] [expr {sqrt(2e-22/2e-11)}] 1e-6] \
        [within [dict get $values inbuf_mt1] [expr {sqrt(4e-22/2e-11)}] 1e-6] \
        [within [dict get $values outbuf_msp] [expr {sqrt(3e-22/2e-11)}] 1e-6] \
        [dict get $values outbuf_mfp]
} -result {within within within within 0.0000000000e+00}

test trnoise-1.4 {the bench's sum over the picked devices, with and without their flicker} -body {
    set values [figures [helper [folder sum] size --step 10e-12]]
    set held [expr {1e6*sqrt(0.64*0.95e-8 + 0.92e-8)}]
    set white [expr {1e6*sqrt(0.64*(0.95e-8 - 1e-10) + 0.92e-8)}]
    list [within [dict get $values bench_held_uv] $held 1e-5] [within [dict get $values bench_white_uv] $white 1e-5] \
        [within [dict get $values track_share_pct] 95 1e-5] [within [dict get $values hold_share_pct] 92 1e-5] \
        [within [dict get $values track_total_uv] 100 1e-5]
} -result {within within within within within}

test trnoise-1.5 {a picked device without a source in the deck fails} -body {
    helper [folder unsourced transfers {sampler_msp {200 100} sampler_msn {100 50} outbuf_msp {300 250}} \
        densities {sampler_msp 1e-22 sampler_msn 2e-22 outbuf_msp 3e-22}] size --step 10e-12
} -returnCodes error -match glob -result {*no source on xdut.xinbuf.xmt1 in the deck, which the track noise needs*}

test trnoise-1.6 {track and hold transfers that name different sources fail} -body {
    helper [folder mismatched hold_transfers {sampler_msp {200 100} sampler_msn {100 50} outbuf_msp {300 250}}] \
        size --step 10e-12
} -returnCodes error -match glob -result {*name different sources*}

test trnoise-1.7 {a source name that is not BLOCK_DEVICE fails} -body {
    python {
try:
    trnoise.instance("samplermsp")
except trnoise.StudyError as error:
    print(error)
}
} -result {source samplermsp is not named BLOCK_DEVICE}

# white density at the two spots

proc white {low high} {
    python "
try:
    print(trnoise.white_density('d', ($low, 0.0), ($high, 0.0), (1.0, 1.0)))
except trnoise.StudyError as error:
    print(error)
"
}

test trnoise-2.1 {densities 4.9% apart at the two spots pass} -body {
    white 1.049e-22 1e-22
} -result 1e-22

test trnoise-2.2 {densities 5.1% apart at the two spots fail, either one the larger} -body {
    list [white 1.051e-22 1e-22] [white 1e-22 1.054e-22]
} -match glob -result {{d has 1.051e-22 A^2/Hz at 100 MHz and 1e-22 A^2/Hz at 1 GHz, not a white density} {d has 1e-22 *not a white density}}

test trnoise-2.3 {the flicker part is taken off before the density is compared} -body {
    within [python {print(trnoise.white_density('d', (5e-18, 1e-18), (1e-18, 0.0), (200.0, 100.0)))}] 1e-22 1e-12
} -result within

test trnoise-2.4 {a device without transfer fails} -body {
    python {
try:
    trnoise.white_density('d', (1e-18, 0.0), (1e-18, 0.0), (0.0, 1.0))
except trnoise.StudyError as error:
    print(error)
}
} -result {d has no transfer to the output}

# picking the devices

proc pick {devices} {
    python "
try:
    picked, share = trnoise.pick(1.0, {name: (power, 0.0) for name, power in {$devices}.items()})
    print(' '.join(picked), round(share, 6))
except trnoise.StudyError as error:
    print(error)
"
}

test trnoise-3.1 {devices that reach 89.99% take one more} -body {
    pick {'a': 0.5, 'b': 0.3999, 'c': 0.06, 'd': 0.04}
} -result {a b c 0.9599}

test trnoise-3.2 {devices that reach 90.01% stop there} -body {
    pick {'a': 0.5, 'b': 0.4001, 'c': 0.06, 'd': 0.0399}
} -result {a b 0.9001}

test trnoise-3.3 {the pick does not depend on the order of the summary} -body {
    list [pick {'a': 0.6, 'b': 0.31, 'c': 0.09}] [pick {'c': 0.09, 'b': 0.31, 'a': 0.6}]
} -result {{a b 0.91} {a b 0.91}}

test trnoise-3.4 {a device 0.09% below the last one picked joins it, in either order} -body {
    list [pick {'a': 0.45, 'b': 0.4, 'c': 0.0752, 'd': 0.07513232}] [pick {'d': 0.07513232, 'c': 0.0752, 'b': 0.4, 'a': 0.45}]
} -result {{a b c d 1.000332} {a b c d 1.000332}}

test trnoise-3.5 {a device 0.11% below the last one picked does not join it} -body {
    pick {'a': 0.45, 'b': 0.4, 'c': 0.0752, 'd': 0.07511728}
} -result {a b c 0.9252}

test trnoise-3.6 {the halves of a pair that crosses the share are picked together} -body {
    pick {'a': 0.5, 'b': 0.2, 'c': 0.15, 'd': 0.15}
} -result {a b c d 1.0}

test trnoise-3.7 {devices that carry less than 90% in all fail} -body {
    pick {'a': 0.5, 'b': 0.3}
} -result {all devices carry 80.0% of the noise power, less than 90%}

# summary files

test trnoise-4.1 {a missing summary fails} -body {
    set path [folder nosummary]
    file delete [file join $path trnoise_hold_summary.txt]
    helper $path size --step 10e-12
} -returnCodes error -match glob -result {*no file *trnoise_hold_summary.txt*}

test trnoise-4.2 {a garbled summary line fails} -body {
    set path [folder garbled]
    set channel [open [file join $path trnoise_track_summary.txt] a]
    puts $channel "onoise_total.m.xdut.xsampler.xmsp 3e-5"
    close $channel
    helper $path size --step 10e-12
} -returnCodes error -match glob -result {*trnoise_track_summary.txt line * is not 'name = number'*}

test trnoise-4.3 {a summary without its total fails} -body {
    set path [folder nototal]
    set text [read_text [file join $path trnoise_hold_summary.txt]]
    regsub -line {^onoise_total = .*$} $text {} text
    write_lines [file join $path trnoise_hold_summary.txt] [list $text]
    helper $path size --step 10e-12
} -returnCodes error -match glob -result {*trnoise_hold_summary.txt has no onoise_total*}

test trnoise-4.4 {devices that add up to 0.9% below the total pass} -body {
    dict exists [figures [helper [folder nearsum track_total [expr {1e-4*sqrt(1.009)}]] size --step 10e-12]] bench_held_uv
} -result 1

test trnoise-4.5 {devices that add up to 1.1% below or above the total fail} -body {
    list [catch {helper [folder below track_total [expr {1e-4*sqrt(1.011)}]] size --step 10e-12} message] \
        [string match {*add up to 0.0001 V, not its total of 0.0001005*} $message] \
        [catch {helper [folder above hold_total [expr {1e-4*sqrt(0.989)}]] size --step 10e-12} message] \
        [string match {*trnoise_hold_summary.txt add up to*} $message]
} -result {1 1 1 1}

test trnoise-4.6 {a garbled transfer line fails} -body {
    set path [folder badtransfer]
    set channel [open [file join $path trnoise_hold_transfers.txt] a]
    puts $channel "outbuf_mfn 12"
    close $channel
    helper $path size --step 10e-12
} -returnCodes error -match glob -result {*trnoise_hold_transfers.txt line 6 is not 'source low high'*}

test trnoise-4.7 {an empty density file fails} -body {
    set path [folder emptyspot]
    write_lines [file join $path trnoise_track_high.txt] {}
    helper $path size --step 10e-12
} -returnCodes error -match glob -result {*trnoise_track_high.txt is empty*}

# held samples

# H at the end of track alternates as +-a, the end of the gap adds b in the
# pattern + + - -, and the hold phase scales H by 1.05; with a = b and a count
# that is a multiple of four the output's deviation is 0.84 sqrt(2) a sqrt(n/(n-1))
proc samples {path run count deviation {scale 1.0}} {
    set amplitude [expr {$scale*$deviation/(0.84*sqrt(2.0))*sqrt(($count - 1.0)/$count)}]
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        set track [expr {($index % 2 ? -1 : 1)*$amplitude}]
        set gap [expr {$track + ($index % 4 < 2 ? 1 : -1)*$amplitude}]
        set hold [expr {1.05*$gap}]
        lappend lines [format "%.6e %.10e %.10e %.10e %.10e" [expr {($index + 6)*5e-9 - 50e-12}] \
            [expr {0.8*$hold}] $hold $track $gap]
    }
    write_lines [file join $path trnoise_samples_$run.txt] $lines
}

proc expected {path {held 100}} {
    write_lines [file join $path trnoise_expected.txt] \
        [list "hold_gain = 0.8" "bench_held_uv = $held" "bench_white_uv = $held"]
}

proc held_folder {name count deviation} {
    set path [file join $::work $name]
    file delete -force $path
    file mkdir $path
    expected $path
    samples $path coarse $count $deviation
    return $path
}

test trnoise-5.1 {deviation, its error over n samples, and H at the three instants} -body {
    set values [figures [helper [held_folder held 20 100e-6] held --run coarse]]
    set track [expr {100/(0.84*sqrt(2))}]
    list [within [dict get $values coarse_held_uv] 100 1e-6] \
        [within [dict get $values coarse_error_uv] [expr {100/sqrt(38)}] 1e-5] \
        [within [dict get $values coarse_h_uv] 125 1e-5] [within [dict get $values coarse_h_track_uv] $track 1e-5] \
        [within [dict get $values coarse_h_gap_uv] [expr {125/1.05}] 1e-5] \
        [within [dict get $values coarse_gap_slope] 1 1e-5] [within [dict get $values coarse_gap_added_uv] $track 1e-5] \
        [within [dict get $values coarse_hold_slope] 1.05 1e-5] [expr {abs([dict get $values coarse_hold_added_uv]) < 1e-3}] \
        [expr {abs([dict get $values coarse_residual_uv]) < 1e-3}] [dict get $values coarse_samples]
} -result {within within within within within within within within 1 1 20}

test trnoise-5.2 {a ratio of 1.19 or 0.81 is within 20%} -body {
    list [string match {*ratio 1.190, within 20%} [helper [held_folder high 20 119e-6] held --run coarse]] \
        [string match {*ratio 0.810, within 20%} [helper [held_folder low 20 81e-6] held --run coarse]]
} -result {1 1}

test trnoise-5.3 {a ratio of 1.21 or 0.79 is outside 20%} -body {
    list [string match {*ratio 1.210, outside 20%} [helper [held_folder higher 20 121e-6] held --run coarse]] \
        [string match {*ratio 0.790, outside 20%} [helper [held_folder lower 20 79e-6] held --run coarse]]
} -result {1 1}

test trnoise-5.4 {19 samples are too few} -body {
    helper [held_folder few 19 100e-6] held --run coarse
} -returnCodes error -match glob -result {*holds 19 samples, fewer than 20*}

test trnoise-5.5 {a garbled sample line fails} -body {
    set path [held_folder garbledsample 20 100e-6]
    set channel [open [file join $path trnoise_samples_coarse.txt] a]
    puts $channel "1e-7 2e-4 nan 1e-4 1e-4"
    close $channel
    helper $path held --run coarse
} -returnCodes error -match glob -result {*line 21 is not 'time output hold track gap'*}

test trnoise-5.6 {a missing sample file fails} -body {
    helper [held_folder nosamples 20 100e-6] held --run fine
} -returnCodes error -match glob -result {*no file *trnoise_samples_fine.txt*}

test trnoise-5.7 {sample times that do not rise fail} -body {
    set path [held_folder unordered 20 100e-6]
    set lines [split [string trim [read_text [file join $path trnoise_samples_coarse.txt]]] \n]
    write_lines [file join $path trnoise_samples_coarse.txt] [linsert [lrange $lines 1 end] 5 [lindex $lines 0]]
    helper $path held --run coarse
} -returnCodes error -match glob -result {*has a sample time that does not rise*}

test trnoise-5.8 {expected figures without the bench's sum fail} -body {
    set path [held_folder noexpected 20 100e-6]
    write_lines [file join $path trnoise_expected.txt] {{hold_gain = 0.8}}
    helper $path held --run coarse
} -returnCodes error -match glob -result {*has no positive bench_held_uv*}

# the halved step

proc steps_folder {name scale} {
    set path [held_folder $name 20 100e-6]
    samples $path fine 20 100e-6 $scale
    return $path
}

test trnoise-6.1 {a move of 0.16 of the deviation, under the error of 1/sqrt(38), passes either way} -body {
    list [within [dict get [figures [helper [steps_folder up 1.16] steps]] step_move_uv] 16 1e-6] \
        [within [dict get [figures [helper [steps_folder down 0.84] steps]] step_move_uv] -16 1e-6]
} -result {within within}

test trnoise-6.2 {a move of 0.17 of the deviation fails, either way} -body {
    list [catch {helper [steps_folder over 1.17] steps} message] \
        [string match {*halving the step moves the held noise by 17.00 uV, not less than its statistical error of 16.22 uV*} $message] \
        [catch {helper [steps_folder under 0.83] steps} message] [string match {*by -17.00 uV*} $message]
} -result {1 1 1 1}

test trnoise-6.3 {a shorter halved run is set against the first samples, the error against them all} -body {
    set path [held_folder longer 40 100e-6]
    samples $path fine 20 100e-6 1.05
    set values [figures [helper $path steps]]
    set first [expr {100*sqrt(39/40.0)*sqrt(20/19.0)}]
    list [within [dict get $values step_move_uv] [expr {105 - $first}] 1e-5] \
        [within [dict get $values step_result_error_uv] [expr {100/sqrt(78)}] 1e-5]
} -result {within within}

test trnoise-6.4 {a halved run whose sample times are not the first of the chosen step's fails} -body {
    set path [steps_folder shifted 1.0]
    set lines [split [string trim [read_text [file join $path trnoise_samples_fine.txt]]] \n]
    write_lines [file join $path trnoise_samples_fine.txt] [lreplace $lines end end "1e-6 0 0 0 0"]
    helper $path steps
} -returnCodes error -match glob -result {*sample times are not the first of the coarse run's*}

test trnoise-6.5 {a halved run longer than the chosen step's fails} -body {
    set path [held_folder short 20 100e-6]
    samples $path fine 22 100e-6
    helper $path steps
} -returnCodes error -match glob -result {*sample times are not the first of the coarse run's*}

# the deck against the netlist and the sizes

proc netlist {cell} {
    set folder [file join $::work netlist]
    file mkdir $folder [file join $::env(HOME) .xschem]
    exec xschem -n -s -q -x --rcfile [file join $::root xschem xschemrc] \
        --tcl {set lvs_netlist 1; set top_subckt 1; set undo_type memory} \
        -o $folder -N $cell.spice [file join $::root xschem $cell.sch] >& [file join $folder $cell.log]
    return [string tolower [read_text [file join $folder $cell.spice]]]
}

proc subckt {text name} {
    set inside 0
    foreach line [split $text \n] {
        if {[lrange $line 0 1] eq [list .subckt $name]} {
            set ports [lrange $line 2 end]
            set lines {}
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            return [list $ports $lines]
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "no subckt $name"
}

proc instance_line {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no instance $name"
}

# a net of a block as the deck names it at the top level
proc top_net {text deck_nodes block net} {
    lassign [subckt $text tha] tha_ports tha_lines
    lassign [subckt $text tha_$block] block_ports
    set index [lsearch -exact $block_ports $net]
    if {$index < 0} {
        return xdut.x$block.$net
    }
    set tha_net [lindex [instance_line $tha_lines x$block] [expr {$index + 1}]]
    set index [lsearch -exact $tha_ports $tha_net]
    if {$index < 0} {
        return xdut.$tha_net
    }
    return [lindex $deck_nodes $index]
}

test trnoise-7.1 {every source lies from drain to source of its device} -body {
    set text [netlist tha]
    set deck_text [string tolower [read_text $deck]]
    regexp -line {^xdut (.*) tha$} $deck_text -> deck_nodes
    set wrong {}
    set count 0
    foreach {- source d s} [regexp -all -inline -line {^xn(\w+) (\S+) (\S+) } $deck_text] {
        regexp {^([a-z0-9]+)_([a-z0-9]+)$} $source -> block device
        set line [instance_line [lindex [subckt $text tha_$block] 1] x$device]
        set expected [list [top_net $text $deck_nodes $block [lindex $line 1]] [top_net $text $deck_nodes $block [lindex $line 3]]]
        if {$expected ne [list $d $s]} {
            lappend wrong "$source: $d $s, not $expected"
        }
        incr count
    }
    list $count $wrong
} -result {16 {}}

test trnoise-7.2 {the follower copies are fingers of the sized follower} -body {
    set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
    set follower [dict get $sizes sampler follower]
    set found {}
    foreach line [split [read_text $deck] \n] {
        if {[regexp {^XR[PN][01] \S+ \S+ \S+ \S+ sky130_fd_pr__(\S+) L=(\S+) W=(\S+) nf=1 m=1$} $line -> model length width]} {
            lappend found [expr {$model eq [dict get $follower model] && $length == [dict get $follower l] && $width == [dict get $follower w]}]
        }
    }
    set found
} -result {1 1 1 1}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {sizes corners tables limits spec passives size} {
    source [file join $root lib bolsiz $library.tcl]
}
set cases [file join $root tests cases]
set excerpt [file join $cases tables]
set work [file join $root build tests size]
file delete -force $work
file mkdir $work

set spec [::bolsiz::spec::load [file join $root specs tha.tcl] $root]
set tables [::bolsiz::tables::load $excerpt]
set passives [::bolsiz::passives::load $excerpt [::bolsiz::tables::corners $tables]]
set context [::bolsiz::size::context $spec $tables $passives]
set boltzmann 1.380649e-23

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "near" : "$value, not $expected"}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# compensation branches, equation (2) of the reference paper

test size-1.1 {alpha is 1/(2 R1) and a branch pair at unity coupling gain needs g = 1/R1} -body {
    set result [::bolsiz::size::alpha 400 1]
    list [near [dict get $result alpha] 1.25e-3 1e-9] [near [dict get $result gm] 2.5e-3 1e-9]
} -result {near near}

test size-1.2 {a coupling gain of one half doubles the branch g} -body {
    near [dict get [::bolsiz::size::alpha 400 0.5] gm] 5e-3 1e-9
} -result near

test size-1.3 {2 alpha R1 is one for unequal resistors in both orders} -body {
    lmap ohms {250 1000 400} {
        format %.6f [expr {2*[dict get [::bolsiz::size::alpha $ohms 1] alpha]*$ohms}]
    }
} -result {1.000000 1.000000 1.000000}

test size-1.4 {a degeneration resistor of zero fails} -body {
    ::bolsiz::size::alpha 0 1
} -returnCodes error -result {size: the degeneration resistor must be positive}

test size-1.5 {a negative branch gain fails} -body {
    ::bolsiz::size::alpha 400 -1
} -returnCodes error -result {size: the branch voltage gain must be positive}

# worst-corner pick

test size-2.1 {the greatest of unequal values, in both orders} -body {
    list [::bolsiz::size::worst {tt 240 ff_hot 260} max] [::bolsiz::size::worst {ff_hot 260 tt 240} max]
} -result {{ff_hot 260} {ff_hot 260}}

test size-2.2 {the least of unequal values, in both orders} -body {
    list [::bolsiz::size::worst {tt 52 ss_cold 49} min] [::bolsiz::size::worst {ss_cold 49 tt 52} min]
} -result {{ss_cold 49} {ss_cold 49}}

test size-2.3 {no value to pick from fails} -body {
    ::bolsiz::size::worst {} max
} -returnCodes error -result {size: no value to pick the worst of}

# third harmonic of a static transfer, against c3 a^2 / (4 c1) by hand

test size-3.1 {x + 0.1 x^3 at 0.2 V gives 1e-3} -body {
    near [::bolsiz::size::third_harmonic {apply {x {expr {$x + 0.1*$x*$x*$x}}}} 0.2] 1e-3 1e-6
} -result near

test size-3.2 {a compressive cubic gives the same magnitude} -body {
    near [::bolsiz::size::third_harmonic {apply {x {expr {2*$x - 0.2*$x*$x*$x}}}} 0.2] 1e-3 1e-6
} -result near

test size-3.3 {an even term does not show as a third harmonic} -body {
    format %.3g [::bolsiz::size::third_harmonic {apply {x {expr {$x + 0.3*$x*$x}}}} 0.2]
} -result 0

test size-3.4 {a transfer with no gain fails} -body {
    ::bolsiz::size::third_harmonic {apply {x {expr {0.0}}}} 0.2
} -returnCodes error -result {size: a transfer with no gain}

# G floor in hold: resistor current equals the square-law sink in triode

test size-4.1 {the floor balances the two currents} -body {
    set floor [::bolsiz::size::hold_floor 0.85 13000 100e-6 0.13]
    set resistor [expr {(0.85 - $floor)/13000}]
    set sink [expr {100e-6*(2*$floor/0.13 - pow($floor/0.13, 2))}]
    list [near $sink $resistor 1e-6] [expr {$floor > 0.04 && $floor < 0.06}]
} -result {near 1}

test size-4.2 {a drop too small to leave saturation ends at the overdrive} -body {
    near [::bolsiz::size::hold_floor 0.85 100 100e-6 0.13] 0.13 1e-6
} -result near

# kT/C of the hold node by hand: sqrt(2 k T / C) over the node's whole load,
# with the follower's gamma and gain at one and no sink, buffer or output term

proc stub_noise {corner kelvin} {
    set stub $::context
    dict set stub corners $corner $kelvin
    set unit [dict create model nfet_01v8 w 4 l 1 current 10e-6]
    set core [dict create capacitors [list $corner 1e-12] current 0 unit $unit \
        corners [list $corner [dict create gain 1.0 gm 1e-3 bandwidth 1e9 load 1e-12 point {gamma 1.0}]]]
    set output [dict create loads [list $corner 1e30] current 0 unit $unit \
        corners [list $corner [dict create gain 1.0 gm 1e-3 point {gamma 1.0}]]]
    return [::bolsiz::size::noise_terms $stub $corner 0 $core $output]
}

test size-5.1 {kT/C at 27 degrees C on 1 pF: 91.0 uV differential} -body {
    set terms [stub_noise tt 300.15]
    list [near [dict get $terms hold] [expr {sqrt(2*$boltzmann*300.15/1e-12)}] 1e-6] [near [dict get $terms hold] 91.0e-6 0.005]
} -result {near near}

test size-5.2 {kT/C at 125 degrees C on 1 pF: 105 uV differential} -body {
    near [dict get [stub_noise ss_hot 398.15] total] 104.8e-6 0.005
} -result near

# budget rows: a limit 1% past the predicted figure of the committed design

set committed [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
set predicted [dict get $committed predicted]
set figures [dict create \
    noise_uv [list ff_hot [dict get $predicted noise_uv]] \
    supply_ma [list tt [dict get $predicted supply_ma]] \
    offset_mv [list tt [dict get $predicted offset_mv]] \
    sfdr_db [list ss_cold [dict get $predicted sfdr_db]] \
    feedthrough_db [list ff_hot [dict get $predicted feedthrough_db]]]
set locked [dict get $spec limits]

proc moved {row side factor} {
    set limits $::locked
    set rows [dict get $limits spec]
    set index 0
    foreach entry $rows {
        if {[dict get $entry name] eq $row} {
            set figure [lindex [dict get $::figures [dict get {hold_noise noise_uv supply_current supply_ma offset offset_mv sfdr sfdr_db feedthrough feedthrough_db} $row]] 1]
            dict set entry $side [expr {$figure*$factor}]
            lset rows $index $entry
        }
        incr index
    }
    dict set limits spec $rows
    return $limits
}

proc met {row limits} {
    foreach entry [::bolsiz::size::budget $::figures $limits] {
        if {[dict get $entry row] eq $row} {
            return [dict get $entry met]
        }
    }
    error "no budget row $row"
}

set number 0
foreach {row side tighter looser} {
    hold_noise max 0.99 1.01
    supply_current max 0.99 1.01
    offset max 0.99 1.01
    sfdr min 1.01 0.99
    feedthrough max 1.01 0.99
} {
    incr number
    test size-6.$number "$row 1% tighter than the design reaches fails, 1% looser passes" -body {
        list [met $row [moved $row $side $tighter]] [met $row [moved $row $side $looser]]
    } -result {0 1}
}

test size-6.6 {the budget's worst corner follows unequal values in both orders} -body {
    set first [dict replace $figures noise_uv {ss_hot 240 ff_hot 260}]
    set second [dict replace $figures noise_uv {ff_hot 240 ss_hot 260}]
    lmap set [list $first $second] {
        set row [lindex [::bolsiz::size::budget $set $locked] 0]
        list [dict get $row corner] [dict get $row value]
    }
} -result {{ff_hot 260} {ss_hot 260}}

test size-6.7 {a missing predicted figure fails} -body {
    ::bolsiz::size::budget [dict remove $figures offset_mv] $locked
} -returnCodes error -result {size: no predicted figure offset_mv}

test size-6.8 {a predicted figure that is not a number fails} -body {
    ::bolsiz::size::budget [dict replace $figures sfdr_db {tt 5x}] $locked
} -returnCodes error -result {size: predicted figure sfdr_db at tt is not a number: 5x}

# the specification file and the limits it reads

test size-7.1 {a limit changed in a copy of the limits file is what the step reads} -body {
    set moved [::bolsiz::spec::load [file join $cases sizing noise200.tcl] $root]
    set other [::bolsiz::size::context $moved $tables $passives]
    list [format %.6g [::bolsiz::size::target $context noise_limit]] [format %.6g [::bolsiz::size::target $other noise_limit]]
} -result {0.00025 0.0002}

test size-7.2 {a limits file of another kit fails} -body {
    set wrong [::bolsiz::spec::load [file join $root specs tha.tcl] $root [file join $cases sizing limits_nokit.toml]]
    ::bolsiz::size::context $wrong $tables $passives
} -returnCodes error -result {size: the limits file names the kit nokit, and the device tables are of sky130}

test size-7.3 {a missing target is named} -body {
    ::bolsiz::spec::parse [regsub -line {^gain 1$} [read_text [file join $root specs tha.tcl]] ""]
} -returnCodes error -result {spec: missing entry gain}

test size-7.4 {a garbled target is named} -body {
    ::bolsiz::spec::parse [regsub -line {^gain 1$} [read_text [file join $root specs tha.tcl]] "gain 1x"]
} -returnCodes error -result {spec: gain is not a number: 1x}

test size-7.5 {an enhancement device as the follower is refused} -body {
    ::bolsiz::spec::parse [string map [list "follower \{model nfet_03v3_nvt" "follower \{model nfet_01v8"] [read_text [file join $root specs tha.tcl]]]
} -returnCodes error -result {spec: design follower model names no device this step can size: nfet_01v8}

test size-7.6 {a target outside its range is named} -body {
    ::bolsiz::spec::parse [regsub -line {^    input_cycles 31$} [read_text [file join $root specs tha.tcl]] "    input_cycles 40"]
} -returnCodes error -result {spec: the input lies above half the sample rate}

test size-7.9 {a capacitor count that is not a whole number is named} -body {
    ::bolsiz::spec::parse [string map {{hold_cap_units {2 4}} {hold_cap_units {2 4.5}}} [read_text [file join $root specs tha.tcl]]]
} -returnCodes error -result {spec: design hold_cap_units holds 4.5, not a count of 0 to 64}

test size-7.10 {a moved specification replaces one entry of its base and keeps the rest} -body {
    set moved [::bolsiz::spec::load [file join $cases sizing rate250.tcl] $root]
    list [dict get $moved converter sample_rate] [dict get $moved converter input_cycles] \
        [expr {[dict get $moved design] eq [dict get $spec design]}]
} -result {250 31 1}

test size-7.11 {a base that names itself fails} -body {
    ::bolsiz::spec::load [file join $cases sizing base_loop.tcl] $root
} -returnCodes error -match glob -result {spec: *base_loop.tcl: bases nest more than four deep}

test size-7.12 {a missing base fails} -body {
    set path [write_text [file join $work no_base.tcl] "base tests/cases/sizing/nothing.tcl\n"]
    ::bolsiz::spec::load $path $root
} -returnCodes error -match glob -result {spec: cannot read *nothing.tcl}

test size-7.7 {a missing specification file fails} -body {
    ::bolsiz::spec::load [file join $cases sizing nothing.tcl] $root
} -returnCodes error -match glob -result {spec: cannot read *nothing.tcl}

test size-7.8 {a missing limits file fails} -body {
    ::bolsiz::spec::load [file join $root specs tha.tcl] $root [file join $cases sizing nothing.toml]
} -returnCodes error -match glob -result {limits: cannot read *nothing.toml}

# passive tables

proc damaged {name edit} {
    set folder [file join $::work $name]
    file delete -force $folder
    file copy $::excerpt $folder
    set path [file join $folder tt.passive.txt]
    write_text $path [{*}$edit [read_text $path]]
    return $folder
}

test size-8.1 {a missing passive table is named} -body {
    set folder [file join $work missing]
    file delete -force $folder
    file copy $excerpt $folder
    file delete [file join $folder ss_hot.coupling.txt]
    ::bolsiz::passives::load $folder {tt ss_hot}
} -returnCodes error -match glob -result {passives: cannot read *missing/ss_hot.coupling.txt}

test size-8.2 {a garbled passive line is named with its line} -body {
    ::bolsiz::passives::load [damaged garbled {apply {text {regsub {(resistor res_high_po_2p85 0 1 )\S+} $text {\1 4o5}}}}] {tt}
} -returnCodes error -match glob -result {passives: *garbled/tt.passive.txt line * '4o5' is not a number}

test size-8.3 {a short passive line is named with its line} -body {
    ::bolsiz::passives::load [damaged short {apply {text {regsub {(capacitor cap_mim_m3_1 5 5) \S+} $text {\1}}}}] {tt}
} -returnCodes error -match glob -result {passives: *short/tt.passive.txt line *: 4 fields, not 5}

test size-8.4 {a resistor length and its value invert each other} -body {
    set ohms [::bolsiz::passives::resistance $passives ss_hot res_high_po_0p35 12]
    near [::bolsiz::passives::length $passives ss_hot res_high_po_0p35 $ohms] 12 1e-9
} -result near

test size-8.5 {a coupling outside the tabled gate drops fails} -body {
    ::bolsiz::passives::coupling $passives tt nfet_03v3_nvt 0.9 0.5 -0.95 follower
} -returnCodes error -result {passives: gate drop -0.95 lies outside -0.8 to 0}

test size-8.6 {a run log with a value missing fails} -body {
    set log [write_text [file join $work short.log] "resistor res_high_po_0p35 0 2 2000\n"]
    ::bolsiz::passives::tables tt $log $work
} -returnCodes error -match glob -result {passives: the passive run at tt printed 1 values and 0 couplings, not * and *}

# rows that miss their limit, against the pending list

set failing [dict create rows [list [dict create row hold_noise met 0 value 284 unit uV corner ff_hot sense max bound 250] \
    [dict create row sfdr met 1 value 55 unit dB corner ss_cold sense min bound 48]]]

test size-9.1 {an unmet row that is not listed is an error naming it} -body {
    ::bolsiz::size::verdict $failing {tha:spec:offset} tha
} -returnCodes error -result {size: infeasible, row hold_noise binds: predicted 284 uV at ff_hot against max 250}

test size-9.2 {an unmet row that is listed is returned with its key} -body {
    ::bolsiz::size::verdict $failing {tha:spec:hold_noise} tha
} -result {hold_noise {predicted 284 uV at ff_hot against max 250} tha:spec:hold_noise}

test size-9.4 {a row that only the model misses is returned with its key} -body {
    lindex [::bolsiz::size::verdict $failing {bolsiz:prediction:hold_noise} tha] 2
} -result bolsiz:prediction:hold_noise

test size-9.5 {a prediction row of another row does not cover this one} -body {
    ::bolsiz::size::verdict $failing {bolsiz:prediction:offset tha:spec:sfdr} tha
} -returnCodes error -result {size: infeasible, row hold_noise binds: predicted 284 uV at ff_hot against max 250}

test size-9.3 {a missing pending list fails} -body {
    ::bolsiz::size::pending [file join $cases sizing nothing]
} -returnCodes error -match glob -result {size: cannot read the pending list *nothing}

# the committed sizes and the rows that take their bounds from the sizing

test size-10.1 {the committed sizes name their generator on the first line} -body {
    string match "# written by bolsiz size from specs/tha.tcl;*" [lindex [split [read_text [file join $root sizes tha.tcl]] \n] 0]
} -result 1

test size-10.2 {the sampler's bandwidth floor is the memory budget of the specification} -body {
    set limits [::bolsiz::limits::load [file join $root signoff tha.toml]]
    set floor [expr {[::bolsiz::size::memory_floor $context]*1e-9}]
    list [format %.3f $floor] [::bolsiz::limits::bound $limits sampler_track_bandwidth min]
} -result {0.199 0.199}

test size-10.3 {alpha of the committed sizes by hand from the tt resistor table and the strip count} -body {
    set rows {}
    foreach line [split [read_text [file join $root build tables tt.passive.txt]] \n] {
        if {[lindex $line 0] eq "resistor" && [lindex $line 1] eq "res_high_po_2p85"} {
            lappend rows [lindex $line 3] [lindex $line 4]
        }
    }
    lassign $rows l0 r0 l1 r1
    set length [dict get $committed inbuf degeneration l]
    set ohms [expr {($r0 + ($r1 - $r0)*($length - $l0)/($l1 - $l0))/[dict get $committed inbuf degeneration m]}]
    near [dict get $committed comp alpha_ms] [expr {1e3/(2*$ohms)}] 0.001
} -result near

# coupling of the branch inputs, drift, shunt and share, on the full tables
# that make test builds first, because the excerpt has no branch length

set full_tables [::bolsiz::tables::load [file join $root build tables]]
set full_passives [::bolsiz::passives::load [file join $root build tables] [::bolsiz::tables::corners $full_tables]]
set full [::bolsiz::size::context $spec $full_tables $full_passives]

test size-12.1 {A_V by hand from the coupling units and the unbootstrapped gate of a given width} -body {
    set sense [::bolsiz::size::sense_gain $full 100]
    set unit [::bolsiz::size::capacitance $full tt cap_mim_m3_1 11]
    set point [::bolsiz::size::device $full tt nfet_01v8_lvt 0.5 0 gmid 18]
    set gate [expr {1e-15*(100*([dict get $point cgg] - [dict get $point cgs]) + 20)}]
    set coupling [expr {8*$unit}]
    list [near [dict get $sense gain] [expr {$coupling/($coupling + $gate)}] 1e-9] \
        [near [dict get $sense input] [dict get $sense gain] 1e-9]
} -result {near near}

test size-12.2 {a shunt lowers only the input side, and more shunt lowers it more} -body {
    set one [::bolsiz::size::sense_gain $full 100 1]
    set three [::bolsiz::size::sense_gain $full 100 3]
    list [expr {[dict get $one gain] == [dict get $three gain]}] \
        [expr {[dict get $three input] < [dict get $one input]}] \
        [expr {[dict get $one input] < [dict get $one gain]}]
} -result {1 1 1}

test size-12.3 {the drift is odd in the signal and grows with it} -body {
    set small [::bolsiz::size::drift $full tt 60 570e-6 360 50e-6]
    set large [::bolsiz::size::drift $full tt 60 570e-6 360 100e-6]
    set back [::bolsiz::size::drift $full tt 60 570e-6 360 -100e-6]
    list [expr {$small > 0}] [expr {$large > 1.9*$small}] [near $back [expr {-$large}] 1e-9]
} -result {1 1 near}

test size-12.4 {epsilon by hand: 1/(gm R1) plus the body effect of the moving source} -body {
    set width 60
    set current 570e-6
    set ohms 360
    set epsilon [::bolsiz::size::drift_slope $full tt $width $current $ohms $ohms]
    set centre [::bolsiz::size::pair_point $full tt $width $current 1.0]
    set gm [expr {[dict get $centre gmid]*$current}]
    set source [dict get $centre source]
    set above [::bolsiz::size::device $full tt nfet_01v8_lvt 0.35 [expr {$source + 0.02}] idw [expr {$current*1e6/$width}]]
    set below [::bolsiz::size::device $full tt nfet_01v8_lvt 0.35 [expr {$source - 0.02}] idw [expr {$current*1e6/$width}]]
    set body [expr {([dict get $above vgs] - [dict get $below vgs])/0.04}]
    near $epsilon [expr {1.0/($gm*$ohms) + $body}] 0.1
} -result near

test size-12.5 {the shunt sets input side over A_V to 1/(1 + epsilon) within one unit} -body {
    set branches [::bolsiz::size::branch_for $full 360]
    set resistors [dict create corners [dict create tt [dict create degeneration 360 load 360]]]
    set shunted [::bolsiz::size::branch_shunt $full $branches 60 570e-6 $resistors]
    set sense [dict get $shunted sense]
    set ratio [expr {[dict get $sense input]/[dict get $sense gain]}]
    set wanted [expr {1.0/(1 + [dict get $shunted epsilon])}]
    set unit [dict get $sense unit]
    set total [expr {[dict get $sense coupling] + [dict get $sense gate]}]
    set step [expr {$unit/$total}]
    expr {abs($ratio - $wanted) <= $step ? "within" : "$ratio against $wanted"}
} -result within

test size-12.6 {kT/C of the coupling nodes by hand, both gates of both branches} -body {
    set branches [::bolsiz::size::branch_shunt $full [::bolsiz::size::branch_for $full 360] 60 570e-6 \
        [dict create corners [dict create tt [dict create degeneration 360 load 360]]]]
    set resistors [dict create corners [dict create tt [dict create degeneration 360 load 360]]]
    set sense [dict get $branches sense]
    set source [expr {[dict get $sense coupling] + [dict get $sense gate]}]
    set input [expr {$source + [dict get $branches shunt]*[dict get $sense unit]}]
    set gain [expr {[dict get $branches corners tt gm]*360}]
    set hand [expr {2*$gain*$gain*$boltzmann*300.15*(1/$source + 1/$input)}]
    near [::bolsiz::size::sense_noise $full tt $resistors $branches] $hand 1e-6
} -result near

test size-12.7 {the buffer share takes the worst of the other stages, in both orders} -body {
    set small [dict create total 2e-3 buffer_on 1e-3]
    set large [dict create total 3e-3 buffer_on 1e-3]
    set allowed [expr {pow(10, -48/20.0) - 2e-3}]
    set hand [expr {-20*log10($allowed)}]
    list [near [::bolsiz::size::buffer_share $full [dict create a $small b $large]] $hand 1e-9] \
        [near [::bolsiz::size::buffer_share $full [dict create a $large b $small]] $hand 1e-9]
} -result {near near}

test size-12.8 {stages that take the whole limit leave the buffer no share} -body {
    set taken [dict create total [expr {pow(10, -48/20.0) + 1e-6}] buffer_on 0]
    ::bolsiz::size::buffer_share $full [dict create tt $taken]
} -returnCodes error -match glob -result {*no share of the SFDR limit*}

test size-12.9 {just inside the limit leaves a share a little above it} -body {
    set nearly [dict create total [expr {pow(10, -48/20.0) - 1e-5}] buffer_on 0]
    expr {[::bolsiz::size::buffer_share $full [dict create tt $nearly]] > 48 + 40}
} -result 1

test size-12.10 {the branch pair's own third order vanishes with no drive} -body {
    set resistors [dict create corners [dict create tt [dict create degeneration 360 load 360]]]
    set bare [::bolsiz::size::buffer_harmonic $full tt 60 570e-6 $resistors 0]
    set alpha [expr {1.0/720}]
    set ideal [::bolsiz::size::buffer_harmonic $full tt 60 570e-6 $resistors $alpha]
    set fed [::bolsiz::size::buffer_harmonic $full tt 60 570e-6 $resistors $alpha [dict create gain 0.8 input 0.8 gmid 18]]
    set trimmed [::bolsiz::size::buffer_harmonic $full tt 60 570e-6 $resistors $alpha [dict create gain 0.8 input 0.52 gmid 18]]
    list [expr {$ideal < 1e-3*$bare}] [expr {$fed > $trimmed}] [expr {$trimmed > $ideal}]
} -result {1 1 1}

test size-12.11 {the loads carry the branch current, so the level is met with it} -body {
    set resistors [::bolsiz::size::loads $full 0.86 570e-6]
    set extra [dict get $resistors branch_current]
    set level [dict get $resistors corners tt level]
    list [expr {$extra > 0}] [near $level 0.86 0.02]
} -result {1 near}

test size-12.14 {the most tail units: their load is in the table and one more unit is not} -body {
    set single $full
    dict set single design load_resistor strips 1
    ::bolsiz::size::clear
    set units [::bolsiz::size::most_units $single 0.87 400]
    set unit [::bolsiz::size::target $single unit]
    ::bolsiz::size::loads $single 0.87 [expr {$units*$unit}]
    set result [list [expr {$units < 400}] [catch {::bolsiz::size::loads $single 0.87 [expr {($units + 1)*$unit}]} message options] \
        [dict get $options -errorcode]]
    ::bolsiz::size::clear
    set result
} -result {1 1 {BOLSIZ PASSIVES}}

test size-12.15 {a bound inside the table is kept} -body {
    ::bolsiz::size::most_units $full 0.87 40
} -result 40

test size-12.12 {the committed pair is a multiple of four fingers for the centroid} -body {
    expr {[dict get $committed inbuf pair m] % 4}
} -result 0

test size-12.13 {the inbuf bias diode passes IBIAS at the unit current} -body {
    expr {[dict get $committed inbuf bias_units]*10}
} -result 20

test size-10.4 {a number that would print with an exponent is refused} -body {
    ::bolsiz::size::number 1.5e-7
} -returnCodes error -result {size: a size or figure of 1.5e-7 cannot be written plainly}

test size-10.5 {the buffer's SFDR floor is the share that the sizing step leaves it} -body {
    set limits [::bolsiz::limits::load [file join $root signoff tha.toml]]
    expr {[::bolsiz::limits::bound $limits inbuf_sfdr min] == [dict get $committed predicted buffer_sfdr_share_db]}
} -result 1

# bolsiz size on moved specifications, against their expected outcomes

proc outcome {name} {
    set out [file join $::work $name]
    set status [catch {exec [info nameofexecutable] [file join $::root bin bolsiz] size \
        [file join $::cases sizing $name.tcl] --out $out 2>@1} output]
    set written [file join $out $name.tcl]
    set sizes [expr {[file exists $written] ? [::bolsiz::sizes::parse [read_text $written]] : {}}]
    set misses {}
    foreach line [split [read_text [file join $::cases sizing $name.expected]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set rest [lrange $line 1 end]
        switch -- [lindex $line 0] {
            status {
                if {$status != $rest} {
                    lappend misses "status $status, not $rest"
                }
            }
            says {
                if {[string first [join $rest { }] $output] < 0} {
                    lappend misses "does not say '[join $rest { }]'"
                }
            }
            size {
                set value [::bolsiz::sizes::lookup $sizes [lrange $rest 0 end-1]]
                if {$value != [lindex $rest end]} {
                    lappend misses "[join [lrange $rest 0 end-1] { }] is $value, not [lindex $rest end]"
                }
            }
            default {
                lappend misses "unknown line '$line'"
            }
        }
    }
    if {$status && [file exists $written]} {
        lappend misses "sizes written although the step failed"
    }
    return $misses
}

test size-11.1 {a hold noise limit of 200 uV names hold_noise and writes nothing} -body {
    outcome noise200
} -result {}

test size-11.2 {a sample rate of 250 MS/s names sfdr at the track switch} -body {
    outcome rate250
} -result {}

test size-11.3 {limits of 330 uV and 12 mV stop on the offset row} -body {
    outcome noise330
} -result {}

# bias copies and offset trim; the excerpt tables hold no p-channel device,
# so the copies are looked up as nfet_01v8, which the procedure allows
proc bias_context {margin} {
    set trial $::context
    dict set trial design bias [dict create model nfet_01v8 l 1 finger 4 gmid 10 outputs 3 margin $margin]
    return $trial
}
set narrow [dict create model nfet_01v8 w 1.5 l 1 current 10e-6]
set wide [dict create model nfet_01v8 w 4 l 1 current 10e-6]

test size-13.1 {room of the bias copies by hand at every corner} -body {
    set trial [bias_context 0]
    set bias [::bolsiz::size::bias_block $trial [list $wide]]
    set misses {}
    foreach corner [::bolsiz::size::corner_names $trial] {
        set density [expr {20.0/[dict get $bias width]}]
        set source [::bolsiz::tables::lookup $::tables $corner nfet_01v8 1 0 idw $density]
        set diode [::bolsiz::tables::lookup $::tables $corner nfet_01v8 1 0 idw 2.5]
        set room [expr {1.2 - [dict get $diode vgs] - [dict get $source vdsat]}]
        if {[near [dict get $bias corners $corner room] $room 1e-9] ne "near"} {
            lappend misses "$corner [dict get $bias corners $corner room] against $room"
        }
    }
    list $misses [expr {[dict get $bias width] == 4*[dict get $bias fingers]}]
} -result {{} 1}

test size-13.2 {the highest block diode sets the room, for unequal units in both orders} -body {
    set trial [bias_context 0]
    set one [::bolsiz::size::bias_block $trial [list $narrow $wide]]
    set two [::bolsiz::size::bias_block $trial [list $wide $narrow]]
    set alone [::bolsiz::size::bias_block $trial [list $narrow]]
    list [expr {[dict get $one corners] eq [dict get $two corners]}] \
        [expr {[dict get $one corners ss_cold room] == [dict get $alone corners ss_cold room]}]
} -result {1 1}

test size-13.3 {a margin just above the least room fails and names the corner, just below passes} -body {
    set bias [::bolsiz::size::bias_block [bias_context 0] [list $narrow]]
    lassign [::bolsiz::size::worst [dict map {corner entry} [dict get $bias corners] {dict get $entry room}] min] corner least
    set below [::bolsiz::size::bias_block [bias_context [expr {$least - 1e-4}]] [list $narrow]]
    set failed [catch {::bolsiz::size::bias_block [bias_context [expr {$least + 1e-4}]] [list $narrow]} message]
    list $failed [string match "*bias copies*at $corner*" $message] [dict exists $below corners]
} -result {1 1 1}

# the trim at 390 uA of follower current; gm rises with the copy's current
proc trim_with {gms gain range {margin 0}} {
    set trial $::context
    dict set trial design trim_range $range
    dict set trial design trim_margin $margin
    set core [dict create corners {}]
    set output [dict create current 390e-6 corners {}]
    foreach {corner gm} $gms {
        dict set core corners $corner [dict create gain $gain]
        dict set output corners $corner [dict create gm $gm]
    }
    return [::bolsiz::size::trim_units $trial $core $output 1]
}

test size-13.4 {trim units by hand: 2 x 10 mV x 0.8 x 3 mS x sqrt(450/390) is 51.6 uA, six units} -body {
    set trim [trim_with {tt 3e-3} 0.8 2]
    list [dict get $trim units] [format %.2f [dict get $trim range_mv]]
} -result {6 23.27}

test size-13.5 {a need just past five whole units takes six, exactly five takes five} -body {
    set gm [expr {50e-6/(2*0.01*0.8*sqrt(440/390.0))}]
    list [dict get [trim_with [list tt [expr {$gm*1.001}]] 0.8 2] units] [dict get [trim_with [list tt $gm] 0.8 2] units] \
        [dict get [trim_with [list tt [expr {$gm*0.999}]] 0.8 2] units]
} -result {6 5 5}

test size-13.9 {the corner of the larger gm sizes the trim, in either order} -body {
    set first [trim_with {tt 3e-3 ss_cold 4e-3} 0.8 2]
    set second [trim_with {ss_cold 4e-3 tt 3e-3} 0.8 2]
    list [dict get $first corner] [dict get $second corner] [dict get $first units] [dict get $second units]
} -result {ss_cold ss_cold 7 7}

test size-13.10 {a margin of 30% raises the need past the next unit} -body {
    list [dict get [trim_with {tt 3e-3} 0.8 2 0.3] units] [dict get [trim_with {tt 3e-3} 0.8 2 0] units]
} -result {7 6}

test size-13.6 {the supply sum holds the bias block's four branches of IBIAS} -body {
    set buffer [dict create current 790e-6 branches [dict create units 17]]
    set core [dict create current 390e-6]
    set output [dict create current 390e-6]
    set with [::bolsiz::size::supply $::context $buffer $core $output 12]
    set trial $::context
    dict set trial design bias outputs 0
    set without [::bolsiz::size::supply $trial $buffer $core $output 12]
    set duty [expr {2.4/5.0}]
    set hand [expr {2*790e-6 + 2*390e-6 + 2*12*10e-6*$duty + 2*390e-6 + 2*17*10e-6 + 4*20e-6}]
    list [format %.1f [expr {($with - $without)*1e6}]] [near $with $hand 1e-9]
} -result {60.0 near}

test size-13.7 {a design without the bias entry fails} -body {
    set trial $::context
    dict unset trial design bias
    ::bolsiz::size::bias_block $trial [list $wide]
} -returnCodes error -match glob -result {*bias*}

cleanupTests

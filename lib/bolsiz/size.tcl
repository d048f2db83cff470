package require Tcl 8.6

# the sizing step: design equations of the track-and-hold solved from the
# device tables; SI units inside, the sizes dict in um, uA, V and fF
namespace eval ::bolsiz::size {
    variable boltzmann 1.380649e-23
    variable pi 3.141592653589793
    # highest source-bulk voltage of the device tables
    variable top 1.0
    variable memo
    array set memo {}
}

proc ::bolsiz::size::fail {message} {
    return -code error -errorcode {BOLSIZ SIZE} "size: $message"
}

proc ::bolsiz::size::infeasible {row message} {
    return -code error -errorcode [list BOLSIZ INFEASIBLE $row] "size: infeasible, row $row binds: $message"
}

# table access, memoised because the solver asks the same points often

proc ::bolsiz::size::device {context corner model length vsb column value} {
    variable memo
    set key [list device $corner $model $length [format %.6g $vsb] $column [format %.6g $value]]
    if {![info exists memo($key)]} {
        set memo($key) [::bolsiz::tables::lookup [dict get $context tables] $corner $model $length $vsb $column $value]
    }
    return $memo($key)
}

# channel conductance in S per um
proc ::bolsiz::size::conductance {context corner model length gate level} {
    variable memo
    set key [list switch $corner $model $length $gate [format %.6g $level]]
    if {![info exists memo($key)]} {
        set memo($key) [expr {1e-3*[::bolsiz::tables::switch [dict get $context tables] $corner $model $length $gate $level]}]
    }
    return $memo($key)
}

proc ::bolsiz::size::resistance {context corner model length} {
    return [::bolsiz::passives::resistance [dict get $context passives] $corner $model $length]
}

proc ::bolsiz::size::capacitance {context corner model side} {
    return [::bolsiz::passives::capacitance [dict get $context passives] $corner $model $side]
}

proc ::bolsiz::size::clear {} {
    variable memo
    array unset memo
    array set memo {}
}

proc ::bolsiz::size::grid_up {value step} {
    return [expr {$step*ceil($value/$step - 1e-9)}]
}

proc ::bolsiz::size::round_to {value step} {
    return [expr {$step*round($value/$step)}]
}

proc ::bolsiz::size::decibels {ratio} {
    if {$ratio <= 0} {
        return -300.0
    }
    return [expr {20.0*log10($ratio)}]
}

# worst of a figure over corners: the corner and its value; ties go to the
# corner listed first
proc ::bolsiz::size::worst {values sense} {
    set best {}
    foreach {corner value} $values {
        if {$best eq ""} {
            set best [list $corner $value]
            continue
        }
        set current [lindex $best 1]
        if {($sense eq "max" && $value > $current) || ($sense eq "min" && $value < $current)} {
            set best [list $corner $value]
        }
    }
    if {$best eq ""} {
        fail "no value to pick the worst of"
    }
    return $best
}

# spec, limits and corners in the units the equations use
proc ::bolsiz::size::context {spec tables passives} {
    set limits [dict get $spec limits]
    if {![dict exists $limits "" kit]} {
        fail "the limits file names no kit"
    }
    if {[dict get $limits "" kit] ne "sky130"} {
        fail "the limits file names the kit [dict get $limits {} kit], and the device tables are of sky130"
    }
    set corners {}
    foreach corner [dict get $limits corner] {
        foreach key {name temp} {
            if {![dict exists $corner $key]} {
                fail "a corner of the limits file has no $key"
            }
        }
        dict set corners [dict get $corner name] [expr {[dict get $corner temp] + 273.15}]
    }
    foreach corner [dict keys $corners] {
        if {$corner ni [::bolsiz::tables::corners $tables]} {
            fail "the device tables have no corner $corner"
        }
    }
    set hottest [tcl::mathfunc::max {*}[dict values $corners]]
    set hot {}
    dict for {corner kelvin} $corners {
        if {$kelvin == $hottest} {
            lappend hot $corner
        }
    }
    if {"tt" ni [dict keys $corners]} {
        fail "the limits file has no corner tt"
    }

    set converter [dict get $spec converter]
    set rate [expr {[dict get $converter sample_rate]*1e6}]
    set period [expr {1.0/$rate}]
    set gap [expr {[dict get $converter gap_ps]*1e-12}]
    set swing [dict get $spec input swing_vpp]
    set gain [dict get $spec gain]
    set design [dict get $spec design]

    set targets [dict create \
        rate $rate \
        input_frequency [expr {$rate*[dict get $converter input_cycles]/double([dict get $converter record])}] \
        track_time [expr {$period/2 - $gap}] \
        hold_time [expr {$period/2 - $gap}] \
        period $period \
        resolution [dict get $converter resolution] \
        input_amplitude [expr {$swing/4.0}] \
        output_amplitude [expr {$swing*$gain/4.0}] \
        common_mode [dict get $spec input common_mode] \
        common_mode_range [dict get $spec input common_mode_range] \
        load [expr {[dict get $spec load_ff]*1e-15}] \
        vdda [dict get $spec supplies vdda] \
        vddh [dict get $spec supplies vddh] \
        ibias [expr {[dict get $spec ibias]*1e-6}] \
        gain $gain \
        sfdr_limit [::bolsiz::limits::bound $limits sfdr min] \
        noise_limit [expr {[::bolsiz::limits::bound $limits hold_noise max]*1e-6}] \
        feedthrough_limit [::bolsiz::limits::bound $limits feedthrough max] \
        supply_limit [expr {[::bolsiz::limits::bound $limits supply_current max]*1e-3}] \
        offset_limit [expr {[::bolsiz::limits::bound $limits offset max]*1e-3}]]
    dict set targets noise_target [expr {[dict get $targets noise_limit]*[dict get $design noise_share]}]
    dict set targets offset_target [expr {[dict get $targets offset_limit]*[dict get $design offset_share]}]
    dict set targets sfdr_target [expr {[dict get $targets sfdr_limit] + [dict get $design sfdr_margin_db]}]
    dict set targets supply_target [expr {[dict get $targets supply_limit]*[dict get $design supply_share]}]
    dict set targets unit [expr {[dict get $design sink current]*1e-6}]

    return [dict create spec $spec design $design targets $targets corners $corners hot $hot \
        tables $tables passives $passives least {}]
}

# the fewest fingers that the offset step has asked of a device
proc ::bolsiz::size::least {context name} {
    if {[dict exists $context least $name]} {
        return [dict get $context least $name]
    }
    return 1
}

proc ::bolsiz::size::target {context name} {
    return [dict get $context targets $name]
}

proc ::bolsiz::size::choice {context args} {
    return [dict get $context design {*}$args]
}

proc ::bolsiz::size::kelvin {context corner} {
    return [dict get $context corners $corner]
}

proc ::bolsiz::size::corner_names {context} {
    return [dict keys [dict get $context corners]]
}

# sink units: 10 uA mirrors of IBIAS, a width on a 0.5 um grid for a gm/ID
# at tt; the tails take the design gm/ID, while a sink with room to spare takes
# the lowest gm/ID whose Vdsat keeps its margin at every corner, because its
# channel noise falls with gm

proc ::bolsiz::size::unit_at {context gmid} {
    set sink [choice $context sink]
    set point [device $context tt [dict get $sink model] [dict get $sink l] 0 gmid $gmid]
    set width [expr {max(0.5, [round_to [expr {[dict get $sink current]/[dict get $point idw]}] 0.5])}]
    return [dict create model [dict get $sink model] w $width l [dict get $sink l] current [target $context unit]]
}

proc ::bolsiz::size::tail_unit {context} {
    return [unit_at $context [choice $context sink gmid]]
}

proc ::bolsiz::size::quiet_unit {context room} {
    set sink [choice $context sink]
    set limit [expr {$room - [dict get $sink margin]}]
    for {set gmid [dict get $sink gmid_floor]} {$gmid <= [dict get $sink gmid]} {set gmid [expr {$gmid + 0.5}]} {
        set unit [unit_at $context $gmid]
        set highest 0
        foreach corner [corner_names $context] {
            set highest [expr {max($highest, [dict get [unit_point $context $corner $unit] vdsat])}]
        }
        if {$highest <= $limit} {
            dict set unit gmid $gmid
            return $unit
        }
    }
    infeasible sfdr "a sink with [format %.0f [expr {$room*1e3}]] mV of room has no gm/ID that keeps its margin"
}

# the unit's operating point at a corner, at its designed current density
proc ::bolsiz::size::unit_point {context corner unit} {
    set density [expr {[dict get $unit current]*1e6/[dict get $unit w]}]
    return [device $context $corner [dict get $unit model] [dict get $unit l] 0 idw $density]
}

# source follower: H below the gate by Vgs at its current, with the body
# factor from the slope of Vgs against Vsb at constant current

proc ::bolsiz::size::follower {context corner model length width current gate} {
    variable memo
    set key [list follower $corner $model $length $width [format %.9g $current] [format %.9g $gate]]
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    set density [expr {$current*1e6/$width}]
    set source [settle $context $corner $model $length $density $gate "follower"]
    set point [device $context $corner $model $length $source idw $density]
    set low [expr {max(0.0, $source - 0.05)}]
    set high [expr {min($::bolsiz::size::top, $source + 0.05)}]
    set body [expr {([dict get [device $context $corner $model $length $high idw $density] vgs] - \
        [dict get [device $context $corner $model $length $low idw $density] vgs])/($high - $low)}]
    set gm [expr {[dict get $point gmid]*$current}]
    set follow [expr {1.0/(1.0 + $body + 1.0/[dict get $point gain])}]
    set memo($key) [dict create source $source gm $gm gain $follow body $body point $point]
    return $memo($key)
}

# source voltage s with s = gate - Vgs(density, Vsb = s), by the secant method
proc ::bolsiz::size::settle {context corner model length density gate what} {
    set top $::bolsiz::size::top
    set residual [list apply {{context corner model length density gate source} {
        set clamped [expr {min($::bolsiz::size::top, max(0.0, $source))}]
        set point [::bolsiz::size::device $context $corner $model $length $clamped idw $density]
        expr {$source - ($gate - [dict get $point vgs])}
    }} $context $corner $model $length $density $gate]
    set a [expr {min($top, max(0.0, $gate - 0.4))}]
    set b [expr {min($top, max(0.0, $gate - 0.2))}]
    set fa [{*}$residual $a]
    set fb [{*}$residual $b]
    for {set step 0} {$step < 30 && abs($fb) > 1e-7} {incr step} {
        if {$fb == $fa} break
        set next [expr {$b - $fb*($b - $a)/($fb - $fa)}]
        set next [expr {min($top + 0.05, max(-0.05, $next))}]
        set a $b
        set fa $fb
        set b $next
        set fb [{*}$residual $b]
    }
    if {abs($fb) > 1e-5} {
        fail "$what at $corner did not settle with its gate at [format %.3f $gate] V"
    }
    if {$b < 0 || $b > $top} {
        fail "$what source at $corner lies at [format %.3f $b] V, outside the tables' 0 to $top V"
    }
    return $b
}

# odd third-order coefficient over the first from a transfer sampled at the
# half and full amplitude on both sides, as a third harmonic for that amplitude
proc ::bolsiz::size::third_harmonic {transfer amplitude} {
    set full [expr {[{*}$transfer $amplitude] - [{*}$transfer [expr {-$amplitude}]]}]
    set half [expr {[{*}$transfer [expr {$amplitude/2.0}]] - [{*}$transfer [expr {-$amplitude/2.0}]]}]
    # full = 2(c1 a + c3 a^3), half = 2(c1 a/2 + c3 a^3/8)
    set c3 [expr {($full - 2.0*$half)/(2.0*0.75*pow($amplitude, 3))}]
    set c1 [expr {($full/2.0 - $c3*pow($amplitude, 3))/$amplitude}]
    if {$c1 == 0} {
        fail "a transfer with no gain"
    }
    return [expr {abs($c3)*$amplitude*$amplitude/(4.0*abs($c1))}]
}

# sampler core: hold capacitor, follower and track sink for a unit count of C_H

proc ::bolsiz::size::hold_cap {context count} {
    set capacitor [choice $context capacitor]
    set values {}
    foreach corner [corner_names $context] {
        dict set values $corner [expr {$count*[capacitance $context $corner [dict get $capacitor model] [dict get $capacitor side]]}]
    }
    return $values
}

proc ::bolsiz::size::sampler_core {context count level} {
    variable memo
    set key [list sampler_core $count $level]
    if {![info exists memo($key)]} {
        set memo($key) [sampler_sized $context $count $level]
    }
    return $memo($key)
}

proc ::bolsiz::size::sampler_sized {context count level} {
    set follower [choice $context follower]
    set model [dict get $follower model]
    set length [dict get $follower l]
    set finger [dict get $follower finger]
    set capacitors [hold_cap $context $count]
    set floor [expr {[memory_floor $context]*(1 + [choice $context bandwidth_margin])}]
    set pi $::bolsiz::size::pi

    # the least track current whose bandwidth at the slowest corner clears the
    # memory floor, with the follower's width from its gm/ID at tt
    set point [device $context tt $model $length 0.5 gmid [dict get $follower gmid]]
    set units [expr {max(1, int(ceil(2*$pi*$floor*[dict get $capacitors tt]*0.8/[dict get $follower gmid]/[target $context unit])))}]
    for {set pass 0} {$pass < 200} {incr pass} {
        set current [expr {$units*[target $context unit]}]
        for {set again 0} {$again < 2} {incr again} {
            set fingers [expr {max(1, int(round($current*1e6/[dict get $point idw]/$finger)))}]
            set width [expr {$fingers*$finger}]
            set state [follower $context tt $model $length $width $current $level]
            set point [device $context tt $model $length [dict get $state source] gmid [dict get $follower gmid]]
        }
        set core [dict create count $count capacitors $capacitors units $units current $current \
            fingers $fingers width $width model $model length $length]
        set replica [replica $context $core $level]
        set corners {}
        set slowest {}
        foreach corner [corner_names $context] {
            set state [follower $context $corner $model $length $width $current $level]
            set load [expr {[dict get $capacitors $corner] + [hold_parasitic $context $corner $state $replica $model $length $level]}]
            dict set state load $load
            dict set state bandwidth [expr {[dict get $state gm]/([dict get $state gain]*2*$pi*$load)}]
            dict set corners $corner $state
            if {$slowest eq "" || [dict get $state bandwidth] < $slowest} {
                set slowest [dict get $state bandwidth]
            }
        }
        set slew [slew_time $context $core $corners]
        if {$slowest >= $floor && $slew <= [choice $context slew_share]*[target $context track_time]} break
        incr units
    }

    # the sink sits below H at the trough, less the steering drop; its unit is
    # the tails' and not a quieter one, because the same unit pulls G down in
    # hold, and a strongly inverted unit leaves saturation early and lets the
    # input step reach H before the follower is cut off
    set room 10
    foreach corner [corner_names $context] {
        set trough [follower $context $corner $model $length $width $current [expr {$level - [target $context output_amplitude]}]]
        set room [expr {min($room, [dict get $trough source] - [choice $context steer drop])}]
    }
    set unit [tail_unit $context]
    dict set unit gmid [choice $context sink gmid]
    foreach corner [corner_names $context] {
        if {[dict get [unit_point $context $corner $unit] vdsat] > $room - [choice $context sink margin]} {
            infeasible sfdr "the track sink has [format %.0f [expr {$room*1e3}]] mV of room at $corner, too little for its unit"
        }
    }
    return [dict merge $core [dict create corners $corners unit $unit room $room replica $replica floor $floor slew $slew]]
}

# longest time the track sink takes to pull H down by the largest change
# between successive samples (the full swing, near Nyquist) at any corner
proc ::bolsiz::size::slew_time {context core corners} {
    set longest 0
    dict for {corner state} $corners {
        set step [expr {4*[target $context output_amplitude]*[dict get $state gain]/2}]
        set longest [expr {max($longest, [dict get $state load]*$step/[dict get $core current])}]
    }
    return $longest
}

# the track bandwidth that leaves the memory share of the last sample in the
# held value after a track phase
proc ::bolsiz::size::memory_floor {context} {
    return [expr {log(1.0/[choice $context track_memory])/(2*$::bolsiz::size::pi*[target $context track_time])}]
}

# H carries the replica's inverted channel in track and the wiring, besides C_H
proc ::bolsiz::size::hold_parasitic {context corner state replica model length level} {
    set source [dict get $state source]
    set copy [device $context $corner $model $length [expr {min($::bolsiz::size::top, $source)}] vgs [expr {$level - $source}]]
    return [expr {1e-15*([dict get $replica width]*[dict get $copy cgg] + [choice $context hold_wiring_ff])}]
}

# replica width that best cancels the follower's hold coupling over corners,
# hold levels and gate drops
proc ::bolsiz::size::replica {context core level} {
    set follower [choice $context follower]
    set model [dict get $core model]
    set length [dict get $core length]
    set finger [dict get $follower finger]
    set amplitude [target $context output_amplitude]
    set passives [dict get $context passives]

    # coupling per um of the follower and of a replica at every hold point
    set points {}
    foreach corner [corner_names $context] {
        foreach shift [list [expr {-$amplitude}] 0 $amplitude] {
            set hold [dict get [follower $context $corner $model $length [dict get $core width] [dict get $core current] [expr {$level + $shift}]] source]
            set hold [expr {min(0.8, max(0.3, $hold))}]
            foreach drop {-0.7 -0.5 -0.3 -0.1} {
                lappend points [::bolsiz::passives::coupling $passives $corner $model $length $hold $drop follower] \
                    [::bolsiz::passives::coupling $passives $corner $model $length $hold $drop replica]
            }
        }
    }
    set best {}
    for {set fingers 1} {$fingers <= 2*[dict get $core fingers]} {incr fingers} {
        set width [expr {$fingers*$finger}]
        set residual 0
        set uncancelled 0
        foreach {coupling cancel} $points {
            set coupling [expr {[dict get $core width]*$coupling}]
            set residual [expr {max($residual, abs($coupling - $width*$cancel))}]
            set uncancelled [expr {max($uncancelled, $coupling)}]
        }
        if {$best eq "" || $residual < [dict get $best residual]} {
            set best [dict create fingers $fingers width $width residual $residual uncancelled $uncancelled]
        }
    }
    return $best
}

# output buffer for a count of load MIM units: current from settling in hold

proc ::bolsiz::size::output_buffer {context count holds} {
    variable memo
    set key [list output_buffer $count $holds [least $context output]]
    if {![info exists memo($key)]} {
        if {[catch {output_sized $context $count $holds} result options]} {
            set memo($key) [list error $result $options]
        } else {
            set memo($key) [list ok $result]
        }
    }
    lassign $memo($key) status result options
    if {$status eq "error"} {
        return -options $options $result
    }
    return $result
}

proc ::bolsiz::size::output_sized {context count holds} {
    set design [choice $context output_follower]
    set model [dict get $design model]
    set length [dict get $design l]
    set finger [dict get $design finger]
    set capacitor [choice $context capacitor]
    set settle [expr {[target $context hold_time]/log(pow(2, [target $context resolution] + 1))}]
    set loads {}
    foreach corner [corner_names $context] {
        dict set loads $corner [expr {$count*[capacitance $context $corner [dict get $capacitor model] [dict get $capacitor side]] + [target $context load]}]
    }
    set point [device $context tt $model $length 0.4 gmid [dict get $design gmid]]
    set current [expr {[dict get $loads tt]/$settle/[dict get $design gmid]}]
    set units [expr {max(1, int(ceil($current/[target $context unit] - 1e-9)))}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set current [expr {$units*[target $context unit]}]
        set fingers [expr {max([least $context output], int(round($current*1e6/[dict get $point idw]/$finger)))}]
        set width [expr {$fingers*$finger}]
        set slow 0
        set corners {}
        foreach corner [corner_names $context] {
            set state [follower $context $corner $model $length $width $current [dict get $holds $corner]]
            set tau [expr {[dict get $loads $corner]*[dict get $state gain]/[dict get $state gm]}]
            dict set state tau $tau
            dict set corners $corner $state
            if {$tau > $settle} {
                set slow 1
            }
        }
        if {!$slow} break
        incr units
    }
    if {$slow} {
        infeasible supply_current "the output follower cannot settle in hold within 40 more units"
    }

    # the output sink sits at the output, at its lowest with H at the trough;
    # at the peak the output must stay within the tables
    set room 10
    dict for {corner state} $corners {
        set gain [dict get $state gain]
        set swing [expr {$gain*[target $context output_amplitude]}]
        follower $context $corner $model $length $width $current [expr {[dict get $holds $corner] + $swing}]
        set low [follower $context $corner $model $length $width $current [expr {[dict get $holds $corner] - $swing}]]
        set room [expr {min($room, [dict get $low source])}]
    }
    set unit [quiet_unit $context $room]
    return [dict create count $count loads $loads units $units current $current fingers $fingers \
        width $width model $model length $length corners $corners settle $settle unit $unit room $room]
}

# bias block: an n-channel diode and mirror turn IBIAS round into a
# p-channel diode whose copies feed each block's own diode; the copies must
# keep their Vdsat and margin above the highest block diode at every corner
proc ::bolsiz::size::bias_block {context units} {
    set design [choice $context bias]
    set model [dict get $design model]
    set length [dict get $design l]
    set finger [dict get $design finger]
    set current [target $context ibias]
    set point [device $context tt $model $length 0 gmid [dict get $design gmid]]
    set fingers [expr {max(1, int(round($current*1e6/[dict get $point idw]/$finger)))}]
    set width [expr {$fingers*$finger}]
    set density [expr {$current*1e6/$width}]
    set corners {}
    foreach corner [corner_names $context] {
        set source [device $context $corner $model $length 0 idw $density]
        set highest 0
        foreach unit $units {
            set highest [expr {max($highest, [dict get [unit_point $context $corner $unit] vgs])}]
        }
        set room [expr {[target $context vdda] - $highest - [dict get $source vdsat]}]
        if {$room < [dict get $design margin]} {
            infeasible supply_current "the bias copies keep [format %.0f [expr {$room*1e3}]] mV over Vdsat at $corner above a block diode of [format %.3f $highest] V, against [format %.0f [expr {[dict get $design margin]*1e3}]] mV"
        }
        dict set corners $corner [dict create vsg [dict get $source vgs] vdsat [dict get $source vdsat] diode $highest room $room]
    }
    return [dict create model $model length $length finger $finger fingers $fingers width $width corners $corners]
}

# offset trim of the output buffer: a diode of the block's bias units on
# OFFP or OFFN whose copy adds to that side's sink; at a pin current of
# IBIAS the copy moves the output by trim_range times the offset limit
# referred to the input, with trim_margin to spare for the model's error, at
# the corner that needs the most; the follower's gm is taken at its current
# with the copy's added, because the trim raises it by about a tenth
proc ::bolsiz::size::trim_units {context core output gain} {
    set units 1
    for {set pass 0} {$pass < 20} {incr pass} {
        set needed 0
        dict for {corner state} [dict get $core corners] {
            set stage [dict get $output corners $corner]
            set through [expr {$gain*[dict get $state gain]}]
            set current [dict get $output current]
            set gm [expr {[dict get $stage gm]*sqrt(($current + $units*[target $context unit])/$current)}]
            set need [expr {[choice $context trim_range]*(1 + [choice $context trim_margin])*[target $context offset_limit]*$through*$gm}]
            if {$need > $needed} {
                set needed $need
                set worst [list $corner [expr {1e3/$gm/$through}]]
            }
        }
        set next [expr {max(1, int(ceil($needed/[target $context unit] - 1e-9)))}]
        if {$next == $units} break
        set units $next
    }
    lassign $worst corner per_amp
    return [dict create units $units current [expr {$units*[target $context unit]}] corner $corner \
        range_mv [expr {$units*[target $context unit]*$per_amp}]]
}

# input buffer

# load resistor for a level and current: nominal length on its grid, and the
# value and level at every corner
proc ::bolsiz::size::loads {context level current} {
    set resistor [choice $context load_resistor]
    set model [dict get $resistor model]
    set strips [dict get $resistor strips]

    # the branch tails add their current to each load, and their size
    # follows R1, so the two are solved together
    set extra 0
    set settled 0
    for {set pass 0} {$pass < 8} {incr pass} {
        set ohms [expr {([target $context vdda] - $level)/($current + $extra)}]
        set length [round_to [::bolsiz::passives::length [dict get $context passives] tt $model [expr {$strips*$ohms}]] [dict get $resistor grid]]
        set source [round_to [expr {$length/[target $context gain]}] [dict get $resistor grid]]
        set branches [branch_for $context [expr {[resistance $context tt $model $source]/$strips}]]
        set next [expr {2*[dict get $branches current]}]
        if {$next == $extra} {
            set settled 1
            break
        }
        set extra $next
    }
    if {!$settled} {
        fail "the load and the branch current do not settle at a level of $level V and a tail of [expr {$current*1e6}] uA"
    }
    set corners {}
    foreach corner [corner_names $context] {
        set load [expr {[resistance $context $corner $model $length]/$strips}]
        dict set corners $corner [dict create load $load degeneration [expr {[resistance $context $corner $model $source]/$strips}] \
            level [expr {[target $context vdda] - ($current + $extra)*$load}]]
    }
    return [dict create model $model length $length source_length $source strips $strips corners $corners branch_current $extra]
}

# pair operating point with the source found from the input and Vgs
proc ::bolsiz::size::pair_point {context corner width current input} {
    set pair [choice $context pair]
    set density [expr {$current*1e6/$width}]
    set source [settle $context $corner [dict get $pair model] [dict get $pair l] $density $input "input pair"]
    set point [device $context $corner [dict get $pair model] [dict get $pair l] $source idw $density]
    dict set point source $source
    return $point
}

# margins of the tail sinks at the input trough and of M1 at the peak
proc ::bolsiz::size::pair_margins {context width current resistors unit step} {
    set low [expr {[target $context common_mode] - [target $context common_mode_range]}]
    set high [expr {[target $context common_mode] + [target $context common_mode_range]}]
    set amplitude [target $context input_amplitude]
    set swing [target $context output_amplitude]
    set tails {}
    set pairs {}
    foreach corner [corner_names $context] {
        set load [dict get $resistors corners $corner load]
        set signal [expr {$swing/$load}]
        set sink [unit_point $context $corner $unit]
        set trough [pair_point $context $corner $width [expr {$current - $signal}] [expr {$low - $amplitude}]]
        dict set tails $corner [expr {[dict get $trough source] - [dict get $sink vdsat]}]
        set peak [pair_point $context $corner $width [expr {$current + $signal}] [expr {$high + $amplitude}]]
        set drain [expr {[dict get $resistors corners $corner level] - $swing - $step*$load}]
        dict set pairs $corner [expr {$drain - [dict get $peak source] - [dict get $peak vdsat]}]
    }
    return [dict create tail $tails pair $pairs]
}

# narrowest pair, in fingers, whose tail sinks keep their margin everywhere
proc ::bolsiz::size::pair_width {context current resistors unit step} {
    variable memo
    set key [list pair_width $current $resistors $unit $step]
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    set memo($key) [pair_narrowest $context $current $resistors $unit $step]
    return $memo($key)
}

proc ::bolsiz::size::pair_narrowest {context current resistors unit step} {
    set finger [choice $context pair finger]
    set need [choice $context tail_margin]
    set low 1
    set high 400
    set margins [pair_margins $context [expr {$high*$finger}] $current $resistors $unit $step]
    if {[lindex [worst [dict get $margins tail] min] 1] < $need} {
        lassign [worst [dict get $margins tail] min] corner value
        infeasible sfdr "the tail sinks of the input pair have [format %.0f [expr {$value*1e3}]] mV at $corner with a pair of [expr {$high*$finger}] um"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        set margins [pair_margins $context [expr {$middle*$finger}] $current $resistors $unit $step]
        if {[lindex [worst [dict get $margins tail] min] 1] >= $need} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# per-side output noise density of the buffer, and its parts, at one corner
proc ::bolsiz::size::buffer_density {context corner width current resistors unit branch} {
    set pair [choice $context pair]
    set boltzmann $::bolsiz::size::boltzmann
    set kelvin [kelvin $context $corner]
    set four [expr {4*$boltzmann*$kelvin}]
    set load [dict get $resistors corners $corner load]
    set conductance [expr {1.0/[dict get $resistors corners $corner degeneration]}]
    set point [pair_point $context $corner $width $current [target $context common_mode]]
    set gm [expr {[dict get $point gmid]*$current}]
    set sink [unit_point $context $corner $unit]
    set tail [expr {[dict get $sink gmid]*$current}]
    set split [expr {$gm/($gm + $conductance)}]
    set parts [dict create \
        load [expr {$four*$load}] \
        degeneration [expr {$four*$conductance*$split*$split*$load*$load}] \
        pair [expr {$four*[dict get $point gamma]*$gm*pow(1 - $split, 2)*$load*$load}] \
        tails [expr {$four*[dict get $sink gamma]*$tail*$split*$split*$load*$load}] \
        branches [expr {2*$four*[dict get $branch gamma]*[dict get $branch gm]*$load*$load}]]
    set total 0
    foreach value [dict values $parts] {
        set total [expr {$total + $value}]
    }
    return [dict create total $total parts $parts gm $gm split $split]
}

# kT/C of the coupling node, whose bias resistor's noise lies far below the
# track band and is sampled whole; differential, at the buffer output
proc ::bolsiz::size::sense_noise {context corner resistors branches} {
    set sense [dict get $branches sense]
    set source [expr {[dict get $sense coupling] + [dict get $sense gate]}]
    set input [expr {$source + [dict get $branches shunt]*[dict get $sense unit]}]
    set gain [expr {[dict get $branches corners $corner gm]*[dict get $resistors corners $corner load]}]
    return [expr {2*$gain*$gain*$::bolsiz::size::boltzmann*[kelvin $context $corner]*(1.0/$source + 1.0/$input)}]
}

# compensation branches: alpha = A_V gm from 2 alpha = 1/R1 (equation 2 of
# section 3.1 of the reference paper). Each branch is a pair that draws its
# differential current g vd from the two outputs, so one branch gives the
# paper's alpha with g = 2 alpha / A_V. Returns alpha and g in S.
proc ::bolsiz::size::alpha {degeneration voltage_gain} {
    if {$degeneration <= 0} {
        fail "the degeneration resistor must be positive"
    }
    if {$voltage_gain <= 0} {
        fail "the branch voltage gain must be positive"
    }
    set alpha [expr {1.0/(2.0*$degeneration)}]
    return [dict create alpha $alpha gm [expr {2*$alpha/$voltage_gain}]]
}

# sense coupling: C_C from the pair's source to the gate of one device of
# the branch pair, and as much again from the input to the other gate, which
# a shunt to VSS divides further; both gates carry nearly the same signal, so
# the branch pair's source follows them and only cgg - cgs loads the coupling
proc ::bolsiz::size::sense_gain {context width {shunt 0}} {
    set design [choice $context branch]
    set capacitor [choice $context capacitor]
    set unit [capacitance $context tt [dict get $capacitor model] [dict get $capacitor side]]
    set coupling [expr {[dict get $design sense_units]*$unit}]
    set point [device $context tt [dict get $design model] [dict get $design l] 0 gmid [dict get $design gmid]]
    set gate [expr {1e-15*($width*([dict get $point cgg] - [dict get $point cgs]) + [dict get $design wiring_ff])}]
    return [dict create gain [expr {$coupling/($coupling + $gate)}] \
        input [expr {$coupling/($coupling + $gate + $shunt*$unit)}] coupling $coupling gate $gate unit $unit]
}

# Vgs difference of the pair at a signal current: each source moves by R1
# times it, so the body effect of the source swing is part of the drift
proc ::bolsiz::size::drift {context corner width current degeneration signal} {
    set pair [choice $context pair]
    set centre [pair_point $context $corner $width $current [target $context common_mode]]
    set source [dict get $centre source]
    set values {}
    foreach sign {1 -1} {
        set vsb [expr {max(0.0, min($::bolsiz::size::top, $source + $sign*$degeneration*$signal))}]
        set point [device $context $corner [dict get $pair model] [dict get $pair l] $vsb idw \
            [expr {($current + $sign*$signal)*1e6/$width}]]
        lappend values [dict get $point vgs]
    }
    return [expr {[lindex $values 0] - [lindex $values 1]}]
}

# linear share of the drift: dVgs1 = epsilon R1 i near the centre
proc ::bolsiz::size::drift_slope {context corner width current degeneration load} {
    set peak [expr {[target $context output_amplitude]/$load}]
    set small [expr {$peak/4}]
    return [expr {[drift $context $corner $width $current $degeneration $small]/$small/(2*$degeneration)}]
}

# branch devices sized at tt for a share of that g at the R1 of tt; at other
# corners the same current gives the corner's g
proc ::bolsiz::size::branch {context resistors unit} {
    return [branch_for $context [dict get $resistors corners tt degeneration]]
}

proc ::bolsiz::size::branch_for {context degeneration} {
    variable memo
    set key [list branch_for $degeneration [least $context branch]]
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    set design [choice $context branch]
    set point [device $context tt [dict get $design model] [dict get $design l] 0 gmid [dict get $design gmid]]
    set gain 0.9
    set share [dict get $design alpha_share]
    for {set pass 0} {$pass < 6} {incr pass} {
        set target [alpha $degeneration $gain]
        set current [expr {$share*[dict get $target gm]/[dict get $design gmid]}]
        set units [expr {max(1, int(ceil(2*$current/[target $context unit] - 1e-9)))}]
        set current [expr {$units*[target $context unit]/2.0}]
        set fingers [expr {max([least $context branch], int(round($current*1e6/[dict get $point idw]/[dict get $design finger])))}]
        set fingers [expr {$fingers + $fingers % 2}]
        set width [expr {$fingers*[dict get $design finger]}]
        set sense [sense_gain $context $width]
        set gain [dict get $sense gain]
    }
    set corners {}
    foreach corner [corner_names $context] {
        set here [device $context $corner [dict get $design model] [dict get $design l] 0 idw [expr {$current*1e6/$width}]]
        dict set corners $corner [dict create gm [expr {[dict get $here gmid]*$current}] gamma [dict get $here gamma] gmid [dict get $here gmid]]
    }
    set memo($key) [dict create alpha [dict get $target alpha] gm [dict get $target gm] share $share gain $gain \
        units $units current $current fingers $fingers width $width corners $corners sense $sense shunt 0]
    return $memo($key)
}

# shunt units on the input side's gate that take the linear part of the
# drift out of the branch input: input gain / A_V = 1/(1 + epsilon) at tt
proc ::bolsiz::size::branch_shunt {context branches pair_width current resistors} {
    set epsilon [drift_slope $context tt $pair_width $current \
        [dict get $resistors corners tt degeneration] [dict get $resistors corners tt load]]
    set sense [dict get $branches sense]
    set wanted [expr {[dict get $sense gain]/(1 + $epsilon)}]
    set total [expr {[dict get $sense coupling]/$wanted - [dict get $sense coupling] - [dict get $sense gate]}]
    set shunt [expr {max(0, int(round($total/[dict get $sense unit])))}]
    dict set branches shunt $shunt
    dict set branches epsilon $epsilon
    dict set branches sense [sense_gain $context [dict get $branches width] $shunt]
    return $branches
}

# third harmonic of the buffer from the Vgs difference of the pair, with the
# branches at a given alpha (zero for off)
proc ::bolsiz::size::buffer_harmonic {context corner width current resistors alpha {branch {}}} {
    set degeneration [dict get $resistors corners $corner degeneration]
    set amplitude [expr {2*[target $context input_amplitude]}]
    set peak [expr {[target $context output_amplitude]/[dict get $resistors corners $corner load]}]
    foreach share {0.5 1.0} {
        set difference($share) [drift $context $corner $width $current $degeneration [expr {$share*$peak}]]
    }
    # difference = k1 i + k3 i^3 from the half and full current
    set k3 [expr {($difference(1.0) - 2*$difference(0.5))/(0.75*pow($peak, 3))}]
    set k1 [expr {($difference(1.0) - $k3*pow($peak, 3))/$peak}]
    set bulk [expr {2*$degeneration + $k1}]
    set residual [expr {$alpha/(1 + $alpha*$k1) - 1.0/$bulk}]
    set harmonic [expr {abs($k3)/($bulk*$bulk)*abs($residual)*$amplitude*$amplitude/4.0}]
    if {$alpha <= 0 || $branch eq ""} {
        return $harmonic
    }

    # the branch pair's own third order: its input is the cubic of the drift
    # and what the input-side divider leaves of the linear part
    set gain [dict get $branch gain]
    set input [dict get $branch input]
    set epsilon [expr {$k1/(2*$degeneration)}]
    set drive [expr {abs($input*(1 + $epsilon) - $gain)*$degeneration*$peak + $input*abs($k3)*pow($peak, 3)/2}]
    set argument [expr {$drive*[dict get $branch gmid]/2}]
    set share [expr {2*$alpha/$gain*$drive/$peak}]
    return [expr {$harmonic + $share*$argument*$argument/12.0}]
}

# track switch: third harmonic from the curvature of its resistance over the
# swing, omega C_G b / 4
proc ::bolsiz::size::switch_harmonic {context corner fingers level gate_cap} {
    set design [choice $context track_switch]
    set width [expr {$fingers*[dict get $design finger]}]
    set swing [target $context output_amplitude]
    foreach shift [list [expr {-$swing}] 0 $swing] name {low middle high} {
        set value($name) [expr {1.0/([conductance $context $corner [dict get $design model] [dict get $design l] [target $context vddh] [expr {$level + $shift}]]*$width)}]
    }
    set bow [expr {($value(low) + $value(high))/2 - $value(middle)}]
    set omega [expr {2*$::bolsiz::size::pi*[target $context input_frequency]}]
    return [dict create harmonic [expr {abs($omega*$gate_cap*$bow/4.0)}] high $value(high) low $value(low) middle $value(middle)]
}

# capacitance on G in track: the follower less its bootstrapped part, the
# replica on the other side, half the switch channel, and wiring
proc ::bolsiz::size::gate_cap {context corner core replica switch_width level} {
    set follower [dict get $core corners $corner]
    set point [dict get $follower point]
    set source [dict get $follower source]
    set width [dict get $core width]
    set track [expr {$width*([dict get $point cgg] - [dict get $follower gain]*[dict get $point cgs])}]
    set vgs [expr {$level - $source}]
    set copy [device $context $corner [dict get $core model] [dict get $core length] [expr {min($::bolsiz::size::top, $source)}] vgs $vgs]
    set mirror [expr {[dict get $replica width]*[dict get $copy cgg]}]
    set design [choice $context track_switch]
    set on [expr {[target $context vddh] - $level}]
    set channel [device $context $corner [dict get $design model] [dict get $design l] [expr {min($::bolsiz::size::top, $level)}] vgs [expr {min(1.2, $on)}]]
    set switch [expr {$switch_width*[dict get $channel cgg]/2}]
    return [expr {1e-15*($track + $mirror + $switch + [choice $context gate_wiring_ff])}]
}

# sampled noise: buffer density through the follower's one-pole track
# bandwidth, the follower and sink noise on C_H, and the output follower's on
# its load; differential, at one corner
proc ::bolsiz::size::noise_terms {context corner density core output {sense 0}} {
    set pi $::bolsiz::size::pi
    set boltzmann $::bolsiz::size::boltzmann
    set kelvin [kelvin $context $corner]
    set state [dict get $core corners $corner]
    set gain [dict get $state gain]
    set buffer [expr {(2*$density*$pi/2*[dict get $state bandwidth] + $sense)*$gain*$gain}]
    set sink [unit_point $context $corner [dict get $core unit]]
    set sink_gm [expr {[dict get $sink gmid]*[dict get $core current]}]
    set conductance [expr {[dict get $state gm]/$gain}]
    set hold [expr {2*$boltzmann*$kelvin/[dict get $state load]*([dict get $state point gamma]*$gain + [dict get $sink gamma]*$sink_gm/$conductance)}]
    set stage [dict get $output corners $corner]
    set follow [dict get $stage gain]
    set sink [unit_point $context $corner [dict get $output unit]]
    set sink_gm [expr {[dict get $sink gmid]*[dict get $output current]}]
    set conductance [expr {[dict get $stage gm]/$follow}]
    set out [expr {2*$boltzmann*$kelvin/[dict get $output loads $corner]*([dict get $stage point gamma]*$follow + [dict get $sink gamma]*$sink_gm/$conductance)}]
    set total [expr {$follow*$follow*($buffer + $hold) + $out}]
    return [dict create buffer [expr {sqrt($follow*$follow*$buffer)}] hold [expr {sqrt($follow*$follow*$hold)}] \
        output [expr {sqrt($out)}] total [expr {sqrt($total)}]]
}

# the most tail units, up to a bound, whose load and branch currents leave R2
# within the resistor table at this level
proc ::bolsiz::size::most_units {context level bound} {
    variable memo
    set key [list most_units $level $bound]
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    set units $bound
    # only a load below the resistor table's range ends a count; any other
    # error is passed on
    while {$units > 10} {
        try {
            loads $context $level [expr {$units*[target $context unit]}]
            break
        } trap {BOLSIZ PASSIVES} {} {
            incr units -1
        }
    }
    set memo($key) $units
    return $units
}

# buffer at a fixed level, for given sampler and output stages: the least
# tail current whose noise meets the target at every hot corner
proc ::bolsiz::size::buffer_at {context level core output bound} {
    set step [choice $context buffer_step]
    set low 10
    set high [most_units $context $level 150]
    set result {}
    set tried {}
    while {1} {
        set middle [expr {$result eq "" && $tried eq "" ? $high : ($low + $high)/2}]
        set current [expr {$middle*[target $context unit]}]
        set design [buffer_design $context $level $current $core $output $step]
        set noise [lindex [worst [dict get $design noise] max] 1]
        if {$tried eq ""} {
            set tried 1
            if {$noise > $bound} {
                return [dict create feasible 0 noise $noise design $design]
            }
            set result $design
            continue
        }
        if {$noise <= $bound} {
            set high $middle
            set result $design
        } else {
            set low $middle
        }
        if {$high - $low <= 1} break
    }
    return [dict create feasible 1 design $result]
}

proc ::bolsiz::size::buffer_design {context level current core output step} {
    set unit [tail_unit $context]
    set resistors [loads $context $level $current]
    set hold_units [expr {max(1, int(floor($step/([target $context unit]*[lindex [worst [dict map {corner entry} [dict get $resistors corners] {dict get $entry load}] max] 1]) + 1e-9)))}]
    set hold_step [expr {$hold_units*[target $context unit]}]
    set fingers [expr {max([least $context pair], [pair_width $context $current $resistors $unit $hold_step])}]
    set multiple [choice $context pair multiple]
    set fingers [expr {$multiple*int(ceil($fingers/double($multiple)))}]
    set width [expr {$fingers*[choice $context pair finger]}]
    set branches [branch_shunt $context [branch $context $resistors $unit] $width $current $resistors]
    set noise {}
    set densities {}
    foreach corner [dict get $context hot] {
        set density [buffer_density $context $corner $width $current $resistors $unit [dict get $branches corners $corner]]
        dict set densities $corner $density
        dict set noise $corner [dict get [noise_terms $context $corner [dict get $density total] $core $output \
            [sense_noise $context $corner $resistors $branches]] total]
    }
    set margins [pair_margins $context $width $current $resistors $unit $hold_step]
    return [dict create level $level current $current units [expr {int(round($current/[target $context unit]))}] \
        resistors $resistors fingers $fingers width $width branches $branches noise $noise densities $densities \
        margins $margins hold_units $hold_units unit $unit]
}

# VDDA current: the tails, the track sinks, the hold sinks over their share of
# the period, the output sinks and the branch tails; the mirrors are ideal
proc ::bolsiz::size::supply {context buffer core output hold_units} {
    set unit [target $context unit]
    set duty [expr {[target $context hold_time]/[target $context period]}]
    set bias [expr {([choice $context bias outputs] + 1)*[target $context ibias]}]
    return [expr {2*[dict get $buffer current] + 2*[dict get $core current] + 2*$hold_units*$unit*$duty + \
        2*[dict get $output current] + 2*[dict get $buffer branches units]*$unit + $bias}]
}

# one pass at a fixed level over the hold and load capacitor counts: the
# least supply current that meets the noise target; failing that, the noise
# limit; failing that, the quietest design within the supply target, which
# then misses its noise row but keeps the supply row's margin
proc ::bolsiz::size::search {context level} {
    foreach bound [list [target $context noise_target] [target $context noise_limit]] {
        set pass [search_at $context $level $bound]
        if {[dict get $pass best] ne ""} {
            return [dict get $pass best]
        }
    }
    set quietest [dict get $pass quietest]
    if {$quietest eq ""} {
        infeasible hold_noise "no design of [join [choice $context hold_cap_units] {, }] hold and [join [choice $context load_cap_units] {, }] load capacitor units stays within [format %.2f [expr {[target $context supply_target]*1e3}]] mA ([string map {{size: } {}} [dict get $pass reason]])"
    }
    return [dict remove $quietest noise]
}

proc ::bolsiz::size::search_at {context level bound} {
    set best {}
    set quietest {}
    set reason "no load tried"
    foreach count [choice $context hold_cap_units] {
        set core [sampler_core $context $count $level]
        set holds {}
        dict for {corner state} [dict get $core corners] {
            dict set holds $corner [dict get $state source]
        }
        foreach loads [choice $context load_cap_units] {
            if {[catch {output_buffer $context $loads $holds} output]} {
                set reason $output
                continue
            }
            set buffer [buffer_at $context $level $core $output $bound]
            if {[dict get $buffer feasible]} {
                set design [dict get $buffer design]
                set current [supply $context $design $core $output [dict get $design hold_units]]
                if {$current <= [target $context supply_limit] && ($best eq "" || $current < [dict get $best supply])} {
                    set best [dict create supply $current core $core output $output buffer $design]
                }
                if {$current <= [target $context supply_limit]} continue
            }
            set capped [buffer_capped $context $level $core $output [target $context supply_target]]
            if {$capped eq ""} continue
            set noise [lindex [worst [dict get $capped noise] max] 1]
            if {$quietest eq "" || $noise < [dict get $quietest noise]} {
                set current [supply $context $capped $core $output [dict get $capped hold_units]]
                set quietest [dict create supply $current core $core output $output buffer $capped noise $noise]
            }
        }
    }
    return [dict create best $best quietest $quietest reason $reason]
}

# the buffer at the most tail current that keeps the supply within a ceiling
proc ::bolsiz::size::buffer_capped {context level core output ceiling} {
    set step [choice $context buffer_step]
    set low 10
    set high [most_units $context $level 150]
    set found {}
    while {$high >= $low} {
        set middle [expr {($low + $high)/2}]
        set design [buffer_design $context $level [expr {$middle*[target $context unit]}] $core $output $step]
        if {[supply $context $design $core $output [dict get $design hold_units]] <= $ceiling} {
            set found $design
            set low [expr {$middle + 1}]
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $found
}

# the level: lowest on its grid at which M1 keeps its margin at every corner
# in both phases; the offset step then widens the branch pair or the output
# follower, whichever has the larger term, up to three times its width, and
# both repeat until neither moves; the input pair is left alone because a
# wider pair lowers M1's margin and raises the level that S_G must pass
proc ::bolsiz::size::solve {context} {
    set grid [choice $context level_grid]
    set need [choice $context pair_margin]
    set level 0.85
    set seen {}
    set spent {}
    set first {}
    set best [search $context $level]
    for {set pass 0} {$pass < 30} {incr pass} {
        set buffer [dict get $best buffer]
        lassign [worst [dict get $buffer margins pair] min] corner margin
        set next [format %.4f [grid_up [expr {$level - ($margin - $need)}] $grid]]
        lappend seen [list $level [dict get $context least]]

        # a lower level that was already tried failed its margin, so stay
        set lower [expr {$margin >= $need && $next < $level && [list $next [dict get $context least]] ni $seen}]
        if {$margin < $need || $lower} {
            set level $next
            set best [search $context $level]
            continue
        }
        set offset [offset $context $best]
        if {[dict get $offset three_sigma] <= [target $context offset_target]} break
        if {[info exists previous] && [dict get $offset three_sigma] > 0.99*$previous} break
        set previous [dict get $offset three_sigma]

        # widen the device with the largest term that can still be widened
        set terms [dict get $offset terms]
        # the branch pair is not widened: its drains load the buffer outputs
        # with junction capacitance that sets the buffer's distortion
        set order [list output [dict get $terms output]]
        set widened 0
        foreach {key value} $order {
            if {$key in $spent} continue
            switch -- $key {
                pair { set fingers [dict get $buffer fingers] }
                branch { set fingers [dict get $buffer branches fingers] }
                output { set fingers [dict get $best output fingers] }
            }
            if {![dict exists $first $key]} {
                dict set first $key $fingers
            }
            set wider [expr {int(ceil($fingers*1.5))}]
            if {$wider > 3*[dict get $first $key]} {
                lappend spent $key
                continue
            }
            set trial $context
            dict set trial least $key $wider
            if {[catch {search $trial $level} wider]} {
                lappend spent $key
                continue
            }
            set context $trial
            set best $wider
            set widened 1
            break
        }
        if {!$widened} break
    }
    dict set best level $level
    dict set best least [dict get $context least]
    return $best
}

# sampler switches and hold sink, once the buffer is known

proc ::bolsiz::size::sampler_rest {context best} {
    set core [dict get $best core]
    set unit [dict get $core unit]
    set buffer [dict get $best buffer]
    set level [dict get $best level]
    set resistors [dict get $buffer resistors]
    set swing [target $context output_amplitude]
    set replica [dict get $core replica]

    # track switch: narrowest that meets its share of the SFDR at every corner
    set design [choice $context track_switch]
    set share [expr {pow(10, -[choice $context switch_sfdr_db]/20.0)}]
    set most [expr {int(floor([choice $context switch_width_max]/[dict get $design finger] + 1e-9))}]
    set chosen {}
    for {set fingers 1} {$fingers <= $most} {incr fingers} {
        set ok 1
        set figures {}
        foreach corner [corner_names $context] {
            set here [dict get $resistors corners $corner level]
            set cap [gate_cap $context $corner $core $replica [expr {$fingers*[dict get $design finger]}] $here]
            set harmonic [switch_harmonic $context $corner $fingers $here $cap]
            dict set harmonic gate_cap $cap
            dict set figures $corner $harmonic
            if {[dict get $harmonic harmonic] > $share} {
                set ok 0
            }
        }
        if {$ok} {
            set chosen $fingers
            break
        }
    }
    if {$chosen eq ""} {
        set worst [worst [dict map {corner entry} $figures {dict get $entry harmonic}] max]
        infeasible sfdr "a track switch of [choice $context switch_width_max] um leaves a third harmonic of [format %.1f [decibels [lindex $worst 1]]] dB at [lindex $worst 0] with the buffer at $level V"
    }

    set rest_caps [dict map {corner entry} $figures {dict get $entry gate_cap}]

    # hold sink and resistor: the drop must take the sink out of saturation at
    # the signal peak at every corner
    set hold_units [dict get $buffer hold_units]
    set hold_current [expr {$hold_units*[target $context unit]}]
    set resistor [choice $context hold_resistor]
    set length 0
    foreach corner [corner_names $context] {
        set sink [unit_point $context $corner $unit]
        set here [dict get $resistors corners $corner]
        set need [expr {([dict get $here level] + $swing + [dict get $sink vdsat])/$hold_current - [dict get $here load]}]
        set length [expr {max($length, [::bolsiz::passives::length [dict get $context passives] $corner [dict get $resistor model] $need])}]
    }
    set length [grid_up $length [dict get $resistor grid]]

    # the input step at the start of hold reaches H while the sink slews G
    # through the follower's cut-off; the index t (1 - exp(-t / R_G C_G)) of
    # that slew time t, held under its design value, lengthens R_G
    set limit [expr {[choice $context hold_index_ps]*1e-12}]
    for {set tries 0} {$tries < 400} {incr tries} {
        set index [hold_index $context $core $resistors $rest_caps $hold_current [dict get $resistor model] $length]
        if {[lindex $index 0] <= $limit} break
        set length [expr {$length + [dict get $resistor grid]}]
    }
    if {[lindex $index 0] > $limit} {
        infeasible sfdr "the hold sink cannot cut the follower off in time: a slew index of [format %.0f [expr {[lindex $index 0]*1e12}]] ps against [choice $context hold_index_ps] ps"
    }

    # G in hold: the sink in triode against R2 + R_G, and the share of the
    # input that G still carries
    set holds {}
    foreach corner [corner_names $context] {
        set sink [unit_point $context $corner $unit]
        set overdrive [dict get $sink vdsat]
        set here [dict get $resistors corners $corner]
        set series [expr {[dict get $here load] + [resistance $context $corner [dict get $resistor model] $length]}]
        set floor [hold_floor [dict get $here level] $series $hold_current $overdrive]
        set slope [expr {$hold_current*(2.0/$overdrive - 2.0*$floor/($overdrive*$overdrive))}]
        set share [expr {1.0/(1.0 + $series*$slope)}]
        dict set holds $corner [dict create floor $floor share $share series $series \
            step [expr {([dict get $here level] - $floor)/$series*[dict get $here load]}]]
    }

    # steering and hold switches from their drop at the lowest source level
    set steer [switch_fingers $context steer [dict get $core current] [lowest_hold $core $level $swing]]
    set hold_switch [switch_fingers $context hold_switch $hold_current [lindex [worst [dict map {corner entry} $holds {dict get $entry floor}] max] 1]]

    return [dict create replica $replica switch_fingers $chosen switch $figures hold_units $hold_units \
        hold_current $hold_current hold_length $length holds $holds steer $steer hold_switch $hold_switch \
        hold_index $index]
}

# worst slew index over corners: the time for the hold sink to pull G from the
# top of the swing to the cut-off level below the lowest H, and the share of an
# input step that R_G C_G lets through in that time; with the corner
proc ::bolsiz::size::hold_index {context core resistors caps current model length} {
    set swing [target $context output_amplitude]
    set worst {}
    foreach corner [corner_names $context] {
        set trough [follower $context $corner [dict get $core model] [dict get $core length] [dict get $core width] \
            [dict get $core current] [expr {[dict get $resistors corners $corner level] - $swing}]]
        set cut [expr {[dict get $trough source] - [choice $context cut_drop]}]
        set top [expr {[dict get $resistors corners $corner level] + $swing}]
        set gate [dict get $caps $corner]
        set slew [expr {$gate*($top - $cut)/$current}]
        set tau [expr {[resistance $context $corner $model $length]*$gate}]
        set index [expr {$slew*(1 - exp(-$slew/$tau))}]
        if {$worst eq "" || $index > [lindex $worst 0]} {
            set worst [list $index $corner $slew $tau]
        }
    }
    return $worst
}

# G floor: (level - V)/series equals a square-law sink in triode
proc ::bolsiz::size::hold_floor {level series current overdrive} {
    set low 0.0
    set high $overdrive
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high)/2}]
        set sink [expr {$current*(2*$middle/$overdrive - pow($middle/$overdrive, 2))}]
        if {($level - $middle)/$series > $sink} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high)/2}]
}

proc ::bolsiz::size::lowest_hold {core level swing} {
    set lowest 10
    dict for {corner state} [dict get $core corners] {
        set lowest [expr {min($lowest, [dict get $state source] - $swing*[dict get $state gain])}]
    }
    return $lowest
}

proc ::bolsiz::size::switch_fingers {context name current level} {
    set design [choice $context $name]
    set drop [dict get $design drop]
    set fingers 1
    foreach corner [corner_names $context] {
        set conductance [conductance $context $corner [dict get $design model] [dict get $design l] [target $context vddh] [expr {max(0.0, $level)}]]
        set width [expr {$current/($drop*$conductance)}]
        set fingers [expr {max($fingers, int(ceil($width/[dict get $design finger] - 1e-9)))}]
    }
    return $fingers
}

package provide bolsiz::size 1.0

# predictions of the solved design at every corner

proc ::bolsiz::size::predict {context best rest} {
    set core [dict get $best core]
    set output [dict get $best output]
    set buffer [dict get $best buffer]
    set resistors [dict get $buffer resistors]
    set branches [dict get $buffer branches]
    set swing [target $context output_amplitude]
    set omega [expr {2*$::bolsiz::size::pi*[target $context input_frequency]}]
    set figures {}
    foreach corner [corner_names $context] {
        set level [dict get $resistors corners $corner level]
        set state [dict get $core corners $corner]
        set model [dict get $core model]
        set length [dict get $core length]
        set width [dict get $core width]
        set current [dict get $core current]

        # buffer, with the branches at their corner gm, off, and quartered
        set gain [dict get $branches gain]
        set alpha [expr {$gain*[dict get $branches corners $corner gm]/2}]
        set here [dict create gain $gain input [dict get $branches sense input] gmid [dict get $branches corners $corner gmid]]
        set on [buffer_harmonic $context $corner [dict get $buffer width] [dict get $buffer current] $resistors $alpha $here]
        set off [buffer_harmonic $context $corner [dict get $buffer width] [dict get $buffer current] $resistors 0]

        # a quartered branch device runs at four times the density, and its
        # smaller gate lets more of the drift through the coupling
        set design [choice $context branch]
        set narrow [device $context $corner [dict get $design model] [dict get $design l] 0 idw \
            [expr {4*[dict get $branches current]*1e6/[dict get $branches width]}]]
        set coupling [dict get $branches sense coupling]
        set gate [expr {[dict get $branches sense gate]/4}]
        set shunt [expr {[dict get $branches shunt]*[dict get $branches sense unit]}]
        set quarter_gain [expr {$coupling/($coupling + $gate)}]
        set quarter_input [expr {$coupling/($coupling + $gate + $shunt)}]
        set quarter_alpha [expr {$quarter_gain*[dict get $narrow gmid]*[dict get $branches current]/2}]
        set quarter [buffer_harmonic $context $corner [dict get $buffer width] [dict get $buffer current] $resistors $quarter_alpha \
            [dict create gain $quarter_gain input $quarter_input gmid [dict get $narrow gmid]]]

        # follower: static transfer and the swing of its time constant
        set follow [list apply {{context corner model length width current level shift} {
            dict get [::bolsiz::size::follower $context $corner $model $length $width $current [expr {$level + $shift}]] source
        } ::bolsiz::size} $context $corner $model $length $width $current $level]
        set static [third_harmonic $follow $swing]
        foreach shift [list [expr {-$swing}] 0 $swing] name {low middle high} {
            set here [follower $context $corner $model $length $width $current [expr {$level + $shift}]]
            set tau($name) [expr {[dict get $core capacitors $corner]*[dict get $here gain]/[dict get $here gm]}]
        }
        set dynamic [expr {abs($omega*(($tau(low) + $tau(high))/2 - $tau(middle))/4)}]

        # output follower about its hold level
        set stage [dict get $output corners $corner]
        set out [list apply {{context corner model length width current level shift} {
            dict get [::bolsiz::size::follower $context $corner $model $length $width $current [expr {$level + $shift}]] source
        } ::bolsiz::size} $context $corner [dict get $output model] [dict get $output length] [dict get $output width] [dict get $output current] [dict get $state source]]
        set buffered [third_harmonic $out [expr {$swing*[dict get $state gain]}]]

        set switch [dict get $rest switch $corner harmonic]

        # the bench reads one pole from the lag of H, which the pole at G adds to
        set frequency [target $context input_frequency]
        set series [expr {[dict get $resistors corners $corner load] + [dict get $rest switch $corner middle]}]
        set gate_pole [expr {1.0/(2*$::bolsiz::size::pi*$series*[dict get $rest switch $corner gate_cap])}]
        set lag [expr {atan($frequency/[dict get $state bandwidth]) + atan($frequency/$gate_pole)}]
        set reading [expr {$frequency/tan($lag)}]
        set held [expr {[dict get $state gain]/sqrt((1 + pow($frequency/[dict get $state bandwidth], 2))*(1 + pow($frequency/$gate_pole, 2)))}]
        set total [expr {$on + $switch + $static + $dynamic + $buffered}]
        set slow [slow_switch $context $corner $rest $level]

        # hold: the coupling residual through the share of the input on G
        set hold [dict get $rest holds $corner]
        set feed [feedthrough $context $corner $core [dict get $rest replica] $level [dict get $hold share]]

        dict set figures $corner [dict create \
            level $level hold_level [dict get $state source] track_gain [dict get $state gain] \
            track_bandwidth [dict get $state bandwidth] track_reading $reading track_held $held gate_pole $gate_pole buffer_on $on buffer_off $off buffer_quarter $quarter \
            switch $switch follower_static $static follower_dynamic $dynamic output $buffered total $total \
            buffer_sfdr [expr {-[decibels $on]}] \
            sfdr [expr {-[decibels $total]}] \
            sfdr_off [expr {-[decibels [expr {$total - $on + $off}]]}] \
            sfdr_quarter [expr {-[decibels [expr {$total - $on + $quarter}]]}] \
            sfdr_slow_switch [expr {-[decibels [expr {$total - $switch + $slow}]]}] \
            feedthrough [lindex $feed 0] feedthrough_bare [lindex $feed 1] \
            gate_floor [dict get $hold floor] gate_share [dict get $hold share] buffer_step [dict get $hold step] \
            pair_margin [dict get $buffer margins pair $corner] tail_margin [dict get $buffer margins tail $corner]]
    }
    return $figures
}

# the input buffer's share of the SFDR limit: the third harmonic left once
# the other stages take theirs at the corner where they take the most
proc ::bolsiz::size::buffer_share {context corners} {
    set others 0
    dict for {corner entry} $corners {
        set others [expr {max($others, [dict get $entry total] - [dict get $entry buffer_on])}]
    }
    set allowed [expr {pow(10, -[target $context sfdr_limit]/20.0) - $others}]
    if {$allowed <= 0} {
        infeasible sfdr "the stages after the input buffer leave it no share of the SFDR limit"
    }
    return [expr {-[decibels $allowed]}]
}

# S_G with its gate on the 1.2 V supply, in parallel with R_G
proc ::bolsiz::size::slow_switch {context corner rest level} {
    set design [choice $context track_switch]
    set width [expr {[dict get $rest switch_fingers]*[dict get $design finger]}]
    set hold [choice $context hold_resistor]
    set parallel [resistance $context $corner [dict get $hold model] [dict get $rest hold_length]]
    set swing [target $context output_amplitude]
    foreach shift [list [expr {-$swing}] 0 $swing] name {low middle high} {
        set conductance [expr {[conductance $context $corner [dict get $design model] [dict get $design l] [dict get $context spec supplies vdda] [expr {$level + $shift}]]*$width}]
        set value($name) [expr {1.0/($conductance + 1.0/$parallel)}]
    }
    set bow [expr {($value(low) + $value(high))/2 - $value(middle)}]
    set omega [expr {2*$::bolsiz::size::pi*[target $context input_frequency]}]
    return [expr {abs($omega*[dict get $rest switch $corner gate_cap]*$bow/4.0)}]
}

# feedthrough in dB with and without the replica: the worst residual coupling
# over the hold levels and gate drops, through the share of the input on G
proc ::bolsiz::size::feedthrough {context corner core replica level share} {
    set passives [dict get $context passives]
    set swing [target $context output_amplitude]
    set model [dict get $core model]
    set length [dict get $core length]
    set residual 0
    set bare 0
    foreach shift [list [expr {-$swing}] 0 $swing] {
        set hold [dict get [follower $context $corner $model $length [dict get $core width] [dict get $core current] [expr {$level + $shift}]] source]
        set hold [expr {min($::bolsiz::size::top, max(0.3, $hold))}]
        foreach drop {-0.7 -0.5 -0.3 -0.1} {
            set coupling [expr {[dict get $core width]*[::bolsiz::passives::coupling $passives $corner $model $length $hold $drop follower]}]
            set cancel [expr {[dict get $replica width]*[::bolsiz::passives::coupling $passives $corner $model $length $hold $drop replica]}]
            set residual [expr {max($residual, abs($coupling - $cancel))}]
            set bare [expr {max($bare, $coupling)}]
        }
    }
    set hold_cap [dict get $core capacitors $corner]
    return [list [decibels [expr {$share*$residual*1e-15/$hold_cap}]] [decibels [expr {$share*$bare*1e-15/$hold_cap}]]]
}

# mismatch coefficient in mV um: from a measured pair of the same length where
# the table has one, because the native device's mismatch does not scale with
# area alone, else from the fit over areas
proc ::bolsiz::size::pelgrom {context model length} {
    set tables [dict get $context tables]
    set best ""
    foreach row [::bolsiz::tables::mismatch $tables $model] {
        if {abs([dict get $row l] - $length) < 1e-9} {
            set value [expr {[dict get $row sigma_mv]*sqrt([dict get $row area])}]
            if {$best eq "" || $value > $best} {
                set best $value
            }
        }
    }
    if {$best ne ""} {
        return $best
    }
    return [::bolsiz::tables::pelgrom $tables $model]
}

# the buffer's linear gain at tt with the branches' coupling, either COMPEN
proc ::bolsiz::size::buffer_gain {buffer} {
    set resistors [dict get $buffer resistors corners tt]
    set sense [dict get $buffer branches sense]
    return [expr {[dict get $resistors load]/[dict get $resistors degeneration]*[dict get $sense input]/[dict get $sense gain]}]
}

# input-referred offset, 3 sigma, from the Pelgrom coefficients at tt; the
# followers' terms reach the input through the buffer's own gain, which the
# branches' coupling holds below R2/R1
proc ::bolsiz::size::offset {context best} {
    set tables [dict get $context tables]
    set core [dict get $best core]
    set output [dict get $best output]
    set buffer [dict get $best buffer]
    set branches [dict get $buffer branches]
    set pair [choice $context pair]
    set gain [buffer_gain $buffer]
    set state [dict get $core corners tt]
    set stage [dict get $output corners tt]
    set terms {}

    set coefficient [expr {1e-3*[pelgrom $context [dict get $pair model] [dict get $pair l]]}]
    dict set terms pair [expr {$coefficient/sqrt([dict get $buffer width]*[dict get $pair l])}]

    set unit [dict get $buffer unit]
    set point [unit_point $context tt $unit]
    set sink [expr {1e-3*[pelgrom $context [dict get $unit model] [dict get $unit l]]}]
    set relative [expr {$sink*[dict get $point gmid]/sqrt([dict get $buffer units]*[dict get $unit w]*[dict get $unit l])}]
    set density [buffer_density $context tt [dict get $buffer width] [dict get $buffer current] [dict get $buffer resistors] $unit [dict get $branches corners tt]]
    dict set terms tails [expr {$relative*[dict get $buffer current]*[dict get $density split]*[dict get $buffer resistors corners tt degeneration]}]

    set design [choice $context branch]
    set branch [expr {1e-3*[pelgrom $context [dict get $design model] [dict get $design l]]}]
    # each branch's pair offset reaches the output as g dV, which is
    # share dV / A_V at the input
    dict set terms branches [expr {sqrt(2)*$branch/sqrt([dict get $branches width]*[dict get $design l])*[dict get $branches share]/[dict get $branches gain]}]

    dict set terms resistors [expr {1e-3*[choice $context resistor_offset_mv]}]

    set native [expr {1e-3*[pelgrom $context [dict get $core model] [dict get $core length]]}]
    dict set terms follower [expr {$native/sqrt([dict get $core width]*[dict get $core length])/$gain}]
    set unit [dict get $core unit]
    set point [unit_point $context tt $unit]
    set relative [expr {$sink*[dict get $point gmid]/sqrt([dict get $core units]*[dict get $unit w]*[dict get $unit l])}]
    dict set terms follower_sinks [expr {$relative*[dict get $core current]/[dict get $state gm]/$gain}]

    set through [expr {$gain*[dict get $state gain]}]
    set native [expr {1e-3*[pelgrom $context [dict get $output model] [dict get $output length]]}]
    dict set terms output [expr {$native/sqrt([dict get $output width]*[dict get $output length])/$through}]
    set unit [dict get $output unit]
    set point [unit_point $context tt $unit]
    set relative [expr {$sink*[dict get $point gmid]/sqrt([dict get $output units]*[dict get $unit w]*[dict get $unit l])}]
    dict set terms output_sinks [expr {$relative*[dict get $output current]/[dict get $stage gm]/$through}]

    set sum 0
    foreach value [dict values $terms] {
        set sum [expr {$sum + $value*$value}]
    }
    return [dict create terms $terms three_sigma [expr {3*sqrt($sum)}]]
}

# budget rows: the worst predicted figure against the limit; a figure that
# misses its limit fails the row
proc ::bolsiz::size::budget {figures limits} {
    set rows {}
    foreach {row figure sense unit} {
        hold_noise noise_uv max uV
        supply_current supply_ma max mA
        offset offset_mv max mV
        sfdr sfdr_db min dB
        feedthrough feedthrough_db max dB
    } {
        if {![dict exists $figures $figure]} {
            fail "no predicted figure $figure"
        }
        set values [dict get $figures $figure]
        if {[llength $values] % 2 != 0 || ![llength $values]} {
            fail "predicted figure $figure is not a list of corners and values"
        }
        foreach {corner value} $values {
            if {![string is double -strict $value]} {
                fail "predicted figure $figure at $corner is not a number: $value"
            }
        }
        lassign [worst $values $sense] corner value
        set bound [::bolsiz::limits::bound $limits $row $sense]
        set margin [expr {$sense eq "max" ? $bound - $value : $value - $bound}]
        lappend rows [dict create row $row figure $figure corner $corner value $value unit $unit \
            sense $sense bound $bound margin $margin met [expr {$margin >= 0}]]
    }
    return $rows
}

# the whole step: solve, predict, check, and the sizes dict with its report
proc ::bolsiz::size::run {context} {
    clear
    set best [solve $context]
    set rest [sampler_rest $context $best]
    set corners [predict $context $best $rest]
    set offset [offset $context $best]
    set core [dict get $best core]
    set output [dict get $best output]
    set buffer [dict get $best buffer]

    set noise {}
    set parts {}
    foreach corner [dict get $context hot] {
        set density [dict get $buffer densities $corner total]
        set sense [sense_noise $context $corner [dict get $buffer resistors] [dict get $buffer branches]]
        set terms [noise_terms $context $corner $density $core $output $sense]
        dict set terms sense [expr {sqrt($sense)*[dict get $core corners $corner gain]*[dict get $output corners $corner gain]}]
        dict set parts $corner $terms
        dict set noise $corner [expr {[dict get $terms total]*1e6}]
    }
    set bias [bias_block $context [list [dict get $buffer unit] [dict get $core unit] [dict get $output unit]]]
    set trim [trim_units $context $core $output [buffer_gain $buffer]]
    set supply [supply $context $buffer $core $output [dict get $rest hold_units]]
    set figures [dict create \
        noise_uv $noise \
        supply_ma [dict map {corner value} $noise {expr {$supply*1e3}}] \
        offset_mv [list tt [expr {[dict get $offset three_sigma]*1e3}]] \
        sfdr_db [dict map {corner entry} $corners {dict get $entry sfdr}] \
        feedthrough_db [dict map {corner entry} $corners {dict get $entry feedthrough}]]
    set rows [budget $figures [dict get $context spec limits]]
    return [dict create best $best rest $rest corners $corners offset $offset noise $parts \
        supply $supply figures $figures rows $rows bias $bias trim $trim]
}

# a budget row that misses its limit is an error naming it, unless the
# pending list holds it as unmet in the sign-off too (NAME:spec:ROW) or as
# met in the sign-off and missed only by the step's model
# (bolsiz:prediction:ROW); those rows are returned with their keys
proc ::bolsiz::size::verdict {result pending name} {
    set listed {}
    foreach row [dict get $result rows] {
        if {[dict get $row met]} continue
        set message "predicted [format %.4g [dict get $row value]] [dict get $row unit] at [dict get $row corner] against [dict get $row sense] [dict get $row bound]"
        set key ""
        foreach candidate [list "$name:spec:[dict get $row row]" "bolsiz:prediction:[dict get $row row]"] {
            if {$candidate in $pending} {
                set key $candidate
                break
            }
        }
        if {$key eq ""} {
            infeasible [dict get $row row] $message
        }
        lappend listed [dict get $row row] $message $key
    }
    return $listed
}

# keys of the pending list
proc ::bolsiz::size::pending {path} {
    if {![file readable $path]} {
        fail "cannot read the pending list $path"
    }
    set channel [open $path r]
    set keys {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
    close $channel
    return $keys
}

# text of the sizes dict, in the layout the schematics and generators read

proc ::bolsiz::size::number {value {digits 4}} {
    set text [format %.${digits}g $value]
    if {[string match *e* $text]} {
        fail "a size or figure of $value cannot be written plainly"
    }
    return $text
}

proc ::bolsiz::size::mos {model width length {fingers ""}} {
    set text "model $model w [number $width] l [number $length]"
    if {$fingers ne ""} {
        append text " m $fingers"
    }
    return "\{$text\}"
}

proc ::bolsiz::size::sizes_text {context result source} {
    set best [dict get $result best]
    set rest [dict get $result rest]
    set core [dict get $best core]
    set output [dict get $best output]
    set buffer [dict get $best buffer]
    set branches [dict get $buffer branches]
    set resistors [dict get $buffer resistors]
    set corners [dict get $result corners]
    set design [dict get $context design]
    set pair [dict get $design pair]
    set capacitor [dict get $design capacitor]
    set side [dict get $capacitor side]
    set lines {}
    lappend lines "# written by bolsiz size from $source; change the specification, not this file" \
        "# widths and lengths in um, currents in uA, voltages in V, capacitances in fF" \
        "# w is the width of one device and m the number of devices in parallel" ""
    lappend lines "plan \{" \
        "    buffer_level [number [dict get $best level]]" \
        "    swing_pp [number [expr {2*[target $context output_amplitude]}]]" \
        "    ibias [number [expr {[target $context ibias]*1e6}]]" \
        "    source_resistor \{model [dict get $resistors model] l [number [dict get $resistors length]] m [dict get $resistors strips]\}" "\}"
    set unit [dict get $buffer unit]
    lappend lines "inbuf \{" \
        "    pair [mos [dict get $pair model] [dict get $pair finger] [dict get $pair l] [dict get $buffer fingers]]" \
        "    degeneration \{model [dict get $resistors model] l [number [dict get $resistors source_length]] m [dict get $resistors strips]\}" \
        "    tail [mos [dict get $unit model] [dict get $unit w] [dict get $unit l]]" \
        "    tail_units [dict get $buffer units]" \
        "    bias_units [expr {int(round([target $context ibias]/[target $context unit]))}]" "\}"
    set branch [dict get $design branch]
    lappend lines "comp \{" \
        "    alpha_ms [number [expr {[dict get $branches alpha]*1e3}]]" \
        "    voltage_gain [number [dict get $branches gain]]" \
        "    pair [mos [dict get $branch model] [dict get $branch finger] [dict get $branch l] [dict get $branches fingers]]" \
        "    tail_units [dict get $branches units]" \
        "    sense_cap \{model [dict get $capacitor model] w $side l $side m [dict get $branch sense_units]\}" \
        "    shunt_cap \{model [dict get $capacitor model] w $side l $side m [dict get $branches shunt]\}" \
        "    sense_resistor \{model [dict get $branch resistor model] l [number [dict get $branch resistor l]]\}" \
        "    switch [mos [dict get $branch switch model] [dict get $branch switch finger] [dict get $branch switch l] [dict get $branch switch fingers]]" "\}"
    set follower [dict get $design follower]
    set switch [dict get $design track_switch]
    set steer [dict get $design steer]
    set hold [dict get $design hold_switch]
    set unit [dict get $core unit]
    lappend lines "sampler \{" \
        "    follower      [mos [dict get $core model] [dict get $follower finger] [dict get $core length] [dict get $core fingers]]" \
        "    replica       [mos [dict get $core model] [dict get $follower finger] [dict get $core length] [dict get $rest replica fingers]]" \
        "    track_switch  [mos [dict get $switch model] [dict get $switch finger] [dict get $switch l] [dict get $rest switch_fingers]]" \
        "    hold_resistor \{model [dict get $design hold_resistor model] l [number [dict get $rest hold_length]]\}" \
        "    steer         [mos [dict get $steer model] [dict get $steer finger] [dict get $steer l] [dict get $rest steer]]" \
        "    hold_switch   [mos [dict get $hold model] [dict get $hold finger] [dict get $hold l] [dict get $rest hold_switch]]" \
        "    sink          [mos [dict get $unit model] [dict get $unit w] [dict get $unit l]]" \
        "    bias_units    [expr {int(round([target $context ibias]/[target $context unit]))}]" \
        "    track_units   [dict get $core units]" \
        "    hold_units    [dict get $rest hold_units]" \
        "    hold_cap      \{model [dict get $capacitor model] w $side l $side m [dict get $core count]\}" "\}"
    set stage [dict get $design output_follower]
    set unit [dict get $output unit]
    lappend lines "outbuf \{" \
        "    follower  [mos [dict get $output model] [dict get $stage finger] [dict get $output length] [dict get $output fingers]]" \
        "    sink      [mos [dict get $unit model] [dict get $unit w] [dict get $unit l]]" \
        "    sink_units [dict get $output units]" \
        "    load_cap  \{model [dict get $capacitor model] w $side l $side m [dict get $output count]\}" \
        "    bias_units [expr {int(round([target $context ibias]/[target $context unit]))}]" \
        "    trim_units [dict get $result trim units]" "\}"
    set bias [dict get $result bias]
    set unit [dict get $buffer unit]
    # the bias diode and its copy are the tail unit drawn longer at the
    # same W/L, because their drains sit 0.35 V apart; fingers of the source
    # row's width keep every diffusion within reach of its row's tap
    set stretch [expr {[choice $context bias sink_length]/double([dict get $unit l])}]
    set finger [dict get $bias finger]
    set units [expr {int(round([target $context ibias]/[target $context unit]))}]
    set count [expr {int(ceil($units*[dict get $unit w]*$stretch/$finger - 1e-9))}]
    lappend lines "bias \{" \
        "    sink   [mos [dict get $unit model] $finger [number [expr {[dict get $unit l]*$stretch}]] $count]" \
        "    source [mos [dict get $bias model] [dict get $bias finger] [dict get $bias length] [dict get $bias fingers]]" "\}"

    # predicted figures the benches measure, by corner
    lappend lines "predicted \{"
    foreach {name key scale digits} {
        level level 1 3
        hold_level hold_level 1 3
        track_gain track_held 1 3
        track_bandwidth_mhz track_bandwidth 1e-6 3
        track_bw_ghz track_reading 1e-9 3
        sfdr_db sfdr 1 3
        feedthrough_db feedthrough 1 3
        gate_floor gate_floor 1 3
        buffer_step_mv buffer_step 1e3 3
        buffer_sfdr_db buffer_sfdr 1 3
    } {
        set values {}
        dict for {corner entry} $corners {
            lappend values $corner [number [expr {[dict get $entry $key]*$scale}] $digits]
        }
        lappend lines "    $name \{$values\}"
    }
    lappend lines "    buffer_sfdr_share_db [number [buffer_share $context $corners] 3]"
    foreach row [dict get $result rows] {
        lappend lines "    [dict get $row figure] [number [dict get $row value] 3]"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# the report: each step's results with their margins, then the budget table

proc ::bolsiz::size::by_corner {corners key {scale 1} {format %.3g}} {
    set cells {}
    dict for {corner entry} $corners {
        set value [expr {$key eq "" ? $entry : [dict get $entry $key]}]
        lappend cells "$corner [format $format [expr {$value*$scale}]]"
    }
    return [join $cells ", "]
}

proc ::bolsiz::size::report_text {context result source} {
    set best [dict get $result best]
    set rest [dict get $result rest]
    set corners [dict get $result corners]
    set core [dict get $best core]
    set output [dict get $best output]
    set buffer [dict get $best buffer]
    set resistors [dict get $buffer resistors]
    set branches [dict get $buffer branches]
    set lines [list "# written by bolsiz size from $source" ""]

    lappend lines "input buffer"
    lappend lines "  gain R2/R1                 [target $context gain], load [dict get $resistors strips] strips of [dict get $resistors model] L = [number [dict get $resistors length]] um in parallel, degeneration L = [number [dict get $resistors source_length]] um"
    lappend lines "  R2 (ohm)                   [by_corner [dict get $resistors corners] load 1 %.0f]"
    lappend lines "  level (V)                  [format %.3f [dict get $best level]] at tt; [by_corner [dict get $resistors corners] level 1 %.3f]"
    lappend lines "  tail current               [dict get $buffer units] units, [format %.0f [expr {[dict get $buffer current]*1e6}]] uA a side"
    set point [pair_point $context tt [dict get $buffer width] [dict get $buffer current] [target $context common_mode]]
    lappend lines "  pair                       [dict get $buffer width] um at L = [choice $context pair l] um, gm/ID [format %.1f [dict get $point gmid]] at tt"
    set track [pair_margins $context [dict get $buffer width] [dict get $buffer current] $resistors [dict get $buffer unit] 0]
    lappend lines "  M1 margin in track (mV)    [by_corner [dict get $track pair] {} 1e3 %.0f]  (input peak at [format %.2f [expr {[target $context common_mode] + [target $context common_mode_range] + [target $context input_amplitude]}]] V)"
    lappend lines "  M1 margin in hold (mV)     [by_corner [dict get $buffer margins pair] {} 1e3 %.0f]  (at least [format %.0f [expr {[choice $context pair_margin]*1e3}]])"
    lappend lines "  tail margin (mV)           [by_corner [dict get $buffer margins tail] {} 1e3 %.0f]  (at least [format %.0f [expr {[choice $context tail_margin]*1e3}]])"
    dict for {corner density} [dict get $buffer densities] {
        lappend lines "  noise density at $corner   [join [dict values [dict map {name value} [dict get $density parts] {format "$name %.2g" $value}]] {, }] V2/Hz"
    }

    lappend lines "" "compensation branches"
    set sense [dict get $branches sense]
    lappend lines "  alpha = A_V g / 2          [format %.3f [expr {[dict get $branches alpha]*1e3}]] mS = 1/(2 R1), A_V [format %.3f [dict get $branches gain]], branch g [format %.3f [expr {[dict get $branches gm]*1e3}]] mS"
    lappend lines "  built share of alpha       [dict get $branches share], branch g [format %.3f [expr {[dict get $branches share]*[dict get $branches gm]*1e3}]] mS at tt"
    lappend lines "  branch pair                [dict get $branches width] um a device, [dict get $branches units] tail units"
    lappend lines "  coupling                   C_C [format %.0f [expr {[dict get $sense coupling]*1e15}]] fF, gate [format %.0f [expr {[dict get $sense gate]*1e15}]] fF, shunt [dict get $branches shunt] units, input side [format %.3f [dict get $sense input]], epsilon [format %.3f [dict get $branches epsilon]]"
    lappend lines "  gain, either COMPEN        [format %.3f [buffer_gain $buffer]] at tt, R2/R1 times input side over A_V"
    foreach key {buffer_off buffer_on buffer_quarter} label {{HD3 off (dB)} {HD3 on (dB)} {HD3 quartered (dB)}} {
        set cells {}
        dict for {corner entry} $corners {
            lappend cells "$corner [format %.1f [decibels [dict get $entry $key]]]"
        }
        lappend lines [format "  %-26s %s" $label [join $cells {, }]]
    }
    lappend lines "  SFDR share (dB)            [format %.1f [buffer_share $context $corners]]  (the limit less the other stages at their worst corner)"

    lappend lines "" "sampler"
    lappend lines "  C_H                        [dict get $core count] units, [by_corner [dict get $core capacitors] {} 1e12 %.3f] pF"
    lappend lines "  track sink                 [dict get $core units] units, sink [dict get $core unit w] um at gm/ID [dict get $core unit gmid], room [format %.0f [expr {[dict get $core room]*1e3}]] mV"
    lappend lines "  follower                   [dict get $core width] um at L = [dict get $core length] um"
    set floor [memory_floor $context]
    set cells {}
    dict for {corner entry} $corners {
        lappend cells "$corner [format %.0f [expr {[dict get $entry track_bandwidth]*1e-6}]]"
    }
    lappend lines "  track bandwidth (MHz)      [join $cells {, }]  (at least [format %.0f [expr {$floor*1e-6}]] for [choice $context track_memory] memory, sized for [format %.0f [expr {[dict get $core floor]*1e-6}]])"
    set cells {}
    dict for {corner entry} $corners {
        lappend cells "$corner [format %.0f [expr {[dict get $entry track_reading]*1e-6}]]"
    }
    lappend lines "  one-pole reading (MHz)     [join $cells {, }]  (H and G poles, as the sampler bench reads them)"
    lappend lines "  slew of a full-swing step  [format %.0f [expr {[dict get $core slew]*1e12}]] ps  (at most [format %.0f [expr {[choice $context slew_share]*[target $context track_time]*1e12}]])"
    lappend lines "  track gain, static         [by_corner $corners track_gain 1 %.3f]"
    lappend lines "  track gain at the input    [by_corner $corners track_held 1 %.3f]  (as the sampler bench reads it)"
    lappend lines "  H at mid level (V)         [by_corner $corners hold_level 1 %.3f]"
    set switch [choice $context track_switch]
    lappend lines "  track switch               [expr {[dict get $rest switch_fingers]*[dict get $switch finger]}] um"
    set cells {}
    dict for {corner entry} [dict get $rest switch] {
        lappend cells "$corner [format %.1f [decibels [dict get $entry harmonic]]]"
    }
    lappend lines "  switch HD3 (dB)            [join $cells {, }]  (at most -[choice $context switch_sfdr_db])"
    set cells {}
    dict for {corner entry} [dict get $rest switch] {
        lappend cells "$corner [format %.0f [dict get $entry low]]/[format %.0f [dict get $entry middle]]/[format %.0f [dict get $entry high]]"
    }
    lappend lines "  S_G at trough/mid/peak     [join $cells {, }] ohm, against R2 of [format %.0f [dict get $resistors corners tt load]] ohm at tt"
    lappend lines "  C_G (fF)                   [by_corner [dict get $rest switch] gate_cap 1e15 %.0f]"
    lappend lines "  hold sink                  [dict get $rest hold_units] units, R_G [choice $context hold_resistor model] L = [number [dict get $rest hold_length]] um"
    lassign [dict get $rest hold_index] index corner slew tau
    lappend lines "  hold slew index (ps)       [format %.0f [expr {$index*1e12}]] at $corner, slew [format %.0f [expr {$slew*1e12}]] ps, R_G C_G [format %.0f [expr {$tau*1e12}]] ps  (at most [choice $context hold_index_ps])"
    lappend lines "  G floor in hold (V)        [by_corner $corners gate_floor 1 %.3f]"
    lappend lines "  share of input on G        [by_corner $corners gate_share 1 %.3f]"
    lappend lines "  buffer step (mV)           [by_corner $corners buffer_step 1e3 %.1f]"
    lappend lines "  replica                    [dict get $rest replica width] um, residual [format %.2f [dict get $rest replica residual]] fF of [format %.1f [dict get $rest replica uncancelled]] fF"
    lappend lines "  feedthrough (dB)           [by_corner $corners feedthrough 1 %.1f]"
    lappend lines "  steering, hold switch      [dict get $rest steer] and [dict get $rest hold_switch] fingers"

    lappend lines "" "output buffer"
    lappend lines "  load                       [dict get $output count] units, [by_corner [dict get $output loads] {} 1e12 %.3f] pF with the external load"
    lappend lines "  follower                   [dict get $output width] um at L = [dict get $output length] um, [dict get $output units] sink units"
    lappend lines "  sink                       [dict get $output unit w] um at gm/ID [dict get $output unit gmid], room [format %.0f [expr {[dict get $output room]*1e3}]] mV"
    set cells {}
    dict for {corner entry} [dict get $output corners] {
        lappend cells "$corner [format %.0f [expr {[dict get $entry tau]*1e12}]]"
    }
    lappend lines "  settling tau (ps)          [join $cells {, }]  (at most [format %.0f [expr {[dict get $output settle]*1e12}]])"
    set trim [dict get $result trim]
    lappend lines "  offset trim                [dict get $trim units] units on each side, [format %.0f [expr {[dict get $trim current]*1e6}]] uA at [format %.0f [expr {[target $context ibias]*1e6}]] uA into OFFP or OFFN, [format %.1f [dict get $trim range_mv]] mV at the input at [dict get $trim corner], the corner of the least range"

    set bias [dict get $result bias]
    lappend lines "" "bias"
    lappend lines "  copies                     [choice $context bias outputs] of [format %.0f [expr {[target $context ibias]*1e6}]] uA, [dict get $bias width] um [dict get $bias model] at L = [dict get $bias length] um each"
    lappend lines "  room over Vdsat (mV)       [by_corner [dict get $bias corners] room 1e3 %.0f]  (at least [format %.0f [expr {[choice $context bias margin]*1e3}]], above the highest block diode)"

    lappend lines "" "budgets"
    lappend lines [format "  %-16s %-10s %10s %-8s %10s %10s" row corner predicted unit limit margin]
    foreach row [dict get $result rows] {
        lappend lines [format "  %-16s %-10s %10.4g %-8s %10s %10.4g" [dict get $row row] [dict get $row corner] \
            [dict get $row value] [dict get $row unit] "[dict get $row sense] [dict get $row bound]" [dict get $row margin]]
    }
    dict for {corner terms} [dict get $result noise] {
        lappend lines "  hold noise at $corner (uV)  [join [dict values [dict map {name value} $terms {format "$name %.0f" [expr {$value*1e6}]}]] {, }]"
    }
    lappend lines "  offset sigma (mV)          [join [dict values [dict map {name value} [dict get $result offset terms] {format "$name %.2f" [expr {$value*1e3}]}]] {, }]"
    foreach key {switch follower_static follower_dynamic output} label {{switch} {follower} {follower bandwidth} {output follower}} {
        set cells {}
        dict for {corner entry} $corners {
            lappend cells "$corner [format %.1f [decibels [dict get $entry $key]]]"
        }
        lappend lines [format "  HD3 %-22s %s" "$label (dB)" [join $cells {, }]]
    }
    lappend lines "  SFDR estimate (dB)         [by_corner $corners sfdr 1 %.1f]"

    lappend lines "" "faults, predicted"
    lappend lines "  ff_cap_removed             feedthrough [by_corner $corners feedthrough_bare 1 %.1f] dB"
    lappend lines "  comp_quartered             SFDR [by_corner $corners sfdr_quarter 1 %.1f] dB"
    lappend lines "  comp off                   SFDR [by_corner $corners sfdr_off 1 %.1f] dB"
    lappend lines "  level_shifter_bypassed     SFDR [by_corner $corners sfdr_slow_switch 1 %.1f] dB"
    return "[join $lines \n]\n"
}

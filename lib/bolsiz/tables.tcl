package require Tcl 8.6

namespace eval ::bolsiz::tables {
    variable kit sky130A
    variable width 5
    variable vds 0.6
    variable devices {
        nfet_01v8_lvt {0.15 0.35 0.5 1}
        pfet_01v8_lvt {0.35 0.5 1 4}
        nfet_03v3_nvt {0.5 0.9}
        nfet_01v8     {0.15 1}
    }
    variable body {0 0.2 0.4 0.6 0.8 1.0}

    # gate sweep in 10 mV steps, from -0.4 V for the native device
    variable gate_step 0.01
    variable gate_last 120
    variable gate_first {nfet_03v3_nvt -40}
    variable noise_every 5
    variable noise_frequency 1e9
    variable check_frequency 1e8
    variable check_density 0.1
    variable cap_frequency 1e6

    variable switches {nfet_01v8_lvt 0.15 nfet_01v8 0.15 nfet_03v3_nvt 0.5}
    variable switch_gates {1.2 1.8}
    variable switch_step 0.025
    variable switch_last 48
    variable switch_vds 0.01

    variable density 10
    variable pairs 40
    variable seed 1

    # a diode-connected native device would sit in triode at Vds = Vgs near 0.1 V
    variable shifted {nfet_03v3_nvt 0.6}
    variable areas {
        nfet_01v8_lvt {{10 0.5} {20 1}}
        pfet_01v8_lvt {{10 0.5} {20 1}}
        nfet_03v3_nvt {{10 0.5} {20 0.9}}
        nfet_01v8     {{10 0.5} {20 1}}
    }

    variable columns {kind l vsb vgs idw gmid gain ft vdsat gamma cgg cgs cgd}
    variable switch_columns {kind l vg vs gon}
    variable mismatch_columns {kind w l area sigma_mv pairs}
    variable boltzmann 1.380649e-23
    variable loads 0
    variable segments
    array set segments {}
}

proc ::bolsiz::tables::fail {message} {
    return -code error -errorcode {BOLSIZ TABLES} "tables: $message"
}

proc ::bolsiz::tables::kinds {} {
    variable devices
    return [dict keys $devices]
}

proc ::bolsiz::tables::channel_type {kind} {
    return [expr {[string index $kind 0] eq "p" ? "p" : "n"}]
}

proc ::bolsiz::tables::level {index step} {
    return [format %g [format %.4f [expr {$index * $step}]]]
}

proc ::bolsiz::tables::first_gate {kind} {
    variable gate_first
    if {[dict exists $gate_first $kind]} {
        return [dict get $gate_first $kind]
    }
    return 0
}

proc ::bolsiz::tables::library {pdk_root {name ""}} {
    variable kit
    if {$name eq ""} {
        set name $kit
    }
    set path [file join $pdk_root $name libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        fail "no kit $name under $pdk_root (missing $path)"
    }
    return $path
}

proc ::bolsiz::tables::entries {devices} {
    set result {}
    dict for {kind lengths} $devices {
        foreach l $lengths {
            lappend result [list $kind $l]
        }
    }
    return $result
}

proc ::bolsiz::tables::instance {prefix index kind} {
    return "m.$prefix$index.msky130_fd_pr__$kind"
}

# deck of one corner

proc ::bolsiz::tables::corner_deck {corner library {devices ""} {switches ""}} {
    variable width
    variable vds
    variable body
    variable gate_step
    variable gate_last
    variable noise_every
    variable noise_frequency
    variable check_frequency
    variable cap_frequency
    variable switch_gates
    variable switch_step
    variable switch_last
    variable switch_vds
    if {$devices eq ""} {
        set devices [set [namespace current]::devices]
    }
    if {$switches eq ""} {
        set switches [set [namespace current]::switches]
    }
    set setup [::bolsiz::corners::get $corner]
    set process [dict get $setup process]
    set temp [dict get $setup temp]
    set entries [entries $devices]
    set first [tcl::mathfunc::min {*}[lmap kind [dict keys $devices] {first_gate $kind}]]

    set lines [list "bolsiz tables $corner" ".option scale=1e-6" ".lib \"$library\" $process" ".temp $temp"]
    lappend lines "VG g 0 0" "VD d 0 $vds" "VB b 0 0" "EP gp 0 g 0 -1" "VDP dp 0 -$vds" "VN nin 0 0 ac 1"
    lappend lines "VSWG swg 0 [lindex $switch_gates 0]" "VSWS sws 0 0" "ESWD swd0 0 sws 0 1" "VSWD swd swd0 $switch_vds"

    # each device in three copies, with the gate, drain or source driven for its capacitances
    set index 0
    set operating {}
    set currents {}
    set noises {}
    foreach entry $entries {
        lassign $entry kind l
        incr index
        set model sky130_fd_pr__$kind
        if {[channel_type $kind] eq "p"} {
            lassign {gp dp 0} gate drain bulk
        } else {
            lassign {g d b} gate drain bulk
        }
        set previous [expr {$index == 1 ? 0 : "n[expr {$index - 1}]"}]
        lappend lines \
            "XG$index dg$index gg$index 0 $bulk $model w=$width l=$l" \
            "VCG$index gg$index $gate 0 ac 1" \
            "VA$index $drain dg$index 0" \
            "H$index n$index $previous VA$index 1" \
            "XD$index dd$index gd$index 0 $bulk $model w=$width l=$l" \
            "VCD$index dd$index $drain 0 ac 1" \
            "VMD$index $gate gd$index 0" \
            "XS$index $drain gs$index ss$index $bulk $model w=$width l=$l" \
            "VCS$index ss$index 0 0 ac 1" \
            "VMS$index $gate gs$index 0"
        set device [instance xg $index $kind]
        foreach parameter {id gm gds vdsat} {
            lappend operating "@$device\[$parameter\]"
        }
        lappend currents "i(vcg$index)" "i(vmd$index)" "i(vms$index)"
        lappend noises "onoise.$device" "onoise.$device.1overf"
    }
    set output n$index

    set index 0
    set switched {}
    foreach {kind l} $switches {
        incr index
        lappend lines "XW$index swd swg sws 0 sky130_fd_pr__$kind w=$width l=$l"
        lappend switched "@[instance xw $index $kind]\[id\]"
    }

    set gates [lmap step [range $first $gate_last] {level $step $gate_step}]
    set coarse {}
    for {set step $first} {$step <= $gate_last} {incr step $noise_every} {
        lappend coarse [level $step $gate_step]
    }

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set appendwrite" "set sqrnoise"
    lappend lines "save [join [concat $operating $currents $noises $switched] { }]"
    set number 0
    foreach vsb $body {
        set bulk [expr {$vsb == 0 ? 0 : "-$vsb"}]
        lappend lines \
            "alter vb dc = $bulk" \
            "dc vg [lindex $gates 0] [lindex $gates end] $gate_step" \
            "wrdata $corner.op.$number.txt [join $operating { }]" \
            "destroy all" \
            "foreach gate [join $gates { }]" \
            "alter vg dc = \$gate" \
            "ac lin 1 $cap_frequency $cap_frequency" \
            "wrdata $corner.cap.$number.txt [join $currents { }]" \
            "destroy all" \
            "end" \
            "foreach gate [join $coarse { }]" \
            "alter vg dc = \$gate" \
            "noise v($output) vn lin 1 $noise_frequency $noise_frequency 1" \
            "wrdata $corner.noise.$number.txt [join $noises { }]" \
            "destroy all" \
            "noise v($output) vn lin 1 $check_frequency $check_frequency 1" \
            "wrdata $corner.check.$number.txt [join $noises { }]" \
            "destroy all" \
            "end"
        incr number
    }
    set number 0
    foreach gate $switch_gates {
        lappend lines \
            "alter vswg dc = $gate" \
            "dc vsws 0 [level $switch_last $switch_step] $switch_step" \
            "wrdata $corner.switch.$number.txt [join $switched { }]" \
            "destroy all"
        incr number
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc ::bolsiz::tables::range {first last} {
    set result {}
    for {set step $first} {$step <= $last} {incr step} {
        lappend result $step
    }
    return $result
}

# deck of the mismatch pairs

proc ::bolsiz::tables::mismatch_deck {library seed pairs areas {output mismatch.op.txt}} {
    variable density
    variable shifted
    set lines [list "bolsiz tables mismatch" ".option scale=1e-6" ".option seed=$seed" ".lib \"$library\" tt_mm" ".temp 27"]
    lappend lines "VX x 0 0" "RX x 0 1k"
    set index 0
    set nodes {}
    dict for {kind sizes} $areas {
        foreach size $sizes {
            lassign $size w l
            set current [format %g [expr {$density * $w}]]u
            set group {}
            for {set pair 0} {$pair < 2 * $pairs} {incr pair} {
                incr index
                set drain m$index
                if {[dict exists $shifted $kind]} {
                    set drain d$index
                    lappend lines "VL$index d$index m$index [dict get $shifted $kind]"
                }
                if {[channel_type $kind] eq "p"} {
                    lappend lines "IM$index $drain 0 $current"
                } else {
                    lappend lines "IM$index 0 $drain $current"
                }
                lappend lines "XM$index $drain m$index 0 0 sky130_fd_pr__$kind w=$w l=$l"
                lappend group "v(m$index)"
            }
            lappend nodes $group
        }
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set appendwrite" "dc vx 0 0 1"
    foreach group $nodes {
        lappend lines "wrdata $output [join $group { }]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ngspice runs, up to jobs at once, each in the run folder

proc ::bolsiz::tables::errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
            || [regexp -nocase {could not find a valid modelname|simulation\(s\) aborted|^\s*doAnalyses:} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::bolsiz::tables::check_log {name log} {
    if {![file readable $log]} {
        fail "no log of the $name run: $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set problems [errors $output]
    if {[llength $problems]} {
        fail "ngspice reported at $name: [lindex $problems 0] (see $log)"
    }
    return 1
}

proc ::bolsiz::tables::start {name} {
    variable pool
    set folder [dict get $pool folder]
    set log [open [file join $folder $name.log] w]
    set saved [pwd]
    set threads [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    try {
        cd $folder
        set pipe [open |[list ngspice -b $name.sp 2>@1] r]
    } on error message {
        close $log
        dict set pool results $name [list 1 "cannot start ngspice: $message" 0]
        dict incr pool finished
        return
    } finally {
        cd $saved
        unset ::env(OMP_NUM_THREADS)
        array set ::env $threads
    }
    dict set pool started $name [clock milliseconds]
    dict incr pool running
    fconfigure $pipe -translation binary
    fconfigure $log -translation binary
    fcopy $pipe $log -command [list [namespace current]::finish $name $pipe $log]
}

proc ::bolsiz::tables::finish {name pipe log bytes {problem ""}} {
    variable pool
    close $log
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    if {$problem ne ""} {
        set status 1
        set message $problem
    }
    set seconds [expr {([clock milliseconds] - [dict get $pool started $name]) / 1000.0}]
    dict set pool results $name [list $status $message $seconds]
    dict incr pool running -1
    dict incr pool finished
    next_run
}

proc ::bolsiz::tables::next_run {} {
    variable pool
    while {[dict get $pool running] < [dict get $pool jobs] && [llength [dict get $pool queue]]} {
        set queue [dict get $pool queue]
        dict set pool queue [lrange $queue 1 end]
        start [lindex $queue 0]
    }
    if {[dict get $pool finished] == [dict get $pool total]} {
        set [namespace current]::done 1
    }
}

# exit status, message and seconds of each deck NAME.sp, run in its own folder
proc ::bolsiz::tables::run {folder names jobs} {
    variable pool
    variable done
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not installed"
    }
    set pool [dict create folder $folder queue $names jobs $jobs running 0 finished 0 \
        total [llength $names] results {} started {}]
    set done 0
    next_run
    if {!$done} {
        vwait [namespace current]::done
    }
    return [dict get $pool results]
}

# output files of a run

proc ::bolsiz::tables::numbers {path fields rows} {
    if {![file readable $path]} {
        fail "missing output file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $fields} {
            fail "garbled line $number of $path: [llength $values] fields, not $fields"
        }
        foreach value $values {
            if {![string is double -strict $value] || abs($value) > 1e300} {
                fail "garbled line $number of $path: $value is not a number"
            }
        }
        lappend result $values
    }
    if {[llength $result] != $rows} {
        fail "$path holds [llength $result] rows, not $rows"
    }
    return $result
}

proc ::bolsiz::tables::on_grid {value level file} {
    if {abs($value - $level) > 1e-6} {
        fail "the sweep of $file is at $value V where $level V was due"
    }
}

proc ::bolsiz::tables::hertz {value} {
    if {$value >= 1e9} {
        return "[format %g [expr {$value / 1e9}]] GHz"
    }
    return "[format %g [expr {$value / 1e6}]] MHz"
}

proc ::bolsiz::tables::percent {figure} {
    return "[format %.2f [expr {100 * [dict get $figure share]}]] %"
}

# the figure with the larger share, and where it was found
proc ::bolsiz::tables::worse {figure share where} {
    if {$share > [dict get $figure share]} {
        return [dict create share $share where $where]
    }
    return $figure
}

# deep subthreshold is left out of the noise check: its body network noise rises with frequency
proc ::bolsiz::tables::counted {id} {
    variable width
    variable check_density
    return [expr {$id / $width * 1e6 >= $check_density}]
}

proc ::bolsiz::tables::interpolate_gamma {coarse step every} {
    set index [expr {$step / $every}]
    set offset [expr {$step % $every}]
    if {$offset == 0} {
        return [lindex $coarse $index]
    }
    set low [lindex $coarse $index]
    set high [lindex $coarse $index+1]
    return [expr {$low + ($high - $low) * $offset / double($every)}]
}

# main and switch table text of one corner from the files of its run
proc ::bolsiz::tables::corner_tables {corner folder {devices ""} {switches ""}} {
    variable width
    variable vds
    variable body
    variable gate_step
    variable gate_last
    variable noise_every
    variable noise_frequency
    variable check_frequency
    variable check_density
    variable cap_frequency
    variable switch_gates
    variable switch_step
    variable switch_last
    variable switch_vds
    variable boltzmann
    variable columns
    variable switch_columns
    if {$devices eq ""} {
        set devices [set [namespace current]::devices]
    }
    if {$switches eq ""} {
        set switches [set [namespace current]::switches]
    }
    set setup [::bolsiz::corners::get $corner]
    set process [dict get $setup process]
    set temp [dict get $setup temp]
    set kelvin [expr {$temp + 273.15}]
    set entries [entries $devices]
    set count [llength $entries]
    set first [tcl::mathfunc::min {*}[lmap kind [dict keys $devices] {first_gate $kind}]]
    set points [expr {$gate_last - $first + 1}]
    set coarse_points [expr {($gate_last - $first) / $noise_every + 1}]
    set omega [expr {2 * acos(-1) * $cap_frequency}]

    set rows [dict create]
    set flicker [dict create share 0 where ""]
    set spread [dict create share 0 where ""]
    set number 0
    foreach vsb $body {
        set operating [numbers [file join $folder $corner.op.$number.txt] [expr {1 + 4 * $count}] $points]
        set currents [numbers [file join $folder $corner.cap.$number.txt] [expr {1 + 6 * $count}] $points]
        set noises [numbers [file join $folder $corner.noise.$number.txt] [expr {1 + 2 * $count}] $coarse_points]
        set checks [numbers [file join $folder $corner.check.$number.txt] [expr {1 + 2 * $count}] $coarse_points]
        incr number
        set index -1
        foreach entry $entries {
            incr index
            lassign $entry kind l
            if {[channel_type $kind] eq "p" && $vsb != 0} continue

            # gamma on the coarse grid from the drain noise less its flicker part
            set gammas {}
            set coarse_step 0
            foreach line $noises check $checks {
                set total [lindex $line [expr {1 + 2 * $index}]]
                set white [expr {$total - [lindex $line [expr {2 + 2 * $index}]]}]
                set low [expr {[lindex $check [expr {1 + 2 * $index}]] - [lindex $check [expr {2 + 2 * $index}]]}]
                set step [expr {$coarse_step * $noise_every}]
                set gm [expr {abs([lindex $operating $step [expr {2 + 4 * $index}]])}]
                set id [expr {abs([lindex $operating $step [expr {1 + 4 * $index}]])}]
                if {$gm <= 0 || $total <= 0 || $low <= 0} {
                    fail "$kind L $l at vsb $vsb has no drain noise or gm at $corner"
                }
                lappend gammas [expr {$white / (4 * $boltzmann * $kelvin * $gm)}]
                set where "$kind L $l vsb $vsb vgs [level [expr {$first + $step}] $gate_step]"
                set flicker [worse $flicker [expr {1 - $white / $total}] $where]
                if {[counted $id]} {
                    set spread [worse $spread [expr {abs($white / $low - 1)}] $where]
                }
                incr coarse_step
            }

            for {set step [expr {[first_gate $kind] - $first}]} {$step < $points} {incr step} {
                set vgs [level [expr {$first + $step}] $gate_step]
                on_grid [lindex $operating $step 0] $vgs $corner.op.[expr {$number - 1}].txt
                set base [expr {1 + 4 * $index}]
                lassign [lrange [lindex $operating $step] $base [expr {$base + 3}]] id gm gds vdsat
                set id [expr {abs($id)}]
                set gm [expr {abs($gm)}]
                if {$id <= 0 || $gds == 0} {
                    fail "$kind L $l at vsb $vsb and vgs $vgs carries no current at $corner"
                }

                # gate current of the gate, drain and source driven copies
                set line [lindex $currents $step]
                set base [expr {1 + 6 * $index}]
                lassign [lmap offset {1 3 5} {expr {abs([lindex $line [expr {$base + $offset}]]) / $omega}}] cgg cgd cgs
                set gamma [interpolate_gamma $gammas $step $noise_every]
                dict lappend rows $index [list $kind $l $vsb $vgs \
                    [format %.6g [expr {$id / $width * 1e6}]] \
                    [format %.6g [expr {$gm / $id}]] \
                    [format %.6g [expr {$gm / $gds}]] \
                    [format %.6g [expr {$gm / (2 * acos(-1) * $cgg) / 1e9}]] \
                    [format %.6g [expr {abs($vdsat)}]] \
                    [format %.6g $gamma] \
                    [format %.6g [expr {$cgg / $width * 1e15}]] \
                    [format %.6g [expr {$cgs / $width * 1e15}]] \
                    [format %.6g [expr {$cgd / $width * 1e15}]]]
            }
        }
    }
    set header "# written by bolsiz tables: corner $corner, process $process, $temp C, vds $vds V"
    set text [list $header \
        "# W $width um and nf 1, pfet_01v8_lvt as magnitudes at vsb 0" \
        "# capacitances from the gate current at [hertz $cap_frequency], overlap included" \
        "# gamma = (S_id - S_flicker) / (4 k T gm) at [hertz $noise_frequency] every [format %g [expr {$noise_every * $gate_step * 1000}]] mV of vgs, linear in between" \
        "# flicker share of S_id at [hertz $noise_frequency] at most [percent $flicker] ([dict get $flicker where])" \
        "# S_id - S_flicker at [hertz $noise_frequency] and [hertz $check_frequency] differ by at most [percent $spread] where idw >= $check_density uA/um ([dict get $spread where])" \
        [join $columns " "]]
    dict for {index group} $rows {
        foreach row $group {
            lappend text [join $row " "]
        }
    }
    set main [join $text \n]

    set text [list "# written by bolsiz tables: corner $corner, process $process, $temp C, vds $switch_vds V" \
        "# W $width um, nf 1, bulk at 0 V, drain $switch_vds V above the source" \
        [join $switch_columns " "]]
    set count [expr {[llength $switches] / 2}]
    set sweeps {}
    set number 0
    foreach vg $switch_gates {
        set file $corner.switch.$number.txt
        set data [numbers [file join $folder $file] [expr {1 + $count}] [expr {$switch_last + 1}]]
        set step 0
        foreach line $data {
            on_grid [lindex $line 0] [level $step $switch_step] $file
            incr step
        }
        lappend sweeps $vg $data
        incr number
    }
    set index 0
    foreach {kind l} $switches {
        incr index
        foreach {vg data} $sweeps {
            set step 0
            foreach line $data {
                set id [expr {abs([lindex $line $index])}]
                lappend text [join [list $kind $l $vg [level $step $switch_step] \
                    [format %.6g [expr {$id / $switch_vds / $width * 1e3}]]] " "]
                incr step
            }
        }
    }
    return [list $main [join $text \n] $flicker $spread]
}

proc ::bolsiz::tables::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a spread needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# least-squares fit of sigma = A / sqrt(W L) through the origin
proc ::bolsiz::tables::fit {rows} {
    set upper 0.0
    set lower 0.0
    foreach row $rows {
        set x [expr {1.0 / sqrt([dict get $row area])}]
        set upper [expr {$upper + [dict get $row sigma_mv] * $x}]
        set lower [expr {$lower + $x * $x}]
    }
    if {$lower == 0} {
        fail "no area to fit"
    }
    return [expr {$upper / $lower}]
}

# rows of kind, w, l, area, sigma in mV and pairs from the node voltages of a mismatch run
proc ::bolsiz::tables::mismatch_rows {path pairs areas} {
    set groups 0
    dict for {kind sizes} $areas {
        incr groups [llength $sizes]
    }
    set data [numbers $path [expr {1 + 2 * $pairs}] $groups]
    set rows {}
    set number 0
    dict for {kind sizes} $areas {
        foreach size $sizes {
            lassign $size w l
            set voltages [lrange [lindex $data $number] 1 end]
            incr number
            set differences {}
            foreach {a b} $voltages {
                lappend differences [expr {1000.0 * ($a - $b)}]
            }
            lappend rows [dict create kind $kind w $w l $l area [format %g [expr {$w * $l}]] \
                sigma_mv [format %.6g [sigma $differences]] pairs $pairs]
        }
    }
    return $rows
}

proc ::bolsiz::tables::mismatch_text {rows seed} {
    variable density
    variable mismatch_columns
    variable shifted
    set text [list "# written by bolsiz tables: mismatch at tt_mm, 27 C, seed $seed, $density uA/um, diode-connected pairs" \
        "# sigma of the difference of vgs across the pairs; pelgrom rows fit sigma = A / sqrt(W L)"]
    dict for {kind shift} $shifted {
        lappend text "# $kind has its drain $shift V above its gate to stay in saturation"
    }
    lappend text [join $mismatch_columns " "]
    set kinds {}
    foreach row $rows {
        lappend text [join [lmap column $mismatch_columns {dict get $row $column}] " "]
        dict lappend kinds [dict get $row kind] $row
    }
    dict for {kind group} $kinds {
        lappend text "pelgrom $kind [format %.6g [fit $group]]"
    }
    return [join $text \n]
}

proc ::bolsiz::tables::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# every corner and the mismatch pairs into folder; returns a summary line
proc ::bolsiz::tables::generate {folder pdk_root jobs} {
    variable seed
    variable pairs
    variable areas
    set library [library $pdk_root]
    set run [file join $folder run]
    file delete -force $run
    file mkdir $run
    set corners [::bolsiz::corners::names]
    foreach corner $corners {
        write [file join $run $corner.sp] [corner_deck $corner $library]
    }
    write [file join $run mismatch.sp] [mismatch_deck $library $seed $pairs $areas]

    # resistors, capacitors and hold coupling need each corner's own resistor
    # and capacitor files, so they run from the corner header
    set passive {}
    foreach corner $corners {
        write [file join $run $corner.passive.sp] [::bolsiz::passives::deck $corner $pdk_root]
        lappend passive $corner.passive
    }

    set started [clock milliseconds]
    set results [run $run [list {*}$corners mismatch {*}$passive] $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach name [list {*}$corners mismatch {*}$passive] {
        lassign [dict get $results $name] status message
        if {$status} {
            fail "ngspice failed at $name: $message (see [file join $run $name.log])"
        }
        check_log $name [file join $run $name.log]
    }

    set notes {}
    foreach corner $corners {
        lassign [corner_tables $corner $run] main switch flicker spread
        lappend notes "$corner: flicker [percent $flicker], noise spread [percent $spread]"
        write [file join $folder $corner.txt] $main
        write [file join $folder $corner.switch.txt] $switch
    }
    set rows [mismatch_rows [file join $run mismatch.op.txt] $pairs $areas]
    write [file join $folder mismatch.txt] [mismatch_text $rows $seed]
    foreach corner $corners {
        ::bolsiz::passives::tables $corner [file join $run $corner.passive.log] $folder
    }

    complete [load $folder]
    ::bolsiz::passives::load $folder $corners
    set times [lmap name [list {*}$corners mismatch] {format "%s %.1f s" $name [lindex [dict get $results $name] 2]}]
    return "tables: [llength $corners] corners and the mismatch pairs in $folder, [format %.1f $seconds] s with $jobs jobs\n[join $times \n]\n[join $notes \n]"
}

# every device, length and body level asked for has rows at every corner
proc ::bolsiz::tables::complete {tables {devices ""} {body ""}} {
    variable areas
    if {$devices eq ""} {
        set devices [set [namespace current]::devices]
    }
    if {$body eq ""} {
        set body [set [namespace current]::body]
    }
    foreach corner [dict get $tables corners] {
        dict for {kind lengths} $devices {
            foreach l $lengths {
                set levels [expr {[channel_type $kind] eq "p" ? 0 : $body}]
                foreach vsb $levels {
                    if {[catch {curve $tables $corner $kind $l $vsb}]} {
                        fail "the table of $corner has no row for $kind L $l at vsb $vsb"
                    }
                }
            }
        }
    }
    foreach kind [dict keys $areas] {
        if {![dict exists $tables pelgrom $kind]} {
            fail "the mismatch table has no row for $kind"
        }
    }
    return 1
}

# reader

proc ::bolsiz::tables::lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        lappend result $number [regexp -all -inline {\S+} $trimmed]
    }
    return $result
}

proc ::bolsiz::tables::check_row {path number fields columns {blank {}}} {
    if {[llength $fields] != [llength $columns]} {
        fail "$path line $number: [llength $fields] fields, not [llength $columns]"
    }
    foreach value $fields column $columns {
        if {$column eq "pelgrom"} {
            continue
        } elseif {$column eq "kind"} {
            if {$value ni [kinds]} {
                fail "$path line $number: unknown kind $value"
            }
        } elseif {![string is double -strict $value] && !($column in $blank && $value eq "-")} {
            fail "$path line $number: $column $value is not a number"
        }
    }
}

proc ::bolsiz::tables::read_rows {path columns {blank {}}} {
    set rows {}
    set header 0
    foreach {number fields} [lines $path] {
        if {!$header} {
            if {$fields ne $columns} {
                fail "$path line $number: header is not '[join $columns { }]'"
            }
            set header 1
            continue
        }
        check_row $path $number $fields $columns $blank
        lappend rows $fields
    }
    if {!$header} {
        fail "$path holds no header"
    }
    if {![llength $rows]} {
        fail "$path holds no row"
    }
    return $rows
}

proc ::bolsiz::tables::key {value} {
    return [format %g $value]
}

proc ::bolsiz::tables::load {folder {corners ""}} {
    variable columns
    variable switch_columns
    variable mismatch_columns
    if {$corners eq ""} {
        set corners [::bolsiz::corners::names]
    }
    variable loads
    set tables [dict create corners {} main {} switch {} mismatch {} pelgrom {} token [incr loads]]
    foreach corner $corners {
        set path [file join $folder $corner.txt]
        foreach row [read_rows $path $columns gamma] {
            set values [lrange $row 3 end]
            set curve [list [lindex $row 0] [key [lindex $row 1]] [key [lindex $row 2]]]
            if {[dict exists $tables main $corner {*}$curve]} {
                dict set tables main $corner {*}$curve [linsert [dict get $tables main $corner {*}$curve] end $values]
            } else {
                dict set tables main $corner {*}$curve [list $values]
            }
        }
        dict for {kind lengths} [dict get $tables main $corner] {
            dict for {l levels} $lengths {
                dict for {vsb rows} $levels {
                    dict set tables main $corner $kind $l $vsb [lsort -real -index 0 $rows]
                }
            }
        }
        set path [file join $folder $corner.switch.txt]
        foreach row [read_rows $path $switch_columns] {
            lassign $row kind l vg vs gon
            set curve [list $kind [key $l] [key $vg]]
            if {[dict exists $tables switch $corner {*}$curve]} {
                dict set tables switch $corner {*}$curve [linsert [dict get $tables switch $corner {*}$curve] end [list $vs $gon]]
            } else {
                dict set tables switch $corner {*}$curve [list [list $vs $gon]]
            }
        }
        dict for {kind lengths} [dict get $tables switch $corner] {
            dict for {l gates} $lengths {
                dict for {vg rows} $gates {
                    dict set tables switch $corner $kind $l $vg [lsort -real -index 0 $rows]
                }
            }
        }
        dict lappend tables corners $corner
    }

    set path [file join $folder mismatch.txt]
    set header 0
    foreach {number fields} [lines $path] {
        if {!$header} {
            if {$fields ne $mismatch_columns} {
                fail "$path line $number: header is not '[join $mismatch_columns { }]'"
            }
            set header 1
        } elseif {[lindex $fields 0] eq "pelgrom"} {
            check_row $path $number $fields {pelgrom kind avt_mv_um}
            dict set tables pelgrom [lindex $fields 1] [lindex $fields 2]
        } else {
            check_row $path $number $fields $mismatch_columns
            set row [dict create]
            foreach column $mismatch_columns value $fields {
                dict set row $column $value
            }
            dict set tables mismatch [dict size [dict get $tables mismatch]] $row
        }
    }
    if {!$header} {
        fail "$path holds no header"
    }
    return $tables
}

proc ::bolsiz::tables::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what $value is not a number"
    }
    return $value
}

# the tabled key equal to value, or an empty string
proc ::bolsiz::tables::match {keys value} {
    foreach key $keys {
        if {abs($key - $value) < 1e-9} {
            return $key
        }
    }
    return ""
}

proc ::bolsiz::tables::curves {tables corner kind l {part main}} {
    number $l length
    if {$corner ni [dict get $tables corners]} {
        fail "no corner $corner in the tables"
    }
    if {![dict exists $tables $part $corner $kind]} {
        fail "no kind $kind in the [expr {$part eq "main" ? "" : "$part "}]table of $corner"
    }
    set lengths [dict get $tables $part $corner $kind]
    set key [match [dict keys $lengths] $l]
    if {$key eq ""} {
        fail "no length $l of $kind in the [expr {$part eq "main" ? "" : "$part "}]table of $corner (tabled: [join [dict keys $lengths] {, }])"
    }
    return [list $key [dict get $lengths $key]]
}

proc ::bolsiz::tables::curve {tables corner kind l vsb} {
    lassign [curves $tables $corner $kind $l] key levels
    set level [match [dict keys $levels] $vsb]
    if {$level eq ""} {
        fail "no vsb $vsb for $kind L $key at $corner"
    }
    return [dict get $levels $level]
}

proc ::bolsiz::tables::blend {low high fraction} {
    if {$fraction == 0} {
        return $low
    }
    if {$fraction == 1} {
        return $high
    }
    return [lmap a $low b $high {
        expr {$a eq "-" || $b eq "-" ? "-" : $a + ($b - $a) * $fraction}
    }]
}

# the rows on which column is monotonic: all of them for vgs, the rising tail for idw,
# and for gmid the falling branch from the gm/ID peak towards strong inversion
proc ::bolsiz::tables::branch {rows column} {
    set position [lsearch -exact {vgs idw gmid} $column]
    set values [lmap row $rows {lindex $row $position}]
    set last [expr {[llength $rows] - 1}]
    if {$column eq "vgs"} {
        return $rows
    }
    if {$column eq "idw"} {
        set start $last
        while {$start > 0 && [lindex $values $start-1] < [lindex $values $start]} {
            incr start -1
        }
        return [lrange $rows $start end]
    }
    set peak 0
    for {set index 1} {$index <= $last} {incr index} {
        if {[lindex $values $index] > [lindex $values $peak]} {
            set peak $index
        }
    }
    set stop $peak
    while {$stop < $last && [lindex $values $stop+1] < [lindex $values $stop]} {
        incr stop
    }
    return [lrange $rows $peak $stop]
}

# the branch of a curve and its column are kept once cut, because the sizing
# step looks up the same curves many thousand times
proc ::bolsiz::tables::along {rows column value where {cache ""}} {
    variable segments
    if {$cache ne "" && [info exists segments([list {*}$cache $column])]} {
        lassign $segments([list {*}$cache $column]) segment values
    } else {
        set position [lsearch -exact {vgs idw gmid} $column]
        set segment [branch $rows $column]
        set values [lmap row $segment {lindex $row $position}]
        if {$cache ne ""} {
            set segments([list {*}$cache $column]) [list $segment $values]
        }
    }
    set count [llength $values]
    if {$count == 0} {
        fail "no rows for $where"
    }

    # values rise along vgs and idw and fall along gmid: bisect on the sense
    set first [lindex $values 0]
    set last [lindex $values end]
    set rising [expr {$last >= $first}]
    set low 0
    set high [expr {$count - 1}]
    if {$rising ? ($value < $first || $value > $last) : ($value > $first || $value < $last)} {
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        fail "$column $value lies outside $least to $most for $where"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set here [lindex $values $middle]
        if {$here == $value} {
            return [lindex $segment $middle]
        }
        if {($here < $value) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [lindex $values $low]
    set above [lindex $values $high]
    if {$below == $value} {
        return [lindex $segment $low]
    }
    if {$above == $value} {
        return [lindex $segment $high]
    }
    set fraction [expr {($value - $below) / double($above - $below)}]
    return [blend [lindex $segment $low] [lindex $segment $high] $fraction]
}

proc ::bolsiz::tables::lookup {tables corner kind l vsb column value} {
    variable columns
    if {$column ni {vgs idw gmid}} {
        fail "cannot look up by $column (vgs, idw or gmid)"
    }
    number $value $column
    number $vsb vsb
    lassign [curves $tables $corner $kind $l] key levels
    set grid [lsort -real [dict keys $levels]]
    set level [match $grid $vsb]
    set token [expr {[dict exists $tables token] ? [dict get $tables token] : ""}]
    if {$level ne ""} {
        set values [along [dict get $levels $level] $column $value "$kind L $key at vsb $level at $corner" \
            [list $token $corner $kind $key $level]]
    } else {
        set values ""
        foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
            if {$vsb > $low && $vsb < $high} {
                set below [along [dict get $levels $low] $column $value "$kind L $key at vsb $low at $corner" \
                    [list $token $corner $kind $key $low]]
                set above [along [dict get $levels $high] $column $value "$kind L $key at vsb $high at $corner" \
                    [list $token $corner $kind $key $high]]
                set values [blend $below $above [expr {($vsb - $low) / double($high - $low)}]]
                break
            }
        }
        if {$values eq ""} {
            fail "vsb $vsb lies outside [lindex $grid 0] to [lindex $grid end] for $kind L $key at $corner"
        }
    }
    set result [dict create kind $kind l $key vsb $vsb]
    foreach name [lrange $columns 3 end] value $values {
        dict set result $name $value
    }
    return $result
}

proc ::bolsiz::tables::switch {tables corner kind l vg vs} {
    number $vg vg
    number $vs vs
    lassign [curves $tables $corner $kind $l switch] key gates
    set gate [match [dict keys $gates] $vg]
    if {$gate eq ""} {
        fail "no gate level $vg for $kind L $key in the switch table of $corner (tabled: [join [dict keys $gates] {, }])"
    }
    set rows [dict get $gates $gate]
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$vs == $x0} {
            return $y0
        }
        if {$vs == $x1} {
            return $y1
        }
        if {$vs > $x0 && $vs < $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($vs - $x0) / double($x1 - $x0)}]
        }
    }
    fail "vs $vs lies outside [lindex $rows 0 0] to [lindex $rows end 0] for $kind L $key at vg $gate at $corner"
}

proc ::bolsiz::tables::pelgrom {tables kind} {
    if {![dict exists $tables pelgrom $kind]} {
        fail "no pelgrom row for $kind in the mismatch table"
    }
    return [dict get $tables pelgrom $kind]
}

proc ::bolsiz::tables::mismatch {tables kind} {
    set rows {}
    dict for {index row} [dict get $tables mismatch] {
        if {[dict get $row kind] eq $kind} {
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        fail "no mismatch row for $kind"
    }
    return $rows
}

proc ::bolsiz::tables::corners {tables} {
    return [dict get $tables corners]
}

# excerpt for the tests: a few devices, three body levels, every 100 mV of vgs

namespace eval ::bolsiz::tables {
    variable excerpt_devices {
        nfet_01v8_lvt {0.15 0.35}
        nfet_03v3_nvt {0.5 0.9}
        nfet_01v8     {0.15 1}
    }
    variable excerpt_body {0 0.4 0.6}
    variable excerpt_step 0.1
    variable excerpt_switches {nfet_01v8_lvt 0.15}
}

proc ::bolsiz::tables::cut {path command keep} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set first 1
    set header 0
    foreach line [split [string trimright $text \n] \n] {
        if {[string index $line 0] eq "#"} {
            if {$first} {
                regsub {^# written by [^:]*:} $line "# written by $command:" line
                set first 0
            }
            lappend result $line
        } elseif {!$header} {
            lappend result $line
            set header 1
        } elseif {[{*}$keep [regexp -all -inline {\S+} $line]]} {
            lappend result $line
        }
    }
    return [join $result \n]
}

proc ::bolsiz::tables::keep_main {fields} {
    variable excerpt_devices
    variable excerpt_body
    variable excerpt_step
    lassign $fields kind l vsb vgs
    if {![dict exists $excerpt_devices $kind] || [match [dict get $excerpt_devices $kind] $l] eq ""} {
        return 0
    }
    if {[match $excerpt_body $vsb] eq ""} {
        return 0
    }
    set steps [expr {$vgs / $excerpt_step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc ::bolsiz::tables::keep_switch {fields} {
    variable excerpt_switches
    foreach {kind l} $excerpt_switches {
        if {[lindex $fields 0] eq $kind && abs([lindex $fields 1] - $l) < 1e-9} {
            return 1
        }
    }
    return 0
}

proc ::bolsiz::tables::excerpt {from to command} {
    load $from
    file mkdir $to
    foreach corner [::bolsiz::corners::names] {
        write [file join $to $corner.txt] [cut [file join $from $corner.txt] $command [namespace current]::keep_main]
        write [file join $to $corner.switch.txt] [cut [file join $from $corner.switch.txt] $command [namespace current]::keep_switch]
    }
    write [file join $to mismatch.txt] [cut [file join $from mismatch.txt] $command {apply {fields {return 1}}}]
    foreach corner [::bolsiz::corners::names] {
        foreach part {passive coupling} {
            write [file join $to $corner.$part.txt] [cut [file join $from $corner.$part.txt] $command {apply {fields {return 1}}}]
        }
    }
    ::bolsiz::passives::load $to [::bolsiz::corners::names]
    return [load $to]
}

package provide bolsiz::tables 1.0

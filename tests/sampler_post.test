package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests sampler_post]
file delete -force $work
file mkdir $work
set fin 96.875e6

proc post {args} {
    set command [list python3 [file join $::root benches sampler_post.py] --fin $::fin {*}$args]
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

# the check network, simulated once; variants are written from its table
proc network {} {
    set table [file join $::work feedthrough_rc.txt]
    if {![file exists $table]} {
        exec ngspice -b [file join $::root tests cases feedthrough_rc.sp] >& [file join $::work rc.out]
        if {![file exists $table]} {
            error "ngspice wrote no table for the check network"
        }
    }
    return $table
}

proc rewrite {name script} {
    set channel [open [network] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# hand value: switch resistance and coupling in track, capacitive divider in hold
proc expected_db {} {
    set omega [expr {2 * acos(-1) * $::fin}]
    set rtrack 100.0
    set chold 1e-12
    set ccouple 10e-15
    set track [expr {hypot(1, $omega * $rtrack * $ccouple) / hypot(1, $omega * $rtrack * ($chold + $ccouple))}]
    set hold [expr {$ccouple / ($ccouple + $chold)}]
    return [expr {20 * log10($hold / $track)}]
}

cd $work

test post-1.1 {feedthrough of the check network agrees with the hand value} -body {
    set figures [post --data [network]]
    set error [expr {abs([dict get $figures feedthrough_db] - [expected_db])}]
    expr {$error < 0.2 ? "agrees" : "off by $error dB"}
} -result agrees

test post-1.2 {the hand value is near -40 dB, so a factor of 2 or a swapped sign shows} -body {
    expr {round([expected_db])}
} -result -40

test post-1.3 {hold and track tones are reported in the right order} -body {
    set figures [post --data [network]]
    expr {[dict get $figures hold_tone_mv] < [dict get $figures track_tone_mv]}
} -result 1

test post-2.1 {swapped hold node columns change the sign of nothing} -body {
    set path [rewrite swapped.txt {
        set out {}
        foreach line $lines {
            lassign $line time hp hn phit inp inn
            lappend out "$time $hn $hp $phit $inp $inn"
        }
        return $out
    }]
    set figures [post --data $path]
    expr {abs([dict get $figures feedthrough_db] - [expected_db]) < 0.2}
} -result 1

test post-3.1 {missing data file fails} -body {
    post --data [file join $work no_such_table.txt]
} -returnCodes error -match glob -result {*no data file*}

test post-3.2 {garbled line fails} -body {
    post --data [file join $root tests cases feedthrough_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not numeric*}

test post-3.3 {missing column fails} -body {
    set path [rewrite nophase.txt {
        set out {}
        foreach line $lines {
            lappend out [join [lrange $line 0 2] " "]
        }
        return $out
    }]
    post --data $path
} -returnCodes error -match glob -result {*has no column v(phit)*}

test post-3.4 {track phase that never falls fails} -body {
    set path [rewrite stuck.txt {
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            lappend out [join [lreplace $line 3 3 1.8] " "]
        }
        return $out
    }]
    post --data $path
} -returnCodes error -match glob -result {*never switches*}

test post-3.5 {run cut short before the hold window ends fails} -body {
    set path [rewrite short.txt {
        return [lrange $lines 0 4000]
    }]
    post --data $path
} -returnCodes error -match glob -result {*lies outside the run*}

test post-3.6 {a second falling edge fails} -body {
    set path [rewrite twice.txt {
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set time [lindex $line 0]
            if {$time > 40e-9 && $time < 41e-9} {
                set line [lreplace $line 3 3 1.8]
            }
            lappend out [join $line " "]
        }
        return $out
    }]
    post --data $path
} -returnCodes error -match glob -result {*falls 2 times*}

test post-3.7 {value that is not finite fails} -body {
    set path [rewrite nan.txt {
        set out [lrange $lines 0 99]
        lappend out [join [lreplace [lindex $lines 100] 1 1 nan] " "]
        return [concat $out [lrange $lines 101 end]]
    }]
    post --data $path
} -returnCodes error -match glob -result {*not finite*}

test post-3.8 {no SIGNOFF_DIR and no data file named fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        post
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

# network table with inputs and a gate pair that carries a known share of them
proc with_gates {name share} {
    return [rewrite $name [string map [list @share@ $share] {
        set omega [expr {2 * acos(-1) * 96.875e6}]
        set out [list "[lindex $lines 0] v(xdut.gp) v(xdut.gn)"]
        foreach line [lrange $lines 1 end] {
            set time [lindex $line 0]
            set input [expr {0.1 * sin($omega * $time)}]
            set gp [expr {0.07 + @share@ * $input}]
            set gn [expr {0.07 - @share@ * $input}]
            lappend out "[join $line " "] $gp $gn"
        }
        return $out
    }]]
}

test post-4.1 {gate share in hold agrees with the share written in} -body {
    set figures [post --gate --data [with_gates gates.txt 0.1]]
    format %.4f [dict get $figures hold_gate_ratio]
} -result 0.1000

test post-4.2 {gate share is not inverted} -body {
    set figures [post --gate --data [with_gates gates_small.txt 0.02]]
    format %.4f [dict get $figures hold_gate_ratio]
} -result 0.0200

test post-4.3 {gate share without gate columns fails} -body {
    post --gate --data [network]
} -returnCodes error -match glob -result {*has no column v(xdut.gp) v(xdut.gn)*}

# hand values of the check network in track: the switch charges C_H and C_FF
# while C_FF also couples the input straight across
proc network_track {} {
    set omega [expr {2 * acos(-1) * $::fin}]
    set charge [expr {$omega * 100.0 * (1e-12 + 10e-15)}]
    set couple [expr {$omega * 100.0 * 10e-15}]
    set gain [expr {hypot(1, $couple) / hypot(1, $charge)}]
    set lag [expr {atan($charge) - atan($couple)}]
    return [list $gain [expr {$::fin / tan($lag) / 1e9}]]
}

# record with the inputs of the check network, the held difference at a given
# gain and lag behind them in track, and a small tone in hold
proc synthetic {name gain lag {amplitude 0.1}} {
    return [rewrite $name [string map [list @gain@ $gain @lag@ $lag @amplitude@ $amplitude] {
        set omega [expr {2 * acos(-1) * 96.875e6}]
        set radians [expr {@lag@ * acos(-1) / 180}]
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            lassign $line time hp hn phit
            set input [expr {@amplitude@ * sin($omega * $time)}]
            if {$time < 26.975e-9} {
                set half [expr {@gain@ * @amplitude@ * sin($omega * $time - $radians)}]
            } else {
                set half [expr {0.02 + 1e-4 * sin($omega * $time)}]
            }
            lappend out [format "%.10e %.10e %.10e %s %.10e %.10e" $time \
                [expr {0.5 + $half}] [expr {0.5 - $half}] $phit \
                [expr {0.85 + $input}] [expr {0.85 - $input}]]
        }
        return $out
    }]]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "within" : "$value, not $expected"}
}

proc lag_of {pole} {
    expr {atan($::fin / $pole) * 180 / acos(-1)}
}

test post-5.1 {track gain and bandwidth of the check network agree with the hand values} -body {
    set figures [post --data [network]]
    lassign [network_track] gain bandwidth
    list [within [dict get $figures track_gain] $gain 0.002] [within [dict get $figures track_bw_ghz] $bandwidth 0.01]
} -result {within within}

test post-5.2 {a known gain and one-pole lag come back within 1%} -body {
    set figures [post --data [synthetic pole_350.txt 0.75 [lag_of 0.35e9]]]
    list [within [dict get $figures track_gain] 0.75 0.01] [within [dict get $figures track_bw_ghz] 0.35 0.01]
} -result {within within}

test post-5.3 {a second gain and lag, on the other side of the first, come back within 1%} -body {
    set figures [post --data [synthetic pole_1200.txt 0.5 [lag_of 1.2e9]]]
    list [within [dict get $figures track_gain] 0.5 0.01] [within [dict get $figures track_bw_ghz] 1.2 0.01]
} -result {within within}

test post-5.4 {a lag of 1 degree is read} -body {
    set figures [post --data [synthetic lag_1.txt 0.75 1]]
    within [dict get $figures track_bw_ghz] [expr {$fin / tan(acos(-1) / 180) / 1e9}] 0.01
} -result within

test post-5.5 {a held tone that leads the input by 1 degree fails} -body {
    post --data [synthetic lead_1.txt 0.75 -1]
} -returnCodes error -match glob -result {*held tone leads the input tone in track by 1 degrees*}

test post-5.6 {a lag of 89 degrees is read} -body {
    set figures [post --data [synthetic lag_89.txt 0.75 89]]
    within [dict get $figures track_bw_ghz] [expr {$fin / tan(89 * acos(-1) / 180) / 1e9}] 0.01
} -result within

test post-5.7 {a lag of 91 degrees fails} -body {
    post --data [synthetic lag_91.txt 0.75 91]
} -returnCodes error -match glob -result {*lags the input tone in track by 91 degrees, past a one-pole reading*}

test post-5.8 {inputs of 1.2 uV are read} -body {
    set figures [post --data [synthetic small_input.txt 0.75 [lag_of 0.35e9] 0.6e-6]]
    within [dict get $figures track_gain] 0.75 0.01
} -result within

test post-5.9 {inputs of 0.8 uV are taken as no tone and fail} -body {
    post --data [synthetic tiny_input.txt 0.75 [lag_of 0.35e9] 0.4e-6]
} -returnCodes error -match glob -result {*no tone at fin on the inputs in track*}

test post-5.10 {a record without v(inp) fails} -body {
    set path [rewrite no_inp.txt {
        lmap line $lines {join [lreplace $line 4 4] " "}
    }]
    post --data $path
} -returnCodes error -match regexp -result {(?n)has no column v\(inp\)$}

test post-5.11 {a record without v(inn) fails} -body {
    set path [rewrite no_inn.txt {
        lmap line $lines {join [lreplace $line 5 5] " "}
    }]
    post --data $path
} -returnCodes error -match regexp -result {(?n)has no column v\(inn\)$}

test post-5.12 {a garbled input value fails and names its line} -body {
    set path [rewrite garbled_inp.txt {
        set out [lrange $lines 0 1999]
        lappend out [join [lreplace [lindex $lines 2000] 4 4 8.5x1e-01] " "]
        return [concat $out [lrange $lines 2001 end]]
    }]
    post --data $path
} -returnCodes error -match glob -result {*line 2001 is not numeric*}

test post-5.13 {a record cut off mid-line fails and names its line} -body {
    set path [rewrite cut.txt {
        set out [lrange $lines 0 2999]
        lappend out [join [lrange [lindex $lines 3000] 0 3] " "]
        return $out
    }]
    post --data $path
} -returnCodes error -match glob -result {*line 3001 has 4 fields, not 6*}

cleanupTests

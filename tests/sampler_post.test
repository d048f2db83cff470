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
            lassign $line time hp hn phit
            lappend out "$time $hn $hp $phit"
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
            lassign $line time hp hn phit
            lappend out "$time $hp $hn 1.8"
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
            lassign $line time hp hn phit
            if {$time > 40e-9 && $time < 41e-9} {
                set phit 1.8
            }
            lappend out "$time $hp $hn $phit"
        }
        return $out
    }]
    post --data $path
} -returnCodes error -match glob -result {*falls 2 times*}

test post-3.7 {value that is not finite fails} -body {
    set path [rewrite nan.txt {
        set out [lrange $lines 0 99]
        lassign [lindex $lines 100] time hp hn phit
        lappend out "$time nan $hn $phit"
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
        set out [list "[lindex $lines 0] v(inp) v(inn) v(xdut.gp) v(xdut.gn)"]
        foreach line [lrange $lines 1 end] {
            lassign $line time hp hn phit
            set input [expr {0.1 * sin($omega * $time)}]
            set inp [expr {0.85 + $input}]
            set inn [expr {0.85 - $input}]
            set gp [expr {0.07 + @share@ * $input}]
            set gn [expr {0.07 - @share@ * $input}]
            lappend out "$time $hp $hn $phit $inp $inn $gp $gn"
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
} -returnCodes error -match glob -result {*has no column v(xdut.gp) v(xdut.gn) v(inp) v(inn)*}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests sfdr_bench]
file delete -force $work
file mkdir $work

set post [list python3 [file join $root benches sfdr_post.py] --fin 96.875e6 --fclk 200e6 \
    --samples 64 --common-modes 0.95 1.05]

# the ideal output is x + c x^3 for a sine x of 0.2 V, whose fundamental is
# 0.2 + 0.006 c and whose third harmonic is 0.002 c
proc sfdr_by_hand {cube} {
    expr {20*log10((0.2 + 0.006*$cube)/(0.002*$cube))}
}

# BP follows each hold-phase pull through an RC of time constant tau, and at
# the third PHIT fall (12.5 ns) the residue is the sum of the decays of the
# two pulls' edges
proc settle_by_hand {pull tau} {
    set edge 0.05e-9
    set gain [expr {$tau/$edge*(1 - exp(-$edge/$tau))}]
    set sum 0
    foreach start {2.6e-9 7.6e-9} end {5.0e-9 10.0e-9} {
        set sum [expr {$sum + exp(-(12.5e-9 - $end - $edge)/$tau) - exp(-(12.5e-9 - $start - $edge)/$tau)}]
    }
    expr {1000*$pull*$gain*$sum}
}

# the bench deck with the ideal stand-in for tha and the parameters that
# signoff would supply, run in its own folder as signoff runs it
proc bench {name parameters {changes {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root benches sfdr.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set defaults {vdd 1.2 vddh 1.8 cube_low 0.1 cube_high 0.05 pull_positive 0.1 pull_negative 0.05 settle_tau 0.5e-9}
    set values {}
    dict for {key value} [dict merge $defaults $parameters] {
        lappend values $key=$value
    }
    set deck [list [lindex $lines 0] ".param [join $values]" \
        ".include [file join $::root tests cases sfdr_ideal.spice]" \
        [string map $changes [join [lrange $lines 1 end] \n]]]
    set channel [open [file join $folder sfdr.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b sfdr.sp >& run.log} message]
    cd $here
    if {$code} {
        error "ngspice failed in $name: $message"
    }
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        error "ngspice reported in $name: $line"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc run_in {name} {
    file join $::work $name
}

proc post {folder} {
    if {[catch {exec {*}$::post --folder $folder 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "within" : "$value, not $expected"}
}

if {[auto_execok ngspice] eq ""} {
    error "ngspice is not installed"
}

cd $work

# the deck's FFT and numpy against the hand value, the lower SFDR at 0.95 V

test sfdr-bench-1.1 {ngspice and numpy give the hand SFDR at each common mode} -body {
    set figures [bench hand {}]
    set numpy [post [run_in hand]]
    list [within [dict get $figures sfdr_950_db] [sfdr_by_hand 0.1] 0.1] \
        [within [dict get $figures sfdr_1050_db] [sfdr_by_hand 0.05] 0.1] \
        [within [dict get $numpy numpy_sfdr_950_db] [sfdr_by_hand 0.1] 0.1] \
        [within [dict get $numpy numpy_sfdr_1050_db] [sfdr_by_hand 0.05] 0.1] \
        [within [dict get $figures sfdr_db] [sfdr_by_hand 0.1] 0.1] \
        [within [dict get $numpy fft_diff_db] 0 0.01]
} -result {within within within within within within}

test sfdr-bench-1.2 {the fundamental is the differential amplitude in mV} -body {
    set figures [bench amplitude {}]
    list [within [dict get $figures fundamental_950_mv] 200.6 0.05] [within [dict get $figures fundamental_1050_mv] 200.3 0.05]
} -result {within within}

test sfdr-bench-1.3 {the lower SFDR at 1.05 V} -body {
    set figures [bench high_worse {cube_low 0.05 cube_high 0.1}]
    list [within [dict get $figures sfdr_1050_db] [sfdr_by_hand 0.1] 0.1] \
        [within [dict get $figures sfdr_db] [sfdr_by_hand 0.1] 0.1] \
        [within [dict get [post [run_in high_worse]] numpy_sfdr_db] [sfdr_by_hand 0.1] 0.1]
} -result {within within within}

test sfdr-bench-1.4 {a non-coherent input frequency in the deck fails the post step} -body {
    bench noncoherent {} {fin=96.875e6 fin=97e6}
    post [run_in noncoherent]
} -returnCodes error -match glob -result {*the input in *sfdr_950.txt is * dB pure, less than 80 dB}

# settling against the hand value, the larger sign in both orders

test sfdr-bench-2.1 {the positive input leaves the larger residue} -body {
    set figures [bench settle_positive {}]
    list [within [dict get $figures settle_positive_mv] [settle_by_hand 0.1 0.5e-9] 0.005] \
        [within [dict get $figures settle_negative_mv] [settle_by_hand 0.05 0.5e-9] 0.005] \
        [within [dict get $figures settle_mv] [settle_by_hand 0.1 0.5e-9] 0.005]
} -result {within within within}

test sfdr-bench-2.2 {the negative input leaves the larger residue} -body {
    set figures [bench settle_negative {pull_positive 0.05 pull_negative 0.1}]
    list [within [dict get $figures settle_negative_mv] [settle_by_hand 0.1 0.5e-9] 0.005] \
        [within [dict get $figures settle_mv] [settle_by_hand 0.1 0.5e-9] 0.005]
} -result {within within}

test sfdr-bench-2.3 {a residue just over half an LSB reads over 0.8 mV} -body {
    set pull [expr {0.81/[settle_by_hand 1 0.5e-9]}]
    set figures [bench settle_over [list pull_positive $pull]]
    list [format %.2f [settle_by_hand $pull 0.5e-9]] [expr {[dict get $figures settle_mv] > 0.8}]
} -result {0.81 1}

test sfdr-bench-2.4 {a residue just under half an LSB reads under 0.8 mV} -body {
    set pull [expr {0.79/[settle_by_hand 1 0.5e-9]}]
    set figures [bench settle_under [list pull_positive $pull]]
    list [format %.2f [settle_by_hand $pull 0.5e-9]] [expr {[dict get $figures settle_mv] < 0.8}]
} -result {0.79 1}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches study variants.tcl]
set work [file join $root build tests variants]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc writer {netlist folder} {
    set status [catch {exec [info nameofexecutable] $::script $netlist $folder 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc variant {name} {
    set channel [open [file join $::work out $name.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

test variants-1.1 {every variant is written under its own name} -body {
    lassign [writer [file join $root tests cases variants_netlist.spice] [file join $work out]] status
    set names {}
    foreach name {replica_wide replica_shifted no_replica gate_charge} {
        regexp -line {^\.subckt (\S+) } [variant $name] -> subckt
        regexp -line {^\.ends (\S+)$} [variant $name] -> ends
        lappend names [expr {$subckt eq $name && $ends eq $name}]
    }
    list $status $names
} -result {0 {1 1 1 1}}

test variants-1.2 {wider replica takes half again, rounded up, on each side} -body {
    regexp -all -inline -line {^XMX[PN] .* m=\d+$} [variant replica_wide]
} -result {{XMXP HP GN HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=6} {XMXN HN GP HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=8}}

test variants-1.3 {shifted replica gates move to their own nodes, each fed from the opposite input} -body {
    set text [variant replica_shifted]
    list [regexp -all -inline -line {^XMX[PN] \S+ \S+} $text] [regexp -line {^XRFN FN INN } $text] [regexp -line {^XRFP FP INP } $text]
} -result {{{XMXP HP FN} {XMXN HN FP}} 1 1}

test variants-1.4 {no replica drops both replica lines and keeps the followers} -body {
    set text [variant no_replica]
    list [regexp -all -line {^XMX} $text] [regexp -all -line {^XMF} $text]
} -result {0 2}

test variants-1.5 {charge step goes on GP} -body {
    regexp -inline -line {^IQ .*$} [variant gate_charge]
} -result {{IQ VSS GP pulse(0 {qcurrent} {qtime} 1p 1p 10p 1)}}

test variants-2.1 {a netlist with one replica line fails} -body {
    set text [string map [list "XMXN HN GP HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=5\n" ""] [read_case variants_netlist.spice]]
    writer [write one_replica.spice $text] [file join $work bad]
} -result {1 {variants: the netlist holds 1 replica lines, not 2}}

test variants-2.2 {a netlist without the sampler fails} -body {
    writer [write other.spice ".subckt other A B\nR1 A B 1k\n.ends\n"] [file join $work bad]
} -result {1 {variants: the netlist holds no subcircuit tha_sampler}}

test variants-2.3 {a missing netlist fails} -body {
    writer [file join $work no_such_netlist.spice] [file join $work bad]
} -result [list 1 "variants: cannot read [file join $work no_such_netlist.spice]"]

test variants-2.4 {a replica line without a count fails} -body {
    set text [string map {" m=5" ""} [read_case variants_netlist.spice]]
    lindex [writer [write uncounted.spice $text] [file join $work bad]] 1
} -match glob -result {variants: replica line has no device count: XMXN*}

cleanupTests

# writes the sampler variants that the study decks include, from the netlist
# that xschem wrote, so that every variant carries the current sizes
#   tclsh benches/study/variants.tcl NETLIST FOLDER

proc fail {message} {
    puts stderr "variants: $message"
    exit 1
}

proc rename {text name} {
    regsub -line {^\.subckt tha_sampler } $text ".subckt $name " text
    regsub -line {^\.ends.*$} $text ".ends $name" text
    return $text
}

proc replica_lines {text} {
    set found [regexp -all -line -inline {^XMX[PN] .*$} $text]
    if {[llength $found] != 2} {
        fail "the netlist holds [llength $found] replica lines, not 2"
    }
    return $found
}

proc variants {text} {
    if {![regexp -line {^\.subckt tha_sampler } $text] || ![regexp -line {^\.ends} $text]} {
        fail "the netlist holds no subcircuit tha_sampler"
    }
    set replicas [replica_lines $text]
    set result [dict create]

    # wider replica, by half again
    set wider $text
    foreach line $replicas {
        if {![regexp { m=(\d+)} $line -> count]} {
            fail "replica line has no device count: $line"
        }
        set scaled [regsub { m=\d+} $line " m=[expr {($count * 3 + 1) / 2}]"]
        set wider [string map [list $line $scaled] $wider]
    }
    dict set result replica_wide [rename $wider replica_wide]

    # replica gate on a level-shifted copy of the opposite input
    set shifted $text
    foreach line $replicas {
        set moved [regsub {^(XMXP \S+) GN } $line {\1 FN }]
        set moved [regsub {^(XMXN \S+) GP } $moved {\1 FP }]
        set shifted [string map [list $line $moved] $shifted]
    }
    set extra [join {
        "XRFP FP INP VSS sky130_fd_pr__res_high_po_0p35 L=36 mult=1 m=1"
        "XMFSP FP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=3"
        "XRFN FN INN VSS sky130_fd_pr__res_high_po_0p35 L=36 mult=1 m=1"
        "XMFSN FN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=3"
    } \n]
    regsub -line {^\.ends.*$} $shifted "$extra\n.ends" shifted
    dict set result replica_shifted [rename $shifted replica_shifted]

    # no replica at all
    set bare $text
    foreach line $replicas {
        set bare [string map [list "$line\n" ""] $bare]
    }
    dict set result no_replica [rename $bare no_replica]

    # a charge step on GP at the time given by the deck's parameter qtime
    set charged $text
    regsub -line {^\.ends.*$} $charged "IQ VSS GP pulse(0 {qcurrent} {qtime} 1p 1p 10p 1)\n.ends" charged
    dict set result gate_charge [rename $charged gate_charge]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh benches/study/variants.tcl NETLIST FOLDER"
    }
    lassign $argv netlist folder
    if {![file readable $netlist]} {
        fail "cannot read $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    file mkdir $folder
    dict for {name body} [variants $text] {
        set channel [open [file join $folder $name.spice] w]
        puts $channel $body
        close $channel
    }
}

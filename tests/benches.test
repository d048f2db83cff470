package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]

proc deck_params {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set params $name $value
        }
    }
    return $params
}

proc deck_model {path instance} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match -nocase "$instance *" $line]} {
            return [lindex $line 4]
        }
    }
    error "no instance $instance in $path"
}

set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
set deck [file join $root benches sampler.sp]
set params [deck_params $deck]

test benches-1.1 {sampler deck level equals the plan} -body {
    expr {[dict get $params level] == [dict get $sizes plan buffer_level]}
} -result 1

test benches-1.2 {sampler deck swing equals the plan} -body {
    expr {[dict get $params swing] == [dict get $sizes plan swing_pp]}
} -result 1

test benches-1.3 {sampler deck bias current equals the plan} -body {
    expr {[string trimright [dict get $params ibias] u] == [dict get $sizes plan ibias]}
} -result 1

test benches-1.4 {sampler deck load resistor length equals the plan} -body {
    expr {[dict get $params r2len] == [dict get $sizes plan source_resistor l]}
} -result 1

proc load_strips {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\.subckt buffer_load[^\n]*\n(.*?)\.ends} $text -> body]} {
        error "no buffer_load in $path"
    }
    set models {}
    foreach line [split [string trim $body] \n] {
        lappend models [lindex $line 4]
    }
    return $models
}

test benches-1.5 {sampler deck load is the plan's strips of the plan's model} -body {
    list [deck_model $deck XR2P] [deck_model $deck XR2N] [load_strips $deck]
} -result [list buffer_load buffer_load [lrepeat [dict get $sizes plan source_resistor m] sky130_fd_pr__[dict get $sizes plan source_resistor model]]]

test benches-1.6 {sampler deck amplitude is half the per-side swing} -body {
    regexp {alterparam amp=(\S+)} [read [set channel [open $deck r]]][close $channel] -> amplitude
    expr {$amplitude == [dict get $sizes plan swing_pp] / 2.0}
} -result 1

cleanupTests

# port order of a fresh netlist, which xschem takes from the symbol when one exists
proc netlist_ports {cell} {
    set folder [file join $::root build tests netlist]
    file mkdir $folder [file join $::env(HOME) .xschem]
    file delete -force [file join $folder $cell.spice]
    exec xschem -n -s -q -x --rcfile [file join $::root xschem xschemrc] \
        --tcl {set lvs_netlist 1; set top_subckt 1; set undo_type memory} \
        -o $folder -N $cell.spice [file join $::root xschem $cell.sch] >& [file join $folder $cell.log]
    set channel [open [file join $folder $cell.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        error "no .subckt line for $cell"
    }
    return [string tolower $ports]
}

proc deck_instance {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^$name (.*)$" $text -> rest]} {
        error "no instance $name in $path"
    }
    return [lrange $rest 0 end-1]
}

test benches-2.1 {sampler deck connects the cell in its netlist port order} -body {
    set ports [netlist_ports tha_sampler]
    set nodes [deck_instance $deck XDUT]
    list [llength $ports] [expr {[lreplace $nodes 0 1 vdda vss] eq $ports}]
} -result {10 1}

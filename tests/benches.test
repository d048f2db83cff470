package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
source [file join $root lib bolsiz limits.tcl]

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

# the input buffer deck against the sizes and its bench entry

set inbuf [file join $root benches inbuf.sp]
set inbuf_params [deck_params $inbuf]

proc deck_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck_device {path instance} {
    foreach line [split [deck_text $path] \n] {
        if {[string match -nocase "$instance *" $line]} {
            return [lindex $line 5]
        }
    }
    error "no instance $instance in $path"
}

proc inbuf_post_option {name} {
    set limits [::bolsiz::limits::load [file join $::root signoff tha.toml]]
    foreach bench [dict get $limits bench] {
        if {[dict get $bench name] eq "inbuf"} {
            set words [dict get $bench post]
            set index [lsearch -exact $words --$name]
            if {$index < 0} {
                error "the inbuf post command has no --$name"
            }
            set values {}
            foreach word [lrange $words $index+1 end] {
                if {[string match --* $word]} break
                lappend values $word
            }
            return $values
        }
    }
    error "no inbuf bench in signoff/tha.toml"
}

test benches-3.1 {inbuf deck bias current equals the plan} -body {
    expr {[string trimright [dict get $inbuf_params ibias] u] == [dict get $sizes plan ibias]}
} -result 1

test benches-3.2 {inbuf deck amplitude is half the per-side swing} -body {
    expr {[dict get $inbuf_params amp] == [dict get $sizes plan swing_pp] / 2.0}
} -result 1

test benches-3.3 {inbuf deck hold sink is the sampler's hold units of the bias unit} -body {
    set unit [expr {[dict get $sizes plan ibias] / double([dict get $sizes sampler bias_units])}]
    expr {[string trimright [dict get $inbuf_params hold] u] == [dict get $sizes sampler hold_units] * $unit}
} -result 1

test benches-3.4 {inbuf deck pair probes have the pair's width, length and model} -body {
    list [dict get $inbuf_params pairw] [dict get $inbuf_params pairl] [deck_device $inbuf XP1] [deck_device $inbuf XP2]
} -result [list [dict get $sizes inbuf pair w] [dict get $sizes inbuf pair l] \
    {*}[lrepeat 2 sky130_fd_pr__[dict get $sizes inbuf pair model]]]

test benches-3.5 {inbuf deck tail probes have the tail unit's width, length and model} -body {
    list [dict get $inbuf_params tailw] [dict get $inbuf_params taill] [deck_device $inbuf XT1] [deck_device $inbuf XT2]
} -result [list [dict get $sizes inbuf tail w] [dict get $sizes inbuf tail l] \
    {*}[lrepeat 2 sky130_fd_pr__[dict get $sizes inbuf tail model]]]

test benches-3.6 {inbuf deck connects the cell in its netlist port order} -body {
    set ports [netlist_ports tha_inbuf]
    set nodes [deck_instance $inbuf XDUT]
    list [llength $ports] [expr {$nodes eq $ports}]
} -result {8 1}

test benches-3.7 {inbuf post command takes the deck's input frequency, clock and record} -body {
    list [expr {[inbuf_post_option fin] == [dict get $inbuf_params fin]}] \
        [expr {abs([inbuf_post_option fclk] * [string map {n e-9} [dict get $inbuf_params tclk]] - 1) < 1e-9}] \
        [expr {[inbuf_post_option periods] == [dict get $inbuf_params periods]}] \
        [expr {[inbuf_post_option samples] < [dict get $inbuf_params periods]}]
} -result {1 1 1 1}

test benches-3.8 {inbuf post command reads the common modes that the deck runs} -body {
    regexp -line {^\s*foreach cm (.*)$} [deck_text $inbuf] -> modes
    expr {[inbuf_post_option common-modes] eq [string trim $modes]}
} -result 1

cleanupTests

# writes the input buffer variants of the compensation study from a netlist
# of tha_inbuf, schematic or extracted; devices are found by their type and
# nets, because extraction renumbers them and may swap drain and source
#   tclsh benches/study/inbuf_variants.tcl NETLIST SPEC FOLDER

package require Tcl 8.6

namespace eval ::inbuf {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    foreach library {sizes spec} {
        source [file join $root lib bolsiz $library.tcl]
    }

    variable nets {VDDA VSS INP INN OUTP OUTN COMPEN IBIAS COMPENB S1 S2 X C1 C2 D1 D2 T1 T2 GA1 GB1 GA2 GB2}

    # alpha of the scaled variants over the equation's alpha, 1/(2 R1)
    variable factors {0.25 0.5 0.75 1 1.5}

    # branch pair devices: name, gate, the other gate of the pair, output, common source
    variable pairs {
        a1 GA1 GB1 OUTN C1
        b1 GB1 GA1 OUTP C1
        a2 GA2 GB2 OUTP C2
        b2 GB2 GA2 OUTN C2
    }
}

proc ::inbuf::fail {message} {
    return -code error -errorcode {INBUF VARIANTS} "inbuf variants: $message"
}

# the cell as a dict of ports and items, an item being a device or a raw line
proc ::inbuf::parse {text} {
    regsub -all {\n\+} $text " " text
    set lines [split $text \n]
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase {^\s*\.subckt\s+tha_inbuf\s+(.*)$} [lindex $lines $index] -> ports]} {
            set start $index
            break
        }
    }
    if {$start < 0} {
        fail "the netlist holds no subcircuit tha_inbuf"
    }
    set items {}
    set closed 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set closed 1
            break
        }
        if {[regexp -nocase {^\s*\.subckt\M} $line]} {
            break
        }
        if {[regexp -nocase {^\s*x} $line]} {
            lappend items [device $line]
        } else {
            lappend items [list raw $line]
        }
    }
    if {!$closed} {
        fail "the subcircuit tha_inbuf has no .ends"
    }
    set cell [dict create ports [string trim $ports] items [merge $items]]
    check_nets $cell
    return $cell
}

# an extracted netlist holds one line a finger; fingers in parallel with the
# same sizes become one line with their count, the same circuit with a tenth
# of the devices to evaluate. Drain and source are put in name order, with
# their areas and perimeters swapped to match.
proc ::inbuf::merge {items} {
    set order {}
    set groups [dict create]
    foreach item $items {
        if {[lindex $item 0] ne "device" || [llength [lindex $item 2]] != 4 || ![string match -nocase *fet* [lindex $item 3]]} {
            lappend order [list item $item]
            continue
        }
        lassign $item kind name nodes model parameters
        lassign $nodes drain gate source body
        if {[string compare [string toupper $drain] [string toupper $source]] > 0} {
            set nodes [list $source $gate $drain $body]
            set swapped {}
            foreach {key value} $parameters {
                set key [string map -nocase {ad as as ad pd ps ps pd} $key]
                lappend swapped $key $value
            }
            set parameters $swapped
        }
        set count [count $item]
        set rest {}
        foreach {key value} $parameters {
            if {![string equal -nocase $key m]} {
                lappend rest [string tolower $key] $value
            }
        }
        set key [list [string toupper $nodes] [string tolower $model] [lsort -stride 2 -index 0 $rest]]
        if {[dict exists $groups $key]} {
            dict set groups $key count [expr {[dict get $groups $key count] + $count}]
        } else {
            dict set groups $key [dict create count $count item [list device $name $nodes $model $parameters]]
            lappend order [list group $key]
        }
    }
    set merged {}
    foreach entry $order {
        lassign $entry kind value
        if {$kind eq "item"} {
            lappend merged $value
            continue
        }
        set item [dict get $groups $value item]
        set count [dict get $groups $value count]
        if {$count == int($count)} {
            set count [expr {int($count)}]
        }
        if {$count != 1 || [parameter [lindex $item 4] m ""] ne ""} {
            set item [lreplace $item 4 4 [with_parameter [lindex $item 4] m $count]]
        }
        lappend merged $item
    }
    return $merged
}

proc ::inbuf::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set model -1
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string match -nocase sky130_* [lindex $words $index]]} {
            set model $index
            break
        }
    }
    if {$model < 2} {
        fail "device line without a model of the kit: [string trim $line]"
    }
    set parameters {}
    foreach word [lrange $words [expr {$model + 1}] end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            fail "device line with a garbled parameter '$word': [string trim $line]"
        }
        lappend parameters $key $value
    }
    return [list device [lindex $words 0] [lrange $words 1 [expr {$model - 1}]] [lindex $words $model] $parameters]
}

proc ::inbuf::check_nets {cell} {
    variable nets
    set found [dict get $cell ports]
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "device"} {
            lappend found {*}[lindex $item 2]
        }
    }
    set found [lsort -unique [string toupper $found]]
    foreach net $nets {
        if {$net ni $found} {
            fail "the netlist has no net $net"
        }
    }
}

proc ::inbuf::parameter {parameters key {default ""}} {
    foreach {name value} $parameters {
        if {[string equal -nocase $name $key]} {
            return $value
        }
    }
    return $default
}

proc ::inbuf::with_parameter {parameters key value} {
    set result {}
    set done 0
    foreach {name old} $parameters {
        if {[string equal -nocase $name $key]} {
            lappend result $name $value
            set done 1
        } else {
            lappend result $name $old
        }
    }
    if {!$done} {
        lappend result $key $value
    }
    return $result
}

proc ::inbuf::count {item} {
    set value [parameter [lindex $item 4] m 1]
    if {![string is double -strict $value] || $value <= 0} {
        fail "device [lindex $item 1] has a device count of '$value'"
    }
    return $value
}

# indices of the MOS devices of this type (nfet or pfet) with this gate whose
# drain and source are the two nets
proc ::inbuf::transistors {cell gate channel {type nfet}} {
    set found {}
    set index 0
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "device" && [string match -nocase "*${type}_*" [lindex $item 3]] && [llength [lindex $item 2]] == 4} {
            lassign [string toupper [lindex $item 2]] drain on source
            if {$on eq [string toupper $gate] && [lsort [list $drain $source]] eq [lsort [string toupper $channel]]} {
                lappend found $index
            }
        }
        incr index
    }
    if {![llength $found]} {
        fail "no $type with gate $gate between [join $channel { and }]"
    }
    return $found
}

# loads and degeneration: resistors of the load's model that touch a signal net
proc ::inbuf::resistors {cell} {
    set model ""
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "device" && [string match -nocase *res_* [lindex $item 3]] } {
            if {[lsearch -exact [string toupper [lindex $item 2]] OUTP] < 0 && [lsearch -exact [string toupper [lindex $item 2]] OUTN] < 0} {
                continue
            }
            set model [lindex $item 3]
        }
    }
    if {$model eq ""} {
        fail "no resistor on an output"
    }
    set found {}
    set index 0
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "device" && [string equal -nocase [lindex $item 3] $model]} {
            set terminals [lrange [string toupper [lindex $item 2]] 0 1]
            if {[lsort -unique $terminals] ne "VSS"} {
                lappend found $index
            }
        }
        incr index
    }
    return $found
}

proc ::inbuf::replace_net {item from to} {
    set nodes {}
    foreach node [lindex $item 2] {
        lappend nodes [expr {[string equal -nocase $node $from] ? $to : $node}]
    }
    return [lreplace $item 2 2 $nodes]
}

proc ::inbuf::add {cell line} {
    dict lappend cell items [list raw $line]
    return $cell
}

# a group of devices holding M in all takes round(factor M), at least one,
# shared over its lines in proportion to their counts, the largest
# remainders first, so that end fingers of their own sizes keep their share
proc ::inbuf::scale_group {cell indices factor} {
    set items [dict get $cell items]
    set total 0
    foreach index $indices {
        set total [expr {$total + [count [lindex $items $index]]}]
    }
    set wanted [expr {max(1, round($factor*$total))}]
    set shares {}
    set remainders {}
    set given 0
    foreach index $indices {
        set exact [expr {$wanted*[count [lindex $items $index]]/double($total)}]
        set share [expr {int(floor($exact))}]
        lappend shares $share
        lappend remainders [expr {$exact - $share}]
        incr given $share
    }
    set order [lsort -real -decreasing -indices $remainders]
    for {set position 0} {$given < $wanted} {incr position} {
        lset shares [lindex $order $position] [expr {[lindex $shares [lindex $order $position]] + 1}]
        incr given
    }
    foreach index $indices share $shares {
        set item [lindex $items $index]
        if {$share == 0} {
            lset items $index [list raw ""]
        } else {
            lset items $index [lreplace $item 4 4 [with_parameter [lindex $item 4] m $share]]
        }
    }
    dict set cell items $items
    return $cell
}

proc ::inbuf::scale_branches {cell factor} {
    variable pairs
    set groups {}
    foreach {name gate other output common} $pairs {
        lappend groups [transistors $cell $gate [list $output $common]]
    }
    foreach side {1 2} {
        lappend groups [transistors $cell IBIAS [list T$side VSS]]
        lappend groups [transistors $cell COMPEN [list C$side T$side]]
    }
    foreach group $groups {
        set cell [scale_group $cell $group $factor]
    }
    return $cell
}

# zero-volt sources in series with the branch pair drains
proc ::inbuf::probe_pairs {cell} {
    variable pairs
    set items [dict get $cell items]
    foreach {name gate other output common} $pairs {
        foreach index [transistors $cell $gate [list $output $common]] {
            lset items $index [replace_net [lindex $items $index] $output probe_$name]
        }
        lappend items [list raw "Vprobe_$name $output probe_$name 0"]
    }
    dict set cell items $items
    return $cell
}

# and with the input tails' drains
proc ::inbuf::probe_tails {cell} {
    set items [dict get $cell items]
    foreach side {1 2} {
        foreach index [transistors $cell IBIAS [list S$side VSS]] {
            lset items $index [replace_net [lindex $items $index] S$side probe_t$side]
        }
        lappend items [list raw "Vprobe_t$side S$side probe_t$side 0"]
    }
    dict set cell items $items
    return $cell
}

# and with the degeneration at S1, for R1 as the deck finds it
proc ::inbuf::probe_degeneration {cell} {
    set items [dict get $cell items]
    set moved 0
    foreach index [resistors $cell] {
        if {"S1" in [string toupper [lindex $items $index 2]]} {
            lset items $index [replace_net [lindex $items $index] S1 probe_r1]
            incr moved
        }
    }
    if {!$moved} {
        fail "no degeneration resistor on S1"
    }
    lappend items [list raw "Vprobe_r1 S1 probe_r1 0"]
    dict set cell items $items
    return $cell
}

proc ::inbuf::probe {cell} {
    return [probe_degeneration [probe_tails [probe_pairs $cell]]]
}

# input tails as current sources of the deck's itail, with ctail across them
# when asked
proc ::inbuf::ideal_tails {cell capacitance} {
    foreach side {1 2} {
        set items [dict get $cell items]
        foreach index [transistors $cell IBIAS [list S$side VSS]] {
            lset items $index [list raw ""]
        }
        dict set cell items $items
        set cell [add $cell "Itail$side S$side VSS {itail}"]
        if {$capacitance} {
            set cell [add $cell "Ctail$side S$side VSS {ctail}"]
        }
    }
    return $cell
}

# loads and degeneration as plain resistors of the deck's rbase + rlength L;
# the kit's mult only scales the resistor's mismatch, so m alone divides
proc ::inbuf::ideal_resistors {cell} {
    set items [dict get $cell items]
    foreach index [resistors $cell] {
        lassign [lindex $items $index] kind name nodes model parameters
        set length [parameter $parameters l ""]
        if {![string is double -strict $length] || $length <= 0} {
            fail "resistor $name has no length"
        }
        set parallel [count [lindex $items $index]]
        lset items $index [list raw "Rideal[string range $name 1 end] [lindex $nodes 0] [lindex $nodes 1] {(rbase + rlength*$length)/$parallel}"]
    }
    dict set cell items $items
    return $cell
}

# loads fed from the port VLOAD instead of VDDA
proc ::inbuf::high_load {cell} {
    set items [dict get $cell items]
    set moved 0
    foreach index [resistors $cell] {
        if {"VDDA" in [string toupper [lindex $items $index 2]]} {
            lset items $index [replace_net [lindex $items $index] VDDA VLOAD]
            incr moved
        }
    }
    if {!$moved} {
        fail "no load resistor on VDDA"
    }
    dict set cell items $items
    dict set cell ports "[dict get $cell ports] VLOAD"
    return $cell
}

# branch pair drains held at the deck's vhold, and in their place linear
# transconductors of gbranch/2 each with the DC current ibranch
proc ::inbuf::ideal_branches {cell} {
    variable pairs
    set items [dict get $cell items]
    foreach {name gate other output common} $pairs {
        foreach index [transistors $cell $gate [list $output $common]] {
            lset items $index [replace_net [lindex $items $index] $output hold_$name]
        }
        lappend items [list raw "Vhold_$name hold_$name VSS {vhold}"]
        lappend items [list raw "Gideal_$name $output VSS $gate $other {gbranch/2}"]
        lappend items [list raw "Iideal_$name $output VSS {ibranch}"]
    }
    dict set cell items $items
    return $cell
}

# M1 and M2 under ideal cascodes: drains held at the deck's vhold, their
# currents copied into the outputs
proc ::inbuf::cascodes {cell} {
    set items [dict get $cell items]
    foreach {side input output} {1 INP OUTN 2 INN OUTP} {
        foreach index [transistors $cell $input [list $output S$side]] {
            lset items $index [replace_net [lindex $items $index] $output cascode_$side]
        }
        lappend items [list raw "Vcascode_$side cascode_$side VSS {vhold}"]
        lappend items [list raw "Fcascode_$side $output VSS Vcascode_$side -1"]
    }
    dict set cell items $items
    return $cell
}

# the dummy pairs that take the tails while COMPEN is low, removed
proc ::inbuf::no_dummies {cell} {
    set items [dict get $cell items]
    foreach {input source} {INP D1 INN D2} {
        foreach output {OUTP OUTN} {
            foreach index [transistors $cell $input [list $output $source]] {
                lset items $index [list raw ""]
            }
        }
    }
    dict set cell items $items
    return $cell
}

proc ::inbuf::text {cell name {source ""}} {
    set lines [list "* variant $name of tha_inbuf$source" ".subckt $name [dict get $cell ports]"]
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "raw"} {
            if {[lindex $item 1] ne ""} {
                lappend lines [lindex $item 1]
            }
        } else {
            lassign $item kind device nodes model parameters
            set words [concat [list $device] $nodes [list $model]]
            foreach {key value} $parameters {
                lappend words $key=$value
            }
            lappend lines [join $words]
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc ::inbuf::factor_name {factor} {
    return inbuf_alpha_[string map {. p} [format %g $factor]]
}

# the scaled branches change the current through R2, so sources on the
# outputs give back the difference, which the deck finds from the probes
proc ::inbuf::keep_level {cell suffix} {
    set cell [add $cell "Ilevel_n OUTN VSS {level_$suffix}"]
    return [add $cell "Ilevel_p OUTP VSS {level_$suffix}"]
}

# share is the built alpha over the equation's, design branch alpha_share of
# the specification
proc ::inbuf::variants {text share} {
    variable factors
    if {![string is double -strict $share] || $share <= 0} {
        fail "the built share of alpha must be a positive number, not '$share'"
    }
    set cell [parse $text]
    set result [dict create inbuf_probed [text [probe $cell] inbuf_probed]]
    foreach factor $factors {
        set name [factor_name $factor]
        set suffix [string map {inbuf_alpha_ ""} $name]
        dict set result $name [text [keep_level [probe [scale_branches $cell [expr {$factor/$share}]]] $suffix] $name]
    }
    set tails [ideal_tails $cell 0]
    dict set result inbuf_ideal_resistors [text [probe_tails [probe_pairs [ideal_resistors [probe_degeneration $cell]]]] inbuf_ideal_resistors]
    dict set result inbuf_ideal_tails [text [probe_pairs $tails] inbuf_ideal_tails]
    dict set result inbuf_ideal_tails_cap [text [probe_pairs [ideal_tails $cell 1]] inbuf_ideal_tails_cap]
    dict set result inbuf_high_load [text [probe [high_load $cell]] inbuf_high_load]
    dict set result inbuf_ideal_tails_high_load [text [probe_pairs [high_load $tails]] inbuf_ideal_tails_high_load]
    dict set result inbuf_ideal_branches [text [probe_tails [ideal_branches $cell]] inbuf_ideal_branches]
    set rest [ideal_resistors [high_load $tails]]
    dict set result inbuf_ideal_rest [text [probe_pairs $rest] inbuf_ideal_rest]
    dict set result inbuf_all_ideal [text [ideal_branches $rest] inbuf_all_ideal]
    dict set result inbuf_cascodes [text [probe [cascodes $cell]] inbuf_cascodes]
    dict set result inbuf_no_dummies [text [probe [no_dummies $cell]] inbuf_no_dummies]
    dict set result inbuf_ideal_tails_no_dummies [text [probe_pairs [no_dummies $tails]] inbuf_ideal_tails_no_dummies]
    return $result
}

proc ::inbuf::share {path} {
    variable root
    if {[catch {::bolsiz::spec::read_file $path $root 0} spec]} {
        fail $spec
    }
    if {[catch {::bolsiz::spec::lookup $spec {design branch alpha_share}} share]} {
        fail "$path: $share"
    }
    return $share
}

proc ::inbuf::main {arguments} {
    if {[llength $arguments] != 3} {
        fail "usage: tclsh benches/study/inbuf_variants.tcl NETLIST SPEC FOLDER"
    }
    lassign $arguments netlist spec folder
    if {![file readable $netlist]} {
        fail "cannot read $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set variants [variants $text [share $spec]]
    file mkdir $folder
    dict for {name body} $variants {
        set channel [open [file join $folder $name.spice] w]
        puts -nonewline $channel [regsub {^(\* variant \S+ of tha_inbuf)} $body "\\1, from $netlist"]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::inbuf::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

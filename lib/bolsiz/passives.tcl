package require Tcl 8.6

# resistor and MIM values, and the hold-mode coupling of the native follower
# and its replica, at each corner; these need the corner's own resistor and
# capacitor files, which the kit's combined sections pair only with nominal
# devices, so they come from a deck with the corner header of corners.tcl
namespace eval ::bolsiz::passives {
    variable resistors {
        res_high_po_0p35 {2 24}
        res_high_po_2p85 {1 8}
        res_xhigh_po_0p35 {2 24}
    }
    variable capacitors {
        cap_mim_m3_1 {5 8 11 14}
    }
    variable couplers {nfet_03v3_nvt {0.5 0.9}}
    variable holds {0.3 0.4 0.5 0.6 0.7 0.8}
    variable drops {-0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.0}
    variable frequency 1e8
    variable grids
    array set grids {}
    variable loads 0
}

proc ::bolsiz::passives::fail {message} {
    return -code error -errorcode {BOLSIZ PASSIVES} "passives: $message"
}

# deck body: one resistor or capacitor a source; the follower with its drain on
# vdda and the replica with drain and source tied, both gates driven in ac
proc ::bolsiz::passives::deck {corner pdk_root} {
    variable resistors
    variable capacitors
    variable couplers
    variable holds
    variable drops
    variable frequency
    set lines [list "passive values and hold coupling at $corner" [::bolsiz::corners::header $corner $pdk_root]]
    set resistor {}
    set control {}
    set index 0
    foreach {model lengths} $resistors {
        foreach length $lengths {
            incr index
            lappend lines "vr$index r$index 0 0.1" "xr$index r$index 0 0 sky130_fd_pr__$model l=$length"
            lappend resistor "let value = -0.1/i(vr$index)" "echo resistor $model 0 $length \$&value"
        }
    }
    foreach {model sides} $capacitors {
        foreach side $sides {
            incr index
            lappend lines "vc$index c$index 0 0 ac 1" "xc$index c$index 0 sky130_fd_pr__$model w=$side l=$side"
            lappend control "let value = abs(imag(i(vc$index)))/(2*pi*$frequency)" "echo capacitor $model $side $side \$&value"
        }
    }
    set couple {}
    foreach {model lengths} $couplers {
        foreach length $lengths {
            incr index
            lappend lines \
                "vfd$index fd$index 0 {vdd}" "vfg$index fg$index 0 {hold+drop} ac 1" "vfs$index fs$index 0 {hold}" \
                "xf$index fd$index fg$index fs$index 0 sky130_fd_pr__$model w=5 l=$length nf=1" \
                "vrg$index rg$index 0 {hold+drop} ac 1" "vrs$index rs$index 0 {hold}" \
                "xx$index rs$index rg$index rs$index 0 sky130_fd_pr__$model w=5 l=$length nf=1"
            lappend couple \
                "let follower = abs(imag(i(vfs$index)))/(2*pi*$frequency)/5" \
                "let replica = abs(imag(i(vrs$index)))/(2*pi*$frequency)/5" \
                "echo coupling $model $length \$hold \$drop \$&follower \$&replica"
        }
    }
    lappend lines ".param hold=0.5 drop=-0.4"
    lappend lines ".control" "set noaskquit" "set num_threads=1" "option numdgt=8" "op" {*}$resistor "ac lin 1 $frequency $frequency" {*}$control
    lappend lines "foreach hold $holds" "foreach drop $drops" "alterparam hold=\$hold" "alterparam drop=\$drop" "reset"
    lappend lines "ac lin 1 $frequency $frequency" {*}$couple "end" "end" ".endc" ".end"
    return [join $lines \n]
}

# rows of the deck's echo lines, in the file format that load reads
proc ::bolsiz::passives::rows {output} {
    set values {}
    set couplings {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(resistor|capacitor)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> kind model width length value]} {
            if {![string is double -strict $value] || $value <= 0} {
                fail "no valid $kind value in '$line'"
            }
            lappend values [list $kind $model $width $length $value]
        } elseif {[regexp {^coupling\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> model length hold drop follower replica]} {
            foreach value [list $follower $replica] {
                if {![string is double -strict $value] || $value < 0} {
                    fail "no valid coupling in '$line'"
                }
            }
            lappend couplings [list $model $length $hold $drop [expr {$follower*1e15}] [expr {$replica*1e15}]]
        }
    }
    return [list $values $couplings]
}

proc ::bolsiz::passives::write {path comment header rows} {
    set channel [open $path w]
    puts $channel "# $comment"
    puts $channel $header
    foreach row $rows {
        set fields {}
        foreach field $row {
            if {[string is double -strict $field]} {
                lappend fields [format %.6g $field]
            } else {
                lappend fields $field
            }
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

# the two table files of a corner from its run's log
proc ::bolsiz::passives::tables {corner log folder} {
    if {![file readable $log]} {
        fail "no log of the passive run at $corner: $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    lassign [rows $output] values couplings
    set expected [expected]
    if {[llength $values] != [lindex $expected 0] || [llength $couplings] != [lindex $expected 1]} {
        fail "the passive run at $corner printed [llength $values] values and [llength $couplings] couplings, not [join $expected { and }] (see $log)"
    }
    write [file join $folder $corner.passive.txt] "written by bolsiz tables: resistors (ohm) and capacitors (F) at $corner" \
        "kind model w l value" $values
    write [file join $folder $corner.coupling.txt] "written by bolsiz tables: hold coupling in fF/um at $corner, gate at hold+drop, follower drain on vdda" \
        "model l hold drop follower replica" $couplings
}

proc ::bolsiz::passives::expected {} {
    variable resistors
    variable capacitors
    variable couplers
    variable holds
    variable drops
    set values 0
    foreach {model lengths} $resistors { incr values [llength $lengths] }
    foreach {model sides} $capacitors { incr values [llength $sides] }
    set couplings 0
    foreach {model lengths} $couplers { incr couplings [llength $lengths] }
    return [list $values [expr {$couplings*[llength $holds]*[llength $drops]}]]
}

# reader: both files of every corner into the table handle
proc ::bolsiz::passives::read_table {path columns} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set header {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$header eq ""} {
            set header $line
            if {$header ne $columns} {
                fail "$path line $number: header is not '$columns'"
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number: [llength $fields] fields, not [llength $columns]"
        }
        foreach field [lrange $fields [expr {[llength $columns] == 5 ? 2 : 1}] end] {
            if {![string is double -strict $field]} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        fail "$path holds no rows"
    }
    return $rows
}

proc ::bolsiz::passives::load {folder corners} {
    variable loads
    set handle [dict create token [incr loads]]
    foreach corner $corners {
        dict set handle $corner values [read_table [file join $folder $corner.passive.txt] "kind model w l value"]
        dict set handle $corner coupling [read_table [file join $folder $corner.coupling.txt] "model l hold drop follower replica"]
    }
    return $handle
}

proc ::bolsiz::passives::corner {handle corner} {
    if {$corner eq "token" || ![dict exists $handle $corner]} {
        fail "no passive table for corner $corner"
    }
    return [dict get $handle $corner]
}

# a poly resistor is a + b l; the fit is exact for two lengths
proc ::bolsiz::passives::line {handle corner model} {
    set points {}
    foreach row [dict get [corner $handle $corner] values] {
        lassign $row kind name width length value
        if {$kind eq "resistor" && $name eq $model} {
            lappend points $length $value
        }
    }
    if {[llength $points] < 4} {
        fail "no resistor $model at $corner"
    }
    lassign $points l0 r0 l1 r1
    set slope [expr {($r1 - $r0)/($l1 - $l0)}]
    return [list [expr {$r0 - $slope*$l0}] $slope]
}

proc ::bolsiz::passives::resistance {handle corner model length} {
    lassign [line $handle $corner $model] offset slope
    return [expr {$offset + $slope*$length}]
}

proc ::bolsiz::passives::length {handle corner model ohms} {
    lassign [line $handle $corner $model] offset slope
    if {$ohms <= $offset} {
        fail "$model cannot be as low as $ohms ohm at $corner"
    }
    return [expr {($ohms - $offset)/$slope}]
}

# a square MIM plate, interpolated in area between the tabled sides
proc ::bolsiz::passives::capacitance {handle corner model side} {
    set points {}
    foreach row [dict get [corner $handle $corner] values] {
        lassign $row kind name width length value
        if {$kind eq "capacitor" && $name eq $model} {
            lappend points [list $width $value]
        }
    }
    if {[llength $points] < 2} {
        fail "no capacitor $model at $corner"
    }
    set points [lsort -real -index 0 $points]
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] s0 c0
        lassign [lindex $points $index+1] s1 c1
        if {$side >= $s0 && $side <= $s1} {
            return [expr {$c0 + ($c1 - $c0)*($side - $s0)/($s1 - $s0)}]
        }
    }
    fail "$model side $side lies outside the tabled sides at $corner"
}

# follower or replica coupling in fF/um, bilinear in hold level and gate drop
proc ::bolsiz::passives::coupling {handle corner model length hold drop which} {
    variable grids
    set column [lsearch {follower replica} $which]
    if {$column < 0} {
        fail "no coupling column $which"
    }
    set key [list [dict get $handle token] $corner $model $length $which]
    if {![info exists grids($key)]} {
        set grid [dict create]
        foreach row [dict get [corner $handle $corner] coupling] {
            lassign $row name size level gate follower replica
            if {$name ne $model || abs($size - $length) > 1e-9} continue
            dict set grid $level $gate [lindex [list $follower $replica] $column]
        }
        if {![dict size $grid]} {
            fail "no coupling of $model at L = $length at $corner"
        }
        set grids($key) $grid
    }
    set grid $grids($key)
    set levels [lsort -real [dict keys $grid]]
    set gates [lsort -real [dict keys [dict get $grid [lindex $levels 0]]]]
    lassign [bracket $levels $hold "hold level"] h0 h1 fh
    lassign [bracket $gates $drop "gate drop"] g0 g1 fg
    set a [dict get $grid $h0 $g0]
    set b [dict get $grid $h0 $g1]
    set c [dict get $grid $h1 $g0]
    set d [dict get $grid $h1 $g1]
    return [expr {(1-$fh)*((1-$fg)*$a + $fg*$b) + $fh*((1-$fg)*$c + $fg*$d)}]
}

proc ::bolsiz::passives::bracket {grid value what} {
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        fail "$what $value lies outside $first to $last"
    }
    for {set index 0} {$index < [llength $grid] - 1} {incr index} {
        set low [lindex $grid $index]
        set high [lindex $grid $index+1]
        if {$value <= $high + 1e-12} {
            return [list $low $high [expr {($value - $low)/($high - $low)}]]
        }
    }
    return [list [lindex $grid end-1] $last 1.0]
}

package provide bolsiz::passives 1.0

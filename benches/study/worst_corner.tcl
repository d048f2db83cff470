# prints the corner of a study table whose figure is worst over every row of
# that figure, the lowest for min and the highest for max
#   tclsh benches/study/worst_corner.tcl TABLE FIGURE [min|max]

package require Tcl 8.6

namespace eval ::worst {}

proc ::worst::fail {message} {
    return -code error -errorcode {WORST CORNER} "worst corner: $message"
}

proc ::worst::pick {text figure sense} {
    if {$sense ni {min max}} {
        fail "the sense must be min or max, not $sense"
    }
    set rows [split [string trim $text] \n]
    set header [split [lindex $rows 0] \t]
    if {[lindex $header 0] ne "figure" || [llength $header] < 2} {
        fail "the table has no header of figure and corners"
    }
    set corners [lrange $header 1 end]
    set best ""
    set found 0
    foreach row [lrange $rows 1 end] {
        set cells [split $row \t]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)(\[\d+\])?$} [lindex $cells 0] -> name]} {
            fail "garbled row '$row'"
        }
        if {$name ne $figure} {
            continue
        }
        if {[llength $cells] != [llength $header]} {
            fail "row [lindex $cells 0] has [expr {[llength $cells] - 1}] values for [llength $corners] corners"
        }
        incr found
        foreach corner $corners value [lrange $cells 1 end] {
            if {![string is double -strict $value]} {
                fail "row [lindex $cells 0] has '$value' at $corner"
            }
            if {$best eq "" || ($sense eq "min" && $value < $worst) || ($sense eq "max" && $value > $worst)} {
                set best $corner
                set worst $value
            }
        }
    }
    if {!$found} {
        fail "the table has no figure $figure"
    }
    return $best
}

proc ::worst::main {arguments} {
    if {[llength $arguments] ni {2 3}} {
        fail "usage: tclsh benches/study/worst_corner.tcl TABLE FIGURE \[min|max\]"
    }
    lassign $arguments path figure sense
    if {$sense eq ""} {
        set sense min
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    puts [pick $text $figure $sense]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::worst::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

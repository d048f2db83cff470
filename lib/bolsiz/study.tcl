package require Tcl 8.6

namespace eval ::bolsiz::study {}

proc ::bolsiz::study::fail {message} {
    return -code error -errorcode {BOLSIZ STUDY} "study: $message"
}

# deck text with the corner set-up after its title line
proc ::bolsiz::study::compose {text corner pdk_root root} {
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] eq "" || [string match .* [string trim [lindex $lines 0]]]} {
        fail "the deck has no title line"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    return "[lindex $lines 0]\n[::bolsiz::corners::header $corner $pdk_root]\n$body"
}

# every 'name = number' line of ngspice's output, values in order of print
proc ::bolsiz::study::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(?:[A-Za-z]+[0-9]*\.)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc ::bolsiz::study::errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [string match -nocase "*could not find a valid modelname*" $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::bolsiz::study::run_corner {deck corner folder pdk_root root} {
    if {![file readable $deck]} {
        fail "cannot read $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set folder [file normalize $folder]
    file mkdir $folder
    set path [file join $folder $corner.sp]
    set channel [open $path w]
    puts $channel [compose $text $corner $pdk_root $root]
    close $channel

    set log [file join $folder $corner.log]
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1

    # ngspice writes its model-check log (bsim4v5.out) into the working folder,
    # and reads .spiceinit there; BSIM4 starts a second thread unless told not to
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed at $corner: $message (see $log)"
    }
    set problems [errors $output]
    if {[llength $problems]} {
        fail "ngspice reported at $corner: [lindex $problems 0] (see $log)"
    }
    set result [figures $output]
    if {[dict size $result] == 0} {
        fail "the deck printed no figure at $corner (see $log)"
    }
    return $result
}

proc ::bolsiz::study::run {deck corners folder pdk_root root} {
    set results [dict create]
    foreach corner $corners {
        dict set results $corner [run_corner $deck $corner $folder $pdk_root $root]
    }
    return $results
}

# one row per figure and value, one column per corner
proc ::bolsiz::study::table {results} {
    set corners [dict keys $results]
    set names {}
    dict for {corner figures} $results {
        foreach name [dict keys $figures] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set rows [list [join [concat [list figure] $corners] "\t"]]
    foreach name $names {
        set count 0
        foreach corner $corners {
            if {[dict exists $results $corner $name]} {
                set count [expr {max($count, [llength [dict get $results $corner $name]])}]
            }
        }
        for {set index 0} {$index < $count} {incr index} {
            set label [expr {$count > 1 ? "$name\[$index\]" : $name}]
            set row [list $label]
            foreach corner $corners {
                set value -
                if {[dict exists $results $corner $name]} {
                    set values [dict get $results $corner $name]
                    if {$index < [llength $values]} {
                        set value [format %.4g [lindex $values $index]]
                    }
                }
                lappend row $value
            }
            lappend rows [join $row "\t"]
        }
    }
    return [join $rows \n]
}

package provide bolsiz::study 1.0

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests xschem]
file mkdir $work

# the size lookup as xschem loads it, in a child interpreter
proc lookup {path args} {
    set child [interp create]
    try {
        if {$path eq ""} {
            $child eval {set env(BOLSIZ_SIZES) ""}
        } else {
            $child eval [list set env(BOLSIZ_SIZES) $path]
        }
        $child eval [list source [file join $::root lib bolsiz xschem.tcl]]
        return [$child eval [list size {*}$args]]
    } finally {
        interp delete $child
    }
}

test xschem-1.1 {default sizes file is the committed one} -body {
    lookup "" sampler follower l
} -result 0.9

test xschem-1.2 {sizes file from the environment} -body {
    set path [file join $work other.tcl]
    set channel [open [file join $root sizes tha.tcl] r]
    regsub {track_units\s+\d+} [read $channel] {track_units   30} text
    close $channel
    set channel [open $path w]
    puts $channel $text
    close $channel
    lookup $path sampler track_units
} -result 30

test xschem-1.3 {a key the schematic asks for that the dict lacks is named} -body {
    lookup "" sampler follower width
} -returnCodes error -result {sizes: missing key sampler follower width}

test xschem-1.4 {a garbled sizes file stops the netlist} -body {
    set path [file join $work garbled.tcl]
    set channel [open $path w]
    puts $channel "sampler \{follower"
    close $channel
    lookup $path sampler follower w
} -returnCodes error -result {sizes: the file is not a dict of key and value pairs}

cleanupTests

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here base.tcl]
    drc off
    snap internal
    foreach file [lsort [glob -directory $here *.tcl]] {
        set name [file rootname [file tail $file]]
        if {$name in {base draw}} continue
        ::guardcase::start $name
        namespace eval ::guardcase [list source $file]
        gds write $name
        puts "drawn $name"
    }
} message]} {
    puts stderr "guard cases: $message"
    exit 1
}
exit 0

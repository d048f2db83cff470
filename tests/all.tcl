package require Tcl 8.6
package require tcltest 2.5

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder [expr {[llength $argv] ? [lindex $argv 0] : "tests"}]

# tests listed in the misses file are known to fail; they run and are printed,
# but do not fail the suite
set misses {}
if {[file exists $folder/misses]} {
    set channel [open $folder/misses r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set failures {}

set files [lsort [glob -nocomplain $folder/*.test]]
if {![llength $files]} {
    incr failed
    lappend failures "$folder holds no test file"
}

foreach file $files {
    set log [file join build tests [file tail $folder] [file rootname [file tail $file]].out]
    file mkdir [file dirname $log]
    set result [catch {exec [info nameofexecutable] $file -verbose {pass error} >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set ran 0
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
            incr ran
            if {$name in $misses} {
                puts "note: $name is listed as a miss but passed"
            }
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            incr ran
            if {$name in $misses} {
                incr missed
                puts "listed miss: $name"
            } else {
                incr failed
                lappend failures $name
            }
        }
    }
    if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed\s+\d+} $text -> skipped]} {
        incr failed
        lappend failures "$file (no summary; exit: $message)"
    } elseif {$skipped > 0} {
        incr failed
        lappend failures "$file ($skipped skipped)"
    } elseif {$ran == 0} {
        incr failed
        lappend failures "$file (no test ran)"
    }
}

foreach name $failures {
    puts "FAILED: $name"
}
puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc runner {folder} {
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] [file join tests cases $folder]} output]
    set lines [split [string trim $output] \n]
    if {$status} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end]]
}

test runner-1.1 {passing suites exit 0 with the count} -body {
    runner runner_pass
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {a failing test makes the run fail} -body {
    runner runner_fail
} -result {1 {2 passed, 1 failed}}

test runner-1.3 {a listed miss is printed and does not fail the run} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] tests/cases/runner_miss} output]
    list $status [regexp {listed miss: two-1} $output] [lindex [split [string trim $output] \n] end]
} -result {0 1 {2 passed, 0 failed}}

test runner-1.4 {a suite that stops before its summary fails} -body {
    runner runner_broken
} -result {1 {0 passed, 1 failed}}

test runner-1.5 {a folder without test files fails} -body {
    file mkdir [file join $root build tests empty_suite]
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] build/tests/empty_suite} output]
    list $status [lindex [split [string trim $output] \n] end-1]
} -result {1 {0 passed, 1 failed}}

cleanupTests

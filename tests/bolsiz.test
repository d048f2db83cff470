package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set bolsiz [file join $root bin bolsiz]
set cases [file join $root tests cases]

proc bolsiz {args} {
    set status [catch {exec [info nameofexecutable] $::bolsiz {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

test bolsiz-1.1 {no command prints the usage and fails} -body {
    bolsiz
} -result {1 {usage: bolsiz study DECK [--corner NAME]...
child process exited abnormally}}

test bolsiz-1.2 {unknown command fails} -body {
    lindex [bolsiz draw] 0
} -result 1

test bolsiz-1.3 {study of one corner writes its table} -body {
    lassign [bolsiz study [file join $cases study_plain.sp] --corner ff_hot] status output
    list $status [lindex [split $output \n] 1] [file exists [file join $root build study study_plain study_plain.txt]]
} -result {0 {figure	ff_hot} 1}

test bolsiz-1.4 {study of an unknown corner fails} -body {
    bolsiz study [file join $cases study_plain.sp] --corner nokit
} -result {1 {bolsiz: corners: no corner nokit
child process exited abnormally}}

test bolsiz-1.5 {study without PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        bolsiz study [file join $cases study_plain.sp] --corner tt
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {bolsiz: PDK_ROOT is not set
child process exited abnormally}}

test bolsiz-1.6 {a corner flag without a name fails} -body {
    lindex [bolsiz study [file join $cases study_plain.sp] --corner] 0
} -result 1

cleanupTests

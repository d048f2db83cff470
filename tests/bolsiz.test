package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set bolsiz [file join $root bin bolsiz]
set cases [file join $root tests cases]

proc bolsiz {args} {
    set status [catch {exec [info nameofexecutable] $::bolsiz {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test bolsiz-1.1 {no command prints the usage and fails} -body {
    bolsiz
} -result {1 {usage: bolsiz study DECK [--corner NAME]...
       bolsiz tables [--jobs N] [--out FOLDER] [--excerpt FOLDER]
       bolsiz size SPEC [--tables FOLDER] [--limits FILE] [--out FOLDER]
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

test bolsiz-2.1 {tables with a job count that is not a whole number fails} -body {
    bolsiz tables --jobs two --out [file join $root build tests bolsiz tables]
} -result {1 {bolsiz: tables: --jobs takes a whole number from 1, not two
child process exited abnormally}}

test bolsiz-2.2 {tables with no job fails} -body {
    lindex [bolsiz tables --jobs 0 --out [file join $root build tests bolsiz tables]] 1
} -result {bolsiz: tables: --jobs takes a whole number from 1, not 0
child process exited abnormally}

test bolsiz-2.3 {tables with a flag but no value prints the usage} -body {
    lindex [bolsiz tables --jobs] 0
} -result 1

test bolsiz-2.4 {tables without the kit under PDK_ROOT fails before any run} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $cases
    try {
        bolsiz tables --out [file join $root build tests bolsiz tables]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result [list 1 "bolsiz: tables: no kit sky130A under $cases (missing [file join $cases sky130A libs.tech combined sky130.lib.spice])
child process exited abnormally"]

test bolsiz-2.5 {an excerpt of tables that are not there fails naming the file} -body {
    bolsiz tables --out [file join $root build tests bolsiz none] --excerpt [file join $root build tests bolsiz cut]
} -result [list 1 "bolsiz: tables: cannot read [file join $root build tests bolsiz none tt.txt]
child process exited abnormally"]

test bolsiz-2.6 {an excerpt of the excerpt keeps its rows} -body {
    set cut [file join $root build tests bolsiz cut]
    file delete -force $cut
    lassign [bolsiz tables --out [file join $cases tables] --excerpt $cut] status
    set channel [open [file join $cut ss_hot.txt] r]
    set first [gets $channel]
    close $channel
    list $status [string match "# written by bolsiz tables --excerpt $cut: corner ss_hot, process ss, 125 C, vds 0.6 V" $first] \
        [expr {[llength [split [read_text [file join $cut tt.txt]] \n]] == [llength [split [read_text [file join $cases tables tt.txt]] \n]]}]
} -result {0 1 1}

cleanupTests

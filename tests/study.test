package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners study} {
    source [file join $root lib bolsiz $library.tcl]
}
set work [file join $root build tests study]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases]

# corners of the locked limits file, read by pattern
proc locked_corners {} {
    set channel [open [file join $::root signoff tha.limits.toml] r]
    set text [read $channel]
    close $channel
    set corners {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first {[[} $rest 2]
        if {$next > 0} {
            set rest [string range $rest 0 $next]
        }
        regexp {name = "(\w+)"} $rest -> name
        regexp {process = "(\w+)"} $rest -> process
        regexp {temp = (-?\d+)} $rest -> temp
        set res nom
        regexp {res = "(\w+)"} $rest -> res
        lappend corners $name [list $process $temp $res]
    }
    return $corners
}

test study-1.1 {corners agree with the locked limits} -body {
    set ours {}
    foreach name [::bolsiz::corners::names] {
        set corner [::bolsiz::corners::get $name]
        lappend ours $name [list [dict get $corner process] [dict get $corner temp] [dict get $corner res]]
    }
    expr {$ours eq [locked_corners]}
} -result 1

test study-1.2 {unknown corner fails} -body {
    ::bolsiz::corners::get nokit
} -returnCodes error -result {corners: no corner nokit}

test study-1.3 {header of ss_hot names its process, resistors and temperature} -body {
    set header [::bolsiz::corners::header ss_hot $::env(PDK_ROOT)]
    list [regexp {parameters_fet_ss\.spice} $header] [regexp {parameters_res_high\.spice} $header] \
        [regexp {rescap/res_high__cap_high\.spice} $header] [regexp {\n\.temp 125} $header]
} -result {1 1 1 1}

test study-1.4 {header of tt takes the typical resistors} -body {
    set header [::bolsiz::corners::header tt $::env(PDK_ROOT)]
    list [regexp {parameters_res_nom\.spice} $header] [regexp {res_typical__cap_typical\.spice} $header]
} -result {1 1}

test study-1.5 {a kit root without the library fails} -body {
    ::bolsiz::corners::header tt $cases
} -returnCodes error -match glob -result {corners: no model library under *}

test study-2.1 {figures keep every value in order, plot prefix dropped} -body {
    ::bolsiz::study::figures "gain = 2.0\ntran1.gain = 3.5e-01\nnoise=  -1e-3\n"
} -result {gain {2.0 3.5e-01} noise -1e-3}

test study-2.2 {lines that are not figures are ignored} -body {
    ::bolsiz::study::figures "v(a) = 1.0\nxdut.gp    0.85\nNo. of Data Rows : 1\nvalue = abc\n"
} -result {}

test study-2.3 {error lines are found, names that start with error are not} -body {
    ::bolsiz::study::errors "Error: no such vector\nerror_count = 3\nfatal: stop\nwarning: x\n"
} -result {{Error: no such vector} {fatal: stop}}

test study-3.1 {a plain deck runs at one corner} -body {
    set result [::bolsiz::study::run_corner [file join $cases study_plain.sp] tt $work $::env(PDK_ROOT) $root]
    list [format %.4f [dict get $result half]] [format %.4f [dict get $result doubled]]
} -result {0.6000 1.2000}

test study-3.2 {a deck that prints nothing fails} -body {
    ::bolsiz::study::run_corner [file join $cases study_silent.sp] tt $work $::env(PDK_ROOT) $root
} -returnCodes error -match glob -result {study: the deck printed no figure at tt*}

test study-3.3 {a deck with an ngspice error fails} -body {
    ::bolsiz::study::run_corner [file join $cases study_error.sp] tt $work $::env(PDK_ROOT) $root
} -returnCodes error -match glob -result {study: ngspice reported at tt: *}

test study-3.4 {a missing deck fails} -body {
    ::bolsiz::study::run_corner [file join $cases no_such_deck.sp] tt $work $::env(PDK_ROOT) $root
} -returnCodes error -match glob -result {study: cannot read *}

test study-3.5 {a deck without a title line fails} -body {
    ::bolsiz::study::run_corner [file join $cases study_untitled.sp] tt $work $::env(PDK_ROOT) $root
} -returnCodes error -result {study: the deck has no title line}

test study-3.6 {a file that a deck writes lands in the run's folder, not the caller's} -body {
    set folder [file join $work writes]
    file delete -force [file join $root study_writes_table.txt]
    ::bolsiz::study::run_corner [file join $cases study_writes.sp] tt $folder $::env(PDK_ROOT) $root
    list [file exists [file join $folder study_writes_table.txt]] [file exists [file join $root study_writes_table.txt]] [pwd]
} -result [list 1 0 [pwd]]

test study-3.7 {control code included inside a loop runs once per pass} -body {
    set result [::bolsiz::study::run_corner [file join $cases study_included.sp] tt [file join $work included] $::env(PDK_ROOT) $root]
    lmap value [dict get $result total] {format %.1f $value}
} -result {3.0 6.0}

test study-3.8 {the tone fit stands once, and both feedthrough decks include it} -body {
    set found {}
    foreach path [lsort [glob [file join $root benches study *]]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[regexp {let in_phase} $text]} {
            lappend found [file tail $path]
        }
        if {[regexp -line {^\s*\.include \$ROOT/benches/study/tone_fit\.inc$} $text]} {
            lappend found "[file tail $path] includes it"
        }
    }
    set found
} -result {{feedthrough_method.sp includes it} {replica_variants.sp includes it} tone_fit.inc}

test study-4.1 {table has a column per corner and a dash where a figure is missing} -body {
    ::bolsiz::study::table {tt {gain {1 2}} ff_hot {gain 3 offset 0.5}}
} -result "figure\ttt\tff_hot\ngain\[0\]\t1\t3\ngain\[1\]\t2\t-\noffset\t-\t0.5"

test study-5.1 {a corner named twice runs once} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin bolsiz] study [file join $cases study_plain.sp] --corner tt --corner tt} output]
    list $status [lindex [split $output \n] 1]
} -result [list 0 "figure\ttt"]

cleanupTests

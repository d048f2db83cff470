package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners tables} {
    source [file join $root lib bolsiz $library.tcl]
}
set cases [file join $root tests cases]
set excerpt [file join $cases tables]
set work [file join $root build tests tables]
file delete -force $work
file mkdir $work
set tables [::bolsiz::tables::load $excerpt]
set peak [::bolsiz::tables::load [file join $cases tables_peak] tt]

# the row of a table file as a dict of its columns
proc row {path kind l vsb vgs} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 0 3] eq [list $kind $l $vsb $vgs]} {
            set result {}
            foreach column $::bolsiz::tables::columns value $fields {
                dict set result $column $value
            }
            return $result
        }
    }
    error "no row $kind $l $vsb $vgs in $path"
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($a), abs($b))}
}

# a copy of the excerpt with one file replaced or removed
proc variant {name file {text ""}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file copy $::excerpt $folder
    if {$text eq ""} {
        file delete [file join $folder $file]
    } else {
        set channel [open [file join $folder $file] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

proc excerpt_text {file} {
    set channel [open [file join $::excerpt $file] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test tables-1.1 {the excerpt holds the five corners in order} -body {
    ::bolsiz::tables::corners $tables
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test tables-1.2 {every committed file names the command that wrote it} -body {
    set firsts {}
    foreach path [glob [file join $excerpt *.txt]] {
        set channel [open $path r]
        gets $channel line
        close $channel
        lappend firsts [string match "# written by bolsiz tables --excerpt tests/cases/tables: *" $line]
    }
    lsort -unique $firsts
} -result 1

test tables-2.1 {a lookup at a grid point equals the row} -body {
    set expected [row [file join $excerpt ss_hot.txt] nfet_01v8_lvt 0.35 0.4 0.7]
    set found [::bolsiz::tables::lookup $tables ss_hot nfet_01v8_lvt 0.35 0.4 vgs 0.7]
    lmap column $::bolsiz::tables::columns {expr {[dict get $found $column] == [dict get $expected $column]}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test tables-2.2 {a lookup by idw at a row's idw returns that row} -body {
    set expected [row [file join $excerpt tt.txt] nfet_03v3_nvt 0.9 0.6 0.4]
    set found [::bolsiz::tables::lookup $tables tt nfet_03v3_nvt 0.9 0.6 idw [dict get $expected idw]]
    list [dict get $found vgs] [expr {[dict get $found gmid] == [dict get $expected gmid]}]
} -result {0.4 1}

test tables-2.3 {halfway between grid points every column is the mean of the rows} -body {
    set low [row [file join $excerpt ff_cold.txt] nfet_01v8 1 0 0.6]
    set high [row [file join $excerpt ff_cold.txt] nfet_01v8 1 0 0.7]
    set found [::bolsiz::tables::lookup $tables ff_cold nfet_01v8 1 0 vgs 0.65]
    lmap column [lrange $::bolsiz::tables::columns 3 end] {
        near [dict get $found $column] [expr {([dict get $low $column] + [dict get $high $column]) / 2.0}]
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test tables-2.4 {a gm/ID lookup lies between the rows that bracket it} -body {
    set low [row [file join $excerpt tt.txt] nfet_01v8_lvt 0.35 0 0.7]
    set high [row [file join $excerpt tt.txt] nfet_01v8_lvt 0.35 0 0.8]
    set found [::bolsiz::tables::lookup $tables tt nfet_01v8_lvt 0.35 0 gmid 8]
    list [near [dict get $found gmid] 8] \
        [expr {[dict get $found vgs] > 0.7 && [dict get $found vgs] < 0.8}] \
        [expr {[dict get $found idw] > [dict get $low idw] && [dict get $found idw] < [dict get $high idw]}]
} -result {1 1 1}

test tables-2.5 {gm/ID maps to the strong-inversion side of its peak} -body {
    set found [::bolsiz::tables::lookup $peak tt nfet_01v8_lvt 0.5 0 gmid 12]
    list [format %.4f [dict get $found vgs]] [format %.4f [dict get $found idw]]
} -result {0.4600 3.4000}

test tables-2.6 {the peak of gm/ID itself is reachable} -body {
    dict get [::bolsiz::tables::lookup $peak tt nfet_01v8_lvt 0.5 0 gmid 25] vgs
} -result 0.2

test tables-2.7 {a gm/ID below the peak on the weak side only is out of range} -body {
    ::bolsiz::tables::lookup $peak tt nfet_01v8_lvt 0.5 0 gmid 26
} -returnCodes error -result {tables: gmid 26 lies outside 10 to 25 for nfet_01v8_lvt L 0.5 at vsb 0 at tt}

test tables-2.8 {a gamma left out stays out where it is used} -body {
    list [dict get [::bolsiz::tables::lookup $peak tt nfet_01v8_lvt 0.5 0 vgs 0.05] gamma] \
        [dict get [::bolsiz::tables::lookup $peak tt nfet_01v8_lvt 0.5 0 vgs 0.15] gamma]
} -result {- 1.2}

test tables-3.1 {between two body levels every column lies between the neighbours} -body {
    set below [::bolsiz::tables::lookup $tables ss_cold nfet_01v8_lvt 0.15 0.4 gmid 10]
    set above [::bolsiz::tables::lookup $tables ss_cold nfet_01v8_lvt 0.15 0.6 gmid 10]
    set found [::bolsiz::tables::lookup $tables ss_cold nfet_01v8_lvt 0.15 0.5 gmid 10]
    set checks [list [dict get $found vsb]]
    foreach column {vgs idw gain ft vdsat gamma cgg cgs cgd} {
        set a [dict get $below $column]
        set b [dict get $above $column]
        lappend checks [near [dict get $found $column] [expr {($a + $b) / 2.0}]]
    }
    set checks
} -result {0.5 1 1 1 1 1 1 1 1 1}

test tables-3.2 {a quarter of the way between body levels weighs the nearer curve} -body {
    set below [::bolsiz::tables::lookup $tables tt nfet_03v3_nvt 0.5 0 vgs 0.3]
    set above [::bolsiz::tables::lookup $tables tt nfet_03v3_nvt 0.5 0.4 vgs 0.3]
    set found [::bolsiz::tables::lookup $tables tt nfet_03v3_nvt 0.5 0.1 vgs 0.3]
    near [dict get $found idw] [expr {0.75 * [dict get $below idw] + 0.25 * [dict get $above idw]}]
} -result 1

test tables-4.1 {the switch table at a grid point and between} -body {
    set at [::bolsiz::tables::switch $tables tt nfet_01v8_lvt 0.15 1.8 0.5]
    set next [::bolsiz::tables::switch $tables tt nfet_01v8_lvt 0.15 1.8 0.525]
    set between [::bolsiz::tables::switch $tables tt nfet_01v8_lvt 0.15 1.8 0.51]
    list [expr {$at > $next}] [near $between [expr {0.6 * $at + 0.4 * $next}]]
} -result {1 1}

test tables-4.2 {the switch table at its ends} -body {
    list [::bolsiz::tables::switch $peak tt nfet_01v8_lvt 0.15 1.8 0] \
        [::bolsiz::tables::switch $peak tt nfet_01v8_lvt 0.15 1.8 1] \
        [::bolsiz::tables::switch $peak tt nfet_01v8_lvt 0.15 1.8 0.75]
} -result {2 0.5 0.75}

test tables-4.3 {a source level just past the switch table fails} -body {
    ::bolsiz::tables::switch $peak tt nfet_01v8_lvt 0.15 1.8 1.001
} -returnCodes error -result {tables: vs 1.001 lies outside 0 to 1 for nfet_01v8_lvt L 0.15 at vg 1.8 at tt}

test tables-4.4 {a gate level not tabled fails} -body {
    ::bolsiz::tables::switch $tables tt nfet_01v8_lvt 0.15 1.5 0.5
} -returnCodes error -result {tables: no gate level 1.5 for nfet_01v8_lvt L 0.15 in the switch table of tt (tabled: 1.2, 1.8)}

test tables-4.5 {a switch not tabled fails} -body {
    ::bolsiz::tables::switch $tables tt nfet_01v8 0.15 1.8 0.5
} -returnCodes error -result {tables: no kind nfet_01v8 in the switch table of tt}

test tables-5.1 {the mismatch rows and the pelgrom coefficient of a kind} -body {
    set rows [::bolsiz::tables::mismatch $peak nfet_01v8_lvt]
    list [llength $rows] [dict get [lindex $rows 1] sigma_mv] [::bolsiz::tables::pelgrom $peak nfet_01v8_lvt]
} -result {2 2 8.94427}

test tables-5.2 {the excerpt holds a pelgrom row for each kind} -body {
    lmap kind [::bolsiz::tables::kinds] {string is double -strict [::bolsiz::tables::pelgrom $tables $kind]}
} -result {1 1 1 1}

test tables-5.3 {a kind without mismatch rows fails} -body {
    ::bolsiz::tables::pelgrom $peak nfet_03v3_nvt
} -returnCodes error -result {tables: no pelgrom row for nfet_03v3_nvt in the mismatch table}

test tables-5.4 {mismatch rows of a kind not simulated fail} -body {
    ::bolsiz::tables::mismatch $peak pfet_01v8_lvt
} -returnCodes error -result {tables: no mismatch row for pfet_01v8_lvt}

test tables-5.5 {the pelgrom fit of exact sigmas returns their coefficient} -body {
    format %.6f [::bolsiz::tables::fit {{area 5 sigma_mv 4} {area 20 sigma_mv 2}}]
} -result 8.944272

test tables-5.6 {the fit weighs the small area more} -body {
    list [format %.4f [::bolsiz::tables::fit {{area 1 sigma_mv 10} {area 100 sigma_mv 2}}]] \
        [format %.4f [::bolsiz::tables::fit {{area 100 sigma_mv 2} {area 1 sigma_mv 10}}]]
} -result {10.0990 10.0990}

test tables-5.7 {sigma of a known set} -body {
    format %.6f [::bolsiz::tables::sigma {1 2 3 4}]
} -result 1.290994

test tables-5.8 {sigma of one value fails} -body {
    ::bolsiz::tables::sigma {1}
} -returnCodes error -result {tables: a spread needs two values or more}

test tables-6.1 {a missing table file is named} -body {
    ::bolsiz::tables::load [variant missing ss_hot.switch.txt]
} -returnCodes error -result "tables: cannot read [file join $work missing ss_hot.switch.txt]"

test tables-6.2 {a missing mismatch file is named} -body {
    ::bolsiz::tables::load [variant nomismatch mismatch.txt]
} -returnCodes error -result "tables: cannot read [file join $work nomismatch mismatch.txt]"

test tables-6.3 {a line with a field too few is named with its number} -body {
    set lines [split [excerpt_text ff_hot.txt] \n]
    set index [lsearch -glob $lines "nfet_01v8 1 0.4 0.5 *"]
    set fields [lreplace [lindex $lines $index] 4 4]
    set message ""
    catch {::bolsiz::tables::load [variant short ff_hot.txt [join [lreplace $lines $index $index [join $fields " "]] \n]]} message
    expr {$message eq "tables: [file join $work short ff_hot.txt] line [expr {$index + 1}]: 12 fields, not 13"}
} -result 1

test tables-6.4 {a field that is not a number is named} -body {
    set lines [split [excerpt_text tt.txt] \n]
    set index [lsearch -glob $lines "nfet_03v3_nvt 0.5 0 0.2 *"]
    set fields [lreplace [lindex $lines $index] 5 5 fast]
    ::bolsiz::tables::load [variant word tt.txt [join [lreplace $lines $index $index [join $fields " "]] \n]]
} -returnCodes error -result "tables: [file join $work word tt.txt] line [expr {[lsearch -glob [split [excerpt_text tt.txt] \n] "nfet_03v3_nvt 0.5 0 0.2 *"] + 1}]: gmid fast is not a number"

test tables-6.5 {an unknown kind is named} -body {
    set text [string map {"nfet_01v8_lvt 0.15 1.8 0.5 " "nfet_05v0_nvt 0.15 1.8 0.5 "} [excerpt_text ss_cold.switch.txt]]
    set number [expr {[lsearch -glob [split $text \n] "nfet_05v0_nvt *"] + 1}]
    set message ""
    catch {::bolsiz::tables::load [variant kind ss_cold.switch.txt $text]} message
    expr {$message eq "tables: [file join $work kind ss_cold.switch.txt] line $number: unknown kind nfet_05v0_nvt"}
} -result 1

test tables-6.6 {a dash is taken for gamma only} -body {
    set text [string map {"nfet_01v8_lvt 0.5 0 0.1 0.002 20 50" "nfet_01v8_lvt 0.5 0 0.1 0.002 - 50"} [excerpt_text ../tables_peak/tt.txt]]
    set folder [file join $work dash]
    file delete -force $folder
    file copy [file join $cases tables_peak] $folder
    set channel [open [file join $folder tt.txt] w]
    puts $channel $text
    close $channel
    ::bolsiz::tables::load $folder tt
} -returnCodes error -result "tables: [file join $work dash tt.txt] line 4: gmid - is not a number"

test tables-6.7 {a table without its header fails} -body {
    set text [string map {"kind l vsb vgs idw gmid gain ft vdsat gamma cgg cgs cgd\n" ""} [excerpt_text ff_cold.txt]]
    ::bolsiz::tables::load [variant header ff_cold.txt $text]
} -returnCodes error -match glob -result "tables: [file join $work header ff_cold.txt] line 7: header is not 'kind l vsb vgs *'"

test tables-6.8 {a garbled pelgrom row is named} -body {
    set text [string map {"pelgrom nfet_01v8 " "pelgrom nfet_01v8 x"} [excerpt_text mismatch.txt]]
    set number [expr {[lsearch -glob [split $text \n] "pelgrom nfet_01v8 x*"] + 1}]
    set message ""
    catch {::bolsiz::tables::load [variant pelgrom mismatch.txt $text]} message
    string match "tables: [file join $work pelgrom mismatch.txt] line $number: avt_mv_um x* is not a number" $message
} -result 1

test tables-7.1 {an unknown corner fails} -body {
    ::bolsiz::tables::lookup $tables tt_mm nfet_01v8_lvt 0.35 0 vgs 0.5
} -returnCodes error -result {tables: no corner tt_mm in the tables}

test tables-7.2 {a kind not tabled fails} -body {
    ::bolsiz::tables::lookup $tables tt pfet_01v8_lvt 0.35 0 vgs 0.5
} -returnCodes error -result {tables: no kind pfet_01v8_lvt in the table of tt}

test tables-7.3 {a length not tabled fails} -body {
    ::bolsiz::tables::lookup $tables ff_hot nfet_01v8_lvt 0.5 0 vgs 0.5
} -returnCodes error -result {tables: no length 0.5 of nfet_01v8_lvt in the table of ff_hot (tabled: 0.15, 0.35)}

test tables-7.4 {a gate level just past the table fails} -body {
    ::bolsiz::tables::lookup $tables tt nfet_01v8_lvt 0.35 0 vgs 1.201
} -returnCodes error -result {tables: vgs 1.201 lies outside 0 to 1.2 for nfet_01v8_lvt L 0.35 at vsb 0 at tt}

test tables-7.5 {the last gate level is in range} -body {
    dict get [::bolsiz::tables::lookup $tables tt nfet_01v8_lvt 0.35 0 vgs 1.2] vgs
} -result 1.2

test tables-7.6 {a current density past the table fails} -body {
    ::bolsiz::tables::lookup $peak tt nfet_01v8_lvt 0.5 0 idw 5.01
} -returnCodes error -result {tables: idw 5.01 lies outside 0.001 to 5 for nfet_01v8_lvt L 0.5 at vsb 0 at tt}

test tables-7.7 {a body level just past the table fails} -body {
    ::bolsiz::tables::lookup $tables tt nfet_01v8 0.15 0.601 gmid 10
} -returnCodes error -result {tables: vsb 0.601 lies outside 0 to 0.6 for nfet_01v8 L 0.15 at tt}

test tables-7.8 {a column that cannot be looked up by fails} -body {
    ::bolsiz::tables::lookup $tables tt nfet_01v8 0.15 0 ft 10
} -returnCodes error -result {tables: cannot look up by ft (vgs, idw or gmid)}

test tables-7.9 {a value that is not a number fails} -body {
    ::bolsiz::tables::lookup $tables tt nfet_01v8 0.15 0 gmid high
} -returnCodes error -result {tables: gmid high is not a number}

test tables-8.1 {the kit nokit is not under PDK_ROOT} -body {
    ::bolsiz::tables::library $cases nokit
} -returnCodes error -result "tables: no kit nokit under $cases (missing [file join $cases nokit libs.tech combined sky130.lib.spice])"

test tables-8.2 {an ngspice error line in a run log fails} -body {
    set log [write tt.log "Circuit: bolsiz tables tt\nWarning: Eta0 = -8.67362e-19 is negative.\nError: no such vector onoise.m.xg1.msky130_fd_pr__nfet_01v8_lvt\nNo. of Data Rows : 1\n"]
    ::bolsiz::tables::check_log tt $log
} -returnCodes error -result "tables: ngspice reported at tt: Error: no such vector onoise.m.xg1.msky130_fd_pr__nfet_01v8_lvt (see [file join $work tt.log])"

test tables-8.3 {an aborted analysis fails} -body {
    set log [write ss_hot.log "doAnalyses: ac input not found\nnoise simulation(s) aborted\n"]
    ::bolsiz::tables::check_log ss_hot $log
} -returnCodes error -match glob -result {tables: ngspice reported at ss_hot: doAnalyses: ac input not found *}

test tables-8.4 {a log with warnings only passes} -body {
    ::bolsiz::tables::check_log tt [write quiet.log "Warning: Eta0 = -8.67362e-19 is negative.\nerror_count = 0\n"]
} -result 1

test tables-8.5 {a missing log fails} -body {
    ::bolsiz::tables::check_log ff_cold [file join $work ff_cold.log]
} -returnCodes error -result "tables: no log of the ff_cold run: [file join $work ff_cold.log]"

test tables-8.6 {a missing output file is named} -body {
    ::bolsiz::tables::numbers [file join $work tt.op.0.txt] 3 2
} -returnCodes error -result "tables: missing output file [file join $work tt.op.0.txt]"

test tables-8.7 {an output row that does not parse is named} -body {
    ::bolsiz::tables::numbers [write tt.op.1.txt " 0.0 1.0e-6 2.0e-5\n 0.01 nan(ind) 2.1e-5\n"] 3 2
} -returnCodes error -result "tables: garbled line 2 of [file join $work tt.op.1.txt]: nan(ind) is not a number"

test tables-8.8 {an output row with a field too many is named} -body {
    ::bolsiz::tables::numbers [write tt.op.2.txt " 0.0 1.0e-6 2.0e-5\n 0.01 1.1e-6 2.1e-5 4\n"] 3 2
} -returnCodes error -result "tables: garbled line 2 of [file join $work tt.op.2.txt]: 4 fields, not 3"

test tables-8.9 {an output file a row short fails} -body {
    ::bolsiz::tables::numbers [write tt.op.3.txt " 0.0 1.0e-6 2.0e-5\n"] 3 2
} -returnCodes error -result "tables: [file join $work tt.op.3.txt] holds 1 rows, not 2"

test tables-8.10 {a table without a device that was asked for fails} -body {
    ::bolsiz::tables::complete $tables {nfet_01v8_lvt {0.15 0.35 0.5}} {0 0.4 0.6}
} -returnCodes error -result {tables: the table of tt has no row for nfet_01v8_lvt L 0.5 at vsb 0}

test tables-8.11 {a table without a body level that was asked for fails} -body {
    ::bolsiz::tables::complete $tables {nfet_03v3_nvt {0.5 0.9}} {0 0.2}
} -returnCodes error -result {tables: the table of tt has no row for nfet_03v3_nvt L 0.5 at vsb 0.2}

test tables-8.12 {the excerpt holds every device it was cut for} -body {
    ::bolsiz::tables::complete $tables $::bolsiz::tables::excerpt_devices $::bolsiz::tables::excerpt_body
} -result 1

test tables-8.13 {a mismatch table without a kind that was asked for fails} -body {
    ::bolsiz::tables::complete $peak {nfet_01v8_lvt {0.5}} {0}
} -returnCodes error -result {tables: the mismatch table has no row for pfet_01v8_lvt}

test tables-9.1 {the worse of two shares is kept in either order} -body {
    set low [dict create share 0.01 where a]
    list [dict get [::bolsiz::tables::worse $low 0.02 b] where] \
        [dict get [::bolsiz::tables::worse [dict create share 0.02 where b] 0.01 a] where]
} -result {b b}

test tables-9.2 {the noise check starts at 0.1 uA/um} -body {
    list [::bolsiz::tables::counted 0.4999e-6] [::bolsiz::tables::counted 0.5001e-6]
} -result {0 1}

test tables-9.3 {gamma between coarse points is linear} -body {
    list [::bolsiz::tables::interpolate_gamma {1.0 2.0 4.0} 5 5] [::bolsiz::tables::interpolate_gamma {1.0 2.0 4.0} 7 5]
} -result {2.0 2.8}

test tables-9.4 {pairs of node voltages give the sigma of their differences} -body {
    set voltages {}
    foreach difference {1 -1 3 -3} {
        lappend voltages [expr {0.5 + $difference / 2000.0}] [expr {0.5 - $difference / 2000.0}]
    }
    set path [write mismatch.op.txt "0 [join $voltages { }]\n"]
    set rows [::bolsiz::tables::mismatch_rows $path 4 {nfet_01v8_lvt {{10 0.5}}}]
    list [dict get [lindex $rows 0] area] [format %.4f [dict get [lindex $rows 0] sigma_mv]]
} -result {5 2.5820}

test tables-9.5 {the mismatch deck fixes its seed before the kit is read} -body {
    set deck [split [::bolsiz::tables::mismatch_deck kit.spice 7 2 {nfet_03v3_nvt {{10 0.5}}}] \n]
    list [lsearch $deck ".option seed=7"] [lsearch -glob $deck ".lib*"] [lsearch -all -inline -glob $deck "VL*"]
} -result {2 3 {{VL1 d1 m1 0.6} {VL2 d2 m2 0.6} {VL3 d3 m3 0.6} {VL4 d4 m4 0.6}}}

test tables-9.6 {the corner deck loads the process of its corner once} -body {
    set deck [split [::bolsiz::tables::corner_deck ss_cold kit.spice] \n]
    list [lsearch -all -inline -glob $deck ".lib*"] [lsearch -inline -glob $deck ".temp*"] [lsearch -inline $deck "set num_threads=1"]
} -result {{{.lib "kit.spice" ss}} {.temp -40} {set num_threads=1}}

cleanupTests

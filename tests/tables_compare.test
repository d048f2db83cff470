package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {corners tables} {
    source [file join $root lib bolsiz $library.tcl]
}
set excerpt [file join $root tests cases tables]
set work [file join $root build tests tables_compare]
set run [file join $work run]
file delete -force $work
file mkdir $run

set device {nfet_01v8_lvt {0.5}}
set gates {0.537 0.653}
set body_level 0.3
set seed 7
set pairs 40
set areas {
    nfet_01v8_lvt {{40 0.5}}
    pfet_01v8_lvt {{40 0.5}}
    nfet_03v3_nvt {{40 0.5}}
    nfet_01v8     {{40 0.5}}
}

proc agree {table simulated tolerance} {
    expr {abs($table - $simulated) <= $tolerance * abs($simulated)}
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# the device alone, its source lifted to the body level so that the bulk sits at 0 V
proc point_deck {library} {
    set corner [::bolsiz::corners::get tt]
    set model msky130_fd_pr__nfet_01v8_lvt
    set lines [list "bolsiz tables point" ".option scale=1e-6" ".lib \"$library\" tt" ".temp [dict get $corner temp]"]
    lappend lines "VS s 0 $::body_level" "VG g s [lindex $::gates 0]" "VD d s 0.6" \
        "X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5" \
        ".control" "set num_threads=1" "foreach gate [join $::gates { }]" "alter vg dc = \$gate" "op" \
        "let gmid = @m.x1.$model\[gm\] / @m.x1.$model\[id\]" \
        "let idw = @m.x1.$model\[id\] / 5 * 1e6" \
        "let gain = @m.x1.$model\[gm\] / @m.x1.$model\[gds\]" \
        "print gmid idw gain" "end" ".endc" ".end"
    return [join $lines \n]
}

# a fresh tt table of the device, the device at its points, and two runs of the pairs with one seed
proc simulate {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [::bolsiz::tables::library $::env(PDK_ROOT)]
    write [file join $::run tt.sp] [::bolsiz::tables::corner_deck tt $library $::device {nfet_01v8_lvt 0.15}]
    write [file join $::run point.sp] [point_deck $library]
    write [file join $::run pairs.sp] [::bolsiz::tables::mismatch_deck $library $::seed $::pairs $::areas pairs.txt]
    write [file join $::run again.sp] [::bolsiz::tables::mismatch_deck $library $::seed $::pairs $::areas again.txt]
    set names {tt pairs again point}
    set results [::bolsiz::tables::run $::run $names 2]
    foreach name $names {
        lassign [dict get $results $name] status message
        if {$status} {
            error "ngspice failed at $name: $message"
        }
        ::bolsiz::tables::check_log $name [file join $::run $name.log]
    }

    lassign [::bolsiz::tables::corner_tables tt $::run $::device {nfet_01v8_lvt 0.15}] main switch
    write [file join $::work tt.txt] $main
    write [file join $::work tt.switch.txt] $switch
    file copy -force [file join $::excerpt mismatch.txt] $::work
    set tables [::bolsiz::tables::load $::work tt]

    set channel [open [file join $::run point.log] r]
    set output [read $channel]
    close $channel
    set figures {}
    foreach name {gmid idw gain} {
        dict set figures $name [regexp -all -inline -line "^$name = (\\S+)" $output]
        dict set figures $name [lmap {line value} [dict get $figures $name] {set value}]
        if {[llength [dict get $figures $name]] != [llength $::gates]} {
            error "the point deck printed [llength [dict get $figures $name]] values of $name"
        }
    }
    set sigmas {}
    foreach output {pairs again} {
        foreach row [::bolsiz::tables::mismatch_rows [file join $::run $output.txt] $::pairs $::areas] {
            dict set sigmas $output [dict get $row kind] [dict get $row sigma_mv]
        }
    }
    return [dict create tables $tables figures $figures sigmas $sigmas]
}

set simulation ""
proc simulation {} {
    if {$::simulation eq ""} {
        if {[catch {simulate} result]} {
            set ::simulation [list error $result]
        } else {
            set ::simulation [list ok $result]
        }
    }
    lassign $::simulation state result
    if {$state eq "error"} {
        error "comparison not run: $result"
    }
    return $result
}

proc simulated {name index} {
    lindex [dict get [simulation] figures $name] $index
}

test compare-1.1 {the table at vgs 0.653 and vsb 0.3 agrees with the device within 3 %} -body {
    set found [::bolsiz::tables::lookup [dict get [simulation] tables] tt nfet_01v8_lvt 0.5 $body_level vgs 0.653]
    lmap name {gmid idw gain} {agree [dict get $found $name] [simulated $name 1] 0.03}
} -result {1 1 1}

test compare-1.2 {the table at the device's gm/ID at vgs 0.537 and vsb 0.3 agrees within 3 %} -body {
    set found [::bolsiz::tables::lookup [dict get [simulation] tables] tt nfet_01v8_lvt 0.5 $body_level gmid [simulated gmid 0]]
    list [agree [dict get $found idw] [simulated idw 0] 0.03] [agree [dict get $found gain] [simulated gain 0] 0.03] \
        [agree [dict get $found vgs] 0.537 0.03]
} -result {1 1 1}

test compare-1.3 {the table at vgs 0.537 and vsb 0.3 agrees with the device within 3 %} -body {
    set found [::bolsiz::tables::lookup [dict get [simulation] tables] tt nfet_01v8_lvt 0.5 $body_level vgs 0.537]
    lmap name {gmid idw gain} {agree [dict get $found $name] [simulated $name 0] 0.03}
} -result {1 1 1}

foreach kind {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt nfet_01v8} number {1 2 3 4} {
    test compare-2.$number "the pelgrom coefficient of $kind predicts 40 x 0.5 um pairs within 25 %" -body {
        set avt [::bolsiz::tables::pelgrom [::bolsiz::tables::load $excerpt] $kind]
        agree [expr {$avt / sqrt(40 * 0.5)}] [dict get [simulation] sigmas pairs $kind] 0.25
    } -result 1
}

test compare-2.5 {two runs with one seed give equal sigmas} -body {
    expr {[dict get [simulation] sigmas pairs] eq [dict get [simulation] sigmas again]}
} -result 1

test compare-3.1 {agreement just inside and just past the limit, above and below} -body {
    list [agree 1.0299 1 0.03] [agree 1.0301 1 0.03] [agree 0.9701 1 0.03] [agree 0.9699 1 0.03]
} -result {1 0 1 0}

cleanupTests

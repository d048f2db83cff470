package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases ci_times]
set work [file join $root build tests ci_times]
file delete -force $work
file mkdir $work

# seconds after the start of the made-up sign-off of each step's command
# and log; git keeps no times, so every file is set here
set start 1700000000
set times {
    spec/bias/tt/run.log.cmd 0 spec/bias/tt/run.log 2
    spec/bias/tt/post.log.cmd 2 spec/bias/tt/post.log 3
    spec/bias/ss_cold/run.log.cmd 0 spec/bias/ss_cold/run.log 3
    spec/bias/ss_cold/post.log.cmd 3 spec/bias/ss_cold/post.log 4
    spec/supply/tt/run.log.cmd 2 spec/supply/tt/run.log 14
    spec/offset/tt_sample_1/run.log.cmd 4 spec/offset/tt_sample_1/run.log 24
    spec/offset/tt_sample_2/run.log.cmd 24 spec/offset/tt_sample_2/run.log 41
    spec/offset/tt_sample_3/run.log.cmd 14 spec/offset/tt_sample_3/run.log 39
    faults/clean-0.log.cmd 95 faults/clean-0.log 99
    faults/ff_cap_removed/patch.log.cmd 100 faults/ff_cap_removed/patch.log 100
    faults/ff_cap_removed/build.log.cmd 100 faults/ff_cap_removed/build.log 104
    faults/ff_cap_removed/run.log.cmd 104 faults/ff_cap_removed/run.log 130
    faults/ff_cap_removed/run/spec/sampler/ss_cold/run.log.cmd 105
    faults/ff_cap_removed/run/spec/sampler/ss_cold/run.log 115
    faults/ff_cap_removed/run/spec/sampler/tt/run.log.cmd 115
    faults/ff_cap_removed/run/spec/sampler/tt/run.log 126
    faults/ff_cap_removed/run/spec/sampler/tt/post.log.cmd 126
    faults/ff_cap_removed/run/spec/sampler/tt/post.log 129
    faults/guard_ring_deleted/patch.log.cmd 100 faults/guard_ring_deleted/patch.log 101
    faults/guard_ring_deleted/build.log.cmd 101 faults/guard_ring_deleted/build.log 103
    faults/guard_ring_deleted/command.log.cmd 103 faults/guard_ring_deleted/command.log 108
}

# a copy of the made-up build folder with its times set
proc flow {name} {
    set path [file join $::work $name]
    file delete -force $path
    file copy [file join $::cases flow] $path
    foreach {file seconds} $::times {
        file mtime [file join $path signoff tha $file] [expr {$::start + $seconds}]
    }
    return $path
}

proc table {build args} {
    if {"--forecast" ni $args} {
        lappend args --forecast [file join $::cases forecast.txt]
    }
    set status [catch {exec python3 [file join $::root bin ci_times.py] --build $build {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# exit status, line count and message of a table that must not be made
proc refused {build args} {
    lassign [table $build {*}$args] status output
    return [list $status [llength [split $output \n]] $output]
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rename_check {build name} {
    set path [file join $build signoff tha report.json]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write $path [string map [list "\"$name\": \{" "\"${name}_old\": \{"] $text]
}

# the stages, shares of 500 CPU s; the benches and faults by hand from the
# times above; 100 s of ngspice runs against 389 CPU s of the sign-off; the
# forecast adds 150 to 250 s to the 500, at 500 CPU s in 336 s of wall time
test ci_times-1.1 {the table of a made-up run} -body {
    table [flow whole]
} -result [list 0 [string trim {
part      name                      runs  cpu s  wall s  post s   share  note
stage     packages                          5.0    20.0            1.0%
stage     tables                           55.0    30.0           11.0%
stage     tests                            40.0    25.0            8.0%
stage     sizes                             5.0     5.0            1.0%
stage     netlists                          1.0     1.0            0.2%
stage     layouts                           3.0     3.0            0.6%
stage     guard                             2.0     2.0            0.4%
stage     signoff                         389.0   250.0           77.8%
stage     all                             500.0   336.0          100.0%
check     lock                                      0.0
check     drc                                      16.9
check     lvs                                      14.4
check     pex                                      14.3
check     lef                                       0.0
check     spec                                    200.0
check     faults                                   60.0
bench     bias ss_cold                 1            3.0     1.0
bench     bias tt                      1            2.0     1.0
bench     offset tt_sample_*           3           62.0                  17.0 to 25.0 s a run
bench     supply tt                    1           12.0
fault     ff_cap_removed build         1            4.0
fault     ff_cap_removed runs          2           21.0     3.0          sampler
fault     ff_cap_removed                           30.0                  whole fault
fault     guard_ring_deleted build     1            2.0
fault     guard_ring_deleted runs      0            0.0
fault     guard_ring_deleted                        8.0                  whole fault
total     ngspice runs                 8          100.0     5.0
total     signoff stage                   389.0   250.0
total     runs over signoff CPU                                    0.26
forecast  alpha                           100.0
forecast  beta                             50.0                          to 150.0
forecast  whole run                       650.0                          to 750.0, 7 to 8 min at this run's CPU over wall
}]]

test ci_times-1.2 {a stage file without the signoff stage gives no ratio} -body {
    set build [flow partial]
    set path [file join $build ci stages.txt]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-1]
    close $channel
    write $path [join $lines \n]\n
    lassign [table $build] status output
    set lines {}
    foreach line [lsearch -all -inline -regexp [split $output \n] {signoff}] {
        lappend lines [regsub -all { +} $line " "]
    }
    list $status $lines
} -result {0 {{stage signoff not recorded} {total runs over signoff CPU no signoff stage recorded}}}

test ci_times-2.1 {a missing stage file is refused} -body {
    set build [flow no_stages]
    file delete [file join $build ci stages.txt]
    refused $build
} -match regexp -result {^1 1 \{ci_times: no stage file .*stages.txt\}$}

test ci_times-2.2 {a missing report is refused} -body {
    set build [flow no_report]
    file delete [file join $build signoff tha report.json]
    refused $build
} -match regexp -result {^1 1 \{ci_times: no sign-off report .*report.json\}$}

test ci_times-2.3 {a report without any one of the checks in the table is refused} -body {
    set results {}
    foreach name {lock drc lvs pex spec faults} {
        set build [flow no_$name]
        rename_check $build $name
        lassign [refused $build] status count message
        lappend results $status $count [regexp "has no check $name\$" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test ci_times-2.4 {a stage line short of a field is refused} -body {
    refused [flow short] --stages [file join $cases stages_short.txt]
} -match glob -result {1 1 {ci_times: *stages_short.txt line 1 is not 'NAME USER_S SYSTEM_S WALL_S': tables 50.000 5.000}}

test ci_times-2.5 {a stage line in the form of times is refused} -body {
    refused [flow text] --stages [file join $cases stages_text.txt]
} -match glob -result {1 1 {ci_times: *stages_text.txt line 2 is not numeric: tables 0m50.000s 0m5.000s 30.000}}

test ci_times-2.6 {a run that did not end is refused} -body {
    set build [flow unfinished]
    file delete [file join $build signoff tha spec supply tt run.log]
    refused $build
} -match glob -result {1 1 {ci_times: *supply/tt/run.log.cmd has no run.log: the step did not end}}

test ci_times-2.7 {an unfinished re-run of a fault is refused} -body {
    set build [flow unfinished_fault]
    file delete [file join $build signoff tha faults ff_cap_removed run spec sampler tt post.log]
    refused $build
} -match glob -result {1 1 {ci_times: *sampler/tt/post.log.cmd has no post.log: the step did not end}}

test ci_times-2.8 {a log older than its command is refused} -body {
    set build [flow negative]
    file mtime [file join $build signoff tha spec offset tt_sample_2 run.log] [expr {$start + 20}]
    refused $build
} -match glob -result {1 1 {ci_times: *tt_sample_2/run.log is 4.0 s older than its run.log.cmd}}

test ci_times-2.9 {a bench folder without a corner folder is refused} -body {
    set build [flow empty_bench]
    file mkdir [file join $build signoff tha spec sfdr]
    refused $build
} -match glob -result {1 1 {ci_times: bench folder *spec/sfdr holds no corner folder}}

# the stage function against getrusage of the same command, user and system
# apart, so that a swap or a lost field shows
proc burn_stage {} {
    set file [file join $::work burn.txt]
    file delete $file
    exec bash -c {stage_file=$1; source .ci/stage.sh; stage burn python3 "$2"} bash $file \
        [file join $::cases burn.py] 2>@1
    set channel [open $file r]
    set line [string trim [read $channel]]
    close $channel
    lassign $line name user system
    return [list $user $system]
}

proc burn_rusage {} {
    exec python3 -c {
import resource, subprocess, sys
subprocess.run([sys.executable, sys.argv[1]], check=True)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(usage.ru_utime, usage.ru_stime)
} [file join $::cases burn.py]
}

proc agree {measured reference} {
    expr {abs($measured/$reference - 1) <= 0.2 ? "agree" : "$measured against $reference"}
}

test ci_times-3.1 {the stage function's CPU time agrees with getrusage} -setup {
    set here [pwd]
    cd $root
} -body {
    lassign [burn_stage] user system
    lassign [burn_rusage] user_reference system_reference
    list [agree $user $user_reference] [agree $system $system_reference] \
        [agree [expr {$user + $system}] [expr {$user_reference + $system_reference}]]
} -cleanup {
    cd $here
} -result {agree agree agree}

test ci_times-3.2 {a failing stage is recorded and returns its status} -setup {
    set here [pwd]
    cd $root
} -body {
    set file [file join $work failing.txt]
    file delete $file
    set status [catch {exec bash -c {stage_file=$1; source .ci/stage.sh; stage tests bash -c 'exit 3'} bash $file} message]
    set channel [open $file r]
    set line [string trim [read $channel]]
    close $channel
    list $status [lindex $::errorCode 0] [lindex $::errorCode 2] [regexp {^tests \d+\.\d{3} \d+\.\d{3} \d+\.\d{3}$} $line]
} -cleanup {
    cd $here
} -result {1 CHILDSTATUS 3 1}

cleanupTests

# forecast

test ci_times-4.1 {a missing forecast file is refused} -body {
    refused [flow no_forecast] --forecast [file join $cases no_forecast.txt]
} -match regexp -result {^1 1 \{ci_times: no forecast file .*no_forecast.txt\}$}

test ci_times-4.2 {a forecast line of two fields is refused} -body {
    refused [flow forecast_short] --forecast [file join $cases forecast_short.txt]
} -match regexp -result {^1 1 \{ci_times: .*forecast_short.txt line 1 is not 'ITEM LOW_S HIGH_S': alpha 100\}$}

test ci_times-4.3 {a forecast that is not a number is refused} -body {
    refused [flow forecast_text] --forecast [file join $cases forecast_text.txt]
} -match regexp -result {^1 1 \{ci_times: .*forecast_text.txt line 1 is not numeric: alpha 100 ten\}$}

test ci_times-4.4 {a forecast whose low end is above its high end is refused} -body {
    refused [flow forecast_reversed] --forecast [file join $cases forecast_reversed.txt]
} -match regexp -result {^1 1 \{ci_times: .*forecast_reversed.txt line 1 is not a range of seconds from low to high: alpha 150 50\}$}

test ci_times-4.5 {a forecast without an item is refused} -body {
    refused [flow forecast_empty] --forecast [file join $cases forecast_empty.txt]
} -match regexp -result {^1 1 \{ci_times: .*forecast_empty.txt holds no item\}$}

# the project's forecast against the Forecast table of doc/runtime.rst, row
# by row, low or 'low to high'
test ci_times-4.6 {the forecast file holds the figures of the document's table} -body {
    set channel [open [file join $root doc runtime.rst] r]
    set text [read $channel]
    close $channel
    set start [string first "list-table:: Forecast" $text]
    if {$start < 0} {
        error "no Forecast table in doc/runtime.rst"
    }
    set rows [string range $text $start [string first "\n\n" $text [string first "   * - " $text $start]]]
    set figures [regexp -all -inline -line {^     - ([0-9]+(?: to [0-9]+)?)$} $rows]
    set document {}
    foreach {line figure} $figures {
        lappend document $figure
    }
    set channel [open [file join $root .ci forecast.txt] r]
    set file {}
    foreach line [split [read $channel] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        lassign $line name low high
        lappend file [expr {$low == $high ? [format %.0f $low] : [format "%.0f to %.0f" $low $high]}]
    }
    close $channel
    expr {[lrange $document 0 end-1] eq $file ? "equal" : "document $document, file $file"}
} -result equal

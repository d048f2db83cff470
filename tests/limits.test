package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz limits.tcl]
set cases [file join $root tests cases limits]
set locked [::bolsiz::limits::load [file join $root signoff tha.limits.toml]]

test limits-1.1 {corners of the locked file in order} -body {
    ::bolsiz::limits::corners $locked
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test limits-1.2 {a row with both bounds} -body {
    list [::bolsiz::limits::bound $locked trnoise_match min] [::bolsiz::limits::bound $locked trnoise_match max]
} -result {0.8 1.25}

test limits-1.3 {inline table of a corner} -body {
    dict get [lindex [dict get $locked corner] 2] params vddh
} -result 1.8

test limits-1.4 {kit and kind before any header} -body {
    list [dict get $locked "" kit] [dict get $locked "" kind]
} -result {sky130 analog}

test limits-1.5 {booleans and arrays} -body {
    set limits [::bolsiz::limits::parse "\[\[spec\]\]\nname = \"x\"\nmax = 1\nstretch = true\ncorners = \[\"tt\", \"ss\"\]\n"]
    list [dict get [lindex [dict get $limits spec] 0] stretch] [dict get [lindex [dict get $limits spec] 0] corners]
} -result {1 {tt ss}}

test limits-1.6 {a trailing comment is dropped} -body {
    set limits [::bolsiz::limits::parse "\[\[spec\]\]\nname = \"x\"\nmax = 4   # mA\n"]
    ::bolsiz::limits::bound $limits x max
} -result 4

test limits-2.1 {missing file fails} -body {
    ::bolsiz::limits::load [file join $cases none.toml]
} -returnCodes error -match glob -result {limits: cannot read *none.toml}

test limits-2.2 {a value with a unit fails and names the line} -body {
    ::bolsiz::limits::load [file join $cases garbled.toml]
} -returnCodes error -match glob -result {limits: *garbled.toml line 7: cannot read the value '48 dB'}

test limits-2.3 {an unclosed inline table fails} -body {
    ::bolsiz::limits::load [file join $cases unbalanced.toml]
} -returnCodes error -match glob -result {limits: *unbalanced.toml line 5: cannot read the value *}

test limits-2.4 {a row without a bound fails} -body {
    ::bolsiz::limits::row [::bolsiz::limits::load [file join $cases nobound.toml]] sfdr
} -returnCodes error -result {limits: row sfdr has no bound}

test limits-2.5 {a key given twice fails} -body {
    ::bolsiz::limits::load [file join $cases twice.toml]
} -returnCodes error -match glob -result {limits: *twice.toml line 7: key min given twice}

test limits-2.6 {a row that is not there fails} -body {
    ::bolsiz::limits::row $locked noise_floor
} -returnCodes error -result {limits: no row noise_floor}

test limits-2.7 {a side that the row lacks fails} -body {
    ::bolsiz::limits::bound $locked sfdr max
} -returnCodes error -result {limits: row sfdr has no max}

test limits-2.8 {a line that is not key = value fails} -body {
    ::bolsiz::limits::parse "\[\[spec\]\]\nname \"x\"\n"
} -returnCodes error -result {limits: text line 2: cannot read 'name "x"'}

cleanupTests

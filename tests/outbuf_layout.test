package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout tha_outbuf.tcl]

set work [file join $root build tests outbuf_layout]
file delete -force $work
file mkdir $work
set committed [::bolsiz::sizes::load [file join $root sizes tha.tcl]]

# run the generator in its own folder with the given sizes file
proc generate {sizes} {
    global env root work
    set here [pwd]
    cd $work
    file delete -force tha_outbuf.gds
    set status [catch {
        exec env BOLSIZ_SIZES=$sizes magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            [file join $root layout tha_outbuf.tcl] < /dev/null 2>@1
    } output]
    cd $here
    return [list $status $output [file exists [file join $work tha_outbuf.gds]]]
}

# committed sizes with one key removed or some values changed
proc changed {change args} {
    set sizes $::committed
    if {$change eq "unset"} {
        dict unset sizes {*}[lindex $args 0]
    } else {
        foreach {path value} $args {
            dict set sizes {*}$path $value
        }
    }
    return $sizes
}

proc damaged {name change args} {
    set file [file join $::work $name.tcl]
    set channel [open $file w]
    puts $channel [changed $change {*}$args]
    close $channel
    return $file
}

proc says {result pattern} {
    lassign $result status output written
    if {$status == 0} {
        return "passed"
    }
    if {$written} {
        return "wrote a layout"
    }
    return [expr {[string match $pattern $output] ? "fails" : $output}]
}

# fingers of every row by model, drain and gate: a finger's drain is the
# stripe beside it that is not the island's common net, which takes the even
# stripes with one owner and the odd ones with two
proc census {sizes} {
    set counts [dict create]
    foreach row [::bolsiz::outbuf::device_rows $sizes] {
        foreach part [dict get $row parts] {
            lassign $part model w l pattern
            lassign $pattern stripes gates
            set even [lsort -unique [lmap {a b} $stripes {set a}]]
            set common [lindex $stripes [expr {[llength $even] > 1}]]
            set k 0
            foreach gate $gates {
                set left [lindex $stripes $k]
                set drain [expr {$left eq $common ? [lindex $stripes $k+1] : $left}]
                dict incr counts [list $model $w $l $drain $gate]
                incr k
            }
        }
    }
    return $counts
}

proc fingers_of {counts model drain gate} {
    set total 0
    dict for {key count} $counts {
        lassign $key m w l d g
        if {$m eq $model && $d eq $drain && $g eq $gate} {
            incr total $count
        }
    }
    return $total
}

test outbuf-layout-1.1 {every device has as many fingers as the sizes give} -body {
    set counts [census $committed]
    set follower [dict get $committed outbuf follower model]
    set sink [dict get $committed outbuf sink model]
    list \
        [fingers_of $counts $follower OUTP INP] [fingers_of $counts $follower OUTN INN] \
        [fingers_of $counts $sink OUTP IBIAS] [fingers_of $counts $sink OUTN IBIAS] \
        [fingers_of $counts $sink IBIAS IBIAS] \
        [fingers_of $counts $sink OUTP OFFP] [fingers_of $counts $sink OUTN OFFN] \
        [fingers_of $counts $sink OFFP OFFP] [fingers_of $counts $sink OFFN OFFN]
} -result [list \
    [dict get $committed outbuf follower m] [dict get $committed outbuf follower m] \
    [dict get $committed outbuf sink_units] [dict get $committed outbuf sink_units] \
    [dict get $committed outbuf bias_units] \
    [dict get $committed outbuf trim_units] [dict get $committed outbuf trim_units] \
    [dict get $committed outbuf bias_units] [dict get $committed outbuf bias_units]]

test outbuf-layout-1.2 {an odd sink count splits over the two rows and still adds up} -body {
    set counts [census [changed set {outbuf sink_units} 7]]
    set sink [dict get $committed outbuf sink model]
    list [fingers_of $counts $sink OUTP IBIAS] [fingers_of $counts $sink OUTN IBIAS]
} -result {7 7}

test outbuf-layout-1.3 {each row has a VSS dummy at both ends} -body {
    lmap row [::bolsiz::outbuf::device_rows $committed] {
        set parts [dict get $row parts]
        list [lindex $parts 0 3] [lindex $parts end 3]
    }
} -result [lrepeat 4 [list {{VSS VSS} VSS} {{VSS VSS} VSS}]]

test outbuf-layout-1.4 {the islands take w and l from the sizes} -body {
    set sizes [changed set {outbuf sink w} 2.5 {outbuf follower l} 0.6]
    lsort -unique [lmap key [dict keys [census $sizes]] {lrange $key 0 2}]
} -result [lsort [list [list nfet_01v8 2.5 1] [list nfet_03v3_nvt 4 0.6]]]

test outbuf-layout-1.5 {two sink units cannot fill the three sink rows} -body {
    census [changed set {outbuf sink_units} 2]
} -returnCodes error -result {sizes: outbuf sink_units = 2 lies outside 3 to 256}

test outbuf-layout-1.6 {one trim unit cannot be split over two rows} -body {
    census [changed set {outbuf trim_units} 1]
} -returnCodes error -result {sizes: outbuf trim_units = 1 lies outside 2 to 64}

test outbuf-layout-2.1 {the committed sizes give a layout and its size} -body {
    lassign [generate [file join $root sizes tha.tcl]] status output written
    list $status $written [regexp {tha_outbuf: [0-9.]+ um x [0-9.]+ um} $output]
} -result {0 1 1}

test outbuf-layout-2.2 {a thin-oxide follower is refused} -body {
    says [generate [damaged thin_follower set {outbuf follower model} nfet_01v8]] {*drawn with nfet_03v3_nvt, not nfet_01v8*}
} -result fails

test outbuf-layout-2.3 {a p-channel sink is refused} -body {
    says [generate [damaged p_sink set {outbuf sink model} pfet_01v8]] {*only thin-oxide n-channel devices*not pfet_01v8*}
} -result fails

test outbuf-layout-2.4 {a model no generator knows is refused} -body {
    says [generate [damaged nokit_sink set {outbuf sink model} nokit_nfet]] {*names no device this tool can draw: nokit_nfet*}
} -result fails

test outbuf-layout-2.5 {a capacitor model other than cap_mim_m3_1 fails} -body {
    says [generate [damaged other_cap set {outbuf load_cap model} cap_mim_m3_2]] {*only cap_mim_m3_1 is drawn*}
} -result fails

test outbuf-layout-2.6 {a unit just too narrow for the strap via fails} -body {
    says [generate [damaged narrow set {outbuf load_cap w} 3.3]] {*no room for the strap via*}
} -result fails

test outbuf-layout-2.7 {a missing trim count fails} -body {
    says [generate [damaged no_trim unset {outbuf trim_units}]] {*missing key outbuf trim_units*}
} -result fails

test outbuf-layout-2.8 {a garbled unit count fails} -body {
    says [generate [damaged garbled_units set {outbuf sink_units} 38.5]] {*outbuf sink_units is not a whole number*}
} -result fails

test outbuf-layout-2.9 {a missing sizes file fails} -body {
    says [generate [file join $work none.tcl]] {*sizes: cannot read*}
} -result fails

test outbuf-layout-2.10 {a garbled sizes file fails} -body {
    set file [file join $work garbled.tcl]
    set channel [open $file w]
    puts $channel "outbuf \{ follower"
    close $channel
    says [generate $file] {*sizes:*}
} -result fails

cleanupTests

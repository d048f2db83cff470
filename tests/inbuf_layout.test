package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]

set work [file join $root build tests inbuf_layout]
file delete -force $work
file mkdir $work

# run the buffer generator in its own folder with the given sizes file
proc generate {sizes} {
    global env root work
    set here [pwd]
    cd $work
    file delete -force tha_inbuf.gds
    set status [catch {
        exec env BOLSIZ_SIZES=$sizes magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            [file join $root layout tha_inbuf.tcl] < /dev/null 2>@1
    } output]
    cd $here
    return [list $status $output [file exists [file join $work tha_inbuf.gds]]]
}

# committed sizes with one key removed or some values changed, as a file
proc damaged {name change args} {
    global root work
    set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
    if {$change eq "unset"} {
        dict unset sizes {*}[lindex $args 0]
    } else {
        foreach {path value} $args {
            dict set sizes {*}$path $value
        }
    }
    set file [file join $work $name.tcl]
    set channel [open $file w]
    puts $channel $sizes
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

test inbuf-layout-1.1 {the committed sizes give a layout and its size} -body {
    lassign [generate [file join $root sizes tha.tcl]] status output written
    list $status $written [regexp {tha_inbuf: [0-9.]+ um x [0-9.]+ um} $output]
} -result {0 1 1}

test inbuf-layout-1.2 {a pair that is not a multiple of four fingers fails} -body {
    says [generate [damaged odd_pair set {inbuf pair m} 14]] {*common-centroid array needs a multiple of 4*}
} -result fails

test inbuf-layout-1.3 {one more than a multiple of four fails as well} -body {
    says [generate [damaged odd_pair_up set {inbuf pair m} 13]] {*multiple of 4*}
} -result fails

test inbuf-layout-1.4 {a capacitor model other than cap_mim_m3_1 fails} -body {
    says [generate [damaged other_cap set {comp sense_cap model} cap_mim_m3_2]] {*only cap_mim_m3_1 is drawn*}
} -result fails

test inbuf-layout-1.5 {coupling and shunt units of unequal size fail} -body {
    says [generate [damaged unequal set {comp shunt_cap w} 10]] {*units of one size*}
} -result fails

test inbuf-layout-1.6 {a unit just too narrow for the strap via fails} -body {
    says [generate [damaged narrow set {comp sense_cap w} 3.3 {comp shunt_cap w} 3.3]] {*no room for the strap via*}
} -result fails

test inbuf-layout-1.7 {a p-channel input pair is refused} -body {
    says [generate [damaged pmos set {inbuf pair model} pfet_01v8_lvt]] {*only thin-oxide n-channel devices*}
} -result fails

test inbuf-layout-1.8 {a missing block of the sizes fails} -body {
    says [generate [damaged no_comp unset comp]] {*comp*}
} -result fails

test inbuf-layout-1.9 {a missing sizes file fails} -body {
    says [generate [file join $work none.tcl]] {*tha_inbuf:*}
} -result fails

test inbuf-layout-1.10 {a garbled sizes file fails} -body {
    set file [file join $work garbled.tcl]
    set channel [open $file w]
    puts $channel "inbuf \{ pair"
    close $channel
    says [generate $file] {*sizes:*}
} -result fails

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
source [file join $root layout common.tcl]

set work [file join $root build tests layout]
file mkdir $work

# run the generator in its own folder with the given sizes file
proc generate {sizes} {
    global env root work
    set here [pwd]
    cd $work
    set status [catch {
        exec env BOLSIZ_SIZES=$sizes magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            [file join $root layout tha_sampler.tcl] < /dev/null 2>@1
    } output]
    cd $here
    return [list $status $output]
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

proc count {list item} {
    return [llength [lsearch -all -exact $list $item]]
}

# mean position of one side's units in the capacitor array
proc centre {places side index} {
    set sum 0
    set n 0
    foreach place $places {
        if {[lindex $place 2] == $side} {
            incr sum [lindex $place $index]
            incr n
        }
    }
    return [expr {double($sum) / $n}]
}

test layout-1.1 {two owners with an even count} -body {
    ::bolsiz::layout::fingers VDDA {{HP GP 2} {HN GN 2}}
} -result {{HP VDDA HN VDDA HP} {GP GN GN GP}}

test layout-1.2 {two owners with an odd count end on different owners} -body {
    ::bolsiz::layout::fingers VDDA {{HP GP 3} {HN GN 3}}
} -result {{HP VDDA HN VDDA HP VDDA HN} {GP GN GN GP GP GN}}

test layout-1.3 {every finger sits between its owner and the common net} -body {
    lassign [::bolsiz::layout::fingers XSP {{VDDA PHITB 35} {HP PHIT 35}}] stripes gates
    set wrong 0
    foreach gate $gates left [lrange $stripes 0 end-1] right [lrange $stripes 1 end] {
        set owner [expr {$left eq "XSP" ? $right : $left}]
        if {($gate eq "PHIT") != ($owner eq "HP")} {
            incr wrong
        }
    }
    list [count $gates PHIT] [count $gates PHITB] $wrong
} -result {35 35 0}

test layout-1.4 {one owner alternates with the common net} -body {
    ::bolsiz::layout::fingers VSS {{IBIAS IBIAS 3}}
} -result {{VSS IBIAS VSS IBIAS} {IBIAS IBIAS IBIAS}}

test layout-1.5 {unequal interleaved counts fail} -body {
    ::bolsiz::layout::fingers VDDA {{HP GP 3} {HN GN 4}}
} -returnCodes error -result {layout: interleaved HP and HN need equal counts, not 3 and 4}

test layout-2.1 {four units a side make ABBA over BAAB} -body {
    lassign [::bolsiz::layout::centroid 4] rows columns places
    set pattern {}
    foreach row {0 1} {
        set line {}
        foreach place [lsort -integer -index 1 [lsearch -all -inline -index 0 $places $row]] {
            append line [expr {[lindex $place 2] ? "B" : "A"}]
        }
        lappend pattern $line
    }
    list $rows $columns $pattern
} -result {2 4 {ABBA BAAB}}

test layout-2.2 {sixteen units a side share one centroid} -body {
    lassign [::bolsiz::layout::centroid 16] rows columns places
    list $rows $columns [llength $places] \
        [expr {[centre $places 0 0] == [centre $places 1 0]}] \
        [expr {[centre $places 0 1] == [centre $places 1 1]}]
} -result {4 8 32 1 1}

test layout-2.3 {every column holds both sides} -body {
    lassign [::bolsiz::layout::centroid 6] rows columns places
    set mixed 0
    for {set column 0} {$column < $columns} {incr column} {
        set sides [lsort -unique [lmap place [lsearch -all -inline -index 1 $places $column] {lindex $place 2}]]
        incr mixed [expr {$sides eq {0 1}}]
    }
    list $columns $mixed
} -result {6 6}

test layout-3.1 {missing size is named and the generator fails} -body {
    generate [damaged no_follower_w unset {sampler follower w}]
} -match glob -result {1 {*tha_sampler: sizes: missing key sampler follower w*}}

test layout-3.2 {garbled count is named} -body {
    generate [damaged garbled_units set {sampler track_units} 3.5]
} -match glob -result {1 {*sizes: sampler track_units is not a whole number: 3.5*}}

test layout-3.3 {unreadable sizes file fails} -body {
    generate [file join $work no_such_sizes.tcl]
} -match glob -result {1 {*sizes: cannot read *no_such_sizes.tcl*}}

test layout-3.4 {a capacitor model the generator cannot draw fails} -body {
    generate [damaged second_mim set {sampler hold_cap model} cap_mim_m3_2]
} -match glob -result {1 {*only cap_mim_m3_1 is drawn, not cap_mim_m3_2*}}

test layout-3.5 {a unit too short for its straps fails} -body {
    generate [damaged short_cap set {sampler hold_cap l} 4]
} -match glob -result {1 {*hold_cap l = 4 is too short*}}

test layout-3.6 {a thick-oxide switch is refused outside the follower row} -body {
    generate [damaged thick_switch set {sampler track_switch model} nfet_03v3_nvt {sampler track_switch l} 0.5]
} -match glob -result {1 {*sampler track_switch model: thick-oxide devices are drawn only in the follower row*}}

test layout-4.1 {committed sizes give a layout} -body {
    file delete [file join $work tha_sampler.gds]
    lassign [generate [file join $root sizes tha.tcl]] status output
    list $status [regexp {tha_sampler: [0-9.]+ um x [0-9.]+ um} $output] [file size [file join $work tha_sampler.gds]]
} -match glob -result {0 1 [1-9]*}

test layout-4.2 {second sizes dict gives a layout} -body {
    file delete [file join $work tha_sampler.gds]
    lassign [generate [file join $root tests cases sizes_alt.tcl]] status output
    list $status [file exists [file join $work tha_sampler.gds]]
} -result {0 1}

cleanupTests

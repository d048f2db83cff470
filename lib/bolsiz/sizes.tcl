package require Tcl 8.6

namespace eval ::bolsiz::sizes {
    variable mosfets {nfet_01v8 nfet_01v8_lvt nfet_03v3_nvt pfet_01v8 pfet_01v8_lvt}
    variable poly {res_high_po_0p35 res_high_po_0p69 res_high_po_1p41 res_high_po_2p85 res_high_po_5p73
                   res_xhigh_po_0p35 res_xhigh_po_0p69 res_xhigh_po_1p41 res_xhigh_po_2p85 res_xhigh_po_5p73}

    # key path, kind, and for numbers the allowed range
    variable schema {
        {plan buffer_level}            volts  {0.3 1.2}
        {plan swing_pp}                number {0.01 0.8}
        {plan ibias}                   number {1 200}
        {plan source_resistor model}   poly   {}
        {plan source_resistor l}       number {0.5 500}
        {sampler follower}             nvt    {}
        {sampler replica}              nvt    {}
        {sampler track_switch}         mos    {}
        {sampler hold_resistor model}  poly   {}
        {sampler hold_resistor l}      number {0.5 500}
        {sampler steer}                mos    {}
        {sampler hold_switch}          mos    {}
        {sampler sink}                 unit   {}
        {sampler bias_units}           count  {1 64}
        {sampler track_units}          count  {1 256}
        {sampler hold_units}           count  {1 256}
        {sampler hold_cap model}       mim    {}
        {sampler hold_cap w}           number {2 30}
        {sampler hold_cap l}           number {2 30}
        {sampler hold_cap m}           count  {1 64}
    }
}

proc ::bolsiz::sizes::fail {message} {
    return -code error -errorcode {BOLSIZ SIZES} "sizes: $message"
}

proc ::bolsiz::sizes::parse {text} {
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        append body $line \n
    }
    if {[catch {llength $body} count] || $count % 2 != 0} {
        fail "the file is not a dict of key and value pairs"
    }
    if {$count == 0} {
        fail "the file holds no sizes"
    }
    set sizes [dict create {*}$body]
    check $sizes
    return $sizes
}

proc ::bolsiz::sizes::load {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text]
}

proc ::bolsiz::sizes::lookup {sizes path} {
    set node $sizes
    set walked {}
    foreach key $path {
        lappend walked $key
        if {[catch {dict exists $node $key} present] || !$present} {
            fail "missing key [join $walked { }]"
        }
        set node [dict get $node $key]
    }
    return $node
}

proc ::bolsiz::sizes::number {sizes path low high} {
    set value [lookup $sizes $path]
    if {![string is double -strict $value]} {
        fail "[join $path { }] is not a number: $value"
    }
    if {$value < $low || $value > $high} {
        fail "[join $path { }] = $value lies outside $low to $high"
    }
    return $value
}

proc ::bolsiz::sizes::count {sizes path low high} {
    set value [lookup $sizes $path]
    if {![string is integer -strict $value]} {
        fail "[join $path { }] is not a whole number: $value"
    }
    if {$value < $low || $value > $high} {
        fail "[join $path { }] = $value lies outside $low to $high"
    }
    return $value
}

proc ::bolsiz::sizes::model {sizes path allowed} {
    set value [lookup $sizes $path]
    if {$value ni $allowed} {
        fail "[join $path { }] names no device this tool can draw: $value"
    }
    return $value
}

# the nvt model is binned for lengths of 0.5 to 0.9 um and widths from 0.42 um
proc ::bolsiz::sizes::mosfet {sizes path {multiple 1}} {
    variable mosfets
    set type [model $sizes [list {*}$path model] $mosfets]
    if {$type eq "nfet_03v3_nvt"} {
        number $sizes [list {*}$path l] 0.5 0.9
    } else {
        number $sizes [list {*}$path l] 0.15 20
    }
    number $sizes [list {*}$path w] 0.42 100
    if {$multiple} {
        count $sizes [list {*}$path m] 1 256
    }
    return $type
}

proc ::bolsiz::sizes::check {sizes} {
    variable schema
    variable poly
    foreach {path kind range} $schema {
        switch -- $kind {
            volts - number { number $sizes $path {*}$range }
            count { count $sizes $path {*}$range }
            poly { model $sizes $path $poly }
            mim { model $sizes $path {cap_mim_m3_1 cap_mim_m3_2} }
            mos { mosfet $sizes $path }
            unit { mosfet $sizes $path 0 }
            nvt {
                if {[mosfet $sizes $path] ne "nfet_03v3_nvt"} {
                    fail "[join $path { }] model must be nfet_03v3_nvt"
                }
            }
        }
    }
    return 1
}

# the sizes file: BOLSIZ_SIZES when set, else the committed first cut
proc ::bolsiz::sizes::path {root} {
    global env
    if {[info exists env(BOLSIZ_SIZES)] && $env(BOLSIZ_SIZES) ne ""} {
        return $env(BOLSIZ_SIZES)
    }
    return [file join $root sizes tha.tcl]
}

# value of a key path, for the schematics and the layout generators
proc ::bolsiz::sizes::get {sizes args} {
    return [lookup $sizes $args]
}

package provide bolsiz::sizes 1.0

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]

proc sizes_text {} {
    set channel [open [file join $::root sizes tha.tcl] r]
    set text [read $channel]
    close $channel
    return $text
}

# replace one value of the committed sizes, for a damaged copy
proc with_value {path value} {
    set sizes [::bolsiz::sizes::parse [sizes_text]]
    dict set sizes {*}$path $value
    return $sizes
}

proc without_key {path} {
    set sizes [::bolsiz::sizes::parse [sizes_text]]
    dict unset sizes {*}$path
    return $sizes
}

test sizes-1.1 {committed sizes load} -body {
    dict get [::bolsiz::sizes::load [file join $root sizes tha.tcl]] sampler follower model
} -result nfet_03v3_nvt

test sizes-1.2 {missing file fails} -body {
    ::bolsiz::sizes::load [file join $root tests cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes: cannot read *}

test sizes-1.3 {unbalanced text fails} -body {
    ::bolsiz::sizes::parse "plan \{buffer_level 0.85"
} -returnCodes error -result {sizes: the file is not a dict of key and value pairs}

test sizes-1.4 {odd word count fails} -body {
    ::bolsiz::sizes::parse "plan"
} -returnCodes error -result {sizes: the file is not a dict of key and value pairs}

test sizes-1.5 {comments only fails} -body {
    ::bolsiz::sizes::parse "# nothing here\n"
} -returnCodes error -result {sizes: the file holds no sizes}

test sizes-2.1 {missing key is named} -body {
    ::bolsiz::sizes::check [without_key {sampler follower w}]
} -returnCodes error -result {sizes: missing key sampler follower w}

test sizes-2.2 {missing block is named} -body {
    ::bolsiz::sizes::check [without_key {sampler hold_cap}]
} -returnCodes error -result {sizes: missing key sampler hold_cap}

test sizes-2.3 {garbled number is named} -body {
    ::bolsiz::sizes::check [with_value {sampler follower w} 4u]
} -returnCodes error -result {sizes: sampler follower w is not a number: 4u}

test sizes-2.4 {fractional device count fails} -body {
    ::bolsiz::sizes::check [with_value {sampler track_units} 3.5]
} -returnCodes error -result {sizes: sampler track_units is not a whole number: 3.5}

test sizes-2.5 {unknown model fails} -body {
    ::bolsiz::sizes::check [with_value {sampler follower model} nokit_nfet]
} -returnCodes error -result {sizes: sampler follower model names no device this tool can draw: nokit_nfet}

test sizes-2.6 {enhancement follower is refused} -body {
    ::bolsiz::sizes::check [with_value {sampler follower model} nfet_01v8]
} -returnCodes error -result {sizes: sampler follower model must be nfet_03v3_nvt}

test sizes-2.7 {value that is a dict where a number belongs} -body {
    ::bolsiz::sizes::check [with_value {sampler follower} 4]
} -returnCodes error -result {sizes: missing key sampler follower model}

test sizes-3.1 {native length just past the model bins} -body {
    ::bolsiz::sizes::check [with_value {sampler follower l} 0.91]
} -returnCodes error -result {sizes: sampler follower l = 0.91 lies outside 0.5 to 0.9}

test sizes-3.2 {native length at the top bin passes} -body {
    ::bolsiz::sizes::check [with_value {sampler follower l} 0.9]
} -result 1

test sizes-3.3 {native length just under the bins} -body {
    ::bolsiz::sizes::check [with_value {sampler replica l} 0.49]
} -returnCodes error -result {sizes: sampler replica l = 0.49 lies outside 0.5 to 0.9}

test sizes-3.4 {thin-oxide length just under the minimum} -body {
    ::bolsiz::sizes::check [with_value {sampler track_switch l} 0.14]
} -returnCodes error -result {sizes: sampler track_switch l = 0.14 lies outside 0.15 to 20}

test sizes-3.5 {buffer level just over the supply} -body {
    ::bolsiz::sizes::check [with_value {plan buffer_level} 1.21]
} -returnCodes error -result {sizes: plan buffer_level = 1.21 lies outside 0.3 to 1.2}

test sizes-3.6 {zero device count} -body {
    ::bolsiz::sizes::check [with_value {sampler hold_units} 0]
} -returnCodes error -result {sizes: sampler hold_units = 0 lies outside 1 to 256}

test sizes-4.1 {get walks a key path} -body {
    set sizes [::bolsiz::sizes::load [file join $root sizes tha.tcl]]
    ::bolsiz::sizes::get $sizes sampler hold_cap m
} -result 4

test sizes-5.1 {sizes file from the environment} -body {
    set saved [array get ::env BOLSIZ_SIZES]
    set ::env(BOLSIZ_SIZES) [file join $root tests cases sizes_alt.tcl]
    try {
        ::bolsiz::sizes::path $root
    } finally {
        unset -nocomplain ::env(BOLSIZ_SIZES)
        array set ::env $saved
    }
} -result [file join $root tests cases sizes_alt.tcl]

test sizes-5.2 {an empty setting falls back to the committed file} -body {
    set saved [array get ::env BOLSIZ_SIZES]
    set ::env(BOLSIZ_SIZES) ""
    try {
        ::bolsiz::sizes::path $root
    } finally {
        unset -nocomplain ::env(BOLSIZ_SIZES)
        array set ::env $saved
    }
} -result [file join $root sizes tha.tcl]

cleanupTests

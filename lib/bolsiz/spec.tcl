package require Tcl 8.6

# the specification file: design targets as a dict, limits from the locked file
namespace eval ::bolsiz::spec {
    # key path, and the range a number must lie in
    variable numbers {
        {converter sample_rate}        {1 2000}
        {converter input_cycles}       {1 1000}
        {converter record}             {8 4096}
        {converter resolution}         {4 16}
        {converter gap_ps}             {0 1000}
        {input swing_vpp}              {0.01 1.2}
        {input common_mode}            {0.3 1.2}
        {input common_mode_range}      {0 0.3}
        {load_ff}                      {0 10000}
        {supplies vdda}                {0.9 1.8}
        {supplies vddh}                {1.2 1.98}
        {supplies vddc}                {0.9 1.8}
        {ibias}                        {1 200}
        {gain}                         {0.25 4}
        {design noise_share}           {0.1 1}
        {design offset_share}          {0.1 1}
        {design sfdr_margin_db}        {0 30}
        {design supply_share}          {0.1 1}
        {design track_memory}          {0.0001 0.5}
        {design bandwidth_margin}      {0 2}
        {design slew_share}            {0.01 1}
        {design switch_sfdr_db}        {30 120}
        {design switch_width_max}      {1 500}
        {design pair l}                {0.15 4}
        {design pair finger}           {0.42 20}
        {design pair_margin}           {0 0.5}
        {design tail_margin}           {0 0.5}
        {design sink l}                {0.15 4}
        {design sink gmid}             {3 25}
        {design sink current}          {1 100}
        {design sink gmid_floor}       {3 25}
        {design sink margin}           {0 0.5}
        {design follower l}            {0.5 0.9}
        {design follower finger}       {0.42 20}
        {design follower gmid}         {3 25}
        {design output_follower l}     {0.5 0.9}
        {design output_follower finger} {0.42 20}
        {design output_follower gmid}  {3 25}
        {design track_switch l}        {0.15 1}
        {design track_switch finger}   {0.42 20}
        {design steer l}               {0.15 1}
        {design steer finger}          {0.42 20}
        {design steer drop}            {0.001 0.3}
        {design hold_switch l}         {0.15 1}
        {design hold_switch finger}    {0.42 20}
        {design hold_switch drop}      {0.001 0.3}
        {design branch l}              {0.15 4}
        {design branch finger}         {0.42 20}
        {design branch gmid}           {3 25}
        {design branch sense_units}    {1 64}
        {design branch alpha_share}    {0.05 2}
        {design branch wiring_ff}      {0 1000}
        {design branch resistor l}     {1 500}
        {design branch switch l}       {0.15 1}
        {design branch switch finger}  {0.42 20}
        {design branch switch fingers} {1 64}
        {design pair multiple}         {1 16}
        {design load_resistor grid}    {0.01 5}
        {design load_resistor strips}  {1 32}
        {design hold_resistor grid}    {0.01 5}
        {design capacitor side}        {5 14}
        {design gate_wiring_ff}        {0 1000}
        {design hold_wiring_ff}        {0 5000}
        {design resistor_offset_mv}    {0 10}
        {design trim_range}            {0.5 10}
        {design trim_margin}           {0 1}
        {design buffer_step}           {0.001 0.2}
        {design cut_drop}              {0 0.6}
        {design hold_index_ps}         {10 5000}
        {design level_grid}            {0.001 0.1}
    }
    variable models {
        {design pair model}            {nfet_01v8_lvt nfet_01v8}
        {design sink model}            {nfet_01v8 nfet_01v8_lvt}
        {design follower model}        {nfet_03v3_nvt}
        {design output_follower model} {nfet_03v3_nvt}
        {design track_switch model}    {nfet_01v8_lvt nfet_01v8 nfet_03v3_nvt}
        {design steer model}           {nfet_01v8 nfet_01v8_lvt}
        {design hold_switch model}     {nfet_01v8 nfet_01v8_lvt}
        {design branch model}          {nfet_01v8_lvt nfet_01v8}
        {design branch resistor model} {res_xhigh_po_0p35 res_high_po_0p35}
        {design branch switch model}   {nfet_01v8 nfet_01v8_lvt}
        {design load_resistor model}   {res_high_po_2p85 res_high_po_0p35 res_xhigh_po_0p35}
        {design hold_resistor model}   {res_high_po_0p35 res_high_po_2p85 res_xhigh_po_0p35}
        {design capacitor model}       {cap_mim_m3_1}
    }
}

proc ::bolsiz::spec::fail {message} {
    return -code error -errorcode {BOLSIZ SPEC} "spec: $message"
}

proc ::bolsiz::spec::parse {text {source text}} {
    set spec [entries $text $source]
    check $spec
    return $spec
}

proc ::bolsiz::spec::entries {text source} {
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        append body $line \n
    }
    if {[catch {llength $body} count] || $count % 2 != 0} {
        fail "$source is not a dict of key and value pairs"
    }
    if {$count == 0} {
        fail "$source holds no targets"
    }
    return [dict create {*}$body]
}

# the key walk of the sizes dict, with this file's wording
proc ::bolsiz::spec::lookup {spec path} {
    if {[catch {::bolsiz::sizes::lookup $spec $path} value]} {
        fail [string map {{sizes: missing key} {missing entry}} $value]
    }
    return $value
}

proc ::bolsiz::spec::check {spec} {
    variable numbers
    variable models
    foreach {path range} $numbers {
        set value [lookup $spec $path]
        if {![string is double -strict $value]} {
            fail "[join $path { }] is not a number: $value"
        }
        lassign $range low high
        if {$value < $low || $value > $high} {
            fail "[join $path { }] = $value lies outside $low to $high"
        }
    }
    foreach {path allowed} $models {
        set value [lookup $spec $path]
        if {$value ni $allowed} {
            fail "[join $path { }] names no device this step can size: $value"
        }
    }
    if {[lookup $spec {converter input_cycles}] >= [lookup $spec {converter record}] / 2} {
        fail "the input lies above half the sample rate"
    }
    foreach name {hold_cap_units load_cap_units} {
        set counts [lookup $spec [list design $name]]
        if {![llength $counts]} {
            fail "design $name lists no count"
        }
        foreach count $counts {
            if {![string is integer -strict $count] || $count < 0 || $count > 64} {
                fail "design $name holds $count, not a count of 0 to 64"
            }
        }
    }
    lookup $spec limits
    lookup $spec pending
    return 1
}

# the spec, with its limits file read and its corners kept
# a file with a base entry takes the base file's entries and replaces those
# it gives; in the sections below a file replaces single entries, so that a
# moved specification names only what it moves
namespace eval ::bolsiz::spec {
    variable sections {converter input supplies design}
}

proc ::bolsiz::spec::read_file {path root depth} {
    variable sections
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set spec [entries $text $path]
    if {![dict exists $spec base]} {
        return $spec
    }
    if {$depth >= 4} {
        fail "$path: bases nest more than four deep"
    }
    set merged [read_file [file join $root [dict get $spec base]] $root [expr {$depth + 1}]]
    dict for {key value} [dict remove $spec base] {
        if {$key in $sections && [dict exists $merged $key]} {
            if {[catch {dict size $value}] || [catch {dict size [dict get $merged $key]}]} {
                fail "$path: $key is not a dict of entries"
            }
            dict set merged $key [dict merge [dict get $merged $key] $value]
        } else {
            dict set merged $key $value
        }
    }
    return $merged
}

proc ::bolsiz::spec::load {path root {limits ""}} {
    set spec [read_file $path $root 0]
    check $spec
    if {$limits eq ""} {
        set limits [file join $root [dict get $spec limits]]
    }
    dict set spec limits_file $limits
    dict set spec limits [::bolsiz::limits::load $limits]
    return $spec
}

package provide bolsiz::spec 1.0

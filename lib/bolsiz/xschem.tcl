# loaded by xschem/xschemrc: size lookups for tcleval() attributes
set bolsiz_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $bolsiz_root lib bolsiz sizes.tcl]
set bolsiz_sizes [::bolsiz::sizes::load [::bolsiz::sizes::path $bolsiz_root]]

proc size {args} {
    return [::bolsiz::sizes::get $::bolsiz_sizes {*}$args]
}

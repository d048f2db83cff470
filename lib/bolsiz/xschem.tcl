# loaded by xschem/xschemrc: size lookups for tcleval() attributes
set bolsiz_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $bolsiz_root lib bolsiz sizes.tcl]
if {[info exists env(BOLSIZ_SIZES)] && $env(BOLSIZ_SIZES) ne ""} {
    set bolsiz_sizes_path $env(BOLSIZ_SIZES)
} else {
    set bolsiz_sizes_path [file join $bolsiz_root sizes tha.tcl]
}
set bolsiz_sizes [::bolsiz::sizes::load $bolsiz_sizes_path]

proc size {args} {
    return [::bolsiz::sizes::get $::bolsiz_sizes {*}$args]
}

package require Tcl 8.6

# the corners of the specification, as locked in signoff/tha.limits.toml
namespace eval ::bolsiz::corners {
    variable table {
        tt      {process tt temp 27  res nom  cap nom  vdd 1.2 vddh 1.8 vddc 1.2 vddf 1.8}
        ss_cold {process ss temp -40 res high cap high vdd 1.2 vddh 1.8 vddc 1.2 vddf 1.8}
        ss_hot  {process ss temp 125 res high cap high vdd 1.2 vddh 1.8 vddc 1.2 vddf 1.8}
        ff_cold {process ff temp -40 res low  cap low  vdd 1.2 vddh 1.8 vddc 1.2 vddf 1.8}
        ff_hot  {process ff temp 125 res low  cap low  vdd 1.2 vddh 1.8 vddc 1.2 vddf 1.8}
    }
}

proc ::bolsiz::corners::names {} {
    variable table
    return [dict keys $table]
}

proc ::bolsiz::corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        return -code error -errorcode {BOLSIZ CORNER} "corners: no corner $name"
    }
    return [dict get $table $name]
}

# model set-up of a corner, in the order the kit's combined library uses
proc ::bolsiz::corners::header {name pdk_root} {
    set corner [get $name]
    set library [file join $pdk_root sky130A libs.tech combined]
    if {![file isdirectory $library]} {
        return -code error -errorcode {BOLSIZ PDK} "corners: no model library under $library"
    }
    dict with corner {}
    if {$res eq "nom"} {
        set rescap res_typical__cap_typical
    } else {
        set rescap res_${res}__cap_${cap}
    }
    set lines [list "* corner $name: $process, $temp C, res $res, cap $cap"]
    lappend lines ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    foreach file [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice] {
        set path [file join $library $file]
        if {![file exists $path]} {
            return -code error -errorcode {BOLSIZ PDK} "corners: missing model file $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd vddh=$vddh vddc=$vddc vddf=$vddf"
    return [join $lines \n]
}

package provide bolsiz::corners 1.0

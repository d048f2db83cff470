set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bolsiz sizes.tcl]
source [file join $root layout common.tcl]

namespace eval ::bolsiz::bias {
    namespace import ::bolsiz::layout::*
    variable trunk_pitch 240
    variable trunk_width 80
}

proc ::bolsiz::bias::size {sizes args} {
    return [::bolsiz::sizes::get $sizes bias {*}$args]
}

proc ::bolsiz::bias::sink {sizes pattern} {
    set model [::bolsiz::sizes::mosfet $sizes {bias sink}]
    if {![string match nfet_01v8* $model]} {
        fail "bias sink model: only thin-oxide n-channel devices are drawn in the sink row, not $model"
    }
    return [island $model [size $sizes sink w] [size $sizes sink l] $pattern]
}

proc ::bolsiz::bias::source {sizes pattern} {
    set model [::bolsiz::sizes::mosfet $sizes {bias source}]
    if {![string match pfet_01v8* $model]} {
        fail "bias source model: only thin-oxide p-channel devices are drawn in the source row, not $model"
    }
    return [pisland $model [size $sizes source w] [size $sizes source l] $pattern]
}

proc ::bolsiz::bias::draw {sizes} {
    set um ::bolsiz::layout::units
    variable trunk_pitch
    variable trunk_width

    # sizes
    set sink_units [::bolsiz::sizes::count $sizes {bias sink m} 1 64]
    set source_m [::bolsiz::sizes::count $sizes {bias source m} 1 64]

    # n row: diode and mirror interleaved between dummies
    set dummy [sink $sizes [fingers VSS [list [list VSS VSS 1]]]]
    set pair [sink $sizes [fingers VSS [list [list IBIAS IBIAS $sink_units] [list PB IBIAS $sink_units]]]]
    set n_row [spread [list $dummy $pair $dummy] [list [$um 0.6] [$um 0.6]]]
    set n_pad {IBIAS VSS}
    set n_stripe {VSS IBIAS PB}

    # p rows: the diode with the input buffer's output, the sampler's with
    # the output buffer's, each between dummies; two rows keep the long
    # devices within a compact cell
    set dummy [source $sizes [fingers VDDA [list [list VDDA VDDA 1]]]]
    set first [source $sizes [fingers VDDA [list [list PB PB $source_m] [list IB_INBUF PB $source_m]]]]
    set second [source $sizes [fingers VDDA [list [list IB_SAMPLER PB $source_m] [list IB_OUTBUF PB $source_m]]]]
    set p_row [spread [list $dummy $first $dummy] [list [$um 0.6] [$um 0.6]]]
    set q_row [spread [list $dummy $second $dummy] [list [$um 0.6] [$um 0.6]]]
    set p_pad {PB VDDA}
    set p_stripe {VDDA PB IB_INBUF}
    set q_stripe {VDDA IB_SAMPLER IB_OUTBUF}

    # heights; each n-well starts 1.6 um above the lanes below it
    lassign [reach $n_row $n_pad $n_stripe] n_pad_height n_above n_below
    lassign [reach $p_row $p_pad $p_stripe] p_pad_height p_above p_below
    lassign [reach $q_row $p_pad $q_stripe] q_pad_height q_above q_below
    set n_y [expr {[$um 2.0] + $n_below}]
    set p_y [expr {$n_y + $n_above + [$um 1.6] + $p_below}]
    set q_y [expr {$p_y + $p_above + [$um 1.6] + $q_below}]
    set top [expr {$q_y + $q_above + [$um 1.2]}]

    set n_lanes [row $n_row $n_y 1 $n_pad $n_stripe]
    set p_lanes [well_row $p_row $p_y 1 $p_pad $p_stripe]
    set q_lanes [well_row $q_row $q_y 1 $p_pad $q_stripe]

    # side channels: the reference and the mirror node on the left, the
    # supply and the outputs on the right
    set core 0
    foreach islands [list $n_row $p_row $q_row] {
        lassign [extent $islands] left right
        set core [expr {max($core, -$left + [$um 1.2], $right + [$um 1.2])}]
    }
    set left_nets {PB IBIAS}
    set right_nets {VDDA IB_INBUF IB_SAMPLER IB_OUTBUF}
    set channel [expr {$core + [$um 1.0]}]
    set trunks {}
    foreach nets [list $left_nets $right_nets] sign {-1 1} {
        set k 0
        foreach net $nets {
            dict set trunks $net [expr {$sign * ($channel + $k * $trunk_pitch)}]
            incr k
        }
    }
    set left_outer [expr {$channel + ([llength $left_nets] - 1) * $trunk_pitch + [$um 1.5]}]
    set right_outer [expr {$channel + ([llength $right_nets] - 1) * $trunk_pitch + [$um 1.5]}]
    set ring_width [$um 1.0]

    # lanes reach their trunks
    set spans {}
    foreach lanes [list $n_lanes $p_lanes $q_lanes] {
        dict for {key value} $lanes {
            lassign $key kind net
            if {$net eq "VSS"} continue
            set x [dict get $trunks $net]
            lassign $value ly lx1 lx2
            hline m2 $ly [expr {min($lx1, $x - 40)}] [expr {max($lx2, $x + 40)}] $::bolsiz::layout::lane_width
            via 2 $x $ly
            dict lappend spans $net $ly
        }
    }

    # VSS lanes reach the ring on metal2
    set left_ring [expr {-$left_outer - $ring_width / 2}]
    set right_ring [expr {$right_outer + $ring_width / 2}]
    foreach key {{stripe VSS} {gate VSS}} {
        set ly [lindex [dict get $n_lanes $key] 0]
        hline m2 $ly [expr {$left_ring - 40}] [expr {$right_ring + 40}] $::bolsiz::layout::lane_width
        via 1 $left_ring $ly
        via 1 $right_ring $ly
    }

    # trunks of the ports run down over the ring to the lower edge
    dict for {net ys} $spans {
        set x [dict get $trunks $net]
        set low [expr {$net eq "PB" ? [tcl::mathfunc::min {*}$ys] - 60 : 0}]
        vline m3 $x $low [expr {[tcl::mathfunc::max {*}$ys] + 60}] $trunk_width
    }

    # guard ring
    set x1 [expr {-$left_outer - $ring_width}]
    set x2 [expr {$right_outer + $ring_width}]
    guard_ring $x1 0 $x2 [expr {$top + $ring_width}] $ring_width

    # ports along the lower edge
    set index 0
    ring_tap 0 [expr {$ring_width / 2}]
    pin VDDA m3 [expr {[dict get $trunks VDDA] - 40}] 0 [expr {[dict get $trunks VDDA] + 40}] 80 [incr index]
    pin VSS m3 20 [expr {$ring_width / 2 - 40}] 100 [expr {$ring_width / 2 + 40}] [incr index]
    foreach net {IBIAS IB_INBUF IB_SAMPLER IB_OUTBUF} {
        set x [dict get $trunks $net]
        pin $net m3 [expr {$x - 40}] 0 [expr {$x + 40}] 80 [incr index]
    }

    return [list [expr {$x2 - $x1}] [expr {$top + $ring_width}]]
}

if {[catch {
    set sizes [::bolsiz::sizes::load [::bolsiz::sizes::path $root]]
    drc off
    snap internal
    cellname create tha_bias
    load tha_bias
    set ::bolsiz::layout::top tha_bias
    lassign [::bolsiz::bias::draw $sizes] width height
    gds write tha_bias
    puts "tha_bias: [expr {$width / 200.0}] um x [expr {$height / 200.0}] um"
} message]} {
    puts stderr "tha_bias: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

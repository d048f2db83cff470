package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval ::bolsiz::guard {
    # device layers of the kit's Magic technology: transistors, varactors,
    # bipolars, resistors and MIM capacitors
    variable devices {
        nfet scnfet npd npass nfetlvt nsonos nnfet mvnfet mvnnfet mvnfetesd
        pfet scpfet scpfethvt ppu pfetlvt pfetmvt pfethvt mvpfet mvpfetesd
        varactor varhvt mvvaractor npn pnp
        xhrpoly uhrpoly mrp1 rmp ndiffres pdiffres mvndiffres mvpdiffres rpw
        rli1 rmetal1 rmetal2 rmetal3 rm4 rm5
        mimcap mimcap2
    }
    variable tap {psd psc mvpsd mvpsc}
    variable licon {psc mvpsc}
    variable mcon {mcon}

    # longest stretch of a side without a contact, in 5 nm units
    variable spacing 200
}

proc ::bolsiz::guard::fail {message} {
    return -code error -errorcode {BOLSIZ GUARD} $message
}

proc ::bolsiz::guard::microns {units} {
    return [format %.2f [expr {$units / 200.0}]]
}

# entries of the list, one a line: the cell name, then rings=A,B,... where
# the cell holds blocks that each need a ring of their own, then what the
# rings guard; returns a dict of cell -> blocks
proc ::bolsiz::guard::entries {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the list $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set entries [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)(\s|$)} $line -> cell]} {
            fail "line $number of $path does not start with a cell name"
        }
        if {[dict exists $entries $cell]} {
            fail "$cell is listed twice in $path"
        }
        set blocks {}
        set rest [string trim [string range $line [string length $cell] end]]
        if {[string match rings* $rest]} {
            if {![regexp {^rings=([A-Za-z_][A-Za-z0-9_]*(?:,[A-Za-z_][A-Za-z0-9_]*)*)(\s|$)} $rest -> names]} {
                fail "line $number of $path has a garbled ring list"
            }
            set blocks [split $names ,]
            if {[llength [lsort -unique $blocks]] != [llength $blocks] || $cell in $blocks} {
                fail "line $number of $path has a garbled ring list"
            }
        }
        dict set entries $cell $blocks
    }
    if {![dict size $entries]} {
        fail "$path lists no cell"
    }
    return $entries
}

proc ::bolsiz::guard::cells {path} {
    return [dict keys [entries $path]]
}

# geometry

proc ::bolsiz::guard::union {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return $merged
}

# union of rectangles as horizontal strips; a strip ends only where the
# x intervals of its row change
proc ::bolsiz::guard::merge {rects} {
    set starts {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} continue
        dict lappend starts $y1 [list $x1 $x2 $y2]
        lappend ys $y1 $y2
    }
    set active {}
    set open {}
    set bottom 0
    set strips {}
    foreach y [lsort -integer -unique $ys] {
        set kept {}
        foreach item $active {
            if {[lindex $item 2] > $y} {
                lappend kept $item
            }
        }
        set active $kept
        if {[dict exists $starts $y]} {
            lappend active {*}[dict get $starts $y]
        }
        set intervals [union [lmap item $active {lrange $item 0 1}]]
        if {$intervals ne $open} {
            foreach interval $open {
                lassign $interval a b
                lappend strips [list $a $bottom $b $y]
            }
            set open $intervals
            set bottom $y
        }
    }
    return $strips
}

# groups of strips that share an edge
proc ::bolsiz::guard::components {strips} {
    set count [llength $strips]
    for {set k 0} {$k < $count} {incr k} {
        set parent($k) $k
        dict lappend above [lindex $strips $k 1] $k
    }
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $strips $k] x1 y1 x2 y2
        if {![dict exists $above $y2]} continue
        foreach other [dict get $above $y2] {
            lassign [lindex $strips $other] ox1 oy1 ox2 oy2
            if {min($x2, $ox2) > max($x1, $ox1)} {
                set a [root parent $k]
                set b [root parent $other]
                set parent($a) $b
            }
        }
    }
    set groups {}
    for {set k 0} {$k < $count} {incr k} {
        dict lappend groups [root parent $k] [lindex $strips $k]
    }
    return [dict values $groups]
}

proc ::bolsiz::guard::root {name k} {
    upvar 1 $name parent
    while {$parent($k) != $k} {
        set k $parent($k)
    }
    return $k
}

proc ::bolsiz::guard::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# grid of a shape's own coordinates with a free border; cells the shape
# covers are 1, cells reached from the border are 0, and enclosed cells 2
proc ::bolsiz::guard::opening {rects} {
    lassign [bbox $rects] bx1 by1 bx2 by2
    set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}]]
    set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}]]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set cells [lrepeat [expr {$columns * $rows}] 2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i2 [lsearch -sorted -integer -exact $xs $x2]
        set j2 [lsearch -sorted -integer -exact $ys $y2]
        for {set j [lsearch -sorted -integer -exact $ys $y1]} {$j < $j2} {incr j} {
            for {set i [lsearch -sorted -integer -exact $xs $x1]} {$i < $i2} {incr i} {
                lset cells [expr {$j * $columns + $i}] 1
            }
        }
    }
    set queue [list 0]
    lset cells 0 0
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            set i [expr {$cell % $columns}]
            set j [expr {$cell / $columns}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
                set neighbour [expr {$nj * $columns + $ni}]
                if {[lindex $cells $neighbour] == 2} {
                    lset cells $neighbour 0
                    lappend next $neighbour
                }
            }
        }
        set queue $next
    }
    return [dict create xs $xs ys $ys columns $columns cells $cells]
}

# kind of every grid cell under a rectangle: 0 outside, 1 on the shape,
# 2 enclosed; a rectangle beyond the grid is outside
proc ::bolsiz::guard::under {grid rect} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    lassign $rect x1 y1 x2 y2
    if {$x1 < [lindex $xs 0] || $y1 < [lindex $ys 0] || $x2 > [lindex $xs end] || $y2 > [lindex $ys end]} {
        return 0
    }
    set i1 [lsearch -sorted -integer -bisect $xs $x1]
    set j1 [lsearch -sorted -integer -bisect $ys $y1]
    set i2 [lsearch -sorted -integer -bisect $xs [expr {$x2 - 1}]]
    set j2 [lsearch -sorted -integer -bisect $ys [expr {$y2 - 1}]]
    set columns [dict get $grid columns]
    set cells [dict get $grid cells]
    set kinds {}
    for {set j $j1} {$j <= $j2} {incr j} {
        for {set i $i1} {$i <= $i2} {incr i} {
            lappend kinds [lindex $cells [expr {$j * $columns + $i}]]
        }
    }
    return [lsort -integer -unique $kinds]
}

proc ::bolsiz::guard::enclosed {grid} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set columns [dict get $grid columns]
    set inner {}
    set k 0
    foreach kind [dict get $grid cells] {
        if {$kind == 2} {
            set i [expr {$k % $columns}]
            set j [expr {$k / $columns}]
            lappend inner [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
        }
        incr k
    }
    return $inner
}

# longest stretch of low..high that no interval covers
proc ::bolsiz::guard::longest_run {intervals low high} {
    set longest 0
    set reached $low
    foreach interval [union $intervals] {
        lassign $interval a b
        if {$b <= $low || $a >= $high} continue
        set longest [expr {max($longest, $a - $reached)}]
        set reached [expr {max($reached, $b)}]
    }
    return [expr {max($longest, $high - $reached)}]
}

# contact problems of every side of a ring around the box inner
proc ::bolsiz::guard::sides {inner kinds} {
    variable spacing
    lassign $inner ix1 iy1 ix2 iy2
    set problems {}
    foreach side {left right bottom top} {
        set found {}
        foreach kind {licon mcon} {
            set intervals {}
            foreach rect [dict get $kinds $kind] {
                lassign $rect x1 y1 x2 y2
                set cx [expr {($x1 + $x2) / 2.0}]
                set cy [expr {($y1 + $y2) / 2.0}]
                switch $side {
                    left   {set on [expr {$cx < $ix1}]; set along [list $y1 $y2]}
                    right  {set on [expr {$cx > $ix2}]; set along [list $y1 $y2]}
                    bottom {set on [expr {$cy < $iy1}]; set along [list $x1 $x2]}
                    top    {set on [expr {$cy > $iy2}]; set along [list $x1 $x2]}
                }
                if {$on} {
                    lappend intervals $along
                }
            }
            if {$side in {left right}} {
                set span [list $iy1 $iy2]
            } else {
                set span [list $ix1 $ix2]
            }
            set run [longest_run $intervals {*}$span]
            if {$run == [lindex $span 1] - [lindex $span 0]} {
                dict set found $kind none
            } elseif {$run > $spacing} {
                dict set found $kind sparse
            }
        }
        if {[dict size $found] == 2 && "sparse" ni [dict values $found]} {
            lappend problems "no contacts on the $side side"
            continue
        }
        dict for {kind state} $found {
            if {$state eq "none"} {
                lappend problems "no $kind on the $side side"
            } else {
                lappend problems "$kind more than [format %g [expr {$spacing / 200.0}]] um apart on the $side side"
            }
        }
    }
    return $problems
}

# problems of a ring, from its p+ strips, contacts and devices; the ring is
# the largest closed p+ shape, and without one the largest open shape is
# taken for a broken ring if it spans every device
proc ::bolsiz::guard::judge {tap licon mcon devices} {
    if {![llength $devices]} {
        fail "no device found"
    }
    set shapes [components [merge $tap]]
    set devices [merge $devices]
    lassign [bbox $devices] dx1 dy1 dx2 dy2

    set ring {}
    set widest -1
    set broken 0
    foreach shape $shapes {
        lassign [bbox $shape] x1 y1 x2 y2
        set area [expr {wide($x2 - $x1) * ($y2 - $y1)}]
        set grid [opening $shape]
        set closed [expr {2 in [dict get $grid cells]}]
        if {$closed && $area > $widest} {
            set ring $shape
            set ring_grid $grid
            set widest $area
        }
        if {!$closed && $x1 <= $dx1 && $y1 <= $dy1 && $x2 >= $dx2 && $y2 >= $dy2} {
            set broken 1
        }
    }
    if {![llength $ring]} {
        return [list [list [expr {$broken ? "gap in the ring" : "no ring around the devices"}]] {}]
    }

    set problems {}
    foreach device $devices {
        if {[under $ring_grid $device] ne "2"} {
            lassign $device x y
            lappend problems "device outside the ring at [microns $x] [microns $y]"
            break
        }
    }

    set kinds [dict create licon {} mcon {}]
    foreach kind {licon mcon} rects [list $licon $mcon] {
        foreach rect $rects {
            if {[under $ring_grid $rect] eq "1"} {
                dict lappend kinds $kind $rect
            }
        }
    }
    lappend problems {*}[sides [bbox [enclosed $ring_grid]] $kinds]
    return [list $problems $ring]
}

# the smallest closed p+ shape, other than skip, around every device of
# inside and none of outside, with its grid; an open shape around inside
# alone is a broken ring
proc ::bolsiz::guard::around {shapes inside outside {skip {}}} {
    lassign [bbox $inside] dx1 dy1 dx2 dy2
    set ring {}
    set grid {}
    set least -1
    set broken 0
    foreach shape $shapes {
        if {$shape eq $skip} continue
        lassign [bbox $shape] x1 y1 x2 y2
        if {$x1 > $dx1 || $y1 > $dy1 || $x2 < $dx2 || $y2 < $dy2} continue
        set area [expr {wide($x2 - $x1) * ($y2 - $y1)}]
        if {$least >= 0 && $area >= $least} continue
        set opening [opening $shape]
        if {2 ni [dict get $opening cells]} {
            set alone 1
            foreach device $outside {
                lassign $device a b c d
                if {$a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2} {
                    set alone 0
                    break
                }
            }
            if {$alone} {
                set broken 1
            }
            continue
        }
        set fits 1
        foreach device $inside {
            if {[under $opening $device] ne "2"} {
                set fits 0
                break
            }
        }
        foreach device $outside {
            if {!$fits} break
            if {[under $opening $device] eq "2"} {
                set fits 0
            }
        }
        if {$fits} {
            set ring $shape
            set grid $opening
            set least $area
        }
    }
    if {![llength $ring]} {
        return [list [expr {$broken ? "gap in the ring" : "no ring"}] {} {}]
    }
    return [list {} $ring $grid]
}

# contacts of a ring's sides
proc ::bolsiz::guard::contacts {grid licon mcon} {
    set kinds [dict create licon {} mcon {}]
    foreach kind {licon mcon} rects [list $licon $mcon] {
        foreach rect $rects {
            if {[under $grid $rect] eq "1"} {
                dict lappend kinds $kind $rect
            }
        }
    }
    return [sides [bbox [enclosed $grid]] $kinds]
}

# problems of a cell that holds blocks with rings of their own: one ring
# around the whole, and around each block's devices a ring that holds no
# device of another block; places maps each block to its instances' boxes
proc ::bolsiz::guard::nested {tap licon mcon devices places} {
    if {![llength $devices]} {
        fail "no device found"
    }
    set shapes [components [merge $tap]]
    set devices [merge $devices]
    set problems {}
    set rings {}

    set whole {}
    lassign [around $shapes $devices {}] problem whole grid
    if {$problem ne ""} {
        lappend problems "$problem around the whole cell"
    } else {
        lappend problems {*}[contacts $grid $licon $mcon]
        lappend rings whole $whole
    }

    set owned {}
    dict for {block boxes} $places {
        foreach box $boxes {
            lassign $box bx1 by1 bx2 by2
            set inside {}
            foreach device $devices {
                lassign $device x1 y1 x2 y2
                if {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} {
                    lappend inside $device
                }
            }
            lappend owned [list $block $inside]
        }
    }
    foreach item $owned {
        lassign $item block inside
        if {![llength $inside]} {
            lappend problems "no device in $block"
            continue
        }
        set mine [dict create]
        foreach device $inside {
            dict set mine $device 1
        }
        set outside {}
        foreach device $devices {
            if {![dict exists $mine $device]} {
                lappend outside $device
            }
        }
        lassign [around $shapes $inside $outside $whole] problem ring grid
        if {$problem ne ""} {
            lappend problems "$problem around $block"
            continue
        }
        foreach side [contacts $grid $licon $mcon] {
            lappend problems "$block ring: $side"
        }
        lappend rings $block $ring
    }
    return [list $problems $rings]
}

# Magic reads what it can of a damaged stream and goes on, so the records
# are walked first: HEADER, then a chain of whole records up to ENDLIB
proc ::bolsiz::guard::stream {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {($offset == 0 && $type != 0) || $length < 4 || $length % 2} {
            return 0
        }
        incr offset $length
        if {$type == 4} {
            return [expr {$offset <= $size && [string trim [string range $data $offset end] "\0"] eq ""}]
        }
    }
    return 0
}

# Magic

proc ::bolsiz::guard::types {} {
    variable devices
    variable tap
    variable mcon
    foreach type [concat $devices $tap $mcon] {
        if {[tech layers $type] eq ""} {
            fail "the technology has no layer $type"
        }
    }
}

# paint of some layers of the loaded cell, saved as a selection and read back
#
# Magic writes a file in the coarsest grid that holds its coordinates, half
# units without a magscale line, so the scale is taken from the file and the
# result compared with the selection's box
proc ::bolsiz::guard::paint {types area file} {
    box values {*}$area
    select clear
    select area [join $types ,]
    set expected [select bbox]
    select save $file
    select clear
    if {![file readable $file.mag]} {
        fail "the selection of [join $types ,] was not saved"
    }
    set channel [open $file.mag r]
    set text [read $channel]
    close $channel
    if {![string match "*<< end >>*" $text]} {
        fail "the selection of [join $types ,] is incomplete"
    }
    set scale 2
    set rects {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        } elseif {$section ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    if {[llength $rects] && [bbox $rects] ne $expected} {
        fail "the selection of [join $types ,] was read back at another scale"
    }
    return $rects
}

# a cell still used by another is kept by Magic, so the cells are deleted
# until none is left
proc ::bolsiz::guard::purge {} {
    if {"guard_empty" ni [cellname list allcells]} {
        cellname create guard_empty
    }
    load guard_empty
    while 1 {
        set cells [lsearch -all -inline -not -regexp [cellname list allcells] {^(\(UNNAMED\)|guard_empty)$}]
        if {![llength $cells]} {
            return
        }
        foreach cell $cells {
            cellname delete $cell -noprompt
        }
        if {[llength [cellname list allcells]] >= [llength $cells] + 2} {
            fail "cannot delete the cells [join $cells]"
        }
    }
}

# instances of some cells placed in the loaded cell: cell -> boxes
proc ::bolsiz::guard::places {area blocks} {
    box values {*}$area
    select clear
    select area
    set uses [lindex [what -list] 2]
    select clear
    set places [dict create]
    foreach block $blocks {
        set boxes {}
        foreach use $uses {
            lassign $use instance child
            if {$child ne $block} continue
            select clear
            select cell $instance
            lappend boxes [select bbox]
            select clear
        }
        dict set places $block $boxes
    }
    return $places
}

# rectangles of some sections of a file that Magic saved, in internal units
proc ::bolsiz::guard::sections {file names} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![string match "*<< end >>*" $text]} {
        fail "the saved net in $file is incomplete"
    }
    set scale 2
    set section {}
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        } elseif {$section in $names && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $rects
}

# owner -> 1 for each ring whose net reaches a VSS label of the cell itself;
# the labels of subcells come out of the flattening with the instance's name
#
# tracing VSS through a flattened top takes seconds, so each net is traced
# once and saved, and every other ring whose first strip lies in its tap
# paint takes the same verdict
proc ::bolsiz::guard::ties {rings file} {
    variable tap
    set verdicts [dict create]
    foreach {owner ring} $rings {
        if {[dict exists $verdicts $owner]} continue
        lassign [lindex $ring 0] sx1 sy1 sx2 sy2
        set x [expr {($sx1 + $sx2) / 2}]
        set y [expr {($sy1 + $sy2) / 2}]
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select net [join $tap ,]
        set names [lmap label [lindex [what -list] 1] {lindex $label 0}]
        select save $file
        select clear
        set tied [expr {"VSS" in $names}]
        set paint [sections $file.mag {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}]
        foreach {other shape} $rings {
            if {[dict exists $verdicts $other]} continue
            lassign [lindex $shape 0] sx1 sy1 sx2 sy2
            set px [expr {($sx1 + $sx2) / 2}]
            set py [expr {($sy1 + $sy2) / 2}]
            foreach rect $paint {
                lassign $rect x1 y1 x2 y2
                if {$px >= $x1 && $px < $x2 && $py >= $y1 && $py < $y2} {
                    dict set verdicts $other $tied
                    break
                }
            }
        }
        if {![dict exists $verdicts $owner]} {
            fail "the traced net of the $owner ring does not hold the ring"
        }
    }
    return $verdicts
}

proc ::bolsiz::guard::check {cell gds scratch {blocks {}}} {
    variable devices
    variable tap
    variable licon
    variable mcon
    if {![file exists $gds]} {
        return [list "layout missing"]
    }
    if {![file isfile $gds] || ![file readable $gds] || ![stream $gds]} {
        fail "cannot read the layout"
    }
    purge
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        if {[llength [cellname list allcells]] > 2} {
            fail "the layout holds no cell $cell"
        }
        fail "cannot read the layout"
    }

    # blocks are found before flattening, by their instances
    load $cell
    select top cell
    set area [box values]
    select clear
    set missing {}
    if {[llength $blocks]} {
        set places [places $area $blocks]
        dict for {block boxes} $places {
            if {![llength $boxes]} {
                lappend missing "no $block placed"
                dict unset places $block
            }
        }
    }

    # every device of the subcells is checked, so the cell is flattened
    set flat ${cell}_guard_flat
    flatten $flat
    load $flat
    select top cell
    set area [box values]
    select clear
    lassign $area x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "cannot read the layout"
    }
    set base [file join $scratch $cell]
    set found [dict create]
    foreach {name types} [list tap $tap licon $licon mcon $mcon devices $devices] {
        dict set found $name [paint $types $area ${base}_$name]
    }

    if {[llength $blocks]} {
        lassign [nested [dict get $found tap] [dict get $found licon] [dict get $found mcon] [dict get $found devices] $places] problems rings
        set problems [concat $missing $problems]
    } else {
        lassign [judge [dict get $found tap] [dict get $found licon] [dict get $found mcon] [dict get $found devices]] problems ring
        set rings [expr {[llength $ring] ? [list whole $ring] : {}}]
    }
    if {![llength $rings]} {
        return $problems
    }

    # a tie through the substrate does not count, so the wells are erased
    # before the ring's net is followed
    box values {*}$area
    erase pwell,nwell,dnwell
    select clear
    box values {*}$area
    select area labels
    set names [lmap label [lindex [what -list] 1] {lindex $label 0}]
    select clear
    if {"VSS" ni $names} {
        lappend problems "no VSS label"
        return $problems
    }
    set verdicts [ties $rings ${base}_net]
    foreach {owner ring} $rings {
        if {![dict get $verdicts $owner]} {
            lappend problems [expr {$owner eq "whole" ? "not tied to VSS" : "ring around $owner not tied to VSS"}]
        }
    }
    return $problems
}

# outside Magic the file only defines the procedures above
if {![llength [info commands ::magic::gds]]} {
    return
}

set status [catch {
    set list [file join $root layout guard.txt]
    set folder [file join $root build layout]
    if {[info exists env(BOLSIZ_GUARD_LIST)]} {
        set list $env(BOLSIZ_GUARD_LIST)
    }
    if {[info exists env(BOLSIZ_GUARD_LAYOUTS)]} {
        set folder $env(BOLSIZ_GUARD_LAYOUTS)
    }
    set entries [::bolsiz::guard::entries $list]
    drc off
    snap internal
    ::bolsiz::guard::types
    set scratch [file join $folder check_guard]
    file mkdir $scratch

    set passed 0
    set failed 0
    dict for {cell blocks} $entries {
        if {[catch {::bolsiz::guard::check $cell [file join $folder $cell.gds] $scratch $blocks} problems]} {
            set problems [list $problems]
        }
        if {[llength $problems]} {
            puts "FAIL $cell: [join $problems {, }]"
            incr failed
        } else {
            puts "PASS $cell"
            incr passed
        }
    }
    puts "guard: $passed passed, $failed failed"
} message]
if {$status} {
    puts "guard: $message"
    exit 1
}
exit [expr {$failed > 0}]

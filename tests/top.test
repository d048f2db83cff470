package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]

namespace import ::bolsiz::layout::map ::bolsiz::layout::outline ::bolsiz::layout::level ::bolsiz::layout::joined

# a block whose box runs from -100 -50 to 300 150, placed at 1000 2000
set plain [dict create cell block box {-100 -50 300 150} x 1000 y 2000 flip none]
set mirrored [dict replace $plain flip h]

test top-1.1 {a block's corners land on its outline} -body {
    list [map $plain -100 -50] [map $plain 300 150] [outline $plain]
} -result {{1000 2000} {1400 2200} {1000 2000 1400 2200}}

test top-1.2 {a mirrored block swaps its left and right edges and keeps its heights} -body {
    list [map $mirrored -100 -50] [map $mirrored 300 150] [map $mirrored 0 0] [outline $mirrored]
} -result {{1400 2000} {1000 2200} {1300 2050} {1000 2000 1400 2200}}

test top-1.3 {a block turned with 90h puts its bottom edge on the right and its left edge on top} -body {
    set turned [dict replace $plain flip 90h]
    list [map $turned -100 -50] [map $turned 300 150] [map $turned 0 0] [outline $turned]
} -result {{1200 2400} {1000 2000} {1150 2300} {1000 2000 1200 2400}}

test top-1.4 {metal levels of long and short layer names} -body {
    list [level metal1] [level m3] [level metal5]
} -result {1 3 5}

test top-1.5 {a layer that is no metal fails} -body {
    level poly
} -returnCodes error -result {layout: no metal level for layer poly}

test top-1.6 {touching rectangles join into their box, apart ones stay apart, in either order} -body {
    set strap {{0 0 100 40} {100 0 140 40} {140 0 300 40}}
    set apart {{0 100 300 140}}
    list [lsort [joined [concat $strap $apart]]] [lsort [joined [concat $apart [lreverse $strap]]]]
} -result {{{0 0 300 40} {0 100 300 140}} {{0 0 300 40} {0 100 300 140}}}

test top-1.7 {a rectangle that touches two groups joins them} -body {
    joined {{0 0 10 10} {20 0 30 10} {10 0 20 10}}
} -result {{0 0 30 10}}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout check_guard.tcl]

set work [file join $root build tests guard]
file delete -force $work
file mkdir $work
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# run a Magic script in a folder, with extra environment settings
proc magic {folder script args} {
    global magicrc
    set here [pwd]
    cd $folder
    set status [catch {
        exec env {*}$args magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1
    } output]
    cd $here
    return [list $status $output]
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the check on some cells of a folder: exit status and the check's own lines
proc check {folder cells {list {}}} {
    global root
    if {$list eq ""} {
        set list [write [file join $folder list.txt] [join $cells \n]\n]
    }
    lassign [magic $folder [file join $root layout check_guard.tcl] \
        BOLSIZ_GUARD_LIST=$list BOLSIZ_GUARD_LAYOUTS=$folder] status output
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^(PASS|FAIL|guard:) }]]
}

proc line {cell {run results}} {
    upvar #0 $run lines
    return [lsearch -inline -regexp [lindex $lines 1] "^(PASS|FAIL) ${cell}(:|\$)"]
}

proc folder {name} {
    global work
    set path [file join $work $name]
    file mkdir $path
    return $path
}

# the four bands of a rectangular ring, in 5 nm units
proc frame {x1 y1 x2 y2 width} {
    return [list [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]] \
        [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]]
}

test guard-1.1 {a band split by contact cuts merges into one strip} -body {
    ::bolsiz::guard::merge {{0 0 100 40} {0 40 30 74} {30 40 64 74} {64 40 100 74} {0 74 100 100}}
} -result {{0 0 100 100}}

test guard-1.2 {a closed frame encloses its opening and nothing beyond} -body {
    set grid [::bolsiz::guard::opening [::bolsiz::guard::merge [frame 0 0 1000 800 100]]]
    list [::bolsiz::guard::under $grid {200 200 300 300}] \
        [::bolsiz::guard::under $grid {50 200 300 300}] \
        [::bolsiz::guard::under $grid {1200 200 1300 300}] \
        [::bolsiz::guard::bbox [::bolsiz::guard::enclosed $grid]]
} -result {2 {1 2} 0 {100 100 900 700}}

test guard-1.3 {a frame with a gap of one contact pitch encloses nothing} -body {
    set rects [frame 0 0 1000 800 100]
    lset rects 2 {0 100 100 400}
    lappend rects {0 468 100 700}
    ::bolsiz::guard::enclosed [::bolsiz::guard::opening [::bolsiz::guard::merge $rects]]
} -result {}

test guard-1.4 {the longest stretch without a contact is found at either end} -body {
    list [::bolsiz::guard::longest_run {{0 34} {245 279} {379 413}} 0 450] \
        [::bolsiz::guard::longest_run {{0 34} {134 168} {379 413}} 0 450]
} -result {211 211}

test guard-1.5 {a side without contacts is one stretch} -body {
    ::bolsiz::guard::longest_run {{-500 -400}} 0 450
} -result 450

test guard-1.6 {the outer of two rings is taken in either order} -body {
    set outer [frame 0 0 2000 2000 100]
    set inner [frame 500 500 1500 1500 100]
    set devices {{1000 200 1100 300}}
    set contacts [list {20 20 54 54}]
    lmap order [list [concat $outer $inner] [concat $inner $outer]] {
        lassign [::bolsiz::guard::judge $order {} {} $devices] problems ring
        ::bolsiz::guard::bbox $ring
    }
} -result {{0 0 2000 2000} {0 0 2000 2000}}

test guard-1.7 {list: comments and descriptions are skipped} -body {
    ::bolsiz::guard::cells [write [file join $work comments.txt] \
        "# cells\ntha_sampler   the sampler rows\n\n# tha_inbuf   the input pair\nother\n"]
} -result {tha_sampler other}

test guard-1.8 {list: a missing file fails} -body {
    ::bolsiz::guard::cells [file join $work no_such_list.txt]
} -returnCodes error -match glob -result {cannot read the list *no_such_list.txt}

test guard-1.9 {list: a file without a cell fails} -body {
    ::bolsiz::guard::cells [write [file join $work empty.txt] "# nothing yet\n"]
} -returnCodes error -match glob -result {*empty.txt lists no cell}

test guard-1.10 {list: a garbled line fails} -body {
    ::bolsiz::guard::cells [write [file join $work garbled.txt] "tha_sampler rows\n\x7btha rows\n"]
} -returnCodes error -match glob -result {line 2 of *garbled.txt does not start with a cell name}

test guard-1.11 {list: a cell listed twice fails} -body {
    ::bolsiz::guard::cells [write [file join $work twice.txt] "tha_sampler\ntha_sampler\n"]
} -returnCodes error -match glob -result {tha_sampler is listed twice in *}

test guard-1.12 {list: a ring list names the blocks of a cell} -body {
    ::bolsiz::guard::entries [write [file join $work rings.txt] \
        "tha_inbuf  the pair\ntha rings=tha_inbuf,tha_sampler  the whole\n"]
} -result {tha_inbuf {} tha {tha_inbuf tha_sampler}}

test guard-1.13 {list: a ring list with an empty name fails} -body {
    ::bolsiz::guard::entries [write [file join $work rings_empty.txt] "tha rings=tha_inbuf,,tha_sampler\n"]
} -returnCodes error -match glob -result {line 1 of *rings_empty.txt has a garbled ring list}

test guard-1.14 {list: a ring list without names fails} -body {
    ::bolsiz::guard::entries [write [file join $work rings_none.txt] "tha_sampler\ntha rings= the whole\n"]
} -returnCodes error -match glob -result {line 2 of *rings_none.txt has a garbled ring list}

test guard-1.15 {list: a block named twice or the cell itself fails} -body {
    set twice [catch {::bolsiz::guard::entries [write [file join $work rings_twice.txt] "tha rings=a,b,a\n"]} first]
    set self [catch {::bolsiz::guard::entries [write [file join $work rings_self.txt] "tha rings=a,tha\n"]} second]
    list $twice [string match {*garbled ring list} $first] $self [string match {*garbled ring list} $second]
} -result {1 1 1 1}

test guard-1.16 {the smaller of two closed rings around a block is taken in either order} -body {
    set small [::bolsiz::guard::merge [frame 400 400 1600 1600 100]]
    set large [::bolsiz::guard::merge [frame 200 200 1800 1800 100]]
    set inside {{900 900 1100 1100}}
    lmap shapes [list [list $small $large] [list $large $small]] {
        ::bolsiz::guard::bbox [lindex [::bolsiz::guard::around $shapes $inside {}] 1]
    }
} -result {{400 400 1600 1600} {400 400 1600 1600}}

test guard-1.17 {a ring that also holds a device of another block is not taken} -body {
    set shapes [list [::bolsiz::guard::merge [frame 0 0 3000 1000 100]]]
    list [lindex [::bolsiz::guard::around $shapes {{400 400 500 500}} {{2400 400 2500 500}}] 0] \
        [lindex [::bolsiz::guard::around $shapes {{400 400 500 500}} {{3400 400 3500 500}}] 0]
} -result {{no ring} {}}

test guard-1.18 {an open frame is a gap around its own block only} -body {
    set rects [frame 0 0 1000 1000 100]
    lset rects 2 {0 100 100 400}
    set shapes [list [::bolsiz::guard::merge $rects]]
    list [lindex [::bolsiz::guard::around $shapes {{400 400 500 500}} {}] 0] \
        [lindex [::bolsiz::guard::around $shapes {{400 400 500 500}} {{700 700 800 800}}] 0]
} -result {{gap in the ring} {no ring}}

test guard-1.19 {the outer ring is never taken for a block} -body {
    set outer [::bolsiz::guard::merge [frame 0 0 2000 2000 100]]
    lindex [::bolsiz::guard::around [list $outer] {{900 900 1000 1000}} {} $outer] 0
} -result {no ring}

test guard-1.20 {a saved net is read in internal units from the named sections only} -body {
    ::bolsiz::guard::sections [write [file join $work net.mag] \
        "magic\ntech sky130A\nmagscale 1 2\n<< psubdiff >>\nrect 0 0 10 4\n<< metal1 >>\nrect 0 0 50 50\n<< end >>\n"] {psubdiff}
} -result {{0 0 10 4}}

test guard-1.21 {a saved net cut short fails} -body {
    ::bolsiz::guard::sections [write [file join $work net_cut.mag] "magic\n<< psubdiff >>\nrect 0 0 10 4\n"] {psubdiff}
} -returnCodes error -match glob -result {the saved net in *net_cut.mag is incomplete}

# every case in one Magic run, and the check in one more
set cases [folder cases]
set drawn [magic $cases [file join $root tests cases guard draw.tcl]]
set names [lmap file [glob -directory [file join $root tests cases guard] *.tcl] {file rootname [file tail $file]}]
set names [lsort [lsearch -all -inline -not -regexp $names {^(base|draw)$}]]
set tops [lsearch -all -inline -regexp $names {^top_}]
set names [lsearch -all -inline -not -regexp $names {^top_}]
write [file join $cases garbled.gds] "not a GDS stream\n"
set channel [open [file join $cases good.gds] rb]
set stream [read $channel]
close $channel
set channel [open [file join $cases truncated.gds] wb]
puts -nonewline $channel [string range $stream 0 end-4]
close $channel
set results [check $cases [concat $names missing garbled truncated]]

test guard-2.1 {every case is drawn} -body {
    list [lindex $drawn 0] [llength [regexp -all -inline -line {^drawn \S+$} [lindex $drawn 1]]] [llength $names] [llength $tops]
} -result {0 21 14 7}

test guard-2.2 {a closed, contacted ring tied to VSS passes} -body {
    line good
} -result {PASS good}

test guard-2.3 {a band narrowed to 0.1 um over one contact pitch passes} -body {
    line notch
} -result {PASS notch}

test guard-2.4 {a gap of one contact pitch in the p+ band fails} -body {
    line gap
} -result {FAIL gap: gap in the ring}

test guard-2.5 {a side without contacts fails} -body {
    line bare_left
} -result {FAIL bare_left: no contacts on the left side}

test guard-2.6 {1.05 um without a tap contact fails, low on one side and high on the other} -body {
    line sparse
} -result {FAIL sparse: licon more than 1 um apart on the left side, licon more than 1 um apart on the right side}

test guard-2.7 {0.95 um without a tap contact passes} -body {
    line dense
} -result {PASS dense}

test guard-2.8 {a ring on another net fails} -body {
    line wrong_net
} -result {FAIL wrong_net: not tied to VSS}

test guard-2.9 {a ring tied to nothing fails} -body {
    line untied
} -result {FAIL untied: not tied to VSS}

test guard-2.10 {a ring joined to VSS only through the wells fails} -body {
    line substrate
} -result {FAIL substrate: not tied to VSS}

test guard-2.11 {a cell without a VSS label fails} -body {
    line no_label
} -result {FAIL no_label: no VSS label}

test guard-2.12 {a transistor subcell outside the ring fails} -body {
    line outside
} -result {FAIL outside: device outside the ring at 6.79 0.00}

test guard-2.13 {a resistor painted outside the ring fails} -body {
    line outside_res
} -result {FAIL outside_res: device outside the ring at -6.50 0.00}

test guard-2.14 {a cell without a ring fails} -body {
    line no_ring
} -result {FAIL no_ring: no ring around the devices}

test guard-2.15 {a cell without a device cannot be judged and fails} -body {
    line no_device
} -result {FAIL no_device: no device found}

test guard-2.16 {a missing layout fails} -body {
    line missing
} -result {FAIL missing: layout missing}

test guard-2.17 {a garbled layout fails} -body {
    line garbled
} -result {FAIL garbled: cannot read the layout}

test guard-2.18 {a layout cut short before its last record fails} -body {
    line truncated
} -result {FAIL truncated: cannot read the layout}

test guard-2.19 {a run with failures exits non-zero and counts them} -body {
    list [lindex $results 0] [lindex $results 1 end]
} -result {1 {guard: 3 passed, 14 failed}}

test guard-2.20 {a run of passing cells exits zero} -body {
    check $cases {good dense}
} -result {0 {{PASS good} {PASS dense} {guard: 2 passed, 0 failed}}}

test guard-2.21 {a missing layout alone makes the run fail} -body {
    check $cases {missing}
} -result {1 {{FAIL missing: layout missing} {guard: 0 passed, 1 failed}}}

test guard-2.22 {a garbled layout alone makes the run fail} -body {
    check $cases {garbled}
} -result {1 {{FAIL garbled: cannot read the layout} {guard: 0 passed, 1 failed}}}

test guard-2.23 {a missing list makes the run fail} -body {
    check $cases {} [file join $work no_such_list.txt]
} -match glob -result {1 {{guard: cannot read the list *no_such_list.txt}}}

# the listed cells, drawn from the committed sizes
set listed [::bolsiz::guard::cells [file join $root layout guard.txt]]

# the top cell reads its blocks from the folder it is drawn in, so every
# generator is run, the top last
set generators [lsort [glob -directory [file join $root layout] tha_*.tcl]]
lappend generators [file join $root layout tha.tcl]

test guard-3.1 {every listed cell passes} -body {
    set built [folder built]
    set drawn {}
    foreach generator $generators {
        lassign [magic $built $generator BOLSIZ_SIZES=[file join $root sizes tha.tcl]] status output
        lappend drawn $status
    }
    lassign [check $built $listed [file join $root layout guard.txt]] status lines
    list $drawn $status $lines
} -result [list [lrepeat [llength $generators] 0] 0 \
    [concat [lmap cell $listed {string cat "PASS " $cell}] [list "guard: [llength $listed] passed, 0 failed"]]]

test guard-3.2 {with the input buffer's ring deleted, the buffer and the top both fail} -body {
    set fault [folder fault]
    foreach path {layout/tha_inbuf.tcl layout/common.tcl lib/bolsiz/sizes.tcl} {
        file mkdir [file join $fault source [file dirname $path]]
        file copy -force [file join $root $path] [file join $fault source $path]
    }
    exec patch -s -p1 -d [file join $fault source] < [file join $root tests faults guard_ring_deleted.patch]
    foreach cell {tha_sampler tha_outbuf tha_bias} {
        file copy -force [file join $work built $cell.gds] [file join $fault $cell.gds]
    }
    set drawn {}
    foreach generator [list [file join $fault source layout tha_inbuf.tcl] [file join $root layout tha.tcl]] {
        lappend drawn [lindex [magic $fault $generator BOLSIZ_SIZES=[file join $root sizes tha.tcl]] 0]
    }
    lassign [check $fault {tha_inbuf tha} [write [file join $fault list.txt] \
        "tha_inbuf\ntha rings=tha_inbuf,tha_sampler,tha_outbuf\n"]] status lines
    list $drawn $status $lines
} -result {{0 0} 1 {{FAIL tha_inbuf: no ring around the devices} {FAIL tha: no ring around tha_inbuf} {guard: 0 passed, 2 failed}}}

# blocks in rings of their own, judged with a list that names them
set nested_list [write [file join $cases nested.txt] [join [lmap top $tops {string cat $top " rings=${top}_a,${top}_b"}] \n]\n]
set nested [check $cases {} $nested_list]

test guard-4.1 {a top with every ring passes} -body {
    line top_good nested
} -result {PASS top_good}

test guard-4.2 {a block without its own ring fails} -body {
    line top_no_inner nested
} -result {FAIL top_no_inner: no ring around top_no_inner_b}

test guard-4.3 {blocks in their rings with no ring around the whole fail} -body {
    line top_no_outer nested
} -result {FAIL top_no_outer: no ring around the whole cell}

test guard-4.4 {a gap of one contact pitch in a block's ring fails} -body {
    line top_gap nested
} -result {FAIL top_gap: gap in the ring around top_gap_b}

test guard-4.5 {a block's ring tied only to its own VSS label fails} -body {
    line top_untied nested
} -result {FAIL top_untied: ring around top_untied_b not tied to VSS}

test guard-4.6 {1.05 um without a tap contact on a side of a block's ring fails} -body {
    line top_sparse nested
} -result {FAIL top_sparse: top_sparse_b ring: licon more than 1 um apart on the left side}

test guard-4.7 {0.95 um without a tap contact on a side of a block's ring passes} -body {
    line top_dense nested
} -result {PASS top_dense}

test guard-4.8 {the run counts the nested cases} -body {
    list [lindex $nested 0] [lindex $nested 1 end]
} -result {1 {guard: 2 passed, 5 failed}}

test guard-4.9 {a listed block that is not placed fails} -body {
    check $cases {} [write [file join $cases absent.txt] "top_good rings=top_good_a,top_good_b,top_good_c\n"]
} -result {1 {{FAIL top_good: no top_good_c placed} {guard: 0 passed, 1 failed}}}

test guard-4.10 {the same top judged as one ring passes, so the blocks' rings are what the list adds} -body {
    check $cases {top_no_inner}
} -result {0 {{PASS top_no_inner} {guard: 1 passed, 0 failed}}}

test guard-4.11 {a garbled ring list makes the run fail} -body {
    check $cases {} [write [file join $cases garbled_rings.txt] "top_good rings=top_good_a,\n"]
} -match glob -result {1 {{guard: line 1 of *garbled_rings.txt has a garbled ring list}}}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests inbuf_study]
file delete -force $work
file mkdir $work
source [file join $root benches study inbuf_variants.tcl]
source [file join $root benches study worst_corner.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc writer {netlist folder {spec ""}} {
    if {$spec eq ""} {
        set spec [file join $::root specs tha.tcl]
    }
    set status [catch {exec [info nameofexecutable] [file join $::root benches study inbuf_variants.tcl] $netlist $spec $folder 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc lines {text pattern} {
    regexp -all -inline -line $pattern $text
}

# device counts of the lines that match, summed
proc counted {text pattern} {
    set total 0
    foreach line [lines $text $pattern] {
        set count 1
        regexp { m=(\d+)} $line -> count
        incr total $count
    }
    return $total
}

set schematic [read_case inbuf_netlist.spice]
set extracted [read_case inbuf_extracted.spice]

# variants of the schematic netlist, built at half the equation's alpha

test inbuf-1.1 {every variant is written under its own name, with the netlist it came from} -body {
    set folder [file join $work out]
    lassign [writer [file join $cases inbuf_netlist.spice] $folder] status
    set names {}
    foreach path [lsort [glob -directory $folder *.spice]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set name [file rootname [file tail $path]]
        lappend names [expr {[regexp -line "^\\.subckt $name VDDA VSS INP INN OUTP OUTN COMPEN IBIAS( VLOAD)?\$" $text]
            && [regexp -line "^\\.ends $name\$" $text] && [regexp {^\* variant \S+ of tha_inbuf, from \S+inbuf_netlist\.spice} $text]}]
    }
    list $status [llength $names] [lsort -unique $names]
} -result {0 17 1}

test inbuf-1.2 {a quarter of the equation's alpha is half the built: 14 pair devices to 7, 17 tail units to 9, 4 switch fingers to 2, the rest kept} -body {
    set text [dict get [::inbuf::variants $schematic 0.5] inbuf_alpha_0p25]
    lmap pattern {{^XMA1 .*$} {^XMB2 .*$} {^XMTB1 .*$} {^XMS2 .*$} {^XMDA1 .*$} {^XMSD1 .*$} {^XMT1 .*$} {^XMPC1 .*$}} {counted $text $pattern}
} -result {7 7 9 2 14 4 79 1}

test inbuf-1.3 {three quarters and one and a half: 25.5 tail units round to 26, and three times the built is 42, 51 and 12} -body {
    set variants [::inbuf::variants $schematic 0.5]
    concat [lmap pattern {{^XMA2 .*$} {^XMTB2 .*$} {^XMS1 .*$}} {counted [dict get $variants inbuf_alpha_0p75] $pattern}] \
        [lmap pattern {{^XMA2 .*$} {^XMTB2 .*$} {^XMS1 .*$}} {counted [dict get $variants inbuf_alpha_1p5] $pattern}]
} -result {21 26 6 42 51 12}

test inbuf-1.4 {every scaled variant draws the change of the branch current back through sources on both outputs} -body {
    set variants [::inbuf::variants $schematic 0.5]
    list [lines [dict get $variants inbuf_alpha_1] {^Ilevel.*$}] [lines [dict get $variants inbuf_alpha_0p5] {^Ilevel_p.*$}]
} -result {{{Ilevel_n OUTN VSS {level_1}} {Ilevel_p OUTP VSS {level_1}}} {{Ilevel_p OUTP VSS {level_0p5}}}}

test inbuf-1.5 {3.5 devices round to 4 and 3.4986 to 3, and a scale that rounds to none keeps one} -body {
    set cell [::inbuf::parse $schematic]
    lmap scale {0.25 0.2499 0.2499 0.01} pattern {{^XMA1 .*$} {^XMA1 .*$} {^XMS1 .*$} {^XMB1 .*$}} {
        counted [::inbuf::text [::inbuf::scale_branches $cell $scale] small] $pattern
    }
} -result {4 3 1 1}

test inbuf-1.6 {probes sit between each branch drain and its output and between each tail and its source node} -body {
    set text [dict get [::inbuf::variants $schematic 0.5] inbuf_probed]
    list [lines $text {^XM(?:A1|B2|T1) \S+ \S+ \S+}] [lines $text {^Vprobe.*$}]
} -result {{{XMT1 probe_t1 IBIAS VSS} {XMA1 C1 GA1 probe_a1} {XMB2 C2 GB2 probe_b2}} {{Vprobe_a1 OUTN probe_a1 0} {Vprobe_b1 OUTP probe_b1 0} {Vprobe_a2 OUTP probe_a2 0} {Vprobe_b2 OUTN probe_b2 0} {Vprobe_t1 S1 probe_t1 0} {Vprobe_t2 S2 probe_t2 0} {Vprobe_r1 S1 probe_r1 0}}}

test inbuf-1.7 {ideal resistors replace every strip of R1 and R2 and leave the dummy and the bias resistors} -body {
    set text [dict get [::inbuf::variants $schematic 0.5] inbuf_ideal_resistors]
    set ideal [lines $text {^Rideal.*$}]
    list [llength $ideal] [lindex $ideal 0] [llength [lines $text {^RidealR1A\[\d\] X probe_r1 }]] [llength [lines $text {^RidealR2B\[\d\] OUTP VDDA }]] \
        [llength [lines $text {^XR(?:X|BA1|BB2) }]]
} -result {32 {RidealR1A[7] X probe_r1 {(rbase + rlength*22.9)/1}} 8 8 3}

test inbuf-1.8 {ideal tails with their capacitance, every load strip on VLOAD} -body {
    set variants [::inbuf::variants $schematic 0.5]
    set tails [dict get $variants inbuf_ideal_tails_cap]
    set high [dict get $variants inbuf_high_load]
    list [llength [lines $tails {^XMT[12] }]] [lines $tails {^[IC]tail1.*$}] [llength [lines $high {^XR2[AB]\[\d\] OUT[NP] VLOAD }]] \
        [llength [lines $high {^XR2.* VDDA }]] [lines $high {^\.subckt.*$}]
} -result {0 {{Itail1 S1 VSS {itail}} {Ctail1 S1 VSS {ctail}}} 16 0 {{.subckt inbuf_high_load VDDA VSS INP INN OUTP OUTN COMPEN IBIAS VLOAD}}}

test inbuf-1.9 {ideal branches hold the pair drains and put linear transconductors on the outputs} -body {
    set text [dict get [::inbuf::variants $schematic 0.5] inbuf_ideal_branches]
    list [lines $text {^XMB1 \S+ \S+ \S+}] [lines $text {^[VGI](?:hold|ideal)_b1 .*$}]
} -result {{{XMB1 C1 GB1 hold_b1}} {{Vhold_b1 hold_b1 VSS {vhold}} {Gideal_b1 OUTP VSS GB1 GA1 {gbranch/2}} {Iideal_b1 OUTP VSS {ibranch}}}}

test inbuf-1.10 {cascodes hold the drains of M1 and M2 and copy their currents} -body {
    set text [dict get [::inbuf::variants $schematic 0.5] inbuf_cascodes]
    list [lines $text {^XM[12] \S+}] [lines $text {^[VF]cascode_1 .*$}]
} -result {{{XM1 cascode_1} {XM2 cascode_2}} {{Vcascode_1 cascode_1 VSS {vhold}} {Fcascode_1 OUTN VSS Vcascode_1 -1}}}

test inbuf-1.11 {no dummies drops the four dummy devices and nothing else, the pull-ups of their sources stay} -body {
    set variants [::inbuf::variants $schematic 0.5]
    set full [dict get $variants inbuf_probed]
    set bare [dict get $variants inbuf_no_dummies]
    list [llength [lines $bare {^XMD}]] [expr {[llength [lines $full {^X}]] - [llength [lines $bare {^X}]]}] [lines $bare {^XMPD[12] \S+}]
} -result {0 4 {{XMPD1 D1} {XMPD2 D2}}}

test inbuf-1.12 {the four pull-ups are the same in every variant} -body {
    set built [lines $schematic {^XMP[CD][12] .*$}]
    set same {}
    dict for {name text} [::inbuf::variants $schematic 0.5] {
        lappend same [expr {[lines $text {^XMP[CD][12] .*$}] eq $built}]
    }
    list [llength $built] [lsort -unique $same]
} -result {4 1}

test inbuf-1.13 {a p-channel device on the nets of a switch or a branch device is neither scaled nor probed} -body {
    set text [string map {"XMPC1 C1 COMPEN VDDA VDDA" "XMPC1 C1 COMPEN T1 VDDA" "XMPC2 C2 COMPEN VDDA VDDA" "XMPC2 OUTP GA2 C2 VDDA"} $schematic]
    set variants [::inbuf::variants $text 0.5]
    list [lmap pattern {{^XMS1 .*$} {^XMPC1 .*$} {^XMA2 .*$} {^XMPC2 .*$}} {counted [dict get $variants inbuf_alpha_1] $pattern}] \
        [lines [dict get $variants inbuf_probed] {^XMPC2 \S+ \S+ \S+}]
} -result {{8 1 28 1} {{XMPC2 C2 GA2 OUTP}}}

test inbuf-1.14 {the factors are taken over the built share: at a share of 1 a quarter is 4, 4 and 1, at a quarter it is the built 14, 17 and 4} -body {
    lmap share {1 0.25} {
        set text [dict get [::inbuf::variants $schematic $share] inbuf_alpha_0p25]
        lmap pattern {{^XMA1 .*$} {^XMTB1 .*$} {^XMS1 .*$}} {counted $text $pattern}
    }
} -result {{4 4 1} {14 17 4}}

test inbuf-1.15 {the writer takes the share from the specification} -body {
    set folder [file join $work share]
    set spec [write half_share.tcl "base specs/tha.tcl\ndesign \{branch \{model nfet_01v8_lvt l 0.5 finger 4 gmid 18 alpha_share 0.25\}\}\n"]
    lassign [writer [file join $cases inbuf_netlist.spice] $folder $spec] status
    set channel [open [file join $folder inbuf_alpha_0p25.spice] r]
    set text [read $channel]
    close $channel
    list $status [counted $text {^XMA1 .*$}] [::inbuf::share [file join $root specs tha.tcl]]
} -result {0 14 0.5}

# variants of an extracted netlist: one line a finger, drain and source in
# either order, end fingers with their own areas

test inbuf-2.1 {extracted lines: half the built pair keeps the share of the end fingers, 6 and 1, with 9 tail units and 2 switch fingers} -body {
    set text [dict get [::inbuf::variants $extracted 0.5] inbuf_alpha_0p25]
    list [lmap line [lines $text {^X\d+ \S+ ga1 .*$}] {regexp -inline {m=\d+$} $line}] [counted $text {^X\d+ (?:t1 IBIAS VSS|VSS IBIAS t1) .*$}] \
        [counted $text {^X\d+ (?:t1 COMPEN c1|c1 COMPEN t1) .*$}] [counted $text {^X\d+ \S+ \S+ VDDA VDDA .*pfet.*$}]
} -result {{m=6 m=1} 9 2 5}

test inbuf-2.2 {extracted lines: twice the built is 24 and 4 pair fingers and 34 tail units} -body {
    set text [dict get [::inbuf::variants $extracted 0.5] inbuf_alpha_1]
    list [lmap line [lines $text {^X\d+ \S+ ga1 .*$}] {regexp -inline {m=\d+$} $line}] [counted $text {^X\d+ (?:t1 IBIAS VSS|VSS IBIAS t1) .*$}]
} -result {{m=24 m=4} 34}

test inbuf-2.3 {extracted lines: probes find the tail by its nets whichever end is the drain} -body {
    set text [dict get [::inbuf::variants $extracted 0.5] inbuf_probed]
    list [lines $text {^X(?:2|59) \S+ \S+ \S+}] [counted $text {^X\d+ probe_t1 IBIAS VSS .*$}] [lines $text {^X19 \S+ \S+ \S+}]
} -result {{{X2 probe_t1 IBIAS VSS} {X59 probe_t1 IBIAS VSS}} 79 {{X19 c1 ga1 probe_a1}}}

test inbuf-2.4 {extracted lines: continuation lines are joined and the wiring capacitance is kept} -body {
    set text [string map {"X31 compenb COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29" "X31 compenb COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8\n+ ad=0.29"} $extracted]
    set text [dict get [::inbuf::variants $text 0.5] inbuf_probed]
    list [lines $text {^X31 .*$}] [llength [lines $text {^Cw}]]
} -result {{{X31 compenb COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15}} 35}

test inbuf-2.5 {fingers merge across drain and source with their areas swapped, and unequal fingers stay apart} -body {
    lines [dict get [::inbuf::variants $extracted 0.5] inbuf_probed] {^X\d+ \S+ ga1 .*$}
} -result {{X19 c1 ga1 probe_a1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5 m=12} {X205 c1 ga1 probe_a1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5 m=2}}

# what must fail

test inbuf-3.1 {a missing netlist fails} -body {
    writer [file join $work no_such_netlist.spice] [file join $work bad]
} -result [list 1 "inbuf variants: cannot read [file join $work no_such_netlist.spice]"]

test inbuf-3.2 {a netlist without the cell fails} -body {
    writer [write other.spice ".subckt other A B\nR1 A B 1k\n.ends\n"] [file join $work bad]
} -result {1 {inbuf variants: the netlist holds no subcircuit tha_inbuf}}

test inbuf-3.3 {a netlist cut short fails} -body {
    set text [string range $schematic 0 [string first "XMA2 " $schematic]-1]
    writer [write cut.spice $text] [file join $work bad]
} -result {1 {inbuf variants: the subcircuit tha_inbuf has no .ends}}

test inbuf-3.4 {a garbled device line fails} -body {
    set text [string map {"XMB1 OUTP GB1 C1 VSS sky130_fd_pr__nfet_01v8_lvt" "XMB1 OUTP GB1 C1 VSS nfet"} $schematic]
    lindex [writer [write garbled.spice $text] [file join $work bad]] 1
} -result {inbuf variants: device line without a model of the kit: XMB1 OUTP GB1 C1 VSS nfet L=0.5 W=4 nf=1 m=14}

test inbuf-3.5 {a garbled parameter fails} -body {
    set text [string map {"XMS1 C1 COMPEN T1 VSS sky130_fd_pr__nfet_01v8 L=0.15" "XMS1 C1 COMPEN T1 VSS sky130_fd_pr__nfet_01v8 L=0.15 )"} $schematic]
    lindex [writer [write parameter.spice $text] [file join $work bad]] 1
} -match glob -result {inbuf variants: device line with a garbled parameter ')': XMS1*}

test inbuf-3.6 {a netlist without a labelled net fails} -body {
    set text [string map {gb2 gx2} $extracted]
    lindex [writer [write unlabelled.spice $text] [file join $work bad]] 1
} -result {inbuf variants: the netlist has no net GB2}

test inbuf-3.7 {a netlist whose branch pair is missing fails} -body {
    set text [regsub -all -line {^X\d+ \S+ ga1 .*$} $extracted ""]
    lindex [writer [write no_pair.spice $text] [file join $work bad]] 1
} -result {inbuf variants: no nfet with gate GA1 between OUTN and C1}

test inbuf-3.8 {a switch drawn as a p-channel device is not found} -body {
    set text [regsub -all -line {^(X\d+ (?:c1 COMPEN t1|t1 COMPEN c1) VSS sky130_fd_pr__)nfet} $extracted {\1pfet}]
    lindex [writer [write p_switch.spice $text] [file join $work bad]] 1
} -result {inbuf variants: no nfet with gate COMPEN between C1 and T1}

test inbuf-3.9 {a device count that is not a number fails} -body {
    set text [string map {"nf=1 m=17" "nf=1 m=many"} $schematic]
    lindex [writer [write count.spice $text] [file join $work bad]] 1
} -match glob -result {inbuf variants: device XMTB* has a device count of 'many'}

test inbuf-3.10 {a degeneration not on S1 fails} -body {
    set text [string map {" x s1 VSS " " x y VSS "} $extracted]
    lindex [writer [write no_degeneration.spice $text] [file join $work bad]] 1
} -result {inbuf variants: no degeneration resistor on S1}

test inbuf-3.11 {a missing specification fails} -body {
    writer [file join $cases inbuf_netlist.spice] [file join $work bad] [file join $work no_spec.tcl]
} -result [list 1 "inbuf variants: spec: cannot read [file join $work no_spec.tcl]"]

test inbuf-3.12 {a specification without the built share fails} -body {
    set spec [write no_share.tcl "design \{pair \{model nfet_01v8_lvt\}\}\n"]
    writer [file join $cases inbuf_netlist.spice] [file join $work bad] $spec
} -result [list 1 "inbuf variants: [file join $work no_share.tcl]: spec: missing entry design branch"]

test inbuf-3.13 {a share of zero or a word fails} -body {
    list [catch {::inbuf::variants $schematic 0} zero] $zero [catch {::inbuf::variants $schematic half} word] $word
} -result {1 {inbuf variants: the built share of alpha must be a positive number, not '0'} 1 {inbuf variants: the built share of alpha must be a positive number, not 'half'}}

# worst corner

set table "figure\ttt\tss_hot\tff_cold\ncommon_mode\[0\]\t0.95\t0.95\t0.95\non_sfdr_db\[0\]\t55.5\t48.6\t62.5\non_sfdr_db\[1\]\t51.5\t45.8\t54.5\noff_sfdr_db\[0\]\t56.0\t40.0\t51.9\n"

test inbuf-4.1 {the lowest over both rows, worst corner in the middle column} -body {
    ::worst::pick $table on_sfdr_db min
} -result ss_hot

test inbuf-4.2 {the same values with the corners in the other order} -body {
    ::worst::pick "figure\tff_cold\tss_hot\ttt\non_sfdr_db\[0\]\t62.5\t48.6\t55.5\non_sfdr_db\[1\]\t54.5\t45.8\t51.5\n" on_sfdr_db min
} -result ss_hot

test inbuf-4.3 {the worst in the first row beats the second, and the other way round} -body {
    list [::worst::pick "figure\ttt\tss_hot\nsfdr\[0\]\t40\t50\nsfdr\[1\]\t45\t41\n" sfdr min] \
        [::worst::pick "figure\ttt\tss_hot\nsfdr\[0\]\t45\t41\nsfdr\[1\]\t40\t50\n" sfdr min]
} -result {tt tt}

test inbuf-4.4 {a value just below the worst moves the pick} -body {
    list [::worst::pick "figure\ttt\tss_hot\nsfdr\t45.8\t45.81\n" sfdr min] [::worst::pick "figure\ttt\tss_hot\nsfdr\t45.82\t45.81\n" sfdr min]
} -result {tt ss_hot}

test inbuf-4.5 {max picks the highest, in both orders} -body {
    list [::worst::pick "figure\ttt\tss_hot\nhd3\t-55\t-46\n" hd3 max] [::worst::pick "figure\tss_hot\ttt\nhd3\t-46\t-55\n" hd3 max]
} -result {ss_hot ss_hot}

test inbuf-4.6 {a figure not in the table fails} -body {
    ::worst::pick $table hd3_db min
} -returnCodes error -result {worst corner: the table has no figure hd3_db}

test inbuf-4.7 {a missing value fails} -body {
    ::worst::pick "figure\ttt\tss_hot\nsfdr\t45\t-\n" sfdr min
} -returnCodes error -result {worst corner: row sfdr has '-' at ss_hot}

test inbuf-4.8 {a table without its header fails} -body {
    ::worst::pick "sfdr\t45\t46\n" sfdr min
} -returnCodes error -result {worst corner: the table has no header of figure and corners}

test inbuf-4.9 {a short row fails} -body {
    ::worst::pick "figure\ttt\tss_hot\nsfdr\t45\n" sfdr min
} -returnCodes error -result {worst corner: row sfdr has 1 values for 2 corners}

test inbuf-4.10 {a missing table fails from the command line} -body {
    set status [catch {exec [info nameofexecutable] [file join $root benches study worst_corner.tcl] [file join $work no_table.txt] sfdr 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result [list 1 "worst corner: cannot read [file join $work no_table.txt]"]

test inbuf-4.11 {a sense other than min or max fails} -body {
    ::worst::pick $table on_sfdr_db lowest
} -returnCodes error -result {worst corner: the sense must be min or max, not lowest}

# the plot; inbuf_alpha_table.txt is build/study/inbuf_alpha/inbuf_alpha.txt
# of make study-inbuf on commit 1626b50, schematic, five corners

proc plot {table image} {
    set status [catch {exec python3 [file join $::root benches study alpha_plot.py] $table $image 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

test inbuf-5.1 {one line a corner and common mode, with the equation's alpha and the built alpha marked} -body {
    set image [file join $work alpha.svg]
    file delete $image
    lassign [plot [file join $cases inbuf_alpha_table.txt] $image] status
    set channel [open $image r]
    set text [read $channel]
    close $channel
    list $status [regexp -all {<polyline } $text] [regexp -all {<circle } $text] [regexp -all {stroke-dasharray="4 3"} $text] \
        [regexp -all {stroke-dasharray="1 3"} $text] [regexp {>ss_cold, 1.05 V<} $text]
} -result {0 10 60 1 1 1}

test inbuf-5.2 {a missing table fails} -body {
    plot [file join $work no_table.txt] [file join $work none.svg]
} -match glob -result {1 {alpha plot: *No such file*}}

test inbuf-5.3 {a garbled table fails and writes no image} -body {
    set image [file join $work garbled.svg]
    file delete $image
    set result [plot [write garbled.txt "figure\ttt\nsfdr_db\[0\]\tabc\n"] $image]
    list {*}$result [file exists $image]
} -result {1 {alpha plot: row sfdr_db[0] has 'abc' at tt} 0}

test inbuf-5.4 {a table without the equation's point fails} -body {
    set text [read_case inbuf_alpha_table.txt]
    set text [regsub -all -line {^(factor\[(?:4|10)\]\t)1\t} $text "\\11.01\t"]
    plot [write unbuilt.txt $text] [file join $work unbuilt.svg]
} -result {1 {alpha plot: no point at factor 1 for tt at 0.95 V}}

test inbuf-5.5 {a table without alpha fails} -body {
    set text [regsub -all -line {^alpha_ms\[\d+\].*\n} [read_case inbuf_alpha_table.txt] ""]
    plot [write no_alpha.txt $text] [file join $work no_alpha.svg]
} -result {1 {alpha plot: the table has no figure alpha_ms at tt}}

test inbuf-5.6 {a table without the built alpha, or with one value for two common modes, fails} -body {
    set table [read_case inbuf_alpha_table.txt]
    list [plot [write no_built.txt [regsub -all -line {^built_alpha_ms\[\d+\].*\n} $table ""]] [file join $work no_built.svg]] \
        [plot [write one_built.txt [regsub -all -line {^built_alpha_ms\[1\].*\n} $table ""]] [file join $work one_built.svg]]
} -result {{1 {alpha plot: the table has no figure built_alpha_ms at tt}} {1 {alpha plot: built_alpha_ms has 1 values for 2 common modes at tt}}}

cleanupTests

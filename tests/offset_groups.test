package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set study [file join $root benches study]

# one expression of benches/study/offset_groups.py, printed
proc groups {expression} {
    set script "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport offset_groups as g\ntry:\n    print($expression)\nexcept g.StudyError as error:\n    print('StudyError:', error)"
    exec python3 -c $script $::study
}

test groups-1.1 {transistors of the extracted tha fall in their groups} -body {
    list [groups {g.group("X15 VDDA xsampler_gn hn VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9")}] \
        [groups {g.group("X16 hn xsampler_gp hn VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9")}] \
        [groups {g.group("X17 OUTP hp VDDA VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5")}] \
        [groups {g.group("X18 xsampler_xsp ib_sampler VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1")}] \
        [groups {g.group("X19 VSS ib_sampler xsampler_xhn VSS sky130_fd_pr__nfet_01v8 w=4 l=1")}] \
        [groups {g.group("X20 OUTN ib_outbuf VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1")}] \
        [groups {g.group("X21 bp PHIT xsampler_gp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15")}]
} -result {sampler_follower replica output_follower track_sink hold_sink output_sink track_switch}

test groups-1.2 {a trim copy, an input pair device and a capacitor are in no group} -body {
    list [groups {g.group("X342 VSS OFFP OUTP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1")}] \
        [groups {g.group("X4 xinbuf_s1 INP bn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35")}] \
        [groups {g.group("X6 xinbuf_gb2 xinbuf_s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11")}]
} -result {None None None}

test groups-1.3 {a variant silences its group alone and moves every transistor to a loud copy} -body {
    groups {g.variant("X1 OUTP hp VDDA VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5\nX2 VDDA xsampler_gp hp VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9\n", "output_follower").split("\n")}
} -result {['X1 OUTP hp VDDA VSS sky130_fd_pr__nfet_03v3_nvt_loud w=4 l=0.5 loud=0', 'X2 VDDA xsampler_gp hp VSS sky130_fd_pr__nfet_03v3_nvt_loud w=4 l=0.9', '']}

test groups-2.1 {a deck without the kit's transistor models fails} -body {
    groups {g.loud_models(".include cells.spice\n")}
} -result {StudyError: the sample's deck includes no models_fet.spice}

test groups-2.2 {a deck without its cells fails} -body {
    groups {g.deck_text("title\n.control\n.endc\n")}
} -result {StudyError: the sample's deck does not include cells.spice once}

test groups-2.3 {a deck without a control block fails} -body {
    groups {g.deck_text("title\n.include cells.spice\n.end\n")}
} -result {StudyError: the sample's deck has no control block}

test groups-2.4 {a missing, doubled or garbled figure of the bench's log fails} -body {
    list [groups {g.figure("gain = 0.52\n", "offset_mv", "log")}] \
        [groups {g.figure("gain = 0.52\ngain = 0.52\n", "gain", "log")}] \
        [groups {g.figure("gain = 0.5x2\n", "gain", "log")}] \
        [groups {g.figure("gain = 5.2e-01\n", "gain", "log")}]
} -result {{StudyError: log holds 0 lines of offset_mv, not one} {StudyError: log holds 2 lines of gain, not one} {StudyError: log has gain = 0.5x2} 0.52}

cleanupTests

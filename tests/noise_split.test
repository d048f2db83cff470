package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases noise_split]

proc run_split {script} {
    set command [list python3 -c "import sys; sys.path.insert(0, 'benches/study'); import noise_split as s\n$script"]
    set here [pwd]
    cd $::root
    try {
        if {[catch {exec {*}$command 2>@1} output]} {
            regsub {\nchild process exited abnormally$} $output {} output
            return -code error $output
        }
    } finally {
        cd $here
    }
    return $output
}

test noise-split-1.1 {a device's entry is its own, its noise sources and the input-referred total are not} -body {
    run_split "total, found = s.devices('$cases/summary.txt')
print(total, sorted(found))"
} -result {5e-05 ['xdut.x7', 'xdut.x9', 'xdut.xinbuf.xmt1', 'xdut.xinbuf.xr2a[0]', 'xdut.xsampler.xmsp']}

test noise-split-1.2 {a resistor sums its body and heads in power} -body {
    run_split "total, found = s.devices('$cases/summary.txt')
print(round(found\['xdut.xinbuf.xr2a\[0\]'\] ** 0.5 * 1e6, 6))"
} -result 5.0

test noise-split-1.3 {blocks from instance paths and from the nets of extracted devices} -body {
    run_split "total, found = s.devices('$cases/summary.txt')
grouped = s.blocks(found, '$cases/cells.spice')
print(' '.join(f'{name}={round(grouped\[name\] ** 0.5 * 1e6, 3)}' for name in sorted(grouped)))"
} -result {xinbuf=40.311 xoutbuf=12.0 xsampler=30.414}

test noise-split-2.1 {a missing summary fails} -body {
    run_split "s.devices('$cases/nothing.txt')"
} -returnCodes error -match glob -result {*no summary*nothing.txt*}

test noise-split-2.2 {a file without a noise summary fails} -body {
    run_split "s.devices('$cases/cells.spice')"
} -returnCodes error -match glob -result {*holds no noise summary*}

test noise-split-2.3 {a run folder without held levels fails} -body {
    run_split "s.read_held('$cases')"
} -returnCodes error -match glob -result {*no figures file*}

cleanupTests

trim shift of the output buffer: clocked and held against the clock stopped in track, and the output follower's operating point for the hand figure

.include $ROOT/build/netlist/tha.spice
.param ibias=20u cm=1.0 compen=1.2 cload=200f itrim=20u
.param tclk=5n edge=50p gap=100p

* the clocked shift settles with a time constant of about one period after
* the operating point, so the held output is read after 14 periods
.param periods=14
.csparam last={periods*tclk+gap} before={(periods-1)*tclk+gap} stop={periods*tclk+2*gap}
.csparam itrim_a={itrim}
.param trim_p=0 clocked=1

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {compen}
VINP inp 0 {cm}
VINN inn 0 {cm}
VOFS offsup 0 1.8
IOFP offsup offp {trim_p}

VPHIT phit 0 dc {vddh*(1-clocked)} pulse({vddh*(1-clocked)} {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHITB phitb 0 dc {vddh*clocked} pulse({vddh*clocked} 0 {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHIH phih 0 dc 0 pulse(0 {vddh*clocked} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

XDUT vdda vss inp inn outp outn phit phitb phih compen ibias offp offn tha

CLP outp 0 {cload}
CLN outn 0 {cload}

.save v(outp) v(outn)
.save @m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[gm]
.save @m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[gmbs]
.save @m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[gds]
.save @m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[id]
.save @m.xdut.xoutbuf.xmtp.msky130_fd_pr__nfet_01v8[id]

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
set num_threads=1

* clocked, without and with 20 uA into OFFP
alterparam trim_p=0
reset
tran 10p $&stop 0 50p
let output = v(outp)-v(outn)
meas tran clocked_none find output at=$&last
meas tran clocked_none_before find output at=$&before
set clocked_plot = $curplot

alterparam trim_p=$&itrim_a
reset
tran 10p $&stop 0 50p
let output = v(outp)-v(outn)
meas tran clocked_trimmed find output at=$&last
meas tran clocked_trimmed_before find output at=$&before
let clocked_shift_mv = 1000*({$clocked_plot}.clocked_none - clocked_trimmed)
let clocked_move_uv = 1e6*abs(clocked_trimmed - clocked_trimmed_before)
let clocked_none_move_uv = 1e6*abs({$clocked_plot}.clocked_none - {$clocked_plot}.clocked_none_before)
set shift_plot = $curplot

* stopped in track
alterparam clocked=0
alterparam trim_p=0
reset
op
let track_none = v(outp)-v(outn)
let gm_ms = 1000*@m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[gm]
let gmbs_ms = 1000*@m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let gds_ms = 1000*@m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[gds]
let follower_ua = 1e6*@m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[id]
set none_plot = $curplot

alterparam trim_p=$&itrim_a
reset
op
let track_shift_mv = 1000*({$none_plot}.track_none - (v(outp)-v(outn)))
let copy_ua = 1e6*@m.xdut.xoutbuf.xmtp.msky130_fd_pr__nfet_01v8[id]
let trimmed_gm_ms = 1000*@m.xdut.xoutbuf.xmfp.msky130_fd_pr__nfet_03v3_nvt[gm]
let clocked_shift_mv = {$shift_plot}.clocked_shift_mv
let ratio = clocked_shift_mv/track_shift_mv
let clocked_move_uv = {$shift_plot}.clocked_move_uv
let clocked_none_move_uv = {$shift_plot}.clocked_none_move_uv
let gm_ms = {$none_plot}.gm_ms
let gmbs_ms = {$none_plot}.gmbs_ms
let gds_ms = {$none_plot}.gds_ms
let follower_ua = {$none_plot}.follower_ua
print clocked_shift_mv track_shift_mv ratio clocked_move_uv clocked_none_move_uv
print gm_ms gmbs_ms gds_ms follower_ua copy_ua trimmed_gm_ms
.endc

.end

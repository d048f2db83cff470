tha_inbuf testbench: distortion, gain, level and headroom with and without the compensation branches

* size-derived values, kept equal to sizes/tha.tcl by tests/benches.test
.param ibias=20u amp=0.1 hold=120u
.param pairw=5 pairl=0.35 tailw=4 taill=1

.param fin=96.875e6 tclk=5n gap=100p edge=50p

* the pull-ups hold the idle pair, and the coupling nodes carry a start-up
* drift under a millivolt that the window check of the post script bounds
.param settle=24 periods=96
.csparam start={settle*tclk} stop={(settle+periods)*tclk}

* run controls, changed by alterparam between the runs below
.param cm=0.95 compen=1.2

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {compen}
VINP inp 0 dc {cm} sin({cm} {amp} {fin} 0 0 0)
VINN inn 0 dc {cm} sin({cm} {-amp} {fin} 0 0 0)

XDUT vdda vss inp inn outp outn compen ibias tha_inbuf

* sampler load, C_G of the sizing report (126 fF at tt, with half the S_G
* channel) plus the other half of the channel (17 fF) and the wire
CLP outp 0 150f
CLN outn 0 150f

* hold sink of the sampler while PHIH would be high
IHP outp 0 dc 0 pulse(0 {hold} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
IHN outn 0 dc 0 pulse(0 {hold} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

* track phase of the sampler, whose falling edges are the sampling instants
VPHIT phit 0 dc 0 pulse(0 {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

* an extracted cell renumbers its devices, so Vdsat of M1, M2 and the tail
* sinks is read from copies driven with the DUT's node voltages
EP1D p1d 0 outn 0 1
EP1G p1g 0 inp 0 1
EP1S p1s 0 xdut.s1 0 1
XP1 p1d p1g p1s 0 sky130_fd_pr__nfet_01v8_lvt l={pairl} w={pairw} nf=1 m=1
EP2D p2d 0 outp 0 1
EP2G p2g 0 inn 0 1
EP2S p2s 0 xdut.s2 0 1
XP2 p2d p2g p2s 0 sky130_fd_pr__nfet_01v8_lvt l={pairl} w={pairw} nf=1 m=1
ET1D t1d 0 xdut.s1 0 1
ET2D t2d 0 xdut.s2 0 1
ETG tg 0 ibias 0 1
XT1 t1d tg 0 0 sky130_fd_pr__nfet_01v8 l={taill} w={tailw} nf=1 m=1
XT2 t2d tg 0 0 sky130_fd_pr__nfet_01v8 l={taill} w={tailw} nf=1 m=1

.save v(phit) v(inp) v(inn) v(outp) v(outn) v(xdut.s1) v(xdut.s2)
.save @m.xp1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xp2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xt2.msky130_fd_pr__nfet_01v8[vdsat]

.options reltol=1e-4 vntol=1e-8 abstol=1e-13 method=gear klu

.control
* ngspice runs a second BSIM4 thread unless told, and each reset below takes this
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* compensation on, then off, at each input common mode
foreach volts 1.2 0
  set state = off
  if $volts > 0
    set state = on
  end
  alterparam compen=$volts
  foreach cm 0.95 1.05
    alterparam cm=$cm
    reset
    tran 10p $&stop $&start 200p
    let m1p = v(outn)-v(xdut.s1)-@m.xp1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let m1n = v(outp)-v(xdut.s2)-@m.xp2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let tailp = v(xdut.s1)-@m.xt1.msky130_fd_pr__nfet_01v8[vdsat]
    let tailn = v(xdut.s2)-@m.xt2.msky130_fd_pr__nfet_01v8[vdsat]
    wrdata inbuf_{$state}_{$cm}.txt v(phit) v(inp) v(inn) v(outp) v(outn) m1p m1n tailp tailn
    destroy all
  end
end
.endc

.end

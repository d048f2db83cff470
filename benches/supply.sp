tha testbench: average current drawn from VDDA with the clock and a full-scale input running

.param ibias=20u amp=0.1 cm=1.0 compen=1.2 cload=200f
.param fin=96.875e6 tclk=5n edge=50p gap=100p

* whole clock periods of settling, then of the average
.param settle=8 periods=4
.csparam start={settle*tclk} stop={(settle+periods)*tclk}

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {compen}
VINP inp 0 dc {cm} sin({cm} {amp} {fin} 0 0 0)
VINN inn 0 dc {cm} sin({cm} {-amp} {fin} 0 0 0)

* 1.8 V phases as in the sampler bench, each period starting at a track edge
VPHIT phit 0 dc 0 pulse(0 {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHITB phitb 0 dc {vddh} pulse({vddh} 0 {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHIH phih 0 dc 0 pulse(0 {vddh} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

XDUT vdda vss inp inn outp outn phit phitb phih compen ibias offp offn tha

CLP outp 0 {cload}
CLN outn 0 {cload}

.options reltol=1e-4 vntol=1e-8 abstol=1e-13 method=gear klu

.control
set num_threads=1
tran 10p $&stop 0 100p
let drawn = -i(vdda)
meas tran idda_a avg drawn from=$&start to=$&stop
let idda_ma = 1000*idda_a
print idda_ma
.endc

.end

tha testbench: hold feedthrough from the input to the output buffer after a real sampling edge

.param ibias=20u amp=0.1 compen=1.2 cload=200f

* the figure moves by under 0.05 dB between 0.95 and 1.05 V of input common
* mode at every corner (schematic of commit ccf8aaa), so one run at 1.0 V serves
.param cm=1.0
.param fin=96.875e6 edge=50p gap=100p

* track until the sampling edge, then hold to the end of the run
.param fall=27n stop=51n
.csparam stop={stop}

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {compen}
VINP inp 0 dc {cm} sin({cm} {amp} {fin} 0 0 0)
VINN inn 0 dc {cm} sin({cm} {-amp} {fin} 0 0 0)

* track from the operating point, one falling edge, and hold a gap later
VPHIT phit 0 pulse({vddh} 0 {fall} {edge} {edge} 1 2)
VPHITB phitb 0 pulse(0 {vddh} {fall} {edge} {edge} 1 2)
VPHIH phih 0 pulse(0 {vddh} {fall+gap} {edge} {edge} 1 2)

XDUT vdda vss inp inn outp outn phit phitb phih compen ibias offp offn tha

CLP outp 0 {cload}
CLN outn 0 {cload}

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p $&stop 0 50p
linearize v(outp) v(outn) v(phit) v(inp) v(inn)
wrdata feedthrough.txt v(outp) v(outn) v(phit) v(inp) v(inn)
.endc

.end

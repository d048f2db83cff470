tha testbench: offset trim range of the output buffer, referred to the input by the gain to the held output

.param ibias=20u cm=1.0 compen=1.2 cload=200f
.param tclk=5n edge=50p gap=100p

* gain runs: held output read as PHIT begins to rise at the end of the last
* two hold phases, as in the offset bench
.param periods=6
.csparam last={periods*tclk+gap} before={(periods-1)*tclk+gap} stop={periods*tclk+2*gap}

* differential input of the gain run (V) and current into a trim pin (A)
.param step=0.1 itrim=20u
.csparam step_v={step} itrim_a={itrim}

* largest change of a trim figure between the last two hold phases (mV),
* and the least gain that counts as an output that follows its input
.csparam settled=0.01 least_gain=0.1

* run controls, changed by alterparam between the runs below; with
* clocked=0 the clock stops in track (PHIT high, PHITB and PHIH low)
.param shift=0 trim_p=0 trim_n=0 clocked=1

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {compen}
VINP inp 0 {cm+shift/2}
VINN inn 0 {cm-shift/2}

* trim currents from their own 1.8 V source; at 0 A a pin is open
VOFS offsup 0 1.8
IOFP offsup offp {trim_p}
IOFN offsup offn {trim_n}

VPHIT phit 0 dc {vddh*(1-clocked)} pulse({vddh*(1-clocked)} {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHITB phitb 0 dc {vddh*clocked} pulse({vddh*clocked} 0 {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHIH phih 0 dc 0 pulse(0 {vddh*clocked} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

XDUT vdda vss inp inn outp outn phit phitb phih compen ibias offp offn tha

CLP outp 0 {cload}
CLN outn 0 {cload}

.save v(outp) v(outn) v(xdut.hp) v(xdut.hn)

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear klu

.control
set num_threads=1

* every input level is set before the operating point, because the
* coupling nodes of the compensation branches take microseconds to follow
* a step
alterparam shift=0
reset
tran 10p $&stop 0 50p
let output = v(outp)-v(outn)
let hold = v(xdut.hp)-v(xdut.hn)
meas tran none_before find output at=$&before
meas tran none find output at=$&last
meas tran none_hold find hold at=$&last
set none_plot = $curplot

alterparam shift=$&step_v
reset
tran 10p $&stop 0 50p
let output = v(outp)-v(outn)
let hold = v(xdut.hp)-v(xdut.hn)
meas tran stepped_before find output at=$&before
meas tran stepped find output at=$&last
meas tran stepped_hold find hold at=$&last

let none = {$none_plot}.none
let none_before = {$none_plot}.none_before
let gain = (stepped - none)/step_v
let gain_before = (stepped_before - none_before)/step_v
let hold_gain = (stepped_hold - {$none_plot}.none_hold)/step_v
if gain < least_gain
  echo "error: the held output does not follow the input (gain $&gain)"
  quit 1
end
if gain_before < least_gain
  echo "error: the held output does not follow the input in the hold phase before the last (gain $&gain_before)"
  quit 1
end
set gain_plot = $curplot

* trim shifts with the clock stopped in track, where they are static; with
* the trim on, the clocked extracted cell took about five periods to settle
* from the operating point
alterparam shift=0
alterparam clocked=0
reset
op
let untrimmed = v(outp)-v(outn)
set untrimmed_plot = $curplot

alterparam trim_p=$&itrim_a
reset
op
let trimmed_p = v(outp)-v(outn)
set trimmed_p_plot = $curplot

alterparam trim_p=0
alterparam trim_n=$&itrim_a
reset
op
let trimmed_n = v(outp)-v(outn)

* OFFP lowers OUTP and OFFN lowers OUTN, so both read positive as designed
let untrimmed = {$untrimmed_plot}.untrimmed
let shift_p = untrimmed - {$trimmed_p_plot}.trimmed_p
let shift_n = trimmed_n - untrimmed
let gain = {$gain_plot}.gain
let gain_before = {$gain_plot}.gain_before
let hold_gain = {$gain_plot}.hold_gain
let trim_p_mv = 1000*shift_p/gain
let trim_n_mv = 1000*shift_n/gain
let drift_mv = abs(trim_p_mv - 1000*shift_p/gain_before)
if abs(trim_n_mv - 1000*shift_n/gain_before) > drift_mv
  let drift_mv = abs(trim_n_mv - 1000*shift_n/gain_before)
end
if drift_mv > settled
  echo "error: a trim figure moved by $&drift_mv mV with the gain of the hold phase before the last"
  quit 1
end

let range_mv = trim_n_mv
if trim_p_mv < trim_n_mv
  let range_mv = trim_p_mv
end
print gain hold_gain drift_mv
print trim_p_mv trim_n_mv range_mv
.endc

.end

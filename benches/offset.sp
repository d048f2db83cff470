tha testbench: input-referred offset from the held output at zero input and at a DC step

.param ibias=20u cm=1.0 compen=1.2 cload=200f
.param tclk=5n edge=50p gap=100p

* held output read as PHIT begins to rise at the end of the last two hold
* phases, the instant at which the sfdr bench samples it
.param periods=6
.csparam last={periods*tclk+gap} before={(periods-1)*tclk+gap} stop={periods*tclk+2*gap}

* differential input of the second run (V)
.param step=0.1
.csparam step_v={step}

* largest change of the offset between the last two hold phases (mV), and
* the least gain that counts as an output that follows its input
.csparam settled=0.002 least_gain=0.1

* run control, changed by alterparam between the runs below
.param shift=0

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {compen}
VINP inp 0 {cm+shift/2}
VINN inn 0 {cm-shift/2}

VPHIT phit 0 dc 0 pulse(0 {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHITB phitb 0 dc {vddh} pulse({vddh} 0 {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHIH phih 0 dc 0 pulse(0 {vddh} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

XDUT vdda vss inp inn outp outn phit phitb phih compen ibias offp offn tha

CLP outp 0 {cload}
CLN outn 0 {cload}

.save v(outp) v(outn) v(xdut.bp) v(xdut.bn) v(xdut.hp) v(xdut.hn)

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear klu

.control
set num_threads=1

* each input level is set before the operating point, because the coupling
* nodes of the compensation branches take microseconds to follow a step
alterparam shift=0
reset
tran 10p $&stop 0 50p
let output = v(outp)-v(outn)
let buffer = v(xdut.bp)-v(xdut.bn)
let hold = v(xdut.hp)-v(xdut.hn)
meas tran zero_before find output at=$&before
meas tran zero find output at=$&last
meas tran zero_buffer find buffer at=$&last
meas tran zero_hold find hold at=$&last
set zero_plot = $curplot

alterparam shift=$&step_v
reset
tran 10p $&stop 0 50p
let output = v(outp)-v(outn)
let buffer = v(xdut.bp)-v(xdut.bn)
let hold = v(xdut.hp)-v(xdut.hn)
meas tran stepped_before find output at=$&before
meas tran stepped find output at=$&last
meas tran stepped_buffer find buffer at=$&last
meas tran stepped_hold find hold at=$&last

* gain and offset of the last hold phase and of the one before
let held = {$zero_plot}.zero
let held_before = {$zero_plot}.zero_before
let gain = (stepped - held)/step_v
let gain_before = (stepped_before - held_before)/step_v
if gain < least_gain
  echo "error: the held output does not follow the input (gain $&gain)"
  quit 1
end
if gain_before < least_gain
  echo "error: the held output does not follow the input in the hold phase before the last (gain $&gain_before)"
  quit 1
end
print gain

let output_mv = 1000*held
let offset_mv = output_mv/gain
let drift_mv = abs(offset_mv - 1000*held_before/gain_before)
if drift_mv > settled
  echo "error: the offset moved by $&drift_mv mV between the last two hold phases"
  quit 1
end
print output_mv drift_mv offset_mv

* shares of the input buffer, the sampler and the output buffer, each
* referred to the input by the gain up to its own output
let buffer_gain = (stepped_buffer - {$zero_plot}.zero_buffer)/step_v
let hold_gain = (stepped_hold - {$zero_plot}.zero_hold)/step_v
let inbuf_mv = 1000*{$zero_plot}.zero_buffer/buffer_gain
let through_hold_mv = 1000*{$zero_plot}.zero_hold/hold_gain
let sampler_mv = through_hold_mv - inbuf_mv
let outbuf_mv = offset_mv - through_hold_mv
print buffer_gain hold_gain
print inbuf_mv sampler_mv outbuf_mv
.endc

.end

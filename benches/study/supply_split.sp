supply current of each block of the tha, each on its own VDDA source, against the sum of the designed currents

.include $ROOT/build/netlist/tha.spice
.param cm=1.0 amp=0.1 fin=96.875e6 tclk=5n gap=100p edge=50p

VBIAS vbias 0 {vdd}
VINBUF vinbuf 0 {vdd}
VSAMPLER vsampler 0 {vdd}
VOUTBUF voutbuf 0 {vdd}
VIBS ibsup 0 1.8
IB ibsup ibias 20u
VCOMPEN compen 0 1.2
VINP inp 0 dc {cm} sin({cm} {amp} {fin})
VINN inn 0 dc {cm} sin({cm} {-amp} {fin})
VPHIT phit 0 pulse(0 {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHITB phitb 0 pulse({vddh} 0 {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHIH phih 0 pulse(0 {vddh} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

* the four blocks as tha places them, each drawing from its own source
xbias vbias 0 ibias ib_inbuf ib_sampler ib_outbuf tha_bias
xinbuf vinbuf 0 inp inn bp bn compen ib_inbuf tha_inbuf
xsampler vsampler 0 bp bn hp hn phit phitb phih ib_sampler tha_sampler
xoutbuf voutbuf 0 hp hn outp outn ib_outbuf offp offn tha_outbuf
CLP outp 0 200f
CLN outn 0 200f

.options reltol=1e-4 method=gear

.control
set num_threads=1
tran 10p 60n 0 100p
meas tran bias avg i(vbias) from=40n to=60n
meas tran inbuf avg i(vinbuf) from=40n to=60n
meas tran sampler avg i(vsampler) from=40n to=60n
meas tran outbuf avg i(voutbuf) from=40n to=60n
let bias_ua = -1e6*bias
let inbuf_ua = -1e6*inbuf
let sampler_ua = -1e6*sampler
let outbuf_ua = -1e6*outbuf
let total_ua = bias_ua + inbuf_ua + sampler_ua + outbuf_ua
print bias_ua inbuf_ua sampler_ua outbuf_ua total_ua
.endc
.end

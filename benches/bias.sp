tha_bias testbench: start-up of the three output currents as VDDA ramps, with the reference on before and after the supply

* size-derived values, kept equal to sizes/tha.tcl by tests/bias_bench.test
.param ibias=20u
.param inbufw=4 inbufl=1 inbufm=2
.param samplerw=4 samplerl=1 samplerm=2
.param outbufw=1.5 outbufl=1 outbufm=2

* the reference turns on a microsecond after the supply has ramped, or is
* on from the start when early is 1
.param ramp=1u late=1u edge=10n
.param early=1

VDDA vdda 0 pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibref pwl(0 {early*ibias} {ramp+late} {early*ibias} {ramp+late+edge} {ibias})
VMB ibref ibias 0

XDUT vdda vss ibias ib_inbuf ib_sampler ib_outbuf tha_bias

* each output into a copy of its block's bias diode
VMI ib_inbuf di 0
VMS ib_sampler ds 0
VMO ib_outbuf do 0
XLI di di vss vss sky130_fd_pr__nfet_01v8 w={inbufw} l={inbufl} m={inbufm}
XLS ds ds vss vss sky130_fd_pr__nfet_01v8 w={samplerw} l={samplerl} m={samplerm}
XLO do do vss vss sky130_fd_pr__nfet_01v8 w={outbufw} l={outbufl} m={outbufm}

.options reltol=1e-4 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

foreach order 1 0
  alterparam early=$order
  reset
  tran 1n 6u 0 2n
  if $order = 1
    wrdata bias_early.txt v(vdda) i(vmb) i(vmi) i(vms) i(vmo)
  else
    wrdata bias_late.txt v(vdda) i(vmb) i(vmi) i(vms) i(vmo)
  end
  destroy all
end
.endc

.end

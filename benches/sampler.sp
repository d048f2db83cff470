tha_sampler testbench: hold feedthrough, track gain and bandwidth, hold droop, buffer step and track switch resistance

* plan values, kept equal to the plan block of sizes/tha.tcl by tests/benches.test
.param level=0.87 swing=0.2 ibias=20u r2len=22.9
.param fin=96.875e6 tclk=5n gap=100p edge=50p
.csparam level_cs={level} vddh_cs={vddh}

* run controls, changed by alterparam between the runs below
.param amp=0 pstep=0 tstep=21.6n
.param tdt={gap} pwt={tclk/2-gap-edge} pert={tclk}
.param tdh={tclk/2+gap} pwh={tclk/2-gap-edge} perh={tclk}

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}

* the buffer's load R2, its strips in parallel as the sizes give them
.subckt buffer_load top bottom sub
XS0 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
XS1 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
XS2 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
XS3 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
XS4 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
XS5 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
XS6 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
XS7 top bottom sub sky130_fd_pr__res_high_po_2p85 l={r2len}
.ends

* buffer output: level and signal behind the planned load resistor R2
V1P sp1 0 dc {level} sin({level} {amp} {fin} 0 0 0)
V1N sn1 0 dc {level} sin({level} {-amp} {fin} 0 0 0)
V2P sp2 sp1 dc 0 pwl(0 {-pstep} {tstep} {-pstep} {tstep+edge} {pstep})
V2N sn2 sn1 dc 0 pwl(0 {pstep} {tstep} {pstep} {tstep+edge} {-pstep})
XR2P sp2 spr vss buffer_load
XR2N sn2 snr vss buffer_load
VMP spr inp 0
VMN snr inn 0

* ideal 1.8 V phases: track falls as hold-bar rises with no gap, hold waits a gap
VPHIT phit 0 dc 0 pulse(0 {vddh} {tdt} {edge} {edge} {pwt} {pert})
VPHITB phitb 0 dc {vddh} pulse({vddh} 0 {tdt} {edge} {edge} {pwt} {pert})
VPHIH phih 0 dc 0 pulse(0 {vddh} {tdh} {edge} {edge} {pwh} {perh})

XDUT vdda vss inp inn hp hn phit phitb phih ibias tha_sampler

* output buffer gate and wiring on each hold node
CLP hp 0 20f
CLN hn 0 20f

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* track switch resistance: S_G and R_G carry a small I_H with the follower idle
alterparam ibias=1u
reset
alter vphih dc=$&vddh_cs
alter vphit dc=$&vddh_cs
alter vphitb dc=0
let ron18 = vector(5)
let ron12 = vector(5)
let rhold = vector(5)
let least = vector(5)
let index = 0
foreach shift -0.1 -0.05 0 0.05 0.1
  let volts = level_cs + $shift
  alter v1p dc=$&volts
  alter v1n dc=$&volts
  alter vphit dc=0
  op
  let rhold[index] = (v(inp)-v(xdut.gp))/i(vmp)
  let least[index] = 1e-4/rhold[index]
  alter vphit dc=$&vddh_cs
  op
  let conductance = (i(vmp)/(v(inp)-v(xdut.gp))) - 1/rhold[index]
  if conductance < least[index]
    let conductance = least[index]
  end
  let ron18[index] = 1/conductance
  alter vphit dc=1.2
  op
  let conductance = (i(vmp)/(v(inp)-v(xdut.gp))) - 1/rhold[index]
  if conductance < least[index]
    let conductance = least[index]
  end
  let ron12[index] = 1/conductance
  let index = index + 1
end
print ron18 ron12 rhold
let sg_ron_ratio_18 = vecmax(ron18)/vecmin(ron18)
let sg_ron_ratio_12 = vecmax(ron12)/vecmin(ron12)
let sg_ron_max_18_ohm = vecmax(ron18)
let sg_ron_min_12_kohm = vecmin(ron12)/1000
print sg_ron_ratio_18 sg_ron_ratio_12 sg_ron_max_18_ohm sg_ron_min_12_kohm

* feedthrough: clock stopped in track, then one sampling edge and stopped in hold
alterparam ibias=20u
alterparam amp=0.1
alterparam pstep=0
alterparam tdt=0
alterparam pwt=26.95n
alterparam pert=1
alterparam tdh=27.1n
alterparam pwh=1
alterparam perh=2
reset
tran 10p 51n 0 10p
meas tran hold_gate_v avg v(xdut.gp) from=30n to=50n
linearize v(hp) v(hn) v(phit) v(inp) v(inn) v(xdut.gp) v(xdut.gn)
wrdata sampler_ft.txt v(hp) v(hn) v(phit) v(inp) v(inn) v(xdut.gp) v(xdut.gn)
destroy all

* hold droop and buffer step: clocked, steady inputs, then a full-swing step
* at the start of the fifth hold phase
alterparam amp=0
alterparam pstep=0.1
alterparam tstep=22.6n
alterparam tdt=100p
alterparam pwt=2.35n
alterparam pert=5n
alterparam tdh=2.6n
alterparam pwh=2.35n
alterparam perh=5n
reset
tran 10p 25.2n 0 10p
meas tran inp_track find v(inp) at=17.4n
meas tran inp_hold find v(inp) at=19.9n
meas tran inn_track find v(inn) at=17.4n
meas tran inn_hold find v(inn) at=19.9n
let buffer_step_p = abs(inp_hold-inp_track)*1000
let buffer_step_n = abs(inn_hold-inn_track)*1000
let buffer_step_mv = buffer_step_p
if buffer_step_n > buffer_step_p
  let buffer_step_mv = buffer_step_n
end

* differential hold node at the sampling edge, the hold-phase edges, and 1 ns before the end
let marks = vector(9)
let index = 0
foreach at 17.45n 17.625n 20.025n 22.625n 24.025n 25.025n
  meas tran hold_p find v(hp) at=$at
  meas tran hold_n find v(hn) at=$at
  let marks[index] = hold_p - hold_n
  let index = index + 1
end
let pedestal_mv = abs(marks[1]-marks[0])*1000
let hold_settle_mv = abs(marks[2]-marks[1])*1000
let hold_droop_mv = abs(marks[5]-marks[3])*1000
let hold_step_mv = abs((marks[5]-marks[3])-(marks[2]-marks[1]))*1000
let hold_leak_mv = abs(marks[5]-marks[4])*1000
print buffer_step_mv hold_droop_mv hold_step_mv hold_leak_mv hold_settle_mv pedestal_mv
.endc

.end

feedthrough read from a floating operating point against a held transient, with and without the replica

* the sampler as built and without its replica (benches/study/variants.tcl)
.include $ROOT/build/netlist/tha_sampler.spice
.include $ROOT/build/study/variants/no_replica.spice
.option scale=1e-6
.param level=0.85 r2len=2.3 fin=96.875e6 edge=50p amp=0.1
VDDA vdda 0 {vdd}
VIBS ibsup 0 1.8
V1P sp 0 dc {level} ac 1 sin({level} {amp} {fin} 0 0 0)
V1N sn 0 dc {level} ac -1 sin({level} {-amp} {fin} 0 0 0)
VPHIT phit 0 dc 0 pwl(0 {vddh} 26.95n {vddh} 27n 0)
VPHITB phitb 0 dc {vddh} pwl(0 0 26.95n 0 27n {vddh})
VPHIH phih 0 dc {vddh} pwl(0 0 27.1n 0 27.15n {vddh})
IBbuilt ibsup ibbuilt 20u
XR2Pbuilt sp inpbuilt 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nbuilt sn innbuilt 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xbuilt vdda 0 inpbuilt innbuilt hpbuilt hnbuilt phit phitb phih ibbuilt tha_sampler
CLPbuilt hpbuilt 0 20f
CLNbuilt hnbuilt 0 20f
IBbare ibsup ibbare 20u
XR2Pbare sp inpbare 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nbare sn innbare 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xbare vdda 0 inpbare innbare hpbare hnbare phit phitb phih ibbare no_replica
CLPbare hpbare 0 20f
CLNbare hnbare 0 20f
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
* clock stopped in hold from the operating point, as an .ac bench would run it
op
foreach variant built bare
  let floating_h = v(hp$variant)
  print floating_h
end
ac lin 1 96.875e6 96.875e6
foreach variant built bare
  let ac_db = 20*log10(abs(v(hp$variant)-v(hn$variant))/2)
  print ac_db
end

* tracked, one sampling edge at 27 ns, then held
tran 10p 51n 0 10p
linearize
foreach variant built bare
  meas tran held_h avg v(hp$variant) from=30n to=50n
  let held = v(hp$variant) - v(hn$variant)
  .include $ROOT/benches/study/tone_fit.inc
  let transient_db = 20*log10(tones[1]/tones[0])
  print transient_db
end
.endc
.end

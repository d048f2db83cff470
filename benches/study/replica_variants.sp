replica variants of the sampler: hold-phase settling move and hold feedthrough

* the sampler as built (built), with a replica wider by half (wide), and with
* the replica gate on a level-shifted copy of the opposite input (shifted);
* benches/study/variants.tcl writes the variants from the built netlist
.option scale=1e-6
.param level=0.85 r2len=2.3 fin=96.875e6 gap=100p edge=50p
.param amp=0 pstep=0 tdt={gap} pwt={2.5n-gap-edge} pert=5n tdh={2.5n+gap} pwh={2.5n-gap-edge} perh=5n
VDDA vdda 0 {vdd}
VIBS ibsup 0 1.8
V1P sp1 0 sin({level} {amp} {fin} 0 0 0)
V1N sn1 0 sin({level} {-amp} {fin} 0 0 0)
V2P sp sp1 {-pstep}
V2N sn sn1 {pstep}
VPHIT phit 0 pulse(0 {vddh} {tdt} {edge} {edge} {pwt} {pert})
VPHITB phitb 0 pulse({vddh} 0 {tdt} {edge} {edge} {pwt} {pert})
VPHIH phih 0 pulse(0 {vddh} {tdh} {edge} {edge} {pwh} {perh})
IBbuilt ibsup ibbuilt 20u
XR2Pbuilt sp inpbuilt 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nbuilt sn innbuilt 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xbuilt vdda 0 inpbuilt innbuilt hpbuilt hnbuilt phit phitb phih ibbuilt tha_sampler
CLPbuilt hpbuilt 0 20f
CLNbuilt hnbuilt 0 20f
IBwide ibsup ibwide 20u
XR2Pwide sp inpwide 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nwide sn innwide 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xwide vdda 0 inpwide innwide hpwide hnwide phit phitb phih ibwide replica_wide
CLPwide hpwide 0 20f
CLNwide hnwide 0 20f
IBshifted ibsup ibshifted 20u
XR2Pshifted sp inpshifted 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nshifted sn innshifted 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xshifted vdda 0 inpshifted innshifted hpshifted hnshifted phit phitb phih ibshifted replica_shifted
CLPshifted hpshifted 0 20f
CLNshifted hnshifted 0 20f
.include $ROOT/build/netlist/tha_sampler.spice
.include $ROOT/build/study/variants/replica_wide.spice
.include $ROOT/build/study/variants/replica_shifted.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
* settling move over the fourth hold phase, inputs at trough and peak
alterparam pstep=0.1
reset
tran 10p 20.2n 0 10p
foreach variant built wide shifted
  meas tran start_p find v(hp$variant) at=17.625n
  meas tran start_n find v(hn$variant) at=17.625n
  meas tran end_p find v(hp$variant) at=20.025n
  meas tran end_n find v(hn$variant) at=20.025n
  let settle_mv = ((end_p-end_n)-(start_p-start_n))*1000
  print settle_mv
end

* feedthrough: tracked, one sampling edge at 27 ns, then held
alterparam pstep=0
alterparam amp=0.1
alterparam tdt=0
alterparam pwt=26.95n
alterparam pert=1
alterparam tdh=27.1n
alterparam pwh=1
alterparam perh=2
reset
tran 10p 51n 0 10p
linearize
foreach variant built wide shifted
  let held = v(hp$variant) - v(hn$variant)
  .include $ROOT/benches/study/tone_fit.inc
  let feedthrough_db = 20*log10(tones[1]/tones[0])
  print feedthrough_db
end
.endc
.end

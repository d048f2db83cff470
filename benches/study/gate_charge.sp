charge frozen on G when S_G opens: its share in the held difference and the noise it carries

* a current pulse of 10 uA for 11 ps puts 0.11 fC on GP at qtime, in one copy of
* the sampler (benches/study/variants.tcl); the other copy is the reference
.include $ROOT/build/netlist/tha_sampler.spice
.include $ROOT/build/study/variants/gate_charge.spice
.option scale=1e-6
.param level=0.85 r2len=2.3 gap=100p edge=50p qcurrent=10u qtime=17.52n
VDDA vdda 0 {vdd}
VIBS ibsup 0 1.8
VSP sp 0 {level}
VSN sn 0 {level}
VPHIT phit 0 pulse(0 {vddh} {gap} {edge} {edge} {2.5n-gap-edge} 5n)
VPHITB phitb 0 pulse({vddh} 0 {gap} {edge} {edge} {2.5n-gap-edge} 5n)
VPHIH phih 0 pulse(0 {vddh} {2.5n+gap} {edge} {edge} {2.5n-gap-edge} 5n)
IBref ibsup ibref 20u
XR2Pref sp inpref 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nref sn innref 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xref vdda 0 inpref innref hpref hnref phit phitb phih ibref tha_sampler
CLPref hpref 0 20f
CLNref hnref 0 20f
IBq ibsup ibq 20u
XR2Pq sp inpq 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nq sn innq 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xq vdda 0 inpq innq hpq hnq phit phitb phih ibq gate_charge
CLPq hpq 0 20f
CLNq hnq 0 20f
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
foreach at 17.512n 17.516n 17.525n
  alterparam qtime = $at
  reset
  tran 5p 20.2n 0 5p
  let step_time = $at + 15p
  meas tran gp_ref find v(xref.gp) at=$&step_time
  meas tran gp_q find v(xq.gp) at=$&step_time
  meas tran held_ref_p find v(hpref) at=19.9n
  meas tran held_ref_n find v(hnref) at=19.9n
  meas tran held_q_p find v(hpq) at=19.9n
  meas tran held_q_n find v(hnq) at=19.9n
  let gate_step = gp_q - gp_ref
  let gate_ff = 10e-6*11e-12/gate_step*1e15
  let transfer = ((held_q_p-held_q_n)-(held_ref_p-held_ref_n))/gate_step
  print gate_ff transfer
end
.endc
.end

replica variants of the sampler: hold-phase settling move and hold feedthrough

* three copies of the first-cut sampler netlist that xschem wrote from
* sizes/tha.tcl, kept as a record of the study and differing only in the replica:
* g16 as built, g24 with a wider replica, f16 with the replica gate on a
* level-shifted copy of the opposite input (R 36 um, sink 30 uA)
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
IBg16 ibsup ibg16 20u
XR2Pg16 sp inpg16 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Ng16 sn inng16 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xg16 vdda 0 inpg16 inng16 hpg16 hng16 phit phitb phih ibg16 replica_g16
CLPg16 hpg16 0 20f
CLNg16 hng16 0 20f
IBg24 ibsup ibg24 20u
XR2Pg24 sp inpg24 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Ng24 sn inng24 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xg24 vdda 0 inpg24 inng24 hpg24 hng24 phit phitb phih ibg24 replica_g24
CLPg24 hpg24 0 20f
CLNg24 hng24 0 20f
IBf16 ibsup ibf16 20u
XR2Pf16 sp inpf16 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
XR2Nf16 sn innf16 0 sky130_fd_pr__res_high_po_2p85 l={r2len}
Xf16 vdda 0 inpf16 innf16 hpf16 hnf16 phit phitb phih ibf16 replica_f16
CLPf16 hpf16 0 20f
CLNf16 hnf16 0 20f
.subckt replica_g16 VDDA VSS INP INN HP HN PHIT PHITB PHIH IBIAS
*.PININFO VDDA:B VSS:B INP:I INN:I HP:O HN:O PHIT:I PHITB:I PHIH:I IBIAS:I
XMSGP INP PHIT GP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=8
XRGP GP INP VSS sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1
XMFP VDDA GP HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXP HP GN HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=4
XCHP HP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=4
XMTP HP PHIT XSP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMDP VDDA PHITB XSP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMSP XSP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=35
XMHP GP PHIH XHP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XMHSP XHP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=10
XMSGN INN PHIT GN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=8
XRGN GN INN VSS sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1
XMFN VDDA GN HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXN HN GP HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=4
XCHN HN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=4
XMTN HN PHIT XSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMDN VDDA PHITB XSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMSN XSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=35
XMHN GN PHIH XHN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XMHSN XHN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=10
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2
.ends replica_g16

.subckt replica_g24 VDDA VSS INP INN HP HN PHIT PHITB PHIH IBIAS
*.PININFO VDDA:B VSS:B INP:I INN:I HP:O HN:O PHIT:I PHITB:I PHIH:I IBIAS:I
XMSGP INP PHIT GP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=8
XRGP GP INP VSS sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1
XMFP VDDA GP HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXP HP GN HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=6
XCHP HP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=4
XMTP HP PHIT XSP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMDP VDDA PHITB XSP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMSP XSP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=35
XMHP GP PHIH XHP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XMHSP XHP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=10
XMSGN INN PHIT GN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=8
XRGN GN INN VSS sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1
XMFN VDDA GN HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXN HN GP HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=6
XCHN HN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=4
XMTN HN PHIT XSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMDN VDDA PHITB XSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMSN XSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=35
XMHN GN PHIH XHN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XMHSN XHN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=10
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2
.ends replica_g24

.subckt replica_f16 VDDA VSS INP INN HP HN PHIT PHITB PHIH IBIAS
*.PININFO VDDA:B VSS:B INP:I INN:I HP:O HN:O PHIT:I PHITB:I PHIH:I IBIAS:I
XMSGP INP PHIT GP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=8
XRGP GP INP VSS sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1
XMFP VDDA GP HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXP HP FN HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=4
XCHP HP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=4
XMTP HP PHIT XSP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMDP VDDA PHITB XSP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMSP XSP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=35
XMHP GP PHIH XHP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XMHSP XHP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=10
XMSGN INN PHIT GN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=8
XRGN GN INN VSS sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1
XMFN VDDA GN HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXN HN FP HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=4
XCHN HN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=4
XMTN HN PHIT XSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMDN VDDA PHITB XSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=2
XMSN XSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=35
XMHN GN PHIH XHN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XMHSN XHN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=10
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2
XRFP FP INP VSS sky130_fd_pr__res_high_po_0p35 L=36 mult=1 m=1
XMFSP FP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=3
XRFN FN INN VSS sky130_fd_pr__res_high_po_0p35 L=36 mult=1 m=1
XMFSN FN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=3
.ends replica_f16

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
* settling move over the fourth hold phase, inputs at trough and peak
alterparam pstep=0.1
reset
tran 10p 20.2n 0 10p
foreach variant g16 g24 f16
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
let span = 2/96.875e6
foreach variant g16 g24 f16
  let held = v(hp$variant) - v(hn$variant)
  let tones = vector(2)
  let starts = vector(2)
  let starts[0] = 25.95e-9 - span
  let starts[1] = 30e-9
  let window = 0
  while window < 2
    let first = floor(starts[window]/10e-12 + 0.5)
    let last = floor((starts[window] + span)/10e-12 + 0.5)
    let part = held[$&first,$&last]
    let clock = time[$&first,$&last] - starts[window]
    let shifted = clock - mean(clock)
    let slope = mean(shifted*(part - mean(part)))/mean(shifted*shifted)
    let flat = part - mean(part) - slope*shifted
    let in_phase = 2*mean(flat*cos(2*pi*96.875e6*clock))
    let quadrature = 2*mean(flat*sin(2*pi*96.875e6*clock))
    let tones[window] = sqrt(in_phase*in_phase + quadrature*quadrature)
    let window = window + 1
  end
  let feedthrough_db = 20*log10(tones[1]/tones[0])
  print feedthrough_db
end
.endc
.end

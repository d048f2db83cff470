sampler follower and replica in hold: capacitance from G to H, residual and leakage

.option scale=1e-6
VD d 0 {vdd}
VH h 0 0.55
VR r 0 0.55
VG g 0 dc 0.15 ac 1
X1 d g h 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=9
X2 r g r 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=4

.control
foreach below 0.1 0.2 0.3 0.4 0.5 0.7
  let volts = 0.55 - $below
  alter vg dc = volts
  ac lin 1 96.875e6 96.875e6
  let follower_ff = abs(imag(i(vh))/(2*pi*96.875e6))*1e15
  let replica_ff = abs(imag(i(vr))/(2*pi*96.875e6))*1e15
  let residual_db = 20*log10(abs(follower_ff-replica_ff)/1000)
  print follower_ff replica_ff residual_db
  op
  let leak_na = -i(vh)*1e9
  print leak_na
end
.endc
.end

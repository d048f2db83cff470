sampler follower: track gate-source voltage over the signal range at I_S

.option scale=1e-6
VD d 0 {vdd}
VG g 0 0.85
X1 d g h 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=9
IS h 0 350u

.control
foreach level 0.75 0.85 0.95
  alter vg $level
  op
  let vgs = v(g)-v(h)
  let gm_id = @m.x1.msky130_fd_pr__nfet_03v3_nvt[gm]/350u
  print vgs gm_id
end
.endc
.end

* two devices of an extracted cell: a follower on the top cell's nets and a sink on the sampler's
.subckt tha VDDA VSS HP OUTP
X7 VDDA hp OUTP VSS sky130_fd_pr__nfet_03v3_nvt ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X9 xsampler_xsp ib_sampler VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
.ends

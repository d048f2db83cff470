v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tha_bias: copies of IBIAS into the blocks' own diodes} -300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN
W="tcleval([size bias sink w])"
L="tcleval([size bias sink l])"
nf=1
mult="tcleval([size bias sink m])"
model="tcleval([size bias sink model])"
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l_MN_d lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l_MN_g lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l_MN_s lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_MN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MM
W="tcleval([size bias sink w])"
L="tcleval([size bias sink l])"
nf=1
mult="tcleval([size bias sink m])"
model="tcleval([size bias sink model])"
spiceprefix=X
}
C {lab_pin.sym} 180 170 0 1 {name=l_MM_d lab=PB}
C {lab_pin.sym} 140 200 0 0 {name=l_MM_g lab=IBIAS}
C {lab_pin.sym} 180 230 0 1 {name=l_MM_s lab=VSS}
C {lab_pin.sym} 180 200 0 1 {name=l_MM_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MP
W="tcleval([size bias source w])"
L="tcleval([size bias source l])"
nf=1
mult="tcleval([size bias source m])"
model="tcleval([size bias source model])"
spiceprefix=X
}
C {lab_pin.sym} 180 30 0 1 {name=l_MP_d lab=PB}
C {lab_pin.sym} 140 0 0 0 {name=l_MP_g lab=PB}
C {lab_pin.sym} 180 -30 0 1 {name=l_MP_s lab=VDDA}
C {lab_pin.sym} 180 0 0 1 {name=l_MP_b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MPI
W="tcleval([size bias source w])"
L="tcleval([size bias source l])"
nf=1
mult="tcleval([size bias source m])"
model="tcleval([size bias source model])"
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 1 {name=l_MPI_d lab=IB_INBUF}
C {lab_pin.sym} 300 0 0 0 {name=l_MPI_g lab=PB}
C {lab_pin.sym} 340 -30 0 1 {name=l_MPI_s lab=VDDA}
C {lab_pin.sym} 340 0 0 1 {name=l_MPI_b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MPS
W="tcleval([size bias source w])"
L="tcleval([size bias source l])"
nf=1
mult="tcleval([size bias source m])"
model="tcleval([size bias source model])"
spiceprefix=X
}
C {lab_pin.sym} 500 30 0 1 {name=l_MPS_d lab=IB_SAMPLER}
C {lab_pin.sym} 460 0 0 0 {name=l_MPS_g lab=PB}
C {lab_pin.sym} 500 -30 0 1 {name=l_MPS_s lab=VDDA}
C {lab_pin.sym} 500 0 0 1 {name=l_MPS_b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MPO
W="tcleval([size bias source w])"
L="tcleval([size bias source l])"
nf=1
mult="tcleval([size bias source m])"
model="tcleval([size bias source model])"
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 1 {name=l_MPO_d lab=IB_OUTBUF}
C {lab_pin.sym} 620 0 0 0 {name=l_MPO_g lab=PB}
C {lab_pin.sym} 660 -30 0 1 {name=l_MPO_s lab=VDDA}
C {lab_pin.sym} 660 0 0 1 {name=l_MPO_b lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -300 -110 0 0 {name=p4 lab=IB_INBUF}
C {opin.sym} -300 -80 0 0 {name=p5 lab=IB_SAMPLER}
C {opin.sym} -300 -50 0 0 {name=p6 lab=IB_OUTBUF}

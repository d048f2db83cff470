v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tha_outbuf: native source followers with sinks, offset trim and load capacitors} -300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MFP
W="tcleval([size outbuf follower w])"
L="tcleval([size outbuf follower l])"
nf=1
mult="tcleval([size outbuf follower m])"
model="tcleval([size outbuf follower model])"
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l_MFP_d lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l_MFP_g lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l_MFP_s lab=OUTP}
C {lab_pin.sym} 20 0 0 1 {name=l_MFP_b lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 160 0 0 0 {name=MFN
W="tcleval([size outbuf follower w])"
L="tcleval([size outbuf follower l])"
nf=1
mult="tcleval([size outbuf follower m])"
model="tcleval([size outbuf follower model])"
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 1 {name=l_MFN_d lab=VDDA}
C {lab_pin.sym} 140 0 0 0 {name=l_MFN_g lab=INN}
C {lab_pin.sym} 180 30 0 1 {name=l_MFN_s lab=OUTN}
C {lab_pin.sym} 180 0 0 1 {name=l_MFN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSP
W="tcleval([size outbuf sink w])"
L="tcleval([size outbuf sink l])"
nf=1
mult="tcleval([size outbuf sink_units])"
model="tcleval([size outbuf sink model])"
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l_MSP_d lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l_MSP_g lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l_MSP_s lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_MSP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MSN
W="tcleval([size outbuf sink w])"
L="tcleval([size outbuf sink l])"
nf=1
mult="tcleval([size outbuf sink_units])"
model="tcleval([size outbuf sink model])"
spiceprefix=X
}
C {lab_pin.sym} 180 170 0 1 {name=l_MSN_d lab=OUTN}
C {lab_pin.sym} 140 200 0 0 {name=l_MSN_g lab=IBIAS}
C {lab_pin.sym} 180 230 0 1 {name=l_MSN_s lab=VSS}
C {lab_pin.sym} 180 200 0 1 {name=l_MSN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MB
W="tcleval([size outbuf sink w])"
L="tcleval([size outbuf sink l])"
nf=1
mult="tcleval([size outbuf bias_units])"
model="tcleval([size outbuf sink model])"
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 1 {name=l_MB_d lab=IBIAS}
C {lab_pin.sym} 300 200 0 0 {name=l_MB_g lab=IBIAS}
C {lab_pin.sym} 340 230 0 1 {name=l_MB_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MOP
W="tcleval([size outbuf sink w])"
L="tcleval([size outbuf sink l])"
nf=1
mult="tcleval([size outbuf bias_units])"
model="tcleval([size outbuf sink model])"
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l_MOP_d lab=OFFP}
C {lab_pin.sym} -20 400 0 0 {name=l_MOP_g lab=OFFP}
C {lab_pin.sym} 20 430 0 1 {name=l_MOP_s lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l_MOP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 400 0 0 {name=MON
W="tcleval([size outbuf sink w])"
L="tcleval([size outbuf sink l])"
nf=1
mult="tcleval([size outbuf bias_units])"
model="tcleval([size outbuf sink model])"
spiceprefix=X
}
C {lab_pin.sym} 180 370 0 1 {name=l_MON_d lab=OFFN}
C {lab_pin.sym} 140 400 0 0 {name=l_MON_g lab=OFFN}
C {lab_pin.sym} 180 430 0 1 {name=l_MON_s lab=VSS}
C {lab_pin.sym} 180 400 0 1 {name=l_MON_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MTP
W="tcleval([size outbuf sink w])"
L="tcleval([size outbuf sink l])"
nf=1
mult="tcleval([size outbuf trim_units])"
model="tcleval([size outbuf sink model])"
spiceprefix=X
}
C {lab_pin.sym} 340 370 0 1 {name=l_MTP_d lab=OUTP}
C {lab_pin.sym} 300 400 0 0 {name=l_MTP_g lab=OFFP}
C {lab_pin.sym} 340 430 0 1 {name=l_MTP_s lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l_MTP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MTN
W="tcleval([size outbuf sink w])"
L="tcleval([size outbuf sink l])"
nf=1
mult="tcleval([size outbuf trim_units])"
model="tcleval([size outbuf sink model])"
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l_MTN_d lab=OUTN}
C {lab_pin.sym} 460 400 0 0 {name=l_MTN_g lab=OFFN}
C {lab_pin.sym} 500 430 0 1 {name=l_MTN_s lab=VSS}
C {lab_pin.sym} 500 400 0 1 {name=l_MTN_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CLP
model="tcleval([size outbuf load_cap model])"
W="tcleval([size outbuf load_cap w])"
L="tcleval([size outbuf load_cap l])"
MF="tcleval([size outbuf load_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l_CLP_t lab=OUTP}
C {lab_pin.sym} 320 30 0 0 {name=l_CLP_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CLN
model="tcleval([size outbuf load_cap model])"
W="tcleval([size outbuf load_cap w])"
L="tcleval([size outbuf load_cap l])"
MF="tcleval([size outbuf load_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 480 -30 0 0 {name=l_CLN_t lab=OUTN}
C {lab_pin.sym} 480 30 0 0 {name=l_CLN_b lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -80 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -50 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -300 10 0 0 {name=p8 lab=OFFP}
C {ipin.sym} -300 40 0 0 {name=p9 lab=OFFN}

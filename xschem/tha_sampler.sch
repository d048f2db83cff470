v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tha_sampler: switched source followers with hold capacitors and replica feed-forward} -300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSGP
W="tcleval([size sampler track_switch w])"
L="tcleval([size sampler track_switch l])"
nf=1
mult="tcleval([size sampler track_switch m])"
model="tcleval([size sampler track_switch model])"
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l_MSGP_d lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l_MSGP_g lab=PHIT}
C {lab_pin.sym} 20 30 0 1 {name=l_MSGP_s lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l_MSGP_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 0 0 0 {name=RGP
L="tcleval([size sampler hold_resistor l])"
model="tcleval([size sampler hold_resistor model])"
spiceprefix=X
mult=1
}
C {lab_pin.sym} 160 -30 0 0 {name=l_RGP_p lab=INP}
C {lab_pin.sym} 160 30 0 0 {name=l_RGP_m lab=GP}
C {lab_pin.sym} 140 0 0 0 {name=l_RGP_b lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 320 0 0 0 {name=MFP
W="tcleval([size sampler follower w])"
L="tcleval([size sampler follower l])"
nf=1
mult="tcleval([size sampler follower m])"
model="tcleval([size sampler follower model])"
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=l_MFP_d lab=VDDA}
C {lab_pin.sym} 300 0 0 0 {name=l_MFP_g lab=GP}
C {lab_pin.sym} 340 30 0 1 {name=l_MFP_s lab=HP}
C {lab_pin.sym} 340 0 0 1 {name=l_MFP_b lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 0 0 0 {name=MXP
W="tcleval([size sampler replica w])"
L="tcleval([size sampler replica l])"
nf=1
mult="tcleval([size sampler replica m])"
model="tcleval([size sampler replica model])"
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l_MXP_d lab=HP}
C {lab_pin.sym} 460 0 0 0 {name=l_MXP_g lab=GN}
C {lab_pin.sym} 500 30 0 1 {name=l_MXP_s lab=HP}
C {lab_pin.sym} 500 0 0 1 {name=l_MXP_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CHP
model="tcleval([size sampler hold_cap model])"
W="tcleval([size sampler hold_cap w])"
L="tcleval([size sampler hold_cap l])"
MF="tcleval([size sampler hold_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 0 {name=l_CHP_t lab=HP}
C {lab_pin.sym} 640 30 0 0 {name=l_CHP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTP
W="tcleval([size sampler steer w])"
L="tcleval([size sampler steer l])"
nf=1
mult="tcleval([size sampler steer m])"
model="tcleval([size sampler steer model])"
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l_MTP_d lab=HP}
C {lab_pin.sym} -20 200 0 0 {name=l_MTP_g lab=PHIT}
C {lab_pin.sym} 20 230 0 1 {name=l_MTP_s lab=XSP}
C {lab_pin.sym} 20 200 0 1 {name=l_MTP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MDP
W="tcleval([size sampler steer w])"
L="tcleval([size sampler steer l])"
nf=1
mult="tcleval([size sampler steer m])"
model="tcleval([size sampler steer model])"
spiceprefix=X
}
C {lab_pin.sym} 180 170 0 1 {name=l_MDP_d lab=VDDA}
C {lab_pin.sym} 140 200 0 0 {name=l_MDP_g lab=PHITB}
C {lab_pin.sym} 180 230 0 1 {name=l_MDP_s lab=XSP}
C {lab_pin.sym} 180 200 0 1 {name=l_MDP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MSP
W="tcleval([size sampler sink w])"
L="tcleval([size sampler sink l])"
nf=1
mult="tcleval([size sampler track_units])"
model="tcleval([size sampler sink model])"
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 1 {name=l_MSP_d lab=XSP}
C {lab_pin.sym} 300 200 0 0 {name=l_MSP_g lab=IBIAS}
C {lab_pin.sym} 340 230 0 1 {name=l_MSP_s lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MSP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MHP
W="tcleval([size sampler hold_switch w])"
L="tcleval([size sampler hold_switch l])"
nf=1
mult="tcleval([size sampler hold_switch m])"
model="tcleval([size sampler hold_switch model])"
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l_MHP_d lab=GP}
C {lab_pin.sym} 460 200 0 0 {name=l_MHP_g lab=PHIH}
C {lab_pin.sym} 500 230 0 1 {name=l_MHP_s lab=XHP}
C {lab_pin.sym} 500 200 0 1 {name=l_MHP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MHSP
W="tcleval([size sampler sink w])"
L="tcleval([size sampler sink l])"
nf=1
mult="tcleval([size sampler hold_units])"
model="tcleval([size sampler sink model])"
spiceprefix=X
}
C {lab_pin.sym} 660 170 0 1 {name=l_MHSP_d lab=XHP}
C {lab_pin.sym} 620 200 0 0 {name=l_MHSP_g lab=IBIAS}
C {lab_pin.sym} 660 230 0 1 {name=l_MHSP_s lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l_MHSP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSGN
W="tcleval([size sampler track_switch w])"
L="tcleval([size sampler track_switch l])"
nf=1
mult="tcleval([size sampler track_switch m])"
model="tcleval([size sampler track_switch model])"
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l_MSGN_d lab=INN}
C {lab_pin.sym} -20 400 0 0 {name=l_MSGN_g lab=PHIT}
C {lab_pin.sym} 20 430 0 1 {name=l_MSGN_s lab=GN}
C {lab_pin.sym} 20 400 0 1 {name=l_MSGN_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 400 0 0 {name=RGN
L="tcleval([size sampler hold_resistor l])"
model="tcleval([size sampler hold_resistor model])"
spiceprefix=X
mult=1
}
C {lab_pin.sym} 160 370 0 0 {name=l_RGN_p lab=INN}
C {lab_pin.sym} 160 430 0 0 {name=l_RGN_m lab=GN}
C {lab_pin.sym} 140 400 0 0 {name=l_RGN_b lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 320 400 0 0 {name=MFN
W="tcleval([size sampler follower w])"
L="tcleval([size sampler follower l])"
nf=1
mult="tcleval([size sampler follower m])"
model="tcleval([size sampler follower model])"
spiceprefix=X
}
C {lab_pin.sym} 340 370 0 1 {name=l_MFN_d lab=VDDA}
C {lab_pin.sym} 300 400 0 0 {name=l_MFN_g lab=GN}
C {lab_pin.sym} 340 430 0 1 {name=l_MFN_s lab=HN}
C {lab_pin.sym} 340 400 0 1 {name=l_MFN_b lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 400 0 0 {name=MXN
W="tcleval([size sampler replica w])"
L="tcleval([size sampler replica l])"
nf=1
mult="tcleval([size sampler replica m])"
model="tcleval([size sampler replica model])"
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l_MXN_d lab=HN}
C {lab_pin.sym} 460 400 0 0 {name=l_MXN_g lab=GP}
C {lab_pin.sym} 500 430 0 1 {name=l_MXN_s lab=HN}
C {lab_pin.sym} 500 400 0 1 {name=l_MXN_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=CHN
model="tcleval([size sampler hold_cap model])"
W="tcleval([size sampler hold_cap w])"
L="tcleval([size sampler hold_cap l])"
MF="tcleval([size sampler hold_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 640 370 0 0 {name=l_CHN_t lab=HN}
C {lab_pin.sym} 640 430 0 0 {name=l_CHN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTN
W="tcleval([size sampler steer w])"
L="tcleval([size sampler steer l])"
nf=1
mult="tcleval([size sampler steer m])"
model="tcleval([size sampler steer model])"
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l_MTN_d lab=HN}
C {lab_pin.sym} -20 600 0 0 {name=l_MTN_g lab=PHIT}
C {lab_pin.sym} 20 630 0 1 {name=l_MTN_s lab=XSN}
C {lab_pin.sym} 20 600 0 1 {name=l_MTN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MDN
W="tcleval([size sampler steer w])"
L="tcleval([size sampler steer l])"
nf=1
mult="tcleval([size sampler steer m])"
model="tcleval([size sampler steer model])"
spiceprefix=X
}
C {lab_pin.sym} 180 570 0 1 {name=l_MDN_d lab=VDDA}
C {lab_pin.sym} 140 600 0 0 {name=l_MDN_g lab=PHITB}
C {lab_pin.sym} 180 630 0 1 {name=l_MDN_s lab=XSN}
C {lab_pin.sym} 180 600 0 1 {name=l_MDN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MSN
W="tcleval([size sampler sink w])"
L="tcleval([size sampler sink l])"
nf=1
mult="tcleval([size sampler track_units])"
model="tcleval([size sampler sink model])"
spiceprefix=X
}
C {lab_pin.sym} 340 570 0 1 {name=l_MSN_d lab=XSN}
C {lab_pin.sym} 300 600 0 0 {name=l_MSN_g lab=IBIAS}
C {lab_pin.sym} 340 630 0 1 {name=l_MSN_s lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_MSN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MHN
W="tcleval([size sampler hold_switch w])"
L="tcleval([size sampler hold_switch l])"
nf=1
mult="tcleval([size sampler hold_switch m])"
model="tcleval([size sampler hold_switch model])"
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 1 {name=l_MHN_d lab=GN}
C {lab_pin.sym} 460 600 0 0 {name=l_MHN_g lab=PHIH}
C {lab_pin.sym} 500 630 0 1 {name=l_MHN_s lab=XHN}
C {lab_pin.sym} 500 600 0 1 {name=l_MHN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MHSN
W="tcleval([size sampler sink w])"
L="tcleval([size sampler sink l])"
nf=1
mult="tcleval([size sampler hold_units])"
model="tcleval([size sampler sink model])"
spiceprefix=X
}
C {lab_pin.sym} 660 570 0 1 {name=l_MHSN_d lab=XHN}
C {lab_pin.sym} 620 600 0 0 {name=l_MHSN_g lab=IBIAS}
C {lab_pin.sym} 660 630 0 1 {name=l_MHSN_s lab=VSS}
C {lab_pin.sym} 660 600 0 1 {name=l_MHSN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB
W="tcleval([size sampler sink w])"
L="tcleval([size sampler sink l])"
nf=1
mult="tcleval([size sampler bias_units])"
model="tcleval([size sampler sink model])"
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l_MB_d lab=IBIAS}
C {lab_pin.sym} 780 0 0 0 {name=l_MB_g lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l_MB_s lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l_MB_b lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -80 0 0 {name=p5 lab=HP}
C {opin.sym} -300 -50 0 0 {name=p6 lab=HN}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=PHIT}
C {ipin.sym} -300 10 0 0 {name=p8 lab=PHITB}
C {ipin.sym} -300 40 0 0 {name=p9 lab=PHIH}
C {ipin.sym} -300 70 0 0 {name=p10 lab=IBIAS}

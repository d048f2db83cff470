v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tha_inbuf: degenerated pair with resistive loads and compensation branches I and II} -300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W="tcleval([size inbuf pair w])"
L="tcleval([size inbuf pair l])"
nf=1
mult="tcleval([size inbuf pair m])"
model="tcleval([size inbuf pair model])"
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=OUTN}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=M2
W="tcleval([size inbuf pair w])"
L="tcleval([size inbuf pair l])"
nf=1
mult="tcleval([size inbuf pair m])"
model="tcleval([size inbuf pair model])"
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 1 {name=l_M2_d lab=OUTP}
C {lab_pin.sym} 180 30 0 1 {name=l_M2_s lab=S2}
C {lab_pin.sym} 140 0 0 0 {name=l_M2_g lab=INN}
C {lab_pin.sym} 180 0 0 1 {name=l_M2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MT1
W="tcleval([size inbuf tail w])"
L="tcleval([size inbuf tail l])"
nf=1
mult="tcleval([size inbuf tail_units])"
model="tcleval([size inbuf tail model])"
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=l_MT1_d lab=S1}
C {lab_pin.sym} 340 30 0 1 {name=l_MT1_s lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l_MT1_g lab=IBIAS}
C {lab_pin.sym} 340 0 0 1 {name=l_MT1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MT2
W="tcleval([size inbuf tail w])"
L="tcleval([size inbuf tail l])"
nf=1
mult="tcleval([size inbuf tail_units])"
model="tcleval([size inbuf tail model])"
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l_MT2_d lab=S2}
C {lab_pin.sym} 500 30 0 1 {name=l_MT2_s lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l_MT2_g lab=IBIAS}
C {lab_pin.sym} 500 0 0 1 {name=l_MT2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MB
W="tcleval([size inbuf tail w])"
L="tcleval([size inbuf tail l])"
nf=1
mult="tcleval([size inbuf bias_units])"
model="tcleval([size inbuf tail model])"
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 1 {name=l_MB_d lab=IBIAS}
C {lab_pin.sym} 660 30 0 1 {name=l_MB_s lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MB_g lab=IBIAS}
C {lab_pin.sym} 660 0 0 1 {name=l_MB_b lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 0 0 0 {name=R1A[7:0]
L="tcleval([size inbuf degeneration l])"
model="tcleval([size inbuf degeneration model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 800 -30 0 0 {name=l_R1A_p lab=S1}
C {lab_pin.sym} 800 30 0 0 {name=l_R1A_m lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l_R1A_b lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 0 0 0 {name=R1B[7:0]
L="tcleval([size inbuf degeneration l])"
model="tcleval([size inbuf degeneration model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 900 -30 0 0 {name=l_R1B_p lab=X}
C {lab_pin.sym} 900 30 0 0 {name=l_R1B_m lab=S2}
C {lab_pin.sym} 880 0 0 0 {name=l_R1B_b lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 0 0 0 {name=R2A[7:0]
L="tcleval([size plan source_resistor l])"
model="tcleval([size plan source_resistor model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 1000 -30 0 0 {name=l_R2A_p lab=VDDA}
C {lab_pin.sym} 1000 30 0 0 {name=l_R2A_m lab=OUTN}
C {lab_pin.sym} 980 0 0 0 {name=l_R2A_b lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 0 0 0 {name=R2B[7:0]
L="tcleval([size plan source_resistor l])"
model="tcleval([size plan source_resistor model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 1100 -30 0 0 {name=l_R2B_p lab=VDDA}
C {lab_pin.sym} 1100 30 0 0 {name=l_R2B_m lab=OUTP}
C {lab_pin.sym} 1080 0 0 0 {name=l_R2B_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MA1
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l_MA1_d lab=OUTN}
C {lab_pin.sym} 20 230 0 1 {name=l_MA1_s lab=C1}
C {lab_pin.sym} -20 200 0 0 {name=l_MA1_g lab=GA1}
C {lab_pin.sym} 20 200 0 1 {name=l_MA1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 200 0 0 {name=MB1
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 180 170 0 1 {name=l_MB1_d lab=OUTP}
C {lab_pin.sym} 180 230 0 1 {name=l_MB1_s lab=C1}
C {lab_pin.sym} 140 200 0 0 {name=l_MB1_g lab=GB1}
C {lab_pin.sym} 180 200 0 1 {name=l_MB1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=MDA1
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 1 {name=l_MDA1_d lab=OUTN}
C {lab_pin.sym} 340 230 0 1 {name=l_MDA1_s lab=D1}
C {lab_pin.sym} 300 200 0 0 {name=l_MDA1_g lab=INP}
C {lab_pin.sym} 340 200 0 1 {name=l_MDA1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 200 0 0 {name=MDB1
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l_MDB1_d lab=OUTP}
C {lab_pin.sym} 500 230 0 1 {name=l_MDB1_s lab=D1}
C {lab_pin.sym} 460 200 0 0 {name=l_MDB1_g lab=INP}
C {lab_pin.sym} 500 200 0 1 {name=l_MDB1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MS1
W="tcleval([size comp switch w])"
L="tcleval([size comp switch l])"
nf=1
mult="tcleval([size comp switch m])"
model="tcleval([size comp switch model])"
spiceprefix=X
}
C {lab_pin.sym} 660 170 0 1 {name=l_MS1_d lab=C1}
C {lab_pin.sym} 660 230 0 1 {name=l_MS1_s lab=T1}
C {lab_pin.sym} 620 200 0 0 {name=l_MS1_g lab=COMPEN}
C {lab_pin.sym} 660 200 0 1 {name=l_MS1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSD1
W="tcleval([size comp switch w])"
L="tcleval([size comp switch l])"
nf=1
mult="tcleval([size comp switch m])"
model="tcleval([size comp switch model])"
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l_MSD1_d lab=D1}
C {lab_pin.sym} 820 230 0 1 {name=l_MSD1_s lab=T1}
C {lab_pin.sym} 780 200 0 0 {name=l_MSD1_g lab=COMPENB}
C {lab_pin.sym} 820 200 0 1 {name=l_MSD1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MTB1
W="tcleval([size inbuf tail w])"
L="tcleval([size inbuf tail l])"
nf=1
mult="tcleval([size comp tail_units])"
model="tcleval([size inbuf tail model])"
spiceprefix=X
}
C {lab_pin.sym} 980 170 0 1 {name=l_MTB1_d lab=T1}
C {lab_pin.sym} 980 230 0 1 {name=l_MTB1_s lab=VSS}
C {lab_pin.sym} 940 200 0 0 {name=l_MTB1_g lab=IBIAS}
C {lab_pin.sym} 980 200 0 1 {name=l_MTB1_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CCB1
model="tcleval([size comp sense_cap model])"
W="tcleval([size comp sense_cap w])"
L="tcleval([size comp sense_cap l])"
MF="tcleval([size comp sense_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 1100 170 0 0 {name=l_CCB1_t lab=GB1}
C {lab_pin.sym} 1100 230 0 0 {name=l_CCB1_b lab=S1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CCA1
model="tcleval([size comp sense_cap model])"
W="tcleval([size comp sense_cap w])"
L="tcleval([size comp sense_cap l])"
MF="tcleval([size comp sense_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 1200 170 0 0 {name=l_CCA1_t lab=GA1}
C {lab_pin.sym} 1200 230 0 0 {name=l_CCA1_b lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CSH1
model="tcleval([size comp shunt_cap model])"
W="tcleval([size comp shunt_cap w])"
L="tcleval([size comp shunt_cap l])"
MF="tcleval([size comp shunt_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 1300 170 0 0 {name=l_CSH1_t lab=GA1}
C {lab_pin.sym} 1300 230 0 0 {name=l_CSH1_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 200 0 0 {name=RBA1
L="tcleval([size comp sense_resistor l])"
model="tcleval([size comp sense_resistor model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 1400 170 0 0 {name=l_RBA1_p lab=INP}
C {lab_pin.sym} 1400 230 0 0 {name=l_RBA1_m lab=GA1}
C {lab_pin.sym} 1380 200 0 0 {name=l_RBA1_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 200 0 0 {name=RBB1
L="tcleval([size comp sense_resistor l])"
model="tcleval([size comp sense_resistor model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 1500 170 0 0 {name=l_RBB1_p lab=INP}
C {lab_pin.sym} 1500 230 0 0 {name=l_RBB1_m lab=GB1}
C {lab_pin.sym} 1480 200 0 0 {name=l_RBB1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MA2
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l_MA2_d lab=OUTP}
C {lab_pin.sym} 20 430 0 1 {name=l_MA2_s lab=C2}
C {lab_pin.sym} -20 400 0 0 {name=l_MA2_g lab=GA2}
C {lab_pin.sym} 20 400 0 1 {name=l_MA2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=MB2
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 180 370 0 1 {name=l_MB2_d lab=OUTN}
C {lab_pin.sym} 180 430 0 1 {name=l_MB2_s lab=C2}
C {lab_pin.sym} 140 400 0 0 {name=l_MB2_g lab=GB2}
C {lab_pin.sym} 180 400 0 1 {name=l_MB2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=MDA2
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 340 370 0 1 {name=l_MDA2_d lab=OUTP}
C {lab_pin.sym} 340 430 0 1 {name=l_MDA2_s lab=D2}
C {lab_pin.sym} 300 400 0 0 {name=l_MDA2_g lab=INN}
C {lab_pin.sym} 340 400 0 1 {name=l_MDA2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MDB2
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval([size comp pair m])"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l_MDB2_d lab=OUTN}
C {lab_pin.sym} 500 430 0 1 {name=l_MDB2_s lab=D2}
C {lab_pin.sym} 460 400 0 0 {name=l_MDB2_g lab=INN}
C {lab_pin.sym} 500 400 0 1 {name=l_MDB2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MS2
W="tcleval([size comp switch w])"
L="tcleval([size comp switch l])"
nf=1
mult="tcleval([size comp switch m])"
model="tcleval([size comp switch model])"
spiceprefix=X
}
C {lab_pin.sym} 660 370 0 1 {name=l_MS2_d lab=C2}
C {lab_pin.sym} 660 430 0 1 {name=l_MS2_s lab=T2}
C {lab_pin.sym} 620 400 0 0 {name=l_MS2_g lab=COMPEN}
C {lab_pin.sym} 660 400 0 1 {name=l_MS2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MSD2
W="tcleval([size comp switch w])"
L="tcleval([size comp switch l])"
nf=1
mult="tcleval([size comp switch m])"
model="tcleval([size comp switch model])"
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=l_MSD2_d lab=D2}
C {lab_pin.sym} 820 430 0 1 {name=l_MSD2_s lab=T2}
C {lab_pin.sym} 780 400 0 0 {name=l_MSD2_g lab=COMPENB}
C {lab_pin.sym} 820 400 0 1 {name=l_MSD2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MTB2
W="tcleval([size inbuf tail w])"
L="tcleval([size inbuf tail l])"
nf=1
mult="tcleval([size comp tail_units])"
model="tcleval([size inbuf tail model])"
spiceprefix=X
}
C {lab_pin.sym} 980 370 0 1 {name=l_MTB2_d lab=T2}
C {lab_pin.sym} 980 430 0 1 {name=l_MTB2_s lab=VSS}
C {lab_pin.sym} 940 400 0 0 {name=l_MTB2_g lab=IBIAS}
C {lab_pin.sym} 980 400 0 1 {name=l_MTB2_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CCB2
model="tcleval([size comp sense_cap model])"
W="tcleval([size comp sense_cap w])"
L="tcleval([size comp sense_cap l])"
MF="tcleval([size comp sense_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 1100 370 0 0 {name=l_CCB2_t lab=GB2}
C {lab_pin.sym} 1100 430 0 0 {name=l_CCB2_b lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CCA2
model="tcleval([size comp sense_cap model])"
W="tcleval([size comp sense_cap w])"
L="tcleval([size comp sense_cap l])"
MF="tcleval([size comp sense_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 1200 370 0 0 {name=l_CCA2_t lab=GA2}
C {lab_pin.sym} 1200 430 0 0 {name=l_CCA2_b lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CSH2
model="tcleval([size comp shunt_cap model])"
W="tcleval([size comp shunt_cap w])"
L="tcleval([size comp shunt_cap l])"
MF="tcleval([size comp shunt_cap m])"
spiceprefix=X
}
C {lab_pin.sym} 1300 370 0 0 {name=l_CSH2_t lab=GA2}
C {lab_pin.sym} 1300 430 0 0 {name=l_CSH2_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 400 0 0 {name=RBA2
L="tcleval([size comp sense_resistor l])"
model="tcleval([size comp sense_resistor model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 1400 370 0 0 {name=l_RBA2_p lab=INN}
C {lab_pin.sym} 1400 430 0 0 {name=l_RBA2_m lab=GA2}
C {lab_pin.sym} 1380 400 0 0 {name=l_RBA2_b lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 400 0 0 {name=RBB2
L="tcleval([size comp sense_resistor l])"
model="tcleval([size comp sense_resistor model])"
spiceprefix=X
mult="tcleval(1)"
}
C {lab_pin.sym} 1500 370 0 0 {name=l_RBB2_p lab=INN}
C {lab_pin.sym} 1500 430 0 0 {name=l_RBB2_m lab=GB2}
C {lab_pin.sym} 1480 400 0 0 {name=l_RBB2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l_MIP_d lab=COMPENB}
C {lab_pin.sym} 20 570 0 1 {name=l_MIP_s lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l_MIP_g lab=COMPEN}
C {lab_pin.sym} 20 600 0 1 {name=l_MIP_b lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MIN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 570 0 1 {name=l_MIN_d lab=COMPENB}
C {lab_pin.sym} 180 630 0 1 {name=l_MIN_s lab=VSS}
C {lab_pin.sym} 140 600 0 0 {name=l_MIN_g lab=COMPEN}
C {lab_pin.sym} 180 600 0 1 {name=l_MIN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 600 0 0 {name=MXP
W="tcleval([size inbuf pair w])"
L="tcleval([size inbuf pair l])"
nf=1
mult="tcleval(4)"
model="tcleval([size inbuf pair model])"
spiceprefix=X
}
C {lab_pin.sym} 340 570 0 1 {name=l_MXP_d lab=VSS}
C {lab_pin.sym} 340 630 0 1 {name=l_MXP_s lab=VSS}
C {lab_pin.sym} 300 600 0 0 {name=l_MXP_g lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_MXP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 600 0 0 {name=MXB
W="tcleval([size comp pair w])"
L="tcleval([size comp pair l])"
nf=1
mult="tcleval(4)"
model="tcleval([size comp pair model])"
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 1 {name=l_MXB_d lab=VSS}
C {lab_pin.sym} 500 630 0 1 {name=l_MXB_s lab=VSS}
C {lab_pin.sym} 460 600 0 0 {name=l_MXB_g lab=VSS}
C {lab_pin.sym} 500 600 0 1 {name=l_MXB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MXT
W="tcleval([size inbuf tail w])"
L="tcleval([size inbuf tail l])"
nf=1
mult="tcleval(6)"
model="tcleval([size inbuf tail model])"
spiceprefix=X
}
C {lab_pin.sym} 660 570 0 1 {name=l_MXT_d lab=VSS}
C {lab_pin.sym} 660 630 0 1 {name=l_MXT_s lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l_MXT_g lab=VSS}
C {lab_pin.sym} 660 600 0 1 {name=l_MXT_b lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 600 0 0 {name=RX
L="tcleval([size plan source_resistor l])"
model="tcleval([size plan source_resistor model])"
spiceprefix=X
mult="tcleval(2)"
}
C {lab_pin.sym} 800 570 0 0 {name=l_RX_p lab=VSS}
C {lab_pin.sym} 800 630 0 0 {name=l_RX_m lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l_RX_b lab=VSS}
C {iopin.sym} -300 -170 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -110 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -50 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -20 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 10 0 0 {name=p7 lab=COMPEN}
C {ipin.sym} -300 40 0 0 {name=p8 lab=IBIAS}

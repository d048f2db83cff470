* build/netlist/tha_inbuf.spice of commit f475edf as make sizes netlist writes it, with its first line, the schematic's path, replaced by this one
.subckt tha_inbuf VDDA VSS INP INN OUTP OUTN COMPEN IBIAS
*.PININFO VDDA:B VSS:B INP:I INN:I OUTP:O OUTN:O COMPEN:I IBIAS:I
XM1 OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=28
XM2 OUTP INN S2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=28
XMT1 S1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=79
XMT2 S2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=79
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2
XR1A[7] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1A[6] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1A[5] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1A[4] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1A[3] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1A[2] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1A[1] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1A[0] X S1 VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[7] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[6] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[5] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[4] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[3] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[2] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[1] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR1B[0] S2 X VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[7] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[6] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[5] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[4] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[3] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[2] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[1] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2A[0] OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[7] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[6] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[5] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[4] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[3] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[2] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[1] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XR2B[0] OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=1 m=1
XMA1 OUTN GA1 C1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMB1 OUTP GB1 C1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMDA1 OUTN INP D1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMDB1 OUTP INP D1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMS1 C1 COMPEN T1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMSD1 D1 COMPENB T1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMTB1 T1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=17
XCCB1 GB1 S1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCCA1 GA1 INP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCSH1 GA1 VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=3
XRBA1 GA1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XRBB1 GB1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XMA2 OUTP GA2 C2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMB2 OUTN GB2 C2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMDA2 OUTP INN D2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMDB2 OUTN INN D2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=14
XMS2 C2 COMPEN T2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMSD2 D2 COMPENB T2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMTB2 T2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=17
XCCB2 GB2 S2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCCA2 GA2 INN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCSH2 GA2 VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=3
XRBA2 GA2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XRBB2 GB2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XMIP COMPENB COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMIN COMPENB COMPEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMXP VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=4
XMXB VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=4
XMXT VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=6
XRX VSS VSS VSS sky130_fd_pr__res_high_po_2p85 L=22.9 mult=2 m=2
XMPC1 C1 COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMPD1 D1 COMPENB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMPC2 C2 COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMPD2 D2 COMPENB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends

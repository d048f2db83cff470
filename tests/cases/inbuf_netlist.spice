** netlist of tha_inbuf as xschem writes it, for the variant writer
.subckt tha_inbuf VDDA VSS INP INN OUTP OUTN COMPEN IBIAS
*.PININFO VDDA:B VSS:B INP:I INN:I OUTP:O OUTN:O COMPEN:I IBIAS:I
XM1 OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=12
XM2 OUTP INN S2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=12
XMT1 S1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=57
XMT2 S2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=57
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2
XR1A X S1 VSS sky130_fd_pr__res_high_po_2p85 L=1.9 mult=1 m=1
XR1B S2 X VSS sky130_fd_pr__res_high_po_2p85 L=1.9 mult=1 m=1
XR2A OUTN VDDA VSS sky130_fd_pr__res_high_po_2p85 L=1.9 mult=1 m=1
XR2B OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 L=1.9 mult=1 m=1
XMA1 OUTN GA1 C1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMB1 OUTP GB1 C1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMDA1 OUTN INP D1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMDB1 OUTP INP D1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMS1 C1 COMPEN T1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMSD1 D1 COMPENB T1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMTB1 T1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=39
XCCB1 GB1 S1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCCA1 GA1 INP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCSH1 GA1 VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=6
XRBA1 GA1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XRBB1 GB1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XMA2 OUTP GA2 C2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMB2 OUTN GB2 C2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMDA2 OUTP INN D2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMDB2 OUTN INN D2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=41
XMS2 C2 COMPEN T2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMSD2 D2 COMPENB T2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=4
XMTB2 T2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=39
XCCB2 GB2 S2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCCA2 GA2 INN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=8
XCSH2 GA2 VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 m=6
XRBA2 GA2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XRBB2 GB2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XMIP COMPENB COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMIN COMPENB COMPEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMXP VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=4
XMXB VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=4
XMXT VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=6
XRX VSS VSS VSS sky130_fd_pr__res_high_po_2p85 L=1.9 mult=2 m=2
.ends

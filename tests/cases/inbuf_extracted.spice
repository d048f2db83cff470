* tha_inbuf shaped as extraction writes it: one line a device, numbered names,
* drain and source in either order, continuation lines and wiring capacitance
.subckt tha_inbuf VDDA VSS INP INN OUTP OUTN COMPEN IBIAS
X0 S1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.35
X1 OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.35
X2 OUTP INN S2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.35
X3 S2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.35
X4 VSS IBIAS S1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X5 S1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X6 S2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X7 VSS IBIAS S2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X9 X S1 VSS sky130_fd_pr__res_high_po_2p85 l=1.9
X10 S2 X VSS sky130_fd_pr__res_high_po_2p85 l=1.9
X11 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=1.9
X12 OUTP VDDA VSS sky130_fd_pr__res_high_po_2p85 l=1.9
X13 OUTN GA1 C1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X14 C1 GA1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X15 OUTN GA1 C1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X16 C1 GA1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X17 OUTP GB1 C1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X18 C1 GB1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X19 OUTP GB1 C1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X20 C1 GB1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X21 OUTN INP D1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X22 D1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X23 T1 COMPEN C1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X24 D1 COMPENB T1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X25 T1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X26 VSS IBIAS T1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X27 VSS IBIAS T1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X28 GB1 S1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X29 GA1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X30 GA1 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X31 GA1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X32 GB1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X33 OUTP GA2 C2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X34 C2 GA2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X35 OUTP GA2 C2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X36 C2 GA2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X37 OUTN GB2 C2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X38 C2 GB2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X39 OUTN GB2 C2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X40 C2 GB2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X41 OUTP INN D2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X42 D2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X43 C2 COMPEN T2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X44 T2 COMPENB D2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X45 T2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X46 VSS IBIAS T2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X47 T2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X48 GB2 S2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X49 GA2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X50 GA2 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X51 GA2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X52 GB2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X53 COMPENB COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8
+ ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X54 VSS COMPEN COMPENB VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 OUTN VSS 4.1e-14
Cw1 OUTP VSS 4.2e-14
Cw2 GA1 S1 1.3e-16
Cw3 S1 X 2.2e-15
.ends

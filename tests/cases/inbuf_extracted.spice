* cut from build/extracted/tha_inbuf.spice of commit f475edf, written by signoff extract signoff/tha.toml tha_inbuf after make sizes layout: every device line and the wiring capacitance on OUTP and OUTN, the rest of the wiring capacitance left out
.subckt tha_inbuf VDDA VSS INP INN OUTP OUTN COMPEN IBIAS
X0 OUTP gb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X1 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X3 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X4 d2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X5 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X6 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X7 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X8 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X9 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X10 OUTP gb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X11 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X12 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X13 OUTP ga2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X14 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X15 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X16 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X17 d2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X18 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X19 c1 ga1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X20 OUTN INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X21 c2 COMPEN t2 VSS sky130_fd_pr__nfet_01v8 ad=1.725 pd=10.69 as=1 ps=5.4 w=5 l=0.15
X22 OUTP ga2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X23 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X24 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X25 ga2 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X26 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X27 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X28 c1 COMPEN t1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X29 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X30 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X31 compenb COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X32 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X33 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X34 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X35 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X36 OUTN gb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X37 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X38 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X39 OUTN ga1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X40 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X41 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X42 c2 ga2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X43 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X44 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X45 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X46 OUTN INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X47 d2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X48 d1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X49 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X50 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X51 OUTP INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X52 OUTN ga1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X53 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X54 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X55 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X56 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X57 OUTN gb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X58 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X59 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X60 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X61 OUTN gb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X62 ga1 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X63 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X64 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X65 OUTN INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X66 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X67 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X68 d2 compenb t2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X69 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X70 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X71 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X72 c1 gb1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X73 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X74 d1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X75 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X76 c2 gb2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X77 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X78 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X79 c1 ga1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X80 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X81 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X82 d1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X83 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X84 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=148.77 ps=1.09966k w=4 l=1
X85 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X86 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X87 c1 ga1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X88 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X89 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X90 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X91 c2 ga2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X92 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X93 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X94 OUTP gb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X95 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X96 c2 ga2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X97 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X98 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X99 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X100 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X101 c2 COMPEN t2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X102 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X103 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X104 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X105 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X106 OUTN ga1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X107 OUTP INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X108 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X109 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X110 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X111 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X112 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X113 OUTP INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X114 OUTN INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X115 OUTN gb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X116 c1 gb1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X117 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X118 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X119 OUTN gb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X120 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X121 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X122 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X123 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X124 OUTN INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X125 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X126 d1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X127 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X128 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X129 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X130 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X131 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X132 c2 gb2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X133 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X134 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X135 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X136 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X137 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X138 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X139 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X140 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X141 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X142 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X143 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X144 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X145 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X146 d2 compenb t2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X147 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X148 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X149 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X150 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X151 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X152 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X153 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X154 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X155 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X156 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X157 OUTP INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X158 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X159 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X160 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X161 d1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X162 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X163 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X164 d2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X165 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X166 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X167 OUTP ga2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X168 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X169 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X170 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X171 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X172 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X173 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X174 d1 compenb t1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X175 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X176 c2 COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X177 OUTP INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X178 d1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X179 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X180 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X181 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X182 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X183 c1 gb1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X184 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X185 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X186 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X187 OUTP ga2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X188 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X189 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X190 d2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X191 OUTN INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X192 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X193 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X194 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X195 OUTN INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X196 c1 ga1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X197 d1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X198 c2 gb2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X199 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X200 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X201 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X202 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X203 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X204 d1 compenb VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X205 c1 ga1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X206 ga1 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X207 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X208 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X209 c1 COMPEN t1 VSS sky130_fd_pr__nfet_01v8 ad=1.725 pd=10.69 as=1 ps=5.4 w=5 l=0.15
X210 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X211 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X212 OUTP INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X213 t1 COMPEN c1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1.725 ps=10.69 w=5 l=0.15
X214 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X215 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X216 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X217 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X218 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X219 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X220 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X221 d2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X222 d1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X223 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X224 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X225 ga2 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X226 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X227 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X228 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X229 OUTP INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X230 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X231 c1 gb1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X232 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X233 ga1 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X234 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X235 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X236 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X237 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X238 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X239 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X240 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X241 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X242 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X243 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X244 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X245 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X246 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X247 t1 compenb d1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X248 c2 gb2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X249 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X250 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X251 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X252 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X253 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X254 compenb COMPEN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X255 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X256 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X257 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X258 gb1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X259 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X260 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X261 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X262 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X263 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X264 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X265 t1 COMPEN c1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X266 OUTN INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X267 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X268 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X269 d2 compenb VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X270 ga2 VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X271 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X272 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X273 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X274 OUTN ga1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X275 c2 ga2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X276 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X277 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X278 d2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X279 OUTP INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X280 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X281 d2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X282 OUTP ga2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X283 d1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X284 OUTN INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X285 OUTN ga1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X286 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X287 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X288 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X289 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X290 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X291 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X292 c1 ga1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X293 OUTN ga1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X294 t2 compenb d2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X295 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X296 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X297 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X298 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X299 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X300 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X301 OUTN gb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X302 c1 gb1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X303 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X304 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X305 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X306 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X307 c1 gb1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X308 ga2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X309 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X310 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X311 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X312 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X313 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X314 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X315 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X316 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X317 OUTP gb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X318 c2 gb2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X319 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X320 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X321 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X322 d1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X323 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X324 c2 gb2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X325 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X326 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X327 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X328 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X329 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X330 t2 COMPEN c2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X331 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X332 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X333 OUTN INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X334 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.35
X335 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X336 gb2 INN VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X337 c1 ga1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X338 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X339 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X340 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X341 c1 COMPEN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X342 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X343 OUTP INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X344 d1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X345 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X346 c2 ga2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X347 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X348 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X349 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X350 c2 ga2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X351 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X352 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X353 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X354 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X355 d2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X356 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X357 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X358 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X359 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X360 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X361 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X362 t2 compenb d2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X363 OUTN ga1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X364 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X365 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X366 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X367 OUTP gb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X368 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X369 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X370 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X371 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X372 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X373 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.35
X374 c2 ga2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X375 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X376 OUTP gb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X377 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X378 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X379 OUTP INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X380 x s1 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X381 d2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X382 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X383 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X384 d1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X385 d1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X386 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X387 OUTN INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X388 OUTP ga2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X389 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X390 ga2 INN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X391 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X392 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X393 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X394 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X395 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X396 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X397 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X398 OUTP ga2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X399 ga1 INP VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X400 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X401 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X402 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X403 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X404 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X405 VSS IBIAS s2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X406 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X407 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X408 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X409 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X410 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X411 t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X412 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X413 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X414 gb1 s1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X415 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X416 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X417 OUTN INN d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X418 OUTN INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X419 x s2 VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X420 d1 INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X421 t2 COMPEN c2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1.725 ps=10.69 w=5 l=0.15
X422 d2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X423 VSS IBIAS s1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X424 OUTP INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X425 t1 compenb d1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X426 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X427 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X428 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X429 OUTP gb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X430 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X431 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X432 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X433 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.35
X434 VSS IBIAS t1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X435 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X436 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X437 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X438 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X439 VSS IBIAS t2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X440 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X441 d2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X442 t2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X443 OUTN INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X444 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X445 VDDA OUTN VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X446 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X447 OUTP INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X448 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X449 OUTN gb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X450 ga1 INP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X451 d2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X452 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X453 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X454 OUTP INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X455 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X456 d1 compenb t1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X457 c1 gb1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X458 VDDA OUTP VSS sky130_fd_pr__res_high_po_2p85 l=22.9
X459 gb2 s2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X460 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X461 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X462 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X463 s1 INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X464 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X465 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X466 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.35
X467 c2 gb2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X468 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X469 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X470 s1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X471 d2 INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X472 s2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X473 OUTP INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
Cw2 COMPEN OUTN 1.125e-17
Cw3 COMPEN OUTP 1.0923e-16
Cw26 INN OUTN 2.13666e-15
Cw27 INN OUTP 6.23876e-15
Cw40 INP OUTN 6.32034e-15
Cw41 INP OUTP 2.2025e-15
Cw54 OUTN OUTP 1.43922e-14
Cw55 OUTN VDDA 2.04e-18
Cw56 OUTN VSS 3.70768e-14
Cw57 OUTN c1 1.11909e-14
Cw58 OUTN c2 8.31581e-15
Cw59 OUTN compenb 1.412e-17
Cw60 OUTN d1 1.11891e-14
Cw61 OUTN d2 8.31406e-15
Cw62 OUTN ga1 2.1696e-15
Cw63 OUTN ga2 5.192e-17
Cw64 OUTN gb1 9.562e-17
Cw65 OUTN gb2 2.05132e-15
Cw66 OUTN s1 3.95602e-14
Cw67 OUTN s2 5.64707e-15
Cw68 OUTN t2 1.12e-18
Cw69 OUTP VDDA 8.08e-18
Cw70 OUTP VSS 4.9494e-14
Cw71 OUTP c1 6.84508e-15
Cw72 OUTP c2 8.23653e-15
Cw73 OUTP compenb 2.43095e-15
Cw74 OUTP d1 6.8414e-15
Cw75 OUTP d2 8.23881e-15
Cw76 OUTP ga1 5.049e-17
Cw77 OUTP ga2 2.17506e-15
Cw78 OUTP gb1 2.0478e-15
Cw79 OUTP gb2 9.461e-17
Cw80 OUTP s1 2.56576e-15
Cw81 OUTP s2 4.05703e-14
Cw82 OUTP t1 1.24e-18
.ends tha_inbuf

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tha: bias, input buffer, sampler and output buffer} -300 -400 0 0 0.4 0.4 {}
C {tha_bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 0 -120 0 0 {name=l_xbias_VDDA lab=VDDA}
C {lab_pin.sym} 0 120 0 0 {name=l_xbias_VSS lab=VSS}
C {lab_pin.sym} -120 -60 0 1 {name=l_xbias_IBIAS lab=IBIAS}
C {lab_pin.sym} 120 -60 0 0 {name=l_xbias_IB_INBUF lab=IB_INBUF}
C {lab_pin.sym} 120 -20 0 0 {name=l_xbias_IB_SAMPLER lab=IB_SAMPLER}
C {lab_pin.sym} 120 20 0 0 {name=l_xbias_IB_OUTBUF lab=IB_OUTBUF}
C {tha_inbuf.sym} 400 0 0 0 {name=xinbuf}
C {lab_pin.sym} 400 -140 0 0 {name=l_xinbuf_VDDA lab=VDDA}
C {lab_pin.sym} 400 140 0 0 {name=l_xinbuf_VSS lab=VSS}
C {lab_pin.sym} 280 -60 0 1 {name=l_xinbuf_INP lab=INP}
C {lab_pin.sym} 280 -20 0 1 {name=l_xinbuf_INN lab=INN}
C {lab_pin.sym} 520 -40 0 0 {name=l_xinbuf_OUTP lab=BP}
C {lab_pin.sym} 520 0 0 0 {name=l_xinbuf_OUTN lab=BN}
C {lab_pin.sym} 280 40 0 1 {name=l_xinbuf_COMPEN lab=COMPEN}
C {lab_pin.sym} 280 80 0 1 {name=l_xinbuf_IBIAS lab=IB_INBUF}
C {tha_sampler.sym} 800 0 0 0 {name=xsampler}
C {lab_pin.sym} 800 -160 0 0 {name=l_xsampler_VDDA lab=VDDA}
C {lab_pin.sym} 800 160 0 0 {name=l_xsampler_VSS lab=VSS}
C {lab_pin.sym} 680 -100 0 1 {name=l_xsampler_INP lab=BP}
C {lab_pin.sym} 680 -60 0 1 {name=l_xsampler_INN lab=BN}
C {lab_pin.sym} 920 -20 0 0 {name=l_xsampler_HP lab=HP}
C {lab_pin.sym} 920 20 0 0 {name=l_xsampler_HN lab=HN}
C {lab_pin.sym} 680 -20 0 1 {name=l_xsampler_PHIT lab=PHIT}
C {lab_pin.sym} 680 20 0 1 {name=l_xsampler_PHITB lab=PHITB}
C {lab_pin.sym} 680 60 0 1 {name=l_xsampler_PHIH lab=PHIH}
C {lab_pin.sym} 680 100 0 1 {name=l_xsampler_IBIAS lab=IB_SAMPLER}
C {tha_outbuf.sym} 1200 0 0 0 {name=xoutbuf}
C {lab_pin.sym} 1200 -140 0 0 {name=l_xoutbuf_VDDA lab=VDDA}
C {lab_pin.sym} 1200 140 0 0 {name=l_xoutbuf_VSS lab=VSS}
C {lab_pin.sym} 1080 -80 0 1 {name=l_xoutbuf_INP lab=HP}
C {lab_pin.sym} 1080 -40 0 1 {name=l_xoutbuf_INN lab=HN}
C {lab_pin.sym} 1320 -80 0 0 {name=l_xoutbuf_OUTP lab=OUTP}
C {lab_pin.sym} 1320 -40 0 0 {name=l_xoutbuf_OUTN lab=OUTN}
C {lab_pin.sym} 1080 0 0 1 {name=l_xoutbuf_IBIAS lab=IB_OUTBUF}
C {lab_pin.sym} 1080 40 0 1 {name=l_xoutbuf_OFFP lab=OFFP}
C {lab_pin.sym} 1080 80 0 1 {name=l_xoutbuf_OFFN lab=OFFN}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -80 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -50 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=PHIT}
C {ipin.sym} -300 10 0 0 {name=p8 lab=PHITB}
C {ipin.sym} -300 40 0 0 {name=p9 lab=PHIH}
C {ipin.sym} -300 70 0 0 {name=p10 lab=COMPEN}
C {ipin.sym} -300 100 0 0 {name=p11 lab=IBIAS}
C {ipin.sym} -300 130 0 0 {name=p12 lab=OFFP}
C {ipin.sym} -300 160 0 0 {name=p13 lab=OFFN}

* stand-in of tha for the noise bench: each hold node is an RC of 1 kohm and
* 1 pF behind half the input, each output an RC of 1 kohm and 0.3 pF (0.5 pF
* with the bench's load) behind 0.8 of its hold node, and each gate a 100 fF
* capacitor coupled to its hold node by 10 fF; the sources are ideal, so the
* resistors alone are noisy
.subckt tha VDDA VSS INP INN OUTP OUTN PHIT PHITB PHIH COMPEN IBIAS OFFP OFFN
EHP dp VSS INP VSS 0.5
EHN dn VSS INN VSS 0.5
RHP dp hp 1k
RHN dn hn 1k
CHP hp VSS 1p
CHN hn VSS 1p
EOP ep VSS hp VSS 0.8
EON en VSS hn VSS 0.8
ROP ep OUTP 1k
RON en OUTN 1k
COP OUTP VSS 300f
CON OUTN VSS 300f
xsampler hp hn VSS sampler_standin
RDD VDDA VSS 1k
RIB IBIAS VSS 10k
RPT PHIT VSS 1meg
RPB PHITB VSS 1meg
RPH PHIH VSS 1meg
RCE COMPEN VSS 1meg
RFP OFFP VSS 1meg
RFN OFFN VSS 1meg
.ends
.subckt sampler_standin hp hn vss
CGP gp vss 100f
CGN gn vss 100f
CCP gp hp 10f
CCN gn hn 10f
RGP gp vss 1g
RGN gn vss 1g
.ends

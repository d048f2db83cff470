* ideal stand-in of tha: a unit-gain buffer (B), a switch and hold capacitor
* on each side (H), and an output stage of gain "gain" whose differential
* output carries "offset_out" at zero input, "ramp" volts a second of drift,
* and the trim pins as "sense_p" and "sense_n" volts of OUTP and OUTN per
* volt on OFFP and OFFN (10 kOhm each, so 20 uA gives 0.2 V)
.subckt tha VDDA VSS INP INN OUTP OUTN PHIT PHITB PHIH COMPEN IBIAS OFFP OFFN
+ gain=0.45 offset_out=2m ramp=0 sense_p=0.1 sense_n=0.1
EBP bp VSS INP VSS 1
EBN bn VSS INN VSS 1
SP bp hp PHIT VSS track
SN bn hn PHIT VSS track
.model track sw vt=0.9 vh=0 ron=200 roff=1e15
CHP hp VSS 1p
CHN hn VSS 1p
BOP OUTP VSS v = 0.5 + gain/2*(v(hp)-v(hn)) + offset_out/2 + ramp/2*time - sense_p*v(OFFP)
BON OUTN VSS v = 0.5 - gain/2*(v(hp)-v(hn)) - offset_out/2 - ramp/2*time - sense_n*v(OFFN)
ROFP OFFP VSS 10k
ROFN OFFN VSS 10k
RIB IBIAS VSS 10k
RPB PHITB VSS 1meg
RPH PHIH VSS 1meg
RCE COMPEN VSS 1meg
RDD VDDA VSS 1meg
.ends

* linear stand-in of tha: a switch and hold capacitor on each side, a coupling
* capacitor across the open switch, and an output buffer of fixed gain
.subckt tha VDDA VSS INP INN OUTP OUTN PHIT PHITB PHIH COMPEN IBIAS OFFP OFFN
SP INP HP PHIT VSS track
SN INN HN PHIT VSS track
.model track sw vt=0.9 vh=0 ron=200 roff=1e15
CCP INP HP 20f
CCN INN HN 20f
CHP HP VSS 1p
CHN HN VSS 1p
EOP OUTP VSS HP VSS 0.8
EON OUTN VSS HN VSS 0.8
RIB IBIAS VSS 10k
RPB PHITB VSS 1meg
RPH PHIH VSS 1meg
RCE COMPEN VSS 1meg
ROP OFFP VSS 1meg
RON OFFN VSS 1meg
RDD VDDA VSS 1meg
.ends

* stand-in of tha with known supply currents: 1.2 mA through a resistor, and
* 0.1 mA/V of the hold phase while PHIH is high; IBIAS and the phases go to VSS
.subckt tha VDDA VSS INP INN OUTP OUTN PHIT PHITB PHIH COMPEN IBIAS OFFP OFFN
RDD VDDA VSS 1k
GH VDDA VSS PHIH VSS 0.1m
RIB IBIAS VSS 10k
RIP INP VSS 1meg
RIN INN VSS 1meg
ROP OUTP VSS 1meg
RON OUTN VSS 1meg
RPT PHIT VSS 1meg
RPB PHITB VSS 1meg
RPH PHIH VSS 1meg
RCE COMPEN VSS 1meg
RFP OFFP VSS 1meg
RFN OFFN VSS 1meg
.ends

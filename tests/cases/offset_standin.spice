* ideal stand-in of tha with a known offset and trim
* B: the input plus offset_in, differential; H: a switch and hold capacitor
* on each side; OUT: gain times H, plus offset_out at zero input and ramp
* volts a second, with the gain rising by creep a second
* trim: OFFP and OFFN have 10 kOhm to VSS, so 20 uA gives 0.2 V, which
* lowers OUTP by sense_p and OUTN by sense_n volts a volt; swap_p and swap_n
* put a pin's copy on the other output
.subckt tha VDDA VSS INP INN OUTP OUTN PHIT PHITB PHIH COMPEN IBIAS OFFP OFFN
+ gain=0.45 offset_in=0 offset_out=2m ramp=0 creep=0
+ sense_p=0.1 sense_n=0.1 swap_p=0 swap_n=0
BBP bp VSS v = v(INP) + offset_in/2
BBN bn VSS v = v(INN) - offset_in/2
SP bp hp PHIT VSS track
SN bn hn PHIT VSS track
.model track sw vt=0.9 vh=0 ron=200 roff=1e15
CHP hp VSS 1p
CHN hn VSS 1p
BOP OUTP VSS v = 0.5 + gain*(1 + creep*time)/2*(v(hp)-v(hn)) + offset_out/2 + ramp/2*time
+ - sense_p*(1-swap_p)*v(OFFP) - sense_n*swap_n*v(OFFN)
BON OUTN VSS v = 0.5 - gain*(1 + creep*time)/2*(v(hp)-v(hn)) - offset_out/2 - ramp/2*time
+ - sense_n*(1-swap_n)*v(OFFN) - sense_p*swap_p*v(OFFP)
ROFP OFFP VSS 10k
ROFN OFFN VSS 10k
RIB IBIAS VSS 10k
RPB PHITB VSS 1meg
RPH PHIH VSS 1meg
RCE COMPEN VSS 1meg
RDD VDDA VSS 1meg
.ends

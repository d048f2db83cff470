# VSS on a tap 0.1 um inside the ring, whose wells Magic joins to the ring's
device 0 0
ring
fill psd,li -580 0 -500 200
fill psc -557 40 -523 74
fill mcon -557 126 -523 160
fill m1 -580 100 -500 200
label VSS -580 100 -500 200

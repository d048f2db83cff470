device 0 0
fill m1 -800 -800 -600 -600
label VSS -800 -800 -600 -600

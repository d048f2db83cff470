device 0 0
ring
label GND -800 -800 -600 -600
fill m1 400 500 500 600
label VSS 400 500 500 600

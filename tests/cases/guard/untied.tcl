device 0 0
ring
fill m1 400 500 500 600
label VSS 400 500 500 600

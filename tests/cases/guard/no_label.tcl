device 0 0
ring

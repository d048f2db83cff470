.param x=1
R1 a 0 1k
.end

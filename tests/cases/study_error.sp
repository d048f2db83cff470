deck whose control block fails

R1 a 0 1k
V1 a 0 1
.control
op
let broken = v(nonode)
print broken
.endc
.end

resistor divider for the study runner

R1 a 0 1k
R2 b a 1k
V1 b 0 {vdd}
.control
op
let half = v(a)
print half
let doubled = v(b)
print doubled
.endc
.end

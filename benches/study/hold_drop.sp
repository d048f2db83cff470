hold drop: buffer load R2 and hold resistor R_G carrying I_H

.option scale=1e-6
V1 a 0 0.85
X1 a b 0 sky130_fd_pr__res_high_po_2p85 l=2.3
X2 b c 0 sky130_fd_pr__res_high_po_0p35 l=12
I1 c 0 100u

.control
op
let r2 = (v(a)-v(b))/100u
let rg = (v(b)-v(c))/100u
let drop = v(a)-v(c)
let buffer_step_mv = (v(a)-v(b))*1000
print r2 rg drop buffer_step_mv
.endc
.end

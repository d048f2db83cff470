input pair device at the signal peak: source level and saturation voltage

.option scale=1e-6
VG g 0 1.15
VD d 0 0.75
X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=8
IS s 0 875u

.control
op
let source = v(s)
let vdsat = @m.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_margin = v(d) - v(s) - vdsat
print source vdsat vds_margin
.endc
.end

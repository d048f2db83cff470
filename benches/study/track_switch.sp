track switch on-resistance over buffer levels, with 1.8 V and 1.2 V gate drive

.option scale=1e-6
VG g 0 1.8
VA a 0 0.85
VT a b 0
X1 b g s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8
IT s 0 1u

.control
foreach gate 1.8 1.2
  alter vg $gate
  foreach level 0.75 0.8 0.85 0.9 0.95 1.0 1.05
    alter va $level
    op
    let ron = (v(b)-v(s))/1u
    print ron
  end
end
.endc
.end

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDA dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IBIAS dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=IB_INBUF dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IB_SAMPLER dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IB_OUTBUF dir=out}
L 7 0 -120 0 -100 {}
T {VDDA} 5 -95 0 0 0.2 0.2 {}
L 7 0 100 0 120 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
T {IBIAS} -95 -66 0 0 0.2 0.2 {}
L 7 120 -60 100 -60 {}
T {IB_INBUF} 31 -66 0 0 0.2 0.2 {}
L 7 120 -20 100 -20 {}
T {IB_SAMPLER} 15 -26 0 0 0.2 0.2 {}
L 7 120 20 100 20 {}
T {IB_OUTBUF} 23 14 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDDA dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=OUTN dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=COMPEN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=IBIAS dir=in}
L 7 -120 -60 -100 -60 {}
T {INP} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {INN} -95 -26 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {COMPEN} -95 34 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
T {IBIAS} -95 74 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
T {OUTP} 55 -46 0 0 0.2 0.2 {}
L 7 120 0 100 0 {}
T {OUTN} 55 -6 0 0 0.2 0.2 {}
L 7 0 -140 0 -120 {}
T {VDDA} 5 -115 0 0 0.2 0.2 {}
L 7 0 120 0 140 {}
T {VSS} 5 100 0 0 0.2 0.2 {}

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
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTP dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=OFFP dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=OFFN dir=in}
L 7 0 -140 0 -120 {}
T {VDDA} 5 -115 0 0 0.2 0.2 {}
L 7 0 120 0 140 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
T {INP} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {INN} -95 -46 0 0 0.2 0.2 {}
L 7 120 -80 100 -80 {}
T {OUTP} 63 -86 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
T {OUTN} 63 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {IBIAS} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {OFFP} -95 34 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
T {OFFN} -95 74 0 0 0.2 0.2 {}

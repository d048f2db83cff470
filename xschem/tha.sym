v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -180 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDDA dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=INP dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INN dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=OUTP dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTN dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PHIT dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=PHITB dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PHIH dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=COMPEN dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=IBIAS dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=OFFP dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OFFN dir=in}
L 7 0 -180 0 -160 {}
T {VDDA} 5 -155 0 0 0.2 0.2 {}
L 7 0 160 0 180 {}
T {VSS} 5 140 0 0 0.2 0.2 {}
L 7 -120 -120 -100 -120 {}
T {INP} -95 -126 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
T {INN} -95 -86 0 0 0.2 0.2 {}
L 7 120 -120 100 -120 {}
T {OUTP} 63 -126 0 0 0.2 0.2 {}
L 7 120 -80 100 -80 {}
T {OUTN} 63 -86 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {PHIT} -95 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {PHITB} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {PHIH} -95 34 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
T {COMPEN} -95 74 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
T {IBIAS} -95 114 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
T {OFFP} 63 -46 0 0 0.2 0.2 {}
L 7 120 0 100 0 {}
T {OFFN} 63 -6 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDDA dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=HP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=HN dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PHIT dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=PHITB dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PHIH dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=IBIAS dir=in}
L 7 -120 -100 -100 -100 {}
T {INP} -95 -106 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
T {INN} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {PHIT} -95 -26 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {PHITB} -95 14 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {PHIH} -95 54 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
T {IBIAS} -95 94 0 0 0.2 0.2 {}
L 7 120 -20 100 -20 {}
T {HP} 60 -26 0 0 0.2 0.2 {}
L 7 120 20 100 20 {}
T {HN} 60 14 0 0 0.2 0.2 {}
L 7 0 -160 0 -140 {}
T {VDDA} 5 -135 0 0 0.2 0.2 {}
L 7 0 140 0 160 {}
T {VSS} 5 120 0 0 0.2 0.2 {}

** netlist shaped like the sampler's, for the variant writer
.subckt tha_sampler VDDA VSS INP INN HP HN PHIT PHITB PHIH IBIAS
XMFP VDDA GP HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXP HP GN HP VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=4
XMFN VDDA GN HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=9
XMXN HN GP HN VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=5
.ends

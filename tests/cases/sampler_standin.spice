** stand-in for tha_sampler with known values, for the tests of the sampler bench
** track switch: 50 ohm at 0.75 V rising by half per 50 mV, r12 with a 1.2 V gate
** hold sinks ih_p and ih_n at a 20 uA bias, leaks into HP and HN during hold,
** with leak_step more into HP while INP is above the level
.subckt tha_sampler VDDA VSS INP INN HP HN PHIT PHITB PHIH IBIAS
RB IBIAS VSS 1k
BSP INP GP I = (v(INP)-v(GP)) / (v(PHIT) > 1.5 ? 50*(1+10*(v(INP)-0.75)) : (v(PHIT) > 1.0 ? {r12} : 1e12))
BSN INN GN I = (v(INN)-v(GN)) / (v(PHIT) > 1.5 ? 50*(1+10*(v(INN)-0.75)) : (v(PHIT) > 1.0 ? {r12} : 1e12))
RGP INP GP 13k
RGN INN GN 13k
BHP GP VSS I = v(PHIH) > 0.9 ? {ih_p}*v(IBIAS)/0.02 : 0
BHN GN VSS I = v(PHIH) > 0.9 ? {ih_n}*v(IBIAS)/0.02 : 0
BFP FP VSS V = v(GP) - 0.3
BFN FN VSS V = v(GN) - 0.3
SHP FP HP PHIT VSS track
SHN FN HN PHIT VSS track
CHP HP VSS 1p
CHN HN VSS 1p
BLP VSS HP I = v(PHIH) > 0.9 ? {leak_p} + (v(INP) > 0.85 ? {leak_step} : 0) : 0
BLN VSS HN I = v(PHIH) > 0.9 ? {leak_n} : 0
.model track sw vt=0.9 vh=0 ron=100 roff=1e12
.ends

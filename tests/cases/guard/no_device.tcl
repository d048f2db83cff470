ring
label VSS -800 -800 -600 -600

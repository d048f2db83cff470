standard
clear psc,mcon -800 -800 -600 1100
fill psd,li,m1 -800 -800 -600 1100

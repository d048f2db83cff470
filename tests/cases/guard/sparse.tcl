# 1.05 um without a tap contact, low on the left side and high on the right
standard
clear psc -800 -800 -600 1100
clear psc 800 -800 1000 1100
fill psd,li -800 -800 -600 1100
fill psd,li 800 -800 1000 1100
cuts -740 210 bottom
cuts 906 210 top

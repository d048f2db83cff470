# 0.95 um without a tap contact, low on the left side and high on the right
standard
clear psc -800 -800 -600 1100
clear psc 800 -800 1000 1100
fill psd,li -800 -800 -600 1100
fill psd,li 800 -800 1000 1100
cuts -740 190 bottom
cuts 906 190 top

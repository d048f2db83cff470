# one contact pitch of the left band without p+, metal left in place
standard
clear psd,psc -800 300 -600 368

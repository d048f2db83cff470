# one contact pitch of the left band cut to 0.1 um, still closed
standard
clear psd,psc -800 300 -620 368

* ideal tha for the bench tests, with a cubic output whose coefficient
* follows the input common mode, and a pull on BP in each hold phase, set by
* the input sign, that recovers through an RC in track

.subckt tha VDDA VSS INP INN OUTP OUTN PHIT PHITB PHIH COMPEN IBIAS OFFP OFFN
BOP OUTP 0 v = 0.6 + 0.5*(v(INP)-v(INN)) + 0.5*cube(v(INP),v(INN))
BON OUTN 0 v = 0.6 - 0.5*(v(INP)-v(INN)) - 0.5*cube(v(INP),v(INN))

BDRIVE DRIVE 0 v = v(PHIH)/vddh*(v(INP) > v(INN) ? pull_positive : pull_negative)
RDIST DRIVE DIST 1k
CDIST DIST 0 {settle_tau/1k}
BBP BP 0 v = 0.87 + 0.5*(v(INP)-v(INN)) + v(DIST)
BBN BN 0 v = 0.87 - 0.5*(v(INP)-v(INN))

RIBIAS IBIAS 0 10k
.ends

.func cube(p, n) {(p + n < 2 ? cube_low : cube_high)*(p - n)*(p - n)*(p - n)}

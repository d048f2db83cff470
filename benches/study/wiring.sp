wiring resistance of the extracted tha: track transfer and hold coupling with capacitance alone and with resistance

* the extracted tha with parasitics "c" and "rc", renamed tha_c and tha_rc
* by make study-wiring; an .ac run keeps the rc netlist, about 76000 lines,
* within a minute where a transient of 50 ns takes over half an hour
.include $ROOT/build/study/wiring/tha_c.spice
.include $ROOT/build/study/wiring/tha_rc.spice
.param cm=1.05 track=1

VDDA vdda 0 {vdd}
VIBS ibsup 0 1.8
VCOMPEN compen 0 1.2
VINP inp 0 dc {cm} ac 0.5
VINN inn 0 dc {cm} ac -0.5

* clock stopped in track (track=1) or in hold (track=0)
VPHIT phit 0 {vddh*track}
VPHITB phitb 0 {vddh*(1-track)}
VPHIH phih 0 {vddh*(1-track)}

IBC ibsup ibc 20u
XC vdda 0 inp inn outpc outnc phit phitb phih compen ibc offpc offnc tha_c
CLPC outpc 0 200f
CLNC outnc 0 200f

IBR ibsup ibr 20u
XR vdda 0 inp inn outpr outnr phit phitb phih compen ibr offpr offnr tha_rc
CLPR outpr 0 200f
CLNR outnr 0 200f

.control
set num_threads=1
ac lin 1 96.875e6 96.875e6
let c = v(outpc)-v(outnc)
let r = v(outpr)-v(outnr)
let track_c_db = db(c)
let track_rc_db = db(r)
let track_diff_db = db(r) - db(c)
let track_phase_diff_deg = 180/pi*(cph(r) - cph(c))
print track_c_db track_rc_db track_diff_db track_phase_diff_deg
let ct = c
let rt = r

* hold from the operating point: H floats to its leakage balance (design
* review R2-1), the same in both netlists, so only the difference is read
alterparam track=0
reset
ac lin 1 96.875e6 96.875e6
let ch = v(outpc)-v(outnc)
let rh = v(outpr)-v(outnr)
let hold_c_db = db(ch) - db(ac1.ct)
let hold_rc_db = db(rh) - db(ac1.rt)
let hold_diff_db = hold_rc_db - hold_c_db
print hold_c_db hold_rc_db hold_diff_db
.endc
.end

feedthrough check network: hold node through a switch in track and a coupling capacitor in hold

.param fin=96.875e6 rtrack=100 chold=1p ccouple=10f ileak=0.2u
VINP inp 0 sin(0.85 0.1 {fin} 0 0 0)
VINN inn 0 sin(0.85 -0.1 {fin} 0 0 0)
VPHIT phit 0 pwl(0 1.8 26.95n 1.8 27n 0)

SP inp hp phit 0 track
SN inn hn phit 0 track
.model track sw vt=0.9 vh=0 ron={rtrack} roff=1e15

CCP inp hp {ccouple}
CCN inn hn {ccouple}
CHP hp 0 {chold}
CHN hn 0 {chold}

* a leak on one side only, so the held difference drifts in hold
BLEAK hp 0 i = {ileak} * (v(phit) < 0.9 ? 1 : 0)

.options reltol=1e-6 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 51n 0 10p
linearize v(hp) v(hn) v(phit) v(inp) v(inn)
wrdata feedthrough_rc.txt v(hp) v(hn) v(phit) v(inp) v(inn)
.endc
.end

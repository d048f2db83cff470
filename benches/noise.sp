tha testbench: hold noise of the held output, from the track noise sampled on H, the output buffer's noise in hold and the charge frozen on G

.param ibias=20u cm=1.0 compen=1.2 cload=200f
.param fin=96.875e6 tclk=5n edge=50p gap=100p

* clocked periods from the operating point; H is read late in the last hold
* phase and the charge step lands on GP as PHIT ends its fall in that period
.param periods=4 qcurrent=20u qwidth=10p
.csparam stop={periods*tclk} held_at={periods*tclk-edge}
.csparam qtime={(periods-1)*tclk+tclk/2+edge} qcharge={qcurrent*qwidth}
.csparam qafter={(periods-1)*tclk+tclk/2+edge+qwidth+2p}
.csparam fin_cs={fin} vddh_cs={vddh}

* run controls, changed by alterparam between the runs below
.param qon=0

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {compen}
VINP inp 0 dc {cm} ac 0.5
VINN inn 0 dc {cm} ac 0.5 180

VPHIT phit 0 dc {vddh} pulse(0 {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHITB phitb 0 dc 0 pulse({vddh} 0 {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHIH phih 0 dc 0 pulse(0 {vddh} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

XDUT vdda vss inp inn outp outn phit phitb phih compen ibias offp offn tha

CLP outp 0 {cload}
CLN outn 0 {cload}

* charge step on GP
IQ 0 xdut.xsampler.gp pulse(0 {qcurrent*qon} {(periods-1)*tclk+tclk/2+edge} 1p 1p {qwidth-1p} {10*tclk})

* H is pinned to its held level for the hold-mode runs only; the pins are
* noiseless, and open in the other runs
RPINP xdut.hp pinp 1e15 noisy=0
RPINN xdut.hn pinn 1e15 noisy=0
VPINP pinp 0 dc 0 ac 0.5
VPINN pinn 0 dc 0 ac 0.5 180

BKELVIN kelvin 0 v={temper+273.15}
RKELVIN kelvin 0 1


.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f noise_figures.txt

* the transients run with KLU, which ngspice does not take for .noise, and
* each reset returns to the Sparse solver of the netlist
option klu

* held level, and the held move of a charge step on GP as S_G opens
tran 5p $&stop 0 20p
meas tran held_p find v(xdut.hp) at=$&held_at
meas tran held_n find v(xdut.hn) at=$&held_at
meas tran gate_before find v(xdut.xsampler.gp) at=$&qafter
let kelvin_cs = v(kelvin)[0]
set reference = $curplot
alterparam qon=1
reset
option klu
tran 5p $&stop 0 20p
meas tran step_p find v(xdut.hp) at=$&held_at
meas tran step_n find v(xdut.hn) at=$&held_at
meas tran gate_after find v(xdut.xsampler.gp) at=$&qafter
let kelvin = {$reference}.kelvin_cs
let level_p = {$reference}.held_p
let level_n = {$reference}.held_n
let gate_step = gate_after - {$reference}.gate_before
let held_step = (step_p - step_n) - (level_p - level_n)
echo "kelvin = $&kelvin" >> noise_figures.txt
echo "held_p = $&level_p" >> noise_figures.txt
echo "held_n = $&level_n" >> noise_figures.txt
echo "gate_step = $&gate_step" >> noise_figures.txt
echo "held_step = $&held_step" >> noise_figures.txt
echo "gate_charge = $&qcharge" >> noise_figures.txt
set held_plot = $curplot
alterparam qon=0
reset

* track: the clock stopped in track, H driven by the follower
alter vphit dc=$&vddh_cs
alter vphitb dc=0
alter vphih dc=0
ac lin 1 $&fin_cs $&fin_cs
let track_gain = abs(v(xdut.hp)-v(xdut.hn))
echo "track_gain = $&track_gain" >> noise_figures.txt
noise v(xdut.hp,xdut.hn) vinp dec 20 1k 100g
echo "track_ngspice = $&onoise_total" >> noise_figures.txt
setplot previous
wrdata noise_track.txt onoise_spectrum

* hold: the clock stopped in hold, H pinned at its held level
alter vphit dc=0
alter vphitb dc=$&vddh_cs
alter vphih dc=$&vddh_cs
let pin_p = {$held_plot}.level_p
let pin_n = {$held_plot}.level_n
alter vpinp dc=$&pin_p
alter vpinn dc=$&pin_n
alter rpinp resistance=1e-3
alter rpinn resistance=1e-3
ac lin 1 1meg 1meg
let hold_gain = abs(v(outp)-v(outn))
echo "hold_gain = $&hold_gain" >> noise_figures.txt
noise v(outp,outn) vpinp dec 20 1k 100g
echo "hold_ngspice = $&onoise_total" >> noise_figures.txt
setplot previous
wrdata noise_hold.txt onoise_spectrum
.endc

.end

transient noise of the held output of the tha: white sources on the devices that carry the noise bench's figure, against the bench's sum over the same devices

.include $ROOT/build/netlist/tha.spice
.param ibias=20u cm=1.0 compen=1.2 cload=200f
.param tclk=5n edge=50p gap=100p

* draws of the noise sources, and the held samples read late in each hold
* phase, with H also read as PHIT and PHIH begin to move; the runs that check
* the step and the followers' sources take the first samples only
.param step=10p settle=5 samples=800 checks=100
.option seed=11

* run controls, changed by alterparam between the runs: fine=1 halves the step
* of every source, modulate=1 scales the sampler followers' sources by their gm
.param fine=0 modulate=1 gmstep=1m gmtrack=1

.csparam tclk_cs={tclk} edge_cs={edge} gap_cs={gap} step_cs={step} vddh_cs={vddh} gmstep_cs={gmstep}
.csparam settle_cs={settle} samples_cs={samples} checks_cs={checks}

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

* H pinned at its held level for the hold-mode noise runs only, as the bench does
RPINP xdut.hp pinp 1e15 noisy=0
RPINN xdut.hn pinn 1e15 noisy=0
VPINP pinp 0 dc 0 ac 0.5
VPINN pinn 0 dc 0 ac 0.5 180

* one source in parallel with each device that may carry the noise: a unit
* Gaussian draw held for one step, whose one-sided density is 2 step A^2/Hz
* below 1/(2 step), times the amplitude and v(k). trrandom stands in for
* trnoise, whose draws differ from run to run in this ngspice whatever the
* seed, while trrandom's follow .option seed. With fine=1 a second draw is
* added whose sign flips at mid-step, so the halved step keeps the coarse
* step's draws and adds only the octave above them. IA injects the unit
* current of the transfer runs.
.subckt drain_noise d s k sign amplitude=0
VN n 0 dc 0 trrandom(2 {step} {step/4} 1 0)
VE e 0 dc 0 trrandom(2 {step} {step/4} 1 0)
B d s i={amplitude}*v(k)*(v(n)+{fine}*v(e)*v(sign))
IA d s dc 0 ac 0
.ends

.param a_sampler_msp=0 a_sampler_msn=0 a_sampler_mfp=0 a_sampler_mfn=0
.param a_inbuf_mt1=0 a_inbuf_mt2=0 a_inbuf_mb1=0 a_inbuf_mb2=0
.param a_inbuf_ma1=0 a_inbuf_ma2=0 a_inbuf_m1=0 a_inbuf_m2=0
.param a_outbuf_msp=0 a_outbuf_msn=0 a_outbuf_mfp=0 a_outbuf_mfn=0

VUNITY unity 0 1
* the draws start a quarter step late and the sign's edges are centred on the
* draws' boundaries, because two breakpoints a rounding error apart stall the
* solver; the sign waits a second when fine=0, so the coarse runs carry none
* of its breakpoints
.param sign_edge={step/20} sign_delay={fine > 0.5 ? step/4-step/40 : 1}
VSIGN sign 0 pulse(-1 1 {sign_delay} {sign_edge} {sign_edge} {step/2-sign_edge} {step})

* each source is named BLOCK_DEVICE after the device xdut.xBLOCK.xDEVICE it lies on
XNsampler_msp xdut.xsampler.xsp vss unity sign drain_noise amplitude={a_sampler_msp}
XNsampler_msn xdut.xsampler.xsn vss unity sign drain_noise amplitude={a_sampler_msn}
XNsampler_mfp vdda xdut.hp scale_p sign drain_noise amplitude={a_sampler_mfp}
XNsampler_mfn vdda xdut.hn scale_n sign drain_noise amplitude={a_sampler_mfn}
XNinbuf_mt1 xdut.xinbuf.s1 vss unity sign drain_noise amplitude={a_inbuf_mt1}
XNinbuf_mt2 xdut.xinbuf.s2 vss unity sign drain_noise amplitude={a_inbuf_mt2}
XNinbuf_mb1 xdut.bp xdut.xinbuf.c1 unity sign drain_noise amplitude={a_inbuf_mb1}
XNinbuf_mb2 xdut.bn xdut.xinbuf.c2 unity sign drain_noise amplitude={a_inbuf_mb2}
XNinbuf_ma1 xdut.bn xdut.xinbuf.c1 unity sign drain_noise amplitude={a_inbuf_ma1}
XNinbuf_ma2 xdut.bp xdut.xinbuf.c2 unity sign drain_noise amplitude={a_inbuf_ma2}
XNinbuf_m1 xdut.bn xdut.xinbuf.s1 unity sign drain_noise amplitude={a_inbuf_m1}
XNinbuf_m2 xdut.bp xdut.xinbuf.s2 unity sign drain_noise amplitude={a_inbuf_m2}
XNoutbuf_msp outp vss unity sign drain_noise amplitude={a_outbuf_msp}
XNoutbuf_msn outn vss unity sign drain_noise amplitude={a_outbuf_msn}
XNoutbuf_mfp vdda outp unity sign drain_noise amplitude={a_outbuf_mfp}
XNoutbuf_mfn vdda outn unity sign drain_noise amplitude={a_outbuf_mfn}

* gm of one finger of each sampler follower, from two copies that follow its
* gate and source, the second 1 mV higher at the gate; the copies load nothing
ERGP rgp 0 xdut.xsampler.gp 0 1
ERSP rsp 0 xdut.hp 0 1
ERGP2 rgp2 rgpstep xdut.xsampler.gp 0 1
VRGP rgpstep 0 {gmstep}
VRDP0 vdda rdp0 0
VRDP1 vdda rdp1 0
XRP0 rdp0 rgp rsp vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=1
XRP1 rdp1 rgp2 rsp vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=1
ERGN rgn 0 xdut.xsampler.gn 0 1
ERSN rsn 0 xdut.hn 0 1
ERGN2 rgn2 rgnstep xdut.xsampler.gn 0 1
VRGN rgnstep 0 {gmstep}
VRDN0 vdda rdn0 0
VRDN1 vdda rdn1 0
XRN0 rdn0 rgn rsn vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=1
XRN1 rdn1 rgn2 rsn vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=4 nf=1 m=1
* the floor of 1e-4 under the square root keeps its slope finite at cut-off,
* and leaves 1% of the track amplitude in hold
BSCALEP scale_p 0 v=1+{modulate}*(sqrt(max(i(vrdp1)-i(vrdp0), 0)/{gmstep}/{gmtrack}+1e-4)-1)
BSCALEN scale_n 0 v=1+{modulate}*(sqrt(max(i(vrdn1)-i(vrdn0), 0)/{gmstep}/{gmtrack}+1e-4)-1)

* the bench's options but reltol, which is 1e-5 because at 1e-6 the solver
* stalled in the clocked run with 5 ps draws (timestep too small at 66.7 ns)
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

.control
set num_threads=1
option numdgt=10
set sources = ( sampler_msp sampler_msn sampler_mfp sampler_mfn inbuf_mt1 inbuf_mt2 inbuf_mb1 inbuf_mb2 inbuf_ma1 inbuf_ma2 inbuf_m1 inbuf_m2 outbuf_msp outbuf_msn outbuf_mfp outbuf_mfn )
shell rm -f trnoise_*.txt trnoise_*.raw

* held level of the bench's clocked run, for the pins in hold
tran 5p 20n 0 20p
meas tran held_p find v(xdut.hp) at=19.95n
meas tran held_n find v(xdut.hn) at=19.95n
set held_plot = $curplot

* track: the clock stopped in track
alter vphit dc=$&vddh_cs
alter vphitb dc=0
alter vphih dc=0
op
let gm_track = (i(vrdp1)-i(vrdp0))/gmstep_cs
echo "gm_track = $&gm_track"
set track_plot = $curplot
noise v(xdut.hp,xdut.hn) vinp dec 20 1k 100g 1
print all > trnoise_track_summary.txt
noise v(xdut.hp,xdut.hn) vinp lin 1 100meg 100meg 1
print all > trnoise_track_low.txt
noise v(xdut.hp,xdut.hn) vinp lin 1 1g 1g 1
print all > trnoise_track_high.txt
alter vinp acmag=0
alter vinn acmag=0
foreach name $sources
  alter @i.xn{$name}.ia[acmag]=1
  ac dec 1 100meg 1g
  let transfer = abs(v(xdut.hp)-v(xdut.hn))
  let low = transfer[0]
  let high = transfer[1]
  echo "$name $&low $&high" >> trnoise_track_transfers.txt
  alter @i.xn{$name}.ia[acmag]=0
end

* hold: the clock stopped in hold, H pinned at its held level
alter vphit dc=0
alter vphitb dc=$&vddh_cs
alter vphih dc=$&vddh_cs
let pin_p = {$held_plot}.held_p
let pin_n = {$held_plot}.held_n
alter vpinp dc=$&pin_p
alter vpinn dc=$&pin_n
alter rpinp resistance=1e-3
alter rpinn resistance=1e-3
ac lin 1 1meg 1meg
let hold_gain = abs(v(outp)-v(outn))
echo "hold_gain = $&hold_gain" > trnoise_hold_gain.txt
noise v(outp,outn) vpinp dec 20 1k 100g 1
print all > trnoise_hold_summary.txt
noise v(outp,outn) vpinp lin 1 100meg 100meg 1
print all > trnoise_hold_low.txt
noise v(outp,outn) vpinp lin 1 1g 1g 1
print all > trnoise_hold_high.txt
alter vpinp acmag=0
alter vpinn acmag=0
foreach name $sources
  alter @i.xn{$name}.ia[acmag]=1
  ac dec 1 100meg 1g
  let transfer = abs(v(outp)-v(outn))
  let low = transfer[0]
  let high = transfer[1]
  echo "$name $&low $&high" >> trnoise_hold_transfers.txt
  alter @i.xn{$name}.ia[acmag]=0
end

* amplitudes of the picked devices' sources
shell python3 $ROOT/benches/study/trnoise.py size --step $&step_cs
load trnoise_amplitudes.raw
set amplitude_plot = $curplot
let gm_norm = {$track_plot}.gm_track
let samples_stop = (settle_cs+samples_cs)*tclk_cs
let checks_stop = (settle_cs+checks_cs)*tclk_cs
set gm_norm = "$&gm_norm"
set samples_stop = "$&samples_stop"
set checks_stop = "$&checks_stop"
set samples_count = "$&samples_cs"
set checks_count = "$&checks_cs"

* clocked runs: the chosen step, then the halved step and the followers'
* sources left on in hold
save v(outp) v(outn) v(xdut.hp) v(xdut.hn)
foreach run 1 2 3
  foreach name $sources
    let value = {$amplitude_plot}.a_{$name}
    alterparam a_{$name}=$&value
  end
  alterparam gmtrack=$gm_norm
  alterparam fine=0
  alterparam modulate=1
  set tmax = "$&step_cs"
  set stop = $samples_stop
  set count = $samples_count
  set label = coarse
  if $run = 2
    alterparam fine=1
    let half = step_cs/2
    set tmax = "$&half"
    set stop = $checks_stop
    set count = $checks_count
    set label = fine
  end
  if $run = 3
    alterparam modulate=0
    set stop = $checks_stop
    set count = $checks_count
    set label = stationary
  end
  reset
  tran $tmax $stop 0 $tmax
  rusage trantime
  let out = v(outp)-v(outn)
  let held = v(xdut.hp)-v(xdut.hn)
  let index = 1
  while index <= $count
    let at = (settle_cs+index)*tclk_cs-edge_cs
    let track_end = (settle_cs+index-0.5)*tclk_cs
    let gap_end = track_end+gap_cs
    meas tran out_at find out at=$&at > /dev/null
    meas tran held_at find held at=$&at > /dev/null
    meas tran track_at find held at=$&track_end > /dev/null
    meas tran gap_at find held at=$&gap_end > /dev/null
    echo "$&at $&out_at $&held_at $&track_at $&gap_at" >> trnoise_samples_{$label}.txt
    let index = index+1
  end
  shell python3 $ROOT/benches/study/trnoise.py held --run $label
  destroy $curplot
end
shell python3 $ROOT/benches/study/trnoise.py steps
.endc
.end

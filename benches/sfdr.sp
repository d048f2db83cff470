tha testbench: SFDR of the held output, coherent 64-point record, and settling of the buffer output in track

.param ibias=20u swing=0.1 amp={swing} cload=200f
.csparam swing_cs={swing}
.param fin=96.875e6 tclk=5n gap=100p edge=50p
.param settle=8 samples=64 tmax=100p

* the record starts at the end of the hold phase after the settling periods,
* one sample a clock period, each just before PHIT rises
.csparam start={settle*tclk+gap} stop={(settle+samples-1)*tclk+gap} period={tclk} step={tmax}
.csparam tone={floor(fin*samples*tclk+0.5)}

* settling runs: a few periods, judged as PHIT begins its last fall, at a
* step of 20 ps because a coarser step understates the tail of the buffer
* output's recovery (about 0.3 ns)
.param periods=3 settle_step=20p
.csparam track_end={(periods-1)*tclk+tclk/2} track_stop={periods*tclk} fine={settle_step}

* run controls, changed by alterparam between the runs below
.param cm=0.95 offset=0 clocked=1

VDDA vdda 0 {vdd}
VSS vss 0 0
VIBS ibsup 0 1.8
IB ibsup ibias {ibias}
VCOMPEN compen 0 {vdd}
VINP inp 0 sin({cm+offset} {amp} {fin} 0 0 0)
VINN inn 0 sin({cm-offset} {-amp} {fin} 0 0 0)

* ideal 1.8 V phases as in the sampler bench; with clocked=0 the clock
* stops in track (PHIT high, PHITB and PHIH low)
VPHIT phit 0 pulse({vddh*(1-clocked)} {vddh} {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHITB phitb 0 pulse({vddh*clocked} 0 {gap} {edge} {edge} {tclk/2-gap-edge} {tclk})
VPHIH phih 0 pulse(0 {vddh*clocked} {tclk/2+gap} {edge} {edge} {tclk/2-gap-edge} {tclk})

XDUT vdda vss inp inn outp outn phit phitb phih compen ibias offp offn tha

CLP outp 0 {cload}
CLN outn 0 {cload}

.save v(inp) v(inn) v(outp) v(outn) v(xdut.bp) v(xdut.bn)

* reltol 1e-4, as in the input buffer bench, moves this SFDR by up to
* 0.7 dB against a 20 ps step at 1e-6, so the deck runs at 1e-5; the KLU
* solver of the other benches moved it by 0.33 dB at tt, so it keeps Sparse
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set specwindow=none
option numdgt=10

* distortion at each input common mode
set lowest = 1000
foreach label 950 1050
  let volts = $label/1000
  alterparam cm=$&volts
  reset
  tran $&period $&stop $&start $&step
  linearize v(inp) v(inn) v(outp) v(outn)
  let input = v(inp)-v(inn)
  let output = v(outp)-v(outn)
  wrdata sfdr_{$label}.txt input output

  fft output
  let magnitude = mag(output)
  let fundamental = magnitude[tone]
  let spurs = magnitude
  let spurs[0] = 0
  let spurs[$&tone] = 0
  let sfdr_db = 20*log10(fundamental/vecmax(spurs))
  print sfdr_db > sfdr_ngspice_{$label}.txt
  echo "sfdr_{$label}_db = $&sfdr_db"
  let fundamental_mv = fundamental*1000
  echo "fundamental_{$label}_mv = $&fundamental_mv"
  if $&sfdr_db < $lowest
    set lowest = "$&sfdr_db"
  end
  destroy all
end
echo "sfdr_db = $lowest"

* settling: full-scale DC input of each sign, clocked, then stopped in track
alterparam amp=0
alterparam cm=0.95
set settle_largest = 0
foreach sign 1 -1
  set polarity = positive
  if $sign < 0
    set polarity = negative
  end
  let shift = $sign*swing_cs
  alterparam offset=$&shift
  alterparam clocked=1
  reset
  tran 10p $&track_stop 0 $&fine
  meas tran clocked_p find v(xdut.bp) at=$&track_end
  meas tran clocked_n find v(xdut.bn) at=$&track_end
  let clocked_diff = clocked_p-clocked_n
  set clocked_plot = $curplot

  alterparam clocked=0
  reset
  tran 10p $&track_stop 0 $&step
  meas tran track_p find v(xdut.bp) at=$&track_end
  meas tran track_n find v(xdut.bn) at=$&track_end
  let track_diff = track_p-track_n
  let error_mv = abs({$clocked_plot}.clocked_diff - track_diff)*1000
  echo "settle_{$polarity}_mv = $&error_mv"
  if $&error_mv > $settle_largest
    set settle_largest = "$&error_mv"
  end
  destroy all
end
echo "settle_mv = $settle_largest"
.endc

.end

tha_inbuf alone: third harmonic and SFDR at 96.875 MHz with the branches on and off, input common mode 0.95 and 1.05 V

* the netlist as benches/study/inbuf_variants.tcl passes it on, with probes
.include $ROOT/build/study/inbuf_variants/inbuf_probed.spice
.option scale=1e-6
.param cm=0.95 amp=0.1 fin=96.875e6 load=150f
VDDA vdda 0 {vdd}
VIBS ibsup 0 1.8
VCOMPEN compen 0 {vdd}
VINP inp 0 dc {cm} sin({cm} {amp} {fin} 0 0 0)
VINN inn 0 dc {cm} sin({cm} {-amp} {fin} 0 0 0)
IBon ibsup ibon 20u
Xon vdda 0 inp inn outpon outnon compen ibon inbuf_probed
CPon outpon 0 {load}
CNon outnon 0 {load}
IBoff ibsup iboff 20u
Xoff vdda 0 inp inn outpoff outnoff 0 iboff inbuf_probed
CPoff outpoff 0 {load}
CNoff outnoff 0 {load}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
let fit_frequency = 96.875e6
let fit_periods = 4
let fit_start = 2/fit_frequency
let step = 1/(1024*fit_frequency)
let stop = fit_start + (fit_periods + 0.01)/fit_frequency
foreach level 0.95 1.05
  alterparam cm = $level
  reset
  tran $&step $&stop 0 $&step
  linearize
  let common_mode = $level
  print common_mode
  foreach variant on off
    let wave = v(outp$variant) - v(outn$variant)
    .include $ROOT/benches/study/harmonics.inc
    let {$variant}_amplitude_mv = 1000*harmonics[1]
    let {$variant}_hd3_db = hd3_db
    let {$variant}_sfdr_db = sfdr_db
    let {$variant}_spur_order = spur_order
    print {$variant}_amplitude_mv {$variant}_hd3_db {$variant}_sfdr_db {$variant}_spur_order
  end
end
.endc
.end

tha_inbuf: third harmonic and SFDR against the compensation's alpha at 96.875 MHz, input common mode 0.95 and 1.05 V

* alpha at 0 (branches off), 0.25, 0.5, 0.75, 1 and 1.5 times the equation's
* alpha 1/(2 R1), with the branch pair, its tail and its switch scaled
* together from the built share; the variants are written by
* benches/study/inbuf_variants.tcl from the netlist. Each scaled variant draws
* level_NAME from both outputs to give back the change of the branch current,
* so the buffer level stays that of the built copy Xbuilt.
.include $ROOT/build/study/inbuf_variants/inbuf_probed.spice
.include $ROOT/build/study/inbuf_variants/inbuf_alpha_0p25.spice
.include $ROOT/build/study/inbuf_variants/inbuf_alpha_0p5.spice
.include $ROOT/build/study/inbuf_variants/inbuf_alpha_0p75.spice
.include $ROOT/build/study/inbuf_variants/inbuf_alpha_1.spice
.include $ROOT/build/study/inbuf_variants/inbuf_alpha_1p5.spice
.option scale=1e-6
.param cm=0.95 amp=0.1 fin=96.875e6 load=150f acin=0 acbias=0
.param level_0p25=0 level_0p5=0 level_0p75=0 level_1=0 level_1p5=0
VDDA vdda 0 {vdd}
VIBS ibsup 0 1.8
VCOMPEN compen 0 {vdd}
VINP inp 0 dc {cm} ac {acin} sin({cm} {amp} {fin} 0 0 0)
VINN inn 0 dc {cm} ac {-acin} sin({cm} {-amp} {fin} 0 0 0)
IBbuilt ibsup ibbuilt dc 20u ac {acbias}
Xbuilt vdda 0 inp inn outpbuilt outnbuilt compen ibbuilt inbuf_probed
IBa0 ibsup iba0 dc 20u ac {acbias}
Xa0 vdda 0 inp inn outpa0 outna0 0 iba0 inbuf_probed
IBa0p25 ibsup iba0p25 dc 20u ac {acbias}
Xa0p25 vdda 0 inp inn outpa0p25 outna0p25 compen iba0p25 inbuf_alpha_0p25
IBa0p5 ibsup iba0p5 dc 20u ac {acbias}
Xa0p5 vdda 0 inp inn outpa0p5 outna0p5 compen iba0p5 inbuf_alpha_0p5
IBa0p75 ibsup iba0p75 dc 20u ac {acbias}
Xa0p75 vdda 0 inp inn outpa0p75 outna0p75 compen iba0p75 inbuf_alpha_0p75
IBa1 ibsup iba1 dc 20u ac {acbias}
Xa1 vdda 0 inp inn outpa1 outna1 compen iba1 inbuf_alpha_1
IBa1p5 ibsup iba1p5 dc 20u ac {acbias}
Xa1p5 vdda 0 inp inn outpa1p5 outna1p5 compen iba1p5 inbuf_alpha_1p5
CPbuilt outpbuilt 0 {load}
CNbuilt outnbuilt 0 {load}
CPa0 outpa0 0 {load}
CNa0 outna0 0 {load}
CPa0p25 outpa0p25 0 {load}
CNa0p25 outna0p25 0 {load}
CPa0p5 outpa0p5 0 {load}
CNa0p5 outna0p5 0 {load}
CPa0p75 outpa0p75 0 {load}
CNa0p75 outna0p75 0 {load}
CPa1 outpa1 0 {load}
CNa1 outna1 0 {load}
CPa1p5 outpa1p5 0 {load}
CNa1p5 outna1p5 0 {load}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
let factors = vector(6)
let factors[1] = 0.25
let factors[2] = 0.5
let factors[3] = 0.75
let factors[4] = 1
let factors[5] = 1.5
let fit_frequency = 96.875e6
let fit_periods = 4
let fit_start = 2/fit_frequency
let step = 1/(1024*fit_frequency)
let stop = fit_start + (fit_periods + 0.01)/fit_frequency
foreach level 0.95 1.05
  alterparam cm = $level

  * branch current through R2 against the built copy
  foreach variant 0p25 0p5 0p75 1 1p5
    alterparam level_{$variant} = 0
  end
  reset
  op
  let built = i(v.xbuilt.vprobe_a1) + i(v.xbuilt.vprobe_b1) + i(v.xbuilt.vprobe_a2) + i(v.xbuilt.vprobe_b2)
  foreach variant 0p25 0p5 0p75 1 1p5
    let drawn = i(v.xa{$variant}.vprobe_a1) + i(v.xa{$variant}.vprobe_b1) + i(v.xa{$variant}.vprobe_a2) + i(v.xa{$variant}.vprobe_b2)
    let level_current = (built - drawn)/2
    alterparam level_{$variant} = $&level_current
  end
  reset
  op
  foreach variant built a0 a0p25 a0p5 a0p75 a1 a1p5
    let level_v = (v(outp$variant) + v(outn$variant))/2
    print level_v
  end

  * R1 of the built copy, from S1 to X, with a differential input
  alterparam acin = 1
  alterparam acbias = 0
  reset
  ac lin 1 96.875e6 96.875e6
  let r1_ohm = real((v(xbuilt.s1) - v(xbuilt.x))/i(v.xbuilt.vprobe_r1))
  print r1_ohm
  set r1_value = "$&r1_ohm"

  * alpha per branch: a tone on IBIAS moves S1 and S2 but not the inputs
  alterparam acin = 0
  alterparam acbias = 1e-6
  reset
  ac lin 1 96.875e6 96.875e6
  let index = -1
  foreach variant built a0 a0p25 a0p5 a0p75 a1 a1p5
    let gains = vector(2)
    let conductances = vector(2)
    let alphas = vector(2)
    let side = 0
    foreach branch 1 2
      let difference = i(v.x{$variant}.vprobe_a$branch) - i(v.x{$variant}.vprobe_b$branch)
      let sensed = v(x{$variant}.s$branch)
      let gains[side] = real((v(x{$variant}.gb$branch) - v(x{$variant}.ga$branch))/sensed)
      let conductances[side] = real(difference/(v(x{$variant}.ga$branch) - v(x{$variant}.gb$branch)))
      let alphas[side] = real(-difference/(2*sensed))
      let side = side + 1
    end
    let sense_gain = mean(gains)
    let branch_g_ms = 1000*mean(conductances)
    let alpha_ms = 1000*mean(alphas)
    if index < 0
      let built_alpha_ms = alpha_ms
      let built_sense_gain = sense_gain
      let built_branch_g_ms = branch_g_ms
      print built_alpha_ms built_sense_gain built_branch_g_ms
    else
      let common_mode = $level
      let factor = factors[index]
      let alpha_target_ms = 1000*factor/(2*$r1_value)
      print common_mode factor alpha_target_ms alpha_ms sense_gain branch_g_ms
    end
    let index = index + 1
  end

  * tones
  alterparam acbias = 0
  reset
  tran $&step $&stop 0 $&step
  linearize
  foreach variant a0 a0p25 a0p5 a0p75 a1 a1p5
    let wave = v(outp$variant) - v(outn$variant)
    .include $ROOT/benches/study/harmonics.inc
    print hd3_db sfdr_db spur_order hd3_in_pct hd3_quad_pct
  end
end
.endc
.end

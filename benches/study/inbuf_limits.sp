tha_inbuf: what sets the third harmonic, each part made ideal in turn, branches on and off, at 96.875 MHz and 6.05 MHz, input common mode 0.95 and 1.05 V

* variants of benches/study/inbuf_variants.tcl, written from the netlist:
*   ref     as built
*   res     R1 and R2 plain resistors of the kit's value (rbase + rlength L)
*   tail    input tails as current sources of their built current
*   tcap    the same with their drain capacitance across them
*   high    R2 fed from vload, so M1 and the branch pairs gain vload - vdd of drain voltage
*   thigh   tail and high together
*   casc    M1 and M2 drains held at the level, their currents copied to the outputs
*   gm      branch pairs' drains held at the level, linear transconductors in their place
*   rest    tail, res and high together, M1 and the branch pairs real
*   ideal   rest and gm together, M1 alone real
*   nodum   the dummy pairs of COMPEN low removed, branches on only
*   tnodum  tail and nodum together
* The values come from the built copy at each common mode before the tones.
.include $ROOT/build/study/inbuf_variants/inbuf_probed.spice
.include $ROOT/build/study/inbuf_variants/inbuf_ideal_resistors.spice
.include $ROOT/build/study/inbuf_variants/inbuf_ideal_tails.spice
.include $ROOT/build/study/inbuf_variants/inbuf_ideal_tails_cap.spice
.include $ROOT/build/study/inbuf_variants/inbuf_high_load.spice
.include $ROOT/build/study/inbuf_variants/inbuf_ideal_tails_high_load.spice
.include $ROOT/build/study/inbuf_variants/inbuf_cascodes.spice
.include $ROOT/build/study/inbuf_variants/inbuf_ideal_branches.spice
.include $ROOT/build/study/inbuf_variants/inbuf_ideal_rest.spice
.include $ROOT/build/study/inbuf_variants/inbuf_all_ideal.spice
.include $ROOT/build/study/inbuf_variants/inbuf_no_dummies.spice
.include $ROOT/build/study/inbuf_variants/inbuf_ideal_tails_no_dummies.spice
.option scale=1e-6
.param cm=0.95 amp=0.1 fin=96.875e6 load=150f acin=0 acbias=0 vload=1.5
.param itail=570u ctail=100f rbase=0 rlength=190 vhold=0.86 gbranch=3.5m ibranch=195u
VDDA vdda 0 {vdd}
VLOAD vl 0 {vload}
VIBS ibsup 0 1.8
VCOMPEN compen 0 {vdd}
VINP inp 0 dc {cm} ac {acin} sin({cm} {amp} {fin} 0 0 0)
VINN inn 0 dc {cm} ac {-acin} sin({cm} {-amp} {fin} 0 0 0)

* the load model's resistance at two lengths, for rbase and rlength
VRS rs 0 0.1
XRS rs 0 0 sky130_fd_pr__res_high_po_2p85 l=1
VRL rl 0 0.1
XRL rl 0 0 sky130_fd_pr__res_high_po_2p85 l=3

IBref_on ibsup ibref_on dc 20u ac {acbias}
Xref_on vdda 0 inp inn outpref_on outnref_on compen ibref_on inbuf_probed
IBref_off ibsup ibref_off 20u
Xref_off vdda 0 inp inn outpref_off outnref_off 0 ibref_off inbuf_probed
IBres_on ibsup ibres_on 20u
Xres_on vdda 0 inp inn outpres_on outnres_on compen ibres_on inbuf_ideal_resistors
IBres_off ibsup ibres_off 20u
Xres_off vdda 0 inp inn outpres_off outnres_off 0 ibres_off inbuf_ideal_resistors
IBtail_on ibsup ibtail_on 20u
Xtail_on vdda 0 inp inn outptail_on outntail_on compen ibtail_on inbuf_ideal_tails
IBtail_off ibsup ibtail_off 20u
Xtail_off vdda 0 inp inn outptail_off outntail_off 0 ibtail_off inbuf_ideal_tails
IBtcap_on ibsup ibtcap_on 20u
Xtcap_on vdda 0 inp inn outptcap_on outntcap_on compen ibtcap_on inbuf_ideal_tails_cap
IBtcap_off ibsup ibtcap_off 20u
Xtcap_off vdda 0 inp inn outptcap_off outntcap_off 0 ibtcap_off inbuf_ideal_tails_cap
IBhigh_on ibsup ibhigh_on 20u
Xhigh_on vdda 0 inp inn outphigh_on outnhigh_on compen ibhigh_on vl inbuf_high_load
IBhigh_off ibsup ibhigh_off 20u
Xhigh_off vdda 0 inp inn outphigh_off outnhigh_off 0 ibhigh_off vl inbuf_high_load
IBthigh_on ibsup ibthigh_on 20u
Xthigh_on vdda 0 inp inn outpthigh_on outnthigh_on compen ibthigh_on vl inbuf_ideal_tails_high_load
IBthigh_off ibsup ibthigh_off 20u
Xthigh_off vdda 0 inp inn outpthigh_off outnthigh_off 0 ibthigh_off vl inbuf_ideal_tails_high_load
IBcasc_on ibsup ibcasc_on 20u
Xcasc_on vdda 0 inp inn outpcasc_on outncasc_on compen ibcasc_on inbuf_cascodes
IBcasc_off ibsup ibcasc_off 20u
Xcasc_off vdda 0 inp inn outpcasc_off outncasc_off 0 ibcasc_off inbuf_cascodes
IBgm_on ibsup ibgm_on 20u
Xgm_on vdda 0 inp inn outpgm_on outngm_on compen ibgm_on inbuf_ideal_branches
IBrest_on ibsup ibrest_on 20u
Xrest_on vdda 0 inp inn outprest_on outnrest_on compen ibrest_on vl inbuf_ideal_rest
IBrest_off ibsup ibrest_off 20u
Xrest_off vdda 0 inp inn outprest_off outnrest_off 0 ibrest_off vl inbuf_ideal_rest
IBideal_on ibsup ibideal_on 20u
Xideal_on vdda 0 inp inn outpideal_on outnideal_on compen ibideal_on vl inbuf_all_ideal
IBnodum_on ibsup ibnodum_on 20u
Xnodum_on vdda 0 inp inn outpnodum_on outnnodum_on compen ibnodum_on inbuf_no_dummies
IBtnodum_on ibsup ibtnodum_on 20u
Xtnodum_on vdda 0 inp inn outptnodum_on outntnodum_on compen ibtnodum_on inbuf_ideal_tails_no_dummies

CPref_on outpref_on 0 {load}
CNref_on outnref_on 0 {load}
CPref_off outpref_off 0 {load}
CNref_off outnref_off 0 {load}
CPres_on outpres_on 0 {load}
CNres_on outnres_on 0 {load}
CPres_off outpres_off 0 {load}
CNres_off outnres_off 0 {load}
CPtail_on outptail_on 0 {load}
CNtail_on outntail_on 0 {load}
CPtail_off outptail_off 0 {load}
CNtail_off outntail_off 0 {load}
CPtcap_on outptcap_on 0 {load}
CNtcap_on outntcap_on 0 {load}
CPtcap_off outptcap_off 0 {load}
CNtcap_off outntcap_off 0 {load}
CPhigh_on outphigh_on 0 {load}
CNhigh_on outnhigh_on 0 {load}
CPhigh_off outphigh_off 0 {load}
CNhigh_off outnhigh_off 0 {load}
CPthigh_on outpthigh_on 0 {load}
CNthigh_on outnthigh_on 0 {load}
CPthigh_off outpthigh_off 0 {load}
CNthigh_off outnthigh_off 0 {load}
CPcasc_on outpcasc_on 0 {load}
CNcasc_on outncasc_on 0 {load}
CPcasc_off outpcasc_off 0 {load}
CNcasc_off outncasc_off 0 {load}
CPgm_on outpgm_on 0 {load}
CNgm_on outngm_on 0 {load}
CPrest_on outprest_on 0 {load}
CNrest_on outnrest_on 0 {load}
CPrest_off outprest_off 0 {load}
CNrest_off outnrest_off 0 {load}
CPideal_on outpideal_on 0 {load}
CNideal_on outnideal_on 0 {load}
CPnodum_on outpnodum_on 0 {load}
CNnodum_on outnnodum_on 0 {load}
CPtnodum_on outptnodum_on 0 {load}
CNtnodum_on outntnodum_on 0 {load}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
let fit_periods = 4
foreach level 0.95 1.05
  alterparam cm = $level
  alterparam fin = 96.875e6

  * operating point of the built copy
  alterparam acin = 0
  alterparam acbias = 0
  reset
  op
  let itail_ua = 1e6*(i(v.xref_on.vprobe_t1) + i(v.xref_on.vprobe_t2))/2
  let ibranch_ua = 1e6*(i(v.xref_on.vprobe_a1) + i(v.xref_on.vprobe_b1) + i(v.xref_on.vprobe_a2) + i(v.xref_on.vprobe_b2))/4
  let vhold_v = (v(outpref_on) + v(outnref_on))/2
  let short_ohm = -0.1/i(vrs)
  let rlength_ohm = (-0.1/i(vrl) - short_ohm)/2
  let rbase_ohm = short_ohm - rlength_ohm
  let common_mode = $level
  print common_mode itail_ua ibranch_ua vhold_v rbase_ohm rlength_ohm
  set itail_value = "$&itail_ua"
  set ibranch_value = "$&ibranch_ua"
  set vhold_value = "$&vhold_v"
  set rbase_value = "$&rbase_ohm"
  set rlength_value = "$&rlength_ohm"

  * tail drain capacitance, with a differential input
  alterparam acin = 1
  reset
  ac lin 1 96.875e6 96.875e6
  let ctail_ff = 1e15*imag(i(v.xref_on.vprobe_t1)/v(xref_on.s1))/(2*pi*96.875e6)
  print ctail_ff
  set ctail_value = "$&ctail_ff"

  * branch g, with a tone on IBIAS that moves S1 and S2 but not the inputs
  alterparam acin = 0
  alterparam acbias = 1e-6
  reset
  ac lin 1 96.875e6 96.875e6
  let conductances = vector(2)
  let side = 0
  foreach branch 1 2
    let difference = i(v.xref_on.vprobe_a$branch) - i(v.xref_on.vprobe_b$branch)
    let conductances[side] = real(difference/(v(xref_on.ga$branch) - v(xref_on.gb$branch)))
    let side = side + 1
  end
  let gbranch_ms = 1000*mean(conductances)
  print gbranch_ms
  set gbranch_value = "$&gbranch_ms"

  alterparam acbias = 0
  alterparam itail = $itail_value*1e-6
  alterparam ibranch = $ibranch_value*1e-6
  alterparam vhold = $vhold_value
  alterparam rbase = $rbase_value
  alterparam rlength = $rlength_value
  alterparam ctail = $ctail_value*1e-15
  alterparam gbranch = $gbranch_value*1e-3

  * tones at the input frequency and at a low one
  foreach frequency 96.875e6 6.05e6
    alterparam fin = $frequency
    let step = 1/(1024*$frequency)
    let stop = (fit_periods + 2.01)/$frequency
    reset
    tran $&step $&stop 0 $&step
    linearize
    let fit_frequency = $frequency
    let fit_start = 2/fit_frequency
    foreach variant ref_on ref_off res_on res_off tail_on tail_off tcap_on tcap_off high_on high_off thigh_on thigh_off casc_on casc_off gm_on rest_on rest_off ideal_on nodum_on tnodum_on
      let wave = v(outp$variant) - v(outn$variant)
      .include $ROOT/benches/study/harmonics.inc
      if fit_frequency > 50e6
        let {$variant}_hd3_db = hd3_db
        let {$variant}_sfdr_db = sfdr_db
        let {$variant}_in_pct = hd3_in_pct
        let {$variant}_quad_pct = hd3_quad_pct
        print {$variant}_hd3_db {$variant}_sfdr_db {$variant}_in_pct {$variant}_quad_pct
      else
        let {$variant}_static_hd3_db = hd3_db
        let {$variant}_static_sfdr_db = sfdr_db
        print {$variant}_static_hd3_db {$variant}_static_sfdr_db
      end
    end
  end
end
.endc
.end

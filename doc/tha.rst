Track-and-hold
==============

The track-and-hold ``tha`` is the open-loop front end of an 8-bit, 200 MS/s converter, after the track-and-hold of "A 5GS/s 8-bit ADC with Self-Calibration in 0.18 um SiGe BiCMOS Technology" (section 3.1. Track-and-Hold Amplifier), translated to CMOS at a 1.2 V analog supply. Its input buffer drives the sampler ``tha_sampler``, whose held output is buffered by ``tha_outbuf``. This document covers the sampler, the first block built.

Figures below name the run that made them. ``bolsiz study DECK`` runs a deck of benches/study at the five corners of the specification and writes build/study/NAME/NAME.txt. Figures of the sampler bench come from ``signoff run signoff/tha.toml`` on the extracted layout.

Sampler
-------

Each side is a switched source follower. The track switch S_G connects the buffer output ``INx`` to the follower gate ``Gx``, and the hold resistor R_G lies in parallel with it. The native follower MF drives the hold node ``Hx``, which carries the hold capacitor C_H. In track the sink current I_S flows through the follower by way of the steering switch MT. At the falling edge of PHIT, S_G opens and I_S is steered through MD to VDDA. After the non-overlap gap PHIH closes MH, and the hold sink I_H pulls G down through R_G and the buffer load R2, which cuts the follower off. The replica MX (C_FF) has drain and source on H and its gate on the opposite side's G, so it cancels the follower's hold-mode gate capacitance.

.. list-table:: Ports of ``tha_sampler``
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ``VDDA``, ``VSS``
     - supply
     - 1.2 V, 0 V
     - follower drains and dummy branch, ground and substrate
   * - ``INP``, ``INN``
     - input
     - 0.85 V, 0.2 Vpp per side
     - buffer output, through the buffer load R2
   * - ``HP``, ``HN``
     - output
     - 0.34 to 0.64 V
     - hold nodes, to the output buffer
   * - ``PHIT``, ``PHITB``
     - input
     - 0 to 1.8 V
     - track phase and its complement, crossing without a gap
   * - ``PHIH``
     - input
     - 0 to 1.8 V
     - hold phase, high 100 ps after PHIT falls and low 100 ps before PHIT rises
   * - ``IBIAS``
     - input
     - 20 uA into the pin
     - reference of the sinks (diode to VSS)

Buffer level and track switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer output rests at 0.85 V, so the drop across R2 is 0.35 V. S_G is an ``nfet_01v8_lvt`` of 40 um and L = 0.15 um, driven from 1.8 V phases. Four limits set the level.

*SFDR.* The on-resistance of S_G rises steeply as the level nears the switch's threshold, and a resistance that varies over the swing distorts the sample. With G loaded by about 110 fF, a resistance curvature of b (in ohms, even part over the swing) gives a third harmonic near omega C_G b / 4. The table (``bolsiz study benches/study/track_switch.sp``, 1 uA through S_G) shows the 1.8 V resistance at ss cold. Centred at 0.85 V the swing spans 44 to 225 ohms, and centred at 0.95 V it spans 77 to 2109 ohms. The higher level would put the sampler's third harmonic above -45 dB at ss cold.

.. list-table:: S_G on-resistance, 40 um, gate at 1.8 V (ohms)
   :header-rows: 1

   * - Level (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.75
     - 43
     - 44
     - 66
     - 29
     - 45
   * - 0.85
     - 63
     - 77
     - 95
     - 41
     - 59
   * - 0.95
     - 116
     - 225
     - 173
     - 77
     - 87
   * - 1.05
     - 362
     - 2109
     - 476
     - 234
     - 164

*Headroom at ff hot.* When the input peaks at 1.15 V the buffer output is at its trough, and M1 must stay saturated. For the planned pair (80 um, L = 0.35 um, 0.875 mA) with its drain at 0.75 V, the margin Vds - Vdsat is 0.11 V at ff hot and 0.16 to 0.28 V elsewhere (``bolsiz study benches/study/input_pair.sp``). A level below 0.85 V would take M1 out of saturation at ff hot.

*Headroom at ss cold.* The follower's track Vgs at the trough (G = 0.75 V) is 0.37 V at ss cold (``bolsiz study benches/study/follower.sp``), so H falls to 0.38 V, which leaves the sink and MT their saturation voltage and the steering drop. A lower level would squeeze them.

*Noise.* A drop of 0.35 V with R2 = 0.4 kOhm needs 0.875 mA per side in the input pair, 0.45 mA more than the budget's 0.65 mA. The alternative, R2 = 0.54 kOhm at 0.65 mA, raises the R1 and R2 noise by 16%. The sizing step, not built yet, chooses between them. The sampler bench takes R2 = 0.4 kOhm (``res_high_po_2p85``, L = 2.3 um).

The drop of 0.35 V has two consequences for later blocks. The input buffer's uncompensated third harmonic is near -56 to -64 dB at unity gain (design review DR-5), so the compensation branches carry little of the linearity. The hold sink also leaves saturation at the trough of the swing (design review S-3), because the drop that cuts the follower off at ff hot exceeds the headroom left below the level.

Hold drop and cut-off
~~~~~~~~~~~~~~~~~~~~~

The follower is cut off when G lies at least 0.25 to 0.3 V below H at ff hot, where its hold current is 442 nA at 0.2 V below H and 36 nA at 0.3 V below (``bolsiz study benches/study/hold_cap.sp``). The worst case is a full-swing step up at the start of hold from a sample taken at the trough. There G - H = Vgs(track) + 0.2 V - drop, with a track Vgs of 0.26 to 0.30 V at ff hot, so the drop I_H (R2 + R_G) must be at least 0.75 V at ff hot. With I_H = 80 uA and R_G = 10.4 kOhm (``res_high_po_0p35``, L = 9.5 um) the drop is 0.81 V at ff hot and 0.74 V at ff cold, where the leakage is four decades lower (``bolsiz study benches/study/hold_drop.sp``). The buffer step I_H R2 is 27 to 38 mV, under the 50 mV bound. ``res_high_po`` is used for R_G because its temperature coefficient is +0.5e-3/K, while that of ``res_xhigh_po`` is -2.5e-3/K, which would lower the drop by a quarter at 125 degrees C.

Replica sizing
~~~~~~~~~~~~~~

In hold, the follower couples G into H through its gate-source capacitance, mostly its overlap. The replica has both overlaps on H, so per width it couples 2.0 to 2.3 times as much as the follower. A replica of 16 um against the 36 um follower leaves a residual of -59 to -85 dB against 1 pF over corners and over G 0.1 to 0.7 V below H (``bolsiz study benches/study/hold_cap.sp``). Without the replica the coupling is 9.3 to 25.6 fF, near -40 dB.

First-cut sizes
~~~~~~~~~~~~~~~

The sizes are held in sizes/tha.tcl, which the schematic, the layout generator and the benches read.

.. list-table:: First-cut sizes of ``tha_sampler`` (each side)
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Basis
   * - MF follower
     - ``nfet_03v3_nvt``
     - 9 x 4 um, L = 0.9 um
     - track Vgs 0.26 to 0.40 V at 350 uA, H fits under 1.2 V at ff hot (DR-4), width held near 35 um for the hold coupling
   * - MX replica
     - ``nfet_03v3_nvt``
     - 4 x 4 um, L = 0.9 um
     - hold coupling matched to the follower's
   * - C_H
     - ``cap_mim_m3_1``
     - 4 x 11 x 11 um, 0.99 pF
     - kT/C term of 105 uV at 125 degrees C
   * - S_G
     - ``nfet_01v8_lvt``
     - 8 x 5 um, L = 0.15 um
     - on-resistance small against R2 over the swing
   * - R_G
     - ``res_high_po_0p35``
     - L = 9.5 um, 10.4 kOhm
     - hold drop of 0.81 V at ff hot with I_H
   * - MT, MD steering
     - ``nfet_01v8``
     - 2 x 5 um, L = 0.15 um
     - triode at 1.8 V gate, a few tens of mV at 350 uA
   * - MH hold switch
     - ``nfet_01v8``
     - 4 um, L = 0.15 um
     - triode at 1.8 V gate
   * - I_S, I_H sinks and bias diode
     - ``nfet_01v8``
     - units of 4 um, L = 1 um, 10 uA each: 35, 8 and 2 units
     - I_S = 350 uA, I_H = 80 uA from IBIAS = 20 uA

The track bandwidth is gm / (2 pi C_H), with gm / ID of 5.0 to 8.1 for the follower at 350 uA, which gives 0.27 to 0.44 GHz before the body effect.

Sampler bench
~~~~~~~~~~~~~

The bench ``sampler`` (benches/sampler.sp) drives the extracted cell from an ideal level of 0.85 V with 0.2 Vpp per side at 96.875 MHz behind R2, with ideal 1.8 V phases at 200 MHz (50 ps edges, 100 ps gap). It runs three parts.

* Track switch resistance. With IBIAS lowered to 1 uA and PHIT and PHIH both high, the small I_H flows through S_G and R_G. R_G is measured with PHIT low and removed from the parallel pair. ``sg_ron_ratio_18`` and ``sg_ron_ratio_12`` are the largest over the smallest on-resistance at five levels over the swing, with PHIT at 1.8 V and at 1.2 V. Where S_G is off, its resistance is floored at 10^4 R_G.
* Feedthrough. The clock is stopped in track for two input periods, then PHIT falls once and the clock stays in hold. The differential hold voltage is fitted at the input frequency with a quadratic drift removed, over two input periods ending 1 ns before the edge and two starting 3 ns after it (benches/sampler_post.py). ``feedthrough_db`` is the hold tone over the track tone. Because H is held by a real sampling edge, it sits at its true held voltage.
* Hold phase. The clock runs with INP at the trough and INN at the peak. ``buffer_step_mv`` is the larger move of INP or INN between late track and late hold. In the fifth hold phase the inputs step by the full swing (to peak and trough) as PHIH rises. ``hold_droop_mv`` is the move of HP - HN from the middle of the PHIH rise to the middle of its fall in that phase, ``hold_settle_mv`` the same in the fourth phase without the step, and ``hold_step_mv`` their difference, which is the part caused by the step. ``hold_leak_mv`` is the move over the last 1 ns of the fifth phase.

.. list-table:: Goals of the sampler (signoff/tha.toml)
   :header-rows: 1

   * - Figure
     - Bound
     - Reason
   * - ``feedthrough_db``
     - at most -50 dB
     - the tha row ``feedthrough``, taken by the sampler alone
   * - ``buffer_step_mv``
     - at most 50 mV
     - keeps the input pair saturated in both phases (DR-1)
   * - ``hold_droop_mv``
     - at most 0.8 mV
     - half an output LSB
   * - ``hold_step_mv``
     - at most 0.8 mV
     - the follower stays cut off when the input steps

Hold-phase movement
~~~~~~~~~~~~~~~~~~~

H moves by 7 to 9 mV (differential, full-scale input) while G is pulled down, in the schematic and after extraction alike. In track the replica's gate sits 0.16 to 0.5 V above its channel, so it is inverted, and its inversion charge depends on the held difference. As G falls the replica is depleted and that charge reaches H. The move is nearly linear in the held value (a gain term near 5%), and it settles within about 1.4 ns of the PHIH rise. The step itself adds 0.1 to 0.6 mV and the last nanosecond of hold moves by 0.2 mV at most, so the follower is cut off. ``hold_droop_mv`` misses its bound because of the settling term, and stands in signoff/pending.

Three replica designs were run on the first-cut schematic at the five corners, with a full-scale input (``bolsiz study benches/study/replica_variants.sp``).

.. list-table:: Hold-phase settling move and hold feedthrough by replica design
   :header-rows: 1

   * - Replica
     - Settling move (mV)
     - Hold feedthrough (dB)
   * - 16 um, gate on the opposite G (built)
     - -7.6 to -8.9
     - -61.7 to -75.2
   * - 24 um, gate on the opposite G
     - -13.8 to -16.4
     - -50.4 to -61.0
   * - 16 um, gate on a level-shifted copy of the opposite input
     - +2.2 to +3.1
     - -52.6 to -62.4

A replica that is never inverted in track needs a gate node of its own and loses 9 dB of feedthrough margin at ff cold, and the term it removes is a gain error that the converter's gain trim absorbs. The built design keeps the architecture's replica.

Faults
~~~~~~

*C_FF removed* (``ff_cap_removed``). Without the replica the hold coupling is 9.3 to 25.6 fF, so the feedthrough is predicted near -40 dB at every corner, against -50 dB. The fault is planted on the sampler now and fails the goal ``feedthrough_db``.

*Level shifter bypassed* (``level_shifter_bypassed``). With 1.2 V phases an lvt S_G is off over the swing at every corner but ff hot, where it conducts at the trough (6.3 kOhm at 0.75 V, 101 kOhm at 0.95 V). G is then fed through R_G alone, which costs gain and adds noise everywhere and distorts at ff hot. On the sampler schematic with 64 held samples (``bolsiz study benches/study/sampler_sfdr.sp``), the SFDR falls from 62.3 dB to 41.7 dB at ff hot, while at the other corners it stays at 54.9 to 71.5 dB. The fault is therefore predicted to fail ``spec:sfdr`` at ff hot only. It needs the clock driver inside the tha and is not built yet.

.. list-table:: Sampler SFDR with 1.8 V and 1.2 V phases, schematic (dB)
   :header-rows: 1

   * - Phases
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1.8 V
     - 61.1
     - 56.9
     - 60.3
     - 60.2
     - 62.3
   * - 1.2 V
     - 71.5
     - 60.8
     - 54.9
     - 57.7
     - 41.7

*Compensation device quartered* (``comp_quartered``). At a drop of 0.35 V the uncompensated third harmonic of the input buffer is near -56 to -64 dB (DR-5), so a quartered branch leaves the SFDR above 48 dB, and the fault is predicted to be missed. It needs the input buffer and is not built yet. The design is not changed to make it visible.

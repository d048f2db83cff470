Track-and-hold
==============

The track-and-hold ``tha`` is the open-loop front end of an 8-bit, 200 MS/s converter, after the track-and-hold of "A 5GS/s 8-bit ADC with Self-Calibration in 0.18 um SiGe BiCMOS Technology" (section 3.1. Track-and-Hold Amplifier), translated to CMOS at a 1.2 V analog supply. Its input buffer ``tha_inbuf`` drives the sampler ``tha_sampler``, whose held output is buffered by ``tha_outbuf``. The bias block ``tha_bias`` mirrors the reference current into each block. This document covers every block and the assembled cell. The clock driver is not built yet, so the cell takes its sampling phases as ports.

Figures below name the run that made them. ``bolsiz study DECK`` runs a deck of benches/study at the five corners of the specification and writes build/study/NAME/NAME.txt. Figures of the sampler bench come from ``signoff run signoff/tha.toml`` on the extracted layout.

Input buffer
------------

The input buffer is the degenerated differential pair of section 3.1 of the reference paper in CMOS. The ``nfet_01v8_lvt`` pair M1 and M2 has a tail sink on each source (MT1, MT2), two degeneration resistors R1 in series between the sources, and load resistors R2 from VDDA. M1 drives ``OUTN`` and M2 drives ``OUTP``, so the buffer does not invert. Without the compensation branches the differential output is R2/R1 (VIN - dVgs), where dVgs is the difference of the pair's gate-source voltages (Equation (1) of the paper with dVgs in place of dVbe). Each of R1 and R2 is eight parallel strips of ``res_high_po_2p85``, because a single short strip, a third of it contact head, mismatches by about 2% (design review R7-3).

Compensation branches
~~~~~~~~~~~~~~~~~~~~~

Branch I senses the Vgs of M1 and branch II that of M2. Each branch is an ``nfet_01v8_lvt`` pair (MA1 and MB1, or MA2 and MB2) with its own tail sink, whose differential current g vd is drawn from both outputs. MA1 drains ``OUTN`` and MB1 drains ``OUTP``, and branch II is connected the other way round. The gate of MB1 (node ``GB1``) is coupled to the source of M1 (``S1``) through C_C, and the gate of MA1 (``GA1``) is coupled to ``INP`` through another C_C and shunted to VSS by C_SH. C_C's lower plate (metal3) is on ``S1`` or ``INP`` and C_SH's on VSS. Both gates take their DC level from ``INP`` through the xhigh-poly resistors RBA1 and RBB1, so the branch pair is balanced at every corner whatever the pair's Vgs. The 1.2 V supply leaves no room for a level shifter that would take the Vgs itself, which is 0.6 to 0.7 V.

With A_V the division from ``S1`` to ``GB1`` and beta the division from ``INP`` to ``GA1``, branch I drives vd1 = beta INP - A_V S1 = (beta - A_V) S1 + beta dVgs1. Summing both branches into the outputs gives

    VOUT = R2 [ (VIN - dVgs)/R1 + g (beta - A_V)(VIN - dVgs) + g beta dVgs ]

whose dVgs term is R2 (g A_V - 1/R1) dVgs. This is Equation (2) of the paper with alpha = A_V g / 2, so the drift cancels when g A_V = 1/R1, and ``::bolsiz::size::alpha`` solves that condition. Both gates of a sensing pair carry nearly the same signal, so its common source follows them and only cgg - cgs of the device loads the coupling (A_V = 0.97 at tt). C_SH sets beta/A_V = 1/(1 + epsilon), where epsilon R1 i is the linear part of dVgs1 with the body effect of the moving source. The branch pair then sees only the curvature of the drift, and the linear gain, (R2/R1) beta/A_V, is the same with the branches on and off. With beta = A_V the pair would see all of dVgs1, and its own third order would be as large as the term it cancels (design review Z-8).

The branches are built at half the alpha of the equation (``alpha_share`` in specs/tha.tcl, g = 1.49 mS against 2.98 mS). The compensation study finds the best SFDR over corners near that point, because the tail sinks near the input trough and the capacitance at the sources add terms that the branches do not sense, and because g R1 spreads by about 30% over the corners (design review R7-1 and R7-5).

``COMPEN`` high steers each branch tail through MS1 (MS2) to the sensing pair. ``COMPEN`` low steers it through MSD1 (MSD2), driven by the inverter MIP and MIN, to a dummy pair (MDA1 and MDB1) whose gates are both on ``INP`` and whose drains share the outputs in the same way. The outputs then carry the same DC current in both states, so the buffer level and the supply current do not move with ``COMPEN``, and only the signal of the branches is removed. The pair that is switched off would float and conduct between ``OUTN`` and ``OUTP`` through its gates on the input, so the p-channel pull-ups MPC1, MPD1, MPC2 and MPD2 hold its common source at VDDA (design review Z-12).

The coupling has two costs. Below the corner of RB (219 to 297 kOhm over the corners) and C_C, near 0.3 MHz, the branches see nothing, so a slow input is not compensated, and the coupling nodes settle in 6 to 8 us after power-up or a common-mode step (design review R7-9). The bias resistors' noise, kT/(C_C + C_G) on each gate, lies below that corner and is sampled whole. The sizing step adds it to the hold noise (26 to 34 uV at the output over the hot corners, build/sizes/tha.report of the committed sizes), and the ``noise`` bench will measure it from 1 kHz.

.. list-table:: Ports of ``tha_inbuf``
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ``VDDA``, ``VSS``
     - supply
     - 1.2 V, 0 V
     - loads, pull-ups, inverter and n-wells, ground and substrate
   * - ``INP``, ``INN``
     - input
     - 0.95 to 1.05 V common mode, 0.1 V peak a side (0.4 Vpp differential)
     - pair gates, dummy pairs, coupling capacitors and bias resistors
   * - ``OUTP``, ``OUTN``
     - output
     - 0.80 V (ss hot) to 0.93 V (ff cold), 0.87 V at tt
     - to the sampler's ``INP`` and ``INN``
   * - ``COMPEN``
     - input
     - 0 or 1.2 V
     - branches on when high
   * - ``IBIAS``
     - input
     - 20 uA into the pin
     - reference of the sinks (diode MB to VSS)

Sizes
~~~~~

Every size comes from ``bolsiz size specs/tha.tcl`` (sizes/tha.tcl, committed with the report of that run on commit 3f5aff9). The table gives the committed sizes and the rule that set each.

.. list-table:: Sizes of ``tha_inbuf``
   :header-rows: 1

   * - Device
     - Size
     - Basis
   * - M1, M2
     - 28 x 5 um, L = 0.35 um
     - narrowest pair whose tail sinks keep 40 mV at every corner, a multiple of 4 for the common-centroid array
   * - MT1, MT2
     - 79 units of 4/1 um, 790 uA
     - the quietest tail current within the supply target, because the hold noise cannot be met
   * - R1, R2
     - 8 strips of ``res_high_po_2p85``, L = 22.9 um (344 ohm at tt)
     - the level of 0.87 V from VDDA - R2 (I0 + I_branch), gain R2/R1 = 1
   * - MA, MB and the dummy pairs
     - 14 x 4 um, L = 0.5 um
     - half of g A_V = 1/R1 at gm/ID 18, an even finger count
   * - MTB1, MTB2
     - 17 units, 170 uA a branch
     - the branch current for g = 1.49 mS
   * - C_C
     - 8 units of 11 x 11 um MIM (2 pF)
     - a design choice of specs/tha.tcl; A_V = 0.97 against 52 fF of unbootstrapped gate
   * - C_SH
     - 3 units
     - beta/A_V = 1/(1 + epsilon) with epsilon = 0.40 at tt
   * - RBA, RBB
     - ``res_xhigh_po_0p35``, L = 35 um
     - a design choice
   * - MS, MSD
     - 4 x 5 um ``nfet_01v8``, L = 0.15 um
     - a design choice
   * - MIP, MIN, MPC, MPD
     - 1 um, L = 0.15 um
     - logic, fixed in the schematic

The report predicts the buffer's third harmonic at 96.875 MHz from the curvature of dVgs with the body effect of the moving source (``::bolsiz::size::drift``), and the branch pair's own third order from its drive and gm/ID. It gives -60 to -67 dB off and -67 to -75 dB on. It leaves out the tail sinks' curvature near the input trough and the capacitance at the sources and outputs, which the compensation study finds in the built buffer. The buffer's share of the SFDR limit is 53.6 dB, the third harmonic that the 48 dB row leaves once the switch, followers and output stage take theirs at their worst corner (``buffer_sfdr_share_db`` in the predicted block of the sizes).

Layout
~~~~~~

layout/tha_inbuf.tcl draws the buffer from the sizes in rows of fingers with metal2 lanes, as the sampler is drawn. From the bottom up, the rows hold the tail sinks (two rows, M1's and M2's sinks interleaved), the branch tails with the bias diode, the steering switches with the inverter's n-channel device, the dummy pairs, the sensing pairs, and the input pair in two rows, ABBA over BAAB. Every matched row ends in a dummy finger on VSS at both sides. The p-channel devices sit beside the switch row, each in its own n-well ring tied to VDDA, the pull-ups of side 1 on the left and the inverter and the pull-ups of side 2 on the right. The 32 resistor strips lie in one row, interdigitated as R2A R1A R1B R2B, then the same reversed, with a dummy strip at each end. The bias resistors lie above them. The coupling and shunt capacitors are MIM units in five rows, one for each group and both shunts in the middle row, with a metal3 sheet for the lower plates and a metal5 strap for the upper ones. Every net that joins rows runs on a metal3 trunk in a side channel, side 1 on the left and side 2 on the right, and the inner nets are labelled so that the extracted netlist keeps their names. A p+ ring on VSS encloses the whole buffer, and ``make check-guard`` checks it. The layout is clean in signoff's drc and lvs, and its dummies are in the schematic as MXP, MXB, MXT and RX.

Compensation study
~~~~~~~~~~~~~~~~~~

The study drives ``tha_inbuf`` alone from ideal sources with 0.1 V peak on each input (0.4 Vpp differential) at 96.875 MHz, around an input common mode of 0.95 V and of 1.05 V. Each output carries 150 fF, IBIAS takes 20 uA and ``COMPEN`` is 1.2 V or 0 V. The differential output is fitted over four input periods after two, with its mean and drift removed (benches/study/harmonics.inc), and the SFDR is the fundamental over the largest of the harmonics 2 to 9. The fit also splits the third harmonic into the part in phase with the cube of the fundamental, which a static curvature gives, and the part in quadrature, which needs a capacitance or a delay. Both parts are given in percent of the fundamental.

``make study-inbuf`` runs three decks. benches/study/inbuf_sfdr.sp measures the built buffer and benches/study/inbuf_alpha.sp sweeps alpha, both at the five corners. benches/study/worst_corner.tcl then picks the corner of the lowest SFDR with the branches on, and benches/study/inbuf_limits.sp runs at tt and at that corner. benches/study/alpha_plot.py draws the SFDR against the measured alpha into build/study/inbuf_alpha/sfdr_alpha.svg, with the equation's alpha and the built alpha marked. The decks take their circuits from benches/study/inbuf_variants.tcl, which writes every variant from the netlist named by ``INBUF_NETLIST`` (build/netlist/tha_inbuf.spice by default) and takes the built share of alpha from the specification named by ``SPEC``. It finds each device by its type and nets, so the p-channel pull-ups MPC1, MPD1, MPC2 and MPD2 stay as drawn in every variant, and ``make study-inbuf INBUF_NETLIST=build/extracted/tha_inbuf.spice`` runs the same decks on the extracted buffer after ``signoff extract signoff/tha.toml tha_inbuf``. Fingers that lie in parallel with equal sizes are merged into one line with their count, which leaves the circuit unchanged and cuts the extracted buffer from 474 device lines to 119. Zero-volt probes in series with the branch pairs' drains, the input tails and R1 at ``S1`` are in every variant.

The figures below come from ``make study-inbuf`` (schematic) and ``make study-inbuf INBUF_NETLIST=build/extracted/tha_inbuf.spice`` (extracted), both on commit 1626b50, whose circuit, sizes and layout are those of commit f475edf. The branches are built at half the equation's alpha (``alpha_share`` 0.5 in specs/tha.tcl). Every largest spur is the third harmonic.

.. list-table:: SFDR of the built buffer at 96.875 MHz (dB), benches/study/inbuf_sfdr.sp
   :header-rows: 1

   * - Netlist
     - Branches
     - Common mode
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - schematic
     - on
     - 0.95 V
     - 78.0
     - 55.0
     - 61.1
     - 65.2
     - 61.5
   * - schematic
     - on
     - 1.05 V
     - 60.8
     - 70.2
     - 57.0
     - 61.1
     - 57.0
   * - schematic
     - off
     - 0.95 V
     - 64.0
     - 59.5
     - 70.1
     - 57.5
     - 57.7
   * - schematic
     - off
     - 1.05 V
     - 58.7
     - 63.4
     - 55.6
     - 56.9
     - 55.1
   * - extracted
     - on
     - 0.95 V
     - 66.6
     - 55.4
     - 58.3
     - 63.6
     - 59.5
   * - extracted
     - on
     - 1.05 V
     - 58.7
     - 63.7
     - 55.6
     - 59.3
     - 55.8
   * - extracted
     - off
     - 0.95 V
     - 65.7
     - 62.7
     - 66.3
     - 57.8
     - 57.4
   * - extracted
     - off
     - 1.05 V
     - 57.9
     - 62.7
     - 55.0
     - 56.5
     - 54.6

The lowest SFDR with the branches on is at ss cold with 0.95 V of common mode on both netlists (55.0 dB on the schematic and 55.4 dB extracted), so the limiters run at tt and ss_cold. Both lie above the buffer's share of 53.6 dB in build/sizes/tha.report.

*Alpha.* Alpha is given as a factor of the equation's alpha, 1/(2 R1), so the built point is 0.5 and the point at zero is the built buffer with ``COMPEN`` low. The other points scale the branch pair, its tail and its switch together by the factor over the built share, each count rounded to the nearest whole number (a quarter gives 7 pair devices of 14, 9 tail units of 17 and 2 switch fingers of 4). The dummy pairs, the input tails and the pull-ups are not scaled. On the extracted buffer the count of a group is shared over its lines in proportion, so the end fingers with their larger drain areas keep their share. The branch current flows in R2, so each scaled variant draws the change from both outputs through ideal current sources, set from the probes of a built copy at each common mode. The level then stays within 0.1 mV of the built copy's (``level_v``). Alpha is measured in an AC run with a tone on IBIAS, which moves ``S1`` and ``S2`` while the inputs stay still, as alpha = (i_A - i_B)/(2 v_S1) from the probes of the branch drains, averaged over both branches. The deck also prints g and the division from ``S1`` to the gate difference apart (``branch_g_ms``, ``sense_gain``). The target is the factor over 2 R1, with R1 measured from ``S1`` to ``X`` in the same run. Alpha at 1.05 V is within 1.2% of the value at 0.95 V given below.

.. list-table:: Alpha at 0.95 V and 96.875 MHz, benches/study/inbuf_alpha.sp
   :header-rows: 1

   * - Corner
     - Factor
     - 1/(2 R1) times the factor (mS)
     - Schematic (mS)
     - Extracted (mS)
   * - tt
     - 0 (off)
     - 0.00
     - 0.00
     - 0.00
   * - tt
     - 0.25
     - 0.36
     - 0.39
     - 0.37
   * - tt
     - 0.5
     - 0.73
     - 0.72
     - 0.70
   * - tt
     - 0.75
     - 1.09
     - 1.08
     - 1.04
   * - tt
     - 1
     - 1.45
     - 1.39
     - 1.35
   * - tt
     - 1.5
     - 2.18
     - 2.01
     - 1.96
   * - ss_cold
     - 0 (off)
     - 0.00
     - 0.00
     - 0.00
   * - ss_cold
     - 0.25
     - 0.33
     - 0.43
     - 0.42
   * - ss_cold
     - 0.5
     - 0.66
     - 0.81
     - 0.79
   * - ss_cold
     - 0.75
     - 0.99
     - 1.22
     - 1.18
   * - ss_cold
     - 1
     - 1.32
     - 1.57
     - 1.53
   * - ss_cold
     - 1.5
     - 1.98
     - 2.29
     - 2.23

The built point measures 0.72 mS at tt on the schematic and 0.70 mS extracted, against 0.73 mS for half of 1/(2 R1). Its g is 1.51 mS against the 1.492 mS of the sizing step, and the division from ``S1`` to the gate difference is 0.95 (0.93 extracted) against A_V = 0.974.

.. list-table:: SFDR against alpha at 96.875 MHz (dB), schematic, benches/study/inbuf_alpha.sp
   :header-rows: 1

   * - Common mode
     - Factor
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Lowest
   * - 0.95 V
     - 0 (off)
     - 64.0
     - 59.5
     - 70.1
     - 57.5
     - 57.7
     - 57.5 (ff_cold)
   * - 0.95 V
     - 0.25
     - 72.0
     - 57.1
     - 65.0
     - 61.0
     - 59.8
     - 57.1 (ss_cold)
   * - 0.95 V
     - 0.5
     - 78.0
     - 55.0
     - 61.1
     - 65.2
     - 61.5
     - 55.0 (ss_cold)
   * - 0.95 V
     - 0.75
     - 67.9
     - 53.0
     - 58.4
     - 72.8
     - 63.2
     - 53.0 (ss_cold)
   * - 0.95 V
     - 1
     - 63.7
     - 51.7
     - 56.6
     - 77.0
     - 64.3
     - 51.7 (ss_cold)
   * - 0.95 V
     - 1.5
     - 59.0
     - 49.5
     - 54.1
     - 64.3
     - 64.2
     - 49.5 (ss_cold)
   * - 1.05 V
     - 0 (off)
     - 58.7
     - 63.4
     - 55.6
     - 56.9
     - 55.1
     - 55.1 (ff_hot)
   * - 1.05 V
     - 0.25
     - 59.9
     - 67.5
     - 56.6
     - 59.3
     - 56.3
     - 56.3 (ff_hot)
   * - 1.05 V
     - 0.5
     - 60.8
     - 70.2
     - 57.0
     - 61.1
     - 57.0
     - 57.0 (ss_hot)
   * - 1.05 V
     - 0.75
     - 61.5
     - 68.5
     - 57.3
     - 63.0
     - 57.5
     - 57.3 (ss_hot)
   * - 1.05 V
     - 1
     - 61.6
     - 65.4
     - 57.4
     - 63.9
     - 57.9
     - 57.4 (ss_hot)
   * - 1.05 V
     - 1.5
     - 60.9
     - 60.8
     - 57.4
     - 63.2
     - 58.3
     - 57.4 (ss_hot)

.. list-table:: SFDR against alpha at 96.875 MHz (dB), extracted, benches/study/inbuf_alpha.sp
   :header-rows: 1

   * - Common mode
     - Factor
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Lowest
   * - 0.95 V
     - 0 (off)
     - 65.7
     - 62.7
     - 66.3
     - 57.8
     - 57.4
     - 57.4 (ff_hot)
   * - 0.95 V
     - 0.25
     - 68.4
     - 58.2
     - 60.6
     - 61.0
     - 58.6
     - 58.2 (ss_cold)
   * - 0.95 V
     - 0.5
     - 66.6
     - 55.4
     - 58.3
     - 63.6
     - 59.5
     - 55.4 (ss_cold)
   * - 0.95 V
     - 0.75
     - 63.4
     - 53.3
     - 56.5
     - 65.6
     - 60.2
     - 53.3 (ss_cold)
   * - 0.95 V
     - 1
     - 61.0
     - 51.9
     - 55.2
     - 65.1
     - 60.4
     - 51.9 (ss_cold)
   * - 0.95 V
     - 1.5
     - 57.7
     - 49.7
     - 53.2
     - 61.3
     - 60.1
     - 49.7 (ss_cold)
   * - 1.05 V
     - 0 (off)
     - 57.9
     - 62.7
     - 55.0
     - 56.5
     - 54.6
     - 54.6 (ff_hot)
   * - 1.05 V
     - 0.25
     - 58.2
     - 63.5
     - 55.5
     - 58.2
     - 55.4
     - 55.4 (ff_hot)
   * - 1.05 V
     - 0.5
     - 58.7
     - 63.7
     - 55.6
     - 59.3
     - 55.8
     - 55.6 (ss_hot)
   * - 1.05 V
     - 0.75
     - 59.0
     - 62.9
     - 55.8
     - 60.3
     - 56.2
     - 55.8 (ss_hot)
   * - 1.05 V
     - 1
     - 59.0
     - 61.6
     - 55.7
     - 60.7
     - 56.4
     - 55.7 (ss_hot)
   * - 1.05 V
     - 1.5
     - 58.6
     - 59.0
     - 55.6
     - 60.4
     - 56.7
     - 55.6 (ss_hot)

At tt and 0.95 V the built point is the best of the sweep on the schematic, because there the tail sinks' curvature cancels the half of M1's drift that the branches leave (Limiters, below). Extracted, the point at 0.25 is 1.7 dB higher. Elsewhere the best factor moves with the corner. At 0.95 V it is 0 at ss cold and ss hot and 0.75 to 1 at the fast corners, and at 1.05 V it is 0.5 at ss cold and 0.75 to 1.5 at the other corners. The lowest SFDR over the five corners and both common modes is set at ff hot and 1.05 V below 0.5 and at ss cold and 0.95 V from 0.5 up. It is 55.1, 56.3, 55.0, 53.1, 51.7 and 49.5 dB at the factors 0 to 1.5 on the schematic, and 54.6, 55.4, 55.4, 53.3, 51.9 and 49.7 dB extracted. The built share of 0.5 is therefore near the optimum over corners: it equals the best sampled point extracted and lies 1.3 dB below it on the schematic, where the two limiting corners cross between 0.25 and 0.5. Above 0.5 the worst corner loses about 2 dB for each quarter of the equation's alpha.

*Limiters.* benches/study/inbuf_limits.sp runs the built buffer and the variants below side by side, each with the branches on at the built alpha and off. The values that the ideal parts take (tail current and drain capacitance, the resistance of the load model against length, the output level, the branch g and current) come from the built copy at each common mode before the tones. The drain capacitance of a tail sink at tt is 190 fF at 0.95 V and 153 fF at 1.05 V on the schematic, and 247 fF and 208 fF extracted.

.. list-table:: Third harmonic at 96.875 MHz with one part made ideal (dB), schematic
   :header-rows: 1

   * - Change
     - tt on, 0.95 V
     - tt on, 1.05 V
     - tt off, 0.95 V
     - tt off, 1.05 V
     - ss_cold on, 0.95 V
     - ss_cold on, 1.05 V
     - ss_cold off, 0.95 V
     - ss_cold off, 1.05 V
   * - as built
     - -78.0
     - -60.8
     - -64.0
     - -58.7
     - -55.0
     - -70.2
     - -59.5
     - -63.4
   * - R1 and R2 plain resistors
     - -76.7
     - -61.0
     - -63.7
     - -58.7
     - -54.8
     - -70.9
     - -59.1
     - -63.4
   * - tail sinks ideal
     - -62.6
     - -59.8
     - -60.8
     - -58.9
     - -66.5
     - -62.8
     - -64.2
     - -61.8
   * - tail sinks ideal, with their drain capacitance
     - -61.7
     - -59.2
     - -60.4
     - -58.6
     - -65.0
     - -62.0
     - -63.6
     - -61.4
   * - M1 and M2 under ideal cascodes
     - -74.2
     - -62.1
     - -64.7
     - -60.0
     - -54.4
     - -72.5
     - -59.1
     - -64.9
   * - R2 fed from 1.5 V
     - -70.0
     - -68.1
     - -63.9
     - -61.6
     - -55.2
     - -79.9
     - -59.6
     - -65.5
   * - tail sinks ideal, R2 from 1.5 V
     - -65.6
     - -66.0
     - -62.2
     - -62.2
     - -69.1
     - -69.9
     - -65.2
     - -64.9
   * - branch pairs as linear transconductors
     - -71.9
     - -61.7
     - not run
     - not run
     - -54.2
     - -71.9
     - not run
     - not run
   * - idle dummy pairs removed
     - -69.1
     - -65.5
     - not run
     - not run
     - -54.6
     - -82.7
     - not run
     - not run
   * - tail sinks ideal, idle dummy pairs removed
     - -64.9
     - -63.9
     - not run
     - not run
     - -68.6
     - -67.8
     - not run
     - not run
   * - tail sinks, R1, R2 ideal, R2 from 1.5 V
     - -65.7
     - -66.1
     - -62.2
     - -62.2
     - -69.3
     - -70.2
     - -65.2
     - -64.9
   * - the same, branch pairs linear
     - -67.2
     - -67.1
     - not run
     - not run
     - -70.8
     - -70.9
     - not run
     - not run

.. list-table:: Third harmonic at 6.05 MHz with one part made ideal (dB), schematic
   :header-rows: 1

   * - Change
     - tt on, 0.95 V
     - tt on, 1.05 V
     - tt off, 0.95 V
     - tt off, 1.05 V
     - ss_cold on, 0.95 V
     - ss_cold on, 1.05 V
     - ss_cold off, 0.95 V
     - ss_cold off, 1.05 V
   * - as built
     - -75.2
     - -66.4
     - -64.3
     - -59.7
     - -56.1
     - -81.1
     - -62.2
     - -63.8
   * - tail sinks ideal
     - -66.1
     - -65.2
     - -60.9
     - -59.8
     - -70.2
     - -69.8
     - -63.4
     - -62.4
   * - tail sinks ideal, with their drain capacitance
     - -66.1
     - -65.2
     - -60.9
     - -59.8
     - -70.1
     - -69.7
     - -63.4
     - -62.4
   * - R2 fed from 1.5 V
     - -76.3
     - -69.1
     - -65.0
     - -61.8
     - -56.9
     - -87.5
     - -63.1
     - -65.8
   * - idle dummy pairs removed
     - -75.9
     - -66.6
     - not run
     - not run
     - -56.1
     - -83.1
     - not run
     - not run
   * - tail sinks ideal, idle dummy pairs removed
     - -66.1
     - -65.3
     - not run
     - not run
     - -70.2
     - -69.8
     - not run
     - not run
   * - tail sinks, R1, R2 ideal, R2 from 1.5 V, branch pairs linear
     - -67.9
     - -68.1
     - not run
     - not run
     - -72.2
     - -72.6
     - not run
     - not run

.. list-table:: Third harmonic at 96.875 MHz with one part made ideal (dB), extracted
   :header-rows: 1

   * - Change
     - tt on, 0.95 V
     - tt on, 1.05 V
     - tt off, 0.95 V
     - tt off, 1.05 V
     - ss_cold on, 0.95 V
     - ss_cold on, 1.05 V
     - ss_cold off, 0.95 V
     - ss_cold off, 1.05 V
   * - as built
     - -66.6
     - -58.7
     - -65.7
     - -57.9
     - -55.4
     - -63.7
     - -62.7
     - -62.7
   * - R1 and R2 plain resistors
     - -67.2
     - -58.8
     - -65.8
     - -57.9
     - -55.4
     - -64.1
     - -62.5
     - -62.8
   * - tail sinks ideal
     - -60.9
     - -58.5
     - -60.2
     - -58.3
     - -63.9
     - -61.1
     - -63.5
     - -61.1
   * - tail sinks ideal, with their drain capacitance
     - -59.8
     - -57.7
     - -59.6
     - -57.8
     - -62.2
     - -60.1
     - -62.6
     - -60.5
   * - M1 and M2 under ideal cascodes
     - -66.3
     - -59.7
     - -66.8
     - -59.0
     - -54.7
     - -64.6
     - -61.9
     - -64.0
   * - R2 fed from 1.5 V
     - -70.8
     - -64.8
     - -67.1
     - -61.2
     - -55.9
     - -72.0
     - -63.3
     - -66.4
   * - tail sinks ideal, R2 from 1.5 V
     - -63.7
     - -64.1
     - -61.8
     - -61.8
     - -65.9
     - -67.0
     - -64.8
     - -64.5
   * - branch pairs as linear transconductors
     - -68.2
     - -59.6
     - not run
     - not run
     - -54.7
     - -65.1
     - not run
     - not run
   * - idle dummy pairs removed
     - -70.8
     - -62.9
     - not run
     - not run
     - -55.2
     - -70.4
     - not run
     - not run
   * - tail sinks ideal, idle dummy pairs removed
     - -63.2
     - -62.2
     - not run
     - not run
     - -65.6
     - -65.3
     - not run
     - not run
   * - tail sinks, R1, R2 ideal, R2 from 1.5 V
     - -63.9
     - -64.2
     - -61.9
     - -61.9
     - -66.1
     - -67.2
     - -64.8
     - -64.6
   * - the same, branch pairs linear
     - -65.6
     - -65.5
     - not run
     - not run
     - -68.5
     - -68.6
     - not run
     - not run

.. list-table:: Third harmonic at 6.05 MHz with one part made ideal (dB), extracted
   :header-rows: 1

   * - Change
     - tt on, 0.95 V
     - tt on, 1.05 V
     - tt off, 0.95 V
     - tt off, 1.05 V
     - ss_cold on, 0.95 V
     - ss_cold on, 1.05 V
     - ss_cold off, 0.95 V
     - ss_cold off, 1.05 V
   * - as built
     - -74.6
     - -66.1
     - -64.2
     - -59.6
     - -56.2
     - -78.8
     - -62.1
     - -63.6
   * - tail sinks ideal
     - -65.9
     - -65.0
     - -60.9
     - -59.8
     - -69.8
     - -69.4
     - -63.4
     - -62.4
   * - tail sinks ideal, with their drain capacitance
     - -65.8
     - -65.0
     - -60.9
     - -59.8
     - -69.8
     - -69.4
     - -63.4
     - -62.4
   * - R2 fed from 1.5 V
     - -75.7
     - -68.8
     - -64.9
     - -61.7
     - -57.0
     - -83.8
     - -63.0
     - -65.6
   * - idle dummy pairs removed
     - -75.3
     - -66.3
     - not run
     - not run
     - -56.2
     - -80.3
     - not run
     - not run
   * - tail sinks ideal, idle dummy pairs removed
     - -65.9
     - -65.1
     - not run
     - not run
     - -69.9
     - -69.5
     - not run
     - not run
   * - tail sinks, R1, R2 ideal, R2 from 1.5 V, branch pairs linear
     - -67.6
     - -67.8
     - not run
     - not run
     - -71.9
     - -72.2
     - not run
     - not run

The limiters give the following.

* At ss cold and 0.95 V, the worst corner, the tail sinks set the figure. With the branches on, the third harmonic is -55.0 dB (-55.4 dB extracted) and -66.5 dB (-63.9 dB) with ideal tail sinks, and at 6.05 MHz it is -56.1 dB and -70.2 dB. With ideal tail sinks its in-phase part falls from +0.158% to -0.031%. The input trough takes the tail sinks close to the edge of saturation, which build/sizes/tha.report puts 49 mV away at ss cold against 79 mV at tt. Their term has the sign that the branches add, so every step of alpha lowers this corner. No other change moves it by more than 0.8 dB.
* At tt and 0.95 V the built point lies in a null of two terms of opposite sign: the half of M1's drift that the branches leave and the tail sinks' curvature. The in-phase part is +0.010% as built and -0.053% with ideal tail sinks, which give -62.6 dB. The null is narrow, so it shows as -78.0 dB on the schematic and -66.6 dB extracted, where the part in quadrature is larger (0.045% against 0.008%). With every part but M1 ideal the third harmonic is -67.2 dB (-65.6 dB extracted), the drift that half of alpha leaves.
* At 1.05 V the part in quadrature sets the figure (0.072% at tt, 0.097% extracted). It goes mostly with the idle dummy pairs and the output level. Without the dummy pairs tt gives -65.5 dB (-62.9 dB extracted) against -60.8 dB (-58.7 dB), and R2 fed from 1.5 V gives -68.1 dB (-64.8 dB). The pull-ups keep the idle pairs out of conduction, so what remains is most likely their capacitance from the inputs to the outputs, which is nonlinear while their channel nears inversion at the input peak. Ideal tail sinks do not help at 1.05 V.
* R1 and R2 as plain resistors move the figure by at most 1.3 dB, at the null at tt, because the kit's ``res_high_po`` model has no voltage coefficient (its voltage-coefficient terms are commented out in the model file). A real resistor's coefficient cannot be judged by simulation.
* M1's drain swing is a small term. Ideal cascodes on M1 and M2 move the third harmonic by at most 2.3 dB away from the null at tt.
* The branch pairs' own third order is small. As linear transconductors they move the built figure by 0.7 to 1.7 dB away from the null at tt, and with the rest ideal they take -65.7 dB to -67.2 dB on the schematic.
* With the branches off, M1's own Vgs curvature sets the figure. With the tail sinks, resistors and supply ideal it is -62.2 dB at tt on the schematic and -61.9 dB extracted, at both common modes.
* At 6.05 MHz the part in quadrature is gone. With every part but M1 ideal and the branch pairs linear, the static third harmonic is -67.9 dB at tt and -72.2 dB at ss cold on the schematic, against the -74.3 dB and -71.4 dB that build/sizes/tha.report predicts with the branches on.

*Earlier run.* The study first ran on the sizes of commit 5302e24 (``make study-inbuf`` on commit d75eace for the schematic and with ``INBUF_NETLIST=build/extracted/tha_inbuf.spice`` on commit 420a418 for its layout). There the branches were built at the equation's alpha and widened for offset (41 pair devices and 39 tail units), the input tails had 57 units and a margin of 62 mV at tt, and R1 and R2 were single strips. With the branches on, tt gave 55.5 dB at 0.95 V and 51.5 dB at 1.05 V on the schematic, and the lowest SFDR was 45.8 dB at ss hot and 1.05 V, set by the fifth harmonic. The SFDR was highest near half the built alpha at 0.95 V, and at 1.05 V it was highest with the branches off. The limiters traced the part in quadrature to the idle dummy pairs. With ``COMPEN`` high their common source floated, and they conducted between ``OUTN`` and ``OUTP`` with their gates on the input. Without them the third harmonic at tt and 1.05 V fell from -51.5 dB to -64.1 dB, and the SFDR at ss hot and 1.05 V rose to 61.7 dB. The tail sinks near the input trough added an in-phase term that moved the in-phase zero to about half the built alpha.

The design then changed on these findings (commit 3f5aff9). The pull-ups MPC1, MPD1, MPC2 and MPD2 hold the idle pair's common source at VDDA, so it no longer conducts between the outputs. The branch pairs are built at half the equation's alpha and no longer widened for offset (14 fingers of 4 um and 17 tail units). The tail margin rule is 40 mV and the input tails have 79 units. R1 and R2 are eight parallel strips each, the pair has 28 fingers and the level is 0.87 V. With these changes the SFDR with the branches on rises by 22.5 dB at tt and 0.95 V and by 9.3 dB at tt and 1.05 V on the schematic, and the lowest SFDR over the corners rises from 45.8 dB to 55.0 dB.

Input buffer bench
~~~~~~~~~~~~~~~~~~

The bench ``inbuf`` (benches/inbuf.sp, post-processed by benches/inbuf_post.py) drives ``tha_inbuf`` from ideal sources, 20 uA into ``IBIAS`` and a sine of 0.1 V amplitude on each input, in antiphase, at 96.875 MHz (31/64 of 200 MHz). Each output is loaded as the sampler loads it. A capacitor of 150 fF stands for C_G of the sizing report (about 130 fF at tt, which holds half the S_G channel), the other half of the channel and the wire. A current source draws the hold sink's I_H from each output while the sampler's PHIH would be high (2.6 to 5.05 ns of each 5 ns period, with 50 ps edges). I_H is ``hold_units`` of 10 uA (120 uA), and tests/benches.test keeps it, the bias current, the amplitude and the probe sizes equal to sizes/tha.tcl.

Four transients are run at each corner, with the input common mode at 0.95 V and 1.05 V and ``COMPEN`` at 1.2 V (branches on) and 0 V (branches off). Each run settles for 24 clock periods and then records 96 (40 and 128 before commit 620ed1e, doc/runtime.rst). Before the pull-ups were added, the common source of the idle pair floated and drifted for microseconds (D1 fell by 85 mV over about 4.5 us at tt), and this bench settled 1000 periods (commit 762e849). With the pull-ups the only slow node is the coupling network, whose start-up drift is the input amplitude over omega RB C_C, a fraction of a millivolt, and the window check below bounds its effect.

OUTP - OUTN and INP - INN are sampled at the middle of each falling edge of an ideal PHIT, the sampler bench's track phase, by linear interpolation between time points. The last 64 samples of a run hold 31 input cycles. Their FFT gives the SFDR, the fundamental over the largest other bin up to half the sample rate with DC left out. The post-processing fails a run that does not hold exactly 96 sampling instants, whose input samples are less than 80 dB pure or whose input or output tone is not on bin 31, or whose first 64 samples give an SFDR more than 0.2 dB from the last 64, which shows a run that has not settled. The two windows share 32 samples. M1 and M2 and the tail sinks are copied by kit devices of the same width and length whose terminals follow the DUT's nodes through voltage sources (``INP``, ``S1``, ``OUTN`` for M1, and ``S1``, ``IBIAS`` for MT1), because an extracted cell renumbers its devices. Their Vdsat is read at every time point of the record.

The time step is at most 200 ps and ``reltol`` is 1e-4. Against a step of 100 ps and ``reltol`` of 1e-5 (commit 70baa33) this halves the run time, and no SFDR figure moves by more than 0.2 dB on the schematic.

.. list-table:: Figures of the ``inbuf`` bench
   :header-rows: 1

   * - Figure
     - Measured as
   * - ``sfdr_db``
     - SFDR with the branches on, the lower of the two common modes
   * - ``sfdr_off_db``
     - SFDR with the branches off, the lower of the two common modes
   * - ``comp_gain_db``
     - ``sfdr_db`` less ``sfdr_off_db``, so the two terms may come from different common modes
   * - ``gain``
     - fundamental of OUTP - OUTN over that of INP - INN, branches on, at the common mode of ``sfdr_db``
   * - ``level_v``
     - mean of OUTP and OUTN at the sampling instants (I_H off) over the four runs
   * - ``m1_margin_mv``
     - least Vds - Vdsat of M1 and M2 over the record of the four runs, track and hold
   * - ``tail_margin_mv``
     - least Vds - Vdsat of MT1 and MT2 over the same
   * - ``sfdr_on_950_db``, ``gain_on_950`` and so on
     - SFDR and gain of each run, named by ``on`` or ``off`` and the common mode in mV

.. list-table:: Input buffer rows (signoff/tha.toml)
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Reason
   * - ``inbuf_m1_margin``
     - ``m1_margin_mv``
     - at least 0 mV
     - M1 stays saturated in both phases (DR-1, SR-3)
   * - ``inbuf_tail_margin``
     - ``tail_margin_mv``
     - at least 0 mV
     - the tail sinks stay saturated at the input trough (SR-4)
   * - ``inbuf_sfdr``
     - ``sfdr_db``
     - at least 53.6 dB
     - the buffer's share of ``spec:sfdr`` (``buffer_sfdr_share_db``), kept equal by tests/size.test
   * - ``inbuf_sfdr_off``, ``inbuf_comp_gain``, ``inbuf_gain``, ``inbuf_level``
     - ``sfdr_off_db``, ``comp_gain_db``, ``gain``, ``level_v``
     - stretch
     - printed only, and ``inbuf_comp_gain`` is the buffer's part of the stretch row ``comp_sfdr_gain``

Bench results
~~~~~~~~~~~~~

The figures below come from the sign-off run of ``make`` on commit acabede (``signoff run signoff/tha.toml``), on the extracted buffer. Every row of the buffer is met at every corner. The lowest SFDR with the branches on is 55.2 dB at ss cold and 0.95 V, against the share of 53.6 dB.

.. list-table:: Input buffer bench after extraction
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``sfdr_db``
     - 58.5
     - 55.2
     - 55.5
     - 59.2
     - 55.7
   * - ``sfdr_off_db``
     - 57.8
     - 62.0
     - 54.9
     - 56.4
     - 54.5
   * - ``comp_gain_db``
     - 0.7
     - -6.9
     - 0.6
     - 2.8
     - 1.1
   * - ``sfdr_on_950_db``
     - 66.6
     - 55.2
     - 58.2
     - 63.6
     - 59.4
   * - ``sfdr_on_1050_db``
     - 58.5
     - 63.7
     - 55.5
     - 59.2
     - 55.7
   * - ``sfdr_off_950_db``
     - 66.0
     - 62.0
     - 66.1
     - 57.9
     - 57.3
   * - ``sfdr_off_1050_db``
     - 57.8
     - 62.8
     - 54.9
     - 56.4
     - 54.5
   * - ``gain``
     - 0.723
     - 0.773
     - 0.724
     - 0.718
     - 0.689
   * - ``gain_off_950``
     - 0.715
     - 0.759
     - 0.727
     - 0.705
     - 0.670
   * - ``gain_off_1050``
     - 0.705
     - 0.739
     - 0.702
     - 0.701
     - 0.663
   * - ``level_v``
     - 0.886
     - 0.860
     - 0.822
     - 0.939
     - 0.911
   * - ``m1_margin_mv``
     - 213.7
     - 254.5
     - 98.3
     - 302.4
     - 156.9
   * - ``tail_margin_mv``
     - 76.3
     - 50.8
     - 44.1
     - 103.8
     - 99.8

The branches gain 0.6 to 2.8 dB at four corners and lose 6.9 dB at ss cold, where the tail sinks are 51 mV from saturation at the input trough. Their curvature there partly cancelled M1's drift, and the branches take the drift away (Compensation study). The gain by hand at tt is R2/R1 times beta/A_V, 0.732 from build/sizes/tha.report. The bench reads 0.715 and 0.705 with the branches off and 0.737 and 0.723 with them on, at 0.95 and 1.05 V, within 4% of the hand value, so the gain moves by 2 to 3% with ``COMPEN``.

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
     - the ``plan`` level of the sizes (0.86 V), 0.2 Vpp per side
     - buffer output, through the buffer load R2
   * - ``HP``, ``HN``
     - output
     - G less the follower's Vgs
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

In the first cut the buffer output rests at 0.85 V, so the drop across R2 is 0.35 V, and the sizing step later put it at 0.86 V by the same limits (Sizes from the sizing step). S_G is an ``nfet_01v8_lvt`` of 40 um and L = 0.15 um, driven from 1.8 V phases. Four limits set the level.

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

The drop of 0.35 V has two consequences for later blocks. The input buffer's uncompensated third harmonic is near -56 to -64 dB at unity gain (design review DR-5), so the compensation branches carry little of the linearity. The level also leaves too little headroom for a hold sink in saturation below a 0.75 V drop, which the next section resolves by letting G rest on the sink's floor (design review S-3).

Hold drop and cut-off
~~~~~~~~~~~~~~~~~~~~~

The follower is cut off when G lies at least 0.25 to 0.3 V below H at ff hot, where its hold current is 442 nA at 0.2 V below H and 36 nA at 0.3 V below (``bolsiz study benches/study/hold_cap.sp``). The worst case is a full-swing step up at the start of hold from a sample taken at the trough, where G - H = Vgs(track) + 0.2 V - drop with a track Vgs of 0.26 to 0.30 V at ff hot. A drop of 0.75 V would meet that once G has settled, but G settles with R_G C_G, about 1.2 ns after extraction, and the follower leaks while G passes through the region near its threshold. A first cut with I_H = 80 uA and R_G = 10.4 kOhm moved H by 1.1 mV at ff hot when the input stepped, against 0.8 mV. The hold sizes below were each run through layout, extraction and the sampler bench (``signoff run signoff/tha.toml --only drc,lvs,pex,spec,goals`` on commit 4989088 with sizes/tha.tcl changed as listed). The worst corner is given.

.. list-table:: Hold sizes tried after extraction
   :header-rows: 1

   * - I_H (uA)
     - R_G length (um)
     - S_G (um)
     - ``hold_step_mv``
     - ``buffer_step_mv``
     - ``feedthrough_db``
   * - 80
     - 9.5
     - 40
     - 1.11
     - 30.7
     - -63.1
   * - 110
     - 7.2
     - 40
     - 0.53
     - 41.0
     - -65.6
   * - 110
     - 7.2
     - 30
     - 0.66
     - 41.1
     - -65.5
   * - 80
     - 14
     - 40
     - 0.61
     - 23.8
     - -72.7
   * - 80
     - 19
     - 40
     - 0.47
     - 18.5
     - -77.5
   * - 100 (built)
     - 12
     - 40
     - 0.37
     - 27.7
     - -74.3

The built point leaves the most margin on ``hold_step_mv``, the figure that the cut-off sets.

I_H is therefore 100 uA and R_G 12.9 kOhm (``res_high_po_0p35``, L = 12 um). I_H (R2 + R_G) is then 1.14 to 1.55 V (``bolsiz study benches/study/hold_drop.sp``), more than the buffer level, so the hold sink leaves saturation in every hold phase and G rests on its floor, 0.06 to 0.09 V (``hold_gate_v`` in the sign-off run). The pull-down starts at the full 100 uA, which passes G through the follower's threshold quickly, and it ends at a resistive floor, which is the resistive pull-down that the architecture names as one way to close the level gap. With the clock stopped in hold, G carries 9 to 14% of the input (``hold_gate_ratio``, same run). The current that flows through R2 in hold is below I_H, so the buffer step is 25 to 28 mV. ``res_high_po`` is used for R_G because its temperature coefficient is +0.5e-3/K, while that of ``res_xhigh_po`` is -2.5e-3/K, which would lower the resistance by a quarter at 125 degrees C.

Replica sizing
~~~~~~~~~~~~~~

In hold, the follower couples G into H through its gate-source capacitance, mostly its overlap. The replica has both overlaps on H, so per width it couples 2.0 to 2.3 times as much as the follower. A replica of 16 um against the 36 um follower leaves a residual of -59 to -85 dB against 1 pF over corners and over G 0.1 to 0.7 V below H (``bolsiz study benches/study/hold_cap.sp``). Without the replica the coupling is 9.3 to 25.6 fF, near -40 dB.

First-cut sizes
~~~~~~~~~~~~~~~

The first cut, below, was sized by hand and by the study decks. Since commit f6fec43 the sizes are written by ``bolsiz size`` (Sizes from the sizing step, below), and the figures of this section and the next two name the first cut's runs.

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
     - L = 12 um, 12.9 kOhm
     - with I_H, a drop larger than the buffer level, so G rests on the sink's floor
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
     - units of 4 um, L = 1 um, 10 uA each: 35, 10 and 2 units
     - I_S = 350 uA, I_H = 100 uA from IBIAS = 20 uA

The track bandwidth is gm / (2 pi C_H), with gm / ID of 5.0 to 8.1 for the follower at 350 uA, which gives 0.27 to 0.44 GHz before the body effect.

Sampler bench
~~~~~~~~~~~~~

The bench ``sampler`` (benches/sampler.sp) drives the extracted cell from an ideal level (the ``plan`` level of the sizes, 0.86 V since commit f6fec43, 0.85 V before) with 0.2 Vpp per side at 96.875 MHz behind R2, with ideal 1.8 V phases at 200 MHz (50 ps edges, 100 ps gap). It runs three parts.

* Track switch resistance. With IBIAS lowered to 1 uA and PHIT and PHIH both high, the small I_H flows through S_G and R_G. R_G is measured with PHIT low and removed from the parallel pair. ``sg_ron_ratio_18`` and ``sg_ron_ratio_12`` are the largest over the smallest on-resistance at five levels over the swing, with PHIT at 1.8 V and at 1.2 V. ``sg_ron_max_18_ohm`` is the largest with 1.8 V and ``sg_ron_min_12_kohm`` the smallest with 1.2 V. Where S_G is off, its resistance is floored at 10^4 R_G, so ``sg_ron_ratio_12`` is a lower bound there.
* Feedthrough. The clock is stopped in track for two input periods, then PHIT falls once and the clock stays in hold. The differential hold voltage is fitted at the input frequency with a quadratic drift removed, over two input periods ending 1 ns before the edge and two starting 3 ns after it (benches/sampler_post.py). ``feedthrough_db`` is the hold tone over the track tone. Because H is held by a real sampling edge, it sits at its true held voltage. The differential input at INP and INN, on the sampler's side of R2, is fitted in the same track window by the same fit. ``track_gain`` is the held tone over this input tone, and ``track_bw_ghz`` is f_in / tan(lag), where lag is the phase of the held tone behind the input tone, which equals the track bandwidth when the track path has one pole. The post-processing fails when the held tone leads the input or lags it by 90 degrees or more, and it takes an input tone below 1 uV as missing.
* Hold phase. The clock runs with INP at the trough and INN at the peak. ``buffer_step_mv`` is the larger move of INP or INN between late track and late hold. In the fifth hold phase the inputs step by the full swing (to peak and trough) as PHIH rises. ``hold_droop_mv`` is the move of HP - HN from the middle of the PHIH rise to the middle of its fall in that phase, ``hold_settle_mv`` the same in the fourth phase without the step, and ``hold_step_mv`` their difference, which is the part caused by the step. ``hold_leak_mv`` is the move over the last 1 ns of the fifth phase.

The bounds stand once, as rows of signoff/tha.toml judged at every corner. The specification's own rows are about the whole tha, so these rows carry the sampler's names.

.. list-table:: Sampler rows (signoff/tha.toml)
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Reason
   * - ``sampler_feedthrough``
     - ``feedthrough_db``
     - at most -50 dB
     - the tha row ``feedthrough``, taken by the sampler alone
   * - ``sampler_buffer_step``
     - ``buffer_step_mv``
     - at most 50 mV
     - keeps the input pair saturated in both phases (DR-1)
   * - ``sampler_hold_droop``
     - ``hold_droop_mv``
     - at most 0.8 mV
     - half an output LSB
   * - ``sampler_hold_step``
     - ``hold_step_mv``
     - at most 0.8 mV
     - the follower stays cut off when the input steps
   * - ``sampler_track_bandwidth``
     - ``track_bw_ghz``
     - at least 0.199 GHz
     - the memory floor of the sizing step, ln(1/0.05)/(2 pi 2.4 ns) (doc/sizing.rst)

Results
~~~~~~~

The figures below come from the sign-off run of commit 893e807 on the extracted layout (``signoff run signoff/tha.toml --only drc,lvs,pex,spec``, with the bench's logs in build/signoff/tha/spec/sampler). Every figure that the whole sign-off run of commit 64e8aaa also printed came out the same. The layout is 113.8 um by 76.3 um (8683 um2) and adds 502 fF of wiring capacitance.

.. list-table:: Sampler bench after extraction
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``feedthrough_db``
     - -77.0
     - -79.7
     - -79.5
     - -74.3
     - -75.1
   * - ``buffer_step_mv``
     - 26.3
     - 27.7
     - 26.6
     - 25.9
     - 24.7
   * - ``hold_droop_mv`` (bound missed)
     - 8.05
     - 7.59
     - 6.91
     - 8.57
     - 7.83
   * - ``hold_step_mv``
     - 0.17
     - 0.11
     - 0.32
     - 0.10
     - 0.37
   * - ``hold_leak_mv``
     - 0.05
     - 0.01
     - 0.13
     - 0.02
     - 0.16
   * - ``hold_settle_mv``
     - 8.22
     - 7.70
     - 7.24
     - 8.67
     - 8.20
   * - ``pedestal_mv``
     - 7.45
     - 6.98
     - 6.44
     - 8.20
     - 7.63
   * - ``track_tone_mv``
     - 153.8
     - 156.6
     - 144.8
     - 159.4
     - 149.6
   * - ``track_gain``
     - 0.769
     - 0.784
     - 0.725
     - 0.797
     - 0.748
   * - ``track_bw_ghz``
     - 0.300
     - 0.316
     - 0.218
     - 0.405
     - 0.280
   * - ``sg_ron_ratio_18``
     - 2.60
     - 4.93
     - 2.57
     - 2.47
     - 1.91
   * - ``sg_ron_max_18_ohm``
     - 111
     - 214
     - 169
     - 71
     - 86
   * - ``sg_ron_min_12_kohm``
     - 67
     - 3560
     - 23
     - 150
     - 5.2
   * - ``hold_gate_v``
     - 0.071
     - 0.057
     - 0.074
     - 0.071
     - 0.090
   * - ``hold_gate_ratio``
     - 0.109
     - 0.088
     - 0.104
     - 0.126
     - 0.136

``track_tone_mv`` is the held differential amplitude for 200 mV at the inputs. The track gain from INP and INN to H is 0.72 to 0.80, and the one-pole reading of the track bandwidth is 0.22 to 0.41 GHz, lowest at ss hot. The plan's noise budget took 0.45 GHz (design review DR-3), which no corner reaches. No row bounds these two figures yet. ``pedestal_mv`` is the differential step at the sampling edge, mostly the charge of S_G, for the full-scale held value.

Hold-phase movement
~~~~~~~~~~~~~~~~~~~

H moves by 7 to 9 mV (differential, full-scale held value) while G is pulled down, on the schematic (``bolsiz study benches/study/replica_variants.sp``) and after extraction (``hold_settle_mv`` in the sign-off run of commit 64e8aaa) alike. In track the replica's gate sits 0.16 to 0.5 V above its channel, so it is inverted, and its inversion charge depends on the held difference. As G falls the replica is depleted and that charge reaches H. The move is nearly linear in the held value (a gain term near 5%), and most of it is over within 1.4 ns of the PHIH rise. The step itself adds at most 0.37 mV and the last nanosecond of hold moves by at most 0.16 mV, so the follower is cut off. ``hold_droop_mv`` misses its bound because of the settling term, and stands in signoff/pending.

Three replica designs were run on the schematic at the five corners, with a full-scale input (``bolsiz study benches/study/replica_variants.sp``, with the variants that benches/study/variants.tcl writes from the built netlist).

.. list-table:: Hold-phase settling move and hold feedthrough by replica design, schematic
   :header-rows: 1

   * - Replica
     - Settling move (mV)
     - Hold feedthrough (dB)
   * - 16 um, gate on the opposite G (built)
     - -7.6 to -8.9
     - -73.9 to -80.2
   * - 24 um, gate on the opposite G
     - -13.8 to -16.9
     - -59.1 to -69.7
   * - 16 um, gate on a level-shifted copy of the opposite input
     - +3.3 to +4.0
     - -64.4 to -91.2

A replica that is never inverted in track needs a gate node and a sink of its own, still moves H by 3 to 4 mV, and loses 9 dB of feedthrough margin at ff cold. The term it would shrink is a gain error that the converter's gain trim absorbs. The built design keeps the architecture's replica, and the bound stands as a listed miss.

Faults
~~~~~~

*C_FF removed* (``ff_cap_removed``). The plan expected this fault to fail at ff hot, where the uncancelled coupling of a follower whose G carries the input is near -40 dB. In the built sampler G rests on the hold sink's floor in hold and carries only 9 to 14% of the input, so the follower's coupling reaches H about 18 dB lower. The fault was planted (tests/faults/ff_cap_removed.patch) and run by the sign-off of commit 64e8aaa: without the replica the feedthrough is -52.2 dB at ff hot and -60.4 dB at best, which still meets -50 dB, so the fault is not caught. It stays in signoff/tha.toml as a listed miss. The replica still gains 22 dB, and the design is not made weaker to make the fault visible.

*Level shifter bypassed* (``level_shifter_bypassed``). With 1.2 V phases an lvt S_G is nearly off over the swing at every corner but ff hot, where it conducts at the trough (6.3 kOhm at 0.75 V, 101 kOhm at 0.95 V, ``bolsiz study benches/study/track_switch.sp``). G is then fed through R_G alone, which costs gain and adds noise everywhere and distorts at ff hot. On the extracted sampler with 64 held samples (``bolsiz study benches/study/sampler_sfdr.sp``, after ``signoff extract``), the SFDR falls from 65.9 dB to 39.0 dB at ff hot and from 61.5 dB to 50.2 dB at ss hot, while at the other corners it stays at 66.0 to 82.8 dB. The fault is therefore predicted to fail ``spec:sfdr`` at ff hot, with ss hot near the limit. It needs the clock driver inside the tha and is not built yet.

.. list-table:: SFDR of the extracted sampler with 1.8 V and 1.2 V phases (dB)
   :header-rows: 1

   * - Phases
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1.8 V
     - 63.0
     - 57.5
     - 61.5
     - 63.2
     - 65.9
   * - 1.2 V
     - 73.5
     - 82.8
     - 50.2
     - 66.0
     - 39.0

*Compensation device quartered* (``comp_quartered``). The patch writes the sensing pairs (and the dummy pairs, which share their size) at a quarter of their fingers with the same tail current, and the fault is run against ``inbuf_sfdr``. It is missed. In the sign-off run of commit acabede the buffer's SFDR with the branches on rises to 61.4, 57.3, 59.0, 59.4 and 57.2 dB (tt, ss cold, ss hot, ff cold, ff hot), against 58.5, 55.2, 55.5, 59.2 and 55.7 dB built. The uncompensated buffer is already at 54.5 to 62.0 dB, far from the -38 to -45 dB where a quartered branch would show (DR-5), and the narrower pair loads the outputs with less junction capacitance (design review Z-14). The design is not changed to make it visible.

*Guard ring deleted* (``guard_ring_deleted``). The patch deletes the one line of layout/tha_inbuf.tcl that draws the buffer's ring, and ``make check-guard`` then fails with ``FAIL tha_inbuf: no ring around the devices``. It is caught in the same run.

The stretch row ``comp_sfdr_gain`` (about 10 dB) is out of reach in this design. The buffer alone gains -6.9 to 2.8 dB with its branches on (``inbuf_comp_gain``), and a hand estimate of the quadrature term at the sources limits what any branch can gain to 9 to 14 dB (design review R7-5).

Size mutations
~~~~~~~~~~~~~~

Two sizes drawn at random were changed one at a time and run through layout, extraction and the sampler bench: the track sink at 18 units instead of 35 (``track_units``) and the follower at 4 devices instead of 9 (``follower m``). Each was run with ``make netlist layout SIZES=FILE`` and ``signoff run signoff/tha.toml --only drc,lvs,pex,spec`` in a separate clone of commit 893e807, with FILE a copy of sizes/tha.tcl that differs in the one value. Both passed every sampler row that existed then. The row ``sampler_track_bandwidth`` now bounds ``track_bw_ghz`` at 0.199 GHz, and both mutations are planted as faults of the sizing step's output (Sizes from the sizing step, below).

.. list-table:: Track figures of the built sampler and the two mutations, after extraction
   :header-rows: 1

   * - Figure
     - Design
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``track_gain``
     - built
     - 0.769
     - 0.784
     - 0.725
     - 0.797
     - 0.748
   * - ``track_gain``
     - ``track_units`` 18
     - 0.755
     - 0.768
     - 0.700
     - 0.790
     - 0.737
   * - ``track_gain``
     - ``follower m`` 4
     - 0.697
     - 0.718
     - 0.612
     - 0.749
     - 0.662
   * - ``track_bw_ghz``
     - built
     - 0.300
     - 0.316
     - 0.218
     - 0.405
     - 0.280
   * - ``track_bw_ghz``
     - ``track_units`` 18
     - 0.231
     - 0.242
     - 0.171
     - 0.311
     - 0.217
   * - ``track_bw_ghz``
     - ``follower m`` 4
     - 0.184
     - 0.194
     - 0.133
     - 0.247
     - 0.169

The smaller track sink lowers the bandwidth by 22 to 24% at every corner but the gain by only 0.9 to 3.4%. It also lowers the pedestal by 22 to 28% and the hold-phase settling move by 19 to 21%. The smaller follower lowers the bandwidth by 39 to 40% and the gain by 6 to 16%, raises the hold feedthrough to -54.5 dB at ff hot and the settling move to 12.2 mV at ff cold.

In the SFDR study of the extracted sampler with 1.8 V phases (``bolsiz study benches/study/sampler_sfdr.sp`` after ``signoff extract signoff/tha.toml tha_sampler``, in the same clones), the smaller track sink gives 43.2 to 49.7 dB against 57.5 to 65.9 dB built, below the 48 dB of ``spec:sfdr`` at tt, ss cold and ss hot. The smaller follower gives 58.7 to 64.9 dB, with a held amplitude 7 to 21% lower.

A bound of 0.19 GHz on ``track_bw_ghz`` at every corner is met by the built sampler with 15% to spare at ss hot and catches both mutations, the smaller track sink at ss hot only. A bound on ``track_gain`` can separate the smaller track sink by at most 3.5%, between 0.700 and 0.725 at ss hot. No row bounds these figures yet, because the bounds are to come from the budget of the sizing step.

Sizes from the sizing step
~~~~~~~~~~~~~~~~~~~~~~~~~~

From commit f6fec43 on, sizes/tha.tcl is written by ``bolsiz size specs/tha.tcl`` (doc/sizing.rst) and every sampler size follows a rule of that step. The table gives each size against the first cut.

.. list-table:: Sampler sizes, first cut and sizing step (each side)
   :header-rows: 1

   * - Device
     - First cut
     - Sizing step
     - Rule
   * - C_H
     - 4 units
     - 4 units
     - noise and supply searched together, at most 4 units (design review Z-3)
   * - Track sink
     - 35 units
     - 39 units
     - bandwidth over the 5% memory floor at every corner, and at most a quarter of the track phase slewing a full-swing step
   * - MF follower
     - 9 x 4 um
     - 10 x 4 um
     - gm/ID of 6.5 at tt at the track sink's current
   * - MX replica
     - 4 x 4 um
     - 4 x 4 um
     - least coupling residual over corners, hold levels and gate drops
   * - S_G
     - 8 x 5 um
     - 9 x 5 um
     - third harmonic of its resistance curvature below -64 dB at every corner
   * - Hold sink
     - 10 units
     - 9 units
     - I_H R2 below 50 mV at every corner, with R2 of 428 ohm at tt (the buffer's load from the noise search)
   * - R_G
     - 12 um
     - 32 um
     - drop past the level at every corner, then the hold slew index at most 300 ps
   * - MT, MD steering
     - 2 x 5 um
     - 3 x 5 um
     - drop at the sink current below 50 mV at the lowest H
   * - Sink unit
     - 4 um x 1 um
     - 4 um x 1 um
     - the tails' unit, gm/ID 12.5 at tt
   * - Buffer level, R2
     - 0.85 V, L = 2.3 um
     - 0.86 V, L = 2.5 um
     - lowest level at which M1 keeps 50 mV in hold at every corner; R2 from the tail current

The sampler bench takes the new level and R2 (benches/sampler.sp). After extraction, every sampler row that the first cut met is still met (sign-off run of .ci/run on commit f6fec43, ``signoff run signoff/tha.toml``). The layout grows from 8683 um2 to 12165 um2, mostly for the longer R_G.

.. list-table:: Sampler bench after extraction, sizes of the sizing step
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``feedthrough_db``
     - -79.8
     - -83.1
     - -80.2
     - -79.0
     - -76.2
   * - ``buffer_step_mv``
     - 11.9
     - 12.4
     - 12.0
     - 11.7
     - 11.3
   * - ``hold_droop_mv`` (bound missed)
     - 7.66
     - 7.20
     - 6.72
     - 7.97
     - 7.59
   * - ``hold_step_mv``
     - 0.15
     - 0.08
     - 0.34
     - 0.05
     - 0.33
   * - ``hold_leak_mv``
     - 0.02
     - 0.01
     - 0.11
     - 0.01
     - 0.13
   * - ``hold_settle_mv``
     - 7.81
     - 7.28
     - 7.06
     - 8.02
     - 7.92
   * - ``pedestal_mv``
     - 8.52
     - 7.91
     - 7.37
     - 9.39
     - 8.75
   * - ``track_gain``
     - 0.775
     - 0.789
     - 0.733
     - 0.800
     - 0.753
   * - ``track_bw_ghz``
     - 0.325
     - 0.342
     - 0.236
     - 0.438
     - 0.302
   * - ``sg_ron_ratio_18``
     - 2.75
     - 5.59
     - 2.71
     - 2.61
     - 1.96
   * - ``hold_gate_v``
     - 0.029
     - 0.023
     - 0.031
     - 0.028
     - 0.037
   * - ``hold_gate_ratio``
     - 0.037
     - 0.030
     - 0.039
     - 0.037
     - 0.048

The longer R_G lowers G's floor in hold from 0.06 to 0.09 V to 0.02 to 0.04 V, and the share of the input on G from 9 to 14% to 3 to 5%, so the feedthrough gains 0.7 to 4.7 dB. The hold-phase settling move, a gain term from the replica's inversion charge, is unchanged, and ``sampler_hold_droop`` stays a listed miss.

The two size mutations of the first cut are planted as faults of the sizing step's output (tests/faults/track_sink_halved.patch and follower_narrowed.patch, built with ``make sizes netlist layout``), and the row ``sampler_track_bandwidth`` catches both in the same sign-off run. The fault ``ff_cap_removed`` is still missed, because G carries less of the input than before.

.. list-table:: Faults after extraction (``track_bw_ghz`` in GHz, ``feedthrough_db`` in dB)
   :header-rows: 1

   * - Fault
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Outcome
   * - ``track_sink_halved`` (19 units)
     - ``track_bw_ghz``
     - 0.245
     - 0.257
     - 0.181
     - 0.330
     - 0.231
     - caught at ss hot
   * - ``follower_narrowed`` (4 devices)
     - ``track_bw_ghz``
     - 0.186
     - 0.196
     - 0.134
     - 0.249
     - 0.170
     - caught at tt, ss cold, ss hot and ff hot
   * - ``ff_cap_removed``
     - ``feedthrough_db``
     - -65.3
     - -68.9
     - -64.8
     - -64.7
     - -60.8
     - missed, listed

Sizes with the input buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input buffer moved the sampler's sizes twice. When the compensation branches took their built form, their tail current began to flow in R2. R2 became eight parallel strips (``res_high_po_2p85``, L = 22.9 um, 344 ohm at tt), and the level rose to 0.87 V, the lowest at which M1 keeps its margin with the wider pair. The sampler followed with S_G of 13 x 5 um, which keeps its third harmonic below -64 dB at that level, a hold sink of 12 units and R_G of 19 um. The sampler bench takes the level and eight strips of L = 22.9 um for its R2. The sampler's rows after extraction are below (``make`` on commit acabede). Every row met before is still met, and ``hold_droop_mv`` stays missed and listed.

.. list-table:: Sampler bench after extraction, sizes of commit 3f5aff9
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``feedthrough_db``
     - -77.2
     - -80.5
     - -77.6
     - -76.3
     - -73.7
   * - ``buffer_step_mv``
     - 15.7
     - 16.3
     - 16.1
     - 15.3
     - 15.0
   * - ``hold_droop_mv`` (bound missed)
     - 6.56
     - 6.14
     - 5.96
     - 6.58
     - 6.51
   * - ``hold_step_mv``
     - 0.08
     - 0.04
     - 0.17
     - 0.03
     - 0.16
   * - ``track_bw_ghz``
     - 0.326
     - 0.344
     - 0.238
     - 0.440
     - 0.303
   * - ``track_tone_mv``
     - 154.7
     - 157.5
     - 146.4
     - 160.0
     - 150.5

In the sign-off run of commit 4e30c97 the faults ``track_sink_halved`` and ``follower_narrowed`` are still caught by ``sampler_track_bandwidth``, and ``ff_cap_removed`` is still missed, with the feedthrough at -62.7, -66.3, -62.3, -62.1 and -58.3 dB (tt, ss cold, ss hot, ff cold, ff hot) against -50 dB.

Output buffer
-------------

Each side of ``tha_outbuf`` is a native source follower (MFP, MFN, ``nfet_03v3_nvt`` with L = 0.5 um) whose gate is the sampler's hold node and whose drain is on VDDA. Its sink (MSP, MSN) is mirrored from the block's own diode MB, which takes 20 uA from the bias block on ``IBIAS``. Each output carries MIM load capacitors (CLP, CLN) to VSS besides the external 200 fF. The follower's share of the hold noise is gamma kT over that load whatever its current, so the sizing step chooses the load from the noise budget and then the follower's current and width from its settling in hold.

A current into ``OFFP`` flows in the diode MOP, and its copy MTP lies in parallel with the P side's sink. The extra sink current raises MFP's Vgs and lowers ``OUTP``. ``OFFN`` lowers ``OUTN`` in the same way, so the two pins trim an offset of either sign. With the pins open the trim diodes carry no current and their copies are off. The trim DAC of phase 2 drives these pins.

.. list-table:: Ports of ``tha_outbuf``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VDDA``, ``VSS``
     - supply
     - 1.2 V and ground
   * - ``INP``, ``INN``
     - input
     - the sampler's hold nodes HP and HN
   * - ``OUTP``, ``OUTN``
     - output
     - the held output, 200 fF external load a side
   * - ``IBIAS``
     - input
     - 20 uA into the block's diode
   * - ``OFFP``, ``OFFN``
     - input
     - offset trim currents, open in phase 1

.. list-table:: Sizes of ``tha_outbuf`` (sizes/tha.tcl)
   :header-rows: 1

   * - Device
     - Size
     - Basis
   * - MFP, MFN
     - 17 x 4 um, L = 0.5 um
     - a time constant with the load of at most the hold time over ln(2^9): 143 to 284 ps over corners in the sizing step (build/sizes/tha.report), which takes the load as the capacitor units and the 200 fF and leaves out the layout's wiring and junction capacitance, against 385 ps
   * - MSP, MSN
     - 39 units of 1.5/1 um (390 uA)
     - the current of that time constant, on the lowest gm/ID whose Vdsat keeps the sink's margin
   * - MB, MOP, MON
     - 2 units
     - 20 uA into the diode
   * - MTP, MTN
     - 16 units
     - at 20 uA into a trim pin, three offset limits referred to the input (``trim_range`` in specs/tha.tcl) at the corner that needs most, 34.3 to 63.0 mV over corners (Offset and trim)
   * - CLP, CLN
     - 4 units of 11 x 11 um MIM
     - the noise budget, 1.07 to 1.33 pF a side with the external load

The layout places the two followers interleaved in one thick-oxide row with a dummy at each end, and the sinks, the diode and the trim devices in three interleaved rows with dummies. The load capacitors form a common-centroid array of two rows (ABBA over BAAB) on a VSS sheet of metal3, with the top plates strapped on metal5. The inputs enter on the side that faces the sampler and the outputs leave on the opposite side.

Bias
----

``tha_bias`` copies the reference current into the diode of each block, and every sink of the track-and-hold is a mirror of one of those diodes. ``IBIAS`` (20 uA into the pin) flows in the n-channel diode MN. Its copy MM draws 20 uA from the p-channel diode MP on VDDA, and the copies MPI, MPS and MPO source 20 uA each into ``IB_INBUF``, ``IB_SAMPLER`` and ``IB_OUTBUF``. The block adds 80 uA to the supply.

A copy's drain sits at VDDA less its block's diode voltage, 0.35 to 0.45 V below VDDA, while its diode's drain sits at Vsg. The mirrors are therefore 4 um long at the W/L of the sink unit. With L = 1 um the outputs were 12.6% low at ss cold and 5.5% low at tt (bias bench on the extracted cell, commit ad17059), and at L = 4 um they lie within 4.3% at every corner (below). The sizing step checks that each copy keeps at least 50 mV over its Vdsat above the highest block diode at every corner, and prints that room in build/sizes/tha.report (205 to 248 mV).

The block mirrors an external current, so it has no self-biased loop and no zero-current state, and no start-up circuit is drawn. The bias bench shows the start-up.

.. list-table:: Ports of ``tha_bias``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VDDA``, ``VSS``
     - supply
     - 1.2 V and ground
   * - ``IBIAS``
     - input
     - 20 uA into the pin
   * - ``IB_INBUF``, ``IB_SAMPLER``, ``IB_OUTBUF``
     - output
     - 20 uA into the diode of the input buffer, the sampler and the output buffer

.. list-table:: Sizes of ``tha_bias`` (sizes/tha.tcl)
   :header-rows: 1

   * - Device
     - Size
   * - MN, MM
     - ``nfet_01v8``, 4 x 8 um, L = 4 um
   * - MP, MPI, MPS, MPO
     - ``pfet_01v8_lvt``, 16 x 8 um, L = 4 um, gm/ID 10 at tt

The n-channel pair lies in one row between dummies. The p-channel devices lie in two rows in n-wells tied to VDDA, MP interleaved with MPI and MPS with MPO, each row between dummies. The fingers are 8 um wide so that every diffusion lies within the latch-up reach of its row's tap.

Bias bench
~~~~~~~~~~

The bench ``bias`` (benches/bias.sp, post-processed by benches/bias_post.py) ramps VDDA from 0 to 1.2 V in 1 us twice, once with ``IBIAS`` on before the ramp and once with ``IBIAS`` switched on 1 us after it. Each output feeds a diode-connected copy of its block's diode. ``start_us`` is the time, after both the supply and the reference are on, at which every output is within 1% of its final value, the later of the two runs. ``error_pct`` is the largest error of a settled output against 20 uA. The rows ``bias_start`` (at most 1 us) and ``bias_error`` (at most 5%) are the project's own and are judged at every corner. Their figures are given with the assembled cell's results below.

Assembled track-and-hold
------------------------

The top cell ``tha`` contains the bias block, the input buffer, the sampler and the output buffer. Until the clock driver is built, the sampling phases are ports, and the benches drive them with ideal 1.8 V pulses (50 ps edges, a 100 ps gap between PHIT falling and PHIH rising, PHITB crossing PHIT with no gap). The clock driver will later be placed inside the cell and replace them with ``CLK`` and ``TRIM``.

.. list-table:: Ports of ``tha``
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ``VDDA``, ``VSS``
     - supply
     - 1.2 V, 0 V
     - analog supply and ground
   * - ``INP``, ``INN``
     - input
     - 0.95 to 1.05 V common mode, 0.4 Vpp differential
     - analog input
   * - ``OUTP``, ``OUTN``
     - output
     - about 0.4 to 0.7 V over corners (design review R8-11)
     - held output, 200 fF external load a side
   * - ``PHIT``, ``PHITB``
     - input
     - 0 to 1.8 V; the high level must not fall below 1.8 V: PHIT drives S_G, which passes the top of the buffer's swing with little overdrive at ss cold (with its gate at 1.8 V, 43 ohms at the middle of the swing and 117 ohms at its peak, ``bolsiz size specs/tha.tcl`` in build/sizes/tha.report), and the benches of ``tha`` drive the phases at no other level
     - track phase (high in track) and its complement
   * - ``PHIH``
     - input
     - 0 to 1.8 V; the high level must not fall below 1.8 V, the only level at which the benches of ``tha`` drive it
     - hold phase, high in hold after the gap
   * - ``COMPEN``
     - input
     - 0 to 1.2 V
     - compensation branches on when high
   * - ``IBIAS``
     - input
     - 20 uA into the pin
     - reference current
   * - ``OFFP``, ``OFFN``
     - input
     - current
     - offset trim of the output buffer, open in phase 1

The inner nets ``BP`` and ``BN`` (input buffer outputs), ``HP`` and ``HN`` (hold nodes) and ``IB_INBUF``, ``IB_SAMPLER`` and ``IB_OUTBUF`` (bias currents) are labelled in the layout, so the extracted netlist keeps their names for the benches' probes.

Floor plan
~~~~~~~~~~

layout/tha.tcl reads the four block layouts and places them as instances. The sampler lies in the middle with the input buffer above it, mirrored so that its outputs face the sampler's inputs. BP and BN drop straight down on metal5 into the sampler. The output buffer stands to the sampler's right with its inputs level with the hold straps, and HP and HN run on extensions of the sampler's metal5 straps and on metal4 into it. The bias block stands upright to the right of the input buffer, and its currents and VDDA come down a channel on the right and run under the sampler and the output buffer. The three phases leave the sampler to the left. PHIH passes through the gap under the input buffer, clear of both hold resistors, and a metal4 plate tied to the sampler's ring separates the hold straps from the sampler's right-hand PHIT trunk where they cross. Every block keeps its own p+ ring, and a p+ ring tied to VSS surrounds the whole cell, strapped on metal1 to each block's ring. Every generator position comes from the blocks' port labels and straps, so the floor plan follows the sizes.

The layout is 239.1 um by 351.5 um (84168 um2) and adds 3652 fF of wiring capacitance (``signoff run signoff/tha.toml --only drc,lvs,pex`` on commit 657c268).

The guard-ring check confirms, for ``tha``, the ring around the whole cell and a ring of its own around each of the input buffer, the sampler and the output buffer, each of which must hold no other block's devices (layout/guard.txt, design review R8-3). The bias block carries a ring too, which the check does not judge.

Wiring resistance
~~~~~~~~~~~~~~~~~

``tha`` is extracted with capacitance alone (``parasitics = "c"``). With wiring resistance (``"rc"``) the extracted netlist holds about 74,000 resistors, and the ``feedthrough`` bench on it did not finish within the 30 minutes that ``signoff`` allows a run, against 10 s with capacitance alone. ``make study-wiring`` therefore extracts the cell both ways and drives the two netlists side by side in an ``.ac`` run at 96.875 MHz and 1.05 V of common mode (benches/study/wiring.sp), with the clock stopped in track and then in hold. The hold run starts from the operating point, where H floats to its leakage balance (design review R2-1), so only the difference between the netlists is read from it.

.. list-table:: Capacitance alone against wiring resistance, tt (``make study-wiring`` on commit 95cc14c)
   :header-rows: 1

   * - Figure
     - ``"c"``
     - ``"rc"``
     - Difference
   * - track transfer, input to output (dB)
     - -6.67
     - -6.89
     - -0.22
   * - track phase (degrees)
     -
     -
     - -3.8
   * - hold coupling over track (dB)
     - -76.8
     - -76.4
     - +0.39

The wiring resistance lowers the track transfer by 2.5% and adds a lag of 3.8 degrees, about a pole near 1.5 GHz in the signal path. It moves the hold coupling by 0.4 dB against a margin of 24 dB on ``feedthrough``. A linear gain and phase do not move the SFDR, and a transient with resistance is too slow to measure it directly, so the sign-off keeps capacitance alone. The 2.5% of gain matters to the model rows, whose limit is 1%, and their pending row says so.

Benches
~~~~~~~

Every bench of the tha drives the extracted cell from ideal sources: 20 uA into ``IBIAS`` from its own supply, ``COMPEN`` at 1.2 V, ``OFFP`` and ``OFFN`` open (but for the trim runs of ``offset_trim``), 200 fF on each output, and a sine of 0.1 V amplitude on each input in antiphase (0.4 Vpp differential) at 96.875 MHz, 31/64 of the 200 MHz clock. Each ngspice run uses one thread. The ``feedthrough``, ``supply``, ``offset`` and ``offset_trim`` benches, the transients of the ``noise`` bench and the ``inbuf`` bench use ngspice's KLU solver, which moved none of their figures by 1% or 0.1 dB. The ``sfdr`` bench keeps the Sparse solver, with which its SFDR at 0.95 V moved by 0.33 dB at tt, and so do the ``sampler`` and ``bias`` benches (doc/runtime.rst, Cheaper benches).

*sfdr* (benches/sfdr.sp, benches/sfdr_post.py). Each of two runs, at 0.95 V and at 1.05 V of input common mode, starts from the operating point, settles for eight clock periods and records OUTP - OUTN at the end of each of the next 64 hold phases, as PHIT begins to rise. ngspice's own ``fft`` in the control script, with ``specwindow`` set to none, gives the SFDR as the fundamental (bin 31) over the largest other bin with DC left out, and ``sfdr_db`` is the lower of the two runs. The post step reads the same 64 samples, checks that the record holds exactly 64 samples 5 ns apart and that the input tone lies on bin 31, and recomputes the SFDR with numpy. ``fft_diff_db`` is the larger difference of the two computations over the common modes. The deck runs at ``reltol`` 1e-5 with a step of at most 100 ps, because at 1e-4 and 200 ps the SFDR read 0.65 dB high on the schematic, while a finer step moves it by at most 0.09 dB.

The same deck measures the settling of the input buffer. After each hold phase S_G reconnects G from the hold sink's floor, and the buffer output BP - BN jumps by about 30 mV and recovers with a time constant near 0.3 ns. With a full-scale DC input of either sign at 0.95 V, BP - BN at the start of the third PHIT fall is compared with the same instant in a run whose clock stays in track. ``settle_mv`` is the larger difference, judged against half an LSB (0.8 mV) by the project's row ``settle``.

*feedthrough* (benches/feedthrough.sp, benches/feedthrough_post.py). PHIT falls once at 27 ns and the clock then stays in hold, so H is held by a real sampling edge (design review R2-1). The post step fits the differential output tone at the input frequency, with a quadratic drift removed, over the two input periods that end 1 ns before the edge (track) and the two that start 3 ns after it (hold). ``feedthrough_db`` is the hold tone over the track tone. The figure moves by less than 0.05 dB between 0.95 and 1.05 V of common mode (schematic, commit ccf8aaa), so the bench runs at 1.0 V.

*supply* (benches/supply.sp). With the clock and the full-scale input running, the current drawn from VDDA is averaged over four whole clock periods after eight. IBIAS comes from its own source and is not counted.

Results
~~~~~~~

The figures below come from the CI run of commit 5e8d121 (``signoff run signoff/tha.toml`` on the extracted cells, run by ``.ci/run``). Its SFDR figures equal those of the sign-off run of commit fc1513a. Every row that these benches judge is met at every corner.

.. list-table:: ``tha`` after extraction, CI run of commit 5e8d121
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Row
   * - ``sfdr_db`` (the lower common mode)
     - 59.2
     - 60.5
     - 56.6
     - 58.2
     - 57.0
     - ``sfdr``, at least 48 dB
   * - SFDR at 0.95 V (dB)
     - 67.9
     - 71.1
     - 73.6
     - 60.6
     - 60.6
     -
   * - fundamental at 1.05 V (mV, differential peak)
     - 100.6
     - 107.7
     - 89.4
     - 107.2
     - 89.9
     -
   * - ``fft_diff_db``
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``fft_agreement``, at most 0.1 dB
   * - ``feedthrough_db``
     - -76.9
     - -79.6
     - -77.9
     - -75.6
     - -74.0
     - ``feedthrough``, at most -50 dB
   * - track gain (feedthrough bench)
     - 0.466
     - 0.504
     - 0.428
     - 0.489
     - 0.414
     -
   * - ``idda_ma``
     - 3.48
     - 3.33
     - 3.50
     - 3.47
     - 3.62
     - ``supply_current``, at most 4 mA
   * - ``settle_mv``
     - 0.010
     - 0.016
     - 0.018
     - 0.001
     - 0.006
     - ``settle``, at most 0.8 mV
   * - bias ``start_us``
     - 0.33
     - 0.33
     - 0.35
     - 0.32
     - 0.34
     - ``bias_start``, at most 1 us
   * - bias ``error_pct``
     - 1.7
     - 4.3
     - 1.0
     - 2.1
     - 1.7
     - ``bias_error``, at most 5%

The lower SFDR is at 1.05 V of common mode at every corner, where the input pair's margin is smallest and the compensation study found the quadrature term of the dummy pairs (Input buffer, Compensation study). Its largest spur is the third harmonic (bin 29), at both common modes (numpy on the samples of the same run). The numpy recomputation agrees to the last printed digit, as it must on the same 64 samples with no window, so ``fft_diff_db`` guards the bin choice, the scaling and the window of the control script rather than the simulation. The gain to the held output is 0.41 to 0.50, the product of the buffer (0.69 to 0.77, ``gain`` of the ``inbuf`` bench), the sampler's track gain (0.73 to 0.80, ``track_gain`` of the ``sampler`` bench) and the output follower, all from the same run.

SFDR budget by stage
~~~~~~~~~~~~~~~~~~~~

The sizing step adds the magnitudes of the third harmonics that it predicts for each stage (build/sizes/tha.report, written by ``bin/bolsiz size specs/tha.tcl`` on commit 5e8d121). The table sets them beside the input buffer's own bench and the measured SFDR of the whole cell, both from the CI run of commit 5e8d121 (Results, above).

.. list-table:: Third harmonic by stage (dB below the fundamental) and SFDR (dB)
   :header-rows: 1

   * - Stage
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - input buffer, compensated, predicted
     - -74.3
     - -71.4
     - -74.5
     - -68.4
     - -67.3
   * - track switch S_G, predicted
     - -70.0
     - -64.3
     - -74.8
     - -65.2
     - -74.9
   * - sampler follower, static, predicted
     - -75.4
     - -61.3
     - -65.8
     - -70.1
     - -77.0
   * - sampler follower, bandwidth, predicted
     - -80.5
     - -73.1
     - -71.0
     - -85.6
     - -87.1
   * - output follower, predicted
     - -70.0
     - -73.9
     - -79.3
     - -71.1
     - -72.2
   * - SFDR estimate of the sum
     - 59.3
     - 53.3
     - 57.9
     - 56.1
     - 59.7
   * - input buffer alone, ``inbuf`` bench (lower common mode)
     - 58.5
     - 55.2
     - 55.5
     - 59.2
     - 55.7
   * - ``tha``, ``sfdr`` bench
     - 59.2
     - 60.5
     - 56.6
     - 58.2
     - 57.0

The estimate lies within 2.7 dB of the measured figure at tt, ss hot, ff cold and ff hot. At ss cold it is 7.2 dB low, because the sampler follower's static curvature there (-61.3 dB) is the step's largest term and the whole cell shows no term that large. The buffer alone measures 55.2 to 59.2 dB, 9 to 19 dB below its prediction, because the prediction leaves out the tails' curvature and the capacitance at the sources (Compensation study). In the whole cell the SFDR at the lower common mode lies 1.0 dB below to 5.3 dB above the buffer's own figure. The ``inbuf`` bench samples the buffer output as PHIT falls, with an ideal hold-sink pulse and a fixed load, while the tha samples the held output, so the two are not expected to agree, and the cause of the 5.3 dB rise at ss cold was not simulated. Note also that the ``inbuf`` bench runs at ``reltol`` 1e-4, at which the ``sfdr`` deck read up to 0.7 dB high on the schematic against a 20 ps step at 1e-6 (the comparison recorded in benches/sfdr.sp by commit 91e9f73).

Supply current
~~~~~~~~~~~~~~

The sum of the designed currents in sizes/tha.tcl is 3.675 mA: the input tails 1.58 mA, the branch tails 0.34 mA, the track sinks 0.78 mA, the hold sinks 0.115 mA (two of 120 uA for the 48% hold duty), the output sinks 0.78 mA and the bias block 0.08 mA. The ``supply`` bench reads 3.48 mA at tt, 5.4% less. Each block on its own source (``bolsiz study benches/study/supply_split.sp --corner tt`` on the schematic, commit 95cc14c) draws the following.

.. list-table:: Supply current by block at tt (uA)
   :header-rows: 1

   * - Block
     - Designed
     - Schematic
   * - bias
     - 80
     - 79
   * - input buffer
     - 1920
     - 1869
   * - sampler
     - 895
     - 768
   * - output buffer
     - 780
     - 748
   * - total
     - 3675
     - 3465

The sampler's hold sinks leave saturation once G reaches its floor, so they draw far less than their 120 uA in hold (Hold drop and cut-off). The other blocks lose 1 to 4%, because each sink runs at a lower drain voltage than its block's diode and the bias copies are 1.7% low at tt. tests/supply_bench.test holds the bench's figure within 10% of the designed sum. The extracted cell draws 3.33 to 3.62 mA over the corners, the most at ff hot (Results, above).

Hold noise
~~~~~~~~~~

The row ``hold_noise`` takes the noise of the held differential output, as the next stage sees it at the end of a hold phase. Three terms add in power.

* The noise sampled on the hold capacitors as the track phase ends. This is the track-mode noise of v(HP) - v(HN) from ``.noise`` with the clock stopped in track, integrated over its whole band, and it reaches the output through the output buffer's gain in hold.
* The output buffer's own noise in hold. This is ``.noise`` of v(OUTP) - v(OUTN) with the clock stopped in hold and each hold node pinned at its held level by a noiseless 1 mOhm resistor to an ideal source, so that the held charge stays fixed and the output follower runs at its true operating point.
* The charge frozen on G as S_G opens (design review R2-4), which the sampler carries to H before the follower is cut off. It is the gate's 2kT/C_G times the transfer from G to the held difference.

Both ``.noise`` runs take their operating point with H where the clock leaves it. In track the follower drives H, so the DC point is the tracking one. In hold H would float to its leakage balance (design review R2-1), so a clocked transient of four periods from the operating point gives the held levels, and the pins hold H there. The noise is integrated from 1 kHz, below the corner of the compensation branches' coupling nodes (design review R7-7), to 100 GHz.

*noise* (benches/noise.sp, benches/noise_post.py). The deck runs the clocked transient twice at 1.0 V of input common mode with no signal, once as it is and once with 0.2 fC put on GP by a 10 ps current pulse as PHIT ends its fall in the last period. The two runs give the held levels, the step on GP (so C_G = Q/dV_G) and the step it leaves in HP - HN late in that hold phase. An ``.ac`` run at 96.875 MHz with the clock in track gives the gain from the input to H, and one at 1 MHz in hold the gain from H to the output. The deck then writes the two noise spectra, at 20 points a decade. The post step integrates each spectrum with the density taken as a power of frequency between points. It fails when a spectrum starts above 1 kHz or ends below 100 GHz, when its top decade holds more than 10% of its power (so a pole that carries noise lies too close to the band's end), when its integral differs from ngspice's own ``onoise_total`` by more than 2%, and when the charge step does not raise GP. It prints ``hold_noise_uv``, the three terms and ``input_noise_uv``, which is the held noise over the gain from the input to the held output.

.. list-table:: Hold noise of the extracted tha (sign-off run of ``make`` on a fresh clone of commit fc1513a)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``hold_noise_uv`` (row ``hold_noise``, at most 250 uV)
     - 216.0
     - 196.1
     - 238.5
     - 195.9
     - 244.0
   * - sampled on H, at the output (uV)
     - 187.7
     - 176.3
     - 204.4
     - 171.5
     - 203.4
   * - output buffer in hold (uV)
     - 106.7
     - 85.6
     - 122.7
     - 94.6
     - 134.4
   * - charge frozen on G, at the output (uV)
     - 6.3
     - 4.1
     - 8.5
     - 4.0
     - 9.4
   * - C_G (fF)
     - 177.6
     - 180.0
     - 181.1
     - 173.7
     - 175.2
   * - transfer from G to the held difference
     - 0.035
     - 0.025
     - 0.042
     - 0.024
     - 0.046
   * - gain from H to the output in hold
     - 0.841
     - 0.862
     - 0.817
     - 0.860
     - 0.808
   * - gain from the input to the held output
     - 0.473
     - 0.509
     - 0.438
     - 0.495
     - 0.422
   * - ``input_noise_uv``
     - 457
     - 385
     - 544
     - 396
     - 578
   * - largest share of power in the top decade (%)
     - 3.3
     - 3.7
     - 2.4
     - 4.5
     - 3.1

The row is met at every corner, by 6.0 uV at ff hot. ``signoff sim signoff/tha.toml noise`` on commit 4212c72, before the trim grew from 9 to 16 units, gave the same figures within 0.6 uV. Note that the transient noise check below puts the bench 4 to 6% low on the schematic at ff hot, because it leaves out the noise that the gap and the hold phase add to H. Scaled by that, the held noise at ff hot would lie near 250 uV, so the margin of the row is not known to be positive. The hot corners are the worst, and there the sampled noise is led by the sampler's track sinks and followers and by the input buffer's tail sinks (doc/sizing.rst, Noise against the bench, from ``benches/study/noise_split.py``). Below 1 MHz lies 1.8% of the sampled noise power and 2.6% of the output buffer's at tt (run of commit 4212c72), most of it flicker noise. The charge frozen on G adds 0.15% of the power at worst (ff hot), as design review R2-4 found on the sampler alone, and the G of the extracted cell holds 174 to 181 fF. The gain from the input to the held output agrees with the track gain of the ``feedthrough`` bench (0.466 at tt and 0.414 at ff hot) within 2%.

The schematic gives 241, 265 and 273 uV at tt, ss hot and ff hot (the same bench with ``--schematic``, commit a324d49). The layout adds capacitance at H, at the buffer outputs and at the outputs, and lowers the noise by 10 to 13% in every term.

The deck and the post step are checked on an ideal stand-in (tests/cases/noise_standin.spice, tests/noise_bench.test). Its hold nodes are RC networks of 1 kohm and 1 pF with a gate of 100 fF coupled by 10 fF, and its outputs RC networks of 1 kohm and 0.5 pF. The hold-node noise and the output noise agree with 2kT/C by hand within 1% (90.6 uV and 128.7 uV at 27 degrees C), as do the held noise, the input-referred noise, C_G and the transfer. tests/noise_post.test holds the post step's limits with a case on each side.

Transient noise check
~~~~~~~~~~~~~~~~~~~~~

The ``noise`` bench takes the track-mode noise on H as frozen whole when PHIT falls, and the output buffer's noise with H pinned as all that the hold phase adds. ``make study-trnoise`` checks that sum against a clocked transient with noise sources, on the schematic at ff hot, where the bench's figure is highest. The deck benches/study/trnoise.sp drives the tha with the bench's sources, 1.8 V phases, a 5 ns clock with 50 ps edges and a 100 ps gap, a DC input of 1.0 V and 200 fF loads. The kit's devices make no noise in a transient, so the only noise in the run comes from the current sources that the deck places from drain to source of the devices below.

The devices are picked by benches/study/trnoise.py from the per-device summary of the bench's two ``.noise`` runs (1 kHz to 100 GHz), largest first, until they carry 90% of the noise power in track and in hold. A device within 0.1% of the last one picked joins it, so both halves of a pair are picked together. Each source is a Gaussian draw held for 10 ps, whose one-sided density is 2 sigma^2 times the step below 1/(2 step). Sigma is set from the device's white drain-current density, which is its output density less its flicker part, divided by the squared transfer of a unit current between its drain and source to the same output. The density is taken at 1 GHz and must agree with the one at 100 MHz within 5%. The sources are ``trrandom`` sources, because the draws of ``trnoise`` change from run to run in ngspice 45 whatever the seed, while those of ``trrandom`` follow ``.option seed`` (11 in the deck).

The sampler followers cut off in hold, and a source of fixed density from VDDA into H would then charge C_H for the whole hold phase. Their sources are therefore scaled by the square root of gm over its value in track, with gm read from two copies of one follower finger whose gate and source follow the follower's. The other picked devices conduct in both phases and keep a fixed density. The transients run at ``reltol`` 1e-5, because at the bench's 1e-6 the solver stalled with 5 ps draws. With the same draws over 25 held samples, ``reltol`` 3e-6 moved the held samples by 0.16 uV rms (a copy of the deck of commit ccf2f6a).

After five settling periods, the differential output is read 50 ps before PHIH falls in each of 800 hold phases. H is read at the same instant, and also as PHIT begins to fall (end of track) and as PHIH begins to rise (end of the gap). The relative error of a standard deviation over n independent Gaussian samples is 1/sqrt(2(n - 1)), 2.5% for 800, and the samples of adjacent periods correlate by 0.05. The transient is compared with the bench's sum over the same devices, sqrt(g^2 P_track + P_hold), where P_track and P_hold are the devices' integrated contributions at H in track and at the output in hold, and g is the hold gain.

.. list-table:: Picked devices and their sources, schematic at ff hot (``make study-trnoise`` on commit be1dc77)
   :header-rows: 1

   * - Devices
     - Mode
     - White drain density, each (A^2/Hz)
     - Bench contribution, each (uV)
   * - sampler track sinks MSP, MSN
     - track
     - 2.10e-22
     - 136.7
   * - input buffer tails MT1, MT2
     - track
     - 4.10e-22
     - 89.6
   * - sampler followers MFP, MFN
     - track
     - 7.35e-23
     - 81.7
   * - branch pair MB1, MB2
     - track
     - 4.97e-23
     - 37.6
   * - branch pair MA1, MA2
     - track
     - 4.97e-23
     - 34.7
   * - input pair M1, M2
     - track
     - 3.99e-22
     - 21.1
   * - output buffer sinks MSP, MSN
     - hold
     - 1.35e-22
     - 80.0
   * - output buffer followers MFP, MFN
     - hold
     - 9.39e-23
     - 66.7

The twelve devices in track carry 90.6% of the noise power at H (283.6 uV in all), and the four in hold carry all of the output noise (147.2 uV). The hold gain is 0.808.

.. list-table:: Bench's sum over the picked devices against the transient, schematic at ff hot (same run)
   :header-rows: 1

   * - Figure
     - Bench's sum
     - Transient
   * - held output (uV)
     - 263.2
     - 274.3 +- 6.9
   * - transient over bench
     -
     - 1.042 +- 0.026
   * - held output without flicker in the bench's sum (uV)
     - 258.5
     -
   * - H at the end of track (uV)
     - 270.0 (265.7 without flicker)
     - 262.3
   * - H at the end of the gap (uV)
     -
     - 269.0
   * - H late in hold (uV)
     -
     - 284.5
   * - output less g times H late in hold (uV)
     - 147.2 (144.0 without flicker)
     - 145.6
   * - step halved, move of the held output over the first 100 samples (uV)
     -
     - +1.7 +- 1.1
   * - followers' sources at fixed density, held output over the first 100 samples (uV)
     -
     - 391.3 +- 27.8

The transient lies 4.2% above the bench's sum, within the 20% of the check, and 6.1% above it once the flicker noise, which the sources leave out, is taken out of the sum. H at the end of track agrees with the white part of the track-mode ``.noise`` within 1.3%. Two terms that the bench leaves out make up the rest. In the gap, while the track sink is steered away and the follower turns off, H keeps its value at the end of track (slope 1.00) and gains 57.6 uV of noise. In hold, H grows by 5.0% on its value at the end of the gap, which is the replica's gain term of Hold-phase movement, and gains another 34.6 uV, which this study does not trace to a device. The gain term scales the signal as well, so it leaves the input-referred noise unchanged. The output buffer's part, read as the output less g times H, agrees with the pinned bench within 1.1%. With every device and the gate term the bench reads 272.5 uV on the same netlist (``signoff sim signoff/tha.toml noise --corner ff_hot --schematic`` on commit 03c8be6).

Halving the step adds a second draw whose sign flips at mid-step, so the halved run keeps the 10 ps run's draws and adds the octave above them. Over the first 100 samples the held output moves by 1.7 uV (1.1 uV from resampling the pairs, which correlate by 0.999), against the result's statistical error of 6.9 uV. With the followers' sources left at their track density in hold, the held output reads 1.49 times the bench's sum, because the source charges C_H as a random walk once the follower is off (H late in hold 455 uV against 219 uV at the end of the gap, 415 uV of it added in hold). A fixed-density source on a device that cuts off is a fault of the check, not of the bench.

The study took 1260 s of CPU time on one thread (21 minutes): 648 s for the 800-sample transient, 510 s for the halved step over 100 samples, 82 s for the fixed-density sources and the rest for the ``.noise`` and transfer runs. It is not part of CI.

Offset and trim
~~~~~~~~~~~~~~~

*offset* (benches/offset.sp). Each mismatch sample runs two clocked transients of six periods from the operating point, at a differential DC input of 0 and of 0.1 V about a common mode of 1.0 V. The input level is set before each operating point, because the coupling nodes of the compensation branches would take microseconds to follow a step. The bench reads OUTP - OUTN as PHIT begins to rise at the end of the last hold phase, the instant at which the ``sfdr`` bench samples. ``gain`` is the change of that held output over the 0.1 V step, ``output_mv`` is the held output at zero input, and ``offset_mv`` is ``output_mv`` over ``gain``, signed. The same reading at the end of the hold phase before must give an offset within 0.002 mV, and the gain must be at least 0.1, or the run stops with an error and prints no offset. Over the 40 samples below the offset moved by at most 0.0014 mV between the last two hold phases (0.0013 mV with the KLU solver, CI run of commit 620ed1e). The bench also reads BP - BN and HP - HN at the same instant and prints the offset referred to the input up to each block's output, which splits ``offset_mv`` into the shares of the input buffer (``inbuf_mv``), the sampler (``sampler_mv``) and the output buffer (``outbuf_mv``).

*offset_trim* (benches/offset_trim.sp), at every corner without mismatch. Two clocked runs of six periods give the gain to the held output as above, and the gain to H (``hold_gain``). The clock then stops in track, and three operating points give OUTP - OUTN with the trim pins open, with 20 uA into OFFP and with 20 uA into OFFN, each current from its own 1.8 V source. ``trim_p_mv`` is the fall of the output with OFFP driven, ``trim_n_mv`` its rise with OFFN driven, each over the gain, so both read positive in the designed sense and a swapped trim device reads negative. ``range_mv`` is the smaller of the two, and the project's row ``offset_trim`` requires at least 30 mV, ``trim_range`` (specs/tha.tcl) times the limit of ``offset``, which covers the measured offset below with a fifth to spare. tests/offset_bench.test holds that bound to both files. The stopped clock needs no settling. On the schematic at tt, the clocked shift after 14 periods and the stopped shift at the output are 14.170 and 14.169 mV (``bolsiz study benches/study/trim_hand.sp --corner tt`` on commit 8de3355).

.. list-table:: Offset of the extracted ``tha`` at tt, 40 samples (``signoff sim signoff/tha.toml offset --corner tt --samples 40`` on commit 966f17e)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - 3 sigma
   * - ``offset_mv``
     - -2.05
     - 7.45
     - 22.36
   * - ``output_mv``
     - -1.07
     - 3.87
     - 11.62
   * - ``gain``
     - 0.520
     - 0.0016
     -
   * - gain to B, gain to H
     - 0.698, 0.618
     -
     -
   * - ``inbuf_mv``
     - -1.28
     - 2.06
     -
   * - ``sampler_mv``
     - -0.43
     - 4.12
     -
   * - ``outbuf_mv``
     - -0.35
     - 4.37
     -

The samples lie between -15.3 and 12.6 mV. Mean + 3 sigma is 20.3 mV and mean - 3 sigma is -24.4 mV, so the row ``offset`` (at most 10 mV) is missed by a factor of 2.4 and stands in signoff/pending. signoff reports the upper end, 20.3 mV, as the row's figure. The mean lies within two standard errors (1.2 mV) of zero.

Once the trim grew to 16 units, the output buffer's layout and with it the order of the extracted devices changed, so each sample draws its devices' mismatch afresh. The sign-off run of ``make`` on a fresh clone of commit fc1513a gives a mean of -0.53 mV, a sigma of 6.26 mV, samples from -14.6 to 11.0 mV, and mean + 3 sigma and mean - 3 sigma of 18.2 and -19.3 mV. The two sigmas differ by 16%, within about one and a half standard errors of a sigma taken from 40 samples (11%).

The trim was first sized at tt through the target gain, to twice the offset limit (9 units). It reached 27.24, 20.11, 36.50, 21.25 and 37.18 mV (tt, ss cold, ss hot, ff cold, ff hot; ``signoff sim signoff/tha.toml offset_trim`` on commit 966f17e), so the measured mean - 3 sigma of -24.4 mV at tt lay beyond the range of both cold corners. The sizing step now sizes the trim at its worst corner (doc/sizing.rst) to 16 units.

.. list-table:: Offset trim of the extracted ``tha``, 16 units (``signoff sim signoff/tha.toml offset_trim`` on commit fc1513a)
   :header-rows: 1

   * - Corner
     - ``trim_p_mv``, ``trim_n_mv``, ``range_mv``
     - ``gain``
     - gain to H
   * - tt
     - 46.29
     - 0.520
     - 0.618
   * - ss_cold
     - 34.34
     - 0.562
     - 0.652
   * - ss_hot
     - 61.91
     - 0.488
     - 0.597
   * - ff_cold
     - 36.22
     - 0.540
     - 0.628
   * - ff_hot
     - 63.00
     - 0.463
     - 0.573

The two trim pins agree to 0.001 mV, because the stopped clock leaves only the DC circuit, whose two sides are drawn alike. The row ``offset_trim`` is met at every corner with 4.3 mV to spare at ss cold, and the range covers the measured offset at every corner. The step predicted 34.8 mV at ff cold, 4% below the bench there.

*Hand figure of the trim.* The trim copy carries 9/2 of the 20 uA pin current, 90 uA, and the input-referred shift is that current over the output follower's gm and the gain from the input to H, because the follower's body effect divides the output shift and the gain alike. At tt the follower's gm is 4.90 mS at 374.7 uA (schematic, clock stopped in track, same study run) and the gain to H is 0.618 (``offset_trim`` above), which gives 29.7 mV. The bench read 27.24 mV with those 9 units, 8.3% below. The study run finds the copy at 87.8 uA rather than 90 uA, and the follower's gm at 5.58 mS with the trim on. With the copy's current and the mean of the two gm values the hand figure is 27.1 mV, 0.5% from the bench. The sizing step's 22.1 mV took the gain to H as 0.787, the target gain 1 times its predicted track gain, which the step now replaces by the buffer's own gain and the follower's gm at the trimmed current.

*Comparison with the sizing step.* The step predicted 3.54 mV of sigma (10.62 mV at 3 sigma, build/sizes/tha.report of commit a0fc92c). It referred the sampler's follower and its sinks to the input by the target gain of 1, and the output follower and its sinks by 0.787, while the input buffer measures 0.69 to 0.77 and the gain to H is 0.618 at tt. Dividing the four follower terms by the buffer's gain alone raises the predicted sigma to 4.36 to 4.79 mV (13.1 to 14.4 mV at 3 sigma), and with the measured gains at tt it is 4.53 mV (13.6 mV). The remaining factor of 1.6 comes from the native followers. benches/study/offset_groups.py runs the first 16 samples again with the mismatch of one group of devices switched off, and takes the change of the offset as that group's share (``python3 benches/study/offset_groups.py build/signoff/tha.sim.offset --samples 16`` on commit e329271, after the 40-sample run). A control run with no group switched off repeats each sample's held output exactly, so the draws of the other devices are kept.

.. list-table:: Offset sigma at tt by term (mV at the input)
   :header-rows: 1

   * - Term
     - Sizing step
     - Step, measured gains
     - Extracted, by group
   * - input pair, tails, branches, resistors
     - 1.75
     - 1.75
     - 1.69 (the rest)
   * - sampler follower
     - 2.03
     - 2.91
     - 4.68
   * - its track sinks
     - 0.88
     - 1.26
     - 0.90
   * - output follower
     - 2.06
     - 2.62
     - 4.78
   * - its sinks
     - 0.57
     - 0.73
     - 0.70
   * - replica
     -
     -
     - 0.15
   * - track switch, steering and hold switches, hold sinks
     -
     -
     - 0.03, 0.08, 0.00
   * - total
     - 3.54
     - 4.53
     - 7.45 (40 samples)

The input buffer and the output sinks agree with the step within the spread of 16 samples (about 18%), and the track sinks give less than the step's term. The two native followers each give 1.6 to 1.8 times the step's term once the gains are measured, and they are the terms that the difference most likely comes from. The step takes the native device's coefficient from single devices 10 and 20 um wide in the mismatch table, while both followers are drawn in 4 um fingers. The step now refers the follower terms through the buffer's own gain (0.732 at tt) and predicts 4.55 mV of sigma, 13.7 mV at 3 sigma. The rest of the excess was looked for in two places. Pairs of each follower at its own bias, finger width and source-bulk voltage (forty pairs at tt_mm, a deck outside the project's benches) differ by 1.84 mV (sampler follower, ten 4 um fingers at L = 0.9 um) and 2.01 mV (output follower, seventeen 4 um fingers at L = 0.5 um) at the source. With the followers' gains of 0.81 and 0.85 taken out that is 2.27 and 2.36 mV at the gate, 12% and 41% above the table's pairs of the same area (2.03 and 1.67 mV). Ten of the samples run with the clock stopped in track give the same output offset as the clocked bench within 0.26 mV, so the sampling edge adds nothing. The remaining factor near 1.4 for the sampler follower was not explained.

Note that mismatch cannot be judged on the schematic. The xschem netlists give a device's fingers as ``m``, and the kit scales its mismatch by its own parameter ``mult``, so each device draws a single mismatch for all its fingers. Two samples on the schematic read 11.8 and -17.1 mV with an input-buffer share of -18.3 mV in the first (``signoff sim signoff/tha.toml offset --corner tt --samples 2 --schematic`` on commit 8de3355). The extracted netlist has one device a finger.

One sample takes 21 s of CPU time at tt and the 40 samples 852 s with one job (14 min 21 s). The trim bench takes 98 s for the five corners.

Size mutations on the tha benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two size mutations that once passed every sampler row (Size mutations, above) are caught by ``sampler_track_bandwidth`` as the faults ``track_sink_halved`` and ``follower_narrowed``. They were run again on the tha benches, each in a clone of commit 657c268 with its patch applied, by ``signoff sim signoff/tha.toml BENCH --corner NAME`` on the extracted cell. Both still pass every row of the tha. The halved track sink takes the SFDR to 48.0 dB at ss cold, 0.01 dB above the row, and it stays caught by the sampler's row.

.. list-table:: Size mutations on the extracted tha
   :header-rows: 1

   * - Mutation
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``track_sink_halved``
     - ``sfdr_db``
     - 51.9
     - 48.0
     - 48.8
     - 55.3
     - 53.7
   * -
     - ``feedthrough_db``
     - -76.8
     - -79.7
     - -77.5
     - -75.5
     - -73.6
   * -
     - ``idda_ma``
     - 3.09
     - 2.96
     - 3.11
     - 3.08
     - 3.22
   * - ``follower_narrowed``
     - ``sfdr_db``
     - 61.4
     - 62.2
     - 58.6
     - 60.5
     - 59.2
   * -
     - ``feedthrough_db``
     - -69.2
     - -74.0
     - -64.2
     - -69.9
     - -62.4
   * -
     - ``idda_ma``
     - 3.46
     - 3.31
     - 3.47
     - 3.45
     - 3.60

Faults
~~~~~~

*C_FF removed* against ``spec:feedthrough`` (``ff_cap_removed_tha``, the patch of ``ff_cap_removed``). Without the replica the extracted tha reads -63.0, -66.3, -62.4, -62.0 and -58.9 dB (tt, ss cold, ss hot, ff cold, ff hot, CI run of commit f504e39) against -50 dB, so the fault is missed, as it is against the sampler's own row (-58.3 dB at ff hot in the same run). G carries 3 to 5% of the input in hold, so the follower's coupling without the replica stays 9 dB inside the row. The replica still gains 13 to 15 dB, and the design is not made weaker to make the fault visible. Both entries stand in signoff/pending.

*Guard ring deleted.* With the patch, ``make check-guard`` fails both ``tha_inbuf`` (``no ring around the devices``) and ``tha`` (``no ring around tha_inbuf``), because the top's check requires a ring of the input buffer's own inside the outer one.

The fault ``comp_quartered`` still runs against the buffer's row ``inbuf_sfdr`` and is missed (Faults, above). It is not pointed at ``spec:sfdr`` as well, because a second build and five more SFDR runs of the whole cell would add about 13 minutes to CI on two cores (the ``sfdr`` bench took 248 to 268 s a corner in the CI run of commit f504e39), and the buffer's row already shows that the quartered pair raises the SFDR.

Layout
------

Guard rings
~~~~~~~~~~~

Every analog cell is placed inside a p+ guard ring tied to VSS. The ring is drawn by ``::bolsiz::layout::guard_ring`` (layout/common.tcl) from its outer bounds and band width. Its band carries p+ tap, local interconnect and metal1, with a line of tap contacts 0.3 um inside the outer edge and a line of metal1 contacts 0.3 um inside the inner edge. The sampler's ring is 1 um wide and carries the VSS port at its lower left corner.

Extraction cannot see a ring, so ``make check-guard`` runs layout/check_guard.tcl in Magic on the cells listed in layout/guard.txt. The list holds one line a cell, with the cell's name followed by what its ring guards. The check reads build/layout/CELL.gds, flattens it, and takes as the ring the largest p+ tap shape that encloses an area. Tap contacts count as tap, and the thick-oxide tap counts as well. The rules below are applied to that ring.

.. list-table:: Guard-ring rules
   :header-rows: 1

   * - Rule
     - Decided by
     - Message when broken
   * - Closed
     - a p+ shape encloses an area, so a gap of any width fails
     - ``gap in the ring`` when an open shape spans the devices, else ``no ring around the devices``
   * - Encloses
     - every transistor, varactor, bipolar, resistor and MIM capacitor layer, subcells included, lies inside the enclosed area
     - ``device outside the ring at X Y`` (um, first device found)
   * - Contacted
     - along each side, over the length of the opening, no stretch longer than 1 um lacks a tap contact (licon), and none lacks a metal1 contact (mcon)
     - ``no contacts on the left side``, ``no mcon on the left side``, ``licon more than 1 um apart on the left side``
   * - Tied
     - the net of the ring carries the label VSS, with the wells erased first so that a tie through the substrate does not count
     - ``not tied to VSS``, or ``no VSS label`` when the cell has none

The check prints one line a cell, ``PASS CELL`` or ``FAIL CELL:`` followed by every broken rule, and ends with ``guard: N passed, M failed``. It exits non-zero when a cell fails, when a listed layout is missing (``layout missing``) or is not a complete GDS stream (``cannot read the layout``), when a cell holds no device, and when the list cannot be read. Magic exits with 0 when it cannot source a script, so make requires the summary line as well. The environment variables ``BOLSIZ_GUARD_LIST`` and ``BOLSIZ_GUARD_LAYOUTS`` point the check at another list and layout folder.

A line may name, after the cell, the blocks placed in it (``rings=tha_inbuf,tha_sampler,tha_outbuf`` for ``tha``). The check then requires the ring around the whole cell and, for each named block, a closed, contacted ring tied to VSS that encloses that block's devices and no other block's, so the outer ring cannot stand in for a deleted inner one. Only the top cell's own VSS label counts as a tie, and each ring's net is traced once. The bias block's ring is drawn but not listed.

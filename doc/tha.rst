Track-and-hold
==============

The track-and-hold ``tha`` is the open-loop front end of an 8-bit, 200 MS/s converter, after the track-and-hold of "A 5GS/s 8-bit ADC with Self-Calibration in 0.18 um SiGe BiCMOS Technology" (section 3.1. Track-and-Hold Amplifier), translated to CMOS at a 1.2 V analog supply. Its input buffer ``tha_inbuf`` drives the sampler ``tha_sampler``, whose held output is buffered by ``tha_outbuf``. This document covers the sampler and the input buffer, the blocks built so far.

Figures below name the run that made them. ``bolsiz study DECK`` runs a deck of benches/study at the five corners of the specification and writes build/study/NAME/NAME.txt. Figures of the sampler bench come from ``signoff run signoff/tha.toml`` on the extracted layout.

Input buffer
------------

The input buffer is the degenerated differential pair of section 3.1 of the reference paper in CMOS. The ``nfet_01v8_lvt`` pair M1 and M2 has a tail sink on each source (MT1, MT2), two degeneration resistors R1 in series between the sources, and load resistors R2 from VDDA. M1 drives ``OUTN`` and M2 drives ``OUTP``, so the buffer does not invert. Without the compensation branches the differential output is R2/R1 (VIN - dVgs), where dVgs is the difference of the pair's gate-source voltages (Equation (1) of the paper with dVgs in place of dVbe).

Compensation branches
~~~~~~~~~~~~~~~~~~~~~

Branch I senses the Vgs of M1 and branch II that of M2. Each branch is an ``nfet_01v8_lvt`` pair (MA1 and MB1, or MA2 and MB2) with its own tail sink, whose differential current g vd is drawn from both outputs. MA1 drains ``OUTN`` and MB1 drains ``OUTP``, and branch II is connected the other way round. The gate of MB1 (node ``GB1``) is coupled to the source of M1 (``S1``) through C_C, and the gate of MA1 (``GA1``) is coupled to ``INP`` through another C_C and shunted to VSS by C_SH. Both gates take their DC level from ``INP`` through the xhigh-poly resistors RBA1 and RBB1, so the branch pair is balanced at every corner whatever the pair's Vgs. The 1.2 V supply leaves no room for a level shifter that would take the Vgs itself, which is 0.5 to 0.7 V.

With A_V = C_C/(C_C + C_G) the division from ``S1`` to ``GB1`` and beta the division from ``INP`` to ``GA1``, branch I drives vd1 = beta INP - A_V S1 = (beta - A_V) S1 + beta dVgs1. Summing both branches into the outputs gives

    VOUT = R2 [ (VIN - dVgs)/R1 + g (beta - A_V)(VIN - dVgs) + g beta dVgs ]

whose dVgs term is R2 (g A_V - 1/R1) dVgs. This is Equation (2) of the paper with alpha = A_V g / 2, so the drift cancels when g A_V = 1/R1, and ``::bolsiz::size::alpha`` sizes g from that condition. The linear gain is then R2 g beta = (R2/R1)(beta/A_V). C_SH sets beta/A_V = 1/(1 + epsilon), where epsilon R1 i is the linear part of dVgs1 (body effect of the moving source included). The branch pair then sees only the curvature of the drift and not its linear part, which is about a quarter of the signal at ``S1``. With beta = A_V the pair would see all of dVgs1, and its own third-order term would be as large as the one it cancels (design review Z-8). The same choice makes the gain equal with the branches on and off.

``COMPEN`` high steers each branch tail through MS1 (MS2) to the sensing pair. ``COMPEN`` low steers it through MSD1 (MSD2), driven by the inverter MIP and MIN, to a dummy pair (MDA1 and MDB1) whose gates are both on ``INP`` and whose drains share the outputs in the same way. The outputs then carry the same DC current in both states, so the buffer level and the supply current do not move with ``COMPEN``, and only the signal of the branches is removed.

The coupling has two costs. Below the corner of RB (about 0.2 MOhm) and C_C, near 0.3 MHz, the branches see nothing, so a slow input is not compensated. The bias resistors' noise, kT/(C_C + C_G) on each gate, lies below that corner and is sampled whole. The sizing step adds it to the hold noise (51 to 66 uV at the output over the hot corners, build/sizes/tha.report of the committed sizes), and the ``noise`` bench will measure it.

.. list-table:: Ports of ``tha_inbuf``
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ``VDDA``, ``VSS``
     - supply
     - 1.2 V, 0 V
     - loads, inverter and n-well, ground and substrate
   * - ``INP``, ``INN``
     - input
     - 0.95 to 1.05 V common mode, 0.2 V peak per side
     - pair gates, dummy pairs, coupling capacitors and bias resistors
   * - ``OUTP``, ``OUTN``
     - output
     - the ``plan`` level of the sizes (0.86 V)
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

Every size comes from ``bolsiz size specs/tha.tcl`` (sizes/tha.tcl, committed with the report of that run). The table gives the committed sizes and the rule that set each.

.. list-table:: Sizes of ``tha_inbuf``
   :header-rows: 1

   * - Device
     - Size
     - Basis
   * - M1, M2
     - 12 x 5 um, L = 0.35 um
     - narrowest pair whose tail sinks keep 20 mV at every corner, rounded up to a multiple of 4 for the common-centroid array
   * - MT1, MT2
     - 57 units of 4/1 um, 570 uA
     - least tail current that meets the noise target with the sampler and output stages
   * - R1, R2
     - ``res_high_po_2p85``, L = 1.9 um (360 ohm at tt)
     - the level of 0.86 V from VDDA - R2 (I0 + I_branch), gain R2/R1 = 1
   * - MA, MB and the dummy pairs
     - 41 x 4 um, L = 0.5 um
     - g A_V = 1/R1 at gm/ID 18, widened from 27 fingers by the offset step
   * - MTB1, MTB2
     - 39 units, 390 uA a branch
     - the branch current for g = 3.46 mS
   * - C_C
     - 8 units of 11 x 11 um MIM (2 pF)
     - a design choice of specs/tha.tcl; A_V = 0.80 against 486 fF of gate
   * - C_SH
     - 6 units
     - beta/A_V = 1/(1 + epsilon) with epsilon = 0.564 at tt
   * - RBA, RBB
     - ``res_xhigh_po_0p35``, L = 35 um
     - a design choice; about 0.2 MOhm
   * - MS, MSD
     - 4 x 5 um, L = 0.15 um
     - a design choice
   * - MIP, MIN
     - 1 um, L = 0.15 um
     - logic, fixed in the schematic

The report predicts the buffer's third harmonic at 96.875 MHz from the curvature of dVgs with the body effect of the moving source (``::bolsiz::size::drift``), and the branch pair's own third order from its drive and gm/ID. It gives -52 to -59 dB off and -68 to -90 dB on. It leaves out the drain side of M1 and the nonlinear capacitance at the sources, which set the figure at 96.875 MHz (Compensation study). The buffer's share of the SFDR limit is 52.4 dB, the third harmonic that the 48 dB row leaves once the switch, followers and output stage take theirs at their worst corner (``buffer_sfdr_share_db`` in the predicted block of the sizes).

Layout
~~~~~~

layout/tha_inbuf.tcl draws the buffer from the sizes in rows of fingers with metal2 lanes, as the sampler is drawn. From the bottom up, the rows hold the tail sinks (two rows, M1's and M2's sinks interleaved), the branch tails with the bias diode, the steering switches with the inverter's n-channel device, the dummy pairs, the sensing pairs, and the input pair in two rows, ABBA over BAAB. Every matched row ends in a dummy finger on VSS at both sides. The loads and degeneration resistors lie in one row in the order R2A, R1A, R1B, R2B with a dummy strip at each end, and the bias resistors lie above them. The coupling and shunt capacitors are MIM units in five rows, one for each group, with a metal3 sheet for the lower plates and a metal5 strap for the upper ones. Every net that joins rows runs on a metal3 trunk in a side channel, side 1 on the left and side 2 on the right, and the inner nets are labelled so that the extracted netlist keeps their names. The inverter's p-channel device sits beside the switch row in its own n-well ring, tied to VDDA. A p+ ring on VSS encloses the whole buffer, and ``make check-guard`` checks it. The layout is clean in signoff's drc and lvs, and its dummies are in the schematic as MXP, MXB, MXT and RX.

Input buffer bench
~~~~~~~~~~~~~~~~~~

The bench ``inbuf`` (benches/inbuf.sp, post-processed by benches/inbuf_post.py) drives ``tha_inbuf`` from ideal sources, 20 uA into ``IBIAS`` and a sine of 0.1 V amplitude on each input, in antiphase, at 96.875 MHz (31/64 of 200 MHz). Each output is loaded as the sampler loads it. A capacitor of 150 fF stands for C_G of the sizing report (126 fF at tt, which holds half the S_G channel), the other half of the channel (17 fF at 0.86 V) and the wire. A current source draws the hold sink's I_H from each output while the sampler's PHIH would be high (2.6 to 5.05 ns of each 5 ns period, with 50 ps edges). I_H is ``hold_units`` of 10 uA (110 uA), and tests/benches.test keeps it, the bias current, the amplitude and the probe sizes equal to sizes/tha.tcl.

Four transients are run at each corner, with the input common mode at 0.95 V and 1.05 V and ``COMPEN`` at 1.2 V (branches on) and 0 V (branches off). Each run settles for 1000 clock periods and then records 128. The long settling is needed because the common source of the idle pair floats (D1 and D2 with ``COMPEN`` high, C1 and C2 with it low). At tt, with the branches on and the common mode at 1.05 V, D1 fell by 85 mV over about 4.5 us in a 6 us run of the same deck. ``sfdr_on_1050_db`` was 55.0 dB after 8 settling periods (``signoff sim signoff/tha.toml inbuf --schematic --corner tt`` on commit 466ced9) and is 48.3 dB after 1000. At the cold corners the node barely moves within the run, because it is charged only by leakage, so the bench sees it near its operating point.

OUTP - OUTN and INP - INN are sampled at the middle of each falling edge of an ideal PHIT, the sampler bench's track phase, by linear interpolation between time points. The last 64 samples of a run hold 31 input cycles. Their FFT gives the SFDR, the fundamental over the largest other bin up to half the sample rate with DC left out. The post-processing fails a run that does not hold exactly 128 sampling instants, whose input samples are less than 80 dB pure or whose input or output tone is not on bin 31, or whose first 64 samples give an SFDR more than 0.2 dB from the last 64, which shows a run that has not settled. M1 and M2 and the tail sinks are copied by kit devices of the same width and length whose terminals follow the DUT's nodes through voltage sources (``INP``, ``S1``, ``OUTN`` for M1, and ``S1``, ``IBIAS`` for MT1), because an extracted cell renumbers its devices. Their Vdsat is read at every time point of the record.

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
     - at least 52.4 dB
     - the buffer's share of ``spec:sfdr`` (``buffer_sfdr_share_db``), kept equal by tests/size.test
   * - ``inbuf_sfdr_off``, ``inbuf_comp_gain``, ``inbuf_gain``, ``inbuf_level``
     - ``sfdr_off_db``, ``comp_gain_db``, ``gain``, ``level_v``
     - stretch
     - printed only, and ``inbuf_comp_gain`` is the buffer's part of the stretch row ``comp_sfdr_gain``

Bench results
~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/tha.toml inbuf --schematic --corner NAME`` on commit 762e849, one corner at a time.

.. list-table:: Input buffer bench on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``sfdr_db`` (bound missed at four corners)
     - 48.3
     - 46.6
     - 43.4
     - 54.2
     - 45.9
   * - ``sfdr_off_db``
     - 53.8
     - 54.8
     - 44.6
     - 51.8
     - 49.0
   * - ``comp_gain_db``
     - -5.4
     - -8.3
     - -1.2
     - 2.4
     - -3.1
   * - ``sfdr_on_950_db``
     - 54.9
     - 46.6
     - 46.5
     - 62.6
     - 49.3
   * - ``sfdr_on_1050_db``
     - 48.3
     - 52.6
     - 43.4
     - 54.2
     - 45.9
   * - ``sfdr_off_950_db``
     - 56.1
     - 64.3
     - 47.5
     - 51.9
     - 51.6
   * - ``sfdr_off_1050_db``
     - 53.8
     - 54.8
     - 44.6
     - 51.8
     - 49.0
   * - ``gain``
     - 0.564
     - 0.585
     - 0.566
     - 0.563
     - 0.563
   * - ``gain_off_950``
     - 0.620
     - 0.668
     - 0.628
     - 0.615
     - 0.571
   * - ``gain_off_1050``
     - 0.609
     - 0.647
     - 0.599
     - 0.611
     - 0.563
   * - ``level_v``
     - 0.874
     - 0.846
     - 0.817
     - 0.925
     - 0.903
   * - ``m1_margin_mv``
     - 227.1
     - 264.8
     - 118.4
     - 312.2
     - 173.0
   * - ``tail_margin_mv``
     - 51.7
     - 29.9
     - 14.1
     - 83.5
     - 70.2

The extracted buffer was run at tt only (``signoff sim signoff/tha.toml inbuf --corner tt`` on commit 762e849 with the layout of commit 5302e24), because a corner takes about 25 minutes. The SFDR figures move by up to 1.2 dB, the gain by 0.005 and the margins by less than 1 mV.

.. list-table:: Input buffer bench at tt, schematic and extracted
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - ``sfdr_db``
     - 48.3
     - 47.7
   * - ``sfdr_off_db``
     - 53.8
     - 54.2
   * - ``comp_gain_db``
     - -5.4
     - -6.5
   * - ``sfdr_on_950_db``
     - 54.9
     - 53.7
   * - ``sfdr_on_1050_db``
     - 48.3
     - 47.7
   * - ``sfdr_off_950_db``
     - 56.1
     - 55.7
   * - ``sfdr_off_1050_db``
     - 53.8
     - 54.2
   * - ``gain``
     - 0.564
     - 0.568
   * - ``level_v``
     - 0.874
     - 0.874
   * - ``m1_margin_mv``
     - 227.1
     - 227.7
   * - ``tail_margin_mv``
     - 51.7
     - 51.6

With the branches off the gain at tt is 0.620 at 0.95 V and 0.609 at 1.05 V (``gain_off_950``, ``gain_off_1050``), against R2/R1 times the input side over A_V of the sizing report, 1 x 0.501 / 0.804 = 0.624. With the branches on it is 0.583 and 0.564, 7 to 10% below that value, so the gain does change with ``COMPEN``. The level sits 13 to 28 mV above the sizing step's prediction at each corner. Both margins hold at every corner, and the tails keep least room at ss hot (14 mV, against the sizing step's 23 mV at the input trough).

The branches raise the SFDR at 96.875 MHz only at ff cold. At tt and at the cold corners the largest spur is the third harmonic, and with the branches on at ss cold it is 18 dB above the uncompensated one at 0.95 V. At the hot corners the seventh harmonic, and with the branches on the fifth, reaches or exceeds the third in both states of ``COMPEN``. This points at a hard nonlinearity such as the idle pair, whose gates follow the input while its source floats. ``inbuf_sfdr`` is missed at four corners and stands in signoff/pending.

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

*Compensation device quartered* (``comp_quartered``). At a drop of 0.35 V the uncompensated third harmonic of the input buffer is near -56 to -64 dB (DR-5), so a quartered branch leaves the SFDR above 48 dB, and the fault is predicted to be missed. It needs the input buffer and is not built yet. The design is not changed to make it visible.

For the same reason the stretch row ``comp_sfdr_gain`` (about 10 dB) is predicted to be missed. With the buffer's own third harmonic near -56 to -64 dB and the extracted sampler at 57.5 to 65.9 dB, turning the branches on can gain a few dB at most.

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

When the compensation branches took their built form (commit 0a5a16a), their tail current began to flow in R2, and the sizing step chose a smaller R2 (``res_high_po_2p85``, L = 1.9 um, 360 ohm at tt) at the same level of 0.86 V. The sampler followed: S_G of 8 x 5 um, a hold sink of 11 units and R_G of 20 um. The sampler bench takes L = 1.9 um for its R2. The sampler's rows after extraction are below (``signoff run signoff/tha.toml`` on commit 5302e24). Every row met before is still met, and ``hold_droop_mv`` stays missed and listed. The layout is 10649 um2.

.. list-table:: Sampler bench after extraction, sizes of commit 0a5a16a
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``feedthrough_db``
     - -77.0
     - -80.3
     - -77.5
     - -76.0
     - -73.4
   * - ``buffer_step_mv``
     - 15.5
     - 16.2
     - 15.5
     - 15.3
     - 14.7
   * - ``hold_droop_mv`` (bound missed)
     - 7.93
     - 7.47
     - 6.82
     - 8.46
     - 7.81
   * - ``hold_step_mv``
     - 0.18
     - 0.12
     - 0.32
     - 0.08
     - 0.33
   * - ``track_bw_ghz``
     - 0.324
     - 0.341
     - 0.236
     - 0.437
     - 0.301
   * - ``track_tone_mv``
     - 154.9
     - 157.7
     - 146.6
     - 160.0
     - 150.7

The faults ``track_sink_halved`` (0.181 GHz at ss hot) and ``follower_narrowed`` (0.134 GHz at ss hot, four corners below the bound) are still caught by ``sampler_track_bandwidth``, and ``ff_cap_removed`` is still missed.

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

Only one ring is judged in each cell. A cell whose devices sit in several rings, such as the top cell ``tha``, needs the check extended before it is listed.

Design review table
===================

This table carries every failing case found against the plan of the track-and-hold, with its severity, the fix or the reason there is none, and the test or run that covers it. DR-1 to DR-13 are the findings of the first review of the architecture. R2-1 to R2-5 are the cases of the second review of the plan, each checked here with the shortest simulation that shows it. S-1 onwards were found while building the sampler.

A covering test that belongs to a part not yet built is named as such, and the part stands in signoff/pending. SR-1 to SR-8 come from a review of the built sampler's plan (doc/tha.rst) against the requirements, by a reviewer who read only those two documents and worked by hand calculation and single-device runs.

Severity is *serious* where a row of the specification would be missed or passed falsely, and *minor* otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In hold, I_S drawn through R_G and the buffer load crushed the buffer output to 0.1 to 0.25 V, so M1 left saturation.
     - serious
     - S_G in parallel with R_G feeds G, a separate hold sink I_H pulls G down by I_H (R2 + R_G), I_S is steered to a dummy branch on VDDA.
     - Sampler row ``sampler_buffer_step`` (at most 50 mV, every corner). The sizing step's M1 margin in hold at every corner (build/sizes/tha.report). The buffer rows ``inbuf_m1_margin`` and ``inbuf_tail_margin`` (at least 0 mV, every corner, both phases with the hold sink's current step on each output).
   * - DR-2
     - The 1.8 V gate drive was justified by the steering switches, which need none. A 1.2 V drive leaves an lvt S_G off over the signal range.
     - serious
     - 1.8 V phases serve S_G alone. S_G is an lvt device, chosen against the binding rows (doc/tha.rst, Sampler).
     - Sampler figures ``sg_ron_ratio_18`` and ``sg_ron_ratio_12``. The fault ``level_shifter_bypassed`` against ``spec:sfdr`` needs the clock driver and the tha, not built yet. Its predicted effect is in doc/tha.rst.
   * - DR-3
     - The noise budget lay below the physical floor at 125 degrees C.
     - serious
     - Lower R, 0.5 pF of output capacitance, a 0.45 GHz track bandwidth, noise and current solved together by the sizing step.
     - Row ``hold_noise`` from the ``noise`` bench on the extracted tha at every corner: met, 196 to 245 uV (``signoff sim signoff/tha.toml noise`` on commit 4212c72, doc/tha.rst, Hold noise). The sizing step solves noise and current together (doc/sizing.rst) and predicts 279 uV at 3.68 mA, 14% above the bench, which stands in signoff/pending as a prediction miss (N9-2). The kT/C comparisons are tests/noise_bench.test (the bench on an RC stand-in, within 1%) and tests/size.test (size-5), and the infeasible specification tests/cases/sizing/noise200.tcl (size-11.1). The track bandwidth is sized from a 5% memory floor, and the row ``sampler_track_bandwidth`` holds it.
   * - DR-4
     - Short native followers ran out of headroom at ff hot.
     - serious
     - A long sampler follower (L = 0.9 um) and a short output follower, both on VDDA.
     - The sizing step solves H at every corner from the tables with the source-bulk axis and checks the track sink's room below the trough of H (332 mV at worst) and the output sink's (331 mV), and M1 and the tails at every corner (build/sizes/tha.report). ``sfdr`` at ff hot is not built yet.
   * - DR-5
     - With 0.35 V across R2 the compensation branches have nothing to cancel.
     - serious
     - The sizing step chooses the drop from the binding rows and prints both third-harmonic figures.
     - The sizing step prints the buffer's third harmonic off, on and quartered at every corner (build/sizes/tha.report). The ``inbuf`` bench measures ``sfdr_db``, ``sfdr_off_db`` and ``comp_gain_db`` after extraction: the branches gain -6.9 to 2.8 dB over the corners, with an uncompensated SFDR of 54.5 to 62.0 dB (sign-off run of commit acabede). The fault ``comp_quartered`` is run against ``inbuf_sfdr`` and is missed, and the compensation study sweeps alpha (doc/tha.rst). ``spec:sfdr`` on the tha is not built yet.
   * - DR-6
     - Regenerative stages have no valid static noise point.
     - serious
     - The loop is opened at the crossing voltage from a clocked transient.
     - The ``jitter`` bench with ``trnoise_match`` and a test of the stage list. The clock driver is not built yet.
   * - DR-7
     - A MIM C_FF cannot track the follower's hold capacitance over corners.
     - serious
     - C_FF is a native replica of the follower in the same hold bias, gate on the opposite G.
     - Sampler row ``sampler_feedthrough`` and the row ``feedthrough`` on the extracted tha, both at every corner. The faults ``ff_cap_removed`` and ``ff_cap_removed_tha`` plant the same patch against each row, and neither is caught (S-4, doc/tha.rst).
   * - DR-8
     - Interpolator edges at twice the span give steps of 0.6 to 2.2 times span/32.
     - serious
     - tau of at least 3.5 times the span, with the delay expression at every corner.
     - The ``trim`` bench and a test of the expression. The clock driver is not built yet.
   * - DR-9
     - CI would overrun 60 minutes on two cores.
     - serious
     - Short benches bounded by counts, run times measured.
     - doc/runtime.rst and the time of each CI run.
   * - DR-10
     - The offset budget left no room for a 40-sample estimate.
     - minor
     - A design target of 8.4 mV.
     - Row ``offset`` from the ``offset`` bench, 40 samples of the extracted tha at tt: 18.8 mV at 3 sigma (mean - 3 sigma -19.3 mV, sign-off run of commit fc1513a), missed and listed (N9-5). The Pelgrom comparison is tests/tables_compare.test, and the step's terms against the measured groups are in doc/tha.rst (Offset and trim).
   * - DR-11
     - The model was written after the run that judges it.
     - minor
     - Gain and offset are characterised on the extracted netlist before the sign-off run.
     - Rows ``model_gain`` and ``model_offset``. Not built yet.
   * - DR-12
     - A non-overlap gap on the I_S steering pair lets the tail collapse.
     - minor
     - The steering pair takes PHIT and PHITB, which cross without a gap.
     - The sampler bench and the tha's ``sfdr`` bench drive the pair with complementary phases (row ``sfdr`` at every corner). The ``offset`` bench is not built yet.
   * - DR-13
     - The native follower does not cut off with a 0.45 V drop at ff hot.
     - serious
     - The hold drop I_H (R2 + R_G) exceeds the buffer level, so G rests on the hold sink's floor (S-3).
     - Sampler rows ``sampler_hold_step`` and ``sampler_hold_droop``, and row ``sfdr`` at ff hot on the extracted tha.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Case and what the simulation showed
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - An ``.ac`` or ``.noise`` run with the clock stopped in hold floats H to its leakage balance instead of its held level. On the sampler schematic (``bolsiz study benches/study/feedthrough_method.sp``) the operating point puts H at 0.30 to 0.69 V, and ``.ac`` reads the feedthrough 1.5 to 2.9 dB lower than a transient after a real sampling edge with the replica, and 1.1 to 3.9 dB lower without it (-55.1 against -51.5 dB at ff hot). The case holds, with a few dB of error here rather than 20 dB, because the follower's hold coupling is mostly overlap capacitance (S-1) and G rests on the sink's floor (S-3).
     - serious
     - The sampler bench measures feedthrough in a transient after a real sampling edge, with the clock then stopped in hold.
     - Sampler row ``sampler_feedthrough`` and row ``feedthrough`` of the tha, whose bench holds H by a real sampling edge with the output buffer in the path. Row ``hold_noise``: the ``noise`` bench takes the held levels from a clocked transient and pins H there, by noiseless resistors, for its hold-mode ``.noise`` run.
   * - R2-2
     - No bench covers the input common-mode range of 0.95 to 1.05 V. Not simulated, because the input buffer is not built.
     - serious
     - The ``sfdr`` bench runs at 0.95 V and 1.05 V common mode at every corner and reports the lower SFDR.
     - The ``inbuf`` bench runs both common modes at every corner and reports the lower SFDR and the smaller margins (rows ``inbuf_sfdr``, ``inbuf_m1_margin``, ``inbuf_tail_margin``). Row ``sfdr`` of the tha, from the ``sfdr`` bench at both common modes.
   * - R2-3
     - Choosing the largest NT that matches the static noise can drop the noise above 1/(2 NT), which a clocked edge still sees. Not simulated, because the clock driver is not built.
     - serious
     - NT will also be held to a quarter of the fastest stage's edge time, and halving NT must change the clocked jitter by less than 10%.
     - The pending row of ``spec:jitter`` carries the rule.
   * - R2-4
     - The noise frozen on G when S_G opens is missed by ``.noise`` in track and in hold. On the sampler schematic a charge step on G near the opening edge reaches the held difference with a transfer of 2.9 to 6.9%, and G holds 112 to 126 fF (``bolsiz study benches/study/gate_charge.sp``). With sqrt(kT/C_G) on each side the term is at most 22 uV differential (ff hot), against a budget of 250 uV. The case does not hold for this sampler, because C_G is four times the plan's 30 fF and the follower's sink is steered away at nearly the same edge.
     - minor
     - None needed at these sizes. The ``noise`` bench measures the transfer with the same charge step on the extracted tha and adds the term.
     - Row ``hold_noise``. On the extracted tha C_G is 174 to 181 fF, the transfer 2.4 to 4.6%, and the term 4 to 9 uV at the output (doc/tha.rst, Hold noise). tests/noise_bench.test checks C_G and the transfer on a stand-in by hand.
   * - R2-5
     - The trim row passes whatever the span is. Not simulated, because the clock driver is not built.
     - serious
     - The specification file will give a minimum span and a maximum step, and the ``trim`` bench will measure both in ps at every corner.
     - The pending row of ``spec:trim_step`` carries the rule.

Sampler
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - The plan's hold Cgs of 0.14 to 4 fF for the follower leaves out its overlap capacitance. A 36 um follower of L = 0.9 um has 9.3 to 25.6 fF with G 0.1 to 0.7 V below H, so the uncancelled feedthrough is near -40 dB at every corner, not only at ff hot. A replica of equal width, with both overlaps on H, cancels twice that.
     - serious
     - The replica is 16 um against the 36 um follower, which leaves a residual of -59 to -85 dB before layout (``bolsiz study benches/study/hold_cap.sp``).
     - Sampler row ``sampler_feedthrough``.
   * - S-2
     - In track the replica's gate (the opposite G) sits 0.16 to 0.5 V above its channel (H), so it is inverted, while in hold it is depleted. Its inversion charge depends on the held difference, and that charge reaches H as G is pulled down. H then moves by 7 to 9 mV (differential, full-scale input) during the hold phase, on the schematic (``bolsiz study benches/study/replica_variants.sp``) and after extraction (sign-off run of commit 64e8aaa). The movement is nearly linear in the held value (a gain term near 5%), with a third-order part near -56 dB.
     - serious
     - None within the architecture, because the charge is set by the replica area that hold matching needs. A replica gate fed from a level-shifted copy of the input removed the inversion but still moved H by 3.3 to 4.0 mV and cost 9 dB of feedthrough margin at ff cold (``bolsiz study benches/study/replica_variants.sp``). The row ``sampler_hold_droop`` stands as a listed miss, and ``sampler_hold_step`` shows the cut-off apart from this term.
     - Sampler rows ``sampler_hold_droop`` and ``sampler_hold_step``, figure ``hold_settle_mv``.
   * - S-3
     - With the buffer level at 0.85 V, a hold sink in saturation cannot give the 0.75 V drop that ff hot needs. A first cut with a 0.81 V drop left the sink in saturation only near the peak, pulled G down with R_G C_G of about 1.2 ns, and let H move by 1.1 mV at ff hot when the input stepped.
     - serious
     - I_H (R2 + R_G) is made larger than the level (1.14 to 1.55 V), so the sink pulls G at the full 100 uA and then leaves saturation, and G rests on its floor (0.06 to 0.09 V) in every hold phase. The step now moves H by at most 0.37 mV (sign-off run of commit 64e8aaa).
     - Sampler rows ``sampler_hold_step`` and ``sampler_buffer_step``, figure ``hold_gate_v``.
   * - S-4
     - Because G rests on the sink's floor in hold, it carries only 9 to 14% of the input, and the follower's coupling reaches H about 18 dB lower than the plan assumed. Without C_FF the feedthrough is -52.2 dB at worst, which meets -50 dB, so the fault ``ff_cap_removed`` is not caught (fault run of the sign-off of commit 64e8aaa).
     - minor
     - None. The replica still gains 22 dB of margin, and the design is not weakened to make the fault visible. The fault stays planted and listed as a miss. With the sizes of the sizing step G carries 3 to 5% of the input, and without C_FF the feedthrough is -60.8 dB at worst (sign-off run of .ci/run on commit f6fec43), and -58.3 dB with the sizes of commit 3f5aff9 (sign-off run of commit 4e30c97).
     - The fault ``ff_cap_removed`` against ``sampler_feedthrough``, listed in signoff/pending.
   * - S-5
     - xschem takes the port order of a netlist from the cell's symbol when one exists, so a symbol drawn with another pin order reorders the ports and silently miswires the bench.
     - serious
     - The symbol's pins follow the schematic's port order, and the netlist depends on the symbol in the Makefile.
     - tests/benches.test (benches-2.1) netlists the schematic afresh and compares its ports with the bench's connection.
   * - S-6
     - No sampler row sees the track bandwidth or gain. Two size mutations, the track sink at 18 units instead of 35 and the follower at 4 devices instead of 9, passed every sampler row after extraction, while the first took the extracted SFDR from 57.5 to 43.2 dB at ss cold.
     - serious
     - The sampler bench prints ``track_gain`` and ``track_bw_ghz`` at every corner, from the held and input tones of the same fit (doc/tha.rst, Size mutations). The row ``sampler_track_bandwidth`` bounds ``track_bw_ghz`` at 0.199 GHz, the sizing step's memory floor, and the sizing step sizes the track sink for slewing as well.
     - The faults ``track_sink_halved`` and ``follower_narrowed`` against ``sampler_track_bandwidth``.

Review of the sampler plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - SR-1
     - At a 0.35 V drop the stretch row ``comp_sfdr_gain`` (about 10 dB) cannot be met. The buffer's uncompensated third harmonic is already near -56 to -64 dB and the extracted sampler reaches 57.5 to 65.9 dB, so turning the branches on gains a few dB at most.
     - serious
     - None within this cell. The drop is set by the level that S_G and M1 need. The row stands open with this prediction (doc/tha.rst, Faults).
     - The ``comp`` bench with the input buffer, not built yet. The pending row of ``comp_sfdr_gain`` carries the prediction.
   * - SR-2
     - The offset row refers the held output to the input by the sample's own gain, and the sampler's track gain is 0.72 to 0.80 (``track_gain``, the held tone over the tone fitted at INP and INN). Dividing the sampler and output-stage terms of the offset budget by that gain (0.85 assumed for the output follower) gives 3 sigma near 10.2 mV, over the 10 mV row and the 8.4 mV target. An output-referred hold noise is flattered by the same gain.
     - serious
     - The offset budget must be redone with the measured stage gains, and the follower and sink areas raised where needed. Hold noise is to be reported at the output and referred to the input.
     - The sizing step's offset budget divides the sampler terms by the buffer gain and the output terms by the buffer and track gains (doc/sizing.rst), and reports the hold noise at the output. The ``offset`` and ``noise`` benches are not built yet, and their pending rows carry the rule.
   * - SR-3
     - The buffer level is VDDA - I0 R2 with a fixed I0, so it moves from 0.78 V (ss hot) to 0.90 V (ff cold) over the resistor corners, while the sampler bench holds it at 0.85 V. At ss hot the input pair's margin Vds - Vdsat falls to 0.075 V, 0.057 V with the hold step, so ss hot binds rather than ff hot. S_G's distortion is somewhat better at ss cold and somewhat worse at ff cold than the bench shows.
     - minor
     - The sampler bench keeps the fixed level that the sampler's plan named. The tha benches will drive the real buffer, and the input buffer is to be judged at ss hot in both phases.
     - The sizing step judges M1 at every corner in hold, at the level of each corner (ss hot binds, 57 mV). The sampler bench takes the nominal level of the sizes (0.86 V). The ``inbuf`` bench judges M1 at every corner in both phases on the extracted buffer (row ``inbuf_m1_margin``). The pending row of ``sfdr`` carries the rule for the tha.
   * - SR-4
     - At 0.875 mA the input pair's tail sinks at ss cold have about 20 mV of margin at the input trough (source at 0.125 V), whichever of 400 um at L = 1 um or 200 um at L = 0.5 um is taken.
     - minor
     - The sizing step must weigh this case in the choice between R2 = 0.4 kOhm at 0.875 mA and 0.54 kOhm at 0.65 mA.
     - The sizing step widens the pair until the tails keep 20 mV at every corner (23 mV at ss hot, 32 mV at ss cold with 60 um), and takes the tail current from the noise search (0.57 mA, R2 of 360 ohm). build/sizes/tha.report. The ``inbuf`` bench measures the tails' margin at every corner (row ``inbuf_tail_margin``).
   * - SR-5
     - With the pair at 0.875 mA a side, the supply budget sums to about 3.54 mA nominal and 3.84 mA at ff hot, against the 4 mA row.
     - minor
     - The same choice as SR-4. R2 = 0.54 kOhm at 0.65 mA keeps the noise within the row (about 226 uV by the reviewer's sum) and frees 0.45 mA.
     - The sizing step's supply budget, 3.68 mA with ideal mirrors and the bias block (doc/sizing.rst), and row ``supply_current`` on the extracted tha at every corner.
   * - SR-6
     - The sampler's SFDR was shown only on the schematic.
     - minor
     - Run on the extracted cell: 57.5 to 65.9 dB with 1.8 V phases (``bolsiz study benches/study/sampler_sfdr.sp`` after ``signoff extract``).
     - The study deck, and row ``sfdr`` on the extracted tha.
   * - SR-7
     - Every figure assumes an ideal 100 ps gap between PHIT falling and PHIH rising. With no gap, the 100 uA hold sink pulls through S_G before it opens, 3.5 to 12 mV a side at ss cold, depending on the signal.
     - minor
     - A minimum gap at the S_G gate is to be a row of the clock driver.
     - The pending row of ``clkdrv`` carries the rule.
   * - SR-8
     - At each track start G climbs from the sink's floor by 0.71 to 0.83 V, about 88 fC a side drawn from the buffer output. The ideal source behind R2 cannot show the dip this causes in a real buffer, which may briefly take M1 out of saturation.
     - minor
     - The recovery (about 0.1 ns) is expected to settle within track. A tha-level transient must show the buffer output settled to half an LSB before PHIT falls.
     - The pending row of ``tha`` carries the check.

The reviewer found sound: the cut-off at every corner with the corner-shifted levels (hold leakage at most 19 nA at ss hot), the S_G resistance table, the sink's floor and the buffer step it causes, R_G and its temperature coefficient, the feedthrough margin, the noise of G in hold, power-up with missing phases or bias, and the reading of the hold-droop miss as a replica term.

Sizing step
-----------

Found while building the sizing step (doc/sizing.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Z-1
     - The kit's models give the sinks and the native followers a drain noise factor of 1.5 to 2.1, against the 2/3 of the plan's budget. With it the hold noise cannot reach 250 uV within the 4 mA supply in this architecture: 313 uV at 3.57 mA with the committed sizes, 249 uV only with 2 pF of C_H at 3.81 mA, which lost the follower's cut-off.
     - serious
     - None within the architecture. The sizing step keeps the supply target and reports the row as unmet, listed in signoff/pending with its best figure and the three attempts of doc/sizing.rst.
     - build/sizes/tha.report; the pending row ``tha:spec:hold_noise``; the ``noise`` bench, not built yet.
   * - Z-2
     - The native device's mismatch grows with its length at a given area (9.8 mV um at L = 0.5 um, 12.2 mV um at L = 0.9 um), so the followers' offset terms are 2 mV each and the 3-sigma offset is 10.96 mV.
     - serious
     - The offset budget takes the coefficient of the same length, and the step widens the branch pairs and the output follower up to three times. The row stands unmet and listed.
     - build/sizes/tha.report; the pending row ``tha:spec:offset``.
   * - Z-3
     - A quieter sampler sink (gm/ID 6) or a larger C_H with its wider follower let the input step reach H before the follower is cut off: ``hold_step_mv`` rose to 0.89 and 3.7 mV at ff hot after extraction.
     - serious
     - The sampler's sink is the tails' unit (gm/ID 12.5), C_H is at most 4 units, and R_G is lengthened by the hold slew index.
     - The row ``sampler_hold_step`` (0.34 mV at worst in the sign-off of commit f6fec43).
   * - Z-4
     - A track bandwidth from C_H alone read 15% above the extracted sampler.
     - minor
     - The H wiring estimate is 240 fF, from the extracted sampler, and the prediction takes the pole at G as the bench reads it. It now agrees within 4%.
     - The comparison table of doc/sizing.rst and the row ``sampler_track_bandwidth``.
   * - Z-5
     - The G floor of a square-law sink in triode reads 30 to 60% below the extracted sampler, so the predicted feedthrough is about 4 dB optimistic.
     - minor
     - None. The feedthrough has 26 dB of margin after extraction.
     - The comparison table of doc/sizing.rst.
   * - Z-6
     - Interpolating between Vsb curves at a fixed Vgs misses ID/W by 6.8% in weak inversion.
     - minor
     - The sizing step looks curves up by ID/W or gm/ID, where the error is within 0.2%.
     - tests/tables_compare.test, compare-1.3 listed in tests/misses.
   * - Z-7
     - ngspice runs a second BSIM4 thread even with OMP_NUM_THREADS=1.
     - minor
     - The table decks set ``num_threads=1``, and ``bolsiz study`` writes it into a .spiceinit in each run's folder.
     - The table decks and lib/bolsiz/study.tcl. Runs of ``signoff`` are outside the project's reach.
   * - Z-8
     - A branch pair whose one gate sits on the input and whose other gate is coupled from the pair's source sees all of M1's Vgs drift, about a quarter of the signal, plus (1 - A_V) of the input. Its own third order is then as large as the term it cancels. A scratch deck of the schematic at tt (0.95 V common mode, 96.875 MHz) gave -52.9 dB with the branches on at alpha near the equation, against -70.9 dB off.
     - serious
     - Both gates are coupled, and the input side is shunted so that beta/A_V = 1/(1 + epsilon). The branch pair then sees only the drift's curvature, and the drift still cancels at g A_V = 1/R1 (doc/tha.rst, Compensation branches). The sizing step predicts the branch pair's own third order.
     - tests/size.test (size-12.5, size-12.10). The ``inbuf`` bench (``sfdr_db`` against ``sfdr_off_db``) and the compensation study.
   * - Z-9
     - The sizing step's drift held the pair's source fixed, so it left out the body effect of the source swing. Its epsilon was near 0.3 where the schematic gives 0.54, and it put the uncompensated third harmonic about 6 dB too low.
     - minor
     - The drift moves each source by R1 i (``::bolsiz::size::drift``).
     - tests/size.test (size-12.3, size-12.4).
   * - Z-10
     - The branch tails' current flows in R2, which the level equation left out. With 0.32 mA a branch, the outputs sat 0.12 V below the planned level, and M1's margin in hold at ss hot would have been gone.
     - serious
     - R2 is solved from the tail and branch currents together (``::bolsiz::size::loads``).
     - tests/size.test (size-12.11). Row ``inbuf_m1_margin``.
   * - Z-11
     - The offset step's widening of the branch pair was lost, because the branch sizes were cached by R1 alone.
     - minor
     - The cache key holds the widened finger count.
     - tests/size.test (size-11.3, the 330 uV and 12 mV specification, which meets every row only with the widening).
   * - Z-12
     - At 96.875 MHz and 1.05 V common mode the buffer's third and fifth harmonics were set by the pair of each branch that was switched off. Its common source floated, its gates followed the input, and it conducted between ``OUTN`` and ``OUTP``. The compensation study on the extracted buffer of commit 5302e24 put the SFDR near 45 dB at ss hot whatever alpha was, and about 60 dB with the idle pairs removed. In a scratch deck, cascodes on M1 moved the figure by at most 0.4 dB, so M1's drain side is not the term.
     - serious
     - P-channel pull-ups (MPC1, MPD1, MPC2, MPD2) hold the idle pair's common source at VDDA, where it cannot conduct. The sizing step does not widen the branch pair for offset any more, because the drains of a wide pair load the outputs with junction capacitance.
     - Row ``inbuf_sfdr`` (at least the buffer's share of the SFDR limit). The compensation study (doc/tha.rst). The pending row of ``spec:sfdr``.
   * - Z-13
     - The coupled sensing has no compensation below about 0.3 MHz, and the bias resistors' noise, kT/C on each coupling node, is sampled whole. The sizing step puts it at 51 to 56 uV at the output over the hot corners, inside a hold noise that is already missed.
     - serious
     - None that fits. A DC-coupled sense needs a level shifter of about 0.6 V, whose noise enters at full weight unless it carries about as much current as the pair (0.4 mA or more against the 4 mA row). The term is in the sizing step's noise, and the row stays listed.
     - ``::bolsiz::size::sense_noise`` and tests/size.test (size-12.6). The ``noise`` bench (issue 9) will measure it.
   * - Z-14
     - The fault ``comp_quartered`` raises the buffer's SFDR at every corner (57.2 to 61.4 dB against 55.2 to 59.2 dB built, sign-off run of commit acabede). A branch pair of a quarter of the width at the same current loads the outputs with less junction capacitance, so gm/ID 18 is not the best choice for the branch devices.
     - minor
     - None in this issue. A narrower branch pair at lower gm/ID is the next step, weighed against its offset term, which grows as the area falls. The fault stands listed as missed.
     - The fault ``comp_quartered`` and its pending row.

Input buffer review
-------------------

A reviewer who read only the requirements (the architecture, the earlier design review and the issue) and the plan of the input buffer (doc/tha.rst, Input buffer, as of commit f3a797e) found the cases below. The reviewer rebuilt the buffer from the plan and simulated it, without junction capacitance, so the figures show each mechanism and are not sign-off values.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R7-1
     - The branches over-compensated. Both gates of the sensing pair carry nearly the same signal, so its source follows them and bootstraps Cgs. The coupling gain is 0.94 to 0.96, not the 0.80 that the sizing step took with the whole gate capacitance, and g A_V R1 ran from 0.95 (ff hot) to 1.59 (ss cold). With COMPEN high the third harmonic was -45.3 dB at ss cold and 0.95 V. The optimum at tt was near half the sized alpha and moved with the corner.
     - serious
     - The sizing step loads the coupling with cgg - cgs of the branch device (``::bolsiz::size::sense_gain``), and the branches are built at half the equation's alpha (``alpha_share`` in specs/tha.tcl), near the optimum of the compensation study over corners.
     - tests/size.test (size-12.1). The compensation study. Row ``inbuf_sfdr``.
   * - R7-2
     - The fault ``comp_quartered`` raises the SFDR of an over-compensated buffer, so it cannot fail an SFDR floor.
     - minor
     - The fault is run against ``inbuf_sfdr`` at the built half alpha. If it is not caught it stands as a listed miss with its figures.
     - The fault ``comp_quartered``.
   * - R7-3
     - R2 of one 2.85 x 1.9 um strip, a third of it contact head, has 2.1% sigma of mismatch (40 seeds), about 11 mV sigma at the input against the 0.5 mV allowance, and about 35 mV at 3 sigma in all.
     - serious
     - R1 and R2 are each eight parallel strips of 22.9 um, interdigitated with dummy strips at both ends. A single 22 um strip has 0.16% sigma (40 seeds at tt, a scratch deck), so eight in parallel give about 0.06% and 0.3 mV at the input. Resistor mismatch is still an allowance in the sizing step.
     - The ``offset`` bench (issue 9). The pending row of ``offset``.
   * - R7-4
     - The buffer's gain steps across the coupling corner (0.1 to 0.3 MHz), by up to 15% at ss cold, and settles with a time constant near 1 us, which a one-pole model cannot show.
     - serious
     - None in the buffer. The behavioural model must take the gain at the signal frequency and state the low-frequency gain, and a settling time of about 10 us after power-up or a common-mode step goes in the datasheet. The step was not measured again on the built buffer.
     - The pending rows of ``model_gain`` and ``view:datasheet``.
   * - R7-5
     - At the third harmonic the sources' capacitance adds a quadrature term to 1/R1 that a real g A_V cannot cancel, so the best gain from the branches is 9 to 14 dB and the sizing step's -68 to -90 dB with the branches on is out of reach.
     - minor
     - None in this issue. doc/sizing.rst lists it among the limits of the models.
     - The compensation study. The stretch row ``comp_sfdr_gain``.
   * - R7-6
     - The tail sinks had their least margin at ss 125 C (15 mV at 0.95 V), below the 20 mV basis.
     - minor
     - The tail margin rule is now 40 mV (specs/tha.tcl), which widens the pair to 140 um.
     - Row ``inbuf_tail_margin``. build/sizes/tha.report.
   * - R7-7
     - The bias resistors' noise at the buffer output is 92 to 102 uV, and a noise bench that starts at 1 MHz misses most of it.
     - minor
     - At half alpha the term falls with g. The ``noise`` bench integrates from 1 kHz, and its post step fails a spectrum that starts higher.
     - Row ``hold_noise``, tests/noise_post.test (noise-post-4.6).
   * - R7-8
     - Switching COMPEN inside a run leaves the branch gates unsettled for microseconds.
     - minor
     - The ``inbuf`` bench runs each COMPEN state as its own transient from its operating point.
     - benches/inbuf.sp.
   * - R7-9
     - RB is 219 to 297 kOhm over the corners, and the coupling nodes settle in 6 to 8 us after power-up or a common-mode step.
     - minor
     - Stated in doc/tha.rst. A wake-up time goes in the datasheet.
     - The pending row of ``view:datasheet``.
   * - R7-10
     - The buffer and branches drew 1.92 mA, and the switch devices were not named.
     - minor
     - At half alpha the branches draw 0.34 mA. The switches are ``nfet_01v8`` in the sizes.
     - Row ``supply_current`` (the ``supply`` bench on the extracted tha).
   * - R7-11
     - The resistor row was not interdigitated, the capacitor groups lie one to a row, and an odd count of branch fingers cannot be centred.
     - minor
     - The resistors are interdigitated strips, and the branch fingers are even. The capacitor groups stay one to a row, because a mismatch of C_SH against C_C only moves beta/A_V, which sets the gain and not the cancellation.
     - layout/tha_inbuf.tcl, tests/inbuf_layout.test.
   * - R7-12
     - The ports table gave 0.2 V peak a side (it is 0.1 V), and the level only at tt.
     - minor
     - Corrected in doc/tha.rst, with the level at every corner.
     - doc/tha.rst.

Output buffer, bias and top review
----------------------------------

A reviewer who read only the requirements (the architecture) and the plan of the output buffer, the bias block, the top cell and its benches found the cases below. The reviewer worked by hand calculation and single-device runs on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Case and what the reviewer's runs showed
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - The bias copies of L = 1 um see 0.35 to 0.45 V of drain voltage against their diode's 0.6 to 0.8 V, and the n-channel copy MM has 0.41 V against MN's 0.77 V. A copy into a 1.5/1 um block diode delivers 17.5 uA at ss cold (-12.6%) and 18.9 uA at tt (-5.5%). The bias bench on the first layout read the same (12.6% at ss cold).
     - serious
     - Both mirrors are 4 um long at the sink unit's W/L (pfet 16 x 8 um, nfet 4 x 8 um). The copies are then within 1.0 to 4.3% at every corner on the extracted cell. The reviewer's self-cascode (-4.8% at ss cold) was not taken, because it raises the IBIAS pin and gives no better figure.
     - Row ``bias_error`` (at most 5%, every corner, both ramp orders).
   * - R8-2
     - ngspice's ``fft`` windows its input unless ``specwindow`` is none, and labels bin 31 as 98.4 MHz. A Hann window with a two-bin exclusion reads a -50 dBc third harmonic (bin 29) as 63.8 dB, so a broken design would pass, and the numpy recomputation would agree with whatever the deck does.
     - serious
     - The deck sets ``specwindow=none``, picks the tone and the spurs by bin index, and excludes only DC and bin 31. The post step checks its own window independently of the deck.
     - tests/sfdr_bench.test (a known third harmonic through the deck and the post step against its hand value, 60.03 dB), tests/sfdr_post.test.
   * - R8-3
     - A check that asks for any closed ring around the input pair is met by the outer ring of the top cell, so deleting the input buffer's own ring would pass.
     - serious
     - The check of a cell with several rings requires for each named block a ring of its own that encloses that block's devices inside the outer ring.
     - tests/guard.test (the top without an inner ring fails), the fault ``guard_ring_deleted`` seen in the check of ``tha``.
   * - R8-4
     - The cell signed off as ``tha`` lacks VDDC, VDDH, CLK, TRIM and the clock driver, so its rows are judged on a different cell from the specification's, with ideal phases whose edges and gap are the bench's.
     - serious
     - None in this issue, which places the phases on ports until the clock driver exists. The figures are stated as taken with ideal 1.8 V phases (50 ps edges, 100 ps gap). The pending row of the cell ``tha`` carries what remains.
     - The pending rows ``cell:tha`` and ``cell:clkdrv``.
   * - R8-5
     - The offset is listed as unmet (10.6 mV predicted against 10 mV) while device area could still fix it. Thirty tt_mm seeds of the output followers and their sinks give 1.22 mV sigma at the output.
     - serious
     - Issue 9 measures the offset over 40 samples and corrects the sizing step where the measured figure differs from the budget by more than 20%.
     - Row ``offset`` (40 samples on the extracted tha, 18.8 mV at 3 sigma, listed, N9-5) and the group study of doc/tha.rst, Offset and trim.
   * - R8-6
     - The sizing step's output follower term, gamma kT/C_L, leaves out the sink's own channel noise. ``.noise`` of one side gives 81 uV at tt and 97 uV at ff hot against 59 and 68 uV for kT/C.
     - serious
     - The step's output term already carried the sink's noise. The ``noise`` bench measures the output buffer in hold at every corner, 86 to 135 uV on the extracted tha, and the step's output term agrees with the schematic within 3% (doc/sizing.rst, Noise against the bench).
     - Row ``hold_noise``.
   * - R8-7
     - A feedthrough read over a window that is not a whole number of input periods, or that includes the hold settling, reads a -70 dB tone as -28 dB.
     - minor
     - The post step fits the tone over two whole input periods with a quadratic drift removed, starting 3 ns after the clock stops in hold.
     - tests/feedthrough_bench.test (a linear stand-in against its hand value).
   * - R8-8
     - The offset trim is never exercised, so a dead or swapped trim device would pass. The follower's gm is 5.0 mS at tt, not the plan's 3 mS.
     - minor
     - The ``offset_trim`` bench measures the range of each pin at every corner, signed so that a swapped device reads negative. The sizing step uses the follower's gm from the tables, so only the plan's figure was wrong.
     - Row ``offset_trim`` (at least 30 mV, 34.3 mV at ss cold), tests/offset_bench.test (a swapped trim device).
   * - R8-9
     - The supply of 3.68 mA leaves little room for the mirrors' mismatch, the tolerance of IBIAS and the trim currents.
     - minor
     - The measured supply is given at every corner. The tolerance of IBIAS is left to the datasheet.
     - Row ``supply_current`` at every corner, the pending row of ``view:datasheet``.
   * - R8-10
     - With an ideal reference and no capacitor, the start-up bench cannot fail, and the copy error is judged only at corners, without mismatch.
     - minor
     - The bench runs both orders of supply and reference. Mismatch of the copies reaches the offset samples of the ``offset`` bench, where a copy's error moves both sides of a block together.
     - Rows ``bias_start`` and ``bias_error``.
   * - R8-11
     - The output level runs from about 0.41 V (ss cold) to 0.70 V (ff hot), against the architecture's figures near the hold node.
     - minor
     - The datasheet will give the level at every corner.
     - The pending row of ``view:datasheet``.

Hold noise and offset
---------------------

Found while building the ``noise``, ``offset`` and ``offset_trim`` benches and comparing them with the sizing step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N9-1
     - The sizing step took kT over C_H alone for the sampler's follower and sink, while their noise is shared over the whole load at H. The term read 14% high (208 against 181 uV at ff hot), and the whole prediction 21% above the bench (297 against 244 uV).
     - minor
     - The step takes the whole load at H (doc/sizing.rst, Noise against the bench). The sizes did not change.
     - tests/size.test (size-5), the table of terms in doc/sizing.rst.
   * - N9-2
     - The step's noise stays 12 to 14% above the extracted tha, because the layout adds capacitance at H, at the buffer outputs and at the outputs that its wiring estimates leave out, and a single pole stands for the buffer's band. The step therefore predicts the row missed (279 uV) where the bench meets it (244 uV), and it would stop.
     - minor
     - The miss of the model stands in signoff/pending as ``bolsiz:prediction:hold_noise``, which lets the step write its sizes. The output wiring (157 fF a side) is left out of the loads, because it would move the search's choice of load units on a difference of 0.4 uV.
     - tests/size.test (size-9.4, size-9.5).
   * - N9-3
     - The row ``hold_noise`` is met with 6.0 uV to spare at ff hot (2.4%). A change at H or at the outputs that adds noise can miss it.
     - minor
     - None in this issue. The noise is led by the sampler's track sinks and the input buffer's tails (doc/sizing.rst), the levers of the next sizing work.
     - Row ``hold_noise`` at every corner.
   * - N9-4
     - The step referred the followers' offset to the input by R2/R1 (1) while the buffer's gain is 0.69 to 0.77, so the four follower terms read 27% low. The trim was sized at tt through the same gain, and reached 20.1 mV at ss cold against the 22.1 mV predicted at tt.
     - serious
     - The step refers the followers through the buffer's own gain (13.7 mV predicted), sizes the trim at the corner that needs the most, with the follower's gm at the trimmed current, to three offset limits with a tenth to spare (16 units).
     - Rows ``offset`` and ``offset_trim``, tests/size.test (size-13.4 to size-13.10), tests/offset_bench.test (trim-2.1).
   * - N9-5
     - The offset is 18.8 to 22.4 mV at 3 sigma over two draws of 40 samples on the extracted tha (sign-off run of commit fc1513a and ``signoff sim`` on commit 966f17e) against 13.7 mV predicted. The two native followers give 1.6 to 1.8 times the step's terms. Their own pairs at the followers' bias, finger width and source-bulk voltage give 12% (sampler, L = 0.9 um) and 41% (output, L = 0.5 um) more than the table's pairs, and the output offset with the clock stopped in track equals the clocked one within 0.26 mV in ten samples (the bench's sample decks of commit 966f17e with the clock stopped, a run outside the project's benches), so neither the table's geometry nor the sampling edge explains the rest.
     - serious
     - None in this issue. The row stands in signoff/pending with its figure. The trim covers the measured offset at every corner.
     - Row ``offset`` (40 samples), benches/study/offset_groups.py, doc/tha.rst (Offset and trim).
   * - N9-6
     - The sampled noise is taken from a stationary ``.noise`` in track, while the track sink is steered away as PHIT falls and the follower cuts off during the gap. A clocked transient with noise sources on the dominant devices (schematic, ff hot) reads 4.2% above the bench's sum over the same devices, 6.1% without flicker. H gains 57.6 uV in the gap and 34.6 uV in hold that the bench leaves out. With the row met by 6.0 uV (2.4%), the held noise at ff hot may lie above 250 uV.
     - serious
     - None in this issue. The bench follows the row's method, ``.noise`` in track and in hold, and agrees with the transient within the 20% that the check allows. The next sizing work must leave the noise row more than 6% of margin, and the gap term can join the bench once its device is traced.
     - ``make study-trnoise`` (doc/tha.rst, Transient noise check).
   * - N9-7
     - Mismatch on the schematic is wrong: the xschem netlists give fingers as ``m``, and the kit draws one mismatch for all of them.
     - minor
     - Offset is judged only on the extracted tha, which has one device a finger.
     - Row ``offset`` on the extracted tha.


CI time
-------

Found while timing the benches and making them cheaper (doc/runtime.rst, Cheaper benches).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T14-1
     - The ``sfdr`` bench's SFDR at 0.95 V carries about 0.4 dB of numerical error at tt. A reference run at ``reltol`` 1e-6 and a 50 ps step reads 67.52 and 59.11 dB at 0.95 and 1.05 V, against 67.94 and 59.25 dB as built. The binding figure, at 1.05 V, is 0.13 dB high at tt. Any change of the solver or of the steps moves the figure at 0.95 V by tenths of a dB.
     - minor
     - None. The row is met by 8.6 dB at its worst corner, so the error decides nothing today. The bench is kept as it is, because a change that moves its figures by more than 0.1 dB is not taken.
     - doc/runtime.rst, Cheaper benches (the reference run and the KLU and trapezoidal runs at every corner).
   * - T14-2
     - CI can exceed 60 minutes in a slow hour of the shared host. Commit a0fc92c took 1.7 to 3.2 times as long in three earlier hours as in the hour of the budget runs, and the run of commit 620ed1e (20 min 31 s) would take about 66 minutes at the slowest of them.
     - serious
     - The benches named in doc/runtime.rst (Cheaper benches) take 13% off the run's CPU time. The target of at most 0.85 of the CPU time of a0fc92c is not met (1.30), and the forecast with the clock driver and phase 2 cannot be kept within 60 minutes without moving a figure (doc/runtime.rst, Plan).
     - The stage table that .ci/run prints at its end, and doc/runtime.rst.
   * - T14-3
     - With 8 periods of settling, the ``inbuf`` bench's window check failed on the runs of the fault ``comp_quartered`` at tt and ss hot (its SFDR with the branches on moved from 80.2 to 79.83 dB over the record), although the built cell's figures moved by at most 0.04 dB. A check that fails on a fault's design turns the fault's listed miss into an error.
     - minor
     - The bench settles for 24 periods before its 96-period record. The quartered design then passes the check at every corner and the fault reads the figures of its pending row.
     - The fault ``comp_quartered`` in every CI run.
   * - T14-4
     - benches/sampler.sp and benches/bias.sp did not set ``num_threads=1`` themselves, and ngspice run on them outside ``signoff`` used two threads (1.76 times as much CPU time as wall time), which would have spoiled any timing of those decks alone.
     - minor
     - Both decks set it in their control scripts.
     - doc/runtime.rst, Threads of the sign-off runs.

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D24-1
     - The ports of ``tha`` gave no lower bound for the phases' high level, which S_G needs at ss cold.
     - serious
     - The ports table bounds it at 1.8 V.
     - signoff/pending, ``bolsiz:cell:clkdrv``

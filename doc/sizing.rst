Sizing step
===========

The sizes of the track-and-hold are solved from the specification by two commands. ``bolsiz tables`` sweeps single devices, resistors and capacitors at the five corners of signoff/tha.limits.toml and writes plain-text tables under build/tables. ``bolsiz size specs/tha.tcl`` reads those tables, solves the design equations below, and writes build/sizes/tha.tcl (the sizes dict that the schematics, the layout generators and the benches read) and build/sizes/tha.report (each step's result with its margin, and the budget table). ``make`` runs both before the netlists. The committed sizes/tha.tcl is a copy of the written dict, and the ``[[rebuilt]]`` entry of signoff/tha.toml holds the two equal.

A specification that cannot be met stops the step with a non-zero status, a message naming the binding row and the best figure reached, and nothing written. A budget row that misses its limit but stands in signoff/pending as ``tha:spec:ROW`` is reported as unmet at the end of the report, and the sizes are written. That is how the two rows that the present architecture does not reach (hold noise and offset, below) are carried until their benches exist.

Device tables
-------------

Each corner is one ngspice run of one thread that loads the kit's combined library once (``.lib sky130.lib.spice tt``, ``ss`` or ``ff``) and sweeps every device below at W = 5 um, nf = 1, with a drain-source voltage of 0.6 V in magnitude and the gate-source voltage in 10 mV steps. The corners run in parallel up to ``--jobs`` (2 in ``make``).

.. list-table:: Swept devices
   :header-rows: 1

   * - Device
     - L (um)
     - Vsb (V)
     - Vgs (V)
   * - ``nfet_01v8_lvt``
     - 0.15, 0.35, 0.5, 1
     - 0 to 1.0 in 0.2 steps
     - 0 to 1.2
   * - ``pfet_01v8_lvt``
     - 0.35, 0.5, 1
     - 0
     - 0 to 1.2 (magnitudes)
   * - ``nfet_03v3_nvt``
     - 0.5, 0.9
     - 0 to 1.0 in 0.2 steps
     - -0.4 to 1.2
   * - ``nfet_01v8``
     - 0.15, 1
     - 0 to 1.0 in 0.2 steps
     - 0 to 1.2

.. list-table:: Files under build/tables
   :header-rows: 1

   * - File
     - Columns
     - Source
   * - CORNER.txt
     - kind, l, vsb, vgs, ID/W (uA/um), gm/ID, gm/gds, fT (GHz), Vdsat, gamma, cgg, cgs, cgd (fF/um)
     - operating points of the sweep; capacitances from the gate current with the gate, drain or source driven at 1 MHz, overlap included; gamma = (S_id - S_flicker)/(4 k T gm) from ``.noise`` at 1 GHz every 50 mV of Vgs, linear in between
   * - CORNER.switch.txt
     - kind, l, gate, source level, conductance (mS/um)
     - Vds = 10 mV, gate at 1.2 and 1.8 V, level 0 to 1.2 V in 25 mV steps, for ``nfet_01v8_lvt`` and ``nfet_01v8`` at L = 0.15 um and ``nfet_03v3_nvt`` at L = 0.5 um
   * - CORNER.passive.txt
     - kind, model, w, l, value
     - ``res_high_po_0p35``, ``res_high_po_2p85`` and ``res_xhigh_po_0p35`` at two lengths, so that R = a + b L is exact, and square ``cap_mim_m3_1`` plates of 5 to 14 um, from the corner's own resistor and capacitor files
   * - CORNER.coupling.txt
     - model, l, hold level, gate drop, follower, replica (fF/um)
     - gate-to-source capacitance of an ``nfet_03v3_nvt`` with its drain on VDDA, and gate-to-channel capacitance with drain and source tied, at H = 0.3 to 0.8 V and G - H = -0.8 to 0 V, by a 100 MHz ``.ac``
   * - mismatch.txt
     - kind, w, l, area, sigma of dVgs (mV), pairs; a Pelgrom row per kind
     - 40 pairs of each area in one netlist at tt with the kit's mismatch models (``.lib tt_mm``, ``.option seed=1``), 10 uA/um, each device diode-connected (the native device with its drain 0.6 V above its gate)

The passive and coupling tables come from a second deck per corner with the corner header of lib/bolsiz/corners.tcl, because the combined library pairs ss and ff devices only with nominal resistors and capacitors. A lookup interpolates linearly between rows and, for Vsb, between the two neighbouring curves at the same ID/W or gm/ID. A lookup by gm/ID uses the branch from the gm/ID peak towards strong inversion. The committed excerpt in tests/cases/tables (written by ``bolsiz tables --excerpt tests/cases/tables``) serves the tests.

Two properties of the kit's models decide much of what follows. The drain noise factor gamma is 1.5 to 2.1 in moderate inversion for ``nfet_01v8`` at L = 1 um and ``nfet_03v3_nvt`` (flicker removed), against the 2/3 of the plan's noise budget. The mismatch of the native device depends on its length more than on its area: sigma times the square root of the area is 9.8 mV um at L = 0.5 um and 12.2 mV um at L = 0.9 um, so the step takes the coefficient from a measured pair of the same length where the table has one.

Specification file
------------------

specs/tha.tcl holds the targets that are not limits and the design choices that the equations need. It names the limits file (signoff/tha.limits.toml) and the pending list, and every limit is read from the former, so no limit is written twice.

.. list-table:: Targets
   :header-rows: 1

   * - Entry
     - Value
   * - ``converter``
     - 200 MS/s, input at 31/64 of it (96.875 MHz), 64-point record, 8 bits, 100 ps non-overlap gap
   * - ``input``
     - 0.4 Vpp differential, common mode 1.0 V, range of +-50 mV
   * - ``load_ff``, ``supplies``, ``ibias``, ``gain``
     - 200 fF a side, VDDA 1.2 V, VDDH 1.8 V, VDDC 1.2 V, 20 uA, R2/R1 = 1

.. list-table:: Design choices (``design``)
   :header-rows: 1

   * - Entry
     - Value
     - Use
   * - ``noise_share``, ``offset_share``, ``supply_share``
     - 0.84, 0.84, 0.92
     - design targets as shares of the limits; the supply share was 0.9 until the bias block's 80 uA entered the sum, and was raised so that the sizes of the built blocks stand
   * - ``sfdr_margin_db``
     - 6
     - design target above the SFDR limit
   * - ``track_memory``, ``bandwidth_margin``
     - 0.05, 0.1
     - share of the last sample left after a track phase, which sets the bandwidth floor
   * - ``slew_share``
     - 0.25
     - largest share of the track phase that the sink may spend slewing H down by a full-swing step
   * - ``switch_sfdr_db``, ``switch_width_max``
     - 64 dB, 60 um
     - third harmonic allowed to S_G and its widest
   * - ``pair_margin``, ``tail_margin``
     - 50 mV, 20 mV
     - Vds - Vdsat kept by M1 in hold and by the tail sinks
   * - ``cut_drop``, ``hold_index_ps``
     - 0.25 V, 300 ps
     - follower cut-off below H, and the slew index of the hold pull-down
   * - ``gate_wiring_ff``, ``hold_wiring_ff``
     - 40 fF, 240 fF
     - wiring and junction capacitance on G and on H, from the extracted sampler (sign-off run of commit f6fec43)
   * - ``hold_cap_units``, ``load_cap_units``
     - 2 or 4, 0 to 4
     - MIM unit counts that the search may take (11 um x 11 um units)
   * - ``resistor_offset_mv``
     - 0.5
     - resistor term of the offset budget, not tabled
   * - ``bias``
     - ``pfet_01v8_lvt``, L = 4 um, 8 um fingers, gm/ID 10, 3 outputs, 50 mV margin, n-channel length 4 um
     - the bias block's copies and its n-channel diode (Output buffer and bias, below)
   * - ``trim_range``, ``trim_margin``
     - 3, 0.1
     - the output buffer's trim range at 20 uA into a trim pin, in offset limits referred to the input, and the share the step adds to it; three limits cover the measured offset of 24.4 mV at tt with a fifth to spare (doc/tha.rst, Offset and trim)

Solving order
-------------

The step searches, for a fixed buffer level, every count of hold and load capacitor units. For each it sizes the sampler core, the output buffer and the input buffer, and keeps the design with the least supply current that meets the noise target. The level and the offset widening are then adjusted, and the search is repeated until neither moves. The sampler's switches and hold sink follow from the chosen buffer. The report prints the blocks in the order input buffer, compensation branches, sampler, output buffer and budgets.

*Targets.* The input frequency is f_in = 31/64 f_s, the track and hold phases last t = 1/(2 f_s) - gap = 2.4 ns, and the per-side amplitude at the buffer output is a = 0.1 V. The design targets are 210 uV of hold noise, 8.4 mV of 3-sigma offset, 54 dB of SFDR and 3.68 mA of supply current.

*Sampler core.* C_H is a count of MIM units. The track sink takes the least whole number of 10 uA units for which the follower's bandwidth at the slowest corner, f_H = gm / (2 pi A C_load) with A = 1/(1 + dVgs/dVsb + gds/gm) and C_load = C_H + replica channel + ``hold_wiring_ff``, clears ln(1/memory)/(2 pi t) times 1.1, and for which the time to slew H down by a full-swing step, C_load 2aA / I_S, is at most a quarter of the track phase. The follower's width is the sink current over ID/W at its design gm/ID (6.5 at tt), in 4 um devices. H is solved at every corner from H = G - Vgs(I_S/W, Vsb = H). The track sink's unit is the tails' unit (gm/ID 12.5 at tt, 4 um x 1 um per 10 uA), because the same unit pulls G down in hold.

*Replica.* Its width (4 um devices) minimises the largest difference between the follower's coupling W_F c_F and the replica's W_R c_R over the corners, three hold levels and G - H from -0.7 to -0.1 V (coupling table).

*Output buffer.* Its load is a count of MIM units plus the 200 fF outside. The follower current is the least count of units whose time constant C_load A/gm is below t / ln(2^9) at every corner, with the width from its gm/ID (8 at tt, L = 0.5 um). Its sink takes the lowest gm/ID whose Vdsat leaves 50 mV below the output's trough at every corner, because a sink's channel noise grows with its gm.

*Input buffer.* At level V_L the load is R2 = (VDDA - V_L)/(I_0 + I_B) (``res_high_po_2p85`` on a 0.1 um grid) and R1 = R2/gain, so the level at each corner is VDDA - (I_0 + I_B) R2(corner). I_B is the tail current of one compensation branch, which each output carries half of from each branch. It follows R1, so R2 and the branches are solved together by iteration (``::bolsiz::size::loads``). The hold sink takes the most units for which I_H R2 stays below 50 mV at every corner. The pair (``nfet_01v8_lvt``, L = 0.35 um, 5 um devices) is the narrowest whose tail sinks keep 20 mV of Vds - Vdsat at the input trough (common mode 0.95 V, less the amplitude) at every corner, rounded up to a multiple of four fingers for the common-centroid array. The tail current I_0 is the least number of units that meets the noise target, by bisection. M1's margin is Vds - Vdsat at the input peak (1.15 V) with its drain at V_L(corner) - a - I_H R2 (hold).

*Level.* The buffer level is the lowest on a 10 mV grid at which M1 keeps 50 mV at every corner in hold. A lower level helps the linearity of S_G and the cut-off, and costs noise through a larger R2.

*Noise* (differential, at the 125 degrees C corners). The buffer's output density per side is

  S = 4kT R2 + R2^2 [4kT gamma_1 gm_1 (G_1/(gm_1 + G_1))^2 + (4kT gamma_t gm_t + 4kT G_1)(gm_1/(gm_1 + G_1))^2 + 2 4kT gamma_b gm_b]

with G_1 = 1/R1, because a tail sink's and R1's noise current splits between M1 and R1 while M1's own is degenerated. It is sampled on H through the follower's bandwidth, 2 S A^2 (pi/2) f_H. The follower and its sink add 2kT/C (gamma_F A + gamma_S gm_S A/gm_F), where C is the whole load at H (C_H, the replica's channel and ``hold_wiring_ff``), the output follower and its sink the same on their load, and the total passes the output follower's gain. Up to commit a0fc92c the step took C_H alone, which put the sampler's term 14% high (Noise against the bench, below).

*Compensation branches.* alpha = A_V g_m with 2 alpha = 1/R1 (Equation (2) of section 3.1 of "A 5GS/s 8-bit ADC with Self-Calibration in 0.18 um SiGe BiCMOS Technology"). Each branch is an ``nfet_01v8_lvt`` pair (L = 0.5 um, 4 um devices, gm/ID 18 at tt) whose differential current g vd is drawn from both outputs, so one branch gives alpha = A_V g/2 and the condition is g A_V = 1/R1 (``::bolsiz::size::alpha``). A_V = C_C/(C_C + C_G) is the division of the coupling capacitor C_C (``sense_units`` of the MIM unit) by the branch device's gate capacitance (width times cgg - cgs from the table, plus ``wiring_ff``), and the branch is sized for g, then A_V found again, six times (``::bolsiz::size::branch_for``). Only cgg - cgs loads the coupling, because the pair's common source follows its two gates. The branches are built at ``alpha_share`` of that g (0.5, near the optimum of the compensation study over corners, doc/tha.rst), with an even finger count. The input side of the branch is divided further by a shunt of whole units (``::bolsiz::size::branch_shunt``) so that beta/A_V = 1/(1 + epsilon), where epsilon R1 i is the linear part of M1's Vgs drift at tt (``::bolsiz::size::drift_slope``). The buffer's linear gain is then (R2/R1) beta/A_V with the branches on or off.

The drift dVgs(i) is the Vgs difference of the pair at I_0 + i and I_0 - i with each source moved by R1 i, so the body effect of the moving source is part of it (``::bolsiz::size::drift``). Its odd cubic at half and full current swing gives k1 and k3, and the buffer's third harmonic is ``HD3 = |k3|/B^2 |alpha/(1 + alpha k1) - 1/B| A^2/4`` with B = 2 R1 + k1, which is zero when 2 alpha = 1/R1. The branch pair adds its own third order, (g d/2)(x^2/12) over the signal current, with d its drive (the cubic of the drift plus what the shunt leaves of the linear part) and x = d (gm/ID)/2. The uncompensated, compensated and quartered figures are printed at every corner. The quartered branch runs at four times the density with a quarter of the gate on its coupling.

The coupling nodes take their DC level from the input through xhigh-poly resistors, whose noise lies below the track band. Each gate carries kT/(C_C + C_G), or kT over the coupling, gate and shunt on the input side, so 2 (g R2)^2 kT (1/C_source + 1/C_input) is added to the differential buffer noise before the track gain (``::bolsiz::size::sense_noise``).

*Offset* (3 sigma, input-referred, tt). The terms are the pair, the tail currents through R1, the branch pairs (each pair's offset reaches the output as g dV, which is dV/A_V at the input), the resistors, the follower and its sinks over the buffer gain, and the output follower and its sinks over the buffer and track gains, each from the Pelgrom coefficient of its length. The buffer gain is the buffer's own, R2/R1 times the input side of the branches' coupling over A_V (0.732 at tt). Up to commit a0fc92c the step took R2/R1 (1), which put the four follower terms 27% low (doc/tha.rst, Offset and trim). When the sum exceeds the target, the output follower is widened by half, up to three times its width. The branch pair is not widened, because its drains load the buffer outputs with junction capacitance that sets the buffer's distortion (design review Z-12). The input pair is not widened, because a wider pair lowers M1's margin and raises the level that S_G must pass.

*Track switch.* S_G is the narrowest (5 um devices) whose third harmonic omega C_G b/4 stays below -64 dB at every corner, where b = (R(V_L + a) + R(V_L - a))/2 - R(V_L) from the switch table at a 1.8 V gate, and C_G is the follower's gate capacitance less its bootstrapped part, the replica's, half of the switch channel and ``gate_wiring_ff``.

*Hold sink and R_G.* R_G (``res_high_po_0p35``, 0.5 um grid) is first long enough that I_H (R2 + R_G) exceeds V_L + a + Vdsat of the sink at every corner, so the sink leaves saturation and G rests on its floor. It is then lengthened until the slew index t_s (1 - exp(-t_s/(R_G C_G))) is at most 300 ps at every corner, where t_s = C_G (V_L + a - H_trough + 0.25 V)/I_H is the time the sink takes to pull G below the cut-off. The index grows with the share of an input step that reaches G while the follower still conducts. It was fitted to the hold sizes of doc/tha.rst, where the built sampler's hold_step_mv followed 2.1 mV times its square in ns, and it is a rule of thumb, not a model. The floor in hold solves (V_L - V)/(R2 + R_G) = I_H (2V/V_ov - (V/V_ov)^2), and the share of the input that G carries is the slope of that balance.

*Steering and hold switches.* Their width keeps I R_on below 50 mV at the lowest source level, from the switch table at a 1.8 V gate.

*Bias block and trim.* Each p-channel copy carries IBIAS at gm/ID 10 (tt) with L = 4 um, in fingers of 8 um. The step checks at every corner that VDDA less the highest block diode voltage (the sink units at their density) leaves the copy at least 50 mV over its Vdsat, and stops naming the corner when it does not (205 to 248 mV of room on the committed sizes). The n-channel diode and its copy are the tail unit at four times its length and width, in fingers of the same width. The supply sum adds four times IBIAS for the bias block (its n-channel copy and three p-channel copies). The output buffer's trim copy takes the least units whose current at IBIAS into the pin, divided by the output follower's gm and by the gain from the input to H, is at least ``trim_range`` times the offset limit with ``trim_margin`` to spare, at the corner that needs the most. The gain to H is the buffer's own gain times the track gain, and the follower's gm is taken at its current with the copy's added, which raises it by about a tenth. With ``trim_range`` 3 and ``trim_margin`` 0.1 this gives 16 units and 34.8 mV at ff cold. Up to commit a0fc92c the step sized the trim at tt with the gain to H at R2/R1 times the track gain and ``trim_range`` 2, which gave 9 units and a range of 20.1 mV at ss cold on the extracted tha.

*Budgets and faults.* The SFDR estimate adds the magnitudes of the buffer's compensated third harmonic, the switch's, the follower's static and bandwidth terms and the output follower's. The buffer's share of the SFDR limit (``buffer_sfdr_share_db`` in the predicted block) is the third harmonic that the limit leaves once the other stages take theirs at the corner where they take the most, and it is the bound of the buffer bench's SFDR row. The feedthrough estimate is the share of the input on G times the largest replica residual over C_H. The same equations predict the faults: without the replica (``ff_cap_removed``), with a quartered branch (``comp_quartered``), and with S_G at a 1.2 V gate in parallel with R_G (``level_shifter_bypassed``).

Budget of the committed sizes
-----------------------------

From ``bolsiz size specs/tha.tcl`` on commit a3a7a64 (build/sizes/tha.report), and for the hold noise on commit a324d49, after the sampler's kT/C term took the whole load at H. The sizes are the same in both. The step works with the input buffer's compensation branches in their built form and the bias block in the supply sum. The supply current is the same at every corner, because the mirrors are taken as ideal. The extracted tha draws 3.33 to 3.63 mA (row ``supply_current``, doc/tha.rst), because its sinks run below their diodes' drain voltage and the hold sinks leave saturation in hold.

.. list-table:: Budget rows
   :header-rows: 1

   * - Row
     - Predicted
     - Worst corner
     - Limit
     - Margin
   * - ``hold_noise``
     - 279 uV
     - ff_hot
     - at most 250 uV
     - missed by 29 uV in the model, met by the bench (listed as a prediction miss)
   * - ``supply_current``
     - 3.68 mA
     - every corner
     - at most 4 mA
     - 0.32 mA
   * - ``offset``
     - 10.62 mV
     - tt
     - at most 10 mV
     - missed by 0.62 mV (listed)
   * - ``sfdr``
     - 53.3 dB
     - ss_cold
     - at least 48 dB
     - 5.3 dB
   * - ``feedthrough``
     - -78.4 dB
     - ff_hot
     - at most -50 dB
     - 28.4 dB

.. list-table:: Terms of the unmet rows
   :header-rows: 1

   * - Row
     - Terms
   * - hold noise at ff_hot (uV)
     - buffer 152 (the branches' coupling nodes 26 of it), follower and sink 181, output follower 147
   * - offset sigma at tt (mV)
     - pair 1.03, tails 0.87, branches 0.99, resistors 0.50, follower 2.03, its sinks 0.88, output follower 2.06, its sinks 0.57

Before the branches took their built form (commit f6fec43), the same step predicted 313 uV, 3.57 mA, 10.96 mV, 54.7 dB and -80.7 dB, with the branches sized as one pair at g = alpha. The built form needs g = 2 alpha/A_V, and it is built at half that (``alpha_share``), so the branches draw 0.34 mA against 0.32 mA before. R1 and R2 became eight strips, the tail margin rule 40 mV, and the level 0.87 V.

The step's model misses the hold noise with every count of hold and load capacitor units and any tail current within the supply target (3.6 mA at the time, 3.68 mA since the bias block entered the sum), and it is 12 to 14% above the noise bench (next section), which meets the row on the extracted tha. Three attempts (before the branches' built form) were run through layout, extraction and the sampler bench (``signoff run signoff/tha.toml --only drc,lvs,pex,spec`` on intermediate states of this step before commit f6fec43):

.. list-table:: Attempts at the hold noise
   :header-rows: 1

   * - Attempt
     - Predicted noise
     - Supply
     - Sampler after extraction
   * - C_H of 2 pF (8 units), 56 um follower, quiet sampler sink
     - 249 uV
     - 3.81 mA
     - ``hold_step_mv`` 3.7 mV at ff hot, against 0.8 mV
   * - C_H of 1 pF, quiet sampler sink (gm/ID 6)
     - 284 uV
     - 4.0 mA
     - ``hold_step_mv`` 0.89 mV at ff hot
   * - C_H of 1 pF, the tails' unit in the sampler (committed)
     - 313 uV
     - 3.57 mA
     - every sampler row that was met stays met

The sinks' noise factor of about 2 in the kit's models is what the plan's budget left out, and a quieter sampler sink, or a larger C_H with its larger follower, loses the follower's cut-off when the input steps at the start of hold. The offset is missed by 10% because the native followers' mismatch is 2.5 to 3.3 times the plan's per-area value.

Noise against the bench
-----------------------

The noise bench (doc/tha.rst, Hold noise) measures 244.5 uV at ff hot and 238.9 uV at ss hot on the extracted tha (``signoff sim signoff/tha.toml noise`` on commit 4212c72), against the step's 297 and 290 uV at the time. The step's terms were set beside the bench's by splitting the bench's two ``.noise`` runs into each device's integrated contribution (``python3 benches/study/noise_split.py RUN OUT`` on a run folder of the bench at each corner, commit 54cb8e1). The table gives each term at the output, the sampled ones through the measured hold gain (0.817 at ss hot, 0.808 at ff hot).

.. list-table:: Hold noise by term (uV at the output, differential)
   :header-rows: 1

   * - Term
     - Step, ss_hot
     - Schematic, ss_hot
     - Extracted, ss_hot
     - Step, ff_hot
     - Schematic, ff_hot
     - Extracted, ff_hot
   * - input buffer and branches
     - 177
     - 156
     - 136
     - 152
     - 136
     - 118
   * - sampler follower and track sink
     - 166
     - 167
     - 152
     - 181
     - 184
     - 165
   * - output follower and sink
     - 136
     - 133
     - 123
     - 147
     - 147
     - 135
   * - total
     - 278
     - 265
     - 239
     - 279
     - 273
     - 245

Two causes stood out. The step took kT over C_H alone for the sampler's follower and sink, while the noise is shared over the whole load at H, so that term read 14% high (208 uV at ff hot). The step now takes the whole load, and that term agrees with the schematic within 2%. The buffer term, a single pole at the follower's bandwidth, stays 12 to 13% above the schematic, because the buffer output's own pole narrows the band further. The extracted tha lies 10 to 13% below the schematic in every term, because the layout adds capacitance at H (134 fF of wiring on each hold node), at the buffer outputs (185 fF on each) and at the outputs (157 fF on each, which the step's loads leave out). The step now predicts 279 uV at ff hot, 14% above the bench. Because the bench meets the row and the step's model misses it, the row stands in signoff/pending as ``bolsiz:prediction:hold_noise``, which lets the step write its sizes. The output wiring would change the search's choice of load units by a fraction of a microvolt (278.3 against 277.9 uV), so it was left out of this change and stays with the step's wiring estimates for the next sizing work.

Comparisons
-----------

.. list-table:: Each figure against a second computation
   :header-rows: 1

   * - Figure
     - Second computation
     - Agreement
     - Where
   * - gm/ID, ID/W, gm/gds at one table point (``nfet_01v8_lvt``, L = 0.5 um, Vsb = 0.3 V, tt)
     - the device alone in its own deck
     - by gm/ID: ID/W -0.17%, gm/gds -0.06%; by Vgs at 0.653 V: -0.02%, +2.5%, -0.4%; by Vgs at 0.537 V, in weak inversion: ID/W +6.8%, a listed miss (compare-1.3)
     - tests/tables_compare.test, run of commit 8382731
   * - Pelgrom coefficient
     - 40 pairs of 40 um x 0.5 um, seed 7
     - ``nfet_01v8_lvt`` -24.3%, ``pfet_01v8_lvt`` -3.0%, ``nfet_03v3_nvt`` +6.9%, ``nfet_01v8`` +19.9%
     - tests/tables_compare.test, run of commit 8382731
   * - kT/C term
     - sqrt(2kT/C) by hand, 1 pF
     - 91.0 uV at 27 degrees C, 104.8 uV at 125 degrees C, within 0.5%
     - tests/size.test (size-5)
   * - alpha at the built point
     - 1/(2 R1) by hand from the tt resistor table at the committed length
     - within 0.1%
     - tests/size.test (size-10.3)
   * - third harmonic of a transfer
     - c3 a^2/(4 c1) of a known cubic
     - within 1e-6
     - tests/size.test (size-3)
   * - coupling gain A_V
     - C_C/(C_C + C_G) by hand from the MIM unit and the table's cgg
     - within 1e-9
     - tests/size.test (size-12.1)
   * - linear drift epsilon
     - 1/(gm R1) plus the body slope of Vgs, by hand from two table points
     - within 10%
     - tests/size.test (size-12.4)
   * - kT/C of the coupling nodes
     - 2 (g R2)^2 kT (1/C_source + 1/C_input) by hand
     - within 1e-6
     - tests/size.test (size-12.6)

.. list-table:: Predictions against the extracted sampler (sign-off run of commit f6fec43, sampler bench)
   :header-rows: 1

   * - Figure
     - Predicted (tt, ss_cold, ss_hot, ff_cold, ff_hot)
     - Measured
   * - ``track_bw_ghz``
     - 0.333, 0.348, 0.244, 0.443, 0.313
     - 0.325, 0.342, 0.236, 0.438, 0.302
   * - ``track_gain``
     - 0.787, 0.801, 0.751, 0.810, 0.769
     - 0.775, 0.789, 0.733, 0.800, 0.753
   * - ``feedthrough_db``
     - -84.9, -88.9, -85.9, -83.5, -80.7
     - -79.8, -83.1, -80.2, -79.0, -76.2
   * - ``buffer_step_mv``
     - 10.8, 10.7, 10.1, 11.3, 10.7
     - 11.9, 12.4, 12.0, 11.7, 11.3
   * - ``hold_gate_v``
     - 0.020, 0.014, 0.020, 0.020, 0.028
     - 0.029, 0.023, 0.031, 0.028, 0.037

The bandwidth and gain agree within 4% once the H wiring estimate is taken from the extracted layout. The G floor reads 30 to 60% low, so the share of the input on G and the feedthrough estimate are optimistic by 3 to 6 dB.

Moved specifications
--------------------

Three specifications under tests/cases/sizing are run by tests/size.test against their expected outcome files. Each names specs/tha.tcl as its ``base`` and gives only what it moves: a file with a base takes the base's entries, replaces the top-level entries it gives, and within ``converter``, ``input``, ``supplies`` and ``design`` replaces single entries.

.. list-table:: Moved specifications
   :header-rows: 1

   * - Case
     - Change
     - Outcome
   * - noise200.tcl
     - hold noise limit 200 uV, no open rows
     - stops: row ``hold_noise`` binds, predicted 304 uV; nothing written
   * - rate250.tcl
     - 250 MS/s
     - stops: row ``sfdr`` binds, a 60 um track switch leaves -63.7 dB at ss cold with the buffer at 0.86 V
   * - noise330.tcl
     - hold noise 330 uV and offset 12 mV, no open rows
     - stops: row ``offset`` binds, predicted 13.6 mV, once the followers' terms are referred through the buffer's own gain (the noise alone reaches its design target of 277 uV with 82 tail units)

Limits of the models
--------------------

* The supply current takes ideal mirrors and the hold sink at its full current over the hold phase.
* The G floor takes a square-law sink in triode and reads low (above).
* The hold slew index is a rule fitted to six hold sizes of one sampler.
* The buffer's third harmonic holds the curvature of the pair's Vgs and the branch pair's own third order. It leaves out the drain side of M1 and the nonlinear capacitance at the sources, which set the buffer's figure at 96.875 MHz (doc/tha.rst, Compensation study).
* The coupling nodes' noise is taken as sampled whole, and their corner frequency is not modelled.
* Resistor mismatch is an allowance, not a table.
* The SFDR estimate leaves out slewing and the memory term, which the slew share guards instead.

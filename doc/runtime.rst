Run times
=========

CI must finish within 60 minutes on a machine that may have two cores. The budget is kept in CPU seconds (user and system), because the wall time of the same commit moves with the load of the shared host: .ci/run of commit a0fc92c took 29, 43 and 53 minutes on two cores in three earlier hours, and 16.8 minutes in the hour of the runs below. .ci/run records each stage's CPU and wall time and ends with the table of bin/ci_times.py (Stage times of .ci/run, below), so every CI log carries the figures of this section.

CPU budget
----------

The tables below come from .ci/run on fresh clones with an empty HOME, each pinned to two cores of an 8-core machine, all three in the same hour: commit 620ed1e (cores 0 and 1), commit 5e8d121, the commit before the changes of Cheaper benches, run with the .ci/run, stage function and table script of 620ed1e (cores 4 and 5), and commit a0fc92c, which has neither the ``noise`` nor the ``offset`` and ``offset_trim`` benches, as committed (cores 2 and 3). The whole runs took 2182.4, 2519.6 and 1684.4 CPU seconds, and 20 min 31 s, 24 min 32 s and 16 min 49 s. The figures of a0fc92c come from ``/usr/bin/time``, because its .ci/run records no stages. A bench's span is the wall time of its ngspice run, which equals its CPU time while every run has a core of its own. The spans of commit 620ed1e add up to 1.05 times the CPU time of its ``signoff`` stage, so a few runs waited for a core.

.. list-table:: CPU seconds of each stage, commit 5e8d121 and commit 620ed1e (CI runs in the same hour, two cores each)
   :header-rows: 1

   * - Stage
     - 5e8d121
     - 620ed1e
     - wall s, 620ed1e
   * - ``packages``
     - 1.8
     - 2.1
     - 2.1
   * - ``tables``
     - 32.0
     - 30.6
     - 17.3
   * - ``tests``
     - 86.0
     - 92.0
     - 80.9
   * - ``sizes``
     - 2.2
     - 2.3
     - 2.3
   * - ``netlists``
     - 0.1
     - 0.2
     - 0.2
   * - ``layouts``
     - 3.0
     - 3.3
     - 3.3
   * - ``guard``
     - 5.3
     - 5.4
     - 5.4
   * - ``signoff``
     - 2389.1
     - 2046.4
     - 1119.3
   * - whole run
     - 2519.6
     - 2182.4
     - 1230.9

.. list-table:: Wall seconds of each sign-off check (report.json)
   :header-rows: 1

   * - Check
     - 5e8d121
     - 620ed1e
   * - ``drc``
     - 13.9
     - 13.8
   * - ``lvs``
     - 15.7
     - 9.6
   * - ``pex``
     - 15.5
     - 9.6
   * - ``spec``
     - 1039.1
     - 895.8
   * - ``faults``
     - 304.7
     - 223.2

.. list-table:: Run span of each bench at each corner, commit 620ed1e, with the sum over corners of commit 5e8d121 (s)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - 5e8d121, all corners
   * - ``bias``
     - 1.2
     - 1.3
     - 1.2
     - 1.3
     - 1.3
     - 6.3
   * - ``feedthrough``
     - 4.2
     - 3.8
     - 4.0
     - 3.9
     - 4.1
     - 26.3
   * - ``inbuf``
     - 37.8
     - 38.0
     - 37.7
     - 37.6
     - 37.3
     - 296.3
   * - ``noise``
     - 18.3
     - 18.2
     - 17.1
     - 18.1
     - 17.6
     - 115.5
   * - ``offset``, 40 samples at tt
     - 516.1
     - 
     - 
     - 
     - 
     - 608.1
   * - ``offset_trim``
     - 13.6
     - 14.1
     - 13.2
     - 14.8
     - 13.1
     - 82.2
   * - ``sampler``
     - 5.6
     - 5.6
     - 5.5
     - 5.6
     - 5.5
     - 28.0
   * - ``sfdr``
     - 169.5
     - 168.9
     - 150.1
     - 160.1
     - 150.8
     - 781.5
   * - ``supply``
     - 6.8
     - 6.9
     - 6.6
     - 6.9
     - 7.0
     - 46.7

.. list-table:: Faults: build, sum of the re-run spans and whole span (s)
   :header-rows: 1

   * - Fault
     - build
     - runs
     - whole
     - runs, 5e8d121
     - whole, 5e8d121
   * - ``ff_cap_removed_tha``
     - 1.7
     - 35.3
     - 24.3
     - 35.5
     - 30.1
   * - ``ff_cap_removed``
     - 1.8
     - 42.6
     - 29.7
     - 48.2
     - 29.8
   * - ``track_sink_halved``
     - 4.8
     - 29.8
     - 27.3
     - 29.8
     - 27.6
   * - ``follower_narrowed``
     - 4.8
     - 36.7
     - 32.6
     - 31.0
     - 32.8
   * - ``guard_ring_deleted``
     - 1.7
     - 0.0
     - 5.4
     - 0.0
     - 5.4
   * - ``comp_quartered``
     - 4.9
     - 244.4
     - 159.5
     - 279.7
     - 240.5

Forecast
--------

The blocks still to come are forecast in CPU seconds at the host speed of the runs above (commit 620ed1e, 2182 CPU seconds), from two measured rates. .ci/forecast.txt holds the figures of the table below, and the table of .ci/run prints them under the run's own total, with the minutes that the sum takes at the run's CPU over wall time. tests/ci_times.test holds the file equal to this table. A clock period of the extracted ``tha`` costs about 1.1 s at ``reltol`` 1e-5 (a transient of the ``sfdr`` bench, 72 periods in 75 to 79 s at tt with 806 transistors, Cheaper benches below), so about 1.4 ms a transistor a period. A clocked transient with noise sources on the ``tha`` schematic (109 devices) took 648 s for 805 periods with a draw every 10 ps, 0.80 s a period, and 510 s for 105 periods with a draw every 5 ps, 4.9 s a period, because each draw is a breakpoint (``make study-trnoise`` on commit be1dc77, doc/tha.rst, Transient noise check). The clock driver is taken as 300 extracted transistors: 32 unit cells of the interpolator with dummies, the non-overlap generator, three level shifters and three gate drivers drawn in fingers.

.. list-table:: Forecast, CPU seconds on top of the run above
   :header-rows: 1

   * - Item
     - CPU s
     - Basis
   * - ``clkdrv`` benches: ``trim``, ``edges`` and supply currents, five corners, with DRC, LVS and extraction
     - 350
     - ``trim`` takes 32 codes of 2 periods after 4 (68 periods), ``edges`` and the currents 12 periods. At 300 transistors and half the step of the ``tha`` benches for sub-picosecond delays, 0.8 s a period, so 55 s and 10 s a corner
   * - ``jitter`` with its static cases (``trnoise_match``), five corners
     - 1100 to 4900
     - 68 periods with noise sources, whose draws are breakpoints. At the rates of the transient noise study scaled from 109 to 300 devices, 2.2 s a period with NT = 10 ps and 13.4 s with NT = 5 ps. With the run without sources (the floor, 28 s) and eight static stages (40 s), 220 to 980 s a corner
   * - ``clkdrv`` inside ``tha``: every ``tha`` bench on a cell with 300 more transistors
     - 570
     - the ``tha`` benches of the run above (``sfdr``, ``offset``, ``noise``, ``offset_trim``, ``supply``, ``feedthrough``, 1528 s) grow by 300/806, 37%
   * - fault ``level_shifter_bypassed``
     - 1120
     - the ``sfdr`` bench at five corners on the larger cell (800 s times 1.37), and a build and extraction of 20 s; design review DR-2 names ``spec:sfdr`` as its row
   * - ``model`` bench
     - 170
     - the extracted ``tha`` with the clock driver in a clocked transient of about 20 periods at each corner beside the compiled model, 30 s a corner
   * - phase 2: ``fold`` and ``tha2x``
     - 2300
     - ``tha2x`` doubles the channel: an interleaved SFDR bench of two channels at two common modes costs about one ``sfdr`` bench (800 s), its trim benches about 300 s and an SFDR fault 800 s; ``fold`` about one ``inbuf`` bench with its fault, 400 s
   * - whole .ci/run with every item above
     - 7800 to 11600
     - 2182 CPU seconds of the run of commit 620ed1e plus the items

Plan
----

On two cores the run of commit 620ed1e used 1.77 CPU seconds a second of wall time, so 60 minutes hold about 6400 CPU seconds at the host speed of that hour. Commit a0fc92c took 1.7 to 3.2 times as long in the three earlier hours as in this one, and in such an hour 60 minutes hold 2000 to 3700 CPU seconds of this hour's speed. In the slowest hour seen, the run of commit 620ed1e itself would take about 66 minutes.

The items of the clock driver (the first five rows) bring the run to 5500 to 9300 CPU seconds, 52 to 87 minutes on two cores at this hour's speed. The ``jitter`` bench sets the spread, because its cost depends on NT, which sets how many steps the noise draws force, and no run of this project has measured it on the clock driver yet. The plan for these items:

* The ``jitter`` bench is timed at one corner, with its steps counted by ``rusage``, before it enters CI, and its row here is replaced by that figure.
* It takes the largest NT that meets ``trnoise_match``, and counts the 64 edges of the row, not more.
* Every new bench runs with KLU wherever its figures stay within 1% or 0.1 dB of Sparse, settles for the fewest periods that its own settling check allows, and shows its time per corner in the CI table from its first commit.
* The fault ``level_shifter_bypassed`` runs the ``sfdr`` bench, as design review DR-2 requires, so it costs one whole SFDR check. No other fault names an SFDR row.

At the low end of the ``jitter`` row the clock driver fits within 60 minutes at this hour's speed. At the high end, and with phase 2 (7800 to 11600 CPU seconds, 73 to 109 minutes), the forecast cannot be kept within 60 minutes without moving a figure. A larger NT than ``trnoise_match`` allows moves the jitter figure. The ``sfdr`` bench, the fault ``level_shifter_bypassed`` and the SFDR fault of phase 2 would take about 3000 CPU seconds, 26 to 38% of the run, and every change found that makes that bench cheaper moves its figures by more than 0.1 dB (Cheaper benches). KLU saves 13 to 19% of it and moves the SFDR at 0.95 V by up to 0.33 dB, trapezoidal integration saves 16% with up to 0.89 dB, and ``reltol`` 1e-4 about 40% with up to 0.7 dB (commit 657c268, Earlier runs). KLU and trapezoidal integration together, if their savings add, would take about 900 CPU seconds off the forecast, not enough for the high end.

The target of issue 14, at most 0.85 of the CPU seconds of commit a0fc92c in the same hour, is not met. Commit 620ed1e took 2182.4 CPU seconds against 1684.4, a ratio of 1.30, down from 1.50 for commit 5e8d121. The benches that a0fc92c lacks (``offset``, ``noise`` and ``offset_trim``) take 674 s of run spans in the run of 620ed1e after the changes below, while the target leaves 253 CPU seconds below a0fc92c. It would need the benches that both commits share to take half their time, and the largest of them, the ``sfdr`` bench (799 s), has no change that keeps its figures.

Cheaper benches
---------------

Each bench was timed alone on one pinned core, from the run folders of the CI run of commit 5e8d121 (the extracted ``tha`` and its blocks), with ``/usr/bin/time`` around ngspice. A change is kept only where every figure that the bench prints, in its ngspice log and its post step, moves by less than 0.1 dB (figures in dB) or 1% (other units) at every corner. The residues of the benches' own settling checks (``drift_mv``) are bounds, not figures, and are compared with their bounds. The last column below compares every printed figure of the CI runs of commits 5e8d121 and 620ed1e (CPU budget, above) at every corner, and the ``offset`` bench over its 40 samples. The ``sampler``, ``bias`` and ``sfdr`` benches print the same figures in both runs, and the run of 5e8d121 gives the same figures as the earlier CI run of that commit.

.. list-table:: Changes kept (CPU seconds a run, tt, one core)
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
     - Largest move of a figure, any corner
   * - ``inbuf``
     - KLU, 24 periods of settling and a 96-period record (40 and 128 before)
     - 61.6
     - 38.4
     - 0.049 dB (``sfdr_on_950_db`` at tt, 66.603 to 66.554 dB), 0.0017% (``gain`` at ss_cold)
   * - ``offset``
     - KLU
     - 22.2 (15.2 a sample in CI)
     - 15.4 (12.9 a sample in CI)
     - 0.53% (``inbuf_mv`` of sample 4, -0.1214 to -0.1207 mV); the row's mean plus and minus three sigma 18.248 and -19.299 mV before, 18.247 and -19.299 mV after; ``drift_mv`` at most 0.0013 mV against its bound of 0.002 mV (0.0012 mV before)
   * - ``noise``
     - KLU in the two transients (ngspice runs ``.noise`` with Sparse only)
     - 24.5
     - 19.7
     - 0.51% (``gate_term_uv`` and ``gate_transfer`` at tt), 0.0005% (``hold_noise_uv``)
   * - ``offset_trim``
     - KLU
     - 18.1
     - 15.0
     - 0.013% (``stepped_before`` at ss_hot), 0.006% (``range_mv`` at ff_hot); ``drift_mv`` up to 0.0062 mV against its bound of 0.01 mV (0.0014 mV before)
   * - ``supply``
     - KLU
     - 9.1
     - 7.1
     - 0.0004% (``idda_ma``)
   * - ``feedthrough``
     - KLU
     - 5.0
     - 4.4
     - none at the printed digits

KLU (``.options klu``) and Sparse 1.3, which ngspice 45 takes unless told, are both direct solvers, and they differ only in rounding. Where a bench's figure is a small difference of large values, that rounding is enough to move it. The ``sfdr`` bench's SFDR at 0.95 V lies 68 to 74 dB below a tone of about 100 mV, so its largest spur is 20 to 40 uV, and a move of 0.33 dB there is a change of about 1.5 uV in the samples. Any change of the time steps or of the rounding moves it by tenths of a dB.

.. list-table:: Changes studied and not kept (CPU seconds a run, one core)
   :header-rows: 1

   * - Bench
     - Change
     - Time
     - Figures, before and after
   * - ``sfdr``
     - KLU
     - tt 171.6 to 149.1, ss_hot 163.3 to 131.7
     - ``sfdr_950_db`` -0.33 (tt), -0.04, +0.23 (ss_hot), -0.02, -0.04 dB; ``sfdr_1050_db`` -0.13 (tt), -0.03, -0.03, -0.02, +0.02 dB (tt, ss_cold, ss_hot, ff_cold, ff_hot)
   * - ``sfdr``
     - trapezoidal integration
     - tt 144.9, ss_hot 136.0
     - ``sfdr_950_db`` -0.45 (tt), +0.89 (ss_hot); ``sfdr_1050_db`` -0.07, +0.04 dB
   * - ``sfdr``
     - 4 settling periods instead of 8
     - tt 170.8, ss_hot 151.8
     - ``sfdr_950_db`` +0.12, +0.46; ``sfdr_1050_db`` +0.02, +0.13 dB
   * - ``sfdr``
     - largest step 200 ps instead of 100 ps
     - tt 173.9
     - ``sfdr_950_db`` +6.33, ``sfdr_1050_db`` +1.88 dB
   * - ``sfdr``
     - ``vntol`` 1e-6 and ``abstol`` 1e-12
     - tt 164.2
     - ``sfdr_950_db`` -0.22, ``sfdr_1050_db`` -0.01 dB
   * - ``sfdr``
     - both common modes in one transient, two copies of the cell
     - tt 272.7 against 154 for the two transients as built
     - ``sfdr_950_db`` -0.06, ``sfdr_1050_db`` -0.002 dB
   * - ``sfdr``
     - settling runs with KLU, and the track reference from the operating point
     - 12.0 to 9.2 for the four settling runs (tt)
     - ``settle_mv`` at ff_cold 0.0012 to 0.00096 mV (-20%), at the other corners within 0.9%
   * - ``inbuf``
     - KLU, 8 periods of settling and a 96-period record
     - 34.8
     - built cell within 0.04 dB at every corner, but the runs of the fault ``comp_quartered`` at tt and ss_hot failed the window check (80.2 to 79.83 dB over the record at tt)
   * - ``inbuf``
     - largest step 400 ps
     - 39.8
     - ``sfdr_on_1050_db`` -0.44 dB at tt
   * - ``inbuf``
     - trapezoidal integration
     - 60.5
     - ``sfdr_on_1050_db`` +0.13 dB at tt
   * - ``offset``
     - KLU, 5 periods and a 100 ps step
     - 10.5
     - sample 18 failed its settling check (0.00218 mV against 0.002 mV), ``sampler_mv`` of sample 5 -0.0435 to -0.0424 mV (2.4%)
   * - ``offset``
     - KLU, operating point in track, 5 periods at zero input and 2 at 0.1 V
     - 7.5 to 8.0
     - 10 of the 40 samples failed their settling check (0.0020 to 0.0032 mV against 0.002 mV); from an operating point in track the offset creeps by about 0.001 mV a period for longer than from one in hold
   * - ``offset``
     - KLU, 6 periods at zero input and 2 at 0.1 V
     - 355 s for the 40 samples against 516 s in CI with 6 and 6
     - ``offset_mv`` within 0.11% and the row's figures within 0.005%, but ``outbuf_mv`` of sample 16 0.1073 to 0.1037 mV (3.4%) and ``sampler_mv`` of sample 5 2.1%, because the gains to H and to the output after two periods differ from those after six by up to 0.07%
   * - ``sampler``
     - KLU
     - 6.0 to 5.5
     - ``hold_step_mv`` at tt 0.0779 to 0.0741 mV (-4.9%)
   * - ``bias``
     - KLU
     - 1.32 to 1.31
     - none; no time saved

The ``sfdr`` runs of a change were compared with the bench as built and with a reference at ``reltol`` 1e-6 and a 50 ps step (306 s at tt), which reads 67.52 and 59.11 dB at tt against 67.94 and 59.25 dB as built. KLU (67.61, 59.12 dB) and trapezoidal integration (67.49, 59.17 dB) lie nearer that reference than the bench as built does, so the bench's SFDR at 0.95 V carries about 0.4 dB of numerical error at tt. They are still not kept, because they move the figures by more than 0.1 dB. Changes that move a figure toward passing are the 200 ps step (SFDR up to 6.3 dB higher, because a coarse step misses part of the held output's settling), trapezoidal integration and KLU at ss_hot (+0.89 and +0.23 dB at 0.95 V), 4 settling periods (up to +0.46 dB) and KLU in the ``sampler`` bench (``hold_step_mv`` 4.9% lower). At tt a transient of the ``sfdr`` bench takes 75 to 79 s, with 17,533 accepted and 3,564 rejected time points, 69,045 Newton iterations, and 72% of the time in evaluating the devices (``rusage`` in the deck). The extracted ``tha`` holds 806 transistors, every finger on its own, so a clock period costs about 1.1 s at ``reltol`` 1e-5.

Each fault builds for 2 to 6 s (``make sizes netlist layout``, or ``make netlist layout``) in a copy of the project, and ``signoff`` then extracts the cells again and runs only the bench of the named row, at the five corners. The build is a small part, and a fault costs what its bench costs. ``comp_quartered`` runs the ``inbuf`` bench, so the change to that bench cuts the fault by the same share.

Stage times of .ci/run
----------------------

.ci/run runs each stage below on its own and appends a line to build/ci/stages.txt for it: the stage's name, then its user, system and wall seconds. The CPU time is the children's line of the shell's ``times``, read before and after the stage, so it covers every process of the stage. The flow stages write their output to build/make.log as ``make`` did before.

.. list-table:: CI stages
   :header-rows: 1

   * - Stage
     - Command
   * - ``packages``
     - ``apt-get`` and ``pip``
   * - ``tables``
     - ``make tables``
   * - ``tests``
     - ``make test``
   * - ``sizes``
     - ``make sizes``
   * - ``netlists``
     - ``make netlist``
   * - ``layouts``
     - ``make layout``
   * - ``guard``
     - ``make check-guard``
   * - ``signoff``
     - ``make signoff``

Once the sign-off has run, bin/ci_times.py prints a table of the stages with their CPU and wall seconds and each stage's share of the CPU time. The table also gives the time of each sign-off check from report.json, the span of each bench's ngspice run and post step at each corner, and the build, the re-run benches and the whole span of each fault. A span runs from the modification time of the step's ``.log.cmd`` file, written as the step starts, to that of its ``.log`` file. The samples of the ``offset`` bench are given as one row with their count, sum and range. A run that did not end, a negative span, a bench folder without a corner folder, a missing file or check and a garbled stage line stop the table with an error, and CI fails.

Each ngspice run uses one thread, so a run's span equals its CPU time only while every run has a core of its own. The table divides the sum of the run spans by the CPU time of the ``signoff`` stage, and a ratio above 1 means that runs waited for a core. Post steps are left out of the ratio, because the post spans of the faults' re-runs read 0.1 to 50 s against 0.1 to 0.2 s in the ``spec`` check (CI run of commit 5e8d121).

The table ends with the rows of .ci/forecast.txt (Forecast, above) and their sum with the run's own CPU time, in CPU seconds and in minutes at the run's CPU over wall time. A missing or garbled forecast file stops the table like the other inputs. ``python3 bin/ci_times.py --build DIR`` prints the table of another build folder, ``--stages FILE`` takes the stage records from another file, and ``--forecast FILE`` another forecast.

Threads of the sign-off runs
----------------------------

The ngspice of the sign-off is built with OpenMP, and it evaluates the BSIM4 devices on more than one thread unless ``num_threads`` is set (two threads on the two cores used below). ``signoff`` gives each run a .spiceinit of its own that sets ``num_threads=1``, and every deck sets it again in its control script (benches/sampler.sp and benches/bias.sp since the runs below). ``signoff`` also sets ``OMP_NUM_THREADS=1``, which alone does not hold ngspice to one thread.

Each bench was run at tt by ``taskset -c 0,1 signoff sim signoff/tha.toml BENCH --corner tt`` on commit 31a4aef, after ``make sizes netlist layout``, one bench after another. Every 0.5 s the ngspice process was read for the ``Threads`` field of its status in /proc and for its user and system time since it started. ``signoff sim`` takes no single mismatch sample, so ``offset`` ran with ``--samples 2``, and its two samples ran as two ngspice processes at once.

.. list-table:: ngspice threads and CPU time at tt, commit 31a4aef (CPU and wall time up to the last reading)
   :header-rows: 1

   * - Bench
     - Readings
     - Most threads
     - CPU time (s)
     - Wall time (s)
     - CPU over wall
   * - ``sampler``
     - 12
     - 1
     - 5.6
     - 5.6
     - 0.99
   * - ``inbuf``
     - 119
     - 1
     - 59.6
     - 59.7
     - 1.00
   * - ``bias``
     - 2
     - 1
     - 0.8
     - 0.8
     - 0.99
   * - ``feedthrough``
     - 10
     - 1
     - 5.0
     - 5.0
     - 0.99
   * - ``supply``
     - 18
     - 1
     - 8.9
     - 9.0
     - 0.99
   * - ``offset_trim``
     - 33
     - 1
     - 16.5
     - 16.6
     - 0.99
   * - ``sfdr``
     - 338
     - 1
     - 162.2
     - 169.8
     - 0.96
   * - ``noise``
     - 43
     - 1
     - 21.5
     - 21.5
     - 1.00
   * - ``offset``, sample 1
     - 30
     - 1
     - 15.0
     - 15.1
     - 0.99
   * - ``offset``, sample 2
     - 33
     - 1
     - 16.6
     - 16.6
     - 1.00

Every run held one thread at every reading, and none used more CPU time than wall time. As a check of the reading, the run deck of the ``sampler`` bench was run by ngspice alone on the same two cores. Without the .spiceinit it showed two threads and 1.76 to 1.77 times as much CPU time as wall time, with or without ``OMP_NUM_THREADS=1``. With the .spiceinit and without the variable it showed one thread.

Earlier runs
------------

CI must finish within 60 minutes on a machine that may have two cores. With the whole track-and-hold (bias block, input buffer, sampler, output buffer and the top cell ``tha``), .ci/run took 1758 s (29 min 18 s) on commit f504e39, in a fresh clone with an empty HOME, pinned to two cores (``taskset -c 0,1``) on an 8-core machine shared with other work. Each ngspice run uses one thread.

.. list-table:: Sign-off checks on commit f504e39, two cores
   :header-rows: 1

   * - Check
     - Time (s)
     - Holds
   * - ``drc``, ``lvs``, ``pex``
     - 16, 15, 15
     - five cells, ``tha`` among them
   * - ``spec``
     - 1045
     - the benches below at five corners, two at a time
   * - ``faults``
     - 557
     - six faults, of which ``comp_quartered`` (435 s) rebuilds the sizes and layouts and runs the buffer bench again
   * - the rest of .ci/run
     - about 110
     - packages, device tables, ``make test`` (579 tests), sizes, netlists, layouts and ``make check-guard``

.. list-table:: Bench time per corner on commit f504e39 (s, one thread, extracted cells, from the CI run's folders)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``sfdr`` (two runs of 72 periods, four settling runs)
     - 268
     - 264
     - 248
     - 267
     - 256
   * - ``inbuf``
     - 107
     - 106
     - 106
     - 112
     - 108
   * - ``supply``
     - 16
     - 19
     - 17
     - 16
     - 15
   * - ``feedthrough``
     - 10
     - 9
     - 9
     - 9
     - 9
   * - ``sampler``
     - 10
     - 10
     - 10
     - 10
     - 11
   * - ``bias``
     - 2
     - 2
     - 3
     - 2
     - 2

The ``sfdr`` bench takes two thirds of the spec check. It runs at ``reltol`` 1e-5. At 1e-4 it took 174 s at tt instead of 294 s (pinned to one core) and read 0.35 dB and 0.55 dB higher at tt and ss hot (commit 657c268). The ``supply`` and ``feedthrough`` decks first ran with a step of at most 10 ps and took 65 s and 47 s at tt. At 100 ps and 50 ps they take a third of that, and their figures moved by at most 0.03% and 0.02 dB at tt and ss hot. The fault ``ff_cap_removed_tha`` rebuilds the netlists and layouts and runs the feedthrough bench again, 62 s. ``make check-guard`` on the four listed cells takes about 16 s, of which the top cell takes 8 s. The top generator takes about 4 s.

Extracting ``tha`` with wiring resistance (``parasitics = "rc"``) gives a netlist of about 74,000 resistors. The ``feedthrough`` bench on it had not finished after 30 minutes at tt, against 10 s with capacitance alone, so the sign-off extracts ``tha`` with capacitance alone and ``make study-wiring`` compares the two by an ``.ac`` run (doc/tha.rst, Wiring resistance).

The next run, .ci/run on commit c9a0a6c with the same pinning an hour later, took 2556 s (42 min 36 s): ``spec`` 1500 s, ``faults`` 858 s, and the ``sfdr`` bench 330 to 410 s a corner, with the same figures to every printed digit. The machine is shared, and the same benches ran 1.3 to 1.5 times slower. The limit of 60 minutes leaves about 40% over the slower run.

With the input buffer alone, .ci/run took 1299 s on commit fd5cc7b with the same pinning, of which ``spec`` took 487 s and ``faults`` 678 s.

The times below were measured earlier, on commit 64e8aaa in a fresh clone with an empty HOME, with every command pinned to two cores (``taskset -c 0,1``) on an 8-core machine with nothing else running. Each ngspice run uses one thread.

.. list-table:: CI stages on two cores
   :header-rows: 1

   * - Stage
     - Command
     - Time (s)
   * - Tests
     - ``make test``
     - 14.4
   * - Netlist
     - ``make netlist``
     - 0.1
   * - Layout
     - ``make layout``
     - 1.5
   * - Sign-off, whole
     - ``signoff run signoff/tha.toml``
     - 108.1
   * - of which drc
     - check ``drc``
     - 9.6
   * - of which lvs
     - check ``lvs``
     - 2.4
   * - of which pex
     - check ``pex``
     - 2.2
   * - of which the sampler bench, five corners
     - check ``spec``
     - 53.5
   * - of which the fault ``ff_cap_removed`` (patch, build, drc, lvs, pex and the bench again)
     - check ``faults``
     - 53.5

The whole of .ci/run, with the package installation, took 2 min 43 s on commit ae7caea and 2 min 21 s on commit 24beea6, with the same pinning.

.. list-table:: Sampler bench at each corner on two cores (``signoff sim signoff/tha.toml sampler --corner NAME``, extraction included)
   :header-rows: 1

   * - Corner
     - Time (s)
   * - tt
     - 17.8
   * - ss_cold
     - 25.1
   * - ss_hot
     - 20.0
   * - ff_cold
     - 20.4
   * - ff_hot
     - 23.7

``make study`` is not part of CI. On eight cores its decks took 2 min 19 s together on commit 64e8aaa, when the SFDR deck still ran the schematic. The SFDR deck on the extracted cell (commit 24beea6) takes 9 min 18 s on its own, the five corners one after another.

Noise, offset and trim benches
------------------------------

The ``noise`` bench (two clocked transients of four periods, two ``.ac`` points and two ``.noise`` sweeps of 161 points) takes 27 to 32 s a corner, the ``offset_trim`` bench (two clocked transients of six periods and three operating points) 19 to 22 s a corner, and one sample of the ``offset`` bench (two clocked transients of six periods) 17 to 25 s, so the 40 samples take 807 s. These are the times of the runs of the sign-off of ``make`` on a fresh clone of commit fc1513a, each ngspice run on one thread, with the sign-off pinned to four cores (``taskset -c 4-7``) of an 8-core machine that two other jobs shared. The whole ``make`` took 3233 s of user time there, against 2386 s for commit a324d49, which had the noise bench but neither the offset nor the trim bench. On two cores the three benches add about 15 minutes of CPU time, about 8 minutes of wall time.

.ci/run on a fresh clone of commit 5c3590d with an empty HOME, pinned to two cores (``taskset -c 0,1``) of the same shared machine, took 1759 s (29 min 19 s) and 3052 s of CPU time (user and system): the ``spec`` check 1251 s and the ``faults`` check 376 s, with every figure equal to the run of commit fc1513a above. The ``offset`` samples are the largest new item, about a quarter of the ``spec`` check on two cores.

Tables and sizing
-----------------

Since commit f6fec43, ``make test`` builds the device tables first and ``make`` writes the sizes before the netlists. The times below come from ``.ci/run`` on a fresh clone of commit f6fec43 with an empty HOME, pinned to two cores (``taskset -c 0,1``) on an 8-core machine, and from the same clone afterwards for the stages that the CI log does not time.

.. list-table:: CI stages on two cores, commit f6fec43
   :header-rows: 1

   * - Stage
     - Command
     - Time (s)
   * - Whole CI, with the package installation
     - ``.ci/run``
     - 352
   * - Device tables, five corners and the mismatch run, two jobs
     - ``bin/bolsiz tables --jobs 2`` (in ``make test``)
     - 84.9
   * - Tests
     - ``tclsh tests/all.tcl``
     - 47.5
   * - Sizing
     - ``bin/bolsiz size specs/tha.tcl``
     - 4.5
   * - Netlist and layout
     - ``make netlist layout``
     - 0.9
   * - Sign-off, of which drc, lvs, pex
     - ``signoff run signoff/tha.toml``
     - 10, 2, 2
   * - of which the sampler bench, five corners
     - check ``spec``
     - 52
   * - of which three faults, each rebuilt from the sizes
     - check ``faults``
     - 118

Unpinned on the same machine with other work running, the tables took 37.6 s with two jobs (``make test`` on the working tree of commit 90172be) and the sizing step 11 s (``bin/bolsiz size specs/tha.tcl`` on commit 90172be).

Guard-ring check
----------------

The guard-ring check, ``make check-guard`` on the built sampler, takes 0.8 s pinned to two cores (``taskset -c 0,1``), and tests/guard.test adds 3.8 s to ``make test``.

Input buffer bench
------------------

The ``inbuf`` bench runs four transients of 120 clock periods at each corner (24 to settle, 96 recorded), one after another in one ngspice run with one thread. Before commit 620ed1e they were 168 periods (40 and 128), and the times below are of that form. On the extracted cell a corner took 2 min (``signoff sim`` of the bench at tt on commit 3f5aff9, extraction included, unpinned). An earlier form of the bench settled 1000 periods, because the idle pair's common source floated before the pull-ups were added, and took 25 min a corner on the extracted cell.


Compensation study
------------------

``make study-inbuf`` is not part of CI. Its decks ran one corner after another, unpinned on a machine shared with other work, with one ngspice thread, on commit 1626b50 (``make study-inbuf`` for the schematic and ``make study-inbuf INBUF_NETLIST=build/extracted/tha_inbuf.spice`` for the extracted buffer). The whole study took 14 min 54 s on the schematic and 23 min 57 s on the extracted buffer. The alpha sweep at the five corners takes about a quarter of that time, and the limiters at two corners take most of the rest.

.. list-table:: Compensation study, time per corner (s)
   :header-rows: 1

   * - Deck
     - Corners
     - Schematic
     - Extracted
   * - benches/study/inbuf_sfdr.sp
     - five
     - 9 to 12
     - 12 to 14
   * - benches/study/inbuf_alpha.sp
     - five
     - 38 to 44
     - 55 to 73
   * - benches/study/inbuf_limits.sp
     - tt and ss_cold
     - 331, 305
     - 573, 476

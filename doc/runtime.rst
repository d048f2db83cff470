Run times
=========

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

The ``inbuf`` bench runs four transients of 168 clock periods at each corner (40 to settle, 128 recorded), one after another in one ngspice run with one thread. On the extracted cell a corner took 2 min (``signoff sim`` of the bench at tt on commit 3f5aff9, extraction included, unpinned). An earlier form of the bench settled 1000 periods, because the idle pair's common source floated before the pull-ups were added, and took 25 min a corner on the extracted cell.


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

``python3 bin/ci_times.py --build DIR`` prints the table of another build folder, and ``--stages FILE`` takes the stage records from another file.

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

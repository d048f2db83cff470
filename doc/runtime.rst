Run times
=========

CI must finish within 60 minutes on a machine that may have two cores. The times below were measured on commit 64e8aaa in a fresh clone with an empty HOME, with every command pinned to two cores (``taskset -c 0,1``) on an 8-core machine with nothing else running. Each ngspice run uses one thread.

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

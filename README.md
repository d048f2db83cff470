# Bolsiz

Bolsiz sizes, draws and signs off a low-noise open-loop track-and-hold and its sampling-clock driver on SKY130 at 1.2 V, for the front end of an 8-bit, 200 MS/s converter. From a specification it builds gm/ID tables with ngspice, solves the design equations, writes the sizes into xschem schematics, draws the layouts with Magic Tcl and signs them off after extraction over corners and mismatch. When the specification moves, the flow is run again.

The design is described in doc/tha.rst and the sizing step in doc/sizing.rst. The cells built so far are the bias block `tha_bias`, the input buffer `tha_inbuf`, the sampler `tha_sampler`, the output buffer `tha_outbuf` and the top cell `tha`, which takes the sampling phases as ports until the clock driver is built. The open items of the specification, the cells not built yet and the faults not planted yet are listed in signoff/pending.

## Tools

| Tool | Used for |
|---|---|
| ngspice | device tables and every testbench |
| xschem | schematics and their netlists |
| Magic | layout generators, extraction |
| Netgen, KLayout | LVS and DRC, run by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench at every corner |
| tclsh 8.6 with tcllib | the tool and its tests |
| Python 3 with NumPy | post-processing of the benches |

The SKY130 process kit (sky130A) must be installed under `PDK_ROOT`. xschem needs the folder `$HOME/.xschem` to exist.

## Use

    make          # tables, sizes, netlists, layouts, the guard-ring check, then signoff run signoff/tha.toml
    make test     # the tables, then the tests of the tool, ending with 'N passed, N failed'
    make study    # the design studies of benches/study, the input buffer's compensation study among them
    make check-guard   # the guard rings of the cells in layout/guard.txt (doc/tha.rst)
    make study-wiring  # the top cell extracted with and without wiring resistance, side by side at tt (doc/tha.rst)
    make study-trnoise # the noise bench checked by a clocked transient with noise sources, schematic at ff hot (doc/tha.rst)

The specification is specs/tha.tcl, which reads its limits from signoff/tha.limits.toml. `bin/bolsiz tables` writes the device tables under build/tables, and `bin/bolsiz size specs/tha.tcl` solves the design equations and writes build/sizes/tha.tcl with its report build/sizes/tha.report (doc/sizing.rst). The netlists and layouts read those sizes (`make SIZES=other.tcl` takes another file). sizes/tha.tcl is the committed copy, held equal to the written one by `signoff`.

## CI

`.ci/run` installs the packages, runs `make test`, then the flow of `make` a target at a time, and ends with a table of the CPU and wall seconds of each stage, each sign-off check, each bench at each corner and each fault, followed by the forecast of the blocks still to come (`bin/ci_times.py`, `.ci/forecast.txt`). doc/runtime.rst keeps the budget in CPU seconds.

## Sign-off

`make` ends with the output of `signoff run signoff/tha.toml`. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which is not a sign-off.

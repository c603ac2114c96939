# Rocsize

Rocsize sizes, draws and signs off a 915 MHz passive upconversion mixer with its LO buffer on sky130A, for the least drawn area that meets the client's specification over corners and mismatch. It is a Tcl package (`lib/rocsize`) run from tclsh and from Magic, with the command line `bin/rocsize`.

The delivered cell is `mixer`: two nfet_01v8 switches pumped in antiphase, a gate bias reference for each switch on its own IF node, the MIM RF short, and a common-source LO buffer with resistor loads. Each reference feeds its current (tens of microamperes) into its IF port, so the IF source must give each IF port a DC path to ground. Its design is described in `doc/design.rst`.

## Commands

| purpose | command |
|---|---|
| main job: netlist, layout, resistor check and sign-off | `make signoff` |
| tests | `make test` |
| the runner's points against processes of their own, on the extracted cell | `make runner-check` |
| first cut against ngspice | `make firstcut-check` |
| datasheet from the sign-off run in `build/signoff/mixer` | `make datasheet` |
| Verilog-A model against the last sign-off run | `make model-check` |
| continuous integration | `bash .ci/run` |

`make netlist` writes `cells/mixer.spice` from `design/mixer.sizing.tcl`, and `make layout` draws the cell in Magic into `build/gds/mixer.gds`, runs Magic's full DRC, writes the LEF to `build/lef/mixer.lef` and the floorplan report to `build/floorplan.txt`, and then runs the guard check (`bin/check-guard.tcl`), which fails the build when a matched pair has no closed tap ring on VSS. `make resistors` checks every drawn resistor against the schematic. It runs apart from the layout build, so that a short drawn into the layout still reaches sign-off's LVS. Nothing under `build/` is committed.

The hand-over views are in `views/`: `mixer.lef`, a copy of the LEF that `make views` takes from the layout build and that sign-off compares with each new build (`make views` also copies the floorplan report to `reports/floorplan.txt`, compared the same way), and the xschem symbol `mixer.sym` with the testbench schematic `mixer_tb.sch` that places it. Run xschem from `views/`, whose `xschemrc` adds the folder to the symbol path.

The Verilog-A model is `views/mixer.va` (module `mixer_va`), wrapped as the subcircuit `mixer` with the cell's seven ports in `views/mixer_va.spice`. Its parameter sets, one `.lib` section per corner (`tt`, `ss_reslow_caplow`, `ff_reslow_caplow`), are in the generated file `views/mixer_va.lib`. OpenVAF compiles the model into `build/`, and ngspice loads it with `pre_osdi` before it reads the circuit. `bin/rocsize fit RUNS [-run LABEL] [-devices PATH] [-output PATH]` fits the parameter sets to the extracted runs of a sign-off run folder (such as `build/signoff/mixer`) and writes `views/mixer_va.lib`, whose first line names the command and the run. `make model-check` runs conv and p1db on the model at the twelve conditions through the project's runner and compares gain and op1db with the extracted figures in `build/signoff/mixer/spec/values.csv` (`make model-check VALUES=PATH` reads another), and fails on a difference over 1 dB or an op1db that is a lower bound on either side. It writes the comparison to `build/model/check.csv` (`make model-check MODEL_CHECK=PATH` writes another) on a failed comparison too, and removes the previous file before it starts, so that a check which stops early leaves none. CI runs it after sign-off.

The testbenches in `benches/` that sign-off runs are conv (conversion gain, isolation, second LO harmonic and supply current), conv_choke, p1db (output compression), ifbw (IF bandwidth) and ports (port impedances). The ports bench runs the LO at 0 dBm and reads R and X of the LO input at 915 MHz (each side and across the pair, at the LO tone and for a small in-phase step of the LO), of the RF output at 925 MHz with a -30 dBm probe and of the IF input at 10 MHz with a -30 dBm differential probe. Its rows, and the typical rows of conv, p1db and ifbw at tt, 27 C, 1.8 V, are stretch rows without a bound, so they are printed and gate nothing. Rocsize alone runs device (single devices for the first cut), p1db_drive (compression with ideal LO drive on the switch core), search (the -20 dBm reference and one compression point, for the area search) and settle (conv over 500 ns with the mean of both gate biases over the usual window and the last 200 ns). `bin/rocsize tones TOP` prints the IF tone set of ifbw for a top frequency in Hz.

Every point of a bench at one process corner (stimulus levels, temperatures and supplies) runs in one ngspice process with one load of the model library, one point after another, with the supply and the temperature set by `alterparam` and `reset`. Different benches at one corner still load it once each (see `signoff/pending`). A transient that passes 60000 time points is stopped by ngspice and fails the run, so a hung run ends by count and not by the clock. `make runner-check` extracts the built layout with `signoff extract` and checks that a point which follows another in one process gives the same figures, to six digits, as a process of its own (conv, p1db, ifbw, search, device and p1db_drive). It needs `make layout` and takes about 15 minutes of one core.

`make datasheet` writes `doc/datasheet.rst` and its plots in `doc/datasheet/` from `build/signoff/mixer/spec/values.csv`, `report.json` and the run folders of that sign-off run, `build/model/check.csv`, `reports/floorplan.txt` and `build/gds/mixer.gds`, so it follows `make signoff` and `make model-check`. `bin/rocsize datasheet [-doc PATH] [-plots FOLDER] [-floorplan PATH] [-gds PATH] [-model PATH] RUN LABEL [RUN LABEL ...]` does the same from given runs, each row taken whole from the first run that holds it, and the labels name the runs in the datasheet. Its Model section prints the comparison in `build/model/check.csv`, or in the `-model` file. It fails when a row, a typical figure or a port figure is missing, and when the comparison is missing, does not parse, lacks one of the twelve conditions or holds extracted figures other than those of the datasheet's run. A failed comparison is printed with its failing conditions. CI runs `make datasheet` after sign-off and `bin/rocsize datasheet-check`, which fails when any line of the new datasheet differs from the committed one, the line that names the runs aside.

`bin/rocsize bias SIZING OUTPUT` sizes the gate bias references and their bypasses of a sizing by the first cut's rules, fills the row of caps again and writes the result; the earlier committed sizing came from the shared-reference sizing `reports/shared_reference.sizing.tcl` that way. The area search sizes the references of each candidate by the same rules. `bin/rocsize firstcut OUTPUT` measures the device parameters at tt and at the two extreme conditions with `benches/device.sp`, sizes the cell from the first-cut equations and writes the sizing to OUTPUT, through a temporary file. `design/firstcut.sizing.tcl` is its output and is committed. `make firstcut-check` compares that first cut with ngspice on switch Ron, conversion gain, the gate swing that compression needs and the driven buffer current, and fails on a ratio outside its bound unless `signoff/pending` lists it.

`bin/rocsize size [-limit N] [-workers N] [-start SIZING]` runs the area search from the first cut or the given start, on 8 workers and for at most 300 evaluations unless told otherwise. The candidates of a step are drawn and extracted with `signoff extract` side by side, each in its own folder under `build/size`, and each is then simulated in two ngspice processes: ss at 125 C, 1.62 V, and ff at 125 C, 1.62 V followed by -40 C, 1.98 V. The search ends on its convergence criterion or at the evaluation limit, and the least-area candidate that meets every row is written to `build/size/winner.sizing.tcl`. The committed sizing changes only when a winner passes `signoff run` whole. A full search from the first cut took 300 evaluations in 74 steps and 11251 s (3.1 hours) on 8 workers of this 8-core machine, and stopped at its limit before its criterion (`reports/size_full_run.txt`, commit 9d0643c). A short search, for example `bin/rocsize size -limit 12 -report build/size_short.txt`, runs the opening simplex of eight candidates and one step of four, the same evaluations in the same order as the first twelve of a full run. `bin/rocsize evaluate [-folder PATH] [-p1db] SIZING ...` evaluates given sizings the same way, side by side, in `build/evaluate` or the given folder, and prints their figures, margins and times; with `-p1db` it also runs the p1db bench on each extracted netlist where the search compresses it, and fails when a candidate's compression margin and its worst op1db + 8 dBm differ in sign or cannot be compared. Two evaluations at once need folders of their own.

`bin/rocsize sim DECK NETLIST [CORNER [TEMP [VDD]]] [-res low|high] [-cap low|high]` runs one testbench on a schematic or extracted netlist at one condition, in its own folder under `build/sim`, and prints the figures and the wall time. `-set NAME=VALUE` sets a bench parameter at every point (for example `-set pif_dbm=2` for the IF level of settle). Given a corner and several pairs of temperature and supply (`sim DECK NETLIST ss 125 1.62 -40 1.98`), it runs them in turn in one process and prints the figures of each. Bad input to any command gives one line on stderr and a non-zero exit. The locked ss and ff corners take resistors and capacitors low, so they are run with `-res low -cap low`, as sign-off runs them.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 with tcllib and tcltest | the package and its tests |
| ngspice | the testbenches, one thread per run |
| Magic | layout, DRC and extraction, with the kit's `sky130A.magicrc` |
| sky130A under `$PDK_ROOT` | device models and layout rules |
| `signoff` | the project's sign-off command, installed on the machine |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots |
| KLayout's Python module in `$PYTHON_EXE`, or else in `python3` | the datasheet's layout picture |

Sign-off is the command `signoff run signoff/mixer.toml`. It runs the kit's DRC and LVS, extracts parasitics, simulates the benches on the extracted netlist at every corner and mismatch sample of `signoff/mixer.limits.toml`, and holds each figure against the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, view and fault of the specification that is not met or not built yet, with its reason.

`signoff/mixer.limits.toml` is a locked copy of the specification table and is never edited here.

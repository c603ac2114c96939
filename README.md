# Rocsize

Rocsize sizes, draws and signs off a 915 MHz passive upconversion mixer with its LO buffer on sky130A, for the least drawn area that meets the client's specification over corners and mismatch. It is a Tcl package (`lib/rocsize`) run from tclsh and from Magic, with the command line `bin/rocsize`.

The delivered cell is `mixer`: two nfet_01v8 switches pumped in antiphase, their gate bias, the MIM RF short, and a common-source LO buffer with resistor loads. Its design is described in `doc/design.rst`.

## Commands

| purpose | command |
|---|---|
| main job: netlist, layout, resistor check and sign-off | `make signoff` |
| tests | `make test` |
| first cut against ngspice | `make firstcut-check` |
| continuous integration | `bash .ci/run` |

`make netlist` writes `cells/mixer.spice` from `design/mixer.sizing.tcl`, and `make layout` draws the cell in Magic into `build/gds/mixer.gds`, runs Magic's full DRC, writes the LEF to `build/lef/mixer.lef` and the floorplan report to `build/floorplan.txt`, and then runs the guard check (`bin/check-guard.tcl`), which fails the build when a matched pair has no closed tap ring on VSS. `make resistors` checks every drawn resistor against the schematic. It runs apart from the layout build, so that a short drawn into the layout still reaches sign-off's LVS. Nothing under `build/` is committed.

The hand-over views are in `views/`: `mixer.lef`, a copy of the LEF that `make views` takes from the layout build and that sign-off compares with each new build (`make views` also copies the floorplan report to `reports/floorplan.txt`, compared the same way), and the xschem symbol `mixer.sym` with the testbench schematic `mixer_tb.sch` that places it. Run xschem from `views/`, whose `xschemrc` adds the folder to the symbol path.

The testbenches in `benches/` that sign-off runs are conv (conversion gain, isolation, second LO harmonic and supply current), conv_choke, p1db (output compression) and ifbw (IF bandwidth). Rocsize alone runs device (single devices for the first cut) and p1db_drive (compression with ideal LO drive on the switch core). `bin/rocsize tones TOP` prints the IF tone set of ifbw for a top frequency in Hz.

`bin/rocsize firstcut OUTPUT` measures the device parameters at tt and at the two extreme conditions with `benches/device.sp`, sizes the cell from the first-cut equations and writes the sizing to OUTPUT, through a temporary file. `design/firstcut.sizing.tcl` is its output and is committed. `make firstcut-check` compares that first cut with ngspice on switch Ron, conversion gain, the gate swing that compression needs and the driven buffer current, and fails on a ratio outside its bound unless `signoff/pending` lists it.

`bin/rocsize size [-limit N] [-workers N] [-start SIZING]` runs the area search from the first cut or the given start: each candidate is drawn, extracted with `signoff extract` in its own folder under `build/size` and simulated at the search conditions, and the least-area candidate that meets every row is written to `build/size/winner.sizing.tcl`. The committed sizing changes only when a winner passes `signoff run` whole.

`bin/rocsize sim DECK NETLIST [CORNER [TEMP [VDD]]] [-res low|high] [-cap low|high]` runs one testbench on a schematic or extracted netlist at one condition, in its own folder under `build/sim`, and prints the figures and the wall time. Bad input to any command gives one line on stderr and a non-zero exit. The locked ss and ff corners take resistors and capacitors low, so they are run with `-res low -cap low`, as sign-off runs them.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 with tcllib and tcltest | the package and its tests |
| ngspice | the testbenches, one thread per run |
| Magic | layout, DRC and extraction, with the kit's `sky130A.magicrc` |
| sky130A under `$PDK_ROOT` | device models and layout rules |
| `signoff` | the project's sign-off command, installed on the machine |

Sign-off is the command `signoff run signoff/mixer.toml`. It runs the kit's DRC and LVS, extracts parasitics, simulates the benches on the extracted netlist at every corner and mismatch sample of `signoff/mixer.limits.toml`, and holds each figure against the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, view and fault of the specification that is not met or not built yet, with its reason.

`signoff/mixer.limits.toml` is a locked copy of the specification table and is never edited here.

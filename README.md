# otadi

otadi is a library of charge-recovery line drivers for IHP SG13G2. The cells sit in sg13g2_stdcell rows and take the energy for their output swing from a ramped power-clock VA instead of VDD. The charge that a driver puts on a line flows back into VA when it ramps down, so the supply spikes that a static buffer puts next to an LNA or a PLL are replaced by the smooth current of a ramped supply. The circuits follow the adiabatic amplifier and the T-gate logic of Athas, Svensson et al., "Low-Power Digital Systems Based on Adiabatic-Switching Principles" (sections II and IV).

## Set-up

Two commands set up a fresh machine from a clone.

| Purpose | Command |
|---|---|
| Main job: install the pinned Python packages into `.venv` and build the core set with `otadi build --set core --out build/` | `make build` |
| Tests (the command that `.ci/run` calls), spread by pytest-xdist over one worker per core that the process may use | `make test` |

The project needs these tools on the machine. They are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, DRC and LVS decks, kit cells |
| ngspice, Magic, Netgen, KLayout, Icarus Verilog | simulation, extraction, views |
| OpenROAD, Yosys and OpenROAD-flow-scripts in `$FLOW_HOME` | the bus8 block |

`make signoff` builds and runs `signoff run signoff/otadi.toml`. `make block` places and routes the bus8 block of `tests/cases/bus8.v` into `build/block/` (`doc/block.rst`), which signoff's routed check judges. `make strip` extracts the power-clocked cells with `signoff extract` and runs the strip-current and fast-corner bounce benches. `make study` extracts the cells of the energy study and runs the study and the supply-noise comparison into `build/study/` (`doc/study.rst`). `make char` extracts the seven cells and characterises them at typ and slow into `build/lib/`, and `make lib` copies the result to `lib/`. `.ci/run` installs what is missing, builds, runs `make strip`, `make study`, `make block`, `make char`, the tests and the whole sign-off, prints `signoff/pending` and the wall time of each stage.

| Command | What it does |
|---|---|
| `otadi build --set core --out build/` | schematic, layout, LEF and Verilog of the core set |
| `otadi char --corner typ --corner slow --out lib/` | extraction with `signoff extract` and characterisation into Liberty (`doc/characterisation.rst`) |
| `otadi check drc build/`, `otadi check lvs build/` | the sign-off's drc or lvs check on the layouts of the named folder |
| `otadi sweep adamp_x4 --load 2p --ramp 0.5n:200n` | energy per cycle against the full VA ramp on the extracted cell, sine and trapezoid, with the slope fitted where T is at least 10 R*C, a table and a plot in `build/study/` (`doc/study.rst`) |
| `otadi block --verilog tests/cases/bus8.v` | phase check, generator check, place and route with OpenROAD-flow-scripts, and the final-database checks, into `build/block/` (`doc/block.rst`) |

`otadi check drc FOLDER` and `otadi check lvs FOLDER` pass signoff's output and exit status through unchanged. The folder is given to `signoff/otadi.toml` as its `[vars]` entry `build`, whose default is `build`, so the check judges the named folder and not an older `build/`. Its logs go to `FOLDER/signoff/otadi`, so a check of another folder never touches `build/signoff/otadi`, which a whole run uses. An unknown check, a missing folder or a folder without `gds/` stops with one line and exit status 2 before signoff starts.

`otadi char`, `otadi sweep` and `otadi block` check every argument and input file before they extract, simulate or place anything, and a refusal writes nothing. A refused argument stops the command with one line naming it and exit status 2. A block netlist that breaks a phase rule, or a generator description that cannot be read or breaks the order, stops `otadi block` with exit status 1. `otadi char --build FOLDER` extracts the layouts of `FOLDER/gds` into `FOLDER/extracted` and characterises those netlists. `otadi block` keeps the final views of an earlier run until its first flow stage starts. The worker count `--jobs` of the three commands is by default the number of cores the process may use.

## Cells

The central cells and the amplifier family adamp_x1, adamp_x2, adamp_x4 and adamp_x8 are drawn. The power-clocked cells take the energy for their outputs from VA, whose pin is the Metal3 centre track of the row template. split_x1 is static and turns a single-rail signal into a dual-rail pair. vatap sits under a power-clock strap and feeds the track.

| Cell | Function | Phase of its data pins |
|---|---|---|
| adamp_x1, adamp_x2, adamp_x4, adamp_x8 | Y = VA & A, Y_N = VA & A_N | the stage on VA |
| ao21_x1 | Y = VA & ((A1 & A2) \| B), Y_N = VA & !((A1 & A2) \| B) | the stage on its pin VA, which a block puts on the VP or the VA net |
| split_x1 | Y = A, Y_N = !A, from VDD | static |
| vatap | no logic, VA on Metal3 and Metal4 | none |

| Pin | Direction | Use |
|---|---|---|
| A, A_N (A1, A1_N, A2, A2_N, B, B_N) | input | dual-rail data, static while the power-clock is high |
| Y, Y_N | output | dual-rail data, both 0 while the power-clock is low |
| VA | input | power-clock, Metal3 at y = 1.89 um, 0.50 um wide, full width, and the Metal4 pad of vatap |
| VDD, VSS | supply | rails, well and substrate ties |

| Cell | Devices | Rated load | Size | Area | Kit equivalent | Its area | Ratio |
|---|---|---|---|---|---|---|---|
| adamp_x1 | T-gates 2 x 0.96 um / 2 x 1.24 um, clamps 1 x 0.30 um | 0.5 pF | 5.76 x 3.78 um | 21.8 um2 | sg13g2_buf_2 | 9.1 um2 | 2.4 |
| adamp_x2 | T-gates 4 x 0.96 um / 4 x 1.24 um, clamps 1 x 0.50 um | 1 pF | 7.68 x 3.78 um | 29.0 um2 | sg13g2_buf_4 | 14.5 um2 | 2.0 |
| adamp_x4 | T-gates 8 x 0.96 um / 8 x 1.24 um, clamps 2 x 0.50 um | 2 pF | 12.96 x 3.78 um | 49.0 um2 | sg13g2_buf_8 | 23.6 um2 | 2.1 |
| adamp_x8 | T-gates 16 x 0.96 um / 16 x 1.24 um, clamps 4 x 0.50 um | 4 pF | 23.04 x 3.78 um | 87.1 um2 | sg13g2_buf_16 | 45.4 um2 | 1.9 |
| ao21_x1 | six T-gates, six clamps, series devices doubled | one adamp_x4 input, 35 fF a rail | 24.48 x 3.78 um | 92.5 um2 | two sg13g2_a21o_1 | 25.4 um2 | 3.6 |
| split_x1 | three inverters with 0.15 um fingers | one adamp_x8 input | 3.36 x 3.78 um | 12.7 um2 | sg13g2_buf_1 and sg13g2_inv_1 | 12.7 um2 | 1.0 |
| vatap | six Via3, Metal4 pad 2.34 um | none | 2.88 x 3.78 um | 10.9 um2 | none | | |

The areas are the lvs figure CELL.area_um2 of `signoff run signoff/otadi.toml` at commit d556775. The kit's sizes are read from its LEF. The layouts and the row template are described in `doc/cells.rst`, the sizing runs in `doc/sizing.rst`, the strip current in `doc/strip.rst`, and the rules that a block must keep for the power-clocks in `doc/power_clock.rst`.

## Layout generation and fallbacks

Each cell's layout follows from its circuit description in `otadi/cells/` and a small plan beside it. The power-clocked cells are drawn by one generator on PDKMaster's circuit layouter with the c4m-pdk-ihpsg13g2 technology. Rails, ties, well, implants and the centre track are drawn by shared code for every cell. Where a PDKMaster step fails, klayout.db does that step only, and `build/fallback.csv` names it.

split_x1's inverters have fingers of 0.15 um, the kit's minimum, which c4m-flexcell's inverter does not draw. The project's static generator draws them with PDKMaster's MOSFET layout in diffusion strings that share a supply column, so c4m-flexcell draws no part of any cell.

| Cell | Step | Reason |
|---|---|---|
| every cell | prBoundary | pdkmaster-io-klayout's export2db writes no boundary shape, so klayout.db adds prBoundary on 189/4 |
| split_x1 | devices | c4m-flexcell's inverter draws no finger narrower than 0.40 um in the row and gives each inverter a supply column of its own |
| split_x1 | contacts | PDKMaster's transistor string keeps contacts 0.11 um from the gate, where a narrow finger's widened Activ comes 0.04 um from it (rule Gat.d asks 0.07 um), so the generator keeps them 0.14 um away as the kit's PCell does |
| split_x1 | gates | flexcell puts an input contact on each gate; the generator joins the two gates on A under one contact over their shared supply column |
| split_x1 | joining | flexcell joins no inverters in a row; the generator bridges AN's drain to the Y inverter's gate contact on Metal1 |
| split_x1 | rails | flexcell's StdCellCanvas draws its Metal1 rails inside the boundary, where the kit's straddle the edge |
| split_x1 | ties | flexcell draws its tie rows under its own rails |
| split_x1 | well | flexcell's NWell overhangs by 0.31 um and ends at y = 4.09 um, the template's by 0.24 um at 4.17 um |
| split_x1 | implants | flexcell's pSD differs from the template's, which is the kit's |

## Checks

| Figure | Checked by |
|---|---|
| DRC, abutment with the kit's cells, LVS, extraction, LEF, originality | `signoff run` (drc, abutment, lvs, pex, lef, original) |
| Function of the extracted cells against the Verilog model, vatap by its stated bench | `signoff run` (logic) |
| Committed LEF, Verilog, schematics and Liberty equal the rebuilt ones | `signoff run` (rebuilt) |
| Liberty read by OpenSTA and Yosys, pins, area, senses, complete arcs, Verilog delays within the tables | `signoff run` (liberty) |
| Delay and slew tables, pin capacitance and leakage against ngspice on the extracted cells | `signoff run` (arcs) |
| Setup and hold, which signoff does not compare (`[models] differs`) | `signoff run` (spec rows setup_x4_* and hold_x4_* of the setup_hold bench) |
| VA-arc energy, which signoff does not compare (`[models] differs`) | `tests/test_hand.py` against 2 (R C / T) C V^2 |
| The one-slope model of setup and hold against full searches | `otadi char` report, `tests/test_char_report.py` |
| The characteriser's time step, by the VA arcs' rise plus fall energy and every other value, against four and sixteen times finer steps (finding H1) | `tests/test_char_accuracy.py`, `python -m otadi.char.accuracy` |
| adamp_x1's VA-to-Y rise at slow, 100 ns and 125 fF, which signoff's arcs check runs at a 19.4 ns step | `tests/test_points.py` at a 0.1 ns step |
| adamp_x2's A_N-to-Y_N rise at typ, 50 ns and 500 fF, which signoff's arcs check runs at an 11.03 ns step | `tests/test_points.py` at a 20 ps step |
| Comparison buffer, the smallest kit buffer whose max_capacitance covers a load | `tests/test_comparison.py` |
| Undriven-rail bounce of adamp_x1, adamp_x4 and ao21_x1 with 30% coupling, at typ and slow | `signoff run` (spec rows bounce_*) |
| ao21_x1 on VP driving adamp_x4 on VA, rail levels and energy against ideal inputs, at typ and slow | `signoff run` (spec rows cascade_*) |
| split_x1 settling time and supply current against sg13g2_buf_8 | `signoff run` (spec rows split_*) |
| vatap isolation, capacitance, Via3 count and resistance | `signoff run` (spec rows vatap_*) |
| Planted faults (clamp open, ao21 inputs swapped, vatap short and missing Via3) | `signoff run` (faults) |
| Energy per cycle against ramp time, the slope against our equations' within 0.05 and a window of at least a decade, for adamp_x1, adamp_x4 and ao21_x1 at typ and slow, with one point of each sweep of these cells and of adamp_x2 and adamp_x8 run again on signoff's netlist | `signoff run` (spec rows study_*), from `make study` |
| Peak VDD current and dI/dt of split_x1 with each of adamp_x1, adamp_x2, adamp_x4 and adamp_x8 against its comparison buffer from kit flip-flop edges, at typ and slow | `signoff run` (spec rows noise_*), from `make study` |
| The conventional row, the lowest energy over the drive family at 0.5 pF with split_x1's energy, against the slope of our equations | `make study` (`doc/study.rst`), not held by signoff |
| The energy integral against C V^2, the slope fit against synthetic data, the FFT against a trapezoid's harmonics, dI/dt against a known ramp, the conventional row's envelope and window | `tests/test_sweep.py`, `tests/test_study_fit.py`, `tests/test_study_noise.py`, `tests/test_conventional.py` |
| Strip current of the extracted cells at fast 1.65 V, the vatap Via3 count and drivers per strip piece, bounce at fast | `make strip` (`doc/strip.rst`), in CI |
| T-gate resistance, undriven-rail bounce and energy at schematic level, and the clamp choice on extracted clamp variants | `make sizing` (`doc/sizing.rst`), not in CI |
| split_x1 sizing for the quietest supply current that settles in time, at schematic level | `make quiet` (`doc/cells.rst`), not in CI |
| Power-up and strip-current cases of the second review | `make review` (`doc/power_clock.rst`), not in CI |
| VA current of the extracted adamp_x4 with VA 0.1 V above VDD, at typ and slow | `signoff run` (spec rows powerup_*) |
| Power-clock phase rules of a block netlist, and the block's generator against the order and margins | `otadi block`, `tests/test_phase.py`, `tests/test_sources.py` |
| Outputs driven by otadi pins, no inserted cells on otadi nets, VA and VP special, vataps in every band row, strip, Via3 and strap currents of the routed bus8 | `otadi block` (`otadi/block/final.py`), `tests/test_final.py` |
| DRC and LVS of the routed bus8 with every row cell | `signoff run` (routed) |
| bus8 through two power-clock cycles in Icarus Verilog with the otadi model | `tests/test_bus8_sim.py` |

Everything that is not met or not built yet stands in `signoff/pending`, a row each with its reason. No release is cut while it holds a row.

## Repository

| Path | Content |
|---|---|
| `otadi/` | the Python package: template, cell descriptions, layout, views, characterisation (`char/`), the routed block (`block/`), the study and sizing benches (`study/`), command line |
| `cells/` | schematics written from the circuit descriptions |
| `lef/`, `lib/`, `verilog/` | committed views, equal to the rebuilt ones, and the characterisation reports |
| `signoff/` | configuration, locked limits, pending list |
| `benches/` | ngspice decks of the sizing, review, strip, characterisation and specification runs |
| `tests/` | pytest, `cases/` (own inputs), `faults/` (planted faults) |
| `flow/` | the bus8 block's OpenROAD-flow-scripts configuration, hooks and power-clock generator |
| `doc/` | design review, cells and template, sizing, power-clock requirements, characterisation, the bus8 block |

# otadi

otadi is a library of charge-recovery line drivers for IHP SG13G2. The cells sit in sg13g2_stdcell rows and take the energy for their output swing from a ramped power-clock VA instead of VDD. The charge that a driver puts on a line flows back into VA when it ramps down, so the supply spikes that a static buffer puts next to an LNA or a PLL are replaced by the smooth current of a ramped supply. The circuits follow the adiabatic amplifier of Athas, Svensson et al., "Low-Power Digital Systems Based on Adiabatic-Switching Principles" (section II).

## Set-up

Two commands set up a fresh machine from a clone.

| Purpose | Command |
|---|---|
| Main job: install the pinned Python packages into `.venv` and build the core set with `otadi build --set core --out build/` | `make build` |
| Tests (the command that `.ci/run` calls) | `make test` |

The project needs these tools on the machine. They are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, DRC and LVS decks, kit cells |
| ngspice, Magic, Netgen, KLayout, Icarus Verilog | simulation, extraction, views |

`make signoff` builds and runs `signoff run signoff/otadi.toml`. `.ci/run` installs what is missing, builds, runs the tests and the whole sign-off, prints `signoff/pending` and the wall time of each stage.

## Cells

Each cell has two T-gates from VA to the outputs and two nFET clamps that hold the undriven output at VSS. The power-clock pin VA is the Metal3 centre track of the row template.

| Pin | Direction | Use |
|---|---|---|
| A, A_N | input | dual-rail data, static while VA is high |
| Y, Y_N | output | Y = VA & A and Y_N = VA & A_N, both 0 while VA is low |
| VA | input | power-clock, Metal3 at y = 1.89 um, 0.50 um wide, full width |
| VDD, VSS | supply | rails, well and substrate ties |

| Cell | T-gate nFET / pFET | Clamp | Rated load | Size | Area | Comparison buffer |
|---|---|---|---|---|---|---|
| adamp_x1 | 2 x 0.5 um / 2 x 1.0 um | 1 x 0.30 um | 0.5 pF | 5.76 x 3.78 um | 21.8 um2 | sg13g2_buf_2, 2.40 x 3.78 um, 9.1 um2 |
| adamp_x4 | 8 x 0.5 um / 8 x 1.0 um | 2 x 0.50 um | 2 pF | 12.96 x 3.78 um | 49.0 um2 | sg13g2_buf_8, 6.24 x 3.78 um, 23.6 um2 |

The areas are the lvs figure CELL.area_um2 of `signoff run signoff/otadi.toml`. The kit's sizes are read from its LEF. The layout and the row template are described in `doc/cells.rst`, the sizing runs in `doc/sizing.rst`, and the rules that a block must keep for the power-clocks in `doc/power_clock.rst`.

## Layout generation and fallbacks

The layout is generated from the circuit description in `otadi/cells/` on PDKMaster's circuit layouter with the c4m-pdk-ihpsg13g2 technology. The transistor strings come from `transistors_layout`, and wires, contacts and vias from `add_wire`. Where a PDKMaster step fails, klayout.db does that step only, and `build/fallback.csv` names it.

| Cell | Step | Reason |
|---|---|---|
| adamp_x1, adamp_x4 | prBoundary | pdkmaster-io-klayout's export2db writes no boundary shape, so klayout.db adds prBoundary on 189/4 |

## Checks

| Figure | Checked by |
|---|---|
| DRC, abutment with the kit's cells, LVS, extraction, LEF, originality | `signoff run` (drc, abutment, lvs, pex, lef, original) |
| Function of the extracted cells against the Verilog model | `signoff run` (logic) |
| Committed LEF, Verilog and schematics equal the rebuilt ones | `signoff run` (rebuilt) |
| Clamp-open fault caught by lvs and by logic | `signoff run` (faults) |
| T-gate resistance, undriven-rail bounce and energy at schematic level | `make sizing` (`doc/sizing.rst`), not in CI |
| Power-up and strip-current cases of the second review | `make review` (`doc/power_clock.rst`), not in CI |
| Liberty, delay and energy tables, setup and hold | not built yet, see `signoff/pending` |

Everything that is not met or not built yet stands in `signoff/pending`, a row each with its reason. No release is cut while it holds a row.

## Repository

| Path | Content |
|---|---|
| `otadi/` | the Python package: template, cell descriptions, layout, views, benches, command line |
| `cells/` | schematics written from the circuit descriptions |
| `lef/`, `verilog/` | committed views, equal to the rebuilt ones |
| `signoff/` | configuration, locked limits, pending list |
| `benches/` | ngspice decks of the sizing and review runs |
| `tests/` | pytest, `cases/` (own inputs), `faults/` (planted faults) |
| `doc/` | design review, cells and template, sizing, power-clock requirements |

# umtuck

umtuck draws dual-rail adiabatic standard cells for the SKY130 process. Each cell is given as a SPICE subcircuit and a symbolic placement for the 2.72 um row that abuts sky130_fd_sc_hd. umtuck draws it in that row and again, compacted, in a dense row of seven 0.34 um tracks (2.38 um), from a table of the kit's layout rules. The core cells are positive feedback adiabatic logic (PFAL) gates driven by a four-phase power clock PC, which has a track of its own and is never joined to VPWR.

## Set-up

You need the tools of the `chip` machine on PATH (Magic, Netgen, KLayout, ngspice and `signoff`), the kit under `$PDK_ROOT` (sky130A), `$PYTHON_EXE` naming a Python that has the `klayout` module, and Python 3.11 or later as `python3`. The first make step makes a venv in `.venv` and installs the package with gdstk, networkx, numpy, liberty-parser and pytest from PyPI.

Build the library (GDS, .mag and LEF of every cell in both rows, under `build/ROW/`):

```sh
make library
```

Run the tests and the sign-off:

```sh
make check
```

`make check` runs these steps in order, prints each step's time, and then prints the pending list:

| step | what it does | guide |
|---|---|---|
| pytest | every test, including the OpenSTA timing of the first block | |
| library | GDS, .mag and LEF of every cell in both rows, and row272 again on the 0.005 um manufacturing grid into `build/grid/` | "Rows and cells as drawn" |
| own-rules | the project's rule script on every drawn GDS | "Rows and cells as drawn" |
| area | each dense cell's sites and area against its source, with row272 on the manufacturing grid | "Rows and cells as drawn" |
| access | a via landing on every li1 pin of each cell LEF (`umtuck.access`) | "Rows and cells as drawn" |
| extract | both rows with `signoff extract`, into `build/ROW/extracted/` | |
| clock-charge | the extracted buffer's clock charge with its PC couplings exchanged | "Output balance" |
| characterise, liberty | the row238 cells at tt and ss with ngspice, then their Liberty and Verilog | "Characterisation, Liberty and Verilog" |
| second-opinions | one figure of each kind that signoff does not simulate again, by a second method, and a pipeline of two buffers against the data-change figure | "Characterisation, Liberty and Verilog" |
| block | the first block in row238, placed and routed by OpenROAD | "The first block" |
| signoff | `signoff run` on `signoff/umtuck.toml` (row238) and `signoff/umtuck_row272.toml` (row272, beside kit cells) | |

`make views` copies the built LEFs to `lef/ROW/`, and the row238 Liberty and Verilog to `lib/row238/` and `verilog/row238/`, for commit.

Within `signoff run`, the project's own benches give each dual-rail cell these spec rows (NAME is the cell's name without umt_):

| spec rows | bench | corners |
|---|---|---|
| balance_NAME, balance_clock_NAME, balance_inputs_NAME | `python -m umtuck.electrical.balance` on the extracted netlist: whole wire, clock charge and inputs (see "Output balance") | one netlist for all |
| balance_load_NAME | `python -m umtuck.electrical.input_load`, the input load | tt and ss |
| data_change_NAME | `python -m umtuck.electrical.data_change`, the shortest working power-clock ramp | tt and ss |
| data_change_range_NAME | the same bench against the first block's 25 ns phase, in the row238 configuration | ss and 1.6 V at 25 and 60 C |

The row238 configuration also judges the Liberty and Verilog views with signoff's logic, liberty and arcs checks, and plants the faults in `tests/faults/` in a copy of the project and checks whether each is caught. A fault that is not caught stands in `signoff/pending` as a listed miss.

`make sizing-study` runs the study of device sizes and the pull-up body tie against the data-change figure, outside `make check` (6 min 34 s on 8 cores at commit b12c734), and writes the tables of `doc/sizing_results.rst` (see "Sizing and the pull-up body tie"). `make sizing-buffers` runs the 2N-2N2P and ECRL buffers through four of its variants into `doc/sizing_buffers.rst` (about 30 s on 8 cores). `python -m umtuck.electrical.cycle_energy --netlists build/row238/extracted CELL ...` prints a dual-rail cell's energy per repeated and per flipped cycle at a 25 ns phase with 20 fF.

`make timing` times the first block with OpenSTA on the committed Liberty at tt and ss (`block/timing.py` with `block/first.sdc`), and exits non-zero on any violation or on a report that it cannot read. Its test in pytest runs the same check (see "Timing a four-phase block" in "Characterisation, Liberty and Verilog").

The Verilog models are read from the Liberty with liberty-parser from PyPI, which the first make step installs with the package.

## CI time

`.ci/run` prints each step's time. These are the times of fresh-clone runs of `.ci/run` with an empty HOME at commit f67bb75, on all eight cores of this machine and on two of them (`taskset -c 0,1`), beside the budget of "umtuck architecture", section Tests and budgets. CI must end within 60 minutes.

| step | budget | 8 cores | 2 cores |
|---|---|---|---|
| installs | 2 min | 31 s | 22 s |
| pytest | 2 min | 47 s | 31 s |
| library, own-rules, area, access | 1 min | 16 s | 10 s |
| extract | 1 min | 5 s | 8 s |
| characterise and liberty (row238) | 10 min | 148 s | 364 s |
| characterise row272 and the kit's cells | 8 min | not built | not built |
| clock-charge and second opinions | 2 min | 19 s | 18 s |
| energy and spread benches | 3 min | not built | not built |
| block | 2 min | 7 s | 8 s |
| proof block, extracted and simulated | 4 min | not built | not built |
| signoff, both configurations | 15 min | 222 s | 478 s |
| total | 50 min | 495 s | 939 s |

## Sign-off

The project's sign-off is `signoff`, a tested command installed on the machine (`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and that list also holds every cell, spec row, fault and part of the specification that is not built yet. A test fails when a part such as the datasheets, the energy study or the proof block has neither a row there nor the files that build it. CI fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

## Layout

| folder | contents |
|---|---|
| umtuck/ | the package: templates, rules, source, compactor, tracks, drawing, pin access, area, a routed block's cell set |
| umtuck/electrical/ | the electrical wing: the ngspice driver, the cells' logic, the characteriser, the constraint and data-change benches, the energy per cycle, the Liberty and Verilog writers, the second opinions, and the balance check with its clock-charge simulation |
| umtuck/study/ | studies that draw cells and measure them, over both wings: the sizing study |
| magic/ | Magic Tcl that writes the .mag and LEF of a drawn GDS |
| templates/, rules/ | row templates, the rule table and the KLayout script for rules the kit's decks don't code |
| cells/ | source subcircuits, placements and logic |
| benches/ | SPICE benches and the sizing study's variants |
| block/ | the first four-phase block: its netlist, model, OpenROAD flow and GDS merge |
| lef/ | committed LEF views, one folder a row |
| lib/, verilog/ | committed Liberty and Verilog views of row238 |
| signoff/ | the sign-off configurations of both rows, their locked limits and the pending list |
| doc/ | the guide to the rows as drawn, the output balance, characterisation, the sizing study, the first block, and the design review |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files taken from elsewhere, tests/faults the planted faults |

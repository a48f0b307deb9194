# ovtri

ovtri is a standard-cell library for IHP SG13G2 in which every cell sits in its own guard rings. It brings output prediction logic (OPL) to short critical paths in radiation-tolerant payload logic. An OPL-static gate is a static CMOS gate with a PMOS precharge device on CLK in parallel with the pull-up and an NMOS foot on CLK at the VSS end of the pull-down, so Y is held high while CLK is low and the cell is the plain gate while CLK is high.

Each NMOS island sits in the hole of a ptap1 ring tied to VSS and each PMOS island in an ntap1 ring tied to VDD. The rings are 0.30 um wide and are shared with the neighbours, so cells abut in every flip. The row is 5.04 um high on a 0.48 um site (`ovtri_site`).

Our guard-rule check (`make rules`, `ovtri.rules`) holds every cell, alone and in every abutted pair, to the rules OVT.ring.n, OVT.ring.p, OVT.ring.w, OVT.np, OVT.dd, OVT.gate and OVT.edge of the architecture. NMOS and PMOS source/drain Activ must be at least 1.80 um apart, and drains of different signal nets in different islands at least 0.90 um. Its report, build/rules/report.md, lists every drain with its distance to the nearest drain of another net.

## Cells

| cell | function | sites | area (um2) | nearest kit cell |
|---|---|---|---|---|
| ovtri_inv_1 | Y = !A | 4 | 9.68 | sg13g2_inv_1 |
| ovtri_oplinv_1 | Y = !(CLK & A) | 8 | 19.35 | sg13g2_inv_1 |
| ovtri_oplnor3_1 | Y = !(CLK & (A \| B \| C)) | 10 | 24.19 | sg13g2_nor3_1 |
| ovtri_tiehi_1 | Y = 1 | 4 | 9.68 | sg13g2_tiehi |
| ovtri_tielo_1 | Y = 0 | 4 | 9.68 | sg13g2_tielo |
| ovtri_tap_1 | ring and well ties only | 1 | 2.42 | sg13g2_fill_1 |

The areas are the `area_um2` figures of `signoff run signoff/ovtri.toml`. Cells that the plan names but that are not drawn yet are listed in `signoff/pending`. Each cell has a datasheet in doc/datasheets/ with its pins, a picture of its layout with the pin names and a scale bar, and the FO4 delay of every arc, area and leakage beside the nearest kit cell at each corner. The Liberty of the three corners is in lib/ (doc/characterisation.md).

## Set-up

The library needs the IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), Magic 8.3, ngspice 45, Netgen, KLayout, Icarus Verilog, OpenROAD (`openroad`), OpenSTA (`sta`), Yosys, GNU patch, the `signoff` command and Python 3.11 with the packages `jinja2`, `klayout`, `numpy` and `pytest`. The Makefile installs nothing. `.ci/run` installs the four Python packages into `python3` and then runs `make test`. On a machine that already has them, the build needs no network, and `PIP_NO_INDEX=1 make test` passes.

Users who keep their packages in a virtual environment name its interpreter:

```
python3 -m venv .venv
.venv/bin/python -m pip install jinja2 klayout pytest numpy
make test PYTHON=.venv/bin/python
```

| command | does |
|---|---|
| `make library` | draws every cell, writes the LEF view, extracts the cells and the speed bench's kit cells with `signoff extract`, makes the input edge, characterises every cell at the three corners, writes the Liberty and Verilog views, places and routes the block and times it, all under build/ |
| `make block` | places and routes the block (flow/block.tcl in OpenROAD on flow/block.v with the typical Liberty, run by `ovtri.block`), fails on any router violation, a cell without timing or an instance named by a Verilog keyword, and streams it with our cells' GDS to build/block/block.gds |
| `make block-sta` | times the routed block in OpenSTA at the three corners with the SDC that `ovtri.sdc` writes for its netlist, with pin loads and with the SPEF of OpenRCX, simulates its OPL chain in ngspice with the same phases at typ_1p20V_25C and slow_1p08V_125C, with no wire and with the SPEF's net capacitance (`ovtri.arrival`), and writes the arrivals, paths, clocks, the worst slack of the OPL input checks and power to build/block/sta/ |
| `make block-doc RUN="..."` | `make block`, then writes doc/block.md and its picture, with RUN naming the run, and the pins whose Metal1 is in pieces with the jumper that joins them |
| `make edge` | simulates the extracted sg13g2_inv_1 driving four copies of itself and writes the input edge to build/edge/edge.toml, which `signoff run` holds equal to the committed signoff/edge.toml |
| `make lib` | characterises every cell from its extracted netlist (`ovtri.char`, one worker per core, every input driven by the edge of signoff/edge.toml), with the input checks of every OPL data input against CLK (`ovtri.checks`), and writes build/lib/ovtri_CORNER.lib |
| `make test` | `make library`, then the guard-rule check, pytest and `signoff run`, then prints signoff/pending |
| `make views` | copies the rebuilt LEF, Liberty, Verilog and input edge over the committed ones after a change to the cells |
| `make datasheets RUN="..."` | writes doc/datasheets/ from the committed Liberty of every corner, the kit's Liberty of the same corners and build/gds, with RUN naming the run that made lib/ |
| `make rules` | runs the guard-rule check over build/gds alone and writes build/rules/report.md |
| `make foot` | runs the foot check over build/extracted alone |
| `make speed-sweep` | runs the FO4 speed chains over phase steps of 0 to 70 ps at every corner, outside CI (`SPEED_JOBS` workers, default 2), and writes its tables to build/speed/ |
| `make order-study` | draws every diffusion order of the OPL cells, extracts each, measures its CLK pin and runs it on the speed bench at typ_1p20V_25C and slow_1p08V_125C, outside CI, keeps the order with the fewest sites within 3 % of the fastest at both corners and then the least CLK capacitance, and writes its tables to build/orders/ |
| `make kit-check` | characterises the kit's sg13g2_inv_1 and sg13g2_nor3_1 with `ovtri.char` at typ_1p20V_25C and slow_1p08V_125C, from their extracted netlists and from the kit's schematic netlist, outside CI (`KIT_JOBS` workers, default 2), and writes the median and worst error of every table, pin capacitance and leakage state against the kit's Liberty to build/kit-check/report.md |

`make test` goes on to pytest and `signoff run` after a failed build step, so that their reports show the cause, and still exits non-zero. A fresh `make test` ends in `SIGNOFF OPEN`, followed by the pending rows. A `.ci/run` on a fresh clone of commit 0653367, with an empty HOME on 2 cores (`taskset -c 0,1`, while another run used the other six cores), took 612 s in all. Of that, the characterisation `make lib` took 88 s, the delay tables and the OPL input checks together, `make block-sta` 20 s, pytest 243 s and `signoff run` 234 s, in which the arcs check (123 s), the logic check (116 s), the spec check with the speed bench (117 s), the abutment check (75 s), the routed block's DRC and LVS (65 s) and the 17 planted faults (109 s) share the two cores. Most of the pytest time is ngspice: the speed chains at the typical corner, the warm-evaluation test, one variant of the order study at two corners, the FO4 chains of the datasheet check, the own test of the OPL input checks and one inverter characterisation.

## Sign-off

The project needs the `signoff` command, which judges the built library against the kit (DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the routed block and the specification rows). Its configuration is `signoff/ovtri.toml`, which includes the locked specification `signoff/ovtri.limits.toml`. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which `make test` prints.

## Layout

| path | contents |
|---|---|
| ovtri/template.py | every number of the row template |
| ovtri/cells.py | the cell descriptions (one diffusion string per island with a width per device), the plan's cell list and the kit cells that `make kit-check` characterises |
| ovtri/generator.py | places and wires a cell from its description: fingers, pad bars on the 0.48 um grid, Metal1 straps and risers, channel bridges and jumpers |
| ovtri/layout.py | Magic Tcl from the generated shapes, one run folder per cell |
| ovtri/lef.py, ovtri/verilog.py | LEF finishing (class of each cell, SHAPE ABUTMENT on the supplies, antenna areas on Metal1 in the kit's form) and the Verilog models with their specify delays |
| ovtri/edge.py | the input edge of characterisation: the output of the extracted sg13g2_inv_1 driving four copies of itself, sampled at fixed shares of its swing |
| ovtri/char.py | the characteriser: arcs from the function, screening of side states, 7 by 7 delay, slew and energy tables driven by the shaped input edge, pin capacitance and leakage from ngspice |
| ovtri/compare.py | the change of every delay, slew and energy table value, OPL input check, pin capacitance and leakage state of one `ovtri.char` run against another (`python -m ovtri.compare`), by which the cost cuts of the tables were weighed |
| ovtri/checks.py | the OPL input checks: how late each data input may fall after CLK rises, found by an interpolating search of at most four transients a grid point in one ngspice session a data input and corner |
| ovtri/liberty.py, ovtri/templates/ | the Liberty writer (jinja2) and reader |
| ovtri/datasheet.py | the datasheet pages, with the FO4 delay of every arc from the Liberty tables at every corner and a KLayout picture with pin names and a scale bar |
| ovtri/rules.py | the guard-rule check (OVT rules) over the GDS, for every cell alone and every abutted pair, with a report of every drain and its nearest drain of another net |
| ovtri/foot.py | the foot check: in each extracted OPL cell the CLK NMOS has one terminal on VSS, the CLK PMOS lies between VDD and Y, and no other device touches CLK |
| ovtri/bench.py | our own ngspice runner for a bench deck at one corner, and an ngspice session in pipe mode that takes control lines run by run |
| ovtri/speed.py | the FO4 speed bench: OPL chains on ideal phases against kit chains, one unmeasured evaluation first, its sweep and its figures |
| ovtri/parasitics.py | per-net wiring capacitance and source/drain diffusion of an extracted cell, and the table of the OPL nets beside the kit cells' |
| ovtri/kitcheck.py | the kit check: our Liberty of the kit cells read back beside the kit's own, table by table, with the kit's leakage rows that cover several states compared with each |
| ovtri/orders.py | the diffusion order study: every order of an OPL cell's islands that the generator draws, extracted, timed and weighed by the order rule |
| ovtri/block.py, ovtri/stream.py | the routed block: runs the OpenROAD flow, reads its figures, the router's report and the wire lengths, and streams the routed DEF to GDS with KLayout |
| ovtri/sdc.py | the SDC of a Verilog netlist of our cells: CLK and the phases as generated clocks with their step, the falling phases false, and the data arcs from earlier OPL levels disabled (`python -m ovtri.sdc NETLIST`) |
| ovtri/sta.py, ovtri/arrival.py | the block's timing: OpenRCX and OpenSTA runs and their reports (arrivals, paths, check slacks, power), and the ngspice arrival of the last OPL outputs on ideal phases |
| flow/ | the block's OpenROAD script (block.tcl) and its netlist (block.v), written by hand |
| cells/ | schematics in CDL, written by hand |
| lef/, lib/, verilog/ | committed views, equal to the rebuilt ones |
| benches/ | ngspice decks that `signoff` runs |
| signoff/ | `ovtri.toml` (the configuration with the `[[fault]]` entries), `ovtri.limits.toml` (the locked specification, never edited), `edge.toml` (the input edge, generated by `make edge`) and `pending` (every open item and unbuilt part of the plan) |
| tests/ | pytest files |
| tests/cases/ | test inputs we wrote, among them the patches that `signoff run` plants for its `[[fault]]` entries and the script that makes broken copies of built GDS for the guard-rule tests |
| scripts/timed | runs a build step and prints its wall time |
| .ci/run | the CI entry: installs what the build uses and runs `make test` |
| doc/design_review.rst | the review table with the test or run for each finding |
| doc/characterisation.md | how the Liberty is measured, the OPL input checks, the Liberty's own checks and its run time |
| doc/datasheets/ | one generated page and layout picture per cell |
| doc/block.md | the routed block's figures and picture, generated by `make block-doc` |
| doc/timing.md | how OPL cells are timed in OpenSTA, the SDC rules, the block's arrivals beside ngspice, its input check slacks and each rule's fault |
| doc/speed.md | the speed bench, its figures at the CI step, the step sweep, the capacitance on the OPL nets, the diffusion order study and the areas beside the kit cells |

# Characterisation

`ovtri.char` (`make lib`) characterises every cell of the library from the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the kit's models (cornerMOSlv.lib, sections mos_tt, mos_ss and mos_ff, and the PSP OSDI files). `ovtri.liberty` writes the three Liberty files from its results through a jinja2 template, and `ovtri.verilog` takes the specify delays from the typical one.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C | lib/ovtri_typ_1p20V_25C.lib |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C | lib/ovtri_slow_1p08V_125C.lib |
| fast_1p32V_m40C | mos_ff | 1.32 V | -40 C | lib/ovtri_fast_1p32V_m40C.lib |

## Method

Each arc's tables are 7 by 7 on the kit's index grid, which `ovtri.char` reads from the kit's own Liberty of that corner (template TIMING_DELAY_7x7ds1, input slew 18.6 ps to 2.51 ns, load 1 fF to 300 fF). Delays are taken at 50 % of VDD and slews from 20 to 80 %, and the 20 to 80 % time of the input edge is the index value, as in the kit's Liberty (slew_derate_from_library 1).

### Input edge

Every input edge has the shape of a gate's output. `ovtri.edge` (`make edge`) simulates the extracted sg13g2_inv_1 driving four copies of itself at typ_1p20V_25C. The driver's own input comes from a first sg13g2_inv_1 with a fanout of four, which a 20 ps ramp drives. Each output edge of the driver is normalised to VDD and sampled at 17 fixed shares of its swing (0.1, 1, 2, 5, 10 to 90 in steps of 10, 95, 98, 99 and 99.9 %), the first and last of which are taken as 0 and 100 %. Below 50 % the sample is the last time under the share, and from 50 % on the first time at or above it, because the copies pull the driver's tail back a little as they switch. Each edge is put in units of its own 20 to 80 % time from its 50 % point, and the shape is the mean of the rising and the falling edge. It reaches 50 % at 0.7425 and 100 % at 2.6013 of its 20 to 80 % time, where a straight ramp takes 0.8333 and 1.6667.

The points are written to signoff/edge.toml, which signoff/ovtri.toml includes as `[models] waveform`, so the arcs check of `signoff` drives the same edge. `ovtri.char` reads the same file and stretches the points with `numpy.interp` so that each run's 20 to 80 % time is its index slew. One shape serves every corner. `make library` makes the edge again in build/edge/, and `signoff run` holds the committed file equal to it ([[rebuilt]]).

A first form loaded each of the four copies with four more. Its tail was twice as long (100 % at 5.02 of the 20 to 80 % time), and the one-point check below put ovtri_inv_1's table 3.9 % above a real sg13g2_inv_1 driver, outside the check's 3 %. The form kept follows the plan's words, a driver with four copies of itself, and its table lies 1.1 % from the real driver.

- Every input edge is its own transient, which starts from the operating point of its starting state. The PWL source and the load are changed with `alter`, so no run needs a `reset`. An earlier form ran both edges in one transient, and the second edge then started with the floating nodes of the NOR3's PMOS stack still where the first edge had left them. It gave the A rise at slow_1p08V_125C up to 4.5 % faster than a start from rest.
- The slowest side state of each arc and output edge is chosen by screening every sensitising state at two grid points (least slew with most load, most slew with least load). A state that is slowest at either point is swept over the whole grid, and each table entry is that of the slowest swept state at that point. Only the CLK arc of ovtri_oplnor3_1 has more than one sensitising state (seven). Its fall is slowest with A alone high at every corner. Its rise is slowest with A and B high at one screening point and with A, B and C high at the other at typ_1p20V_25C and slow_1p08V_125C, so both are swept there.
- A third screening point (least slew, least load) fits the windows. The output slews at the three points bound each grid point's output slew, and the window is the stretched input edge plus four such slews plus 50 ps. A run whose output is not within 2 % of VDD of its rail at the window's end fails, so a short window cannot pass.
- The largest internal step is a tenth of the bounding output slew. The input edge is held by the corners of its PWL source instead, because ngspice takes a time point at every corner and restarts with a short step after it. Where two corners of the stretched shape lie more than a third of the 20 to 80 % time apart, corners on the same line are added between them. In the sweep of the ovtri_oplnor3_1 A arc at typ_1p20V_25C (code of b49cd1d, both output edges, every grid point) this put 26 to 107 time points in the input's 20 to 80 % swing and 8 to 30 in the output's.
- The screening runs that compare side states (the first two points) hold 300 internal steps in their window, and those that only fit the windows 100. An arc with one sensitising state compares none.
- The screening and the sweep of one arc run in one ngspice process, with one thread, in a run folder of its own. The deck holds the screening, and once it has printed, `ovtri.char` writes the sweep as a control script (piped.sp) and has the waiting ngspice source it, so the models load once an arc. The arcs run in a process pool as wide as the machine.
- Pin capacitance is the charge drawn from the input source over the swing, over every swept run. `rise_capacitance` and `fall_capacitance` are the means for each input edge, and `capacitance` is their mean. The charge is taken over the whole window, so it holds the full Miller charge of the gate and does not move with slew or load. We keep it because the full charge is what the driver must move within its own delay, which makes it the safe figure for the driver's timing. The kit's Liberty gives a lower figure with a range beside it. On the kit's sg13g2_inv_1 at typ_1p20V_25C our method gives 3.10 fF, at the top of the kit's own range of 2.57 to 3.27 fF (capacitance rows below).
- The internal energy of an edge is the supply energy over the run, less the leakage of the starting state over the run and, for a rising output, less VDD times the charge that flows into the load. The load's charge is integrated on the same time points as the supply current, so their integration errors cancel. It is written as `rise_power` for a rising output and `fall_power` for a falling one. A fast input edge couples charge back into VDD through the PMOS gate, so `fall_power` is slightly negative at the least slews (-0.63 fJ for ovtri_inv_1 at typ_1p20V_25C). The kit's tables split a cycle's energy more evenly between the edges, and the sum of the two edges is what `signoff` compares.
- Leakage is the power from every source at the operating point of each input state, high inputs included. Gate leakage from the inputs matters at fast_1p32V_m40C, where the channels hardly leak. With all four inputs of ovtri_oplnor3_1 high it is 638 pW in all, against 32 pW from VDD alone. Every input state has a `leakage_power` group with its `when`, so OPL cells have their CLK-low and CLK-high states, and `cell_leakage_power` is the mean of the states.

## What the Liberty tells tools

Beside the tables, the Liberty carries what timing, synthesis and placement tools read, as the kit's own Liberty does.

- Every output with arcs has `max_capacitance` of 300 fF, the grid's largest load, and the header gives `default_max_capacitance` of 300 fF and `default_max_transition` of 2.5074 ns, the grid's largest slew. `default_input_pin_cap` is the largest input capacitance of the library at that corner (5.31 fF, the CLK pin of ovtri_oplnor3_1, at typ_1p20V_25C), because a tool that falls back on it should not underestimate a load.
- Each cell has a `cell_footprint`, the function part of its name (`inv`, `oplinv`, `oplnor3`, `tiehi`, `tielo`, `tap`).
- CLK of every OPL cell is a clock pin (`clock : true`). Its arcs are edge arcs: the `rising_edge` group holds only `cell_fall` and `fall_transition` (evaluation) and the `falling_edge` group only `cell_rise` and `rise_transition` (precharge), so a phase ends at the OPL cell as it would at a flip-flop's clock pin. The data arcs stay combinational and negative unate, with `when : "CLK"`, and the Verilog model's specify block gives them as `if (CLK)` paths.
- OPL cells are `dont_use`, and the tap is `dont_use` and `dont_touch`. Designers place OPL cells, and `ovtri.sdc` writes the constraints of a netlist that uses them (doc/timing.md).

`signoff run` read this model with the liberty check passing 99 of 99 items and the arcs check 146 of 146, the CLK arcs included (`signoff run --only liberty,arcs,logic` on the tree of commit b16c755), so no `tool:` row was needed.

## OPL input checks

A data input that falls after its OPL cell's phase has risen lets the held-high output sag. Each data input of an OPL cell therefore has a `non_seq_setup_rising` group against CLK with a `fall_constraint` table on the kit's constraint grid (CONSTRAINT_4x4, read from the kit's Liberty of each corner): rows by the input's 20 to 80 % time and columns by CLK's, both 18.6 ps to 2.51 ns, as the kit orders them. Its value is the latest fall of the input after CLK's rise, both at 50 % of VDD, that keeps the lowest held output at 0.7 VDD, with 1 fF on Y (the least load of the delay grid, where the sag is deepest) and the other inputs at the one level that lets the input switch Y (B and C low for the NOR3's A). It is negative where the input may fall after CLK rises, as OpenSTA reads a setup time. A rising data input only delays the fall and has no check. Both edges have the shaped input edge of the delay tables.

- Each data input at each corner runs in one ngspice session (`ngspice -p`, one thread, its own run folder), which `ovtri.checks` feeds with `alter`, `tran` and `meas` lines and reads back run by run, so that each transient's input delay can follow from the ones before.
- The lowest held output is the least V(Y) from the start of CLK's rise until the input has fallen by 90 % of its swing, plus 200 ps (400 ps at slow_1p08V_125C, 150 ps at fast_1p32V_m40C). The largest internal step is a 150th of the window.
- The search window of each point runs from the input being low before CLK starts to rise, to the input starting to fall after CLK is high and that settling time has passed. For each CLK slew, a first run at the window's late end must sag below the floor, and it gives the time after CLK's 50 % point at which Y, with the input still high, falls through 0.7 VDD.
- The first guess of each point puts the input's 50 % point 5 % of its 20 to 80 % time after that time. Until two runs bracket the boundary, each step follows the slope of the last two runs (at first a fall of 0.4 VDD over 15 % of the slower edge's 20 to 80 % time plus 10 ps), and is at least a quarter and at most one of those widths long, never past the window. Once bracketed, each run interpolates the lowest held output linearly within the tightest bracket. A point takes at most four transients, the late-end run counted in the first row.
- The table holds the interpolated boundary less 3 ps, which covers the interpolation and the coarse internal step (below).
- A point whose runs do not bracket the boundary within four transients fails with a message that names the cell, pin, corner and point and says whether every delay tried kept the floor or none did, and whether the window's end was reached. No boundary value is written for it. A run whose log lacks its figure fails the same way.
- A pin that more than one state of the other inputs lets switch Y is refused for now. The cells of today have one such state for every data input, and the AOI22 of the core step has three for each (pending as `plan:flow:opl_check_states`).

`signoff` notes the checks as an entry type that it does not simulate, so `tests/test_checks.py` holds one grid point of every cell's check in a fresh transient of its own deck (batch ngspice, 1 ps internal step, the whole window). At the stated time the lowest held output must be at least 0.7 VDD, and 10 ps later it must be below. The points and figures are from the typical Liberty written by `python -m ovtri.char` on the tree of commit 24e89a6 (2 cores), which the committed lib/ holds.

| cell | pin | input, CLK (ns) | check (ps) | lowest held output at it (VDD) | 10 ps later (VDD) |
|---|---|---|---:|---:|---:|
| ovtri_oplinv_1 | A | 0.51636, 0.51636 | -120.8 | 0.716 | 0.652 |
| ovtri_oplinv_1 | A | 2.5074, 0.0186 | -152.0 | 0.709 | 0.683 |
| ovtri_oplnor3_1 | A | 0.51636, 0.51636 | -168.0 | 0.713 | 0.667 |
| ovtri_oplnor3_1 | B | 0.51636, 0.51636 | -156.1 | 0.714 | 0.664 |
| ovtri_oplnor3_1 | C | 0.51636, 0.51636 | -141.6 | 0.716 | 0.660 |

The second point's slews differ, so that a writer that swapped rows and columns would fail (its entry with the slews swapped is -4.7 ps). A copy of the Liberty writer that flips the sign of every check fails this test (the fault `opl_check_sign_flip`).

Each check at the middle of the grid (0.51636 ns for both edges), from the same run:

| cell | pin | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---:|---:|---:|
| ovtri_oplinv_1 | A | -120.8 | -175.9 | -86.8 |
| ovtri_oplnor3_1 | A | -168.0 | -243.2 | -116.5 |
| ovtri_oplnor3_1 | B | -156.1 | -227.2 | -107.0 |
| ovtri_oplnor3_1 | C | -141.6 | -207.8 | -96.1 |

Every check of today's cells is negative but one corner of the grid at fast_1p32V_m40C, where a fast input and a CLK edge of 2.5 ns give +32.7 ps for ovtri_oplinv_1 and +17.9 ps for the NOR3's C: with so slow a phase edge, Y has fallen through the floor well before CLK's 50 % point.

### Accuracy and cost of the search

The search was shaped on a probe (not in CI) that swept each of the 16 points of every data input of today's cells at the three corners with 25 delays across the window and 25 more across the crossing, 9,600 transients in all. Replayed on those curves with the rules above, the boundary came within 1.9 ps early and 0.06 ps late of the curves' own crossing at all 192 points. A first form that spent one run of every point on the window's late end and guessed from it alone missed by up to 56 ps, at a slow input with a fast CLK edge, where the sag's curve bends sharply just above the floor.

The largest internal step was then held against a 2,000th of the window. On ovtri_oplnor3_1's A at slow_1p08V_125C a 150th moved no boundary by more than 1.7 ps and a 300th by 0.6 ps, for about a third more CPU. On ovtri_oplinv_1's A at typ_1p20V_25C a 200th moved none by more than 1.4 ps and a 300th by 1.0 ps. Last, the test's own deck (1 ps step, whole window) found each boundary of those two inputs by bisection to 0.25 ps at all 32 points (a probe, not in CI). The search's boundary lay from 1.4 ps earlier to 2.4 ps later than the bisection's, the later ones at the slow input slews, where the window is longest and its step coarsest. The 3 ps guard covers that, and the own test above holds its points with 0.009 to 0.016 VDD to spare. In the same probe the test's deck stopped once with "timestep too small" at the end of a 2.5 ns CLK edge at slow_1p08V_125C (1 ps step; it ran with a step of 0.9 ps). No run of `ovtri.checks` has stopped so, but a run that does fails the characterisation.

The checks of today's four data inputs at three corners took 56.6 s of ngspice CPU, about 28 s on 2 cores, in a run of `python -m ovtri.char --jobs 2` on 2 cores of the tree of commit 24e89a6, which took 87 s wall for the whole library, tables and checks (105.0 s of CPU for the tables, 4.7 s for leakage). An earlier run on the tree of commit 4bd4473, before the tables' cost cut, gave 60.8 s for the checks. That is 9.2 ms a device and transient. Counted that way, the 24 data inputs of the planned library over every drive (398 inputs times devices, 64 transients a data input and corner) would take about 700 s of CPU, 5.9 minutes on 2 cores, where the plan gives the checks 3 minutes (pending as `plan:budget:characterisation`).

## Checks

| figure | compared with | result |
|---|---|---|
| delay and slew tables | `signoff run` arcs, fresh ngspice at one grid point and at sharp bends, driven by the same shaped edge (`[models] waveform`) | 72 items at the three corners, worst 0.78 % (slew of the ovtri_oplnor3_1 C rise at slow_1p08V_125C), and 12 items of the NOR3's CLK arc, which the check compares with the range over side states, all within the check's 5 % (`.ci/run` on a fresh clone of b35ee9c, 8 cores) |
| rise plus fall energy, pin capacitance, three leakage states | `signoff run` arcs | energy within 0.45 % in 9 items, every pin capacitance inside or within 0.13 % of the range over side states that ngspice gives in 21 items, and 23 leakage states equal as printed, against the check's factor of 1.35 (same run) |
| leakage of a state that `signoff` does not simulate | a 4 ns transient of the held state, power from every source averaged over its second half (`tests/test_char.py`) | ovtri_oplnor3_1, !A&B&C&CLK at slow_1p08V_125C, 733.0 pW from both, ratio 1.000000 |
| step and window constants | the same cells with four times the steps, at slow_1p08V_125C and typ_1p20V_25C | ovtri_oplnor3_1 and ovtri_oplinv_1, worst delay 0.11 %, slew 0.9 % and energy 0.82 fJ (7 % of 11.6 fJ, the NOR3's CLK rise at typ_1p20V_25C), a probe on the code of d27f445 with the step constants raised, not in CI |
| step rule of b49cd1d | the tables of the rule before it (e64b3f0), every value of the six cells at the three corners (`python -m ovtri.compare`) | worst delay 0.27 %, slew 0.72 %, energy 0.39 % of the table's largest value and pin capacitance 0.05 % where the side state held, medians 0.02 %, 0.15 %, 0.01 % and 0.03 % (Run time) |
| FO4 delay of the datasheets | a second simulation of an extracted FO4 chain (`tests/test_datasheet.py`) | on the Liberty of the shaped edge the chains lie below the tables: ovtri_inv_1 67.6 and 68.7 ps against 77.0 and 74.8 ps (rise 12.2 % short, a listed miss), ovtri_oplnor3_1 180.6 and 147.4 ps against 212.1 and 154.6 ps (rise 14.9 % short, a listed miss, and nearer the table's fall than its rise, a second listed miss), the CLK arc of ovtri_oplinv_1 83.4 and 78.8 ps against 89.1 and 85.5 ps, every other edge within the test's 10 % (design review C8, C9) |
| a table point against a real driver | ovtri_inv_1 driven by the extracted sg13g2_inv_1 with 27.98 fF beside the pin, which gives the index slew of 96.6 ps, into 23.4 fF (`tests/test_char.py`) | 128.15 ps against 129.60 ps in the rising delay table, 1.1 % apart, against the test's 3 % |
| input edge | the stretched points of a deck at the least and greatest index slews (`tests/test_edge.py`) | 20 to 80 % time equal to the index slew within 0.1 %, and the 50 % point where the delay measure triggers |
| specify delays | the typical table entry at the second slew and second load (`tests/test_liberty.py`) | equal as printed |
| OPL input checks, which `signoff` notes as not simulated | a fresh transient of the own test's deck at the stated check and 10 ps later, one grid point of every data input at typ_1p20V_25C (`tests/test_checks.py`) | held output 0.709 to 0.716 VDD at the check and 0.652 to 0.683 VDD 10 ps later, against the floor of 0.7 VDD (OPL input checks, above) |
| worst check slack of the block | a hand calculation from the typical Liberty (`tests/test_block_sta.py`) | OpenSTA's 0.0339 ns at chain2/A within 0.2 ps (doc/timing.md) |

## Held to the kit

`make kit-check` runs `ovtri.char`, the code that characterises our cells, on the kit's sg13g2_inv_1 and sg13g2_nor3_1 extracted by `signoff extract`, at typ_1p20V_25C and slow_1p08V_125C, and `ovtri.kitcheck` compares every table with the kit's Liberty of that corner, grid point by grid point. The error is (ours - kit) / kit. The median is that of the signed errors over the 49 points, and the worst is the largest absolute error with its sign. The check runs outside CI. Its report (build/kit-check/report.md) also holds a second run on the kit's schematic netlist.

The straight ramp is the run of `make kit-check` at commit 3c94f16 on 2 cores, and the shaped edge the run at commit 3499001 on 4 cores (`KIT_JOBS=4`).

| cell | corner | arc | table | ramp median (%) | ramp worst (%) | shaped median (%) | shaped worst (%) | shaped worst at (ns, pF) |
|---|---|---|---|---:|---:|---:|---:|---|
| sg13g2_inv_1 | typ_1p20V_25C | A | cell_rise | -3.50 | -9.37 | +0.23 | -7.73 | 2.5074, 0.0234 |
| sg13g2_inv_1 | typ_1p20V_25C | A | rise_transition | -3.26 | -13.30 | -0.43 | -13.82 | 2.5074, 0.001 |
| sg13g2_inv_1 | typ_1p20V_25C | A | cell_fall | -4.76 | -12.59 | -1.40 | -7.32 | 2.5074, 0.0234 |
| sg13g2_inv_1 | typ_1p20V_25C | A | fall_transition | -4.41 | -18.58 | -0.78 | +12.93 | 0.0966, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | A | cell_rise | -2.75 | -9.01 | -0.74 | -7.23 | 0.6408, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | A | rise_transition | -0.22 | +4.18 | -0.01 | -17.84 | 2.5074, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | A | cell_fall | -6.24 | -15.05 | -2.05 | -11.87 | 1.263, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | A | fall_transition | -6.04 | -19.14 | -1.47 | -12.76 | 2.5074, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | B | cell_rise | -2.26 | -6.35 | -0.20 | -6.16 | 2.5074, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | B | rise_transition | -0.30 | -5.60 | -0.12 | -15.76 | 2.5074, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | B | cell_fall | -5.46 | -14.06 | -2.12 | -8.17 | 0.6408, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | B | fall_transition | -5.45 | -18.72 | -1.58 | -11.74 | 1.263, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | C | cell_rise | -1.77 | +7.22 | +0.41 | +6.05 | 0.0966, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | C | rise_transition | -0.22 | -8.14 | -0.14 | -12.30 | 2.5074, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | C | cell_fall | -5.17 | -12.65 | -1.04 | +8.14 | 2.5074, 0.001 |
| sg13g2_nor3_1 | typ_1p20V_25C | C | fall_transition | -4.88 | -18.55 | -1.30 | +15.96 | 0.0966, 0.001 |
| sg13g2_inv_1 | slow_1p08V_125C | A | cell_rise | -3.19 | -9.61 | +0.66 | -6.18 | 0.6408, 0.001 |
| sg13g2_inv_1 | slow_1p08V_125C | A | rise_transition | -1.22 | -14.05 | -0.19 | +16.18 | 0.0966, 0.001 |
| sg13g2_inv_1 | slow_1p08V_125C | A | cell_fall | -4.96 | -12.18 | -1.02 | -6.90 | 0.6408, 0.001 |
| sg13g2_inv_1 | slow_1p08V_125C | A | fall_transition | -3.60 | -19.44 | -0.55 | +15.44 | 0.0966, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | A | cell_rise | -2.21 | -8.44 | -0.40 | -7.06 | 1.263, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | A | rise_transition | -0.09 | +5.68 | +0.11 | -14.11 | 2.5074, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | A | cell_fall | -6.96 | -13.34 | -1.51 | -12.71 | 2.5074, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | A | fall_transition | -5.54 | -19.64 | -1.01 | -12.85 | 2.5074, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | B | cell_rise | -1.76 | -6.51 | -0.04 | -6.09 | 2.5074, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | B | rise_transition | -0.11 | -6.14 | +0.10 | +12.75 | 0.3294, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | B | cell_fall | -5.50 | -12.74 | -1.47 | -9.34 | 1.263, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | B | fall_transition | -4.41 | -19.67 | -0.94 | -13.53 | 2.5074, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | C | cell_rise | -1.31 | +6.00 | +0.70 | +7.15 | 0.174, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | C | rise_transition | -0.11 | -8.59 | +0.05 | +12.61 | 0.3294, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | C | cell_fall | -5.06 | -12.29 | -1.06 | +5.85 | 0.0966, 0.001 |
| sg13g2_nor3_1 | slow_1p08V_125C | C | fall_transition | -2.58 | -19.50 | -0.74 | +17.77 | 0.174, 0.001 |

With the shaped edge every median lies within 2.2 %, against up to 7.0 % with the ramp, and no delay or slew table has a median above 5 %, where the ramp had nine (every one on the falling output of sg13g2_nor3_1). The worst errors did not come down as far. With the shaped edge they lie at the least load of 1 fF in 30 of the 32 tables, where the output follows the input's own shape most closely, and 21 of the 32 tables still have a worst above 8 % (17.8 % at most). The row `plan:study:kit_check_worst` in signoff/pending holds this.

On the kit's schematic netlist the shaped edge gives medians within 1.6 %. The schematic netlist sets no `pre_layout`, so the device model takes its default of 1 and adds its own estimate of the layout, which puts the pin capacitance 22 to 36 % above the kit's. That run is therefore not a clean reference for capacitance.

### Pin capacitance

Run at commit 3499001, extracted netlists. Our figure is the full Miller charge over the swing (Method).

| cell | corner | pin | attribute | ours (fF) | kit (fF) | error (%) | kit range (fF) | ours in range |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | typ_1p20V_25C | A | capacitance | 3.097 | 2.867 | +7.99 | none |  |
| sg13g2_inv_1 | typ_1p20V_25C | A | rise_capacitance | 3.096 | 2.919 | +6.07 | 2.576 to 3.266 | yes |
| sg13g2_inv_1 | typ_1p20V_25C | A | fall_capacitance | 3.097 | 2.816 | +9.98 | 2.570 to 3.245 | yes |
| sg13g2_nor3_1 | typ_1p20V_25C | A | capacitance | 3.030 | 3.011 | +0.62 | none |  |
| sg13g2_nor3_1 | typ_1p20V_25C | A | rise_capacitance | 2.998 | 2.970 | +0.93 | 2.787 to 3.243 | yes |
| sg13g2_nor3_1 | typ_1p20V_25C | A | fall_capacitance | 3.061 | 3.052 | +0.31 | 2.650 to 3.429 | yes |
| sg13g2_nor3_1 | typ_1p20V_25C | B | capacitance | 3.220 | 3.022 | +6.56 | none |  |
| sg13g2_nor3_1 | typ_1p20V_25C | B | rise_capacitance | 3.192 | 3.013 | +5.95 | 2.642 to 3.401 | yes |
| sg13g2_nor3_1 | typ_1p20V_25C | B | fall_capacitance | 3.249 | 3.032 | +7.16 | 2.607 to 3.378 | yes |
| sg13g2_nor3_1 | typ_1p20V_25C | C | capacitance | 3.157 | 2.899 | +8.90 | none |  |
| sg13g2_nor3_1 | typ_1p20V_25C | C | rise_capacitance | 3.156 | 2.976 | +6.06 | 2.414 to 3.512 | yes |
| sg13g2_nor3_1 | typ_1p20V_25C | C | fall_capacitance | 3.157 | 2.821 | +11.91 | 2.566 to 3.018 | no |
| sg13g2_inv_1 | slow_1p08V_125C | A | capacitance | 2.978 | 2.703 | +10.21 | none |  |
| sg13g2_inv_1 | slow_1p08V_125C | A | rise_capacitance | 2.978 | 2.759 | +7.94 | 2.400 to 3.033 | yes |
| sg13g2_inv_1 | slow_1p08V_125C | A | fall_capacitance | 2.979 | 2.646 | +12.57 | 2.383 to 2.971 | no |
| sg13g2_nor3_1 | slow_1p08V_125C | A | capacitance | 2.903 | 2.807 | +3.40 | none |  |
| sg13g2_nor3_1 | slow_1p08V_125C | A | rise_capacitance | 2.877 | 2.809 | +2.41 | 2.636 to 3.018 | yes |
| sg13g2_nor3_1 | slow_1p08V_125C | A | fall_capacitance | 2.928 | 2.805 | +4.39 | 2.494 to 3.154 | yes |
| sg13g2_nor3_1 | slow_1p08V_125C | B | capacitance | 3.097 | 2.826 | +9.59 | none |  |
| sg13g2_nor3_1 | slow_1p08V_125C | B | rise_capacitance | 3.074 | 2.844 | +8.11 | 2.495 to 3.139 | yes |
| sg13g2_nor3_1 | slow_1p08V_125C | B | fall_capacitance | 3.120 | 2.809 | +11.09 | 2.456 to 3.187 | yes |
| sg13g2_nor3_1 | slow_1p08V_125C | C | capacitance | 3.036 | 2.738 | +10.92 | none |  |
| sg13g2_nor3_1 | slow_1p08V_125C | C | rise_capacitance | 3.036 | 2.803 | +8.31 | 2.290 to 3.190 | yes |
| sg13g2_nor3_1 | slow_1p08V_125C | C | fall_capacitance | 3.037 | 2.672 | +13.65 | 2.395 to 2.852 | no |

Three of our rise or fall capacitances lie above the kit's own range, by at most 0.6 fF (the C fall of sg13g2_nor3_1 at both corners and the A fall of sg13g2_inv_1 at slow_1p08V_125C).

### Leakage

Every input state of ours is compared with the kit's `leakage_power` row whose `when` covers it. The kit gives one row for B&C on sg13g2_nor3_1, which covers both !A&B&C and A&B&C, so that row is compared with each. At slow_1p08V_125C its 218.5 pW lies 1.05 % from our A&B&C and 16.45 % from our !A&B&C, so the kit's value is that of A&B&C. Leakage does not depend on the input edge. Every other state of ours lies 0.58 to 13.91 % below the kit's, the larger gaps at typ_1p20V_25C (build/kit-check/report.md).

## Run time

Almost all of the cost is transient analysis inside ngspice. A probe (not in CI) ran every arc deck of e64b3f0 again with ngspice's resource counts after each transient. No time point was rejected, so the largest internal step set the count of time points nearly everywhere. A run took about its window over its largest step, plus four or five time points after each corner of the input edge, at 2.2 to 2.5 Newton iterations a point. Each ngspice process also spent about 0.2 s of CPU reading the kit's model library before its first run.

The rule of e64b3f0 held the largest step to a sixth of the input edge's 20 to 80 % time over the whole window. At the least input slew (18.6 ps) that was 3.1 ps through windows of up to 25 ns, so the grid's first row took a third of the sweep's time, and its point with the most load took 12 % alone (2549 time points a run, against about 190 in the middle of the grid). Screening took 10 % of the transient time, and 28 % in the CLK arc of ovtri_oplnor3_1, which screens seven states.

Each cut below was run on the six cells at the three corners on 2 cores (`taskset -c 6,7 python -m ovtri.char --jobs 2`). The machine shares its cache and memory with other work, and the CPU of the unchanged code varied from 200 to 233 s over seven runs. So each cost is also given as the Newton iterations of every transient times the devices of its cell, a count that does not vary, and the kept setting was timed by running its decks and those of e64b3f0 in turn, job by job, on the same cores. The changes are those of `python -m ovtri.compare` against the tables of e64b3f0, at the points where the swept side state held. The worst energy change is given as a share of the table's largest value, because energies cross zero at the least slews.

| setting | device iterations (millions) | CPU on 2 cores (s) | delay worst (%) | slew worst (%) | energy worst (%) | capacitance worst (%) |
|---|---:|---:|---:|---:|---:|---:|
| e64b3f0 | 15.89 | 200 to 233 | | | | |
| input edge held by its corners, split to a sixth of its 20 to 80 % time | 12.22 | 175.0 | 0.04 | 0.09 | 0.13 | 0.02 |
| the same, split to a third | 11.19 | 173.2 | 0.04 | 0.07 | 0.11 | 0.01 |
| the same, not split | 11.06 | 164.6 | 0.04 | 0.07 | 0.12 | 0.02 |
| a third of the input edge, over the whole window | 13.22 | 186.1 | 0.04 | 0.06 | 0.05 | 0.01 |
| a tenth of the output slew bound, with the rule of e64b3f0 | 13.37 | 196.8 | 0.27 | 0.58 | 0.27 | 0.04 |
| both halved, with the rule of e64b3f0 | 10.53 | 166.1 | 0.27 | 0.58 | 0.29 | 0.05 |
| windows of three output slews | 14.15 | 221.7 | 0.00 | 0.00 | 0.80 | 0.14 |
| 25 ps of margin | 15.80 | 220.3 | 0.00 | 0.00 | 0.34 | 0.01 |
| 100 screening steps everywhere | 14.68 | 199.7 | 3.0 (a state dropped) | 20 (a state dropped) | 0.06 | 0.06 |
| corners split to a third, a tenth of the output slew bound | 8.23 | 136.0 | 0.27 | 0.58 | 0.28 | 0.05 |
| the same, a twelfth | 8.77 | 135.6 | 0.14 | 0.44 | 0.29 | 0.03 |
| the same, a tenth, with windows of three output slews | 8.02 | 125.9 | 0.27 | 0.58 | 0.84 | 0.11 |
| the same, a tenth, screening and sweep in one process | 8.23 | 105.7 | 0.27 | 0.58 | 0.28 | 0.05 |
| the same, screening that only fits windows at 100 steps (kept, b49cd1d) | 7.74 | 91.7 to 118.1 | 0.27 | 0.72 | 0.39 | 0.05 |
| kept, an eighth of the output slew bound | 7.24 | 113.1 | 0.47 | 0.96 | 0.42 | 0.06 |
| kept, with the three screened points taken into the tables | 7.72 | 138.7 | 0.34 | 0.92 | 3.11 | 0.06 |

The kept setting holds the input edge by its own corners, takes a tenth of the output slew bound as the largest step, runs screening and sweep in one process and screens at 100 steps where no side states are compared (Method). Its worst delay change is 0.27 % (the CLK fall of ovtri_oplnor3_1 at fast_1p32V_m40C, 2.51 ns and 1 fF), its worst slew change 0.72 % (the CLK rise of ovtri_oplinv_1 at fast_1p32V_m40C, same point), and the medians are 0.02 % for delays and 0.15 % for slews. Four table points of the NOR3's CLK rise took the other of its two swept states. Their delays moved by 0.10 % at most, but the table takes the slew and energy of whichever state is slower, so these points moved by up to 2.4 % in slew and 5.5 % of the table in energy. Run in turn with the decks of e64b3f0 on the same cores, its decks took 47.3 and 51.2 % less CPU in two probes. One process an arc saved 3.5 % of the CPU of e64b3f0 with the tables unchanged to the last digit. With the liberty and arcs checks of `signoff run` its Liberty passed 99 of 99 and 146 of 146 items, the worst table item 0.59 % from ngspice (0.79 % for the Liberty of e64b3f0 on the same items).

We dropped the rest for these reasons. Fewer screening steps where states are compared dropped one of the two swept states of the NOR3's CLK rise at typ_1p20V_25C, and the table lost up to 3.0 % of delay where that state was the slower. Shorter windows cut the tail of the supply and input charge (energy 0.8 % of the table, capacitance 0.14 %) and saved no CPU that the noise did not hide once the steps were cut. An eighth of the output slew bound saved no measurable CPU more and doubled the slew change. Taking the three screened points into the tables moved `fall_power` by 3.1 % of the table at the least slew and load. Both edges of a point in one transient were not tried again, because an earlier form gave errors of up to 4.5 % (Method).

The cost of e64b3f0 was close to 0.011 s of CPU per device and transient. Counted that way, with one swept state per output edge where a cell has one sensitising state and half as many again where it has several, the whole planned library of 19 cells comes to 13.6 times the device transients of the six cells. The drive-4 NOR3 and the two AOI22 drives take 60 % of it. On this machine the six cells took 110.6 s on 2 cores with e64b3f0 (mean of seven runs) and 48 to 62 s with b49cd1d (three runs), so the whole library would take about 25 minutes before and 11 to 14 minutes after. Scaled from the 28 minutes that the `.ci/run` of b35ee9c gave for the shaped edge, the two timed probes give 13.7 to 14.8 minutes. The plan gives the tables and the OPL input checks 18 minutes together on 2 cores, 15 and 3 in design review T3 (14 and 4, the checks with the CLK pulse widths, in its budget table). With the checks' 5.9 minutes (OPL input checks, above) the whole library would take 17 to 21 minutes of characterisation on 2 cores, against the 18 minutes of both budgets together. The tables were cut first, as the plan asks, and the checks stay above their own 3 minutes (pending as `plan:budget:characterisation`). In a `.ci/run` on a fresh clone of commit 0653367 on 2 cores, `make lib` took 88 s for the six cells, tables and checks together, where a `.ci/run` of e64b3f0 on 2 cores took 65 s for the tables alone (architecture, Budgets). The checks' own cost is set by the count of transients (at most four a point) and by about 50 ms of ngspice overhead a transient. A largest step of a 300th of the window in place of a 150th would cost about a third more (OPL input checks, Accuracy and cost of the search).

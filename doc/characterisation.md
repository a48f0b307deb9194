# Characterisation

`ovtri.char` (`make lib`) characterises every cell of the library from the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the kit's models (cornerMOSlv.lib, sections mos_tt, mos_ss and mos_ff, and the PSP OSDI files). `ovtri.liberty` writes the three Liberty files from its results through a jinja2 template, and `ovtri.verilog` takes the specify delays from the typical one.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C | lib/ovtri_typ_1p20V_25C.lib |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C | lib/ovtri_slow_1p08V_125C.lib |
| fast_1p32V_m40C | mos_ff | 1.32 V | -40 C | lib/ovtri_fast_1p32V_m40C.lib |

## Method

Each arc's tables are 7 by 7 on the kit's index grid, which `ovtri.char` reads from the kit's own Liberty of that corner (template TIMING_DELAY_7x7ds1, input slew 18.6 ps to 2.51 ns, load 1 fF to 300 fF). Delays are taken at 50 % of VDD and slews from 20 to 80 %, and the input is a straight ramp whose 20 to 80 % time is the index value, as in the kit's Liberty (slew_derate_from_library 1).

- Every input edge is its own transient, which starts from the operating point of its starting state. The PWL source and the load are changed with `alter`, so no run needs a `reset`. An earlier form ran both edges in one transient, and the second edge then started with the floating nodes of the NOR3's PMOS stack still where the first edge had left them. It gave the A rise at slow_1p08V_125C up to 4.5 % faster than a start from rest.
- The slowest side state of each arc and output edge is chosen by screening every sensitising state at two grid points (least slew with most load, most slew with least load). A state that is slowest at either point is swept over the whole grid, and each table entry is that of the slowest swept state at that point. Only the CLK arc of ovtri_oplnor3_1 has more than one sensitising state (seven). Its fall is slowest with A alone high at every corner. Its rise is slowest with A and B high at one screening point and with A, B and C high at the other at typ_1p20V_25C and slow_1p08V_125C, so both are swept there.
- A third screening point (least slew, least load) fits the windows. The output slews at the three points bound each grid point's output slew, and the window is the input ramp plus four such slews plus 50 ps. A run whose output is not within 2 % of VDD of its rail at the window's end fails, so a short window cannot pass.
- The largest internal step is a twentieth of the bounding output slew and a tenth of the input ramp. All grid points of one arc run in one ngspice process, with one thread, in a run folder of their own, and the arcs run in a process pool as wide as the machine.
- Pin capacitance is the charge drawn from the input source over the swing, over every swept run. `rise_capacitance` and `fall_capacitance` are the means for each input edge, and `capacitance` is their mean.
- The internal energy of an edge is the supply energy over the run, less the leakage of the starting state over the run and, for a rising output, less VDD times the charge that flows into the load. The load's charge is integrated on the same time points as the supply current, so their integration errors cancel. It is written as `rise_power` for a rising output and `fall_power` for a falling one. A fast input edge couples charge back into VDD through the PMOS gate, so `fall_power` is slightly negative at the least slews (-0.63 fJ for ovtri_inv_1 at typ_1p20V_25C). The kit's tables split a cycle's energy more evenly between the edges, and the sum of the two edges is what `signoff` compares.
- Leakage is the power from every source at the operating point of each input state, high inputs included. Gate leakage from the inputs matters at fast_1p32V_m40C, where the channels hardly leak. With all four inputs of ovtri_oplnor3_1 high it is 638 pW in all, against 32 pW from VDD alone. Every input state has a `leakage_power` group with its `when`, so OPL cells have their CLK-low and CLK-high states, and `cell_leakage_power` is the mean of the states.

## Checks

| figure | compared with | result |
|---|---|---|
| delay and slew tables | `signoff run` arcs, fresh ngspice at one grid point and at sharp bends | 72 items at the three corners, worst 0.75 % (slew of the ovtri_oplinv_1 A fall at fast_1p32V_m40C), against the check's 5 % (`.ci/run` on a fresh clone of d27f445, 2 cores) |
| rise plus fall energy, pin capacitance, three leakage states | `signoff run` arcs | energy within 0.55 % in 9 items, every pin capacitance inside or within 0.1 % of the range over side states that ngspice gives in 21 items, and 23 leakage states equal as printed, against the check's factor of 1.35 (same run) |
| leakage of a state that `signoff` does not simulate | a 4 ns transient of the held state, power from every source averaged over its second half (`tests/test_char.py`) | ovtri_oplnor3_1, !A&B&C&CLK at slow_1p08V_125C, 733.0 pW from both, ratio 1.000000 |
| step and window constants | the same cells with four times the steps, at slow_1p08V_125C and typ_1p20V_25C | ovtri_oplnor3_1 and ovtri_oplinv_1, worst delay 0.11 %, slew 0.9 % and energy 0.82 fJ (7 % of 11.6 fJ, the NOR3's CLK rise at typ_1p20V_25C), a probe on the code of d27f445 with the step constants raised, not in CI |
| FO4 delay of the datasheets | a second simulation of an extracted FO4 stage (`tests/test_datasheet.py`) | ovtri_inv_1 within 4 % on both edges, the CLK arc of ovtri_oplinv_1 within 3 % on both edges, ovtri_oplnor3_1 fall within 5 %, and its rise 11 % short of the Liberty's 203 ps on the NOR3 order kept at 45 ps (222 ps on the order before), a listed miss (design review C8) |
| specify delays | the typical table entry at the second slew and second load (`tests/test_liberty.py`) | equal as printed |

## Run time

The six cells take 192 s of ngspice CPU at the three corners, of which ovtri_oplnor3_1 takes 145 s, ovtri_oplinv_1 35 s and ovtri_inv_1 10 s (`make library` on a clean clone of d27f445, 6 cores, 35 s wall). In the `.ci/run` of the same commit on 2 cores `make lib` took 108 s.

The cost is close to 0.011 s of CPU per device and transient. Counted that way, with one swept state per output edge where a cell has one sensitising state and half as many again where it has several, the whole planned library of 19 cells would need about 2500 s of CPU, or about 24 minutes on 2 cores. The drive-4 NOR3 and the two AOI22 drives take 60 % of it. This is twice the plan's budget of 12 minutes, and the row `plan:budget:characterisation` in signoff/pending holds it. A probe with half the steps saved 37 % of the time at 1.9 % slew error.

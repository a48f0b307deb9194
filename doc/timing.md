# Timing OPL cells in OpenSTA

An OPL cell's CLK is a clock pin with edge arcs in our Liberty (doc/characterisation.md), so each phase stops at the cells it clocks. Three more things must be right before OpenSTA's figures for an OPL path mean anything, and a generic SDC gets each of them wrong. `ovtri.sdc` writes them for a Verilog netlist of our cells:

    python -m ovtri.sdc NETLIST --out block.sdc [--period 2.0] [--step 0.045] [--transition 0.0186]

- CLK is the one clock. It is created on the input port of the first phase, and every later phase input is a generated clock of CLK (`-divide_by 1`) whose source latency is its step, one step per level. Independent clocks with waveform offsets make OpenSTA capture every OPL input check at time 0 (design review T1, and the table below).
- The falling edge of every phase is a false path, because it launches only the precharge.
- The data arc from every input that an earlier OPL level drives is disabled (`set_disable_timing -from PIN -to Y`). During evaluation such an input can only fall, and its fall only keeps Y high. OpenSTA ignores `when` in its path search and would otherwise time the gate as switching (design review T2). Inputs driven by static logic, or by an OPL cell whose CLK a tie holds, keep their arcs.

The level of a phase is found from the netlist. A phase whose OPL cells are driven by OPL cells of other phases comes one step after the latest of them. The default step is the speed bench's CI step of 45 ps. The default phase transition is 18.6 ps (20 to 80 %), the least input slew of the Liberty grid, because OpenSTA extrapolated the CLK arcs without a warning at the speed bench's 12 ps. Input and output delays are left to the user.

`ovtri.sdc` fails with a message on a netlist that it cannot read (an ANSI port list, a bus, an `assign`, a positional connection, a second module), on a cell that is not ours, on a CLK pin driven by anything but an input port or a tie, on two OPL levels of one phase, on phases that feed each other in a loop, and on a step and phase edge that do not fit in CLK's high half. Phases made on the chip by ovtri_clkdly_1 and ovtri_clkand_2 will be generated clocks through that chain once those cells exist (pending as `plan:flow:sdc_phase_chain`).

## The block

`make block-sta` (`ovtri.sta`) times the routed block's netlist (build/block/block.v) at the three corners with the SDC that `ovtri.sdc` writes for it. It runs once with pin loads only and once with the SPEF that OpenRCX extracts from the routed block with the kit's pattern rules (IHP_rcx_patterns.rules). `ovtri.arrival` simulates the same netlist in ngspice on the extracted cells at typ_1p20V_25C and slow_1p08V_125C, with the same ideal phases (the same step, and a straight 0 to 100 % ramp of 31 ps, which is 18.6 ps from 20 to 80 %). It runs once with no wire and once with each net's total capacitance from the SPEF, coupling included, lumped at the net. Input a is held low, so chain2 and chain4 fall and the last output y4 falls on clk4. Each arrival is measured from CLK's 50 % point in the second of two cycles, because the first starts from an operating point that leaves the foot nodes near VDD.

The arrival is the latest event at the last OPL output (chain4/Y) that a phase edge launches, read with `report_arrival`. Events from inputs without an input delay are listed apart. Everything below is from `make block-sta` on the tree of commit 989969b, whose arrivals equal those of commit 9297440 but for 0.1675 ns in place of 0.1674 ns at fast_1p32V_m40C with the wire, after the tables' cost cut.

| corner | loads | OpenSTA (ns) | ngspice (ns) | OpenSTA over ngspice | last level, OpenSTA against ngspice (ps) |
|---|---|---:|---:|---:|---:|
| typ_1p20V_25C | pins | 0.1722 | 0.1685 | +2.2 % | 37.2 against 33.5, +11.0 % |
| typ_1p20V_25C | pins and wire | 0.1804 | 0.1772 | +1.8 % | 45.4 against 42.2, +7.6 % |
| slow_1p08V_125C | pins | 0.1908 | 0.1859 | +2.6 % | 55.8 against 50.9, +9.6 % |
| slow_1p08V_125C | pins and wire | 0.2045 | 0.2004 | +2.0 % | 69.5 against 65.4, +6.3 % |
| fast_1p32V_m40C | pins | 0.1619 | not run | | |
| fast_1p32V_m40C | pins and wire | 0.1675 | not run | | |

At every corner and in both runs the event is chain4/Y falling, launched by the rising edge of clk4, the only clocks are CLK and clk2 to clk4, and no OPL output carries a clock (`sta::is_clock` on every OPL output, and no path through chain4/Y starts at a clock port). `tests/test_block_sta.py` holds all of these, and every arrival within 10 % of ngspice.

Note that 135 ps of each arrival is the ideal latency of clk4, which OpenSTA and ngspice share, so the last level's own delay after clk4 is the sharper comparison. It is within 10 % everywhere except with pin loads alone at typ_1p20V_25C, where OpenSTA gives 11.0 % more (a listed miss, pending as `plan:case:sta_last_level_delay`). The tables load the cell with the full Miller capacitance of the NOR3's A pin, which may explain part of it, as in the datasheets' FO4 figures (design review C9), and a larger wire load hides it. We have not studied it further.

## OPL input checks

Each data input of an OPL cell has a `non_seq_setup_rising` fall constraint against CLK in the Liberty (doc/characterisation.md, OPL input checks). OpenSTA checks the input's fall against the rise of the phase on the cell's CLK: the data required time is the phase's latency less the constraint, which is negative where the input may fall after the phase rises. `make block-sta` reads every setup-type check with `report_checks -format end` and reports the least slack and its pin. The block's three checks are those of chain2/A to chain4/A, each against its own phase.

| corner | loads | worst check slack (ns) | at |
|---|---|---:|---|
| typ_1p20V_25C | pins | 0.0339 | chain2/A |
| typ_1p20V_25C | pins and wire | 0.0288 | chain4/A |
| slow_1p08V_125C | pins | 0.0279 | chain2/A |
| slow_1p08V_125C | pins and wire | 0.0200 | chain4/A |
| fast_1p32V_m40C | pins | 0.0367 | chain2/A |
| fast_1p32V_m40C | pins and wire | 0.0330 | chain4/A |

These are from `make block-sta` on the tree of commit 989969b. With pin loads at typ_1p20V_25C chain1 falls 37.2 ps after CLK and chain2 may take its input's fall until 26.1 ps after clk2 rises, 45 ps after CLK, so 33.9 ps are left. A hand calculation from the typical Liberty (chain1's fall and fall transition at chain2/A's capacitance and an 18.6 ps phase, then chain2's check at that transition) gives the same slack within 0.2 ps (`tests/test_block_sta.py`). The checks are taken at 1 fF on Y, where the held output sags most, so these slacks are safe for the block's heavier loads.

A copy of flow/block.v with chain3 on clk2, chain2's phase, timed with the block's SDC (`tests/test_block_sta.py`), fails chain3's check by 11.1 ps at typ_1p20V_25C, because chain3's input falls 37.2 ps after its phase rises.

## Each rule against its fault

`tests/test_block_sta.py` times copies of the block's SDC and Liberty, each without one rule, on the routed netlist with pin loads.

| rule left out | what OpenSTA then reports | the fault |
|---|---|---|
| none | only falls, launched by rising phases, the latest at 0.1722 ns (typ_1p20V_25C) | |
| false path of the falling phases | the precharge rise launched by clk4 falling, at 1.1718 ns (typ_1p20V_25C) | an arrival 7.0 times ngspice's |
| disabled arcs from earlier OPL levels | a rise launched by CLK through the data arcs at 0.2203 ns (slow_1p08V_125C) | an arrival 18 % after ngspice's |
| CLK a clock pin with edge arcs (the Liberty before this model) | every OPL output carries a clock, and 98.5 % of the power is clock power (typ_1p20V_25C) | clocks on the outputs |
| phases as generated clocks of CLK | every input check captured at time 0, with slacks of -0.0111, -0.0561 and -0.1011 ns at chain2/A to chain4/A (typ_1p20V_25C) | a false failure of every check; the fault `sdc_phases_as_waveform_offsets` |

Without the disabled arcs at typ_1p20V_25C each data arc is shorter than the step, so the data path ends before clk4's event, and the faults show only as rises at chain4/Y launched by CLK (0.1386 ns) and clk3 (0.1601 ns), which no OPL output makes during evaluation.

## Power

OpenSTA's power report puts the OPL cells among the combinational cells now (100 % combinational, 0 % clock at every corner), where the typical Liberty of commit 0297952, before this model, gave 98.5 % clock power with pin loads and 98.6 % with the SPEF in a probe on the same netlist and SDC (not in CI). The test's copy of today's Liberty with combinational CLK arcs gives the same 98.5 %. Both use OpenSTA's default activities. An OPL output that falls in evaluation rises again in every precharge, so a power figure for a real block needs `set_power_activity` on those nets.

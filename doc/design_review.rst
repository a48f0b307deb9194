Design review table
===================

This table follows the reviews of the plan, *ovtri architecture*. Rows R1 to
R11 are the findings in the opening table of *Design review of the ovtri
plan*, and rows S1 to S4 come from the second plan review. Rows P1 to P11
come from the section "Review of the first drawn cells" of *Design review of
the ovtri plan*. P1 to P8 were found when the six central cells were probed
on their extracted netlists, in a probe block, with planted faults and with
bad inputs. P9 to P11 were found in a later reading of the changed plan,
with small ngspice probes and the kit's rule values. P12 to P15 come from
the section "Review after the generator, the speed bench and the guard rules"
of the same document. The fixes of the P rows
stand in the sections Sizing, Cell generator, Clock phases, Speed study,
Block, and Build and test of *ovtri architecture*. Rows G1 to G6 come from a
probe of the cell generator, which drew descriptions beyond the library and
ran them through signoff drc, abutment, lvs and lef in a scratch clone. Rows
V1 to V5 were found while the guard-rule check ``ovtri.rules`` was built and
run on the built cells, on broken copies of them and on the kit's
``sg13g2_inv_1``. V6 and V7 were found while the cases of P15 were written.
Rows O1 and O2 come from the diffusion order study of P14. Rows C1 to C8
were found while the characteriser ``ovtri.char``, the Liberty writer and
the datasheets were built, by ``signoff run`` on the first Liberty, by
step and window probes against runs with four times the steps, and by
the tests of these parts. Rows B1 to B5 were found while the routed block
(``flow/block.tcl``, ``ovtri.block``, ``ovtri.stream``) was built and run
with broken inputs and probe settings, and rows B6 to B10 by a reviewer
who ran the flow with broken inputs and changed copies of its code in a
scratch clone. Rows F3, F4, F5, F8 and F10 come from the section of
*Design review of the ovtri plan* on the fourth review, and rows O3 and
B11 to B13 were found while those repairs were built. Rows F2, F9 and F11
come from the same section, and rows K1, K2, K3 and C9 were found while the
input edge, the kit check and the datasheets of those rows were built. Rows
F1, F6, F7, T1, T2 and T5 come from the same section, and rows Q1 to Q8
were found while the Liberty's timing model, ``ovtri.sdc``, ``ovtri.sta``
and ``ovtri.arrival`` were built and run on the routed block. Row Q9 is a
mutation draw over that code. Rows T3 and T4 come from the same section,
and rows I1 to I5 were found while the OPL input checks (``ovtri.checks``)
and the block's check slack were built, by probes of the search against
dense sweeps and a fine bisection, and by their tests. Row Q10 is a
mutation draw over that code.

For each finding the table names the test or run that covers it, or the
pending key of the plan item that will cover it when nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The block held only the benchmarks, the phase chain, ties, taps and
       fill. Cells the loop does not pick (the NAND2, the static inverter and
       buffer, unused drives) were left unplaced and would fail the routed
       check.
     - high
     - A fixed section of the block holds one instance of each row cell that
       the benchmarks leave out.
     - Not covered yet. The ``routed`` item of ``signoff run`` will cover it
       once the block exists (``plan:flow:block``, pending as
       ``ovtri:routed:run``).
   * - R2
     - With phases one buffer delay apart, the OPL chains are slower than
       the same chains built from static kit cells. Nothing glitches at such a step, so the loop
       never doubles a gate.
     - high
     - The phase step is sized to 10 to 30 ps at tt, well below the evaluation
       delay of one OPL gate. It is chosen from a sweep of path delay and
       lowest high output against step, with phases taken in parallel from
       CLK as the fallback.
     - Not covered yet. The clocking step sweep (``plan:study:clock_step``)
       and the stretch row ``plan:stretch:or3x4_speedup`` will cover it.
   * - R3
     - If each phase is delayed on both edges, the first phase falls first
       and its output precharges while the next level still evaluates. That
       level's output is then pulled low at all three corners.
     - high
     - Phases rise one step apart and fall together. Each phase is an
       ``ovtri_clkand_2`` of CLK and one tap of the delay chain. The glitch
       window runs from the rising edge of the phase to the falling edge of CLK.
     - Not covered yet. The three no-glitch specification rows at each
       corner will cover it once the loop bench exists
       (``plan:bench:opl_loop``) and the phase driver is drawn
       (``plan:cell:ovtri_clkand_2``).
   * - R4
     - With a good step no benchmark glitches in its first run. The trace is
       then empty, and a loop that skips the doubling writes the same trace.
       The skip-doubling fault cannot fail.
     - high
     - The loop test adds a case in ``tests/cases/`` that starts all levels
       on one phase with 10 fF on the first output. Its trace is worked out
       by hand.
     - Not covered yet. The one-phase trace case
       (``plan:study:loop_trace_case``) and its fault
       (``plan:fault:loop_no_doubling``) will cover it.
   * - R5
     - Doubling the glitching gate deepens its own glitch, because its
       pull-down grows and its late input slows. Doubling the driver of the
       late input lifts the output instead.
     - medium
     - The loop keeps the rule of the OPL paper. ``ovtri.opl --double
       driver`` runs the other rule as a study reported beside it. A gate
       already at its largest drive is recorded and not doubled.
     - Not covered yet. The driver-doubling study
       (``plan:study:double_driver``) and the trace test
       (``plan:study:loop_trace_case``) will cover it.
   * - R6
     - A one-site cell drawn with the ring hole of the template leaves a hole 0.18 um
       wide, which breaks Act.b, pSD.b and pSD.l. Leaving the Activ out
       instead puts the neighbouring rings 0.18 um apart.
     - high
     - One-site cells are drawn as solid ptap1 and ntap1 bars that merge
       with the neighbouring rings. OVT.ring exempts cells with no devices.
     - In part. ``ovtri_tap_1`` is one site of solid bars with no hole and
       passes drc and abutment in ``signoff run signoff/ovtri.toml``. Its
       ties to the wells are judged only in the LVS of the routed block,
       because ``signoff`` lvs does not judge a tap's well ties in its own
       cell (its lvs note reads "a tap's ties to the wells are not judged in
       its own cell"). The routed block does not exist yet
       (``plan:flow:block``). The cell named for this row,
       ``ovtri_fill_1``, is not built yet (``plan:cell:ovtri_fill_1``), and
       OVT.ring exempts ``ovtri_tap_1`` in ``tests/test_rules.py``
       (``test_cell_without_devices_is_exempt_from_holes``).
   * - R7
     - With finger limits of 0.85 and 1.27 um the gate contact pad sits
       0.07 um from the Activ. The poly of a full finger is then a T within
       0.18 um of the Activ, which breaks OVT.gate.
     - medium
     - The limits are 0.74 um for NMOS and 1.16 um for PMOS, which keep the
       pad 0.18 um from the Activ. NMOS and PMOS Activ are then 2.18 um
       apart.
     - In part. The limits are in ``ovtri.template``. In
       ``tests/test_conformance.py``, ``test_fingers`` checks that each
       Activ finger lying wholly in its ring hole stays inside the
       template's window (0.48 to 1.22 um for NMOS, 3.40 to 4.56 um for
       PMOS), which bounds its width by the limits. ``test_gate_pads``
       requires all GatPoly within 0.18 um of such a finger, in x or y, to
       be straight stripes of the gate length that cross the finger, so a
       pad closer than 0.18 um fails above, below or beside the finger, and
       the number of gates found must equal the number in the cell's
       description. Hand-made shapes 0.01 um inside the gap fail and shapes
       at the gap pass. Activ that leaves its hole or merges with a ring is
       skipped by both tests, and only the gate count would notice it.
       OVT.gate runs on every cell and pair in ``make rules``, and
       ``tests/test_rules.py`` plants a GatPoly bump 0.17 um past the Activ,
       which fails, and one at 0.18 um, which passes
       (``test_gate_jog_just_inside_the_straight_length_fails_and_at_it_passes``).
       The measured NMOS to PMOS Activ spacing of 2.18 um is held to the
       template arithmetic in
       ``test_measured_values_equal_the_template_arithmetic``.
   * - R8
     - Characterisation with all side states swept takes about 21 minutes
       on 2 cores for three corners, against 12 minutes in the budget.
     - high
     - Each sensitising state is screened at two grid points and only the
       slowest is swept over the grid, with the transient window sized for
       each point. The CI time is measured on each issue.
     - Not covered yet. There is no characterisation
       (``plan:view:liberty``). ``.ci/run`` prints the CI time of each step,
       which will show the characterisation step once it is built.
   * - R9
     - The critical-charge bench over all corners, nodes, phases and input
       states takes 22 to 48 minutes on 2 cores inside ``signoff run`` and
       pushes CI past its 60 minutes.
     - high
     - Upsets run at the slow corner only, over at most two chosen states
       per node and phase, from a bracket around C VDD / 2. Each cell runs
       in one ngspice process, and only inside ``signoff run``.
     - Not covered yet. The upset bench is not built (``plan:bench:seu``).
       ``.ci/run`` prints the CI time of each step.
   * - R10
     - A stretch row gives ``signoff`` no item. A pending row keyed
       ``ovtri:spec:or3x4_speedup`` then covers nothing, and ``signoff``
       fails the run.
     - medium
     - Plan items not built yet and stretch figures not met are keyed
       ``plan:KIND:NAME``.
     - Covered. The pending list keys stretch rows and unbuilt items as
       ``plan:KIND:NAME`` (for example ``plan:stretch:or3x4_speedup``), and
       any ``signoff run`` in CI would fail on a pending row under which
       nothing fails.
   * - R11
     - At 125 C the leakage states of one clock level of the OPL NOR3 lie
       within 5 % of each other. A fault that exchanges two such states can
       pass a 5 % check.
     - medium
     - The planted fault exchanges a CLK-low state with a CLK-high state.
       These differ by a factor of three to ten.
     - Not covered yet. The fault (``plan:fault:leakage_state_exchange``)
       waits for the hot-corner leakage bench (``plan:bench:leakage_hot``).
   * - S1
     - The fixed input sequence of the multiplexer can miss the one state in
       which the AOI22 glitches (S = 1, D0 = 1, D1 = 0, where its phase
       rises while !S is still high). mux2_no_glitch can then pass without
       seeing it.
     - high
     - The loop and the final figure run all eight states of S, D0 and D1,
       each from precharge, and report the lowest high output over all of
       them.
     - Not covered yet. ``plan:case:mux2_all_states`` comes with the loop
       bench (``plan:bench:opl_loop``). The AOI22 is not drawn yet
       (``plan:cell:ovtri_oplaoi22_1``).
   * - S2
     - If the loop tunes the circuit separately at each corner, each corner
       can end with a different circuit. No single netlist then has to pass all three
       corners.
     - high
     - Each doubling and move is decided on the worst of the three corners.
       One set of drives and phases is frozen per benchmark, used in the
       block, and that same netlist is measured at each corner.
     - Not covered yet. ``plan:case:one_circuit_all_corners`` comes with
       ``plan:bench:opl_loop`` and ``plan:flow:block``.
   * - S3
     - The no-glitch rows can pass with ideal phases that the real phase
       drivers do not deliver. A drive-4 NOR3 loads its phase about four
       times as much as a drive-1 NOR3, which is worth roughly 10 ps of a
       10 to 30 ps step.
     - medium
     - The reported figures drive each level from the extracted
       ``ovtri_clkdly_1`` chain and ``ovtri_clkand_2`` drivers with their
       real loads. Ideal phases are used only to explore the step.
     - Not covered yet. ``plan:case:real_phase_drivers`` needs the two
       clock cells (``plan:cell:ovtri_clkdly_1``,
       ``plan:cell:ovtri_clkand_2``) and ``plan:bench:opl_loop``.
   * - S4
     - The critical-charge bench states no load on Y. At 1.08 V each fF on
       Y adds about 0.54 fC, so the load alone can decide the 5 fC row.
     - medium
     - qcrit_min_fc and the kit cells it is compared with take 1 fF on Y,
       the least load of the Liberty grid. The load is printed in the
       report.
     - Not covered yet. ``plan:case:qcrit_load`` comes with the upset bench
       (``plan:bench:seu``) and the kit comparison
       (``plan:study:seu_kit_compare``).
   * - P1
     - With a foot as narrow as the logic device (0.74 um), the extracted
       ``ovtri_oplinv_1`` fell 2.0 times slower than sg13g2_inv_1 at FO4
       (68 ps against 34 ps at tt). A chain of four was only 1.47 times
       faster than four kit inverters at a 10 ps step.
     - high
     - At drive 1 the foot is two 0.74 um fingers, and every logic NMOS is
       one finger.
     - Covered. ``ovtri_oplinv_1`` and ``ovtri_oplnor3_1`` have a foot of
       two 0.74 um fingers (``test_sizing_of_the_opl_cells`` in
       ``tests/test_generator.py``), and the speed bench runs at every
       corner in ``signoff run``. At the CI step of 45 ps (commit 21fd55e)
       the inverter chain is still slower than the kit's at fast_1p32V_m40C
       (0.86), which ``ovtri:spec:speed_inv_speedup`` keeps open. Alone, the inverter's FO4 fall is 1.63 times the kit's in a
       probe at tt, against about 1.1 times expected, which
       ``plan:stretch:oplinv_fo4_fall`` keeps open (``doc/speed.md``).
   * - P2
     - With a phase step of 10 to 30 ps, held outputs of 10-gate FO4 chains
       sagged to 0.60 to 0.62 V at tt, which is the switching point of the
       next gate. The chains then took 1.5 to 2 times longer to settle than
       their 50 % crossing showed.
     - high
     - The step is chosen to keep every held output at 0.7 VDD or more
       (35 to 50 ps at tt in the sizing study). Speedups are quoted on the
       settled delay, and the VDD/2 floor of the specification is kept.
     - Covered for the speed chains. ``make speed-sweep`` gives the least
       step that holds 0.7 VDD for each chain and corner, with the VDD/2
       figures beside them (``doc/speed.md``). The own rows
       ``speed_inv_held_floor`` and ``speed_nor3_held_floor`` hold 0.7 VDD
       at the CI step at every corner in ``signoff run``, and the speedups
       are quoted on the settled delay. The benchmarks' rows wait for the
       loop (``plan:spec:held_output_floor``), and the clocking study on
       the real phase chain is ``plan:study:clock_step``.
   * - P3
     - Kit cells are too slow to give the step. At tt and light load,
       sg13g2_buf_1 and a pair of sg13g2_inv_1 take 57 to 68 ps.
     - medium
     - ``ovtri_clkdly_1`` is sized for the chosen step from the same
       devices as the OPL gates.
     - Not covered yet. The delay cell (``plan:cell:ovtri_clkdly_1``) and
       the clocking step sweep (``plan:study:clock_step``) will cover it.
   * - P4
     - CLK and A exchanged in ``ovtri_oplinv_1``, in layout and schematic
       together, passed every check, because !(CLK & A) is symmetric in
       its two inputs.
     - high
     - A test over each extracted OPL netlist holds the foot on VSS and the
       precharge device between VDD and Y.
     - Covered. ``tests/test_foot.py`` reads build/extracted/CELL.spice of
       every OPL cell. The CLK NMOS must have one terminal on VSS, the CLK
       PMOS must lie between VDD and Y, and no other device may be on CLK.
       ``test_exchanged_inverter_fails`` applies
       ``tests/cases/oplinv_clk_a_exchange.patch`` to a copy of the
       project, builds and extracts the inverter there, and requires the
       check to report its foot. The ``[[fault]]`` entry
       ``clk_a_exchange_inv`` of ``signoff/ovtri.toml`` plants the same
       patch in ``signoff run``, where ``make foot`` must fail.
   * - P5
     - A gate moved by 0.05 um in the hand-typed coordinates passed every
       pytest case and was caught only by the kit's DRC. Series stacks at
       drive 2 and 4 cannot be wired in Metal1 alone, because poly may not
       cross the rings.
     - high
     - Cells are generated from one diffusion string per island, with
       fingers, shared gate pads and poly jumpers in the channel between
       the rings.
     - Covered for drive 1. ``ovtri.generator`` places every cell from its
       diffusion strings, so no description holds a coordinate. In
       ``tests/test_generator.py``, ``test_description_gives_the_schematic``
       merges each description's fingers and compares the device list with
       the CDL, and ``test_gate_moved_by_50_nm_breaks_a_rule`` moves the A
       gate of a drawn ``ovtri_oplinv_1`` by 0.05 um toward its nearest
       contact and requires the contact-to-gate rule (Cnt.f) of the
       drawn-geometry test to fail on both contact rows.
       ``signoff run`` passed drc, abutment and lvs on the six generated
       cells. Drive 2 and 4 of the OPL cells are not drawn yet (the
       ``plan:cell:`` rows of the drives issue).
   * - P6
     - In a routed probe block with vertical tracks at offset 0, half of
       the Metal2 segments were jogs off the grid. The first router pass
       left 101 violations, against 7 with an offset of 0.24 um.
     - medium
     - Tracks in x have an offset of 0.24 um, which the flow reads from
       the template.
     - Partly covered. The template constants ``TRACK_X_OFFSET`` (0.24 um)
       and ``TRACK_X_PITCH`` place every pin column, and
       ``test_drawn_cell_keeps_the_rules`` and
       ``test_every_pin_has_two_via_landings`` in
       ``tests/test_generator.py`` hold each pin on that grid with two Via1
       landings. No flow reads the offset for its tracks yet. The routed
       block (``plan:flow:block``, pending as ``ovtri:routed:run``) will
       cover it.
   * - P7
     - A gap of one site between two cells of a row broke Act.b and pSD.b,
       and a gap of two sites broke NW.b.
     - high
     - Every gap in a row is filled before stream-out.
     - Not covered yet. The ``routed`` item of ``signoff run`` will cover
       it once the block exists (``plan:flow:block``, pending as
       ``ovtri:routed:run``).
   * - P8
     - ``make library`` installed the package with pip build isolation,
       which fetched setuptools from the index on every run. With no
       network the build failed even when every package was present.
     - medium
     - The Makefile installs nothing, and ``.ci/run`` installs the Python
       packages.
     - Covered. ``PIP_NO_INDEX=1 make test`` with an empty HOME passed on
       a copy of the work tree, on a machine that has the packages, while
       the repairs of the first review were made. CI runs ``.ci/run``,
       which installs the packages and then the same ``make test``.
   * - P9
     - Moving one gate from drive 1 to drive 4 adds 15.5 fF of CLK load to
       its phase. At ss that phase rose 24 ps late, the next step shrank
       from 60 to 35 ps, and the worst held output of an FO4 chain fell
       from 0.72 to 0.68 VDD, below our own floor. The loop acts only below
       VDD/2 and did not see it.
     - high
     - Once the loop has chosen the drives, every phase net is padded to
       the CLK load of the heaviest phase with spare OPL inverters. The
       step is measured at the CLK pins, and the figures use the padded
       netlist.
     - Not covered yet. The padding case (``plan:case:phase_padding``)
       will cover it, with our own 0.7 VDD rows
       (``plan:spec:held_output_floor``) judged on the padded benchmarks.
   * - P10
     - The channel holds one poly jumper at any x, because two need
       0.92 um and the channel is 0.48 um. Mirrored, the NAND2 stack with
       its foot orders its gates A B CLK CLK B A, and its joins need two
       jumpers at the x of CLK. ``ovtri_oplnand2_2`` could then not be
       wired, and neither could the NOR3 pull-up at drive 2.
     - high
     - In stacks of three the fingers of each device are placed side by
       side. The generator counts the joins at each x and fails at
       description time when a cell needs more than the channel holds. A
       short Metal2 strap, listed as OBS in the LEF, is the last resort.
     - Covered at description time. The generator joins a net's columns
       with Metal1 in the channel where no other column stands between
       them, else with one GatPoly jumper, and fails with "needs two
       channel jumpers" when two jumpers would meet at one x.
       ``test_every_cell_needs_at_most_one_jumper_at_any_x`` runs the count
       over every library cell, and
       ``test_nested_stack_needs_two_jumpers_and_fails_at_description_time``
       gives the mirrored NAND2 stack with its foot at drive 2, which must
       fail so. Side-by-side fingers for stacks of three and the Metal2
       strap are not built yet. They come with the drives issue, whose
       cells are still ``plan:cell:`` rows.
   * - P11
     - The speed bench takes about 270 s of CPU a corner (51 s for one
       chain of OPL NOR3s at ss), which is about 7 minutes on 2 cores for
       three corners. The budget had no room for it.
     - medium
     - The step sweep runs outside CI. CI runs the chosen step only, with
       one ngspice process a corner, and the three load copies of a gate
       are one instance with m = 3.
     - Covered. ``signoff run`` runs the speed bench at the chosen step
       only, all chains of a corner in one ngspice process with the load
       copies as one instance with m = 3 (``test_deck_wires_ports_in_subckt_order``
       in ``tests/test_speed.py``). The spec check, which runs it at three
       corners with one unmeasured evaluation first, took 76 s in the
       ``signoff run`` of 21fd55e on 8 cores. The
       sweep runs outside CI as ``make speed-sweep``.
       ``.ci/run`` prints the time of each step.
   * - P12
     - The two-finger foot was expected to bring the FO4 fall of
       ``ovtri_oplinv_1`` to about 1.1 times that of sg13g2_inv_1. It is
       about 1.5 times, because a foot of twice the width still adds half
       the logic device's resistance in series. A narrower pull-up or two
       logic fingers gave no smaller step at the 0.7 VDD floor.
     - medium
     - The sizing stays (section Sizing of *ovtri architecture*).
     - Not covered as a figure. The FO4 fall stands in ``signoff/pending``
       as ``plan:stretch:oplinv_fo4_fall`` with its probe figure. The
       speed bench runs the inverter chain at every corner in ``signoff
       run``, and ``ovtri:spec:speed_inv_speedup`` keeps its miss at
       fast_1p32V_m40C open.
   * - P13
     - The first evaluation after the operating point starts with the
       foot node near 1.0 V instead of 0.75 to 0.78 V after a real
       precharge, so its held outputs sag further than in any later
       evaluation. In the NOR3 chain at 40 ps and tt this gave 0.699 VDD
       against 0.714, which moved the sweep's pick from 40 to 45 ps.
     - low
     - ``ovtri.speed`` runs one unmeasured evaluation (A = 0) and its
       precharge before the measured ones, in CI and in the sweep.
     - Covered. ``test_first_measured_evaluation_is_as_warm_as_a_later_one``
       in ``tests/test_speed.py`` runs the NOR3 chain at 25 ps and tt with
       the input levels 1, 0, 1 and requires the first measured evaluation
       to hold within 0.002 VDD of the third. On the kept cells a run
       without the warm evaluation gave 0.643 VDD in the first and 0.665
       in the third, and the warm run gives 0.665 in both.
       ``test_run_warms_up_before_it_measures`` and
       ``test_warm_evaluation_is_run_and_not_measured`` hold the deck and
       the measurement to the warm evaluation. The sweep on the old cells
       (commit 62dba29) moved the NOR3 chain's least 0.7 VDD step at tt
       from 45 to 40 ps and its speedup from 2.21 to 2.35
       (``doc/speed.md``).
   * - P14
     - The extracted NOR3 kept only 0.70 of its schematic speedup and the
       inverter 0.89. Wiring capacitance on the NOR3's Y was 1.44 fF
       against 0.87 fF in sg13g2_nor3_1, 0.69 fF on its foot node and
       about 0.66 fF on each input against 0.35 fF.
     - medium
     - ``ovtri.parasitics`` gives every net's wiring capacitance and
       diffusion, and ``ovtri.orders`` (``make order-study``) draws every
       diffusion order of the two OPL cells, extracts each and runs it on
       the speed bench. The order whose chain settles soonest is kept.
     - Covered. The order study at commit a60284d (60 ps, tt) drew 8 of 8
       inverter drawings and 17 of 96 NOR3 drawings, and kept variants 1a
       and 4b (``doc/speed.md``). ``tests/test_parasitics.py`` holds the
       wiring figure of four nets to a charge simulation in ngspice within
       1 % and the diffusion figures to the source/drain Activ of the GDS.
       ``tests/test_orders.py`` covers the orders, the pick and the
       failures of one variant. ``signoff run`` passed every drawn check
       on the kept cells. See rows O1 and O2 for what the kept orders
       cost.
   * - P15
     - A random mutation draw over ``ovtri/rules.py`` (seed 20261220, 40
       of 220 mutation sites, each run against ``tests/test_rules.py``)
       left 8 of 38 non-equivalent mutants alive. The tests pinned every
       limit comparison but not the measured text, the pair placement,
       the expected pSD closing, the tie of a ring piece or the least
       distance within a cluster. GDS files in different database units
       were combined without rescaling.
     - medium
     - Tests for each weakness, and files in different units are refused.
     - Covered by new cases in ``tests/test_rules.py``, each run here
       against a mutated copy of ``ovtri/rules.py`` and seen to fail:
       ``test_ring_without_contacts_is_not_tied_and_names_its_net`` and
       ``test_drain_report_numbers_the_unlabelled_nets`` (tie text and
       net numbering), ``test_expected_psd_closes_gaps_between_pmos_islands``
       (closing at 0.30, 0.37 and 0.371 um),
       ``test_side_by_side_pair_abuts_without_gap_or_overlap``,
       ``test_flipped_row_pair_shares_the_rail_without_gap_or_overlap`` and
       ``test_every_pair_places_its_second_cell_against_the_first`` (pair
       placement), ``test_ring_piece_without_contact_is_untied_beside_a_tied_piece``,
       ``test_np_cluster_of_a_stepped_tab_reports_its_least_spacing_in_both_orders``,
       ``test_gates_at_the_gate_space_are_straight_for_their_extension`` and
       ``test_gates_just_inside_the_gate_space_fail``, and
       ``test_files_in_different_database_units_are_refused`` (exit 2).
       No new draw has been run, so the share of mutants killed now is
       not measured.
   * - G1
     - ``ovtri_oplinv_2`` and ``ovtri_oplinv_4`` (widths doubled and
       quadrupled) were refused with "no Metal1 wiring found", because a
       net's strap keeps one contact row along the island. A wiring with
       n1 on the outer row from its first to its second contact and on the
       inner row beyond exists, with 0.18 um to spare.
     - high
     - None yet. A strap that changes rows at one of its own contacts
       comes with the drives issue.
     - Not covered yet. ``plan:cell:ovtri_oplinv_2`` and
       ``plan:cell:ovtri_oplinv_4`` name the refusal.
   * - G2
     - Stacks of three (the NAND2 with its foot, the NOR3 pull-up, the
       AOI22) at drive 2 cannot be drawn, because the generator mirrors the
       whole string and cannot place a device's fingers side by side with
       Metal1 joins over the island. At drive 1 the AOI22 drew for only 3
       of 128 orderings of its strings.
     - high
     - None yet. Side-by-side fingers and the Metal2 strap come with the
       drives issue. The AOI22's description must name a working order.
     - Not covered yet. The ``plan:cell:`` rows of the drive-2 and drive-4
       cells and of ``ovtri_oplaoi22_1`` name it.
   * - G3
     - An NMOS gate on VSS (string ``VSS A Y VSS VSS``) was drawn with its
       wall left floating, passed every generator test and failed only
       signoff lvs.
     - medium
     - The generator refuses a gate on a rail, which is what the tie cells
       are for.
     - ``test_garbled_description_fails_with_its_reason[gate on a rail]``
       in ``tests/test_generator.py``.
   * - G4
     - ``Y A n1 B n2`` with B of two fingers folded to ``Y A n1 B n2 B n1``,
       which hid the dangling end n2 inside the string. The cell was drawn
       with no path to VSS.
     - medium
     - Island ends are judged on the described string, before folding.
     - ``test_garbled_description_fails_with_its_reason[end that folds
       inside]``.
   * - G5
     - An NMOS pad and a PMOS pad of different nets on one column were
       refused with "no Metal1 wiring found" in every width, and a channel
       that needed two jumpers was reported before wider cells were tried.
     - low
     - The PMOS pad moves one column right. The channel message comes
       only after every width has been tried.
     - ``test_pads_of_two_nets_on_one_column_move_apart``.
   * - G6
     - The wiring search built every candidate, 10,000 for a two-stage
       buffer (3.5 to 5.4 s a width), with no bound.
     - low
     - At most 100,000 wirings are ranked and 4,000 built at one width,
       and the search stops 200 wirings after the first that works. A
       larger search fails with a message.
     - ``test_wiring_search_is_bounded_by_count``.

   * - V1
     - The pSD that Magic writes over a PMOS island is not a box. It is the
       Activ grown by 0.18 um and each gate grown by 0.30 um, with gaps under
       0.37 um filled. A box as the expected edge failed OVT.edge on every
       cell with 0.22 by 0.12 um corners and 0.01 um slivers between gates.
     - low
     - ``ovtri.template`` states the three numbers (pSD.c, pSD.i and the
       0.37 um closing of the kit's Magic output style), and OVT.edge
       expects exactly that shape. A pSD edge moved by one grid step fails.
     - ``test_every_built_cell_passes_alone`` and
       ``test_well_or_implant_edge_moved_by_one_grid_step_fails``.
   * - V2
     - A gap in a ring side that lies on the cell edge is hidden when the
       cell is abutted, because the neighbour draws the same side. A gap in
       a rail side is hidden in the same way by the cell of the flipped row
       that shares the rail.
     - medium
     - Every cell is checked alone as well as in pairs.
     - ``test_gap_on_an_edge_side_fails_alone_and_is_hidden_in_a_pair`` and
       ``test_gap_on_a_rail_side_fails_alone_and_in_a_pair`` (both rings),
       and the ``[[fault]]`` entries ``ptap_ring_broken`` and
       ``ntap_ring_broken``, whose gaps lie in the rail sides.
   * - V3
     - In CI, pairs one above the other are checked with their left edges
       aligned only, to keep the run short (288 pairs in about 3 s for six
       cells).
     - low
     - ``python -m ovtri.rules --offsets`` checks every whole-site offset
       where the two cells overlap. The report says which offsets were
       checked.
     - ``test_offsets_place_the_upper_cell_at_every_overlapping_site``. A
       run with ``--offsets`` over the six built cells (1,344 pairs) found
       no violation (commit c4b31a7).
   * - V4
     - The GDS carries labels for pins and rails only, so the drain report
       names internal nets ``internal1``, ``internal2`` in the order found,
       not by their schematic names (``n1``, ``p1``).
     - low
     - None. The upset study reads the distances, and the names of signal
       pins are kept.
     - ``test_report_lists_every_drain_with_its_nearest_other_net``.
   * - V5
     - A ring hole that held a lone source/drain island of the other type,
       with no gate over it, was still taken as the device's own ring,
       because only channels of the other type were looked for. It was
       found by reading ``ovtri.rules`` while the ring faults were written.
     - low
     - A hole that holds any Activ island of the other type does not count.
     - ``test_ring_holding_a_lone_island_of_the_other_type_fails``.
   * - V6
     - NMOS and PMOS source/drain Activ that touch (a butted junction)
       gave no OVT.np violation, because the separation check reports no
       pair at distance 0. It was found while the cases of row P15 were
       written.
     - medium
     - ``check_np`` also reports every place where the two touch, as
       0.000 um.
     - ``test_np_butted_source_drain_fails``.
   * - V7
     - OVT.gate looked for poly within the gate space less one database
       unit of a gate, so a neighbour 0.179 um away was not seen. It was
       found while the cases of row P15 were written.
     - low
     - The search strip is the gate space itself. Poly exactly 0.18 um
       away only touches it and passes.
     - ``test_gate_one_unit_inside_the_gate_space_fails`` and
       ``test_gates_at_the_gate_space_are_straight_for_their_extension``.
   * - O1
     - The order study keeps the order whose chain settles soonest and
       does not weigh area. The kept ``ovtri_oplinv_1`` (variant 1a) is 8
       sites (19.35 um2) against 6 sites (14.52 um2) before, for a settled
       delay 1.5 % shorter at 60 ps and tt (655.5 against 665.3 ps). It
       also uses the library's first channel jumper (on CLK), which
       doubles the wiring on CLK (1.11 against 0.57 fF).
     - medium
     - None. The kept orders follow the study's rule, and the area and
       the CLK wiring are reported in ``doc/speed.md`` and the README.
       On the sweep of the kept cells the inverter chain holds 0.7 VDD
       from 30 ps at tt, where it needed 40 ps before.
     - ``signoff run`` passed drc, abutment, lvs, pex, lef, original and
       logic on the kept cells, jumper included. The extra CLK load is not
       yet judged on a phase driver (``plan:case:phase_padding``).
   * - O2
     - The plan chooses each island's order for the least capacitance on Y
       and on the foot node. The kept NOR3 order (variant 4b)
       carries more wiring on Y than the order it replaced (1.529 against
       1.439 fF) and more diffusion (1.29 against 0.96 um2). Its held
       outputs sag less (0.865 against 0.777 VDD at 60 ps and tt), which
       is what shortens the settled delay. The order with the least Y
       wiring (1a, 1.152 fF) settled 9.7 ps later in 10 sites.
     - low
     - None. The study measures the settled delay itself rather than a
       capacitance standing in for it, and both tables are in
       ``doc/speed.md``.
     - The order study at commit a60284d.
   * - C1
     - Leakage was the power from VDD alone. ``signoff`` arcs, which sums
       every source, found 638 pW with all four inputs of
       ``ovtri_oplnor3_1`` high at fast_1p32V_m40C, where the Liberty gave
       32 pW. At -40 C the gate leakage fed by the high inputs is most of
       the cell's leakage.
     - high
     - Leakage is the power from every source at the state's operating
       point, high inputs included.
     - ``signoff run`` arcs (three states per cell and corner) and the
       transient-average test of the state !A&B&C&CLK in
       ``tests/test_char.py``.
   * - C2
     - Both input edges ran in one transient. The second edge then started
       with the floating nodes of the NOR3's PMOS stack where the first
       edge had left them, and the A rise at slow_1p08V_125C came out up to
       4.5 % faster than from rest, most of the arcs check's 5 %.
     - medium
     - Every edge is its own transient from the operating point of its
       starting state, with the source and load changed by ``alter``.
     - ``signoff run`` arcs, whose worst delay or slew is within 0.75 % of
       the table.
   * - C3
     - The leakage taken off an edge's energy was read at the window's
       end, where a 300 fF load still draws its last charging current. The
       rise energy of the NOR3 at slow_1p08V_125C then scattered by up to
       3 fJ around 7.3 fJ.
     - medium
     - The leakage is the starting operating point's current, and the
       load's charge is integrated on the supply current's own time
       points.
     - ``tests/test_char.py`` (energy of one run by hand) and ``signoff
       run`` arcs (rise plus fall energy within 0.6 %).
   * - C4
     - With the step set by the window (1000 steps), a sweep of the NOR3's
       A arc took 21 s, four times the plan's estimate, and 50 steps a
       window gave slews 18 % off.
     - low
     - Windows are fitted to the output slews of three screening points,
       and the step to the bounding slew and the input ramp. The six cells
       take 192 s of ngspice CPU in all (``make library`` on a clean clone
       of d27f445).
     - The settled-output check of every run in ``ovtri.char`` and the
       probe with four times the steps in ``doc/characterisation.md``.
   * - C5
     - By the cost per device and run of the six cells, the whole planned
       library would take about 24 minutes on 2 cores, where the plan's
       budget is 12.
     - medium
     - The input edge is held by its own PWL corners, split to a third of
       its 20 to 80 % time, and the largest step is a tenth of the output
       slew bound. Screening and sweep of an arc share one ngspice session,
       and screening runs that only fit windows take 100 steps. Where the
       side state held, the tables moved by at most 0.27 % in delay and
       0.72 % in slew, for about half the CPU. The whole library projects to
       11 to 14 minutes on 2 cores (13.7 to 14.8 scaled from the ``.ci/run``
       of b35ee9c), and with the OPL input checks to 17 to 21 minutes
       against 18.
     - ``python -m ovtri.compare`` against the tables of e64b3f0,
       ``signoff run`` liberty and arcs (99 and 146 items) on the new
       Liberty, doc/characterisation.md (Run time);
       ``plan:budget:characterisation``.
   * - C6
     - The second simulation of the datasheets' FO4 delay ran only
       ``ovtri_inv_1``, whose rise and fall differ by 4 %, so a swapped
       edge could not be seen. With the four loads' outputs left open it
       also read the fall 16.7 % slow, because the loads switched early.
     - medium
     - Each load copy drives four copies of its own, and the same
       simulation runs on ``ovtri_oplnor3_1``, whose edges differ by 39 %.
     - ``tests/test_datasheet.py``.
   * - C7
     - The function parser named 'None' for a function cut short, the
       measure reader took nan and inf as numbers, the kit grid reader
       took a repeated index as rising, and the Liberty reader took
       attributes outside the library group.
     - low
     - Each now fails with its own message.
     - ``tests/test_char.py`` and ``tests/test_liberty.py``.
   * - C8
     - The datasheet's FO4 rise of ``ovtri_oplnor3_1``, read from the
       typical Liberty at four pin capacitances and its own output slew,
       is 222 ps, while a simulated FO4 chain of the extracted cell rises
       in 198 ps, 11 % apart where the test allows 10 %. A ramp into a
       lumped load of four pin capacitances gives the Liberty's figure,
       and the chain's own input edge is slower than that ramp, so the
       gap lies in the lumped load and ramp of the table method. The
       inverter's figures and the NOR3's fall agree within 4 %.
     - low
     - None yet. The kit's figure beside it is read the same way from
       the kit's Liberty, so the comparison on the page is like for like.
     - The strict xfail in ``tests/test_datasheet.py`` and
       ``plan:case:datasheet_fo4_nor3_rise``.
   * - B1
     - KLayout's LEF/DEF reader took the relative LEF paths given to the
       stream-out against the DEF's folder, found none, and made dummy
       macros ("Macro not found in LEF") for every cell, so the streamed
       block stood on no LEF at all.
     - medium
     - ``ovtri.stream`` gives the reader absolute paths and fails when a
       LEF is missing.
     - ``tests/test_block.py`` (the LEF paths are absolute, a missing LEF
       fails); ``signoff run`` routed.
   * - B2
     - In OpenROAD's Tcl, ``dbWire getLength`` returns a SWIG pointer
       string, not a number, so a wire-length sum in the flow script
       stopped with "non-numeric string".
     - low
     - The flow writes ``report_wire_length -file`` and ``ovtri.block``
       sums its rows; a bad header, row or repeated net fails.
     - ``tests/test_block.py`` (hand sum of the case file, garbled files).
   * - B3
     - A caught OpenROAD error gives only its code (``GPL-0301``); the
       reason ("Utilization 104.987 % exceeds 100%") is only in the log,
       so a failed placement said nothing useful.
     - low
     - ``ovtri.block`` joins the flow's own stop line with the log's
       first ``[ERROR`` lines, and an error line fails the run even when
       OpenROAD exits 0.
     - ``tests/test_block.py`` (a core of 20 sites, the log cases).
   * - B4
     - The fill cells are not drawn yet, and a one- or two-site gap in a
       row breaks the kit's rules (P7).
     - high
     - Every gap takes ``ovtri_tap_1``, one site of solid ptap1 and ntap1
       bars, the drawing that R6 gives ``ovtri_fill_1``, before routing.
     - ``signoff run`` routed (the kit's DRC on the block);
       ``plan:cell:ovtri_fill_1`` and ``plan:cell:ovtri_fill_2`` until the
       fill cells replace it.
   * - B5
     - The router could not be made to leave a violation on this block,
       even with one routing pass, x tracks at offset 0 (P6) or Metal4
       stripes 2.88 um apart, so the check that stops the build on
       violations had no real case.
     - low
     - The case report ``tests/cases/block_route_drc.rpt`` was written
       by ``drt::check_drc`` on the routed block with one instance moved
       0.96 um, and a stand-in for OpenROAD leaves it behind in a test run.
     - ``tests/test_block.py`` (seven records, one record, a record cut
       short, a garbled report, a missing report, the stand-in run).
   * - B6
     - A failed run left the products of the run before it in
       build/block, and ``signoff run`` routed passed on them.
     - high
     - ``ovtri.block`` removes every product before it starts, and the
       stream-out writes beside its file and renames it only when done.
     - ``tests/test_block.py`` (a good run, then a core of 20 sites in the
       same folder, after which only the log is left).
   * - B7
     - With the Metal1 to Metal4 connection taken out of the power grid,
       the flow ended clean and every rail floated. Only ``signoff run``
       routed saw it.
     - high
     - The flow runs OpenROAD's ``check_power_grid`` on VDD and VSS after
       fill and stops when a net is not in one piece.
     - ``tests/test_block.py`` with the planted patch
       ``tests/cases/block_no_pdn_connect.patch`` on a copy of the flow.
   * - B8
     - The router's report lists no opens, so a net with no wire, a net
       missing from the wire length file or a zero length read as clean,
       and a report of blank lines read as no violation.
     - medium
     - The flow stops on a signal net with no wire and prints the count
       of signal nets. ``ovtri.block`` requires that count in the wire
       length file, a length above zero for each net, and the router's
       last count of violations in its log equal to the report's records.
     - ``tests/test_block.py`` (a net left out, a zero length, counts
       unlike the report in both directions).
   * - B9
     - The stream-out's tests checked one cell's outline and Metal1, so
       a reader that dropped the labels, the signal wires or the power
       grid passed them.
     - medium
     - The tests hold every pin label on its text layer, the shape counts
       of Metal1 to Metal4 and the via cells of the streamed block.
     - ``tests/test_block.py``.
   * - B10
     - The netlist reader dropped line comments only, so a row cell inside
       a block comment still counted as an instance.
     - low
     - Block comments are removed first.
     - ``tests/test_block.py``.
   * - F3
     - The order study kept the fastest order outright, so the OPL
       inverter went from 6 to 8 sites (3.56 times ``sg13g2_inv_1``) and
       its CLK pin from 3.5 to 5.1 fF for 1.5 % of settled delay at 60 ps
       and typ_1p20V_25C.
     - medium
     - ``ovtri.orders`` times every order at typ_1p20V_25C and
       slow_1p08V_125C at the CI step, measures its CLK pin by charge
       over swing with A high, and keeps the fewest sites among the
       orders within 3 % of the fastest at both corners, then the least
       CLK capacitance. Run at 45 ps, the rule still keeps the 8-site
       inverter, because every 6- and 7-site order sags to 0.600 to
       0.636 VDD at slow_1p08V_125C, under the 0.7 VDD floor. It moves
       the NOR3 from variant 4b to 1a (row O3).
     - The rule's tests in ``tests/test_orders.py`` (three made-up orders
       in both speed orders, the 3 % bound from both sides, a corner
       where another order is fastest, the CLK tie-break in both orders)
       and the study at commit 7051723 (``doc/speed.md``).
   * - O3
     - The order rule grew ``ovtri_oplnor3_1`` from 9 to 10 sites (21.77
       to 24.19 um2) and its CLK pin from 4.64 to 5.28 fF, where the
       review expected the rule to give area back. Variant 4b settles
       812.5 ps at slow_1p08V_125C and 45 ps, 5.3 % after variant 1a
       (771.9 ps), so it falls outside the 3 % of the rule. Variant 1a
       also joins its CLK gates by a channel jumper.
     - low
     - None. The rule is kept as the plan states it. On the sweep at
       commit ae1868e the new NOR3 chain is faster and draws less energy
       at every corner (speedup 2.90, 2.93 and 2.69 at the least 0.7 VDD
       step against 2.79, 2.78 and 2.47), and its Y carries less wiring
       (1.152 against 1.529 fF). The area against the kit cells stays on
       the pending list.
     - ``plan:study:order_area`` in ``signoff/pending``.
   * - F4
     - ``flow/block.v`` named an instance ``nor``, a Verilog keyword.
       Icarus, Yosys and its SystemVerilog reader refuse the file and the
       routed block's written netlist, while OpenROAD took it.
     - medium
     - The instance is ``nor3_gate``.
     - ``tests/test_block.py`` compiles both netlists in Icarus with the
       cell models and reads them with Yosys ``read_verilog`` and
       ``read_slang``, and holds each tool's refusal of the keyword case
       ``tests/cases/block_keyword_instance.v``.
   * - B11
     - ``ovtri.block`` looked for keywords only where a cell name stands,
       so it accepted an instance named ``nor``.
     - low
     - The reader knows the 248 Verilog and SystemVerilog keywords, and
       the build refuses a keyword instance before OpenROAD runs and in
       the netlist that the flow writes. ``read_slang`` and Icarus refused
       all 248 as instance names in a probe, Yosys ``read_verilog`` only
       62 of them.
     - ``tests/test_block.py`` (four keywords, names close to a keyword,
       the build that stops).
   * - B12
     - ``tests/cases/block_missing_cell.patch`` applied only with a fuzz
       of 2 and an offset, against a comment line that had changed.
     - low
     - The patch was made again from the netlist.
     - ``tests/test_block.py`` applies it with ``-F0`` and the flow stops.
   * - F5
     - The block flow read no Liberty. OpenROAD reported ORD-2011 for
       every cell and GRT-0300 "Timing is not available".
     - medium
     - ``flow/block.tcl`` reads the typical Liberty and the layer RC of
       OpenROAD-flow-scripts' ihp-sg13g2 platform and places
       timing-driven, and ``ovtri.block`` fails on either message. The
       block has no timing constraints yet, so no path has a slack for
       the timing-driven steps to weigh, and the placement and wires are
       unchanged.
     - ``tests/test_block.py`` (the routed log, a missing and an empty
       Liberty setting, a Liberty without the tap).
   * - F8
     - The tap was ``CLASS CORE``, the supply pins had no
       ``SHAPE ABUTMENT`` and the antenna gate area had no layer.
     - low
     - ``ovtri.lef`` writes ``CORE WELLTAP`` for the tap, ``CORE TIEHIGH``
       and ``CORE TIELOW`` for the ties and ``CORE SPACER`` for fill,
       ``SHAPE ABUTMENT`` on VDD and VSS, and ``ANTENNAMODEL OXIDE1`` with
       ``ANTENNAGATEAREA`` on Metal1. The kit's own LEF gives its ties
       plain ``CORE`` and has no ``WELLTAP``. OpenROAD's tapcell and
       fill take the tap as before.
     - ``tests/test_views.py`` (the finisher on a Magic-style case, and
       OpenROAD reading the kit's technology LEF with lef/ and build/lef/
       with no warning).
   * - B13
     - The CLK pins of both OPL cells are two Metal1 pieces that only a
       GatPoly jumper in the channel joins, because the A column lies
       between them. The block report did not say which piece the router
       may take or what the jumper adds. While the section was written,
       its LEF reader passed a pin whose END was missing when another
       PIN followed.
     - low
     - ``doc/block.md`` lists every pin in pieces with the jumper measured
       in the GDS (1.76 and 2.72 um by 0.30 um between its contacts), its
       resistance from the kit's silicided GatPoly and contact values
       (71.1 and 93.5 ohm at typical) and the time constant against the
       pin's capacitance (at most 0.54 ps), so either piece serves. The
       reader fails on a PIN inside an open one.
     - ``tests/test_block.py`` (the reader and its broken cases, the
       jumper measured in both cells, the arithmetic, the section).
   * - F10
     - A draw of 100 mutants (seed 77031) over ``ovtri/parasitics.py``,
       ``ovtri/liberty.py``, the arc and point logic of ``ovtri/char.py``
       and the readers of ``ovtri/block.py`` killed 94 of 99 that were
       not equivalent. The five left were a capacitor of exactly 0 F
       refused, the default ``build/extracted`` of
       ``parasitics compare``, an unterminated Liberty read past its
       end, the printed precision of ``liberty.number``, and a delay of
       exactly -1e-9 s passed by ``char.point``.
     - low
     - No product change was needed. The reader already raises
       LibertyError at the end of the text. A test was added for each
       survivor and for nearby mutants (zero diffusion, a capacitor just
       below zero, a text that ends after a group's arguments, ``f`` for
       ``g`` in ``liberty.number``, a delay of -999 ps), and each failed
       on its mutant in a scratch copy.
     - ``test_zero_capacitor_and_zero_diffusion_read``,
       ``test_compare_reads_build_extracted_of_the_project_root``,
       ``test_garbled_liberty_fails``,
       ``test_numbers_have_six_significant_digits`` and
       ``test_bad_point_fails``.
   * - F2
     - ``ovtri.char`` on the extracted sg13g2_inv_1 and sg13g2_nor3_1
       gave delays and slews 0 to 7.0 % below the kit's tables at the
       median and up to 19.7 % at worst, with a median above 5 % in nine
       tables, every one on the NOR3's falling output (``make kit-check``
       at 3c94f16). The straight input ramp has shorter tails than a
       gate's output.
     - high
     - ``ovtri.edge`` makes the input edge from the extracted
       sg13g2_inv_1 driving four copies of itself, the mean of its two
       output edges at 17 shares of the swing, and ``ovtri.char``
       stretches it to every index slew with ``numpy.interp``.
       signoff/edge.toml holds the points, signoff/ovtri.toml includes it
       as ``[models] waveform``, and the arcs check passes on it. Every
       median is now within 2.2 %, but 21 tables keep a worst above 8 %
       (17.8 % at most, at 1 fF), which ``plan:study:kit_check_worst``
       holds. A first form with each copy loaded by four more put the
       inverter's table 3.9 % above a real driver and was dropped.
     - ``make kit-check`` at 3499001 (doc/characterisation.md),
       ``tests/test_edge.py``, ``test_one_point_against_a_real_driver``
       (129.62 ps in the table, 128.15 ps behind a real sg13g2_inv_1 with
       the same 96.6 ps input slew).
   * - K1
     - ``ovtri.char`` could not run on kit cells. It found them by our
       cell list only and read the area from build/lef/.
     - medium
     - The kit cells have descriptions of their own, apart from the
       library and the plan, and their area is the SIZE in the kit's
       LEF.
     - ``tests/test_kitcheck.py``
   * - K2
     - The kit gives one leakage value for ``B&C`` on sg13g2_nor3_1, which
       covers !A&B&C and A&B&C. At slow_1p08V_125C it lies 1.05 % from our
       A&B&C and 16.45 % from our !A&B&C.
     - low
     - ``ovtri.kitcheck`` compares such a row with each state it covers
       and says so in the report.
     - ``tests/test_kitcheck.py``
   * - K3
     - The Liberty reader took ``nan`` and ``inf`` in a table as numbers,
       because ``float`` accepts them. A datasheet page would have printed
       ``nan`` for such a delay, and the kit check refused them only by a
       second loop of its own.
     - low
     - ``liberty.values`` refuses a value that is not finite, for every
       reader, and the kit check's own loop is gone.
     - ``test_garbled_table_fails``,
       ``test_table_value_that_is_not_finite_fails``, and the ``nan``
       case of ``tests/test_kitcheck.py``
   * - F9
     - The datasheets gave no CLK to Y delay, the typical corner only and
       the arc from A only, never said that CLK low holds Y high, and
       their picture had no pin names or scale.
     - low
     - Each page gives the FO4 delay of every arc, CLK included, at the
       three corners beside the kit cell's, the sentence on precharge,
       and a picture with the Metal1 pin names and a 1 um bar. The
       look-up uses ``numpy.interp`` and gives the former function's
       values on the committed Liberty.
     - ``tests/test_datasheet.py`` (the CLK arc recomputed at every
       corner, the former look-up at 369 points of six tables, the
       labels and bar in the picture).
   * - F11
     - Pin capacitance is the charge over the whole window, so it does
       not move with slew or load. On the kit inverter it gives 3.10 fF,
       at the top of the kit's own range of 2.57 to 3.27 fF, and three of
       the kit cells' rise or fall figures lie up to 0.6 fF above the
       kit's range.
     - low
     - None. The full Miller charge is the safe figure for the driver's
       delay, and doc/characterisation.md states the method.
     - the capacitance rows of ``make kit-check`` at 3499001
   * - C9
     - With the shaped edge the tables grew by up to 10 %, and the FO4
       delays that the datasheets read from them now lie above simulated
       FO4 chains: ovtri_inv_1 rises in 67.6 ps against 76.9 ps (12.2 %)
       and ovtri_oplnor3_1 in 180.6 ps against 211.9 ps (14.8 %). The
       NOR3 chain's rise lies nearer the table's fall than its rise. The
       table method loads the cell with four full Miller pin
       capacitances, which is heavier than four copies that switch after
       it.
     - medium
     - None in this change. The three cases are listed misses and
       pending rows. The kit's figures on the same pages are read by the
       same method from the kit's smaller capacitances.
     - ``test_simulated_fo4_matches_the_liberty`` and
       ``test_simulated_fo4_keeps_rise_and_fall_apart`` (xfail),
       ``plan:case:datasheet_fo4_inv_rise``,
       ``plan:case:datasheet_fo4_nor3_rise``
   * - C10
     - The two states swept for the CLK rise of ovtri_oplnor3_1 lie 0.07 %
       apart at one screening point. With 100 screening steps where states
       are compared, one was dropped and the table lost up to 3.0 % of
       delay where it was the slower, and any numerical change can flip the
       choice. With the cost cut, four table points took the other state,
       which moved their slew by up to 2.4 % and energy by 5.5 % of the
       table.
     - medium
     - None yet. Screening runs that compare states keep 300 steps.
       Sweeping every state within a tolerance of the slowest would remove
       the hazard.
     - doc/characterisation.md (Run time, the row of 100 screening steps
       everywhere)
   * - F1
     - Four phases of the chain of four OPL inverters declared as clocks in
       OpenSTA: every phase propagated through the OPL outputs, the last
       output carried all four clocks, the worst path listed no data cell,
       and 99.1 % of the power was reported as clock power.
     - high
     - CLK of every OPL cell is a clock pin with ``rising_edge`` and
       ``falling_edge`` arcs, the data arcs keep ``when : "CLK"``, and
       ``ovtri.sdc`` writes the block's constraints (doc/timing.md). The
       data inputs' fall checks against CLK are not built yet.
     - ``test_no_opl_output_carries_a_clock`` and
       ``test_without_clock_pins_every_opl_output_carries_a_clock`` (98.5 %
       clock power with the Liberty before the model, 0 % with it), the
       ``liberty_clock_combinational`` fault, ``plan:flow:opl_input_checks``
   * - F6
     - The Liberty had no ``max_capacitance``, ``default_max_transition`` or
       ``default_max_capacitance``, and ``default_input_pin_cap`` was 0.
     - medium
     - Every output with arcs has ``max_capacitance`` of 300 fF, the header
       the grid's largest load and slew, and ``default_input_pin_cap`` is
       the library's largest input capacitance at that corner. Each cell has
       a ``cell_footprint``.
     - ``test_header_limits``,
       ``test_default_input_capacitance_is_the_largest_in_either_order``,
       ``test_committed_liberty_has_the_timing_model``, and
       ``signoff run`` liberty
   * - F7
     - ABC mapped ``~(a&b)`` onto ``ovtri_oplinv_1`` with b on CLK when only
       our Liberty was loaded. With the kit's Liberty loaded as well, ABC
       still mapped ``~(d&(a|b|c))`` onto ``ovtri_oplnor3_1``.
     - medium
     - OPL cells are ``dont_use`` (``Cell.dont_use``), and so will be the
       phase cells.
     - ``tests/test_mapping.py`` (the kit's and our Liberty, committed and
       written now, and a copy without ``dont_use`` that takes the OPL
       NOR3), the ``opl_cells_usable`` fault
   * - T1
     - With one clock per phase set by waveform offsets, OpenSTA captured the
       non-sequential check at 0.00 ns. With generated clocks, a precharge
       path launched by a falling phase was checked against a later phase's
       rise and gave -0.87 ns of slack that no circuit has.
     - high
     - ``ovtri.sdc`` makes every later phase a generated clock of CLK with
       its step as source latency, and every falling phase edge a false
       path.
     - ``test_block_sdc``, ``test_without_the_false_path_the_precharge_is_the_arrival``
       (1.1718 ns without it), the ``sdc_falling_phase_kept`` fault, and
       ``test_phases_as_waveform_offsets_capture_the_check_at_time_zero``
       (-0.0111 to -0.1011 ns at the block's three input checks, where
       generated clocks give +0.0339 ns and more) with the
       ``sdc_phases_as_waveform_offsets`` fault
   * - T2
     - OpenSTA ignores ``when`` in its path search, so through the data arcs
       it timed every gate as switching.
     - high
     - ``ovtri.sdc`` disables the data arc from every input that an earlier
       OPL level drives. Inputs from static logic or from an OPL cell held
       by a tie keep their arcs.
     - ``test_arrival_is_within_ten_percent_of_ngspice`` (0.1722 against
       0.1685 ns at typ_1p20V_25C and 0.1908 against 0.1859 ns at
       slow_1p08V_125C with pin loads, 0.1804 against 0.1772 ns and 0.2045
       against 0.2004 ns with the wire), ``test_without_the_disabled_arcs_the_arrival_is_late``
       (0.2203 ns at slow_1p08V_125C), the ``sdc_opl_arcs_kept`` fault
   * - T3
     - The OPL input checks need 16 points at three corners for 24 data
       inputs over all drives; a bisection of 8 runs a point would take 8.6
       to 18 minutes on 2 cores.
     - high
     - ``ovtri.checks`` takes at most four transients a grid point,
       interpolating the lowest held output, in one ngspice session a data
       input and corner. Today's four data inputs take 60.8 s of CPU, about
       30 s on 2 cores. At 9.9 ms a device and transient the planned library
       would take 6.3 minutes on 2 cores, against 3.
     - ``tests/test_checks.py`` (the search on made-up curves, at most four
       calls), the run of ``python -m ovtri.char --jobs 2`` on 2 cores in
       doc/characterisation.md; the time is open in
       ``plan:budget:characterisation``
   * - T4
     - ``signoff`` does not simulate non-sequential checks, so a check
       written with its sign flipped passes ``signoff run``.
     - medium
     - Our own test holds one grid point of every data input's check in a
       fresh transient of its own deck: the held output keeps 0.7 VDD at the
       stated time and sags below it 10 ps later. A second point of
       ovtri_oplinv_1 has unequal slews, so swapped rows and columns fail.
     - ``test_output_holds_at_the_stated_check_and_sags_10_ps_later``
       (0.709 to 0.716 VDD at the check, 0.652 to 0.683 VDD 10 ps later),
       the ``opl_check_sign_flip`` fault
   * - T5
     - The fallback ``set_sense -stop_propagation`` left clocks on the
       outputs.
     - medium
     - No fallback is written. ``signoff run`` took the edge arcs in cells
       with no storage group (liberty 99 of 99, arcs 146 of 146), so no
       ``tool:`` row was needed.
     - none needed
   * - Q1
     - ``report_checks -through`` gives the worst path to the endpoint, not
       the latest event at the pin. The first reader took the block's
       arrival from it and, without the disabled arcs at
       typ_1p20V_25C, saw only the fall at 0.1705 ns where rises launched
       by CLK and clk3 also reached chain4/Y.
     - medium
     - ``ovtri.sta`` reads ``report_arrival`` at the pin and takes the
       latest event that a phase edge launches, with events from inputs
       without an input delay kept apart.
     - ``test_latest_event_in_either_order``,
       ``test_unclocked_events_are_kept_apart``,
       ``test_without_the_disabled_arcs_the_arrival_is_late``
   * - Q2
     - The SDC's first phase transition, the speed bench's 12 ps, lay below
       the Liberty's least index slew of 18.6 ps, and OpenSTA extrapolated
       the CLK arcs there without a warning.
     - low
     - The default phase transition is 18.6 ps, and ``ovtri.arrival``
       drives ngspice with the same edge.
     - ``test_phase_transition_is_the_least_slew_of_the_liberty``
   * - Q3
     - The SDC writer checked that the last phase fits in CLK's high half
       with the 20 to 80 % transition, not with the full 0 to 100 % ramp
       that ``ovtri.arrival`` drives.
     - low
     - ``sdc.check_clocking`` uses the full ramp, and ``ovtri.arrival``
       calls it.
     - ``test_impossible_clocking_fails``,
       ``test_last_phase_just_within_the_high_half``,
       ``test_phases_that_do_not_fit_fail``
   * - Q4
     - When a timed output never fell, ngspice wrote ``Error: measure``
       lines, and the plain log check failed with a message that did not
       name the output.
     - low
     - ``ovtri.arrival`` checks the rest of the log first and then names
       the net that did not fall and the measured cycle.
     - ``test_y4_held_high_fails``, ``test_bad_log_fails``
   * - Q5
     - SPICE reads names in lower case, so Verilog nets that differ only in
       case, or a net named VDD, would merge in the arrival deck.
     - medium
     - ``ovtri.arrival`` refuses such nets and instances, and names that are
       not plain identifiers.
     - ``test_names_that_spice_would_merge_fail``
   * - Q6
     - Without the disabled arcs, the data path of today's block ends before
       clk4's event at typ_1p20V_25C, so the late arrival of T2 shows only
       at slow_1p08V_125C.
     - low
     - None needed. At typ_1p20V_25C the fault shows as rises at chain4/Y
       launched by rising phases, which no OPL output makes in evaluation.
     - ``test_with_every_rule_only_a_fall_on_a_rising_phase_arrives``,
       ``test_without_the_disabled_arcs_the_arrival_is_late``
   * - Q7
     - The block's arrival is held to ngspice within 10 %, but 135 ps of it
       is the ideal latency of clk4, which both share. The last level's own
       delay with pin loads alone is 37.2 ps in OpenSTA against 33.5 ps in
       ngspice at typ_1p20V_25C (11.0 %) and 9.6 % more at
       slow_1p08V_125C. With the SPEF's wire it is 7.6 % and 6.3 % more.
     - medium
     - None in this change. The cause is not studied. The typical case with
       pin loads is a listed miss. ``make block-sta`` also compares the
       SPEF run with ngspice, with each net's capacitance lumped at it.
     - ``test_last_level_delay_is_within_ten_percent_of_ngspice`` (xfail at
       typ_1p20V_25C),
       ``test_last_level_delay_with_the_wire_is_within_ten_percent_of_ngspice``,
       ``plan:case:sta_last_level_delay``
   * - Q8
     - OpenSTA's power report uses its default activities, while an OPL
       output that falls in evaluation rises again in every precharge.
     - low
     - None in this change. doc/timing.md says that a block's power figure
       needs ``set_power_activity`` on those nets.
     - not covered
   * - Q9
     - Mutation draw, seed 26026, 120 of 444 single-point mutants over
       ``ovtri/sdc.py``, the readers and runners of ``ovtri/sta.py`` and
       ``ovtri/arrival.py``, the timing-model functions of
       ``ovtri/liberty.py``, ``Cell.dont_use`` and ``Cell.footprint``,
       ``datasheet.use`` and the ``if (CLK)`` condition of
       ``verilog.model``: 109 killed, 11 survived, 1 of them equivalent.
       The survivors were the raise of ``sta.opl_pins``, the time-out of
       ``sta.tcl`` and its message, four messages of ``ovtri.arrival``
       (one behind an unanchored match), the raise for a taken net of an
       unconnected output, and the index of ``Cell.footprint``.
     - low
     - None in product code. A test for each of the ten.
     - ``test_netlist_with_no_phase_has_no_pin_to_time``,
       ``test_tool_past_its_time_fails``,
       ``test_netlist_with_no_phase_has_no_output_to_time``,
       ``test_own_net_of_an_unconnected_output_that_is_taken_fails``,
       ``test_names_that_spice_would_merge_fail``,
       ``test_bad_levels_fail``,
       ``test_footprint_of_a_name_with_no_function_part_fails``
   * - I1
     - A search that spent one run of every point on the window's late end
       and guessed the boundary from the output's fall there alone missed
       the boundary by up to 56 ps in a replay on probe curves, at a slow
       input with a fast CLK edge, where the sag's curve bends just above
       the floor.
     - high
     - The late-end run is taken once for each CLK slew. Each point starts
       at the output's floor crossing plus 5 % of the input's 20 to 80 %
       time and steps by the slope of its last two runs, bounded by a knee
       width that grows with the slower edge. The replay on the same 192
       curves gave 1.9 ps early to 0.06 ps late.
     - ``test_search_finds_a_boundary_near_its_guess`` and the other search
       tests of ``tests/test_checks.py``; the probe in doc/characterisation.md
   * - I2
     - Against a bisection to 0.25 ps with the own test's deck (1 ps step,
       whole window), the search's boundary lay up to 2.4 ps late at slow
       input slews, where its step (a 150th of the window) is coarsest. A
       check stated at the boundary itself held 0.698 to 0.700 VDD at four
       of the own test's five points.
     - medium
     - Every check is stated 3 ps before the boundary found.
     - ``test_output_holds_at_the_stated_check_and_sags_10_ps_later``; the
       32-point bisection probe in doc/characterisation.md (not in CI)
   * - I3
     - The own test's deck stopped once with "timestep too small" at the
       end of a 2.5 ns CLK edge at slow_1p08V_125C with a 1 ps step, in the
       bisection probe. ``ngspice`` options (gear, reltol, abstol, gmin,
       rshunt) did not clear it; a 0.9 ps step did.
     - low
     - None: every such stop fails the run that meets it, in the
       characteriser and in the test, and no run of ``ovtri.checks`` or of
       the own test has met one.
     - ``bench.FAULTS`` (the stop is an error of the log)
   * - I4
     - A data input that several states of the other inputs let switch Y
       (every data input of the AOI22) has no rule for the state of the
       deepest sag.
     - medium
     - ``ovtri.char`` refuses such a pin with a message until the rule comes
       with the AOI22.
     - ``test_pin_with_several_sensitising_states_is_refused``;
       ``plan:flow:opl_check_states``
   * - I5
     - OpenSTA reports a data input check of the block with its setup time
       added to the phase's latency; read wrongly, a slack would take the
       constraint's sign the other way.
     - medium
     - ``ovtri.sta`` reads OpenSTA's own slacks from ``report_checks
       -format end`` and reports the least.
     - ``test_check_slack_of_chain2_by_hand`` (chain1's fall and
       transition and chain2's check looked up in the typical Liberty give
       OpenSTA's 0.0339 ns within 0.2 ps),
       ``test_gate_on_the_previous_levels_phase_fails_its_input_check``
       (-0.0111 ns at chain3/A)
   * - Q10
     - Mutation draw, seed 27027, 100 mutants over ovtri/checks.py (46),
       the check parts of ovtri/sta.py (10), ovtri/liberty.py (5),
       ovtri/datasheet.py (4) and ovtri/char.py (15), and the ngspice
       session of ovtri/bench.py (20). The tests before the draw killed 76.
       One mutant is equivalent (a read size of 65537 bytes in place of
       65536). The 23 survivors included the quiet-start guard of
       ``Bench.edges``, the measured slope of the search never taken, the
       knee constants, the least step, the touch of the window's end, the
       load of the deck, the check job's result, and every error path of
       the session, none of which a test reached.
     - low
     - None in product code. A test for each of the 23, among them the
       first run's two window limits on the fake ngspice and every failure
       of the session on a fake ngspice in pipe mode.
     - ``tests/test_checks.py`` (``test_search_follows_the_measured_slope_until_it_brackets``,
       ``test_edges_by_hand_with_the_input_ending_after_and_before_clk_middle``
       and the others of commit ebda7bf), ``tests/test_tap_bench.py``
       (the ``test_session_*`` tests)

What has been run so far is pytest, the guard-rule check ``make rules`` and
``signoff run signoff/ovtri.toml`` on the six generated cells, with its eight
``[[fault]]`` entries and the speed bench at every corner, the step sweep
``make speed-sweep`` at commits 648f377, 62dba29, 99844ad and ae1868e, the
order study ``make order-study`` at commits a60284d and 7051723, the characterisation
``make library`` with ``signoff run`` liberty, arcs, logic and rebuilt on
its Liberty at commit d27f445, the routed block ``make block`` with
``signoff run`` routed at commit 9e12a37, the kit check ``make kit-check`` at
commits 3c94f16 and 3499001, the input edge ``make edge`` with ``signoff run``
liberty, arcs, logic and rebuilt on the Liberty it drives at commit a66e878,
the block's timing ``make block-sta`` at commit 9297440 with ``signoff run``
liberty, arcs and logic on the Liberty of commit b16c755, the OPL input
checks in ``make lib`` and ``make block-sta`` with ``signoff run`` liberty
and arcs at commit 4bd4473, and the tap's bench deck through our own runner ``ovtri.bench`` on a copy of
the extracted tap with one leaking device (``tests/test_tap_bench.py``). The
generator probe behind rows G1 to G6 ran in a scratch clone and is not part
of CI. No other bench or study behind the open rows has been run, because
none of them is built yet.

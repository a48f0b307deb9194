Design review table
===================

This table follows the plan's design review (R1 to R11) and the second plan
review (S1 to S4). For each finding it names the test or run that covers it,
or the pending key of the plan item that will cover it when nothing does yet.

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
       ``ovtri:routed``).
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
       passes drc and abutment in ``signoff run signoff/ovtri.toml``. The
       cell named for this row, ``ovtri_fill_1``, is not built yet
       (``plan:cell:ovtri_fill_1``), and the OVT.ring exemption waits for
       ``plan:check:guard_rules``.
   * - R7
     - With finger limits of 0.85 and 1.27 um the gate contact pad sits
       0.07 um from the Activ. The poly of a full finger is then a T within
       0.18 um of the Activ, which breaks OVT.gate.
     - medium
     - The limits are 0.74 um for NMOS and 1.16 um for PMOS, which keep the
       pad 0.18 um from the Activ. NMOS and PMOS Activ are then 2.18 um
       apart.
     - In part. The limits are in ``ovtri.template``, and
       ``tests/test_conformance.py`` checks each Activ finger of the built
       cells against them. OVT.gate itself waits for the guard-rule check
       (``plan:check:guard_rules``).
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

What has been run so far is pytest and ``signoff run signoff/ovtri.toml`` on
the six built cells. No bench or study behind these rows has been run,
because none of them is built yet.

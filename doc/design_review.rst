Design review
=============

The architecture was reviewed before it was built and twice more as it grew. The first round raised R1 to R12, the second, after work order 1, raised R13 to R17, the third, after work order 2, raised R18 to R21, and the fourth, after work order 2a, raised R22 to R27. A separate reading of the plan raised one case, the two-register loop, which is the same finding as R13. Each row gives the case that fails without the fix, its severity, the fix, and the test or run that covers it now, or the work order that will. A finding is marked covered only where that test or run checks the whole of its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Port text on the pin datatypes, and no VPB or VNB label, fail the XOR test against Magic on every cell.
     - high
     - The gdstk writer follows Magic's text and pin layers, and the .mag carries nwell and pwell labels for VPB and VNB.
     - tests/test_magic_xor.py compares every layer, text and position for every cell (also ``make xor``). The lef and lvs checks of ``signoff run`` find VPB and VNB among the ports. Covered.
   * - R2
     - The stage budgets came to well over 60 minutes on two cores.
     - high
     - Every stage is budgeted for two cores and timed by a run pinned to two cores.
     - doc/budget.md gives the stage times of ``.ci/run`` pinned to two cores. Open for characterisation, the block flow and the energy benches, which are not built (work orders 3 to 5), and for ``make compare`` (work order 8).
   * - R3
     - RST written as positive unate fails the liberty check on th22n_1.
     - medium
     - The sense and edges of each arc come from the gate table.
     - tests/test_gates.py (test_reset_has_priority) and tests/test_liberty.py (test_reset_row_covers_every_data_state) check the reset rows. The arcs come in work order 3.
   * - R4
     - A cell that the block does not use fails the routed check.
     - high
     - block/csa_row.py names a use for every cell, and a test reads the netlists for each.
     - Work order 4, with the later cells in work orders 6 and 7.
   * - R5
     - A free-running ring never lets the Verilog testbench end and swamps the block energy.
     - high
     - The token loop advances only on the block's handshakes, and energy is integrated over whole cycles between quiet states.
     - Work order 7 for the loop, work order 8 for the block energy.
   * - R6
     - A stale committed Verilog view was overwritten before sign-off compared it.
     - medium
     - Verilog is built into build/verilog and compared by the rebuilt check.
     - The rebuilt check of ``signoff run``, and tests/test_verilog.py on the UDP of every cell and stored value. Covered for the UDP. The specify delays come in work order 3.
   * - R7
     - Characterisation on a 7 by 7 grid with 176 model loads took about 96 core-minutes.
     - medium
     - One ngspice process a cell and corner on a 5 by 5 grid, side states probed at the grid's corners.
     - Work order 3.
   * - R8
     - Ideal input sources leave out about 13 fJ of a th23 cycle.
     - medium
     - Each input source's charge on its rising ramps counts, for zunal and kit cells alike.
     - tests/test_sizing.py (test_input_charge_is_cv_on_rising_ramps) on the sizing bench. benches/energy.py comes in work order 5.
   * - R9
     - Touching one cell took about 2.5 hours on two cores.
     - low
     - Targets take CELLS, and Liberty is merged from per-cell fragments.
     - tests/test_liberty.py on the fragments and the merge. Timing the one-cell loop with characterisation comes in work order 3.
   * - R10
     - With th23_1's hold devices removed, ZN floats in a partial assertion, keeps its charge through each logic step, and the logic check passes.
     - high
     - benches/hold.py drives 1 uA into ZN against its stored value in every partial-assertion hold of the extracted netlist, and Z may move by at most 10% of VDD.
     - The spec rows hold_th22_1, hold_th23_1, hold_th34w2_1 and hold_th22n_1 of ``signoff run`` at both corners. The fault th23_hold_removed fails spec:hold_th23_1. tests/test_hold.py compares the bench's slew with I = C dV/dt. Covered.
   * - R11
     - The first cells fail liberty, arcs and routed until Liberty and a block exist, and a locked list cannot gain rows later.
     - high
     - Liberty comes in work order 3 and the one-bit block in work order 4, and the locked list carries the rows until then.
     - signoff/pending holds zunal:liberty, zunal:arcs and zunal:routed.
   * - R12
     - Icarus Verilog ignores specify delays, so a loop without a handshake spins at zero delay.
     - medium
     - Every testbench finishes with zero-delay cells after a fixed count of wavefronts, with a watchdog.
     - The UDP testbench of zunal/verilog.py ends on a fixed sequence (tests/test_verilog.py). The block testbench comes in work order 4.
   * - R13
     - In a loop of two registers, one holding DATA and one NULL, each waits for the other to change first, and letting either move first loses the token. This is also case 1 of the separate reading.
     - high
     - Three dual-rail register stages, the first reset to DATA and two to NULL, with one acknowledge gated by the environment, and a testbench that counts the token's passes.
     - Not built. Work order 7, whose row plan:block:accumulator_4bit in signoff/pending carries the rule.
   * - R14
     - A ring that feeds only itself is removed by synthesis and floorplan, so th22d_1 leaves the routed block.
     - high
     - The ring holds the stored sum and carry of an accumulator, which leave as ports S and C.
     - Work order 7.
   * - R15
     - All eight carries of a carry-save row have equal loads, so a rule by position places th23_2 everywhere and th23_1 nowhere.
     - medium
     - A load rule from the typical Liberty places each _2 cell, and a _2 cell that no net calls for goes on the pending list.
     - Work order 7 (plan:block:drive_rule).
   * - R16
     - Releasing RST with the inputs that set the gate moves Z, and with fall tables only on th22n_1 that edge is not timed.
     - medium
     - RST keeps its sense with both edges from the gate table, and the logic vectors include both release cases.
     - The logic check of ``signoff run`` on th22n_1 at both corners, with vectors from zunal/vectors.py that release RST with A and B in all four states. tests/test_vectors.py requires every release. The arcs come in work order 3.
   * - R17
     - Timing-driven placement removes the designed buffers, so the routed fan-out is not the designed one.
     - low
     - The flow runs with GPL_TIMING_DRIVEN=0, and the every-cell test reads the routed netlist too.
     - Work order 4.
   * - R18
     - At 0.42 um and ss_100C_1v60 with 5 fF, th23_1 and th34w2_1 reset in up to 1.35 and 1.45 ns, over the 1.0 ns limit, and a composer that redraws before sizing draws each cell twice.
     - high
     - Sizing against the limit comes first. Each cell has a delay spec row on its extracted netlist, and the sizing study takes the least energy among the sizings that meet the limit. The composer of work order 2b takes each column's band height from the CDL widths.
     - The spec rows delay_th22_1, delay_th23_1, delay_th22n_1 and delay_th34w2_1 of ``signoff run`` at both corners (benches/delay.py, doc/delay.md), and benches/sizing.py (doc/sizing.md). tests/test_delay.py compares one delay with a second simulation. Open for the composer's band heights (work order 2b) and for the cells that still miss the limit, which signoff/pending lists under zunal:spec:delay_CELL.
   * - R19
     - With met1 minimised before width, any met1-free plan at 8 sites beats every 7-site plan of th22_1 with one jumper, so the composer misses a goal that a plan meets.
     - medium-high
     - The pin keep-out is a hard constraint, widths are tried from the lower bound up and the first feasible one is taken, then met1 is minimised, and placements go to the plan in score order.
     - zunal/compose.py (doc/layout.md). At the first width that routes, the least count of nets on met1 is taken over every placement and strip. tests/test_compose.py: a case infeasible at 4 sites is taken at 5, a case with no width up to its limit fails, placements offered in either order give the narrower one, pins hold no met1 and met1 near an access point clashes. Covered for th22_1 and th22n_1; th23_1 and th34w2_1 are drawn by the channel composer until work order 2c.
   * - R20
     - A fault entry simulates one row alone, so a static hold bench with its current reversed would pass th23_1 without its hold devices unseen.
     - medium
     - The fault th23_hold_removed_static plants the patch of th23_hold_removed and must fail spec:hold_static_th23_1, and a test shows that a good cell passes only with the node-set.
     - The spec rows hold_static_CELL and the fault th23_hold_removed_static of ``signoff run``, and tests/test_hold.py on the node-set and on th23_1 without its hold devices (doc/hold.md). Covered.
   * - R21
     - One worker, a fixed seed and a deterministic limit repeat a plan only under one OR-Tools release, and another release can move the LEF's pins.
     - medium
     - OR-Tools is pinned, a tie-break on x positions makes the optimum unique, only a proven optimum is accepted, and a test compares every cell's plan with a committed fixture.
     - OR-Tools 9.15.6755 is pinned in pyproject.toml, the model is built in a fixed order, the least count of nets on met1 must be proven, a solve stopped at its limit fails, and compaction fixes the x positions. The wiring is reduced afterwards within a fixed deterministic budget without a proof, so the plan is one of possibly several equal ones, chosen repeatably by one worker and a fixed seed. Two solves of th22_1 in separate processes gave the same plan. tests/test_compose.py compares the plans of th22_1 and th22n_1 with tests/cases/th22_1.plan and tests/cases/th22n_1.plan.
   * - R22
     - The wide part of a stepped region reaches 0.075 um from the narrow gate's poly, so a poly contact cleared only from its own column's band comes 0.191 um from the 0.64 um part, under Magic's 0.235 um from p diffusion.
     - high
     - A contact site's clearance comes from the widest diffusion within that distance in x.
     - zunal/compose.py takes each column's poly contact levels from the widest device of that column and its two neighbours. tests/test_compose.py: a narrow column beside a wide one gets the wide column's levels, and every poly contact of the stepped test strip keeps 0.235 um from every p diffusion shape. Covered for the one composer; th23_1 and th34w2_1 are drawn by the channel composer until work order 2c.
   * - R23
     - zunal:drc:poly7_hvt can leave signoff/pending only when signoff checks poly.7 on hvt pfets, and every cell has hvt pull-ups, so the row blocks every release.
     - high
     - None. The row stays open until signoff checks the rule, and the own check stands in meanwhile.
     - The 'tool:' row zunal:drc:poly7_hvt in signoff/pending, and ``make poly7`` in CI (doc/layout.md). Open by design.
   * - R24
     - An own check on every device type re-judges signoff, a centre-line measure misses a 0.64 to 0.585 um step, and a region-length measure flags every open 0.21 um region.
     - medium
     - Only gates under hvtp, measured along every segment of their source and drain edges.
     - zunal/poly7.py and tests/test_poly7.py: a step 0.245 um from a wide gate fails and 0.250 um passes, a 0.64 to 0.585 um step is reported over its 0.055 um, the least of two unequal margins is reported in both orders, and a missing or unreadable GDS fails. Covered.
   * - R25
     - The chosen sizings of th23_1 and th34w2_1 meet 1.0 ns at 0.956 and 0.990 ns before wiring, and a step adds diffusion to a node that rides with ZN.
     - medium
     - The delay row runs again on the composed extraction, and a miss is resized from it with the next width up before the cell is committed.
     - The spec rows delay_th23_1 and delay_th34w2_1 of ``signoff run``. Open until work order 2c draws both cells at their chosen sizings on the one composer.
   * - R26
     - The lower bounds assume uniform strips and licon.11 at 0.055 um, which the sized, stepped strips do not allow.
     - low
     - Bounds on the sized, stepped strips with the rule table's values, and licon.11a at 0.050 um.
     - zunal/compose.py ranks placements by their exact width with a stepped region at least poly.7 plus poly.4 long, and rules/sky130.toml holds licon.11a. tests/test_compose.py checks the stepped region length. Covered.
   * - R27
     - An internal stack node keeps its charge from one cycle to the next, so th34w2_1's energy per cycle is 31.2 fJ from VPWR with every pattern once in binary order, 34.0 fJ with one deck a pattern, and 33.2 to 33.4 fJ over 320 random cycles.
     - medium
     - The energy deck runs a seeded random sequence with at least 20 cycles for each pattern and reports the standard error, and the sizing study adopts it.
     - benches/sizing.py runs 20 cycles of every pattern in an order shuffled with a fixed seed, in one transient, and reports the mean with its standard error (doc/sizing.md). tests/test_sizing.py compares th22_1's mean with a second simulation of eight cycles started from the node voltages that the sequence left, within 1%, and shows that the seed repeats the sequence. The rerun changed no sizing choice. Covered for the sizing study; the energy bench of work order 5 is not built yet.

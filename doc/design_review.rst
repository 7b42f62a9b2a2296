Design review
=============

The ilseq plan was reviewed before any cell was drawn. Each finding below names the case that failed, the fix that the design carries and the test or run that must show the fix. The status column says what exists in this repository today. A finding whose test is not built yet stays on the project's pending list (signoff/pending) until it is.

First review
------------

Three reviewers worked on the plan, the requirements and the reference papers only. They used the kit's files, the OpenROAD flow scripts and short ngspice runs on transistor-level decks of their own sizing, at schematic level with no extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - R1
     - A block run with ilseq added through ADDITIONAL_LIBS lists only the kit's typical Liberty in LIB_FILES, because the ihp-sg13g2 platform builds LIB_FILES from TYP_LIB_FILES and ADDITIONAL_TYP_LIBS. Yosys then maps no ilseq cell, the A/B designs come out equal, and the showcase stops on an unknown module.
     - serious
     - ilseq is added through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. A flow run fails when LIB_FILES lacks the ilseq file, when the ilseq netlist has no ilseq instance, when the kit run has one, or when an instance has no Liberty cell.
     - pytest on each A/B design and on the central block, and a copy of the flow without the library that must fail.
     - not built yet
   * - R2
     - A DDFF whose overlap is 1.40 times Tvm at sf, 1.08 V, -40 C: X1 crosses the switching threshold of INV1 but X1B peaks at 0.40 V before CLKB closes, the keeper restores X1 and Q flips. At ff the ratio fell from 1.30 to 1.04 as the clock slew went from 50 to 150 ps.
     - serious
     - Tflip (CLK to X1B at VDD/2) is measured beside Tvm and the overlap must be at least 1.2 Tflip. A clock input buffer makes the overlap independent of the clock slew. A binding capture row runs at the Liberty setup and hold offsets and at the CLK max_transition, at every study corner, with mismatch samples.
     - capture and timing_model benches on the extracted netlist. The schematic sizing bench (benches/sizing) already checks the ratio at tt, ss, ff, sf and fs with a 0.3 ns clock slew.
     - sizing bench built; study benches not built yet
   * - R3
     - A stored one with the clock stopped low held for 200 us at tt, ss and ff at 125 C, but was lost after 2.5 us at fs and 125 C, so a lowest clock rate from three corners would have been a hundred times too low.
     - serious
     - Retention is measured at all five process corners at 125 C and 1.32 V, one bounded transient each, with a binding minimum of 1 us at the worst corner. The datasheet and the user guide state the longest clock-low time. Static X2-keeper variants are drawn in the core growth.
     - retention bench, and a unit test that the worst-corner pick is right with unequal values in both orders.
     - not built yet
   * - R4
     - The enable cell as first tabulated, at ss with 1 fF on Q, loses a stored one on the first cycle with EN low: X2 falls before X1 resolves, Q glitches to ground, the hold branch of the pull-down network turns off.
     - serious
     - Every cell keeps Q within 0.1 VDD while it samples its stored value again, and the enable cell holds both levels over eight cycles with EN low. The X2 pull-down is gated by a later chain tap or made conditional on the hold state.
     - resample bench at every study corner with 1 fF and 50 fF on Q; a planted fault that restores the first tabulated enable cell must fail it.
     - not built yet
   * - R5
     - A core cell with one DRC error turned four good central cells red, because the showcase block held every cell and CI built all cells before any sign-off.
     - serious
     - A central block holds only central and kit cells and is signed off by central.toml. The showcase, with every cell, belongs to core.toml. CI builds and signs off the central cells before it builds any core cell.
     - a broken core cell patched into a copy leaves central.toml passing and fails core.toml.
     - not built yet
   * - R6
     - The first run-count estimate gave 780 to 2,510 ngspice runs per cell and corner, 62 to 78 minutes on 8 cores for ten cells, and the retention search had no upper end.
     - serious
     - Multi-load transients, secant constraint searches seeded from neighbouring points and stopped after six steps, 3 by 3 constraint tables, kept measurements, one bounded retention transient, a stage budget for 8 and 2 cores, and stage times printed by CI.
     - the characteriser's run count for each central cell checked in a test; the stage times that .ci/run prints.
     - characteriser built; ilseq_dfq_1 takes 62 to 64 runs a corner, and tests/test_characterise_figures.py holds it to 260
   * - R7
     - The kit's flip-flops have negative hold times and the pulsed hold is positive, so each port and shift path of the enable bank and scan chain loses 140 to 220 ps of hold slack, and one hold buffer per bit costs the scan cell's whole saving.
     - serious
     - No slack loss means setup slack not below the kit run's and no hold violation, with hold buffers counted in the area. Each data pin's hold stays at least 50 ps below the cell's own minimum clock-to-Q at the fast corner.
     - hold_margin bench; the A/B tests report hold buffers and both slacks.
     - not built yet
   * - R8
     - An enable cell with a three-inverter chain: the ELM form's Tvm of 75 to 140 ps was longer than the overlap at every corner, so the cell captured no one.
     - serious
     - ELM cells get a longer chain or long-channel chain devices, sized per cell by the capture row. CLK max_transition is chosen first, at no less than 0.3 ns.
     - timing_model and capture benches on the schematics of the enable and scan cells before layout, then after extraction.
     - not built yet
   * - R9
     - The area goals were not whole sites, and with longer ELM chains the scan cell reached 55 to 61 um2 against a goal of 56.3.
     - moderate
     - Goals restated in whole sites from transistor counts that include the clock buffer, the chains and the reset devices: 23, 25, 30 and 33 sites.
     - the area goal rows of the central cells in signoff/central.limits.toml.
     - ilseq_dfq_1 goal in place; the others come with their cells
   * - R10
     - At ss with D held high through the low phase and falling 100 ps before the edge, X1 dips 177 mV, because a preceding one discharges the stack nodes. In the ELM form a pull-down input switching inside the negative setup window reaches a node still at 0 V.
     - moderate
     - The charge-sharing bench preconditions the stack nodes with a one and switches the worst input inside the setup window. The dip is compared with a hand calculation of the capacitance ratio.
     - charge_sharing bench.
     - not built yet

The first review also found these sound: power-up without reset settles to a consistent state, the state holds with the clock stopped high, Yosys's dfflibmap maps an enable flip-flop to an enable cell, OpenROAD's scan insertion picks a cell through its test_cell group, the three planted faults of the plan change logic or the sign of a constraint, and the DDFF's clock charge with minimum clock devices was below that of sg13g2_dfrbpq_1. It did not check reset and set contention at skewed corners, mismatch beyond the capture row, anything after extraction, the clock-to-Q of a sized cell, or the wall times of the flow and of sign-off.

Second review
-------------

A second review read the plan and the specification and simulated nothing. Its four cases were each run here in the shortest form that could show them, or carried into the design rules where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 20 10

   * - Case
     - Failing case, as run here
     - Fix in the design
     - Test or run
     - Status
   * - 1
     - With the output keeper INV4 fed from the loaded output Q, a captured one is lost when Q is still low as the clock falls. Schematic of ilseq_dfq_1 with INV4 on Q, 0.3 pF on Q, clock high 0.5 ns then held low: with the first sizes QB returned to VDD and Q stayed at 0 at tt and ss (``benches/sizing/run_sizing.py --keeper-study`` at commit 2b9b6a9). With the sizes of commit bc8261c the one was lost at tt, sf and fs and kept at ss and ff (benches/heavy_load.sp at schematic level). With the sizes of the Metal1 redraw it is lost at tt and at ss (tests/test_heavy_load.py, schematic level; ff, sf and fs not run). The review's figure of 0.6 ns for clock-to-Q at 0.3 pF holds only at the fast corner. At tt the keeper study at commit 2b9b6a9 measured 1.17 ns.
     - A small inverter INV5 (QB to QK) feeds the keeper INV4 (QK to QB). INV3 drives only Q. In the enable cell the hold branch reads QK. In the reset and set cells the NAND or NOR that replaces the output keeper takes QK, not Q (finding S2 below).
     - tests/test_heavy_load.py runs both output stages (the first stage at tt and ss, where ss is now a listed miss). The heavy_load rows of central.limits.toml judge the extracted cell at every Liberty corner.
     - fixed in ilseq_dfq_1
   * - 2
     - An ELM cell whose X2 pull-down is gated by a late chain tap alone discharges a stored one's X2 when the clock falls: X1 precharges while the tap is still high, so PM1 is off and both stack devices conduct. Not simulated here, because no ELM cell is drawn yet. The review of the change below simulated the corrected stack.
     - Where a tap gates the X2 pull-down, a CLKI-gated nMOS stands in series with the tap-gated one, so the pull-down starts late and stops when CLKI falls.
     - resample and retention benches on the first ELM cell; a planted fault that drops the CLKI-gated device.
     - not built yet
   * - 3
     - The capture row ran its mismatch samples at tt only, where the ratio Tov/Tflip has the most margin. The corner known to fail (sf, 1.08 V, -40 C) saw nominal devices only. The sizing bench of ilseq_dfq_1 also finds sf binding (ratio 1.263 at schematic level).
     - The mismatch samples run at the study corner with the lowest nominal ratio as well as at tt. A sample whose X1B never crosses VDD/2, or whose Q is wrong, fails the row outright. The spread is judged per corner, never over pooled corners (findings S4 and S5 below).
     - capture bench.
     - not built yet
   * - 4
     - The published longest clock-low time came from nominal devices, though device leakage under mismatch sets it. The review of the change below found 46 of 100 mismatch samples below 1 us at fs, 1.32 V, 125 C on a cell that held 1.14 us nominally.
     - The retention limit comes from a deterministic worst case: the leaking and contending devices are shifted by 4.5 sigma of their threshold mismatch in the losing direction, which is one run per corner (finding S6 below).
     - retention bench, with a test that the figure repeats across two seeds of the sampled cross-check.
     - not built yet

Review of the output-keeper and mismatch change
-----------------------------------------------

The changes above were given to one reviewer with the plan alone, to break them with concrete cases. The reviewer ran schematic-level decks of its own sizing (a three-inverter chain, L = 0.2 um unless stated) in ngspice with the kit's models. Nothing was extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A heavy_load row that reads Q at the next edge of a running 1.0 ns clock cannot decide at ss: Q was near 0.22 V at the next edge both with INV4 on Q and on QK, and the loss of the one only showed about 3.5 ns later.
     - serious
     - The clock stops low 0.5 ns after each capture, and both QB and Q are judged 11.5 ns after the edge.
     - heavy_load rows; tests/test_heavy_load.py shows that the deck fails the first tabulated output stage and passes the drawn one. The running-clock form stays as the heavy_load_1ghz rows.
     - fixed
   * - S2
     - The reset and set cells still build QB from NAND(Q, RESET_B) or a NOR on Q, so their pMOS on Q fights the slow output as INV4 did.
     - serious
     - The NAND and NOR take QK from INV5 instead of Q.
     - heavy_load rows on ilseq_dfrq_1 with reset_under_clock still passing.
     - rule written; cells not built yet
   * - S3
     - One 100 us retention transient at a 1 ns maximum step took 70 s. Thirty mismatch samples per cell cost about 35 CPU-minutes, beyond the sign-off stage's budget for four cells.
     - serious
     - The transient stops when Q crosses VDD/2. The mismatch set is replaced by the deterministic worst case of case 4.
     - run count and simulated time per cell in the retention bench's tests; CI stage times.
     - not built yet
   * - S4
     - A spread computed over samples pooled from two corners failed a cell that met the limit at each corner alone (mean less 4.5 sigma 0.52 pooled, 1.56 and 1.10 per corner).
     - moderate
     - Every mismatch statistic is stated per corner.
     - a unit test of the statistic with two sample sets of unequal means.
     - not built yet
   * - S5
     - Capture failed on samples that had no Tflip at all (X1B never crossed VDD/2) and on samples whose ratio was still reported, and a mean less 4.5 sigma from 30 samples passed a cell with a true 4.0-sigma margin 23% of the time.
     - moderate
     - A failed capture or a missing Tflip fails the row. The figure is called a margin, not a probability.
     - capture bench on a short-chain cell at sf, 1.08 V, -40 C must fail on its failed samples.
     - not built yet
   * - S6
     - The low tail of 30 retention samples moved by a factor of 2 between seeds (0.14 to 0.27 us at fs, 1.32 V, 125 C).
     - moderate
     - The deterministic worst case of case 4.
     - the retention figure repeats within 10% across two seeds of the cross-check.
     - not built yet
   * - S7
     - An enable cell whose X2 pull-down is conditional on the hold state alone still re-samples a stored one with EN high and D high. A proxy with a slowed X1 discharge at ss showed a full QB glitch once X1 took 270 ps to fall.
     - moderate
     - The enable cells get the CLKI-gated tap stack too, or a condition on the pull-down network being true.
     - resample bench on ilseq_edfq_1 with EN high and D high at ss and 1 fF.
     - rule written; cell not built yet
   * - S8
     - Measuring minimum pulse width and the enable cell's hold at 0.3 pF makes every step several times longer, and a 10% push-out of a long clock-to-Q puts the hold near its cliff.
     - minor
     - Storage is judged on QB and QK at a light load. Constraint searches keep a light fixed load.
     - minimum pulse width on QB at 1 fF equals the one at 0.3 pF.
     - not built yet
   * - S9
     - The resample bench read Q, but the enable cell feeds QK back. At ss with 50 fF on Q, QK dipped 0.068 V where Q dipped 0.008 V.
     - minor
     - The resample bench reports QB and QK excursions as well as Q's for cells that feed QK back.
     - resample run of ilseq_edfq_1.
     - not built yet
   * - S10
     - INV5 adds two devices to every cell and a tap stack adds one nMOS, but the area goals were derived from the older device counts.
     - minor
     - The goals stand as the specification states them. Device counts are restated, and a cell that misses its goal keeps a pending row with the area reached.
     - the area goal rows.
     - ilseq_dfq_1 misses its goal and is listed

The reviewer also found these sound: the keeper on QK held the one in every run, and did not worsen the plain cell's re-sampling dip. A tap stack with the CLKI-gated device removed the re-sampling dip (QB peak 0.52 V down to 0.03 V at ss) and raised retention at fs, 1.32 V, 125 C from 1.14 us to 6.68 us. A chain that meets the nominal ratio of 1.2 also met the mean less 4.5 sigma row. The reviewer did not check extracted netlists, real ELM, enable, scan, reset or set cells, or retention under mismatch at other corners.

Findings of the first characterisation
--------------------------------------

These came up while ilseq_dfq_1 was characterised at the three Liberty corners and judged by `signoff run signoff/central.toml`. Each figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - With the clock stopped low and a one stored, X2 floats. At its operating point it settles where PM1 and NM3 leak equally (0.50 V at tt), PM2 turns on against the output keeper, and the cell draws 16.3 uA at tt, 6.4 uA at ss and 0.17 uA at ff (leakage decks of the characterisation). A transient read 10 ns after the state was set gave 0.85 nW at tt and a negative supply current at ff, so a Liberty taken from it was 20,000 times too low for a clock gated low.
     - serious
     - Leakage is the operating point of each state, started from the node voltages of a transient that captured the state, with the inputs' sources counted. The Liberty states the contention figure for !CLK&Q. The static X2-keeper variants of the plan remove the state.
     - the leakage items of the arcs check, which agree with the Liberty at every corner; the retention bench.
     - Liberty corrected; static variants not drawn yet
   * - C2
     - At ss with 0.3 pF on Q, Q had reached 0.948 VDD when the window of the rising energy closed 4 ns after the edge, so taking off the full C V2 of the load would have removed energy that the supply had not yet given.
     - minor
     - The rising energy takes off C times VDD times the swing of Q inside the window, and a capture whose Q is not within 0.1 VDD of its rail at the end of the window stops the characterisation.
     - tests/test_characterise.py (hand calculation of the energy) and tests/test_characterise_figures.py (supply energy between the lightest and heaviest load against C V2).
     - fixed

Review of the base-cell redraw
------------------------------

The landed ilseq_dfq_1, extracted by `signoff extract`, was run beside sg13g2_dfrbpq_1 extracted the same way from the kit's GDS (RESET_B high), at tt, 1.2 V and 25 C with a 0.1 ns clock. At 23 fF its clock-to-Q was 388 ps on both edges against 232 and 233 ps (1.67 times), of which the clock input buffer took 94 ps. The least D-to-Q was 0.77 times the kit's, the latest D edge still captured lay 150 ps after the clock against 130 ps before it, and with D held high the cell drew 2.7 times the kit's supply power at 1 GHz (1.4 times with D low). CLKI and X1B ran on Metal2 from x = 1.1 to 8.3 um, where 83 of the kit's 84 cells use no Metal2. The plan gained goals on clock-to-Q, D-to-Q, idle energy, CLK capacitance and hold, and one reviewer, with the plan, the change and the extracted cells, tried to break it on edits of the extracted netlist (ngspice at tt unless stated, no layout drawn).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - A hold of at most 100 ps at tt with Tov/Tflip of at least 1.2 at a 0.3 ns clock: the landed cell is at 1.202 at sf, so its window cannot shorten. Its hold is at least 198 and 170 ps, a wider clock buffer gives 182 ps, no buffer 125 ps but 1.152 at ff, and a chain lengthened to mend that 143 ps.
     - serious
     - The hold shrinks only with Tflip, so speed comes from the front end (CLKI to X1B, 129 ps), where Tflip, the window and the hold shrink together. The 100 ps hold stays a goal and is listed with its figure while it is missed.
     - the summary line of benches/sizing/run_sizing.py gives the tt hold, the least Tov/Tflip at CLK 0.0966 and 0.3 ns and the ff hold margin from one netlist, and `signoff run signoff/central.toml` runs it on the extracted cell (the sizing rows); tests/test_sizing.py picks the least ratio of each slew in both orders. doc/sizing_study.md gives the candidates of the redraw.
     - redraw landed; the hold goal is missed and listed
   * - B2
     - The clock buffer removed: CLK capacitance 5.4 to 5.6 fF against the kit's 3.3 fF, an ff hold margin of at most 45 ps, Tov/Tflip 1.152 at ff, and Q glitching to 0.09 V at ff with a 0.6 ns clock while a one is sampled again.
     - serious
     - The clock input buffer stays, re-sized at most.
     - the clk_cap_ratio row of the kit_compare bench; the resample figure of the sizing bench, which samples a one again with D high at every corner and both clock slews.
     - rows in place
   * - B3
     - A wider PM2 and NM4 give 295 and 218 ps at tt, but the least clock-to-Q at ff falls to 106 to 130 ps while the hold stays at 100 to 123 ps, a margin of at most 7 ps.
     - serious
     - The ff hold margin of at least 50 ps is reported beside every sizing move, and the output stage is sped up only as far as that margin allows.
     - the sizing_ff_hold_margin row, on the extracted cell in `signoff run signoff/central.toml`.
     - row in place
   * - B4
     - With D held high, the X1 precharge costs 16.1 fJ a cycle, X1B 6.6 fJ, the keeper 1.9 fJ and the X2 dip with the QB fight 2.8 fJ. The toggle of X1 and X1B alone is more than the kit's whole cycle (21.8 fJ).
     - serious
     - The D-high energy is measured and reported, and its goal (at most 1.5 times the kit's) stays listed until a variant whose evaluation stops when D equals the stored value is studied. The redraw does not chase it.
     - the energy_high_ratio row of the kit_compare bench, listed in signoff/pending. The split of the supply energy by device, which would be its second simulation, is not built.
     - row listed
   * - B5
     - The kit side of the comparison lies 6 to 11% off the kit's Liberty, and at 23 fF rise and fall differ by 0.3%, so no tolerance that passes a Liberty cross-check catches a swapped edge. The kit's SPICE netlist as a fallback moves the limit by 16 ps.
     - moderate
     - No fallback: a failed extraction of the kit cell fails the bench. Each cell's bench clock-to-Q is reported against its own Liberty, and the swapped-edge test runs at 0.3 pF, where the edges differ.
     - tests/test_kit_compare.py.
     - built
   * - B6
     - An input port with 0.1 ns of minimum input delay: its hold slack is 0.1 ns plus the input path less the clock latency and the hold, so even a 100 ps hold fails once the clock tree is slower than the input path.
     - moderate
     - The A/B designs report the hold slack of input-fed registers and count every hold buffer in the area, so the cost is stated.
     - the A/B tests' hold-buffer count and input hold slack.
     - not built yet (A/B designs)

Review of the Metal1 redraw
---------------------------

The redraw moved INV1 from a low switching threshold (XPI1 0.40, XNI1 0.55 um, VM 0.568 V at tt) to a high one (XPI1 0.45, XNI1 0.30 um, VM 0.603 V), because the window ratio at sf with a 0.3 ns clock fell below 1.2 with the low one, and it routed CLKI, X1, X2, CD2 and X1B in poly. One reviewer, with the plan and this change only, ran the sizing bench and decks of its own on the extracted cell (and on copies with INV1 put back, with poly resistors added, and with XPM0 at 0.6 um) at the twenty study corners and at tt, 1.2 V and 25 C. Figures marked "before the fix" are of the drawn cell with XPM0 at 0.30 um.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - With the threshold raised, XPM0 (0.30 um) needs longer to pull X1 above VM against the keeper's nMOS. Before the fix X1 was never precharged after a one at fs, 1.08 V and -40 C, so the cell stuck at one. The precharge took 1832 ps at fs, 1.08 V and 25 C and 1112 ps at ss, 1.08 V and -40 C. With the old INV1 the first case failed too, so the hazard predates the redraw.
     - serious
     - XPM0 widened to 0.60 um, which fits the 24 sites. The reviewer measured a precharge of 422 ps at fs, 1.08 V and -40 C with it.
     - the capture_1ghz row (benches/capture.py): eight captures at 1 GHz, 0.5 ns high, at the twenty study corners and at tt, 1.2 V and 25 C.
     - fixed; the row passes on the redrawn cell
   * - V2
     - At 1 GHz with 0.5 ns high, before the fix every zero was lost at tt, 1.08 V and -40 C at both clock slews, and at ss, 1.08 V and 125 C X1B fell to 0.1 VDD only 28 ps before the next CLKI rise. The slow Liberty's least low pulse (0.405 ns) allows this clock.
     - serious
     - As V1.
     - the capture_1ghz row.
     - fixed; the row passes
   * - V3
     - D rising at the Liberty's own hold offset is captured wrongly at all three Liberty corners: it fails at 392 ps and passes at 397 ps at ss against a Liberty hold of 391.8 ps, and fails 5 ps inside the Liberty's hold at tt and ff. Q falls on time, then X1 hangs at VM until the clock falls and Q flips 1.1 ns after the edge. The old INV1 passes at the same offsets.
     - serious
     - Not fixed. The hold search should judge the level after the clock falls and require X1 at least 0.1 VDD above VM when CLKB closes, or add a guard band of about 10 ps, and the cell should be characterised again.
     - a capture at each Liberty corner's own hold offsets is not built; benches/capture.py uses the latest offsets of the three corners, which are later than a corner's own.
     - fixed in the characteriser, which now needs X1 0.1 VDD clear of VDD/2 as CLKB falls (the typ hold of a rising D moved from 164 to 186 ps at the sharpest D slew and from -59 to 23 ps at the slowest); the bench at each corner's own offsets is listed
   * - V4
     - Before the fix the charge-sharing row failed at ss, 1.08 V and -40 C (0.098 VDD, 0.212 with the old INV1) with a 2 ns clock of 0.3 ns slew, because the precharge did not finish. At ss, 1.08 V and 125 C it passed with 0.357 VDD.
     - moderate
     - As V1. The charge_sharing bench now runs ss at 1.08 V hot and cold with a 0.3 ns clock.
     - the charge_sharing row.
     - fixed; 0.367 VDD at ss, 125 C and 0.40 VDD at -40 C after the fix
   * - V5
     - The ff hold margin fell below 50 ps when D's edge was sharp: the hold was 167 ps with the bench's 50 ps D ramp and 172 ps with 20 ps, against a least clock-to-Q of 220.8 ps. The Q ramp of another ilseq_dfq_1 is about 27.5 ps.
     - moderate
     - The sizing bench's hold search now uses the Liberty's sharpest D slew (0.0186 ns from 20 to 80%).
     - the sizing_ff_hold_margin row.
     - fixed in the bench; 52.1 ps after the fix
   * - V6
     - The plan does not say which Liberty's offsets the capture row uses at the other study corners. With the fast Liberty's holds, 2 to 4 of 8 cases fail at every 1.32 V corner but ff at -40 C.
     - moderate
     - benches/capture.py takes the latest setup and hold of the three Liberty corners at CLK 0.3 ns and D 0.0966 ns.
     - the capture row.
     - defined; the cold 1.08 V corners still miss (listed)
   * - V7
     - Poly resistance is not extracted. With 7 ohm per square and 15 ohm per contact from the kit's process data, CLKI sees 213 ohm to XNM0 and 268 ohm to XNM3. The least ratio moves from 1.235 to 1.230, Tflip by 1.5 ps and clock-to-Q by 1.6 ps, and at three times the resistance no figure moves more than 5 ps.
     - minor
     - None needed.
     - the reviewer's copies with poly resistors; an extraction with resistance would settle it.
     - passes
   * - V8
     - D toggling every 50 ps in the clock-high phase with a zero stored.
     - minor
     - None needed: X1 stays at least 0.42 VDD above VM and X1B peaks at 0.003 VDD at every corner that stored the zero.
     - the reviewer's decks.
     - passes

Review of the reset cell
------------------------

The reset cell ilseq_dfrq_1 (NAND-based reset on both pairs, XPR1 0.60 um, output keeper pull-down of two 0.38 um devices), the reset_under_clock bench, the RESET_B tie of the study benches and the X1 rule of the characteriser's setup and hold searches were given to one reviewer with the plan and the change only. The reviewer ran ngspice on the schematic as first committed (XPI1 0.45 um), on the schematic and extraction with XPI1 at 0.90 um (the fix of RC2, committed while the review ran), and on the characteriser's own searches. The cell was characterised again after the clear arc was fixed (last row).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RC1
     - The sizing_ff_hold_margin row used push-out and the final level only, while the Liberty's holds also need X1 0.1 VDD clear of VDD/2 as CLKB falls. With the characteriser's rule the reset cell's ff margin was 46 to 48 ps on the schematic and 50.3 ps on the extraction, against 54 and 59.6 ps from the row.
     - serious
     - The sizing bench's push-out hold search now applies the characteriser's rule (window_resolved). The cells are not re-sized yet.
     - tests/test_sizing.py (a hold trial whose X1 sits 0.001 VDD inside the margin fails the push-out rule and passes the level rule); the sizing rows.
     - bench fixed; on the extracted cells the ff margin is now 39.1 ps (ilseq_dfq_1) and 47.6 ps (ilseq_dfrq_1), both below 50 and listed
   * - RC2
     - The window ratio at sf, 1.08 V, -40 C with a 0.3 ns clock: 1.220 on the reset cell's schematic, 1.190 on the base cell's extraction with the reset devices added, 1.159 on the first extraction of the drawn cell.
     - serious
     - INV1's pMOS widened to 0.90 um (1.220 on the extraction). It raises INV1's threshold by 0.02 to 0.04 VDD, so the X1 margin under reset at fs, 1.32 V, 125 C fell from 0.191 to 0.153 VDD. Taking the reset load off X1 (cutting the stack with RESET_B so that XPR1 can be small) is not tried.
     - the dfrq sizing rows, reset_under_clock and dfrq_charge_sharing on the extracted cell.
     - fixed by re-sizing
   * - RC3
     - Removal of RESET_B is positive and about equal to the cell's own clock-to-Q: at ff, -40 C, Q stays reset only if RESET_B rises 155 ps after a 0.0186 ns CLK edge, where clock-to-Q is 154 ps. A reset released by a flip-flop on the same clock fails removal at the fast corner, and the kit's removal is -100 ps at typ.
     - moderate
     - None yet. A removal margin like the hold margin, and reset-net buffers counted in the A/B designs.
     - a removal-margin row (not written).
     - open, listed (ilseq:bench:removal_margin)
   * - RC4
     - A RESET_B release with a 1.263 ns slew (its max_transition) near a clock edge at 1 GHz with D high: Q pulses full swing for 68 to 360 ps in 6 to 8 of 50 release phases at tt, ff and fs, because RESET_B crosses XPR1's threshold slowly while the stack pulls X1. None at 0.0966 or 0.3 ns.
     - moderate
     - None yet. RESET_B's max_transition capped at 0.3 ns, or evaluation gated during the reset.
     - a release sweep at every RESET_B slew up to max_transition (not written).
     - open, listed (ilseq:char:reset_slew)
   * - RC5
     - The X1 rule is referred to VDD/2, but the X1 pair resolves near 0.42 to 0.44 VDD, so a zero gets about 0.16 VDD of margin and a one about 0.04 VDD. At the slowest D slew the rule adds 76 to 84 ps to the rising-D hold.
     - minor
     - Refer the rule to the resolving level measured at each corner, with equal margins.
     - the reviewer's scans.
     - open, listed (ilseq:char:window_rule)
   * - RC6
     - RESET_B's narrowest low pulse was not characterised in the change; it is worst with the clock low (250 ps at ss, 1.08 V, -40 C).
     - minor
     - The characteriser searches it with the clock low at the three Liberty corners.
     - the RESET_B min_pulse_width of the Liberty; signoff's arcs.
     - fixed
   * - RC7
     - Retention with the clock stopped low at fs, 1.32 V, 125 C: 2.40 us for the base cell and 2.26 us for the reset cell in the reviewer's deck; the reset cell's falling clock-to-Q is up to 8.7% slower.
     - minor
     - The reset cell's datasheet quotes its own retention bench.
     - retention_dfrq.
     - passes the 1 us row
   * - RC8
     - Found by signoff's arcs check in the first sign-off run of the reset cell, not by the reviewer: the clear arc is 8 to 9% slower with the clock high than the Liberty, which was measured with the clock low.
     - serious
     - The clear arc takes the slower of the clock-low and clock-high states at each load.
     - signoff's arcs; tests/test_characterise.py (the slower state in both orders).
     - fixed

Review of the CI budget change
------------------------------

A clean-clone `.ci/run` of the two cells took 55 min 54 s on 8 cores (main at 825c332), about three hours on two, against CI's 120 minutes. The change moved characterisation out of CI into a committed database keyed by its inputs, ran each study corner once per `signoff run` and restated the budget. One reviewer, with the requirements, the plan, the change and the project as it stood, tried to break the change by reading it. Every finding was fixed in the plan before the work began.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - D1
     - On a clean clone under CI, six figure tests and the setup_sign fault read build/char, which CI no longer writes, so pytest fails and the fault crashes.
     - serious
     - char/CORNER/CELL.json holds the characteriser's whole output, raw measures and run count included. The Liberty writer, the tests and every fault's build read it there.
     - tests/test_characterise_figures.py and the setup_sign fault on a clean clone in `.ci/run`; tests/test_chardb.py (the database holds what the Liberty writer reads).
     - fixed
   * - D2
     - The key hashed the extracted netlist byte for byte, so another extraction with other number text or device order would look stale; the PSP models come in through the kit's .spiceinit and OSDI files, which were not in the key.
     - serious
     - The netlist is hashed in a fixed form (comments dropped, device and capacitor lines sorted with their names dropped, numbers to four significant digits). The key also holds the .spiceinit, the OSDI files that it loads, the model section of the corner's process with its included files, and ngspice's version line.
     - tests/test_chardb.py: two extractions give one key; comments, order, names and the fifth digit keep it; a one-step width, a .spiceinit line, a corner, the function, the characteriser source, a model section and the ngspice version each change it for exactly the cells and corners that use them.
     - fixed
   * - D3
     - The faults that change a netlist were told to characterise their cell: x2_cut's cell is refused by the characteriser, the enable-cell fault would add a three-corner characterisation to CI, and a build through `make liberty` would meet the stale-key check.
     - serious
     - A fault redraws its cell only and keeps the Liberty written from the database, as a stale Liberty would be. No fault's build runs the characteriser or the database check.
     - x2_cut in `signoff run signoff/central.toml`.
     - fixed
   * - D4
     - The budget did not add up: pytest characterised the kit's reset cell at typ (about 18 minutes on two cores), six A/B flows were counted in 15 minutes on two cores, and ten cells reached 128 minutes.
     - serious
     - The kit cell's figures live in their own keyed entry (char/typ_1p20V_25C/sg13g2_dfrbpq_1.json), and the budget is restated per cell.
     - tests/test_characterise.py compares the kit entry with the kit's Liberty with no simulation; tests/test_chardb.py fails on a stale kit entry; the closing notes give the stage times on 8 cores and under `taskset -c 0,1`.
     - fixed for the two cells; the A/B flows are not built yet
   * - D5
     - A core cell committed before it was characterised fails the database check before central.toml runs, so the central cells get no verdict.
     - serious
     - `make check-char CONFIG=NAME` checks one configuration's cells, just before that configuration's `signoff run`.
     - tests/test_chardb.py (the check names the first stale cell and corner); core.toml is not written yet, so the case itself is not run.
     - fixed in the check, core not built
   * - D6
     - [[rebuilt]] on Liberty compares two writes of one database, so it no longer ties the Liberty to the netlist, and that tie rests on a key check that nothing proved.
     - serious
     - The fault char_stale widens XNM4 in both views of ilseq_dfq_1, leaves char/ alone, redraws and extracts the cell, and expects the database check to fail with its stale message.
     - char_stale in `signoff run signoff/central.toml`.
     - fixed
   * - D7
     - Study corners split by process: a figure that exists at one process only (the ff hold margin, the charge-sharing dip at ss) has nothing to print under the other two starts, and signoff fails a run that prints no value.
     - moderate
     - Such a row names its one Liberty corner in `corners`, with the reason, so the bench starts there alone.
     - the sizing and charge_sharing rows in `signoff run signoff/central.toml`.
     - fixed

Findings of the shorter decks
-----------------------------

These came up while the characteriser's decks were cut to each corner's settling and the benches to one start per study corner. Each was measured on the extracted ilseq_dfq_1 and ilseq_dfrq_1 against the unchanged characteriser's output (both cells, three corners, 2,820 table entries) or against the sign-off run of the unchanged benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - E1
     - The clear energy of ilseq_dfrq_1 into 0.3 pF at slow_1p08V_125C was 2.5% (sharpest RESET_B) to 16.4% (1.263 ns) low, because the leakage sample before the clear was taken while Q was still charging from the capture (215 nA 7.6 ns after it). The Liberty's 0.3 pF column fell from 0.0240 to 0.0203 pJ across the slews.
     - moderate
     - RESET_B falls only after the corner's measured wait before a clear (10.2 ns at slow), so the sample sees leakage alone.
     - tests/test_characterise.py (clear timing just past each limit); the re-characterised Liberty, whose 0.3 pF column now follows the 0.18 pF one; signoff's arcs (energy within 1.35).
     - fixed
   * - E2
     - At slow the 4 ns capture window of the delay deck ended with Q at 0.927 VDD into 0.3 pF, and the internal energy was 0.43% short.
     - minor
     - The capture window follows the corner's settling (6.0 ns at slow).
     - tests/test_characterise.py (delay timing at three corners).
     - fixed
   * - E3
     - Whether D falls before or after the first clock pulse falls moved the falling reference clock-to-Q of the constraint decks by 3.05% at typ, so the order of two events that no figure names set the reference of the push-out.
     - minor
     - The first clock pulse stays high past D's first change in every constraint and release deck.
     - tests/test_characterise.py (capture timing).
     - fixed
   * - E4
     - The capture and reset_under_clock benches ran with a 2 ps step (ngspice takes the print step as the cap when no cap is given), which made capture the largest part of the sign-off run.
     - minor
     - 5 ps, the cap of the characteriser's delay decks. At 5 ps every capture verdict at the 21 corners of both cells and every Q level (within 1e-5 VDD) equalled the 2 ps run; reset_under_clock's highest Q moved from 0.000206 to 0.000208 VDD against a 0.1 VDD row.
     - tests/test_reset_under_clock.py (a 1 ps second simulation at the same corner); tests/test_study_benches.py (capture with D far past the offsets).
     - fixed

Where the window sits
---------------------

Three designs were run through the OpenROAD flow scripts on ihp-sg13g2 at review, once with the kit alone and once with the ilseq Liberty, LEF and GDS added (main at 825c332, same SDC, floorplan and seed in both runs, figures from the flow's finish report). They were a public design of about 400 cells with 35 enable registers, and an 8-bit counter and a 16-bit accumulator, each with enable and reset. None of the three is in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - In the 400-cell design the worst path ran from a register to an output port in both runs, and the ilseq run lost 0.16 ns of its setup slack at a 2.8 ns clock, the difference in clock-to-Q (1.63 times the kit cell's at the index point).
     - serious
     - A study of four structures on edited extractions (the evaluation pair on the raw clock, no clock input buffer, a delay on D, today's at its best sizing), judged by the block figures (doc/sizing_study.md). The output setup slack of the block case (Q to an output port with 0.2 ns output delay at 1.0 ns) is a figure of every cell's datasheet, beside sg13g2_dfrbpq_1's.
     - `benches/sizing/structure.py` on every candidate; the kit_compare_cq row of `signoff run`; tests/test_merit.py, whose two block paths through OpenSTA on tests/cases agree with `ilseq merit` within 0.001 ps.
     - open: the bufferless cell reached 1.46 times the kit's (output setup slack 460 ps against 540 ps) but was not taken (F1 to F6); the cell stays at 1.63 times, listed in signoff/pending
   * - W2
     - In the 16-bit accumulator the flow put 17 delay cells on data inputs whose 0.1 ns minimum input delay could not cover the 206 ps hold, and the ilseq run came out 3.8% larger than the kit run, with its worst setup slack still negative.
     - serious
     - A delay on D inside the cell is the only structure found that brings the hold under 100 ps (96 ps at typ), at about three sites on every register, which a delay cell on the input-fed registers alone undercuts, so it is not taken. The input hold slack is stated in each datasheet.
     - the study's setup and hold searches at typ and fast; the kit_compare_hold row; tests/test_merit.py.
     - open: input hold slack -106 ps, so an input-fed register still takes a delay cell; listed in signoff/pending

Review of the bufferless base cell
----------------------------------

The study's best clock-side structure, the cell with no clock input buffer, was given to one reviewer with the plan and the change only (an edited extraction with the sizes of B12 and the table of B10 and B12). The reviewer ran ngspice decks of its own on it, on the 24-site cell and on the extracted sg13g2_dfrbpq_1. F1 was also seen in the sign-off run of the drawn bufferless cell. The change was not taken, so every fix below stands against any later structure whose precharge or stack sits on the raw clock.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - On the raw clock, XPM0 conducts only while CLK is below VDD less its threshold, and at 0.30 um it lost to INV2's keeper (XNI2 0.15/0.30 um). At fs, 1.08 V, -40 C with D toggling 0 1 0 1, X1 precharged to 0.29 V and the cell stuck at one. In the sign-off run of the drawn bufferless cell, heavy_load_1ghz_zero failed at typ and slow (a 1 GHz clock at 0.3 ns slew, QB 0.0002 VDD where a zero should have raised it). With XPM0 at 0.60 to 0.80 um the 1 GHz deck still failed at fs, 1.08 V, -40 C, and at 0.60 um PM2 then lifted QB only to 0.38 V against XNI4.
     - serious
     - The buffer stays. A later raw-clock structure sizes PM0 against XNI2 and PM2 against XNI4 at fs, 1.08 V, -40 C, each with a DC margin.
     - heavy_load_1ghz in `signoff run` (three Liberty corners); the same deck run by hand at every study corner (doc/sizing_study.md); a 0 1 0 1 capture at every study corner is not built (signoff/pending).
     - not taken; the 24-site cell passes the 1 GHz deck at all seventeen corners
   * - F2
     - The clock-driving power rose with the CLK load: 4.37 fF with D high and 3.95 fF with D low (Miller charge of X1 through PM0 and NM0) against the kit's 3.32 fF, 1.37 and 1.19 times the kit's drive energy at tt with a kit inverter on CLK. The sign-off run gave 1.107 on the power_clock row.
     - moderate
     - A structure without a buffer lists the power row with the capacitance goal, and the Liberty's CLK capacitance takes the D-high figure.
     - power_clock and kit_compare_clk_cap rows.
     - not taken
   * - F3
     - An RC-shaped clock edge within max_transition (an ideal 0.0966 ns source through 5 kohm into 31 fF, 290 ps at the pin) gave Tov/Tflip 1.152 at ff, 1.08 V, -40 C, against 1.222 with a linear 0.3 ns ramp.
     - serious
     - The window of a raw-clock structure is sized against an RC edge at max_transition, or the clock's max_transition is lowered.
     - none yet: the sizing bench drives CLK with a linear ramp (signoff/pending).
     - not taken; not checked on the 24-site cell, whose buffer reshapes the edge
   * - F4
     - In a shift chain at ff with 1 fF between Q and D, the bufferless cell into itself failed at 65 ps of clock skew, at 50 ps with the launch clock at 0.0966 ns and the capture clock at 0.3 ns, and with sg13g2_dfrbpq_1 as the launcher at 25 ps. The 24-site cell into itself passed at 50 ps.
     - moderate
     - The hold margin is judged with unequal launch and capture slews and against the kit cell's least clock-to-Q too.
     - none yet (signoff/pending).
     - open for the 24-site cell with a kit launcher, which was not run
   * - F5
     - A scan-like PDN on the bufferless stack (schematic level) gave Tov/Tflip 1.106 at ff with a 0.3 ns clock, and re-sampling a one pulled Q down 128 mV (9.7% of VDD), because NM3 on the raw clock lets X2 fall for the whole of the longer Tvm.
     - serious
     - An ELM cell on the raw clock gates NM3 by a later chain tap, or keeps the buffer.
     - the resample rows of the enable and scan cells, before they are drawn.
     - not taken
   * - F6
     - Re-sampling a held one past max_transition: 57 mV at 0.4 ns and 488 mV at 0.5 ns clock slew at ff.
     - minor
     - The datasheet states the clock slew at which re-sampling fails.
     - none.
     - not taken

The reviewer also found these sound: Tov/Tflip falls steadily with the clock slew, so the two judged slews bound the range; re-sampling at 0.3 ns stayed within 60 mV at all twenty study corners; a slow falling edge did not disturb X2; a high time of 0.25 or 0.35 ns still captured. It did not check mismatch, retention, the reset and set cells, the characteriser's push-out searches, or the chain and the RC edge at sf and fs.

Review of the enable cell
-------------------------

The enable cell changed the plan in three ways: the clock devices sit above the pull-down network (PDN) instead of below it, the X2 pull-down is the base cell's with no tap, and two nets run in Metal2 (doc/design.md, ilseq_edfq_1). Before it was drawn, one reviewer was given the plan and the proposed schematic with the same stack order but an X2 pull-down gated by EN as well (XNM6), and tried to break it with ngspice decks of its own on the schematic. XNM6 was dropped afterwards, when the base cell's X2 pull-down proved enough with the clock devices above; E2 applied only to it. E9 to E11 came up while the cell was drawn and signed off.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - Writing a zero over a stored one is a fight between PM2 (0.50 um) and the output keeper INV4 (0.15 um, minimum length). At fs, 1.08 V, -40 C the schematic's Q fell 865 ps after CLK against 421 ps for a rising Q, the current into QB was 3.7 uA against at least 13.5 uA at every other corner, and with PM2 at 0.45 um the write failed for a whole 4 ns high phase. The base cells have the same output stage.
     - serious
     - INV4 at l = 0.3 um, as INV2 is, or a wider PM2; with l = 0.3 um the reviewer measured 21.7 uA and a 443 ps falling clock-to-Q, and retention at fs fell to 1.67 us. Not taken here, because it changes the output stage of every cell.
     - capture_1ghz wrote every zero of its eight-cycle pattern at all 21 corners on the drawn cell (sign-off run of 2026-12-21); a write-margin row (the net current into QB with X2 at 50 mV, every study corner) is not built (signoff/pending).
     - open
   * - E2
     - With the EN-gated X2 pull-down, EN falling 240 to 262 ps after the edge while a zero was written froze X2 at 23 to 208 mV for the whole high phase at fs, 1.08 V, -40 C (5 ps wide at tt).
     - moderate
     - A CD2-gated device beside XNM6.
     - none needed: the drawn cell has no XNM6, so EN does not reach X2.
     - closed by the design
   * - E3
     - The holds are long: at tt about 230 and 250 ps for D, 225 ps for EN; at ff the D and EN holds come within 45 to 55 ps of the least clock-to-Q.
     - moderate
     - State them and list the misses.
     - kit_compare_edfq hold row (273 ps for D, 262 ps for EN at the index point) and the edfq_sizing_ff_hold_margin row (8.0 ps on the drawn cell), both listed in signoff/pending; EN's hold at ff is in the fast Liberty only.
     - open
   * - E4
     - D rising 140 to 160 ps after CLK while a zero is written over a one makes Q fall on time and then return to one; a search that judges only the delay of the first crossing passes these points.
     - moderate
     - The searches also judge Q at the end of the cycle.
     - both the characteriser's constraint decks and the sizing bench's hold searches already fail a copy whose Q ends at the wrong level (end and after measures).
     - covered
   * - E5
     - With the clock devices above the PDN nothing precharges N1, P, NA and NB. A one held with EN low and D high leaves them at 0 V, and the next zero pulled X1 to 0.141 VDD above VM at sf, 1.32 V, 125 C (0.198 VDD at ss, 1.08 V, 125 C).
     - moderate
     - Judge the case at every study corner; precharge P through a small pMOS on CLKI if the extracted margin falls below 0.1 VDD.
     - charge_sharing_edfq (0.203 VDD at ss, 1.08 V, on the drawn cell, worst case EN rising ahead of CLKI with Q's branch having left the stack low); the other study corners are not run (signoff/pending).
     - open
   * - E6
     - Retention at fs, 1.32 V, 125 C: a stored one lasts 2.36 us with EN high and 10.4 us with EN low.
     - minor
     - Judge retention with EN high.
     - retention_edfq ties EN high: 6.0 us at fs on the drawn cell.
     - covered
   * - E7
     - An idle cycle at 1 GHz with EN low and a stored one costs 43.3 fJ against 26.6 fJ with a stored zero, because X1 discharges through the hold branch every cycle.
     - minor
     - Report the EN-low idle state beside the kit pair.
     - none yet (signoff/pending).
     - open
   * - E8
     - The plan's DDFF-ELM text no longer matches the cell (clock devices below the PDN, PDN nodes charged from X1, charge sharing by a switching PDN input).
     - minor
     - Carry the change in the design text and the charge-sharing row.
     - doc/design.md (ilseq_edfq_1 and Rules for every cell) and the edfq_charge_sharing row's text.
     - done
   * - E9
     - The first tabulated order (clock devices below the PDN) let a held one glitch to ground on Q over eight EN-low cycles on the schematic with a 0.34 um X2 pull-down (the level came back), and moved it by up to 0.321 VDD (sf, 1.32 V, 125 C) at the drawn 0.20 um without losing it. Drawn and extracted, it moved the held one by only 0.012 VDD, because the wiring on X2, QB and QK slows the dip, so the resample rows do not tell the two orders apart.
     - moderate
     - The planted fault enable_first_form is that drawing; its window falls to 1.115 Tflip at sf, so the window row catches it.
     - the fault in `signoff run` (caught by edfq_sizing_ratio_max_slew, 2026-12-21); the issue's wish that a resample row catch it is listed in signoff/pending.
     - open
   * - E10
     - Every gate of the PDN takes its head under the CLKI spine, and the EN inverter's drains and the P contacts block Metal1 between the chain and XNM1, so CLKB and QK could not be drawn in poly and Metal1 within 30 sites.
     - moderate
     - CLKB and QK in Metal2 (4.1 and 6.1 um), with D and EN reached from below.
     - the routed check of the central block with four ilseq_edfq_1 passed DRC and LVS (sign-off run of 2026-12-21); the abutment and LEF checks passed.
     - taken
   * - E11
     - The hold margin at fs, 1.32 V, 125 C is -26.3 ps on the drawn cell (hold of D 330 ps against a least clock-to-Q of 304 ps), and no row judges it, because the plan's margin is stated at ff. At ff and fs, 1.32 V, 125 C an ilseq flip-flop driving D or EN directly on the same clock fails hold, where STA from the fast Liberty shows positive slack.
     - moderate
     - Judge the margin at every corner where an ilseq register feeds another.
     - none yet (the hold_margin row of signoff/pending).
     - open

After the cell was drawn, a second reviewer was given the plan, the change as drawn (schematic, extraction and LEF) and the plan's order at the first draft's sizes, and ran ngspice decks of its own on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - At ff, 1.32 V, -40 C, D rising 125 to 165 ps after CLK while a zero is written over a one makes Q fall on time and return to one for good; EN falling 100 ps after CLK does the same. A search on the push-out of the first crossing alone would give a hold 45 to 70 ps too short.
     - serious
     - Judge each point by the push-out, one crossing of Q and Q's level a cycle after the edge.
     - the characteriser's constraint decks fail a copy whose Q ends at the wrong level (end measure), and so do the sizing bench's hold searches (after measure), as for E4.
     - covered
   * - G2
     - The hold margin at ff is below 50 ps: by Q's final level the hold of D is 165 to 170 ps against a least clock-to-Q of 206 ps (36 to 39 ps), and of EN 150 to 155 ps (51 to 56 ps). At tt the holds are 240 to 250 ps for D and 220 to 230 ps for EN.
     - serious
     - Shorten the window's tail at the fast corners (a chain that tracks the stack, a sharper CLKB fall), or a delay on D and EN inside the cell.
     - edfq_sizing_ff_hold_margin (8.0 ps with the Liberty's X1 rule) and edfq_kit_compare_hold, listed in signoff/pending.
     - open
   * - G3
     - EN rising 40 ps after CLK with D low over a stored one (inside the setup window, 8.2% push-out) pulled X1 to 0.58 VDD at ff, 1.32 V, 125 C, against VM plus 0.1 VDD = 0.601 VDD. At ss, 1.08 V, 125 C, the bench's corner, the same case passes. Every zero written after a one passes by only 0.036 to 0.048 VDD at 1.32 V, 125 C.
     - moderate
     - Run the charge-sharing cases at every study corner, skew INV1 lower, move CLKB and QK away from P.
     - none yet (signoff/pending, charge_sharing_corners).
     - open
   * - G4
     - The two Metal2 wires block 22 of the cell's 31 vertical track positions; the only tracks over D and EN run under CLKB, so neither pin can leave on Metal2 towards VDD. The kit's mux2 and flip-flop block none.
     - moderate
     - Redraw in poly and Metal1, with the chain's last stage beside XNM1 and INV5 beside XNP4, or run one wire vertically.
     - the routed central block with four ilseq_edfq_1 passed DRC and LVS; a route of the enable bank beside the kit's is not built (signoff/pending).
     - open
   * - G5
     - The change quoted schematic figures; extracted, the least Tov/Tflip is 1.256 at sf, 0.056 above the rule before mismatch, which the plan samples at tt only.
     - moderate
     - Quote the extracted figures and sample mismatch at sf too.
     - doc/sizing_study.md quotes the extraction; the sf mismatch samples are not run (signoff/pending, capture_mismatch).
     - open
   * - G6
     - The plan's order was compared at other sizes (X2 pull-down 0.34 um, PDN 0.50 um) and without its X2 fixes.
     - minor
     - Compare the orders at equal sizes, with the tapped X2 too.
     - run at equal sizes since (doc/sizing_study.md: 0.321 VDD on the schematic, 0.012 VDD extracted, never lost); the tapped X2 below the PDN at the drawn sizes was not run.
     - partly done
   * - G7
     - With EN low a stored one costs 60.5 fJ a 2 ns cycle at tt against 34.8 fJ for a stored zero.
     - minor
     - Report both against the kit pair.
     - as E7.
     - open

The first reviewer also found these sound on the schematic: Tov/Tflip at least 1.30 at all 20 study corners; re-sampling a one with EN high within 0.017 VDD; a held one and zero over eight EN-low cycles within 0.001 VDD at eight corners with 1 and 50 fF; a 32-cycle 1 GHz pattern with EN falling right after a capture right at all 20 corners; EN changing during the high phase, EN changing while D equals Q, and D and EN changing together, each within 0.012 VDD at tt; a stored zero with EN low and the clock stopped low held for 100 us at tt, ff, sf and fs. It did not check the extracted netlist, mismatch, retention at ss, EN and D sweeps beyond tt, ff and fs, or the 3 by 3 tables. The second found sound, on the extraction: a held one and zero over eight EN-low cycles at all 20 corners and tt with a 1 GHz clock, 1 and 50 fF (0.006 VDD at most); Q at 0.71 VDD at the next edge with 50 fF at ss, 1.08 V, -40 C, with the hold mux unaffected because it reads QK; EN falling with D and Q high at any offset (0.011 VDD); EN and D changing together in opposite directions; retention of a one with EN low, 6.27 us at fs. It did not check mismatch, the kit ratios, the 3 by 3 tables, pulse widths, retention at ss or 1.08 V, or a real route.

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
     - stage times printed; characteriser not built yet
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

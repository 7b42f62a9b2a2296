# ilseq circuit design

Every ilseq cell is a dual dynamic node hybrid flip-flop (DDFF) or its logic-embedding form (DDFF-ELM), as described in the DDFF paper (Dual dynamic node hybrid flip-flop with embedded logic and a Johnson up/down counter, sections III.A and III.B). This page gives the circuit of the drawn cells and the rules that every later cell must keep. The reasons behind the rules are the review findings in doc/design_review.rst.

## ilseq_dfq_1

The cell keeps its state in two split dynamic nodes. X1 drives the output pull-down through its inverse X1B, and X2 drives the output pull-up. Data is sampled only while the buffered clock CLKI and the delayed inverted clock CLKB are both high, just after the rising edge of CLK.

| Devices | Gate | Between | Role |
|---|---|---|---|
| XPC1, XNC1 and XPC2, XNC2 | CLK, CLKN | CLK to CLKN to CLKI | clock input buffer, so that the window does not depend on the clock slew |
| XPD1 to XPD3, XND1 to XND3 | CLKI, CD1, CD2 | CLKI to CD1 to CD2 to CLKB | delay chain that sets the window |
| XPM0 | CLKI | VDD and X1 | precharges X1 while CLK is low |
| XNM0, XNM1, XNM2 | CLKI, CLKB, D | X1 to VSS in series, in this order | evaluation stack |
| XPI1, XNI1 | X1 | X1 to X1B | INV1, skewed to a low switching threshold |
| XPI2, XNI2 | X1B | X1B to X1 | INV2, weak keeper |
| XPM1 | X1 | VDD and X2 | holds X2 high while X1 is low |
| XNM3, XNM5 | CLKI, X1 | X2 to VSS in series | pulls X2 low while the clock and X1 are high |
| XPM2 | X2 | VDD and QB | output pull-up |
| XNM4 | X1B | QB and VSS | output pull-down |
| XPI5, XNI5 | QB | QB to QK | small inverter that feeds the output keeper |
| XPI4, XNI4 | QK | QK to QB | INV4, weak output keeper |
| XPI3, XNI3 | QB | QB to Q | output driver |

The schematic in cells/ilseq_dfq_1/ilseq_dfq_1.spice gives every width and length. The layout is drawn from its own description in cells/ilseq_dfq_1/layout.py, so that LVS compares two independent views.

The window opens when CLKI rises and closes when CLKB falls, through XND1, XPD2 and XND3. XPD1, XND2 and XPD3 act only on the falling clock, where they raise CLKB again before the next precharge ends. The chain is sized so that the window is at least 1.2 times Tflip (CLK at 50% to X1B rising through VDD/2) at tt, ss, ff, sf and fs at schematic level. benches/sizing/run_sizing.py measures it.

## Rules for every cell

The output keeper is never fed from the output pin. INV5 makes QK from QB, and the keeper, the NAND or NOR of a reset or set cell, and the hold branch of an enable cell all read QK. A captured one must survive a 0.3 pF load on Q with the clock falling 0.5 ns after the edge (heavy_load rows).

Where a cell gates the X2 pull-down with a later tap of its delay chain, the stack from X2 to VSS is the tap-gated nMOS, then a CLKI-gated nMOS, then the X1-gated nMOS. The pull-down then starts late and stops as soon as CLKI falls. Without the CLKI-gated device, a stored one's X2 discharges at every falling clock edge. The enable cells use the same stack, because a condition on the hold state alone leaves the EN-high re-sampling dip in place.

Capture under mismatch is judged at tt and at the study corner with the lowest nominal Tov/Tflip, each corner on its own. A sample whose X1B never crosses VDD/2, or which stores the wrong value, fails the row outright.

The longest clock-low time is taken from a deterministic worst case at each process corner at 125 C and 1.32 V: the leaking and contending devices are shifted by 4.5 sigma of their threshold mismatch in the losing direction. The retention transient stops when Q crosses VDD/2.

Minimum pulse widths and constraint searches judge storage on QB and QK at a light fixed load. Cells that feed QK back report its excursion in the resample bench.

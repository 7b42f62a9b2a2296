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

## Characterisation

`ilseq characterise CELL CORNER` runs the netlist that `signoff extract` writes, with the kit's PSP models, and keeps every measured value in build/char/CORNER/CELL.json. `ilseq liberty` then writes the Liberty from those values alone. Each ngspice run has its own folder under build/char/CORNER/CELL/ with its deck and output, and runs with one thread.

| Figure | How it is measured |
|---|---|
| clock-to-Q delay and output slew | One transient for each clock slew, with seven copies of the cell loaded by the kit's seven loads. A one is captured, sampled again, then a zero is captured and sampled again. Delays run from CLK to Q at 50%, slews from 20 to 80% |
| Q internal energy | Supply energy of the copy from the clock edge to the next falling clock, less the leakage of the state before it. For a rising Q the energy that the supply gave the load (C times VDD times the swing of Q) is also taken off |
| CLK internal energy | The same windows on the lightest copy while a stored one or zero is sampled again, so Q does not move (`when` D&Q and !D&!Q) |
| setup and hold | The data offset at which clock-to-Q is pushed out by 10% over the delay with D settled long before, at 1 fF. A capture that fails counts as an endless push-out. Each grid point's four searches step together in one run a step |
| minimum pulse width | The narrowest clock high and low pulse after which the cell still stores a one and then a zero |
| pin capacitance | Charge drawn from the pin's source over a ramp, divided by VDD, with D low and high (CLK) or the clock low and high (D) |
| leakage | Operating point of each CLK, D and Q state, started from the node voltages of a transient that captured the state. The inputs' sources count as well as VDD |

The setup and hold searches start from a scan of offsets 0.1 ns apart. The first grid point scans 1.2 ns, and each later one scans 0.6 ns around the result of its neighbour (same clock slew, the next data slew, or the next clock slew). Three further offsets a step then go inside the bracket, on the secant when both ends have a push-out and at its quarters when one end failed to capture. A search stops after six steps, or once the bracket is 1 ps wide, and the Liberty takes its passing end. A search that never brackets the push-out is an error.

Note that the leakage of a state with the clock low and a stored one is the state after X2 has drifted. With the clock stopped low, X2 floats and settles where the leakage of PM1 and NM3 balances, so PM2 fights the output keeper. The leakage decks of the characterisation put this state at 19.6 uW at typ_1p20V_25C (16.3 uA), 6.9 uW at slow_1p08V_125C and 0.23 uW at fast_1p32V_m40C, against 0.35 to 2.4 nW in the other states. The clocked cell does not reach that state, because X2 is refreshed on every rising edge, but a clock that is gated low for long does. The static X2-keeper variants remove this state.

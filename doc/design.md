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
| XPI1, XNI1 | X1 | X1 to X1B | INV1, skewed to a high switching threshold (design review V1 to V4) |
| XPI2, XNI2 | X1B | X1B to X1 | INV2, weak keeper |
| XPM1 | X1 | VDD and X2 | holds X2 high while X1 is low |
| XNM3, XNM5 | CLKI, X1 | X2 to VSS in series | pulls X2 low while the clock and X1 are high |
| XPM2 | X2 | VDD and QB | output pull-up |
| XNM4 | X1B | QB and VSS | output pull-down |
| XPI5, XNI5 | QB | QB to QK | small inverter that feeds the output keeper |
| XPI4, XNI4 | QK | QK to QB | INV4, weak output keeper |
| XPI3, XNI3 | QB | QB to Q | output driver |

The schematic in cells/ilseq_dfq_1/ilseq_dfq_1.spice gives every width and length. The layout is drawn from its own description in cells/ilseq_dfq_1/layout.py, so that LVS compares two independent views.

The window opens when CLKI rises and closes when CLKB falls, through XND1, XPD2 and XND3. XPD1, XND2 and XPD3 act only on the falling clock, where they raise CLKB again before the next precharge ends. The chain is sized so that the window is at least 1.2 times Tflip (CLK at 50% to X1B rising through VDD/2) at tt, ss, ff, sf and fs, with CLK at 0.0966 and 0.3 ns. benches/sizing/run_sizing.py measures it on the schematic or on an extracted netlist, and `signoff run signoff/central.toml` runs it on the extracted cell (the sizing rows of signoff/central.limits.toml). INV1 is skewed to a high switching threshold (XPI1 0.45 um against XNI1 0.30 um), so that X1B rises early in the fall of X1. The sf corner with a 0.3 ns clock and the hold margin at ff bind the sizes: the window cannot shorten without failing sf, and the output stage cannot speed up without eating the ff margin.

## ilseq_dfrq_1

The reset cell is ilseq_dfq_1 with both keepers replaced by the NAND-based reset circuit of the DDFF paper (III.B.1). RESET_B low forces X1 and QB high, so Q falls, and with RESET_B high each NAND acts as the keeper it replaces.

| Devices | Gate | Between | Role |
|---|---|---|---|
| XPI2 and XPR1 | X1B, RESET_B | VDD and X1, in parallel | the X1 NAND's pull-up; XPR1 (0.60 um) holds X1 high against the stack while the clock runs during a reset |
| XNI2 and XNR1 | X1B, RESET_B | X1 to VSS in series | the X1 NAND's pull-down, the keeper of a captured one |
| XPI4 and XPR2 | QK, RESET_B | VDD and QB, in parallel | the output NAND's pull-up; XPR2 (0.40 um) raises QB on a reset |
| XNI4 and XNR2 | QK, RESET_B | QB to VSS in series | the output NAND's pull-down, the keeper of a stored one |

XPR1 was chosen with the reset_under_clock bench on the schematic (RESET_B low over eight 1 GHz edges with D high, worst of 21 corners): X1 fell to 0.30 VDD with 0.30 um, 0.53 VDD with 0.45 um, 0.66 VDD with 0.60 um and 0.79 VDD with 0.90 um. The output NAND's series pull-down is two 0.38 um devices. With two 0.30 um devices the keeper fought a falling Q less than the base cell's INV4, Q fell earlier at ff, and the hold margin there fell to 38 ps at schematic level (54 ps with 0.38 um, at the cost of 34 ps of falling clock-to-Q at typ with 5 fF).

INV1's pMOS is 0.90 um here, against 0.45 um in the base cell. The reset devices and the longer X1 and X1B wires of the 26-site layout made Tflip 20 ps longer at sf, and the first extraction with 0.45 um gave a window of only 1.159 Tflip at sf with a 0.3 ns clock. With 0.90 um the same extracted netlist gave 1.218 (benches/sizing/run_sizing.py on an edited copy of the extraction). The wider pMOS raises INV1's threshold to 0.640 V at tt.

## ilseq_edfq_1

The enable cell is the DDFF-ELM form of the base cell. Its pull-down network (PDN) is the hold mux, (EN & D) or (!EN & QK), so X1 discharges when EN is high and D is high or when EN is low and the cell holds a one. One cell replaces a kit flip-flop and the mux2 in front of it.

| Devices | Gate | Between | Role |
|---|---|---|---|
| XPE, XNE | EN | EN to ENB | EN inverter |
| XNM0, XNM1 | CLKI, CLKB | X1 to N1 to P | the clock devices of the stack, above the PDN as in the base cell |
| XNP1, XNP2 | EN, D | P to NA to VSS | the load branch |
| XNP4, XNP3 | QK, ENB | P to NB to VSS | the hold branch, fed from QK and never from the output pin |
| XNM3, XNM5 | CLKI, X1 | X2 to VSS in series | the base cell's X2 pull-down, with no tap and no condition |

The rest (clock buffer, precharge, INV1, INV2, PM1, the output stage and its keeper) is the base cell's. The chain has three inverters with long slow devices (XND1, XPD2 and XND3 at l = 0.23 um), and XND2 (l = 0.23 um) and XPD3 (l = 0.15 um) load CD1 and CD2 further, because the ELM stack flips X1B later than the base cell's.

The plan drew the ELM stack with the clock devices below the PDN and asked for a later chain tap or a condition on the hold state in the X2 pull-down (design review R4). Both were tried on the schematic (doc/sizing_study.md, The enable cell). The order of the stack decided it. With the clock devices below the PDN, the PDN's nodes charge from X1 while the clock is low and must be discharged at every edge: Tvm was 216 ps at tt against 183 ps, re-sampling with EN high moved Q by up to 0.080 VDD at sf, and with the base cell's X2 pull-down a held one glitched on Q by more than 0.1 VDD over eight EN-low cycles at 13 of 21 corners, down to 0.05 VDD (the level came back each time). With the clock devices above, the same X2 pull-down moved a held level by at most 0.028 VDD over those cycles and 0.021 VDD on re-sampling, so neither a tap (which cost 113 ps of falling clock-to-Q) nor an EN condition (a third device in series) was taken. The planted fault enable_first_form puts the clock devices below the PDN in the drawn cell. After extraction that form keeps a held level (0.012 VDD), because the wiring on X2, QB and QK slows the dip, but its window falls to 1.115 Tflip at sf, so the window rows catch it and the resample rows do not.

## Layout

The cell is drawn in Metal1 and poly only, as the kit's cells are, so that a router keeps every vertical Metal2 track over it. It is 24 sites (11.52 um) wide. Two kinds of column cross the middle of the row. A Metal1 strap that joins an nMOS and a pMOS drain blocks every Metal1 wire, and a gate shared by an nMOS and a pMOS blocks every poly wire. A net that must pass both kinds changes layer at a contact in a diffusion break and runs in poly under the straps. The gates that such a poly line passes are split (`DEV:NET!` in the description), and each half ends at its own head or at a poly line of its own net.

| Net | Route |
|---|---|
| CLKI | Metal1 from the clock buffer into the first break, then one poly line (track s) under CD1, CD2, CLKB, X1 and X2 to XND1/XPD1, XNM0/XPM0 and XNM3 |
| CD1 | Metal1 over XND1/XPD1 to both heads of the split D2 |
| CD2 | contacts in the second break, then poly under CLKB into both halves of the split D3 |
| CLKB | Metal1 over the spine to a head on XNM1 |
| X1 | a contact in the break after XNM0/XPM0, poly under X2 to XNM5/XPM1, two poly stubs to the split INV1, and poly under X1B to INV2's drain |
| X2 | Metal1 over XNM5/XPM1 to a contact inside the X1 stubs, then poly under X1B and X1 to XPM2 |
| X1B | contacts in the break after INV1, poly under X1 into both halves of the split INV2 and on to XNM4 |

The poly lines set limits on the widths, because a head or a line must stay 0.07 um from Activ and a contact 0.14 um.

| Devices | Widest | Set by |
|---|---|---|
| XNC2, XND2, XNM1, XNM2, XNI1 | 0.64 um | a head on track a above the device or beside its drain |
| XND3, XNI2, XNM4 | 0.72 um | a poly line on track a above the device |
| XNM0 | as XNM1 | an uncontacted node between gates of unequal width takes 0.12 um more |
| XPI1 | 0.45 um | the X1B contact in the break after INV1, below the drain of XPI1 |
| XPD2 | 0.38 um | the CD1 head on track d |
| XPD3 | 1.12 um | the upper CD2 line on track u |
| XPM0, XPM1 | 0.86 um | the X1 contact in the break after XNM0/XPM0 |

The CLKI line is 4.7 um of 0.13 um poly. At the 7 ohm per square of the kit's silicided poly (the rsil resistor of the kit's models) that is about 250 ohm, and with about 3 fF of gate on it the added delay is below 1 ps, so the capacitance-only extraction of `signoff extract` leaves out nothing that matters here. The X1 and X2 lines are about half as long.

Note that the columns need 11.46 um, so 23 sites (11.04 um) would need one diffusion break fewer. Four of the five breaks hold the contacts where CLKI, CD2, X1 and X1B change from Metal1 to poly, and the fifth parts QK from Q. The sizing study of this redraw found INV1's pMOS at 0.70 to 1.00 um worth 15 to 25 ps of Tflip. Room for it needs 0.2 um more in the break after INV1, and the description has 0.06 um to spare.

### ilseq_dfrq_1

The reset cell keeps the base cell's columns up to the break after XNM0/XPM0 and redraws the tail. The two RESET_B columns add 1.02 um, because XPR1 and XPR2 stand in parallel with pMOS already drawn and each needs a contacted node of its own. The columns need 12.48 um, exactly 26 sites. A search of every diffusion order of the 19 devices after that break found none under 12.36 um, so 25 sites would need the clock buffer, the chain or the stack redrawn.

| Net | Route |
|---|---|
| X1 | as in the base cell as far as INV1, then a head on the nMOS drain of the X1 NAND and Metal1 on track t to its pMOS drain |
| X2 | poly to a head between the halves of the split XNI2/XPI2, then Metal1 over the reset pair and the QK pair to XPM2 |
| X1B | a contact in the break into XNI2, Metal1 on track k into XPI2 and on to the head of XNM4 |
| RESET_B | the two reset columns stand on either side of their shared VDD and VSS node, one poly bar joins them, and the Metal1 pin sits on the head of the XPR2 column |
| QB | Metal1 above and below the XNM4/XPM2 heads joins the three drains, then poly to INV5 and INV3 |

The roof wire of QB is drawn in two overlapping halves. The generator joins a wire to every contact column of its net that the wire spans, and one piece would pull the XNM4 drain contact up through the X1B and X2 wires.

| Devices | Widest | Set by |
|---|---|---|
| XNI2 | 0.64 um | the X1B head on track a above the device |
| XPI2 | 0.45 um | the X1B head on track k below the device |
| XPR1 | 0.79 um | the RESET_B head on the XPR2 column |
| XPR2 | 0.56 um | the VDD contact shared with XPR1, below the RESET_B pin |
| XPI4 | 0.42 um | the VDD contact shared with XPM2 |
| XNM4 | 0.44 um | its VSS contact, below the QB wire |
| XNI3 | 0.75 um | the QB poly line |
| XPI1 | 0.94 um | the X1 line on track t |

XNM4 (0.42 um drawn) and XNI3 (0.74 um drawn) have almost no room to grow, and several spaces around the XNM4/XPM2 heads are at the 0.18 um minimum.

### ilseq_edfq_1

The enable cell keeps the base cell's columns up to the chain and from the X1 break on. Between them stand the EN inverter and one diffusion of seven gates: P, XNP1 (EN), NA, XNP2 (D), VSS, XNP3 (ENB), NB, XNP4 (QK), P, XNM1 (CLKB), N1, XNM0/XPM0 (CLKI), X1. Both ends of the PDN are P, joined by a poly line over the gates, and the VSS node between the branches lets that line pass.

| Net | Route |
|---|---|
| CLKI | the base cell's poly spine, under the EN inverter, the PDN and the stack to XNM0/XPM0 and XNM3 |
| CLKB | Metal2 at y = 3.10 um from the chain's output over the EN inverter and the PDN, then Metal1 down to a head on XNM1 |
| EN | a poly line at track a from the split EN inverter to XNP1, and Metal1 between the inverter's two heads, which is the pin |
| ENB | Metal1 at track k from the inverter's drains to a head on XNP3 |
| P | poly at track t from the left end of the PDN to the node it shares with XNM1 |
| QK | Metal2 at y = 2.60 um from INV5 back over the X1 and output columns to XNP4 |

The cell uses Metal2 for two nets, where the plan wires cells in poly and Metal1 only. Every PDN gate must take its head under the CLKI spine, at track a, so nothing crosses the PDN in poly but the spine and the P line; the EN inverter's ENB drains and the P contacts block Metal1 between the chain and XNM1; and QK has no free poly track past the X1, X2 and X1B lines of the base cell's columns. CLKB's Metal2 spans 4.14 um and QK's 6.10 um. D and EN are reached from below, where no Metal2 of the cell lies; CLK and Q have no Metal2 above them. The central block's route shows the cost (signoff run of 2026-12-21).

The columns need 14.39 um of the 30 sites' 14.40 um. Three nodes that no wire uses are contacted, for room: NB and N1 give the heads of XNP3, XNP4 and XNM1 their spacing, and each carries a short Metal1 stub for the area rule. P stands 0.13 um further right than the pitch needs, so that the QK drop clears P's contact. The PDN devices are 0.56 um wide, because a head at track a must stay 0.18 um of Metal1 away from the contacts of a 0.64 um device; XNM1 is 0.56 um for the same reason.

| Devices | Widest | Set by |
|---|---|---|
| XNP1 to XNP4, XNM1 | 0.56 um | their heads at track a, 0.18 um of Metal1 from the contacts beside them |
| XNM3, XNM5 | as each other | an uncontacted node between gates of unequal width takes 0.12 um more, which the 30 sites do not hold |
| XND1, XPD2, XND3 | l = 0.23 um | the columns' width; 0.26 um would need 31 sites |

## Rules for every cell

The output keeper is never fed from the output pin. INV5 makes QK from QB, and the keeper, the NAND or NOR of a reset or set cell, and the hold branch of an enable cell all read QK. A captured one must survive a 0.3 pF load on Q with the clock falling 0.5 ns after the edge (heavy_load rows).

Where a cell gates the X2 pull-down with a later tap of its delay chain, the stack from X2 to VSS is the tap-gated nMOS, then a CLKI-gated nMOS, then the X1-gated nMOS. The pull-down then starts late and stops as soon as CLKI falls. Without the CLKI-gated device, a stored one's X2 discharges at every falling clock edge. An ELM cell puts its clock devices above the PDN, between X1 and the PDN, and first tries the base cell's X2 pull-down: in the enable cell that order alone kept a held one over eight EN-low cycles, where the plan's order lost it (ilseq_edfq_1 above).

Capture under mismatch is judged at tt and at the study corner with the lowest nominal Tov/Tflip, each corner on its own. A sample whose X1B never crosses VDD/2, or which stores the wrong value, fails the row outright.

The longest clock-low time is to be taken from a deterministic worst case at each process corner at 125 C and 1.32 V: the leaking and contending devices are shifted by 4.5 sigma of their threshold mismatch in the losing direction. This is not done yet. The retention bench runs nominal devices only, and the clock-low times in the datasheets are nominal. The retention transient stops when Q crosses VDD/2.

Minimum pulse widths and constraint searches judge storage on QB and QK at a light fixed load. Cells that feed QK back report its excursion in the resample bench.

## Characterisation

`ilseq characterise CELL CORNER` runs the netlist that `signoff extract` writes, with the kit's PSP models, and keeps every measured value in char/CORNER/CELL.json, the characterisation database, which is committed. `ilseq liberty` then writes the Liberty from those values alone. Each ngspice run has its own folder under build/char/CORNER/CELL/ with its deck and output, and runs with one thread.

### Characterisation database

Each database entry holds the characteriser's whole output for one cell at one corner (every figure that the Liberty writer reads, the raw measures of every run and the run count) and the key of what made it, one sha256 for each input:

| Input | Taken as |
|---|---|
| extracted netlist | build/extracted/CELL.spice in a fixed form: comment lines dropped, continuation lines joined, device and capacitor names dropped, the two nets of a capacitor sorted, every number in base units to four significant digits, the device and capacitor lines sorted |
| characteriser | ilseq/characterise.py and every module of the package that it imports, each named by its path in the project |
| corner | the corner's own table in tech/corners.toml, so a change to one corner leaves the others current |
| function | cells/CELL/function.toml (tech/kit_cells/CELL.toml for a kit cell) |
| device models | the kit's .spiceinit, the OSDI files that it loads, the `mos_PROCESS` section of cornerMOSlv.lib for the corner's process and every file that the section includes, each named relative to PDK_ROOT |
| simulator | the first line of `ngspice --version` that names ngspice (the first line itself is a row of stars) |

`make characterise` computes each cell's key at each corner and runs the characteriser only where it differs from the entry's, printing which inputs changed; `make characterise FORCE=1` runs every cell and corner. The corners run side by side. The kit's sg13g2_dfrbpq_1 is kept at typ_1p20V_25C in the same way (char/typ_1p20V_25C/sg13g2_dfrbpq_1.json), so the tests compare our figures of it with the kit's Liberty without a simulation.

`make check-char CONFIG=central` is the database check. It prints each cell and corner of signoff/central.toml as unchanged or stale and fails on the first stale entry, naming the cell, the corner and the inputs that changed. It never characterises. CI runs it just before `signoff run signoff/central.toml`, and the fault char_stale of central.toml proves it: XNM4 of ilseq_dfq_1 is widened in both views, the cell is redrawn and extracted, and the check must call it stale.

A deck's simulated time is its cost, because the 5 ps step cap, not ngspice's truncation-error control, keeps these decks accurate with the PSP models loaded through OSDI. So every deck ends soon after its last measure, and the time between events follows the corner's settling table (SETTLE in ilseq/characterise.py), measured on the extracted ilseq_dfq_1 and ilseq_dfrq_1 with CLK at 0.3 ns and RESET_B at 1.263 ns:

| Corner | Capture into 0.3 pF | Re-sample at 1 fF | Before a clear | Clear into 0.3 pF |
|---|---|---|---|---|
| slow_1p08V_125C | 6.0 ns | 1.5 ns | 10.2 ns | 4.0 ns |
| typ_1p20V_25C | 4.0 ns | 1.1 ns | 7.5 ns | 1.7 ns |
| fast_1p32V_m40C | 3.0 ns | 0.8 ns | 5.3 ns | 1.8 ns |

A capture time runs from the clock ramp's start until Q is within 1% of its rail and the internal energy within 0.05% of its final value. The time before a clear lets the capture's charging current die away, because the clear energy takes off the supply current sampled just before it (at slow, Q still drew 215 nA 7.6 ns after the capture, and a shorter wait lost up to 15% of the clear energy into 0.3 pF). A corner that is not in the table takes the slowest value of each column. The table holds for these two cells; a new cell or a stronger drive needs it measured again.

When you change a cell (its schematic, layout description or function table), the characteriser or a corner, run `make characterise` and then `make views`, and commit char/ and lib/ with the change. CI does not characterise, so a change committed without its database fails the database check.

| Figure | How it is measured |
|---|---|
| clock-to-Q delay and output slew | One transient for each clock slew, with seven copies of the cell loaded by the kit's seven loads. A one is captured, sampled again, then a zero is captured and sampled again. Delays run from CLK to Q at 50%, slews from 20 to 80% |
| Q internal energy | Supply energy of the copy from the clock edge to the next falling clock, less the leakage of the state before it. For a rising Q the energy that the supply gave the load (C times VDD times the swing of Q) is also taken off |
| CLK internal energy | The same windows on the lightest copy while a stored one or zero is sampled again, so Q does not move (`when` D&Q and !D&!Q) |
| setup and hold | The data offset at which clock-to-Q is pushed out by 10% over the delay with D settled long before, at 1 fF. A capture that fails counts as an endless push-out, and so does one whose X1 is within 0.1 VDD of VDD/2 when CLKB falls through VDD/2 and closes the window (such an X1 lets Q move on time and flips it when the clock falls). Each grid point's four searches step together in one run a step |
| minimum pulse width | The narrowest clock high and low pulse after which the cell still stores a one and then a zero |
| clear (RESET_B to Q) | One transient for each RESET_B slew of the clock index, with seven copies at the seven loads. A one is stored, and RESET_B falls once the heaviest copy's Q has settled and its charging current no longer shows in the leakage sample (5.3 ns at fast to 10.2 ns at slow) |
| recovery and removal | The RESET_B release against the rising CLK, searched like setup and hold. Recovery is the latest release before the edge at which a one is still captured with at most 10% push-out. Removal is the earliest release after the edge at which the edge's capture is still blocked, with Q low and X1 high to the end |
| RESET_B pulse width | The narrowest low pulse of RESET_B that clears a stored one |
| pin capacitance | Charge drawn from the pin's source over a ramp, divided by VDD, with D low and high (CLK) or the clock low and high (D) |
| leakage | Operating point of each CLK, D and Q state, started from the node voltages of a transient that captured the state. The inputs' sources count as well as VDD |

The setup and hold searches start from a scan of offsets 0.1 ns apart. The first grid point scans 1.2 ns, and each later one scans 0.6 ns around the result of its neighbour (same clock slew, the next data slew, or the next clock slew). Three further offsets a step then go inside the bracket, on the secant when both ends have a push-out and at its quarters when one end failed to capture. A search stops after six steps, or once the bracket is 1 ps wide, and the Liberty takes its passing end. A search that never brackets the push-out is an error.

Note that the leakage of a state with the clock low and a stored one is the state after X2 has drifted. With the clock stopped low, X2 floats and settles where the leakage of PM1 and NM3 balances, so PM2 fights the output keeper. The leakage decks of the characterisation put this state at 9.06 uW at typ_1p20V_25C (7.6 uA), 1.69 uW at slow_1p08V_125C and 0.032 uW at fast_1p32V_m40C, against 0.37 to 0.43 nW in the other states at typ (the Liberty of the Metal1 redraw). The clocked cell does not reach that state, because X2 is refreshed on every rising edge, but a clock that is gated low for long does. The static X2-keeper variants remove this state.

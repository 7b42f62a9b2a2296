# Structure and sizing study of ilseq_dfq_1

ilseq_dfq_1 keeps its clock input buffer and its 24-site drawing. This page gives the study of structures that asked whether the buffer's place costs a block too much, the block figures that judged the candidates, why none of them was taken, and the sizing study of the 24-site drawing.

The binding rows are the sizing rows of signoff/central.limits.toml: Tov/Tflip at least 1.2 at tt, ss, ff, sf and fs (1.08 and 1.32 V, -40 and 125 C) with CLK at 0.0966 and 0.3 ns, the ff hold margin at least 50 ps, Q within 0.1 VDD while a held level is sampled again, every capture correct and the heavy-load checks. A candidate counts only if it passes all of them.

## What a block pays

A block pays for a flip-flop's clock-to-Q on every path that starts at it, and for its hold on every short path that ends at it. `python3 -m ilseq merit LIBERTY CELL` gives two figures at typ_1p20V_25C, beside sg13g2_dfrbpq_1, with an ideal clock of 1.0 ns period and 0.0966 ns slew:

| Figure | Path | Computed as |
|---|---|---|
| input hold slack | D driven straight from an input port with 0.1 ns minimum input delay and 0.0966 ns transition | 0.1 ns less the larger hold of D |
| output setup slack | Q driving an output port with 0.2 ns output delay and 23.4 fF | 1.0 ns less 0.2 ns less the larger clock-to-Q |

A negative input hold slack means one delay cell on every register that an input feeds directly. tests/test_merit.py runs the same two paths through OpenSTA on tests/cases/merit_ilseq_dfq_1.v and merit_sg13g2_dfrbpq_1.v with tests/cases/merit_block.sdc, and the slacks agree with the computed ones within 0.001 ps for both cells (the 24-site cell's Liberty: -106.4 and 421.4 ps; the kit cell: 142.8 and 540.4 ps).

## Method

Every candidate is a copy of an extracted netlist with devices resized, re-gated, removed or added, written by `benches/sizing/structure.py` from a table in benches/sizing/structures/. Resized devices keep their parasitics with the diffusion areas scaled, and new nets get an estimated wire capacitance. The structures ran on the extraction of the 24-site cell (main at 32098d5), and the bufferless drawing (benches/sizing/structures/no_buffer_drawing.patch) on its own extraction. For each candidate the script runs, in one go:

- the sizing bench's five corners at both clock slews, with the hold searches (ff hold margin, tt hold at CLK 0.3 ns);
- the ngspice part of kit_compare at typ beside the extracted sg13g2_dfrbpq_1 (clock-to-Q and least D-to-Q at the kit's index point, CLK slew 0.0966 ns and 23.4 fF, energy per 1 GHz cycle with D held low and high, CLK capacitance);
- the characteriser's setup and hold search of D at CLK and D slew 0.0966 ns at typ_1p20V_25C and fast_1p32V_m40C.

The block figures of a candidate are computed from its bench clock-to-Q and its typ hold at the index point. On the 24-site cell these give -103 and 421 ps, against -106 and 421 ps from its Liberty. A `--quick` run leaves out both searches. Every figure below is from build/structure*/NAME/figures.json of these runs (2026-12-20), and the candidates' tables hold a comment on each outcome.

## Structures

Four structures were sized. Their best points and the points that show their limits:

| Candidate | Structure and moves (W or W/L in um) | CLK-Q r/f (ps), ratio | least D-Q ratio | typ setup / hold r/f (ps) | fast setup / hold r/f (ps) | ff margin (ps) | least Tov/Tflip, 0.0966 / 0.3 ns | CLK (fF) | E low / high (fJ) | input hold / output setup slack (ps) | sites |
|---|---|---|---|---|---|---|---|---|---|---|---|
| T0 | buffer, 24-site cell as drawn | 359/379, 1.627 | 0.750 | -77/-123 / 196/203 | -50/-93 / 136/146 | 39.1 (fails) | 1.286 sf / 1.220 sf | 2.80 | 30.5 / 54.3 | -103 / 421 | 24 |
| T1 | buffer, the earlier study's fast point as described (stack 0.74, XPI1 0.70, XND1 0.15/0.38, XND3 0.15/0.48, XPD3 0.30) | 334/380, 1.635 | 0.718 | -72/-118 / 240/190 | -47/-88 / 161/138 | 5.2 (fails) | 1.634 sf / 1.472 sf | 2.80 | 30.2 / 54.5 | -140 / 420 | 25 to 26 |
| A9 | evaluation pair XPM0 and XNM0 on raw CLK; buffer 0.28/0.15 and 0.45/0.25, XPM0 0.50, XNM0 0.56, XPD2 0.25/0.17, XND3 0.25 | 304/397, 1.704 | 0.891 | -12/-71 / 208/150 | -11/-52 / 135/116 | 53.5 | 1.774 ff / 1.235 ff | 3.06 | 24.7 / 46.7 | -108 / 403 | 24, with a CLK route to the stack not drawn |
| A10 | A9 with XNM3 on raw CLK at 0.24 | 304/326, 1.400 | 0.744 | -13/-53 / 201/150 | -10/-51 / 130/116 | 25.7 (fails) | 1.755 ff / 1.225 ff | 3.30 | 24.1 / 48.2 | -101 / 474 | 24 |
| B10 | no buffer; XPM0 0.30, XNM0 0.60, XNM1 and XNM2 0.74, XNM3 0.15, XNM5 0.15, XPD2 0.15/0.15, XPI1 0.90, XPM2 0.47 | 271/338, 1.453 | 0.765 | -10/-56 / 130/133 | -6/-52 / 92/103 | 54.7 | 1.572 sf / 1.213 ff | 4.23 | 14.3 / 44.2 | -33 / 462 | 22 to 23 |
| B13 | B10 within the drawable widths: XNM1 and XNM2 0.64, XPD2 0.15/0.17, XPM2 0.44 | 277/369, 1.586 | 0.830 | -9/-65 / 139/140 | -6/-59 / 97/110 | 60.0 | 1.563 sf / 1.229 ff | 4.22 | 14.3 / 44.4 | -40 / 431 | 23 |
| C3 | buffer kept, D to DN to DD before XNM2 (XPDA 0.15/0.13, XNDA 0.15/0.23, XPDB 0.15/0.24, XNDB 0.15/0.13) | 359/380, 1.631 | 0.998 | 27/-16 / 96/86 | 15/-13 / 70/55 | 104.2 | 1.287 sf / 1.221 sf | 2.80 | 30.5 / 54.2 | 4 / 420 | 27 to 28 |
| C6 | as C3 with all four at 0.15/0.13 | 359/379, 1.631 | 0.951 | -23/-23 / 139/94 | -20/-21 / 98/63 | 76.2 | 1.286 sf / 1.220 sf | 2.80 | 30.5 / 54.3 | -39 / 421 | 27 |
| D23c | no buffer, drawn and not taken: B13 with XPM2 0.47, on its own extraction | 275/340, 1.461 | 0.758 | -8/-62 / 135/138 | -5/-57 / 94/108 | 53.4 | 1.565 sf / 1.222 ff | 3.65 | 14.0 / 43.1 | -38 / 460 | 23 |
| kit | sg13g2_dfrbpq_1, extracted; hold and slacks from its Liberty | 232/233 | 1 | | | | | 3.32 | 21.4 / 21.4 | 143 / 540 | 27 |

The sites of a candidate that was not drawn are counted from the columns of the 24-site description: a gate column with its diffusions is about 0.48 um and a diffusion break about 0.37 um.

## What the study found

- The window's length is set by Tflip at ff and sf with CLK at its 0.3 ns max_transition, in every structure. The hold of D follows the window's close one for one (at ff it is about Tov less 46 to 50 ps), so no move of the clock side lowers the hold much while that ratio holds.
- The evaluation pair on the raw clock (A) gains little at 0.3 ns. With XNM0 on a slowly rising CLK, Tflip at tt fell only from 249 to 221 ps, so the chain could shrink by about 10% at ff and not by the buffer's delay. A chain of three inverters in all (the buffer as its first two) closed the window before X1B flipped at ff (A3, A4). The buffer, shrunk to keep the CLK capacitance under the kit's, slows CLKI and so the falling Q, which sets the ratio to 1.70. XNM3 on the raw clock as well (A10) takes 70 ps off the falling Q but leaves a 26 ps ff margin.
- Without the buffer (B) the stack and X2 see the edge 90 to 130 ps earlier, and Tflip and the window shrink together. Clock-to-Q falls to 1.45 to 1.59 times the kit's and the hold to 130 to 140 ps. The energy with D low halves (14 fJ against 30.5 fJ), because CLKN and CLKI no longer toggle. The cost is the CLK capacitance: every clock gate now sits on the pin, and X1's swing adds Miller charge through XPM0 and XNM0. With every clock device at 0.15 um the edited netlist still gave 3.40 fF, because 2 fF of it was the extracted wiring of the old CLKI line. The drawn cell's shorter line brought it to 3.65 fF. XPM0 cannot go below about 0.30 um, where it no longer precharges X1 against INV2 at ff. The falling Q at ff (through XPM2) is the least clock-to-Q there, so XPM2 trades the typ clock-to-Q against the ff margin (0.42 um: 400 ps and 71 ps; 0.47 um: 340 ps and 53 ps).
- A delay on D (C) is the only move that brings the hold under 100 ps: each 1 ps of delay on DD's rising edge takes about 1 ps off the rising-D hold at typ. It leaves clock-to-Q as it was, raises the least D-to-Q by the delay (0.95 to 1.09 times the kit's) and turns the setup positive. Its two inverters and the break between them need 2.8 to 3.2 sites, so the cell grows to 27 or 28 sites, the kit cell's size. The delay tracks the window at ff (0.63 to 0.78 of its typ shift) but grows faster than the window at ss.

## The choice

The central cells keep today's structure, the clock input buffer included. The structure without a buffer improved both block figures (input hold slack -38 against -103 ps, output setup slack 460 against 421 ps), a site, the ff hold margin and the energy with D low, and it was drawn in 23 sites, characterised and signed off (below). The sign-off run then failed it on a binding row, and a review found more. On the raw clock, XPM0 precharges X1 only while CLK is below VDD less its threshold, and with a 1 GHz clock at the 0.3 ns max_transition that phase is too short against INV2's keeper. A zero is then not captured, and the cell sticks at one. The evaluation pair on the raw clock (A9) fails the same way at ss and fs, 1.08 V, -40 C. Both clock-side structures need XPM0 sized against the keeper at those corners before they can be judged again, and the reviewer's other cases (an RC-shaped clock edge, clock skew in a shift chain, the ELM cells' re-sampling dip) stand against them too (doc/design_review.rst, F1 to F6).

The delay on D is not taken. It is the only way found to a positive input hold slack, and it passes every binding row and the 1 GHz case, but it costs about three sites on every register. A delay cell outside (sg13g2_buf_1, 4 sites, or sg13g2_dlygate4sd3_1, 9 sites) is paid only on the registers that an input feeds directly, and a register-to-register path gains from the negative setup that the delay would remove. It stays a candidate for a hold-safe variant of the input-facing cells.

So no candidate beats today's cell once every study corner must capture. Its clock-to-Q (1.63 times the kit's), hold (206 ps) and ff hold margin (39.1 ps) stay listed in signoff/pending.

## The bufferless drawing that was not taken

The drawing moved CLK's pin to the left end of the old CLKI poly line, dropped the buffer's two columns and its break, and gave the break after INV1 0.3 um more for XPI1 at 0.90 um. The columns needed 10.86 um of the 11.04 um of 23 sites, and `signoff run signoff/central.toml` passed DRC, LVS, abutment, LEF, originality, logic, Liberty and arcs on it (2026-12-20). On its own extraction (D23c) the sizing bench gave, at CLK 0.3 ns and 5 fF:

| Corner | Tov (ps) | Tvm (ps) | Tflip (ps) | Tov/Tflip, 0.0966 / 0.3 ns | CLK-Q r/f (ps) | hold of D r/f (ps) | margin to the least clock-to-Q (ps) |
|---|---|---|---|---|---|---|---|
| tt | 274.5 | 141.1 | 198.8 | 1.800 / 1.380 | 298/345 | 209/177 | 72.6 |
| ss | 447.4 | 180.6 | 265.6 | 2.058 / 1.684 | 424/516 | 342/237 | 57.4 |
| ff | 184.0 | 110.5 | 150.6 | 1.647 / 1.222 | 216/199 | 133/133 | 53.4 |
| sf | 355.4 | 201.8 | 276.0 | 1.565 / 1.288 | 413/421 | 260/256 | 133.6 |
| fs | 228.8 | 98.3 | 146.6 | 1.987 / 1.561 | 233/259 | 174/123 | 44.3 |

Its typ Liberty gave a hold of 143 ps and a clock-to-Q of 340 ps at the index point (`ilseq merit`: -43 and 460 ps). In the full sign-off run the heavy_load_1ghz_zero row failed at typ and slow (QB stayed at 0.0002 VDD where a zero should have raised it), and the clock-driving power of the power bench was 1.107 times the kit's. The same 1 GHz deck on edited netlists, at every study corner:

| Netlist | Corners where the zero is not captured |
|---|---|
| drawn bufferless cell, XPM0 0.30 um | tt; ss 1.08 V at -40 and 125 C; ss 1.32 V 125 C; ff 1.08 V -40 C; sf 1.08 V -40 C; fs at all four |
| the same with XPM0 0.60 um | ss and fs at 1.08 V, -40 C |
| the same with XPM0 0.60 to 0.80 um and XPI1 0.45 to 0.60 um | fs 1.08 V -40 C |
| B10 (no buffer, edited 24-site extraction) | eleven of the seventeen |
| A9 (evaluation pair on raw CLK) | ss and fs at 1.08 V, -40 C |
| C3 (delay on D) and the 24-site cell | none |

## What was not run

- Only the bufferless structure was laid out. A9's CLK route to the stack and C's columns are estimates.
- The candidates' energy is the cell's own supply energy. The charge that the clock driver gives the CLK pin is not in it (about 5.3 fJ per cycle at 3.65 fF against 4.8 fJ for the kit cell).
- The re-sampling case of the review of the first redraw (a held one at ff with a 0.6 ns clock, twice the Liberty's max_transition) was not run on any candidate.
- B14 (XNI1 0.22 um) and B16 (XND1 0.15/0.17 um) were stopped before their figures came. A2, A6, A7 and B0 to B3 ran without the hold searches.
- The 1 GHz deck at every study corner ran once, by hand, on the netlists above; the sign-off run runs it at the three Liberty corners only.
- ilseq_dfrq_1 keeps the same structure and was not redrawn.

## The sizing study of the 24-site drawing

This study re-sized the 24-site drawing in Metal1 and poly, which kept the clock input buffer. Its candidates moved sizes only, inside that structure.

### Method

Every candidate is a copy of an extracted netlist of ilseq_dfq_1 with new device widths and lengths, and with the drain and source areas scaled to match. The parasitic capacitors of the netlist it was copied from stay as they are, so the figures of a candidate estimate the cell that a new layout would give. Each candidate ran `benches/sizing/run_sizing.py --netlist` (five corners, both clock slews, hold search at 0.3 ns and 5 fF), and the promising ones ran the ngspice part of `benches/kit_compare.py` at typ (CLK 0.0966 ns, 23.4 fF on Q) with the Liberty cross-check left out. The scripts of the study were scratch files and are not kept. The drawn point then went through layout, `signoff extract`, the sizing bench, characterisation and `signoff run`.

Two sets were run:

- C0 to C40 on the extracted netlist of the landed cell (the layout with Metal2), by a helper, with no layout limits.
- L1 to L6 on the extracted netlist of the redrawn cell, within the width limits of doc/design.md (section Layout).

### What moves the figures

- Tflip is shortened by a wider clock buffer, a wider evaluation stack and INV1 skewed to a high threshold. Together they lift the least ratio at sf and 0.3 ns from 1.202 to 1.362 (C6 against C0), and that room lets the chain shrink, which lowers the hold.
- The ff hold margin is the least clock-to-Q at ff less the ff hold. Every move that speeds Q at tt also speeds it at ff, so the output stage can only be sped up as far as the hold drops with it. A wider XPM2 (C17) or a longer XNI4 (C16) takes 60 to 70 ps off the tt fall but leaves 34 to 38 ps of margin.
- The window is shortest at ff for a given ratio at sf when the falling CLKB path takes its delay from long nMOS (XND1 0.35 to 0.40 um, XND3 0.45 to 0.50 um) with a fast XPD2. These candidates (C19, C37 to C39) also shed XPD3, which fought XND3, and so the energy with D held low drops to 25.4 fJ (C37).
- A stronger INV5 nMOS (XNI5 0.50 um) turns the output keeper off sooner when QB rises, and XNM3 at 0.34 um lightens CLKI. Both cost nothing at ff (C18, C27).
- XPM0 must not shrink once INV1's threshold is raised. At 0.20 um X1 precharged only to 0.54 V in 1 ns at ss against the INV2 keeper, and ss stored no zero (C11, L1). Even 0.30 um left X1 unprecharged at fs, 1.08 V and -40 C (design review V1), so the drawn cell has 0.60 um.

### Candidates on the redrawn layout

The sizing columns are from `run_sizing.py --netlist` (tt clock-to-Q and hold at CLK 0.3 ns and 5 fF). The kit columns are from the ngspice part of kit_compare at typ, as ratios to sg13g2_dfrbpq_1.

| Candidate | Moves from the landed sizes (W or W/L, um) | tt CLK-Q r/f (ps) | tt hold r/f (ps) | least ratio 0.0966 / 0.3 ns | ff margin (ps) | kit cq / E low |
|---|---|---|---|---|---|---|
| landed sizes | none | 380/394 | 256/248 | 1.235 / 1.180 (sf) | 56.9 | 1.708 / 1.334 |
| L1 | XPC1 1.03, XNC1 0.68, XPC2 1.12, XNC2 0.74, XNM0 0.74, XNM1 0.64, XNM2 0.64, XPI1 0.45, XNI1 0.30, XPD3 0.30, XPM0 0.20 | ss stored no zero | | | | not run |
| L2 | as L1 with XPM0 0.30, XNI1 0.40 | 344/372 | 211/218 | 1.172 / 1.132 (sf) | 65.7 | not run |
| L3 | as L2 with XPD3 0.60 | 345/373 | 222/220 | 1.224 / 1.172 (sf) | 65.9 | not run |
| L5 | XPC1 0.90, XNC1 0.60, XPC2 1.12, XNC2 0.74, XNM0 0.74, XNM1 0.64, XNM2 0.64, XPI1 0.45, XNI1 0.30 | 347/379 | 246/224 | 1.332 / 1.253 (sf) | 53.0 | 1.662 / 1.441 |
| L6 | as L5 with XNM5 0.42, XPD3 0.80 | 351/360 | 233/227 | 1.249 / 1.190 (sf) | 50.4 | not run |

The drawn point is L5 with XNC2 and XNM0 at 0.64 um, which the layout needs (a head beside XNC2's drain, and an uncontacted node between XNM1 and XNM0 that would otherwise take 0.12 um more), with XNI5 0.50 and XNM3 0.34 from C18 and C27, and with XPM0 at 0.60 um. XPM0 was widened after the review of the redraw (doc/design_review.rst, V1 to V4): with INV1's threshold raised, X1 was not precharged in time at the cold 1.08 V corners. At the same time the bench's hold search moved to the Liberty's sharpest D slew (V5). On its own extraction the drawn point gives 353/372 ps and a hold of 246/222 ps at tt, a least ratio of 1.286 and 1.220 (sf) and an ff margin of 52.1 ps (`run_sizing.py --netlist build/extracted/ilseq_dfq_1.spice` after the final `make extract`). Its kit_compare figures are in the README.

### Points the layout cannot take

The three best points of the helper's set pass every binding row with a ratio of at least 1.23 and an ff margin of at least 55 ps:

| Figure | C39 (fast) | C38 (balanced) | C37 (low energy) |
|---|---|---|---|
| kit_compare clock-to-Q ratio | 1.470 | 1.580 | 1.703 |
| energy with D low | 1.413 | 1.214 | 1.188 |
| tt hold at 0.3 ns | 231 ps | 258 ps | 261 ps |
| least ratio 0.3 ns | 1.235 (sf) | 1.239 (sf) | 1.233 (sf) |
| ff hold margin | 56.9 ps | 55.3 ps | 57.2 ps |

All three use a stack of 0.74 um, XPI1 at 0.70 um and a chain of long nMOS (XND1 0.35 to 0.40 um long, XND3 0.45 to 0.50 um long). In the 24-site layout XNM1 and XNM2 stop at 0.64 um and XPI1 at 0.45 um (doc/design.md, section Layout), and the long chain nMOS would take 0.5 to 0.65 um more width, which is a 25th or 26th site. No candidate reaches the clock-to-Q goal of 1.25 times the kit's or a hold of 100 ps.

### What was not run

- No candidate other than the drawn point was laid out or characterised.
- The kit comparison ran at typ only, and not for every candidate.
- The sizing bench's keeper study and pulse-width search did not run on any candidate.
- The fs hold margin has no rule. It was 51.5 ps in the drawn point before XPM0 was widened and fell to 27 to 44 ps in C37 to C39.

## The enable cell

ilseq_edfq_1 was sized on its schematic before it was drawn, and again on each extraction, with the sizing bench (benches/sizing/run_sizing.py with EN tied high inside the cell, by `--netlist`) and the enable case of the resample bench (benches/resample_enable.py: a held one and a held zero over eight cycles with EN low and D at the other level, 1 and 50 fF, 21 corners). The candidates were schematic decks written by a scratch generator that is not kept; the drawn cell's schematic is cells/ilseq_edfq_1/ilseq_edfq_1.spice. Every figure is from runs of 2026-12-21 with CLK at 0.3 ns unless stated, and "least ratio" is the least Tov/Tflip over tt, ss, ff, sf and fs.

### The X2 evaluation and the order of the stack

| Candidate | Stack order | X2 pull-down | Chain | least ratio | EN-high re-sample | EN-low held level | tt clock-to-Q rise/fall |
|---|---|---|---|---|---|---|---|
| first form | clock devices below the PDN | CLKI, X1 | five inverters | 1.239 (sf) | 0.590 VDD at sf | past 0.1 VDD at 13 of 21 corners, down by 0.953 VDD and back | 381/340 ps |
| EN condition | below | CLKI, EN, X1 | five | 1.239 (sf) | 0.080 VDD | 0.036 VDD | 382/356 ps |
| tap CD2 | below | CD2, CLKI, X1 | five | 1.280 (sf) | 0.027 VDD | 0.036 VDD | 380/469 ps |
| tap CD4 | below | CD4, CLKI, X1 | five | 1.267 (sf) | 0.027 VDD | 0.036 VDD | 379/600 ps |
| EN condition | clock devices above the PDN | CLKI, EN, X1 | five | 1.414 (sf) | 0.013 VDD | not run | 345/360 ps |
| EN condition | above | CLKI, EN, X1 | three, l = 0.24 um | 1.301 (sf) | 0.014 VDD | 0.001 VDD | 343/370 ps |
| plain | above | CLKI, X1 | three, l = 0.24 um | 1.300 (sf) | 0.021 VDD | 0.028 VDD | 342/351 ps |
| first form, PDN and XNM1 0.50 um, X2 pull-down 0.34 um | below | CLKI, X1 | three, l = 0.23 um | not run | not run | past 0.1 VDD in 20 of 84 cases, down by 1.028 VDD and back | not run |
| first form at the drawn sizes | below | CLKI, X1 (0.20 um) | three, l = 0.23 um | not run | not run | 0.321 VDD at sf 1.32 V 125 C, past 0.1 VDD in 5 of 84 cases, never lost | not run |
| first form, drawn and extracted (fault enable_first_form) | below | CLKI, X1 (0.20 um) | as drawn | 1.115 (sf) | 0.006 VDD | 0.012 VDD | 448/452 ps |
| the same with Q fed back and XNM3 0.34 um, extracted | below | CLKI, X1 | as drawn | 1.118 (sf) | 0.025 VDD | 0.030 VDD at 4 corners run | 455/439 ps |

The order of the stack decided it. With the clock devices below the PDN, Tvm was 216 ps at tt, and every X2 evaluation other than the plain one cost either 113 ps or more of falling clock-to-Q (the taps) or a third device in the X2 stack. With the clock devices above, Tvm fell to 183 ps and the plain X2 pull-down held both levels over the EN-low cycles, so the drawn cell has the base cell's X2 pull-down and a three-inverter chain with long slow devices (five inverters gave a least ratio of 1.41 and a longer hold for nothing). The PDN-below form let Q glitch past 0.1 VDD in 20 of 84 cases with the X2 pull-down at 0.34 um, down to ground and back (the end level was right in every case, so the bench saw no lost level). At the drawn sizes (0.20 um) it moved Q by up to 0.321 VDD (sf, 1.32 V, 125 C) on the schematic without losing the level, and after extraction by only 0.012 VDD, because the wiring on X2, QB and QK slows the dip. On the drawing, then, the resample rows do not tell the two orders apart, and the first form fails the window instead (1.115 at sf): its X1 falls 48 ps later at sf. The planted fault enable_first_form is that drawing and is caught by the window row.

### Sizes the layout set

The first drawing fitted the 30 sites only with the PDN devices and XNM1 at 0.50 um (doc/design.md, Layout). Its extraction gave a least ratio of 1.111 at sf, below the 1.2 that binds, and the sizes were moved inside the 30 sites with runs at sf and ff on the schematic:

| Change from the first drawing (PDN 0.56 um, XNM1 0.50 um, chain l = 0.23 um) | ratio at sf, CLK 0.0966 / 0.3 ns |
|---|---|
| none | 1.220 / 1.174 |
| XNM1 0.64 um | 1.298 / 1.232 |
| XNM0 0.74 um | 1.228 / 1.181 |
| chain l = 0.26 um (31 sites) | 1.298 / 1.235 |
| XPI1 0.70 um | 1.236 / 1.186 |
| XNM1 0.64 um, XNM5 0.20 um | 1.335 / 1.258 |
| XNM1 0.56 um, XNM3 and XNM5 0.20 um | 1.292 / 1.227 |
| the same and XND2 at l = 0.23 um | 1.349 / 1.271 |
| the same and XND2 at l = 0.23 um and XPD3 at l = 0.15 um (drawn) | 1.396 / 1.307 |
| the same and XND2 and XPD3 at l = 0.23 um | 1.576 / 1.446 |

XND2 and XPD3 share their columns with the long slow devices of the chain, so their lengths cost no width: they load CD1 and CD2 and lengthen the window. X1's own load counts as much as the stack's widths: XNM5 at 0.20 um raised the ratio by 0.026.

### The drawn cell

On its extraction (build/extracted/ilseq_edfq_1.spice of the drawn layout, sizing bench at the five corners with the hold searches):

| Corner | Tov | Tvm | Tflip | Tov/Tflip at 0.0966 / 0.3 ns | clock-to-Q rise/fall, 5 fF | hold of D rise/fall | least clock-to-Q | hold margin |
|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 25 C | 450 ps | 210 ps | 289 ps | 1.665 / 1.557 | 400/415 ps | 337/246 ps | 383 ps | 45.5 ps |
| ss 1.08 V 125 C | 743 ps | 310 ps | 444 ps | 1.795 / 1.675 | 623/646 ps | 548/375 ps | 596 ps | 48.4 ps |
| ff 1.32 V -40 C | 305 ps | 148 ps | 198 ps | 1.648 / 1.542 | 269/254 ps | 232/168 ps | 240 ps | 8.0 ps |
| sf 1.08 V -40 C | 541 ps | 307 ps | 431 ps | 1.314 / 1.256 | 589/522 ps | 380/379 ps | 496 ps | 115.6 ps |
| fs 1.32 V 125 C | 415 ps | 161 ps | 226 ps | 1.937 / 1.838 | 320/329 ps | 330/183 ps | 304 ps | -26.3 ps |

Re-sampling moved Q by at most 0.003 VDD, every capture landed, and the enable case moved a held level by at most 0.006 VDD. The ff hold margin of 8.0 ps misses the 50 ps that binds, as the base cell's 39.1 ps does, and for the same reason: the window that sf needs is long at ff and fs. The extraction's window is 70 to 80 ps longer than the schematic's at tt and ss, because CLKB's Metal2 and the chain's wiring load the chain.

### What was not run

- No candidate with the PDN below and a tap was drawn, and none with the EN condition was extracted.
- The hold of EN was not searched in these runs; the characteriser's EN tables give it.
- A delay on D inside the cell, which the base cell's study found to bring the hold under 100 ps at about three sites, was not tried here: the cell has no site to spare.

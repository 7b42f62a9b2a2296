# Sizing study of the ilseq_dfq_1 redraw

The redraw of ilseq_dfq_1 in Metal1 and poly came with a re-sizing of its clock buffer, evaluation stack, INV1 and output keeper. This page gives the candidates that were tried, the point that was drawn and the points that the 24-site layout could not take. The binding rows are the sizing rows of signoff/central.limits.toml: Tov/Tflip at least 1.2 at tt, ss, ff, sf and fs with CLK at 0.0966 and 0.3 ns, the ff hold margin at least 50 ps, Q within 0.1 VDD while a held level is sampled again, and every capture correct.

## Method

Every candidate is a copy of an extracted netlist of ilseq_dfq_1 with new device widths and lengths, and with the drain and source areas scaled to match. The parasitic capacitors of the netlist it was copied from stay as they are, so the figures of a candidate estimate the cell that a new layout would give. Each candidate ran `benches/sizing/run_sizing.py --netlist` (five corners, both clock slews, hold search at 0.3 ns and 5 fF), and the promising ones ran the ngspice part of `benches/kit_compare.py` at typ (CLK 0.0966 ns, 23.4 fF on Q) with the Liberty cross-check left out. The scripts of the study were scratch files and are not kept. The drawn point then went through layout, `signoff extract`, the sizing bench, characterisation and `signoff run`.

Two sets were run:

- C0 to C40 on the extracted netlist of the landed cell (the layout with Metal2), by a helper, with no layout limits.
- L1 to L6 on the extracted netlist of the redrawn cell, within the width limits of doc/design.md (section Layout).

## What moves the figures

- Tflip is shortened by a wider clock buffer, a wider evaluation stack and INV1 skewed to a high threshold. Together they lift the least ratio at sf and 0.3 ns from 1.202 to 1.362 (C6 against C0), and that room lets the chain shrink, which lowers the hold.
- The ff hold margin is the least clock-to-Q at ff less the ff hold. Every move that speeds Q at tt also speeds it at ff, so the output stage can only be sped up as far as the hold drops with it. A wider XPM2 (C17) or a longer XNI4 (C16) takes 60 to 70 ps off the tt fall but leaves 34 to 38 ps of margin.
- The window is shortest at ff for a given ratio at sf when the falling CLKB path takes its delay from long nMOS (XND1 0.35 to 0.40 um, XND3 0.45 to 0.50 um) with a fast XPD2. These candidates (C19, C37 to C39) also shed XPD3, which fought XND3, and so the energy with D held low drops to 25.4 fJ (C37).
- A stronger INV5 nMOS (XNI5 0.50 um) turns the output keeper off sooner when QB rises, and XNM3 at 0.34 um lightens CLKI. Both cost nothing at ff (C18, C27).
- XPM0 must not shrink once INV1's threshold is raised. At 0.20 um X1 precharged only to 0.54 V in 1 ns at ss against the INV2 keeper, and ss stored no zero (C11, L1). Even 0.30 um left X1 unprecharged at fs, 1.08 V and -40 C (design review V1), so the drawn cell has 0.60 um.

## Candidates on the redrawn layout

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

## Points the layout cannot take

The three best points of the helper's set pass every binding row with a ratio of at least 1.23 and an ff margin of at least 55 ps:

| Figure | C39 (fast) | C38 (balanced) | C37 (low energy) |
|---|---|---|---|
| kit_compare clock-to-Q ratio | 1.470 | 1.580 | 1.703 |
| energy with D low | 1.413 | 1.214 | 1.188 |
| tt hold at 0.3 ns | 231 ps | 258 ps | 261 ps |
| least ratio 0.3 ns | 1.235 (sf) | 1.239 (sf) | 1.233 (sf) |
| ff hold margin | 56.9 ps | 55.3 ps | 57.2 ps |

All three use a stack of 0.74 um, XPI1 at 0.70 um and a chain of long nMOS (XND1 0.35 to 0.40 um long, XND3 0.45 to 0.50 um long). In the 24-site layout XNM1 and XNM2 stop at 0.64 um and XPI1 at 0.45 um (doc/design.md, section Layout), and the long chain nMOS would take 0.5 to 0.65 um more width, which is a 25th or 26th site. No candidate reaches the clock-to-Q goal of 1.25 times the kit's or a hold of 100 ps.

## What was not run

- No candidate other than the drawn point was laid out or characterised.
- The kit comparison ran at typ only, and not for every candidate.
- The sizing bench's keeper study and pulse-width search did not run on any candidate.
- The fs hold margin has no rule. It was 51.5 ps in the drawn point before XPM0 was widened and fell to 27 to 44 ps in C37 to C39.

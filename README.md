# ilseq

ilseq is a library of pulsed hybrid flip-flops for the IHP SG13G2 kit. Its cells are the dual dynamic node hybrid flip-flop (DDFF) and its logic-embedding form (DDFF-ELM), sized for sg13_lv_nmos and sg13_lv_pmos at 1.2 V and drawn in 3.78 um rows that abut sg13g2_stdcell. You place them next to the kit's own cells in a Yosys and OpenROAD flow, where one ilseq cell replaces a kit flip-flop and the mux in front of it.

A Python tool draws every cell with klayout.db and its own PCell library (ILSEQ), writes the LEF abstract, characterises the extracted netlist at the three Liberty corners and writes Liberty and a behavioural Verilog model.

## Set-up and use

On a fresh machine, from the repository's root:

```
make library    # install, check the template, draw, write LEF, extract, characterise what changed, write Liberty and Verilog
make test       # route the central block, run `signoff run signoff/central.toml` and the test suite (builds first if needed)
```

The build reads the kit from `$PDK_ROOT/ihp-sg13g2` and writes everything it makes under `build/`. The measurements of every cell at every corner are committed in char/CORNER/CELL.json, the characterisation database, with a key of the inputs that made them (the extracted netlist, the characteriser, the corner, the function table, the kit's models and the ngspice version). `make library` characterises only a cell and corner whose key changed, so on a fresh clone it runs no simulation. The tests read the bench results of the sign-off run, so `make test` runs `signoff run signoff/central.toml` first unless its report is newer than what it judges.

When you change a cell, the characteriser or a corner, run `make characterise` (it prints which inputs changed and runs only those cells and corners, three corners side by side with one ngspice process a core; `JOBS=N` sets the count, `FORCE=1` runs everything), then `make views` to copy the built layout scripts, LEF, Liberty and Verilog over the committed ones, and commit char/ and lib/ with the change. `make check-char CONFIG=central` is the database check that CI runs before sign-off: it fails on the first cell and corner whose key differs from its inputs.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |
| fast_1p32V_m40C | ff | 1.32 V | -40 C |

build/lib/ilseq_CORNER.lib is the whole library of a corner, which you give to Yosys and OpenROAD. lib/CORNER/CELL.lib holds one cell and is committed. char/CORNER/CELL.json keeps every measured point, so the Liberty writer runs with no simulation.

## Continuous integration

`.ci/run` installs what it uses, builds the views from source, writes Liberty and Verilog from char/, routes the central block, runs the database check and `signoff run signoff/central.toml`, and then `make test`, which reads that sign-off run instead of simulating its benches again. It never characterises. It prints signoff/pending and each stage's wall time. Two clean-clone runs of b496123 with an empty HOME on 2026-12-21, one after the other, took:

| Stage | 8 cores | `taskset -c 0,1` |
|---|---|---|
| install | 14 s | 13 s |
| template, layout, LEF, extraction | 15 s | 18 s |
| Liberty and Verilog from char/ | 2 s | 3 s |
| route the central block | 84 s | 107 s |
| database check central | 2 s | 1 s |
| signoff run central | 961 s | 3,072 s |
| tests (770 passed, 2 listed expected failures) | 130 s | 171 s |
| whole run | 1,208 s | 3,385 s |

The sign-off stage and the whole run are past the plan's budgets for the four central cells on both machines, with three of the four drawn, and are listed in signoff/pending.

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.11 with klayout and numpy | drawing, LEF, measurements (`make library` installs the package) |
| ngspice 45 with the kit's OSDI models | sizing and study benches |
| Magic, Netgen and KLayout | used by `signoff` for extraction, LVS and DRC |
| OpenROAD flow scripts (`$FLOW_HOME`) with OpenROAD, Yosys and OpenSTA | the routed central block (`make block`) and its checks |
| `signoff` | the project's sign-off |

`signoff run signoff/central.toml` judges the central cells: DRC and LVS in the kit's decks, extraction, LEF, abutment with kit cells, originality, the Liberty and Verilog models against fresh ngspice runs, the planted faults, and later the routed block. Its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints on every run.

## Cells

| Cell | Function | Width | Status |
|---|---|---|---|
| ilseq_dfq_1 | D flip-flop, no reset | 24 sites (43.5456 um2), 29 transistors, Metal1 and poly only | drawn and characterised at three corners; DRC, LVS, LEF, abutment, logic, Liberty, arcs and the sizing rows pass in signoff; routed in the central block |
| ilseq_dfrq_1 | D flip-flop, active-low asynchronous reset | 26 sites (47.1744 um2), 33 transistors, Metal1 and poly only | drawn and characterised at three corners with the clear arc, recovery, removal and RESET_B pulse width; routed in the central block |
| ilseq_edfq_1 | D flip-flop with enable, the hold mux in the pull-down network | 30 sites (54.432 um2), 34 transistors, poly and Metal1 with two Metal2 wires | drawn and characterised at three corners with the setup and hold of D and EN; Yosys maps enable registers onto it; routed in the central block |

At typ_1p20V_25C, with CLK at 0.0966 ns and 0.0234 pF on Q, ilseq_dfq_1 has a clock-to-Q of 359 ps rising and 379 ps falling, a setup of -102 ps for a rising D and -104 ps for a falling D (D may arrive after the clock) and a hold of 218 ps for a rising D and 175 ps for a falling D, all with D at 0.0186 ns (lib/typ_1p20V_25C/ilseq_dfq_1.lib, characterised on 2026-12-20 with the shorter decks). CLK accepts at most 0.3 ns of slew. A hold this long needs a hold buffer on short paths: in the block case of `python3 -m ilseq merit lib/typ_1p20V_25C/ilseq_dfq_1.lib ilseq_dfq_1` (an ideal 1.0 ns clock, D from an input port with 0.1 ns of minimum input delay, Q to an output port with 0.2 ns of output delay) the input hold slack is -106 ps against 143 ps for sg13g2_dfrbpq_1, and the output setup slack 421 ps against 540 ps. Note that with the clock stopped low for long, a cell that stores a one draws about 7.6 uA at typ, because its floating X2 drifts until PM2 fights the output keeper (the !CLK&Q leakage states of the Liberty). With the clock stopped low and nominal devices, the stored one is lost after 4.3 us at fs, 1.32 V and 125 C, and it held for the whole 100 us transient at tt, ss, ff and sf (benches/retention.py in `signoff run signoff/central.toml`). With the kit's mismatch models, samples of every ilseq cell lose a stored one in less than 4 us at 1.32 V and 125 C, so no clock-low limit that every cell of a chip keeps is stated yet. Stop or gate the clock of an ilseq register high, where the cell is static.

ilseq_dfrq_1 adds RESET_B, which forces Q low while it is low. At typ_1p20V_25C, with CLK and RESET_B at 0.0966 ns and 0.0234 pF on Q, its clock-to-Q is 364 ps rising and 408 ps falling, RESET_B to Q takes 258 ps, the setup of D is -73 ps and its hold 211 ps, RESET_B's recovery is -166 ps and its removal 266 ps, and RESET_B must stay low for at least 137 ps (lib/typ_1p20V_25C/ilseq_dfrq_1.lib). Because the window stays open after the edge, RESET_B may rise up to 166 ps after CLK and that edge still captures D, and it must stay low 266 ps after CLK for the edge to be ignored.

ilseq_edfq_1 loads D while EN is high and holds Q while EN is low, the register that takes sg13g2_dfrbpq_1 and sg13g2_mux2_1 (67.13 um2) in the kit. At typ_1p20V_25C, with CLK, D and EN at 0.0966 ns and 0.0234 pF on Q, its clock-to-Q is 408 ps rising and 432 ps falling, the setup of D is -63 and -108 ps and its hold 273 and 231 ps, and the setup of EN is -43 and -98 ps and its hold 245 and 262 ps (lib/typ_1p20V_25C/ilseq_edfq_1.lib). Beside the kit pair in one deck (kit_compare_edfq in the sign-off run of 2026-12-21) it takes 0.81 times the area, 1.83 times the clock-to-Q, 0.74 times the least D-to-Q, 0.84 times the CLK capacitance, half the capacitance of EN against the mux's S, and 1.61 and 2.80 times the energy of an idle 1 GHz cycle with D low and high. The clock-to-Q, the energy, the hold and the ff hold margin miss the goals and are listed in signoff/pending.

ilseq_dfq_1 and ilseq_dfrq_1 use no Metal2, so every vertical Metal2 track over them stays free for the router. ilseq_edfq_1 runs CLKB and QK in Metal2 over 4.1 and 6.1 um of its 14.4 um, because nothing else crosses its pull-down network (doc/design.md, Layout); its pins are reached from below. Their layouts and the sizing that came with them are described in doc/design.md and doc/sizing_study.md. The same study page gives the structures that were tried against these two block figures (the evaluation pair on the raw clock, no clock input buffer, a delay on D), measured by benches/sizing/structure.py, and why none of them was taken.

Beside sg13g2_dfrbpq_1, both extracted and run in one deck at the same point (benches/kit_compare.py in `signoff run signoff/central.toml`, 2026-12-20, after the Metal1 redraw), ilseq_dfq_1 takes 0.89 times the area, 1.63 times the clock-to-Q, 0.75 times the least D-to-Q, 0.84 times the CLK capacitance, and 1.43 and 2.53 times the energy of an idle 1 GHz cycle with D held low and high. The clock-to-Q, idle energy, hold and width miss the library's goals, and one capture at the Liberty's offsets fails at ss, 1.08 V and -40 C. All are listed in signoff/pending.

## Routed central block

`make block` runs tests/cases/central_block.v, an 8-bit shift register of ilseq_dfq_1, a 4-bit counter of ilseq_dfrq_1 with an asynchronous reset and a 4-bit enable register of ilseq_edfq_1, whose logic is kit cells, through the OpenROAD flow scripts on the ihp-sg13g2 platform (flow/central_block/config.mk). The flow works in build/block, and `signoff run signoff/central.toml` checks the DRC and LVS of its 6_final.gds and 6_final.odb (the routed check). The ilseq views come in through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS, ADDITIONAL_LEFS and ADDITIONAL_GDS, because the platform reads no ADDITIONAL_LIBS. tests/test_central_block.py fails the run when `make print-LIB_FILES` lacks the ilseq Liberty, when the routed netlist lacks a central cell or holds a cell of another library, or when OpenSTA finds an instance with no Liberty cell.

| Figure (flow run of 2026-12-21, after ilseq_edfq_1 joined) | Value |
|---|---|
| instances in the routed netlist | 71, of which 8 are ilseq_dfq_1, 4 ilseq_dfrq_1 and 4 ilseq_edfq_1 |
| design area | 1277 um2 at 12% utilisation (the platform's TopMetal straps need a core of about 80 um) |
| hold buffers (sg13g2_dlygate4sd3_1) | 5 |
| worst setup slack, 1.0 ns clock | -0.17 ns (the flow's finish report) |

Note that the flow's timing is reported but not signed off here. The long hold of the cells (about 0.3 ns at the slow corner) makes the flow put delay cells on inputs with 0.1 ns of minimum input delay, and the positive removal of RESET_B makes it delay the reset input too. The resizer takes ilseq_dfrq_1 and the kit's sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 for equivalent cells, so flow/central_block/config.mk puts the kit's two on DONT_USE_CELLS; without that, the first routing swapped three of the four ilseq_dfrq_1 for sg13g2_dfrbpq_2.

doc/user_guide.md tells you how to add the library to a flow and which limits to keep. doc/datasheets/CELL.md is each cell's datasheet, written by `python3 -m ilseq datasheet CELL` from the last `signoff run signoff/central.toml`. doc/design.md describes the circuit and the rules that every cell keeps. doc/kit_gaps.md lists, for each planned cell, the nearest cell of the kit. doc/design_review.rst holds the review findings and the tests that cover them.

## Repository

| Folder | Contents |
|---|---|
| ilseq/ | the Python package: template, PCells, generator, LEF writer, characteriser, Liberty and Verilog writers, kit gaps |
| tech/ | the measured template, the kit's rule values and the Liberty corners |
| cells/CELL/ | the schematic, the layout description and the pin and function table |
| layout/, lef/, lib/, verilog/ | generated views, committed |
| benches/ | schematic sizing benches and sign-off decks |
| signoff/ | sign-off configuration and the pending list |
| flow/ | OpenROAD flow scripts configurations of the routed blocks |
| tests/ | pytest suite, with cases/ for inputs written here and faults/ for planted patches |
| doc/ | circuit design, kit gaps, design review |

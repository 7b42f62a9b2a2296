# ilseq

ilseq is a library of pulsed hybrid flip-flops for the IHP SG13G2 kit. Its cells are the dual dynamic node hybrid flip-flop (DDFF) and its logic-embedding form (DDFF-ELM), sized for sg13_lv_nmos and sg13_lv_pmos at 1.2 V and drawn in 3.78 um rows that abut sg13g2_stdcell. You place them next to the kit's own cells in a Yosys and OpenROAD flow, where one ilseq cell replaces a kit flip-flop and the mux in front of it.

A Python tool draws every cell with klayout.db and its own PCell library (ILSEQ), writes the LEF abstract, and later characterises the extracted netlist into Liberty and Verilog.

## Set-up and use

On a fresh machine, from the repository's root:

```
make library    # install the package, check the template against the kit, draw, write LEF, extract
make test       # run the test suite (builds first if needed)
```

The build reads the kit from `$PDK_ROOT/ihp-sg13g2` and writes everything it makes under `build/`.

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.11 with klayout and numpy | drawing, LEF, measurements (`make library` installs the package) |
| ngspice 45 with the kit's OSDI models | sizing and study benches |
| Magic, Netgen and KLayout | used by `signoff` for extraction, LVS and DRC |
| `signoff` | the project's sign-off |

`signoff run signoff/central.toml` judges the central cells: DRC and LVS in the kit's decks, extraction, LEF, abutment with kit cells, originality, and later the models and the routed block. Its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints on every run.

## Cells

| Cell | Function | Width | Status |
|---|---|---|---|
| ilseq_dfq_1 | D flip-flop, no reset | 23 sites (41.73 um2), 29 transistors | drawn; DRC, LVS, LEF and abutment pass in signoff; not characterised yet |

doc/design.md describes the circuit and the rules that every cell keeps. doc/kit_gaps.md lists, for each planned cell, the nearest cell of the kit. doc/design_review.rst holds the review findings and the tests that cover them.

## Repository

| Folder | Contents |
|---|---|
| ilseq/ | the Python package: template, PCells, generator, LEF writer, kit gaps |
| tech/ | the measured template and the kit's rule values |
| cells/CELL/ | the schematic, the layout description and the pin and function table |
| layout/, lef/ | generated views, committed |
| benches/ | schematic sizing benches and sign-off decks |
| signoff/ | sign-off configuration and the pending list |
| tests/ | pytest suite, with cases/ for inputs written here and faults/ for planted patches |
| doc/ | circuit design, kit gaps, design review |

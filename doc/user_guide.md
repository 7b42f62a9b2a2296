# Using ilseq in a block

ilseq cells sit in the rows of sg13g2_stdcell and abut its cells. You add them to an OpenROAD flow scripts run on the ihp-sg13g2 platform, and Yosys and OpenROAD then place, route and time them like the kit's own cells.

## Adding the library to a flow

The ihp-sg13g2 platform builds its Liberty lists from the kit's files and three additional lists, and it reads no ADDITIONAL_LIBS. Give the ilseq views in your design's config.mk:

```
export ADDITIONAL_TYP_LIBS  = $(ILSEQ)/build/lib/ilseq_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ILSEQ)/build/lib/ilseq_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ILSEQ)/build/lib/ilseq_fast_1p32V_m40C.lib
export ADDITIONAL_LEFS      = $(ILSEQ)/lef/ilseq_dfq_1.lef $(ILSEQ)/lef/ilseq_dfrq_1.lef $(ILSEQ)/lef/ilseq_edfq_1.lef
export ADDITIONAL_GDS       = $(ILSEQ)/build/gds/ilseq_dfq_1.gds $(ILSEQ)/build/gds/ilseq_dfrq_1.gds \
                              $(ILSEQ)/build/gds/ilseq_edfq_1.gds
```

`make print-LIB_FILES` must then name the ilseq Liberty. flow/central_block/config.mk is a complete example, with the track grid (MAKE_TRACKS at 0.48 um across and 0.42 um up), the global routing adjustment, the clock tree settings for the kit's fanout limit of 8 and the fill cells that the platform needs. Instantiate ilseq_dfq_1 (CLK, D, Q) and ilseq_dfrq_1 (CLK, D, RESET_B, Q) by name as tests/cases/central_block.v does. Yosys maps enable registers onto ilseq_edfq_1 (CLK, D, EN, Q) by itself: its Liberty's next_state is (D&EN)|(IQ&!EN), which dfflibmap takes for $_DFFE_PP_, so an `if (en) q <= d;` register becomes one ilseq_edfq_1 a bit and no mux (tests/test_yosys_enable.py). The scan cell is not drawn yet.

OpenROAD's resizer takes ilseq_dfrq_1 and the kit's sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 for equivalent cells, because their Liberty functions are the same. In the first routing of the central block it swapped three of the four ilseq_dfrq_1 for sg13g2_dfrbpq_2 to win setup slack. To keep the ilseq cells, add the kit's reset flip-flops to DONT_USE_CELLS, as flow/central_block/config.mk does.

## Limits

| Limit | Value | Why |
|---|---|---|
| CLK slew | at most 0.3 ns | the window between CLKI and CLKB must stay 1.2 times Tflip at every study corner, which the sizing rows check at 0.3 ns |
| clock-low time | none stated yet (4.3 us nominal) | with the clock stopped low and nominal devices, a stored one is lost after 4.3 us at fs, 1.32 V and 125 C (retention bench); with the kit's mismatch models, samples of every cell lose it in less than 4 us at 1.32 V and 125 C |
| lowest clock rate | none stated yet (about 117 kHz nominal, at a 50% duty cycle) | the clock-low time above; the cell is static while the clock is high |
| load on Q | at most 0.3 pF | the Liberty's max_capacitance, where the output keeper still holds a captured level |

Note that a clock gated low for long leaves a stored one drawing about 7.6 uA at typ, because X2 floats and drifts until PM2 fights the output keeper. Gate the clock high, or keep gated periods short.

## Reset

RESET_B of ilseq_dfrq_1 is asynchronous and active low: Q falls 258 ps after RESET_B falls at typ (with the clock high, the slower state), and RESET_B must stay low for at least 137 ps (lib/typ_1p20V_25C/ilseq_dfrq_1.lib, at the kit's index point). Its release is timed against the rising CLK like the kit's, but with the opposite signs, because the cell's window stays open after the edge. At typ a release up to 166 ps after CLK still lets that edge capture D (recovery -166 ps), and RESET_B must stay low until 266 ps after CLK for the edge to be ignored (removal 266 ps). At the fast corner the removal is 187 ps, so a reset released by another ilseq flip-flop on the same clock has little margin there. A reset held over a running clock keeps Q low at every study corner (reset_under_clock bench).

## Enable

ilseq_edfq_1 loads D at the rising CLK while EN is high and holds Q while EN is low. EN is sampled by the same window as D, so it has a setup and a hold of its own (lib/typ_1p20V_25C/ilseq_edfq_1.lib, at the kit's index point, CLK and EN at 0.0966 ns): EN may rise up to 43 ps after CLK and that edge still loads D, and it may fall up to 98 ps after CLK and that edge still holds (setup -43 and -98 ps). For the edge to hold, EN must not rise before 245 ps after CLK, and for it to load, EN must stay high until 262 ps after CLK (hold 245 and 262 ps). D's setup is -63 and -108 ps and its hold 273 and 231 ps. Both holds are longer than the base cell's, because the enable cell's window is longer. An enable register that shares its clock with the register that drives its D or EN needs that driver's clock-to-Q to exceed the hold. An ilseq flip-flop that drives D or EN of ilseq_edfq_1 directly on the same clock fails hold at 1.32 V and 125 C with fast devices (ff, and alike at fs), a corner that no shipped Liberty covers. STA from the fast Liberty can show positive slack for such a path, so the flow adds no hold buffer for it.

## Hold time

The hold of D is about 200 ps at typ and 0.3 ns at the slow corner (lib/CORNER/ilseq_dfq_1.lib). A register fed straight from an input port or from a short path needs hold buffers, and the flow inserts them. In the routed central block, with 0.1 ns of minimum input delay, the flow put four sg13g2_dlygate4sd3_1 on the inputs, and one of them cost 0.09 ns of setup slack at the slow corner with a 1.0 ns clock. Count these buffers in the area when you compare a block with ilseq against the kit alone. Each datasheet's section In a block gives the input hold slack of this case, computed from the typical Liberty by `python3 -m ilseq merit`.

## Views

| View | Where |
|---|---|
| Liberty, one file a corner | build/lib/ilseq_CORNER.lib (built), lib/CORNER/CELL.lib (committed, one cell) |
| LEF | lef/CELL.lef |
| GDS | build/gds/CELL.gds, drawn from layout/CELL.py |
| Verilog model | verilog/CELL.v |
| datasheet | doc/datasheets/CELL.md |

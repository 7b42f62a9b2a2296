# central_block on ihp-sg13g2 with the ilseq central cells

# the project's root, two folders above this file
export ILSEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = central_block
export DESIGN_NICKNAME = central_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ILSEQ_ROOT)/tests/cases/central_block.v
export SDC_FILE = $(ILSEQ_ROOT)/flow/central_block/constraint.sdc

# The platform builds its Liberty lists from these, and reads no ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(ILSEQ_ROOT)/build/lib/ilseq_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ILSEQ_ROOT)/build/lib/ilseq_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ILSEQ_ROOT)/build/lib/ilseq_fast_1p32V_m40C.lib
export ADDITIONAL_LEFS = $(ILSEQ_ROOT)/lef/ilseq_dfq_1.lef $(ILSEQ_ROOT)/lef/ilseq_dfrq_1.lef \
	$(ILSEQ_ROOT)/lef/ilseq_edfq_1.lef
export ADDITIONAL_GDS = $(ILSEQ_ROOT)/build/gds/ilseq_dfq_1.gds $(ILSEQ_ROOT)/build/gds/ilseq_dfrq_1.gds \
	$(ILSEQ_ROOT)/build/gds/ilseq_edfq_1.gds

# The resizer takes ilseq_dfrq_1 and the kit's reset flip-flops for equivalent
# cells, because their Liberty functions are the same, and swapped three of the
# four for sg13g2_dfrbpq_2 to win setup slack. The block exists to route the
# ilseq cells, so the kit's reset flip-flops are kept out of it.
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# floorplan and placement; the platform's TopMetal straps (75.6 um pitch, 13.6 um
# offset) need a core of about 80 um, so the few cells fill only a small part of it
export CORE_UTILIZATION = 8
export PLACE_DENSITY = 0.65
export OR_SEED = 1

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and no decap cells among the fillers
export MAKE_TRACKS = $(ILSEQ_ROOT)/flow/central_block/make_tracks.tcl
export FASTROUTE_TCL = $(ILSEQ_ROOT)/flow/central_block/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# repair at both Liberty extremes, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

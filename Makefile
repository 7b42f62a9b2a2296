# ilseq build: one target a step

PYTHON ?= python3
CELLS ?= ilseq_dfq_1 ilseq_dfrq_1 ilseq_edfq_1
KIT_CELLS := sg13g2_dfrbpq_1 sg13g2_mux2_1
KIT_FLOPS := sg13g2_dfrbpq_1
CORNERS ?= typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)

.SECONDEXPANSION:
.SECONDARY:
SCRIPTS := $(CELLS:%=build/layout/%.py)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
MEASURED := $(foreach corner,$(CORNERS),$(CELLS:%=char/$(corner)/%.json))
KIT_MEASURED := $(KIT_FLOPS:%=char/typ_1p20V_25C/%.json)
LIBERTY := $(CORNERS:%=build/lib/ilseq_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all library install template layout lef extract characterise check-char liberty verilog \
	views block check test kit-gaps clean always

all: library

library: install template layout lef extract characterise liberty verilog

install:
	$(PYTHON) -m pip install --no-cache-dir -e '.[test]'

# the committed template must match the kit
template:
	$(PYTHON) -m ilseq measure --check

# layout scripts and GDS, built from the descriptions
layout: $(SCRIPTS) $(GDS)

build/layout/%.py: cells/$$*/layout.py tech/sg13g2_template.toml tech/sg13g2_rules.toml ilseq/generate.py ilseq/pcells.py
	$(PYTHON) -m ilseq generate $* --out $@

build/gds/%.gds: build/layout/%.py
	@mkdir -p build/gds
	$(PYTHON) $< --out $@

# abstracts, read from the GDS
lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds cells/$$*/function.toml ilseq/lef.py
	$(PYTHON) -m ilseq lef $* --gds $< --out $@

# netlists with parasitics, from sign-off's extraction
extract: $(EXTRACTED) $(KIT_EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice lef/%.lef
	$(SIGNOFF) extract signoff/central.toml $*

# the kit's cells, from the kit's own GDS, for the comparison and power benches
build/extracted/sg13g2_%.spice:
	$(SIGNOFF) extract signoff/central.toml sg13g2_$*

# The database char/CORNER/CELL.json is committed. A cell and corner is characterised
# only when the key of its inputs changed, or always with FORCE=1; the corners run side
# by side. The kit's reset cell is kept at typ for the tests.
characterise: extract
	$(MAKE) -j$(words $(CORNERS)) $(MEASURED) $(KIT_MEASURED)

char/%.json: always
	$(PYTHON) -m ilseq characterise $(notdir $*) $(patsubst %/,%,$(dir $*)) --jobs $(JOBS) $(if $(FORCE),--force)

# the database check of one configuration's cells, which never characterises
CONFIG ?= central
check-char:
	$(PYTHON) -m ilseq check-char $(CONFIG)

# Liberty from the kept measurements, with no simulation
liberty: $(LIBERTY)

# Liberty is written from the database every time, with no simulation and no key check
build/lib/ilseq_%.lib: always
	$(PYTHON) -m ilseq liberty $* $(CELLS)

# behavioural models from the typical Liberty
verilog: $(VERILOG)

build/verilog/%.v: build/lib/ilseq_typ_1p20V_25C.lib cells/%/function.toml ilseq/verilog.py
	$(PYTHON) -m ilseq verilog $* --liberty build/lib/typ_1p20V_25C/$*.lib --out $@

# the routed central block, by the OpenROAD flow scripts in a folder of its own
BLOCK_DIR := build/block/results/ihp-sg13g2/central_block/base
BLOCK_ODB := $(BLOCK_DIR)/6_final.odb

block: $(BLOCK_ODB)

$(BLOCK_ODB): tests/cases/central_block.v $(wildcard flow/central_block/*) $(LIBERTY) $(GDS) $(CELLS:%=lef/%.lef)
	@test -n "$(FLOW_HOME)" || { echo 'FLOW_HOME is not set: the OpenROAD flow scripts are needed'; exit 1; }
	rm -rf build/block
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/central_block/config.mk \
		WORK_HOME=$(CURDIR)/build/block FLOW_HOME=$(FLOW_HOME)

# copy the built views over the committed ones
views: library
	cp -p build/layout/*.py layout/
	cp -p build/lef/*.lef lef/
	for corner in $(CORNERS); do mkdir -p lib/$$corner && cp build/lib/$$corner/*.lib lib/$$corner/; done
	mkdir -p verilog && cp build/verilog/*.v verilog/

kit-gaps:
	$(PYTHON) -m ilseq kit-gaps

# The tests read the sign-off run's bench results instead of simulating them again,
# so a test run starts with a sign-off run unless its report is newer than what it judges.
REPORT := build/signoff/central/report.json

check: library block
	$(SIGNOFF) run signoff/central.toml

$(REPORT): $(LIBERTY) $(GDS) $(VERILOG) $(BLOCK_ODB) $(wildcard benches/*.py benches/*/*.py benches/*.sp) \
		signoff/central.toml signoff/central.limits.toml signoff/pending
	$(SIGNOFF) run signoff/central.toml

# everything the tests read, built from the committed database with no characterisation
test: template layout lef extract liberty verilog block $(REPORT)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

# ilseq build: one target a step

PYTHON ?= python3
CELLS ?= ilseq_dfq_1
SIGNOFF ?= signoff

GDS := $(CELLS:%=build/gds/%.gds)

.SECONDEXPANSION:
.SECONDARY:
SCRIPTS := $(CELLS:%=build/layout/%.py)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all library install template layout lef extract check test kit-gaps clean

all: library

library: install template layout lef extract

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
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice lef/%.lef
	$(SIGNOFF) extract signoff/central.toml $*

kit-gaps:
	$(PYTHON) -m ilseq kit-gaps

check: library
	$(SIGNOFF) run signoff/central.toml

test: library
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

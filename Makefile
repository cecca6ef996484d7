# hatch-sense build

SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

CELLS := hs_bitcell hs_pre hs_wdrv hs_sa hs_trim hs_ladder hs_olatch hs_pswitch
# hs_trim is drawn in xschem; the other leaves are typed out from their .cir sources
TYPED := $(filter-out hs_trim,$(CELLS))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice) build/cells/hs_core.spice
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/hatch_sense.toml

.PHONY: all build cells schematics check-schematics decks check-decks rtl column test clean

all: build column

build: check-schematics check-decks cells rtl

cells: $(CELL_NETLISTS)

# Regenerate the xschem views from the leaf sources
schematics:
	$(PYTHON) tools/typesch.py $(TYPED:%=cells/%.cir)

check-schematics:
	$(PYTHON) tools/typesch.py --check $(TYPED:%=cells/%.cir)

# Type out the whole-column decks, or check the committed ones against their generators
DECKS := column power wake wake_pd_cal2 wake_pd_read
deck_command = $(PYTHON) -m hatch_sense.$(if $(filter wake%,$1),wake --scenario $(if $(filter wake,$1),wake,$(1:wake_%=%)),$1)

decks:
	$(foreach deck,$(DECKS),$(call deck_command,$(deck)) --write benches/$(deck).sp &&) true

check-decks:
	@mkdir -p build/decks
	$(foreach deck,$(DECKS),$(call deck_command,$(deck)) --write build/decks/$(deck).sp > /dev/null && cmp build/decks/$(deck).sp benches/$(deck).sp &&) true

# Netlist one leaf; xschem wants a writable ~/.xschem, so it gets a home of its own
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $< > build/cells/$*.log 2>&1
	$(PYTHON) tools/subckt.py build/cells/$*.spice

# Gather the core's schematic, the cell that is drawn, with its two leaves
build/cells/hs_core.spice: build/cells/hs_pre.spice build/cells/hs_sa.spice spice/hs_core.sp
	cat $^ > $@

include rtl/Makefile.inc

rtl: build/rtl/hs_seq.sp

column: build
	signoff sim $(CONFIG) column --corner tt

test: build
	$(PYTHON) -m pytest -q -n auto tests
	signoff run $(CONFIG)

clean:
	rm -rf build

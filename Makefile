# hatch-sense build

SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

CELLS := hs_bitcell hs_pre hs_wdrv hs_sa hs_trim hs_ladder hs_olatch hs_pswitch
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice) build/cells/hs_core.spice
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/hatch_sense.toml

.PHONY: all build cells decks example check-decks rtl model layout layout-rules picture column test crossings clean

all: build example

build: check-decks cells rtl model layout

cells: $(CELL_NETLISTS)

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
include flow/Makefile.inc

# Draw the core with the kit's device generator, then measure its latch-up and wide-metal spacing
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/hs_core.gds layout-rules

build/layout/hs_core.gds: layout/hs_core.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hs_core.tcl < /dev/null > hs_core.log 2>&1 || { cat hs_core.log; exit 1; }
	grep '^hs_core:' build/layout/hs_core.log
	test -s $@

layout-rules: build/layout/hs_core.gds
	$(PYTHON_EXE) tools/layout_rules.py build/layout/hs_core.gds

# Remake the layout picture in doc/
picture: build/layout/hs_core.gds
	$(PYTHON_EXE) tools/layout_picture.py build/layout/hs_core.gds doc/hs_core_layout.png

rtl: build/rtl/hs_seq.sp

# Compile the model's calibration bench with the sequencer, as the model bench does at each corner
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MODEL_SOURCES := model/hs_calibration_bench.sv model/hs_sense_model.sv rtl/hs_seq.sv

model: build/model/hs_calibration_bench.vvp

build/model/hs_calibration_bench.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^ $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v 2> build/model/iverilog.log || { cat build/model/iverilog.log; exit 1; }

# Run the example deck at tt with the kit's models typed out beside it, and check what it read
KIT := $(PDK_ROOT)/ihp-sg13g2
KIT_MODELS := $(KIT)/libs.tech/ngspice/models
EXAMPLE := build/example

example: cells rtl
	@mkdir -p $(EXAMPLE)
	printf '%s\n' '* kit models at tt, 1.2 V, 27 C, typed out by make example' \
		'.lib $(KIT_MODELS)/cornerMOSlv.lib mos_tt' '.lib $(KIT_MODELS)/cornerMOShv.lib mos_tt' \
		'.lib $(KIT_MODELS)/cornerRES.lib res_typ' '.lib $(KIT_MODELS)/cornerCAP.lib cap_typ' \
		'.include $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice' '.temp 27' > $(EXAMPLE)/kit.sp
	printf 'osdi $(KIT)/libs.tech/ngspice/osdi/%s.osdi\n' psp103 psp103_nqs r3_cmc mosvar > $(EXAMPLE)/.spiceinit
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' >> $(EXAMPLE)/.spiceinit
	cd $(EXAMPLE) && ngspice -b ../../examples/column_example.sp > column_example.log 2>&1 || { tail -20 column_example.log; exit 1; }
	$(PYTHON) tools/example_check.py $(EXAMPLE)/column_example.log

column: build
	signoff sim $(CONFIG) column --corner tt

# The column's sign-off runs beside pytest. pytest runs at the lowest priority, so that it takes the
# cores that the sign-off leaves idle, above all while its last whole-column runs finish, and does not
# slow the offset samples ahead of them. Both print as they go, and the target fails when either does.
test: build example
	rm -rf build/tests build/test-logs
	mkdir -p build/test-logs
	(signoff run $(CONFIG); echo $$? > build/test-logs/signoff.status) & \
	nice -n 19 $(PYTHON) -m pytest -q -n auto tests; echo $$? > build/test-logs/pytest.status; wait
	cat build/tests/planted_offset/*.txt build/tests/planted_wake/*.txt build/tests/slow_reads/*.txt
	signoff run signoff/hs_core.toml
	@echo "pytest exit $$(cat build/test-logs/pytest.status), signoff run $(CONFIG) exit $$(cat build/test-logs/signoff.status)"
	test "$$(cat build/test-logs/pytest.status)" = 0 && test "$$(cat build/test-logs/signoff.status)" = 0

# Run each block's shortest bench at the crossing corners, outside CI; the results go to doc/crossings.md
crossings: build
	$(PYTHON) tools/crossings.py --jobs $(or $(JOBS),4)

clean:
	rm -rf build

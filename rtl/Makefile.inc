# Sequencer netlist

YOSYS ?= yosys
PYTHON ?= python3
STDCELL_SPICE ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# abc hangs when TMPDIR is long, so the run gets /tmp
build/rtl/hs_seq.v: rtl/hs_seq.sv rtl/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/hs_seq.log -c rtl/synth.tcl

build/rtl/hs_seq.sp: build/rtl/hs_seq.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py build/rtl/hs_seq.v --top hs_seq --kit $(STDCELL_SPICE) --output $@

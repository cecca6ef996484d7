# Before the clock tree (PRE_CTS_TCL). No buffered tree: CLK reaches seven pins (the four access
# latches, the clock gate, the SAE mux and the inverter that forms the latches' reset) and the gate's
# wake_clock seven (five flops, the calibration arm latch and the inverter of the trim enable flop),
# within Liberty's fanout of 8.
# A tree would only delay the edges that the analog column sees: TritonCTS built two levels of
# buffers on each net (about 0.25 ns each at the slow corner), and with latency balancing it padded
# the SAE gate with three more to match the flops behind the clock gate. Both nets are routed as any
# other and timed with propagated clocks.
set_cts_config -skip_nets {CLK wake_clock}

# Keep CLK's inverters whole
# The tree step gives every load of an inverter on a clock net its own copy, and a copy of the
# inverter on CLK took its fanout past Liberty's 8 in a draft of this sequencer, so these inverters
# are kept as synthesised.
foreach iterm [[[ord::get_db_block] findNet CLK] getITerms] {
  set inst [$iterm getInst]
  if {[string match sg13g2_inv_* [[$inst getMaster] getName]]} { $inst setDoNotTouch 1 }
}

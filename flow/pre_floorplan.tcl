# Before the floorplan (PRE_FLOORPLAN_TCL): keep the kit cells that rtl/hs_seq.sv places by hand.
# The column's SPICE benches simulate them as they stand; without this the flow's buffer removal
# drops sae_mux and ready_buffer, and repair resizes the drivers and the DOUT gate. The clock gate,
# wake_gate, is left free: the clock tree must reconnect its input, and the platform's dont-use list
# already keeps it from being swapped.
foreach name {side_latch cal_arm_latch fire_master fire_slave write_master write_slave dout_gate
              preb_driver eqb_driver wen_driver sae_mux ready_buffer} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst == "NULL"} { error "pre_floorplan: rtl/hs_seq.sv no longer has the instance $name" }
  set_dont_touch [get_cells $name]
}

# Final timing of the routed sequencer, one openroad session, both kit corners.
# The routed block with the flow's extracted parasitics (OpenRCX, 6_final.spef); the committed SDC is
# read afresh with the tree built, clocks propagated, on-chip variation, and recovery, removal and
# clock-gating checks on, as signoff times a block. Writes HS_TIMING_REPORT: one line
# "slack <setup|hold> <corner> <ns>" for each check and corner, one line
# "recovery undecided_from_done <corner> <ns>" for each corner, then the worst paths.
foreach name {HS_RESULTS HS_SDC HS_TIMING_REPORT SLOW_LIB_FILES FAST_LIB_FILES} {
  if {![info exists ::env($name)]} { error "final_sta: $name is not set" }
}
set corners {slow fast}
define_corners {*}$corners
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(HS_RESULTS)/6_final.odb
read_spef $::env(HS_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(HS_SDC)
foreach clock [all_clocks] { if {![$clock is_virtual]} { set_propagated_clock $clock } }
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

set out [open $::env(HS_TIMING_REPORT) w]
foreach corner $corners {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $side]
    if {![string is double -strict $slack] || abs($slack) > 1e-3} {
      error "final_sta: no $check slack at $corner ($slack)"
    }
    puts $out [format "slack %s %s %.4f" $check $corner [expr {$slack * 1e9}]]
  }
}

# Find DONE's recovery check on undecided
# The SDC bounds DONE's latest fall so that this check exists; without it the margin that the
# sequencer counts on would go untimed, so a missing check stops the run.
set flag_reset [get_pins undecided*/RESET_B]
foreach corner $corners {
  set ends [find_timing_paths -scenes $corner -from [get_ports DONE] -to $flag_reset -path_delay max]
  set end [lindex $ends 0]
  if {$end eq "" || [$end check_role] ne "recovery"} {
    error "final_sta: no recovery check from DONE to undecided's reset at $corner"
  }
  set slack [expr {[$end slack] * 1e9}]
  puts $out [format "recovery undecided_from_done %s %.4f" $corner $slack]
  puts [format "final_sta: DONE to undecided recovery at %s: %.3f ns" $corner $slack]
}
close $out

set file $::env(HS_TIMING_REPORT)
foreach corner $corners {
  puts "final_sta: $corner DONE to undecided"
  report_checks -scenes $corner -from [get_ports DONE] -to $flag_reset -path_delay max \
    -format full_clock_expanded >> $file
}
foreach corner $corners {
  foreach side {max min} {
    puts "final_sta: $corner $side"
    report_checks -scenes $corner -path_delay $side -group_path_count 3 -format slack_only >> $file
    report_checks -scenes $corner -path_delay $side -fields {slew cap fanout} -format full_clock_expanded >> $file
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $file
check_setup -verbose >> $file

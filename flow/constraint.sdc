# hs_seq: the column's sequencer, timed at the kit's slow and fast corners (ns, pF)
#
# Read by the flow before the clock tree and again once it is built (flow/post_cts.tcl, with
# ::clock_tree_built set), and by flow/final_sta.tcl on the routed block. /opt/signoff/sdc.tcl gives
# at_mean_arrival, for the ports whose budgets count from the registers' mean clock arrival.

source /opt/signoff/sdc.tcl

# 200 MHz. The uncertainty covers the clock's jitter from outside the column.
create_clock -name CLK -period 5.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5% on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers. CLK, CS, WE and PD come from the bank's digital controller, and TM, TSAE, TEN, TSIDE and
# TSTEP from its test controller. DONE comes from hs_olatch, whose 2.4 um PMOS and 1.2 um NMOS each
# sit behind a series device: about a buf_2. DOUT's long 1.2 um pull-up and stacked 0.8 um
# pull-down, and the power switch's PGOOD detector, are weaker still.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK CS WE PD TM TSAE TEN TSIDE TSTEP}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports DONE]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {DOUT PGOOD}]

# Loads: the gates in the column next door and about 5 fF of wire along it. PREB holds the two 4 um
# precharge PMOS, SAE the two 2.5 um pass gates and the 4 um tail NMOS, EQB the 2 um equalizer, WEN
# the 1 um write foot, TRIM0..3 one minimum inverter each in hs_trim. READY goes to the controller.
set_load 0.020 [get_ports {PREB SAE}]
set_load 0.010 [get_ports {EQB WEN READY}]
set_load 0.005 [get_ports {TRIM0 TRIM1 TRIM2 TRIM3}]

# Two references. CS, WE and READY meet the controller's flops, which sit on the chip's balanced
# tree: their budgets count from the mean clock arrival at this block's registers, as signoff's do.
# DOUT, DONE, PREB, EQB, WEN, TRIM0..3 and SAE meet the analog column, which has no clock tree: the
# word line, the amplifier and the trim switches act on CLK's edges as they reach this block's port,
# so those budgets count from the port and this block's own clock tree counts against them.
set outside [at_mean_arrival CLK]

# CS and WE leave the controller's flops on the rising edge: up to 2.0 ns of its logic and wire. The
# master latches take them in the low phase and close at the next rising edge.
set_input_delay {*}$outside -max 2.0 [get_ports {CS WE}]
set_input_delay {*}$outside -min 0.1 [get_ports {CS WE}]

# READY goes to the controller's flops: 2.0 ns for its wire and setup.
set_output_delay {*}$outside -max 2.0 [get_ports READY]
set_output_delay {*}$outside -min 0.0 [get_ports READY]

# PREB, EQB and WEN release the bit lines within 1.0 ns of the rising edge at the port, so that the
# cell has at least 1.5 ns to develop its differential before a read's SAE at the falling edge. The
# clock uncertainty comes off the budget.
set_output_delay -clock CLK -max 4.0 [get_ports {PREB EQB WEN}]
set_output_delay -clock CLK -min 0.0 [get_ports {PREB EQB WEN}]

# trim_enable loads at the falling edge that ends CAL1's window and trim_step at the rising edge that
# ends CAL2, and TRIM0..3 change only there. They must change within 1.5 ns of either edge: after
# the falling edge that leaves VF and VS at least 1.0 ns before the next rising edge starts CAL2's
# sense, four time constants of 3.1 kOhm and 80 fF, and after the rising edge the first read senses
# 7.5 ns later.
# Each bound counts from the edge that launched the change, at the flop, with the clock's latency.
set_max_delay 1.5 -from [get_cells {trim_enable* trim_step*}] -to [get_ports {TRIM0 TRIM1 TRIM2 TRIM3}]

# SAE from the clock
# No register takes SAE, the amplifier does, so each bound counts from CLK's edge at the port. CLK
# selects SAE's source in sae_mux: a read's sense in the low phase, a calibration's in the high
# phase. SAE must follow either edge within 0.5 ns, so that a read keeps most of the low phase and a
# calibration most of the high phase, and DONE's bound below counts on the calibration SAE ending
# within 0.5 ns of the falling edge.
set_max_delay 0.5 -from [get_ports CLK] -to [get_ports SAE]

# SAE from cal_arm
# cal_arm_latch opens in the low phase before CAL1 and CAL2 and reaches SAE only once CLK has risen,
# so it must settle within the low phase.
set_max_delay 2.5 -from [get_cells cal_arm_latch] -to [get_ports SAE]

# SAE from fire
# The slave latch passes fire when it opens at the rising edge, and fire must reach SAE before the
# clock falls, so that the falling edge, not the latch, starts a read's sense. OpenSTA infers no
# gating check on this gate.
set_max_delay 2.5 -from [get_cells fire_slave] -to [get_ports SAE]

# DOUT changes only on a decision. After READY dout_gate blocks it, so only a calibration decision
# counts, and a counted one raised DONE before the falling edge that ends its window. DOUT follows
# DONE by about 0.25 ns at ss_cold (hs_olatch: DOUT 0.52 to 0.59 ns after OUT or OUTB crosses VDDP/2,
# DONE 0.64 ns after SAE), so it is bounded at 0.5 ns after the falling edge. trim_step takes it at
# the next rising edge.
set_input_delay -clock CLK -clock_fall -max 0.5 [get_ports DOUT]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports DOUT]

# The side latch follows DOUT, through the gate that blocks it after READY, from CAL1's decision
# until the rising edge that ends CAL1; its enable comes from undecided and the phase flops, not from
# a clock. DOUT must reach the latch by that edge at the port, 5.0 ns after the edge that started
# SAE; the enable falls only after the edge has passed the clock gate, a flop and the enable gate.
# A max delay from DOUT counts its input delay too.
set_max_delay 5.0 -from [get_ports DOUT] -to [get_pins side_latch/D]

# The latch's output, trim_side, settles after the latch opens at CAL1's decision, in the high phase.
# TRIM0..3 take it once trim_enable rises at the falling edge that ends CAL1, and trim_step reads it
# at the edge that ends CAL2, later still, so one period bounds it from the latch's opening. Toward
# TRIM0..3 their output delay counts too and leaves the flops' 1.5 ns.
set_max_delay 5.0 -from [get_pins side_latch/GATE]

# DONE's fall after a decision
# A calibration decision that the sequencer counts is taken in the high phase, and its SAE ends at
# the falling edge at the latest. DONE then falls at most 0.90 ns after SAE falls: the restore time
# at ss_cold on the extracted core (offset bench's deck, nominal core, SAE falling to DONE falling).
# With SAE's 0.5 ns after the edge, DONE's latest fall counts from CLK's falling edge at the port,
# and OpenSTA checks it against the recovery of the decision flag undecided, which DONE resets
# through cal_reset_n and which must load again at the next rising edge. cal_arm_latch shares that
# reset and is transparent from the falling edge, so its release needs no recovery. There is no
# -min, so no removal check: DONE can fall only after a decision on the SAE of the same phase.
set restore_time 0.90
set done_fall [expr {0.5 + $restore_time}]
set_input_delay -clock CLK -clock_fall -max $done_fall -fall [get_ports DONE]

# DONE's rise
# A decision can come at any time while SAE is high, so DONE's rise has no clock relation and is
# timed from the port by the bounds below.
set_input_delay 0.0 -rise -add_delay [get_ports DONE]

# DONE ends SAE and pulls PREB, EQB and WEN low directly, so the bit lines start to precharge without
# waiting for the latches. Those gates have 0.5 ns. A max delay to an output counts the port's
# output delay too, so the bound for PREB, EQB and WEN is 4.0 + 0.5 ns. DONE reaches SAE through its
# sense term and sae_mux, and has 0.55 ns there: SAE's fall starts the restore, so this delay only
# lengthens DONE's high time after a decision that came before the window's end, and DONE's latest
# fall above is set by the window's end, which CLK bounds.
set_max_delay 0.55 -ignore_clock_latency -rise_from [get_ports DONE] -to [get_ports SAE]
set_max_delay 4.5 -ignore_clock_latency -rise_from [get_ports DONE] -to [get_ports {PREB EQB WEN}]

# The same gates pass DONE's fall, which releases the next access's bit lines after a read that
# kept DONE high past the rising edge. They have the same 0.5 ns, and a max delay from DONE's fall
# counts its input delay too.
set_max_delay [expr {4.5 + $done_fall}] -ignore_clock_latency -fall_from [get_ports DONE] \
  -to [get_ports {PREB EQB WEN}]

# DONE's fall would raise SAE only through a term that DONE had held low, and none is set when it
# falls: a calibration DONE falls in the low phase, where sae_mux passes the access term and fire
# holds 0 through the wake, and a read's late DONE falls in the high phase, where sae_mux passes the
# calibration term, which holds 0 after READY. In test mode SAE follows TSAE alone. So that path is
# not timed.
set_false_path -fall_from [get_ports DONE] -to [get_ports SAE]

# Latch pairs
# fire and write are each a master latch, open while CLK is low, and a slave, open while it is high.
# OpenSTA times them as latches, with time borrowing, and launches fire and write as the slave
# opens. DONE clears the slave in the low phase through slave_reset_n, and CLK's own rising edge
# masks DONE there while the slave is transparent, so the release needs no recovery. The kit's
# Liberty has no arc from the release to Q, so in the cycle after a cleared one, when fire and write
# follow the release a gate after the opening, their paths to SAE, PREB, EQB and WEN are timed from
# the opening and the extra delay is not checked here; the column benches run that case at every
# corner.

# Test mode
# TM, TSAE, TEN, TSIDE and TSTEP come from the bank's test controller and, like PD, have no relation
# to CLK. TSAE is the tester's sense enable and reaches SAE through the gates that CLK uses, so it
# keeps CLK's 0.5 ns. TM, TEN, TSIDE and TSTEP are static during a test and keep the resets' bound
# of a fifth of the period. A max delay to an output counts the port's output delay too.
set_max_delay 0.5 -ignore_clock_latency -from [get_ports TSAE] -to [get_ports SAE]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports TM] -to [get_ports SAE]
set_max_delay 4.5 -ignore_clock_latency -from [get_ports {TM TEN TSIDE TSTEP}] \
  -to [get_ports {TRIM0 TRIM1 TRIM2 TRIM3}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports TM] -to [get_ports {PREB EQB}]

# Resets
# PD and PGOOD (from the power switch) and TM have no clock relation to CLK. Through reset_n they
# clear every flop and latch. A recovery check against CLK would judge a relation that does not
# exist, so each keeps a bound instead: a fifth of the period from the port to every reset pin,
# without the clock's latency. The bound keeps the reset net short, so that one release reaches
# every flop within a fraction of a cycle.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {PD PGOOD TM}] -to [all_registers]

# Removal and hold from these ports: with no clock relation there is no edge to hold against.
set_false_path -hold -from [get_ports {PD PGOOD TM TSAE TEN TSIDE TSTEP}]

# Why a release of PD, PGOOD or TM inside the flops' recovery window is safe: it can land anywhere
# against CLK. On the first wake_clock edge after it only phase changes (RESET to WAIT, one bit);
# undecided, wake_done and the trim flops load their reset values, and cal_arm_latch is closed. A phase that misses the edge
# starts WAIT one cycle later, which the wake row's worst-phase run covers. A synchroniser on the
# release would cost wake cycles on every wake.

# What check_setup still lists, each on purpose: PD, PGOOD and the test inputs have no input delay
# and SAE no output delay (the max delays above bound every path through them), the gate of
# side_latch has no clock, and so side_latch/D counts as unconstrained, though the max delay from
# DOUT bounds it.

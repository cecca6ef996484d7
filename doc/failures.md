# Design failures

Each entry is a failure met while designing the column, with its cause and the fix that is now in the design. Figures are from scratch schematic runs at the corner named, unless a bench is named.

## Sense amplifier

**Trim slope fell 23% from tt to ss_cold.** The first cut had a 4/0.25 um pair and a 2/0.13 um trim device. The slope k would have moved M out of the 1.1 to 1.5 sigma window at ss_cold. Long-channel devices fixed the tracking but caused the next failure. The final short-channel sizes track anyway: k at ss_cold is 1.1 times its tt value and the uncalibrated sigma 0.98 times.

**The long-channel amplifier barely regenerated.** With a 2/0.5 um pair and a 1.4/1.65 um trim device, both outputs fell to about 0.45 V at ss_cold with 40 mV in, and the losing side reached 10% of VDDP only after 1.4 ns. The series resistance of the long trim device sat in the pull-down path. A first delay measure that stopped at the first VDDP/2 crossing reported 239 ps and hid this, so the scratch delay measure now also reports the time to 10% and the winning side's lowest point.

**The idle ladder floated.** With the top switch off, the ladder drifted to 0.55 to 0.6 V at ss_cold, so VR1 took 4.7 ns to settle after PD fell (7.6 ns with both trim lines loaded). A small keeper PMOS now holds the idle ladder at VDD.

**Latch nodes recovered too slowly.** With 2 um precharge, 1 um equalizer and 1.5 um pass gates, OUT minus OUTB was still 6.7 mV 1.3 ns after a read at ss_cold. The precharge is now 4 um, the equalizer 2 um and the pass gates 2.5 um.

## Trim path

**Kickback set both steps on the column's trim path.** With the first-cut hs_trim and no bench capacitors on VF and VS, the steps bench gave M = 14.4 mV and N = 13.9 mV at tt. VF and VS had no capacitance, and the VDD level reached them through a stiff PMOS while VR1 and VR2 came through a switch and the ladder. The 60 fF that the bench had put on VF and VS hid this. hs_trim now puts the same 3.1 kOhm behind every level and carries 80 fF of MIM on VF and on VS, so the ladder sets the steps again (kickback moves VF by 28 mV and VR1 by 19 mV at tt).

**150 fF on VF left it unsettled at CAL2.** The steps were free of kickback (6.5 and 2.8 mV), but at ss_cold VF was still 2.3 mV from VR1 2.5 ns after the code changed, and CAL2 senses half a cycle after the code edge. VR1 itself jumps by 13 mV when VF's capacitor dumps its charge, and recovers through the ladder's 2.8 kOhm. 80 fF with 2 um switches leaves 0.23 mV.

**Driving SAE, PREB and EQB from VDDP buffers lowered the slope.** k fell from 196 to 185 mV/V and M to 1.16 sigma on the schematic, so the ladder's top resistors were lengthened by about 11%.

**The extracted core lowered the slope again.** The drawn core's wiring brought k from about 185 to 159 to 172 mV/V, and M at ss_cold to 5.76 mV, near 1.0 sigma. The ladder's top resistors were lengthened once more, for the extracted core.

## Power switch

**VDDP drooped 78 to 104 mV during reads.** The header's resistance sets an IR floor of about 22 mV at ff_hot (250 Ohm), and the rest comes from dips at each clock edge and in the precharge after SAE. At ff_hot, 3.6 pF with the old stacked header gave 65 mV, and 2.4, 3.6 and 6 pF with one 18/0.3 um header gave 68, 56.5 and 43.7 mV. The switch now has the single header and 6 pF, and the clamp is 4 um wide to discharge it. PGOOD now misses one clock edge more, so the wake is 5 ns longer (33 ns at tt, 38.2 ns at ss_cold).

## Drawn core

**Common centroid put unequal wiring on Q and QB.** The first drawn core had 5.11 fF of wiring on Q against 4.61 fF on QB, because Q sits on the outer drains and its track ran over the tail device, and the mismatch-free offset on the extracted core was +0.54 mV against -0.05 mV on the schematic. Balancing the totals was not enough: each fF on OUT moved the offset by about 12 mV, and each fF of OUT-to-TAIL imbalance by about 17 mV. Q and QB now twist between the two drain tracks, the pair's gate tracks twist the same way, TAIL runs on Metal1 below them, a second VDDP track shields the bit lines from OUT, and a small TAIL plate under OUT's gate track matches the coupling of the end dummies into the outer OUTB gates. Every mirrored pair of nets now matches within 0.3%, and the mismatch-free offset is 0.15 mV.

**Shifting the rows for the shield shorted OUT, OUTB and VDDP, and the gate twist shorted OUTB to VSS.** LVS caught both. The pass-gate drain columns reached over the latch source columns, and OUTB's low gate track reached a weak-PMOS gate stub. The top row moved up 0.55 um and both stubs moved to the high row.

**A dummy with its gate on VSS is not a shorted dummy.** Tying the NMOS end dummies' gates to VSS, to remove their coupling into OUTB, made LVS count them as devices. They stay tied to TAIL, and the TAIL plate balances their coupling.

## Output latch and power switch

**The output latch set an offset.** The first latch loaded OUTB with more gate than OUT, and bisection showed 4.3 mV of systematic offset at tt. OUT and OUTB now see identical loads, and the latch moves the offset by 0.02 mV.

**The latch glitched on the amplifier's common-mode dip.** The amplifier pulls both outputs to 0.47 to 0.6 V before it decides. Inputs that switch near VDD/2 then set and reset the latch together, DONE and DOUT glitched, and the inverted node took about 1 ns to recover. The latch now detects the difference between OUT and OUTB, and the detectors are reset while both are high.

**DOUT drained in power-down.** A rail shared with DOUT's pull-up discharged DOUT through the reset node (about 20 uA). DOUT's pull-up now has no shared rail.

**An access after a write was lost at ss_cold.** After a write the bit line recovers from 0 V, and DONE, which holds the sequencer's cycle flip-flops in reset, fell only 0.84 ns after precharge started, with a 0.49 ns edge (scratch bench of hs_core and hs_olatch with 25 fF on DONE). Its release then fell inside the flip-flops' recovery window at the next rising edge, so the sequencer rightly refused to release the bit lines and the next write never happened. The column bench at ss_cold read every stored 1 as 0. Wider detector restore devices, a wider DONE driver and a stronger DONE pull-down give DONE 0.42 ns after SAE and a fall 0.56 ns after precharge with a 0.16 ns edge. The latch's power-down current at ff_hot rose from 5.1 to 8.1 nA.

**The first power switch woke in 6.75 ns at ss_cold.** A wider header, a stronger gate drive and a faster detector brought PD-to-PGOOD to 5.8 ns.

**Longer PMOS leaked less, not more.** At L = 0.2 um an sg13_lv PMOS leaks a quarter of the minimum-length figure for two thirds of the drive, and NMOS behave as expected (longer leaks more). The always-on PMOS paths use L = 0.2 to 0.3 um.

**A leak transient that powers down inside its own run reads high.** When PD rises, the gate edge lifts the header's middle node 0.21 V above VDD, and it settles over microseconds (about 0.3 nA too high at ff_hot after 280 ns). The leak bench starts in power-down.

**The wake at its worst phase leaves under 1 ns of margin at ss_cold.** With a release placed so that the sequencer's resets end just after an edge of the gated clock, the wake is 39.04 ns at ss_cold against the 40 ns row (CI's run of 9a5ac30), where 4 ns of margin was aimed at. On hs_pswitch alone at ss_cold, VDDP reaches 90% 8.7 ns after PD falls and PGOOD rises at 9.7 ns, near 94% of VDD, because the detector's weak pull-down (XMN5, 0.3/1 um) loses to its feedback device (XMN7, 1.2 um) until VDDP is nearly up. Four attempts were made, and none is in the design:
- Four fingers for the 18 um header and a 0.3 um XMN7 brought PGOOD to 7.7 ns on the switch alone, but raised pd_leakage at ff_hot from 20.8 to 23.8 nA, and the wake deck found no operating point at ss_cold. A wider header in fingers ramps faster still, but 24 um already takes the switch alone to 13.3 nA and the column past 25 nA, and one wide finger ramps slower than 18 um (36 um took 9.6 ns to 90%).
- A minimum XMN7 and a 0.5 um long XMN5 brought PGOOD to 8.0 ns on the switch alone at no cost in leakage, but the threshold stopped near 86% of VDD, and the wake deck stopped with 'timestep too small' at CLK at 4.67 ns, in its first power-down.
- The same detector on the bench's final deck stopped at the same point.
- A stronger pull-down (XMN4 1 um wide, XMN5 0.6/0.3 um) against a 0.3 um XMN7, with XMP1 four times the minimum width, lowered the rising threshold to 61 to 67% of VDD on a slow ramp. PGOOD rose near 77% of VDD at ss_cold, the resets ended 8.2 ns after PD instead of 11.4 ns, and the wake at its worst phase was 35.69 ns at ss_cold and 33.56 ns at sf_cold in single runs (`signoff sim signoff/hatch_sense.toml wake`), with pd_leakage at 20.92 nA at ff_hot. In CI's run of 904b16b, though, the wake bench at tt could not be measured (a clock cycle held fewer than two waveform points), and the planted-offset test's column deck with XMN1 widened by 13% stopped with 'timestep too small' at CLK at 63.7 ns. The change was taken out again.

Starting the sequencer in WAIT instead of its RESET phase would save a whole cycle, but then cal_fire changes on the first gated edge too, and a release inside the recovery window could enable a trim with a stale direction. The margin stands in signoff/pending.

## Sequencer

**Two trim bits were high together at the end of CAL1.** The enable and the side bit changed on one edge. The side bit is now held in a latch that follows DOUT from DONE to the end of CAL1, so only the enable changes at the edge.

**Yosys folded a latch's reset into its data input.** An always_latch came out as a plain latch. The reset latch is now a kit cell placed in the RTL, and the synthesis script refuses any inferred latch.

**READY stuck at 0.13 V in ngspice.** SPICE ignores case, so the internal net ready and the port READY became one node. The Verilog-to-SPICE converter renames clashing nets.

**The first sequencer drew 93 uW while reading.** The bit-line flip-flop was merged into the fire flip-flop, the calibration SAE moved into the gated clock domain, DONE and DOUT were kept away from the gated flip-flops after READY, and PREB and EQB are driven from NOR gates with DONE on one input. It now draws 58.9 uW at tt (scratch run), against a budget share of 30 uW.

**DONE took 0.44 ns to end SAE** through a flip-flop reset. DONE now gates SAE and the bit-line drivers directly (0.13 ns and 0.044 ns).

**CAL2 never sensed at ss_cold for small offsets.** CAL1 sensed in the low phase, and at ss_cold its DONE for an offset of 0.3 to 1.4 mV rose 1.0 to 1.14 ns after SAE and fell about 0.9 ns later. DONE held the calibration flip-flops in reset, so cal_reset_n rose only 70 to 190 ps before the edge that starts CAL2, cal_fire missed that edge, and the wake kept step M (R5-1). A slow read held the access flip-flops in reset across the next edge in the same way, and the next access got no SAE. Three attempts followed:
- The calibration SAE moved to the high phase, raised by cal_fire (a flip-flop on the gated clock) and ended by the falling edge. In the offset deck at ss_cold (seed 1, extracted core) SAE then came 1.11 ns after CLK's edge, through the clock gate, the flip-flop and two gates, and CAL1's DONE 2.25 ns after it, 0.25 ns before the window closed. That decision was not counted, and the wake left no code. An undecided CAL2 also left cal_fire set at the READY edge, which raised SAE there for 0.64 ns at ss_cold (a deck of the synthesised sequencer and the core with DONE held low).
- A latch armed in the low phase now raises the calibration SAE through one gate after CLK rises (0.39 ns at ss_cold), and a separate flag set at the rising edge and cleared by DONE records the decision. CAL1 and CAL2 then decided 1.35 to 1.76 ns after their edges at ss_cold. But step N was taken at CAL2's falling edge, and DOUT settled after DONE: seed 2 at ss_cold (CAL2's DONE 1.76 ns after its edge) kept M where CAL2's decision had flipped.
- Step N is now taken at the rising edge that ends CAL2, half a cycle after the window, when DOUT has settled. The code is still enabled at CAL1's falling edge, so VF and VS settle in the low phase before CAL2 senses.

For accesses, each access flip-flop is split into its two latches, and DONE clears the second latch of each pair only in the low phase, while it is closed. CLK masks DONE in the high phase, when that latch is transparent, so DONE no longer holds any flip-flop in reset across a rising edge. A first version recorded the decision in a latch set by DONE and cleared by the high phase, which the masked reset makes unnecessary.

**READY, TRIM0 and TRIM1 were unknown in the RTL under a reset held from time zero.** The flip-flops are always_ff blocks with the reset in their event list, and reset_n was a continuous assign. With PD high and PGOOD low from time zero there was no edge on reset_n, so in Icarus each flip-flop took its reset only at its next clock event: READY and TRIM1 at the first rising edge, TRIM0 at the first falling edge, and with the clock held low in power-down never. The synthesised flip-flops reset on the level, so the netlist was not affected. The reset test had driven PD from an unknown value, an edge that every flip-flop saw, with the clock running. It now also holds PD high from time zero with the clock running and with the clock held low, which counted 2,480 unknown outputs on that RTL. Two mends followed:
- Every flip-flop became a kit cell placed in the RTL, as the latches are, with its next state written as an assign (commit 915738c). The reset test counted 0, but abc mapped the next state of wake_done and trim_step to other gates (57 cells instead of 58, the same function by a SAT miter). In CI's run of 0871fc8 two of the eight column runs at tt then stopped ('timestep too small' at CLK, 1.01 ns) and function_tt had no value, one planted-offset column deck stopped at 73.5 ns, and another's residual differed from the offset bench's by 1.19 mV (limit 1 mV), where the landed netlist had passed all of them. These decks are known to stop after small changes of the netlist (see Benches below), so the attempt was taken out.
- reset_n and cal_reset_n are now always_comb, which runs once at time zero after every flip-flop's process has started and so gives them the falling edge that they wait for. The reset test counts 0, the logic bench's 4,501 checks pass as before, and the synthesised netlist is the same, byte for byte, as before the change. The fault reset_assign puts the continuous assigns back.

## Sequencer layout

**The clock tree delayed SAE by 0.6 ns.** TritonCTS took the SAE gate, where CLK enters a NOR gate, for a macro sink, and its latency balancing put three delay buffers in front of it and two in front of fire and write to match the flip-flops behind the wake clock gate. CLK to SAE grew to about 1.0 ns at the slow corner. The flow now builds no tree on CLK or wake_clock (flow/pre_cts.tcl), since each stays within Liberty's fanout of 8 (4 and 7 sinks).

**The flow's own buffers pushed TRIM and PREB past their budgets.** With a two-level tree on each clock net and the flow's port buffers, TRIM came 1.45 ns and PREB 0.93 ns after CLK at the slow corner. The RTL's own drivers now drive the ports (DONT_BUFFER_PORTS), and TRIM comes at 1.04 to 1.07 ns and PREB at 0.63 ns.

**The flow removed the hand-placed buffers.** Buffer removal before timing-driven placement dropped sae_buffer and ready_buffer, and repair resized the drivers. They are now dont_touch from the floorplan on. The clock gate is left free, because with dont_touch on it the tree builder stopped with ODB-0370, and the platform's dont-use list already keeps it from being swapped.

**repair_timing after global routing stopped with ODB-0445** once the tree builder had applied a non-default rule. The tree is now built with -apply_ndr none.

**DOUT to trim_step missed by 0.12 ns** while DOUT was budgeted from CLK's falling edge plus a bound on SAE. DOUT now counts from SAE's own rise at its port, with the 1.2 ns of the sae_delay row, and the path has 0.14 ns of slack. With -clock_fall, the reference pin behind the inverting SAE gate took the wrong edge.

**OpenSTA inferred no gating check on the SAE gate**, even with gated-clock checks on, so fire and cal_fire are bounded to SAE by a max delay instead.

**SAE's new logic missed its bounds at the slow corner.** With the calibration sense in the high phase and the access sense in the low phase, the first SAE gate took three levels after CLK (0.566 ns against 0.5 ns), and DONE reached PREB through a test-mode gate and the driver (0.52 ns against 0.5 ns). One mux on CLK now selects between the two sense terms, and DONE enters the PREB and EQB drivers directly again, with test mode on their other inputs. DONE's rise then reached SAE through its sense term and the mux in 0.51 ns, and that bound is now 0.55 ns: a later SAE fall only lengthens DONE's high time after a decision that came before the window's end, and DONE's latest fall, which the recovery check uses, is set by the window's end. The routed block then met every bound at both corners (setup 0.000 ns, a latch borrowing, hold 0.078 ns, DONE to the decision flag's recovery 0.71 ns at the slow corner).

**A max delay to an output counted the port's output delay.** DONE to PREB first had a required time of -3 ns, so its bound is written as the 4.0 ns output delay plus 0.5 ns. The side latch's Q is not a valid start point for a max delay (STA-1554), so that bound starts at its GATE.

## Benches

**libngspice ignored SPICE_USERINIT_DIR.** The shared library reads only the start-up file of the working folder, so the offset bench's first run loaded no OSDI models and failed on every seed. The session now runs the start-up file that batch ngspice would read when the working folder has none.

**The column bench took 13 minutes for one pass.** A 20 ps maximum step with reltol = 1e-4 over 381 ns of about 800 PSP devices was the cause. The whole-column decks now run gear integration at the default reltol with a 200 ps maximum step (about 23 s for 80 ns at tt); the offset bench keeps reltol = 1e-4 in its own session, where 0.1 mV decisions need it. The trapezoidal method, and gear with a 500 ps step, stopped with 'timestep too small' at the clock node while VDDP ramped.

**Word-line widths from a linear model missed at sf_cold.** The first column bench scaled each read's word-line width from the differential that a 60 ps pulse gave, through the origin. At sf_cold that pulse built only 19 mV, because the slow access device barely conducts during the edges, and the scaled pulse then built 130 to 140 mV. The first pass now gives every read a 400 ps pulse and times when the differential reaches the target, and the measured pass cuts the pulse there, less half its falling edge.

**'Timestep too small' at the clock node.** The whole-column decks stopped at random moments (wake at ss_cold and sf_cold, power and column at tt) with ngspice naming the node clk, and after a kit buffer was put in front of the clock, the node before it. The node named was not the cause. At the failing step of the column at tt, OUT and OUTB stood at 0.477 V and 0.489 V with SAE high in CAL1: a mismatch-free calibration decision starts from a latch balanced on its metastable point, and Newton iteration failed there. A truncation tolerance of trtol = 3 with a 100 ps maximum step ran those cases to their ends, with the plain clock source, at no cost in run time; the buffer was taken out again. One mismatch sample of the column at tt then stopped at 3.1 ns, while PD was high and the clock fell into the clamped sequencer, whose internal nodes then have no DC path. Every node now also has 10 TOhm to ground (rshunt = 1e13), which ran all six recorded failures. It adds at most about 0.1 pA per node to the leak figures.

**'Timestep too small' at the clock node came back in CI.** With the power-down release moved from 5.2 ns to 0.2 ns, to shorten the column and wake runs, CI's run of 93409ab stopped in the column at sf_cold (1.31 ns), in two of the eight mismatch samples of the column at tt (0.75 ns) and in the wake at ss_cold (4.58 ns), each at CLK while VDDP ramped. Restoring the release at 5.2 ns did not end it: sample 7 at tt then stopped at 3.16 ns, just after CLK's first falling edge, with PD still high. Every stop of the whole-column decks fell within the first 6 ns, and none in the wake bench's later power-downs of 40 ns with the clock running, so the operating point taken in power-down, with every sequencer node at 0 V, is where the trouble starts. Runs of the column's first 16 ns over the five corners, the eight mismatch samples at tt, three relative tolerances and two gmin (78 runs each) stopped 4 times as they were; 2 times with gmin = 1e-11; 3 times with maxord = 1; 7 and 5 times with rshunt = 1e11 and 1e10; 2 times with vntol = 1e-5 alone; and exactly as before with itl4 = 30 or 100 or trtol = 7, so Newton failed at every step size rather than converging slowly. A VDD-domain clock gate in front of the sequencer (an AND gate with PD and the kit's latch clock gate on PGOOD, so that no edge reached the sequencer while VDDP was off or ramping) still stopped once in 78 runs at CLK, now at the AND gate's input, and was taken out again: the clock reaching a powered-down sequencer is harmless to the circuit, and the gate only moved the stop. The whole-column decks now start powered and power down at 0.2 ns, as the column does between bursts, and Newton's voltage tolerance is 10 uV (vntol = 1e-5, the relative 1e-3 still ruling above 10 mV): 1 stop in 78 with the powered start alone, and none in 78 with both.

**The powered operating point did not converge everywhere.** With the column powered at the operating point, ngspice's dynamic gmin, true gmin and source stepping all failed for the wake deck at ss_cold in the first full run of b7c6720, and at fs_hot the column and wake decks reached it only by source stepping. Newton's first try there leaves a state that the stepping cannot leave, and the wake decks now start with gmin stepping (noopiter), which converged at the five corners. The crossings still found no operating point for the wake deck at ff 1.32 V -40 C and ff 1.08 V 85 C with either passives and at sf 1.32 V -40 C (`make crossings`, 8fb9189). Finer gmin steps (gminsteps = 100) converged at one of them by another path, but that path also changes the operating point at the five corners, and with it the runs that CI makes. The operating point taken in power-down converges everywhere, and it is what brings back the stops of the entry above, so neither start serves every corner, and those crossings stand in signoff/pending. The planted-offset test's deck, started powered as well, found no operating point with XMN2 widened by 2 percent in CI's run of bfb130f, so that test keeps its operating point in power-down, where all six cases ran.

**The bit-line differential was read after the latch had kicked back.** Timing each word line from SAE's half-swing crossing left 78 mV at tt instead of 60 mV: by half swing the latch is already resolving and drives the bit lines through the closing pass gates (BL rose to 1.33 V). SAE now counts as risen at a tenth of VDD, in the first pass and in the measure.

**Bisection points near the offset were still resolving at ss_cold.** Four of 40 seeds at ss_cold stopped with an undecided decision 1.35 ns after SAE (OUT 0.57 V, OUTB 0.39 V). A decision that is undecided at the end of its run is now repeated with a 4 ns window; the calibration decisions are judged 2.4 ns after SAE, as the sequencer's next edge would judge them.

**The trim slope depends on the bench.** The amplifier's own scratch bench (inputs at VDDP and one line lowered, 5 fF loads) gave k = 120 to 146 mV/V and an uncalibrated sigma of 3.3 mV. The offset bench (common mode 30 mV below VDDP, the output latch as load, passive mismatch loaded) gives k = 177 to 218 mV/V and 5.3 to 5.8 mV. The ladder kept its 35 mV and 16 mV drops, which the steps bench bisects to M = 6.9 mV and N = 3.1 mV at tt, 1.27 and 0.57 times the offset bench's sigma. A retune to 57 mV and 25 mV, taken from the scratch slope, would have set M at 2.2 sigma, so the ladder is sized from the offset bench alone.

**The wake bench's first read at ss_cold saw no differential.** The bench's word-line pulse of 100 ps, passed through a kit AND gate with READY as a row driver enabled by READY, reached only half swing at ss_cold, so the bit lines split by under 1 mV and the nominal amplifier read the stored 1 as 0. The bench pulse is now 300 ps wide, and the wake figure at ss_cold is 33.2 ns.

**The column overshot at ff_hot and fs_hot.** The first pass's 400 ps pulses reached 450 to 500 mV at ff_hot, where the latch PMOS conduct and the differential falls 40 to 53 mV after the word line falls, while near 60 mV it rises 25 to 34 mV. The change after the fall was therefore neither proportional to the differential nor constant, and the reads stood at 72 to 81 mV. Pilot reads in the first pass now measure that change at the target. A model of the change as a delay times the slope gave 86 to 88 mV at ff_hot and was dropped.

**A short pilot ladder left reads at 63.6 to 63.9 mV at ss_cold.** There the bit lines are released about 0.25 ns into the word-line pulse, and the change after the fall peaks near the target, so seven pilots were too coarse. The ladder is denser, and the read slopes are taken from half the target to the target, because a slope over 5 mV caught the release's ripple.

**Edges alone overshoot at ff_hot.** A 1 ps word-line pulse already builds 52 mV there, so the pilot ladder goes down to 1 ps and extrapolates past its ends.

**The column's reads stood 2.5 mV short at ss_cold.** With the extracted core, the column at ss_cold read with 56.5 to 58.1 mV at SAE (`signoff run signoff/hatch_sense.toml` of b7c6720), under its own 57 mV row, while tt stood at 59.2 to 61.2 mV. The pilots that measure the change after the word line falls were read back to back on one cell, each after a read of its own data, while every read of the checkerboard follows a read of the other data. The pilots now alternate between the last two reads' cells, and ss_cold reads with 58.8 to 60.3 mV and tt with 59.3 to 61.4 mV (`signoff sim signoff/hatch_sense.toml column --corner ss_cold --samples 0`, and at tt).

**The first read after a wake builds less than the pilots.** The wake bench set its first read from pilots read back to back, one every cycle, and the first read after READY got 2 to 9 mV less. With the extracted core it fell below the 57 mV row: 55.5 mV at fs_hot in CI's run of 93409ab, 55.5 mV at ss_cold against 61.5 mV for the reads after it (`signoff sim signoff/hatch_sense.toml wake --corner ss_cold --samples 0`, extracted core), and 50.6 to 56.9 mV at six crossings (doc/crossings.md). The cause is the bit lines' residue: a read that follows a read of the same cell starts with the last read's differential not quite equalized, while the first read after a wake follows idle calibration cycles in which the bit lines were fully precharged. The pilots now come every other cycle with the column deselected between them, so that each starts from bit lines that an idle cycle has precharged; the first read after a wake then builds 59.9 mV at ss_cold and 60.4 mV at tt (`signoff sim signoff/hatch_sense.toml wake --corner ss_cold --samples 0`, and at tt).

**The planted-offset test widened a bit-cell device.** The test searched the combined netlist for the first XMN1, which is the bit cell's pull-down, so the amplifier carried no planted offset. It now edits the device inside hs_sa's subcircuit only.

**CI ran over its 30 minutes.** The landed CI of e1037b7 took 2,177 s, and a clean clone of cdc0bc7 40.4 minutes, on 8 cores. Timed one at a time at tt, the whole-column decks took 7 to 8 minutes (column), 7 (wake), 5 (each wake_pd scenario) and 2 (power), and an offset sample 15 to 20 s, so the sign-off alone held about 216 core-minutes and pytest 23 more. Three ways were tried:
- The truncation tolerance at ngspice's default, trtol = 7 in place of 3, made the decks about 45 percent faster, but the wake at sf_cold stopped at 1.26 ns ('timestep too small' at CLK) and the first read after a wake at ff_hot fell to 57.5 mV (`signoff sim signoff/hatch_sense.toml column wake` at the five corners, schematic periphery). Taken out.
- A 1 ns maximum step in place of 100 ps, with trtol = 3, saved 7 to 12 percent on the column's first 120 ns, but 7 of the 78 short runs of the column's first 16 ns (five corners, eight seeds, three reltol, two gmin) stopped, against none with 100 ps. Taken out.
- KLU in place of Sparse 1.3 stopped none of those 78 runs, left the column, wake and power figures at tt as they were (function 0, droop 35.3 mV, 59.4 to 61.4 mV at SAE, wake 33.1 ns, 105.7 uW), and took the column from 504 s to 400 s and the wake from 403 s to 248 s when run side by side. But in CI's run of 2e5921c the column at sf_cold stopped in its first pass at 269.7 ns ('timestep too small' at CLK), at the end of a write while DONE fell and released the access flops' reset, and it stopped there again when run alone; the same deck with Sparse ran to its end. That run took 29.2 minutes. KLU was taken out again, since Sparse has run every whole-column deck of CI to its end since the powered start.

The offset bench bisected from +-25 mV to 0.1 mV, 24 decisions a sample. It now starts within +-6.4 mV and widens only on the side where an end decided the wrong way, bisects the offsets to 0.2 mV (the steps still to 0.1 mV), raises SAE at 0.2 ns instead of 1 ns, since every source is DC until then, caps the step at 50 ps instead of 20 ps, and goes to gmin stepping at once for each decision's operating point, which Newton alone never reached from the last decision's resolved latch: about 18 decisions instead of 24, and with eight samples run at once a sample took 8 to 10 s instead of 16 s. On seeds 1 to 6 at tt, ss_cold and fs_hot every offset and trim code stayed within one bracket of the old bench's, and the 200 samples gave the same sigma to 0.02 mV (cal 2.42 / 2.40 / 2.51 / 2.35 / 2.62 mV, uncal 5.28 / 5.11 / 5.31 / 5.18 / 5.35 mV) in 4.7 minutes on 8 cores together with the steps (before gmin stepping at once, which changed no offset of the 18 seeds and took 12 percent off a sample).

pytest ran beside the sign-off at the same priority, and took cores from the offset samples, which every whole-column run waits behind. It now runs at the lowest priority and takes the cores that the sign-off leaves idle; its tests have no time limits, which a test that waits for cores would overrun. With Sparse again, these brought `.ci/run` on a clean clone of 446b6fb to 27.6 minutes: the whole-column runs started about six minutes in instead of eleven. The same simulations on a clean clone of 4538464 took 31.5 minutes, with every column run about a fifth slower, so CI still misses its 30 minutes on a slow day: the machine stays busy to the end, and what is left to take out is work, above all the thirteen two-pass column runs (100 to 130 core-minutes of about 240).

**Whole-column decks lost their operating point with the access latches.** With the sequencer's access flip-flops split into latches and the test-mode inputs tied low, the column and wake decks at ss_cold found no operating point (dynamic gmin, true gmin and source stepping all failed, `signoff sim` column and wake at ss_cold). Test mode is now held from the start until PD has risen, so every flip-flop and latch of the sequencer is in reset at the operating point and passes from that reset to PD's with no release between, and the decks give the bit cells and the output latch their idle state by `.nodeset`. Both decks then converged at ss_cold by dynamic gmin stepping, and read with 0 bit errors (column) and woke in 39.88 ns (wake, the version whose calibration SAE still came from cal_fire).

**The offset bench cost 14 times as much CPU a sample.** With the synthesised sequencer in the offset deck and the bisections forcing SAE and the code through its test mode, a sample took 101 to 111 s of CPU at ss_cold instead of 7.4 s (the bench of 00631e0, two samples at ss_cold, 14.8 s). The sequencer's 608 transistors outnumber the rest of the deck four to one, and each decision took 3.7 to 5 s instead of about 0.3 s, of which the operating point took 2.1 to 2.5 s: Newton's first try failed from the last decision's end and with the latch restored before the run ended, so gmin stepping ran each time. A nodeset of the 421 nodes outside the core, taken from a converged operating point, let Newton converge, but the operating point still took 1.5 s. KLU, a looser reltol, a larger gmin factor and fewer gmin steps did not help. With 200 samples, the model bench's 40 seeds at five corners and the fault that reruns it, the sign-off alone came to about 880 core-minutes, which 8 cores cannot run inside CI's 120 minutes. The bisections now run on a circuit with bench drivers for SAE, PREB, EQB and the code, as before, and the wake runs on a second circuit with the sequencer, loaded into the same ngspice session. ngspice draws each circuit's mismatch afresh from the header's seed as it loads it, and both circuits expand the core first, so the sequencer decides on the core that the bisections measure: seed 5 at ss_cold bisected to -3.3 mV on the first circuit and -3.1 mV on the second, one 0.2 mV bracket apart, alone or loaded after the first. A whole uncalibrated bisection then took 3.3 s instead of 39.7 s, and a sample 22 s (four samples at ss_cold, 90.7 s of CPU), most of it the wake.

**Step M came to 1.503 sigma at ff_hot.** With the core expanded first in the offset deck, seeds 1 to 40 draw other devices, and the uncalibrated sigma at ff_hot came to 5.03 mV instead of 5.35 mV, so M (7.563 mV) stood at 1.503 of it against at most 1.5 (goal step_m_sigma_ff_hot and row model_m_sigma, CI's run of 73e9303). R2 in the ladder is now 6.81 um instead of 6.95 um, which lowers the VR1 drop and leaves VR2 alone: M is 6.94, 6.0 and 7.49 mV at tt, ss_cold and ff_hot, and N 2.9, 2.6 and 3.2 mV as before (`signoff sim` steps at those corners).

**Whole-column decks stopped at their start with the new sequencer.** In CI's run of 73e9303 the leak deck found no operating point at ss_cold (it had no start state and left test mode low), one tt seed of the column ran for 15 minutes without finishing after its operating point came from source stepping, and two planted-column decks stopped early ('timestep too small' at CLK). Every generated deck now gives the sequencer's flop and latch outputs and resets their reset value by `.nodeset`, as well as the cells and the output latch, with the supplies and PGOOD up in a deck that starts powered and down in one that starts in power-down; the leak deck takes the same start. Giving PREB, EQB, SAE and READY as well in a powered start stopped the mismatch-free column at tt 0.96 ns in ('timestep too small' at CLK), so the generated decks leave those to Newton, and the column at tt then ran through with seeds 1 to 3 as well (`signoff sim` column at tt). These stops follow small changes of the netlist and its start, as before, and no root cause was found.

**A column run outlasted its time-out in CI.** In CI's runs of 73e9303 and 9701d61 one tt seed of the column (seed 3, then seed 8) gave no value: its first pass took about 10 minutes under CI's load, which the heavier tests of this issue raised, and the bench's 15-minute time-out ended the second pass. The column bench now has 30 minutes. That CI run also stopped one planted-wake case at 5.73 ns ('timestep too small' at CLK), which ran through in the run before; it stands as a listed miss.

## Wire-load estimates

**Word lines overlapped the precharge at ss_cold.** With the route estimates in place, the column at ss_cold read with 7 bit errors in CI's run of 6be993a. PREB rose 0.55 ns after the rising edge instead of 0.52 ns, and the word line, raised 0.3 ns after the edge, overlapped the precharge. A 200 ps pilot left 21.6 mV at the word line's fall where it had left 40.7 mV, a 140 ps pilot lost its differential entirely, and the width search then set reads that left 0.1 to 36 mV at SAE. A read that resolves that late costs the next access its cycle. Taking the 5.4 fF estimates off PREB and EQB still left 8 errors, and a word line at 0.5 ns left 2. The row decoder now raises the word line 0.8 ns after the edge, and the column reads with 0 errors at every corner (58.7 to 60.8 mV at SAE, `signoff sim signoff/hatch_sense.toml column --samples 0`).

**Step M rose above its window at ff_hot.** The estimates raised the trim slope (175 to 178 mV/V at tt, 168 to 175 mV/V at ff_hot), so step M reached 7.713 mV at ff_hot against at most 7.70 mV. In the column, step N grew enough that a planted offset of +1.90 mV, below N, came out at -1.97 mV. XR1 in the ladder is now 4.73 um instead of 5.01 um, which gives M from 6.1 to 7.56 mV and N from 2.6 to 3.2 mV over the corners (`signoff sim` steps at ff_hot and ss_cold).

**The wake lost 0.6 ns of its margin at ss_cold.** The 8.1 fF on PGOOD and the 6.8 fF on the header's gate moved the end of the sequencer's reset from 11.4 to 11.9 ns after PD at ss_cold, and the wake at its worst phase from 39.04 to 39.63 ns. The row still holds, and the margin stands in signoff/pending with the earlier attempts above.

**Whole-column decks stopped at their start.** The estimates and the renames change the order of ngspice's matrix, and with it which operating points converge. In CI's run of 6be993a the leak deck, which took its operating point in power-down, stopped at sf_cold ('timestep too small' at CLK, 1.26 ns). In CI's run of 2eacf41 the wake deck at sf_cold found no operating point with gmin stepped from the start (`.option noopiter`), and one mismatch seed of the column stopped at 0.71 ns ('timestep too small' at CLK), where PGOOD fell and reset the sequencer's flip-flops on the first clock edge, because PD rose 0.2 ns into the run. The wake decks now take Newton's first try, which converged for every whole-column deck at every corner, and every deck, the leak deck too, starts powered and raises PD at 1.2 ns, between clock edges. With both, the first 16 ns of all 26 whole-column runs of that CI run (13 column, 5 wake, 5 leak, the power deck and both wake_pd decks) ran through, the failing seed among them. The example deck found no operating point until it stepped gmin from the start, and keeps `.option noopiter`.

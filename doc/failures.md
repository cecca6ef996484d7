# Design failures

Each entry is a failure met while designing the column, with its cause and the fix that is now in the design. Figures are from scratch schematic runs at the corner named, unless a bench is named.

## Sense amplifier

**Trim slope fell 23% from tt to ss_cold.** The first cut had a 4/0.25 um pair and a 2/0.13 um trim device. The slope k would have moved M out of the 1.1 to 1.5 sigma window at ss_cold. Long-channel devices fixed the tracking but caused the next failure. The final short-channel sizes track anyway: k at ss_cold is 1.1 times its tt value and the uncalibrated sigma 0.98 times.

**The long-channel amplifier barely regenerated.** With a 2/0.5 um pair and a 1.4/1.65 um trim device, both outputs fell to about 0.45 V at ss_cold with 40 mV in, and the losing side reached 10% of VDDP only after 1.4 ns. The series resistance of the long trim device sat in the pull-down path. A first delay measure that stopped at the first VDDP/2 crossing reported 239 ps and hid this, so the scratch delay measure now also reports the time to 10% and the winning side's lowest point.

**The idle ladder floated.** With the top switch off, the ladder drifted to 0.55 to 0.6 V at ss_cold, so VR1 took 4.7 ns to settle after PD fell (7.6 ns with both trim lines loaded). A small keeper PMOS now holds the idle ladder at VDD.

**Latch nodes recovered too slowly.** With 2 um precharge, 1 um equalizer and 1.5 um pass gates, OUT minus OUTB was still 6.7 mV 1.3 ns after a read at ss_cold. The precharge is now 4 um, the equalizer 2 um and the pass gates 2.5 um.

## Output latch and power switch

**The output latch set an offset.** The first latch loaded OUTB with more gate than OUT, and bisection showed 4.3 mV of systematic offset at tt. OUT and OUTB now see identical loads, and the latch moves the offset by 0.02 mV.

**The latch glitched on the amplifier's common-mode dip.** The amplifier pulls both outputs to 0.47 to 0.6 V before it decides. Inputs that switch near VDD/2 then set and reset the latch together, DONE and DOUT glitched, and the inverted node took about 1 ns to recover. The latch now detects the difference between OUT and OUTB, and the detectors are reset while both are high.

**DOUT drained in power-down.** A rail shared with DOUT's pull-up discharged DOUT through the reset node (about 20 uA). DOUT's pull-up now has no shared rail.

**An access after a write was lost at ss_cold.** After a write the bit line recovers from 0 V, and DONE, which holds the sequencer's cycle flip-flops in reset, fell only 0.84 ns after precharge started, with a 0.49 ns edge (scratch bench of hs_core and hs_olatch with 25 fF on DONE). Its release then fell inside the flip-flops' recovery window at the next rising edge, so the sequencer rightly refused to release the bit lines and the next write never happened. The column bench at ss_cold read every stored 1 as 0. Wider detector restore devices, a wider DONE driver and a stronger DONE pull-down give DONE 0.42 ns after SAE and a fall 0.56 ns after precharge with a 0.16 ns edge. The latch's power-down current at ff_hot rose from 5.1 to 8.1 nA.

**The first power switch woke in 6.75 ns at ss_cold.** A wider header, a stronger gate drive and a faster detector brought PD-to-PGOOD to 5.8 ns.

**Longer PMOS leaked less, not more.** At L = 0.2 um an sg13_lv PMOS leaks a quarter of the minimum-length figure for two thirds of the drive, and NMOS behave as expected (longer leaks more). The always-on PMOS paths use L = 0.2 to 0.3 um.

**A leak transient that powers down inside its own run reads high.** When PD rises, the gate edge lifts the header's middle node 0.21 V above VDD, and it settles over microseconds (about 0.3 nA too high at ff_hot after 280 ns). The leak bench starts in power-down.

## Sequencer

**Two trim bits were high together at the end of CAL1.** The enable and the side bit changed on one edge. The side bit is now held in a latch that follows DOUT from DONE to the end of CAL1, so only the enable changes at the edge.

**Yosys folded a latch's reset into its data input.** An always_latch came out as a plain latch. The reset latch is now a kit cell placed in the RTL, and the synthesis script refuses any inferred latch.

**READY stuck at 0.13 V in ngspice.** SPICE ignores case, so the internal net ready and the port READY became one node. The Verilog-to-SPICE converter renames clashing nets.

**The first sequencer drew 93 uW while reading.** The bit-line flip-flop was merged into the fire flip-flop, the calibration SAE moved into the gated clock domain, DONE and DOUT were kept away from the gated flip-flops after READY, and PREB and EQB are driven from NOR gates with DONE on one input. It now draws 58.9 uW at tt (scratch run), against a budget share of 30 uW.

**DONE took 0.44 ns to end SAE** through a flip-flop reset. DONE now gates SAE and the bit-line drivers directly (0.13 ns and 0.044 ns).

## Benches

**libngspice ignored SPICE_USERINIT_DIR.** The shared library reads only the start-up file of the working folder, so the offset bench's first run loaded no OSDI models and failed on every seed. The session now runs the start-up file that batch ngspice would read when the working folder has none.

**The column bench took 13 minutes for one pass.** A 20 ps maximum step with reltol = 1e-4 over 381 ns of about 800 PSP devices was the cause. The whole-column decks now run gear integration at the default reltol with a 200 ps maximum step (about 23 s for 80 ns at tt); the offset bench keeps reltol = 1e-4 in its own session, where 0.1 mV decisions need it. The trapezoidal method, and gear with a 500 ps step, stopped with 'timestep too small' at the clock node while VDDP ramped.

**Word-line widths from a linear model missed at sf_cold.** The first column bench scaled each read's word-line width from the differential that a 60 ps pulse gave, through the origin. At sf_cold that pulse built only 19 mV, because the slow access device barely conducts during the edges, and the scaled pulse then built 130 to 140 mV. The first pass now gives every read a 400 ps pulse and times when the differential reaches the target, and the measured pass cuts the pulse there, less half its falling edge.

**'Timestep too small' at the clock node.** The whole-column decks stopped at random moments (wake at ss_cold and sf_cold, power and column at tt) with ngspice naming the node clk, and after a kit buffer was put in front of the clock, the node before it. The node named was not the cause. At the failing step of the column at tt, OUT and OUTB stood at 0.477 V and 0.489 V with SAE high in CAL1: a mismatch-free calibration decision starts from a latch balanced on its metastable point, and Newton iteration failed there. A truncation tolerance of trtol = 3 with a 100 ps maximum step ran those cases to their ends, with the plain clock source, at no cost in run time; the buffer was taken out again. One mismatch sample of the column at tt then stopped at 3.1 ns, while PD was high and the clock fell into the clamped sequencer, whose internal nodes then have no DC path. Every node now also has 10 TOhm to ground (rshunt = 1e13), which ran all six recorded failures. It adds at most about 0.1 pA per node to the leak figures.

**The bit-line differential was read after the latch had kicked back.** Timing each word line from SAE's half-swing crossing left 78 mV at tt instead of 60 mV: by half swing the latch is already resolving and drives the bit lines through the closing pass gates (BL rose to 1.33 V). SAE now counts as risen at a tenth of VDD, in the first pass and in the measure.

**Bisection points near the offset were still resolving at ss_cold.** Four of 40 seeds at ss_cold stopped with an undecided decision 1.35 ns after SAE (OUT 0.57 V, OUTB 0.39 V). A decision that is undecided at the end of its run is now repeated with a 4 ns window; the calibration decisions are judged 2.4 ns after SAE, as the sequencer's next edge would judge them.

**The trim slope depends on the bench.** The amplifier's own scratch bench (inputs at VDDP and one line lowered, 5 fF loads) gave k = 120 to 146 mV/V and an uncalibrated sigma of 3.3 mV. The offset bench (common mode 30 mV below VDDP, the output latch as load, passive mismatch loaded) gives k = 177 to 218 mV/V and 5.3 to 5.8 mV. The ladder kept its 35 mV and 16 mV drops, which the steps bench bisects to M = 6.9 mV and N = 3.1 mV at tt, 1.27 and 0.57 times the offset bench's sigma. A retune to 57 mV and 25 mV, taken from the scratch slope, would have set M at 2.2 sigma, so the ladder is sized from the offset bench alone.

**The wake bench's first read at ss_cold saw no differential.** The bench's word-line pulse of 100 ps, passed through a kit AND gate with READY as a row driver enabled by READY, reached only half swing at ss_cold, so the bit lines split by under 1 mV and the nominal amplifier read the stored 1 as 0. The bench pulse is now 300 ps wide, and the wake figure at ss_cold is 33.2 ns.

# hatch-sense design notes

These notes explain how the column works and how it is verified. The figures themselves are in the datasheet (doc/datasheet.md).

## Blocks

| Block | Source | What it is |
|---|---|---|
| hs_bitcell | cells/hs_bitcell.sch | 6T cell, access 0.2/0.13 um, pull-down 0.4/0.13 um, pull-up 0.15/0.13 um |
| hs_array | spice/hs_array.sp | 16 cells, bit-line wire and the word-line load of the 15 other columns of a bank (estimates) |
| hs_pre | cells/hs_pre.sch | PMOS precharge (4 um) and equalizer (2 um) |
| hs_wdrv | cells/hs_wdrv.sch | NMOS write pull-downs under one WEN device |
| hs_sa | cells/hs_sa.sch | voltage latch with PMOS pass gates, transmission gates between the latch and its pull-down nodes (PULL, PULLB), trim NMOS on VF and VS |
| hs_core | spice/hs_core.sp, layout/hs_core.tcl | hs_pre and hs_sa, drawn in Magic: both pairs in common centroid with dummies, 306.7 um2 |
| hs_trim | cells/hs_trim.sch | equal PMOS switches that give VF and VS one of VDD, VR1 or VR2, each through 3.1 kOhm, with 80 fF of MIM on VF and VS and VDD-domain drive |
| hs_ladder | cells/hs_ladder.sch | 96.5 kOhm rppd ladder with power-down switches |
| hs_olatch | cells/hs_olatch.sch | static output latch with differential detection (SETB, RESETB), DONE, and PGOOD isolation |
| hs_pswitch | cells/hs_pswitch.sch | 18/0.3 um PMOS header, VDDP clamp, Schmitt PGOOD detector, 6 pF MIM decap |
| hs_seq | rtl/hs_seq.sv | wake, calibration and cycle timing, synthesised to sg13g2 cells, and routed by the stock OpenROAD flow (flow/) |
| hs_sense_model | model/hs_sense_model.sv | real-number model of the amplifier, its trim path and the output latch |
| hs_analog, hs_col | spice/ | the analog blocks together, and the whole column |

Every leaf is an xschem schematic drawn with symbols and wires, the one source of its block, with the reason for each unusual size beside its device. The build netlists every schematic with xschem and draws the core's layout with Magic (GDS under build/layout). The sequencer is synthesised by yosys onto the kit's standard cells and written as SPICE, so every bench that runs it simulates transistors.

## Calibration

The amplifier corrects its own offset at every wake-up by self-adaptive distribution transformation (*Offset voltage suppressed sense amplifier with self-adaptive distribution transformation technique*, Sections 2 and 3). With the bit lines equalized, CAL1 judges the sign of the offset and applies step M on the side that opposes it, by lowering one trim gate (VF or VS) from VDD to VR1. CAL2 judges again. If the sign is unchanged, M is kept. Otherwise M is revoked for the smaller step N on the same side (VR2). The side latch holds CAL1's direction, and the trim decode allows exactly one of TRIM0 to TRIM3.

M and N are set by the ladder's VR1 and VR2 drops and the trim slope k of the amplifier. The solver (hatch_sense/solver.py) picks them from the uncalibrated sigma, and the rows hold M within 1.1 to 1.5 sigma and N within 0.45 to 0.65 sigma of every corner's uncalibrated sigma.

## Read cycle

The rising CLK edge releases the bit lines (PREB and EQB high), and the row decoder pulses the word line from 0.8 ns after the edge. PREB and EQB rise up to 0.55 ns after the edge (ss_cold), and a word line that overlaps the precharge loses most of a short read's differential. SAE rises on the falling edge, the amplifier resolves, and the output latch sets DOUT and raises DONE. DONE ends SAE and starts the precharge of the bit lines and of the amplifier's latch nodes, which settle before the next rising edge. A write uses the same phases with WEN high.

Each access flip-flop (fire and write) is built as its two latches. DONE clears the second latch of each pair in the low phase, while it is closed, which ends the access, and the latch holds 0 after DONE falls. CLK masks DONE in the high phase, when the second latch is transparent, so a decision slow enough to hold DONE past the rising edge never stops the next access from loading. That access releases its bit lines once DONE has fallen, since the drivers take DONE directly, and senses at its own falling edge. SAE ends at the rising edge whether or not the amplifier has decided.

The output latch's detectors (SETB and RESETB) fall only when OUT and OUTB differ by an NMOS threshold, so the amplifier's common-mode dip and a metastable amplifier leave DOUT and DONE alone.

## Power-down and wake

PD high clamps VDDP to VSS, forces PGOOD low, clears the trim code and turns off the ladder, while DOUT holds its value. When PD falls, VDDP ramps through the header, PGOOD rises and releases the sequencer's reset, and the sequencer runs one WAIT cycle, then CAL1 and CAL2 with the bit lines equalized. The internal wake_done then rises, whether or not a code was set, gates the wake clock off and raises READY. The first access starts at the rising edge after READY.

A calibration decision is taken in the high phase of its cycle. A latch armed in the low phase before CAL1 and CAL2 raises SAE through one gate after CLK rises, and SAE ends at the falling edge at the latest, so DONE falls at most the restore time after that edge (0.90 ns at ss_cold on the extracted core). The decision flag `undecided`, set at the rising edge and cleared by DONE, has recovered long before it loads again. The code is enabled at CAL1's falling edge when CAL1 decided, which gives VF and VS the low phase to settle before CAL2 senses, and step N replaces M at the edge that ends CAL2 when CAL2's decision flipped, half a cycle after its window, so DOUT has settled. A CAL1 that has not decided by its falling edge leaves the code clear, and a CAL2 that has not decided keeps M. CAL2 always senses.

The two resets (reset_n and cal_reset_n) are written as always_comb, which runs once at time zero, so the RTL's flip-flops see a falling reset edge and reset in simulation also when the reset is held from power-up and the clock is stopped, as the kit's flip-flops and latches in the netlist do on the level. PGOOD releases the reset with no synchroniser. A release inside the recovery window of the first wake-clock edge is safe, because only phase changes on that edge. A phase that moves one edge late costs one cycle, which the wake bench's worst-phase release includes.

## Test mode

TM high holds the sequencer in reset, releases PREB and EQB so that a tester can set the bit lines, gives SAE to TSAE, and takes the trim code from TEN (enable), TSIDE (0 lowers VF, 1 lowers VS) and TSTEP (0 selects VR1 for step M, 1 selects VR2 for step N). A tester can use it to measure the amplifier's offset at each code, or to load a code of its own; the logic bench checks every forced code. Leaving test mode releases the reset, and the sequencer runs WAIT, CAL1 and CAL2 again.

## Wire-load estimates

The drawn core is simulated from its extracted layout, so it carries its own wiring. Every other leaf carries its routes as capacitors to VSS marked `estimate:` in its schematic, and the routes between the sequencer, the core and the column's pins stand in spice/hs_col.sp. A route's estimate sits in the leaf at one end of it. The estimates assume this floorplan:

- The array stands above the core, with the write driver beside the bit lines' entry.
- The output latch sits under the core (OUT and OUTB, 5 um each, kept equal because a fF of imbalance moves the offset by about 12 mV).
- The trim switches and the ladder sit beside the latch (VF and VS 10 um to the core, VR1 and VR2 10 um to the trim).
- The power switch with its 6 pF of MIM sits at the end of the strip, and the sequencer beside the strip, 20 um from the blocks it drives.

Each route is taken at 0.27 fF/um, a Metal1 or Metal2 wire with one neighbour at minimum spacing. A Magic extraction of 20 um test wires with the kit's rules, the rules the core is extracted with, gave 1.71 fF (Metal1) and 1.48 fF (Metal2) alone and 4.42 and 4.55 fF of coupling to a neighbour at minimum spacing. The bit lines keep the 0.2 fF/um of hs_array, since BL and BLB run with wider spacing over the cells. VDDP carries no estimate, because its straps add well under 1% to the 6 pF decap.

| Net | Estimate | Route | Leaf |
|---|---|---|---|
| OUT, OUTB | 1.4 fF each | core to output latch, 5 um | hs_olatch |
| DONE | 5.4 fF | output latch to sequencer, 20 um | hs_olatch |
| DOUT | 6.8 fF | output latch to sequencer and pin, 25 um | hs_olatch |
| SETB, RESETB, P, PGB, DB | 1.6, 1.6, 1.6, 2.2, 0.8 fF | inside the latch | hs_olatch |
| PGOOD | 8.1 fF | power switch to latch and sequencer, 30 um | hs_pswitch |
| PD | 4.1 fF | pin to power switch, 15 um | hs_pswitch |
| PDH, PDB, Y | 6.8, 1.6, 1.1 fF | along the header and inside the switch | hs_pswitch |
| VR1, VR2 | 2.7 fF each | ladder to trim, 10 um | hs_ladder |
| PD, PDB, TOP | 2.7, 0.8, 1.4 fF | PD branch and inside the ladder | hs_ladder |
| TRIM0 to TRIM3 | 5.4 fF each | sequencer to trim, 20 um | hs_trim |
| TRIM0B to TRIM3B, GF, GS | 1.1 fF each | inside the trim | hs_trim |
| VF, VS | 2.7 fF each | trim to core, 10 um | hs_trim |
| WEN | 5.4 fF | sequencer to write driver, 20 um | hs_wdrv |
| DIN | 2.7 fF | pin to write driver, 10 um | hs_wdrv |
| BL, BLB | 0.8 fF each | write driver's stubs, 3 um | hs_wdrv |
| DINB, FOOT | 0.5, 0.8 fF | inside the write driver | hs_wdrv |
| Q, QB | 0.3 fF each | inside the cell | hs_bitcell |
| SAE, PREB, EQB | 5.4 fF each | sequencer to core, 20 um | spice/hs_col.sp |
| CLK, CS, WE, PD, READY | 2.7 fF each | pins to sequencer, 10 um | spice/hs_col.sp |

The sa_delay bench drives SAE, PREB and EQB from kit buffers in place of the sequencer, and carries the same 5.4 fF on each.

## Model, logic and flow

The model (model/hs_sense_model.sv) is real-number SystemVerilog. Each side's trim gate sits at VDD, VR1 or VR2, and the step that a gate drop buys follows the trim slope k up to the VR2 drop and bends to meet step M at the VR1 drop, so both bisected steps hold. Lowering VF lowers the offset and lowering VS raises it. On SAE the latch decides the sign of the input less the trimmed offset after t = t40 + tau ln(40 mV / |overdrive|), where t40 is the delay at 40 mV. An overdrive of exactly zero never decides. DONE rises with the decision and falls a restore time after SAE falls, as the output latch's DONE does. With PREB and EQB low the input is zero, as in a calibration.

The model bench (`python3 -m hatch_sense.model`) takes every parameter from the transistors at its corner, on the offset bench's deck with the extracted core. It bisects M and N on both sides with the nominal core, takes t40, tau (from 40 mV and 4 mV) and the restore time from two transients of each sign, and bisects the uncalibrated offset of seeds 1 to 40 with the kit's mismatch sections, which it loads itself. It fails when the 40 offsets are all equal. It then runs 10,000 calibrations in Icarus with a fixed seed, each a wake of the sequencer RTL driving the model with an offset drawn from that mean and sigma, and prints the calibrated sigma. SAE reaches the model as late after CLK's edge as the synthesised sequencer raises it in a wake of the nominal column at that corner, so the model counts decisions with the corner's own window, and own rows compare its calibrated sigma with the transistors' at every corner within 1.5 mV. It also prints M and N over its own uncalibrated sigma, which its own rows hold to 1.1 to 1.5 (M) and 0.45 to 0.65 (N) at every corner.

The logic bench (`python3 -m hatch_sense.logic`) runs the sequencer RTL with the kit's cell Verilog against the model in Icarus. Its 42 cases cover the trim code against offsets of both signs below N, between N and M and above M, undecided CAL1 and CAL2, a DONE that falls before the next edge, calibration decisions 200 ps either side of their falling edge and a read whose DONE stays high across the next rising edge at the model's ss_cold timing (t40 0.646 ns, tau 0.12 ns, restore 0.90 ns, SAE 380 ps late), test mode with each forced code and its exit, PD raised in WAIT, CAL1, CAL2 and a read for one cycle and for many, PGOOD and PD released on a clock edge and a few ps either side of it (either outcome accepted, each followed to READY and its code), and reads and writes after READY. It prints every check that did not pass as failures, beside the number of checks made. The reset test runs three sequencers side by side, samples every output 20 times a cycle and counts each unknown: one whose inputs start unknown until PD is driven high 10.7 ns in, then held in reset by test mode; one with PD high and PGOOD low from time zero and the clock running; and one with the same power-down and the clock held low for 40 cycles before it starts.

The flow (`make flow`, or `python3 -m flow.flow`) takes rtl/hs_seq.sv through the stock OpenROAD flow on ihp-sg13g2 with flow/config.mk and flow/constraint.sdc, through routing, fill and GDS in build/flow. It then times the routed block with the same SDC at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and prints the detailed-route and antenna violations and the worst setup and hold slack. The column's ports are timed from the CLK port, since the column has no clock tree of its own, and the controller's ports (CS, WE, READY) from the registers' mean clock arrival. PD, PGOOD and TM reset every flip-flop and latch asynchronously. Each path from them keeps a 1 ns maximum delay and no hold check, and the SDC and the RTL give the reason why a release inside the flip-flops' recovery window is safe. DONE's latest fall is an input delay from CLK's falling edge: the calibration window's end (SAE within 0.5 ns of that edge) plus the restore time measured on the extracted core at ss_cold (0.90 ns), and OpenSTA checks it against the recovery of the decision flag that DONE resets, which loads again at the next rising edge. The flow keeps the cells that the RTL places by hand, and keeps CLK's inverters whole when it builds the clock tree, since a copied inverter raised CLK's fanout over the Liberty limit.

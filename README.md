# hatch-sense

hatch-sense is one read column of a switch chip's packet-buffer SRAM on IHP SG13G2, built from sg13_lv transistors. Sixteen 6T cells share a bit-line pair that feeds a latch-type voltage sense amplifier. The amplifier corrects its own offset at every wake-up by self-adaptive distribution transformation: with its inputs equalized it judges the sign of its offset, applies a large step M through the gate of one trim NMOS (VF or VS), judges again, and then keeps M or revokes it for a smaller step N. The column reads and writes at 200 MHz from 1.08 to 1.32 V over -40 to 85 C, powers down between traffic bursts, and wakes to a calibrated state within 40 ns.

The technique is that of *Offset voltage suppressed sense amplifier with self-adaptive distribution transformation technique* (Peng, Kong, Wu, Lin, Xu, Chen, Zeng), Sections 2 and 3.

## Block diagram

```
             VDD (always on)                               VDDA (array)
              |                                               |
   PD ---> [hs_pswitch] --- VDDP (switched, 6 pF MIM) ----+  [hs_array: 16 x hs_bitcell] <--- WL0..WL15
              | PGOOD                                     |        |  BL / BLB
              v                                           |  [hs_pre]  precharge, equalize (PREB, EQB)
   CLK, CS, WE -------> [hs_seq] -------------------------+  [hs_wdrv] write driver (WEN, DIN)
              | PREB EQB SAE WEN  TRIM0..3  READY                  |
              |                        |                     [hs_sa] latch, transmission gates, trim pair (VF, VS) --> OUT/OUTB
   [hs_ladder] --VR1,VR2--> [hs_trim] --VF,VS-->                   |
   (VDD, PD switches)                                        [hs_olatch] (VDD) --> DOUT, DONE --> hs_seq
```

hs_pre and hs_sa form the sense-amplifier core (hs_core), which is drawn in Magic and simulated from its extracted layout. Every leaf is an xschem schematic in cells/, the levels above are SPICE in spice/, and the sequencer is SystemVerilog in rtl/. doc/design.md describes each block and the wire loads that the schematics carry.

## Results

The table holds every row of the specification, from `signoff run signoff/hatch_sense.toml` in `.ci/run` on a clean clone of commit 9701d61 with an empty HOME on 8 cores (45.4 minutes wall, 345 minutes of CPU). That run did not pass: seed 8 of function_tt gave no value, because ngspice had not finished that column run when the bench's time-out ended it, and one planted-wake test stopped ('timestep too small' at CLK), so the function_tt row below holds the other seven seeds. In every transistor row the sense-amplifier core is simulated from its extracted layout and the other blocks from their schematics with estimated wire loads, which signoff labels "schematic". Rows marked model come from the model's 10,000 calibrations, RTL from the sequencer's RTL in Icarus, and routed layout from the sequencer routed by the stock flow. The RTL and routed-layout rows come instead from `signoff sim signoff/hatch_sense.toml logic` and `signoff sim signoff/hatch_sense.toml flow` on commit 9b514a4, whose RTL also resets the sequencer under a reset held from time zero (the reset test's three cases, 25,200 samples). Yosys synthesises the same sequencer netlist from it as from 9701d61, so the transistor rows simulate the same circuit. A margin is the distance to the nearer bound.

| Row | Unit | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Worst margin | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| offset_cal_sigma | mV | at most 8 | 1.8 | 1.58 | 1.84 | 1.83 | 1.87 | 6.13 | schematic |
| model_cal_sigma | mV | stretch | 2.1 | 2.05 | 2.18 | 2.03 | 2.18 |  | model |
| offset_cal_sigma_tt | mV | at most 6 | 1.8 |  |  |  |  |  | schematic |
| model_cal_sigma_tt | mV | stretch | 2.1 |  |  |  |  |  | model |
| offset_uncal_sigma_tt | mV | stretch | 4.89 |  |  |  |  |  | schematic |
| offset_cal_mean_tt | mV | stretch | -0.105 |  |  |  |  |  | schematic |
| offset_uncal_mean_tt | mV | stretch | -0.533 |  |  |  |  |  | schematic |
| offset_cal_sigma_ss_cold | mV | stretch |  | 1.58 |  |  |  |  | schematic |
| offset_uncal_sigma_ss_cold | mV | stretch |  | 4.8 |  |  |  |  | schematic |
| offset_cal_sigma_ff_hot | mV | stretch |  |  | 1.84 |  |  |  | schematic |
| offset_uncal_sigma_ff_hot | mV | stretch |  |  | 5.03 |  |  |  | schematic |
| offset_cal_sigma_sf_cold | mV | stretch |  |  |  | 1.83 |  |  | schematic |
| offset_uncal_sigma_sf_cold | mV | stretch |  |  |  | 4.77 |  |  | schematic |
| offset_cal_sigma_fs_hot | mV | stretch |  |  |  |  | 1.87 |  | schematic |
| offset_uncal_sigma_fs_hot | mV | stretch |  |  |  |  | 5.1 |  | schematic |
| sae_delay | ns | at most 1.2 | 0.515 | 0.751 | 0.411 | 0.63 | 0.462 | 0.449 | schematic |
| wake | ns | at most 40 | 36 | 39.7 | 33.9 | 36.7 | 35.6 | 0.336 | schematic |
| pd_leakage | nA | at most 25 | 2.39 | 0.754 | 20.6 | 1.61 | 7.06 | 4.36 | schematic |
| active_power | uW | at most 120 | 113 |  |  |  |  | 7.18 | schematic |
| function |  | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| logic_bench |  | at most 0 | 0 |  |  |  |  | 0 | RTL |
| logic_reset |  | at most 0 | 0 |  |  |  |  | 0 | RTL |
| flow_routed |  | at most 0 | 0 |  |  |  |  | 0 | routed layout |
| flow_setup_slack | ns | at least 0 | 0 |  |  |  |  | 0 | routed layout |
| flow_hold_slack | ns | at least 0 | 0.0791 |  |  |  |  | 0.0791 | routed layout |

Calibrated over uncalibrated sigma is 0.367 at tt (at most 0.65) and 0.383 at the worst corner (stretch 0.5). The model's calibrated sigma is 2.10 mV at tt against the transistors' 1.80 mV, 0.304 mV apart (at most 1.5 mV), and 0.20 to 0.47 mV apart over the corners. `signoff run` of signoff/hs_core.toml, the drawn core alone, ends in SIGNOFF PASS: DRC clean, LVS match, 306.74 um2.

Every figure of both configurations, per corner, with the model's beside the transistors', the curves and the run time are in doc/datasheet.md.

## Building and running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, Magic, ngspice with its shared library, yosys with read_slang, Icarus Verilog, the OpenROAD flow scripts (`$FLOW_HOME`) with OpenROAD and KLayout, Python 3 with NumPy, pytest and pytest-xdist, the klayout Python module (`$PYTHON_EXE`), and the sign-off command `signoff`. `signoff` is the project's sign-off tool. It runs every bench at every corner of signoff/hatch_sense.limits.toml on the column, and of signoff/hs_core.limits.toml on the drawn core alone (with DRC, LVS and extraction), and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. doc/plots.py also needs matplotlib.

| Command | What it does |
|---|---|
| `make` | builds everything (netlists the leaves with xschem, draws the core with Magic and measures its latch-up and wide-metal spacing, synthesises the sequencer, compiles the model's calibration bench) and runs the example deck |
| `make test` | runs `signoff run` on signoff/hatch_sense.toml and, beside it at the lowest priority, pytest, then `signoff run` on signoff/hs_core.toml; it fails when any of them does |
| `make example` | runs examples/column_example.sp at tt and checks what it read |
| `make column` | runs the whole-column bench at tt through `signoff sim` |
| `make flow` | routes the sequencer through the stock OpenROAD flow and prints its violations and slack |
| `make picture` | draws doc/hs_core_layout.png from the built GDS |
| `make crossings` | runs sa_delay, steps, leak, wake and the column at the crossing corners, outside CI, into doc/crossings.md |
| `make decks` | types the whole-column decks out again after a change to their generators in hatch_sense/ |
| `signoff sim signoff/hatch_sense.toml BENCH --corner tt` | runs one bench at one corner while you work |
| `python3 doc/plots.py --run build/signoff/hatch_sense` | draws the datasheet's plots from a finished `signoff run` |

The build checks that the committed whole-column decks (benches/column.sp, power.sp and the wake decks) match their generators, so edit the generators rather than the decks.

## Ports and supplies

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | | always-on supply, 1.08 to 1.32 V: power switch, ladder, trim switches, output latch |
| VDDA | supply | | bit-cell supply, equal to VDD |
| VSS | ground | | |
| CLK | input | VDD | 200 MHz clock; an access starts on its rising edge |
| PD | input | VDD | power-down, active high, asynchronous |
| CS | input | VDD | access request, sampled at a rising edge once READY is high |
| WE | input | VDD | write (1) or read (0), sampled with CS |
| DIN | input | VDD | write data |
| TM | input | VDD | test mode: holds the sequencer in reset, releases the bit lines, and gives SAE and the trim code to the four inputs below; tie low in use |
| TSAE | input | VDD | SAE in test mode |
| TEN | input | VDD | trim enable in test mode |
| TSIDE | input | VDD | trim side in test mode (0 lowers VF, 1 lowers VS) |
| TSTEP | input | VDD | trim step in test mode (0 selects VR1 for M, 1 selects VR2 for N) |
| WL0 to WL15 | input | VDDA | word lines from the row decoder |
| DOUT | output | VDD | latest sense decision, held through precharge and power-down: the data of a read, the written bit after a write, and the last calibration decision after a wake, so read data is valid only until the next access or wake |
| READY | output | VDDP | high once both calibration cycles are done after a wake-up, low in power-down |
| VR1, VR2, VF, VS, VDDP | probe | | step references, trim gate voltages and the switched periphery supply; leave them unconnected |

The sequencer, precharge, sense amplifier and write driver run from VDDP, which the power switch takes from VDD. The next stages that the benches load the outputs with are 10 fF on DOUT and 5 fF on READY.

## Read cycle

| Time from the rising CLK edge | Event |
|---|---|
| 0 | the sequencer samples CS and WE and releases the bit lines (PREB and EQB rise) |
| from 0.8 ns | the row decoder pulses one word line (not before: PREB and EQB release the bit lines up to 0.55 ns after the edge); a read needs 60 mV of bit-line differential at SAE, a write a 1.6 ns pulse |
| 2.5 ns (falling edge) | SAE rises and the amplifier resolves; DOUT follows within the SAE-to-DOUT time |
| after DOUT | DONE rises, ends SAE and precharges the bit lines and the latch nodes for the next edge |

```
CLK     __/‾‾‾‾‾‾‾‾‾‾‾\_____________/‾‾‾‾‾
CS, WE  ==X=====valid====X================
PREB    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾
WL      _____/‾‾‾\_____________________________
SAE     _______________/‾‾‾‾\______________
DOUT    ===================X=====new=========
DONE    __________________/‾‾\______________
```

## Wake timing

| Step | Length |
|---|---|
| PD falls: VDDP ramps through the header until PGOOD rises and ends the sequencer's reset | 6.3 ns (ff_hot) to 11.9 ns (ss_cold) |
| RESET, WAIT, CAL1 and CAL2, one wake-clock cycle each | 4 cycles, plus up to one cycle of phase |
| READY rises; the first access may start at the next rising edge | 26.5 ns (ff_hot) to 32.5 ns (ss_cold) after PD falls, at the worst phase |

Hold PD high while VDD and VDDA ramp, and release it only once VDD is within 1.08 to 1.32 V. The column calibrates only when PD falls, so a wake during a supply ramp calibrates at the ramp's supply and keeps that code until the next power-down. PD may rise at any time, also in the middle of a calibration or an access, and the next wake calibrates again. DOUT holds the latest sense decision through precharge and power-down: the data of a read, the written bit after a write, and the last calibration decision after a wake, so read data is valid only until the next access or wake. The wake row also waits for VR1 and VR2 to settle and for the first read to resolve; its figures are in doc/datasheet.md.

## Using the column in a SPICE deck

examples/column_example.sp wakes the column, writes 1 and 0 into two rows and reads both back. `make example` runs it at tt with the kit's models, which it types out into build/example/kit.sp, and checks the two reads. Include the built leaves and the SPICE levels, then instantiate hs_col:

```
.include ../cells/hs_bitcell.spice      $ build/cells: the netlisted leaves and the core
...
.include ../rtl/hs_seq.sp               $ the synthesised sequencer
.include ../../spice/hs_col.sp
Xcol vdd vdda vss clk pd cs we din tm tsae ten tside tstep wl0 wl1 ... wl15 dout ready vr1 vr2 vf vs vddp hs_col
```

Drive every input through a source resistance (the example uses 200 Ohm) with real edges, and use the tolerances in signoff/hatch_sense.toml (`method=gear trtol=3 rshunt=1e13 vntol=1e-5`). build/cells/hs_core.spice is the core's schematic; the benches simulate its extracted layout, which `signoff` extracts.

## Documents

- doc/datasheet.md gives every figure with its limit and margin, the curves, the supplies, the timing and the trim code.
- doc/design.md describes the blocks, the calibration, the wire-load estimates, the model, the logic bench and the flow.
- doc/design_review.rst holds the design review, with the test or run that covers each finding.
- doc/failures.md keeps each design failure met on the way, with its cause and fix.
- doc/crossings.md holds the crossing runs of `make crossings`, failures too.
- signoff/pending lists every figure not yet met and every part not yet built.

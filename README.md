# hatch-sense

hatch-sense is one read column of a switch chip's packet-buffer SRAM on IHP SG13G2, built from sg13_lv transistors. Sixteen 6T cells share a bit-line pair that feeds a latch-type voltage sense amplifier. The amplifier corrects its own offset at every wake-up by self-adaptive distribution transformation: with its inputs equalized it judges the sign of its offset, applies a large step M through the gate of one trim NMOS (VF or VS), judges again, and then keeps M or revokes it for a smaller step N. The column runs from 1.08 to 1.32 V over -40 to 85 C, powers down between traffic bursts, and wakes to a calibrated state in about 30 ns.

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

| Block | Source | What it is |
|---|---|---|
| hs_bitcell | cells/hs_bitcell.cir | 6T cell, access 0.2/0.13 um, pull-down 0.4/0.13 um, pull-up 0.15/0.13 um |
| hs_array | spice/hs_array.sp | 16 cells, bit-line wire and the word-line load of the 15 other columns of a bank (estimates) |
| hs_pre | cells/hs_pre.sch (drawn) | PMOS precharge (4 um) and equalizer (2 um) |
| hs_wdrv | cells/hs_wdrv.cir | NMOS write pull-downs under one WEN device |
| hs_sa | cells/hs_sa.sch (drawn) | voltage latch with PMOS pass gates, transmission gates between latch and pull-down nodes, trim NMOS on VF and VS |
| hs_core | spice/hs_core.sp, layout/hs_core.tcl | hs_pre and hs_sa, drawn in Magic: both pairs in common centroid with dummies, 306.7 um2 |
| hs_trim | cells/hs_trim.sch (drawn) | equal PMOS switches that give VF and VS one of VDD, VR1 or VR2, each through 3.1 kOhm, with 80 fF of MIM on VF and VS and VDD-domain drive |
| hs_ladder | cells/hs_ladder.cir | 96.5 kOhm rppd ladder with power-down switches |
| hs_olatch | cells/hs_olatch.cir | static output latch with differential detection, DONE, and PGOOD isolation |
| hs_pswitch | cells/hs_pswitch.cir | 18/0.3 um PMOS header, VDDP clamp, Schmitt PGOOD detector, 6 pF MIM decap |
| hs_seq | rtl/hs_seq.sv | wake, calibration and cycle timing, synthesised to sg13g2 cells |
| hs_analog, hs_col | spice/ | the analog blocks together, and the whole column |

hs_pre, hs_sa and hs_trim are drawn xschem schematics, each the one source of its block, with the reason for each size beside its device. The other leaves are still written as SPICE subcircuits (cells/*.cir), and `tools/typesch.py` types each of those out as the xschem schematic and symbol beside it. The build netlists every schematic with xschem, and the core's layout with Magic (`make layout`, GDS under build/layout). The sequencer is synthesised by yosys onto the kit's standard cells and written as SPICE, so every bench that runs it simulates transistors.

## Operation

A read takes one 5 ns cycle at 200 MHz. The rising CLK edge releases the bit lines (PREB and EQB high) and the word line is pulsed. SAE rises on the falling edge, the amplifier resolves, and the output latch takes DOUT and raises DONE. DONE ends SAE and starts the precharge of the bit lines and of the amplifier's latch nodes, which settle before the next rising edge. A write uses the same phases with WEN high.

PD high clamps VDDP to VSS, forces PGOOD low, clears the trim code and turns off the ladder, while DOUT holds its value. When PD falls, VDDP ramps through the header, PGOOD rises and the sequencer runs one WAIT cycle, then CAL1 and CAL2 with the bit lines equalized, and raises READY. The first access starts at the rising edge after READY.

| Trim output | Meaning |
|---|---|
| TRIM0 | VF at VR1 (step M on the OUT side) |
| TRIM1 | VF at VR2 (step N on the OUT side) |
| TRIM2 | VS at VR1 (step M on the OUTB side) |
| TRIM3 | VS at VR2 (step N on the OUTB side) |
| none | VF = VS = VDD, uncalibrated |

## Results

Every figure below comes from a schematic run (no block is drawn yet) with junction areas on every MOS and estimated wire loads, in `signoff run signoff/hatch_sense.toml` on a clean clone of this revision (the CI run, 8 cores). Offsets are input-referred: BL minus BLB must exceed the offset to read 1, and 40 fixed seeds are drawn at each corner.

The calibration works as the technique intends at every corner: over the same 40 seeds the calibrated sigma is 0.40 to 0.46 of the uncalibrated one, against 0.423 for the ideal two-step transformation of a normal density.

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Calibrated offset sigma, 40 seeds (mV) | at most 8 | 2.26 | 2.35 | 2.37 | 2.27 | 2.28 |
| Uncalibrated offset sigma, same seeds (mV) | | 5.41 | 5.13 | 5.66 | 5.21 | 5.67 |
| Calibrated over uncalibrated sigma | at most 0.65 at tt | 0.42 | 0.46 | 0.42 | 0.44 | 0.40 |
| Calibrated and uncalibrated offset mean (mV) | | 0.94, 0.84 | 0.68, 0.84 | 0.80, 0.77 | 1.00, 0.82 | 0.59, 0.84 |
| Seeds whose CAL1 sign matches the bisected offset | at least 0.9 at tt | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| Steps M and N, nominal core (mV) | | 7.13, 3.22 | 6.93, 3.22 | 6.93, 3.12 | 7.13, 3.32 | 6.64, 3.03 |
| Trim slope k (mV/V) | | 204 | 221 | 182 | 228 | 173 |
| SAE to DOUT, 40 mV, worse polarity (ns) | at most 1.2 | 0.423 | 0.605 | 0.345 | 0.508 | 0.386 |
| PD release to READY and a correct first read (ns) | at most 40 | 28.06 | 33.24 | 27.97 | 28.13 | 28.02 |
| PD release to READY alone (ns) | | 20.86 | 26.18 | 20.69 | 21.00 | 20.79 |
| Trim code left by the mismatch-free wake-up | | TRIM3 | none (CAL1 undecided) | TRIM3 | TRIM3 | TRIM1 |
| Power-down current of VDD (nA) | at most 25 | 0.65 | 0.089 | 19.2 | 0.22 | 5.1 |
| VDDP at the end of power-down (mV) | at most 20 | -0.05 | -0.11 | -0.03 | -0.08 | -0.04 |
| Column bit errors, checkerboard and inverse | 0 | 0 | 0 | 0 | 0 | 0 |
| Bit-line differential at SAE, lowest and highest (mV) | 60 applied | 59.5, 61.5 | 57.8, 61.6 | 76.9, 81.3 | 59.3, 60.6 | 72.0, 76.1 |
| Lowest VDDP while reading (V) | | 1.122 | 1.021 | 1.216 | 1.017 | 1.225 |

At tt the column also runs over 8 mismatch seeds with no bit error (row function_tt), with 56.8 to 67.8 mV at SAE. A 10 ns power-down pulse during CAL2 is followed by READY and a correct first read 27.06 ns after the last PD fall, and a power-down during a read by 28.06 ns (own rows at tt). Active power while reading alternating data at 200 MHz is 101.9 uW at tt (limit 120 uW), of which the sequencer draws 49.9 uW.

The bench sets each read's word line from a first pass so that the target differential stands at SAE. At ff_hot and fs_hot it overshoots to 72 to 81 mV, because the change of the differential between the end of the pulse and SAE does not scale with the differential there as the bench assumes. At those two corners the function rows therefore read with more than the 60 mV that the specification names.

Not yet measured: every extracted figure (no block is drawn), the model's rows and its agreement with the transistors, and the sequencer's logic bench, reset test and flow. They stand in `signoff/pending`.

### Run time

Times are from `.ci/run` on clean clones with an empty HOME on 8 cores: of commit 771b149 (pytest, `signoff run`, the whole) and of cef5591 (the CPU total); the two gave the same signoff table to the last digit. The times of one offset sample and one column run are spans between the start and end files of each run's folder in the 771b149 run, each one ngspice thread while the other runs shared the cores.

| What | Time |
|---|---|
| One offset sample (bisection, two decisions, held-code bisection), 200 samples | 10 to 21 s, median 13 s |
| One column run (two passes of 381 ns), 13 runs | 6.5 to 10.2 min; 6.6 at tt, 6.5 at ss_cold |
| pytest, 41 cases on 8 workers (the same cases in series took 4.9 min in the work tree) | 1.8 min |
| `signoff run signoff/hatch_sense.toml` on 8 cores | 23.2 min |
| `.ci/run` on a clean clone, 8 cores, package installs included | 25.2 min |

The column runs, two passes each, dominate `signoff run`: it used 171 minutes of CPU in all.


## Building and testing

The build needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, ngspice with its shared library, yosys with read_slang, Python 3 with NumPy, pytest and pytest-xdist, the klayout Python module (`$PYTHON_EXE`), and the sign-off command `signoff`. `signoff` is the project's sign-off tool: it runs every bench at every corner of `signoff/hatch_sense.limits.toml` on the column and of `signoff/hs_core.limits.toml` on the drawn core alone (with DRC, LVS and extraction), and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaves with xschem, draws the core with Magic and measures its latch-up and wide-metal spacing, synthesises the sequencer, and runs the column bench at tt |
| `make test` | runs pytest, then `signoff run` on signoff/hatch_sense.toml and signoff/hs_core.toml, whole |
| `make picture` | draws doc/hs_core_layout.png from the built GDS |
| `make crossings` | runs sa_delay, steps, leak, wake and the column at the crossing corners, outside CI, into doc/crossings.md |
| `make schematics` | types the xschem views out again after a change to a cells/*.cir source |
| `make decks` | types the whole-column decks out again after a change to their generators |
| `signoff sim signoff/hatch_sense.toml BENCH --corner tt` | runs one bench at one corner while you work |

The whole-column decks (benches/column.sp, power.sp and the wake decks) are typed out from hatch_sense/ by `make decks`, and the build checks that the committed decks match their generators, so edit the generators rather than the decks.

## Documents

- doc/design_review.rst holds the review of the plan, with the test or run that covers each finding.
- doc/failures.md keeps each design failure met on the way, with its cause and fix.
- doc/crossings.md holds the crossing runs of `make crossings`, failures too.
- doc/datasheet.md gives the pins, timing and characteristics, with the offset and read plots made by `doc/plots.py`.
- signoff/pending lists every figure not yet met and every part not yet built.

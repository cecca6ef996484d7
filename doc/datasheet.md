# hatch-sense datasheet

hatch-sense is one read column of an SRAM on IHP SG13G2: sixteen 6T cells, a latch-type voltage sense amplifier that calibrates its own offset at every wake-up, a static output latch, a power switch for the periphery, and the sequencer that runs it. It reads and writes at 200 MHz from 1.08 to 1.32 V over -40 to 85 C.

The sense-amplifier core (hs_core: the amplifier with its precharge, equalize and trim devices) is drawn, and every bench simulates its extracted layout (capacitance only). The other blocks are simulated from their schematics, with junction areas on every MOS and the estimated wire loads of doc/design.md. signoff labels such a run "schematic" because not every block is drawn. Offsets are input-referred: BL minus BLB must exceed the offset to read 1.

Unless a section names another run, every figure here comes from CI's run of 9701d61 (`.ci/run` on a clean clone with an empty HOME, 8 cores), which failed on one column run and one test, as the runs table at the end says. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C), sf_cold (sf, 1.08 V, -40 C) and fs_hot (fs, 1.32 V, 85 C), with typical passives.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | | always-on supply, 1.08 to 1.32 V: power switch, ladder, trim switches and output latch |
| VDDA | supply | | bit-cell array supply, equal to VDD |
| VSS | ground | | |
| CLK | input | VDD | 200 MHz clock; an access starts on its rising edge |
| PD | input | VDD | power-down, active high, asynchronous |
| CS | input | VDD | access request, sampled at the rising edge once READY is high |
| WE | input | VDD | write (high) or read (low), sampled with CS |
| DIN | input | VDD | write data, sampled with CS |
| TM | input | VDD | test mode: holds the sequencer in reset, releases the bit lines, and gives SAE and the trim code to the four inputs below; tie low in use |
| TSAE | input | VDD | SAE in test mode |
| TEN | input | VDD | trim enable in test mode |
| TSIDE | input | VDD | trim side in test mode (0 lowers VF, 1 lowers VS) |
| TSTEP | input | VDD | trim step in test mode (0 selects VR1 for M, 1 selects VR2 for N) |
| WL0 to WL15 | input | VDDA | word lines from the row decoder |
| DOUT | output | VDD | latest sense decision, held through precharge and power-down: the data of a read, the written bit after a write, and the last calibration decision after a wake, so read data is valid only until the next access or wake |
| READY | output | VDDP | high once both calibration cycles are done after a wake-up, low in power-down |
| VR1, VR2 | probe | VDD | step references of the ladder; leave unconnected |
| VF, VS | probe | VDD | trim gate voltages; leave unconnected |
| VDDP | probe | | switched periphery supply of the sequencer, precharge, amplifier and write driver; leave unconnected |

The benches load DOUT with 10 fF (the bank's data-out register) and READY with 5 fF (the bank controller), and drive every input through 200 Ohm (word lines 100 Ohm) with 50 ps edges.

## Supplies and currents

| Quantity | Condition | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|---|
| VDD, VDDA | | 1.2 V | 1.08 V | 1.32 V | 1.08 V | 1.32 V | 1.08 to 1.32 V |
| Active power of VDD and VDDA | reading alternating data at 200 MHz | 112.8 uW (94 uA) | | | | | at most 120 uW at tt |
| of which the sequencer | same | 52.4 uW | | | | | |
| Power-down current of VDD | VDDP clamped, bit cells excluded | 2.39 nA | 0.754 nA | 20.6 nA | 1.61 nA | 7.06 nA | at most 25 nA |
| VDDP in power-down | same | -0.19 mV | -0.22 mV | -0.19 mV | -0.21 mV | -0.20 mV | at most 20 mV |
| Wake charge from VDD | PD falling to READY, worst release phase | 10.3 pC | 9.8 pC | 10.8 pC | 9.2 pC | 11.4 pC | |

Active power comes from the power bench at tt only, as the specification sets it there. The wake charge is the integral of the VDD current from PD falling to READY in the wake bench's placed release, computed by doc/plots.py from the bench's waveform. Most of it charges the 6 pF of decap on VDDP (7.2 pC at 1.2 V). The sf_cold wake charge comes from the CI run's table, whose sf_cold release was placed 17 ps before the gated clock's edge, so that wake is one cycle shorter than the worst phase.

## Read cycle

A read or write takes one clock cycle.

| Time from the rising CLK edge | Event |
|---|---|
| 0 | the sequencer samples CS, WE and DIN, and releases the bit lines (PREB and EQB rise) |
| from 0.8 ns | the row decoder pulses one word line (not before: PREB and EQB release the bit lines up to 0.55 ns after the edge): 1.6 ns for a write; for a read, long enough for 60 mV of bit-line differential at SAE |
| 2.5 ns (falling edge) | SAE rises, the amplifier resolves, and DOUT follows within the SAE-to-DOUT time below |
| after DOUT | DONE rises, ends SAE and precharges the bit lines and the latch nodes before the next rising edge |

```
CLK     __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾
CS, WE  ==X=====valid=====X=====================
PREB    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾
WL      _____/‾‾‾‾\______________________________
SAE     ________________/‾‾‾‾‾\__________________
DOUT    =====================X======new==========
DONE    ______________________/‾‾\_______________
```

![Reads of alternating data at tt](column_tt.png)

SAE to DOUT with a 40 mV input, the worse polarity, is 0.515 ns at tt, 0.751 ns at ss_cold, 0.411 ns at ff_hot, 0.630 ns at sf_cold and 0.462 ns at fs_hot, against at most 1.2 ns. The curve below comes from the stretch row sae_delay_curve of the same run, the sa_delay bench at 5 to 100 mV: from 0.467 to 0.636 ns at tt and from 0.669 to 1.006 ns at ss_cold. The bench drives the bit lines through 2 kOhm with 12 fF, SAE, PREB and EQB from kit buffers on VDDP with the 5.4 fF route estimates, and loads DOUT with 10 fF and DONE with 10 fF.

![SAE to DOUT against the input](sae_delay.png)

## Wake timing

| Phase | Ends when |
|---|---|
| power-up | PD falls, VDDP ramps through the header, and PGOOD rises and releases the sequencer's reset (the reset ends 6.3 ns after PD at ff_hot and 11.9 ns at ss_cold) |
| RESET, WAIT, CAL1, CAL2 | four edges of the wake clock; a reset that ends just after an edge waits for the next one |
| READY | READY rises after CAL2; the first access may be requested for the next rising edge |

| Corner | PD to reset's end | PD to READY | PD to READY, settled references and a correct first read (row wake, at most 40 ns) | First read at SAE |
|---|---|---|---|---|
| tt | 8.54 ns | 28.80 ns | 36.05 ns | 60.0 mV |
| ss_cold | 12.16 ns | 32.58 ns | 39.66 ns | 60.5 mV |
| ff_hot | 6.45 ns | 26.55 ns | 33.88 ns | 58.7 mV |
| sf_cold | 9.15 ns | 29.54 ns | 36.74 ns | 61.2 mV |
| fs_hot | 8.16 ns | 28.36 ns | 35.63 ns | 57.9 mV |

Each wake bench powers the column down three times and takes the worst of three releases. The last release is placed from delays that a probe run measures, so that the sequencer's resets end just after an edge of the gated clock (200 ps after it is aimed at), which starts the sequence a cycle late.

![Wake at the worst release phase, ss_cold](wake_ss_cold.png)

Hold PD high while VDD and VDDA ramp, and release it only once VDD is within 1.08 to 1.32 V. The column calibrates only when PD falls, so a wake during a supply ramp calibrates at the ramp's supply and keeps that code until the next power-down. PD may rise at any time, also during a calibration or an access, and the next wake calibrates again. The benches wake_pd_cal2 and wake_pd_read do that in CAL2 and in a read at tt.

## Trim code

| Sequencer output | Meaning |
|---|---|
| TRIM0 | VF at VR1 (step M on the OUT side) |
| TRIM1 | VF at VR2 (step N on the OUT side) |
| TRIM2 | VS at VR1 (step M on the OUTB side) |
| TRIM3 | VS at VR2 (step N on the OUTB side) |
| none | VF = VS = VDD, uncalibrated |

CAL1 decides the side, and CAL2 keeps M or changes it for N on the same side. Exactly one bit is set when CAL1 decides, and none when it leaves no decision. An undecided CAL2 keeps M. Both decisions are taken in the high phase of their cycle with the bit lines equalized: SAE rises one gate after CLK and ends by the falling edge. A CAL1 decision counts when DONE rises before its falling edge, where the code is enabled, and a CAL2 decision when DONE rises before the edge that ends CAL2, where step N is taken. DONE then falls at most the restore time after the falling edge (0.90 ns at ss_cold), well before the next edge, so CAL2 always senses.

## Offset

Offsets are bisected on the offset bench to 0.2 mV for 40 fixed seeds at every corner, before and after the calibration, with the extracted core and the column's trim path, ladder, output latch and power switch. The code comes from the synthesised sequencer, which wakes the same core from PD at 200 MHz in the same ngspice session and takes both decisions with its own timing at the corner.

| Corner | Uncalibrated sigma | Calibrated sigma (limit 8 mV) | Ratio | Model, calibrated sigma | Step M (VF, VS) | Step N (VF, VS) | Trim slope |
|---|---|---|---|---|---|---|---|
| tt | 4.89 mV | 1.80 mV | 0.367 | 2.10 mV | 6.94, 6.99 mV | 2.9, 3.0 mV | 178 mV/V |
| ss_cold | 4.80 mV | 1.58 mV | 0.330 | 2.05 mV | 6.00, 6.00 mV | 2.6, 2.6 mV | 171 mV/V |
| ff_hot | 5.03 mV | 1.84 mV | 0.367 | 2.18 mV | 7.49, 7.41 mV | 3.2, 3.1 mV | 176 mV/V |
| sf_cold | 4.77 mV | 1.83 mV | 0.383 | 2.03 mV | 6.20, 6.20 mV | 2.7, 2.7 mV | 177 mV/V |
| fs_hot | 5.10 mV | 1.87 mV | 0.366 | 2.18 mV | 7.19, 7.11 mV | 3.1, 3.0 mV | 168 mV/V |

At tt the means are -0.53 mV before and -0.11 mV after calibration. Calibrated over uncalibrated sigma is 0.367 at tt (at most 0.65) and 0.383 at the worst corner (stretch 0.5). The model's calibrated sigma (10,000 calibrations, parameters from the same run's transistors, SAE as late after CLK as the sequencer raises it at that corner) is 2.10 mV at tt, 0.304 mV from the transistors' (at most 1.5 mV), and 0.20 to 0.47 mV from them over the corners (own goals, at most 1.5 mV). Step M lies within 1.1 to 1.5 and step N within 0.45 to 0.65 of each corner's uncalibrated sigma (goals in the table of every figure below).

![Offset at tt](offset_tt.png)

![Offset at the worst corner](offset_worst.png)

![Offset sigma at every corner](sigma_corners.png)

The planted-offset test (tests/test_planted_offset.py, same CI run) scales one pair device's width, wakes the whole column with the synthesised sequencer, and searches the residual offset with the code it left:

| Planted device | Before | After, in the column | Offset bench, calibrated | Code |
|---|---|---|---|---|
| XMN1 x1.02 (below N) | +1.90 mV | -1.75 +- 0.18 mV | -1.30 mV | TRIM1 |
| XMN1 x1.055 (between N and M) | +5.10 mV | +2.13 +- 0.21 mV | +1.90 mV | TRIM1 |
| XMN1 x1.13 (above M) | +11.43 mV | +4.52 +- 0.38 mV | +3.70 mV | TRIM0 |
| XMN2 x1.02 (below N) | -1.90 mV | +1.57 +- 0.18 mV | +1.30 mV | TRIM3 |
| XMN2 x1.055 (between N and M) | -5.10 mV | -2.42 +- 0.42 mV | -1.90 mV | TRIM3 |
| XMN2 x1.13 (above M) | -11.43 mV | -4.00 +- 0.22 mV | -3.70 mV | TRIM2 |

The planted-wake test (tests/test_planted_wake.py, same CI run) plants offsets of both signs at ss_cold, wakes the whole column once with the synthesised sequencer, and reads each calibration cycle's SAE and DONE. Every wake took both decisions, well inside the high phase that ends 2.5 ns after the edge, and left N:

| Planted device | Uncalibrated | CAL1 SAE, DONE after its edge | CAL2 SAE, DONE after its edge | Code left |
|---|---|---|---|---|
| XMN1 x1.003 | +0.10 mV | 0.15, 1.48 ns | 0.15, 1.13 ns | TRIM1 |
| XMN1 x1.008 | +0.50 mV | 0.15, 1.37 ns | 0.15, 1.14 ns | TRIM1 |
| XMN1 x1.015 | +0.90 mV | 0.15, 1.30 ns | 0.15, 1.15 ns | TRIM1 |
| XMN1 x1.025 | +1.30 mV | 0.15, 1.24 ns | 0.15, 1.17 ns | TRIM1 |
| XMN1 x1.05 | +2.70 mV | 0.15, 1.16 ns | 0.15, 1.22 ns | TRIM1 |
| XMN2 x1.005 | -0.30 mV | 0.15, 1.43 ns | 0.15, 1.12 ns | TRIM3 |
| XMN2 x1.008 | -0.50 mV | 0.15, 1.38 ns | 0.15, 1.13 ns | TRIM3 |
| XMN2 x1.014 | -0.70 mV | 0.15, 1.32 ns | 0.15, 1.13 ns | TRIM3 |
| XMN2 x1.05 | -2.70 mV | 0.15, 1.18 ns | 0.15, 1.21 ns | TRIM3 |

## Every figure

The column's configuration (signoff/hatch_sense.toml), typed out by `python3 tools/results.py signoff/hatch_sense.toml build/signoff/hatch_sense/spec/values.csv` from the run's values, with each model row under the transistor row that it is compared with. The wake row is typed in: its sf_cold figure comes from the single run named above. The logic and flow rows are typed in from `signoff sim signoff/hatch_sense.toml logic` and `signoff sim signoff/hatch_sense.toml flow` on commit 9b514a4, whose RTL also resets the sequencer under a reset held from time zero: the reset test counts no unknown output in 25,200 samples of its three cases, and the logic bench no failure in 4,501 checks. Rows with no limit of the specification (vddp_droop, read and wake-read differentials, cal1_agrees_tt, pd_vddp_clamped, the steps, the model's rows and sae_delay_curve) are the project's own.

| Row | Unit | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Worst margin | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| offset_cal_sigma | mV | at most 8 | 1.8 | 1.58 | 1.84 | 1.83 | 1.87 | 6.13 | schematic |
| model_cal_sigma | mV | stretch | 2.1 | 2.05 | 2.18 | 2.03 | 2.18 |  | model |
| offset_cal_sigma_tt | mV | at most 6 | 1.8 |  |  |  |  |  | schematic |
| model_cal_sigma_tt | mV | stretch | 2.1 |  |  |  |  |  | model |
| offset_uncal_sigma_tt | mV | stretch | 4.89 |  |  |  |  |  | schematic |
| model_uncal_sigma | mV | stretch | 4.89 | 4.8 | 5.03 | 4.77 | 5.1 |  | schematic |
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
| cal1_agrees_tt |  | at least 0.9 | 0.975 |  |  |  |  | 0.075 | schematic |
| sae_delay_curve | ns | stretch | 0.467 to 0.636 | 0.669 to 1.01 | 0.374 to 0.501 | 0.571 to 0.797 | 0.419 to 0.569 |  | schematic |
| pd_vddp_clamped | mV | at most 20 | -0.189 | -0.222 | -0.192 | -0.206 | -0.205 | 20.2 | schematic |
| step_m | mV | 5.91 to 7.7 | 6.94 | 6 | 7.49 | 6.2 | 7.19 | 0.212 | schematic |
| step_n | mV | 2.42 to 3.33 | 2.9 | 2.6 | 3.2 | 2.7 | 3.1 | 0.13 | schematic |
| step_m_vs | mV | 5.91 to 7.7 | 6.99 | 6 | 7.41 | 6.2 | 7.11 | 0.288 | schematic |
| step_n_vs | mV | 2.42 to 3.33 | 3 | 2.6 | 3.1 | 2.7 | 3 | 0.23 | schematic |
| step_m_tt | mV | stretch | 6.94 |  |  |  |  |  | schematic |
| step_m_ss_cold | mV | stretch |  | 6 |  |  |  |  | schematic |
| step_m_ff_hot | mV | stretch |  |  | 7.49 |  |  |  | schematic |
| step_m_sf_cold | mV | stretch |  |  |  | 6.2 |  |  | schematic |
| step_m_fs_hot | mV | stretch |  |  |  |  | 7.19 |  | schematic |
| step_n_tt | mV | stretch | 2.9 |  |  |  |  |  | schematic |
| step_n_ss_cold | mV | stretch |  | 2.6 |  |  |  |  | schematic |
| step_n_ff_hot | mV | stretch |  |  | 3.2 |  |  |  | schematic |
| step_n_sf_cold | mV | stretch |  |  |  | 2.7 |  |  | schematic |
| step_n_fs_hot | mV | stretch |  |  |  |  | 3.1 |  | schematic |
| step_m_vs_tt | mV | stretch | 6.99 |  |  |  |  |  | schematic |
| step_m_vs_ss_cold | mV | stretch |  | 6 |  |  |  |  | schematic |
| step_m_vs_ff_hot | mV | stretch |  |  | 7.41 |  |  |  | schematic |
| step_m_vs_sf_cold | mV | stretch |  |  |  | 6.2 |  |  | schematic |
| step_m_vs_fs_hot | mV | stretch |  |  |  |  | 7.11 |  | schematic |
| step_n_vs_tt | mV | stretch | 3 |  |  |  |  |  | schematic |
| step_n_vs_ss_cold | mV | stretch |  | 2.6 |  |  |  |  | schematic |
| step_n_vs_ff_hot | mV | stretch |  |  | 3.1 |  |  |  | schematic |
| step_n_vs_sf_cold | mV | stretch |  |  |  | 2.7 |  |  | schematic |
| step_n_vs_fs_hot | mV | stretch |  |  |  |  | 3 |  | schematic |
| trim_slope | mV/V | stretch | 178 | 171 | 176 | 177 | 168 |  | schematic |
| wake_pd_in_cal2 | ns | at most 40 | 32.1 |  |  |  |  | 7.92 | schematic |
| wake_pd_in_read | ns | at most 40 | 33.1 |  |  |  |  | 6.92 | schematic |
| vddp_droop | mV | at most 50 | 35.9 | 28.8 | 42.6 | 29.4 | 42.5 | 7.43 | schematic |
| read_differential_min | mV | at least 57 | 59.3 | 59 | 59.3 | 58.6 | 58.8 | 1.64 | schematic |
| read_differential_max | mV | at most 63 | 60.9 | 59.6 | 60.8 | 60.4 | 61 | 1.96 | schematic |
| wake_read_differential_min | mV | at least 57 | 60 | 60.5 | 58.7 | 61.2 | 57.9 | 0.88 | schematic |
| wake_read_differential_max | mV | at most 63 | 60.1 | 60.6 | 59 | 61.9 | 58.7 | 1.13 | schematic |
| model_failures |  | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | model |
| model_trim_slope | mV/V | stretch | 178 | 171 | 176 | 177 | 168 |  | schematic |
| model_decision_delay | ns | stretch | 0.441 | 0.646 | 0.352 | 0.528 | 0.403 |  | schematic |
| model_m_sigma |  | 1.1 to 1.5 | 1.42 | 1.25 | 1.49 | 1.3 | 1.41 | 0.0121 | schematic |
| model_n_sigma |  | 0.45 to 0.65 | 0.593 | 0.542 | 0.636 | 0.566 | 0.608 | 0.0141 | schematic |
| model_m_vs_sigma |  | 1.1 to 1.5 | 1.43 | 1.25 | 1.47 | 1.3 | 1.4 | 0.027 | schematic |
| model_n_vs_sigma |  | 0.45 to 0.65 | 0.613 | 0.542 | 0.616 | 0.566 | 0.589 | 0.034 | schematic |
| model_cal_sigma_ss_cold | mV | stretch |  | 2.05 |  |  |  |  | model |
| model_cal_sigma_ff_hot | mV | stretch |  |  | 2.18 |  |  |  | model |
| model_cal_sigma_sf_cold | mV | stretch |  |  |  | 2.03 |  |  | model |
| model_cal_sigma_fs_hot | mV | stretch |  |  |  |  | 2.18 |  | model |

The goals of the same run, from its report.json (`python3 tools/results.py signoff/hatch_sense.toml VALUES --goals REPORT`). signoff bounds no stretch goal, so offset_ratio_worst is printed with no bound; its stretch is 0.5.

| Goal | Limit | Value | Margin |
|---|---|---|---|
| offset_ratio_tt | at most 0.65 | 0.367 | 0.283 |
| offset_ratio_worst | none | 0.383 |  |
| model_agreement_tt_mv | at most 1.5 | 0.304 | 1.2 |
| step_m_sigma_tt | 1.1 to 1.5 | 1.42 | 0.0821 |
| step_m_sigma_ss_cold | 1.1 to 1.5 | 1.25 | 0.249 |
| step_m_sigma_ff_hot | 1.1 to 1.5 | 1.49 | 0.012 |
| step_m_sigma_sf_cold | 1.1 to 1.5 | 1.3 | 0.201 |
| step_m_sigma_fs_hot | 1.1 to 1.5 | 1.41 | 0.0896 |
| step_n_sigma_tt | 0.45 to 0.65 | 0.593 | 0.0573 |
| step_n_sigma_ss_cold | 0.45 to 0.65 | 0.542 | 0.108 |
| step_n_sigma_ff_hot | 0.45 to 0.65 | 0.636 | 0.0141 |
| step_n_sigma_sf_cold | 0.45 to 0.65 | 0.566 | 0.0842 |
| step_n_sigma_fs_hot | 0.45 to 0.65 | 0.608 | 0.0417 |
| step_m_vs_sigma_tt | 1.1 to 1.5 | 1.43 | 0.0719 |
| step_m_vs_sigma_ss_cold | 1.1 to 1.5 | 1.25 | 0.249 |
| step_m_vs_sigma_ff_hot | 1.1 to 1.5 | 1.47 | 0.0271 |
| step_m_vs_sigma_sf_cold | 1.1 to 1.5 | 1.3 | 0.201 |
| step_m_vs_sigma_fs_hot | 1.1 to 1.5 | 1.4 | 0.104 |
| step_n_vs_sigma_tt | 0.45 to 0.65 | 0.613 | 0.0368 |
| step_n_vs_sigma_ss_cold | 0.45 to 0.65 | 0.542 | 0.108 |
| step_n_vs_sigma_ff_hot | 0.45 to 0.65 | 0.616 | 0.034 |
| step_n_vs_sigma_sf_cold | 0.45 to 0.65 | 0.566 | 0.0842 |
| step_n_vs_sigma_fs_hot | 0.45 to 0.65 | 0.589 | 0.0613 |
| model_agreement_ss_cold_mv | at most 1.5 | 0.466 | 1.03 |
| model_agreement_ff_hot_mv | at most 1.5 | 0.333 | 1.17 |
| model_agreement_sf_cold_mv | at most 1.5 | 0.201 | 1.3 |
| model_agreement_fs_hot_mv | at most 1.5 | 0.31 | 1.19 |

The drawn core alone (signoff/hs_core.toml, same CI run) ends in SIGNOFF PASS: DRC clean, LVS match, extraction done, 306.74 um2, 36.76 fF of extracted wiring capacitance, and the planted layout fault (pair_gate_swap) refused by LVS.

| Row | Unit | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Worst margin | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| core_sae_delay | ns | at most 1.2 | 0.515 | 0.753 | 0.411 | 0.631 | 0.462 | 0.447 | extracted core |

## Crossings

`make crossings` (tools/crossings.py) runs each bench at the twenty crossings of process (ss, ff, sf, fs), supply (1.08 and 1.32 V), temperature (-40 and 85 C) and passives beyond the five signed-off corners, one bench at one corner each, outside CI. doc/crossings.md keeps every line, failures too. The runs there were made on earlier revisions of the column, which the table names: before the route estimates, the word line at 0.8 ns, the shorter XR1 and PD between clock edges, and the wake runs before the placed worst-phase release. They were not run again for this revision, because the wake and column benches at twenty crossings take several hours of the machine. Read them as the behaviour of a close relative of this column.

| Bench | Revision | Crossings run | Worst figure | Where |
|---|---|---|---|---|
| sa_delay | bcf565e | 20 of 20 | 0.692 ns SAE to DOUT (limit 1.2 ns) | ss_low_hot_bcs |
| steps | bcf565e, e7fb32f | 20 of 20 | M 6.06 to 7.79 mV, N 2.64 to 3.40 mV | sf_high_hot, above the steps rows' window |
| leak | bcf565e | 20 of 20 | 20.8 nA (limit 25 nA) | ff_high_hot_wcs |
| wake | 8fb9189 | 15 of 20 | 38.3 ns (limit 40 ns), first read 58.4 to 61.4 mV | ss_low_hot_wcs |
| column | 568bb2f | 19 of 20 | 0 bit errors, 58.1 to 61.3 mV at SAE, 41.3 mV of VDDP droop | |
| offset, 40 seeds | e7fb32f | sf_high_hot only | calibrated 2.67 mV, uncalibrated 5.30 mV (ratio 0.504) | |

At five crossings (ff_high_cold and ff_low_hot with either passives, and sf_high_cold) ngspice found no operating point for the wake deck, and at one (ff_high_cold_wcs) for the column deck, so the wake and the column were not measured there. At sf_high_hot the steps lie above the window of the steps rows, which is set from the five signed-off corners. Against that crossing's own uncalibrated sigma of 5.30 mV they are 1.47 sigma (M) and 0.64 sigma (N), within the rule of 1.1 to 1.5 and 0.45 to 0.65 sigma, and calibration gives 0.504 of the uncalibrated sigma, above the stretch 0.5. All three stand in signoff/pending.

## Layout

![The drawn core](hs_core_layout.png)

The core is 15.2 by 20.15 um (306.74 um2): the offset-setting pair and the latch PMOS pair in common centroid with dummies, the trim pair beside them, and the precharge and equalize devices symmetric about the centre line. DRC is clean, LVS matches, and the extracted core carries 36.76 fF of wiring capacitance. The picture is drawn by `make picture` from the built GDS.

## Runs

| Run | What it gave |
|---|---|
| `.ci/run` on a clean clone of 9701d61, empty HOME, 8 cores | every figure above except the crossings and the layout; 45.4 min wall and 345 min of CPU (user and system). `signoff run signoff/hatch_sense.toml` ended in SIGNOFF FAIL, because seed 8 of function_tt gave no value (ngspice had not finished that column run when the bench's time-out ended it); every other row and goal was met and the three planted faults were caught. pytest ran 160 tests: 158 passed, 1 listed miss (how close the slow reads land), and test_planted_wake[XMN2-1.025] failed when ngspice stopped at 5.73 ns ('timestep too small' at CLK). CI failed. |
| `signoff sim signoff/hatch_sense.toml logic` and `... flow` on 9b514a4 | the rows logic_bench, logic_reset, flow_routed, flow_setup_slack and flow_hold_slack, on the RTL whose resets are always_comb; yosys synthesises the same sequencer netlist from it as from 9701d61, which the transistor rows simulate |
| `python3 doc/plots.py --run` on the CI run's folder | the offset, sigma, delay, wake and read plots, and the wake charge |
| `make picture` | the layout picture, from the built GDS |
| `make crossings`, earlier revisions | the crossings section |

CI aims at 30 minutes and took 45.4 here. No run was dropped or shortened for time; CI's limit is 120 minutes.

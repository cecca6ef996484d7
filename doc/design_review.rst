Design review
=============

The plan of hatch-sense was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic. The table keeps each fault found, how severe it is, the fix that is now in the design, and the test or run that covers it. A second round of cases on the plan (R2-1 and R2-2) follows the same form. Runs named here are schematic runs of the benches in ``signoff/hatch_sense.toml``; the current figures are in doc/datasheet.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A voltage latch restores its latch nodes through its pass gates. If SAE fell on the edge that releases the bit lines, a latch node left at 0 V would share charge with BL and pull it down by about 0.5 V, so every change of data in the checkerboard would fail.
     - high
     - DONE from the output latch ends SAE and pulls PREB and EQB low together, so the latch nodes are restored with the bit lines and settle before the next rising edge. The sequencer takes DONE.
     - ``column`` at every corner (rows function_tt and function), whose checkerboard changes data on every read; ``sa_delay``.
   * - DR2
     - Ten free-running sg13g2 flip-flops, their clock net and a 48 kOhm ladder bring the column to about 125 uW against 120 uW.
     - high
     - The wake and trim flip-flops are clock-gated after READY; the ladder is 96.5 kOhm. The power bench prints the sequencer's share beside the total.
     - ``power`` at tt (row active_power), which prints active_uw and sequencer_uw.
   * - DR3
     - DOUT holds through power-down and the calibration decisions write into it, so a level check can pass with no read at all, while a crossing measure fails on a working circuit.
     - high
     - The wake bench starts active, reads the complement of the first-read data before PD, times the first read by the expected fall of OUT or OUTB after its SAE, checks DOUT 1.2 ns after SAE, runs both stored values and prints the later time.
     - ``wake`` (row wake); ``tests/test_wake_suppressed.py``, a transistor run of the wake deck with CS held low after the release, whose figure must fail; ``tests/test_waves.py`` checks the same measure on waveforms with known answers.
   * - DR4
     - A 10 ns PD pulse in CAL2 leaves VDDP up, so the sequencer is never reset and READY rises on a code set against merged references. A long power-down with a floating VDDP makes a short leak run read the header at low drain voltage.
     - high
     - PD forces PGOOD low, clears the trim code and clamps VDDP through an NMOS; the sequencer's reset is PD or not PGOOD; PGOOD has hysteresis; every PD fall reruns WAIT, CAL1 and CAL2. The leak bench prints VDDP at its end.
     - ``leak`` (rows pd_leakage and pd_vddp_clamped); own rows wake_pd_in_cal2 (benches ``wake_pd_cal2``) and wake_pd_in_read (``wake_pd_read``) at tt, each timed from the last PD fall to READY and a correct first read.
   * - DR5
     - Mismatch is drawn per instance in netlist order, so a calibration run in another deck than the bisection corrects an offset unrelated to the one bisected.
     - high
     - Each seed runs in one ngspice session on one deck: bisection, the two calibration decisions through hs_trim's code inputs, and the held-code bisection, changing only bench sources. The bench prints whether CAL1's sign matches the bisected offset.
     - ``offset`` rows; own row cal1_agrees_tt; ``tests/test_offset.py::test_one_seed_twice_in_a_session``.
   * - DR6
     - The kit's Avt is per device: a pair of 0.5 um2 devices alone gives 7.8 mV, and with 16 mV allowed uncalibrated the 8 mV row fails about half the time.
     - high
     - The offset-setting NMOS pair and the latch PMOS pair are 1 um2 each (4/0.25 um); uncalibrated sigma target 10 mV at tt and 12 mV at the worst corner.
     - ``offset`` over 40 seeds at every corner (rows offset_cal_sigma and the per-corner uncalibrated rows).
   * - DR7
     - A ratiometric ladder with a 0.3 V drop leaves the trim device 0.07 to 0.21 V of overdrive at ss_cold, so M shrinks to about 0.5 to 0.8 of its typical value.
     - high
     - The gate drop for M is 35 mV at tt (k = 120 to 146 mV/V), so the trim devices stay small-signal; M and N were bisected at VR1 and VR2 on the nominal core at every corner.
     - The ``steps`` bench bisects M and N at VR1 and VR2 on the nominal core at every corner and prints k (stretch rows step_m, step_n, trim_slope). The ``model`` bench bisects them again at every corner and holds each within its window of the sigma it draws there (own rows model_m_sigma, model_n_sigma, model_m_vs_sigma and model_n_vs_sigma).
   * - DR8
     - With no mismatch, CAL1 sees zero input and the latch is still mid-rail at the sampling edge, so the code would follow solver noise.
     - medium
     - The sign is registered only once DONE has risen; an undecided CAL1 leaves the code clear and CAL2's result is then ignored; an undecided CAL2 keeps M; the code comes from one registered direction bit.
     - ``wake`` and ``column`` at every corner without mismatch, where CAL1 starts from a balanced latch; the wake bench prints the trim code left after READY (trim_code, 0 when CAL1 was undecided). The logic bench's cases ``undecided_cal1``, ``undecided_cal2_out`` and ``undecided_cal2_outb`` run the sequencer RTL against the model with an overdrive of exactly zero in CAL1 or CAL2 (row logic_bench).
   * - DR9
     - A header held to 8 nA has about 1 kOhm on, so edge and SAE charge would sag VDDP by tenths of a volt without decap.
     - medium
     - 1.2 pF of MIM decap on VDDP, clock gating, VDDP ramp budgeted at 8 ns.
     - ``column`` prints the lowest VDDP while active (vddp_min_v).
   * - DR10
     - Without samples the model command's header loads no mismatch, so its 40 seeds would be identical.
     - medium
     - The model takes M and N bisected at its corner and the uncalibrated sigma of seeds 1 to 40 on the offset bench's deck, loading the mismatch section itself, and fails if all 40 offsets are equal.
     - The ``model`` bench writes each seed's header with the kit's mismatch sections and runs the offset bench's deck, and its 40 offsets give the same sigma as the offset rows at every corner (5.28, 5.11, 5.31, 5.18 and 5.35 mV in ``signoff sim signoff/hatch_sense.toml model`` at the five corners). ``tests/test_model.py::test_equal_offsets_fail``.
   * - R2-1
     - DONE is high only while OUT or OUTB is low and falls before the next rising edge, so a rule that samples DONE's level at the edge reads every good calibration as undecided and ships an uncalibrated amplifier.
     - high
     - A flag set at the edge that starts each calibration cycle is cleared by DONE's rise and sampled at the cycle's end.
     - ``tests/test_direction.py``: the synthesised sequencer on the transistor column must leave the one code that reduces each planted offset, and a good decision read as undecided would leave no code. The wake bench at tt leaves TRIM3 on the mismatch-free core. The logic bench's case ``done_pulse`` runs the sequencer RTL against the model, whose DONE falls when the latch is restored, about 1.45 ns before the next edge, and requires the flag clear at both calibration edges and the code set. Every case also checks that DONE is low at each rising edge (row logic_bench).
   * - R2-2
     - A direction bit swapped between sequencer and amplifier doubles every offset above M, yet every row still passes at 60 mV.
     - high
     - The trim code after READY is checked against planted latch mismatches of both signs, one below M and one above.
     - ``tests/test_direction.py`` on the transistor column; the logic bench's six ``offset_*`` cases (+-2.5, +-5 and +-10 mV against the model), each of which must leave its one code and a smaller residual; the planted fault ``direction_inverted`` (row logic_bench).

Review of the first cut
-----------------------

The landed first cut met every built row at every corner on the schematic. A review of its netlists and waveforms, and short runs of its own benches with one change each, found that the offset rows judged a circuit the column does not have. The rows R3-1 to R3-8 keep those findings and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The offset and steps benches put 60 fF of bench capacitance on VF and VS, which the column lacks. Without it, the latch's kickback moved VF by 109 mV and VR1 by 64 mV in a decision, and the unequal source impedance of the VDD level (a stiff PMOS) and the VR levels (a switch and about 2.8 kOhm of ladder) set both steps near 15 mV, so calibration made three seeds at tt worse.
     - high
     - hs_trim gives every level that VF and VS can take the same source impedance (3.1 kOhm, with rppd in series with the VDD and VR2 switches) and carries 80 fF of MIM decoupling on VF and on VS. The offset, steps and sa_delay benches drive VF and VS through hs_trim from hs_ladder, VDDP from hs_pswitch, and the trim code, SAE, PREB and EQB from kit buffers on VDDP, as the sequencer's outputs are.
     - ``offset`` and ``steps`` at every corner on the column's trim path; ``tests/test_planted_offset.py``, which wakes the whole transistor column with planted offsets of both signs and searches the residual offset in that deck; ``tests/test_bench_nodes.py`` and ``tests/test_offset_deck.py``, which refuse any bench element on VF, VS, VR1, VR2 or VDDP.
   * - R3-2
     - VDDP drooped 78 to 104 mV during reads against a 50 mV budget, and hs_trim's VDD-path switches, driven from VDDP-level TRIM, were left weakly on by the droop.
     - high
     - The header is one 18/0.3 um PMOS and VDDP carries 6 pF of MIM decoupling. hs_trim drives its VDD-path switches from NAND gates in the VDD domain, so they are fully off while a side is lowered.
     - Own row vddp_droop (``column``, at most 50 mV at every corner).
   * - R3-3
     - The wake bench's first read used a 300 ps word line (hundreds of mV), so it timed a read that the column never makes. No read at 60 mV can show a calibration in the wrong direction either.
     - medium
     - The wake benches set the first read's word line from a ladder of pilot reads so that about 60 mV stands at SAE. The pilots come every other cycle with the column deselected between them, so that each starts from fully precharged bit lines, as the first read after a wake does. The direction of the calibration is shown by the planted-offset test.
     - ``wake``, ``wake_pd_cal2`` and ``wake_pd_read``; own rows wake_read_differential_min and wake_read_differential_max; ``tests/test_planted_offset.py``.
   * - R3-4
     - The column bench read with 72 to 81 mV at SAE at ff_hot and fs_hot, because the change of the differential after the word line falls does not scale with the differential.
     - medium
     - Pilot reads in the first pass measure that change at the 60 mV target, on the last two cells in turn so that each follows a read of the other data as the reads do, and each read's word line falls where its own first-pass trajectory reaches the target less that change.
     - Own rows read_differential_min and read_differential_max (``column``, 57 to 63 mV at every corner).
   * - R3-5
     - The column decks put 60 fF bench capacitors on VR1 and VR2, which stiffen the ladder against the kick of R3-1.
     - medium
     - The bench capacitors are gone. VR1 and VR2 carry no other column's load, because the shared reference per bank is later work.
     - ``tests/test_bench_nodes.py`` on every committed deck.
   * - R3-6
     - The worst sense delay is at ss, 1.08 V and 85 C, and the power-down current is worst at ff with slow passives. No crossing had run the column.
     - low
     - ``make crossings`` runs sa_delay, steps, leak, wake and the column at every crossing of process, supply, temperature and passives, outside CI.
     - ``doc/crossings.md``, with the run that made it.
   * - R3-7
     - The offset and steps benches included their own hs_core, so once the core was drawn they would still have simulated the schematic.
     - high
     - The command benches list hs_core in ``cell``, take every block from ``$SIGNOFF_NETLIST`` and print core_extracted.
     - ``tests/test_offset_deck.py``, on a generated deck; core_extracted = 1 in every ``offset`` and ``steps`` run.
   * - R3-8
     - A circuit fault planted in hs_sa or hs_pre no longer reaches the simulator once hs_core is simulated from its layout.
     - high
     - The circuit fault is planted in hs_trim, which stays a schematic. The layout fault is planted in layout/hs_core.tcl.
     - Faults ``trim_vs_level`` (``signoff/hatch_sense.toml``, caught by the steps rows) and ``pair_gate_swap`` (``signoff/hs_core.toml``, caught by LVS).

Review of the drawn core
------------------------

The drawn core met every built row at every corner with the core simulated from its extracted layout. A review of its netlists, layout and sequencer, with runs of its own benches that saved more nodes, found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The wake rows were timed at one phase of the release against CLK. Every release of the wake benches fell 0.25 to 0.3 ns before a rising edge, so no run started the sequence a cycle late, where the wake at ss_cold is about 39 ns, and no run ended the reset on an edge. PGOOD releases the sequencer's asynchronous reset with no synchroniser, and on the first gated-clock edge two flip-flops change (phase and undecided) through different reset gates.
     - medium
     - The wake bench adds a release placed from delays measured in the same run. A probe run measures when the resets end at the flip-flops (reset_n and cal_reset_n) after PD falls, and when the gated clock rises there after each CLK edge, and the placed release is shifted so that the resets end about 50 ps after a gated-clock edge. The bench requires that the flip-flops did not take that edge, which shows as four gated edges between the reset's end and READY. That release must end in READY with at most one trim bit and a correct first read, and the wake row takes the worst release. The RTL and the flow's SDC say why a release inside the recovery window is safe: nothing reads undecided in WAIT, and a phase that moves one edge late costs one cycle, which the placed release includes. A synchroniser would add its cycles to every wake. At ss_cold the worst phase leaves under 1 ns of the 40 ns row. The attempts to shorten the wake are in doc/failures.md, and the margin stands in ``signoff/pending``.
     - Row wake at every corner, with the placed release (``signoff run signoff/hatch_sense.toml`` in ``.ci/run`` on a clean clone of 9a5ac30: 35.56 ns at tt, 39.04 ns at ss_cold, 33.49 ns at ff_hot, 36.18 ns at sf_cold and 35.17 ns at fs_hot, with the resets ending 19 to 124 ps after the edge); ``tests/test_wake_phase.py`` on the placement and its measure; the logic bench's ``pgood_edge_*`` and ``pd_edge_*`` cases, which release PGOOD or PD at -3, -1, 0, +1 and +3 ps from a rising edge, accept either outcome on the edge and follow each to READY and its code (row logic_bench).
   * - R4-2
     - A circuit fault planted in hs_ladder's SPICE source never reaches the simulator, because the build netlists hs_ladder from its typed-out schematic, so the patch leaves the netlist unchanged and the fault is not caught.
     - medium
     - The fault that must move a model figure is planted in hs_trim, which is drawn in xschem and stays a schematic. A resistor of the wrong length in one side's VR2 path was tried first and moved no step at tt (N on the OUTB side stayed 3.0 mV), because the 80 fF on VS holds the gate through the decision whatever the path's resistance. The fault planted instead is a copied label on the second gate of the OUTB side's NAND stack, which leaves the VDD-path switch on while TRIM3 is set, so VS settles between VDD and VR2.
     - Fault ``trim_nand_input`` (``signoff/hatch_sense.toml``), caught by the model bench's own row model_n_vs_sigma at every corner (0.21 to 0.26 against at least 0.45, ``signoff run signoff/hatch_sense.toml --only faults``).
   * - R4-3
     - The periphery leaves (hs_bitcell, hs_wdrv, hs_trim, hs_ladder, hs_olatch, hs_pswitch) were simulated with no estimated wire loads, and only hs_array carried estimates (bit lines and word lines). OUT and OUTB run from the core into hs_olatch, where a fF of imbalance moves the offset by about 12 mV, and SAE, PREB and EQB run from the sequencer.
     - low
     - Every schematic leaf carries its routes as capacitors to VSS marked ``estimate:``, at 0.27 fF/um (a Magic extraction of test wires with the rules the core is extracted with), and the routes between the sequencer, the core and the pins stand in ``spice/hs_col.sp``. OUT and OUTB carry 1.4 fF each. doc/design.md lists every estimate with its route. The estimates raised the trim slope, so the ladder's XR1 was shortened, and they delayed the bit lines' release at ss_cold, so the word line now rises 0.8 ns after the clock edge (doc/failures.md).
     - Every row with the estimates in place: ``signoff run signoff/hatch_sense.toml`` in ``.ci/run`` on a clean clone of 40768f3, whose figures are in doc/datasheet.md (its wake at sf_cold gave no value, and the bench's placement was widened after it); the netlist of each redrawn leaf was compared device by device with the netlist of its former SPICE source.


Review of the whole brief
-------------------------

The brief met every row at every corner with the core simulated from its extracted layout. A review of its sequencer, model, benches, datasheet and wake decks, with runs of the project's own decks that saved more nodes, found R5-1 below at the slow corner. A reset case on the sequencer's RTL found R5-2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - At ss_cold the sequencer skipped CAL2 for small offsets and kept M. CAL1 sensed in the low phase, and for offsets of 0.3 to 1.4 mV its DONE rose 1.0 to 1.14 ns after SAE and fell about 0.9 ns later. DONE held cal_fire in reset until 70 to 190 ps before the edge that starts CAL2, so cal_fire missed that edge, CAL2 never sensed, and the wake left TRIM0 or TRIM2 (M = 6.1 mV), a residual of -4.7 to -5.8 mV. The offset rows could not see it, since the offset bench took both decisions on its own clock with CAL2 always run, and neither could the model's zero-delay sequencer. A slow read held the access flip-flops in reset across the next edge in the same way, and the next access got no SAE.
     - high
     - Calibration decisions are taken in the high phase: a latch armed in the low phase raises SAE one gate after CLK rises, and SAE ends by the falling edge, so DONE falls at most the restore time (0.90 ns at ss_cold) after that edge. A decision flag set at the rising edge and cleared by DONE is read at CAL1's falling edge (code enable) and at the edge that ends CAL2 (step N), and a decision that has not cleared it by then is not counted: CAL1 leaves the code clear, CAL2 keeps M, and CAL2 always senses. Each access flip-flop is split into its two latches, and DONE clears the second one only in the low phase, while it is closed; CLK masks DONE in the high phase, when it is transparent, so DONE holds no flip-flop in reset across a rising edge and a slow read never drops the next access. The offset bench now takes each seed's code from the synthesised sequencer, woken from PD at 200 MHz in the same ngspice session as the bisections, on a second circuit that expands the same core first and so draws the same devices; the bisections keep bench drivers for SAE and the code, because with the sequencer's transistors in every decision the sign-off no longer fitted CI's time (doc/failures.md). The sequencer also has a test mode that forces SAE and the code. The model receives SAE as late after CLK's edge as the sequencer raises it at its corner, and own rows compare its calibrated sigma with the transistors' at every corner. The attempts are in doc/failures.md.
     - Offset rows calibrated by the sequencer (``signoff run signoff/hatch_sense.toml`` in ``.ci/run``); ``tests/test_planted_wake.py`` (planted offsets of both signs from 0.1 to 2.7 mV at ss_cold, the four cases above among them, each taking both decisions and leaving N or no code); ``tests/test_slow_reads.py`` (back-to-back reads at ss_cold within about 1 mV of the offset, each with its SAE); the logic bench's late CAL1, late CAL2 and slow-read cases at the model's ss_cold timing (row logic_bench); the flow's recovery check of DONE's latest fall against the decision flag's reset (row flow_setup_slack); rows model_agreement_CORNER_mv.
   * - R5-2
     - With PD high from time zero, READY, TRIM0 and TRIM1 stayed unknown in RTL until the first clock edges, or throughout with CLK stopped.
     - low
     - Both resets are always_comb, giving an edge at time zero.
     - Row logic_reset; fault ``reset_assign``.

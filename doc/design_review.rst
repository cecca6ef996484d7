Design review
=============

The plan of hatch-sense was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic. The table keeps each fault found, how severe it is, the fix that is now in the design, and the test or run that covers it. A second round of cases on the plan (R2-1 and R2-2) follows the same form. Runs named here are schematic runs of the benches in ``signoff/hatch_sense.toml``; the results they gave are in the README.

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
     - The ``steps`` bench bisects M and N at VR1 and VR2 on the nominal core at every corner and prints k (stretch rows step_m, step_n, trim_slope). The model bench is not built yet (``signoff/pending``).
   * - DR8
     - With no mismatch, CAL1 sees zero input and the latch is still mid-rail at the sampling edge, so the code would follow solver noise.
     - medium
     - The sign is registered only once DONE has risen; an undecided CAL1 leaves the code clear and CAL2's result is then ignored; an undecided CAL2 keeps M; the code comes from one registered direction bit.
     - ``wake`` and ``column`` at every corner without mismatch, where CAL1 starts from a balanced latch; the wake bench prints the trim code left after READY (trim_code, 0 when CAL1 was undecided). The sequencer's undecided cases ran in a scratch Icarus bench; the committed logic bench is pending.
   * - DR9
     - A header held to 8 nA has about 1 kOhm on, so edge and SAE charge would sag VDDP by tenths of a volt without decap.
     - medium
     - 1.2 pF of MIM decap on VDDP, clock gating, VDDP ramp budgeted at 8 ns.
     - ``column`` prints the lowest VDDP while active (vddp_min_v).
   * - DR10
     - Without samples the model command's header loads no mismatch, so its 40 seeds would be identical.
     - medium
     - The model takes M and N bisected at its corner and the uncalibrated sigma of seeds 1 to 40 on the offset bench's deck, loading the mismatch section itself, and fails if all 40 offsets are equal.
     - Not built yet; listed in ``signoff/pending``.
   * - R2-1
     - DONE is high only while OUT or OUTB is low and falls before the next rising edge, so a rule that samples DONE's level at the edge reads every good calibration as undecided and ships an uncalibrated amplifier.
     - high
     - A flag set at the edge that starts each calibration cycle is cleared by DONE's rise and sampled at the cycle's end.
     - ``tests/test_direction.py``: the synthesised sequencer on the transistor column must leave the one code that reduces each planted offset, and a good decision read as undecided would leave no code. The wake bench at tt leaves TRIM3 on the mismatch-free core. The model's DONE and the logic bench's check of the flag are not built yet (pending).
   * - R2-2
     - A direction bit swapped between sequencer and amplifier doubles every offset above M, yet every row still passes at 60 mV.
     - high
     - The trim code after READY is checked against planted latch mismatches of both signs, one below M and one above.
     - ``tests/test_direction.py`` on the transistor column.

Design review
=============

Before design work, concrete cases were worked through the specification and the plan by reading
(headroom, range, timing and budgets at the worst corner). A second reading added S1 to S3. R12 to
R16 come from the first cut's own simulations at tt and ss_cold, and R17 to R20 from one more
reading of the plan as revised after them. R21 to R26 come from the review of the drawn core (a
clean-clone CI run, the offset waveforms, the netlists and the layout), and R27 to R29 from a
reading of the plan for the model and the logic. R30 comes from a converter bench with the
sequencer's controls behind kit cells, R31 from a reading of the documents against the
specification, and R32 from a converter bench at ss_cold with inputs near +0.40 V. Each finding
below has the test or run that covers it.
Status "covered" means that the test or run exists and was run; the result is in the README's
results table or in the record named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - zc_done judged at edges 1 to 9. Edge 1 follows the sample clock, where the detector never
       fires, so the first conversion after reset saturated and transfer 9 was never judged.
     - serious
     - Edge k+1 judges transfer k. The start of each transfer clears zc_done, pd holds it low and
       the sample clock ignores the detector.
     - ``make test-rtl``: first conversion after reset gives its code with ovr low, an over-range
       in transfer 9 alone sets ovr. Covered. The logic fault (zc_done judged one edge early) is
       not built yet and is on the pending list.
   * - R2
     - Detector delay assumed 0.3 ns. With a 14 to 18 mV/ns summing-node slope a preamp and
       inverter need 0.7 to 1 ns at ss, so the overshoot and offset exceeded 40 mV at ss_hot.
     - serious
     - Delay taken from a detector bench with the real slope and load, fixed compensation charge
       on the MDAC top plates, only the spread budgeted.
     - ``make zcd-delay`` (detector alone) and the overshoot bench (whole core, detector delay
       printed). Offset row at every corner in CI. Covered at tt; other corners in CI.
   * - R3
     - A plain inverter on one preamp output trips where that output crosses its own threshold,
       about 100 mV off at ss_cold.
     - serious
     - Second stage compares the two side currents, then an inverter.
     - ``make zcd-trip``: DC sweep at tt, ss_cold, ss_hot, ff_hot, sf and fs at 1.08 and 1.32 V.
       Covered.
   * - R4
     - The gain row left no room for systematic error, so 40 judged values failed with 98 %
       probability.
     - serious
     - Systematic gain error held to 0.04 %, coupling and overshoot change bounded.
     - ``make gain-nominal`` (gain without mismatch, read from the charge held on the bank
       plates): 1.9997 from A to B and 2.0015 from B to A at tt, so the systematic part is
       0.07 % against the 0.04 % budget. bank_gain with 20 samples runs in CI. Open on the
       budget.
   * - R5
     - A -0.47 V test input sat 30 mV from full scale, so a negative offset saturated it.
     - serious
     - Test inputs at -0.44 and +0.44 V, tracking lag budgeted.
     - convert bench (six inputs) at every corner, offset bench prints the signed offset.
       Covered.
   * - R6
     - The ramp span at 1.32 V with slow capacitors overran the deadline.
     - serious
     - Deadline 57 ns, ramp at least 35 mV/ns at every corner.
     - Ramp rate from the ramp bench at every corner (``benches/records.toml``).
       ``signoff sim signoff/spazc.toml convert --corner ss_cold --at vdd=1.32``: codes within
       0.56 LSB with ovr low, so every transfer crossed before its judging edge (doc/records.md).
       Covered.
   * - R7
     - After the lock, out slews three times faster until the ramp stops, which ate the
       sub-ADC redundancy.
     - moderate
     - Ramp stop in parallel with the lock, lock-to-stop under 0.2 ns.
     - The overshoot bench prints, at every corner in CI, out at the sub-ADC strobe against the
       held residue for residues from -0.4 to +0.4 V: 2.9 to 9.8 mV below it over the four
       corners on the extracted core (clean-clone CI of 53bd978), inside the 20 mV budget.
       Covered. The ramp stop itself misses its 0.2 ns at the slow corners (pending as
       ramp-budgets).
   * - R8
     - 1/beta was taken as 2.25 with 0.1 pF at the summing node, and the detector input charge
       carried from bank to bank added 4 mV.
     - moderate
     - Cp budgeted at 0.25 pF. Since R12 each bank has its own detector input pair, so no
       detector charge is carried from bank to bank and the input reset is gone.
     - Gain bench on the extracted core: parasitic share 0.28 to 0.34 of Cs + Cf, so Cp is 0.22 to
       0.27 pF a side at the four corners (doc/records.md). Covered.
   * - R9
     - The wake-up bench took its settled code 1 us after the first, which hid a slow bias line.
     - moderate
     - See S2.
     - wakeup bench. Covered.
   * - R10
     - CI time of the bench set was over the limit on two cores.
     - moderate
     - Offset split into a corner row and a mismatch row, gain on the core alone, convert in
       one transient.
     - Cost per clock and bench CPU times are in the README.
   * - R11
     - A sine at -0.2 dBFS with a +40 mV offset clips.
     - moderate
     - Model sine at -1 dBFS.
     - sndr bench at ss_hot: 57.80 dB in CI. ``make sndr-trials``: 58.30 and 58.61 dB at -0.5 and
       -0.2 dBFS, neither clipped with the +9 mV offset there (doc/records.md). Covered.
   * - R12
     - First cut at ss_cold: the 2 um switch between the MDAC top plates and the detector measured
       81 kohm, so the detector saw each crossing 7 to 10 ns late (+294 mV of a 91 mV offset) and
       the lag grew with the residue.
     - serious
     - No switch between a summing node and the detector. Each bank drives its own input pair,
       and the tail is steered to the MDAC bank's pair.
     - Offset row at every corner in CI. The overshoot bench prints each transfer's error split
       into crossing, detector, lock path and sampling terms. Covered: offset 4.8 to 14.7 mV
       over the four corners on the extracted core (clean-clone CI of 53bd978).
   * - R13
     - The lock transmission gate at vcm measured 5.2 kohm and Cs to out 8.8 kohm at ss_cold, so
       the sampling bank's top plates sat 118 mV off vcm during the ramp.
     - serious
     - Lock NMOS to vtop with its gate boosted to about vtop + vdd. Cs to out through an NMOS
       whose gate is boosted by a fixed level above out.
     - ``make switches`` prints each switch's resistance at its node level at every corner.
       Covered: lock 99 ohm at ss_cold and 44 ohm at ff_hot, Cs to out 188 to 337 ohm and the
       input switch 281 to 363 ohm at ss_cold (doc/records.md).
       On the drawn core the Cs switch gates could not follow outn down from vdd; a PMOS now lifts
       each boost capacitor's bottom plate to out once the pass gate has fallen, 1.6 to 3.3 ns
       after so by a squared RC delay, inside the preset (doc/failures.md).
   * - R14
     - The d = 0 switch to vcm measured 16.5 kohm at ss_cold, so the MDAC bottom plates sat 96 mV
       apart at the crossing of d = 0 transfers.
     - serious
     - d = 0 puts two Cs units on vrefp and two on vrefn. The switch to vcm is gone.
     - convert and offset at every corner in CI. Covered: convert within 1.44 LSB at every
       corner on the extracted core (clean-clone CI of 53bd978), once the out switch boost was
       lifted in time at ss_cold (doc/failures.md).
   * - R15
     - The detector tail sat at 93 mV at ss, 1.08 V, -40 C and lost 20 % of its current.
     - moderate
     - Tail sized to stay saturated with its inputs at vtop.
     - ``make zcd-delay`` prints the tail drain voltage and current. Covered: tail drain 198 mV against 124 mV of saturation voltage at ss_cold.
   * - R16
     - The whole circuit cost 14 s of one core a clock at tt, and CI took 47 min on 8 cores.
     - moderate
     - trap integration with KLU, fewer switching devices, a transfer clock for the timing logic
       that stops in the sample and idle clocks.
     - Cost a clock and CI time in the README. Open: about 9.6 s a clock at tt on the extracted
       core (CI run of cf0208a), and 45 min 47 s (60eae51), 41 min 16 s (e717b3c), 41 min 29 s
       (5ada408), 34 min 20 s (9a2e691), 39 min 30 s (12bfb9e), 46 min 59 s (53bd978) and
       63 min 8 s (0bbf7c4) in clean-clone CI runs on 8 cores against 30 minutes, on the pending
       list as ci-time.
   * - R17
     - Cs to out with a boost of vdd would put about 2.5 V on its gate with outn at vdd at ff_hot,
       and 1.6 V across the cascode of its pull-down.
     - serious
     - The boost is a fixed level charged from a reference, not vdd.
     - ``make stress`` at ff_hot prints the largest terminal voltage of every bank device.
       Covered for the bank and, by a second bench, the ramp and input switches; the devices still over 1.32 V are listed in doc/records.md and in the README.
   * - R18
     - With both input pairs' gates at vcm the pair's source sits near 60 mV at ss_cold, so no
       tail stays saturated.
     - serious
     - Top plates lock to vtop, an rppd tap 0.15 V above vcm, decoupled.
     - ``make zcd-delay`` at ss_cold (tail drain), bank_gain. Covered.
   * - R19
     - A compensation step of vdd shrinks at 1.08 V where the overshoot grows, and the MDAC
       reference switches had no budget row.
     - moderate
     - The compensation capacitor steps between vrefn and vrefp. Reference switches budgeted at
       1 mV.
     - Offset at every corner, with its split into terms in the README. Covered: the compensation steps by Vr, and the split per corner is in the README.
   * - R20
     - A negative overload whose residue lies below the preset gives no detector edge.
     - serious
     - zc_done is set by the detector level after the blanking window (as S1).
     - Range bench at every corner, ``make test-rtl``. Covered: code 0 at every corner.
   * - R21
     - The core's gain bench held the drive, timing, boot, sub-ADC and bias schematics and the top
       level's vtop string and decoupling, so core_gain could never be met in a configuration of
       kind analog, which judges its drawn block alone. It also cost 53 of CI's 212 CPU-minutes.
     - serious
     - The input switches, the bias and a reference cell (vtop string and decoupling) moved into
       the core's drawing. The gain deck holds the extracted core alone, every control from a
       source through 2 kohm. Each bank samples the input itself and transfers with d = 0, and its
       gain is the slope of out at the true crossing of its top plates against the charge it held,
       so the lock and the ramp stop come at fixed times.
     - core_gain at every corner in ``signoff/spazc_core.toml``, bank_gain with 20 samples in
       ``signoff/spazc.toml``; gains of the old and the new deck at tt in doc/records.md. Covered: core_gain
       1.99942 to 2.00089 at every corner, bank_gain 1.99884 to 2.00209 over 20 samples
       (clean-clone CI run of 53bd978).
   * - R22
     - CI took 212 CPU-minutes of simulation before the model, about 110 minutes on a 2-core
       machine against the 120-minute stop, and the model's characterisation, the sndr bench and
       the faults add about 20.
     - serious
     - Gain on the core alone; the model's gains and per-transfer errors from one transfer run
       inside the convert command, which starts the transistor conversion alongside it.
     - ``make sim-time`` after a clean-clone CI run, in the README with the split by bench.
       Missed:
       the clean-clone CI run of 53bd978 took 46 min 59 s and 221 CPU-minutes of user time; on the
       pending list as ci-time.
   * - R23
     - pd asserted in the middle of a conversion at ss_cold, released 1 us later: right codes, then
       "timestep too small" 2.4 us after the release.
     - moderate
     - Find the node that stalls and mend its cause.
     - Not built yet (on the pending list as pd-mid-conversion).
   * - R24
     - Over 1.32 V while switching at ff_hot: 1.60 V on the input switch's XMX1, 1.66 V on XMLX1,
       1.73 V on XMOTP3, 1.71 V on XMOTN1; 1.46 V on the ramp's XMP2 in power-down.
     - serious (reliability)
     - Arrange each boosted path so that no device sees more than vdd across two terminals.
     - ``make stress`` at ff_hot. Open, on the pending list as device-stress.
   * - R25
     - The core's layout places devices in netlist order, so the P and N halves of each bank lie
       apart and the summing nodes carry unequal wiring (79.7 fF on xbp against 86.0 on xbn).
     - moderate
     - A placement by hand with each bank's halves mirrored about the detector, after the
       specification is built.
     - Not built yet (on the pending list as core-placement).
   * - R26
     - Codes at ff_hot are 2.1 to 2.4 LSB low near negative full scale, 0.56 LSB inside the
       convert row.
     - moderate
     - INL from the model's histogram tells whether the per-transfer error against level or the
       sub-ADC causes it.
     - ``make linearity`` at tt, ss_cold, ss_hot and ff_hot, in doc/records.md. Covered: at ff_hot
       the INL stays within -0.57 to -0.09 LSB over codes 47 to 100, and the convert error there is
       1.44 LSB.
   * - R27
     - The planned fault "detector tail's power-down clamp left out" moves pd_current by 6 nA
       (1.026 against 1.022 uA), since the bias clamp already holds the reference at vss, so no
       row would catch it.
     - serious
     - The planted fault is the vtop string's power-down cut left out (its gate tied to vss).
     - [[fault]] tests/faults/vtop_cut.patch on pd_current. Covered: the fault
       run of CI gave 12.74 uA at ff_hot against 2, so pd_current fails.
   * - R28
     - The model's transfer r = G r - d Vr + e(r) ignores that Cf stays on out while Cs goes to
       the references, about 0.5 LSB at +-0.44 V with the ss_cold gains.
     - moderate
     - r = G r - (G - 1) d Vr + e(r), with G measured for each direction.
     - rtl/spazc_model.sv and its tests (``make test-model``); model_agreement at every corner.
       Covered: the
       model's tests pass and model_agreement is 1 to 2 LSB at every corner (CI of 53bd978).
   * - R29
     - The locked figures logic.failures and logic.unknown_outputs name one bench, but the plan
       had the reset test as a bench of its own, which signoff would refuse.
     - moderate
     - One command bench named logic prints both figures; the flow stays separate.
     - Not built yet (logic_bench and logic_reset on the pending list).
   * - R30
     - Controls 0.99 ns after clkb, as kit cells make them at ss_cold: the preset preceded the new
       bank roles, and -0.44 V erred 3.44 LSB.
     - serious
     - The transfer clock waits for ma to change.
     - Row convert_late at ss_cold. Covered.
   * - R31
     - pd_current counts vdd alone, which the documents did not say, and the sub-ADC ladder stays
       across vrefp and vrefn in power-down.
     - moderate
     - The README says so in the pd_current row and the pins table.
     - Documents only.
   * - R32
     - Out's common mode 67 to 98 mV below vcm at the strobes at ss_cold moved the upper sub-ADC
       threshold past +0.25 V; +0.4005 V gave 1023.
     - serious
     - The boost lift comes within the preset.
     - Row convert_band at ss_cold. Covered.
   * - R33
     - Codes of -0.46 to -0.49 V erred 6.24 LSB at ss_cold: N-side out switches, boosted
       with outn at vdd, lagged near vcm + 0.2 V.
     - serious
     - Out boost capacitors of 1.36 pF.
     - Row convert_negative at ss_cold; make ends. Covered.
   * - S1
     - At vin = -0.5 V with a -20 mV residue error, residues pass -1.2 V and the summing node is
       already past the crossing when the ramp starts. No edge comes, zc_done stays low, and the
       sequencer saturates the code high instead of low.
     - serious
     - zc_done is set by the detector level, not its edge, once the blanking after the preset
       ends. A detector already high at that point sets zc_done, the sub-ADC then gives -1 and
       the code ends at 0.
     - ``make test-rtl`` converts beyond both ends (code 0 below, 1023 with ovr above). The range
       bench converts -0.55 and +0.55 V on transistors at every corner (rows range_low and
       range_high): code 0, and 1023 with ovr, at every corner on the extracted core. Covered.
   * - S2
     - With pd as the only reset, the wake-up bench compared two first codes after a release,
       so a slow bias line moved both alike and passed.
     - moderate
     - The bench starts in power-down (the operating point with pd high is the settled
       power-down state), releases pd, lets conversions run, and compares the first code with
       the third.
     - wakeup bench. Covered.
   * - S3
     - The convert row can pass on the schematic core, while the specification asks for the
       extracted core. Top-plate coupling in the drawn array would lower the gain unseen.
     - serious
     - A configuration of kind analog for spazc_core, and convert, offset and gain on its
       extracted netlist, failing when it is missing.
     - ``signoff/spazc.toml`` simulates the extracted core (Magic's extraction with the fingers of
       each transistor merged) in every bench that holds the core, and ``signoff/spazc_core.toml``
       judges core_gain on it. Covered.

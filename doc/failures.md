# Design failures

Each entry is a failure met in simulation, with its cause and the fix that was made.

## Operating point singular with floating top plates
The first run of the whole circuit stopped in the operating point with every node at NaN. With
both locks open and the detector switches off, the top plates and out connect to nothing but
capacitors and off devices, and the PSP models add no conductance of their own.
Fix at the time: `rshunt=1e12`, `itl1=500` and `gminsteps=100` in the simulation options, and the
output bridges drive 0 rather than vdd/2 while the logic is unknown. These options are gone since
the revised bank (see below): every bench that closes a boosted switch starts with uic.

## Operating point with closed boost loops
With the revised bank the overshoot bench stopped at once with "Transient op failed, timestep too
small" at tt. A boosted switch that is closed forms a loop of its capacitor and two closed devices,
which has no DC solution, because the capacitor is open in DC.
Fix: the gain and overshoot benches start from zero with uic, like the benches that run the
sequencer. The first run with uic then gave residues far from their ideal values, because bank B's
out switch was closed from the start and its boost capacitor had never been charged. The overshoot
bench now keeps both banks' Cs off out for the first 40 ns, as the sequencer does in power-down.

## Sampling bank floating through the preset
The sampling bank's lock was first opened during the preset, to keep a bank that changes role at
the clock edge from closing its lock before the sequencer had switched it. The floating top plates
then followed out down toward vss, and closing the lock after the preset pushed out back up, which
undid the preset.
Fix: the preset now starts 0.7 ns after the clock edge, from an RC line, once the roles have
switched. zc_done is cleared by the preset, so the lock of the bank that leaves sampling stays open,
and the lock of the new sampling bank closes at the start of the preset and holds through it.

## Out floating after the sample
After the sample clock both banks' locks opened, so out was held only by a few tens of fF. The
bootstrapped input switches' turn-off charge then moved out's common mode and its difference
before the first decision.
Fix: bank B stays locked outside transfers, so it holds out through the first decision.

## Mid-rail switches at ss_cold
The first cut converted at tt (19.2 mV of offset) but gave 91.3 mV at ss_cold and 64.8 mV at ss_hot
(`signoff run signoff/spazc.toml` on the first cut). Every switch with a terminal near vcm was an
NMOS or a transmission gate driven from vdd, and at ss, 1.08 V and -40 C neither half has overdrive
at vdd/2. The worst was the 2 um switch between the MDAC top plates and the detector, whose lag made
the detector see each crossing several ns late. The lock, the Cs to out switch and the d = 0 switch
to vcm lost their conductance in the same way.
Fix: no switch between a summing node and the detector (one input pair for each bank, the tail
steered), top plates locked to vtop, 0.15 V above vcm, through an NMOS whose gate is boosted to
about vtop + vdd, Cs to out through NMOS switches boosted by about 0.75 V from vrefp, and d = 0 as
two Cs units on each reference. `make switches` prints every bank switch's resistance at its node
level at each corner (doc/records.md).

## Ramp and bias
These were met while the ramp and its bias were designed alone.
- A plain mirror did not copy the reference well over corners, because the drain voltages differed
  and DIBL is strong near weak inversion. The reference and its copies are now cascoded and matched.
- Copies of a narrower width than the reference added corner error. The accuracy-critical copies
  are now identical to the reference device.
- The NMOS cascode changed its current over the output range, because the NMOS output conductance
  is large even at long L in this kit. Its drain is now held by a small amplifier.
- Off NMOS dummies on out leaked enough at ff_hot to change the rate. Their drain and source are
  now tied.
- Switching the cascode gates disturbed the amplifier and the bias lines for tens of ns, because
  the gates carry a large capacitance. The current is now steered after the cascodes.
- The rate drifted through a ramp, because the PMOS cascode's gate-drain capacitance coupled out
  into the reference branch. The cascode gate now has its own branch.
- A single series steering switch made the cascode drain jump at the start, and the ramp took many
  ns to recover. Transmission gates with dumps to the rail each side starts from fixed it.
- The transmission gates at mid-rail were weak at ss_cold and bent the rate and slowed the stop.
  The sink now steers at its cascode's source, where the switches see a full gate drive, and the
  source gate is twice as wide (`signoff sim benches/records.toml ramp --corner ss_cold`).

## Sequencer outputs later than the preset
The preset starts 0.7 ns after the clock edge so that the sequencer has switched the bank roles
first. d_cosim's own output delay defaults to 1 ns, so in the first runs the roles switched after
zc_done had been cleared, and the lock of the bank leaving sampling closed briefly at the start of
each transfer.
Fix: the d_cosim delay is set to 10 ps, like every other bridge delay.

## False detector edge at ss_cold
At ss_cold the residue chain ran away to the negative rail: every decision after the second was
-1, and r9 ended near the negative rail. After a crossing the detector's comparison node still read crossed
when the set window opened, 4.8 ns after the edge, because the detector settles slowly from its
reset at -40 C. zc_done then set at once, the lock opened at the preset level, and each residue
started from the rail.
Fix, in part: the comparison node is held high, so zc low, by the same window (blankb) that keeps
zc_done from setting. A detector that really reads crossed after the window, as for an input beyond
full scale, still sets zc_done one detector delay later. The ss_cold offset run now resolves nine
decisions (0 1 -1 1 0 0 0 -1 0) instead of running to the rail, but with 91.3 mV of offset
(`signoff run signoff/spazc.toml` on the first cut). The clamp's load on the comparison node also
moved the +0.44 V code at tt up by 1 LSB, to 3.44 LSB of error in the same run. The rest of the
ss_cold error was the mid-rail switches above.

## Power bench operating point
With the detector clamp in place the power bench's operating point failed at tt, as the offset,
convert and wakeup benches had before at ss_cold. Fix: the power bench starts with uic like the
other benches that run the sequencer; it measures the second conversion, long after the start.

## Lock boost recharge at ss_cold
With the first revised bank, the overshoot bench at ss_cold lost bank B's lock after the fourth
level: the lock gate stayed low through the fifth transfer, and the fifth residue came out far off
(`signoff sim signoff/spazc.toml overshoot --corner ss_cold`, run with the boost nodes saved). When
the lock opened, the boosted gate fell with the coupling of the pass device's gate, which turned
that device on and drained the boost capacitor into the pull-down. The 1 um device that refills
the capacitor then had too little overdrive to recover before the lock closed again, and at the
next closing the pass device's turn-on lost its fight against the idle-state pull-up.
Fix: the refill device is 4 um and the device that turns the pass device on is 1 um. All five
levels then held at ss_cold.

## Top-plate level pulled by the lock boosts
After the wire loads of the drawn core were put into the schematic, the first transfers of the
overshoot bench at ss_cold took several ns to fire the detector. vtop sat near 0.5 V instead of
0.69 V, because each lock boost capacitor (0.6 pF) had its bottom plate lifted from vtop at every
lock, and the tap behind vtop had just been made a 37 kohm string. The detector tail then sat in
triode. A second fault followed: the string rebuilt from vdd was drawn upside down, and vtop rose
to 0.95 V.
Fix: the boost capacitor's bottom plate is lifted from vcm, the gate then sits at vcm + 0.88 vdd and
the lock is 24 um wide (111 ohm at ss_cold, `make switches`). vtop comes from a string on vdd
(three units above the tap, one below), cut in power-down, with 12 kohm behind the tap.

## Reference drawn through the bench feeds
The first convert runs of the revised circuit read the ends of the range 0.65 % wide at tt and
1.1 % wide at ss_cold (3.44 and 6.44 LSB). The sub-ADC ladder (8 uA) and the vtop string (6.4 uA)
drew their current from vrefp and vrefn through the bench's 100 ohm, so the reference inside the
macro was 2.9 mV short (range bench with the reference saved, tt).
Fix: the ladder units are four times longer (2 uA), and vtop no longer hangs from vrefp. The
reference is then 1.3 mV short, and convert gives 2.44 LSB at tt and 3.44 LSB at ss_cold.

## Gain bench: bank B straight from sampling
The first version of the revised gain bench made bank B the MDAC in the clock after the sample.
B's lock then opens only at that edge, through four gates, while the ramp already runs for a few
hundred ps before the preset (run is high from win rising until the preset starts), so B lost
charge while its lock was still closing, and its gain read 1.569 at tt.
Fix: the bench runs A to B and then B to A as the converter does, and reads B's charge 0.1 ns after
its lock opened in A to B. The run pulse before the preset remains in the timing block. In the
converter it comes only in a transfer that follows one without a detector edge, the first one
included, where every bank is either floating or locked, so it moves no held charge.

## Codes at ss_cold, three attempts
The row convert asks for 3 LSB at every corner. At ss_cold the two ends of the range read wider
than the reference allows, and more so at -0.44 V than at +0.44 V.
- Attempt 1, the revised circuit as first assembled: 6.44 LSB at ss_cold and 3.44 at tt
  (`signoff sim signoff/spazc.toml convert --corner C`). The reference strings drew their current
  through the bench feeds (above).
- Attempt 2, long reference strings: 3.44 LSB at ss_cold, 2.44 at tt. The ends read 0.65 % wide at
  ss_cold against 0.3 % at tt (range bench with +-0.44 V, saved reference), so about 0.35 % comes
  from something other than the reference, which the per-transfer error (under 2 mV over +-0.4 V of
  residue) and the bank gains (within 0.03 % of 2) do not explain.
- Attempt 3, the drawn core's wire loads with the ramp raised and matched: 4.44 LSB at ss_cold,
  1.44 at tt and ss_hot and 2.44 at ff_hot (`make test`). On the way, with the ramp source 17 %
  weaker than the sink at ss_cold, out's common mode fell about 70 mV during a ramp, a sub-ADC
  comparator with one input near 0.26 V decided a residue of +0.32 V as below +125 mV, and +0.44 V
  read as over-range. Matching the source to the sink removed that.
The row stays on the pending list with 3.44 LSB as the best figure. The next step is to split the
ss_cold gain error by transfer with the overshoot bench extended to +-0.5 V of residue, and to look
at the sampling of the input itself, which no bench yet compares with the input at ss_cold.

## Timestep too small beyond full scale
With trap integration the range bench stopped at ss_hot at 1.56 us, in the conversion of +0.55 V,
with "timestep too small" (`make test`). Beyond full scale no crossing comes and the ramp drives
out into the rails, where trap rings on the stiff nodes. Gear passed the same run (code 1023 with
ovr, `signoff sim signoff/spazc.toml range --corner ss_hot`).
Fix: the range deck sets gear for itself. The other benches keep trap with KLU, which takes about a
quarter less time.


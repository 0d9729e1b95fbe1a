# Design failures

Each entry is a failure met in simulation, with its cause and the fix that was made.

## Operating point singular with floating top plates
The first run of the whole circuit stopped in the operating point with every node at NaN. With
both locks open and the detector switches off, the top plates and out connect to nothing but
capacitors and off devices, and the PSP models add no conductance of their own.
Fix: `rshunt=1e12` in the simulation options. It adds 1 pA at 1 V, which moves a 0.9 pF top plate
by 1 uV in a microsecond.

## Operating point with 100 ohm reference feeds
With the bench's 100 ohm feeds on vrefp, vrefn and vcm the operating point failed, and with 1 ohm
it converged. Fix: `itl1=500`. With the sequencer in the deck, the transient's own operating point
also failed while d_cosim settled its reset state. Fix: `gminsteps=100`, and the output bridges
drive 0 rather than vdd/2 while the logic is unknown, so the macro never sees mid-rail controls.

## Sampling bank floating through the preset
The sampling bank's lock was first opened during the preset, to keep a bank that changes role at
the clock edge from closing its lock before the sequencer had switched it. The floating top plates
then followed out down to about 0 V, and closing the lock after the preset pushed out back up by
0.45 V, which undid the preset.
Fix: the preset now starts 0.7 ns after the clock edge, from an RC line, once the roles have
switched. zc_done is cleared by the preset, so the lock of the bank that leaves sampling stays open,
and the lock of the new sampling bank closes at the start of the preset and holds through it.

## Detector reset against the bank switch
With the detector switches closed at the end of the preset, the detector reset and the bank
connection could overlap, which would short the MDAC top plates to vcm.
Fix: a separate window (park, 3.8 ns) keeps the detector switches open until 1 ns after the reset
has let go, and zc_done can only be set after a third window (4.8 ns) so the detector has settled
on the new bank.

## Out floating after the sample
After the sample clock both banks' locks opened, so out was held only by a few tens of fF. The
bootstrapped switches' turn-off charge then moved out's common mode by 140 mV and its difference
by 7 mV before the first decision.
Fix: bank B stays locked outside transfers, so it holds out through the first decision.

## Weak switches at vcm
A 6 um NMOS lock at vcm had 1.5 kohm, because a gate drive of vdd leaves little overdrive over a
source at vcm with body effect. The sampling bank's top plates then lagged out by 44 mV while the
ramp ran. The 2 um NMOS that puts Cs on vcm for d = 0 left the bottom plates 26 mV apart.
Fix: transmission gates, 16 um a device for the lock and 6 um for the vcm switch, and a 10 um and
20 um gate for Cs on out.

## Ramp and bias
These were met while the ramp and its bias were designed alone.
- A plain mirror copied the reference within only 10 % over corners, because the drain voltages
  differed and DIBL is strong near weak inversion. A cascoded reference and matched cascoded copies
  hold it within 1.5 %.
- Copies of a narrower width than the reference added corner error. The accuracy-critical copies
  are now identical to the reference device.
- The NMOS cascode changed its current by 1.4 to 3 % over the output range, because the NMOS output
  conductance is large even at long L in this kit. Its drain is now held by a small amplifier.
- Off NMOS dummies on out leaked enough at ff_hot to change the rate by 5 %. Their drain and source
  are now tied.
- Switching the cascode gates disturbed the amplifier and the bias lines for over 40 ns, because
  the gates carry about 0.5 pF. The current is now steered after the cascodes.
- The rate drifted 9 % through a ramp, because the PMOS cascode's gate-drain capacitance coupled
  out into the reference branch. The cascode gate now has its own branch.
- A single series steering switch made the cascode drain jump at the start, and the ramp then took
  15 ns to recover. Transmission gates with dumps to the rail each side starts from fixed it.

## Sequencer outputs later than the preset
The preset starts 0.7 ns after the clock edge so that the sequencer has switched the bank roles
first. d_cosim's own output delay defaults to 1 ns, so in the first runs the roles switched about
1.2 ns after the edge, after zc_done had been cleared, and the lock of the bank leaving sampling
closed for a few hundred ps at the start of each transfer.
Fix: the d_cosim delay is set to 10 ps, like every other bridge delay, and the sequencer's outputs
now arrive about 0.25 ns after the edge.

## False detector edge at ss_cold
At ss_cold the residue chain ran away to the negative rail: every decision after the second was
-1, and r9 ended at -0.94 V. After a crossing the detector's comparison node still read crossed
when the set window opened, 4.8 ns after the edge, because the detector settles slowly from its
reset at -40 C. zc_done then set at once, the lock opened at the preset level, and each residue
started from the rail.
Fix, in part: the comparison node is held high, so zc low, by the same window (blankb) that keeps
zc_done from setting. A detector that really reads crossed after the window, as for an input beyond
full scale, still sets zc_done one detector delay later. The ss_cold offset run now resolves nine
decisions (0 1 -1 1 0 0 0 -1 0) instead of running to the rail, but with 91 mV of offset, and the
convert run at ss_cold still reads +0.13 V as over-range, so ss_cold is still open. The clamp's load
on the comparison node also moved the +0.44 V code at tt up by 1 LSB, from 2.44 to 3.44 LSB of error.

## Power bench operating point
With the detector clamp in place the power bench's operating point failed at tt, as the offset,
convert and wakeup benches had before at ss_cold. Fix: the power bench starts with uic like the
other benches that run the sequencer; it measures the second conversion, long after the start.

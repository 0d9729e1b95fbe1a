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
The timing logic started each preset 0.7 ns after the clock edge and took for granted that the
sequencer had switched the bank roles by then. d_cosim's default output delay of 1 ns broke that in
the first runs, and the lock of the bank leaving sampling closed briefly at the start of each
transfer. The sequencer's delay was then set to 10 ps, which hid the fault and did not mend it.
With the delay of kit cells at ss_cold (0.77 ns in d_cosim for a kit flop behind a 0.45 ns clock
tree, and kit buffers on its pins, 0.99 ns from clkb to ma) the inputs 0, 0 and -0.44 V gave
523, 522 and 68, an error of 3.44 LSB against 3 (convert_late at ss_cold on the timing logic of
dba8fa0). The preset there starts before the new roles reach the banks and the detector's tail.
Fix: the transfer clock waits for ma to change. A latch holds ma from before the rising edge, and
the transfer clock is clk & arm & (ma ^ held), so the preset, the blanking and the ramp follow the
new roles by the same margin at any delay. Every bench that runs the sequencer gives it 0.77 ns.
convert_late then gave 522, 521 and 68 (2.44 LSB) at 1.04 ns, and the same codes at 0.37 and
1.58 ns (doc/records.md, Sequencer delay).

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

## Codes at ss_cold, five attempts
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
- Attempt 4, the drawn core with the Cs switch boost able to follow outn (below): 2.44 LSB at every
  locked corner but ff_hot (1.44) with the lifting PMOS gated by sob, which broke the over-range;
  with it gated by sobd, 10.44 LSB at ss_cold and 1.44 at tt.
- Attempt 5, the boost lift set by an RC (below): 1.56 LSB at ss_cold, 1.44 at tt and ss_hot and
  2.44 at ff_hot, with the over-range read right. The row is met.
The common-mode fall on out and the StrongARM thresholds' dependence on it explained attempts 1 to
3 only in part; attempt 4's 10.44 LSB came from the N-side sampling capacitors joining outn late in
the ramp.

## Timestep too small beyond full scale
With trap integration the range bench stopped at ss_hot at 1.56 us, in the conversion of +0.55 V,
with "timestep too small" (`make test`). Beyond full scale no crossing comes and the ramp drives
out into the rails, where trap rings on the stiff nodes. Gear passed the same run (code 1023 with
ovr, `signoff sim signoff/spazc.toml range --corner ss_hot`).
Fix: the range deck sets gear for itself. The other benches keep trap with KLU, which takes about a
quarter less time.


## Gain bench: bank B read while its lock turned off
On the extracted core the gain bench gave bank B 2.0020 to 2.0030 at three corners and 2.0073 at tt
against 1.9994 to 2.0002 for bank A (`make test`, signoff/spazc_core.toml). B's charge was read
0.1 ns after its lock control fell, and its parasitic share came from the few mV that its plates
moved after that, which gave shares from -0.63 to 0.55 where bank A's transfer gives 0.27 to 0.33.
In the first ns after the control falls the lock is still turning off and out kicks by about
15 mV, so the charge read there is not yet the one the bank holds: read 0.1, 0.3, 1, 3 and 10 ns
after the edge on the same run at tt, B's gain is 2.0025, 2.0028, 1.9993, 1.9995 and 1.9996.
Fix: B's parasitic share comes from its own transfer, as A's does (0.28 to 0.32 at every corner),
and its charge is the mean over 2 to 10 ns after its lock opens. On the same runs B's gain is then
1.9995 (tt), 2.0010 (ss_cold), 1.9998 (ss_hot) and 1.9996 (ff_hot), with no change to the circuit.
Moving the 8 to 9 fF that couple the two banks' top plates in neighbouring array rows to ground
(an edited copy of the extracted netlist at tt) moved A's gain by -0.0005 and B's by -0.0012, so
that coupling is not what put B high.

## Detector delay on the drawn core
With signoff/spazc.toml simulating the extracted core, the offset at tt was 49.9 mV against 0.9 mV
on the schematic with estimated wire loads (`signoff sim signoff/spazc.toml offset --corner tt`).
The overshoot bench put it on the detector: 2.07 ns from the true crossing to zc, against 0.81 ns.
The detector cut from the extracted netlist into its own bench (zcd_delay at tt) gave 2.05 to 2.18
ns; with the wiring capacitance removed from its second stage (compare 21 fF, mirror 12 fF, zc
5 fF) it gave 0.94 to 0.98 ns, and with all wiring removed 0.76 to 0.80 ns. The current comparison
slewed 21 fF of wiring with 15 uA a branch.
Fix: the second stage is five times wider (XM7 and XM8 10 um, XM9 and XM10 2.5 um, XM20 1.5 um) and
the output inverter twice, 81 uA a branch at tt and 35 uA at ss_cold; the detector then takes 1.26
to 1.31 ns at tt, 1.63 to 1.73 ns at ss_cold and 1.04 to 1.07 ns at ff_hot on the redrawn core. A
width of eight times gained only 0.08 ns more. The compensation capacitor grew from 16.3 to 23.7 fF
to centre the per-transfer error, which the overshoot bench put at +16.5 (tt), +31.7 (ss_cold),
+29.4 (ss_hot) and +7.3 mV (ff_hot) before it.

## Cs switch boost that could not follow outn down from vdd
With the drawn core, convert at ss_cold gave code 1023 with ovr for +0.13 V and 259 for -0.2 V
(391.88 LSB, `signoff sim signoff/spazc.toml convert --corner ss_cold`), and the offset bench there
showed sub-ADC decisions of 0 for residues of -0.18 and -0.20 V. At the strobe out's common mode
stood 0.45 to 0.49 V against vcm at 0.54 V, and the StrongARM thresholds scale with the common mode
of their inputs against that of the taps. The common mode fell because the two sides ramped
unequally: 20.9 mV/ns on outp and 26.1 mV/ns on outn in transfer 1. Saving the sampling bank's
bottom plates and boosted gates showed why (the offset deck at ss_cold with those nodes saved): the
boost capacitor's bottom plate reaches out through an NMOS whose gate is the boosted gate itself,
which cannot pass a level above that gate less a threshold. With outn preset to vdd the gate sat at
1.30 V, 0.22 V above outn, and Cs group 1 of the N side stayed at 0.75 to 0.79 V, off outn, until
outn had fallen below about 0.8 V, 10 ns into the ramp. outn carried less load than outp until then.
Fix: a PMOS beside each of those NMOS (XMOTP3, XMOTN3), gated by sob, so that the bottom plate
follows out over its whole range and the gate rides a fixed boost above it.
The first form of that fix gated the PMOS by sob. Convert then met 3 LSB at every corner (2.44 LSB
at tt, ss_cold and ss_hot, 1.44 at ff_hot, `make test`), but the range bench read +0.55 V as 741 at
tt, 768 at ss_cold and 761 at ss_hot, where it read 1023 with ovr before, while +0.55 V alone
converted to 1023. The schematic gave 660 with the PMOS and 1023 without it (the range deck at tt,
with and without the two lines). Saving bank A's boost nodes through both conversions (the range
deck at tt with them saved) showed the N side's capacitor losing 0.2 to 0.4 V at every turn-on
with outn near vdd, and empty (12 mV) by the sample after the conversion of -0.55 V, with its gate
at 0.17 V and Cs group 1 at 1.12 V against outn at 0.33 V. The PMOS lifts the bottom plate to
outn as soon as so rises. XMOXN1, gated by so, pulls the pass gate of XMOTN2 down only to the
bottom plate, and cannot once the plate is above so less a threshold, so the boosted gate is never
joined to the capacitor's top, and the capacitor drains through XMOXN2 and XMOXN1 into its own
bottom plate. Cutting the refill with a PMOS gated by so did not help (640 at tt and 657 at ss_hot,
and convert at ss_cold 13.44 LSB).
Fix: the PMOS gates take sobd, which falls about 4 ns after so rises (a slow inverter, XMSD1 to
XMSD3; delay from a deck of that inverter with its load at three corners, not kept), and rises
with sob, so the bottom plates are lifted only once the boost has reached the gates. The range
reads 1023 with ovr again (`signoff sim signoff/spazc.toml range --corner tt`, and ss_hot), but
convert at ss_cold reads 10.44 LSB, -0.44 V giving 60 against 70
(`signoff sim signoff/spazc.toml convert --corner ss_cold`); why was not traced.

## Boost lift late at ss_cold
With sobd from the slow inverter, convert at ss_cold read 10.44 LSB: -0.44 V gave 60 and -0.05 V
464 where the zero code and the LSB put 70.4 and 469.8. A copy of the convert deck with -0.05, -0.44
and 0 V, with the sub-ADC decisions, out, its common mode and both banks' top plates saved, set the
residue at each strobe against 2 r - d Vr from the one before, at ss_cold and at ss_hot. At ss_hot
every transfer was within +25 mV of it. At ss_cold some were 92 to 106 mV low: in the conversion of
-0.05 V the fourth residue was -0.264 V against -0.172 V, the sub-ADC then read it as d = 0 with
out's common mode at 0.443 V, and the next residues left +-0.5 V. The sub-ADC bench at ss_cold
gives thresholds of +-125.5 mV with its inputs' common mode at 0.54 V and +-185.5 mV with 26 wrong
decisions at 0.44 V (`signoff sim benches/records.toml subadc --corner ss_cold --at
vcm=0.54,0.44,0.40`). Bank A's boost nodes through that transfer (the same copy, nodes saved) showed
why: so rose 1 ns before the preset took outn to vdd, and sobd fell only 13 to 14 ns later, 6 ns
into the ramp, because the 16 um long pull-down of the slow inverter carries little current at -40 C
on slow parts (4 ns at tt). Until then only the NMOS beside the lifting PMOS carried the boost
capacitor's bottom plate, up to 0.57 V; gon stood at 0.9 to 1.2 V against outn at 1.08 V, and the
N-side Cs groups stayed at 0.42 to 0.64 V, off outn, until 11 of the ramp's 13 ns had passed (plate
to out up to 519 mV). outn fell at 40 mV/ns against 21.5 mV/ns on outp and out's common mode fell
by 100 mV.
Fix: sobd = !(so & sdr), with sdr a copy of so through 10 kohm of rppd onto 300 fF of cap_cmim
(XRSD, XCSD, XMSD1 to XMSD4), so the delay comes from an RC that moves little over the corners. In
the converter sobd then falls 3.1 ns after so at tt, 4.5 to 4.9 ns at ss_cold, 4.0 to 4.5 at ss_hot
and 2.0 to 2.6 at ff_hot, and the N-side plates keep within 78 mV of outn from 1 ns into the ramp
at ss_cold and within 7 mV at the other corners (the copy of the convert deck with the boost nodes
saved). With 400 fF, 4 ns at tt, the plates were still 550 mV off at ss_cold 1 ns into the ramp.
At block level `make sampling` now prints the lift delay, which follows the out switch's closing
by 0.7 to 1.2 ns at every corner.
convert: 1.44 LSB at tt, 1.56 at ss_cold, 1.44 at ss_hot and 2.44 at ff_hot, and 0.44 LSB at ss,
1.32 V, -40 C; range: code 0, and 1023 with ovr, at every corner (`make signoff`, and `signoff sim
signoff/spazc.toml convert --corner ss_cold --at vdd=1.32`). Out's common mode at the ramp's stop was
still 0.47 V at ss_cold against 0.54 V at vcm (0.55 V at tt); the cause, a lift still too late, is
in section Sub-ADC threshold past the redundancy at ss_cold.

## Gear stalled too
With the drawn core and the boost PMOS the range deck, already on gear, stopped at tt with
"timestep too small" at 347 ns, in the sample before the first conversion (`signoff sim
signoff/spazc.toml range --corner tt`). The same deck with steps of up to 0.05 ns ran through that
point, and up to 0.5 ns ran the whole record (code 0, and 1023 with ovr).
Fix: the range deck's transient steps are 0.5 ns.

## Gain bench stopped on vrefp
To save time the gain deck's steps were allowed up to 1 ns (the default is its 0.05 ns print step).
With the boost lift set by an RC, 4 of the 20 mismatch samples at tt then stopped with "timestep
too small" on vrefp, at 255 to 520 ns (`make signoff`); with steps of up to 0.5 ns 2 of 20 did
(`signoff sim signoff/spazc.toml gain --corner tt --samples 20`), and with gear and steps of up to
1 ns all 20 ran but the nominal run at ss_hot stopped the same way (`signoff sim
signoff/spazc_core.toml gain --corner ss_hot`). With 0.05 ns steps and trap all 20 samples and all
four corners ran (the same two commands).
Fix: the gain deck keeps its 0.05 ns steps. The overshoot deck, which has no mismatch run, steps
up to 1 ns and ran at every corner.

## Looser tolerance stopped on vrefp too
To bring CI under 30 minutes, `make signoff` ran with a relative tolerance of 2e-4 for every bench
but the gain deck: 22 min 53 s and 172 CPU-minutes against 229 for the clean-clone CI of 7c5a6fa.
The wakeup run at ss_cold stopped at 1.56 us and the overshoot run at tt with "timestep too small"
on vrefp, as the gain deck had with longer steps, and the overshoot figures moved by up to 1.8 mV
(strobe shift at ff_hot) against 0.3 LSB allowed for a change of options, while the convert codes
moved by 1 LSB at two inputs at ss_hot. Not kept; CI took 31 min 7 s and 29 min 28 s in two
clean-clone runs without it (pending as ci-time).
vrefp carries the boost refill PMOS of every out switch, whose bulk is the boosted top plate, so a
top plate below vrefp would forward-bias that junction. In the gain run that stopped at ss_hot (gear,
steps up to 1 ns, with vrefp and both banks' boost plates saved) every boosted plate stood 0.3 to
0.4 V above vrefp and every saved node was still when the step collapsed at 161.16 ns, 4.7 ns after
arm rose, so that junction is not the cause there; the cause was not found.

## Planted layout fault refused by the extraction
The first clean-clone CI run with the extracted core in signoff/spazc.toml (of 5797b89) ended with
exit 2: the planted array-swap fault's build, `make layout`, now also ran `signoff extract`, whose
match refused the swapped array, so the build failed and signoff counted no catch.
Fix: the fault builds `make gds`, the layout and the cells LVS compares it with, and LVS catches it
(`signoff run signoff/spazc_core.toml --only faults`, and the clean-clone run of 68f550c).

## Input switch off on the drawn N side at ss_cold
With the input switches drawn in the core, the first runs of the new gain deck at ss_cold sampled
on the P side only: the N side's boosted gate stayed at 0 V through every sample, and out read
+0.26 to +0.46 V where the inputs were +-0.1 V (the deck at ss_cold with the switch nodes saved).
As trk rises, XMX1 must pull pgate down against XMX2, whose gate is still low, to turn XMT2 on. On
the N side pgate stayed near 1.0 V while the capacitor's bottom plate rose to 0.47 V through XMX1,
whose gate drive fell with it. The drawn N side carries 11.4 fF on pgate and 22 fF on each
capacitor plate, against 8.0 and 17 to 18 fF on the P side and 2 fF estimated in the schematic,
which turned both sides on (gates at 1.47 and 1.55 V). The converter was hit as well: the offset
bench at ss_cold read 0.3 mV with all nine decisions 0 (`signoff sim signoff/spazc.toml offset
--corner ss_cold --samples 0`).
Fix: XMX1 is 1 um, as the lock boost's XMLX1 against its 0.5 um PMOS. Widened in a copy of the
extracted netlist first, then in the cell with the core drawn again, it turns both sides on at
ss_cold; the offset bench there reads 10.9 mV and the gain deck samples both sides at every corner.

## Gain deck on the core alone
These were met while the gain deck on the drawn core was built, each in the deck at tt or ss_cold
(`signoff sim signoff/spazc_core.toml gain --corner C`, and copies of a run's deck with one thing
changed). Each moved the gain through the charge read, not through the circuit.
- With the detector tail on the other bank's pair while a bank's charge was read, and the
  parasitic share taken from its transfer with its own pair on, the gains read 0.04 % (A) and
  0.014 % (B) higher than with the tail on the sampling bank's pair, in an early form of the deck.
- Read in the first halves after the start, both gains came out 0.1 to 0.2 % high at tt. Each lock
  that closes moves vtop by tens of mV and its string takes about 25 ns to recover, so vtop stood
  60 mV apart at the two levels, and the 3 to 9 fF between the two banks' top plates turn what vtop
  does during a transfer into charge on the MDAC. With nine halves, of which the last two of each
  bank are read, eleven move no gain by more than 0.0005 %.
- With the lock opened 0.5 ns before the input switches, their charge moved out and the top plates
  after the lock had opened, by 1.2 mV at one level and 1.8 mV at the other at tt, so the charge
  leaned on the share read from the ramp. The input switches now open first.
- With a sample of 15 ns, the other bank's Cs, which had just joined out through their boosted
  switches, still lagged out by 0.2 V at ss_cold when the input switches opened, and out moved by
  50 mV and the top plates by 36 mV before the read: bank A read 1.9965. A sample of 25 ns gave
  2.0000, and 35 and 45 ns both 1.9987.
- With the other bank joining out and closing its lock as the transfer starts, as in the
  converter, its top plates still held what its own transfer had left past the fixed ramp stop,
  and jumped to vtop while the MDAC floated. Through the coupling between the banks' top plates
  this moved the MDAC by an amount that follows the level of the other bank's last transfer, and
  the gains read 1.9909 (A) and 2.0039 (B) at tt.
Fix: the tail is on the sampling bank's pair from its sample on, the other bank joins out and
closes its lock as the sample starts, the sample lasts 35 ns, and the input switches open 0.5 ns
before the lock. The gains then read 1.99988 (A) and 2.00086 (B) at tt and 1.99872 and 1.99947 at
ss_cold (Recorded block runs, section Gain on the drawn core alone).

## Model above the transistors at ss_cold
The first model took its gains and per-transfer errors from a bench-driven transfer run in the
manner of the overshoot bench: groups of sample, A to B and B to A with d = 0, at fixed levels
(`signoff sim signoff/spazc.toml convert`, before the input switches and the bias moved into the
core). Its codes at ss_cold stood 1 to 4 LSB above the transistors' (71, 318, 472, 524, 658 and 973
against 70, 316, 471, 522, 654 and 971), 2 LSB at tt and, in a later form, 1 LSB at ff_hot.
- Errors for d = +1 and -1 in the same run, with the controls of each group set for them, differed
  from the d = 0 errors by 0.5 to 2 mV at tt (B to A with d = +1 erred -5.2 mV against -3.4 mV).
  Tables for each bank and d brought tt and ff_hot to 1 LSB; ss_cold stayed at 4.
- The first transfer of the run, 150 ns after pd fell, erred 3.3 mV more than the same level did
  later in the run at ss_cold (14.80 against 11.52 mV, a run with every group twice), while the bias
  lines settled. Starting the groups 335 ns after pd left ss_cold at 3 LSB.
- Two transistor conversions of +0.13 V at ss_cold, read transfer by transfer, showed the cause of
  the rest: inside a conversion the detector and the lock are 0.08 to 0.1 ns faster on B to A
  transfers than on a B to A that follows a sample (lock 1.94 to 1.96 ns after the crossing against
  2.03 to 2.08 ns), and the errors are 3 to 5 mV lower. A bench group of two transfers after a sample
  never reaches that state. The drawn core's 3 to 9 fF between the banks' top plates also carry what
  vtop does from one transfer to the next.
Fix: the blocks are characterised from three conversions through the sequencer, of inputs that
convert does not compare (+0.29, -0.36 and +0.07 V), with every transfer read: the MDAC bank's
charge before its clock, out at the true crossing of its plates, and the sampling bank's charge at
the end of the clock. The gain of each direction is the slope of out at the crossing against the
charge, with an intercept for each d, and the errors are a line against output level for each bank
and d. With two conversions (+0.29 and -0.36 V) the model came within 1 LSB at ss_cold and ss_hot
and 2 at ff_hot, but at tt the residues of both stayed positive after their first transfers and the
B to A levels of each d spanned too little for a slope, so the bench stopped; the third input
(+0.07 V) gives both signs at every corner. Its model differences are 1 (tt), 2 (ss_cold), 1
(ss_hot) and 2 (ff_hot) LSB, against the 2 LSB of the specification.

## Transfer run stopped on vrefp at ff_hot
The bench-driven transfer run stopped at ff_hot with "timestep too small" on vrefp, 26 ns into its
first A to B transfer (trap, steps of up to 1 ns). The same deck with the groups in another order
ran through, and with gear it ran too, its errors within 0.25 mV of trap's. The node was not traced
further (as for the gain deck and the looser tolerance above). Fix: the convert and sndr commands
run a transfer run that stops this way again with gear and print that they did.

## Sub-ADC thresholds outside the staircase at ss_cold
The first threshold run stepped 2 mV through 95 to 155 mV on each side and stopped at ss_cold: at
the common mode that out has at the strobe there (0.45 to 0.47 V), the comparators trip at +-182
mV. Fix: a coarse staircase through 40 to 260 mV in 10 mV steps, then a fine one in 1 mV steps
through the step where each comparator changed.

## Icarus stopped on the model's error tables
With the error tables held as queues read by automatic functions, vvp stopped with a segmentation
fault before its first conversion. Fix: the table functions are static and clear their queues.

## Sub-ADC threshold past the redundancy at ss_cold
convert_band at ss_cold (the sequencer behind kit cells; 0 V, 0 V, then +0.3995 to +0.4015 V in
0.5 mV steps) gave 927, 927, 927, 1023 and 1023, the last two with ovr: 91.4 LSB against 3
(`signoff sim signoff/spazc.toml convert_band --corner ss_cold`). Each of these conversions decides
d = +1, +1, 0, and from +0.4005 V the third residue (0.256 V) was read as d = 0, so the fourth lay
past 0.5 V and every later transfer doubled its excess. A copy of the deck with 0 V and +0.4005 V,
with out, the strobe and the decisions saved (not kept), put out's common mode 67 to 98 mV below
vcm at every strobe after the first transfer. Each StrongARM weighs its signal pair and its tap
pair by their gm, so its threshold follows out's common mode: the sub-ADC alone at ss_cold, out
driven through 300 ohm, trips at +128 mV with out at vcm, +193 mV 50 mV below it and +289 mV 100 mV
below it (a bisection deck, not kept). Splitting the comparator's tail into a current-limited tail
for each pair did not help: +190 to +260 mV at 50 mV below vcm (same deck).

Why out sat low: out's common mode fell about 70 mV in the first 2 ns of each ramp and 20 mV at
its stop. Current probes in a copy of the deck showed the ramp's source and sink both carrying
35 uA and out's two sides ramping at 20.9 and 20.6 mV/ns, so the sink did not outrun its source,
as section Boost lift late at ss_cold had first read it. The charge went into the sampling bank's
N-side Cs group 1: sobd fell 4.9 ns after so, in the last ns of the preset, so while the preset
held outn at vdd gon stood at 0.33 to 0.89 V, the out switches stayed off and the group stayed
near vrefn (0.33 to 0.35 V). When the boost came, 1 ns into the ramp, the group took 143 fC from
outn.

Fix: sdr gets 10 kohm onto 110 fF instead of 300 fF, and two inverters square it before the NAND,
so that the lift comes in the preset: 1.6 to 3.3 ns after so in the converter (ff_hot to ss_cold),
1.3 to 2.6 ns after the N-side pass gate and 1.8 to 2.3 ns before the ramp, with the N-side group
within 60 mV of outn as the ramp starts at ss_cold against 689 mV before (copies of the deck with
bank A's boost nodes saved, at each corner). The first try, 5 kohm onto 300 fF behind the inverters,
lifted 4.1 ns after so at ss_cold; out's common mode at the strobes came to 12 to 32 mV below vcm,
convert_band to 2.62 LSB, but convert at ss_cold read 3.44 LSB (-0.44 V gave 66 against a zero
code of 520). 2.5 kohm onto 300 fF loaded the so driver, and the P-side boost came later.
With 10 kohm onto 110 fF, out's common mode at the strobes of the convert characterisation lies
-33.8 to +22.3 mV from vcm at ss_cold and +7.5 to +47.1 mV at the other corners, the model's
thresholds at its mean are +-127.5 mV at ss_cold (+-231.5 before), convert_band reads 928 to 930
(2.62 LSB), convert 1.44 to 2.56 LSB, and range gives 0 and 1023 at every corner (clean-clone CI of
9a2e691).

## Out switch boost too low near negative full scale at ss_cold
convert_negative at ss_cold (the sequencer behind kit cells; 0 V, 0 V, then -0.46 to -0.49 V in
10 mV steps) gave 521, 521, 46, 35, 24 and 13: 6.24 LSB against 3 (`signoff sim
signoff/spazc.toml convert_negative --corner ss_cold`, on the bank with 490 fF out boost
capacitors). Every residue stayed inside +-0.5 V and every decision was right within the
redundancy. A copy of the characterisation deck with both banks' bottom plates, boost nodes and out
saved (not kept) split each transfer's error: transfers that end near -0.45 V lost 5 to 7 mV against
those that end near 0 V, 3.5 mV of it in the charge that the receiving bank held and the rest at
the lock and in a slower ramp. In the drawn core the receiving bank's N-side out switches had only
0.58 to 0.61 V of boost (gate above the boost capacitor's bottom plate), the P side 0.64 to 0.67 V,
against 0.70 to 0.78 V on the switches bench: the N side forms its boost while the preset holds outn
at vdd, and the extracted gate and boost wiring (26 to 38 fF on each of gop, gon, topp and topn)
shares its charge. When a residue ends far below vcm, outn crosses near vcm + 0.2 V, where the body
effect is largest; a 14 um switch with 0.6 V of boost measured 2.5 kohm there at ss_cold against
0.3 to 0.5 kohm with 0.7 V (a DC deck, not kept). The N-side Cs bottom plates lagged outn by
13.6 to 16.6 mV at the lock, and outn's ramp slowed from 27.7 to 18.5 mV/ns as they attached, so
crossings early in the ramp came at a lower slope and overshot less. The switches bench formed every
boost with out at vcm - 0.3 V, so it showed neither the N side's loss nor the difference between
the sides; it now forms the boosts at the preset's levels, as the converter does, and prints both.

Fix: XCBOP and XCBON from 490 fF (18 um) to 1.36 pF (30 um, the widest square that the kit's
generator draws). On the switches bench at ss_cold the boost rose from 0.69 to 0.72 V to 0.75 to
0.76 V and the N-side switch from 321 to 668 ohm to 203 to 337 ohm over vcm +- 0.3 V. In the
drawn core the receiving bank's boost now stands 0.71 to 0.73 V above the bottom plate on the N side
and 0.72 to 0.73 V on the P side in the conversions of -0.46 to -0.49 V (a copy of the
convert_negative deck of the clean-clone CI run of 53bd978 with both banks' boost nodes saved, not
kept). convert_negative at ss_cold reads 525, 524, 51, 40, 30 and 20, 2.72 LSB; its mirror, +0.46 to
+0.49 V, reads 995, 1005, 1015 and 1023 with ovr (the last clipped, within 0.52 LSB before it),
convert_late 1.44 LSB and convert_band 1.00 LSB (`signoff sim` of each at ss_cold, and `make
ends`). Near both ends, at every corner, no code that is not clipped errs by more than 2.72 LSB
(doc/records.md, Both ends of the input range). The larger capacitor refills from empty in 56 ns
at ss_cold against 20 ns, inside the next transfer, in which its out switches are off, and the
bank's largest switching stress at ff_hot rose from 1.727 to 1.736 V (XMOTP3) and from 1.707 to
1.718 V (XMOTN1) (`make stress`).

# Recorded block runs

These runs are longer sweeps of single blocks, kept out of CI. They use `benches/records.toml`,
which has the locked corners plus sf and fs at 1.2 V and 27 C. All figures are from the schematic.

## Detector trip point

`make zcd-trip`, that is `signoff sim benches/records.toml zcd_trip --corner C --at vdd=1.08,1.32`
for each corner and then `signoff sim benches/records.toml zcd_trip --corner tt --samples 10`.
The bench holds both banks' top plates around vtop (vdd/2 + 0.15 V), steers the tail to pair A and
sweeps bank A's differential input, then steers it to pair B and sweeps bank B's. The trip point is
the input at which zc crosses vdd/2. Pair B trips at the same input as pair A at every corner
without mismatch, so the table gives one value. The input capacitance is read at 10 MHz with a
differential drive, once on the selected pair and once on the idle pair. The noise is an estimate
from .noise, referred to the input by the low-frequency gain of the comparison node.

| Corner | Trip at 1.08 V (mV) | Trip at 1.32 V (mV) | Input capacitance, selected and idle, 1.08 V (fF) | Current at the trip, 1.08 and 1.32 V (uA) | Noise at 1.08 V (uV rms) |
|---|---|---|---|---|---|
| tt | -0.01 | -1.22 | 129 and 33 | 220 and 251 | 124 |
| ss_cold | +0.14 | -0.78 | 137 and 32 | 188 and 214 | 94 |
| ss_hot | +1.57 | -0.01 | 119 and 33 | 216 and 244 | 173 |
| ff_hot | -0.16 | -1.64 | 124 and 34 | 253 and 289 | 173 |
| sf | +0.11 | -1.14 | 126 and 33 | 217 and 248 | 126 |
| fs | -0.13 | -1.26 | 132 and 34 | 222 and 253 | 126 |

Every trip point is within the 2 mV budget. At tt and 1.2 V (`signoff sim benches/records.toml
zcd_trip --corner tt`) the trip is -0.64 mV and the detector draws 234 uA at the trip point and
233 uA with both inputs at vtop, of which 196 uA is the tail. The rest is the second stage, about
15 uA a branch.

With both inputs at vtop the tail drain sits at 198 mV at ss_cold, 74 mV above the saturation
voltage that the model reports for the tail (124 mV), and the tail carries 173 uA. The tail is
saturated there. It carries less than 200 uA because its drain is 0.22 V below the reference
diode's and the 20 units' output conductance is about 0.12 uA/mV. At tt the drain is
at 316 mV (saturation voltage 154 mV) and the tail carries 196 uA.

Idle (both enables low) the detector draws at most 0.13 uA (ff_hot, 1.32 V) with zc at vss, and
0.11 uA there once vbz is clamped by the bias cell's power-down.

The random trip offset over 10 samples at tt is 3.3 mV sigma for pair A (-7.1 to +5.4 mV) and
2.6 mV sigma for pair B, against a budget of 1.0 mV. The pair alone accounts for about 1.6 mV
(24 um by 0.5 um a device), and the small second-stage mirrors for most of the rest. A trial with
four times the area in the PMOS load diodes and copies and in the NMOS mirror reached 2.4 mV but
slowed the detector by 0.3 ns at tt and ss_cold, so it was not kept. Reaching 1.0 mV needs about
four times the pair area as well, which by the same scaling costs roughly 0.5 pF a side at the
input (an estimate, not simulated).

## Detector delay

`make zcd-delay`, that is `signoff sim benches/records.toml zcd_delay --corner C` and then
`signoff sim benches/records.toml zcd_delay --corner tt --samples 10`. Bank A is modelled as its
capacitors (400 fF from out and 400 fF to a fixed level a side) with the pair's gates on the top
plates. The plates are locked to vtop through a 150 ohm bench switch that opens at 1 ns, the tail
moves from pair B to pair A at 2 ns, out jumps to the rails at 3 ns and ramps back from 5.5 ns.
Bank B's plates are held at vtop through 150 ohm. holdb rises at 5.5 ns and zc drives 8 fF. The
delay runs from the true crossing of the top plates to zc at vdd/2, for top-plate slopes of 14 to
18 mV/ns. The tail figures are read at the crossing, and the steering step is the change of the
floating plates between just before and 0.9 ns after the tail moves.

| Corner | Delay (ns) | Tail drain, saturation voltage (mV) | Tail current (uA) | Plate common mode at the crossing (V) | Steering step, common mode (mV) |
|---|---|---|---|---|---|
| tt | 0.84 to 0.89 | 304, 154 | 194 | 0.733 | -16.3 |
| ss_cold | 1.12 to 1.21 | 188, 124 | 171 | 0.676 | -13.8 |
| ss_hot | 1.15 to 1.26 | 226, 181 | 184 | 0.675 | -14.7 |
| ff_hot | 0.66 to 0.68 | 417, 181 | 212 | 0.790 | -19.5 |

The slow corners miss the 0.9 ns budget by up to 0.36 ns. Most of the delay is the comparison node
slewing from near vdd to the inverter threshold with about 15 uA a branch. Doubling the branch
current gained about 0.1 ns at ss_cold (1.04 to 1.11 ns) for 30 uA more, and a lower mirror
voltage or a skewed output gate bought speed only by moving the trip point by 2 to 6 mV, which
the trip budget does not allow.

Without mismatch the steering puts no differential step on the floating plates (below 0.02 mV at
every corner). Over 10 samples at tt the differential step ranges from -0.36 to +0.16 mV
(0.15 mV sigma), and the common-mode step is -16.6 to -15.9 mV. The delay over the same samples
spreads from 0.36 to 1.21 ns, because each sample's random offset shifts the trip along the
16 mV/ns slope.

## Ramp

`signoff sim benches/records.toml ramp --corner C`, bias and ramp alone on 1.2 pF a side, the
core's load on out. The rate change is the spread of the rate over six 0.2 V steps from -0.6 to
+0.6 V differential. The stop delay runs from run at vdd/2 to the last time the current into
either load leaves 10 % of its ramp value. The switch resistances are the largest over the same
window, the source's transmission gate and the sink's switch at the cascode source.

| Corner | Rate (mV/ns) | Rate change (%) | Stop delay (ns) | Source switch (ohm) | Sink switch (ohm) | Current into the load (uA) | Bias settling after pd (ns) |
|---|---|---|---|---|---|---|---|
| tt | 40.70 | 0.59 | 0.236 | 188 | 210 | 24.5 | 66 |
| ss_cold | 37.94 | 1.26 | 0.264 | 1529 | 307 | 25.1 | 67 |
| ss_hot | 36.72 | 0.94 | 0.271 | 470 | 336 | 24.4 | 73 |
| ff_hot | 44.18 | 0.59 | 0.304 | 84 | 188 | 24.0 | 66 |

The sink now steers at the source of its regulated cascode, where the switches sit near vss with
a full gate drive, and the cascode that is switched off stops as its source node floats up. The
source still steers with a transmission gate at its drain, twice as wide as in the first cut. Its
resistance at mid-rail at ss_cold fell from 2.8 to 1.5 kohm, and the rate change there from 3.1 to
1.3 %, which is still over the 1 % budget. The stop delay is over the 0.2 ns budget at every
corner. At the 1.08 V corners the source's gate sets it, and at tt and ff_hot the sink's floating
cascode source does. A gate-switched source cascode and a regulated source cascode were tried and
dropped. The first moved the cascode gate line by 18 mV and vbp by 3 mV at each start, which changed the
source current by 7 % over a ramp at tt. The second needs an amplifier whose output reaches below
its input by more than an NMOS threshold.

The sink's replica drain (vbnc) now sits near 0.18 V instead of 0.13 V, because at 0.13 V the sink
was at the edge of saturation and its current followed ny by 1 % per 6 mV.

### Cascode loop

`signoff sim signoff/spazc.toml rampstab --corner C`. The loop of the sink cascode amplifier is
broken at its input with a Tian probe across the rppd XRS, with outn held at 0.26 V and at
vdd - 0.1 V and the ramp running.

| Corner | Loop gain, outn low (dB) | Loop gain, outn high (dB) | Unity gain (MHz) | Phase margin (degrees) |
|---|---|---|---|---|
| tt | 17.3 | 21.5 | 38 to 46 | 61.7 to 66.1 |
| ss_cold | 12.1 | 18.0 | 42 to 51 | 63.3 to 70.4 |
| ss_hot | 13.5 | 20.0 | 30 to 39 | 64.5 to 73.0 |
| ff_hot | 19.3 | 21.9 | 34 to 41 | 61.4 to 64.7 |

The loop needs no compensation. Its gain is low, so ny still moves by about 6 mV over the output
range.

### Power-down

`signoff sim benches/records.toml ramp_pd --corner C` holds pd high with each state of run and
preset and prints the worst leakage of bias and ramp together and how far the bias lines
(vbp, vbpc, vbn, vbnc, vbz) sit from their clamp rails. The leakage is 0.33 nA at ss_cold, 3.7 nA
at tt, 8.4 nA at ss_hot and 150 nA at ff_hot (142 nA in the first cut), and every bias line is
within 0.04 mV of its rail.

## Bank switches

`make switches`, that is `signoff sim benches/records.toml switches --corner C` for each corner.
The bank starts powered down, so every boost is charged from the operating point. Each switch then
carries a small current step (20 uA, 80 uA for a lock) at its real node level, and the resistance
is the voltage step across it over the current. The out switch boost is its gate above out. The
four groups and both sides give equal figures, so one of each is listed.

| Corner | Lock at vtop (ohm) | Out switch at vcm - 0.3, vcm, vcm + 0.3 V (ohm) | To vrefp, PMOS (ohm) | To vrefn, NMOS (ohm) | Lock boost (V) | Out boost (V) |
|---|---|---|---|---|---|---|
| tt | 62 | 151, 184, 223 | 496 | 402 | 1.04 | 0.75 |
| ss_cold | 88 | 263, 372, 511 | 784 | 707 | 0.95 | 0.71 |
| ss_hot | 90 | 211, 303, 388 | 743 | 622 | 0.95 | 0.70 |
| ff_hot | 55 | 113, 128, 145 | 349 | 309 | 1.12 | 0.78 |

The lock stays under 150 ohm at every corner, with the plate 7 mV from vtop at ss_cold. A
reference switch settles a group of 200 fF with a time constant of 0.16 ns at ss_cold.

## Bank sampling lag and lock

`make sampling`, that is `signoff sim benches/records.toml sampling --corner C`. The boost
capacitors start empty. After one clock the bank samples, outp is preset to vss and outn to vdd
in 0.4 ns, then both ramp at 20 mV/ns a side and lk falls as they cross vcm. Each top plate carries
160 fF for the detector. Once the lock is open the top plates follow out with the ratio k, so two
points on the free ramp give the level that the held charge stands for. The lag is the time from
that level on the ramp to lkb at vdd/2. The lock opening runs from lkb at vdd/2 to the lock
channel resistance at ten times its value during the ramp.

| Corner | Sampling lag (ns) | Lock opening (ns) | Lock closing (ns) | Out switch closing (ns) | Boost refill from empty (ns) | Lock current in the preset (mA) | Boost dip in the preset (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.047 | 0.037 | 0.35 | 1.56 | 11.0 | 1.19 | 0.3 |
| ss_cold | 0.090 | 0.045 | 0.57 | 2.08 | 20.4 | 1.17 | 0.4 |
| ss_hot | 0.086 | 0.048 | 0.56 | 1.64 | 18.6 | 1.23 | 0.1 |
| ff_hot | 0.036 | 0.030 | 0.27 | 0.96 | 7.0 | 1.19 | 0.4 |

The lag changes by 0.054 ns over the corners, inside the 0.1 ns of the offset budget, and the lock
opens within 0.05 ns at every corner. The closing times run to 90 % of the settled boost. The
boost holds through the preset, while the p-side plate moves up to 95 mV off vtop. The lag was
run with out crossing vcm only. Away from vcm the out switch resistance changes by 110 to 140 ohm
at ss_cold, in opposite directions on the p and n sides.

## Bank terminal voltages

`make stress` runs this bench, `signoff sim benches/records.toml stress --corner ff_hot`, and the
one of the next section. The bank samples,
takes a preset edge through its locks, then serves as the MDAC for d = +1, -1 and 0, and is powered
down, with out held at vss and at vdd in each state. A post script reads every node of the bank
and prints the largest gate-source, gate-drain and drain-source voltage over its 42 MOS devices.
The held figures leave out the 1.5 ns after each control edge but keep the preset edges.

| Figure | Held states and preset edges | Whole record |
|---|---|---|
| Gate-source (V) | 1.325 (XMODP1) | 1.783 (XMLX1) |
| Gate-drain (V) | 1.330 (XMODP1) | 1.725 (XMOXP1) |
| Drain-source (V) | 1.321 (XMOTP1) | 1.713 (XMOTN1) |

While held, the worst case is the cascode of the out switch pull-down. A preset edge couples
through the overlap of the off switches and pulls its drain 10 mV below vss for a few 100 ps.
The whole record is not within 1.32 V. When a boost switches on, the bottom plate of its capacitor
floats between lkb (or sob) falling and the gate reaching the bottom-plate switch, and it dips to
about -0.46 V for about 0.1 ns. That puts 1.7 to 1.8 V across the pass devices. A control order
in which lk rises before lkb falls would remove the dip. A helper NMOS from the bottom plate to
vtop, gated by lk, was tried and removed, because it lifted the plate before the gate had charged
and left the n-side out boost stuck off at ff_hot. The dip is not fixed yet.

## Ramp and input switch terminal voltages

`signoff sim benches/records.toml stress_out --corner ff_hot`, the second run of `make stress`,
and once at tt. The bias block feeds the ramp, and both input switches share out with it, loaded
by 1.2 pF a side, as in the converter. The switches track vdd/2 + 0.25 V on inp and
vdd/2 - 0.25 V on inn through 1 kohm for 30 ns and hold, then the ramp presets out (outp to vss,
outn to vdd), runs for 54 ns and stops. A bench switch then holds out at the rails through
50 ohm, outp at vdd and at vss, each with run low and high. The conversion is repeated with the
input swapped, and the bias is powered down twice, once with outp at vss and once at vdd. Out
stands still in power-down. The post script prints the bank's figures for each block over its 20
and 22 MOS devices. The held figures leave out the 1.5 ns after each control edge, and with it the
preset's pull of out to the rails.

| Figure | Ramp, held | Ramp, whole record | Input switches, held | Input switches, whole record |
|---|---|---|---|---|
| Gate-source at ff_hot (V) | 1.320 (XMSN) | 1.334 (XMSPN) | 1.320 (XMC1) | 1.598 (XMX1) |
| Gate-drain at ff_hot (V) | 1.340 (XMN2D) | 1.348 (XMN2D) | 1.320 (XMI1) | 1.546 (XMX1) |
| Drain-source at ff_hot (V) | 1.464 (XMP2) | 1.464 (XMP2) | 1.320 (XMI2) | 1.394 (XMD1) |
| Gate-source at tt (V) | 1.200 | 1.212 | 1.200 | 1.537 |
| Gate-drain at tt (V) | 1.291 | 1.332 | 1.200 | 1.509 |
| Drain-source at tt (V) | 1.403 | 1.403 | 1.200 | 1.406 |

The script also lists every device and kind beyond 1.32 V with its state and its largest drain
current while beyond. A reading within 5 mV over the limit comes from out held through 50 ohm
against the ramp current and is named but not counted. At ff_hot these exceed 1.325 V:

- XMP2, the source cascode, 1.464 V drain-source in power-down, held. When vbp and vbpc are
  clamped to vdd, px floats between two off devices and the overlap of XMP1 (55 um) lifts it
  0.14 V above vdd, while qp sits at vss through the dump. px has decayed only to 1.366 V at the
  end of each 24 ns of power-down in the bench, and a longer power-down was not simulated. XMP2's gate is at vdd and it carries up to 2.4 uA of subthreshold current as
  px decays. At tt it reaches 1.403 V with 0.4 uA.
- XMN2D and XMN2, 1.348 and 1.340 V gate-drain, held, with no current (under 0.1 uA). gn floats in
  power-down and sits 20 to 30 mV below vss until about 35 ns into the wake-up, while the drain
  is at vdd or outn is.
- XMX1 of the input switch, 1.598 V gate-source and 1.546 V gate-drain for about 70 ps at each
  track edge, with up to 0.2 mA. The bottom plate of the boost capacitor dips to -0.28 V between
  XMC2 opening and XMT1 closing, the same dip as in the bank's boosts. At the hold edge XMD1 sees
  1.394 V drain-source and XMC2 1.394 V gate-drain for about 20 ps, with up to 0.2 mA.
- At edges only, 1.327 to 1.354 V are reached by XMSPN, XMSPP, XMDPP, XMDPN, XMDUMN and XMPRN of
  the ramp and by XMC1, XMS, XMT2, XMX2, XMD2, XMI1 and XMI2 of each input switch.

The input switches stay within 1.32 V in every held state. The boosted gate reaches 2.19 V against
vss at ff_hot, which this bench does not judge. The ramp meets the limit while held except in
power-down and the first 35 ns of the wake-up, where XMP2 carries current and no sizing comment
claims the exception. Nothing has been changed in either cell.

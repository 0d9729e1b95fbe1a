# Recorded block runs

These runs are longer sweeps of single blocks, kept out of CI. They use `benches/records.toml`,
which has the locked corners, sf and fs at 1.2 V and 27 C, and the crossed corners of the last
section. Block figures are from the schematic; the sections that run the whole converter say so
and run it on the extracted core.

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
| tt | -0.32 | -1.55 | 129 and 33 | 324 and 397 | 90 |
| ss_cold | -0.13 | -1.13 | 138 and 32 | 244 and 306 | 68 |
| ss_hot | +1.07 | -0.46 | 119 and 33 | 325 and 395 | 118 |
| ff_hot | -0.50 | -1.92 | 124 and 34 | 406 and 493 | 122 |
| sf | -0.28 | -1.54 | 126 and 33 | 328 and 402 | 92 |
| fs | -0.39 | -1.52 | 132 and 34 | 317 and 390 | 90 |

Every trip point is within the 2 mV budget, and the noise within its 150 uV. At tt and 1.2 V
(`signoff sim benches/records.toml zcd_trip --corner tt`) the trip is -0.96 mV and the detector
draws 359 uA at the trip point and 355 uA with both inputs at vtop, of which 196 uA is the tail.
The rest is the second stage, about 80 uA a branch since it was widened for the drawn core's
wiring (doc/failures.md).

With both inputs at vtop the tail drain sits at 198 mV at ss_cold, 74 mV above the saturation
voltage that the model reports for the tail (124 mV), and the tail carries 173 uA. The tail is
saturated there. It carries less than 200 uA because its drain is 0.22 V below the reference
diode's and the 20 units' output conductance is about 0.12 uA/mV. At tt the drain is
at 316 mV (saturation voltage 154 mV) and the tail carries 196 uA.

Idle (both enables low) the detector draws at most 0.18 uA (ff_hot, 1.32 V) with zc at vss, and
0.16 uA there once vbz is clamped by the bias cell's power-down.

The random trip offset over 10 samples at tt is 2.3 mV sigma for pair A (-4.8 to +3.2 mV) and
1.7 mV sigma for pair B (-3.7 to +1.1 mV), against a budget of 1.0 mV; before the second stage was
widened it was 3.3 and 2.6 mV. The pair alone accounts for about 1.6 mV (24 um by 0.5 um a
device), and the second-stage mirrors for most of the rest. A trial with four times the area in
the PMOS load diodes and copies and in the NMOS mirror, on the narrower second stage, reached
2.4 mV but slowed the detector by 0.3 ns at tt and ss_cold, so it was not kept. Reaching 1.0 mV
needs about four times the pair area as well, which by the same scaling costs roughly 0.5 pF a
side at the input (an estimate, not simulated).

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
| tt | 0.80 to 0.84 | 304, 154 | 193 | 0.733 | -16.2 |
| ss_cold | 1.05 to 1.12 | 188, 124 | 171 | 0.676 | -13.7 |
| ss_hot | 1.07 to 1.14 | 225, 181 | 184 | 0.675 | -14.5 |
| ff_hot | 0.65 to 0.66 | 417, 181 | 212 | 0.790 | -19.4 |

The slow corners miss the 0.9 ns budget by up to 0.24 ns on the schematic, and every corner misses
it on the drawn core (section Detector and ramp on the drawn core). Most of the delay is the
comparison node slewing from near vdd to the inverter threshold. Five times the second stage's
width and current (from about 15 to 80 uA a branch) gained 0.01 to 0.12 ns here and about 0.85 ns
on the drawn core, where it slews the comparison node's wiring. A lower mirror voltage or a skewed
output gate bought speed only by moving the trip point by 2 to 6 mV, which the trip budget does not
allow.

Without mismatch the steering puts no differential step on the floating plates (below 0.05 mV at
every corner). Over 10 samples at tt the differential step ranges from -0.33 to +0.17 mV
(0.15 mV sigma), and the common-mode step is -16.4 to -15.7 mV. The delay over the same samples
spreads from 0.58 to 0.99 ns, because each sample's random offset shifts the trip along the
16 mV/ns slope.

## Ramp

`signoff sim benches/records.toml ramp --corner C`, bias and ramp alone on 1.2 pF a side. The
rate change is the spread of the rate over six 0.2 V steps from -0.6 to +0.6 V differential. The
stop delay runs from run at vdd/2 to the last time the current into either load leaves 10 % of its
ramp value. The switch resistances are the largest over the same window, the source's transmission
gate and the sink's switch at the cascode source. The mismatch is the source current against the
sink current.

| Corner | Rate (mV/ns) | Rate change (%) | Stop delay (ns) | Source switch (ohm) | Sink switch (ohm) | Current into the load (uA) | Mismatch (%) | Bias settling after pd (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 51.99 | 0.26 | 0.243 | 188 | 207 | 31.3 | 0.0 | 72 |
| ss_cold | 49.29 | 1.93 | 0.354 | 1489 | 299 | 32.7 | -5.3 | 72 |
| ss_hot | 46.68 | 1.26 | 0.369 | 470 | 328 | 31.0 | +4.2 | 79 |
| ff_hot | 55.55 | 0.64 | 0.200 | 84 | 187 | 30.2 | +3.6 | 72 |

The current was raised for the drawn core, whose wiring puts about 0.3 pF more on each side of out
than the schematic estimates had, so the rates above are those of the lighter bench load. In the
whole circuit the overshoot bench reads 43.9 mV/ns at tt, 41.9 at ss_cold, 40.4 at ss_hot and
45.9 at ff_hot (`make signoff`). The source was widened
14 % more than the sink, because with equal scaling it came out 17 % weaker than the sink at
ss_cold, and out's common mode then fell about 70 mV during a ramp.

The sink now steers at the source of its regulated cascode, where the switches sit near vss with
a full gate drive, and the cascode that is switched off stops as its source node floats up. The
source still steers with a transmission gate at its drain, twice as wide as in the first cut. Its
resistance at mid-rail at ss_cold fell from 2.8 to 1.5 kohm, but the rate change there is 1.9 %,
still over the 1 % budget. The stop delay is over the 0.2 ns budget at every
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
is the voltage step across it over the current. The out switch boost is its gate above out. As
in the converter, the preset holds outp at vss and outn at vdd while so forms the out boosts, and
out then steps to each level, so the P and N sides differ; the four groups give equal figures, so
one group of each side is listed.

| Corner | Lock at vtop (ohm) | Out switch P side at vcm - 0.3, vcm, vcm + 0.3 V (ohm) | N side (ohm) | To vrefp, PMOS (ohm) | To vrefn, NMOS (ohm) | Lock boost (V) | Out boost P, N (V) |
|---|---|---|---|---|---|---|---|
| tt | 57 | 114, 134, 155 | 120, 143, 166 | 496 | 402 | 0.90 | 0.81, 0.80 |
| ss_cold | 99 | 188, 243, 306 | 203, 265, 337 | 786 | 706 | 0.82 | 0.76, 0.75 |
| ss_hot | 95 | 171, 212, 254 | 181, 226, 274 | 744 | 622 | 0.81 | 0.76, 0.75 |
| ff_hot | 44 | 90, 99, 109 | 94, 104, 115 | 349 | 309 | 0.98 | 0.86, 0.85 |

The lock is 24 um wide, with its boost capacitor lifted from vcm, so the lock boost is its gate
above vtop. It stays under 150 ohm at every corner, with the plate 7.9 mV from vtop at ss_cold.
In the drawn core the out boost is lower than on this schematic bench, since the gate and boost
wiring share its charge: 0.71 to 0.73 V on the N side and 0.72 to 0.73 V on the P side at ss_cold,
over the middle of each transfer of the conversions of -0.46 to -0.49 V (a copy of the
convert_negative deck of the clean-clone CI run of 53bd978 with both banks' boost nodes saved, not
kept). A
reference switch settles a group of 200 fF with a time constant of 0.16 ns at ss_cold.

The input switch (spazc_boot, XMS) runs on its own bench, `signoff sim benches/records.toml
input_switch --corner C` (also in `make switches`): it holds 45 ns to charge its bootstrap
capacitor, then tracks an input at vcm - 0.25, vcm and vcm + 0.25 V into 0.8 pF, and a 20 uA step
from out gives its resistance. The boost is the gate above out.

| Corner | Input switch at vcm - 0.25, vcm, vcm + 0.25 V (ohm) | Boost (V) |
|---|---|---|
| tt | 217, 235, 256 | 1.06 to 1.08 |
| ss_cold | 281, 319, 363 | 0.97 to 0.98 |
| ss_hot | 306, 339, 375 | 0.97 to 0.98 |
| ff_hot | 205, 216, 228 | 1.14 to 1.16 |

At ss_cold the switch and the 1 kohm source settle 0.8 pF with a time constant of about 1.1 ns,
well inside the sample clock.

## Bank sampling lag and lock

`make sampling`, that is `signoff sim benches/records.toml sampling --corner C`. The boost
capacitors start empty. After one clock the bank samples, outp is preset to vss and outn to vdd
in 0.4 ns, then both ramp at 20 mV/ns a side and lk falls as they cross vcm. Each top plate carries
160 fF for the detector. Once the lock is open the top plates follow out with the ratio k, so two
points on the free ramp give the level that the held charge stands for. The lag is the time from
that level on the ramp to lkb at vdd/2. The lock opening runs from lkb at vdd/2 to the lock
channel resistance at ten times its value during the ramp.

| Corner | Sampling lag (ns) | Lock opening (ns) | Lock closing (ns) | Out switch closing (ns) | N-side pass gate low (ns) | Boost lift (ns) | Boost refill from empty (ns) | Lock current in the preset (mA) | Boost dip in the preset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.039 | 0.039 | 0.33 | 1.34 | 0.07 | 1.17 | 30.3 | 1.19 | 3.4 |
| ss_cold | 0.094 | 0.046 | 0.49 | 2.11 | 0.14 | 1.74 | 56.1 | 1.16 | 16.6 |
| ss_hot | 0.084 | 0.051 | 0.54 | 1.78 | 0.13 | 1.60 | 51.3 | 1.17 | 39.7 |
| ff_hot | 0.024 | 0.034 | 0.26 | 0.86 | 0.05 | 0.89 | 19.1 | 1.20 | 1.4 |

The lag changes by 0.070 ns over the corners, inside the 0.1 ns of the offset budget, and the lock
opens within 0.051 ns at every corner. The closing times run to 90 % of the settled boost, and the
pass gate is timed from so to 0.1 V. The boost lift is sobd falling through vdd/2 after so rises.
It must come after the N side's pass gate has fallen, or the boost capacitor drains into its own
bottom plate (doc/failures.md), and it does, by 0.84 to 1.60 ns; it comes 0.17 to 0.37 ns before
the out switch has closed, and 0.03 ns after it at ff_hot, which leaves the boost that the gate
settles at unchanged. A boost capacitor refills from empty within the 62.5 ns of the next
transfer, in which its out switches are off. In the
converter on the drawn core it comes 1.6 to 3.3 ns after so (ff_hot to ss_cold), inside the
preset, 1.8 to 2.3 ns before the ramp starts (copies of the convert_band deck with bank A's boost
nodes saved, not kept). The boost holds through the preset, while the p-side plate moves up to
76 mV off vtop. The lag was run with out crossing vcm only. Away from vcm the out switch resistance
changes by 55 to 72 ohm at ss_cold (section Bank switches), in opposite directions on the p and
n sides.

## Bank terminal voltages

`make stress` runs this bench, `signoff sim benches/records.toml stress --corner ff_hot`, and the
one of the next section. The bank samples,
takes a preset edge through its locks, then serves as the MDAC for d = +1, -1 and 0, and is powered
down, with out held at vss and at vdd in each state. A post script reads every node of the bank
and prints the largest gate-source, gate-drain and drain-source voltage over its 52 MOS devices.
The held figures leave out the 1.5 ns after each control edge but keep the preset edges.

| Figure | Held states and preset edges | Whole record |
|---|---|---|
| Gate-source (V) | 1.325 (XMODP1) | 1.664 (XMLX1) |
| Gate-drain (V) | 1.330 (XMODP1) | 1.736 (XMOTP3) |
| Drain-source (V) | 1.321 (XMSD1) | 1.718 (XMOTN1) |

While held, the worst case is the cascode of the out switch pull-down. A preset edge couples
through the overlap of the off switches and pulls its drain 10 mV below vss for a few 100 ps.
The whole record is not within 1.32 V. When a boost switches on, the bottom plate of its capacitor
floats between lkb (or sob) falling and the gate reaching the bottom-plate switch, and it dips to
about -0.46 V for about 0.1 ns. That puts 1.66 to 1.74 V across the pass devices and the lifting
PMOS XMOTP3 over the whole record (`make stress` on the bank as it stands). A control order
in which lk rises before lkb falls would remove the dip. The boost lift's NAND (XMSD1 to XMSD4)
reaches 1.34 to 1.37 V for up to 0.04 ns at edges and the second inverter that squares its RC
input (XMSB2N, XMSB2P) 1.38 V for up to 0.08 ns (the run's stress.dat, read by a script that is
not kept); the post script's maxima above do not name them because other devices are higher. A
helper NMOS from the bottom plate to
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
| Drain-source at ff_hot (V) | 1.459 (XMP2) | 1.459 (XMP2) | 1.320 (XMI2) | 1.394 (XMD1) |
| Gate-source at tt (V) | 1.200 | 1.212 | 1.200 | 1.537 |
| Gate-drain at tt (V) | 1.291 | 1.332 | 1.200 | 1.509 |
| Drain-source at tt (V) | 1.403 | 1.403 | 1.200 | 1.406 |

The script also lists every device and kind beyond 1.32 V with its state and its largest drain
current while beyond. A reading within 5 mV over the limit comes from out held through 50 ohm
against the ramp current and is named but not counted. At ff_hot these exceed 1.325 V:

- XMP2, the source cascode, 1.459 V drain-source in power-down, held. When vbp and vbpc are
  clamped to vdd, px floats between two off devices and the overlap of XMP1 (55 um) lifts it
  0.14 V above vdd, while qp sits at vss through the dump. px has decayed only to 1.366 V at the
  end of each 24 ns of power-down in the bench, and a longer power-down was not simulated. XMP2's gate is at vdd and it carries up to 2.4 uA of subthreshold current as
  px decays. At tt it reaches 1.403 V with 0.4 uA.
- XMN2D and XMN2, 1.348 and 1.340 V gate-drain, held, with no current (under 0.1 uA). gn floats in
  power-down and sits 20 to 30 mV below vss until about 35 ns into the wake-up, while the drain
  is at vdd or outn is.
- XMX1 of the input switch, 1.598 V gate-source and 1.546 V gate-drain for about 70 ps at each
  track edge, with up to 0.2 mA. With XMX1 at 1 um, as drawn now, `make stress` gives 1.506 V
  gate-source and 1.501 V gate-drain on it, and 1.396 V drain-source on XMD1. The bottom plate of the boost capacitor dips to -0.28 V between
  XMC2 opening and XMT1 closing, the same dip as in the bank's boosts. At the hold edge XMD1 sees
  1.394 V drain-source and XMC2 1.394 V gate-drain for about 20 ps, with up to 0.2 mA.
- At edges only, 1.327 to 1.354 V are reached by XMSPN, XMSPP, XMDPP, XMDPN, XMDUMN and XMPRN of
  the ramp and by XMC1, XMS, XMT2, XMX2, XMD2, XMI1 and XMI2 of each input switch.

The input switches stay within 1.32 V in every held state. The boosted gate reaches 2.19 V against
vss at ff_hot, which this bench does not judge. The ramp meets the limit while held except in
power-down and the first 35 ns of the wake-up, where XMP2 carries current and no sizing comment
claims the exception. Nothing has been changed in either cell.
## Per-transfer error by term

The overshoot bench (`signoff sim signoff/spazc.toml overshoot --corner C`, part of `make test`)
takes five levels through A to B with d = 0 on the extracted core. For each transfer it reads out
at the true crossing of the MDAC top plates, at the detector edge, at the lock edge and, from the
sampling bank's plates, the residue held, and splits the error against twice the sampled level
into those four steps. The crossing term holds the compensation step and the MDAC reference
switches. Figures at the level nearest 0 V of residue, with the range over the five levels from
-0.4 to +0.4 V (clean-clone CI of 53bd978).

| Corner | Crossing (mV) | Detector (mV) | Lock path (mV) | Sampling (mV) | Error (mV) | Error over the levels (mV) |
|---|---|---|---|---|---|---|
| tt | -61.19 | +51.21 | +7.69 | -0.21 | -2.50 | -2.96 to -2.27 |
| ss_cold | -62.80 | +66.02 | +14.05 | -3.76 | +13.50 | +12.33 to +14.02 |
| ss_hot | -61.98 | +61.56 | +13.40 | -1.74 | +11.24 | +10.31 to +11.25 |
| ff_hot | -60.56 | +44.20 | +3.71 | +0.68 | -11.98 | -12.92 to -11.31 |

Over the corners the crossing term spreads by 2.2 mV, the detector by 21.8 mV, the lock path by
10.3 mV and the sampling by 4.4 mV, so the detector and the lock path make most of the spread. The
delays behind them are in the section Detector and ramp on the drawn core.

## Crossed corners

The specification's range (1.08 to 1.32 V, -40 to 85 C) allows crossings that CI never runs. We ran
each block's short benches once at each of them. They are corners of `benches/records.toml`, and
`make -k -j2 crossed` runs all of them, two at a time with one ngspice thread each. One run is
`signoff sim benches/records.toml BENCH --corner C -j 1 --out build/signoff/BENCH_C`, and its
figures are kept in `build/crossed/BENCH/C.log`. Every figure is from the schematic, without
mismatch, and from the cells as they stand: every bench of `make crossed` was run again after the
detector's second stage was widened and the bank's boost lift changed, and switches and sampling,
the only ones that hold the bank, again after its out boost capacitors grew. The locked corners
are not repeated here, and their figures are in the sections above.

| Corner | Process | Supply (V) | Temperature (C) | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -40 | wcs |
| ff_hot_lv | ff | 1.08 | 85 | bcs |
| ss_cold_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |
| sf_lv, fs_lv | sf, fs | 1.08 | 27 | typical |
| sf_hv, fs_hv | sf, fs | 1.32 | 27 | typical |
| sf_lv_cold, fs_lv_cold | sf, fs | 1.08 | -40 | typical |
| sf_lv_hot, fs_lv_hot | sf, fs | 1.08 | 85 | typical |

At ss_cold_hv and ff_hot_wcs the ramp bench runs with `--at trun=54n`. With the default run of
50 ns the ramp from the -1.32 V preset had not reached +0.6 V when it stopped, so the rate
measure failed and ngspice voided both runs. A transfer gives the ramp 54 ns. The parameter
leaves every other run of the bench unchanged, and `signoff sim benches/records.toml ramp --corner C`
at tt, ss_cold, ss_hot and ff_hot gave the figures of the ramp section again.

rampstab is now also a bench of `benches/records.toml`, whose solver options differ from CI's. At
tt it gives the figures of the cascode loop table again.

### Detector

Benches zcd_trip and zcd_delay. Pair B trips at the same input as pair A at every corner, so one
value is given. The delay is the range over top-plate slopes of 14 to 18 mV/ns.

| Corner | Trip (mV) | Delay (ns) | Tail drain, saturation voltage (mV) | Tail current (uA) | Noise (uV rms) | Result |
|---|---|---|---|---|---|---|
| Budget | within +-2 | 0.5 to 0.9 | | | under 150 | |
| ss_cold_hv | -1.12 | 0.85 to 0.89 | 298, 124 | 183 | 64 | pass |
| ff_hot_lv | -0.50 | 0.76 to 0.79 | 305, 181 | 201 | 122 | pass |
| ss_cold_bcs | -1.02 | 1.50 to 1.57 | 189, 124 | 170 | 48 | delay misses |
| ff_hot_wcs | -0.38 | 0.67 to 0.70 | 417, 181 | 212 | 124 | pass |
| sf_lv | -0.28 | 0.87 to 0.91 | 229, 154 | 183 | 92 | delay misses |
| sf_hv | -1.54 | 0.73 to 0.74 | 340, 153 | 194 | 87 | pass |
| fs_lv | -0.39 | 0.91 to 0.96 | 266, 154 | 192 | 90 | delay misses |
| fs_hv | -1.52 | 0.76 to 0.78 | 378, 154 | 204 | 83 | pass |
| sf_lv_cold | -0.65 | 0.88 to 0.92 | 209, 125 | 175 | 69 | delay misses |
| sf_lv_hot | +0.52 | 0.88 to 0.94 | 247, 181 | 188 | 119 | delay misses |
| fs_lv_cold | -0.60 | 0.92 to 0.97 | 246, 125 | 185 | 66 | delay misses |
| fs_lv_hot | +0.02 | 0.93 to 0.98 | 284, 181 | 197 | 127 | delay misses |

The trip point holds within 1.6 mV and the noise within 127 uV everywhere, and the tail stays
saturated at every crossing. With the wider second stage the delay meets 0.9 ns at 1.32 V and at
ff_hot_lv, and misses at the other 1.08 V crossings by up to 0.08 ns. The worst case is still
ss_cold_bcs, 1.50 to 1.57 ns against 1.05 to 1.12 ns at ss_cold: the low-value rppd corner sets it.
On the drawn core the detector is 0.35 to 0.5 ns slower than on the schematic at the locked corners
(section Detector and ramp on the drawn core); the crossings were run on the schematic only.

### Ramp and bias

Benches ramp, ramp_pd and rampstab. The rate change is the spread over six 0.2 V steps from -0.6 to
+0.6 V, the stop delay runs from run at vdd/2 to the last time the current into either load falls
through 10 % of its ramp value, and the phase margin is the range over outn at 0.26 V and at
vdd - 0.1 V. The leakage is that of bias and ramp together with pd high, and has no block budget of
its own. The rates are those of the bench's lighter load, as in the ramp section above; in the
whole circuit they are 6 to 10 mV/ns lower at the locked corners. The whole circuit was not run at
the crossings; by that offset ss_cold_bcs (57.9 mV/ns here) and ff_hot_lv (54.2) would lie above
45 mV/ns there, an estimate that the Result column does not count.

| Corner | Rate (mV/ns) | Rate change (%) | Stop delay (ns) | Bias settling after pd (ns) | Phase margin (degrees) | Source switch (ohm) | Leakage in power-down (nA) | Result |
|---|---|---|---|---|---|---|---|---|
| Budget | 35 to 45 in the whole circuit | under 1 | under 0.2 | within 200 | 60 or more | | | |
| ss_cold_hv | 49.98 | 0.40 | 0.220 | 71 | 61.1 to 66.9 | 239 | 0.42 | stop misses |
| ff_hot_lv | 54.17 | 2.79 | 0.276 | 72 | 62.4 to 67.0 | 148 | 144 | rate change and stop miss |
| ss_cold_bcs | 57.90 | 2.77 | 0.369 | 77 | 63.5 to 69.5 | 1510 | 0.35 | rate change and stop miss |
| ff_hot_wcs | 47.05 | 0.38 | 0.190 | 72 | 61.0 to 65.6 | 83 | 159 | pass |
| sf_lv | 51.40 | 0.72 | 0.321 | 71 | 65.3 to 78.4 | 299 | 2.3 | stop misses |
| sf_hv | 52.39 | 0.32 | 0.205 | 71 | 61.8 to 70.0 | 121 | 3.2 | stop misses |
| fs_lv | 51.44 | 0.82 | 0.288 | 73 | 62.6 to 66.8 | 342 | 6.5 | stop misses |
| fs_hv | 52.32 | 0.41 | 0.194 | 72 | 61.2 to 65.0 | 135 | 7.8 | pass |
| sf_lv_cold | 52.99 | 0.47 | 0.321 | 68 | 67.5 to 83.0 | 443 | 0.60 | stop misses |
| sf_lv_hot | 50.23 | 1.70 | 0.331 | 75 | 64.7 to 77.7 | 229 | 24 | rate change and stop miss |
| fs_lv_cold | 53.02 | 0.69 | 0.287 | 68 | 62.1 to 65.7 | 525 | 0.96 | stop misses |
| fs_lv_hot | 50.23 | 1.82 | 0.300 | 76 | 62.9 to 67.2 | 258 | 69 | rate change and stop miss |

The stop delay misses at ten of the twelve crossings, by 0.005 to 0.17 ns (ss_cold_bcs), and the rate
changes by 1.7 to 2.8 % at the hot 1.08 V crossings and at ss_cold_bcs, where the source's
transmission gate is at 1.5 kohm, as at ss_cold. The smallest phase margin is 61.0 degrees, at
ff_hot_wcs. The ZCD deadline holds at 1.32 V on slow parts: the whole converter at ss, 1.32 V and
-40 C converts the six inputs within 0.44 LSB (below).

### Bank

Benches switches and sampling. The lock is read with a current step at vtop and again as the
channel resistance during the ramp. Both sides of the lock and the four groups give equal figures,
so one is listed; the out switch is listed for each side, its boost formed at the preset's levels.

| Corner | Lock at vtop (ohm) | Lock during the ramp (ohm) | Out switch P side at vcm - 0.3, vcm, vcm + 0.3 V (ohm) | N side (ohm) | Sampling lag (ns) | Lock opening (ns) | Result |
|---|---|---|---|---|---|---|---|
| Budget | under 150 | under 150 | | | change under 0.1 over corners | under 0.15 | |
| ss_cold_hv | 43 | 40 | 112, 133, 155 | 118, 142, 166 | 0.034 | 0.038 | pass |
| ff_hot_lv | 72 | 65 | 117, 135, 154 | 123, 142, 164 | 0.044 | 0.042 | pass |
| ss_cold_bcs | 111 | 94 | 198, 253, 321 | 217, 281, 362 | 0.080 | 0.045 | pass |
| ff_hot_wcs | 42 | 40 | 87, 97, 107 | 90, 101, 111 | 0.032 | 0.036 | pass |
| sf_lv | 91 | 77 | 157, 194, 236 | 169, 210, 257 | 0.068 | 0.044 | pass |
| sf_hv | 45 | 41 | 104, 120, 137 | 110, 128, 147 | 0.029 | 0.037 | pass |
| fs_lv | 75 | 66 | 124, 148, 174 | 131, 158, 187 | 0.054 | 0.043 | pass |
| fs_hv | 41 | 39 | 89, 101, 113 | 93, 106, 119 | 0.026 | 0.036 | pass |
| sf_lv_cold | 99 | 81 | 172, 218, 272 | 186, 239, 301 | 0.074 | 0.042 | pass |
| sf_lv_hot | 89 | 78 | 155, 187, 222 | 164, 200, 240 | 0.067 | 0.046 | pass |
| fs_lv_cold | 80 | 68 | 131, 161, 194 | 140, 173, 210 | 0.058 | 0.042 | pass |
| fs_lv_hot | 75 | 68 | 126, 148, 171 | 132, 156, 181 | 0.055 | 0.046 | pass |

Over the crossed and the locked corners together the sampling lag runs from 0.024 ns (ff_hot) to
0.094 ns (ss_cold), a change of 0.070 ns. The out switch is highest at ss_cold_bcs, with 362 ohm on
the N side at vcm + 0.3 V against 337 ohm at ss_cold. At every crossing the boost lift follows the
N side's pass gate by 0.92 ns or more (lift 0.99 to 1.39 ns after so, pass gate 0.04 to 0.15 ns).

### Sub-ADC

Bench subadc. The thresholds come from a 1 mV staircase, so they are resolved to 1 mV, and the
ideal is +-125 mV. The decision time is the slowest of the four strobe-to-output times at 5 mV of
overdrive past the threshold found.

| Corner | Thresholds (mV) | Decision (ns) | Wrong or unstable decisions | Held kickback (mV) | Result |
|---|---|---|---|---|---|
| Budget | within 50 of +-125 | within 3 | none | | |
| ss_cold_hv | +125.5, -125.5 | 0.40 | 0 | 2.7 | pass |
| ff_hot_lv | +125.5, -125.5 | 0.41 | 0 | 1.6 | pass |
| ss_cold_bcs | +125.5, -125.5 | 0.74 | 0 | 2.3 | pass |
| ff_hot_wcs | +125.5, -125.5 | 0.30 | 0 | 2.0 | pass |
| sf_lv | +125.5, -125.5 | 0.54 | 0 | 2.0 | pass |
| sf_hv | +125.5, -125.5 | 0.34 | 0 | 2.4 | pass |
| fs_lv | +125.5, -125.5 | 0.53 | 0 | 1.9 | pass |
| fs_hv | +125.5, -125.5 | 0.34 | 0 | 2.3 | pass |
| sf_lv_cold | +125.5, -125.5 | 0.56 | 0 | 2.3 | pass |
| sf_lv_hot | +125.5, -125.5 | 0.53 | 0 | 1.8 | pass |
| fs_lv_cold | +125.5, -125.5 | 0.54 | 0 | 2.2 | pass |
| fs_lv_hot | +125.5, -125.5 | 0.53 | 0 | 1.7 | pass |

The comparators hold their budget at every crossing with their inputs at vcm. Each weighs its
signal pair and its tap pair by their gm, so its thresholds follow the inputs' common mode: at
ss_cold with 0.44 V on both inputs they are +-185.5 mV and 26 decisions are wrong (`signoff sim
benches/records.toml subadc --corner ss_cold --at vcm=0.54,0.44,0.40`). At the ends of the common
mode that out has at the strobes in the converter (section Model characterisation) the thresholds
stay well inside the +-250 mV that a 1.5-bit stage corrects, with no wrong decision (`signoff sim
benches/records.toml subadc --corner C --at vcm=V1,V2`, on the sub-ADC's schematic):

| Corner | Out's common mode (mV from vcm) | Thresholds (mV) | Decision (ns) |
|---|---|---|---|
| tt | +8.8, +22.5 | +-119.5, +-111.5 | 0.41 |
| ss_cold | -31.8, -5.7 | +-162.5, +-131.5 | 0.78, 0.75 |
| ss_hot | +14.0, +28.9 | +-116.5, +-107.5 | 0.69 |
| ff_hot | +23.0, +45.2 | +-114.5, +-105.5 | 0.29 |

The mismatch spread of the thresholds was not run at any crossed corner or away from vcm.

### Whole converter at ss, 1.32 V, -40 C

`signoff sim signoff/spazc.toml convert --corner ss_cold --at vdd=1.32` (design review R6), on the
extracted core with the blocks around it as schematics: the six inputs give 56, 302, 456, 507, 640
and 958 with ovr low, within 0.44 LSB, so every transfer crossed before its judging edge. The model
gives 56, 302, 455, 507, 639 and 957, 1 LSB at most from the transistors, with its thresholds at
+-135.5 mV.

## Sequencer delay

`signoff sim signoff/spazc.toml convert_late --corner CORNER --at sequencer_delay=DELAY`, on the
extracted core with the timing, the drivers and the sub-ADC as schematics and the sequencer behind
kit buffers (benches/sequencer_kit.inc). DELAY replaces the bench's own d_cosim delay of 0.77 ns, and
"clkb to ma" is what the run measured at the first transfer. Codes are of 0 V, 0 V and -0.44 V, the
error that of -0.44 V against the second code of 0 V.

| Corner | d_cosim delay | clkb to ma | Codes | Error |
|---|---|---|---|---|
| ff_hot | 1 ps | 0.155 ns | 497, 497, 45 | 1.44 LSB |
| ff_hot | 0.1 ns | 0.254 ns | 497, 497, 45 | 1.44 LSB |
| ss_cold | 0.1 ns | 0.367 ns | 525, 524, 72 | 1.44 LSB |
| ss_cold | 0.77 ns (the bench's own) | 1.037 ns | 525, 524, 72 | 1.44 LSB |
| ss_cold | 1.31 ns | 1.58 ns | 525, 524, 72 | 1.44 LSB |

`signoff sim benches/records.toml kit_flop --corner CORNER` clocks a kit sg13g2_dfrbp_1 and drives
the timing logic's ma through a kit sg13g2_buf_1, with no clock tree: ma follows the clock by
0.28 / 0.25 ns (rising / falling) at tt, 0.44 / 0.39 at ss_cold, 0.43 / 0.39 at ss_hot and
0.19 / 0.18 ns at ff_hot, inside the sequencer's range at every corner.

`signoff sim benches/records.toml role_latch --corner CORNER`, on the schematics of the drivers and
the timing logic, gives the time from clkb at half the supply to the latch's clock falling below
0.3 V, where its input pull-down is off: 0.032 ns at tt, 0.050 at ss_cold, 0.049 at ss_hot and
0.023 ns at ff_hot. A control that reaches its pin later than that is taken as the new role.

## Both ends of the input range

`make ends`, that is `signoff sim benches/ends.toml BODY --corner C` for convert_negative and
convert_positive at each locked corner, eight runs at once. benches/ends.toml is the converter's
own configuration with the mirror body convert_positive added and a shunt of 1e10 ohm on every
node, without which the operating point in power-down failed at tt and ss_hot; at ss_cold the codes
are the same with and without it. Each run is the whole macro on the extracted core with the
sequencer behind kit cells, as the row convert_negative: 0 V, 0 V, then four inputs, judged against
the second code of 0 V. A code of 0, or of 1023 with ovr, is clipped by the offset.

| Corner | Zero code | -0.46, -0.47, -0.48, -0.49 V | Error (LSB) | +0.46, +0.47, +0.48, +0.49 V | Error (LSB) |
|---|---|---|---|---|---|
| tt | 507 | 34, 24, 14, 3 | -1.96, -1.72, -1.48, -2.24 | 978, 988, 998, 1009 | -0.04, -0.28, -0.52, +0.24 |
| ss_cold | 524 | 51, 40, 30, 20 | -1.96, -2.72, -2.48, -2.24 | 995, 1005, 1015, 1023 (ovr) | -0.04, -0.28, -0.52, clipped |
| ss_hot | 521 | 48, 38, 28, 17 | -1.96, -1.72, -1.48, -2.24 | 992, 1002, 1012, 1022 | -0.04, -0.28, -0.52, -0.76 |
| ff_hot | 497 | 24, 14, 3, 0 | -1.96, -1.72, -2.48, clipped | 968, 978, 989, 999 | -0.04, -0.28, +0.48, +0.24 |

No code that is not clipped errs by more than 2.72 LSB. The negative end sits 1.5 to 2.7 LSB low
at every corner and the positive end within 0.8 LSB, so about 2 mV at the input is still lost
near negative full scale; the transfers that lose it were not traced after the repair.

## Core layout

`make layout` runs layout/spazc_core.tcl in Magic and writes build/gds/spazc_core.gds, which is
not committed. The script reads the core and the cells inside it, flattens them, and draws
every device with the kit's generators, so a size change in a cell needs no edit of the layout.
It never draws the estimated wire loads, and LVS compares the layout with copies of the cells
without them (build/lvs/, made by the same target).

![Core layout](spazc_core_layout.png)

The 32 unit capacitors of both banks form one array of 8 rows by 4 columns inside a ring of 28
dummy units. Each row holds one summing node, and the row mirrored about the centre of the array
holds the same node, so the two banks, both sides, Cs1, Cs2 and Cf of each side all share the
centre of the array. The dummies have both plates on vss. The top plates of a row are joined on
TopMetal1, and the two rows of a node by a TopMetal2 line. The bottom plates go down on Metal3
lines under their column, so top plates and out never share a layer inside the array. Outside
the array every summing node track and spine has a grounded one on each side, and only the short
stubs to the devices run without.

The devices stand in seven rows under the array: bank A, bank B, the detector, the ramp, the
bias, the two input switches, and the reference cell with the vtop string and the decoupling.
Each bank starts with its lock and compensation capacitor, right under the array, and each boost
sits beside the switches that it drives. Each detector input pair is split in two and placed ABBA. The ramp
source with its cascode and dummy and the sink with its cascode and dummy are mirror images.
Wiring runs in channels between the rows (Metal2 stubs, Metal3 tracks) and on Metal4 spines
between the channels. The kit's generator draws cap_cmim up to 30 um a side, so each 2 pF
decoupling capacitor (36 um a side) is drawn as two squares of 25.46 um, which LVS merges.

| Check | Result | Run |
|---|---|---|
| DRC, kit KLayout deck, one thread | 0 errors | `signoff run signoff/spazc_core.toml` |
| LVS | match | `signoff run signoff/spazc_core.toml` |
| Planted fault (two unit capacitors swapped) | fails LVS | `signoff run signoff/spazc_core.toml` |
| Area | 233,590 um2 | `signoff run signoff/spazc_core.toml` |
| Extracted wiring capacitance, all nets | 3,548 fF | `signoff run signoff/spazc_core.toml` |

### Summing nodes and wire loads

The capacitances below are the sums of the coupling capacitors of each net in the extracted
netlist (`signoff extract signoff/spazc_core.toml`, then build/extracted/spazc_core.spice), read
from the core as it stands.

| Net | Wiring (fF) | To vss (fF) | To the other summing nodes (fF) | To out (fF) |
|---|---|---|---|---|
| xap | 90.7 | 51.9 | 16.2 | 4.1 |
| xan | 86.8 | 42.9 | 21.7 | 4.1 |
| xbp | 81.5 | 43.6 | 15.6 | 4.1 |
| xbn | 87.7 | 43.7 | 22.1 | 4.0 |

The coupling to out is about what each side's Cs units have to their own bottom plates (4.1 to
4.4 fF), so it acts as a slightly larger unit for Cf and Cs alike, and the ratio of Cs to Cf
moves by less than 0.1 %. The summing node also carries the detector pair and the lock switches.
The gain bench reads the whole parasitic share k = Cp / (Cs + Cf) of a bank
while it is the MDAC. On the extracted core k is 0.28 to 0.34 at every corner (section Gain on the
extracted core), so Cp is 0.22 to 0.27 pF a side, at the 0.25 pF of the plan, against k of 0.13 on
the schematic at tt.

The wire loads elsewhere are larger than the schematic estimates. Each out carries 192 to 200 fF of
wiring with the input switches drawn in (20 fF estimated), and each Cs bottom plate group 65 to 94
fF (5 fF estimated). The lock boost gate carries 32 fF and the out switch boost gates 36 to 40 fF.
The sampling bank's bottom plates hang on out during a transfer, so we estimate that the ramp sees
about 0.3 pF more per side. In the gain bench of that time, at tt, the differential ramp rate
between 385 and 400 ns fell from 42.5 mV/ns on the schematic to 33.9 mV/ns on the extracted core
(31.7 mV/ns at ss_hot, under the 35 mV/ns of the plan), read from the runs' gain.dat. The per-
transfer residue offset at tt rose from +10 mV to +50 mV, read from the held levels that the gain
post script prints.

### Gain on the extracted core

Until the bias, the input switches and vtop moved into the core, `signoff run
signoff/spazc_core.toml` ran the gain bench on the whole macro, with the extracted core and every
other block as a schematic (`make test`, clean-clone CI of 7c5a6fa). Bank A's
charge is read just before its transfer, bank B's as the mean over 2 to 10 ns after its lock
opens, and each bank's parasitic share comes from its own transfer.

| Corner | A to B | B to A | share A | share B |
|---|---|---|---|---|
| tt | 1.99980 | 1.99936 | 0.315 | 0.310 |
| ss_cold | 1.99916 | 1.99822 | 0.301 | 0.298 |
| ss_hot | 1.99981 | 1.99967 | 0.280 | 0.275 |
| ff_hot | 1.99988 | 1.99925 | 0.337 | 0.330 |

The limit is 1.997 to 2.003. The share k = Cp / (Cs + Cf) of 0.27 to 0.34 puts Cp at 0.22 to
0.27 pF a side, at the 0.25 pF of the plan. Bank B at ss_cold read 2.00257 before the boost lift
was timed by an RC, when its N-side plates joined outn late, and reads 1.99822 now. Neighbouring rows of the array couple the two banks'
top plates by 8.3 to 8.9 fF (xap to xbn, xan to xbn, xan to xbp) and 2.7 fF (xap to xbp). In a
copy of the tt run with those capacitors moved to ground the gains moved by -0.0005 (A) and
-0.0012 (B), before the bank B reading was mended (doc/failures.md), so the coupling is left as
drawn.

### Gain on the drawn core alone

The gain deck now holds the extracted core alone, with the bias, the input switches, vtop and the
reference decoupling inside it, and every control comes from a bench source through 2 kohm. Each
bank samples +0.1 V and -0.1 V itself, its input switches opening 0.5 ns before its lock, and its
charge is read before its transfer with its top plates within 0.3 mV of the lock level and its
detector pair on. The sampling bank's lock opens 40 ns after the transfer starts and the ramp
stops 0.2 ns later. Nine halves run, and the last two of each bank are read (`signoff run
signoff/spazc_core.toml` in the clean-clone CI of 53bd978).

| Corner | A to B | B to A | Share A | Share B | Latest crossing (ns after the transfer starts) |
|---|---|---|---|---|---|
| tt | 1.99984 | 2.00089 | 0.318 | 0.314 | 34.7 |
| ss_cold | 1.99942 | 2.00066 | 0.304 to 0.305 | 0.301 | 32.5 |
| ss_hot | 1.99991 | 2.00070 | 0.283 | 0.279 | 34.1 |
| ff_hot | 1.99989 | 2.00080 | 0.341 | 0.336 | 36.1 |

Over the 20 mismatch samples at tt (the same CI run, `signoff/spazc.toml`) bank A reads 1.99884 to
2.00065 and bank B 1.99987 to 2.00209, against the limit of 1.997 to 2.003.
The latest crossing of a sample comes 35.9 ns after its transfer starts. No run stopped on
"timestep too small".

The old and the new deck at tt, each on the netlist that its configuration simulates:

| Configuration | Deck | A to B | B to A | Run |
|---|---|---|---|---|
| signoff/spazc_core.toml (core as extracted) | old, on cf1d3d5 | 1.99980 | 1.99936 | `signoff sim signoff/spazc_core.toml gain --corner tt` |
| signoff/spazc_core.toml (core as extracted) | new | 1.99988 | 2.00086 | `signoff sim signoff/spazc_core.toml gain --corner tt` |
| signoff/spazc.toml (fingers merged) | old, on cf1d3d5 | 1.99985 | 1.99969 | `signoff sim signoff/spazc.toml gain --corner tt --samples 0` |
| signoff/spazc.toml (fingers merged) | new | 1.99993 | 2.00086 | `signoff sim signoff/spazc.toml gain --corner tt --samples 0` |

Bank A agrees within 0.004 %. Bank B reads 0.06 to 0.075 % higher, because the old deck read B's
charge 2 to 10 ns after its lock opened in A to B, where its top plates stood 5.6 mV and 0.6 mV off
the lock level at the two levels and its detector pair was idle, and corrected for that with the
parasitic share of B's own transfer (0.31), taken with the pair on. Every 0.1 of share moved that
reading by 0.0025: the old run's gain.dat read again with shares of 0, 0.2 and 0.4 gives 2.00726,
2.00216 and 1.99708. The new deck reads B as it reads A. The old deck on the core with the blocks
moved in, before XMX1 of the input switch was widened (a copy of the deck in a copy of
signoff/spazc.toml), gave 1.99989 and 1.99982, so the move itself changes neither gain.

With steps of up to 0.05 ns the new deck gave 1.99988 and 2.00086 at tt and 1.99869 and 1.99944 at
ss_cold, within 0.002 % of its steps of up to 1 ns, in 204 and 224 s of one core against about 50 s
(the deck of the runs above run again by ngspice with the step changed, not kept). With eleven
halves no gain moved by more than 0.0005 % against nine, at tt and ss_cold, and with seven by up to
0.005 %. One run takes 60 s at tt in signoff/spazc_core.toml against 3 min 33 s for the old deck,
and 30 s in signoff/spazc.toml; the 20 samples took 801 s of CPU (4 min 46 s on three cores).

### Detector and ramp on the drawn core

The overshoot bench on the extracted core (`make test`, clean-clone CI of 53bd978) gives
the detector's delay from the true crossing to zc, the lock delay and the differential ramp rate
inside the whole circuit, at the worst of its five residue levels:

| Corner | Detector (ns) | Lock (ns) | Ramp (mV/ns) | Transfer error (mV) | Strobe shift (mV) |
|---|---|---|---|---|---|
| tt | 1.21 | 1.47 | 42.6 | -3.0 | -9.8 |
| ss_cold | 1.64 | 2.04 | 40.9 | +14.0 | -8.4 |
| ss_hot | 1.56 | 1.97 | 39.4 | +11.3 | -8.8 |
| ff_hot | 0.99 | 1.17 | 44.5 | -12.9 | -8.3 |

The detector takes 0.35 to 0.5 ns more than on the schematic, from the wiring of its current
comparison (compare 25 fF, mirror 15 fF, zc 5 fF) and of its preamp outputs (47 and 52 fF), over
the 0.9 ns of the plan at every corner. The same detector cut from the extracted netlist into a
copy of the zcd_delay bench (not kept) gave 2.05 to 2.18 ns at tt before its second stage was
widened, 0.94 to 0.98 ns with the second stage's wiring removed and 0.76 to 0.80 ns with all its
wiring removed. The compensation capacitor is centred on these
delays.

## Model characterisation

The convert bench measures the model's parameters at its corner from three conversions of +0.29,
-0.36 and +0.07 V through the sequencer, on the extracted core, and then compares the model without
noise against the transistor codes of its six inputs. The figures below come from
the convert runs of the clean-clone CI of 53bd978.

| Corner | gain_ab | gain_ba | Thresholds (mV) | Sample offset (mV) | Strobe shift (mV) | Detector noise at the residue (uV) | Errors, range (mV) | Out's common mode at the strobes (mV from vcm) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.00297 | 2.00022 | +-115.5 | -1.36 | -6.39 | 255 | -5.5 to -2.2 | +8.8 to +22.5 |
| ss_cold | 1.99726 | 1.99868 | +-151.5 | -0.91 | -5.73 | 173 | +8.8 to +12.2 | -31.8 to -5.7 |
| ss_hot | 1.99946 | 1.99904 | +-111.5 | -0.99 | -5.80 | 328 | +7.1 to +9.6 | +14.0 to +28.9 |
| ff_hot | 1.99925 | 1.99968 | +-109.5 | -1.79 | -6.70 | 330 | -15.4 to -12.3 | +23.0 to +45.2 |

The gains come from every transfer of a direction, with an intercept for each d. They differ from
the gain bench's (1.99984 and 2.00089 at tt, 1.99942 and 2.00066 at ss_cold), whose bank holds a
charge set by the bench rather than by a conversion; the slope over the conversion's transfers also
carries whatever in the detector and lock delays follows the level there, and the model's codes
still follow the transistors' within 2 LSB. The sub-ADC thresholds are read at the mean of out's
common mode at the strobes of these conversions; the last column is its range over the 27
transfers, from the report that the convert command prints. The comparators' thresholds at the
ends of those ranges are in the section Sub-ADC under Crossed corners.

| Corner | Transistor codes | Model codes | Largest difference (LSB) |
|---|---|---|---|
| tt | 55, 301, 455, 507, 640, 957 | 55, 302, 455, 506, 639, 957 | 1 |
| ss_cold | 72, 318, 472, 524, 657, 974 | 71, 318, 471, 522, 655, 973 | 2 |
| ss_hot | 69, 315, 469, 521, 654, 971 | 69, 315, 469, 520, 653, 971 | 1 |
| ff_hot | 45, 291, 445, 497, 630, 947 | 45, 291, 445, 496, 628, 947 | 2 |

Before this form, a bench-driven transfer run of two transfers after each sample gave the model
1 to 4 LSB above the transistors at ss_cold (Design failures, section Model above the transistors at
ss_cold).

### Sine trials and linearity

`make sndr-trials` ran the sndr bench at ss_hot and the model with its parameters, noise included,
on a coherent sine of 67 cycles in 2048 samples:

| Level | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|
| -1 dBFS | 57.80 | 71.23 | 9.31 |
| -0.5 dBFS | 58.30 | 69.84 | 9.39 |
| -0.2 dBFS | 58.61 | 70.72 | 9.44 |

None of them clips: the offset at ss_hot is about +9 mV, and -0.2 dBFS leaves 11.4 mV below full
scale. A larger offset of the same sign would clip the -0.2 dBFS sine first. The same sndr bench
at the other corners gives 58.03 dB at tt, 58.08 dB at ss_cold (SFDR 68.89 dB) and 57.22 dB at
ff_hot on the -1 dBFS sine.

`make linearity` ran the sndr bench at tt, ss_cold, ss_hot and ff_hot and then the model, with
noise, on a slow ramp 6 % past both ends of the range, 16 samples a code:

| Corner | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|
| tt | -0.37 to +0.50 | -0.67 to +1.07 | 0 |
| ss_cold | -0.31 to +0.75 | -1.12 to +0.67 | 0 |
| ss_hot | -0.44 to +0.50 | -0.44 to +0.90 | 0 |
| ff_hot | -0.44 to +0.56 | -0.62 to +1.11 | 0 |

At ss_cold no code is missing and the DNL stays within -0.31 to +0.75 LSB over the whole range, so
the model's sweep finds no band where a residue leaves the range, with its thresholds at
+-151.5 mV. The model's per-transfer errors come from the residues of three conversions, held
within -0.36 to +0.32 V at ss_cold, so the sweep does not show the lower codes near negative full
scale of section Both ends of the input range. The model's thresholds are fixed at the mean of out's common mode, so
the sweep does not show the thresholds moving from transfer to transfer, which the transistor rows
convert and convert_band do.

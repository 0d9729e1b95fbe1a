# Recorded block runs

These runs are longer sweeps of single blocks, kept out of CI. They use `benches/records.toml`,
which has the locked corners, sf and fs at 1.2 V and 27 C, and the crossed corners of the last
section. All figures are from the schematic.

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
whole circuit the overshoot bench reads 43.5 mV/ns at tt, 40.8 at ss_cold, 39.6 at ss_hot and
46.4 at ff_hot (`make test`). The source was widened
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
is the voltage step across it over the current. The out switch boost is its gate above out. The
four groups and both sides give equal figures, so one of each is listed.

| Corner | Lock at vtop (ohm) | Out switch at vcm - 0.3, vcm, vcm + 0.3 V (ohm) | To vrefp, PMOS (ohm) | To vrefn, NMOS (ohm) | Lock boost (V) | Out boost (V) |
|---|---|---|---|---|---|---|
| tt | 56 | 151, 184, 223 | 496 | 402 | 0.90 | 0.75 |
| ss_cold | 111 | 259, 373, 512 | 787 | 706 | 0.81 | 0.71 |
| ss_hot | 94 | 211, 303, 388 | 743 | 622 | 0.81 | 0.70 |
| ff_hot | 45 | 112, 128, 145 | 349 | 309 | 0.99 | 0.78 |

The lock is 24 um wide, with its boost capacitor lifted from vcm, so the lock boost is its gate
above vtop. It stays under 150 ohm at every corner, with the plate 9 mV from vtop at ss_cold. A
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
| tt | 0.040 | 0.039 | 0.33 | 1.50 | 11.0 | 1.19 | 4.7 |
| ss_cold | 0.100 | 0.046 | 0.49 | 2.23 | 20.4 | 1.07 | 7.4 |
| ss_hot | 0.088 | 0.051 | 0.53 | 1.73 | 18.6 | 1.19 | 32.3 |
| ff_hot | 0.025 | 0.034 | 0.26 | 0.96 | 7.0 | 1.19 | 1.7 |

The lag changes by 0.075 ns over the corners, inside the 0.1 ns of the offset budget, and the lock
opens within 0.051 ns at every corner. The closing times run to 90 % of the settled boost. The
boost holds through the preset, while the p-side plate moves up to 75 mV off vtop. The lag was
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
## Per-transfer error by term

The overshoot bench (`signoff sim signoff/spazc.toml overshoot --corner C`, part of `make test`)
takes five levels through A to B with d = 0. For each transfer it reads out at the true crossing of
the MDAC top plates, at the detector edge, at the lock edge and, from the sampling bank's plates,
the residue held, and splits the error against twice the sampled level into those four steps. The
crossing term holds the compensation step and the MDAC reference switches. Figures at 0 V of
residue, with the range over the five levels from -0.4 to +0.4 V.

| Corner | Crossing (mV) | Detector (ns) | Detector (mV) | Lock path (ns) | Lock path (mV) | Sampling (mV) | Error (mV) | Error over the levels (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | -42.05 | 0.81 | +35.2 | 0.26 | +7.5 | -2.8 | -2.1 | -2.6 to -2.1 |
| ss_cold | -43.19 | 1.12 | +46.1 | 0.40 | +14.3 | -3.8 | +13.4 | +12.6 to +13.8 |
| ss_hot | -42.79 | 1.12 | +44.5 | 0.42 | +13.7 | -3.1 | +12.4 | +11.3 to +12.4 |
| ff_hot | -41.65 | 0.65 | +30.0 | 0.18 | +2.7 | -2.7 | -11.6 | -12.3 to -11.2 |

Over the corners the crossing term spreads by 1.5 mV, the detector by 0.47 ns (16 mV), the lock path
by 0.24 ns (11.6 mV) and the sampling by 1.1 mV, so the detector and the lock path make almost all
of the spread. The ramp rate in the whole circuit is 43.5 (tt), 40.8 (ss_cold), 39.6 (ss_hot) and
46.4 (ff_hot) mV/ns.

## Crossed corners

The specification's range (1.08 to 1.32 V, -40 to 85 C) allows crossings that CI never runs. We ran
each block's short benches once at each of them. They are corners of `benches/records.toml`, and
`make -k -j2 crossed` runs all of them, two at a time with one ngspice thread each. One run is
`signoff sim benches/records.toml BENCH --corner C -j 1 --out build/signoff/BENCH_C`, and its
figures are kept in `build/crossed/BENCH/C.log`. Every figure is from the schematic, without
mismatch. The locked corners are not repeated here, and their figures are in the sections above.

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
| Budget | within +-2 | 0.5 to 0.9 | | | | |
| ss_cold_hv | -0.78 | 0.90 to 0.95 | 298, 124 | 184 | 81 | delay misses |
| ff_hot_lv | -0.16 | 0.81 to 0.86 | 305, 181 | 201 | 173 | pass |
| ss_cold_bcs | -0.76 | 1.69 to 1.79 | 189, 124 | 170 | 64 | delay misses |
| ff_hot_wcs | +0.05 | 0.68 to 0.72 | 417, 181 | 212 | 171 | pass |
| sf_lv | +0.11 | 0.92 to 0.98 | 229, 154 | 183 | 126 | delay misses |
| sf_hv | -1.14 | 0.75 to 0.78 | 340, 153 | 194 | 113 | pass |
| fs_lv | -0.13 | 0.97 to 1.04 | 267, 154 | 192 | 126 | delay misses |
| fs_hv | -1.26 | 0.79 to 0.82 | 378, 154 | 204 | 107 | pass |
| sf_lv_cold | -0.32 | 0.93 to 0.99 | 209, 125 | 175 | 93 | delay misses |
| sf_lv_hot | +1.06 | 0.94 to 1.02 | 247, 181 | 189 | 169 | delay misses |
| fs_lv_cold | -0.40 | 0.97 to 1.04 | 246, 125 | 185 | 88 | delay misses |
| fs_lv_hot | +0.38 | 1.03 to 1.10 | 284, 181 | 197 | 190 | delay misses |

The trip point holds within 1.3 mV everywhere. The delay misses at every 1.08 V crossing except
ff_hot_lv, by 0.08 to 0.20 ns on sf and fs, and at ss_cold_hv by 0.05 ns. The worst case is
ss_cold_bcs, at 1.69 to 1.79 ns. That is 0.55 ns slower than ss_cold with the same transistors and
supply, so there the rppd corner sets most of the delay. On ff the rppd corner matters little,
and ff_hot_wcs is 0.04 ns slower than ff_hot. The tail stays saturated at every crossing. The noise
is over the 150 uV that the noise budget allows at ff_hot_lv, ff_hot_wcs, sf_lv_hot and fs_lv_hot,
as it is at ss_hot and ff_hot.

### Ramp and bias

Benches ramp, ramp_pd and rampstab. The rate change is the spread over six 0.2 V steps from -0.6 to
+0.6 V, the stop delay runs from run at vdd/2 to the last time the current into either load falls through
10 % of its ramp value,
and the phase margin is the range over outn at 0.26 V and at vdd - 0.1 V. The leakage is that of
bias and ramp together with pd high, and has no block budget of its own.

| Corner | Rate (mV/ns) | Rate change (%) | Stop delay (ns) | Bias settling after pd (ns) | Phase margin (degrees) | Source switch (ohm) | Leakage in power-down (nA) | Result |
|---|---|---|---|---|---|---|---|---|
| Budget | 35 to 45 | under 1 | under 0.2 | within 200 | 60 or more | | | |
| ss_cold_hv | 38.33 | 0.39 | 0.249 | 66 | 60.9 to 65.2 | 239 | 0.41 | stop misses |
| ff_hot_lv | 43.51 | 0.91 | 0.225 | 66 | 62.4 to 66.1 | 148 | 137 | stop misses |
| ss_cold_bcs | 45.43 | 1.71 | 0.297 | 74 | 62.8 to 67.1 | 1545 | 0.33 | rate, rate change and stop miss |
| ff_hot_wcs | 36.81 | 0.52 | 0.309 | 66 | 61.1 to 65.0 | 83 | 150 | stop misses |
| sf_lv | 40.41 | 0.78 | 0.248 | 66 | 64.1 to 73.9 | 299 | 2.2 | stop misses |
| sf_hv | 40.92 | 0.25 | 0.283 | 65 | 61.5 to 67.9 | 121 | 3.1 | stop misses |
| fs_lv | 40.41 | 0.72 | 0.225 | 67 | 62.5 to 65.9 | 343 | 6.3 | stop misses |
| fs_hv | 40.84 | 0.42 | 0.290 | 67 | 61.2 to 64.5 | 135 | 7.5 | stop misses |
| sf_lv_cold | 41.14 | 0.85 | 0.244 | 63 | 65.3 to 76.8 | 444 | 0.57 | stop misses |
| sf_lv_hot | 39.88 | 0.88 | 0.252 | 69 | 63.9 to 73.7 | 229 | 23 | stop misses |
| fs_lv_cold | 41.12 | 0.73 | 0.225 | 63 | 61.9 to 64.7 | 526 | 0.77 | stop misses |
| fs_lv_hot | 39.87 | 0.97 | 0.231 | 70 | 62.9 to 66.5 | 258 | 67 | stop misses |

The stop delay misses at every crossing, as at the locked corners, by 0.02 to 0.11 ns. ss_cold_bcs
is the one corner where the rate leaves its range. The low-value load caps speed it to 45.4 mV/ns
with a little less current than at ss_cold. The source's transmission gate is at 1.5 kohm there, as
at ss_cold, where the rate change is traced to it, and the rate changes by 1.7 %. The rate at 1.32 V on
slow parts (36.8 mV/ns at ff_hot_wcs, 38.3 mV/ns at ss_cold_hv) still covers the span of 1.88 V
within 54 ns. The smallest phase margin is 60.9 degrees, at ss_cold_hv with outn low.

### Bank

Benches switches and sampling. The lock is read with a current step at vtop and again as the
channel resistance during the ramp. Both sides and the four groups give equal figures, so one is
listed.

| Corner | Lock at vtop (ohm) | Lock during the ramp (ohm) | Out switch at vcm - 0.3, vcm, vcm + 0.3 V (ohm) | Sampling lag (ns) | Lock opening (ns) | Result |
|---|---|---|---|---|---|---|
| Budget | under 150 | under 150 | | change under 0.1 over corners | under 0.15 | |
| ss_cold_hv | 49 | 47 | 152, 187, 227 | 0.042 | 0.036 | pass |
| ff_hot_lv | 75 | 73 | 149, 178, 213 | 0.050 | 0.040 | pass |
| ss_cold_bcs | 91 | 85 | 300, 433, 620 | 0.075 | 0.045 | pass |
| ff_hot_wcs | 52 | 51 | 106, 120, 134 | 0.044 | 0.032 | pass |
| sf_lv | 80 | 77 | 218, 287, 373 | 0.068 | 0.044 | pass |
| sf_hv | 51 | 50 | 138, 166, 197 | 0.038 | 0.034 | pass |
| fs_lv | 72 | 69 | 162, 200, 247 | 0.055 | 0.043 | pass |
| fs_hv | 49 | 48 | 112, 131, 151 | 0.034 | 0.034 | pass |
| sf_lv_cold | 81 | 76 | 248, 344, 468 | 0.073 | 0.042 | pass |
| sf_lv_hot | 84 | 81 | 208, 266, 334 | 0.069 | 0.045 | pass |
| fs_lv_cold | 72 | 68 | 179, 229, 292 | 0.056 | 0.041 | pass |
| fs_lv_hot | 76 | 74 | 161, 197, 237 | 0.058 | 0.043 | pass |

Over the crossed and the locked corners together the sampling lag runs from 0.034 ns (fs_hv) to
0.090 ns (ss_cold), a change of 0.056 ns. The out switch is highest at ss_cold_bcs, with 620 ohm at
vcm + 0.3 V against 511 ohm at ss_cold, and its boost is 0.70 V there.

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
| ff_hot_wcs | +124.5, -124.5 | 0.30 | 0 | 2.0 | pass |
| sf_lv | +125.5, -125.5 | 0.54 | 0 | 2.0 | pass |
| sf_hv | +125.5, -125.5 | 0.34 | 0 | 2.4 | pass |
| fs_lv | +125.5, -125.5 | 0.53 | 0 | 1.9 | pass |
| fs_hv | +125.5, -125.5 | 0.34 | 0 | 2.3 | pass |
| sf_lv_cold | +125.5, -125.5 | 0.56 | 0 | 2.3 | pass |
| sf_lv_hot | +125.5, -125.5 | 0.53 | 0 | 1.8 | pass |
| fs_lv_cold | +125.5, -125.5 | 0.54 | 0 | 2.2 | pass |
| fs_lv_hot | +125.5, -125.5 | 0.53 | 0 | 1.7 | pass |

The comparators hold their budget at every crossing without mismatch. ss_cold_bcs is again the
slowest corner. The mismatch spread of the thresholds was not run at any crossed corner.
## Core layout

`make layout` runs layout/spazc_core.tcl in Magic and writes build/gds/spazc_core.gds, which is
not committed. The script reads the core, bank, detector and ramp cells, flattens them, and draws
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

The bank, detector and ramp devices stand in four rows under the array. Each bank starts with
its lock and compensation capacitor, right under the array, and each boost sits beside the
switches that it drives. Each detector input pair is split in two and placed ABBA. The ramp
source with its cascode and dummy and the sink with its cascode and dummy are mirror images.
Wiring runs in channels between the rows (Metal2 stubs, Metal3 tracks) and on Metal4 spines
between the channels.

| Check | Result | Run |
|---|---|---|
| DRC, kit KLayout deck, one thread | 0 errors | `signoff run signoff/spazc_core.toml` |
| LVS | match | `signoff run signoff/spazc_core.toml` |
| Planted fault (two unit capacitors swapped) | fails LVS | `signoff run signoff/spazc_core.toml` |
| Area | 112,271 um2 | `signoff run signoff/spazc_core.toml` |
| Extracted wiring capacitance, all nets | 2,120 fF | `signoff run signoff/spazc_core.toml` |

### Summing nodes and wire loads

The capacitances below are the sums of the coupling capacitors of each net in the extracted
netlist (`signoff extract signoff/spazc_core.toml`, then build/extracted/spazc_core.spice).

| Net | Wiring (fF) | To vss (fF) | To the other summing nodes (fF) | To out (fF) |
|---|---|---|---|---|
| xap | 83.5 | 48.1 | 16.1 | 4.1 |
| xan | 79.9 | 39.0 | 21.5 | 4.1 |
| xbp | 74.5 | 39.8 | 15.5 | 4.2 |
| xbn | 80.9 | 39.8 | 22.0 | 4.1 |

The coupling to out is about what each side's Cs units have to their own bottom plates (4.1 to
4.4 fF), so it acts as a slightly larger unit for Cf and Cs alike, and the ratio of Cs to Cf
moves by less than 0.1 %. The summing node also carries the detector pair and the lock switches.
The gain bench reads the whole parasitic share k = Cp / (Cs + Cf) of a bank
while it is the MDAC. On the extracted core k is 0.21 to 0.25 for bank A at every corner and for
bank B at tt and ff_hot (0.22 at tt, so Cp is about 0.18 pF), against 0.13 on the schematic at
tt. That is inside the 0.25 pF a side of the plan.

The wire loads elsewhere are larger than the schematic estimates. Each out carries 160 fF of
wiring (20 fF estimated), and each Cs bottom plate group 61 to 89 fF (5 fF estimated). The lock
boost gate carries 28 fF and the out switch boost gates 35 to 41 fF. The sampling bank's bottom
plates hang on out during a transfer, so we estimate that the ramp sees about 0.3 pF more per
side. In the gain bench at tt the differential ramp rate between 385 and 400 ns fell from
42.5 mV/ns on the schematic to 33.9 mV/ns on the extracted core (31.7 mV/ns at ss_hot, under the
35 mV/ns of the plan), read from the runs' gain.dat. The per-transfer residue offset at tt rose
from +10 mV to +50 mV, read from the held levels that the gain post script prints.

### Gain on the extracted core

`signoff run signoff/spazc_core.toml` runs the gain bench on the extracted core at every corner,
with every other block as a schematic (`make test`, clean-clone CI of 68f550c). Bank A's
charge is read just before its transfer, bank B's as the mean over 2 to 10 ns after its lock
opens, and each bank's parasitic share comes from its own transfer.

| Corner | A to B | B to A | share A | share B |
|---|---|---|---|---|
| tt | 1.99982 | 1.99936 | 0.315 | 0.309 |
| ss_cold | 1.99919 | 2.00257 | 0.301 | 0.296 |
| ss_hot | 1.99984 | 1.99966 | 0.279 | 0.274 |
| ff_hot | 1.99990 | 1.99942 | 0.337 | 0.329 |

The limit is 1.997 to 2.003. The share k = Cp / (Cs + Cf) of 0.27 to 0.34 puts Cp at 0.22 to
0.27 pF a side, at the 0.25 pF of the plan. Bank B at ss_cold lies 0.0004 inside the limit. Neighbouring rows of the array couple the two banks'
top plates by 8.3 to 8.9 fF (xap to xbn, xan to xbn, xan to xbp) and 2.7 fF (xap to xbp). In a
copy of the tt run with those capacitors moved to ground the gains moved by -0.0005 (A) and
-0.0012 (B), before the bank B reading was mended (doc/failures.md), so the coupling is left as
drawn.

### Detector and ramp on the drawn core

The overshoot bench on the extracted core (`make test`, clean-clone CI of 68f550c) gives
the detector's delay from the true crossing to zc, the lock delay and the differential ramp rate
inside the whole circuit, at the worst of its five residue levels:

| Corner | Detector (ns) | Lock (ns) | Ramp (mV/ns) | Transfer error (mV) | Strobe shift (mV) |
|---|---|---|---|---|---|
| tt | 1.22 | 1.47 | 43.9 | -2.1 | -10.7 |
| ss_cold | 1.65 | 2.04 | 42.0 | +13.5 | -7.5 |
| ss_hot | 1.57 | 1.97 | 40.4 | +12.3 | -8.7 |
| ff_hot | 1.00 | 1.18 | 45.9 | -11.6 | -8.5 |

The detector takes 0.35 to 0.5 ns more than on the schematic, from the wiring of its current
comparison (compare 25 fF, mirror 15 fF, zc 5 fF) and of its preamp outputs (47 and 52 fF), over
the 0.9 ns of the plan at every corner. The same detector cut from the extracted netlist into a
copy of the zcd_delay bench (not kept) gave 2.05 to 2.18 ns at tt before its second stage was
widened, 0.94 to 0.98 ns with the second stage's wiring removed and 0.76 to 0.80 ns with all its
wiring removed. The compensation capacitor is centred on these
delays.

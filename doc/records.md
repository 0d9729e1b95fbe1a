# Recorded block runs

These runs are longer sweeps of single blocks, kept out of CI. They use `benches/records.toml`,
which has the locked corners plus sf and fs at 1.2 V and 27 C. All figures are from the schematic.

## Detector trip point

`make zcd-trip`, that is `signoff sim benches/records.toml zcd_trip --corner C --at vdd=1.08,1.32`
for each corner. The trip point is the differential input at which zc crosses vdd/2 in a DC sweep.
The noise is an estimate from .noise, referred to the input by the low-frequency gain of the
comparison node.

| Corner | Trip at 1.08 V (mV) | Trip at 1.32 V (mV) | Input capacitance (fF) | Noise at 1.08 V (uV rms) |
|---|---|---|---|---|
| tt | -0.29 | -1.11 | 161 | 93 |
| ss_cold | -0.14 | -0.67 | 173 | 72 |
| ss_hot | +0.56 | -0.26 | 150 | 119 |
| ff_hot | -0.53 | -1.60 | 157 | 120 |
| sf | -0.31 | -1.09 | 157 | 95 |
| fs | -0.26 | -1.09 | 166 | 92 |

Every trip point is within the 2 mV budget. The detector draws 231 uA at balance at tt and 1.08 V,
and 320 uA at ff_hot and 1.32 V, above the 200 uA tail, because the second stage carries about
60 uA near and after the crossing.

## Detector delay

`make zcd-delay`, that is `signoff sim benches/records.toml zcd_delay --corner C`. The bench
drives the detector through a bank-like capacitive divider and a 200 ohm switch with a
differential slope of 14 to 18 mV/ns and loads zc with 5 fF. The delay runs from the true
crossing to zc at vdd/2.

| Corner | Delay (ns) | Current before the crossing (uA) |
|---|---|---|
| tt | 0.72 to 0.76 | 190 |
| ss_cold | 0.95 to 1.02 | 158 |
| ss_hot | 0.95 to 1.02 | 166 |
| ff_hot | 0.60 to 0.62 | 217 |

The slow corners miss the 0.9 ns budget by up to 0.12 ns, because the tail sits in triode and the
load diodes carry little current there. The random trip offset is 1.9 mV sigma in 10 samples at tt
(`signoff sim benches/records.toml zcd_trip --corner tt --samples 10`), against a budget of 1.0 mV.

## Ramp

`signoff sim benches/records.toml ramp --corner C`, with bias and ramp alone on 1.05 pF a side.

| Corner | Rate (mV/ns) | Rate change over the range (%) | Stop delay (ns) | Bias current (uA) | Bias settling after pd (ns) |
|---|---|---|---|---|---|
| tt | 39.87 | 0.17 | 0.18 | 24.5 | 62 |
| ss_cold | 36.51 | 3.12 | 0.23 | 23.9 | 64 |
| ss_hot | 36.16 | 0.89 | 0.24 | 24.3 | 68 |
| ff_hot | 43.77 | 0.26 | 0.15 | 24.9 | 61 |

The rate holds 35 to 44 mV/ns at every corner. The rate change at ss_cold (3.1 %, budget 1 %) and
the stop delay at the 1.08 V corners (budget 0.2 ns) are open. Both come from the series steering
switches, which are weak at mid-rail at 1.08 V and -40 C.

# spazc

spazc is a 10-bit, 1 MS/s cyclic ADC hard macro on IHP SG13G2 for a low-power microcontroller.
One 1.5-bit stage is reused nine times. Two cap_cmim banks hand the residue back and forth with a
gain of 2, and the charge transfer is zero-crossing based: a ramp current source charges the
output until a zero-crossing detector sees the summing node cross, and the detector edge locks
the residue and stops the ramp. There is no op-amp in the signal path. The conversion sequencer,
with the redundant-bit correction, is synthesisable SystemVerilog and runs inside ngspice through
d_cosim.

```
             inp, inn                    vrefp vrefn vcm
                |                              |
          +-----------+      out (outp, outn)  |
          | spazc_boot|---------+--------------+-------------+
          +-----------+         |              |             |
                          +-----+--------------+----+   +----+--------+
                          | spazc_core               |   | spazc_subadc|--- hi, lo
                          |  spazc_bank A, B         |   |  2 x        |
                          |  spazc_zcd   (zc)        |   |  spazc_cmp  |
                          |  spazc_ramp              |   +----+--------+
                          +-----+--------------+-----+        | strobe
                                | zc           ^ locks, preset, run
                          +-----+--------------+-----+
                          | spazc_timing             |--- zc_done
                          +-----+--------------------+
                                ^ arm win sample ma mb
                          +-----+--------------------+
      clk, pd ----------->| spazc_drive              |<-- bank controls
                          +--------------------------+
      ibias ------------->  spazc_bias (vbz, ramp biases, power-down clamps)

      sequencer (rtl/spazc_seq.sv): clkb, pd, hi, lo, zc_done in;
                                    controls, code[9:0], ready, ovr out
```

The hard macro is `spazc` plus the synthesised sequencer. Conversions run continuously while pd
is low, one every 16 clocks of 16 MHz: clock 0 samples, clocks 1 to 9 each make one residue
transfer, and the code is ready at the rising edge that ends clock 9.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | 1.0 Vpp differential around vcm, driven through 1 kohm |
| vrefp, vrefn, vcm | in | vcm = vdd/2, vrefp and vrefn = vcm +- 0.25 V, each through 100 ohm, decoupled on chip |
| ibias | in | 10 uA into the pin |
| clk | in | 16 MHz |
| pd | in | power-down, active high, also the sequencer's reset |
| code[9:0] | out | 512 at 0 V, valid from ready until the next ready |
| ready | out | high for one clock when a code is new |
| ovr | out | the input was beyond positive full scale, code saturated at 1023 |

After pd falls, the sequencer synchronises the release over two clocks and waits four more, so the
first code is ready 16 clocks (1.0 us) after the release.

## Results

Every figure below comes from the schematic (`cells/`, with estimated wire loads). No layout is
drawn yet, and the model is not built yet, so no figure comes from an extracted layout or from the
model. "Run" is the command that made the figure, from the project's root; `signoff run` is the
whole of CI, `make test`.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| convert_tt | 3 LSB | 3.44 LSB, not met | tt | schematic | `signoff run signoff/spazc.toml` |
| convert | 3 LSB | 3.44 (tt), 313.9 (ss_cold), 7.88 (ss_hot), 3.44 (ff_hot) LSB, not met | every corner | schematic | `signoff run signoff/spazc.toml` |
| offset | 40 mV | 19.2 (tt), 91.3 (ss_cold), 64.8 (ss_hot), 6.3 (ff_hot) mV, not met | every corner | schematic | `signoff run signoff/spazc.toml` |
| offset_mismatch | 40 mV | 9.2 to 28.1 mV at tt, 0.9 to 97.2 mV at ss_cold, not met | tt, ss_cold, 10 samples | schematic | `signoff run signoff/spazc.toml` |
| bank_gain | 1.997 to 2.003 | 1.9973 to 2.0046 (A to B), 2.0010 to 2.0031 (B to A), 2 runs without an operating point, not met | tt, 20 samples | schematic | `signoff run signoff/spazc.toml` |
| power | 0.45 mW | 0.285 mW (238 uA) | tt | schematic | `signoff sim signoff/spazc.toml power --corner tt` |
| pd_current | 2 uA | 0.93 uA | ff_hot | schematic | `signoff run signoff/spazc.toml` |
| wakeup_error | 3 LSB | 2 (tt), 293 (ss_cold), 6 (ss_hot), 0 (ff_hot) LSB, not met | every corner | schematic | `signoff run signoff/spazc.toml` |
| wakeup_time | 2 us | 0.96 us at every corner | every corner | schematic | `signoff run signoff/spazc.toml` |
| overshoot_variation (stretch) | 0.8 mV | 2.4 mV at tt, 11.4 mV at ff_hot, not met (read again from the same runs after a fix of the post script) | every corner | schematic | `signoff run signoff/spazc.toml` |
| model_agreement, model_sndr, logic rows | | not built | | | |

Codes of the convert run at tt: -0.44 V gives 81, -0.2 V 325, -0.05 V 479, 0 V 530, +0.13 V 664 and +0.44 V 984, all with ovr low.

Inputs beyond both ends (range bench, rows range_low and range_high of the project): -0.55 V gives
code 0 at tt, ss_cold and ff_hot but 13 at ss_hot, and +0.55 V gives 1023 with ovr at every corner
(`signoff sim signoff/spazc.toml range --corner C`).

Rows not met or not built are printed by CI from `signoff/pending`, each with its reason.
Block records (detector trip point and delay, ramp rate) are in `doc/records.md`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges
what the project builds against the locked limits in `signoff/spazc.limits.toml`; the project
writes no check of its own for what it judges. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make test` | sequencer test in Icarus, measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make convert` | transistor conversion of the six DC inputs at tt, prints the six codes (`CORNER=ss_cold` for another corner) |
| `make zcd-delay`, `make zcd-trip` | detector delay and trip point at the recorded corners |
| `make gain-nominal` | bank gain without mismatch |
| `make overshoot` | detector delay, ramp rate and overshoot against the residue level |

`.ci/run` installs what it uses, builds the sequencer and runs `make test`.

## Simulation cost

The whole circuit has 345 MOS devices, 49 cap_cmim and 17 rppd. At tt it costs about 14 s of one
core for each 62.5 ns clock, measured on the offset bench alone on the machine (1.03 us of
simulated time in 4 min 0 s), against the 5.5 s that was planned. About 90 % of that time is
device evaluation: each clock takes about 450 accepted time points, with 28 % of all points
rejected and 3.4 Newton iterations a point, and half of the devices are the timing and driver
logic.

| Bench | Simulated time | Runs in CI | CPU time a run at tt, one core |
|---|---|---|---|
| convert | 6.03 us (97 clocks) | 4 | 23.6 min |
| offset | 1.03 us (17 clocks) | 24 | 4.0 min |
| gain | 1.01 us (16 clocks, no sequencer) | 20 | about 5 min |
| wakeup | 3.12 us (50 clocks) | 4 | about 12 min |
| range | 2.03 us (33 clocks) | 4 | about 8 min |
| power | 2.38 us (38 clocks) | 1 | about 9 min |
| pdown | 0.5 us, in power-down | 1 | 0.4 min (ff_hot) |
| overshoot | 0.94 us (15 clocks, no sequencer) | 4 | about 4 min |

The whole of CI took 47 min 29 s on 8 cores, with 345 CPU-minutes in the sign-off run. The CPU
times were read from the ngspice processes of that run; the ones marked about are from runs that
shared the machine with others.


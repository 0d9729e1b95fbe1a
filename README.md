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

The hard macro is `spazc` plus the synthesised sequencer, with pins vdd, vss, inp, inn, vrefp,
vrefn, vcm, ibias, clk, pd, code[9:0], ready and ovr. Conversions run continuously while pd is
low, one every 16 clocks of 16 MHz.

## Results

Every figure below comes from the schematic (`cells/`, with estimated wire loads); no layout is
drawn yet and no figure comes from the model, which is not built yet. "Run" is the command that
made the figure, from the project's root.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| convert_tt | 3 LSB | 2.56 LSB | tt | schematic | `signoff sim signoff/spazc.toml convert --corner tt` |
| offset | 40 mV | 29.5 mV | tt | schematic | `signoff sim signoff/spazc.toml offset --corner tt --samples 0` |
| bank_gain | 2 +- 0.003 | 2.0082, 2.0095 (no mismatch) | tt | schematic | `make gain-nominal` |

Codes of the convert run at tt: -0.44 V gives 92, -0.2 V 335, -0.05 V 489, 0 V 540, +0.13 V 674
and +0.44 V 993, all with ovr low.

Rows not met or not built are printed by CI from `signoff/pending`, each with its reason.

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

The whole circuit has 344 MOS devices, 49 cap_cmim and 17 rppd. At tt it costs about 14 s of one
core for each 62.5 ns clock, measured on the offset bench (1.03 us, 4 min 0 s), and 15.5 s a clock
on the convert bench (6.03 us, 25 min). About 90 % of that time is device evaluation.

| Bench | Clocks | CPU time at tt, one core |
|---|---|---|
| convert | 97 | 25 min |
| offset | 17 | 4.0 min |
| gain | 8 | 1.7 min |

# spazc

spazc is a 10-bit, 1 MS/s cyclic ADC hard macro on IHP SG13G2 for a low-power microcontroller.
One 1.5-bit stage is reused nine times. Two cap_cmim banks hand the residue back and forth with a
gain of 2, and the charge transfer is zero-crossing based: a ramp current source charges the
output until a zero-crossing detector sees the summing node cross, and the detector edge locks
the residue and stops the ramp. There is no op-amp in the signal path. The conversion sequencer,
with the redundant-bit correction, is synthesisable SystemVerilog and runs inside ngspice through
d_cosim.

Each bank drives its own input pair of the detector, and the detector's tail is steered to the
pair of the bank that is the MDAC, so no switch stands between a summing node and the detector.
A sampling bank's top plates are locked to vtop, a tap 0.135 to 0.165 V above vcm, through NMOS
switches whose gates are boosted to vcm + 0.88 vdd. The Cs bottom plates reach out through NMOS
switches whose gates ride about 0.95 vrefp (0.75 V at ss_cold on the schematic) above out, up to
out at vdd, and d = 0 puts two Cs units on each reference. A
compensation capacitor on each top plate steps by the reference, so the overshoot that the
detector and lock delays leave is centred between the corners.

```
             inp, inn                    vrefp vrefn vcm
                |                              |
          +-----+------------------------------+--+
          | spazc_core (drawn)    out (outp, outn)|-------------+
          |  spazc_boot, 2 x                      |        +----+--------+
          |  spazc_bank A, B                      |        | spazc_subadc|--- hi, lo
          |  spazc_zcd, 2 pairs (zc)              |        |  2 x        |
          |  spazc_ramp                           |        |  spazc_cmp  |
          |  spazc_bias (ibias, power-down)       |        +----+--------+
          |  spazc_refs (vtop, decoupling)        |             ^ strobe
          +-----+------------------------------+--+             |
                | zc        locks, preset, run ^                |
          +-----+------------------------------+----------------+-+
          | spazc_timing                                          |--- zc_done
          +-----+-------------------------------------------------+
                ^ arm win sample ma mb
          +-----+---------------------------------+
      clk, pd ->| spazc_drive                     |<-- bank controls
          +---------------------------------------+

      sequencer (rtl/spazc_seq.sv): clkb, pd, hi, lo, zc_done in;
                                    controls, code[9:0], ready, ovr out
```

The hard macro is `spazc` plus the synthesised sequencer. Conversions run continuously while pd
is low, one every 16 clocks of 16 MHz: clock 0 samples, clocks 1 to 9 each make one residue
transfer, and the code is ready at the rising edge that ends clock 9.

## Results

Every transistor figure below comes from the drawn core's extracted netlist (Magic's extraction
through `signoff extract`, with the fingers of each transistor merged), with the timing logic, the
drivers and the sub-ADC, which are not drawn yet, as schematics. The core holds both banks, the
detector, the ramp, the bias lines, the input switches, vtop and the reference decoupling. Model
figures come from the real-number model with parameters that its bench measured on the same netlist
at the same corner. "Run" names the command that made the figure, from the project's root; `make
test` is the whole of CI, and the figures are those of its clean-clone run of 53bd978 described
under Simulation cost. The benches give the sequencer 0.77 ns from clkb to its outputs at every
corner, a 0.45 ns clock tree and about a kit flop's clock-to-Q at ss_cold.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| convert_tt | 3 LSB | 1.44 LSB | tt | extracted core | `make test` |
| convert | 3 LSB | 1.44 (tt), 1.44 (ss_cold), 1.44 (ss_hot), 1.44 (ff_hot) LSB | every corner | extracted core | `make test` |
| convert_late | 3 LSB | 1.44 LSB, sequencer behind kit buffers, 1.04 ns from clkb to ma | ss_cold | extracted core | `make test` |
| convert_band | 3 LSB | 1.00 LSB, +0.3995 to +0.4015 V, sequencer behind kit buffers | ss_cold | extracted core | `make test` |
| convert_negative | 3 LSB | 2.72 LSB, -0.46 to -0.49 V, sequencer behind kit buffers | ss_cold | extracted core | `make test` |
| offset | 40 mV | 4.8 (tt), 12.8 (ss_cold), 9.2 (ss_hot), 14.7 (ff_hot) mV | every corner | extracted core | `make test` |
| offset_mismatch | 40 mV | 1.7 to 11.6 mV at tt, 6.1 to 20.8 mV at ss_cold | tt, ss_cold, 10 samples | extracted core | `make test` |
| bank_gain | 1.997 to 2.003 | 1.99884 to 2.00065 (A to B), 1.99987 to 2.00209 (B to A) | tt, 20 samples | extracted core alone | `make test` |
| core_gain | 1.997 to 2.003 | A to B 1.99984 (tt), 1.99942 (ss_cold), 1.99991 (ss_hot), 1.99989 (ff_hot); B to A 2.00089, 2.00066, 2.00070, 2.00080 | every corner | extracted core alone | `make test` |
| power | 0.45 mW | 0.372 mW | tt | extracted core | `make test` |
| pd_current | 2 uA | 1.06 uA, vdd alone | ff_hot | extracted core | `make test` |
| wakeup_error | 3 LSB | 0 (tt), 1 (ss_cold), 0 (ss_hot), 0 (ff_hot) LSB | every corner | extracted core | `make test` |
| wakeup_time | 2 us | 0.96 us at every corner | every corner | extracted core | `make test` |
| ramp_loop_stability | 60 deg | 61.3 deg (ff_hot) to 76.3 deg, both ends of outn | every corner | ramp schematic | `make test` |
| model_agreement | 2 LSB | 1 (tt), 2 (ss_cold), 1 (ss_hot), 2 (ff_hot) LSB | every corner | model against extracted core | `make test` |
| model_sndr | 52 dB | 57.80 dB (SFDR 71.23 dB, ENOB 9.31), an estimate with noise from .noise and kT/C | ss_hot | model | `make test` |
| model_sndr_stretch (stretch) | 56 dB | 57.80 dB, met | ss_hot | model | `make test` |
| overshoot_variation (stretch) | 0.8 mV | 0.70 (tt), 1.69 (ss_cold), 0.95 (ss_hot), 1.61 (ff_hot) mV, not met | every corner | extracted core | `make test` |
| logic rows | | not built | | | |

Codes of the convert run at tt: -0.44 V gives 55, -0.2 V 301, -0.05 V 455, 0 V 507, +0.13 V 640 and
+0.44 V 957, all with ovr low, and the model gives 55, 302, 455, 506, 639 and 957. At ss_cold the
transistors give 72, 318, 472, 524, 657 and 974 (model 71, 318, 471, 522, 655, 973), at ss_hot 69,
315, 469, 521, 654 and 971 (model 69, 315, 469, 520, 653, 971), and at ff_hot 45, 291, 445, 497,
630 and 947 (model 45, 291, 445, 496, 628, 947). The convert_late run converts 0 V, 0 V and -0.44 V
to 525, 524 and 72, with the sequencer's controls behind kit buffers (doc/records.md, Sequencer
delay), the convert_band run 0 V, 0 V and +0.3995 to +0.4015 V in 0.5 mV steps to 525, 524,
933, 933, 934, 934 and 935, inputs whose third residue lies just above +0.25 V, and the
convert_negative run 0 V, 0 V and -0.46 to -0.49 V in 10 mV steps to 525, 524, 51, 40, 30 and 20.
Near both ends of the range at every corner no code that the offset does not clip errs by more
than 2.72 LSB (`make ends`, doc/records.md, Both ends of the input range). Inputs of -0.55 V
and +0.55 V, converted one after the other, give code 0 and 1023 with ovr at every corner (range
bench, rows range_low and range_high of the project). The planted faults are caught: a Cf unit left
open drops model_sndr to 32.29 dB, the vtop string's cut left out raises pd_current to 12.74 uA,
and the swapped array units fail LVS.

### Offset by term

The overshoot bench takes five levels through A to B with d = 0 and splits each transfer's error by
where out stood at each event: the true crossing of the summing node (against twice the sampled
level, which holds the compensation step and the reference switches), the detector edge, the lock
edge, and the residue that the sampling bank holds. The offset of a conversion follows the error of
one transfer. The figures are the level nearest 0 V of residue, and the delays the longest over the
five levels (`make test`, overshoot bench).

| Corner | Crossing (mV) | Detector (ns, mV) | Lock path (ns, mV) | Sampling (mV) | Transfer error (mV) | Offset (mV) |
|---|---|---|---|---|---|---|
| tt | -61.2 | 1.21, +51.2 | 0.25, +7.7 | -0.2 | -2.5 | 4.8 |
| ss_cold | -62.8 | 1.64, +66.0 | 0.40, +14.1 | -3.8 | +13.5 | 12.8 |
| ss_hot | -62.0 | 1.56, +61.6 | 0.40, +13.4 | -1.7 | +11.2 | 9.2 |
| ff_hot | -60.6 | 0.99, +44.2 | 0.18, +3.7 | +0.7 | -12.0 | 14.7 |

The compensation (23.7 fF a side stepped by Vr) sits between the slow corners, which are late by
the detector's longer delay, and ff_hot. On the drawn core the detector takes 1.0 to 1.7 ns, 0.35
to 0.5 ns more than on the schematic, from the wiring of its current comparison and preamp outputs
(doc/records.md). Over the four corners the crossing term moves by 2.2 mV, the detector by 21.8 mV
(0.65 ns), the lock path by 10.3 mV (0.22 ns) and the sampling by 4.4 mV. After the lock, out keeps
moving until the ramp stops, so the sub-ADC sees out a few mV below the held residue (8.3 to
9.8 mV at the worst of the five levels), inside the 20 mV of the plan. The offset is the magnitude
that the offset bench prints.

## Model

The real-number model (`rtl/spazc_model.sv`) stands in for the analog macro around the unchanged
sequencer in Icarus (`benches/model_run.sv`). It holds the residue as a real number, follows the
sequencer's bank controls and drives hi, lo and zc_done with the transistors' timing.

- Sampling: r0 = vin + s + n, with s the sampling error and n the kT/C noise of the sampling bank.
- Transfer with bank X as the MDAC: r = G_X r - (G_X - 1) d Vr + e_X,d(level) + n, because Cf stays
  on out while Cs goes to the references. The level is G_X r - (G_X - 1) d Vr, and e_X,d holds
  the overshoot less its compensation, the detector's offset and delay and the lock path. n adds
  the sampling bank's kT/C and the detector's noise.
- Sub-ADC: hi and lo compare r plus the strobe shift (out at the strobe less the held residue) with
  the measured thresholds.
- Over-range: a level above the ramp's reach never sets zc_done, one below the preset fires at once.

| Parameter | Meaning | Source |
|---|---|---|
| gain_ab, gain_ba | G with bank A or bank B as the MDAC | slope of out at the true crossing against the charge held, an intercept for each d |
| error tables | e for each MDAC bank and d, a line against output level | every transfer of the characterisation |
| sample_offset | held residue after sampling less the input | first transfer of each conversion |
| strobe_shift | out at the strobe less the held residue | every transfer |
| threshold_hi, threshold_lo | sub-ADC trip points, offsets included | staircase at out's common mode at the strobe |
| detector_noise | detector input noise times 1/beta = 2 (1 + k), an estimate from .noise | detector schematic at the corner |
| sample_cap, temperature | kT/C on 0.8 pF a side at the corner's temperature | bank design, corner |
| out_high, out_low | ramp reach, preset level | the ramp's rate, -vdd |

The convert and sndr benches (`scripts/convert.tcl`, `scripts/sndr.tcl`) measure these at their own
corner, in their own run folder, on the same netlist as the other benches. The characterisation runs
three conversions through the sequencer, of +0.29, -0.36 and +0.07 V, and reads every transfer from
the bank plates: a bench-driven run of two transfers after a sample missed the state that the
detector reaches inside a conversion, and the model then stood 3 to 4 LSB above the transistors at
ss_cold (doc/failures.md). convert compares the model without noise, since ngspice's devices are
silent in transient, with the transistor codes of its six inputs; the model never sees those codes.
sndr runs the model with noise on a coherent sine of 67 cycles in 2048 samples at -1 dBFS, and
`scripts/dft.tcl` measures it. Noise figures are estimates from .noise and kT/C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | 1.0 Vpp differential around vcm, driven through 1 kohm |
| vrefp, vrefn | in | vcm +- 0.25 V, each through 100 ohm, decoupled on chip. The sub-ADC ladder (eight 31 kohm rppd units in spazc_subadc) stays across them in power-down, so they keep drawing its current unless the references are switched off with pd |
| vcm | in | vdd/2, through 100 ohm, decoupled on chip |
| ibias | in | 10 uA into the pin |
| clk | in | 16 MHz |
| pd | in | power-down, active high, also the sequencer's reset |
| code[9:0] | out | 512 at 0 V, valid from ready until the next ready |
| ready | out | high for one clock when a code is new |
| ovr | out | the input was beyond positive full scale, code saturated at 1023 |

After pd falls, the sequencer synchronises the release over two clocks and waits four more, so the
first code is ready 16 clocks (1.0 us) after the release.

### Sequencer timing

The sequencer runs on clkb, the macro's buffered clock, and drives the macro's control inputs
(sample, arm, win, en, ma, mb and the bank controls a_out to b_n2). Its flow must bring every
control to its pin between 0.15 and 1.5 ns after clkb rises, at every corner. The timing logic
starts a transfer only once ma has changed, so a delay inside that range moves the transfer's
events later by as much and changes nothing else. The lower end is set by the latch that holds ma
from before the edge, which closes 0.02 to 0.05 ns after clkb (role_latch in doc/records.md).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges
what the project builds against the locked limits in `signoff/spazc.limits.toml`; the project
writes no check of its own for what it judges. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make test` | sequencer test in Icarus, measurement, DFT and model tests, then `signoff run` on every configuration in `signoff/` |
| `make convert` | the convert bench at tt: characterisation, transistor conversion of the six DC inputs and the model on them; prints the six codes of both (`CORNER=ss_cold` for another corner) |
| `make sndr-trials` | the sndr bench at ss_hot, then the model on sines at -1, -0.5 and -0.2 dBFS with the parameters it measured |
| `make linearity` | INL and DNL from a model histogram at tt, ss_cold, ss_hot and ff_hot (build/linearity/CORNER.dat) |
| `make sim-time` | CPU-minutes of simulation of the last `make test`, by bench, from the run folders |
| `make zcd-delay`, `make zcd-trip` | detector delay and trip point at the recorded corners |
| `make gain-nominal` | bank gain without mismatch |
| `make overshoot` | per-transfer error split by event against the residue level |
| `make switches`, `make sampling` | bank and input switch resistances, sampling lag and lock timing at the locked corners |
| `make stress` | largest terminal voltages of the bank, the ramp and the input switches at ff_hot |
| `make ends` | the whole macro near both ends of the input range (convert_negative and its mirror convert_positive) at the locked corners, eight runs at once |
| `make -k -j2 crossed` | each block's shortest benches at the crossed corners |
| `make layout` | draws the core in Magic (build/gds/spazc_core.gds, never committed), extracts it with `signoff extract` and merges each transistor's fingers (build/extracted/spazc_core_merged.spice, which `signoff/spazc.toml` simulates) |
| `make gds` | the drawn core and the cells that LVS compares it with, without the extraction |

`.ci/run` installs what it uses, builds the sequencer and the model, runs `make test` and prints
`make sim-time`. Block records, the
crossed corners and the core layout are in `doc/records.md`, the design review's findings in
`doc/design_review.rst` and the design failures in `doc/failures.md`. Rows not met or not built
are printed by CI from `signoff/pending`, each with its reason.

![Core layout](doc/spazc_core_layout.png)

## Simulation cost

The whole circuit has 447 MOS devices, 189 of them in the extracted core once Magic's fingers are
merged back into one device each (361 as extracted). On the core of 136 merged and 273 extracted
devices, before the bias and the input switches moved in, the unmerged netlist cost about 30 % more
time: offset at tt in 188 s against 134 s, run alone from the same deck, with the offset 1.3 mV
apart through a different decision path. At tt a clock of 62.5 ns costs about 9.6 s of one core with
the machine full (convert at tt, 97 clocks in 15.5 min in the clean-clone CI run of cf0208a). Device evaluation takes
most of it, so the split by block follows the MOS count: the core 189 devices (42 %: banks 104,
detector 20, ramp 20, bias 22, input switches 22, vtop string 1), the timing logic 120 (27 %), the
drivers 80 (18 %), the comparators 58 (13 %). The timing logic gets its clock only in clocks 1 to 9,
so its delay lines stand still in the sample and idle clocks.

The benches run with trap integration and KLU (`signoff/spazc.toml`), except the range bench,
which uses gear with steps of up to 0.5 ns because trap stalled beyond full scale at ss_hot and gear
with 1 ns steps at tt. Against gear the offset moved by 0.03 mV at tt and 0.05 mV at ss_cold
(`signoff sim` of the offset bench with each method, on the schematic core), and trap takes 23 %
less time. The overshoot bench steps up to 1 ns between events (its 0.05 ns print step otherwise
sets the largest step): 2.6 times faster, with the per-transfer error within 0.2 mV. The gain
deck on the whole macro stopped 2 to 4 of its 20 samples with "timestep too small" on vrefp with
the same longer steps. The gain deck on the core alone steps up to 1 ns, writes the raw points and
ran every corner and sample, within 0.002 % of its gains with 0.05 ns steps at tt and ss_cold. A
relative tolerance of 2e-4 (`make signoff`: 22 min 53 s, 172 CPU-minutes) stopped the wakeup run
at ss_cold and the overshoot run at tt the same way and moved the overshoot figures by up to
1.8 mV, so it is not used (doc/failures.md).

| Bench | Simulated time | Runs in CI | Time of one run in the CI run below |
|---|---|---|---|
| convert | 6.03 us (97 clocks) of transistor conversion, with the characterisation alongside: 2.94 us (47 clocks, three conversions), two threshold staircases, one .noise | 4 | 24.4 to 25.7 min of ngspice (14.7 to 15.7 min for the conversion, 9.1 to 9.6 for the characterisation, at once) |
| convert_late | 3.15 us (50 clocks, the first 100 ns in power-down) | 1 | 7.5 min |
| convert_band | 7.15 us (114 clocks, the first 100 ns in power-down) | 1 | 18.2 min |
| convert_negative | 6.15 us (98 clocks, the first 100 ns in power-down) | 1 | 15.2 min |
| sndr | the characterisation alone, then the model | 1, and 1 for its fault | 5.2 min (6.6 min for the fault) |
| offset | 0.95 us (15 clocks, to the last residue) | 24 | 1.9 to 3.5 min |
| wakeup | 3.12 us (50 clocks, the first 100 ns in power-down) | 4 | 5.0 to 5.2 min |
| range | 2.03 us (33 clocks) | 4 | 4.3 to 4.9 min |
| power | 2.38 us (38 clocks) | 1 | 3.7 min |
| overshoot | 1.0 us (16 clocks, no sequencer) | 4 | 0.9 to 1.0 min |
| gain | 0.77 us (nine halves of 81 ns, core alone) | 20 + 4 | 0.25 to 0.33 min (samples), 1.3 to 1.4 min (corners, in `signoff/spazc_core.toml`) |
| pdown, rampstab | 0.5 us in power-down; two AC runs | 1 and 1 for its fault, 4 | under 0.5 min |

The whole of CI (`.ci/run` of 53bd978 on a clean clone beside the project, with an empty HOME)
passed in 46 min 59 s on 8 cores: `signoff/spazc.toml` SIGNOFF OPEN with only the rows of the
pending list open, `signoff/spazc_core.toml` SIGNOFF PASS. `time` put the whole of `.ci/run` at
221 CPU-minutes of user time, and `make sim-time` summed 274 minutes of ngspice runs from its run
folders: convert 101, offset 63, wakeup 20, convert_band 18, range 18, convert_negative 15, gain 11
(both configurations), convert_late 8, the faults 7, sndr 5, overshoot 4, power 4, the rest under 1.
These are wall times of runs that shared the 8 cores, so they overstate the CPU time; one ngspice
run of `make linearity` shared the machine with the first 12 minutes of this CI run. CI misses its
30 minutes on 8 cores and its 200 CPU-minutes (on the pending list as ci-time); on a 2-core machine
as fast as this one the 221 CPU-minutes would come to about 110 minutes, under CI's 120-minute stop
with little to spare. A second clean-clone run, of 0bbf7c4 (comments and documents changed only),
gave the same figures with nothing else running in 63 min 8 s and 313 CPU-minutes of user time,
each bench 20 to 70 % slower, so the machine's speed varies by that much; on a 2-core machine as
slow as that, CI would take about 157 minutes and miss its 120-minute stop. The earlier clean-clone runs of 9a2e691 and 12bfb9e, without
convert_negative, took 34 min 20 s and 39 min 30 s, the second with 192 CPU-minutes of user time.
The model adds the characterisation inside convert (9.1 to 9.6 min a corner), which reads 27
transfers inside real conversions, because a bench-driven run of two transfers a level could not
reach the detector's state inside a conversion
(doc/failures.md). `signoff/spazc.toml` and `signoff/spazc_core.toml` run at once after
the layout and its extraction; signoff starts the range runs last and the faults after every row.

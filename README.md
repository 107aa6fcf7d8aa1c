# Nukline

Nukline is a 10 Gb/s photodiode receiver front end for a short-reach optical link on IHP SG13G2. It
takes the current of a 150 fF photodiode and gives a differential voltage with at least 60 dBohm of
transimpedance over 7 GHz, and it cancels its own output offset at start-up. The photodiode, a 3 nH
coil outside the core and the TIA input, padded to the same 150 fF, form one constant-k pi section
(100 ohm, 10.6 GHz cutoff) that the TIA's input resistance terminates. That ladder is what sets the
bandwidth. Once the offset is calibrated, a restore loop removes the average photocurrent at the TIA
inputs, so that the output's mean sits at zero for a slicer, and reports it as a signal-strength
current (rssi). Every block is a transistor-level SPICE netlist on the kit's devices, and the
calibration logic is SystemVerilog cosimulated in ngspice.

```
                          outside the core            core
 photodiode ---[ coil 3 nH, 18.85 ohm ]--- in ---> TIA, signal half --- x ---+
 (150 fF, 10 ohm)                          |       (input padded to 150 fF)   |
                    restore sink A --------+                                  |
                                           | sinks k Iu                       +--> Cherry-Hooper --+--> outp, outn
                        DAC, 6 bit --------+                                  |    post-amplifier |    (+50 fF a side)
                                           | sinks (63 - k) Iu                |                   |
                  150 fF replica --------- ind --> TIA, dummy half ---- x ---+                   +--> swap gates, StrongARM
                    restore sink B --------+                                                      |
                                                                                                  +--> restore loop (sense)
 beta-multiplier bias --> vbn, vcas, idac             calibration logic (d_cosim) <--- cmp             --> sinks A, B; rssi
                                                      ---> code[5:0], swap, cmp_en, restore_en
```

## Results

The figures below come from the CI run of 2026-12-22 at 22:57 UTC (see CPU budget), which ran `signoff run`
on each configuration in `signoff/`. The ac, noise, loop, calibration, trim, top and restore benches
simulate the drawn core as Magic extracts it (capacitance only), with the bias block, the DAC, the
comparator, the restore loop and the coil from their schematics; signoff's tables call such a mix
"schematic", because not every block is drawn. The top rows run with 5 fixed-seed mismatch samples at
each corner and the calibration rows with 30. Corners are tt (2.5 V, 27 C), slow (ss, 2.375 V, -40 C,
worst-case resistors, capacitors and HBTs, vddd 1.08 V) and fast (ff, 2.625 V, 85 C, best case, vddd
1.32 V).

| Figure, extracted core | Limit | tt | slow | fast |
|---|---|---|---|---|
| Differential transimpedance at 100 MHz (dBohm) | at least 60 | 64.28 | 64.98 | 63.51 |
| -3 dB bandwidth with the ladder (GHz) | at least 7 (stretch 9) | 10.31 | 9.93 | 10.69 |
| -3 dB bandwidth with the coil shorted (GHz) | reported | 6.22 | 4.96 | 8.06 |
| TIA input resistance at 100 MHz (ohm) | 85 to 115 (project row, open) | 104.2 | 122.7 | 86.4 |
| Peaking over the 100 MHz value (dB) | stretch, at most 1.5 | 0.71 | 0.00 | 2.09 |
| Group-delay variation, 100 MHz to 7 GHz (ps) | stretch, at most 20 | 20.5 | 10.9 | 31.8 |
| Input-referred noise, 10 MHz to 10 GHz (uA rms) | at most 1.8 | 1.28 | 1.15 | 1.41 |
| TIA loop phase margin, worst crossing, signal / dummy half (deg) | at least 50 | 63.7 / 87.2 | 74.0 / 92.3 | 57.0 / 82.2 |
| Post-amplifier loop phase margin, differential (deg) | at least 50 | 98.3 | 94.1 | 101.1 |
| Bias current after a 10 ns or 10 us supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| Untrimmed output offset over 30 samples (mV) | reported | -23.3 to 39.9 | -23.3 to 41.9 | -23.9 to 39.3 |
| Trim reach, smallest over 30 samples (mV) | at least 10 (project row) | 25.9 | 18.3 | 31.6 |
| Residual offset after calibration, worst of 30 samples (mV) | at most 6 | 1.51 | 1.59 | 1.41 |
| Residual offset with 15 uA pushed in / drawn out, no mismatch (mV), clip output | at most 6, clip low | 0.30 / 1.92, 0 | 0.89 / 1.13, 0 | 1.00 / 1.38, 0 |
| Calibration time after reset release (ns) | at most 1000 | 670 | 670 | 670 |
| Bit errors on 127 bits of PRBS7, every sample | 0 | 0 | 0 | 0 |
| Vertical eye, threshold at the mean, no mismatch at tt, 5 samples elsewhere (mV) | at least 30 at tt | 94.7 | 102.0 to 104.2 | 85.7 to 87.4 |
| Power from both supplies while receiving (mW) | at most 50 at tt | 41.0 | 31.6 to 32.4 | 52.1 to 53.3 |
| Model -3 dB bandwidth against the transistors, error (%), model and extracted | at most 10 | 0.00001 | 0.00003 | 0.000003 |
| Model eye opening at 1e-12, share of the swing (%), model | stretch, at least 50 | 57.1 | 63.6 | 48.6 |
| Smallest Edwards-Sinsky factor mu1 of the coil and TIA, 10 MHz to 30 GHz, model | reported | 1.387 | 1.433 | 1.377 |

| Figure, restore loop, extracted core with the restore block's schematic | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output mean at 30 uA / 1 mA, worst of 5 samples (mV) | at most 6 | 2.11 / 2.15 | 2.09 / 2.12 | 2.09 / 2.14 |
| Output mean at 10 uA / dark after a calibration with 30 uA on, worst of 5 samples (mV) | at most 6 | 2.00 / 2.00 | 1.97 / 1.97 | 1.99 / 1.99 |
| Low-frequency corner of Zt at 30 uA / 1 mA (kHz) | at most 100 | 10.9 / 28.2 | 13.2 / 25.0 | 5.1 / 33.2 |
| Restore loop phase margin at 30 uA / 1 mA (deg) | at least 60 | 85.4 / 77.1 | 82.9 / 76.7 | 88.5 / 76.3 |
| Transimpedance at 100 MHz, 30 uA sunk (dBohm) | at least 60 | 64.27 | 64.97 | 63.50 |
| -3 dB bandwidth, 30 uA sunk (GHz) | at least 7 | 10.30 | 9.90 | 10.70 |
| Input-referred noise, 30 uA sunk (uA rms) | at most 1.8 | 1.30 | 1.17 | 1.42 |
| Bit errors, PRBS7 60 uA peak to peak on 30 uA, threshold at zero, 5 samples | 0 | 0 | 0 | 0 |
| Bit errors, 500 uA peak to peak on 250 uA, threshold at zero | 0 | 0 | 0 | 0 |
| Vertical eye at a zero threshold, 60 uA peak to peak, no mismatch (mV) | at least 30 at tt | 96.5 | | |
| Bit errors / eye (mV), 1 mA and 2 mA peak to peak, threshold at zero | stretch | 0 / 1068, 0 / 968 | 0 / 889, 0 / 558 | 0 / 1134, 0 / 1084 |
| rssi ratio error, 50 uA to 1 mA, worst of 30 samples (%) | at most 10 | 6.67 | 5.68 | 7.94 |
| Model eye at 1e-12, PRBS31 over 2^20 bits with the loop's high-pass, threshold at zero (%) | stretch, at least 50 | 55.0 | 61.0 | 47.2 |

| Figure, calibration logic (judged once) | Limit | Result |
|---|---|---|
| Testbench failures, RTL under Icarus | 0 | 0 |
| Outputs unknown after reset, RTL under Icarus | 0 | 0 |
| Routing violations after the stock OpenROAD flow | 0 | 0 |
| Setup / hold slack at the slow corner with 5 % derate (ns) | at least 0 | 7.747 / 0.3045 |
| Setup / hold slack at the fast corner with 5 % derate (ns) | at least 0 | 8.954 / 0.0998 |

The five planted faults are caught in that run. Leaving out CF takes the TIA margin down to 24.0
degrees at fast (pm_tia), the coil's loss netlisted across the coil instead of in series gives the
model a bandwidth error of 43 to 107 % (model_bw), search B's decision left uninverted fails 56 checks
of the logic testbench (logic_bench), a dummy follower's base stub landing on its signal neighbour
shorts xsig to xdum (LVS of the core), and the restore loop's sense resistors crossed leave the output
mean at 553 to 661 mV with 30 uA (restore_mean_30u, every sample at every corner). The datasheet
(`doc/`) gives the characteristics over the corners, the model, the offset statistics and the main
curves.

The untrimmed offset has a sigma of 9.9 mV at tt, 9.6 mV at slow and 10.4 mV at fast with every unit
transistor drawing its own mismatch (`make offset-table`, schematic, 30 samples, before the restore
loop was added, which is cleared during calibration). The extracted core gives a wider spread over its
30 samples, because the extraction merges units that share all three nets into one device, which the
kit's model gives a single draw (listed in `signoff/pending` as a limit of the tool). The trim rows are
met on that pessimistic netlist too.

The transimpedance follows rppd rather than rsil, because the post-amplifier's loads and feedback are
rppd over rsil degeneration. The input resistance still follows RF over the process and temperature
range, and it leaves the 85 to 115 ohm window at slow (the design-failure notes give the analysis and
three attempts). Where it is low, at fast, the ladder peaks by 2.1 dB.

At the five crossings (`signoff/crossings.toml`, the same CI run, extracted core):

| Crossing | zt (dBohm) | bw (GHz) | Rin (ohm) | Noise (uA) | TIA margin (deg) | Post-amp margin (deg) | Trim reach, 10 samples (mV) | Model eye (%) | Restore corner, 30 uA / 1 mA (kHz) | Restore margin, 30 uA / 1 mA (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| cold_crossed | 63.10 | 10.86 | 100.0 | 1.33 | 71.6 | 93.9 | 15.7 | 52.9 | 17.1 / 37.0 | 83.0 / 74.4 |
| hot_crossed | 65.05 | 9.22 | 124.2 | 1.19 | 62.1 | 103.2 | 31.2 | 62.1 | 4.7 / 19.1 | 88.0 / 80.6 |
| slow_hot | 64.45 | 7.84 | 141.0 | 1.25 | 69.7 | 108.5 | 24.5 | 62.9 | 3.6 / 5.4 | 88.6 / 88.6 |
| fast_hot_low | 63.38 | 10.53 | 99.0 | 1.37 | 60.8 | 101.2 | 32.3 | 51.2 | 5.1 / 32.7 | 88.5 / 76.4 |
| fast_cold | 64.00 | 11.00 | 74.8 | 1.24 | 66.3 | 88.8 | 25.4 | 49.7 | 21.5 / 52.4 | 80.6 / 66.2 |

The model's bandwidth agrees with the transistors' to within 0.001 % at every crossing.

`make crossings` runs the whole receiver once at each crossing, outside CI (extracted core, no mismatch,
2026-12-22 at 20:30 UTC, with the restore loop enabled after calibration):

| Crossing | Residual offset (mV) | Calibration (ns) | Bit errors | Eye (mV) | Power (mW) |
|---|---|---|---|---|---|
| cold_crossed | 1.08 | 670 | 0 | 82.6 | 41.3 |
| hot_crossed | 1.08 | 670 | 0 | 103.6 | 33.1 |
| slow_hot | 1.00 | 670 | 0 | 96.7 | 32.3 |
| fast_hot_low | 1.17 | 670 | 0 | 85.3 | 42.9 |
| fast_cold | 1.24 | 670 | 0 | 90.7 | 54.3 |

How the model, the logic testbench and the flow work is told under Model, Calibration logic and Logic
flow. The design failures met so far are in the design-failure notes (`doc/`), and the reviews of the
architecture and of the first cut in the design review (`doc/`).

## Headroom

`make dc` on 2026-12-22 (schematic, code 32, photodiode dark) gives the TIA levels below. The slow
corner keeps 0.45 V across RC. Every npn13G2 stays below 1.5 V of VCE, the highest being the follower
Q3 at fast (1.28 V). The tightest junction is the post-amplifier's input transistor, whose collector
sits 0.06 V above its base at slow (0.02 V at cold_crossed).

| Level (V) | tt | slow | fast |
|---|---|---|---|
| Vbe of Q1 | 0.860 | 0.912 | 0.812 |
| TIA input | 0.881 | 0.933 | 0.831 |
| x | 1.849 | 1.930 | 1.772 |
| vdda - x, across RC | 0.651 | 0.445 | 0.853 |
| vcas | 1.499 | 1.615 | 1.391 |
| VCE of Q1 / VCB of the cascode Q2 | 0.623 / 0.350 | 0.685 / 0.315 | 0.567 / 0.380 |
| VCE of Q2 / of the follower Q3 | 1.205 / 1.192 | 1.223 / 1.116 | 1.186 / 1.276 |
| Post-amplifier output common mode | 1.339 | 1.183 | 1.489 |

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is the
project's sign-off. It runs every bench at every corner and sample, holds each figure to the locked
limits in `signoff/nukline.limits.toml`, and plants the faults listed in `signoff/nukline.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is in `signoff/pending`.

Beside the locked rows, `signoff/nukline.toml` holds rows of the project's own that ease nothing: the
input resistance window (85 to 115 ohm), the trim reach (the output at least 10 mV past zero at code 0
and at code 63 on 30 samples), the residual offset on those same 30 samples, and the residual offset and
clip output with 15 uA pushed into or drawn from the input, without mismatch. Peaking and group-delay
variation are stretch rows. A sample number gives the same mismatch draw in every deck, so the trim
and calibration benches see the same 30 circuits. The calibration bench is the top bench's receiver
and logic, dark, run up to the end of calibration with reset released at 100 ns instead of 500 ns,
because these rows need no PRBS. It gives the same residuals as the top bench (1.9151 mV with 15 uA
drawn out at tt in both).

The restore loop's rows are the project's own too, each at every corner: the output mean at 30 uA and
1 mA and after a calibration with 30 uA on (5 samples), the low-frequency corner and the loop's margin
at 30 uA and 1 mA (also at the five crossings), the transimpedance, bandwidth and noise with 30 uA
sunk, PRBS7 with the threshold at zero at 60 uA (5 samples) and 500 uA peak to peak, its eye at tt, and
the rssi ratio (30 samples). 1 and 2 mA peak to peak and the model's PRBS31 eye are stretch rows.

`signoff/core.toml` signs off the drawn core alone (DRC, LVS, extraction, the core_ac row and a planted
layout fault, see Layout). `signoff/crossings.toml` runs the short benches and the model at five
crossings of the specification's ranges, with the specification's limits and the trim reach on 10
samples. Its benches and cells must stay the same as
those of `signoff/nukline.toml`.

| Crossing | MOS | HBT | rsil, rppd, cmim | vdda / vddd (V) | Temperature (C) |
|---|---|---|---|---|---|
| cold_crossed | ss | wcs | bcs | 2.375 / 1.08 | -40 |
| hot_crossed | ff | bcs | wcs | 2.375 / 1.08 | 85 |
| slow_hot | ss | wcs | wcs | 2.375 / 1.08 | 85 |
| fast_hot_low | ff | bcs | bcs | 2.375 / 1.08 | 85 |
| fast_cold | ff | bcs | bcs | 2.625 / 1.32 | -40 |

## Model

`model/` is one command bench, `model` in `signoff/nukline.toml` (`python3 -m model`), run at each
corner. In its run folder it writes ngspice decks that include signoff's header (kit models,
temperature, vdd, vddd) and its netlist of the core, as Magic extracts it, and of the DAC, bias block,
comparator and coil. The analog top `circuits/afe.sp` is included without its includes of those cells,
so the blocks carry the chain's own wiring and loads: the DAC at code 32, the bias block, the idle
comparator and 50 fF on each output.

- Blocks: a current into `in` in place of the photodiode and coil gives Zin(f) = v(in)/I, the TIA's
  transfer to x, (v(xsig) - v(xdum))/I, with the post-amplifier as its load, and the post-amplifier's
  response (v(outp) - v(outn))/(v(xsig) - v(xdum)), from 10 MHz to 30 GHz. Four .noise runs with the
  input open, shorted, on 100 ohm and on 150 fF give the analog top's input noise as a two-port with
  correlated en and in. A current into xsig gives the TIA two-port's other Z-parameters. DC runs at
  codes 32, 0 and 63 (photodiode dark) give the offset, the DAC's step and its range at the output. A
  fifth run has the restore loop running (restore_en high through the kit's buffer, code 32, photodiode
  model and coil, 30 uA of average photocurrent) from 1 kHz to 30 GHz.
- Model: the ladder is a scikit-rf network built from the specification's numbers (photodiode 150 fF and
  10 ohm, coil 3 nH and 18.85 ohm), never from the netlists, terminated by Zin(f). Zt(f) is the current
  into `in` over the photocurrent times the two block responses. The noise is the two-port's behind the
  ladder's source impedance, with the thermal noise of the ladder's resistances. The eye superposes the
  pulse response of Zt(f) over the repeated PRBS7 pattern (10 Gb/s, 60 uA peak to peak, 20 ps edges),
  takes the threshold at the mean and the best sampling delay, and subtracts 2 x 7.03 sigma of the output
  noise over the whole sweep (1e-12). The Edwards-Sinsky factors mu1 and mu2 are those of the coil and
  the TIA two-port (port 1 at the photodiode's anode, port 2 at xsig), from S-parameters on 50 ohm.
- Chain: the same command runs the chain's AC and noise on transistors (photodiode model, coil cell,
  analog top, as the ac and noise benches have them), with the coil in place and shorted. It prints
  `bw_error_pct`, the magnitude of the model's bandwidth less the chain's, over the chain's.

The receiver part of the model is composed from tabulated block responses of the same transistors,
and the composition is exact for a linear circuit, because the ladder meets the receiver at `in` alone.
Its bandwidth agreement with the chain therefore checks the netlists of the photodiode and the coil
against the specification's numbers, and little else. That is what its planted fault
(`tests/faults/coil_loss_across.patch`, the coil's loss netlisted across the coil) shows: 75 %, 109 %
and 43 % of bandwidth error at tt, slow and fast.

The restore loop enters from the fifth run. We read the loop's low-frequency -3 dB corner off that run's
transimpedance, normalised to its 100 MHz value (restore_corner_khz), and below 10 MHz the model's
Zt(f) takes that run's response over its 10 MHz value. We use the measured ratio rather than a first
order at the same corner, because the loop's further poles lift the response by 1 to 2 dB near
200 kHz, and a first order would read the PRBS31 eye up to one point wider. eye_prbs31_pct is the eye at
1e-12 over 2^20 bits of PRBS31 (x^31 + x^28 + 1) at 10 Gb/s and 60 uA peak to peak, with the threshold
at zero, because the loop removes the mean. The record starts at the all-ones state, where a pattern
generator starts and where the pattern's slowest disparity lies, and the loop first settles on the bits
that precede it. Each bit's sample is the pulse response of Zt(f) superposed over the bits, less the
baseline wander (the drive through one minus the loop's ratio), and 2 x 7.03 sigma of noise comes off
as for PRBS7.
It neglects noise below 10 MHz (flicker noise) and above the sweep, and any photodiode noise but that
of its series resistance, as the bench model does. Above 30 GHz the eye extends Zt(f) by two poles; this
moves the eye by 0.02 mV at tt. The model needs NumPy and scikit-rf (which brings SciPy and pandas),
and `make plots` needs matplotlib.

The model's figures at the three corners and at the crossings are in the Results table and in the
datasheet (`doc/`), under Model. `make plots` draws the transimpedance, the input noise density, the
eyes, the Edwards-Sinsky factors, the transimpedance with the restore loop closed and the signal-strength
current into `doc/` (transimpedance.png, input_noise.png, eye.png, stability.png,
restore_transimpedance.png, rssi.png) from the folder of a finished `signoff run signoff/nukline.toml`,
and says which in each title. The rssi picture takes the rssi bench's run without mismatch at each
corner, or else its lowest-numbered sample.

## Use

| Command | What it does |
|---|---|
| `make` | draws the core, builds the logic image and runs the top bench at tt, then prints its table |
| `make test` | what CI runs: the whole sign-off of every configuration in `signoff/`, the open items and the unit tests |
| `make dc` | the headroom table (Vbe and TIA levels) at the three corners |
| `make offset-table CORNER=tt SAMPLES=30` | the untrimmed offset's sigma by device family and by HBT group, and the trim reach of each sample (`PARTS=all` for every mismatch alone) |
| `make trim CORNER=slow SAMPLES=30` | the trim bench (offset at code 32, reach at codes 0 and 63) at one corner |
| `make crossings` | the top bench once at each of the five crossings, outside CI |
| `make acquire` | the restore loop's acquisition at tt, slow and fast, outside CI: the time to settle within 6 mV from a cleared loop with light stepping to 30 uA and 1 mA, and from an integrator wound to either rail |
| `make logic` | the calibration logic's testbench and reset test under Icarus, in build/logic |
| `make layout` | draws the core into build/layout/core.gds |
| `make plot` | the picture of the core in doc/core_layout.png |
| `make plots RUN=build/signoff/nukline` | the datasheet's PNGs in doc/ from a finished sign-off run, and the layout picture |
| `make core` | the core's own sign-off: DRC, LVS, extraction, its transimpedance row and its layout fault |
| `make flow` | the calibration logic through the stock OpenROAD flow into build/flow, with its slack and routing figures |
| `signoff sim signoff/nukline.toml BENCH --corner tt --samples 0` | one bench at one corner, while designing |

Tools: ngspice 45 with its Icarus bridge (d_cosim, `ivlng`), Icarus Verilog 13, Python 3 with NumPy,
scikit-rf and matplotlib (for `make plots` and the unit test of the plots), the KLayout Python module
with the kit's PCell library (from `$PDK_ROOT`), KLayout, Magic and Netgen (which `signoff` runs for
DRC, LVS and extraction), OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` when it is unset) with
its OpenROAD and Yosys, GNU make, and `signoff`. `.ci/run` installs make, NumPy, scikit-rf, matplotlib
and the KLayout module where they are missing and stops if one of the others is absent. scikit-rf is the
package that the specification names, and it is served.

## Blocks

| Block | File | Ports | Design current at tt |
|---|---|---|---|
| TIA half (signal and dummy) | circuits/tia.sp | vdda vss in fb out x vcas vbn | 4.7 mA each |
| Cherry-Hooper post-amplifier | circuits/postamp.sp | vdda vss inp inn outp outn fbp fbn vbn | 6.0 mA |
| Core: two TIA halves, 150 fF replica, post-amplifier | circuits/core.sp | vdda vss in ind outp outn fbsig outsig xsig fbdum outdum xdum fbp fbn vcas vbn | |
| 6-bit offset DAC, +/-40 uA | circuits/dac.sp | vddd vss inp inn code5..code0 idac | 40 uA |
| StrongARM comparator with swap gates | circuits/comparator.sp | vdda vddd vss inp inn clk swap cmp | 8 uA at 25 MHz |
| Beta-multiplier bias | circuits/bias.sp | vdda vss vbn vcas idac | 0.45 mA |
| Restore loop and signal strength | circuits/restore.sp | vdda vss in ind outp outn restore_en rssi vbn vint vsplit | 0.30 mA, and as much again as sink A carries |
| Input coil, lumped | circuits/coil.sp | a b | |
| Analog top | circuits/afe.sp | vdda vddd vss in outp outn clk code5..code0 swap cmp_en cmp restore_en rssi | |
| Calibration logic | rtl/cal_logic.sv | clk rst_n cmp code[5:0] swap cmp_en done clip restore_en | |

The currents are those each block is sized for. The dc bench (`make dc`, schematic, tt, 2026-12-22)
gives 16.0 mA from vdda in all, before the restore loop, which is sized for 0.30 mA more.
The analog top joins each loop's break ports (`afe`), and also exists with them open (`afe_open`) for
the loop and restore_ac benches. Kit standard cells on vddd buffer every logic signal between the logic
and the analog blocks. The benches are in `benches/`, with the photodiode model (150 fF, 10 ohm, 10 nA dark current)
and the generated PRBS7 drive. `measure/` holds the eye, bit-error and phase-margin measurements that
the benches run after ngspice, and `tests/` their unit tests.

## Restore loop

A real optical input is never centred on zero. The benchmark signal, 0 to 60 uA, carries 30 uA of
average photocurrent, and without cancellation the received zeros and ones sit at -2.8 and +105 mV at
tt, so a slicer at zero differential reads 31 of the 127 bits wrong. The restore loop
(`circuits/restore.sp`, outside the core) removes the average photocurrent at the TIA inputs once the
calibration is done, so that the output's mean returns to zero, and it reports the average as a
signal-strength current on rssi.

```
 outp, outn --[ 100 kohm rhigh ]--> transconductor, 15 nA --> vint (12 pF) --> split, PMOS pair
                                                                                 |           |
                                       restore_en low: vint held at vref         drive A     drive B
                                                                                 |           |
                                                                       20 kohm, 3 pF   20 kohm, 3 pF
                                                                                 |           |
 in  <-- sink A, 16 npn13G2 units over 250 ohm <--------------------------------+           |
  |                                                                              |           |
  |      copy of sink A, cascoded --> PMOS mirror, 10 to 1 --> rssi               |           |
 ind <-- sink B, 16 units as sink A <-----------------------------------------------------+
```

The loop senses outp and outn, where the calibration nulls the offset, through 100 kohm rhigh resistors
that keep the 10 GHz path unloaded. A weak-inversion PMOS pair integrates their difference into 12 pF.
Its tail is 15 nA, cut from a bias current that goes as VT over rppd, so its transconductance does not
follow rsil. A degenerated PMOS pair (the split) compares vint with a reference near one Vbe and steers
its tail between two drive nodes. Each drive node has a sink a tenth larger than half the tail, so both
drives sit at vss near the balance point and come up one at a time. A positive output mean pulls vint
down, which raises drive A and turns on sink A, which takes current out of `in`. A negative mean raises
drive B, and sink B takes current out of `ind`, which moves the output the other way. Light lands on A
alone in normal use, and B corrects a negative mean, for example after light was trimmed into the DAC
by a calibration that was not dark. Each drive reaches its sink's bases through 20 kohm and 3 pF,
which keeps the drive's noise out of the band and lets the drive node source the base current that a
transconductor of 15 nA could not.

The sinks are 16 npn13G2 units each over one shared 250 ohm emitter resistor, A from `in` and B from
`ind`, so both inputs carry the same 50 fF, and the core's input padding was made smaller by that much.
rssi is a unit-for-unit copy of sink A, whose collector is cascoded to sit near the level of `in`,
divided by ten in a PMOS mirror and sourced into the user's resistor to vss. What must match is the sum
of the units' emitter areas in sink and copy. Each unit's 10 % area error is a Vbe error of about
2.6 mV, 7 % of the 38 mV that a unit has across VT and the shared resistor at 50 uA, and 16 units a side
bring that to about 2.4 % for the ratio. While restore_en is low, clear pulls vint to the split's
reference, so both sinks are off during reset and calibration, and the loop is always enabled from that
state. At power-up the reference's 5.6 uA charges Cint through the clear switch, so vint and the
reference rise together and the split stays balanced. In a start-up run at slow after a 10 ns supply
ramp (outside CI, 8 us, extracted core and restore block schematic) both reached their 0.874 V about
4 us after the ramp, and the output stayed within 1 mV of zero throughout.

| Pin | Direction | Function |
|---|---|---|
| restore_en | input, vddd | from the calibration logic through a kit buffer, low in reset, during calibration and after a failed calibration, high with done |
| rssi | output, current | 0.1 A/A of the average photocurrent, sourced into a resistor to vss (10 kohm in the benches) |
| vint, vsplit | internal | the integrator's output and the split's input, ports of `afe_open` that `afe` joins, so the loop can be broken for its margin |

The loop's corner is Gm Zt gm_s/(2 pi C) times the split's gain, where gm_s is the sinks'
transconductance. The sinks' transconductance grows with the current while the split's gain falls as it
steers further, so the corner at 1 mA is two to seven times the corner at 30 uA, and the
spread over corners comes mostly from the split. The restore block is sized for 0.30 mA from vdda at tt, and
the copy adds as much current again as sink A carries, 30 uA at the benchmark signal.

The restore bench prints the VCE of sink A, of the copy and of the copy's cascode at 1 mA. In the CI
run of 2026-12-22 at 22:57 UTC they were 0.59 to 0.65, 0.42 to 0.49 and 0.49 to 1.03 V over every
sample and corner, below the 1.5 V that npn13G2 allows. The bias transistor, whose collector sits near
1.5 V above its emitter at fast, is an npn13G2v.

The settled state takes hundreds of microseconds to reach (the transconductor slews 15 nA into 12 pF),
with the logic clock running, so no CI bench can wait for it. The restore benches therefore take it
from an operating point. The code is found by the calibration's successive-approximation search, one
operating point a bit (the comparator's own offset, which the logic cancels by swapping, is left out),
then restore_en goes high through the kit's buffer and the average photocurrent is a DC drive. Each
bench fails when an operating point does not converge.

| Bench | What it runs | Figures |
|---|---|---|
| restore | a dark calibration, then the loop at 30 uA and 1 mA (mean_30u_mv, mean_1m_mv), or with light=30 a calibration with 30 uA on, then the loop at 10 uA and dark (mean_lit_10u_mv, mean_lit_dark_mv) | the four means, as magnitudes |
| restore_ac | AC at the operating point (30 uA or 1 mA): Zt from 1 kHz to 30 GHz with the loop closed, the loop gain broken between vint and vsplit, and the input noise | corner_khz, pm_restore_deg, zt_dbohm, bw_ghz, in_rms_ua |
| restore_prbs | PRBS7 at 10 Gb/s from the settled point, the drive's mean equal to the DC current, threshold at zero | bit_errors, eye_mv, mean_mv |
| rssi | dark calibration, then the loop from 50 uA to 1 mA | rssi_error_pct, the worst of abs(I(rssi)/I - 0.1)/0.1 |
| acquire (outside CI) | transients of the loop's acquisition | settle_us |
| calibration | the top bench's receiver and logic, dark, up to the end of calibration | offset_trimmed_mv, clip, cal_time_ns (the rows on 30 samples and with bench currents) |

The calibration with 30 uA on finds the code that a part calibrated in the light would hold, about 24
codes above its dark code (30 uA over a step of 1.27 uA at the DAC's differential output). With that
code and 10 uA or no light, sink B must take up to 36 uA from `ind`.

`make acquire` (`benches/acquire.sp`) times the acquisition in transients outside CI: from a cleared
loop in the dark, enabled together with a step of light, and from an integrator held at either rail
with 30 uA on. It prints the time after which the output stays within 6 mV of zero. On 2026-12-22 at
20:30 UTC (extracted core, restore block schematic, no mismatch) it gave:

| Start | tt | slow | fast |
|---|---|---|---|
| Cleared, step to 30 uA (us) | 348 | 420 | 281 |
| Cleared, step to 1 mA (us) | 296 | 456 | 195 |
| Integrator at its lower rail, 30 uA (us) | 633 | 1011 | 445 |
| Integrator at its upper rail, 30 uA (us) | 1231 | 1578 | 941 |

This is several times slower than the architecture expected, and it is recorded as a design failure: the
transconductor slews 15 nA into 12 pF, and vint starts in the middle of the band where neither sink
conducts. Holding vint nearer sink A's edge during clear was tried and trims sink A's current into the
DAC at fast. A clamp that keeps vint within the split's range, and a transconductor whose tail grows
with its input, would shorten it without changing the loop's small-signal corner.

## Calibration logic

`rtl/cal_logic.sv` nulls the output offset once after reset. Behind a two-flop synchroniser it runs a
six-bit successive-approximation search with the comparator inputs straight (search A) and a second one
with them swapped and the decision inverted (search B), then loads (A + B + 1)/2 rounded down, so that
the comparator's own offset cancels. Done rises on the 17th rising clock edge after reset release, and
clip is raised when either search ended at code 0 or 63. A decision that the logic reads as x or z
fails the calibration: the code returns to 32, swap and cmp_en drop and done stays low.

restore_en lets the restore loop run. It is a register that rises on the same edge as done, so it is
low in reset, through both searches and after a failed calibration, which keeps the loop cleared while
the code is searched.

The testbench (`tests/logic/cal_logic_tb.sv`) runs the RTL as it stands against a behavioural front
end (`tests/logic/front_end.sv`). At code k the output is the offset less (2k - 63)/2 DAC steps, and
each bit carries its own weight, so a case can give the DAC some nonlinearity. The comparator sees the
output straight or swapped and adds its own offset behind the swap gates. The timing follows the
architecture at 25 MHz. The code and swap settle 12 ns after the rising edge that sets them, the
comparator fires on the falling edge while cmp_en is high, and its latch changes 3 ns later and holds
until the next firing. Until its first firing the latch reads x.

Each case resets the logic and releases reset 1 ns after a rising edge, which makes the calibration
as long as it can be. The bench then checks the code, clip and done, that done rose on exactly the 17th rising
edge and within 680 ns, that swap and cmp_en are low with done, and that none of them moves in the five
cycles after. restore_en must read low in reset and at every edge before done, rise exactly once, on the
edge that raises done, stay high in those five cycles, and never rise in a failed calibration. The bench
prints a line for every failed check and `failures = N` at the end.

The known cases are in `tests/cases/cal_logic_cases.txt`, each with its answer worked out above it
from the ideal search. The bench also runs its own reference search (the plain bit-by-bit form, on the
model's static transfer) and counts a failure where that disagrees with a worked answer. Twelve seeded
random cases follow, with offsets up to 75 mV, comparator offsets up to 10 mV, steps of 1.9 to 2.1 mV
and every bit weight off by up to 0.5 %, and these are checked against the reference alone.

| Case | Offset (mV) | Comparator (mV) | What it shows | Code | Clip | Done |
|---|---|---|---|---|---|---|
| zero_offset | 0 | 0 | mid-scale, the search truncates | 31 | 0 | 1 |
| zero_offset_comparator | 0 | -4 | the comparator's offset alone cancels | 31 | 0 | 1 |
| positive_end, negative_end | 75, -75 | 1 | past either end of the range | 63, 0 | 1 | 1 |
| near_positive_end, near_negative_end | 59, -59 | 1, -1 | just inside the range, no clip | 61, 2 | 0 | 1 |
| one_search_clips | 58 | 8 | search A alone reaches code 63 | 60 | 1 | 1 |
| above_step, below_step | 19.1, 18.9 | 0 | either side of the step from 40 to 41 | 41, 40 | 0 | 1 |
| above_step_comparator, below_step_comparator | 19.1, 18.9 | 2 | the same step with one step of comparator offset | 41, 40 | 0 | 1 |
| above_negative_step, below_negative_step | -20.9, -21.1 | 0 | either side of the step from 20 to 21 | 21, 20 | 0 | 1 |
| comparator_larger | 3.4 | 9 | comparator offset larger than the output's | 33 | 0 | 1 |
| comparator_larger_negative | -2.6 | -7 | the same, negative | 30 | 0 | 1 |
| light_msb | -0.8 | 0 | MSB 1 % light, 0.68 step at mid-scale (31 with an ideal DAC) | 30 | 0 | 1 |
| heavy_msb | 1.2 | 0 | MSB 1 % heavy, 1.32 steps at mid-scale (32 with an ideal DAC) | 31 | 0 | 1 |
| unknown_settle_firing | 10.3 | 0.9 | x from the settle firing, which is never read | 37 | 0 | 1 |
| unknown_first_decision | 10.3 | 0.9 | x on the first decision of search A | 32 | 0 | 0 |
| unknown_in_search_b | 10.3 | 0.9 | x on the third decision of search B | 32 | 0 | 0 |
| undriven_last_decision | 10.3 | 0.9 | z on the last decision of search B | 32 | 0 | 0 |

The reset test (`tests/logic/cal_logic_reset_tb.sv`) holds reset from time 0 with the clock running and
the comparator's decision unknown, releases it for a whole calibration, resets briefly, and then resets
once more in the middle of search A. From the first rising edge on, every output bit (code, swap,
cmp_en, done, clip, restore_en) is watched on every change and every falling edge. A bit that reads x or
z counts once in reset and once after release, and the test prints `unknown_outputs = N`.

`make logic` runs both through `tests/logic/run.sh`, and the command bench `logic` in
`signoff/nukline.toml` runs the same script in its own folder. The script exits non-zero when a
compile or a run fails or a figure is not printed exactly once. The rows logic_bench and logic_reset
are judged at tt alone, because the logic does not depend on the transistor corner. In the CI run of
2026-12-22 (RTL under Icarus 13) they gave failures = 0 and unknown_outputs = 0, with done on the
17th edge, 679 ns after reset release, in every case that completes. The bench also runs under
Icarus 12.

The planted logic fault (`tests/faults/search_b_not_inverted.patch`) drops the inversion of search
B's decision, so search B runs to one end of the range. In the same CI run it was caught by
logic_bench, with 56 failed checks.

## Layout

The core is drawn by `layout/core.py` from the kit's cells (npn13G2, rsil, rppd, rhigh and cmim of
SG13_dev), with plain rectangles for the wires and a substrate ring tied to vss. It reads its devices,
sizes and nets from circuits/core.sp, so a resized device is redrawn as it stands. What we write by hand
is the floorplan, a few short tables at the top of the script:

- `FLOORPLAN` lists the bands of devices from the top of the core down, each a row of names left to
  right, with the routing channels between them and the nets that each channel carries. A channel may
  reach into the empty margins of the unit transistors on either side, which keeps the stubs short.
- `ROUTES` says which channel a pin goes to when it is not the one next to it, and whether it goes on a
  Metal2 stub or drops across other bands on Metal4. `OFFSETS` moves a stub along its pin.
- `CAPS` places the MIM capacitors, and `SPINES` joins a net's lanes in different channels.

Lanes run on Metal3, stubs on Metal2, and drops and spines on Metal4. A unit that repeats a device
(`Qin1`, `Qin2`) takes the routes of its base name, and `matched()` writes a row of units of two matched
devices in the order A B B A B A A B. Before it writes the GDS, the script refuses off-grid shapes,
overlapping devices and any two nets that touch or come closer than the kit's metal spacing.

![Core layout](doc/core_layout.png)

The picture is drawn by `make plot` (`layout/plot.py`). The matched transistors sit in the middle, one
row of eight units for each group. The signal half and the post-amplifier's n side always take the A
places, which puts the centroids of the two halves together and makes each half's wiring the mirror
image of the other's. From the bottom up:

| Band | Devices | Arrangement |
|---|---|---|
| Emitter resistors | RE units, rhigh 28 x 0.5 um | four rows of two, row k holding the resistors of the units in places k and 7 - k, each under its own unit |
| Input transistors | Q1 units | s d d s d s s d |
| Followers | Q3 units, with the cascode Q2 of each half at the row's ends | s d d s d s s d |
| Post-amplifier input pair | Qinn, Qinp units | n p p n, gap for RC, p n n p |
| Gain pair | Qgainn, Qgainp units, with the output followers at the ends | n p p n, gap, p n n p |
| Sinks | level-shift sinks innermost on both sides, the post-amplifier's sinks outside | s d, d s on the left and their mirror on the right |

The x lanes of both halves have the channel between the followers and the post-amplifier inputs to
themselves, with three empty lanes between them. The cascode emitters (col) run at the bottom of the
channel above Q1, with a 3 um empty lane between them and the followers' collector and emitter lanes,
and vcas drops outside Q1 to the bottom channel. RC stands in the gap of the post-amplifier rows. Above
the gain pair, the other resistors stand in pairs in the gap between the sink rows: RLS, RCF and RF of
the two halves, and the post-amplifier's loads, feedback and degeneration resistors. The sinks hang
their emitter resistors from the top channel, and the level-shift sinks of the two halves sit next to
each other, so their Rsink units alternate. CF sits at the output end of RF, so that the long wire is on
the input, whose padding absorbs it.

`signoff/core.toml` checks the drawn core alone, with `benches/core_ac.sp` as its one row. That bench
drives the extracted core from the photodiode model and the coil, with its loops closed, the real bias
block and offset DAC at code 32, the idle comparator and 50 fF on each output. It also plants a layout
fault (`tests/faults/follower_base_on_neighbour.patch`), a base stub of a dummy follower unit that lands
on the signal unit beside it. The core is 167.1 x 166.2 um, and `signoff run signoff/core.toml` in the
CI run of 2026-12-22 at 22:57 UTC (see CPU budget) gave SIGNOFF PASS with these results:

| Check or row | tt | slow | fast |
|---|---|---|---|
| DRC (kit deck), LVS (97 devices, 16 ports) | clean, match | | |
| Differential transimpedance at 100 MHz, extracted (dBohm, at least 60) | 64.28 | 64.98 | 63.51 |
| Planted layout fault | caught by LVS (xsig and xdum shorted) | | |

In the CI run of 2026-12-22 at 22:57 UTC the extraction gave 722 fF of wiring in total. On the nodes
that set the bandwidth and the loop margins it is as follows. The figures count the kit cells' own terminal metal and the coupling inside a cell. On x
the cells alone give about 3.6 fF (1.15 fF on the cascode's collector, 0.28 fF on each of the eight unit
bases and 0.2 fF on RC's pin), and on col about 3.2 fF, so the wires we draw add about 5.5 fF on x and
4.3 to 4.8 fF on col.

| Node | Extracted (fF) | Largest parts |
|---|---|---|
| xsig, xdum (collector nodes) | 9.1, 9.2 | 4.5 to vss, 1.1 to each other, 0.9 to 1.3 to the emitters of Q3 and of the post-amplifier's inputs |
| col of the signal and dummy half (cascode emitter) | 7.4, 7.9 | 3.8 and 4.3 to vss, 0.9 to each other |
| in | 17.0 | 8.7 to vss, 2.2 to ind |
| ind | 22.9 | 12.7 to vss (the replica's bottom plate), 2.2 to in |
| fbsig, fbdum | 5.2, 5.0 | 3.7 and 3.5 to vss, 1.0 to each other |
| outsig, outdum | 16.5, 16.2 | 6.8 and 6.7 to vss, 2.5 to the post-amplifier's tails, 2.3 to each other |
| Follower emitters, signal and dummy (emitf) | 12.8, 16.2 | 5.1 to each other, 2.9 to vss |
| Follower collectors, signal and dummy (colf) | 14.6, 12.1 | 4.9 to each other, 2.3 and 2.8 to vss |
| Post-amplifier ina, inb | 13.7, 14.3 | 6.3 and 6.7 to vss, 2.0 to each other |
| Post-amplifier colp, coln | 10.8, 11.2 | 4.8 and 5.1 to vss, 2.8 and 1.8 to tail |
| outp, outn | 10.1, 10.2 | 4.6 to vss, 2.1 to vdda |

## Logic flow

The calibration logic goes from RTL to a routed layout through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2), driven by one script, `flow/run.sh`. `make flow` runs it
into build/flow, and the `flow` bench of `signoff/nukline.toml` runs it in its own folder. The flow reads
`flow/config.mk` and the constraints in `flow/cal_logic.sdc`, and no file of `$FLOW_HOME` is changed.
The script fails if the flow fails or if any report is missing or can't be read.

The flow repairs timing with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty loaded together
and a hold margin of 0.1 ns. Once it has finished, the script loads the final database once for each
corner, with that corner's Liberty alone, the committed SDC and the parasitics that the flow extracted,
and reports the worst setup and hold slack (recovery and removal included). The routing figure is the
number of the detailed router's violations, whose report must agree with its metrics, plus the nets
that its antenna check flags. `flow/report.py` reads these reports and prints the five figures.

| Constraint | Value | Reason |
|---|---|---|
| Clock | 40 ns, uncertainty 0.2 ns (setup) and 0.05 ns (hold) | the front end's 25 MHz clock |
| Derate | 0.95 early and 1.05 late, on cells and nets | the specification's 5 %, in the SDC so that the flow repairs with it |
| cmp | 0 to 10 ns after the falling edge, driven by a buf_1 | the comparator fires on the falling edge and its latch holds the decision until the next one |
| rst_n | at most 8 ns after the rising edge, no removal check | the reset is asynchronous, and a release close to the edge is what the second synchroniser flop is for |
| Outputs | valid 10 ns after the rising edge, 20 fF each | the DAC and the front end must settle before the comparator fires, and each output drives one inverter over about 100 um of wire |

The die is 140 um square with a core of about 97 um, because the platform's power ring needs a core of
that size. The routing tracks follow the cells' 0.48 by 0.42 um grid, the clock tree's clusters hold at
most 8 sinks (Liberty's fanout limit), and the gaps get fill cells only, because decap cells break rule
M1.b of the kit's DRC. The seed is fixed, so a run repeats exactly. Port delays count from the clock's edge at
the pin, ahead of the tree's insertion delay of 0.17 ns (fast) to 0.37 ns (slow), which is small
against these slacks.

The flow's five figures in the Results table come from the CI run, from the routed layout with the
flow's extracted parasitics. The bench has no corners of its own, so signoff lists them at tt. That run
routed the logic with restore_en and gave the same figures as the run of `make flow` below.

The figures below come from a run of `make flow` on 2026-12-22, outside CI, on the logic with
restore_en. It gave 0 routing violations, setup and hold slacks of 7.7470 and 0.3045 ns at slow and
of 8.9536 and 0.0998 ns at fast. The routed block has 203 standard cells and 3,095 um2 of cell area in its
9,435 um2 core, with 1,780 fill cells beside them:

| Cells | Count |
|---|---|
| Flip-flops | 29 |
| Gates and inverters | 137 |
| Buffers that the flow added at the ports (13), for fanout (11) and for hold (1) | 25 |
| Clock tree buffers and dummy loads | 12 |

The done and restore_en registers always hold the same value, so Yosys merges them into one flip-flop,
and each of the two ports gets its own output buffer.

Setup is set at both corners by the comparator's decision, which reaches the code registers through
about 2.2 ns of logic at slow in the 10 ns of the low phase that the input delay leaves. Hold at fast
sits at the 0.1 ns margin that the flow repairs to. The flow's own report with both corners loaded
gives the same worst slack to within 3 ps. In the CI run the flow and both timing runs took 100 s on one
core, which is what nproc reports inside signoff's run, and in the `make flow` run 70 s on 4 cores.
`FLOW_CORES` caps the count, at 4 by default.

## CPU budget

The whole of `.ci/run` on a clean clone, with an empty HOME, `../shared` beside it and matplotlib not
installed beforehand, took 1639 s (27.3 minutes) of wall time and 201 CPU-minutes on 8 cores in the CI
run of 2026-12-22 at 22:57 UTC. It ended SIGNOFF PASS for the core, and SIGNOFF OPEN for the front end
and the crossings with only the items of `signoff/pending` open. `make test` runs the three
configurations and the unit tests side by side. Most of the time is the circuit with the calibration
logic on the extracted core with the restore loop: 96 calibration runs of about 58 s each, and 16 top
runs of 80 to 234 s, which start together with the crossings and share the cores with them. The rssi
bench takes about 15 s a run (90 runs), the restore bench about 16 (30 runs, and 15 more for its planted
fault), restore_prbs about 29 and 51 for the overload runs, the trim bench about 5, the other benches 10
to 40, the model about 30 a corner with its PRBS31 eye, and the core's DRC, LVS and extraction about
30 seconds.

The restore loop's 48 units in its sinks and copy added about 40 % to every run of the analog top (82
against 58 CPU-seconds for the top bench at tt with the block left out). Two earlier CI runs that day,
before the calibration bench and the rssi bench's DC sweep, took 1931 and 2195 s, so the rows on 30
samples and with bench currents moved to the calibration bench, which stops before the PRBS. The same
benches then took 1618 s at 19:48 UTC and 2068 s at 21:37 UTC, which shows how much the machine's
speed varies between runs. The second of these spent about 1200 s of its runs on the start-up bench,
whose 10 ns ramps took up to 463 s each at a tolerance of 1e-4 and take under 30 s at ngspice's default.

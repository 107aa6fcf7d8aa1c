# Nukline datasheet

Nukline is a 10 Gb/s photodiode receiver front end on IHP SG13G2. It takes the photocurrent of a
150 fF photodiode and delivers a differential voltage with about 64 dBohm of transimpedance and
10 GHz of bandwidth. The photodiode, a 3 nH coil placed outside the core and the TIA input, padded
to the same 150 fF, form one constant-k pi section with a 100 ohm characteristic impedance and a
10.6 GHz cutoff. The TIA's input resistance terminates that ladder, so the bandwidth is set by the
ladder and not by the 5 GHz pole that the lumped input would give.

The TIA is pseudo-differential. Each half is an npn13G2 cascode common-emitter stage with an emitter
follower and rsil shunt feedback, and the dummy half sees a 150 fF replica of the photodiode. A
Cherry-Hooper post-amplifier with rppd loads over rsil degeneration follows, so the transimpedance
tracks rppd rather than rsil over temperature. At start-up the calibration logic nulls the output
offset with a 6-bit current DAC (plus or minus 40 uA) at the two TIA inputs. It runs two
successive-approximation searches on a StrongARM comparator, the second with the comparator inputs
swapped, and loads the mean of the two codes, so that the comparator's own offset cancels. Once the
code is loaded, a restore loop removes the average photocurrent at the TIA inputs, so that the output's
mean sits at zero for a slicer, and sources a signal-strength current (rssi) of a tenth of that average.
One beta-multiplier with a start-up circuit biases every block.

```
 photodiode ---[ coil 3 nH ]--- in ---> TIA, signal half --- x ---+
                                |                                 +--> Cherry-Hooper --+--> outp, outn
              DAC, 6 bit -------+                                 |    post-amplifier  |
   restore sinks A (in), B (ind)+                                 |                    +--> restore loop
                                |                                 |                    |    --> sinks, rssi
 150 fF replica --------------- ind --> TIA, dummy half ---- x ---+                    v
                                                                      swap gates, StrongARM
                                                                                       |
 beta-multiplier bias --> every block          calibration logic <--- cmp -------------+
                                               ---> code[5:0], swap, cmp_en, restore_en
```

## Pins

The receiver is the analog top (`afe`) and the calibration logic (`cal_logic`) joined by the internal
signals in the second table.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | 2.375 to 2.625 V | analog supply of the TIA pair, post-amplifier, comparator and bias |
| vddd | supply | 1.08 to 1.32 V | logic supply, DAC switches, level shifters and the calibration logic |
| vss | ground | | common ground and substrate |
| in | input | analog | photodiode anode, through the 3 nH coil, at about 0.88 V at tt |
| outp, outn | output | analog | differential output, about 1.34 V common mode at tt, for 50 fF a side |
| clk | input | vddd | 25 MHz clock, needed during calibration only |
| rst_n | input | vddd | active-low reset, calibration starts at its release |
| done | output | vddd | asserted 17 clock cycles after reset release once the code is loaded |
| clip | output | vddd | asserted with done when a search ended at code 0 or 63, so the offset may be outside the DAC range |
| rssi | output | analog current | signal strength, 0.1 A/A of the average photocurrent sourced into a resistor to vss (10 kohm in the benches, at most 1 V across it) |

| Internal signal | From, to | Function |
|---|---|---|
| code[5:0] | logic to DAC | trim code, mid-scale 32 |
| swap | logic to comparator | swaps the comparator inputs for the second search |
| cmp_en | logic to comparator | gates the comparator clock, low after calibration |
| cmp | comparator to logic | latched decision, read by the logic on the rising clock edge |
| restore_en | logic to restore loop | low in reset, during calibration and after a failed calibration, so the loop is held cleared; rises with done |

The photodiode's cathode returns to vdda. The dummy input ind is inside the core and carries the
replica, so the bond pad sees only in.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply vdda | 2.375 | 2.5 | 2.625 | V |
| Logic supply vddd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Photodiode capacitance | | 150 | | fF |
| Photodiode series resistance | | 10 | | ohm |
| Input coil (outside the core) | | 3 nH, 18.85 ohm (Q of 10 at 10 GHz) | | |
| Output load, each side | | 50 | | fF |
| Average photocurrent with the restore loop | 0 | | 1 | mA |
| rssi load to vss | | 10 | | kohm |
| Clock during calibration | | 25 | | MHz |
| Data rate | | 10 | | Gb/s |

## Calibration

After rst_n is released, the logic waits two cycles in its synchroniser, settles one cycle at code 32,
and runs search A over six cycles with the comparator straight. It then restarts at code 32 with the
comparator inputs swapped, settles one cycle and runs search B, reading the decision inverted. The
last cycle loads (A + B + 1)/2 rounded down, returns swap to 0, stops the comparator clock and asserts
done, 17 cycles (680 ns at 25 MHz) after the release. The DAC moves on the rising edge, the comparator
fires on the following falling edge after 20 ns of settling, and the logic reads its latched decision
on the next rising edge.

Search A ends where the output offset equals minus the comparator's offset, and search B where it
equals plus it, so their mean nulls the output alone. Both searches truncate the same way, which is
why the sum is rounded up before it is halved. The residual is then within one DAC step plus the DAC's
differential nonlinearity.

| Code | Signal input sinks | Dummy input sinks | Differential correction |
|---|---|---|---|
| 0 | 0 | 63 Iu | -40 uA |
| 32 | 32 Iu | 31 Iu | +0.63 uA |
| 63 | 63 Iu | 0 | +40 uA |

Iu is 40/63 uA at 27 C. It is copied from the bias reference, so it goes as VT over rsil, and one
step moves the output by about 2 mV.

Calibration needs the photodiode dark. Light during calibration is trimmed into the DAC like an
offset, up to the DAC's range, and clip is asserted beyond it. Once the restore loop runs it removes the
difference: with 30 uA on through a calibration, the code lands about 24 codes above its dark value,
and when the light later falls to 10 uA or goes dark, sink B takes the difference (up to 36 uA) from
the dummy input and the output's mean stays within the 6 mV limit. The rssi of a part calibrated in the
light reads low by a tenth of the light that was trimmed in, until it is calibrated again in the dark.

A search that ends at code 0 or 63 has run out of range, and clip is asserted with done. A comparator
decision that the logic reads as unknown fails the calibration: the code returns to 32, swap and
cmp_en fall and done stays low until the next reset.

## Electrical characteristics

Every figure below comes from the CI run of 2026-12-22 at 22:57 UTC, `signoff run` on `signoff/nukline.toml`, at
the three corners: tt (2.5 V, 27 C), slow (ss, 2.375 V, -40 C, worst-case rsil, rppd, cmim and HBTs,
vddd 1.08 V) and fast (ff, 2.625 V, 85 C, best case, vddd 1.32 V). Min and max are the extremes over
the three corners, with the corner that gives each, and typ is tt. Source says what was simulated.
Extracted means the drawn core as Magic extracts it (capacitance only) with the bias block, DAC,
comparator, restore loop and coil from their schematics. signoff's own tables call that mix "schematic", because
not every block is drawn.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Differential transimpedance | 100 MHz | 63.51 (fast) | 64.28 | 64.98 (slow) | dBohm | at least 60 | extracted, ac |
| -3 dB bandwidth | with the ladder | 9.93 (slow) | 10.31 | 10.69 (fast) | GHz | at least 7 (stretch 9) | extracted, ac |
| -3 dB bandwidth | coil shorted | 4.96 (slow) | 6.22 | 8.06 (fast) | GHz | reported | extracted, ac |
| Peaking over the 100 MHz value | with the ladder | 0.00 (slow) | 0.71 | 2.09 (fast) | dB | stretch, at most 1.5 | extracted, ac |
| Group-delay variation | 100 MHz to 7 GHz | 10.9 (slow) | 20.5 | 31.8 (fast) | ps | stretch, at most 20 | extracted, ac |
| TIA input resistance | 100 MHz | 86.4 (fast) | 104.2 | 122.7 (slow) | ohm | 85 to 115, project row, open | extracted, ac |
| Input-referred noise | 10 MHz to 10 GHz | 1.15 (slow) | 1.28 | 1.41 (fast) | uA rms | at most 1.8 | extracted, noise |
| TIA loop phase margin, signal half | smallest over its 0 dB crossings | 57.0 (fast) | 63.7 | 74.0 (slow) | deg | at least 50 | extracted, loop |
| TIA loop phase margin, dummy half | smallest over its 0 dB crossings | 82.2 (fast) | 87.2 | 92.3 (slow) | deg | at least 50 | extracted, loop |
| Post-amplifier loop phase margin | differential | 94.1 (slow) | 98.3 | 101.1 (fast) | deg | at least 50 | extracted, loop |
| Bias current after a supply ramp, over its operating point | 10 ns and 10 us ramps | 1.000 | 1.000 | 1.000 | | 0.95 to 1.05 | extracted, startup |
| DAC step at the output | codes 0 and 63 | 1.99 (slow) | 2.17 | 2.34 (fast) | mV | | extracted, model bench |
| DAC range at the output | code 0 / code 63 | +/-62.6 (slow) | +/-68.5 | +/-73.7 (fast) | mV | | extracted, model bench |
| Calibration time | after reset release | 670 | 670 | 670 | ns | at most 1000 | extracted, calibration, 30 samples |
| Bit errors | 127 bits of PRBS7, 60 uA pp | 0 | 0 | 0 | | 0 | extracted, top, 5 samples |
| Vertical eye, threshold at the mean | 60 uA pp, no noise | 85.7 (fast) | 94.7 | 104.2 (slow) | mV | at least 30 at tt | extracted, top |
| Power from both supplies | receiving, after calibration | 31.6 (slow) | 41.0 | 53.3 (fast) | mW | at most 50 at tt | extracted, top |

The eye and power at tt are the run without mismatch. At slow and fast they are the extremes over the
5 mismatch samples, because the top bench runs there with samples only. The eye comes from a
transient, in which ngspice's devices make no noise, so it is the opening before noise.

The input resistance leaves the project's 85 to 115 ohm window at slow. It goes as (RF + RLS)/(1 + A0).
Holding it would need the loop gain A0 to follow rsil, so the voltage across RC would have to follow
VT times RF over a 2.8 to 1 range, while the headroom across RC spans only 0.44 to 0.84 V. The
design-failure notes give the analysis and three attempts. Where Rin is
low, at fast, the ladder peaks by 2.1 dB and the group delay varies by 32 ps.

Power reaches 53.3 mW at fast, above the 50 mW that the architecture budgets for the worst corner.
The specification limits power at tt alone, where it is 41.0 mW with the restore loop.

## Offset before and after trim

The calibration bench (the top bench's receiver and logic, dark, up to the end of calibration)
calibrates each of 30 fixed-seed mismatch samples at every corner. A sample number gives the same
mismatch draw in the trim and calibration benches, so the trim reach and the residual below belong to
the same 30 circuits. The figures are from the CI run of 2026-12-22 at 22:57 UTC.

| Figure, 30 samples | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Untrimmed offset, range (mV) | -23.3 to 39.9 | -23.3 to 41.9 | -23.9 to 39.3 | reported | extracted, calibration |
| Untrimmed offset, sigma (mV) | 16.2 | 16.2 | 16.8 | reported | extracted, calibration |
| Untrimmed offset, sigma with every unit drawn apart (mV) | 9.9 | 9.6 | 10.4 | reported | schematic, `make offset-table`, before the restore loop |
| Trim reach, smallest (mV) | 25.9 | 18.3 | 31.6 | at least 10, project row | extracted, trim |
| Residual after calibration, worst (mV) | 1.51 | 1.59 | 1.41 | at most 6 | extracted, calibration |

The trim reach is how far the DAC can push the output past zero, the smaller of the output at code 0
and minus the output at code 63. The extracted core shows a larger sigma than the schematic because
Magic merges the four unit transistors of Q3 and of the post-amplifier's pairs into one device, which
the kit's mismatch model then gives a single draw. The schematic figure, with every unit drawing its
own mismatch, is the one to expect from silicon. The trim rows are met on the pessimistic extraction
as well.

The same bench also calibrates with 15 uA pushed into or drawn from the input throughout, on the
circuit without mismatch only (same run):

| Figure, no mismatch | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Residual with 15 uA pushed in / drawn out (mV) | 0.30 / 1.92 | 0.89 / 1.13 | 1.00 / 1.38 | at most 6, project row | extracted, calibration |
| Clip with 15 uA pushed in or drawn out | 0 | 0 | 0 | 0, project row | extracted, calibration |

With mismatch, a sample with a large positive offset runs the search to code 63 when 15 uA is pushed
in during calibration, so clip is asserted and the residual is above 6 mV. Calibrate with the
photodiode dark.

## Restore loop and signal strength

Once done rises, restore_en lets the restore loop run. It senses the differential output through
100 kohm rhigh resistors, integrates it in a weak-inversion transconductor (15 nA of tail into 12 pF),
and steers a PMOS pair's tail into one of two drive nodes. Each drive reaches a sink of 16 npn13G2
units over a shared 250 ohm emitter resistor through 20 kohm and 3 pF: sink A takes the average
photocurrent out of `in`, and sink B takes current out of the dummy input when the output's mean is
negative. Both sinks are off while restore_en is low. rssi is a unit-for-unit copy of sink A, cascoded
and divided by ten in a PMOS mirror, sourced into a resistor to vss. The block is sized for 0.30 mA from vdda
at tt, and the copy as much again as sink A carries.

The loop takes hundreds of microseconds to settle, so its rows take its state from an operating point: the
code of a dark calibration (found by a successive-approximation search of operating points, without
the comparator's offset), restore_en high and the average photocurrent as DC. The PRBS runs start from
that point with a drive whose mean equals the DC current, and the decision threshold is zero.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Output mean, 30 uA | worst of 5 samples | 2.09 (slow) | 2.11 | 2.11 (tt) | mV | at most 6 | extracted, restore |
| Output mean, 1 mA | worst of 5 samples | 2.12 (slow) | 2.15 | 2.15 (tt) | mV | at most 6 | extracted, restore |
| Output mean at 10 uA / dark after a calibration with 30 uA on | worst of 5 samples | 1.97 / 1.97 (slow) | 2.00 / 2.00 | 2.00 / 2.00 (tt) | mV | at most 6 | extracted, restore |
| Low-frequency corner of Zt | 30 uA | 5.1 (fast) | 10.9 | 13.2 (slow) | kHz | at most 100 | extracted, restore_ac |
| Low-frequency corner of Zt | 1 mA | 25.0 (slow) | 28.2 | 33.2 (fast) | kHz | at most 100 | extracted, restore_ac |
| Restore loop phase margin | 30 uA | 82.9 (slow) | 85.4 | 88.5 (fast) | deg | at least 60 | extracted, restore_ac |
| Restore loop phase margin | 1 mA | 76.3 (fast) | 77.1 | 77.1 (tt) | deg | at least 60 | extracted, restore_ac |
| Transimpedance at 100 MHz | 30 uA sunk | 63.50 (fast) | 64.27 | 64.97 (slow) | dBohm | at least 60 | extracted, restore_ac |
| -3 dB bandwidth | 30 uA sunk | 9.90 (slow) | 10.30 | 10.70 (fast) | GHz | at least 7 | extracted, restore_ac |
| Input-referred noise, 10 MHz to 10 GHz | 30 uA sunk | 1.17 (slow) | 1.30 | 1.42 (fast) | uA rms | at most 1.8 | extracted, restore_ac |
| Input-referred noise, 10 MHz to 10 GHz | 1 mA sunk | 1.24 (slow) | 1.40 | 1.56 (fast) | uA rms | | extracted, restore_ac |
| Bit errors, threshold at zero | PRBS7, 60 uA pp on 30 uA, 5 samples | 0 | 0 | 0 | | 0 | extracted, restore_prbs |
| Bit errors, threshold at zero | 500 uA pp on 250 uA | 0 | 0 | 0 | | 0 | extracted, restore_prbs |
| Vertical eye, threshold at zero | 60 uA pp, no mismatch | | 96.5 | | mV | at least 30 at tt | extracted, restore_prbs |
| Bit errors, threshold at zero | 1 mA and 2 mA pp | 0 | 0 | 0 | | stretch | extracted, restore_prbs |
| Vertical eye, threshold at zero | 2 mA pp | 558 (slow) | 968 | 1084 (fast) | mV | stretch, reported | extracted, restore_prbs |
| rssi over the average photocurrent | | | 0.1 | | A/A | | design |
| rssi ratio error, 50 uA to 1 mA | worst of 30 samples | 5.68 (slow) | 6.67 | 7.94 (fast) | % | at most 10 | extracted, rssi |

The output mean is the loop's own offset, mostly the transconductor pair's, which a slicer at zero
sees directly. The low-frequency corner rises with the photocurrent, because the sinks'
transconductance grows with it, and it is highest at fast_cold (52.4 kHz at 1 mA, with
66.2 degrees of margin). Without gain control the chain still receives 2 mA peak to peak with no
errors, but the signal half's level shift leaves its range, the eye closes to 558 mV at slow and
the output's mean moves by tens of millivolts. Gain control is later work.

Over the crossings (`signoff/crossings.toml`, same run, no mismatch):

| Crossing | Corner at 30 uA / 1 mA (kHz) | Loop margin at 30 uA / 1 mA (deg) |
|---|---|---|
| cold_crossed | 17.1 / 37.0 | 83.0 / 74.4 |
| hot_crossed | 4.7 / 19.1 | 88.0 / 80.6 |
| slow_hot | 3.6 / 5.4 | 88.6 / 88.6 |
| fast_hot_low | 5.1 / 32.7 | 88.5 / 76.4 |
| fast_cold | 21.5 / 52.4 | 80.6 / 66.2 |

`make acquire` times the loop's acquisition in a transient, outside CI (extracted core, restore block
schematic, no mismatch, `make acquire` on 2026-12-22 at 20:30 UTC):

| Start | tt | slow | fast |
|---|---|---|---|
| Loop cleared and dark, then enabled with a step to 30 uA (us) | 348 | 420 | 281 |
| Loop cleared and dark, then enabled with a step to 1 mA (us) | 296 | 456 | 195 |
| Integrator at its lower rail, 30 uA (us) | 633 | 1011 | 445 |
| Integrator at its upper rail, 30 uA (us) | 1231 | 1578 | 941 |

The time is the settling within 6 mV of zero at the output. It is slow because the transconductor
slews 15 nA into 12 pF and because vint starts in the middle of the band where neither sink conducts.
The loop corrects the mean long before it settles within 6 mV, but a link must allow about 1.6 ms after
calibration, or after a start from a wound-up integrator, before it relies on a zero threshold.

![Transimpedance with the restore loop](restore_transimpedance.png)

The transimpedance from 1 kHz to 30 GHz with the loop closed at 30 uA, on transistors (the model
bench's run with the loop running) and from the model, from the CI run of 2026-12-22 at 22:57 UTC. Below the loop's corner
the response falls at 20 dB a decade.

![Signal strength](rssi.png)

The rssi current and its ratio to the average photocurrent from 50 uA to 1 mA, from the rssi bench's
first mismatch sample at each corner in the same CI run.

## Over the crossings

The short benches run again at five crossings of the specification's ranges (`signoff/crossings.toml`,
the same CI run, extracted core). The crossings set MOS against HBT and passives against transistors
at the ends of the supply and temperature ranges.

| Crossing | MOS, HBT, passives | vdda (V), temperature (C) | zt (dBohm) | bw (GHz) | Rin (ohm) | Noise (uA) | TIA margin (deg) | Trim reach (mV) | Model eye (%) |
|---|---|---|---|---|---|---|---|---|---|
| cold_crossed | ss, wcs, bcs | 2.375, -40 | 63.10 | 10.86 | 100.0 | 1.33 | 71.6 | 15.7 | 52.9 |
| hot_crossed | ff, bcs, wcs | 2.375, 85 | 65.05 | 9.22 | 124.2 | 1.19 | 62.1 | 31.2 | 62.1 |
| slow_hot | ss, wcs, wcs | 2.375, 85 | 64.45 | 7.84 | 141.0 | 1.25 | 69.7 | 24.5 | 62.9 |
| fast_hot_low | ff, bcs, bcs | 2.375, 85 | 63.38 | 10.53 | 99.0 | 1.37 | 60.8 | 32.3 | 51.2 |
| fast_cold | ff, bcs, bcs | 2.625, -40 | 64.00 | 11.00 | 74.8 | 1.24 | 66.3 | 25.4 | 49.7 |

The trim reach at the crossings is the smallest of 10 samples. `make crossings` also runs the whole
receiver once at each crossing, outside CI. On 2026-12-22 at 20:30 UTC it gave 0 bit errors and a
residual of 1.00 to 1.24 mV at every crossing, with power up to 54.3 mW at fast_cold.

## Curves

The plots are made by `make plots` (`model/plots.py`) from the run folder of the CI run of
2026-12-22 at 22:57 UTC, and each one says so in its title. The model bench writes the curves into its run folder
at each corner, and the transistor eye is read from the top bench's waveform at tt.

![Transimpedance](transimpedance.png)

The differential transimpedance of the extracted core on transistors at the three corners, with the
ladder and with the coil shorted, and the model's at tt. The coil adds 4 to 5 GHz of bandwidth at every
corner. At fast the low input resistance lets the ladder peak near 7 GHz.

![Input noise density](input_noise.png)

The input-referred noise density, the output noise over |Zt|, on transistors and from the model. It is
flat near 10 pA/rtHz up to a few GHz and then rises with the TIA's voltage noise across the input
capacitance. Integrated from 10 MHz to 10 GHz it gives the noise row.

![Eye](eye.png)

The eye at tt on transistors (top bench, 127 bits after calibration) beside the model's eye, the
model's pulse response superposed over the repeated pattern. Both are without noise. The model gives
97.1 mV against 94.7 mV on transistors.

![Edwards-Sinsky factor](stability.png)

The Edwards-Sinsky factors of the coil and TIA two-port, port 1 at the photodiode and port 2 at x,
in 50 ohm. mu1 stays above 1 over the whole sweep, so the two-port is unconditionally stable for any
passive source and load. Its smallest value is 1.38 at tt, at the top of the sweep.

![Core layout](core_layout.png)

The drawn core, 167.1 x 166.2 um, made by `make plot` (`layout/plot.py`). The matched transistors sit
in the middle, one row of eight units for each pair, with the signal half and the dummy half on
alternate places so that their centroids coincide.

## Model

The model (`model/`) is built from block simulations of the extracted core at each corner. A current
driven into `in` gives the TIA's input impedance Zin(f), its transfer to x with the post-amplifier as
its load, and the post-amplifier's response with the comparator and 50 fF on each output. The ladder
(photodiode 150 fF and 10 ohm, coil 3 nH and 18.85 ohm) is a scikit-rf network built from the
specification's numbers and terminated by Zin(f). Its current into `in` times the two block responses
gives Zt(f). The noise is a correlated two-port, taken from four noise runs with different source
impedances at `in`, and referred back through the ladder. The same command runs the whole chain's AC
on transistors at that corner for comparison.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Model bandwidth (GHz) | 10.31 | 9.93 | 10.69 | | model |
| Chain bandwidth (GHz) | 10.31 | 9.93 | 10.69 | | extracted |
| Bandwidth error, model against chain (%) | 0.00001 | 0.00003 | 0.000003 | at most 10 | model and extracted |
| Model transimpedance at 100 MHz (dBohm) | 64.28 | 64.98 | 63.51 | | model |
| TIA to x / post-amplifier at 100 MHz (dBohm / dB) | 59.39 / 4.88 | 58.23 / 6.74 | 59.74 / 3.77 | | model |
| Model input noise, 10 MHz to 10 GHz (uA rms) | 1.280 | 1.151 | 1.405 | | model |
| Chain input noise, 10 MHz to 10 GHz (uA rms) | 1.282 | 1.152 | 1.407 | | extracted |
| Output noise sigma, 10 MHz to 29 GHz (mV) | 2.92 | 2.69 | 3.18 | | model |
| Model eye before noise (mV) | 97.1 | 105.5 | 88.4 | | model |
| Model eye opening at 1e-12 (% of the swing) | 57.1 | 63.6 | 48.6 | stretch, at least 50 | model |
| Restore loop's corner at 30 uA, from the fifth run (kHz) | 10.8 | 13.2 | 5.1 | | model bench, extracted |
| Baseline wander over 2^20 bits of PRBS31, peak to peak (mV) | 1.15 | 1.50 | 0.59 | | model |
| Model eye at 1e-12, PRBS31 with the loop's high-pass, threshold at zero (% of the swing) | 55.0 | 61.0 | 47.2 | stretch, at least 50 | model |
| Edwards-Sinsky factor, smallest mu1 | 1.387 | 1.433 | 1.377 | | model, scikit-rf |

The composition is exact for a linear circuit, because the ladder meets the receiver at `in` alone,
so the model and the chain agree to a few parts in a million. What the bandwidth row guards is the rest
of the chain. A photodiode or coil netlist that strays from the specification, or a load that the
block runs do not see, moves the chain and not the model (the planted coil fault gives 43 to 107 %). The model's figures are
from the CI run of 2026-12-22 at 22:57 UTC.

The model's eye is the pulse response of Zt(f) superposed over the repeated PRBS7 pattern at
10 Gb/s and 60 uA peak to peak, sampled at its best phase with the threshold at the mean. From that
opening we take 2 x 7.03 sigma of output noise for a 1e-12 error rate and give the rest as a share of
the peak-to-peak swing. The noise is integrated over the whole sweep, to 29 GHz, because the decision
circuit sees all of it. At fast this leaves 48.6 %, short of the 50 % stretch goal, and at fast_cold
49.7 %.

## Calibration logic

`rtl/cal_logic.sv` is synthesisable SystemVerilog. Its self-checking testbench runs it against a
behavioural front end with an output offset, a DAC with per-bit weight errors and a comparator with
its own offset behind the swap gates, on 21 cases whose code is worked out by hand and 12 seeded random
cases. A reset test watches every output for unknown values in and after reset. Both are Icarus runs.
The kit's stock OpenROAD flow takes the logic from RTL to a routed block at 25 MHz, with the slow and
fast Liberty corners and a 5 % derate on cells and nets.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Testbench failures | 0 | 0 | RTL, Icarus |
| Outputs unknown after reset | 0 | 0 | RTL, Icarus |
| Done after reset release | 17 cycles, 679 ns worst case | at most 1 us | RTL, Icarus |
| Routing violations | 0 | 0 | routed, OpenROAD |
| Setup / hold slack at slow (ns) | 7.747 / 0.3045 | at least 0 | routed, OpenSTA |
| Setup / hold slack at fast (ns) | 8.954 / 0.0998 | at least 0 | routed, OpenSTA |
| Standard cells, without fill | 203 | | routed, OpenROAD |

The cosimulated top bench runs the same RTL through ngspice's d_cosim at every corner and sample, and
completes the calibration in 670 ns.

## Open items

These figures are not met and stand in the project's list of open items (`signoff/pending`), which
CI prints:

- The TIA input resistance leaves 85 to 115 ohm at slow (122.7 ohm) and at three crossings (74.8 to
  141.0 ohm). The design-failure notes give the analysis and three attempts.
- Peaking (2.09 dB at fast, stretch goal 1.5 dB) and group-delay variation (31.8 ps at fast, stretch
  goal 20 ps) follow the low input resistance at fast.
- The model eye is 48.6 % at fast and 49.7 % at fast_cold, short of the 50 % stretch goal, and the
  PRBS31 eye with the restore loop's high-pass is 47.2 % at fast and 46.0 to 49.9 % at three crossings.
- Power at fast is 52.1 to 53.3 mW over the 5 samples, above the architecture's 50 mW budget for the
  worst corner. The specification's limit applies at tt only.
- The restore loop's acquisition takes 0.3 to 1.2 ms at tt (`make acquire`), far longer than the tens
  of microseconds that the architecture expected. No row bounds it.
- The extracted calibration bench overstates the untrimmed offset, as explained under Offset before and after
  trim. This is a limit of the sign-off tool's extraction, and `make offset-table` on the schematic
  stands in.

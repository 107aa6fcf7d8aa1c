# Nukline

Nukline is a 10 Gb/s photodiode receiver front end for a short-reach optical link on IHP SG13G2. It
takes the current of a 150 fF photodiode and gives a differential voltage with at least 60 dBohm of
transimpedance over 7 GHz, and it cancels its own output offset at start-up. The photodiode, a 3 nH
coil outside the core and the TIA input, padded to the same 150 fF, form one constant-k pi section
(100 ohm, 10.6 GHz cutoff) that the TIA's input resistance terminates. That ladder is what sets the
bandwidth. Every block is a transistor-level SPICE netlist on the kit's devices, and the calibration
logic is SystemVerilog cosimulated in ngspice.

```
                          outside the core            core
 photodiode ---[ coil 3 nH, 18.85 ohm ]--- in ---> TIA, signal half --- x ---+
 (150 fF, 10 ohm)                          |       (input padded to 150 fF)   |
                                           | sinks k Iu                       +--> Cherry-Hooper --+--> outp, outn
                        DAC, 6 bit --------+                                  |    post-amplifier |    (+50 fF a side)
                                           | sinks (63 - k) Iu                |                   v
                  150 fF replica --------- ind --> TIA, dummy half ---- x ---+    swap gates, StrongARM
                                                                                                   |
 beta-multiplier bias --> vbn, vcas, idac             calibration logic (d_cosim) <--- cmp --------+
                                                      ---> code[5:0], swap, cmp_en
```

## Results

Every figure below is from the schematic (the drawn core, under Layout, is not in these benches yet) and comes from one run of
`signoff run signoff/nukline.toml` on 2026-12-21, which ended SIGNOFF OPEN. The top rows run with five
fixed-seed mismatch samples at each corner. Corners are tt (2.5 V, 27 C), slow (ss, 2.375 V, -40 C,
worst-case resistors, capacitors and HBTs, vddd 1.08 V) and fast (ff, 2.625 V, 85 C, best case,
vddd 1.32 V).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Differential transimpedance at 100 MHz (dBohm) | at least 60 | 64.14 | 62.37 | 64.79 |
| -3 dB bandwidth with the ladder (GHz) | at least 7 (stretch 9) | 11.90 | 11.96 | 11.74 |
| -3 dB bandwidth with the coil shorted (GHz) | reported | 9.10 | 8.06 | 10.44 |
| TIA input resistance at 100 MHz (ohm) | at most 100 at slow, for the ladder | 87.1 | 92.6 | 80.1 |
| Input-referred noise, 10 MHz to 10 GHz (uA rms) | at most 1.8 | 1.44 | 1.39 | 1.50 |
| TIA loop phase margin, worst crossing, signal / dummy half (deg) | at least 50 | 59.1 / 80.1 | 64.1 / 83.2 | 55.7 / 77.6 |
| Post-amplifier loop phase margin, differential (deg) | at least 50 | 96.6 | 105.9 | 91.8 |
| Bias current after a 10 ns or 10 us supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| Untrimmed output offset over five samples (mV) | reported | -28.4 to 42.2 | -23.7 to 37.2 | -31.6 to 45.4 |
| Residual offset after calibration, worst sample (mV) | at most 6 | 1.18 | 1.20 | 1.92 |
| Calibration time after reset release (ns) | at most 1000 | 670 | 670 | 670 |
| Bit errors on 127 bits of PRBS7, every sample | 0 | 0 | 0 | 0 |
| Vertical eye, threshold at the mean, no mismatch (mV) | at least 30 at tt | 92.4 | | |
| Vertical eye over the five samples (mV) | | 90.2 to 93.8 | 73.3 to 77.1 | 97.2 to 100.5 |
| Power from both supplies while receiving (mW) | at most 50 at tt | 37.3 | | |

The model rows (bandwidth agreement and the model eye), the logic bench, the reset test and the
OpenROAD flow are not built yet and are listed in `signoff/pending`, with the drawn core, the datasheet
and three of the four planted faults. The design failures met so far, and two known misses outside the
locked corners, are in `doc/design_failures.rst`. The review of the architecture is in `doc/design_review.rst`.

## Headroom

`make dc` on 2026-12-21 (schematic, code 32, photodiode dark) gives the TIA levels below. Vbe of Q1
sits 31 mV below the architecture's starting estimate at tt and 68 mV below it at slow, and 20 mV above
it at fast, so the slow corner keeps 0.44 V across RC instead of 0.28 V. The tightest junction is the post-amplifier's input transistor, whose
collector sits 0.06 V above its base at slow.

| Level (V) | tt | slow | fast |
|---|---|---|---|
| Vbe of Q1 | 0.849 | 0.902 | 0.800 |
| TIA input | 0.860 | 0.909 | 0.815 |
| x | 1.857 | 1.934 | 1.785 |
| vdda - x, across RC | 0.643 | 0.441 | 0.840 |
| vcas | 1.500 | 1.616 | 1.392 |
| VCE of Q1 / VCB of the cascode Q2 | 0.644 / 0.357 | 0.709 / 0.318 | 0.582 / 0.393 |
| VCE of Q2 / of the follower Q3 | 1.203 / 1.216 | 1.217 / 1.141 | 1.188 / 1.297 |
| Post-amplifier output common mode | 1.343 | 1.243 | 1.451 |

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is the
project's sign-off. It runs every bench at every corner and sample, holds each figure to the locked
limits in `signoff/nukline.limits.toml`, and plants the faults listed in `signoff/nukline.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is in `signoff/pending`.

Beside the locked rows, `signoff/nukline.toml` holds rows of the project's own that ease nothing: the
input resistance window (85 to 115 ohm), the trim reach (the output at least 10 mV past zero at code 0
and at code 63 on 30 samples), the residual offset on those same 30 samples, and the residual offset and
clip output with 15 uA pushed into or drawn from the input. Peaking and group-delay variation are stretch
rows. A sample number gives the same mismatch draw in every deck, so the trim and top benches see the
same 30 circuits.

`signoff/crossings.toml` runs the short benches at five crossings of the specification's ranges, with the
specification's limits and the trim reach on 10 samples. Its benches and cells must stay the same as
those of `signoff/nukline.toml`.

| Crossing | MOS | HBT | rsil, rppd, cmim | vdda / vddd (V) | Temperature (C) |
|---|---|---|---|---|---|
| cold_crossed | ss | wcs | bcs | 2.375 / 1.08 | -40 |
| hot_crossed | ff | bcs | wcs | 2.375 / 1.08 | 85 |
| slow_hot | ss | wcs | wcs | 2.375 / 1.08 | 85 |
| fast_hot_low | ff | bcs | bcs | 2.375 / 1.08 | 85 |
| fast_cold | ff | bcs | bcs | 2.625 / 1.32 | -40 |

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic image and runs the top bench at tt, then prints its table |
| `make test` | what CI runs: the whole sign-off of every configuration in `signoff/`, the open items and the unit tests |
| `make dc` | the headroom table (Vbe and TIA levels) at the three corners |
| `make offset-table CORNER=tt SAMPLES=30` | the untrimmed offset's sigma by device family and by HBT group, and the trim reach of each sample (`PARTS=all` for every mismatch alone) |
| `make trim CORNER=slow SAMPLES=30` | the trim bench (offset at code 32, reach at codes 0 and 63) at one corner |
| `make crossings` | the top bench once at each of the five crossings, outside CI |
| `make layout` | draws the core into build/layout/core.gds |
| `make plot` | the picture of the core in doc/core_layout.png |
| `make core` | the core's own sign-off: DRC, LVS, extraction and its transimpedance row |
| `signoff sim signoff/nukline.toml BENCH --corner tt --samples 0` | one bench at one corner, while designing |

Tools: ngspice 45 with its Icarus bridge (d_cosim, `ivlng`), Icarus Verilog 13, Python 3 with NumPy,
GNU make, and `signoff`. `.ci/run` installs make and NumPy where they are missing and stops if one of
the others is absent.

## Blocks

| Block | File | Ports | Current at tt |
|---|---|---|---|
| TIA half (signal and dummy) | circuits/tia.sp | vdda vss in fb out x vcas vbn | 4.2 mA each |
| Cherry-Hooper post-amplifier | circuits/postamp.sp | vdda vss inp inn outp outn fbp fbn vbn | 6.0 mA |
| Core: two TIA halves, 150 fF replica, post-amplifier | circuits/core.sp | vdda vss in ind outp outn fbsig outsig xsig fbdum outdum xdum fbp fbn vcas vbn | |
| 6-bit offset DAC, +/-40 uA | circuits/dac.sp | vddd vss inp inn code5..code0 idac | 40 uA |
| StrongARM comparator with swap gates | circuits/comparator.sp | vdda vddd vss inp inn clk swap cmp | 8 uA at 25 MHz |
| Beta-multiplier bias | circuits/bias.sp | vdda vss vbn vcas idac | 0.45 mA |
| Input coil, lumped | circuits/coil.sp | a b | |
| Analog top | circuits/afe.sp | vdda vddd vss in outp outn clk code5..code0 swap cmp_en cmp | |
| Calibration logic | rtl/cal_logic.sv | clk rst_n cmp code[5:0] swap cmp_en done clip | |

The analog top joins each loop's break ports (`afe`), and also exists with them open (`afe_open`) for the
loop bench. Kit standard cells on vddd buffer every logic signal between the logic and the analog
blocks. The benches are in `benches/`, with the photodiode model (150 fF, 10 ohm, 10 nA dark current)
and the generated PRBS7 drive. `measure/` holds the eye, bit-error and phase-margin measurements that
the benches run after ngspice, and `tests/` their unit tests.

## Layout

The core is drawn by `layout/core.py` from the kit's cells (npn13G2, rsil and cmim of SG13_dev), with
plain rectangles for the wires and a substrate ring tied to vss. It reads its devices, sizes and nets
from circuits/core.sp, so a resized device is redrawn as it stands. What we write by hand is the
floorplan, a few short tables at the top of the script:

- `FLOORPLAN` lists the bands of devices from the top of the core down, each a row of names left to
  right, with the routing channels between them and the nets that each channel carries.
- `ROUTES` says which channel a pin goes to when it is not the one next to it, and whether it goes on a
  Metal2 stub or drops across other bands on Metal4. `OFFSETS` moves a stub along its pin.
- `CAPS` places the MIM capacitors, and `SPINES` joins a net's lanes in different channels.

Lanes run on Metal3, stubs on Metal2 and drops on Metal4. A unit that repeats a device (`Qin1`,
`Qin2`) takes the routes of its base name, so splitting a transistor into units means adding the
unit names to its row in common-centroid order and, where lanes now overlap, giving them lanes of
their own. Before it writes the GDS, the script refuses off-grid shapes, overlapping devices and any
two nets that touch or come closer than the kit's metal spacing.

![Core layout](doc/core_layout.png)

The picture is drawn by `make plot` (`layout/plot.py`). The collector nodes are in the middle. Below
them are the cascodes and followers, then the input transistors and the padding capacitors. Above them
are the post-amplifier and, at the top, the sinks with their emitter resistors. The long resistors rise
through a gap between the sinks. RC stands on the channel that holds only xsig and xdum. CF sits at the
output end of RF, so that the long wire is on the input, whose padding absorbs it.

`signoff/core.toml` checks the drawn core alone, with `benches/core_ac.sp` as its one row. That bench
drives the extracted core from the photodiode model and the coil, with its loops closed, the real bias
block, 20 uA sinks in place of the DAC at code 32, and 50 fF on each output. The core is
128.4 x 123.0 um, and `make core` on 2026-12-21 gave SIGNOFF PASS with these results:

| Check or row | tt | slow | fast |
|---|---|---|---|
| DRC (kit deck), LVS (59 devices, 16 ports) | clean, match | | |
| Differential transimpedance at 100 MHz, extracted (dBohm, at least 60) | 64.21 | 62.44 | 64.86 |

The extracted wiring is 482 fF in total. On the nodes that set the bandwidth and the loop margins it
is as follows. The figures count the kit cells' own terminal metal and the coupling inside a cell (x to
col and x to emitf lie mostly inside the cascode and the follower), so the wires we draw add less.

| Node | Extracted (fF) | Largest parts |
|---|---|---|
| xsig, xdum (collector nodes) | 3.8 each | 2.1 to vss, 0.6 to col, 0.5 to emitf |
| col of each half (cascode emitter) | 4.1 each | 1.8 to vss, 0.7 to vcas |
| in | 13.4 | 9.0 to vss, 0.8 to emit, 0.6 to post-amplifier inb |
| ind | 19.2 | 13.0 to vss (the replica's bottom plate), 1.5 to vdda |
| fbsig, fbdum | 3.1 each | 2.2 to vss |
| outsig, outdum | 11.0 each | 4.5 to vss, 1.7 to tailin |
| Post-amplifier ina, inb | 4.6 each | 1.5 to vss, 0.8 to tail, 0.6 to emitp (emitn) |
| Post-amplifier colp, coln | 4.7 each | 2.1 to vss, 1.1 to vdda |
| Post-amplifier emitp, emitn | 3.1 each | 1.0 to the TIA follower's emitter |
| Post-amplifier tail, tailin | 15.7, 13.0 | 6.1 and 5.8 to vss, the rest to the sinks' emitters and outsig |
| outp, outn | 10.1, 10.2 | 3.9 to vss, 2.8 to vdda |

## CPU budget

Measured with GNU time around `signoff sim` on 2026-12-21, one corner at a time: a top run takes 59
CPU-seconds at tt (the slow samples took about 65 each), within the 3 CPU-minutes allowed. The other
benches take 3 to 6 CPU-seconds (ac, noise), 8 to 9 (loop, with its post) and 9 to 12 a ramp (startup),
within the 1 CPU-minute allowed. The whole of `.ci/run` on a clean clone took 2.2 to 3.4 minutes of wall
time and 18 to 19 CPU-minutes on 8 cores in its runs of 2026-12-21, and gave the figures above unchanged.

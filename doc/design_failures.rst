Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and its fix. Figures are
from schematic simulations of development decks unless a row is named.

Core
----

**Cascode saturated at slow.** A stand-in Vbe multiplier for vcas gave 1.34 V and left the cascode at
1.55 V of VCE at slow. Its lower resistor (8 kohm) took 88 of the 100 uA, so the multiplier transistor
ran at 12 uA and its Vbe was low. The resistors were scaled up (the bias block now uses 15.8 kohm for
R2), and the ratio R1/R2 was swept: 0.8 to 1.1 keeps every TIA transistor in its safe range at the
three corners, and 0.9 is used.

**Cherry-Hooper with almost no gain.** The first post-amplifier had a sink on each emitter of the input
pair. About 14 fF of sink substrate capacitance bypassed each degeneration resistor, which gave 0.95 dB
of gain and 2.3 dB of peaking at 21 GHz. Two degeneration resistors now meet at one shared tail sink.

**Post-amplifier gain spread.** With a 700 ohm feedback resistor, 0.96 mA flowed at DC from the first
stage's load into the output, which starved the output followers (0.3 mA at slow) and spread the gain
from 3.35 to 4.88 dB. The feedback resistor is now 1.1 kohm, with a 330 ohm first load and 2 x 320 ohm
of degeneration.

**Input resistance too high at slow.** With 10 ohm of emitter degeneration on Q1 the TIA input
resistance was 108 ohm at slow, above the 100 ohm that keeps the ladder's response from flattening at
-3 dB. RE is 5 ohm, which gives 93.5 ohm.

**Margin at the last loop crossing.** With CF at 3 fF the TIA loop had 49.2 degrees at its third
crossing at fast. CF is 5 fF, and row pm_tia now reads 55.7 degrees at fast. The planted fault that
leaves CF out fails that row at every corner.

**Loop probe sign.** The first Tian formula had the sign of the current ratio wrong. It was corrected to
Ti = i(out side)/i(fb side) and checked against a circuit whose return ratio is known. The phase-margin
measurement now refuses a return ratio that is negative at low frequency.

**Input padding.** The TIA pad was sized for 10 fF of DAC output capacitance. The DAC shows 3 fF, so
the pad went from 94 to 101 fF, which brings the input back to 150.0 fF at tt with the loop open.

Bias
----

**Core transistor over BVCEO.** The wide side of the beta-multiplier would reach 1.72 V of VCE at fast.
The core pair is npn13G2v.

**Replica and Vbe multiplier over BVCEO.** The beta helper's Vbe stacked on the vbn replica gave 1.54 to
1.67 V of VCE, and the Vbe multiplier's VCE equals vcas (1.5 to 1.6 V). Each got a diode-connected
npn13G2 in series.

**Reference mismatch.** With one transistor a side the reference had a 5 % sigma, because the kit's
mismatch model gives each instance its own emitter-area error, whatever its Nx. The pair is four
instances against sixteen (K = 16), which gives 1 %.

DAC
---

**Switch noise.** The first DAC (shared sinks, NMOS cascode switches) gave 0.15 to 0.20 uA rms per side,
because the switch noise reached the output through the steering node's capacitance above a few GHz.
At slow the switches also saturated and left 0.35 to 0.45 V for the sinks.

**Sink noise far above fT.** Long sinks driving the outputs directly gave about twice their
gamma 4kT gm at high frequency, because the model is used far above the devices' fT.

**Per-bit filters.** A series resistor and capacitor for each bit, with PMOS switches at the output,
left 55 to 170 uS per bit at 10 GHz through the switch nodes and the distributed rppd lines.

All three were fixed by summing each side's bits on one node held by a 318 fF cap_cmim, which reaches
the TIA input through one 10 kohm rppd. Above 50 MHz the output noise is that resistor's 4kT/R, 0.11 to
0.15 uA rms per side over 10 MHz to 10 GHz. The 0.4 V that the resistor drops at full scale, against a
0.75 V input at fast, keeps it from growing.

Comparator
----------

**Kickback through the swap gates.** The tail pulls both StrongARM gates down by about 0.13 V when
evaluation starts, and they recovered through swap gates whose mismatch differs between the two swap
states. About 2.3 mV of offset sigma survived the swap averaging. 100 fF of cap_cmim on each gate holds
it to 0.25 mV or less.

**Decision memory.** The SR latch first hung directly on the StrongARM outputs, so their load depended
on the latch state, and the comparator kept its last decision for up to 17 mV of input. Equal inverters
now buffer both outputs into a NOR latch.

**Latch stuck.** With 3 um latch devices the outputs stayed near 1.05 V and never resolved. The latch
PMOS is 0.5 um long.

**Latch offset dominant.** A strong tail ran the input pair in strong inversion with too little gain,
so the latch offset dominated (sigma about 9 mV). A weak 0.6/2 um tail keeps the pair near weak
inversion, and the offset sigma is 3.3 mV.

Calibration logic
-----------------

**Logic ran at twice the clock rate.** The input bridge reports an unknown level while an input crosses
its threshold band, and 0 to x to 1 is two rising edges in Verilog, so done rose at 840 ns instead of
1160 ns in the first cosimulation. The cosimulation wrapper holds clk and rst_n at their last known
level. cmp passes unchanged, so an unknown decision still fails the calibration.

Top bench and measurements
--------------------------

**Top run too slow.** A 20 ps step limit over the whole 1.3 us run gave 72,000 time points and two
CPU-minutes with a behavioural comparator. The PRBS drive now carries a point every 5 ps from the first
bit to 1 ns after the last, which sets the step there, and the limit elsewhere is 500 ps: about 20,000
points and 70 CPU-seconds with every block at transistor level.

**Threshold moved with the sampling delay.** The first eye measurement averaged the output over 127 bit
times after the chosen sampling delay, so the window slid into the dark time around the pattern and the
threshold changed with the delay. The mean is now the dark level plus the area of the response over the
length of the pattern, which does not depend on the delay.

**Repeated time points.** ngspice can write two or three rows at one time point at a breakpoint, which
the waveform reader first took for a garbled file. The eye measurement keeps the last row of such a
group. A file whose time falls is still refused.

Open
----

**Transimpedance at corner crossings.** RF and the post-amplifier gain both follow rsil. A scratch run
at -40 C with slow HBTs and fast rsil gave 59.1 dBohm, below the 60 dBohm of zt_mid, and one at 85 C
with fast HBTs and slow rsil gave 67.8 dBohm. Post-amplifier loads and feedback in rppd, with the
degeneration left in rsil, gave 62.7 to 65.5 dBohm over the three corners and both crossings in
scratch. This is not in the design yet. The crossings configuration now carries the case in its zt_mid
and rin rows, which read 58.97 dBohm at cold_crossed and an input resistance of 56.3 to 127.5 ohm over
the five crossings.

**Untrimmed offset spread.** An operating-point bench with ten fixed-seed samples at tt gave an output
offset sigma of about 23 mV, against the 3 mV of the offset budget. Each npn13G2 instance carries its
own emitter-area error, so every single-instance transistor in the TIA and the post-amplifier adds
about 2.5 mV of Vbe sigma. The 15 samples of the top bench still trim to 1.9 mV or less, with untrimmed
offsets from -31.6 to 45.4 mV. Splitting Q1, Q3, the post-amplifier input pair and the sinks into
several instances is the planned fix. The trim_reach row now carries the case: on 30 samples at slow
the untrimmed sigma is 19.5 mV against a trim range of +/-47.8 mV, and sample 12 ends short of zero
at code 63.

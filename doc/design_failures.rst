Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix. Figures are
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
points and 70 CPU-seconds with every block at transistor level. With the restore loop's 48 HBTs and
their resistors the same run took about twice as long, and CI passed 30 minutes. ngspice cuts its step
after every corner of a PWL source, so the 5 ps points cost four or five steps each. The drive now has a
point every 25 ps, which gave the eye of a short run of the same receiver within 0.23 mV (94.55 against
94.32 mV) with 3,672 time points instead of 12,333, in under a third of the CPU time.

**Threshold moved with the sampling delay.** The first eye measurement averaged the output over 127 bit
times after the chosen sampling delay, so the window slid into the dark time around the pattern and the
threshold changed with the delay. The mean is now the dark level plus the area of the response over the
length of the pattern, which does not depend on the delay.

**Repeated time points.** ngspice can write two or three rows at one time point at a breakpoint, which
the waveform reader first took for a garbled file. The eye measurement keeps the last row of such a
group. A file whose time falls is still refused.

Corners, crossings and mismatch
-------------------------------

These entries come from the work that closed the corners, the crossings and the mismatch, first on
the schematic and then on the drawn core. Figures are from the kit's corner models through
``signoff sim`` or ``make offset-table`` on 2026-12-21 and 2026-12-22, on the schematic unless they say
extracted.

**Transimpedance at the crossings.** RF and the post-amplifier gain both followed rsil, whose
temperature coefficient is +3100 ppm/K, so the differential transimpedance fell to 58.97 dBohm at
cold_crossed (slow HBTs, fast rsil, -40 C) and rose to 67.6 dBohm at hot_crossed. The post-amplifier's
loads and feedback resistors are now rppd and its degeneration stays rsil, so its gain goes as rppd over
rsil and the product with RF follows rppd alone (+170 ppm/K). With only that change the transimpedance
ran from 62.6 to 65.4 dBohm over the three corners and the five crossings, and the degeneration was then
raised from 320 to 360 ohm to centre it near 64.3 dBohm at tt.

**Post-amplifier input near saturation at cold_crossed.** With the rppd loads and the unit transistors,
the collector of the post-amplifier's input pair sat only 11 mV above its base (x) at cold_crossed, where
x is highest. The first-stage loads went from 330 to 300 ohm. In the final design the margin is 21 mV at
cold_crossed and 59 mV at slow, which is reverse bias and safe for an HBT.

**Untrimmed offset.** The first cut's untrimmed output sigma was 22.8 mV at tt, 19.5 mV at slow and
25.2 mV at fast (30 samples, ``make offset-table``), and slow sample 12 ended 0.04 mV short of zero at
code 63. The kit gives every npn13G2 instance its own emitter-area error of 10 %, whatever its Nx, so
a matched pair only improves when it is built from repeated unit instances. The table shows how the
contributions moved (tt, 30 samples, sigma in mV, one group's HBT mismatch alone). Each row's samples
draw other devices than the every-mismatch row, so the rows add in quadrature only within their sampling
error of about 13 %.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - First cut
     - Final design
   * - Every device
     - 22.84
     - 9.93
   * - HBT alone
     - 27.33
     - 12.92
   * - Resistors alone
     - 4.26
     - 3.86
   * - Post-amplifier gain pair (2 to 4 Nx=1 units a side)
     - 13.97
     - 6.56
   * - TIA input Q1 (one Nx=4 device to four Nx=1 units a half)
     - 9.47
     - 5.16
   * - TIA follower Q3 (one Nx=2 device to four Nx=1 units a half)
     - 11.24
     - 4.21
   * - Post-amplifier input pair (1 to 4 units a side)
     - 10.11
     - 3.57
   * - TIA level-shift sinks (2 to 4 units a half)
     - 3.27
     - 1.89
   * - Post-amplifier followers
     - 1.79
     - 1.66

With every mismatch on, the final design's sigma is 9.93 mV at tt, 9.62 mV at slow and 10.44 mV at fast,
and the smallest trim reach over the 30 samples is 44.2, 38.8 and 48.6 mV (``make offset-table`` on the
final schematic). Two steps did not pay on their own. Four gain-pair units a side in place of two
lowered the total only from 21.5 to 20.8 mV at first, because the rppd loads, still 3 um wide, had raised
the resistors' share to 8.5 mV. Widening the rppd loads to 6 um, the feedback resistors to 4 um and the
degeneration to 1 um brought that share back to 4.1 mV. Eight gain-pair units a side gave 16.9 mV but
cut the bandwidth at tt from 11.7 to 9.4 GHz through the units' capacitance on the first stage's output,
so four are used. Q1 was first split into eight units, which added 20 fF at the input and took two
degrees of loop margin at fast without lowering the sigma, so it has four.

**Loop margin spent on units.** Four follower units and four post-amplifier input units a side put more
capacitance on x, and the TIA loop's margin at its last crossing fell from 55.9 to 46.4 degrees at fast.
It was won back by re-centring, not by removing units: CF went from 5 to 10 fF, which costs
bandwidth (10.3 GHz at tt in the end, against 11.9 GHz in the first cut), Q1 went back from eight units
to four, and the rhigh degeneration was set together with RC (see the next entry and "Loop margin after extraction" below). The input padding was re-centred
each time, so that the input holds 150 fF with the loop open at AC.

**Input resistance over the corners and crossings (open).** The TIA's input resistance goes as
(RF + RLS)/(1 + A0), and A0 is about (vdda - x)/(VT + Ic RE). RF follows rsil (-21 % at -40 C, +18 %
at 85 C, -14 % to +14 % over the process corners), so A0 would have to follow rsil too, which needs
vdda - x to go as VT times RF. Over the corners and crossings that is a range of 2.8 to 1, while the
headroom across RC only spans 0.44 to 0.84 V. The first cut gave 56.3 to 127.5 ohm against the
85 to 115 ohm window, a spread of 2.26 to 1 where the window allows 1.35. Three attempts were recorded:

#. Gain tracking in the post-amplifier alone leaves Rin unchanged (56.3 to 127.5 ohm), as expected.
#. Emitter degeneration in rhigh, whose -2300 ppm/K lets A0 rise with temperature. With the first cut's
   devices, 10, 14 and 20 ohm of rhigh gave 72.9 to 139.4, 83.9 to 152.2 and 99.3 to 170.3 ohm (spreads
   of 1.91, 1.81 and 1.72 to 1). The temperature share fell from +16/-17 % to +5/-5 %, but rhigh moves
   with the same process corner as rsil, so the corners' share grew to +12/-12 %. At 20 ohm the bandwidth
   at slow_hot fell to 7.3 GHz because the ladder flattened.
#. A level shift that follows vdda, tried with an ideal controlled source in a scratch deck on top of
   attempt 2, as the best that any supply tracking could do: 87.5 to 141.7 ohm, a spread of 1.62 to 1,
   still above the 1.35 that the window allows.

The design keeps the rhigh degeneration of attempt 2. On the extracted core it gives 74.8 ohm
(fast_cold) to 141.0 ohm (slow_hot), a spread of 1.88 to 1, with 86.4, 104.2 and 122.7 ohm at fast, tt and
slow. The rin rows of both configurations stay unmet and listed in ``signoff/pending`` as out of reach.

**Whole receiver at the crossings.** ``make crossings`` on 2026-12-22 ran the top bench once at each
crossing, on the extracted core without mismatch. Every crossing calibrated in 670 ns with a residual of
1.00 to 1.24 mV and received the 127 bits of PRBS7 with no error. The eye was narrowest at cold_crossed
(82.7 mV) and widest at hot_crossed (103.9 mV). Power reached 53.5 mW at fast_cold (2.625 V, -40 C),
above the 50 mW that the specification sets at the typical corner only (40.3 mW there), because the
TIA's input stages draw what the headroom across RC leaves, which is largest at high supply, and the
other stages' currents go as VT over rsil, which is at its low corner there.
No crossing failed.

**Flatness.** Peaking and group-delay variation follow the input resistance: where Rin is low (fast and
fast_cold) the ladder peaks. The stretch rows hold 1.5 dB and 20 ps, and the figures are in the README.

Drawn core
----------

**Collector node loaded by the post-amplifier wiring.** The first drawing put about 5 fF of wiring on
each x and 3 fF of Miller coupling between the post-amplifier's ina and colp. The post-amplifier was
moved into its own row above x, and RC stands on a channel that carries only xsig and xdum (3.8 fF
extracted on each x in that drawing).

**Common-centroid rows on x.** With the units interleaved (s d d s d s s d for Q1, Q3 and both
post-amplifier pairs), each half's x runs along a row of about 49 um, and the extracted wiring on x is
9.1 fF a half, of which the kit cells' own terminals are about 3.6 fF. No lane spacing or stub variant
brought it under 9 fF. Stripping one net's extracted wiring at fast showed where the loop margin goes:
1.0 degree for x (9.2 fF), 0.7 for the cascode emitter (7.5 fF), 2.0 for the follower's emitter
(10.6 fF), 1.6 for its collector (10.5 fF) and 3.8 for the TIA output (17.9 fF), about 0.1 degree per
femtofarad on x rather than the half degree that "Nukline architecture" (section Mismatch) assumed.

**Loop margin after extraction.** On the extracted core, with the padding reduced by the 18 fF of
extracted wiring on the input, the TIA loop's margin at fast fell from 62.0 (schematic without wire
estimates) to 51.5 degrees. More CF (12.6 fF) gave 53.4 degrees but cut the bandwidth at slow_hot to
7.1 GHz, because the high input resistance there already flattens the ladder. RC went from 300 to 240 ohm,
which raises the x pole, and the rhigh degeneration from 11 to 7.5 ohm, which holds A0 and so the input
resistance where it was: 56.3 degrees at fast and 7.8 GHz at slow_hot. The degeneration cannot go lower
in this drawing, because a wider rhigh no longer fits under its Q1 unit.

**Unit transistors merged by the extraction.** Magic's extraction, as signoff runs it, merges unit
transistors that share all three nets into one device: each half's four Q3 units and each side's four
input and four gain units of the post-amplifier come out as one npn13G2 of Nx=4. The kit's mismatch model
gives such a device one area draw, so the extracted top bench sees an untrimmed sigma of 16.6, 16.6 and
17.2 mV at tt, slow and fast (30 samples), where the schematic with its units apart gives 9.9, 9.6 and
10.4 mV. Q1 and the sinks keep their units, because each has its own emitter resistor. Silicon has four
separate devices either way, so the schematic figure is the design figure, and the extracted one is an
upper bound. The trim rows are met on the extracted core regardless (trim reach at least 18.9 mV, residual
at most 2.03 mV, in the CI run of 2026-12-22). This stays listed in ``signoff/pending`` as a limit of the tool.

**Core bench without the comparator.** The core_ac bench loaded the outputs with the 50 fF of the
limiting amplifier alone, while the chain also hangs the comparator's swap gates on them. Its
transimpedance at fast read 63.511 dBohm against 63.507 in the ac bench. The bench now carries the
comparator, idle as after calibration, and gives the ac bench's figure at every corner.

**Planted CF fault on a drawn core.** The fault that drops CF from the TIA was a netlist patch. With the
core simulated extracted, the netlist change alone left the drawn CF in place, and the layout script
refused a netlist without CF because its capacitor table still placed it. The patch now drops CF from
the netlist and from the table, and the fault remakes the layout in its copy. Without CF the extracted
loop margin is 31, 45 and 23 degrees at tt, slow and fast.

Model and logic testbench
-------------------------

These entries come from building the model and the calibration logic's testbench on 2026-12-22, with
``signoff sim signoff/nukline.toml model`` on the extracted core and the testbench under Icarus.

**Model noise low by 8 %.** The first noise model took the amplifier's en and in from two block runs,
input open and input shorted, and added them as if they were independent. It gave 1.18 uA at tt against
1.28 uA from the chain on transistors, because en and in of a shunt-feedback TIA are strongly
correlated (both come largely from Q1 and RF). Two more noise runs, with 100 ohm and with 150 fF as
the source, give the correlation as well, and the model now agrees with the chain to 0.2 % at every
corner.

**Unknown test on a concatenation.** The testbench's front-end model gives an unknown decision when
the code or swap it sees is x or z. Icarus's ``$isunknown`` reported the concatenation of code and swap
as unknown while every bit was known. The model now tests it with a reduction XOR compared with x,
which Icarus 12 and 13 both evaluate as expected.

Restore loop
------------

These entries come from building the restore loop on 2026-12-22, with ``signoff sim`` of the restore,
restore_ac and top benches on the extracted core and the restore block's schematic.

**Sinks' capacitance at the inputs.** Ten npn13G2 units on each input, with their wire, added 32 fF to
`in` and to `ind`, which took the bandwidth with the coil shorted from 6.20 to 5.53 GHz at tt and moved
the ladder off its 150 fF. The TIA's input padding went from 84 to 51 fF, which brought both back (6.23
GHz shorted, 10.33 GHz with the coil at tt), and the core was drawn again with the smaller pad. With 16
units (below) the sinks add 50 fF and the pad is 33 fF.

**rssi ratio at 50 uA.** With ten units a side and 2.5 kohm on each, the worst rssi error over 30
samples was 10.06 % at tt, at 50 uA, where a unit's Vbe error is compared with only VT and about 12 mV
across its resistor. The loop's own offset adds to it (2 mV at the output is 1.2 uA of sink current). 16
units a side and a transconductor pair of twice the area gave 9.0 % at tt and 9.4 % at fast. The units
of each sink now share one 250 ohm emitter resistor, which matches as well, because what sets the sum
is the sum of the areas, and removes 45 resistors from every simulation of the analog top. That gave
6.7 %, 5.7 % and 7.9 % at tt, slow and fast.

**Drive starved by the base current.** In the first cut each drive node was a 114 kohm resistor fed by
the split's surplus current, and the sinks' base current came out of that surplus. At slow_hot, where
sink and copy together draw about 5.6 uA of base current at 1 mA (beta near 250), the drive stopped at
1.13 V with the split fully steered and vint at vss, so the loop held only 0.67 mA and the output mean
sat at 481 mV. The split's tail went from 2 x 28 to 2 x 78 uA, the drive resistors from 114 to 70 kohm
and the base resistors from 50 to 20 kohm, and the sinks' emitter resistors from 3 to 2.5 kohm, which
together leave the split about a quarter of its tail in hand at slow_hot and 1 mA.

**Loop gain spread.** The larger split gain put the corner at 1 mA at 82 kHz and the margin at 67
degrees at tt, 91 kHz at fast and 100 kHz at fast_cold. The transconductor's tail went from about 50 to
17 nA, and the base capacitors went from 4 to 3 pF, so that the integrator could be 12 pF within the
block's 20 pF. fast_cold at 1 mA now gives 71 kHz and 68 degrees.

**Sink B out of headroom at slow.** After a calibration with 30 uA on, sink B must take about 36 uA
from `ind` in the dark. At slow the split's B side sat at 2.14 V with its reference near 1.0 V, and the
A side's tail current could reach it only through the 6 kohm between the tails, so drive B stopped at
0.32 V and the output mean was -37 mV at 10 uA and -55 mV in the dark. The split pair is three times
wider and its reference 0.1 V lower, which brings both to about 2.5 mV.

**Copy's cascode saturated at slow.** The PMOS mirror's diode needed about 1.4 V at 1 mA and -40 C, so
the copy's cascode kept 0.26 V of VCE. Each mirror unit went from 37 by 2 um to 100 by 2 um, which
gives it 0.48 V.

**Time step too small in the top bench.** With the restore bias taken from an npn13G2 whose collector
reached its PMOS diode through a diode-connected npn13G2, the top bench stopped with a time step too
small at that transistor shortly after the PRBS started, in the runs with 15 uA pushed into or drawn
from the input, and the PRBS runs of the restore loop stopped the same way at most corners. The node
between the two transistors carries almost no capacitance. The bias transistor is now one npn13G2v,
whose 2.5 V BVCEO takes the whole 1.5 V across it at fast, and the same runs complete.

**Clear level.** To shorten the acquisition, the clear once held vint 0.11 V below the split's balance
point, at the edge where sink A turns on. At fast sink A then conducted about 7 uA during the dark
calibration, which trimmed that current into the DAC, so with light on sink A carried the photocurrent
and those 7 uA, and rssi read 15 % high at 50 uA. The clear holds vint at the balance point again.

**Slow acquisition.** ``make acquire`` on 2026-12-22 at 20:30 UTC gave 195 to 456 us from a cleared loop
and 445 to 1578 us from an integrator wound to a rail, against the tens of microseconds that the
architecture expected. The transconductor's 15 nA into 12 pF slews at about 1.2 mV/us and less while it
is only partly steered, vint crosses the band where both sinks are off before light is corrected, and a
wound integrator first travels back across the split's range. The loop's rows are met, so the fix is
open: a clamp on vint at the edges of the split's range and a transconductor whose tail grows with its
input would shorten it without moving the corner.

**Overload run stopped at fast.** In the CI run of 2026-12-22 at 21:37 UTC the PRBS run at 2 mA peak to
peak at fast stopped at 7.9 ns with a time step too small in the signal half's level-shift sink, which
saturates on the ones at that amplitude (the run of 19:48 UTC had completed it). Runs above 500 uA peak
to peak now hold the time step to 2 ps, and all six overload runs complete with no bit errors (1084 mV
of eye at fast and 2 mA, ``signoff sim`` of restore_prbs, extracted core).

**Layout build not repeatable.** The layout script joined each spine to its channels in the order of a
Python set of names, which follows the interpreter's string hashing, and the GDS carried the time of
writing. Two builds of the same sources gave files with the same shapes in another order. The
extracted netlist was the same, but a build could not be compared with another byte for byte. The
channels are now taken in sorted order and the GDS is written without timestamps, so three builds
with different hash seeds gave the same file.

**Start-up bench slow.** With the restore block in the analog top, the start-up bench's 10 ns supply
ramps took up to 463 s each in the CI run of 2026-12-22 at 21:37 UTC, on steps of a few picoseconds
while the bias was still off and the input wandered by millivolts. The bench judges a ratio to 5 %, so
it now runs at ngspice's default tolerance instead of 1e-4, and the six runs at tt, slow and fast took
8 s together with the same ratio of 1.000 (``signoff sim`` of startup, extracted core).


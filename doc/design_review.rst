Design review
=============

The architecture (the document "Nukline architecture") was read before any circuit was drawn, by
reviewers who had only the specification and the architecture. They worked concrete cases by hand
(small linear models of the TIA loop and the input ladder, headroom and range at the worst corner, the
logic's sequence) and reported six faults, each with a failing case. All six were fixed in the
architecture before design started. The last column names the row or test that now covers each case.
The rows are those of the specification's locked limits, and CI runs them through ``signoff run``.
Every row named here was met on the schematic in the sign-off run of 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The TIA loop crosses 0 dB three times, and the last crossing has too little margin.
     - high
     - Fast corner with an open-loop gain of 11 to 14, RF of 1.1 kohm and 40 to 55 fF at x. The ladder
       resonance lifts the loop gain back above one, so it crosses near 4, 9 and 13 GHz, with 38 to 48
       degrees at the last crossing. A bench that reads only the first crossing prints about 80 degrees.
     - CF of a few fF across RF. x held to 30 fF or less with a small degenerated post-amplifier input
       pair. fb and out are separate core pins, so the loop can be broken on the extracted core too.
       The margin is the smallest over every crossing.
     - Row pm_tia (loop bench, every corner). The unit tests of the phase-margin measurement include
       loops with three crossings whose worst is first, middle and last.
   * - 2
     - The DAC step and range follow a strong-inversion reference.
     - high
     - With rppd and hv MOS the reference moves as 1/(mu R^2), so the step at fast reaches 3.3 to
       4.1 mV and a residual of 1.5 steps exceeds 6 mV, while at slow the range shrinks below the
       comparator and output offsets together and a search ends at a range end.
     - A reference proportional to VT over rsil, so the step moves only with absolute temperature.
       Final code (A + B + 1)/2 rounded down, one step of error at most. Comparator offset sigma of
       5 mV or less. A clip output when a search ends at code 0 or 63.
     - Rows offset_trimmed and offset_untrimmed (top bench, three corners with five mismatch samples).
   * - 3
     - The post-amplifier gain follows the same reference and breaks the transimpedance window.
     - high
     - Gain -5.7 to -2.4 dB at slow and +1.8 to +4.1 dB at fast, so the differential transimpedance
       falls to 59.2 dBohm at slow.
     - The VT-over-rsil reference makes gm R constant, and the gain is a ratio of rsil resistors.
       tt is centred at 64 dBohm.
     - Row zt_mid (ac bench, every corner).
   * - 4
     - A resistive pull-down under the level shift raises the input resistance, and the slow response
       stays near -3 dB over a wide band.
     - medium
     - The divider puts about 36 ohm in series with RF. At slow Rin reaches 117 to 127 ohm and the -3 dB
       point jumps between 7.7 and 10.7 GHz on small changes.
     - A degenerated npn current sink carries the level shift. RLS is counted in Rin, which must be
       100 ohm or less at slow.
     - Row bw (ac bench, every corner). The ac bench prints rin_ohm at 100 MHz.
   * - 5
     - The post-amplifier loop could not be measured.
     - medium
     - With no break ports, a single probe on one side of a differential loop returns (T/2)/(1 + T/2),
       which never crosses 0 dB.
     - Break ports fbp and fbn, probed by a differential pair, and the common-mode loop reported apart.
     - Row pm_postamp (loop bench, every corner); the common-mode margin is printed as a note.
   * - 6
     - The cosimulation bridges cannot read a 1.2 V logic level at their default settings.
     - medium
     - Default thresholds of 1 and 2 V and an output high of 1 V read a 1.08 to 1.32 V high as unknown,
       so the search register goes unknown and the calibration never ends.
     - Bridge levels from vddd, thresholds at 0.3 and 0.7 of vddd, 100 ps edges. An unknown decision is
       a failed calibration, so done never rises.
     - Row cal_time (top bench, three corners, slow with vddd at 1.08 V).

Review of the first cut and of the changed architecture
-------------------------------------------------------

Once the first cut met every locked row at the three corners, it was measured outside those rows: the
untrimmed offset on 40 fixed-seed samples a corner, the transimpedance and input resistance at five
crossings of the specification's ranges, and the flatness of the response. The architecture was then
changed (a temperature-tracking post-amplifier, unit transistors, the trim reach, the crossings, the
drawn core), and the changed architecture was read again by reviewers who had only the specification
and the architecture, once by small calculations and once by reading alone. Findings 7 to 10 come from
the measurements, 11 to 15 from the first reading and 16 to 18 from the second. No limit of the
specification was eased. The failing cases quote the first cut on the schematic; figures in the fix
column are from the CI run of 2026-12-22 on the extracted core unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 7
     - The trim covers too little of the untrimmed offset.
     - high
     - Sigma 24.6 mV at tt, 20.9 mV at slow and 27.2 mV at fast (40 samples, code 32) against a trim
       range of about +/-46 mV at slow. One slow sample's code-63 output stayed at +0.04 mV, so its search
       would end at a range end and clip.
     - Matched transistors built from repeated unit instances where a contribution table says they
       pay, wider matched resistors, and the TIA margin won back by re-centring CF, RC, RE and Q1. Sigma
       is now 9.6 to 10.4 mV at the three corners with the units apart (schematic), and the smallest
       trim reach on the extracted core is 18.9 mV.
     - Rows trim_reach (30 samples at every corner, and 10 at every crossing) and offset_trimmed_30;
       ``make offset-table``.
   * - 8
     - The transimpedance drifts with rsil's temperature coefficient.
     - high
     - RF and the post-amplifier gain both followed rsil, so cold_crossed (slow HBTs, fast rsil, -40 C)
       gave 58.97 dBohm, below the 60 of zt_mid, and hot_crossed 67.6 dBohm.
     - Post-amplifier loads and feedback in rppd over rsil degeneration, so that the transimpedance
       follows rppd alone.
     - Row zt_mid in ``signoff/crossings.toml`` and in ``signoff/nukline.toml``.
   * - 9
     - The input resistance leaves the window in which the ladder is flat.
     - medium
     - Rin ran from 56 ohm (fast_cold) to 127 ohm (slow_hot). With a plain resistive termination the
       ladder peaks 4.3 dB at 56 ohm, and above about 115 ohm the response flattens near -3 dB.
     - Emitter degeneration in rhigh, so that A0 follows RF over temperature. The window itself is out of
       reach in this architecture (analysis and three attempts in the design-failure notes).
     - Row rin in both configurations, unmet and listed in ``signoff/pending``.
   * - 10
     - The response peaks and its group delay varies.
     - low
     - 2.3 dB of peaking at tt and 2.9 dB at fast near 6.5 GHz, 26 to 35 ps of group-delay variation up
       to 8 GHz, and about 25 % overshoot in the PRBS7 eye at tt.
     - CF raised to 10 fF while the margin was re-centred, and the input resistance raised at the fast
       corners by the rhigh degeneration. Peaking is now 0.7 dB at tt and 2.1 dB at fast, and the group
       delay varies by 20 and 32 ps there (extracted), so the stretch rows are still missed at fast.
     - Stretch rows peaking and gd_variation (ac bench, every corner and crossing).
   * - 11
     - The model could not split the chain at x once the core is drawn.
     - high
     - The core had no port at x, so a model would fall back on schematic blocks while the chain's AC is
       extracted, and 10 % of extraction loss alone would fail bw_error_pct.
     - x of each half is a core pin (xsig, xdum), labelled in the layout.
     - Row model_bw, met at every corner and crossing in the CI run of 2026-12-22: the model's blocks
       are AC runs of the extracted core probed at in, xsig and xdum.
   * - 12
     - Unit transistors on x eat the TIA loop's margin.
     - high
     - About half a degree per femtofarad on x or at the cascode's emitter. Splitting Q1, Q3, the gain
       pair and the sinks cost 5 degrees at fast in the first cut.
     - Units go where the contribution table says they pay, and the margin is won back by CF, RE and
       Q1's density. The extracted core keeps 56.3 degrees at fast, with 9.1 fF of wiring on each x.
     - Row pm_tia at every corner and crossing, on the extracted core.
   * - 13
     - The offset and DAC figures ignored the gain tracking.
     - medium
     - With the gain going as rppd over rsil, the step and the range no longer fall at cold, and the
       plan's sigma targets contradicted each other.
     - One target from the trim reach: the output at least 10 mV past zero at code 0 and at code 63.
     - Row trim_reach.
   * - 14
     - Compensating the transimpedance does not hold the input resistance.
     - medium
     - Rin goes as RF/(1 + A0) whatever the post-amplifier does: 56 ohm at fast_cold and 127 ohm at
       slow_hot in the first cut.
     - As finding 9.
     - Row rin, and the ac bench's peaking_db and gd_variation_ps.
   * - 15
     - The residual offset is not shown on the worst sample that the trim bench finds.
     - medium
     - The trim bench runs 30 samples and the top bench 5, so the worst of the 30 is usually not trimmed
       on transistors.
     - A sample number gives the same draw in every deck, so the calibration bench (the top bench's
       receiver and logic up to the end of calibration) runs the trim bench's 30 samples at every
       corner.
     - Row offset_trimmed_30.
   * - 16
     - Signed offset and bandwidth-error figures could pass one-sided limits far out of range.
     - medium
     - A sample left at -25 mV after a clipped search prints -25, which is below a lone maximum of 6.
     - offset_trimmed_mv and offset_untrimmed_mv are magnitudes (the signed untrimmed offset is printed
       under its own name). The model's bw_error_pct must be a magnitude too.
     - Rows offset_trimmed and offset_trimmed_30; the bench-current runs give offsets of both signs.
       The model prints bw_error_pct as a magnitude, and row model_bw catches the planted coil fault
       at 43 to 109 % in the CI run of 2026-12-22.
   * - 17
     - A dead or undersized offset DAC passes every calibration row.
     - high
     - With a sigma of a few mV, five samples fall inside 6 mV untrimmed most of the time, so a
       disconnected DAC or one with a quarter of its current would pass.
     - The calibration bench also runs with 15 uA pushed into and drawn from the input throughout,
       which needs about 25 mV of correction in each direction.
     - Rows offset_bench_current and clip_bench_current at every corner.
   * - 18
     - No bench measures bandwidth and noise on the extracted core.
     - high
     - core_ac reads the gain at 100 MHz alone, which wiring hardly changes, while the ac and noise
       benches simulated the schematic.
     - The core is listed with its layout in both configurations, so ac, noise, loop, trim and top
       simulate the extracted core.
     - Rows zt_mid, bw, noise_in, pm_tia and pm_postamp, extracted.

Review of the restore loop
--------------------------

With every row met on the extracted core, the landed design was measured once more as a link would use
it, and the architecture gained a restore loop that removes the average photocurrent and reports it on
rssi. Findings 19 to 23 come from a reviewer who read the specification and the changed architecture,
by hand calculation and without simulation. Findings 24 to 29 come from measuring the landed design and
running its CI on a fresh machine. No limit of the specification was eased. The covering rows are those
of ``signoff/nukline.toml`` and ``signoff/crossings.toml``, and their figures are in the README and
the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 19
     - The integrator cannot supply the sinks' base current.
     - high
     - A weak-inversion transconductor of about 1 uS has about 90 nA of tail, while the sink needs 1 to
       3 uA of base current at 1 mA. The loop stalls below 100 uA, and at 30 uA the base current alone
       leaves the output mean 23 to 77 mV from zero.
     - The integrator drives a PMOS split pair of 2 x 78 uA, whose drive nodes source the base current
       through 20 kohm and 3 pF at each base. The transconductor sees only gates.
     - Rows restore_mean_30u and restore_mean_1m, 5 samples at every corner.
   * - 20
     - The low-frequency corner leaves the 100 kHz window at cold and fast.
     - medium
     - The corner goes as the transconductance, the sinks' transconductance and Zt over C. With a
       transconductor that follows VT over rsil it is about 104 kHz at tt and 1 mA with 10 pF, 165 kHz at
       -40 C and up to 280 kHz at fast_cold.
     - The transconductor's tail follows a bias that goes as VT over rppd, the integrator is 12 pF, and
       the 1 mA corner is centred near 33 kHz at tt.
     - Rows restore_corner and pm_restore at 30 uA and 1 mA, at every corner and crossing.
   * - 21
     - Settling is slew-limited, and a transient to settle breaks the CPU budget.
     - medium
     - From a cleared integrator the loop takes tens of microseconds to reach 1 mA, thousands of cycles of
       the logic clock, on 3 corners x 5 samples.
     - The restore benches take the settled state from an operating point (the code from a dark
       calibration search of operating points, restore_en high, the average current as DC), the PRBS
       transient from that point, and the corner and margin from AC. The acquisition runs outside CI.
     - Benches restore, restore_ac and restore_prbs; ``make acquire``, with its results in the
       README.
   * - 22
     - The rssi copy breaks the VCE rule, and its ratio fails on mismatch.
     - medium
     - A plain npn copy under an hv PMOS mirror sits at 1.65 to 1.9 V of VCE. At 50 uA the sink has about
       41 mV across VT and its emitter resistor, so a unit's 2.5 mV Vbe error is 6 % and a one-unit copy
       leaves about a quarter of parts outside 10 %.
     - A unit-for-unit copy of sink A (ten units a side), cascoded so that it sits near the level of
       `in`, divided by ten in a PMOS mirror.
     - Row rssi_ratio, 30 samples at every corner. The restore bench prints the VCE of sink A, the copy
       and its cascode at 1 mA.
   * - 23
     - A calibration with light on leaves light in the DAC that a one-sided loop cannot remove.
     - medium
     - With 30 uA on through a reset, the calibration trims it into the DAC as about 24 codes. When the
       light falls to 10 uA or goes dark, the output mean moves to -33 or -49 mV, and a sink on `in`
       alone cannot pull it back.
     - A second sink, B on `ind`, identical to A, driven by the other side of the split. The datasheet
       states that calibration needs the photodiode dark.
     - Rows restore_mean_lit_10u and restore_mean_lit_dark: the restore bench finds the code of a
       calibration with 30 uA on, then runs the loop at 10 uA and dark, 5 samples at every corner.
   * - 24
     - The output carries the average photocurrent, so a slicer at zero misreads the data.
     - high
     - With the benchmark signal (0 to 60 uA) the zeros sat at -2.8 mV and the ones at +105 mV at tt. With
       the threshold at zero, 31 of 127 bits were wrong, and the 94.8 mV eye held only with the threshold
       at the mean.
     - The restore loop.
     - Rows restore_function (bit errors at 60 uA, 5 samples at every corner), restore_function_500u
       and restore_eye_tt, all with the threshold at zero.
   * - 25
     - Large inputs stop the simulation.
     - medium
     - With the photocurrent scaled, 1 and 2 mA peak to peak stopped the top bench with a time step too
       small in the signal half's level-shift sink just after the pattern started.
     - The restore loop takes the average out of RF. 500 uA is a gated row, and 1 and 2 mA are stretch
       rows, printed with what they give. Gain control for overload is later work.
     - Rows restore_overload and restore_overload_eye (stretch), whose figures the README and the
       datasheet give.
   * - 26
     - CI failed on a fresh machine.
     - medium
     - The unit tests import the plotting module, which imports matplotlib, and CI never installed it:
       1 error in 91 tests on a clean clone with an empty HOME.
     - ``.ci/run`` installs matplotlib where it is missing, as it does NumPy and scikit-rf.
     - ``.ci/run`` on a clean clone with an empty HOME and no matplotlib installed beforehand.
   * - 27
     - ``make`` failed on a fresh clone.
     - medium
     - The top target built the logic image but not the core's layout, so signoff stopped on a missing
       build/layout/core.gds and measured no row.
     - Every target that simulates builds what its benches need, the layout and the logic image.
     - ``make`` on a fresh clone runs the top bench.
   * - 28
     - The model's bandwidth agreement checks less than it seems to.
     - low
     - The receiver part of the model is composed from tabulated responses of the same transistors, and
       the composition is exact for a linear circuit, so its agreement with the chain is to a few parts
       in a million and says nothing about the transistors themselves.
     - The README says so: the agreement checks the photodiode and coil netlists against the
       specification's numbers. The model now also carries the loop's high-pass and reads the PRBS31 eye
       with its baseline wander.
     - Row model_bw with its planted coil fault, and the stretch row eye_prbs31.
   * - 29
     - The 15 uA calibration rows were printed among 30-sample figures.
     - medium
     - They run without mismatch. With mismatch, a large positive offset clips at code 63 with 15 uA
       pushed in.
     - Marked "no mismatch"; calibrate dark.
     - Datasheet and README.

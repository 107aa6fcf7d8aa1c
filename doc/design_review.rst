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

Input resistance, attempt 2: rhigh emitter degeneration in Q1
==============================================================

What was changed: Q1's emitter degeneration was drawn in rhigh, whose -2300 ppm/K lets A0 rise with
temperature as RF does. Three values were tried with the first cut's devices: 10, 14 and 20 ohm.

What was run: the ac bench at the three corners and the five crossings, on the schematic (Nukline design
failures, section Corners, crossings and mismatch).

Result, input resistance at 100 MHz over corners and crossings:

.. list-table::
   :header-rows: 1

   * - rhigh degeneration
     - Lowest (ohm)
     - Highest (ohm)
     - Spread
   * - 10 ohm
     - 72.9
     - 139.4
     - 1.91
   * - 14 ohm
     - 83.9
     - 152.2
     - 1.81
   * - 20 ohm
     - 99.3
     - 170.3
     - 1.72

The temperature share of the spread fell from +16/-17 % to +5/-5 %, but rhigh moves with the same
process corner as rsil, so the corners' share grew to +12/-12 %. At 20 ohm the bandwidth at slow_hot
fell to 7.3 GHz because the ladder flattened near -3 dB. The design keeps this degeneration (7.5 ohm,
four units of 30 ohm, set together with RC for the loop margin). On the extracted core in the CI run of
2026-12-22 it gives 86.4, 104.2 and 122.7 ohm at fast, tt and slow and 74.8 ohm (fast_cold) to
141.0 ohm (slow_hot) at the crossings, a spread of 1.88 to 1.

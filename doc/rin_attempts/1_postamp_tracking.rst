Input resistance, attempt 1: gain tracking in the post-amplifier
================================================================

The TIA input resistance goes as (RF + RLS)/(1 + A0), and A0 is about (vdda - x)/(VT + Ic RE). RF is
rsil, which moves by -21 % at -40 C, +18 % at 85 C and -14 % to +14 % over the process corners, so
the input resistance follows it unless A0 does too.

What was changed: the post-amplifier's loads and feedback resistors went from rsil to rppd, with its
degeneration kept in rsil, so that its gain goes as rppd over rsil and cancels the drift of RF in the
transimpedance.

What was run: ``signoff sim signoff/nukline.toml ac`` and ``signoff sim signoff/crossings.toml ac`` at
the three corners and the five crossings, on the schematic (Nukline design failures, section Corners,
crossings and mismatch).

Result: the transimpedance window closed (62.6 to 65.4 dBohm over corners and crossings), but the
input resistance was unchanged, 56.3 ohm (ff, -40 C) to 127.5 ohm (ss, 85 C), a spread of 2.26 to 1
against the 1.35 to 1 that the 85 to 115 ohm window allows. This was expected, because the
post-amplifier sits behind the TIA's own loop and cannot move its input.

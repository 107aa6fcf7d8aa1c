Input resistance, attempt 3: a level shift that follows vdda
=============================================================

What was changed: on top of attempt 2, the TIA's level shift was made to follow vdda, so that the
headroom across RC, and with it A0, moves with the supply. It was tried with an ideal controlled source
in a scratch deck, as the best that any supply tracking could do, not as a circuit.

What was run: the ac bench's input-resistance measurement in that scratch deck at the three corners
and the five crossings, on the schematic.

Result: 87.5 to 141.7 ohm, a spread of 1.62 to 1, still above the 1.35 to 1 that the 85 to 115 ohm
window allows. A0 would have to follow rsil over a 2.8 to 1 range, which needs vdda - x to go as VT
times RF, while the headroom across RC spans only 0.44 to 0.84 V over the corners and crossings.
No circuit was drawn from it, because even the ideal form misses the window.

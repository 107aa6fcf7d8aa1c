* Input coil, lumped
* The kit has no inductor model for this coil, so it is an ideal 3 nH with its 18.85 ohm loss (Q of 10 at 10 GHz).
.subckt coil a b
Lcoil a loss 3n
Rloss loss b 18.85
.ends coil

* Split test netlist: core with two halves
.subckt core vdda vss in outp outn vbn
Xsignal vdda vss in xsig vbn tia
Xdummy vdda vss ind xdum vbn tia
Xpost vdda vss xdum xsig outp outn vbn postamp
.ends core

.subckt tia vdda vss in x vbn
XQin1 col in emit vss npn13G2 Nx=1 $ unit 1 of 4
XQin2 col in emit vss npn13G2 Nx=1
XQin3 col in emit vss npn13G2 Nx=1
XQin4 col in emit vss npn13G2 Nx=1
XQcas x vcas col vss npn13G2
+ Nx=4 mm_ok=1
XQfol_a vdda x out vss npn13G2 Nx=1
XQfol_b vdda x out vss npn13G2 Nx=1
XQsink1 out vbn sink1 vss npn13G2 Nx=10
XQsink2 out vbn sink2 vss npn13G2 Nx=10
XRE emit vss vss rsil w=4u l=1.6u
.ends tia

.subckt postamp vdda vss inp inn outp outn vbn
XQinp1 ina inp tail vss npn13G2 Nx=1
XQinp2 ina inp tail vss npn13G2 Nx=1
XQinn1 inb inn tail vss npn13G2 Nx=1
XQinn2 inb inn tail vss npn13G2 Nx=1
XQgainp colp ina tail2 vss npn13G2 Nx=2
XQgainn coln inb tail2 vss npn13G2 Nx=2
XQoutp1 outp vbn r1 vss npn13G2 Nx=8
XQoutn1 outn vbn r2 vss npn13G2 Nx=8
.ends postamp

* Not placed under afe
.subckt spare a b c
XQspare a b c c npn13G2 Nx=1
.ends spare

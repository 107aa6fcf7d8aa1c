* Split test netlist: top
.include core.sp
.include bias.sp

.subckt afe vdda vss in outp outn
Xcore vdda vss in outp outn vbn core
Xbias vdda vss vbn bias
.ends afe

* TIA pair and post-amplifier
.include tia.sp
.include postamp.sp

.subckt core vdda vss in ind outp outn fbsig outsig xsig fbdum outdum xdum fbp fbn vcas vbn
Xsignal vdda vss in fbsig outsig xsig vcas vbn tia
Xdummy vdda vss ind fbdum outdum xdum vcas vbn tia

* Photodiode replica
XCreplica vdda ind cap_cmim w=9.95u l=9.95u $ 150 fF, the photodiode junction

* The signal half drives inn because its x falls as current flows into in.
Xpost vdda vss xdum xsig outp outn fbp fbn vbn postamp
.ends core

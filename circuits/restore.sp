* Restore loop: average-photocurrent cancellation at the TIA inputs, with a signal-strength output
.subckt restore vdda vss in ind outp outn restore_en rssi vbn vint vsplit

* Bias, VT over rppd
* vbn sits a PTAT drop above Vbe, so an rppd emitter resistor gives a current that follows VT over rppd.
XQbias pbias vbn biasemit vss npn13G2v Nx=1 $ 52 uA, npn13G2v because its collector sits 1.5 V above the emitter at fast
XRbias biasemit vss vss rppd w=1u l=18u $ 4.7 kohm
XMbias pbias pbias vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide, so that every mirror of pbias keeps its headroom at slow

* Reference for the split, one Vbe and a little
XMref vref pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5.6 uA
XRref vref refdiode vss rppd w=0.5u l=38u $ 20 kohm, lifts the split's inputs clear of vss at hot
XQref refdiode refdiode vss vss npn13G2 Nx=1 $ the Vbe under the 20 kohm
XCref vref vss cap_cmim w=10u l=10u $ 150 fF

* Sense
* rhigh keeps the 10 GHz path unloaded, and the gate capacitance of the transconductor closes the low-pass.
XRsensep outp sensep vss rhigh w=0.5u l=36.8u $ 100 kohm
XRsensen outn sensen vss rhigh w=0.5u l=36.8u $ 100 kohm

* Integrator
* A weak-inversion pair into Cint. Its drain on the sensep side is the output, so a positive output
* mean pulls vint down, which turns sink A on.
XMgmtail gmtail pbias vdda vdda sg13_hv_pmos w=2u l=380u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 15 nA
XMgmp vint sensep gmtail gmtail sg13_hv_pmos w=30u l=10u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 300 um2 each for the offset
XMgmn gmdiode sensen gmtail gmtail sg13_hv_pmos w=30u l=10u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMgmloadp vint gmdiode vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for gain, and no larger, because more area puts the mirror's pole under the loop's crossing
XMgmloadn gmdiode gmdiode vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCint vint vss cap_cmim w=89.4u l=89.4u $ 12 pF

* Clear
* While restore_en is low, clear is pulled to vdda and vint is held at the split's balance point. Holding
* it nearer sink A's edge would shorten the acquisition, but at fast sink A then conducts during the
* calibration, which trims its current into the DAC.
XMclearpull clear pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 uA
XMclearen clear restore_en vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vddd of gate drive is plenty against 1 uA
XMclear vint clear vref vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ least size, as it only holds vint at vref

* Split
* A degenerated PMOS pair steers its tail between the two drive nodes. Each node has a sink a little
* larger than half the tail, so both drives sit at vss around the balance point.
XMtaila taila pbias vdda vdda sg13_hv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ 78 uA
XMtailb tailb pbias vdda vdda sg13_hv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ 78 uA
XRsplit taila tailb vss rhigh w=1u l=5.9u $ 8 kohm
XMsplita drivea vsplit taila taila sg13_hv_pmos w=60u l=1u ng=6 as=11.9p ad=10.2p ps=73.72u pd=62.04u $ wide, for the headroom at slow
XMsplitb driveb vref tailb tailb sg13_hv_pmos w=60u l=1u ng=6 as=11.9p ad=10.2p ps=73.72u pd=62.04u
XMfloor nfloor pbias vdda vdda sg13_hv_pmos w=66u l=2u ng=1 as=22.44p ad=22.44p ps=132.68u pd=132.68u $ 86 uA, a tenth more than a tail
XMfloordiode nfloor nfloor vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ l=4u for matching between the two floors
XMfloora drivea nfloor vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMfloorb driveb nfloor vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XRdrivea drivea vss vss rhigh w=0.5u l=25.7u $ 70 kohm
XRdriveb driveb vss vss rhigh w=0.5u l=25.7u $ 70 kohm

* Base filters
XRbasea drivea basea vss rhigh w=0.5u l=7.4u $ 20 kohm, the base current of sink and copy drops 0.16 V at slow_hot
XCbasea basea vss cap_cmim w=44.7u l=44.7u $ 3 pF, keeps the drive's noise out of the band
XRbaseb driveb baseb vss rhigh w=0.5u l=7.4u $ 20 kohm
XCbaseb baseb vss cap_cmim w=44.7u l=44.7u $ 3 pF

* Sink A, from in
* The units share one emitter resistor, because what must match the copy is the sum of their areas.
XQsinka1 in basea sinka vss npn13G2 Nx=1 $ sixteen units, 62.5 uA each at 1 mA
XQsinka2 in basea sinka vss npn13G2 Nx=1
XQsinka3 in basea sinka vss npn13G2 Nx=1
XQsinka4 in basea sinka vss npn13G2 Nx=1
XQsinka5 in basea sinka vss npn13G2 Nx=1
XQsinka6 in basea sinka vss npn13G2 Nx=1
XQsinka7 in basea sinka vss npn13G2 Nx=1
XQsinka8 in basea sinka vss npn13G2 Nx=1
XQsinka9 in basea sinka vss npn13G2 Nx=1
XQsinka10 in basea sinka vss npn13G2 Nx=1
XQsinka11 in basea sinka vss npn13G2 Nx=1
XQsinka12 in basea sinka vss npn13G2 Nx=1
XQsinka13 in basea sinka vss npn13G2 Nx=1
XQsinka14 in basea sinka vss npn13G2 Nx=1
XQsinka15 in basea sinka vss npn13G2 Nx=1
XQsinka16 in basea sinka vss npn13G2 Nx=1
XRsinka sinka vss vss rppd w=8u l=7.7u $ 250 ohm, 0.25 V at 1 mA, as much as the headroom at slow_hot allows

* Sink B, from ind
XQsinkb1 ind baseb sinkb vss npn13G2 Nx=1 $ as sink A, so both inputs see the same capacitance
XQsinkb2 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb3 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb4 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb5 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb6 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb7 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb8 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb9 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb10 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb11 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb12 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb13 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb14 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb15 ind baseb sinkb vss npn13G2 Nx=1
XQsinkb16 ind baseb sinkb vss npn13G2 Nx=1
XRsinkb sinkb vss vss rppd w=8u l=7.7u $ as sink A's

* Signal strength
* A copy of sink A, unit for unit, cascoded so that it sees about the VCE of sink A, then divided by ten.
* Sixteen units a side hold the ratio within 10 % at 50 uA, where a unit's Vbe error is 7 % of its 38 mV.
XQcopy1 copy basea copyemit vss npn13G2 Nx=1
XQcopy2 copy basea copyemit vss npn13G2 Nx=1
XQcopy3 copy basea copyemit vss npn13G2 Nx=1
XQcopy4 copy basea copyemit vss npn13G2 Nx=1
XQcopy5 copy basea copyemit vss npn13G2 Nx=1
XQcopy6 copy basea copyemit vss npn13G2 Nx=1
XQcopy7 copy basea copyemit vss npn13G2 Nx=1
XQcopy8 copy basea copyemit vss npn13G2 Nx=1
XQcopy9 copy basea copyemit vss npn13G2 Nx=1
XQcopy10 copy basea copyemit vss npn13G2 Nx=1
XQcopy11 copy basea copyemit vss npn13G2 Nx=1
XQcopy12 copy basea copyemit vss npn13G2 Nx=1
XQcopy13 copy basea copyemit vss npn13G2 Nx=1
XQcopy14 copy basea copyemit vss npn13G2 Nx=1
XQcopy15 copy basea copyemit vss npn13G2 Nx=1
XQcopy16 copy basea copyemit vss npn13G2 Nx=1
XRcopy copyemit vss vss rppd w=8u l=7.7u $ as sink A's, so the copy matches it
XQcascode mirror cascbase copy vss npn13G2 Nx=4 $ four emitters keep its Vbe small at 1 mA, so the copy's VCE stays near sink A's
XMcascref cascbase pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5.6 uA
XRcascref cascbase cascmid vss rppd w=0.5u l=57.7u $ 30 kohm, lifts the copy's collector near the level of in
XQcascref1 cascmid cascmid cascref2 vss npn13G2 Nx=1 $ with the next, two Vbe under the cascode's base
XQcascref2 cascref2 cascref2 vss vss npn13G2 Nx=1

* Mirror, ten to one
XMmirror1 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u $ 0.1 mA each at 1 mA, wide so that the cascode keeps its VCE at slow
XMmirror2 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror3 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror4 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror5 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror6 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror7 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror8 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror9 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMmirror10 mirror mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u
XMrssi rssi mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=4 as=17p ad=17p ps=108.68u pd=108.68u

* Wire estimates
Cwirein in vss 3f
Cwireind ind vss 3f
Cwireoutp outp vss 1f
Cwireoutn outn vss 1f
Cwirevint vint vss 5f
.ends restore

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
XQref refdiode refdiode vss vss npn13G2 Nx=1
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
XMclear vint clear vref vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Split
* A degenerated PMOS pair steers its tail between the two drive nodes. Each node has a sink a little
* larger than half the tail, so both drives sit at vss around the balance point.
XMtaila taila pbias vdda vdda sg13_hv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ 78 uA
XMtailb tailb pbias vdda vdda sg13_hv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ 78 uA
XRsplit taila tailb vss rhigh w=1u l=5.9u $ 8 kohm
XMsplita drivea vsplit taila taila sg13_hv_pmos w=60u l=1u ng=6 as=11.9p ad=10.2p ps=73.72u pd=62.04u $ wide, for the headroom at slow
XMsplitb driveb vref tailb tailb sg13_hv_pmos w=60u l=1u ng=6 as=11.9p ad=10.2p ps=73.72u pd=62.04u
XMfloor nfloor pbias vdda vdda sg13_hv_pmos w=66u l=2u ng=1 as=22.44p ad=22.44p ps=132.68u pd=132.68u $ 86 uA, a tenth more than a tail
XMfloordiode nfloor nfloor vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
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
XQsinka1 in basea sinka1 vss npn13G2 Nx=1 $ sixteen units, 62.5 uA each at 1 mA
XRsinka1 sinka1 vss vss rppd w=0.5u l=7.7u $ 4 kohm, 0.25 V at 1 mA, as much as the headroom at slow_hot allows
XQsinka2 in basea sinka2 vss npn13G2 Nx=1
XRsinka2 sinka2 vss vss rppd w=0.5u l=7.7u
XQsinka3 in basea sinka3 vss npn13G2 Nx=1
XRsinka3 sinka3 vss vss rppd w=0.5u l=7.7u
XQsinka4 in basea sinka4 vss npn13G2 Nx=1
XRsinka4 sinka4 vss vss rppd w=0.5u l=7.7u
XQsinka5 in basea sinka5 vss npn13G2 Nx=1
XRsinka5 sinka5 vss vss rppd w=0.5u l=7.7u
XQsinka6 in basea sinka6 vss npn13G2 Nx=1
XRsinka6 sinka6 vss vss rppd w=0.5u l=7.7u
XQsinka7 in basea sinka7 vss npn13G2 Nx=1
XRsinka7 sinka7 vss vss rppd w=0.5u l=7.7u
XQsinka8 in basea sinka8 vss npn13G2 Nx=1
XRsinka8 sinka8 vss vss rppd w=0.5u l=7.7u
XQsinka9 in basea sinka9 vss npn13G2 Nx=1
XRsinka9 sinka9 vss vss rppd w=0.5u l=7.7u
XQsinka10 in basea sinka10 vss npn13G2 Nx=1
XRsinka10 sinka10 vss vss rppd w=0.5u l=7.7u
XQsinka11 in basea sinka11 vss npn13G2 Nx=1
XRsinka11 sinka11 vss vss rppd w=0.5u l=7.7u
XQsinka12 in basea sinka12 vss npn13G2 Nx=1
XRsinka12 sinka12 vss vss rppd w=0.5u l=7.7u
XQsinka13 in basea sinka13 vss npn13G2 Nx=1
XRsinka13 sinka13 vss vss rppd w=0.5u l=7.7u
XQsinka14 in basea sinka14 vss npn13G2 Nx=1
XRsinka14 sinka14 vss vss rppd w=0.5u l=7.7u
XQsinka15 in basea sinka15 vss npn13G2 Nx=1
XRsinka15 sinka15 vss vss rppd w=0.5u l=7.7u
XQsinka16 in basea sinka16 vss npn13G2 Nx=1
XRsinka16 sinka16 vss vss rppd w=0.5u l=7.7u
* Sink B, from ind
XQsinkb1 ind baseb sinkb1 vss npn13G2 Nx=1 $ as sink A, so both inputs see the same capacitance
XRsinkb1 sinkb1 vss vss rppd w=0.5u l=7.7u
XQsinkb2 ind baseb sinkb2 vss npn13G2 Nx=1
XRsinkb2 sinkb2 vss vss rppd w=0.5u l=7.7u
XQsinkb3 ind baseb sinkb3 vss npn13G2 Nx=1
XRsinkb3 sinkb3 vss vss rppd w=0.5u l=7.7u
XQsinkb4 ind baseb sinkb4 vss npn13G2 Nx=1
XRsinkb4 sinkb4 vss vss rppd w=0.5u l=7.7u
XQsinkb5 ind baseb sinkb5 vss npn13G2 Nx=1
XRsinkb5 sinkb5 vss vss rppd w=0.5u l=7.7u
XQsinkb6 ind baseb sinkb6 vss npn13G2 Nx=1
XRsinkb6 sinkb6 vss vss rppd w=0.5u l=7.7u
XQsinkb7 ind baseb sinkb7 vss npn13G2 Nx=1
XRsinkb7 sinkb7 vss vss rppd w=0.5u l=7.7u
XQsinkb8 ind baseb sinkb8 vss npn13G2 Nx=1
XRsinkb8 sinkb8 vss vss rppd w=0.5u l=7.7u
XQsinkb9 ind baseb sinkb9 vss npn13G2 Nx=1
XRsinkb9 sinkb9 vss vss rppd w=0.5u l=7.7u
XQsinkb10 ind baseb sinkb10 vss npn13G2 Nx=1
XRsinkb10 sinkb10 vss vss rppd w=0.5u l=7.7u
XQsinkb11 ind baseb sinkb11 vss npn13G2 Nx=1
XRsinkb11 sinkb11 vss vss rppd w=0.5u l=7.7u
XQsinkb12 ind baseb sinkb12 vss npn13G2 Nx=1
XRsinkb12 sinkb12 vss vss rppd w=0.5u l=7.7u
XQsinkb13 ind baseb sinkb13 vss npn13G2 Nx=1
XRsinkb13 sinkb13 vss vss rppd w=0.5u l=7.7u
XQsinkb14 ind baseb sinkb14 vss npn13G2 Nx=1
XRsinkb14 sinkb14 vss vss rppd w=0.5u l=7.7u
XQsinkb15 ind baseb sinkb15 vss npn13G2 Nx=1
XRsinkb15 sinkb15 vss vss rppd w=0.5u l=7.7u
XQsinkb16 ind baseb sinkb16 vss npn13G2 Nx=1
XRsinkb16 sinkb16 vss vss rppd w=0.5u l=7.7u
* Signal strength
* A copy of sink A, unit for unit, cascoded so that it sees about the VCE of sink A, then divided by ten.
* Sixteen units a side hold the ratio within 10 % at 50 uA, where a unit's Vbe error is 7 % of its 38 mV.
XQcopy1 copy basea copy1 vss npn13G2 Nx=1
XRcopy1 copy1 vss vss rppd w=0.5u l=7.7u
XQcopy2 copy basea copy2 vss npn13G2 Nx=1
XRcopy2 copy2 vss vss rppd w=0.5u l=7.7u
XQcopy3 copy basea copy3 vss npn13G2 Nx=1
XRcopy3 copy3 vss vss rppd w=0.5u l=7.7u
XQcopy4 copy basea copy4 vss npn13G2 Nx=1
XRcopy4 copy4 vss vss rppd w=0.5u l=7.7u
XQcopy5 copy basea copy5 vss npn13G2 Nx=1
XRcopy5 copy5 vss vss rppd w=0.5u l=7.7u
XQcopy6 copy basea copy6 vss npn13G2 Nx=1
XRcopy6 copy6 vss vss rppd w=0.5u l=7.7u
XQcopy7 copy basea copy7 vss npn13G2 Nx=1
XRcopy7 copy7 vss vss rppd w=0.5u l=7.7u
XQcopy8 copy basea copy8 vss npn13G2 Nx=1
XRcopy8 copy8 vss vss rppd w=0.5u l=7.7u
XQcopy9 copy basea copy9 vss npn13G2 Nx=1
XRcopy9 copy9 vss vss rppd w=0.5u l=7.7u
XQcopy10 copy basea copy10 vss npn13G2 Nx=1
XRcopy10 copy10 vss vss rppd w=0.5u l=7.7u
XQcopy11 copy basea copy11 vss npn13G2 Nx=1
XRcopy11 copy11 vss vss rppd w=0.5u l=7.7u
XQcopy12 copy basea copy12 vss npn13G2 Nx=1
XRcopy12 copy12 vss vss rppd w=0.5u l=7.7u
XQcopy13 copy basea copy13 vss npn13G2 Nx=1
XRcopy13 copy13 vss vss rppd w=0.5u l=7.7u
XQcopy14 copy basea copy14 vss npn13G2 Nx=1
XRcopy14 copy14 vss vss rppd w=0.5u l=7.7u
XQcopy15 copy basea copy15 vss npn13G2 Nx=1
XRcopy15 copy15 vss vss rppd w=0.5u l=7.7u
XQcopy16 copy basea copy16 vss npn13G2 Nx=1
XRcopy16 copy16 vss vss rppd w=0.5u l=7.7u
XQcascode mirror cascbase copy vss npn13G2 Nx=4
XMcascref cascbase pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5.6 uA
XRcascref cascbase cascmid vss rppd w=0.5u l=57.7u $ 30 kohm, lifts the copy's collector near the level of in
XQcascref1 cascmid cascmid cascref2 vss npn13G2 Nx=1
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

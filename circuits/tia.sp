* Shunt-feedback TIA half
.subckt tia vdda vss in fb out x vcas vbn

* Input stage and cascode
* RE is rhigh because its negative TC makes the open-loop gain rise with temperature, as RF does,
* which holds the input resistance closer to the ladder's 100 ohm.
XQin1 col in emit1 vss npn13G2 Nx=1 $ four units, 0.65 mA each at tt; eight added 20 fF at the input for no offset gain
XQin2 col in emit2 vss npn13G2 Nx=1
XQin3 col in emit3 vss npn13G2 Nx=1
XQin4 col in emit4 vss npn13G2 Nx=1
XRE1 emit1 vss vss rhigh w=28u l=0.5u $ 30 ohm a unit, 7.5 ohm in all
XRE2 emit2 vss vss rhigh w=28u l=0.5u
XRE3 emit3 vss vss rhigh w=28u l=0.5u
XRE4 emit4 vss vss rhigh w=28u l=0.5u
XQcas x vcas col vss npn13G2 Nx=4 $ same density as Qin
XRC vdda x vss rsil w=1u l=33.4u $ 240 ohm, 2.6 mA at tt from what the headroom leaves, x pole high for the loop margin

* Follower and level shift
* RCF drops about 0.3 V so that the follower stays below 1.5 V VCE at fast.
XQfol1 colf x emitf vss npn13G2 Nx=1 $ four units, the largest offset share on x after the gain pair
XQfol2 colf x emitf vss npn13G2 Nx=1
XQfol3 colf x emitf vss npn13G2 Nx=1
XQfol4 colf x emitf vss npn13G2 Nx=1
XRCF vdda colf vss rsil w=2u l=41.8u $ 150 ohm
XRLS emitf out vss rsil w=2u l=13u $ 50 ohm, 0.1 V of level shift at 2 mA

* Level-shift sink, 2 mA from vbn
XQsink1 out vbn sink1 vss npn13G2 Nx=5 $ 0.5 mA, four units so that the level shift matches between halves
XRsink1 sink1 vss vss rsil w=1u l=56.7u $ 400 ohm
XQsink2 out vbn sink2 vss npn13G2 Nx=5
XRsink2 sink2 vss vss rsil w=1u l=56.7u
XQsink3 out vbn sink3 vss npn13G2 Nx=5
XRsink3 sink3 vss vss rsil w=1u l=56.7u
XQsink4 out vbn sink4 vss npn13G2 Nx=5
XRsink4 sink4 vss vss rsil w=1u l=56.7u

* Feedback
XRF fb in vss rsil w=0.5u l=71.5u $ 980 ohm, sets Rin near 100 ohm at tt
XCF fb in cap_cmim w=2.65u l=2.65u $ 10 fF of phase lead for the last loop crossing

* Input padding
* The pad brings the input to 150 fF at tt with the loop open at AC, counting the DAC output, the
* extracted wiring on in (about 18 fF) and the restore loop's sinks with their wire (50 fF).
XCpad in vss cap_cmim w=4.65u l=4.65u $ 33 fF

.ends tia

* Shunt-feedback TIA half
.subckt tia vdda vss in fb out x vcas vbn

* Input stage and cascode
XQin col in emit vss npn13G2 Nx=4 $ 0.5 mA a unit at tt keeps fT near 240 GHz and rb low for noise
XRE emit vss vss rsil w=4u l=1.6u $ 5 ohm, evens the open-loop gain over the current spread
XQcas x vcas col vss npn13G2 Nx=4 $ same density as Qin
XRC vdda x vss rsil w=1u l=42u $ 300 ohm, 2.1 mA at tt from what the headroom leaves

* Follower and level shift
* RCF drops about 0.3 V so that the follower stays below 1.5 V VCE at fast.
XQfol colf x emitf vss npn13G2 Nx=2 $ small, to keep x light
XRCF vdda colf vss rsil w=2u l=41.8u $ 150 ohm
XRLS emitf out vss rsil w=2u l=13u $ 50 ohm, 0.1 V of level shift at 2 mA

* Level-shift sink, 2 mA from vbn
XQsink1 out vbn sink1 vss npn13G2 Nx=10 $ 1 mA
XRsink1 sink1 vss vss rsil w=1u l=27.84u $ 200 ohm
XQsink2 out vbn sink2 vss npn13G2 Nx=10 $ 1 mA
XRsink2 sink2 vss vss rsil w=1u l=27.84u $ 200 ohm

* Feedback
XRF fb in vss rsil w=0.5u l=71.5u $ 980 ohm, sets Rin near 90 ohm at tt
XCF fb in cap_cmim w=1.77u l=1.77u $ 5 fF of phase lead for the last loop crossing near 15 GHz

* Input padding
* The pad brings the input to 150 fF at tt with the loop open, counting 3 fF for the DAC output.
XCpad in vss cap_cmim w=8.15u l=8.15u $ 101 fF

.ends tia

* Cherry-Hooper post-amplifier
* Loads and feedback are rppd and the degeneration rsil, so the gain goes as rppd over rsil and
* cancels the temperature and process drift of the TIA's rsil feedback resistor.
.subckt postamp vdda vss inp inn outp outn fbp fbn vbn

* Degenerated input pair
* A shared tail keeps the sink capacitance out of the differential path.
XQinp1 ina inp emitp vss npn13G2 Nx=1 $ four units a side, for matching against the load on x
XQinp2 ina inp emitp vss npn13G2 Nx=1
XQinp3 ina inp emitp vss npn13G2 Nx=1
XQinp4 ina inp emitp vss npn13G2 Nx=1
XQinn1 inb inn emitn vss npn13G2 Nx=1
XQinn2 inb inn emitn vss npn13G2 Nx=1
XQinn3 inb inn emitn vss npn13G2 Nx=1
XQinn4 inb inn emitn vss npn13G2 Nx=1
XRdegp emitp tailin vss rsil w=1u l=50.6u $ 360 ohm, sets the gain against the feedback resistor
XRdegn emitn tailin vss rsil w=1u l=50.6u $ 360 ohm
XQsinkin1 tailin vbn sinkin1 vss npn13G2 Nx=6 $ 0.6 mA
XRsinkin1 sinkin1 vss vss rsil w=1u l=47.28u $ 333 ohm
XQsinkin2 tailin vbn sinkin2 vss npn13G2 Nx=6 $ 0.6 mA
XRsinkin2 sinkin2 vss vss rsil w=1u l=47.28u $ 333 ohm
XRloada vdda ina vss rppd w=6u l=6.69u $ 300 ohm, holds ina above x at cold, 6 um wide for matching
XRloadb vdda inb vss rppd w=6u l=6.69u $ 300 ohm

* Feedback
* About 0.65 mA flows from ina to outp at DC, so the output sinks are sized for it.
XRfba fbp ina vss rppd w=4u l=16.76u $ 1.1 kohm, wide for matching
XRfbb fbn inb vss rppd w=4u l=16.76u $ 1.1 kohm

* Gain stage
XQgainp1 colp ina tail vss npn13G2 Nx=1 $ four units a side, 0.2 mA each; eight cost 2 GHz of bandwidth
XQgainp2 colp ina tail vss npn13G2 Nx=1
XQgainp3 colp ina tail vss npn13G2 Nx=1
XQgainp4 colp ina tail vss npn13G2 Nx=1
XQgainn1 coln inb tail vss npn13G2 Nx=1
XQgainn2 coln inb tail vss npn13G2 Nx=1
XQgainn3 coln inb tail vss npn13G2 Nx=1
XQgainn4 coln inb tail vss npn13G2 Nx=1
XQtail1 tail vbn tailr1 vss npn13G2 Nx=8 $ 0.8 mA
XRtail1 tailr1 vss vss rsil w=1u l=35.13u $ 250 ohm
XQtail2 tail vbn tailr2 vss npn13G2 Nx=8 $ 0.8 mA
XRtail2 tailr2 vss vss rsil w=1u l=35.13u $ 250 ohm
XRloadp vdda colp vss rppd w=6u l=9.02u $ 400 ohm, output common mode near 1.35 V at tt, 6 um for matching
XRloadn vdda coln vss rppd w=6u l=9.02u $ 400 ohm

* Output followers, 1.6 mA a side
XQfolp vdda colp outp vss npn13G2 Nx=2 $ VCE stays near 1.15 V, so no collector resistor
XQfoln vdda coln outn vss npn13G2 Nx=2 $ VCE stays near 1.15 V
XQoutp1 outp vbn outr1 vss npn13G2 Nx=8 $ 0.8 mA
XRoutp1 outr1 vss vss rsil w=1u l=35.13u $ 250 ohm
XQoutp2 outp vbn outr2 vss npn13G2 Nx=8 $ 0.8 mA
XRoutp2 outr2 vss vss rsil w=1u l=35.13u $ 250 ohm
XQoutn1 outn vbn outr3 vss npn13G2 Nx=8 $ 0.8 mA
XRoutn1 outr3 vss vss rsil w=1u l=35.13u $ 250 ohm
XQoutn2 outn vbn outr4 vss npn13G2 Nx=8 $ 0.8 mA
XRoutn2 outr4 vss vss rsil w=1u l=35.13u $ 250 ohm

.ends postamp

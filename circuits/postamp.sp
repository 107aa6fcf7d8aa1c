* Cherry-Hooper post-amplifier
.subckt postamp vdda vss inp inn outp outn fbp fbn vbn

* Degenerated input pair
* A shared tail keeps the sink capacitance out of the differential path.
XQinp ina inp emitp vss npn13G2 Nx=1 $ smallest device, to keep x light
XQinn inb inn emitn vss npn13G2 Nx=1 $ smallest device, to keep x light
XRdegp emitp tailin vss rsil w=0.5u l=22.3u $ 320 ohm, sets the gain against the feedback resistor
XRdegn emitn tailin vss rsil w=0.5u l=22.3u $ 320 ohm
XQsinkin1 tailin vbn sinkin1 vss npn13G2 Nx=6 $ 0.6 mA
XRsinkin1 sinkin1 vss vss rsil w=1u l=47.28u $ 333 ohm
XQsinkin2 tailin vbn sinkin2 vss npn13G2 Nx=6 $ 0.6 mA
XRsinkin2 sinkin2 vss vss rsil w=1u l=47.28u $ 333 ohm
XRloada vdda ina vss rsil w=1u l=46.3u $ 330 ohm, holds ina above x at slow
XRloadb vdda inb vss rsil w=1u l=46.3u $ 330 ohm

* Feedback
* About 0.65 mA flows from ina to outp at DC, so the output sinks are sized for it.
XRfba fbp ina vss rsil w=0.5u l=78.8u $ 1.1 kohm
XRfbb fbn inb vss rsil w=0.5u l=78.8u $ 1.1 kohm

* Gain stage
XQgainp colp ina tail vss npn13G2 Nx=2 $ 0.8 mA
XQgainn coln inb tail vss npn13G2 Nx=2 $ 0.8 mA
XQtail1 tail vbn tailr1 vss npn13G2 Nx=8 $ 0.8 mA
XRtail1 tailr1 vss vss rsil w=1u l=35.13u $ 250 ohm
XQtail2 tail vbn tailr2 vss npn13G2 Nx=8 $ 0.8 mA
XRtail2 tailr2 vss vss rsil w=1u l=35.13u $ 250 ohm
XRloadp vdda colp vss rsil w=1u l=56.4u $ 400 ohm, output common mode near 1.35 V at tt
XRloadn vdda coln vss rsil w=1u l=56.4u $ 400 ohm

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

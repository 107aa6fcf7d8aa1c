* Beta-multiplier bias, current proportional to VT over rsil
.subckt bias vdda vss vbn vcas idac vcas_ratio=0.9

* Core pair, emitter ratio 16
* Both sides are npn13G2v because the collector of the wide side sits one VSG below vdda, 1.7 V above its emitter at fast.
* The kit draws the area of each instance on its own, so we spread each side over several instances to average it.
XQunit1 base base vss vss npn13G2v Nx=1 $ four of Nx=1 against sixteen of Nx=4
XQunit2 base base vss vss npn13G2v Nx=1
XQunit3 base base vss vss npn13G2v Nx=1
XQunit4 base base vss vss npn13G2v Nx=1
XQwide1 mirror base reference vss npn13G2v Nx=4 $ K = 16
XQwide2 mirror base reference vss npn13G2v Nx=4
XQwide3 mirror base reference vss npn13G2v Nx=4
XQwide4 mirror base reference vss npn13G2v Nx=4
XQwide5 mirror base reference vss npn13G2v Nx=4
XQwide6 mirror base reference vss npn13G2v Nx=4
XQwide7 mirror base reference vss npn13G2v Nx=4
XQwide8 mirror base reference vss npn13G2v Nx=4
XQwide9 mirror base reference vss npn13G2v Nx=4
XQwide10 mirror base reference vss npn13G2v Nx=4
XQwide11 mirror base reference vss npn13G2v Nx=4
XQwide12 mirror base reference vss npn13G2v Nx=4
XQwide13 mirror base reference vss npn13G2v Nx=4
XQwide14 mirror base reference vss npn13G2v Nx=4
XQwide15 mirror base reference vss npn13G2v Nx=4
XQwide16 mirror base reference vss npn13G2v Nx=4
XRref reference vss vss rsil w=1u l=212.2u $ VT ln 16 over 1.46 kohm gives 50 uA

* PMOS mirror, 10 uA a finger
XMcore base mirror vdda vdda sg13_hv_pmos w=50u l=2u ng=5 as=10.2p ad=10.2p ps=62.04u pd=62.04u $ 50 uA
XMdiode mirror mirror vdda vdda sg13_hv_pmos w=50u l=2u ng=5 as=10.2p ad=10.2p ps=62.04u pd=62.04u $ 50 uA
XCmirror mirror vdda cap_cmim w=15u l=15u $ holds VSG through supply steps

* Start-up
* The leaker keeps sense low until the mirror runs, so Mstart feeds the core from vdda. One finger of the mirror then pulls sense to vdda and Mstart turns off.
XMsense sense mirror vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA, well above the leak
XMleak sense vdda vss vss sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 2 uA
XMstart base sense vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 50 uA when on

* vbn replica, 100 uA through 2.0 kohm
XMreplica collector mirror vdda vdda sg13_hv_pmos w=100u l=2u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u $ 100 uA
XQdrop collector collector drop vss npn13G2 Nx=1 $ diode in series keeps the replica VCE near one Vbe
XQreplica drop vbn emitter vss npn13G2 Nx=1 $ copy of a 100 uA sink
XRreplica emitter vss vss rsil w=1u l=290.1u $ 2.0 kohm
XCcollector collector vss cap_cmim w=26u l=26u $ dominant pole of the replica loop

* Beta helper
XQhelper vdda collector vbn vss npn13G2v Nx=1 $ collector on vdda, 1.6 V at fast
XQpull vbn vbn pull vss npn13G2 Nx=1 $ 50 uA keeps the helper on at no load
XRpull pull vss vss rsil w=1u l=581.5u $ 4.0 kohm
XCvbn vbn vss cap_cmim w=36u l=36u $ 2 pF

* vcas, Vbe multiplier
* Qstack carries the multiplier's collector current so that its VCE stays near one Vbe.
XMcas vcas mirror vdda vdda sg13_hv_pmos w=150u l=2u ng=15 as=27.2p ad=27.2p ps=165.44u pd=165.44u $ 100 uA plus the string
XQstack vcas vcas stack vss npn13G2 Nx=1 $ diode in series
XQcas stack tap vss vss npn13G2 Nx=1 $ about 100 uA
XRtop vcas tap vss rsil w=0.5u l={vcas_ratio*1173.5u+(vcas_ratio-1)*1.34u} $ R1 = vcas_ratio R2
XRbottom tap vss vss rsil w=0.5u l=1173.5u $ R2 = 15.8 kohm, 50 uA
XCcas vcas vss cap_cmim w=26u l=26u $ 1 pF

* DAC reference
XMdac idac mirror vdda vdda sg13_hv_pmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ 40 uA

* Wire estimates
Cwiremirror mirror vss 20f
Cwirebase base vss 5f
Cwirevbn vbn vss 20f
Cwirevcas vcas vss 20f
Cwireidac idac vss 20f
.ends bias

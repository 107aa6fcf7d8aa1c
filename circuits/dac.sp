* 6-bit offset trim DAC, steered between the TIA inputs
.subckt dac vddd vss inp inn code5 code4 code3 code2 code1 code0 idac

* Reference diode and bias line
* The diode is a copy of the whole sink array, 63 unit fingers, so Iu = I(idac)/63 by construction.
XMref idac idac vss vss sg13_lv_nmos w=47.25u l=12u ng=63 as=9.09p ad=9.09p ps=72.24u pd=72.24u $ 63 units of 0.75/12, sized for matching
XRbias idac bias vss rppd w=0.5u l=19.5u $ 10 kohm, a 4 MHz pole with the 4 pF of sink gates
Cwire_bias bias vss 5f $ wire estimate

* Summing nodes
* Each side sums its bits on a filter node that is held by a cmim and reaches the TIA input
* through one resistor. Above 50 MHz the sinks and switches are shorted to ground, and the
* output noise is the resistor's own 4kT/R. The resistor drops 0.4 V at full scale.
XCsump sump vss cap_cmim w=14.56u l=14.56u $ 318 fF, 50 MHz pole
XRoutp sump inp vss rppd w=0.5u l=19.5u $ 10 kohm, noise floor against headroom at fast
XCsumn sumn vss cap_cmim w=14.56u l=14.56u $ 318 fF, 50 MHz pole
XRoutn sumn inn vss rppd w=0.5u l=19.5u $ 10 kohm, noise floor against headroom at fast

* Bits
* Steering widths follow the bit weight, so every sink sees the same drain voltage.
XMsink5 drain5 bias vss vss sg13_lv_nmos w=24u l=12u ng=32 as=4.785p ad=4.56p ps=38.26u pd=36.16u $ 32 units, long for matching
XMsteerp5 sump on5 drain5 vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u $ 32 x 0.15 um
XMsteern5 sumn off5 drain5 vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u $ 32 x 0.15 um
Xinvoff5 off5 code5 vddd vss sg13g2_inv_1
Xinvon5 on5 off5 vddd vss sg13g2_inv_1
Cwire_drain5 drain5 vss 0.5f $ wire estimate

XMsink4 drain4 bias vss vss sg13_lv_nmos w=12u l=12u ng=16 as=2.505p ad=2.28p ps=20.18u pd=18.08u $ 16 units, long for matching
XMsteerp4 sump on4 drain4 vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ 16 x 0.15 um
XMsteern4 sumn off4 drain4 vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ 16 x 0.15 um
Xinvoff4 off4 code4 vddd vss sg13g2_inv_1
Xinvon4 on4 off4 vddd vss sg13g2_inv_1
Cwire_drain4 drain4 vss 0.5f $ wire estimate

XMsink3 drain3 bias vss vss sg13_lv_nmos w=6u l=12u ng=8 as=1.365p ad=1.14p ps=11.14u pd=9.04u $ 8 units, long for matching
XMsteerp3 sump on3 drain3 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ 8 x 0.15 um
XMsteern3 sumn off3 drain3 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ 8 x 0.15 um
Xinvoff3 off3 code3 vddd vss sg13g2_inv_1
Xinvon3 on3 off3 vddd vss sg13g2_inv_1
Cwire_drain3 drain3 vss 0.5f $ wire estimate

XMsink2 drain2 bias vss vss sg13_lv_nmos w=3u l=12u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u $ 4 units, long for matching
XMsteerp2 sump on2 drain2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 4 x 0.15 um
XMsteern2 sumn off2 drain2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 4 x 0.15 um
Xinvoff2 off2 code2 vddd vss sg13g2_inv_1
Xinvon2 on2 off2 vddd vss sg13g2_inv_1
Cwire_drain2 drain2 vss 0.5f $ wire estimate

XMsink1 drain1 bias vss vss sg13_lv_nmos w=1.5u l=12u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u $ 2 units, long for matching
XMsteerp1 sump on1 drain1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 x 0.15 um
XMsteern1 sumn off1 drain1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 x 0.15 um
Xinvoff1 off1 code1 vddd vss sg13g2_inv_1
Xinvon1 on1 off1 vddd vss sg13g2_inv_1
Cwire_drain1 drain1 vss 0.5f $ wire estimate

XMsink0 drain0 bias vss vss sg13_lv_nmos w=0.75u l=12u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 1 unit, long for matching
XMsteerp0 sump on0 drain0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 x 0.15 um
XMsteern0 sumn off0 drain0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 x 0.15 um
Xinvoff0 off0 code0 vddd vss sg13g2_inv_1
Xinvon0 on0 off0 vddd vss sg13g2_inv_1
Cwire_drain0 drain0 vss 0.5f $ wire estimate

* Output wiring
Cwire_inp inp vss 2f $ wire estimate
Cwire_inn inn vss 2f $ wire estimate
.ends dac

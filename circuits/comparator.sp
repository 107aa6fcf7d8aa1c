* StrongARM comparator with input swap, level shifters and output latch
.subckt comparator vdda vddd vss inp inn clk swap cmp

* Clock level shifter
Xinvclk clkl clk vddd vss sg13g2_inv_1
XMlsclkn1 clkx clk vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ wins against the PMOS with only vddd 1.08 V of gate drive
XMlsclkn2 clky clkl vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as XMlsclkn1
XMlsclkp1 clkx clky vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the flip needs little pull-down
XMlsclkp2 clky clkx vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMlsclkp1

* Clock drivers, clkh follows clk
XMclkbn clkb clky vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ first stage, light load on clky
XMclkbp clkb clky vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ first stage
XMclkhn clkh clkb vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the tail and five reset gates
XMclkhp clkh clkb vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ drives the tail and five reset gates

* Swap level shifter, swapy follows swap
Xinvswap swapl swap vddd vss sg13g2_inv_1
XMlsswpn1 swapx swap vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as the clock shifter
XMlsswpn2 swapy swapl vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as the clock shifter
XMlsswpp1 swapx swapy vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the clock shifter
XMlsswpp2 swapy swapx vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the clock shifter

* Swap gates
XMstraightpn inp swapx gatep vss sg13_hv_nmos w=0.6u l=0.9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long for matching, conducts at low input level
XMstraightpp inp swapy gatep vdda sg13_hv_pmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ carries most of the current from 1.35 V up
XMstraightnn inn swapx gaten vss sg13_hv_nmos w=0.6u l=0.9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long for matching, conducts at low input level
XMstraightnp inn swapy gaten vdda sg13_hv_pmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ carries most of the current from 1.35 V up
XMcrosspn inp swapy gaten vss sg13_hv_nmos w=0.6u l=0.9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long for matching, conducts at low input level
XMcrosspp inp swapx gaten vdda sg13_hv_pmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ carries most of the current from 1.35 V up
XMcrossnn inn swapy gatep vss sg13_hv_nmos w=0.6u l=0.9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long for matching, conducts at low input level
XMcrossnp inn swapx gatep vdda sg13_hv_pmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ carries most of the current from 1.35 V up

* Gate hold capacitors
* The tail pulls both gates down by about 0.1 V when evaluation starts. Without these capacitors
* the gates recover through the swap gates, whose mismatch then adds offset that differs between
* the two swap states and so survives the calibration. The gates still settle well inside the
* 20 ns between a DAC update and the decision.
XCholdp gatep vss cap_cmim w=8.16u l=8.16u $ 100 fF
XCholdn gaten vss cap_cmim w=8.16u l=8.16u $ 100 fF

* StrongARM
XMtail tail clkh vss vss sg13_hv_nmos w=0.6u l=2u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ weak, keeps the input pair near weak inversion for gain
XMinp drainp gatep tail vss sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 8 um2 for an offset sigma near 3 mV
XMinn drainn gaten tail vss sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as XMinp
XMlatchnp outn outp drainp vss sg13_hv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 um2, its offset is divided by the input pair gain
XMlatchnn outp outn drainn vss sg13_hv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMlatchnp
XMlatchpp outn outp vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short, fast regeneration at slow
XMlatchpn outp outn vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMlatchpp
XMrstoutn outn clkh vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset in well under 20 ns
XMrstoutp outp clkh vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMrstoutn
XMrstdrp drainp clkh vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMrstoutn
XMrstdrn drainn clkh vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMrstoutn

* Output buffers
* Equal inverters load outp and outn. Driving the latch gates directly would load them by the
* latch state and give the comparator a memory of its last decision.
XMbufpn setr outp vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, light load on outp
XMbufpp setr outp vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, light load on outp
XMbufnn sets outn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMbufpn
XMbufnp sets outn vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMbufpp

* Output latch, hold is high after gatep was above gaten
XMnorholdna hold setr vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMnorholdnb hold holdb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMnorholdpa norholdmid setr vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for the series stack
XMnorholdpb hold holdb norholdmid vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for the series stack
XMnorholdbna holdb sets vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMnorholdbnb holdb hold vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMnorholdbpa norholdbmid sets vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for the series stack
XMnorholdbpb holdb hold norholdbmid vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for the series stack

* Down to vddd
* An hv inverter on vddd keeps vdda off every lv gate.
XMdownn cmp holdb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ full vdda of gate drive
XMdownp cmp holdb vddd vddd sg13_hv_pmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ only vddd of gate drive

* Wiring
Cwire_inp inp vss 2f $ wire estimate
Cwire_inn inn vss 2f $ wire estimate
Cwire_gatep gatep vss 1f $ wire estimate
Cwire_gaten gaten vss 1f $ wire estimate
Cwire_outp outp vss 1f $ wire estimate
Cwire_outn outn vss 1f $ wire estimate
Cwire_clkh clkh vss 2f $ wire estimate
.ends comparator

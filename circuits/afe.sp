* Nukline analog top
.include core.sp
.include bias.sp
.include dac.sp
.include comparator.sp
.include restore.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Loops open at the core's break ports, for the loop bench
.subckt afe_open vdda vddd vss in outp outn clk code5 code4 code3 code2 code1 code0 swap cmp_en cmp
+ restore_en rssi fbsig outsig fbdum outdum fbp fbn vint vsplit
Xcore vdda vss in ind outp outn fbsig outsig xsig fbdum outdum xdum fbp fbn vcas vbn core
Xbias vdda vss vbn vcas idac bias
Xdac vddd vss in ind bcode5 bcode4 bcode3 bcode2 bcode1 bcode0 idac dac
Xcomparator vdda vddd vss outp outn cmpclk bswap cmpraw comparator
Xrestore vdda vss in ind outp outn brestore_en rssi vbn vint vsplit restore

* Logic buffers
* Smallest kit buffers, because each drives one or two gates a few microns away.
Xbufcode5 bcode5 code5 vddd vss sg13g2_buf_1
Xbufcode4 bcode4 code4 vddd vss sg13g2_buf_1
Xbufcode3 bcode3 code3 vddd vss sg13g2_buf_1
Xbufcode2 bcode2 code2 vddd vss sg13g2_buf_1
Xbufcode1 bcode1 code1 vddd vss sg13g2_buf_1
Xbufcode0 bcode0 code0 vddd vss sg13g2_buf_1
Xbufswap bswap swap vddd vss sg13g2_buf_1
Xbufcmp cmp cmpraw vddd vss sg13g2_buf_1
Xbufrestore brestore_en restore_en vddd vss sg13g2_buf_1

* Comparator clock
* The comparator evaluates while its clock is high, so it fires on the falling edge of clk.
Xinvclk clkb clk vddd vss sg13g2_inv_1
Xgateclk cmpclk clkb cmp_en vddd vss sg13g2_and2_1
.ends afe_open

* Loops closed
.subckt afe vdda vddd vss in outp outn clk code5 code4 code3 code2 code1 code0 swap cmp_en cmp
+ restore_en rssi
Xtop vdda vddd vss in outp outn clk code5 code4 code3 code2 code1 code0 swap cmp_en cmp
+ restore_en rssi outsig outsig outdum outdum outp outn vint vint afe_open
.ends afe

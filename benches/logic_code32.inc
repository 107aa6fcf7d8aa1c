* Logic held still: code 32, swap 0, comparator clock stopped, restore loop cleared
Vhigh high 0 {vddd}
Rcode5 high code5 100
Rcode4 code4 0 100
Rcode3 code3 0 100
Rcode2 code2 0 100
Rcode1 code1 0 100
Rcode0 code0 0 100
Rswap swap 0 100
Rcmpen cmpen 0 100
Rclk clk 0 100
Rrestore restore_en 0 100

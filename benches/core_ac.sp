Nukline core_ac: transimpedance of the core alone
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/coil.sp
.include ../circuits/dac.sp
.include ../circuits/comparator.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil
Vdrive drive 0 dc 0 ac 1
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Core with its loops closed
Xcore vdda 0 in ind outp outn outsig outsig xsig outdum outdum xdum outp outn vcas vbn core

* Bias block and the offset DAC at code 32, which sink the inputs' DC current
Xbias vdda 0 vbn vcas idac bias
Xdac vddd 0 in ind code5 code4 code3 code2 code1 code0 idac dac
Rcode5 vddd code5 100
Rcode4 code4 0 100
Rcode3 code3 0 100
Rcode2 code2 0 100
Rcode1 code1 0 100
Rcode0 code0 0 100

* Comparator on the outputs, idle as after calibration
Xcomparator vdda vddd 0 outp outn clk swap cmp comparator
Rclk clk 0 100
Rswap swap 0 100

* Limiting amplifier load
Cloadp outp 0 50f
Cloadn outn 0 50f

.control
set num_threads=1
save outp outn
ac dec 20 10meg 1g
let ztdb = db((v(outp) - v(outn))/1u)
let ztmid = -1000
meas ac ztmid find ztdb at=100meg
if ztmid > 0
  echo "zt_dbohm = $&ztmid"
else
  echo "error: transimpedance at 100 MHz not measured"
end
.endc
.end

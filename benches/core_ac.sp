Nukline core_ac: transimpedance of the core alone
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/coil.sp
.include photodiode.sp

* Supply
Vdda vdda 0 {vdd}

* Photodiode and coil
Vdrive drive 0 dc 0 ac 1
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Core with its loops closed
Xcore vdda 0 in ind outp outn outsig outsig xsig outdum outdum xdum outp outn vcas vbn core

* Bias block, its DAC reference loaded as the DAC's input would load it
Xbias vdda 0 vbn vcas idac bias
Ridac idac 0 20k

* The DAC's current at code 32, about 20 uA from each input
Isinksig in 0 20u
Isinkdum ind 0 20u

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

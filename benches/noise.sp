Nukline noise: input-referred noise from 10 MHz to 10 GHz
.include ../circuits/afe.sp
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil
Vdrive drive 0 dc 0 ac 1
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Front end, code 32, comparator idle
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi afe
.include logic_code32.inc

* Limiting amplifier load
Cloadp outp 0 50f
Cloadn outn 0 50f

* Signal-strength load
Rrssi rssi 0 10k

.control
set num_threads=1

* Mid-band transimpedance
ac lin 1 100meg 100meg
let ztmid = mag(v(outp) - v(outn))/1u
set acplot = $curplot

* Output noise, integrated over the band
noise v(outp,outn) vdrive dec 50 10meg 10g 1
setplot noise2
let inrms = -1
let inrms = onoise_total/{$acplot}.ztmid*1e6
if inrms > 0
  echo "in_rms_ua = $&inrms"
else
  echo "error: input-referred noise not measured"
end

* Every noise contribution, which shows the thermal noise of the rsil resistors
print all
.endc
.end

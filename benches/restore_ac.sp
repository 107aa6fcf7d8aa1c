Nukline restore_ac: low-frequency corner, loop gain, transimpedance and noise with the restore loop running
.include ../circuits/afe.sp
.include ../circuits/coil.sp
.include photodiode.sp

* Average photocurrent, uA
.param iavg=30

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil
Vdrive drive 0 dc {iavg} ac 1
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Front end at code 32, comparator idle, restore loop running
* The restore loop is broken between the integrator and the split, where the split's gate draws no
* current, so a voltage injected in series there gives its loop gain.
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi
+ outsig outsig outdum outdum outp outn vint vsplit afe_open
Vinject vsplit vint dc 0 ac 0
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
Rrestore high restore_en 100

* Limiting amplifier and signal-strength loads
Cloadp outp 0 50f
Cloadn outn 0 50f
Rrssi rssi 0 10k

* The loop's operating point can need more than the default 100 Newton iterations once mismatch is drawn.
.option itl1=500
.control
set num_threads=1

* A failed operating point must fail the run rather than fall back to a transient one.
optran 1 1 1 0 0 0

* Operating point, which must converge
set failed = 0
set previous = $curplot
op
set good = 0
strcmp unchanged $curplot $previous
if $unchanged ne 0
  if length(v(outp)) > 0
    set good = 1
  end
end
if $good = 0
  set failed = 1
end
let settled = (v(outp) - v(outn)) * 1000
echo "note: output mean $&settled mV at the operating point"

* Transimpedance with the loop closed, from 1 kHz
ac dec 20 1k 30g
let zt = (v(outp) - v(outn))/1u
let ztdb = db(zt)
let ztmid = -1000
meas ac ztmid find ztdb at=100meg
let ztrel = ztdb - ztmid
let fhigh = -1
meas ac fhigh when ztrel=-3 fall=1 from=100meg
let flow = -1
meas ac flow when ztrel=-3 rise=1
let ztlow = ztdb[0] - ztmid
echo "note: transimpedance at 1 kHz is $&ztlow dB from its 100 MHz value"
wrdata restore_zt.txt zt
set ztmid = "$&ztmid"
set fhigh = "$&fhigh"
set flow = "$&flow"

* Loop gain of the restore loop, from 1 Hz so that the integrator's phase starts near zero
alter vdrive ac = 0
alter vinject ac = 1
ac dec 20 1 100meg
let loopgain = -v(vint)/v(vsplit)
wrdata restore_loop.txt loopgain

* Input noise with the loop running
alter vdrive ac = 1
alter vinject ac = 0
ac lin 1 100meg 100meg
let ztnoise = mag(v(outp) - v(outn))/1u
set acplot = $curplot
noise v(outp,outn) vdrive dec 50 10meg 10g 1
echo "note: noise plot $curplot"
let inrms = -1
let inrms = onoise_total/{$acplot}.ztnoise*1e6

* Figures, each only from a measure that succeeded
if $failed = 1
  echo "error: the operating point did not converge"
end
if $ztmid > 0
  echo "zt_dbohm = $ztmid"
else
  echo "error: transimpedance at 100 MHz not measured"
end
if $fhigh > 0
  let bw = $fhigh/1e9
  echo "bw_ghz = $&bw"
else
  echo "error: -3 dB point not found above 100 MHz"
end
if $flow > 0 and $flow < 100meg
  let corner = $flow/1e3
  echo "corner_khz = $&corner"
else
  echo "error: low-frequency -3 dB point not found"
end
if inrms > 0
  echo "in_rms_ua = $&inrms"
else
  echo "error: input-referred noise not measured"
end
.endc
.end

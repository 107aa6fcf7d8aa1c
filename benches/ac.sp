Nukline ac: transimpedance, bandwidth, flatness and input resistance
.include ../circuits/afe.sp
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil
* Rshort is altered to a short for the second run.
Vdrive drive 0 dc 0 ac 1
Xpd vdda anode drive photodiode
Xcoil anode in coil
Rshort anode in 1g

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
save outp outn in xcoil.loss

* Ladder in place
ac dec 50 10meg 30g
let zt = (v(outp) - v(outn))/1u
let ztdb = db(zt)
* The coil current is read across its 18.85 ohm loss, so no probe sits between the coil and the receiver.
let zin = v(in)*18.85/(v(xcoil.loss) - v(in))
let rezin = real(zin)
let ztmid = -1000
meas ac ztmid find ztdb at=100meg
let rinmid = -1000
meas ac rinmid find rezin at=100meg
let ztrel = ztdb - ztmid
let fcut = -1
meas ac fcut when ztrel=-3 fall=1

* Peaking and group delay
* The phase is unwrapped by cph before it is differentiated, because the ladder and the post-amplifier
* turn it through more than half a cycle below 30 GHz.
let ztpeak = -1000
meas ac ztpeak max ztdb from=100meg to=30g
let gdps = -deriv(cph(zt))/(2*pi)*1e12
let gdmax = -1e9
meas ac gdmax max gdps from=100meg to=7g
let gdmin = 1e9
meas ac gdmin min gdps from=100meg to=7g

* Figures, each only from a measure that succeeded
if ztmid > 0
  echo "zt_dbohm = $&ztmid"
else
  echo "error: transimpedance at 100 MHz not measured"
end
if fcut > 0
  let bw = fcut/1e9
  echo "bw_ghz = $&bw"
else
  echo "error: -3 dB point not found with the coil"
end
if rinmid > 0
  echo "rin_ohm = $&rinmid"
else
  echo "error: input resistance not measured"
end
if ztpeak > 0 and ztmid > 0
  let peaking = ztpeak - ztmid
  if peaking < 0
    let peaking = 0
  end
  echo "peaking_db = $&peaking"
else
  echo "error: peaking not measured"
end
if gdmax > -1e9 and gdmin < 1e9
  let gdvariation = gdmax - gdmin
  echo "gd_variation_ps = $&gdvariation"
else
  echo "error: group delay not measured"
end

* Coil shorted
alter rshort = 1m
ac dec 50 10meg 30g
let ztdbshort = db((v(outp) - v(outn))/1u)
let ztmidshort = -1000
meas ac ztmidshort find ztdbshort at=100meg
let ztrelshort = ztdbshort - ztmidshort
let fcutshort = -1
meas ac fcutshort when ztrelshort=-3 fall=1
if fcutshort > 0
  let bwshort = fcutshort/1e9
  echo "bw_shorted_ghz = $&bwshort"
else
  echo "error: -3 dB point not found with the coil shorted"
end
.endc
.end

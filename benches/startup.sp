* Bias start-up after a supply ramp
.include ../circuits/afe.sp
.include ../circuits/coil.sp
.include photodiode.sp

.param tramp=10u
.csparam tread={tramp+500n}

* Supplies ramped from zero
Vdda vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})

* Photodiode dark and input coil
Vdrive drive 0 0
Xphotodiode vdda anode drive photodiode
Xcoil anode in coil

* Receiver as the logic holds it in reset
* code5 follows the vddd ramp, so the DAC sits at code 32 throughout.
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmp_en cmp restore_en rssi afe
Cloadp outp 0 50f
Cloadn outn 0 50f
Rrssi rssi 0 10k
Rcode5 vddd code5 100
Rcode4 code4 0 100
Rcode3 code3 0 100
Rcode2 code2 0 100
Rcode1 code1 0 100
Rcode0 code0 0 100
Rswap swap 0 100
Rcmp_en cmp_en 0 100
Rclk clk 0 100
Rrestore restore_en 0 100
Ccmp cmp 0 5f

* ngspice's default tolerance is ample for a ratio judged to 5 %. At the 1e-4 of the other benches the
* 10 ns ramp took minutes, on steps of a few picoseconds while the bias was still off.
.option method=gear
.control
set num_threads=1
save v(xafe.xtop.xbias.reference)

* Working point
* The reference sits near VT ln 16 (56 to 89 mV over the corners) when the loop runs and near zero when it
* does not. A zero-state operating point would make any ratio meaningless, so the run stops there.
op
let vref_op = v(xafe.xtop.xbias.reference)
if vref_op lt 20m
  echo "startup: the operating point is the zero state, reference at $&vref_op V"
  quit 1
end

* Ramp from zero
let tstop = tread + 10n
let tstep = tstop/1000
set tstop = "$&tstop"
set tstep = "$&tstep"
tran $tstep $tstop uic
meas tran vref_end find v(xafe.xtop.xbias.reference) at=$&tread
let iref_ratio = vref_end/op1.vref_op
print iref_ratio
.endc
.end

Nukline dc: TIA operating point and headroom
.include ../circuits/afe.sp
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil, source dark
Vdrive drive 0 dc 0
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
op

* TIA, signal half
let in = v(in)
let x = v(xafe.xtop.xsig)
let out = v(xafe.outsig)
let vcas = v(xafe.xtop.vcas)
let vbn = v(xafe.xtop.vbn)
let collector = v(xafe.xtop.xcore.xsignal.col)
let emitter = v(xafe.xtop.xcore.xsignal.emit1)
let follower = v(xafe.xtop.xcore.xsignal.emitf)
let vbe_q1 = in - emitter
let vbe_q2 = vcas - collector
let vbe_q3 = x - follower
let vce_q1 = collector - emitter
let vce_q2 = x - collector
let vcb_q2 = x - vcas
let vce_q3 = v(xafe.xtop.xcore.xsignal.colf) - follower
let vce_sink = out - v(xafe.xtop.xcore.xsignal.sink1)
let vls = follower - out
echo "vbe_q1_v = $&vbe_q1"
echo "vbe_q2_v = $&vbe_q2"
echo "vbe_q3_v = $&vbe_q3"
echo "in_v = $&in"
echo "x_v = $&x"
echo "out_v = $&out"
echo "level_shift_v = $&vls"
echo "vcas_v = $&vcas"
echo "vbn_v = $&vbn"
echo "vce_q1_v = $&vce_q1"
echo "vce_q2_v = $&vce_q2"
echo "vcb_q2_v = $&vcb_q2"
echo "vce_q3_v = $&vce_q3"
echo "vce_sink_v = $&vce_sink"

* Post-amplifier, positive side
let outcm = (v(outp) + v(outn))/2
let pin = v(xafe.xtop.xcore.xpost.ina)
let pemit = v(xafe.xtop.xcore.xpost.emitp)
let ptail = v(xafe.xtop.xcore.xpost.tailin)
let pgain = v(xafe.xtop.xcore.xpost.colp)
let pgtail = v(xafe.xtop.xcore.xpost.tail)
let vce_input = pin - pemit
let vcb_input = pin - v(xafe.xtop.xdum)
let vce_input_sink = ptail - v(xafe.xtop.xcore.xpost.sinkin1)
let vce_gain = pgain - pgtail
let vce_tail = pgtail - v(xafe.xtop.xcore.xpost.tailr1)
let vce_follower = v(vdda) - v(outp)
let vce_out_sink = v(outp) - v(xafe.xtop.xcore.xpost.outr1)
echo "out_cm_v = $&outcm"
echo "vce_post_input_v = $&vce_input"
echo "vcb_post_input_v = $&vcb_input"
echo "vce_post_input_sink_v = $&vce_input_sink"
echo "vce_post_gain_v = $&vce_gain"
echo "vce_post_tail_v = $&vce_tail"
echo "vce_post_follower_v = $&vce_follower"
echo "vce_post_out_sink_v = $&vce_out_sink"

* Supply current from a short transient
tran 5p 2n
let iavg = -1
meas tran iavg avg i(vdda) from=1n to=2n
if iavg < 0
  let idda = -iavg*1e3
  echo "idda_ma = $&idda"
else
  echo "error: supply current not measured"
end
.endc
.end

* Nukline calibration bench: the top bench's receiver and logic up to the end of calibration
.include ../circuits/afe.sp
.include ../circuits/coil.sp
.include photodiode.sp
.include cal_logic.inc

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode dark and input coil
Vdrive drive 0 dc 0
Xphotodiode vdda anode drive photodiode
Xcoil anode in coil

* Bench current into the input, zero unless a row sets it
.param ibench=0
Ibench 0 in dc {ibench}

* Receiver, loaded by the next stage's 50 fF a side and rssi by 10 kohm
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmp_en cmp restore_en rssi afe
Cloadp outp 0 50f
Cloadn outn 0 50f
Rrssi rssi 0 10k

* Bench clock and reset
* Reset is released at 100 ns rather than at 500 ns as in the top bench, because the receiver settles
* from its operating point within 50 ns (0.01 mV). The release keeps the top bench's 30 ns to the next
* clock edge.
Vclock clocksource 0 PULSE(0 {vddd} 10n 100p 100p 19.9n 40n)
Rclock clocksource clk 50
Vreset resetsource 0 PWL(0 0 100n 0 100.1n {vddd})
Rreset resetsource rst_n 50

* Calibration logic
Xlogic vddd clk rst_n cmp code5 code4 code3 code2 code1 code0 swap cmp_en done clip restore_en cal_logic_cosim

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(vddd) v(done) v(clip) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* The run stops after the window that the trimmed offset averages.
tran 5p 891n 0 500p

* Offsets, before reset release (code 32) and after calibration
let vdiff = v(outp) - v(outn)
meas tran untrimmed avg vdiff from=50n to=95n
meas tran logic_supply find v(vddd) at=50n
let half = logic_supply / 2
meas tran done_at when v(done)=$&half rise=1
let trim_from = done_at + 40n
meas tran trimmed avg vdiff from=$&trim_from to=890n
let code_sum = v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)
meas tran code_volts find code_sum at=890n
meas tran clip_volts find v(clip) at=890n

* Both offsets are judged as magnitudes, and the untrimmed one is also printed with its sign.
let offset_untrimmed_signed_mv = untrimmed * 1000
let offset_untrimmed_mv = abs(untrimmed) * 1000
let cal_time_ns = (done_at - 100n) * 1e9
let offset_trimmed_mv = abs(trimmed) * 1000
let final_code = code_volts / logic_supply
print offset_untrimmed_mv offset_untrimmed_signed_mv offset_trimmed_mv cal_time_ns final_code

* Clip output as a logic level
let clip_level = 0
if clip_volts > half
  let clip_level = 1
end
echo "clip = $&clip_level"
.endc
.end

Nukline loop: return ratios of the TIA halves and the post-amplifier
.include ../circuits/afe.sp
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil, source dark
Vdrive drive 0 dc 0
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Front end with its loops open, code 32, comparator idle
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi
+ fbsig outsig fbdum outdum fbp fbn vint vint afe_open
.include logic_code32.inc

* Limiting amplifier load
Cloadp outp 0 50f
Cloadn outn 0 50f

* Signal-strength load
Rrssi rssi 0 10k

* Probes, one voltage and one current injection at each break
Vprobesig fbsig outsig dc 0 ac 0
Iprobesig 0 outsig dc 0 ac 0
Vprobedum fbdum outdum dc 0 ac 0
Iprobedum 0 outdum dc 0 ac 0
Vprobep fbp outp dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Vproben fbn outn dc 0 ac 0
Iproben 0 outn dc 0 ac 0

.control
set num_threads=1
save outsig fbsig outdum fbdum outp outn fbp fbn
+ vprobesig#branch vprobedum#branch vprobep#branch vproben#branch

* Tv = -v(out)/v(fb) with the voltage injected, Ti = i(out side)/i(fb side) with the current injected,
* and T = (Tv Ti - 1)/(Tv + Ti + 2), so that the closed loop is 1/(1 + T).

* TIA, signal half
alter @vprobesig[acmag] = 1
ac dec 50 1meg 100g
let tv = -v(outsig)/v(fbsig)
set vplot = $curplot
alter @vprobesig[acmag] = 0
alter @iprobesig[acmag] = 1
ac dec 50 1meg 100g
let ti = -(1 + i(vprobesig))/i(vprobesig)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_tia_sig.txt t
alter @iprobesig[acmag] = 0

* TIA, dummy half
alter @vprobedum[acmag] = 1
ac dec 50 1meg 100g
let tv = -v(outdum)/v(fbdum)
set vplot = $curplot
alter @vprobedum[acmag] = 0
alter @iprobedum[acmag] = 1
ac dec 50 1meg 100g
let ti = -(1 + i(vprobedum))/i(vprobedum)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_tia_dum.txt t
alter @iprobedum[acmag] = 0

* Post-amplifier, differential: the two sides are driven in anti-phase
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 50 1meg 100g
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
set vplot = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 50 1meg 100g
let ifb = -(i(vprobep) - i(vproben))
let ti = (2 - ifb)/ifb
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_postamp_dm.txt t

* Post-amplifier, common mode: both sides in phase
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
ac dec 50 1meg 100g
let tv = -(v(outp) + v(outn))/(v(fbp) + v(fbn))
set vplot = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 0
ac dec 50 1meg 100g
let ifb = -(i(vprobep) + i(vproben))
let ti = (2 - ifb)/ifb
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
wrdata loop_postamp_cm.txt t
.endc
.end

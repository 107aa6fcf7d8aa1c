Nukline acquire: restore loop acquisition in a transient, from a cleared loop or a wound integrator
.include ../circuits/afe.sp
.include ../circuits/coil.sp
.include photodiode.sp

* Case
* light is the photocurrent in uA. wind 0 starts dark with the loop cleared and steps the light and
* restore_en at tloop. wind -1 and 1 start lit and enabled with the integrator at its lower or upper rail.
.param light=30 wind=0

* Run
* Once the light has stepped, nothing in the loop moves faster than about 1 MHz, and gear steps over the
* chain's picosecond poles. A 100 ns step gave the settle times of a 5 ns one to 0.01 us. At 250 ns the
* lower-rail case at slow moved by 2 us, because its overshoot peaks at 5.3 mV, just under the bound.
* The output must stay within 6 mV for thold before the end of the run.
.param tloop=5n tmax=100n thold=20u
.param tstop={wind > 0 ? 3m : 2m}
.csparam wind={wind}
.csparam tloop={tloop}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam thold={thold}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil
* The search's operating points take the dc values of Vdrive and Vrestore, the transient their PWL.
.param lit={wind == 0 ? 0 : light}
.param enabled={wind == 0 ? 0 : vddd}
Vdrive drive 0 dc 0 pwl(0 {lit} {tloop} {lit} {tloop+100p} {light})
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Front end, comparator idle
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi afe
Rswap swap 0 100
Rcmpen cmpen 0 100
Rclk clk 0 100
Vrestore restoresource 0 dc 0 pwl(0 {enabled} {tloop} {enabled} {tloop+100p} {vddd})
Rrestore restoresource restore_en 100

* Limiting amplifier and signal-strength loads
Cloadp outp 0 50f
Cloadn outn 0 50f
Rrssi rssi 0 10k

* DAC code through the kit's buffers
Vcode5 level5 0 0
Vcode4 level4 0 0
Vcode3 level3 0 0
Vcode2 level2 0 0
Vcode1 level1 0 0
Vcode0 level0 0 0
Rcode5 level5 code5 100
Rcode4 code4 level4 100
Rcode3 code3 level3 100
Rcode2 code2 level2 100
Rcode1 code1 level1 100
Rcode0 code0 level0 100

* Wound integrator, held only through the transient's operating point
* The upper rail is found by the control section and set with alterparam.
.param rail=0
.if (wind != 0)
.ic v(xafe.vint)={rail}
.endif

* The loop's operating point can need more than the default 100 Newton iterations once mismatch is drawn.
.option method=gear reltol=1e-4 itl1=500
.control
set num_threads=1
save outp outn vddd xafe.vint xafe.xtop.xrestore.gmtail

* A failed operating point must stop the run rather than fall back to a transient one.
optran 1 1 1 0 0 0

* A failed analysis still makes a new plot, one without vectors, and ngspice takes a condition on a missing
* vector as false. Each check therefore marks a run good only when the outputs are there.
set failed = 0
set previous = $curplot

* Upper rail
* A negative output gives Mgmp the whole tail and pulls vint up to the tail's level. The lower rail holds
* the output there, so the operating point of a short transient held at the lower rail gives the upper
* rail. The reset drops every alter, so this comes before the search.
set rail = 0
if wind > 0
  tran 1n 10n
  set good = 0
  strcmp unchanged $curplot $previous
  if $unchanged ne 0
    if length(v(xafe.xtop.xrestore.gmtail)) > 0
      set good = 1
    end
  end
  set previous = $curplot
  if $good = 1
    let upper = v(xafe.xtop.xrestore.gmtail)[0]
    set rail = "$&upper"
    alterparam rail = $rail
    reset
    optran 1 1 1 0 0 0
  else
    set failed = 1
  end
end

* Dark calibration as benches/restore.sp runs it, loop cleared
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
set previous = $curplot
let high = v(vddd)
set high = "$&high"
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $high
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
  set previous = $curplot
  let output = v(outp) - v(outn)
  if output < 0
    alter vcode$bit dc = 0
  end
end
let code = 0
foreach bit 5 4 3 2 1 0
  let level = @vcode$bit[dc]
  let code = code * 2
  if level > 0
    let code = code + 1
  end
end
set code = "$&code"

* Acquisition, which must run to its end
if $failed = 0
  tran 1n $&tstop 0 $&tmax
  set good = 0
  strcmp unchanged $curplot $previous
  if $unchanged ne 0
    if length(time) > 2
      if time[length(time) - 1] > tstop * 0.999
        set good = 1
      end
    end
  end
  if $good = 0
    set failed = 1
  end
end

* The start of a wound case must sit at its rail, as a check of the hold.
if $failed = 0
  if wind ne 0
    set good = 0
    if abs(v(xafe.vint)[0] - $rail) < 10m
      set good = 1
    end
    if $good = 0
      set failed = 1
    end
  end
end

* Settling, timed from the start of the loop
if $failed = 0
  let start = tloop
  if wind ne 0
    let start = 0
  end
  let error = abs(v(outp) - v(outn))
  let crossing = -1
  meas tran crossing when error=6m cross=last
  let final = error[length(error) - 1]
  let vintstart = v(xafe.vint)[0]
  let vintend = v(xafe.vint)[length(time) - 1]
  let mean = (v(outp)[length(time) - 1] - v(outn)[length(time) - 1]) * 1000
  echo "note: dark code $code, vint from $&vintstart V to $&vintend V, output $&mean mV at the end"
  if final < 6m
    if crossing < tstop - thold
      let settle = (crossing - start) * 1e6
      if crossing < 0
        let settle = 0
      end
      echo "settle_us = $&settle"
    else
      echo "error: not settled, the output entered 6 mV less than $&thold s before the end of the run"
    end
  else
    echo "error: not settled, the output is more than 6 mV from zero at the end of the run"
  end
else
  echo "error: an operating point or the transient did not converge, or the wound start is off its rail"
end
.endc
.end

Nukline rssi: signal-strength current over the average photocurrent, 50 uA to 1 mA
.include ../circuits/afe.sp
.include ../circuits/coil.sp
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil, with the average photocurrent as a DC drive in uA
Vdrive drive 0 dc 0
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Front end, comparator idle, restore loop cleared to start with
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi afe
Rswap swap 0 100
Rcmpen cmpen 0 100
Rclk clk 0 100
Vrestore restoresource 0 dc 0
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

* The loop's operating point can need more than the default 100 Newton iterations once mismatch is drawn.
.option method=gear reltol=1e-4 itl1=500
.control
set num_threads=1

* A failed operating point must fail the run rather than fall back to a transient one.
optran 1 1 1 0 0 0
save outp outn vddd rssi

* A failed analysis still makes a new plot, one without vectors, and ngspice takes a condition on a
* missing vector as false, so each check marks a point good only when its outputs are there.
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
set previous = $curplot
let high = v(vddd)
set high = "$&high"

* Dark calibration as the logic runs it, loop cleared: a successive-approximation search on the sign of
* the output, one operating point a bit, without the comparator's offset, which the logic cancels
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

* Loop running, average photocurrent from 50 uA to 1 mA in steps of 50 uA, into 10 kohm
* A DC sweep starts each point from the one before, which is much cheaper than an operating point each.
alter vrestore dc = $high
dc vdrive 50 1000 50
set good = 0
strcmp unchanged $curplot $previous
if $unchanged ne 0
  if length(v(rssi)) = 20
    set good = 1
  end
end
if $good = 0
  set failed = 1
end

* Figure only from a sweep that reached every point
if $failed = 0
  let photocurrent = (vector(20) + 1) * 50u
  let source = v(rssi) / 10k
  let ratio = source / photocurrent
  let error = abs(ratio / 0.1 - 1) * 100
  let worst = vecmax(error)
  echo "rssi_error_pct = $&worst"
  echo "* average photocurrent (A), rssi current (A)" > rssi_sweep.txt
  let point = 0
  while point < 20
    let current = photocurrent[point]
    let sourced = source[point]
    echo "$&current $&sourced" >> rssi_sweep.txt
    let point = point + 1
  end
  let at50 = ratio[0]
  let at100 = ratio[1]
  let at200 = ratio[3]
  let at500 = ratio[9]
  let at1000 = ratio[19]
  echo "note: rssi over the photocurrent at 50, 100, 200, 500 and 1000 uA: $&at50 $&at100 $&at200 $&at500 $&at1000"
else
  echo "error: an operating point or the sweep did not converge"
end
.endc
.end

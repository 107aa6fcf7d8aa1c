Nukline restore: output mean with the restore loop settled, from the operating point
.include ../circuits/afe.sp
.include ../circuits/coil.sp
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil, with the average photocurrent as a DC drive in uA
Vdrive drive 0 dc 0

* Photocurrent through calibration in uA, 0 for a dark calibration
.param light=0
.csparam light={light}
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
save outp outn vddd rssi in xafe.xtop.xrestore.sinka xafe.xtop.xrestore.copy xafe.xtop.xrestore.copyemit xafe.xtop.xrestore.mirror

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

* Calibration as the logic runs it, loop cleared: a successive-approximation search on the sign of the
* output, one operating point a bit. The comparator's own offset, which the logic cancels by
* swapping, is left out. A dark calibration is followed by the loop at 30 uA and 1 mA, a lit one by
* the loop at 10 uA and dark.
set light = "$&light"
alter vdrive dc = $light
alter vrestore dc = 0
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = 0
end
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

* Loop running at each average photocurrent, in uA
alter vrestore dc = $high
if $light = 0
  set currents = ( 30 1000 )
else
  set currents = ( 10 0 )
end
foreach current $currents
  alter vdrive dc = $current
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
  let mean = (v(outp) - v(outn)) * 1000
  set mean$current = "$&mean"
  let ratio = v(rssi) / 10k / ($current * 1u + 1e-12)
  set rssi$current = "$&ratio"
  if $current = 1000
    let vcesink = v(in) - v(xafe.xtop.xrestore.sinka)
    let vcecopy = v(xafe.xtop.xrestore.copy) - v(xafe.xtop.xrestore.copyemit)
    let vcecascode = v(xafe.xtop.xrestore.mirror) - v(xafe.xtop.xrestore.copy)
    echo "note: VCE at 1 mA of sink A $&vcesink V, of the copy $&vcecopy V, of its cascode $&vcecascode V"
  end
end

* Figures, each only from operating points that converged
if $failed = 0
  if $light = 0
    let mean_30u = abs($mean30)
    let mean_1m = abs($mean1000)
    echo "mean_30u_mv = $&mean_30u"
    echo "mean_1m_mv = $&mean_1m"
    echo "note: dark code $code"
    echo "note: signed means (mV) $mean30 at 30 uA, $mean1000 at 1 mA"
    echo "note: rssi over the photocurrent $rssi30 at 30 uA, $rssi1000 at 1 mA"
  else
    let mean_lit_10u = abs($mean10)
    let mean_lit_dark = abs($mean0)
    echo "mean_lit_10u_mv = $&mean_lit_10u"
    echo "mean_lit_dark_mv = $&mean_lit_dark"
    echo "note: code with $light uA through calibration $code"
    echo "note: signed means (mV) $mean10 at 10 uA and $mean0 dark"
  end
else
  echo "error: an operating point did not converge"
end
.endc
.end

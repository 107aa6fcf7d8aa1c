Nukline restore PRBS: PRBS7 at 10 Gb/s from the restore loop's settled point, threshold at zero
.include ../circuits/afe.sp
.include ../circuits/coil.sp
.include photodiode.sp
.include prbs7_balanced.inc

* Peak to peak photocurrent; a 0-to-peak optical signal has half of it as its average
.param ipp=60u
.param iavg={ipp/2}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode and coil
* The drive in uA is the average current plus the balanced pattern scaled to ipp. The pattern is zero
* at DC, so every operating point sees the average alone.
Vdrive drive patterndrive dc {iavg*1e6}
Epattern patterndrive 0 pattern 0 {ipp*1e6}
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save outp outn vddd

* Each operating point must make a new plot with the outputs in it; a failed one is counted.
set failed = 0
set previous = $curplot
op
strcmp unchanged $curplot $previous
if $unchanged = 0
  set failed = 1
end
set previous = $curplot
let high = v(vddd)
set high = "$&high"
let average = @vdrive[dc]
set average = "$&average"

* Dark calibration as in the restore bench: a successive-approximation search on the sign of the
* output, loop cleared, one operating point a bit
alter vdrive dc = 0
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $high
  op
  strcmp unchanged $curplot $previous
  if $unchanged = 0
    set failed = 1
  end
  if length(v(outp)) < 1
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

* Loop running at the average current
alter vrestore dc = $high
alter vdrive dc = $average
op
strcmp unchanged $curplot $previous
if $unchanged = 0
  set failed = 1
end
if length(v(outp)) < 1
  set failed = 1
end
set previous = $curplot
let settled = v(outp) - v(outn)
set settled = "$&settled"

* PRBS7 from 0.5 ns, 127 bits and 1 ns of tail at the average
* The transient finds its own starting point in the same circuit, so its first point must be the
* settled operating point. A transient that stops early leaves a short plot, which is counted too.
if $failed = 0
  tran 5p 14.3n
  strcmp unchanged $curplot $previous
  if $unchanged = 0
    set failed = 2
  else
    let last = time[length(time) - 1]
    if last < 14.29n
      set failed = 2
    end
    let start_error = abs(v(outp)[0] - v(outn)[0] - $settled)
    if start_error > 10u
      set failed = 3
    end
  end
end

* Output mean over the pattern: the level before it plus the area of the response above that level,
* over the pattern's length, as the eye measure takes it. On the 5 ps grid of linearize, 0.3, 0.5 and
* 14.2 ns are points 60, 100 and 2840.
if $failed = 0
  let vdiff = v(outp) - v(outn)
  wrdata restore_prbs_wave.txt vdiff
  linearize vdiff
  let before = mean(vdiff[60,100])
  let during = mean(vdiff[100,2840])
  let mean_mv = (before + (during - before) * 13.7 / 12.7) * 1000
  let settled_mv = $settled * 1000
  echo "mean_mv = $&mean_mv"
  echo "note: dark code $code, output $&settled_mv mV at the operating point with $average uA"
else
  if $failed = 1
    echo "error: an operating point did not converge"
  end
  if $failed = 2
    echo "error: the PRBS transient did not reach its end"
  end
  if $failed = 3
    echo "error: the transient did not start from the settled operating point"
  end
end
.endc
.end

Nukline trim: output offset at mid-scale and the reach of the offset DAC
.include ../circuits/afe.sp
.include photodiode.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Photodiode dark and coil
Vdrive drive 0 dc 0
Xpd vdda anode drive photodiode
Xcoil anode in coil

* Front end, comparator idle
Xafe vdda vddd 0 in outp outn clk code5 code4 code3 code2 code1 code0 swap cmpen cmp restore_en rssi afe
Rswap swap 0 100
Rcmpen cmpen 0 100
Rclk clk 0 100
Rrestore restore_en 0 100

* Limiting amplifier load
Cloadp outp 0 50f
Cloadn outn 0 50f

* Signal-strength load
Rrssi rssi 0 10k

* DAC code, 32 to start with
Vcode5 level5 0 {vddd}
Vcode4 level4 0 0
Vcode3 level3 0 0
Vcode2 level2 0 0
Vcode1 level1 0 0
Vcode0 level0 0 0
Rcode5 level5 code5 100
Rcode4 level4 code4 100
Rcode3 level3 code3 100
Rcode2 level2 code2 100
Rcode1 level1 code1 100
Rcode0 level0 code0 100

* Some operating points with mismatch drawn converge only with more than the default 100 Newton
* iterations and a 1 Tohm shunt at every node (1 pA at 1 V), now that the transient fallback is off.
.option itl1=500 rshunt=1e12
.control
set num_threads=1

* A failed operating point must fail the run rather than fall back to a transient one.
optran 1 1 1 0 0 0
save outp outn vddd

* The sample's mismatch stays the same across alter, so the three operating points see one circuit.
* A failed analysis still makes a new plot, one without vectors, and ngspice takes a condition on a
* missing vector as false, so each check marks a point good only when its outputs are there.
set failed = 0
set previous = $curplot

* Code 32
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
let middle = v(outp) - v(outn)
set middle = "$&middle"

* Code 0
alter vcode5 dc = 0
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
let bottom = v(outp) - v(outn)
set bottom = "$&bottom"

* Code 63
alter vcode5 dc = $high
alter vcode4 dc = $high
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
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
let top = v(outp) - v(outn)
set top = "$&top"

* Figures, each only from operating points that converged
if $failed = 0
  let offset_mv = $middle * 1000
  let code0_mv = $bottom * 1000
  let code63_mv = $top * 1000
  let reach_mv = code0_mv
  if -code63_mv < reach_mv
    let reach_mv = -code63_mv
  end
  echo "offset_mv = $&offset_mv"
  echo "reach_mv = $&reach_mv"
  echo "code0_mv = $&code0_mv"
  echo "code63_mv = $&code63_mv"
else
  echo "error: an operating point did not converge"
end
.endc
.end

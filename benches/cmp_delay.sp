comparator decision delay at 0.1 mV beyond its trip point

XDUT inp inn clk oneway q vddp vdd vss comparator

* SUPPLIES
VSS vss 0 0
VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDP vdd vddp 0
VCM vcms 0 {vcm}
RCM vcms vcm 100

* INPUTS
* The comparator's own trip point is found first, since the drawn one has a systematic offset of a
* few tenths of a millivolt. Then a warm-up decision at trip - 0.1 mV, and trip + 0.1, - 0.1 and
* + 0.1 mV, each step 300 ns before its clock.
.param vin=0.1m trip=0 period=1.0417u high=469n start=300n
.param t1={start+period-300n} t2={t1+period} t3={t2+period}
VIP inps 0 PWL(0 {vcm+(trip-vin)/2} {t1} {vcm+(trip-vin)/2} {t1+2n} {vcm+(trip+vin)/2}
+ {t2} {vcm+(trip+vin)/2} {t2+2n} {vcm+(trip-vin)/2} {t3} {vcm+(trip-vin)/2} {t3+2n} {vcm+(trip+vin)/2})
VIN inns 0 PWL(0 {vcm-(trip-vin)/2} {t1} {vcm-(trip-vin)/2} {t1+2n} {vcm-(trip+vin)/2}
+ {t2} {vcm-(trip+vin)/2} {t2+2n} {vcm-(trip-vin)/2} {t3} {vcm-(trip-vin)/2} {t3+2n} {vcm-(trip+vin)/2})
RIP inps inp 100
RIN inns inn 100
XCAP inp vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCAN inn vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* CLOCK
* 45% duty, so the comparator has its shortest high phase.
VCK cks 0 PULSE(0 {vdd} {start} 2n 2n {high} {period})
RCK cks clk 50
VOW oneway 0 0

* LOADS
* q runs about 40 um to the controller (4 fF) into a flip-flop input (2 fF).
CLQ q vss 6f

.option method=gear
.save v(vdd) v(clk) v(q)

.control
* TRIP POINT
* A binary search to 10 uV on the second decision, with the same input on every cycle.
set low = -5m
set high = 5m
set errors = 0
alterparam vin = 0
alterparam trip = $low
reset
tran 0.1n 1.85u
meas tran qlevel find v(q) at=1.2997u
let bit = qlevel gt (v(vdd)[0] / 2)
set low_bit = "$&bit"
alterparam trip = $high
reset
tran 0.1n 1.85u
meas tran qlevel find v(q) at=1.2997u
let bit = qlevel gt (v(vdd)[0] / 2)
set high_bit = "$&bit"
if ($low_bit <> 0) | ($high_bit <> 1)
  echo "error: trip point outside -5 to 5 mV"
  set errors = 1
end
let width = $high - $low
while (width > 10u) & ($errors = 0)
  let middle = ($low + $high) / 2
  set trip = "$&middle"
  alterparam trip = $trip
  reset
  tran 0.1n 1.85u
  meas tran qlevel find v(q) at=1.2997u
  if qlevel gt (v(vdd)[0] / 2)
    set high = $trip
  else
    set low = $trip
  end
  let width = $high - $low
end
let trip_point = ($low + $high) / 2
set trip = "$&trip_point"
alterparam trip = $trip
alterparam vin = 0.1m
reset

* DELAY
tran 0.05n 3.9u
let half = v(vdd)[0] / 2
let period = 1.0417u
let start = 300n
let high = 469n
let worst = 0
let errors = $errors
let k = 1
while k < 4
  let t0 = start + k * period - 10n

  * A failed measure keeps its old value, so both start before the window. The input changes sign
  * in every cycle, so q toggles, and its crossing times the decision with the output latch.
  let clock_edge = -1
  let ready_edge = -1
  meas tran clock_edge when v(clk)=$&half rise=1 from=$&t0
  meas tran ready_edge when v(q)=$&half cross=1 from=$&t0
  if (clock_edge < t0) | (ready_edge < clock_edge)
    echo "error: no clock edge or no decision in cycle $&k"
    let errors = errors + 1
  end
  let delay = ready_edge - clock_edge
  if delay > worst
    let worst = delay
  end

  * q must follow the input's sign, 1 for +0.1 mV
  let tq = clock_edge + high - 10n
  meas tran qlevel find v(q) at=$&tq
  let bit = qlevel gt half
  let expected = k - 2 * floor(k / 2)
  if bit <> expected
    echo "error: decision $&k is $&bit"
    let errors = errors + 1
  end
  let k = k + 1
end
let delay_ns = worst * 1e9
let margin_ns = (high - worst) * 1e9
let trip_mv = $trip * 1e3
if errors = 0
  echo "trip_mv = $&trip_mv"
  echo "delay_ns = $&delay_ns"
  echo "delay_margin_ns = $&margin_ns"
end
.endc
.end

comparator offset, binary search on the differential input

XDUT inp inn clk oneway q vddp vdd vss comparator

* SUPPLIES
VSS vss 0 0
VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDP vdd vddp 0
VCM vcms 0 {vcm}
RCM vcms vcm 100

* INPUTS
.param vin=0 period=1.0417u high=469n start=300n
VIP inps 0 {vcm+vin/2}
VIN inns 0 {vcm-vin/2}
RIP inps inp 100
RIN inns inn 100
XCAP inp vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCAN inn vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* CLOCK
VCK cks 0 PULSE(0 {vdd} {start} 2n 2n {high} {period})
RCK cks clk 50
VOW oneway 0 0

* LOADS
* q runs about 40 um to the controller (4 fF) into a flip-flop input (2 fF).
CLQ q vss 6f

.option method=gear
.save v(vdd) v(q)

.control
* The second decision of each trial is read, after a warm-up that sets the preamp's history.
* Search state is kept in variables, since every transient opens a plot of its own.
set low = -30m
set high = 30m
set step = 0.1m
set sample = 1.2997u
set failures = 0

* ENDS OF THE RANGE
alterparam vin = $low
reset
tran 0.25n 1.85u
meas tran qlevel find v(q) at=$sample
let bit = qlevel gt (v(vdd)[0] / 2)
set low_bit = "$&bit"
alterparam vin = $high
reset
tran 0.25n 1.85u
meas tran qlevel find v(q) at=$sample
let bit = qlevel gt (v(vdd)[0] / 2)
set high_bit = "$&bit"
if ($low_bit <> 0) | ($high_bit <> 1)
  echo "error: decisions $low_bit and $high_bit at the ends of the range, so the offset is out of range"
  set failures = 1
end

* SEARCH
* The trip point is the input at which decisions change from 0 to 1.
let width = $high - $low
while (width > $step) & ($failures = 0)
  let middle = ($low + $high) / 2
  set vin = "$&middle"
  alterparam vin = $vin
  reset
  tran 0.25n 1.85u
  meas tran qlevel find v(q) at=$sample
  if qlevel gt (v(vdd)[0] / 2)
    set high = $vin
  else
    set low = $vin
  end
  let width = $high - $low
end
let offset_mv = 1e3 * ($low + $high) / 2
if $failures = 0
  echo "offset_mv = $&offset_mv"
end
.endc
.end

comparator preamp nodes through both phases

XDUT inp inn clk oneway q vddp vdd vss comparator

* SUPPLIES
VSS vss 0 0
VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDP vdd vddp 0
VCM vcms 0 {vcm}
RCM vcms vcm 100

* INPUTS
* +1 mV, so the split of the preamp nodes stays visible at the hand-over.
.param vin=1m period=1.0417u high=469n start=300n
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
.save v(vdd) v(clk) v(xdut.xp) v(xdut.xn) v(xdut.phase) v(xdut.lp) v(xdut.ln)

.control
tran 0.05n 1.5u
wrdata preamp.txt v(clk) v(xdut.xp) v(xdut.xn) v(xdut.phase) v(xdut.lp) v(xdut.ln)
let half = v(vdd)[0] / 2

* A failed measure keeps its old value, so each starts at -1.
let clock_edge = -1
let handover = -1
let ready = -1
meas tran clock_edge when v(clk)=$&half rise=2
meas tran handover when v(xdut.phase)=$&half rise=2
let latch_top = (v(xdut.lp) + v(xdut.ln)) / 2 + abs(v(xdut.lp) - v(xdut.ln)) / 2
meas tran ready when latch_top=$&half rise=2
if (clock_edge > 0) & (handover > clock_edge) & (ready > handover)
  let pmos_phase_ns = (handover - clock_edge) * 1e9
  let decision_ns = (ready - clock_edge) * 1e9
  echo "pmos_phase_ns = $&pmos_phase_ns"
  echo "decision_ns = $&decision_ns"
else
  echo "error: the second decision has no clock edge, hand-over or latch edge in order"
end
.endc
.end

comparator input-referred noise, estimated per preamp phase

XDUT inp inn clk oneway q vddp vdd vss comparator

* SUPPLIES
VSS vss 0 0
VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDP vdd vddp 0
VCM vcms 0 {vcm}
RCM vcms vcm 100 noisy=0

* INPUTS
* The bench resistors are noiseless, so the spectrum is the comparator alone.
.param vin=0.2m period=1.0417u high=469n start=300n
VIP inps 0 {vcm+vin/2} ac 1
VIN inns 0 {vcm-vin/2}
RIP inps inp 100 noisy=0
RIN inns inn 100 noisy=0
XCAP inp vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCAN inn vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* CLOCK AND MODE
* For .noise the clock is held high and oneway selects the phase.
.param clock_dc=0 mode=0
VCK cks 0 PULSE({clock_dc*vdd} {vdd} {start} 2n 2n {high} {period})
RCK cks clk 50 noisy=0
VOW ows 0 {mode*vdd}
ROW ows oneway 50 noisy=0

* PHASE BIAS
* Noiseless resistors hold the preamp nodes at the phase's mean level for .noise. They are 1 Tohm in
* the transient, where they draw under 2 pA.
.param rbias=1e12 vbias=0
RBP xdut.xp nbias {rbias} noisy=0
RBN xdut.xn nbias {rbias} noisy=0
VBIAS nbias 0 {vbias}
.nodeset v(xdut.phase)=0

* LOADS
* q runs about 40 um to the controller (4 fF) into a flip-flop input (2 fF).
CLQ q vss 6f

.option method=gear

.control
* TRANSIENTS
* A warm-up decision, then the one that sets the phase durations and the gain split, once at
* -vin and once at +vin, so the preamp's systematic split drops out of the split.
alterparam vin=-0.2m
reset
tran 0.05n 1.9u
wrdata noise_tran_neg.txt v(clk) v(xdut.phase) v(xdut.xp) v(xdut.xn) v(xdut.lp) v(xdut.ln)
alterparam vin=0.2m
reset
tran 0.05n 1.9u
wrdata noise_tran_pos.txt v(clk) v(xdut.phase) v(xdut.xp) v(xdut.xn) v(xdut.lp) v(xdut.ln)
let half = v(vdd)[0] / 2
let t0 = 1.3u
let clock_rise = -1
let handover = -1
let ready = -1
meas tran clock_rise when v(clk)=$&half rise=1 from=$&t0
meas tran handover when v(xdut.phase)=$&half rise=1 from=$&t0
* The first latch node to cross VDD/2 ends the NMOS phase. The output stages cannot move it.
let latch_top = (v(xdut.lp) + v(xdut.ln)) / 2 + abs(v(xdut.lp) - v(xdut.ln)) / 2
meas tran ready when latch_top=$&half rise=1 from=$&t0
if (clock_rise < t0) | (handover < clock_rise) | (ready < handover)
  echo "error: the decision has no clock rise, hand-over or latch edge in order"
end
let common = (v(xdut.xp) + v(xdut.xn)) / 2
meas tran pmos_level avg common from=$&clock_rise to=$&handover
meas tran nmos_level avg common from=$&handover to=$&ready
set half_v = "$&half"
set pmos_bias = $&pmos_level
set nmos_bias = $&nmos_level

* PMOS PHASE
alterparam clock_dc=1
alterparam mode=0
alterparam rbias=10k
alterparam vbias=$pmos_bias
reset
op
let phase_state = v(xdut.phase)
echo "pmos_phase_latch_v = $&phase_state"
set state = "$&phase_state"
noise v(xdut.xp, xdut.xn) vip dec 20 1e4 1e10
* The spectrum is the plot before the integrated noise, whatever their numbers.
setplot previous
* A spectrum from the wrong phase is not written, so the estimate fails.
if $state < $half_v
  wrdata noise_pmos.txt inoise_spectrum
else
  echo "error: the phase latch is set at the PMOS-phase operating point"
end

* NMOS PHASE
* Oneway mode holds the phase latch set with the same NMOS pair and tail.
alterparam mode=1
alterparam vbias=$nmos_bias
reset
op
let phase_state = v(xdut.phase)
echo "nmos_phase_latch_v = $&phase_state"
set state = "$&phase_state"
noise v(xdut.xp, xdut.xn) vip dec 20 1e4 1e10
setplot previous
if $state > $half_v
  wrdata noise_nmos.txt inoise_spectrum
else
  echo "error: the phase latch is clear at the NMOS-phase operating point"
end
.endc
.end

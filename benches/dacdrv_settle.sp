DAC switch driver settling on a 64-unit segment

* SUPPLIES AND REFERENCES
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* DRIVER UNDER TEST
* Zero-volt sources sense its own VREF and VCM currents for the overlap check.
XDUT up dn bot vref_dut vcm_dut vdd 0 dacdrv
Vsref vref vref_dut 0
Vscm vcm vcm_dut 0

* CONTROL INPUTS
* Logic levels with 200 ps edges. Each state lasts 1 us and is sampled 300 ns after it starts.
Vup up 0 pwl(0 0 0.5u 0 0.5002u {vdd} 1.5u {vdd} 1.5002u 0 4.5u 0 4.5002u {vdd}
+ 5.5u {vdd} 5.5002u 0 6.5u 0 6.5002u {vdd} 7.5u {vdd} 7.5002u 0 8.5u 0 8.5002u {vdd})
Vdn dn 0 pwl(0 0 2.5u 0 2.5002u {vdd} 3.5u {vdd} 3.5002u 0 5.5u 0 5.5002u {vdd}
+ 6.5u {vdd} 6.5002u 0 8.5u 0 8.5002u {vdd})
* Control lines from the logic edge, about 50 um of met1 at 0.1 fF/um
Cup up 0 5f
Cdn dn 0 5f

* ARRAY
* The segment under test is e12. The other elements sit at VCM through their own drivers.
XARR top e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 bot vcm 0 cdac
XD0 0 0 e0 vref vcm vdd 0 dacdrv
XD1 0 0 e1 vref vcm vdd 0 dacdrv
XD2 0 0 e2 vref vcm vdd 0 dacdrv
XD3 0 0 e3 vref vcm vdd 0 dacdrv
XD4 0 0 e4 vref vcm vdd 0 dacdrv
XD5 0 0 e5 vref vcm vdd 0 dacdrv
XD6 0 0 e6 vref vcm vdd 0 dacdrv
XD7 0 0 e7 vref vcm vdd 0 dacdrv
XD8 0 0 e8 vref vcm vdd 0 dacdrv
XD9 0 0 e9 vref vcm vdd 0 dacdrv
XD10 0 0 e10 vref vcm vdd 0 dacdrv
XD11 0 0 e11 vref vcm vdd 0 dacdrv

* TOP PLATE
* The sampler is in hold and the top plate floats from VCM, as it does whenever the drivers
* step. A bootstrapped switch cannot hold the top plate with smp tied high, since its capacitor
* charges only in hold.
Vin vin_src 0 {vcm}
Rin vin_src vin 100
XSMP vin top 0 vdd 0 sampler
.ic v(top)={vcm}
* Comparator input pair, gate estimate
Ccmp top 0 200f
* Top plate to comparator and sampler, about 150 um of met2 at 0.1 fF/um
Cwire top 0 15f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(bot) v(vcm) i(vsup) v(vref_src) v(vdd_src) v(xdut.gp) v(xdut.gn) v(xdut.gm) i(vsref) i(vscm)
tran 1n 9.5u

* Parameters do not reach .control, so the levels are read from the ideal sources.
let lsb = 2*v(vref_src)[0]/1024
let gp_rel = v(xdut.gp)/v(vdd_src)[0]
let gn_rel = v(xdut.gn)/v(vdd_src)[0]
let gm_rel = v(xdut.gm)/v(vdd_src)[0]

* SETTLING
* Each error is the distance at 300 ns from the value held 990 ns after the change.
let err_up = 1e9
let err_up_back = 1e9
let err_down = 1e9
let err_down_back = 1e9
let err_direct_down = 1e9
let err_direct_up = 1e9
let err_back = 1e9
let err_both = 1e9
meas tran s1 find v(bot) at=0.8002u
meas tran f1 find v(bot) at=1.4902u
let err_up = abs(s1 - f1)/lsb
meas tran s2 find v(bot) at=1.8002u
meas tran f2 find v(bot) at=2.4902u
let err_up_back = abs(s2 - f2)/lsb
meas tran s3 find v(bot) at=2.8002u
meas tran f3 find v(bot) at=3.4902u
let err_down = abs(s3 - f3)/lsb
meas tran s4 find v(bot) at=3.8002u
meas tran f4 find v(bot) at=4.4902u
let err_down_back = abs(s4 - f4)/lsb
meas tran s6 find v(bot) at=5.8002u
meas tran f6 find v(bot) at=6.4902u
let err_direct_down = abs(s6 - f6)/lsb
meas tran s7 find v(bot) at=6.8002u
meas tran f7 find v(bot) at=7.4902u
let err_direct_up = abs(s7 - f7)/lsb
meas tran s8 find v(bot) at=7.8002u
meas tran f8 find v(bot) at=8.4902u
let err_back = abs(s8 - f8)/lsb
meas tran s9 find v(bot) at=9.4902u
meas tran c9 find v(vcm) at=9.4902u
let err_both = abs(s9 - c9)/lsb
let settle_lsb = max(max(max(err_up, err_up_back), max(err_down, err_down_back)), max(max(err_direct_down, err_direct_up), max(err_back, err_both)))

* BREAK-BEFORE-MAKE
* Time from the outgoing switch gate crossing VDD/2 to the incoming one crossing it.
let gap_up = -1e9
let gap_up_back = -1e9
let gap_down = -1e9
let gap_down_back = -1e9
let gap_direct_down = -1e9
let gap_direct_up = -1e9
meas tran t1a when gm_rel=0.5 fall=1 td=0.4u
meas tran t1b when gp_rel=0.5 fall=1 td=0.4u
let gap_up = (t1b - t1a)*1e9
meas tran t2a when gp_rel=0.5 rise=1 td=1.4u
meas tran t2b when gm_rel=0.5 rise=1 td=1.4u
let gap_up_back = (t2b - t2a)*1e9
meas tran t3a when gm_rel=0.5 fall=1 td=2.4u
meas tran t3b when gn_rel=0.5 rise=1 td=2.4u
let gap_down = (t3b - t3a)*1e9
meas tran t4a when gn_rel=0.5 fall=1 td=3.4u
meas tran t4b when gm_rel=0.5 rise=1 td=3.4u
let gap_down_back = (t4b - t4a)*1e9
meas tran t6a when gp_rel=0.5 rise=1 td=5.4u
meas tran t6b when gn_rel=0.5 rise=1 td=5.4u
let gap_direct_down = (t6b - t6a)*1e9
meas tran t7a when gn_rel=0.5 fall=1 td=6.4u
meas tran t7b when gp_rel=0.5 fall=1 td=6.4u
let gap_direct_up = (t7b - t7a)*1e9
let bbm_ns = min(min(min(gap_up, gap_up_back), min(gap_down, gap_down_back)), min(gap_direct_down, gap_direct_up))

* OVERLAP
* Charge through a level that takes no part in the change, in the 30 ns after it. An overlap
* of two switches shows here; gate coupling of a few fC does too.
let q_ref = integ(i(vsref))
let q_cm = integ(i(vscm))
let i = 0
compose starts values 0.5u 1.5u 2.5u 3.5u 5.5u 6.5u
compose ref_idle values 0 1 1 1 1 0
compose cm_idle values 1 0 1 0 1 1
let q_worst = 0
* A failed measure leaves these apart, so the figure fails.
while i < length(starts)
  let t0 = starts[i] - 1n
  let t1 = starts[i] + 30n
  let qr0 = 1e9
  let qr1 = -1e9
  let qc0 = 1e9
  let qc1 = -1e9
  meas tran qr0 find q_ref at=$&t0
  meas tran qr1 find q_ref at=$&t1
  meas tran qc0 find q_cm at=$&t0
  meas tran qc1 find q_cm at=$&t1
  let q_worst = max(q_worst, ref_idle[i]*abs(qr1 - qr0))
  let q_worst = max(q_worst, cm_idle[i]*abs(qc1 - qc0))
  let i = i + 1
end
let overlap_fc = q_worst*1e15

* MARGIN
* The same errors at 100 ns show how much of the 300 ns is left.
let i = 0
compose changes values 0.5u 1.5u 2.5u 3.5u 5.5u 6.5u 7.5u
let early = 0
while i < length(changes)
  let t_early = changes[i] + 100.2n
  let t_final = changes[i] + 990.2n
  let e0 = 1e9
  let e1 = -1e9
  meas tran e0 find v(bot) at=$&t_early
  meas tran e1 find v(bot) at=$&t_final
  let early = max(early, abs(e0 - e1)/lsb)
  let i = i + 1
end
let settle_100ns_lsb = early

* DRIVER ENERGY
* VDD charge of the whole bench over the nine changes, less its idle charge, per change.
* The idle current is taken in a quiet stretch, from 1.2 us to 1.45 us.
let q_vdd = integ(-i(vsup))
let qa = 1e9
let qb = -1e9
let qc = 1e9
let qd = -1e9
meas tran qa find q_vdd at=1.2u
meas tran qb find q_vdd at=1.45u
meas tran qc find q_vdd at=0.45u
meas tran qd find q_vdd at=8.95u
let idle_current = (qb - qa)/0.25u
let idle_nw = idle_current*v(vdd_src)[0]*1e9
let change_energy_fj = ((qd - qc) - idle_current*8.5u)*v(vdd_src)[0]/9*1e15

print err_up err_up_back err_down err_down_back err_direct_down err_direct_up err_back err_both
print gap_up gap_up_back gap_down gap_down_back gap_direct_down gap_direct_up
print settle_lsb
print settle_100ns_lsb
print change_energy_fj
print idle_nw
print bbm_ns
print overlap_fc
.endc
.end

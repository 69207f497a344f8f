Sampler on-resistance and differential injection

* SUPPLIES AND REFERENCES
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* ON-RESISTANCE FIXTURE
* Two switches in track mode, swept in opposite directions about VCM, each with 1 mV across
* it. Their resistances at vcm + x and vcm - x give the even part directly.
Vsweep va 0 0
Vspan span 0 {2*vcm}
Eback vb 0 span va 1
XRA va ta vdd vdd 0 sampler
Vda ta va 1m
XRB vb tb vdd vdd 0 sampler
Vdb tb vb 1m

* INPUTS
* Five differential levels, -95% to +95% of full scale, each held for 3 us. Each is sampled
* after 1.5 us of tracking and read 1 us later, when the comparator takes the first decision.
Vinp vinp_src 0 pwl(0 {vcm}
+ 0.2u {vcm} 0.202u {vcm+0.7125} 3.2u {vcm+0.7125} 3.202u {vcm+0.375}
+ 6.2u {vcm+0.375} 6.202u {vcm} 9.2u {vcm} 9.202u {vcm-0.375}
+ 12.2u {vcm-0.375} 12.202u {vcm-0.7125})
Vinn vinn_src 0 pwl(0 {vcm}
+ 0.2u {vcm} 0.202u {vcm-0.7125} 3.2u {vcm-0.7125} 3.202u {vcm-0.375}
+ 6.2u {vcm-0.375} 6.202u {vcm} 9.2u {vcm} 9.202u {vcm+0.375}
+ 12.2u {vcm+0.375} 12.202u {vcm+0.7125})
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* SAMPLE CLOCK
* From the logic, 200 ps edges, high from 0.3 us to 1.8 us in every 3 us.
Vsmp smp 0 pulse(0 {vdd} 0.3u 0.2n 0.2n 1.5u 3u)
* smp line to both samplers, about 100 um of met1 at 0.1 fF/um
Csmp smp 0 10f

* SAMPLERS AND LOADS
* Bottom plates sit on the VCM pin, where the drivers hold them while tracking. Their own
* resistance of about 1 kohm leaves the held charge unchanged.
XSP vinp top_p smp vdd 0 sampler
XSN vinn top_n smp vdd 0 sampler
XDP top_p vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm cdac
XDN top_n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm cdac
* Comparator input pair, gate estimate
Ccmpp top_p 0 200f
Ccmpn top_n 0 200f
* Top plate to comparator and sampler, about 150 um of met2 at 0.1 fF/um
Cwirep top_p 0 15f
Cwiren top_n 0 15f

.options method=gear reltol=1e-5
.control
set num_threads=1

* ON-RESISTANCE
save va vb i(vda) i(vdb)
dc vsweep 0 1.5 0.01
let ron_a = 1m/abs(i(vda))
let ron_b = 1m/abs(i(vdb))
let ron_even = (ron_a + ron_b)/2
let ron_max_ohm = max(vecmax(ron_a), vecmax(ron_b))
let ron_even_spread_ohm = vecmax(ron_even) - vecmin(ron_even)
meas dc ron_low find ron_a at=0
meas dc ron_mid find ron_a at=0.75
meas dc ron_high find ron_a at=1.5
print ron_low ron_mid ron_high
print ron_max_ohm
print ron_even_spread_ohm

* INJECTION
* Held difference 1 us after smp falls, against the ideal input difference.
save top_p top_n vinp_src vinn_src vcm_src smp i(vsup) vdd_src
tran 1n 15u
* VREF is twice VCM.
let lsb = 2*2*v(vcm_src)[0]/1024
let held_diff = v(top_p) - v(top_n)
let input_diff = v(vinp_src) - v(vinn_src)
let i = 0
let worst = 0
compose moments values 2.8u 5.8u 8.8u 11.8u 14.8u
while i < 5
  let t_hold = moments[i]
  let held = 1e9
  let ideal = -1e9
  meas tran held find held_diff at=$&t_hold
  meas tran ideal find input_diff at=$&t_hold
  let worst = max(worst, abs(held - ideal)/lsb)
  print held ideal
  let i = i + 1
end
let injection_lsb = worst

print injection_lsb

* CLOCKING ENERGY
* VDD charge of both samplers over one whole smp period, with the fixture switches idle.
let q_vdd = integ(-i(vsup))
let qa = 1e9
let qb = -1e9
meas tran qa find q_vdd at=3.25u
meas tran qb find q_vdd at=6.25u
let clock_energy_fj = (qb - qa)*v(vdd_src)[0]*1e15
print clock_energy_fj
.endc
.end

Sampler on-resistance, differential injection and gate stress

* SUPPLIES AND REFERENCES
* The fixtures have their own supply, so that Vsup carries only the sampled pair.
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1
Vaux aux_src 0 {vdd}
Raux aux_src vdd_aux 1
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* ON-RESISTANCE FIXTURE
* Two switches with 1 mV across them, stepped in opposite directions about VCM in 16 levels
* from 0 to 1.5 V. A bootstrapped gate has no DC operating point, so each level is a fresh
* sample: the input moves in hold, the capacitor is charged again, and the current is read at
* the end of 1 us of tracking. The resistances at vcm + x and vcm - x give the even part.
Vsmpr smpr 0 pulse(0 {vdd} 0.2u 0.2n 0.2n 1u 1.2u)
Vsweep va 0 pwl(0 0 1.25u 0 1.252u {1*vcm/7.5} 2.45u {1*vcm/7.5} 2.452u {2*vcm/7.5}
+ 3.65u {2*vcm/7.5} 3.652u {3*vcm/7.5} 4.85u {3*vcm/7.5} 4.852u {4*vcm/7.5} 6.05u {4*vcm/7.5}
+ 6.052u {5*vcm/7.5} 7.25u {5*vcm/7.5} 7.252u {6*vcm/7.5} 8.45u {6*vcm/7.5} 8.452u {7*vcm/7.5}
+ 9.65u {7*vcm/7.5} 9.652u {8*vcm/7.5} 10.85u {8*vcm/7.5} 10.852u {9*vcm/7.5}
+ 12.05u {9*vcm/7.5} 12.052u {10*vcm/7.5} 13.25u {10*vcm/7.5} 13.252u {11*vcm/7.5}
+ 14.45u {11*vcm/7.5} 14.452u {12*vcm/7.5} 15.65u {12*vcm/7.5} 15.652u {13*vcm/7.5}
+ 16.85u {13*vcm/7.5} 16.852u {14*vcm/7.5} 18.05u {14*vcm/7.5} 18.052u {15*vcm/7.5})
Vspan span 0 {2*vcm}
Eback vb 0 span va 1
XRA va ta smpr vdd_aux 0 sampler
Vda ta va 1m
XRB vb tb smpr vdd_aux 0 sampler
Vdb tb vb 1m

* STRESS FIXTURES
* Track and hold on the real array, where the first track starts from a previous sample far from
* the new input, in each direction. .ic holds each top plate at its preset only while the operating
* point is found. With smp low the switch is open, so from t = 0 the array holds the preset as
* it held the last sample of the previous frame. The input steps in hold, then smp rises at
* 0.3 us as in the sampled pair below, with the bottom plates on VCM.
Vinu vinu_src 0 pwl(0 0.04 0.1u 0.04 0.102u 1.46)
Vind vind_src 0 pwl(0 1.46 0.1u 1.46 0.102u 0.04)
Rinu vinu_src vin_u 100
Rind vind_src vin_d 100
XSU vin_u top_u smp vdd_aux 0 sampler
XSD vin_d top_d smp vdd_aux 0 sampler
XDU top_u vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac
XDD top_d vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac
Ccmpu top_u 0 200f
Ccmpd top_d 0 200f
Cwireu top_u 0 15f
Cwired top_d 0 15f
.ic v(top_u)=0.04 v(top_d)=1.46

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
XDP top_p vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac
XDN top_n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac
* Comparator input pair, gate estimate
Ccmpp top_p 0 200f
Ccmpn top_n 0 200f
* Top plate to comparator and sampler, about 150 um of met2 at 0.1 fF/um
Cwirep top_p 0 15f
Cwiren top_n 0 15f

.options method=gear reltol=1e-5
.control
set num_threads=1
save va vb i(vda) i(vdb) xra.gs
save top_p top_n vinp_src vinn_src vcm_src smp i(vsup) vdd_src vdd_aux
save top_u vin_u xsu.gs xsu.smpb xsu.g xsu.ct xsu.cb xsu.jg xsu.gc xsu.gsc xsu.hs xsu.late xsu.hn xsu.dp
save top_d vin_d xsd.gs xsd.smpb xsd.g xsd.ct xsd.cb xsd.jg xsd.gc xsd.gsc xsd.hs xsd.late xsd.hn xsd.dp
tran 1n 19.2u

* ON-RESISTANCE
* Read 20 ns before each level's hold.
let ron_a = vector(16)
let ron_b = vector(16)
let k = 0
while k < 16
  let t_read = 1.18u + k*1.2u
  let ia = 0
  let ib = 0
  meas tran ia find i(vda) at=$&t_read
  meas tran ib find i(vdb) at=$&t_read
  let ron_a[k] = 1m/max(abs(ia), 1e-12)
  let ron_b[k] = 1m/max(abs(ib), 1e-12)
  let k = k + 1
end
let ron_even = (ron_a + ron_b)/2
let ron_max_ohm = max(vecmax(ron_a), vecmax(ron_b))
let ron_even_spread_ohm = vecmax(ron_even) - vecmin(ron_even)
let ron_low = ron_a[0]
let ron_mid = ron_a[7]
let ron_high = ron_a[15]
print ron_low ron_mid ron_high
print ron_max_ohm
print ron_even_spread_ohm

* BOOST AT THE TOP OF THE INPUT RANGE
let gate_top = 0
meas tran gate_top find v(xra.gs) at=19.18u
let drive_v = gate_top - 15*v(vcm_src)[0]/7.5
let drive_ratio = drive_v/v(vdd_src)[0]
print drive_v drive_ratio

* INJECTION
* Held difference 1 us after smp falls, against the ideal input difference.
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

* GATE STRESS
* Largest gate-to-source and gate-to-drain voltage of every MOS in the sampler over the run of
* each stress fixture, and how far the switch gates rise above the n-well on ct.
let stress_v = 0
let well_forward_v = -1e9
foreach f u d
  let vgs = v(xs{$f}.gs)
  let vsmpb = v(xs{$f}.smpb)
  let vg = v(xs{$f}.g)
  let vct = v(xs{$f}.ct)
  let vcb = v(xs{$f}.cb)
  let vjg = v(xs{$f}.jg)
  let vgc = v(xs{$f}.gc)
  let vgsc = v(xs{$f}.gsc)
  let vhs = v(xs{$f}.hs)
  let vlate = v(xs{$f}.late)
  let vhn = v(xs{$f}.hn)
  let vdp = v(xs{$f}.dp)
  let vtop = v(top_{$f})
  let vin = v(vin_{$f})
  let vsup = v(vdd_aux)
  let vclk = v(smp)
  * XMN, XMP
  let stress_v = max(stress_v, max(vecmax(abs(vgs - vtop)), vecmax(abs(vgs - vin))))
  let stress_v = max(stress_v, max(vecmax(abs(vsmpb - vtop)), vecmax(abs(vsmpb - vin))))
  * XIN, XIP
  let stress_v = max(stress_v, max(vecmax(abs(vclk - vsmpb)), vecmax(abs(vclk))))
  let stress_v = max(stress_v, vecmax(abs(vclk - vsup)))
  * XMCH, XMBG
  let stress_v = max(stress_v, max(vecmax(abs(vg - vct)), vecmax(abs(vg - vsup))))
  let stress_v = max(stress_v, max(vecmax(abs(vhs - vcb)), vecmax(abs(vhs))))
  * XMJ, XMJP, XMJN1, XMJN2, XMBOT
  let stress_v = max(stress_v, max(vecmax(abs(vjg - vg)), vecmax(abs(vjg - vct))))
  let stress_v = max(stress_v, max(vecmax(abs(vclk - vjg)), vecmax(abs(vclk - vsup))))
  let stress_v = max(stress_v, max(vecmax(abs(vg - vjg)), vecmax(abs(vg - vcb))))
  let stress_v = max(stress_v, max(vecmax(abs(vclk - vjg)), vecmax(abs(vclk - vcb))))
  let stress_v = max(stress_v, max(vecmax(abs(vg - vin)), vecmax(abs(vg - vcb))))
  * XMGD1, XMGD2
  let stress_v = max(stress_v, max(vecmax(abs(vsup - vg)), vecmax(abs(vsup - vgc))))
  let stress_v = max(stress_v, max(vecmax(abs(vsmpb - vgc)), vecmax(abs(vsmpb))))
  * XMR, XMGS1, XMGS2
  let stress_v = max(stress_v, max(vecmax(abs(vcb - vgs)), vecmax(abs(vcb - vg))))
  let stress_v = max(stress_v, max(vecmax(abs(vsup - vgs)), vecmax(abs(vsup - vgsc))))
  let stress_v = max(stress_v, max(vecmax(abs(vhs - vgsc)), vecmax(abs(vhs))))
  * XDP, XDL, XDN, XDC
  let stress_v = max(stress_v, max(vecmax(abs(vsmpb - vlate)), vecmax(abs(vsmpb - vdp))))
  let stress_v = max(stress_v, max(vecmax(abs(vdp)), vecmax(abs(vsup))))
  let stress_v = max(stress_v, max(vecmax(abs(vsmpb)), vecmax(abs(vlate - vsup))))
  * XHP1, XHP2, XHN1, XHN2
  let stress_v = max(stress_v, max(vecmax(abs(vclk - vhs)), vecmax(abs(vlate - vhs))))
  let stress_v = max(stress_v, max(vecmax(abs(vlate - vsup)), vecmax(abs(vclk - vhn))))
  let stress_v = max(stress_v, max(vecmax(abs(vlate - vhn)), vecmax(abs(vlate))))
  let well_forward_v = max(well_forward_v, max(vecmax(vg - vct), vecmax(vgs - vct)))
end
let stress_margin_v = v(vdd_src)[0] + 0.1 - stress_v
print well_forward_v
print stress_v
print stress_margin_v

* CLOCKING ENERGY
* VDD charge of the sampled pair over one whole smp period.
let q_vdd = integ(-i(vsup))
let qa = 1e9
let qb = -1e9
meas tran qa find q_vdd at=3.25u
meas tran qb find q_vdd at=6.25u
let clock_energy_fj = (qb - qa)*v(vdd_src)[0]*1e15
print clock_energy_fj
.endc
.end

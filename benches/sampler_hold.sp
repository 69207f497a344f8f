Sampler hold droop over a frame

* SUPPLIES AND REFERENCES
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* INPUTS
* Sampled at the ends of the input range, then swapped once the switches are open, so each
* open switch holds the whole range across it with its gate at the rail of its low side.
Vinp vinp_src 0 pwl(0 {2*vcm} 2.6u {2*vcm} 2.602u 0)
Vinn vinn_src 0 pwl(0 0 2.6u 0 2.602u {2*vcm})
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* SAMPLE CLOCK
* From the logic, 200 ps edges, 1.5 us of tracking.
Vsmp smp 0 pwl(0 0 0.1u 0 0.1002u {vdd} 1.6u {vdd} 1.6002u 0)
* smp line to both samplers, about 100 um of met1 at 0.1 fF/um
Csmp smp 0 10f

* SAMPLERS AND LOADS
* Bottom plates sit on the VCM pin, where the drivers hold them at mid-code.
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
save top_p top_n vcm_src
tran 10n 15.3u

* FEEDTHROUGH
* Step of the held difference across the input swap, through the open switches.
let lsb = 2*2*v(vcm_src)[0]/1024
let before_p = 1e9
let before_n = -1e9
meas tran before_p find v(top_p) at=2.59u
meas tran before_n find v(top_n) at=2.59u

* DROOP
* From 100 ns after the swap to a frame (12.5 us) later.
let start_p = 1e9
let end_p = -1e9
let start_n = 1e9
let end_n = -1e9
meas tran start_p find v(top_p) at=2.7u
meas tran end_p find v(top_p) at=15.2u
meas tran start_n find v(top_n) at=2.7u
meas tran end_n find v(top_n) at=15.2u
let droop_p_lsb = (end_p - start_p)/lsb
let droop_n_lsb = (end_n - start_n)/lsb
let droop_lsb = abs(droop_p_lsb - droop_n_lsb)
let feedthrough_lsb = abs((start_p - start_n) - (before_p - before_n))/lsb
print droop_p_lsb droop_n_lsb
print droop_lsb
print feedthrough_lsb
.endc
.end

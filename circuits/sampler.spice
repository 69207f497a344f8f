.subckt sampler vin top smp vdd vss

* SAMPLING SWITCH
* Sized for 1 kohm peak and 300 ohm of even-part spread at ss, 1.62 V, -40 C. Ten fingers
* with the drains inside, so top sees only the inner diffusions.
XMN vin gn top vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=10 ad=10.9 as=13.1 pd=77.9 ps=93.5
XMP vin gp top vdd sky130_fd_pr__pfet_01v8_lvt w=65 l=0.35 nf=10 ad=9.43 as=11.3 pd=67.9 ps=81.5

* SMP INVERTER
XIN smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GATE DRIVERS
* The switch gates are released by long-channel stacks so that they ramp off over about
* 100 ns. Most of the channel charge then drains into the 100 ohm source instead of the
* top plate, which keeps the signal-dependent injection down. Turn-on stays fast.
XGNP gn smpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN1 gn smpb gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGN2 gn1 smpb gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGN3 gn2 smpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGPN gp smp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP1 gp smp gp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP2 gp1 smp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
* Gate lines about 80 um of met1 each at 0.1 fF/um; top-side drain strap about 80 um of
* met2 at 0.1 fF/um to the substrate.
Cgn gn vss 8f
Cgp gp vss 8f
Ctop top vss 8f

.ends sampler

.subckt sampler vin top smp vdd vss

* SAMPLING SWITCH
* Sized for the even-part spread of the on-resistance at ss, 1.62 V, -40 C, which the
* crossover of the two devices near 0.8 V sets. Ten fingers with the drains on top, so the
* top plate sees only the five inner diffusions and the input takes the outer ones.
XMN top gn vin vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=10 ad=10.9 as=13.1 pd=77.9 ps=93.5 $ wide for the even part of the on-resistance at ss, 1.62 V; minimum length
XMP top gp vin vdd sky130_fd_pr__pfet_01v8_lvt w=65 l=0.35 nf=10 ad=9.43 as=11.3 pd=67.9 ps=81.5 $ LVT to conduct near 0.8 V (DR1); 0.35 um is the LVT minimum length

* SMP INVERTER
XIN smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives only the gate stacks
XIP smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XIN for even edges

* GATE DRIVERS
* The switch gates are released by long-channel stacks, so that most of the channel charge
* drains into the 100 ohm source instead of the top plate. At the slow corner gn is within
* 10% of VSS and gp within 10% of VDD about 500 ns after smp falls, well before the first
* decision. Eight and three devices of 10 um balance the two injections best over the
* corners. Turn-on stays fast.
* The pull-up of gn stays at minimum width, because a wider one leaks enough at ff, 85 C
* to lift gn off VSS against the long stack and raise the switch leakage in hold.
XGNP gn smpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a wider one lifts gn off VSS at ff, 85 C
XGN1 gn smpb gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGN2 gn1 smpb gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGN3 gn2 smpb gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGN4 gn3 smpb gn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGN5 gn4 smpb gn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGN6 gn5 smpb gn6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGN7 gn6 smpb gn7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGN8 gn7 smpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of eight, releases gn slowly
XGPN gp smp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, turns the PMOS switch on fast
XGP1 gp smp gp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of three, releases gp slowly
XGP2 gp1 smp gp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of three, releases gp slowly
XGP3 gp2 smp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of three, releases gp slowly

* WIRE LOADS
* Gate lines about 80 um of met1 each at 0.1 fF/um; top-side drain strap about 80 um of
* met2 at 0.1 fF/um to the substrate.
Cgn gn vss 8f
Cgp gp vss 8f
Ctop top vss 8f

.ends sampler

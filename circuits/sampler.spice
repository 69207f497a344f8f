.subckt sampler vin top smp vdd vss

* SAMPLING SWITCH
* The NMOS carries the signal with its gate bootstrapped about VDD above the input. The PMOS
* beside it is kept small, because its channel charge follows the input at the sampling instant.
* Two 1 um fingers about a shared drain on top: at fast_low the pair leaks less than one 2 um
* finger (sampler_hold 0.005 against 0.012 LSB) and half as much as four 0.5 um fingers.
XMN1 top gs vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.27 as=0.415 pd=1.54 ps=2.83 $ bootstrapped; 0.18 um leaks a fifth of 0.15 um at ff, 85 C and still meets 1 kohm at ss
XMN2 top gs vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.27 as=0.415 pd=1.54 ps=2.83 $ second finger
XMP top smpb vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57 $ small for low injection; 0.5 um long to stay off in hold

* SMP INVERTER
XIN smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1806 as=0.1197 pd=1.7 ps=0.99 $ minimum
XIP smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3612 as=0.2394 pd=2.54 ps=1.41 $ twice XIN for even edges

* BOOTSTRAP CAPACITOR
* Charged to VDD between ct and VSS in hold, moved onto the input in track.
XCB ct cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ about 0.7 pF, keeps 0.8 VDD of drive at 1.5 V in, 1.62 V
* XMCH recharges ct in hold, in three 1.5 um fingers with ct on the outer diffusions. Together
* they hold ct near VDD as track starts, and a wider device leaks ct away at ff.
XMCH1 ct g vdd ct sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.645 as=0.4275 pd=3.86 ps=2.07 $ outer finger; well on ct
XMCH2 ct g vdd ct sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=2.07 ps=2.07 $ middle finger
XMCH3 ct g vdd ct sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.645 pd=2.07 ps=3.86 $ outer finger
XMBG cb hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08925 as=0.1197 pd=0.845 ps=1.41 $ long, so cb leaves the input only after g and gs are discharged

* BOOTSTRAP LOOP
* g is the loop's own node. It rises within a nanosecond, which turns XMCH off before cb is let
* go, and it joins cb to the input.
XMJ g jg ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.08925 as=0.1806 pd=0.845 ps=1.7 $ minimum, so g draws its charge slower than XMCH and XMBG refill ct and cb; well on ct
XMJP jg smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1806 as=0.1197 pd=1.7 ps=0.99 $ minimum, holds XMJ off in hold
XMJN1 jg g cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.08925 pd=0.99 ps=0.845 $ minimum, keeps jg on cb while boosted
XMJN2 jg smp cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1806 pd=0.99 ps=1.7 $ minimum, starts the loop
XMBOT vin g cb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.43 as=0.43 pd=2.86 ps=2.86 $ puts cb on the input
XMGD1 g vdd gc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3612 as=0.147 pd=2.54 ps=1.19 $ cascode, keeps XMGD2 within VDD
XMGD2 gc smpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.147 as=0.3612 pd=1.19 ps=2.54 $ discharges g; twice minimum holds g up to vss as jg and cb move at the start of track

* SWITCH GATE
* gs follows g through a weak PMOS, so the switch turns on over several top-plate time constants
* and the top plate follows the gate when track starts from the previous sample. gs is discharged
* at once in hold.
XMR gs cb g ct sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1197 as=0.08925 pd=1.41 ps=0.845 $ long, slow turn-on; well on ct
XCR gs vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, sets the ramp with XMR
XMGS1 gs vdd gsc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.43 as=0.175 pd=2.86 ps=1.35 $ cascode, keeps XMGS2 within VDD
XMGS2 gsc hs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.175 as=0.43 pd=1.35 ps=2.86 $ discharges gs within a nanosecond

* HOLD SIGNAL
* hs keeps gs and cb down for a few nanoseconds into track, until g is up. XMR's channel forms as
* g rises and would otherwise draw gs below VSS, and ct would pull the floating cb below VSS as it
* feeds g. In hold hs rises with smp, so gs is discharged at once and cb follows through the long
* XMBG.
XDP late smpb dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1806 as=0.0735 pd=1.7 ps=0.77 $ minimum
XDL dp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.0735 as=0.1197 pd=0.77 ps=1.41 $ long and always on, slow rise of late without a switched channel
XDN late smpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1806 as=0.1197 pd=1.7 ps=0.99 $ minimum
XDC vdd late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.57 as=2.8379 pd=4.57 ps=20.21 $ gate capacitor, about 35 fF of delay load, inverted while late is low
XHP1 hs smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3612 as=0.2394 pd=2.54 ps=1.41 $ fast rise of hs in hold
XHP2 hs late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1806 as=0.1197 pd=1.7 ps=0.99 $ minimum
XHN1 hs smp hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1806 as=0.0735 pd=1.7 ps=0.77 $ minimum
XHN2 hn late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0735 as=0.1197 pd=0.77 ps=0.99 $ minimum

.ends sampler

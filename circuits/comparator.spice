.subckt comparator inp inn clk oneway q vddp vdd vss

* MODE
XOI1 onewayb oneway vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static signal
XOI2 onewayb oneway vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static signal

* Preamp nodes to VSS while clk is low, bidirectional mode
XRG1 rstg1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XRG2 rstg oneway rstg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XRG3 rstg clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XRG4 rstg oneway vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* OR DETECTOR AND PHASE LATCH
* phaseb = not (clk and (xp or xn above the trip or phase or oneway)). The detector stacks pull
* phaseb down directly, against a keeper starved to about 2.8 uA, so there is no separate detector
* output to charge. The keeper is cut by phase and by oneway, so a node parked mid-rail draws nothing.
XPH1 phaseb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears while clk is low
XDL dlim vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the trip current, short channel to refill quickly
XPH4 ph2 oneway dlim vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XPH3 phaseb phase ph2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XPH5 phaseb clk ph3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPH7 ph3 phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds until clk falls
XPH8 ph3 oneway vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XDP1 ph3 xp dp1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack with XPH5 sets the trip near VDD/2
XDP2 dp1 xp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack with XPH5 sets the trip near VDD/2
XDN1 ph3 xn dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack with XPH5 sets the trip near VDD/2
XDN2 dn1 xn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack with XPH5 sets the trip near VDD/2
XPI1 phase phaseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light phase load
XPI2 phase phaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* PREAMP
* Each tail is a long limiter with a static gate and small switches next to it. A switched long
* device couples its gate edge into the pair's source and kicks the nodes at the hand-over. The
* phase switch sits next to the PMOS limiter, so only the limiter's own channel refills from VDDP
* after the hand-over. That limiter is a standard-Vt device of 5 um rather than an LVT one of
* 8 um, because its shorter channel holds less charge and refills within a few ns.
* The PMOS pair has its own well on ps. With the well on VDDP, the pair's gate-to-bulk charge
* would flow through VDDP for tens of ns after the hand-over.
XMTP pt vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 uA, moderate inversion in the pair
XMTS pt2 phase pt vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, standard Vt for low leakage
XMTC pt3 rstg pt2 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off while clk is low
XMTO ps oneway pt3 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off in oneway mode
XMP1 xp inp ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2, offset against channel charge, LVT to conduct at VCM
XMP2 xn inn ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2, offset against channel charge, LVT to conduct at VCM
XMN1 xp inp ns vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um2, light channel charge, small share of the offset
XMN2 xn inn ns vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um2, light channel charge, small share of the offset
XMTN nt vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast NMOS phase, shortens the latch hold
XMTS2 ns phase nt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
XRP xp rstg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, node load
XRN xn rstg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, node load

* Preamp nodes to VDDP while clk is low, oneway mode
XPO pre onewayb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mode switch, standard Vt for low leakage
XPP xp clk pre vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, node load
XPN xn clk pre vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, node load

* REGENERATIVE LATCH
* XLI1 and XLI2 hold both outputs low against the weak tail until the nodes have fallen well
* below VDD/2, so the NMOS phase builds its share of the signal before the latch takes over.
* XLP and XLI are long because their mismatch reaches the input. At minimum length they gave
* more offset than the input pairs.
XLT ls vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak tail, sets the release level
XLS lt phaseb ls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
XLP1 lp ln lt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for matching, narrow for a light latch node
XLP2 ln lp lt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for matching, narrow for a light latch node
XLN1 lp ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its mismatch hardly reaches the input
XLN2 ln lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its mismatch hardly reaches the input
XLI1 lp xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for matching, narrow for a light node load
XLI2 ln xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for matching, narrow for a light node load
XLR1 lp phaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset, minimum
XLR2 ln phaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset, minimum

* OUTPUT
* The latch outputs rise slowly against the weak tail, so the inverters that read them are starved
* on both sides to keep their crowbar current small.
XOB1 lpb lp obp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XOB2 lpb lp obp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XOB3 obp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limiter
XOB4 obp2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limiter
XOB5 lnb ln obn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XOB6 lnb ln obn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XOB7 obn1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limiter
XOB8 obn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limiter

* q holds each decision through reset until the next one.
XSR1 q lpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, q has the whole high phase
XSR2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XSR3 q lpb sr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XSR4 sr1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XSR5 qb lnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ internal
XSR6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ internal
XSR7 qb lnb sr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ internal
XSR8 sr2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ internal


.ends comparator

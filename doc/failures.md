# Design failures

Each note gives what failed, where it was seen, the cause and the fix. Open ones are also rows of
signoff/pending.

## Controller cosimulation stalled at time zero

The first whole-macro deck never left its first time step, with the stub analog cells as well as
the real ones. The Icarus bridge of d_cosim spun inside its step function. Bisection on the output
bits showed that a single 39-bit output vector stalls whenever one of its bits 7 to 31 is high,
while vectors of 32 bits or less run normally. sar_ctrl_cosim now has two output vectors, up and dn
(26 bits) and the pin group (13 bits). A pattern test confirmed that the 39 nodes of the d_cosim
instance still follow the two ports in order, most significant bit first.

## DAC driver too slow from VREF to VCM at the slow corner

dacdrv_settle at ss, 1.62 V, -40 C missed the 300 ns settling of a 64-unit segment by 2.7 LSB. The
LVT transmission gate to VCM was 0.42 um wide and has little overdrive at 0.75 V (0.75 V against a
0.67 V PMOS threshold). It is now 1.5 um (NMOS) and 1 um (PMOS), and settles to 0.08 LSB in 100 ns.

## Sampler gate lifted off VSS in hold at the fast corner

sampler_hold at ff, 85 C showed twice the expected switch leakage. The 2 um pull-up of the NMOS
switch gate leaked enough against the long-channel release stack to hold gn 27 mV above VSS. The
pull-up is now of minimum width.

## Sampler differential injection above its budget

sampler_ron measured 0.73 to 1.03 LSB of differential injection at ±95% of full scale with release
stacks of three NMOS and two PMOS devices of 10 um. Eight and three devices bring it to 0.31 LSB at
typical, 0.42 LSB at slow and 0.15 LSB at fast, against the block budget of 0.2 LSB. The NMOS and
LVT PMOS stacks do not track over the corners, so no single ratio holds all three. Half-size dummy
switches reached 0.18 to 0.30 LSB but add about 200 fF of voltage-dependent capacitance to each top
plate, so they were not kept. The injection is common to every conversion of a level and mostly
shows as gain and offset. The bootstrapped sampler that replaced this one injects at most 0.093 LSB
(sampler_ron, fast_low), since its NMOS gate follows the input and its PMOS is only 2/0.5 um.

## Sampler hold fails at fast process, 85 C and 1.62 V

A run of sampler_hold at ff and 85 C with the supply at its 1.62 V minimum (inside the specified
ranges, though no signoff corner has it) drooped by 268 LSB over a frame. The LVT PMOS switch has its
gate at VDD while the held input can sit at 1.5 V, so it is off by only 0.12 V and the 65 um device
leaks about 0.5 uA. A narrower LVT device cannot meet the on-resistance row at the slow corner, and a
standard PMOS brings back the dead band of DR1. The fix is an architecture change (a bootstrapped
NMOS switch, or a PMOS gate driven above VDD in hold) and was reviewed as a plan change (DR16 to
DR25). The bootstrapped sampler has no LVT device and droops by 0.012 LSB at fast_low
(sampler_hold), and fast_low is now a locked corner.

## Bootstrapped switch gate rose faster than the top plate could follow

The first bootstrapped sampler charged its switch gate straight from the boost node. sampler_ron's
stress fixture at typical (top plate preset to 0.04 V, input at 1.46 V) showed the gate 2.17 V above
the top plate, against VDD + 0.1 V, because the gate reached 3 V in 15 ns while the array settles with
a time constant of about 6 ns. The loop now has its own node g, which comes up within a nanosecond,
and the switch gate gs follows it through a 0.42/4 um PMOS into about 30 fF, so the top plate keeps
within 1.8 V of the gate.

## Switch gate drawn below VSS by the channel of its feed device

With the long PMOS between g and gs, gs fell to -0.53 V at the start of track (sampler_ron,
typical), since that device's channel forms as g rises and takes its charge from gs. The pull-down of
gs (and of the capacitor's bottom plate) is now released by hs, a NAND of smp and a delayed copy of
smp, a few nanoseconds after g is up.

## Switch gate discharged after the loop node in hold

A first delayed release used an inverter on the loop's cascode node, which also delayed the
discharge of gs in hold. The boost node fell 0.45 V below gs, forward-biasing the feed PMOS's drain to
its well (DR23). hs now rises directly with smp, so gs is discharged within a nanosecond and the
bottom plate follows through a 0.42/0.5 um device.

## Clock coupling onto small nodes of the bootstrap

Several nodes went 0.1 to 0.2 V beyond the rails at the smp edges (sampler_ron, typical and slow):
the delay node through the switched channel of a long PMOS, the bottom plate cb through 42 fF of gate
of a 0.42/12 um feed device, and cb and jg as g drew its first charge from the floating capacitor.
The delay now uses a short switch in series with an always-on long PMOS, the feed device is 0.42/4 um
with a 20 fF MIM on gs, the join PMOS is of minimum width, and jg and hs carry their wire estimates.
The stress margin is now 21 to 33 mV at every corner and crossing.

## Switch leakage at fast process with a minimum-length NMOS

The bootstrapped 2/0.15 um NMOS drooped by 0.077 LSB over a frame at fast and 0.076 LSB at fast_low
(sampler_hold), against 0.1 LSB. At 0.18 um it leaks a fifth as much (0.012 LSB) and the worst
on-resistance is still 790 ohm at fast_low and 693 ohm at slow.

## Comparator-alone deck of testmode left VSS floating

The first testmode run on the transistor comparator stopped with no trip point within ±30 mV. q and
rdy sat at VDD before the first clock edge. The comparator-alone deck tied the comparator's VSS and
oneway pins to a net named vss that no source held, so the whole cell floated. Both pins now go to
ground, as in the macro deck.

## cmp_noise read the spectrum from a fixed plot name

cmp_noise selected the spectrum by a fixed plot name (noise1). ngspice numbers its plots across
analyses, so after two transients and an operating point the spectrum was noise2 and the bench gave
no figure. The deck now takes the plot before the integrated noise.

## Failed measures kept their old values

A failed `meas` in ngspice keeps the value of the previous one. In cmp_delay a missing rdy edge in
one cycle would have given a negative delay, which the worst-case search ignores. cmp_delay,
cmp_wave, cmp_energy and cmp_noise now set each measured edge to -1 first and fail when it is not
found in order.

## Comparator energy above 300 fJ a decision

The first comparator took 379 fJ in its worst bi-directional decision at typical (cmp_energy,
schematic), against the 300 fJ row. Integrating each group's supply current at -1 mV gave 148 fJ in
the preamp, 66 fJ in the regenerative latch, 37 fJ in the phase latch, 32 fJ in the OR detector,
28 fJ in the rdy gate and the rest in the output inverters, the SR latch and the clock and tail-gate
logic. Three recorded attempts, each measured with cmp_energy at typical:

- The detector stacks now pull phaseb down directly against a keeper of about 1.4 uA, which phase
  and oneway cut off. The clock inverter, the precharge gate and the tail NAND3 went, with series
  switches in the PMOS tail instead, and the latches are of minimum size. This gave 280.5 fJ, but the
  PMOS share of the signal rose to 58.5%, above the 50% line of the offset budget.
- The NMOS pair went from 4/2 to 4/1 um, since its channel charge is refilled from vddp in every PMOS
  phase. This gave 255.8 fJ and a 47.4% PMOS share, but an offset sigma of 4.43 mV (cmp_offset, 40
  seeds). The lower preamp gain let the minimum-size latch devices reach the input.
- XLI became 0.42/0.6 um and XLP 0.42/1 um, which halves the latch mismatch for little node
  capacitance. This gave 284.1 fJ, an offset sigma of 2.76 mV (2.80 mV in the sign-off run on
  cbea1c1) and a 43.1% PMOS share, with every check of cmp_energy, cmp_delay, cmp_noise and
  cmp_offset still passing. The worst decision is now the one at 0 V, whose q toggle charges the
  6 fF output load.

The margin is 16 fJ on the schematic, and the row is judged on the extracted comparator, which adds
wire capacitance. The offset budget of the plan leaves out the latch devices. The NMOS pair is now
4 um2 a device, not the 8 um2 of the plan, and gives about 2 mV of the offset by a per-device
estimate. The first comparator's 39% PMOS share was partly read at a kick of the old detector on
the preamp nodes, and was about 53% just before the hand-over.

## Preamp charge after the hand-over at the fast corner

cmp_energy at ff, 1.98 V, 85 C found 3.22% of the preamp's charge drawn from vddp in the 100 ns
after the hand-over of the +0.5 V decision, against the deck's 3% check, so the deck prints no
figure at that corner. The charge is about 1.8 fC, the PMOS tail limiter's drain refilling after
its phase switch opens, and the +0.5 V decision has the smallest preamp charge to divide it by.
Moving the phase switch to the VDDP side of the limiter passed the check but raised the typical
energy from 284 to 317 fJ, because the limiter's source then swings with every decision. It was not
kept.

The same check later read 3.89% at fast_low. The LVT 0.42/8 um limiter refilled its own channel
from vddp for about 10 ns after its phase switch opened. A standard-Vt
0.42/5 um limiter gives the same current with a shorter channel, and the check now reads 1.07% at
typical, 1.10% at slow, 1.89% at fast and 2.30% at fast_low.

## Comparator energy above 255 fJ on the schematic

With decisions at +1.4 V and -1.4 V added, cmp_energy at typical gave 306.7 fJ on the schematic,
worst at +1.4 V, against the 255 fJ that leaves room for the drawn wiring. Supply currents split
by group showed 153 fJ in the preamp. At 1.4 V one device of the PMOS pair is fully on with its
gate at 0.05 V and both ends at the parked node, so its whole inversion charge comes from vddp.
The long limiters with static gates (the PMOS tail, the detector keeper and the latch tail) also
refill their own channels after each decision. Three recorded attempts, each with cmp_energy at
typical on the schematic:

- The PMOS pair alone went to 6/1.5, 8/1 and 4/2 um. This gave 260.8 to 266.5 fJ, but the
  hand-over check failed at typical (3.6 to 4.3% at +0.5 V), because the limiter's late charge of
  about 1.1 fC stayed while the preamp charge fell.
- With the pair at 4/2 um, the PMOS limiter became a standard-Vt 0.42/5 um device, which gives
  the same 2 uA from a shorter channel that refills within a few ns. The late charge fell to
  1.2%, and the energy to 267.5 fJ. Shorter limiters (L = 1.5 to 3 um) passed more current and
  raised the preamp charge.
- On top of that, the NMOS pair went from 4/1 to 3/1 um, the detector stacks from 0.42 to 0.84 um
  wide (a lower trip, so less preamp swing), the keeper from 0.42/8 to 0.42/4 um and the latch tail
  from 0.42/16 to 0.42/8 um. This gave 248.1 fJ, worst at 0 V with q toggling, and is kept.

Every check of cmp_energy, cmp_delay and cmp_noise passes at all four corners, and cmp_offset
gives 3.22 mV over 40 seeds (2.80 mV before). A longer output-inverter limiter and a 0.42/4 um latch tail
seemed to save 30 fJ more, but only because the 0 V decision stopped toggling q, so they were
not taken.

## Drawn comparator draws 463 fJ a decision (row met, 270 fJ goal open)

The first drawn comparator (layout/comparator.py) passes DRC and LVS, but cmp_energy on its extracted
netlist gives 463 fJ at typical, against 248 fJ on the schematic with its estimated wire loads and the
300 fJ limit. The layout has 146 fF of wiring, and the nets that switch in every decision carry 5 to
9 fF each (phase 5.7, phaseb 9.0, rstg 7.3, ph3 5.7, lp 6.6, xp 8.3, ps 21 fF with its well), where
the plan counted about 15% for wiring. Each row of devices has its own channel of met1 tracks, and nets
that join rows run up met2 columns, so a net spans its rows' full width and every channel between
them. A first floorplan with the NMOS logic at the bottom and the PMOS logic at the top gave 685 fJ,
since every logic net crossed the pair block. Rows grouped by function (pairs, precharge, detector and
latch NMOS, tail and latch PMOS, output stages) brought it to 551 fJ, and the settled netlist to 463 fJ.
Three further attempts shortened the switching nets, each measured with cmp_energy at typical on
the extracted layout:
- The drawing library learned to turn a row upside down, so that it shares the channel of the row
  below and a net with devices in both rows needs one met1 track and no met2 column. Flipping only
  the PMOS logic row gave 471 fJ, because the shared channel needed 17 tracks and the logic nets
  still spanned 12 to 15 um.
- The free logic stacks were placed by a search over order, side and orientation, with the detector,
  reset and latch core kept mirrored. The wiring fell to 129 fF and the energy to 448 fJ, but xn
  then carried 0.5 fF more than xp and +1 mV was decided wrong. With the sides balanced again,
  cmp_noise rose to 1.33 mV at fast_low, since the heavier latch nodes moved the noise into the NMOS
  phase.
- With only the output rows reordered and flipped, q, qb and rdy lost 6 fF and the energy was
  449 fJ, but the noise at fast_low rose from 0.79 to 0.92 mV against the 1.0 mV row.
The layout of 463 fJ was kept, for its noise margin. The 160 fJ that is missing is about 100 fF of
switching wiring. It needs the logic drawn as true standard-cell pairs (poly shared from the NMOS to
the PMOS diffusion, nets joined on li1 inside the pair), preamp nodes that do not climb every row
between the pairs and the latch, and a smaller ps well, or a netlist with lighter switching nodes.
The row stays in signoff/pending with its best figure.

### Noise window and the rdy gate

cmp_noise first ended its NMOS window at the largest split before rdy rose, so any load on the
output stages moved the estimate. It now ends at the first latch node (lp or ln) to cross VDD/2,
inside the regenerative latch. On the drawing of f573e56, extracted, the shift was (old window, then
new, `signoff sim` of cmp_noise in build/noise_rdy_window and build/noise_rdy_window2 at f573e56,
and in build/noise_latch_rdy at 857ec61):

| corner | rdy edge | first latch node |
|---|---|---|
| typical | 0.4051 mV | 0.4054 mV |
| slow | 0.2778 mV | 0.2781 mV |
| fast | 0.5209 mV | 0.5212 mV |
| fast_low | 0.7672 mV | 0.6968 mV |

Only fast_low moves, where the output stages are slowest against the latch. The rdy gate was then
taken out of the comparator, since no block of the macro reads it. The same row placer redrew the
cell without it (commit 5d51b92), and cmp_energy at typical fell from 463.4 fJ to 409.2 fJ
(build/energy_nordy_old), with cmp_noise at 0.406, 0.279, 0.521 and 0.801 mV at the four corners
(signoff run of signoff/comparator.toml). cmp_delay now times the crossing of q, which toggles in
every cycle of that bench, and cmp_wave the latch nodes.

### Energy by device group

scripts/energy_split.py splits the worst decision of a cmp_energy run by device group on its
extracted netlist (`make energy_split RUN=build/NAME`, with SCHEMATIC set to the schematic of the
drawing that the run extracted when it is not circuits/comparator.spice). Each extracted device is
matched to the schematic device of the same type with the same gate net and the same drain and
source nets, either way round, and its terminals on vdd and vddp are moved behind a 0 V source of
its group. The dummies of the pairs (gate, drain and source on ps or vss) count with the preamp. The
wiring capacitors stay on the shared rails, so a net's wiring is charged by the group whose devices
pull it up. The bidirectional transient of cmp_energy is then run again on that netlist with the
bench's input, clock and loads, and v(vdd) times each group's current is integrated over every
decision's window, from 50 ns before the clock rise to one period later. The decision with the most
pin energy of the seven in that run is split. The script fails on a device that matches no schematic
device or matches devices of two groups, on groups that miss the pin energy by more than 1%, and on
a worst decision more than 1% from the run's energy_fj.

| group | schematic devices |
|---|---|
| preamp | input pairs and their dummies, both tails and their switches, XRP and XRN, oneway precharge |
| detector and phase latch | XPH1, XPH3 to XPH5, XPH7, XPH8, XDL, XDP1, XDP2, XDN1, XDN2, XPI1, XPI2 |
| regenerative latch | XLT, XLS, cross pair, latch inputs and reset |
| output stages and SR latch | XOB1 to XOB8, XSR1 to XSR8, and the rdy gate (XRD1 to XRD4) where it is drawn |
| mode and reset gates | XOI1, XOI2, XRG1 to XRG4 |

Both drawings below are the extracted layout at typical, and in both the worst decision is the one at
+1.4 V. The drawing of f573e56 with its rdy gate (cmp_energy run build/split_before at f573e56,
energy_fj 463.4 fJ, split against the schematic of f573e56):

| group | fJ | share |
|---|---|---|
| preamp | 111.3 | 24.0% |
| detector and phase latch | 122.6 | 26.4% |
| regenerative latch | 51.8 | 11.2% |
| output stages and SR latch | 141.6 | 30.6% |
| mode and reset gates | 35.6 | 7.7% |
| sum of the groups | 462.8 | 99.9% |
| VDD pin | 463.4 | 100% |

The drawing of 5d51b92 without the rdy gate, same router (cmp_energy run build/split_after at
5d51b92, energy_fj 409.2 fJ):

| group | fJ | share |
|---|---|---|
| preamp | 111.1 | 27.2% |
| detector and phase latch | 121.2 | 29.6% |
| regenerative latch | 52.7 | 12.9% |
| output stages and SR latch | 90.3 | 22.1% |
| mode and reset gates | 35.6 | 8.7% |
| sum of the groups | 410.9 | 100.4% |
| VDD pin | 409.1 | 100% |

For comparison, the schematic of 5d51b92, which has no wiring, takes 197.2 fJ in the same +1.4 V
decision: preamp 78.0 fJ, detector and phase latch 50.3 fJ, regenerative latch 20.7 fJ, output
stages and SR latch 35.7 fJ, mode and reset gates 12.4 fJ. That is cmp_energy run
build/split_schematic with --schematic at 649b7d9, whose circuits and benches are those of 5d51b92,
split with --decision 6. Its own worst decision is the one at 0 V, with 203.8 fJ.

- Removing the rdy gate took 51 fJ from the output stages and left every other group within 1.4 fJ.
- Against the schematic, the extracted drawing (wiring and drawn junctions) adds 71 fJ to the
  detector and phase latch, whose devices charge phaseb, phase and ph3, more than to any other
  group. The output stages gain 55 fJ, the preamp 33 fJ, the regenerative latch 32 fJ and the
  mode and reset gates 23 fJ.
- The sum of the groups differs from the pin by the charge of the wiring capacitors on the rails
  (q to vdd, for example), which no group draws: -0.6 fJ and +1.8 fJ in the two drawings.

### Hand-drawn comparator

The hand drawing below meets the 300 fJ row at 296.7 fJ, with 3.3 fJ of margin. The plan asks for
270 fJ, so that the row keeps 10% of margin, and that is not reached. Its worst decision split by
device group (`make energy_split RUN=build/e_a3`, extracted layout at typical, +1.4 V decision):

| group | fJ | share | schematic, same decision |
|---|---|---|---|
| preamp | 100.6 | 33.9% | 78.0 |
| detector and phase latch | 86.3 | 29.1% | 50.3 |
| regenerative latch | 31.6 | 10.7% | 20.7 |
| output stages and SR latch | 45.1 | 15.2% | 35.7 |
| mode and reset gates | 32.6 | 11.0% | 12.4 |
| sum of the groups | 296.2 | 99.9% | 197.2 |
| VDD pin | 296.5 | 100% | |

The detector and phase latch still carry 36 fJ more than on the schematic, and the mode and reset
gates 20 fJ, which is the wiring of rstg, phase, phaseb and ph3 listed below.

layout/comparator.py now places each device and draws each wire at its own coordinates, with no
row placer or router. The cross-quads sit on the axis, the PMOS pair in a well of 46 um2 on ps. The
xp and xn tracks change sides at the axis (xp over a met3 jumper, xn through a met1 jog), so each
node's wiring is the mirror image of the other's. The logic is one row of standard-cell pairs under
the NMOS quad, and the latch, detector and output stages are mirrored below it. The cell is
15.9 um x 26.5 um (420 um2 against 1069 um2). Every figure below is from the extracted layout.

| run | drawing | energy at typical | note |
|---|---|---|---|
| build/e_before | 5d51b92, row placer | 409.2 fJ | rdy gate already removed |
| build/e_a1 | 0f18ea7, first hand drawing | 303.7 fJ | tail and precharge above the PMOS quad |
| build/e_a2 | phase on met3 over the logic pads, ph3 and rstg crossings apart | 297.8 fJ | |
| build/e_a3 | mirrored xp/xn tracks, XRP and XRN beside the columns in the logic row | 296.7 fJ | failed_checks 0, preamp_late_pct 1.24 |

The 270 fJ goal is not reached. The drawing carries 34.8 fF of rail-to-rail equivalent wiring
against 79.8 fF before (scripts/wiring_table.py, swings below), and four logic nets stay above
2 fF: rstg 5.35, phase 3.99, phaseb 3.51 and ph3 2.93 fF. rstg and phase run from the logic row
under the NMOS quad to the tail switches above the PMOS quad (about 12 um each), and rstg also spans
the row to the two reset devices. Moving the tail switches between the quads, next to the logic,
would shorten both by about 8 um. That was not tried.

Mirror symmetry, from the same extraction: xp and xn carry 7.21 and 7.30 fF, lp and ln 2.14 fF
each. Coupling differences of 0.02 fF or more remain from clk to xp/xn (0.033), ns to xp/xn
(0.024), lt to lp/ln (0.044) and phaseb to lp/ln (0.046). lp's and ln's cross connections in the
latch lie at two heights, so lt above favours ln and phaseb below favours lp. A version with each
cross connection half on each height (lp over a met3 jumper) added 0.23 fF to lp and was dropped.

cmp_noise on this drawing (signoff run of signoff/comparator.toml, build/signoff/comparator) gave
0.258 to 0.596 mV over the four corners, 0.596 mV at fast_low.

Wiring before (5d51b92) and after, each net's sum of extracted wiring capacitors and its swing
over VDD. Logic nets swing rail to rail; the preamp and tail nodes were read peak to peak from a
transient of the cmp_energy deck at typical, bidirectional mode, on the extraction of 0f18ea7
(build/swing).

| net | swing | before fF | after fF |
|---|---|---|---|
| ps | 0.22 | 20.92 | 11.22 |
| xn | 0.54 | 8.36 | 7.30 |
| xp | 0.54 | 8.18 | 7.21 |
| rstg | 1.00 | 7.29 | 5.35 |
| phase | 1.00 | 5.68 | 3.99 |
| phaseb | 1.00 | 8.76 | 3.51 |
| ph3 | 0.65 | 5.69 | 2.93 |
| ns | 0.16 | 9.35 | 2.39 |
| lp | 1.00 | 6.80 | 2.14 |
| ln | 1.00 | 6.93 | 2.14 |
| pre | 0.19 | 2.20 | 1.80 |
| lt | 0.66 | 3.19 | 1.67 |
| q | 1.00 | 7.03 | 0.88 |
| qb | 1.00 | 7.22 | 0.87 |
| lpb | 1.00 | 4.32 | 0.81 |
| lnb | 1.00 | 3.81 | 0.81 |
| pt | 0.33 | 0.01 | 0.45 |

## Limiter gates tied to vss through the substrate

The first hand drawing tied the gates of XMTP (the PMOS tail limiter) and XLT (the latch tail)
to small p taps of their own, which reached vss only through the substrate. Magic merges every p
tap into the substrate node, so LVS matched, but a connectivity check of the drawn layers without
the substrate found those two taps on nets of their own. The gates would follow the substrate's
bounce, and with it the tail currents. XLT's tie now lands on the right vss strap, and XMTP's runs
down on met3 to the left NMOS dummy, with a mirrored met3 line on the right. On the extraction,
cmp_energy at typical gives 296.2 fJ (was 296.7 fJ, build/energy_fix), failed_checks 0, and
cmp_noise 0.376, 0.263, 0.492 and 0.616 mV at the four corners (signoff run of
signoff/comparator.toml, which also passes DRC, LVS and its fault).

## Systematic offset from unequal preamp node wiring

On the first drawn comparator, cmp_energy decided +1 mV wrong in both modes. xp and xn had 11.5 and
13.3 fF of wiring, and different neighbours (xp ran beside lp, xn beside a vdd column). The preamp and
latch nodes now take mirrored met2 columns with two free columns on each side, share one track with
their partner where their spans do not cross, and alternate which net lies lower where they cross (the
second row of each cross-quad). The pair source ps runs up the symmetry axis. xp and xn now carry 8.3
and 8.6 fF with the same neighbours within 0.15 fF, and every decision of cmp_energy is right.

## Drawn comparator decides +0.1 mV wrong

cmp_delay decided at ±0.1 mV about zero. On the schematic it was right at every corner, but on the
extracted comparator the +0.1 mV decisions came out 0 at every corner. cmp_offset with no mismatch
gave a systematic offset of 0.59 to 0.89 mV on the drawn comparator, because the free logic around
the preamp and latch nodes is not mirrored (the ns, clk and vss columns lie on one side), so xp and xn
carry 8.31 and 8.55 fF and lp and ln 6.59 and 6.26 fF. Extra met2 on the lighter column was tried and
dropped, since the added length ran beside the other node and made the difference worse. The offset
is far inside the 5 mV row, and any real comparator has an offset of millivolts, so a decision at
0.1 mV about zero says nothing about its speed. cmp_delay now finds the comparator's own trip point
first, by bisection to 10 uV, and times the decisions at 0.1 mV either side of it. On commit
7bc5d70 the extracted comparator decides in 55.3, 119.3, 36.9 and 66.1 ns at typical, slow, fast and
fast_low (trip points 0.59, 0.49, 0.61 and 0.80 mV), inside the 200 ns budget.

## Late preamp charge on the drawn comparator

cmp_energy's hand-over check read 3.11% at slow (oneway mode, ±1 mV) and 3.34% at fast_low
(bidirectional, ±0.5 V) on the extracted comparator, against its 3% limit. Splitting the vddp
current by element showed that the tail was off and that the limiter refilled as on the
schematic (0.36 fC). The excess was displacement current. The met2 columns of xp, xn and ps
crossed the precharge row's vddp tap, li strip and met1 rail and a vddp track across its channel,
and XPO's vddp source lay under the xn column, so xp, xn and ps carried 0.43, 0.34 and 0.74 fF to
vddp. When the preamp nodes fall in the NMOS phase, all of that charge comes from vddp after the
hand-over (0.30 fC through xn and 0.20 fC through ps at +0.5 V and fast_low, 1.19 fC through xp
and xn in oneway mode at slow). The precharge row is now two segments. XPO and the only tap sit
out to the left under the vddp column, and XPP and XPN have no tap of their own, since their well
joins XPO's. The vddp column is held at its old place, because letting it follow the new rail
reshuffled the tail row's channel, put phaseb beside ps and cost 6 fJ. The coupling to vddp is now
0.11, 0.07 and 0.20 fF, and the check reads 1.27% at typical, 1.79% at slow, 2.02% at fast and
2.36% at fast_low (cmp_energy, extracted).
The worst decision at typical (+1.4 V) reads 463.44 fJ against 463.24 fJ before, while the other six
decisions and the mean fall (410.44 against 411.12 fJ). The window of that decision takes in the next
decision's input step, and the old layout's coupling from the inputs to vddp had returned 0.4 fC of
it to the supply pin. The noise fell to 0.405, 0.278, 0.521 and 0.767 mV.

## testmode probed a device by its schematic name

The first sign-off run with the drawn comparator stopped in testmode at both seeds. The bench prints
the threshold shift of the comparator's first device from the comparator-alone run and from the
macro, and it took that device's name from circuits/comparator.spice (xoi1). The extracted netlist
names its devices apart (x0, x1 and so on), so ngspice had no such device. The bench now takes the
first kit device of the comparator from the netlist that signoff hands it.

## Driver settling bench held the top plate through the sampler

At ss, -40 C, 1.98 V (make crossings) dacdrv_settle gave 0.43 LSB of error after 300 ns against
0.25 LSB, where it had given 1e-11 LSB before the sampler was bootstrapped. The bench held the top
plate at VCM through a sampler whose smp pin was tied to VDD. A bootstrapped switch charges its
capacitor only in hold, so with smp always high the fixture no longer held the top plate as it had
with the old switch. The top plate now floats from VCM with the sampler in hold, as it does whenever the
drivers step, and the bench settles to 1e-11 LSB at that crossing.

## Controller output smp timed as a rising-edge output

The first routed controller missed setup by 106 ns at smp. smp falls with sample_end, a register on
the falling edge of clk, but the constraints gave it the 0.6-period output delay of the registered
outputs, which leaves only 0.4 of the period from the rising edge. smp and cclk, which both change
on the falling edge, now share an output delay of 0.2 of the period, and the setup slack is 310 ns.

## Logic power several times the synthesised estimate

On the routed controller, OpenSTA gave 7.38 uW at the activity of the typical adc run, against
2.68 uW for the synthesised netlist. There were two causes. The stock clock tree of eight clkbuf_16
and a dummy load drew 2.4 uW at 960 kHz, and the synthesised estimate had annotated only the ports,
since read_vcd finds pins by name and left every register output to OpenSTA's propagation. The tree
is now built from clkbuf_2 without dummy loads (0.84 uW), and every register output takes its
activity from the VCD by instance name. The routed figure is 5.73 uW at typical against the 3 uW
budget line of sar_ctrl. The rest is the registers' own clock power (about 2 uW), the buffers the
flow adds and the wire capacitance, so the budget line would need fewer or gated registers. The
macro stays far inside the 25 uW row.

## Model codes against the transistor codes at typical

adc runs the model with noise off on its eight levels and prints the unrounded model code minus the
transistor code at each level. On commit 2564fc1 (`signoff sim` of adc at the four corners, extracted
comparator) the worst difference was 1.062 LSB at typical, at +1.018 V, against the 1 LSB row, and
0.704, 0.621 and 0.521 LSB at slow, fast and fast_low. The transistor code is an integer, so up to
0.5 LSB of every difference is its own rounding, and the model may be off by about 0.5 LSB at most.
At typical the differences run from -0.88 LSB below mid-scale to +1.06 LSB above it, so the model's
gain is about 0.14% above the transistors' there (0.04 to 0.09% at the other corners), against the
0.1% that the plan gives the model.

Three checks were run to find the cause, none of which is yet a fix:
- A static conversion of the macro at typical, with each level sampled and the DAC then set straight
  to the final state of the transistor code, the comparator held in reset. Its residue differed
  from the model's for the same state by 0.09 LSB at ±0.2 V and 0.28 to 0.33 LSB at ±1 to 1.4 V, with
  the model's code further from mid-scale. So part of the difference is static, as if the model
  carried 6 to 13 fF more top-plate capacitance than the conversion sees.
- The same with the comparator clocked after the DAC moved: the difference grew to 0.15 to 0.60 LSB,
  so the decisions themselves move charge on the floating top plates that the model leaves out.
- The charge sweep with ramps of 50 ns, 200 ns, 2 us, 20 us and 200 us: from 200 ns to 200 us the
  capacitance about VCM changed by under 2 fF, so no slow node of the comparator explains the
  static part. A sweep with the comparator clocked, read once a cycle in reset, scattered by tens of
  fF and was not used.
With the precharge row of the comparator redrawn, the CI run of commit 7bc5d70 gave 1.027 LSB at
typical (again at +1.018 V) and 0.641, 0.630 and 0.618 LSB at the other corners. The row stays in
signoff/pending with that figure. That was the first recorded attempt, the model as built.

### Cause

The PMOS input pair of the comparator sits in its own n-well on its tail node ps. While the
comparator is in reset the tail switch is off, so ps floats. It discharges through the pair towards
the lower gate plus a threshold and has nothing to charge it up again, so its voltage in hold is set
by the level just sampled. The pair's gate capacitance to that well couples each plate to it, in
accumulation on one side and near inversion on the other. The sweep of the top-plate charge sees ps
only along its own ramp, so no single curve from it holds for every sampled level. In a one-off deck
of the plates, samplers and comparator at typical (build/scratch/p14c, p04c and m14a, on the
netlists of commit 5d51b92, not a bench), ps sat at 0.12 V after a sample of +1.4 V and at 0.70 V
after +0.4 V, and one decision took it to 0.91 V. The final residue then differed from the
sweep-only model by -0.40 LSB at +1.4 V and -0.31 LSB at +0.4 V, which is the static part found
above. The decision moved both plates by 1.69 mV and their difference by under 1 uV, and three
decisions left the plates where one did, because every decision sets ps again and the plates near
VCM sit symmetrically about it. We did not see the 0.15 to 0.6 LSB that the clocked check above
found on the macro.

### Fix

The model takes two more terms from block runs of the plates, samplers and comparator of
sar_analog without its drivers, with the bottom plates on sources (benches/block_runs.py). Both runs
follow the frame's timing at the corner, and each level comes after one decision, as at the end of
the frame before it. The model turns the plates' voltages into charge with its own plate equation.

| term | block run | use in the model |
|---|---|---|
| hold charge, 13 levels from -1.45 to +1.45 V | sample the level, set the bottom plates straight to the final state of the code that the sweep alone gives, keep the comparator in reset, read the plates where the second decision would come | charge each plate carries beyond its sweep, against the sampled level, from the first DAC step on |
| decision charge, 11 levels from -1.4 to +1.4 V | sample the level with every bottom plate on VCM, decide once at the MSB's time, read the plates before the decision and one clock period later | charge the latest decision leaves on each plate, against its input, in place of the one before |

At typical the hold charge is -7.26 fC on P and +2.39 fC on N at +1.4 V, and +2.35 and -7.12 fC at
-1.4 V, which is 0.30 LSB at ±1.45 V and 0.52 LSB at ±1.0 V towards mid-scale. The decision charge
is +4.05 and +1.39 fC at +1.4 V (0.09 LSB) and 0.72 fC on both plates at 0 V (build/adc_typ1,
commit 017414d, extracted comparator). The two decks add about 104 s of CPU to adc's block runs at
typical (cpu_blocks_s 266.2 s in build/adc_typ1 against 161.9 s in build/adc_typ0) and 40 to 50 s
at the other corners (208.3, 200.5 and 214.2 s in build/adc_c1 against 160 to 168 s in the CI run
of commit 7bc5d70).

The static conversion is now `make static` (benches/static.py). The macro, with its drivers and with
sources in place of the logic, samples the eight levels of adc and ±1.4 V with the hold run's timing,
goes straight to the final DAC state of the model's code, which at the eight levels is the transistor
code of build/adc_typ0, and keeps the comparator in reset. On commit 017414d at typical
(build/static_typ0, extracted comparator) the model's residue is within 0.020 LSB of the macro's at
every level, and 0.020 LSB at ±1.4 V, against 0.343 LSB for the sweep alone:

| level (mV) | code | macro residue (LSB) | model | sweep alone |
|---|---|---|---|---|
| -1425.00 | 20 | -0.719 | -0.730 | -1.037 |
| -1400.00 | 28 | -0.075 | -0.095 | -0.413 |
| -1017.86 | 160 | -0.053 | -0.067 | -0.551 |
| -610.71 | 301 | +0.418 | +0.412 | -0.004 |
| -203.57 | 441 | +0.815 | +0.813 | +0.644 |
| +203.57 | 582 | -0.816 | -0.814 | -0.646 |
| +610.71 | 722 | -0.422 | -0.414 | +0.006 |
| +1017.86 | 863 | +0.042 | +0.053 | +0.561 |
| +1400.00 | 995 | +0.077 | +0.095 | +0.420 |
| +1425.00 | 1003 | +0.724 | +0.733 | +1.045 |

model_agree_lsb, the model's unrounded code against the transistor's integer code, worst of the
eight levels of adc (model against extracted comparator):

| run | typical | slow | fast | fast_low |
|---|---|---|---|---|
| sweep alone, commit 5d51b92 | 0.779 | 0.811 | 0.825 | 0.912 |
| hold and decision terms, commit 017414d | 0.473 | 0.467 | 0.752 | 0.814 |

The typical figure before is build/adc_typ0. The other figures before were not run on commit 5d51b92;
they are the sweep-alone model on the sampled levels and codes of build/adc_c1, which is the same
model as adc_typ0 ran and gives its figures there to the last digit. The figures after are
build/adc_typ1 and build/adc_c1. Each level's difference, in LSB from -95% to +95%:

| corner | -1425 | -1018 | -611 | -204 | +204 | +611 | +1018 | +1425 mV |
|---|---|---|---|---|---|---|---|---|
| typical, sweep alone | -0.779 | -0.355 | -0.696 | +0.074 | -0.141 | +0.672 | +0.256 | +0.723 |
| typical, with the terms | -0.473 | +0.128 | -0.280 | +0.243 | -0.310 | +0.252 | -0.252 | +0.411 |
| slow, sweep alone | -0.811 | -0.509 | -0.178 | +0.227 | -0.288 | +0.148 | +0.443 | +0.757 |
| slow, with the terms | -0.467 | -0.051 | +0.228 | +0.394 | -0.455 | -0.265 | -0.068 | +0.406 |
| fast, sweep alone | -0.544 | +0.264 | +0.106 | +0.045 | -0.066 | +0.825 | +0.706 | +0.661 |
| fast, with the terms | -0.603 | +0.317 | +0.177 | +0.080 | -0.103 | +0.752 | +0.649 | +0.724 |
| fast_low, sweep alone | -0.429 | -0.700 | -0.912 | +0.018 | -0.005 | -0.160 | +0.602 | +0.442 |
| fast_low, with the terms | -0.499 | -0.644 | -0.814 | +0.065 | -0.053 | -0.262 | +0.533 | +0.514 |

sndr at slow on commit 017414d gives 60.357 dB (build/sndr_slow1, 60.37 dB in the CI run of
7bc5d70). On copies of the same commit with each circuit fault applied it gives 49.76 dB with
cdac_missing_unit (build/scratch/fault_cdac/build/sndr_fault) and 47.85 dB with
sampler_small_boost (build/scratch/fault_sampler/build/sndr_fault), both below the 55 dB row.

At fast and fast_low the worst differences, 0.752 and 0.814 LSB, are 0.25 to 0.31 LSB beyond the
transistor code's own rounding. The static conversion at fast_low (benches/static.py through a
copy of signoff/donut_sar.toml with the static bench added, since benches/ranges.toml has no
fast_low corner; build/static_fl, commit 4c21ef4, extracted comparator) puts the model within
0.068 LSB of the macro at every level and 0.064 LSB at ±1.4 V, against 0.127 LSB for the sweep
alone. Reading the hold run's plates at the time of the last decision instead of the second moved
the hold charge at fast_low by up to 6 fC, nearly all of it common to both plates, and the worst
difference of build/adc_c1 by 0.002 LSB (a one-off variant of the hold run in
build/scratch/late_fast_low_8.0, not a bench). So the rest at the fast corners is not in the hold
state. It comes from the conversion's own dynamics, which neither block run sees: the DAC steps in
the shorter high phase of the 55% duty cycle, or the decisions on the macro with its drivers. We
did not run a check that separates the two.

## Capacitor array

### Via2 beside the capm

The first drawing put each bottom plate's via2 on its tab with its edge exactly 0.1 um from the
capm. KLayout's deck passed it, but Magic's rules (capm.8) flagged all 708 of them, since Magic
grows a via2 to its contact size before it measures. The via2 moved 60 nm further out on the tab
(0.16 um from the capm, still 0.09 um inside the met3), and both decks pass.

### Substrate left floating

Magic extracted 416 fF from the plates and wires to a node named untied_substrate, which the
extracted subcircuit kept as an internal node. In a simulation those capacitors hang in series
on a floating node and vanish, so the top plate's 55 fF to substrate would not load it at all.
The array got a p-tap rail below its bus, on a new last port vss, and every instance of cdac
(sar_analog.spice, sampler_hold.sp, sampler_ron.sp, dacdrv_settle.sp) ties it to ground. The
schematic's vss reaches no device.

### Fault slip too small on met1

A first cut of the planted slip ran e5's route on met1 under the bottom met4 strap across the
whole array. Extraction gave only 2.5 fF more between top and e5, because the met2 tracks that
cross the gap shield most of it, and sndr_slow would not have moved past its row. The slip was
redrawn on met3 along both strap gaps, which adds 22.5 fF (about one unit) and takes sndr at slow
to 50.2 dB.

### Model agreement at fast on the extracted arrays

With both arrays simulated from their extraction (commit a07b388), adc gives model_agree_lsb of
0.467 LSB at typical (build/adc_typical) and 1.204 LSB at fast (build/adc_fast), against 0.518 and
0.803 LSB in the CI run of 921f285 on the schematic arrays with their wire estimates. The row's
limit is 1 LSB, so it is missed at fast. Slow and fast_low were not run on the extracted arrays.
Each level's difference, model less transistor, in LSB from -95% to +95%:

| corner | -1425 | -1018 | -611 | -204 | +204 | +611 | +1018 | +1425 mV |
|---|---|---|---|---|---|---|---|---|
| typical | +0.392 | -0.467 | -0.320 | -0.105 | -0.149 | +0.065 | +0.202 | +0.466 |
| fast | -0.167 | -0.653 | +0.081 | -0.345 | +0.059 | +0.646 | +0.562 | +1.204 |

The model now sees the whole plate at 181.4 fF at VCM at typical and 159.7 fF at fast (134.9 fF
at 0 V and 215.2 fF at 2 VCM), against 102 fF at fast before, since the array's own 87.5 fF
replaced the 30 fF estimate. The element couplings (494.3 fF a side) are in the ratios, not in
that curve. At fast the difference is far from symmetric about mid-scale (+1.204 LSB at +1425 mV
against -0.167 LSB at -1425 mV), so it is not a plain gain error of the model.

The static conversion on the extracted arrays (make static and make static_fast, commit a07b388's
drawing, build/static_typical and build/static_fast) puts the model's residue within 0.019 LSB of
the macro's at every level at typical and within 0.004 LSB at fast (0.051 LSB for the sweep
alone at fast). So the sampled charge, the plate's curve and the hold term account for the whole
static state of both plates at fast, and the 1.2 LSB that the model misses there arises during
the conversion itself: in the decisions or in the DAC steps, which the static check leaves out.
We did not run a check that separates the two at this point. The clocked checks under "Model"
below did, and found the cause in the bench's read of the sampled level, not in the model.

## Drawn sampler

### MIM landings too close to the bottom plates

The first drawing landed ct and gs on met3 pads 0.3 um from the bottom plates of XCB and XCR.
KLayout's deck wants 1.2 um from a bottom plate to other met3 (capm.2b) and Magic 1.34 um from
capm (capm.11); the pads were also under the met3 minimum area and short of the via3 enclosure.
The landings are now 0.5 um pads at least 1.2 um from each plate, reached on met4 tabs, and XCR
moved right to make room for the gs landing. The taps' contacts were also off the 5 nm grid where
a tap's middle fell on an odd nanometre, so each tap's end is trimmed to put its middle on the grid.

### Gate stress on the extracted sampler

On the schematic the largest gate voltage of sampler_ron stays 21 to 33 mV inside VDD + 0.1 V.
The first drawing (g between hs and jg on the first channel, between jg and cb on the second)
gave -0.089 V of margin at typical. When track starts, g, which only the minimum XMGD1/XMGD2 stack
holds, dipped 90 mV below vss as jg and cb moved beside it, and XMCH's gate came 1.99 V from its
source or drain; late, between smp and hs, rose to 1.90 V. With g and late moved between quiet
tracks (vdd, gs, cb, vss), g dips 37 mV at typical and 57 mV at slow, and the margin is -0.029,
-0.037, -0.007 and -0.005 V at typical, slow, fast and fast_low (extracted, build/signoff_sampler
at 584e7c4). XMCH is still the device that sets it: at typical, 0.2 ns after smp starts to rise,
cb has risen 95 mV, ct follows it to 1.888 V, 88 mV above vdd, and g is 37 mV below vss. 

The charge comes from jg. It sits at vdd in hold, and when smp rises XMJN2 joins it to cb, which
only the long XMBG holds. cb rises about 0.1 V in 0.2 ns and XCB carries ct with it, faster than the
2 um XMCH can pull ct back to vdd. We tried the following on the extracted netlist of 584e7c4,
reading ct - g over the stress fixture (build/stress). The limit is 1.9 V at typical and 1.72 V at
slow.

| change | typical (V) | slow (V) |
|---|---|---|
| none | 1.929 | 1.757 |
| 30 fF from cb to vss | 1.909 | |
| 100 fF from cb to vss | 1.887 | |
| 130 fF from cb to vss | | 1.717 |
| 200 fF from cb to vss | | 1.709 |
| XMBG 1/0.5 um | 1.914 | |
| XMGD1 and XMGD2 0.84 um | 1.921 | 1.743 |
| the same with 130 fF on cb | | 1.697 |
| XMCH 4 um | | 1.721 |
| XMCH 6 um | | 1.702 |

A capacitor on cb was then drawn as a second MIM (XCS, 5.8 um x 18 um, about 0.2 pF to vss)
sharing XCB's bottom plate. It failed at the other edge: when hold starts, g falls within a
nanosecond while cb, now held by its own capacitance, leaves the input only through XMBG, so ct
stays high. ct - g reached 2.26 V at typical and the margin fell to -0.364, -0.461, -0.241 and
-0.275 V at the four corners (build/signoff_xcs, not committed). The drawing also broke met4 spacing
and the via3 grid.

Widening XMCH works at both edges, since it only pulls ct to vdd while g is low. At 6 um, in three
2 um fingers, the margin is +0.023, +0.003, +0.019 and +0.027 V (build/signoff_mch6, not
committed), but XMCH then leaks ct away during track at ff, and the drive at 1.5 V falls to
0.7995 VDD at fast_low, below the 0.8 VDD rule of the bootstrap capacitor. XMCH is now three
1.5 um fingers (4.5 um). The margin is +0.012, +0.0027, +0.019 and +0.027 V at typical, slow,
fast and fast_low, the drive at fast_low 0.811 VDD and the on-resistance there 856 ohm (extracted,
build/signoff_sampler_xmch at cbfa445). At slow the margin is 2.7 mV with 4.5 um and with 6 um
alike, so another gate sets it there, and which one has not been read out yet.

### Feedthrough from vin to the held plate

The first two drawings ran top on the last track of each channel, beside vin. sampler_hold's step
of the held difference when the inputs swap in hold went from 0.0003 LSB on the schematic to 0.050
to 0.070 LSB extracted. top now takes the first track of each channel, next to smpb, which does
not move in hold, and its coupling to vin fell to 0.23 fF. The feedthrough is 0.019 to 0.027 LSB
(build/signoff_sampler at 584e7c4).

### The droop row judged on the schematic

With the cdac listed as a cell without a layout, signoff judged sampler_droop as met on the
schematic and failed it, although the sampler in the bench was the extracted one. The arrays are
the bench's load, so signoff/sampler.toml first read circuits/cdac.spice through spice.include and
listed the sampler alone. That schematic had lost its wire estimates, so the load was about 0.58 pF
lighter than the drawn array. Now that the array is drawn, signoff/sampler.toml lists it with its
layout, the rows keep cell = "sampler", and both are judged on the extraction (droop 0.0020 to
0.0058 LSB, stress margin 5.3 to 25.8 mV, build/sampler_cdac_load at 1afbd1b).

### No drawn slip turns a row

The planted sampler fault used to shrink XCB in the schematic, which no bench reads once the
sampler is drawn. Its drawn replacement must be something LVS cannot see, and we found no such slip
of a credible size that turns either row.

- sampler_droop is the difference of the two samplers' droops with the whole range across the open
  switches. Only leakage between vin and top changes it. A stray capacitor carries no current, and
  nothing in sampler_hold moves during the droop window, so a coupling of the held plate to any
  node of the cell moves both plates alike and cancels. The layout levers that LVS misses are the
  fingering and the junction areas. On the schematic at fast_low, XMN in four 0.5 um fingers gives
  0.047 LSB (two 1 um fingers 0.005 LSB, one 2 um finger 0.012 LSB), and 100 um2 more n+ on top
  adds 0.044 LSB, so turning the row takes about 220 um2 of drain diffusion.
- sndr_slow reads the sampler through its on-resistance block run. On the schematic at slow, extra
  gs load to vss of 50, 100, 130 and 150 fF gives 60.32, 58.80, 30.79 and 9.88 dB against 60.33 dB,
  and 170 fF leaves the switch open at the end of the block run's track, so that bench stops with an
  error rather than a figure (build/gsfault). A met2 plate of gs under XCB over a met1 plate of
  smpb (40.7 fF to smpb, 26.8 fF to cb) gave 60.31 dB against 60.34 dB clean on the extracted
  sampler of 2bce039 (build/scratch_fault/build/sndr_fault, build/sndr_clean). A gs stray of about
  120 fF, over 1 mm of met1, would be needed.
- A gate capacitor on gs with both sides on vss, which might have passed as a shorted dummy, is
  compared by LVS: netgen reports the extra nfet gates on gs.

The stress row became the one that a drawn slip turns (below).

Two more slips were drawn and extracted in scratch copies, of 7ae7614 (build/fault4) and of cbfa445
(build/fault5).
XMN in four 0.5 um fingers with top on the three outer diffusions passes LVS, since netgen merges
the parallel fingers, and gives 0.0035, 0.0027, 0.048 and 0.047 LSB of droop at typical, slow, fast
and fast_low. Adding XMP in two 1 um fingers with top outside gives 0.0044, 0.0033, 0.049 and 0.048
LSB, so the PMOS adds nothing. Both leave the 0.1 LSB row met. The four narrow fingers raise the
on-resistance at slow from 764 to 891 ohm. sndr_slow was not run on it, because 891 ohm on the
8.5 pF top plate still settles in about 200 time constants of the 1.5 us track.

### XMCH in the schematic as drawn

The schematic held XMCH as one 4.5 um device while the drawing has three 1.5 um fingers, which
fall in another model bin. XMCH is now three instances, XMCH1 to XMCH3, each with the junction
areas of the extraction (the outer fingers carry the 0.645 um2 end diffusions on ct). LVS passes,
and the benches read the extracted netlist, so the change does not reach the figures. The stress
margin then became the gating row sampler_stress (at least 0 V at every corner), and the run ends
in SIGNOFF PASS with +0.0120, +0.0027, +0.0196 and +0.0271 V at typical, slow, fast and fast_low
(extracted, build/signoff_sampler_gate at e365e06).

### The drawn fault: g between jg and cb

With the stress row gating, the slip of the first drawing is a fault that LVS cannot see.
tests/faults/sampler_g_route.patch lists g's track between jg and cb in the track order of both
channels. The devices and connections do not change, so DRC and LVS pass on the faulted copy
(build/scratch_g/build/lvs_fault). At e7d10e1 the faulted copy gives -0.0339, -0.0449, -0.0089
and -0.0088 V of stress margin at typical, slow, fast and fast_low, and `signoff run
signoff/sampler.toml` ends in SIGNOFF PASS with the fault caught (build/signoff_sampler_fault2).

### Gate stress at ss, -40 C, 1.98 V

Cause: between the corners, at ss, -40 C and 1.98 V, the margin was -2.6 mV (extracted, e365e06,
`signoff sim signoff/sampler.toml sampler_ron --corner slow --at vdd=1.98`). At the start of the
second track (3.3 us) g dips 43 mV below vss while ct stands 60 mV above vdd, so g - ct reaches
2.083 V against 2.08 V. The same happens in both stress fixtures (build/cross, base.log).

Fix: XMGD1 and XMGD2 were widened from 0.42 to 0.84 um, which holds g closer to vss. On the
extracted netlist of e365e06 with only those two widths changed, the margin at the crossing went
to +7.6 mV (build/cross, gd084.log). In the drawing the pair left XIN's strip for a strip of its
own, and the gs column moved 0.3 um left, because the rise of gs from XMGS1 landed 30 nm from its
via pad and Magic and KLayout reported met1 spacing. At cc6979e the crossing gives +0.0075 V
(build/cross_sim). At the four corners the margin is +0.0180, +0.0053, +0.0181 and +0.0258 V, the
droop 0.0024, 0.0017, 0.0060 and 0.0048 LSB, the on-resistance 646, 769, 596 and 860 ohm and the
injection 0.036, 0.018, 0.066 and 0.074 LSB (build/signoff_sampler_final3 at cc6979e). The
fault still turns the row there: -0.0174, -0.0210, +0.0021 and +0.0007 V at the four corners, so
the run ends in SIGNOFF PASS with the fault caught. sndr_slow was not run on this drawing.

## Repaired comparator drawing

The drawing of 921f285 was repaired as DR37 to DR40 ask, and its energy then rose above the 300 fJ
row. These are the changes, the failures met on the way and the attempts on the 270 fJ goal. Every
figure below is from the extracted layout at typical unless a corner is named. The before column is
the drawing of 921f285 (extraction build/before_signoff at 0779ffb, which draws the same cell,
cmp_energy build/e_before); the after column is commit 3f90cbb (extraction build/e_r4).

The drawing now has these parts:

- clk comes from its pin at the bottom edge on met4 up the axis, over the centres of both xp/xn
  crossings, to the precharge gates. The logic row's two clk gates are fed from a met4 track over
  their pads.
- The input straps between the quads are mirror images: each side gathers its gates on li and
  crosses the axis on met1 to the other side's column, inn on the upper track and inp on the lower.
  inp and inn leave on one met1 track at the same height to the left and right edges, which face
  the arrays.
- The logic row has a met1 vss rail on its tap strip. The NMOS quad's taps (with the dummies tied
  to them on li) and both limiter ties reach the two met2 vss straps directly, and the straps join
  the logic rail and the latch's vss rail.
- The cell has pin shapes on met1, met2 and met4 with labels, and a prBoundary of
  16.4 um x 26.57 um (435.7 um2, was 420.1 um2). vddp, vss and vdd run across the cell as met1
  straps with a pin at each end. q (met1), clk and oneway (met4) leave at the SR latch's end.

### Energy above 300 fJ on the repaired drawing

Cause: the first repaired drawing (6d3c985, cmp_energy build/e_r1) gave 304.2 fJ with 36.95 fF of
rail-to-rail equivalent wiring. clk ran on met3 beside phase's riser and over the logic pads, phase
rose on met2 across the new met1 tracks, and the new routes of onewayb, q and the inputs added
wiring to rstg, q, xp and xn.

Fix: clk moved to met4, phase went back to met3, the xp/xn crossings kept their met3 jumpers, q
leaves through a gap in the lower vdd rail's met1 (the tap's li carries vdd across the gap), and
the NMOS stubs were kept to the pairs. 299.76 fJ at 3f90cbb (build/e_r4), so the row holds with
0.24 fJ of margin.

### Inputs shorted by a reused name

The first edge tracks of inp and inn used a variable that a loop above had already set to 0, so
both tracks ended at the axis and LVS found inp and inn shorted. The edge coordinate got its own
name.

### Attempts on 270 fJ

| attempt | drawing | equivalent wiring fF | with clk fF | cmp_energy fJ | run |
|---|---|---|---|---|---|
| before | 921f285 | 34.87 | 41.82 | 296.23 | build/e_before |
| 1 | 6d3c985, repairs as first drawn | 36.95 | 44.77 | 304.16 | build/e_r1 |
| 2 | 3590fb8, clk on met4, phase on met3 | 36.42 | 43.70 | 300.47 | build/e_r2 |
| 3 | 11cee0a, crossing jog beside the axis, preamp columns 160 nm wide | 36.29 | 43.57 | 302.69 | build/final_energy |
| 4 | 3f90cbb, q through the vdd rail, stubs back to the pairs | 36.28 | 43.56 | 299.76 | build/e_r4 |

Attempt 3 shows that a 0.1 fF change in the equivalent wiring can move the worst decision by 2 fJ
either way, so changes below about 0.5 fF are not worth a run. Further variants were only
extracted and were not simulated: rstg's run moved over the PMOS row (36.57 fF), q on met4 beside
clk (36.55 fF), onewayb straight up with a twin on oneway (36.40 fF), and the vss straps stepped in
to ±6.0 um (36.25 fF). None comes near the 26.7 fF that 270 fJ needs.

We take the 270 fJ goal as out of reach on this floorplan. The repairs themselves cost about
1.4 fF, and the savings that remain need the tail switches moved between the quads and rstg's run
to XRP and XRN shortened, which is a new floorplan rather than a change of routes. The
signoff/pending row comparator_drawing:energy_margin holds the best figure.

### Wiring and couplings before and after

Each net's sum of extracted wiring capacitors (scripts/wiring_table.py). clk is listed apart,
since the cclk driver charges it.

| net | swing | before fF | after fF |
|---|---|---|---|
| ps | 0.22 | 11.43 | 11.57 |
| xn | 0.54 | 7.35 | 7.73 |
| xp | 0.54 | 7.26 | 7.71 |
| rstg | 1.00 | 5.35 | 5.49 |
| phase | 1.00 | 3.93 | 4.20 |
| phaseb | 1.00 | 3.51 | 3.57 |
| ph3 | 0.65 | 2.93 | 3.03 |
| ns | 0.16 | 2.39 | 2.39 |
| lp | 1.00 | 2.14 | 2.17 |
| ln | 1.00 | 2.14 | 2.17 |
| pre | 0.19 | 1.83 | 1.81 |
| lt | 0.66 | 1.67 | 1.69 |
| q | 1.00 | 0.88 | 1.14 |
| qb | 1.00 | 0.87 | 0.90 |
| lpb | 1.00 | 0.81 | 0.83 |
| lnb | 1.00 | 0.81 | 0.82 |
| rail-to-rail equivalent | | 34.87 | 36.28 |
| clk (cclk driver) | 1.00 | 6.94 | 7.28 |

Couplings onto xp/xn and lp/ln whose two sides differ by 0.02 fF or more. A mirrored net is set
against its twin (inp onto xp against inn onto xn).

| pair | net | before fF | after fF |
|---|---|---|---|
| xp/xn | onewayb | 0.002 / 0.346 | 0.113 / 0.127 |
| xp/xn | inn onto xp, inp onto xn | 0.291 / 0.159 | 0.195 / 0.201 |
| xp/xn | inp onto xp, inn onto xn | 0.980 / 1.040 | 1.217 / 1.204 |
| xp/xn | clk | 0.246 / 0.213 | 0.160 / 0.153 |
| xp/xn | oneway | 0.126 / 0.180 | 0.079 / 0.197 |
| xp/xn | vss | 3.171 / 3.068 | 3.372 / 3.330 |
| xp/xn | vdd | 0.126 / 0.083 | 0.113 / 0.075 |
| xp/xn | ps | 0.590 / 0.594 | 0.574 / 0.601 |
| xp/xn | ns | 0.176 / 0.152 | 0.175 / 0.149 |
| lp/ln | phaseb | 0.177 / 0.131 | 0.177 / 0.131 |
| lp/ln | lt | 0.088 / 0.132 | 0.088 / 0.132 |
| lp/ln | vss | 0.920 / 0.946 | 0.917 / 0.946 |
| lp/ln | vdd | 0.335 / 0.312 | 0.335 / 0.312 |

oneway is static in a conversion, so its 0.117 fF acts as a fixed load difference, as the
supplies' do. Most of it is oneway's riser at x = 1.65 um, which crosses xn's track between the
NMOS rows but passes beyond the end of xp's. The lp/ln rows come from the latch, which was not redrawn.

clk now carries 0.160 and 0.163 fF to inp and inn (was 0.313 and 0.371). The vss line that the
plan puts between clk and the input straps is not drawn: clk crosses the straps on met4 over met1,
and a shield there would need a vss piece on met2 or met3 on the axis with no vss route to reach
it. The comparator_drawing:clk_shield row of signoff/pending records it.

### Rows and checks before and after

Before is the drawing of 921f285 (noise from the signoff run build/before_signoff at 0779ffb, the
other figures from the notes above and the runs named there); after is 3f90cbb. Every figure is
from the extracted layout.

| figure | limit | before | after | after run |
|---|---|---|---|---|
| cmp_energy at typical | 300 fJ | 296.23 fJ | 299.76 fJ | build/e_r4 |
| cmp_energy at slow, fast, fast_low (no row) | | 202.9, 527.7, 319.2 fJ (c5d91fa) | 205.6, 532.1, 322.3 fJ | build/final2_corners |
| preamp_late_pct at typical, slow, fast, fast_low | 3% | 1.23% at typical, under 3% at all | 1.23, 1.67, 2.13, 2.56% | build/e_r4, build/final2_corners |
| cmp_noise at typical, slow, fast, fast_low | 1.0 mV | 0.376, 0.263, 0.492, 0.616 mV | 0.266, 0.181, 0.334, 0.379 mV | build/final_signoff2 |
| cmp_delay at typical, slow, fast, fast_low | 200 ns budget | 29 to 94 ns | 44.4, 95.2, 29.6, 52.7 ns | build/final2_delay_typ, build/final2_corners |
| trip point of cmp_delay at typical | | 0.59 mV (7bc5d70) | 0.044 mV | build/final2_delay_typ |
| cmp_offset sigma, 40 seeds | 5 mV | about 3.6 mV | 3.66 mV (-9.93 to +6.42 mV) | build/final_offset |
| area inside the boundary | | 420.1 um2 (no boundary) | 435.7 um2 | |

The noise fell at every corner although xp and xn gained 0.4 fF of wiring. We did not separate the
cause. The trip point of cmp_delay, which is the systematic offset, fell from 0.59 mV to 0.044 mV
with the mirrored straps. `signoff run signoff/comparator.toml` passes on 3f90cbb (DRC, LVS,
extraction, cmp_noise at every corner, and the layout fault cut again, which turns LVS from pass
to fail). make energy_split was not run on the repaired drawing.

## Model

### Agreement at fast: the sampled level read on the sampler's edge

The 1.204 LSB of adc at fast on the extracted arrays (build/adc_fast, commit a07b388) is not charge
that the model misses. adc fed the model the input pins at the first time point after smp crossed
VDD/2, and by then the sampler's turn-off had already kicked both pins through their 100 ohm
sources. The model now reads the pins 5 ns before smp falls, as the static conversion does.

We first checked the conversion's dynamics in one-off decks, not benches, of the whole analog
macro with its drivers at fast (ff, 85 C, 1.98 V, cap low, extracted comparator and arrays of commit
7f5364b), with sources in place of the logic. Each deck converts +1425, -1425 and +1017.86 mV
along the decisions that the transistors took in build/adc_fast (codes 1006, 16 and 865) and
reads both plates 5 ns before each of the ten decisions. The model, on the block-run files of
build/adc_fast, was given the same decisions and the level each deck sampled. Model less macro, in
LSB, before the last decision:

| deck (build/scratch/exp/) | DAC | comparator | +1425 | -1425 | +1017.86 mV |
|---|---|---|---|---|---|
| f_clocked | steps as in the frame | ten decisions | -0.003 | +0.001 | -0.003 |
| f_reset | steps as in the frame | in reset until the last | -0.001 | -0.000 | -0.002 |
| f_final_clocked | straight to the final state | ten decisions | -0.002 | -0.000 | -0.002 |

Before every other decision the difference stays within 0.035 LSB when clocked. The decisions
move both plates together by 1.73 mV more than the model has them (0.88 mV at +1017.86 mV),
with no effect on their difference. So the DAC steps, the drivers and the comparator's decisions
at fast are all in the model to 0.005 LSB. At +1425 mV the macro's plates sit 0.252 LSB above
the last threshold, which puts the model's unrounded code at 1006.673, not 1007.204.

The difference came from the level. In the waves of build/adc_fast the pins' differential at the
point adc read differs from its value 5 ns earlier by -0.92, -1.32, -0.76, -0.24, +0.22, +0.77,
+1.45 and +1.42 mV from -1425 to +1425 mV (one LSB is about 2.9 mV), and in build/adc_typical by
-0.61 to +0.63 mV. The pins rise within 20 ps of the crossing and the point read lies 2 to 17 ps
after it, so the error follows the time step as well as the level. 5 ns before the edge the
differential is within 3 uV of the source level at both corners. The kick grows with VDD, since
the bootstrapped gate swings with it: in build/scratch/exp/k_fast and k_fast_low (the f_reset deck
at 1.98 and 1.62 V, pins read 120 ps into the 200 ps edge) it is +1.39 and +0.73 mV at +1425 mV, and
-1.31 and -0.72 mV at -1425 mV.

Fed the level 5 ns before the edge, the model gives on the same waves and block-run files (no new
simulation), model less transistor in LSB:

| corner | -1425 | -1018 | -611 | -204 | +204 | +611 | +1018 | +1425 mV | worst |
|---|---|---|---|---|---|---|---|---|---|
| fast, read on the edge | -0.167 | -0.653 | +0.081 | -0.345 | +0.059 | +0.646 | +0.562 | +1.204 | 1.204 |
| fast, read 5 ns before | +0.175 | -0.307 | +0.360 | -0.256 | -0.021 | +0.505 | +0.025 | +0.673 | 0.673 |
| typical, read on the edge | +0.392 | -0.467 | -0.320 | -0.105 | -0.149 | +0.065 | +0.202 | +0.466 | 0.467 |
| typical, read 5 ns before | +0.494 | -0.286 | -0.168 | -0.058 | -0.198 | -0.090 | +0.004 | +0.356 | 0.494 |

benches/adc.py now reads the sampled level with donut_sar.waves.held_level, 5 ns before each
sampling instant. The block runs and the model are unchanged. adc on commit 79e9029 gives the
same transistor codes as before and model_agree_lsb of 0.673 LSB at fast (build/adc_fast_fix) and
0.494 LSB at typical (build/adc_typical_fix), the figures of the table above to the last digit.
The block runs took 266.5 and 254.2 s of CPU against 209.3 and 198.8 s in build/adc_fast and
build/adc_typical, with the same decks on a more loaded machine. At fast_low the same commit gives
0.497 LSB (build/adc_fast_low_fix, worst at +610.71 mV).
At slow it gives 0.420 LSB (build/adc_slow_fix), so the row is met at all four corners.

The 0.673 LSB at +1425 mV is 0.17 LSB beyond the transistor code's own rounding. The plates of
f_clocked sit 0.252 LSB above the last threshold there, 0.18 LSB above the comparator's offset,
and yet build/adc_fast decided low. The same deck run with +1017.86 mV first and the
comparator's output saved (build/scratch/exp/q_fast) decides as the transistors did at every step
of +1017.86 mV (865) and of +1425 mV up to the last, where it decides high (1007), as the model
does. So with sources in place of the logic the macro and the model agree, and what moves the
last decision in adc is still open. The frame before differs (the input steps to the next level
in mid-conversion in adc), and so do the cosimulated logic's edges.

# donut-sar

donut-sar is a 10-bit, 80 kS/s differential SAR ADC hard macro for SKY130 sensor nodes. It draws
well under 25 uW from 1.8 V, samples the input through bootstrapped switches on the top plates of
two 10.2 pF capacitor arrays,
and switches them around VCM so that the comparator's input common mode stays at 0.75 V. Its
comparator is a bi-directional dynamic comparator: a PMOS pair charges the preamp nodes up from
ground, and at half VDD a phase latch hands over to an NMOS pair and the regenerative latch, which
keeps the noise of a discharge-only preamp for about half its energy. A production test mode holds
the DAC at a code and puts every comparator decision on DOUT[0], so a tester can read the offset.

```
 VINP ──[sampler P]──┬── top_p ──────────────┐
                     │ [cdac P] ◄─[13 drivers P]◄─┐         ┌───────────────┐
                     │                        [comparator]─q─►│  sar_ctrl     │──► DOUT[9:0], EOC
                     │ [cdac N] ◄─[13 drivers N]◄─┤         │  (SV, 960 kHz)│◄── CLK, RST_N, TM, DTEST[9:0]
 VINN ──[sampler N]──┴── top_n ──────────────┘  up[12:0],dn[12:0],smp,cclk └───────────────┘
 VREF 1.5 V and VCM 0.75 V feed the drivers; VDD 1.8 V, VSS
```

## Results

The figures below are from `.ci/run` on a clean clone of commit a5d9bfd with an empty HOME
(`signoff run` on signoff/comparator.toml, cdac.toml, sampler.toml and donut_sar.toml, run folders
build/signoff/comparator, build/signoff/cdac, build/signoff/sampler and build/signoff/donut_sar).
Every figure agrees with the runs on b5e9ce5, 1afbd1b and 64fc3ab to the digits shown here.
In those runs the comparator, both arrays and both samplers are their extracted layouts, and the
drivers are schematics with junction areas and estimated wire loads. signoff labels the macro's
rows "on the schematic" because the drivers are not drawn. The sndr rows and model_agreement come
from the model, with its parameters from block runs of the same netlists at the same corner.

| row | figure | source | typical | slow | fast | fast_low | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| conversion_typical, conversion | adc.inl_lsb | extracted comparator, arrays and samplers | 0.00 LSB | 0.39 | 0.45 | 0.31 | 2 LSB | 1.55 LSB |
| gain_error (reported) | adc.gain_error_pct | extracted comparator, arrays and samplers | 1.46% | 1.23 | 1.75 | 1.84 | none | |
| model_agreement | adc.model_agree_lsb | model against the same | 0.418 LSB | 0.474 | 0.717 | 0.570 | 1 LSB | 0.283 LSB |
| power | adc.power_uw | extracted blocks, routed logic | 6.79 uW | 5.47 | 13.52 | 10.07 | 25 uW at typical | 18.2 uW |
| comparator_noise | cmp_noise.noise_mv | extracted | 0.266 mV rms | 0.181 | 0.334 | 0.379 | 1.0 mV rms | 0.621 mV |
| comparator_offset | sigma of 40 seeds | extracted | 3.66 mV | | | | 5 mV | 1.34 mV |
| comparator_energy | cmp_energy.energy_fj | extracted | 299.76 fJ | | | | 300 fJ at typical | 0.24 fJ |
| preamp_energy (stretch) | cmp_energy.preamp_ratio_pct | extracted | 40.9% | 55.5 | 36.0 | 44.6 | 60% | 4.5 points |
| testmode_offset | worst of 2 seeds | extracted blocks | 0.339 mV (0.339 and 0.057) | | | | 1.0 mV | 0.661 mV |
| sndr_slow | sndr.sndr_db, worst of 20 draws | model | | 60.35 dB | | | 55 dB | 5.35 dB |
| sndr_typical (stretch) | sndr.sndr_db, worst of 20 draws | model | 60.09 dB | | | | 58 dB | 2.09 dB |
| logic_bench | logic.failures | RTL in Icarus | 0 | | | | 0 | |
| logic_reset | logic.unknown_outputs | RTL in Icarus | 0 | | | | 0 | |
| flow_routing | flow.route_violations | routed sar_ctrl | 0 | | | | 0 | |
| flow_setup | flow.setup_slack_ns, slow and fast, 5% derate | routed sar_ctrl | 310.08 ns | | | | 0 ns | 310.08 ns |
| flow_hold | flow.hold_slack_ns, slow and fast, 5% derate | routed sar_ctrl | 0.114 ns | | | | 0 ns | 0.114 ns |

The drawn blocks' own rows, each on its extracted layout alone (the sampler's rows with the
extracted arrays as its load):

| row | configuration | typical | slow | fast | fast_low | limit | worst margin |
|---|---|---|---|---|---|---|---|
| cdac_top_parasitic | signoff/cdac.toml | 87.5 fF | 87.5 | 87.5 | 87.5 | 150 fF | 62.5 fF |
| sampler_droop | signoff/sampler.toml | 0.0020 LSB | 0.0016 | 0.0058 | 0.0046 | 0.1 LSB | 0.094 LSB |
| sampler_stress | signoff/sampler.toml | +18.0 mV | +5.3 | +18.1 | +25.8 | 0 V | 5.3 mV |

At typical the eight codes step by exactly 141, so the best-fit line passes through every code.
Every binding row is met. comparator_energy has only 0.24 fJ of margin, where the drawing plan
asks for 270 fJ, and signoff/pending keeps that target and the drawing's other open targets
(logic nets under 2 fF, coupling symmetry within 0.02 fF, a vss line between clk and the input
straps) as project rows. The array's row has no corner in it, since the wiring's capacitance
comes from one extraction and the MIM units are subtracted at each corner's value.

The power at typical is 1.07 uW of analog power (VDD 0.40, VREF 0.67, VCM 0.00 uW) and 5.72 uW
of logic power from OpenSTA on the routed sar_ctrl at the run's activity, with every register's
activity from the VCD. The logic misses its budget line, and the macro stays far inside the 25 uW
row. The whole top plate beyond its units and element couplings, as the model takes it at VCM,
is 181.2 fF at typical, 185.0 fF at slow, 159.5 fF at fast and 161.5 fF at fast_low, under the
3% of the array at cap low (255 fF) that keeps the ±95% levels inside the DAC's range. The input
range left is 98.14, 98.36, 98.08 and 98.05% of full scale. The routed sar_ctrl has 363 cells in
3558 um2.

### Model

In the CI run on b5e9ce5, on the extracted arrays and samplers, the model's 20 draws give 60.35 dB
at worst and 60.44 dB at the median at slow, and 60.09 and 60.17 dB at typical. At slow its budget
lines in the worst draw are 0.859 mV of quantization, 0.182 mV of comparator noise, 0.107 mV of
capacitor mismatch and 0.247 mV from the top plate against voltage, 0.918 mV in all; kT/C and
sampler tracking print 0.0000 mV there (0.018 and 0.037 mV at typical), which was not looked into. Each line of the budget is the error that one effect alone
adds to an ideal converter, as the model finds it in the worst draw (mV rms, input-referred,
differential). The table below is from the CI run on 7bc5d70, before the model's hold and decision
terms and the hand-drawn comparator:

| line | slow | typical | budget at slow |
|---|---|---|---|
| quantization | 0.845 | 0.845 | 0.85 |
| comparator noise | 0.291 | 0.409 | 0.6 |
| kT/C | 0.028 | 0.036 | 0.02 |
| capacitor mismatch | 0.053 | 0.019 | 0.1 |
| sampler tracking | 0.048 | 0.044 | 0.6 |
| top-plate parasitic against voltage | 0.160 | 0.109 | 0.3 |
| sum | 0.912 | 0.947 | 1.24 |
| SNDR from the sum | 60.32 dB | 59.98 dB | 57.6 dB |

With the comparator noise set to its 1.0 mV row at slow (`make sndr`, `signoff sim` on commit
7bc5d70), the worst of the 20 draws is 57.07 dB and the median 57.22 dB, 2.07 dB above the 55 dB row.

The model's parameters at slow and typical, as adc and sndr print them:

| parameter | slow | typical | run |
|---|---|---|---|
| unit capacitor | 23.482 fF | 19.845 fF | charge block run |
| unit mismatch sigma | 0.145% | 0.149% | kit matching coefficient, edge growth from the charge block run |
| top-plate parasitic at 0 V, VCM, 1.5 V (P side) | 97.5, 131.2, 122.3 fF | 96.8, 127.3, 121.6 fF | charge block run |
| comparator offset | 0.498 mV | 0.615 mV | cmp_offset deck |
| comparator noise | 0.278 mV | 0.405 mV | cmp_noise deck |
| kT/C a side | 0.016 mV | 0.020 mV | temperature and the plate's capacitance |
| sampler on-resistance, 0 to 1.5 V | 487 to 692 ohm | 493 to 617 ohm | sampler block run |

The input range that the top-plate parasitic and the dummy unit leave is 98.57% of full scale at
typical, 98.73% at slow, 98.56% at fast and 98.54% at fast_low (adc.input_range_pct), so codes
clip at about ±1.478 V differential instead of ±1.5 V.

### Faults

| fault | patch | turns from pass to fail |
|---|---|---|
| cdac_e5_coupling | tests/faults/cdac_e5_coupling.patch: e5's bottom plate drawn on under the top plate's straps, about one unit of coupling | sndr_slow |
| sampler_g_route | tests/faults/sampler_g_route.patch: g's track listed between jg and cb in both channels of the drawn sampler | sampler_stress (signoff/sampler.toml) |
| logic_step_index | tests/faults/logic_step_index.patch: the binary steps indexed from 10 - cycle | logic_bench |
| layout_crossed_gate | tests/faults/layout_crossed_gate.patch: one half of the NMOS cross-quad with its gates on inn | lvs (signoff/comparator.toml) |

### CPU time

One thread a run, with up to eight runs at once, in the CI run on b5e9ce5 (extracted comparator,
arrays and samplers), beside the same benches on 0779ffb (extracted comparator, schematic arrays
and samplers with wire estimates), which ran two at a time on a machine shared with other runs
(`signoff sim`, build/before_adc):

| bench | typical | slow | fast | fast_low |
|---|---|---|---|---|
| adc transient, b5e9ce5 | 1320 s | 1335 | 1272 | 1276 |
| adc transient, 0779ffb | 1160 s | 1176 | 1165 | 1118 |
| adc block runs, b5e9ce5 | 201 s | 197 | 191 | 194 |
| adc block runs, 0779ffb | 215 s | 211 | 211 | 196 |
| sndr (block runs and the model), b5e9ce5 | 241 s | 244 | | |
| testmode, two seeds, b5e9ce5 | 1382 and 1371 s | | | |
| testmode, two seeds, 0779ffb | 1295 and 1314 s | | | |
| logic, b5e9ce5 | 6.8 s | | | |
| flow, b5e9ce5 | 187 s | | | |

Between these two runs adc's transient rose by 8 to 14% and testmode's by 5 to 7%, but the CPU
figures move with the machine's load by more than that (see the second CI run below), so the cost
of the extracted wiring is at most that. The decks print no CPU time, so their share is
read from each run's wall time under the full load of CI: 1994 s for the 40 offset seeds, 563 s
for the four energy runs and 208 s for the four noise runs. With the two fault runs (242 s), the
three block sign-offs and the build, the whole of `.ci/run` came to about 12,900 s of CPU and
2212 s of wall time, with other simulations running on the machine. A second `.ci/run` on a clean
clone of 8e183e6 (the same circuits and layouts, only documents and the datasheet script changed)
gave the same figures in 1862 s of wall time with the machine to itself. There adc took 1032 to
1076 s of transient and 228 to 258 s of block runs a corner, testmode 1251 and 1170 s, and all of
CI about 11,500 s of CPU, within the 12,000 s it aims at. A third, on 1afbd1b (the sampler's sign-off loaded with the
extracted arrays), gave the same macro figures in 2121 s, with adc at 1251 to 1392 s and testmode
at 1464 and 1497 s, so the same decks' CPU time moves by up to 30% between runs. The wall time was
over 30 minutes in each of these runs. testmode starts with the four adc runs, as the lock now
orders its row.

On other machines of eight cores the same decks took other times. On 2.0 GHz Xeon cores they took
1.25 to 1.8 times the CPU above, and `.ci/run` on a clean clone of dff97f7 ended SIGNOFF FAIL,
because adc at slow and testmode's first seed had not finished within their 45 minutes, while every
figure that did come out was unchanged. signoff/donut_sar.toml therefore sets patience = 2, which
doubles every time-out, and 64fc3ab then passed there in 3092 s (about 19,000 s of user CPU; adc at
1739 to 1869 s of transient and 355 to 376 s of block runs a corner, testmode at 2123 and 2109 s).
On AMD EPYC cores, a5d9bfd passed in 1591 s, 4f0c47c in 1918 s and 1a3639f in 2371 s, with the
same values.csv in all four configurations (about 9,800, 11,500 and 15,100 s of user CPU; adc at
852 to 1603 s of transient and 178 to 274 s of block runs a corner, testmode at 999 to 1788 s; the
datasheet's CPU table is a5d9bfd's). The same deck's CPU time thus moved by up to 76% between runs
on that machine (adc at typical 895 and 1573 s). Only the run on a5d9bfd finished inside 30
minutes, so CI's wall time stays in signoff/pending.

Two levers were used, each checked against its figures on the same netlist:

- The whole-macro decks solve with `.options klu`. adc at typical gave the same eight codes, INL
  and gain error in 933 s of CPU against 1233 s (build/adc_klu_typ against build/adc_typ0, both on
  5d51b92), and testmode the same offsets and offset errors (0.1044 and 0.3314 mV) in 1172 and
  1141 s against 1312 and 1333 s (build/testmode_klu and build/testmode_noklu).
- cmp_offset steps at 0.25 ns instead of 0.1 ns. Over four seeds it gave exactly the same trip
  points and sigma (5.935 mV) in less than half the CPU time. At 0.5 ns two seeds moved by 0.1 mV,
  so the step stays at 0.25 ns.

The three drawn blocks' own sign-offs run beside the build and the macro's run.

The macro's configuration does not run its block benches. Their figures below are from
`signoff sim` of signoff/donut_sar.toml at the four corners and of benches/ranges.toml at the
four crossings, on the drawn blocks of b5e9ce5 (build/crossings/corners and
build/crossings/crossings), with the samplers, arrays and comparator extracted and the drivers on
their schematic. doc/crossings.md still holds the full tables of c5d91fa, with the samplers and
arrays on their schematics, since `make mc` was not run again.

| block bench | figure | typical | slow | fast | fast_low | ss 1.98 V | ff 1.8 V | ss passives low | ff passives high | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| sampler_ron | worst on-resistance, 0 to 1.5 V (ohm) | 646 | 769 | 596 | 860 | 506 | 692 | 800 | 581 | 1000 |
| sampler_ron | spread of its even part (ohm) | 30.9 | 28.3 | 26.2 | 26.8 | 16.9 | 28.1 | 27.3 | 26.0 | 300 |
| sampler_ron | differential injection at ±95% (LSB) | 0.035 | 0.018 | 0.065 | 0.068 | 0.015 | 0.067 | 0.024 | 0.043 | 0.2 |
| sampler_ron | gate stress margin to VDD + 0.1 V (mV) | 18.0 | 5.3 | 18.1 | 25.8 | 7.6 | 21.2 | 5.3 | 18.0 | 0 |
| sampler_hold | droop over a frame, inputs swapped (LSB) | 0.0020 | 0.0016 | 0.0058 | 0.0046 | 0.0024 | 0.0050 | 0.0022 | 0.0042 | 0.1 |
| dacdrv_settle | 64-unit segment error after 300 ns (LSB) | 1e-11 | 2e-11 | 1e-9 | 0.017 | 1e-11 | 3e-4 | 2e-11 | 1e-9 | 0.25 |
| dacdrv_settle | break-before-make gap (ns) | 0.20 | 0.33 | 0.13 | 0.17 | 0.19 | 0.14 | 0.33 | 0.13 | above 0 |
| cmp_delay | decision at 0.1 mV from the trip point, timed at q (ns) | 44.4 | 95.2 | 29.6 | 52.7 | 36.6 | 38.0 | 95.2 | 29.6 | 200 |

The array's own row was not run at the crossings, since its extracted wiring has no corner and
the row subtracts the units at the corner's value.

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | analog in | input, 0 to 1.5 V each around VCM, 3 V peak-to-peak differential full scale |
| VREF | analog in | 1.5 V reference, the DAC's top level |
| VCM | analog in | 0.75 V, the DAC's middle level and the input common mode |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| CLK | in | 960 kHz, 12 cycles a conversion, 45 to 55% duty |
| RST_N | in | asynchronous reset, active low, released synchronously |
| TM | in | test mode |
| DTEST[9:0] | in | DAC code held in test mode (0 is held as 1) |
| DOUT[9:0] | out | result, new at each EOC; in test mode DOUT[0] carries each decision |
| EOC | out | high for the first cycle of a frame, when DOUT is new |

The code is 512 + floor((VINP - VINN)/LSB) with LSB = 2 VREF/1024 = 2.93 mV, clipped to 0 and 1023.

After power-up, the first result after RST_N is released is wrong and must be discarded. smp is
high through reset, and the samplers' bootstrap capacitors are charged only in hold, so they are
not charged to VDD when the first frame is sampled. Later results are valid.

## Blocks

| block | file | contents |
|---|---|---|
| sampler | circuits/sampler.spice, layout/sampler.py | bootstrapped nfet_01v8 switch of 2/0.18 um in two fingers with a 2/0.5 um pfet_01v8 beside it, an 18 um x 18 um cap_mim_m3_1 bootstrap capacitor, slow switch-gate turn-on, no LVT device; drawn with klayout.db |
| cdac | circuits/cdac.spice, layout/cdac.py | 512 cap_mim_m3_1 units of 3 um x 3 um a side, each its own instance, generated by circuits/make_cdac.py; drawn in common-centroid quadrants inside a ring of dummies |
| dacdrv | circuits/dacdrv.spice | three-level switch to VREF, VSS or VCM, break-before-make |
| comparator | circuits/comparator.spice, layout/comparator.py | bi-directional preamp, OR detector and phase latch, regenerative latch, output SR latch; drawn by hand with klayout.db, both input pairs as cross-quads with dummies |
| sar_analog | circuits/sar_analog.spice | the analog top, with the comparator as its first instance |
| sar_ctrl | rtl/sar_ctrl.sv, flow/ | 12-cycle frame, thermometer decoding of the three MSB steps, test mode; taken through the kit's stock OpenROAD flow on sky130hd by flow/run.sh |
| model | donut_sar/model.py | charge-redistribution model of both arrays, the switching sequence of sar_ctrl and the comparator, with its parameters from block runs at the corner |

The bootstrapped NMOS carries the signal. Its gate sits 0.86 to 0.9 VDD above the input at every
level, so its on-resistance stays under 800 ohm from 0 to 1.5 V at every corner and its channel
charge hardly depends on the level. The PMOS beside it is only the complementary half of the gate,
because its channel charge follows the input and a larger one would break the 0.2 LSB injection
budget. In hold the switch gate is discharged before the bootstrap capacitor's bottom plate leaves
the input, and in track the gate rises over tens of ns so that the top plate, which still holds the
last sample, follows it.

The comparator is drawn by layout/comparator.py with klayout.db shapes alone. The script places each
device and draws each wire at coordinates chosen for its net, with layout/draw.py drawing single
transistors, contacts, vias, taps and wells. Both input pairs are common-centroid cross-quads with
dummies on the cell's axis, the PMOS pair in its own small well on ps. The preamp nodes xp and xn
change tracks at the axis, so each is the mirror image of the other, and clk runs up the axis on
met4 over both crossings. The logic is one row of standard-cell pairs under the NMOS quad, on its
own met1 vss rail. The cell's boundary is 16.4 um x 26.6 um. inp and inn have pins on the side
edges, which face the arrays, and q, clk and oneway on the SR latch's end, which faces the
controller. The extraction of 3f90cbb carries 36.3 fF of switching wiring counted rail to rail,
and clk's 7.3 fF apart, since the cclk driver charges it (scripts/wiring_table.py). `make layout` writes
build/gds/comparator.gds, and every bench of signoff/donut_sar.toml simulates its extracted
netlist. signoff/comparator.toml checks DRC, LVS and extraction and holds the noise row on the
drawn cell alone. The comparator has no rdy output, since no block of the macro read it.

![Drawn comparator](doc/comparator_layout.png)

The plot is made by scripts/plot_layout.py from build/gds/comparator.gds (`make plot`).

Each capacitor array is drawn by layout/cdac.py in the same manner. Its 512 units sit on a
32 x 16 grid at 4.8 um x 4.48 um, in eight groups of 64 (the seven segments, and e0 to e5 with the
dummy), each split into four quadrants placed in common centroid about the array's centre. e0, e1
and the dummy fill the four centre places, with e1 on one diagonal. A ring of 100 dummy units,
both plates on vcm, surrounds the grid. The capm top plates join on met4 through a spine up each
column and straps across the top, bottom and centre gaps, and the top port leaves on the centre
line at the edge that faces the comparator, so the mirrored N array reaches it by the same route.
Each element's bottom plates drop on met2 under their own column to a met1 bus below the ring,
where the element's pin is. A p-tap rail on port vss ties the substrate, so the extracted
netlist keeps the wiring's capacitance to substrate. The cell is 164.0 um x 94.0 um
(15,422 um2).

signoff/cdac.toml checks DRC with the kit's density rules, LVS and extraction, and holds the top
plate's own parasitic at VCM (benches/cdac_parasitic.sp, everything on top but its units and each
element's coupling) to 150 fF at every corner. The extraction of commit d200105
(build/signoff_cdac) gives 87.5 fF at every corner, 54.8 fF to substrate and 32.8 fF to the vcm
ring. A hand estimate from the drawing and the kit's extraction coefficients agrees. The top
plate's met4 lies over 955 um2 of bare substrate (8.0 fF at 8.42 aF/um2) and 51 um2 of met2
(1.0 fF), its 1,889 um of edge outside the bottom plates carries at most 69 fF of fringe to
substrate at 36.7 aF/um, and the top and bottom straps run 0.1 um from the ring's plates for
about 300 um, about 21 fF to vcm at 70.5 aF/um. Each element also couples about 0.97 fF a unit
to the top plate, 494 fF in all, which the model counts in the element ratios. `python3 scripts/cdac_ratios.py NETLIST --unit-ff 19.845`
lists each element's ratio error against its ideal. On that extraction the largest error in units
is -0.056 units on e12 (-0.087%), and the largest in proportion is +1.05% on e1 (+0.021 units).
All of it comes from the wiring, since the unit counts match the design.

![Drawn capacitor array, one side](doc/cdac_layout.png)

The sampler is drawn by layout/sampler.py (doc/sampler_layout.md). Its NMOS devices sit in one
row over a substrate tap, the PMOS devices in three wells above them (vdd, ct, and the switch's
PMOS on vdd), and the bootstrap capacitor fills the top of the cell, one column from the devices
on its plates. The switch is two 1 um fingers about a shared drain on top, the finger width that
gave the least droop at fast_low. vin leaves at the left edge and top at the right edge, which
faces the array. signoff/sampler.toml checks DRC, LVS and extraction and holds two rows on the
drawn sampler alone at every corner: the hold droop of sampler_hold (at most 0.1 LSB) and the gate
stress of sampler_ron (every gate within VDD + 0.1 V of its source and drain). The on-resistance,
its even part, the injection and the clock energy are printed beside them as stretch rows.

![Drawn sampler](doc/sampler_layout.png)

## Model

donut_sar/model.py follows the charge on each top plate. At the sampling instant a plate holds
Q = sum C_i (V_s - VCM) + Q_par(V_s), and after every DAC step the plate settles where
sum C_i (V - V_b,i) + Q_par(V) = Q + Q_hold(V_in) + Q_dec(V_d), solved by Newton's method for all
samples at once. C_i are the elements of the cdac subcircuit in the bench's netlist, each built from
units of the corner's value plus the element's own extracted coupling to the top plate, and a draw
gives every unit its own error from the kit's MIM matching coefficient. Q_par is the rest of the
plate, the comparator's input pair, the sampler's junctions and the wiring of all three drawn
blocks and the estimated route between them, as one sweep sees it. The comparator decides on the plates' difference against its
offset, with its noise added at each decision, and the elements move as sar_ctrl moves them. The
sampled voltage lags the input by the sampler's on-resistance at the input's level times the
plate's capacitance, and carries kT/C noise.

The sweep cannot give the whole plate. The PMOS input pair of the comparator sits in an n-well on
its tail node ps, which floats while the comparator is in reset and only discharges through the
pair, so its voltage in hold depends on the level just sampled (doc/failures.md). Q_hold is the charge that each plate carries beyond the sweep once it has
left the sampled level V_in, and Q_dec the charge that the latest decision, taken on a difference
V_d, leaves on it. A decision's charge sits on comparator nodes that the next decision sets again,
so the decisions replace each other's charge rather than add up.

Every parameter comes from block runs at the bench's own corner, which benches/block_runs.py makes
through the corner's models and the bench's netlist, so no figure is carried across corners:

| parameter | block run |
|---|---|
| top plate's charge against voltage, both plates | both plates forced in a slow ramp up and down, mirrored about VCM, in the whole macro with the samplers open, the comparator in reset and every element on VCM |
| unit capacitor and edge growth | one 3 um and one 6 um cap_mim_m3_1 on the same ramp |
| hold charge Q_hold, 13 levels from -1.45 to +1.45 V | the plates, samplers and comparator of sar_analog without the drivers, the bottom plates on sources; each level follows one decision, is sampled with the frame's timing, and its bottom plates go straight to the final state of the code that the sweep alone gives it; the plates are read where the second decision would come, with the comparator in reset |
| decision charge Q_dec, 11 levels from -1.4 to +1.4 V | the same blocks with every bottom plate on VCM; each level is sampled and decided once at the MSB's time, and the plates are read before that decision and one clock period later |
| comparator offset | benches/cmp_offset.sp on the bench's comparator |
| comparator noise | benches/cmp_noise.sp and donut_sar/noise.py |
| sampler on-resistance against input | one sampler with 1 mV across it, a fresh sample at 16 levels from 0 to 1.5 V |

The model turns the plates' voltages of the two new runs into charge with its own plate equation,
so Q_hold and Q_dec follow the corner's sweep and unit. adc and sndr print each parameter with the
corner and run it came from. adc compares the model's unrounded code with the transistor code at
each of its eight levels. The unrounded code is the integer code less its last bit, plus one half,
plus the residue before the last decision over one unit's differential step, so it rounds to the
code. The model leaves out the DAC's settling.

The model takes each level as the input pins hold it 5 ns before smp falls. The sampler's turn-off
lifts the pins through their 100 ohm sources within 20 ps of the edge, by up to 1.45 mV at fast
and 0.63 mV at typical, so a level read on the edge would depend on the time step.

`make static` checks the plate terms against the whole macro outside CI (benches/static.py, a
command bench of benches/ranges.toml at typical). The macro, with its drivers and with sources in
place of the logic, samples the eight levels of adc and ±1.4 V with the same timing as the hold run,
goes straight to the final DAC state of the model's code for each, and keeps the comparator in
reset. It prints the model's residue less the macro's at each level (static_diff_K_lsb) and the
worst of the two at ±1.4 V (static_agree_1v4_lsb), which must stay within 0.1 LSB.

## Logic and flow

tests/sar_ctrl_tb.sv converts every code from 0 to 1023 and random inputs through a model of the two
arrays built from charge conservation on the up and dn wires, and checks every code, every test-mode
decision with DTEST at 0, 512, 1023 and random codes and with TM and DTEST changed mid-frame, the
frame's timing, and reset asserted in each half of each of the 12 cycles. tests/sar_ctrl_reset_tb.sv
starts from Icarus's unknown state and counts output bits that are X or Z after reset. flow/run.sh
takes sar_ctrl through the kit's stock OpenROAD flow on sky130hd at 960 kHz with the slow and fast
corners, then extracts the routed block with the kit's max and min RC rules. The clock tree is built
from clkbuf_2 without dummy loads, since the stock tree of clkbuf_16 drew 2.4 uW at 960 kHz. adc takes
its logic power from OpenSTA on that routed netlist, with every register's activity read from the
run's VCD by instance name.

## Using it

The project needs ngspice 45 with its shared library and the Icarus bridge of d_cosim, Icarus
Verilog, Yosys with read_slang, OpenSTA, OpenROAD with the OpenROAD-flow-scripts in $FLOW_HOME, the
sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. Python packages are
installed by the make targets from requirements.txt.

```
make build          # cdac netlist, logic image, routed sar_ctrl (build/flow), the drawn comparator, array and sampler
make sim            # adc bench at typical: eight conversions, whole macro on transistors, and the model
make test           # unit tests of the measurements, the model, the tester and the bench parsers
make layout         # build/gds/comparator.gds, cdac.gds and sampler.gds from their layout scripts
make corners        # adc, comparator and block benches at typical, slow, fast and fast_low
make mc             # comparator offset over 40 seeds, test-mode read-out over two seeds, adc over three draws
make crossings      # block benches at the four corners and four crossings, then doc/crossings.md
make tester SEED=3  # test-mode offset read-out of the macro, two mismatch draws from seed 3
make model          # the model's unit tests
make static         # the model's residue against the whole macro's in the same DAC state, typical
make static_fast    # the same at the fast corner
make sndr           # sndr at slow and typical, then at slow with the comparator noise at 1.0 mV
make logic          # self-checking testbench and reset test of sar_ctrl in Icarus
make flow           # sar_ctrl through the stock OpenROAD flow into build/flow
make signoff        # signoff run on signoff/donut_sar.toml
make datasheet      # doc/datasheet.md and its plots from a sign-off run (RUN=build/signoff/donut_sar)
make plot           # doc/preamp_nodes.png and the three layout plots
make energy_split RUN=build/NAME   # worst cmp_energy decision split by device group
```

`make crossings` reads the adc runs of `make mc`, so it runs after it, and it takes its crossings
from benches/ranges.toml, which holds corners outside the locked ones. CI (.ci/run) installs its
packages and draws the three blocks, runs `signoff run` on signoff/comparator.toml, cdac.toml and
sampler.toml beside the rest of the build (cdac netlist, logic, routed controller) and `make test`,
then `signoff run` on signoff/donut_sar.toml, and prints signoff/pending.

The folder benches/ holds every bench, the plain decks and the command benches alike, and
donut_sar/ holds the product code: the tester, the model, the measurements and the ngspice driver.

## Benches

| bench | kind | prints |
|---|---|---|
| adc | command (benches/adc.py): sar_analog on transistors, sar_ctrl in Icarus through d_cosim, eight DC levels from -95% to +95% of full scale, then block runs at the corner and the model with noise off on the same levels | inl_lsb, gain_error_pct, power_uw and its parts (the logic from OpenSTA on the routed sar_ctrl), model_agree_lsb and each level's model_diff, input_range_pct, cpu_s |
| sndr | command (benches/sndr.py): block runs at the corner (top-plate charge against voltage, unit capacitor, comparator offset and noise, sampler on-resistance against input), then the model over 20 capacitor draws on a -1 dBFS sine of 2039 cycles in 4096 samples | sndr_db (worst draw), sndr_median_db, the budget lines and their sum, cpu_s |
| logic | command (benches/logic.py): tests/sar_ctrl_tb.sv and tests/sar_ctrl_reset_tb.sv in Icarus | failures, unknown_outputs, checks |
| flow | command (benches/flow.py): flow/run.sh, then OpenSTA on the routed netlist at the slow and fast corners with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns, cells, area |
| cmp_noise | deck with donut_sar/noise.py: .noise at each preamp phase's bias, windows from a transient | noise_mv, gain split |
| cmp_offset | deck: bisection of the trip point with alterparam in one run, one seed a run | offset_mv |
| cmp_energy | deck: decisions at ±1 mV, 0 V, ±0.5 V and ±1.4 V in both modes | energy_fj (worst decision), preamp_ratio_pct |
| testmode | command (benches/testmode.py): comparator alone, then the tester on the macro in test mode at DTEST = 512, same seed | offset_error_mv, the threshold shift of one comparator device from both runs |
| cmp_delay, cmp_wave | decks: decision delay at 0.1 mV either side of the comparator's own trip point, timed at q, and the preamp and latch waveforms | trip_mv, delay_ns |
| sampler_ron | deck: on-resistance from fresh samples at 16 levels, injection at ±95%, gate stress over a track and hold cycle from 0.04 V to 1.46 V and back | ron_max_ohm, ron_even_spread_ohm, injection_lsb, stress_v, stress_margin_v |
| sampler_hold, dacdrv_settle | decks: hold droop with the inputs swapped, driver settling and break-before-make | droop_lsb, settle_lsb, bbm_ns |

Every bench feeds the macro's pins through the same source impedances: VDD behind 1 ohm, VREF behind
10 ohm, VCM behind 100 ohm, each input behind 100 ohm with 2 ns steps, and CLK from 0 to VDD with
2 ns edges behind 50 ohm. The whole-macro decks run it at 45% duty in the slow corner, 50% at
typical and 55% in the fast and fast_low ones, and the comparator decks at 45%, its shortest high phase, at every
corner.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
a transient, so cmp_noise takes the input-referred white density from .noise at each phase's
operating point, integrates it over 1/(2T) with T the phase's duration, and adds the phases in power
weighted by their share of the differential signal at the latch. The NMOS phase ends at the largest
split before the first latch node crosses VDD/2, an event inside the regenerative latch that no
load on the outputs can move.

![Preamp nodes through the charge and discharge phases](doc/preamp_nodes.png)

The plot is made by scripts/plot_preamp.py from the cmp_wave bench at typical on the schematic
(`make plot`).

## Production test

The tester (donut_sar/tester.py) applies ±30 mV to the macro in test mode at DTEST = 512 and requires
opposite majorities, then runs a successive-approximation search on the differential input to 0.1 mV.
It votes on the last nine decisions of each frame and reports the trip point as the offset. It fails
with an error, and reports no number, on a frame whose decisions are not 0 or 1 or have the wrong
count, on equal majorities at both ends, and on a result within one step of an end. In simulation it
steers one ngspice run frame by frame through ngspice's shared library.

## Status

Every part of the specification is built and every binding row is met at its corners: the whole
macro converts on transistors with the extracted comparator, arrays and samplers at all four
corners, the model agrees with it within 0.72 LSB, the logic has its self-checking testbench, reset
test and routed flow, and each of the four planted faults turns its item from pass to fail. All
four configurations end in SIGNOFF PASS in the CI run on a5d9bfd. signoff/pending, which CI
prints, holds the targets of the comparator's drawing plan that the drawing does not meet (270 fJ,
so the energy row has 0.24 fJ of margin, logic nets under 2 fF, coupling symmetry within 0.02 fF,
a vss line between clk and the input straps), the array extraction's met4 over the capm, and CI's
wall time (1591 s on a5d9bfd, but 1862 to 3092 s on earlier runs and slower machines). The drivers are still schematics, the controller still
draws 5.72 uW, and the macro's top level is not drawn.

Design failures met so far, with their causes and fixes, are in doc/failures.md, the review of the
plan is in doc/design_review.rst, and doc/datasheet.md is written by `make datasheet` from the
sign-off run named in it.

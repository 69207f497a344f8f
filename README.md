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

The macro figures below are from `.ci/run` on a clean clone of commit f8f3b62 (`signoff run` on
signoff/donut_sar.toml and signoff/comparator.toml). In those runs the comparator is its extracted
layout and the sampler, arrays and drivers are schematics with junction areas and estimated wire
loads; signoff labels such rows "on the schematic" because those three blocks are not drawn. The
schematic column of the comparator rows is from `signoff sim` runs of the comparator benches on the
comparator of commit 5c289fd with its estimated wire loads. The testmode row is from the same
`.ci/run` on commit f630e4b, since the run on f8f3b62 stopped in testmode (see doc/failures.md). The
model is not built yet, so no figure comes from it.

| row | figure | source | typical | slow | fast | fast_low | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| conversion_typical, conversion | adc.inl_lsb | extracted comparator | 0.61 LSB | 0.40 | 0.46 | 0.46 | 2 LSB | 1.39 LSB |
| gain_error (reported) | adc.gain_error_pct | extracted comparator | 1.09% | 0.93 | 1.33 | 1.33 | none | |
| power | adc.power_uw | extracted comparator | 3.82 uW | 3.24 | 8.41 | 6.76 | 25 uW at typical | 21.2 uW |
| comparator_noise | cmp_noise.noise_mv | extracted | 0.424 mV rms | 0.293 | 0.545 | 0.791 | 1.0 mV rms | 0.209 mV |
| comparator_noise | cmp_noise.noise_mv | schematic | 0.309 mV rms | 0.213 | 0.378 | 0.403 | 1.0 mV rms | 0.597 mV |
| comparator_offset | sigma of 40 seeds | extracted | 4.44 mV | | | | 5 mV | 0.56 mV |
| comparator_offset | sigma of 40 seeds | schematic | 3.22 mV | | | | 5 mV | 1.78 mV |
| comparator_energy | cmp_energy.energy_fj | extracted | 463.2 fJ (missed) | | 824.9 | | 300 fJ at typical | -163.2 fJ |
| comparator_energy | cmp_energy.energy_fj | schematic | 248.1 fJ | 174.9 | 461.2 | 274.1 | 255 fJ before drawing | 6.9 fJ |
| preamp_energy (stretch) | cmp_energy.preamp_ratio_pct | extracted | 40.7% | no figure | 35.6 | no figure | 60% | 19.3 points |
| preamp_energy (stretch) | cmp_energy.preamp_ratio_pct | schematic | 41.0% | 56.0 | 36.1 | 45.3 | 60% | 4.0 points |
| testmode_offset | worst of 2 seeds | extracted comparator | 0.822 mV | | | | 1.0 mV | 0.178 mV |
| sndr_slow, sndr_typical, model_agreement | | | not built | | | | | |

The drawn comparator is 24.6 um x 45.0 um (1108 um2), and extraction adds 146.4 fF of wiring
(comparator.wiring_fF). That wiring raises the energy from 248.1 fJ on the schematic to 463.2 fJ, so
comparator_energy is missed and stands in signoff/pending (doc/failures.md). cmp_energy gives no
figure at slow and fast_low on the extracted comparator, where its hand-over check reads 3.11% and
3.34% against 3%. The power at typical is 1.10 uW of analog power (0.50 uW from VDD, 0.61 uW from
VREF, nothing net from VCM) and 2.71 uW of logic power from OpenSTA at the run's activity.

CPU time of that run, one thread a run with eight runs at once, was 1760, 1844, 1779 and 1739 s for
adc at typical, slow, fast and fast_low. testmode took 1957 and 1815 s for its two seeds in the run on
f630e4b, whose whole `.ci/run` took 3263 s of wall time, over the 30 minutes CI aims at.

The block benches are not run by `signoff run`. Their figures are from `make crossings` on commit
86be220, which doc/crossings.md holds in full with the crossings of the ranges outside the locked
corners and three mismatch draws of adc.

| block bench | figure | typical | slow | fast | fast_low | budget |
|---|---|---|---|---|---|---|
| sampler_ron | worst on-resistance, 0 to 1.5 V | 617 ohm | 693 | 585 | 790 | 1 kohm |
| sampler_ron | spread of its even part | 28.6 ohm | 24.9 | 27.4 | 39.0 | 300 ohm |
| sampler_ron | differential injection at ±95% | 0.057 LSB | 0.040 | 0.083 | 0.093 | 0.2 LSB |
| sampler_ron | largest gate-to-source or gate-to-drain voltage | 1.872 V | 1.700 | 2.056 | 1.687 | VDD + 0.1 V |
| sampler_hold | droop over a frame, inputs swapped | 0.0018 LSB | 0.0010 | 0.0128 | 0.0120 | 0.1 LSB |
| dacdrv_settle | 64-unit segment error after 300 ns | 1e-11 LSB | 2e-11 | 1e-9 | 0.017 | 0.25 LSB |
| dacdrv_settle | break-before-make gap | 0.19 ns | 0.33 | 0.13 | 0.17 | above zero |
| cmp_delay | decision at 0.1 mV, extracted | no figure | no figure | no figure | no figure | 200 ns |
| cmp_delay | decision at 0.1 mV, schematic | 36.8 ns | 78.3 | 25.1 | 44.4 | 200 ns |

cmp_delay decides +0.1 mV wrong on the extracted comparator at every corner, because the drawn
comparator has a systematic offset of 0.32 to 0.50 mV. The schematic row is from `signoff sim` on
commit 5c289fd.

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

## Blocks

| block | file | contents |
|---|---|---|
| sampler | circuits/sampler.spice | bootstrapped nfet_01v8 switch of 2/0.18 um with a 2/0.5 um pfet_01v8 beside it, an 18 um x 18 um cap_mim_m3_1 bootstrap capacitor, slow switch-gate turn-on, no LVT device |
| cdac | circuits/cdac.spice | 512 cap_mim_m3_1 units of 3 um x 3 um a side, each its own instance, generated by circuits/make_cdac.py |
| dacdrv | circuits/dacdrv.spice | three-level switch to VREF, VSS or VCM, break-before-make |
| comparator | circuits/comparator.spice, layout/comparator.py | bi-directional preamp, OR detector and phase latch, regenerative latch, output SR latch; drawn with klayout.db, both input pairs as cross-quads with dummies |
| sar_analog | circuits/sar_analog.spice | the analog top, with the comparator as its first instance |
| sar_ctrl | rtl/sar_ctrl.sv | 12-cycle frame, thermometer decoding of the three MSB steps, test mode |

The bootstrapped NMOS carries the signal. Its gate sits 0.86 to 0.9 VDD above the input at every
level, so its on-resistance stays under 800 ohm from 0 to 1.5 V at every corner and its channel
charge hardly depends on the level. The PMOS beside it is only the complementary half of the gate,
because its channel charge follows the input and a larger one would break the 0.2 LSB injection
budget. In hold the switch gate is discharged before the bootstrap capacitor's bottom plate leaves
the input, and in track the gate rises over tens of ns so that the top plate, which still holds the
last sample, follows it.

The comparator is drawn by layout/comparator.py with klayout.db shapes alone, from a size table
that matches the schematic. Devices stand in rows with a channel of met1 tracks above each row and
met2 columns between rows. The preamp and latch nodes are wired as mirror images about the cell's
axis, with the pair source ps on the axis. `make layout` writes build/gds/comparator.gds, and every
bench of signoff/donut_sar.toml simulates its extracted netlist. signoff/comparator.toml checks DRC,
LVS and extraction and holds the noise row on the drawn cell alone.

![Drawn comparator](doc/comparator_layout.png)

The plot is made by scripts/plot_layout.py from build/gds/comparator.gds (`make plot`).

## Using it

The project needs ngspice 45 with its shared library and the Icarus bridge of d_cosim, Icarus
Verilog, Yosys with read_slang, OpenSTA, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off
command that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is
signed off. Python packages are installed by the make targets from requirements.txt.

```
make sim            # adc bench at typical: eight conversions, whole macro on transistors
make test           # unit tests of the measurements, the tester and the ngspice driver
make layout         # build/gds/comparator.gds from layout/comparator.py
make corners        # adc, comparator and block benches at typical, slow, fast and fast_low
make mc             # comparator offset over 40 seeds, test-mode read-out over two seeds, adc over three draws
make crossings      # block benches at the four corners and four crossings, then doc/crossings.md
make tester SEED=3  # test-mode offset read-out of the macro, two mismatch draws from seed 3
make plot           # doc/preamp_nodes.png and doc/comparator_layout.png
make signoff        # signoff run on signoff/donut_sar.toml
```

`make model`, `make sndr` and `make datasheet` exit with an error, since those parts are not built
yet. `make sim` prints every figure of adc but exits non-zero while its model_agreement row has no
figure (signoff/pending). `make crossings` reads the adc runs of `make mc`, so it runs after it, and
it takes its crossings from benches/ranges.toml, which holds corners outside the locked ones. CI
(.ci/run) installs its packages, builds the logic and the layout, runs `make test` and then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

## Benches

| bench | kind | prints |
|---|---|---|
| adc | command (benches/adc.py): sar_analog on transistors, sar_ctrl in Icarus through d_cosim, eight DC levels from -95% to +95% of full scale | inl_lsb, gain_error_pct, power_uw and its parts, cpu_s |
| cmp_noise | deck with donut_sar/noise.py: .noise at each preamp phase's bias, windows from a transient | noise_mv, gain split |
| cmp_offset | deck: bisection of the trip point with alterparam in one run, one seed a run | offset_mv |
| cmp_energy | deck: decisions at ±1 mV, 0 V, ±0.5 V and ±1.4 V in both modes | energy_fj (worst decision), preamp_ratio_pct |
| testmode | command (benches/testmode.py): comparator alone, then the tester on the macro in test mode at DTEST = 512, same seed | offset_error_mv, the threshold shift of one comparator device from both runs |
| cmp_delay, cmp_wave | decks: decision delay at ±0.1 mV, preamp waveforms | |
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
weighted by their share of the differential signal at the latch.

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

The whole macro converts on transistors with the extracted comparator at all four corners, fast_low
included, and the drawn comparator passes DRC, LVS and its noise row (SIGNOFF PASS on
signoff/comparator.toml). The sign-off run of signoff/donut_sar.toml ends in SIGNOFF OPEN at best,
so the macro is not signed off. What is not met or not built yet is listed in signoff/pending,
which CI prints:

- comparator_energy on the extracted comparator, 463.2 fJ against 300 fJ, after the recorded
  attempts in doc/failures.md
- the decision at 0.1 mV of cmp_delay and the hand-over check of cmp_energy at slow and fast_low on
  the extracted comparator
- the model, the sndr bench and the model_agreement figure
- the logic bench, the reset test and the OpenROAD flow of sar_ctrl
- the datasheet and the three planted faults that are not built yet (cdac, sampler and logic)

The layout fault (tests/faults/layout_crossed_gate.patch) is built and turns LVS from pass to fail.
Design failures met so far, with their causes and fixes, are in doc/failures.md, and the review of
the plan is in doc/design_review.rst.

# donut-sar

donut-sar is a 10-bit, 80 kS/s differential SAR ADC hard macro for SKY130 sensor nodes. It draws
well under 25 uW from 1.8 V, samples the input on the top plates of two 10.2 pF capacitor arrays,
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

Every figure below is from the schematic (junction areas and estimated wire loads, no extracted
layout). The comparator rows are from `signoff run signoff/donut_sar.toml` on commit cbea1c1. The
adc and testmode rows are from `signoff sim` runs of those benches on commit 93b74bb, which added the
estimated 6 fF load on q to the macro: `make sim` at typical, adc at slow and fast, and testmode at two
seeds. Where the last column names `signoff sim` in the block table, the figure is from a run of
that block bench on the circuits of cbea1c1. The model is not built yet, so no figure comes from it.

| row | figure | typical | limit | margin | slow | fast | run |
|---|---|---|---|---|---|---|---|
| conversion_typical, conversion | adc.inl_lsb | 0.75 LSB | 2 LSB | 1.25 LSB | 0.43 | 0.58 | signoff sim |
| gain_error (reported) | adc.gain_error_pct | 1.90% | none | | 1.67 | 2.16 | signoff sim |
| power | adc.power_uw | 3.69 uW | 25 uW | 21.3 uW | 3.13 | 8.38 | signoff sim |
| comparator_noise | cmp_noise.noise_mv | 0.238 mV rms | 1.0 mV rms | 0.762 mV | 0.165 | 0.294 | signoff run |
| comparator_offset | cmp_offset.offset_mv, sigma of 40 seeds | 2.80 mV | 5 mV | 2.20 mV | | | signoff run |
| comparator_energy | cmp_energy.energy_fj | 284.1 fJ | 300 fJ | 15.9 fJ | 200.6 | no figure | signoff run |
| preamp_energy (stretch) | cmp_energy.preamp_ratio_pct | 29.3% | 60% | 30.7% | 56.1 | no figure | signoff run |
| testmode_offset | testmode.offset_error_mv, worst of 2 seeds | 0.496 mV | 1.0 mV | 0.504 mV | | | signoff sim |
| sndr_slow, sndr_typical, model_agreement | | not built | | | | | |

The power at typical is 1.11 uW of analog power (0.51 uW from VDD, 0.61 uW from VREF, nothing net
from VCM) and 2.57 uW of logic power from OpenSTA at the run's activity. At fast the cmp_energy deck
fails its hand-over check (see Status).

| block bench | figure | typical | slow | fast | budget | run |
|---|---|---|---|---|---|---|
| cmp_delay | decision at 0.1 mV | 50.8 ns | 104.8 ns | 33.9 ns | 100 ns at slow, 469 ns limit | signoff sim |
| cmp_noise | PMOS share of the signal | 43.1% | 50.1% | 40.6% | at most 50% | signoff run |
| cmp_noise | latch release below VDD/2 | 0.55 V | 0.50 V | 0.61 V | at least 0.25 V | signoff run |
| sampler_ron | worst on-resistance, 0 to 1.5 V | 132 ohm | 572 ohm | 88 ohm | 1 kohm at slow | signoff sim |
| sampler_ron | even part of the on-resistance | 42 ohm | 297 ohm | 31 ohm | 300 ohm at slow | signoff sim |
| sampler_ron | differential injection | 0.31 LSB | 0.42 LSB | 0.15 LSB | 0.2 LSB | signoff sim |
| sampler_hold | droop over a frame | 0.077 LSB | 0.062 LSB | 0.059 LSB | 0.1 LSB at fast | signoff sim |
| dacdrv_settle | 64-unit segment error after 300 ns | 2e-11 LSB | 2e-9 LSB | 1e-9 LSB | 0.25 LSB at slow | signoff sim |
| dacdrv_settle | break-before-make gap | 0.19 ns | 0.32 ns | 0.13 ns | above zero | signoff sim |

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
| sampler | circuits/sampler.spice | transmission gate of pfet_01v8_lvt and nfet_01v8, slow gate release |
| cdac | circuits/cdac.spice | 512 cap_mim_m3_1 units of 3 um x 3 um a side, each its own instance, generated by circuits/make_cdac.py |
| dacdrv | circuits/dacdrv.spice | three-level switch to VREF, VSS or VCM, break-before-make |
| comparator | circuits/comparator.spice | bi-directional preamp, OR detector and phase latch, regenerative latch, output SR latch |
| sar_analog | circuits/sar_analog.spice | the analog top, with the comparator as its first instance |
| sar_ctrl | rtl/sar_ctrl.sv | 12-cycle frame, thermometer decoding of the three MSB steps, test mode |

## Using it

The project needs ngspice 45 with its shared library and the Icarus bridge of d_cosim, Icarus
Verilog, Yosys with read_slang, OpenSTA, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off
command that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is
signed off. Python packages are installed by the make targets from requirements.txt.

```
make sim            # adc bench at typical: eight conversions, whole macro on transistors
make test           # unit tests of the measurements, the tester and the ngspice driver
make corners        # adc, comparator and block benches at typical, slow and fast
make mc             # comparator offset over 40 seeds, test-mode read-out over two seeds
make tester SEED=3  # test-mode offset read-out of the macro, two mismatch draws from seed 3
make plot           # doc/preamp_nodes.png from the cmp_wave bench at typical
make signoff        # signoff run on signoff/donut_sar.toml
```

`make layout`, `make model`, `make sndr` and `make datasheet` exit with an error, since those parts
are not built yet. `make sim` prints every figure of adc but exits non-zero while its
model_agreement row has no figure (signoff/pending). CI (.ci/run) installs its packages, builds the
logic, runs `make test` and then `signoff run` on every configuration in signoff/, and prints
signoff/pending.

## Benches

| bench | kind | prints |
|---|---|---|
| adc | command (donut_sar/adc_bench.py): sar_analog on transistors, sar_ctrl in Icarus through d_cosim, eight DC levels from -95% to +95% of full scale | inl_lsb, gain_error_pct, power_uw and its parts, cpu_s |
| cmp_noise | deck with donut_sar/noise.py: .noise at each preamp phase's bias, windows from a transient | noise_mv, gain split |
| cmp_offset | deck: bisection of the trip point with alterparam in one run, one seed a run | offset_mv |
| cmp_energy | deck: decisions at ±1 mV, 0 V and ±0.5 V in both modes | energy_fj, preamp_ratio_pct |
| testmode | command (donut_sar/testmode_bench.py): comparator alone, then the tester on the macro in test mode at DTEST = 512, same seed | offset_error_mv, the threshold shift of one comparator device from both runs |
| cmp_delay, cmp_wave | decks: decision delay at ±0.1 mV, preamp waveforms | |
| sampler_ron, sampler_hold, dacdrv_settle | decks: block budgets of the sampler and driver | |

Every bench feeds the macro's pins through the same source impedances: VDD behind 1 ohm, VREF behind
10 ohm, VCM behind 100 ohm, each input behind 100 ohm with 2 ns steps, and CLK from 0 to VDD with
2 ns edges behind 50 ohm. The whole-macro decks run it at 45% duty in the slow corner, 50% at
typical and 55% in the fast one, and the comparator decks at 45%, its shortest high phase, at every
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

The whole macro converts on transistors at all three corners, and every row that has a bench is
met at typical. The sign-off run ends in SIGNOFF OPEN, so the macro is not signed off. What is not
met or not built yet is listed in signoff/pending, which CI prints:

- the model, the sndr bench and the model_agreement figure
- the logic bench, the reset test and the OpenROAD flow of sar_ctrl
- the drawn comparator, so noise and energy are not yet judged on an extracted layout
- the datasheet and the four planted faults
- the crossings of the specified ranges, of which only sampler_hold at ff, 85 C and 1.62 V was run,
  and failed
- the sampler's differential injection, above its 0.2 LSB budget at typical and slow
- the hand-over check of cmp_energy at the fast corner, and two comparator budget lines at the slow
  corner.

Design failures met so far, with their causes and fixes, are in doc/failures.md, and the review of
the plan is in doc/design_review.rst.

CPU time of the first full run, one thread a run with eight runs at once, is about 22 minutes for
each adc corner, 23 minutes for each testmode seed, 1 minute for cmp_energy at each corner, 20 s for
cmp_noise at each corner and 55 s for each of the 40 cmp_offset seeds. The adc and testmode figures
are the cpu_s they print, and the deck figures are the run folders' elapsed times.

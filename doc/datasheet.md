# donut-sar datasheet

donut-sar is a 10-bit, 80 kS/s differential SAR ADC hard macro for SKY130. It samples the input through bootstrapped switches on the top plates of two capacitor arrays and switches them around VCM, so the comparator's input common mode stays at VCM for the whole conversion. The comparator is a bi-directional dynamic comparator: a PMOS pair charges the preamp nodes up from ground, and at half VDD a phase latch hands over to an NMOS pair and the regenerative latch. A production test mode holds the DAC at a code and puts every comparator decision on DOUT[0].

At the typical corner the macro draws 6.722 uW from its supply and reference pins (adc bench, typical).

Every figure on this page was read from the run folder `build/signoff/donut_sar` of a clone by scripts/datasheet.py. The folder is from commit c5d91fad2484 (report.json records none, so it is `git rev-parse HEAD` of the work tree that holds the folder, read when this page was written). It holds runs of adc, cmp_energy, cmp_noise, cmp_offset, flow, logic, sndr, testmode. A figure the folder lacks is printed as "not run", and a run that printed none as "no figure".

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | analog in | input, 0 V to VREF each, around VCM |
| VREF | analog in | 1.5 V reference, the DAC's top level |
| VCM | analog in | 0.75 V, the DAC's middle level and the input common mode |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C over the corners run |
| CLK | in | 960 kHz, 45 to 55% duty over the corners run, 12 cycles a conversion |
| RST_N | in | asynchronous reset, active low, released synchronously |
| TM | in | test mode, taken at the start of each frame |
| DTEST[9:0] | in | DAC code held in test mode (0 is held as 1) |
| DOUT[9:0] | out | result, new at each EOC. In test mode DOUT[0] carries each decision |
| EOC | out | high for the first cycle of a frame, when DOUT is new |

The code is 512 + floor((VINP - VINN)/LSB) with LSB = 2 VREF/1024 = 2.93 mV, clipped to 0 and 1023. The full scale is 3 V peak-to-peak differential.

The top-plate parasitic shrinks the DAC's range to VREF C/(C + Cp), so codes clip slightly before full scale. The adc bench gives the range from its model parameters at each corner:

| corner | differential input range | share of full scale |
|---|---|---|
| typical | ±1.479 V | 98.6% of 3 V p-p |
| slow | ±1.481 V | 98.75% of 3 V p-p |
| fast | ±1.479 V | 98.62% of 3 V p-p |
| fast_low | ±1.479 V | 98.59% of 3 V p-p |

## Conversion frame

Every flip-flop of sar_ctrl runs on the rising edge of CLK, except the one that ends sampling, which runs on the falling edge. The comparator clock cclk is CLK inverted and gated, so each decision has the low phase of CLK and each DAC step the high phase.

| cycle | rising edge | falling edge |
|---|---|---|
| 0 | DOUT takes the last frame, DOUT[0] straight from q. EOC rises, smp rises and every element returns to VCM |  |
| 1 |  | smp falls (sampling instant) |
| 2 | in test mode the DAC moves to DTEST | cclk rises, decision 9 (MSB) on the held input |
| 3 to 11 | the last decision is captured and one DAC step is taken | cclk rises, decisions 8 to 0 |

The clock of each corner run of the adc bench:

| corner | CLK period | duty | decision (CLK low) | DAC step (CLK high) |
|---|---|---|---|---|
| typical | 1042 ns | 50% | 520.8 ns | 520.8 ns |
| slow | 1042 ns | 45% | 572.9 ns | 468.8 ns |
| fast | 1042 ns | 55% | 468.8 ns | 572.9 ns |
| fast_low | 1042 ns | 55% | 468.8 ns | 572.9 ns |

## Test mode

TM is taken at the rising edge that starts a frame and holds for that frame. At DTEST = 512 every element stays at VCM, so the decisions carry the comparator offset and the sampler's differential error and nothing of the DAC.

| cycle | rising edge | falling edge |
|---|---|---|
| 0 | TM taken. DOUT[0] takes decision 0 of the last frame, EOC rises, smp rises |  |
| 1 |  | smp falls, no decision during sampling |
| 2 | the DAC moves to DTEST and stays there | cclk rises, first decision |
| 3 to 11 | DOUT[0] takes the last decision, DOUT[9:1] stay low | cclk rises, next decision |

## Specification rows

Each row of the specification at every corner it names. The source says whether a figure comes from the model, the schematic or the extracted comparator. A macro bench marked extracted comparator simulates the other blocks as schematics. A blank cell is a corner that the row does not judge. The margin is the worst over the corners that ran, and a negative one is a miss. A figure marked "run log" was printed by its run but left out of values.csv, since another run of the row gave no value.

| row | figure | source | typical | slow | fast | fast_low | limit | worst margin | status |
|---|---|---|---|---|---|---|---|---|---|
| conversion_typical | adc.inl_lsb (LSB) | extracted comparator | 0.4167 |  |  |  | at most 2 LSB | 1.583 LSB | met |
| conversion | adc.inl_lsb (LSB) | extracted comparator | 0.4167 | 0.4643 | 0.3929 | 0.3929 | at most 2 LSB | 1.536 LSB | met |
| gain_error | adc.gain_error_pct (%) | extracted comparator | 1.04 | 0.8686 | 1.228 | 1.228 | none, reported |  | reported (stretch) |
| comparator_noise | cmp_noise.noise_mv (mV rms) | extracted | 0.377 | 0.2579 | 0.5034 | 0.5958 | at most 1 mV rms | 0.4042 mV rms | met |
| comparator_offset | cmp_offset.offset_mv (mV) | extracted | 3.623 (sigma of 40) |  |  |  | at most 5 mV | 1.377 mV | met |
| comparator_energy | cmp_energy.energy_fj (fJ) | extracted | 296.7 |  |  |  | at most 300 fJ | 3.301 fJ | met |
| preamp_energy | cmp_energy.preamp_ratio_pct (%) | extracted | 40.63 | 55.22 | 35.86 | 44.43 | at most 60 % | 4.782 % | met (stretch) |
| power | adc.power_uw (uW) | extracted comparator | 6.722 |  |  |  | at most 25 uW | 18.28 uW | met |
| testmode_offset | testmode.offset_error_mv (mV) | extracted comparator | 0.2142 (worst of 2 samples) |  |  |  | at most 1 mV | 0.7858 mV | met |
| sndr_slow | sndr.sndr_db (dB) | model |  | 60.34 |  |  | at least 55 dB | 5.345 dB | met |
| sndr_typical | sndr.sndr_db (dB) | model | 59.91 |  |  |  | at least 58 dB | 1.913 dB | met (stretch) |
| model_agreement | adc.model_agree_lsb (LSB) | model | 0.5059 | 0.4771 | 0.7063 | 0.4966 | at most 1 LSB | 0.2937 LSB | met |
| logic_bench | logic.failures | RTL in Icarus | 0 |  |  |  | at most 0 | 0 | met |
| logic_reset | logic.unknown_outputs | RTL in Icarus | 0 |  |  |  | at most 0 | 0 | met |
| flow_routing | flow.route_violations | routed netlist | 0 |  |  |  | at most 0 | 0 | met |
| flow_setup | flow.setup_slack_ns (ns) | routed netlist | 310.1 |  |  |  | at least 0 ns | 310.1 ns | met |
| flow_hold | flow.hold_slack_ns (ns) | routed netlist | 0.1137 |  |  |  | at least 0 ns | 0.1137 ns | met |

## Linearity and model agreement

The adc bench converts 8 DC levels on the whole macro, then the model converts the same held inputs with noise off. It simulates the extracted comparator with the cdac, the dacdrv and the sampler as schematics.

| corner | INL (LSB) | gain error (%) | offset (code) | model agreement (LSB) |
|---|---|---|---|---|
| typical | 0.4167 | 1.04 | 511.375 | 0.5059 |
| slow | 0.4643 | 0.8686 | 511.375 | 0.4771 |
| fast | 0.3929 | 1.228 | 511.375 | 0.7063 |
| fast_low | 0.3929 | 1.228 | 511.375 | 0.4966 |

Codes and model differences (model code, unrounded, less transistor code, in LSB) at each level:

| level (mV) | typical code, model difference | slow code, model difference | fast code, model difference | fast_low code, model difference |
|---|---|---|---|---|
| -1425 | 20, -0.316 | 21, -0.313 | 19, -0.420 | 19, -0.337 |
| -1017.9 | 160, +0.276 | 161, +0.041 | 160, -0.706 | 160, -0.425 |
| -610.71 | 301, -0.242 | 301, +0.267 | 300, +0.254 | 300, +0.281 |
| -203.57 | 441, +0.208 | 441, +0.382 | 441, +0.039 | 441, +0.010 |
| 203.57 | 582, -0.391 | 581, +0.477 | 582, -0.234 | 582, -0.187 |
| 610.71 | 722, +0.047 | 722, -0.406 | 722, +0.559 | 722, +0.497 |
| 1017.9 | 862, +0.506 | 862, -0.239 | 863, +0.496 | 863, +0.261 |
| 1425 | 1003, +0.230 | 1002, +0.172 | 1004, +0.347 | 1004, +0.162 |

![Codes and INL at each level, adc bench at typical](adc_transfer.png)

## Power

Mean power over the conversions of the adc bench, in uW. A pin that returns charge counts as zero. The logic power is OpenSTA's report_power on the routed sar_ctrl (build/flow) with its extracted parasitics and the activity of the same run.

| corner | VDD | VREF | VCM | analog | logic (OpenSTA) | total |
|---|---|---|---|---|---|---|
| typical | 0.3785 | 0.6065 | 0 | 0.985 | 5.737 | 6.722 |
| slow | 0.2878 | 0.7144 | 0 | 1.002 | 4.403 | 5.405 |
| fast | 1.661 | 0.5117 | 0 | 2.173 | 11.26 | 13.44 |
| fast_low | 1.017 | 1.72 | 0 | 2.737 | 7.258 | 9.995 |

## SNDR from the model

The sndr bench runs the blocks at the corner, takes the comparator's offset and noise, the sampler's on-resistance and kT/C and the top plate's charge against voltage from them, and converts a -1.0 dBFS sine near Nyquist over 20 capacitor mismatch draws. The budget lines are of the worst draw, in mV rms.

| figure | typical | slow |
|---|---|---|
| SNDR, worst draw (dB) | 59.91 | 60.34 |
| SNDR, median draw (dB) | 59.96 | 60.41 |
| SNDR from the budget lines (dB) | 59.84 | 60.27 |
| quantization | 0.8454 | 0.8454 |
| comparator noise | 0.3783 | 0.2654 |
| kT/C | 0.0357 | 0.028 |
| capacitor mismatch | 0.0563 | 0.0393 |
| sampler tracking | 0.0441 | 0.0484 |
| top plate parasitic | 0.2527 | 0.222 |
| sum of the lines | 0.9634 | 0.916 |

![Spectrum of the worst draw, model, slow corner](sndr_spectrum.png)

## Comparator

The comparator is the one drawn block. Its own sign-off run (`build/signoff/comparator`) gives:

| figure | value |
|---|---|
| area | 420.1 um2 |
| extracted wiring capacitance | 86.37 fF |
| DRC | pass |
| LVS | pass |

The noise is an estimate: .noise at each preamp phase's operating point, integrated over 1/(2T) of that phase, with the phases added in power by their share of the signal at the latch (cmp_noise).

| corner | noise (mV rms) | PMOS phase (mV rms) | NMOS phase (mV rms) | PMOS share (%) | source |
|---|---|---|---|---|---|
| typical | 0.377 | 0.2409 | 0.5718 | 35.82 | extracted |
| slow | 0.2579 | 0.1656 | 0.4351 | 43.04 | extracted |
| fast | 0.5034 | 0.3216 | 0.7233 | 31.86 | extracted |
| fast_low | 0.5958 | 0.3485 | 0.9339 | 37.78 | extracted |

![Preamp nodes through one decision](preamp_nodes.png)

The preamp plot is made by `make plot` from the cmp_wave bench at typical on the schematic, not from this run folder.

![Drawn comparator](comparator_layout.png)

The layout plot is made by `make plot` from build/gds/comparator.gds.

## CPU time

The CPU time of each run, one ngspice thread a run, as the command benches print it (cpu_s). The decks print none. report.json gives 2107 s of wall time for the whole spec check and no time for a single bench.

| bench | typical | slow | fast | fast_low |
|---|---|---|---|---|
| adc | 1247 s | 1297 s | 1252 s | 1270 s |
| cmp_energy | not recorded | not recorded | not recorded | not recorded |
| cmp_noise | not recorded | not recorded | not recorded | not recorded |
| cmp_offset | not recorded (40 samples) | not run | not run | not run |
| flow | 221.5 s | not run | not run | not run |
| logic | 7.9 s | not run | not run | not run |
| sndr | 252.9 s | 240.9 s | not run | not run |
| testmode | 1403 s, 1365 s | not run | not run | not run |

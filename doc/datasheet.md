# donut-sar datasheet

donut-sar is a 10-bit, 80 kS/s differential SAR ADC hard macro for SKY130. It samples the input through bootstrapped switches on the top plates of two capacitor arrays and switches them around VCM, so the comparator's input common mode stays at VCM for the whole conversion. The comparator is a bi-directional dynamic comparator: a PMOS pair charges the preamp nodes up from ground, and at half VDD a phase latch hands over to an NMOS pair and the regenerative latch. A production test mode holds the DAC at a code and puts every comparator decision on DOUT[0].

At the typical corner the macro draws 6.792 uW from its supply and reference pins (adc bench, typical).

Every figure on this page was read from the run folder `build/signoff/donut_sar` of a clone by scripts/datasheet.py. The folder is from commit a5d9bfd7b6cb (report.json records none, so it is `git rev-parse HEAD` of the work tree that holds the folder, read when this page was written). It holds runs of adc, cmp_energy, cmp_noise, cmp_offset, flow, logic, sndr, testmode. A figure the folder lacks is printed as "not run", and a run that printed none as "no figure".

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | analog in | input, 0 V to VREF each, around VCM |
| VREF | analog in | 1.5 V reference, the DAC's top level |
| VCM | analog in | 0.75 V, the DAC's middle level and the input common mode |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C over the corners run |
| CLK | in | 960 kHz, 45 to 55% duty over the corners run, 12 cycles a conversion |
| RST_N | in | asynchronous reset, active low, released synchronously. The first result after power-up must be discarded (Conversion frame) |
| TM | in | test mode, taken at the start of each frame |
| DTEST[9:0] | in | DAC code held in test mode (0 is held as 1) |
| DOUT[9:0] | out | result, new at each EOC. In test mode DOUT[0] carries each decision |
| EOC | out | high for the first cycle of a frame, when DOUT is new |

The code is 512 + floor((VINP - VINN)/LSB) with LSB = 2 VREF/1024 = 2.93 mV, clipped to 0 and 1023. The full scale is 3 V peak-to-peak differential.

The top-plate parasitic shrinks the DAC's range to VREF C/(C + Cp), so codes clip slightly before full scale. The adc bench gives the range from its model parameters at each corner:

| corner | differential input range | share of full scale |
|---|---|---|
| typical | ±1.472 V | 98.14% of 3 V p-p |
| slow | ±1.475 V | 98.36% of 3 V p-p |
| fast | ±1.471 V | 98.08% of 3 V p-p |
| fast_low | ±1.471 V | 98.05% of 3 V p-p |

## Conversion frame

Every flip-flop of sar_ctrl runs on the rising edge of CLK, except the one that ends sampling, which runs on the falling edge. The comparator clock cclk is CLK inverted and gated, so each decision has the low phase of CLK and each DAC step the high phase.

| cycle | rising edge | falling edge |
|---|---|---|
| 0 | DOUT takes the last frame, DOUT[0] straight from q. EOC rises, smp rises and every element returns to VCM |  |
| 1 |  | smp falls (sampling instant) |
| 2 | in test mode the DAC moves to DTEST | cclk rises, decision 9 (MSB) on the held input |
| 3 to 11 | the last decision is captured and one DAC step is taken | cclk rises, decisions 8 to 0 |

After power-up, the first result after RST_N is released is wrong and must be discarded. smp is high through reset, and the samplers' bootstrap capacitors are charged only in hold, so they are not charged to VDD when the first frame is sampled. Later results are valid.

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

Each row of the specification at every corner it names. The source says whether a figure comes from the model, the schematic or extracted layouts. A macro bench marked with the blocks it extracted simulates the other blocks as schematics. A blank cell is a corner that the row does not judge. The margin is the worst over the corners that ran, and a negative one is a miss. A figure marked "run log" was printed by its run but left out of values.csv, since another run of the row gave no value.

| row | figure | source | typical | slow | fast | fast_low | limit | worst margin | status |
|---|---|---|---|---|---|---|---|---|---|
| conversion_typical | adc.inl_lsb (LSB) | extracted cdac, comparator, sampler | 0 |  |  |  | at most 2 LSB | 2 LSB | met |
| conversion | adc.inl_lsb (LSB) | extracted cdac, comparator, sampler | 0 | 0.3929 | 0.4524 | 0.3095 | at most 2 LSB | 1.548 LSB | met |
| gain_error | adc.gain_error_pct (%) | extracted cdac, comparator, sampler | 1.46 | 1.228 | 1.751 | 1.837 | none, reported |  | reported (stretch) |
| testmode_offset | testmode.offset_error_mv (mV) | extracted cdac, comparator, sampler | 0.3387 (worst of 2 samples) |  |  |  | at most 1 mV | 0.6613 mV | met |
| comparator_noise | cmp_noise.noise_mv (mV rms) | extracted | 0.2657 | 0.1812 | 0.3344 | 0.3791 | at most 1 mV rms | 0.6209 mV rms | met |
| comparator_offset | cmp_offset.offset_mv (mV) | extracted | 3.659 (sigma of 40) |  |  |  | at most 5 mV | 1.341 mV | met |
| comparator_energy | cmp_energy.energy_fj (fJ) | extracted | 299.8 |  |  |  | at most 300 fJ | 0.237 fJ | met |
| preamp_energy | cmp_energy.preamp_ratio_pct (%) | extracted | 40.92 | 55.51 | 36.04 | 44.64 | at most 60 % | 4.491 % | met (stretch) |
| power | adc.power_uw (uW) | extracted cdac, comparator, sampler | 6.792 |  |  |  | at most 25 uW | 18.21 uW | met |
| sndr_slow | sndr.sndr_db (dB) | model |  | 60.35 |  |  | at least 55 dB | 5.351 dB | met |
| sndr_typical | sndr.sndr_db (dB) | model | 60.09 |  |  |  | at least 58 dB | 2.085 dB | met (stretch) |
| model_agreement | adc.model_agree_lsb (LSB) | model | 0.4177 | 0.4737 | 0.7173 | 0.5704 | at most 1 LSB | 0.2827 LSB | met |
| logic_bench | logic.failures | RTL in Icarus | 0 |  |  |  | at most 0 | 0 | met |
| logic_reset | logic.unknown_outputs | RTL in Icarus | 0 |  |  |  | at most 0 | 0 | met |
| flow_routing | flow.route_violations | routed netlist | 0 |  |  |  | at most 0 | 0 | met |
| flow_setup | flow.setup_slack_ns (ns) | routed netlist | 310.1 |  |  |  | at least 0 ns | 310.1 ns | met |
| flow_hold | flow.hold_slack_ns (ns) | routed netlist | 0.1137 |  |  |  | at least 0 ns | 0.1137 ns | met |

## Linearity and model agreement

The adc bench converts 8 DC levels on the whole macro, then the model converts the same held inputs with noise off. It simulates the extracted cdac and the extracted comparator and the extracted sampler with the dacdrv as schematics.

| corner | INL (LSB) | gain error (%) | offset (code) | model agreement (LSB) |
|---|---|---|---|---|
| typical | 0 | 1.46 | 511.5 | 0.4177 |
| slow | 0.3929 | 1.228 | 511.375 | 0.4737 |
| fast | 0.4524 | 1.751 | 511.25 | 0.7173 |
| fast_low | 0.3095 | 1.837 | 511.5 | 0.5704 |

Codes and model differences (model code, unrounded, less transistor code, in LSB) at each level:

| level (mV) | typical code, model difference | slow code, model difference | fast code, model difference | fast_low code, model difference |
|---|---|---|---|---|
| -1425 | 18, -0.418 | 19, -0.215 | 16, +0.260 | 16, +0.239 |
| -1017.9 | 159, -0.210 | 160, -0.320 | 158, -0.227 | 158, -0.254 |
| -610.71 | 300, -0.094 | 300, +0.408 | 299, +0.435 | 299, +0.420 |
| -203.57 | 441, +0.009 | 441, +0.167 | 441, -0.188 | 441, -0.191 |
| 203.57 | 582, -0.137 | 582, -0.279 | 582, +0.040 | 582, +0.043 |
| 610.71 | 723, -0.036 | 722, +0.474 | 723, +0.559 | 724, -0.570 |
| 1017.9 | 864, +0.051 | 863, +0.147 | 865, +0.072 | 865, +0.089 |
| 1425 | 1005, +0.395 | 1004, +0.191 | 1006, +0.717 | 1007, -0.262 |

![Codes and INL at each level, adc bench at typical](adc_transfer.png)

## Power

Mean power over the conversions of the adc bench, in uW. A pin that returns charge counts as zero. The logic power is OpenSTA's report_power on the routed sar_ctrl (build/flow) with its extracted parasitics and the activity of the same run.

| corner | VDD | VREF | VCM | analog | logic (OpenSTA) | total |
|---|---|---|---|---|---|---|
| typical | 0.401 | 0.6698 | 0 | 1.071 | 5.721 | 6.792 |
| slow | 0.308 | 0.7786 | 0 | 1.087 | 4.382 | 5.468 |
| fast | 1.693 | 0.5745 | 0 | 2.267 | 11.25 | 13.52 |
| fast_low | 1.04 | 1.783 | 0 | 2.823 | 7.246 | 10.07 |

## SNDR from the model

The sndr bench runs the blocks at the corner, takes the comparator's offset and noise, the sampler's on-resistance and kT/C and the top plate's charge against voltage from them, and converts a -1.0 dBFS sine near Nyquist over 20 capacitor mismatch draws. The budget lines are of the worst draw, in mV rms.

| figure | typical | slow |
|---|---|---|
| SNDR, worst draw (dB) | 60.09 | 60.35 |
| SNDR, median draw (dB) | 60.17 | 60.44 |
| SNDR from the budget lines (dB) | 59.98 | 60.25 |
| quantization | 0.8646 | 0.859 |
| comparator noise | 0.2734 | 0.1817 |
| kT/C | 0.0175 | 0 |
| capacitor mismatch | 0.1169 | 0.1071 |
| sampler tracking | 0.0366 | 0 |
| top plate parasitic | 0.2442 | 0.2466 |
| sum of the lines | 0.9472 | 0.9183 |

![Spectrum of the worst draw, model, slow corner](sndr_spectrum.png)

## Comparator

The comparator's own sign-off run (`build/signoff/comparator`) gives:

| figure | value |
|---|---|
| area | 435.7 um2 |
| extracted wiring capacitance | 94.14 fF |
| DRC | pass |
| LVS | pass |

The noise is an estimate: .noise at each preamp phase's operating point, integrated over 1/(2T) of that phase, with the phases added in power by their share of the signal at the latch (cmp_noise).

| corner | noise (mV rms) | PMOS phase (mV rms) | NMOS phase (mV rms) | PMOS share (%) | source |
|---|---|---|---|---|---|
| typical | 0.2657 | 0.2387 | 0.4216 | 41.52 | extracted |
| slow | 0.1812 | 0.164 | 0.3223 | 49.84 | extracted |
| fast | 0.3344 | 0.3194 | 0.497 | 37.09 | extracted |
| fast_low | 0.3791 | 0.3471 | 0.6203 | 44.09 | extracted |

![Preamp nodes through one decision](preamp_nodes.png)

The preamp plot is made by `make plot` from the cmp_wave bench at typical on the schematic, not from this run folder.

![Drawn comparator](comparator_layout.png)

The layout plot is made by `make plot` from build/gds/comparator.gds.

## Drawn blocks

The arrays and samplers are drawn like the comparator, each signed off on its own extracted layout by its own configuration. The run folders sit beside this one.

| block | run | area | extracted wiring | DRC | LVS | own row at the corners | verdict |
|---|---|---|---|---|---|---|---|
| cdac | `build/signoff/cdac` | 15422 um2 | 1185 fF | pass | pass | 87.52 to 87.52 fF (cdac_top_parasitic) | PASS |
| sampler | `build/signoff/sampler` | 1053 um2 | 102 fF | pass | pass | 0.001625 to 0.00578 LSB (sampler_droop) | PASS |

## Capacitor array

Each element's capacitance is its units at the corner's value plus its extracted coupling to the top plate. The error is against the ideal binary and segment weights, with the array scaled to the ideal total (extracted, typical, `build/signoff/donut_sar/netlists/cdac.spice`).

| element | units | coupling (fF) | effective units | error (units) | error (ppm) |
|---|---|---|---|---|---|
| e0 | 1 | 1.18 | 1.0596 | +0.0104 | +10395 |
| e1 | 2 | 2.37 | 2.1195 | +0.0210 | +10492 |
| e2 | 4 | 4.57 | 4.2301 | +0.0335 | +8374 |
| e3 | 8 | 7.78 | 8.3920 | +0.0020 | +247 |
| e4 | 16 | 15.12 | 16.7621 | -0.0169 | -1058 |
| e5 | 32 | 31.50 | 33.5875 | +0.0265 | +828 |
| e6 | 64 | 61.80 | 67.1140 | -0.0053 | -82 |
| e7 | 64 | 61.84 | 67.1163 | -0.0031 | -48 |
| e8 | 64 | 61.84 | 67.1163 | -0.0031 | -48 |
| e9 | 64 | 61.84 | 67.1163 | -0.0031 | -48 |
| e10 | 64 | 61.84 | 67.1163 | -0.0031 | -48 |
| e11 | 64 | 61.84 | 67.1163 | -0.0031 | -48 |
| e12 | 64 | 60.74 | 67.0609 | -0.0558 | -872 |

The whole top plate beyond its units and element couplings, as the model takes it from the charge block run of the macro's netlist at each corner:

- typical: whole top-plate parasitic P 150.2 / 181.2 / 172.0 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings; whole top-plate parasitic N 150.3 / 181.3 / 172.1 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings
- slow: whole top-plate parasitic P 150.8 / 185.0 / 172.6 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings; whole top-plate parasitic N 151.0 / 185.1 / 172.7 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings
- fast: whole top-plate parasitic P 134.7 / 159.5 / 215.0 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings; whole top-plate parasitic N 134.8 / 159.6 / 215.1 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings
- fast_low: whole top-plate parasitic P 135.5 / 161.5 / 213.7 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings; whole top-plate parasitic N 135.6 / 161.6 / 213.9 fF at 0 V / VCM / 2 VCM, beyond the units and element couplings

## CPU time

The CPU time of each run, one ngspice thread a run, as the command benches print it (cpu_s). The decks print none. report.json gives 1206 s of wall time for the whole spec check and no time for a single bench.

| bench | typical | slow | fast | fast_low |
|---|---|---|---|---|
| adc | 895.5 s | 998.9 s | 852.1 s | 873.9 s |
| cmp_energy | not recorded | not recorded | not recorded | not recorded |
| cmp_noise | not recorded | not recorded | not recorded | not recorded |
| cmp_offset | not recorded (40 samples) | not run | not run | not run |
| flow | 169.5 s | not run | not run | not run |
| logic | 6.1 s | not run | not run | not run |
| sndr | 222.5 s | 219.9 s | not run | not run |
| testmode | 1059 s, 999 s | not run | not run | not run |

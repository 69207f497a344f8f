# Sampler drawing

The sampler is drawn by layout/sampler.py (`make layout`, build/gds/sampler.gds) and signed off
alone by signoff/sampler.toml. The cell is 27.0 um x 39.0 um (1053 um2), with the plot in
doc/sampler_layout.png.

The NMOS devices sit in one row along the bottom, over a substrate tap whose met1 rail is vss.
Above them the PMOS devices sit in three wells side by side: the logic's PMOS on vdd, XMR, XMJ and
XMCH in a well on ct, and the switch's PMOS XMP in its own well on vdd beside the NMOS switch. Each
row has a channel of met1 tracks above it, one track a net, reached by li columns from the regions
and gate pads below; met2 columns join the two channels at chosen x. XCB fills the top of the
cell above the second channel, so its plates are one column away from XMR, XMCH and the cb devices,
and XCR lies over the ct well next to the gs column. g and late lie between quiet tracks, and top
takes the first track of each channel, away from vin. XMCH is three 1.5 um fingers, which hold ct
near VDD when track starts (see the figures below).

The switch is two 1 um fingers of 0.18 um about a shared drain on top. At fast_low on the
schematic, sampler_hold gives 0.005 LSB of droop with them, 0.012 LSB with one 2 um finger and
0.047 LSB with four 0.5 um fingers.

| port | layer | edge |
|---|---|---|
| vin | met1 | left |
| top | met1 | right, the array side |
| smp, vdd | met2 | bottom |
| vss | met1 rail | bottom |

## Wiring

Extraction adds 101.3 fF of wiring capacitance (signoff/sampler.toml at cbfa445,
build/signoff_sampler_xmch). Per net, counting each capacitor at both ends:

| net | fF | net | fF |
|---|---|---|---|
| cb | 41.8 | smpb | 7.4 |
| ct | 38.0 | gs | 6.6 |
| vdd | 19.7 | late | 6.1 |
| g | 10.4 | smp | 5.7 |
| vin | 9.4 | jg | 5.5 |
| hs | 4.9 | top | 2.7 |

Of cb and ct, 28.6 fF lies between the two, in parallel with XCB, and ct carries 7.5 fF to vss
against the 8 fF estimated on the schematic. The schematic's junction areas are the drawn ones,
read from the extraction.

## Figures

Schematic with its estimated wire loads (0779ffb, build/before_schematic) against the extracted
drawing (cbfa445, build/signoff_sampler_xmch), each bench once a corner:

| figure | typical | slow | fast | fast_low |
|---|---|---|---|---|
| droop (LSB), row 0.1 | 0.0018 / 0.0024 | 0.0010 / 0.0017 | 0.0128 / 0.0060 | 0.0120 / 0.0048 |
| feedthrough (LSB) | 0.0000 / 0.0226 | 0.0000 / 0.0192 | 0.0000 / 0.0268 | 0.0003 / 0.0271 |
| on-resistance max (ohm) | 617 / 644 | 693 / 764 | 585 / 595 | 790 / 856 |
| even part spread (ohm) | 28.6 / 30.8 | 24.9 / 28.4 | 27.4 / 26.0 | 39.0 / 26.7 |
| injection (LSB) | 0.057 / 0.028 | 0.040 / 0.013 | 0.083 / 0.055 | 0.093 / 0.066 |
| stress margin (V) | 0.028 / 0.012 | 0.021 / 0.003 | 0.024 / 0.019 | 0.033 / 0.027 |
| clock energy (fJ) | 626 / 916 | 495 / 725 | 1365 / 1738 | 740 / 980 |
| drive at 1.5 V (of VDD) | 0.891 / 0.870 | 0.892 / 0.871 | 0.870 / 0.829 | 0.858 / 0.811 |

The droop, on-resistance, injection and gate stress stay inside their budgets, and the drive at
1.5 V stays above 0.8 VDD at 1.62 V. The stress margin is thinnest at slow (2.7 mV). The drawing
before XMCH was widened (584e7c4, build/signoff_sampler) had -0.029, -0.037, -0.007 and -0.005 V
there (doc/failures.md, "Drawn sampler"). The wider XMCH leaks ct away in track at ff, so the
drive at fast_low fell from 0.841 to 0.811 and the on-resistance there rose from 793 to 856 ohm.
The clock energy grows by 27 to 46%, which has not been split by net yet.

XMGD1 and XMGD2 were then widened from 0.42 to 0.84 um in a strip of their own, because the margin
was -2.6 mV between the corners, at ss, -40 C and 1.98 V. On the extracted drawing of cc6979e
(build/signoff_sampler_final3) the stress margin is +0.0180, +0.0053, +0.0181 and +0.0258 V at the
four corners and +0.0075 V at that point (build/cross_sim). The injection rises by up to 0.013 LSB
(0.074 LSB at fast_low) and the on-resistance by up to 4 ohm, and the droop stays below 0.0061 LSB.
The stress margin is a gating row of signoff/sampler.toml, and the planted slip
tests/faults/sampler_g_route.patch turns it.

sndr at slow, with this extracted sampler and the other blocks on their schematics, is 60.33 dB
against 60.34 dB with the drawing of 2bce039 (build/sndr_clean) (`signoff sim signoff/donut_sar.toml sndr --corner
slow`, cbfa445, build/sndr_xmch). The whole donut_sar sign-off was not run.

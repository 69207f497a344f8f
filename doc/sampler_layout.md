# Sampler drawing

The sampler is drawn by layout/sampler.py (`make layout`, build/gds/sampler.gds) and signed off
alone by signoff/sampler.toml. The cell is 25.4 um x 39.0 um (990.6 um2), with the plot in
doc/sampler_layout.png.

The NMOS devices sit in one row along the bottom, over a substrate tap whose met1 rail is vss.
Above them the PMOS devices sit in three wells side by side: the logic's PMOS on vdd, XMR, XMJ and
XMCH in a well on ct, and the switch's PMOS XMP in its own well on vdd beside the NMOS switch. Each
row has a channel of met1 tracks above it, one track a net, reached by li columns from the regions
and gate pads below; met2 columns join the two channels at chosen x. XCB fills the top of the
cell above the second channel, so its plates are one column away from XMR, XMCH and the cb devices,
and XCR lies over the ct well next to the gs column. g and late lie between quiet tracks, and top
takes the first track of each channel, away from vin.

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

Extraction adds 98.5 fF of wiring capacitance (signoff/sampler.toml at 584e7c4,
build/signoff_sampler). Per net, counting each capacitor at both ends:

| net | fF | net | fF |
|---|---|---|---|
| cb | 41.8 | smpb | 7.2 |
| ct | 37.1 | gs | 6.6 |
| vdd | 18.5 | late | 6.1 |
| vin | 9.3 | smp | 5.7 |
| g | 8.8 | jg | 5.5 |
| hs | 4.9 | top | 2.6 |

Of cb and ct, 28.6 fF lies between the two, in parallel with XCB, and ct carries 6.9 fF to vss
against the 8 fF estimated on the schematic. The schematic's junction areas are the drawn ones,
read from the extraction.

## Figures

Schematic with its estimated wire loads (0779ffb, build/before_schematic) against the extracted
drawing (584e7c4, build/signoff_sampler), each bench once a corner:

| figure | typical | slow | fast | fast_low |
|---|---|---|---|---|
| droop (LSB), row 0.1 | 0.0018 / 0.0024 | 0.0010 / 0.0017 | 0.0128 / 0.0060 | 0.0120 / 0.0048 |
| feedthrough (LSB) | 0.0000 / 0.0226 | 0.0000 / 0.0192 | 0.0000 / 0.0268 | 0.0003 / 0.0271 |
| on-resistance max (ohm) | 617 / 640 | 693 / 756 | 585 / 580 | 790 / 793 |
| even part spread (ohm) | 28.6 / 31.1 | 24.9 / 29.1 | 27.4 / 28.6 | 39.0 / 40.7 |
| injection (LSB) | 0.057 / 0.029 | 0.040 / 0.014 | 0.083 / 0.049 | 0.093 / 0.061 |
| stress margin (V) | 0.028 / -0.029 | 0.021 / -0.037 | 0.024 / -0.007 | 0.033 / -0.005 |
| clock energy (fJ) | 626 / 881 | 495 / 700 | 1365 / 1699 | 740 / 955 |
| drive at 1.5 V (of VDD) | 0.891 / 0.874 | 0.892 / 0.875 | 0.870 / 0.854 | 0.858 / 0.841 |

The droop, on-resistance and injection stay inside their budgets. The gate stress is over its
VDD + 0.1 V budget by up to 37 mV and stays open (doc/failures.md, "Drawn sampler"). The clock
energy grows by 24 to 41%, which has not been split by net yet.

.subckt sar_analog vinp vinn vref vcm vdd vss smp cclk q
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12

* COMPARATOR
* It stays the first instance, so a deck with the comparator alone draws the same mismatch.
XCMP top_p top_n cclk vss q vdd vdd vss comparator

* SAMPLERS
XSP vinp top_p smp vdd vss sampler
XSN vinn top_n smp vdd vss sampler

* ARRAYS
XDP top_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 vcm vss cdac
XDN top_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 vcm vss cdac

* DRIVERS
* The N side takes up and dn swapped, so one code moves both top plates towards each other.
XRP0 up0 dn0 bp0 vref vcm vdd vss dacdrv
XRP1 up1 dn1 bp1 vref vcm vdd vss dacdrv
XRP2 up2 dn2 bp2 vref vcm vdd vss dacdrv
XRP3 up3 dn3 bp3 vref vcm vdd vss dacdrv
XRP4 up4 dn4 bp4 vref vcm vdd vss dacdrv
XRP5 up5 dn5 bp5 vref vcm vdd vss dacdrv
XRP6 up6 dn6 bp6 vref vcm vdd vss dacdrv
XRP7 up7 dn7 bp7 vref vcm vdd vss dacdrv
XRP8 up8 dn8 bp8 vref vcm vdd vss dacdrv
XRP9 up9 dn9 bp9 vref vcm vdd vss dacdrv
XRP10 up10 dn10 bp10 vref vcm vdd vss dacdrv
XRP11 up11 dn11 bp11 vref vcm vdd vss dacdrv
XRP12 up12 dn12 bp12 vref vcm vdd vss dacdrv
XRN0 dn0 up0 bn0 vref vcm vdd vss dacdrv
XRN1 dn1 up1 bn1 vref vcm vdd vss dacdrv
XRN2 dn2 up2 bn2 vref vcm vdd vss dacdrv
XRN3 dn3 up3 bn3 vref vcm vdd vss dacdrv
XRN4 dn4 up4 bn4 vref vcm vdd vss dacdrv
XRN5 dn5 up5 bn5 vref vcm vdd vss dacdrv
XRN6 dn6 up6 bn6 vref vcm vdd vss dacdrv
XRN7 dn7 up7 bn7 vref vcm vdd vss dacdrv
XRN8 dn8 up8 bn8 vref vcm vdd vss dacdrv
XRN9 dn9 up9 bn9 vref vcm vdd vss dacdrv
XRN10 dn10 up10 bn10 vref vcm vdd vss dacdrv
XRN11 dn11 up11 bn11 vref vcm vdd vss dacdrv
XRN12 dn12 up12 bn12 vref vcm vdd vss dacdrv

* WIRE LOADS
* Top plate to comparator and sampler: about 150 um of met2 at 0.1 fF/um plus vias.
CWTP top_p vss 15f
CWTN top_n vss 15f
* Control lines from the logic edge to each driver: about 50 um of met1 at 0.1 fF/um.
CWU0 up0 vss 5f
CWD0 dn0 vss 5f
CWU1 up1 vss 5f
CWD1 dn1 vss 5f
CWU2 up2 vss 5f
CWD2 dn2 vss 5f
CWU3 up3 vss 5f
CWD3 dn3 vss 5f
CWU4 up4 vss 5f
CWD4 dn4 vss 5f
CWU5 up5 vss 5f
CWD5 dn5 vss 5f
CWU6 up6 vss 5f
CWD6 dn6 vss 5f
CWU7 up7 vss 5f
CWD7 dn7 vss 5f
CWU8 up8 vss 5f
CWD8 dn8 vss 5f
CWU9 up9 vss 5f
CWD9 dn9 vss 5f
CWU10 up10 vss 5f
CWD10 dn10 vss 5f
CWU11 up11 vss 5f
CWD11 dn11 vss 5f
CWU12 up12 vss 5f
CWD12 dn12 vss 5f
* smp runs to both samplers and cclk to the comparator, about 100 um each.
CWS smp vss 10f
CWC cclk vss 10f
* q from the comparator to the logic edge: about 40 um of met1 at 0.1 fF/um.
CWQ q vss 4f
.ends sar_analog

cdac top-plate parasitic at VCM, extracted

* A 1 V AC step on the top plate with every bottom plate and vcm held at VCM. The current of
* each element's source is that element's units and its own coupling to the plate. The top
* plate's current less all of these and one reference unit (the dummy on vcm) is its parasitic.

XDUT top e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 vcm 0 cdac

* SOURCES
.param freq=1meg
VTOP top 0 dc {vcm} ac 1
VMID mid 0 {vcm}
VE0 mid e0 0
VE1 mid e1 0
VE2 mid e2 0
VE3 mid e3 0
VE4 mid e4 0
VE5 mid e5 0
VE6 mid e6 0
VE7 mid e7 0
VE8 mid e8 0
VE9 mid e9 0
VE10 mid e10 0
VE11 mid e11 0
VE12 mid e12 0
VCMD mid vcm 0

* REFERENCE UNIT
VREFT reftop 0 dc {vcm} ac 1
XREF reftop refbot sky130_fd_pr__cap_mim_m3_1 w=3 l=3
VREFB mid refbot 0

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let total = -imag(i(vtop))/omega
let own = 0
foreach source ve0 ve1 ve2 ve3 ve4 ve5 ve6 ve7 ve8 ve9 ve10 ve11 ve12
  let own = own - imag(i($source))/omega
end
let unit = -imag(i(vreft))/omega
let parasitic = total - own - unit
let total_ff = total*1e15
let elements_ff = own*1e15
let unit_ff = unit*1e15
let parasitic_ff = parasitic*1e15
if parasitic_ff < 0
  echo "error: negative parasitic $&parasitic_ff fF"
end
echo "top_total_ff = $&total_ff"
echo "top_elements_ff = $&elements_ff"
echo "unit_ff = $&unit_ff"
echo "top_parasitic_ff = $&parasitic_ff"
.endc

.end

* gm_cell of the series form: gm through the differential short (vin_cm, vcm and the references set ahead of it)
* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 0
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vin_cm}
Vcm vcm 0 {vcm}

* BIAS
* tail 1 of the series form is NMOS, so MB1 takes its current from vdd like MB2
Iib1 vdd ib1 {ib1}
Iib2 vdd ib2 {ib2}
Iibc vdd ibc {ibc}

* CELL WITH THE CMFB JOIN AND THE DIFFERENTIAL SHORT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vshort outp outn 0

.control
dc Vid -0.001 0.001 0.001
let gm_us = (i(Vshort)[2] - i(Vshort)[0]) / 0.002 * 1e6
print gm_us
.endc
.end

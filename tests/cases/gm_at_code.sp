* gm_cell at one tuning code: gm through the differential short and the supply current
* The code is set by a ".param code=N" line that the test adds ahead of this body.
.include design/sky130/operating.spice

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 0
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vicm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN
.include benches/sky130/bias_standin.spice

* CELL WITH THE CMFB JOIN AND THE DIFFERENTIAL SHORT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vshort outp outn 0

.control
dc Vid -0.01 0.01 0.01
let gm_us = (i(Vshort)[2] - i(Vshort)[0]) / 0.02 * 1e6
print gm_us
op
let idd_ua = -i(Vdd) * 1e6
print idd_ua
.endc
.end

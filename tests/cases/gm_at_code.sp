* gm_cell at one tuning code: gm through the differential short and the supply current
* The bias stand-in is that of benches/sky130/tune.sp. The code is set by a
* ".param code=N" line that the test adds ahead of this body.
.include design/sky130/operating.spice

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 0
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vicm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN
Vref vref 0 {vref}
XRb vref rb 0 sky130_fd_pr__res_high_po_1p41 L={rb_l}
Vrb rb 0 0
Fib1 ib1 0 Vrb {ib1_copy}
Iib2 vdd ib2 {(ib2_base_units + code) * ib2_unit}
Iibc vdd ibc {ibc}
Iiref vdd 0 {iref}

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

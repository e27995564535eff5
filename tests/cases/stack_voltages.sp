* gm_cell node voltages of the stacks at one tuning code, for the headroom budget
* The code is set by a ".param code=N" line added ahead of this body.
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
op
let s1 = v(xdut.s1)
let c1 = v(xdut.c1)
let t1 = v(xdut.t1)
let n3 = v(xdut.n3)
let t2 = v(xdut.t2)
let d5 = v(xdut.d5)
let ib1 = v(ib1)
let ib2 = v(ib2)
let ibc = v(ibc)
let nbc = v(xdut.nbc)
let cmfb_i = v(cmfb)
let tc1 = v(xdut.tc1)
let x = v(xdut.x)
print s1 c1 t1 n3 t2 d5 ib1 ib2 ibc nbc cmfb_i tc1 x
* one unit each, which the test scales by the unit counts of sizes.json
let gm1_unit_us = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gm3_unit_us = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm5_unit_us = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[gm] * 1e6
print gm1_unit_us gm3_unit_us gm5_unit_us
.endc
.end

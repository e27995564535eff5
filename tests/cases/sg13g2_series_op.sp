* gm_cell of the series form on SG13G2 devices: one operating point (vin_cm, vcm and the references set ahead of it)
* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vinp inp 0 {vin_cm}
Vinn inn 0 {vin_cm}
Vcm vcm 0 {vcm}

* BIAS
* tail 1 of the series form is NMOS, so MB1 takes its current from vdd like MB2
Iib1 vdd ib1 {ib1}
Iib2 vdd ib2 {ib2}
Iibc vdd ibc {ibc}

* CELL WITH THE CMFB JOIN
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell

.control
op
let supply_ua = -i(Vdd) * 1e6
let outp_v = v(outp)
let outn_v = v(outn)
let s1_v = v(xdut.s1)
let n3_v = v(xdut.n3)
let t1_v = v(xdut.t1)
let t2_v = v(xdut.t2)
let d5_v = v(xdut.d5)
print supply_ua outp_v outn_v s1_v n3_v t1_v t2_v d5_v
.endc
.end

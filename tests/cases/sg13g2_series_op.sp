* gm_cell of the series form: one operating point (vin_cm, vcm and the references set ahead of it)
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
let ibc_v = v(ibc)
let nbc_v = v(xdut.nbc)
let ib1_v = v(ib1)
let ib2_v = v(ib2)
let tc1_v = v(xdut.tc1)
let x_v = v(xdut.x)
let cmfb_i_v = v(cmfb)
print supply_ua outp_v outn_v s1_v n3_v t1_v t2_v d5_v ibc_v nbc_v ib1_v ib2_v tc1_v x_v cmfb_i_v
.endc
.end

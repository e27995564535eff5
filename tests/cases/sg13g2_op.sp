* gm_cell of SG13G2 devices, written by the Hdl21 generator: one operating point
* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vinp inp 0 0.3
Vinn inn 0 0.3
Vcm vcm 0 0.6

* BIAS
Iib1 ib1 0 2u
Iib2 vdd ib2 4u
Iibc vdd ibc 1u

* CELL WITH THE CMFB JOIN
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell

.control
op
let supply_ua = -i(Vdd) * 1e6
let outp_v = v(outp)
let outn_v = v(outn)
let s1_v = v(xdut.s1)
print supply_ua outp_v outn_v s1_v
.endc
.end

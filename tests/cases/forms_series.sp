* gm_cell stack of the series form at one operating point (vin_cm and code set ahead of it)
.include tests/cases/forms_sources.spice
Fib1 vdd ib1 Vrb {ib1_copy}

.control
op
let s1 = v(xdut.s1)
let n3 = v(xdut.n3)
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let d5 = v(xdut.d5)
let ibc = v(ibc)
let nbc = v(xdut.nbc)
print s1 n3 t1 t2 d5 ibc nbc
.endc
.end

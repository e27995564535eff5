* gm_cell tuning bench: gm at every code through the differential short
* Until gm_bias exists, its outputs come from the ideal stand-in in bias_standin.spice.
.include design/sky130/operating.spice

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 0
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vicm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN
.param code=0
.include benches/sky130/bias_standin.spice

* CELL WITH THE CMFB JOIN AND THE DIFFERENTIAL SHORT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vshort outp outn 0

.control
let codes = 16
let gm = vector(16)
let idd = vector(16)
let vocm = vector(16)
let code = 0
while code < codes
  let ib2 = (ib2_base_units_c + code) * ib2_unit_c
  alter Iib2 dc = ib2
  dc Vid -0.01 0.01 0.01
  let gm[code] = (i(Vshort)[2] - i(Vshort)[0]) / 0.02
  op
  let idd[code] = -i(Vdd)
  let vocm[code] = (v(outp) + v(outn)) / 2
  let code = code + 1
end
print gm
let gm_min_us = gm[0] * 1e6
let gm_max_us = gm[15] * 1e6
let gm_ratio = gm[15] / gm[0]
let steps = gm[1,15] - gm[0,14]
let gm_monotonic = 1
if vecmin(steps) le 0
  let gm_monotonic = 0
end
let idd_max_ua = idd[15] * 1e6
let vocm_err_mv = vecmax(abs(vocm - vcm_c)) * 1e3
print gm_min_us gm_max_us gm_ratio gm_monotonic idd_max_ua vocm_err_mv
.endc
.end

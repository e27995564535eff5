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

* STARTING GUESSES FOR NEWTON
.include design/sky130/nodeset.spice

.control
* One sweep gives all 16 codes at the three inputs. In the kit's HSPICE compatibility mode
* ngspice solves every point from zero, which takes hundreds of Newton iterations on the
* RC-extracted cell, so the starting guesses above are needed to keep each to about ten.
let first = ib2_base_units_c * ib2_unit_c
let last = (ib2_base_units_c + 15) * ib2_unit_c
let step = ib2_unit_c
dc Iib2 $&first $&last $&step Vid -0.01 0.01 0.01

* CODES 0 TO 15 AT V_ID = -10, 0 AND +10 MV
let shorted = i(Vshort)
let supply = i(Vdd)
let outp = v(outp)
let outn = v(outn)
if length(shorted) = 48
  let gm = (shorted[32,47] - shorted[0,15]) / 0.02
  let idd = -supply[16,31]
  let vocm = (outp[16,31] + outn[16,31]) / 2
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
  * gm at the three codes that gortunesizer check holds against the predictions
  let gm_code0_us = gm[0] * 1e6
  let gm_code8_us = gm[8] * 1e6
  let gm_code15_us = gm[15] * 1e6
  print gm_min_us gm_max_us gm_ratio gm_monotonic idd_max_ua vocm_err_mv
  print gm_code0_us gm_code8_us gm_code15_us
else
  echo tune: the sweep did not give 16 codes at 3 inputs and prints no figure
end
.endc
.end

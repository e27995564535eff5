* gm_cell common-mode loop: Tian probe in the cmfb_o to cmfb_i join, 0.5 pF per output, codes 0 and 15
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

* CELL WITH 0.5 PF PER OUTPUT
Xdut inp inn outp outn vcm cmfb ci ib1 ib2 ibc vdd 0 gm_cell
Cp outp 0 0.5p
Cn outn 0 0.5p

* TIAN PROBE
* v(ci) - v(cmfb) = Vi, and Ii is injected into the load side ci
Vi ci cmfb dc 0 ac 0
Ii 0 ci dc 0 ac 0

* STARTING GUESSES FOR NEWTON
.include design/sky130/nodeset.spice

.control
let codes = vector(2) * 15
let pm = vector(2) * 0
let ugf = vector(2) * 0
let found = vector(2) * 0
let n = 0
while n < 2
  let ib2 = (ib2_base_units_c + codes[n]) * ib2_unit_c
  alter Iib2 = $&ib2

  * VOLTAGE INJECTION
  alter @Vi[acmag] = 1
  alter @Ii[acmag] = 0
  ac dec 20 1e3 1e10
  let v1 = v(ci)
  let i1 = i(Vi)
  set injected = $curplot

  * CURRENT INJECTION
  alter @Vi[acmag] = 0
  alter @Ii[acmag] = 1
  ac dec 20 1e3 1e10
  let v2 = v(ci)
  let i2 = i(Vi)
  let v1 = {$injected}.v1
  let i1 = {$injected}.i1

  * return ratio by Tian's formula, positive at low frequency in a negative-feedback loop
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let gain = abs(loop)
  let phase = cph(loop) * 180 / pi
  let hertz = real(frequency)
  if real(loop[0]) > 1
    let k = 1
    while k < length(hertz)
      if found[n] = 0
        if gain[k] < 1
          let ratio = log(gain[k - 1]) / (log(gain[k - 1]) - log(gain[k]))
          let ugf[n] = hertz[k - 1] * (hertz[k] / hertz[k - 1]) ^ ratio
          let pm[n] = 180 + phase[k - 1] + ratio * (phase[k] - phase[k - 1])
          let found[n] = 1
        end
      end
      let k = k + 1
    end
  end
  if n = 0
    wrdata cmfb_code0.txt loop
  else
    wrdata cmfb_code15.txt loop
  end
  let n = n + 1
end

if found[0] = 1 and found[1] = 1
  let pm_code0_deg = pm[0]
  let pm_code15_deg = pm[1]
  let ugf_code0_mhz = ugf[0] / 1e6
  let ugf_code15_mhz = ugf[1] / 1e6
  let pm_deg = pm[0]
  let ugf_mhz = ugf_code0_mhz
  if pm[1] < pm[0]
    let pm_deg = pm[1]
    let ugf_mhz = ugf_code15_mhz
  end
  print pm_deg ugf_mhz pm_code0_deg pm_code15_deg ugf_code0_mhz ugf_code15_mhz
else
  echo cmfb: the loop gain did not start above 1 or never crossed it at one code, so no figure is printed
end
.endc
.end

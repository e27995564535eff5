* gm_cell small-signal bench at mid-tune: gm through the short, bandwidth from the load capacitors
.include design/sky130/operating.spice

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 0 ac 1
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vicm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN AT CODE 8
.param code=8
.include benches/sky130/bias_standin.spice

* CELL WITH THE CMFB JOIN, 0.5 PF PER OUTPUT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vcp outp cp 0
Cp cp 0 0.5p
Vcn outn cn 0
Cn cn 0 0.5p

* DIFFERENTIAL SHORT
* Rshort is 1 mOhm for the gm run and is opened to 1 TOhm for the bandwidth run.
Vshort outp short 0
Rshort short outn 1m

* STARTING GUESSES FOR NEWTON
.include design/sky130/nodeset.spice

.control
* GM THROUGH THE SHORT
ac lin 1 1k 1k
let gm_ac_us = real(i(Vshort)) * 1e6

* BANDWIDTH WITH FREE OUTPUTS
alter Rshort 1e12
ac dec 20 1e5 1e10
let gm_ac_us = ac1.gm_ac_us
let gmf = (i(Vcp) - i(Vcn)) / 2
let mag = abs(gmf)
let hertz = real(frequency)
wrdata ac_curve.txt mag

* plateau: the largest |Gm| from 100 kHz to 10 MHz, and the first -3 dB point above it
let band = length(hertz)
let top = 0
let at = 0
let k = 0
while k < band
  if hertz[k] le 1e7
    if mag[k] > top
      let top = mag[k]
      let at = k
    end
  end
  let k = k + 1
end
let level = top / sqrt(2)
let found = 0
let k = at + 1
while k < band
  if found = 0
    if mag[k] < level
      * interpolate in log frequency between the points either side
      let ratio = (mag[k - 1] - level) / (mag[k - 1] - mag[k])
      let bw = hertz[k - 1] * (hertz[k] / hertz[k - 1]) ^ ratio
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  let bw_mhz = bw / 1e6
  let plateau_us = top * 1e6
  print gm_ac_us bw_mhz plateau_us
else
  print gm_ac_us
  echo ac: |Gm| never fell 3 dB below its plateau up to 10 GHz, so bw_mhz is not printed
end
.endc
.end

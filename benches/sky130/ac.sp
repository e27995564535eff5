* gm_cell small-signal bench at mid-tune: gm and its phase through the short, bandwidth from the load capacitors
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
* Rshort is 1 mOhm for the gm and phase run and is opened to 1 TOhm for the bandwidth run.
Vshort outp short 0
Rshort short outn 1m

* STARTING GUESSES FOR NEWTON
.include design/sky130/nodeset.spice

.control
* GM AND ITS PHASE THROUGH THE SHORT
ac dec 20 1e3 1e8
let hertz = real(frequency)
let current = i(Vshort)
let gm_ac_us = real(current[0]) * 1e6
print gm_ac_us

* excess phase: the lag against the 1 kHz point, interpolated in log frequency at 1 and 10 MHz
let turn = cph(current)
let lag = (turn[0] - turn) * 180 / pi
wrdata ac_short.txt lag
compose targets values 1e6 1e7
let phases = vector(2)
let got = vector(2) * 0
let band = length(hertz)
let j = 0
while j < 2
  let k = 1
  while k < band
    if got[j] = 0
      if hertz[k] ge targets[j]
        let ratio = ln(targets[j] / hertz[k - 1]) / ln(hertz[k] / hertz[k - 1])
        let phases[j] = lag[k - 1] + (lag[k] - lag[k - 1]) * ratio
        let got[j] = 1
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
if got[0] = 1
  let exph_1mhz_deg = phases[0]
  print exph_1mhz_deg
else
  echo ac: the sweep through the short stops below 1 MHz, so exph_1mhz_deg is not printed
end
if got[1] = 1
  let exph_10mhz_deg = phases[1]
  print exph_10mhz_deg
else
  echo ac: the sweep through the short stops below 10 MHz, so exph_10mhz_deg is not printed
end

* BANDWIDTH WITH FREE OUTPUTS
alter Rshort 1e12
ac dec 20 1e5 1e10
let gmf = (i(Vcp) - i(Vcn)) / 2
let mag = abs(gmf)
let hertz = real(frequency)
wrdata ac_curve.txt mag

* plateau: the largest |Gm| from 100 kHz to 10 MHz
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

* first -3 dB and -1 dB points above the plateau, interpolated in log frequency
let levels = vector(2)
let levels[0] = top / sqrt(2)
let levels[1] = top * 10 ^ (-1 / 20)
let edges = vector(2)
let found = vector(2) * 0
let past = vector(2)
let j = 0
while j < 2
  let level = levels[j]
  let k = at + 1
  while k < band
    if found[j] = 0
      if mag[k] < level
        let ratio = (mag[k - 1] - level) / (mag[k - 1] - mag[k])
        let edges[j] = hertz[k - 1] * (hertz[k] / hertz[k - 1]) ^ ratio
        let past[j] = k
        let found[j] = 1
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
if found[0] = 1
  let bw_mhz = edges[0] / 1e6
  let plateau_us = top * 1e6
  print bw_mhz plateau_us
else
  echo ac: |Gm| never fell 3 dB below its plateau up to 10 GHz, so bw_mhz is not printed
  let bw_beyond_mhz = hertz[band - 1] / 1e6
  print bw_beyond_mhz
end
if found[1] = 1
  let bw1db_mhz = edges[1] / 1e6
  print bw1db_mhz
else
  echo ac: |Gm| never fell 1 dB below its plateau within the sweep, so bw1db_mhz is not printed
end

* shelf: the least |Gm| from the -1 dB point to 1 GHz, over the plateau
* The grid point at 1 GHz may land a rounding step above it, hence the small allowance.
let edge = 1e9 * 1.000001
if found[1] = 1
  if hertz[band - 1] ge 1e9 / 1.000001
    if edges[1] le 1e9
      let least = levels[1]
      let k = past[1]
      while k < band
        if hertz[k] le edge
          if mag[k] < least
            let least = mag[k]
          end
        end
        let k = k + 1
      end
      let shelf_pct = 100 * least / top
      print shelf_pct
    else
      echo ac: the -1 dB point lies above 1 GHz, so shelf_pct is not printed
    end
  else
    echo ac: the sweep stops below 1 GHz, so shelf_pct is not printed
  end
else
  echo ac: no -1 dB point, so shelf_pct is not printed
end
.endc
.end

* gm_cell dynamic range at mid-tune by equation (12): 1 % THD input at 1 MHz over the noise from 1 kHz to 20 MHz
.include design/sky130/operating.spice

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 dc 0 ac 1 sin(0 1 1meg)
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vicm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN AT CODE 8
.param code=8
.include benches/sky130/bias_standin.spice

* CELL WITH THE CMFB JOIN AND THE DIFFERENTIAL SHORT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vshort outp outn 0
Hsense sense 0 Vshort 1

* STARTING GUESSES FOR NEWTON
.include design/sky130/nodeset.spice

.control
* Results are kept in vectors made before the first analysis, which every later plot can reach.
let vn = 0
let amplitudes = (vector(6) + 1) * 0.1
let distortion = vector(6) * 0
let runs = 0
let over = 0
let step = 0

* ngspice has no noise analysis with KLU, which the configuration selects, and its
* transient with KLU stalls on the RC-extracted cell (timestep too small at the first step)
option sparse

* INPUT NOISE, 1 KHZ TO 20 MHZ
noise v(sense) Vid dec 20 1e3 2e7
setplot noise1
wrdata dr_noise.txt inoise_spectrum
setplot noise2
let vn[0] = inoise_total

* THD OF THE SHORTED OUTPUT CURRENT
* Peak differential inputs of 100 mV to 600 mV in 100 mV steps, until the THD passes 1 %.
* One period from 0.2 us is taken, 50 samples, harmonics 2 to 9.
while step < 6
  if over = 0
    * the unit sine of Vid is scaled in the input sources
    let half = amplitudes[runs] / 2
    let minus = -half
    alter @Ep[gain] = $&half
    alter @En[gain] = $&minus
    tran 20n 1.2u 0 20n
    linearize i(Vshort)
    wrdata dr_tran.txt i(Vshort)
    let samples = i(Vshort)[10,59]
    let t = time[10,59]
    let phase = 2 * pi * 1e6 * t
    let fundamental = sqrt(mean(samples * cos(phase)) ^ 2 + mean(samples * sin(phase)) ^ 2)
    let harmonics = 0
    let h = 2
    while h le 9
      let harmonics = harmonics + mean(samples * cos(h * phase)) ^ 2 + mean(samples * sin(h * phase)) ^ 2
      let h = h + 1
    end
    let distortion[runs] = 100 * sqrt(harmonics) / fundamental
    if distortion[runs] > 1
      let over[0] = 1
    end
    let runs[0] = runs + 1
  end
  let step[0] = step + 1
end
print amplitudes distortion

* rms input at 1 % THD by log-log interpolation between the bracketing runs
if over = 1 and runs > 1
  let k = runs - 1
  let ratio = log(1 / distortion[k - 1]) / log(distortion[k] / distortion[k - 1])
  let vmax = amplitudes[k - 1] * (amplitudes[k] / amplitudes[k - 1]) ^ ratio / sqrt(2)
  let vmax_mv = vmax * 1e3
  let dr_db = 20 * log10(vmax / vn)
  let vn_uv = vn * 1e6
  print dr_db vmax_mv vn_uv
else
  echo dr: the THD did not cross 1 % between 100 mV and 600 mV peak, so no figure is printed
end
.endc
.end

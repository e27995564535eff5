* nfet_01v8 7.5/1.5 um drain noise current at 100 MHz, VGS 0.65 V, VDS 0.9 V, 70 C

* BIAS
Vg g 0 0.65 ac 1
Vd d 0 0.9
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=1.5 nf=1
* drain current as a voltage, 1 V per A, for the noise output
Hsense sense 0 Vd 1

.control
* The runner's header sets the temperature of the corner (27 C at tt), so 70 C is set again here.
option temp=70
op
let id_ua = @m.xm.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm_us = @m.xm.msky130_fd_pr__nfet_01v8[gm] * 1e6
print id_ua gm_us

noise v(sense) Vg dec 10 1e7 1e8 1
setplot noise1
let hertz = real(frequency)
let last = length(hertz) - 1
if abs(hertz[last] / 1e8 - 1) < 1e-6
  let in_100mhz_pa = onoise_spectrum[last] * 1e12
  print in_100mhz_pa
else
  echo nfet_drain_noise: the sweep ends off 100 MHz and prints no figure
end
.endc
.end

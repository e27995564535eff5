* gm_cell form study through the differential short
.include design/sky130/operating.spice
.csparam vdd_c={vdd}

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 dc 0 ac 1
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vin_cm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN
* Fib1 (vref / Rb into ib1) and vin_cm come with the form, because the series forms source ib1
* and the folded form sinks it.
Vref vref 0 {vref}
XRb vref rb 0 sky130_fd_pr__res_high_po_1p41 L={rb_l}
Vrb rb 0 0
Iib2 vdd ib2 {ib2_code0}
Iibc vdd ibc {ibc}
Iiref vdd 0 {iref}

* CELL, CMFB JOIN AND DIFFERENTIAL SHORT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vshort outp outn 0
Hout iout 0 Vshort 1  ; i_out as a voltage for .noise

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames

* GM AT EVERY CODE
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ib2 = (ib2_base_units_c + $code) * ib2_unit_c
  alter Iib2 dc = ib2
  dc Vid -0.01 0.01 0.01
  let gm{$code}_us = (i(Vshort)[2] - i(Vshort)[0]) / 0.02 * 1e6
  print gm{$code}_us
end

* SUPPLY CURRENT AT THE TOP CODE
op
let idd_c15_ua = -i(Vdd) * 1e6
let vocm_c15 = v(outp)
print idd_c15_ua vocm_c15

* LINEARITY AT MID-TUNE
let ib2 = (ib2_base_units_c + 8) * ib2_unit_c
alter Iib2 dc = ib2
dc Vid -0.15 0.15 0.0025
wrdata linearity.txt i(Vshort)

* NOISE AT 1 MHZ
noise v(iout) Vid lin 2 1e6 2e6 1
setplot previous  ; the spectra, not the integrated noise
let vn_1mhz_nv = inoise_spectrum[0] * 1e9
print vn_1mhz_nv
write noise.raw

* INPUT COMMON-MODE RANGE
* A vector lives in the plot it was made in, so the sweep limit is made again before every sweep.
alter Vid dc = 0.01
let window_high = vdd_c - 0.1
dc Vcmi 0.1 $&window_high 0.01
wrdata vicm_plus.txt i(Vshort)
alter Vid dc = -0.01
let window_high = vdd_c - 0.1
dc Vcmi 0.1 $&window_high 0.01
wrdata vicm_minus.txt i(Vshort)
alter Vid dc = 0

* OUTPUT COMMON-MODE RANGE
save all @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm9_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm9_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm10_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm10_1.msky130_fd_pr__pfet_01v8[vdsat]
let window_high = vdd_c - 0.1
dc Vcm 0.1 $&window_high 0.01
let m5 = abs(@m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[vdsat])
let m6 = abs(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[vdsat])
let m7 = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let m8 = abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let m9 = abs(@m.xdut.xm9_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm9_1.msky130_fd_pr__pfet_01v8[vdsat])
let m10 = abs(@m.xdut.xm10_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm10_1.msky130_fd_pr__pfet_01v8[vdsat])
wrdata vcm.txt v(outp) m5 m6 m7 m8 m9 m10
.endc
.end

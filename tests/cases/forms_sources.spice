* Sources of the form stacks: supply, both inputs at vin_cm, vcm, and the bias stand-in of
* benches/sky130/bias_standin.spice without Fib1, whose direction comes with the form.
.include design/sky130/operating.spice

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vinp inp 0 {vin_cm}
Vinn inn 0 {vin_cm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN
Vref vref 0 {vref}
XRb vref rb 0 sky130_fd_pr__res_high_po_1p41 L={rb_l}
Vrb rb 0 0
Iib2 vdd ib2 {(ib2_base_units + code) * ib2_unit}
Iibc vdd ibc {ibc}

* CELL WITH THE CMFB JOIN AND THE DIFFERENTIAL SHORT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vshort outp outn 0

* gm_bias stand-in: an ideal vref over a kit resistor Rb copied into ib1 by an ideal
* current-controlled source, and ideal sources for the DAC current into ib2 at the
* parameter code, for ibc and for the iref branch, all fed from vdd.
Vref vref 0 {vref}
XRb vref rb 0 sky130_fd_pr__res_high_po_1p41 L={rb_l}
Vrb rb 0 0
Fib1 ib1 0 Vrb {ib1_copy}
Iib2 vdd ib2 {(ib2_base_units + code) * ib2_unit}
Iibc vdd ibc {ibc}
Iiref vdd 0 {iref}

* operating point of gm_cell, written by gortunesizer.netlist from design/sky130/sizes.json; do not edit
.param vicm=0.33
.param vcm=0.9
.param vref=0.3
.param rb_l=335.981
.param ib1_copy=1
.param ib2_unit=2.23e-07
.param ib2_base_units=24
.param ib2_code0=5.352e-06
.param ibc=2e-06
.param iref=1e-05
.param count_m1=8
.param count_m9=8
.param count_m11=16
.param count_m12=16
.csparam vicm_c={vicm}
.csparam vcm_c={vcm}
.csparam vref_c={vref}
.csparam rb_l_c={rb_l}
.csparam ib1_copy_c={ib1_copy}
.csparam ib2_unit_c={ib2_unit}
.csparam ib2_base_units_c={ib2_base_units}
.csparam ib2_code0_c={ib2_code0}
.csparam ibc_c={ibc}
.csparam iref_c={iref}
.csparam count_m1_c={count_m1}
.csparam count_m9_c={count_m9}
.csparam count_m11_c={count_m11}
.csparam count_m12_c={count_m12}
.param m5_w=5.2 m5_l=1.5 m5_nf=1
.param m6_w=5.2 m6_l=1.5 m6_nf=1
.param m7_w=21.6 m7_l=0.5 m7_nf=4
.param m8_w=21.6 m8_l=0.5 m8_nf=4
.param m9_w=4.35 m9_l=1 m9_nf=1
.param m10_w=4.35 m10_l=1 m10_nf=1

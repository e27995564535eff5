* gm_cell small-signal parameters at mid-tune for the hand poles of n3 and d5 and the zero of the input pair
.include design/sky130/operating.spice

* SUPPLY, INPUTS AND COMMON MODE
Vdd vdd 0 {vdd}
Vid vid 0 0
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi cmi 0 {vicm}
Vcm vcm 0 {vcm}

* BIAS STAND-IN AT CODE 8
.param code=8
.include benches/sky130/bias_standin.spice

* CELL WITH THE CMFB JOIN, 0.5 PF PER OUTPUT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Cp outp 0 0.5p
Cn outn 0 0.5p

* STARTING GUESSES FOR NEWTON
.include design/sky130/nodeset.spice

.control
* One unit of each group; the test multiplies by the unit counts of the schematic.
op
let m1_id = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[id]
let m1_gm = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[gm]
let m1_gds = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[gds]
let m1_cdg = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[cdg]
let m1_cdd = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[cdd]
let m1_csg = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[csg]
let m1_cbg = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[cbg]
let m1_cgso = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[cgso]
let m1_cgbo = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[cgbo]
let m1_capbd = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[capbd]
let m1_cgdo = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8[cgdo]
let m3_gm = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8[gm]
let m3_gds = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8[gds]
let m3_cgg = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8[cgg]
let m3_cgso = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8[cgso]
let m3_cgbo = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8[cgbo]
let m3_capbd = @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8[capbd]
let m5_cgg = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[cgg]
let m5_cgso = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[cgso]
let m5_cgdo = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[cgdo]
let m5_cgbo = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[cgbo]
let m5_capbd = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8[capbd]
let m7_gm = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm]
let m7_gmbs = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[gmbs]
let m7_cgg = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[cgg]
let m7_cgso = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[cgso]
let m7_capbs = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[capbs]
let r1_drop = v(xdut.c1) - v(xdut.s1)
print m1_id m1_gm m1_cdg m1_cdd m1_csg m1_cbg m1_cgso m1_cgbo r1_drop
print m1_gds m1_capbd m1_cgdo m3_gm m3_gds m3_cgg m3_cgso m3_cgbo m3_capbd
print m5_cgg m5_cgso m5_cgdo m5_cgbo m5_capbd m7_gm m7_gmbs m7_cgg m7_cgso m7_capbs
.endc
.end

* gm_cell common-mode ranges at mid-tune: output vcm range, input vicm range and their overlap
.include design/sky130/operating.spice
.csparam vdd_c={vdd}

* RAMPS
* top is the highest 20 mV step 0.1 V inside vdd; each ramp holds 2 us at the nominal
* point, then moves 20 mV per us, first away from the nominal point and then back past it.
* The transients take one time point per 20 mV step.
.param top={floor((vdd - 0.1) / 0.02 + 1e-6) * 0.02}
.param rise_vcm={2u + (top - vcm) / 0.02 * 1u}
.param end_vcm={rise_vcm + (top - 0.1) / 0.02 * 1u}
.param fall_vicm={2u + (vicm - 0.1) / 0.02 * 1u}
.param end_vicm={fall_vicm + (top - 0.1) / 0.02 * 1u}
.csparam top_c={top}
.csparam end_vcm_c={end_vcm}
.csparam end_vicm_c={end_vicm}

* SUPPLY, INPUTS AND COMMON MODE
* Ecm and Ecmi add a ramp to vcm or to vicm; the control section turns one on at a time.
Vdd vdd 0 {vdd}
Vid vid 0 0
Ep inp cmi vid 0 0.5
En inn cmi vid 0 -0.5
Vcmi0 cmi0 0 {vicm}
Vrampi rampi 0 pwl(0 0 2u 0 {fall_vicm} {0.1 - vicm} {end_vicm} {top - vicm})
Ecmi cmi cmi0 rampi 0 0
Vcm0 vcm0 0 {vcm}
Vrampo rampo 0 pwl(0 0 2u 0 {rise_vcm} {top - vcm} {end_vcm} {0.1 - vcm})
Ecm vcm vcm0 rampo 0 0

* BIAS STAND-IN AT CODE 8
.param code=8
.include benches/sky130/bias_standin.spice

* CELL WITH THE CMFB JOIN AND THE DIFFERENTIAL SHORT
Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd 0 gm_cell
Vshort outp outn 0

* REPLICAS OF M5 TO M10
.include benches/sky130/replicas.spice

* STARTING GUESSES FOR NEWTON
.include design/sky130/nodeset.spice

.control
* In the kit's HSPICE compatibility mode a DC sweep solves every point from the starting
* guesses, which takes minutes on the RC-extracted cell far from the nominal point. Slow
* ramps in transient start each point from the one before. ngspice's transient with KLU
* stalls on this netlist, so the default solver is selected.
option sparse
save all @m.x5.msky130_fd_pr__nfet_01v8[vdsat] @m.x6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x7.msky130_fd_pr__nfet_01v8[vdsat] @m.x8.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x9.msky130_fd_pr__pfet_01v8[vdsat] @m.x10.msky130_fd_pr__pfet_01v8[vdsat]

* Results are kept in vectors made before the first analysis, which every later plot can reach.
* ends: low and high end of the vcm range, then of the vicm range
let ends = vector(4) * 0
let reached = vector(4) * 0
let starts = vector(2) * 0
let stops = vector(2) * 0
let steps_up = floor((top_c - vcm_c) / 0.02 + 0.5)
let steps_all = floor((top_c - 0.1) / 0.02 + 0.5)
let steps_down = floor((vicm_c - 0.1) / 0.02 + 0.5)

* OUTPUT RANGE
* The slack in volts is the least of the 25 mV settling limit and |VDS| - |VDSAT| of each
* replica, and must not be negative.
alter @Ecm[gain] = 1
let stop = end_vcm_c
tran 1u $&stop 0 1u
linearize
let level = v(vcm)
let settle = 0.025 - abs((v(outp) + v(outn)) / 2 - level)
let sat5 = (v(r5d) - v(r5s)) - @m.x5.msky130_fd_pr__nfet_01v8[vdsat]
let sat6 = (v(r6d) - v(r6s)) - @m.x6.msky130_fd_pr__nfet_01v8[vdsat]
let sat7 = (v(r7d) - v(r7s)) - @m.x7.msky130_fd_pr__nfet_01v8[vdsat]
let sat8 = (v(r8d) - v(r8s)) - @m.x8.msky130_fd_pr__nfet_01v8[vdsat]
let sat9 = (v(vdd) - v(r9d)) - abs(@m.x9.msky130_fd_pr__pfet_01v8[vdsat])
let sat10 = (v(vdd) - v(r10d)) - abs(@m.x10.msky130_fd_pr__pfet_01v8[vdsat])
let slack = settle
let slack = (slack + sat5 - abs(slack - sat5)) / 2
let slack = (slack + sat6 - abs(slack - sat6)) / 2
let slack = (slack + sat7 - abs(slack - sat7)) / 2
let slack = (slack + sat8 - abs(slack - sat8)) / 2
let slack = (slack + sat9 - abs(slack - sat9)) / 2
let slack = (slack + sat10 - abs(slack - sat10)) / 2
wrdata cm_vcm.txt level slack settle sat5 sat6 sat7 sat8 sat9 sat10

* up from the nominal point to top, then down from the nominal point to 0.1 V
let starts[0] = 2
let stops[0] = 2 + steps_up
let starts[1] = 2 + 2 * steps_up
let stops[1] = 2 + steps_up + steps_all
let walk = 0
while walk < 2
  let k = starts[walk]
  if length(level) > stops[walk] and slack[k] ge 0
    let reached[1 - walk] = 1
    while k < stops[walk]
      if slack[k + 1] < 0
        break
      end
      let k = k + 1
    end
    let ends[1 - walk] = level[k]
    if k < stops[walk]
      let ends[1 - walk] = level[k] + (level[k + 1] - level[k]) * slack[k] / (slack[k] - slack[k + 1])
    end
  end
  let walk = walk + 1
end

* INPUT RANGE
* gm from v_id = -10 mV and +10 mV in two runs of the same vicm ramp; the slack is 2 %
* less the change of gm against its value at the nominal vicm
alter @Ecm[gain] = 0
alter @Ecmi[gain] = 1
let stop = end_vicm_c
alter Vid = -0.01
tran 1u $&stop 0 1u
linearize
let low = i(Vshort)
set first = $curplot
alter Vid = 0.01
tran 1u $&stop 0 1u
linearize
let level = v(cmi)
let low = {$first}.low
let gm = (i(Vshort) - low) / 0.02
let slack = 0.02 - abs(gm / gm[2] - 1)
wrdata cm_vicm.txt level slack

* down from the nominal point to 0.1 V, then up from the nominal point to top
let starts[0] = 2
let stops[0] = 2 + steps_down
let starts[1] = 2 + 2 * steps_down
let stops[1] = 2 + steps_down + steps_all
let walk = 0
while walk < 2
  let k = starts[walk]
  if length(level) > stops[walk] and slack[k] ge 0
    let reached[2 + walk] = 1
    while k < stops[walk]
      if slack[k + 1] < 0
        break
      end
      let k = k + 1
    end
    let ends[2 + walk] = level[k]
    if k < stops[walk]
      let ends[2 + walk] = level[k] + (level[k + 1] - level[k]) * slack[k] / (slack[k] - slack[k + 1])
    end
  end
  let walk = walk + 1
end

* OVERLAP OF THE TWO RANGES
if vecmin(reached) = 1
  let vcm_lo_mv = ends[0] * 1e3
  let vcm_hi_mv = ends[1] * 1e3
  let vicm_lo_mv = ends[2] * 1e3
  let vicm_hi_mv = ends[3] * 1e3
  let high = ends[1]
  if ends[3] < high
    let high = ends[3]
  end
  let low = ends[0]
  if ends[2] > low
    let low = ends[2]
  end
  let cascade_mv = (high - low) * 1e3
  print cascade_mv vcm_lo_mv vcm_hi_mv vicm_lo_mv vicm_hi_mv
else
  echo cm: a ramp came back short or a nominal point is out of range, so no figure is printed
end
.endc
.end

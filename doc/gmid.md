# gm/ID tables

The sizer sizes every transistor from gm/ID tables of the kit's own models. `gortunesizer/gmid.py` writes one ngspice deck per kit and corner, loads the corner's model section once, and sweeps every device type of the cell in it. A second, small deck of the same corner sweeps the drain and source junctions (see Junctions). The tables go to `build/gmid/KIT/CORNER.npz` and are never committed.

```
python3 -m gortunesizer.gmid sky130 sg13g2            # every corner of both limits files
python3 -m gortunesizer.gmid sky130 --corner ss_hot   # one corner
make tables                                          # the same as the first line, in .venv
```

`make test` runs `make tables` first, so CI builds all ten tables before the tests.

## Grid

| | SKY130 | SG13G2 |
|---|---|---|
| devices | nfet_01v8, pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| models | `libs.tech/combined/sky130.lib.spice`, the corner's process section with its resistor corner | `cornerMOSlv.lib` and `cornerRES.lib` of `libs.tech/ngspice/models`, PSP103 and R3 through their OSDI files |
| width | 5 um, one finger | 5 um, one finger |
| L (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 |
| VGS | 0 to the corner's vdd, 10 mV steps | 0 to the corner's vdd, 10 mV steps |
| VDS (V) | 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, vdd/2, vdd | 0.05, 0.1, 0.2, 0.3, 0.4, 0.6 (vdd/2 at tt), vdd/2, vdd |
| VSB (V) | 0, 0.2, 0.4, 0.6, 0.8 | 0, 0.2, 0.4, 0.6, 0.8 |
| resistors | res_high_po, 0.35, 0.69, 1.41, 2.85 and 5.73 um wide | rppd, 0.5, 1 and 2 um wide |
| junction reverse bias | 0 to the corner's vdd, the steps of VGS | 0 to the corner's vdd, the steps of VGS |

Voltages are magnitudes, so a PMOS entry at VGS 0.8 V has its gate 0.8 V below its source. The corners are those of `signoff/gm_sky130.limits.toml` and `signoff/gm_sg13g2.limits.toml`: tt, ss_cold, ss_hot, ff_cold and ff_hot, each with its own temperature and supply.

Every combination of device, L, VDS and VSB is one instance in the deck (880 on SKY130, 770 on SG13G2 at tt), with a drain source of its own. All gates follow one source, through one unity-gain VCVS for each device and length, and the bulks of each device and VSB share one source, so one DC sweep gives every curve. Each drain current also flows, through a current-controlled source, into one 1 Ohm load. The deck's `.noise` card at 1 MHz is then run once at each gate voltage (`run noise_NNN.raw`), and each run reports every device's drain noise as its own part of the output noise.

## Contents

| quantity | unit | from |
|---|---|---|
| ID/W | A/m (= uA/um) | the drain source's current |
| gm/ID, gds/ID | 1/V | the model's gm and gds |
| Cgg/W, Cgd/W | F/m | the model's intrinsic cgg and cgd plus its overlap capacitances (cgso and cgdo in BSIM4, cgsol and cgdol in PSP103), because neither model counts the overlap in cgg or cgd |
| fT | Hz | gm / (2 pi Cgg) |
| VT, VDSAT | V | the model's vth and vdsat (vdss in PSP103) |
| gamma | | thermal drain noise / (4 k T gm), the thermal part being the device's whole drain noise at 1 MHz less its flicker parts |
| flicker | 1/Hz | flicker drain noise at 1 MHz / ID^2 |
| sheet, head | Ohm | R(L) = sheet L / W + 2 head, fitted over 5, 10 and 20 um at 0.1 V |
| cdg/W, cdd/W, csg/W | F/m | the model's intrinsic cdg, cdd and csg, in the sign convention below |
| cbg/W | F/m | -(cgg + cdg + csg) of the intrinsic parts, from the conservation of the gate charge |
| Cgso/W, Cgdo/W | F/m | the model's overlap capacitances (cgso and cgdo in BSIM4, cgsol and cgdol in PSP103) |
| Cgbo/W | F/m | the gate-bulk overlap (cgbo in BSIM4, lp_cgbov in PSP103), saved once for each length because it is the same at every bias |
| junction coefficients | F/m2, F/m, F/m, F | area, perimeter, gate edge and finger terms of each device's drain and source junction against the reverse bias (see Junctions) |

The couplings are the derivatives dQi/dVj of the intrinsic terminal charges, as ngspice's BSIM4 reports them. The self term cdd is therefore positive and the couplings cdg, csg and cbg are negative in normal operation, on NMOS and PMOS alike. PSP103 reports the off-diagonal terms as -dQi/dVj, so the table turns its cdg and csg over. Neither model counts overlaps or junctions in these terms, and the overlaps are kept as positive capacitances. The AC current into a terminal when the gate alone moves is then

| terminal | current per volt of gate |
|---|---|
| drain | j 2 pi f W (cdg/W - Cgdo/W) |
| source | j 2 pi f W (csg/W - Cgso/W) |
| bulk | j 2 pi f W (cbg/W - Cgbo/W) |

and the drain's own current when the drain alone moves is j 2 pi f (W (cdd/W + Cgdo/W) + Cjd), with Cjd its junction. Cgg/W is the intrinsic cgg plus Cgso/W and Cgdo/W, so the intrinsic part alone is Cgg/W - Cgso/W - Cgdo/W. The sum of the four intrinsic gate terms is zero, and taking cbg from it saves one vector an instance. In the SG13G2 tables the gate-bulk overlap of a 5 um device is 4e-28 F on the nmos and 2.2e-17 F on the pmos, and in the SKY130 ones about 1e-19 F on the nfet at L 1 um and zero on the pfet.

Both noise figures come from the noise analysis, not from operating-point outputs, because BSIM4 in ngspice has none. PSP103 splits its channel noise between two generators (idid and igig), and both of its flicker generators carry the name flicker, so the thermal part is taken as the whole less the flicker parts on both kits.

A table is rebuilt only when its key changes. The key hashes the sweep definition, the deck, and the text of the model section the deck loads, with every file that section includes and the OSDI files. The key is stored in the table and in `CORNER.key` beside it. A table that is missing, cut short, garbled, or built from other models is refused by the lookup with an error that names the file.

## Junctions

The table deck's instances carry no diffusion areas or perimeters, and every drain and source of the table deck sits on its own bias, so the junction capacitance is not taken from it. A second deck of the same corner holds five gate-off instances of each device, with drain, gate and source at ground and the bulk on one source that is swept from 0 to vdd in the reverse direction:

| W (um) | fingers | AD = AS (um2) | PD = PS (um) |
|---|---|---|---|
| 5 | 1 | 1.45 | 10.58 |
| 5 | 1 | 5.8 | 10.58 |
| 5 | 1 | 1.45 | 30 |
| 2 | 1 | 1.45 | 10.58 |
| 6 | 3 | 1.2 | 9.2 |

At each reverse bias the first four fix the coefficients of

C = c_area AD + c_perimeter PD + c_edge W + c_finger nf

for the drain (BSIM4's capbd, PSP103's cjd) and the source (capbs, cjs) apart, and the fifth must then agree with the fit within 0.2 %, or the build fails. Both models subtract the gate width from the perimeter before they apply the sidewall term and add a gate-edge term of their own, so c_edge is the gate-edge term less the sidewall one. The finger term carries the per-finger width offsets (zero on SKY130, about 1e-19 F on SG13G2). The form holds only while the perimeter is at least the gate width, which every unit of the kits' own formulas satisfies. The junction parameters are the same in every bin of both SKY130 devices, and PSP103's junction has no length dependence, so the coefficients do not depend on L.

The lookup works out the diffusion of a unit from the kit's own formulas (`gmid.diffusion`):

| kit | drain | source |
|---|---|---|
| SKY130 | AD = int((nf+1)/2) w/nf 0.29, PD = 2 int((nf+1)/2) (w/nf + 0.29) | AS = int((nf+2)/2) w/nf 0.29, PS = 2 int((nf+2)/2) (w/nf + 0.29) |
| SG13G2, ng odd | AD = wf (z1 + (ng-1)/2 z2), PD = 2 (wf ((ng-1)/2 + 1) + z1 + (ng-1)/2 z2) | as the drain |
| SG13G2, ng even | AD = wf z2 ng/2, PD = (wf + z2) ng | AS = wf (2 z1 + (ng-2)/2 z2), PS = 2 (wf (2 + (ng-2)/2) + 2 z1 + (ng-2)/2 z2) |

Here w is the total width in um, wf = max(w/ng, 0.15), z1 = 0.34 and z2 = 0.38, the defaults of the `as=0` branch of sg13_lv_nmos and sg13_lv_pmos in `sg13g2_moslv_mod.lib`. SKY130's formulas are those of the schematic netlist (`doc/netlist.md`).

On SG13G2 the subcircuit gives the table deck's own instances their junctions (AD = AS = 1.7 um2 and PD = PS = 10.68 um at 5 um). PSP103 reports them apart, as cjd and cjs, and counts them in none of cgg, cgd, cdd or the couplings. The table's quantities therefore hold no junction on either kit, and the junction of a unit always comes from the junction lookup.

The junction deck is the one exception to the single model load of a corner. It loads the models again, in 0.3 s on SKY130 and 0.2 s on SG13G2, because any instance added to the table deck changes its matrix. With the ten instances in the table deck, the SKY130 drain currents moved by up to 8.3e-17 A, one rounding step of the solver, and `gortunesizer predict sky130` then gave lin_err_pct 0.8830 % in place of 0.8837 % at ff_cold. Saved vectors do not change the solution, so the table deck itself changed only in its save lines.

## Lookup

`gmid.lookup(kit, corner, device, l_um, vds, vsb, gm_id=..., id_w=... or vgs=...)` returns every quantity at one bias from exactly one of gm/ID, ID/W and VGS. Its answer holds the couplings and overlaps under the names of Contents (`cdg_w`, `cdd_w`, `csg_w`, `cbg_w`, `cgso_w`, `cgdo_w` and `cgbo_w`, in F/m). Between grid points it interpolates linearly in log L, VDS and VSB (ID/W in its logarithm), and along VGS with a monotone cubic. A request outside the swept grid raises `GridError`, which names the quantity and the grid edge, and nothing is extrapolated.

`gmid.junction(kit, corner, device, w_um, nf, reverse_v, side="drain")` returns the drain or source junction of one unit, in farads, with w_um the total width, nf its fingers (ng on SG13G2) and reverse_v the magnitude of the junction's reverse bias in volts. The coefficients are interpolated linearly along the reverse bias, whose grid steps are those of VGS. `Table.junction_of(device, side, area_um2, perimeter_um, w_um, nf, reverse_v)` takes the area and perimeter from the caller instead, for example from an extracted netlist. A reverse bias outside 0 to vdd (a forward bias is one) raises `GridError` with the grid edge, and so do a fraction of a finger, a perimeter below the gate width and an unknown side.

gm/ID is inverted on the last falling branch of each curve only. On sky130 pfet_01v8 gm/ID peaks in deep weak inversion, falls and rises again before it falls for good (the plot below, L 0.15 um), by up to 11.2 % at ff_cold, L 0.15 um, VDS 0.945 V. The kit's model does this and the table copies it. A gm/ID above the top of the last branch is off the grid for that curve. It is listed as the miss `gmid_pfet_second_peak`, because the test that gm/ID falls with ID/W everywhere above the first peak fails on that device (`test_table_falls_at_every_length_and_vds`). The other three devices pass it at every corner, with rises of 0.22 % at most on sg13_lv_pmos at ss_cold, which the check's 0.5 % tolerance takes as flat.

## Checks

| check | figure | test |
|---|---|---|
| second simulation | one device of the same W, L and bias in a deck of its own, at L 1 um, VDS vdd/2, VSB 0, at gm/ID of 0.9 and 0.5 times the weak-inversion peak and at VGS = VT + 0.3 V: ID, gm and gds agree within 0.02 %, Cgg (AC gate current at 1 MHz) within 0.5 % and Cgd within 0.2 %, the drain noise at 1 MHz within 0.01 %, for all four devices at tt and ss_hot | `test_lookup_against_one_device`, `test_capacitance_and_noise_against_one_device` |
| hand values | gm/ID at the weak-inversion peak between 1/(1.8 UT) and 1/UT, and at VT + 0.3 V within 25 % of 2/(VGS - VT) (0.88 to 0.96 of it), L 1 um, all four devices at tt and ss_hot | `test_hand_values` |
| resistors | res_high_po 1.41 x 5.9 um within 0.1 % of the hand model of `gortunesizer/netlist.py` at tt; each rppd head within 1 % of the card's 35 Ohm um / W | `test_res_high_po_against_the_hand_model`, `test_rppd_head_against_its_model_card` |
| one load | the deck that ran holds one block of model lines, each file named once, and its log one circuit, with one analysis for the DC sweep and one for each gate voltage. The junction deck holds one block and one DC sweep, and the table deck no junction instance | `test_deck_that_ran_loads_its_models_once`, `test_junction_deck_that_ran_loads_its_models_once` |
| charges, model outputs | one device of the same W, L and bias, at the three points of the second simulation and in triode (VGS 0.1 V above the strong point, VDS 0.1 V, VSB 0.4 V), L 1 um: the model's own cdg, cdd, csg, cbg, overlaps within 0.1 %, for all four devices at tt and ss_hot. SKY130 agreed within 3.0e-6, SG13G2 within 1.7e-4 (cdd of sg13_lv_pmos at the weak point, tt, 1.1e-18 F) | `test_charges_against_one_device` |
| charges, AC | the same runs, AC currents at 1 MHz of drain, source and bulk with the gate driven and of the drain with the drain driven, against the combinations of Contents, within 3 %. On SG13G2 every term agreed within 0.34 %. On SKY130 the drain terms agreed within 0.33 %, the source terms within 1.2 % (pfet_01v8 at the strong point, tt) and the bulk terms within 2.0 % (nfet_01v8 in triode, tt, where cbg is 0.58 fF), because BSIM4's AC currents there differ from its own outputs by that much | `test_terminal_charges_against_ac_currents` |
| junction, one unit | a gate-off unit with the schematic netlist's own instance parameters (pfet_01v8 25.25/0.5 um nf 5, nfet_01v8 8/1.5 um nf 4, sg13_lv_nmos 6/0.5 um ng 4, sg13_lv_pmos 25.25/0.5 um ng 5), drain at 0.733 V and source at 0.251 V reverse bias: the lookup within 0.1 % of the model's capbd, capbs, cjd and cjs (it agreed within 4e-6), and within 2 % of the AC bulk current at 1 MHz with that terminal alone driven (within 0.8 %, the rest being the off device's intrinsic bulk coupling), tt and ss_hot | `test_junction_against_one_unit` |
| junction fit | the fifth instance against the fit of the first four, within 0.2 % in the build, 6.4e-11 at most over the ten tables | `test_junction_fit_of_every_table`, `test_junction_fit_just_past_its_limit` |
| old tables | a table without any of the new arrays is refused with an error that names the missing array | `test_table_with_an_array_left_out`, `test_table_of_the_deck_before_the_charges` |

Each figure of the rows on charges and junctions comes from `python3 -m pytest tests/test_gmid.py -s -k "charges or junction"` at the corners named there. The tables of the deck at 06dad3e and of the present ones (`python3 -m gortunesizer.gmid sky130 sg13g2 --force` with each) are equal bit for bit in every array that both hold, on all ten tables, so no answer of the lookup for the earlier quantities moved.

The drain currents are exact only to the solver's rounding and to Newton's tolerance. The tables of the deck at 83fdbf5 and of the present one (`python3 -m gortunesizer.gmid sky130 sg13g2 --force` with each, every array of the ten tables compared) differ by these largest relative amounts:

| quantity | SKY130 | SG13G2 |
|---|---|---|
| ID/W, gm/ID, gds/ID | 2.3e-5 | 9.5e-5 |
| flicker | 4.7e-5 | 1.9e-4 |
| gamma | 9.2e-12 | 4.7e-11 |
| Cgg/W, Cgd/W | 7.1e-15, 1.1e-11 | 6.4e-12, 3.3e-11 |
| fT | 5.8e-13 | 4.9e-11 |
| VT, VDSAT | 3.3e-15, 1.3e-13 | 3.2e-15, 3.6e-11 |
| grids, resistors | equal | equal |

- On SKY130 the drain currents differ by 8.3e-17 A at most, one rounding step of the solver. It exceeds 1e-6 of the current only below 43 pA (ID/W 8.6e-6 A/m, low VGS), and above 1e-4 A/m the two agree within 2.1e-7. At the six worst points at tt, `gmid.one_device` agreed with the present deck within 1e-11 at four, where the earlier deck was 2.1e-5 off, and at the other two the decks lay about 1e-5 either side of it. gm/ID, gds/ID and flicker divide by ID and carry its error.
- On SG13G2 the tables differ only at ff_cold and ff_hot, at the top two or three gate voltages (1.24 to 1.26 V). There the earlier deck's currents were up to 8.3e-5 off a one-device run, where Newton had stopped within its tolerance, and the present deck agrees with it within 1.1e-11 (sg13_lv_pmos, L 0.25 um, VDS 1.26 V, VSB 0.8 V, ff_hot).

The second simulation sits on grid points of L, VDS and VSB and between grid points of VGS. Off the grid the error is larger. At L 1.2 um, VSB 0.1 V and VDS 0.7 V (SKY130) or 0.5 V (SG13G2) at tt, the lookup agreed with one device within 2.3 % on ID, 3 % on gm and 21 % on gds (sg13_lv_pmos at gm/ID 6), in a run of `gmid.one_device` outside the tests. The gds between VDS points is the weakest quantity, and the sizer should read it on a grid VDS where it matters.

## Build time and the single load

The couplings and the junction deck added to one corner (`taskset -c 6,7 python3 -m gortunesizer.gmid KIT --corner tt --force` with the decks at 06dad3e and with the present ones, five runs of each on SKY130 and three on SG13G2, on a loaded machine):

| | SKY130 tt (s) | SG13G2 tt (s) |
|---|---|---|
| before | 53.3 to 59.4 | 18.2 to 22.2 |
| after | 54.0 to 65.7 | 19.9 to 20.8 |

The spread of these runs is larger than the change. The DC sweep alone (`ngspice -b` of copies of the two tt decks without their noise runs, three runs each on one core) took 2.1 to 3.3 s longer on SKY130 and 0.8 to 1.2 s longer on SG13G2, about 1 ms for each of the 2662 and 2332 new vectors, and the junction deck takes 0.3 s and 0.2 s. The ten tables took 182 s on two cores with the present decks (`taskset -c 6,7 make tables`, eight corners rebuilt). The figures below are those of the earlier deck.

The ten tables took 220 s on two cores, 418 CPU-seconds in all (`taskset -c 2,3 python3 -m gortunesizer.gmid sky130 sg13g2`, two workers, with the deck before the couplings, every key having changed):

| corner | SKY130 (s) | SG13G2 (s) |
|---|---|---|
| tt | 59.3 | 19.4 |
| ss_cold | 53.5 | 25.2 |
| ss_hot | 55.4 | 23.0 |
| ff_cold | 61.0 | 25.6 |
| ff_hot | 60.2 | 26.5 |

The deck before it, with one bulk source per transistor, every gate on one node and one `noise` command a gate voltage, took 599 s and 1183 CPU-seconds in the same command, at 83fdbf5 on the same cores (SKY130 162 to 203 s a corner, SG13G2 43 to 53 s).

Corners build in parallel, one worker a folder (`build/gmid/KIT/run_CORNER`), one ngspice thread each, with as many workers as the process may use cores. The workers take the corners with the most device points first, so the five SKY130 corners start ahead of the SG13G2 ones. A corner's table deck is never split over two processes, because each process would load the corner's models again (gortunesizer architecture, The sizing tool, step 2).

Most of a noise run is not the noise analysis. ngspice takes the circuit down and sets it up again for every analysis command, and it reorders the matrix at the start of each one. We timed edited copies of the SKY130 tt deck, cut to 20 gate voltages, three times each with `taskset -c 2 ngspice -b` (a second copy ran on core 3), and took the least time less that of the same deck without noise runs:

| deck | time a noise run (s) |
|---|---|
| one bulk source per transistor, every gate on one node, `noise`, `write` and `destroy` | 1.03 |
| the same, `.noise` card and `run` into a file | 0.95 |
| `run`, one bulk source for each device and VSB | 0.40 |
| `run`, one gate node for each device and length | 0.75 |
| `run`, both (the deck of this page) | 0.26 |

- With every gate on one node, Sparse's reordering took 0.10 to 0.17 s of each analysis (`rusage all`, 20 operating points of the tt deck). Gate nodes of 40 devices each bring it to 0.02 s.
- Taking the circuit down deletes every node that the set-up added, and ngspice finds each one by walking its node list from the head. The time therefore grows with the nodes of the deck times the nodes of the set-up, and 870 fewer bulk sources remove 870 of each.
- `noise` builds a plot of about 12,400 vectors in memory, 14 for each BSIM4 device, which `write` and `destroy all` handle again. `run` with a file writes the same numbers into it directly. Saving only the 1760 vectors that the table reads made each run slower, because ngspice holds every saved name against the whole list.
- The smaller matrix also halves the DC sweep, from 20 s to 10 s at tt, and the noise runs then take 45 s of the 60 s (time stamps added to copies of both decks). The parser reads each list of vector names once, so assembling a SKY130 table takes 0.4 s instead of 3.8 s.

The SKY130 tables of the two decks agree only to the last digits of the drain currents, see Checks. The SG13G2 tables at tt, ss_cold and ss_hot are equal bit for bit.

`python3 -m gortunesizer.gmid sky130 --bench` times 61 points of nfet_01v8 (L 1 um, VDS 0.9 V, VGS 0 to 1.8 V, tt) once as one DC sweep after one model load and once as 61 runs of one operating point, each loading the models. It gave 0.17 s against 10.64 s, a ratio of 62.9, with the drain currents of both runs equal. Almost all of the per-point time is the model load.

## gm/ID at tt

`python3 -m gortunesizer.gmid sky130 sg13g2 --plot` draws gm/ID against ID/W of each device at tt into `build/gmid/KIT/gmid_tt.png` (VDS vdd/2, VSB 0, six lengths). `--summary` prints the tables below, which hold the same curves at four densities.

| device | L (um) | 0.01 uA/um | 0.1 uA/um | 1 uA/um | 10 uA/um |
|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 23.9 | 22.9 | 20.2 | 14.3 |
| nfet_01v8 | 0.5 | 25.1 | 22.9 | 19.0 | 9.5 |
| nfet_01v8 | 1 | 25.0 | 22.5 | 16.8 | 6.7 |
| nfet_01v8 | 4 | 23.8 | 20.6 | 10.7 | 3.1 |
| pfet_01v8 | 0.15 | 14.2 | 14.9 | 14.5 | 7.7 |
| pfet_01v8 | 0.5 | 18.4 | 17.2 | 13.1 | 4.9 |
| pfet_01v8 | 1 | 18.0 | 16.8 | 10.6 | 3.4 |
| pfet_01v8 | 4 | 17.3 | 13.8 | 5.6 | off grid |
| sg13_lv_nmos | 0.13 | 27.9 | 27.6 | 23.6 | 12.9 |
| sg13_lv_nmos | 0.5 | 31.0 | 29.7 | 21.4 | 10.0 |
| sg13_lv_nmos | 1 | 31.4 | 28.7 | 18.1 | 7.7 |
| sg13_lv_nmos | 4 | 30.7 | 23.4 | 11.5 | 4.1 |
| sg13_lv_pmos | 0.13 | 26.8 | 26.4 | 21.0 | 10.1 |
| sg13_lv_pmos | 0.5 | 30.6 | 26.5 | 14.6 | 5.4 |
| sg13_lv_pmos | 1 | 30.6 | 23.7 | 11.3 | 3.8 |
| sg13_lv_pmos | 4 | 27.7 | 16.0 | 6.2 | off grid |

At ID/W = 1 uA/um, L 1 um and VDS vdd/2 (`--summary`):

| device | tt (1/V) | ss_hot (1/V) |
|---|---|---|
| nfet_01v8 | 16.81 | 15.44 |
| pfet_01v8 | 10.59 | 9.63 |
| sg13_lv_nmos | 18.10 | 15.73 |
| sg13_lv_pmos | 11.34 | 10.32 |

The sky130 pfet_01v8 has a second plateau near 15 to 17 /V between 0.01 and 1 uA/um at short lengths, and its weak-inversion region lies about 0.45 V below the model's vth, so VT in this table is the model's threshold parameter and not the onset of weak inversion.

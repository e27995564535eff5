# Schematic netlists

The schematic netlist of gm_cell, `design/KIT/gm_cell.spice`, is what LVS, the benches on the schematic, the starting guesses and the prediction check read. It is written by the Hdl21 generator `gortunesizer/generator.py`, which runs in `.venv-hdl21` with hdl21 7.0.0 and the kit packages sky130-hdl21 7.0.0 and ihp-hdl21 7.0.0. The generator builds a module with the README's pin order from the sizes file, places each unit of a transistor and each segment of a resistor as an instance of its own, compiles it with the kit package and netlists it with vlsirtools.

| device type | SKY130 primitive | netlisted as | SG13G2 primitive | netlisted as |
|---|---|---|---|---|
| nfet | `NMOS_1p8V_STD` | `sky130_fd_pr__nfet_01v8` | `LV_NMOS` | `sg13_lv_nmos` |
| pfet | `PMOS_1p8V_STD` | `sky130_fd_pr__pfet_01v8` | `LV_PMOS` | `sg13_lv_pmos` |
| resistor | `PP_PREC_1p41` (by width) | `sky130_fd_pr__res_high_po_1p41` | `RPPD` | `rppd` |

The wiring (which device joins which nets) is one table, `gortunesizer/topology.py`, with the unit and segment naming in its `instances()`. The template writer in `gortunesizer/netlist.py` reads the same table and writes the same parameters as the kit packages. `tests/test_netlist.py` holds the two netlists of the SKY130 cell equal instance by instance (terminals, model and every parameter), and the tune bench at tt gives the same gm at codes 0, 8 and 15 on both within 0.1 %. The same holds for the SG13G2 test sizes in `tests/cases/sg13g2_sizes.json`, whose Hdl21 netlist ngspice loads with the kit's PSP and R3 models for one operating point at tt (`tests/cases/sg13g2_op.sp`).

## The two forms

`gortunesizer/topology.py` holds one wiring table per form, each with its resistor ends and netlist sections, and `instances()` picks the table by the `form` key of the sizes file. Both writers place only what `instances()` returns. The folded form is the SKY130 cell. The series form is the one `specs/sg13g2.toml` names, and its table is the folded one from M3 on, with these changes:

| device | folded | series |
|---|---|---|
| MB1, M11 (tail 1) | PMOS from vdd, M11 drain on c1 | NMOS to vss, M11 drain on t1 |
| M1, M2 | PMOS, drains on n3 and n4, bulk on their own source | NMOS followers, drains on vdd, bulk on vss |
| R1a, R1b | c1 to s1, c1 to s2 | s1 to n3, s2 to n4 |
| R2 | t1 to vss | none, M3 and M4 sit on t1 |
| M7, M8 | drains on outp, outn | drains on outn, outp |

M7 and M8 swap outputs because a positive input raises the currents of M3 and M5 in the series form, where it lowers them in the folded form. The sizes check asks for R2 in a folded file and refuses it in a series file. A form without a table, a missing device or a device that the form does not place stops both writers with an error that names it.

`tests/test_netlist.py` holds the two writers equal instance by instance on the series form for both kits. The SKY130 series sizes are those of `gortunesizer.forms.sizes_of` on the folded cell's output stage, and the SG13G2 ones are `tests/cases/sg13g2_series_sizes.json`. That file takes MC1, MC2 and M13 to M26 from the first cut, which `sizes_of` leaves out, so it serves the writers and is not a sized cell. With it, `pytest tests/test_netlist.py -k sg13g2_series_operating_point -s` (SG13G2 tt, code 8, inputs at 0.99 V) gives a supply current of 189.7 uA against 199.2 uA from the mirror ratios, and outputs at 0.5954 V against vcm 0.6 V. M5 keeps only 32 mV of VDS there (t2 0.231 V, d5 0.263 V), because the first cut's MC1 and MC2 place the cascode gate low.

## The template as fallback

`make netlist` runs `python3 -m gortunesizer.netlist KIT --hdl21-python .venv-hdl21/bin/python`. The driver checks the sizes first, so a missing device, an unknown device type or an unknown kit stops it with an error that names it, and nothing is written. It then runs the generator. Where the interpreter is missing, or hdl21 or the kit package does not import, or netlisting fails, it writes the template's netlist instead and prints one line:

```
netlist: Hdl21 failed (import failed: No module named 'hdl21'), so the template wrote design/sky130/gm_cell.spice
```

The first line of the netlist then says that the template wrote it. Both files (`gm_cell.spice`, `operating.spice`) are written through side files and moved in at the end, so a failure leaves the old ones as they were. CI compares the netlist that `make test` writes with the committed one, and a fallback there differs in its first line.

## Diffusion areas and perimeters

The template netlist before this step carried W, L and nf only. SKY130's model then takes ad, as, pd and ps as zero, so the schematic had no drain or source junction capacitance, while the extracted cell had it.

On SKY130 the netlist carries the areas and perimeters that sky130-hdl21 writes, as expressions of w and nf that ngspice evaluates per instance:

| parameter | value |
|---|---|
| ad | `int((nf+1)/2) * w/nf * 0.29` |
| as | `int((nf+2)/2) * w/nf * 0.29` |
| pd | `2*int((nf+1)/2) * (w/nf + 0.29)` |
| ps | `2*int((nf+2)/2) * (w/nf + 0.29)` |
| nrd, nrs | `0.29 / w` |

We kept the package's values because they are the layout's own. Magic's device generators draw 0.29 um of contacted diffusion in every strip, the outer strips of a multi-finger unit are sources, and `studies/sky130/diffusion_study/layout_diffusion.py` finds the schematic's sums equal to those of the extracted netlist on every terminal net of every transistor group, to 0.1 % (run after `signoff extract signoff/gm_sky130.toml gm_cell` at 5cfde9a, same layout). The only nets that differ are those of the Miller capacitors M21 to M24, whose drain, source and well are one net. Magic gives them half the package's area, but there the junction is shorted and has no effect. The dummies, which LVS drops, have no schematic counterpart. LVS stays clean (`signoff run signoff/gm_sky130.toml --only lvs`).

On SG13G2, ihp-hdl21 writes w, l, ng and m only. The kit's `sg13_lv_nmos` and `sg13_lv_pmos` work out the areas and perimeters from w and ng when as is zero. ihp-hdl21 writes a size given as a bare number unscaled, and SG13G2's models read it in metres, so the generator gives every SG13G2 size with the micro prefix (`w='4u'`).

## What the junction capacitance changes

`python3 studies/sky130/diffusion_study/run_study.py --corner ss_hot --corner ss_cold --corner ff_cold --jobs 8` at 59c595e runs the tune, ac, cmfb and noise benches on the Hdl21 schematic and on the same netlist with the six diffusion parameters taken out, which is what the template wrote before.

| figure at ss_hot | before | after | change |
|---|---|---|---|
| gm at code 0 | 74.00 uS | 74.01 uS | +0.0 % |
| gm at code 15 | 107.0 uS | 107.0 uS | -0.0 % |
| supply current at code 15 | 218.3 uA | 218.3 uA | +0.0 % |
| -3 dB bandwidth | 126.4 MHz | past 10 GHz | no figure |
| -1 dB bandwidth | 50.68 MHz | 68.37 MHz | +34.9 % |
| shelf past the zero | 62.46 % | 76.37 % | +22.3 % |
| excess phase at 10 MHz | 16.46 deg | 17.27 deg | +4.9 % |
| CMFB phase margin | 67.77 deg | 67.06 deg | -1.0 % |
| CMFB unity-gain frequency | 22.64 MHz | 22.49 MHz | -0.7 % |
| input noise at 1 MHz | 88.27 nV/rtHz | 88.19 nV/rtHz | -0.1 % |

The other corners move the same way. The CMFB phase margin at ss_cold went from 67.65 to 66.97 deg, and the -1 dB bandwidth at ss_cold from 62.36 to 94.13 MHz.

DC figures do not move. The junctions at n3, n4 and d5 add to the capacitance that the pair's right-half-plane zero works against, and the shelf of |Gm| past the zero rises from 62 to 76 % of the plateau at ss_hot. That is above the -3 dB line, so the bench finds no -3 dB point up to the end of its sweep at 10 GHz and prints `bw_beyond_mhz = 10000` in its place. The extracted cell has its shelf at 73 % and crosses the line only at 1.8 GHz (`doc/sizer.md`). The schematic's shelf, -1 dB point and excess phase now lie close to the extracted cell's: at tt within 0.7 points, 0.4 % and 0.6 deg.

The prediction check still passes with five of six rows (`gortunesizer check sky130`). Its bandwidth row was a miss before (62.6 MHz predicted against 126.4 MHz) and is now further off, because the schematic gives no -3 dB point below 10 GHz. The check counts a figure that the bench gives only as a bound past its sweep as a miss, and not as a bench that printed nothing. The CMFB phase margin lands closer, 67.13 deg predicted against 66.97 deg at ss_cold, where it was 67.65 deg before.

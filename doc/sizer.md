# The sizer and the SKY130 cell it sized

`gortunesizer size sky130` reads `specs/sky130.toml` and the gm/ID tables of the five corners (`doc/gmid.md`), and nothing else. It writes `design/sky130/sizes.json` and `design/sky130/budgets.md`, whose first section lists every choice with the figure that decided it. `make` runs it before the netlist, the layout and `signoff run`, and CI fails where the files it writes differ from the committed ones. Until this change `sizes.json` held the hand-carried cell of the noise study. That file is kept as `studies/sky130/noise_study/carried_sizes.json`, and the study still reads it.

## How it sizes

Every figure below comes from `gortunesizer/budgets.py`: the cell's operating point solved with the tables' I-V laws, the noise of each device with the kit model's own gamma and flicker, the branch currents, and equation (10) from the large-signal transfer of the input pair, the diodes and the outer pair. No step runs a simulation.

The sizer tries 12 inversion levels and lengths of M3 to M6: L of 1, 1.5 and 2 um, each at gm/ID 18, 16, 14 and 12 at tt and code 8. This is the main design variable of the architecture. For each of them it searches the degeneration voltage D = I5 / gm at code 15. D sets linearity, since both pairs are driven by the same D, and D rises in steps of 50 mV from 0.5 V to the first value that meets every held row. It is then bisected down to a 12.5 mV step. For one pair of knob and D the steps run in the issue's order, twice over, and then Ib1 and R1 once more:

1. **Form and vicm.** The form is the spec's where its stacks fit their windows (The choice of form), and the sizer draws the folded form only, so it stops on any other. M1 and M2 sit in wells tied to their sources, so their body factor is 1. vicm is the top of the input window, on a 10 mV step, because the target is vicm = vcm. The window is where tail 1 keeps 60 mV above VDSAT at ss_cold, and M1 keeps 60 mV at ss_hot and ff_hot after half the 150 mV input range is taken off its VSD.
2. **Ib1 and r.** Ib1 is as large as the supply row allows, at ff_cold and code 15, with the spec's 5 uA allowance for the bias block's amplifier and 1 % below the row. The budget is linear in Ib1, so two points give it. Tail 2 at code 15 is D times the gm target, so r = Ib2 / Ib1 follows.
3. **R1.** R1 is the length of four segments of 1.41 um that gives gm at code 15 of the target plus 9 % at the slowest corner. M1 is resized at each step of that search to keep the R1 share at 0.76 or more at every corner. M1 takes the shortest length whose gm/gds is 40 or more at tt, 5 fingers to a unit and at most 16 units.
4. **DAC.** The base B is the largest that gives a span at tt 3 % over the row and gm at code 0 at the fastest corner 5 % under the target. The current at code 15 is held while B moves.
5. **M3 to M6.** These take the knob's length and gm/ID at one density at mid-tune. The unit counts are the even pair whose ratio lies nearest Ib2 / Ib1 at code 8, with units 4.35 to 7.5 um wide.
6. **R2.** R2 takes the fewest R1 segments that keep tail 2 30 mV above VDSAT at code 15 at the slow corners.
7. **The other groups**, by rules whose reasons `gortunesizer/sizer.py` gives:
   - the tails are 1:16 at L 1 um, at gm/ID 10.5 (PMOS) and 14.5 (NMOS);
   - the cascodes run at gm/ID 15.5 at L 0.5 um, with an even finger count;
   - the loads run at gm/ID 8.7 at L 1 um, 8 units to M20;
   - the CMFB pairs run at gm/ID 20 at L 0.5 um;
   - MC1 and MC2 sit on the cascode row's finger;
   - every unit is at least 4.35 um wide, which the layout's seven source and drain tracks need.
8. **CMFB compensation.** The Miller plates M21 to M24 take the narrowest width that gives the hand two-pole formulas of `doc/cmfb_sky130.md` 65 deg at tt and code 15. That is the row plus 15 deg, and extraction took 5 to 6 deg from the carried cell. Every gm and capacitance of those formulas is read from the tables. The plate capacitance per area is the tables' Cgg of a 4 um pfet in strong inversion at the least VDS.

Each knob then keeps the least D that meets every held row:

| row | what the sizer holds |
|---|---|
| supply current | 247.5 uA at most |
| gm at code 15 | 109 uS at least at every corner |
| gm at code 0 | 95 uS at most at every corner |
| span at tt | 1.442 at least |
| linearity | 0.9 % at most at every corner |
| bandwidth | the bandwidth model's shelf at least 1 dB from the -3 dB line at every corner, all on one side, and -3 dB at 57.5 MHz or more wherever it falls below 10 GHz (Bandwidth model, below) |
| stack | M5 and M7 keep 50 mV at every corner and code |
| R1 share | 0.755 at least |

The sizer then takes the knob with the least input noise at ss_hot. Row noise (45 nV/rtHz) is out of reach in this topology (`doc/noise_study_sky130.md`), so the sizer prints it as unmet with its best figure and the budgets that bind: the supply current, which holds Ib1, and the linearity error, which holds D. A spec that no knob meets stops the sizer with an error naming the row at which the furthest attempt failed. Every row before that one was met in that attempt. A spec, table, kit or corner that is missing, garbled or stale also stops it. Each of these errors has a test in `tests/test_sizer.py`, and the tests check that `sizes.json` and `budgets.md` stay as they were.

### Where the margins come from

Each margin is a gap that the carried cell showed between the budgets and the RC-extracted cell (`tests/test_budgets.py`, and the CI run at 59593d9):

- **gm.** The budgets put gm 4 to 5 % above the schematic's. The carried cell's 107.6 uS at ss_hot and code 15 read 101.65 uS after extraction. The tool's first sized cell, at 7.5 % margin, read 102.2 uS on the schematic at ss_hot (the tune bench at ss_hot on that cell's netlist, in a copy of the tree outside the repository), so the margin was raised to 9 %.
- **Linearity.** The budgets read 0.85 % at ff_cold where the extracted carried cell read 0.76 % at its worst.
- **Supply current.** The budgets read about 1 % high.
- **Bandwidth.** The extracted cell's -1 dB point lay down to 0.874 of the schematic's (ff_hot, the cell sized before the bandwidth model), and 1 / 0.874 is 1.144, so the sizer holds the model's -3 dB point to 1.15 times the row. Before the model, the sizer held the hand pole of n3 to the row itself, because that pole lay under the ac bench on both earlier cells: 87 against 118 MHz at tt on the carried schematic and 73 against 159 MHz on the tool's first (`misses:bandwidth_diode_pole`).

## What the tool chose

From `design/sky130/budgets.md` (`gortunesizer size sky130`):

- vicm 0.33 V, the top of the window 0.267 to 0.337 V.
- Ib1 3.86 uA, with 247.4 uA predicted at ff_cold and code 15.
- D 0.637 V, with a predicted worst linearity of 0.82 % at ff_cold. r is 1.849 at code 8.
- R1 is four segments of 6.31 um, 6.92 kOhm at tt, for 109.0 uS at code 15 at ss_hot. The least share is 0.760, at ss_hot.
- The DAC base is 24 units of 0.223 uA. The span at tt is 1.449, and gm at code 0 is 84.2 uS at ff_cold.
- M3 to M6 run at L 1.5 um and gm/ID 18: 10 and 18 units of 5.20 um, with a predicted noise of 93.0 nV/rtHz at ss_hot. Three of the 12 knobs met every held row: L 1 um at gm/ID 18 (101.2 nV/rtHz, shelf above the line), and L 1.5 um at 18 (93.0) and 14 (103.6), shelf under it.
- M1 and M2 take L 0.35 um and 8 units of 5 x 5.1 um, at gm/ID 16.8.
- The bandwidth model puts the shelf at 47.6 to 49.6 % of the plateau, under the -3 dB line at every corner, and the -3 dB point at 81.6 MHz at ss_hot, the lowest.
- The Miller plates are 5 x 4.5 / 2 um, for a C_c of 155 fF and 66.9 deg in the two-pole formulas, with their figures from the tables (tt, code 15).

Before the bandwidth model, the sizer chose the same knob with 12 and 20 units of 4.70 um, M1 and M2 at L 0.5 um in 16 units, R1 of 4 x 5.48 um and Ib1 4.19 uA, for a predicted 86.8 nV/rtHz. By the model that cell's shelf lay 0.86 dB above the -3 dB line at ss_hot and 0.56 dB at ff_hot, inside the 1 dB of the rule. Under the rule the same knob meets every held row from D 0.637 V in place of 0.613 V, with the sizes above, and its predicted noise rises by 7 %, to 93.0 nV/rtHz (the list of knobs in `design/sky130/budgets.md` gives the row that each D missed).

### Sizes beside the hand-carried cell

| group | hand-carried (noise study) | tool | why the tool differs |
|---|---|---|---|
| vicm | 0.30 V | 0.33 V | top of its window; the carried cell kept 88 mV on tail 1 at ss_cold |
| Ib1, DAC | 4.0 uA; 20 + code units of 0.25 uA | 3.86 uA; 24 + code units of 0.223 uA | Ib1 takes what the supply row leaves; B is the largest that keeps the span and gm at code 0 in their margins |
| M1, M2 | 8 units of 5 x 5 / 0.35 um | 8 units of 5 x 5.1 / 0.35 um | a share of 0.76 at every corner, where the carried cell had 0.756 at ss_hot; L 0.35 um is the shortest length that gives gm/gds of 40 at tt |
| M3 to M6 | 6 and 10 units of 7.5 / 1.5 um | 10 and 18 units of 5.2 / 1.5 um | the same length, at gm/ID 18 at mid-tune, with the ratio of counts 2.6 % from Ib2 / Ib1 (carried: 5 %) |
| R1a, R1b | 4 x 5.9 um | 4 x 6.31 um | gm at code 15 of 109 uS at ss_hot by the budgets |
| R2 | 2 segments | 2 segments | tail 2 keeps 30 mV at code 15 |
| M7, M8 | 4 x 5 / 0.5 um | 4 x 5.4 / 0.5 um | gm/ID 15.5 |
| M9, M10; M19, M20 | 8 units of 4 / 1 um; one each | 8 units of 4.35 / 1 um; one each | gm/ID 8.7, and the 4.35 um least unit |
| tails | 4 / 1 um units | 4.35 / 1 um (tail 1) and 4.5 / 1 um (tail 2) units | the least unit width, and gm/ID 14.5 in tail 2 |
| M13 to M16 | 4 / 0.5 um | 4.75 / 0.5 um | gm/ID 20 |
| MC1, MC2 | 5 / 0.5 um | 5.4 / 0.5 um | the cascode row's finger |
| M21 to M24 | 5 x 4 / 2 um | 5 x 4.5 / 2 um | 65 deg in the two-pole formulas, figures from the tables |

## Rows after RC extraction

Both columns come from `signoff run signoff/gm_sky130.toml` on the RC-extracted cell. The carried column is the CI run at 59593d9, the last commit before the sizer, with the hand-carried sizes. The tool column is the CI run at 3994d78, with the sizes that `gortunesizer size sky130` wrote; the CI run at 2bf5788 gave the same figures. Each figure is the worst over the five corners, at the corner named (the span at tt only). The margin is to the limit, as a share of it.

| row | limit | hand-carried | margin | tool | margin |
|---|---|---|---|---|---|
| tune_low_end, gm at code 0 | at most 100 uS | 76.36 uS, ff_cold | 23.6 % | 79.71 uS, ff_cold | 20.3 % |
| tune_high_end, gm at code 15 | at least 100 uS | 101.65 uS, ss_hot | 1.7 % | 103.82 uS, ss_hot | 3.8 % |
| tune_span | at least 1.4 | 1.496 | 6.9 % | 1.443 | 3.1 % |
| tune_monotonic | 1 | 1 | | 1 | |
| linearity, equation (10) | at most 1 % | 0.763 %, ff_hot | 23.7 % | 0.793 %, ff_cold | 20.7 % |
| noise at 1 MHz | at most 45 nV/rtHz | 95.65, ss_hot | unmet | 90.67, ss_hot | unmet |
| bandwidth | at least 50 MHz | 94.5 MHz, ss_hot | 89 % | 2034 MHz, ss_hot (see below) | |
| supply current | at most 250 uA | 244.85 uA, ff_cold | 2.1 % | 241.95 uA, ff_cold | 3.2 % |
| CMFB phase margin | at least 50 deg | 60.54 deg, ss_hot | 10.5 deg | 60.27 deg, ss_hot | 10.3 deg |
| cmfb_step_agreement | at most 2 | 1.155, ss_cold | | 1.078, tt | |
| stretch: CM error | at most 25 mV | 3.26 mV, ss_cold | met | 2.46 mV, ss_cold | met |
| stretch: PSRR at 1 MHz | at least 40 dB | 49.09 dB, ss_hot | met | 46.99 dB, ss_hot | met |
| stretch: offset sigma | at most 2 mV | 4.99 mV, tt | missed | 4.32 mV, tt | missed |
| stretch: dynamic range | at least 60 dB | 54.88 dB, ff_hot | missed | 56.18 dB, ff_hot | missed |
| stretch: cascade margin | at least 0 mV | -403 mV, ss_cold | missed | -391 mV, ss_cold | missed |
| cell area | | 12986 um^2 | | 22766 um^2 | |

DRC, LVS, extraction, the layout check and the four planted faults pass on both cells. The tool's cell meets every row that the carried cell meets. It lowers the noise by 5 %, the offset sigma by 13 % and the cascade shortfall by 12 mV, and it raises the dynamic range by 1.3 dB. Against that, it takes 75 % more area (32 more units in M3 to M6, 16 more in M1 and M2) and gives up half the span margin and 2 dB of PSRR.

### Before and after the bandwidth rule

The bandwidth rule (design review DR-14) sized the cell again. Both columns come from `signoff run signoff/gm_sky130.toml` on the RC-extracted cell: before is the clean-clone CI run at 5213ea7, after is the clean-clone CI run at 520750a on two cores, with the layout drawn again from the new sizes (a run on the working tree before that commit gave the same figures). Each figure is the worst over the corners, at the corner named.

| row | limit | before | after |
|---|---|---|---|
| tune_low_end, gm at code 0 | at most 100 uS | 79.73 uS, ff_cold | 78.97 uS, ff_cold |
| tune_high_end, gm at code 15 | at least 100 uS | 103.82 uS, ss_hot | 102.64 uS, ss_hot |
| tune_span | at least 1.4 | 1.442 | 1.440 |
| tune_monotonic | 1 | 1 | 1 |
| linearity, equation (10) | at most 1 % | 0.795 %, ff_cold | 0.670 %, ff_cold |
| noise at 1 MHz | at most 45 nV/rtHz | 90.66, ss_hot, unmet | 96.82, ss_hot, unmet |
| bandwidth | at least 50 MHz | 1817.5 MHz, ss_hot, on the shelf | 72.69 MHz, ss_hot |
| supply current | at most 250 uA | 241.97 uA, ff_cold | 242.21 uA, ff_cold |
| CMFB phase margin | at least 50 deg | 59.58 deg, ss_hot | 59.84 deg, ss_hot |
| cmfb_step_agreement | at most 2 | 1.105, tt | 1.113, tt |
| stretch: CM error | at most 25 mV | 2.53 mV, ss_cold | 2.78 mV, ss_cold |
| stretch: PSRR at 1 MHz | at least 40 dB | 47.50 dB, ss_hot | 48.10 dB, ss_hot |
| stretch: offset sigma, 30 samples | at most 2 mV | 6.60 mV, tt, missed | 5.86 mV, tt, missed |
| stretch: dynamic range | at least 60 dB | 56.22 dB, ff_hot, missed | 55.67 dB, ff_hot, missed |
| stretch: cascade margin | at least 0 mV | -392.8 mV, ss_cold, missed | -388.0 mV, ss_cold, missed |
| cell area | | 22894 um^2 | 20260 um^2 |

Every row met before stays met. DRC, LVS, extraction and the layout check pass, and the four layout faults are caught in that run. The fault `r1_halved` was written again for the new R1 segments, and the CI run at 520750a caught all six faults. Over 300 samples the offset sigma reads 5.77 mV after, against 5.34 mV before (`signoff sim signoff/gm_sky130.toml offset --corner tt --samples 300`). The bandwidth row now reads a real -3 dB point with 45 % margin, where before it read the far end of a shelf 0.33 dB above the line. The noise, already unmet, rises by 6.8 %, and the linearity error falls by 16 %.

**Bandwidth on the extracted cell.** |Gm| of the tool's extracted cell at ss_hot falls from its 47.9 uS plateau to 42.4 uS at 63 MHz (-1.1 dB) and to 36.9 uS at 158 MHz (-2.3 dB). From 250 MHz to 1 GHz it stays between 35.1 and 35.6 uS, 73 to 74 % of the plateau and just above the -3 dB level, and the -3 dB point comes only at 2.03 GHz. These points are from `ac_curve.txt` of the ac bench in a `signoff run signoff/gm_sky130.toml` of these sizes in a copy of the tree, whose bandwidth figure (2033.9 MHz at ss_hot) equals that of the CI runs at 3994d78 and 2bf5788. On the template's schematic, which carried no diffusion areas or perimeters, the same bench read 126 MHz at ss_hot (`python3 -m gortunesizer.simulate sky130 benches/sky130/ac.sp --corner ss_hot` at 5cfde9a). On the Hdl21 schematic, which carries them, |Gm| stays above the -3 dB line up to the end of the sweep at 10 GHz, and the bench prints `bw_beyond_mhz = 10000` in place of `bw_mhz` (`doc/netlist.md`). In all three, |Gm| is within 3 dB of its plateau at 50 MHz, so the row is met. This change also moved the bench's sweep from 1 GHz to 10 GHz, because the tool's first sized cell at L 1 um stayed above -3 dB up to 1 GHz at three corners and gave no figure.

The shelf comes from the input pair. M1 and M2 sit in wells tied to s1 and s2, which follow the gates, and part of their gate current reaches n3 and n4 through the drain side of the device: the gate-drain overlap, the channel's drain-gate transcapacitance and the junction from the drain to the device's own well. That current leads the gate, while the current through R1 falls as the gate rises. It therefore sets a right-half-plane zero just above the pole of n3, and above the zero |Gm| stops falling and levels off. The wiring of the extracted cell adds 67.8 fF from n3 to the well of M1 and 69.4 fF from n4 to the well of M2 (the capacitors between the pieces of these nets in the RC-extracted netlist that `signoff sim signoff/gm_sky130.toml ac --corner ss_hot` wrote). At ss_hot the shelf lies at 73.4 % of the plateau on the extracted cell, at 62.4 % on the template's schematic without the diffusion parameters and at 76.4 % on the Hdl21 schematic with them, in the runs of the table below. The -3 dB figure on the extracted cell stands for that shelf, not for a pole.

`tests/test_benches.py::test_excess_phase_against_n3_pole_and_pair_zero` holds the zero against the bench at tt on the schematic (`.venv/bin/python -m pytest -q tests/test_benches.py -k excess_phase -s`). The degenerated half of the pair has a Gm1 of 124.9 uS into n3, and the current that leads the gate is, to first order in frequency, that of a capacitance of 203.2 fF on the Hdl21 schematic. Note that 102.2 fF of this is the gate-source charge of M1, which lifts s1 and with it the current through the channel, so the source node takes part as well. Together they act as a zero at 97.8 MHz. With the hand pole of n3 at 68.9 MHz they give an excess phase of 14.09 deg at 10 MHz, where the bench reads 14.42 deg. A zero in the left half-plane would give 2.42 deg. On the template's schematic without the diffusion parameters the same test gave 193.9 fF, a zero at 102.5 MHz, a pole at 72.7 MHz and 13.40 deg against the bench's 13.83.

A gm-C filter at a few MHz sees the excess phase of Gm, which the -3 dB figure hides. The ac bench therefore also prints the -1 dB point, the shelf and the excess phase at 1 and 10 MHz. They are figures, not rows. The extracted rows of the first table come from `signoff sim signoff/gm_sky130.toml ac --corner CORNER` on the layout before every row carried dummies, and the schematic rows from `.venv/bin/python -m gortunesizer.simulate sky130 benches/sky130/ac.sp --corner CORNER`, on the template's netlist without diffusion parameters at 5cfde9a and on the Hdl21 netlist with them at 59c595e.

| netlist | corner | bw_mhz | bw1db_mhz | shelf_pct | exph_1mhz_deg | exph_10mhz_deg |
|---|---|---|---|---|---|---|
| extracted | tt | 3415.9 | 86.45 | 78.45 | 1.392 | 13.89 |
| extracted | ss_cold | 3576.8 | 103.19 | 81.40 | 1.443 | 14.40 |
| extracted | ss_hot | 2033.9 | 60.37 | 73.36 | 1.705 | 16.99 |
| extracted | ff_cold | 4188.3 | 109.99 | 81.04 | 1.160 | 11.59 |
| extracted | ff_hot | 2444.0 | 63.55 | 72.16 | 1.415 | 14.12 |
| schematic, template | tt | 158.8 | 62.43 | 63.79 | 1.386 | 13.83 |
| schematic, template | ss_hot | 126.4 | 50.71 | 62.44 | 1.655 | 16.49 |
| schematic, Hdl21 | tt | past 10 GHz | 86.13 | 77.85 | 1.445 | 14.42 |
| schematic, Hdl21 | ss_hot | past 10 GHz | 68.37 | 76.37 | 1.733 | 17.27 |

With the dummies of the plate and plate-bias rows (`doc/layout_sky130.md`), the sign-off run of `.ci/run` at d24f492 on two cores read:

| corner | bw_mhz | bw1db_mhz | shelf_pct | exph_1mhz_deg | exph_10mhz_deg |
|---|---|---|---|---|---|
| tt | 2984.3 | 86.46 | 78.57 | 1.392 | 13.89 |
| ss_cold | 3140.5 | 103.08 | 81.52 | 1.443 | 14.40 |
| ss_hot | 1817.5 | 60.36 | 73.41 | 1.705 | 16.99 |
| ff_cold | 3660.3 | 110.00 | 81.14 | 1.159 | 11.59 |
| ff_hot | 2143.1 | 63.56 | 72.28 | 1.415 | 14.12 |

The -1 dB point, the shelf and the excess phase moved by less than 0.2 % of their values, while the -3 dB point moved by 216 MHz at ss_hot and by up to 528 MHz at ff_cold. This is the cliff of design review DR-14: the shelf lies only 0.33 dB above the -3 dB line at ss_hot and 0.19 dB at ff_hot, so a small change of the wiring moves the point where the curve finally crosses it.

**After the bandwidth rule.** The cell sized with the rule keeps its shelf under the line, and every corner has a -3 dB point. The run is the `signoff run signoff/gm_sky130.toml` of the table Before and after the bandwidth rule (on the working tree of 520750a, whose figures the CI run repeated), read from the ac bench's log at each corner:

| corner | bw_mhz | bw1db_mhz | shelf_pct | exph_10mhz_deg |
|---|---|---|---|---|
| tt | 93.58 | 41.70 | 46.44 | 11.05 |
| ss_cold | 93.87 | 40.86 | 47.56 | 11.28 |
| ss_hot | 72.69 | 33.24 | 42.74 | 13.55 |
| ff_cold | 114.74 | 50.46 | 49.14 | 9.27 |
| ff_hot | 85.49 | 39.64 | 43.38 | 11.52 |

The shelf lies 4.4 dB (ss_hot) to 3.2 dB (ff_cold) under the -3 dB line, so a change of the wiring moves the -3 dB point with the curve's slope and not across a shelf. The excess phase at 10 MHz fell by 2.3 (ff_cold) to 3.4 deg (ss_hot) against the cell before.

On the extracted cell the excess phase at 10 MHz lies between 11.6 deg (ff_cold) and 17.0 deg (ss_hot), which a single pole at 48.8 and 32.7 MHz would give. Against the template's schematic, extraction moved it by 0.1 deg at tt and 0.5 deg at ss_hot and lifted the shelf by 15 and 11 points. The Hdl21 schematic lies within 0.6 deg, 0.7 points of shelf and 0.4 % of the -1 dB point of the extracted cell at tt, and within 0.3 deg, 3.0 points and 13 % at ss_hot.

## Predicted against simulated

`gortunesizer predict sky130` writes `design/sky130/predicted.md`. Each figure there comes from the sizes and the tables alone and names its equation and its corner. `gortunesizer check sky130` runs the project's benches on the schematic netlist at tt and at the corner where each prediction binds, and holds each prediction against ngspice:

| row | figure | corner | predicted | simulated | error |
|---|---|---|---|---|---|
| gm at codes | gm at code 0 | tt | 79.87 uS | 77.25 uS | +3.4 % |
| gm at codes | gm at code 8 | tt | 100.1 uS | 96.48 uS | +3.7 % |
| gm at codes | gm at code 15 | tt | 115.8 uS | 111.6 uS | +3.8 % |
| tuning range | gm at code 0 | ff_cold | 84.19 uS | 81.53 uS | +3.3 % |
| tuning range | gm at code 15 | ss_hot | 109.0 uS | 105.6 uS | +3.3 % |
| tuning range | span | tt | 1.449 | 1.444 | +0.3 % |
| linearity | equation (10) error | ff_cold | 0.821 % | 0.743 % | +10.4 % |
| noise | input noise at 1 MHz | ss_hot | 93.01 nV/rtHz | 94.38 nV/rtHz | -1.5 % |
| bandwidth | -3 dB bandwidth | ss_hot | 81.63 MHz | 78.94 MHz | +3.4 % |
| bandwidth | -1 dB bandwidth | ss_hot | 38.13 MHz | 37.73 MHz | +1.0 % |
| bandwidth | shelf | ss_hot | 47.62 % | 46.66 % | +2.1 % |
| bandwidth | excess phase at 10 MHz | ss_hot | 13.67 deg | 13.92 deg | -1.8 % |
| supply current | at code 15 | ff_cold | 242.4 uA | 242.0 uA | +0.2 % |
| CMFB phase margin | phase margin | ss_cold | 66.75 deg | 66.54 deg | +0.3 % |

These are the figures of `gortunesizer check sky130` on the Hdl21 schematic of the cell sized with the bandwidth rule, run on the tree of 520750a before its commit. All six rows lie within 15 %, and so does gm at each of the three codes, so the check passes (`tests/test_invariants.py::test_prediction_check_passes`). The bandwidth row is within when all four of its figures are: the -3 dB point, the -1 dB point, the shelf and the excess phase at 10 MHz, each from the bandwidth model at the corner of the lowest -3 dB point. Where neither the model nor the bench finds a -3 dB point up to the end of the sweep, the two bounds agree; a bound on one side only is a miss.

Before the bandwidth model the predictor took the single pole of n3, and the check at 59c595e read 62.62 MHz at ss_hot against no -3 dB point up to 10 GHz on the schematic of the cell before, a miss that left five of six rows. The same gap stands as `misses:bandwidth_diode_pole`: on the cell sized with the rule, the bench's 97.2 MHz at tt lies 1.38 times over the hand pole of n3 from the schematic's own operating point. The dynamic range of equation (12) is predicted as 56.5 dB at ff_hot, from 235 mV rms at 1 % THD over 353 uV rms. The sign-off run of the extracted cell read 55.7 dB at ff_hot (224 mV rms over 368 uV rms). It is not one of the six rows.

Under the planted fault `tests/faults/gain_ratio_inverted.patch`, the predictor takes gm3 / gm5 in place of gm5 / gm3. The check then finds gm at all three codes off by more than 15 %, and the tuning range row as well. It exits with `check: FAIL: gm at codes`, in the fault run of `signoff run` and in `tests/test_predict.py`.

## Kit facts

Every fact of a process kit that the sizer, the budgets, the predictor and the sizes check read is kept in one table per kit in `gortunesizer/kits.py`, and every reader takes it through `kits.fact(kit, key)`. A kit that is not known, or a fact that its table does not hold, stops the reader with an error that names both (`kit sg13g2 has no fact 'row_least_um'`). A kit never falls back on another kit's value.

| fact | SKY130 | SG13G2 |
|---|---|---|
| supply | 1.8 V | 1.2 V |
| unit of a bare w or l on a model card | um | m |
| transistors of the gm/ID tables | nfet_01v8, pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| transistor models of the netlist | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| resistor | res_high_po, widths 0.35, 0.69, 1.41, 2.85 and 5.73 um | rppd, any width from 0.5 um (tables at 0.5, 1 and 2 um) |
| least w and l | 0.42 and 0.15 um | 0.15 and 0.13 um |
| hand model of the resistor (Rb of the bias stand-in) | head and sheet at typical | not yet |
| R1 width that the layout draws | 1.41 um | not yet |
| least unit or finger of an array | 4.35 um, seven tracks on the 0.6 um pitch | not yet |
| hold devices M25, M26 | 0.42 / 20 um | not yet |

The facts marked "not yet" are left out of the SG13G2 table, because that cell has no layout and its resistor has no hand model. The budgets still model SKY130 alone (`budgets.MODELS`), and SG13G2 joins when its cell is sized. `gmid.KITS` keeps its own copy of the table device names for the decks it writes, and `tests/test_kits.py` holds the two equal. It also holds the SKY130 facts against the layout script (the R1 width and the track capacity of the least unit) and against the committed sizes.

The design rules stay in `gortunesizer/sizer.py` and `gortunesizer/budgets.py`, and each one says in its comment whether it holds on both kits. Most do, because they are ratios, counts, widths of a unit, lengths that both kits' tables hold, or the search itself. The margins were measured on the extracted SKY130 cell, and SG13G2 takes them as they are until a cell of its own has been extracted. The following rules differ between the kits, because they were set by the headroom of the 1.8 V supply, and SG13G2 takes its own when it is sized:

- TAIL1_GM_ID (10.5), set by the 0.4 V that vdd - c1 leaves tail 1
- TAIL2_GM_ID (14.5) and CASCODE_GM_ID (15.5), in the stack under the 0.9 V of vcm
- LOAD_GM_ID (8.7), in the 0.9 V between vdd and vcm
- VCM_SHARE (0.5): vcm at half the supply on SKY130. SG13G2 is in VCM_IN_WINDOW instead and takes vcm in the middle of the form's vcm windows over ss_cold, ss_hot and ff_hot, on a 10 mV step, because at 1.2 V tail 2, M5 and the cascode M7 need more than half the supply below vcm (The choice of form)

## Stacks of every form

The SG13G2 cell is sized next, at 1.2 V and 1.14 V at ss, where every form is tight. Before it chooses a form, `gortunesizer/forms.py` works out the stacks of three forms from the gm/ID tables alone.

- **series**: NMOS followers M1, M2 with their bulk on vss, R1a, R1b from each source to the diode M3, M4, and the diodes on an NMOS tail 1.
- **folded**: the cell of `design/sky130/sizes.json`, with the PMOS pair on one PMOS tail 1 at c1 and the diodes on the lift R2.
- **split**: the folded form with tail 1 split into two halves, one at s1 and one at s2. R1a and R1b then lie in series between s1 and s2, carry no DC, and their drop leaves the stack.

For each form and for ss_cold, ss_hot and ff_hot, the module solves the operating point at code 8 with the same I-V laws as `budgets.operating_point`. It then finds the vicm window, in which every device of the input stack keeps the sizer's 60 mV of VDS - VDSAT, and the vcm window, bounded by the cascode M7 (50 mV) below and the load M9 (50 mV) above. Half the 150 mV linear range is taken off M1 in every form and off each tail half of the split form, because their drain or source follows one input. In the series form tail 2 and M5 follow vicm as well, so they count in its vicm window. The cascade margin is taken as the cm bench takes it: the lower of the two tops less the higher of the two bottoms (review case R2-1).

Where `design/KIT/sizes.json` exists, its currents and every device that a form shares with it stand. The split form of SKY130 is therefore the sized cell rewired, and the series form of SKY130 takes only M1, M2, the NMOS tail 1 and R1 from the sizer's rules. SG13G2 has no sizes file, so every device of its stacks comes from the rules of `gortunesizer/sizer.py` and from `specs/sg13g2.toml`:

- D is the sizer's first step, 0.5 V, which sets tail 2 at code 15;
- the DAC base is the largest whose weak-inversion span meets the row with the sizer's 3 % margin;
- Ib1 takes what the supply row leaves at ff_cold and code 15, where Ib1 = vref / Rb has risen with the sheet resistance;
- M3 to M6 take the knob that the SKY130 sizer chose, L 1.5 um at gm/ID 18;
- R1 gives gm at code 15 of the target plus 9 % at the slower slow corner with ideal tails, and M1 keeps the R1 share of 0.76 at every corner.

The sizer's rule for MC1, MC2 (gm/ID 21 on 2 uA) places the cascode gate where SKY130's thresholds need it. Without a sizes file the module therefore places the cascode gate at each corner so that M5 keeps exactly its 50 mV, and the vcm floor is then the least that tail 2, M5 and M7 allow. On SG13G2 no length of the NMOS follower reaches the sizer's gm/gds of 40 at VDS 0.6 V, so the length with the most gm/gds within 16 units stands (L 0.5 um, 32.8), and the printout says so.

The tables below come from `python3 -m gortunesizer.budgets sky130 --forms` and `python3 -m gortunesizer.budgets sg13g2 --forms`, SKY130's on the sizes of the bandwidth rule and SG13G2's with vcm in the middle of each form's vcm windows (0.83 V for the series form, 0.77 V for the folded forms; the windows and the nodes below did not move with vcm). The printout also lists every size and the stack at each corner.

### Windows and cascade margin

Each bound names the device that sets it, or the rail. vicm is that of the sizes file for the SKY130 folded cell. For the other forms it is the value nearest vcm that all three windows allow, or the middle of the gap where they do not overlap, held inside the rails.

| kit | form | vicm (V) | corner | vicm window (V) | vcm window (V) | cascade margin (mV) |
|---|---|---|---|---|---|---|
| SKY130 | series | 1.61 | ss_cold | 1.837 (M11) to 1.610 (rail) | 0.704 (M7) to 1.501 (M9) | -337 |
| | | | ss_hot | 1.771 (M12) to 1.610 (rail) | 0.664 to 1.466 | -304 |
| | | | ff_hot | 1.729 (M11) to 1.790 (rail) | 0.622 to 1.634 | -95 |
| SKY130 | folded | 0.33 | ss_cold | 0.134 (M1) to 0.338 (M11) | 0.696 (M7) to 1.466 (M9) | -358 |
| | | | ss_hot | 0.253 to 0.474 | 0.659 to 1.439 | -185 |
| | | | ff_hot | 0.267 to 0.667 | 0.620 to 1.621 | 47 |
| SKY130 | split | 0.46 | ss_cold | 0.137 (M1) to 0.466 (M11a) | 0.696 (M7) to 1.466 (M9) | -230 |
| | | | ss_hot | 0.256 to 0.601 | 0.659 to 1.438 | -58 |
| | | | ff_hot | 0.269 to 0.794 | 0.620 to 1.621 | 174 |
| SG13G2 | series | 0.99 | ss_cold | 0.985 (M11) to 1.040 (rail) | 0.532 (M7) to 0.901 (M9) | -84 |
| | | | ss_hot | 0.923 (M11) to 1.040 (rail) | 0.662 to 0.865 | -59 |
| | | | ff_hot | 0.774 (M11) to 1.160 (rail) | 0.796 to 0.981 | 185 |
| SG13G2 | folded | 0.38 | ss_cold | 0.367 (M1) to 0.291 (M11), empty | 0.561 (M7) to 0.899 (M9) | -270 |
| | | | ss_hot | 0.402 to 0.310, empty | 0.629 to 0.866 | -319 |
| | | | ff_hot | 0.460 to 0.515 | 0.666 to 0.986 | -151 |
| SG13G2 | split | 0.42 | ss_cold | 0.390 (M1) to 0.379 (M11a), empty | 0.585 (M7) to 0.898 (M9) | -206 |
| | | | ss_hot | 0.425 to 0.400, empty | 0.643 to 0.866 | -243 |
| | | | ff_hot | 0.466 to 0.606 | 0.670 to 0.986 | -63 |

Splitting tail 1 lifts the top of the vicm window by 128 mV on SKY130 and by 88 mV on SG13G2 at ss_cold. That is close to the drop of R1 (202 and 149 mV) less the 75 mV that each tail half now loses to the signal. On SG13G2 it still leaves the folded forms without a vicm window at both slow corners, and the series form has a window at every corner but only 55 mV wide at ss_cold. No form has a cascade margin of zero or more at a slow corner on either kit. The SKY130 series form keeps no vicm window at all, because at 1.61 V its tail 1 is in triode at ss_cold (-45 mV of VDS - VDSAT) as design review DR-1 found.

The folded SKY130 cell reads -358 mV here against -388 mV in the cm bench on its extracted cell at ss_cold (the sign-off run of Before and after the bandwidth rule). The bench takes vicm up to 385 mV, where gm moves by 2 %, above this stack's top of 338 mV, which keeps 60 mV on tail 1; it ends the vcm window at 773 mV, where the output settles 25 mV off vcm, above the 696 mV at which M7 keeps 50 mV (`doc/form_study_sky130.md`, Observations). These stacks hold the sizer's margins and leave the CMFB pair out, so the two figures differ in what they ask of each device.

### Stacks at ss_cold

| node (V) | SKY130 series | SKY130 folded | SKY130 split | SG13G2 series | SG13G2 folded | SG13G2 split |
|---|---|---|---|---|---|---|
| inp | 1.610 | 0.330 | 0.460 | 0.990 | 0.380 | 0.420 |
| c1 | | 1.500 | 1.427 | | 0.988 | 0.882 |
| s1 | 0.802 | 1.298 | 1.427 | 0.652 | 0.838 | 0.882 |
| n3 | 0.681 | 0.906 | 0.911 | 0.543 | 0.575 | 0.602 |
| t1 | 0.032 | 0.202 | 0.206 | 0.195 | 0.224 | 0.245 |
| t2 | 0.031 | 0.196 | 0.199 | 0.181 | 0.209 | 0.232 |
| d5 | 0.575 | 0.553 | 0.553 | 0.353 | 0.381 | 0.405 |
| I0 R1 | 0.121 | 0.202 | 0 | 0.109 | 0.149 | 0 |
| tail 1, VDS - VDSAT (mV) | -46 | 68 | 66 less 75 | 63 | -10 | 21 less 75 |
| M1, VDS - VDSAT (mV) | 784 less 75 | 260 less 75 | 384 less 75 | 313 less 75 | 77 less 75 | 92 less 75 |
| tail 2, VDS - VDSAT (mV) | -70 | 95 | 99 | 48 | 75 | 99 |

`tests/test_forms.py` holds each SKY130 stack against an operating point of a schematic of that form at ss_cold (`.venv/bin/python -m pytest -q tests/test_forms.py -k against_the_schematic -s`). The folded form runs on `design/sky130/gm_cell.spice`, and the split and series forms on the template netlist of the same sizes with tail 1 moved or the input stage replaced. Every node lies within 20 mV. The folded and split stacks lie within 1.6 mV of the schematic. The series stack lies 11.7 to 13.6 mV low at n3, t1 and t2, where tail 1 sits at a VDS of 32 to 45 mV, under the tables' least VDS of 50 mV.

### The choice of form

Before any search the sizer decides the form from these stacks, on the sizes that the printout takes. A form fits where, at ss_cold, ss_hot and ff_hot, its vicm window and its vcm window each hold something and hold the form's vicm and vcm, both ends counted in the window. A form that does not fit is named by the first corner and window that fail, with the devices or rails that bound it.

- Where the spec's form fits, it is taken, and no other form is evaluated. The first line of the sizer's choices then gives the least room of vicm and of vcm to their windows.
- Otherwise every form is evaluated, and among those that fit the sizer takes the one that meets the most rows the stacks can judge. These are the cascade margin row of the limits file (at least 0 mV) at each of the three corners, and the noise row of the spec where the study has a noise figure (the folded forms at ss_hot). The least cascade shortfall at the worst corner breaks a tie.
- Where no form fits, the sizer stops with an error that names every form and its failing stack, and it writes no file.

The code is in `gortunesizer/form_choice.py`. The comparison of every form runs outside CI as a study, and CI sizes only the chosen form:

```
.venv/bin/python studies/sg13g2/form_choice/run_study.py sg13g2
```

The stacks take the spec's supply, moved by each corner as the tables' supply is, so a spec with a lower supply narrows the windows at the rails. SG13G2 has no sizes file yet, so its figures depend on `specs/sg13g2.toml` and the gm/ID tables alone. Its vcm follows the kit rule VCM_IN_WINDOW: each form is evaluated with vcm at half the supply, and then again with vcm in the middle of the overlap of its three vcm windows. For the series form that overlap runs from 0.796 V (M7 at ff_hot) to 0.865 V (M9 at ss_hot), so vcm is 0.83 V. The study printed:

| form | fits | first failing stack, or rows met |
|---|---|---|
| series | yes | 1 of 3 rows, the cascade margin at ff_hot (185 mV); shortfall 84 mV at ss_cold |
| folded | no | at ss_cold: vicm window empty, 0.367 V (M1) over 0.291 V (M11) |
| split | no | at ss_cold: vicm window empty, 0.390 V (M1) over 0.379 V (M11a) |

The series form, which the spec names, is taken. vicm 0.99 V keeps 5 mV to the bottom of its window at ss_cold (0.985 V, M11), and vcm 0.83 V keeps 34 mV to the bottom of its window at ff_hot (0.796 V, M7). With vcm at half the supply (0.600 V) it lay under the vcm window at ss_hot (0.662 V, M7) and ff_hot, and no form fitted (`tests/test_forms.py`). `gortunesizer size sg13g2` now stops after the choice, because the sizer draws the folded form only. Note that vicm 0.99 V and vcm 0.83 V differ, so a cascade of these cells needs the output common mode moved to the next input's.

The same study on SKY130 (`run_study.py sky130`, on the committed `sizes.json`) finds the folded form fitting, with vicm 0.33 V 8 mV under the top of its window at ss_cold (0.338 V, M11) and vcm 0.90 V 204 mV over the bottom of its window at ss_cold (0.696 V, M7). The split form fits as well and the series form does not (vicm window empty at ss_cold, 1.837 V (M11) over 1.610 V (rail)). Both folded forms meet one row of four, the cascade margin at ff_hot, with a shortfall of 358 mV (folded) and 230 mV (split), so the split form would be taken on SKY130 if the spec named the series form.

On SKY130 the choice takes the stacks of the committed `sizes.json`, as the printout does, so the sizer depends there on the sizes it wrote last. Without that file the forms' first cut of SKY130 finds no length of M1 that keeps the R1 share at 0.76 within 16 units, in any form, and the sizer stops at the choice. The case stands as `misses:sky130_choice_without_sizes`.

### The series form in the budgets

`budgets.operating_point` solves the series form where the sizes file names it, so that the sizer, the predictor and the budgets can read the same figures as for the folded form. The input and output stacks are solved by `forms.Cell` on the kit's supply, and each stack device is then taken again as a `budgets.Device` at the currents and voltages of that solution. The common-mode loop is solved as in the folded form. gm is equation (5) with (1), where each side is degenerated by (1 + gmb1/gm1)(R1 + 1/gm3) + 1/gm1, because the followers' bulk sits on vss while s1 follows the input, and the R1 share is the part (1 + gmb1/gm1) R1 of that. The folded path gives the same figures as before, and `design/sky130/` is unchanged after `gortunesizer size sky130 --jobs 4` and `gortunesizer predict sky130`.

Some figures of the folded form have no meaning in the series form. R2 and the node c1 raise a BudgetError that says so, and so do `budgets.noise`, `budgets.transfer` and `bandwidth.parts_of`, whose gains and networks are the folded form's. A stack device whose drain lies at or under its source also raises a BudgetError, because `forms.Cell` holds every VDS on the tables' grid and would otherwise pass such a point. The SG13G2 case with its own vcm of 0.6 V is refused this way (M5 at -7 mV), so we compare it at the 0.83 V that the SG13G2 kit rule picks. vcm does not move d5, which is set by ibc less VGS7, and M5 keeps 35 mV of VDS in the schematic at either vcm.

The figures below are from `.venv/bin/python -m pytest -q -n 0 -s tests/test_budgets.py -k series` at tt and code 8. SG13G2 runs on `tests/cases/sg13g2_series_sizes.json` with vcm 0.83 V. SKY130 runs on `forms.evaluate` of the series form on `design/sky130/sizes.json` (vicm 1.61 V, vcm 0.90 V). Both schematics are the template netlist of the same sizes, run with `tests/cases/sg13g2_series_op.sp` for the operating point and `tests/cases/sg13g2_series_gm.sp` for gm through the differential short (+-1 mV), with the reference currents fed directly.

| figure | SG13G2 budgets | SG13G2 schematic | SKY130 budgets | SKY130 schematic |
|---|---|---|---|---|
| s1 (V) | 0.7144 | 0.7146 | 0.8286 | 0.8266 |
| n3 (V) | 0.5932 | 0.5936 | 0.7001 | 0.6956 |
| t1 (V) | 0.2821 | 0.2912 | 0.0680 | 0.0641 |
| t2 (V) | 0.2483 | 0.2380 | 0.0693 | 0.0655 |
| d5 (V) | 0.2502 | 0.2728 | 0.5297 | 0.5291 |
| ibc (V) | 0.6127 | 0.6427 | 1.3133 | 1.3126 |
| nbc (V) | 0.2898 | 0.3035 | 0.5996 | 0.5992 |
| outp (V) | 0.8300 | 0.8344 | 0.9000 | 0.9289 |
| x (V) | 0.6285 | 0.6401 | 0.5981 | 0.5717 |
| supply current (uA) | 192.6 | 190.9 | 146.1 | 148.6 |
| gm at code 8 (uS) | 69.02 | 22.96 | 74.39 | 74.78 |

Every other node of the test (ib1, ib2, tc1, cmfb_i) lies within 13 mV, and the supply current within 1.7 %. Four nodes miss the 20 mV window and stay in as listed misses. On SG13G2 the tables put the diodes MC2 and MC1 (one 2 x 0.5 um unit each) 13.7 and 16.3 mV under the schematic, so ibc is 30 mV low and d5 follows it. On SKY130 the budgets take outp at vcm, where the schematic's common-mode loop leaves it 29 mV higher, with both tails in triode (VDS 68 and 69 mV).

On SKY130 gmb1/gm1 is 0.178 from the tables, and the budgets read 74.39 uS, 0.5 % under the schematic. Without the body factor they read 85.06 uS, 13.7 % over it (`test_series_gm_without_the_follower_body_effect_misses`). The hand sum of equation (1) with the body factor equals the budgets' figure on both kits. On SG13G2 the budgets read 69.02 uS against the schematic's 22.96 uS. There M5 sits in triode at 35 mV of VDS, under the tables' least VDS of 50 mV, so the schematic's gm is out of the tables' reach, a fault of this first-cut test input and its cascode bias (`misses:series_gm_sg13g2_m5_triode`).

### Noise and offset of the split form

A tail half's drain noise current i_n enters s1 and refers to the input as i_n R1a, R1a being one side's half of R1. Both halves are counted, so the split form adds sqrt(2) i_n R1a to the folded form's budget. A current mismatch dI between the halves gives an offset of dI R1a, and R1 no longer adds one, because it carries no DC. Noise is input-referred at ss_hot, code 8 and 1 MHz, thermal and flicker together, and the offset is at ss_hot.

| figure | SKY130 folded | SKY130 split | SG13G2 folded | SG13G2 split |
|---|---|---|---|---|
| each tail half (nV/rtHz) | | 18.9 | | 16.0 |
| total input noise (nV/rtHz) | 93.0 | 96.9 | 49.2 | 54.7 |
| offset from 1 % between R1a and R1b (mV) | 2.07 | 0 | 1.57 | 0 |
| offset from 1 % between the tail halves (mV) | 0 | 2.08 | 0 | 1.65 |
| offset from 1 mV of threshold between the tail halves (mV) | 0 | 2.19 | 0 | 1.66 |

The thermal part of each SKY130 tail half, 18.27 nV/rtHz, equals the square root of 4 k T gamma gm of the half (2.29 pA/rtHz at ss_hot) times R1a (7.98 kOhm), within 3 % (`tests/test_forms.py::test_split_tail_noise_by_hand`). Since gm R1a of a tail half is 2.19 on SKY130, a threshold mismatch between the halves weighs about twice as much in the offset as one between M1 and M2. The SG13G2 noise figures come from stacks whose devices are not all saturated (the stack table), so they stand only beside one another.

## Bandwidth model

`gortunesizer/bandwidth.py` solves the small-signal half circuit of the folded cell at each frequency of the ac bench's sweep: s1 with R1 and M1's whole capacitance matrix (its well on s1), n3 with the diode M3 and the gates of M5, and d5 at the source of the cascode M7. Every gm, gds, charge derivative, overlap and junction comes from the gm/ID tables (`doc/gmid.md`) at the operating point of `budgets.operating_point`. The four figures are then read off the curve as the ac bench reads them.

### The model against the bench

On the Hdl21 schematic the model lands within 15 % of the ac bench on all four figures at tt and ss_hot (`.venv/bin/python -m pytest -q -s tests/test_bandwidth.py -k against_the_ac_bench`). The extracted column is the CI run at 520750a of the table Before and after the bandwidth rule.

| corner | figure | model | schematic | extracted |
|---|---|---|---|---|
| tt | -3 dB | 100.6 MHz | 97.2 MHz | 93.6 MHz |
| tt | -1 dB | 46.8 MHz | 46.2 MHz | 41.7 MHz |
| tt | shelf | 49.0 % | 48.1 % | 46.4 % |
| tt | excess phase at 10 MHz | 11.32 deg | 11.56 deg | 11.05 deg |
| ss_hot | -3 dB | 81.6 MHz | 78.9 MHz | 72.7 MHz |
| ss_hot | -1 dB | 38.1 MHz | 37.7 MHz | 33.2 MHz |
| ss_hot | shelf | 47.6 % | 46.7 % | 42.7 % |
| ss_hot | excess phase at 10 MHz | 13.67 deg | 13.92 deg | 13.55 deg |

Against the extracted cell the model lies 7.5 % (tt) and 12.3 % (ss_hot) high at -3 dB and up to 14.7 % high at -1 dB (ss_hot), since it leaves the wiring out. The rule's factor of 1.15 on the -3 dB point covers that, and the extracted cell keeps 72.7 MHz against the 50 MHz row.

On the cell sized before the rule (run on the tree of d1cca2b, schematic only):

| corner | figure | model | bench |
|---|---|---|---|
| tt | -3 dB | none up to 10 GHz | none up to 10 GHz |
| tt | -1 dB | 95.5 MHz | 86.1 MHz |
| tt | shelf | 79.5 % | 77.9 % |
| tt | excess phase at 10 MHz | 14.17 deg | 14.42 deg |
| ss_hot | -3 dB | none up to 10 GHz | none up to 10 GHz |
| ss_hot | -1 dB | 75.7 MHz | 68.4 MHz |
| ss_hot | shelf | 78.1 % | 76.4 % |
| ss_hot | excess phase at 10 MHz | 17.02 deg | 17.27 deg |

### The rule of the sizer

The sizer reads the model at every corner, at code 8, and holds two rules (`sizer.bandwidth_rule`, design review DR-14):

- every shelf lies at least 1 dB from the -3 dB line (70.8 % of the plateau), and all on one side: 79.4 % or more at every corner, or 63.1 % or less at every corner. A curve with no shelf up to 1 GHz counts as above the line. Shelves on both sides of the line would let the row's figure jump between a pole and the end of a shelf from corner to corner.
- wherever |Gm| crosses the -3 dB line below 10 GHz, it does so at 1.15 times the row or more (57.5 MHz on SKY130). A row whose 1.15 times lies past 1 GHz, up to which the model reads the shelf, meets no choice.

The model carries no pole past those of n3 and d5. A shelf above the line stands in it for a bandwidth past 10 GHz, while the extracted cell before the rule fell off its shelf between 1.8 and 3.7 GHz. The rule bounds the row at 1 GHz for that reason. Each limit of the rule has a case one step past it in `tests/test_sizer.py`, with the corners in both orders and a garbled shelf.

On SKY130 the rule leaves three of the 12 knobs (What the tool chose): L 1 um at gm/ID 18 with its shelf above the line (86.1 % or no shelf), and L 1.5 um at gm/ID 18 and 14 with their shelves under it (47.6 to 49.6 % and 39.3 to 40.5 %). The least noise is under the line.

## What stays open

- Row noise is unmet on every cell. The bandwidth rule raised it by 7 % on SKY130 (Before and after the bandwidth rule).
- The bias block and the SG13G2 cell are not sized yet: `sizer:sizing` in `signoff/pending`.
- The SG13G2 series form fits with vcm at 0.83 V, but its input window is only 55 mV wide at ss_cold, and its vicm and vcm differ by 160 mV (The choice of form).
- On SKY130 the choice reads the committed `sizes.json`, so its folded form is judged at the vicm that the sizer chose before.
- The series form's operating point has no noise, transfer or bandwidth budget yet (The series form in the budgets).
- The D search rises in 50 mV steps, so a knob that meets every row only between two steps is passed over. For nine of the 12 knobs no D met every held row. Most of their attempts failed on an empty input window or on gm at code 15 (the list in `budgets.md`).
- The choice of knob rests on the predicted noise. For the chosen cell the prediction, 93.0 nV/rtHz at ss_hot, lies 1.5 % under the schematic's 94.4 (`gortunesizer check sky130`) and 3.9 % under the extracted cell's 96.8. Knobs whose predictions lie closer than that are not told apart.
- The bandwidth model leaves out the wiring and every pole past n3 and d5 (The rule of the sizer).

# Noise, current and linearity study of the SKY130 cell

In the last CI run of the first cut of `gm_cell` (RC-extracted), the cell met the tuning, bandwidth and supply rows but missed row 3, the input noise at 1 MHz (45 nV/rtHz), by a factor of 2.6 at ss_hot, and the linearity row (1 % at 150 mV) by 0.56 points at ff_cold. This note records what we tried against both without giving up a row that was met, what the cell now carries, and why row 3 stays out of reach in this topology.

## How the runs are made

Every attempt is a variant of the first cut, whose sizes are kept in `studies/sky130/noise_study/start_sizes.json`. The variants are defined in `studies/sky130/noise_study/variants.py`, and

    python3 studies/sky130/noise_study/run_study.py [VARIANT ...]

writes each variant's netlist and operating point, then runs the project's own benches (tune, dc, noise, ac, cmfb and cm) on the schematic with the bias stand-in at all five corners. It also runs the tune bench with R1a and R1b halved as the r1_halved patch does, and two operating points for the budgets: the branch currents and the R1 share at code 15 at every corner, and the input stack at ss_cold and code 8. The R1 share is R1 over R1 + 1/gm1, with R1 taken from its own drop and current, as in `tests/cases/branch_currents.sp`. `--summary` prints one line per variant, `--report` the full tables and `--corners-of NAME` one variant at every corner. All runs of this note come from one such run of every variant (2009 simulations in 9 min on 8 cores) and a second run of the last three variants of attempt 5, and every table below was printed by these options.

The common-mode loop was compensated after this study (*Common-mode loop of the SKY130 cell*). The driver now adds the compensation devices M21 to M26 of `design/sky130/sizes.json` to every variant, so that a new run simulates the cell as it is drawn. The tables below were printed before that, from variants without them.

In the summary tables each figure is the worst over the five corners (span at tt only): gm0 is gm at code 0 (at most 100 uS), gm15 gm at code 15 (at least 100 uS), lin the linearity error in %, noise the input noise at 1 MHz in nV/rtHz, bw the bandwidth in MHz, idd the supply current at code 15 in uA, halved gm0 the gm at code 0 with R1 halved (the fault is caught where it exceeds 100 uS), share the least R1 share and cascade the cascade margin in mV. A dash is a figure the bench could not take, which the bench reports by printing nothing. Two figures are approximate for some variants: in the series forms the halved R1 is half the segment length, which leaves the head resistance whole, and in the variants with source degeneration the cm bench's replicas of M5 and M6 keep their sources on t2, so their saturation check leaves out the resistor's drop.

## What limits row 3

At mid-tune M3 to M6 carry 92 % of the noise power of the first cut and 89 % of that of the carried cell at ss_hot. With M3 to M6 at one current density, the current gain from M3 to M5 is r = Ib2 / Ib1, the input stage gives gm_L = gm / r, and the thermal noise of the four devices referred to the input is

    v^2 = 2 k T gamma (gm/ID) I5 (1 + r) / gm^2

with I5 the current of M5 and gm/ID that of M3 to M6. gm is taken as the specification takes it, through the 0 V short between outp and outn, where i_out = (i5 - i6) / 2. The drain noise of each device therefore reaches the short halved. The relation is the one of *gortunesizer architecture* (Budgets, Supply current). The carried cell at ss_hot on the schematic has gm/ID = 15.9 for M5 (`@m[gm]` over `@m[id]` of one unit at the operating point), I5 = 51.6 uA, r = 1.92 (Ib1 follows vref / Rb and falls at the high-resistance corner, Ib2 comes from the ideal stand-in) and gm = 89.4 uS (onoise over inoise of the noise bench). Its thermal noise of M3 to M6 in the split below, 74.5 nV/rtHz at 70 C, gives gamma = 1.95 in this relation.

This gamma is the kit model's own, about three times the long-channel 2/3. One unit of M3 to M6 (nfet_01v8, 7.5/1.5 um) at VGS = 0.65 V and VDS = 0.9 V with the tt models at 70 C gives ID = 8.90 uA, gm = 122.2 uS and 2.29 pA/rtHz of drain noise current at 100 MHz (`python3 -m gortunesizer.simulate sky130 tests/cases/nfet_drain_noise.sp --corner tt`, whose deck sets 70 C over the 27 C of the tt corner). That is gamma = S_id / (4 k T gm) = 2.27, or 1.85 times 2qID. The fit lies 14 % below the run. The test `test_study_gamma_agrees_with_the_kit` in `tests/test_kit_gamma.py` computes both from these figures and holds the fit within 20 % of the run.

Each term is held by another row:

- I5 / gm is the degeneration voltage D. The linearity row needs D of about 0.5 V, so I5 stays near 50 uA at 100 uS.
- r and Ib1 are held by the supply row. Ib1 + Ib2 at code 15 is 202.8 uA of the 244.5 uA of the carried cell at ff_cold, and lowering r means more Ib1 for the same gm, which costs the same current.
- gm/ID is held by the headroom. In the folded form n3 lies one VGS of M3 above t1 and must stay below s1 less the saturation voltage of M1, and s1 lies one VSG above the input. The variants ic_w1 and ic_w1_l2 below, with the smallest units, already push M1 out of saturation at the hot corners and lose linearity and gm.

With gamma = 1.95, I5 = 50 uA, r = 1.67 and gm = 89 uS, gm/ID would have to fall to 5.0, deep in strong inversion, to bring the thermal noise of M3 to M6 down to 39.5 nV/rtHz. With the run's gamma of 2.27 it would have to fall to 4.3. gamma does not fall toward strong inversion, since the same device gives 2.3 at VGS = 0.80 V as well (*gortunesizer architecture*, Budgets, Supply current). The loads, R1, the wiring and the input pair add 32.4 nV/rtHz at ss_hot in the extracted carried cell (*Noise and branch currents of the SKY130 cell*, Split at 1 MHz on the extracted netlist), so the total would still be 51 nV/rtHz before any flicker noise of M3 to M6, with M3 to M6 about 0.3 V further up the stack than the hot corners allow. The only variants under 45 nV/rtHz combined source degeneration of M3 to M6 with the input wells of attempt 5, and each of them lost the top of the tuning range, the linearity row and the R1 share.

## Attempt 1: inversion level of M3 to M6 at one density

Six M3 units and ten M5 units of one size, with the Ib2 unit raised to 0.2381 uA so that tail 2 is 10 / 6 of tail 1 at code 8. The unit runs from 10/1 um to 1/2 um.

`python3 studies/sky130/noise_study/run_study.py baseline ic_w10 ic_w5 ic_w2 ic_w1 ic_w1_l2`:

| variant | gm0 | gm15 | span | lin % | noise | bw | idd | halved gm0 | share | cascade |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | 77.8 | 103.8 | 1.55 | 1.62 | 117.4 | 130 | 233.6 | 110.8 | 0.760 | -448 |
| ic_w10 | 63.5 | 90.5 | 1.58 | 0.51 | 115.0 | 104 | 237.1 | 94.6 | 0.760 | -461 |
| ic_w5 | 66.1 | 87.2 | 1.51 | 0.56 | 122.1 | 177 | 237.1 | 96.0 | 0.760 | -452 |
| ic_w2 | 68.6 | 79.9 | 1.40 | 0.58 | 134.1 | 401 | 237.0 | 95.9 | 0.760 | -442 |
| ic_w1 | 70.6 | 72.0 | 1.32 | 5.50 | 142.5 | - | 236.8 | 91.6 | 0.759 | -507 |
| ic_w1_l2 | 71.8 | 43.1 | 1.25 | 9.39 | 133.7 | - | 236.7 | 52.4 | 0.746 | - |

- One density fixed the linearity row: 0.51 to 0.58 % where the first cut gave 1.62 %. At one density the current division of the two pairs is exact in any inversion level, so only the input stage bends the transfer.
- It cost gm. The first cut ran M5 deeper in weak inversion than M3, so gm5 / gm3 was 1.91 at r = 1.56 and gm reached 100 uS. At one density gm5 / gm3 equals r, and gm at code 15 fell to 80 to 91 uS at ss_hot.
- Noise did not fall. The input-referred noise grows as 1/gm, and the smaller units raised the flicker part of M3 to M6 (58.6 nV/rtHz for M3 alone at 2/1 against 46.3 at 5/1).
- At 1/1 and 1/2 um n3 lies 0.11 and 0.18 V above the first cut at ss_cold, M1 leaves saturation at the hot corners and the linearity error reaches 5.5 and 9.4 %. Strong inversion also compresses the tuning law toward the square root of Ib2, and the span falls under 1.4.

## Attempt 2: equal source degeneration of M3 to M6

Section II.D of *Tunable bipolar OTA and OTA-C filter* notes that small emitter degeneration in the mirrors improves the dynamic range by a few dB for the price of reduced tunability. Each of M3 to M6 gets a res_high_po source resistor that drops one voltage at code 8 at tt (0.1, 0.2 or 0.3 V). The degdac variants widen the DAC (B = 4 to 6) and lower R1 to win back span and gm.

`python3 studies/sky130/noise_study/run_study.py deg_100mv deg_200mv deg_300mv degdac_r1_b4 degdac_r1_b6 degdac_r1_b4_60 degdac_r125_b5`:

| variant | gm0 | gm15 | span | lin % | noise | bw | idd | halved gm0 | share | cascade |
|---|---|---|---|---|---|---|---|---|---|---|
| deg_100mv | 84.4 | 71.8 | 1.15 | 3.87 | 64.6 | 92 | 237.0 | 103.9 | 0.760 | -261 |
| deg_200mv | 83.4 | 30.0 | 1.05 | 21.05 | 101.8 | - | 236.7 | 38.5 | 0.741 | - |
| deg_300mv | 19.1 | 2.0 | 0.97 | 24.20 | 1364.9 | - | 235.1 | 2.1 | 0.668 | - |
| degdac_r1_b4 | 53.1 | 63.8 | 1.60 | 1.46 | 54.4 | 113 | 214.2 | 64.5 | 0.693 | -303 |
| degdac_r1_b6 | 59.8 | 63.5 | 1.42 | 1.46 | 54.4 | 113 | 209.3 | 72.1 | 0.693 | -303 |
| degdac_r1_b4_60 | 46.6 | 67.1 | 1.87 | 1.42 | 62.1 | 141 | 215.2 | 58.4 | 0.693 | -234 |
| degdac_r125_b5 | 61.6 | 69.1 | 1.49 | 1.37 | 55.4 | 92 | 220.0 | 75.3 | 0.707 | -299 |

- 0.1 V of degeneration halves the noise (64.6 nV/rtHz), but the current gain then follows the resistor ratio more than the currents, and the span falls from 1.51 to 1.15. This is the cost in tuning span that the bipolar paper names.
- 0.2 V and 0.3 V take the headroom of M1 and M5 at ss_cold (63 and -33 mV for M1) and the cell no longer works at the slow corners.
- A wide DAC restores the span (1.42 to 1.87), and noise reaches 54.4 nV/rtHz, but gm at code 15 stays at 64 to 69 uS. Lowering R1 far enough for gm would take the R1 share under 0.7, and the linearity error is already 1.37 to 1.46 %. We take this to come from the densities of M3 and M5, which part at every corner but tt because Ib1 follows Rb and Ib2 does not, while a degenerated pair divides its current linearly only at one density. No run here separates that cause.

## Attempt 3: the series form sized for noise

The form study's series input stage (`studies/sky130/form_study/series_input.spice`, NMOS followers on an NMOS tail 1) with the M3 to M6 array and currents of the carried cell, inputs at vdd - 0.1 V, and R1 of 4.5 and 3.0 um segments.

`python3 studies/sky130/noise_study/run_study.py series_r45 series_r30`:

| variant | gm0 | gm15 | span | lin % | noise | bw | idd | halved gm0 | share | cascade |
|---|---|---|---|---|---|---|---|---|---|---|
| series_r45 | 71.9 | 83.6 | 1.48 | 0.73 | 90.2 | 103 | 242.7 | 83.0 | 0.584 | - |
| series_r30 | 86.6 | 106.3 | 1.50 | 1.39 | 74.4 | 112 | 244.4 | 92.5 | 0.515 | -490 |

The series form puts M3 inside the degeneration, so its noise current is divided before it reaches the output, and series_r30 gives 74.4 nV/rtHz. It misses linearity (1.39 %) and its R1 share is 0.51, because 1/gm3 sits in series with R1. At ss_cold tail 1 keeps 2 mV above saturation and tail 2 is 26 mV into triode (stack table below), as design review finding DR-1 foresaw. Its cascade margin is -490 mV at ss_cold.

## Attempt 4: an input level shift

The form study found the series form's inputs above the rail at ss_cold, so the series stage was also run behind the form study's PMOS source followers (`shifted_input.spice`, inputs at 0.57 V).

`python3 studies/sky130/noise_study/run_study.py shifted_r45 shifted_r30`:

| variant | gm0 | gm15 | span | lin % | noise | bw | idd | halved gm0 | share | cascade |
|---|---|---|---|---|---|---|---|---|---|---|
| shifted_r45 | 69.1 | 68.7 | 1.31 | 5.20 | 91.3 | 50 | 220.3 | 74.1 | 0.525 | - |
| shifted_r30 | 83.1 | 85.4 | 1.35 | 5.43 | 78.3 | 52 | 234.7 | 84.1 | 0.468 | - |

The shift moves the stack off the pins without making it shorter. At ss_cold tail 1 is 7 mV into triode and the follower source MP1 keeps 8 mV, the linearity error is over 5 % and the span is under 1.4. The followers and their sources add 23.3 nV/rtHz of their own at ss_hot.

## Attempt 5: further ideas

**R1, loads and density.** A lower R1 wins back the gm that attempt 1 lost, at the price of the R1 share. Loads of 2 um length (gm_w5_r46_load2) cut their noise from 16.3 to 13.6 nV/rtHz per device, but the CMFB phase margin fell to 9.8 deg, so they were dropped. M5 and M6 at a lower density than M3 and M4 (the p variants) buy gm back with linearity.

`python3 studies/sky130/noise_study/run_study.py gm_w5_r46 gm_w10_r50 gm_w5_r46_load2 gm_w3_l2_r46 p_6_12_l10 p_6_14_l10 p_4_10_l10 p_6_12_l15 p_4_8_l10`:

| variant | gm0 | gm15 | span | lin % | noise | bw | idd | halved gm0 | share | cascade |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_w5_r46 | 77.0 | 99.6 | 1.50 | 0.89 | 104.7 | 173 | 235.0 | 108.1 | 0.722 | -393 |
| gm_w10_r50 | 70.3 | 98.9 | 1.58 | 0.71 | 103.7 | 104 | 235.8 | 102.4 | 0.735 | -423 |
| gm_w5_r46_load2 | 77.0 | 99.6 | 1.50 | 0.89 | 103.8 | 172 | 235.0 | 108.1 | 0.722 | -394 |
| gm_w3_l2_r46 | 84.8 | 92.6 | 1.35 | 0.98 | 84.9 | 94 | 235.0 | 112.1 | 0.722 | -352 |
| p_6_12_l10 | 68.7 | 91.9 | 1.53 | 0.76 | 119.5 | 153 | 237.5 | 99.6 | 0.760 | -453 |
| p_6_14_l10 | 70.7 | 95.6 | 1.54 | 0.93 | 117.5 | 136 | 237.8 | 102.5 | 0.760 | -454 |
| p_4_10_l10 | 74.9 | 97.2 | 1.51 | 1.10 | 120.8 | 172 | 238.0 | 106.8 | 0.760 | -449 |
| p_6_12_l15 | 68.7 | 92.3 | 1.53 | 0.77 | 107.0 | 72 | 237.5 | 99.4 | 0.760 | -453 |
| p_4_8_l10 | 71.1 | 90.5 | 1.48 | 0.80 | 124.0 | 209 | 237.5 | 101.4 | 0.760 | -448 |

None of them reaches 100 uS at code 15 at ss_hot with an R1 share of 0.75.

**The input pair in wells of its own.** M1 and M2 had their bulk on vdd, so the follower gain from gate to source was gm1 / (gm1 + gmbs1), about 0.84, and gm was 0.84 of r / (2 (R1 + 1/gm1)) in the two variants where we took it apart (baseline and ic_w5 at tt, from gm, id and the node voltages at the operating point). A well of its own for each half, tied to its source, takes the body effect out. With the inputs still at 0.2 V M1 leaves saturation at the hot corners (bulk_baseline, bulk_ic_w5), because VSG falls with the threshold. Raising the inputs to 0.45 V restores it, and then one density, 1.5 um length for flicker and 5 % more tail 2 give every met row back.

`python3 studies/sky130/noise_study/run_study.py bulk_baseline bulk_ic_w5 b_ic_w5_v45 b_ic_w5_v45_r50 bq_6_10_r56 bq_6_10_l15 bq_6_10_l15_r56 bq_6_12_l15 bq_6_10_l2 bq_8_14_l15 bq_l15_boost3 bq_l15_boost3_r58 bq_l15_boost5 bq_l15_boost5_v40 bq_l15_boost5_v35 carried`:

| variant | gm0 | gm15 | span | lin % | noise | bw | idd | halved gm0 | share | cascade |
|---|---|---|---|---|---|---|---|---|---|---|
| bulk_baseline | 87.8 | 112.7 | 1.55 | 9.89 | 106.9 | - | 234.3 | 116.4 | 0.754 | -532 |
| bulk_ic_w5 | 74.7 | 97.7 | 1.51 | 5.64 | 108.5 | - | 237.8 | 104.4 | 0.756 | -490 |
| b_ic_w5_v45 | 75.7 | 101.6 | 1.51 | 0.83 | 104.7 | 408 | 236.1 | 108.1 | 0.752 | -294 |
| b_ic_w5_v45_r50 | 83.5 | 110.5 | 1.50 | 1.12 | 95.1 | 317 | 234.9 | 116.3 | 0.727 | -285 |
| bq_6_10_r56 | 78.1 | 104.4 | 1.50 | 0.91 | 101.5 | 375 | 235.7 | 110.7 | 0.745 | -292 |
| bq_6_10_l15 | 75.8 | 102.2 | 1.51 | 0.84 | 93.5 | 94 | 236.1 | 108.1 | 0.752 | -294 |
| bq_6_10_l15_r56 | 78.2 | 105.1 | 1.51 | 0.93 | 90.7 | 93 | 235.8 | 110.7 | 0.745 | -292 |
| bq_6_12_l15 | 78.6 | 107.5 | 1.53 | 1.11 | 91.8 | 80 | 236.5 | 111.9 | 0.752 | -296 |
| bq_6_10_l2 | 75.8 | 102.5 | 1.51 | 0.85 | 88.3 | 50 | 236.1 | 108.2 | 0.752 | -294 |
| bq_8_14_l15 | 75.9 | 105.1 | 1.55 | 0.88 | 91.6 | 69 | 236.2 | 108.3 | 0.752 | -296 |
| bq_l15_boost3 | 77.5 | 104.3 | 1.51 | 0.80 | 93.3 | 93 | 240.4 | 110.6 | 0.752 | -296 |
| bq_l15_boost3_r58 | 78.3 | 105.2 | 1.51 | 0.82 | 92.3 | 93 | 240.3 | 111.5 | 0.750 | -296 |
| bq_l15_boost5 | 78.7 | 105.6 | 1.51 | 0.77 | 93.1 | 93 | 243.3 | 112.3 | 0.752 | -298 |
| bq_l15_boost5_v40 | 78.4 | 105.1 | 1.51 | 0.76 | 93.5 | 95 | 243.8 | 112.0 | 0.754 | -340 |
| bq_l15_boost5_v35 | 78.2 | 104.7 | 1.51 | 0.76 | 93.8 | 96 | 244.2 | 111.7 | 0.755 | -369 |
| carried | 78.1 | 104.3 | 1.51 | 0.76 | 94.1 | 97 | 244.5 | 111.4 | 0.756 | -388 |

At 0.45 V tail 1 (M11) is 30 mV into triode at ss_cold, so the carried cell takes its inputs at 0.30 V, where M11 keeps 88 mV and M1 keeps 168 mV or more at every corner (margin_m11 and margin_m1 of the budget runs in `build/noise_study/results.json`). This costs 1 nV/rtHz and 90 mV of cascade margin at ss_cold. Length 2 um (bq_6_10_l2) gives 88.3 nV/rtHz but leaves the bandwidth at 50 MHz, and 8 and 14 units lower it to 69 MHz for 1.5 nV/rtHz.

**Wells of their own with source degeneration.** The extra gm of the wells pays part of the degeneration's cost.

`python3 studies/sky130/noise_study/run_study.py bulk_degdac_r125_b5 c_v35_r38_d100 c_v45_r38_d100 c_v45_r34_d100 c_v45_r38_d150 c_v55_r38_d100 c_r15_r42_d80 c_r15_r42_d60_b8 c_r15_r50_d80`:

| variant | gm0 | gm15 | span | lin % | noise | bw | idd | halved gm0 | share | cascade |
|---|---|---|---|---|---|---|---|---|---|---|
| bulk_degdac_r125_b5 | 68.7 | 68.7 | 1.50 | 17.18 | 54.0 | 133 | 220.8 | 70.2 | 0.697 | -504 |
| c_v35_r38_d100 | 73.2 | 82.7 | 1.49 | 2.25 | 46.0 | 115 | 218.4 | 86.5 | 0.686 | -209 |
| c_v45_r38_d100 | 73.3 | 83.0 | 1.49 | 1.96 | 45.9 | 114 | 217.5 | 86.9 | 0.684 | -201 |
| c_v45_r34_d100 | 77.6 | 87.2 | 1.48 | 2.31 | 43.5 | 112 | 215.7 | 90.6 | 0.665 | -203 |
| c_v45_r38_d150 | 79.7 | 80.0 | 1.35 | 2.91 | 41.5 | 89 | 216.2 | 91.9 | 0.684 | -215 |
| c_v55_r38_d100 | 73.3 | 82.8 | 1.49 | 1.97 | 45.9 | 112 | 215.8 | 86.9 | 0.669 | -143 |
| c_r15_r42_d80 | 79.2 | 96.6 | 1.58 | 1.72 | 48.7 | 112 | 244.4 | 96.6 | 0.700 | -200 |
| c_r15_r42_d60_b8 | 85.6 | 98.3 | 1.47 | 1.75 | 52.7 | 127 | 236.3 | 105.4 | 0.700 | -177 |
| c_r15_r50_d80 | 71.7 | 88.5 | 1.59 | 1.32 | 53.5 | 116 | 247.4 | 89.6 | 0.727 | -184 |

This group is the only one that meets row 3 on the schematic, down to 41.5 nV/rtHz at ss_hot (c_v45_r38_d150). Every variant of the group misses gm at code 15 (69 to 98 uS at ss_hot), the linearity row (1.32 % at best) and the R1 share, and would need the degeneration resistors drawn into the layout. We did not carry it.

## Side by side

The first cut, the best of each attempt and the carried cell, `python3 studies/sky130/noise_study/run_study.py --report baseline ic_w5 deg_100mv series_r30 shifted_r30 c_v45_r38_d150 carried`.

Sizes (units x W/L in um):

| device | baseline | ic_w5 | deg_100mv | series_r30 | shifted_r30 | c_v45_r38_d150 | carried |
|---|---|---|---|---|---|---|---|
| M1 | 8 x 25/0.35 | 8 x 25/0.35 | 8 x 25/0.35 | 8 x 25/0.35 | 8 x 25/0.35 | 8 x 25/0.35 | 8 x 25/0.35 |
| R1a | 4 x 1.41/5.9 (6.55 kOhm) | 4 x 1.41/5.9 (6.55 kOhm) | 4 x 1.41/5.9 (6.55 kOhm) | 4 x 1.41/5.9 (6.55 kOhm) | 4 x 1.41/5.9 (6.55 kOhm) | 4 x 1.41/3.8 (4.61 kOhm) | 4 x 1.41/5.9 (6.55 kOhm) |
| M3 | 4 x 5/1 | 6 x 5/1 | 6 x 5/1 | 6 x 7.5/1.5 | 6 x 7.5/1.5 | 8 x 5/1 | 6 x 7.5/1.5 |
| M5 | 14 x 5/1 | 10 x 5/1 | 10 x 5/1 | 10 x 7.5/1.5 | 10 x 7.5/1.5 | 10 x 5/1 | 10 x 7.5/1.5 |
| M9 | 8 x 4/1 | 8 x 4/1 | 8 x 4/1 | 8 x 4/1 | 8 x 4/1 | 8 x 4/1 | 8 x 4/1 |
| M11 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 |
| M12 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 | 16 x 4/1 |
| ib1 (uA) | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| ib2 unit (uA) | 0.23 | 0.2381 | 0.2381 | 0.25 | 0.25 | 0.38462 | 0.25 |
| B | 20 | 20 | 20 | 20 | 20 | 5 | 20 |
| source degeneration | none | none | M3 3.125k, M4 3.125k, M5 1.87617k, M6 1.87617k | none | none | M3 4.6875k, M4 4.6875k, M5 3.75k, M6 3.75k | none |

Rows at the worst corner:

| row, worst corner | baseline | ic_w5 | deg_100mv | series_r30 | shifted_r30 | c_v45_r38_d150 | carried |
|---|---|---|---|---|---|---|---|
| gm at code 0 (uS), at most 100 | 77.8 ff_cold | 66.1 ff_cold | 84.4 ff_cold | 86.6 ff_cold | 83.1 ff_cold | 79.7 ff_cold | 78.1 ff_cold |
| gm at code 15 (uS), at least 100 | 103.8 ss_hot | 87.2 ss_hot | 71.8 ss_hot | 106.3 ss_cold | 85.4 ss_hot | 80.0 ss_hot | 104.3 ss_hot |
| span at tt, at least 1.4 | 1.549 tt | 1.506 tt | 1.147 tt | 1.499 tt | 1.352 tt | 1.348 tt | 1.506 tt |
| gm rises with every code | 1 tt | 1 tt | 1 tt | 1 tt | 1 tt | 1 tt | 1 tt |
| linearity error (%), at most 1 | 1.623 ff_cold | 0.557 ff_cold | 3.869 ss_hot | 1.393 ff_hot | 5.426 ss_cold | 2.910 ff_hot | 0.759 ff_cold |
| noise at 1 MHz (nV/rtHz), at most 45 | 117.4 ss_hot | 122.1 ss_hot | 64.6 ss_hot | 74.4 ss_hot | 78.3 ss_hot | 41.5 ss_hot | 94.1 ss_hot |
| bandwidth (MHz), at least 50 | 129.8 ss_hot | 177.4 ss_hot | 91.7 ss_hot | 111.7 ss_hot | 52.4 ss_hot | 88.8 ss_hot | 96.9 ss_hot |
| supply current at code 15 (uA), at most 250 | 233.6 ff_cold | 237.1 ff_cold | 237.0 ff_cold | 244.4 ff_hot | 234.7 ff_cold | 216.2 ff_cold | 244.5 ff_cold |
| CMFB phase margin (deg), at least 50 | 21.0 ff_cold | 20.8 ff_cold | 20.7 ff_cold | 19.1 ss_cold | 18.8 tt | 19.4 ss_cold | 20.6 ff_cold |
| cascade margin (mV), at least 0 | -448 ss_cold | -452 ss_cold | -261 ss_cold | -490 ss_cold | not measured | -215 ss_cold | -388 ss_cold |
| r1_halved: gm at code 0 (uS), above 100 | 110.8 ss_hot | 96.0 ss_hot | 103.9 ss_hot | 92.5 ff_hot | 84.1 ss_hot | 91.9 ss_hot | 111.4 ss_hot |
| R1 share of R1 + 1/gm1, least | 0.76 ss_hot | 0.76 ss_hot | 0.76 ss_hot | 0.51 ss_hot | 0.47 ss_hot | 0.68 ss_hot | 0.76 ss_hot |

Noise split at 1 MHz, ss_hot, by device pair:

| devices, ss_hot, thermal / flicker (nV/rtHz) | baseline | ic_w5 | deg_100mv | series_r30 | shifted_r30 | c_v45_r38_d150 | carried |
|---|---|---|---|---|---|---|---|
| M3, M4 | 64.2 / 72.8 | 66.0 / 65.4 | 23.2 / 23.1 | 39.9 / 25.2 | 38.9 / 23.1 | 11.2 / 10.2 | 59.7 / 38.8 |
| M5, M6 | 42.7 / 38.1 | 49.9 / 49.8 | 17.8 / 17.4 | 41.2 / 26.9 | 43.3 / 25.8 | 10.1 / 9.0 | 44.5 / 29.5 |
| M9, M10 | 22.6 / 8.2 | 26.7 / 9.7 | 28.9 / 10.5 | 21.0 / 7.6 | 22.9 / 7.4 | 23.1 / 7.4 | 22.7 / 8.4 |
| R1a, R1b | 21.0 / 0.0 | 20.9 / 0.0 | 21.2 / 0.0 | 15.2 / 0.0 | 15.6 / 0.0 | 14.5 / 0.0 | 17.3 / 0.0 |
| M1, M2 | 7.4 / 2.0 | 7.4 / 2.0 | 7.3 / 1.9 | 9.7 / 8.0 | 10.8 / 8.1 | 7.7 / 2.0 | 7.6 / 2.0 |
| M7, M8 | 0.5 / 0.9 | 0.5 / 1.0 | 0.3 / 0.7 | 0.3 / 0.6 | 0.2 / 0.5 | 0.1 / 0.2 | 0.4 / 0.8 |
| Rs3, Rs4 |  |  | 25.0 / 0.0 |  |  | 15.6 / 0.0 |  |
| Rs5, Rs6 |  |  | 20.2 / 0.0 |  |  | 14.5 / 0.0 |  |
| MP1, MP2 |  |  |  |  | 16.3 / 3.6 |  |  |
| MS1, MS2 |  |  |  |  | 15.8 / 4.0 |  |  |

Branch currents at ff_cold and code 15 (uA, the copies of a group summed):

| branch, ff_cold, code 15 (uA) | baseline | ic_w5 | deg_100mv | series_r30 | shifted_r30 | c_v45_r38_d150 | carried |
|---|---|---|---|---|---|---|---|
| M11 | 73.27 | 73.28 | 73.26 | 70.50 | 62.40 | 72.94 | 73.47 |
| M12 | 120.65 | 123.31 | 123.19 | 130.12 | 107.39 | 104.53 | 129.35 |
| M9 | 60.33 | 61.65 | 61.60 | 65.06 | 53.69 | 52.27 | 64.67 |
| M10 | 60.33 | 61.65 | 61.60 | 65.06 | 53.69 | 52.27 | 64.67 |
| M17 | 7.46 | 7.72 | 7.72 | 8.10 | 8.12 | 7.15 | 8.10 |
| M18 | 7.46 | 7.72 | 7.72 | 8.10 | 8.12 | 7.15 | 8.10 |
| M19 | 7.34 | 7.69 | 7.70 | 8.01 | 9.49 | 7.73 | 8.06 |
| M20 | 7.59 | 7.75 | 7.75 | 8.18 | 6.75 | 6.57 | 8.14 |
| MB1 | 4.72 | 4.72 | 4.72 | 4.72 | 4.72 | 4.72 | 4.72 |
| MB2 | 8.05 | 8.33 | 8.33 | 8.75 | 8.75 | 7.69 | 8.75 |
| MC2 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 |
| MBN | - | - | - | - | 4.77 | - | - |
| MP1 | - | - | - | - | 9.21 | - | - |
| MP2 | - | - | - | - | 9.21 | - | - |
| vdd source | 233.62 | 237.08 | 236.95 | 242.28 | 234.68 | 216.18 | 244.48 |

Input stack at ss_cold and code 8:

| ss_cold, code 8 | baseline | ic_w5 | deg_100mv | series_r30 | shifted_r30 | c_v45_r38_d150 | carried |
|---|---|---|---|---|---|---|---|
| inp (V) | 0.200 | 0.200 | 0.200 | 1.610 | 0.570 | 0.450 | 0.300 |
| g1 (V) | - | - | - | - | 1.589 | - | - |
| c1 (V) | 1.474 | 1.474 | 1.476 | - | - | 1.552 | 1.471 |
| s1 (V) | 1.275 | 1.275 | 1.276 | 0.862 | 0.845 | 1.418 | 1.271 |
| n3 (V) | 0.950 | 0.927 | 1.041 | 0.760 | 0.747 | 0.995 | 0.908 |
| s3 (V) | - | - | 0.295 | - | - | 0.271 | - |
| t1 (V) | 0.200 | 0.200 | 0.199 | 0.085 | 0.075 | 0.134 | 0.200 |
| s5 (V) | - | - | 0.288 | - | - | 0.266 | - |
| t2 (V) | 0.229 | 0.194 | 0.186 | 0.081 | 0.072 | 0.119 | 0.193 |
| d5 (V) | 0.562 | 0.560 | 0.561 | 0.568 | 0.571 | 0.577 | 0.558 |
| outp (V) | 0.897 | 0.898 | 0.899 | 0.917 | 0.922 | 0.904 | 0.898 |
| MP1 VDS - VDSAT (mV) | - | - | - | - | 8 | - | - |
| MS1 VDS - VDSAT (mV) | - | - | - | - | 1526 | - | - |
| M11 VDS - VDSAT (mV) | 84 | 84 | 83 | 2 | -7 | 7 | 88 |
| M1 VDS - VDSAT (mV) | 265 | 288 | 175 | 804 | 821 | 365 | 306 |
| M3 VDS - VDSAT (mV) | 653 | 643 | 662 | 595 | 592 | 649 | 623 |
| M5 VDS - VDSAT (mV) | 255 | 279 | 184 | 405 | 418 | 233 | 275 |
| M12 VDS - VDSAT (mV) | 126 | 90 | 82 | -26 | -34 | 26 | 86 |
| M7 VDS - VDSAT (mV) | 242 | 243 | 243 | 259 | 263 | 243 | 244 |
| M9 VDS - VDSAT (mV) | 622 | 619 | 619 | 613 | 612 | 640 | 615 |

## The carried cell

`design/sky130/sizes.json` now holds the variant carried: M3 to M6 as six and ten units of 7.5/1.5 um, the Ib2 unit at 0.25 uA (tail 2 at code 8 is 1.75 times tail 1 at tt), M1 and M2 in n-wells tied to s1 and s2, and the inputs at 0.30 V. `gortunesizer/netlist.py` writes the new bulk nets, and `layout/sky130/gm_cell.tcl` draws each run of M1 or M2 units in its own well with its tap above the row, the end dummies in wells on vdd and a p-tap ring around the array. The layout is clean in DRC and LVS, and passes `make check-layout`.

`signoff run signoff/gm_sky130.toml` on the RC-extracted carried cell, against the first cut in the CI run of the previous layout:

| row | limit | carried, worst | corner | first cut, worst | corner |
|---|---|---|---|---|---|
| tune_low_end (uS) | at most 100 | 76.38 | ff_cold | 76.61 | ff_cold |
| tune_high_end (uS) | at least 100 | 101.67 | ss_hot | 101.92 | ss_hot |
| tune_span | at least 1.4 | 1.495 | tt | 1.5415 | tt |
| tune_monotonic | 1 | 1 | all | 1 | all |
| linearity (%) | at most 1 | 0.763 | ff_hot | 1.560 | ff_cold |
| noise (nV/rtHz) | at most 45 | 95.6 | ss_hot | 118.8 | ss_hot |
| bandwidth (MHz) | at least 50 | 94.6 | ss_hot | 121.6 | ss_hot |
| supply_current (uA) | at most 250 | 244.8 | ff_cold | 234.0 | ff_cold |
| cmfb_phase_margin (deg) | at least 50 | 16.0 | tt | 16.4 | ff_cold |
| cm_error (mV), stretch | at most 25 | 3.26 | ss_cold | 4.70 | ss_cold |
| psrr (dB), stretch | at least 40 | 61.6 | ss_hot | 61.0 | ss_hot |
| offset sigma (mV), stretch | at most 2 | 4.50 | tt | 7.54 | tt |
| dynamic range (dB), stretch | at least 60 | 54.9 | ff_hot | 52.7 | ss_hot |
| cascade margin (mV), stretch | at least 0 | -403 | ss_cold | -468 | ss_cold |

The r1_halved fault gives 109.0 to 125.0 uS at code 0 on the extracted cell, so it is caught at every corner. The margin of tune_high_end is 1.67 uS. A run of the same cell with its inputs at 0.45 V, before tail 1 got its headroom back, gave 103.11 uS there. The supply row keeps 5.2 uA.

Against the first cut after extraction, linearity is met and row 3 falls from 118.8 to 95.6 nV/rtHz at ss_hot. Row 3 stays in `signoff/pending` as out of reach in this topology with the figures above. The CMFB phase margin is not part of this study and stays open.

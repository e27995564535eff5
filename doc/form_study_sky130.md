# Form study of the SKY130 input stage

Which form of the input stage should the SKY130 cell be laid out in? The series form follows the bipolar circuit of *Tunable bipolar OTA and OTA-C filter* (section II.A, Fig. 1) exactly, but design review finding DR-1 showed that it needs its inputs above the supply at ss_cold. We simulated three forms with real tail mirrors, the inputs at least 0.1 V inside the rails and the outputs through the differential short, and compared them on the binding rows of `signoff/gm_sky130.limits.toml`.

Every figure in this note was made by `python3 studies/sky130/form_study/run_study.py`, either in the tables it prints or in the sweeps it leaves in its run folders, on the first cut of the cell. Its sizes are kept as `studies/sky130/noise_study/start_sizes.json`. `run_study.py` reads the committed netlist, so a run now measures the cell that the noise study (`doc/noise_study_sky130.md`) carried. The corner of a figure is the column of its table or is named beside it. One form or one corner can be rerun alone with `--form NAME` and `--corner NAME`.

## Forms

- **series** is the bipolar circuit as it stands. The NMOS followers M1, M2 (drain vdd, bulk vss) drive R1a, R1b into the NMOS diodes M3, M4, whose sources sit on the NMOS tail-1 mirror M11. The inputs are at vdd - 0.1 V, the highest the rail rule allows.
- **folded** is `design/sky130/gm_cell.spice` unchanged, with a PMOS pair M1, M2, R1a, R1b to the PMOS tail 1 and the diode sources lifted by R2. The inputs are at the 0.2 V of `sizes.json`.
- **shifted** is the series form behind PMOS source followers MS1, MS2 (bulk on their own source), each fed by its own PMOS source MP1, MP2. MP1 and MP2 copy ib1 through an NMOS leg MBN and a PMOS diode MBP. The inputs are at 0.57 V, where the worst corner loses least gm against its own peak in the input common-mode sweeps of the same runs (3.2 % at ss_hot).

All three forms share the folded cell's M3 to M6, tail 2 and output stage (cascodes M7, M8 with their bias MC1, MC2, loads M9, M10 and the CMFB M13 to M20), because `run_study.py` replaces only the input section of the folded netlist. In the series forms a positive input raises M5, so M7 and M8 swap outputs and M5 drives outn as in the bipolar cell.

The bias stand-in is that of `benches/sky130/tune.sp`, with the values of `design/sky130/operating.spice`. Ib1 = vref / Rb (0.3 V over a res_high_po resistor, 4 uA typical) is drawn out of the PMOS diode MB1 in the folded form and sourced from vdd into the NMOS diode MB1 in the series forms. Both tails copy their reference 1:16. Ib2 is (20 + code) x 0.23 uA, so tail 2 carries 73.6, 103.0 and 128.8 uA at codes 0, 8 and 15. ibc is 2 uA and iref is 10 uA, both from vdd.

### Sizes

Each entry is copies x W/L in um, with W the width of one instance over all its fingers.

| device | series | folded | shifted |
|---|---|---|---|
| MS1, MS2 | | | 4 x 10/0.5 p, nf 1 |
| MP1, MP2 | | | 4 x 4/1 p, nf 1 |
| M1, M2 | 8 x 25/0.35 n, nf 5 | 8 x 25/0.35 p, nf 5 | 8 x 25/0.35 n, nf 5 |
| R1a, R1b | 4 x 1.41/4.5 (5.26 kOhm typical) | 4 x 1.41/5.9 (6.55 kOhm typical) | 4 x 1.41/4.5 (5.26 kOhm typical) |
| M11 | 16 x 4/1 n | 16 x 4/1 p | 16 x 4/1 n |
| R2 | | 2 x 1.41/5.9 (3.28 kOhm typical) | |
| M3, M4 | 4 x 5/1 n | 4 x 5/1 n | 4 x 5/1 n |
| M5, M6 | 14 x 5/1 n | 14 x 5/1 n | 14 x 5/1 n |
| M12 | 16 x 4/1 n | 16 x 4/1 n | 16 x 4/1 n |

R1 of the series forms was chosen so that gm at code 8 at tt matches the folded cell (95.5 uS against 94.8 uS). The tail currents are the same in every form, so the total currents are comparable.

R1 then holds only 0.55 to 0.60 of the effective degeneration R1 / (R1 + 1/gm1 + 1/gm3) in the series form and 0.48 to 0.54 in the shifted form, against 0.76 to 0.79 of R1 / (R1 + 1/gm1) in the folded form. We did not push the series share to 0.75, because the diodes sit inside its degeneration. With M1 and M3 in weak inversion, equations (1) and (5) give gm = (gm/ID) Ib2 (1 - share) / 8 for the series form and (gm/ID) Ib2 (1 - share) / 4 for the folded form. A share of 0.75 at the same gm would therefore need about twice the tail-2 current, which the supply row does not allow.

## Results

gm is the short-circuit transconductance i(Vshort) / v_id with the CMFB loop closed, taken as the slope over +-10 mV. The linearity error is equation (10) of the bipolar paper, the largest magnitude over 5 mV <= |v_id| <= 150 mV at code 8. Noise is input-referred at 1 MHz at code 8, flicker included. The input common-mode range is where gm at code 8 stays within 2 % of its value at the form's own input common mode. The output common-mode range is where the output settles within 25 mV of vcm with M5 to M10 in saturation, at code 8. Both sweeps stop 0.1 V inside the rails, and an end marked "window edge" lies on that limit. The cascade margin is the overlap of the two ranges.

`run_study.py --form series`:

| series | ss_cold | ss_hot | ff_cold | tt |
|---|---|---|---|---|
| input common mode (V) | 1.61 | 1.61 | 1.79 | 1.70 |
| gm at code 0 (uS) | 74.0 | 68.0 | 78.2 | 73.5 |
| gm at code 8 (uS) | 91.3 | 86.8 | 102.3 | 95.5 |
| gm at code 15 (uS) | 102.6 | 99.9 | 121.2 | 112.2 |
| span, code 15 over code 0 | 1.39 | 1.47 | 1.55 | 1.53 |
| gm rises with every code | yes | yes | yes | yes |
| linearity error at 150 mV, code 8 (%) | -1.72 | -1.33 | -1.84 | -1.59 |
| input noise at 1 MHz, code 8 (nV/rtHz) | 82.9 | 92.9 | 84.7 | 88.5 |
| supply current at code 15 (uA) | 166.7 | 188.5 | 227.0 | 208.7 |
| output common mode at code 15 (V) | 0.924 | 0.914 | 0.900 | 0.904 |
| R1 share of the degeneration | 0.55 | 0.55 | 0.60 | 0.58 |
| input common-mode range, low end (V) | 1.58 | 1.56 | 1.54 | 1.59 |
| input common-mode range, high end (V) | 1.61 (window edge) | 1.61 (window edge) | 1.79 (window edge) | 1.70 (window edge) |
| output common-mode range, low end (V) | 0.73 | 0.72 | 0.73 | 0.73 |
| output common-mode range, high end (V) | 1.11 | 1.21 | 1.43 | 1.32 |
| cascade margin (mV) | -470 | -350 | -110 | -270 |

`run_study.py --form folded`:

| folded | ss_cold | ss_hot | ff_cold | tt |
|---|---|---|---|---|
| input common mode (V) | 0.20 | 0.20 | 0.20 | 0.20 |
| gm at code 0 (uS) | 71.8 | 67.1 | 77.8 | 72.5 |
| gm at code 8 (uS) | 93.9 | 87.7 | 101.8 | 94.8 |
| gm at code 15 (uS) | 111.2 | 103.8 | 120.7 | 112.3 |
| span, code 15 over code 0 | 1.55 | 1.55 | 1.55 | 1.55 |
| gm rises with every code | yes | yes | yes | yes |
| linearity error at 150 mV, code 8 (%) | -1.20 | -1.08 | -1.62 | -1.32 |
| input noise at 1 MHz, code 8 (nV/rtHz) | 112.5 | 117.4 | 102.9 | 109.7 |
| supply current at code 15 (uA) | 212.6 | 212.1 | 233.6 | 221.4 |
| output common mode at code 15 (V) | 0.897 | 0.898 | 0.898 | 0.898 |
| R1 share of the degeneration | 0.79 | 0.76 | 0.79 | 0.78 |
| input common-mode range, low end (V) | 0.10 (window edge) | 0.10 (window edge) | 0.10 (window edge) | 0.10 (window edge) |
| input common-mode range, high end (V) | 0.32 | 0.44 | 0.52 | 0.47 |
| output common-mode range, low end (V) | 0.77 | 0.75 | 0.73 | 0.74 |
| output common-mode range, high end (V) | 1.43 | 1.46 | 1.46 | 1.41 |
| cascade margin (mV) | -450 | -310 | -210 | -270 |

`run_study.py --form shifted`:

| shifted | ss_cold | ss_hot | ff_cold | tt |
|---|---|---|---|---|
| input common mode (V) | 0.57 | 0.57 | 0.57 | 0.57 |
| gm at code 0 (uS) | 67.2 | 65.4 | 79.4 | 73.6 |
| gm at code 8 (uS) | 82.0 | 78.2 | 100.2 | 90.5 |
| gm at code 15 (uS) | 91.7 | 86.5 | 114.5 | 101.7 |
| span, code 15 over code 0 | 1.36 | 1.32 | 1.44 | 1.38 |
| gm rises with every code | yes | yes | yes | yes |
| linearity error at 150 mV, code 8 (%) | -5.71 | -1.77 | -2.18 | -1.94 |
| input noise at 1 MHz, code 8 (nV/rtHz) | 91.6 | 89.7 | 80.0 | 84.1 |
| supply current at code 15 (uA) | 176.5 | 164.1 | 213.7 | 188.8 |
| output common mode at code 15 (V) | 0.928 | 0.944 | 0.917 | 0.927 |
| R1 share of the degeneration | 0.54 | 0.48 | 0.54 | 0.52 |
| input common-mode range, low end (V) | 0.56 | 0.55 | 0.50 | 0.54 |
| input common-mode range, high end (V) | 0.57 | 0.60 | 0.71 | 0.69 |
| output common-mode range, low end (V) | 0.73 | no range | 0.70 | 0.70 |
| output common-mode range, high end (V) | 1.06 | no range | 1.35 | 1.19 |
| cascade margin (mV) | -160 | not measured | 10 | -10 |

The shifted form at ss_hot has no output common-mode range, because at vcm = 0.9 V its output settles 34 mV above vcm. Its cascade margin at that corner could therefore not be measured.

### Input stack at ss_cold

Node voltages and VDS - VDSAT of the devices in the input path and the tails, at code 8 (`run_study.py --corner ss_cold`).

| series | V | device | VDS - VDSAT (mV) |
|---|---|---|---|
| inp | 1.610 | M1 | 799 |
| s1 | 0.868 | M3 | 614 |
| n3 | 0.753 | M11 | -28 |
| t1 | 0.054 | M5 | 425 |
| t2 | 0.078 | M12 | -25 |

| folded | V | device | VDS - VDSAT (mV) |
|---|---|---|---|
| inp | 0.200 | M11 | 84 |
| c1 | 1.474 | M1 | 265 |
| s1 | 1.275 | M3 | 653 |
| n3 | 0.950 | M5 | 255 |
| t1 | 0.200 | M12 | 126 |
| t2 | 0.229 | | |

| shifted | V | device | VDS - VDSAT (mV) |
|---|---|---|---|
| inp | 0.570 | MP1 | 8 |
| g1 | 1.589 | MS1 | 1526 |
| s1 | 0.852 | M1 | 815 |
| n3 | 0.744 | M3 | 612 |
| t1 | 0.049 | M11 | -34 |
| t2 | 0.072 | M5 | 434 |
| | | M12 | -31 |

The series form starves at ss_cold as DR-1 expected. With the inputs at 1.61 V, M1 takes 0.74 V with its body effect and M3 another 0.70 V, so tail 1 keeps 54 mV and is in triode. Each side then carries 19.5 uA against 27.3 uA in the folded form. Tail 2 starves with it, because M5 takes its gate from n3 and its source therefore follows t1 down. The level shift of the third form does not help, because it moves the same internal stack off the pins without shortening it. Its g1 sits at 1.59 V with tail 1 still in triode, and the follower source MP1 has only 8 mV left.

### Noise split at ss_hot

Input-referred thermal and flicker noise at 1 MHz by device pair (`run_study.py --corner ss_hot`). The tails and the CMFB add only common-mode noise, which the differential short rejects.

| device | series | folded | shifted |
|---|---|---|---|
| M1, M2 | 10.1 / 8.0 | 7.4 / 2.0 | 12.1 / 8.1 |
| R1a, R1b | 17.7 / 0.0 | 21.0 / 0.0 | 18.1 / 0.0 |
| M3, M4 | 46.2 / 49.4 | 64.2 / 72.8 | 43.9 / 41.8 |
| M5, M6 | 41.5 / 36.2 | 42.7 / 38.1 | 40.6 / 32.9 |
| M7, M8 | 0.3 / 0.6 | 0.5 / 0.9 | 0.3 / 0.5 |
| M9, M10 | 22.1 / 7.7 | 22.6 / 8.2 | 22.5 / 7.1 |
| MS, MP | | | 22.7 / 5.4 |

## Binding rows

Rows that this study measures, met at every corner of the table (tune_span at tt only). Bandwidth and the CMFB phase margin are not measured here.

| binding row | series | folded | shifted |
|---|---|---|---|
| tune_low_end, gm at code 0 <= 100 uS | met | met | met |
| tune_high_end, gm at code 15 >= 100 uS | missed at ss_hot (99.9 uS) | met | missed at ss_cold, ss_hot |
| tune_span >= 1.4 at tt | met | met | missed (1.38) |
| tune_monotonic | met | met | met |
| linearity <= 1 % | missed at every corner | missed at every corner | missed at every corner |
| noise <= 45 nV/rtHz | missed at every corner | missed at every corner | missed at every corner |
| supply_current <= 250 uA | met | met | met |
| rows met | 4 of 7 | 5 of 7 | 3 of 7 |

## Choice

We lay out the folded form. It meets 5 of the 7 measured rows against 4 for the series form and 3 for the shifted form, and it is the only form whose tails stay in saturation at ss_cold (every margin 84 mV or more). The series form misses the top of the tuning range at ss_hot by 0.1 uS and the shifted form misses it at both slow corners, because their starved tails and small R1 share spread gm over corners more than in the folded cell.

No form closes linearity or noise. The folded form is 1.08 % to 1.62 % nonlinear at 150 mV and 103 to 117 nV/rtHz at 1 MHz, and M3, M4 are its largest noise source, with flicker above thermal at 1 MHz. These two rows are left to the sizing and noise study of DR-2. The cascade margin is negative in the folded form at every corner (-450 mV at ss_cold), mostly because its input common-mode range ends at 0.32 V at ss_cold while the output common mode cannot go below 0.77 V.

## First cut

`design/sky130/sizes.json` carries the folded form as sized above. Two choices in it trade one row against another, and the sizing and noise study takes both up again.

- M5, M6 run at a lower current density than M3, M4 (14 units against 4, for a current ratio near 1.6 at code 8). That lifts gm at code 15 above 100 uS at ss_hot, but the current gain from M3 to M5 is linear only at equal density or in weak inversion, and M3 to M6 sit in moderate inversion. We expect most of the linearity error in the folded column to come from this, and the sizing and noise study sweeps the densities of M3 to M6.
- The mirrors into the cell run at 1:16, and the CMFB tails M17, M18 copy the ib2 reference, so the common-mode loop follows the code at a fixed ratio to the load current.

The branch table at ff_cold and code 15 was closed on the schematic before the layout (`python3 -m gortunesizer.simulate sky130 tests/cases/branch_currents.sp --corner ff_cold --param code=15`):

| branch | current (uA) |
|---|---|
| tail 1, M11 (Ib1) | 73.3 |
| tail 2, M12, returned through the loads M9, M10 (Ib2) | 120.7 |
| CMFB tails M17, M18 | 14.9 |
| ib1 reference through MB1 | 4.7 |
| ib2 reference (DAC stand-in) | 8.1 |
| ibc, cascode bias MC1, MC2 | 2.0 |
| iref branch of the bias block (stand-in) | 10.0 |
| total from the vdd source | 233.6 |

That leaves 16 uA of the 250 uA row for the bias block's own amplifier, which is not counted yet. The same deck gives the R1 share R1 / (R1 + 1/gm1) with R1 taken from its own drop and current (0.79 at ff_cold, 0.76 at ss_hot with `--param code=0`).

## Observations

- The tails M11 and M12 of the series form are in triode at ss_cold (-28 mV and -25 mV) and at the edge at ss_hot (-6 mV and -3 mV). Every margin of the folded form is positive at all four corners.
- In the shifted form at 0.57 V, tail 1 is in triode at every corner (M11 at -31 mV to -52 mV). A higher input common mode would relieve it but starve MP1, and gm at code 8 at ss_cold falls from 82 uS at 0.57 V to 40 uS at 0.70 V in the input common-mode sweep. No single input common mode serves all corners.
- At ss_cold MP1 keeps only 8 mV and enters triode on the positive half of a 150 mV input, which gives the shifted form its -5.71 % linearity error at that corner.
- Where tail 2 is starved, the diode-loaded CMFB cannot hold the output. At code 15 the output common mode sits up to 24 mV above vcm in the series form (ss_cold) and up to 44 mV above it in the shifted form (ss_hot), which would fail the 25 mV stretch row. The folded form stays within 3 mV.
- Every end of an output common-mode range was set by the 25 mV settling limit, not by M5 to M10 leaving saturation. The closest were the loads M9, M10 with 49 mV at the high end in the folded form at ss_hot and the cascodes M7, M8 with 50 mV at the low end in the series form at ss_cold.
- The shifted form is the only one with a cascade margin of zero or more (+10 mV at ff_cold).
- M3, M4 contribute more noise in the folded form than in the series form (97 against 68 nV/rtHz at ss_hot). In the series form part of the diode's noise current returns through R1 and M1, while in the folded form it sees only the high impedance of the M1 drain.

## Rerun

```
python3 studies/sky130/form_study/run_study.py
```

The twelve runs take about 3 minutes on 3 ngspice processes (about 9 CPU-minutes). Each run writes its deck, log and sweeps to its own folder under `build/form_study/`, and the tables above are written to `build/form_study/report.md`. `--report` prints the tables of the last runs without simulating. The decks are `studies/sky130/form_study/measure.sp` (the testbench) and the two series-form input stages `series_input.spice` and `shifted_input.spice`. The folded numbers follow `design/sky130/sizes.json`, so the study must be rerun whenever the sizes change.

# Common-mode loop of the SKY130 cell

The outputs of gm_cell are held at vcm by two differential pairs. M13 and M14 compare outp with vcm, M15 and M16 compare outn with vcm, and the vcm halves M14 and M16 pull their current out of the PMOS diode M20 at cmfb_o. Outside the cell cmfb_o is joined to cmfb_i, the gate of the loads M9 and M10, which mirror M20 at 1:8 each. A rise of the output common mode v takes gm13 v out of M20, and M9 and M10 each give back 8 gm13 v. The loop therefore has its dominant pole at the outputs and its second pole at cmfb_o, where M20 (1 / gm20) drives the gates of 17 units of 4/1 um.

## What was wrong

In the first cut the second pole lay near 28 MHz, below the loop's crossing, and the phase margin was 16.0 to 16.3 deg at every corner after RC extraction, with code 15 the worse. A filter built from that cell would ring in common mode.

## Compensation

We split the poles with a Miller capacitance from each output to cmfb_i, about 0.15 pF. A MOS capacitor straight from the output to cmfb_i would see only the difference between vcm and vdd less the VSG of M9, which runs from 0.11 V (ff_hot, code 0) to 0.47 V (ss_cold, code 15) on the schematic, and the accumulation capacitance of pfet_01v8 falls to about half at the low end. The plate biases below come from `python3 -m gortunesizer.cmfb_hand sky130 --corner CORNER`, which prints them at codes 0 and 15. Each Miller capacitance is therefore two pfet_01v8 accumulation capacitors in series, whose joined gates (ccp, ccn) are held near vdd:

| device | drain, source and well | gate | size | role |
|---|---|---|---|---|
| M21, M22 | outp, outn | ccp, ccn | W 20 um (5 fingers), L 2 um | output side of the Miller capacitance |
| M23, M24 | cmfb_i | ccp, ccn | W 20 um (5 fingers), L 2 um | cmfb_i side |
| M25, M26 | drain ccp, ccn, source vdd | vss | W 0.42 um, L 20 um | holds ccp and ccn at vdd, in triode |

The output plates see vdd less vcm (0.81 to 0.99 V) and the cmfb_i plates the VSG of M9 (1.10 to 1.28 V), so both stay in accumulation at every corner and code. No current flows in M25 and M26, so the supply current does not change. Their channel resistance must be large against the capacitors at the loop's crossing, and their own gate capacitance shunts ccp and ccn to ground, so they are drawn at the narrowest width and the longest length that the kit's models bin. M21 to M24 are drawn in wells of their own beside the input pair, and M25 and M26 in the shared n-well beside the loads.

Three other ways were tried on the schematic in probe decks outside the repository before the series pair was chosen. A single accumulation capacitor from the output to cmfb_i gave 64 deg at tt but 55 deg at ff_hot, where its bias is smallest. Grounded capacitors of 1 pF and 3 pF per output gave 36 and 53 deg at code 15, because they only lower the crossing and load the filter's nodes. Shorter loads (L 0.5 um) raised the second pole but still needed 1 pF per output for 60 deg. A bias device of W 4 um in place of M25 and M26 lost 12 deg, through its larger gate capacitance.

## Hand analysis of the loop

`python3 -m gortunesizer.cmfb_hand sky130` takes gm and the capacitances of one unit of each device from an operating point of the schematic at tt, with the cmfb bench's 0.5 pF per output, and evaluates the two-pole formulas below. With m = 8 the mirror ratio of M9 and M10 to M20, C_out the capacitance of one output, C1 that of cmfb_o and C_c the Miller capacitance per output (the series pair less its shunt, M25's gate):

    f_u0 = m gm13 / (2 pi (C_out + (2m + 1) C_c))
    f_p2 = gm20 (C_out + (2m + 1) C_c) / (2 pi (C1 C_out + C_c (C1 + 2 C_out)))

With C_c = 0 these are the first cut's m gm13 / (2 pi C_out) and gm20 / (2 pi C1). The loop crosses unity where f_u0 / f falls to 1 with the pole at f_p2 taken in, and the phase margin is 90 deg less atan(f / f_p2). The RHP zero at m gm20 / (2 pi C_c) lies above 500 MHz and is left out.

At tt, code 15 (the worse code), gm13 is 77.0 uS and gm20 64.4 uS. The first cut is the netlist without the compensation group, as `tests/test_cmfb_hand.py` writes it, run with `--netlist`.

| | C_out fF | C1 fF | C_c fF | f_u0 MHz | f_p2 MHz | hand crossing MHz | hand PM deg | bench, schematic MHz / deg | bench, extracted MHz / deg |
|---|---|---|---|---|---|---|---|---|---|
| first cut | 517 | 364 | 0 | 189.7 | 28.2 | 70.5 | 21.8 | 66.7 / 20.8 | 55.1 / 16.0 |
| compensated | 546 | 423 | 147 | 32.3 | 68.8 | 29.7 | 66.7 | 27.2 / 65.5 | 23.4 / 60.8 |

At code 0 the hand formulas give 19.0 MHz and 69.7 deg for the compensated loop against 17.6 MHz and 68.3 deg on the schematic bench. `tests/test_cmfb_hand.py` holds the hand crossing within a factor of 1.5 of the bench at tt on the schematic, at both codes and for both netlists. The hand figures land 4 to 9 % above the bench. The schematic benches are `python3 -m gortunesizer.simulate sky130 benches/sky130/cmfb.sp --corner tt`, and the extracted figures come from `signoff run signoff/gm_sky130.toml` (first cut on main at dd3bafd, compensated cell at this change).

## Phase margin at every corner

Tian probe on the RC-extracted cell, `signoff run signoff/gm_sky130.toml`, deg:

| corner | first cut, code 0 | first cut, code 15 | compensated, code 0 | compensated, code 15 | crossing, code 15, MHz |
|---|---|---|---|---|---|
| tt | 18.1 | 16.0 | 63.8 | 60.8 | 23.4 |
| ss_cold | 18.1 | 16.3 | 63.8 | 61.0 | 23.7 |
| ss_hot | 18.3 | 16.3 | 63.6 | 60.5 | 21.6 |
| ff_cold | 18.3 | 16.1 | 64.2 | 61.2 | 24.6 |
| ff_hot | 18.4 | 16.2 | 63.9 | 60.7 | 22.3 |

Extraction costs about 5 deg at every corner, as it did in the first cut.

## Common-mode step

The cmfb_step bench repeats the probe of the cmfb bench and then steps vcm by 20 mV at 10 ns with the loop closed and 0.5 pF per output, at both codes, to 120 ns in steps of at most 1 ns. It writes the output common mode to its run folder. Its post command, `python3 -m gortunesizer.cmfb_step`, takes the overshoot (initial level before the step, final level the mean from 80 ns to 120 ns) and the overshoot of a two-pole loop of the same phase margin, zeta = tan(PM) sqrt(cos PM) / 2. The row `cmfb_step_agreement` of `signoff/gm_sky130.toml` holds the worse ratio of the two at 2 or less at tt and ss_cold, and the phase margin row holds the probe at all five corners. On the RC-extracted cell (`signoff run signoff/gm_sky130.toml --only spec`):

| corner | code 0, step % | code 0, two-pole % | code 15, step % | code 15, two-pole % | worse ratio |
|---|---|---|---|---|---|
| tt | 5.53 | 6.18 | 8.05 | 8.48 | 1.117 |
| ss_cold | 5.52 | 6.07 | 7.96 | 8.32 | 1.098 |

The step settles within about 50 ns. The high-pass of M25 and M26 with the capacitors leaves a slow part, which moves the level by 0.3 % of the step between 50 ns and 300 ns at code 15 on the schematic at tt (`python3 -m gortunesizer.simulate sky130 benches/sky130/cmfb_step.sp --corner tt` with the transient run to 300 ns in steps of at most 0.2 ns, file `build/sim/cmfb_step_tt/cmfb_step_code15.txt`). The final window starts once the ringing has died out, so it holds less of that slow part than the window from 200 ns to 300 ns that the bench used before, and the overshoot reads a little lower. The ratio moved from 1.078 to 1.117 at tt and from 1.074 to 1.098 at ss_cold on the RC-extracted cell (the same command at 3f3ac9c and at this change).

On the schematic the phase margin is 67 to 70 deg and the overshoot under 2 %, where a small difference in overshoot is a large ratio. There the ratio at tt reads 1.82 with the old window and time steps and 2.69 with the new ones (`python3 -m gortunesizer.simulate sky130 benches/sky130/cmfb_step.sp --corner tt`, then `python3 -m gortunesizer.cmfb_step build/sim/cmfb_step_tt --log cmfb_step_tt.out`), so the row is held on the extracted cell only. The Middlebrook double injection of `tests/cases/cmfb_middlebrook.sp` stays the check of the probe itself (`tests/test_benches.py`).

## What it costs

Figures of the RC-extracted cell, `signoff run signoff/gm_sky130.toml`, first cut on main at dd3bafd against this change:

| row | first cut | compensated |
|---|---|---|
| bandwidth at ss_hot, MHz | 94.63 | 94.46 |
| supply current at ff_cold, code 15, uA | 244.85 | 244.85 |
| output common-mode error at ss_cold, mV | 3.26 | 3.26 |
| PSRR at 1 MHz at ss_hot, dB | 61.6 | 49.1 |
| cell area, um^2 | 10767 | 12986 |

The PSRR falls because cmfb_i follows vdd, as it must to hold the load current, and the Miller capacitance now couples it into the outputs. The stretch row asks for 40 dB. The area grows by the capacitor row and the bias row, each as wide as the cell's floorplan of stacked arrays.

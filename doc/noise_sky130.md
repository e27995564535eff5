# Noise and branch currents of the SKY130 cell

The noise bench (`benches/sky130/noise.sp`) runs `.noise` on i_out through Hsense with Vid as the input source, at code 8, from 100 kHz to 10 MHz. It prints the input-referred density at 1 MHz as `vn_1mhz_nv` and writes the noise plot, with one vector for every noise generator, to `noise.raw` in its run folder. `python3 -m gortunesizer.noise_split RUN_FOLDER` reads that file and the netlist of the same run and sums the generators at 1 MHz by schematic device.

On the extracted netlist the devices are the fingers X0, X1, ... of `cells.spice`. The tool maps each one to its schematic device by model and terminal nets (the net name ahead of `__`), as in the FOLDED table of `gortunesizer/netlist.py`, with drain and source in either order. Resistor segments are joined into R1a, R1b and R2 through their unnamed inner nets. Transistors and resistors with every terminal on one rail are counted as dummies, and plain R elements between two pieces of one net are counted as wiring. An element that fits none of these rules stops the tool with its name.

Each device is referred to the input by the gain of the run at 1 MHz, onoise_spectrum over inoise_spectrum. The thermal column holds the thermal noise of the channel and of the device's own series and body resistances, and the flicker column the 1/f part. The gate-current parts of BSIM4 stay below 0.001 nV/rtHz in every run below and are left out.

## Split at 1 MHz on the extracted netlist

Runs: `signoff sim signoff/gm_sky130.toml noise --corner tt` and `--corner ss_hot`, each followed by `python3 -m gortunesizer.noise_split build/signoff/gm_sky130.sim.noise/spec/noise/CORNER`. Each `signoff sim` clears the run folders of other corners, so the split must be taken before the next corner is run. The cell is the one that the noise study carried (`doc/noise_study_sky130.md`).

Pairs are given together, as the root-sum-square of the two rows that the tool prints, and shares are of the total output noise power. Units are fingers, segments or wiring resistors of the extracted netlist.

tt, gain 92.72 uS:

| devices | units | nV/rtHz | share % | thermal nV/rtHz | flicker nV/rtHz |
|---|---|---|---|---|---|
| M3, M4 (diodes) | 12 | 66.0 | 55.6 | 52.7 | 39.8 |
| M5, M6 (outer pair) | 20 | 51.0 | 33.2 | 41.0 | 30.3 |
| M9, M10 (loads) | 16 | 22.8 | 6.7 | 21.2 | 8.5 |
| R1a, R1b | 8 | 15.0 | 2.9 | 15.0 | 0.0 |
| wiring | 10516 | 9.0 | 1.0 | 9.0 | 0.0 |
| M1, M2 (input pair) | 80 | 6.6 | 0.6 | 6.4 | 1.9 |
| M7, M8 (cascodes) | 8 | 0.8 | < 0.1 | 0.3 | 0.8 |
| tails, references, CMFB, R2, Rb, dummies | | 0.2 | < 0.01 | | |
| total (inoise_spectrum) | | 88.48 | | | |
| root-sum-square of all generators | | 88.48 | | | |

ss_hot, gain 87.44 uS:

| devices | units | nV/rtHz | share % | thermal nV/rtHz | flicker nV/rtHz |
|---|---|---|---|---|---|
| M3, M4 (diodes) | 12 | 72.0 | 56.7 | 60.4 | 39.2 |
| M5, M6 (outer pair) | 20 | 53.9 | 31.8 | 44.9 | 29.8 |
| M9, M10 (loads) | 16 | 24.6 | 6.6 | 23.1 | 8.5 |
| R1a, R1b | 8 | 17.3 | 3.3 | 17.3 | 0.0 |
| wiring | 10516 | 9.3 | 1.0 | 9.3 | 0.0 |
| M1, M2 (input pair) | 80 | 7.9 | 0.7 | 7.6 | 2.0 |
| M7, M8 (cascodes) | 8 | 0.9 | < 0.1 | 0.4 | 0.8 |
| tails, references, CMFB, R2, Rb, dummies | | 0.3 | < 0.01 | | |
| total (inoise_spectrum) | | 95.63 | | | |
| root-sum-square of all generators | | 95.63 | | | |

The limit of row 3 is 45 nV/rtHz. The cell misses it by a factor of 2.0 at tt and 2.1 at ss_hot. The schematic gives 86.95 nV/rtHz at tt (`python3 -m gortunesizer.simulate sky130 benches/sky130/noise.sp --corner tt`), so the extraction adds 1.5 nV/rtHz. The first cut of the cell gave 111.13 nV/rtHz at tt and 118.81 at ss_hot in the same runs.

## What dominates

M3 and M4 carry 56 to 57 % of the noise power at both corners. The noise current of a diode enters the same node as the signal current from M1 or M2, so it adds straight to the signal. It is referred to the input through the transconductance of the degenerated input stage, which is small by design, and it is mirrored into M5 and M6 at the same ratio as the signal. M5 and M6 add 32 to 33 %. Their noise current goes to the output directly and is referred to the input by the whole gm, which gives about 4kT gamma D / (gm Vov) for the thermal part, with D the degeneration voltage and Vov the overdrive of M5 and M6.

The four devices run at one density and at a length of 1.5 um, against 1 um and two densities in the first cut. Their flicker part fell from 83 to 50 nV/rtHz at tt, and it now lies below the thermal part at 1 MHz. The thermal part of M3 to M6 is 67 nV/rtHz at tt. It sets the floor of this topology, as the noise study shows.

The loads M9, M10 and the degeneration R1a, R1b follow with 7 % and 3 %. The tails, the references and the CMFB are common mode. Their share stays below 0.01 % on the extracted netlist, whose halves are not exactly equal. The noise voltage of the input pair falls with its large gm1, so M1 and M2 add under 1 %.

## Branch currents at ff_cold, code 15

Run: `python3 -m gortunesizer.simulate sky130 tests/cases/branch_currents.sp --corner ff_cold --param code=15`, on the schematic with the bias stand-in (`benches/sky130/bias_standin.spice`).

| branch | path from vdd | uA |
|---|---|---|
| tail 1 | M11 (16 units), R1a, R1b, M1, M2, M3, M4, R2 | 73.47 |
| output stacks | M9 (64.67) and M10 (64.67), M7, M8, M5, M6, tail 2 M12 (129.35) | 129.35 |
| CMFB | M19 (8.06) and M20 (8.14), M13 to M16, M17, M18 | 16.20 |
| ib1 reference | MB1, drawn by the stand-in's copy of the Rb current | 4.72 |
| ib2 reference | Iib2 into MB2 | 8.75 |
| cascode bias | Iibc into MC1, MC2 | 2.00 |
| iref | Iiref | 10.00 |
| sum of the branches | | 244.48 |
| vdd source | | 244.48 |

The branches add up to the vdd current, which stays 5.5 uA under the 250 uA limit of row 5 (5.2 uA on the extracted cell). The Rb branch (4.72 uA) is fed by the stand-in's ideal vref source and is not part of the vdd figure. The stand-in has no bias OTA and takes the DAC output and ibc from ideal sources. Whatever gm_bias draws beyond them (its Rb branch, its OTA and the reference sides of its mirrors) must fit into that margin at ff_cold.

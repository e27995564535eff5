# Layout of the SKY130 cell

`layout/sky130/gm_cell.tcl` draws gm_cell in Magic from `design/sky130/sizes.json`. Every device group sits in a row of its own, with a dummy unit at each end and a tap ring around the row. The NMOS rows are placed at the bottom, the resistors above them, the shared n-well with the tails, loads and plate bias above that, and the Miller plates and the input pair, each unit run in a well of its own, at the top. Every net leaves its row on a metal2 track and ends on a metal3 spine at the right.

## Rows

From the bottom row to the top row (D is a dummy, tied to the rail of its row on every terminal):

| row | units, left to right | ring |
|---|---|---|
| M7/M8 | D, MC1, M7, M8, MC2, D | substrate |
| M13-M16 | D, M13, M14, M16, M15, D | substrate |
| M12/MB2 | D, eight M12, M17, MB2, M18, eight M12, D | substrate |
| M3-M6 | D, M3 and M4 pairs spread among M5 and M6 pairs and mirrored, D | substrate |
| R1a/R1b | D, R2, R1a and R1b segments ABBA and mirrored, R2, D | substrate |
| M11/MB1 | D, eight M11, MB1, eight M11, D | n-tap |
| M9/M10 | D, M19, M9 and M10 ABBA and mirrored, M20, D | n-tap |
| M25/M26 | D, M25, M26, D | n-tap |
| M21-M24 | D, M21, M23, M24, M22, D, each in a well of its own | substrate |
| M1/M2 | D, M1 and M2 ABBA and mirrored, D, each run in a well of its own | substrate |

The dummies of the M21-M24 and M25/M26 rows were added with the check of every row. Their wells and terminals are on vdd, so LVS drops them and the circuit does not change. The cell area went from 22766 to 22894 um² (`signoff run signoff/gm_sky130.toml --only drc,lvs`, figure gm_cell.area_um2).

## Layout check

`layout/check_layout.py` reads the GDS with KLayout's Python module, extracts it, and names every device by its wiring (M7 is the NMOS with its gate on ibc and its drain on outp, M17 the NMOS on ib2 that feeds the source of M13, and so on). A row is found from its named devices, bounded by the nearest tap on either side. For every row it holds:

- **centroid offset**: the groups whose ratio sets a figure share one centroid, within 5 nm.
- **mirror symmetry**: for pairs of single units, each pair's centroid lies on the row's axis (the middle between the outer edges of its end units), within 5 nm, so both units see mirrored surroundings.
- **end dummies**: both end units are dummies, with every terminal on the row's rail and the width, length and finger count of the unit beside them.
- **guard ring**: one tap ring encloses every unit of the row with no gap.

| row | centroid groups | mirrored pairs |
|---|---|---|
| M1/M2 | M1, M2 | |
| M3-M6 | M3, M4, M5, M6 | |
| M9/M10 | M9, M10 | M19 and M20 |
| R1a/R1b | R1a, R1b | |
| M11/MB1 | M11, MB1 | |
| M12/MB2 | M12, MB2, M17 with M18 | M17 and M18 |
| M13-M16 | M13 with M15, M14 with M16 | M13 and M15, M14 and M16 |
| M7/M8 | | M7 and M8 |
| M21-M24 | | M21 and M22, M23 and M24 |
| M25/M26 | | |

`make check-layout` prints one line per row and item, then `layout check: PASS` or `FAIL`. `make` runs it before `signoff run` and stops on a failure. On the committed sizes every item passes, with every offset at 0.0 nm, 2 of 2 dummies and every ring closed.

## Pairs that are not common-centroid

Each of these devices is a single unit in `sizes.json`, so its row can place a pair as mirror images but never on one centroid, and a linear gradient across the row still reaches the pair's ratio:

- M7 and M8, the output cascodes (one unit of four fingers each). A mismatch moves the output resistance of one side only.
- M13 and M14, and M15 and M16, the two common-mode pairs. Each pair spans two neighbouring units, so a gradient gives the two pairs opposite offsets. The common-mode sense adds the currents of M13 and M15 against those of M14 and M16, and those sums share one centroid, so the gradient cancels in the output common mode.
- M17 and M18, the tails of the two common-mode pairs, placed on either side of MB2. Together they share the centroid of M12 and MB2.
- M19 and M20, the common-mode diodes, at the two ends of the load row.
- M21 to M24, the Miller plates. The path from outp (M21, M23) and the path from outn (M22, M24) are mirror images.

M25 and M26 hold the gates of the plates near vdd as long triode devices. Their ratio sets no figure, so their row is checked for dummies and ring only.

## Planted inputs

Each is drawn by Magic from a patch of the layout script and must fail the check in its own row (`tests/test_check_layout.py`):

| patch | what it does | failed items |
|---|---|---|
| `tests/faults/m1_unit_moved.patch` | the first M1 unit moved to the right-hand end | M1/M2 centroid offset |
| `tests/cases/r1_segments_swapped.patch` | the first R1a and R1b segments swapped | R1a/R1b centroid offset, 1200 nm |
| `tests/cases/m3_m5_units_swapped.patch` | the first M3 and M5 units swapped | M3-M6 centroid offset, 1429.3 nm |
| `tests/faults/tail2_dummy_dropped.patch` | the left dummy of the tail-2 row left out | M12/MB2 end dummies, 1 of 2 (left end: unit of M12, not a dummy), and M12/MB2 mirror symmetry, 1090 nm |
| `tests/cases/cmfb_ring_side_dropped.patch` | the left side of the ring around M13 to M16 erased | M13-M16 guard ring, open with a gap over 1 um (no tap ring encloses the array) |

The left dummy of the tail-2 row passes DRC and LVS (`signoff run signoff/gm_sky130.toml --only drc,lvs` on a patched copy), and the kit's models carry no stress parameters, so only the layout check sees it. On silicon the end unit of the 16:1 Ib2 mirror would lose its neighbouring poly, and Ib2 and gm at every code would carry a systematic error. It is also a fault of `signoff run` (`tail2_dummy_dropped`), with `m1_unit_moved`.

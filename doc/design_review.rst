Design review
=============

The design review of the plan gave findings DR-1 to DR-10 before design work, and the plan was changed as each fix says. A second reading of the plan gave five more cases, R2-1 to R2-5, which we took up with the first SKY130 cell. The review of that cell (main at 8ef6ac8) gave three more, R3-1 to R3-3, and the review after the noise study (main at dd3bafd) gave R4-1 to R4-3. The review after the sizer and the predictions (main at 3f3ac9c) gave R5-1 and R5-2, and DR-15 of the review of the second-kit plan is taken up with them. R6-1, the missing junction capacitance of the template schematic, was taken up with the Hdl21 generators (main at 5cfde9a). DR-11, DR-13 and DR-14 of the review of the second-kit plan were taken up with the sizer's readiness for a second kit, which sized the SKY130 cell again. Each row below gives the failing case, its severity, what the project did about it, and the test or run that covers it. A row marked ``open`` names the piece of work that will close it.

Unless a row says otherwise, a figure comes from ``signoff run signoff/gm_sky130.toml`` on the extracted gm_cell, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - The series form needs its inputs above vdd at ss_cold, so Ib1 starves and gm falls.
     - high
     - Fixed. The form study simulated the series, folded and level-shifted forms at ss_cold, ss_hot and ff_cold, and the folded form was laid out. The hand-carried cell took its inputs at vicm = 0.30 V once the noise study put M1 and M2 in wells of their own (0.2 V before), and its PMOS tail kept 88 mV above saturation at ss_cold on the schematic. ``gortunesizer size sky130`` now puts vicm at the top of its input window, 0.33 V, where the tail keeps 60 mV at ss_cold by the budgets (``doc/sizer.md``).
     - ``python3 studies/sky130/form_study/run_study.py``, and the tune bench at ss_cold (gm_max 108.7 uS on the RC-extracted cell)
   * - DR-2
     - The noise row is not closed by strong inversion and area of M3 to M6.
     - high
     - Studied, not closed. ``doc/noise_study_sky130.md`` records the inversion level of M3 to M6, their equal source degeneration, the series form, the level shift and further ideas. The cell that ``gortunesizer size`` sized gives 78.6 to 90.7 nV/rtHz on the RC-extracted cell (CI run at 2bf5788), worst at ss_hot, and the hand-carried cell gave 82.2 to 95.6 (104.4 to 118.8 before it). The sizer takes the least predicted noise among the levels and lengths of M3 to M6 that meet every other row. The best schematic figure, 41.5 nV/rtHz at ss_hot, came with source degeneration and missed the top of the tuning range and the linearity row. The row stays in ``signoff/pending``, and ``doc/noise_sky130.md`` gives the split by device.
     - the noise bench at ss_hot, and ``python3 studies/sky130/noise_study/run_study.py``
   * - DR-3
     - The supply current passes 250 uA at ff_cold and code 15.
     - high
     - Fixed for the cell with its bias stand-in. The mirrors into the cell run at 1:16. The sizer spends the supply row on Ib1 at ff_cold and code 15, holding the spec's 5 uA allowance for the bias block's amplifier and 1 % below the row: 247.4 uA by the budgets (``design/sky130/budgets.md``) and 241.9 uA on the RC-extracted cell (CI run at 2bf5788), which leaves 8.1 uA for that amplifier.
     - tune.idd_max_ua at ff_cold (241.9 uA, CI run at 2bf5788), ``tests/test_tune.py`` (the branches add up to the vdd current), and ``tests/test_budgets.py::test_branch_currents_against_the_schematic`` (the sizer's branch table against the schematic at ff_cold, code 15), and the supply row of ``gortunesizer check sky130`` (``tests/test_invariants.py::test_prediction_check_passes``)
   * - DR-4
     - R1 is only part of the degeneration, so r1_halved is caught at one corner only.
     - high
     - Fixed. The sizer sizes M1 for an R1 share of 0.76 or more at every corner and code 15, and prints the margin by which the r1_halved fault fails row 1: by the budgets the share is 0.760 at ss_hot and up to 0.790 at ff_cold, and gm at code 0 with R1 halved is 22.4 uS over the target at ss_hot, the least (``design/sky130/budgets.md``). The hand-carried cell had 0.756 at ss_hot. The r1_halved patch halves R1a and R1b only. With R1a and R1b doubled, gm at code 8 at tt falls to 0.579 of itself on the schematic, within 5 % of the 0.563 that equation (1) with its 2/gm1 term gives. The literal 0.5 is missed, and ``misses:r1_literal_half`` lists it.
     - the r1_halved fault, caught at all five corners (on the first cut, gm at code 0 from 108.9 uS at ss_hot to 128.8 uS at ff_cold on the RC-extracted cell; on the carried cell from 109.0 uS at ss_hot to 125.0 uS at ff_cold), and ``tests/test_tune.py`` (R1 share at ss_hot and ff_hot, ``tests/cases/branch_currents.sp`` at code 0), and ``tests/test_invariants.py::test_gm_follows_equation_1_when_r1_doubles``
   * - DR-5
     - Holding each output at vcm opens the CMFB loop, so idd and the common-mode error read false.
     - high
     - Fixed. The tune bench takes gm and idd through one 0 V source between outp and outn, and the supply row is the one current drawn from vdd.
     - ``tests/test_tune.py`` (idd rises with the code), and the tune bench
   * - DR-6
     - An inverted gain ratio escapes where Ib2 equals Ib1 at mid-tune.
     - medium
     - Fixed. ``gortunesizer check sky130`` holds predicted gm at codes 0, 8 and 15 at tt against the tune bench, each within 15 % on its own, apart from the six rows. The ``gain_ratio_inverted`` patch makes the predictor take gm3 / gm5. In the fault run and in ``tests/test_predict.py`` the check then fails on the gm-at-codes item for all three codes, and on the tuning range as well.
     - the gain_ratio_inverted fault (``signoff/gm_sky130.toml``), and ``tests/test_predict.py::test_inverted_gain_ratio_is_caught``
   * - DR-7
     - AC gm taken from the load capacitors misses the DC gm.
     - medium
     - Fixed. The ac bench takes gm_ac_us at 1 kHz through the differential short, then opens the short and takes only the shape of the curve from the load capacitors. gm_ac_us and gm_dc_us agree within 0.001 % at every corner (92.724 against 92.725 uS at tt), while the plateau of the load-capacitor curve reads 75.3 uS.
     - the ac and dc benches, and ``tests/test_invariants.py::test_ac_gm_equals_dc_gm`` (within 2 % at tt and ss_hot)
   * - DR-8
     - CI may run past its time on 2 cores.
     - medium
     - Measured. With the gm/ID tables of both kits built before the tests (ten corners, 780 s of ngspice and Python in all), the same run on f87baba took 22 min 53 s of wall time and 38.3 CPU-minutes of user time (spec 683 s, tests 217 s). With the common-mode step transients of the cmfb bench (R4-1), the same run on 7f1e613 took 10 min 48 s of wall time and 19.4 CPU-minutes of user time (spec 558 s). The latest two-core figures are in DR-15 (872 s at a9bd46e). One whole ``.ci/run`` on a clean clone, with ``../shared`` beside it, an empty HOME and every process it starts limited to two cores, took 10 min 23 s of wall time and 18.6 CPU-minutes of user time on e580f38, with all nine benches at the five corners, 30 offset samples and four fault runs (spec 537 s, tests 39 s). Before the benches, it took 1 min 39 s of wall time and 2.2 CPU-minutes on fc3fa40, with gm_cell extracted as RC and the tune bench as one sweep from starting guesses. That run sets up ``.venv``, builds the netlist and layout, runs the tests and the whole ``signoff run``, including the three fault runs. The same run on c1ab01b, with capacitance only and the older tune bench, took 1 min 44 s and 2.3 CPU-minutes.
     - ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone
   * - DR-9
     - Weak-inversion formulas understate D, the tuning law and the top current.
     - medium
     - In part. The tuning law is taken from simulation, and gm at code 8 is held against equation (6) with a window for 1/gm1 and moderate inversion. The budgets (``gortunesizer/budgets.py``) take gm, equation (10) and the branch currents from the gm/ID tables' own I-V laws rather than from weak-inversion formulas. On the carried cell's schematic they land 4.2 % above the dc bench on gm(0) at tt and ff_cold, 8 % and 12 % above it on the error of equation (10), and within 1 % of the supply current at ff_cold and code 15. ``gortunesizer size`` chooses D as the least that keeps the worst predicted linearity under 0.9 %, and the DAC base from the span at tt and the spread of gm at code 0 over corners (``doc/sizer.md``).
     - ``tests/test_tune.py`` (gm at code 8 is 0.77 of equation (6) at tt), ``tests/test_budgets.py``, and ``tests/test_invariants.py::test_prediction_check_passes`` (gm at codes 0, 8 and 15 and the span against the tune bench)
   * - DR-10
     - No release could be cut under the pending rule.
     - medium
     - Kept. ``signoff/pending`` names every row, cell and fault not yet built, and ``signoff lock`` checks it against the locked list.
     - ``signoff run`` (lock check)
   * - R2-1
     - The cascade row passes a folded cell whose output range and input range do not overlap.
     - high
     - Fixed in the bench. The cm bench takes the margin as the lower of the highest vcm and the highest vicm, less the higher of the lowest vcm and the lowest vicm. For the folded cell that is -468 mV at ss_cold (vicm up to 310 mV, vcm down to 777 mV), where the difference of the architecture's wording would read about +1.3 V. The row stays in ``signoff/pending``.
     - the cm bench, and ``tests/cases/cm_dc.sp`` for the ranges by DC sweeps
   * - R2-2
     - Only offset runs over mismatch, so a part that cannot reach 100 uS still passes.
     - high
     - Not built yet. An own fixed-seed mismatch run of gm_min, gm_max, Ib1 error and the DAC steps, held to the same limits, comes with the offset bench and the bias bench.
     - open: the offset and bias benches (pending rows of offset_sigma and the bias DAC)
   * - R2-3
     - vref has no value, and a 1.2 V bandgap does not fit the Rb branch.
     - high
     - Fixed. vref is 0.3 V on SKY130, in ``sizes.json`` and the README pin notes, and the tune bench uses it. The cell's ib1 diode sits at 0.52 V at ss_cold, which leaves about 0.2 V for the Rb branch NMOS.
     - ``tests/cases/branch_currents.sp`` at ss_cold and code 0 (ib1_v = 0.516 V)
   * - R2-4
     - The direction of iref is open, and one reading hides 10 uA from the supply row.
     - medium
     - Fixed in the pin notes. iref is drawn out of the gm_bias pin by the chip, so a bench returns its source to vss and the vdd source supplies the 10 uA. The tune bench stand-in draws the 10 uA from vdd. The bias block itself is not built yet.
     - the tune bench (idd includes iref)
   * - R2-5
     - The 1:8 tail mirrors overrun the supply budget, found only after layout.
     - high
     - Fixed. The branch table at ff_cold and code 15 was closed on the schematic before the layout, with mirrors of 1:16 into the cell and the CMFB tails taken from the ib2 mirror.
     - ``tests/cases/branch_currents.sp`` at ff_cold, code 15, and tune.idd_max_ua at ff_cold
   * - R3-1
     - ``make test`` on a clean clone with an empty HOME and no ``.venv`` stops with ``No module named pytest``, because only ``.ci/run`` installed pytest.
     - medium
     - Fixed. A Makefile target creates ``.venv`` and installs the project with the test packages pinned in ``pyproject.toml``, and both ``make`` and ``make test`` depend on it. ``.ci/run`` has no pip step of its own.
     - ``.ci/run``, which refuses to start if ``.venv`` exists and then calls ``make test`` on the clean clone
   * - R3-2
     - The specification asks for the cell to be re-simulated after RC extraction, and ``signoff`` extracted capacitance only.
     - high
     - Fixed. gm_cell has ``parasitics = "rc"`` (20,711 wiring resistors). Against capacitance only, gm fell by 1.1 % (code 0, ss_cold) to 2.6 % (code 15, ff_hot), and the high-end margin at ss_hot fell from 3.8 uS to 1.9 uS (clean-clone ``.ci/run`` of 8ef6ac8 against that of 40098c7). The tune bench was rewritten as one DC sweep with starting guesses from ``design/sky130/nodeset.spice``, because on the RC netlist each operating point from zero took about 400 Newton iterations and the old bench ran for 29 minutes of signoff's 30-minute limit (``signoff run signoff/gm_sky130.toml --only pex,spec`` with RC and the old bench, 1766 s of spec time).
     - ``signoff run signoff/gm_sky130.toml`` (pex with resistors, tune bench at all five corners), and ``tests/test_nodeset.py`` (the guesses leave the tune figures within 0.1 %)
   * - R3-3
     - A layout fault that moved one M1 unit to the end of the input array (D M2 M2 M1 M1 ... M2 M2 M1 M1 D) passed DRC, LVS and every tune row, although the pair was no longer common-centroid.
     - high
     - Fixed. ``layout/check_layout.py`` extracts the GDS with KLayout, names the devices by their wiring, and checks the centroids of M1/M2, M3 to M6, M9/M10 and R1a/R1b, the dummies at both ends and the closed guard rings. The case is the planted fault ``m1_unit_moved``, which the check fails with the M1 and M2 centroids 8.18 um apart.
     - ``make``, which runs the layout check before ``signoff run`` (R4-3), the fault ``m1_unit_moved`` of ``signoff run``, and ``tests/test_check_layout.py``
   * - R4-1
     - The common-mode loop has 16.0 to 16.3 deg of phase margin at every corner on the RC-extracted cell, code 15 the worse, because its second pole at cmfb_o (M20 driving the gates of M9, M10 and M20) lies below its crossing. A filter made from the cell would ring in common mode.
     - high
     - Fixed. A Miller capacitance from each output to cmfb_i splits the poles. Each is two pfet_01v8 accumulation capacitors in series (M21 and M23, M22 and M24), whose gates are held at vdd by long triode devices (M25, M26), so that every plate keeps 0.81 V or more at every corner and code. The phase margin is 60.5 to 61.2 deg at code 15 and 63.6 to 64.2 deg at code 0 on the RC-extracted cell. The supply current is unchanged, the bandwidth at ss_hot moves from 94.63 to 94.46 MHz, and the PSRR at ss_hot falls from 61.6 to 49.1 dB (``doc/cmfb_sky130.md``).
     - the cmfb bench at every corner, the cmfb_step bench at tt and ss_cold with the row ``cmfb_step_agreement`` (worse ratio 1.098 to 1.117 since the step was shortened for CI time, DR-15; 1.13 to 1.15 at five corners before), and ``tests/test_cmfb_hand.py`` (hand crossing within 1.5 times the bench at tt on the schematic)
   * - R4-2
     - The noise study gave the thermal noise of M3 to M6 as 8 k T gamma (gm/ID) I5 (1 + r) / gm^2 and fitted gamma = 0.49. With gm taken through the differential short, each device's drain noise reaches the short halved, so the factor is 2 and the fit gives gamma = 1.95.
     - medium
     - Fixed in ``doc/noise_study_sky130.md``. The conclusion that row 3 is out of reach in this topology stands on the corrected numbers: M3 to M6 would need gm/ID of 5.0 (4.3 with the kit's gamma) to reach 39.5 nV/rtHz.
     - ``tests/test_kit_gamma.py``, which runs one nfet_01v8 unit at 70 C (gamma 2.27) and holds the study's fit within 20 % of it
   * - R4-3
     - Three of five random layout faults (a gap in the input pair's ring, the first R1a and R1b segments swapped, the first M3 and M5 units swapped) passed ``signoff run`` and were caught only by ``make check-layout``, which ``make`` did not run.
     - high
     - Fixed. ``make`` runs the layout check before ``signoff run`` and stops on its failure. The swapped R1 segments fail the check with the R1a and R1b centroids 1200 nm apart, and the swapped M3 and M5 units with 2858.7 nm.
     - ``make`` (the README's main command and CI), and ``tests/test_check_layout.py`` with the planted inputs ``tests/cases/r1_segments_swapped.patch`` and ``tests/cases/m3_m5_units_swapped.patch``
   * - R5-1
     - A random draw of five layout faults left one uncaught: the left dummy of the tail-2 row (M12, M17, MB2, M18) taken out of the layout script. DRC, LVS and the layout check passed it, because the check looked only at the M1/M2, M3 to M6, M9/M10 and R1a/R1b rows, and the kit's models carry no stress parameters. A missing side of the ring around M13 to M16 would have passed for the same reason. On silicon the end unit of the 16:1 Ib2 mirror would lose its neighbouring poly, and gm at every code would carry a systematic error.
     - high
     - Fixed. ``layout/check_layout.py`` names every device of the cell by its wiring and checks every row that the Magic script draws: the centroids of the tail mirrors with their reference diodes, of M17 with M18 against MB2, and of the two sides of the common-mode pairs, the mirror symmetry of the pairs of single units (M7/M8, M13 to M16, M17/M18, M19/M20, M21 to M24), the end dummies against the unit beside them, and the ring. The Miller plate row and the plate bias row got dummies, which LVS drops. ``doc/layout_sky130.md`` lists the pairs that are not common-centroid and why. The dropped tail-2 dummy fails the check on the end dummies and the mirror symmetry of M17/M18 (1090 nm) of row M12/MB2, and the open ring fails the ring of row M13-M16.
     - ``tests/test_check_layout.py`` (the two planted inputs, the mirror limit at 5 and 10 nm, the worse pair in both orders), the fault ``tail2_dummy_dropped`` of ``signoff run``, and ``make``, which runs the check before sign-off
   * - R5-2
     - The ac bench read 2034 MHz at ss_hot on the extracted cell (1817.5 MHz once every row had its dummies, CI run at d24f492), because \|Gm\| falls to a shelf at 72 to 81 % of its plateau and crosses the -3 dB line only far above it. The cause is a right-half-plane zero just above the n3 pole: M1 and M2 inject gate current into n3 and n4 through their drain-side capacitances (the gate-drain overlap, the channel's drain-gate coupling and the junction to their own well, which follows the gate through s1). A gm-C filter at a few MHz sees the excess phase of Gm, 11.6 to 17.0 deg at 10 MHz, and the -3 dB figure hides it.
     - medium
     - Measured, not a row yet. The ac bench also prints the -1 dB point, the shelf level and the excess phase at 1 and 10 MHz through the short (``doc/sizer.md``, Bandwidth on the extracted cell). They gate nothing until the filter's specification uses them. ``misses:bandwidth_diode_pole`` names the cause, and the single-pole prediction stays a listed miss.
     - ``tests/test_benches.py::test_excess_phase_against_n3_pole_and_pair_zero`` (hand excess phase at 10 MHz from the n3 pole and the pair's zero within 20 % of the bench at tt on the schematic), and the ac bench at every corner
   * - DR-15
     - CI runs out of time before the plan does. ``.ci/run`` took 2154 s on two cores at 3f3ac9c for SKY130 alone (gm/ID tables about 450 s, tests 299 s, ``gortunesizer size`` about 200 s, spec check 1127 s), and the SG13G2 cell, the bias block, the SG13G2 layout and the filter still have to fit in 60 minutes. A run of the same commit on a loaded machine took 3341 s.
     - medium
     - Fixed for this step, with no row, corner or sample of the limits file dropped. The common-mode step has a bench of its own, ``cmfb_step``, at tt and ss_cold as the project's row asks, run to 120 ns in steps of at most 1 ns (300 ns and 0.2 ns at five corners before). The cm ramps take one point per 20 mV and the dr transients run to 1.2 us in 20 ns steps. Each moved its row's figure by less than a tenth of its distance to the limit at tt and the worst corner (README, table of the benches' steps). The gm/ID tables run one noise analysis a gate voltage into a file of its own, with one gate node per device and length, for 35 % of their CPU time and equal tables to solver rounding (``doc/gmid.md``). The sizer keeps its table lookups and operating points and writes the same files. The tests run one pytest worker per core. The whole run on a clean clone took 1240 s (20.7 min) at 7fef428: set-up 41 s, tables 248 s, tests 134 s, sizer 61 s, predictions 3 s, layout check, LVS, DRC and extraction 19 s, spec check 643 s, faults 91 s. With the Hdl21 venv and the netlist tests of R6-1 the same run took 1424 s (23.7 min) at 59c595e: set-up 36 s, Hdl21 venv 45 s, tables 247 s, tests 203 s, sizer, predictions, layout and layout check 67 s, LVS, DRC and extraction 19 s, spec check 691 s, faults 125 s. With the cell sized again under the bandwidth rule of DR-14 (fewer units in M1 to M6), the same two-core run took 1349 s (22.5 min) at 520750a: tests 183 s, spec check 586 s, faults 84 s, LVS, DRC and extraction 42 s, and 454 s for set-up, the two venvs, the tables, the sizer, the predictions and the layout with its check. The SKY130 sign-off with its faults took 712 s, within its 13-minute allowance. The same cell, with the form choice of the sizer and the tests of the series form added, took 872 s (14.5 min) at a9bd46e: tests 116 s, spec check 430 s, faults 61 s, LVS, DRC and extraction 24 s, and the rest for set-up, the two venvs, the tables, the sizer, the predictions and the layout with its check. The spec check's CPU time splits as cmfb 122 s, cmfb_step 129 s, dr 333 s, cm 307 s, offset 213 s and the rest under 300 s together (run folders of a ``signoff run --only spec`` on two shared cores at c7e7971).
     - ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone, before at 3f3ac9c and after at 7fef428, 59c595e, 520750a and a9bd46e, and ``tests/test_cmfb_step.py`` (the final window's bounds)
   * - R6-1
     - The template schematic carried W, L and nf only, so SKY130's model took the drain and source areas and perimeters as zero and the schematic simulated without junction capacitance, while the extracted cell has it. The benches and the prediction check on the schematic therefore read a cell faster than the one laid out: at ss_hot the shelf of \|Gm\| past the pair's zero sat at 62.5 % of its plateau against the extracted cell's 73.4 %, and the -1 dB point at 50.7 MHz against 60.4 MHz.
     - medium
     - Fixed. The schematic comes from the Hdl21 generator, which writes sky130-hdl21's areas and perimeters, and these equal Magic's extraction of the layout on every terminal net of every transistor group (``doc/netlist.md``). The template writes the same. At ss_hot the shelf is now 76.4 % and the -1 dB point 68.4 MHz. gm, supply current and noise moved by 0.1 % or less, the CMFB phase margin fell by 0.7 deg, and the schematic has no -3 dB point below 10 GHz.
     - ``studies/sky130/diffusion_study/run_study.py --corner ss_hot`` (before and after), ``studies/sky130/diffusion_study/layout_diffusion.py`` after ``signoff extract signoff/gm_sky130.toml gm_cell``, and ``tests/test_netlist.py::test_diffusion_of_every_transistor`` and ``test_both_writers_agree_device_by_device``
   * - DR-11
     - The SG13G2 cell would be sized with the single-pole bandwidth budget. The sizer held the hand pole of n3 to the row, which lay 2 times under the SKY130 schematic (62.6 against 126.4 MHz at ss_hot on the template's schematic). With SG13G2's 100 MHz row that rejects the long, low-flicker M3 to M6 that its noise row needs.
     - high
     - Fixed on SKY130 before SG13G2 is sized. ``gortunesizer/bandwidth.py`` solves the half circuit of s1, n3 and d5 with the input pair's right-half-plane zero, from the tables' charges, overlaps and junctions, and reads the ac bench's four figures off it. The sizer, the predictor and the check use it in place of the pole (``doc/sizer.md``, Bandwidth model). On the re-sized SKY130 schematic it lies within 3.5 % of the bench on all four figures at tt and ss_hot.
     - ``tests/test_bandwidth.py`` (the model against the ac bench at tt and ss_hot, hand cases of one pole and one zero), ``tests/test_predict.py`` and ``gortunesizer check sky130`` (six of six rows within 15 %)
   * - DR-13
     - A split tail 1 makes its noise and mismatch differential. Each tail half's noise current enters the input as i_n R1a, and a current mismatch between the halves gives an offset of dI R1a.
     - high
     - Fixed in the budgets. ``python3 -m gortunesizer.budgets KIT --forms`` counts both tail halves in the split form's noise and its offset (``doc/sizer.md``, Noise and offset of the split form). On the SKY130 cell sized with the bandwidth rule each half adds 18.9 nV/rtHz at ss_hot, and 1 % between the halves gives 2.08 mV of offset. No cell of the split form is sized yet.
     - ``tests/test_forms.py::test_split_tail_noise_by_hand`` (4 k T gamma gm of a half times R1a within 3 % at ss_hot)
   * - DR-14
     - The -3 dB figure sat on a cliff. On the extracted SKY130 cell \|Gm\| rested on a shelf at 72 to 82 % of its plateau, just above 70.7 %, so the row read 1817.5 MHz at ss_hot, and the bandwidth model put the shelf 0.86 dB above the line at ss_hot and 0.56 dB at ff_hot.
     - medium
     - Fixed. The sizer keeps the model's shelf at least 1 dB from the -3 dB line at every corner, all on one side, and the -3 dB point at 1.15 times the row (``sizer.bandwidth_rule``). SKY130 was sized again: the shelf now lies 3.2 to 4.4 dB under the line on the extracted cell, and the row reads 72.69 MHz at ss_hot against 50 MHz, with every row met before still met (``doc/sizer.md``, Before and after the bandwidth rule). The check compares the -3 dB point, the -1 dB point, the shelf and the excess phase at 10 MHz.
     - ``tests/test_sizer.py`` (each limit of the rule one step past, corners in both orders, a garbled shelf), ``tests/test_predict.py`` (the four figures, bounds on either side), and the ac bench at every corner in ``signoff run``

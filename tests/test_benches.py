import json
import math
import re
from pathlib import Path

import pytest

from gortunesizer import cmfb_step, simulate, spice
from gortunesizer.corners import header

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches/sky130"
CASES = ROOT / "tests/cases"
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
SEED = 1


def simulate_at_tt(folder, deck, **options):
    return simulate.run("sky130", deck, "tt", folder, netlists=[SCHEMATIC], **options)


def variant(folder, deck, name, *edits):
    # every edit must hit, so a bench that changes under the test fails here and not later
    text = Path(deck).read_text()
    for old, new in edits:
        assert old in text, f"{deck}: '{old.strip()}' not found"
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def columns(path):
    return [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Runs each deck at most once for the whole module and keeps its folder."""
    top = tmp_path_factory.mktemp("benches")
    done = {}

    def run(name, deck, **options):
        if name not in done:
            done[name] = (simulate_at_tt(top / name, deck, **options), top / name)
        return done[name]

    return run


# LINEARITY
def equation_10(folder):
    near = columns(folder / "dc_near.txt")
    sweep = columns(folder / "dc_sweep.txt")
    assert len(near) == 3 and len(sweep) == 61
    gm0 = (near[2][1] - near[0][1]) / (near[2][0] - near[0][0])
    zero = near[1][1]
    errors = {round(volts * 1e3): 100 * (amps - zero - gm0 * volts) / (gm0 * volts)
              for volts, amps in sweep if abs(volts) > 0.0025}
    return gm0, errors


def test_linearity_against_equation_10(runs):
    figures, folder = runs("dc", BENCHES / "dc.sp")
    gm0, errors = equation_10(folder)
    worst = max(abs(error) for error in errors.values())
    print(f"gm(0): bench {figures['gm_dc_us']:.4f} uS, test {gm0 * 1e6:.4f} uS")
    print(f"linearity error: bench {figures['lin_err_pct']:.5f} %, test {worst:.5f} %")
    print(f"at +150 mV: bench {figures['err_150mv_pct']:.5f} %, test {errors[150]:.5f} %; "
          f"at -150 mV: bench {figures['err_m150mv_pct']:.5f} %, test {errors[-150]:.5f} %")

    # Both read the same sweep and agree to rounding, and 0.1 % of the value still catches
    # a wrong step in gm(0). The two ends and the current at v_id = 0 differ from their
    # mirror images only on a mismatch sample, which the worse-half test below runs.
    assert len(errors) == 60
    assert figures["gm_dc_us"] == pytest.approx(gm0 * 1e6, rel=1e-3)
    assert figures["lin_err_pct"] == pytest.approx(worst, rel=1e-3)
    assert figures["err_150mv_pct"] == pytest.approx(errors[150], rel=1e-3)
    assert figures["err_m150mv_pct"] == pytest.approx(errors[-150], rel=1e-3)



def test_linearity_settled_by_newton(tmp_path):
    # The bench's reltol must leave the figure where a far tighter one puts it. The default
    # of 1e-3 moved it by 0.023 points at ss_hot on the schematic.
    deck = variant(tmp_path, BENCHES / "dc.sp", "dc_tighter", ("option reltol=1e-5\n", "option reltol=1e-7\n"))
    bench = simulate.run("sky130", BENCHES / "dc.sp", "ss_hot", tmp_path / "bench", netlists=[SCHEMATIC])
    tighter = simulate.run("sky130", deck, "ss_hot", tmp_path / "tighter", netlists=[SCHEMATIC])
    print(f"lin_err at ss_hot: bench {bench['lin_err_pct']:.5f} %, reltol 1e-7 {tighter['lin_err_pct']:.5f} %")
    assert bench["lin_err_pct"] == pytest.approx(tighter["lin_err_pct"], abs=0.005)


# BANDWIDTH
def units(group):
    names = spice.instances(SCHEMATIC.read_text(), "gm_cell")
    return sum(1 for name in names if re.fullmatch(rf"x{group.lower()}_\d+", name))


def group_counts():
    m1, m3, m5 = units("M1"), units("M3"), units("M5")
    counts = json.loads((ROOT / "design/sky130/sizes.json").read_text())["devices"]
    assert (m1, m3, m5) == tuple(counts[name]["count"] for name in ("M1", "M3", "M5"))
    return m1, m3, m5


def n3_pole(unit):
    m1, m3, m5 = group_counts()

    # The gate-drain overlap of M3 joins n3 to itself and is left out.
    conductance = m3 * (unit["m3_gm"] + unit["m3_gds"]) + m1 * unit["m1_gds"]
    capacitance = (m3 * (unit["m3_cgg"] + unit["m3_cgso"] + unit["m3_cgbo"] + unit["m3_capbd"])
                   + m5 * (unit["m5_cgg"] + unit["m5_cgso"] + unit["m5_cgdo"] + unit["m5_cgbo"])
                   + m1 * (unit["m1_capbd"] + unit["m1_cgdo"]))
    print(f"n3: {conductance * 1e6:.1f} uS over {capacitance * 1e15:.1f} fF")
    return conductance / (2 * math.pi * capacitance) / 1e6


# listed in signoff/pending as misses:bandwidth_diode_pole
@pytest.mark.xfail(strict=True, reason="the input pair's right-half-plane zero lifts the -3 dB point past 1.25 times "
                   "the single pole of n3")
def test_bandwidth_against_diode_pole(runs):
    figures, _ = runs("ac", BENCHES / "ac.sp")
    unit, _ = runs("poles", CASES / "gm_poles.sp")
    _, _, m5 = group_counts()
    diode_mhz = n3_pole(unit)

    # cascode source d5: M7 with its body effect against the drains of M5 and the source of M7
    cascode = unit["m7_gm"] + unit["m7_gmbs"]
    loading = m5 * (unit["m5_capbd"] + unit["m5_cgdo"]) + unit["m7_cgg"] + unit["m7_cgso"] + unit["m7_capbs"]
    cascode_mhz = cascode / (2 * math.pi * loading) / 1e6

    print(f"n3 pole {diode_mhz:.1f} MHz")
    print(f"d5: {cascode * 1e6:.1f} uS over {loading * 1e15:.1f} fF, pole {cascode_mhz:.1f} MHz")
    print(f"shelf {figures.get('shelf_pct')} % of the plateau past the -1 dB point at {figures.get('bw1db_mhz')} MHz")

    # n3 sets the bandwidth. The hand sum counts the whole intrinsic gate charge of M3 although
    # its drain takes part of it, so the pole reads about 10 % low. A window of 0.8 to 1.25
    # fails a bandwidth off by 2 either way.
    assert cascode_mhz > 5 * diode_mhz
    assert "bw_mhz" in figures, (f"the ac bench printed no bw_mhz: |Gm| stays above the -3 dB line "
                                 f"up to {figures['bw_beyond_mhz']:g} MHz")
    print(f"bw_mhz {figures['bw_mhz']:.1f} MHz, ratio to the n3 pole {figures['bw_mhz'] / diode_mhz:.3f}")
    assert 0.8 <= figures["bw_mhz"] / diode_mhz <= 1.25


# EXCESS PHASE
def test_excess_phase_against_n3_pole_and_pair_zero(runs):
    figures, _ = runs("ac", BENCHES / "ac.sp")
    unit, _ = runs("poles", CASES / "gm_poles.sp")
    m1, _, _ = group_counts()
    pole_mhz = n3_pole(unit)

    # degenerated half of the input pair, c1 at ground for the differential signal
    r1 = unit["r1_drop"] / (m1 * abs(unit["m1_id"]))
    gm, gds = m1 * unit["m1_gm"], m1 * unit["m1_gds"]
    total = 1 / r1 + gm + gds
    follower = gm / total
    channel = (gm + gds) / total
    pair_gm = gm / (1 + (gm + gds) * r1)

    # Whatever reaches n3 from M1 is its gate current less the current that R1 takes from s1.
    # Expanded to first order in frequency, the part in quadrature is a capacitance Cf whose
    # current leads the gate while the resistive current falls, so the zero lies in the right
    # half-plane. The charges are dQ/dV as ngspice gives them, so cdg, csg and cbg are negative.
    source_charge = m1 * (unit["m1_cgso"] + unit["m1_cgbo"] - unit["m1_csg"] - unit["m1_cbg"])
    feedthrough = (m1 * (unit["m1_cgdo"] - (1 - follower) * unit["m1_cdg"] + follower * unit["m1_cdd"]
                         + follower * (1 - channel) * unit["m1_capbd"])
                   + channel * (1 - follower) * source_charge)
    zero_mhz = pair_gm / (2 * math.pi * feedthrough) / 1e6

    hand = math.degrees(math.atan(10 / pole_mhz) + math.atan(10 / zero_mhz))
    left_half = math.degrees(math.atan(10 / pole_mhz) - math.atan(10 / zero_mhz))
    print(f"s1: R1 {r1 / 1e3:.3f} kOhm, follower gain {follower:.4f}, Gm1 {pair_gm * 1e6:.2f} uS")
    print(f"Cf {feedthrough * 1e15:.1f} fF, of which {source_charge * channel * (1 - follower) * 1e15:.1f} fF "
          f"through the gate charge at s1")
    print(f"n3 pole {pole_mhz:.1f} MHz, zero {zero_mhz:.1f} MHz")
    print(f"excess phase at 10 MHz: bench {figures['exph_10mhz_deg']:.2f} deg, hand {hand:.2f} deg "
          f"(with the zero in the left half-plane {left_half:.2f} deg)")

    # Cf off by 2 either way, or the zero in the left half-plane, falls outside 20 %.
    assert feedthrough > 0
    assert figures["exph_10mhz_deg"] == pytest.approx(hand, rel=0.2)


# PHASE MARGIN
def test_phase_margin_against_middlebrook(runs):
    tian, _ = runs("cmfb", BENCHES / "cmfb.sp")
    middlebrook, _ = runs("middlebrook", CASES / "cmfb_middlebrook.sp")
    print(f"code 0 pm: Tian {tian['pm_code0_deg']:.3f} deg, Middlebrook {middlebrook['pm_deg']:.3f} deg")
    print(f"code 0 ugf: Tian {tian['ugf_code0_mhz']:.3f} MHz, Middlebrook {middlebrook['ugf_mhz']:.3f} MHz")

    # Both probes give the same return ratio of this loop, and agree to 1e-4 deg here;
    # the window leaves room for solver noise and catches a wrong sign or formula.
    assert tian["pm_code0_deg"] == pytest.approx(middlebrook["pm_deg"], abs=0.2)
    assert tian["ugf_code0_mhz"] == pytest.approx(middlebrook["ugf_mhz"], rel=5e-3)


# COMMON-MODE STEP
def circuit_and_probe(deck):
    """The deck's circuit without its title and vcm source, and its probe."""
    text = deck.read_text()
    start = text.index(".control\n")
    end = text.index("\n* COMMON-MODE STEP\n") if "COMMON-MODE STEP" in text else text.index("\n.endc\n")
    circuit = [line for line in text[:start].splitlines()[1:] if not re.match(r"(\* vcm steps|Vcm )", line)]
    return circuit, text[start:end].rstrip()


def test_step_bench_holds_the_cmfb_probe():
    # The step bench repeats the probe for its post command, which must see the phase margin
    # that the cmfb bench signs off.
    assert circuit_and_probe(BENCHES / "cmfb_step.sp") == circuit_and_probe(BENCHES / "cmfb.sp")


def test_step_against_the_probe(runs):
    probe, _ = runs("cmfb", BENCHES / "cmfb.sp")
    step, folder = runs("cmfb_step", BENCHES / "cmfb_step.sp")
    figures = cmfb_step.figures(folder, "cmfb_step_tt.out")
    times, _ = cmfb_step.read_step(folder / "cmfb_step_code15.txt")
    print(f"step: {figures}")
    assert times[-1] == pytest.approx(cmfb_step.FINAL_END, rel=1e-6)

    # The row is held on the extracted cell only. On the schematic the margin is near 70 deg and
    # the overshoot under 2 %, where the ratio is large and says little (2.69 at tt).
    ratios = []
    for code in cmfb_step.CODES:
        assert step[f"pm_code{code}_deg"] == pytest.approx(probe[f"pm_code{code}_deg"], abs=1e-6)
        two_pole = cmfb_step.two_pole_overshoot_pct(step[f"pm_code{code}_deg"])
        assert figures[f"two_pole_code{code}_pct"] == pytest.approx(two_pole, rel=1e-9)
        measured = figures[f"overshoot_code{code}_pct"]
        ratios.append(max(measured / two_pole, two_pole / measured))
    assert figures["step_ratio"] == pytest.approx(max(ratios), rel=1e-9)


# DYNAMIC RANGE
def ladder(log):
    """The amplitude and THD table that dr.sp prints, rows that were run only."""
    rows = re.findall(r"^(\d+)\t(\S+)\t(\S+)\t$", log, re.M)
    assert len(rows) == 6, log[-2000:]
    return [(float(amplitude), float(thd)) for _, amplitude, thd in rows if float(thd) > 0]


def thd_by_dft(folder):
    samples = [(t, amps) for t, amps in columns(folder / "dr_tran.txt") if 0.2e-6 - 1e-12 < t < 1.2e-6 - 1e-12]
    assert len(samples) == 50

    def harmonic(h):
        real = sum(amps * math.cos(2 * math.pi * h * 1e6 * t) for t, amps in samples)
        imaginary = sum(amps * math.sin(2 * math.pi * h * 1e6 * t) for t, amps in samples)
        return math.hypot(real, imaginary)

    return 100 * math.sqrt(sum(harmonic(h) ** 2 for h in range(2, 10))) / harmonic(1)


def trapezoid_noise_uv(folder):
    spectrum = columns(folder / "dr_noise.txt")
    assert spectrum[0][0] == pytest.approx(1e3) and spectrum[-1][0] == pytest.approx(2e7, rel=0.01)
    power = sum((high[0] - low[0]) * (low[1] ** 2 + high[1] ** 2) / 2 for low, high in zip(spectrum, spectrum[1:]))
    return math.sqrt(power) * 1e6


# The mismatch sample gives the THD a second harmonic, which the symmetric cell lacks.
@pytest.mark.parametrize("mismatch", [False, True], ids=["nominal", "mismatch"])
def test_dynamic_range_against_its_parts(runs, mismatch):
    figures, folder = runs(f"dr_{mismatch}", BENCHES / "dr.sp", mismatch=mismatch, seed=SEED)
    steps = ladder((folder / "dr_tt.out").read_text())
    (low, low_thd), (high, high_thd) = steps[-2:]
    vmax_mv = 1e3 * low * (high / low) ** (math.log(1 / low_thd) / math.log(high_thd / low_thd)) / math.sqrt(2)
    dr_db = 20 * math.log10(figures["vmax_mv"] * 1e-3 / (figures["vn_uv"] * 1e-6))
    noise_uv = trapezoid_noise_uv(folder)
    thd = thd_by_dft(folder)
    print(f"ladder {steps}")
    print(f"dr_db: bench {figures['dr_db']:.4f} dB, from its parts {dr_db:.4f} dB")
    print(f"vmax: bench {figures['vmax_mv']:.3f} mV, test {vmax_mv:.3f} mV")
    print(f"noise 1 kHz to 20 MHz: bench {figures['vn_uv']:.3f} uV, trapezoid {noise_uv:.3f} uV")
    print(f"THD of the last run: bench {high_thd:.5f} %, DFT {thd:.5f} %")

    # ngspice integrates the noise as power laws between points and the trapezoid runs
    # a little high on the falling flicker part; they differ by 0.004 % here.
    assert low_thd <= 1 < high_thd
    assert figures["dr_db"] == pytest.approx(dr_db, abs=0.01)
    assert figures["vmax_mv"] == pytest.approx(vmax_mv, rel=1e-3)
    assert figures["vn_uv"] == pytest.approx(noise_uv, rel=1e-3)
    assert high_thd == pytest.approx(thd, rel=1e-4)


# OFFSET
def test_offset_against_bisection(runs):
    bench, _ = runs("offset_mismatch", BENCHES / "offset.sp", mismatch=True, seed=SEED)
    search, _ = runs("search_mismatch", CASES / "offset_search.sp", mismatch=True, seed=SEED)
    print(f"offset, seed {SEED}: bench {bench['vos_mv'] * 1e3:.3f} uV, bisection {search['vos_mv'] * 1e3:.3f} uV")
    assert bench["vos_mv"] == pytest.approx(search["vos_mv"], abs=0.01)


def test_offset_sample_stands_clear_of_the_window(runs):
    bench, _ = runs("offset_mismatch", BENCHES / "offset.sp", mismatch=True, seed=SEED)
    assert abs(bench["vos_mv"]) > 1


def test_mismatch_option(runs, tmp_path):
    bench = BENCHES / "offset.sp"
    assert simulate.deck("sky130", bench, "tt", [SCHEMATIC]).startswith(
        bench.read_text().splitlines()[0] + "\n" + header("sky130", "tt"))
    text = simulate.deck("sky130", bench, "tt", [SCHEMATIC], mismatch=True, seed=7)
    assert header("sky130", "tt", True, 7) in text and ".option seed=7" in text

    nominal, _ = runs("offset", bench)
    first, _ = runs("offset_mismatch", bench, mismatch=True, seed=SEED)
    second = simulate_at_tt(tmp_path / "second", bench, mismatch=True, seed=SEED + 1)
    print(f"offset: no mismatch {nominal['vos_mv']:.2e} mV, seed {SEED} {first['vos_mv']:.3f} mV, "
          f"seed {SEED + 1} {second['vos_mv']:.3f} mV")
    assert abs(nominal["vos_mv"]) < 1e-3
    assert abs(first["vos_mv"] - second["vos_mv"]) > 0.1


# COMMON MODE
def test_common_mode_ramps_against_dc_sweeps(runs):
    ramps, _ = runs("cm", BENCHES / "cm.sp")
    sweeps, _ = runs("cm_dc", CASES / "cm_dc.sp")
    names = ("vcm_lo_mv", "vcm_hi_mv", "vicm_lo_mv", "vicm_hi_mv", "cascade_mv")
    for name in names:
        print(f"{name}: ramps {ramps[name]:.2f}, sweeps {sweeps[name]:.2f}")
    for name in names:
        assert ramps[name] == pytest.approx(sweeps[name], abs=10), name


# WORST OF TWO, BOTH ORDERS
def test_cmfb_takes_the_worse_code_in_both_orders(runs, tmp_path):
    upward, _ = runs("cmfb", BENCHES / "cmfb.sp")
    deck = variant(tmp_path, BENCHES / "cmfb.sp", "cmfb_down",
                   ("let codes = vector(2) * 15\n", "let codes = 15 - vector(2) * 15\n"))
    downward = simulate_at_tt(tmp_path / "down", deck)

    # in the reversed run the slots named code0 and code15 hold codes 15 and 0
    assert downward["pm_code0_deg"] == pytest.approx(upward["pm_code15_deg"], abs=1e-6)
    assert downward["pm_code15_deg"] == pytest.approx(upward["pm_code0_deg"], abs=1e-6)
    assert abs(upward["pm_code0_deg"] - upward["pm_code15_deg"]) > 1
    for figures in (upward, downward):
        print(f"pm {figures['pm_deg']:.3f} from {figures['pm_code0_deg']:.3f} and {figures['pm_code15_deg']:.3f} deg")
        slots = {figures["pm_code0_deg"]: figures["ugf_code0_mhz"], figures["pm_code15_deg"]: figures["ugf_code15_mhz"]}
        assert figures["pm_deg"] == min(slots)
        assert figures["ugf_mhz"] == slots[min(slots)]


def test_psrr_takes_the_worse_output_in_both_orders(tmp_path):
    # the output with the larger load is the better one
    results = []
    for loaded in ("Cp outp", "Cn outn"):
        deck = variant(tmp_path, BENCHES / "psrr.sp", loaded.split()[0],
                       (f"{loaded} 0 0.5p\n", f"{loaded} 0 2p\n"))
        figures = simulate_at_tt(tmp_path / loaded.split()[0], deck)
        print(f"{loaded} 2 pF: psrr {figures['psrr_1mhz_db']:.3f} from outp {figures['psrr_p_db']:.3f} "
              f"and outn {figures['psrr_n_db']:.3f} dB")
        assert abs(figures["psrr_p_db"] - figures["psrr_n_db"]) > 3
        assert figures["psrr_1mhz_db"] == pytest.approx(min(figures["psrr_p_db"], figures["psrr_n_db"]), abs=1e-6)
        results.append(figures["psrr_p_db"] < figures["psrr_n_db"])
    assert results[0] != results[1]


def test_linearity_takes_the_worse_half_in_both_orders(runs, tmp_path):
    forward, folder = runs("dc_mismatch", BENCHES / "dc.sp", mismatch=True, seed=SEED)
    deck = variant(tmp_path, BENCHES / "dc.sp", "dc_reversed",
                   ("Ep inp cmi vid 0 0.5\nEn inn cmi vid 0 -0.5\n", "Ep inp cmi vid 0 -0.5\nEn inn cmi vid 0 0.5\n"))
    reversed_ = simulate_at_tt(tmp_path / "reversed", deck, mismatch=True, seed=SEED)

    # reversing the inputs maps v_id to -v_id, so the two ends trade places
    assert reversed_["err_150mv_pct"] == pytest.approx(forward["err_m150mv_pct"], abs=1e-4)
    assert reversed_["err_m150mv_pct"] == pytest.approx(forward["err_150mv_pct"], abs=1e-4)
    assert abs(abs(forward["err_150mv_pct"]) - abs(forward["err_m150mv_pct"])) > 0.1
    for figures, run_folder in ((forward, folder), (reversed_, tmp_path / "reversed")):
        _, errors = equation_10(run_folder)
        halves = (max(abs(errors[mv]) for mv in errors if mv < 0), max(abs(errors[mv]) for mv in errors if mv > 0))
        print(f"lin_err {figures['lin_err_pct']:.4f} % from ends {figures['err_m150mv_pct']:.4f} and "
              f"{figures['err_150mv_pct']:.4f} %, halves {halves[0]:.4f} and {halves[1]:.4f} %")
        assert figures["lin_err_pct"] == pytest.approx(max(abs(figures["err_m150mv_pct"]),
                                                           abs(figures["err_150mv_pct"])), rel=1e-6)
        assert figures["lin_err_pct"] == pytest.approx(max(halves), rel=1e-3)
        assert figures["err_150mv_pct"] == pytest.approx(errors[150], rel=1e-3)
        assert figures["err_m150mv_pct"] == pytest.approx(errors[-150], rel=1e-3)


# BENCHES THAT CANNOT MEASURE
# name, deck, mismatch, edits, figures that must be missing
FAILURES = [
    ("dc_short_sweep", "dc.sp", False,
     [("dc Vid -0.15 0.15 0.005", "dc Vid -0.15 0.1 0.005")], ("lin_err_pct", "gm_dc_us")),
    ("ac_no_rolloff", "ac.sp", False,
     [("ac dec 20 1e5 1e10", "ac dec 20 1e5 7e7")], ("bw_mhz", "plateau_us", "shelf_pct")),
    ("ac_no_1db_point", "ac.sp", False,
     [("ac dec 20 1e5 1e10", "ac dec 20 1e5 3e7")], ("bw_mhz", "plateau_us", "bw1db_mhz", "shelf_pct")),
    ("ac_short_sweep_below_10mhz", "ac.sp", False,
     [("ac dec 20 1e3 1e8", "ac dec 20 1e3 5e6")], ("exph_10mhz_deg",)),
    ("cmfb_no_crossing", "cmfb.sp", False,
     [("ac dec 20 1e3 1e10", "ac dec 20 1e3 1e7")], ("pm_deg", "ugf_mhz")),
    ("psrr_no_supply_signal", "psrr.sp", False,
     [("alter @Vdd[acmag] = 1", "alter @Vdd[acmag] = 0")], ("psrr_1mhz_db", "psrr_p_db", "psrr_n_db")),
    ("dr_below_one_percent", "dr.sp", False,
     [("(vector(6) + 1) * 0.1", "(vector(6) + 1) * 0.01")], ("dr_db", "vmax_mv")),
    # listed in signoff/pending as misses:dr_over_at_first_step
    pytest.param("dr_over_at_first_step", "dr.sp", False,
                 [("(vector(6) + 1) * 0.1", "(vector(6) + 3) * 0.1")], ("dr_db", "vmax_mv"),
                 marks=pytest.mark.xfail(strict=True, reason="the sized cell stays under 1 % THD at 300 mV")),
    ("dr_over_at_first_step_500mv", "dr.sp", False,
     [("(vector(6) + 1) * 0.1", "(vector(6) + 5) * 0.1")], ("dr_db", "vmax_mv")),
    ("cm_nominal_out_of_range", "cm.sp", False,
     [(".include design/sky130/operating.spice\n", ".include design/sky130/operating.spice\n.param vcm=1.6\n")],
     ("cascade_mv", "vcm_lo_mv", "vcm_hi_mv", "vicm_lo_mv", "vicm_hi_mv")),
    ("cm_short_ramp", "cm.sp", False,
     [("let stop = end_vcm_c\n", "let stop = end_vcm_c / 2\n")],
     ("cascade_mv", "vcm_lo_mv", "vcm_hi_mv", "vicm_lo_mv", "vicm_hi_mv")),
    ("offset_no_crossing", "offset.sp", True,
     [("dc Vid -0.05 0.05 0.005", "dc Vid -0.05 -0.02 0.005")], ("vos_mv", "vos_v")),
    ("offset_search_no_crossing", CASES / "offset_search.sp", True,
     [("let bounds[1] = 0.05\n", "let bounds[1] = -0.02\n")], ("vos_mv",)),
]


@pytest.mark.parametrize("name, bench, mismatch, edits, missing", FAILURES, ids=[getattr(case, "values", case)[0] for case in FAILURES])
def test_bench_that_cannot_measure_prints_no_figure(tmp_path, name, bench, mismatch, edits, missing):
    deck = variant(tmp_path, BENCHES / bench, name, *edits)  # a full path in bench is kept
    try:
        figures = simulate_at_tt(tmp_path / "run", deck, mismatch=mismatch, seed=SEED)
    except simulate.SimulationError as error:
        print(f"{name}: {error}")
        return
    print(f"{name}: {figures}")
    assert not set(missing) & set(figures)
    assert 0 not in figures.values()


def test_cmfb_positive_feedback_prints_no_figure(tmp_path):
    # The cell senses outp + outn - vcm in place of vcm. The operating point stays where it
    # was, and the common-mode loop turns over.
    deck = variant(tmp_path, BENCHES / "cmfb.sp", "cmfb_positive",
                   ("Xdut inp inn outp outn vcm ", "Xdut inp inn outp outn flip "),
                   ("* TIAN PROBE\n", "Eflip flip sum outp 0 1\nEsum sum low outn 0 1\nVlow low 0 {-vcm}\n\n* TIAN PROBE\n"))
    figures = simulate_at_tt(tmp_path / "run", deck)
    starts = [columns(tmp_path / "run" / f"cmfb_code{code}.txt")[0][1] for code in (0, 15)]
    print(f"loop gain at 1 kHz, codes 0 and 15: {starts}; figures {figures}")
    assert max(starts) < -1
    assert not {"pm_deg", "ugf_mhz"} & set(figures)
    assert 0 not in figures.values()

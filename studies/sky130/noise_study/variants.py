# Each variant is a change to start_sizes.json, the cell as it stood when the study began.
# Keys: devices and references (merged into the sizes), vicm, degeneration (ohms and segments of a
# source resistor per device group), bulk_on_source (M1 and M2 in wells tied to their sources), and
# input, r1_length and vicm_expression for the series forms of the form study.

# HELPERS
def core(width, length, inner=6, outer=10, **more):
    """M3 to M6 on one unit size, inner units for M3 and M4 and outer units for M5 and M6."""
    devices = {name: {"w": width, "l": length, "count": inner} for name in ("M3", "M4")}
    devices.update({name: {"w": width, "l": length, "count": outer} for name in ("M5", "M6")})
    devices.update(more.pop("devices", {}))
    return {"devices": devices, **more}


def resistors(length, r2_segments=2):
    """R1a, R1b and R2 on one segment length, as their common array needs."""
    return {"R1a": {"l": length}, "R1b": {"l": length}, "R2": {"l": length, "segments": r2_segments}}


def equal_degeneration(volts, inner_ua=32.0, outer_ua=53.3):
    """Source resistors of M3 to M6 that drop one voltage at code 8 at tt."""
    inner, outer = volts / (inner_ua * 1e-6), volts / (outer_ua * 1e-6)
    return {"M3": (inner, 1), "M4": (inner, 1), "M5": (outer, 1), "M6": (outer, 1)}


def design(inner, outer, base, ib1_ua=4.0, width=5.0, length=1.0, r1=5.9, r2_segments=2, volts=0.0, boost=1.0,
           **more):
    """One design point: M3 to M6 at one density at code 8 (tail 2 = outer / inner times tail 1, times
    boost), the DAC base B, R1 segment length, and source resistors dropping volts at code 8."""
    tail1 = 16 * ib1_ua
    tail2 = tail1 * outer / inner * boost
    unit = round(tail2 / 16 / (base + 8), 5)
    variant = core(width, length, inner, outer, devices={**resistors(r1, r2_segments), **more.pop("devices", {})},
                   references={"ib1_ua": ib1_ua, "ib2_unit_ua": unit, "ib2_base_units": base})
    if volts:
        variant["degeneration"] = equal_degeneration(volts, tail1 / 2, tail2 / 2)
    variant.update(more)
    return variant


def with_bulk(variant):
    return {**variant, "bulk_on_source": True}


# tail 2 at code 8 is 10 / 6 times tail 1, so six M3 and ten M5 units run at one density there
EQUAL = {"ib2_unit_ua": round(4.0 * 16 * 10 / 6 / 16 / 28, 5)}
LOADS_L2 = {name: {"l": 2.0} for name in ("M9", "M10", "M19", "M20")}

# ATTEMPTS
VARIANTS = {"baseline": {}}

# 1: inversion level of M3 to M6 at one density
VARIANTS.update({
    "ic_w10": core(10.0, 1.0, references=EQUAL),
    "ic_w5": core(5.0, 1.0, references=EQUAL),
    "ic_w2": core(2.0, 1.0, references=EQUAL),
    "ic_w1": core(1.0, 1.0, references=EQUAL),
    "ic_w1_l2": core(1.0, 2.0, references=EQUAL),
})

# 2: equal source degeneration of M3 to M6, then with a wider DAC for the span
VARIANTS.update({
    f"deg_{int(volts * 1000)}mv": core(5.0, 1.0, references=EQUAL, degeneration=equal_degeneration(volts))
    for volts in (0.1, 0.2, 0.3)
})
VARIANTS.update({
    "degdac_r1_b4": design(8, 8, 4, ib1_ua=4.4, r1=3.4, volts=0.1),
    "degdac_r1_b6": design(8, 8, 6, ib1_ua=4.4, r1=3.4, volts=0.1),
    "degdac_r1_b4_60": design(8, 8, 4, ib1_ua=4.4, r1=3.4, volts=0.06),
    "degdac_r125_b5": design(8, 10, 5, ib1_ua=4.0, r1=4.2, volts=0.1),
})

# 3 and 4: the series form at vdd - 0.1 V, and behind the PMOS level shift of the form study
VARIANTS.update({
    f"{form}_r{int(length * 10)}": {**design(6, 10, 20, width=7.5, length=1.5, boost=1.05), "input": form,
                                    "r1_length": length, "vicm_expression": expression}
    for form, expression in (("series", "{vdd-0.1}"), ("shifted", "0.57")) for length in (4.5, 3.0)
})

# 5: further ideas
# a lower R1 to win back gm, longer loads, and M5, M6 at a lower density than M3, M4
VARIANTS.update({
    "gm_w5_r46": core(5.0, 1.0, references=EQUAL, devices=resistors(4.6)),
    "gm_w10_r50": core(10.0, 1.0, references=EQUAL, devices=resistors(5.0)),
    "gm_w5_r46_load2": core(5.0, 1.0, references=EQUAL, devices={**resistors(4.6), **LOADS_L2}),
    "gm_w3_l2_r46": core(3.0, 2.0, references=EQUAL, devices=resistors(4.6)),
})
VARIANTS.update({
    f"p_{inner}_{outer}_l{int(length * 10)}": core(5.0 * length, length, inner, outer, references=EQUAL)
    for inner, outer, length in ((6, 12, 1.0), (6, 14, 1.0), (4, 10, 1.0), (6, 12, 1.5), (4, 8, 1.0))
})

# M1 and M2 in wells of their own, first as they stand, then with the inputs raised
VARIANTS.update({
    "bulk_baseline": with_bulk(VARIANTS["baseline"]),
    "bulk_ic_w5": with_bulk(VARIANTS["ic_w5"]),
    "bulk_degdac_r125_b5": with_bulk(VARIANTS["degdac_r125_b5"]),
    "b_ic_w5_v45": with_bulk(design(6, 10, 20, vicm=0.45)),
    "b_ic_w5_v45_r50": with_bulk(design(6, 10, 20, r1=5.0, vicm=0.45)),
    "bq_6_10_r56": with_bulk(design(6, 10, 20, r1=5.6, vicm=0.45)),
    "bq_6_10_l15": with_bulk(design(6, 10, 20, width=7.5, length=1.5, vicm=0.45)),
    "bq_6_10_l15_r56": with_bulk(design(6, 10, 20, width=7.5, length=1.5, r1=5.6, vicm=0.45)),
    "bq_6_12_l15": with_bulk({**core(7.5, 1.5, 6, 12, references=EQUAL), "vicm": 0.45}),
    "bq_6_10_l2": with_bulk(design(6, 10, 20, width=10.0, length=2.0, vicm=0.45)),
    "bq_l15_boost3": with_bulk(design(6, 10, 20, width=7.5, length=1.5, vicm=0.45, boost=1.03)),
    "bq_l15_boost5": with_bulk(design(6, 10, 20, width=7.5, length=1.5, vicm=0.45, boost=1.05)),
    "bq_8_14_l15": with_bulk(design(8, 14, 20, width=7.5, length=1.5, vicm=0.45, boost=10 / 6 / (14 / 8))),
    "bq_l15_boost3_r58": with_bulk(design(6, 10, 20, width=7.5, length=1.5, vicm=0.45, boost=1.03, r1=5.8)),
})

# wells of their own together with source degeneration and a wide DAC
VARIANTS.update({
    f"c_v{int(vicm * 100)}_r{int(r1 * 10)}_d{int(volts * 1000)}": with_bulk(
        design(8, 10, 5, r1=r1, volts=volts, vicm=vicm))
    for vicm, r1, volts in ((0.35, 3.8, 0.1), (0.45, 3.8, 0.1), (0.45, 3.4, 0.1), (0.45, 3.8, 0.15), (0.55, 3.8, 0.1))
})
VARIANTS.update({
    "c_r15_r42_d80": with_bulk(design(8, 12, 5, r1=4.2, volts=0.08, vicm=0.45)),
    "c_r15_r42_d60_b8": with_bulk(design(8, 12, 8, r1=4.2, volts=0.06, vicm=0.45)),
    "c_r15_r50_d80": with_bulk(design(8, 12, 5, r1=5.0, volts=0.08, vicm=0.45)),
})

# the input common mode of bq_l15_boost5 lowered until tail 1 stays in saturation at ss_cold
VARIANTS.update({f"bq_l15_boost5_v{int(vicm * 100)}": {**VARIANTS["bq_l15_boost5"], "vicm": vicm} for vicm in (0.35, 0.4)})

# the variant carried into design/sky130/sizes.json
VARIANTS["carried"] = {**VARIANTS["bq_l15_boost5"], "vicm": 0.3}

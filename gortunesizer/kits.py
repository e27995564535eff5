"""Facts of each process kit that the sizer, the budgets and the sizes check read."""

# A fact that a kit does not have yet is left out of its table, so that asking for it fails
# rather than falling back on another kit's value.
KITS = {
    "sky130": {
        # supply, and the unit of a bare w or l on a model card
        "vdd_v": 1.8,
        "size_unit": "um",

        # models of the netlist, by sizes.json type
        "nfet_model": "sky130_fd_pr__nfet_01v8",
        "pfet_model": "sky130_fd_pr__pfet_01v8",
        "resistor": "res_high_po",
        "resistor_model": "sky130_fd_pr__res_high_po",

        # devices of the gm/ID tables
        "nfet_table": "nfet_01v8",
        "pfet_table": "pfet_01v8",
        "table_resistor_widths": (0.35, 0.69, 1.41, 2.85, 5.73),

        # least sizes, and the fixed widths of res_high_po
        "least_w": 0.42,
        "least_l": 0.15,
        "resistor_widths": (0.35, 0.69, 1.41, 2.85, 5.73),

        # res_high_po head and sheet at typical, from the kit's model cards
        "head_ohm_um": 345.8312,
        "head_width_um": 0.1558,
        "sheet_ohm": 325.0,
        "length_growth_um": 0.247,

        # layout
        "r1_width_um": 1.41,   # the only width the layout draws
        # narrowest unit or finger of any array: the layout routes up to seven source and drain nets
        # across a unit on a 0.6 um pitch, which takes 0.72 + 6 x 0.6 um
        "row_least_um": 4.35,
        # M25, M26: the narrowest and longest pfet_01v8 the kit's models bin
        "hold": {"w": 0.42, "l": 20.0},
    },
    "sg13g2": {
        "vdd_v": 1.2,
        "size_unit": "m",

        "nfet_model": "sg13_lv_nmos",
        "pfet_model": "sg13_lv_pmos",
        "resistor": "rppd",
        "resistor_model": "rppd",

        "nfet_table": "sg13_lv_nmos",
        "pfet_table": "sg13_lv_pmos",
        "table_resistor_widths": (0.5, 1.0, 2.0),

        # rppd takes any width from its least
        "least_w": 0.15,
        "least_l": 0.13,
        "resistor_widths": None,
        "least_resistor_w": 0.5,

        # no layout and no hand model of rppd yet, so no row pitch, R1 width, hold devices, head or sheet
    },
}


class KitError(ValueError):
    pass


def fact(kit, key):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    if key not in KITS[kit]:
        raise KitError(f"kit {kit} has no fact '{key}'")
    return KITS[kit][key]

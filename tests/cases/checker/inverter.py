CELL = "ib_inv_test"

CDL = """\
.SUBCKT ib_inv_test A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.82u l=0.13u ng=1
.ENDS
"""

WIDTH = 1.2
HEIGHT = 3.78


# The defaults draw a one-finger inverter that passes every checked rule; each keyword moves one feature.
# Each name in "without" takes away the Cont or the Activ of one tie: vss_cont, vdd_cont, vss_activ, vdd_activ.
def layout(a_gap_low=0.21, a_gap_high=0.21, y_neck=0.26, nmos_left_enclosure=0.07,
           short_a_to_y=False, vdd_strap_cut=False, abutted_tie=False, well_over_tie=0.24, without=()):
    shapes = []

    def box(layer, x1, y1, x2, y2):
        shapes.append((layer, x1, y1, x2, y2))

    # RAILS AND TIES
    box("Metal1", 0.0, -0.22, WIDTH, 0.22)
    box("Metal1", 0.0, 3.56, WIDTH, 4.00)
    if "vss_activ" not in without:
        box("Activ", 0.0, -0.15, WIDTH, 0.15)
    box("pSD", -0.24, -0.30, WIDTH + 0.24, 0.18)
    if "vdd_activ" not in without:
        box("Activ", 0.0, 3.63, WIDTH, 3.93)
    for x in (0.25, 0.76):
        if "vss_cont" not in without:
            box("Cont", x, -0.08, x + 0.16, 0.08)
        if "vdd_cont" not in without:
            box("Cont", x, 3.70, x + 0.16, 3.86)

    # WELL AND IMPLANT
    box("NWell", -0.24, 2.15, WIDTH + 0.24, 3.93 + well_over_tie)
    box("pSD", 0.0, 2.20, 1.17, 3.54)

    # NMOS
    box("Activ", 0.25 - nmos_left_enclosure, 0.50, 0.99, 1.32)
    box("Cont", 0.25, 0.83, 0.41, 0.99)
    box("Cont", 0.76, 0.83, 0.92, 0.99)

    # PMOS
    box("Activ", 0.18, 2.50, 0.99, 3.24)
    box("Cont", 0.25, 2.79, 0.41, 2.95)
    box("Cont", 0.76, 2.79, 0.92, 2.95)
    if abutted_tie:
        # The PMOS source runs up into the well tie; the pSD edge crosses this Activ
        box("Activ", 0.18, 3.24, 0.41, 3.63)

    # GATE AND INPUT CONTACT
    box("GatPoly", 0.52, 0.32, 0.65, 3.42)
    box("GatPoly", 0.22, 1.75, 0.65, 2.05)
    box("Cont", 0.29, 1.82, 0.45, 1.98)

    # METAL1 STRAPS
    box("Metal1", 0.20, -0.22, 0.46, 1.04)
    box("Metal1", 0.20, 3.34 if vdd_strap_cut else 2.74, 0.46, 4.00)
    if vdd_strap_cut:
        box("Metal1", 0.20, 2.74, 0.46, 3.14)
    box("Metal1", 0.71, 0.78, 0.97, 1.20)
    box("Metal1", 0.71, 1.20, 0.71 + y_neck, 2.60)
    box("Metal1", 0.71, 2.60, 0.97, 3.00)
    box("Metal1", 0.24, 1.70, 0.71 - a_gap_low, 1.90)
    box("Metal1", 0.24, 1.90, 0.71 - a_gap_high, 2.10)
    if short_a_to_y:
        box("Metal1", 0.45, 1.80, 0.75, 2.00)

    return {
        "cell": CELL,
        "boundary": (0.0, 0.0, WIDTH, HEIGHT),
        "shapes": shapes,
        "labels": [("A", 0.35, 1.90), ("Y", 0.84, 1.90), ("VDD", 0.60, 3.78), ("VSS", 0.60, 0.0)],
    }

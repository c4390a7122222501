# same cell and CDL as inverter.py
CELL = "ib_inv_test"
WIDTH = 1.68
HEIGHT = 3.78


# Both devices folded into two fingers that share the drain, against the one-device CDL
def layout(finger_width=0.41):
    shapes = []

    def box(layer, x1, y1, x2, y2):
        shapes.append((layer, x1, y1, x2, y2))

    # RAILS AND TIES
    box("Metal1", 0.0, -0.22, WIDTH, 0.22)
    box("Metal1", 0.0, 3.56, WIDTH, 4.00)
    box("Activ", 0.0, -0.15, WIDTH, 0.15)
    box("pSD", -0.24, -0.30, WIDTH + 0.24, 0.18)
    box("Activ", 0.0, 3.63, WIDTH, 3.93)
    for x in (0.25, 0.76, 1.27):
        box("Cont", x, -0.08, x + 0.16, 0.08)
        box("Cont", x, 3.70, x + 0.16, 3.86)

    # WELL AND IMPLANT
    box("NWell", -0.24, 2.15, WIDTH + 0.24, 4.17)
    box("pSD", 0.0, 2.20, WIDTH, 3.17)

    # DEVICES
    box("Activ", 0.18, 0.50, 1.50, 0.50 + finger_width)
    box("Activ", 0.18, 2.50, 1.50, 2.87)
    for x in (0.25, 0.76, 1.27):
        box("Cont", x, 0.625, x + 0.16, 0.785)
        box("Cont", x, 2.605, x + 0.16, 2.765)

    # GATES AND INPUT CONTACT
    box("GatPoly", 0.52, 0.32, 0.65, 3.05)
    box("GatPoly", 1.03, 0.32, 1.16, 3.05)
    box("GatPoly", 0.22, 1.60, 1.16, 1.90)
    box("Cont", 0.29, 1.67, 0.45, 1.83)

    # METAL1 STRAPS
    for x in (0.20, 1.22):
        box("Metal1", x, -0.22, x + 0.26, 0.835)
        box("Metal1", x, 2.555, x + 0.26, 4.00)
    box("Metal1", 0.71, 0.575, 0.97, 2.815)
    box("Metal1", 0.24, 1.55, 0.50, 1.95)

    return {
        "cell": CELL,
        "boundary": (0.0, 0.0, WIDTH, HEIGHT),
        "shapes": shapes,
        "labels": [("A", 0.37, 1.75), ("Y", 0.84, 1.20), ("VDD", 0.84, 3.78), ("VSS", 0.84, 0.0)],
    }

def activ_width(value):
    return [("Activ", 0, 0, value, 1.0)]


def activ_space(value):
    return [("Activ", 0, 0, 0.3, 1.0), ("Activ", 0.3 + value, 0, 0.6 + value, 1.0)]


def activ_extension(value):
    # The Activ runs on past the gate by value on the left and 0.5 um on the right
    return [("Activ", 0, 0, value + 0.63, 0.5), ("GatPoly", value, -0.18, value + 0.13, 0.68)]


def tie_piece(kind, length):
    # A contacted tie 0.305 um high, the Cont 0.07 um in from its lower left corner
    shapes = [("Activ", 0, 0, length, 0.305), ("Cont", 0.07, 0.07, 0.23, 0.23), ("Metal1", 0, 0, length, 0.305)]
    if kind == "NWell":
        return shapes + [("NWell", -0.24, -0.24, length + 0.24, 0.545)]
    return shapes + [("pSD", 0, 0, length, 0.305)]


def activ_area(value):
    return tie_piece("substrate", value)


def poly_width(value):
    return [("GatPoly", 0, 0, value, 1.0)]


def poly_space(value):
    return [("GatPoly", 0, 0, 0.2, 1.0), ("GatPoly", 0.2 + value, 0, 0.4 + value, 1.0)]


def poly_end_cap(value):
    return [("Activ", 0, 0, 1.0, 0.5), ("GatPoly", 0.4, -value, 0.53, 0.68)]


def poly_to_activ(value):
    return [("GatPoly", 0, 0, 0.2, 1.0), ("Activ", 0.2 + value, 0, 0.7 + value, 1.0)]


def poly_area(value):
    return [("GatPoly", 0, 0, 0.3, value)]


def contact_on_activ(size):
    return [("Activ", -0.1, -0.1, size + 0.1, size + 0.1), ("Cont", 0, 0, size, size),
            ("Metal1", -0.1, -0.1, size + 0.1, size + 0.1)]


def contact_space(value):
    return [("Activ", -0.1, -0.1, 0.42 + value, 0.26), ("Cont", 0, 0, 0.16, 0.16),
            ("Cont", 0.16 + value, 0, 0.32 + value, 0.16), ("Metal1", -0.07, -0.07, 0.39 + value, 0.23)]


def activ_enclosure(value):
    # The Activ runs on 0.14 um above the Cont to make its area
    return [("Activ", -value, -0.1, 0.26, 0.3), ("Cont", 0, 0, 0.16, 0.16), ("Metal1", -0.07, -0.07, 0.23, 0.23)]


def poly_enclosure(value):
    return [("GatPoly", -value, -0.1, 0.26, 0.26), ("Cont", 0, 0, 0.16, 0.16), ("Metal1", -0.07, -0.07, 0.23, 0.23)]


def poly_contact_to_activ(value):
    # The poly runs on into the Activ as a gate, so only the Cont to Activ space is short
    bottom = 0.5 + value
    return [("Activ", 0, 0, 1.0, 0.5), ("GatPoly", 0.4, -0.18, 0.7, bottom + 0.23),
            ("Cont", 0.47, bottom, 0.63, bottom + 0.16), ("Metal1", 0.42, bottom - 0.1, 0.68, bottom + 0.26)]


def activ_contact_to_poly(value):
    left = 0.26 + value
    return [("Activ", 0, 0, 1.0, 0.5), ("Cont", 0.1, 0.17, 0.26, 0.33), ("Metal1", 0.05, 0.07, 0.31, 0.43),
            ("GatPoly", left, -0.18, left + 0.13, 0.68)]


def metal_width(value):
    return [("Metal1", 0, 0, value, 1.0)]


def metal_space(value):
    return [("Metal1", 0, 0, 0.3, 1.0), ("Metal1", 0.3 + value, 0, 0.6 + value, 1.0)]


def metal_end_cap(value):
    # A Metal1 line as wide as the Cont, running left and ending past it on the right
    return [("Activ", -0.1, -0.1, 0.26, 0.26), ("Cont", 0, 0, 0.16, 0.16), ("Metal1", -0.5, 0, 0.16 + value, 0.16)]


def metal_area(value):
    return [("Metal1", 0, 0, 0.3, value)]


VIA = 0.19


def covered_via(size):
    # Both metals 0.05 um past the Via1 on every side, running on to the right to make their area
    metal = (-0.05, -0.05, size + 0.35, size + 0.05)
    return [("Via1", 0, 0, size, size), ("Metal1", *metal), ("Metal2", *metal)]


def via_space(value):
    right = 2 * VIA + value
    metal = (-0.05, -0.05, right + 0.05, VIA + 0.05)
    return [("Via1", 0, 0, VIA, VIA), ("Via1", VIA + value, 0, right, VIA), ("Metal1", *metal), ("Metal2", *metal)]


def around_via(end, cross, side):
    # A metal box that ends end past the Via1 on the given side, runs on 0.5 um past it on the opposite
    # side and is cross past it on the other two
    low, high = (end, 0.5) if side in ("left", "bottom") else (0.5, end)
    if side in ("left", "right"):
        return (-low, -cross, VIA + high, VIA + cross)
    return (-cross, -low, VIA + cross, VIA + high)


def via_in_line(metal, cross, value, side):
    other = "Metal2" if metal == "Metal1" else "Metal1"
    return [("Via1", 0, 0, VIA, VIA), (metal, *around_via(value, cross, side)), (other, *around_via(0.05, 0.05, side))]


def metal1_over_via(value, side):
    return via_in_line("Metal1", 0.05, value, side)


def metal1_end_cap_over_via(value, side):
    return via_in_line("Metal1", 0.01, value, side)


def metal2_width(value):
    return [("Metal2", 0, 0, value, 1.0)]


def metal2_space(value):
    return [("Metal2", 0, 0, 0.3, 1.0), ("Metal2", 0.3 + value, 0, 0.6 + value, 1.0)]


def metal2_over_via(value, side):
    return via_in_line("Metal2", 0.05, value, side)


def metal2_end_cap_over_via(value, side):
    return via_in_line("Metal2", 0.005, value, side)


def metal2_area(value):
    return [("Metal2", 0, 0, 0.3, value)]


def well_enclosure(value):
    return [("Activ", 0, 0, 0.5, 0.5), ("pSD", -0.18, -0.18, 0.68, 0.68), ("NWell", -value, -0.4, 0.9, 0.9)]


def well_to_n_activ(value):
    return [("NWell", 0, 0, 1.0, 1.0), ("Activ", 1.0 + value, 0, 1.5 + value, 0.5)]


def well_tie_enclosure(value):
    # A tie strip across a 1.2 um cell, the well short only above it
    return [("Activ", 0, 0, 1.2, 0.3), ("NWell", -0.24, -1.0, 1.44, 0.3 + value)]


def implant_enclosure(value):
    return [("NWell", -0.5, -0.5, 1.0, 1.0), ("Activ", 0, 0, 0.5, 0.5), ("pSD", -value, -0.2, 0.7, 0.7)]


def implant_to_n_activ(value):
    return [("pSD", 0, 0, 1.0, 1.0), ("Activ", 1.0 + value, 0, 1.5 + value, 0.5)]


def implant_around_p_gate(value):
    return [("NWell", -0.5, -0.8, 1.5, 1.3), ("Activ", 0, 0, 1.0, 0.5), ("GatPoly", 0.4, -0.18, 0.53, 0.68),
            ("pSD", -0.18, -value, 1.18, 0.5 + value)]


def implant_to_n_gate(value):
    return [("Activ", 0, 0, 1.0, 0.5), ("GatPoly", 0.4, -0.18, 0.53, 0.68), ("pSD", -0.2, 0.5 + value, 1.2, 1.5)]


def contact_off_activ(value):
    # The Cont sticks out of the Activ's right edge by value
    return [("Activ", -0.1, -0.1, 0.16 - value, 0.26), ("Cont", 0, 0, 0.16, 0.16),
            ("Metal1", -0.1, -0.1, 0.26, 0.26)]


def contact_over_gate(value):
    # A Cont on the poly above a gate, reaching down into the Activ by value
    bottom = 0.5 - value
    return [("Activ", 0, 0, 1.0, 0.5), ("GatPoly", 0.4, -0.18, 0.7, bottom + 0.23),
            ("Cont", 0.47, bottom, 0.63, bottom + 0.16), ("Metal1", 0.42, bottom - 0.1, 0.68, bottom + 0.26)]


def tie_and_activ(tie_kind, value):
    # A contacted tie 0.3 um wide and a bare Activ beside it whose far end lies value from the tie, both 0.42 um
    # high. The NWell tie and its P+Activ sit in one NWell; the substrate tie and its N+Activ in none.
    end = 0.3 + value
    shapes = [("Activ", 0, 0, 0.3, 0.42), ("Cont", 0.07, 0.07, 0.23, 0.23), ("Metal1", 0, 0, 0.3, 0.3),
              ("Activ", 0.9, 0, end, 0.42)]
    if tie_kind == "NWell":
        return shapes + [("pSD", 0.72, -0.18, end + 0.18, 0.6), ("NWell", -0.24, -0.31, end + 0.31, 0.73)]
    return shapes + [("pSD", 0, 0, 0.3, 0.42)]


def well_tie_reach(value):
    return tie_and_activ("NWell", value)


def substrate_tie_reach(value):
    return tie_and_activ("substrate", value)


SIDES = ("left", "right", "bottom", "top")

# At "limit" a layout passes every checked rule but the latch-up rules, left out as most cases draw no ties; each
# "past" value fails only its rule and reports the measured value given beside it (um, or um2 for areas).
# Where a case names "sides", it is drawn once for each, with the limit or past value on that side.
CASES = {
    "Act.a": {"draw": activ_width, "limit": 0.15, "past": {0.145: 0.145}},
    "Act.b": {"draw": activ_space, "limit": 0.21, "past": {0.205: 0.205}},
    "Act.c": {"draw": activ_extension, "limit": 0.23, "past": {0.225: 0.225}},
    "Act.d": {"draw": activ_area, "limit": 0.4, "past": {0.395: 0.120475}},
    "Gat.a": {"draw": poly_width, "limit": 0.13, "past": {0.125: 0.125}},
    "Gat.b": {"draw": poly_space, "limit": 0.18, "past": {0.175: 0.175}},
    "Gat.c": {"draw": poly_end_cap, "limit": 0.18, "past": {0.175: 0.175}},
    "Gat.d": {"draw": poly_to_activ, "limit": 0.07, "past": {0.065: 0.065}},
    "Gat.e": {"draw": poly_area, "limit": 0.3, "past": {0.295: 0.0885}},
    "Cnt.a": {"draw": contact_on_activ, "limit": 0.16, "past": {0.155: 0.155, 0.165: 0.165}},
    "Cnt.b": {"draw": contact_space, "limit": 0.18, "past": {0.175: 0.175}},
    "Cnt.c": {"draw": activ_enclosure, "limit": 0.07, "past": {0.065: 0.065}},
    "Cnt.d": {"draw": poly_enclosure, "limit": 0.07, "past": {0.065: 0.065}},
    "Cnt.e": {"draw": poly_contact_to_activ, "limit": 0.14, "past": {0.135: 0.135}},
    "Cnt.f": {"draw": activ_contact_to_poly, "limit": 0.11, "past": {0.105: 0.105}},
    "M1.a": {"draw": metal_width, "limit": 0.16, "past": {0.155: 0.155}},
    "M1.b": {"draw": metal_space, "limit": 0.18, "past": {0.175: 0.175}},
    "M1.c1": {"draw": metal_end_cap, "limit": 0.05, "past": {0.045: 0.045}},
    "M1.d": {"draw": metal_area, "limit": 0.3, "past": {0.295: 0.0885}},
    "V1.a": {"draw": covered_via, "limit": 0.19, "past": {0.185: 0.185, 0.195: 0.195}},
    "V1.b": {"draw": via_space, "limit": 0.22, "past": {0.215: 0.215}},
    "V1.c": {"draw": metal1_over_via, "limit": 0.01, "past": {0.005: 0.005}, "sides": SIDES},
    "V1.c1": {"draw": metal1_end_cap_over_via, "limit": 0.05, "past": {0.045: 0.045}, "sides": SIDES},
    "M2.a": {"draw": metal2_width, "limit": 0.2, "past": {0.195: 0.195}},
    "M2.b": {"draw": metal2_space, "limit": 0.21, "past": {0.205: 0.205}},
    "M2.c": {"draw": metal2_over_via, "limit": 0.005, "past": {0: 0}, "sides": SIDES},
    "M2.c1": {"draw": metal2_end_cap_over_via, "limit": 0.05, "past": {0.045: 0.045}, "sides": SIDES},
    "M2.d": {"draw": metal2_area, "limit": 0.48, "past": {0.475: 0.1425}},
    "NW.c": {"draw": well_enclosure, "limit": 0.31, "past": {0.305: 0.305}},
    "NW.d": {"draw": well_to_n_activ, "limit": 0.31, "past": {0.305: 0.305}},
    "NW.e": {"draw": well_tie_enclosure, "limit": 0.24, "past": {0.235: 0.235}},
    "pSD.c": {"draw": implant_enclosure, "limit": 0.18, "past": {0.175: 0.175}},
    "pSD.d": {"draw": implant_to_n_activ, "limit": 0.18, "past": {0.175: 0.175}},
    "pSD.i": {"draw": implant_around_p_gate, "limit": 0.3, "past": {0.295: 0.295}},
    "pSD.j": {"draw": implant_to_n_gate, "limit": 0.3, "past": {0.295: 0.295}},
}

# Rules that report a finding and no measure. At "limit" the layout passes every checked rule, or where
# "alone" is False breaks others but not this one; each "past" value fails this rule with the finding given.
FINDING_CASES = {
    "Cnt.g": {"draw": contact_off_activ, "limit": 0, "alone": False,
              "past": {0.005: "Cont outside Activ and GatPoly"}},
    "Cnt.j": {"draw": contact_over_gate, "limit": 0, "alone": False,
              "past": {0.005: "Cont on GatPoly over Activ"}},
    "LU.a": {"draw": well_tie_reach, "limit": 20.0, "alone": True,
             "past": {20.005: "P+Activ more than 20 um from a contacted NWell tie"}},
    "LU.b": {"draw": substrate_tie_reach, "limit": 20.0, "alone": True,
             "past": {20.005: "N+Activ more than 20 um from a contacted substrate tie"}},
}

import math

from navap.errors import NavapError

DESIGN_TEMP_C = 27.0


def _model(kit):
    model = kit.resistor
    if not model:
        raise NavapError(f"kit {kit.name} has no precision resistor model")
    return model


def _corner(kit, corner):
    model = _model(kit)
    if corner not in model["sheet_corner"]:
        raise NavapError(f"resistor corner must be one of {', '.join(model['sheet_corner'])}, not '{corner}'")
    return model["sheet_corner"][corner], model["head_corner"][corner]


def _temperature(tc1, tc2, temp_c, tnom_c):
    delta = temp_c - tnom_c
    return 1.0 + tc1 * delta + tc2 * delta * delta


def terms(kit, w_um, l_um, temp_c=DESIGN_TEMP_C, corner="nom"):
    """Body and one head resistance of a strip, as the kit's continuous model computes them."""
    model = _model(kit)
    if w_um not in model["widths_um"]:
        raise NavapError(f"strip width {w_um} um is not one of {model['widths_um']}")
    sheet, head_scale = _corner(kit, corner)
    weff = w_um - model["dw_um"]
    leff = l_um - model["dl_um"]
    if leff <= 0:
        raise NavapError(f"strip length {l_um} um leaves no body")

    # body tc1 moves with the sheet resistance
    tc1_body = model["tc1_body"] + model["tc1_body_per_ohm"] * (sheet - model["sheet_ohm"])
    body = sheet * leff / weff * _temperature(tc1_body, model["tc2_body"], temp_c, model["tnom_c"])
    head = (model["head_ohm_um"] / (weff + model["head_dw_um"]) * head_scale
            * _temperature(model["tc1_head"], model["tc2_head"], temp_c, model["tnom_c"]))
    return body, head


def strip_ohm(kit, w_um, l_um, temp_c=DESIGN_TEMP_C, corner="nom"):
    body, head = terms(kit, w_um, l_um, temp_c, corner)
    return body + 2 * head


def strip_length_um(kit, w_um, strip_ohm_target, temp_c=DESIGN_TEMP_C):
    """Drawn strip length that gives the target at the nominal corner, on the grid."""
    model = _model(kit)
    body_per_um, head = terms(kit, w_um, model["dl_um"] + 1.0, temp_c)
    body = strip_ohm_target - 2 * head
    if body <= 0:
        raise NavapError(f"{strip_ohm_target:g} Ohm is below the two heads of a {w_um} um strip "
                         f"({2 * head:.1f} Ohm)")
    length = body / body_per_um + model["dl_um"]
    return kit.nearest(length)


def strip_sigma(kit, w_um, l_um):
    """Relative mismatch sigma of one strip; both heads of a strip share one draw in the model."""
    model = _model(kit)
    body, head = terms(kit, w_um, l_um)
    total = body + 2 * head
    body_sigma = model["mismatch_body_pct_um"] / 100 / math.sqrt(w_um * l_um)
    head_sigma = model["mismatch_head_pct_um"] / 100 / math.sqrt(w_um)
    return math.hypot(body / total * body_sigma, 2 * head / total * head_sigma)


def ratio_sigma_pct(kit, w_um, l_um, strips, units_a, units_b):
    """Sigma of (units_a series units) / (units_b series units), each unit `strips` strips in parallel."""
    unit = strip_sigma(kit, w_um, l_um) / math.sqrt(strips)
    return 100 * unit * math.sqrt(1 / units_a + 1 / units_b)

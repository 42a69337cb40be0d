"""ev_fa_x1 layout: mirror full adder, sum gate and S inverter on one diffusion, carry gate and CO on another."""

import math

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, GRID, METAL1, rect, snap

NAME = "ev_fa_x1"
SITES = 16

# diffusions left to right: end columns and stripes, each stripe named by its nMOS device, with
# its pMOS one; the mirrored networks let every stripe serve one device of each row
DIFFUSIONS = (("c0", "c6", (("MN13", "MP13"), ("MN12", "MP12"), ("MN11", "MP11"), ("MN10", "MP10"),
                            ("MN6", "MP6"), ("MN9", "MP9"), ("MN7", "MP7"), ("MN8", "MP8"))),
              ("c7", "c12", (("MN4", "MP4"), ("MN5", "MP5"), ("MN3", "MP3"), ("MN1", "MP1"), ("MN2", "MP2"),
                             ("MN14", "MP14"))))
A_STRIPES = ("MN10", "MN7", "MN4", "MN1")
B_STRIPES = ("MN11", "MN8", "MN5", "MN2")


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f
    poly_space = rules["poly_space"]
    pad_clearance = metal + space
    near = gate + poly_space

    # CI's pad hangs left off MN12 beside MP13's wider diffusion, which stops Act.c past MN13, so
    # MN12 moves right of c1 until the pad keeps Cnt.e and Gat.d from it
    pad_from_end = max(rules["cont_poly_active_space"] + pad + cont / 2, rules["poly_active_space"] + 2 * pad)
    ci_step = max(half_pitch, rules["active_extension"] + pad_from_end - half_pitch)

    # columns and their nets, nMOS/pMOS: c0 S, c1 VSS/VDD, c2 sb, c3 n3/p3, c4 VSS/VDD, c5 n3/p3,
    # c6 VSS/VDD; then c7 n2/p2, c8 VSS/VDD, c9 n2/p2, c10 cob, c11 VSS/VDD, c12 CO. The series
    # nodes n5, n4 and n1 (p5, p4, p1) stay uncontacted between their stripes.
    x = draw.place(first, (("c0", 0), ("MN13", half_pitch), ("c1", half_pitch), ("MN12", ci_step),
                           ("MN11", near), ("MN10", near), ("c2", half_pitch), ("MN6", half_pitch),
                           ("c3", half_pitch), ("MN9", half_pitch), ("c4", half_pitch), ("MN7", half_pitch),
                           ("c5", half_pitch), ("MN8", half_pitch), ("c6", half_pitch), ("c7", gap),
                           ("MN4", half_pitch), ("c8", half_pitch), ("MN5", half_pitch), ("c9", half_pitch),
                           ("MN3", half_pitch), ("c10", half_pitch), ("MN1", half_pitch), ("MN2", near),
                           ("c11", half_pitch), ("MN14", half_pitch), ("c12", half_pitch)))
    if x["c12"] + first > width + 1e-9:
        raise ValueError(f"{NAME} does not fit in {SITES} sites")

    # rows: an A bus under the nMOS row and a B bus over the pMOS row, each with its pin's pad in
    # the break between the two diffusions
    vss_rail, vdd_rail = template.rails
    bus_low = snap(template.taps[0].top + rules["poly_active_space"])
    bus_high = snap(bus_low + gate)
    y_a = snap(vss_rail.top + space + cap)
    n_bottom = snap(max(y_a + cont / 2 + rules["cont_poly_active_space"], y_a + pad + rules["poly_active_space"],
                        bus_high + poly_space + endcap))
    top_bus_high = snap(template.taps[1].bottom - rules["poly_active_space"])
    top_bus_low = snap(top_bus_high - gate)
    y_b = snap(vdd_rail.bottom - space - cap)
    p_top = snap(min(top_bus_low - poly_space - endcap, y_b - cont / 2 - rules["cont_poly_active_space"],
                     y_b - pad - rules["poly_active_space"],
                     template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)
    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ: two diffusions a row
    draw.diffusions(cell, rules, x, DIFFUSIONS, width_of, n_bottom, p_top)

    # gates: A stripes reach down to their bus, B stripes up to theirs, the rest stop at the rows
    full_bottom, full_top = n_bottom - endcap, p_top + endcap
    for _, _, stripes in DIFFUSIONS:
        for name, _ in stripes:
            bottom = bus_low if name in A_STRIPES else full_bottom
            top = top_bus_high if name in B_STRIPES else full_top
            rect(cell, GATPOLY, x[name] - gate / 2, bottom, x[name] + gate / 2, top)
    rect(cell, GATPOLY, x[A_STRIPES[0]] - gate / 2, bus_low, x[A_STRIPES[-1]] + gate / 2, bus_high)
    rect(cell, GATPOLY, x[B_STRIPES[0]] - gate / 2, top_bus_low, x[B_STRIPES[-1]] + gate / 2, top_bus_high)

    # source and drain contacts; a shared column takes the narrower device. The supply columns
    # under the inner tracks hold one contact at the rail's end of their diffusion, and c7 one at
    # the far end from the A and B pads.
    n_column, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)
    single = cont + 2 * rules["cont_active_enclosure"]

    def contacts(name, bottom, top):
        return draw.diffusion_contacts(cell, rules, x[name], bottom, top)

    n = {name: n_column(name, *names) for name, names in
         (("c0", ("MN13",)), ("c2", ("MN10", "MN6")), ("c3", ("MN6", "MN9")), ("c5", ("MN7", "MN8")),
          ("c6", ("MN8",)), ("c9", ("MN5", "MN3")), ("c10", ("MN3", "MN1")), ("c11", ("MN2", "MN14")),
          ("c12", ("MN14",)))}
    p = {name: p_column(name, *names) for name, names in
         (("c0", ("MP13",)), ("c2", ("MP10", "MP6")), ("c3", ("MP6", "MP9")), ("c5", ("MP7", "MP8")),
          ("c6", ("MP8",)), ("c9", ("MP5", "MP3")), ("c10", ("MP3", "MP1")), ("c11", ("MP2", "MP14")),
          ("c12", ("MP14",)))}
    for name in ("c1", "c4", "c8"):
        n[name] = contacts(name, n_bottom, snap(n_bottom + single))
        p[name] = contacts(name, snap(p_top - single), p_top)
    n["c7"] = contacts("c7", snap(n_top("MN4") - single), n_top("MN4"))
    p["c7"] = contacts("c7", p_bottom("MP4"), snap(p_bottom("MP4") + single))

    def strip(centre, bottom, top):
        return draw.strip(cell, f, centre, bottom, top)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # tracks between the rows: the inner nodes next to each row, then cob and CI between them.
    # The sb pad keeps Cnt.e from MN13's wider diffusion, and CI's track rises until its pad on
    # MN12 keeps Gat.b from the sb pad beside it.
    y_n = snap(max(n[name][1] for name in ("c1", "c4", "c8")) + space + half_metal)
    y_sb = snap(max(n_top("MN13") + rules["cont_poly_active_space"] + cont / 2,
                    n_top("MN13") + pad + rules["poly_active_space"], n["c1"][1] + space + cap))
    y_cob = snap(max(y_n + half_metal + space + cap, n_top("MN14") + rules["cont_poly_active_space"] + cont / 2,
                     n_top("MN14") + pad + rules["poly_active_space"]))
    y_ci = snap(max(y_cob + cap + space + half_metal, y_sb + 2 * pad + poly_space))
    y_p = snap(y_ci + cap + space + half_metal)
    if y_p + half_metal + space > min(p[name][0] for name in ("c1", "c4", "c8")) + 1e-9:
        raise ValueError("no room for the tracks between the rows")
    pad_reach = max(cont / 2 + rules["cont_poly_active_space"], pad + rules["poly_active_space"])
    for name, y in (("MP13", y_sb), ("MP14", y_cob)):
        if y + pad_reach > p_bottom(name) + 1e-9:
            raise ValueError(f"no room for the inverter's gate pad under {name}")

    # pads hang off a stripe's edge, away from the contact column beside them
    def right_of(name):
        return snap(x[name] - gate / 2 + pad)

    def left_of(name):
        return snap(x[name] + gate / 2 - pad)

    # sb: the nMOS and pMOS contacts at c2 run left along the inner tracks to a column that joins
    # them at MN13's pad, so that CI's track passes c2 between the rows
    x_sb = right_of("MN13")
    strip(x["c2"], n["c2"][0], y_n + half_metal)
    strip(x["c2"], y_p - half_metal, p["c2"][1])
    line(y_n, x_sb - half_metal, x["c2"] + half_metal)
    line(y_p, x_sb - half_metal, x["c2"] + half_metal)
    strip(x_sb, y_n - half_metal, y_p + half_metal)
    draw.gate_contact(cell, rules, x_sb, y_sb)

    # n3 and p3, n2 and p2: contacts joined along the inner tracks, past the supply column between
    for left, right in (("c3", "c5"), ("c7", "c9")):
        for name in (left, right):
            strip(x[name], n[name][0], y_n + half_metal)
            strip(x[name], y_p - half_metal, p[name][1])
        line(y_n, x[left] - half_metal, x[right] + half_metal)
        line(y_p, x[left] - half_metal, x[right] + half_metal)

    # cob: column at c10 from row to row, one track to pads on MN6 and MN14
    cob_left, cob_right = right_of("MN6"), left_of("MN14")
    strip(x["c10"], n["c10"][0], p["c10"][1])
    line(y_cob, cob_left - half_metal, cob_right + half_metal)
    for centre in (cob_left, cob_right):
        draw.gate_contact(cell, rules, centre, y_cob)

    # CI: pads on MN12, MN9 and MN3 on one track, which is its pin
    ci_pads = (left_of("MN12"), right_of("MN9"), left_of("MN3"))
    pad_shapes = [draw.gate_contact(cell, rules, centre, y_ci) for centre in ci_pads]
    ci_shapes = [line(y_ci, ci_pads[0] - half_metal, ci_pads[-1] + half_metal)] + pad_shapes

    # A and B: pads in the break right of c6, on GatPoly joined to their buses; each pin reaches
    # right over c7 for Metal1's least area
    pad_height = 2 * cap
    pad_width = math.ceil(rules["metal1_area"] / pad_height / GRID - 1e-6) * GRID
    x_pin = snap(x["c6"] + pad_clearance)
    rect(cell, GATPOLY, x_pin - pad, bus_low, x_pin + pad, y_a + pad)
    rect(cell, GATPOLY, x_pin - pad, y_b - pad, x_pin + pad, top_bus_high)
    pin_shapes = {}
    for name, y in (("A", y_a), ("B", y_b)):
        draw.contact(cell, rules, x_pin, y)
        pin_shapes[name] = [rect(cell, METAL1, x_pin - half_metal, y - cap, x_pin - half_metal + pad_width, y + cap)]
    if x_pin - half_metal + pad_width + space > x["c8"] - half_metal + 1e-9:
        raise ValueError("no room for the A and B pins between c6 and c8")

    # S and CO: the contacts at c0 and c12 joined by their columns
    s_shapes = [strip(x["c0"], n["c0"][0], p["c0"][1])]
    co_shapes = [strip(x["c12"], n["c12"][0], p["c12"][1])]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    supplies = ("c1", "c4", "c6", "c8", "c11")
    vss_shapes = [vss] + [strip(x[name], vss_rail.bottom, n[name][1]) for name in supplies]
    vdd_shapes = [vdd] + [strip(x[name], p[name][0], vdd_rail.top) for name in supplies]

    draw.pin(cell, "S", s_shapes)
    draw.pin(cell, "CO", co_shapes)
    draw.pin(cell, "A", pin_shapes["A"])
    draw.pin(cell, "B", pin_shapes["B"])
    draw.pin(cell, "CI", ci_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

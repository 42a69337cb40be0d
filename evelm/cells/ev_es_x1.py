"""ev_es_x1 layout: NAND2 and OAI21 on shared PS and G stripes, output inverter."""

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, METAL1, rect, snap

NAME = "ev_es_x1"
SITES = 9

# stripes left to right, each with its nMOS and pMOS device
STRIPES = (("sG1", "MN5", "MP2"), ("sPS1", "MN4", "MP1"), ("sK", "MN3", "MP3"),
           ("sPS2", "MN1", "MP4"), ("sG2", "MN2", "MP5"), ("sN", "MN6", "MP6"))


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f
    poly_space = rules["poly_space"]

    # columns: the nMOS row breaks between c3 (n) and c4 (k), where the pMOS row runs on as n;
    # m and r, the only inner nodes, sit uncontacted between sPS2 and sG2
    x = draw.place(first, (("c0", 0), ("sG1", half_pitch), ("c1", half_pitch), ("sPS1", half_pitch),
                           ("c2", half_pitch), ("sK", half_pitch), ("c3", half_pitch), ("c4", gap),
                           ("sPS2", half_pitch), ("sG2", gate + poly_space), ("c5", half_pitch), ("sN", half_pitch),
                           ("c6", half_pitch)))
    if x["c6"] + first > width + 1e-9:
        raise ValueError(f"{NAME} does not fit in {SITES} sites")
    if half_pitch - gate / 2 + pad - metal < space - 1e-9:
        raise ValueError("a pad hanging off a stripe's edge meets the contact column beyond it")

    # rows: PS's pads and line under the nMOS row, a G bus over the pMOS row. The PS line runs
    # along the VSS rail for more than 1 um, so it keeps M1.e's wide spacing from it.
    vss_rail, vdd_rail = template.rails
    y_ps = snap(vss_rail.top + rules["metal1_wide_space"] + cap)
    # the contacts over the PS line, at c2 to c4, keep M1.b from it
    contact_low = min(draw.contact_column(rules, 0, width_of[d])[0] for d in ("MN4", "MN3", "MN1")) - cap
    n_bottom = snap(max(y_ps + cont / 2 + rules["cont_poly_active_space"], y_ps + pad + rules["poly_active_space"],
                        y_ps + cap + space - contact_low))
    bus_high = snap(template.taps[1].bottom - rules["poly_active_space"])
    bus_low = snap(bus_high - gate)
    p_top = snap(min(bus_low - poly_space - endcap, template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)
    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ: two diffusions in the nMOS row, one in the pMOS row
    def n_rows(size):
        return n_bottom, snap(n_bottom + size)

    def p_rows(size):
        return snap(p_top - size), p_top

    left, right = STRIPES[:3], STRIPES[3:]
    draw.diffusion(cell, rules, [x[s] for s, _, _ in left], [width_of[n] for _, n, _ in left],
                   (x["c0"] - extension, x["c3"] + extension), n_rows)
    draw.diffusion(cell, rules, [x[s] for s, _, _ in right], [width_of[n] for _, n, _ in right],
                   (x["c4"] - extension, x["c6"] + extension), n_rows)
    draw.diffusion(cell, rules, [x[s] for s, _, _ in STRIPES], [width_of[p] for _, _, p in STRIPES],
                   (x["c0"] - extension, x["c6"] + extension), p_rows)

    # gates: PS stripes reach down to their pads, G stripes up to the bus
    def stripe(name, bottom, top):
        rect(cell, GATPOLY, x[name] - gate / 2, bottom, x[name] + gate / 2, top)

    low, high = n_bottom - endcap, p_top + endcap
    for name in ("sK", "sN"):
        stripe(name, low, high)
    for name in ("sPS1", "sPS2"):
        stripe(name, y_ps - pad, high)
    for name in ("sG1", "sG2"):
        stripe(name, low, bus_high)
    rect(cell, GATPOLY, x["sG1"] - gate / 2, bus_low, x["sG2"] + gate / 2, bus_high)

    # contacts; a shared column takes the narrower device
    n_column, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)

    n = {name: n_column(name, *devices) for name, devices in
         (("c0", ("MN5",)), ("c1", ("MN5", "MN4")), ("c2", ("MN4", "MN3")), ("c3", ("MN3",)), ("c4", ("MN1",)),
          ("c5", ("MN2", "MN6")), ("c6", ("MN6",)))}
    p = {name: p_column(name, *devices) for name, devices in
         (("c0", ("MP2",)), ("c1", ("MP2", "MP1")), ("c2", ("MP1", "MP3")), ("c3", ("MP3", "MP4")),
          ("c5", ("MP5", "MP6")), ("c6", ("MP6",)))}

    def strip(centre, bottom, top):
        return draw.strip(cell, f, centre, bottom, top)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # PS: pads hang off the stripes' outer edges under the nMOS row, clear of VSS at c1 and of sG2,
    # and one line joins them
    ps_left = snap(x["sPS1"] - gate / 2 + pad)
    ps_right = snap(x["sPS2"] + gate / 2 - pad)
    for centre in (ps_left, ps_right):
        rect(cell, GATPOLY, centre - pad, y_ps - pad, centre + pad, y_ps + pad)
        draw.contact(cell, rules, centre, y_ps)
    ps_shapes = [rect(cell, METAL1, ps_left - half_metal, y_ps - cap, ps_right + half_metal, y_ps + cap)]

    # q: both nMOS contacts up to a line over VSS at c1
    y_q = snap(n["c1"][1] + space + half_metal)
    line(y_q, x["c0"] - half_metal, x["c2"] + half_metal)
    for name in ("c0", "c2"):
        strip(x[name], n[name][0], y_q + half_metal)

    # k: the pMOS contact at c1 runs to a pad on sK's left edge, above q; the nMOS contact at c4
    # reaches a pad right of c3, on a GatPoly bar from sK that passes under n
    y_k = snap(y_q + half_metal + space + cap)
    k_left = snap(x["sK"] + gate / 2 - pad)
    draw.gate_contact(cell, rules, k_left, y_k)
    line(y_k, x["c1"] - half_metal, k_left + half_metal)
    strip(x["c1"], y_k - half_metal, p["c1"][1])

    y_kb = snap(max(n_top("MN1") + cont / 2 + rules["cont_poly_active_space"],
                    n_top("MN1") + pad + rules["poly_active_space"]))
    k_right = snap(x["sPS2"] - gate / 2 - poly_space - pad)
    if k_right - half_metal - (x["c3"] + half_metal) < space - 1e-9:
        raise ValueError("no room for k's pad between n at c3 and sPS2")
    draw.gate_contact(cell, rules, k_right, y_kb)
    rect(cell, GATPOLY, x["sK"], y_kb - gate / 2, k_right, y_kb + gate / 2)
    rect(cell, METAL1, k_right - half_metal, y_kb - cap, x["c4"] + half_metal, y_kb + cap)
    strip(x["c4"], n["c4"][0], y_kb + cap)

    # n: column at c3 from row to row, across above k's pad to a pad on sN
    y_n = snap(y_kb + cap + space + half_metal)
    if y_n + cont / 2 + rules["cont_poly_active_space"] > p_bottom("MP6") + 1e-9:
        raise ValueError("no room for n's pad under the pMOS row")
    strip(x["c3"], n["c3"][0], p["c3"][1])
    line(y_n, x["c3"] - half_metal, x["sN"] + half_metal)
    draw.gate_contact(cell, rules, x["sN"], y_n)

    # G: a pad on the left edge of sG1 between q and the pMOS contacts, widened to the left
    g_pad = snap(x["sG1"] + gate / 2 - pad)
    draw.gate_contact(cell, rules, g_pad, y_k)
    g_shapes = [rect(cell, METAL1, x["c0"] - half_metal, y_q + half_metal + space, g_pad + half_metal,
                     p["c0"][0] - space)]

    # X: contacts at c6 joined by a column clear of sN's pad
    x_column = snap(x["sN"] + half_metal + space + half_metal)
    x_shapes = [rect(cell, METAL1, x_column - half_metal, n["c6"][0], x_column + half_metal + metal, p["c6"][1])]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss] + [strip(x[name], vss_rail.bottom, n[name][1]) for name in ("c1", "c5")]
    vdd_shapes = [vdd] + [strip(x[name], p[name][0], vdd_rail.top) for name in ("c0", "c2", "c5")]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "PS", ps_shapes)
    draw.pin(cell, "G", g_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

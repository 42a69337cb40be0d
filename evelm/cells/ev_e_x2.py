"""ev_e_x2 layout: PS inverter, transmission-gate XNOR, two-finger output inverter around X."""

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, METAL1, rect, snap

NAME = "ev_e_x2"
SITES = 9


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f
    poly_space = rules["poly_space"]

    # columns: ev_e_x1's PS inverter (sPS) and XNOR (s2 is G, s1 splits into PS under psb), then
    # the output fingers sN1 and sN2 either side of X at cG, with VSS and VDD at cF and cH
    x = draw.place(first, (("cA", 0), ("sPS", half_pitch), ("cB", half_pitch), ("cC", gap), ("s2", half_pitch),
                           ("cD", half_pitch), ("s1", half_pitch), ("cE", half_pitch), ("cF", gap),
                           ("sN1", half_pitch), ("cG", half_pitch), ("sN2", half_pitch), ("cH", half_pitch)))
    if x["cH"] + first > width + 1e-9:
        raise ValueError(f"{NAME} does not fit in {SITES} sites")

    # rows: a PS bus under the nMOS row, and a psb bus along the top edge with its pad below it.
    # ev_e_x1's psb bus over the pMOS row would hold the row's top too low for MP1 above pSD.i.
    vss_rail, vdd_rail = template.rails
    bus_low = snap(template.taps[0].top + rules["poly_active_space"])
    y_ps = snap(vss_rail.top + space + cap)
    n_bottom = snap(max(y_ps + cont / 2 + rules["cont_poly_active_space"], y_ps + pad + rules["poly_active_space"],
                        bus_low + gate + poly_space + endcap))
    top_bus_high = snap(template.taps[1].bottom - rules["poly_active_space"])
    top_bus_low = snap(top_bus_high - gate)
    y_psb = snap(vdd_rail.bottom - space - cap)
    p_top = snap(min(top_bus_low - poly_space - endcap, y_psb - cont / 2 - rules["cont_poly_active_space"],
                     y_psb - pad - rules["poly_active_space"],
                     template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)

    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ: three diffusions in the nMOS row, two in the pMOS row
    def n_rows(size):
        return n_bottom, snap(n_bottom + size)

    def p_rows(size):
        return snap(p_top - size), p_top

    output_ends = (x["cF"] - extension, x["cH"] + extension)
    draw.diffusion(cell, rules, [x["sPS"]], [width_of["MN1"]], (x["cA"] - extension, x["cB"] + extension), n_rows)
    draw.diffusion(cell, rules, [x["s2"], x["s1"]], [width_of["MN3"], width_of["MN2"]],
                   (x["cC"] - extension, x["cE"] + extension), n_rows)
    draw.diffusion(cell, rules, [x["sN1"], x["sN2"]], [width_of["MN4"], width_of["MN5"]], output_ends, n_rows)
    draw.diffusion(cell, rules, [x["sPS"], x["s2"], x["s1"]], [width_of[d] for d in ("MP1", "MP3", "MP2")],
                   (x["cA"] - extension, x["cE"] + extension), p_rows)
    draw.diffusion(cell, rules, [x["sN1"], x["sN2"]], [width_of["MP4"], width_of["MP5"]], output_ends, p_rows)

    # gates
    def stripe(name, bottom, top):
        rect(cell, GATPOLY, x[name] - gate / 2, bottom, x[name] + gate / 2, top)

    stripe("sPS", bus_low, p_top + endcap)
    for name in ("s2", "sN1", "sN2"):
        stripe(name, n_bottom - endcap, p_top + endcap)
    stripe("s1", bus_low, n_top("MN2") + endcap)
    stripe("s1", p_bottom("MP2") - endcap, top_bus_high)
    rect(cell, GATPOLY, x["sPS"] - gate / 2, bus_low, x["s1"] + gate / 2, snap(bus_low + gate))

    # contacts
    n_column, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)

    n = {name: n_column(name, *devices) for name, devices in
         (("cA", ("MN1",)), ("cB", ("MN1",)), ("cC", ("MN3",)), ("cD", ("MN3", "MN2")), ("cE", ("MN2",)),
          ("cF", ("MN4",)), ("cG", ("MN4", "MN5")), ("cH", ("MN5",)))}
    p = {name: p_column(name, *devices) for name, devices in
         (("cA", ("MP1",)), ("cB", ("MP1", "MP3")), ("cD", ("MP3", "MP2")), ("cE", ("MP2",)), ("cF", ("MP4",)),
          ("cG", ("MP4", "MP5")), ("cH", ("MP5",)))}

    def strip(centre, bottom, top):
        return draw.strip(cell, f, centre, bottom, top)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # PS: its nMOS contact at cC drops to a pad on the bus, clear of s2
    ps_pad = snap(x["s2"] - gate / 2 - poly_space - pad)
    rect(cell, GATPOLY, ps_pad - pad, bus_low, ps_pad + pad, y_ps + pad)
    draw.contact(cell, rules, ps_pad, y_ps)
    ps_shapes = [rect(cell, METAL1, ps_pad - half_metal, y_ps - cap, x["cC"] + half_metal, n["cC"][1])]

    # psb: column at cB up to a pad under the top bus, which runs to s1's pMOS half
    psb_pad = snap(x["cB"] + gap / 2)
    rect(cell, GATPOLY, psb_pad - pad, y_psb - pad, psb_pad + pad, top_bus_high)
    rect(cell, GATPOLY, psb_pad, top_bus_low, x["s1"] + gate / 2, top_bus_high)
    draw.contact(cell, rules, psb_pad, y_psb)
    strip(x["cB"], n["cB"][0], y_psb + cap)
    rect(cell, METAL1, x["cB"] - half_metal, y_psb - cap, psb_pad + half_metal, y_psb + cap)

    # G: its two contacts at cE each reach a pad beside them, the pads are joined in GatPoly
    # under n, and a GatPoly branch runs between s1's halves to s2
    g_pad = snap(x["s1"] + gate / 2 + poly_space + pad)
    y_ga = snap(n_top("MN2") + rules["cont_poly_active_space"] + cont / 2)
    y_n = snap(y_ga + cap + space + half_metal)
    y_gb = snap(y_n + half_metal + space + cap)
    if y_gb + cont / 2 + rules["cont_poly_active_space"] > p_bottom("MP2") + 1e-9:
        raise ValueError("no room for G's pads between the rows")
    for y in (y_ga, y_gb):
        rect(cell, GATPOLY, g_pad - pad, y - pad, g_pad + pad, y + pad)
        draw.contact(cell, rules, g_pad, y)
    # the pads' full width between them, so the branch leaves no notch under Gat.b
    rect(cell, GATPOLY, g_pad - pad, y_ga, g_pad + pad, y_gb)
    rect(cell, GATPOLY, x["s2"], y_n - gate / 2, g_pad, y_n + gate / 2)
    g_shapes = [rect(cell, METAL1, x["cE"] - half_metal, n["cE"][0], g_pad + half_metal, y_ga + cap)]
    rect(cell, METAL1, x["cE"] - half_metal, y_gb - cap, g_pad + half_metal, p["cE"][1])

    # n: column at cD, across to a pad hanging left off sN1, clear of X's column at cG; a GatPoly
    # bar under that column carries n on to sN2
    n_pad = snap(x["sN1"] + gate / 2 - pad)
    if x["cG"] - half_metal - (n_pad + half_metal) < space - 1e-9:
        raise ValueError("n's pad on sN1 meets X's column at cG")
    strip(x["cD"], n["cD"][0], p["cD"][1])
    line(y_n, x["cD"] - half_metal, n_pad + half_metal)
    draw.gate_contact(cell, rules, n_pad, y_n)
    rect(cell, GATPOLY, x["sN1"], y_n - gate / 2, x["sN2"], y_n + gate / 2)

    # X: contacts at cG joined by a column widened to the right, over sN2
    x_shapes = [rect(cell, METAL1, x["cG"] - half_metal, n["cG"][0], x["cG"] + 1.5 * metal, p["cG"][1])]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss] + [strip(x[name], vss_rail.bottom, n[name][1]) for name in ("cA", "cF", "cH")]
    vdd_shapes = [vdd] + [strip(x[name], p[name][0], vdd_rail.top) for name in ("cA", "cF", "cH")]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "PS", ps_shapes)
    draw.pin(cell, "G", g_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

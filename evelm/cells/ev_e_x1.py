"""ev_e_x1 layout: PS inverter, transmission-gate XNOR, output inverter."""

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, METAL1, rect, snap

NAME = "ev_e_x1"
SITES = 8


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f

    # columns: PS inverter (sPS), the XNOR (s2 is G, s1 splits into PS under psb), output (sN)
    x = draw.place(first, (("cA", 0), ("sPS", half_pitch), ("cB", half_pitch), ("cC", gap), ("s2", half_pitch),
                           ("cD", half_pitch), ("s1", half_pitch), ("cE", half_pitch), ("cF", gap),
                           ("sN", half_pitch), ("cG", half_pitch)))

    # rows: a PS bus under the nMOS row and a psb bus over the pMOS row
    vss_rail, vdd_rail = template.rails
    bus_low = snap(template.taps[0].top + rules["poly_active_space"])
    y_ps = snap(vss_rail.top + space + cap)
    n_bottom = snap(max(y_ps + cont / 2 + rules["cont_poly_active_space"], y_ps + pad + rules["poly_active_space"],
                        bus_low + gate + rules["poly_space"] + endcap))
    y_psb = snap(vdd_rail.bottom - space - cap)
    p_top = snap(min(y_psb - gate / 2 - rules["poly_space"] - endcap,
                     template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)

    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ
    def n_rows(size):
        return n_bottom, snap(n_bottom + size)

    def p_rows(size):
        return snap(p_top - size), p_top

    draw.diffusion(cell, rules, [x["sPS"]], [width_of["MN1"]], (x["cA"] - extension, x["cB"] + extension), n_rows)
    draw.diffusion(cell, rules, [x["s2"], x["s1"]], [width_of["MN3"], width_of["MN2"]],
                   (x["cC"] - extension, x["cE"] + extension), n_rows)
    draw.diffusion(cell, rules, [x["sN"]], [width_of["MN4"]], (x["cF"] - extension, x["cG"] + extension), n_rows)
    draw.diffusion(cell, rules, [x["sPS"], x["s2"], x["s1"]], [width_of[d] for d in ("MP1", "MP3", "MP2")],
                   (x["cA"] - extension, x["cE"] + extension), p_rows)
    draw.diffusion(cell, rules, [x["sN"]], [width_of["MP4"]], (x["cF"] - extension, x["cG"] + extension), p_rows)

    # gates
    def stripe(name, bottom, top):
        rect(cell, GATPOLY, x[name] - gate / 2, bottom, x[name] + gate / 2, top)

    bus_high = snap(bus_low + gate)
    stripe("sPS", bus_low, p_top + endcap)
    stripe("s2", n_bottom - endcap, p_top + endcap)
    stripe("sN", n_bottom - endcap, p_top + endcap)
    stripe("s1", bus_low, n_top("MN2") + endcap)
    stripe("s1", p_bottom("MP2") - endcap, y_psb + gate / 2)
    rect(cell, GATPOLY, x["sPS"] - gate / 2, bus_low, x["s1"] + gate / 2, bus_high)

    # contacts
    def n_column(name, device):
        return draw.diffusion_contacts(cell, rules, x[name], n_bottom, n_top(device))

    _, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)

    n = {name: n_column(name, device) for name, device in
         (("cA", "MN1"), ("cB", "MN1"), ("cC", "MN3"), ("cD", "MN3"), ("cE", "MN2"), ("cF", "MN4"), ("cG", "MN4"))}
    p = {name: p_column(name, *devices) for name, devices in
         (("cA", ("MP1",)), ("cB", ("MP1", "MP3")), ("cD", ("MP3", "MP2")), ("cE", ("MP2",)), ("cF", ("MP4",)),
          ("cG", ("MP4",)))}

    def strip(centre, bottom, top):
        return draw.strip(cell, f, centre, bottom, top)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # PS: its nMOS contact at cC drops to a pad on the bus, clear of s2
    ps_pad = snap(x["s2"] - gate / 2 - rules["poly_space"] - pad)
    rect(cell, GATPOLY, ps_pad - pad, bus_low, ps_pad + pad, y_ps + pad)
    draw.contact(cell, rules, ps_pad, y_ps)
    ps_shapes = [rect(cell, METAL1, ps_pad - half_metal, y_ps - cap, x["cC"] + half_metal, n["cC"][1])]

    # psb: column at cB up to a pad on the top bus, which runs to s1's pMOS half
    psb_pad = snap(x["cB"] + gap / 2)
    rect(cell, GATPOLY, psb_pad - pad, y_psb - pad, psb_pad + pad, y_psb + pad)
    rect(cell, GATPOLY, psb_pad, y_psb - gate / 2, x["s1"] + gate / 2, y_psb + gate / 2)
    draw.contact(cell, rules, psb_pad, y_psb)
    strip(x["cB"], n["cB"][0], y_psb + cap)
    rect(cell, METAL1, x["cB"] - half_metal, y_psb - cap, psb_pad + half_metal, y_psb + cap)

    # G: its two contacts at cE each reach a pad beside them, the pads are joined in GatPoly
    # under n, and a GatPoly branch runs between s1's halves to s2
    g_pad = snap(x["s1"] + gate / 2 + rules["poly_space"] + pad)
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

    # n: column at cD, across to a pad on sN
    strip(x["cD"], n["cD"][0], p["cD"][1])
    line(y_n, x["cD"] - half_metal, x["sN"] + half_metal)
    draw.gate_contact(cell, rules, x["sN"], y_n)

    # X: contacts at cG joined by a column clear of sN's pad
    x_column = snap(x["sN"] + half_metal + space + half_metal)
    x_shapes = [rect(cell, METAL1, x_column - half_metal, n["cG"][0], x_column + 1.5 * metal, p["cG"][1])]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss] + [strip(x[name], vss_rail.bottom, n[name][1]) for name in ("cA", "cF")]
    vdd_shapes = [vdd] + [strip(x[name], p[name][0], vdd_rail.top) for name in ("cA", "cF")]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "PS", ps_shapes)
    draw.pin(cell, "G", g_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

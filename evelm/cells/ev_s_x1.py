"""ev_s_x1 layout: PS inverter, transmission-gate XOR of PS and kb, NAND2 forming kb, output inverter."""

import math

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, GRID, METAL1, rect, snap

NAME = "ev_s_x1"
SITES = 11


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f
    poly_space = rules["poly_space"]

    # columns: PS inverter (sPS), the XOR (s2 is kb, s1 splits into psb under PS), the NAND (sG,
    # sP) and the output (sN). kb's pads sit right of cE, so G's stripe keeps Gat.b from them.
    kb_pad_offset = gate / 2 + poly_space + pad - half_pitch
    x = draw.place(first, (("cA", 0), ("sPS", half_pitch), ("cB", half_pitch), ("cC", gap), ("s2", half_pitch),
                           ("cD", half_pitch), ("s1", half_pitch), ("cE", half_pitch),
                           ("sG", kb_pad_offset + pad + poly_space + gate / 2), ("cM", half_pitch),
                           ("sP", half_pitch), ("cF", half_pitch), ("cH", gap), ("sN", half_pitch),
                           ("cG", half_pitch)))

    # rows: a psb bus under the nMOS row, and a PS bus along the top edge with its pad below it
    vss_rail, vdd_rail = template.rails
    bus_low = snap(template.taps[0].top + rules["poly_active_space"])
    y_psb = snap(vss_rail.top + space + cap)
    n_bottom = snap(max(y_psb + cont / 2 + rules["cont_poly_active_space"],
                        y_psb + pad + rules["poly_active_space"], bus_low + gate + poly_space + endcap))
    top_bus_high = snap(template.taps[1].bottom - rules["poly_active_space"])
    top_bus_low = snap(top_bus_high - gate)
    y_ps = snap(vdd_rail.bottom - space - cap)
    p_top = snap(min(top_bus_low - poly_space - endcap, y_ps - cont / 2 - rules["cont_poly_active_space"],
                     y_ps - pad - rules["poly_active_space"],
                     template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)

    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ: the nMOS row is one diffusion, the pMOS row three
    def n_rows(size):
        return n_bottom, snap(n_bottom + size)

    def p_rows(size):
        return snap(p_top - size), p_top

    n_gates = ["sPS", "s2", "s1", "sG", "sP", "sN"]
    draw.diffusion(cell, rules, [x[g] for g in n_gates],
                   [width_of[d] for d in ("MN3", "MN5", "MN4", "MN1", "MN2", "MN6")],
                   (x["cA"] - extension, x["cG"] + extension), n_rows)
    draw.diffusion(cell, rules, [x["sPS"]], [width_of["MP3"]], (x["cA"] - extension, x["cB"] + extension), p_rows)
    draw.diffusion(cell, rules, [x[g] for g in ("s2", "s1", "sG", "sP")],
                   [width_of[d] for d in ("MP5", "MP4", "MP2", "MP1")],
                   (x["cC"] - extension, x["cF"] + extension), p_rows)
    draw.diffusion(cell, rules, [x["sN"]], [width_of["MP6"]], (x["cH"] - extension, x["cG"] + extension), p_rows)

    # gates
    def stripe(name, bottom, top):
        rect(cell, GATPOLY, x[name] - gate / 2, bottom, x[name] + gate / 2, top)

    full_bottom, full_top = n_bottom - endcap, p_top + endcap
    stripe("sPS", full_bottom, top_bus_high)
    for name in ("s2", "sG", "sP", "sN"):
        stripe(name, full_bottom, full_top)
    stripe("s1", bus_low, n_top("MN4") + endcap)
    stripe("s1", p_bottom("MP4") - endcap, top_bus_high)
    rect(cell, GATPOLY, x["sPS"] - gate / 2, top_bus_low, x["s1"] + gate / 2, top_bus_high)

    # contacts
    def n_column(name, device, low=False):
        top = n_top(device)
        if low:
            top = snap(n_bottom + cont + 2 * rules["cont_active_enclosure"])
        return draw.diffusion_contacts(cell, rules, x[name], n_bottom, top)

    _, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)

    n = {"cA": n_column("cA", "MN3"), "cB": n_column("cB", "MN3"), "cD": n_column("cD", "MN5"),
         "cE": n_column("cE", "MN4"), "cF": n_column("cF", "MN2", low=True), "cH": n_column("cH", "MN2"),
         "cG": n_column("cG", "MN6")}
    p = {"cA": p_column("cA", "MP3"), "cB": p_column("cB", "MP3"), "cC": p_column("cC", "MP5"),
         "cD": p_column("cD", "MP5", "MP4"), "cE": p_column("cE", "MP4", "MP2"), "cM": p_column("cM", "MP2", "MP1"),
         "cF": p_column("cF", "MP1"), "cH": p_column("cH", "MP6"), "cG": p_column("cG", "MP6")}

    def strip(centre, bottom, top):
        return draw.strip(cell, f, centre, bottom, top)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # psb: column at cB, down to a pad on the bus under the nMOS row, which runs to s1's nMOS half
    psb_pad = snap(x["cB"] + gap / 2)
    rect(cell, GATPOLY, psb_pad - pad, bus_low, psb_pad + pad, y_psb + pad)
    rect(cell, GATPOLY, psb_pad, bus_low, x["s1"] + gate / 2, snap(bus_low + gate))
    draw.contact(cell, rules, psb_pad, y_psb)
    strip(x["cB"], y_psb - cap, p["cB"][1])
    rect(cell, METAL1, x["cB"] - half_metal, y_psb - cap, psb_pad + half_metal, y_psb + cap)

    # PS: its pMOS contact at cC rises to a pad under the top bus, clear of s2
    ps_pad = snap(x["s2"] - gate / 2 - poly_space - pad)
    rect(cell, GATPOLY, ps_pad - pad, y_ps - pad, ps_pad + pad, top_bus_high)
    draw.contact(cell, rules, ps_pad, y_ps)
    ps_shapes = [rect(cell, METAL1, ps_pad - half_metal, p["cC"][0], x["cC"] + half_metal, y_ps + cap)]

    # G and P: pads on their stripes under the n line, above the contacts at cE and cF
    y_in = snap(max(n_top("MN1") + rules["cont_poly_active_space"] + cont / 2,
                    n["cF"][1] + space + cap, n["cE"][1] + space + cap))
    y_n = snap(y_in + cap + space + half_metal)
    y_kb = snap(y_n + half_metal + space + cap)
    if y_kb + cont / 2 + rules["cont_poly_active_space"] > p_bottom("MP4") + 1e-9:
        raise ValueError("no room for kb's pads between the rows")
    g_pad = snap(x["s1"] + gate / 2 + poly_space + pad)
    g_left = snap(g_pad + half_metal + space)
    p_left = snap(x["sP"] - half_metal)
    g_right = snap(p_left - space)
    p_right = snap(p_left + math.ceil(rules["metal1_area"] / (2 * cap) / GRID - 1e-6) * GRID)
    # both pads hang right of their stripes, clear of kb's pads and of each other
    for name in ("sG", "sP"):
        draw.gate_contact(cell, rules, snap(x[name] - gate / 2 + pad), y_in)
    g_shapes = [rect(cell, METAL1, g_left, y_in - cap, g_right, y_in + cap)]
    p_shapes = [rect(cell, METAL1, p_left, y_in - cap, p_right, y_in + cap)]

    # kb: the nMOS contact at cE and the pMOS ones at cE and cF reach pads right of cE, joined
    # in GatPoly under the n line, with a branch between s1's halves to s2
    for y in (snap(y_n - half_metal - space - cap), y_kb):
        rect(cell, GATPOLY, g_pad - pad, y - pad, g_pad + pad, y + pad)
        draw.contact(cell, rules, g_pad, y)
    y_ka = snap(y_n - half_metal - space - cap)
    rect(cell, GATPOLY, g_pad - pad, y_ka, g_pad + pad, y_kb)
    rect(cell, GATPOLY, x["s2"], y_n - gate / 2, g_pad, y_n + gate / 2)
    rect(cell, METAL1, x["cE"] - half_metal, n["cE"][0], g_pad + half_metal, y_ka + cap)
    rect(cell, METAL1, x["cE"] - half_metal, y_kb - cap, g_pad + half_metal, p["cE"][1])
    line(y_kb, x["cE"] - half_metal, x["cF"] + half_metal)
    strip(x["cF"], y_kb - half_metal, p["cF"][1])

    # n: column at cD, across to a pad on sN
    strip(x["cD"], n["cD"][0], p["cD"][1])
    line(y_n, x["cD"] - half_metal, x["sN"] + half_metal)
    draw.gate_contact(cell, rules, x["sN"], y_n)

    # X: contacts at cG joined by a column clear of sN's pad
    x_column = snap(x["sN"] + half_metal + space + half_metal)
    x_shapes = [rect(cell, METAL1, x_column - half_metal, n["cG"][0], x_column + 1.5 * metal, p["cG"][1])]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss] + [strip(x[name], vss_rail.bottom, n[name][1]) for name in ("cA", "cF", "cH")]
    vdd_shapes = [vdd] + [strip(x[name], p[name][0], vdd_rail.top) for name in ("cA", "cM", "cH")]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "PS", ps_shapes)
    draw.pin(cell, "P", p_shapes)
    draw.pin(cell, "G", g_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

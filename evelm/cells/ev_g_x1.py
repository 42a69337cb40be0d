"""ev_g_x1 layout: AOI21 and inverter in one diffusion a row."""

import math

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, GRID, METAL1, rect, snap

NAME = "ev_g_x1"
SITES = 6

# stripes left to right, each with its nMOS and pMOS device
STRIPES = (("P", "MN3", "MP2"), ("H", "MN2", "MP3"), ("G", "MN1", "MP1"), ("NB", "MN4", "MP4"))


def build(template, rules, name=NAME):
    """The cell, with its widths from the schematic of name (ev_gs_x1 shares this drawing)."""
    devices = spice.read(schematic(name), name).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(name)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f

    # G's pad sits on its stripe between the nb column at c2 and the VSS contact at c3, so the
    # stripe moves right of c2 until the pad's Metal1 clears that column, and c3 moves one grid
    # step further so the pad's contact keeps Cnt.e from NB's wider diffusion
    pad_clearance = half_metal + rules["metal1_space"] + half_metal
    x = {"c0": snap(first)}
    x["P"] = snap(x["c0"] + half_pitch)
    x["c1"] = snap(x["P"] + half_pitch)
    x["H"] = snap(x["c1"] + half_pitch)
    x["c2"] = snap(x["H"] + half_pitch)
    x["G"] = snap(x["c2"] + max(half_pitch, pad_clearance))
    nb_step = gate / 2 + rules["active_extension"]
    x["c3"] = snap(max(x["G"] + half_pitch,
                       x["G"] + cont / 2 + rules["cont_poly_active_space"] + nb_step - half_pitch))
    x["NB"] = snap(x["c3"] + half_pitch)
    x["c4"] = snap(x["NB"] + half_pitch)

    # rows: H's pad sits under the nMOS row, clear of the VSS rail
    vss_rail, vdd_rail = template.rails
    pad_height = 2 * cap
    pad_width = math.ceil(rules["metal1_area"] / pad_height / GRID - 1e-6) * GRID
    y_h = snap(vss_rail.top + rules["metal1_space"] + cap)
    n_bottom = snap(max(y_h + cont / 2 + rules["cont_poly_active_space"], y_h + pad + rules["poly_active_space"]))
    p_top = snap(min(template.taps[1].bottom - rules["poly_active_space"] - endcap,
                     template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)
    draw.check_rows(template, rules, name, n_bottom, p_top, devices)

    gates = [x[name] for name, _, _ in STRIPES]
    ends = (x["c0"] - extension, x["c4"] + extension)
    draw.diffusion(cell, rules, gates, [width_of[n] for _, n, _ in STRIPES], ends,
              lambda size: (n_bottom, snap(n_bottom + size)))
    draw.diffusion(cell, rules, gates, [width_of[p] for _, _, p in STRIPES], ends,
              lambda size: (snap(p_top - size), p_top))

    for name, _, _ in STRIPES:
        rect(cell, GATPOLY, x[name] - gate / 2, n_bottom - endcap, x[name] + gate / 2, p_top + endcap)

    def strip(centre, bottom, top):
        return draw.strip(cell, f, centre, bottom, top)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # source and drain contacts; a shared column takes the narrower device
    n_column, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)

    n_vss_left = n_column("c0", "MN3")
    # nb's nMOS contact sits at the top of its column and the VSS contact at c3 at the bottom,
    # clear of H's pad below and of G's pad above
    top = min(n_top("MN2"), n_top("MN1"))
    n_nb = draw.diffusion_contacts(cell, rules, x["c2"], top - cont - 2 * rules["cont_active_enclosure"], top)
    n_vss_right = draw.diffusion_contacts(cell, rules, x["c3"], n_bottom,
                                          n_bottom + cont + 2 * rules["cont_active_enclosure"])
    n_x = n_column("c4", "MN4")
    p_vdd = p_column("c3", "MP1", "MP4")
    p_x = p_column("c4", "MP4")

    # pMOS: nb at c1 from the bottom of its diffusion, and j at c0 and c2 from the top, joined
    # by a strap along the top edge that clears the VDD rail
    nb_low = snap(p_bottom("MP2") + rules["cont_active_enclosure"] + cont / 2)
    draw.contact(cell, rules, x["c1"], nb_low)
    p_nb = (snap(nb_low - cap), snap(nb_low + cap))
    j_high = snap(p_top - rules["cont_active_enclosure"] - cont / 2)
    strap = snap(vdd_rail.bottom - rules["metal1_wide_space"] - half_metal)
    for name in ("c0", "c2"):
        draw.contact(cell, rules, x[name], j_high)
        rect(cell, METAL1, x[name] - half_metal, j_high - cap, x[name] + half_metal, strap + half_metal)
    line(strap, x["c0"] - half_metal, x["c2"] + half_metal)
    if strap - half_metal - p_nb[1] < rules["metal1_space"]:
        raise ValueError("no room for nb under the j strap")

    # G: pad on its stripe, above the VSS contact at c3
    y_g = snap(max(n_top("MN1") + rules["cont_poly_active_space"] + cont / 2,
                   n_vss_right[1] + rules["metal1_space"] + cap))

    # G's pin reaches from c2's column to NB's pad, and is tall enough for Metal1's least area
    g_left = x["c2"] + half_metal + rules["metal1_space"]
    g_right = x["NB"] - half_metal - rules["metal1_space"]
    g_top = snap(y_g - cap + math.ceil(rules["metal1_area"] / (g_right - g_left) / GRID - 1e-6) * GRID)

    # nb: down from c1, across to c2 and on to a pad on NB, above G's pin and X's nMOS contacts
    y_nb = snap(max(g_top + rules["metal1_space"] + half_metal, n_x[1] + rules["metal1_space"] + cap))
    strip(x["c1"], y_nb - half_metal, p_nb[1])
    strip(x["c2"], n_nb[0], y_nb + half_metal)
    line(y_nb, x["c1"] - half_metal, x["NB"] + half_metal)
    draw.gate_contact(cell, rules, x["NB"], y_nb)

    # X: contacts at c4 and a column just clear of NB's pad
    x_column = snap(x["NB"] + half_metal + rules["metal1_space"] + half_metal)
    x_right = snap(x_column + 1.5 * metal)
    x_shapes = [rect(cell, METAL1, x_column - half_metal, n_x[0], x_right, n_x[1]),
                rect(cell, METAL1, x_column - half_metal, n_x[1], x_column + half_metal, p_x[0]),
                rect(cell, METAL1, x_column - half_metal, p_x[0], x_right, p_x[1])]

    # P: pad on the left half of its stripe, clear of nb at c1
    y_p = snap(max(n_top("MN3") + rules["cont_poly_active_space"] + cont / 2,
                   n_vss_left[1] + rules["metal1_space"] + cap))
    p_pad = snap(x["P"] + gate / 2 - pad)
    draw.gate_contact(cell, rules, p_pad, y_p)
    p_shapes = [rect(cell, METAL1, p_pad - half_metal - 0.085, snap(n_vss_left[1] + rules["metal1_space"]),
                     p_pad + half_metal, snap(y_p + 0.3))]

    draw.gate_contact(cell, rules, x["G"], y_g)
    g_shapes = [rect(cell, METAL1, g_left, y_g - cap, g_right, g_top)]

    # H: pad under the nMOS row
    rect(cell, GATPOLY, x["H"] - gate / 2, y_h, x["H"] + gate / 2, n_bottom - endcap)
    rect(cell, GATPOLY, x["H"] - pad, y_h - pad, x["H"] + pad, y_h + pad)
    draw.contact(cell, rules, x["H"], y_h)
    h_shapes = [rect(cell, METAL1, x["H"] - pad_width / 2, y_h - cap, x["H"] + pad_width / 2, y_h + cap)]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss] + [strip(x[name], vss_rail.bottom, top) for name, (_, top) in
                          (("c0", n_vss_left), ("c3", n_vss_right))]
    vdd_shapes = [vdd, strip(x["c3"], p_vdd[0], vdd_rail.top)]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "G", g_shapes)
    draw.pin(cell, "P", p_shapes)
    draw.pin(cell, "H", h_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

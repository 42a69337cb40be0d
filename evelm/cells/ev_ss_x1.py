"""ev_ss_x1 layout: NAND2 and kb inverter, series-parallel XOR, PS inverter and output inverter."""

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, METAL1, rect, snap

NAME = "ev_ss_x1"
SITES = 13

# diffusions left to right: end columns and stripes, each stripe named by its nMOS device, with its pMOS one
DIFFUSIONS = (("c0", "c3", (("MN1", "MP2"), ("MN2", "MP1"), ("MN4", "MP4"))),
              ("c4", "c8", (("MN5", "MP5"), ("MN6", "MP6"), ("MN8", "MP8"), ("MN7", "MP7"))),
              ("c9", "c11", (("MN3", "MP3"), ("MN9", "MP9"))))


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f
    poly_space = rules["poly_space"]
    pad_clearance = metal + space

    # columns: NAND (G, P) and kb inverter on one diffusion, the XOR (PS, kb, k, psb) on a second,
    # the PS inverter and the output on a third. Column nets, nMOS/pMOS: c0 kb/VDD, c1 m/kb,
    # c2 VSS/VDD, c3 k, c4 n/c, c5 a/VDD, c6 VSS/c, c7 b/n, c8 n/c, c9 psb, c10 VSS/VDD, c11 X.
    x = draw.place(first, (("c0", 0), ("MN1", half_pitch), ("c1", half_pitch), ("MN2", half_pitch),
                           ("c2", half_pitch), ("MN4", half_pitch), ("c3", half_pitch), ("c4", gap),
                           ("MN5", half_pitch), ("c5", half_pitch), ("MN6", half_pitch), ("c6", half_pitch),
                           ("MN8", half_pitch), ("c7", half_pitch), ("MN7", half_pitch), ("c8", half_pitch),
                           ("c9", gap), ("MN3", half_pitch), ("c10", half_pitch), ("MN9", half_pitch),
                           ("c11", half_pitch)))
    if x["c11"] + first > width + 1e-9:
        raise ValueError(f"{NAME} does not fit in {SITES} sites")

    # rows: kb and n buses under the nMOS row, a PS bus over the pMOS row, and the c strap under
    # the VDD rail
    vss_rail, vdd_rail = template.rails
    bus_low = snap(template.taps[0].top + rules["poly_active_space"])
    bus_high = snap(bus_low + gate)
    y_bus_pad = snap(vss_rail.top + space + cap)
    n_bottom = snap(max(y_bus_pad + cont / 2 + rules["cont_poly_active_space"],
                        y_bus_pad + pad + rules["poly_active_space"], bus_high + poly_space + endcap))
    top_bus_high = snap(template.taps[1].bottom - rules["poly_active_space"])
    top_bus_low = snap(top_bus_high - gate)
    strap = snap(vdd_rail.bottom - rules["metal1_wide_space"] - half_metal)
    p_top = snap(min(top_bus_low - poly_space - endcap,
                     strap - half_metal - space - cap + cont / 2 + rules["cont_active_enclosure"],
                     template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)
    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ: three diffusions a row
    draw.diffusions(cell, rules, x, DIFFUSIONS, width_of, n_bottom, p_top)

    # gates: MN4 and MN6 (kb) reach down to their bus, MN5 and MN3 (PS) up to theirs, and MN9 down
    # to the n bus
    full_bottom, full_top = n_bottom - endcap, p_top + endcap
    for name, bottom, top in (("MN1", full_bottom, full_top), ("MN2", full_bottom, full_top),
                              ("MN4", bus_low, full_top), ("MN5", full_bottom, top_bus_high),
                              ("MN6", bus_low, full_top), ("MN8", full_bottom, full_top),
                              ("MN7", full_bottom, full_top), ("MN3", full_bottom, top_bus_high),
                              ("MN9", bus_low, full_top)):
        rect(cell, GATPOLY, x[name] - gate / 2, bottom, x[name] + gate / 2, top)
    rect(cell, GATPOLY, x["MN4"] - gate / 2, bus_low, x["MN6"] + gate / 2, bus_high)
    rect(cell, GATPOLY, x["MN5"] - gate / 2, top_bus_low, x["MN3"] + gate / 2, top_bus_high)

    # source and drain contacts; a shared column takes the narrower device
    n_column, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)

    n = {name: n_column(name, *names) for name, names in
         (("c0", ("MN1",)), ("c2", ("MN2", "MN4")), ("c3", ("MN4",)), ("c4", ("MN5",)), ("c6", ("MN6", "MN8")),
          ("c8", ("MN7",)), ("c9", ("MN3",)), ("c10", ("MN3", "MN9")), ("c11", ("MN9",)))}
    p = {name: p_column(name, *names) for name, names in
         (("c0", ("MP2",)), ("c1", ("MP2", "MP1")), ("c2", ("MP1", "MP4")), ("c3", ("MP4",)), ("c4", ("MP5",)),
          ("c5", ("MP5", "MP6")), ("c6", ("MP6", "MP8")), ("c7", ("MP8", "MP7")), ("c8", ("MP7",)),
          ("c9", ("MP3",)), ("c10", ("MP3", "MP9")), ("c11", ("MP9",)))}

    def strip(name, bottom, top):
        return draw.strip(cell, f, x[name], bottom, top)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # tracks between the rows: n lowest, then the pads of k, psb and PS (clear of MN9's wider
    # diffusion), then c; on the left the G and P pads, then kb, whose pad keeps Gat.b above P's
    y_n = snap(n["c6"][1] + space + half_metal)
    y_k = snap(max(y_n + half_metal + space + cap,
                   max(n_top(d) for d in ("MN8", "MN7", "MN3", "MN9")) + rules["cont_poly_active_space"] + cont / 2))
    y_c = snap(y_k + cap + space + half_metal)
    y_in = snap(max(n_top("MN1") + rules["cont_poly_active_space"] + cont / 2, n["c2"][1] + space + cap))
    y_kb = snap(y_in + 2 * pad + poly_space)
    p_low = min(p["c4"][0], p["c5"][0], p["c1"][0])
    if y_c + half_metal + space > p_low + 1e-9 or y_kb + cap + space > p_low + 1e-9:
        raise ValueError("no room for the tracks between the rows")

    # kb: staircase from the nMOS contact at c0 to the pMOS one at c1, on to a pad on MN4, clear
    # of c3; the bus joins MN4 to MN6
    kb_pad = snap(x["c3"] - pad_clearance)
    strip("c0", n["c0"][0], y_kb + half_metal)
    strip("c1", y_kb - half_metal, p["c1"][1])
    line(y_kb, x["c0"] - half_metal, kb_pad + half_metal)
    draw.gate_contact(cell, rules, kb_pad, y_kb)

    # k: column at c3, across to a pad on MN8 clear of c7
    k_pad = snap(x["c7"] - pad_clearance)
    strip("c3", n["c3"][0], p["c3"][1])
    line(y_k, x["c3"] - half_metal, k_pad + half_metal)
    draw.gate_contact(cell, rules, k_pad, y_k)

    # psb: column at c9, back to a pad on MN7 clear of c7
    psb_pad = snap(x["c7"] + pad_clearance)
    strip("c9", n["c9"][0], p["c9"][1])
    line(y_k, psb_pad - half_metal, x["c9"] + half_metal)
    draw.gate_contact(cell, rules, psb_pad, y_k)

    # n: nMOS contacts at c4 and c8 and the pMOS one at c7, down at c8 to a pad on the n bus, which
    # runs to MN9; the pad keeps Gat.b from MN7
    n_pad = snap(x["MN7"] + gate / 2 + poly_space + pad)
    if n_pad + cont / 2 + space + half_metal > x["c9"] + 1e-9:
        raise ValueError("no room for n's pad between c8 and c9")
    line(y_n, x["c4"] - half_metal, x["c8"] + half_metal)
    strip("c4", n["c4"][0], y_n + half_metal)
    strip("c7", y_n - half_metal, p["c7"][1])
    strip("c8", y_bus_pad - cap, y_n + half_metal)
    rect(cell, GATPOLY, n_pad - pad, bus_low, n_pad + pad, y_bus_pad + pad)
    rect(cell, GATPOLY, n_pad, bus_low, x["MN9"] + gate / 2, bus_high)
    draw.contact(cell, rules, n_pad, y_bus_pad)
    rect(cell, METAL1, x["c8"] - half_metal, y_bus_pad - cap, n_pad + half_metal, y_bus_pad + cap)

    # c: pMOS contacts at c4 and c6 joined between the rows, at c6 and c8 by the strap
    strip("c4", y_c - half_metal, p["c4"][1])
    strip("c6", y_c - half_metal, strap + half_metal)
    line(y_c, x["c4"] - half_metal, x["c6"] + half_metal)
    strip("c8", p["c8"][0], strap + half_metal)
    line(strap, x["c6"] - half_metal, x["c8"] + half_metal)

    # G and P: pads right of their stripes, under kb's track; P's pin spans c2 above its VSS contact
    g_pad = snap(x["c0"] + pad_clearance)
    p_pad = snap(x["c1"] + pad_clearance)
    for centre in (g_pad, p_pad):
        draw.gate_contact(cell, rules, centre, y_in)
    pin_top = snap(y_kb - cap - space)
    g_shapes = [rect(cell, METAL1, g_pad - half_metal, y_in - cap, p_pad - half_metal - space, pin_top)]
    p_shapes = [rect(cell, METAL1, p_pad - half_metal, y_in - cap, x["c3"] - half_metal - space, pin_top)]

    # PS: pad on MN3 clear of c9, the bus carries it to MN5
    ps_pad = snap(x["c9"] + pad_clearance)
    draw.gate_contact(cell, rules, ps_pad, y_k)
    x_column = x["c11"]
    ps_shapes = [rect(cell, METAL1, ps_pad - half_metal, y_k - cap, x_column - half_metal - space, y_k + cap)]

    # X: contacts at c11 joined by a column widened to the right, off PS's pin
    x_shapes = [rect(cell, METAL1, x_column - half_metal, n["c11"][0], x_column + 1.5 * metal, p["c11"][1])]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss] + [strip(name, vss_rail.bottom, n[name][1]) for name in ("c2", "c6", "c10")]
    vdd_shapes = [vdd] + [strip(name, p[name][0], vdd_rail.top) for name in ("c0", "c2", "c5", "c10")]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "PS", ps_shapes)
    draw.pin(cell, "P", p_shapes)
    draw.pin(cell, "G", g_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

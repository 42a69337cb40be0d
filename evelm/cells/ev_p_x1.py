"""ev_p_x1 layout: Q inverter, transmission-gate AND with pull-down, two inverters."""

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import ACTIV, GATPOLY, METAL1, rect, snap

NAME = "ev_p_x1"
SITES = 9


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)
    height = template.height

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f

    # columns: contacts and gates alternate at the contacted half pitch, and a break between
    # diffusions costs the same, because two contact ends and Act.b add up to two half pitches
    x = draw.place(first, (("c0", 0), ("A", half_pitch), ("c1", half_pitch), ("c2", gap), ("C", half_pitch),
                           ("c3", half_pitch), ("B", half_pitch), ("c4", half_pitch), ("c5", gap),
                           ("D", half_pitch), ("c6", half_pitch), ("E", half_pitch), ("c7", half_pitch)))
    if x["c7"] + extension + rules["active_space"] / 2 > width + 1e-9:
        raise ValueError(f"{NAME} does not fit in {SITES} sites")

    # rows: the Q bus runs under the nMOS row, clear of the VSS tap and of the other gates' ends
    vss_tap, vdd_tap = template.taps
    bus_low = snap(vss_tap.top + rules["poly_active_space"])
    bus_high = snap(bus_low + gate)
    gate_low = snap(bus_high + rules["poly_space"])
    n_bottom = snap(gate_low + endcap)
    p_top = snap(min(vdd_tap.bottom - rules["poly_active_space"] - endcap,
                     template.psd[-1].top - rules["psd_gate_enclosure"],
                     template.rails[1].bottom - rules["metal1_space"] - rules["metal1_endcap"]
                     + rules["cont_active_enclosure"]))
    gate_high = snap(p_top + endcap)

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)

    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ, each device from its left contact to its right one. MN5 and MP5 are wider than their
    # neighbours and step out just far enough from E for Act.c, which also clears D for Gat.d.
    def device(left, right, bottom, top):
        rect(cell, ACTIV, x[left] - extension if left[0] == "c" else x[left], bottom,
             x[right] + extension if right[0] == "c" else x[right], top)

    device("c0", "c1", n_bottom, n_top("MN1"))
    device("c2", "c3", n_bottom, n_top("MN2"))
    device("c3", "c4", n_bottom, n_top("MN3"))
    device("c5", "c6", n_bottom, n_top("MN4"))
    step = snap(x["E"] - gate / 2 - rules["active_extension"])
    if step - (x["D"] + gate / 2) < rules["poly_active_space"]:
        raise ValueError("no room for the Activ step between D and E")
    rect(cell, ACTIV, step, n_bottom, x["c7"] + extension, n_top("MN5"))
    device("c0", "c1", p_bottom("MP1"), p_top)
    device("c3", "c4", p_bottom("MP2"), p_top)
    device("c5", "c6", p_bottom("MP4"), p_top)
    rect(cell, ACTIV, step, p_bottom("MP5"), x["c7"] + extension, p_top)

    # gates, straight across Activ
    def stripe(name, bottom, top):
        rect(cell, GATPOLY, x[name] - gate / 2, bottom, x[name] + gate / 2, top)

    stripe("A", bus_low, gate_high)
    stripe("C", bus_low, n_top("MN2") + endcap)
    for name in ("B", "D", "E"):
        stripe(name, gate_low, gate_high)
    rect(cell, GATPOLY, x["A"] - gate / 2, bus_low, x["C"] + gate / 2, bus_high)

    # source and drain contacts, narrowest device at a shared column
    def column(name, bottom, top):
        return draw.diffusion_contacts(cell, rules, x[name], bottom, top)

    n_low = {name: column(name, n_bottom, n_top(device))
             for name, device in (("c0", "MN1"), ("c1", "MN1"), ("c2", "MN2"), ("c3", "MN2"), ("c4", "MN3"),
                                  ("c5", "MN4"), ("c6", "MN4"), ("c7", "MN5"))}
    p_high = {name: column(name, p_bottom(device), p_top)
              for name, device in (("c0", "MP1"), ("c1", "MP1"), ("c3", "MP2"), ("c4", "MP2"),
                                   ("c5", "MP4"), ("c6", "MP4"), ("c7", "MP5"))}

    def strip(name_or_x, bottom, top, grow_left=0.0, grow_right=0.0):
        centre = x[name_or_x] if isinstance(name_or_x, str) else name_or_x
        return draw.strip(cell, f, centre, bottom, top, grow_left, grow_right)

    def line(y, left, right):
        return draw.line(cell, f, y, left, right)

    # routing tracks between the rows, lowest first
    track = metal + rules["metal1_space"]
    y_n = snap(n_low["c4"][1] + rules["metal1_space"] + half_metal)
    y_p = snap(y_n + track)
    y_qb = y_p
    y_nb = snap(y_p + track / 2)
    y_np = snap(y_nb + track)

    # P: staircase from the nMOS contact at c2 to the pMOS one at c3, widened for the router
    p_shapes = [
        strip("c2", n_low["c2"][0], y_p + half_metal, grow_right=x["c3"] - x["c2"] - metal - rules["metal1_space"]),
        line(y_p, x["c2"] - half_metal, x["c3"] + half_metal),
        strip("c3", y_p - half_metal, p_high["c3"][1]),
    ]

    # n: staircase from the nMOS contact at c3 to the pMOS one at c4, then across to D in poly
    strip("c3", n_low["c3"][0], y_n + half_metal)
    line(y_n, x["c3"] - half_metal, x["c4"] + half_metal)
    strip("c4", y_n - half_metal, p_high["c4"][1])
    n_pad = snap(x["B"] + gate / 2 + rules["poly_space"] + pad)
    draw.gate_contact(cell, rules, n_pad, y_np)
    line(y_np, x["c4"] - half_metal, n_pad + half_metal)
    rect(cell, GATPOLY, n_pad, y_np - gate / 2, x["D"], y_np + gate / 2)

    # qb: column at c1, pad beside it and poly to B
    strip("c1", n_low["c1"][0], p_high["c1"][1])
    qb_pad = snap(x["A"] + gate / 2 + rules["poly_space"] + pad)
    draw.gate_contact(cell, rules, qb_pad, y_qb)
    line(y_qb, x["c1"] - half_metal, qb_pad + half_metal)
    rect(cell, GATPOLY, qb_pad, y_qb - gate / 2, x["B"], y_qb + gate / 2)

    # nb: column at c5, across D in Metal1 to a pad on E
    strip("c5", n_low["c5"][0], p_high["c5"][1])
    draw.gate_contact(cell, rules, x["E"], y_nb)
    line(y_nb, x["c5"] - half_metal, x["E"] + half_metal)

    # X: contacts at c7, joined by a column moved right, off E's pad
    x_column = snap(x["E"] + pad + rules["metal1_space"] + metal)
    x_shapes = [
        strip(x_column, n_low["c7"][0], p_high["c7"][1], grow_left=0.0, grow_right=0.06),
        rect(cell, METAL1, x["c7"] - half_metal, n_low["c7"][0], x_column, n_low["c7"][1]),
        rect(cell, METAL1, x["c7"] - half_metal, p_high["c7"][0], x_column, p_high["c7"][1]),
    ]

    # Q: a pad on A's left edge, taller than the contact for Metal1's least area
    q_pad = snap(x["A"] + gate / 2 - 2 * pad)
    draw.gate_contact(cell, rules, q_pad + pad, y_qb)
    q_shapes = [rect(cell, METAL1, q_pad + pad - half_metal - 0.14, y_qb - 0.3, q_pad + pad + half_metal, y_qb + 0.3)]

    # rails and their straps
    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss] + [strip(name, template.rails[0].bottom, n_low[name][1]) for name in ("c0", "c4", "c6")]
    vdd_shapes = [vdd] + [strip(name, p_high[name][0], template.rails[1].top) for name in ("c0", "c6")]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "P", p_shapes)
    draw.pin(cell, "Q", q_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, height)
    return cell

"""ev_ps_x1 layout: NAND2 and output inverter in one diffusion a row, sharing the supply column."""

import gdstk

from evelm import draw, spice
from evelm.cells import schematic
from evelm.draw import GATPOLY, METAL1, rect, snap

NAME = "ev_ps_x1"
SITES = 5


def build(template, rules):
    devices = spice.read(schematic(NAME), NAME).devices
    width_of = {device.name: device.w_um for device in devices}
    cell = gdstk.Cell(NAME)
    width = template.width(SITES)

    f = draw.figures(template, rules)
    gate, cont, metal, half_metal, pad, endcap, extension, cap, space, half_pitch, gap, first = f

    # columns: nb, P, m (no contact in the nMOS row, nb in the pMOS row), Q, the supplies shared
    # with the inverter, N, X
    x = draw.place(first, (("c0", 0), ("P", half_pitch), ("c1", half_pitch), ("Q", half_pitch), ("c2", half_pitch),
                           ("N", half_pitch), ("c3", half_pitch)))
    if x["c3"] + extension + rules["active_space"] / 2 > width + 1e-9:
        raise ValueError(f"{NAME} does not fit in {SITES} sites")

    # rows: every gate pad sits between the rows, so both rows go as far out as the taps allow
    vss_rail, vdd_rail = template.rails
    vss_tap, vdd_tap = template.taps
    n_bottom = snap(max(vss_tap.top + rules["poly_active_space"] + endcap, vss_tap.top + rules["active_space"],
                        template.psd[0].top + rules["psd_ngate_space"]))
    p_top = snap(min(vdd_tap.bottom - rules["poly_active_space"] - endcap,
                     template.psd[-1].top - rules["psd_gate_enclosure"]))

    n_top, p_bottom = draw.row_edges(n_bottom, p_top, width_of)
    draw.check_rows(template, rules, NAME, n_bottom, p_top, devices)

    # Activ
    gates = [x[name] for name in ("P", "Q", "N")]
    ends = (x["c0"] - extension, x["c3"] + extension)
    draw.diffusion(cell, rules, gates, [width_of[d] for d in ("MN1", "MN2", "MN3")], ends,
                   lambda size: (n_bottom, snap(n_bottom + size)))
    draw.diffusion(cell, rules, gates, [width_of[d] for d in ("MP1", "MP2", "MP3")], ends,
                   lambda size: (snap(p_top - size), p_top))

    for name in ("P", "Q", "N"):
        rect(cell, GATPOLY, x[name] - gate / 2, n_bottom - endcap, x[name] + gate / 2, p_top + endcap)

    # contacts; a shared column takes the narrower device
    n_column, p_column = draw.columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom)

    n = {"c0": n_column("c0", "MN1"), "c2": n_column("c2", "MN2", "MN3"), "c3": n_column("c3", "MN3")}
    p = {"c0": p_column("c0", "MP1"), "c1": p_column("c1", "MP1", "MP2"), "c2": p_column("c2", "MP2", "MP3"),
         "c3": p_column("c3", "MP3")}

    def strip(centre, bottom, top):
        return draw.strip(cell, f, centre, bottom, top)

    # X: contacts at c3 joined by a column clear of N's pad
    x_column = snap(x["N"] + half_metal + space + half_metal)
    x_right = snap(x_column - half_metal + 2 * metal)
    x_shapes = [rect(cell, METAL1, x_column - half_metal, n["c3"][0], x_right, p["c3"][1])]
    x_shapes += [rect(cell, METAL1, x["c3"] - half_metal, bottom, x_right, top)
                 for bottom, top in (n["c3"], p["c3"])]

    # tracks between the rows: P's pin, the nb line, Q's pin, the pins equally tall. The P pin
    # keeps M1.e's wide space from the nb line, because it is over 0.3 um tall and runs beside
    # the line for over 1 um.
    pin_right = snap(x_column - half_metal - space)
    low = snap(max(top for _, top in n.values()) + space)
    high = snap(min(bottom for bottom, _ in p.values()) - space)
    y_nb = snap((low + high + rules["metal1_wide_space"] - space) / 2)
    p_pin_top = snap(y_nb - cap - rules["metal1_wide_space"])
    q_pin_bottom = snap(y_nb + cap + space)

    # nb: up from c0, along to N's pad, and up from there at c1 to the pMOS contacts
    strip(x["c0"], n["c0"][0], y_nb + half_metal)
    draw.line(cell, f, y_nb, x["c0"] - half_metal, x["N"] + half_metal)
    strip(x["c1"], y_nb - half_metal, p["c1"][1])
    draw.gate_contact(cell, rules, x["N"], y_nb)

    # P and Q: pads hang right of their stripes, clear of nb's columns at c0 and c1
    p_pad = snap(x["P"] - gate / 2 + pad)
    q_pad = snap(x["Q"] - gate / 2 + pad)
    for centre, column in ((p_pad, "c0"), (q_pad, "c1")):
        if centre - x[column] < metal + space - 1e-9:
            raise ValueError(f"the pad at {centre} comes within M1.b of nb's column at {column}")
    y_p = snap(max(low + cap, n_top("MN1") + rules["cont_poly_active_space"] + cont / 2))
    y_q = snap(min(high - cap, p_bottom("MP2") - rules["cont_poly_active_space"] - cont / 2,
                   p_bottom("MP3") - rules["poly_active_space"] - pad))
    if y_p + cap > p_pin_top + 1e-9 or y_q - cap < q_pin_bottom - 1e-9:
        raise ValueError("no room for the input pads beside the nb line")
    if y_q - pad - (y_nb + pad) < rules["poly_space"] - 1e-9:
        raise ValueError("Q's pad comes within Gat.b of N's pad")
    draw.gate_contact(cell, rules, p_pad, y_p)
    draw.gate_contact(cell, rules, q_pad, y_q)
    p_shapes = [rect(cell, METAL1, p_pad - half_metal, low, pin_right, p_pin_top)]
    q_shapes = [rect(cell, METAL1, q_pad - half_metal, q_pin_bottom, pin_right, high)]

    vss, vdd = draw.rails_and_taps(cell, template, width)
    vss_shapes = [vss, strip(x["c2"], vss_rail.bottom, n["c2"][1])]
    vdd_shapes = [vdd] + [strip(x[name], p[name][0], vdd_rail.top) for name in ("c0", "c2")]

    draw.pin(cell, "X", x_shapes)
    draw.pin(cell, "P", p_shapes)
    draw.pin(cell, "Q", q_shapes)
    draw.pin(cell, "VSS", vss_shapes)
    draw.pin(cell, "VDD", vdd_shapes)
    draw.boundary(cell, width, template.height)
    return cell

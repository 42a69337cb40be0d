"""Drawing primitives on the 5 nm grid."""

from typing import NamedTuple

import gdstk

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)


class Figures(NamedTuple):
    """Composite dimensions of every generator, from the rule table and the row template."""

    gate: float
    cont: float
    metal: float
    half_metal: float
    pad: float
    endcap: float
    extension: float
    cap: float
    space: float
    half_pitch: float
    gap: float
    first: float


def figures(template, rules):
    gate, cont, metal = rules["gate_length"], rules["cont_size"], rules["metal1_width"]
    extension = cont / 2 + rules["cont_active_enclosure"]
    # the first contact column: Act.b half a spacing from the cell edge, or pSD.c inside the
    # implant's overhang, whichever is further in
    first = extension + max(rules["active_space"] / 2, rules["psd_active_enclosure"] + template.psd[-1].left)
    return Figures(gate, cont, metal, metal / 2, cont / 2 + rules["cont_poly_enclosure"], rules["poly_endcap"],
                   extension, cont / 2 + rules["metal1_endcap"], rules["metal1_space"],
                   gate / 2 + rules["cont_gate_space"] + cont / 2, 2 * extension + rules["active_space"], first)


def place(first, steps):
    """Column and stripe centres from (name, step) pairs, left to right from first."""
    x, position = {}, first
    for name, step in steps:
        position += step
        x[name] = snap(position)
    return x


def columns(cell, rules, x, n_bottom, p_top, n_top, p_bottom):
    """Contact columns by name for each row; a column shared by devices takes the narrower one."""
    def n_column(name, *devices):
        return diffusion_contacts(cell, rules, x[name], n_bottom, min(n_top(device) for device in devices))

    def p_column(name, *devices):
        return diffusion_contacts(cell, rules, x[name], max(p_bottom(device) for device in devices), p_top)

    return n_column, p_column


def row_edges(n_bottom, p_top, width_of):
    """Top of each nMOS device and bottom of each pMOS one, by name, from the rows' outer edges."""
    return (lambda device: snap(n_bottom + width_of[device]),
            lambda device: snap(p_top - width_of[device]))


def check_rows(template, rules, name, n_bottom, p_top, devices):
    """The nMOS row keeps NW.d and pSD.j from the well edge, and the pMOS gates keep pSD.i."""
    n_top = n_bottom + max(device.w_um for device in devices if device.kind == "n")
    p_bottom = p_top - max(device.w_um for device in devices if device.kind == "p")
    if n_top > template.nwell.bottom - max(rules["nwell_active_space"], rules["psd_ngate_space"]) + 1e-9:
        raise ValueError(f"the nMOS row of {name} crosses into the NWell's spacing")
    if p_bottom < template.psd[-1].bottom + rules["psd_gate_enclosure"] - 1e-9:
        raise ValueError(f"the pMOS row of {name} reaches below the pSD edge")


def strip(cell, figures, centre, bottom, top, grow_left=0.0, grow_right=0.0):
    """A vertical Metal1 strip of the least width, optionally widened on either side."""
    return rect(cell, METAL1, centre - figures.half_metal - grow_left, bottom,
                centre + figures.half_metal + grow_right, top)


def line(cell, figures, y, left, right):
    return rect(cell, METAL1, left, y - figures.half_metal, right, y + figures.half_metal)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, left, bottom, right, top):
    shape = gdstk.rectangle((snap(left), snap(bottom)), (snap(right), snap(top)),
                            layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def contact(cell, rules, x, y):
    half = rules["cont_size"] / 2
    rect(cell, CONT, x - half, y - half, x + half, y + half)


def contact_column(rules, bottom, top):
    """Centres of as many contacts as fit between two enclosing Activ edges."""
    size = rules["cont_size"]
    pitch = size + rules["cont_space"]
    room = top - bottom - 2 * rules["cont_active_enclosure"]
    if room < size - 1e-9:
        raise ValueError(f"no room for a contact between {bottom} and {top}")
    count = int((room - size) / pitch + 1e-6) + 1
    span = size + (count - 1) * pitch
    first = (bottom + top) / 2 - span / 2 + size / 2
    return [snap(first + index * pitch) for index in range(count)]


def diffusion_contacts(cell, rules, x, bottom, top):
    """Contacts on a source/drain column and their Metal1; returns the Metal1 extent."""
    centres = contact_column(rules, bottom, top)
    for y in centres:
        contact(cell, rules, x, y)
    cap = rules["cont_size"] / 2 + rules["metal1_endcap"]
    low, high = centres[0] - cap, centres[-1] + cap
    half = rules["metal1_width"] / 2
    rect(cell, METAL1, x - half, low, x + half, high)
    return snap(low), snap(high)


def gate_contact(cell, rules, x, y):
    """Poly pad with one contact, and the contact's Metal1; returns the Metal1."""
    half = rules["cont_size"] / 2 + rules["cont_poly_enclosure"]
    rect(cell, GATPOLY, x - half, y - half, x + half, y + half)
    contact(cell, rules, x, y)
    cap = rules["cont_size"] / 2 + rules["metal1_endcap"]
    return rect(cell, METAL1, x - rules["metal1_width"] / 2, y - cap, x + rules["metal1_width"] / 2, y + cap)


def label(cell, name, x, y):
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=METAL1_LABEL[0], texttype=METAL1_LABEL[1]))


def pin(cell, name, shapes):
    """Copy a net's Metal1 shapes to the pin purpose and label the first."""
    for shape in shapes:
        cell.add(gdstk.Polygon(shape.points, layer=METAL1_PIN[0], datatype=METAL1_PIN[1]))
    (left, bottom), (right, top) = shapes[0].bounding_box()
    label(cell, name, (left + right) / 2, (bottom + top) / 2)


def rails_and_taps(cell, template, width):
    """Rails, tap strips, implant and well, placed as the kit places them; returns the two rails."""
    rails = [rect(cell, METAL1, *band.box(width)) for band in template.rails]
    for band in template.taps:
        rect(cell, ACTIV, *band.box(width))
    for band in template.psd:
        rect(cell, PSD, *band.box(width))
    rect(cell, NWELL, *template.nwell.box(width))

    size = template.cont_size
    x = template.cont_offset
    while x + size <= width - template.cont_offset + 1e-6:
        for bottom in template.tap_cont_rows:
            rect(cell, CONT, x, bottom, x + size, bottom + size)
        x += template.cont_pitch
    return rails


def diffusion(cell, rules, gates, widths, ends, rows):
    """One Activ along a row of gates. A device wider than its neighbour stops Act.c past its gate."""
    gate = rules["gate_length"]
    for index, (x, width) in enumerate(zip(gates, widths)):
        if index == 0:
            left = ends[0]
        elif widths[index - 1] >= width:
            left = gates[index - 1] + gate / 2
        else:
            left = x - gate / 2 - rules["active_extension"]
        if index == len(gates) - 1:
            right = ends[1]
        elif widths[index + 1] >= width:
            right = gates[index + 1] - gate / 2
        else:
            right = x + gate / 2 + rules["active_extension"]
        bottom, top = rows(width)
        rect(cell, ACTIV, left, bottom, right, top)


def diffusions(cell, rules, x, spans, width_of, n_bottom, p_top):
    """Both rows' Activ for each (first column, last column, stripes) span, a stripe being an (nMOS, pMOS)
    pair of device names whose gate stands at x of the nMOS name."""
    extension = rules["cont_size"] / 2 + rules["cont_active_enclosure"]
    for start, end, stripes in spans:
        ends = (x[start] - extension, x[end] + extension)
        gates = [x[nmos] for nmos, _ in stripes]
        diffusion(cell, rules, gates, [width_of[nmos] for nmos, _ in stripes], ends,
                  lambda size: (n_bottom, snap(n_bottom + size)))
        diffusion(cell, rules, gates, [width_of[pmos] for _, pmos in stripes], ends,
                  lambda size: (snap(p_top - size), p_top))


def boundary(cell, width, height):
    rect(cell, BOUNDARY, 0, 0, width, height)

"""ev_gs_x1 layout: ev_g_x1's drawing at the static twins' widths."""

from evelm.cells import ev_g_x1


def build(template, rules):
    return ev_g_x1.build(template, rules, "ev_gs_x1")

"""The library's cells: function, nearest kit cells, the input on the adder's carry path, and footprints."""

from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Neighbour:
    """A kit cell, or a chain of kit cells, with the cell's input pins mapped onto it."""

    name: str
    pins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Cell:
    output: str
    function: str
    neighbours: tuple
    carry: str = ""
    # a multi-output cell's further (output, function) pairs
    more: tuple = ()

    @property
    def outputs(self):
        return ((self.output, self.function),) + self.more


CELLS = {
    "ev_e_x1": Cell("X", "PS^G", (Neighbour("sg13g2_xor2_1", {"PS": "A", "G": "B"}),), carry="G"),
    "ev_g_x1": Cell("X", "G|(P&H)", (Neighbour("sg13g2_a21o_1", {"G": "B1", "P": "A1", "H": "A2"}),),
                    carry="H"),
    "ev_p_x1": Cell("X", "P&Q", (Neighbour("sg13g2_and2_1", {"P": "A", "Q": "B"}),)),
    # The adder's S job is done in kit cells by an and2_1 driving an xor2_1, and the xor2_1
    # alone is the datasheet neighbour, with its own pins and arcs.
    "ev_s_x1": Cell("X", "PS^(P&G)", (Neighbour("sg13g2_and2_1+sg13g2_xor2_1", {"PS": "PS", "P": "P", "G": "G"}),
                                     Neighbour("sg13g2_xor2_1")), carry="G"),
    # ev_e_x1 with twice the output drive, for the adder's leaves that fan out three times or more
    "ev_e_x2": Cell("X", "PS^G", (Neighbour("sg13g2_xor2_1", {"PS": "A", "G": "B"}),), carry="G"),
    # the transistor-sharing full adder, beside the same job in kit cells and beside sg13g2_xor2_1
    "ev_fa_x1": Cell("S", "A^B^CI", (Neighbour("kit_full_adder"), Neighbour("sg13g2_xor2_1")), carry="CI",
                     more=(("CO", "(A&B)|(CI&(A|B))"),)),
    # static twins: plain complementary CMOS at one inner sizing, each with its hybrid cell's output inverter
    "ev_es_x1": Cell("X", "PS^G", (Neighbour("sg13g2_xor2_1", {"PS": "A", "G": "B"}),), carry="G"),
    "ev_gs_x1": Cell("X", "G|(P&H)", (Neighbour("sg13g2_a21o_1", {"G": "B1", "P": "A1", "H": "A2"}),),
                     carry="H"),
    "ev_ps_x1": Cell("X", "P&Q", (Neighbour("sg13g2_and2_1", {"P": "A", "Q": "B"}),)),
    "ev_ss_x1": Cell("X", "PS^(P&G)", (Neighbour("sg13g2_and2_1+sg13g2_xor2_1", {"PS": "PS", "P": "P", "G": "G"}),
                                      Neighbour("sg13g2_xor2_1")), carry="G"),
}

# each static twin and the hybrid cell it is set beside
TWINS = {"ev_es_x1": "ev_e_x1", "ev_gs_x1": "ev_g_x1", "ev_ps_x1": "ev_p_x1", "ev_ss_x1": "ev_s_x1"}

# Pass inputs and their fan-out limits from make fanout: the count of copies driven by one sg13g2_inv_1
# just below the first count at which OpenSTA reads the pin more than 10 points slower than the slowest of
# the kit's own inputs (sg13g2_xor2_1 A and B, sg13g2_and2_1 A), or more than 5% faster than ngspice, at
# typ or slow. 8 is the largest count tried.
PASS_PINS = {
    "ev_e_x1": {"PS": 8, "G": 8},
    "ev_e_x2": {"PS": 1, "G": 2},
    "ev_p_x1": {"P": 8},
    "ev_s_x1": {"PS": 8},
}

# Liberty footprints: cells of one function on the same pins, which a tool may swap in place
FOOTPRINTS = {
    "ev_e": ("ev_e_x1", "ev_e_x2", "ev_es_x1"),
    "ev_g": ("ev_g_x1", "ev_gs_x1"),
    "ev_p": ("ev_p_x1", "ev_ps_x1"),
    "ev_s": ("ev_s_x1", "ev_ss_x1"),
    "ev_fa": ("ev_fa_x1",),
}


def footprint(name):
    found = [shared for shared, names in FOOTPRINTS.items() if name in names]
    if len(found) != 1:
        raise ValueError(f"{name} is in {len(found)} footprints; one is needed")
    return found[0]


def schematic(name):
    return HERE / f"{name}.spice"

"""ELM adders as structural Verilog, built from the paper's equations (2) to (4)."""

import re
from dataclasses import dataclass, field
from fractions import Fraction

from evelm.cells import CELLS, PASS_PINS

# Each node of the binary tree keeps its lower half's partial sums, forms the upper half's with one E
# cell at the first bit and S cells above it, and one block generate with a G cell. A block propagate is
# a P cell of its two halves' terms, formed once and shared, so its depth grows with the tree's.

# The hybrid adder takes for P the cell that wins on the comparison bench (chosen_p below, held by a test
# against the saved figures); hybrid_x1 is the paper's hybrid assignment at one drive.
HYBRID_P = "ev_ps_x1"
STYLES = {
    "hybrid": {"E": "ev_e_x1", "G": "ev_g_x1", "P": HYBRID_P, "S": "ev_s_x1"},
    "hybrid_x1": {"E": "ev_e_x1", "G": "ev_g_x1", "P": "ev_p_x1", "S": "ev_s_x1"},
    "static": {"E": "ev_es_x1", "G": "ev_gs_x1", "P": "ev_ps_x1", "S": "ev_ss_x1"},
    "kit": {"E": "sg13g2_xor2_1", "G": "sg13g2_a21o_1", "P": "sg13g2_and2_1", "S": "sg13g2_xor2_1"},
}
STRONG = {"hybrid": "ev_e_x2"}
STRONG_FANOUT = 3
PINS = {"E": ("X", "PS", "G"), "G": ("X", "G", "P", "H"), "P": ("X", "P", "Q"), "S": ("X", "PS", "P", "G")}
KIT_PINS = {"E": {"X": "X", "PS": "A", "G": "B"}, "G": {"X": "X", "G": "B1", "P": "A1", "H": "A2"},
            "P": {"X": "X", "P": "A", "Q": "B"}}
CARRY = {kind: CELLS[cell].carry for kind, cell in STYLES["hybrid_x1"].items()}
# the ripple-carry adder of full adders, a style of its own with a carry input
RIPPLE = "ripple"
FULL_ADDER = "ev_fa_x1"
# the widest adder written; tests/test_adder.py adds operands at 64 bits
MAX_BITS = 64


class AdderError(Exception):
    pass


def chosen_p(figures):
    """The P cell of the hybrid adder: least cell and driver energy per cycle on the comparison bench, to
    0.1 fJ as the bench reports it, then least area. figures maps each candidate cell to (energy in fJ,
    area in um^2)."""
    if len(figures) < 2:
        raise AdderError(f"the choice of P needs two candidates or more, not {sorted(figures)}")
    for cell, (energy, area) in figures.items():
        if not (energy > 0 and area > 0):
            raise AdderError(f"{cell}: energy {energy} fJ and area {area} um^2 must both be above 0")
    return min(sorted(figures), key=lambda cell: (round(figures[cell][0], 1), figures[cell][1]))


@dataclass
class Instance:
    kind: str
    name: str
    pins: dict

    @property
    def output(self):
        return self.pins["X"]

    def inputs(self):
        return [(pin, net) for pin, net in self.pins.items() if pin != "X"]


@dataclass
class Adder:
    bits: int
    instances: list = field(default_factory=list)
    products: dict = field(default_factory=dict)
    outputs: list = field(default_factory=list)

    def add(self, kind, net, **inputs):
        self.instances.append(Instance(kind, f"u_{net}", {"X": net, **inputs}))
        return net

    def counts(self):
        found = {kind: 0 for kind in PINS}
        for instance in self.instances:
            found[instance.kind] += 1
        return found

    def fanout(self, net):
        loads = sum(1 for instance in self.instances for _, source in instance.inputs() if source == net)
        return loads + self.outputs.count(net)

    def driver(self, net):
        return next((instance for instance in self.instances if instance.output == net), None)


def build(bits):
    if not isinstance(bits, int) or bits < 2 or bits & (bits - 1) or bits > MAX_BITS:
        raise AdderError(f"--bits must be a power of two from 2 to {MAX_BITS}, not {bits}")
    adder = Adder(bits)
    p = [adder.add("E", f"p{bit}", PS=f"a[{bit}]", G=f"b[{bit}]") for bit in range(bits)]
    g = [adder.add("P", f"g{bit}", P=f"a[{bit}]", Q=f"b[{bit}]") for bit in range(bits)]

    def propagate(top, lo, hi):
        """P(top, lo) of equation (2) inside the node [lo, hi], as a product of its halves' terms."""
        if top == lo:
            return p[lo]
        mid = (lo + hi + 1) // 2
        if top < mid:
            return propagate(top, lo, mid - 1)
        if (top, lo) not in adder.products:
            adder.products[top, lo] = adder.add("P", f"P_{top}_{lo}", P=propagate(top, mid, hi),
                                                Q=propagate(mid - 1, lo, mid - 1))
        return adder.products[top, lo]

    def node(lo, hi):
        if lo == hi:
            return {lo: p[lo]}, g[lo]
        mid = (lo + hi + 1) // 2
        sums, carry = node(lo, mid - 1)
        upper, generate = node(mid, hi)
        sums[mid] = adder.add("E", f"ps{mid}_{hi}_{lo}", PS=upper[mid], G=carry)
        for bit in range(mid + 1, hi + 1):
            sums[bit] = adder.add("S", f"ps{bit}_{hi}_{lo}", PS=upper[bit], P=propagate(bit - 1, mid, hi), G=carry)
        return sums, adder.add("G", f"G_{hi}_{lo}", G=generate, P=propagate(hi, mid, hi), H=carry)

    sums, carry = node(0, bits - 1)
    adder.outputs = [sums[bit] for bit in range(bits)] + [carry]
    return adder


def cell_of(adder, instance, style):
    if style not in STYLES:
        raise AdderError(f"unknown style {style}; the styles are {', '.join(STYLES)}")
    strong = STRONG.get(style)
    if instance.kind == "E" and strong and adder.fanout(instance.output) >= STRONG_FANOUT:
        return strong
    return STYLES[style][instance.kind]


def critical_path(adder):
    """Operand, then the nets to a result, on a longest path counted in cells.

    Ties go to the carry pin of each cell (H of G, G of E and S), else to the cell's last input, and
    among results to the highest sum bit."""
    depth = {}

    def level(net):
        if net not in depth:
            instance = adder.driver(net)
            depth[net] = 0 if instance is None else 1 + max(level(source) for _, source in instance.inputs())
        return depth[net]

    ends = list(reversed(adder.outputs[:-1])) + adder.outputs[-1:]
    net = max(ends, key=lambda end: (level(end), -ends.index(end)))
    path = [net]
    while adder.driver(net) is not None:
        instance = adder.driver(net)
        inputs = instance.inputs()
        deepest = max(level(source) for _, source in inputs)
        choices = [(pin, source) for pin, source in inputs if level(source) == deepest]
        carry = [source for pin, source in choices if pin == CARRY[instance.kind]]
        net = carry[0] if carry else choices[-1][1]
        path.append(net)
    return list(reversed(path))


def ripple_verilog(bits):
    """An n-bit ripple-carry adder of ev_fa_x1 with carry-in, ripple_adderN (a, b, cin, s, cout)."""
    if not isinstance(bits, int) or not 1 <= bits <= MAX_BITS:
        raise AdderError(f"--bits must be from 1 to {MAX_BITS} for the ripple adder, not {bits}")
    top = bits - 1
    carries = ["cin", *(f"c{bit}" for bit in range(1, bits)), "cout"]
    lines = [f"// written by evelm adder --bits {bits} --style {RIPPLE}",
             f"module ripple_adder{bits} (a, b, cin, s, cout);",
             f"  input [{top}:0] a, b;",
             "  input cin;",
             f"  output [{top}:0] s;",
             "  output cout;",
             ""]
    lines += [f"  wire {carry};" for carry in carries[1:-1]]
    lines.append("")
    for bit in range(bits):
        lines.append(f"  {FULL_ADDER} u_fa{bit} (.S(s[{bit}]), .CO({carries[bit + 1]}), .A(a[{bit}]), .B(b[{bit}]), "
                     f".CI({carries[bit]}));")
    lines += ["endmodule"]
    return "\n".join(lines) + "\n"


def verilog(adder, style):
    name = f"elm_adder{adder.bits}_{style}"
    top = adder.bits - 1
    finals = {net: f"s[{bit}]" for bit, net in enumerate(adder.outputs[:-1])}
    finals[adder.outputs[-1]] = "cout"
    lines = [f"// written by evelm adder --bits {adder.bits} --style {style}",
             f"module {name} (a, b, s, cout);",
             f"  input [{top}:0] a, b;",
             f"  output [{top}:0] s;",
             "  output cout;",
             ""]
    wires = [instance.output for instance in adder.instances if instance.output not in finals]
    if style == "kit":
        wires += [f"{instance.output}_and" for instance in adder.instances if instance.kind == "S"]
    lines += [f"  wire {wire};" for wire in wires]
    lines.append("")

    def net(name):
        return finals.get(name, name)

    for instance in adder.instances:
        cell = cell_of(adder, instance, style)
        if style == "kit" and instance.kind == "S":
            product = f"{instance.output}_and"
            lines.append(f"  sg13g2_and2_1 {instance.name}_and (.X({product}), .A({net(instance.pins['P'])}), "
                         f".B({net(instance.pins['G'])}));")
            lines.append(f"  {cell} {instance.name} (.X({net(instance.output)}), .A({net(instance.pins['PS'])}), "
                         f".B({product}));")
            continue
        names = KIT_PINS[instance.kind] if style == "kit" else {pin: pin for pin in PINS[instance.kind]}
        ports = ", ".join(f".{names[pin]}({net(instance.pins[pin])})" for pin in PINS[instance.kind])
        lines.append(f"  {cell} {instance.name} ({ports});")
    lines += ["endmodule"]
    return "\n".join(lines) + "\n"


# pass pins on the nets of a written adder

INSTANCE = re.compile(r"^\s*(\w+) (\w+) \((.*)\);$")
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")
OUTPUT_PINS = {"X", "Y", "S", "CO"}
DECLARED = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?([\w\s,]+);$")


def nets(text):
    """{net: Net} of a netlist that evelm adder writes, with its driver (instance and pin, or the operand
    input) and its loads (instance, cell and pin, or the result output)."""
    found, declared = {}, {"input": [], "output": []}

    def net(name):
        return found.setdefault(name, Net(name))

    for line in text.splitlines():
        match = DECLARED.match(line)
        if match:
            kind, top, names = match.groups()
            for name in (word.strip() for word in names.split(",")):
                declared[kind] += [f"{name}[{bit}]" for bit in range(int(top) + 1)] if top else [name]
            continue
        match = INSTANCE.match(line)
        if not match or match.group(1) in ("module", "input", "output", "wire"):
            continue
        cell, name, ports = match.groups()
        pins = CONNECTION.findall(ports)
        if not pins:
            raise AdderError(f"cannot read the connections of {name}: {line.strip()}")
        for pin, wire in pins:
            if pin in OUTPUT_PINS:
                if net(wire).driver:
                    raise AdderError(f"{wire} has two drivers, {net(wire).driver} and {name}.{pin}")
                net(wire).driver = f"{name}.{pin}"
            else:
                net(wire).loads.append((name, cell, pin))
    for name in declared["input"]:
        if net(name).driver:
            raise AdderError(f"operand {name} is driven by {net(name).driver} as well")
        net(name).driver = f"input {name}"
    for name in declared["output"]:
        net(name).results += 1
    undriven = sorted(name for name, found_net in found.items() if not found_net.driver)
    if undriven:
        raise AdderError(f"no driver for {', '.join(undriven)}")
    return found


@dataclass
class Net:
    name: str
    driver: str = ""
    loads: list = field(default_factory=list)
    results: int = 0

    def pass_pins(self, limits=PASS_PINS):
        return [(instance, cell, pin) for instance, cell, pin in self.loads if pin in limits.get(cell, {})]

    def share(self, max_fanout, limits=PASS_PINS):
        """The part of its driver's budget that the net takes: 1/limit for each pass pin, 1/max_fanout for
        each other load and each result register, as the Liberty's fanout_load has it; None where a pass
        pin's limit is 0."""
        passes = self.pass_pins(limits)
        if any(limits[cell][pin] == 0 for _, cell, pin in passes):
            return None
        others = len(self.loads) - len(passes) + self.results
        return sum((Fraction(1, limits[cell][pin]) for _, cell, pin in passes), Fraction(others) / Fraction(max_fanout))


def over_limit(text, max_fanout, limits=PASS_PINS):
    """The nets of a written adder that take more than their driver's budget."""
    return [net for net in nets(text).values() if net.pass_pins(limits)
            and (net.share(max_fanout, limits) is None or net.share(max_fanout, limits) > 1)]

"""Liberty and Verilog text from characterised cells."""

import math

from evelm import liberty
from evelm.cells import CELLS, PASS_PINS, footprint
from evelm.char import CharError, mean, slowest

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "power_7x7"
SPECIFY_POINT = (1, 2)


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def when(states):
    """Liberty's condition for any of the side states, each a tuple of (pin, level)."""
    terms = ["&".join(pin if level else f"!{pin}" for pin, level in state) for state in states]
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


def sdf_cond(states):
    terms = [" && ".join(f"{pin} == 1'b{level}" for pin, level in state) for state in states]
    return terms[0] if len(terms) == 1 else " || ".join(f"({term})" for term in terms)


def table(name, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  values ( \\']
    lines += [f'{pad}    "{row(values)}"' + (", \\" if position < len(rows) - 1 else " \\")
              for position, values in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def timing(pin, sense, tables, states=None):
    lines = ["      timing () {", f'        related_pin : "{pin}";']
    if states:
        lines.append(f'        sdf_cond : "{sdf_cond(states)}";')
    lines += [f"        timing_sense : {sense};", "        timing_type : combinational;"]
    if states:
        lines.append(f'        when : "{when(states)}";')
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(kind, DELAY_TEMPLATE, tables[kind], 8)
    return lines + ["      }"]


def power(pin, tables, states=None):
    lines = ["      internal_power () {", f'        related_pin : "{pin}";']
    if states:
        lines.append(f'        when : "{when(states)}";')
    for kind in ("rise_power", "fall_power"):
        lines += table(kind, POWER_TEMPLATE, tables[kind], 8)
    return lines + ["      }"]


def merged(arcs, label):
    """The table set of a group from the side states characterised on the grid for each output edge: per
    entry the delay and transition of the slowest, and the mean internal power."""
    tables = {}
    for edge in ("rise", "fall"):
        run = [arc for arc in arcs if f"cell_{edge}" in arc]
        if not run:
            raise CharError(f"{label} has no side state characterised on the grid for its {edge} edge")
        delays, slews = slowest([(arc[f"cell_{edge}"], arc[f"{edge}_transition"]) for arc in run])
        tables[f"cell_{edge}"], tables[f"{edge}_transition"] = delays, slews
        tables[f"{edge}_power"] = mean([arc[f"{edge}_power"] for arc in run])
    return tables


def output_pin(result, corner, output, function):
    lines = [f"    pin ({output}) {{", "      direction : output;",
             f'      function : "{function}";',
             f"      min_capacitance : {number(corner.loads[0])};",
             f"      max_capacitance : {number(corner.loads[-1])};"]
    # Per pin, a group for each sense whose when allows every side state of that sense, and with two
    # senses a group without when over both. Each holds, per entry, the slowest of the states run on the
    # grid: signoff's arcs check takes a group's delay to be the slowest its when allows.
    groups = []
    for pin in result.cell.inputs:
        arcs = [arc for arc in result.cell.arcs() if arc.pin == pin and arc.output == output]
        if not arcs:
            continue
        senses = {}
        for arc in arcs:
            senses.setdefault(arc.sense, []).append(arc)
        parts = []
        for sense, members in senses.items():
            run = [result.arcs[arc] for arc in members if arc in result.arcs]
            parts.append((sense, [arc.side for arc in members],
                          merged(run, f"{result.cell.name}: {pin} to {output} ({sense})")))
        if len(parts) == 1:
            parts = [(parts[0][0], None, parts[0][2])]
        else:
            run = [result.arcs[arc] for arc in arcs if arc in result.arcs]
            parts.append(("non_unate", None, merged(run, f"{result.cell.name}: {pin} to {output}")))
        groups.append((pin, parts))
    if not groups:
        raise CharError(f"{result.cell.name}: output {output} has no characterised arc")
    for pin, parts in groups:
        for sense, states, tables in parts:
            lines += timing(pin, sense, tables, states)
    for pin, parts in groups:
        for _, states, tables in parts:
            lines += power(pin, tables, states)
    return lines + ["    }"]


def cell_footprint(name, corner):
    """Ours from the cell table; a kit cell's from the kit's Liberty."""
    try:
        if name in CELLS:
            return footprint(name)
        return liberty.attribute(liberty.kit_cell(name, corner.name), "cell_footprint")
    except (ValueError, liberty.LibertyError) as error:
        raise CharError(f"{name} has no footprint: {error}") from None


def fanout_load(cell, pin, max_fanout):
    """A pass pin's share of its driver's max_fanout, so that no driver takes more copies than the pin's
    limit; None for every other pin, which keeps the library's default_fanout_load."""
    limit = PASS_PINS.get(cell, {}).get(pin)
    if limit is None:
        return None
    if not (isinstance(limit, int) and limit >= 0):
        raise CharError(f"{cell}: the fan-out limit of {pin} must be a whole number from 0, not {limit!r}")
    # At a limit of 0 the pin takes more than the whole budget, so that even one copy is flagged. The
    # share is rounded down, so that the limit's count of copies still fits.
    if limit == 0:
        return float(max_fanout + 1)
    return math.floor(max_fanout / limit * 1e5) / 1e5


def cell_text(result, corner, max_fanout):
    cell = result.cell
    for arc, tables in result.arcs.items():
        for kind, rows in tables.items():
            if any(value is None for values in rows for value in values):
                raise CharError(f"{cell.name}: {kind} of {arc.pin} has an entry that was not simulated")
    states = [sorted(state) for state in result.leakage]
    leakages = list(result.leakage.values())
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell.area)};",
             f'    cell_footprint : "{cell_footprint(cell.name, corner)}";',
             f"    cell_leakage_power : {number(sum(leakages) / len(leakages))};"]
    for state, value in zip(states, leakages):
        ordered = [(pin, dict(state)[pin]) for pin in cell.inputs]
        lines += ["    leakage_power () {", f"      value : {number(value)};",
                  f'      when : "{when([ordered])}";', "    }"]

    for output, function in cell.outputs:
        lines += output_pin(result, corner, output, function)

    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      max_transition : {number(corner.transitions[-1])};",
                  f"      capacitance : {number(max(rise + fall))};",
                  f"      rise_capacitance : {number(max(rise))};",
                  f"      rise_capacitance_range ({number(min(rise))}, {number(max(rise))});",
                  f"      fall_capacitance : {number(max(fall))};",
                  f"      fall_capacitance_range ({number(min(fall))}, {number(max(fall))});"]
        share = fanout_load(cell.name, pin, max_fanout)
        if share is not None:
            lines.append(f"      fanout_load : {number(share)};")
        lines.append("    }")
    return lines + ["  }"]


def liberty_text(results, corner, source):
    attributes = corner.attributes
    try:
        defaults = liberty.kit_defaults(corner.name)
        max_fanout = float(defaults.attributes["default_max_fanout"])
    except liberty.LibertyError as error:
        raise CharError(str(error)) from None
    except (KeyError, ValueError):
        raise CharError(f"the kit's {corner.name} Liberty has no default_max_fanout that reads as a number") from None
    if not max_fanout >= 1:
        raise CharError(f"the kit's default_max_fanout at {corner.name} is {number(max_fanout)}, below one load")
    transitions, loads = row(corner.transitions), row(corner.loads)
    lines = [f"/* written by evelm char from {source}, on the kit's index, thresholds and library defaults "
             "of this corner */",
             f"library ({corner.library}) {{",
             "  delay_model : table_lookup;",
             f"  capacitive_load_unit (1,{'pf' if corner.capacitance_unit == 1e-12 else 'ff'});"]
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f'  {key} : "{attributes[key]}";')
    lines += [f"  {key} : {value};" for key, value in defaults.attributes.items()
              if key not in liberty.NAMING_DEFAULTS]
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        lines.append(f"  {key} : {attributes[key]};")
    lines += [f"  nom_process : {attributes['nom_process']};",
              f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};",
              f"  operating_conditions ({corner.library}) {{",
              f"    process : {attributes['nom_process']};",
              f"    temperature : {number(corner.temp)};",
              f"    voltage : {number(corner.vdd)};",
              "  }"]
    lines += defaults.groups
    lines += [f"  default_wire_load : {defaults.attributes['default_wire_load']};",
              f"  default_operating_conditions : {corner.library};",
              f"  default_wire_load_selection : {defaults.attributes['default_wire_load_selection']};",
              f"  lu_table_template ({DELAY_TEMPLATE}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{transitions}");',
              f'    index_2 ("{loads}");',
              "  }",
              f"  power_lut_template ({POWER_TEMPLATE}) {{",
              "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{transitions}");',
              f'    index_2 ("{loads}");',
              "  }"]
    for name in sorted(results):
        lines += cell_text(results[name], corner, max_fanout)
    return "\n".join(lines + ["}"]) + "\n"


# Verilog read back from a Liberty file

def delays(library, cell, point=SPECIFY_POINT, output=None):
    """(related pin, sdf_cond or None, sense, rise, fall) of every timing group of the cell, or of its one
    output pin, at point."""
    found = []
    for pin in liberty.output_pins(liberty.find(library, "cell", cell)):
        if output is not None and liberty.plain(pin.args[0]) != output:
            continue
        for part in pin.get_groups("timing"):
            values = []
            for kind in ("cell_rise", "cell_fall"):
                try:
                    values.append(liberty.lookup_table(library, liberty.find(part, kind))[2][point[0]][point[1]])
                except IndexError:
                    raise CharError(f"{cell}: {kind} table has no entry {point}") from None
            condition = liberty.attribute(part, "sdf_cond") if "sdf_cond" in part else None
            found.append((liberty.attribute(part, "related_pin"), condition,
                          liberty.attribute(part, "timing_sense"), *values))
    if not found:
        raise CharError(f"{cell} has no timing group" + (f" on {output}" if output else ""))
    return found


def verilog_expression(function):
    if "'" in function:
        raise CharError(f"cannot write {function!r} as Verilog")
    return function.replace("*", "&").replace("+", "|")


POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def verilog_text(lib_path, targets, corner):
    library = liberty.read(lib_path)
    transition, load = corner.transitions[SPECIFY_POINT[0]], corner.loads[SPECIFY_POINT[1]]
    lines = [f"// written by evelm char: functions, and specify delays from {lib_path.name} at input transition "
             f"{number(transition)} ns and load {number(load)} pF",
             "`timescale 1ns/1ps"]
    for cell in sorted(targets, key=lambda target: target.name):
        outputs = [output for output, _ in cell.outputs]
        lines += ["", f"module {cell.name} ({', '.join(outputs + cell.inputs)});",
                  f"  output {', '.join(outputs)};",
                  f"  input {', '.join(cell.inputs)};",
                  ""]
        lines += [f"  assign {output} = {verilog_expression(function)};" for output, function in cell.outputs]
        lines += ["", "  specify"]
        for output in outputs:
            for related, condition, sense, rise, fall in delays(library, cell.name, output=output):
                prefix = f"if ({condition})" if condition else "ifnone"
                lines.append(f"    {prefix} ({related} {POLARITY[sense]} {output}) = ({rise:.4f}, {fall:.4f});")
        lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"

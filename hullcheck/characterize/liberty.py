# Liberty writing

from . import logic

TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER = "POWER_7x7ds1"
CAPACITANCE_POINT = (1, 1)     # slew and load index at which pin capacitance is taken
MAX_CAPACITANCE = 0.3          # pF, the largest load of the grid


class LibertyError(Exception):
    pass


def tables(result, corner, cell, arcs_of_pin, slews, loads):
    """Delay, transition and energy tables of one related pin and output, each state's and the default.

    The default takes, at each grid point and for each output edge, the side state with the longest delay.
    """
    vdd = corner.vdd
    by_point = {(point.arc, point.slew, point.load): result.measures[point.number] for point in result.points}
    states = []
    for index, arc in arcs_of_pin:
        table = {name: [[0.0] * len(loads) for _ in slews] for name in
                 ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        falls_first = arc.sense == "negative_unate"
        leak = leakage_watts(result, cell, corner, arc)
        for i, _ in enumerate(slews):
            for j, load in enumerate(loads):
                found = by_point[index, i, j]
                point = next(p for p in result.points if p.arc == index and p.slew == i and p.load == j)
                first = (point.t1 - point.t0) * 1e-9
                second = (point.end - point.t1) * 1e-9
                edges = {"fall": ("d1", "s1", "e1", first), "rise": ("d2", "s2", "e2", second)} if falls_first \
                    else {"rise": ("d1", "s1", "e1", first), "fall": ("d2", "s2", "e2", second)}
                for edge, (delay, slew_name, charge, span) in edges.items():
                    if found[delay] <= 0 or found[slew_name] <= 0:
                        raise LibertyError(f"{result.cell} at {result.corner}: a delay or slew of {arc.pin} is not "
                                           f"positive at point {point.number}")
                    table[f"cell_{edge}"][i][j] = found[delay] * 1e9
                    table[f"{edge}_transition"][i][j] = found[slew_name] * 1e9
                    energy = -found[charge] * vdd - leak * span
                    if edge == "rise":
                        energy -= load * 1e-12 * vdd * vdd
                    table[f"{edge}_power"][i][j] = energy * 1e12
        states.append((arc, table))
    default = {name: [[0.0] * len(loads) for _ in slews] for name in states[0][1]}
    for i, _ in enumerate(slews):
        for j, _ in enumerate(loads):
            for edge in ("rise", "fall"):
                slowest = slowest_state([table for _, table in states], f"cell_{edge}", i, j)
                for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                    default[name][i][j] = slowest[name][i][j]
    return states, default


def slowest_state(tables_of_states, name, i, j):
    """The table of the side state with the longest entry at one grid point; the first of equals."""
    best = None
    for table in tables_of_states:
        if best is None or table[name][i][j] > best[name][i][j]:
            best = table
    return best


def leakage_watts(result, cell, corner, arc):
    """Leakage of the arc's side state, the mean of its pin low and high, in watts."""
    watts = []
    for level in (False, True):
        values = {**arc.side, arc.pin: level}
        number = sum(1 << (len(cell.inputs) - 1 - k) for k, pin in enumerate(cell.inputs) if values[pin])
        watts.append(-result.leakage[number] * corner.vdd)
    return sum(watts) / 2


def pin_capacitance(result, corner, pin):
    """Rise and fall capacitance (pF) of an input: charge from its source over the swing, at one grid point."""
    i, j = CAPACITANCE_POINT
    for point in result.points:
        if result.arcs[point.arc].pin == pin and point.slew == i and point.load == j:
            found = result.measures[point.number]
            rise = abs(found["q1"]) / corner.vdd * 1e12
            fall = abs(found["q2"]) / corner.vdd * 1e12
            return rise, fall
    raise LibertyError(f"{result.cell}: no point drives {pin}")


def _table(name, template, values, slews, loads, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{", ".join(f"{value:g}" for value in slews)}");',
             f'{pad}  index_2 ("{", ".join(f"{value:g}" for value in loads)}");',
             f"{pad}  values ( \\"]
    rows = [", ".join(f"{value:.6g}" for value in row) for row in values]
    for number, row in enumerate(rows):
        lines.append(f'{pad}    "{row}"' + (", \\" if number + 1 < len(rows) else " \\"))
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def liberty_function(text):
    return text.replace(" ", "")


def cell_group(cell, area, result, corner, slews, loads):
    """One cell's Liberty group."""
    vdd = corner.vdd
    lines = [f"  cell ({cell.name}) {{", f"    area : {area:.4f};"]
    if cell.kind != "logic":
        lines += ["    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
        if cell.kind == "fill":
            lines.append("    is_filler_cell : true;")
        lines.append("  }")
        return lines

    # leakage in every input state
    powers = []
    for number, (values, outputs) in enumerate(logic.states(cell)):
        watts = -result.leakage[number] * vdd
        if watts <= 0:
            raise LibertyError(f"{cell.name} at {corner.name}: leakage in state {number} is not positive "
                               f"({watts:.3g} W)")
        powers.append(watts * 1e12)
        when = "&".join(pin if values[pin] else f"!{pin}" for pin in cell.inputs)
        lines += ["    leakage_power () {", f"      value : {watts * 1e12:.6g};", f'      when : "{when}";', "    }"]
    lines.insert(2, f"    cell_leakage_power : {sum(powers) / len(powers):.6g};")

    # inputs
    for pin in cell.inputs:
        rise, fall = pin_capacitance(result, corner, pin)
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {slews[-1]:g};", "    }"]

    # outputs, their arcs by side state and the default of the slowest
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{liberty_function(cell.function[output])}";',
                  f"      max_capacitance : {MAX_CAPACITANCE:g};"]
        for pin in cell.inputs:
            arcs_of_pin = [(index, arc) for index, arc in enumerate(result.arcs)
                           if arc.pin == pin and arc.output == output]
            states, default = tables(result, corner, cell, arcs_of_pin, slews, loads)
            groups = [(None, default)] + ([(arc.when(), table) for arc, table in states] if len(states) > 1 else [])
            for when, table in groups:
                lines += ["      timing () {", f'        related_pin : "{pin}";',
                          f"        timing_sense : {arcs_of_pin[0][1].sense};",
                          "        timing_type : combinational;"]
                if when:
                    condition = when.replace(" ", "")
                    lines += [f'        when : "{condition}";', f'        sdf_cond : "{condition}";']
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += _table(name, TEMPLATE, table[name], slews, loads, 8)
                lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            for name in ("rise_power", "fall_power"):
                lines += _table(name, POWER, default[name], slews, loads, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library(name, corner, slews, loads, groups, generator):
    """A whole Liberty file: header, templates and the cells' groups."""
    index_1 = ", ".join(f"{value:g}" for value in slews)
    index_2 = ", ".join(f"{value:g}" for value in loads)
    lines = [f"/* {name}: generated by {generator}; do not edit. */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions ({name}) {{", "    process : 1;",
             f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
             f"  default_operating_conditions : {name};",
             f"  lu_table_template ({TEMPLATE}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{index_1}");', f'    index_2 ("{index_2}");', "  }",
             f"  power_lut_template ({POWER}) {{", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{index_1}");', f'    index_2 ("{index_2}");', "  }"]
    for group in groups:
        lines += group
    lines += ["}", ""]
    return "\n".join(lines)

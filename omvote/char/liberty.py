# ============================================================================
# liberty.py : Liberty library of every omvote cell at one corner
# ============================================================================

from liberty.types import Attribute, EscapedString, Group

from omvote.char import cells, deck, flop

DELAY_TEMPLATE      = "delay_5x5"
ENERGY_TEMPLATE     = "energy_5x5"
CONSTRAINT_TEMPLATE = "constraint_3x3"
WIDTH_TEMPLATE      = "width_3"
DRIVEN              = {"clear": "fall", "preset": "rise"}     # output edge of an asynchronous arc
BLOCK_DIRECTIONS    = {"I": "input", "O": "output"}            # xschem pin kinds of a block's signals


class LibertyError(Exception):
    pass


def row(values, scale):
    return EscapedString(", ".join(f"{value * scale:.6g}" for value in values))


def table(name, template, values, scale):
    """A 5 x 5 table group, input slew by load; values[slew][load]."""
    return Group(name, [template], [
        Attribute("index_1", [row(deck.SLEWS_NS, 1)]),
        Attribute("index_2", [row(deck.LOADS_PF, 1)]),
        Attribute("values", [row(line, scale) for line in values]),
    ])


def template(kind, name, first):
    return Group(kind, [name], [
        Attribute("variable_1", first),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [row(deck.SLEWS_NS, 1)]),
        Attribute("index_2", [row(deck.LOADS_PF, 1)]),
    ])


def input_pin(pin, rise, fall, extra=(), timing=()):
    """Input pin with its capacitance in pF."""
    return Group("pin", [pin], [
        Attribute("direction", "input"),
        Attribute("related_power_pin", EscapedString("VDD")),
        Attribute("related_ground_pin", EscapedString("VSS")),
        Attribute("capacitance", f"{(rise + fall) / 2:.6g}"),
        Attribute("rise_capacitance", f"{rise:.6g}"),
        Attribute("fall_capacitance", f"{fall:.6g}"),
        Attribute("max_transition", f"{deck.SLEWS_NS[-1]:g}"),
    ] + list(extra), list(timing))


def output_pin(pin, function, timing):
    return Group("pin", [pin], [
        Attribute("direction", "output"),
        Attribute("related_power_pin", EscapedString("VDD")),
        Attribute("related_ground_pin", EscapedString("VSS")),
        Attribute("function", EscapedString(function)),
        Attribute("max_capacitance", f"{deck.LOADS_PF[-1]:g}"),
    ], timing)


def cell_group(cell, area, leakage, groups):
    """Cell with its area and mean leakage; leakage lists W by state."""
    mean = sum(leakage) / len(leakage)
    return Group("cell", [cell], [Attribute("area", f"{area:.10g}"),
                                  Attribute("cell_leakage_power", f"{mean * 1e12:.6g}")], groups)


def supply_pins():
    return [Group("pg_pin", ["VDD"], [Attribute("voltage_name", "VDD"), Attribute("pg_type", "primary_power")]),
            Group("pg_pin", ["VSS"], [Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")])]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def logic_cell(cell, area, result):
    """Cell group from a characterisation result (see omvote.char.run)."""
    inputs, output, function = cells.LOGIC[cell]
    groups = []

    # leakage, pW
    for state, power in zip(cells.states(inputs), result["leakage"]):
        groups.append(Group("leakage_power", [], [Attribute("when", EscapedString(cells.when(state))),
                                                  Attribute("value", f"{power * 1e12:.6g}")]))
    groups += supply_pins()

    # inputs, pF
    for pin in inputs:
        groups.append(input_pin(pin, result["capacitance"][pin]["rise"] * 1e12,
                                result["capacitance"][pin]["fall"] * 1e12))

    # output, ns and pJ
    timing = []
    for pin, sense, _ in cells.arcs(cell):
        tables = result["arcs"][pin]
        timing.append(Group("timing", [], [
            Attribute("related_pin", EscapedString(pin)),
            Attribute("timing_sense", sense),
            Attribute("timing_type", "combinational"),
        ], [
            table("cell_rise", DELAY_TEMPLATE, tables["rise"]["delay"], 1e9),
            table("rise_transition", DELAY_TEMPLATE, tables["rise"]["transition"], 1e9),
            table("cell_fall", DELAY_TEMPLATE, tables["fall"]["delay"], 1e9),
            table("fall_transition", DELAY_TEMPLATE, tables["fall"]["transition"], 1e9),
        ]))
        timing.append(Group("internal_power", [], [Attribute("related_pin", EscapedString(pin))], [
            table("rise_power", ENERGY_TEMPLATE, tables["rise"]["energy"], 1e12),
            table("fall_power", ENERGY_TEMPLATE, tables["fall"]["energy"], 1e12),
        ]))
    groups.append(output_pin(output, function, timing))
    return cell_group(cell, area, result["leakage"], groups)


def constraint_table(name, values):
    """A 3 x 3 constraint table, constrained slew by related slew, in ns."""
    return Group(name, [CONSTRAINT_TEMPLATE], [
        Attribute("index_1", [row(flop.CONSTRAINT_SLEWS, 1)]),
        Attribute("index_2", [row(flop.CONSTRAINT_SLEWS, 1)]),
        Attribute("values", [row(line, 1e9) for line in values]),
    ])


def width_table(name, values):
    return Group(name, [WIDTH_TEMPLATE], [
        Attribute("index_1", [row(flop.CONSTRAINT_SLEWS, 1)]),
        Attribute("values", [row(values, 1e9)]),
    ])


def check(related, kind, tables):
    return Group("timing", [], [Attribute("related_pin", EscapedString(related)),
                                Attribute("timing_type", kind)], tables)


def check_direction(cell, out, related, kind, edges):
    """Refuse an asynchronous arc whose tables move its output the other way.

    STA builds a clear arc from its fall table and a preset arc from its
    rise table, and drops the arc silently where that table is missing.
    """
    driven = DRIVEN.get(kind)
    if driven is not None and set(edges) != {driven}:
        raise LibertyError(f"{cell}: the {kind} arc from {related} to {out} has {' and '.join(sorted(edges))} "
                           f"tables, but a {kind} arc drives its output to {'0' if driven == 'fall' else '1'}")


def flop_cell(cell, area, result):
    """Cell group of the flip-flop from omvote.char.flop results."""
    data, clock, clear, (q, q_n) = cells.SEQUENTIAL[cell]
    constraints = result["constraints"]
    groups = []

    # leakage, pW, in each held state
    for state, power in zip(flop.leakage_states(cell), result["leakage"]):
        condition = "&".join(pin if level else f"!{pin}" for pin, level in
                             (("D", state["D"]), ("CLK", state["CLK"]), ("RESET_B", state["RESET_B"]),
                              (q, state["Q"])))
        groups.append(Group("leakage_power", [], [Attribute("when", EscapedString(condition)),
                                                  Attribute("value", f"{power * 1e12:.6g}")]))
    groups += supply_pins()
    groups.append(Group("ff", ["IQ", "IQN"], [Attribute("next_state", EscapedString(data)),
                                              Attribute("clocked_on", EscapedString(clock)),
                                              Attribute("clear", EscapedString(f"!{clear}"))]))

    def flop_input(pin, extra, timing):
        capacitance = result["capacitance"][pin] * 1e12
        return input_pin(pin, capacitance, capacitance, extra, timing)

    groups.append(flop_input(data, [], [
        check(clock, "setup_rising", [constraint_table("rise_constraint", constraints["setup_rise"]),
                                      constraint_table("fall_constraint", constraints["setup_fall"])]),
        check(clock, "hold_rising", [constraint_table("rise_constraint", constraints["hold_rise"]),
                                     constraint_table("fall_constraint", constraints["hold_fall"])]),
    ]))
    groups.append(flop_input(clock, [Attribute("clock", "true")], [
        check(clock, "min_pulse_width", [width_table("rise_constraint", constraints["width_clk_high"]),
                                         width_table("fall_constraint", constraints["width_clk_low"])]),
    ]))
    groups.append(flop_input(clear, [], [
        check(clock, "recovery_rising", [constraint_table("rise_constraint", constraints["recovery"])]),
        check(clock, "removal_rising", [constraint_table("rise_constraint", constraints["removal"])]),
        check(clear, "min_pulse_width", [width_table("fall_constraint", constraints["width_reset_low"])]),
    ]))

    # outputs, ns and pJ
    senses = {("Q", "RESET_B"): "positive_unate", ("Q_N", "RESET_B"): "negative_unate"}
    names = {"Q": q, "Q_N": q_n}
    for out, function in ((q, "IQ"), (q_n, "IQN")):
        timing = []
        for arc_out, related, kind, edges in flop.ARCS:
            if names[arc_out] != out:
                continue
            check_direction(cell, arc_out, related, kind, edges)
            tables = result["arcs"][(arc_out, related)]
            sense = senses.get((arc_out, related), "non_unate")
            groups_of_arc = []
            for edge in ("rise", "fall"):
                if edge in edges:
                    groups_of_arc += [table(f"cell_{edge}", DELAY_TEMPLATE, tables[edge]["delay"], 1e9),
                                      table(f"{edge}_transition", DELAY_TEMPLATE, tables[edge]["transition"], 1e9)]
            timing.append(Group("timing", [], [Attribute("related_pin", EscapedString(related)),
                                               Attribute("timing_sense", sense),
                                               Attribute("timing_type", kind)], groups_of_arc))
        if out == q:
            energy = result["energy"]
            timing.append(Group("internal_power", [], [Attribute("related_pin", EscapedString(clock))], [
                table("rise_power", ENERGY_TEMPLATE, energy["clock_rise"], 1e12),
                table("fall_power", ENERGY_TEMPLATE, energy["clock_fall"], 1e12),
            ]))
            timing.append(Group("internal_power", [], [Attribute("related_pin", EscapedString(clear))], [
                table("fall_power", ENERGY_TEMPLATE, energy["clear"], 1e12),
            ]))
        groups.append(output_pin(out, function, timing))
    return cell_group(cell, area, result["leakage"], groups)


def constant_cell(cell, area, leakage):
    """Tie cell: its output's constant function and its leakage, no arc."""
    output, level = cells.CONSTANT[cell]
    pin = Group("pin", [output], [
        Attribute("direction", "output"),
        Attribute("related_power_pin", EscapedString("VDD")),
        Attribute("related_ground_pin", EscapedString("VSS")),
        Attribute("function", EscapedString(level)),
    ])
    return cell_group(cell, area, leakage, supply_pins() + [pin])


def physical_cell(cell, area):
    return Group("cell", [cell], [Attribute("area", f"{area:.10g}"), Attribute("dont_use", "true")], supply_pins())


def block_cell(cell, area, ports, loads=None):
    """Current-mode block: its area, the direction of each signal pin and the
    capacitance of its CMOS inputs (loads, {pin: {rise, fall}} in F), no function or arc.

    Its outputs swing a few hundred millivolts below VDD, so no 50 % threshold
    times them and the Liberty holds no table.
    """
    pins, loads = [], loads or {}
    for port, direction in ports:
        if port in ("VDD", "VSS"):
            continue
        if direction not in BLOCK_DIRECTIONS:
            raise LibertyError(f"{cell}: pin {port} has direction {direction}, which a block pin can't take")
        attributes = [Attribute("direction", BLOCK_DIRECTIONS[direction])]
        if port in loads:
            rise, fall = loads[port]["rise"] * 1e12, loads[port]["fall"] * 1e12
            attributes += [Attribute("capacitance", f"{(rise + fall) / 2:.6g}"),
                           Attribute("rise_capacitance", f"{rise:.6g}"),
                           Attribute("fall_capacitance", f"{fall:.6g}")]
        pins.append(Group("pin", [port], attributes))
    unknown = sorted(set(loads) - {port for port, _ in ports})
    if unknown:
        raise LibertyError(f"{cell}: capacitance of {' '.join(unknown)}, which is no pin")
    if not pins:
        raise LibertyError(f"{cell}: no signal pin")
    return Group("cell", [cell], [Attribute("area", f"{area:.10g}"), Attribute("dont_use", "true")],
                 supply_pins() + pins)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def library(name, corner, logic, areas, source, flops=None, constants=None, blocks=None, loads=None):
    """Liberty text of one corner; logic, flops and constants map each cell to its result, blocks to its
    ports, and loads a block to the capacitance of its CMOS inputs."""
    vdd, temp = corner["vdd"], corner["temp"]
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1uA")),
        Attribute("leakage_power_unit", EscapedString("1pW")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", "1"),
        Attribute("nom_voltage", f"{vdd:g}"),
        Attribute("nom_temperature", f"{temp:g}"),
        Attribute("default_operating_conditions", name),
        Attribute("input_threshold_pct_rise", "50"),
        Attribute("input_threshold_pct_fall", "50"),
        Attribute("output_threshold_pct_rise", "50"),
        Attribute("output_threshold_pct_fall", "50"),
        Attribute("slew_lower_threshold_pct_rise", "20"),
        Attribute("slew_lower_threshold_pct_fall", "20"),
        Attribute("slew_upper_threshold_pct_rise", "80"),
        Attribute("slew_upper_threshold_pct_fall", "80"),
        Attribute("slew_derate_from_library", "1"),
        Attribute("default_max_transition", f"{deck.SLEWS_NS[-1]:g}"),
        Attribute("default_fanout_load", "1"),
        Attribute("default_inout_pin_cap", "0"),
        Attribute("default_input_pin_cap", "0"),
        Attribute("default_output_pin_cap", "0"),
        Attribute("default_cell_leakage_power", "0"),
        Attribute("default_leakage_power_density", "0"),
        Attribute("voltage_map", ["VDD", f"{vdd:g}"]),
        Attribute("voltage_map", ["VSS", "0"]),
    ]
    groups = [
        Group("operating_conditions", [name], [Attribute("process", "1"), Attribute("voltage", f"{vdd:g}"),
                                              Attribute("temperature", f"{temp:g}")]),
        template("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
        template("power_lut_template", ENERGY_TEMPLATE, "input_transition_time"),
        Group("lu_table_template", [CONSTRAINT_TEMPLATE], [
            Attribute("variable_1", "constrained_pin_transition"),
            Attribute("variable_2", "related_pin_transition"),
            Attribute("index_1", [row(flop.CONSTRAINT_SLEWS, 1)]),
            Attribute("index_2", [row(flop.CONSTRAINT_SLEWS, 1)]),
        ]),
        Group("lu_table_template", [WIDTH_TEMPLATE], [
            Attribute("variable_1", "related_pin_transition"),
            Attribute("index_1", [row(flop.CONSTRAINT_SLEWS, 1)]),
        ]),
    ]
    groups += [physical_cell(cell, areas[cell]) for cell in cells.PHYSICAL]
    groups += [logic_cell(cell, areas[cell], logic[cell]) for cell in logic]
    groups += [constant_cell(cell, areas[cell], leakage) for cell, leakage in (constants or {}).items()]
    groups += [flop_cell(cell, areas[cell], result) for cell, result in (flops or {}).items()]
    groups += [block_cell(cell, areas[cell], ports, (loads or {}).get(cell)) for cell, ports in (blocks or {}).items()]
    text = str(Group("library", [name], attributes, groups))
    return f"/* {name}.lib : written by omvote.char from {source} */\n{text}\n"

# ============================================================================
# verilog.py : Verilog models of the row cells from their Liberty
# ============================================================================

import argparse
import pathlib
import re
import sys

from liberty.parser import parse_liberty

from omvote.char import cells, deck

PICK     = (len(deck.SLEWS_NS) // 2, len(deck.LOADS_PF) // 2)     # table point of the specify delays
FUNCTION = re.compile(r"^[A-Za-z0-9_!&|() ]+$")
TITLES   = {"om_inv_1": "reference inverter model", "om_maj3_1": "static majority voter model",
            "om_tap": "well and substrate tie, no logic", "om_fill_1": "one-site filler, no logic",
            "om_dfrbp_1": "D flip-flop with asynchronous reset model",
            "om_buf_2": "buffer of drive 2 model", "om_tiehi": "constant 1 tie cell model",
            "om_tielo": "constant 0 tie cell model"}


class VerilogError(Exception):
    pass


def banner(cell, source, timed=True):
    rule = "// " + "=" * 76
    lines = [rule, f"// {cell}.v : {TITLES[cell]}", rule, f"// Written by omvote.char.verilog from {source}."]
    if timed:
        lines += [f"// Specify delays are the Liberty tables at {deck.SLEWS_NS[PICK[0]]} ns input slew "
                  f"and {deck.LOADS_PF[PICK[1]]} pF load."]
    if cell in cells.SEQUENTIAL:
        lines += ["// Timing checks are the middle points of the Liberty constraint tables."]
    return lines + [""]


def table_value(group, name):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise VerilogError(f"expected one {name} table, found {len(tables)}")
    values = tables[0].get_array("values")
    if values.shape != (len(deck.SLEWS_NS), len(deck.LOADS_PF)):
        raise VerilogError(f"{name} table is {values.shape}, not 5 x 5")
    return float(values[PICK])


def logic_model(library, cell, source):
    groups = [group for group in library.get_groups("cell") if group.args and str(group.args[0]) == cell]
    if len(groups) != 1:
        raise VerilogError(f"no single cell {cell} in the Liberty")
    inputs, output, _ = cells.LOGIC[cell]
    pins = {str(pin.args[0]): pin for pin in groups[0].get_groups("pin")}
    if output not in pins:
        raise VerilogError(f"{cell} has no pin {output}")
    function = pins[output].get("function")
    text = str(function.value if hasattr(function, "value") else function or "")
    if not FUNCTION.match(text):
        raise VerilogError(f"{cell}/{output}: function '{text}' has operators this writer does not take")

    # one path a related pin
    paths = []
    for timing in pins[output].get_groups("timing"):
        related = str(timing.get("related_pin").value)
        if related not in inputs:
            raise VerilogError(f"{cell}: arc from unknown pin {related}")
        paths.append(f"    ({related} => {output}) = ({table_value(timing, 'cell_rise'):.4f}, "
                     f"{table_value(timing, 'cell_fall'):.4f});")
    if sorted(line.split()[0][1:] for line in paths) != sorted(inputs):
        raise VerilogError(f"{cell}: the Liberty lacks an arc from some input")

    ports = ", ".join(list(inputs) + [output])
    return "\n".join(banner(cell, source) + [
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} ({ports});",
        f"  input {', '.join(inputs)};",
        f"  output {output};",
        "",
        f"  assign {output} = {text.replace('!', '~')};",
        "",
        "  specify",
    ] + paths + [
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def flop_value(pin, related, kind, name):
    """Middle point of one table of a timing group of the flip-flop."""
    groups = [group for group in pin.get_groups("timing")
              if str(group.get("related_pin").value) == related and str(group.get("timing_type")) == kind]
    if len(groups) != 1:
        raise VerilogError(f"pin {pin.args[0]}: expected one {kind} group from {related}, found {len(groups)}")
    tables = groups[0].get_groups(name)
    if len(tables) != 1:
        raise VerilogError(f"pin {pin.args[0]}: no single {name} in its {kind} group")
    values = tables[0].get_array("values")
    if values.shape[0] == 1:
        values = values[0]              # a pulse width table has one row
    return float(values[tuple(size // 2 for size in values.shape)])


def flip_flop_model(library, cell, source):
    groups = [group for group in library.get_groups("cell") if group.args and str(group.args[0]) == cell]
    if len(groups) != 1:
        raise VerilogError(f"no single cell {cell} in the Liberty")
    pins = {str(pin.args[0]): pin for pin in groups[0].get_groups("pin")}
    data, clock, clear, (q, q_n) = cells.SEQUENTIAL[cell]
    missing = [name for name in (data, clock, clear, q, q_n) if name not in pins]
    if missing:
        raise VerilogError(f"{cell} lacks the pins {' '.join(missing)}")

    def arc(out, related, kind, edge):
        return flop_value(pins[out], related, kind, f"cell_{edge}")

    def limit(pin, related, kind, edge):
        return flop_value(pins[pin], related, kind, f"{edge}_constraint")

    def reset(out):
        """Level and delay of one output on reset, from the type of its Liberty arc."""
        kinds = {str(group.get("timing_type")) for group in pins[out].get_groups("timing")
                 if str(group.get("related_pin").value) == clear} & {"clear", "preset"}
        if len(kinds) != 1:
            raise VerilogError(f"{cell}/{out}: expected one clear or preset arc from {clear}, found {len(kinds)}")
        kind = kinds.pop()
        delay = arc(out, clear, kind, "fall" if kind == "clear" else "rise")
        return f"    (negedge {clear} => ({out} : 1'b{0 if kind == 'clear' else 1})) = ({delay:.4f}, {delay:.4f});"

    specify = [
        f"    (posedge {clock} => ({q} : {data})) = ({arc(q, clock, 'rising_edge', 'rise'):.4f}, "
        f"{arc(q, clock, 'rising_edge', 'fall'):.4f});",
        f"    (posedge {clock} => ({q_n} : {data})) = ({arc(q_n, clock, 'rising_edge', 'rise'):.4f}, "
        f"{arc(q_n, clock, 'rising_edge', 'fall'):.4f});",
        reset(q),
        reset(q_n),
        f"    $setuphold(posedge {clock}, posedge {data}, {limit(data, clock, 'setup_rising', 'rise'):.4f}, "
        f"{limit(data, clock, 'hold_rising', 'rise'):.4f});",
        f"    $setuphold(posedge {clock}, negedge {data}, {limit(data, clock, 'setup_rising', 'fall'):.4f}, "
        f"{limit(data, clock, 'hold_rising', 'fall'):.4f});",
        f"    $recrem(posedge {clear}, posedge {clock}, {limit(clear, clock, 'recovery_rising', 'rise'):.4f}, "
        f"{limit(clear, clock, 'removal_rising', 'rise'):.4f});",
        f"    $width(posedge {clock}, {limit(clock, clock, 'min_pulse_width', 'rise'):.4f});",
        f"    $width(negedge {clock}, {limit(clock, clock, 'min_pulse_width', 'fall'):.4f});",
        f"    $width(negedge {clear}, {limit(clear, clear, 'min_pulse_width', 'fall'):.4f});",
    ]
    return "\n".join(banner(cell, source) + [
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} ({data}, {clock}, {clear}, {q}, {q_n});",
        f"  input {data}, {clock}, {clear};",
        f"  output {q}, {q_n};",
        "  reg state;",
        "",
        f"  always @(posedge {clock} or negedge {clear})",
        f"    if (!{clear})",
        "      state <= 1'b0;",
        "    else",
        f"      state <= {data};",
        "",
        f"  assign {q} = state;",
        f"  assign {q_n} = ~state;",
        "",
        "  specify",
    ] + specify + [
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def constant_model(library, cell, source):
    """Model of a tie cell, its level read from the Liberty function."""
    groups = [group for group in library.get_groups("cell") if group.args and str(group.args[0]) == cell]
    if len(groups) != 1:
        raise VerilogError(f"no single cell {cell} in the Liberty")
    output, level = cells.CONSTANT[cell]
    pins = {str(pin.args[0]): pin for pin in groups[0].get_groups("pin")}
    if output not in pins:
        raise VerilogError(f"{cell} has no pin {output}")
    function = pins[output].get("function")
    text = str(function.value if hasattr(function, "value") else function or "").strip()
    if text != level:
        raise VerilogError(f"{cell}/{output}: function '{text}', not the constant {level}")
    return "\n".join(banner(cell, source, timed=False) + [
        "`celldefine",
        f"module {cell} ({output});",
        f"  output {output};",
        "",
        f"  assign {output} = 1'b{level};",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def physical_model(cell, source):
    return "\n".join(banner(cell, source, timed=False) + ["`celldefine", f"module {cell} ();", "endmodule", "`endcelldefine", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.char.verilog", description="write Verilog models from Liberty")
    parser.add_argument("liberty")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.liberty)
    try:
        if not source.is_file():
            raise VerilogError(f"no Liberty file {source}")
        library = parse_liberty(source.read_text())
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        name = f"lib/{source.name}"
        for cell in cells.LOGIC:
            (out / f"{cell}.v").write_text(logic_model(library, cell, name))
        for cell in cells.CONSTANT:
            (out / f"{cell}.v").write_text(constant_model(library, cell, name))
        for cell in cells.PHYSICAL:
            (out / f"{cell}.v").write_text(physical_model(cell, name))
        for cell in cells.SEQUENTIAL:
            (out / f"{cell}.v").write_text(flip_flop_model(library, cell, name))
    except (VerilogError, OSError) as error:
        print(f"omvote.char.verilog: {error}", file=sys.stderr)
        return 1
    except Exception as error:      # the Liberty parser raises its own kinds
        print(f"omvote.char.verilog: {source}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

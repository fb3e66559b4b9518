# ============================================================================
# cells.py : logic of the characterised cells and their arcs
# ============================================================================

import itertools
import re

# inputs in port order, output, Liberty function
LOGIC = {
    "om_inv_1":  (("A",), "Y", "!A"),
    "om_maj3_1": (("A", "B", "C"), "Y", "!((A&B)|(A&C)|(B&C))"),
    "om_buf_2":  (("A",), "X", "A"),
}
PHYSICAL = ("om_tap", "om_fill_1")

# output and its constant level
CONSTANT = {
    "om_tiehi": ("L_HI", "1"),
    "om_tielo": ("L_LO", "0"),
}

# data, clock, active-low clear, outputs
SEQUENTIAL = {
    "om_dfrbp_1": ("D", "CLK", "RESET_B", ("Q", "Q_N")),
}
TOKEN    = re.compile(r"\s*([A-Za-z_]\w*|[!&|()])")


class CellError(Exception):
    pass


def pins(cell):
    """(inputs, output, function) of a logic or constant cell."""
    if cell in LOGIC:
        return LOGIC[cell]
    if cell in CONSTANT:
        output, level = CONSTANT[cell]
        return (), output, level
    raise CellError(f"no logic for cell {cell}")


def evaluate(function, values):
    """Value of a Liberty function of !, &, | and parentheses."""
    tokens = TOKEN.findall(function)
    if "".join(tokens) != function.replace(" ", ""):
        raise CellError(f"unparsed function {function}")
    words = []
    for token in tokens:
        if token in values:
            words.append(str(bool(values[token])))
        elif token in "!&|()":
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(token, token))
        else:
            raise CellError(f"{function}: no value for {token}")
    return eval("".join(words), {"__builtins__": {}}, {})


def states(inputs):
    """Every assignment of the inputs, as dicts, in binary order."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    """Liberty condition of a state, such as A&!B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def arcs(cell):
    """[(pin, sense, [side states])]: the side states that let pin switch the output."""
    if cell not in LOGIC:
        raise CellError(f"no logic for cell {cell}")
    inputs, _, function = LOGIC[cell]
    found = []
    for pin in inputs:
        sides = [name for name in inputs if name != pin]
        senses, sensitizing = set(), []
        for side in states(sides):
            low = evaluate(function, dict(side, **{pin: 0}))
            high = evaluate(function, dict(side, **{pin: 1}))
            if low != high:
                senses.add("positive_unate" if high else "negative_unate")
                sensitizing.append(side)
        if len(senses) != 1:
            raise CellError(f"{cell}: pin {pin} is not unate")
        found.append((pin, senses.pop(), sensitizing))
    return found

# ============================================================================
# blockpins.py : input capacitance of the blocks' CMOS pins
# ============================================================================

from omvote.char import deck

# CMOS inputs of a block, which a row cell drives and Liberty must load
CMOS_INPUTS = {"om_cmos2cml": ("A", "A_N")}
BIAS_CELL   = "om_cmlbias"
IREF_UA     = 30                                    # the fixture of signoff/omvote.toml
SLEW_NS     = deck.SLEWS_NS[len(deck.SLEWS_NS) // 2]
SUPPLIES    = {"VDD": "vdd", "VSS": "0"}


class BlockPinError(Exception):
    pass


def names(cell):
    """Measure names of each CMOS input: charge of its rising and its falling ramp."""
    return [f"k{k}_cin{edge}" for k in range(len(CMOS_INPUTS[cell])) for edge in ("r", "f")]


def capacitance_deck(cell, ports, bias_ports, header):
    """Deck of each CMOS input of a block ramped alone, rail to rail and back.

    The other CMOS inputs stay low, which keeps every copy legal (a stage
    takes both lines low, never both high), and VBN comes from om_cmlbias
    at the reference current of the sign-off fixture, so the pair works at
    its own operating point and the charge holds its Miller share.
    """
    pins = CMOS_INPUTS.get(cell)
    if not pins:
        raise BlockPinError(f"{cell} has no CMOS input to characterise")
    names_of = [port for port, _ in ports]
    missing = [pin for pin in pins + ("VBN", "VDD", "VSS") if pin not in names_of]
    if missing:
        raise BlockPinError(f"{cell} lacks the ports {' '.join(missing)}")
    bias_nodes = {"IREF": "ref", "VBN": "vbn", **SUPPLIES}
    if sorted(port for port, _ in bias_ports) != sorted(bias_nodes):
        raise BlockPinError(f"{BIAS_CELL} has the ports {' '.join(port for port, _ in bias_ports)}, "
                            f"not {' '.join(sorted(bias_nodes))}")

    first, second, stop = deck.timing(SLEW_NS)
    rise = deck.ramp(SLEW_NS)
    lines = [f"* {cell}: charge of each CMOS input over a ramp of {SLEW_NS} ns, 20 to 80 %",
             header,
             f".include {cell}.spice",
             f".include {BIAS_CELL}.spice",
             "",
             "vdd vdd 0 {vsupply}",
             f"iref vdd ref {IREF_UA}u",
             f"xbias {' '.join(bias_nodes[port] for port, _ in bias_ports)} {BIAS_CELL}",
             ""]

    # one instance a switched input, outputs left open
    for k, pin in enumerate(pins):
        nodes = []
        for port, _ in ports:
            if port == pin:
                nodes.append(f"in{k}")
            elif port in pins:
                nodes.append("0")
            elif port == "VBN":
                nodes.append("vbn")
            else:
                nodes.append(SUPPLIES.get(port, f"{port.lower()}{k}"))
        lines += [f"vin{k} in{k} 0 pwl(0 0 {first}n 0 {first + rise:.6g}n {{vsupply}} "
                  f"{second}n {{vsupply}} {second + rise:.6g}n 0)",
                  f"x{k} {' '.join(nodes)} {cell}"]
    lines += ["", f".tran {deck.STEP_NS}n {stop}n", ""]

    # measures
    for k in range(len(pins)):
        lines += [f".meas tran k{k}_cinr integ i(vin{k}) from={first}n to={second}n",
                  f".meas tran k{k}_cinf integ i(vin{k}) from={second}n to={stop}n"]
    lines += [".end", ""]
    return "\n".join(lines)


def capacitances(cell, found, vdd):
    """{pin: {rise, fall}} in F from the measured charges of each input.

    The source delivers the charge on the rising ramp (a negative current
    through it in ngspice's sense) and takes it back on the falling one, so
    a charge of the other sign or of zero is refused, as a swapped edge or
    a pin that reaches no gate would give.
    """
    result = {}
    for k, pin in enumerate(CMOS_INPUTS[cell]):
        rising, falling = found[f"k{k}_cinr"][0], found[f"k{k}_cinf"][0]
        if not rising < 0 < falling:
            raise BlockPinError(f"{cell}/{pin}: input charge {rising:.4g} C on the rising ramp and "
                                f"{falling:.4g} C on the falling one, not drawn and then returned")
        result[pin] = {"rise": -rising / vdd, "fall": falling / vdd}
    return result

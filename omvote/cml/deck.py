# ============================================================================
# deck.py : voter input checks of the MCML bench decks
# ============================================================================

from dataclasses import dataclass

from omvote.cml import INPUTS, STAGE, VOTERS
from omvote.cml.figures import BenchError


class DeckError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Deck checks
# ----------------------------------------------------------------------------

# Nets of an element by its first letter: a count of words after the name,
# or for a device with a model every word but the last. An unknown kind
# gives all its words, so that no net of it is missed.
NODE_COUNT = {"r": 2, "l": 2, "c": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "w": 2,
              "e": 4, "g": 4, "s": 4, "t": 4, "o": 4, "u": 3, "k": 0}
MODELLED   = "djmnqxz"
KINDS      = {"r": "resistor",           "l": "inductor",           "c": "capacitor",
              "v": "voltage source",     "i": "current source",     "b": "behavioural source",
              "e": "controlled source",  "f": "controlled source",  "g": "controlled source",
              "h": "controlled source",  "d": "diode",              "m": "transistor",
              "q": "transistor",         "j": "transistor",         "z": "transistor",
              "s": "switch",             "w": "switch",             "t": "transmission line",
              "o": "transmission line",  "u": "transmission line"}

# sources whose value is a voltage
VOLTAGE_SOURCES = "veb"

# lines that read another file
READS = (".include", ".inc", ".lib")

# nets and source values at a rail
RAILS = ("0", "vdd", "{vdd}", "dc 0", "dc {vdd}")


@dataclass
class Scope:
    ports:    list
    elements: list


def logical_lines(text):
    """Words of each line after the title, continuations joined, .control blocks left out."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    # a .control block holds commands, not elements
    kept, control = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif not control:
            kept.append(words)
    return kept


def scopes(text):
    """Ports and element lines of the top level ("") and of each subcircuit."""
    found, current = {"": Scope([], [])}, None
    for words in logical_lines(text):
        if words[0] == ".subckt":
            ports   = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = found.setdefault(words[1], Scope(ports, []))
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (found[""] if current is None else current).elements.append(words)
    return found


def element_nets(words):
    """Nets of one element line, in the order of its pins."""
    letter = words[0][0]
    if letter in MODELLED:
        return [w for w in words[1:] if "=" not in w][:-1]
    if letter in NODE_COUNT:
        return words[1:1 + NODE_COUNT[letter]]
    return [w.strip("[]%") for w in words[1:] if "=" not in w]


def cell_of(words):
    """Subcircuit of an instance line, or None for any other element."""
    tokens = [w for w in words[1:] if "=" not in w]
    return tokens[-1] if words[0].startswith("x") and tokens else None


def check_input(pin, net, vbn, scope, scope_name, global_nets, voter):
    """One voter input: exactly one om_cmos2cml output on the voter's VBN, and voter inputs."""
    where = f"{pin} of {voter}"
    if net in RAILS:
        raise DeckError(f"{where} is held at CMOS levels on the rail {net}, "
                        "which reads full VSR for any sizing")
    if net in global_nets:
        raise DeckError(f"{where} is on the global net {net}, which any subcircuit can hold")
    if net in scope.ports:
        raise DeckError(f"{where} is on {net}, a port of subcircuit {scope_name}, "
                        "which its caller can hold")

    # every element on the net
    drivers = []
    for words in scope.elements:
        nets = element_nets(words)
        places = [i for i, other in enumerate(nets) if other == net]
        if not places:
            continue
        cell = cell_of(words)
        if cell in [v.lower() for v in VOTERS] and all(i < len(INPUTS) for i in places):
            continue
        if cell == STAGE.lower() and places in ([3], [4]):
            drivers.append(nets[2])
            continue
        line = " ".join(words)
        if words[0][0] in VOLTAGE_SOURCES and net in nets[:2]:
            if " ".join(words[3:]) in RAILS:
                raise DeckError(f"{where} is held at CMOS levels by '{line}', "
                                "which reads full VSR for any sizing")
            raise DeckError(f"{where} is held at a fixed swing by '{line}', "
                            "which is right at one I_SS only")
        kind = f"instance of {cell}" if cell else KINDS.get(words[0][0], "element")
        raise DeckError(f"{where} on net {net} carries the {kind} '{line}' "
                        f"beside its {STAGE} output")

    if not drivers:
        raise DeckError(f"{where} on net {net} is no output of {STAGE}")
    if len(drivers) > 1:
        raise DeckError(f"{where} on net {net} is driven by {len(drivers)} outputs of {STAGE}, "
                        "not one")
    if drivers[0] != vbn:
        raise DeckError(f"{where} comes from a stage biased on {drivers[0]}, "
                        f"not on the voter's {vbn}")


def check_deck(text):
    """Refuse a deck whose voter inputs are not each driven by one om_cmos2cml output alone.

    Every instance of a voter of VOTERS is checked, and a deck with none is refused.
    """
    lines = logical_lines(text)
    for words in lines:
        if words[0] in READS:
            raise DeckError(f"the deck reads another file ('{' '.join(words)}'), "
                            "whose elements this check can't see")
    global_nets = {net for words in lines if words[0] == ".global" for net in words[1:]}

    voters = 0
    for name, scope in scopes(text).items():
        for words in scope.elements:
            ports = element_nets(words)
            if cell_of(words) == STAGE.lower() and len(ports) != 7:
                raise DeckError(f"{STAGE} instance with {len(ports)} ports, not 7")
        for words in scope.elements:
            voter = next((v for v in VOTERS if cell_of(words) == v.lower()), None)
            if voter is None:
                continue
            voters += 1
            ports = element_nets(words)
            if len(ports) != 11:
                raise DeckError(f"{voter} instance with {len(ports)} ports, not 11")
            for pin, net in zip(INPUTS, ports):
                check_input(pin, net, ports[6], scope, name, global_nets, voter)
    if not voters:
        raise DeckError(f"the deck holds no voter ({' '.join(VOTERS)})")

# ============================================================================
# runs.py : own MCML voter, bias and load runs
# ============================================================================

import pathlib
import re
import shutil

from omvote import corners, ngspice
from omvote.cml import BDD, BIAS, LIMITS, STAGE, VOTER, VOTERS
from omvote.cml.figures import BenchError, greatest_magnitude, least_swing_point, need, parse, points, set_current


# ----------------------------------------------------------------------------
# Own runs on the xschem or the extracted netlists
# ----------------------------------------------------------------------------

# build folders of each kind of netlist, and the target that writes them
NETLISTS = {"schematic": ("netlist", "netlist"), "extracted": ("extracted", "extract-cml")}
EXTRACTED_DEVICE = re.compile(r"^X\S*\s.*\bsg13_hv_[np]mos\b", re.M | re.I)


def cell_netlist(text, kind):
    """A cell's netlist as ngspice runs it.

    The xschem netlist names the kit's transistors as M devices, which are
    subcircuits in the kit's models. Magic's extraction already calls them.
    """
    if kind == "schematic":
        return ngspice.simulation_netlist(text)
    if not EXTRACTED_DEVICE.search(text):
        raise BenchError("the extracted netlist holds no sg13_hv transistor")
    return text


def deck_cells(lines):
    """Cells of the library that a deck's lines name, in a fixed order."""
    kept  = [line.split(";")[0] for line in lines if not line.lstrip().startswith("*")]
    words = {word.lower() for line in kept for word in re.split(r"[\s()]+", line)}
    return [cell for cell in (BIAS, STAGE) + VOTERS if cell.lower() in words]


def prepare(deck, corner, run_dir, root=".", params=None, netlist="schematic", swap=None):
    """Run folder with the deck under the corner's models and the cells' netlists.

    swap = (cell, other) runs the deck with every instance of cell taken by
    other, which has the same ports (the shared-node case of the BDD).
    """
    root, deck = pathlib.Path(root), pathlib.Path(deck)
    if netlist not in NETLISTS:
        raise BenchError(f"no netlist kind {netlist}; the kinds are {' '.join(NETLISTS)}")
    folder, target_name = NETLISTS[netlist]
    try:
        table = corners.read(root / LIMITS)
    except corners.CornerError as error:
        raise BenchError(str(error)) from None
    if corner not in table:
        raise BenchError(f"no corner {corner} in {LIMITS}")
    if not deck.is_file():
        raise BenchError(f"no deck {deck}")
    entry = table[corner]
    lines = deck.read_text().splitlines()

    # parameter overrides replace the deck's own line
    for name, value in (params or {}).items():
        hits = [i for i, line in enumerate(lines) if re.match(rf"^\.param\s+{name}\s*=", line)]
        if len(hits) != 1:
            raise BenchError(f"{deck.name} has {len(hits)} '.param {name}' lines, not one")
        lines[hits[0]] = f".param {name} = {value}"

    # a cell of the same ports in place of another
    if swap:
        cell, other = swap
        swapped = [re.sub(rf"(?<=\s){cell}\s*$", other, line) for line in lines]
        if swapped == lines:
            raise BenchError(f"{deck.name} holds no instance of {cell} to take {other}")
        lines = swapped

    # title line first, then models, supply and cells
    header = [lines[0],
              f".lib cornerMOShv.lib {corners.SECTIONS[entry['process']]}",
              f".temp {entry['temp']:g}",
              f".param vdd = {entry['vdd']:g}"]
    for cell in deck_cells(lines[1:]):
        path = root / "build" / folder / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}; run make {target_name}")
        try:
            header.append(cell_netlist(path.read_text(), netlist))
        except (ngspice.SimulationError, BenchError) as error:
            raise BenchError(f"{path}: {error}") from None
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    target = run_dir / deck.name
    target.write_text("\n".join(header + lines[1:]) + "\n")
    return target


def simulate(deck, corner, root=".", params=None, point="nominal", runs=None, netlist="schematic",
             swap=None):
    root    = pathlib.Path(root)
    runs    = pathlib.Path(runs) if runs else root / "build" / "run" / "cml"
    folder  = point if netlist == "schematic" else f"{point}_{netlist}"
    name    = pathlib.Path(deck).stem + (f"_{swap[1]}" if swap else "")
    run_dir = runs / corner / folder / name
    return ngspice.run(prepare(root / deck, corner, run_dir, root, params, netlist, swap), run_dir)


# ----------------------------------------------------------------------------
# Runs of the voter benches
# ----------------------------------------------------------------------------

LEVEL_ROWS = (
    ("top (C)",    "top"),
    ("middle (B)", "mid"),
    ("bottom (A)", "bot"),
)

# nominal range of the set current, in A
NOMINAL_ISS = {"low": 27e-6, "nominal": 30e-6, "high": 33e-6}

# replica widths of the report's wrong-replica runs, against the load's
WRONG_REPLICAS = {"half": 0.5, "twice": 2.0}


def dc_figures(corner, root=".", iss=None, point="nominal", runs=None, replica=None, netlist="schematic",
               voter="eds", swap=None):
    params = {"iss": f"{iss:g}"} if iss else {}
    if replica:
        params["wrep"] = replica
    return parse(simulate(f"bench/dc_{voter}.sp", corner, root, params or None, point, runs, netlist, swap))


def worst_supply_current(figures):
    """Supply current of the case farthest off the set I_SS, in A."""
    error = greatest_magnitude(p.tail_error_pct for p in points(figures))
    return set_current(figures) * (1 + error / 100)


def operating_point(corner, root=".", iss=NOMINAL_ISS["nominal"], point="nominal", runs=None, voter="eds"):
    return parse(simulate(f"bench/op_{voter}.sp", corner, root, {"iss": f"{iss:g}"}, point, runs))


def replica_width(root="."):
    """Width of the deck's replica load in um, from its '.param wrep' line."""
    deck = pathlib.Path(root) / "bench" / "dc_eds.sp"
    found = re.findall(r"^\.param\s+wrep\s*=\s*(\S+)\s*$", deck.read_text(), re.M)
    if len(found) != 1 or not re.fullmatch(r"\d+(\.\d+)?u", found[0]):
        raise BenchError(f"{deck} has no single '.param wrep' in um")
    return float(found[0][:-1])


def hand_swing(corner, root=".", runs=None, voter="eds"):
    """Least DC swing against I_on times the load's large-signal R at I_on."""
    figures = dc_figures(corner, root, runs=runs, voter=voter)
    point = least_swing_point(points(figures))
    iss   = set_current(figures)
    ion   = point.vsr_pct / 100 * iss
    load  = parse(simulate("bench/load_eds.sp", corner, root, {"ion": f"{ion:.6g}"}, f"load_{voter}", runs))
    hand  = need(load, "ion_rd")
    return {"case": point.name, "ion_ua": ion * 1e6, "rd_kohm": hand / ion / 1e3,
            "hand_v": hand, "swing_v": point.swing_v,
            "error_pct": 100 * (point.swing_v - hand) / hand}


# ----------------------------------------------------------------------------
# Bias and the BDD's transient
# ----------------------------------------------------------------------------

DEVICE_SIZE = re.compile(r"^M(\S+)\s.*\bw=(\S+)u\s+l=(\S+)u\s+ng=\d+\s+m=(\d+)", re.M)


def device_ratio(root, cell, device):
    """W/L times m of one device of a cell's xschem netlist."""
    path = pathlib.Path(root) / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"no netlist {path}; run make netlist")
    sizes = {name: (float(w), float(l), int(m)) for name, w, l, m in DEVICE_SIZE.findall(path.read_text())}
    if device not in sizes:
        raise BenchError(f"{path} has no device {device}")
    w, l, m = sizes[device]
    return m * w / l


def mirror_ratio(root="."):
    """Tail of each voter over om_cmlbias's reference device; the voters must agree."""
    reference = device_ratio(root, BIAS, "MNR")
    ratios = {cell: device_ratio(root, cell, "MNT") / reference for cell in (STAGE, VOTER, BDD)}
    if len(set(ratios.values())) != 1:
        raise BenchError(f"the tails mirror om_cmlbias at different ratios: {ratios}")
    return ratios[VOTER]


def bias_figures(corner, root=".", runs=None, netlist="schematic"):
    return parse(simulate("bench/dc_bias.sp", corner, root, runs=runs, netlist=netlist))


def step_figures(corner, root=".", runs=None):
    return parse(simulate("bench/tran_bias.sp", corner, root, runs=runs))


def tran_figures(corner, root=".", runs=None, voter="eds", netlist="schematic"):
    return parse(simulate(f"bench/tran_{voter}.sp", corner, root, runs=runs, netlist=netlist))

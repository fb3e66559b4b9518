# ============================================================================
# corners.py : locked corners of the row cells and their deck headers
# ============================================================================

import pathlib
import tomllib

LIMITS   = "signoff/omvote.limits.toml"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CornerError(Exception):
    pass


def read(path=LIMITS):
    """{name: {process, vdd, temp}} of every [[corner]] in the locked limits."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CornerError(f"no limits file {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    corners = {}
    for entry in entries:
        try:
            name, process = entry["name"], entry["process"]
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path}: a [[corner]] lacks name, process, vdd or temp: {entry}") from None
        if process not in SECTIONS:
            raise CornerError(f"{path}: corner {name} has process {process}, which cornerMOShv.lib lacks")
        corners[name] = {"process": process, "vdd": vdd, "temp": temp}
    if not corners:
        raise CornerError(f"{path} has no [[corner]]")
    return corners


def header(name, path=LIMITS):
    """Deck lines that load the models, temperature and supply of a corner."""
    corners = read(path)
    if name not in corners:
        raise CornerError(f"no corner {name} in {path}")
    corner = corners[name]
    return "\n".join([
        f"* corner {name}",
        f".lib cornerMOShv.lib {SECTIONS[corner['process']]}",
        f".temp {corner['temp']:g}",
        f".param vsupply = {corner['vdd']:g}",
        "",
    ])

# ============================================================================
# platform.py : OpenROAD flow platform of the omvote cells
# ============================================================================

import argparse
import os
import pathlib
import shutil
import sys

from omvote import lef
from omvote import template as tp

ROW_CELLS  = ("om_tap", "om_fill_1", "om_tiehi", "om_tielo", "om_inv_1", "om_buf_2", "om_maj3_1", "om_dfrbp_1")
BLOCKS     = ("om_cmos2cml", "om_cmlmaj3_eds")
BUFFER     = ("om_buf_2", "A", "X")
TIE_HIGH   = ("om_tiehi", "L_HI")
TIE_LOW    = ("om_tielo", "L_LO")
CORNERS    = ("typ_3p30V_25C", "slow_3p00V_125C")
TIMED      = "slow_3p00V_125C"
TECH_LEF   = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
KIT_FLOW   = ("platforms", "ihp-sg13g2")
FLOW_FILES = ("setRC.tcl", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map")
LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# power straps, (width, pitch of one net, offset of the first VSS centre) in um
CORE_M4    = (1.84, 20.16, 4.80)            # vertical, from the core's left edge
CORE_M5    = (1.68, 2 * tp.HEIGHT, tp.HEIGHT / 2)   # horizontal, mid-row: VSS on even rows, VDD on odd
BLOCK_M4   = (1.84, 4.80, 1.20)             # vertical, from each block's left edge


class PlatformError(Exception):
    pass


def need(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlatformError(f"no {what} at {path}")
    return path


# ----------------------------------------------------------------------------
# Files written here
# ----------------------------------------------------------------------------

def tracks():
    lines = [f"make_tracks {layer} -x_offset 0.0 -x_pitch {tp.SITE_WIDTH} -y_offset 0.0 -y_pitch {tp.TRACK_Y}"
             for layer in LAYERS]
    return "\n".join(["# make_tracks.tcl : routing tracks of the omvote platform, written by omvote.platform"]
                     + lines) + "\n"


def tapcell():
    distance = round(tp.TAP_PITCH * tp.SITE_WIDTH, 3)
    return "\n".join([
        "# tapcell.tcl : om_tap at both row ends and at the derived pitch, written by omvote.platform",
        "cut_rows",
        f"tapcell -distance {distance} -tapcell_master om_tap -endcap_master om_tap",
    ]) + "\n"


def pdn(blocks=BLOCKS):
    """Core grid, and a macro grid of Metal4 straps on every block's own rails.

    Metal5 is horizontal in the kit's technology LEF, so only Metal4 can
    cross a block's Metal1 rails. Metal5 runs mid-row at two rows a net, so
    each three-row block has one strap of each net across it wherever it
    stands, for its Metal4 to reach.
    """
    def stripe(grid, layer, strap):
        width, pitch, offset = strap
        return (f"add_pdn_stripe -grid {{{grid}}} -layer {{{layer}}} -width {{{width:.2f}}} "
                f"-pitch {{{pitch:.2f}}} -offset {{{offset:.2f}}}")

    lines = [
        "# pdn.tcl : Metal1 rails, Metal4 and Metal5 straps, block straps, written by omvote.platform",
        "add_global_connection -net {VDD} -pin_pattern {^VDD$} -power",
        "add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground",
        "global_connect",
        "set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}",
        "",
        "# core",
        "define_pdn_grid -name {grid} -voltage_domains {CORE}",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{2 * tp.RAIL_HALF:.2f}}} -followpins",
        stripe("grid", "Metal4", CORE_M4),
        stripe("grid", "Metal5", CORE_M5),
        "add_pdn_connect -grid {grid} -layers {Metal1 Metal4}",
        "add_pdn_connect -grid {grid} -layers {Metal4 Metal5}",
    ]
    if blocks:
        lines += [
            "",
            "# blocks, each on its own rails",
            f"define_pdn_grid -macro -name {{blocks}} -voltage_domains {{CORE}} -cells {{{' '.join(blocks)}}} "
            f"-halo {{0 {tp.RAIL_HALF:.2f} 0 {tp.RAIL_HALF:.2f}}} -grid_over_pg_pins",
            stripe("blocks", "Metal4", BLOCK_M4),
            "add_pdn_connect -grid {blocks} -layers {Metal1 Metal4}",
            "add_pdn_connect -grid {blocks} -layers {Metal4 Metal5}",
        ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Straps that reach each block
# ----------------------------------------------------------------------------

NETS = ("VSS", "VDD")           # pdngen's order: the ground net takes the offset


def straps_inside(length, strap):
    """{net: [(low, high)]} of the straps lying wholly inside 0..length.

    pdngen centres the first ground strap at the offset, the power strap
    half a pitch later, and repeats both at the pitch. It also keeps a
    strap that the block's edge clips, where enough of it is left (the
    probe's voter kept one clipped to 1.64 um, a stage dropped one clipped
    to 0.68 um), so only whole straps are counted here.
    """
    width, pitch, offset = strap
    if not (width > 0 and pitch > 2 * width and offset >= 0 and length > 0):
        raise PlatformError(f"strap {strap} over {length} um is not a strap pattern")
    found = {net: [] for net in NETS}
    for index, net in enumerate(NETS):
        centre = offset + index * pitch / 2
        while centre - width / 2 < length:
            low, high = round(centre - width / 2, 4), round(centre + width / 2, 4)
            if low >= -1e-9 and high <= length + 1e-9:
                found[net].append((low, high))
            centre += pitch
    return found


def strap_faults(blocks):
    """Faults of blocks, {name: (width, height)}, that some strap of a net would miss.

    Each block needs a Metal4 strap of each net of its own macro grid,
    and a core Metal5 strap of each net across it wherever it stands on
    the rows (Metal4 reaches the core only through Metal5).
    """
    faults = []
    for name, (width, height) in sorted(blocks.items()):
        for net, found in straps_inside(width, BLOCK_M4).items():
            if not found:
                faults.append(f"{name} is {width:.2f} um wide and gets no Metal4 strap of {net}")
        for row in range(round(CORE_M5[1] / tp.HEIGHT)):
            crossing = straps_inside(row * tp.HEIGHT + height, CORE_M5)
            for net, found in crossing.items():
                if not any(low >= row * tp.HEIGHT - 1e-9 for low, _ in found):
                    faults.append(f"{name} is {height:.2f} um high and gets no Metal5 strap of {net} when it "
                                  f"stands on row {row}")
    return faults


def config(corner):
    return "\n".join([
        "# config.mk : omvote platform of the OpenROAD flow, written by omvote.platform",
        "export PROCESS             = ihp-sg13g2",
        "export TECH_LEF            = $(PLATFORM_DIR)/sg13g2_tech.lef",
        "export SC_LEF              = $(PLATFORM_DIR)/omvote.lef",
        f"export LIB_FILES           = $(PLATFORM_DIR)/lib/omvote_{corner}.lib",
        "export GDS_FILES           = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))",
        f"export DONT_USE_CELLS      = om_tap om_fill_1 {' '.join(BLOCKS)}",
        "export FILL_CELLS          = om_fill_1",
        f"export MIN_BUF_CELL_AND_PORTS = {' '.join(BUFFER)}",
        f"export ABC_DRIVER_CELL     = {BUFFER[0]}",
        f"export CTS_BUF_LIST        = {BUFFER[0]}",
        f"export TIEHI_CELL_AND_PORT = {' '.join(TIE_HIGH)}",
        f"export TIELO_CELL_AND_PORT = {' '.join(TIE_LOW)}",
        "export PLACE_SITE          = " + tp.SITE_NAME,
        "export TAPCELL_TCL         = $(PLATFORM_DIR)/tapcell.tcl",
        "export PDN_TCL             = $(PLATFORM_DIR)/pdn.tcl",
        "export MAKE_TRACKS         = $(PLATFORM_DIR)/make_tracks.tcl",
        "export SET_RC_TCL          = $(PLATFORM_DIR)/setRC.tcl",
        "export MIN_ROUTING_LAYER   = Metal2",
        "export MAX_ROUTING_LAYER   = Metal5",
        "export IO_PLACER_H         = Metal3",
        "export IO_PLACER_V         = Metal2",
        "export KLAYOUT_TECH_FILE   = $(PLATFORM_DIR)/sg13g2.lyt",
        "export GDS_LAYER_MAP       = $(PLATFORM_DIR)/sg13g2.map",
        "export IR_DROP_LAYER       = Metal1",
        "export PWR_NETS_VOLTAGES   = VDD 3.0",
        "export GND_NETS_VOLTAGES   = VSS 0.0",
        "",
    ])


def merged_lef(paths):
    """The site and the cell LEFs as one library."""
    body = []
    for path in paths:
        text = path.read_text()
        start = text.find("SITE ") if "MACRO" not in text else text.find("MACRO ")
        end = text.rfind("END LIBRARY")
        if start < 0 or end < 0:
            raise PlatformError(f"{path} holds no SITE or MACRO ended by END LIBRARY")
        body.append(text[start:end].rstrip())
    return "\n".join(["# omvote.lef : site, row cells and blocks, written by omvote.platform", "VERSION 5.8 ;",
                      'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""] + body + ["", "END LIBRARY", ""])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def write(out, root=".", pdk_root=None, flow_home=None):
    root = pathlib.Path(root)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not pdk_root or not flow_home:
        raise PlatformError("PDK_ROOT and FLOW_HOME must be set")

    # inputs, all of them before anything is written
    tech = need(pathlib.Path(pdk_root, *TECH_LEF), "technology LEF")
    site = need(root / "build" / "lef" / "omvote_site.lef", "site LEF")
    cells = [need(root / "build" / "lef" / f"{cell}.lef", f"LEF of {cell}") for cell in ROW_CELLS + BLOCKS]
    libs = [need(root / "build" / "lib" / f"omvote_{corner}.lib", f"Liberty of {corner}") for corner in CORNERS]
    gds = [need(root / "build" / "gds" / f"{cell}.gds", f"GDS of {cell}") for cell in ROW_CELLS + BLOCKS]
    flow = [need(pathlib.Path(flow_home, *KIT_FLOW, name), "flow file") for name in FLOW_FILES]
    blocks = {}
    for path in cells:
        try:
            lef.refuse_unreachable(path)
            macros = lef.read_abstracts(path.read_text())
        except lef.LefError as error:
            raise PlatformError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
        blocks.update({macro.name: (macro.width, macro.height) for macro in macros.values() if macro.kind == "BLOCK"})
    if sorted(blocks) != sorted(BLOCKS):
        raise PlatformError(f"the LEFs hold the blocks {', '.join(sorted(blocks)) or 'none'}, "
                            f"not {', '.join(sorted(BLOCKS))}")
    faults = strap_faults(blocks)
    if faults:
        raise PlatformError("; ".join(faults))

    out = pathlib.Path(out)
    shutil.rmtree(out, ignore_errors=True)
    (out / "lib").mkdir(parents=True)
    (out / "gds").mkdir()
    shutil.copyfile(tech, out / "sg13g2_tech.lef")
    (out / "omvote.lef").write_text(merged_lef([site] + cells))
    for path in libs:
        shutil.copyfile(path, out / "lib" / path.name)
    for path in gds:
        shutil.copyfile(path, out / "gds" / path.name)
    for path in flow:
        shutil.copyfile(path, out / path.name)
    (out / "make_tracks.tcl").write_text(tracks())
    (out / "tapcell.tcl").write_text(tapcell())
    (out / "pdn.tcl").write_text(pdn())
    (out / "config.mk").write_text(config(TIMED))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.platform", description="write the OpenROAD platform")
    parser.add_argument("--out", default="build/platform/omvote")
    args = parser.parse_args(argv)
    try:
        print(write(args.out))
    except (PlatformError, lef.LefError, OSError) as error:
        print(f"omvote.platform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# platform.py : OpenROAD flow platform of the omvote row cells
# ============================================================================

import argparse
import os
import pathlib
import shutil
import sys

from omvote import lef
from omvote import template as tp

ROW_CELLS  = ("om_tap", "om_fill_1", "om_tiehi", "om_tielo", "om_inv_1", "om_buf_2", "om_maj3_1", "om_dfrbp_1")
BUFFER     = ("om_buf_2", "A", "X")
TIE_HIGH   = ("om_tiehi", "L_HI")
TIE_LOW    = ("om_tielo", "L_LO")
CORNERS    = ("typ_3p30V_25C", "slow_3p00V_125C")
TIMED      = "slow_3p00V_125C"
TECH_LEF   = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
KIT_FLOW   = ("platforms", "ihp-sg13g2")
FLOW_FILES = ("setRC.tcl", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map")
LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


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


def pdn():
    return "\n".join([
        "# pdn.tcl : Metal1 rails with Metal4 and Metal5 straps, written by omvote.platform",
        "add_global_connection -net {VDD} -pin_pattern {^VDD$} -power",
        "add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground",
        "global_connect",
        "set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}",
        "define_pdn_grid -name {grid} -voltage_domains {CORE}",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{2 * tp.RAIL_HALF:.2f}}} -followpins",
        "add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.84} -pitch {20.16} -offset {4.8}",
        "add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.68} -pitch {18.48} -offset {4.62}",
        "add_pdn_connect -grid {grid} -layers {Metal1 Metal4}",
        "add_pdn_connect -grid {grid} -layers {Metal4 Metal5}",
    ]) + "\n"


def config(corner):
    return "\n".join([
        "# config.mk : omvote platform of the OpenROAD flow, written by omvote.platform",
        "export PROCESS             = ihp-sg13g2",
        "export TECH_LEF            = $(PLATFORM_DIR)/sg13g2_tech.lef",
        "export SC_LEF              = $(PLATFORM_DIR)/omvote.lef",
        f"export LIB_FILES           = $(PLATFORM_DIR)/lib/omvote_row_{corner}.lib",
        "export GDS_FILES           = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))",
        "export DONT_USE_CELLS      = om_tap om_fill_1",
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
    return "\n".join(["# omvote.lef : site and row cells, written by omvote.platform", "VERSION 5.8 ;",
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
    cells = [need(root / "build" / "lef" / f"{cell}.lef", f"LEF of {cell}") for cell in ROW_CELLS]
    libs = [need(root / "build" / "lib" / f"omvote_row_{corner}.lib", f"Liberty of {corner}") for corner in CORNERS]
    gds = [need(root / "build" / "gds" / f"{cell}.gds", f"GDS of {cell}") for cell in ROW_CELLS]
    flow = [need(pathlib.Path(flow_home, *KIT_FLOW, name), "flow file") for name in FLOW_FILES]
    for path in cells:
        try:
            lef.refuse_unreachable(path)
        except lef.LefError as error:
            raise PlatformError(str(error)) from None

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

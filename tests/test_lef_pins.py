# ============================================================================
# test_lef_pins.py : pin landing check and block supply ports
# ============================================================================

import pathlib

import klayout.db as db
import pytest

from omvote import lef

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

ROW_CELLS = ("om_tap", "om_fill_1", "om_tiehi", "om_tielo", "om_inv_1", "om_buf_2", "om_maj3_1", "om_dfrbp_1")


def abstract(pins, obstructions=(), kind="CORE", size=(1.44, 4.62)):
    """LEF text of one macro om_probe; pins maps a name to (use, {layer: [rects]})."""
    lines = ["VERSION 5.8 ;", "MACRO om_probe", f"  CLASS {kind} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;"]
    for name, (use, layers) in pins.items():
        lines += [f"  PIN {name}", f"    USE {use} ;", "    PORT"]
        for layer, rects in layers.items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines += ["  OBS", "    LAYER Metal2 ;"]
        lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in obstructions]
        lines.append("  END")
    lines += ["END om_probe", "", "END LIBRARY", ""]
    return "\n".join(lines)


def names(found):
    return [name for name, _ in found]


# tab of pin A around the crossing (0.48, 2.10); a Via1 across the track
# leaves Metal2 from x 0.335 to 0.625, one along it from y 1.955 to 2.245, and
# either leaves the patch x 0.38 to 0.58, y 1.74 to 2.46
TAB = {"A": ("SIGNAL", {"Metal1": [(0.30, 2.02, 0.66, 2.18)]})}

# ----------------------------------------------------------------------------
# Committed stage and its strap
# ----------------------------------------------------------------------------


def test_committed_stage_fails_on_y_n_with_the_strap_named():
    found = lef.unreachable((CASES / "cmos2cml_strap.lef").read_text())
    assert names(found) == ["om_cmos2cml/Y_N"]
    reason = found[0][1]
    assert "(5.760, 8.820)" in reason
    assert "Metal2 OBS 0.505 8.380 7.015 8.620" in reason
    assert "lies 0.000 um" in reason and "M2.b" in reason


def test_tab_just_clear_of_the_strap_passes():
    assert lef.unreachable((CASES / "cmos2cml_strap_clear.lef").read_text()) == []


def test_tab_one_hundredth_nearer_the_strap_fails():
    found = lef.unreachable((CASES / "cmos2cml_strap_short.lef").read_text())
    assert names(found) == ["om_cmos2cml/Y_N"]
    assert "lies 0.200 um" in found[0][1]


# ----------------------------------------------------------------------------
# Landing window limits
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("rect, clean", [
    ((0.38, 2.67, 0.58, 3.50), True),       # above the patch, 0.21
    ((0.38, 2.66, 0.58, 3.50), False),      # 0.20
    ((0.79, 1.00, 0.99, 3.00), True),       # right of the patch, 0.21, a Via1 along the track
    ((0.78, 1.00, 0.98, 3.00), False),      # 0.20
    ((0.73, 2.61, 0.93, 3.50), True),       # diagonal from the patch corner, 0.15 and 0.15
    ((0.72, 2.60, 0.92, 3.50), False),      # 0.14 and 0.14
], ids=["above_clear", "above_short", "right_clear", "right_short", "diagonal_clear", "diagonal_short"])
def test_metal2_obstruction_at_each_limit(rect, clean):
    found = lef.unreachable(abstract(TAB, [rect]))
    assert names(found) == ([] if clean else ["om_probe/A"])


def test_own_metal2_is_not_an_obstruction_but_another_pins_is():
    own = {"A": ("SIGNAL", {"Metal1": [(0.30, 2.02, 0.66, 2.18)], "Metal2": [(0.38, 1.80, 0.58, 2.40)]})}
    assert lef.unreachable(abstract(own)) == []
    other = dict(TAB, B=("SIGNAL", {"Metal2": [(0.38, 2.60, 0.58, 3.00)]}))
    found = lef.unreachable(abstract(other))
    assert names(found) == ["om_probe/A", "om_probe/B"]
    assert "Metal2 of pin B 0.380 2.600 0.580 3.000 lies 0.140 um" in found[0][1]


@pytest.mark.parametrize("order", [1, -1], ids=["near_first", "near_last"])
def test_reason_names_the_nearest_obstruction_in_either_order(order):
    near, far = (0.38, 2.56, 0.58, 3.00), (0.38, 2.62, 0.58, 3.00)
    found = lef.unreachable(abstract(TAB, [near, far][::order]))
    assert "0.380 2.560 0.580 3.000 lies 0.100 um" in found[0][1]


@pytest.mark.parametrize("mirror", [False, True], ids=["clearer_right", "clearer_left"])
def test_reason_names_the_clearest_crossing_in_either_order(mirror):
    # crossings (0.48, 2.10) and (0.96, 2.10), blocked from above at 0.10 and 0.20
    tab = {"A": ("SIGNAL", {"Metal1": [(0.30, 2.02, 1.14, 2.18)]})}
    first, second = (0.38, 2.56, 0.58, 3.00), (0.86, 2.66, 1.06, 3.00)
    if mirror:
        first, second = (0.38, 2.66, 0.58, 3.00), (0.86, 2.56, 1.06, 3.00)
    reason = lef.unreachable(abstract(tab, [first, second]))[0][1]
    assert ("(0.480, 2.100)" if mirror else "(0.960, 2.100)") in reason
    assert "lies 0.200 um" in reason and "clearest of 2 crossings" in reason


@pytest.mark.parametrize("height, clean", [(4.98, True), (4.85, False)], ids=["patch_on_edge", "patch_past_edge"])
def test_landing_past_the_top_edge_does_not_count(height, clean):
    # y = 4.62 is the top crossing, its patch ends at 4.98
    tab = {"A": ("SIGNAL", {"Metal1": [(0.30, 4.54, 0.66, 4.70)]})}
    found = lef.unreachable(abstract(tab, size=(1.44, height)))
    if clean:
        assert found == []
    else:
        assert names(found) == ["om_probe/A"]
        assert "1 crossings whose landing reaches past the cell edge" in found[0][1]


def test_supply_pins_are_not_checked():
    supply = {"VSS": ("GROUND", {"Metal1": [(0.0, -0.16, 1.44, 0.16)]})}
    assert lef.unreachable(abstract(supply, [(0.0, 0.0, 1.44, 4.62)])) == []


# ----------------------------------------------------------------------------
# Tracks beside the rails of a block
# ----------------------------------------------------------------------------

BLOCK = {"kind": "BLOCK", "size": (4.80, 13.86)}


def test_block_pin_on_track_one_fails():
    tab = {"A": ("SIGNAL", {"Metal1": [(0.30, 0.34, 0.66, 0.50)]})}
    found = lef.unreachable(abstract(tab, **BLOCK))
    assert names(found) == ["om_probe/A", "om_probe/A"]
    assert "1 crossings on the tracks beside the rails" in found[0][1]
    assert "reaches onto track 1 (y 0.420)" in found[1][1]


def test_block_pin_on_track_two_passes():
    tab = {"A": ("SIGNAL", {"Metal1": [(0.30, 0.76, 0.66, 0.92)]})}
    assert lef.unreachable(abstract(tab, **BLOCK)) == []


def test_block_pin_on_the_top_track_fails():
    tab = {"A": ("SIGNAL", {"Metal1": [(0.30, 13.36, 0.66, 13.52)]})}
    found = lef.unreachable(abstract(tab, **BLOCK))
    assert "reaches onto track 32 (y 13.440)" in found[-1][1]


@pytest.mark.parametrize("bottom, clean", [(0.425, True), (0.42, False)], ids=["clear_of_track_1", "touching"])
def test_block_pin_reaching_down_to_track_one(bottom, clean):
    # a clean crossing on track 2 does not excuse Metal1 on track 1
    tab = {"A": ("SIGNAL", {"Metal1": [(0.30, bottom, 0.66, 0.92)]})}
    found = lef.unreachable(abstract(tab, **BLOCK))
    assert names(found) == ([] if clean else ["om_probe/A"])


def test_rail_rule_gates_blocks_only_unless_asked():
    tab = {"A": ("SIGNAL", {"Metal1": [(0.30, 0.34, 0.66, 0.50)]})}
    row = abstract(tab, size=(1.44, 4.62))
    assert lef.unreachable(row) == []
    assert names(lef.unreachable(row, rail_classes=("BLOCK", "CORE"))) == ["om_probe/A", "om_probe/A"]


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("text, message", [
    ((CASES / "garbled.lef").read_text(), "line 3 is not LEF: SIZE BY ;"),
    ("VERSION 5.8 ;\n", "no MACRO"),
    ("MACRO om_probe\n  CLASS CORE ;\nEND om_probe\n", "macro om_probe has no SIZE"),
    ("MACRO om_probe\n  SIZE 1.44 BY 4.62 ;\n", "macro om_probe has no END"),
    (abstract(TAB).replace("RECT 0.300 2.020 0.660 2.180", "RECT 0.300 2.020 0.660"), "line 10 is not LEF"),
    (abstract(TAB).replace("      LAYER Metal1 ;\n", ""), "line 9 is not LEF"),
    (abstract(TAB).replace("RECT 0.300", "POLYGON 0.300"), "POLYGON shapes are not read"),
    (abstract(TAB).replace("ORIGIN 0 0", "ORIGIN 0 0.5"), "only ORIGIN 0 0 is read"),
    (abstract(TAB).replace("END om_probe", "END om_other"), "is not LEF: END om_other"),
    (abstract(TAB).replace("END om_probe", "MACRO om_other\n  SIZE 1.440 BY 4.620 ;\nEND om_other\nEND om_probe"),
     "line 13 is not LEF: MACRO om_other"),
    (abstract(TAB).replace("\nEND LIBRARY", "MACRO om_probe\n  SIZE 2.880 BY 4.620 ;\nEND om_probe\nEND LIBRARY"),
     "line 14: macro om_probe is defined twice"),
    (abstract(TAB, size=(0, 4.62)), "line 5 is not LEF: SIZE 0.000 BY 4.620"),
    (abstract(TAB, size=(1.44, 0)), "line 5 is not LEF: SIZE 1.440 BY 0.000"),
    (abstract(TAB).replace("  END A", "  END B"), "line 12 is not LEF: END B"),
], ids=["size_without_numbers", "no_macro", "no_size", "no_end", "short_rect", "rect_without_layer",
        "polygon", "origin", "wrong_end", "macro_inside_a_macro", "macro_twice", "no_width", "no_height",
        "pin_ended_by_another_name"])
def test_garbled_lef_is_refused(text, message):
    with pytest.raises(lef.LefError, match=message.replace("(", r"\(")):
        lef.unreachable(text)


def test_missing_lef_file_fails(tmp_path, capsys):
    assert lef.main(["--tracks", str(tmp_path / "absent.lef")]) == 1
    assert "no LEF" in capsys.readouterr().err


def test_command_names_the_pin_and_its_reason(capsys):
    assert lef.main(["--tracks", str(CASES / "cmos2cml_strap.lef")]) == 1
    error = capsys.readouterr().err
    assert "om_cmos2cml/Y_N (no clean Via1 landing" in error and "M2.b" in error
    assert lef.main(["--tracks", str(CASES / "cmos2cml_strap_clear.lef")]) == 0


def test_read_macros_keeps_its_shape():
    width, height, pins = lef.read_macros((CASES / "cmos2cml_strap.lef").read_text())["om_cmos2cml"]
    assert (width, height) == (9.12, 13.02)
    assert sorted(pins) == ["A", "A_N", "VBN", "Y", "Y_N"]
    assert pins["Y_N"] == [(5.47, 8.74, 6.25, 8.90), (6.25, 3.17, 6.41, 9.805)]


# ----------------------------------------------------------------------------
# Writer: supply ports of a block
# ----------------------------------------------------------------------------

BOUNDARY   = db.Box(0, 0, 9120, 13860)
VSS_RAIL   = db.Box(0, -160, 9120, 160)
VDD_RAIL   = db.Box(0, 13700, 9120, 14020)
VSS_RISER  = db.Box(570, 160, 730, 8355)
VSS_SQUARE = db.Box(505, 8355, 795, 8645)
STRAP      = db.Box(505, 8380, 7015, 8620)
PORTS      = [("A", "I"), ("VDD", "B"), ("VSS", "B")]


def polygons(*boxes):
    return [db.Polygon(box) for box in boxes]


def block_text(vss, vdd=(VDD_RAIL,), upper=(STRAP,)):
    nets = {"A": polygons(db.Box(5530, 2020, 8590, 2180)), "VDD": polygons(*vdd), "VSS": polygons(*vss)}
    return lef.lef_text("om_cmos2cml", PORTS, BOUNDARY, 0.001, nets, [], "probe", polygons(*upper))


def obstruction(text):
    region = db.Region()
    for x0, y0, x1, y1 in lef.read_abstracts(text)["om_cmos2cml"].blocked["Metal1"]:
        region.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return region


@pytest.mark.parametrize("order", [1, -1], ids=["rail_first", "rail_last"])
def test_block_vss_port_holds_only_its_rail(order):
    text = block_text([VSS_RAIL, VSS_RISER, VSS_SQUARE][::order])
    macro = lef.read_abstracts(text)["om_cmos2cml"]
    assert macro.pins["VSS"].shapes == {"Metal1": [(0.0, -0.16, 9.12, 0.16)]}
    assert macro.pins["VDD"].shapes == {"Metal1": [(0.0, 13.70, 9.12, 14.02)]}
    assert (db.Region(VSS_SQUARE) - obstruction(text)).is_empty()
    assert (db.Region(VSS_RISER) - obstruction(text)).is_empty()
    assert "SHAPE ABUTMENT" not in text


@pytest.mark.parametrize("riser", [VSS_RISER, db.Box(570, -100, 730, 8355)], ids=["above", "through_the_edge"])
def test_block_rail_off_centre_is_taken_whatever_its_y(riser):
    text = block_text([db.Box(0, 0, 9120, 320), riser])
    assert lef.read_abstracts(text)["om_cmos2cml"].pins["VSS"].shapes == {"Metal1": [(0.0, 0.0, 9.12, 0.32)]}


def test_block_top_rail_ending_on_the_edge_is_taken():
    text = block_text([VSS_RAIL], vdd=[db.Box(0, 13540, 9120, 13860), db.Box(7080, 9000, 7240, 13960)])
    assert lef.read_abstracts(text)["om_cmos2cml"].pins["VDD"].shapes == {"Metal1": [(0.0, 13.54, 9.12, 13.86)]}


@pytest.mark.parametrize("order", [1, -1], ids=["edge_band_first", "edge_band_last"])
def test_block_rail_is_the_edge_band_not_a_second_band(order):
    # a second full-width band above the rail, joined to it by the riser
    band = db.Box(0, 400, 9120, 600)
    text = block_text([VSS_RAIL, db.Box(570, -100, 730, 500), band][::order])
    macro = lef.read_abstracts(text)["om_cmos2cml"]
    assert macro.pins["VSS"].shapes == {"Metal1": [(0.0, -0.16, 9.12, 0.16)]}
    assert (db.Region(band) - obstruction(text)).is_empty()


@pytest.mark.parametrize("vss", [
    [db.Box(0, 550, 9120, 1350), VSS_RISER],        # the 13.02 um drawing's rail, inside the block
    [db.Box(0, -160, 9000, 160), VSS_RISER],        # 0.12 um short of the right side
    [VSS_RISER],
], ids=["inside_the_block", "short_of_the_side", "none"])
def test_block_without_a_rail_is_refused(vss):
    with pytest.raises(lef.LefError, match="om_cmos2cml: pin VSS has no Metal1 rail across the full width "
                                           "on the bottom edge"):
        block_text(vss)


def test_block_without_a_top_rail_is_refused():
    with pytest.raises(lef.LefError, match="pin VDD has no Metal1 rail across the full width on the top edge"):
        block_text([VSS_RAIL], vdd=[db.Box(0, 13000, 9120, 13320)])


def test_block_rail_under_metal2_is_refused():
    with pytest.raises(lef.LefError, match="the rail of pin VSS lies under Metal2"):
        block_text([VSS_RAIL], upper=[STRAP, db.Box(4000, 0, 4200, 2000)])


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_row_cell_lef_written_now_equals_the_committed_one(cell, tmp_path):
    build = ROOT / "build"
    path = lef.write(cell, build / "gds" / f"{cell}.gds", build / "netlist" / f"{cell}.spice",
                     tmp_path / f"{cell}.lef", build / "extracted" / f"{cell}.spice")
    assert path.read_text() == (ROOT / "lef" / f"{cell}.lef").read_text()


# ----------------------------------------------------------------------------
# Tail bias block
# ----------------------------------------------------------------------------

def bias_track(pin):
    """The committed om_cmlbias macro and the horizontal Metal1 track piece of one pin."""
    macro = lef.read_abstracts((ROOT / "lef" / "om_cmlbias.lef").read_text())["om_cmlbias"]
    tracks = [rect for rect in macro.pins[pin].shapes["Metal1"] if rect[2] - rect[0] > rect[3] - rect[1]]
    assert len(tracks) == 1
    return macro, tracks[0]


@pytest.mark.parametrize("pin", ["IREF", "VBN"])
def test_bias_pin_lands_on_its_track_alone(pin):
    macro, track = bias_track(pin)
    rails = lef.rail_tracks(macro, ("BLOCK",))
    assert lef.landing_fault(macro, [track], [], rails) is None


@pytest.mark.parametrize("right, clean", [(6.245, True), (6.24, False)], ids=["past_the_track", "ending_on_it"])
def test_bias_iref_track_must_hold_a_metal2_track(right, clean):
    # the IREF track ends past the Metal2 track at 6.24 um; one that ends on it holds no crossing
    macro, (x0, y0, _, y1) = bias_track("IREF")
    fault = lef.landing_fault(macro, [(x0, y0, right, y1)], [], lef.rail_tracks(macro, ("BLOCK",)))
    if clean:
        assert fault is None
    else:
        assert fault == "no Metal2 and Metal1 track crossing inside its Metal1"

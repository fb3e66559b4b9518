# ============================================================================
# test_cml_path.py : macro grid and the routed EDS voting path
# ============================================================================

import pathlib
import re

import pytest

from omvote import cmlpath, lef, platform
from omvote import template as tp

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
FINAL  = ROOT / cmlpath.RESULTS / "6_final.v"
DEF    = ROOT / cmlpath.RESULTS / "6_final.def"
RTL    = ROOT / cmlpath.RTL
PROBE  = ROOT / cmlpath.DESIGNS["om_cml_path"].rtl

# blocks of the LEF folder that the probe does not place
UNPLACED = ("om_cmlmaj3_bdd", "om_cmlbias")


# ----------------------------------------------------------------------------
# Straps on every block
# ----------------------------------------------------------------------------

def stripe(text, grid, layer):
    """(width, pitch, offset) of one add_pdn_stripe line of pdn.tcl."""
    match = re.search(rf"add_pdn_stripe -grid \{{{grid}\}} -layer \{{{layer}\}} -width \{{([\d.]+)\}} "
                      rf"-pitch \{{([\d.]+)\}} -offset \{{([\d.]+)\}}", text)
    assert match, f"no {layer} stripe of grid {grid}"
    return tuple(float(value) for value in match.groups())


def whole(length, width, pitch, offset, first):
    """Straps of one net wholly in 0..length, VSS centred at the offset, VDD half a pitch on."""
    centre = offset + (pitch / 2 if first == "VDD" else 0)
    found = []
    while centre - width / 2 < length:
        if centre - width / 2 >= 0 and centre + width / 2 <= length:
            found.append(centre)
        centre += pitch
    return found


def test_every_block_of_the_lef_folder_gets_straps_of_both_nets():
    """Each block gets Metal4 of both nets, and Metal5 of both nets on any row it stands.

    om_cmlmaj3_bdd and om_cmlbias are blocks that the probe does not place,
    so the platform's grid leaves them out, and their straps are counted
    all the same.
    """
    text = platform.pdn()
    blocks = {}
    for path in sorted((ROOT / "lef").glob("*.lef")):
        if "MACRO" not in path.read_text():
            continue
        blocks.update({macro.name: macro for macro in lef.read_abstracts(path.read_text()).values()
                       if macro.kind == "BLOCK"})
    assert sorted(blocks) == sorted(platform.BLOCKS + UNPLACED)
    grid = re.search(r"define_pdn_grid -macro -name \{blocks\} .*-cells \{([^}]*)\} -halo \{([^}]*)\} "
                     r"-grid_over_pg_pins", text)
    assert grid and sorted(grid.group(1).split()) == sorted(platform.BLOCKS)
    assert grid.group(2).split() == ["0", f"{tp.RAIL_HALF:.2f}", "0", f"{tp.RAIL_HALF:.2f}"]
    assert "add_pdn_connect -grid {blocks} -layers {Metal1 Metal4}" in text
    assert "add_pdn_connect -grid {blocks} -layers {Metal4 Metal5}" in text
    m4, m5 = stripe(text, "blocks", "Metal4"), stripe(text, "grid", "Metal5")
    for name, macro in blocks.items():
        for net in ("VSS", "VDD"):
            assert whole(macro.width, *m4, net), f"{name} gets no Metal4 strap of {net}"
            for row in (0, 1):
                below = row * tp.HEIGHT
                crossing = [c for c in whole(below + macro.height, *m5, net) if c - m5[0] / 2 >= below]
                assert crossing, f"{name} on row {row} gets no Metal5 strap of {net}"


def test_the_platform_names_the_hand_strap_counts():
    """Hand count: om_cmos2cml 10.56 um wide takes VSS at 1.20 and 6.00 and VDD at 3.60 and 8.40."""
    found = platform.straps_inside(10.56, platform.BLOCK_M4)
    assert [round((low + high) / 2, 2) for low, high in found["VSS"]] == [1.20, 6.00]
    assert [round((low + high) / 2, 2) for low, high in found["VDD"]] == [3.60, 8.40]
    assert len(platform.straps_inside(64.32, platform.BLOCK_M4)["VDD"]) == 13


@pytest.mark.parametrize("width, faults", [(4.52, []), (4.51, ["x is 4.51 um wide and gets no Metal4 strap of VDD"])])
def test_a_block_just_too_narrow_for_a_vdd_strap_fails(width, faults):
    assert platform.strap_faults({"x": (width, 3 * tp.HEIGHT)}) == faults


def test_a_block_one_row_high_misses_a_metal5_strap_on_some_row():
    faults = platform.strap_faults({"x": (10.56, tp.HEIGHT)})
    assert "x is 4.62 um high and gets no Metal5 strap of VDD when it stands on row 0" in faults
    assert "x is 4.62 um high and gets no Metal5 strap of VSS when it stands on row 1" in faults
    assert platform.strap_faults({"x": (10.56, 2 * tp.HEIGHT)}) == []


@pytest.mark.parametrize("blocks", [{"a": (4.51, 13.86), "b": (10.56, 13.86)},
                                    {"b": (10.56, 13.86), "a": (4.51, 13.86)}])
def test_strap_faults_name_the_narrow_block_in_either_order(blocks):
    assert platform.strap_faults(blocks) == ["a is 4.51 um wide and gets no Metal4 strap of VDD"]


@pytest.mark.parametrize("strap", [(0.0, 4.80, 1.20), (1.84, 3.60, 1.20), (1.84, 4.80, -0.1)])
def test_a_garbled_strap_pattern_is_refused(strap):
    with pytest.raises(platform.PlatformError, match="is not a strap pattern"):
        platform.straps_inside(10.56, strap)


# ----------------------------------------------------------------------------
# Current-mode nets of the final netlist
# ----------------------------------------------------------------------------

def test_final_netlist_keeps_every_current_mode_net_of_the_rtl():
    faults, compared = cmlpath.current_mode_faults(RTL.read_text(), FINAL.read_text())
    assert faults == []
    assert compared == 3 * 3 + 9


def test_a_buffer_on_the_vbn_port_fails():
    faults, _ = cmlpath.current_mode_faults(PROBE.read_text(), (CASES / "om_cml_path_vbn_buffered.v").read_text())
    assert len(faults) == 4
    assert "voter/VBN is on net_vbn, not vbn; added input1/X; lost vbn" in faults
    assert all(fault.split("/")[0] in ("stage_a", "stage_b", "stage_c", "voter") for fault in faults)


def test_exchanged_voter_outputs_fail():
    final = FINAL.read_text()
    assert final.count(".Y(y),") == 1 and final.count(".Y_N(y_n));") == 1
    swapped = final.replace(".Y(y),", ".Y(TMP),").replace(".Y_N(y_n));", ".Y_N(y));").replace(".Y(TMP),", ".Y(y_n),")
    faults, _ = cmlpath.current_mode_faults(RTL.read_text(), swapped)
    assert faults == ["path_voter/Y is on y_n, not y; added y_n; lost y",
                      "path_voter/Y_N is on y, not y_n; added y; lost y_n"]


def test_a_block_of_another_cell_fails():
    final = FINAL.read_text().replace("om_cmos2cml path_stage_b", "om_cmlmaj3_eds path_stage_b")
    faults, _ = cmlpath.current_mode_faults(RTL.read_text(), final)
    assert faults == ["block path_stage_b is om_cmlmaj3_eds in the final netlist, not om_cmos2cml"]


def test_a_block_the_rtl_does_not_hold_fails():
    extra = " om_cmos2cml path_stage_d (.A(path_q_a), .A_N(path_qn_a), .VBN(), .Y(), .Y_N());\nendmodule"
    faults, _ = cmlpath.current_mode_faults(RTL.read_text(), FINAL.read_text().replace("endmodule", extra))
    assert faults == ["block path_stage_d (om_cmos2cml) is in the final netlist and not in the RTL"]


def test_a_fifth_pin_on_vbn_fails_at_every_vbn_pin():
    extra = " om_inv_1 tap_vbn (.A(vbn), .Y());\nendmodule"
    faults, _ = cmlpath.current_mode_faults(RTL.read_text(), FINAL.read_text().replace("endmodule", extra))
    assert len(faults) == 4 and "path_voter/VBN is on vbn, which joins other pins; added tap_vbn/A" in faults


def test_a_stage_input_buffered_is_no_current_mode_fault():
    """The stages' A and A_N are CMOS inputs, which the flow may repair."""
    final = FINAL.read_text()
    assert RTL.read_text().count(".A_N(path_qn_a)") == 1
    rtl = RTL.read_text().replace(".A_N(path_qn_a)", ".A_N(path_qn_b)")
    assert cmlpath.current_mode_faults(rtl, final)[0] == []


def test_a_bus_is_read_bit_by_bit_and_an_escaped_name_without_its_escape():
    ports, instances = cmlpath.read_netlist("module m (a, y); input [1:0] a; output y; wire [3:2] n;\n"
                                            "om_inv_1 \\u/1  (.A(a[1]), .Y(n[2])); om_inv_1 v (.A(n [2]), .Y(y));\n"
                                            "endmodule")
    assert ports == {"a[0]", "a[1]", "y"}
    assert instances == {"u/1": ("om_inv_1", {"A": "a[1]", "Y": "n[2]"}),
                         "v": ("om_inv_1", {"A": "n[2]", "Y": "y"})}


@pytest.mark.parametrize("text, message", [
    ("", "holds 0 modules"),
    ("module m (a); input [1:] a; endmodule", "unparsed bus"),
    ("module m (a); input [1:0] a; om_inv_1 u (.A(a[x])); endmodule", "unparsed connection of u"),
    ("module m (a); input a; om_inv_1 u (.A(~a)); endmodule", "unparsed connection of u"),
    ("module m (a); input a; assign b = a; endmodule", "unparsed statement"),
    ("module m (a, b); input a; endmodule", "ports without a direction: b"),
])
def test_a_garbled_netlist_is_refused(text, message):
    with pytest.raises(cmlpath.PathError, match=message):
        cmlpath.read_netlist(text)


def test_an_rtl_that_leaves_a_current_mode_pin_open_is_refused():
    rtl = RTL.read_text()
    voter = re.search(r"\.VBN\(vbn\),\s*\.Y\(y\),", rtl).group(0)
    assert rtl.count(voter) == 1
    with pytest.raises(cmlpath.PathError, match=re.escape("the RTL leaves path_voter/VBN open")):
        cmlpath.current_mode_faults(rtl.replace(voter, voter.replace(".VBN(vbn)", ".VBN()")), FINAL.read_text())


def test_an_rtl_without_blocks_is_refused():
    with pytest.raises(cmlpath.PathError, match="holds no current-mode block"):
        cmlpath.current_mode_faults("module m (a); input a; endmodule", FINAL.read_text())


# ----------------------------------------------------------------------------
# Voting path in the routed block
# ----------------------------------------------------------------------------

def test_the_routed_path_has_no_fault():
    found = cmlpath.figures(ROOT)
    assert cmlpath.faults_of(found) == []
    assert found["violations"] == 0
    assert sorted(name for name, (cell, *_) in found["placed"].items() if cell in platform.BLOCKS) == \
        ["path_stage_a", "path_stage_b", "path_stage_c", "path_voter"]


def test_the_block_reads_no_signoff_output_and_the_probe_needs_its_own(tmp_path):
    assert "signoff output" not in cmlpath.paths(ROOT)
    probe = cmlpath.paths(ROOT, "om_cml_path")
    assert probe["signoff output"] == ROOT / "build" / "reports" / "cml_path_signoff.txt"
    assert probe["rtl"] == PROBE and probe["def"].parts[-6:-1] == ("cml_path", "results", "omvote", "om_cml_path",
                                                                   "base")
    with pytest.raises(cmlpath.PathError, match="run make cml-path"):
        cmlpath.figures(tmp_path, "om_cml_path")


def test_rail_vias_match_the_hand_count():
    """Hand count from the platform's pitches.

    A stage takes two whole straps of each net (the third VSS strap, clipped
    to 0.68 um by the edge, is dropped). The voter takes 13 of VDD, and 13
    whole ones of VSS and a fourteenth clipped to 1.64 um, which pdngen
    keeps. Metal5 crosses a stage on rows 0 and 2 with VSS and on row 1
    with VDD, and the voter, on rows 5 to 7, twice with VDD and once with VSS.
    """
    vias = cmlpath.figures(ROOT)["vias"]
    for stage in ("path_stage_a", "path_stage_b", "path_stage_c"):
        assert vias[(stage, "VSS")] == {"Via1": 2, "Via2": 2, "Via3": 2, "Via4": 4}
        assert vias[(stage, "VDD")] == {"Via1": 2, "Via2": 2, "Via3": 2, "Via4": 2}
    assert vias[("path_voter", "VDD")] == {"Via1": 13, "Via2": 13, "Via3": 13, "Via4": 26}
    assert vias[("path_voter", "VSS")] == {"Via1": 14, "Via2": 14, "Via3": 14, "Via4": 14}


def test_a_rail_without_vias_fails():
    text = DEF.read_text()
    placed = cmlpath.placements(text)
    abstracts = {}
    for cell in platform.BLOCKS:
        abstracts.update(lef.read_abstracts((ROOT / "lef" / f"{cell}.lef").read_text()))
    vias = cmlpath.special_vias(text)
    # drop the Via1 arrays on stage_b's VDD rail, at y 18.48
    kept = {net: [via for via in found if not (net == "VDD" and via[2] == "Via1" and abs(via[1] - 18.48) < 1e-6
                                               and 30.72 <= via[0] <= 41.28)]
            for net, found in vias.items()}
    faults = cmlpath.via_faults(cmlpath.rail_vias(placed, kept, abstracts))
    assert faults == ["path_stage_b has no Via1 on its VDD rail"]


@pytest.mark.parametrize("orient, rect", [("N", (1.0, 2.0, 3.0, 4.0)), ("FN", (7.0, 2.0, 9.0, 4.0)),
                                          ("FS", (1.0, 16.0, 3.0, 18.0)), ("S", (7.0, 16.0, 9.0, 18.0))])
def test_transform_by_hand(orient, rect):
    """A rect (1, 2)-(3, 4) of a 10 by 20 um cell placed at (0, 0)."""
    assert cmlpath.transform((1.0, 2.0, 3.0, 4.0), 0.0, 0.0, orient, 10.0, 20.0) == rect


GRID_ROWS = [(4.80, 4.62, "N"), (4.80, 9.24, "FS"), (4.80, 13.86, "N")]


@pytest.mark.parametrize("place, fault", [
    (("om_cmos2cml", 4.80, 4.62, "N", "FIXED"), None),
    (("om_cmos2cml", 4.805, 4.62, "N", "FIXED"), "b stands at x 4.805, off the site grid"),
    (("om_cmos2cml", 4.80, 4.625, "N", "FIXED"), "b stands at y 4.625, off the rows"),
    (("om_cmos2cml", 4.80, 4.62, "FS", "FIXED"), "b is MX on row 0, which takes R0 or MY"),
    (("om_cmos2cml", 4.80, 9.24, "FN", "FIXED"), "b is MY on row 1, which takes MX or R180"),
    (("om_cmos2cml", 4.80, 9.24, "S", "PLACED"), "b is PLACED, not FIXED"),
])
def test_grid_faults_just_past_each_limit(place, fault):
    assert cmlpath.grid_faults({"b": place}, GRID_ROWS) == ([fault] if fault else [])


def test_a_row_off_the_grid_is_refused():
    with pytest.raises(cmlpath.PathError, match="off the row grid"):
        cmlpath.grid_faults({}, GRID_ROWS + [(4.80, 18.48, "N")])


@pytest.mark.parametrize("counts, expected", [((8, 0), 0), ((0, 3), 3)])
def test_route_violations_takes_the_last_count(counts, expected):
    log = "\n".join(f"[INFO DRT-0199]   Number of violations = {count}." for count in counts)
    assert cmlpath.route_violations(log + "\n[INFO DRT-0198] Complete detail routing.\n") == expected


@pytest.mark.parametrize("log, message", [("[INFO DRT-0199]   Number of violations = 0.", "does not reach the end"),
                                          ("[INFO DRT-0198] Complete detail routing.", "holds no violation count")])
def test_a_cut_route_log_fails(log, message):
    with pytest.raises(cmlpath.PathError, match=message):
        cmlpath.route_violations(log)


def test_a_failed_routed_check_and_violations_are_faults():
    # as the probe's report reads it, with signoff's routed check run apart
    found = cmlpath.figures(ROOT)
    found["violations"] = 1
    found["signoff"] = ["FAIL  routed       11 of 12 items passed, 9 s", "        pass lvs: 276 devices match"]
    assert cmlpath.faults_of(found) == ["1 detail-route violations",
                                        "signoff's routed check: FAIL  routed       11 of 12 items passed, 9 s"]


def test_faults_of_names_the_grid_via_and_net_faults():
    found = cmlpath.figures(ROOT)
    found.update(grid=["stage_a is PLACED, not FIXED"], via_faults=["stage_b has no Via1 on its VDD rail"],
                 nets=["voter/VBN is on net_vbn, not vbn"])
    assert cmlpath.faults_of(found) == ["stage_a is PLACED, not FIXED", "stage_b has no Via1 on its VDD rail",
                                        "voter/VBN is on net_vbn, not vbn"]


@pytest.mark.parametrize("verdict", ["FAIL", "N/A", "OPEN"])
def test_a_routed_check_that_did_not_pass_is_a_fault(verdict):
    found = cmlpath.figures(ROOT)
    line = f"{verdict:<5} routed       not run"
    found["signoff"] = [line]
    assert cmlpath.faults_of(found) == [f"signoff's routed check: {line}"]


def test_signoff_routed_stops_at_the_next_check():
    output = ("signoff 1.6c: omvote_cml\n"
              "PASS  routed       2 of 2 items passed, 18 s\n"
              "        pass lvs: 276 devices match\n"
              "        pass drc/KLayout: no violation\n"
              "FAIL  drc          1 of 2 items passed, 3 s\n"
              "        fail drc/om_cmos2cml: 1 violation\n"
              "SIGNOFF FAIL omvote_cml\n")
    part, verdict = cmlpath.signoff_routed(output)
    assert part == ["PASS  routed       2 of 2 items passed, 18 s", "        pass lvs: 276 devices match",
                    "        pass drc/KLayout: no violation"]
    assert verdict == "SIGNOFF FAIL omvote_cml"


def copy_of_the_block(target):
    """A project folder holding copies of the files that omvote.cmlpath reads."""
    for path in cmlpath.paths(ROOT).values():
        name = path.relative_to(ROOT)
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        (target / name).write_bytes(path.read_bytes())
    return target


def test_main_passes_on_the_routed_path_and_prints_its_report(tmp_path, capsys):
    assert cmlpath.main(["--root", str(copy_of_the_block(tmp_path))]) == 0
    out, err = capsys.readouterr()
    assert out.startswith("# om_tmr_top, the EDS voting path routed") and "Off the grid: none." in out
    assert "## 6." not in out
    assert err == ""


def test_main_fails_on_a_block_that_is_not_fixed(tmp_path, capsys):
    root = copy_of_the_block(tmp_path)
    path = root / cmlpath.RESULTS / "6_final.def"
    text = path.read_text()
    assert text.count("- path_stage_a om_cmos2cml + FIXED") == 1
    path.write_text(text.replace("- path_stage_a om_cmos2cml + FIXED", "- path_stage_a om_cmos2cml + PLACED"))
    assert cmlpath.main(["--root", str(root)]) == 1
    assert capsys.readouterr().err == "omvote.cmlpath: path_stage_a is PLACED, not FIXED\n"


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert cmlpath.main(["--root", str(tmp_path)]) == 1
    assert "omvote.cmlpath: no rtl file" in capsys.readouterr().err


def test_signoff_output_without_its_routed_check_fails():
    with pytest.raises(cmlpath.PathError, match="no routed check"):
        cmlpath.signoff_routed("PASS  drc   1 of 1\nSIGNOFF PARTIAL x\n")


def test_a_via_the_def_does_not_define_fails():
    text = DEF.read_text()
    name = next(iter(cmlpath.via_cuts(text)))
    with pytest.raises(cmlpath.PathError, match="does not define"):
        cmlpath.special_vias(text.replace(f"- {name} ", "- renamed_via ", 1))


def test_a_missing_flow_file_fails(tmp_path):
    with pytest.raises(cmlpath.PathError, match="no rtl file"):
        cmlpath.figures(tmp_path)


@pytest.mark.parametrize("change, message", [
    (("END VIAS", "END VIA"), "the DEF has no VIAS section"),
    (("+ FIXED ( 4800 4620 ) N", "+ UNPLACED"), "component path_stage_a names no cell or is not placed"),
])
def test_a_garbled_def_fails(change, message):
    text = DEF.read_text()
    assert change[0] in text
    with pytest.raises(cmlpath.PathError, match=re.escape(message)):
        cmlpath.special_vias(text.replace(*change)) if "VIAS" in message else \
            cmlpath.placements(text.replace(*change))

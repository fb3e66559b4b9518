# ============================================================================
# test_netlist.py : xschem netlist step and ngspice run checks
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from omvote import netlist as nl
from omvote import ngspice, sizing

REPO = Path(__file__).resolve().parents[1]

NMOS_DECK = """\
* sg13_hv_nmos at full gate drive
.lib cornerMOShv.lib mos_tt
vd d 0 3.3
vg g 0 3.3
xm1 d g 0 0 sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
.dc vg 0 3.3 0.1
.meas dc idrive find i(vd) at=3.3
{extra}
.end
"""


@pytest.fixture
def root(tmp_path):
    """A project root in tmp holding a copy of the xschem views."""
    shutil.copytree(REPO / "xschem", tmp_path / "xschem")
    return tmp_path


def write_deck(folder, extra=""):
    deck = folder / "deck.cir"
    deck.write_text(NMOS_DECK.format(extra=extra))
    return deck


def devices(path):
    lines = path.read_text().splitlines()
    return [line.split() for line in lines if line.startswith(("M", "R"))]


# ----------------------------------------------------------------------------
# Wrong kit in the environment
# ----------------------------------------------------------------------------

def test_netlist_forces_kit_over_wrong_pdk(root, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    text = nl.netlist("om_inv_1", root=root).read_text()
    assert ".subckt om_inv_1 A Y VDD VSS" in text.splitlines()


def test_plain_xschem_with_wrong_pdk_fails_check(root):
    # plain run, no forced kit
    (root / "home" / ".xschem").mkdir(parents=True)
    env = dict(os.environ, PDK="nokit", HOME=str(root / "home"), PWD=str(root))
    command = ["xschem", "-n", "-s", "-q", "-x", "-r",
               "--rcfile", str(root / "xschem" / "xschemrc"),
               "--tcl", nl.XSCHEM_TCL,
               "-o", str(root), str(root / "xschem" / "om_inv_1.sch")]
    subprocess.run(command, cwd=root, env=env, stdin=subprocess.DEVNULL,
                   capture_output=True, text=True, timeout=nl.TIMEOUT_S)

    # check of its output
    output = root / "om_inv_1.spice"
    text   = output.read_text()
    assert "IS MISSING" in text or ".subckt om_inv_1" not in text
    with pytest.raises(nl.NetlistError, match="IS MISSING|no '.subckt om_inv_1' line"):
        nl.check(output, "om_inv_1")


def test_netlist_with_wrong_pdk_override_raises(root):
    with pytest.raises(nl.NetlistError, match="IS MISSING"):
        nl.netlist("om_inv_1", root=root, env={"PDK": "nokit"})
    assert not (root / "build" / "netlist" / "om_inv_1.spice").exists()


def test_ngspice_with_wrong_pdk_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    deck = write_deck(tmp_path)
    assert "idrive" in ngspice.run(deck, tmp_path / "kit")
    with pytest.raises(ngspice.SimulationError, match="psp103"):
        ngspice.run(deck, tmp_path / "nokit", env={"PDK": "nokit"})


# ----------------------------------------------------------------------------
# Netlists of the cells
# ----------------------------------------------------------------------------

def test_inverter_netlist(root):
    path  = nl.netlist("om_inv_1", root=root)
    lines = path.read_text().splitlines()
    assert path == root / "build" / "netlist" / "om_inv_1.spice"
    assert ".subckt om_inv_1 A Y VDD VSS" in lines
    assert sorted(device[1:] for device in devices(path)) == [
        ["Y", "A", "VDD", "VDD", "sg13_hv_pmos", "w=2.04u", "l=0.45u", "ng=1", "m=1"],
        ["Y", "A", "VSS", "VSS", "sg13_hv_nmos", "w=0.60u", "l=0.45u", "ng=1", "m=1"],
    ]

    # the layout generator draws from omvote/sizing.py
    widths = {device[5]: device[6] for device in devices(path)}
    assert widths == {"sg13_hv_pmos": f"w={sizing.INV_WP:.2f}u", "sg13_hv_nmos": f"w={sizing.INV_WN:.2f}u"}


def test_tap_netlist(root):
    path = nl.netlist("om_tap", root=root)
    assert ".subckt om_tap VDD VSS" in path.read_text().splitlines()
    assert sorted(device[1:4] for device in devices(path)) == [
        ["VDD", "VDD", "ntap1"],
        ["VSS", "VSS", "ptap1"],
    ]


def test_fill_netlist(root):
    path = nl.netlist("om_fill_1", root=root)
    assert ".subckt om_fill_1 VDD VSS" in path.read_text().splitlines()
    assert devices(path) == []


def test_module_run_from_root(root):
    env = dict(os.environ, PYTHONPATH=str(REPO), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "omvote.netlist", "om_inv_1"],
                            cwd=root, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (root / "build" / "netlist" / "om_inv_1.spice").is_file()


# ----------------------------------------------------------------------------
# Netlist faults
# ----------------------------------------------------------------------------

def test_missing_schematic_raises(root):
    with pytest.raises(nl.NetlistError, match="schematic .*om_none.sch not found"):
        nl.netlist("om_none", root=root)


def test_main_reports_missing_schematic(root, capsys):
    assert nl.main(["om_none", "--root", str(root)]) != 0
    assert "om_none.sch not found" in capsys.readouterr().err


@pytest.mark.parametrize("text, fault", [
    ("** sch_path: x\n.ends\n",                                  "no '.subckt om_inv_1' line"),
    ("**.subckt om_inv_1 A Y VDD VSS\n**.ends\n",                "no '.subckt om_inv_1' line"),
    (".subckt om_inv_1 A Y VDD VSS\n*  M1 -  sg13_hv_nmos  IS MISSING !!!!\n.ends\n",
                                                                 "IS MISSING"),
])
def test_garbled_netlist_raises(tmp_path, text, fault):
    path = tmp_path / "om_inv_1.spice"
    path.write_text(text)
    with pytest.raises(nl.NetlistError, match=fault):
        nl.check(path, "om_inv_1")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(nl.NetlistError, match="no netlist"):
        nl.check(tmp_path / "om_inv_1.spice", "om_inv_1")


def test_xschem_log_faults_raise(tmp_path):
    path = tmp_path / "om_inv_1.spice"
    path.write_text(".subckt om_inv_1 A Y VDD VSS\n.ends\n")
    nl.check(path, "om_inv_1")
    with pytest.raises(nl.NetlistError, match="Symbol not found"):
        nl.check(path, "om_inv_1", log="l_s_d(): Symbol not found: sg13g2_pr/ptap1.sym\n")
    with pytest.raises(nl.NetlistError, match="exit code 10"):
        nl.check(path, "om_inv_1", returncode=10)


# ----------------------------------------------------------------------------
# ngspice faults
# ----------------------------------------------------------------------------

def test_ngspice_failed_measure_raises(tmp_path):
    deck = write_deck(tmp_path, extra=".meas dc vnever when i(vd)=1")
    with pytest.raises(ngspice.SimulationError, match="vnever"):
        ngspice.run(deck, tmp_path / "run")


def test_ngspice_missing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not found"):
        ngspice.run(tmp_path / "none.cir", tmp_path / "run")


def test_ngspice_missing_tool_raises(tmp_path):
    deck = write_deck(tmp_path)
    with pytest.raises(ngspice.SimulationError, match="ngspice not found"):
        ngspice.run(deck, tmp_path / "run", env={"PATH": str(tmp_path)})


def test_ngspice_run_is_single_thread(tmp_path):
    ngspice.run(write_deck(tmp_path), tmp_path / "run")
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


# ----------------------------------------------------------------------------
# Netlist as ngspice runs it
# ----------------------------------------------------------------------------

def test_simulation_netlist_calls_the_kit_subcircuits():
    text = ngspice.simulation_netlist((REPO / "build" / "netlist" / "om_maj3_1.spice").read_text())
    lines = text.splitlines()
    assert "XMMN1 Y C n1 VSS sg13_hv_nmos w=1.20u l=0.45u ng=2 m=1" in lines
    assert not any(line.startswith("M") for line in lines)


def test_simulation_netlist_without_transistors_fails():
    with pytest.raises(ngspice.SimulationError, match="no sg13_hv"):
        ngspice.simulation_netlist(".subckt om_probe A\n.ends\n")

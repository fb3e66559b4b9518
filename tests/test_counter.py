# ============================================================================
# test_counter.py : TMR counter RTL with the cell models in Icarus
# ============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

from omvote import block

ROOT   = pathlib.Path(__file__).resolve().parent.parent
RTL    = ROOT / "rtl" / "om_tmr_cnt4.v"
BENCH  = ROOT / "tests" / "cases" / "om_tmr_cnt4_tb.v"
MODELS = ("om_dfrbp_1", "om_maj3_1", "om_inv_1", "om_tiehi", "om_tielo")
CHECKS = 49


def simulate(rtl, folder):
    """Output of the bench on an RTL file and the committed cell models."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    binary = folder / "tb.vvp"
    sources = [BENCH, rtl] + [ROOT / "verilog" / f"{cell}.v" for cell in MODELS]
    subprocess.run(["iverilog", "-gspecify", "-g2005", "-o", str(binary)] + [str(path) for path in sources],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_counter_counts_through_every_value_holds_and_resets(tmp_path):
    output = simulate(RTL, tmp_path)
    assert f"PASS {CHECKS} checks" in output
    assert "FAIL" not in output


def test_bench_catches_a_sum_that_reads_the_wrong_gate(tmp_path):
    # deliberate test bug: bit 2's sum reads the NAND instead of the NOR,
    # in a copy of the RTL only
    wrong = tmp_path / "om_tmr_cnt4.v"
    text = RTL.read_text()
    assert ".B(nor_n[2]), .C(hi), .Y(sum[2])" in text
    wrong.write_text(text.replace(".B(nor_n[2]), .C(hi), .Y(sum[2])", ".B(nand_n[2]), .C(hi), .Y(sum[2])"))
    output = simulate(wrong, tmp_path)
    assert "PASS" not in output
    assert re.search(r"^FAIL \d+ of 49 checks$", output, re.M)
    assert "FAIL at" in output


def test_rtl_writes_three_copies_of_every_bit_as_cells_of_their_own():
    names = re.findall(r"^\s*om_dfrbp_1\s+(\S+)\s*\(", RTL.read_text(), re.M)
    assert tuple(names) == block.COPIES
    assert len(re.findall(r"^\s*om_maj3_1\s", RTL.read_text(), re.M)) == block.COUNTER_CELLS["om_maj3_1"]


# ----------------------------------------------------------------------------
# Structure: every voter reads three copies, every copy its own bit
# ----------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(om_\w+)\s+(\w+)\s*\((.*)\);\s*$", re.M)
PORT     = re.compile(r"\.(\w+)\(([^()]*)\)")


def instances(text):
    """{instance: (cell, {port: net})} of the RTL's cell instances."""
    found = {}
    for cell, name, ports in INSTANCE.findall(text):
        assert name not in found, f"{name} is written twice"
        found[name] = (cell, {port: net.strip() for port, net in PORT.findall(ports)})
    return found


def structure_faults(text):
    """Faults of the voting and of the copies' connections, one line each."""
    found, faults = instances(text), []
    for bit in range(block.BITS):
        cell, ports = found.get(f"vote{bit}", (None, {}))
        read = sorted(ports.get(pin, "") for pin in ("A", "B", "C"))
        wanted = sorted(f"copy_{copy}[{bit}]" for copy in "abc")
        if cell != "om_maj3_1" or read != wanted:
            faults.append(f"vote{bit} reads {' '.join(read)}, not {' '.join(wanted)}")
        for copy in "abc":
            name = f"reg{bit}_{copy}"
            cell, ports = found.get(name, (None, {}))
            wanted_ports = {"D": f"sum[{bit}]", "CLK": "clk", "RESET_B": "reset_b", "Q_N": f"copy_{copy}[{bit}]"}
            wrong = [f"{pin}={ports.get(pin)}" for pin, net in wanted_ports.items() if ports.get(pin) != net]
            if cell != "om_dfrbp_1" or wrong:
                faults.append(f"{name} ({cell}) has {' '.join(wrong) or 'another cell'}")
    return faults


def test_every_voter_reads_three_copies_and_every_copy_its_own_bit():
    assert structure_faults(RTL.read_text()) == []
    assert len(instances(RTL.read_text())) == 12 + 16 + 8 + 2


@pytest.mark.parametrize("old, new, fault", [
    (".B(copy_b[1]), .C(copy_c[1]), .Y(q[1])", ".B(copy_a[1]), .C(copy_c[1]), .Y(q[1])", "vote1 reads"),
    ("reg2_c (.D(sum[2])", "reg2_c (.D(sum[1])", "reg2_c (om_dfrbp_1) has D=sum[1]"),
    ("reg0_b (.D(sum[0]), .CLK(clk), .RESET_B(reset_b)", "reg0_b (.D(sum[0]), .CLK(clk), .RESET_B(1'b1)",
     "reg0_b (om_dfrbp_1) has RESET_B=1'b1"),
    ("reg3_a (.D(sum[3]), .CLK(clk)", "reg3_a (.D(sum[3]), .CLK(en)", "reg3_a (om_dfrbp_1) has CLK=en"),
    (".Q(), .Q_N(copy_b[2]));", ".Q(copy_b[2]), .Q_N());", "reg2_b (om_dfrbp_1) has Q_N="),
])
def test_structure_check_names_a_changed_connection(old, new, fault):
    # deliberate test bugs in a copy of the RTL text only
    text = RTL.read_text()
    assert text.count(old) == 1
    faults = structure_faults(text.replace(old, new))
    assert len(faults) == 1 and faults[0].startswith(fault)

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
    assert len(re.findall(r"^\s*om_maj3_1\s", RTL.read_text(), re.M)) == block.REQUIRED["om_maj3_1"]

# ============================================================================
# test_vm.py : om_inv_1 switching threshold tests
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from omvote import sizing, vm

ROOT = pathlib.Path(__file__).resolve().parent.parent

RUN = """\
 vm_2p00             =   1.64428e+00
 vm_2p04             =   1.64983e+00
 vm_2p08             =   1.65526e+00
"""

# ----------------------------------------------------------------------------
# Parsing and choice
# ----------------------------------------------------------------------------


def test_parse_reads_each_width():
    assert vm.parse(RUN) == {2.00: 1.64428, 2.04: 1.64983, 2.08: 1.65526}


@pytest.mark.parametrize("text", ["", "no measures here\n", " vm_2p04 = failed\n",
                                  " vm_2p04 = 1.6\n vm_2p04 = 1.7\n", " vm_two = 1.6\n"])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(vm.ThresholdError):
        vm.parse(text)


def test_choose_nearest_in_either_order():
    near, far = (2.04, 1.6498), (2.00, 1.6440)
    assert vm.choose(dict([near, far]))[0] == 2.04
    assert vm.choose(dict([far, near]))[0] == 2.04


def test_choose_nearest_below_and_above():
    assert vm.choose({2.00: 1.652, 2.04: 1.6470})[0] == 2.00
    assert vm.choose({2.04: 1.6470, 2.00: 1.652})[0] == 2.00


def test_choose_just_inside_and_just_past_limit():
    assert vm.choose({2.0: 1.65 + 0.0049})[0] == 2.0
    with pytest.raises(vm.ThresholdError, match="over 5.0 mV"):
        vm.choose({2.0: 1.65 + 0.0051})
    with pytest.raises(vm.ThresholdError):
        vm.choose({2.0: 1.65 - 0.0051})


# ----------------------------------------------------------------------------
# Bench run and a second simulation
# ----------------------------------------------------------------------------


def test_bench_chooses_drawn_width(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert vm.main() == 0


SECOND = """\
om_inv_1 operating point near its threshold
.lib cornerMOShv.lib mos_tt
.temp 25
vdd vdd 0 3.3
vlow  al 0 {low}
vhigh ah 0 {high}
xnl yl al 0 0 sg13_hv_nmos w={wn}u l=0.45u ng=1 m=1
xpl yl al vdd vdd sg13_hv_pmos w={wp}u l=0.45u ng=1 m=1
xnh yh ah 0 0 sg13_hv_nmos w={wn}u l=0.45u ng=1 m=1
xph yh ah vdd vdd sg13_hv_pmos w={wp}u l=0.45u ng=1 m=1
.control
op
print v(yl) v(yh)
.endc
.end
"""


def test_threshold_against_operating_points(tmp_path):
    # Two operating points 5 mV either side of half the supply, run apart
    # from the bench: the output must lie above the input below VM and
    # below it above VM, which a wrong sense or width would break.
    kit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copyfile(kit, tmp_path / ".spiceinit")
    (tmp_path / "op.sp").write_text(SECOND.format(low=1.645, high=1.655, wn=sizing.INV_WN, wp=sizing.INV_WP))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^v\((y[lh])\)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(values) == {"yl", "yh"}, result.stdout
    assert float(values["yl"]) > 1.645
    assert float(values["yh"]) < 1.655

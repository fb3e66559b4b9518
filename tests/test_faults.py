# ============================================================================
# test_faults.py : planted fault patches of the sign-off
# ============================================================================

import filecmp
import pathlib
import shutil
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
PATCHES = {"dfrbp_d_reset_swapped.patch": {"xschem/om_dfrbp_1.sch", "layout/om_dfrbp_1.py"},
           "eds_tail_cut.patch":          {"xschem/om_cmlmaj3_eds.sch", "layout/om_cmlmaj3_eds.py"},
           "bdd_outputs_exchanged.patch": {"xschem/om_cmlmaj3_bdd.sch", "layout/om_cmlmaj3_bdd.py"}}


def changed(before, after):
    found = set()
    for path in after.rglob("*"):
        if path.is_file():
            relative = path.relative_to(after)
            if not filecmp.cmp(path, before / relative, shallow=False):
                found.add(str(relative))
    return found


@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patch_says_it_is_a_deliberate_test_bug(name):
    first = (ROOT / "tests" / "faults" / name).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patch_applies_to_a_clean_copy_and_changes_only_its_files(name, tmp_path):
    clean, copy = tmp_path / "clean", tmp_path / "copy"
    for folder in ("xschem", "layout", "verilog", "lef", "lib"):
        shutil.copytree(ROOT / folder, clean / folder)
        shutil.copytree(ROOT / folder, copy / folder)
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / name)],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert changed(clean, copy) == PATCHES[name]


def patched_views(tmp_path, name):
    """Copies of the schematics and layout generators with one fault patch applied."""
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / name)],
                   cwd=tmp_path, check=True, capture_output=True)
    return tmp_path


def test_swap_patch_exchanges_the_two_pins_in_both_views(tmp_path):
    patched_views(tmp_path, "dfrbp_d_reset_swapped.patch")
    layout = (tmp_path / "layout" / "om_dfrbp_1.py").read_text()
    assert 'ff.pin("D", gb[0]' in layout and 'ff.pin("RESET_B", db[6]' in layout
    schematic = (tmp_path / "xschem" / "om_dfrbp_1.sch").read_text()
    assert schematic.count("lab=D}") == (ROOT / "xschem" / "om_dfrbp_1.sch").read_text().count("lab=RESET_B}")


def test_tail_cut_patch_parts_the_tail_source_in_both_views(tmp_path):
    patched_views(tmp_path, "eds_tail_cut.patch")
    layout = (tmp_path / "layout" / "om_cmlmaj3_eds.py").read_text()
    assert 'vias["tail"].append(drain_x)' not in layout
    schematic = (tmp_path / "xschem" / "om_cmlmaj3_eds.sch").read_text()
    assert schematic.count("lab=tail_cut}") == 2
    assert schematic.count("lab=tail}") == (ROOT / "xschem" / "om_cmlmaj3_eds.sch").read_text().count("lab=tail}") - 2


def test_exchange_patch_exchanges_the_outputs_in_both_views(tmp_path):
    patched_views(tmp_path, "bdd_outputs_exchanged.patch")
    layout = (tmp_path / "layout" / "om_cmlmaj3_bdd.py").read_text()
    assert 'voter.tab("Y", load_y_n, -1)' in layout and 'voter.tab("Y_N", load_y, +1)' in layout
    before = (ROOT / "xschem" / "om_cmlmaj3_bdd.sch").read_text().splitlines()
    after = (tmp_path / "xschem" / "om_cmlmaj3_bdd.sch").read_text().splitlines()
    exchanged = {"lab=Y}": "lab=Y_N}", "lab=Y_N}": "lab=Y}"}
    assert len(before) == len(after)
    moved = 0
    for old, new in zip(before, after):
        label = next((key for key in exchanged if key in old), None)
        if label and "opin.sym" not in old:
            assert new == old.replace(label, exchanged[label])
            moved += 1
        else:
            assert new == old
    assert moved == 16

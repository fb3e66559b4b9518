# ============================================================================
# test_dfrbp.py : om_dfrbp_1 device table against its schematic
# ============================================================================

import pathlib
import re

import pytest

from omvote import sizing

ROOT    = pathlib.Path(__file__).resolve().parent.parent


def table():
    rows = {}
    for line in (ROOT / "doc" / "dfrbp.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if re.fullmatch(r"M[NP]\d+", cells[0]):
            rows[cells[0]] = dict(zip(["model", "gate", "drain", "source", "w", "l", "stage"], cells[1:]))
    return rows


def test_table_lists_every_device_once(lvs_devices):
    assert sorted(table()) == sorted(lvs_devices("om_dfrbp_1"))
    assert len(table()) == 34


def test_table_matches_schematic_nets_and_sizes(lvs_devices):
    devices = lvs_devices("om_dfrbp_1")
    for name, row in table().items():
        device = devices[name]
        assert (device["model"], device["gate"], device["drain"], device["source"]) == \
               (row["model"], row["gate"], row["drain"], row["source"]), name
        assert device["w"] == pytest.approx(float(row["w"]), abs=1e-9), name
        assert device["l"] == pytest.approx(float(row["l"]), abs=1e-9), name
        assert (device["ng"], device["m"]) == (1, 1), name


def test_every_device_is_a_reference_inverter_device(lvs_devices):
    for name, device in lvs_devices("om_dfrbp_1").items():
        reference = sizing.INV_WP if device["model"].endswith("pmos") else sizing.INV_WN
        assert device["w"] == pytest.approx(reference, abs=1e-9), name
        assert device["l"] == pytest.approx(sizing.INV_L, abs=1e-9), name
        assert device["bulk"] == ("VDD" if device["model"].endswith("pmos") else "VSS"), name

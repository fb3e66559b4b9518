# ============================================================================
# conftest.py : shared helpers of the omvote tests
# ============================================================================

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read_lvs_devices(cell):
    """{device: nets, model and sizes} of the xschem LVS netlist of a cell."""
    devices = {}
    for line in (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("MM"):
            values = dict(word.split("=") for word in words[6:])
            devices[words[0][1:]] = {"drain": words[1], "gate": words[2], "source": words[3],
                                     "bulk": words[4], "model": words[5],
                                     "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u")),
                                     "ng": int(values["ng"]), "m": int(values["m"])}
    return devices


@pytest.fixture
def lvs_devices():
    return read_lvs_devices


def bilinear(indices_1, indices_2, values, x, y):
    """Bilinear interpolation of a Liberty table, as STA reads it."""
    i = max(k for k in range(len(indices_1) - 1) if indices_1[k] <= x)
    j = max(k for k in range(len(indices_2) - 1) if indices_2[k] <= y)
    u = (x - indices_1[i]) / (indices_1[i + 1] - indices_1[i])
    v = (y - indices_2[j]) / (indices_2[j + 1] - indices_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def table_at(table, x, y):
    """A liberty-parser table group read at one point of its two indices."""
    axes = [[float(v) for v in str(table.get(index)[0]).strip('"').split(",")] for index in ("index_1", "index_2")]
    return bilinear(*axes, table.get_array("values"), x, y)


@pytest.fixture
def lookup():
    return table_at


# ----------------------------------------------------------------------------
# Order of the run
# ----------------------------------------------------------------------------

def pytest_collection_modifyitems(items):
    # Long tests go first, so that under xdist the short ones fill the gaps
    # and the workers end together.
    items.sort(key=lambda item: item.get_closest_marker("long") is None)

# ============================================================================
# draw.py : cell drawing on klayout.db with SG13_dev PCells
# ============================================================================

import os
import tempfile

import klayout.db as db

from omvote import sizing
from omvote import template as tp

DBU         = 0.001
SHARED_TEMP = ("/tmp", "/var/tmp", "/usr/tmp")

# one-finger pair of om_inv_1's devices on one gate column
PAIR_ACTIV_X  = tp.ACTIV_SIDE     # both devices, Activ left edge
PAIR_SOURCE_X = (0.225, 0.385)   # PCell source strip, Metal1
PAIR_DRAIN_X  = (1.055, 1.215)   # PCell drain strip, Metal1
PAIR_GATE_X   = (0.495, 0.945)   # PCell gate, GatPoly
PAIR_POLY_EXT = 0.18             # PCell gate end past Activ


def own_temp_folder(cell):
    """The temporary folder of this process, refused unless it is its own.

    The kit's PCell library writes and deletes a fixed file name there as it
    loads, so two klayout processes sharing the folder break each other.
    """
    wanted = os.environ.get("TMPDIR", "")
    used   = os.path.realpath(tempfile.gettempdir())
    hint   = "run klayout with TMPDIR set to an existing folder of its own"

    # Python falls back to the shared folder when TMPDIR does not exist.
    if not wanted:
        raise RuntimeError(f"{cell}: TMPDIR is not set, so the temporary folder is the shared {used}; {hint}")
    if not os.path.isdir(wanted):
        raise RuntimeError(f"{cell}: TMPDIR {wanted} does not exist, so the temporary folder is {used}; {hint}")
    if used != os.path.realpath(wanted):
        raise RuntimeError(f"{cell}: the temporary folder is {used}, not TMPDIR {wanted}; {hint}")
    if used in {os.path.realpath(folder) for folder in SHARED_TEMP}:
        raise RuntimeError(f"{cell}: TMPDIR {wanted} is a shared folder; {hint}")
    return used


def um(value):
    """Database units of a length in um, on the 5 nm grid."""
    return int(round(tp.snap(value) / DBU))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


class Drawing:
    """One top cell of shapes and flattened PCells on the kit's layers."""

    def __init__(self, name):
        own_temp_folder(name)
        self.name   = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.cell   = self.layout.create_cell(name)

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def layer(self, name):
        number, datatype = tp.LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {name} box {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(name)).insert(box(x0, y0, x1, y1))

    def pin(self, net, x0, y0, x1, y1):
        """Metal1 with its pin shape and a label at the centre."""
        self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1.pin", x0, y0, x1, y1)
        centre = db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))
        self.cell.shapes(self.layer("Metal1.text")).insert(db.Text(net, centre))

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    def pcell(self, kind, x, y, **params):
        """Place an SG13_dev PCell with its Activ origin at (x, y)."""
        text = {key: str(value) for key, value in params.items()}
        variant = self.layout.create_cell(kind, "SG13_dev", text)
        if variant is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}; is KLAYOUT_PATH the kit's?")
        shift = db.Trans(um(x), um(y))

        # drawing shapes only
        # The PCells also draw pin shapes and labels of their own terminals,
        # which would read as extra ports; only the cell's own pins keep them.
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != 0:
                continue
            for shape in variant.begin_shapes_rec(index).each():
                if shape.shape().is_text():
                    continue
                polygon = shape.shape().polygon.transformed(shape.trans())
                self.cell.shapes(index).insert(polygon.transformed(shift))
        return variant

    def mos(self, kind, x, y, w, l=tp.GATE_L, ng=1):
        """nmosHV or pmosHV; width and length in um."""
        return self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)

    def cont(self, x, y):
        """One contact centred at (x, y)."""
        half = tp.CONT / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def write(self, path):
        """Drop the PCell variants, merge each layer and write the GDS."""
        for index in [c.cell_index() for c in self.layout.each_cell() if c.cell_index() != self.cell.cell_index()]:
            self.layout.delete_cell(index)
        for index in self.layout.layer_indexes():
            if self.layout.get_info(index).datatype == 0:
                merged = db.Region(self.cell.shapes(index)).merged()
                self.cell.shapes(index).clear()
                self.cell.shapes(index).insert(merged)
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.layout.write(path)


class RowCell(Drawing):
    """One row cell of the template: rails, bands, boundary, devices, pins."""

    def __init__(self, name, sites):
        super().__init__(name)
        self.sites = sites
        self.width = tp.cell_width(sites)

    def gate_strip(self, x0, y0, y1, gates, length=tp.GATE_L):
        """Activ strip of shared-diffusion gates, contacted pitch throughout.

        Returns the x centres of the gates and of the gates + 1 diffusions.
        Gate poly and contacts are drawn by the caller, because the NMOS and
        PMOS strips of a cell share their gate columns.
        """
        width = 2 * tp.END_DIFF + gates * length + (gates - 1) * tp.INNER_DIFF
        self.rect("Activ", x0, y0, x0 + width, y1)
        pitch = length + tp.INNER_DIFF
        first = x0 + tp.END_DIFF + length / 2
        gate_x = [tp.snap(first + k * pitch) for k in range(gates)]
        diff_x = [tp.snap(x0 + tp.CONT_IN_ACTIV + tp.CONT / 2 + k * pitch) for k in range(gates + 1)]
        return gate_x, diff_x

    def inverter_pair(self):
        """om_inv_1's nmosHV and pmosHV on one gate column, sources to the rails.

        Returns the y spans of the NMOS and the PMOS Activ. The drains and
        the gate contact are the caller's.
        """
        nmos = (tp.NMOS_ZONE[0], tp.NMOS_ZONE[0] + sizing.INV_WN)
        pmos = (tp.PMOS_ZONE[1] - sizing.INV_WP, tp.PMOS_ZONE[1])
        self.mos("nmosHV", PAIR_ACTIV_X, nmos[0], sizing.INV_WN)
        self.mos("pmosHV", PAIR_ACTIV_X, pmos[0], sizing.INV_WP)
        self.rect("GatPoly", PAIR_GATE_X[0], nmos[1] + PAIR_POLY_EXT - 0.01,
                  PAIR_GATE_X[1], pmos[0] - PAIR_POLY_EXT + 0.01)
        self.rect("Metal1", PAIR_SOURCE_X[0], 0, PAIR_SOURCE_X[1], nmos[0] + 0.1)
        self.rect("Metal1", PAIR_SOURCE_X[0], pmos[1] - 0.1, PAIR_SOURCE_X[1], tp.HEIGHT)
        return nmos, pmos

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    def finish(self, nwell=True, psd=True):
        """Rails, NWell, pSD and ThickGateOx bands, and the boundary."""
        width, height = self.width, tp.HEIGHT
        self.pin("VSS", 0, tp.VSS_Y - tp.RAIL_HALF, width, tp.VSS_Y + tp.RAIL_HALF)
        self.pin("VDD", 0, tp.VDD_Y - tp.RAIL_HALF, width, tp.VDD_Y + tp.RAIL_HALF)

        if nwell:
            self.rect("NWell", -tp.NWELL_PAST, tp.NWELL_Y, width + tp.NWELL_PAST, height + tp.NWELL_PAST)
        if psd:
            self.rect("pSD", -tp.PSD_PAST, tp.PSD_Y, width + tp.PSD_PAST, height + tp.PSD_PAST)
        self.rect("ThickGateOx", -tp.TGO_PAST, -tp.TGO_PAST, width + tp.TGO_PAST, height + tp.TGO_PAST)
        self.rect("prBoundary", 0, 0, width, height)

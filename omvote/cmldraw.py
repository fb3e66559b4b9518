# ============================================================================
# cmldraw.py : block drawing of the current-mode cells
# ============================================================================
"""Floor plan shared by om_cmos2cml, both voters and om_cmlbias.

Every block is three rows high, with its VSS rail on the bottom edge and
its VDD rail on the top edge at the row rails' width, so that a block in R0
on an even row or in MX on an odd row has its rails on the row rails. From
the bottom up a block holds the VSS rail and a ptap1 strip, two Metal1
gate tracks, the NMOS strips with their Metal2 net rows, the output pin
tabs, a Metal2 VSS line for the load gates, the two loads in an NWell with
ntap1 strips beside them, and the VDD rail. The NWell band, the loads
and the ties sit where the third row's are, so that the rows beside a
block meet it as they meet a row cell. A block with no loads, as
om_cmlbias, has one ntap1 strip across its third row instead. doc/cml.md,
section 8, gives the plan.
"""

from omvote import template as tp
from omvote.draw import Drawing

# ----------------------------------------------------------------------------
# Heights (y of the block, um)
# ----------------------------------------------------------------------------

ROWS        = 3
HEIGHT      = round(ROWS * tp.HEIGHT, 3)                    # 13.86, 33 Metal1 tracks
THIRD_ROW   = round(2 * tp.HEIGHT, 3)                       # 9.24
VSS_RAIL    = (-tp.RAIL_HALF, tp.RAIL_HALF)                 # Metal1, centred on the edge
VDD_RAIL    = (round(HEIGHT - tp.RAIL_HALF, 3), round(HEIGHT + tp.RAIL_HALF, 3))
PTAP        = (tp.PTAP_BOX[1], tp.PTAP_BOX[3])              # 0.34 .. 0.94, as om_tap's
TRACK_COMP  = 1.68          # A_N, B_N and C_N, track 4
TRACK_TRUE  = 2.10          # A, B, C and VBN, track 5
STRIP_Y     = 3.00          # bottom of every NMOS strip
ROW_Y0      = 3.50          # lowest Metal2 net row
ROW_PITCH   = 0.48
PIN_Y       = 9.24          # Y and Y_N pin tabs, track 22
VSS_LINE    = 10.50         # Metal2 to the load gates
NWELL_Y     = round(THIRD_ROW + tp.NWELL_Y, 3)              # 10.84, the third row's band
LOAD_Y      = (round(THIRD_ROW + tp.PMOS_ZONE[0], 3), 12.01)  # load Activ, 0.55 um
LOAD_BAR    = (round(LOAD_Y[0] - 0.60, 3), round(LOAD_Y[0] - 0.30, 3))  # GatPoly joining the load gates
NTAP        = (round(THIRD_ROW + tp.NTAP_BOX[1], 3), round(THIRD_ROW + tp.NTAP_BOX[3], 3))  # om_tap's, 11.46 .. 12.87

# ----------------------------------------------------------------------------
# Devices and wiring (um)
# ----------------------------------------------------------------------------

L           = tp.GATE_L
PITCH       = round(L + tp.INNER_DIFF, 3)       # 0.83, diffusion to diffusion
EDGE        = 0.50          # ptap1 from the block's sides
SIDE        = round(tp.NWELL_PAST + tp.NW_D1, 3)            # 1.24, NMOS Activ from the sides
NTAP_EDGE   = 1.24          # ntap1 from the sides, its ring inside the deck's grown nBuLay
NTAP_LEAST  = 1.00          # shortest ntap1 strip beside the loads
BAR         = (0.60, 0.30)  # finger bar below a strip, from its bottom
POLY_PAD    = 0.30          # GatPoly around a gate contact
DROP        = 0.30          # GatPoly from a bar down to its track
VIA         = 0.19          # V1.a
VIA_PAD     = 0.29          # Metal1 and Metal2 around a Via1 (V1.c1, Mn.c1)
M2_WIDTH    = 0.24
TAB         = 0.78          # pin tab length, holds a Metal2 track
PSD_PAST    = 0.45          # pSD past the load Activ, pSD.i1 0.40 from the gates
HALF        = tp.M1_WIDTH / 2

# ----------------------------------------------------------------------------
# Voter placement (um)
# ----------------------------------------------------------------------------

FINGER_W    = 5.0           # 20 um in four fingers
TAIL_W      = 4.0           # MNT
TAIL_L      = 4.0
GAP         = 1.0           # Activ to Activ between strips
MIDDLE_GAP  = 2.2           # under the loads, holds both output lines
STRIP       = round(2 * tp.END_DIFF + 8 * L + 7 * tp.INNER_DIFF, 3)     # 6.94, one pair
TAIL_STRIP  = round(2 * tp.END_DIFF + TAIL_L, 3)

# Every pair is one strip of eight fingers, outer device on fingers 1, 2,
# 7 and 8 and inner device on 3 to 6, around five shared source diffusions
# (common centroid).
OUTER       = [0, 1, 6, 7]
DRAIN_OUTER = [1, 7]
DRAIN_INNER = [3, 5]
SOURCES     = [0, 2, 4, 6, 8]

GATE_TRACKS = {"A": TRACK_TRUE, "B": TRACK_TRUE, "C": TRACK_TRUE,
               "A_N": TRACK_COMP, "B_N": TRACK_COMP, "C_N": TRACK_COMP}
LEVELS      = {"A": ("A", "A_N"), "B": ("B", "B_N"), "C": ("C", "C_N")}


def voter_plan(strips, middle):
    """x of each pair strip, the loads' centre and the block width.

    The strips follow the tail in the order given, with the middle gap
    after the strip named middle.
    """
    names = [name for name, *_ in strips]
    if middle not in names[:-1]:
        raise ValueError(f"no strip {middle} with a strip after it for the loads' gap")
    x = SIDE + TAIL_STRIP + GAP
    strip_x = {}
    for name in names:
        strip_x[name] = tp.snap(x)
        x += STRIP + (MIDDLE_GAP if name == middle else GAP)
    centre = tp.snap(strip_x[middle] + STRIP + MIDDLE_GAP / 2)
    right  = strip_x[names[-1]] + STRIP + SIDE
    return strip_x, centre, tp.snap(tp.SITE_WIDTH * -(-right // tp.SITE_WIDTH))


class Block(Drawing):
    """A current-mode block of the shared floor plan."""

    def __init__(self, name, width, loads=True):
        super().__init__(name)
        self.width = tp.snap(width)
        self.has_loads = loads
        self.load_psd = None

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    def via1(self, x, y):
        """Via1 with Metal1 and Metal2 pads centred at (x, y)."""
        half, pad = VIA / 2, VIA_PAD / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)
        self.rect("Metal1", x - pad, y - pad, x + pad, y + pad)
        self.rect("Metal2", x - pad, y - pad, x + pad, y + pad)

    def row(self, y, xs, span=()):
        """Metal2 net row at y with a Via1 down to each strap at xs.

        The row reaches on to every x of span, which draws two rows alike
        where one of them has no strap at the other's end.
        """
        for x in xs:
            self.via1(x, y)
        ends = list(xs) + list(span)
        self.rect("Metal2", min(ends) - VIA_PAD / 2, y - M2_WIDTH / 2, max(ends) + VIA_PAD / 2, y + M2_WIDTH / 2)

    def track(self, net, y, x0, x1):
        """Metal1 gate track segment, labelled as the net's pin."""
        self.pin(net, x0, y - HALF, x1, y + HALF)

    def poly_contact(self, x, y):
        half = POLY_PAD / 2
        self.rect("GatPoly", x - half, y - half, x + half, y + half)
        self.cont(x, y)

    def strap(self, x, y0, y1):
        """Contact column on a diffusion from y0 to y1, under a Metal1 strap."""
        room = y1 - y0 - 2 * tp.CONT_IN_ACTIV
        count = int((room + tp.CONT_SPACE) / (tp.CONT + tp.CONT_SPACE) + 1e-9)
        if count < 1:
            raise ValueError(f"{self.name}: no contact fits a diffusion {y1 - y0:.3f} um long")
        span = count * tp.CONT + (count - 1) * tp.CONT_SPACE
        first = tp.snap((y0 + y1 - span) / 2 + tp.CONT / 2)
        ys = [tp.snap(first + k * (tp.CONT + tp.CONT_SPACE)) for k in range(count)]
        for y in ys:
            self.cont(x, y)
        self.rect("Metal1", x - HALF, ys[0] - tp.CONT / 2 - tp.M1_ENDCAP, x + HALF, ys[-1] + tp.CONT / 2 + tp.M1_ENDCAP)
        return ys[0] - tp.CONT / 2 - tp.M1_ENDCAP, ys[-1] + tp.CONT / 2 + tp.M1_ENDCAP

    def line(self, x, y0, y1):
        """Vertical Metal1 line, 0.16 um wide."""
        self.rect("Metal1", x - HALF, min(y0, y1), x + HALF, max(y0, y1))

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    def strip(self, x0, y0, width, fingers, length=L):
        """Activ of shared-diffusion fingers, strapped on every diffusion.

        Returns the x centres of the fingers and of the diffusions. Gate
        poly below and above the Activ is the caller's.
        """
        total = 2 * tp.END_DIFF + fingers * length + (fingers - 1) * tp.INNER_DIFF
        self.rect("Activ", x0, y0, x0 + total, y0 + width)
        pitch = length + tp.INNER_DIFF
        gate_x = [tp.snap(x0 + tp.END_DIFF + length / 2 + k * pitch) for k in range(fingers)]
        diff_x = [tp.snap(x0 + tp.CONT_IN_ACTIV + tp.CONT / 2 + k * pitch) for k in range(fingers + 1)]
        for x in diff_x:
            self.strap(x, y0, y0 + width)
        return gate_x, diff_x

    def fingers(self, gate_x, y_low, y_high, length=L):
        for x in gate_x:
            self.rect("GatPoly", x - length / 2, y_low, x + length / 2, y_high)

    def gate_group(self, gate_x, strip_y, track_y, length=L):
        """Fingers joined by a bar below the strip, dropped to one track."""
        bar_low, bar_high = strip_y - BAR[0], strip_y - BAR[1]
        self.rect("GatPoly", min(gate_x) - length / 2, bar_low, max(gate_x) + length / 2, bar_high)
        middle = tp.snap(sum(gate_x) / len(gate_x))
        self.rect("GatPoly", middle - DROP / 2, track_y, middle + DROP / 2, bar_low)
        self.poly_contact(middle, track_y)
        return middle

    def nmos_strip(self, x0, width, groups, tracks):
        """NMOS strip of finger groups, each joined below and dropped to its track.

        groups holds one gate net for each finger; consecutive fingers of
        one net form a group. tracks maps each gate net to its track y.
        Returns the diffusion x centres.
        """
        gate_x, diff_x = self.strip(x0, STRIP_Y, width, len(groups))
        self.fingers(gate_x, STRIP_Y - BAR[1], STRIP_Y + width + tp.GATE_ENDCAP)
        start = 0
        for k in range(1, len(groups) + 1):
            if k == len(groups) or groups[k] != groups[start]:
                self.gate_group(gate_x[start:k], STRIP_Y, tracks[groups[start]])
                start = k
        return diff_x

    def tail(self, x0, width, length):
        """Tail source MNT, one long finger with its gate on the VBN track.

        Returns the x of its source and of its drain.
        """
        gate_x, diff_x = self.strip(x0, STRIP_Y, width, 1, length)
        self.fingers(gate_x, TRACK_TRUE, STRIP_Y + width + tp.GATE_ENDCAP, length)
        self.poly_contact(gate_x[0], TRACK_TRUE)
        self.track("VBN", TRACK_TRUE, gate_x[0] - length / 2 + 0.3, gate_x[0] + length / 2)
        return diff_x[0], diff_x[1]

    def pairs(self, strips, strip_x, vias):
        """Every pair strip, its straps added to vias by net, and the level tracks."""
        for name, source, (outer_gate, outer_drain), (inner_gate, inner_drain) in strips:
            gates = [outer_gate if k in OUTER else inner_gate for k in range(8)]
            diff_x = self.nmos_strip(strip_x[name], FINGER_W, gates, GATE_TRACKS)
            vias[source] += [diff_x[k] for k in SOURCES]
            vias[outer_drain] += [diff_x[k] for k in DRAIN_OUTER]
            vias[inner_drain] += [diff_x[k] for k in DRAIN_INNER]
        for level, (true, complement) in LEVELS.items():
            names = [name for name, *_ in strips if name.startswith(level)]
            x0 = strip_x[names[0]] - 0.3
            x1 = strip_x[names[-1]] + STRIP + 0.3
            self.track(true, GATE_TRACKS[true], x0, x1)
            self.track(complement, GATE_TRACKS[complement], x0, x1)

    # ------------------------------------------------------------------------
    # Loads, ties and rails
    # ------------------------------------------------------------------------

    def outputs(self, centre, rows, vias, alike=False):
        """The loads over centre, the Metal2 net rows and the output lines.

        rows names the net of each row from the bottom up. alike draws the
        Y and Y_N rows over the span of both outputs' straps. Returns the
        load drains (Y_N, Y), where the pin tabs go.
        """
        load_y_n, load_y = self.loads(centre)
        vias["Y_N"].append(load_y_n)
        vias["Y"].append(load_y)
        outputs = vias["Y"] + vias["Y_N"]
        for k, net in enumerate(rows):
            span = (min(outputs), max(outputs)) if alike and net in ("Y", "Y_N") else ()
            self.row(ROW_Y0 + k * ROW_PITCH, sorted(vias[net]), span)
        for net, x in (("Y_N", load_y_n), ("Y", load_y)):
            self.line(x, ROW_Y0 + rows.index(net) * ROW_PITCH, LOAD_Y[0] + 0.2)
        return load_y_n, load_y

    def loads(self, centre):
        """The two loads, Y_N left and Y right of a shared VDD source.

        Their gates are joined by a bar below the Activ and tied to the
        Metal2 VSS line. Returns the drain x centres (Y_N, Y).
        """
        x0 = tp.snap(centre - tp.END_DIFF - L - tp.INNER_DIFF / 2)
        gate_x, diff_x = self.strip(x0, LOAD_Y[0], LOAD_Y[1] - LOAD_Y[0], 2)
        self.fingers(gate_x, LOAD_BAR[1] - 0.05, LOAD_Y[1] + tp.GATE_ENDCAP)
        self.rect("GatPoly", gate_x[0] - L / 2, LOAD_BAR[0], gate_x[1] + L / 2, LOAD_BAR[1])
        contact_y = tp.snap((LOAD_BAR[0] + LOAD_BAR[1]) / 2)
        self.cont(diff_x[1], contact_y)
        self.line(diff_x[1], VSS_LINE, contact_y + tp.CONT / 2 + tp.M1_ENDCAP)
        self.via1(diff_x[1], VSS_LINE)
        self.line(diff_x[1], LOAD_Y[0] + 0.2, VDD_RAIL[0] + 0.1)
        self.load_psd = (x0 - PSD_PAST, x0 + 2 * tp.END_DIFF + 2 * L + tp.INNER_DIFF + PSD_PAST)
        self.rect("pSD", self.load_psd[0], LOAD_Y[0] - PSD_PAST, self.load_psd[1], LOAD_Y[1] + PSD_PAST)
        return diff_x[0], diff_x[2]

    def vss_line(self, x_from, centre):
        """Metal2 from a VSS strap left of the loads to their gates at centre.

        The line runs on across the Y output line, so that it crosses both
        output lines alike.
        """
        if x_from >= centre - PITCH:
            raise ValueError(f"{self.name}: the VSS strap must stand left of the loads")
        self.via1(x_from, VSS_LINE)
        self.rect("Metal2", x_from - VIA_PAD / 2, VSS_LINE - M2_WIDTH / 2,
                  centre + PITCH + VIA_PAD, VSS_LINE + M2_WIDTH / 2)

    def tab(self, net, x, side):
        """Pin tab of an output line at x, reaching away from the loads."""
        if side < 0:
            self.pin(net, x - HALF - TAB, PIN_Y - HALF, x + HALF, PIN_Y + HALF)
        else:
            self.pin(net, x - HALF, PIN_Y - HALF, x + HALF + TAB, PIN_Y + HALF)

    def finish(self):
        """Ties, rails, NWell, ThickGateOx and the boundary.

        The NWell is the third row's band, past the sides and the top edge
        as a row cell's, so that the nBuLay that the kit's deck grows inside
        a wide NWell also covers the ntap1's own. The ntap1 strips stand beside the loads at om_tap's height in the
        third row, one on each side where it is at least NTAP_LEAST long. A
        block drawn with no loads gets one strip between the NTAP_EDGE lines.
        Each tie is joined to its rail by a Metal1 plate that stays EDGE or
        NTAP_EDGE inside the sides, so that a row cell's Metal1 beside the
        block keeps M1.b from it.
        """
        width = self.width
        if self.has_loads and self.load_psd is None:
            raise ValueError(f"{self.name}: the loads are drawn before the ties")
        if not self.has_loads and self.load_psd is not None:
            raise ValueError(f"{self.name}: loads drawn in a block declared without loads")
        if self.has_loads:
            spans = [(NTAP_EDGE, tp.snap(self.load_psd[0] - tp.PSD_TO_NTAP)),
                     (tp.snap(self.load_psd[1] + tp.PSD_TO_NTAP), width - NTAP_EDGE)]
        else:
            spans = [(NTAP_EDGE, tp.snap(width - NTAP_EDGE))]
        spans = [(x0, x1) for x0, x1 in spans if x1 - x0 >= NTAP_LEAST - 1e-9]
        if not spans:
            where = "beside the loads" if self.has_loads else "across the third row"
            raise ValueError(f"{self.name}: no room for an ntap1 {where}")
        self.pcell("ptap1", EDGE, PTAP[0], w=f"{width - 2 * EDGE:.3f}u", l=f"{PTAP[1] - PTAP[0]:.3f}u")
        self.rect("Metal1", EDGE, VSS_RAIL[1] - HALF, width - EDGE, tp.snap(sum(PTAP) / 2))
        for x0, x1 in spans:
            self.pcell("ntap1", x0, NTAP[0], w=f"{x1 - x0:.3f}u", l=f"{NTAP[1] - NTAP[0]:.3f}u")
            self.rect("Metal1", x0, tp.snap(sum(NTAP) / 2), x1, VDD_RAIL[0] + HALF)
        self.pin("VSS", 0, VSS_RAIL[0], width, VSS_RAIL[1])
        self.pin("VDD", 0, VDD_RAIL[0], width, VDD_RAIL[1])
        self.rect("NWell", -tp.NWELL_PAST, NWELL_Y, width + tp.NWELL_PAST, HEIGHT + tp.NWELL_PAST)
        self.rect("ThickGateOx", 0, 0, width, HEIGHT)
        self.rect("prBoundary", 0, 0, width, HEIGHT)

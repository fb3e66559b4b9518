# ============================================================================
# om_cmlmaj3_bdd.py : BDD MCML voter layout generator
# ============================================================================
# mkdir -p build/run/gds/om_cmlmaj3_bdd/tmp && TMPDIR=$PWD/build/run/gds/om_cmlmaj3_bdd/tmp \
#     klayout -zz -r layout/om_cmlmaj3_bdd.py -rd out=build/gds/om_cmlmaj3_bdd.gds

from omvote import cmldraw as cd
from omvote import template as tp

FINGER_W    = 5.0           # 20 um in four fingers
TAIL_W      = 4.0           # MNT
TAIL_L      = 4.0
GAP         = 1.0           # Activ to Activ between strips
MIDDLE_GAP  = 2.2           # between C1 and C0, holds both output lines

# Every pair is one strip of eight fingers, outer device on fingers 1, 2,
# 7 and 8 and inner device on 3 to 6, around five shared source diffusions
# (common centroid), as in om_cmlmaj3_eds. Strip, source net, then gate and
# drain of the outer and the inner device. C0 is drawn the other way round
# from C1, so that each output takes one outer and one inner device of the
# C level.
STRIPS = [
    ("A",   "tail", ("A",   "n1"),  ("A_N", "n0")),
    ("B1",  "n1",   ("B",   "Y_N"), ("B_N", "u1")),
    ("B0",  "n0",   ("B",   "u0"),  ("B_N", "Y")),
    ("C1",  "u1",   ("C",   "Y_N"), ("C_N", "Y")),
    ("C0",  "u0",   ("C_N", "Y"),   ("C",   "Y_N")),
]
OUTER       = [0, 1, 6, 7]
DRAIN_OUTER = [1, 7]
DRAIN_INNER = [3, 5]
SOURCES     = [0, 2, 4, 6, 8]

# Metal2 net rows, bottom up
# Y_N and Y lie side by side between u1 and u0, which span the B and C
# strips of their own branch alike.
ROWS = ["tail", "n1", "n0", "u1", "Y_N", "Y", "u0"]

TRACKS = {"A": cd.TRACK_TRUE, "B": cd.TRACK_TRUE, "C": cd.TRACK_TRUE,
          "A_N": cd.TRACK_COMP, "B_N": cd.TRACK_COMP, "C_N": cd.TRACK_COMP}
GROUPS = {"A": ("A", "A_N"), "B": ("B", "B_N"), "C": ("C", "C_N")}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

strip_length = 2 * tp.END_DIFF + 8 * cd.L + 7 * tp.INNER_DIFF
tail_length  = 2 * tp.END_DIFF + TAIL_L
x = cd.SIDE + tail_length + GAP
strip_x = {}
for name, *_ in STRIPS:
    strip_x[name] = tp.snap(x)
    x += strip_length + (MIDDLE_GAP if name == "C1" else GAP)
centre = tp.snap(strip_x["C1"] + strip_length + MIDDLE_GAP / 2)
right  = strip_x["C0"] + strip_length + cd.SIDE
width  = tp.snap(tp.SITE_WIDTH * -(-right // tp.SITE_WIDTH))

voter = cd.Block("om_cmlmaj3_bdd", width)
vias  = {net: [] for net in ROWS}

# ----------------------------------------------------------------------------
# Tail source
# ----------------------------------------------------------------------------

source_x, drain_x, gate_x = voter.tail(cd.SIDE, TAIL_W, TAIL_L)
voter.track("VBN", cd.TRACK_TRUE, gate_x - TAIL_L / 2 + 0.3, gate_x + TAIL_L / 2)
voter.line(source_x, cd.VSS_RAIL[0], cd.VSS_LINE)
vias["tail"].append(drain_x)

# ----------------------------------------------------------------------------
# Switching pairs
# ----------------------------------------------------------------------------

for name, source, (outer_gate, outer_drain), (inner_gate, inner_drain) in STRIPS:
    gates = [outer_gate if k in OUTER else inner_gate for k in range(8)]
    diff_x = voter.nmos_strip(strip_x[name], FINGER_W, gates, TRACKS)
    vias[source] += [diff_x[k] for k in SOURCES]
    vias[outer_drain] += [diff_x[k] for k in DRAIN_OUTER]
    vias[inner_drain] += [diff_x[k] for k in DRAIN_INNER]

for level, (true, complement) in GROUPS.items():
    names = [name for name, *_ in STRIPS if name.startswith(level)]
    x0 = strip_x[names[0]] - 0.3
    x1 = strip_x[names[-1]] + strip_length + 0.3
    voter.track(true, TRACKS[true], x0, x1)
    voter.track(complement, TRACKS[complement], x0, x1)

# ----------------------------------------------------------------------------
# Loads, outputs and net rows
# ----------------------------------------------------------------------------

load_y_n, load_y = voter.loads(centre)
vias["Y_N"].append(load_y_n)
vias["Y"].append(load_y)
# Y_N has the first output drain (on B1) and Y the last (on C0). Both output
# rows are drawn over the span of the two, so that they have one length and
# cross the same straps; rows that end at their own last via leave the two
# outputs' wiring 5.8 % apart.
outputs = vias["Y"] + vias["Y_N"]
span = (min(outputs), max(outputs))
for k, net in enumerate(ROWS):
    voter.row(cd.ROW_Y0 + k * cd.ROW_PITCH, sorted(vias[net]), span if net in ("Y", "Y_N") else ())
for net, x in (("Y_N", load_y_n), ("Y", load_y)):
    voter.line(x, cd.ROW_Y0 + ROWS.index(net) * cd.ROW_PITCH, cd.LOAD_Y[0] + 0.2)
voter.tab("Y_N", load_y_n, -1)
voter.tab("Y", load_y, +1)
voter.vss_line(source_x, centre)

voter.finish()
voter.write(out)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import matrix  # noqa: E402
import ties  # noqa: E402

SRC_W, SRC_L = "3u", "3u"  # unit and reference source, sg13_lv_nmos: keep equal to xschem/dac_unit.sch
CAS_W, CAS_L = "3u", "0.45u"  # cascode, sg13_hv_nmos

# Layers (GDS number, datatype); labels use datatype 25 of their metal.
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
POLY, CONT = (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# source matrix: sites of one lv source each, rows read from the top
MPX, MPY = 4.2, 5.0
DRAIN_NETS = ["S5", "S4", "S3", "S2", "S1", "S0", "SR"]
DRAIN_Y = [-1.38, -0.92, -0.46, 0.0, 0.46, 0.92, 1.38]  # Metal3 drain tracks over every active row
GATE_Y, RAIL_Y = 2.0, -2.3  # gate contact row (VBN line) and VSS rail, about the site centre

# switch strips: a row of switches QP above the axis, QN mirrored below it, the cascodes on
# the axis; HBT cells abut at 6.7 um
COL = 6.7
YQ = 5.55  # switch centre from the axis, clear of the cascode's gate contacts
STRIP = 2 * (YQ + 3.78)
STRIPS = [[5] * 16, [5] * 16, [4] * 16, [None] + [3] * 8 + [2] * 4 + [1] * 2 + [0]]
# contact row on the side of the HBT's p+ ring that faces the axis, in the side's outer
# half so that the VSS line over it stands clear of the VCAS line
TIE_Y = YQ - 2.79
TIE_LIMIT = 20.0  # um from any n+ active to a contacted tie (LU.b)
BASE_Y = YQ - 1.3  # first base track (Metal3) over the base line; further tracks step to the axis
BASE_STEP = 0.5
S_Y = {1: [0.0], 2: [-0.25, 0.25], 3: [-0.5, 0.0, 0.5], 4: [-0.75, -0.25, 0.25, 0.75]}

# left to right: VSS trunk, matrix, VSS trunk, drain bus, Metal5 jumps, VCAS trunk, strips,
# OUTP and OUTN trunks, base joiners
X_BUS = 30.9  # clear of the matrix's right VSS trunk
X_JUMP = X_BUS + len(DRAIN_NETS) * 1.0 + 0.4
X_VCAS = X_JUMP + 0.9
X_TAP = X_VCAS + 1.0
X_COL0 = X_TAP + 2.5

# kit's Magic extraction rules, typical and high-end: sheet resistance (ohm/sq) and per via
SHEET = {"typical": {1: 0.110, 2: 0.088}, "high": {1: 0.135, 2: 0.103}}
VIA_OHM = {"typical": 9.0, "high": 20.0}
GM_ID = 6.2  # unit source at the typical corner


def load_kit():
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [tech, os.path.join(tech, "pycell4klayout-api/source/python")]
    import klayout.db as db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    return db


db = load_kit()
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_array")
pcell = {
    "npn": layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1}),
    "lv": layout.create_cell("nmos", "SG13_dev", {"w": SRC_W, "l": SRC_L, "ng": 1}),
    "hv": layout.create_cell("nmosHV", "SG13_dev", {"w": CAS_W, "l": CAS_L, "ng": 1}),
    "row_tap": layout.create_cell("ptap1", "SG13_dev", {"w": f"{7 * MPX - 0.4:.2f}u", "l": "0.5u"}),
    "strip_tap": layout.create_cell("ptap1", "SG13_dev", {"w": "0.5u", "l": "3u"}),
}


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*layer)).insert(shape)
    return shape


def place(name, x, y, rot=0, mirror=False):
    top.insert(db.DCellInstArray(pcell[name].cell_index(), db.DCplxTrans(1, rot, mirror, x, y)))


def vias(x, y, lo, hi, pads=()):
    """Single vias from Metal lo up to Metal hi at (x, y), with 0.4 um pads on the metals listed."""
    for n in range(lo, hi):
        box(VIA[n], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for n in pads:
        box(METAL[n], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_array(n, x1, y1, x2, y2):
    """Via n array filling the overlap (x1, y1)-(x2, y2) of its two metals, 0.05 um inside, at
    the 0.29 um spacing that arrays of more than three by three need."""
    pitch = 0.48
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    cols = max(1, int((x2 - x1 - 0.1 - 0.19) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.1 - 0.19) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (cols - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(cols):
        for j in range(rows):
            vx, vy = x0 + i * pitch, y0 + j * pitch
            box(VIA[n], vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)


def stack(lo, hi, x1, y1, x2, y2):
    """Via arrays from Metal lo to Metal hi over one rectangle, with every metal between drawn."""
    for n in range(lo, hi + 1):
        box(METAL[n], x1, y1, x2, y2)
    for n in range(lo, hi):
        via_array(n, x1, y1, x2, y2)


def contact(x, y):
    """A gate contact on a 0.45 x 0.42 poly pad, with a Metal1 pad."""
    box(POLY, x - 0.225, y - 0.21, x + 0.225, y + 0.21)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL[1], x - 0.2, y - 0.15, x + 0.2, y + 0.15)


def label(text, metal, x, y):
    top.shapes(layout.layer(METAL[metal][0], 25)).insert(db.DText(text, x, y))


# source matrix

grid = matrix.parse(matrix.PLACEMENT)
ROWS, COLS = len(grid), len(grid[0])


def site(row, col):
    return col * MPX, (ROWS // 2 - row) * MPY


M_LEFT, M_RIGHT = site(0, 0)[0] - MPX / 2, site(0, COLS - 1)[0] + MPX / 2
M_TOP, M_BOTTOM = site(0, 0)[1] + MPY / 2, site(ROWS - 1, 0)[1] - MPY / 2
VSS_LEFT = (M_LEFT - 2.5, M_LEFT - 0.5)
VSS_RIGHT = (M_RIGHT + 0.5, M_RIGHT + 2.5)


def source(x, y, net):
    """One lv source at site centre (x, y): source to the VSS rail, drain to its net's track,
    gate to the row's VBN line; net None is a dummy with every terminal at VSS."""
    place("lv", x - 1.84, y - 1.5)
    box(POLY, x - 0.225, y + 1.5, x + 0.225, y + GATE_Y)
    contact(x, y + GATE_Y)
    box(METAL[1], x - 1.77, y + RAIL_Y, x - 1.61, y - 1.5)
    if net is None:
        box(METAL[1], x + 1.61, y + RAIL_Y, x + 1.77, y - 1.5)
        box(METAL[1], x - 1.77, y + 1.5, x - 1.61, y + GATE_Y + 0.15)
        box(METAL[1], x - 1.77, y + GATE_Y - 0.15, x, y + GATE_Y + 0.15)
        return
    ty = y + DRAIN_Y[DRAIN_NETS.index(net)]
    box(METAL[1], x + 1.585, ty - 0.145, x + 1.795, ty + 0.145)
    vias(x + 1.69, ty, 1, 3)
    box(METAL[2], x + 1.5, ty - 0.19, x + 1.88, ty + 0.19)


NET = {str(k): f"S{k}" for k in range(6)} | {"r": "SR", "d": None}
active_rows = [r for r in range(ROWS) if any(NET[c] for c in grid[r])]
sources = {}  # (row, col): net, for the VSS estimate
for r in range(ROWS):
    x0, y = site(r, 0)
    place("row_tap", M_LEFT + 0.2, y + RAIL_Y - 0.25)
    box(METAL[1], VSS_LEFT[0], y + RAIL_Y - 0.25, VSS_RIGHT[1], y + RAIL_Y + 0.25)
    box(METAL[2], VSS_LEFT[0], y + RAIL_Y - 0.25, VSS_RIGHT[1], y + RAIL_Y + 0.25)
    for c in range(COLS):
        x = site(r, c)[0]
        via_array(1, x - MPX / 2 + 0.3, y + RAIL_Y - 0.25, x + MPX / 2 - 0.3, y + RAIL_Y + 0.25)
        source(x, y, NET[grid[r][c]])
        if NET[grid[r][c]]:
            sources[(r, c)] = NET[grid[r][c]]
    if r in active_rows:
        act = [site(r, c)[0] for c in range(COLS) if NET[grid[r][c]]]
        box(METAL[1], min(act) - 0.8, y + GATE_Y - 0.15, max(act) + 0.2, y + GATE_Y + 0.15)
        # VBN leaves over the left dummy on Metal2 to its Metal4 trunk
        vias(min(act) - 0.6, y + GATE_Y, 1, 2)
        box(METAL[2], x0 - 0.2, y + GATE_Y - 0.15, min(act) - 0.4, y + GATE_Y + 0.15)
        vias(x0, y + GATE_Y, 2, 4, pads=[3])
        for net, dy in zip(DRAIN_NETS, DRAIN_Y):
            end = X_BUS + DRAIN_NETS.index(net) * 1.0
            box(METAL[3], M_LEFT, y + dy - 0.12, end + 0.2, y + dy + 0.12)
            vias(end, y + dy, 3, 4)

# closing rail above the top row, so every row has a tap on both sides
y_close = site(0, 0)[1] + MPY + RAIL_Y
place("row_tap", M_LEFT + 0.2, y_close - 0.25)
for n in (1, 2):
    box(METAL[n], VSS_LEFT[0], y_close - 0.25, VSS_RIGHT[1], y_close + 0.25)
via_array(1, M_LEFT + 0.2, y_close - 0.25, M_RIGHT - 0.2, y_close + 0.25)
V_TOP, V_BOTTOM = y_close + 0.25, site(ROWS - 1, 0)[1] + RAIL_Y - 0.25
for x1, x2 in (VSS_LEFT, VSS_RIGHT):
    stack(1, 2, x1, V_BOTTOM, x2, V_TOP)
rows_y = [site(r, 0)[1] for r in active_rows]
box(METAL[4], site(0, 0)[0] - 0.4, min(rows_y) + GATE_Y - 0.2, site(0, 0)[0] + 0.4, V_TOP)


# switch strips

def axis(i):
    return (len(STRIPS) / 2 - 0.5 - i) * STRIP


def column_x(j):
    return X_COL0 + j * COL


def switch_column(name, x, ya, source_y):
    """Switch pair and cascode of one unit at column x about the strip axis ya."""
    place("npn", x, ya + YQ)
    place("npn", x, ya - YQ, 0, True)
    # the PCell leaves its p+ ring uncontacted; the side facing the axis is contacted here,
    # under the strip's VSS line, so every column carries its own tie
    for s in (1, -1):
        for k in range(-8, 9):
            box(CONT, x + 0.36 * k - 0.08, ya + s * TIE_Y - 0.08, x + 0.36 * k + 0.08, ya + s * TIE_Y + 0.08)
    place("hv", x - 0.98, ya - 1.5)
    cascode_gates.append(db.DBox(x - 0.64, ya - 1.5, x - 0.19, ya + 1.5))
    # gate contacts at both ends, to the VCAS lines above and below the axis
    for s in (1, -1):
        box(POLY, x - 0.64, ya + s * 1.5, x - 0.19, ya + s * 2.0)
        contact(x - 0.415, ya + s * 2.0)
    # E: both emitters and the cascode's drain on one Metal2 stub
    box(METAL[2], x - 0.15, ya - YQ, x + 0.15, ya + YQ)
    box(METAL[1], x - 0.2, ya - 0.15, x + 0.2, ya + 0.15)
    vias(x, ya, 1, 2)
    label(f"{name}/e", 2, x, ya + 3.0)
    # S: the cascode's source to its bit's drain line
    box(METAL[1], x - 0.935, ya + source_y - 0.145, x - 0.725, ya + source_y + 0.145)
    vias(x - 0.83, ya + source_y, 1, 3)
    box(METAL[2], x - 1.02, ya + source_y - 0.19, x - 0.64, ya + source_y + 0.19)


cascode_gates = []
units = []  # (strip, column, name, bit of the base lines, bit of the source line)
count = {}
for i, bits in enumerate(STRIPS):
    for j, bit in enumerate(bits):
        if bit is None:
            continue
        n = count.setdefault(bit, 0)
        count[bit] += 1
        units.append((i, j, f"xb{bit}_{n}", bit, bit))

# the output trunks stand 6.8 um clear of the last column, beyond the reach of the
# extraction's coupling from its emitter node, which saw the nearer OUTP trunk only
X_OUTP = column_x(len(STRIPS[0]) - 1) + COL / 2 + 6.8
X_OUTN = X_OUTP + 2.8
X_JOIN = X_OUTN + 2.8
base_tracks = {}  # (bit, side): [(y, x of its start)]
base_shapes = []
drain_y = {}  # source bit: y of its drain lines in the strips
for i, bits in enumerate(STRIPS):
    ya = axis(i)
    strip_units = [u for u in units if u[0] == i]
    source_bits = sorted({u[4] for u in strip_units}, reverse=True)
    s_y = dict(zip(source_bits, S_Y[len(source_bits)]))
    for src, dy in s_y.items():
        drain_y.setdefault(src, []).append(ya + dy)
    for _, j, name, base, src in strip_units:
        switch_column(name, column_x(j), ya, s_y[src])

    # base lines: one Metal1 line per run of one bit over the base strips, led to a Metal3
    # track from the run's right end
    runs = []
    for _, j, name, base, src in strip_units:
        if runs and runs[-1][0] == base and runs[-1][2] == j - 1:
            runs[-1][2] = j
        else:
            runs.append([base, j, j])
    for t, (base, first, last) in enumerate(sorted(runs, key=lambda run: -run[2])):
        x1, x2 = column_x(first) - 0.975, column_x(last) + 0.975
        xv = column_x(last) + 0.6
        for s in (1, -1):
            yl = ya + s * (YQ - 1.02)
            base_shapes.append(box(METAL[1], x1, yl, x2, ya + s * (YQ - 1.55)))
            yt = ya + s * (BASE_Y - t * BASE_STEP)
            vias(xv, ya + s * BASE_Y, 1, 2)
            base_shapes.append(box(METAL[2], xv - 0.19, ya + s * (BASE_Y + 0.19), xv + 0.19, yt - s * 0.19))
            vias(xv, yt, 2, 3)
            base_tracks.setdefault((base, s), []).append((yt, xv))

    # collector lines to the output trunks, VCAS lines to their trunk
    x_first = column_x(0) - 0.975
    for s, trunk in ((1, X_OUTP), (-1, X_OUTN)):
        y1, y2 = ya + s * (YQ + 1.01), ya + s * (YQ + 1.71)
        box(METAL[1], x_first, y1, trunk + 1.0, y2)
        stack(1, 4, trunk - 1.0, y1, trunk + 1.0, y2)
        vc = ya + s * 2.0
        box(METAL[1], X_VCAS - 0.5, vc - 0.15, column_x(len(bits) - 1), vc + 0.15)
        via_array(1, X_VCAS - 0.5, vc - 0.15, X_VCAS + 0.5, vc + 0.15)

    # drain lines along the axis, over the VCAS trunk to Metal5 and the drain bus
    # jumps staggered, since lines 0.5 um apart leave no room for two Metal4 pads side by side
    for n, (src, dy) in enumerate(s_y.items()):
        y, xj = ya + dy, X_JUMP + (n % 2) * 0.7
        last = max(column_x(u[1]) for u in strip_units if u[4] == src)
        box(METAL[3], xj - 0.2, y - 0.12, last - 0.6, y + 0.12)
        vias(xj, y, 3, 5, pads=[4])
        bus = X_BUS + DRAIN_NETS.index(f"S{src}") * 1.0
        box(METAL[5], bus - 0.2, y - 0.13, xj + 0.2, y + 0.13)
        vias(bus, y, 4, 5)

    # substrate ties: the tap at the strip's left end and the rings' contacts, each fed
    # from the matrix's right VSS trunk on Metal1
    place("strip_tap", X_TAP - 0.25, ya - 1.5)
    box(METAL[1], VSS_RIGHT[0], ya - 0.2, X_TAP + 0.08, ya + 0.2)
    x_end = column_x(len(bits) - 1) + 3.05
    for s in (1, -1):
        box(METAL[1], VSS_RIGHT[0], ya + s * (TIE_Y - 0.17), x_end, ya + s * (TIE_Y + 0.17))

S_TOP, S_BOTTOM = axis(0) + STRIP / 2, axis(len(STRIPS) - 1) - STRIP / 2
box(METAL[2], X_VCAS - 0.5, axis(len(STRIPS) - 1) - 2.15, X_VCAS + 0.5, axis(0) + 2.15)
for x in (X_OUTP, X_OUTN):
    box(METAL[4], x - 1.0, S_BOTTOM + 1.5, x + 1.0, S_TOP - 1.5)

# drain bus: one Metal4 line per net from the lowest to the highest row or strip it serves
TOP = max(M_TOP, S_TOP, V_TOP)
for n, net in enumerate(DRAIN_NETS):
    x = X_BUS + n * 1.0
    ys = [site(r, 0)[1] + DRAIN_Y[n] for r in active_rows]
    ys += drain_y.get(int(net[1]), []) if net != "SR" else []
    y2 = TOP if net == "SR" else max(ys) + 0.3
    box(METAL[4], x - 0.3, min(ys) - 0.3, x + 0.3, y2)

# base tracks to the right edge, joined across strips on Metal4
labels = []
join = 0
for (bit, s), tracks in sorted(base_tracks.items(), key=lambda item: (-item[0][0], -item[0][1])):
    pin = ("BP" if s == 1 else "BN") + str(bit)
    xj = X_JOIN + join * 0.9
    for yt, xv in tracks:
        base_shapes.append(box(METAL[3], xv - 0.2, yt - 0.13, xj + 0.3, yt + 0.13))
    if len(tracks) > 1:
        ys = [yt for yt, _ in tracks]
        base_shapes.append(box(METAL[4], xj - 0.25, min(ys) - 0.25, xj + 0.25, max(ys) + 0.25))
        for yt in ys:
            vias(xj, yt, 3, 4)
        join += 1
    labels.append((pin, 3, xj, tracks[0][0]))

mid = (S_TOP + S_BOTTOM) / 2
labels += [("OUTP", 4, X_OUTP, mid), ("OUTN", 4, X_OUTN, mid), ("VCAS", 2, X_VCAS, axis(0)),
           ("VBN", 4, site(0, 0)[0], V_TOP - 0.5), ("SR", 4, X_BUS + 6 * 1.0, TOP - 0.5),
           ("VSS", 2, sum(VSS_LEFT) / 2, V_BOTTOM + 1.0), ("VSS", 2, sum(VSS_RIGHT) / 2, V_BOTTOM + 1.0)]
for text, metal, x, y in labels:
    label(text, metal, x, y)

GDS = "build/gds/dac_array.gds"
os.makedirs("build/gds", exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print(f"dac_array: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")

# gradients on the matrix, against the same sites filled row by row
print()
for line in matrix.table(matrix.PLACEMENT, MPX, MPY):
    print(line)

# base lines over gates: the shapes drawn for the base nets against the gate areas
def database(shape):
    return db.Box(round(shape.left / layout.dbu), round(shape.bottom / layout.dbu),
                  round(shape.right / layout.dbu), round(shape.top / layout.dbu))


base = db.Region()
for shape in base_shapes:
    base.insert(database(shape))


def covered(gates):
    return sum(not (db.Region(database(gate)) & base).is_empty() for gate in gates)


source_gates = [db.DBox(x - 1.5, y - 1.5, x + 1.5, y + 1.5)
                for (x, y) in (site(r, c) for r, c in sources)]
print()
print(f"base lines over gates: {covered(source_gates)} of {len(source_gates)} matched source gates, "
      f"{covered(cascode_gates)} of {len(cascode_gates)} cascode gates")


# VSS drop: Metal1 and Metal2 of the rails and trunks, joined by their via1 arrays; each
# source draws its current from its row's rail, and the pins are the trunks' lower ends
def vss_drop(sheet, via_ohm, current=15.9e-6):
    rail_rows = [-1] + list(range(ROWS))
    rail_y = {r: (y_close if r < 0 else site(r, 0)[1] + RAIL_Y) for r in rail_rows}
    xs = [sum(VSS_LEFT) / 2] + [site(0, c)[0] for c in range(COLS)] + [sum(VSS_RIGHT) / 2]
    keys = ["L"] + list(range(COLS)) + ["R"]
    resistors = []
    for r in rail_rows:
        for metal in (1, 2):
            for a, b, xa, xb in zip(keys, keys[1:], xs, xs[1:]):
                resistors.append(((metal, r, a), (metal, r, b), sheet[metal] * (xb - xa) / 0.5))
        for c in range(COLS):
            resistors.append(((1, r, c), (2, r, c), via_ohm / int((MPX - 0.6 - 0.29) / 0.48 + 1)))
    trunk_width = VSS_LEFT[1] - VSS_LEFT[0]
    for side in ("L", "R"):
        for ra, rb in zip(rail_rows, rail_rows[1:]):
            length = rail_y[ra] - rail_y[rb]
            vias = int((trunk_width - 0.39) / 0.48 + 1) * int((length - 0.39) / 0.48 + 1)
            for metal in (1, 2):
                resistors.append(((metal, ra, side), (metal, rb, side), sheet[metal] * length / trunk_width))
            resistors.append(((1, rb, side), (2, rb, side), via_ohm / vias))
    currents = {(1, r, c): current for r, c in sources}
    volts = matrix.node_voltages(resistors, currents, [(2, ROWS - 1, "L"), (2, ROWS - 1, "R")])
    drop = {key: volts[(1, key[0], key[1])] for key in sources}
    units = [v for key, v in drop.items() if sources[key] != "SR"]
    refs = [v for key, v in drop.items() if sources[key] == "SR"]
    # the drop as a gradient on the sources' currents, in the matrix module's coordinates
    centre = site(ROWS // 2, COLS // 2)[0]
    gradient = lambda x, y: -GM_ID * drop[(ROWS // 2 - round(y / MPY), round((x + centre) / MPX))]
    dnl, inl = matrix.linearity(matrix.levels(matrix.PLACEMENT, gradient, MPX, MPY))
    return max(drop.values()), max(units) - min(units), sum(units) / len(units), sum(refs) / len(refs), inl


print()
print("VSS drop across the matrix, hand estimate from the kit's sheet and via resistances "
      f"at {15.9:.1f} uA a source:")
for corner, sheet, via_ohm in (("typical", SHEET["typical"], VIA_OHM["typical"]),
                               ("high-end", SHEET["high"], VIA_OHM["high"])):
    worst, spread, unit_mean, ref_mean, inl = vss_drop(sheet, via_ohm)
    gain = 100 * GM_ID * (ref_mean - unit_mean)
    print(f"  {corner:<9} largest {1e3 * worst:.3f} mV, spread over units {1e3 * spread:.3f} mV, "
          f"units {1e3 * unit_mean:.3f} mV, references {1e3 * ref_mean:.3f} mV")
    print(f"  {'':<9} units less references {1e3 * (unit_mean - ref_mean):+.3f} mV against 0.5 mV at most, "
          f"{gain:+.3f} % of gain and {inl:.5f} LSB of INL at gm/ID {GM_ID}")


# substrate ties, measured on the flattened shapes of the GDS as written
drawn = db.Layout()
drawn.read(GDS)
flat = drawn.top_cell()


def drawn_boxes(layer):
    index = drawn.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(flat.begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
    if any(not polygon.is_box() for polygon in region.each()):
        raise SystemExit(f"dac_array.py: layer {layer} has shapes that are not Manhattan")
    return [(b.left * drawn.dbu, b.bottom * drawn.dbu, b.right * drawn.dbu, b.top * drawn.dbu)
            for b in (polygon.bbox() for polygon in region.each())]


kit_layers = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Cont": CONT}
kit_layers |= {f"Metal{n}": layer for n, layer in METAL.items()}
kit_layers |= {f"Via{n}": layer for n, layer in VIA.items()}
drawn_layers = {name: drawn_boxes(layer) for name, layer in kit_layers.items()}
drawn_labels = []
for n, (number, _) in METAL.items():
    index = drawn.find_layer(number, 25)
    for shape in ([] if index is None else flat.shapes(index).each()):
        if shape.is_text():
            drawn_labels.append((shape.text_string, f"Metal{n}", shape.text_dpos.x, shape.text_dpos.y))
try:
    worst, where = ties.farthest(drawn_layers, drawn_labels, "VSS")
except ties.TieError as error:
    raise SystemExit(f"dac_array.py: substrate ties: {error}")
print()
print(f"substrate ties: largest distance from n+ active to a contacted VSS tie {worst:.2f} um "
      f"against {TIE_LIMIT:g} um at most ({'met' if worst <= TIE_LIMIT else 'missed'}), "
      f"at the n+ active centred at ({(where[0] + where[2]) / 2:.2f}, {(where[1] + where[3]) / 2:.2f}) um")

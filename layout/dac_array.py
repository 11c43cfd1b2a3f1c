import os
import sys

# every unit is drawn alike, QN turned by 180 degrees against QP; OUTN and each BN
# line are OUTP and its BP line turned by 180 degrees about the centre, so the P and N
# lines have equal length
SRC_W, SRC_L = "3u", "3u"  # unit source M1, sg13_lv_nmos: keep equal to xschem/dac_unit.sch
CAS_W, CAS_L = "3u", "0.45u"  # cascode M2, sg13_hv_nmos

# Sites from the top row down; a digit is the bit of a unit, d a dummy. Point-symmetric about
# the centre, so every bit has its centroid there.
PLACEMENT = """
d d d d d d d d d d d
d 5 4 5 3 5 3 5 4 5 d
d 4 5 2 5 4 5 2 5 4 d
d 5 3 5 4 5 4 5 3 5 d
d 5 4 5 1 0 1 5 4 5 d
d 5 3 5 4 5 4 5 3 5 d
d 4 5 2 5 4 5 2 5 4 d
d 5 4 5 3 5 3 5 4 5 d
d d d d d d d d d d d
"""

# Layers (GDS number, datatype); labels use datatype 25 of their metal.
POLY, CONT = (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# Unit (um, about the unit's origin, the centre of its HBT pair) and array pitch.
PX, PY = 13.4, 13.0
DX, DY = 3.35, 0.225  # QP at (-DX, -DY), QN at (DX, DY) turned by 180 degrees
BASE_Y = 1.365  # QP's base pin at y = -BASE_Y, QN's at +BASE_Y; collectors at -/+0.905
OUT_Y = 2.3  # OUTP track at +OUT_Y, OUTN at -OUT_Y (Metal3)
# BPk's column track (Metal4) at x = -TRACK_X[k], BNk's at +TRACK_X[k]. Bits 2, 1 and 0 share a
# place, since no column holds two of them; the tracks of a column lie 1.68 um apart or more.
TRACK_X = {5: 2.78, 4: 4.47, 3: 6.15, 2: 1.1, 1: 1.1, 0: 1.1}
ACT_Y = -7.3  # bottom of the source and cascode active
HV_X, LV_X = -0.98, -5.4  # PCell origins: cascode drain strip at x = 0, source to its left
GATE_Y = -7.75  # gate contacts
# Metal3 row lines: VBN halfway between OUTN above and the next row's OUTP below, between two
# VCAS lines, so that each output track has the same neighbours; VSS on Metal1
LINES = {"VBN": [-6.5], "VCAS": [-4.75, -8.25]}
VSS_Y = -8.7
TRUNK_Y, TRUNK_PITCH = 56.6, 1.2  # Metal5 base trunks, BP above the array, BN below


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
    "tap": layout.create_cell("ptap1", "SG13_dev", {"w": "11u", "l": "0.5u"}),
}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, x, y, rot=0):
    top.insert(db.DCellInstArray(pcell[name].cell_index(), db.DCplxTrans(1, rot, False, x, y)))


def vias(x, y, lo, hi, pads=()):
    """Vias from Metal lo up to Metal hi at (x, y), with 0.4 um pads on the metals listed."""
    for n in range(lo, hi):
        box(VIA[n], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for n in pads:
        box(METAL[n], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact(x, y, w, h):
    """A gate contact on a poly pad of w x h below a gate, with a Metal1 pad."""
    box(POLY, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL[1], x - 0.2, y - 0.15, x + 0.2, y + 0.15)


def label(text, metal, x, y):
    top.shapes(layout.layer(METAL[metal][0], 25)).insert(db.DText(text, x, y))


def unit(name, x, y, bit):
    """One unit at (x, y): devices and local wiring. bit is None for a dummy. Its nodes E and S1
    are labelled with the schematic's names, which the extracted netlist then keeps."""
    place("npn", x - DX, y - DY)
    place("npn", x + DX, y + DY, 180)
    place("hv", x + HV_X, y + ACT_Y)
    place("lv", x + LV_X, y + ACT_Y)
    place("tap", x - 5.5, y + VSS_Y - 0.25)  # substrate tie under the VSS rail
    # E: both emitters (Metal2 of the PCells) joined and led down to the cascode's drain
    box(METAL[2], x - DX, y - 0.4, x + DX, y + 0.4)
    box(METAL[2], x - 0.2, y + 0.4, x + 0.2, y + ACT_Y + 2.9)
    box(METAL[1], x - 0.2, y + ACT_Y + 2.85, x + 0.2, y + ACT_Y + 3.5)
    vias(x, y + ACT_Y + 3.175, 1, 2)
    # S1: cascode source to the source's drain; the source's own source to the VSS rail
    box(METAL[1], x + HV_X + 0.23, y + ACT_Y + 2.9, x + LV_X + 3.45, y + ACT_Y + 3.2)
    label(f"{name}/e", 2, x, y)
    label(f"{name}/s1", 1, x + (HV_X + 0.23 + LV_X + 3.45) / 2, y + ACT_Y + 3.05)
    box(METAL[1], x + LV_X + 0.07, y + VSS_Y, x + LV_X + 0.23, y + ACT_Y)
    box(METAL[1], x - PX / 2, y + VSS_Y - 0.3, x + PX / 2, y + VSS_Y + 0.3)
    # gates: the cascode's to the VCAS line, the source's to the VBN line (a dummy's to VSS)
    hv_gate, lv_gate = x + HV_X + 0.565, x + LV_X + 1.84
    contact(hv_gate, y + GATE_Y, 0.45, 0.42)
    contact(lv_gate, y + GATE_Y, 0.45, 0.42)
    box(POLY, x + HV_X + 0.34, y + ACT_Y - 0.1, x + HV_X + 0.79, y + GATE_Y)
    box(POLY, x + LV_X + 0.34, y + ACT_Y - 0.1, x + LV_X + 3.34, y + GATE_Y + 0.1)
    gates = [(hv_gate, LINES["VCAS"][1])] + [(lv_gate, LINES["VBN"][0])] * (bit is not None)
    for gx, ly in gates:
        vias(gx, y + GATE_Y, 1, 2)
        box(METAL[2], gx - 0.2, y + min(ly, GATE_Y) - 0.2, gx + 0.2, y + max(ly, GATE_Y) + 0.2)
        vias(gx, y + ly, 2, 3)
    if bit is None:
        box(METAL[1], lv_gate - 0.2, y + VSS_Y, lv_gate + 0.2, y + GATE_Y)
    # collectors up (QP) and down (QN) to the output tracks
    for s in (1, -1):
        vias(x - s * DX, y + s * 0.905, 1, 2)
        box(METAL[2], x - s * DX - 0.2, y + s * 0.785, x - s * DX + 0.2, y + s * (OUT_Y + 0.3))
        vias(x - s * DX, y + s * OUT_Y, 2, 3)
    if bit is None:  # bases to the VSS rail
        for s in (1, -1):
            yb = y - s * BASE_Y
            box(METAL[1], x - s * 4.0, yb - 0.12, x - s * 5.3, yb + 0.12)
            vias(x - s * 5.1, yb, 1, 2)
            box(METAL[2], x - s * 4.9, yb + 0.2, x - s * 5.3, y + VSS_Y - 0.2)
            vias(x - s * 5.1, y + VSS_Y, 1, 2)


def base_stub(x, y, s, track_x):
    """Base of QP (s = 1) or QN (s = -1) of the unit at (x, y) to the Metal4 track at track_x."""
    yb = y - s * BASE_Y
    pin_x = x - s * DX
    vias(pin_x, yb, 1, 3)
    box(METAL[2], pin_x - 0.35, yb - 0.12, pin_x + 0.35, yb + 0.12)
    box(METAL[3], min(pin_x, track_x) - 0.2, yb - 0.2, max(pin_x, track_x) + 0.2, yb + 0.2)
    vias(track_x, yb, 3, 4)


def site(row, col):
    return (col - 5) * PX, (4 - row) * PY


rows = [line.split() for line in PLACEMENT.strip().splitlines()]
count, sites = {}, []  # (name, row, col, bit of the base lines it is wired to, None for a dummy)
for r, line in enumerate(rows):
    for c, ch in enumerate(line):
        n = count.setdefault(ch, 0)
        count[ch] += 1
        sites.append((f"xd{n}", r, c, None) if ch == "d" else (f"xb{ch}_{n}", r, c, int(ch)))
units = [one for one in sites if one[3] is not None]
for name, r, c, k in sites:
    unit(name, *site(r, c), k)


def route():
    """Base column tracks and trunks, output and bias row lines, edge trunks; returns label places."""
    tracks = {}  # (bit, col): y of the units it serves
    for name, r, c, k in units:
        x, y = site(r, c)
        base_stub(x, y, 1, x - TRACK_X[k])
        base_stub(x, y, -1, x + TRACK_X[k])
        tracks.setdefault((k, c), []).append(y)
    labels = []
    for k in range(6):
        ty = TRUNK_Y + TRUNK_PITCH * (5 - k)
        xs = []
        for (bit, c), ys in tracks.items():
            if bit == k:
                x = site(0, c)[0]
                xs.append(x)
                box(METAL[4], x - TRACK_X[k] - 0.2, min(ys) - BASE_Y - 0.2, x - TRACK_X[k] + 0.2, ty + 0.3)
                box(METAL[4], x + TRACK_X[k] - 0.2, max(ys) + BASE_Y + 0.2, x + TRACK_X[k] + 0.2, -ty - 0.3)
                vias(x - TRACK_X[k], ty, 4, 5)
                vias(x + TRACK_X[k], -ty, 4, 5)
        for s in (1, -1):
            box(METAL[5], min(xs) - s * TRACK_X[k] - 0.3, s * ty - 0.3, max(xs) - s * TRACK_X[k] + 0.3, s * ty + 0.3)
        labels += [(f"BP{k}", 5, (min(xs) + max(xs)) / 2 - TRACK_X[k], ty),
                   (f"BN{k}", 5, (min(xs) + max(xs)) / 2 + TRACK_X[k], -ty)]
    # row lines between trunks at both edges: OUTP to the left one, OUTN to the right one
    ys = [site(r, 0)[1] for r in range(len(rows))]
    edge = len(rows[0]) * PX / 2
    trunks = [("OUT", 2.0), ("VBN", 1.0), ("VCAS", 1.0), ("VSS", 2.0)]
    tx, x = {}, edge + 0.8
    for name, w in trunks:
        tx[name] = (x, x + w)
        x += w + 0.8
    for y in ys:
        box(METAL[3], -tx["OUT"][1], y + OUT_Y - 0.3, edge - PX / 2 - DX + 0.2, y + OUT_Y + 0.3)
        box(METAL[3], tx["OUT"][1], y - OUT_Y + 0.3, -edge + PX / 2 + DX - 0.2, y - OUT_Y - 0.3)
        for name, lys in LINES.items():
            for ly in lys:
                box(METAL[3], -tx[name][1], y + ly - 0.2, tx[name][1], y + ly + 0.2)
        box(METAL[1], -tx["VSS"][1], y + VSS_Y - 0.3, tx["VSS"][1], y + VSS_Y + 0.3)
        for s in (1, -1):
            vias(s * sum(tx["VSS"]) / 2, y + VSS_Y, 1, 4, pads=[2, 3])
    spans = {"OUT": (min(ys) + OUT_Y - 0.3, max(ys) + OUT_Y + 0.3), "VSS": (min(ys) + VSS_Y - 0.3, max(ys) + VSS_Y + 0.3)}
    spans |= {name: (min(ys) + min(lys) - 0.2, max(ys) + max(lys) + 0.2) for name, lys in LINES.items()}
    for name, (y1, y2) in spans.items():
        box(METAL[4], -tx[name][0], y1, -tx[name][1], y2)
        if name == "OUT":
            box(METAL[4], tx[name][0], -y1, tx[name][1], -y2)
        else:
            box(METAL[4], tx[name][0], y1, tx[name][1], y2)
    for name, lys in LINES.items():
        for y in ys:
            for ly in lys:
                for s in (1, -1):
                    vias(s * sum(tx[name]) / 2, y + ly, 3, 4)
    for y in ys:
        vias(-sum(tx["OUT"]) / 2, y + OUT_Y, 3, 4)
        vias(sum(tx["OUT"]) / 2, y - OUT_Y, 3, 4)
    mid = lambda name: sum(spans[name]) / 2
    labels += [("OUTP", 4, -sum(tx["OUT"]) / 2, mid("OUT")), ("OUTN", 4, sum(tx["OUT"]) / 2, -mid("OUT"))]
    labels += [(name, 4, -sum(tx[name]) / 2, mid(name)) for name in ("VBN", "VCAS", "VSS")]
    return labels


for text, metal, x, y in route():
    label(text, metal, x, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/dac_array.gds")
bbox = top.dbbox()
print(f"dac_array: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")

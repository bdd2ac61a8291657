"""Draws slicer_core (circuits/slicer_core.sp): the trim DAC's sinks and switches, then the comparator.

    $PYTHON_EXE layout/slicer_core.py build/gds/slicer_core.gds

Every device is a kit PCell (SG13_dev), made one at a time; the script draws the straight wires and
vias of this one cell. Metal1 for device stripes and tap rails, Metal2 for horizontal straps and
buses, Metal3 for vertical spines, Metal4 for the few crossings. Sizes are in the tables below.
"""

import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PDK, PDK + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# ---------------------------------------------------------------------------------------------
# Devices (w total, l, ng), one line each, as in circuits/comparator.sp and circuits/trim_dac.sp
# ---------------------------------------------------------------------------------------------
COMPARATOR = {
    "tail": ("nmos", 8.0, 0.13, 8),
    "in": ("nmos", 6.0, 0.5, 4),      # each of xin1, xin2; drawn as 2 segments of ng/2, ABBA
    "sw": ("nmos", 4.0, 0.13, 4),
    "pre": ("pmos", 3.0, 0.13, 3),
    "eq": ("pmos", 1.0, 0.13, 1),
    "pd": ("pmos", 0.5, 0.13, 1),     # d1, d2 precharge
    "ctl": ("pmos", 1.0, 0.13, 1),
    "mid": ("nmos", 3.0, 0.13, 3),
    "ln": ("nmos", 3.0, 0.13, 3),
    "lp": ("pmos", 6.0, 0.13, 6),
    "ltail": ("pmos", 12.0, 0.13, 12),
    "ckn": ("nmos", 1.0, 0.13, 1),
    "ckp": ("pmos", 0.5, 0.13, 1),
}
UNIT_W, UNIT_L, HALF_W, SWITCH_W = 0.4, 3.0, 0.185, 0.15  # trim_dac.py's unit, half unit, switch per unit
INV_N, INV_P = (0.3, 0.13, 1), (0.6, 0.13, 1)             # the complements
CLKINV_N, CLKINV_P = (1.0, 0.13, 1), (2.0, 0.13, 2)        # the DAC's own CLKB

# DAC columns from the array's edge to its centre; the twins, mirror copies, continue from the
# centre outwards, so the largest bits sit in the middle above their sinks.
# (name, units, gate of the FN switch, gate of the FP switch, the same for the twin)
COLUMNS = [("b", 1, "VDDL", "VSS", "VSS", "VDDL"),
           ("a", 1, "SRCH", "SRCHB", "SRCHB", "SRCH"),
           ("0", 1, "T0B", "T0", "T0", "T0B"),
           ("1", 2, "T1B", "T1", "T1", "T1B"),
           ("2", 4, "T2B", "T2", "T2", "T2B"),
           ("3", 8, "T3B", "T3", "T3", "T3B"),
           ("4", 16, "T4", "T4B", "T4B", "T4")]
# The bits' unit sinks in one row, common centroid about bit 0 (a, b: the half units); the twins'
# row is its mirror image under the twins' columns. Units stand upright, 0.7 um apart, on one gate.
SINK_HALF = ["4", "3", "4", "2", "4", "3", "4", "1", "4", "3", "4", "2", "4", "3", "4"]
SINK_ROW = SINK_HALF + ["a", "0", "b"] + SINK_HALF[::-1]
UNIT_PITCH, TRACK_PITCH = 0.7, 0.6
TRACKS = ["T0", "T0B", "T1", "T1B", "T2", "T2B", "T3", "T3B", "T4", "T4B", "SRCH", "SRCHB", "VDDL", "VSS"]

# ---------------------------------------------------------------------------------------------
# Layers and rules (um)
# ---------------------------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}
VIA = 0.19            # V1..V3 side
PITCH = 0.45          # Metal2/3 wire pitch: 0.2 wide, 0.25 apart (0.21 needed)
ROW_GAP = 0.7         # from a row's top metal to the next row's gate bar

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("slicer_core")
DRAWING = [top]  # the cell that helpers draw into when none is named


def here():
    return DRAWING[0]


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2, cell=None):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    (cell or here()).shapes(layout.layer(*layer)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def via(layer, x, y, cell=None):
    box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, cell)


def hwire(layer, x1, x2, y, cell=None, width=0.2):
    """A horizontal wire whose ends reach 0.15 past the given x (a via's end cap), 0.75 long at least."""
    x1, x2 = sorted((x1, x2))
    grow = max(0.0, (0.45 - (x2 - x1)) / 2)
    box(layer, x1 - 0.15 - grow, y - width / 2, x2 + 0.15 + grow, y + width / 2, cell)


def vwire(layer, x, y1, y2, cell=None, width=0.2):
    y1, y2 = sorted((y1, y2))
    grow = max(0.0, (0.45 - (y2 - y1)) / 2)
    box(layer, x - width / 2, y1 - 0.15 - grow, x + width / 2, y2 + 0.15 + grow, cell)


def stack(x, y, low, high, cell=None):
    """Vias from metal low up to metal high at (x, y), on upright pads as wide as a spine (area rule)."""
    metals = [M1, M2, M3, M4]
    vias = {M1: V1, M2: V2, M3: V3}
    for metal in metals[metals.index(low):metals.index(high)]:
        via(vias[metal], x, y, cell)
    for metal in metals[metals.index(low):metals.index(high) + 1]:
        if metal == M1:
            box(metal, x - 0.105, y - 0.25, x + 0.105, y + 0.25, cell)
        else:
            box(metal, x - 0.1, y - 0.375, x + 0.1, y + 0.375, cell)


# ---------------------------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------------------------
_pcells = {}


def pcell(kind, w, l, ng):
    key = (kind, round(w, 4), round(l, 4), ng)
    if key not in _pcells:
        if kind == "nmos" and w / ng < 0.3 and round(w / ng * 1000) % 10:
            _pcells[key] = odd_width_nmos(w, l)
        else:
            _pcells[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    return _pcells[key]


def odd_width_nmos(w, l):
    """A single finger whose width is no multiple of 10 nm: the PCell of w + 5 nm with its channel cut back."""
    wider = layout.create_cell("nmos", "SG13_dev", {"w": f"{w + 0.005:g}u", "l": f"{l:g}u", "ng": "1"})
    cell = layout.create_cell(f"nmos_w{round(w * 1000)}")
    for index in layout.layer_indexes():
        region = db.Region(wider.begin_shapes_rec(index))
        if layout.get_info(index).layer == ACTIV[0]:
            channel = region.bbox()
            pads = region - db.Region(db.Box(channel.left + nm(0.3), channel.bottom, channel.right - nm(0.3), channel.top))
            low = (channel.height() - nm(w)) // 2 // 5 * 5
            region = pads + db.Region(db.Box(channel.left, low, channel.right, low + nm(w)))
        cell.shapes(index).insert(region.merged())
        for text in db.Texts(wider.begin_shapes_rec(index)).each():
            cell.shapes(index).insert(text)
    return cell


class Mos:
    """A placed PCell: its S/D stripes (x centre, bottom, top) and gates (x1, x2, bottom, top), in um."""

    def __init__(self, kind, w, l, ng, x, y, cell=None):
        self.kind, self.cell = kind, cell or here()
        proto = pcell(kind, w, l, ng)
        self.cell.insert(db.CellInstArray(proto.cell_index(), db.Trans(nm(x), nm(y))))
        shift = db.Trans(nm(x), nm(y))
        stripes = db.Region(proto.begin_shapes_rec(layout.layer(*M1))).merged().transformed(shift)
        gates = db.Region(proto.begin_shapes_rec(layout.layer(*GATPOLY))).merged().transformed(shift)
        activ = db.Region(proto.begin_shapes_rec(layout.layer(*ACTIV))).transformed(shift).bbox()
        self.stripes = sorted(((b.center().x / 1000, b.bottom / 1000, b.top / 1000) for b in (p.bbox() for p in stripes.each())))
        self.gates = sorted(((b.left / 1000, b.right / 1000, b.bottom / 1000, b.top / 1000) for b in (p.bbox() for p in gates.each())))
        self.left, self.right, self.bottom, self.top = activ.left / 1000, activ.right / 1000, activ.bottom / 1000, activ.top / 1000

    @property
    def stripe_bottom(self):
        return min(s[1] for s in self.stripes)

    @property
    def stripe_top(self):
        return max(s[2] for s in self.stripes)


def width_of(kind, w, l, ng):
    proto = pcell(kind, w, l, ng)
    return db.Region(proto.begin_shapes_rec(layout.layer(*ACTIV))).bbox().width() / 1000


class Row:
    """Devices side by side on one activ baseline y0. Below: the gate bar, and Metal2 gate straps on
    gate levels 0, 1, 2 (each PITCH lower; two crossed gates take one level each). Above: Metal2
    straps of the odd stripes (drains, on d levels 0 or 1) and of the even stripes (sources), or the
    sources straight up on Metal1 into a tap rail. flip takes the other parity, for mirrored devices."""

    def __init__(self, y0, cell=None, g_levels=1, d_levels=1):
        self.y0, self.cell, self.devices = y0, cell or here(), []
        self.g_levels, self.d_levels = g_levels, d_levels

    def add(self, kind, size, x):
        w, l, ng = size
        mos = Mos(kind, w, l, ng, x, self.y0, self.cell)
        self.devices.append(mos)
        return mos

    def levels(self):
        """Once every device is in: the y of each strap level."""
        bottom = min(m.stripe_bottom for m in self.devices)
        self.yg = bottom - 0.185 - 0.135
        self.ygs = [self.yg - PITCH * k for k in range(self.g_levels)]
        self.yd = max(m.stripe_top for m in self.devices) + 0.25
        self.yds = [self.yd + PITCH * k for k in range(self.d_levels)]
        self.ys = self.yd + PITCH * self.d_levels
        self.top = self.ys + 0.145
        self.bottom = self.ygs[-1] - 0.15
        return self

    def gate(self, mos, level=0, reach=(), via2=()):
        """Poly bar under the fingers, a contact on each gate, Via1 at the level, the Metal2 strap."""
        yg, y = self.yg, self.ygs[level]
        poly_end = min(g[2] for g in mos.gates)
        centres = [(g[0] + g[1]) / 2 for g in mos.gates]
        x1, x2 = min(mos.gates[0][0], centres[0] - 0.15), max(mos.gates[-1][1], centres[-1] + 0.15)
        box(GATPOLY, x1, yg - 0.15, x2, max(poly_end, yg + 0.15), self.cell)
        box(M1, centres[0] - 0.17, y - 0.135, centres[-1] + 0.17, yg + 0.135, self.cell)  # 0.09 um2 at least
        for c in centres:
            box(CONT, c - 0.08, yg - 0.08, c + 0.08, yg + 0.08, self.cell)
            via(V1, c, y, self.cell)
        xs = [*centres, *reach, *via2]
        hwire(M2, min(xs), max(xs), y, self.cell)
        for x in via2:
            via(V2, x, y, self.cell)
        return y

    def picked(self, mos, which, flip):
        odd = (which == "d") != flip
        return mos.stripes[1::2] if odd else mos.stripes[0::2]

    def sd(self, mos, which, level=0, reach=(), via2=(), flip=False, stripes=None):
        """Via1 on the odd (d) or even (s) stripes at the level, and the Metal2 strap."""
        y = self.yds[level] if which == "d" else self.ys
        picked = stripes if stripes is not None else self.picked(mos, which, flip)
        for xc, _, stripe_top in picked:
            box(M1, xc - 0.08, stripe_top - 0.1, xc + 0.08, y, self.cell)
            box(M1, xc - 0.105, y - 0.145, xc + 0.105, y + 0.145, self.cell)
            via(V1, xc, y, self.cell)
        xs = [s[0] for s in picked] + list(reach) + list(via2)
        hwire(M2, min(xs), max(xs), y, self.cell)
        for x in via2:
            via(V2, x, y, self.cell)
        return y

    def to_rail(self, mos, which, rail_y, flip=False, stripes=None):
        """The chosen stripes straight up on Metal1 into a tap rail's Metal1 at rail_y."""
        for xc, _, stripe_top in (stripes if stripes is not None else self.picked(mos, which, flip)):
            box(M1, xc - 0.08, stripe_top - 0.1, xc + 0.08, rail_y, self.cell)

    def dummy(self, mos, reach):
        """A dummy finger: both stripes and the gate on one Metal1 piece, and a Metal2 strap to reach."""
        yg = self.yg
        poly_end = min(g[2] for g in mos.gates)
        c = (mos.gates[0][0] + mos.gates[0][1]) / 2
        box(GATPOLY, min(mos.gates[0][0], c - 0.15), yg - 0.15, max(mos.gates[-1][1], c + 0.15), max(poly_end, yg + 0.15), self.cell)
        box(CONT, c - 0.08, yg - 0.08, c + 0.08, yg + 0.08, self.cell)
        left, right = mos.stripes[0][0], mos.stripes[-1][0]
        box(M1, left - 0.08, yg - 0.135, right + 0.08, yg + 0.135, self.cell)
        for xc, bottom, _ in mos.stripes:
            box(M1, xc - 0.08, yg, xc + 0.08, bottom + 0.1, self.cell)
        via(V1, c, yg, self.cell)
        hwire(M2, min(c, *reach), max(c, *reach), yg, self.cell)


def tap(kind, x1, x2, y, cell=None):
    """A tie strip from x1 to x2, activ from y: ptap1 0.5 um tall, ntap1 1 um (NBL.a).
    Returns the Metal1 band (bottom, top)."""
    l, band = ("0.5u", (0.12, 0.38)) if kind == "ptap1" else ("1u", (0.03, 0.97))
    proto = layout.create_cell(kind, "SG13_dev", {"w": f"{x2 - x1:.3f}u", "l": l})
    (cell or here()).insert(db.CellInstArray(proto.cell_index(), db.Trans(nm(x1), nm(y))))
    return y + band[0], y + band[1]


def rail_above(row, kind, x1, x2, cell=None):
    """A tie strip above a row, spaced from its drain straps; returns (Metal1 bottom, top, activ top)."""
    y = row.yds[-1] + (0.25 if kind == "ptap1" else 0.4)
    m1 = tap(kind, x1, x2, y, cell)
    row.top = y + (0.5 if kind == "ptap1" else 1.0)
    return m1[0], m1[1], row.top


def next_row_y0(previous_top, g_levels=1, extra=0.0):
    """A row's activ baseline above the previous row's top metal or tap."""
    return previous_top + ROW_GAP + 0.47 + PITCH * (g_levels - 1) + extra


# ---------------------------------------------------------------------------------------------
# Trim DAC
# ---------------------------------------------------------------------------------------------
SPINE_A, SPINE_B, SPINE_FN, SPINE_FP = 0.25, 0.7, 1.15, 1.6   # a column's Metal3 spines, from its left edge
COLUMN_MIN = 2.05


def column_width(units):
    return max(COLUMN_MIN, width_of("pmos", units * SWITCH_W, 0.13, units) + 0.55)


def switch_column(name, units):
    """One bit's PMOS: rows dp, ck, sn, sp from the bottom, all units wide. Global straps (CLK,
    VDDL, CLKB, FN, FP) span the column and meet the neighbours'; local ones (a, b, the steering
    gates) stay inside. Spines a and b are drawn here; the steering spines leave upwards."""
    cell = layout.create_cell(f"dac_column_{name}")
    wc = column_width(units)
    size = (units * SWITCH_W, 0.13, units)
    rows, y0 = {}, 0.0
    for tag in ("dp", "ck", "sn", "sp"):
        row = Row(y0, cell, d_levels=2 if tag in ("sn", "sp") else 1)  # b strap a track clear of FN, FP
        mos = row.add("pmos", size, 0.25)
        row.levels()
        rows[tag] = (row, mos)
        y0 = next_row_y0(row.top)
    whole = (0.15, wc - 0.15)  # hwire adds 0.15 at each end
    row, mos = rows["dp"]
    row.gate(mos, reach=whole)                      # CLK
    row.sd(mos, "d", reach=(SPINE_A,))              # a
    row.sd(mos, "s", reach=whole)                   # VDDL
    row, mos = rows["ck"]
    row.gate(mos, reach=whole)                      # CLKB (the DAC's own)
    row.sd(mos, "s", reach=(SPINE_A,))              # a
    row.sd(mos, "d", reach=(SPINE_B,))              # b
    for tag, spine in (("sn", SPINE_FN), ("sp", SPINE_FP)):
        row, mos = rows[tag]
        row.gate(mos, reach=(spine,), via2=(spine,))  # steering gate
        row.sd(mos, "s", reach=(SPINE_B,))          # b
        row.sd(mos, "d", reach=whole)               # FN, FP
    dp, ck, sn, sp = (rows[t][0] for t in ("dp", "ck", "sn", "sp"))
    vwire(M3, SPINE_A, dp.yd, ck.ys, cell)
    vwire(M3, SPINE_B, ck.yd, sp.ys, cell)
    for y in (dp.yd, ck.ys):
        via(V2, SPINE_A, y, cell)
    for y in (ck.yd, sn.ys, sp.ys):
        via(V2, SPINE_B, y, cell)
    # one well and one pSD over the column, so that neighbours merge
    box(NWELL, 0, dp.y0 - 0.9, wc, sp.top + 0.4, cell)
    for row, _ in rows.values():
        box(PSD, 0, row.y0 - 0.225, wc, row.y0 + 0.525, cell)
    return cell, wc, {t: rows[t][0] for t in rows}


def sink_row(xl, y0, pattern, suffix, rail):
    """One row of unit sinks, each turned upright (channel along y), all under one gate strip:
    sources down to the ptap rail below, drains up to their bit's Metal2 track above.
    rail: the Metal1 band of the ptap rail, drawn by the caller from y0 - 0.9.
    Returns ({net: (track y, [drain x])}, gate contact (x, y), top)."""
    order = ["4", "3", "2", "1", "0", "a", "b"]
    track_y = {"a" + n + suffix: y0 + 4.1 + TRACK_PITCH * k for k, n in enumerate(order)}
    tracks = {net: (y, []) for net, y in track_y.items()}
    for i, bit in enumerate(pattern):
        xf = xl + UNIT_PITCH * i
        half = bit in "ab"
        proto = pcell("nmos", HALF_W if half else UNIT_W, UNIT_L, 1)
        # turned a quarter: activ from xf, gate from y0 + 0.34 to y0 + 3.34 for both kinds
        trans = db.Trans(db.Trans.R90, nm(xf + (0.3 if half else UNIT_W)), nm(y0 - (0.03 if half else 0.0)))
        here().insert(db.CellInstArray(proto.cell_index(), trans))
        pieces = sorted((b.bottom / 1000, b.top / 1000, b.center().x / 1000) for b in
                        (p.bbox() for p in db.Region(proto.begin_shapes_rec(layout.layer(*M1))).merged().transformed(trans).each()))
        (s_bottom, s_top, xs), (d_bottom, d_top, xd) = pieces
        net = "a" + bit + suffix
        yt = track_y[net]
        box(M1, xd - 0.08, d_bottom, xd + 0.08, yt)
        box(M1, xd - 0.105, yt - 0.145, xd + 0.105, yt + 0.145)
        via(V1, xd, yt)
        tracks[net][1].append(xd)
        box(M1, xs - 0.08, rail[0] + 0.1, xs + 0.08, s_top)
    # the common gate strip, its contact beyond the first unit
    gx = xl - 0.9
    box(GATPOLY, gx - 0.2, y0 + 0.34, xl + UNIT_PITCH * (len(pattern) - 1) + 0.58, y0 + 3.34)
    gy = y0 + 1.84
    box(CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    box(M1, gx - 0.105, gy - 0.25, gx + 0.105, gy + 0.25)
    return tracks, (gx, gy), max(track_y.values()) + 0.1


# left margin of the DAC: Metal3 spines, from the DAC's left edge x0
INV_STEP = 2.0
LEFT = {"BTRIM": -0.5, "CLKB_DAC": -0.95, "CLK": -1.4, "VDDL": -1.85, "VSS": -2.3}


def dac(x0, y0):
    """The sinks' row, the switch columns above it, their well tie, the steering tracks and the
    complements to the left. Returns the places that the comparator and the ports need."""
    out = {}
    # the switch columns' places first: the sinks sit under them
    columns, x = [], x0
    for name, units, fn, fp, fn_d, fp_d in COLUMNS:
        columns.append([name, units, fn, fp, x, column_width(units), False])
        x += column_width(units)
    for name, units, fn, fp, fn_d, fp_d in reversed(COLUMNS):
        columns.append([name + "d", units, fn_d, fp_d, x, column_width(units), True])  # twin
        x += column_width(units)
    x1 = x
    out["x1"] = x1

    def spine_x(column, offset):
        name, units, fn, fp, cx, wc, mirrored = column
        return cx + (wc - offset if mirrored else offset)

    # sinks: the bits' row centred under the bits' columns, the twins' row its mirror image
    row_w = UNIT_PITCH * (len(SINK_ROW) - 1) + 0.4
    xl = round((x0 + ((x0 + x1) / 2 - x0 - row_w) / 2) / 0.005) * 0.005
    rail = tap("ptap1", x0 - 2.6, x1, y0 - 0.9)
    b_tracks, b_gate, sink_top = sink_row(xl, y0, SINK_ROW, "", rail)
    t_tracks, t_gate, _ = sink_row(x0 + x1 - xl - row_w, y0, SINK_ROW[::-1], "d", rail)
    # switch columns
    cy0 = next_row_y0(sink_top) + 0.5
    levels = None
    for column in columns:
        name, units, fn, fp, cx, wc, mirrored = column
        cell_name = f"dac_column_{name[:-1] if mirrored else name}"
        if layout.cell(cell_name) is None:
            _, _, levels_made = switch_column(name, units)
            levels = levels or levels_made
        proto = layout.cell(cell_name)
        trans = db.Trans(db.Trans.M90, nm(cx + wc), nm(cy0)) if mirrored else db.Trans(nm(cx), nm(cy0))
        top.insert(db.CellInstArray(proto.cell_index(), trans))
    Y = {f"{tag}.{lvl}": cy0 + getattr(row, lvl) for tag, row in levels.items() for lvl in ("yg", "yd", "ys", "top", "y0")}
    out["Y"] = Y
    # sink drains to the columns' a spines
    tracks = {**b_tracks, **t_tracks}
    for column in columns:
        net = "a" + column[0]
        xs = spine_x(column, SPINE_A)
        yt, drains = tracks[net]
        vwire(M3, xs, yt, Y["dp.yd"])
        hwire(M2, min(drains + [xs]), max(drains + [xs]), yt)
        via(V2, xs, yt)
    # left margin spines
    lx = {k: x0 + v for k, v in LEFT.items()}
    # BTRIM: the bits' gate strip
    gx, gy = b_gate
    via(V1, gx, gy)
    hwire(M2, lx["BTRIM"], gx, gy)
    stack(lx["BTRIM"], gy, M2, M3)
    out["BTRIM"] = (lx["BTRIM"], gy)
    # VSS: the twins' gate strip down to the rail, the rail to the margin's spine
    gx, gy = t_gate
    box(M1, gx - 0.105, rail[0] + 0.1, gx + 0.105, gy)
    stack(lx["VSS"], (rail[0] + rail[1]) / 2, M1, M3)
    # the dp row's CLK and VDDL straps, the ck row's CLKB, out to the margin
    hwire(M2, lx["CLK"], x0, Y["dp.yg"])
    via(V2, lx["CLK"], Y["dp.yg"])
    hwire(M2, lx["VDDL"], x0, Y["dp.ys"])
    via(V2, lx["VDDL"], Y["dp.ys"])
    hwire(M2, lx["CLKB_DAC"], x0, Y["ck.yg"])
    via(V2, lx["CLKB_DAC"], Y["ck.yg"])
    # FN and FP leave to the right
    hwire(M2, x1, x1 + 0.4, Y["sn.yd"])
    hwire(M2, x1, x1 + 0.85, Y["sp.yd"])
    out["FN"] = (x1 + 0.4, Y["sn.yd"])
    out["FP"] = (x1 + 0.85, Y["sp.yd"])
    hwire(M2, x1, x1 + 1.3, Y["dp.yg"])
    out["CLK_R"] = (x1 + 1.3, Y["dp.yg"])
    # well tie over the columns
    sp_top = Y["sp.top"]
    nt = tap("ntap1", lx["VDDL"] - 0.2, x1, sp_top + 0.5)
    stack(lx["VDDL"], (nt[0] + nt[1]) / 2, M1, M3)
    box(NWELL, lx["VDDL"] - 0.45, Y["dp.y0"] - 0.9, x1, nt[1] + 0.3)
    # steering tracks above the well tie
    track_y = {net: nt[1] + 0.6 + PITCH * k for k, net in enumerate(TRACKS)}
    inv_x0 = x0 - 3.0 - 7 * INV_STEP
    for net, yt in track_y.items():
        hwire(M2, inv_x0 - 0.5, x1 - 0.2, yt)
    for column in columns:
        name, units, fn, fp, cx, wc, mirrored = column
        for offset, net, yrow in ((SPINE_FN, fn, Y["sn.yg"]), (SPINE_FP, fp, Y["sp.yg"])):
            xs = spine_x(column, offset)
            vwire(M3, xs, yrow, track_y[net])
            via(V2, xs, track_y[net])
    for net in ("VDDL", "VSS"):
        via(V2, lx[net], track_y[net])
    out["tracks"] = track_y
    # complements and the DAC's clock inverter, to the left above the tracks
    yn = next_row_y0(track_y[TRACKS[-1]] + 0.1)
    nrow = Row(yn)
    invs = [(t, INV_N, INV_P) for t in ("T0", "T1", "T2", "T3", "T4", "SRCH")] + [("CLK", CLKINV_N, CLKINV_P)]
    placed = []
    for k, (net, n_size, p_size) in enumerate(invs):
        xi = inv_x0 + INV_STEP * k
        placed.append((net, nrow.add("nmos", n_size, xi), xi))
    nrow.levels()
    n_rail = rail_above(nrow, "ptap1", inv_x0 - 0.3, lx["VSS"] + 0.3)
    prow = Row(next_row_y0(nrow.top, extra=0.6))
    pplaced = [prow.add("pmos", p_size, xi) for (net, n_size, p_size), (_, _, xi) in zip(invs, placed)]
    prow.levels()
    p_rail = rail_above(prow, "ntap1", inv_x0 - 0.3, lx["VDDL"] + 0.3)
    box(NWELL, inv_x0 - 0.55, prow.y0 - 0.6, lx["VDDL"] + 0.55, p_rail[2] + 0.24)
    # the NMOS rail's tie sits above it, clear of the clock inverter's straps below
    box(M1, lx["VSS"] - 0.105, n_rail[0], lx["VSS"] + 0.105, n_rail[1] + 0.6)
    stack(lx["VSS"], n_rail[1] + 0.45, M1, M3)
    stack(lx["VDDL"], (p_rail[0] + p_rail[1]) / 2, M1, M3)
    for (net, nmos, xi), pmos in zip(placed, pplaced):
        x_in, x_out = xi - 0.25, xi + 1.2
        out_net = "CLKB_DAC" if net == "CLK" else net + "B"
        if net == "CLK":
            nrow.gate(nmos, reach=(x_in, lx["CLK"]), via2=(lx["CLK"],))
            prow.gate(pmos, reach=(x_in,))
            nrow.sd(nmos, "d", reach=(x_out, lx["CLKB_DAC"]), via2=(lx["CLKB_DAC"],))
        else:
            nrow.gate(nmos, reach=(x_in,), via2=(x_in,))
            prow.gate(pmos, reach=(x_in,), via2=(x_in,))
            nrow.sd(nmos, "d", reach=(x_out,), via2=(x_out,))
        prow.sd(pmos, "d", reach=(x_out,), via2=(x_out,))
        nrow.to_rail(nmos, "s", n_rail[0] + 0.1)
        prow.to_rail(pmos, "s", p_rail[0] + 0.1)
        if net == "CLK":
            vwire(M3, x_in, nrow.yg, prow.yg)
            via(V2, x_in, nrow.yg)
            via(V2, x_in, prow.yg)
            vwire(M3, x_out, nrow.yd, prow.yd)
            via(V2, x_out, nrow.yd)
        else:
            vwire(M3, x_in, track_y[net], prow.yg)
            via(V2, x_in, track_y[net])
            vwire(M3, x_out, track_y[out_net], prow.yd)
            via(V2, x_out, track_y[out_net])
    # the margin's spines, bottom to top of what each joins
    vwire(M3, lx["CLK"], Y["dp.yg"], nrow.yg)
    vwire(M3, lx["CLKB_DAC"], Y["ck.yg"], nrow.yd)
    vwire(M3, lx["VDDL"], Y["dp.ys"], (p_rail[0] + p_rail[1]) / 2)
    vwire(M3, lx["VSS"], (rail[0] + rail[1]) / 2, n_rail[1] + 0.45)
    out["CLK"] = (lx["CLK"], nrow.yg)
    out["VSS"] = (lx["VSS"], (rail[0] + rail[1]) / 2)
    out["VDDL"] = (lx["VDDL"], (p_rail[0] + p_rail[1]) / 2)
    out["inputs"] = {net: (inv_x0 - 0.5, track_y[net]) for net in ("T0", "T1", "T2", "T3", "T4", "SRCH")}
    return out


# ---------------------------------------------------------------------------------------------
# Comparator: rows about a vertical axis xc, the P side (FN, d1, OUTP) on the left
# ---------------------------------------------------------------------------------------------
# Metal3 spines, from the axis; each P-side spine has its mirror on the right. in (rows 1 to 3)
# and f (rows 4 to 7) share a track; f and out are a track apart, against FN-OUTP coupling.
SPINE = {"d": 0.45, "in": 0.9, "f": 0.9, "out": 1.8}  # tail and ltail on the axis
VSS_X, VDDL_X, RAIL_X = 5.0, 5.45, 5.7            # both sides
CLKB_X, CK_X, CLK_X, CK_RAIL = 5.9, 6.35, 7.6, 7.4  # right side: the local clock inverter
RISER_X = 2.7  # d1, d2 up to their precharge, outside the out spines, away from FN, FP


def size(name):
    kind, w, l, ng = COMPARATOR[name]
    return kind, (w, l, ng)


def pair(row, name, inner, xc):
    """A device and its mirror image, inner um from the axis; flip for an odd finger count."""
    kind, dims = size(name)
    wd = width_of(kind, *dims)
    left = row.add(kind, dims, xc - inner - wd)
    right = row.add(kind, dims, xc + inner)
    return left, right, dims[2] % 2 == 1


def comparator(xc, y0, links):
    """Returns the spines' places for the ports. links: [(net, x from the axis, y)] where a wire from
    the DAC arrives on Metal4: that spine is drawn long enough to meet it."""
    sx = SPINE
    spans = {}

    def reach(name, x, *ys):
        x = round(x, 3)
        lo, hi = spans.get((name, x), (min(ys), max(ys)))
        spans[(name, x)] = (min(lo, *ys), max(hi, *ys))

    pside = []  # PMOS rows, for the well
    # R1: tail and the local clock inverter's NMOS
    r1 = Row(y0)
    kind, dims = size("tail")
    tail = r1.add(kind, dims, xc - width_of(kind, *dims) / 2)
    kind, dims = size("ckn")
    ckn = r1.add(kind, dims, xc + CK_X)
    r1.levels()
    r1.gate(tail, reach=(xc + CLK_X,))
    r1.gate(ckn, reach=(xc + CLK_X,), via2=(xc + CLK_X,))
    r1.sd(tail, "d", via2=(xc,))
    r1.sd(ckn, "d", reach=(xc + CLKB_X,), via2=(xc + CLKB_X,))
    rail1 = rail_above(r1, "ptap1", xc - RAIL_X, xc + CK_RAIL)
    r1.to_rail(tail, "s", rail1[0] + 0.1)
    r1.to_rail(ckn, "s", rail1[0] + 0.1)
    reach("CLK", CLK_X, r1.yg)
    reach("CLKB", CLKB_X, r1.yd)
    reach("tail", 0, r1.yd)
    bottom = r1.yg - 0.6

    # R2, R3: the input pair, ABBA in two rows with a dummy at each end
    kind, dims = size("in")
    seg = (dims[0] / 2, dims[1], dims[2] // 2)
    wseg = width_of(kind, *seg)
    y = next_row_y0(r1.top)
    for order in ("AB", "BA"):
        crossed = order == "BA"
        row = Row(y, g_levels=2 if crossed else 1, d_levels=2 if crossed else 1)
        if crossed:
            row.y0 += PITCH
            y += PITCH
        dl = row.add(kind, seg, xc - 0.2 - wseg - 0.4 - wseg)
        left = row.add(kind, seg, xc - 0.2 - wseg)
        right = row.add(kind, seg, xc + 0.2)
        dr = row.add(kind, seg, xc + 0.2 + wseg + 0.4)
        row.levels()
        pin = {"A": ("INP", "d1", -1), "B": ("INN", "d2", 1)}
        for k, (mos, letter) in enumerate(((left, order[0]), (right, order[1]))):
            gate_net, drain_net, side = pin[letter]
            flip = k == 1 and seg[2] % 2 == 1
            level = (1 if k == 1 else 0) if crossed else 0
            xg, xd = xc + side * sx["in"], xc + side * sx["d"]
            row.gate(mos, level=level, reach=(xg,), via2=(xg,))
            row.sd(mos, "d", level=level, flip=flip, reach=(xd, xc + side * 0.75), via2=(xd,))
            row.sd(mos, "s", flip=flip, reach=(xc,), via2=(xc,) if k == 0 else ())
            reach(gate_net, xg - xc, row.ygs[level])
            reach(drain_net, xd - xc, row.yds[level])
        reach("tail", 0, row.ys)
        row.dummy(dl, reach=(xc - VSS_X,))
        row.dummy(dr, reach=(xc + VSS_X,))
        for x in (-VSS_X, VSS_X):    # the dummies' straps onto the VSS spine, else they float
            via(V2, xc + x, row.yg)
        reach("VSS", -VSS_X, row.yg)
        reach("VSS", VSS_X, row.yg)
        y = next_row_y0(row.top, g_levels=2)
    # R4: series switches, gates crossed
    r4 = Row(y + PITCH, g_levels=3)
    sw1, sw2, _ = pair(r4, "sw", 0.2, xc)
    r4.levels()
    r4.gate(sw1, 0, reach=(xc + sx["f"],), via2=(xc + sx["f"],))
    r4.gate(sw2, 2, reach=(xc - sx["f"],), via2=(xc - sx["f"],))
    for mos, side in ((sw1, -1), (sw2, 1)):
        r4.sd(mos, "d", reach=(xc + side * sx["f"],), via2=(xc + side * sx["f"],))
        r4.sd(mos, "s", reach=(xc + side * sx["d"], xc + side * RISER_X), via2=(xc + side * sx["d"], xc + side * RISER_X))
    reach("FN", -sx["f"], r4.ygs[2], r4.yd)
    reach("FP", sx["f"], r4.yg, r4.yd)
    reach("d1", -sx["d"], r4.ys)
    reach("d2", sx["d"], r4.ys)
    # R5: intermediate stage
    r5 = Row(next_row_y0(r4.top))
    mid1, mid2, flip = pair(r5, "mid", 0.2, xc)
    r5.levels()
    rail5 = rail_above(r5, "ptap1", xc - RAIL_X, xc + RAIL_X)
    for mos, side, fl in ((mid1, -1, False), (mid2, 1, flip)):
        r5.gate(mos, reach=(xc + side * sx["f"],), via2=(xc + side * sx["f"],))
        r5.sd(mos, "d", flip=fl, reach=(xc + side * sx["out"],), via2=(xc + side * sx["out"],))
        r5.to_rail(mos, "s", rail5[0] + 0.1, flip=fl)
    reach("OUTP", -sx["out"], r5.yd)
    reach("OUTN", sx["out"], r5.yd)
    # R6: latch NMOS, gates crossed
    r6 = Row(next_row_y0(r5.top, g_levels=3), g_levels=3)
    ln1, ln2, flip = pair(r6, "ln", 0.2, xc)
    r6.levels()
    rail6 = rail_above(r6, "ptap1", xc - RAIL_X, xc + RAIL_X)
    r6.gate(ln1, 0, reach=(xc + sx["out"],), via2=(xc + sx["out"],))
    r6.gate(ln2, 2, reach=(xc - sx["out"],), via2=(xc - sx["out"],))
    for mos, side, fl in ((ln1, -1, False), (ln2, 1, flip)):
        r6.sd(mos, "d", flip=fl, reach=(xc + side * sx["out"],), via2=(xc + side * sx["out"],))
        r6.to_rail(mos, "s", rail6[0] + 0.1, flip=fl)
    for rail in (rail1, rail5, rail6):
        for x in (-VSS_X, VSS_X):
            stack(xc + x, (rail[0] + rail[1]) / 2, M1, M3)
            reach("VSS", x, (rail[0] + rail[1]) / 2)
    # R7: precharge, control pair (gates crossed), the equaliser on the axis; sources to VDDL
    r7 = Row(next_row_y0(r6.top, g_levels=3, extra=1.0), g_levels=3, d_levels=2)
    eq = None
    inner = 0.2
    if COMPARATOR.get("eq"):
        kind, dims = size("eq")
        weq = width_of(kind, *dims)
        eq = r7.add(kind, dims, xc - weq / 2)
        inner = weq / 2 + 0.3
    ctl1, ctl2, flip_c = pair(r7, "ctl", inner, xc)
    kind, dims = size("ctl")
    inner += width_of(kind, *dims) + 0.3
    pre1, pre2, flip_p = pair(r7, "pre", inner, xc)
    kind, dims = size("pre")
    pd1, pd2, flip_d = pair(r7, "pd", inner + width_of(kind, *dims) + 0.3, xc)
    r7.levels()
    rail7 = rail_above(r7, "ntap1", xc - RAIL_X, xc + RAIL_X)
    r7.gate(ctl1, 0, reach=(xc + sx["f"],), via2=(xc + sx["f"],))
    r7.gate(ctl2, 2, reach=(xc - sx["f"],), via2=(xc - sx["f"],))
    r7.gate(pre1, 1, reach=(xc + CLK_X, xc), via2=(xc + CLK_X,))   # CLK between FP and FN
    r7.gate(pre2, 1, reach=(xc,))
    if eq is not None:
        r7.gate(eq, 1)
        r7.sd(eq, "d", stripes=eq.stripes[:1], reach=(xc - sx["f"],))
        r7.sd(eq, "d", stripes=eq.stripes[-1:], reach=(xc + sx["f"],))
    for mos_c, mos_p, side, fc, fp in ((ctl1, pre1, -1, False, False), (ctl2, pre2, 1, flip_c, flip_p)):
        xf = xc + side * sx["f"]
        r7.sd(mos_c, "d", flip=fc, reach=(xf,), via2=(xf,))
        r7.sd(mos_p, "d", flip=fp, reach=(xf,))
        r7.to_rail(mos_c, "s", rail7[0] + 0.1, flip=fc)
        r7.to_rail(mos_p, "s", rail7[0] + 0.1, flip=fp)
    # the pair's drain precharge at the ends, its drains on the second level to the d spines
    for mos, side, fl in ((pd1, -1, False), (pd2, 1, flip_d)):
        xd = xc + side * RISER_X
        r7.gate(mos, 1, reach=(xc,))
        r7.sd(mos, "d", level=1, flip=fl, reach=(xd,), via2=(xd,))
        r7.to_rail(mos, "s", rail7[0] + 0.1, flip=fl)
    reach("d1 riser", -RISER_X, r4.ys, r7.yds[1])
    reach("d2 riser", RISER_X, r4.ys, r7.yds[1])
    reach("FN", -sx["f"], r7.ygs[2], r7.yd)
    reach("FP", sx["f"], r7.yg, r7.yd)
    reach("CLK", CLK_X, r7.ygs[1])
    pside.append(r7)
    # R8: latch PMOS on the latch tail, gates crossed
    r8 = Row(next_row_y0(r7.top, g_levels=3), g_levels=3, d_levels=2)
    lp1, lp2, flip = pair(r8, "lp", 0.2, xc)
    r8.levels()
    r8.gate(lp1, 0, reach=(xc + sx["out"],), via2=(xc + sx["out"],))
    r8.gate(lp2, 2, reach=(xc - sx["out"],), via2=(xc - sx["out"],))
    for mos, side, fl in ((lp1, -1, False), (lp2, 1, flip)):
        r8.sd(mos, "d", flip=fl, reach=(xc + side * sx["out"],), via2=(xc + side * sx["out"],))
        r8.sd(mos, "s", flip=fl, reach=(xc,), via2=(xc,) if side < 0 else ())
    reach("OUTP", -sx["out"], r8.ygs[2], r8.yd)
    reach("OUTN", sx["out"], r8.yg, r8.yd)
    reach("ltail", 0, r8.ys)
    pside.append(r8)
    # R9: latch tail and the local clock inverter's PMOS
    r9 = Row(next_row_y0(r8.top))
    kind, dims = size("ltail")
    ltail = r9.add(kind, dims, xc - width_of(kind, *dims) / 2)
    kind, dims = size("ckp")
    ckp = r9.add(kind, dims, xc + CK_X)
    r9.levels()
    rail9 = rail_above(r9, "ntap1", xc - RAIL_X, xc + CK_RAIL)
    r9.gate(ltail, reach=(xc + CLKB_X,), via2=(xc + CLKB_X,))
    r9.gate(ckp, reach=(xc + CLK_X,), via2=(xc + CLK_X,))
    r9.sd(ltail, "d", via2=(xc,))
    r9.sd(ckp, "d", reach=(xc + CLKB_X,), via2=(xc + CLKB_X,))
    r9.to_rail(ltail, "s", rail9[0] + 0.1)
    r9.to_rail(ckp, "s", rail9[0] + 0.1)
    reach("ltail", 0, r9.yd)
    reach("CLK", CLK_X, r9.yg)
    reach("CLKB", CLKB_X, r9.yg, r9.yd)
    pside.append(r9)
    for rail in (rail7, rail9):
        for x in (-VDDL_X, VDDL_X):
            stack(xc + x, (rail[0] + rail[1]) / 2, M1, M3)
            reach("VDDL", x, (rail[0] + rail[1]) / 2)
    # well and pSD over the PMOS rows
    box(NWELL, xc - RAIL_X - 0.3, r7.bottom - 0.3, xc + CK_RAIL + 0.3, rail9[2] + 0.3)
    for row in pside:
        x1 = min(m.left for m in row.devices)
        x2 = max(m.right for m in row.devices)
        box(PSD, x1 - 0.18, row.y0 - 0.3, x2 + 0.18, max(m.top for m in row.devices) + 0.3)
    # guard ring of substrate ties round the comparator, outside its well
    gl, gr = xc - RAIL_X - 1.2, xc + CK_RAIL + 1.2
    gb, gt = r1.ygs[-1] - 0.65, rail9[2] + 0.7
    tap("ptap1", gl - 0.5, gr + 0.5, gb - 0.5)
    tap("ptap1", gl - 0.5, gr + 0.5, gt)
    for x in (gl - 0.5, gr):
        proto = layout.create_cell("ptap1", "SG13_dev", {"w": "0.5u", "l": f"{gt - gb:.3f}u"})
        here().insert(db.CellInstArray(proto.cell_index(), db.Trans(nm(x), nm(gb))))
        box(M1, x + 0.16, gb - 0.38, x + 0.34, gt + 0.38)  # joins the strips' Metal1 at the corners
    for x in (-VSS_X, VSS_X):
        stack(xc + x, gb - 0.25, M1, M3)
        reach("VSS", x, gb - 0.25)
    # links from the DAC on Metal4
    for net, x, y in links:
        reach(net, x, y)
    # the inputs' spines reach the bottom
    reach("INP", -sx["in"], bottom)
    reach("INN", sx["in"], bottom)
    for (net, x), (lo, hi) in spans.items():
        vwire(M3, xc + x, lo, hi)
    return {"INP": (xc - sx["in"], bottom), "INN": (xc + sx["in"], bottom),
            "OUTP": (xc - sx["out"], r8.yd), "OUTN": (xc + sx["out"], r8.yd),
            "fn": spans[("FN", round(-sx["f"], 3))]}


def main(target):
    d = dac(0.0, 0.0)
    Y = d["Y"]
    xc = d["x1"] + 1.3 + 0.6 + RAIL_X + 1.2 + 0.5 + 0.4   # the DAC's Metal4 stubs, then the guard ring
    y_vss, y_vddl = Y["dp.y0"] - 3.0, d["tracks"]["VDDL"]
    # a trial run finds the comparator's height at which FN's spine is centred on the DAC's FN and FP
    scratch = layout.create_cell("scratch")
    DRAWING[0] = scratch
    lo, hi = comparator(xc, 0.0, [])["fn"]
    layout.delete_cell(scratch.cell_index())
    DRAWING[0] = top
    y0 = round(((Y["sn.yd"] + Y["sp.yd"]) / 2 - (lo + hi) / 2) / 0.005) * 0.005
    links = [("FN", -SPINE["f"], Y["sn.yd"]), ("FP", SPINE["f"], Y["sp.yd"]), ("CLK", CLK_X, Y["dp.yg"]),
             ("VSS", -VSS_X, y_vss), ("VSS", VSS_X, y_vss), ("VDDL", -VDDL_X, y_vddl), ("VDDL", VDDL_X, y_vddl)]
    c = comparator(xc, y0, links)
    # Metal4 from the DAC: FN, FP and CLK leave it on Metal2 at its right edge
    for net, x in (("FN", -SPINE["f"]), ("FP", SPINE["f"]), ("CLK", CLK_X)):
        xs, ys = d["CLK_R" if net == "CLK" else net]
        stack(xs, ys, M2, M4)
        hwire(M4, xs, xc + x, ys)
        via(V3, xc + x, ys)
    for net, xd, xs in (("VSS", d["VSS"][0], (-VSS_X, VSS_X)), ("VDDL", d["VDDL"][0], (-VDDL_X, VDDL_X))):
        y = y_vss if net == "VSS" else y_vddl
        hwire(M4, xd, xc + xs[1], y)
        for x in (xd, xc + xs[0], xc + xs[1]):
            via(V3, x, y)
    # ports
    for net in ("INP", "INN", "OUTP", "OUTN"):
        label(M3, net, *c[net])
    for net in ("CLK", "BTRIM", "VSS", "VDDL"):
        label(M3, net, *d[net])
    for net, (x, y) in d["inputs"].items():
        label(M2, net, x, y)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/slicer_core.gds")

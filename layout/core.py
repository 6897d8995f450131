#!/usr/bin/env python3
# ==================================================================================================
# layout/core.py -- Layout of the drawn I and Q mixer core
# ==================================================================================================
"""Writes build/gds/core.gds from the kit's npn13G2 cell and PCells; floor plan and layers in
the datasheet of the blocks, section 12.

    python3 layout/core.py [--png doc/core_layout.png]      (make layout)
"""
import argparse
import datetime
import os
import subprocess
import sys
import tempfile

import gdstk

# ---- device sizes: equal to cells/core.spice -----------------------------------------------------
GM_W, GM_NG = 56.0, 28          # transconductors xmg*: sg13_lv_nmos w (um), fingers; l = L_MOS
AUX_W, AUX_NG = 112.0, 56       # aux xma*: sg13_lv_pmos w (um), fingers, drawn as AUX_ROWS parallel rows
AUX_ROWS = 2
L_MOS = 0.13
RB_W, RB_L = 1.0, 7.0           # base resistors xrb*: rppd
RREP_W, RREP_L = 2.0, 23.0      # replica feed xrrep: rppd
RDA_W, RDA_L = 4.0, 29.5        # divider top xrda: rppd
RDB_W, RDB_L = 4.0, 9.05        # divider bottom xrdb: rppd
CMIM_W = CMIM_L = 25.0          # xcnx, xcbb: cap_cmim

# ---- placement -------------------------------------------------------------------------------------
NPN_PITCH = 7.5                 # npn13G2 centre to centre in the quad row
X1 = -36.5                      # centre of q1 of the I cell (the outer quad device)
Y_RFN, Y_RFP = 5.25, 7.55       # bus centres; width W_RF
W_RF = 1.5
Y_LOP, Y_LON = -5.0, -6.8       # lo+ / lo- bus centres; width W_LO
W_LO = 1.0
Y_E, W_E = -10.2, 1.2           # e bus, 2.3 um below the lo- bus
Y_NMOS = -14.0                  # bottom of the NMOS active area
Y_PMOS = -20.0                  # bottom of the first PMOS row; rows every ROW_STEP below
ROW_STEP = 6.0
Y_BB, W_BB = -30.4, 1.0         # bb bus (Metal4)
Y_RB_TOP = -3.3                 # top of the base resistors' bodies

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
NPN_GDS = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# layer (GDS number, datatype)
ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
VIA_A, VIA_S, VIA_E = 0.19, 0.29, 0.06      # via size, spacing (array rule), metal enclosure used


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, w, h):
    rect(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def vias(cell, layer, x, y, w, h, a=VIA_A, s=VIA_S, e=VIA_E):
    """An array of vias (or contacts) centred in a w x h pad, enclosed by e."""
    nx = max(1, int((w - 2 * e + s) // (a + s)))
    ny = max(1, int((h - 2 * e + s) // (a + s)))
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x + (i - (nx - 1) / 2) * (a + s), y + (j - (ny - 1) / 2) * (a + s), a, a)


def stack(cell, x, y, lo, hi, w=0.5, h=0.5):
    """Metal pads from level lo to hi at (x, y) with via arrays between them."""
    for m in range(lo, hi + 1):
        box(cell, METAL[m], x, y, w, h)
    for m in range(lo, hi):
        vias(cell, VIA[m], x, y, w, h)


def hwire(cell, m, x0, x1, y, w):
    rect(cell, METAL[m], x0, y - w / 2, x1, y + w / 2)


def vwire(cell, m, x, y0, y1, w):
    rect(cell, METAL[m], x - w / 2, y0, x + w / 2, y1)


# ---- kit cells -------------------------------------------------------------------------------------
def pcell(name, **params):
    """The kit's PCell, written by layout/pcell.py under KLayout's Python, as a gdstk cell."""
    python = os.environ.get("PYTHON_EXE", "python3")
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "pcell.gds")
        args = [python, os.path.join(HERE, "pcell.py"), out, name] + [f"{k}={v}" for k, v in params.items()]
        subprocess.run(args, check=True)
        top = gdstk.read_gds(out).top_level()[0]
    key = "_".join([name] + [f"{k}{v}" for k, v in params.items()]).replace(".", "p")
    cell = gdstk.Cell(key)
    for p in top.polygons:
        if p.datatype != 2:         # the PCells' pin shapes carry no label; the core's ports are its own
            cell.add(p)
    return cell


def npn_cell():
    lib = gdstk.read_gds(NPN_GDS)
    cells = {c.name: c for c in lib.cells}
    npn = cells["npn13G2"]
    return npn, [c for c in npn.dependencies(True)]


def npn_terminals(cell, x, y):
    """Metal2 on the npn13G2's collector strip (top, Metal1 y 1.01..1.25), base strip (bottom,
    -1.26..-1.02) and emitter (the cell's own Via1 array under its Metal2 pin shape, which is
    covered here); the pads keep 0.26 um from the emitter's Metal2."""
    for dx in (-0.72, -0.24, 0.24, 0.72):            # four Via1 for the collector current
        box(cell, VIA[1], x + dx, y + 1.13, VIA_A, VIA_A)
    for dx in (-0.25, 0.25):
        box(cell, VIA[1], x + dx, y - 1.14, VIA_A, VIA_A)
    box(cell, METAL[2], x, y + 1.13, 1.76, 0.2)
    box(cell, METAL[2], x, y - 1.14, 1.0, 0.2)
    rect(cell, METAL[2], x - 0.745, y - 0.78, x + 0.745, y + 0.78)


def mos(kind, w, ng):
    """A MOS PCell (Activ 0..W x 0..finger width) with its straps: gate bar on top (Metal1),
    drain strips to a Metal2 bar, source strips down in Metal1 to the tap strip drawn below it.
    Returns (cell, geometry)."""
    fw = w / ng
    cell = pcell(kind, w=f"{w:g}u", l=f"{L_MOS:g}u", ng=str(ng))
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == POLY]
    gates = sorted(p.bounding_box()[0][0] for p in polys)
    m1 = sorted({round(p.bounding_box()[0][0], 3) for p in cell.polygons
                 if (p.layer, p.datatype) == METAL[1]})
    xs = [x + 0.08 for x in m1]                      # centres of the source/drain strips (0.16 wide)
    width = max(p.bounding_box()[1][0] for p in cell.polygons if (p.layer, p.datatype) == ACTIV)
    ytop = fw + 0.18                                 # poly end above Activ
    rect(cell, POLY, gates[0] - 0.1, ytop, gates[-1] + L_MOS + 0.1, ytop + 0.36)
    for g in gates:
        box(cell, CONT, g + L_MOS / 2, ytop + 0.18, 0.16, 0.16)
    rect(cell, METAL[1], gates[0] - 0.1, ytop + 0.05, gates[-1] + L_MOS + 0.1, ytop + 0.31)
    gate_y = ytop + 0.18
    # drains: odd strips, via1 at mid-finger into a Metal2 bar
    yd = fw / 2
    for x in xs[1::2]:
        box(cell, METAL[1], x, yd, 0.26, 0.29)
        box(cell, VIA[1], x, yd, VIA_A, VIA_A)
    rect(cell, METAL[2], xs[1] - 0.25, yd - 0.5 * min(1.0, fw - 0.4), xs[-2] + 0.25, yd + 0.5 * min(1.0, fw - 0.4))
    # sources: even strips down to the tap strip
    ytap = -1.38
    for x in xs[0::2]:
        rect(cell, METAL[1], x - 0.08, ytap, x + 0.08, 0.0)
    return cell, dict(width=width, gate_y=gate_y, gate_x=(gates[0], gates[-1] + L_MOS), drain_y=yd,
                      drain_x=(xs[1], xs[-2]), tap_y=ytap, ytop=ytop + 0.36)


def tap_strip(cell, x0, x1, y, kind):
    """A substrate (p) or NWell (n) tap strip along x, Activ 0.36 tall, contacts every 0.36 um."""
    rect(cell, ACTIV, x0, y - 0.18, x1, y + 0.18)
    if kind == "p":
        rect(cell, PSD, x0 - 0.18, y - 0.36, x1 + 0.18, y + 0.36)
    n = int((x1 - x0 - 0.14) // 0.36)
    for i in range(n):
        box(cell, CONT, x0 + 0.07 + 0.08 + i * 0.36 + ((x1 - x0 - 0.14) - n * 0.36 + 0.2) / 2, y, 0.16, 0.16)
    rect(cell, METAL[1], x0, y - 0.25, x1, y + 0.25)


def place(top, cell, x, y, mirror=False):
    """A reference; mirror=True mirrors it about the vertical line x."""
    if mirror:
        top.add(gdstk.Reference(cell, (x, y), rotation=3.141592653589793, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y)))


# ---- the I cell (drawn left of the axis; the Q cell is its mirror) --------------------------------------
def mixer_cell(npn, nmos, pmos, rb):
    c = gdstk.Cell("core_cell")
    xs = [X1 + (k - 1) * NPN_PITCH for k in range(6)]       # D q1 q2 q3 q4 D
    q = dict(q1=xs[1], q2=xs[2], q3=xs[3], q4=xs[4])
    for x in xs:
        place(c, npn, x, 0.0)
        npn_terminals(c, x, 0.0)
    for x in (xs[0], xs[5]):                                 # dummies: C, B and E on one Metal2
        rect(c, METAL[2], x - 0.88, -1.24, x + 0.88, 1.23)
    # collectors up to the rf buses; rfp: q1, q4 (outer), rfn: q2, q3 (inner)
    for name, ybus in (("q1", Y_RFP), ("q4", Y_RFP), ("q2", Y_RFN), ("q3", Y_RFN)):
        vwire(c, 2, q[name], 1.03, ybus + W_RF / 2 - 0.05, 1.0)
        stack(c, q[name], ybus, 2, 3, 1.0, W_RF - 0.1)
    hwire(c, 3, q["q1"] - 0.5, 0.0, Y_RFP, W_RF)                # both buses as long as rfp's
    hwire(c, 3, q["q1"] - 0.5, 0.0, Y_RFN, W_RF)
    # bases down to the lo buses; lo+: q1, q3, lo-: q2, q4
    for name, ybus in (("q1", Y_LOP), ("q3", Y_LOP), ("q2", Y_LON), ("q4", Y_LON)):
        vwire(c, 2, q[name], ybus - W_LO / 2 + 0.05, -1.04, 1.0)
        stack(c, q[name], ybus, 2, 3, 1.0, W_LO - 0.1)
    x_rbp, x_rbn = xs[0] - 6.0, xs[0] - 8.5                  # base resistors at the outer end
    hwire(c, 3, x_rbn - 1.0, q["q4"] + 0.5, Y_LOP, W_LO)       # both as long as lo-'s
    hwire(c, 3, x_rbn - 1.0, q["q4"] + 0.5, Y_LON, W_LO)
    # emitters down on Metal4 to the e bus; e+: q1, q2 (outer half), e-: q3, q4 (inner half)
    for x in q.values():
        stack(c, x, 0.0, 2, 4, 0.8, 1.2)
        vwire(c, 4, x, Y_E - W_E / 2 + 0.05, 0.45, 0.8)
        stack(c, x, Y_E, 3, 4, 0.8, W_E - 0.1)
    spine = {"p": (q["q1"] + q["q2"]) / 2, "n": (q["q3"] + q["q4"]) / 2}
    hwire(c, 3, q["q1"] - 0.5, q["q2"] + 0.5, Y_E, W_E)
    hwire(c, 3, q["q3"] - 0.5, q["q4"] + 0.5, Y_E, W_E)
    # base resistors: top contact to its lo bus (Metal2), bottom contact to bb (Metal4)
    for x, ybus in ((x_rbp, Y_LOP), (x_rbn, Y_LON)):
        y0 = Y_RB_TOP - RB_L
        place(c, rb, x - RB_W / 2, y0)
        stack(c, x, Y_RB_TOP + 0.28, 1, 2, RB_W - 0.04, 0.3)
        vwire(c, 2, x, ybus - W_LO / 2 + 0.05, Y_RB_TOP + 0.43, RB_W - 0.04)
        stack(c, x, ybus, 2, 3, RB_W - 0.04, W_LO - 0.1)
        stack(c, x, y0 - 0.28, 1, 4, RB_W - 0.04, 0.3)
    hwire(c, 4, x_rbn - 0.5, x_rbp + 0.5, Y_RB_TOP - RB_L - 0.28, 0.6)
    vwire(c, 4, x_rbn, Y_BB - W_BB / 2, Y_RB_TOP - RB_L, 0.8)
    # transconductors and aux rows, each centred under its half; drains to the Metal4 spine
    rows = [(nmos, Y_NMOS)] + [(pmos, Y_PMOS - i * ROW_STEP) for i in range(AUX_ROWS)]
    gate_pads = {"p": [], "n": []}
    for side, sgn in (("p", -1), ("n", +1)):
        xc = spine[side]
        for (cell, g), y in rows:
            mirror = side == "n"
            x0 = xc - g["width"] / 2
            place(c, cell, xc + g["width"] / 2 if mirror else x0, y, mirror=mirror)
            # drain bar to the spine
            stack(c, xc, y + g["drain_y"], 2, 4, 0.8, 0.8)
            # gate bar out to the half's outer edge (the e+ half's left, the e- half's right)
            xg = xc + sgn * (g["width"] / 2 + 0.9)
            hwire(c, 1, xc + sgn * (g["width"] / 2 - 0.4), xg, y + g["gate_y"], 0.26)
            stack(c, xg, y + g["gate_y"], 1, 2, 0.5, 0.5)
            gate_pads[side].append((xg, y + g["gate_y"]))
        vwire(c, 4, xc, Y_PMOS - (AUX_ROWS - 1) * ROW_STEP + pmos[1]["drain_y"] - 0.4, Y_E + W_E / 2 - 0.05, 1.0)
        stack(c, xc, Y_E, 3, 4, 1.0, W_E - 0.1)
        # aux gates of all rows joined on Metal2
        (xa, ya0), (_, ya1) = gate_pads[side][1], gate_pads[side][-1]
        vwire(c, 2, xa, ya1 - 0.25, ya0 + 0.25, 0.5)
    # one pSD over both halves' PMOS in each row (their own pSD edges would sit 0.06 um apart)
    for i in range(AUX_ROWS):
        y = Y_PMOS - i * ROW_STEP
        fw = AUX_W / AUX_ROWS / (AUX_NG // AUX_ROWS)
        rect(c, PSD, spine["p"] - pmos[1]["width"] / 2 - 0.18, y - 0.3, spine["n"] + pmos[1]["width"] / 2 + 0.18, y + fw + 0.3)
    # tap strips across the cell up to the axis: vss under the NMOS, vcc under each PMOS row
    x_edge = x_rbn - 1.5
    g_n, g_p = nmos[1], pmos[1]
    tap_strip(c, x_edge, 0.0, Y_NMOS + g_n["tap_y"], "p")
    for i in range(AUX_ROWS):
        tap_strip(c, x_edge, 0.0, Y_PMOS - i * ROW_STEP + g_p["tap_y"], "n")
    for x in (x_edge + 1.5, -1.0):                           # the NWell taps joined in metal, not through the well
        ys = [Y_PMOS - i * ROW_STEP + g_p["tap_y"] for i in range(AUX_ROWS)]
        vwire(c, 2, x, ys[-1], ys[0], 0.6)
        for y in ys:
            stack(c, x, y, 1, 2, 0.6, 0.4)
    y_nw0 = Y_PMOS - (AUX_ROWS - 1) * ROW_STEP + g_p["tap_y"] - 0.6
    rect(c, NWELL, x_edge - 0.6, y_nw0, 0.0, Y_PMOS + g_p["ytop"] + 0.6)
    return c, dict(xs=xs, q=q, spine=spine, gate_pads=gate_pads, x_edge=x_edge,
                   y_vss=Y_NMOS + g_n["tap_y"], y_vcc=[Y_PMOS - i * ROW_STEP + g_p["tap_y"] for i in range(AUX_ROWS)],
                   x_lo=x_rbn - 1.0, x_bb=x_rbn)


# ---- the Vbe-replica base bias, on the axis below both cells --------------------------------------------
Y_QREP = -36.0                  # qrep centre
Y_RTOP = -33.0                  # top of the bias resistors' bodies
X_RDA, X_RDB, X_RREP = -6.0, -12.0, 6.0
X_VCC = 3.8                     # the bias block's vcc drop (Metal3)
X_CAP = 17.0                    # inner edge of the MIMs, mirrored: cnx left (nx), cbb right (bb)
Y_CAP = -45.0                   # top edge of the MIMs
Y_SUB = -74.5                   # the bias block's substrate tap strip (vss)


def resistor(top, cell, x, l):
    """A vertical rppd PCell centred on x with its body from Y_RTOP - l to Y_RTOP. Returns the
    centres of its top and bottom contacts."""
    w = cell.bounding_box()[1][0] - 0.2
    place(top, cell, x - w / 2, Y_RTOP - l)
    return (x, Y_RTOP + 0.28), (x, Y_RTOP - l - 0.28), w - 0.04


def bias(top, npn, rda, rdb, rrep, cap, x_edge, x_bb):
    hwire(top, 4, x_bb - 0.4, -x_bb + 0.4, Y_BB, W_BB)       # bb bus from one cell's base resistors to the other's
    place(top, npn, 0.0, Y_QREP)
    npn_terminals(top, 0.0, Y_QREP)
    # qrep: collector and base to bb, emitter to nx
    vwire(top, 2, 0.0, Y_QREP + 1.03, Y_BB + 0.25, 1.0)
    stack(top, 0.0, Y_BB, 2, 4, 1.0, W_BB - 0.1)
    hwire(top, 2, 0.0, 2.5, Y_QREP - 1.14, 0.2)
    vwire(top, 2, 2.5, Y_QREP - 1.24, Y_BB + 0.25, 0.5)
    stack(top, 2.5, Y_BB, 2, 4, 0.5, W_BB - 0.1)
    stack(top, 0.0, Y_QREP, 2, 3, 0.8, 1.2)
    hwire(top, 3, X_RDA, 0.0, Y_QREP, 0.6)
    # resistors
    (ta, ba, wa) = resistor(top, rda, X_RDA, RDA_L)
    (tb, bb_, wb) = resistor(top, rdb, X_RDB, RDB_L)
    (tr, br, wr) = resistor(top, rrep, X_RREP, RREP_L)
    stack(top, *ta, 1, 3, wa, 0.3)
    vwire(top, 3, X_RDA, Y_QREP - 0.3, ta[1], 0.6)
    stack(top, *tb, 1, 2, wb, 0.3)
    hwire(top, 2, X_RDB, X_RDA, ta[1], 0.3)
    stack(top, *tr, 1, 4, wr, 0.3)
    vwire(top, 4, X_RREP, tr[1], Y_BB, 0.8)
    # vcc from the last NWell tap strip down Metal3 to rda's and rrep's lower ends
    y_vcc = Y_PMOS - (AUX_ROWS - 1) * ROW_STEP - 1.38
    stack(top, X_VCC, y_vcc, 1, 3, 0.6, 0.4)
    vwire(top, 3, X_VCC, ba[1] - 0.3, y_vcc, 0.6)
    stack(top, *ba, 1, 3, wa, 0.3)
    hwire(top, 3, X_RDA, X_VCC, ba[1], 0.6)
    stack(top, *br, 1, 3, wr, 0.3)
    hwire(top, 3, X_VCC, X_RREP, br[1], 0.6)
    # rdb's lower end to the substrate strip
    stack(top, *bb_, 1, 2, wb, 0.3)
    vwire(top, 2, X_RDB, Y_SUB, bb_[1], 0.5)
    stack(top, X_RDB, Y_SUB, 1, 2, 0.5, 0.4)
    # MIMs: top plate (TopMetal1) up to a TopVia1 onto Metal5, bottom plate (Metal5) to vss
    for sgn, net in ((-1, "nx"), (+1, "bb")):
        x0 = sgn * X_CAP if sgn > 0 else -X_CAP - CMIM_W
        place(top, cap, x0, Y_CAP - CMIM_L)
        xt = sgn * (X_CAP + 3.0)
        rect(top, TOPMETAL1, xt - 0.85, Y_CAP - 1.0, xt + 0.85, Y_CAP + 3.85)
        box(top, TOPVIA1, xt, Y_CAP + 3.0, 0.42, 0.42)
        stack(top, xt, Y_CAP + 3.0, 2 if net == "nx" else 4, 5, 0.7, 0.7)
        if net == "nx":
            vwire(top, 2, xt, Y_CAP + 2.8, ta[1] + 0.15, 0.5)
            hwire(top, 2, xt, X_RDB, ta[1], 0.3)
        else:
            vwire(top, 4, xt, Y_CAP + 2.8, Y_BB, 0.8)
        xm = x0 + CMIM_W / 2
        rect(top, METAL[5], xm - 2.0, Y_SUB, xm + 2.0, Y_CAP - CMIM_L - 0.3)
        stack(top, xm, Y_SUB, 1, 5, 4.0, 0.4)
    tap_strip(top, x_edge, -x_edge, Y_SUB, "p")
    # the core's two vss strips joined at both outer edges (Metal2)
    for sgn in (-1, +1):
        x = sgn * (-x_edge - 0.5)
        vwire(top, 2, x, Y_SUB, Y_NMOS - 1.38, 0.6)
        stack(top, x, Y_SUB, 1, 2, 0.6, 0.4)
        stack(top, x, Y_NMOS - 1.38, 1, 2, 0.6, 0.4)


# ---- ports --------------------------------------------------------------------------------------------
PORTS = "vcc vss gip gin aip ain gqp gqn aqp aqn loip loin loqp loqn eip ein eqp eqn rfp rfn".split()


def label(top, name, m, x, y):
    box(top, PIN[m], x, y, 0.4, 0.4)
    top.add(gdstk.Label(name, (x, y), layer=PIN[m][0], texttype=PIN[m][1]))


def ports(top, geo):
    g, sp = geo["gate_pads"], geo["spine"]
    at = {"vcc": (1, -30.0, geo["y_vcc"][0]), "vss": (1, -30.0, geo["y_vss"]),
          "rfp": (3, 0.0, Y_RFP), "rfn": (3, 0.0, Y_RFN)}
    for cell, sgn in (("i", 1), ("q", -1)):
        at[f"g{cell}p"] = (2, sgn * g["p"][0][0], g["p"][0][1])
        at[f"g{cell}n"] = (2, sgn * g["n"][0][0], g["n"][0][1])
        at[f"a{cell}p"] = (2, sgn * g["p"][1][0], g["p"][1][1])
        at[f"a{cell}n"] = (2, sgn * g["n"][1][0], g["n"][1][1])
        at[f"lo{cell}p"] = (3, sgn * (geo["x_lo"] + 0.5), Y_LOP)
        at[f"lo{cell}n"] = (3, sgn * (geo["x_lo"] + 0.5), Y_LON)
        at[f"e{cell}p"] = (3, sgn * sp["p"], Y_E)
        at[f"e{cell}n"] = (3, sgn * sp["n"], Y_E)
    for name in PORTS:
        label(top, name, *at[name])


def build():
    lib = gdstk.Library("core", unit=1e-6, precision=1e-9)
    npn, npn_deps = npn_cell()
    nmos = mos("nmos", GM_W, GM_NG)
    pmos = mos("pmos", AUX_W / AUX_ROWS, AUX_NG // AUX_ROWS)
    rb = pcell("rppd", w=f"{RB_W:g}u", l=f"{RB_L:g}u")
    rda = pcell("rppd", w=f"{RDA_W:g}u", l=f"{RDA_L:g}u")
    rdb = pcell("rppd", w=f"{RDB_W:g}u", l=f"{RDB_L:g}u")
    rrep = pcell("rppd", w=f"{RREP_W:g}u", l=f"{RREP_L:g}u")
    cap = pcell("cmim", w=f"{CMIM_W:g}u", l=f"{CMIM_L:g}u")
    cell, geo = mixer_cell(npn, nmos, pmos, rb)
    top = gdstk.Cell("core")
    place(top, cell, 0.0, 0.0)                      # I cell
    place(top, cell, 0.0, 0.0, mirror=True)         # Q cell: the I cell mirrored about the rf+- axis
    bias(top, npn, rda, rdb, rrep, cap, geo["x_edge"], geo["x_bb"])
    ports(top, geo)
    for c in [top, cell, npn, nmos[0], pmos[0], rb, rda, rdb, rrep, cap] + npn_deps:
        if c.name not in {x.name for x in lib.cells}:
            lib.add(c)
    return lib


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "core.gds"))
    ap.add_argument("--png", help="also draw the layout to this PNG (through KLayout's Python)")
    args = ap.parse_args()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    build().write_gds(args.out, timestamp=datetime.datetime(2026, 1, 1))   # the same file every build
    print(f"wrote {args.out}")
    if args.png:
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), os.path.join(HERE, "png.py"), args.out, args.png],
                       check=True)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())

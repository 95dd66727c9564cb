# ----------------------------------------------------------------------------
# varbank.py    Layout of the switched varactor bank
# ----------------------------------------------------------------------------

import gdstk

import kit
from kit import box, cuts, snap
from kit import ACTIV, CONT, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2
from kit import GATPOLY as POLY
from kit import M3_PIN as M3PIN
from kit import M3_TEXT as M3TEXT

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

COLUMNS     = 2
COLUMN      = 8.60      # column pitch, one 4-finger row and a 0.58 lane
ROW         = 1.63      # row pitch, tap strips shared by neighbouring rows
ROW_ACTIV   = 8.02
FINGER_STEP = 1.93
GATE_L      = 1.55
TAP_H       = 0.30
WELL_X      = 0.54      # NWell to the first row Activ
WELL_Y      = 0.87
XK_MARGIN   = 1.60      # last row Activ to NWell, holds the Xk spine
SWITCH_ROW  = 3.20
FINGERS     = 11        # switch fingers per row, 2.3 um each
RES_PITCH   = 1.40
RING        = 0.50      # substrate tap strip width
RING_GAP    = 0.95      # tap strip to NWell, Activ or resistor
SPINE_W     = 3.00      # TANK strip on the left edge
CHANNEL     = 2.60      # pitch of the gate lines to the bottom edge

# Varactor rows and switch rows of each branch
BRANCHES = [(2, 1), (4, 2), (8, 4), (16, 8), (32, 16)]


def via1(cell, x0, y0, x1, y1):
    cuts(cell, VIA1, x0, y0, x1, y1, 0.19, 0.22)


def via2(cell, x0, y0, x1, y1):
    cuts(cell, VIA2, x0, y0, x1, y1, 0.19, 0.41, 0.1)


def substrate_tap(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, METAL1, x0, y0, x1, y1)
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.20, 0.07)


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))


# ----------------------------------------------------------------------------
# Varactor well
# ----------------------------------------------------------------------------
# Rows of four 0.5 um fingers, two columns wide. Each S/D finger drops onto
# the tap strip below its row with one contact and goes up to a Metal2 Xk
# strap through a via in the open gap. The gate contacts carry a Metal1
# TANK strap, taken up in the two lanes to Metal3 stripes that join the
# TANK strip on the left. Metal1 runs along the tap strips only on the top
# one, because a continuous Xk line beside each TANK strap doubled the
# TANK to Xk wiring capacitance.

# ----------------------------------------------------------------------------
# Unit series resistance
# ----------------------------------------------------------------------------
# The compact model takes the accumulation charge out through an ideal bulk
# pin. Each 0.5 um finger is an n-well line shorted at both ends (R/12), and
# the charge then dips under the trench to the tap strips on both sides of
# its row, 0.33 um away on the open side and 0.50 um on the gate-contact
# side, plus an estimated 0.30 um of trench. The kit gives no n-well sheet
# resistance, so 1 kohm/sq is taken. The gate adds salicided poly fed from
# one end (R/3), four contacts a finger and the Metal1 strap. A unit is two
# rows of two four-finger devices.

WELLS = {}

RSH_WELL   = 1000.0
RSH_POLY   = 7.0
R_CONTACT  = 15.0
R_STRAP    = 0.25
FINGER_W   = 0.5
UNIT_ROWS  = 4
GAP_OPEN   = 0.33
GAP_GATE   = ROW - FINGER_W - TAP_H - GAP_OPEN
TRENCH     = 0.30
GATE_CUTS  = 4


def unit_resistance():
    fingers = 16
    d_open, d_gate = GAP_OPEN + TRENCH, GAP_GATE + TRENCH
    r_well = RSH_WELL * (FINGER_W / (12 * GATE_L * fingers)
                         + d_open * d_gate / (d_open + d_gate) / (UNIT_ROWS * ROW_ACTIV))
    r_gate = (RSH_POLY * FINGER_W / (3 * GATE_L) + R_CONTACT / GATE_CUTS) / fingers + R_STRAP
    return r_well + r_gate


def well_size(rows):
    width = WELL_X + (COLUMNS - 1) * COLUMN + ROW_ACTIV + XK_MARGIN
    return width, rows * ROW + 0.78


def draw_row(cell, device, xa, yr, dummy):
    last = xa + (COLUMNS - 1) * COLUMN + ROW_ACTIV
    box(cell, PSD, xa - 0.18, yr - 0.30, last + 0.18, yr + 0.93)
    box(cell, METAL1, xa - 0.435, yr + 0.68, last - 0.2, yr + 0.84)
    for c in range(COLUMNS):
        xc = xa + c * COLUMN
        place(cell, device, xc, yr)
        for f in range(4):
            xg = xc + 0.34 + f * FINGER_STEP
            box(cell, POLY, xg, yr + 0.5, xg + GATE_L, yr + 0.91)
            for k in range(4):
                xk = xg + 0.185 + 0.34 * k
                box(cell, CONT, xk, yr + 0.68, xk + 0.16, yr + 0.84)
        for s in range(5):
            xs = xc + 0.07 + s * FINGER_STEP
            box(cell, METAL1, xs, yr - 0.61, xs + 0.16, yr)
            if not dummy:
                box(cell, CONT, xs, yr - 0.56, xs + 0.16, yr - 0.40)
                box(cell, METAL1, xs - 0.065, yr - 0.30, xs + 0.225, yr - 0.08)
                box(cell, VIA1, xs - 0.015, yr - 0.285, xs + 0.175, yr - 0.095)


def draw_well(cell, device, x0, y0, rows, dummy=False):
    xa, ya = x0 + WELL_X, y0 + WELL_Y
    width, height = well_size(rows)
    x1, y1 = x0 + width, y0 + height
    last = xa + (COLUMNS - 1) * COLUMN + ROW_ACTIV
    box(cell, NWELL, x0, y0, x1, y1)
    for r in range(rows):
        draw_row(cell, device, xa, ya + r * ROW, dummy)

    # n-well tap strips
    fingers = [xa + c * COLUMN + 0.07 + s * FINGER_STEP for c in range(COLUMNS) for s in range(5)]
    for j in range(rows + 1):
        yt = ya - 0.63 + j * ROW
        box(cell, ACTIV, xa - 0.30, yt, last + 0.30, yt + TAP_H)
        if dummy:
            box(cell, METAL1, xa - 0.435, yt + 0.07, last + 0.30, yt + 0.23)
            cuts(cell, CONT, xa - 0.23, yt + 0.07, last + 0.23, yt + 0.23, 0.16, 0.20)
    lanes = [xa + c * COLUMN - 0.29 for c in range(COLUMNS)]
    if dummy:
        # gate, S/D and well all on one net
        for xl in lanes + [last + 0.29]:
            box(cell, METAL1, xl - 0.145, ya - 0.56, xl + 0.145, ya - 0.63 + rows * ROW + 0.23)
        return x1, y1

    # top tap strip, tied to the Xk spine
    yt = ya - 0.63 + rows * ROW
    for xs in fingers:
        box(cell, CONT, xs, yt + 0.07, xs + 0.16, yt + 0.23)
    box(cell, METAL1, fingers[0] - 0.05, yt + 0.07, x1 - 0.455, yt + 0.23)
    box(cell, METAL1, x1 - 0.745, yt + 0.045, x1 - 0.455, yt + 0.255)
    box(cell, VIA1, x1 - 0.695, yt + 0.055, x1 - 0.505, yt + 0.245)

    # Xk straps and spine
    spine = (last + 0.35, x1 - 0.15)
    for r in range(rows):
        yr = ya + r * ROW
        box(cell, METAL2, xa - 0.05, yr - 0.45, spine[1], yr + 0.35)
    box(cell, METAL2, spine[0], y0 + 0.3, spine[1], y1 - 0.15)
    box(cell, METAL3, spine[0], y0 + 0.3, spine[1], y1 - 0.3)
    via2(cell, spine[0], y0 + 0.3, spine[1], y1 - 0.3)

    # TANK lanes, stripes and bars
    for r in range(rows):
        yr = ya + r * ROW
        for xl in lanes:
            box(cell, METAL1, xl - 0.145, yr + 0.655, xl + 0.145, yr + 0.865)
            box(cell, VIA1, xl - 0.095, yr + 0.665, xl + 0.095, yr + 0.855)
            box(cell, METAL2, xl - 0.2, yr + 0.56, xl + 0.2, yr + 0.96)
            box(cell, VIA2, xl - 0.095, yr + 0.665, xl + 0.095, yr + 0.855)
    stripe = lanes[-1] + 1.25
    box(cell, METAL3, lanes[-1] - 1.25, y0 + 0.5, stripe, y1 - 0.5)
    for r in list(range(0, rows, 8)) + [rows - 1]:
        yr = ya + r * ROW
        box(cell, METAL3, 0, yr + 0.42, stripe, yr + 1.16)
    return x1, y1


# ----------------------------------------------------------------------------
# Hold resistor
# ----------------------------------------------------------------------------
# Four rhigh pieces side by side in series, under the VSS spine. The first
# starts on the Xk bus of the lowest switch row, and the last ends on the
# substrate tap strip under the band.

def draw_hold(cell, device, x, y, ring_top):
    pads = []
    for i in range(4):
        xr = x + i * RES_PITCH
        place(cell, device, xr, y)
        pads.append(((xr + 0.02, y - 0.41, xr + 0.48, y - 0.15),
                     (xr + 0.02, y + 7.77, xr + 0.48, y + 8.03)))
    for first, second, end in ((0, 1, 1), (1, 2, 0), (2, 3, 1)):
        a, b = pads[first][end], pads[second][end]
        box(cell, METAL1, a[0], a[1], b[2], b[3])
    x0, y0, x1, y1 = pads[0][0]
    box(cell, VIA1, x0 + 0.135, y0 + 0.035, x0 + 0.325, y0 + 0.225)
    x0, y0, x1, y1 = pads[3][0]
    box(cell, METAL1, x0, ring_top - 0.1, x1, y1)


# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------
# Rows of eleven 2.3 um fingers. The drains carry Xk on a Metal2 bus along the
# lower half of each row, the sources VSS along the upper half. Metal3 takes
# Xk from the left part of the rows and VSS from the right part. The gate
# straps meet a Metal2 line on the left, which leaves over the top row.

def draw_switch(cell, device, xs, ys, count, vss_end, gate_end):
    width = 0.3 + 0.51 * FINGERS
    for i in range(count):
        ry = ys + i * SWITCH_ROW
        place(cell, device, xs, ry)
        for s in range(FINGERS + 1):
            xc = xs + 0.15 + 0.51 * s
            box(cell, METAL1, xc - 0.105, ry, xc + 0.105, ry + 2.3)
            low = ry + 0.2 if s % 2 else ry + 1.5
            box(cell, VIA1, xc - 0.095, low, xc + 0.095, low + 0.19)
            box(cell, VIA1, xc - 0.095, low + 0.41, xc + 0.095, low + 0.60)
        box(cell, METAL2, xs, ry + 0.1, xs + width, ry + 1.0)
        box(cell, METAL2, xs, ry + 1.3, xs + width, ry + 2.2)

        # gate strap
        box(cell, POLY, xs + 0.255, ry + 2.47, xs + width - 0.255, ry + 2.77)
        for g in range(FINGERS):
            xc = xs + 0.405 + 0.51 * g
            box(cell, CONT, xc - 0.08, ry + 2.54, xc + 0.08, ry + 2.70)
        box(cell, METAL1, xs - 0.84, ry + 2.52, xs + width - 0.275, ry + 2.73)
        box(cell, VIA1, xs - 0.79, ry + 2.53, xs - 0.60, ry + 2.72)

        via2(cell, xs, ry + 0.1, xs + 2.45, ry + 1.0)
        via2(cell, xs + 2.95, ry + 1.3, xs + width, ry + 2.2)

    top = ys + (count - 1) * SWITCH_ROW
    box(cell, METAL2, xs - 0.95, ys + 2.45, xs - 0.45, top + 2.85)
    box(cell, METAL2, xs - 0.95, top + 2.48, gate_end, top + 2.85)
    box(cell, METAL3, xs + 2.95, ys, vss_end, top + 2.85)
    return top + 2.48, top + 2.85


# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------
# The wells form one column along the TANK strip on the left edge, with the
# largest branch nearest the VSS edge at the bottom. Each band holds a well
# with its Xk spine, a substrate tap strip, the switch and the hold
# resistor, and substrate tap strips run between the bands.

def draw_varbank(pcell):
    cell = gdstk.Cell("pirf_varbank")
    device = kit.devices(pcell, "pirf_varbank")

    varactor = device("pmos", {"w": "2u", "l": "1.55u", "ng": 4})
    hold = device("rhigh", {"w": "0.5u", "l": "7.62u", "b": 0})
    switch = device("nmos", {"w": f"{2.3 * FINGERS:.1f}u", "l": "0.13u", "ng": FINGERS})

    well_width = well_size(1)[0]
    xs = well_width + RING_GAP + RING + 1.65
    spine_left, spine_right = xs + 2.95, xs + 12.5
    ring_left = SPINE_W + 0.5
    rings = []

    # bottom dummy
    y = 0.5
    rings.append(y)
    y += RING + RING_GAP
    top = draw_well(cell, varactor, 0, y, 1, dummy=True)[1]
    box(cell, METAL1, ring_left + 0.1, y - RING_GAP - 0.1, ring_left + 0.6, y + 0.54)
    y = top + RING_GAP
    rings.append(y)
    y += RING + RING_GAP

    # branches, largest first
    tank_bottom = y
    gates = []
    for k in reversed(range(len(BRANCHES))):
        rows, count = BRANCHES[k]
        well_top = draw_well(cell, varactor, 0, y, rows)[1]
        WELLS[k] = (rows // 2, *well_size(rows))
        ys = y + 0.3
        gate_end = spine_right + 1.9 + CHANNEL * k
        gates.append((k, draw_switch(cell, switch, xs, ys, count, spine_right, gate_end)))
        draw_hold(cell, hold, xs + 6.4, ys + 0.83, y - RING_GAP)
        box(cell, METAL2, xs + 5.0, ys + 0.1, xs + 6.9, ys + 1.0)
        switch_top = ys + (count - 1) * SWITCH_ROW + 2.85
        band_top = max(well_top, ys + 9.06, switch_top)

        # Xk from the spine to the switch
        box(cell, METAL3, well_width - 1.25, min(y + 0.3, ys), xs + 2.45, max(well_top - 0.3, switch_top))

        substrate_tap(cell, well_width + RING_GAP, y - RING_GAP, well_width + RING_GAP + RING,
                      band_top + RING_GAP)
        y = band_top + RING_GAP
        rings.append(y)
        y += RING + RING_GAP
    tank_top = well_top

    # top dummy
    top = draw_well(cell, varactor, 0, y, 1, dummy=True)[1]
    box(cell, METAL1, ring_left + 0.1, y - RING_GAP - 0.1, ring_left + 0.6, y + 0.54)
    y = top + RING_GAP
    rings.append(y)

    # substrate tap strips, tied to the VSS spine
    for yr in rings:
        substrate_tap(cell, ring_left, yr, spine_right, yr + RING)
        box(cell, METAL2, spine_left + 0.3, yr, spine_right - 0.3, yr + RING)
        via1(cell, spine_left + 0.3, yr + 0.05, spine_right - 0.3, yr + RING - 0.05)
        via2(cell, spine_left + 0.3, yr - 0.05, spine_right - 0.3, yr + RING + 0.05)

    # TANK strip and VSS spine
    box(cell, METAL3, 0, tank_bottom, SPINE_W, tank_top)
    box(cell, METAL3, spine_left, 0, spine_right, rings[-1] + RING)
    box(cell, METAL3, 0, 0, spine_right, 2.0)

    # gate lines to the bottom edge
    ports = {"TANK": (0, tank_bottom, SPINE_W, tank_top), "VSS": (0, 0, spine_right, 2.0)}
    for k, (low, high) in gates:
        xc = spine_right + 1.6 + CHANNEL * k
        box(cell, VIA2, xc - 0.095, low + 0.09, xc + 0.095, low + 0.28)
        box(cell, METAL3, xc - 0.3, 0, xc + 0.3, high)
        box(cell, METAL3, xc - 1.0, 0, xc + 1.0, 2.0)
        ports[f"VG{k}"] = (xc - 1.0, 0, xc + 1.0, 2.0)

    # port labels
    for name, (x0, y0, x1, y1) in ports.items():
        box(cell, M3PIN, x0, y0, x1, y1)
        cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                             layer=M3TEXT[0], texttype=M3TEXT[1]))
    return cell

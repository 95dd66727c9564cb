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
# Varactor unit
# ----------------------------------------------------------------------------
# Every well dimension, the unit's resistance and the records follow from
# these. A unit fills whole rows of COLUMNS devices of DEVICE_FINGERS each.

GATE_L         = 1.55
FINGER_W       = 1.0
UNIT_FINGERS   = 8
DEVICE_FINGERS = 4
COLUMNS        = 2

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

FINGER_STEP  = GATE_L + 0.38   # S/D pitch of the kit's pmos
TAP_H        = 0.30
GAP_OPEN     = 0.33            # pSD enclosure of the gate, then pSD to the tap
GATE_EXT     = 0.41            # poly beyond the active under the gate contacts
GAP_GATE     = 0.50            # TANK strap to the next row's S/D drops (M1.b)
TAP_OVERHANG = 0.07            # tap strip beyond the row's active
WELL_ACTIV   = 0.31            # NW.c
WELL_TAP     = 0.24            # NW.e
LANE         = 0.58            # between columns, holds a TANK lane
ROW_X        = 0.54            # first row active, keeps the first lane under the TANK strip
STRIPE_W     = 0.60            # Metal3 TANK stripe over a lane
BAR_ROWS     = 8               # rows between Metal3 TANK bars
SWITCH_ROW   = 3.20
SWITCH_XK    = 2.45            # switch Xk Metal3 from the rows' left end
SWITCH_VSS   = 3.05            # switch VSS Metal3, M3.f space to the Xk Metal3
FINGERS      = 13              # switch fingers per row, 2.3 um each
RES_PITCH    = 1.40
RING         = 0.50            # substrate tap strip width
RING_GAP     = 0.95            # tap strip to NWell, Activ or resistor
TAP_CLEAR    = 10.0            # NWell to the nearest substrate tap strip
LATCH_UP     = 20.0            # LU.b, N+ active to the nearest substrate tie
STRIP_REACH  = 19.5            # switch's far Activ edge to its tap strip
TANK_W       = 3.00            # TANK strip on the left edge
CHANNEL      = 2.60            # pitch of the gate lines to the bottom edge

ROW_ACTIV  = DEVICE_FINGERS * FINGER_STEP + 0.30
COLUMN     = ROW_ACTIV + LANE
ROW        = TAP_H + GAP_OPEN + FINGER_W + GAP_GATE
ROW_LENGTH = (COLUMNS - 1) * COLUMN + ROW_ACTIV
SWITCH_W   = 0.30 + 0.51 * FINGERS
HOLD_X     = SWITCH_W + 0.49   # hold resistor beside the switch rows
HOLD_W     = 3 * RES_PITCH + 0.50
UNIT_ROWS  = UNIT_FINGERS // (DEVICE_FINGERS * COLUMNS)
WELL_X     = max(WELL_ACTIV, TAP_OVERHANG + WELL_TAP)
WELL_Y     = WELL_TAP + TAP_H + GAP_OPEN
WELL_LEFT  = ROW_X - WELL_X
WELL_RIGHT = ROW_X + ROW_LENGTH + WELL_X
XK_SPINE   = (ROW_X + ROW_LENGTH + 0.05, ROW_X + ROW_LENGTH + 1.05)

if UNIT_ROWS * DEVICE_FINGERS * COLUMNS != UNIT_FINGERS:
    raise ValueError("a varactor unit must fill whole rows")

# Switch rows of each branch, branch k holding 2^k units
SWITCH_ROWS = [1, 2, 4, 8, 16]


def via1(cell, x0, y0, x1, y1):
    cuts(cell, VIA1, x0, y0, x1, y1, 0.19, 0.22)


def via2(cell, x0, y0, x1, y1):
    cuts(cell, VIA2, x0, y0, x1, y1, 0.19, 0.41, 0.1)


def substrate_tap(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, METAL1, x0, y0, x1, y1)
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.20, 0.07)
    DRAWN["taps"].append((x0, y0, x1, y1))


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))


def footprint(device, layer):
    shapes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in shapes), min(b[0][1] for b in shapes),
            max(b[1][0] for b in shapes), max(b[1][1] for b in shapes))


# ----------------------------------------------------------------------------
# Varactor well
# ----------------------------------------------------------------------------
# Rows of COLUMNS devices side by side, each row between two n-well tap
# strips that neighbouring rows share. Each S/D finger drops onto the tap
# strip below its row with one contact and goes up to a Metal2 Xk strap
# through a via in the open gap. The straps stay in that gap, off the gates,
# and end on the Xk spine beside the well. The gate contacts carry a Metal1
# TANK strap, taken up to Metal2 and Metal3 in a lane left of every device.
# The first lane lies under the TANK strip, and the others rise to narrow
# Metal3 stripes joined to the strip by bars. Metal1 runs along a tap strip
# only on the top one, because a continuous Xk line beside each TANK strap
# doubled the TANK to Xk wiring capacitance.
#
# The n-well edge keeps the kit's minimum enclosure of the row actives and
# tap strips. Metal needs no well under it, so the Xk spine sits outside.

DRAWN = {"wells": {}, "switches": {}, "taps": [], "unit": None}


def draw_row(cell, device, yr, dummy, shapes):
    xa, last = ROW_X, ROW_X + ROW_LENGTH
    gate = yr + FINGER_W + 0.26
    tap = yr - GAP_OPEN - TAP_H / 2
    box(cell, PSD, xa - 0.18, yr - 0.30, last + 0.18, gate + 0.17)
    box(cell, METAL1, xa - 0.435, gate - 0.08, last - 0.2, gate + 0.08)
    for c in range(COLUMNS):
        xc = xa + c * COLUMN
        place(cell, device, xc, yr)
        shapes["activ"].append((xc, yr, xc + ROW_ACTIV, yr + FINGER_W))
        for f in range(DEVICE_FINGERS):
            xg = xc + 0.34 + f * FINGER_STEP
            box(cell, POLY, xg, yr + FINGER_W, xg + GATE_L, yr + FINGER_W + GATE_EXT)
            count = cuts(cell, CONT, xg, gate - 0.08, xg + GATE_L, gate + 0.08, 0.16, 0.18, 0.07)
            shapes["gates"].append(((xg, yr, xg + GATE_L, yr + FINGER_W), count))
        for s in range(DEVICE_FINGERS + 1):
            xs = xc + 0.07 + s * FINGER_STEP
            box(cell, METAL1, xs, tap - 0.13, xs + 0.16, yr)
            if not dummy:
                box(cell, CONT, xs, tap - 0.08, xs + 0.16, tap + 0.08)
                box(cell, METAL1, xs - 0.065, yr - 0.30, xs + 0.225, yr - 0.08)
                box(cell, VIA1, xs - 0.015, yr - 0.285, xs + 0.175, yr - 0.095)


def draw_well(cell, device, y0, rows, dummy=False):
    xa, last = ROW_X, ROW_X + ROW_LENGTH
    ya = y0 + WELL_Y
    x0, x1 = WELL_LEFT, WELL_RIGHT
    y1 = y0 + rows * ROW + 2 * WELL_TAP + TAP_H
    box(cell, NWELL, x0, y0, x1, y1)
    shapes = {"activ": [], "gates": [], "taps": [], "well": (x0, y0, x1, y1)}
    for r in range(rows):
        draw_row(cell, device, ya + r * ROW, dummy, shapes)

    # n-well tap strips
    fingers = [xa + c * COLUMN + 0.07 + s * FINGER_STEP
               for c in range(COLUMNS) for s in range(DEVICE_FINGERS + 1)]
    for j in range(rows + 1):
        yt = ya - GAP_OPEN - TAP_H + j * ROW
        box(cell, ACTIV, xa - TAP_OVERHANG, yt, last + TAP_OVERHANG, yt + TAP_H)
        shapes["taps"].append((xa - TAP_OVERHANG, yt, last + TAP_OVERHANG, yt + TAP_H))
        if dummy:
            box(cell, METAL1, xa - 0.435, yt + 0.07, last + 0.435, yt + 0.23)
            cuts(cell, CONT, xa, yt + 0.07, last, yt + 0.23, 0.16, 0.20)
    lanes = [xa + c * COLUMN - 0.29 for c in range(COLUMNS)]
    if dummy:
        # gate, S/D and well all on one net
        bottom, top = shapes["taps"][0][1], shapes["taps"][-1][1]
        for xl in lanes + [last + 0.29]:
            box(cell, METAL1, xl - 0.145, bottom + 0.07, xl + 0.145, top + 0.23)
        return shapes

    # top tap strip, tied to the Xk spine
    yt = ya - GAP_OPEN - TAP_H + rows * ROW
    middle = sum(XK_SPINE) / 2
    for xs in fingers:
        box(cell, CONT, xs, yt + 0.07, xs + 0.16, yt + 0.23)
    box(cell, METAL1, fingers[0] - 0.05, yt + 0.07, middle + 0.145, yt + 0.23)
    box(cell, METAL1, middle - 0.145, yt + 0.045, middle + 0.145, yt + 0.255)
    box(cell, VIA1, middle - 0.095, yt + 0.055, middle + 0.095, yt + 0.245)

    # Xk straps and spine
    for r in range(rows):
        yr = ya + r * ROW
        box(cell, METAL2, xa - 0.05, yr - 0.335, XK_SPINE[1], yr - 0.045)
    box(cell, METAL2, XK_SPINE[0], y0 + 0.3, XK_SPINE[1], y1 - 0.15)
    box(cell, METAL3, XK_SPINE[0], y0 + 0.3, XK_SPINE[1], y1 - 0.3)
    via2(cell, XK_SPINE[0], y0 + 0.3, XK_SPINE[1], y1 - 0.3)

    # TANK lanes, stripes and bars
    for r in range(rows):
        gate = ya + r * ROW + FINGER_W + 0.26
        for xl in lanes:
            box(cell, METAL1, xl - 0.145, gate - 0.105, xl + 0.145, gate + 0.105)
            box(cell, VIA1, xl - 0.095, gate - 0.095, xl + 0.095, gate + 0.095)
            box(cell, METAL2, xl - 0.2, gate - 0.2, xl + 0.2, gate + 0.2)
            box(cell, VIA2, xl - 0.095, gate - 0.095, xl + 0.095, gate + 0.095)
    if COLUMNS > 1:
        for xl in lanes[1:]:
            box(cell, METAL3, xl - STRIPE_W / 2, y0 + 0.5, xl + STRIPE_W / 2, y1 - 0.5)
        for r in list(range(0, rows, BAR_ROWS)) + [rows - 1]:
            gate = ya + r * ROW + FINGER_W + 0.26
            box(cell, METAL3, 0, gate - 0.25, lanes[-1] + STRIPE_W / 2, gate + 0.35)
    return shapes


# ----------------------------------------------------------------------------
# Unit series resistance
# ----------------------------------------------------------------------------
# The compact model takes the accumulation charge out through an ideal bulk
# pin, so the unit's tap carries the n-well path, taken here from the well
# of branch 0 as drawn. A finger with a tap strip along both ends is an
# n-well line shorted at both ends (R/12 of its W/L squares), one fed from
# one end only is R/3. The charge then dips under the trench to each tap
# strip along the row's active, across the gap plus an estimated 0.30 um
# of trench. The kit gives no n-well sheet resistance, so 1 kohm/sq is
# taken. The gate adds salicided poly fed from one end (R/3), the contacts
# drawn on each finger and the Metal1 strap.

RSH_WELL  = 1000.0
RSH_POLY  = 7.0
R_CONTACT = 15.0
R_STRAP   = 0.25
TRENCH    = 0.30
REACH     = 1.0      # largest active to tap strip gap that still feeds


def parallel(values):
    return 1.0 / sum(1.0 / value for value in values)


def facing(edge, taps, x0, x1, below):
    # Gap from an active edge to the tap strip that runs along it
    gaps = []
    for tx0, ty0, tx1, ty1 in taps:
        if tx0 <= x0 and tx1 >= x1:
            gap = edge - ty1 if below else ty0 - edge
            if 0 < gap <= REACH:
                gaps.append(gap)
    return min(gaps) if gaps else None


def unit_resistance(shapes, units):
    taps = shapes["taps"]
    fingers, gates = [], []
    for (x0, y0, x1, y1), count in shapes["gates"]:
        fed = [facing(y0, taps, x0, x1, True), facing(y1, taps, x0, x1, False)]
        ends = sum(gap is not None for gap in fed)
        if ends == 0:
            raise ValueError(f"varactor finger at ({x0:.2f}, {y0:.2f}) has no n-well tap")
        squares = (y1 - y0) / (x1 - x0)
        fingers.append(RSH_WELL * squares / (12 if ends == 2 else 3))
        gates.append(RSH_POLY * squares / 3 + R_CONTACT / count)

    paths = []
    for x0, y0, x1, y1 in shapes["activ"]:
        for gap in (facing(y0, taps, x0, x1, True), facing(y1, taps, x0, x1, False)):
            if gap is not None:
                paths.append(RSH_WELL * (gap + TRENCH) / (x1 - x0))

    r_well = units * (parallel(fingers) + parallel(paths))
    r_gate = units * parallel(gates) + R_STRAP
    return {"r_unit": r_well + r_gate, "r_well": r_well, "r_gate": r_gate}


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
# Rows of fourteen 2.3 um fingers. The drains carry Xk on a Metal2 bus along
# the lower half of each row, the sources VSS along the upper half. Metal3
# takes Xk from the left part of the rows and VSS from the right part. The
# gate straps meet a Metal2 line on the left, which leaves over the top row.

def draw_switch(cell, device, xs, ys, count, vss_end, gate_end):
    width = SWITCH_W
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

        via2(cell, xs, ry + 0.1, xs + SWITCH_XK, ry + 1.0)
        via2(cell, xs + SWITCH_VSS, ry + 1.3, xs + width, ry + 2.2)

    top = ys + (count - 1) * SWITCH_ROW
    box(cell, METAL2, xs - 0.95, ys + 2.45, xs - 0.45, top + 2.85)
    box(cell, METAL2, xs - 0.95, top + 2.48, gate_end, top + 2.85)
    box(cell, METAL3, xs + SWITCH_VSS, ys, vss_end, top + 2.85)
    return top + 2.48, top + 2.85


# ----------------------------------------------------------------------------
# Latch-up reach
# ----------------------------------------------------------------------------
# The kit's LU.b check passes a row of fingers as soon as any part of its
# Activ lies within reach of a tie, so the far edge of every row is checked
# here instead.

def far_edge_reach(rows, strip_x):
    """Largest distance (um) from a row's far Activ edge to the strip on its
    right; rows are (x0, y0, x1, y1) boxes."""
    if not rows:
        raise ValueError("no switch rows to check against the tap strip")
    reach = max(strip_x - row[0] for row in rows)
    if reach > LATCH_UP + 1e-9:
        raise ValueError(f"the switch's far fingers lie {reach:.3f} um from their tap strip, "
                         f"beyond LU.b ({LATCH_UP:g} um)")
    return reach


# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------
# The wells form one column along the TANK strip on the left edge, with the
# largest branch nearest the VSS edge at the bottom. Each band holds a well
# with its Xk spine, a substrate tap strip, the switch and the hold
# resistor, and substrate tap strips run between the bands. From branch 2
# up the switch rows are taller than the well and set the band's height.

def draw_varbank(pcell):
    cell = gdstk.Cell("pirf_varbank")
    device = kit.devices(pcell, "pirf_varbank")
    DRAWN.update(wells={}, switches={}, taps=[], unit=None)

    varactor = device("pmos", {"w": f"{FINGER_W * DEVICE_FINGERS:g}u", "l": f"{GATE_L:g}u",
                               "ng": DEVICE_FINGERS})
    hold = device("rhigh", {"w": "0.5u", "l": "7.62u", "b": 0})
    switch = device("nmos", {"w": f"{2.3 * FINGERS:.1f}u", "l": "0.13u", "ng": FINGERS})
    switch_activ = footprint(switch, ACTIV)

    # The switch's tap strip sits as far out as LU.b allows, because the off
    # drains' substrate paths lie well above 1/(wC) at 2.7 GHz, where their
    # loss falls as the path grows.
    xs = WELL_RIGHT + RING_GAP + RING + 1.65
    strip_x = snap(xs + switch_activ[0] + STRIP_REACH)
    spine_left, spine_right = xs + SWITCH_VSS, strip_x + RING + 0.45
    ring_left = TANK_W + 0.5
    clear_x = max(WELL_RIGHT + TAP_CLEAR, strip_x)
    if strip_x < WELL_RIGHT + TAP_CLEAR:
        raise ValueError("the switch's tap strip would lie within TAP_CLEAR of the well")
    if strip_x < xs + HOLD_X + HOLD_W + RING_GAP:
        raise ValueError("the switch's tap strip would lie under the hold resistor")
    rings = []

    # bottom dummy
    y = 0.5
    rings.append(y)
    y += RING + RING_GAP
    top = draw_well(cell, varactor, y, 1, dummy=True)["well"][3]
    box(cell, METAL1, ring_left + 0.1, y - RING_GAP - 0.1, ring_left + 0.6, y + WELL_TAP + TAP_H)
    y = top + RING_GAP
    rings.append(y)
    y += RING + RING_GAP

    # branches, largest first
    tank_bottom = y
    gates = []
    for k in reversed(range(len(SWITCH_ROWS))):
        units, count = 2**k, SWITCH_ROWS[k]
        shapes = draw_well(cell, varactor, y, units * UNIT_ROWS)
        well_top = shapes["well"][3]
        DRAWN["wells"][k] = {"units": units, "box": shapes["well"]}
        if k == 0:
            DRAWN["unit"] = unit_resistance(shapes, units)
        ys = y + 0.3
        gate_end = spine_right + 1.9 + CHANNEL * k
        gates.append((k, draw_switch(cell, switch, xs, ys, count, spine_right, gate_end)))
        top = ys + (count - 1) * SWITCH_ROW
        DRAWN["switches"][k] = {"fingers": FINGERS * count, "finger_w": 2.3,
                                "box": (xs + switch_activ[0], ys + switch_activ[1],
                                        xs + switch_activ[2], top + switch_activ[3])}
        draw_hold(cell, hold, xs + HOLD_X, ys + 0.83, y - RING_GAP)
        box(cell, METAL2, xs + HOLD_X - 1.4, ys + 0.1, xs + HOLD_X + 0.5, ys + 1.0)
        switch_top = top + 2.85
        band_top = max(well_top, ys + 9.06, switch_top)

        # Xk from the spine to the switch
        box(cell, METAL3, XK_SPINE[0], min(y + 0.3, ys), xs + SWITCH_XK,
            max(well_top - 0.3, switch_top))

        # The switch's tap strip lies beyond the hold resistor, away from the
        # well and the switch, because a strip beside either puts its
        # junction's substrate path near the resistance of most loss at 2 GHz.
        substrate_tap(cell, strip_x, y - RING_GAP, strip_x + RING, band_top + RING_GAP)
        y = band_top + RING_GAP
        rings.append(y)
        y += RING + RING_GAP
    tank_top = well_top
    for k, switch_box in sorted(DRAWN["switches"].items()):
        reach = far_edge_reach([switch_box["box"]], strip_x)
        print(f"switch {k}: far Activ edge {reach:.3f} um from its tap strip")
    far_edge_reach([entry["box"] for entry in DRAWN["switches"].values()], strip_x)

    # top dummy
    top = draw_well(cell, varactor, y, 1, dummy=True)["well"][3]
    box(cell, METAL1, ring_left + 0.1, y - RING_GAP - 0.1, ring_left + 0.6, y + WELL_TAP + TAP_H)
    y = top + RING_GAP
    rings.append(y)

    # substrate tap strips, tied to the VSS spine
    # Alongside the wells the strips are Metal1 alone, which ties the
    # dummies, so that no substrate tap lies within TAP_CLEAR of a well.
    for yr in rings:
        box(cell, METAL1, ring_left, yr, clear_x, yr + RING)
        substrate_tap(cell, clear_x, yr, spine_right, yr + RING)
        box(cell, METAL2, spine_left + 0.3, yr, spine_right - 0.3, yr + RING)
        via1(cell, spine_left + 0.3, yr + 0.05, spine_right - 0.3, yr + RING - 0.05)
        via2(cell, spine_left + 0.3, yr - 0.05, spine_right - 0.3, yr + RING + 0.05)

    # TANK strip and VSS spine
    box(cell, METAL3, 0, tank_bottom, TANK_W, tank_top)
    box(cell, METAL3, spine_left, 0, spine_right, rings[-1] + RING)
    box(cell, METAL3, 0, 0, spine_right, 2.0)

    # gate lines to the bottom edge
    ports = {"TANK": (0, tank_bottom, TANK_W, tank_top), "VSS": (0, 0, spine_right, 2.0)}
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

# ============================================================================
# drive.py    Code drivers, gate feeds and supply decoupling
# ============================================================================

import gdstk

from kit import box, cuts, snap
from kit import (ACTIV, CONT, GATPOLY, M3_PIN, M3_TEXT, METAL1, METAL2, METAL3, METAL4, METAL5,
                 NWELL, PSD, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4)

# ============================================================================
# Layers
# ============================================================================

METAL = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIA   = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# ============================================================================
# Floorplan (um)
# ============================================================================

HEIGHT     = 41.2     # cap_cmim 40 x 40 with its Metal5 plate
SECTION    = 59.5     # five buffers and five feeds
CAP_GAP    = 2.2      # between plates, holds the VDD landing
CAP_CLEAR  = 1.0      # section to plate
PIECE      = 1.4      # rhigh pitch, SalBlock space 0.5
FEED       = 8 * PIECE
FEED_X0    = 3.65     # first feed in its section
RES_Y      = 30.0     # rhigh body bottom
BUFFER_DX  = -2.65    # buffer origin from its feed
PAD        = 2.0

# buffer rows
VSS_RAIL   = (0.0, 0.8)
VDD_RAIL   = (4.45, 5.25)
PTAP       = (0.15, 0.65)
NTAP       = (4.6, 5.1)
NMOS_TOP   = 2.0
PMOS_BOT   = 3.0
GATE_Y     = 2.5
NWELL_Y    = (2.69, 5.4)


def stack(cell, x0, y0, x1, y1, low, high):
    for level in range(low, high + 1):
        box(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        cuts(cell, VIA[level], x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.19, 0.29)


def port(cell, name, cx, cy):
    h = PAD / 2
    box(cell, METAL[3], cx - h, cy - h, cx + h, cy + h)
    box(cell, M3_PIN, cx - h, cy - h, cx + h, cy + h)
    cell.add(gdstk.Label(name, (snap(cx), snap(cy)), layer=M3_TEXT[0], texttype=M3_TEXT[1]))


# ============================================================================
# Buffer
# ============================================================================
# Two inverters side by side, NMOS under PMOS. The gate contact sits on the
# source side of each gate, clear of the drain strap in the gap.

def draw_inverter(cell, nmos, pmos, x, width_n, width_p):
    cell.add(gdstk.Reference(nmos, (x, NMOS_TOP - width_n)))
    cell.add(gdstk.Reference(pmos, (x, PMOS_BOT)))

    # gate and its contact
    box(cell, GATPOLY, x + 0.34, NMOS_TOP, x + 0.47, PMOS_BOT)
    box(cell, GATPOLY, x + 0.03, GATE_Y - 0.15, x + 0.47, GATE_Y + 0.15)
    box(cell, CONT, x + 0.10, GATE_Y - 0.08, x + 0.26, GATE_Y + 0.08)
    box(cell, METAL[1], x + 0.02, GATE_Y - 0.15, x + 0.38, GATE_Y + 0.15)

    # drain strap and sources to the rails
    box(cell, METAL[1], x + 0.58, NMOS_TOP, x + 0.74, PMOS_BOT)
    box(cell, METAL[1], x + 0.07, sum(VSS_RAIL) / 2, x + 0.23, NMOS_TOP - width_n)
    box(cell, METAL[1], x + 0.07, PMOS_BOT + width_p, x + 0.23, sum(VDD_RAIL) / 2)


def draw_buffer(cell, device, x):
    draw_inverter(cell, device["n1"], device["p1"], x, 0.3, 0.6)
    draw_inverter(cell, device["n2"], device["p2"], x + 1.2, 0.5, 1.0)

    # one implant over both PMOS, to avoid a notch
    box(cell, PSD, x - 0.18, PMOS_BOT - 0.3, x + 2.19, PMOS_BOT + 1.3)

    # first drain to second gate
    box(cell, METAL[1], x + 0.58, GATE_Y - 0.15, x + 1.58, GATE_Y + 0.15)

    # input down to Metal3
    box(cell, VIA[1], x + 0.105, GATE_Y - 0.095, x + 0.295, GATE_Y + 0.095)
    box(cell, METAL[2], x + 0.05, 0.95, x + 0.35, GATE_Y + 0.15)
    box(cell, VIA[2], x + 0.105, 1.0, x + 0.295, 1.19)

    # output up to Metal2
    box(cell, METAL[1], x + 1.78, GATE_Y - 0.15, x + 2.40, GATE_Y + 0.15)
    box(cell, VIA[1], x + 2.155, GATE_Y - 0.095, x + 2.345, GATE_Y + 0.095)


# ============================================================================
# Gate feed
# ============================================================================
# Eight rhigh pieces in a serpentine. The drive enters at the top of the
# first piece and the gate leaves at the top of the last, next to its port.

def draw_feed(cell, rhigh, x):
    for index in range(8):
        cell.add(gdstk.Reference(rhigh, (x + index * PIECE, RES_Y)))

    # jumpers
    for index in range(7):
        left = x + index * PIECE + 0.02
        right = x + (index + 1) * PIECE + 0.48
        if index % 2 == 0:
            box(cell, METAL[1], left, RES_Y - 0.41, right, RES_Y - 0.15)
        else:
            box(cell, METAL[1], left, RES_Y + 7.77, right, RES_Y + 8.03)

    # drive end
    box(cell, VIA[1], x + 0.155, RES_Y + 7.805, x + 0.345, RES_Y + 7.995)
    box(cell, METAL[2], x - 0.55, RES_Y + 7.75, x + 0.40, RES_Y + 8.05)

    # gate end
    last = x + 7 * PIECE
    box(cell, VIA[1], last + 0.155, RES_Y + 7.805, last + 0.345, RES_Y + 7.995)
    box(cell, METAL[2], last + 0.05, RES_Y + 7.75, last + 0.45, RES_Y + 8.60)
    box(cell, VIA[2], last + 0.155, RES_Y + 8.35, last + 0.345, RES_Y + 8.54)
    box(cell, METAL[3], last + 0.05, RES_Y + 8.30, last + 0.45, HEIGHT - PAD)
    return last + 0.25


# ============================================================================
# Section
# ============================================================================

def draw_section(cell, device, x0, codes, gates):
    for index, (code, gate) in enumerate(zip(codes, gates)):
        feed = x0 + FEED_X0 + index * FEED
        buffer = feed + BUFFER_DX
        draw_buffer(cell, device, buffer)
        gate_x = draw_feed(cell, device["rhigh"], feed)

        # drive line
        box(cell, METAL[2], feed - 0.55, GATE_Y - 0.20, feed - 0.25, RES_Y + 8.05)

        port(cell, code, buffer + 0.2, PAD / 2)
        port(cell, gate, gate_x, HEIGHT - PAD / 2)

    # well and ties
    x1 = x0 + SECTION
    box(cell, NWELL, x0 + 0.4, NWELL_Y[0], x1 - 0.4, NWELL_Y[1])
    for tie, implant in ((NTAP, None), (PTAP, PSD)):
        box(cell, ACTIV, x0 + 0.8, tie[0], x1 - 0.8, tie[1])
        if implant:
            box(cell, implant, x0 + 0.7, tie[0] - 0.1, x1 - 0.7, tie[1] + 0.1)
        middle = sum(tie) / 2
        for step in range(int(SECTION - 2.0)):
            x = x0 + 1.0 + step
            box(cell, CONT, x, middle - 0.08, x + 0.16, middle + 0.08)


# ============================================================================
# Decoupling
# ============================================================================
# Both top plates share one TopMetal1 sheet that lands on a Metal5 strip in
# the gap between the plates, which drops to the VDD line on Metal3.

def draw_decoupling(cell, cmim, x0):
    plates = (x0, x0 + 41.2 + CAP_GAP)
    for plate in plates:
        cell.add(gdstk.Reference(cmim, (plate + 0.6, 0.6)))
        stack(cell, plate + 1.0, VSS_RAIL[0], plate + 40.2, VSS_RAIL[1], 1, 5)
    box(cell, TOPMETAL1, x0 + 1.07, 1.07, plates[1] + 40.13, 40.13)

    # VDD landing
    middle = x0 + 41.2 + CAP_GAP / 2
    stack(cell, middle - 0.5, 1.0, middle + 0.5, 40.2, 3, 5)
    cuts(cell, TOPVIA1, middle - 0.21, 1.5, middle + 0.21, 39.7, 0.42, 0.42)
    box(cell, METAL[3], middle - 1.0, 0.0, middle + 1.0, 40.2)
    stack(cell, middle - 1.0, VDD_RAIL[0], middle + 1.0, VDD_RAIL[1], 1, 3)

    # VSS on both edges
    vss_x = x0 + 20.6
    stack(cell, vss_x - 1.0, HEIGHT - PAD, vss_x + 1.0, HEIGHT, 3, 5)
    port(cell, "VDD", middle, PAD / 2)
    port(cell, "VSS", vss_x, PAD / 2)
    port(cell, "VSS", vss_x, HEIGHT - PAD / 2)


# ============================================================================
# Block
# ============================================================================

def draw_drive(pcell):
    cell = gdstk.Cell("pirf_drive")
    device = {
        "n1":    pcell("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
        "n2":    pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
        "p1":    pcell("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}),
        "p2":    pcell("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
        "rhigh": pcell("rhigh", {"w": "0.5u", "l": "7.62u", "b": 0}),
    }
    cmim = pcell("cmim", {"w": "40u", "l": "40u"})

    caps_x = SECTION + CAP_CLEAR
    right_x = caps_x + 2 * 41.2 + CAP_GAP + CAP_CLEAR
    width = right_x + SECTION

    draw_section(cell, device, 0.0, [f"R{k}" for k in range(5)], [f"RG{k}" for k in range(5)])
    draw_section(cell, device, right_x, [f"V{k}" for k in range(5)], [f"VG{k}" for k in range(5)])
    draw_decoupling(cell, cmim, caps_x)

    # rails
    box(cell, METAL[1], 0.0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(cell, METAL[1], 0.0, VDD_RAIL[0], width, VDD_RAIL[1])
    return cell



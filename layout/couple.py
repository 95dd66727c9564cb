# ============================================================================
# couple.py    DC blocks and tuning feed of the tank
# ============================================================================
import math

import gdstk

from kit import box, cuts
from kit import (ACTIV, CONT, M3_PIN, METAL1, METAL2, METAL3, METAL4, METAL5, PSD, TOPMETAL1,
                 TOPVIA1, VIA1, VIA2, VIA3, VIA4)


# Shield rows and VSS rail (x0, y0, y1) in the block's frame, for the
# shield strips that the top cell adds beside the block
SHIELD = {}


def draw_couple(pcell):
    # ------------------------------------------------------------------------
    # Block plan
    # ------------------------------------------------------------------------
    plate_side   = 66.7    # input block plate (MIM)
    plate_gap    = 2.0     # Metal5 gap between plates
    plate_x      = 56.0    # left edge of the first bottom plate (Metal5)
    plate_y      = 12.0    # lower edge of the bottom plates (Metal5)
    output_x     = 4.0     # left edge of the output block's ring
    feed_width   = 2.0     # output block feed, the model's default wfeed
    link         = 3.0     # side of the port stacks and of the RFIN link
    tank_side    = 3.0     # TANK pad
    tank_pads    = 4
    rail_width   = 1.0     # substrate tie rail
    shield_gap   = 1.0     # gap between shield strips
    shield_edge  = 1.0     # shield margin beyond the bottom plates
    fringe_edge  = 9.0     # shield margin beyond the plates' fringe, where there is room
    ring_space   = 0.7     # shield to the output ring's outline: its Metal1 lies 0.03 um inside,
                           # and Metal1 wider than 10 um keeps 0.6 um from other Metal1 (M1.f)

    bottom_side  = plate_side + 1.2
    block_width  = plate_x + 3 * bottom_side + 2 * plate_gap + 1.5 + tank_side
    feed_x_left  = block_width - tank_side - 8.5

    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
    vias = {1: (VIA1, 0.19, 0.29, 0.1), 2: (VIA2, 0.19, 0.29, 0.1), 3: (VIA3, 0.19, 0.29, 0.1),
            4: (VIA4, 0.19, 0.29, 0.1), 5: (TOPVIA1, 0.42, 0.42, 0.42)}

    top = gdstk.Cell("pirf_couple")
    count = [0]

    def device(name, params):
        cell = pcell(name, params)
        cell.name = f"pirf_couple_{name}_{count[0]}"
        count[0] += 1
        return cell

    def stack(x0, y0, x1, y1, low, high):
        for level in range(low, high + 1):
            box(top, metals[level], x0, y0, x1, y1)
        for level in range(low, high):
            layer, size, space, margin = vias[level]
            cuts(top, layer, x0, y0, x1, y1, size, space, margin)

    def pad(name, x0, y0, x1, y1):
        box(top, METAL3, x0, y0, x1, y1)
        box(top, M3_PIN, x0, y0, x1, y1)
        top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=M3_PIN[0], texttype=M3_PIN[1]))

    # ------------------------------------------------------------------------
    # Output block
    # ------------------------------------------------------------------------
    # The kit's rfcmim is turned by 180 degrees, so its Metal5 feed (MINUS,
    # LNA) faces the left edge and its TopMetal1 feed (PLUS, RFIN) faces the
    # input block.
    output = device("rfcmim", {"w": "36.5u", "l": "36.5u", "wfeed": f"{feed_width}u"})
    (ox0, oy0), (ox1, oy1) = output.bounding_box()
    top.add(gdstk.Reference(output, (output_x + ox1, plate_y + oy1), rotation=math.pi))
    ring_right = output_x + ox1 - ox0
    ring_top = plate_y + oy1 - oy0
    feed_y = plate_y + (oy1 - oy0) / 2

    # LNA
    box(top, METAL5, 0, feed_y - feed_width / 2, output_x + 0.5, feed_y + feed_width / 2)
    stack(0, feed_y - link / 2, link, feed_y + link / 2, 3, 5)
    pad("LNA", 0, feed_y - link / 2, link, feed_y + link / 2)

    # RFIN, joined to the input block's bottom plates
    box(top, TOPMETAL1, ring_right - 0.5, feed_y - link / 2, plate_x - 1.7, feed_y + link / 2)
    box(top, METAL5, ring_right + 0.3, feed_y - link / 2, plate_x, feed_y + link / 2)
    cuts(top, TOPVIA1, ring_right + 0.3, feed_y - link / 2, plate_x - 1.7, feed_y + link / 2, 0.42, 0.42, 0.42)
    rfin_y = ring_top + 7.0
    box(top, METAL5, 0, rfin_y - 1.0, plate_x, rfin_y + 1.0)
    stack(0, rfin_y - link / 2, link, rfin_y + link / 2, 3, 5)
    pad("RFIN", 0, rfin_y - link / 2, link, rfin_y + link / 2)

    # ------------------------------------------------------------------------
    # Input block
    # ------------------------------------------------------------------------
    # Three plates over one Metal1 shield on VSS. Bottom plates (RFIN) are
    # bridged in Metal5, and one TopMetal1 sheet joins the top plates (TANK)
    # and carries the tank current to the pads on the right edge.
    plate = device("cmim", {"w": f"{plate_side}u", "l": f"{plate_side}u"})
    lefts = [plate_x + k * (bottom_side + plate_gap) for k in range(3)]
    for left in lefts:
        top.add(gdstk.Reference(plate, (left + 0.6, plate_y + 0.6)))
    for left in lefts[1:]:
        for y in (plate_y + 8, plate_y + bottom_side - 12):
            box(top, METAL5, left - plate_gap - 0.5, y, left + 0.5, y + 4)
    plate_right = lefts[-1] + bottom_side
    box(top, TOPMETAL1, plate_x + 0.56, plate_y + 0.56, plate_right - 0.56, plate_y + bottom_side - 0.56)

    # Metal1 wider than 30 um needs slits, so the shield is a comb of strips
    # joined along its lower edge. The 1 um gaps keep most of the substrate
    # screened from the bottom plates.
    shield_left, shield_right = plate_x - shield_edge, plate_right + shield_edge
    strips = math.ceil((shield_right - shield_left + shield_gap) / (25.0 + shield_gap))
    strip = math.floor((shield_right - shield_left - (strips - 1) * shield_gap) / strips * 20) / 20
    for k in range(strips):
        x = round(shield_left + k * (strip + shield_gap), 3)
        end = shield_right if k == strips - 1 else round(x + strip, 3)
        box(top, METAL1, x, plate_y - shield_edge, end, plate_y + bottom_side + fringe_edge)
    box(top, METAL1, shield_left, plate_y - shield_edge, block_width, plate_y + 1.0)

    # The plates' fringe reaches about 8 um past their edges, and over bare
    # substrate it loses through the substrate. The shield is carried that
    # far wherever the ring, the feed and the bank leave room.
    box(top, METAL1, ring_right + ring_space, plate_y - shield_edge, shield_left,
        plate_y + bottom_side + fringe_edge)
    box(top, METAL1, shield_left, 3.0, feed_x_left - 1.0, plate_y - shield_edge)
    box(top, METAL1, shield_right + shield_gap, plate_y - shield_edge, block_width,
        plate_y + bottom_side + fringe_edge)

    # Above the output block's ring the shield runs under the RFIN line to
    # the left edge, in two strips joined along the top, which keeps every
    # piece of Metal1 under the slit width.
    shield_top = plate_y + bottom_side + fringe_edge
    box(top, METAL1, 0.03, ring_top + ring_space, 22.0, shield_top)
    box(top, METAL1, 23.0, ring_top + ring_space, ring_right - 0.5, shield_top)
    box(top, METAL1, 0.03, shield_top - 1.0, shield_left, shield_top)
    SHIELD["rows"] = (plate_y - shield_edge, shield_top)
    SHIELD["rail"] = (0.03, 0.03, rail_width + 0.03)

    # ------------------------------------------------------------------------
    # TANK pads
    # ------------------------------------------------------------------------
    # Separate via stacks rather than one long strip: a full-height Metal3 to
    # Metal5 column added about 15 fF to TANK.
    column = block_width - tank_side
    spacing = (bottom_side - 1.2 - tank_side) / (tank_pads - 1)
    tank_y = [round(plate_y + 0.6 + tank_side / 2 + k * spacing, 2) for k in range(tank_pads)]
    for y in tank_y:
        stack(column, y - tank_side / 2, block_width, y + tank_side / 2, 3, 6)
        box(top, TOPMETAL1, plate_right - 1.0, y - tank_side / 2, block_width, y + tank_side / 2)
        pad("TANK", column, y - tank_side / 2, block_width, y + tank_side / 2)

    # ------------------------------------------------------------------------
    # Tuning feed
    # ------------------------------------------------------------------------
    # Four rhigh pieces snake from VTUNE up to the lowest TANK pad.
    feed = device("rhigh", {"w": "0.5u", "l": "5.05u", "b": "0"})
    feed_x = [feed_x_left + 2.0 * k for k in range(4)]
    base = 3.5
    for x in feed_x:
        top.add(gdstk.Reference(feed, (x, base)))
    low = (base - 0.41, base - 0.15)
    high = (base + 5.2, base + 5.46)
    for k, ends in ((0, high), (1, low), (2, high)):
        box(top, METAL1, feed_x[k] + 0.02, ends[0], feed_x[k + 1] + 0.48, ends[1])

    box(top, METAL1, feed_x[3] + 0.02, low[0], column + 0.5, low[1])
    stack(column, low[0] - 0.6, block_width, low[1] + 0.4, 1, 3)
    box(top, METAL3, column + 1.0, low[0] - 0.6, column + 2.0, tank_y[0])

    vtune_x = feed_x[0] + 0.25
    box(top, METAL1, feed_x[0] + 0.02, 1.6, feed_x[0] + 0.48, low[1])
    stack(vtune_x - 0.6, 1.6, vtune_x + 0.6, 2.6, 1, 3)
    pad("VTUNE", vtune_x - 1.0, 0, vtune_x + 1.0, 2.0)
    box(top, METAL3, vtune_x - 0.6, 1.0, vtune_x + 0.6, 2.6)

    # ------------------------------------------------------------------------
    # VSS rail, shield and ring ties
    # ------------------------------------------------------------------------
    rail_end = feed_x[0] - 4.0
    box(top, PSD, 0, 0, rail_end, rail_width + 0.06)
    box(top, ACTIV, 0.03, 0.03, rail_end - 0.03, rail_width + 0.03)
    box(top, METAL1, 0.03, 0.03, rail_end - 0.03, rail_width + 0.03)
    cuts(top, CONT, 0.3, 0.45, rail_end - 0.3, 0.61, 0.16, 0.2, 0)

    for x in (output_x + 16.0, output_x + 28.0):
        box(top, METAL1, x, 0.5, x + 4.0, plate_y + 1.0)
    for x in (plate_x + 4.0, plate_x + 100.0, rail_end - 10.0):
        box(top, METAL1, x, 0.5, x + 4.0, plate_y)

    for x in (6.0, 100.0, rail_end - 8.0):
        stack(x - 1.0, 0.03, x + 1.0, rail_width + 0.03, 1, 3)
        pad("VSS", x - 1.0, 0, x + 1.0, 2.0)

    return top

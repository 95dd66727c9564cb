# ============================================================================
# rbank.py    Shunt resistor bank at the RFIN pad
# ============================================================================
import gdstk

import kit
from kit import box, cuts
from kit import ACTIV, CONT, GATPOLY, M3_PIN, METAL1, METAL2, METAL3, PSD, VIA1, VIA2


def draw_rbank(pcell):
    # ------------------------------------------------------------------------
    # Bank plan
    # ------------------------------------------------------------------------
    # Switch widths (um) and rsil piece lengths (um) of each branch
    switch_widths = [6.42, 5.44, 4.60, 3.90, 3.32]
    branch_pieces = [(4, 54.20), (4, 64.19), (5, 60.52), (6, 59.49), (7, 60.19)]

    row_pitch    = 2.0     # rsil pitch in the row
    row_x        = 3.0     # left edge of the first strip
    row_y        = 10.0    # lower end of every rsil body
    switch_y     = 4.0     # lower edge of the switch diffusion
    ring_width   = 1.0     # substrate tie ring
    block_width  = 60.5
    block_height = 77.0

    top = gdstk.Cell("pirf_rbank")
    device = kit.devices(pcell, "pirf_rbank")

    def stack(x0, y0, x1, y1, metals):
        layers = {1: METAL1, 2: METAL2, 3: METAL3}
        vias = {1: VIA1, 2: VIA2}
        for level in metals:
            box(top, layers[level], x0, y0, x1, y1)
        for level in metals[:-1]:
            cuts(top, vias[level], x0, y0, x1, y1, 0.19, 0.29, 0.1)

    def pad(name, cx, cy):
        box(top, METAL3, cx - 1, cy - 1, cx + 1, cy + 1)
        box(top, M3_PIN, cx - 1, cy - 1, cx + 1, cy + 1)
        top.add(gdstk.Label(name, (cx, cy), layer=M3_PIN[0], texttype=M3_PIN[1]))

    # ------------------------------------------------------------------------
    # Substrate tie ring
    # ------------------------------------------------------------------------
    def ring(layer, grow):
        outer = gdstk.rectangle((0.03 - grow, 0.03 - grow), (block_width - 0.03 + grow, block_height - 0.03 + grow))
        hole = gdstk.rectangle((ring_width + 0.03 + grow, ring_width + 0.03 + grow),
                               (block_width - ring_width - 0.03 - grow, block_height - ring_width - 0.03 - grow))
        top.add(*gdstk.boolean(outer, hole, "not", layer=layer[0], datatype=layer[1]))

    ring(PSD, 0.03)
    ring(ACTIV, 0)
    ring(METAL1, 0)
    mid = 0.03 + ring_width / 2
    cuts(top, CONT, 0.5, mid - 0.08, block_width - 0.5, mid + 0.08, 0.16, 0.2, 0)
    cuts(top, CONT, 0.5, block_height - mid - 0.08, block_width - 0.5, block_height - mid + 0.08, 0.16, 0.2, 0)
    cuts(top, CONT, mid - 0.08, 1.5, mid + 0.08, block_height - 1.5, 0.16, 0.2, 0)
    cuts(top, CONT, block_width - mid - 0.08, 1.5, block_width - mid + 0.08, block_height - 1.5, 0.16, 0.2, 0)

    # ------------------------------------------------------------------------
    # Resistor row
    # ------------------------------------------------------------------------
    # Every piece runs upward from row_y. A branch snakes through its pieces,
    # joined alternately at the top and the bottom, so the switch end is always
    # at the bottom and the VSS end is at the bottom for an even count.
    lengths = [branch_pieces[0][1]]
    first = []
    for count, length in branch_pieces:
        first.append(len(lengths))
        lengths += [length] * count
    lengths.append(branch_pieces[-1][1])

    def strip_x(index):
        return row_x + index * row_pitch

    for index, length in enumerate(lengths):
        cell = device("rsil", {"w": "0.5u", "l": f"{length:.2f}u", "b": "0"})
        top.add(gdstk.Reference(cell, (strip_x(index), row_y)))

    def bottom_contact(index):
        return strip_x(index) + 0.02, row_y - 0.33, strip_x(index) + 0.48, row_y - 0.07

    def top_contact(index):
        y = row_y + lengths[index]
        return strip_x(index) + 0.02, y + 0.07, strip_x(index) + 0.48, y + 0.33

    # series joints
    for branch, (count, _) in enumerate(branch_pieces):
        for step in range(count - 1):
            left = first[branch] + step
            ends = top_contact if step % 2 == 0 else bottom_contact
            x0, y0, _, y1 = ends(left)
            _, _, x1, _ = ends(left + 1)
            box(top, METAL1, x0, y0, x1, y1)

    # VSS ends down or up into the ring
    for branch, (count, _) in enumerate(branch_pieces):
        last = first[branch] + count - 1
        x0, y0, x1, y1 = (top_contact if count % 2 else bottom_contact)(last)
        if count % 2:
            box(top, METAL1, x0, y0, x1, block_height - 0.5)
        else:
            box(top, METAL1, x0, 0.5, x1, y1)

    # dummies, both ends into the side of the ring
    for index, edge in ((0, 0.5), (len(lengths) - 1, block_width - 0.5)):
        for ends in (bottom_contact, top_contact):
            x0, y0, x1, y1 = ends(index)
            box(top, METAL1, min(x0, edge), y0, max(x1, edge), y1)

    # ------------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------------
    # RFIN is on the middle diffusion strip and the outer strips are the drain.
    # The kit's nmos has no gate contact, so the two gate fingers are joined
    # below the diffusion and contacted there.
    for branch, switch_width in enumerate(switch_widths):
        finger = switch_width / 2
        cell = device("nmos", {"w": f"{switch_width:.2f}u", "l": "0.13u", "ng": "2"})
        sx = strip_x(first[branch]) - 0.41
        sy = switch_y
        top.add(gdstk.Reference(cell, (sx, sy)))

        # gate contact
        for gate in (0.34, 0.85):
            box(top, GATPOLY, sx + gate, sy - 0.30, sx + gate + 0.13, sy)
            box(top, CONT, sx + gate - 0.015, sy - 0.56, sx + gate + 0.145, sy - 0.40)
        box(top, GATPOLY, sx + 0.255, sy - 0.66, sx + 1.065, sy - 0.30)
        box(top, METAL1, sx + 0.275, sy - 1.50, sx + 1.045, sy - 0.35)
        stack(sx + 0.275, sy - 1.45, sx + 1.045, sy - 0.75, (1, 2, 3))
        centre = sx + 0.66
        box(top, METAL3, centre - 0.3, 1.0, centre + 0.3, sy - 1.0)
        pad(f"RG{branch}", centre, 1.0)

        # drain to the first piece
        top_y = sy + finger
        for strip in (0.07, 1.09):
            box(top, METAL1, sx + strip, top_y, sx + strip + 0.16, top_y + 0.5)
        box(top, METAL1, sx + 0.07, top_y + 0.2, sx + 1.25, top_y + 0.5)
        x0, _, x1, y1 = bottom_contact(first[branch])
        box(top, METAL1, x0, top_y + 0.2, x1, y1)

        # source to the RFIN bus
        box(top, METAL1, sx + 0.545, sy + 0.4, sx + 0.775, sy + 1.2)
        for y in (0.5, 0.91):
            box(top, VIA1, sx + 0.565, sy + y, sx + 0.755, sy + y + 0.19)

    # ------------------------------------------------------------------------
    # RFIN bus and ports
    # ------------------------------------------------------------------------
    bus_y = switch_y + 0.8
    box(top, METAL2, strip_x(first[0]) - 0.2, bus_y - 0.4, block_width, bus_y + 0.4)
    stack(block_width - 2, bus_y - 1, block_width, bus_y + 1, (2, 3))
    pad("RFIN", block_width - 1, bus_y)

    for cx in (1.0, 37.25, block_width - 1):
        stack(cx - 1, 0.03, cx + 1, 1.03, (1, 2, 3))
        pad("VSS", cx, 1.0)

    return top

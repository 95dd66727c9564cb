# ============================================================================
# pirf.py    Layout of the whole on-chip filter
# ============================================================================

import math
import os
import sys
import tempfile

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import couple                     # noqa: E402
from drive import draw_drive      # noqa: E402
from rbank import draw_rbank      # noqa: E402
import varbank                    # noqa: E402

from kit import METAL1, METAL3, METAL4, METAL5, VIA3, box, cuts, snap  # noqa: E402

# ============================================================================
# Layers
# ============================================================================

PIN    = {3: (30, 2), 4: (50, 2), 5: (67, 2)}
TEXT   = {3: (30, 25), 4: (50, 25), 5: (67, 25)}

# ============================================================================
# Floorplan (um)
# ============================================================================
# The drivers run along the code-pin edge at the bottom. Above them a
# channel carries the gate lines, and the row above holds the resistor bank
# at the RFIN side, the coupling block and the varactor bank on TANK.

CHANNEL   = 16.0      # drivers' top to the row of blocks
ROW_FIRST = 3.0       # first channel row above the drivers
ROW_PITCH = 2.0
LINE      = 0.8       # channel wire width
GAP_RC    = 6.0       # resistor bank to coupling block, holds the RFIN strap
GAP_CV    = 5.0       # coupling block to varactor bank, holds the TANK straps
STRAP     = 2.0


def via34(cell, x, y, half=0.4):
    box(cell, METAL3, x - half, y - half, x + half, y + half)
    box(cell, METAL4, x - half, y - half, x + half, y + half)
    cuts(cell, VIA3, x - half, y - half, x + half, y + half, 0.19, 0.22, 0.06)


def label(cell, name, level, x0, y0, x1, y1):
    metal = {3: METAL3, 4: METAL4, 5: METAL5}[level]
    box(cell, metal, x0, y0, x1, y1)
    box(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=TEXT[level][0], texttype=TEXT[level][1]))


def ports(cell, origin):
    # Labelled Metal3 pads of a placed block, in the top cell's frame
    found = {}
    for text in cell.labels:
        found.setdefault(text.text, []).append((text.origin[0] + origin[0], text.origin[1] + origin[1]))
    return found


# ============================================================================
# Kit devices
# ============================================================================
# Each PCell is made alone in its own KLayout layout, flattened and read
# back through a temporary GDS, because the kit's PCells must run one at
# a time.

def pcell_maker():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    import sg13g2_pycell_lib  # noqa: F401
    made_count = [0]

    def pcell(name, params):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        made = layout.create_cell(name, "SG13_dev", params)
        if made is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        static = layout.create_cell("static")
        static.insert(pya.CellInstArray(made.cell_index(), pya.Trans()))
        static.flatten(True)
        handle, path = tempfile.mkstemp(suffix=".gds")
        os.close(handle)
        layout.write(path)
        library = gdstk.read_gds(path)
        os.remove(path)
        cell = next(c for c in library.cells if c.name == "static")
        made_count[0] += 1
        cell.name = f"pirf_{name}_{made_count[0]}"
        return cell

    return pcell


# ============================================================================
# Top cell
# ============================================================================

def draw_pirf(pcell):
    top = gdstk.Cell("pirf")
    rbank = draw_rbank(pcell)
    couple_cell = couple.draw_couple(pcell)
    bank = varbank.draw_varbank(pcell)
    drive = draw_drive(pcell)

    def size(cell):
        (x0, y0), (x1, y1) = cell.bounding_box()
        return x1 - x0, y1 - y0

    drive_w, drive_h = size(drive)
    rbank_w, _ = size(rbank)
    couple_w, _ = size(couple_cell)
    row_y = drive_h + CHANNEL
    at = {
        "drive":  (0.0, 0.0),
        "rbank":  (0.0, row_y),
        "couple": (rbank_w + GAP_RC, row_y),
        "bank":   (rbank_w + GAP_RC + couple_w + GAP_CV, row_y),
    }
    cells = {"drive": drive, "rbank": rbank, "couple": couple_cell, "bank": bank}
    for key, cell in cells.items():
        top.add(gdstk.Reference(cell, at[key]))
    pins = {key: ports(cell, at[key]) for key, cell in cells.items()}

    # ------------------------------------------------------------------------
    # Channel: gate lines and VSS
    # ------------------------------------------------------------------------
    # A line climbs on Metal3 from its driver pad to its own row, runs on
    # Metal4 and climbs again to its switch pad. Row k serves RGk and VGk,
    # whose spans never overlap, and the rows rise with k so that a line's
    # climb never meets the next line's descent.

    def line(source, target, row):
        (xs, ys), (xt, yt) = source, target
        y = drive_h + ROW_FIRST + row * ROW_PITCH
        box(top, METAL3, xs - 0.3, ys, xs + 0.3, y + 0.4)
        via34(top, xs, y)
        box(top, METAL4, xs, y - LINE / 2, xt, y + LINE / 2)
        via34(top, xt, y)
        box(top, METAL3, xt - 0.3, y - 0.4, xt + 0.3, yt)

    for k in range(5):
        line(pins["drive"][f"RG{k}"][0], pins["rbank"][f"RG{k}"][0], k)
        line(pins["drive"][f"VG{k}"][0], pins["bank"][f"VG{k}"][0], k)

    vss_row = 5
    vss_y = drive_h + ROW_FIRST + vss_row * ROW_PITCH
    vss_targets = pins["rbank"]["VSS"] + pins["couple"]["VSS"] + pins["bank"]["VSS"]
    vss_source = [p for p in pins["drive"]["VSS"] if p[1] > drive_h / 2][0]
    xs = [p[0] for p in vss_targets] + [vss_source[0]]
    box(top, METAL4, min(xs) - 0.4, vss_y - LINE / 2, max(xs) + 0.4, vss_y + LINE / 2)
    box(top, METAL3, vss_source[0] - 0.3, vss_source[1], vss_source[0] + 0.3, vss_y + 0.4)
    via34(top, vss_source[0], vss_y)
    for x, y in vss_targets:
        via34(top, x, vss_y)
        box(top, METAL3, x - 0.3, vss_y - 0.4, x + 0.3, y)

    # ------------------------------------------------------------------------
    # VTUNE, straight down to the code-pin edge
    # ------------------------------------------------------------------------
    vx, vy = pins["couple"]["VTUNE"][0]
    if vx - 1.5 < drive_w:
        raise RuntimeError("the VTUNE drop would cross the drivers")
    box(top, METAL3, vx - 0.3, 0.0, vx + 0.3, vy)
    label(top, "VTUNE", 3, vx - 1.0, 0.0, vx + 1.0, 2.0)

    # ------------------------------------------------------------------------
    # RFIN and LNA
    # ------------------------------------------------------------------------
    # RFIN joins the bank's pad and the coupling block's pad through a strap
    # on Metal4 in the gap, and both pins leave on Metal5 over the bank to
    # the left edge.
    (bx, by), = pins["rbank"]["RFIN"]
    (cx, cy), = pins["couple"]["RFIN"]
    strap_x = rbank_w + GAP_RC / 2
    via34(top, bx, by)
    box(top, METAL4, bx, by - 0.4, strap_x + STRAP / 2, by + 0.4)
    box(top, METAL4, strap_x - STRAP / 2, by - 0.4, strap_x + STRAP / 2, cy + 0.75)
    box(top, METAL4, strap_x - STRAP / 2, cy - 0.75, cx, cy + 0.75)
    box(top, METAL5, 0.0, cy - 0.75, cx, cy + 0.75)
    label(top, "RFIN", 5, 0.0, cy - 0.75, 2.0, cy + 0.75)

    (lx, ly), = pins["couple"]["LNA"]
    box(top, METAL5, 0.0, ly - 0.75, lx, ly + 0.75)
    label(top, "LNA", 5, 0.0, ly - 0.75, 2.0, ly + 0.75)

    # ------------------------------------------------------------------------
    # TANK
    # ------------------------------------------------------------------------
    # Each TANK pad of the coupling block meets the varactor bank's TANK
    # strip on Metal4.
    bank_x = at["bank"][0]
    bank_pin = pins["bank"]["TANK"][0]
    for x, y in pins["couple"]["TANK"]:
        box(top, METAL4, x, y - 0.75, bank_x + 1.5, y + 0.75)
        via34(top, bank_x + 1.5, y, half=0.75)

    # ------------------------------------------------------------------------
    # Shield strips in the gaps beside the coupling block
    # ------------------------------------------------------------------------
    # The input block's Metal1 shield is carried across both gaps, under the
    # RFIN strap and beside the bank's TANK strip, so that their fringe
    # meets VSS rather than bare substrate. The left strip reaches VSS
    # through the block's substrate rail, the right one through the shield.
    cx0, cy0 = at["couple"]
    low, high = couple.SHIELD["rows"]
    rail_x, rail_y0, rail_y1 = couple.SHIELD["rail"]
    box(top, METAL1, rbank_w + 0.7, cy0 + rail_y0, cx0 + rail_x, cy0 + high)
    core_top = at["bank"][1] + size(bank)[1]
    box(top, METAL1, cx0 + couple_w, cy0 + low, at["bank"][0] - 0.6, core_top - 0.5)

    # The space above the resistor bank and the coupling block holds a comb
    # of shield strips joined along the top, and the channel under the
    # resistor bank one more strip, joined to the left gap's strip, because
    # the RF lines' fringe reaches tens of um.
    _, rbank_h = size(rbank)
    right = cx0 + couple_w
    strips = math.ceil((right - 0.5 + 1.0) / 26.0)
    width = (right - 0.5 - (strips - 1) * 1.0) / strips
    for k in range(strips):
        x0 = 0.5 + k * (width + 1.0)
        x1 = right if k == strips - 1 else x0 + width
        y0 = row_y + rbank_h + 0.7 if x0 < rbank_w + 0.7 else cy0 + high
        box(top, METAL1, x0, y0, x1, core_top - 0.5)
    box(top, METAL1, 0.5, core_top - 1.5, right, core_top - 0.5)
    box(top, METAL1, 0.5, drive_h + 0.7, rbank_w + 0.7, row_y - 0.7)
    box(top, METAL1, rbank_w + 0.7, drive_h + 0.7, cx0 + rail_x, cy0 + rail_y0)

    # ------------------------------------------------------------------------
    # Code-pin edge
    # ------------------------------------------------------------------------
    for name in [f"R{k}" for k in range(5)] + [f"V{k}" for k in range(5)] + ["VDD"]:
        (x, y), = pins["drive"][name]
        label(top, name, 3, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    x, y = [p for p in pins["drive"]["VSS"] if p[1] < drive_h / 2][0]
    label(top, "VSS", 3, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    del bank_pin
    return top


# ============================================================================
# Drawn records for the extracted netlist
# ============================================================================
# Extraction is capacitance only, and Magic leaves the well taps out, so the
# varactor unit's series resistance, the wells, the switch diffusions and the
# substrate taps of the bank are written beside the GDS as drawn. Each row
# starts with its kind, then the branch ("-" for none), then its fields.
# Boxes are x0 y0 x1 y1 in um in the pirf_varbank cell's own frame.

def write_wells(path):
    drawn = varbank.DRAWN
    unit = drawn["unit"]

    def corners(values):
        return "  ".join(f"{value:.3f}" for value in values)

    rows = ["# kind    branch  fields",
            f"unit      -       fingers={varbank.UNIT_FINGERS} finger_w={varbank.FINGER_W:g} "
            f"l={varbank.GATE_L:g} r_unit={unit['r_unit']:.3f} r_well={unit['r_well']:.3f} "
            f"r_gate={unit['r_gate']:.3f}"]
    for branch, well in sorted(drawn["wells"].items()):
        rows.append(f"well      {branch}       units={well['units']}  {corners(well['box'])}")
    for branch, switch in sorted(drawn["switches"].items()):
        rows.append(f"switch    {branch}       fingers={switch['fingers']} "
                    f"finger_w={switch['finger_w']:g}  {corners(switch['box'])}")
    for tap in drawn["taps"]:
        rows.append(f"tap       -       {corners(tap)}")
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "pirf.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    top = draw_pirf(pcell_maker())
    library = gdstk.Library("pirf", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(target)
    write_wells(os.path.splitext(target)[0] + ".wells")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pirf: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# kit.py    Layers and shared drawing helpers of the block scripts
# ============================================================================

import math

import gdstk

# ============================================================================
# Layers
# ============================================================================

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
M3_PIN    = (30, 2)
M3_TEXT   = (30, 25)
NWELL     = (31, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)


# ============================================================================
# Helpers
# ============================================================================

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin=0.0):
    # Centred array of square cuts, at least one; returns the count
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = max(1, math.floor((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    ny = max(1, math.floor((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = (x0 + x1 - nx * pitch + space) / 2
    bottom = (y0 + y1 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)
    return nx * ny


def devices(pcell, prefix):
    # One cell for each distinct device, named after its block, so that the
    # blocks' PCells never share a cell name in the top GDS.
    made = {}

    def device(name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in made:
            part = pcell(name, params)
            part.name = f"{prefix}_{name}_{len(made)}"
            made[key] = part
        return made[key]
    return device

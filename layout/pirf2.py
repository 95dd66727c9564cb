# ============================================================================
# pirf2.py    Layout of the two-band filter, two drawn cores
# ============================================================================

import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from kit import METAL3, box            # noqa: E402
from pirf import draw_pirf, label, pcell_maker  # noqa: E402

# ============================================================================
# Floorplan (um)
# ============================================================================
# Core A is mirrored in y at the bottom and core B sits above it as drawn,
# so that the code, supply and VTUNE pads of both cores face each other
# across one channel at the same x, and the RF wiring of each core lies at
# the far side of its own core. The channel only needs the spacing of the
# cores' edge layers.

CHANNEL = 6.0
PAD     = 2.0         # pad height at the core's bottom edge
SHARED  = ([f"R{k}" for k in range(5)] + [f"V{k}" for k in range(5)]
           + ["VTUNE", "VDD", "VSS"])
RF      = {"RFIN": ("RFA", "RFB"), "LNA": ("LNAA", "LNAB")}


def core_labels(core):
    found = {}
    for text in core.labels:
        if text.text in found:
            raise RuntimeError(f"the core labels {text.text} twice")
        found[text.text] = text.origin
    missing = sorted((set(SHARED) | set(RF)) - set(found))
    if missing:
        raise RuntimeError(f"the core has no label for {missing}")
    return found


def draw_pirf2(core):
    top = gdstk.Cell("pirf2")
    (x0, y0), (x1, y1) = core.bounding_box()
    if (x0, y0) != (0.0, 0.0):
        raise RuntimeError("the core must start at its own origin")
    height = y1
    bottom_a = height
    bottom_b = height + CHANNEL
    top.add(gdstk.Reference(core, (0.0, bottom_a), x_reflection=True))
    top.add(gdstk.Reference(core, (0.0, bottom_b)))
    pins = core_labels(core)

    # ------------------------------------------------------------------------
    # Shared straps across the channel
    # ------------------------------------------------------------------------
    # Each strap overlaps both pads fully and carries the top cell's pin in
    # the channel's lower half.
    for name in SHARED:
        x, y = pins[name]
        if y > PAD:
            raise RuntimeError(f"the core's {name} pad is not at its bottom edge")
        low = bottom_a - PAD
        high = bottom_b + PAD
        box(top, METAL3, x - 1.0, low, x + 1.0, high)
        label(top, name, 3, x - 1.0, bottom_a, x + 1.0, bottom_a + CHANNEL / 2)

    # ------------------------------------------------------------------------
    # RF pins at the left edge, on the cores' Metal5
    # ------------------------------------------------------------------------
    for name, (pin_a, pin_b) in RF.items():
        x, y = pins[name]
        ya = bottom_a - y
        yb = bottom_b + y
        label(top, pin_a, 5, 0.0, ya - 0.75, 2.0, ya + 0.75)
        label(top, pin_b, 5, 0.0, yb - 0.75, 2.0, yb + 0.75)
    return top


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "pirf2.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    core = draw_pirf(pcell_maker())
    top = draw_pirf2(core)
    library = gdstk.Library("pirf2", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pirf2: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# plot_passband.py    Passband plots of every table setting
# ----------------------------------------------------------------------------
# Reads the typical-corner block runs that design/table.py leaves in
# build/table (build/table_a and build/table_b with --bands) and the
# committed tables, and writes doc/passband.png (doc/passband2.png). Run
# make table (make table_a table_b) first.

import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "design"))

import table  # noqa: E402
from model.network import source_side  # noqa: E402

# settings drawn in colour, first, middle and last of each table
BOLD = {None: (0, 15, 30), "a": (0, 11, 21), "b": (0, 20, 39)}
COLOUR = {None: "C0", "a": "C0", "b": "C3"}


def read_settings(path, band):
    settings = []
    pattern = rf"{band.prefix}\d\d_(\w+)=([-+.\deE]+)"
    for line in open(path):
        if not line.startswith(".param"):
            continue
        values = dict(re.findall(pattern, line))
        var_code = sum(int(values[f"v{k}"]) << k for k in range(table.BRANCHES))
        res_code = sum(int(values[f"r{k}"]) << k for k in range(table.BRANCHES))
        settings.append((float(values["f0"]), var_code, res_code, float(values["vtune"])))
    if len(settings) != band.settings:
        raise SystemExit(f"{path}: {len(settings)} settings, expected {band.settings}")
    return settings


def draw(axis, name, freq):
    band = table.BANDS[name]
    blocks = table.load_blocks(os.path.join(ROOT, "build", band.runs))
    board = table.read_board(band.board)
    settings = read_settings(os.path.join(ROOT, "design", band.table), band)
    for index, (f0, var_code, res_code, vtune) in enumerate(settings):
        chip = table.chip_model(blocks, var_code, res_code)
        y_chip, h_lna = chip(vtune)
        # outside the band's block runs the curve is left out
        inside = (freq >= blocks.freq[0]) & (freq <= blocks.freq[-1])
        f = freq[inside]
        y_chip = np.interp(f, blocks.freq, y_chip.real) + 1j * np.interp(f, blocks.freq, y_chip.imag)
        h_lna = np.interp(f, blocks.freq, h_lna.real) + 1j * np.interp(f, blocks.freq, h_lna.imag)
        gain, _ = source_side(f, y_chip, h_lna, board)
        bold = index in BOLD[name]
        axis.plot(f / 1e9, 20 * np.log10(np.abs(gain)),
                  color=COLOUR[name] if bold else "0.7", linewidth=1.4 if bold else 0.6)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", action="store_true",
                        help="both bands of the two-band filter, doc/passband2.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    if args.bands:
        freq = np.linspace(0.45e9, 3.1e9, 2651)
        draw(axis, "a", freq)
        draw(axis, "b", freq)
        axis.set_xlim(0.45, 3.1)
        title = "Band A (22 settings) and band B (40 settings), tt, extracted core block runs"
        out = "passband2.png"
    else:
        freq = np.linspace(0.8e9, 2.4e9, 1601)
        draw(axis, None, freq)
        axis.set_xlim(0.8, 2.4)
        title = "31 table settings, tt, schematic block runs"
        out = "passband.png"

    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain to LNA gate (dB)")
    axis.set_ylim(-25, 20)
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", out))


if __name__ == "__main__":
    main()

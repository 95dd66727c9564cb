# ----------------------------------------------------------------------------
# plot_passband.py    Passband plot of every table setting
# ----------------------------------------------------------------------------
# Reads the typical-corner block runs that design/table.py leaves in
# build/table and the committed design/table.sp, and writes
# doc/passband.png. Run `make table` first.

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


def read_settings(path):
    settings = []
    for line in open(path):
        if not line.startswith(".param"):
            continue
        values = dict(re.findall(r"s\d\d_(\w+)=([-+.\deE]+)", line))
        var_code = sum(int(values[f"v{k}"]) << k for k in range(table.BRANCHES))
        res_code = sum(int(values[f"r{k}"]) << k for k in range(table.BRANCHES))
        settings.append((float(values["f0"]), var_code, res_code, float(values["vtune"])))
    if len(settings) != table.SETTINGS:
        raise SystemExit(f"{path}: {len(settings)} settings, expected {table.SETTINGS}")
    return settings


def main():
    blocks = table.load_blocks(os.path.join(ROOT, "build", "table"))
    settings = read_settings(os.path.join(ROOT, "design", "table.sp"))
    freq = np.linspace(0.8e9, 2.4e9, 1601)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for index, (f0, var_code, res_code, vtune) in enumerate(settings):
        chip = table.chip_model(blocks, var_code, res_code)
        y_chip, h_lna = chip(vtune)
        y_chip = np.interp(freq, blocks.freq, y_chip.real) + 1j * np.interp(freq, blocks.freq, y_chip.imag)
        h_lna = np.interp(freq, blocks.freq, h_lna.real) + 1j * np.interp(freq, blocks.freq, h_lna.imag)
        gain, _ = source_side(freq, y_chip, h_lna)
        bold = index in (0, 15, 30)
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(gain)),
                  color="C0" if bold else "0.7", linewidth=1.4 if bold else 0.6)

    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain to LNA gate (dB)")
    axis.set_ylim(-25, 20)
    axis.set_xlim(0.8, 2.4)
    axis.grid(True, linewidth=0.3)
    axis.set_title("31 table settings, tt, schematic block runs", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "passband.png"))


if __name__ == "__main__":
    main()

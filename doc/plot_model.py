# ----------------------------------------------------------------------------
# plot_model.py    Datasheet plots and tables from the model runs
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold_cmin", "ff_hot_cmax"]
STYLE = {"tt": ("k", "-"), "ss_hot": ("tab:red", "--"), "ff_cold": ("tab:blue", "--"),
         "ss_cold_cmin": ("tab:purple", ":"), "ff_hot_cmax": ("tab:orange", ":")}
SIZE = (6.4, 3.6)
# P1dB of the extracted core at tt from the p1db runs recorded in
# doc/stress.md (section 4), setting centre in GHz and dBm. The 2.0 GHz
# run is withdrawn there: the deck's 20 ps step is too coarse for its tone.
P1DB_EXTRACTED = [(1.0, -2.544), (1.5, -9.550)]


def read(folder, corner, name):
    path = os.path.join(folder, corner, name)
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"plot_model.py: {path}: cannot read ({error.strerror}), run make model")
    if not rows:
        sys.exit(f"plot_model.py: {path} is empty")
    return rows


def column(rows, name):
    try:
        return [float(row[name]) for row in rows]
    except (KeyError, ValueError):
        sys.exit(f"plot_model.py: no usable column {name}")


def against_setting(runs, panels, path, title, points=None):
    figure, axes = plt.subplots(1, len(panels), figsize=SIZE, squeeze=False)
    for axis, (name, label, limit) in zip(axes[0], panels):
        for corner in CORNERS:
            rows = runs[corner]
            color, line = STYLE[corner]
            axis.plot(column(rows, "f0_ghz"), column(rows, name), color=color, linestyle=line,
                      label=corner)
        for value in limit:
            axis.axhline(value, color="grey", linewidth=0.8)
        if points and name in points:
            axis.plot(*zip(*points[name]), "ks", markersize=5, label="extracted core, tt")
        axis.set_xlabel("setting centre (GHz)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    handles, labels = axes[0][0].get_legend_handles_labels()
    axes[0][-1].legend(handles, labels, fontsize=7, loc="lower right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def summary(runs, prefix="s"):
    # worst over the corners and the table's settings
    figures = [("bw_mhz", "bandwidth", "MHz"), ("rl_db", "return loss", "dB"),
               ("gain_db", "gain", "dB"), ("nf_db", "noise figure", "dB"),
               ("iip3_dbm", "IIP3", "dBm"), ("p1db_dbm", "P1dB", "dBm"),
               ("f_error_pct", "centre error", "%")]
    print("| Figure | Lowest | Highest | Unit |")
    print("|---|---|---|---|")
    for name, label, unit in figures:
        values = [(value, corner, int(row["setting"])) for corner in CORNERS
                  for row, value in zip(runs[corner], column(runs[corner], name))]
        low, high = min(values), max(values)
        print(f"| {label} | {low[0]:.2f} ({low[1]}, {prefix}{low[2]:02d}) "
              f"| {high[0]:.2f} ({high[1]}, {prefix}{high[2]:02d}) | {unit} |")


def resistor_table(folder):
    # code conductance at 1.5 GHz against the searched geometric bank
    print("| Corner | Lowest error | Highest error |")
    print("|---|---|---|")
    for corner in CORNERS:
        rows = read(folder, corner, "rbank.csv")
        errors = sorted(zip(column(rows, "error_pct"), (int(row["res_code"]) for row in rows)))
        (low, low_code), (high, high_code) = errors[0], errors[-1]
        print(f"| {corner} | {low:+.1f}% (code {low_code:05b}) | {high:+.1f}% (code {high_code:05b}) |")


def settings_table(rows, prefix="s"):
    # the typical table with the model's figures at tt
    print("| Setting | f0 (GHz) | V4..V0 | VTUNE (V) | R4..R0 | Peak (GHz) | BW (MHz) "
          "| Gain (dB) | RL (dB) | NF (dB) | IIP3 (dBm) | P1dB (dBm) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {prefix}{int(row['setting']):02d} | {float(row['f0_ghz']):.4f} "
              f"| {int(row['var_code']):05b} | {float(row['vtune']):.4f} "
              f"| {int(row['res_code']):05b} | {float(row['f_peak_ghz']):.4f} "
              f"| {float(row['bw_mhz']):.1f} | {float(row['gain_db']):.2f} "
              f"| {float(row['rl_db']):.1f} | {float(row['nf_db']):.2f} "
              f"| {float(row['iip3_dbm']):.1f} | {float(row['p1db_dbm']):.1f} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder with one model run folder per corner")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--band", choices=["a", "b"],
                        help="band of the two-band filter; none for the single band")
    args = parser.parse_args()
    stem = "model" if args.band is None else f"model_{args.band}"
    prefix = "s" if args.band is None else args.band
    table = "typical table" if args.band is None else f"band {args.band.upper()}'s typical table"

    runs = {corner: read(args.runs, corner, "settings.csv") for corner in CORNERS}
    against_setting(runs, [("bw_mhz", "-3 dB bandwidth (MHz)", (150, 250)),
                           ("rl_db", "return loss (dB)", (10,))],
                    os.path.join(args.out, f"{stem}_bw_rl.png"),
                    f"Model, {table} at every corner")
    against_setting(runs, [("nf_db", "noise figure (dB)", ()),
                           ("iip3_dbm", "IIP3, varactors (dBm)", ())],
                    os.path.join(args.out, f"{stem}_nf_iip3.png"),
                    "Model: noise figure from loss, IIP3 from the C(V) polynomial")
    against_setting(runs, [("p1db_dbm", "P1dB (dBm)", (-12,)),
                           ("f_error_pct", "centre error (%)", ())],
                    os.path.join(args.out, f"{stem}_p1db_ferror.png"),
                    "P1dB: third-order estimate of the varactors"
                    + (" (lines), transistors (squares)" if args.band is None else ""),
                    points={"p1db_dbm": P1DB_EXTRACTED} if args.band is None else None)
    summary(runs, prefix)
    print()
    resistor_table(args.runs)
    print()
    settings_table(runs["tt"], prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# run.py    Model bench: block runs, code space, transistor check
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from . import blocks, network
from .blocks import BRANCHES, BlockError
from .elements import BoardError, FitError, read_board
from .fit import fit
from .network import Setting
from .spice import SpiceError, run_deck

ROOT = blocks.ROOT
VTUNE_MAP = np.round(np.arange(25) * 0.05, 3)
CODES = 32
BLOCKERS = (-15.0, 0.0)


class Product(NamedTuple):
    band:     str           # None for the single band
    table:    str
    prefix:   str
    count:    int
    board:    str           # subcircuit of bench/board.sp
    sweep:    np.ndarray
    checked:  tuple         # first, middle and last settings
    tags:     tuple
    harmonic: int           # setting of the second-harmonic figures


# The model is fitted from 0.4 GHz up, so band A's sweep starts there.
PRODUCTS = {
    None: Product(None, "table.sp", "s", 31, "board", np.linspace(0.5e9, 2.5e9, 2001),
                  (0, 15, 30), ("1g0", "1g5", "2g0"), 15),
    "a":  Product("a", "table_a.sp", "a", 22, "board_a", np.linspace(0.4e9, 1.9e9, 1501),
                  (0, 11, 21), ("a0g70", "a1g05", "a1g40"), 11),
    "b":  Product("b", "table_b.sp", "b", 40, "board_b", np.linspace(0.9e9, 3.3e9, 2401),
                  (0, 20, 39), ("b1g40", "b2g05", "b2g70"), 20),
}
SINGLE = PRODUCTS[None]
TABLE = os.path.join(ROOT, "design", SINGLE.table)
SWEEP = SINGLE.sweep


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Settings table
# ----------------------------------------------------------------------------

def read_table(path=TABLE, product=SINGLE):
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    values = dict(re.findall(rf"\b({product.prefix}\d\d_\w+)=(\S+)", text))
    settings = []
    for index in range(product.count):
        prefix = f"{product.prefix}{index:02d}_"
        try:
            f0 = float(values[prefix + "f0"])
            vtune = float(values[prefix + "vtune"])
            var_code = sum(int(values[f"{prefix}v{k}"]) << k for k in range(BRANCHES))
            res_code = sum(int(values[f"{prefix}r{k}"]) << k for k in range(BRANCHES))
        except (KeyError, ValueError) as error:
            raise ModelError(f"{path}: setting {index} is incomplete or garbled ({error})") from None
        settings.append((f0, Setting(var_code, vtune, res_code)))
    return settings


# ----------------------------------------------------------------------------
# Transistor run of the whole filter
# ----------------------------------------------------------------------------
# The whole filter as the ac bench runs it: board, pad, LNA stand-in, code
# pins and VTUNE through their source impedance. The source is 2 V open
# circuit, so V(LNA) is the gain and V(SRC) - 1 the reflection. A band of
# the two-band filter runs both cores, as the rig of its benches does: the
# idle core on its own board behind a 50 ohm port at rest, and its LNA
# stand-in unbiased.

def code_pins(setting):
    pins = [f"VR{k} pr{k} 0 {{{(setting.res_code >> k) & 1}*vdd}}" for k in range(BRANCHES)]
    pins += [f"VV{k} pv{k} 0 {{{(setting.var_code >> k) & 1}*vdd}}" for k in range(BRANCHES)]
    pins += [f"RR{k} pr{k} cr{k} 1k" for k in range(BRANCHES)]
    pins += [f"RV{k} pv{k} cv{k} 1k" for k in range(BRANCHES)]
    return pins


def filter_deck(header, netlist, setting, name, product=SINGLE, sweep=None):
    codes = "cr0 cr1 cr2 cr3 cr4 cv0 cv1 cv2 cv3 cv4"
    if product.band is None:
        cells = [f"XDUT  rfin lna vtune {codes} vdd 0  pirf",
                 "XBRD  src rfin 0  board",
                 "XLNA  lna vddl 0  lna_standin",
                 "RS    sig src 50"]
        probes = ("lna", "src")
    else:
        driven = product.band == "a"
        cells = [f".include {os.path.join(ROOT, 'cells', 'pirf2.sp')}",
                 f"XDUT  rfa rfb lnaa lnab vtune {codes} vdd 0  pirf2",
                 "XBA   srca rfa 0  board_a",
                 "XBB   srcb rfb 0  board_b",
                 f"XLA   lnaa vddl 0  lna_standin bias={int(driven)}",
                 f"XLB   lnab vddl 0  lna_standin bias={int(not driven)}",
                 f"RS    sig src{product.band} 50",
                 f"RIDLE src{'b' if driven else 'a'} 0 50"]
        probes = (f"lna{product.band}", f"src{product.band}")
    lines = [
        f"* whole filter, {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'bench', 'board.sp')}",
        f".include {os.path.join(ROOT, 'bench', 'lna_standin.sp')}",
        "",
        *cells,
        "VDDS  vdds 0 {vdd}",
        "RVDD  vdds vdd 0.5",
        "VDDL  vddl 0 {vdd}",
        f"VTS   vts 0 {setting.vtune:g}",
        "RVT   vts vtune 1k",
        *code_pins(setting),
        "VS    sig 0 dc 0 ac 2",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v({probes[0]}) v({probes[1]})",
        sweep or f"ac lin {len(product.sweep)} {product.sweep[0]:g} {product.sweep[-1]:g}",
        f"let gr = real(v({probes[0]}))", f"let gi = imag(v({probes[0]}))",
        f"let rr = real(v({probes[1]}) - 1)", f"let ri = imag(v({probes[1]}) - 1)",
        f"wrdata {name}.dat gr gi rr ri",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def transistor_band(folder, header, netlist, setting, name, product=SINGLE):
    try:
        run_deck(filter_deck(header, netlist, setting, name, product), folder, name)
    except SpiceError as error:
        raise ModelError(f"whole filter run failed: {error}") from None
    freq, (gain, gamma) = blocks.read_complex(folder, f"{name}.dat", ["g", "r"])
    band = network.passband(freq, gain, gamma)
    if band is None:
        raise ModelError(f"whole filter run {name}: the passband has no -3 dB edge in the sweep")
    return band


# ----------------------------------------------------------------------------
# Selectivity
# ----------------------------------------------------------------------------
# The model's rejection at every setting, and the extracted core's at the
# three checked settings from a wide logarithmic sweep. The fitted blocks
# hold from 0.4 GHz to the top of their block runs only.

WIDE_SWEEP = "ac dec 400 0.3e9 6e9"
FIT_RANGE = (0.4e9, blocks.SWEEP[2])


def setting_band(params, product, setting, index, board):
    band = network.band(params, product.sweep, setting, board)
    if band is None:
        raise ModelError(f"setting {index}: the model's passband leaves the sweep")
    return band


def selectivity_rows(params, settings, product=SINGLE, board=None):
    board = board or read_board(product.board)
    rows = []
    for index, (f0, setting) in enumerate(settings):
        band = setting_band(params, product, setting, index, board)
        rejection = network.model_rejection_db(params, setting, band, f0, board, FIT_RANGE)
        rows.append({"setting": index, "f0_ghz": f0 / 1e9, "f_peak_ghz": band.f_peak / 1e9,
                     **{f"{point}_db": float(value)
                        for point, value in zip(network.SELECTIVITY, rejection)}})
    return rows


def selectivity_check(folder, header, netlist, params, settings, product, board, compared):
    # compared holds the checked settings' transistor passbands, in order
    rows = []
    for (name, _, transistor), index in zip(compared, product.checked):
        f0, setting = settings[index]
        wide = f"{name}_wide"
        try:
            run_deck(filter_deck(header, netlist, setting, wide, product, WIDE_SWEEP),
                     folder, wide)
        except SpiceError as error:
            raise ModelError(f"wide filter run failed: {error}") from None
        freq, (gain, _) = blocks.read_complex(folder, f"{wide}.dat", ["g", "r"])
        points = network.selectivity_points(f0, transistor.f_peak)
        try:
            extracted = network.rejection_db(freq, gain, transistor.gain_db, points)
        except ValueError as error:
            raise ModelError(f"{wide}: {error}") from None
        model_band = network.band(params, product.sweep, setting, board)
        model = network.model_rejection_db(params, setting, model_band, f0, board, FIT_RANGE)
        for point, m, t in zip(network.SELECTIVITY, model, extracted):
            rows.append({"setting": index, "point": point, "model_db": float(m),
                         "extracted_db": float(t), "error_db": float(m - t)})
    return rows


def checks(settings, vdd, product=SINGLE):
    # The three table settings and the lowest code, which has every
    # varactor branch on, a state that the fit of the drawn core leaves out
    lowest = Setting(CODES - 1, min(1.2, vdd), 0)
    return [(f"filter_{product.prefix}{index:02d}", settings[index][1])
            for index in product.checked] + [("filter_lowest", lowest)]


# ----------------------------------------------------------------------------
# Code space
# ----------------------------------------------------------------------------

def setting_rows(params, settings, temp, product=SINGLE, board=None):
    board = board or read_board(product.board)
    rows = []
    for index, (f0, setting) in enumerate(settings):
        band = setting_band(params, product, setting, index, board)
        nf = network.noise_figure_db(params, np.array([band.f_peak]), setting, temp, board)[0]
        p1db, swing = network.p1db(params, band.f_peak, setting, board)
        rows.append({
            "setting": index, "f0_ghz": f0 / 1e9, "var_code": setting.var_code,
            "vtune": setting.vtune, "res_code": setting.res_code,
            "f_peak_ghz": band.f_peak / 1e9,
            "f_error_pct": 100 * (band.f_peak / f0 - 1),
            "bw_mhz": band.bw / 1e6, "gain_db": band.gain_db, "rl_db": band.rl_db,
            "nf_db": float(nf),
            "iip3_dbm": network.iip3_dbm(params, band.f_peak, setting, board),
            "p1db_dbm": p1db,
            "p1db_swing_v": swing,
            **{f"h2_in_{'m' if level < 0 else ''}{abs(level):g}_dbm":
               network.harmonic_dbm(params, band.f_peak, setting, level, board)
               for level in BLOCKERS},
        })
    return rows


def tuning_rows(params, vdd, product=SINGLE, board=None):
    # VTUNE reaches the lower of 1.2 V and VDD
    board = board or read_board(product.board)
    rows = []
    for code in range(CODES):
        for vtune in VTUNE_MAP[VTUNE_MAP <= vdd + 1e-9]:
            band = network.band(params, product.sweep, Setting(code, float(vtune), 0), board)
            rows.append({"var_code": code, "vtune": float(vtune),
                         "f_peak_ghz": band.f_peak / 1e9 if band else float("nan"),
                         "bw_mhz": band.bw / 1e6 if band else float("nan")})
    return rows


def resistor_rows(params, settings, product=SINGLE, board=None):
    board = board or read_board(product.board)
    rows = []
    for index, (f0, setting) in enumerate(settings):
        for code in range(CODES):
            band = network.band(params, product.sweep, setting._replace(res_code=code), board)
            rows.append({"setting": index, "res_code": code,
                         "bw_mhz": band.bw / 1e6 if band else float("nan"),
                         "rl_db": band.rl_db if band else float("nan")})
    return rows


def branch_rows(params, settings, product=SINGLE):
    # Bank per branch at the VTUNE of the first, middle and last settings
    rows = []
    for index in product.checked:
        f0, setting = settings[index]
        freq = np.array([f0])
        for k, branch in enumerate(params.branches):
            c, r = branch.varactor(setting.vtune)
            rows.append({"setting": index, "branch": k, "units": branch.units,
                         "vtune": setting.vtune, "c_ff": c * 1e15, "r_ohm": r,
                         "r_on_ohm": branch.r_on,
                         "q_on": float(branch.quality(freq, setting.vtune, True)[0]),
                         "q_off": float(branch.quality(freq, setting.vtune, False)[0])})
    return rows


def resistor_error_rows(params, table=TABLE):
    # Each code's conductance at 1.5 GHz against the geometric bank that
    # the table was searched for
    text = open(table).read()
    match = re.search(r"searched:\s+R =\s*([\d.]+) ohm\s+a = ([\d.]+)", text)
    if not match:
        raise ModelError(f"{table}: no searched bank in its header")
    r, a = float(match.group(1)), float(match.group(2))
    freq = np.array([1.5e9])
    rows = []
    for code in range(1, CODES):
        target = sum(1 / (r * a ** k) for k in range(BRANCHES) if (code >> k) & 1)
        actual = sum(params.rbank[k](freq).real[0] for k in range(BRANCHES) if (code >> k) & 1)
        rows.append({"res_code": code, "target_ms": target * 1e3, "model_ms": actual * 1e3,
                     "error_pct": 100 * (actual / target - 1)})
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def write_touchstone(folder, params, settings, corner, product=SINGLE, board=None):
    board = board or read_board(product.board)
    name = "pirf" if product.band is None else f"pirf2_{product.band}"
    os.makedirs(folder, exist_ok=True)
    for index, (_, setting) in enumerate(settings):
        net = network.filter_network(params, product.sweep[::10], setting, board)
        net.name = f"{name}_{corner}_{product.prefix}{index:02d}"
        net.write_touchstone(os.path.join(folder, net.name))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
             "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"run through signoff: {', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run")
    parser.add_argument("--band", choices=[name for name in PRODUCTS if name],
                        help="band of the two-band filter; none for the single band")
    args = parser.parse_args(argv)
    product = PRODUCTS[args.band]
    table = os.path.join(ROOT, "design", product.table)

    try:
        folder, header, netlist, temp, vdd, corner = environment()
        board = read_board(product.board)
        settings = read_table(table, product)
        blocks.simulate(folder, header, netlist, float(vdd), board.pad)
        params = fit(blocks.load(folder))
        compared = []
        for name, setting in checks(settings, float(vdd), product):
            model = network.band(params, product.sweep, setting, board)
            if model is None:
                raise ModelError(f"the model's passband for {name} leaves the sweep")
            compared.append((name, model, transistor_band(folder, header, netlist, setting,
                                                          name, product)))
        rows = setting_rows(params, settings, float(temp), product, board)
        write_csv(os.path.join(folder, "settings.csv"), rows)
        write_csv(os.path.join(folder, "tuning.csv"),
                  tuning_rows(params, float(vdd), product, board))
        write_csv(os.path.join(folder, "rcodes.csv"),
                  resistor_rows(params, settings, product, board))
        write_csv(os.path.join(folder, "branches.csv"), branch_rows(params, settings, product))
        write_csv(os.path.join(folder, "rbank.csv"), resistor_error_rows(params, table))
        write_csv(os.path.join(folder, "fits.csv"),
                  [{"fit": name, "miss_pct": 100 * miss} for name, miss in params.misses.items()])
        write_csv(os.path.join(folder, "compared.csv"),
                  [{"run": name, "model_ghz": m.f_peak / 1e9, "extracted_ghz": t.f_peak / 1e9,
                    "model_bw_mhz": m.bw / 1e6, "extracted_bw_mhz": t.bw / 1e6,
                    "model_gain_db": m.gain_db, "extracted_gain_db": t.gain_db,
                    "model_rl_db": m.rl_db, "extracted_rl_db": t.rl_db}
                   for name, m, t in compared])
        write_csv(os.path.join(folder, "selectivity.csv"),
                  selectivity_rows(params, settings, product, board))
        checked = selectivity_check(folder, header, netlist, params, settings, product, board,
                                    compared)
        write_csv(os.path.join(folder, "selectivity_check.csv"), checked)
        write_touchstone(os.path.join(folder, "touchstone"), params, settings, corner,
                         product, board)
    except (ModelError, BlockError, BoardError, FitError, SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    first, middle, _ = product.tags
    _, model, transistor = compared[0]
    harmonic = rows[product.harmonic]
    figures = {
        "bw_error_pct": 100 * abs(model.bw / transistor.bw - 1),
        "bw_error_max_pct": max(100 * abs(m.bw / t.bw - 1) for _, m, t in compared),
        "fpk_error_max_pct": max(100 * abs(m.f_peak / t.f_peak - 1) for _, m, t in compared),
        "fit_miss_pct": 100 * max(params.misses.values()),
        "sel_error_max_db": max(abs(row["error_db"]) for row in checked
                                if np.isfinite(row["error_db"])),
        f"bw_{first}_model_mhz": model.bw / 1e6,
        f"bw_{first}_extracted_mhz": transistor.bw / 1e6,
        f"fpk_{first}_model_ghz": model.f_peak / 1e9,
        f"fpk_{first}_extracted_ghz": transistor.f_peak / 1e9,
        "nf_max_db": max(row["nf_db"] for row in rows),
        "iip3_min_dbm": min(row["iip3_dbm"] for row in rows),
        f"p1db_{first}_model_dbm": rows[0]["p1db_dbm"],
        f"h2_{middle}_m15_dbm": harmonic["h2_in_m15_dbm"],
        f"h2_{middle}_0_dbm": harmonic["h2_in_0_dbm"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

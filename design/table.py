# ----------------------------------------------------------------------------
# table.py    Settings table of the filter
# ----------------------------------------------------------------------------

import argparse
import glob
import math
import os
import sys
from typing import NamedTuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))

from measure import MeasureError, read_wrdata  # noqa: E402
from model.elements import Board, BoardError, read_board  # noqa: E402
from model.network import Passband, passband, source_side  # noqa: E402
from model.spice import SpiceError, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Settings and sweep
# ----------------------------------------------------------------------------

BW_TARGET    = 200e6
TRIM_MIN     = 0.2e-3
# The largest branch stays between 5.5 and 6 kohm. Below, the 2.0 GHz end
# loses its off-state budget. Above, the rsil body is a distributed line in
# the band (8.6 kohm in pieces conducts 65% more at 2 GHz than one lumped
# rsil), so a finer step there would not be real.
BRANCH_MIN   = 5.5e3
BRANCH_MAX   = 6.0e3
ERROR_BIN    = 0.5e6

VAR_CODES    = 32
BRANCHES     = 5
VTUNE_GRID   = np.round(np.arange(13) * 0.1, 3)
VDD          = 1.2
# The block runs take about 9 minutes on an idle machine, so they are
# allowed an hour rather than the runner's default of 15 minutes.
RUN_TIMEOUT  = 3600

R_GRID       = np.geomspace(100.0, 10e3, 464)
A_GRID       = np.round(np.arange(1.10, 3.0001, 0.01), 3)


class Band(NamedTuple):
    prefix:   str
    title:    str
    settings: int
    f_first:  float
    f_last:   float
    sweep:    tuple         # AC points, first and last frequency
    board:    str           # subcircuit of bench/board.sp
    table:    str           # file under design/
    runs:     str           # folder under build/
    trim:     int = None    # setting whose resistor trim is checked


# Each band's block runs sweep at least 0.2 GHz beyond its edges, so the
# -3 dB edges of its outer settings and the peaks of the codes that just
# miss them stay inside the sweep.
BANDS = {
    None: Band("s", "Settings table of the filter", 31, 1.0e9, 2.0e9,
               (801, 0.8e9, 2.4e9), "board", "table.sp", "table", 15),
    "a":  Band("a", "Settings table of band A", 22, 0.70e9, 1.40e9,
               (651, 0.45e9, 1.75e9), "board_a", "table_a.sp", "table_a"),
    "b":  Band("b", "Settings table of band B", 40, 1.40e9, 2.70e9,
               (1001, 1.1e9, 3.1e9), "board_b", "table_b.sp", "table_b"),
}
SINGLE   = BANDS[None]
SETTINGS = SINGLE.settings
SWEEP    = SINGLE.sweep


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------

class Solution(NamedTuple):
    vtune:       float
    g_extra:     float
    capacitance: float
    band:        Passband


def find_root(func, low, high, tolerance, count=60):
    # Illinois false position, None when the ends do not bracket a root.
    f_low, f_high = func(low), func(high)
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low * f_high > 0:
        return None
    side = 0
    for _ in range(count):
        x = (low * f_high - high * f_low) / (f_high - f_low)
        f_x = func(x)
        if not np.isfinite(f_x):
            return None
        if abs(high - low) < tolerance or f_x == 0:
            return x
        if f_x * f_high > 0:
            high, f_high = x, f_x
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = x, f_x
            if side == 1:
                f_high /= 2
            side = 1
    return x


def band_at(freq, chip, vtune, g_extra, board):
    y_chip, h_lna = chip(vtune)
    return passband(freq, *source_side(freq, y_chip + g_extra, h_lna, board))


def solve_vtune(freq, chip, f0, g_extra, vtune_range=(0.0, 1.2), board=Board()):
    def offset(v):
        band = band_at(freq, chip, v, g_extra, board)
        return math.nan if band is None else band.f_peak - f0
    return find_root(offset, *vtune_range, tolerance=1e-5)


def solve_conductance(freq, chip, vtune, bw=BW_TARGET, board=Board(),
                      step=0.25e-3, limits=(-1e-3, 20e-3)):
    def excess(g):
        band = band_at(freq, chip, vtune, g, board)
        return math.nan if band is None else band.bw - bw

    # bracket from zero outwards, because far from the root the edges leave the sweep
    low, high = 0.0, step
    e_low = excess(low)
    while e_low > 0 and low > limits[0]:
        high, low = low, low - step
        e_low = excess(low)
    e_high = excess(high)
    while e_high < 0 and high < limits[1]:
        low, high = high, 2 * high
        e_high = excess(high)
    if not (e_low <= 0 <= e_high):
        return None
    return find_root(excess, low, high, tolerance=1e-9)


def solve_setting(freq, chip, f0, bw=BW_TARGET, vtune_range=(0.0, 1.2), board=Board()):
    # Peak and bandwidth each move a little with the other unknown, so the
    # two one-dimensional solves alternate until both settle.
    g_extra = 0.0
    for _ in range(20):
        vtune = solve_vtune(freq, chip, f0, g_extra, vtune_range, board)
        if vtune is None:
            return None
        g_next = solve_conductance(freq, chip, vtune, bw, board)
        if g_next is None:
            return None
        if abs(g_next - g_extra) < 1e-8:
            break
        g_extra = g_next

    # capacitance seen by the bandwidth, from its slope against conductance
    band = band_at(freq, chip, vtune, g_next, board)
    for step in (0.05e-3, -0.05e-3):
        other = band_at(freq, chip, vtune, g_next + step, board)
        if other is not None:
            break
    else:
        return None
    capacitance = step / (2 * np.pi * (other.bw - band.bw))
    return Solution(vtune, g_next, capacitance, band)


def rank(solutions):
    # Most resistor conductance left means least loss in the rest of the filter.
    usable = [(solution.g_extra, code) for code, solution in enumerate(solutions) if solution]
    return [code for _, code in sorted(usable, reverse=True)]


def check_trim(f0, g_extra, minimum=TRIM_MIN):
    if g_extra < minimum:
        raise TableError(
            f"the {f0 / 1e9:.2f} GHz setting leaves {g_extra * 1e3:.3f} mS of resistor trim, "
            f"below the {minimum * 1e3:.2f} mS that the loss budget needs, because the "
            f"filter's own loss at RFIN with resistor code 0 is too high there")


# ----------------------------------------------------------------------------
# Resistor bank search
# ----------------------------------------------------------------------------

# Every branch is modelled by the conductance that it adds at RFIN in its own
# block run (the real part of its admittance at the setting's centre), so
# switch on-resistance and body loss are in it, and R and a are branch values
# at RFIN. Bit k of a resistor code is branch a^k R.

CODE_BITS = (np.arange(VAR_CODES)[:, None] >> np.arange(BRANCHES)) & 1


def bank_conductances(r, a):
    return 1 / (r * a ** np.arange(BRANCHES))


def nearest_codes(targets, branch_g):
    code_g = CODE_BITS @ branch_g
    codes = np.argmin(np.abs(code_g[:, None] - np.asarray(targets)[None, :]), axis=0)
    return codes, code_g[codes]


def search(targets, capacitance, r_grid=R_GRID, a_grid=A_GRID,
           branch_min=BRANCH_MIN, branch_max=BRANCH_MAX):
    # A code's conductance is S(a) / R, so for each a the nearest code to a
    # target t is the nearest sorted S to t R, found for every R at once.
    targets = np.asarray(targets, float)
    scale = 1 / (2 * np.pi * np.asarray(capacitance, float))
    r_grid = np.asarray(r_grid, float)
    best = None
    for a in a_grid:
        sums = np.sort(CODE_BITS @ (1 / a ** np.arange(BRANCHES)))
        wanted = r_grid[:, None] * targets[None, :]
        above = np.clip(np.searchsorted(sums, wanted), 1, len(sums) - 1)
        gap = np.minimum(np.abs(sums[above] - wanted), np.abs(sums[above - 1] - wanted))
        error = gap / r_grid[:, None] * scale[None, :]
        worst = error.max(axis=1)
        largest = a ** 4 * r_grid
        worst[(largest < branch_min) | (largest > branch_max)] = np.inf
        spread = np.sqrt((error ** 2).mean(axis=1))

        # Worst errors within one bin of each other count as equal, so the
        # smaller spread decides. The worst error alone is flat over a wide
        # range of banks, set by the gap below the smallest branch.
        binned = np.round(worst / ERROR_BIN)
        k = np.lexsort((spread, binned))[0]
        key = (binned[k], spread[k])
        if best is None or key < best[0]:
            best = (key, float(r_grid[k]), float(a), float(worst[k]))
    if not np.isfinite(best[0][0]):
        raise TableError(f"no R and a on the grid keep a^4 R between {branch_min:g} "
                         f"and {branch_max:g} ohm")
    return best[1], best[2], best[3]


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
# The on-chip filter, pad and LNA stand-in are run at RFIN from an ideal AC
# source, resistor code 0, for every varactor code and VTUNE step. Each
# resistor branch is run alone once more, at varactor code 0 and VTUNE 0.
# The branches sit in parallel at RFIN, so each one's admittance adds to
# any varactor setting exactly in the small-signal network.

class Blocks(NamedTuple):
    freq:   np.ndarray
    vtune:  np.ndarray
    y:      np.ndarray
    h:      np.ndarray
    branch: np.ndarray


def run_name(code, index):
    return f"c{code:02d}_v{index:02d}.dat"


def block_deck(netlist, sweep=SWEEP, pad=Board().pad):
    lines = [
        "* blocks.sp    block runs for design/table.py",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".temp 27",
        f".param vdd={VDD}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'bench', 'lna_standin.sp')}",
        "",
        "XDUT  rfin lna vtune r0 r1 r2 r3 r4 v0 v1 v2 v3 v4 vdd 0  pirf",
        "XLNA  lna vdd 0                                           lna_standin",
        f"XPAD  rfin 0 cparasitic c={pad:g}",
        "VIN   rfin  0  dc 0 ac 1",
        "VDD   vdd   0  {vdd}",
        "VT    vtune 0  0",
        *[f"VR{k}   r{k}    0  0" for k in range(BRANCHES)],
        *[f"VV{k}   v{k}    0  0" for k in range(BRANCHES)],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(lna) i(vin)",
    ]

    def run(name):
        return [f"ac lin {sweep[0]} {sweep[1]:g} {sweep[2]:g}",
                "let yr = real(-i(vin))", "let yi = imag(-i(vin))",
                "let hr = real(v(lna))", "let hi = imag(v(lna))",
                f"wrdata {name} yr yi hr hi", "destroy all"]

    for code in range(VAR_CODES):
        lines += [f"alter VV{k} dc = {VDD * ((code >> k) & 1):g}" for k in range(BRANCHES)]
        for index, vtune in enumerate(VTUNE_GRID):
            lines += [f"alter VT dc = {vtune:g}", *run(run_name(code, index))]

    lines += [f"alter VV{k} dc = 0" for k in range(BRANCHES)] + ["alter VT dc = 0"]
    for branch in range(BRANCHES):
        lines += [f"alter VR{k} dc = {VDD * (k == branch):g}" for k in range(BRANCHES)]
        lines += run(f"branch_{branch}.dat")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, netlist, sweep=SWEEP, pad=Board().pad):
    if not os.path.exists(netlist):
        raise TableError(f"{netlist} is missing, run make extract")
    os.makedirs(folder, exist_ok=True)
    for pattern in ("c??_v??.dat", "branch_?.dat", "blocks.*"):
        for path in glob.glob(os.path.join(folder, pattern)):
            os.remove(path)
    try:
        run_deck(block_deck(os.path.abspath(netlist), sweep, pad), folder, "blocks",
                 timeout=RUN_TIMEOUT)
    except SpiceError as error:
        raise TableError(f"block runs failed: {error}") from None


def load_blocks(folder):
    def read(name):
        path = os.path.join(folder, name)
        try:
            return read_wrdata(path, ["yr", "yi", "hr", "hi"], scale="frequency")
        except MeasureError as error:
            raise TableError(f"block run unusable, rerun design/table.py: {error}") from None

    first = read(run_name(0, 0))
    freq = first["frequency"]
    shape = (VAR_CODES, len(VTUNE_GRID), len(freq))
    y, h = np.empty(shape, complex), np.empty(shape, complex)
    for code in range(VAR_CODES):
        for index in range(len(VTUNE_GRID)):
            name = run_name(code, index)
            run = first if (code, index) == (0, 0) else read(name)
            if len(run["frequency"]) != len(freq) or not np.allclose(run["frequency"], freq):
                raise TableError(f"block run unusable, rerun design/table.py: "
                                 f"{name} has another frequency sweep")
            y[code, index] = run["yr"] + 1j * run["yi"]
            h[code, index] = run["hr"] + 1j * run["hi"]

    branch = np.empty((BRANCHES, len(freq)), complex)
    for k in range(BRANCHES):
        run = read(f"branch_{k}.dat")
        if len(run["frequency"]) != len(freq):
            raise TableError(f"block run unusable, rerun design/table.py: "
                             f"branch_{k}.dat has another frequency sweep")
        branch[k] = run["yr"] + 1j * run["yi"] - y[0, 0]
    return Blocks(freq, VTUNE_GRID.copy(), y, h, branch)


def chip_model(blocks, var_code, res_code=0):
    # Cubic through the four nearest VTUNE steps
    grid = blocks.vtune
    step = grid[1] - grid[0]
    extra = CODE_BITS[res_code] @ blocks.branch

    def chip(vtune):
        i = min(max(int(math.floor((vtune - grid[0]) / step)) - 1, 0), len(grid) - 4)
        x = (vtune - grid[i]) / step
        weights = [np.prod([(x - m) / (j - m) for m in range(4) if m != j]) for j in range(4)]
        y = sum(w * blocks.y[var_code, i + j] for j, w in enumerate(weights))
        h = sum(w * blocks.h[var_code, i + j] for j, w in enumerate(weights))
        return y + extra, h

    return chip


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

class Setting(NamedTuple):
    f0:        float
    var_code:  int
    res_code:  int
    vtune:     float
    g_target:  float
    g_code:    float
    band:      Passband


def centre_frequencies(band=SINGLE):
    span = band.f_last - band.f_first
    return band.f_first + np.arange(band.settings) * span / (band.settings - 1)


def solve_targets(blocks, board=Board(), band=SINGLE):
    # Every setting keeps its reaching codes, best first, for settle().
    ranked = []
    for f0 in centre_frequencies(band):
        solutions = [solve_setting(blocks.freq, chip_model(blocks, code), f0, board=board)
                     for code in range(VAR_CODES)]
        codes = rank(solutions)
        if not codes:
            raise TableError(f"no varactor code reaches {f0 / 1e9:.4f} GHz with 200 MHz")
        ranked.append([(code, solutions[code]) for code in codes])
    return ranked


def branch_conductance(blocks, f0):
    # Real part of each branch's own admittance at f0, switch included
    return np.array([np.interp(f0, blocks.freq, branch.real) for branch in blocks.branch])


def settle(blocks, ranked, board=Board(), band=SINGLE):
    # Codes are set on the branches as simulated, so the table holds for the
    # bank that the benches run even before it is redrawn to the search result.
    # A branch's body capacitance can push a varactor code that only just
    # reaches f0 out of the VTUNE range, and the next code is then taken.
    settings = []
    for index, (f0, candidates) in enumerate(zip(centre_frequencies(band), ranked)):
        branch_g = branch_conductance(blocks, f0)
        for var_code, solution in candidates:
            codes, code_g = nearest_codes([max(solution.g_extra, 0.0)], branch_g)
            chip = chip_model(blocks, var_code, int(codes[0]))
            vtune = solve_vtune(blocks.freq, chip, f0, 0.0, board=board)
            if vtune is not None:
                break
            print(f"table.py: setting {index} leaves varactor code {var_code:05b}, whose "
                  f"VTUNE range misses {f0 / 1e9:.4f} GHz with its resistor code on",
                  file=sys.stderr)
        else:
            raise TableError(f"no varactor code reaches {f0 / 1e9:.4f} GHz "
                             f"with its resistor code on")
        band = band_at(blocks.freq, chip, vtune, 0.0, board)
        settings.append(Setting(f0, var_code, int(codes[0]), vtune, solution.g_extra,
                                float(code_g[0]), band))
    return settings


def fit_bank(blocks):
    # Geometric fit of the branch resistances in the block runs, at 1.5 GHz
    resistance = 1 / branch_conductance(blocks, 1.5e9)
    slope, offset = np.polyfit(np.arange(BRANCHES), np.log(resistance), 1)
    return math.exp(offset), math.exp(slope)


def write_table(path, settings, r, a, bank_r, bank_a, band=SINGLE):
    rule = "* " + "-" * 76
    option = "" if band is SINGLE else f" --band {band.prefix}"
    lines = [
        rule,
        f"* {band.table}    {band.title}",
        rule,
        "* Generated by design/table.py from typical-corner block runs. It must not",
        f"* be edited by hand. Rerun python3 design/table.py{option} instead.",
        "*",
        f"* Resistor bank, searched:  R = {r:8.1f} ohm  a = {a:.3f}",
        f"* Resistor bank, simulated: R = {bank_r:8.1f} ohm  a = {bank_a:.3f}",
        "* Both are branch resistances at RFIN with the switch included.",
    ]
    lines.append("")
    if band is not SINGLE:
        lines.append(f"* Board: {band.board} of bench/board.sp")
    for i, s in enumerate(settings):
        p = f"{band.prefix}{i:02d}_"
        bits = [f"{p}v{k}={(s.var_code >> k) & 1}" for k in range(BRANCHES)]
        bits += [f"{p}r{k}={(s.res_code >> k) & 1}" for k in range(BRANCHES)]
        lines.append(f".param {p}f0={s.f0 / 1e9:.6f}e9 {p}vtune={s.vtune:.4f} "
                     + " ".join(bits)
                     + f" {p}bw_mhz={s.band.bw / 1e6:.1f} {p}rl_db={s.band.rl_db:.1f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def print_table(settings):
    print(f"{'set':>3} {'f0/GHz':>7} {'V4..V0':>6} {'VTUNE':>6} {'R4..R0':>6} {'Gt/mS':>7} "
          f"{'Gc/mS':>6} {'fpk/GHz':>7} {'BW/MHz':>6} {'gain/dB':>7} {'RL/dB':>6}")
    for i, s in enumerate(settings):
        var_bits, res_bits = format(s.var_code, "05b"), format(s.res_code, "05b")
        print(f"{i:3d} {s.f0 / 1e9:7.4f} {var_bits:>6} {s.vtune:6.3f} {res_bits:>6} "
              f"{s.g_target * 1e3:7.3f} {s.g_code * 1e3:6.3f} {s.band.f_peak / 1e9:7.4f} "
              f"{s.band.bw / 1e6:6.1f} {s.band.gain_db:7.2f} {s.band.rl_db:6.1f}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", choices=[name for name in BANDS if name],
                        help="band of the two-band filter; none for the single band")
    parser.add_argument("--runs", help="block run folder, build/table[_BAND] by default")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "extracted",
                                                          "pirf_own.spice"),
                        help="netlist of the cell pirf; the extracted core by default")
    parser.add_argument("--out", help="table file, design/table[_BAND].sp by default")
    parser.add_argument("--reuse", action="store_true",
                        help="read the block runs already in --runs")
    args = parser.parse_args()
    band = BANDS[args.band]
    runs = args.runs or os.path.join(ROOT, "build", band.runs)
    out = args.out or os.path.join(ROOT, "design", band.table)

    try:
        board = read_board(band.board)
        if not args.reuse:
            simulate(runs, args.netlist, band.sweep, board.pad)
        blocks = load_blocks(runs)
        ranked = solve_targets(blocks, board, band)
        picked = [candidates[0][1] for candidates in ranked]
        if band.trim is not None:
            check_trim(centre_frequencies(band)[band.trim], picked[band.trim].g_extra)
        targets = [max(solution.g_extra, 0.0) for solution in picked]
        capacitance = [solution.capacitance for solution in picked]
        r, a, worst = search(targets, capacitance)
        bank_r, bank_a = fit_bank(blocks)
        settings = settle(blocks, ranked, board, band)
    except (TableError, BoardError) as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1

    print(f"search:     R = {r:7.1f} ohm, a = {a:.3f}, worst bandwidth error {worst / 1e6:.2f} MHz")
    print(f"block runs: R = {bank_r:7.1f} ohm, a = {bank_a:.3f}, codes below are set on this bank")
    print_table(settings)
    write_table(out, settings, r, a, bank_r, bank_a, band)
    return 0


if __name__ == "__main__":
    sys.exit(main())

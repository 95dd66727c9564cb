# ----------------------------------------------------------------------------
# test_table.py    Tests of the settings table search and solve
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "design"))

import table  # noqa: E402
from model.elements import Board, coil_impedance  # noqa: E402
from table import TableError  # noqa: E402

FREQ = np.linspace(0.8e9, 2.4e9, 801)
R_STEP = math.log(table.R_GRID[1] / table.R_GRID[0])
A_STEP = table.A_GRID[1] - table.A_GRID[0]


# ----------------------------------------------------------------------------
# Resistor bank search
# ----------------------------------------------------------------------------
# Targets are made from the codes of a known bank that lies between grid
# points, so the search must land on a neighbour of it.

def known_bank(r=3050.0, a=1.17):
    codes = np.random.default_rng(5).permutation(np.arange(1, 32))
    targets = (table.CODE_BITS @ table.bank_conductances(r, a))[codes]
    capacitance = np.linspace(4.0e-12, 0.9e-12, 31)
    return targets, capacitance


def test_search_known_optimum():
    targets, capacitance = known_bank()
    r, a, worst = table.search(targets, capacitance)
    assert abs(math.log(r / 3050.0)) <= R_STEP
    assert abs(a - 1.17) <= A_STEP + 1e-9
    assert worst < 2e6


def test_search_reversed_order():
    targets, capacitance = known_bank()
    forward = table.search(targets, capacitance)
    reverse = table.search(targets[::-1], capacitance[::-1])
    assert reverse[:2] == forward[:2]


def test_search_keeps_smallest_branch():
    targets, capacitance = known_bank(r=300.0, a=2.0)
    r, a, _ = table.search(targets, capacitance)
    assert a ** 4 * r >= table.BRANCH_MIN


def test_search_keeps_largest_branch():
    targets, capacitance = known_bank(r=1234.0, a=1.87)
    r, a, _ = table.search(targets, capacitance)
    assert a ** 4 * r <= table.BRANCH_MAX


def test_nearest_codes():
    branch_g = table.bank_conductances(1000.0, 2.0)
    codes, code_g = table.nearest_codes([0.0, 1.0e-3, 1.4e-3, 1e-2], branch_g)
    assert list(codes) == [0, 1, 13, 31]
    assert code_g[1] == pytest.approx(1e-3)


# ----------------------------------------------------------------------------
# Solve on an ideal parallel RLC
# ----------------------------------------------------------------------------
# A lossless 10 nH coil and a varactor of 1 + 2 VTUNE pF, fed straight from
# 1 kohm. The half-power width of a parallel RLC is exactly G / (2 pi C). The
# width is taken 3.0 dB down, as the ac bench takes it, which is
# sqrt(10^0.3 - 1) of the half-power width.

IDEAL = Board(r_source=1000.0, l_series=0.0, l_shunt=10e-9, lossy=False)


def ideal_chip(vtune, loss=0.0):
    c = 1e-12 + 2e-12 * vtune
    return 1j * 2 * np.pi * FREQ * c + loss, np.ones_like(FREQ, dtype=complex)


def test_solve_ideal_rlc():
    f0 = 1.2e9
    c = 1 / ((2 * np.pi * f0) ** 2 * 10e-9)
    g = 2 * np.pi * c * 200e6 / math.sqrt(10 ** 0.3 - 1) - 1e-3
    solution = table.solve_setting(FREQ, ideal_chip, f0, board=IDEAL)
    assert solution.vtune == pytest.approx((c - 1e-12) / 2e-12, abs=1e-4)
    assert solution.g_extra == pytest.approx(g, rel=2e-3)
    assert solution.capacitance == pytest.approx(c, rel=2e-3)
    assert solution.band.f_peak == pytest.approx(f0, rel=1e-4)
    assert solution.band.bw == pytest.approx(200e6, abs=0.2e6)
    assert solution.band.gain_db == pytest.approx(20 * math.log10(2 / (1 + 1000 * g)), abs=0.01)
    gamma = (1 / g - 1000) / (1 / g + 1000)
    assert solution.band.rl_db == pytest.approx(-20 * math.log10(abs(gamma)), abs=0.05)


def test_solve_ideal_rlc_second_board():
    # Band B's kind of board: a smaller lossless shunt coil with Cx beside
    # it at RFIN. Cx adds to the varactor, so the VTUNE found is lower by
    # Cx / 2 pF, and the same width needs conductance for the whole C.
    board = IDEAL._replace(l_shunt=6e-9, c_shunt=0.5e-12)
    f0 = 1.45e9
    c = 1 / ((2 * np.pi * f0) ** 2 * 6e-9)
    g = 2 * np.pi * c * 200e6 / math.sqrt(10 ** 0.3 - 1) - 1e-3
    solution = table.solve_setting(FREQ, ideal_chip, f0, board=board)
    assert solution.vtune == pytest.approx((c - 0.5e-12 - 1e-12) / 2e-12, abs=1e-4)
    assert solution.g_extra == pytest.approx(g, rel=2e-3)
    assert solution.capacitance == pytest.approx(c, rel=2e-3)
    assert solution.band.f_peak == pytest.approx(f0, rel=1e-4)
    assert solution.band.bw == pytest.approx(200e6, abs=0.2e6)

    # the first board puts the same setting at another VTUNE
    first = table.solve_setting(FREQ, ideal_chip, f0, board=IDEAL)
    c_first = 1 / ((2 * np.pi * f0) ** 2 * 10e-9)
    assert first.vtune == pytest.approx((c_first - 1e-12) / 2e-12, abs=1e-4)


def test_band_settings():
    a = table.centre_frequencies(table.BANDS["a"])
    b = table.centre_frequencies(table.BANDS["b"])
    assert len(a) == 22 and a[0] == pytest.approx(0.70e9) and a[-1] == pytest.approx(1.40e9)
    assert len(b) == 40 and b[0] == pytest.approx(1.40e9) and b[-1] == pytest.approx(2.70e9)
    assert np.diff(a) == pytest.approx(np.full(21, 1e9 / 30))
    assert np.diff(b) == pytest.approx(np.full(39, 1e9 / 30))
    assert list(table.centre_frequencies()) == pytest.approx(list(1e9 + np.arange(31) * 1e9 / 30))


def test_band_sweeps_cover_their_bands():
    # 0.2 GHz of room beyond each band's outer edges, about 0.1 GHz past its
    # outer settings' -3 dB edges
    for band in table.BANDS.values():
        points, first, last = band.sweep
        assert first <= band.f_first - 0.2e9 and last >= band.f_last + 0.35e9
        assert (last - first) / (points - 1) <= 2e6 + 1


def test_band_boards_from_board_file():
    assert table.read_board(table.BANDS[None].board) == Board()
    assert table.read_board(table.BANDS["a"].board).f_q == pytest.approx(math.sqrt(0.70e9 * 1.40e9),
                                                                          rel=1e-4)
    assert table.read_board(table.BANDS["b"].board).f_q == pytest.approx(math.sqrt(1.40e9 * 2.70e9),
                                                                          rel=1e-4)


def test_solve_out_of_reach():
    assert table.solve_setting(FREQ, ideal_chip, 1.7e9, board=IDEAL) is None


def test_rank_least_loss_first():
    lossy = [lambda v, loss=loss: ideal_chip(v, loss) for loss in (0.6e-3, 0.1e-3, 0.3e-3)]
    solutions = [table.solve_setting(FREQ, chip, 1.2e9, board=IDEAL) for chip in lossy]
    solutions.append(None)
    assert table.rank(solutions) == [1, 2, 0]
    assert table.rank([None, None]) == []


def test_trim_check():
    table.check_trim(1.5e9, 0.25e-3)
    with pytest.raises(TableError, match="1.50 GHz setting leaves 0.150 mS of resistor trim"):
        table.check_trim(1.5e9, 0.15e-3)


def test_board_coil_q():
    z = coil_impedance(np.array([1.0e9, 1.41421e9, 2.0e9]), 10e-9)
    y = 1 / z
    assert list(-y.imag / y.real) == pytest.approx([28.3, 30.0, 28.3], abs=0.1)


def test_board_coil_q_follows_its_band():
    # Q of 30 at f_q, 28.3 an octave span either side, whatever the coil
    z = coil_impedance(np.array([0.70e9, 0.98995e9, 1.40e9, 1.41421e9]), 31e-9, f_q=0.98995e9)
    q = -(1 / z).imag / (1 / z).real
    assert list(q[:3]) == pytest.approx([28.3, 30.0, 28.3], abs=0.1)
    assert q[3] < 28.4


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def write_blocks(folder, points=5):
    freq = np.linspace(0.8e9, 2.4e9, points)
    header = " frequency       yr              yi              hr              hi\n"

    def write(name, y):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(header)
            for f, value in zip(freq, y):
                handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e} 1.0 0.0\n")

    for code in range(table.VAR_CODES):
        for index, vtune in enumerate(table.VTUNE_GRID):
            c = 0.4e-12 * (1 + code) * (1 + 0.3 * vtune)
            write(table.run_name(code, index), 1e-5 + 1j * 2 * np.pi * freq * c)
    for k in range(table.BRANCHES):
        write(f"branch_{k}.dat", 1e-5 + 1 / (1000 * 2 ** k) + 1j * 2 * np.pi * freq * 0.4e-12)


def test_load_blocks(tmp_path):
    write_blocks(tmp_path)
    blocks = table.load_blocks(tmp_path)
    assert blocks.y.shape == (32, 13, 5)
    assert blocks.branch[2].real == pytest.approx(np.full(5, 0.25e-3))
    y, h = table.chip_model(blocks, 3, res_code=0b00101)(0.45)
    c = 0.4e-12 * 4 * (1 + 0.3 * 0.45)
    assert y.imag == pytest.approx(2 * np.pi * blocks.freq * c)
    assert y.real == pytest.approx(np.full(5, 1e-5 + 1.25e-3))
    assert table.fit_bank(blocks) == (pytest.approx(1000.0), pytest.approx(2.0))


def test_blocks_missing(tmp_path):
    with pytest.raises(TableError, match="block run unusable.*c00_v00.dat: cannot read"):
        table.load_blocks(tmp_path)
    write_blocks(tmp_path)
    os.remove(tmp_path / "branch_3.dat")
    with pytest.raises(TableError, match="branch_3.dat: cannot read"):
        table.load_blocks(tmp_path)


def test_blocks_garbled(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / table.run_name(17, 6)
    lines = path.read_text().splitlines()
    lines[3] = lines[3][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"c17_v06.dat:4: .* fields, expected 5"):
        table.load_blocks(tmp_path)


def test_blocks_other_sweep(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / table.run_name(9, 0)
    path.write_text(path.read_text().replace("2.40000000e+09", "2.50000000e+09"))
    with pytest.raises(TableError, match="c09_v00.dat has another frequency sweep"):
        table.load_blocks(tmp_path)


def test_band_block_deck():
    deck = table.block_deck("/x/pirf_own.spice", table.BANDS["b"].sweep, 90e-15)
    assert deck.count("\nac lin 1001 1.1e+09 3.1e+09\n") == 32 * 13 + 5
    assert "XPAD  rfin 0 cparasitic c=9e-14" in deck


def test_block_deck():
    deck = table.block_deck("/x/pirf_own.spice")
    assert "set num_threads=1" in deck
    assert ".include /x/pirf_own.spice" in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".lib cornerCAP.lib cap_typ" in deck
    assert deck.count("\nwrdata ") == 32 * 13 + 5
    assert "XLNA  lna vdd 0" in deck


# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

def test_write_table(tmp_path):
    band = table.Passband(1.0e9, 7.1, 201.3e6, 17.26)
    settings = [table.Setting(1.0e9 + i * 1e9 / 30, 0b10110, 0b00011, 0.61234, 1e-3, 1.01e-3, band)
                for i in range(31)]
    path = tmp_path / "table.sp"
    table.write_table(path, settings, 612.0, 1.85, 600.0, 1.9)
    text = path.read_text()
    assert "generated by design/table.py from typical-corner block runs" in text.lower()
    assert "must not" in text
    params = dict(re.findall(r"(\w+)=(\S+)", text))
    assert float(params["s00_f0"]) == 1.0e9
    assert float(params["s15_f0"]) == pytest.approx(1.5e9)
    assert float(params["s30_f0"]) == pytest.approx(2.0e9)
    assert [params[f"s07_v{k}"] for k in range(5)] == ["0", "1", "1", "0", "1"]
    assert [params[f"s07_r{k}"] for k in range(5)] == ["1", "1", "0", "0", "0"]
    assert float(params["s30_vtune"]) == pytest.approx(0.6123)
    assert float(params["s30_bw_mhz"]) == pytest.approx(201.3)
    assert sum(line.startswith(".param s") for line in text.splitlines()) == 31


@pytest.mark.parametrize("name, count", [("a", 22), ("b", 40)])
def test_write_band_table(tmp_path, name, count):
    band_info = table.BANDS[name]
    band = table.Passband(1.0e9, 7.1, 201.3e6, 17.26)
    freqs = table.centre_frequencies(band_info)
    settings = [table.Setting(f0, 0b00011, 0b10000, 0.5, 1e-3, 1e-3, band) for f0 in freqs]
    path = tmp_path / band_info.table
    table.write_table(path, settings, 612.0, 1.85, 600.0, 1.9, band_info)
    text = path.read_text()
    assert f"* {band_info.table}    Settings table of band {name.upper()}" in text
    assert f"python3 design/table.py --band {name} instead" in text
    assert f"board_{name} of bench/board.sp" in text
    params = dict(re.findall(r"(\w+)=(\S+)", text))
    assert not any(key.startswith("s") for key in params)
    assert sum(line.startswith(f".param {name}") for line in text.splitlines()) == count
    last = f"{name}{count - 1:02d}_"
    assert float(params[last + "f0"]) == pytest.approx(band_info.f_last)
    assert [params[f"{last}v{k}"] for k in range(5)] == ["1", "1", "0", "0", "0"]
    assert [params[f"{last}r{k}"] for k in range(5)] == ["0", "0", "0", "0", "1"]


def test_command_fails_on_missing_runs(tmp_path):
    out = tmp_path / "table.sp"
    command = [sys.executable, os.path.join(ROOT, "design", "table.py"), "--reuse",
               "--runs", str(tmp_path), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "block run unusable" in result.stderr and "c00_v00.dat" in result.stderr
    assert not out.exists()

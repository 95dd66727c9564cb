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


def test_command_fails_on_missing_runs(tmp_path):
    out = tmp_path / "table.sp"
    command = [sys.executable, os.path.join(ROOT, "design", "table.py"), "--reuse",
               "--runs", str(tmp_path), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "block run unusable" in result.stderr and "c00_v00.dat" in result.stderr
    assert not out.exists()

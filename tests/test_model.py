# ----------------------------------------------------------------------------
# test_model.py    Filter model: networks, fits, distortion, inputs
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest
import skrf as rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks, network, run  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.elements import (Admittance, Board, Branch, C_POWERS, G_POWERS, FitError,  # noqa: E402
                            constant, fit_admittance, local_polynomial)

# ----------------------------------------------------------------------------
# Two-port figures
# ----------------------------------------------------------------------------

FREQ = np.linspace(0.5e9, 1.5e9, 4001)
FREQUENCY = rf.Frequency.from_f(FREQ, unit="hz")


def tank(r, l, c):
    w = 2 * np.pi * FREQ
    return network.shunt(FREQUENCY, 1 / r + 1 / (1j * w * l) + 1j * w * c)


def test_parallel_tank_gain_and_bandwidth():
    # 50 ohm source into R || L || C, output open. At resonance the gate
    # sees R / (R + 50) of the open-circuit voltage, and the 3.0 dB width is
    # sqrt(10^0.3 - 1) / (2 pi (R || 50) C), just under the half-power width.
    r, l, c = 200.0, 0.6366e-9, 39.79e-12
    gain = network.open_gain(tank(r, l, c))
    band = network.passband(FREQ, gain, network.input_reflection(tank(r, l, c)))
    f0 = 1 / (2 * np.pi * math.sqrt(l * c))
    assert band.f_peak == pytest.approx(f0, rel=1e-4)
    assert 10 ** (band.gain_db / 20) == pytest.approx(2 * r / (r + 50), rel=1e-4)
    width = math.sqrt(10 ** 0.3 - 1) / (2 * np.pi * (r * 50 / (r + 50)) * c)
    assert band.bw == pytest.approx(width, rel=1e-4)


def test_lossless_tank_is_matched_only_at_fifty_ohm():
    # A lossless tank has no loss at resonance, so the gate sees the whole
    # open-circuit voltage: gain 2, reflection +1, no available-gain loss.
    w = 2 * np.pi * FREQ
    lossless = network.shunt(FREQUENCY, 1 / (1j * w * 10e-9) + 1j * w * 2.533e-12)
    k = np.argmax(np.abs(network.open_gain(lossless)))
    assert abs(network.open_gain(lossless)[k]) == pytest.approx(2, rel=1e-3)
    assert network.input_reflection(lossless)[k].real == pytest.approx(1, abs=1e-2)


def test_matched_shunt_and_reflection_sign():
    ones = np.ones(len(FREQ))
    matched = network.shunt(FREQUENCY, ones / 50.0)
    assert np.allclose(network.open_gain(matched), 1.0)
    assert np.allclose(network.input_reflection(matched), 0.0, atol=1e-12)

    # above 50 ohm the reflection is positive, below it is negative
    assert np.allclose(network.input_reflection(network.shunt(FREQUENCY, ones / 100.0)), 1 / 3)
    assert np.allclose(network.input_reflection(network.shunt(FREQUENCY, ones / 25.0)), -1 / 3)


def test_available_gain_and_noise_of_a_pad():
    # A series 50 ohm resistor after a 50 ohm source: available gain 1/2,
    # so 3.01 dB of noise figure at 290 K and more when hot.
    ones = np.ones(len(FREQ))
    pad = network.series(FREQUENCY, 50.0 * ones)
    gain = network.available_gain(pad)
    assert np.allclose(gain, 0.5)
    factor = 1 + (85 + 273.15) / network.T0 * (1 / gain - 1)
    assert 10 * np.log10(factor[0]) == pytest.approx(3.4928, abs=1e-4)


def test_source_side_into_a_resistive_node():
    # Lossless board without a series coil, and a node load that cancels the
    # shunt coil, so the 50 ohm source drives 100 ohm at RFIN.
    board = Board(l_series=0.0, lossy=False)
    y_rfin = 1 / 100.0 - 1 / (2j * np.pi * FREQ * board.l_shunt)
    gain, gamma = network.source_side(FREQ, y_rfin, np.full(len(FREQ), 0.5 + 0j), board)
    assert np.allclose(gain, 0.5 * 2 * 100 / 150, rtol=1e-9)
    assert np.allclose(gamma, 1 / 3, rtol=1e-9)


def test_passband_without_edges_is_none():
    flat = np.ones(len(FREQ))
    assert network.passband(FREQ, flat * 2, flat * 0) is None


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_local_polynomial_recovers_a_quartic():
    grid = np.round(np.arange(25) * 0.05, 3)
    coeffs = [1.0e-12, 0.4e-12, -0.9e-12, 0.3e-12, 0.05e-12]
    values = np.polynomial.polynomial.polyval(grid, coeffs)
    for v0 in (0.0, 0.43, 1.2):
        local = local_polynomial(grid, values, v0)
        shifted = np.polynomial.polynomial.polyval(v0, coeffs)
        slope = np.polynomial.polynomial.polyval(
            v0, np.polynomial.polynomial.polyder(coeffs))
        curve = np.polynomial.polynomial.polyval(
            v0, np.polynomial.polynomial.polyder(coeffs, 2)) / 2
        assert local[0] == pytest.approx(shifted, rel=1e-9)
        assert local[1] == pytest.approx(slope, rel=1e-9)
        assert local[2] == pytest.approx(curve, rel=1e-9)


def test_local_polynomial_needs_points():
    grid = np.array([0.0, 0.5, 1.0])
    with pytest.raises(FitError):
        local_polynomial(grid, grid, 0.5)


def test_admittance_fit_recovers_rc_and_records_miss():
    freq = np.linspace(0.4e9, 4.5e9, 60)
    x = freq / 1e9
    c = 0.2e-12 + 0.01e-12 * x ** 2
    y = 1e-5 + 2e-6 * x ** 2 + 2j * np.pi * freq * c
    misses = {}
    fitted = fit_admittance(freq, y, "test load", misses)
    assert np.allclose(fitted(freq), y, rtol=1e-9)
    assert misses["test load"] < 1e-9
    assert len(fitted.c) == len(C_POWERS) and len(fitted.g) == len(G_POWERS)


def test_admittance_fit_rejects_nan():
    freq = np.linspace(0.4e9, 4.5e9, 10)
    with pytest.raises(FitError):
        fit_admittance(freq, np.full(10, np.nan + 0j), "broken", {})


def test_branch_states():
    # On: unit in series with Ron. Off: unit in series with the Xk node.
    grid = np.array([0.0, 1.2])
    branch = Branch(2, grid, np.array([1e-12, 1e-12]), np.array([5.0, 5.0]), 2.0,
                    constant(0.0, 0.1e-12))
    f = np.array([1e9])
    w = 2 * np.pi * f
    assert branch.impedance(f, 0.6, True) == pytest.approx(7.0 + 1 / (1j * w * 1e-12))
    assert branch.impedance(f, 0.6, False) == pytest.approx(
        5.0 + 1 / (1j * w * 1e-12) + 1 / (1j * w * 0.1e-12))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def test_intercept_of_a_cubic_charge():
    # With k2 = 0, A^2 = 4 / (3 w |Z| |k3|)
    w, z, k3 = 2 * np.pi * 1e9, 300.0, 2e-12
    amplitude = network.intercept_amplitude(w, z, 10.0, 20e-12, 0.0, k3)
    assert amplitude ** 2 == pytest.approx(4 / (3 * w * z * k3), rel=1e-12)
    # a second-order term adds its own share
    assert network.intercept_amplitude(w, z, -5j, 20e-12, 3e-12, k3) != pytest.approx(amplitude)


def test_compression_of_a_detuning_varactor():
    # Real Z and k2 = 0: the drop is pure detuning, |1 + j x| = 10^(1/20),
    # so x = 0.5088 and the linear amplitude is 10^(1/20) times the real one.
    w, z, k3 = 2 * np.pi * 1e9, 300.0, 2e-12
    amplitude = network.compression_amplitude(w, z, 10.0, 0.0, k3)
    x = math.sqrt(10 ** 0.1 - 1)
    assert amplitude == pytest.approx(10 ** 0.05 * math.sqrt(x / (w * z * 0.75 * k3)), rel=1e-9)


def test_dbm_of_a_source():
    # 0.6325 V open-circuit peak behind 50 ohm is 0 dBm available
    assert network.dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert network.dbm(2 * math.sqrt(8 * 50 * 1e-3)) == pytest.approx(6.0206, abs=1e-4)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def write_run(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(BlockError, match="rbank_0.dat"):
        blocks.load(str(tmp_path))


def test_garbled_block_run_fails(tmp_path):
    write_run(tmp_path / "rbank_0.dat", ["yr", "yi"], [[1e9, 1e-3, 1e-3], [2e9, 1e-3]])
    with pytest.raises(BlockError, match="fields"):
        blocks.load(str(tmp_path))


def test_block_run_with_another_sweep_fails(tmp_path):
    write_run(tmp_path / "rbank_0.dat", ["yr", "yi"], [[1e9, 1e-3, 1e-3], [2e9, 1e-3, 2e-3]])
    write_run(tmp_path / "rbank_1.dat", ["yr", "yi"], [[1e9, 1e-3, 1e-3], [3e9, 1e-3, 2e-3]])
    with pytest.raises(BlockError, match="another frequency sweep"):
        blocks.load(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.sp"
    path.write_text(".param s00_f0=1e9 s00_vtune=0.9 s00_v0=1\n")
    with pytest.raises(run.ModelError, match="setting 0"):
        run.read_table(str(path))


def test_model_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_zero_admittance():
    assert constant(0.0, 0.0)(np.array([1e9]))[0] == 0
    assert isinstance(constant(1.0, 0.0), Admittance)


# ----------------------------------------------------------------------------
# Whole network
# ----------------------------------------------------------------------------

def small_filter():
    # Two coupling capacitors, a five-branch bank and plain loads
    from model.fit import Parameters
    grid = np.round(np.arange(25) * 0.05, 3)

    def coupling(c_in, c_out):
        y = [[constant(0.0, c_in + c_out), constant(0.0, -c_in), constant(0.0, -c_out)],
             [constant(0.0, -c_in), constant(0.0, c_in), constant(0.0, 0.0)],
             [constant(0.0, -c_out), constant(0.0, 0.0), constant(0.0, c_out)]]
        return y

    branches = [Branch(1 << k, grid, (1 << k) * (40e-15 + 80e-15 * grid), np.full(25, 10.0 / (1 << k)),
                       20.0 / (1 << k), constant(10e-6, (1 << k) * 12e-15)) for k in range(5)]
    return Parameters(constant(0.0, 10e-15), [constant(0.3e-3 / 1.2 ** k, 8e-15) for k in range(5)],
                      branches, coupling(20e-12, 2e-12), constant(20e-6, 100e-15),
                      constant(0.0, 0.2e-12), constant(0.0, 20e-15), constant(5e-6, 0.3e-12), {})


def test_chain_agrees_with_node_equations():
    params = small_filter()
    setting = network.Setting(0b11110, 0.9, 0b01101)
    freq = np.linspace(0.6e9, 1.6e9, 101)
    chain = network.filter_network(params, freq, setting)
    z, source = network.node_matrix(params, freq, setting)
    assert np.allclose(network.open_gain(chain), 2 * z[:, 2, 0] * source, rtol=1e-9)

    # the input impedance seen by the source, series coil included
    coil = 1 / source - 50.0
    z_in = coil + 1 / (1 / z[:, 0, 0] - source)
    gamma = (z_in - 50) / (z_in + 50)
    assert np.allclose(network.input_reflection(chain), gamma, rtol=1e-9)


def test_source_side_agrees_with_chain():
    params = small_filter()
    setting = network.Setting(0b10011, 0.4, 0b00110)
    freq = np.linspace(0.6e9, 1.6e9, 101)
    chain = network.filter_network(params, freq, setting)
    y_rfin, h_lna = network.chip_at_rfin(params, freq, setting)
    gain, gamma = network.source_side(freq, y_rfin, h_lna)
    assert np.allclose(gain, network.open_gain(chain), rtol=1e-9, atol=0)
    assert np.allclose(gamma, network.input_reflection(chain), rtol=1e-9, atol=0)
    band = network.passband(freq, network.open_gain(chain), network.input_reflection(chain))
    assert network.band(params, freq, setting) == pytest.approx(band, rel=1e-9)


def test_more_varactor_tunes_lower():
    params = small_filter()
    freq = np.linspace(0.3e9, 3.0e9, 2701)
    low = network.band(params, freq, network.Setting(31, 1.2, 0))
    high = network.band(params, freq, network.Setting(0, 0.0, 0))
    assert low.f_peak < high.f_peak


def test_tank_fit_recovers_constructed_drawn_loads():
    # A bank with known wiring, well and fixed load on TANK, all off
    from model.fit import bank_admittance, fit_tank
    params = small_filter()
    freq = np.linspace(0.4e9, 4.5e9, 12)
    vtune = np.round(np.arange(25) * 0.05, 3)
    wire, well, fixed = 11e-15, constant(7e-6, 7.5e-15), constant(1e-6, 40e-15)
    drawn = [branch._replace(wire=wire, well=well) for branch in params.branches]
    tank = np.array([bank_admittance(drawn, freq, v0, 0) + fixed(freq) for v0 in vtune])
    misses = {}
    tank_fixed, found_wire, found_well = fit_tank(freq, vtune, params.branches, tank, misses)
    assert found_wire == pytest.approx(wire, rel=1e-3)
    assert np.allclose(found_well(freq), well(freq), rtol=1e-3)
    assert np.allclose(tank_fixed(freq), fixed(freq), rtol=1e-3)
    assert misses["drawn core on TANK, over VTUNE"] < 1e-4


def test_tank_fit_keeps_loads_passive():
    # A core with less capacitance than its blocks must not be fitted with
    # a negative load.
    from model.fit import bank_admittance, fit_tank
    params = small_filter()
    freq = np.linspace(0.4e9, 4.5e9, 12)
    vtune = np.round(np.arange(25) * 0.05, 3)
    tank = np.array([0.8 * bank_admittance(params.branches, freq, v0, 0) for v0 in vtune])
    misses = {}
    tank_fixed, wire, well = fit_tank(freq, vtune, params.branches, tank, misses)
    assert wire >= 0
    assert np.all(tank_fixed(freq).imag >= -1e-18) and np.all(well(freq).imag >= -1e-18)
    assert misses["drawn core on TANK, over VTUNE"] > 0.05


# ----------------------------------------------------------------------------
# Boards and bands
# ----------------------------------------------------------------------------

from model.elements import BoardError, read_board, spice_number  # noqa: E402

BOARD_TEXT = """* test boards
.subckt board_x SRC RFIN VSS ls=31n lp=24.5n fq=0.98995e9 pad=80f
.ends board_x
.subckt board_y SRC RFIN VSS ls=16.4n lp=4.95n cx=0.2p fq=1.94422g pad=80f
.ends board_y
.subckt board_z SRC RFIN VSS ls=16.4n lp=4.95n fq=1.9e9
.ends board_z
.subckt board_w SRC RFIN VSS ls=16.4n lp=4.95n fq=1.9e9 pad=80f rx=1
.ends board_w
.subckt board_v SRC RFIN VSS ls=16.4nh lp=4.95n fq=1.9e9 pad=80f
.ends board_v
"""


def test_spice_numbers():
    assert spice_number("22n") == 22e-9
    assert spice_number("80f") == 80e-15
    assert spice_number("1.5meg") == 1.5e6
    assert spice_number("1.41421e9") == 1.41421e9
    assert spice_number("2e3k") == pytest.approx(2e6)
    with pytest.raises(BoardError):
        spice_number("{ls}")


def test_read_board(tmp_path):
    path = tmp_path / "board.sp"
    path.write_text(BOARD_TEXT)
    x = read_board("board_x", str(path))
    assert (x.l_series, x.l_shunt, x.f_q, x.c_shunt, x.pad) == (31e-9, 24.5e-9, 0.98995e9, 0.0, 80e-15)
    y = read_board("board_y", str(path))
    assert (y.l_series, y.l_shunt, y.c_shunt, y.f_q) == (16.4e-9, 4.95e-9, 0.2e-12, 1.94422e9)


@pytest.mark.parametrize("name, message", [("board_z", "lacks pad"), ("board_w", "unknown parameter 'rx'"),
                                           ("board_v", "'16.4nh' is not"), ("board_u", "no subcircuit")])
def test_read_board_fails(tmp_path, name, message):
    path = tmp_path / "board.sp"
    path.write_text(BOARD_TEXT)
    with pytest.raises(BoardError, match=message):
        read_board(name, str(path))


def test_read_board_missing_file(tmp_path):
    with pytest.raises(BoardError, match="cannot read"):
        read_board("board", str(tmp_path / "board.sp"))


def test_bench_boards():
    # The single board keeps the model's defaults. Band A's pair holds the
    # source's share of the bandwidth near the single band's 113 MHz.
    assert read_board("board") == Board()
    a, b = read_board("board_a"), read_board("board_b")
    assert a.f_q == pytest.approx(math.sqrt(0.70e9 * 1.40e9), rel=1e-4)
    assert b.f_q == pytest.approx(math.sqrt(1.40e9 * 2.70e9), rel=1e-4)
    l_eff = 1 / (1 / a.l_series + 1 / a.l_shunt)
    assert 50 * l_eff / (2 * np.pi * a.l_series ** 2) == pytest.approx(113e6, rel=0.03)


def test_cx_adds_a_lossless_capacitor_at_rfin():
    # Cx is the same as its admittance in the chip's own load
    board = Board(l_series=0.0, lossy=False)
    y_rfin = 1 / 100.0 + 0j * FREQ
    w = 2 * np.pi * FREQ
    with_cx = network.source_side(FREQ, y_rfin, np.ones(len(FREQ)) + 0j, board._replace(c_shunt=0.3e-12))
    in_chip = network.source_side(FREQ, y_rfin + 1j * w * 0.3e-12, np.ones(len(FREQ)) + 0j, board)
    assert np.allclose(with_cx[0], in_chip[0], rtol=1e-12)
    assert np.allclose(with_cx[1], in_chip[1], rtol=1e-12)


def test_cx_in_chain_and_node_equations():
    params = small_filter()
    board = Board(c_shunt=0.25e-12, f_q=1.9e9)
    setting = network.Setting(0b00110, 0.3, 0)
    freq = np.linspace(1.0e9, 3.0e9, 101)
    chain = network.filter_network(params, freq, setting, board)
    z, source = network.node_matrix(params, freq, setting, board)
    assert np.allclose(network.open_gain(chain), 2 * z[:, 2, 0] * source, rtol=1e-9)
    y_rfin, h_lna = network.chip_at_rfin(params, freq, setting)
    gain, gamma = network.source_side(freq, y_rfin, h_lna, board)
    assert np.allclose(gain, network.open_gain(chain), rtol=1e-9)
    assert np.allclose(gamma, network.input_reflection(chain), rtol=1e-9)
    plain = network.band(params, freq, setting, board._replace(c_shunt=0.0))
    assert network.band(params, freq, setting, board).f_peak < plain.f_peak


def test_band_table_read(tmp_path):
    lines = [f".param a{i:02d}_f0={0.7 + i / 30:.6f}e9 a{i:02d}_vtune=0.5 "
             + " ".join(f"a{i:02d}_v{k}={k % 2}" for k in range(5)) + " "
             + " ".join(f"a{i:02d}_r{k}={int(k == 4)}" for k in range(5)) for i in range(22)]
    path = tmp_path / "table_a.sp"
    path.write_text("\n".join(lines) + "\n")
    settings = run.read_table(str(path), run.PRODUCTS["a"])
    assert len(settings) == 22
    assert settings[21][0] == pytest.approx(1.4e9)
    assert settings[5][1] == network.Setting(0b01010, 0.5, 0b10000)
    with pytest.raises(run.ModelError, match="setting 0"):
        run.read_table(str(path), run.PRODUCTS["b"])


def test_band_checks():
    settings = [(0.7e9 + i * 1e9 / 30, network.Setting(i, 0.1 * i, 0)) for i in range(22)]
    names = [name for name, _ in run.checks(settings, 1.08, run.PRODUCTS["a"])]
    assert names == ["filter_a00", "filter_a11", "filter_a21", "filter_lowest"]
    assert run.checks(settings, 1.08, run.PRODUCTS["a"])[-1][1] == network.Setting(31, 1.08, 0)


@pytest.mark.parametrize("band, driven, idle", [("a", "a", "b"), ("b", "b", "a")])
def test_band_filter_deck(band, driven, idle):
    deck = run.filter_deck("/h.spice", "/n.spice", network.Setting(3, 0.2, 16), "x", run.PRODUCTS[band])
    assert "set num_threads=1" in deck and "cells/pirf2.sp" in deck
    assert "  pirf2" in deck and "board_a" in deck and "board_b" in deck
    assert f"lna{driven} vddl 0  lna_standin bias=1" in deck
    assert f"lna{idle} vddl 0  lna_standin bias=0" in deck
    assert f"RS    sig src{driven} 50" in deck and f"RIDLE src{idle} 0 50" in deck
    assert f"let gr = real(v(lna{driven}))" in deck and f"let rr = real(v(src{driven}) - 1)" in deck
    assert "VR4 pr4 0 {1*vdd}" in deck and "VV1 pv1 0 {1*vdd}" in deck and "VV2 pv2 0 {0*vdd}" in deck


def test_single_filter_deck_keeps_one_core():
    deck = run.filter_deck("/h.spice", "/n.spice", network.Setting(3, 0.2, 16), "x")
    assert "pirf2" not in deck and "XBRD  src rfin 0  board" in deck
    assert "let gr = real(v(lna))" in deck


def test_model_unknown_band_fails():
    with pytest.raises(SystemExit):
        run.main(["--band", "c"])


# ----------------------------------------------------------------------------
# Selectivity
# ----------------------------------------------------------------------------

def single_tuned(freq, f0=2e9, q=10.0):
    return 1 / (1 + 1j * q * (freq / f0 - f0 / freq))


def test_rejection_of_a_single_tuned_circuit():
    freq = np.geomspace(0.3e9, 6e9, 4001)
    points = network.selectivity_points(2e9, 2e9)
    rejection = network.rejection_db(freq, single_tuned(freq), 0.0, points)
    exact = -20 * np.log10(np.abs(single_tuned(points)))
    assert np.allclose(rejection, exact, atol=0.02)
    # half and twice the centre reject alike, and 200 MHz below more than above
    assert abs(rejection[0] - rejection[1]) < 0.02
    assert rejection[2] > rejection[3] > 0
    assert rejection[0] == pytest.approx(20 * np.log10(np.hypot(1, 10 * 1.5)), abs=0.02)


def test_rejection_point_off_the_sweep_fails():
    freq = np.geomspace(0.5e9, 3e9, 501)
    with pytest.raises(ValueError, match="off the sweep"):
        network.rejection_db(freq, single_tuned(freq), 0.0,
                             network.selectivity_points(2e9, 2e9))

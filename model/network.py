# ----------------------------------------------------------------------------
# network.py    Filter network and its figures
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np
import skrf as rf

from .elements import Board, coil_impedance, local_polynomial, matrix

BRANCHES = 5
T0 = 290.0
Z0 = 50.0
LOW_FREQUENCY = 0.4e9


class Setting(NamedTuple):
    var_code: int
    vtune:    float
    res_code: int


# ----------------------------------------------------------------------------
# Node admittances
# ----------------------------------------------------------------------------

def bank(params, freq, setting):
    return sum(1 / branch.impedance(freq, setting.vtune, (setting.var_code >> k) & 1)
               for k, branch in enumerate(params.branches))


def tank_load(params, freq, setting):
    return bank(params, freq, setting) + params.tank_fixed(freq)


def rfin_chip(params, freq, setting):
    resistors = sum(params.rbank[k](freq) for k in range(BRANCHES) if (setting.res_code >> k) & 1)
    return params.rfin_fixed(freq) + params.rbank_off(freq) + resistors


def series_coil(freq, board=Board()):
    return coil_impedance(freq, board.l_series, board.lossy, board.f_q)


def board_shunt(freq, board=Board()):
    # shunt coil and Cx at RFIN
    w = 2 * np.pi * np.asarray(freq, float)
    return 1 / coil_impedance(freq, board.l_shunt, board.lossy, board.f_q) + 1j * w * board.c_shunt


def rfin_load(params, freq, setting, board=Board()):
    return board_shunt(freq, board) + rfin_chip(params, freq, setting)


def lna_load(params, freq, lossless_lna=False):
    lna = params.lna(freq)
    if lossless_lna:
        lna = 1j * lna.imag
    return params.lna_fixed(freq) + lna


def chip_matrix(params, freq, setting):
    # RFIN, TANK and LNA, board left off
    y = matrix(params.couple, freq)
    y[:, 0, 0] += rfin_chip(params, freq, setting)
    y[:, 1, 1] += tank_load(params, freq, setting)
    y[:, 2, 2] += lna_load(params, freq)
    return y


def node_matrix(params, freq, setting, board=Board()):
    # The source and series coil are a Norton admittance at RFIN.
    freq = np.atleast_1d(np.asarray(freq, float))
    y = chip_matrix(params, freq, setting)
    source = 1 / (board.r_source + series_coil(freq, board))
    y[:, 0, 0] += board_shunt(freq, board) + source
    return np.linalg.inv(y), source


def chip_at_rfin(params, freq, setting):
    # admittance into RFIN and V(LNA) / V(RFIN)
    z = np.linalg.inv(chip_matrix(params, np.atleast_1d(np.asarray(freq, float)), setting))
    return 1 / z[:, 0, 0], z[:, 2, 0] / z[:, 0, 0]


# ----------------------------------------------------------------------------
# Source side
# ----------------------------------------------------------------------------

def source_side(freq, y_rfin, h_lna, board=Board()):
    # Source through the series coil into RFIN, which holds the shunt coil
    # and y_rfin. Gain is V(LNA) over the voltage on a matched load.
    z_series = series_coil(freq, board)
    z_shunt = 1 / (board_shunt(freq, board) + y_rfin)
    z_in = z_series + z_shunt
    gain = 2 * h_lna * z_shunt / (board.r_source + z_in)
    gamma = (z_in - board.r_source) / (z_in + board.r_source)
    return gain, gamma


# ----------------------------------------------------------------------------
# Two-port, source to LNA gate
# ----------------------------------------------------------------------------

def series(frequency, z):
    abcd = np.zeros((len(z), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = z
    return rf.Network(frequency=frequency, s=rf.network.a2s(abcd, Z0))


def shunt(frequency, y):
    abcd = np.zeros((len(y), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = y
    return rf.Network(frequency=frequency, s=rf.network.a2s(abcd, Z0))


def load(frequency, y):
    gamma = (1 / y - Z0) / (1 / y + Z0)
    return rf.Network(frequency=frequency, s=gamma.reshape(-1, 1, 1))


def filter_network(params, freq, setting, board=Board(), lossless_lna=False):
    # Port 1 is the source side of the series coil, port 2 the LNA gate with
    # the LNA stand-in's input included.
    freq = np.atleast_1d(np.asarray(freq, float))
    frequency = rf.Frequency.from_f(freq, unit="hz")
    y = matrix(params.couple, freq)
    couple = rf.Network(frequency=frequency, s=rf.network.y2s(y, Z0))
    coupled = rf.network.connect(couple, 1, load(frequency, tank_load(params, freq, setting)), 0)
    return (series(frequency, series_coil(freq, board))
            ** shunt(frequency, rfin_load(params, freq, setting, board))
            ** coupled
            ** shunt(frequency, lna_load(params, freq, lossless_lna)))


def open_gain(network, r_source=Z0):
    # LNA gate voltage over the voltage that the source puts on a matched load
    a = network.a
    return 2 / (a[:, 0, 0] + r_source * a[:, 1, 0])


def input_reflection(network, r_source=Z0):
    a = network.a
    z_in = a[:, 0, 0] / a[:, 1, 0]
    return (z_in - r_source) / (z_in + r_source)


def available_gain(network, r_source=Z0):
    a = network.a
    denominator = a[:, 0, 0] + r_source * a[:, 1, 0]
    z_out = (a[:, 1, 1] * r_source + a[:, 0, 1]) / denominator
    return np.abs(1 / denominator) ** 2 * r_source / z_out.real


# ----------------------------------------------------------------------------
# Passband
# ----------------------------------------------------------------------------

class Passband(NamedTuple):
    f_peak:  float
    gain_db: float
    bw:      float
    rl_db:   float


def passband(freq, gain, gamma):
    db = 20 * np.log10(np.abs(gain))
    k = int(np.argmax(db))
    if k == 0 or k == len(db) - 1:
        return None

    # parabola through the three top points
    x = freq[k - 1:k + 2] - freq[k]
    c2, c1, c0 = np.polyfit(x, db[k - 1:k + 2], 2)
    f_peak = freq[k] - c1 / (2 * c2) if c2 < 0 else freq[k]
    peak = c0 - c1 * c1 / (4 * c2) if c2 < 0 else db[k]

    # 3.0 dB down, as the ac bench measures it
    level = peak - 3
    low = np.nonzero(db[:k] < level)[0]
    high = np.nonzero(db[k:] < level)[0]
    if len(low) == 0 or len(high) == 0:
        return None
    i = low[-1]
    f_low = freq[i] + (level - db[i]) / (db[i + 1] - db[i]) * (freq[i + 1] - freq[i])
    j = k + high[0]
    f_high = freq[j - 1] + (db[j - 1] - level) / (db[j - 1] - db[j]) * (freq[j] - freq[j - 1])

    rl = -20 * np.log10(np.interp(f_peak, freq, np.abs(gamma)))
    return Passband(float(f_peak), float(peak), float(f_high - f_low), float(rl))


def band(params, freq, setting, board=Board()):
    y_rfin, h_lna = chip_at_rfin(params, freq, setting)
    return passband(freq, *source_side(freq, y_rfin, h_lna, board))


# ----------------------------------------------------------------------------
# Selectivity
# ----------------------------------------------------------------------------
# Rejection is the peak gain less the gain at each point, so it is positive
# below the passband. The points are half and twice the setting's f0 and
# 200 MHz either side of its peak.

SELECTIVITY = ("half", "double", "below_200m", "above_200m")


def selectivity_points(f0, f_peak):
    return np.array([f0 / 2, 2 * f0, f_peak - 200e6, f_peak + 200e6])


def rejection_db(freq, gain, peak_db, points):
    # gain in dB interpolated on log frequency; a point off the sweep fails
    freq = np.asarray(freq, float)
    points = np.asarray(points, float)
    if points.min() < freq[0] or points.max() > freq[-1]:
        raise ValueError(f"selectivity point {points.min() / 1e9:.3f} or "
                         f"{points.max() / 1e9:.3f} GHz lies off the sweep")
    db = 20 * np.log10(np.abs(gain))
    return peak_db - np.interp(np.log(points), np.log(freq), db)


def model_rejection_db(params, setting, band_, f0, board=Board(), valid=(0.4e9, 4.5e9)):
    # NaN where a point lies outside the frequencies that the blocks were
    # fitted over, because the fitted polynomials must not be extrapolated
    points = selectivity_points(f0, band_.f_peak)
    y_rfin, h_lna = chip_at_rfin(params, points, setting)
    gain, _ = source_side(points, y_rfin, h_lna, board)
    rejection = band_.gain_db - 20 * np.log10(np.abs(gain))
    rejection[(points < valid[0]) | (points > valid[1])] = np.nan
    return rejection


# ----------------------------------------------------------------------------
# Noise figure from loss
# ----------------------------------------------------------------------------
# A passive network at temperature T has F = 1 + (T / T0)(1 / Ga - 1). The
# LNA stand-in's input capacitance tunes the tank, so it stays in the
# network, but its loss is the LNA's own and is left out.

def noise_figure_db(params, freq, setting, temp_c, board=Board()):
    network = filter_network(params, freq, setting, board, lossless_lna=True)
    gain = available_gain(network, board.r_source)
    factor = 1 + (temp_c + 273.15) / T0 * (1 / gain - 1)
    return 10 * np.log10(factor)


# ----------------------------------------------------------------------------
# Varactor distortion
# ----------------------------------------------------------------------------
# Every on branch holds q(v) = k1 v + k2 v^2 + k3 v^3 about its bias, from
# the local C(V) polynomial (k2 = c1 / 2, k3 = c2 / 3), and sees the TANK
# swing. Off branches see it through their Xk divider, about 0.13 of it, so
# their share of k2 and k3 (as its third and fourth power) is left out.
# The second-order current returns through TANK's impedance at the sum and
# difference frequencies and mixes again, so for two tones
#
#   k3' = k3 - (2/3) k2^2 (2 j d Z(d) + 2 j w Z(2w)),  j d Z(d) = 1 / C_low,
#
# and the tank amplitude at the intercept is A^2 = 4 / (3 w |Z(w)| |k3'|).
# The difference term holds for tone spacings from about 1 MHz, well above
# the tuning feed's corner near 100 kHz, up to some tens of MHz, where TANK
# is a plain capacitor C_low to AC ground.

class Distortion(NamedTuple):
    k2: float
    k3: float


def charge_coefficients(params, setting):
    k2 = k3 = 0.0
    for k, branch in enumerate(params.branches):
        if (setting.var_code >> k) & 1:
            c = local_polynomial(branch.vtune, branch.capacitance, setting.vtune)
            k2 += c[1] / 2
            k3 += c[2] / 3
    return Distortion(k2, k3)


def dbm(amplitude, r_source=Z0):
    # available power of a source whose open-circuit peak is amplitude
    return 10 * math.log10(amplitude ** 2 / (8 * r_source) / 1e-3)


def tank_terms(params, f0, setting, board=Board()):
    freq = np.array([f0, 2 * f0])
    z, source = node_matrix(params, freq, setting, board)

    # At the tone spacing the shunt coil grounds RFIN, so TANK holds the
    # input block and the bank. Their capacitance is flat, so it is taken
    # at the lowest fitted frequency.
    low = np.array([LOW_FREQUENCY])
    y_low = params.couple[1][1](low) + tank_load(params, low, setting)
    c_low = float(y_low.imag[0] / (2 * np.pi * LOW_FREQUENCY))
    return z[0, 1, 1], z[1, 1, 1], c_low, abs(z[0, 1, 0] * source[0])


def intercept_amplitude(w, z1, z2, c_low, k2, k3):
    # two-tone tank amplitude at the third-order intercept
    k3_two = k3 - 2 / 3 * k2 ** 2 * (2 / c_low + 2j * w * z2)
    return math.sqrt(4 / (3 * w * abs(z1) * abs(k3_two)))


def compression_amplitude(w, z1, z2, k2, k3, drop_db=1.0):
    # One tone: the fundamental becomes V / (1 + j w Z (3/4) k3' A^2), with
    # no difference term, because no charge flows at DC. Returns the tank
    # amplitude that the linear network would give at the 1 dB point.
    term = 1j * w * z1 * 0.75 * (k3 - 2 / 3 * k2 ** 2 * 2j * w * z2)
    ratio = 10 ** (drop_db / 20)
    a, b = abs(term) ** 2, 2 * term.real
    square = (-b + math.sqrt(b * b + 4 * a * (ratio ** 2 - 1))) / (2 * a)
    return math.sqrt(square) * ratio


def iip3_dbm(params, f0, setting, board=Board()):
    k2, k3 = charge_coefficients(params, setting)
    z1, z2, c_low, transfer = tank_terms(params, f0, setting, board)
    amplitude = intercept_amplitude(2 * np.pi * f0, z1, z2, c_low, k2, k3)
    return dbm(amplitude / transfer, board.r_source)


def p1db(params, f0, setting, board=Board()):
    # input level, and the linear tank amplitude at the 1 dB point, which
    # can be set against the C(V) fit's window
    k2, k3 = charge_coefficients(params, setting)
    z1, z2, _, transfer = tank_terms(params, f0, setting, board)
    swing = compression_amplitude(2 * np.pi * f0, z1, z2, k2, k3)
    return dbm(swing / transfer, board.r_source), swing


def harmonic_dbm(params, f0, setting, blocker_dbm, board=Board()):
    # Second harmonic of a blocker at f0 / 2, as the input level of a tone
    # at f0 that gives the same LNA gate voltage
    k2, _ = charge_coefficients(params, setting)
    freq = np.array([f0 / 2, f0])
    z, source = node_matrix(params, freq, setting, board)
    drive = math.sqrt(8 * board.r_source * 10 ** ((blocker_dbm - 30) / 10))
    amplitude = abs(z[0, 1, 0] * source[0]) * drive
    current = 2j * np.pi * f0 * k2 * amplitude ** 2 / 2
    v_lna = abs(z[1, 2, 1] * current)
    return dbm(v_lna / abs(z[1, 2, 0] * source[1]), board.r_source)

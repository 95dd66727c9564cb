# ----------------------------------------------------------------------------
# elements.py    Admittances of the filter's parts
# ----------------------------------------------------------------------------

import os
import re
from typing import NamedTuple

import numpy as np

GHZ = 1e9


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Board
# ----------------------------------------------------------------------------
# The benches' boards are subcircuits of bench/board.sp. Each one's coils,
# coil Q frequency, Cx and pad are default parameters on its .subckt line,
# and read_board() takes them from there, so the model, the settings tables
# and the benches share one set of values.

BOARD_FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                          "bench", "board.sp")
BOARD_KEYS = {"ls": "l_series", "lp": "l_shunt", "fq": "f_q", "cx": "c_shunt", "pad": "pad"}
SUFFIXES   = {"t": "e12", "g": "e9", "meg": "e6", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9",
              "p": "e-12", "f": "e-15"}


class BoardError(Exception):
    pass


class Board(NamedTuple):
    r_source: float = 50.0
    l_series: float = 22e-9
    l_shunt:  float = 10e-9
    lossy:    bool  = True
    f_q:      float = 1.41421e9
    c_shunt:  float = 0.0
    pad:      float = 80e-15


def coil_impedance(freq, inductance, lossy=True, f_q=1.41421e9):
    # R-L-R coil with its Q of 30 at f_q, as the benches draw it
    w = 2 * np.pi * np.asarray(freq, float)
    if inductance == 0:
        return np.zeros_like(w, dtype=complex)
    if not lossy:
        return 1j * w * inductance
    w0 = 2 * np.pi * f_q
    series = w0 * inductance / 60 + 1j * w * inductance
    parallel = 60 * w0 * inductance
    return series * parallel / (series + parallel)


def spice_number(text):
    # "22n" reads as float("22e-9"), so a value is the same float as its
    # literal in Python
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))(e[-+]?\d+)?(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise BoardError(f"'{text}' is not a plain SPICE number")
    mantissa, exponent, suffix = match.groups()
    if exponent and suffix:
        return float(mantissa + exponent) * float("1" + SUFFIXES[suffix])
    return float(mantissa + (exponent or SUFFIXES.get(suffix, "")))


def read_board(name="board", path=BOARD_FILE):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BoardError(f"{path}: cannot read ({error.strerror})") from None
    heads = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    head = next((fields for fields in heads if fields[1] == name), None)
    if head is None:
        raise BoardError(f"{path}: no subcircuit {name}")
    values = {}
    for field in head[2:]:
        if "=" not in field:
            continue
        key, value = field.split("=", 1)
        if key.lower() not in BOARD_KEYS:
            raise BoardError(f"{path}: {name} has an unknown parameter '{key}'")
        values[BOARD_KEYS[key.lower()]] = spice_number(value)
    missing = [key for key, field in BOARD_KEYS.items() if field not in values and key != "cx"]
    if missing:
        raise BoardError(f"{path}: {name} lacks {', '.join(missing)}")
    return Board(**values)


# ----------------------------------------------------------------------------
# Passive admittance
# ----------------------------------------------------------------------------
# Y(f) = G(f) + j w C(f), with G a polynomial in f, and C one in f with two
# terms in 1/f for a series RC path such as a resistor body behind an off
# switch (f in GHz). This holds a block's capacitance, its substrate and body
# loss, and the slow fall of a distributed resistor over the band. It is
# fitted from 0.4 GHz up and must not be taken far below that.

C_POWERS = (-2, -1, 0, 1, 2)
G_POWERS = (0, 1, 2, 3, 4)


class Admittance(NamedTuple):
    c: tuple
    g: tuple

    def __call__(self, freq):
        freq = np.asarray(freq, float)
        x = freq / GHZ
        g = sum(coef * x ** power for coef, power in zip(self.g, G_POWERS))
        c = sum(coef * x ** power for coef, power in zip(self.c, C_POWERS))
        return g + 2j * np.pi * freq * c


def matrix(admittances, freq):
    # rows of Admittance as an array [f, row, column]
    return np.array([[y(freq) for y in row] for row in admittances]).transpose(2, 0, 1)


def constant(g, c):
    return Admittance(tuple(c if power == 0 else 0.0 for power in C_POWERS),
                      tuple(g if power == 0 else 0.0 for power in G_POWERS))


def fit_admittance(freq, y, name, misses, scale=None):
    # misses[name] takes the worst miss as a share of scale, by default the
    # largest value
    freq = np.asarray(freq, float)
    y = np.asarray(y, complex)
    x = freq / GHZ
    c = np.linalg.lstsq(np.column_stack([x ** power for power in C_POWERS]),
                        y.imag / (2 * np.pi * freq), rcond=None)[0]
    g = np.linalg.lstsq(np.column_stack([x ** power for power in G_POWERS]),
                        y.real, rcond=None)[0]
    fitted = Admittance(tuple(float(v) for v in c), tuple(float(v) for v in g))
    error = (np.abs(fitted(freq) - y) / (np.abs(y).max() if scale is None else scale)).max()
    if not np.isfinite(error):
        raise FitError(f"{name}: the block run holds no usable values")
    misses[name] = float(error)
    return fitted


# ----------------------------------------------------------------------------
# Local C(V) polynomial
# ----------------------------------------------------------------------------
# C(V0 + u) = c0 + c1 u + c2 u^2 + ..., fitted over V0 +/- half_width. The
# charge is then q = c0 u + c1 u^2 / 2 + c2 u^3 / 3, whose second and third
# coefficients set the varactor's distortion at V0.

def local_polynomial(grid, values, v0, half_width=0.2, degree=4):
    grid = np.asarray(grid, float)
    values = np.asarray(values, float)
    low = min(max(v0 - half_width, grid[0]), grid[-1] - 2 * half_width)
    window = (grid >= low - 1e-9) & (grid <= low + 2 * half_width + 1e-9)
    if window.sum() < degree + 2:
        raise FitError(f"{window.sum()} points near {v0:.3f} V, too few for degree {degree}")
    return np.polynomial.polynomial.polyfit(grid[window] - v0, values[window], degree)


# ----------------------------------------------------------------------------
# Varactor branch
# ----------------------------------------------------------------------------
# Each unit is its series resistance and C(V) from TANK to Xk, with the
# drawn wiring from TANK to Xk beside it. Xk goes to VSS through the switch's
# Ron when on, and through the off switch and hold resistor (node) when off.
# The drawn well adds its junction and substrate path at Xk in both states.

ZERO = constant(0.0, 0.0)


class Branch(NamedTuple):
    units:       int
    vtune:       np.ndarray
    capacitance: np.ndarray     # C(V) on the VTUNE grid
    resistance:  np.ndarray     # series R(V) on the VTUNE grid
    r_on:        float
    node:        Admittance     # Xk to VSS, switch off
    wire:        float = 0.0    # TANK to Xk, per unit
    well:        Admittance = ZERO  # Xk to VSS, per unit

    def varactor(self, v0):
        c = np.interp(v0, self.vtune, self.capacitance)
        r = np.interp(v0, self.vtune, self.resistance)
        return c, r

    def impedance(self, freq, v0, on):
        c, r = self.varactor(v0)
        w = 2 * np.pi * np.asarray(freq, float)
        top = 1 / (r + 1 / (1j * w * c)) + 1j * w * self.units * self.wire
        node = (1 / self.r_on if on else self.node(freq)) + self.units * self.well(freq)
        return 1 / top + 1 / node

    def quality(self, freq, v0, on):
        z = self.impedance(freq, v0, on)
        return -z.imag / z.real

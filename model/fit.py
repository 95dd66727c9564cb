# ----------------------------------------------------------------------------
# fit.py    Model parameters from the block runs
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from scipy.optimize import least_squares

from .blocks import BRANCHES, Runs
from .elements import Admittance, Branch, FitError, constant, fit_admittance, matrix

# Loss and capacitance are fitted over the band and one octave round it.
FIT_BAND = (0.4e9, 4.5e9)


class Parameters(NamedTuple):
    rbank_off:    Admittance
    rbank:        list          # branch k on, less the bank all off
    branches:     list          # varactor branches with the drawn wiring and wells
    couple:       list          # 3 x 3 Admittance: RFIN, TANK, LNA
    lna:          Admittance    # LNA stand-in input
    rfin_fixed:   Admittance    # drawn core at RFIN, pad included
    lna_fixed:    Admittance    # drawn core at the LNA pin
    tank_fixed:   Admittance    # drawn core on TANK
    misses:       dict          # worst miss of each fit, as a share


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def fit_rbank(freq, rbank, misses):
    off = fit_admittance(freq, rbank[0], "resistor bank, all off", misses)
    branches = [fit_admittance(freq, rbank[k + 1] - rbank[0], f"resistor branch {k}", misses)
                for k in range(BRANCHES)]
    return off, branches


def fit_varbank(freq, vtune, varbank, misses):
    # Each branch's unit and Xk node come from the TANK current and the Xk
    # voltage with the branch off and on. No other branch moves, because
    # TANK is driven from an ideal source.
    w = 2 * np.pi * freq
    branches = []
    for k in range(BRANCHES):
        off, on = varbank[0, :, :, :], varbank[k + 1, :, :, :]
        step = on[:, 0] - off[:, 0]
        x_off, x_on = off[:, k + 1], on[:, k + 1]
        unit = step / (x_off - x_on)
        impedance = 1 / unit

        capacitance = np.mean(-1 / (w * impedance.imag), axis=1)
        resistance = np.mean(impedance.real, axis=1)
        spread = np.abs(-1 / (w * impedance.imag) / capacitance[:, None] - 1).max()
        if not np.isfinite(spread):
            raise FitError(f"varactor branch {k}: the block run holds no usable values")
        misses[f"varactor branch {k}, C over the band"] = float(spread)

        node = fit_admittance(freq, np.mean(unit * (1 - x_off) / x_off, axis=0),
                              f"X{k} node, switch off", misses)
        r_on = float(np.mean((x_on / (unit * (1 - x_on))).real))
        branches.append(Branch(1 << k, vtune.copy(), capacitance, resistance, r_on, node))
    return branches


def fit_couple(freq, couple, misses):
    names = ("RFIN", "TANK", "LNA")
    return [[fit_admittance(freq, couple[:, row, column],
                            f"coupling block Y({names[row]}, {names[column]})", misses)
             if np.abs(couple[:, row, column]).max() > 1e-9 else constant(0.0, 0.0)
             for column in range(3)] for row in range(3)]


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# The core is run at RFIN with every code 0 over VTUNE. Its node admittances
# follow from the RFIN current and the TANK and LNA voltages through the
# coupling block. What the blocks do not explain is the drawn core's own,
# and it is taken as fixed: one load on each of RFIN, TANK and LNA, and per
# varactor unit the wiring from TANK to Xk and the well's junction and
# substrate path at Xk. Only passive values are allowed. The varactor code
# all on is left out of the fit, so that the model's agreement with the
# whole filter at the table settings is a prediction.

def node_admittances(couple, current, tank, lna):
    rfin = current - (couple[:, 0, 0] + couple[:, 0, 1] * tank + couple[:, 0, 2] * lna)
    tank_load = -(couple[:, 1, 0] + couple[:, 1, 1] * tank + couple[:, 1, 2] * lna) / tank
    lna_load = -(couple[:, 2, 0] + couple[:, 2, 1] * tank + couple[:, 2, 2] * lna) / lna
    return rfin, tank_load, lna_load


def bank_admittance(branches, freq, v0, code):
    return sum(1 / branch.impedance(freq, v0, (code >> k) & 1)
               for k, branch in enumerate(branches))


def fit_tank(freq, vtune, branches, tank, misses):
    # Per frequency: TANK's fixed load, the TANK-to-Xk wiring and the well
    # load per unit, by least squares over VTUNE. The wiring is then held
    # at its mean over the band and the rest fitted again.
    def solve(index, wire=None):
        f = freq[index:index + 1]
        w = 2 * np.pi * f[0]
        scale = np.abs(tank[:, index]).mean()

        def residual(p):
            fixed = p[0] * 1e-6 + 1j * w * p[1] * 1e-12
            c_wire = p[4] * 1e-15 if wire is None else wire
            drawn = [branch._replace(wire=c_wire, well=constant(p[2] * 1e-6, p[3] * 1e-15))
                     for branch in branches]
            error = (bank_admittance(drawn, f, vtune, 0) + fixed - tank[:, index]) / scale
            return np.concatenate([error.real, error.imag])

        start = [1.0, 0.2, 1.0, 5.0] + ([10.0] if wire is None else [])
        done = least_squares(residual, start, bounds=(0, np.inf), x_scale="jac")
        if not done.success:
            raise FitError(f"drawn core on TANK at {f[0] / 1e9:.2f} GHz: {done.message}")
        return done.x, np.abs(done.fun).max()

    wire = float(np.mean([solve(index)[0][4] for index in range(len(freq))])) * 1e-15
    solved = [solve(index, wire) for index in range(len(freq))]
    values = np.array([x for x, _ in solved])
    misses["drawn core on TANK, over VTUNE"] = float(max(miss for _, miss in solved))
    w = 2 * np.pi * freq
    fixed = values[:, 0] * 1e-6 + 1j * w * values[:, 1] * 1e-12
    well = values[:, 2] * 1e-6 + 1j * w * values[:, 3] * 1e-15
    scale = np.abs(tank).mean(axis=0)
    return (fit_admittance(freq, fixed, "drawn core on TANK", misses, scale), wire,
            fit_admittance(freq, well, "drawn core at Xk, per unit", misses))


def fixed_load(freq, values, totals, name, misses):
    # Misses are shares of the node's whole admittance in the run, because
    # the drawn load alone can be near zero.
    mean = np.mean(values, axis=0)
    scale = np.abs(totals).mean(axis=0)
    misses[name + ", over VTUNE"] = float((np.abs(np.array(values) - mean) / scale).max())
    return fit_admittance(freq, mean, name, misses, scale)


def fit_core(freq, runs, rbank_off, branches, couple, lna, misses):
    y_couple = matrix(couple, freq)
    nodes = [node_admittances(y_couple, *runs.core[step]) for step in range(len(runs.vtune))]

    rfin = [y_rfin - rbank_off(freq) for y_rfin, _, _ in nodes]
    lna_pin = [y_lna - lna(freq) for _, _, y_lna in nodes]
    rfin_total = [runs.core[step, 0] for step in range(len(runs.vtune))]
    lna_total = [y_lna + y_couple[:, 2, 2] for _, _, y_lna in nodes]
    rfin_fixed = fixed_load(freq, rfin, rfin_total, "drawn core at RFIN", misses)
    lna_fixed = fixed_load(freq, lna_pin, lna_total, "drawn core at LNA", misses)

    tank = np.array([y_tank for _, y_tank, _ in nodes])
    tank_fixed, wire, well = fit_tank(freq, runs.vtune, branches, tank, misses)
    drawn = [branch._replace(wire=wire, well=well) for branch in branches]
    return rfin_fixed, lna_fixed, tank_fixed, drawn


def fit(runs: Runs):
    band = (runs.freq >= FIT_BAND[0]) & (runs.freq <= FIT_BAND[1])
    freq = runs.freq[band]
    sliced = runs._replace(freq=freq, rbank=runs.rbank[..., band],
                           varbank=runs.varbank[..., band], couple=runs.couple[band],
                           lna=runs.lna[band], core=runs.core[..., band])

    misses = {}
    rbank_off, rbank = fit_rbank(freq, sliced.rbank, misses)
    branches = fit_varbank(freq, sliced.vtune, sliced.varbank, misses)
    couple = fit_couple(freq, sliced.couple, misses)
    lna = fit_admittance(freq, sliced.lna, "LNA stand-in input", misses)
    rfin_fixed, lna_fixed, tank_fixed, drawn = fit_core(freq, sliced, rbank_off, branches,
                                                        couple, lna, misses)
    return Parameters(rbank_off, rbank, drawn, couple, lna, rfin_fixed, lna_fixed, tank_fixed,
                      misses)

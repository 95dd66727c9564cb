# ----------------------------------------------------------------------------
# blocks.py    Block runs that feed the filter model
# ----------------------------------------------------------------------------

import os
import sys
from typing import NamedTuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from measure import MeasureError, read_wrdata  # noqa: E402
from .spice import SpiceError, run_deck  # noqa: E402

BRANCHES = 5
VTUNE    = np.round(np.arange(25) * 0.05, 3)
SWEEP    = (69, 0.25e9, 4.5e9)
# The drivers feed every switch gate through 200 kohm, so the gate follows
# the RF on the channel. The fixture does the same.
GATE_FEED = "200k"


class BlockError(Exception):
    pass


class Runs(NamedTuple):
    freq:    np.ndarray
    vtune:   np.ndarray
    rbank:   np.ndarray      # [state, f]: all off, then branch k alone
    varbank: np.ndarray      # [state, V, node, f]: TANK current, then X0..X4 volts
    couple:  np.ndarray      # [f, 3, 3]: RFIN, TANK, LNA
    lna:     np.ndarray      # [f]
    core:    np.ndarray      # [V, 3, f]: RFIN current, TANK and LNA volts, codes 0


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def preamble(title, header, netlist):
    return [f"* {title}",
            f".include {header}",
            f".include {netlist}",
            f".include {os.path.join(ROOT, 'bench', 'lna_standin.sp')}",
            ""]


def control(save):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {save}"]


def ac_run(name, vectors):
    lines = [f"ac lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}"]
    names = []
    for label, expression in vectors:
        lines += [f"let {label}r = real({expression})", f"let {label}i = imag({expression})"]
        names += [f"{label}r", f"{label}i"]
    return lines + [f"wrdata {name} {' '.join(names)}", "destroy all"]


def finish(lines):
    return "\n".join(lines + [".endc", ".end", ""])


def gate_lines(prefix):
    lines = []
    for k in range(BRANCHES):
        lines += [f"V{prefix}{k}  p{prefix}{k}  0  0",
                  f"R{prefix}{k}  p{prefix}{k}  {prefix}{k}  {GATE_FEED}"]
    return lines


def set_code(prefix, code, vdd):
    return [f"alter V{prefix}{k} dc = {vdd * ((code >> k) & 1):g}" for k in range(BRANCHES)]


def states():
    return [0] + [1 << k for k in range(BRANCHES)]


def rbank_deck(header, netlist, vdd):
    lines = preamble("resistor bank block runs", header, netlist)
    lines += ["XRES  rfin g0 g1 g2 g3 g4 0  pirf_rbank",
              "VIN   rfin 0  dc 0 ac 1", *gate_lines("g")]
    lines += control("i(vin)")
    for index, code in enumerate(states()):
        lines += set_code("g", code, vdd) + ac_run(f"rbank_{index}.dat", [("y", "-i(vin)")])
    return finish(lines)


def varbank_deck(header, netlist, vdd):
    # TANK carries VTUNE as the varactor's DC bias, as the feed holds it in the core.
    lines = preamble("varactor bank block runs", header, netlist)
    lines += ["XVAR  tank g0 g1 g2 g3 g4 0  pirf_varbank",
              "VIN   tank 0  dc 0 ac 1", *gate_lines("g")]
    nodes = [(f"x{k}", f"v(xvar.x{k})") for k in range(BRANCHES)]
    lines += control("i(vin) " + " ".join(node for _, node in nodes))
    for index, code in enumerate(states()):
        lines += set_code("g", code, vdd)
        for step, vtune in enumerate(VTUNE):
            lines += [f"alter VIN dc = {vtune:g}"]
            lines += ac_run(f"varbank_{index}_{step:02d}.dat", [("y", "-i(vin)"), *nodes])
    return finish(lines)


def couple_deck(header, netlist, vdd):
    lines = preamble("coupling block runs", header, netlist)
    lines += ["XCPL  rfin tank lna vtune 0  pirf_couple",
              "VRF   rfin  0  dc 0 ac 0",
              "VTK   tank  0  dc 0 ac 0",
              "VLN   lna   0  dc 0 ac 0",
              "VTN   vtune 0  dc 0"]
    lines += control("i(vrf) i(vtk) i(vln)")
    for port, source in enumerate(("VRF", "VTK", "VLN")):
        lines += [f"alter {name} ac = {1 if name == source else 0}" for name in ("VRF", "VTK", "VLN")]
        lines += ac_run(f"couple_{port}.dat",
                        [("a", "-i(vrf)"), ("b", "-i(vtk)"), ("c", "-i(vln)")])
    return finish(lines)


def lna_deck(header, netlist, vdd):
    # The stand-in biases its own gate, so the drive comes through a DC block.
    lines = preamble("LNA stand-in block run", header, netlist)
    lines += ["XLNA  lna vdd 0  lna_standin",
              "VDD   vdd 0  {vdd}",
              "VIN   drive 0  dc 0 ac 1",
              "CBLK  drive lna  1"]
    lines += control("i(vin) v(lna)")
    lines += ac_run("lna.dat", [("i", "-i(vin)"), ("v", "v(lna)")])
    return finish(lines)


def core_deck(header, netlist, vdd, pad=80e-15):
    # The drawn core at RFIN from an ideal source, every code 0, over VTUNE.
    # The pad estimate of the board is counted with the core's own load.
    lines = preamble("drawn core block runs", header, netlist)
    lines += ["XDUT  rfin lna vtune r0 r1 r2 r3 r4 v0 v1 v2 v3 v4 vdd 0  pirf",
              "XLNA  lna vddl 0  lna_standin",
              f"XPAD  rfin 0  cparasitic c={pad:g}",
              "VIN   rfin  0  dc 0 ac 1",
              "VDD   vdd   0  {vdd}",
              "VDDL  vddl  0  {vdd}",
              "VT    vtune 0  0",
              *[f"VR{k}   r{k}  0  0" for k in range(BRANCHES)],
              *[f"VV{k}   v{k}  0  0" for k in range(BRANCHES)]]
    lines += control("i(vin) v(lna) v(xdut.tank)")
    for step, vtune in enumerate(VTUNE):
        lines += [f"alter VT dc = {vtune:g}"]
        lines += ac_run(f"core_{step:02d}.dat",
                        [("y", "-i(vin)"), ("t", "v(xdut.tank)"), ("l", "v(lna)")])
    return finish(lines)


DECKS = {"rbank": rbank_deck, "varbank": varbank_deck, "couple": couple_deck,
         "lna": lna_deck, "core": core_deck}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, header, netlist, vdd, pad=80e-15):
    for path in (header, netlist):
        if not os.path.exists(path):
            raise BlockError(f"{path} is missing")
    for name, deck in DECKS.items():
        try:
            extra = {"pad": pad} if deck is core_deck else {}
            run_deck(deck(os.path.abspath(header), os.path.abspath(netlist), vdd, **extra),
                     folder, name)
        except SpiceError as error:
            raise BlockError(f"{name} block run failed: {error}") from None


def read_complex(folder, name, labels, freq=None):
    path = os.path.join(folder, name)
    columns = [label + part for label in labels for part in "ri"]
    try:
        data = read_wrdata(path, columns, scale="frequency")
    except MeasureError as error:
        raise BlockError(f"block run unusable: {error}") from None
    if freq is not None and (len(data["frequency"]) != len(freq)
                             or not np.allclose(data["frequency"], freq)):
        raise BlockError(f"block run unusable: {path} has another frequency sweep")
    values = [data[label + "r"] + 1j * data[label + "i"] for label in labels]
    return data["frequency"], values


def load(folder):
    freq, (first,) = read_complex(folder, "rbank_0.dat", ["y"])
    count = len(states())

    rbank = np.array([first] + [read_complex(folder, f"rbank_{i}.dat", ["y"], freq)[1][0]
                                for i in range(1, count)])
    labels = ["y"] + [f"x{k}" for k in range(BRANCHES)]
    varbank = np.array([[read_complex(folder, f"varbank_{i}_{s:02d}.dat", labels, freq)[1]
                         for s in range(len(VTUNE))] for i in range(count)])

    couple = np.empty((len(freq), 3, 3), complex)
    for port in range(3):
        currents = read_complex(folder, f"couple_{port}.dat", "abc", freq)[1]
        for row in range(3):
            couple[:, row, port] = currents[row]

    current, voltage = read_complex(folder, "lna.dat", "iv", freq)[1]
    lna = current / voltage

    core = np.array([read_complex(folder, f"core_{s:02d}.dat", "ytl", freq)[1]
                     for s in range(len(VTUNE))])
    return Runs(freq, VTUNE.copy(), rbank, varbank, couple, lna, core)

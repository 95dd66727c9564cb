#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# varactor.py    Varactor bank tables and figures from ngspice
# ----------------------------------------------------------------------------

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice import SpiceError, run_deck  # noqa: E402

CELL = ROOT / "cells" / "pirf_varbank.sp"
REPORT = ROOT / "design" / "varactor.txt"

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

CORNERS = {
    #                MOS       resistor   MIM        VDD   temp
    "tt":           ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "ss_hot":       ("mos_ss", "res_wcs", "cap_wcs", 1.08, 85),
    "ff_cold":      ("mos_ff", "res_bcs", "cap_bcs", 1.32, 0),
    "ss_cold_cmin": ("mos_ss", "res_wcs", "cap_bcs", 1.08, 0),
    "ff_hot_cmax":  ("mos_ff", "res_bcs", "cap_wcs", 1.32, 85),
}
VTUNE = np.round(np.arange(13) * 0.1, 1)
FREQS = np.array([1.0e9, 1.5e9, 2.0e9])
LENGTHS = ["0.13u", "0.3u", "0.5u", "1u", "1.55u", "2u", "3u"]
BRANCHES = 5
MIXED_CODE = 0b10101
STATE_C = 1.3e-12

# Switch gate feed, 200 kohm of rhigh as in the drivers
FEED = "rhigh w=0.5u l=61.665u"

ALL_ON_MIN = 4.22e-12
ALL_OFF_MAX = 0.385e-12
RATIO_MIN = 11.0
SWING_MIN = 4.3


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_sweep(folder, name, deck, vectors, steps):
    """Run one deck and return {vector: complex array [step, frequency]}."""
    try:
        run_deck(deck, folder, name)
    except SpiceError as error:
        raise Failure(f"ngspice failed on {name}: {error}") from None

    data = folder / f"{name}.txt"
    if not data.exists():
        raise Failure(f"{name} wrote no data")
    rows = []
    for line in data.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "frequency":
            if fields[1::2] != list(vectors):
                raise Failure(f"{name}: unexpected columns {fields}")
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise Failure(f"{name}: unreadable line '{line}'")
    table = np.array(rows)
    if table.shape != (steps * len(FREQS), 1 + 2 * len(vectors)):
        raise Failure(f"{name}: expected {steps} sweeps, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise Failure(f"{name}: non-finite values")
    table = table.reshape(steps, len(FREQS), -1)
    if not np.allclose(table[:, :, 0], FREQS):
        raise Failure(f"{name}: wrong frequencies")
    return {v: table[:, :, 1 + 2 * i] + 1j * table[:, :, 2 + 2 * i]
            for i, v in enumerate(vectors)}


def header(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    return (f"* varactor bank, {corner}\n"
            f".lib cornerMOSlv.lib {mos}\n"
            f".lib cornerRES.lib {res}\n"
            f".lib cornerCAP.lib {cap}\n"
            f".temp {temp}\n"
            f".param vt=0 vdd={vdd}\n"
            f".include {CELL}\n")


def sweep(name, lets, vectors):
    steps = " ".join(f"{v:.1f}" for v in VTUNE)
    return (".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "set appendwrite\n"
            f"foreach v {steps}\n"
            "alterparam vt=$v\n"
            "reset\n"
            f"ac lin {len(FREQS)} {FREQS[0]:.3e} {FREQS[-1]:.3e}\n"
            + "".join(f"let {v} = {e}\n" for v, e in lets)
            + f"wrdata {name}.txt {' '.join(vectors)}\n"
            "end\n"
            ".endc\n"
            ".end\n")


def switch_lines():
    """The switch instances of the bank, as (model, parameters) per branch."""
    text = CELL.read_text()
    start = text.find(".subckt pirf_varbank")
    if start < 0:
        raise Failure(f"{CELL} has no pirf_varbank")
    body = re.sub(r"\n\+", " ", text[start:])
    found = {}
    for line in body.splitlines():
        match = re.match(r"XS(\d)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)", line)
        if match:
            found[int(match[1])] = (match[2], match[3])
    if sorted(found) != list(range(BRANCHES)):
        raise Failure(f"switches found for branches {sorted(found)}")
    return found


def bank_deck(corner):
    lines = [header(corner),
             "VHI  HI  0  {vdd}",
             "VLO  LO  0  0",
             "VU   U   0  dc {vt} ac 1",
             "XU   U   0  pirf_varunit"]
    codes = {"ON": 2**BRANCHES - 1, "OFF": 0, "MIX": MIXED_CODE}
    for bank, code in codes.items():
        gates = " ".join(f"G{bank}{k}" for k in range(BRANCHES))
        lines += [f"V{bank}  T{bank}  0  dc {{vt}} ac 1",
                  f"X{bank}  T{bank}  {gates}  0  pirf_varbank"]
        for k in range(BRANCHES):
            level = "HI" if code >> k & 1 else "LO"
            lines.append(f"XF{bank}{k}  {level}  G{bank}{k}  0  {FEED}")
    for k, (model, params) in switch_lines().items():
        for state, level in (("ON", "HI"), ("OFF", "LO")):
            lines += [f"VS{state}{k}  DS{state}{k}  0  dc 0 ac 1",
                      f"XS{state}{k}  DS{state}{k}  GS{state}{k}  0  0  {model}  {params}",
                      f"XFS{state}{k}  {level}  GS{state}{k}  0  {FEED}"]

    lets = [("yu", "-i(VU)")]
    lets += [(f"y{b.lower()}", f"-i(V{b})") for b in codes]
    for k in range(BRANCHES):
        lets += [(f"xon{k}", f"v(xon.x{k})"), (f"xoff{k}", f"v(xoff.x{k})"),
                 (f"swon{k}", f"-i(VSON{k})"), (f"swoff{k}", f"-i(VSOFF{k})")]
    vectors = [v for v, _ in lets]
    name = f"bank_{corner}"
    return name, "\n".join(lines) + "\n" + sweep(name, lets, vectors), vectors


def length_deck():
    lines = [header("tt")]
    for i, length in enumerate(LENGTHS):
        lines += [f"VL{i}  L{i}  0  dc {{vt}} ac 1",
                  f"XL{i}  L{i}  0  pirf_varunit  l={length}"]
    lets = [(f"yl{i}", f"-i(VL{i})") for i in range(len(LENGTHS))]
    vectors = [v for v, _ in lets]
    return "units", "\n".join(lines) + "\n" + sweep("units", lets, vectors), vectors


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def cap(y, frequency=FREQS):
    return y.imag / (2 * np.pi * frequency)


def branch_admittances(data):
    """Admittance at TANK of every branch, on and off, from its Xk voltage."""
    on, off = [], []
    for k in range(BRANCHES):
        on.append(2**k * data["yu"] * (1 - data[f"xon{k}"]))
        off.append(2**k * data["yu"] * (1 - data[f"xoff{k}"]))
    return np.array(on), np.array(off)


def code_admittance(on, off, code):
    return sum(on[k] if code >> k & 1 else off[k] for k in range(BRANCHES))


# Every code is built from the branch admittances, so the sums must match
# the three codes that were simulated whole.
def check_superposition(corner, data, on, off):
    for measured, code in ((data["yon"], 2**BRANCHES - 1),
                           (data["yoff"], 0), (data["ymix"], MIXED_CODE)):
        summed = code_admittance(on, off, code)
        if (np.max(np.abs(summed - measured) / np.abs(measured)) > 1e-3 or
                np.max(np.abs(summed.real - measured.real)
                       / measured.real) > 1e-2):
            raise Failure(f"{corner}: branch sum misses code {code} by more "
                          "than 0.1% in C or 1% in G")


def interpolate(curve, value):
    """VTUNE at which a rising curve on the VTUNE grid reaches value."""
    if not curve[0] <= value <= curve[-1] or np.any(np.diff(curve) <= 0):
        return None
    return float(np.interp(value, curve, VTUNE))


def at_vtune(table, vtune):
    return float(np.interp(vtune, VTUNE, table))


def state_table(on, off):
    """Every code that reaches STATE_C at 1.5 GHz, with VTUNE and loss."""
    rows = []
    for code in range(1, 2**BRANCHES):
        y = code_admittance(on, off, code)[:, 1]
        vtune = interpolate(cap(y, FREQS[1]), STATE_C)
        if vtune is not None:
            rows.append((code, vtune, at_vtune(y.real, vtune)))
    if not rows:
        raise Failure(f"no code reaches {STATE_C * 1e12:.2f} pF")
    return rows


def corner_figures(data):
    on, off = branch_admittances(data)
    one_ghz, two_ghz = 0, 2
    unit = cap(data["yu"])[:, one_ghz]
    figures = {
        "on": cap(data["yon"])[-1, one_ghz],
        "off": cap(data["yoff"])[0, one_ghz],
        "loss_on": data["yon"][-1, one_ghz].real,
        "loss_off": data["yoff"][0, two_ghz].real,
        "swing": unit[-1] / unit[0],
        "unit": unit,
        "branches": [],
    }
    for k in range(BRANCHES):
        cmax = 2**k * unit[-1]
        node = off[k][0, one_ghz] / data[f"xoff{k}"][0, one_ghz]
        ron = (1 / data[f"swon{k}"][0, one_ghz]).real
        figures["branches"].append({
            "cmax": cmax,
            "cx": cap(node, FREQS[0]),
            "ron": ron,
            "cd": cap(data[f"swoff{k}"])[0, one_ghz],
        })
    return figures, on, off


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(title, head, rows):
    widths = [max(len(str(c)) for c in column) for column in zip(head, *rows)]
    text = [title, ""]
    for row in [head] + rows:
        text.append("  ".join(str(c).rjust(w) for c, w in zip(row, widths)))
    return "\n".join(text) + "\n"


def verdict(ok):
    return "meets" if ok else "MISSES"


def report(units, corners):
    tt, tt_on, tt_off, _ = corners["tt"]
    out = []

    rows = []
    for i, length in enumerate(LENGTHS):
        y = units[f"yl{i}"][:, 0]
        c = cap(units[f"yl{i}"])[:, 0]
        pick = [0, 4, 8, 12]
        rows.append([length] + [f"{c[j] * 1e15:.1f}" for j in pick]
                    + [f"{c[-1] / c[0]:.2f}",
                       f"{y[0].imag / y[0].real:.0f}",
                       f"{y[-1].imag / y[-1].real:.0f}"])
    out.append(table(
        "Unit against gate length, tt, 1 GHz (8 fingers of 1.0 um, with the "
        "series resistance drawn for 1.55 um at every length)",
        ["L", "C0V/fF", "C0.4V", "C0.8V", "C1.2V", "r", "Q0V", "Q1.2V"], rows))

    rows = []
    for j, vtune in enumerate(VTUNE):
        row = [f"{vtune:.1f}"]
        for corner in CORNERS:
            row.append(f"{corners[corner][0]['unit'][j] * 1e15:.2f}")
        y = corners["tt"][3]["yu"][j]
        row += [f"{y[0].imag / y[0].real:.0f}", f"{y[2].imag / y[2].real:.0f}",
                f"{(1 / y[0]).real:.1f}"]
        rows.append(row)
    out.append(table(
        "Chosen unit C(V) at 1 GHz in fF, Q at 1 and 2 GHz and series "
        "resistance at 1 GHz (tt)",
        ["VTUNE"] + list(CORNERS) + ["Q1G", "Q2G", "Rs/ohm"], rows))

    rows = []
    swing = tt["swing"]
    ss_hot = corners["ss_hot"][0]
    for k, branch in enumerate(tt["branches"]):
        x = branch["cx"] / branch["cmax"]
        slow = ss_hot["branches"][k]
        rows.append([k, 2**k, f"{branch['cmax'] * 1e15:.0f}",
                     f"{branch['ron']:.2f}",
                     f"{branch['ron'] * branch['cmax'] * 1e12:.2f}",
                     f"{slow['ron'] * slow['cmax'] * 1e12:.2f}",
                     f"{branch['cd'] * 1e15:.1f}", f"{branch['cx'] * 1e15:.1f}",
                     f"{swing:.2f}", f"{x:.3f}", f"{1 / x + swing:.2f}"])
    out.append(table(
        "Branches at tt: Cmax at VTUNE 1.2 V, switch Ron and Ron x Cmax (also "
        "ss_hot), switch drain C off, Xk node C off, r, x and 1/x + r",
        ["k", "units", "Cmax/fF", "Ron/ohm", "RC/ps", "RCss/ps", "Cd/fF",
         "Cx/fF", "r", "x", "1/x+r"], rows))

    states = state_table(tt_on, tt_off)
    best = min(states, key=lambda s: s[2])
    fewest = min(states, key=lambda s: (bin(s[0]).count("1"), s[0]))
    rows = [[f"{code:05b}", f"{vtune:.2f}", f"{loss * 1e3:.3f}"]
            for code, vtune, loss in states]
    out.append(table(
        f"Codes reaching {STATE_C * 1e12:.1f} pF at 1.5 GHz (tt), with VTUNE "
        "and loss in mS",
        ["code", "VTUNE", "G/mS"], rows))

    rows = []
    for corner, (fig, on, off, _) in corners.items():
        row = [corner, f"{fig['on'] * 1e12:.3f}", f"{fig['off'] * 1e12:.3f}",
               f"{fig['on'] / fig['off']:.2f}", f"{fig['swing']:.2f}",
               f"{fig['loss_on'] * 1e3:.3f}"]
        for code, vtune, _ in (best, fewest):
            y = code_admittance(on, off, code)[:, 1]
            row += [f"{at_vtune(cap(y, FREQS[1]), vtune) * 1e12:.3f}",
                    f"{at_vtune(y.real, vtune) * 1e3:.3f}"]
        rows.append(row + [f"{fig['loss_off'] * 1e3:.4f}"])
    out.append(table(
        "Bank at every corner: all on at 1.2 V and all off at 0 V (1 GHz), "
        "ratio, unit swing r, loss all on at 1 GHz, the tt states for "
        f"{STATE_C * 1e12:.1f} pF at 1.5 GHz with least loss (code "
        f"{best[0]:05b}, {best[1]:.2f} V) and fewest branches (code "
        f"{fewest[0]:05b}, {fewest[1]:.2f} V), loss all off at 2 GHz",
        ["corner", "Con/pF", "Coff/pF", "ratio", "r", "G1G/mS",
         "Cbest/pF", "Gbest/mS", "Cfew/pF", "Gfew/mS", "G2G/mS"], rows))

    ratio = tt["on"] / tt["off"]
    out.append(table(
        "Targets at tt", ["figure", "value", "target", ""],
        [["all on, pF", f"{tt['on'] * 1e12:.3f}", ">= 4.22",
          verdict(tt["on"] >= ALL_ON_MIN)],
         ["all off, pF", f"{tt['off'] * 1e12:.3f}", "<= 0.385",
          verdict(tt["off"] <= ALL_OFF_MAX)],
         ["ratio", f"{ratio:.2f}", ">= 11", verdict(ratio >= RATIO_MIN)],
         ["unit swing r", f"{swing:.2f}", ">= 4.3", verdict(swing >= SWING_MIN)]]))
    return "\n".join(out)


def main():
    with tempfile.TemporaryDirectory(prefix="varactor_") as name:
        folder = Path(name)
        jobs = [length_deck()] + [bank_deck(c) for c in CORNERS]
        results = [run_sweep(folder, deck_name, deck, vectors, len(VTUNE))
                   for deck_name, deck, vectors in jobs]
    units = results[0]
    corners = {}
    for corner, data in zip(CORNERS, results[1:]):
        figures, on, off = corner_figures(data)
        check_superposition(corner, data, on, off)
        corners[corner] = (figures, on, off, data)
    text = report(units, corners)
    REPORT.write_text("# Generated by design/varactor.py from "
                      "cells/pirf_varbank.sp with ngspice. Do not edit.\n\n"
                      + text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except Failure as error:
        sys.exit(f"varactor.py: {error}")

# ============================================================================
# extracted.py    Own extracted netlist of the drawn filter
# ============================================================================

import argparse
import math
import re
import sys
from collections import OrderedDict
from typing import NamedTuple

import numpy as np
from scipy import sparse
from scipy.sparse import linalg as sparse_linalg

import wiring as wires

MOS_MODELS   = ("sg13_lv_nmos", "sg13_lv_pmos")
UNIT_MODEL   = "sg13_lv_pmos"
SWITCH_MODEL = "sg13_lv_nmos"
SCALE        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Substrate, from the kit's process cross-section (SI units)
EPI_RHO      = 0.2          # ohm m, 20 ohm cm
EPI_T        = 3.75e-6
SUB_RHO      = 0.5          # ohm m, 50 ohm cm
PERMITTIVITY = 11.9 * 8.854e-12

# Zero-bias junctions, the isolation-box figures for the n-well and the
# sg13_lv_nmos model's typical values for an n+ drain
WELL_CJ_AREA = 0.070e-15    # F/um2
WELL_CJ_EDGE = 0.152e-15    # F/um
NSD_CJ_AREA  = 0.976e-15    # F/um2
NSD_CJ_EDGE  = 0.0253e-15   # F/um, STI side
NSD_CJ_GATE  = 0.030e-15    # F/um, gate side
F_WORST      = 2e9

class NetlistError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def number(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not found:
        raise NetlistError(f"unreadable value '{text}'")
    return float(found.group(1)) * SCALE[found.group(2)]


def spice(value, unit=""):
    return f"{value:.6g}{unit}"


def read_magic(path):
    try:
        text = open(path).read()
    except OSError:
        raise NetlistError(f"{path}: cannot read the extracted netlist") from None

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())

    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"{path}: expected exactly one .subckt with its .ends")
    name, *ports = header[0].split()[1:]

    devices, capacitors, others = [], [], []
    for line in lines:
        low = line.lower()
        if low.startswith((".subckt", ".ends")):
            continue
        words = line.split()
        if words[0][0] in "Xx":
            params = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append({"name": words[0], "nodes": plain[:-1], "model": plain[-1],
                            "params": params})
        elif words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], number(words[3])))
        elif words[0][0] in "Rr" and len(words) == 4:
            others.append(line)
        else:
            raise NetlistError(f"{path}: unexpected line '{line}'")
    return name, ports, devices, capacitors, others


# ============================================================================
# Finger merge
# ============================================================================
# Magic writes one device per gate finger. Fingers that share gate, bulk,
# length and the pair of diffusion nets belong to one drawn device and are
# written back as one, with the areas and perimeters summed on the side that
# each finger turns towards the merged drain.

def merge_fingers(devices):
    groups = OrderedDict()
    rest = []
    for device in devices:
        if device["model"] not in MOS_MODELS:
            rest.append(device)
            continue
        if len(device["nodes"]) != 4:
            raise NetlistError(f"{device['name']}: a MOS needs four nodes")
        drain, gate, source, bulk = device["nodes"]
        length = number(device["params"]["l"])
        key = (device["model"], round(length * 1e9), gate, bulk, frozenset((drain, source)))
        groups.setdefault(key, []).append(device)

    merged = []
    for (model, _, gate, bulk, _), fingers in groups.items():
        drain, _, source, _ = fingers[0]["nodes"]
        total = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for finger in fingers:
            params = finger["params"]
            flipped = finger["nodes"][0] != drain
            total["w"] += number(params["w"])
            total["ad"] += number(params["as" if flipped else "ad"])
            total["as"] += number(params["ad" if flipped else "as"])
            total["pd"] += number(params["ps" if flipped else "pd"])
            total["ps"] += number(params["pd" if flipped else "ps"])
        merged.append({"model": model, "drain": drain, "gate": gate, "source": source,
                       "bulk": bulk, "l": number(fingers[0]["params"]["l"]),
                       "ng": len(fingers), **total})
    return merged, rest


# ============================================================================
# Writing
# ============================================================================

def mos_line(name, device, drain, gate, source, bulk, share=1.0, w=None, ng=None):
    w = device["w"] * share if w is None else w
    ng = device["ng"] if ng is None else ng
    return (f"{name} {drain} {gate} {source} {bulk} {device['model']} "
            f"w={spice(w * 1e6, 'u')} l={spice(device['l'] * 1e6, 'u')} ng={ng} "
            f"as={spice(device['as'] * share * 1e12, 'p')} ad={spice(device['ad'] * share * 1e12, 'p')} "
            f"ps={spice(device['ps'] * share * 1e6, 'u')} pd={spice(device['pd'] * share * 1e6, 'u')}")


# ============================================================================
# Drawn records
# ============================================================================
# layout/pirf.py writes the varactor unit, every well and switch footprint
# and every substrate tap strip of the bank beside the GDS, in um.

class Records(NamedTuple):
    unit:     dict
    wells:    dict
    switches: dict
    taps:     list


UNIT_FIELDS   = ("fingers", "finger_w", "l", "r_unit", "r_well", "r_gate")
WELL_FIELDS   = ("units",)
SWITCH_FIELDS = ("fingers", "finger_w")


def read_records(path):
    try:
        rows = open(path).read().splitlines()
    except OSError:
        raise NetlistError(f"{path}: cannot read the drawn records") from None

    unit, wells, switches, taps = None, {}, {}, []
    for row in rows:
        if not row.strip() or row.startswith("#"):
            continue
        words = row.split()
        try:
            kind, branch = words[0], words[1]
            fields = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            fields = {key: float(value) for key, value in fields.items()}
            box = tuple(float(word) for word in words[2:] if "=" not in word)
        except (IndexError, ValueError):
            raise NetlistError(f"{path}: unreadable row '{row}'") from None

        wanted = {"unit": UNIT_FIELDS, "well": WELL_FIELDS, "switch": SWITCH_FIELDS,
                  "tap": ()}.get(kind)
        boxed = kind != "unit"
        if (wanted is None or set(fields) != set(wanted) or len(box) != (4 if boxed else 0)
                or (boxed and (box[2] <= box[0] or box[3] <= box[1]))):
            raise NetlistError(f"{path}: unreadable row '{row}'")
        if kind in ("well", "switch") and not branch.isdigit():
            raise NetlistError(f"{path}: unreadable row '{row}'")

        if kind == "unit":
            if unit is not None:
                raise NetlistError(f"{path}: two unit rows")
            unit = fields
        elif kind == "well":
            wells[int(branch)] = {"branch": int(branch), "units": int(fields["units"]),
                                  "box": box}
        elif kind == "switch":
            switches[int(branch)] = {"branch": int(branch), **fields, "box": box}
        else:
            taps.append(box)

    if unit is None or not wells:
        raise NetlistError(f"{path}: the unit row or the wells are missing")
    if set(switches) != set(wells):
        raise NetlistError(f"{path}: wells of branches {sorted(wells)} but switches of "
                           f"{sorted(switches)}")
    if not taps:
        raise NetlistError(f"{path}: no substrate tap strip")
    return Records(unit, wells, switches, taps)


def size(box):
    x0, y0, x1, y1 = box
    return x1 - x0, y1 - y0


# ============================================================================
# Substrate paths
# ============================================================================
# A junction's current reaches the substrate taps two ways, in parallel.
# Sideways it runs in the epitaxial layer, solved as a sheet of 53.3 kohm/sq
# on a grid over the drawn footprints and tap strips, with the strips held
# at VSS and the sheet open a margin beyond the bank. Each footprint injects
# its current evenly and sees the mean potential under it, so the solve
# gives every junction's own path and its coupling to the others. Down, the
# current spreads into the substrate and comes back up under the strips,
# taken as twice the spreading resistance of a disc of the footprint's area.
# Each path carries its dielectric current beside it, C = rho eps / R.

GRID   = 0.5        # um
MARGIN = 20.0       # um of epitaxial layer round the bank
COUPLED = 1e9       # ohm, couplings above this are left out


class Footprint(list):
    # Boxes of one net's wiring over bare substrate (um), with the area of
    # each connected piece (um2)
    def __init__(self, boxes, areas):
        super().__init__(boxes)
        self.areas = list(areas)


def is_box(footprint):
    return len(footprint) == 4 and all(isinstance(value, (int, float)) for value in footprint)


def pieces_of(footprint):
    # A junction's footprint is one box, the wiring's a list of boxes
    return [footprint] if is_box(footprint) else list(footprint)


def cells_in(box, xs, ys):
    x0, y0, x1, y1 = box
    return np.ix_((ys > y0) & (ys < y1), (xs > x0) & (xs < x1))


def sheet_matrix(footprints, taps, grid=GRID, margin=MARGIN):
    # Sideways paths between the footprints (ohm): each footprint's own path
    # with its current injected evenly, and the matrix between the
    # footprints taken as equipotential, which a resistor network can hold
    boxes = [box for footprint in footprints for box in pieces_of(footprint)] + list(taps)
    left = min(b[0] for b in boxes) - margin
    bottom = min(b[1] for b in boxes) - margin
    right = max(b[2] for b in boxes) + margin
    top = max(b[3] for b in boxes) + margin
    xs = left + grid * (np.arange(int(math.ceil((right - left) / grid))) + 0.5)
    ys = bottom + grid * (np.arange(int(math.ceil((top - bottom) / grid))) + 0.5)
    shape = (len(ys), len(xs))

    tapped = np.zeros(shape, bool)
    for box in taps:
        tapped[cells_in(box, xs, ys)] = True
    owner = -np.ones(shape, int)
    for k, box in enumerate(footprints):
        if is_box(box):
            inside = np.zeros(shape, bool)
            inside[cells_in(box, xs, ys)] = True
            if not inside.any():
                raise NetlistError(f"footprint {box} is smaller than the substrate grid")
            if (inside & tapped).any():
                raise NetlistError(f"a substrate tap lies inside the junction footprint {box}")
        else:
            # Wiring: a piece too thin for a cell centre takes the cell at its
            # own centre, and cells of a tap or of an earlier footprint stay
            # theirs.
            inside = np.zeros(shape, bool)
            for piece in box:
                inside[cells_in(piece, xs, ys)] = True
                column = int(((piece[0] + piece[2]) / 2 - left) // grid)
                row = int(((piece[1] + piece[3]) / 2 - bottom) // grid)
                inside[min(row, len(ys) - 1), min(column, len(xs) - 1)] = True
            inside &= ~tapped & (owner < 0)
            if not inside.any():
                raise NetlistError(f"wiring footprint {k} holds no free cell of the substrate grid")
        owner[inside] = k
    if not tapped.any():
        raise NetlistError("no substrate tap strip on the substrate grid")

    # Free cells: unit conductance to each free neighbour, twice that to a
    # strip, whose potential holds at the strip's edge
    free = ~tapped
    index = -np.ones(shape, int)
    index[free] = np.arange(free.sum())
    count = int(free.sum())
    rows, cols, values = [], [], []
    diagonal = np.zeros(count)
    for dy, dx in ((0, 1), (1, 0)):
        a = (slice(0, shape[0] - dy), slice(0, shape[1] - dx))
        b = (slice(dy, shape[0]), slice(dx, shape[1]))
        both = free[a] & free[b]
        ia, ib = index[a][both], index[b][both]
        rows += [ia, ib]
        cols += [ib, ia]
        values += [-np.ones(len(ia)), -np.ones(len(ia))]
        np.add.at(diagonal, ia, 1.0)
        np.add.at(diagonal, ib, 1.0)
        for one, other in ((a, b), (b, a)):
            edge = free[one] & tapped[other]
            np.add.at(diagonal, index[one][edge], 2.0)
    rows.append(np.arange(count))
    cols.append(np.arange(count))
    values.append(diagonal)
    sheet = EPI_RHO / EPI_T
    conductance = sparse.csc_matrix((np.concatenate(values) / sheet,
                                     (np.concatenate(rows), np.concatenate(cols))),
                                    shape=(count, count))
    members = [index[owner == k] for k in range(len(footprints))]

    # Even injection, each footprint alone
    solve = sparse_linalg.splu(conductance).solve
    even = np.zeros(len(footprints))
    for k, cells in enumerate(members):
        injected = np.zeros(count)
        injected[cells] = 1.0 / len(cells)
        even[k] = solve(injected)[cells].mean()

    # Equipotential footprints: their cells merged into one node each
    merged = np.arange(count)
    loose = np.ones(count, bool)
    for cells in members:
        loose[cells] = False
    merged[loose] = np.arange(loose.sum())
    for k, cells in enumerate(members):
        merged[cells] = loose.sum() + k
    spread = sparse.csc_matrix((np.ones(count), (np.arange(count), merged)))
    reduced = (spread.T @ conductance @ spread).tocsc()
    solve = sparse_linalg.splu(reduced).solve
    electrode = np.zeros((len(footprints), len(footprints)))
    for k in range(len(footprints)):
        injected = np.zeros(reduced.shape[0])
        injected[loose.sum() + k] = 1.0
        electrode[:, k] = solve(injected)[loose.sum():]
    electrode = (electrode + electrode.T) / 2
    return even, electrode


def down_path(box):
    width, height = size(box)
    return down_path_of_area(width * height)


def down_path_of_area(area):
    # area in um2
    area = area * 1e-12
    return EPI_RHO * EPI_T / area + SUB_RHO / (2 * math.sqrt(area / math.pi))


def down_conductance(footprint):
    # A junction is one disc, the wiring one disc for each of its pieces
    if is_box(footprint):
        return 1 / down_path(footprint)
    return sum(1 / down_path_of_area(area) for area in footprint.areas)


def substrate_network(footprints, taps, **grid):
    # Each junction reaches its footprint's equipotential node on the sheet
    # through the rest of its own even-injection path, and the nodes meet
    # VSS and each other through the sheet's conductance matrix (S). Also
    # each junction's own resistance with the other nodes at VSS.
    even, electrode = sheet_matrix(footprints, taps, **grid)
    under = np.maximum(even - np.diag(electrode), 0.0)
    lateral = np.linalg.inv(electrode)
    down = np.array([down_conductance(footprint) for footprint in footprints])
    own = 1 / (1 / (under + 1 / np.diag(lateral)) + down)
    return under, lateral, down, own


def network_lines(nodes, under, lateral, down, vss, substrate):
    # Resistors with their dielectric current: each junction node to its
    # sheet node and down to VSS, each sheet node to VSS by its row sum, and
    # sheet node to sheet node
    out = []

    def branch(name, a, b, g, rho):
        return [f"R{name} {a} {b} {substrate / g:.6g}",
                f"C{name} {a} {b} {rho * PERMITTIVITY * g / substrate:.6g}"]

    sheet = [node + "E" for node in nodes]
    for i, node in enumerate(nodes):
        if under[i] > 0:
            out += branch(f"{node}U", node, sheet[i], 1 / under[i], EPI_RHO)
        else:
            out.append(f"R{node}U {node} {sheet[i]} 0")
        out += branch(f"{node}D", node, vss, down[i], SUB_RHO)
        g = lateral[i].sum()
        if g < -1e-6 * lateral[i, i]:
            raise NetlistError(f"{node}: the substrate sheet gives a negative path to VSS")
        if g * COUPLED > 1:
            out += branch(f"{node}L", sheet[i], vss, g, EPI_RHO)
        for j in range(i + 1, len(nodes)):
            if -lateral[i, j] * COUPLED > 1:
                out += branch(f"{node}_{nodes[j]}", sheet[i], sheet[j], -lateral[i, j], EPI_RHO)
    return out


def well_junction(well):
    width, height = size(well["box"])
    return WELL_CJ_AREA * width * height + WELL_CJ_EDGE * 2 * (width + height)


def drain_junction(device, node):
    side = "d" if device["drain"] == node else "s"
    return (NSD_CJ_AREA * device["a" + side] * 1e12 + NSD_CJ_EDGE * device["p" + side] * 1e6
            + NSD_CJ_GATE * device["w"] * 1e6)


# ============================================================================
# Schematic values
# ============================================================================
# The schematic carries the unit's resistance on its ntap1 and each switch's
# substrate path on a ptap1 from its bulk, as numbers, because the kit's taps
# take no expression. Both must be the values computed here from the drawing.

TOLERANCE = 0.01


def schematic_values(path):
    try:
        text = open(path).read()
    except OSError:
        raise NetlistError(f"{path}: cannot read the schematic") from None
    unit = re.findall(r"^XT\s+WELL\s+X\s+ntap1\s+R=([\d.eE+-]+)\s*$", text, re.M)
    taps = re.findall(r"^XB(\d)\s+SB\1\s+VSS\s+ptap1\s+R=([\d.eE+-]+)\s*$", text, re.M)
    if len(unit) != 1:
        raise NetlistError(f"{path}: expected one unit tap XT WELL X ntap1 R=...")
    return float(unit[0]), {int(k): float(value) for k, value in taps}


def check_schematic(path, unit, paths):
    # paths: each switch's own substrate resistance, the other nodes at VSS
    r_unit, bulks = schematic_values(path)
    wanted = [("unit tap", r_unit, unit["r_unit"])]
    if set(bulks) != set(paths):
        raise NetlistError(f"{path}: switch substrate taps of branches {sorted(bulks)}, "
                           f"drawn switches of {sorted(paths)}")
    wanted += [(f"XB{k}", bulks[k], paths[k]) for k in sorted(paths)]
    for name, written, computed in wanted:
        if abs(written - computed) > TOLERANCE * computed:
            raise NetlistError(f"{path}: {name} R={written:g} but the drawing gives "
                               f"{computed:.6g}")


# ============================================================================
# Varactor units
# ============================================================================

def unit_width(unit):
    return unit["fingers"] * unit["finger_w"] * 1e-6


def is_unit(device, unit):
    return (device["model"] == UNIT_MODEL and abs(device["l"] - unit["l"] * 1e-6) < 1e-9
            and device["drain"] == device["source"] == device["bulk"])


def unit_resistor(name, bulk, node, unit, well_sheet=1.0, well_tc=0.0):
    # Only the n-well part scales and drifts, so the temperature
    # coefficient is carried as its share of the whole.
    r_well = unit["r_well"] * well_sheet
    r = r_well + unit["r_gate"]
    line = f"{name} {bulk} {node} {r:.6g}"
    if well_tc:
        line += f" tc1={well_tc * r_well / r:.6g}"
    return line


def unit_cell(device, unit, branch, units):
    # One unit of a branch as the core holds it, for the unit's Q run
    return "\n".join([
        f"* one varactor unit of branch {branch}, as written into the extracted core",
        f".subckt pirf_varunit_b{branch} G X",
        mos_line("XM", device, "X", "G", "X", "WELL", share=1.0 / units, w=unit_width(unit),
                 ng=int(unit["fingers"])),
        unit_resistor("RW", "WELL", "X", unit),
        f".ends pirf_varunit_b{branch}", ""])


# ============================================================================
# Wiring over bare substrate
# ============================================================================
# Magic merges the substrate with VSS, so the wiring's capacitance to the
# substrate reaches its netlist as a plain capacitor to VSS. The part over
# bare substrate, computed from the GDS by layout/wiring.py, moves onto a
# node of its own with its path through the same substrate solve as the
# junctions, over the whole core and its tap strips. The rest, over a
# grounded shield or beside VSS metal, stays a capacitor to VSS.

WIRED_NETS = ("RFIN", "LNA", "TANK")


def drawn_wiring(gds_path, records, cell="pirf", bank="pirf_varbank"):
    try:
        dx, dy = wires.placement(gds_path, cell, bank)
        points = {f"X{k}": ("nwell", (dx + (well["box"][0] + well["box"][2]) / 2,
                                      dy + (well["box"][1] + well["box"][3]) / 2))
                  for k, well in records.wells.items()}
        parts, taps = wires.bare_wiring(gds_path, cell, WIRED_NETS, points)
    except wires.WiringError as error:
        raise NetlistError(str(error)) from None
    for x0, y0, x1, y1 in records.taps:
        shifted = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        covered = sum(max(0.0, min(shifted[2], t[2]) - max(shifted[0], t[0]))
                      * max(0.0, min(shifted[3], t[3]) - max(shifted[1], t[1])) for t in taps)
        if covered < 0.99 * (x1 - x0) * (y1 - y0):
            raise NetlistError(f"the recorded tap strip {shifted} is no substrate tap of {gds_path}")
    return parts, taps


def wiring_paths(drawn, nets, capacitors, vss, substrate):
    # drawn: (bare part of each net, tap strips); nets: the drawn names in
    # Magic's netlist. Returns the capacitors with the bare parts taken out
    # of their capacitance to VSS, and the lines of the new paths.
    parts, taps = drawn
    wired = {}
    for name, part in parts.items():
        if name not in nets:
            raise NetlistError(f"the drawn net {name} is in no net of the extracted core")
        if part.capacitance > 0:
            wired[nets[name]] = part
    to_vss = {node: sum(value for _, a, b, value in capacitors if {a, b} == {node, vss})
              for node in wired}
    for node, part in wired.items():
        if part.capacitance > to_vss[node]:
            raise NetlistError(f"{node}: {part.capacitance * 1e15:.2f} fF of wiring over bare "
                               f"substrate, but Magic gives {to_vss[node] * 1e15:.2f} fF to {vss}")

    kept = []
    for cap_name, a, b, value in capacitors:
        node = b if a == vss else a if b == vss else None
        if node in wired:
            value *= 1 - wired[node].capacitance / to_vss[node]
        kept.append((cap_name, a, b, value))

    out = []
    if not wired:
        return kept, out
    nodes = [f"SW_{node}" for node in wired]
    out += [f"CW_{node} {node} SW_{node} {part.capacitance:.6g}" for node, part in wired.items()]
    if substrate == "worst":
        out += [f"R{sub} {sub} {vss} {1 / (2 * math.pi * F_WORST * part.capacitance):.6g}"
                for sub, part in zip(nodes, wired.values())]
    else:
        footprints = [Footprint(part.pieces, part.areas) for part in wired.values()]
        under, lateral, down, _ = substrate_network(footprints, taps)
        out += network_lines(nodes, under, lateral, down, vss, substrate)
    return kept, out


# ============================================================================
# Netlist
# ============================================================================

def build(magic_path, records_path, vss="VSS", unit_cells=None, substrate=1.0,
          well_sheet=1.0, well_tc=0.0, schematic=None, gds=None):
    name, ports, devices, capacitors, others = read_magic(magic_path)
    records = read_records(records_path)
    unit = records.unit
    by_units = {well["units"]: well for well in records.wells.values()}
    merged, rest = merge_fingers(devices)

    out = [f"* {name}, own extracted netlist written by layout/extracted.py from",
           "* Magic's extraction and the drawn records of the varactor bank",
           f".subckt {name} {' '.join(ports)}"]

    # Varactor units, each with its well and gate resistance
    xk = {}
    junctions = {}
    kept = []
    for device in merged:
        # Dummies with every terminal on one net carry nothing, as in LVS
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            continue
        if not is_unit(device, unit):
            kept.append(device)
            continue
        units = device["w"] / unit_width(unit)
        if abs(units - round(units)) > 1e-6 or round(units) not in by_units:
            raise NetlistError(f"varactor group on {device['drain']}: {units:g} units "
                               f"match no drawn well")
        well = by_units[int(round(units))]
        k, node = well["branch"], device["drain"]
        if k in xk:
            raise NetlistError(f"two varactor groups of {well['units']} units")
        xk[k] = node
        if unit_cells is not None:
            unit_cells.append(unit_cell(device, unit, k, well["units"]))
        for j in range(well["units"]):
            bulk = f"W{k}_{j}"
            out.append(mos_line(f"XV{k}_{j}", device, node, device["gate"], node, bulk,
                                share=1.0 / well["units"], w=unit_width(unit),
                                ng=int(unit["fingers"])))
            out.append(unit_resistor(f"RW{k}_{j}", bulk, node, unit, well_sheet, well_tc))

        # The kit's extraction rules give the n-well no capacitance, so
        # Magic's capacitance from Xk to VSS is all wiring and stays. The
        # drawn well's junction goes in series with its substrate path.
        junctions[f"SUB{k}"] = well_junction(well)
        out.append(f"CJ{k} {node} SUB{k} {junctions[f'SUB{k}']:.6g}")

    missing = sorted(set(records.wells) - set(xk))
    if missing:
        raise NetlistError(f"no varactor group for the wells of branches {missing}")

    # Switches, each with its bulk on its own substrate path
    switched = {}
    for index, device in enumerate(kept):
        branch = [k for k, node in xk.items() if node in (device["drain"], device["source"])]
        bulk = device["bulk"]
        if branch and device["model"] == SWITCH_MODEL and device["gate"] not in xk.values():
            k = branch[0]
            if k in switched:
                raise NetlistError(f"two switches on {xk[k]}")
            switched[k] = device
            bulk = f"SB{k}"
        out.append(mos_line(f"XM{index}", device, device["drain"], device["gate"],
                            device["source"], bulk))
    missing = sorted(set(xk) - set(switched))
    if missing:
        raise NetlistError(f"no switch on the Xk nodes of branches {missing}")
    for k, device in sorted(switched.items()):
        junctions[f"SB{k}"] = drain_junction(device, xk[k])

    # Substrate under every well and switch, as one network
    nodes = [f"SUB{k}" for k in sorted(xk)] + [f"SB{k}" for k in sorted(xk)]
    boxes = ([records.wells[k]["box"] for k in sorted(xk)]
             + [records.switches[k]["box"] for k in sorted(xk)])
    under, lateral, down, own = substrate_network(boxes, records.taps)
    if schematic is not None:
        check_schematic(schematic, unit, {k: own[len(xk) + i] for i, k in enumerate(sorted(xk))})
    if substrate == "worst":
        # 1/(w Cj) at 2 GHz, where each junction's path loses most
        out += [f"R{node} {node} {vss} {1 / (2 * math.pi * F_WORST * junctions[node]):.6g}"
                for node in nodes]
    else:
        out += network_lines(nodes, under, lateral, down, vss, substrate)

    # Wiring over bare substrate, with its own paths
    written = capacitors
    if gds is not None:
        gates = {device["gate"] for device in merged if is_unit(device, unit)
                 and device["drain"] in xk.values()}
        if len(gates) != 1:
            raise NetlistError(f"the varactor units have {len(gates)} gate nets, not one TANK")
        nets = {"RFIN": "RFIN", "LNA": "LNA", "TANK": gates.pop(),
                **{f"X{k}": node for k, node in xk.items()}}
        missing = [name for name in ("RFIN", "LNA") if name not in ports]
        if missing:
            raise NetlistError(f"{magic_path}: no port {missing}")
        written, lines = wiring_paths(drawn_wiring(gds, records), nets, capacitors, vss, substrate)
        out += lines

    for device in rest:
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        out.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {params}")
    for cap_name, a, b, value in written:
        out.append(f"{cap_name} {a} {b} {value:.6g}")
    out += others
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", capacitors


def wiring(capacitors, nodes, vss="VSS"):
    return {node: sum(value for _, a, b, value in capacitors if node in (a, b)) for node in nodes}


def substrate_scale(text):
    if text == "worst":
        return text
    value = float(text)
    if value <= 0:
        raise argparse.ArgumentTypeError("the substrate factor must be positive")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--magic", required=True)
    parser.add_argument("--records", required=True, help="drawn records written by layout/pirf.py")
    parser.add_argument("--out", required=True)
    parser.add_argument("--units", help="file for one unit of each branch, as extracted")
    parser.add_argument("--schematic", help="varactor bank schematic whose tap values must "
                                             "match the drawing")
    parser.add_argument("--substrate", type=substrate_scale, default=1.0,
                        help="factor on every substrate path, or worst for 1/(w Cj) at 2 GHz")
    parser.add_argument("--well-sheet", type=float, default=1.0,
                        help="factor on the n-well sheet resistance")
    parser.add_argument("--well-tc", type=float, default=0.0,
                        help="temperature coefficient of the n-well sheet resistance, 1/K")
    parser.add_argument("--gds", required=True, help="drawn core, for the wiring over bare "
                                                     "substrate")
    parser.add_argument("--no-wiring-paths", action="store_true",
                        help="leave the wiring's capacitance to the substrate on VSS, as Magic "
                             "writes it")
    args = parser.parse_args()
    unit_cells = []
    try:
        text, capacitors = build(args.magic, args.records, unit_cells=unit_cells,
                                 substrate=args.substrate, well_sheet=args.well_sheet,
                                 well_tc=args.well_tc, schematic=args.schematic,
                                 gds=None if args.no_wiring_paths else args.gds)
    except NetlistError as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    if args.units:
        with open(args.units, "w") as handle:
            handle.write("* varactor units written by layout/extracted.py from Magic's extraction\n")
            handle.write("\n".join(unit_cells))
    for node, value in wiring(capacitors, ("RFIN", "tank")).items():
        print(f"wiring_{node.lower()}_ff = {value * 1e15:.2f}")
    for line in text.splitlines():
        if line.startswith("CW_"):
            name, node, _, value = line.split()
            print(f"bare_{node.lower()}_ff = {float(value) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

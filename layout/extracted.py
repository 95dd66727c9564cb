# ============================================================================
# extracted.py    Own extracted netlist of the drawn filter
# ============================================================================

import argparse
import math
import re
import sys
from collections import OrderedDict

MOS_MODELS   = ("sg13_lv_nmos", "sg13_lv_pmos")
UNIT_MODEL   = "sg13_lv_pmos"
UNIT_L       = 1.55e-6
UNIT_W       = 8e-6
UNIT_FINGERS = 16
SCALE        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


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


def is_unit(device):
    return (device["model"] == UNIT_MODEL and abs(device["l"] - UNIT_L) < 1e-9
            and device["drain"] == device["source"] == device["bulk"])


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


def read_wells(path):
    # branch  units  well_w_um  well_l_um  r_unit_ohm, written by layout/pirf.py
    wells = {}
    try:
        rows = open(path).read().splitlines()
    except OSError:
        raise NetlistError(f"{path}: cannot read the well geometry") from None
    for row in rows:
        if not row.strip() or row.startswith("#"):
            continue
        words = row.split()
        if len(words) != 5:
            raise NetlistError(f"{path}: unreadable row '{row}'")
        try:
            units = int(words[1])
            wells[units] = {"branch": int(words[0]), "w": float(words[2]),
                            "l": float(words[3]), "r_unit": float(words[4])}
        except ValueError:
            raise NetlistError(f"{path}: unreadable row '{row}'") from None
    return wells


def junction(well):
    # Isolation-box figures: 70 aF/um2 and 152 aF/um of perimeter
    w, l = well["w"], well["l"]
    return (0.070 * w * l + 0.152 * 2 * (w + l)) * 1e-15


def well_branch(node, well, vss):
    # Substrate path from the kit's cap_rfcmim substrate equations for the
    # well's footprint, the nearest data the kit has.
    w, l = well["w"], well["l"]
    k = well["branch"]
    c_junc = junction(well)
    c_sub = (50.1021 + 0.277881 * (w + l) + 1.25023e-5 * w * l) * 1e-15
    r_sub = 610.132 - 1.11685 * (w + l) + 0.00434371 * w * l
    return [f"CJ{k} {node} SUB{k} {c_junc:.6g}",
            f"CS{k} SUB{k} {vss} {c_sub:.6g}",
            f"RS{k} SUB{k} {vss} {r_sub:.6g}"]


def unit_cell(device, well, units):
    # One unit of a branch as the core holds it, for the unit's Q run
    k = well["branch"]
    return "\n".join([
        f"* one varactor unit of branch {k}, as written into the extracted core",
        f".subckt pirf_varunit_b{k} G X",
        mos_line("XM", device, "X", "G", "X", "WELL", share=1.0 / units, w=UNIT_W,
                 ng=UNIT_FINGERS),
        f"RW WELL X {well['r_unit']:.6g}",
        f".ends pirf_varunit_b{k}", ""])


def build(magic_path, wells_path, vss="VSS", unit_cells=None):
    name, ports, devices, capacitors, others = read_magic(magic_path)
    wells = read_wells(wells_path)
    merged, rest = merge_fingers(devices)

    out = [f"* {name}, own extracted netlist written by layout/extracted.py from",
           "* Magic's extraction and the drawn well geometry",
           f".subckt {name} {' '.join(ports)}"]

    seen = set()
    for index, device in enumerate(merged):
        # Dummies with every terminal on one net carry nothing, as in LVS
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            continue
        if not is_unit(device):
            out.append(mos_line(f"XM{index}", device, device["drain"], device["gate"],
                                device["source"], device["bulk"]))
            continue

        # Varactor units, each with its well and gate resistance
        units = device["w"] / UNIT_W
        if abs(units - round(units)) > 1e-6 or round(units) not in wells:
            raise NetlistError(f"varactor group on {device['drain']}: {units:g} units "
                               f"match no drawn well")
        units = int(round(units))
        well = wells[units]
        if units in seen:
            raise NetlistError(f"two varactor groups of {units} units")
        seen.add(units)
        node = device["drain"]
        if unit_cells is not None:
            unit_cells.append(unit_cell(device, well, units))
        for j in range(units):
            bulk = f"W{well['branch']}_{j}"
            out.append(mos_line(f"XV{well['branch']}_{j}", device, node, device["gate"], node,
                                bulk, share=1.0 / units, w=UNIT_W, ng=UNIT_FINGERS))
            out.append(f"RW{well['branch']}_{j} {bulk} {node} {well['r_unit']:.6g}")
        # Magic books the n-well's area capacitance straight to VSS. The
        # junction from the drawn well, which is larger, takes its place in
        # series with the substrate path.
        to_vss = [c for c in capacitors if {c[1], c[2]} == {node, vss}]
        magic = sum(c[3] for c in to_vss)
        if magic > junction(well):
            raise NetlistError(f"{node}: Magic's {magic * 1e15:.1f} fF to {vss} exceeds the "
                               f"drawn well's junction of {junction(well) * 1e15:.1f} fF")
        capacitors = [c for c in capacitors if c not in to_vss]
        out.append(f"* {node}: {magic * 1e15:.2f} fF of Magic's well capacitance replaced")
        out += well_branch(node, well, vss)

    missing = sorted(set(wells) - seen)
    if missing:
        raise NetlistError(f"no varactor group for the wells of {missing} units")

    for device in rest:
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        out.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {params}")
    for cap_name, a, b, value in capacitors:
        out.append(f"{cap_name} {a} {b} {value:.6g}")
    out += others
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", capacitors


def wiring(capacitors, nodes, vss="VSS"):
    return {node: sum(value for _, a, b, value in capacitors if node in (a, b)) for node in nodes}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--magic", required=True)
    parser.add_argument("--wells", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--units", help="file for one unit of each branch, as extracted")
    args = parser.parse_args()
    unit_cells = []
    try:
        text, capacitors = build(args.magic, args.wells, unit_cells=unit_cells)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())

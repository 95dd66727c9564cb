# ----------------------------------------------------------------------------
# stress_post.py    Oxide, junction and off-switch stress per setting
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

OXIDE_LIMIT = 1.65


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise StressError(f"{path}: cannot read ({error.strerror})") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    body = content[marker + len(b"Binary:\n"):]

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise StressError(f"{path}: unreadable variable line '{line.strip()}'")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header gives no variable or point count") from None
    if fields.get("Flags", "").lower() != "real":
        raise StressError(f"{path}: flags '{fields.get('Flags')}', expected real data")
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variables listed, header says {count}")
    if not names or names[0] != "time":
        raise StressError(f"{path}: first variable is not time")
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} data bytes, expected {8 * count * points}")
    if points < 2:
        raise StressError(f"{path}: fewer than two points")

    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: NaN or infinite value in the data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StressError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Devices from the expanded netlist
# ----------------------------------------------------------------------------
# The input is ngspice's "listing expand", one numbered line per element.
# A kit MOS shows up as n.<path>.nsg13_lv_nmos d g s b <path>:sg13g2_lv_nmos_psp,
# and a plain MOS as m.<path> d g s b model. Polarity comes from the model name.

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


def read_devices(path, top):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"{path}: cannot read ({error.strerror})") from None

    devices = []
    prefix = top.lower() + "."
    for line in lines:
        match = LISTING_LINE.match(line)
        if not match:
            continue
        tokens = match.group(1).lower().split()
        if len(tokens) < 6 or tokens[0][:2] not in ("n.", "m."):
            continue
        model = tokens[5].split(":")[-1]
        if "nmos" in model:
            polarity = "n"
        elif "pmos" in model:
            polarity = "p"
        else:
            continue
        path_parts = tokens[0][2:].split(".")
        if len(path_parts) > 1 and "mos" in path_parts[-1]:
            path_parts = path_parts[:-1]
        name = ".".join(path_parts)
        if not name.startswith(prefix):
            continue
        drain, gate, source, bulk = tokens[1:5]
        devices.append({"name": name, "polarity": polarity, "d": drain, "g": gate,
                        "s": source, "b": bulk})

    if not devices:
        raise StressError(f"{path}: no MOS under {top}")
    return devices


# ----------------------------------------------------------------------------
# Stress figures
# ----------------------------------------------------------------------------

def node_voltage(wave, node, source):
    if node in ("0", "gnd"):
        return np.zeros_like(wave["time"])
    key = f"v({node})"
    if key not in wave:
        raise StressError(f"{source}: node '{node}' is not in the record")
    return wave[key]


def peaks(values, split):
    # Peak over the whole window, then over its two halves for the settling check
    return float(values.max()), float(values[:split].max()), float(values[split:].max())


def stress(wave, devices, vdd, substrate, source):
    time = wave["time"]
    split = int(np.searchsorted(time, (time[0] + time[-1]) / 2))
    if split < 2 or len(time) - split < 2:
        raise StressError(f"{source}: too few points to split the record")

    oxide, junctions, off = [], [], []
    for device in devices:
        v = {terminal: node_voltage(wave, device[terminal], source)
             for terminal in ("d", "g", "s", "b")}
        sign = 1.0 if device["polarity"] == "n" else -1.0

        # oxide: gate against each other terminal
        gate_to = np.maximum.reduce([np.abs(v["g"] - v["s"]), np.abs(v["g"] - v["d"]),
                                     np.abs(v["g"] - v["b"])])
        oxide.append((device["name"], *peaks(gate_to, split)))

        # diffusions against the body: n+ in p is forward when the body is higher
        for terminal in ("d", "s"):
            if terminal == "s" and device["s"] == device["d"]:
                continue
            forward = sign * (v["b"] - v[terminal])
            junctions.append((device[terminal], device["name"], terminal,
                              *peaks(forward, split)))

        # an n-well body against the substrate
        if device["polarity"] == "p":
            well = node_voltage(wave, substrate, source) - v["b"]
            junctions.append((device["b"], device["name"], "well", *peaks(well, split)))

        # off switches: the gate held within half a supply of the body
        if device["d"] != device["s"] and sign * np.mean(v["g"] - v["b"]) < vdd / 2:
            if sign > 0:
                gate_source = v["g"] - np.minimum(v["d"], v["s"])
            else:
                gate_source = np.maximum(v["d"], v["s"]) - v["g"]
            off.append((device["name"], *peaks(gate_source, split)))

    return oxide, junctions, off


def worst(rows, column=1):
    if not rows:
        return None
    return max(rows, key=lambda row: row[column])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def settle(rows, label, first, last):
    # largest change of a peak between the halves, with the item that made it
    if not rows:
        return 0.0, ""
    row = max(rows, key=lambda row: abs(row[last] - row[first]))
    return abs(row[last] - row[first]) * 1e3, f"{label} {row[0]}"


def report(setting, devices, oxide, junctions, off, rfin):
    varactor_nodes = {device["d"] for device in devices if device["d"] == device["s"]}
    varactor_wells = {device["b"] for device in devices if device["d"] == device["s"]}

    print(f"{setting}: oxide, largest of |Vgs|, |Vgd|, |Vgb| (limit {OXIDE_LIMIT:.2f} V)")
    for name, peak, _, _ in sorted(oxide, key=lambda row: -row[1]):
        flag = "  OVER" if peak > OXIDE_LIMIT else ""
        print(f"  {setting}  oxide      {name:36s} {peak:7.3f} V{flag}")

    print(f"{setting}: junction forward bias, worst junction on each node")
    by_node = {}
    for node, name, terminal, peak, first, last in junctions:
        if node not in by_node or peak > by_node[node][2]:
            by_node[node] = (name, terminal, peak)
    for node, (name, terminal, peak) in sorted(by_node.items(), key=lambda item: -item[1][2]):
        print(f"  {setting}  junction   {node:36s} {peak:7.3f} V  ({name} {terminal})")

    print(f"{setting}: off switches, peak gate-source voltage")
    for name, peak, _, _ in sorted(off, key=lambda row: -row[1]):
        print(f"  {setting}  off        {name:36s} {peak:7.3f} V")

    on_rfin = [row for row in junctions if row[0] == rfin]
    on_varactors = [row for row in junctions if row[0] in varactor_nodes
                    or (row[2] == "well" and row[0] in varactor_wells)]
    if not on_rfin:
        raise StressError(f"{setting}: no junction on '{rfin}'")
    if not on_varactors:
        raise StressError(f"{setting}: no varactor node found")
    if not off:
        raise StressError(f"{setting}: no off switch found")

    top_oxide = worst(oxide)
    top_rfin = worst(on_rfin, 3)
    top_varactor = worst(on_varactors, 3)
    top_off = worst(off)
    print(f"{setting}: worst oxide {top_oxide[0]}, on RFIN {top_rfin[1]} {top_rfin[2]}, "
          f"on the varactor nodes {top_varactor[0]}, off switch {top_off[0]}")

    drift, item = max(settle(oxide, "oxide", 2, 3), settle(junctions, "junction", 4, 5),
                      settle(off, "off switch", 2, 3))
    print(f"oxide_{setting}_v = {top_oxide[1]:.4f}")
    print(f"fwd_rfin_{setting}_v = {top_rfin[3]:.4f}")
    print(f"fwd_var_{setting}_v = {top_varactor[3]:.4f}")
    print(f"vgs_off_{setting}_v = {top_off[1]:.4f}")
    print(f"settle_{setting}_mv = {drift:.2f}")
    return top_oxide[1], drift, item


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--settings", nargs="+", default=["s00", "s15", "s30"])
    parser.add_argument("--netlist", default="stress_netlist.txt")
    parser.add_argument("--top", default="xdut")
    parser.add_argument("--rfin", default="rfin")
    parser.add_argument("--substrate", default="0")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--settle-mv", type=float, default=10.0)
    args = parser.parse_args()

    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("stress_post: no --vdd and no SIGNOFF_VDD", file=sys.stderr)
            return 1

    try:
        devices = read_devices(os.path.join(args.dir, args.netlist), args.top)
        highest, unsettled = 0.0, []
        for setting in args.settings:
            path = os.path.join(args.dir, f"stress_{setting}.raw")
            wave = read_raw(path)
            oxide, junctions, off = stress(wave, devices, vdd, args.substrate, path)
            peak, drift, item = report(setting, devices, oxide, junctions, off,
                                       args.rfin.lower())
            highest = max(highest, peak)
            if drift > args.settle_mv:
                unsettled.append(f"{setting} ({item}, {drift:.1f} mV)")
    except StressError as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    print(f"oxide_max_v = {highest:.4f}")
    status = 0
    if unsettled:
        print(f"stress_post: peaks still move by more than {args.settle_mv:g} mV between "
              f"the halves of the record: {', '.join(unsettled)}", file=sys.stderr)
        status = 1
    if highest > OXIDE_LIMIT:
        print(f"stress_post: oxide reaches {highest:.3f} V, over {OXIDE_LIMIT} V",
              file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

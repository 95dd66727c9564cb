# ----------------------------------------------------------------------------
# configs.py    Sign-off configurations for the runs outside CI
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROJECT = "signoff/pirf.toml"
LIMITS = "signoff/pirf.limits.toml"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stress corners hold the highest supply and temperature with typical
# passives. The crossings are the corners of the specification's ranges
# that the five locked corners leave out.

STRESS_CORNERS = [
    {"name": "stress_tt", "process": "tt", "vdd": 1.32, "temp": 85},
    {"name": "stress_ss", "process": "ss", "vdd": 1.32, "temp": 85},
    {"name": "stress_ff", "process": "ff", "vdd": 1.32, "temp": 85},
]
P1DB_CORNER = {"name": "tt", "process": "tt", "vdd": 1.20, "temp": 27}

CROSSING_CORNERS = [
    {"name": "ss_cold_1v32", "process": "ss", "vdd": 1.32, "temp": 0},
    {"name": "ff_hot_1v08",  "process": "ff", "vdd": 1.08, "temp": 85},
    {"name": "ss_pass_bcs",  "process": "ss", "vdd": 1.20, "temp": 27,
     "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "ff_pass_wcs",  "process": "ff", "vdd": 1.20, "temp": 27,
     "res": "wcs", "cap": "wcs", "hbt": "bcs"},
]

P1DB_SETTINGS = [("1g5", "s15", "1.5 GHz"), ("2g0", "s30", "2.0 GHz")]
MISMATCH_FIGURES = [
    ("r_rsil_ohm",     "ohm", "rsil, w 0.5 um, l 54.2 um"),
    ("r_rhigh_ohm",    "ohm", "rhigh, w 0.5 um, l 7.62 um"),
    ("c_cmim_pf",      "pF",  "cap_cmim, 66.7 um square"),
    ("c_varunit_ff",   "fF",  "pirf_varunit at the VTUNE of the 1.0 GHz setting"),
    ("ron_switch_ohm", "ohm", "sg13_lv_nmos switch, w 6.42 um, on"),
]
MISMATCH_SAMPLES = 30
# The blocker levels must match the drives of bench/harmonic.sp.
HARMONIC_LEVELS = [-15, 0]

# Substrate and n-well sweeps of the extracted core. The wiring's substrate
# paths are scaled with the junctions'. The kit gives neither the n-well's
# sheet resistance nor its temperature coefficient, so both are assumed
# (1 kohm/sq in layout/varbank.py, +3000 ppm/K here) and swept.
WELL_TC = 3.0e-3
SUBSTRATE_RUNS = [
    ("substrate_half",   {"substrate": 0.5}),
    ("substrate_double", {"substrate": 2.0}),
    ("substrate_worst",  {"substrate": "worst"}),
    ("nwell_half",       {"well_sheet": 0.5, "well_tc": WELL_TC}),
    ("nwell_double",     {"well_sheet": 2.0, "well_tc": WELL_TC}),
]
# tune and ac at tt and ff_cold; tune alone at the corners with cap wcs,
# where the wells' paths move f_high most
SUBSTRATE_CORNERS = ["tt", "ff_cold", "ss_hot", "ff_hot_cmax"]
SUBSTRATE_ROWS = ["bw_2g0", "bw_1g0", "rl_2g0", "tune_high", "tune_high_wiring"]
MAGIC_NETLIST = "build/extracted/pirf.spice"
RECORDS = "build/gds/pirf.wells"
GDS = "build/gds/pirf.gds"


# ----------------------------------------------------------------------------
# TOML writer
# ----------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table_text(entries):
    width = max((len(key) for key in entries), default=0)
    return "".join(f"{key:<{width}} = {value_text(value)}\n" for key, value in entries.items())


def config_text(header, scalars, tables, arrays):
    parts = ["".join(f"# {line}\n" for line in header), "\n", table_text(scalars)]
    for name, entries in tables.items():
        parts += [f"\n[{name}]\n", table_text(entries)]
    for name, items in arrays.items():
        for entries in items:
            parts += [f"\n[[{name}]]\n", table_text(entries)]
    return "".join(parts)


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def common(project, limits):
    # The [[cell]] entries name the schematic, layout and extracted netlist of
    # the core; without them signoff has no netlist of pirf to simulate.
    scalars = {"kind": limits["kind"], "kit": limits["kit"]}
    tables = {"models": limits["models"], "library": project["library"],
              "spice": project["spice"]}
    cells = project.get("cell", [])
    if not cells:
        raise SystemExit(f"{PROJECT}: no [[cell]] entry")
    return scalars, tables, cells


# ----------------------------------------------------------------------------
# p1db at other settings
# ----------------------------------------------------------------------------
# The copy takes every s00_ parameter and the source frequency from the
# other setting. Each substitution is counted, so that a change in the
# original deck stops the copy instead of leaving it half converted.

def p1db_copy(folder, tag, setting, label):
    source = os.path.join(ROOT, "bench/p1db.sp")
    with open(source) as handle:
        lines = handle.read().split("\n")

    parameters = sum(line.count("s00_") for line in lines)
    tones = sum(1 for line in lines if re.match(r"^VS\s.*\s1e9\)\s*$", line))
    counters = sum(1 for line in lines if line.strip() == "let level = 0")
    if parameters != 11 or tones != 1 or counters != 1:
        raise SystemExit(f"bench/p1db.sp: expected 11 s00_ parameters, one 1e9 source and "
                         f"one level counter, found {parameters}, {tones} and {counters}")

    body = [line.replace("s00_", f"{setting}_") for line in lines[1:]]
    body = [re.sub(r"\s1e9\)\s*$", f" {{{setting}_f0}})", line) if line.startswith("VS")
            else line for line in body]
    title = f"* p1db_{tag}.sp    input compression at the {label} table setting"
    note = ["* Generated by design/configs.py from bench/p1db.sp. Do not edit."]
    path = os.path.join(folder, f"p1db_{tag}.sp")
    write(path, "\n".join([title] + note + body))
    return os.path.relpath(path, ROOT)


def p1db_post(project, freq):
    post = next(bench["post"] for bench in project["bench"] if bench["name"] == "p1db")
    if "--freq 1e9" not in post:
        raise SystemExit(f"{PROJECT}: p1db post '{post}' has no '--freq 1e9'")
    return post.replace("--freq 1e9", f"--freq {freq}")


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def stress_config(folder):
    project, limits = load(PROJECT), load(LIMITS)
    scalars, tables, cells = common(project, limits)
    table = load_table()

    benches = [{"name": "stress", "deck": "bench/stress.sp",
                "post": "python3 bench/stress_post.py", "minutes": 20}]
    for tag, setting, label in P1DB_SETTINGS:
        deck = p1db_copy(folder, tag, setting, label)
        benches.append({"name": f"p1db_{tag}", "deck": deck,
                        "post": p1db_post(project, table[f"{setting}_f0"]), "minutes": 20})

    specs = [{"name": "stress_oxide", "figure": "stress.oxide_max_v", "max": 1.65,
              "unit": "V", "corners": [corner["name"] for corner in STRESS_CORNERS],
              "reason": "the stress budget holds at 1.32 V and 85 C",
              "about": "Peak oxide voltage of every MOS of the filter, -12 dBm at each setting"}]
    for tag, _, label in P1DB_SETTINGS:
        specs.append({"name": f"p1db_{tag}", "figure": f"p1db_{tag}.p1db_dbm", "stretch": True,
                      "unit": "dBm", "corners": ["tt"],
                      "reason": "recorded at the typical corner, no limit of its own",
                      "about": f"Input 1 dB compression at the {label} table setting, recorded"})

    header = [f"pirf_stress.toml    Stress and P1dB runs outside CI",
              f"Generated by design/configs.py from {PROJECT} and {LIMITS}. Do not edit."]
    text = config_text(header, scalars, tables,
                       {"cell": cells, "corner": STRESS_CORNERS + [P1DB_CORNER],
                        "bench": benches, "spec": specs})
    write(os.path.join(folder, "pirf_stress.toml"), text)


def crossings_config(folder):
    project, limits = load(PROJECT), load(LIMITS)
    scalars, tables, cells = common(project, limits)

    # Rows tied to named corners (the typical ones) have no crossing to run at.
    specs = [row for row in limits["spec"] + project.get("spec", []) if "corners" not in row]
    mismatch = {"name": "mismatch_tt", "process": "tt", "vdd": 1.20, "temp": 27}
    # sigma/mean is a ratio, so the rows carry no unit; the figure's unit is
    # named in the words instead.
    for figure, unit, about in MISMATCH_FIGURES:
        specs.append({"name": f"spread_{figure}", "figure": f"mismatch.{figure}",
                      "stretch": True, "samples": MISMATCH_SAMPLES,
                      "statistic": "sigma/mean", "corners": [mismatch["name"]],
                      "reason": "mismatch spread of one device, typical corner",
                      "about": f"Relative sigma (sigma/mean, of a figure in {unit}) of {about}"})

    benches = project["bench"] + [{"name": "mismatch", "deck": "bench/mismatch.sp"}]
    header = [f"pirf_crossings.toml    Crossing corners and device mismatch, outside CI",
              f"Generated by design/configs.py from {PROJECT} and {LIMITS}, with the",
              "crossing corners in place of the locked ones. Do not edit."]
    text = config_text(header, scalars, tables,
                       {"cell": cells, "corner": CROSSING_CORNERS + [mismatch],
                        "bench": benches, "spec": specs})
    write(os.path.join(folder, "pirf_crossings.toml"), text)


def harmonic_config(folder):
    project, limits = load(PROJECT), load(LIMITS)
    scalars, tables, cells = common(project, limits)

    levels = " ".join(f"{level:g}" for level in HARMONIC_LEVELS)
    benches = [{"name": "harmonic", "deck": "bench/harmonic.sp",
                "post": f"python3 bench/harmonic_post.py --wanted-dbm -30 --blocker-dbm {levels}",
                "minutes": 30}]
    specs = []
    for level in HARMONIC_LEVELS:
        name = f"m{-level:g}" if level < 0 else f"{level:g}"
        specs.append({"name": f"h2_in_{name}", "figure": f"harmonic.h2_in_{name}_dbm",
                      "stretch": True, "unit": "dBm", "corners": [P1DB_CORNER["name"]],
                      "reason": "recorded at the typical corner, no limit of its own",
                      "about": f"Input-referred second harmonic of a 0.75 GHz blocker at "
                               f"{level:g} dBm, 1.5 GHz table setting, recorded"})

    header = [f"pirf_harmonic.toml    Blocker second harmonic run outside CI",
              f"Generated by design/configs.py from {PROJECT} and {LIMITS}. Do not edit."]
    text = config_text(header, scalars, tables,
                       {"cell": cells, "corner": [P1DB_CORNER],
                        "bench": benches, "spec": specs})
    write(os.path.join(folder, "pirf_harmonic.toml"), text)


def substrate_configs(folder):
    # One extracted netlist and configuration a sweep point, each judged on
    # the rows that the substrate moves
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import extracted

    project, limits = load(PROJECT), load(LIMITS)
    scalars, tables, cells = common(project, limits)
    corners = [corner for corner in limits["corner"] if corner["name"] in SUBSTRATE_CORNERS]
    specs = [row for row in limits["spec"] + project.get("spec", [])
             if row["name"] in SUBSTRATE_ROWS]
    if len(corners) != len(SUBSTRATE_CORNERS) or len(specs) != len(SUBSTRATE_ROWS):
        raise SystemExit(f"{LIMITS}: corners {SUBSTRATE_CORNERS} or rows {SUBSTRATE_ROWS} missing")
    benches = [bench for bench in project["bench"] if bench["name"] in ("tune", "ac")]

    for name, options in SUBSTRATE_RUNS:
        run = os.path.join(folder, name)
        netlist = os.path.join(run, "pirf_own.spice")
        try:
            text, _ = extracted.build(os.path.join(ROOT, MAGIC_NETLIST),
                                      os.path.join(ROOT, RECORDS), gds=os.path.join(ROOT, GDS),
                                      **options)
        except extracted.NetlistError as error:
            raise SystemExit(f"extracted.py: {error}") from None
        write(netlist, text)
        swept = [dict(cell, extracted=os.path.relpath(netlist, ROOT)) if "extracted" in cell
                 else cell for cell in cells]
        header = [f"pirf_{name}.toml    Substrate sweep point {name}, outside CI",
                  f"Generated by design/configs.py from {PROJECT} and {LIMITS}",
                  f"with the core extracted at {options}. Do not edit."]
        text = config_text(header, {"name": f"pirf_{name}", **scalars}, tables,
                           {"cell": swept, "corner": corners, "bench": benches, "spec": specs})
        write(os.path.join(run, f"pirf_{name}.toml"), text)


def load_table():
    values = {}
    with open(os.path.join(ROOT, "design/table.sp")) as handle:
        for line in handle:
            if line.startswith(".param"):
                for name, value in re.findall(r"(\w+)=(\S+)", line):
                    values[name] = value
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("which", choices=["stress", "crossings", "harmonic", "substrate"])
    parser.add_argument("folder")
    args = parser.parse_args()
    folder = os.path.abspath(args.folder)
    if args.which == "stress":
        stress_config(folder)
    elif args.which == "harmonic":
        harmonic_config(folder)
    elif args.which == "substrate":
        substrate_configs(folder)
    else:
        crossings_config(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())

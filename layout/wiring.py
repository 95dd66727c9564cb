# ============================================================================
# wiring.py    Wiring capacitance over bare substrate, from the GDS
# ============================================================================

from typing import NamedTuple

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================

NWELL     = (31, 0)
ACTIV     = (1, 0)
PSD       = (14, 0)
GATPOLY   = (5, 0)
POLYRES   = (128, 0)
CONT      = (6, 0)
MIM       = (36, 0)
VMIM      = (129, 0)
METALS    = [("metal1", (8, 0)), ("metal2", (10, 0)), ("metal3", (30, 0)),
             ("metal4", (50, 0)), ("metal5", (67, 0)), ("topmetal1", (126, 0)),
             ("topmetal2", (134, 0))]
VIAS      = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXTS     = {(30, 25): "metal3", (30, 2): "metal3", (67, 25): "metal5"}

# ============================================================================
# Capacitance to the substrate (aF/um2, aF/um)
# ============================================================================
# The kit's Magic extraction rules (the nominal variant of the ngspice
# style, defaultareacap and defaultperimeter of each layer), so that the
# split adds up with the wiring capacitance that Magic writes. Gates, resistor
# bodies and MIM plates are left out there as here, because their models
# carry their own.

TO_SUBSTRATE = {
    "poly":      (87.433, 44.537),
    "metal1":    (35.015, 39.585),
    "metal2":    (18.180, 34.798),
    "metal3":    (11.994, 31.352),
    "metal4":    (8.948, 29.083),
    "metal5":    (7.136, 27.527),
    "topmetal1": (5.649, 37.383),
    "topmetal2": (3.233, 31.175),
}

# A fringe counts as bare where the strip outside the edge lies over no
# lower conductor and beside no conductor of its own layer. The strip's
# width is the sidehalo of the same rules. With it the split of the drawn
# core came within 16% of Magic's own, from a run of Magic on a copy whose
# substrate taps had lost their p+ implant, so that the substrate was a net
# of its own.
HALO = 8.0          # um


class WiringError(Exception):
    pass


class Bare(NamedTuple):
    capacitance: float      # F
    area:        float      # um2 over bare substrate
    fringe:      float      # um of edge over bare substrate
    pieces:      list       # boxes (um) where the substrate current enters
    areas:       list       # um2 of each connected piece


# ============================================================================
# Connectivity
# ============================================================================

def flat_layout(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(cell_name):
        raise WiringError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


def connectivity(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(pair, name):
        return l2n.make_polygon_layer(layout.layer(*pair), name)

    nwell = layer(NWELL, "nwell")
    activ = layer(ACTIV, "activ")
    psd = layer(PSD, "psd")
    gatpoly = layer(GATPOLY, "gatpoly")
    polyres = layer(POLYRES, "polyres")
    cont = layer(CONT, "cont")
    mim = layer(MIM, "mim")
    vmim = layer(VMIM, "vmim")
    metals = {name: layer(pair, name) for name, pair in METALS}
    vias = [layer(pair, f"via{n}") for n, pair in enumerate(VIAS)]

    # Resistor bodies and gates split their nets, and the well joins the
    # n+ taps inside it.
    poly = gatpoly - polyres
    diffusion = activ - gatpoly
    ntap = (diffusion & nwell) - psd
    topvia1 = vias[4] - mim
    for name, region in (("poly", poly), ("diffusion", diffusion), ("ntap", ntap),
                         ("topvia1", topvia1)):
        l2n.register(region, name)

    l2n.connect(nwell)
    l2n.connect(nwell, ntap)
    l2n.connect(diffusion)
    l2n.connect(diffusion, cont)
    l2n.connect(poly)
    l2n.connect(poly, cont)
    l2n.connect(cont)
    l2n.connect(mim)
    l2n.connect(mim, vmim)
    l2n.connect(vmim)
    l2n.connect(vmim, metals["topmetal1"])
    stack = list(metals.values())
    for lower, via, upper in zip(stack, [vias[0], vias[1], vias[2], vias[3], topvia1, vias[5]],
                                 stack[1:]):
        l2n.connect(lower)
        l2n.connect(via)
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(stack[-1])
    l2n.connect(cont, stack[0])
    l2n.extract_netlist()

    conductors = {"nwell": nwell, "activ": activ, "gatpoly": gatpoly, "poly": poly, "mim": mim,
                  **metals}
    return l2n, conductors


def flat_regions(layout, cell):
    # The same conductors as plain regions, for the geometry
    def region(pair):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()

    regions = {"nwell": region(NWELL), "activ": region(ACTIV), "psd": region(PSD),
               "gatpoly": region(GATPOLY), "mim": region(MIM)}
    regions["poly"] = regions["gatpoly"] - region(POLYRES)
    regions.update({name: region(pair) for name, pair in METALS})
    return regions


# ============================================================================
# Nets
# ============================================================================
# Named nets are found at their labels, the others at a point of a layer.

def labelled_nets(layout, cell, l2n, conductors):
    found = {}
    for pair, level in TEXTS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
            net = l2n.probe_net(conductors[level], point)
            if net is None:
                raise WiringError(f"label {shape.text_string} at {point} lies on no {level}")
            found.setdefault(shape.text_string, set()).add(net.cluster_id)
    nets = {}
    for name, ids in found.items():
        if len(ids) != 1:
            raise WiringError(f"the labels {name} lie on {len(ids)} nets")
        nets[name] = ids.pop()
    return nets


def net_at(l2n, conductors, level, point):
    net = l2n.probe_net(conductors[level], db.DPoint(*point))
    if net is None:
        raise WiringError(f"no {level} at {point}")
    return net.cluster_id


def net_shapes(l2n, conductors, cluster_id, level):
    circuit = l2n.netlist().top_circuit()
    net = circuit.net_by_cluster_id(cluster_id)
    return l2n.shapes_of_net(net, conductors[level], True).merged()


# ============================================================================
# Bare part of a net
# ============================================================================

def order():
    return ["poly"] + [name for name, _ in METALS]


def bare_part(l2n, conductors, regions, cluster_id, halo=HALO):
    area_total, fringe_total, capacitance = 0.0, 0.0, 0.0
    pieces = db.Region()
    below = regions["nwell"] + regions["activ"]
    for level in order():
        shapes = net_shapes(l2n, conductors, cluster_id, level)
        own = regions["gatpoly"] if level == "poly" else regions[level]
        if level == "poly":
            shapes = shapes - regions["activ"]
        if level == "metal5":
            # the MIM plates' substrate parts belong to the capacitor models
            shapes = shapes - regions["mim"]
        bare = shapes - below
        strip = shapes.edges().extended_out(round(halo * 1000)) - below - own
        area = bare.area() * 1e-6
        fringe = strip.area() * 1e-6 / halo
        per_area, per_edge = TO_SUBSTRATE[level]
        capacitance += (per_area * area + per_edge * fringe) * 1e-18
        area_total += area
        fringe_total += fringe
        pieces += bare + strip

        below = (below + own).merged()
        if level == "metal5":
            below = (below + regions["mim"]).merged()

    boxes = []
    for polygon in pieces.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        boxes.append((box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3))
    areas = [polygon.area() * 1e-6 for polygon in pieces.merged().each()]
    return Bare(capacitance, area_total, fringe_total, boxes, areas)


def substrate_taps(regions):
    # p+ active outside every n-well, in um
    taps = ((regions["activ"] & regions["psd"]) - regions["nwell"]).merged()
    boxes = []
    for polygon in taps.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        boxes.append((box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3))
    return boxes


def bare_wiring(path, cell_name, named, points=None, halo=HALO):
    """Bare parts of the nets named by label, and of those given as a
    (level, (x, y)) point in um; also the substrate tap strips."""
    layout, cell = flat_layout(path, cell_name)
    l2n, conductors = connectivity(layout, cell)
    labels = labelled_nets(layout, cell, l2n, conductors)
    ids = {}
    for name in named:
        if name not in labels:
            raise WiringError(f"{path}: no label {name} in {cell_name}")
        ids[name] = labels[name]
    for name, (level, point) in (points or {}).items():
        ids[name] = net_at(l2n, conductors, level, point)
    if "VSS" in labels:
        ids_vss = labels["VSS"]
        shorted = [name for name, cluster in ids.items() if cluster == ids_vss and name != "VSS"]
        if shorted:
            raise WiringError(f"{path}: {shorted} lie on the VSS net")
    seen = {}
    for name, cluster in ids.items():
        if cluster in seen:
            raise WiringError(f"{path}: {seen[cluster]} and {name} are one net")
        seen[cluster] = name
    regions = flat_regions(layout, cell)
    parts = {name: bare_part(l2n, conductors, regions, cluster, halo) for name, cluster in ids.items()}
    return parts, substrate_taps(regions)


def placement(path, top_name, child_name):
    # Offset (um) of the one unrotated placement of a child cell in the top cell
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(top_name) or not layout.has_cell(child_name):
        raise WiringError(f"{path}: no cell {top_name} or {child_name}")
    child = layout.cell(child_name).cell_index()
    found = [inst for inst in layout.cell(top_name).each_inst() if inst.cell_index == child]
    if len(found) != 1 or found[0].is_regular_array() or not found[0].dcplx_trans.is_unity() and \
            (found[0].dcplx_trans.angle != 0 or found[0].dcplx_trans.is_mirror()):
        raise WiringError(f"{path}: {child_name} must be placed once, unrotated, in {top_name}")
    shift = found[0].dcplx_trans.disp
    return shift.x, shift.y

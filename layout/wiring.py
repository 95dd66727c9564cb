# ============================================================================
# wiring.py    Wiring capacitance over bare substrate, from the GDS
# ============================================================================

import math
from typing import NamedTuple

import klayout.db as db
import numpy as np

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

# Fringe to the substrate: a lower conductor from d1 to d2 outside an edge
# takes the share (2/pi) (atan(d2/h) - atan(d1/h)) of that edge's fringe,
# and a conductor on the same layer takes all that lies beyond it. This is
# Magic's rule within its sidehalo. Magic books the whole share beyond the
# halo to the substrate, more than half of a TopMetal1 fringe, however far
# a shield reaches, so here the rays run on to REACH and the share beyond
# goes with the last step. The rules give no h, so the decay length of
# each layer was fitted to Magic's extraction of a 10 um plate of the layer
# over a shield of 0 and 2 um margin (poly over an n-well). Magic's figures
# for the plate half over a shield and beside a neighbour on its own or a
# lower layer, all within the halo, came out within 0.01% of this rule
# with the halo's cut.
HALO  = 8.0         # um, sidehalo of the same rules
REACH = 40.0        # um
DECAY = {
    "poly":      0.57,
    "metal1":    1.428,
    "metal2":    2.750,
    "metal3":    4.169,
    "metal4":    5.588,
    "metal5":    7.007,
    "topmetal1": 8.852,
    "topmetal2": 15.466,
}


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


# ============================================================================
# Fringe
# ============================================================================
# Each edge is sampled, and a ray from each sample runs out along the edge's
# normal on a raster of the neighbourhood, in fine steps through the halo
# and coarser ones beyond.

PIXEL  = 0.05       # um, raster
SAMPLE = 0.25       # um, along the edges
STEP   = 0.125      # um, along the rays within the halo
COARSE = 0.5        # um, beyond it


def raster(region, left, bottom, shape):
    grid = np.zeros(shape, bool)
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        x0 = max(0, int(math.floor((box.left * 1e-3 - left) / PIXEL + 0.5)))
        x1 = min(shape[1], int(math.floor((box.right * 1e-3 - left) / PIXEL + 0.5)))
        y0 = max(0, int(math.floor((box.bottom * 1e-3 - bottom) / PIXEL + 0.5)))
        y1 = min(shape[0], int(math.floor((box.top * 1e-3 - bottom) / PIXEL + 0.5)))
        grid[y0:y1, x0:x1] = True
    return grid


def edge_samples(shapes):
    # Points just outside each edge (um), their outward normals and lengths
    points, normals, lengths = [], [], []
    for polygon in shapes.each_merged():
        for edge in polygon.each_edge():
            x1, y1, x2, y2 = (value * 1e-3 for value in (edge.x1, edge.y1, edge.x2, edge.y2))
            length = math.hypot(x2 - x1, y2 - y1)
            if length == 0:
                continue
            count = max(1, int(round(length / SAMPLE)))
            # klayout's hulls run clockwise, so the outside lies to the left
            nx, ny = -(y2 - y1) / length, (x2 - x1) / length
            for k in range(count):
                t = (k + 0.5) / count
                points.append((x1 + t * (x2 - x1), y1 + t * (y2 - y1)))
                normals.append((nx, ny))
                lengths.append(length / count)
    return np.array(points).reshape(-1, 2), np.array(normals).reshape(-1, 2), np.array(lengths)


def fringe_length(shapes, lower, others, level):
    # Edge length of the net's shapes whose fringe reaches bare substrate,
    # weighted by the share of the fringe that each step takes (um)
    h = DECAY[level]
    box = shapes.bbox().enlarged(round((REACH + 1.0) * 1000))
    left, bottom = box.left * 1e-3, box.bottom * 1e-3
    shape = (int(math.ceil(box.height() * 1e-3 / PIXEL)), int(math.ceil(box.width() * 1e-3 / PIXEL)))
    window = db.Region(box)
    screens = raster(lower & window, left, bottom, shape)
    stops = raster(others & window, left, bottom, shape)

    points, normals, lengths = edge_samples(shapes)
    if not len(lengths):
        return 0.0
    bounds = np.concatenate([STEP * np.arange(int(round(HALO / STEP)) + 1),
                             HALO + COARSE * np.arange(1, int(round((REACH - HALO) / COARSE)) + 1)])
    steps = (bounds[:-1] + bounds[1:]) / 2
    shares = 2 / math.pi * np.diff(np.arctan(bounds / h))
    beyond = 1 - 2 / math.pi * math.atan(REACH / h)
    xs = points[:, :1] + normals[:, :1] * steps
    ys = points[:, 1:] + normals[:, 1:] * steps
    columns = np.clip(((xs - left) / PIXEL).astype(int), 0, shape[1] - 1)
    rows = np.clip(((ys - bottom) / PIXEL).astype(int), 0, shape[0] - 1)
    ended = np.logical_or.accumulate(stops[rows, columns], axis=1)
    open_steps = ~ended & ~screens[rows, columns]
    reach = open_steps @ shares + beyond * open_steps[:, -1]
    return float(lengths @ reach)


def bare_part(l2n, conductors, regions, cluster_id):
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
        if not shapes.is_empty():
            near = db.Region(shapes.bbox().enlarged(round((REACH + 1.0) * 1000)))
            lower = below & near
            others = own & near
            bare = shapes - below
            fringe = fringe_length(shapes, lower, others, level)
            area = bare.area() * 1e-6
            per_area, per_edge = TO_SUBSTRATE[level]
            capacitance += (per_area * area + per_edge * fringe) * 1e-18
            area_total += area
            fringe_total += fringe
            # the fringe's current enters within about h of the edge
            reach = round(min(DECAY[level], HALO) * 1000)
            pieces += bare + (shapes.edges().extended_out(reach) - lower - others - shapes)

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


def bare_wiring(path, cell_name, named, points=None):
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
    parts = {name: bare_part(l2n, conductors, regions, cluster) for name, cluster in ids.items()}
    return parts, substrate_taps(regions)


def placement(path, top_name, child_name):
    # Offset (um) of the one unrotated placement of a child cell in the top cell
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(top_name) or not layout.has_cell(child_name):
        raise WiringError(f"{path}: no cell {top_name} or {child_name}")
    child = layout.cell(child_name).cell_index()
    found = [inst for inst in layout.cell(top_name).each_inst() if inst.cell_index == child]
    trans = found[0].dcplx_trans if len(found) == 1 else None
    if (trans is None or found[0].is_regular_array() or trans.angle != 0 or trans.is_mirror()
            or trans.mag != 1):
        raise WiringError(f"{path}: {child_name} must be placed once, unrotated, in {top_name}")
    shift = trans.disp
    return shift.x, shift.y

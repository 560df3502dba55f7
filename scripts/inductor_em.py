#!/usr/bin/env python3
"""Two-port S-parameters of a drawn inductor from a Palace driven solve."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time

import gmsh

EPSILON = 1e-4

# Each port's field points from its pin across the gap to its grounded bar:
# the side's outward vector, and Palace's name of that direction
SIDES = {"bottom": (0, -1), "top": (0, 1), "right": (1, 0), "left": (-1, 0)}
DIRECTIONS = {"bottom": "-Y", "top": "+Y", "right": "+X", "left": "-X"}


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--part", required=True, help="shapes of the part, from layout/inductors.py")
    parser.add_argument("--stack", required=True, help="stack heights, from scripts/inductor_em.tcl")
    parser.add_argument("--out", required=True, help="scratch folder of the solve")
    parser.add_argument("--touchstone", required=True, help="S-parameter file to write")
    parser.add_argument("--freqs", required=True,
                        help="frequencies in GHz: a comma list, or START:STOP:STEP")
    parser.add_argument("--adaptive", type=float, default=0.0,
                        help="tolerance of Palace's adaptive sweep (0 solves every frequency)")
    parser.add_argument("--order", type=int, default=2, help="finite element order")
    parser.add_argument("--size", type=float, default=4.0,
                        help="mesh size at the conductors in um")
    parser.add_argument("--edge", type=float, default=2.5,
                        help="mesh size at the conductors' edges in um")
    parser.add_argument("--growth", type=float, default=0.35,
                        help="growth of the mesh size with the distance from the conductors")
    parser.add_argument("--margin", type=float, default=40.0,
                        help="space from the IND marker to the side walls in um")
    parser.add_argument("--air", type=float, default=80.0, help="air over the passivation in um")
    parser.add_argument("--silicon", type=float, default=200.0, help="substrate thickness in um")
    parser.add_argument("--sigma", type=float, default=2.0, help="substrate conductivity in S/m")
    parser.add_argument("--gap", type=float, default=2.0,
                        help="gap of each port to the grounded bar beyond the pins in um")
    parser.add_argument("--full", action="store_true",
                        help="solve the whole of a mirror-symmetric part, not its half twice")
    parser.add_argument("--palace", default="palace", help="Palace launcher")
    parser.add_argument("--members", help="folder for each member's own two-port, for a group's part file")
    args = parser.parse_args(argv)
    if os.sep in args.palace:
        args.palace = os.path.abspath(args.palace)
    try:
        if ":" in args.freqs:
            start, stop, step = (float(value) for value in args.freqs.split(":"))
            count = int(round((stop - start) / step))
            args.freq_list = [start + index * step for index in range(count + 1)]
        else:
            args.freq_list = [float(value) for value in args.freqs.split(",")]
    except ValueError:
        parser.error(f"--freqs {args.freqs} is neither a comma list nor START:STOP:STEP")
    if not args.freq_list or any(f <= 0 for f in args.freq_list) or args.freq_list != sorted(args.freq_list):
        parser.error("--freqs must be positive and ascending")
    return args


def read_json(path, what):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"inductor_em: cannot read the {what} {path}: {error}")


def flat(occ, outline, z):
    points = [occ.addPoint(x, y, z) for x, y in outline]
    lines = [occ.addLine(points[index], points[(index + 1) % len(points)]) for index in range(len(points))]
    return occ.addPlaneSurface([occ.addCurveLoop(lines)])


def prism(occ, outline, bottom, top):
    face = flat(occ, outline, bottom)
    return [tag for dim, tag in occ.extrude([(2, face)], 0, 0, top - bottom) if dim == 3]


def box_of(dim, tag):
    return gmsh.model.getBoundingBox(dim, tag)


def inside(inner, outer):
    return all(inner[axis] >= outer[axis] - EPSILON and inner[axis + 3] <= outer[axis + 3] + EPSILON
               for axis in range(3))


def in_polygon(x, y, outline):
    crossings = 0
    for (x0, y0), (x1, y1) in zip(outline, outline[1:] + outline[:1]):
        if (y0 > y) != (y1 > y) and x < x0 + (y - y0) * (x1 - x0) / (y1 - y0):
            crossings += 1
    return crossings % 2 == 1


def in_window(tag, box, outline, z):
    """A face at the plane's height that lies within the marker's outline."""
    xs = [x for x, _ in outline]
    ys = [y for _, y in outline]
    if not inside(box, (min(xs), min(ys), z, max(xs), max(ys), z)):
        return False
    x, y, _ = gmsh.model.occ.getCenterOfMass(2, tag)
    return in_polygon(x, y, outline)


def guard_boxes(part):
    """Each guard's box x1 y1 x2 y2 from its outline, which must be a rectangle."""
    boxes = []
    for outline in part["shapes"].get("guard", []):
        xs = sorted({round(x, 6) for x, _ in outline})
        ys = sorted({round(y, 6) for _, y in outline})
        if len(outline) != 4 or len(xs) != 2 or len(ys) != 2:
            sys.exit(f"inductor_em: a guard of {part['name']} is no rectangle: {outline}")
        boxes.append((xs[0], ys[0], xs[1], ys[1]))
    return boxes


def build(args, part, stack, mesh_path):
    """Meshes the part in its stack; returns the physical groups by role."""
    occ = gmsh.model.occ
    gmsh.model.add(part["name"])
    tm2, tm1, via = stack["topmetal2"], stack["topmetal1"], stack["topvia2"]
    plane_z = stack["plane"]

    # Domain
    # Each pin ends at a port sheet across a gap to a grounded bar beyond it,
    # below the part for a kit inductor's pins, or above it for a pin on the
    # far end of a strip (side "top").
    marker = part["shapes"].get("ind", [])
    outlines = marker + part["shapes"]["topmetal2"] + part["shapes"].get("topmetal1", []) \
        + part["shapes"].get("guard", [])
    pins = part["pins"]
    if args.half:
        # Mirror plane of the part at x = 0
        pins = [pin for pin in pins if pin["box"][0] > 0]
    sheets, bars, directions = [], [], []
    gap = args.gap
    for pin in pins:
        left, bottom, right, top = pin["box"]
        side = pin.get("side", "bottom")
        if side == "top":
            sheets.append((left, top, right, top + gap))
            bars.append((left - 4.0, top + gap, right + 4.0, top + gap + 4.0))
        elif side == "bottom":
            sheets.append((left, bottom - gap, right, bottom))
            bars.append((left - 4.0, bottom - gap - 4.0, right + 4.0, bottom - gap))
        elif side == "right":
            sheets.append((right, bottom, right + gap, top))
            bars.append((right + gap, bottom - 4.0, right + gap + 4.0, top + 4.0))
        elif side == "left":
            sheets.append((left - gap, bottom, left, top))
            bars.append((left - gap - 4.0, bottom - 4.0, left - gap, top + 4.0))
        else:
            sys.exit(f"inductor_em: pin side {side} is none of bottom, top, left and right")
        directions.append(DIRECTIONS[side])
    if args.half:
        bars = [(0.0, bottom, right, top) for _, bottom, right, top in bars]
    xs = [x for outline in outlines for x, _ in outline] + [x for bar in bars for x in (bar[0], bar[2])]
    ys = [y for outline in outlines for _, y in outline] + [y for bar in bars for y in (bar[1], bar[3])]
    xmin, xmax = min(xs) - args.margin, max(xs) + args.margin
    ymin, ymax = min(ys) - args.margin, max(ys) + args.margin
    if args.half:
        xmin = 0.0
    layers = stack["dielectrics"]
    ztop = layers[-1][1] + args.air
    zbottom = -args.silicon
    slabs = [(zbottom, 0.0, "silicon")] + [(lower, upper, f"dielectric{index}")
                                            for index, (lower, upper, _) in enumerate(layers)]
    slabs[-1] = (slabs[-1][0], ztop, slabs[-1][2])
    volumes = [occ.addBox(xmin, ymin, lower, xmax - xmin, ymax - ymin, upper - lower)
               for lower, upper, _ in slabs]

    # Conductors, removed from the mesh and given a surface impedance
    metal = []
    for outline in part["shapes"]["topmetal2"]:
        metal += prism(occ, outline, tm2["bottom"], tm2["top"])
    for outline in part["shapes"].get("topmetal1", []):
        metal += prism(occ, outline, tm1["bottom"], tm1["top"])
    for outline in part["shapes"].get("topvia2", []):
        metal += prism(occ, outline, via["bottom"], via["top"])
    if args.half:
        keep = occ.addBox(0, ymin, zbottom, xmax, ymax - ymin, ztop - zbottom)
        metal = [tag for _, tag in occ.intersect([(3, tag) for tag in metal], [(3, keep)])[0]]

    # Grounded bars, joined to the plane
    pin_layer = stack[pins[0]["layer"]]
    bar_solids = [occ.addBox(left, bottom, plane_z, right - left, top - bottom, pin_layer["top"] - plane_z)
                  for left, bottom, right, top in bars]
    if len(bar_solids) > 1:
        bar_solids = [tag for _, tag in occ.fuse([(3, bar_solids[0])], [(3, tag) for tag in bar_solids[1:]])[0]]

    # Guards, vss walls of the whole via stack from the plane to TopMetal2
    guard_solids = []
    for left, bottom, right, top in guard_boxes(part):
        if args.half and left < 0 < right:
            sys.exit("inductor_em: a guard lies across the mirror plane")
        if args.half and right <= 0:
            continue
        guard_solids.append(occ.addBox(left, bottom, plane_z, right - left, top - bottom, tm2["top"] - plane_z))

    # Metal1 plane, open under the IND marker, and the port sheets
    plane = occ.addRectangle(xmin, ymin, plane_z, xmax - xmin, ymax - ymin)
    for outline in marker:
        hole = flat(occ, outline, plane_z)
        plane = occ.cut([(2, plane)], [(2, hole)])[0][0][1]
    port_z = (pin_layer["bottom"] + pin_layer["top"]) / 2
    ports = [occ.addRectangle(left, bottom, port_z, right - left, top - bottom)
             for left, bottom, right, top in sheets]
    occ.synchronize()

    solids = [(3, tag) for tag in metal + bar_solids + guard_solids]
    occ.cut([(3, tag) for tag in volumes], solids, removeTool=False)
    occ.synchronize()
    bar_boxes = [box_of(3, tag) for tag in bar_solids + guard_solids]
    guard_faces = []
    occ.remove(solids, recursive=False)
    occ.synchronize()
    occ.fragment(gmsh.model.getEntities(3), [(2, plane)] + [(2, tag) for tag in ports])
    occ.synchronize()

    # Volumes by slab
    groups = {"materials": []}
    for index, (lower, upper, name) in enumerate(slabs):
        tags = [tag for _, tag in gmsh.model.getEntities(3)
                if box_of(3, tag)[2] > lower - EPSILON and box_of(3, tag)[5] < upper + EPSILON]
        if not tags:
            sys.exit(f"inductor_em: slab {name} has no volume")
        attribute = gmsh.model.addPhysicalGroup(3, tags)
        eps = 11.9 if name == "silicon" else layers[index - 1][2]
        groups["materials"].append({"Attributes": [attribute], "Permittivity": eps,
                                    **({"Conductivity": args.sigma} if name == "silicon" else {})})

    # Surfaces by role
    # A face with one volume beside it bounds the domain or a conductor. The
    # port sheets lie inside a volume, and a face with no volume beside it is
    # a conductor's section in the mirror plane.
    outer = (xmin, ymin, zbottom, xmax, ymax, ztop)
    roles = {"topmetal2": [], "topmetal1": [], "topvia2": [], "pec": [], "absorbing": [], "mirror": []}
    port_tags = [[] for _ in pins]
    for _, tag in gmsh.model.getEntities(2):
        box = box_of(2, tag)
        sides = len(gmsh.model.getAdjacencies(2, tag)[0])
        on_wall = any(abs(box[axis] - outer[axis]) < EPSILON and abs(box[axis + 3] - outer[axis]) < EPSILON
                      or abs(box[axis] - outer[axis + 3]) < EPSILON
                      and abs(box[axis + 3] - outer[axis + 3]) < EPSILON for axis in range(3))
        sheet = [index for index, (left, bottom, right, top) in enumerate(sheets)
                 if inside(box, (left, bottom, port_z, right, top, port_z))]
        if sheet:
            port_tags[sheet[0]].append(tag)
        elif sides == 0:
            continue
        elif abs(box[2] - plane_z) < EPSILON and abs(box[5] - plane_z) < EPSILON:
            # The window under a marker is a face of the plane's height too,
            # shared by the slabs above and below it, and must stay open
            if not any(in_window(tag, box, outline, plane_z) for outline in marker):
                roles["pec"].append(tag)
        elif args.half and abs(box[0]) < EPSILON and abs(box[3]) < EPSILON:
            roles["mirror"].append(tag)
        elif on_wall:
            roles["pec" if box[5] < plane_z + EPSILON else "absorbing"].append(tag)
        elif sides == 2:
            continue
        elif any(inside(box, bar_box) for bar_box in bar_boxes):
            roles["pec"].append(tag)
            if any(inside(box, bar_box) for bar_box in bar_boxes[len(bar_solids):]):
                guard_faces.append(tag)
        else:
            for name, limits in (("topmetal2", tm2), ("topmetal1", tm1), ("topvia2", via)):
                if box[2] > limits["bottom"] - EPSILON and box[5] < limits["top"] + EPSILON:
                    roles[name].append(tag)
                    break
            else:
                sys.exit(f"inductor_em: conductor face {tag} lies in no metal layer")
    if any(not tags for tags in port_tags) or not roles["topmetal2"] or not roles["pec"] \
            or args.half and not roles["mirror"]:
        sys.exit("inductor_em: the ports, the conductors or the ground were not found in the mesh")
    for role, tags in roles.items():
        groups[role] = gmsh.model.addPhysicalGroup(2, tags) if tags else None
    groups["ports"] = [gmsh.model.addPhysicalGroup(2, tags) for tags in port_tags]
    groups["directions"] = directions

    # Mesh size, fine at the conductors and graded out
    conductor_faces = roles["topmetal2"] + roles["topmetal1"] + roles["topvia2"]
    fields = gmsh.model.mesh.field
    distance = fields.add("Distance")
    fields.setNumbers(distance, "SurfacesList", conductor_faces + guard_faces
                      + [tag for tags in port_tags for tag in tags])
    fields.setNumber(distance, "Sampling", 20)
    size = fields.add("MathEval")
    fields.setString(size, "F", f"Min({args.size} + {args.growth} * F{distance}, 40)")

    # The charge crowds to the conductors' edges, so they get a finer size
    edges = sorted({abs(curve) for face in conductor_faces
                    for curve in gmsh.model.getAdjacencies(2, face)[1]})
    edge_distance = fields.add("Distance")
    fields.setNumbers(edge_distance, "CurvesList", edges)
    fields.setNumber(edge_distance, "Sampling", 20)
    edge_size = fields.add("MathEval")
    fields.setString(edge_size, "F", f"{args.edge} + {args.growth} * F{edge_distance}")
    smallest = fields.add("Min")
    fields.setNumbers(smallest, "FieldsList", [size, edge_size])
    fields.setAsBackgroundMesh(smallest)
    gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
    gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
    gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)
    gmsh.option.setNumber("Mesh.Algorithm3D", 10)
    gmsh.model.mesh.generate(3)
    groups["tetrahedra"] = len(gmsh.model.mesh.getElementsByType(4)[0])
    groups["guards"] = len(guard_solids)
    gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
    gmsh.write(mesh_path)
    gmsh.model.remove()
    with open(os.path.join(os.path.dirname(mesh_path), "groups.json"), "w") as handle:
        json.dump({"pec": groups["pec"], "mirror": groups["mirror"]}, handle)
    return groups


def window_faults(mesh_path, pec, markers):
    """Centroids of the PEC triangles over the substrate that lie inside a marker.

    The substrate's backside contact, 200 um down, lies under every part and
    is left out."""
    gmsh.model.add("readback")
    gmsh.merge(mesh_path)
    faults = []
    coordinates = {}
    tags, points, _ = gmsh.model.mesh.getNodes()
    for index, tag in enumerate(tags):
        coordinates[tag] = points[3 * index:3 * index + 3]
    for entity in gmsh.model.getEntitiesForPhysicalGroup(2, pec):
        types, _, nodes = gmsh.model.mesh.getElements(2, entity)
        for kind, corners in zip(types, nodes):
            if kind != 2:
                continue
            for first in range(0, len(corners), 3):
                x, y, z = (sum(coordinates[corners[first + k]][axis] for k in range(3)) / 3 for axis in range(3))
                if z > -EPSILON and any(in_polygon(x, y, outline) for outline in markers):
                    faults.append((x, y))
    gmsh.model.remove()
    return faults


def log_fault(path):
    """Why a Palace log's driven solves cannot be trusted, or None.

    Each frequency of each excitation starts a line "It k/n:" and is followed
    by one line of its GMRES solve, which must say that it converged. The PCG
    solves of the error estimate that follow it are cut to ten iterations and
    do not touch the fields, so their warnings are not read.
    """
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        return f"no Palace log: {error}"
    steps = 0
    solved = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("It ") and "/" in text.split(":")[0]:
            steps += 1
        elif text.startswith("GMRES solver"):
            if not text.startswith("GMRES solver converged in "):
                return f"{path} line {number}: {text}"
            solved += 1
    if steps == 0:
        return f"{path} holds no driven solve"
    if solved != steps:
        return f"{path} holds {steps} driven solves and {solved} converged GMRES solves"
    return None


def log_main(argv):
    parser = argparse.ArgumentParser(description="Checks that every driven solve of a Palace log converged.")
    parser.add_argument("--log", required=True, help="palace.log of a solve")
    args = parser.parse_args(argv)
    fault = log_fault(args.log)
    if fault:
        sys.exit(f"inductor_em: {fault}")
    print(f"inductor_em: every driven solve of {args.log} converged")


def window_main(argv):
    parser = argparse.ArgumentParser(description="Reads a solve's mesh back and lists PEC inside the IND marker.")
    parser.add_argument("--part", required=True, help="shapes of the part, from layout/inductors.py")
    parser.add_argument("--mesh", required=True, help="part.msh of the solve")
    args = parser.parse_args(argv)
    part = read_json(args.part, "part")
    groups = read_json(os.path.join(os.path.dirname(args.mesh), "groups.json"), "mesh groups")
    markers = part["shapes"].get("ind", [])
    if not markers:
        print(f"inductor_em: {part['name']} has no IND marker, so it runs over the vss plane")
        return
    gmsh.initialize(["gmsh", "-nt", "1"])
    gmsh.option.setNumber("General.Terminal", 0)
    try:
        faults = window_faults(args.mesh, groups["pec"], markers)
    except Exception as error:
        sys.exit(f"inductor_em: cannot read the mesh {args.mesh}: {error}")
    finally:
        gmsh.finalize()
    if faults:
        x, y = faults[0]
        sys.exit(f"inductor_em: {len(faults)} PEC triangles inside the IND marker, the first at ({x:.1f}, {y:.1f}) um")
    print(f"inductor_em: no PEC triangle inside the IND marker of {part['name']}")


def config(args, mesh, groups, stack, mirror=None):
    conductivity = []
    for role in ("topmetal2", "topmetal1", "topvia2"):
        if groups[role] is None:
            continue
        layer = stack[role]
        # Each face carries half the conductor, so the two faces of a strip
        # add up to its sheet resistance at DC and to two skins at 40 GHz.
        # Palace takes the thickness in mesh units (um here).
        conductivity.append({"Attributes": [groups[role]], "Conductivity": layer["sigma"],
                             "Thickness": layer["thickness"] / 2})
    boundaries = {
        "PEC": {"Attributes": [groups["pec"]] + ([groups["mirror"]] if mirror == "odd" else [])},
        "Absorbing": {"Attributes": [groups["absorbing"]], "Order": 1},
        "Conductivity": conductivity,
        "LumpedPort": [{"Index": index + 1, "R": 50.0, "Direction": direction, "Excitation": index + 1,
                        "Attributes": [attribute]}
                       for index, (attribute, direction) in enumerate(zip(groups["ports"], groups["directions"]))],
    }
    if mirror == "even":
        boundaries["PMC"] = {"Attributes": [groups["mirror"]]}
    return {
        "Problem": {"Type": "Driven", "Verbose": 1, "Output": "postpro"},
        "Model": {"Mesh": os.path.abspath(mesh), "L0": 1.0e-6},
        "Domains": {"Materials": groups["materials"]},
        "Boundaries": boundaries,
        "Solver": {"Order": args.order, "Device": "CPU",
                   "Driven": {"Samples": [{"Type": "Point", "Freq": args.freq_list}],
                              "AdaptiveTol": args.adaptive},
                   # The lossy substrate and the metal's surface impedance stall
                   # GMRES under the default multigrid (over 300 s for a residual
                   # of 1e-1), so the whole complex system is factored instead.
                   "Linear": {"Type": "MUMPS", "KSPType": "GMRES", "Tol": 1.0e-8, "MaxIts": 20,
                              "MGMaxLevels": 1, "ComplexCoarseSolve": True,
                              "EstimatorTol": 1.0e-2, "EstimatorMaxIts": 10}},
    }


def run(args, folder, settings):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "config.json"), "w") as handle:
        json.dump(settings, handle, indent=1)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "palace.log"), "w") as log:
        status = subprocess.run([args.palace, "-np", "1", "config.json"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        sys.exit(f"inductor_em: palace failed in {folder} (exit {status}), see palace.log")
    fault = log_fault(os.path.join(folder, "palace.log"))
    if fault:
        sys.exit(f"inductor_em: {fault}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), after.ru_maxrss / 1024.0


def read_s(folder, count):
    table = os.path.join(folder, "postpro", "port-S.csv")
    try:
        with open(table) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        sys.exit(f"inductor_em: no S-parameters: {error}")
    header = [name.strip() for name in lines[0].split(",")]
    rows = {}
    for line in lines[1:]:
        values = [float(value) for value in line.split(",")]
        rows.setdefault(values[0], {}).update(zip(header[1:], values[1:]))
    result = []
    for freq in sorted(rows):
        row = rows[freq]
        matrix = {}
        for i in range(1, count + 1):
            for j in range(1, count + 1):
                magnitude = [value for name, value in row.items() if name.startswith(f"|S[{i}][{j}]|")]
                phase = [value for name, value in row.items() if name.startswith(f"arg(S[{i}][{j}])")]
                if len(magnitude) != 1 or len(phase) != 1:
                    sys.exit(f"inductor_em: {table} has no S[{i}][{j}] at {freq} GHz")
                gain = 10 ** (magnitude[0] / 20)
                angle = math.radians(phase[0])
                matrix[(i, j)] = complex(gain * math.cos(angle), gain * math.sin(angle))
        result.append((freq, matrix))
    return result


def symmetric(part):
    boxes = {tuple(round(value, 3) for value in pin["box"]) for pin in part["pins"]}
    if any(left < 0 < right for left, _, right, _ in boxes) or \
            boxes != {(-right, bottom, -left, top) for left, bottom, right, top in boxes}:
        return False
    for layer in ("topmetal2", "topmetal1", "topvia2", "guard"):
        points = {(round(x, 3), round(y, 3)) for outline in part["shapes"].get(layer, []) for x, y in outline}
        if points != {(round(-x, 3), y) for x, y in points}:
            return False
    return True


def s_of_y(y11, y12):
    """S-parameters of a symmetric two-port in 50 ohm."""
    y11, y12 = y11 * 50.0, y12 * 50.0
    determinant = (1 + y11) ** 2 - y12 ** 2
    s11 = ((1 - y11) * (1 + y11) + y12 ** 2) / determinant
    s21 = -2 * y12 / determinant
    return {(1, 1): s11, (2, 2): s11, (1, 2): s21, (2, 1): s21}


def invert(matrix):
    """Inverse of a square complex matrix by Gauss-Jordan with row pivoting."""
    size = len(matrix)
    work = [list(row) + [1.0 if column == index else 0.0 for column in range(size)]
            for index, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if abs(work[pivot][column]) == 0.0:
            sys.exit("inductor_em: a port matrix is singular")
        work[column], work[pivot] = work[pivot], work[column]
        scale = work[column][column]
        work[column] = [value / scale for value in work[column]]
        for row in range(size):
            if row != column and work[row][column] != 0.0:
                factor = work[row][column]
                work[row] = [value - factor * lead for value, lead in zip(work[row], work[column])]
    return [row[size:] for row in work]


def product(first, second):
    return [[sum(first[row][k] * second[k][column] for k in range(len(second)))
             for column in range(len(second[0]))] for row in range(len(first))]


def identity_plus(matrix, sign):
    return [[(1.0 if row == column else 0.0) + sign * value for column, value in enumerate(line)]
            for row, line in enumerate(matrix)]


def admittance_of(scattering):
    """Y = (I - S)(I + S)^-1 / Z0 of an S matrix in 50 ohm."""
    y = product(identity_plus(scattering, -1.0), invert(identity_plus(scattering, 1.0)))
    return [[value / 50.0 for value in row] for row in y]


def scattering_of(admittance):
    """S = (I - Z0 Y)(I + Z0 Y)^-1."""
    scaled = [[value * 50.0 for value in row] for row in admittance]
    return product(identity_plus(scaled, -1.0), invert(identity_plus(scaled, 1.0)))


def impedance_of(scattering):
    return invert(admittance_of(scattering))


def member_ports(matrix, ports):
    """A member's own two-port with every other pin of the group left open."""
    impedance = impedance_of(matrix)
    own = [[impedance[row][column] for column in ports] for row in ports]
    return scattering_of(invert(own))


def coupling(matrix, first, second):
    """k of two members from their loop impedances, pins in the order of each member."""
    impedance = impedance_of(matrix)

    def loop(a, b):
        return impedance[a[0]][b[0]] - impedance[a[0]][b[1]] - impedance[a[1]][b[0]] + impedance[a[1]][b[1]]
    own_first, own_second = loop(first, first).imag, loop(second, second).imag
    if own_first <= 0 or own_second <= 0:
        return None
    return loop(first, second).imag / math.sqrt(own_first * own_second)


def rotate(point, degrees):
    x, y = point
    return {0: (x, y), 90: (-y, x), 180: (-x, -y), 270: (y, -x)}[degrees]


def compose(name, members):
    """One part file of several parts, each turned and moved to its place."""
    group = {"name": name, "cell": name, "pins": [], "shapes": {}, "members": []}
    for member_name, path, x, y, degrees in members:
        part = read_json(path, "part")
        if member_name != part["name"]:
            sys.exit(f"inductor_em: {path} holds part {part['name']}, not {member_name}")
        if degrees not in (0, 90, 180, 270):
            sys.exit(f"inductor_em: {member_name} is turned by {degrees} degrees, not a multiple of 90")

        def place(point):
            turned = rotate(point, degrees)
            return [round(turned[0] + x, 6), round(turned[1] + y, 6)]
        for layer, outlines in part["shapes"].items():
            group["shapes"].setdefault(layer, []).extend([[place(point) for point in outline] for outline in outlines])
        first = len(group["pins"])
        for pin in part["pins"]:
            left, bottom, right, top = pin["box"]
            corners = [place((left, bottom)), place((right, top))]
            side = rotate(SIDES[pin.get("side", "bottom")], degrees)
            group["pins"].append(dict(pin, box=[min(c[0] for c in corners), min(c[1] for c in corners),
                                                max(c[0] for c in corners), max(c[1] for c in corners)],
                                      side=next(key for key, value in SIDES.items() if value == side)))
        guards = []
        for left, bottom, right, top in guard_boxes(part):
            corners = [place((left, bottom)), place((right, top))]
            guards.append([min(c[0] for c in corners), min(c[1] for c in corners),
                           max(c[0] for c in corners), max(c[1] for c in corners)])
        group["members"].append({key: part.get(key, 0) for key in ("name", "cell", "w", "s", "d", "turns", "lead")}
                                | {"pins": [first, first + 1], "place": [x, y, degrees], "guards": guards})
    return group


def guard_main(argv):
    parser = argparse.ArgumentParser(description="Writes a part file with vss guards beside the part.")
    parser.add_argument("--part", required=True, help="shapes of the part, from layout/inductors.py")
    parser.add_argument("--out", required=True, help="part file to write")
    parser.add_argument("--box", nargs=4, action="append", required=True, metavar=("X1", "Y1", "X2", "Y2"),
                        help="a guard in the part's frame, um")
    args = parser.parse_args(argv)
    try:
        boxes = [[float(value) for value in box] for box in args.box]
    except ValueError:
        parser.error("a guard's corner is not a number")
    part = read_json(args.part, "part")
    if part["shapes"].get("guard"):
        sys.exit(f"inductor_em: {args.part} has its guards already")
    outlines = []
    for x1, y1, x2, y2 in boxes:
        if x2 <= x1 or y2 <= y1:
            sys.exit(f"inductor_em: the guard {x1:g} {y1:g} {x2:g} {y2:g} is empty")
        outlines.append([[x1, y1], [x2, y1], [x2, y2], [x1, y2]])
    part["shapes"]["guard"] = outlines
    with open(args.out, "w") as handle:
        json.dump(part, handle, indent=1)


def group_main(argv):
    parser = argparse.ArgumentParser(description="Places parts in one part file, to be solved together.")
    parser.add_argument("--name", required=True, help="name of the group")
    parser.add_argument("--out", required=True, help="part file to write")
    parser.add_argument("--member", nargs=5, action="append", required=True,
                        metavar=("NAME", "PART", "X", "Y", "DEGREES"),
                        help="a part, its file and its place: origin in um and counterclockwise turn")
    args = parser.parse_args(argv)
    try:
        members = [(name, path, float(x), float(y), int(degrees)) for name, path, x, y, degrees in args.member]
    except ValueError:
        parser.error("a member's place is not a number")
    with open(args.out, "w") as handle:
        json.dump(compose(args.name, members), handle, indent=1)


def main(argv):
    args = parse_args(argv)
    part = read_json(args.part, "part")
    stack = read_json(args.stack, "stack")
    # A part that is its own mirror image in x = 0 is solved as its half at
    # x > 0, once with the mirror plane PMC (both pins driven alike) and once
    # PEC (driven in opposition), at about a third of the cost of the whole.
    args.half = not args.full and symmetric(part)
    if "members" in part and not args.members:
        sys.exit("inductor_em: a group's part file needs --members, the folder for each member's two-port")
    os.makedirs(args.out, exist_ok=True)
    mesh = os.path.join(args.out, "part.msh")
    started = time.time()
    gmsh.initialize(["gmsh", "-nt", "1"])
    gmsh.option.setNumber("General.Terminal", 0)
    gmsh.option.setNumber("General.NumThreads", 1)
    try:
        groups = build(args, part, stack, mesh)
    finally:
        gmsh.finalize()
    mesh_seconds = time.time() - started
    if args.half:
        # Even and odd halves: Y11 + Y12 and Y11 - Y12 of the whole part
        cpu, memory, halves = 0.0, 0.0, {}
        for mirror in ("even", "odd"):
            folder = os.path.join(args.out, mirror)
            seconds, peak = run(args, folder, config(args, mesh, groups, stack, mirror))
            cpu, memory = cpu + seconds, max(memory, peak)
            halves[mirror] = read_s(folder, 1)
        data = []
        for (freq, even), (_, odd) in zip(halves["even"], halves["odd"]):
            admittance = {name: (1 - value[(1, 1)]) / (1 + value[(1, 1)]) / 50.0
                          for name, value in (("even", even), ("odd", odd))}
            y11 = (admittance["even"] + admittance["odd"]) / 2
            y12 = (admittance["even"] - admittance["odd"]) / 2
            data.append((freq, s_of_y(y11, y12)))
    else:
        cpu, memory = run(args, args.out, config(args, mesh, groups, stack))
        data = read_s(args.out, len(part["pins"]))
    if [round(freq, 6) for freq, _ in data] != [round(freq, 6) for freq in args.freq_list]:
        sys.exit(f"inductor_em: palace gave {len(data)} frequencies, not the {len(args.freq_list)} asked")
    mesh_line = (f"! mesh {groups['tetrahedra']} tetrahedra, size {args.size} um, edges {args.edge} um, "
                 f"growth {args.growth}, order {args.order}, adaptive {args.adaptive}"
                 f"{', mirrored half' if args.half else ''}")
    common = [mesh_line, f"! substrate {args.silicon} um at {args.sigma} S/m, port gap {args.gap} um",
              f"! cpu {cpu:.1f} s palace, {mesh_seconds:.1f} s mesh, peak {memory:.0f} MB"]
    source = f"! Generated by scripts/inductor_em.py from {os.path.basename(args.part)}; do not edit"
    count = len(part["pins"])
    ports = " ".join(f"{index + 1} {pin['node']}" for index, pin in enumerate(part["pins"]))
    if "members" in part:
        lines = [source, f"! group {part['name']} of " + ", ".join(member["name"] for member in part["members"]),
                 f"! ports {ports}, each against vss"] + place_lines(part) + common
        write_touchstone(args.touchstone, lines, data, count)
        summary = write_members(args, part, data, source, common)
    else:
        lines = [source, f"! part {part['name']} cell {part['cell']} w {part['w']} s {part['s']} d {part['d']} "
                 f"turns {part['turns']} lead {part.get('lead', 0)}"] + guard_lines(part) \
            + [f"! ports {ports}, each against vss"] + common
        write_touchstone(args.touchstone, lines, data, count)
        summary = ""
    print(f"inductor_em: {part['name']} {groups['tetrahedra']} tetrahedra, {len(data)} frequencies, "
          f"{cpu:.1f} s cpu, {memory:.0f} MB{summary}")


def place_lines(group):
    """Each member's place and drawing, by which a reader tells a stale solve."""
    lines = []
    for member in group["members"]:
        lines.append(f"! place {member['name']} at {member['place'][0]:g} {member['place'][1]:g} "
                     f"turned {member['place'][2]}, drawn w {member['w']} s {member['s']} d {member['d']} "
                     f"turns {member['turns']} lead {member['lead']}")
        lines += [f"! guard of {member['name']} at " + " ".join(f"{value:g}" for value in box)
                  for box in member.get("guards", [])]
    return lines


def guard_lines(part):
    """A lone part's guards, in its own frame."""
    return ["! guard at " + " ".join(f"{value:g}" for value in box) + ", the part's frame"
            for box in guard_boxes(part)]


def write_touchstone(path, header, data, count):
    """Touchstone 1.1: a two-port on one line a frequency, larger ones a matrix row a line."""
    lines = header + ["# GHz S RI R 50"]
    if count == 2:
        keys = [[(1, 1), (2, 1), (1, 2), (2, 2)]]
    else:
        keys = [[(row, column) for column in range(1, count + 1)] for row in range(1, count + 1)]
    for freq, matrix in data:
        for index, row in enumerate(keys):
            values = " ".join(f"{matrix[key].real:.8e} {matrix[key].imag:.8e}" for key in row)
            lines.append((f"{freq:g} " if index == 0 else "  ") + values)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_members(args, part, data, source, common):
    """Each member's own two-port, written beside the group's file."""
    count = len(part["pins"])
    members = part["members"]
    fulls = [(freq, [[matrix[(row + 1, column + 1)] for column in range(count)] for row in range(count)])
             for freq, matrix in data]
    couplings = {}
    for freq, full in fulls:
        for index, first in enumerate(members):
            for second in members[index + 1:]:
                couplings.setdefault((first["name"], second["name"]), []).append(
                    (freq, coupling(full, first["pins"], second["pins"])))
    notes = []
    for (first, second), values in couplings.items():
        shown = ", ".join(f"{value:+.6f} at {freq:g} GHz" for freq, value in values
                          if value is not None and freq in (values[0][0], 40.0))
        notes.append(f"! k of {first} and {second}, each from its first pin to its second: {shown}")
    for member in members:
        others = [other["name"] for other in members if other is not member]
        reduced = []
        for freq, full in fulls:
            two = member_ports(full, member["pins"])
            reduced.append((freq, {(row + 1, column + 1): two[row][column] for row in range(2) for column in range(2)}))
        pins = [part["pins"][index] for index in member["pins"]]
        lines = [source, f"! part {member['name']} cell {member['cell']} w {member['w']} s {member['s']} "
                 f"d {member['d']} turns {member['turns']} lead {member['lead']}",
                 f"! ports 1 {pins[0]['node']} 2 {pins[1]['node']}, each against vss",
                 f"! solved in one domain with {', '.join(others)} at the floor plan's places, their pins open"]
        lines += notes + common
        write_touchstone(os.path.join(args.members, f"{member['name']}.s2p"), lines, reduced, 2)
    return "".join(f"; {line[2:]}" for line in notes)


if __name__ == "__main__":
    if sys.argv[1:2] == ["window"]:
        window_main(sys.argv[2:])
    elif sys.argv[1:2] == ["log"]:
        log_main(sys.argv[2:])
    elif sys.argv[1:2] == ["group"]:
        group_main(sys.argv[2:])
    elif sys.argv[1:2] == ["guard"]:
        guard_main(sys.argv[2:])
    else:
        main(sys.argv[1:])

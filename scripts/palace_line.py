#!/usr/bin/env python3
"""Capacitance per length of a microstrip cross-section, from two Palace solves."""

import argparse
import json
import os
import subprocess
import sys

import gmsh

SLAB_UM = 5.0


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="scratch folder of the solves")
    parser.add_argument("--width", type=float, required=True, help="strip width in um")
    parser.add_argument("--bottom", type=float, required=True,
                        help="strip bottom over the ground plane in um")
    parser.add_argument("--thickness", type=float, required=True, help="strip thickness in um")
    parser.add_argument("--layer", nargs=3, type=float, action="append", required=True,
                        metavar=("BOTTOM", "TOP", "EPS"),
                        help="dielectric layer in um from the ground plane, lowest first")
    parser.add_argument("--span", type=float, help="half width of the section in um")
    parser.add_argument("--top", type=float, help="top of the section in um")
    parser.add_argument("--divisions", type=float, default=6.0,
                        help="mesh cells across the strip's smaller side")
    parser.add_argument("--growth", type=float, default=0.3,
                        help="growth of the mesh size with the distance from the strip")
    parser.add_argument("--palace", default="palace", help="Palace launcher")
    args = parser.parse_args(argv)

    layers = args.layer
    if not layers or layers[0][0] != 0.0:
        parser.error("the lowest layer must start on the ground plane")
    for lower, upper in zip(layers, layers[1:]):
        if abs(lower[1] - upper[0]) > 1e-9:
            parser.error(f"layers {lower} and {upper} do not meet")
    for bottom, top, eps in layers:
        if top <= bottom or eps < 1.0:
            parser.error(f"layer {bottom} {top} {eps} is not a dielectric layer")
    # Neighbours of one permittivity are one layer, to keep the mesh small
    merged = [list(layers[0])]
    for bottom, top, eps in layers[1:]:
        if eps == merged[-1][2]:
            merged[-1][1] = top
        else:
            merged.append([bottom, top, eps])
    args.layer = merged
    if args.width <= 0 or args.thickness <= 0 or args.bottom <= 0:
        parser.error("the strip needs a positive width, thickness and height")
    scale = args.bottom + args.thickness
    if args.span is None:
        args.span = args.width / 2 + 20 * scale
    if args.top is None:
        args.top = max(layers[-1][1], 20 * scale)
    if args.top < args.bottom + args.thickness or args.top < layers[-1][1]:
        parser.error("the section must hold the strip and every layer")
    return args


def build_mesh(args, path):
    """Meshes the section and returns the volume attribute of each layer."""
    occ = gmsh.model.occ
    gmsh.model.add("line")
    half, top = args.span, args.top
    width, bottom, thickness = args.width, args.bottom, args.thickness

    # Layers, the top one stretched to the top of the section
    bounds = [(lower, upper) for lower, upper, _ in args.layer]
    bounds[-1] = (bounds[-1][0], top)
    rectangles = [occ.addRectangle(-half, lower, 0, 2 * half, upper - lower)
                  for lower, upper in bounds]
    strip = occ.addRectangle(-width / 2, bottom, 0, width, thickness)
    pieces, _ = occ.cut([(2, tag) for tag in rectangles], [(2, strip)])
    pieces, _ = occ.fragment(pieces, [])
    occ.synchronize()

    # Mesh size, fine at the strip and graded out to the section's edge
    epsilon = 1e-6
    strip_box = (-width / 2 - epsilon, bottom - epsilon, -epsilon,
                 width / 2 + epsilon, bottom + thickness + epsilon, epsilon)
    strip_curves = [tag for _, tag in gmsh.model.getEntitiesInBoundingBox(*strip_box, 1)]
    fine = min(width, thickness) / args.divisions
    fields = gmsh.model.mesh.field
    distance = fields.add("Distance")
    fields.setNumbers(distance, "CurvesList", strip_curves)
    fields.setNumber(distance, "Sampling", 200)
    size = fields.add("MathEval")
    fields.setString(size, "F", f"Min({fine} + {args.growth} * F{distance}, {max(half, top) / 6})")
    fields.setAsBackgroundMesh(size)
    gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
    gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
    gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)

    # Slab along the line
    # Its end faces keep the natural boundary (no flux through them), so the
    # field is that of an infinitely long line and one layer of elements will do.
    occ.extrude(pieces, 0, 0, SLAB_UM, numElements=[1])
    occ.synchronize()

    # Volumes by layer
    attributes = []
    for index, (lower, upper) in enumerate(bounds, start=1):
        volumes = []
        for _, tag in gmsh.model.getEntities(3):
            _, ymin, _, _, ymax, _ = gmsh.model.getBoundingBox(3, tag)
            if ymin > lower - epsilon and ymax < upper + epsilon:
                volumes.append(tag)
        if not volumes:
            raise SystemExit(f"layer {lower} to {upper} has no volume")
        gmsh.model.addPhysicalGroup(3, volumes, index)
        attributes.append(index)

    # Ground plane and strip faces
    ground = [tag for _, tag in gmsh.model.getEntitiesInBoundingBox(
        -half - epsilon, -epsilon, -epsilon, half + epsilon, epsilon, SLAB_UM + epsilon, 2)]
    terminal = [tag for _, tag in gmsh.model.getEntitiesInBoundingBox(
        *strip_box[:5], SLAB_UM + epsilon, 2)]
    if not ground or len(terminal) < 4:
        raise SystemExit("the ground plane or the strip faces were not found")
    ground_attribute = len(bounds) + 1
    terminal_attribute = len(bounds) + 2
    gmsh.model.addPhysicalGroup(2, ground, ground_attribute)
    gmsh.model.addPhysicalGroup(2, terminal, terminal_attribute)

    gmsh.model.mesh.generate(3)
    gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
    gmsh.write(path)
    gmsh.model.remove()
    return attributes, ground_attribute, terminal_attribute


def solve(args, folder, mesh, attributes, ground, terminal, permittivities):
    """Runs one electrostatic solve and returns the strip's capacitance in F/m."""
    os.makedirs(folder, exist_ok=True)
    # Palace always runs its error estimate, which only adaptive refinement
    # needs, so its solve is cut short. It took two thirds of the run time.
    config = {
        "Problem": {"Type": "Electrostatic", "Verbose": 1, "Output": "postpro"},
        "Model": {"Mesh": os.path.abspath(mesh), "L0": 1.0e-6},
        "Domains": {"Materials": [{"Attributes": [attribute], "Permittivity": eps}
                                  for attribute, eps in zip(attributes, permittivities)]},
        "Boundaries": {"Ground": {"Attributes": [ground]},
                       "Terminal": [{"Index": 1, "Attributes": [terminal]}]},
        "Solver": {"Order": 2, "Device": "CPU",
                   "Electrostatic": {"Save": 0},
                   "Linear": {"Type": "BoomerAMG", "KSPType": "CG",
                              "Tol": 1.0e-10, "MaxIts": 400,
                              "EstimatorTol": 1.0e-2, "EstimatorMaxIts": 20}},
    }
    with open(os.path.join(folder, "config.json"), "w") as handle:
        json.dump(config, handle, indent=2)
    with open(os.path.join(folder, "palace.log"), "w") as log:
        status = subprocess.run([args.palace, "-np", "1", "config.json"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    if status != 0:
        raise SystemExit(f"palace failed in {folder} (exit {status}), see palace.log")
    table = os.path.join(folder, "postpro", "terminal-C.csv")
    try:
        with open(table) as handle:
            rows = [line.split(",") for line in handle.read().splitlines() if line.strip()]
        capacitance = float(rows[1][1])
    except (OSError, IndexError, ValueError) as error:
        raise SystemExit(f"no capacitance in {table}: {error}")
    if not capacitance > 0:
        raise SystemExit(f"capacitance {capacitance} in {table} is not positive")
    return capacitance / (SLAB_UM * 1e-6)


# Prints "C' C0'" in F/m, in the stack and with every permittivity at 1
def main(argv):
    args = parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    mesh = os.path.join(args.out, "line.msh")
    gmsh.initialize(["gmsh", "-nt", "1"])
    gmsh.option.setNumber("General.Terminal", 0)
    try:
        attributes, ground, terminal = build_mesh(args, mesh)
    finally:
        gmsh.finalize()
    stack = [eps for _, _, eps in args.layer]
    c_stack = solve(args, os.path.join(args.out, "stack"), mesh, attributes, ground,
                    terminal, stack)
    c_vacuum = solve(args, os.path.join(args.out, "vacuum"), mesh, attributes, ground,
                     terminal, [1.0] * len(stack))
    print(f"{c_stack:.6e} {c_vacuum:.6e}")


if __name__ == "__main__":
    main(sys.argv[1:])

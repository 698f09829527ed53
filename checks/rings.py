#!/usr/bin/env python3
# Checks that every transistor of a layout lies in the hole of a closed tap ring of its own type tied to its supply.
import argparse
import os
import sys
import tomllib

import klayout.db as db

# GDS layers, the conducting stack from the diffusion upwards with the text layer of
# each conductor, the MIM top plate with the stack's via that lands on it and any via
# layer drawn only on the plate, and the names of the kit's transistor generators. A
# kit without a tap or n+ layer takes its taps from the diffusion outside the gates,
# n+ being wherever p+ is not.
KITS = {
    "sky130": {
        "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20),
        "nplus": (93, 44), "pplus": (94, 20),
        "stack": [
            ("tap", (65, 44), None), ("licon", (66, 44), None), ("li", (67, 20), (67, 5)),
            ("mcon", (67, 44), None), ("met1", (68, 20), (68, 5)), ("via1", (68, 44), None),
            ("met2", (69, 20), (69, 5)), ("via2", (69, 44), None), ("met3", (70, 20), (70, 5)),
            ("via3", (70, 44), None), ("met4", (71, 20), (71, 5)), ("via4", (71, 44), None),
            ("met5", (72, 20), (72, 5)),
        ],
        "plate": ("capm", (89, 44), "via3", None),
        "transistors": ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_"),
    },
    "ihp": {
        "diff": (1, 0), "tap": None, "poly": (5, 0), "nwell": (31, 0),
        "nplus": None, "pplus": (14, 0),
        "stack": [
            ("activ", (1, 0), None), ("cont", (6, 0), None), ("metal1", (8, 0), (8, 25)),
            ("via1", (19, 0), None), ("metal2", (10, 0), (10, 25)), ("via2", (29, 0), None),
            ("metal3", (30, 0), (30, 25)), ("via3", (49, 0), None), ("metal4", (50, 0), (50, 25)),
            ("via4", (66, 0), None), ("metal5", (67, 0), (67, 25)), ("topvia1", (125, 0), None),
            ("topmetal1", (126, 0), (126, 25)), ("topvia2", (133, 0), None),
            ("topmetal2", (134, 0), (134, 25)),
        ],
        "plate": ("mim", (36, 0), "topvia1", ("vmim", (129, 0))),
        "transistors": ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"),
    },
}

SUPPLY = {"p": "VSS", "n": "VDD"}


class Broken(Exception):
    pass


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def hole_regions(polygon):
    holes = []
    for n in range(polygon.holes()):
        holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(n)))))
    return holes


# NETS
# Connectivity of the stack from the diffusion upwards, with each conductor's labels naming its nets.
def extract_nets(layout, top, kit):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    plate_name, plate_pair, plate_via, plate_only = kit["plate"]
    plate = l2n.make_layer(layout.layer(*plate_pair), plate_name)
    l2n.connect(plate)
    poly = l2n.make_layer(layout.layer(*kit["poly"]), "poly")

    bottom = None
    below = []
    landed = False
    for name, pair, text in kit["stack"]:
        conductor = l2n.make_layer(layout.layer(*pair), name)
        if bottom is None:
            # Cut the gates out of the diffusion so that no channel joins a source to its drain
            conductor = conductor - poly
            l2n.register(conductor, f"{name}_off_poly")
        pieces = [(conductor, below)]
        if name == plate_via:
            # A via on the MIM top plate stops on it and does not reach the bottom plate
            # under it. Cut the via layer along the plate edge and join only the part off
            # the plate to the conductor below.
            on_plate = conductor & plate
            off_plate = conductor - plate
            l2n.register(on_plate, f"{name}_on_{plate_name}")
            l2n.register(off_plate, f"{name}_off_{plate_name}")
            pieces = [(on_plate, [plate]), (off_plate, below)]
        elif landed and plate_only:
            # A via layer drawn only for the plate (SG13G2 Vmim) joins the plate and this
            # conductor where it lies on the plate, and nothing elsewhere.
            only_name, only_pair = plate_only
            only = l2n.make_layer(layout.layer(*only_pair), only_name) & plate
            l2n.register(only, f"{only_name}_on_{plate_name}")
            l2n.connect(only)
            l2n.connect(plate, only)
            l2n.connect(only, conductor)
        for piece, lower in pieces:
            l2n.connect(piece)
            for layer in lower:
                l2n.connect(layer, piece)
        if text:
            label = l2n.make_text_layer(layout.layer(*text), name + "_label")
            l2n.connect(conductor, label)
        if bottom is None:
            bottom = conductor
        below = [piece for piece, _ in pieces]
        landed = name == plate_via
    l2n.extract_netlist()
    return l2n, bottom


def point_on(polygon):
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            point = db.Point(middle.x + dx, middle.y + dy)
            if polygon.inside(point):
                return point
    raise Broken("a ring polygon without an inner point")


def net_names(ring, nets):
    l2n, tap_layer = nets
    net = l2n.probe_net(tap_layer, point_on(ring))
    if net is None or not net.name:
        return set()
    return set(net.name.split(","))


def enclosure(hole, device):
    outer = hole.bbox()
    inner = device.bbox()
    return min(inner.left - outer.left, inner.bottom - outer.bottom,
               outer.right - inner.right, outer.top - inner.top)


def check_cell(path, kit):
    if not os.path.isfile(path):
        raise Broken(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Broken(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Broken(f"{path} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu

    diff = region(layout, top, kit["diff"])
    poly = region(layout, top, kit["poly"])
    nwell = region(layout, top, kit["nwell"])
    pplus = region(layout, top, kit["pplus"])
    gates = (poly & diff).merged()

    # TAP RINGS
    # A device's own source and drain touch its gate and a ring never does, so a
    # diffusion piece that touches a gate is not taken for a ring.
    tap = region(layout, top, kit["tap"]) if kit["tap"] else diff - poly
    nplus = (tap & region(layout, top, kit["nplus"])) if kit["nplus"] else tap - pplus
    rings = {
        "p": ((tap & pplus) - nwell).merged().not_interacting(gates),
        "n": (nplus & nwell).merged().not_interacting(gates),
    }

    expected = [layout.cell(index).name for index in top.called_cells()
                if layout.cell(index).name.startswith(kit["transistors"])]
    if gates.count() == 0:
        if expected:
            return top.name, [f"no transistor found, though the layout places {expected[0]}"], None, 0, []
        return top.name, [], None, 0, []

    # CLOSED RINGS AND THEIR NETS
    nets = extract_nets(layout, top, kit)
    closed = {"p": [], "n": []}
    listed = []
    for kind in ("p", "n"):
        found = []
        for polygon in rings[kind].each():
            holes = hole_regions(polygon)
            if holes:
                names = net_names(polygon, nets)
                closed[kind].append((holes, names))
                found.append((kind, polygon.bbox().to_dtype(dbu), names))
        listed += sorted(found, key=lambda ring: (ring[1].bottom, ring[1].left))

    problems = []
    least = None
    for gate in gates.each():
        gate_region = db.Region(gate)
        kind = "p" if (gate_region & nwell).count() > 0 else "n"
        ring_kind = "n" if kind == "p" else "p"
        device = diff.interacting(gate_region)
        where = f"({gate.bbox().center().x * dbu:.3f}, {gate.bbox().center().y * dbu:.3f})"
        inside = [(hole, names) for holes, names in closed[ring_kind] for hole in holes
                  if (device - hole).is_empty()]
        if not inside:
            other = any((device - hole).is_empty() for holes, _ in closed[kind] for hole in holes)
            if other:
                problems.append(f"{kind}fet at {where} sits in a closed {kind} ring, not a {ring_kind} ring")
            elif any(device.bbox().inside(polygon.bbox()) for polygon in rings[ring_kind].each()):
                problems.append(f"{kind}fet at {where} is not inside a closed {ring_kind} ring (the ring is open)")
            else:
                problems.append(f"{kind}fet at {where} is outside every {ring_kind} ring")
            continue
        tied = [(hole, names) for hole, names in inside if SUPPLY[ring_kind] in names]
        if not tied:
            found = sorted(set().union(*(names for _, names in inside))) or ["no label"]
            problems.append(f"{kind}fet at {where} is in a {ring_kind} ring not tied to "
                            f"{SUPPLY[ring_kind]} ({', '.join(found)})")
            continue
        distance = min(enclosure(hole, device) for hole, _ in tied) * dbu
        least = distance if least is None else min(least, distance)
    return top.name, problems, least, gates.count(), listed


def ring_line(cell, ring):
    kind, box, names = ring
    found = ", ".join(sorted(names)) or "no label"
    return f"{cell}: {kind} ring ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) on {found}"


def cells_of(config):
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Broken(f"cannot read {config}: {error}")
    library = settings.get("library", {})
    if "cells" not in library or "layout" not in library:
        raise Broken(f"{config} lists no [library] cells and layout")
    return [(cell, library["layout"].replace("{cell}", cell)) for cell in library["cells"]]


# The cells of a configuration, else the GDS files given, each named by its file.
def targets_of(config, layouts):
    targets = cells_of(config) if config else \
        [(os.path.splitext(os.path.basename(path))[0], path) for path in layouts]
    if not targets:
        raise Broken("nothing to check")
    return targets


def main():
    parser = argparse.ArgumentParser(description="guard-ring check")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--config", help="signoff configuration whose [library] cells are checked")
    parser.add_argument("-v", "--verbose", action="store_true", help="list every closed ring with its nets")
    parser.add_argument("layouts", nargs="*", help="GDS files, checked in place of a configuration")
    arguments = parser.parse_args()
    if arguments.kit not in KITS:
        print(f"rings: unknown kit '{arguments.kit}' (known: {', '.join(KITS)})")
        return 2
    kit = KITS[arguments.kit]
    try:
        targets = targets_of(arguments.config, arguments.layouts)
    except Broken as error:
        print(f"rings: {error}")
        return 2

    failed = 0
    for name, path in targets:
        try:
            cell, problems, least, count, listed = check_cell(path, kit)
        except Broken as error:
            cell, problems, least, count, listed = name, [str(error)], None, 0, []
        except Exception as error:
            stopped = f"the check stopped: {type(error).__name__}: {error}"
            cell, problems, least, count, listed = name, [stopped], None, 0, []
        if arguments.verbose:
            for ring in listed:
                print(ring_line(cell, ring))
        if problems:
            failed += 1
            more = f" and {len(problems) - 1} more" if len(problems) > 1 else ""
            print(f"{cell}: FAIL, {problems[0]}{more}")
        elif count == 0:
            print(f"{cell}: ok, no transistor drawn")
        else:
            print(f"{cell}: ok, {count} transistors in closed rings on their supply, least enclosure {least:.3f} um")
    verdict = "FAIL" if failed else "PASS"
    print(f"rings: {verdict}, {failed} of {len(targets)} cells failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Checks the space beside wide metal on SG13G2 layouts (M1.e, M1.f, Mn.e and Mn.f).
import argparse
import os
import sys

import klayout.db as db

from rings import Broken, targets_of

# Rule name, GDS layer, least space (um), width that a line must exceed to be wide (um), and
# the parallel run that must be exceeded (um), from the kit's rules (sg13g2_tech_default.json
# of its KLayout deck: M1_e, M1_f, Mn_e and Mn_f).
KITS = {
    "ihp": [
        ("M1.e", (8, 0), 0.22, 0.30, 1.0), ("M1.f", (8, 0), 0.60, 10.0, 10.0),
    ] + [
        (f"M{n}.{rule}", layer, space, width, run)
        for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
        for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.60, 10.0, 10.0))
    ],
}


def run_of(pair):
    # Length over which the two edges of a pair face each other, measured along the first edge.
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = first.dx() / length, first.dy() / length
    ends = [((p.x - first.p1.x) * ux + (p.y - first.p1.y) * uy) for p in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def check_cell(path, rules):
    if not os.path.exists(path):
        raise Broken(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Broken(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Broken(f"{path} holds {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu
    problems = []
    drawn = 0
    least = None
    for name, pair, space, width, run in rules:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index))
        metal.merge()
        if metal.is_empty():
            continue
        drawn += 1
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Unshielded, because a wide line lies on both layers and its own edge would shield every
        # gap to another wide line, as in the kit's deck (doc/wide_space_check.md). Pairs out to
        # ten times the space also give the closest figure of a passing cell.
        pairs = metal.separation_check(wide, int(round(10 * space / dbu)), False, db.Region.Projection, None,
                                       int(round(run / dbu)) + 1, None, False)

        # one entry a gap, which the check sees from both sides between two wide lines
        found = {}
        for pair_found in pairs.each():
            box = pair_found.bbox()
            found.setdefault((box.left, box.bottom, box.right, box.top), pair_found)
        for pair_found in sorted(found.values(), key=lambda p: (p.distance(), p.bbox().left, p.bbox().bottom)):
            distance = pair_found.distance() * dbu
            if least is None or distance - space < least[0] - least[2]:
                least = (distance, name, space)
            if pair_found.distance() >= int(round(space / dbu)):
                continue
            box = pair_found.bbox()
            x, y = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
            problems.append((distance,
                             f"{name}: {distance:.3f} um, less than {space:.2f} um, at "
                             f"({x:.4f}, {y:.4f}) over a run of "
                             f"{run_of(pair_found) * dbu:.3f} um beside metal wider than {width:.2f} um"))
    if drawn == 0:
        raise Broken(f"no metal on any layer that the rules name in {path}")
    problems.sort(key=lambda item: item[0])
    return top.name, [text for _, text in problems], least


def main():
    parser = argparse.ArgumentParser(description="space beside wide metal")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--config", help="signoff configuration whose [library] cells are checked")
    parser.add_argument("layouts", nargs="*", help="GDS files, checked in place of a configuration")
    arguments = parser.parse_args()
    if arguments.kit not in KITS:
        print(f"wide_space: no rules for kit '{arguments.kit}' (known: {', '.join(KITS)})")
        return 2
    rules = KITS[arguments.kit]
    try:
        targets = targets_of(arguments.config, arguments.layouts)
    except Broken as error:
        print(f"wide_space: {error}")
        return 2

    failed = 0
    for name, path in targets:
        try:
            cell, problems, least = check_cell(path, rules)
        except Broken as error:
            cell, problems, least = name, [str(error)], None
        except Exception as error:
            cell, problems, least = name, [f"the check stopped: {type(error).__name__}: {error}"], None
        if problems:
            failed += 1
            more = f" and {len(problems) - 1} more" if len(problems) > 1 else ""
            print(f"{cell}: FAIL, {problems[0]}{more}")
        elif least is None:
            print(f"{cell}: ok, no line beside wide metal within ten times the space")
        else:
            distance, rule, space = least
            print(f"{cell}: ok, closest to its space {rule}, {distance:.3f} um of {space:.2f} um")
    verdict = "FAIL" if failed else "PASS"
    print(f"wide_space: {verdict}, {failed} of {len(targets)} cells failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

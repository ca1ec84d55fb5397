#!/usr/bin/env python3
"""Implant enclosure of diffusion and tap on a drawn SKY130 cell (rules nsd.5a and psd.5a)."""

import sys

import gdstk

DIFF, TAP = (65, 20), (65, 44)
IMPLANTS = {"nsd.5a": (93, 44), "psd.5a": (94, 20)}
ENCLOSURE = 0.125  # um
SLIVER = 1e-5      # um2: shortfalls smaller than this are rounding of the offset's arcs
USAGE = "python3 scripts/implant_enclosure.py GDS [CELL]   (exit 1 on a shortfall, 2 if the cell can't be read)"


def layer(cell, spec):
    return cell.get_polygons(layer=spec[0], datatype=spec[1])


def shortfalls(cell):
    """{rule: [(x, y) of each shortfall's bounding-box centre, um]} of a gdstk cell, its references flattened.

    The kit's KLayout deck that `signoff run` uses has no implant enclosure rule, and Magic reads the implant
    into its diffusion types, so neither shows an implant that ends flush with a tap. A butting edge, where
    diffusion or tap meets that of the other implant, is exempt: we drop the band within 0.125 um of the
    other implant's diffusion and tap. Enclosure is Euclidean, as in the kit's rules (a corner needs a
    quarter circle of implant).
    """
    active = gdstk.boolean(layer(cell, DIFF), layer(cell, TAP), "or")
    implant = {rule: gdstk.boolean(layer(cell, spec), [], "or") for rule, spec in IMPLANTS.items()}
    found = {}
    for rule, own in implant.items():
        other = [p for r, polys in implant.items() if r != rule for p in polys]
        inner = gdstk.boolean(active, own, "and")
        facing = gdstk.boolean(active, other, "and")
        grown = gdstk.offset(inner, ENCLOSURE, join="round", tolerance=1e-3)
        short = gdstk.boolean(grown, own, "not")
        if facing:
            short = gdstk.boolean(short, gdstk.offset(facing, ENCLOSURE, join="miter"), "not")
        places = []
        for poly in short:
            if poly.area() < SLIVER:
                continue
            (x0, y0), (x1, y1) = poly.bounding_box()
            places.append((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
        found[rule] = sorted(places)
    return found


def main(argv):
    if not argv or len(argv) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        library = gdstk.read_gds(argv[0])
    except (OSError, RuntimeError) as error:
        print(f"implant_enclosure: {argv[0]}: {error}", file=sys.stderr)
        return 2
    tops = {c.name: c for c in library.top_level()}
    name = argv[1] if len(argv) > 1 else (next(iter(tops)) if len(tops) == 1 else None)
    if name not in tops:
        print(f"implant_enclosure: no single top cell {name or ''} in {argv[0]} ({', '.join(tops)})",
              file=sys.stderr)
        return 2
    found = shortfalls(tops[name])
    for rule, places in found.items():
        print(f"{rule}: {len(places)} shortfalls of {ENCLOSURE} um" +
              "".join(f" at ({x}, {y})" for x, y in places))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

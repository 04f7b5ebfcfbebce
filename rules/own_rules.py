"""Own rule checks"""

import argparse
import math
import sys

import klayout.db as db

PLACES = 3

# Layers as (layer, datatype) from the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every drawn core has these, so a layout without them is the wrong file or cell
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "Metal1": METALS["Metal1"]}

TIE_REACH = 20.0

# Wide-line spacing as (rule, metal, space, wider than, run above), in um
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
]
for level in range(2, 6):
    WIDE_RULES += [
        (f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
        (f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class Unreadable(Exception):
    pass


def load(path, top_name):
    """The layout and its top cell, or Unreadable."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise Unreadable(f"{path} has no cell '{top_name}'")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"{path} has {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def shapes(layout, top, layer):
    """Flat merged region of one layer under the top cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})"


def circle(radius):
    """A 256-gon inside a circle; it falls short of the radius by 1.5 nm at most."""
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / 256)), round(radius * math.sin(2 * math.pi * k / 256)))
        for k in range(256)
    ]
    return db.Polygon(points)


def tie_distance(layout, top):
    """N+ areas outside NWell with a part beyond reach of a tied substrate tap."""
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    extent = db.Region(top.bbox())

    # Form the layers as the kit's deck does
    pwell = extent - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)
    psd = shapes(layout, top, PSD)
    n_active = (activ - (psd + shapes(layout, top, NSD_BLOCK))) & pwell
    ties = ((activ & psd) & pwell).interacting(shapes(layout, top, CONT))

    # Flag every part of an N+ area outside the reach of all ties
    reach = ties.minkowski_sum(circle(round(TIE_REACH / dbu))).merged()
    beyond = n_active - reach
    areas = n_active.interacting(beyond)
    return sorted(((beyond & db.Region(area)).bbox() for area in areas.each()), key=corner)


def corner(box):
    return (box.bottom, box.left)


def wide_spacing(layout, top, metal, space, width, run):
    """Gaps under the space beside lines wider than width over a run above run."""
    dbu = layout.dbu
    lines = shapes(layout, top, METALS[metal])
    wide_source = lines - shapes(layout, top, IND) if metal == "TopMetal2" else lines

    # Keep the wide parts by an opening with half the width
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)

    # Check space against the wide parts over the run, the kit's run limit plus 1 nm
    # Shielding is off, because a wide line's own edges would hide a wide neighbour that is too close.
    run_dbu = round(run / dbu) + round(0.001 / dbu)
    pairs = lines.separation_check(
        wide, round(space / dbu), metrics=db.Region.Projection, min_projection=run_dbu, shielded=False
    )

    # Drop pairs seen through another line and merge each gap seen from both sides
    markers = pairs.polygons()
    markers.merged_semantics = False
    gaps = markers.not_overlapping(lines).merged()
    return sorted((gap.bbox() for gap in gaps.each()), key=corner)


def report(rule, places, what, dbu):
    count = len(places)
    line = f"{rule:7s} {count:4d} violation{'' if count == 1 else 's'}  {what}"
    if places:
        line += "  at " + " ".join(box_text(box, dbu) for box in places[:PLACES])
        if count > PLACES:
            line += " ..."
    print(line, flush=True)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of IHP SG13G2.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    # Read the layout and its layers
    try:
        layout, top = load(args.gds, args.top)
        for name, layer in REQUIRED.items():
            if shapes(layout, top, layer).is_empty():
                raise Unreadable(f"{args.gds} has no {name} ({layer[0]}/{layer[1]}) under {top.name}")
    except Unreadable as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 2
    print(f"own_rules: {args.gds}, top cell {top.name}", flush=True)
    dbu = layout.dbu

    # Measure each rule
    failed = 0
    failed += report("LU.b", tie_distance(layout, top), f"N+ Activ beyond {TIE_REACH:g} um of a tied substrate tap", dbu)
    for rule, metal, space, width, run in WIDE_RULES:
        places = wide_spacing(layout, top, metal, space, width, run)
        what = f"{metal} space under {space:g} um beside lines wider than {width:g} um over a run above {run:g} um"
        failed += report(rule, places, what, dbu)

    print(f"own_rules: {failed} violation{'' if failed == 1 else 's'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

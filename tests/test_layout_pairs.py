"""Comparator input pairs and mirror loads in the drawn core."""

from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "core.gds"
TOLERANCE = 0.01

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]
LABELS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25)}


# Gates and their nets, from the flattened top cell
def gates(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec, name):
        return extractor.make_layer(layout.layer(*spec), name)

    activ, poly, cont = layer(ACTIV, "activ"), layer(POLY, "poly"), layer(CONT, "cont")
    nwell = layer(NWELL, "nwell")
    gate = poly & activ
    diffusion = activ - poly
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")

    # connect diffusion and poly through the metal stack to Metal4, with its labels
    stack = [cont] + [layer(spec, f"layer{spec[0]}") for spec in METALS]
    for region in [diffusion, poly] + stack:
        extractor.connect(region)
    extractor.connect(diffusion, cont)
    extractor.connect(poly, cont)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    for metal, label in LABELS.items():
        texts = extractor.make_text_layer(layout.layer(*label), f"label{label[0]}")
        extractor.connect(stack[1 + METALS.index(metal)], texts)
    extractor.extract_netlist()

    def net(region, x, y):
        found = extractor.probe_net(region, db.DPoint(x, y))
        return None if found is None else (found.cluster_id, found.name or "")

    wells = list(nwell.merged().each())
    found = []
    for polygon in gate.merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        x, y = box.center().x, box.center().y
        sides = {net(diffusion, box.left - 0.05, y), net(diffusion, box.right + 0.05, y)}
        well = next((index for index, shape in enumerate(wells) if shape.inside(polygon.bbox().center())), None)
        found.append({"x": x, "y": y, "l": round(box.width(), 3), "w": round(box.height(), 3), "well": well,
                      "gate": net(poly, x, y), "sides": sides - {None}})
    return found


def pitch_problems(name, row):
    xs = [gate["x"] for gate in row]
    steps = [b - a for a, b in zip(xs, xs[1:])]
    if max(steps) - min(steps) > TOLERANCE:
        return [f"{name}: tiles not at one pitch, steps {', '.join(f'{s:.3f}' for s in steps)} um"]
    return []


def centroid(row):
    return (sum(gate["x"] for gate in row) / len(row), sum(gate["y"] for gate in row) / len(row))


def centroid_problems(name, first, second):
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    if abs(x1 - x2) > TOLERANCE or abs(y1 - y2) > TOLERANCE:
        return [f"{name}: centroids ({x1:.3f}, {y1:.3f}) and ({x2:.3f}, {y2:.3f}) um"]
    return []


def is_dummy(gate):
    return gate["sides"] == {gate["gate"]}


def report(path):
    """Measured groups of each comparator, and the problems found, from the left."""
    found = gates(path)
    problems = []
    comparators = []

    # the pair's well holds its dummies, which are the only gates in a well tied to their own diffusion
    pair_wells = sorted({gate["well"] for gate in found if gate["well"] is not None and is_dummy(gate)},
                        key=lambda well: min(g["x"] for g in found if g["well"] == well))
    if len(pair_wells) != 2:
        return [], [f"{len(pair_wells)} wells hold dummy gates, 2 expected"]

    # a diode-connected gate outside the wells marks the load's D1
    diode_nets = {gate["gate"] for gate in found if gate["well"] is None and gate["gate"] in gate["sides"]}
    for side, well in zip("AB", pair_wells):
        name = f"comparator {side}"

        # input pair: the six gates of the pair's own well, INP on the side whose drain is D1
        pair = sorted((gate for gate in found if gate["well"] == well), key=lambda gate: gate["x"])
        dummies = [gate for gate in pair if is_dummy(gate)]
        active = [gate for gate in pair if gate not in dummies]
        tails = set.intersection(*(gate["sides"] for gate in active)) if active else set()
        inp = [gate for gate in active if (gate["sides"] - tails) & diode_nets]
        inn = [gate for gate in active if gate not in inp]
        if (len(pair), len(inp), len(inn), len(dummies)) != (6, 2, 2, 2) or len({g["gate"] for g in inn}) != 1:
            problems.append(f"{name}: pair well holds {len(pair)} gates, {len(inp)} on INP, {len(inn)} on INN "
                            f"and {len(dummies)} dummies; 6, 2, 2 and 2 expected")
            continue
        if not (is_dummy(pair[0]) and is_dummy(pair[-1])):
            problems.append(f"{name}: pair dummies are not at the ends")
        if len({(gate["w"], gate["l"]) for gate in pair}) != 1:
            problems.append(f"{name}: pair tiles differ in size")
        if len(tails) != 1:
            problems.append(f"{name}: pair devices share no single source")
            continue
        d1 = set.union(*(gate["sides"] for gate in inp)) - tails
        d2 = set.union(*(gate["sides"] for gate in inn)) - tails
        problems += pitch_problems(f"{name} pair", pair)
        problems += centroid_problems(f"{name} pair", inp, inn)

        # mirror load: gates on D1, the diode on D1 and the mirror on D2, between two dummies
        load = [gate for gate in found if gate["well"] is None and gate["gate"] in d1]
        diodes = [gate for gate in load if gate["sides"] & d1]
        mirrors = [gate for gate in load if gate["sides"] & d2]
        if (len(load), len(diodes), len(mirrors)) != (4, 2, 2):
            problems.append(f"{name}: {len(load)} load gates on D1, {len(diodes)} diodes and {len(mirrors)} "
                            "mirrors; 4, 2 and 2 expected")
            continue
        row = sorted((gate for gate in found if gate["well"] is None
                      and abs(gate["y"] - load[0]["y"]) < TOLERANCE), key=lambda gate: gate["x"])
        first = min(row.index(gate) for gate in load)
        last = max(row.index(gate) for gate in load)
        group = row[max(first - 1, 0):last + 2]
        if last - first != 3 or len(group) != 6 or not (is_dummy(group[0]) and is_dummy(group[-1])):
            problems.append(f"{name}: mirror load is not dummy, four devices, dummy in one row")
            continue
        if len({(gate["w"], gate["l"]) for gate in group}) != 1:
            problems.append(f"{name}: load tiles differ in size")
        problems += pitch_problems(f"{name} load", group)
        problems += centroid_problems(f"{name} load", diodes, mirrors)
        comparators.append({"name": name, "pair": pair, "inp": inp, "inn": inn, "load": group,
                            "diodes": diodes, "mirrors": mirrors})

    # the two comparators mirrored about the core's axis
    if len(comparators) == 2:
        for part in ("inp", "load"):
            (xa, ya), (xb, yb) = (centroid(comparator[part]) for comparator in comparators)
            if abs(xa + xb) > TOLERANCE or abs(ya - yb) > TOLERANCE:
                problems.append(f"comparators A and B not mirrored: {part} at ({xa:.3f}, {ya:.3f}) "
                                f"and ({xb:.3f}, {yb:.3f}) um")
    return comparators, problems


# Small layouts of two comparators, drawn with the pair and load rows and their wiring
class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DText(text, x, y))

    def device(self, x, y, up, nets, buses):
        """A 2 um wide device at (x, y) with its gate contact below it, each terminal taken on
        Metal1 to its net's Metal2 bus above; up turns it over and takes its terminals on Metal3."""
        source, gate, drain = nets
        self.box(ACTIV, x, y, x + 2.0, y + 4.0)
        self.box(POLY, x + 0.8, y - 0.6, x + 1.2, y + 4.6)
        y_gate = y + 4.4 if up else y - 0.4
        self.box(POLY, x + 0.7, y_gate - 0.2, x + 1.3, y_gate + 0.2)
        m1, v1, m2, v2, m3 = METALS[:5]
        for net, x_pin, y_pin in ((source, x + 0.3, y + 2.0), (drain, x + 1.7, y + 2.0), (gate, x + 1.0, y_gate)):
            y_bus = buses[net]
            self.box(CONT, x_pin - 0.08, y_pin - 0.08, x_pin + 0.08, y_pin + 0.08)
            if up:
                for spec in (m1, v1, m2, v2):
                    self.box(spec, x_pin - 0.1, y_pin - 0.1, x_pin + 0.1, y_pin + 0.1)
                self.box(m3, x_pin - 0.1, y_pin - 0.1, x_pin + 0.1, y_bus + 0.1)
                self.box(v2, x_pin - 0.1, y_bus - 0.1, x_pin + 0.1, y_bus + 0.1)
            else:
                self.box(m1, x_pin - 0.1, y_pin + 0.1, x_pin + 0.1, y_bus - 0.1)
                self.box(v1, x_pin - 0.1, y_bus - 0.1, x_pin + 0.1, y_bus + 0.1)

    def comparator(self, sign, pair_xs, pair_order, load_xs, load_order):
        """One comparator, drawn from the axis outward on the side of sign; A and B in pair_order
        are INP and INN, d and m in load_order the diode and the mirror."""
        nets = ["TAIL", "D1", "D2", "SENSE", "VREF", "VSS"]
        buses = {net: -2.0 - index for index, net in enumerate(nets)}
        pair = {"D": ("TAIL", "TAIL", "TAIL"), "A": ("TAIL", "SENSE", "D1"), "B": ("TAIL", "VREF", "D2")}
        load = {"D": ("VSS", "VSS", "VSS"), "d": ("VSS", "D1", "D1"), "m": ("VSS", "D1", "D2")}
        xs = [sign * x - (2.0 if sign < 0 else 0.0) for x in pair_xs]
        for x, kind in zip(xs, pair_order):
            self.device(x, 0.0, False, pair[kind], buses)
        self.box(NWELL, min(xs) - 1.0, -0.8, max(xs) + 3.0, 5.0)
        xs = [sign * x - (2.0 if sign < 0 else 0.0) for x in load_xs]
        for x, kind in zip(xs, load_order):
            self.device(x, -14.0, True, load[kind], buses)
        x_end = sign * (max(pair_xs + load_xs) + 3.0)
        for net, y in buses.items():
            self.box(METALS[2], min(0.5 * sign, x_end), y - 0.1, max(0.5 * sign, x_end), y + 0.1)
        self.label(LABELS[(10, 0)], "VREF", x_end, buses["VREF"])

    def write(self, path):
        self.layout.write(str(path))
        return path


EVEN = [2.0 + 2.78 * index for index in range(6)]
LOADS = [2.0 + 3.78 * index for index in range(6)]
CASES = {
    "common_centroid": ([EVEN, "DABBAD", LOADS, "DdmmdD"], []),
    "uneven_pitch": ([[2.0, 8.0, 14.0, 20.0, 22.78, 25.56], "DABBAD", LOADS, "DdmmdD"],
                     [" pair: tiles not at one pitch", " pair: centroids"]),
    "aabb_pair": ([EVEN, "DAABBD", LOADS, "DdmmdD"], [" pair: centroids"]),
    "ddmm_load": ([EVEN, "DABBAD", LOADS, "DddmmD"], [" load: centroids"]),
    "dummy_inside": ([EVEN, "ADBBDA", LOADS, "DdmmdD"], [": pair dummies are not at the ends"]),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_small_case(tmp_path, name):
    (pair_xs, pair_order, load_xs, load_order), expected = CASES[name]
    case = Case()
    for sign in (-1, 1):
        case.comparator(sign, pair_xs, pair_order, load_xs, load_order)
    comparators, problems = report(case.write(tmp_path / f"{name}.gds"))
    print(f"case {name}: {problems or 'no problems'}")
    for side in "AB":
        for text in expected:
            assert any(problem.startswith(f"comparator {side}{text}") for problem in problems), text
    if not expected:
        assert problems == []
        assert len(comparators) == 2


def test_drawn_core():
    assert GDS.exists(), f"{GDS} is missing; make layout draws it"
    comparators, problems = report(GDS)
    for comparator in comparators:
        for part, first, second in (("pair", "inp", "inn"), ("load", "diodes", "mirrors")):
            xs = [gate["x"] for gate in comparator[part]]
            steps = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
            (x1, _), (x2, _) = centroid(comparator[first]), centroid(comparator[second])
            print(f"{comparator['name']} {part}: tiles at {', '.join(f'{x:.3f}' for x in xs)} um, "
                  f"steps {sorted(steps)}, centroids {x1:.3f} and {x2:.3f} um")
    assert problems == [], problems
    assert len(comparators) == 2

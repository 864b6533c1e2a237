import argparse
import math
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)
CONDUCTORS = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
CUTS = {"mcon": ((67, 44), "li", "met1"), "via1": ((68, 44), "met1", "met2"), "via2": ((69, 44), "met2", "met3"), "via4": ((71, 44), "met4", "met5")}
VIA2 = (69, 44)
VIA3 = (70, 44)
TEXTS = {"li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)], "met3": [(70, 5), (70, 16)],
         "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)]}
PLATES = ("col", "dac")
TOLERANCE = 1  # dbu


class Unreadable(Exception):
    pass


class Unit:
    def __init__(self, box):
        self.box = box
        self.x = (box.left + box.right) / 2
        self.y = (box.bottom + box.top) / 2
        self.size = (box.width(), box.height())
        self.top = self.bottom = None
        self.cell = None

    @property
    def key(self):
        return self.top, self.bottom, self.size

    def where(self, dbu):
        return f"({self.x * dbu:.3f}, {self.y * dbu:.3f}) um"


# READING

def read(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    found = []
    iterator = layout.begin_shapes(top, index)
    while not iterator.at_end():
        found.append((iterator.shape(), iterator.trans()))
        iterator.next()
    return found


def connectivity(layout, top):
    """Nets of the drawn metal, named by the labels on it."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    regions["capm"] = l2n.make_layer(layout.layer(*CAPM), "capm")
    via3 = l2n.make_layer(layout.layer(*VIA3), "via3")

    # A via3 inside a capm reaches the top plate, one outside it the met3.
    top_contact = via3 & regions["capm"]
    bottom_contact = via3 - regions["capm"]
    l2n.register(top_contact, "via3_top")
    l2n.register(bottom_contact, "via3_bottom")

    for region in regions.values():
        l2n.connect(region)
    for name, (spec, lower, upper) in CUTS.items():
        cut = l2n.make_layer(layout.layer(*spec), name)
        l2n.connect(cut)
        l2n.connect(regions[lower], cut)
        l2n.connect(cut, regions[upper])
    for contact, lower in ((top_contact, "capm"), (bottom_contact, "met3")):
        l2n.connect(contact)
        l2n.connect(regions[lower], contact)
        l2n.connect(contact, regions["met4"])
    for metal, specs in TEXTS.items():
        for number, spec in enumerate(specs):
            labels = l2n.make_text_layer(layout.layer(*spec), f"{metal}_text{number}")
            l2n.connect(regions[metal], labels)
    l2n.extract_netlist()
    return l2n, regions


def net_name(net):
    if net is None:
        return "nothing"
    return net.name or f"unlabelled net {net.cluster_id}"


def read_units(layout, top, problems):
    units = []
    for shape, trans in shapes(layout, top, CAPM):
        polygon = shape.polygon.transformed(trans)
        if not polygon.is_box():
            problems.append(f"capm at {polygon.bbox().center().to_dtype(layout.dbu)} um is not a rectangle")
            continue
        units.append(Unit(polygon.bbox()))
    if not units:
        raise Unreadable("no capm units in the layout")
    return units


# GRID

def axis(values, name, problems):
    ordered = sorted(set(values))
    if len(ordered) < 3:
        problems.append(f"the array has fewer than three unit {name}, so it has no ring and core")
        return ordered[0], 1
    pitch = min(b - a for a, b in zip(ordered, ordered[1:]))
    return ordered[0], pitch


def place_on_grid(units, problems, dbu):
    x0, x_pitch = axis([unit.x for unit in units], "columns", problems)
    y0, y_pitch = axis([unit.y for unit in units], "rows", problems)
    if problems:
        return None
    taken = {}
    for unit in units:
        column = round((unit.x - x0) / x_pitch)
        row = round((unit.y - y0) / y_pitch)
        if abs(unit.x - (x0 + column * x_pitch)) > TOLERANCE or abs(unit.y - (y0 + row * y_pitch)) > TOLERANCE:
            problems.append(f"unit at {unit.where(dbu)} is off the {x_pitch * dbu:g} x {y_pitch * dbu:g} um grid")
            continue
        unit.cell = (column, row)
        if unit.cell in taken:
            problems.append(f"units overlap at {unit.where(dbu)}")
        taken.setdefault(unit.cell, unit)
    columns = max(column for column, _ in taken) + 1
    rows = max(row for _, row in taken) + 1
    centre = (x0 + (columns - 1) * x_pitch / 2, y0 + (rows - 1) * y_pitch / 2)
    return taken, columns, rows, centre, (x_pitch, y_pitch)


# CHECKS

def check_orientation(layout, top, units, problems, dbu, pitch):
    """Every unit alike: one capm shape, one via3 pattern, one bottom-plate via2 offset."""
    vias = defaultdict(list)
    for spec in (VIA3, VIA2):
        for shape, trans in shapes(layout, top, spec):
            vias[spec].append(shape.polygon.transformed(trans).bbox())

    patterns = {}
    for unit in units:
        inside = sorted((via.left - unit.box.left, via.bottom - unit.box.bottom, via.width(), via.height())
                        for via in vias[VIA3] if unit.box.contains(via.center()))
        near = sorted((via.center().x - unit.x, via.center().y - unit.y) for via in vias[VIA2]
                      if abs(via.center().x - unit.x) < pitch[0] / 2 and abs(via.center().y - unit.y) < pitch[1] / 2)
        patterns[unit] = (tuple(inside), tuple(near))

    for size in {unit.size for unit in units}:
        alike = [unit for unit in units if unit.size == size]
        common, _ = Counter(patterns[unit][0] for unit in alike).most_common(1)[0]
        for unit in alike:
            if patterns[unit][0] != common:
                problems.append(f"unit at {unit.where(dbu)} has its top-plate contacts in another orientation")
    tabs = Counter(patterns[unit][1] for unit in units if patterns[unit][1])
    if tabs:
        common, _ = tabs.most_common(1)[0]
        for unit in units:
            if patterns[unit][1] and patterns[unit][1] != common:
                problems.append(f"unit at {unit.where(dbu)} takes its bottom plate out in another orientation")
    for unit in units:
        if unit.size[0] != unit.size[1] and (unit.size[1], unit.size[0]) in {other.size for other in units}:
            problems.append(f"unit at {unit.where(dbu)} is turned against the others")


def check_ring(grid, problems, dbu):
    taken, columns, rows, _, _ = grid
    for column in range(columns):
        for row in range(rows):
            if column not in (0, columns - 1) and row not in (0, rows - 1):
                continue
            unit = taken.get((column, row))
            if unit is None:
                problems.append(f"dummy ring has a gap at column {column}, row {row}")
            elif unit.top != unit.bottom:
                problems.append(f"dummy ring position at {unit.where(dbu)} holds a unit from {unit.top} to {unit.bottom}")


def check_groups(units, grid, problems, dbu):
    taken, columns, rows, centre, _ = grid

    def mirror(unit):
        column, row = unit.cell
        return taken.get((columns - 1 - column, rows - 1 - row))

    def radius(unit):
        return math.hypot(unit.x - centre[0], unit.y - centre[1])

    groups = defaultdict(list)
    for unit in units:
        if unit.cell is not None and unit.top != unit.bottom:
            groups[unit.key].append(unit)

    singles, grouped = [], []
    for key, members in sorted(groups.items(), key=lambda item: str(item[0])):
        name = f"{key[0]}/{key[1]} ({key[2][0] * dbu:g} um)"
        unpaired = [unit for unit in members if (partner := mirror(unit)) is None or partner.key != key]
        if len(members) == 1:
            singles += members
            continue
        if len(unpaired) > 1:
            problems.append(f"group {name}: {len(unpaired)} of {len(members)} units have no point-symmetric partner")
        elif unpaired:
            # One odd unit on a group's nets, such as a terminating unit, counts as a single.
            singles += unpaired
            members = [unit for unit in members if unit not in unpaired]
        grouped += members
        if members:
            dx = sum(unit.x for unit in members) / len(members) - centre[0]
            dy = sum(unit.y for unit in members) / len(members) - centre[1]
            if abs(dx) > TOLERANCE or abs(dy) > TOLERANCE:
                problems.append(f"group {name}: centroid ({dx * dbu:.3f}, {dy * dbu:.3f}) um off the array centre")

    for unit in singles:
        partner = mirror(unit)
        if partner is None or partner not in singles:
            problems.append(f"single unit {unit.top}/{unit.bottom} at {unit.where(dbu)} has no single as its point-symmetric partner")
    if singles and grouped:
        outer = max(singles, key=radius)
        inner = min(grouped, key=radius)
        if radius(outer) > radius(inner) + TOLERANCE:
            problems.append(f"single unit {outer.top}/{outer.bottom} at {outer.where(dbu)} lies further out than "
                            f"group unit {inner.top}/{inner.bottom} at {inner.where(dbu)}")
    return groups, singles


def route_lengths(layout, top, problems, dbu):
    """Length of the met4 path that ends on each top-plate pin."""
    paths = [shape.path.transformed(trans) for shape, trans in shapes(layout, top, CONDUCTORS["met4"]) if shape.is_path()]
    labels = []
    for spec in TEXTS["met4"]:
        for shape, trans in shapes(layout, top, spec):
            if shape.is_text():
                labels.append((shape.text.string, trans * shape.text.trans.disp))
    lengths = {}
    for plate in PLATES:
        points = [point for text, point in labels if text == plate]
        found = [path for path in paths for point in points if path.polygon().inside(point)]
        if len(found) != 1:
            problems.append(f"top plate {plate}: expected one met4 route ending on its pin, found {len(found)}")
            continue
        spine = list(found[0].each_point())
        lengths[plate] = sum(math.hypot(b.x - a.x, b.y - a.y) for a, b in zip(spine, spine[1:]))
    if len(lengths) == len(PLATES):
        values = [lengths[plate] for plate in PLATES]
        if max(values) - min(values) > TOLERANCE:
            shown = ", ".join(f"{plate} {lengths[plate] * dbu:.3f} um" for plate in PLATES)
            problems.append(f"top-plate routes differ in length: {shown}")
    return lengths


def check(path):
    layout, top = read(path)
    dbu = layout.dbu
    problems = []
    units = read_units(layout, top, problems)
    l2n, regions = connectivity(layout, top)
    for unit in units:
        centre = db.Point(round(unit.x), round(unit.y))
        unit.top = net_name(l2n.probe_net(regions["capm"], centre))
        unit.bottom = net_name(l2n.probe_net(regions["met3"], centre))

    grid = place_on_grid(units, problems, dbu)
    if grid is None:
        return problems, {}
    pitch = grid[4]
    check_orientation(layout, top, units, problems, dbu, pitch)
    check_ring(grid, problems, dbu)
    groups, singles = check_groups(units, grid, problems, dbu)
    lengths = route_lengths(layout, top, problems, dbu)
    summary = {"units": len(units), "groups": sum(len(members) > 1 for members in groups.values()),
               "singles": len(singles), "columns": grid[1], "rows": grid[2],
               "pitch_um": (pitch[0] * dbu, pitch[1] * dbu), "routes_um": {k: v * dbu for k, v in lengths.items()}}
    return problems, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Common-centroid check of a drawn capacitor array")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        problems, summary = check(arguments.gds)
    except Unreadable as error:
        print(f"centroid check: cannot read the array: {error}")
        return 2
    for problem in problems:
        print(f"centroid check: {problem}")
    if problems:
        print(f"centroid check FAILED: {len(problems)} problems in {arguments.gds}")
        return 1
    routes = ", ".join(f"{plate} {length:.3f} um" for plate, length in summary["routes_um"].items())
    print(f"centroid check passed: {summary['units']} units on a {summary['columns']} x {summary['rows']} grid "
          f"at {summary['pitch_um'][0]:g} x {summary['pitch_um'][1]:g} um, {summary['groups']} groups, "
          f"{summary['singles']} singles, top-plate routes {routes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

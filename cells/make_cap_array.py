#!/usr/bin/env python3

import sys
from pathlib import Path

ROWS = 8
BITS = 4
DAC_BITS = 7
CORE = 20  # core grid is CORE x CORE, the dummy ring adds one position on each side

UNIT_SIDE = 2.1
HALF_SIDE = 1.44  # (1.44 + 0.15)^2 is half of (2.1 + 0.15)^2 in the kit's area formula
UNIT = f"w={UNIT_SIDE} l={UNIT_SIDE}"
HALF = f"w={HALF_SIDE} l={HALF_SIDE}"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# MIM model: c = ca * (w + dw) * (l + dw), nominal ca = 2 fF/um2, dw = 0.15 um
CAP_AREA = 2.0
CAP_DW = 0.15

# estimated wire loads, fF
PITCH = 4.0                                  # um, unit pitch with room for bottom-plate routes
STRAP = CORE * CORE * PITCH                  # one met4 strap per plate along every core row
ROUTE = 100.0                                # um, each top plate to the comparator
TOP_PLATE = round(0.04 * (STRAP + ROUTE))    # 0.04 fF/um of met4
COUPLING = round(0.02 * ROUTE)               # both routes run side by side at minimum met4 spacing
BOTTOM_PER_UNIT = 2.0                        # met3 plate edge and its share of the group route


def ports():
    names = ["col", "dac"]
    names += [f"bcol{index}" for index in range(ROWS * BITS)]
    names += [f"bdac{bit}" for bit in range(DAC_BITS)]
    return names + ["half", "vss"]


def unit_capacitance(width):
    return CAP_AREA * (width + CAP_DW) ** 2


def groups():
    """Groups of two or more units as (name, top, bottom, pairs)."""
    result = []
    for row in range(ROWS):
        for bit in range(1, BITS):
            net = f"bcol{BITS * row + bit}"
            result.append((net, "col", net, 2 ** bit // 2))
    for bit in range(1, DAC_BITS):
        net = f"bdac{bit}"
        result.append((net, "dac", net, 2 ** bit // 2))
    result.append(("gcol", "col", "vss", 72 // 2))
    result.append(("gdac", "dac", "vss", 64 // 2))
    return result


def singles():
    """Single units, paired two by two, as (name, top, bottom, size)."""
    pairs = []
    for row in range(0, ROWS, 2):
        first, second = f"bcol{BITS * row}", f"bcol{BITS * (row + 1)}"
        pairs.append(((first, "col", first, UNIT), (second, "col", second, UNIT)))
    pairs.append((("bdac0", "dac", "bdac0", UNIT), ("term", "dac", "vss", UNIT)))
    pairs.append((("half_col", "col", "half", HALF), ("half_dac", "dac", "vss", HALF)))
    return pairs


def mirror(position):
    row, column = position
    return CORE - 1 - row, CORE - 1 - column


def pair_slots():
    """Core positions as point-symmetric pairs, nearest the centre first."""
    centre = (CORE - 1) / 2
    slots = []
    for row in range(CORE):
        for column in range(CORE):
            position = (row, column)
            if position < mirror(position):
                distance = (row - centre) ** 2 + (column - centre) ** 2
                slots.append((distance, position))
    slots.sort()
    return [(position, mirror(position)) for _, position in slots]


def place():
    """Map every core position to (name, top, bottom, size)."""
    slots = pair_slots()
    placement = {}

    # SINGLES NEAREST THE CENTRE
    single_pairs = singles()
    for (first, second), (here, there) in zip(single_pairs, slots):
        placement[here] = first
        placement[there] = second
    slots = slots[len(single_pairs):]

    # GROUPS SPREAD EVENLY OVER THE RADIUS
    # Each slot goes to the group furthest behind its share, so every group
    # has about the same mix of inner and outer pairs.
    group_list = groups()
    total = sum(pairs for *_, pairs in group_list)
    taken = [0] * len(group_list)
    for index, (here, there) in enumerate(slots[:total]):
        deficit = [(index + 1) * pairs / total - taken[number]
                   for number, (*_, pairs) in enumerate(group_list)]
        number = max(range(len(group_list)), key=lambda k: deficit[k])
        name, top, bottom, _ = group_list[number]
        placement[here] = (f"{name}_{2 * taken[number]}", top, bottom, UNIT)
        placement[there] = (f"{name}_{2 * taken[number] + 1}", top, bottom, UNIT)
        taken[number] += 1

    # SPARE CORNER POSITIONS
    for index, (here, there) in enumerate(slots[total:]):
        placement[here] = (f"dummy_{2 * index}", "vss", "vss", UNIT)
        placement[there] = (f"dummy_{2 * index + 1}", "vss", "vss", UNIT)
    return placement


def check(placement):
    """Every plate holds 192.5 units, and every bottom net sits on the array centre."""
    plate = {"col": 0.0, "dac": 0.0}
    sums = {}
    for (row, column), (_, top, bottom, size) in placement.items():
        if top in plate:
            plate[top] += unit_capacitance(HALF_SIDE if size == HALF else UNIT_SIDE)
        if bottom != "vss" and bottom != "half":
            count, row_sum, column_sum = sums.get(bottom, (0, 0, 0))
            sums[bottom] = (count + 1, row_sum + row, column_sum + column)
    for name, capacitance in plate.items():
        units = capacitance / unit_capacitance(UNIT_SIDE)
        assert abs(units - 192.5) < 0.01, f"{name} plate holds {units:.3f} units"
    centre = CORE - 1
    for net, (count, row_sum, column_sum) in sums.items():
        if count > 1:
            assert 2 * row_sum == centre * count and 2 * column_sum == centre * count, net
    for index in range(ROWS * BITS):
        assert sums[f"bcol{index}"][0] == 2 ** (index % BITS), f"bcol{index}"
    for bit in range(DAC_BITS):
        assert sums[f"bdac{bit}"][0] == 2 ** bit, f"bdac{bit}"


def units_on(net, placement):
    return sum(0.5 if size == HALF else 1 for _, _, bottom, size in placement.values() if bottom == net)


def netlist():
    placement = place()
    check(placement)
    lines = [f".subckt solcim_cap_array {' '.join(ports())}",
             "* generated by cells/make_cap_array.py; edit the script, not this file", ""]

    ring = 0
    for row in range(CORE + 2):
        lines.append(f"* ROW {row}")
        for column in range(CORE + 2):
            core = (row - 1, column - 1)
            if core in placement:
                name, top, bottom, size = placement[core]
            else:
                name, top, bottom, size = f"ring_{ring}", "vss", "vss", UNIT
                ring += 1
            lines.append(f"x{name} {top} {bottom} {DEVICE} {size}   ; r{row}c{column}")
        lines.append("")

    lines.append("* WIRE ESTIMATES")
    lines.append(f"cw_col col vss {TOP_PLATE}f   ; top-plate straps and route to the comparator")
    lines.append(f"cw_dac dac vss {TOP_PLATE}f")
    lines.append(f"cw_plates col dac {COUPLING}f   ; side by side along the route only")
    for net in ports()[2:-1]:
        femtofarads = BOTTOM_PER_UNIT * max(units_on(net, placement), 1)
        lines.append(f"cw_{net} {net} vss {femtofarads:g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "solcim_cap_array.spice").write_text(netlist())

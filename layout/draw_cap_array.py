import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import placement  # noqa: E402

CELL = "solcim_cap_array"

MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_PIN = (71, 16)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
TAP = (65, 20)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)

# Lengths in nm
PITCH = round(placement.PITCH_UM * 1000)
UNIT = round(placement.UNIT_SIDE_UM * 1000)
HALF = round(placement.HALF_SIDE_UM * 1000)
PLATE_RIM = 140       # met3 around a capm
RING_RIM = 550        # outer met3 of the ring, room for its tie via3
CUT = 200             # via2 and via3
CONTACT_MARGIN = 200  # via3 array to capm edge, Magic's mimcc needs 0.14 um
CUT_PITCH = 400
VIA1_CUT = 150
VIA4_CUT = 800
BUS = 260
BUS_PITCH = 400
TRUNK = 1200
ROUTE = 1000
JUMPER = 1600         # met5 minimum width
STRAP_END = 800       # strap past the last capm, as far as the other trunk allows
JUMPER_LANDING = 1500  # strap past the capm edge where a via4 lands
PIN = 600
PLATE_TRIM = 10000    # DAC plate trim, set by array_transfer's level at count 120
TRIM_WIDTH = PITCH - UNIT - 2 * 300  # met4 spacing to the straps on both sides

# Offsets above a unit's capm row edge (unit centre + UNIT / 2)
TAB_VIA = 240         # via2 and tie via3, 0.14 um clear of capm in both decks
TAB_TOP = TAB_VIA + CUT + 65
TAB_OFFSET = 600      # bottom-plate tab left of centre, dummy tie right of it
PAD = (300, 155, TAB_VIA + CUT + 85)   # met2 over the via2, width, bottom and top
STACK = TAB_VIA + CUT // 2             # via1 and mcon under the via2
LANDING = (320, 260)  # met1 around a via1

# The tracks run in li and the stubs cross them in met1, so that one grounded
# met2 sheet can cover every track and stub of a channel without a slot, and
# the sheet sits far enough above the long tracks to hold their load on vref
# down. Under the sheet no strap sees a stub, so each stub stops at its own
# track.
MCON_CUT = 170
STUB = 230            # met1 over an mcon, 0.03 um each side
TRACK = 230           # li over an mcon
LI_LANDING = MCON_CUT + 2 * 80
TRACK_PITCH = 400
TRACKS = 6
HOLE = 300            # sheet to capm; nearer, the bottom plates load vref more
SHEET_TOP = PITCH - UNIT - 140
WIDE_SPACE = 280                       # met2 to a sheet wider than 3 um
NOTCH = (PAD[0] + 2 * WIDE_SPACE, PAD[2] + WIDE_SPACE)  # around each pad, width and top
FIRST_TRACK = (NOTCH[1] + SHEET_TOP - (TRACKS - 1) * TRACK_PITCH) // 20 * 10
STUB_TOP = FIRST_TRACK + (TRACKS - 1) * TRACK_PITCH + MCON_CUT // 2 + 60

BUS_GAP = 1500        # ring met3 to the first bus line
VSS_BUS_GAP = 600     # room for the via2 pad that joins the ring
TURN_DROP = 2000      # top-plate routes turn below the ring
PIN_OFFSET = 2500     # col and dac pins either side of the centre line

# Offsets of the grounded shield above a row's capm edge. Its met3 keeps
# 1.34 um from the capm on both sides of the channel.
SHIELD_MET3 = (1400, 2000)
SHIELD_MET4 = (1200, 2200)
SHIELD_CLEAR = 600    # met4 shield to a trunk or the half unit's drop

LEFT_NETS = ["vss", "half"] + [f"bcol{index}" for index in range(placement.ROWS * placement.BITS)]
RIGHT_NETS = ["vss"] + [f"bdac{bit}" for bit in range(placement.DAC_BITS)]


def position(unit):
    return round(unit.x_um * 1000), round(unit.y_um * 1000)


def grid_x(column):
    return round((column - (placement.SIDE - 1) / 2) * PITCH)


def grid_y(row):
    return round(((placement.SIDE - 1) / 2 - row) * PITCH)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {}

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.top.shapes(self.layers[layer])

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def pin(self, layer, net, left, bottom, right, top):
        self.box(layer, left, bottom, right, top)
        self.shapes(layer).insert(db.Text(net, db.Trans((left + right) // 2, (bottom + top) // 2)))


# UNITS

def via3_array(drawing, x, y, side):
    count = (side - 2 * CONTACT_MARGIN + CUT_PITCH - CUT) // CUT_PITCH
    start = -((count - 1) * CUT_PITCH) // 2
    for i in range(count):
        for j in range(count):
            drawing.square(VIA3, x + start + i * CUT_PITCH, y + start + j * CUT_PITCH, CUT)


def draw_capacitor(drawing, unit):
    x, y = position(unit)
    side = HALF if unit.half else UNIT
    drawing.square(CAPM, x, y, side)
    via3_array(drawing, x, y, side)
    if not unit.ring:
        drawing.square(MET3, x, y, side + 2 * PLATE_RIM)


def draw_bottom_tab(drawing, unit, track_y):
    """met3 tab and a via stack down to a met1 stub that meets its li track through an mcon.

    A grounded unit (track_y None) joins the sheet through a met2 bridge instead.
    """
    # Offsets count from a full unit's edge for the half units too, so every
    # unit has its via2 in the same place.
    x, y = position(unit)
    edge = y + UNIT // 2
    stub = x - TAB_OFFSET
    drawing.box(MET3, stub - 165, y, stub + 165, edge + TAB_TOP)
    drawing.box(VIA2, stub - CUT // 2, edge + TAB_VIA, stub + CUT // 2, edge + TAB_VIA + CUT)
    drawing.box(MET2, stub - PAD[0] // 2, edge + PAD[1], stub + PAD[0] // 2, edge + PAD[2])
    drawing.square(VIA1, stub, edge + STACK, VIA1_CUT)
    drawing.box(MET1, stub - LANDING[0] // 2, edge + STACK - LANDING[1] // 2,
                stub + LANDING[0] // 2, edge + STACK + LANDING[1] // 2)
    if track_y is None:
        drawing.box(MET2, stub - PAD[0] // 2, edge + PAD[2], stub + PAD[0] // 2, edge + NOTCH[1])
    else:
        drawing.box(MET1, stub - STUB // 2, edge + STACK, stub + STUB // 2, track_y + MCON_CUT // 2 + 60)
        drawing.square(MCON, stub, track_y, MCON_CUT)
        drawing.box(LI, stub - LI_LANDING // 2, track_y - TRACK // 2, stub + LI_LANDING // 2, track_y + TRACK // 2)


def draw_dummy_tie(drawing, unit):
    """Dummy top plate to its own bottom plate, through a via3 above the capm."""
    x, y = position(unit)
    edge = y + UNIT // 2
    tie = x + TAB_OFFSET
    drawing.square(MET4, x, y, UNIT)
    drawing.box(MET3, tie - 190, y, tie + 190, edge + TAB_VIA + CUT + 90)
    drawing.box(VIA3, tie - CUT // 2, edge + TAB_VIA, tie + CUT // 2, edge + TAB_VIA + CUT)
    drawing.box(MET4, tie - 165, y, tie + 165, edge + TAB_TOP)


# DUMMY RING
# The ring's bottom plates are one met3 frame, tied to the vss bus on both
# sides; each ring unit ties its top plate to the frame through a via3
# outside its capm, on the outer side.

def draw_ring(drawing, ring_units):
    low, high = grid_x(0), grid_x(placement.SIDE - 1)
    inner = UNIT // 2 + PLATE_RIM
    outer = UNIT // 2 + RING_RIM
    drawing.box(MET3, low - outer, high - inner, high + outer, high + outer)
    drawing.box(MET3, low - outer, low - outer, high + outer, low + inner)
    drawing.box(MET3, low - outer, low - outer, low + inner, high + outer)
    drawing.box(MET3, high - inner, low - outer, high + outer, high + outer)

    for unit in ring_units:
        x, y = position(unit)
        drawing.square(MET4, x, y, UNIT)
        reach = UNIT // 2 + TAB_VIA
        if unit.row == 0:
            dx, dy = 0, 1
        elif unit.row == placement.SIDE - 1:
            dx, dy = 0, -1
        else:
            dx, dy = (-1, 0) if unit.column == 0 else (1, 0)
        cx = x + dx * (reach + CUT // 2)
        cy = y + dy * (reach + CUT // 2)
        drawing.square(VIA3, cx, cy, CUT)
        cover = CUT // 2 + 65
        if dx == 0:
            drawing.box(MET4, cx - cover, y, cx + cover, cy + dy * cover)
        else:
            drawing.box(MET4, x, cy - cover, cx + dx * cover, cy + cover)


# BOTTOM-PLATE TRACKS AND BUSES

def bus_positions():
    left_edge = grid_x(0) - UNIT // 2 - RING_RIM - BUS_GAP
    right_edge = grid_x(placement.SIDE - 1) + UNIT // 2 + RING_RIM + BUS_GAP
    where = {}
    for index, net in enumerate(LEFT_NETS):
        offset = 0 if index == 0 else VSS_BUS_GAP + (index - 1) * BUS_PITCH
        where[("left", net)] = left_edge - offset
    for index, net in enumerate(RIGHT_NETS):
        offset = 0 if index == 0 else VSS_BUS_GAP + (index - 1) * BUS_PITCH
        where[("right", net)] = right_edge + offset
    return where


def exit_side(net, plate):
    if net == "vss":
        return "left" if plate == "col" else "right"
    return "left" if net in LEFT_NETS else "right"


def draw_tracks(drawing, units):
    buses = bus_positions()
    reach = {}
    for row in range(1, placement.SIDE - 1):
        members = [unit for unit in units if unit.row == row and not unit.ring]
        plate = placement.row_plate(row - 1)
        nets = sorted({unit.bottom for unit in members} - {"vss"})
        assert len(nets) <= TRACKS, (row, nets)
        edge = grid_y(row) + UNIT // 2
        for unit in members:
            if unit.bottom == "vss":
                draw_bottom_tab(drawing, unit, None)
        for level, net in enumerate(nets):
            track_y = edge + FIRST_TRACK + level * TRACK_PITCH
            side = exit_side(net, plate)
            bus_x = buses[(side, net)]
            stubs = []
            for unit in members:
                if unit.bottom == net:
                    draw_bottom_tab(drawing, unit, track_y)
                    stubs.append(position(unit)[0] - TAB_OFFSET)
            reach_past = LI_LANDING // 2
            far = max(stubs) + reach_past if side == "left" else min(stubs) - reach_past
            drawing.box(LI, bus_x, track_y - TRACK // 2, far, track_y + TRACK // 2)
            drawing.box(LI, bus_x - LI_LANDING // 2, track_y - TRACK // 2, bus_x + LI_LANDING // 2, track_y + TRACK // 2)
            drawing.square(MCON, bus_x, track_y, MCON_CUT)
            drawing.box(MET1, bus_x - LANDING[0] // 2, track_y - LANDING[1] // 2, bus_x + LANDING[0] // 2, track_y + LANDING[1] // 2)
            drawing.square(VIA1, bus_x, track_y, VIA1_CUT)
            reach[(side, net)] = max(reach.get((side, net), track_y), track_y)
    return reach


# GROUND SHEET
# One grounded met2 sheet fills the array from ring centre to ring centre,
# under every strap between the units and over every track, with a hole
# round each capm and a notch round each pad. Magic's fringe from a strap
# edge then ends on the sheet or on a unit's own met3 and hardly reaches a
# track. The sheet joins the ring's frame through via2 between the ring units.

def draw_sheet(drawing, units):
    left, right = grid_x(0), grid_x(placement.SIDE - 1)
    top, bottom = grid_y(0), grid_y(placement.SIDE - 1)
    sheet = db.Region(db.Box(left, bottom, right, top))
    holes = db.Region()
    for unit in units:
        x, y = position(unit)
        side = UNIT + 2 * HOLE
        holes.insert(db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
        if not unit.ring:
            stub, edge = x - TAB_OFFSET, y + UNIT // 2
            holes.insert(db.Box(stub - NOTCH[0] // 2, y, stub + NOTCH[0] // 2, edge + NOTCH[1]))
    drawing.shapes(MET2).insert(sheet - holes)

    # Half a pitch from every unit centre, so that no unit seems to own them.
    for row in range(placement.SIDE - 1):
        middle = grid_y(row) - PITCH // 2
        for x, inward in ((left, 1), (right, -1)):
            for offset in (300, 300 + CUT_PITCH):
                drawing.square(VIA2, x + inward * offset, middle, CUT)


def draw_buses(drawing, reach):
    buses = bus_positions()
    bottom = grid_y(placement.SIDE - 1) - UNIT // 2 - RING_RIM
    # vss buses to the ring frame, level with a ring unit's centre
    y = grid_y(10)
    for (side, net), x in buses.items():
        top = reach[(side, net)] + VIA1_CUT // 2 + 85 if net != "vss" else y + 185
        drawing.box(MET2, x - BUS // 2, bottom, x + BUS // 2, top)
        if not (side == "right" and net == "vss"):
            drawing.pin(MET2_PIN, net, x - BUS // 2, bottom, x + BUS // 2, bottom + PIN)

    for side, sign in (("left", -1), ("right", 1)):
        x = buses[(side, "vss")]
        frame = grid_x(0 if side == "left" else placement.SIDE - 1) + sign * (UNIT // 2 + RING_RIM)
        drawing.box(MET3, x + sign * 165, y - 250, frame, y + 250)
        drawing.square(VIA2, x, y, CUT)
        drawing.box(MET2, x - 140, y - 185, x + 140, y + 185)


# TOP PLATES
# One met4 strap over each core row, joined to its plate's trunk: col on the
# left, dac on the right. Units of another top net in a row (spare dummies,
# the column's half unit) get their own met4, and a met5 jumper carries the
# strap over them.

def trunk_x(plate):
    # next to the ring's met4, so that every row end has room for a full strap end
    offset = UNIT // 2 + 300 + TRUNK // 2
    return grid_x(0) + offset if plate == "col" else grid_x(placement.SIDE - 1) - offset


def draw_jumper(drawing, first, second, y):
    for x in (first, second):
        drawing.square(VIA4, x, y, VIA4_CUT)
    drawing.box(MET5, min(first, second) - VIA4_CUT // 2 - 310, y - JUMPER // 2,
                max(first, second) + VIA4_CUT // 2 + 310, y + JUMPER // 2)


def draw_row_strap(drawing, row, members):
    plate = placement.row_plate(row - 1)
    y = grid_y(row)
    trunk = trunk_x(plate)
    direction = 1 if plate == "col" else -1
    order = sorted(members, key=lambda unit: direction * unit.column)

    runs = [["trunk"]]
    for unit in order:
        own = unit.top == plate
        if own == (runs[-1][0] == "trunk" or runs[-1][0].top == plate):
            runs[-1].append(unit)
        else:
            runs.append([unit])
    own_runs = [run for run in runs if run[0] == "trunk" or run[0].top == plate]

    landing = {}
    for number, run in enumerate(own_runs):
        units = [unit for unit in run if unit != "trunk"]
        followed = number + 1 < len(own_runs)
        if "trunk" in run:
            near = trunk
        else:
            near = position(units[0])[0] - direction * (UNIT // 2 + JUMPER_LANDING)
            landing[(number, "near")] = near + direction * (VIA4_CUT // 2 + 190)
        if units:
            far = position(units[-1])[0] + direction * (UNIT // 2 + (JUMPER_LANDING if followed else STRAP_END))
            landing[(number, "far")] = far - direction * (VIA4_CUT // 2 + 190)
        else:
            far = trunk
            landing[(number, "far")] = trunk
        if near != far:
            drawing.box(MET4, near, y - UNIT // 2, far, y + UNIT // 2)
    for number in range(len(own_runs) - 1):
        draw_jumper(drawing, landing[(number, "far")], landing[(number + 1, "near")], y)


def draw_top_plates(drawing, units):
    rows = {}
    for unit in units:
        if not unit.ring:
            rows.setdefault(unit.row, []).append(unit)
    for row, members in rows.items():
        draw_row_strap(drawing, row, members)
        for unit in members:
            if unit.group == "dummy":
                draw_dummy_tie(drawing, unit)
            elif unit.group == "half_col":
                # The column's half unit sits in a DAC row: its met4 drops to
                # the column strap of the row below.
                x, y = position(unit)
                drawing.square(MET4, x, y, HALF)
                drawing.box(MET4, x + 150, grid_y(unit.row + 1) + UNIT // 2, x + 650, y)

    # trunks and the two routes to the pins, mirror images of each other
    route_start = grid_y(placement.SIDE - 1)
    turn = grid_y(placement.SIDE - 1) - UNIT // 2 - RING_RIM - TURN_DROP
    for plate, sign in (("col", -1), ("dac", 1)):
        x = trunk_x(plate)
        rows_of_plate = [row for row in rows if placement.row_plate(row - 1) == plate]
        top = grid_y(min(rows_of_plate)) + UNIT // 2
        drawing.box(MET4, x - TRUNK // 2, route_start - ROUTE // 2, x + TRUNK // 2, top)
        pin_x = sign * PIN_OFFSET
        spine = [db.Point(x, route_start), db.Point(x, turn), db.Point(pin_x, turn)]
        drawing.shapes(MET4).insert(db.Path(spine, ROUTE))
        drawing.pin(MET4_PIN, plate, pin_x + sign * PIN, turn - ROUTE // 2, pin_x, turn + ROUTE // 2)

    # Without it the column plate's wiring holds about 4 fF more than the DAC
    # plate's in the extraction at tt, so the DAC plate gets a met4 trim over
    # the sheet, running in from its trunk in the bottom channel, where no
    # track runs.
    x = trunk_x("dac") - TRUNK // 2
    y = grid_y(placement.SIDE - 2) - PITCH // 2
    drawing.box(MET4, x - PLATE_TRIM, y - TRIM_WIDTH // 2, x, y + TRIM_WIDTH // 2)


# SHIELDS
# A grounded met4 line between every two straps keeps the column and DAC
# plates from coupling across the channel. It drops through via3 to a met3
# line that reaches the ring's frame at both ends.

def draw_shields(drawing, units):
    left = grid_x(0) - UNIT // 2 - PLATE_RIM
    right = grid_x(placement.SIDE - 1) + UNIT // 2 + PLATE_RIM
    first = trunk_x("col") + TRUNK // 2 + SHIELD_CLEAR
    last = trunk_x("dac") - TRUNK // 2 - SHIELD_CLEAR
    drops = {}
    for unit in units:
        if unit.group == "half_col":
            x, _ = position(unit)
            drops.setdefault(unit.row + 1, []).append((x + 150 - SHIELD_CLEAR, x + 650 + SHIELD_CLEAR))

    for row in range(2, placement.SIDE - 1):
        edge = grid_y(row) + UNIT // 2
        drawing.box(MET3, left, edge + SHIELD_MET3[0], right, edge + SHIELD_MET3[1])
        segments = [[first, last]]
        for start, stop in sorted(drops.get(row, [])):
            segments[-1][1] = start
            segments.append([stop, last])
        for start, stop in segments:
            drawing.box(MET4, start, edge + SHIELD_MET4[0], stop, edge + SHIELD_MET4[1])
            for x in (start + 300, stop - 300):
                drawing.square(VIA3, x, edge + (SHIELD_MET3[0] + SHIELD_MET3[1]) // 2, CUT)


# SUBSTRATE TAP
# One p tap under the left vss bus ties the substrate to vss, so the
# extraction does not leave the plates' substrate capacitance on a floating
# node that couples every net to every other.

def draw_substrate_tap(drawing):
    x = bus_positions()[("left", "vss")]
    y = grid_y(placement.SIDE - 1) - UNIT // 2 - RING_RIM - 1500
    drawing.square(TAP, x, y, 800)
    drawing.square(PSDM, x, y, 1050)
    drawing.square(LICON, x, y, 170)
    drawing.square(LI, x, y, 500)
    drawing.square(MCON, x, y, 170)
    drawing.box(MET1, x - 250, y - 250, x + 250, y + 1000)
    drawing.square(VIA1, x, y + 750, VIA1_CUT)
    drawing.box(MET2, x - BUS // 2, y + 500, x + BUS // 2,
                grid_y(placement.SIDE - 1) - UNIT // 2 - RING_RIM + 10)


def draw(path):
    units = placement.UNITS
    drawing = Drawing()
    for unit in units:
        draw_capacitor(drawing, unit)
    draw_ring(drawing, [unit for unit in units if unit.ring])
    draw_buses(drawing, draw_tracks(drawing, units))
    draw_top_plates(drawing, units)
    draw_shields(drawing, units)
    draw_sheet(drawing, units)
    draw_substrate_tap(drawing)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))


if __name__ == "__main__":
    default = Path(__file__).resolve().parent.parent / "build" / "gds" / f"{CELL}.gds"
    draw(Path(sys.argv[1]) if len(sys.argv) > 1 else default)

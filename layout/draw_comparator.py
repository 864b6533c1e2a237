"""Draws solcim_comparator: the kit's devices from Magic's generators, placed and wired here.

The cell is drawn as one half and the same half turned by 180 degrees about the
cell's centre, with the two sides' nets exchanged (inp and inn, dp and dn, ln
and lp, outp and outn). Every wire of one side therefore has its twin on the
other side, of the same length, layer and neighbours; a net of both halves
(tail, clk, vdd, vss) is drawn once a half. The clock inverters and the tail
are split in two halves, one a side.

Each half is one row of devices: the upper row holds, left to right, the
clock inverters and tail of that half, pair units 0 to 2, the latch, resets
and output NOR gate of side A (inp, dp, ln, outp), and pair units 3 to 5.
The pair's units are two-finger devices; the upper row reads dummy, A, B, and
B, A, dummy, so the lower row (turned) reads dummy, B, A, A, B, dummy: ABBA
above BAAB with dummies at both ends, each side's centroid at the centre.

Wiring: source and drain strips run down in met1 to met2 tracks in the
channel between the rows; gate contacts run up in met1 to met2 tracks above
the row; met3 verticals join tracks of one net. Taps and supply rails are at
the outer edges. Lengths are in nm.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit_devices import Device, generate, terminals  # noqa: E402

CELL = "solcim_comparator"

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# DEVICES
LVT = "sky130_fd_pr__pfet_01v8_lvt"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"

PAIR = Device(LVT, 1.25, 2, 2)      # a unit: two fingers, the drain between them; four units a side
LATCH_P = Device(LVT, 2, 0.5, 2)    # W4 L0.5 as two fingers, sources (dp or dn) outside
LATCH_N = Device(NMOS, 0.42, 0.5)
SWITCH_N = Device(NMOS, 0.42, 0.15)  # drain and latch resets, NOR pull-downs, clkb pull-down
NOR_P = Device(HVT, 0.84, 0.15)
TAIL = Device(HVT, 0.42, 2.5)       # half the tail
TAILGATE_P = Device(PMOS, 0.5, 0.15)
TAILGATE_N = Device(NMOS, 0.42, 4)
CLKB_P = Device(PMOS, 0.42, 1)

# The upper row, left to right: name, device, nets of its strips left to right, gate net.
# The upper half holds side A's latch (dp, ln) and the output NOR gate of side B (outn),
# whose inputs lp and outp come up from the turned half; the turned half holds their twins.
# "dummy" ties every terminal to vdd.
CLOCK_BLOCK = [
    ("tgn", TAILGATE_N, ["vss", "tailgate_a"], "clk"),
    ("tgp", TAILGATE_P, ["tailgate_a", "vdd"], "clk"),
    ("tail", TAIL, ["vdd", "tail"], "tailgate_a"),
]
PAIR_LEFT = [
    ("dum0", PAIR, None, None),
    ("unit1", PAIR, ["tail", "dp", "tail"], "inp"),
    ("unit2", PAIR, ["tail", "dn", "tail"], "inn"),
]
CORE = [
    ("srn_b", NOR_P, ["outn", "outn_stack"], "outp"),
    ("srn_a", NOR_P, ["outn_stack", "vdd"], "lp"),
    ("latp", LATCH_P, ["dp", "ln", "dp"], "lp"),
    ("latn", LATCH_N, ["vss", "ln"], "lp"),
    ("rstln", SWITCH_N, ["ln", "vss"], "clkb"),
    ("srn_c", SWITCH_N, ["vss", "outn"], "lp"),
    ("srn_d", SWITCH_N, ["outn", "vss"], "outp"),
    ("rstdp", SWITCH_N, ["vss", "dp"], "clkb"),
    ("ckn", SWITCH_N, ["vss", "clkb"], "clk"),
    ("ckp", CLKB_P, ["clkb", "vdd"], "clk"),
]
PAIR_RIGHT = [
    ("unit3", PAIR, ["tail", "dn", "tail"], "inn"),
    ("unit4", PAIR, ["tail", "dp", "tail"], "inp"),
    ("dum5", PAIR, None, None),
]

SWAP = {"inp": "inn", "dp": "dn", "ln": "lp", "outp": "outn", "outp_stack": "outn_stack",
        "tailgate_a": "tailgate_b"}
SWAP.update({b: a for a, b in list(SWAP.items())})


def twin(net):
    return SWAP.get(net, net)


# PLACEMENT
SAME_GAP = 450        # diffusion to diffusion, same well
WELL_GAP = 1000       # pmos diffusion to nmos diffusion across a well edge
ROW_BOTTOM = 4200     # diffusion bottom of the upper row, above the channel's seven slots

# TRACKS
TRACK = 320           # met2, 0.085 um round a via1 across it
TRACK_PITCH = 600
CUT1 = 150            # via1
PAD1 = (260, 320)     # met1 around a via1, width and height
CUT2 = 200            # via2
PAD2 = 370            # met2 around a via2, 0.085 um each side
JOG = 380             # met3 vertical, 0.09 um each side of a via2
JOG_END = 200         # met3 past the last via2
VERTICAL_PITCH = 700  # met3 verticals, 0.3 um apart
TRACK_END = 250       # met2 past the last via
GATE_CLEAR = 500      # highest gate contact to the first track above the row

# Channel slots (y = slot x pitch) for the upper row's sources and drains; the
# turned half takes the negative slots. Nets that share a slot never overlap.
# The nets that switch every decision (ln, clkb, tailgate, dp, dn) take the top
# slots, nearest the row, so that their strips are short.
CHANNEL = {"tail": 0, "vdd_left": 1, "vdd_right": 1, "vdd_clock": 1, "vss_core": 2, "vss_clock": 2,
           "outn_stack": 2, "outn": 3, "dn": 4, "dp": 5, "ln": 6, "clkb": 6, "tailgate_a": 6}
# Slots above the row for gate nets, those that switch every decision lowest.
# The inputs keep two slots from outp: a held output beside the other side's
# input kicks the floating plates by its decision (0.94 fF beside inn put
# 0.25 LSB on the resolved levels that end in five low decisions).
GATES = {"clkb": 0, "tailgate_a": 0, "outp": 1, "lp": 2, "clk": 3, "inn": 4, "inp": 5}
GATE_SLOTS = 6

# Verticals in met3 (x): each joins tracks of one net. A net of one side has its
# twin's vertical at -x; those that cross the centre line sit 1 um apart with
# their twins, and those of one half only keep clear of them.
X_CLK = -3000         # clk above to clk of the turned half below; its twin is clk too
X_CLKB_JOIN = 0       # clkb above to clkb below, so that both sides' resets release together
X_DP = 4000           # dp in the channel to dp of the turned half's units
X_LN = -800           # ln in the channel to the turned latch's and NOR gate's gates below
X_OUTP = 1800         # outp's gate track above to outp in the turned half's channel
X_INP = 5000          # inp's gate track above to the turned half's A units below
X_CLKB = 6000         # clkb from its inverter in the channel up to the reset gates
X_VSS_CORE = 7000     # core sources up to the vss rail
X_VDD_RIGHT = 8000    # clkb inverter's pmos source up to the vdd rail
X_VDD_LEFT = -6500    # NOR pmos source up to the vdd rail

# SUPPLY RAILS
RAIL = 600            # met1
RAIL_GAP = 700        # last gate track to the vdd rail
TAP_HEIGHT = 500
LICON_CUT = 170
CONTACT_PITCH = 500
WELL_RIM = 180        # nwell around pmos diffusion and ntap
WELL_BELOW = 400      # nwell below the row, past the generated devices' own wells
IMPLANT_RIM = 125
EDGE = 1200           # outer row end to the first edge strap
STRAP_PITCH = 1000
RAIL_VIA_OFFSET = 450  # via1 beside a rail's via2


class Half:
    """Shapes of one half, each with the net it carries where it matters."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, CUT1)
        self.box(MET1, x - PAD1[0] // 2, y - PAD1[1] // 2, x + PAD1[0] // 2, y + PAD1[1] // 2)

    def via2(self, x, y):
        self.square(VIA2, x, y, CUT2)
        self.square(MET2, x, y, PAD2)
        self.box(MET3, x - JOG // 2, y - JOG // 2, x + JOG // 2, y + JOG // 2)


def place_row(layout, half, cells):
    """Places the upper row; returns each device's terminals in the half's frame."""
    blocks = [CLOCK_BLOCK, PAIR_LEFT, CORE, PAIR_RIGHT]
    widths = {device: terminals(layout, cells[device]).diff.width() for device in cells}

    def kind(device):
        return "n" if device.model == NMOS else "p"

    def gap(a, b):
        return SAME_GAP if kind(a) == kind(b) else WELL_GAP

    def span(entries):
        total = 0
        for index, (_, device, _, _) in enumerate(entries):
            total += widths[device] + (gap(entries[index - 1][1], device) if index else 0)
        return total

    # The core is centred on x = 0, and the pair's units sit at equal distances either side.
    core_left = -span(CORE) // 2
    pair_gap = WELL_GAP
    positions = {}
    x = core_left
    for index, entry in enumerate(CORE):
        if index:
            x += gap(CORE[index - 1][1], entry[1])
        positions[entry[0]] = x
        x += widths[entry[1]]
    x = -core_left + pair_gap
    for index, entry in enumerate(PAIR_RIGHT):
        positions[entry[0]] = x
        x += widths[entry[1]] + SAME_GAP
    x = core_left - pair_gap
    for entry in reversed(PAIR_LEFT):
        x -= widths[entry[1]]
        positions[entry[0]] = x
        x -= SAME_GAP
    x += SAME_GAP
    for index, entry in enumerate(reversed(CLOCK_BLOCK)):
        right_neighbour = PAIR_LEFT[0] if index == 0 else list(reversed(CLOCK_BLOCK))[index - 1]
        x -= gap(entry[1], right_neighbour[1]) + widths[entry[1]]
        positions[entry[0]] = x

    placed = []
    for entry in CLOCK_BLOCK + PAIR_LEFT + CORE + PAIR_RIGHT:
        name, device, strips, gate = entry
        cell = cells[device]
        term = terminals(layout, cell)
        shift = db.Trans(positions[name] - term.diff.left, ROW_BOTTOM - term.diff.bottom)
        half.cell.insert(db.CellInstArray(cell.cell_index(), shift))
        moved = lambda box: box.transformed(shift)  # noqa: E731
        placed.append({
            "name": name, "device": device, "nets": strips, "gate": gate,
            "diff": moved(term.diff),
            "strips": [moved(box) for box in term.strips],
            "gates": [moved(box) for box in term.gates],
        })
    return placed


def channel_net(net, name):
    """The channel slot's name for supply nets, which are split by block."""
    if name in {entry[0] for entry in CLOCK_BLOCK}:
        return f"{net}_clock" if net in ("vss", "vdd") else net
    if net == "vss":
        return "vss_core"
    if net == "vdd":
        return "vdd_left" if name == "srn_a" else "vdd_right"
    return net


def draw_half(layout, half, cells):
    placed = place_row(layout, half, cells)
    row_top = max(item["diff"].top for item in placed)
    gate_top = max(box.top for item in placed for box in item["gates"])
    gate_y0 = gate_top + GATE_CLEAR + TRACK // 2
    vdd_rail = gate_y0 + (GATE_SLOTS - 1) * TRACK_PITCH + TRACK // 2 + RAIL_GAP + RAIL // 2
    vss_rail = vdd_rail + RAIL + 1400
    channel_y = {net: slot * TRACK_PITCH for net, slot in CHANNEL.items()}
    gate_y = {net: gate_y0 + slot * TRACK_PITCH for net, slot in GATES.items()}

    spans = {}

    def reach(key, x):
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    # Sources and drains down to their channel tracks.
    for item in placed:
        if item["nets"] is None:
            continue
        if len(item["nets"]) != len(item["strips"]):
            raise RuntimeError(f"{item['name']}: {len(item['strips'])} strips for {len(item['nets'])} nets")
        for net, strip in zip(item["nets"], item["strips"]):
            key = channel_net(net, item["name"])
            y = channel_y[key]
            x = strip.center().x
            half.box(MET1, strip.left, y, strip.right, strip.bottom + 10)
            half.via1(x, y)
            reach(("channel", key), x)

    # Gates up to their tracks above the row.
    dummy_stubs = []
    for item in placed:
        bars = item["gates"]
        left, right = bars[0].left, bars[-1].right
        bottom, top = min(b.bottom for b in bars), max(b.top for b in bars)
        half.box(MET1, left, bottom, right, top)
        x = (left + right) // 2
        if item["gate"] is None:
            # A dummy: strips and gate joined, up to the vdd rail.
            strips = item["strips"]
            half.box(MET1, strips[0].left, item["diff"].top - 100, strips[-1].right, top)
            half.box(MET1, x - 115, top - 10, x + 115, vdd_rail)
            dummy_stubs.append(x)
            continue
        y = gate_y[item["gate"]]
        half.box(MET1, x - 115, top - 10, x + 115, y)
        half.via1(x, y)
        reach(("gate", item["gate"]), x)

    # Verticals: (x, net, [(kind, key, y)]) with y the track's height in this half's frame.
    def twin_gate(net):
        return -gate_y[twin(net)]

    def twin_channel(net):
        return -channel_y[twin(net)]

    clock_items = [item for item in placed if item["name"] in {entry[0] for entry in CLOCK_BLOCK}]
    clock_x = [strip.center().x for item in clock_items for strip in item["strips"]]
    clock_left, clock_right = min(clock_x), max(clock_x)
    verticals = [
        (X_CLK, [("gate", "clk", gate_y["clk"]), ("twin_gate", "clk", twin_gate("clk"))]),
        (X_CLKB_JOIN, [("gate", "clkb", gate_y["clkb"]), ("twin_gate", "clkb", twin_gate("clkb"))]),
        (X_INP, [("gate", "inp", gate_y["inp"]), ("twin_gate", "inp", twin_gate("inp"))]),
        (X_DP, [("channel", "dp", channel_y["dp"]), ("twin_channel", "dp", twin_channel("dp"))]),
        (X_LN, [("channel", "ln", channel_y["ln"]), ("twin_gate", "ln", twin_gate("ln"))]),
        (X_OUTP, [("gate", "outp", gate_y["outp"]), ("twin_channel", "outp", twin_channel("outp"))]),
        (X_VSS_CORE, [("channel", "vss_core", channel_y["vss_core"]), ("rail", "vss", vss_rail)]),
        (X_CLKB, [("channel", "clkb", channel_y["clkb"]), ("gate", "clkb", gate_y["clkb"])]),
        (X_VDD_RIGHT, [("channel", "vdd_right", channel_y["vdd_right"]), ("rail", "vdd", vdd_rail)]),
        (X_VDD_LEFT, [("channel", "vdd_left", channel_y["vdd_left"]), ("rail", "vdd", vdd_rail)]),
        # In the clock block: tailgate between channel and gate tracks, supplies up to the rails.
        (clock_left + 1000, [("channel", "vss_clock", channel_y["vss_clock"]), ("rail", "vss", vss_rail)]),
        (clock_right - 2500, [("channel", "tailgate_a", channel_y["tailgate_a"]),
                              ("gate", "tailgate_a", gate_y["tailgate_a"])]),
        (clock_right - 1000, [("channel", "vdd_clock", channel_y["vdd_clock"]), ("rail", "vdd", vdd_rail)]),
    ]
    check_verticals(verticals)
    for x, stops in verticals:
        ys = [y for _, _, y in stops]
        half.box(MET3, x - JOG // 2, min(ys) - JOG_END, x + JOG // 2, max(ys) + JOG_END)
        for kind, key, y in stops:
            half.via2(x, y)
            if kind == "rail":
                rail_via1(half, x, y)
            elif kind in ("gate", "channel"):
                reach((kind, key), x)
            # A twin's track is drawn by the turned half; its span must reach -x there.
            elif kind == "twin_gate":
                reach(("gate", twin(key)), -x)
            else:
                reach(("channel", twin(key)), -x)

    # Tracks, from the first to the last via that each holds.
    for (kind, key), (low, high) in spans.items():
        y = channel_y[key] if kind == "channel" else gate_y[key]
        half.box(MET2, low - TRACK_END, y - TRACK // 2, high + TRACK_END, y + TRACK // 2)
    check_slots(spans)

    # WELLS, IMPLANTS AND TAPS
    groups = []
    for item in placed:
        kind = "n" if item["device"].model == NMOS else "p"
        if groups and groups[-1][0] == kind:
            groups[-1][1].append(item["diff"])
        else:
            groups.append((kind, [item["diff"]]))
    tap_bottom = vdd_rail - TAP_HEIGHT // 2
    row_left = min(item["diff"].left for item in placed)
    row_right = max(item["diff"].right for item in placed)
    edge = max(-row_left, row_right) + EDGE
    for kind, diffs in groups:
        left = min(d.left for d in diffs)
        right = max(d.right for d in diffs)
        bottom = min(d.bottom for d in diffs)
        top = max(d.top for d in diffs)
        implant = PSDM if kind == "p" else NSDM
        half.box(implant, left - IMPLANT_RIM, bottom - IMPLANT_RIM, right + IMPLANT_RIM, top + IMPLANT_RIM)
        if kind == "p":
            half.box(NWELL, left - WELL_RIM, bottom - WELL_BELOW, right + WELL_RIM, tap_bottom + TAP_HEIGHT + WELL_RIM)
            draw_tap(half, left, right, vdd_rail, NSDM)
    draw_tap(half, -edge, edge, vss_rail, PSDM)

    # Rails across the whole cell, and edge straps joining them to the turned half's rails.
    half.box(MET1, -edge - 2 * STRAP_PITCH, vdd_rail - RAIL // 2, edge + 2 * STRAP_PITCH, vdd_rail + RAIL // 2)
    half.box(MET1, -edge - 2 * STRAP_PITCH, vss_rail - RAIL // 2, edge + 2 * STRAP_PITCH, vss_rail + RAIL // 2)
    for x, rail in ((-edge - STRAP_PITCH, vdd_rail), (-edge - 2 * STRAP_PITCH + JOG // 2, vss_rail)):
        half.box(MET3, x - JOG // 2, -rail - JOG_END, x + JOG // 2, rail + JOG_END)
        for y in (rail, -rail):
            half.via2(x, y)
            rail_via1(half, x, y)
    return {
        "gate_y": gate_y, "channel_y": channel_y, "spans": spans,
        "vdd_rail": vdd_rail, "vss_rail": vss_rail, "edge": edge, "row_top": row_top,
    }


def rail_via1(half, x, y):
    """A via1 beside a via2 on a rail, joined in met2: the kit's decks refuse a stack."""
    half.via1(x + RAIL_VIA_OFFSET, y)
    half.box(MET2, x - PAD2 // 2, y - PAD2 // 2, x + RAIL_VIA_OFFSET + PAD2 // 2, y + PAD2 // 2)


def check_verticals(verticals):
    """Verticals of this half and the turned half's twins that share a height keep their pitch."""
    segments = []
    for x, stops in verticals:
        ys = [y for _, _, y in stops]
        segments.append((x, min(ys), max(ys)))
        segments.append((-x, -max(ys), -min(ys)))
    for index, (x1, low1, high1) in enumerate(segments):
        for x2, low2, high2 in segments[index + 1:]:
            if x1 == x2 and (low1, high1) == (low2, high2):
                continue    # a vertical that is its own twin
            if low1 <= high2 and low2 <= high1 and abs(x1 - x2) < VERTICAL_PITCH:
                raise RuntimeError(f"verticals at x {x1} and {x2} nm are too near")


def check_slots(spans):
    """Nets that share a slot must not overlap; an overlap would short them."""
    for kind, slots in (("channel", CHANNEL), ("gate", GATES)):
        by_slot = {}
        for key, slot in slots.items():
            if (kind, key) in spans:
                by_slot.setdefault(slot, []).append((spans[(kind, key)], key))
        for slot, nets in by_slot.items():
            nets.sort()
            for (a, name_a), (b, name_b) in zip(nets, nets[1:]):
                if a[1] + 2 * TRACK_END + 200 >= b[0]:
                    raise RuntimeError(f"{kind} slot {slot}: {name_a} and {name_b} overlap")


def draw_tap(half, left, right, y, implant):
    """A tap strip under a rail: tap diffusion, licons, li, mcons."""
    bottom, top = y - TAP_HEIGHT // 2, y + TAP_HEIGHT // 2
    half.box(TAP, left, bottom, right, top)
    half.box(implant, left - IMPLANT_RIM, bottom - IMPLANT_RIM, right + IMPLANT_RIM, top + IMPLANT_RIM)
    half.box(LI, left, y - LICON_CUT // 2 - 80, right, y + LICON_CUT // 2 + 80)
    count = (right - left - 2 * 200) // CONTACT_PITCH
    start = (left + right) // 2 - count * CONTACT_PITCH // 2
    for index in range(count + 1):
        x = start + index * CONTACT_PITCH
        half.square(LICON, x, y, LICON_CUT)
        half.square(MCON, x, y, LICON_CUT)


def label(cell, layout, layer, net, x, y, side=300):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
    cell.shapes(layout.layer(*layer)).insert(db.Text(net, db.Trans(x, y)))


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    devices = [entry[1] for entry in CLOCK_BLOCK + PAIR_LEFT + CORE + PAIR_RIGHT]
    cells = generate(devices, layout)
    top = layout.create_cell(CELL)
    half_cell = layout.create_cell(f"{CELL}_half")
    half = Half(layout, half_cell)
    frame = draw_half(layout, half, cells)
    top.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(2, False, 0, 0)))

    # PORTS: side A's on the upper half, side B's on their twins below.
    spans, gate_y, channel_y = frame["spans"], frame["gate_y"], frame["channel_y"]
    low, high = spans[("gate", "inp")]
    label(top, layout, MET2_PIN, "inp", high, gate_y["inp"])
    label(top, layout, MET2_PIN, "inn", -high, -gate_y["inp"])
    low, high = spans[("channel", "outn")]
    label(top, layout, MET2_PIN, "outn", (low + high) // 2, channel_y["outn"])
    label(top, layout, MET2_PIN, "outp", -(low + high) // 2, -channel_y["outn"])
    low, high = spans[("gate", "clk")]
    label(top, layout, MET2_PIN, "clk", low, gate_y["clk"])
    label(top, layout, MET1_PIN, "vdd", 0, frame["vdd_rail"])
    label(top, layout, MET1_PIN, "vss", 0, frame["vss_rail"])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/solcim_comparator.gds")

"""Draws solcim_plate_reset: the kit's two switch devices from Magic's generators, wired here.

One row: the nmos switch to ground, then the pmos in its well. Drains run down
in met1 to the plate's met2 track and sources to the vss track; gates run up to
their met2 pins. The ptap and vss rail lie below the tracks, the ntap and vdd
rail above the pmos. The column has two of these cells, one a plate, so both
plates see the same reset. Lengths are in nm.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw_comparator import (  # noqa: E402
    IMPLANT_RIM, MET1, MET1_PIN, MET2, MET2_PIN, NMOS, NSDM, NWELL, PSDM, RAIL, TRACK, TRACK_END,
    TRACK_PITCH, WELL_BELOW, WELL_RIM, WELL_GAP, TAP_HEIGHT, Half, draw_tap, label)
from layout.kit_devices import Device, generate, terminals  # noqa: E402

CELL = "solcim_plate_reset"

SWITCH_N = Device(NMOS, 0.42, 0.15)
SWITCH_P = Device("sky130_fd_pr__pfet_01v8", 0.42, 0.15)

# name, device, strip nets left to right, gate net
ROW = [
    ("nrst", SWITCH_N, ["vss", "plate"], "rst"),
    ("prst", SWITCH_P, ["plate", "vss"], "rstb"),
]
CHANNEL = {"plate": -1, "vss": -2}   # track slots below the row
PIN_RISE = 700                         # gate contact to its pin
RAIL_GAP = 900                         # pins to the vdd rail, and the vss track to the vss rail


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = generate([entry[1] for entry in ROW], layout)
    top = layout.create_cell(CELL)
    half = Half(layout, top)

    x = 0
    placed = []
    for name, device, nets, gate in ROW:
        term = terminals(layout, cells[device])
        shift = db.Trans(x - term.diff.left, -term.diff.bottom)
        top.insert(db.CellInstArray(cells[device].cell_index(), shift))
        placed.append((name, device, nets, gate,
                       term.diff.transformed(shift),
                       [box.transformed(shift) for box in term.strips],
                       [box.transformed(shift) for box in term.gates]))
        x += term.diff.width() + WELL_GAP

    spans = {}
    for _, _, nets, _, _, strips, _ in placed:
        for net, strip in zip(nets, strips):
            y = CHANNEL[net] * TRACK_PITCH
            half.box(MET1, strip.left, y, strip.right, strip.bottom + 10)
            half.via1(strip.center().x, y)
            low, high = spans.get(net, (strip.center().x, strip.center().x))
            spans[net] = (min(low, strip.center().x), max(high, strip.center().x))
    for net, (low, high) in spans.items():
        y = CHANNEL[net] * TRACK_PITCH
        half.box(MET2, low - TRACK_END, y - TRACK // 2, high + TRACK_END, y + TRACK // 2)

    gate_pins = {}
    for _, _, _, gate, _, _, bars in placed:
        bar = bars[0]
        x = bar.center().x
        y = bar.top + PIN_RISE
        half.box(MET1, x - 115, bar.bottom, x + 115, y)
        half.via1(x, y)
        half.box(MET2, x - 185, y - 160, x + 185, y + 160)
        gate_pins[gate] = (x, y)
    pin_top = max(y for _, y in gate_pins.values())

    # Rails and taps: vss below the tracks over a ptap, vdd above the pins over the pmos's ntap.
    left = min(item[4].left for item in placed) - 600
    right = max(item[4].right for item in placed) + 600
    vss_track = CHANNEL["vss"] * TRACK_PITCH
    vss_rail = vss_track - RAIL_GAP - RAIL // 2
    vdd_rail = pin_top + RAIL_GAP + RAIL // 2
    half.box(MET1, left, vss_rail - RAIL // 2, right, vss_rail + RAIL // 2)
    half.box(MET1, left, vdd_rail - RAIL // 2, right, vdd_rail + RAIL // 2)
    draw_tap(half, left + 200, right - 200, vss_rail, PSDM)
    low, high = spans["vss"]
    half.box(MET2, low - TRACK // 2, vss_rail - 200, low + TRACK // 2, vss_track)
    half.via1(low, vss_rail)

    for name, device, _, _, diff, _, _ in placed:
        implant = NSDM if device.model == NMOS else PSDM
        half.box(implant, diff.left - IMPLANT_RIM, diff.bottom - IMPLANT_RIM,
                 diff.right + IMPLANT_RIM, diff.top + IMPLANT_RIM)
        if device.model != NMOS:
            draw_tap(half, diff.left, diff.right, vdd_rail, NSDM)
            half.box(NWELL, diff.left - WELL_RIM, diff.bottom - WELL_BELOW, diff.right + WELL_RIM,
                     vdd_rail + TAP_HEIGHT // 2 + WELL_RIM)

    plate_low, plate_high = spans["plate"]
    label(top, layout, MET2_PIN, "plate", (plate_low + plate_high) // 2, CHANNEL["plate"] * TRACK_PITCH)
    for gate, (x, y) in gate_pins.items():
        label(top, layout, MET2_PIN, gate, x, y, side=260)
    label(top, layout, MET1_PIN, "vdd", (left + right) // 2, vdd_rail)
    label(top, layout, MET1_PIN, "vss", (left + right) // 2, vss_rail)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/solcim_plate_reset.gds")

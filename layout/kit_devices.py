"""The kit's MOS devices for the drawn comparator and plate reset, from Magic's device generators.

Magic draws each device with its diffusion, poly, contacts, implants and well
(`magic::gencell`, run headless). The cells come back into a klayout.db layout,
and each device's terminals are read from its own shapes: the source and drain
strips of first metal over the diffusion, left to right, and the gate contacts
of first metal above it.
"""

import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
MET1 = (68, 20)

SPACING_UM = 40          # devices drawn apart in Magic's scratch cell, read back by position


@dataclass(frozen=True)
class Device:
    """One device as the kit names it, with the sizes of one instance."""
    model: str           # sky130_fd_pr__pfet_01v8_lvt and the like
    w: float             # um, a finger
    l: float             # um
    nf: int = 1

    def key(self):
        return f"{self.model} w {self.w:g} l {self.l:g} nf {self.nf}"


@dataclass
class Terminals:
    diff: db.Box         # the diffusion, in the device cell
    strips: list         # source and drain strips of met1, left to right
    gates: list          # gate contact bars of met1, left to right


def magic_command(script):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def generate(devices, layout):
    """Draw each device once in Magic and read the cells into layout; returns {device: cell}."""
    devices = list(dict.fromkeys(devices))
    with tempfile.TemporaryDirectory() as scratch:
        gds = Path(scratch) / "devices.gds"
        lines = ["load solcim_devices"]
        for index, device in enumerate(devices):
            # Gate contacts above the diffusion only, no guard ring: taps are drawn by the cell script.
            lines.append(f"box {index * SPACING_UM}um 0 {index * SPACING_UM}um 0")
            lines.append(f"magic::gencell sky130::{device.model} dev{index} w {device.w:g} l {device.l:g} "
                         f"nf {device.nf} guard 0 topc 1 botc 0")
        lines += ["select top cell", f"gds write {gds}", "quit -noprompt"]
        script = Path(scratch) / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        result = subprocess.run(magic_command(script), cwd=scratch, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not gds.exists():
            raise RuntimeError(f"magic did not draw the devices:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        scratch_layout = db.Layout()
        scratch_layout.read(str(gds))
    top = scratch_layout.cell("solcim_devices")
    placed = sorted(top.each_inst(), key=lambda inst: inst.trans.disp.x)
    if len(placed) != len(devices):
        raise RuntimeError(f"magic drew {len(placed)} devices of {len(devices)}")
    cells = {}
    for device, inst in zip(devices, placed):
        if inst.trans.rot != 0 or inst.trans.is_mirror():
            raise RuntimeError(f"magic placed {device.key()} turned")
        target = layout.create_cell(inst.cell.name)
        target.copy_tree(inst.cell)
        cells[device] = target
    return cells


def terminals(layout, cell):
    """The diffusion, source and drain strips and gate bars of a generated device."""
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).bbox()
    strips, gates = [], []
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged().each():
        box = polygon.bbox()
        if box.bottom < diff.top and box.top > diff.bottom:
            strips.append(box)
        elif box.bottom >= diff.top:
            gates.append(box)
    strips.sort(key=lambda box: box.left)
    gates.sort(key=lambda box: box.left)
    return Terminals(diff, strips, gates)

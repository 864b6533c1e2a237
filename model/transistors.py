import dataclasses
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import blocks

ROOT = blocks.ROOT
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402

TRANSFER_DECK = ROOT / "benches" / "column_transfer.sp"
TRANSFER_STIMULUS = "$ROOT/benches/stimulus/column_transfer.spice"
PARTS = 4          # runs side by side, four conversions each
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def flatten(path, seen=()):
    """The deck's text with the project's own includes read in and $ROOT written out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"""\s*\.include\s+["']?([^"'\s]+)""", line, re.I)
        if match and Path(match.group(1)).resolve() not in seen:
            included = Path(match.group(1))
            if not included.is_file():
                raise blocks.BlockRunError(f"{path} includes {included}, which is missing")
            lines += flatten(included, (*seen, Path(path).resolve()))
        else:
            lines.append(line)
    return lines


def kit_cells(text):
    """The subcircuits of the kit's standard cells that text instantiates."""
    names = sorted(set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", text)))
    try:
        library = KIT_CELLS.read_text()
    except OSError as error:
        raise blocks.BlockRunError(f"kit cells: {error}") from None
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", library)
        if not match:
            raise blocks.BlockRunError(f"the kit has no cell {name}")
        found.append(match.group(0))
    return "\n".join(found)


def part_schedule(schedule, first, number):
    """Conversions first to first + number of a schedule, moved to start as the schedule's first does."""
    shift = schedule.conversions[first].accept - schedule.conversions[0].accept
    conversions = [dataclasses.replace(conversion, accept=conversion.accept - shift)
                   for conversion in schedule.conversions[first:first + number]]
    end = conversions[-1].accept + stimulus.CYCLES * stimulus.PERIOD
    writes = [(time - shift, row, weight) for time, row, weight in schedule.writes
              if conversions[0].accept <= time - shift < end]
    return dataclasses.replace(schedule, conversions=conversions, writes=writes,
                               stop=end + schedule.stop - (schedule.conversions[-1].accept + stimulus.CYCLES * stimulus.PERIOD))


def transfer_deck(stimulus_file, stop):
    """The transfer deck's text with its own stimulus and stop time."""
    text = Path(TRANSFER_DECK).read_text()
    if text.count(TRANSFER_STIMULUS) != 1 or len(re.findall(r"(?m)^tran 50n \S+$", text)) != 1:
        raise blocks.BlockRunError("the transfer deck no longer has one stimulus include and one tran line")
    text = text.replace(TRANSFER_STIMULUS, str(stimulus_file))
    return re.sub(r"(?m)^tran 50n \S+$", f"tran 50n {stop * 1e6:.4f}u", text)


def transfer(header, netlist, folder):
    """The whole column on transistors over the transfer sweep: codes and both plates after each conversion.

    The sweep runs in parts side by side, each from power-up, since every conversion writes its
    own row 7 in cycle 0 and leaves the plates reset.
    """
    folder = Path(folder)
    logic = ROOT / "build" / "rtl" / "solcim_sar.vvp"
    if not logic.is_file():
        raise blocks.BlockRunError(f"{logic} is missing: build the logic first")
    # The odd counts after the sweep are column_transfer's own, so the parts hold the sweep alone.
    full = stimulus.SCHEDULES["column_transfer"]
    schedule = dataclasses.replace(full, conversions=full.sweep,
                                   stop=full.sweep[-1].accept + stimulus.CYCLES * stimulus.PERIOD + 5e-8)
    size = -(-len(schedule.conversions) // PARTS)
    parts = [part_schedule(schedule, first, size) for first in range(0, len(schedule.conversions), size)]
    jobs = []
    for index, part in enumerate(parts):
        place = folder / f"part{index}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "stimulus.spice").write_text(stimulus.stimulus(part))
        (place / "column_transfer.sp").write_text(transfer_deck(place / "stimulus.spice", part.stop))
        # ngspice lowers the case of a path in sim_args, so the logic is reached through a link here
        link = place / "logic.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(logic)
        body = [line.replace(str(logic), "./logic.vvp") for line in flatten(place / "column_transfer.sp")]
        (place / "kit_cells.spice").write_text(kit_cells("\n".join(body)) + "\n")
        text = "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', '.include "kit_cells.spice"',
                          *[line for line in body[1:] if line.strip().lower() != ".end"], ".end", ""])
        jobs.append(("column_transfer_run", text, place))
    with ThreadPoolExecutor(len(jobs)) as pool:
        for future in [pool.submit(blocks.run, *job) for job in jobs]:
            future.result()

    counts, codes, col, dac = [], [], [], []
    for index, part in enumerate(parts):
        try:
            found, _, plates = measure.conversion_codes(part, folder / f"part{index}" / "column_transfer.txt")
        except measure.MeasurementError as error:
            raise blocks.BlockRunError(f"column transfer part {index}: {error}") from None
        counts += [conversion.count for conversion in part.conversions]
        codes += found
        col += list(plates[:, 0])
        dac += list(plates[:, 1])
    if counts != [conversion.count for conversion in schedule.conversions]:
        raise blocks.BlockRunError("the parts of the sweep do not give its counts in order")
    return counts, codes, col, dac
